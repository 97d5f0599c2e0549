# Logic: the band search's fixed margins refused 800 MHz where the reset level is low

**Seen.** `make skew` on commit f61be66 (whose rtl/ is that of 9919236; run folders
build/skew-before/model-P of that worktree, the model on blocks measured at each point): at sf,
fs and ss at -40 C, 1.71 V the model's cold start at N = 8 ended in `cal_fail` 4.565 us after
reset, band 0 held and VINT at its reset level, and the bench printed no figure ("the controller
never asserted locked in 20e-6 s"). Band 0 ran at 447, 255 and 227 MHz at the reset levels there
(0.946, 0.886 and 0.886 V), so the band search, which judged reach at the reset level with fixed
margins (the target above band 0's reset frequency over 1 - MARGIN_HI/W, MARGIN_HI = 24 of
W = 64), called 800 MHz out of reach; band 0 reaches it inside the control range at each of them
(the record after the fix below: VINT 1.095, 1.111 and 1.146 V).

**Cause.** The margins stood for what the extreme band can cover between the reset VINT and the
end of the control range. That room depends on where the reset level lies in the range, and the
reset level moves with process, supply and temperature (0.886 V at ss, 1.71 V, -40 C to
1.232 V at ff, 1.89 V, 125 C: the datasheet's reset-level table). The margins were set from the
tt, ss and ff curves at their own temperatures (note "Logic: a cal_fail margin of 3/16 below the
slowest band refuses 400 MHz at ff"), and already there no single pair held at both ends; at a
low reset level the room above it is larger than any margin that is safe where the reset level
is high.

**Fix.** The search no longer judges reach (commit 3d9afd0): it always ends with the band
nearest the target at the reset VINT and the loop is released. A lock timeout (8 lock windows,
512 REF cycles after the PFD enable) takes the next band in the direction that the last window's
count shows, with VINT reset before each try, until a band locks or none is left; only then does
the sequence end in `cal_fail`, with its side from the last window. The verdict is the loop's
own, wherever the reset level lies. Shown by the logic bench's cases (the cold start with block parameters at the reset level's two
extremes, the reach and far cases, the directed retry cases) and by `make skew` on commit 5f83e54
and again on 280b00b (docs/skew.md): every point's cold start locks, 7.785 to 9.065 us at N = 8.
