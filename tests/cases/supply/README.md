# Inputs of tests/test_supply.tcl (the supply bench's period measurement)

Small ngspice decks, each a known clock on the node clk_out (1 kohm load) from 0 to 56 ns, steps
of 2 ps at most, written to supply_edges.txt by `wrdata` (with `wr_singlescale` and
`wr_vecnames`), as the supply bench's deck writes loop_edges.txt. CLK_OUT is
0.9 + 0.9 tanh(5 sin(2 pi ph)) V: it rises through 0.9 V where the phase ph (in cycles, a
piecewise-linear source) is a whole number, so the rising edges are where the deck's points put
them. Edge k lies at 0.3 + 1.26 k ns except where a case moves it: period j (from edge j - 1 to
edge j) made longer or shorter by the amount named, which moves every later edge by as much. The
test measures each with threshold 0.9 V, T_UP = 20 ns, T_DOWN = 40 ns, PRE = 10 ns, POST = 15 ns:
locked window 10 to 20 ns (periods 9 to 15, both edges inside: mean 1260 ps), up window (20, 35] ns
and down window (40, 55] ns (the periods whose ending edge lies inside).

| file | clock | answer |
|---|---|---|
| `step_long.sp` | period 17 +20 ps, period 20 -12 ps (up window), period 33 -6 ps (down window) | locked mean 1260 ps, spread 0; up worst +20 ps (ending edge 21.74 ns), down worst -6 ps; period_dev_ps 20, sign +1, worst in the up window |
| `step_short.sp` | period 17 -20 ps, period 20 +12 ps, period 33 +8 ps | up -20 ps, down +8 ps; period_dev_ps 20, sign -1, up window |
| `step_down_worst.sp` | period 17 -12 ps, period 20 +15 ps, period 33 +10 ps, period 36 -30 ps | up +15 ps (the later and larger, ending edge 25.503 ns), down -30 ps; period_dev_ps 30, sign -1, down window |
| `stops_before_up.sp` | the phase stops at 19.5 ns: the last edge is edge 15 at 19.2 ns | error: no period ends in the up window |
| `stops_in_down.sp` | the phase stops at 44.7 ns: the last edge is edge 35 at 44.4 ns | error: the clock stops in the down window (10.6 ns from its last edge to the window's end, more than two locked periods) |
| `no_clk_out.sp` | the step_long clock on a node named clk | error: the file has no v(clk_out) column |

The windows' length check (supplyfig::settled) reads step_down_worst's figures: its worst periods
end 5.503 ns (up) and 5.643 ns (down) after their steps, so that a margin of 9.2 ns of the 15 ns
windows passes, 9.4 ns fails the down window and 9.6 ns the up window.

A factor of 2 reads 40 or 10 ps in step_long; a sign turned round reads +20 / -1 in step_short;
a worst taken as the first deviation of a window reads -12 in step_down_worst's up window, and a
worst taken from the up window alone reads 15 for 30 there.
