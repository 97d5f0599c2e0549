# Oscillator bench: frequency read before VC had settled, the model 2% slow

**Seen.** The first run of the loop bench with the model beside the transistors (`signoff sim
signoff/pll.toml loop --corner tt`, with the pump words 10 and 12 of the time) gave
`phase_step_err_pct = 55.8` (the limit is 20) while `n_step_err_pct` was 8.8. Its table showed the
model's oscillator at 686.9 MHz at the loop's preset (band 3, VINT = 1.104 V) where the transistors
ran at 700.2 MHz: the model's REF-to-FB offset drifted by 0.7 ns before the PFD was enabled, and the
1 ns phase step was swamped by a 1.9% frequency error. The loop deck's own open-loop passes, run at
held VINT for 60 ns, gave 604.5 MHz at 1.05 V and 780.3 MHz at 1.15 V (N = 7 times FB), against
590.1 and 769.1 MHz from the model's band-3 law.

**Cause.** The oscillator bench (benches/vco.sp), from which the characterisation takes every
band's law, read each point's frequency 4 to 5 ns after its VINT step, while VC follows VINT with
the time constant R_OP C_DEC of 1.7 ns at tt and up to 2.6 ns at ss at the bottom of the range: VC
was still about 9% of the 90 mV step short, about 14 MHz at 1.8 GHz/V. The bench also reported VC
as its mean up to the window's end, later than the period that was timed, so each frequency was
paired with a VC higher than the one that made it.

**Fix.** Each period is timed 9 ns after its step (12 ns after the start for the first), over 3.5
time constants at ss, and VC is the mean over the timed period itself. The windows first became
24, 18, 13, 13, 13, 13 ns; at ss, -40 C band 7's period at the third point (4 ns near VINT =
1.04 V) then no longer fitted after the settling time ("no frequency measured in band 7 at point
2"), and they are now 24, 20, 17, 15, 14, 14 ns (104 ns a band against 67 before), leaving one and
a half periods of the slowest band at every point. `signoff sim signoff/pll.toml vco --corner tt --at
temp=25` with the first windows: band 3 reads 657.1 MHz at 1.080 V and 814.8 MHz at 1.170 V (646.8 and 805.0 before), so
that the law interpolates to 779.7 MHz at 1.15 V against the loop deck's 780.3; fmin_mhz 239.0 and
fmax_mhz 1514.2 (240.2 and 1507.8 before), overlap 93.7%.
