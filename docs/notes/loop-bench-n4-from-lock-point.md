# Loop bench: the N = 4 run from its lock point

**Seen.** The loop bench's N = 4 run (400 MHz, in the band where the controller locks at N = 4)
is the run whose static phase error is the row's figure at tt, ss and ff (the worse of the two
runs). It started, as the N = 8 run does, with REF 1 ns ahead of the feedback and ran to 1.3 us;
its window (the last 50 REF cycles, 0.8 to 1.3 us) still drifted by 2.0 / 7.3 / 1.2 ps at tt /
ss / ff (the two-core CI run of commit a695db0, offset_drift_n4_ps), and the run cost 255 to 298
processor-seconds a corner there, a quarter of the loop bench.

**Cause.** The 1 ns lead is the model comparison's phase step, and the comparison reads the N = 8
run alone; at N = 4 the lead only adds a pull-in whose slow tail the window then has to wait out
(at ss the slowest: the transistor loop's tail there is slower than the model's, note "Loop
bench: the lock judged in runs of its own").

**Fix (the bench).** The N = 4 run places REF on the feedback edge (ref_lead 0, as the supply
bench's run does: the passes leave the feedback within about 0.3 % of 100 MHz) and runs to
1.0 us, its window 0.5 to 1.0 us. The same deck by hand from each corner's N = 4 deck of the
working-tree runs build/me/l8-CORNER (commit d840240; build/me/n4z-tt, n4z-ss, n4z-ff; extraction
of ebb_vco with the other blocks' schematics), against the 1.3 us run with the 1 ns lead:

| figure | tt: 1 ns, 1.3 us / no lead, 1.0 us | ss | ff |
|---|---|---|---|
| static_phase_error_n4_ps | 17.285 / 17.193 | 63.214 / 60.172 | 23.376 / 22.446 |
| offset_drift_n4_ps | 2.045 / 1.854 | 7.319 / 0.913 | 1.197 / 0.882 |
| offset_spread_n4_ps | 2.872 / 2.654 | 9.424 / 1.118 | 3.249 / 3.158 |
| period_pkpk_n4_ps | 3.725 / 3.691 | 12.564 / 12.572 | 5.931 / 5.759 |
| ref_spur_n4_dbc | -56.20 / -56.20 | -46.38 / -46.07 | -52.37 / -52.44 |

The shorter run is the better settled at every corner: at ss the window's offsets drift by
0.9 ps where they drifted by 7.3, and the static phase error reads 60.2 ps, 3.0 ps less, the part
of the old figure that was the pull-in's tail. 0.3 us of the 1.3 us run is gone. The bench itself
(signoff sim loop, build/me/l10-tt, l10-ss, l10-ff, commit 4736dc2) read static_phase_error_n4_ps
17.193 / 59.771 / 23.281, offset_drift_n4_ps 1.854 / 0.919 / 0.887 from the same decks: at tt the
hand run's figures to the digit, at ss and ff 0.40 and 0.84 ps from them, the decks differing only
in lines that these runs do not reach (the deck's defaults before the control block sets them,
and the power measure after the run). Loop runs this long amplify a difference in the last digits
of a step: a hand run of the CI run's own N = 4 deck at ss read 63.547 against the CI run's 63.214,
the same deck; at tt both read 17.285.
