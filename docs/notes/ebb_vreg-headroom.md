# ebb_vreg: input pair, tail and output device out of saturation at the ends of the range

- Seen (scratch transient sweeps with vds - vdsat averaged per device, ring and banks as load):
  first cut with pfet_01v8 L = 0.15 um loads and M_O W = 24 um, tail x8 from MB1 W = 3 um:
  at tt, VINT = 1.35 V, M1 had vds 0.21 V against vdsat 0.23 V (triode); VC sat 150 mV under VINT
  and the regulator drew 4.4 mA (tail 5 times the ring current). At VINT = 0.9 V the tail had
  vds 0.09 V against vdsat 0.12 V.
- Cause: M1's drain sits one pfet VSG (1.15 to 1.2 V, high VT and high overdrive) below VDD while
  its source follows VINT; the tail was too large, so every VSG and VGS grew. At the low end the
  pair's VGS left the tail no headroom.
- Fix: loads and M_O pfet_01v8_lvt (VSG about 0.75 V), wide pair (120/0.3 um, VGS near VT), tail
  cut to about 2.3 times the ring current (MB1 1.7/0.3 um). A second pass: with the loads at
  L = 0.35 um the copies M4 -> M5 and M3 -> M_O erred by 1.4 to 1.9 times at ff, 125 C (unequal
  VSD) and M_O reached triode at VINT = 1.44 V; loads and M_O 160/0.5 um, and M6, M7 4/0.3 um (M6's
  VGS puts M5 near M4's VSD) brought the copies within 5 to 25% and M_O's margin to +0.04 V (ff,
  125 C, top) and +0.19 V (tt). Every device keeps a positive vds - vdsat over VINT 0.9 V to
  VDD - 0.45 V in the scratch sweeps run (see the report for the corners run with the final sizes).
