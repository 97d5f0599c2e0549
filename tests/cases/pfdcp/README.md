# Inputs of tests/test_pfdcp.tcl (the PFD and pump offset bench's measurements)

Small ngspice decks. The test puts the bench's own measurement lines (benches/pfdcp.sp, from
"charge measure: begin" to "charge measure: end", or from "frequency measure: begin" to
"frequency measure: end") in place of the line `* @PFDCP_CHARGE@` or `* @PFDCP_FREQUENCY@`, runs
the deck and reads the figures, printed as the bench prints them, or the measurement's ERROR line.

## Charge measure

Each deck holds the node vint at 1 V by the source Vvint and feeds it from two pulse current
sources that start at every REF edge of the bench (5 ns + k 10 ns, 1 ps edges): an up current into
vint whose width moves with the parameter skew, and a down current out of it. The measurement's
inputs are the bench's (REF at 5 ns, 10 ns period, the cycles of edges 1 and 2, 10 to 30 ns, first
slope guess 20 uA, first step 20 ps to 2 ns, zero accepted within 2 ns, 0.5 ps step to end (pq_rel = 0: no step relative to the zero), cycles
within 0.05 fC of each other, 6 runs; each run `tran 5p 31n 0 5p`). The net charge a cycle is the up current times its width less the down
current times its width (the 1 ps edges cancel). Each deck sets `pq_have0` (0: the measure makes
every run, skew 0 first; 1: the current plot is the run at skew 0, as the bench's lock search
leaves it).

| file | signal | answer |
|---|---|---|
| `linear_lag.sp` | 20 uA up for 3 ns + skew, 20 uA down for 3.037 ns | skew_zero_ps = +37, q0_fc = -0.74, slope_ua = 20 |
| `linear_lead.sp` | 15 uA up for 3 ns + skew, 15 uA down for 2.939 ns | skew_zero_ps = -61, q0_fc = +0.915, slope_ua = 15, at least 3 runs |
| `bent.sp` | 20 uA up for 3 ns + skew + skew^2 / 100 ps, 20 uA down for 3.05 ns | skew_zero_ps = (sqrt(3) - 1) x 50 = +36.603, q0_fc = -1.0, slope about the tangent there, 20 uA x (1 + 2 x 0.366) = 34.6 |
| `flat.sp` | 20 uA up for 3.05 ns, 20 uA down for 3 ns, whatever the skew | ERROR (does not rise: no zero crossing), no figure |
| `falling.sp` | the pumps swapped: 20 uA up for 3.037 ns, down for 3 ns + skew | ERROR (does not rise), no figure |
| `far.sp` | 20 uA up for 3 ns + skew, 20 uA down for 6 ns: zero at +3 ns | ERROR (beyond the skews searched), no figure |
| `missing.sp` | `linear_lag.sp`'s currents, vint held by a source named Vhold | ERROR (current not found), no figure |
| `short_run.sp` | `linear_lag.sp`, each run to 25 ns, before the last cycle ends (30 ns) | ERROR (ends before its last cycle), no figure |
| `unsettled.sp` | `linear_lag.sp` and 0.08 fC more in the second measured cycle (20 uA, 1 ps edges, 3 ps flat, at 25 ns) | ERROR (not settled: the cycles differ by more than 0.05 fC), no figure |
| `nearly_settled.sp` | `linear_lag.sp` and 0.03 fC more in the second measured cycle (10 uA, 1 ps edges, 2 ps flat) | skew_zero_ps = +36.25 (the mean charge 0.015 fC higher: 0.75 ps earlier), q0_fc = -0.725, slope_ua = 20 |
| `have0.sp` | `linear_lag.sp`, pq_have0 = 1: the deck runs skew 0 itself before the measure, with 0.2 fC more into vint in each cycle (20 uA for 10 ps at 17 and 27 ns, the param xtra = 1), then sets xtra = 0 for the measure's own runs | q0_fc = -0.54 (the given run's; -0.74 if skew 0 were run again), skew_zero_ps = +37, slope_ua = 20, runs = 4 (the given run counted) |
| `bent_rel.sp` | `bent.sp`, the search ending when its step is under 10 % of the zero (pq_rel = 0.1, as the bench has it; the other decks set pq_rel = 0: a step under 0.5 ps) | runs at 0, 50 and 33.33 ps, the last secant's zero skew_zero_ps = +36.36 (step 3.0 ps, under 3.6), q0_fc = -1.0, runs = 3 |
| `have0_no_run.sp` | `linear_lag.sp`, pq_have0 = 1, and only an operating point before the measure (no transient, no time vector) | ERROR (ends before its last cycle), no figure |

