# Oscillator bench: band switches and the floating bank plates

**Seen.** Trial decks of the per-point sweep (tt 25 C, extraction; `build/char/scr/g1.sp`,
`g2.sp`, `l0.sp`, `l5.sp`, folder of commit 67311ca's worktree) held VINT at one point and switched
the bands in turn, with long windows, timing every CLK_OUT period. After a switch that turned a
bank on, VC dipped by 0.2 to 2 mV (the most when bank 2, the largest, came on: 2 mV at 0.6 ns,
0.4 mV at 3 ns at VINT 0.9 V) and recovered with R_OP C_DEC. After a switch that turned a bank off,
the band's frequency drifted for tens of ns: band 1 after bank 2 turned off, 348.2, 347.3 and
347.0 MHz at 2.8, 5.7 and 8.6 ns, with VC steady within 0.4 mV; band 0 from its operating point,
with every bank off from the start, 387.6 MHz at 6 ns, 386.5 MHz at 26 ns and 386.35 +- 0.05 MHz
from 40 to 150 ns (0.9 V), and 1273.9, 1272.7 and 1272.0 MHz at 9, 28 and 90 ns (1.35 V). Swept
bands 0 to 7 in turn with 2 ns after each switch, points differed from a run with 14 ns after each
switch by up to 0.56%.

**Cause.** A bank switch that is off leaves its MIM's bottom plate floating, held only by the off
switch's junction and channel: the ring node swings it, the junction clamps it, and its level creeps
as the clamp's subthreshold current charges it, so the load that an off bank adds drifts for
tens of ns after it turns off. A bank that turns on dumps the plate's charge into the ring node,
which the ring's devices draw from VC.

**Fix.** benches/vco.sp measures the bands at each point from 7 (every bank on) to 0, so that most
switches turn banks off and the largest bank never turns on from a long float, 2 ns after each
switch: the table then lies within 0.35% of the run with 14 ns settles (rms 0.13%), and within
0.7% of the old bench (one transient a band, whose later points had banks floating for up to
99 ns; `build/char/v1`, tt 25 C). The frequency of a band with banks off carries this 0.1 to 0.3%
spread in any bench: the oscillator's own, not the measurement's.
