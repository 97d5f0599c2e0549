# Loop bench: the lock judged in runs of its own

**Seen.** The two-core CI run of commit a695db0 (`.ci/run` on a clean clone under `taskset -c
0,1`) took 68.5 minutes, over the 60 that CI aims at on two cores. The loop bench was 46.7 of its
132 processor-minutes, and its N = 8 transistor run the largest single part of it: 481 to 541
processor-seconds a corner (the run's tools log), a run to 2.3 us at most 25 ps a step.

**Cause.** One run served two purposes. The model comparison needs the specification's phase
step and N step from 7 to 8 in one run: REF 1 ns ahead at N = 7, N to 8 at 0.3 us. The lock's
figures (locked, the static phase error, the power, the deterministic jitter at 800 MHz) were read
from the same run over the last 50 REF cycles before 2.3 us, 1.5 us after the N step, because the
step's slow tail needs that long to die out (a 12.5 % step of FB's frequency; at ss the window's
offsets still drifted by -2.7 ps). The comparison itself needs far less: its largest departure
after the step came within 20 ns of it and the transistors' largest change within 0.2 us, and the
figure over the 0.2, 0.25 or 0.3 us after the step equalled that over the whole 2 us at tt, ss and
ff (n_step_err_pct 6.02 / 5.19 / 4.96; over 0.15 us 6.04 / 5.31 / 4.96: that run's
loop_vs_model.txt read for each span).

**Tried first, not kept.** The N = 8 run held at 8 from the start with its window before the N
step (1.3 us) and the step after it, from 8 to 7, to 1.6 us: the same saving, but the
specification's N step is from 7 to 8 (its use case 3 and the row model_n_step), and the window,
1.25 us after a 1 ns phase step, still drifted by 3.3 / 7.7 ps at tt / ss (working-tree runs
build/me/l8-tt, l8-ss, l8-ff of commit d840240, reverted).

**Fix (the bench).** Three runs a corner, each with the deck's own band search and passes: the
comparison run, loop.sp's own values, ends 0.25 us after its N step (0.55 us: up to there the run of
before, point for point); the lock is judged in two lock runs, N = 8 and N = 4, each from its lock
point (REF on the feedback edge that the passes find, as the supply bench's run starts) to 1.0 us,
the window 0.5 to 1.0 us (the N = 4 run's change and its figures: note "Loop bench: the N = 4 run
from its lock point"). The runs' simulated time a corner falls from 3.6 us to 2.55 us; the lock
runs' windows are the better settled at N = 4; at N = 8 the lock run's window still drifts by
3.3 / 2.9 / 0.1 ps at tt / ss / ff (against -0.2 / -2.7 / -0.0 ps 1.5 us after the N step before),
where the model from the same preset is within 0.5 / 4.6 / 0.0 ps of its settled value: the
transistor loop drifts for longer than the model at tt and ss, a cause not taken apart here.

| figure, working-tree runs build/me/l10-CORNER (commit 4736dc2) against the two-core CI run of commit a695db0 | tt | ss | ff |
|---|---|---|---|
| static_phase_error_ps (the row: the worse of the two lock runs, N = 4's at all three) | 17.193 / 17.285 | 59.771 / 63.214 | 23.281 / 23.376 |
| static_phase_error_n8_ps | 9.986 / 7.467 | 16.412 / 10.537 | 16.702 / 16.796 |
| offset_drift_n8_ps | 3.318 / -0.212 | 2.852 / -2.742 | 0.108 / -0.016 |
| period_pkpk_ps (N = 8) | 4.830 / 4.506 | 4.295 / 4.415 | 2.304 / 2.884 |
| ref_spur_dbc (N = 8) | -49.15 / -48.29 | -50.38 / -49.97 | -58.55 / -58.18 |
| power_mw | 5.5959 / 5.5945 | 5.6635 / 5.6612 | 8.5228 / 8.5231 |
| phase_step_err_pct | 11.88 / 11.88 | 10.81 / 10.81 | 8.97 / 8.97 |
| n_step_err_pct | 6.02 / 6.02 | 5.19 / 5.19 | 4.96 / 4.96 |

Extraction of ebb_vco with the other blocks' schematics. Every run locks; the comparison's
figures are the run of before's to the digit.
