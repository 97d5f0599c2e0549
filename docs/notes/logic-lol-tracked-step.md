# Logic: a REF step of a few % is tracked, not a loss of lock

**Seen.** The logic bench's loss-of-lock case was first planned as a REF step of a few % after
lock. Scratch runs of the model with the logic (host case 4: N = 8, auto-restart off; the
first, hand-made tt parameters of the logic bench; REF 100 MHz, stepping at 9 us, phase-continuous)
gave: +3% and +15% steps, and a -30% step, with `locked` held at 1 and `lol` at 0 throughout;
a +40% step set `lol` 0.18 us after the step, and `locked` rose again 2.0 us after the step in
the same band (scratch runs s103, s115, s070, s140 under build/logic/).

**Cause.** The lock detector (ebb_lock_det) counts feedback edges against REF over windows of 32
REF cycles and flags a window whose count differs by more than one. A type-2 loop with a
phase-frequency detector follows a REF step without slipping a cycle while the step's peak phase
error stays under one feedback cycle: for a step of df at the REF with the loop's natural
frequency f_n near 2 MHz and damping near 1, the peak phase error is about 0.37 df/f_n radians,
0.09 of a cycle for 3 MHz. No count-based detector (and no real loss of lock) follows from such
a step. A large step slips cycles while VINT slews (the proportional pump's kick on VC covers
only part of the frequency error at once), and only then do the windows' counts differ.

**Fix.** The detector is kept: a bad window means at least one slipped cycle (or a frequency
error above 1/32 held over a window), which is what loss of lock means. The bench's loss-of-lock
cases step REF by +50% (100 to 150 MHz: at N = 8 the loop relocks by itself in its band; at
N = 4 the target moves from 400 to 600 MHz, and the automatic restart searches again and picks
band 3), and a tracking case steps REF by +3% and expects `locked` to stay 1 and `lol` 0. Logic
bench run with its tt parameters (build/logic/run5): lol_stays (lol 0.16 us after the step),
lol_restart (lol 0.26 us after the step, band 3 after the new search) and tracking pass.
