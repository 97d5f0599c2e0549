# Loop bench: the model's phase-step agreement at ss moved from 10.7% to 14.4% with the new sweep

**Seen.** After the oscillator sweep became one transient a VINT point (benches/vco.sp, which
scripts/char.tcl runs as its sweep), the loop bench's phase_step_err_pct at ss rose from 10.66%
(the loop deck alone changed: `build/loop/ss1`, with the characterisation of commit 7f58336) to
14.44% (`.ci/run` on a clean clone of commit 4ee7bdb, 8 cores, folder
build/signoff/pll/spec/loop/ss); at tt 9.07 to 9.06%, at ff 11.36 to 11.76%. The transistor loop's
own figures were the same to their last digits in both runs (static phase error 13.42 ps, band 0,
vint_start 1.1337 V), so only the model moved.

**Cause.** A scratch script (the loop bench's model run and comparison, proc bench::loop_bench,
run again on the CI run's loop_edges.txt with params.tcl's keys taken group by group from the older
run) traced it to the sweep alone: the older run's osc_* keys with every other key of the new run
give 10.93%; its R_OP points 14.18%, its tau points or C_DEC 14.44 to 14.46%, its q0 lists 14.42%,
fol_gain 14.44%. In band 0 at ss the new sweep reads 0.88% higher at VINT 0.972 V (the old bench
read its second point with VC 0.6 to 3 mV short of settled, and its `meas` misplaced edges:
benches/vco.sp's header) and 0.2 to 0.3% lower at the
top two points, so the model's gain near the operating point is lower by about 1 to 2%. The
transistor loop's own open-loop passes in band 0 (its log: 577.98 MHz at VINT 1.05 V, 723.79 MHz
at 1.15 V, N = 7 times the FB frequency over two periods) put the new sweep nearer at 1.05 V (576.50
against 574.07 MHz) and the old one nearer at 1.15 V (723.27 against 722.09); the slope between the
two is 145.8 MHz per 100 mV on the transistors, 145.6 by the new sweep and 149.2 by the old. The
older figure's closer agreement at ss came with a sweep that was further from the transistors over
that span.

**Fix.** None to the model: the row (model_phase_step, at most 20%) holds with 5.6 points to spare,
and the sweep now measures settled points. The loop bench's stated tolerance on phase_step_err_pct
is that of its own deck (0.05 points with the same characterisation); between two
characterisations whose gains differ within the sweep's stated 2%, the figure at ss moves by up to
4 points.
