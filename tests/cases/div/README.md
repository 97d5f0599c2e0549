# Inputs of tests/test_div.tcl (the divider bench's measurement and search)

Small ngspice decks, each a known input clock on the node clk_out and a known output on the node
fb, from bench sources (1 kohm loads), 50 to 70 ns transients (5 ps steps at most), and the
measurement's inputs as the divider bench sets them (threshold dv_vth = 0.9 V, measurement from
dv_from = 2 ns, dv_np = 8 output periods, dv_n the N under test). The test puts the bench's own
measurement lines (benches/div.sp, from "div measure: begin" to "div measure: end") in place of
the line `* @DIV_MEASURE@`, runs the deck and reads div_ok (the measurement's dv_ok: 1 divides by
N, 0 every edge found and a count off, -1 an edge not found) and, when div_ok >= 0, tin_ps (the
input's mean period), count_min and count_max (the least and greatest number of input periods in
an output period), and the measurement's own "div measure:" lines.

Every clk_out below is 0 to 1.8 V with 50 ps edges; "1 GHz" is `pulse(0 1.8 0.1n 50p 50p 450p 1n)`
(rising crossings at 0.125 + k ns). Every fb pulse rises 0.2 ns after a clk_out crossing, and
is high for about 1 ns.

| file | signal | dv_n | answer |
|---|---|---|---|
| `div5.sp` | 1 GHz; fb every 5 ns | 5 | div_ok 1, tin 1000 ps, counts 5 and 5 |
| `div8_700ps.sp` | 0.7 ns period (1428.6 MHz); fb every 5.6 ns, 0.45 ns after its input edge | 8 | div_ok 1, tin 700 ps, counts 8 and 8 |
| `wrong_n.sp` | 1 GHz; fb every 6 ns | 5 | div_ok 0, tin 1000 ps, counts 6 and 6 |
| `div4_as_5.sp` | 1 GHz; fb every 4 ns | 5 | div_ok 0, tin 1000 ps, counts 4 and 4 |
| `one_long.sp` | 1 GHz; fb every 5 ns but the second measured period 6 ns | 5 | div_ok 0, tin 1000 ps, counts 5 and 6 |
| `one_short.sp` | 1 GHz; fb every 5 ns but the seventh measured period 4 ns | 5 | div_ok 0, tin 1000 ps, counts 4 and 5 |
| `stops.sp` | 1 GHz; fb for four periods (three rising edges after 2 ns), then 0 V | 5 | div_ok -1, no count |
| `no_output.sp` | 1 GHz; fb at 0 V | 5 | div_ok -1, no count |
| `no_clock.sp` | clk_out at 0 V; fb every 5 ns | 5 | div_ok -1, no count |
| `low_swing.sp` | 1 GHz; fb every 5 ns from 0 to 0.8 V, under the threshold | 5 | div_ok -1, no count |
| `first_long.sp` | 1 GHz; fb every 5 ns but the first measured period 9 ns | 5 | div_ok 0, tin 1000 ps, counts 5 and 9 |
| `first_short.sp` | 1 GHz; fb every 5 ns but the first measured period 4 ns | 5 | div_ok 0, tin 1000 ps, counts 4 and 5 |
| `second_short.sp` | 1 GHz; fb every 5 ns but the second measured period 4 ns | 5 | div_ok 0, tin 1000 ps, counts 4 and 5 |
| `two_edges.sp` | 1 GHz; fb for three periods (two rising edges after 2 ns), then 0 V; dv_np = 2 | 5 | div_ok -1, no count |

The bench reads dv_np = 2 output periods: the tests also run `div5.sp`, `first_long.sp`,
`one_long.sp`, `first_short.sp`, `second_short.sp`, `one_short.sp` and `wrong_n.sp` with their
line `let dv_np = 8` made `let dv_np = 2` (the bench's value, read from benches/div.sp). The
answers then: div5 1, counts 5 and 5; first_long 0, 5 and 9; one_long 0, 5 and 6; first_short and
second_short 0, 4 and 5; one_short 1, 5 and 5 (its short period, the seventh, lies outside two
periods); wrong_n 0, 6 and 6.

`search.sp` is the bench's search lines ("div search") on a known answer: the test puts the
search's constants in place of @X0@, @X1@, @STEP@, @XB@ and @RES@ (Hz, in the search's x: x = f
for fmax, x = -f for fmin), a known edge in place of @EDGE@ (a trial passes when x <= EDGE, and
otherwise fails with N = @NFAIL@), and the bench's lines in place of `* @DIV_SEARCH@`; it reads
the frequencies tried in order with their results ("search trials: X:PASS ..."), search_ntr,
search_over, search_nfirst, and search_lo_mhz (the highest passing x) and search_hi_mhz with
search_hin (the lowest failing x and its N) when there are such. Each test's answer is in its
comment in tests/test_div.tcl, worked from the search's rules (each midpoint rounded to 1 MHz).

An input period taken twice or half reads counts of 10 or 2.5 (16 or 4 at N = 8); a count taken
over the wrong pair of edges, or only the first period, misses the one long or short period.

The bench's run lines ("div run"): `run_divides.sp` (its FB period @FBPER@ set by the test),
`run_high.sp` and `run_no_fb.sp` put them, then the measurement, on bench sources (no circuit;
tp = 1 ns, dv_n = 5, dv_np = 2, dv_set = 2, full length 22 ns, 5 ps steps) and read the pause at
FB's first rising edge after 2 ns (run_r1p_ns), the run's end (run_tend_ns) and the measurement:

| file | signal | answer |
|---|---|---|
| `run_divides.sp`, FB every 5 ns | FB low at 2 ns, rising at 0.325 + 5 k ns | pause 5.33 ns, end 16.83 ns, div_ok 1, counts 5 and 5 |
| `run_divides.sp`, FB every 6 ns | a division by 6 read as 5 | end 17.83 ns, div_ok 0 or -1 (fails) |
| `run_divides.sp`, FB every 4 ns | a division by 4 read as 5 | end 15.83 ns, div_ok 0, counts 4 and 4 |
| `run_high.sp` | FB high at 2 ns, rising at 1.525 + 5 k ns | pause 6.53 ns, end 18.03 ns, div_ok 1 |
| `run_no_fb.sp` | FB at 0 V | no pause (dv_r1p -1), end 22 ns, div_ok -1 |

`skip.sp` is the bench's skip lines ("div skip") on known records (N = 5 divided at 1740 MHz, N = 6
at 1610 MHz, every N at @LO@): the test sets the trial's x, phase and N and reads skip_nc (-1 when
the N is not run); tests/test_div.tcl has each answer in its comment.
