# ebb_decap: long MOS-capacitor gates hide a series resistance

- Seen: the decap was 18 nfet_01v8 gates of 10 um x 10 um. The quasi-static MOS model gives
  them their full oxide capacitance at once, but a MOS capacitor is a distributed RC line: with
  source and drain both contacted, a finger's series resistance is R_sq L / (12 W), which for a
  fixed gate area A is R_sq L^2 / (12 A). At VC = 1.1 V (R_sq of the inverted channel several
  kohm a square) that is about 40 ohm for the 1800 um2 of 10 um gates: a third of R_OP (about
  120 ohm at tt), in series with C_DEC, so the pole R_OP C_DEC and the ripple on VC are not what
  the simulation shows, and the drawn decap's resistance would not be small against R_OP.
- Cause: gate length chosen for density alone.
- Fix: 10 nfet_01v8 of W = 90 um in 9 fingers of 10 um, L = 2 um (the same 1800 um2 of gate):
  about 2 ohm by the same estimate. The characterisation's C_DEC (VC's time constant after a
  current step, over R_OP) moved from 11.42 pF (the CI run's model bench at tt, long gates) to
  11.60 pF (signoff sim of the model bench at tt on the schematic, short gates): the gates'
  resistance was only a small part of the gap between that figure and the ac figure of 13.8 pF.
  That run also had the estimated wire loads taken out of the drawn cells and the P3 dummy
  added to the ring. The model bench's rows at tt on that run: bw_n4 5.73, bw_n8 5.48 MHz, peaking_n4 1.11,
  peaking_n8 0.89 dB, cold_lock 7.96 us.
