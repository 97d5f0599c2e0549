# Oscillator bench: `meas ... when ... from=` returned a crossing before its window

**Seen.** The oscillator bench (benches/vco.sp as of commit 7f58336) printed fmin_mhz = 179.4 MHz at
ss, 125 C (band 7 at VINT = 0.9 V: the README's range_low at ss), and the characterisation's copy
of the same deck at ss 125 C (`build/base/noise-ss/spec/noise/ss/char/char_sweep`) gave
179.42 MHz there, while band 6 beside it agreed within 0.03% with later runs. A copy of that deck
cut to band 7 (`build/char/ss7/s7.sp`, the same header and netlist, largest step 38.9 ps) printed
t1 = 11.987 ns for `meas tran t1 when v(clk_out)=0.855 cross=1 from=12n`: a time before `from`.
Its saved waveform crosses VDD/2 at 12.0324 ns (rising) and 17.4253 ns (the next rising), one
period of 5.393 ns: 185.43 MHz. A tt 25 C trial of the new per-point deck
(`build/char/scr/p2d.sp`) showed both faults of the same measure: with `from` anywhere in the time
step before the one that holds a falling crossing at 37.016 ns, `fall=1` returned 36.978 ns (before
`from`); with `from` inside that step it returned the next fall, 38.769 ns. `meas tran ... avg ...
from= to=` on a 570 MHz sine of known mean (`/tmp` scratch deck, 27 ps steps) was off by up to
26 mV of a 0.9 V mean, and by 1.3 mV on a ramp: it leaves out the part-steps at the window's ends.

**Cause.** ngspice's `meas` (ngspice-45 here) mishandles a window whose start falls inside the step
before, or the step of, a crossing; a one-period measurement then carries up to a step of error in
one of its two edges (0.7% at 38.9 ps of a 5.4 ns period; up to 3% as the old run gave) at random
points of a sweep, depending on where the time steps fall.

**Fix.** benches/vco.sp finds its crossings and means by its own vector arithmetic over the saved
time points: every crossing of VDD/2 between consecutive points, linearly interpolated, the first
three at or after the window's start; means by trapezoids with the window's ends interpolated
exactly. tests/test_vco.tcl checks it on a behavioural oscillator of known frequency (every one of
the 48 points within 0.05%). The new bench gives 185.41 MHz at ss 125 C (`signoff sim
signoff/pll.toml vco --corner ss`, run folder `build/char/vco-ss-1`, extraction of ebb_vco).
Other decks that time edges with `meas ... when ... from=` (benches/vcox.sp, duty.sp, div.sp,
pfdcp.sp) are exposed to the same fault.
