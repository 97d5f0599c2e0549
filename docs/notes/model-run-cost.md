# Model: a logic-bench run spent 125 time points a REF cycle, and as long again being read

**Seen.** The logic bench took 5.0 processor minutes at tt on the loaded machine (`signoff sim`,
commit 67311ca), about half in the model's ngspice runs and half in reading their waveforms; the
model bench's two 20 us cold starts took about a minute more. A locked REF cycle of the 12 us
start-up run (tests/cases/char/params_tt.tcl, largest step 0.5 ns) held 125 time points and 33
rejected ones: 33 points closing on the FB edge, 31 of 1 ps through the pump bridges' ramps, and
the steps growing again after each breakpoint (REF's four corners, the start and end of each pump
ramp); the waveform file held all 35 columns at every point (77 MB).

**Cause.** ngspice rejects a time point when the step bound that the devices give there is under
0.9 of the step just taken. ebb_osc's bound towards FB's edge, half the time to it, is always
under that at the new point, so each step is taken twice and covers a quarter of the way (not
half); from 4 ns out to 0.2 ps that is 26 points and 26 rejections. The 1 ps bound through the
pump ramps (model/ebb_filt.va) is not needed: the dac_bridges post a breakpoint at the start and
at the end of every ramp, so that a ramp is one linear step of trap. Every column was written
whether a case read it or not.

**Fix.** For the logic bench's cases and the cold starts (OPTS of model/model.tcl): steps of up
to 2 ns, FB's edge within 10 ps (the checks read offsets to 1 ns and spreads to 100 ps), no ramp
bound, only the columns read written, and the cold start stopped 53 REF cycles after `locked`
(`stop when`, then `resume`). The loop bench's model run keeps its settings. On the 3 us preset
run the ramp bound's removal moves the REF-to-FB offsets by 0.25 ps at most; every logic case gives
the same lines and figures, and the cold starts the same figures at tt, ss and ff but for one unit
of the last printed digit in two of them. The logic bench: 1.8 processor minutes
(build/model/logic2, commit fe32b7e). A first version passed the stop time to `stop when time >`
as `$&model_end`, which ngspice writes with 6 digits: the run ended a few ps before its end, and
model::run's check caught it (tests/test_model.tcl, test_model_columns_and_stop_after); the deck
now compares with the vector itself.