A swapped sign reads -37 for +37 ps (and +61 for -61 ps); the charge of two cycles not divided
reads -1.48 fC, of half a cycle -0.37 fC; one secant step from the first two runs of `bent.sp`
reads 33.3 ps.

## Frequency measure

A known clock on the node clk_out (1 kohm load), a 30 ns transient (5 ps steps at most), and the
bench's inputs: 10 whole periods from the first rising 0.9 V crossing not before 12 ns, the
crossings counted from fm_pre = 0.1 ns before it.

| file | signal | answer |
|---|---|---|
| `clock_800.sp` | 800 MHz, 50 ps edges, 575 ps flat top | f_mhz = 800 |
| `clock_625.sp` | 625 MHz, 50 ps edges, 200 ps flat top | f_mhz = 625 |
| `clock_flat.sp` | 0 V throughout | ERROR, no figure |
| `clock_stops.sp` | the 800 MHz clock until 20 ns (a PWL), then 0 V: 6 rising edges after 12 ns | ERROR, no figure (11 needed) |
| `clock_straddle.sp` | rising crossings (50 ps edges, a PWL) at 12.005 ns, 13.005 ns and then every 1.25 ns; output points every 20 ps (`.options interp`: 12.000 and 12.020 ns around the first), fm_from = 11.995 ns, where `meas ... from=` reports the first crossing at 11.990 ns, before its from | f_mhz = 10 / (24.255 - 12.005 ns) = 816.33 (the first edge at 12.005 ns); 800 if that edge is passed over; the measure that counted from fm_from itself printed ERROR |
| `clock_before.sp` | rising crossings at 11.95 ns (inside fm_pre, before fm_from = 12 ns), 12.95 ns and then every 1.25 ns | f_mhz = 800 (from 12.95 ns); 816.33 if the crossing at 11.95 ns is taken |

A period counted twice or half reads 400 or 1600 MHz (312.5 or 1250 MHz).

## Band choice

Each deck holds a known frequency for each band at the reset level (the vector tab, MHz), the
target and the first band, and walks as the bench does: a trial in band b reads tab[b], the
bench's lines from "band choice: begin" to "band choice: end" (in place of the line
`* @PFDCP_BAND@`) give the next band or the band chosen; the deck prints band_sel and
band_trials (the bands read) once a band is chosen. Each deck runs an operating point of its
resistor first (ngspice in batch mode fails a deck with no analysis).

