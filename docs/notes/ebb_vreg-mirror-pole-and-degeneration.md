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

**Then: the noise.** The noise bench at ss on the schematic (signoff sim signoff/pll.toml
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

**For the noise: the sink side's ratio moved into the pfet mirror** (commit 2b679bb). M5 = 4 x M4
(4 units of the pfet_01v8_lvt W = 40 um, L = 0.5 um), M6 and M7 equal, nfet W = 8 um, L = 2 um,
4 units each (64 um2 a device against 8 and 32 um2): M6's noise no longer reaches VC times 4, and
both are long for their flicker. The same decks on the new sink side (scratch, build/me/op2: the
scripts above with lock.sh, which takes band_n8 and the first vint_n8 from the model bench run, and
nosplit.py, which groups the .noise by device with the kit resistors' own lines; commit efa767f,
the netlists of 2b679bb, make netlists' ebb_vreg.spice the same byte for byte before and after the
texts were rewritten):
- Noise bench at ss on the schematic (EBB_NOISE_JOBS = 1, run build/me/op2-noise-ss, 273
  processor seconds): jitter estimate 3.392 ps against 3.730 ps with f26f43e's sink side and
  2.969 ps for the cell of 7e53852; the regulator's line 1.700 ps (white 1.541, flicker 0.719)
  against 2.272 (1.802, 1.384); the ring 2.783 ps. Still over the 3 ps of jitter_goal on the
  schematic; the row is judged on the extraction of ebb_vco, which for the cell of 7e53852 read
  2.416 ps, 0.81 of its schematic figure (the 8-core CI run of commit 10b3337, the same circuits).
  This cut has no extraction yet: make pex at efa767f fails its LVS on XM5, XM6 and XM7, whose
  layout keeps f26f43e's sizes.
- The ac deck's .noise (runs build/me/op2/noise_tt, noise_ss, noise_ff): VC's noise at 1 MHz
  11.2 / 13.4 / 10.0 nV/rtHz at tt / ss / ff (16.8 / 18.7 at tt / ss before, 8.4 / 11.1 for the
  cell of 7e53852), spread with no device leading: M3 and M4 23 / 24 / 24 %, M6 and M7 21 / 15 /
  26 %, M1 and M2 19 / 18 / 16 %, RS1 and RS2 12 / 13 / 9 %, MB1 9 %.
- Poles (runs build/me/op2/tt, ss, ff): VC 59.6 / 48.6 / 77.8 MHz, d1 183 / 149 / 273 MHz, d2 (M4
  now with M5's 4 units of gate) 271 / 206 / 411 MHz, d3 387 / 284 / 604 MHz (M6 at 4 times its
  current); |Z(VC)| monotonic at all three, 247.0 / 308.2 / 178.8 ohm at 1 MHz.
- Model bench (runs build/me/op2-model-tt, -ss, -ff, schematic): zeta 1.023 / 1.092, 1.183 /
  1.252, 0.914 / 0.911 at N = 4 / 8; R_OP at the N = 8 lock 248.2 / 309.0 / 179.2 ohm; the kick's
  R within 4.8, 7.8 and 2.8 % of R_OP.
- Range ends (run build/me/op2/ends, band 3, 5 corners): every device saturated, MT with the least
  margin (60 mV, ss -40 C, top of the range); M5 at least 208 mV (ff 125 C, top), M6 and M7 at
  least 475 mV.
- The cost: M5 and M6 carry 4 times their current, and ring and regulator draw 1.469 / 1.302 /
  2.522 mA at the N = 8 lock at tt / ss / ff against 1.197 / 1.069 / 2.066 mA (0.738 / 0.662 /
  1.272 mA for the cell of 7e53852). The loop bench's power at tt was not rerun.
