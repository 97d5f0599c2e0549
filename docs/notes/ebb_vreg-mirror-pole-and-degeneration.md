# ebb_vreg: the sink mirror's pole sat at the VC pole, and the damping followed the pair

**Seen.** The regulator's texts said that the internal poles sit well above the VC pole. In a
scratch ac deck (ebb_vreg with ebb_decap and the pumps as in the core, idle; the ring replaced by
its incremental conductance at the N = 8 lock; 1 A ac into VC), the cell of commit 7e53852 put
the pole at d3 (M6 and M7, W = 4 um, L = 4 um) at 67.3 MHz against the VC pole's 58.5 MHz at tt,
48.0 against 42.7 MHz at ss and 107.7 against 101.5 MHz at ff, where |Z(VC)| peaked by 0.2 dB
(runs build/me/op/old_tt, old_ss, old_ff). On the model bench the loop's damping ran 1.46 / 1.68
at N = 4 / 8 at tt, 1.82 / 2.09 at ss and 1.35 / 1.10 at ff (run build/me/m-base, commit 7e53852,
schematic), and on the extraction the regulator's output under a 10 ns kick of -I_P read 12 %
over R_OP at tt, and both signs 17 to 37 % over it at ff (runs build/me/kick2-tt, commit 1a23d95;
kick-ff, commit 49d38a1).

**Cause.** The pole at d3 is M6's g_m over the gates of M6 and M7 (6 units of 16 um2): L = 4 um,
chosen for flicker noise, made that capacitance large. The damping goes as I_P R_OP, and
R_OP = 1 / (R_M g_m + the ring's conductance) with the pair in weak inversion (g_m = I / (n U_T)):
R_OP followed the tail current, the temperature and the band. The output's range, R_M x I_tail
(2 x 164 uA at the 800 MHz point at tt on the extraction, the texts' operating point of before, run
build/me/merge-x1/op), lay under I_P (419 uA at tt in run build/me/kick2-tt), so a kick of I_P bent
the output.

**Fix.** Commit bd5d70d: a kit resistor in each of the pair's sources (res_high_po_1p41,
L = 2.66 um, 890 ohm at tt), R_M = 4, the tail 6 units, M6 and M7 at L = 1 um; commit c3422b0: the
DAC's integral legs doubled and ICPI = 6 at every N. The same ac deck on the new cell (runs
build/me/op/tt, ss, ff, commit f26f43e): the VC pole at 57.5 / 46.9 / 75.6 MHz at tt / ss / ff,
d1 (now the lowest internal pole, M3 with MO's 4 units) at 185 / 152 / 277 MHz, d3 at 372 / 287 /
561 MHz, |Z(VC)| monotonic at all three; its 1 MHz value 242.3 / 301.2 / 175.6 ohm against the
model bench's R_OP of 242.3 / 299.5 / 175.6 ohm. The model bench (runs build/me/op-model-tt, -ss,
-ff, commit f26f43e, schematic): zeta 1.013 / 1.081, 1.166 / 1.235, 0.908 / 0.909; the kick's R
within 5.0, 7.9 and 3.0 % of R_OP, and within 3.7, 4.9 and 3.2 % of the same window's small-step
reading. The cost: ring and regulator 1.197 mA at the tt N = 8 lock against 0.738 mA, and the
resistors' thermal noise at the input (3.8 nV/rtHz each at tt) and their corner (R_S +18 % at
ss, -15 % at ff).

**How the decks run** (scratch, build/me/op; about 14 processor seconds a corner for the operating
point, 1 s for the ac). The operating point: the schematic of ebb_vco with ebb_outbuf, ebb_bias,
ebb_div at N = 8, the root buffer and 200 fF, and the DAC and both pumps as in the core with
UP, UPB, DN, DNB held off; VINT held through 1 kohm at the model bench's vint_n8 in its band_n8,
and at VINT +- 15 mV; means over 16 CLK_OUT periods from 12 ns of each device's id, gm,
V_DS - V_DSAT. The ring's current is MFF + MO - M7 (KCL at VC), and its incremental conductance
the change of that current over the change of VC between the two side runs (1.40 / 1.13 / 2.05 mS);
the ac deck replaces the ring by that conductance to the voltage that carries the same current,
and its DC point lands on the transient's means within 0.2 mV. Node poles are the -3 dB points of
each node's transfer from the node that drives it (d3 from d2, d1 from the tail).

**Still open: the noise.** The noise bench at ss on the schematic (signoff sim signoff/pll.toml
noise --corner ss --schematic -j 1, run build/me/op-noise-ss, the netlists of commit f26f43e)
gives a jitter estimate of 3.730 ps, over the 3 ps of the row jitter_goal; the regulator's line
2.272 ps (white 1.802, flicker 1.384), the ring's 2.810 ps. The cell before on the same bench (a
copy of commit 7e53852, run build/me/oldtree/build/me/noise-ss-old): 2.969 ps, the regulator
1.385 ps (white 1.305, flicker 0.464), the ring 2.452 ps; 284 and 269 processor seconds. The ac
deck's .noise (runs build/me/op/noise_tt, noise_ss, noise_old_tt, noise_old_ss; the ring as a
noiseless conductance, the bench resistors left out) puts VC's noise at 1 MHz at 16.8 / 18.7
nV/rtHz at tt / ss against 8.4 / 11.1 before: M6 and M7 (flicker at L = 1 um, their current
mirrored 1:4 into VC) 62 / 53 % of it, RS1 and RS2 5.5 / 7 %. M6 and M7 at the same W/L but larger
in the same deck (runs build/me/op/var_*): 6/1.5 um 14.6 / 16.7 nV/rtHz with d3's pole at 188 /
145 MHz; 8/2 um 13.5 / 15.7 nV/rtHz, 112 / 86 MHz; 12/3 um 12.5 / 15.0 nV/rtHz, 52 / 40 MHz with
|Z(VC)| peaking 0.2 dB. Even at 12/3 um VC's noise stays above the cell before's: R_M = 4 carries
the loads' noise into VC four times.
