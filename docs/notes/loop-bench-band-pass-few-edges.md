# Loop bench: a band pass with fewer than four FB edges ended the run

**Seen.** In `make skew` on commit d829fdc (build/signoff/skew of a clean clone, docs/skew.md of that
run) the loop bench exited with 1 at ss, -40 C, 1.71 V: "the transistor loop at N = 8: Error:
measure fs_t2 when(WHEN) : out of interval", so that signoff reported lock_all, static_phase_error
and both model comparisons as not measured at all five skewed corners (one run gave no value); the
other four corners' runs had locked (static phase error 0.8 to 101.2 ps).

**Cause.** The deck's band search (the controller's SAR from band 4, one open-loop pass a band at
the VINT reset level) reads FB's second and fourth rising edges in each pass, which stops at the
fourth edge or at 80 ns. At ss, -40 C the reset level is 0.886 V, below the control range's 0.9 V,
and band 4 runs FB slower than four edges in 80 ns: the pass ended by its time and the measure of
the fourth edge failed. The controller itself counts the edges that arrive, and a low count reads
slow; nothing in the circuit failed.

**Fix.** The passes' stops count the rising edges seen before the pass's end (nseen, the same lines
in every pass's stop block, which the tests hold equal); a band pass that saw fewer than four reads
0 MHz (slow, as the controller reads it) and measures nothing. Where four edges arrive, as at every
CI corner, the deck runs and measures as before. The skewed corners' record is rerun on the fixed
deck (docs/skew.md names its run).
