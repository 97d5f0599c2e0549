# Characterisation: the reset level below the sweep at ss, -40 C

**Seen.** The characterisation (scripts/char.tcl as of commit 7f58336) stopped with an error at
the slow process's cold end of the specification's range (ss, VDD 1.71 V, -40 C): the operating
points look up each band's frequency at the reset level vint_rst by interpolation in the
oscillator sweep, and the reset level, 0.8856 V there, lay below the sweep's first point (the
control range's low end, 0.9 V). The model, loop and noise benches could not run at that point.

**Cause.** The reset level is one threshold below the supply, set by ebb_lpf's reset follower: it
moves with process, supply and temperature (about 0.89 to 1.12 V over the specification's range),
while the sweep started at a fixed 0.9 V.

**Fix.** char::run runs the reset deck first and starts the sweep 5 mV under the reset level where
that lies below 0.9 V (char::sweep_lo: the 5 mV cover VINT's few uV off its source through the
bench's 1 kohm); the six points are spread from there to VDD - 0.45 V. The oscillator bench itself
still sweeps the control range (0.9 V to VDD - 0.45 V), so its figures stay those of the range.
`signoff sim signoff/pll.toml model --corner ss --at temp=-40` (run folder
`build/char/model-ss-m40`, commit a6f42b0): the characterisation ran through (vint_rst 0.88556 V,
sweep from 0.8806 V, params.tcl written); the model's cold start then ended in cal_fail (below).

**Then left open, since closed.** At ss, -40 C band 0 runs at about 225 MHz at the reset level (the band search's
count 18 of 64 at N = 8), so 800 MHz lies above the fastest band by more than the search's
MARGIN_HI (24 of 64 counts: 500 MHz at least is needed) and the controller ends the search in
cal_fail (cold_n8.log in that run folder); the model bench prints no figure there.
Closed by the controller's lock timeout and retries (commit 3d9afd0; note "Logic: the band
search's fixed margins refused 800 MHz where the reset level is low"): the search no longer
judges reach, and `make skew` on commit 5f83e54 (docs/skew.md, point ss_m40, run folder
build/skew/model-ss_m40) locks the model's cold start at N = 8 in band 0 at VINT 1.146 V in
9.065 us, and at N = 4 in band 0 at 0.970 V.
