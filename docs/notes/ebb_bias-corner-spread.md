# ebb_bias: a plain beta multiplier misses +-30% over the corners

Seen: scratch bench tb_bias.sp (supply ramp 0 to vdd in 1 us, EN following the supply, a user nfet
W=2 L=1 at NB draining into 0.9 V, a user pfet W=4 L=1 at PB), first cut with MN1 = one W=2 L=1,
MN2 = 8 x W=2 L=1, R1 res_high_po_0p35 L=7.3: NB current 19.2 uA tt 1.8 V 25 C, 26.1 uA ss 1.71 V
125 C (+36%), 14.4 uA ff 1.89 V -40 C (-25%); PB 18.1 / 23.4 / 13.8 uA.
Cause: the constant-gm current is 2/(mu Cox (W/L) R^2)(1 - 1/sqrt(K))^2; mobility falls with ss and
with heat together, the poly resistors hardly move (res_xhigh_po flat, res_high_po +8% from -40 to
125 C), so the ratio ss-hot/ff-cold is about 1.8, at the edge of the +-30% window.
Fix: MN2 long (8 units of W=2 L=8): the threshold difference between L=8 and L=1 then carries most
of I*R1 and its drift cancels that of the overdrive. A scan of MN2 length (2, 3, 4, 6, 8 um) in
scratch showed the ratio falling from 1.8 to 1.1. As built (R1 res_high_po_1p41 L=5): NB 20.7 /
20.7 / 20.5 uA, PB 19.4 / 19.2 / 19.4 uA (tt / ss / ff). Cost: I*R1 is only about 30 mV, so the VT
mismatch of MN1 matters; MN1 is 4 units (80 uA) for that. Mismatch, 30 samples at tt_mm (with the
user devices mismatched too): sigma 9% (NB), 8.5% (PB).

Later (the bias start-up bench, benches/bias.sp, `signoff sim` at each corner, where the kit
resistor takes its corner with the transistors: res high at ss, low at ff): NB 20.55 / 18.54 /
23.11 uA, PB 19.26 / 17.42 / 21.72 uA (tt / ss / ff), -10% and +12%. The figures above were taken
with the resistor at its typical value; the spread that remains follows the resistor's corner. No
row judges the bias current's accuracy, and every block bench and the loop run with these corners.
