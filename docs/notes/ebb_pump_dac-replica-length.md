# ebb_pump_dac: a long replica does not follow the ring's law

Seen: scratch bench tb_dac.sp (DAC into the pump cells of ebb_cp, one on IREF_I and eight on
IREF_P, pumps idle, OUT at 0.9 V; VINT swept 0.5 to 1.4 V; words 1/1, 8/8, 15/15) with the first
replica MR = 2 x nfet W=1 L=4 (then W=0.65 L=8): the ratio of I_u to a ring-like law (an nfet
W=1 L=0.3 with gate and drain at VINT), normalised at 1.05 V, was 1.9 at 0.8 V and 0.87 at
1.35 V at tt. Bare devices at tt (law.sp, normalised at 1.0 V, 0.6..1.4 V): L=8 4.30..0.86,
L=4 3.62..0.86, L=2 3.27..0.87, L=1 2.54..0.89, L=0.5 1.38..0.95.
Cause: the short ring-like device has a higher threshold (reverse short-channel effect in the
kit's model) and a softer law than a long one: a long replica gives relatively too much current
near VT and too little at the top.
Fix: MR L=0.5 (still 3.3 x the minimum). A first try at W=0.42 bent away at high VINT (ratio
0.86 at 1.35 V, the narrow-width device); W=0.85 with a PMOS mirror of 8:1 (MPD 8 units,
MPM 1) keeps I_u at 2 uA. As built: ratio 1.46 at 0.8 V, 0.91 at 1.35 V (tt; ss 1.38/0.91, ff
1.61/0.92). Set the replica's L to the ring's L once the ring is drawn.