| file | bands (0 to 7, MHz), target, first band | answer |
|---|---|---|
| `band_above0.sp` | 764.5, 700, ... 460; 800; 0 | band_sel = 0, band_trials = 1 (the target above band 0) |
| `band_walk_to0.sp` | 790, 760, ... 580; 800; 3 | band_sel = 0, band_trials = 4 (bands 3, 2, 1, 0) |
| `band_below7.sp` | 700, ... 480, 450, 420; 400; 5 | band_sel = 7, band_trials = 3 (the target below band 7) |
| `band_walk_slower.sp` | 900, 870, 840, 815, 799.6, 770, 740, 710; 800; 0 | band_sel = 4 (0.4 MHz below against band 3's 15 above), band_trials = 5 |
| `band_walk_faster.sp` | 550, 500, 460, 422.2, 380.5, 350.7, 323.0, 303.2; 400; 7 | band_sel = 4 (19.5 MHz below against band 3's 22.2 above), band_trials = 5 |
| `band_walk_faster_swapped.sp` | bands 3 and 4 at 419.5 and 377.8 (the distances swapped); 400; 7 | band_sel = 3, band_trials = 5 |
| `band_tie_from_slow.sp` | bands 3 and 4 at 410 and 390 (equally near); 400; 7 | band_sel = 3 (the lower code), band_trials = 5 |
| `band_tie_from_fast.sp` | the same bands; 400; 0 | band_sel = 3, band_trials = 5 |
| `band_bad_band.sp` | first band 8 | ERROR, no figure |
| `band_bad_freq.sp` | band 2 at 0 MHz, first band 2 | ERROR, no figure |

A comparison turned round reads band 3 for `band_walk_faster.sp` and 4 for the swapped deck; a
walk in the wrong direction reads more trials or another band.

## Trial run

A known clock on the node clk_out (1 kohm load), with the nodes that the bench's trial saves
(vdd_ip at 1.8 V, vc, vint through the source Vvint), and the bench's inputs: fm_from = 12 ns,
fm_n = 10, fm_pre = 0.1 ns, fnext = 800 MHz, the run to tstop = 40.1 ns (`tran 5p 40.1n 0 25p`).
The bench's lines from "trial run: begin" to "trial run: end" (in place of the line
`* @PFDCP_TRIAL@`) start the run, pause it 3 periods at fnext after fm_from (15.75 ns), and from
CLK_OUT's first period after fm_from pause it again at its first edge and fm_n + 0.2 of those
periods, or run it on to tstop; the deck prints trial_paused, trial_need_ns (the second pause),
trial_end_ns (the run's last time point), trial_ck1_ns and trial_ck2_ns (the first two rising
0.9 V crossings not before fm_from).

| file | signal | answer |
|---|---|---|
| `trial_800.sp` | 800 MHz, rising crossings at 0.125 ns + k 1.25 ns | ck1 = 12.625, ck2 = 13.875, need = 12.625 + 10.2 x 1.25 = 25.375 ns, paused = 1, the last point 25.375 to 25.4 ns (after the window's last edge, 25.125 ns) |
| `trial_slows.sp` | crossings every 1.25 ns to 13.875 ns, then every 1.30 ns (a PWL) | need = 25.375 ns, before the window's last edge (25.575 ns): paused = 0, the run to 40.1 ns |
| `trial_slow.sp` | 400 MHz, crossings at 1.375 ns + k 2.5 ns: the second after fm_from at 16.375 ns, after the first pause | need = 40.1 ns (tstop), paused = 0, the run to 40.1 ns |
| `trial_flat.sp` | 0 V throughout | ck1 = -1 (none), need = 40.1 ns, paused = 0, the run to 40.1 ns |
| `trial_short.sp` | `trial_800.sp`'s clock, tstop = 20 ns (before the window's end) | need = 20 ns, paused = 0, the run to 20 ns |

A period taken twice reads a pause at 38.1 ns, half of one 18.99 ns.

## Second guess

N = 4's first slope guess from the sample's N = 8 point: the bench's lines from "second guess:
begin" to "second guess: end" (in place of the line `* @PFDCP_GUESS@`), with the lock points'
guesses (N = 8: 34 uA, N = 4: 31 uA) and the reference pg0r; the deck prints guess_ua (pg0 after
the block, uA), guess_ref_ua (pg0r) and guess_ok (pgok). Each deck runs an operating point of a
resistor first.

| file | inputs | answer |
|---|---|---|
| `guess_n4.sp` | ipt = 1, N = 8's secant g8m = 28.5 uA, pg0r = 34 uA | guess_ua = 28.5 x 31 / 34 = 25.985, guess_ok = 1 |
| `guess_n8.sp` | ipt = 0, pg0 = 34 uA, pg0r = 1 uA before the block | guess_ua = 34, guess_ref_ua = 34 |
| `guess_missing.sp` | ipt = 1, g8m = -1 (not measured) | ERROR, guess_ok = 0 |
| `guess_zero.sp` | ipt = 1, g8m = 0 | ERROR, guess_ok = 0 |

The ratio turned round reads 31.26 uA, N = 8's secant left out 31.
