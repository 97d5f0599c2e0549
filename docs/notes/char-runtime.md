# Characterisation: run time, deck by deck

**Seen.** scripts/char.tcl as of commit 7f58336 took 5.5 to 6.9 minutes of processor time a corner
(its header), and the model bench that runs it 10.1 minutes at tt (`build/base/model-tt.time`
of a checkout of that commit, a loaded machine). Its decks, rerun one by one on this machine with `rusage`
(`build/char/scr/*/`, tt, extraction): the oscillator sweep 3 to 4 minutes, the PFD run 41.2 s (62 ns
at a 2 ps largest step: 31,080 time points), the 300 pump operating points 12.3 s, C_INT 21.2 s
(54 ns of the whole core), the reset run 12.9 s (60 ns of the whole core), each of the ten
operating-point runs 5.8 to 7.4 s, each of the five q0 runs 9.7 s.

**Cause.** The sweep: eight transients of 104 ns at the steps of each band's highest frequency (note
"Oscillator bench: meas ... when ... from= returned a crossing before its window" and the bench's
header). The PFD and q0 runs: a largest step that bounded every step of runs that are quiet for
8 ns of each 10 ns cycle. The pumps: ngspice kept the plot of every operating point, and each `op`
took longer the more plots there were (1.4 s for all 300 once each plot was destroyed after it was
read: the same table to the last digit). The reset and C_INT runs: the whole core, ring running,
far past what their measures read. The operating points: 14 ns of VC settling from an operating
point with VC free (and still rising by up to 0.5 mV over the measured cycles at ss), the first
pass run through a step whose figures nothing used, and a deck and a netlist load for each run.

**Fix.** The per-point oscillator sweep (benches/vco.sp's header); the PFD runs to 28 ns (the REF
cycles of edges 1 and 2, which agree with 2 to 5 within 1e-5) with the step bounded by the local
truncation error (trtol = 0.01, 100 ps at most): 3.2 s, every figure within 0.16% of the 2 ps run;
`destroy all` after each pump operating point; the reset run stopped once VINT passes 80% of its
level, C_INT from 4 pC in 5 ns in a 15 ns run (40.6626 against 40.6832 pF at tt); the operating
points started at the sweep's VC, measured from 8 ns, 14 ns or 6 cycles after the step (R_OP within
0.1%, tau within 0.4% of 20 ns or 10 cycles), pass 1 ended at the step's time; the runs of one
circuit share a deck (alterparam and reset between them: 0.2 s against 1.2 s for a deck's load);
the 800 MHz R_OP point taken from op_8's run where op_8 is that point (ss, ff). Processor time of
char::run alone (`build/char/runchar.sh`, the model bench's header and netlist of each corner,
commit 2adc1cf, a loaded 8-core machine): 93 to 115 s at tt (`build/char/g-tt`, `f-tt`), 93 s at
ss (`f-ss`), 123 s at ff (`f-ff`), against 300 s (3:30 wall) for commit 7f58336's char::run
rerun at tt beside them (`build/char/old-tt`); the model bench at tt 184 s in all
(`build/char/model-tt-f`, with the model's part of commit 7f58336), against 609 s before.
