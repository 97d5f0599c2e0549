# Characterisation: runs past their last read, and operating points dearer than their runs

**Seen.** The characterisation's decks took 96 s of processor time at tt in the two-core CI run
of commit a695db0 (the sweep 35.8 s, op 24.6, op1 17.8, q0 10.6, core 4.1, pfd 1.9, pumps 1.4), and
205 s at ff in a working-tree run of commit d840240 (build/me/ch-base-ff: op1 50 s, op 58 s, the
sweep 66 s; the machine loaded). Four runs went on past the last time a measure read them: the PFD
and q0 runs to 18 ns, read to 17 ns (the end of edge 1's REF cycle); the reset run to 80% of
VINT's level, read at 63.2%; the kick runs to the end of the pulse's falling edge, read to its
start; and the core and PFD decks kept every node at every point where they read two and seven
vectors. Separately, ngspice's `rusage` on the ff op1 deck (build/me/prof/ff-op1) showed each
run's DC operating point taking 2436 of its 6006 Newton iterations (1.7 of 4.9 s): the first
Newton try fails, dynamic gmin stepping fails at its last step (the diagonal gmin back to zero),
and true gmin stepping, from zero, solves it; so in every run of the sweep, op1 and op decks at
ff, -40 C. At tt and ss the first try or dynamic gmin stepping converges in 40 to 280 iterations.

**Cause.** The run ends were set with a margin past the windows; ngspice stores every node without
a `.save`. The ff operating points: not found; dynamic gmin stepping reaches the smallest gmin and
fails only once the diagonal gmin is taken away, as on a node whose conductance to the rest is
nearly nil (source stepping's try at zero supplies named the divider's internal clock, xdiv.ck, as
singular; not shown to be the node at full supplies).

**Fix.** The PFD and q0 runs end at 17.02 ns (20 ps into the REF and FB falling edges at 17 ns),
the reset run at 70% of VINT's level, the kick runs 20 ps into the falling edge; the core and PFD
decks save only what they read. A stop or an end moves no time point before it (each end lies
past a breakpoint that both runs have), so the figures are the same to the last digit: the q0
waves to 17 ns and the reset wave to its stop the same, line for line, as the runs of before
(build/me/prof/ex against build/me/ch-base-tt), and every line of the model bench's command.log
the same as the two-core CI run's of commit a695db0 at tt, ss and ff (build/me/ch-f-CORNER: the
working tree on commit d840240 with these changes). The decks that changed, each beside its old
form (build/me/prof/pair-CORNER and pair2-CORNER): scripts/char.tcl's header; about 6, 2.5 and
6.5 s of the 96, 91 and 205 s that the decks took at tt, ss and ff, far short of a third.

**Tried, not taken.** Source stepping for the operating points (`.options gminsteps=0`: the first
Newton try, then source stepping): at ff 592 iterations in place of 2436 for the same point, VC
within 3.3e-8 V; the sweep 66.9 against 71.9 s side by side at ff (build/me/prof/ab-sweep), op1
and op 27 and 32 s against 50 and 58 s in runs not side by side (build/me/ch-n1-ff). Two faults:
its first try, every source at zero, warns of a singular matrix at a node (xdiv.ck in the sweep,
xdut.p2 in the core's C_INT run), which the characterisation's log check reads as a failure
(build/me/ch-g0-ff stopped on the sweep's; build/me/ch-n1-ff ran with the check taking such a
warning inside a completed source-stepping block as a note, build/me/char-oplever.tcl); and the operating point's last digits move a few time
steps of two runs (op_4, rop_0), where the N = 4 step fit at ff moved by more than the header's
tolerances: R_OP 212.37 against 212.25 ohm (5.7e-4), tau 2.3387 against 2.3333 ns (2.3e-3),
f_n4_mhz 400.07 against 400.064, the model's peaking_n4_db 1.603 against 1.604 (build/me/ch-n1-ff
against ch-base-ff). At tt and ss source stepping costs more than the default path (597 against
246 iterations where dynamic gmin stepping converges: build/me/prof/ab-op1tt). Not taken.
