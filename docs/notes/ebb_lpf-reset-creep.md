# ebb_lpf: the bare source-follower reset has no settled level

Seen: scratch bench tb_lpf.sp (20 pF C_INT, reset switch nfet W=10 L=0.15 alone, VINT from 0 V,
RST rising at 100 ns through 1 kohm) at ss 1.71 V 125 C: VINT was 0.976 V 100 ns after RST and
1.096 V at 1.1 us, still rising; tt and ff the same shape (1.06 -> 1.16 V, 1.16 -> 1.26 V).
Cause: with nothing but C_INT on its source, the follower ends in subthreshold and keeps charging
the capacitor by about n*kT/q*ln(10) (about 90 mV at 125 C) per decade of time: the "reset level"
is only where one stops looking, and the oscillator would drift during a band search held in reset.
Fix: a bleed nfet MB (W=0.42 L=1.5, gate RST, VINT to VSS; off when RST is low) gives the follower
a defined operating point; the follower was widened to W=20 (nf=8). Same bench, with the bleed:
reset to within 20 mV of the 2 us value in 74 ns at ss (41 ns tt, 21 ns ff), level 0.99 V ss,
1.04 V tt, 1.12 V ff (settled), bleed 19/35/59 uA (ss/tt/ff) only while RST is high; off leakage
into VINT with RST low 0.13 nA at ss 125 C (VINT 0.6 to 1.35 V), 3 pA at tt.
The level is lower than the "about 1.2 V" of the first estimate: VDD less the follower's VGS with body effect.
