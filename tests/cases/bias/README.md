# Inputs of tests/test_bias.tcl (the bias start-up bench's measurement)

Small ngspice decks, each a known current from a bench current source into a 0 V source Vm (the
reading bs_i = i(vm)) and a second into a 0 V source Vsu (the start-up branch's current bs_isu =
i(vsu)), a 3 us transient (1.5 us for short_run.sp; 1 ns steps at most), and the measurement's
inputs as the bias bench sets them for its copy A (design value bs_ides = 20 uA, band bs_tol =
25 %, so 15 to 25 uA, held from bs_tj = 2 us to the end; the start-up branch off below bs_sumax =
1e-3 of the settled reading). The test puts the bench's own measurement lines (benches/bias.sp,
from "bias measure: begin" to "bias measure: end") in place of the line `* @BIAS_MEASURE@`, runs
the deck and reads bias_ok and su_ok, and when both are 1, started, tstart_us (printed only when
the current ends in the band), iend_ua (the time average from 2 us to the end) and su_frac (the
start-up branch's largest magnitude from 2 us to the end over iend; printed only when iend is
positive), or the measurement's ERROR line.

Every case's start-up branch carries 5 uA during the start (up to 0.5 us, down by 0.6 us, or 1 us
where it settles at a rest current): before the judging time, so it does not count. Unless the
table says otherwise it is 0 from 0.6 us, and su_frac reads 0.

| file | current | start-up branch | answer |
|---|---|---|---|
| `starts.sp` | 0, a ramp from 0.5 us to 20 uA at 0.6 us, held | 0 | started 1, tstart 0.575 us (the 15 uA crossing), iend 20 uA |
| `overshoot.sp` | 0, up to 30 uA at 0.6 us, held to 1.0 us, down to 20 uA at 1.1 us | 0 | started 1, tstart 1.05 us (back through 25 uA), iend 20 uA |
| `low_in_band.sp` | as starts.sp, to 16 uA | 0 | started 1, tstart 0.59375 us, iend 16 uA |
| `high.sp` | as starts.sp, to 26 uA (30 % high) | 0 | started 0, no tstart, iend 26 uA |
| `half.sp` | as starts.sp, to 10 uA (half) | 0 | started 0, no tstart, iend 10 uA |
| `off.sp` | 1 nA throughout | 0 | started 0, no tstart, iend 0.001 uA |
| `late.sp` | 0 until 2.2 us, up to 20 uA at 2.3 us | 0 | started 0, tstart 2.275 us (after bs_tj), iend 15 uA (0 for 0.2 us, 10 on average for 0.1 us, 20 for 0.7 us) |
| `collapses.sp` | as starts.sp, then from 20 uA at 2.5 us to 0 at 2.6 us | 0 | started 0, no tstart, iend 11 uA |
| `negative.sp` | as starts.sp, to -20 uA | 0 | started 0, no tstart, iend -20 uA, no su_frac (iend not positive) |
| `short_run.sp` | as starts.sp, the run ending at 1.5 us, before bs_tj | 0 | bias_ok -1, su_ok 1, an ERROR line, no figure |
| `su_off.sp` | as low_in_band.sp (16 uA) | 1.6 nA from 1 us | started 1, tstart 0.59375 us, iend 16 uA, su_frac 1e-4 |
| `su_under.sp` | as starts.sp | 14 nA from 1 us (0.7 of the fraction) | started 1, tstart 0.575 us, iend 20 uA, su_frac 7e-4 |
| `su_over.sp` | as starts.sp | 30 nA from 1 us (1.5 times the fraction) | started 0, tstart 0.575 us, iend 20 uA, su_frac 1.5e-3 |
| `su_on.sp` | as starts.sp | 1 uA from 1 us (left on) | started 0, tstart 0.575 us, iend 20 uA, su_frac 0.05 |
| `su_negative.sp` | as starts.sp | -1 uA from 1 us (the sign turned round) | started 0, tstart 0.575 us, iend 20 uA, su_frac 0.05 |
| `su_late.sp` | as starts.sp | 2 nA from 1 us, up to 0.4 uA from 2.8 to 2.9 us, held | started 0, tstart 0.575 us, iend 20 uA, su_frac 0.02 |
| `su_early.sp` | as starts.sp | 0.4 uA from 1 to 2.1 us, down to 2 nA at 2.2 us | started 0, tstart 0.575 us, iend 20 uA, su_frac 0.02 |
| `su_missing.sp` | as starts.sp | read from a source that does not exist | bias_ok 1, su_ok -1, an ERROR line, no figure |
| `su_garbled.sp` | as starts.sp | a 5-sample vector, not on the time scale | bias_ok 1, su_ok -1, an ERROR line, no figure |

A time to start taken at the design value (20 uA) in place of the band's edge reads 0.6 us for
starts.sp; the first crossing in place of the last reads 0.55 us for overshoot.sp; a reading
that took the magnitude of the current would read started 1 for negative.sp. For the start-up
branch: a fraction taken against the design value in place of the settled reading reads 8e-5 for
su_off.sp; a threshold twice or half bs_sumax turns su_over.sp or su_under.sp round; a start-up
current taken with its sign in place of its magnitude reads started 1 for su_negative.sp; a
window cut short at either end (ending before 2.8 us, or starting after 2.1 us) misses the 0.4 uA
of su_late.sp or su_early.sp.
