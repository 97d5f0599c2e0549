# Oscillator bench: the 800 MHz point outside band 3 voided the whole run at ss, 125 C

**Seen.** `signoff sim signoff/pll.toml vco --corner ss` printed no figure at 125 C: the deck took
its regulator output-impedance point in band 3 and, with 800 MHz above band 3's top there, printed
an ERROR line, which voids every figure of the run (fmin, fmax and overlap were measured).

**Cause.** At ss, 125 C band 3 reaches 800 MHz only above VINT = 1.26 V, the top of the control
range; the deck assumed band 3 at every corner.

**Fix.** The deck takes the 800 MHz point in the first of bands 3, 2, 4, 1, 5, 0, 6, 7 whose
sweep holds 800 MHz and prints it as `band_800` (2 at ss, 125 C; 3 elsewhere), with `vint_800`;
only a corner where no band holds 800 MHz is a failed measurement. The loop bench chooses its
preset band the same way from its own open-loop passes.
