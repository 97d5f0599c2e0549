# Loop bench: the N = 8 run's window before its N step

**Seen.** The two-core CI run of commit a695db0 (`.ci/run` on a clean clone under `taskset -c
0,1`) took 68.5 minutes, over the 60 that CI aims at on two cores. The loop bench was 46.7 of its
132 processor-minutes, and its N = 8 transistor run the largest single part of it: 481 to 541
processor-seconds a corner (the run's tools log), a run to 2.3 us at most 25 ps a step.

**Cause.** The run stepped N from 7 to 8 at 0.3 us (the model comparison's N step) and read its
figures over the last 50 REF cycles before 2.3 us, 1.5 us after the step, because the step's
slow tail needs that long to die out (a 14 % step of FB's frequency; at ss the window's offsets
still drifted by -2.7 ps). The comparison itself needs far less: its largest departure after the
step came within 20 ns of it, and the figure over the 0.3 us after the step equalled that over the
whole 2 us at tt, ss and ff (n_step_err_pct 6.02 / 5.19 / 4.96, the CI run's loop_vs_model.txt
read both ways). The window only had to follow the step because the step came first.

**Fix (the bench).** The N = 8 run now holds N = 8 from the start, as the N = 4 run does: the
same band search, passes and 1 ns lead, the figures' window the last 50 REF cycles before
t_nstep = 1.3 us (1.25 us after the enable, as N = 4's window) and power_mw over the same time;
then N steps from 8 to 7 (the same two operating points as before, crossed the other way) and the
run ends 0.3 us later, at 1.6 us. The deck's band search, passes 1 and 2 and the retries now work
for the N from the start (nstart_c) rather than the N after the step; for every other user of the
deck (the N = 4 run, the supply bench, the sweep over N, the power table) the two are equal and
the deck does what it did. 0.7 us of the 2.3 us run is gone.

**Figures** (signoff sim loop at each corner of the working tree, build/me/l8-tt, l8-ss, l8-ff,
against the two-core CI run of commit a695db0; extraction of ebb_vco with the other blocks'
schematics):

| figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| static_phase_error_ps (the row: the worse of the two runs, N = 4's at all three) | 17.285 / 17.285 | 63.214 / 63.214 | 23.376 / 23.376 |
| static_phase_error_n8_ps | 7.467 / 9.574 | 10.537 / 18.105 | 16.796 / 16.735 |
| offset_drift_n8_ps | -0.212 / 3.287 | -2.742 / 7.685 | -0.016 / -0.081 |
| offset_spread_ps | 0.297 / 4.874 | 3.529 / 9.631 | 1.940 / 1.831 |
| period_pkpk_ps | 4.506 / 4.761 | 4.415 / 4.824 | 2.884 / 2.252 |
| ref_spur_dbc | -48.29 / -49.11 | -49.97 / -50.33 | -58.18 / -58.15 |
| power_mw | 5.5945 / 5.5956 | 5.6612 / 5.6632 | 8.5231 / 8.5229 |
| phase_step_err_pct | 11.88 / 11.01 | 10.81 / 10.68 | 8.97 / 7.06 |
| n_step_err_pct (7 to 8 before, 8 to 7 after) | 6.02 / 4.78 | 5.19 / 1.64 | 4.96 / 8.81 |

Every N = 4 figure is the same to its digit. The N = 8 window is now as settled as the N = 4
one and less than before at tt and ss: 1.25 us after a 1 ns phase step the offsets still drift by
3.3 ps at tt and 7.7 ps at ss (N = 4: 2.0 and 7.3 ps), where 1.5 us after the N step they drifted
by -0.2 and -2.7 ps; static_phase_error_n8_ps reads 2.1 and 7.6 ps more there, which the row does
not see (N = 4's is the larger at every corner), and the deterministic period spread reads 0.3 to
0.4 ps more. The model from the same preset, N = 8 held, reads -8.96 / -7.67 / 17.81 ps over the
window against -8.51 / -6.02 / 17.81 ps settled: the transistor loop's tail at ss is slower than
the model's.
