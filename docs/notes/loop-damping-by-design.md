# Loop: the damping followed the corner and the band

**Seen.** The model bench's damping (equation 8 with the follower gain, `zeta_n4`, `zeta_n8`) ran
1.37 / 1.90 / 1.28 at N = 4 and 1.59 / 1.86 / 1.13 at N = 8 at tt / ss / ff (8-core CI run of
commit c8a6477, extraction of ebb_vco), and 1.46 / 1.82 / 1.35 and 1.68 / 2.09 / 1.10 on the
schematics (`signoff sim signoff/pll.toml model --corner tt,ss,ff --schematic`, commit 7e53852):
against the stretch rows' 0.8 to 1.3 the loop was overdamped at tt and ss, and the spread over the
corners, 1.9 to 1, was larger than the rows' window (1.625 to 1).

**Cause.** zeta = (I_P R_OP / 2) sqrt(K_V C_INT / (N g_F I_I)); with the pump words fixed, zeta^2
goes as I_P R_OP^2 K_V C_INT. R_OP = 1 / (g_amp + the ring's own conductance), and the amplifier's
pair ran in weak inversion (gm/Id 18 to 23 /V): g_amp followed its tail current, which comes from
the VINT-driven law device MB1, and fell with temperature (I / (n U_T)). At ff the controller locks
N = 8 high in the control range (the VINT reset level is highest there, 1.11 V) in a slow band
(band 6): the tail and the ring's conductance are large and R_OP small (167 ohm); at ss it locks in
band 0 at 1.06 V, hot, with R_OP 396 ohm. R_OP's ratio of 2.4 between the two, against I_P K_V's
of 0.47, made zeta's. A scan of the model's own laws over the bands (each band's 800 MHz point at
one corner) showed zeta falling by 1.5 from band 0 to band 6 at every corner: R_OP fell with VINT
faster than 1 / sqrt(I_P).

**Attempts** (working copies of the sources, the model bench on the schematics at tt, ss, ff and,
from the sixth on, at the skewed corners sf -40 C 1.71 V and sf 125 C 1.89 V; zeta over N = 4 and
8; the widest ratio max / min, which the rows' window allows up to 1.625):
1. The pair nearer strong inversion (W = 24 um, the tail doubled): zeta 1.08 to 1.78, ratio 1.65.
2. R_M = 4 (MO and M7 doubled) on that pair: R_OP lower, but the sweep failed at ff, band 0 at the
   top of the range: M7 at four units of 4/4 um loaded node d3 so that its pole sat under the VC
   pole. With M6 and M7 at L = 1 um the sweep ran: zeta 0.62 to 1.00 (ratio 1.63), the bandwidth 3.2
   to 4.5 MHz, near the row's 3 MHz.
3. The pair degenerated: a kit resistor (res_high_po_1p41, L = 2.66 um, about 890 ohm) in each
   source, the pair at W = 240 um (weak inversion, g_m well above 1 / R_S), R_M = 4, the tail 6
   units. g_amp is set mostly by the resistors, so that R_OP varies far less with VINT, the band
   and the corner: with the integral legs doubled and ICPI 7, zeta 0.84 to 1.15 over all five
   corners (ratio 1.37), the bandwidth 5.0 to 7.4 MHz, peaking at most 1.80 dB (ff); with ICPI 6,
   0.91 to 1.24, peaking at most 1.59 dB: kept.
4. The DAC's replica a ring-like device (the ring's pfet, pfet_01v8_lvt L = 0.35 um), behind a
   follower that holds a node at VINT (a five-transistor amplifier and a pass pfet, its pole set
   by a 0.29 pF MIM): the pfet alone (source on the follower's node, gate at VSS) gave at sf,
   -40 C, 1.71 V a unit current of 0.74 uA at 0.955 V against 1.38 at tt (its V_SD under 0.4 V
   leaves it in triode, where the cold threshold weighs more); the series of the ring's pfet and
   nfet, both on (the ring's on-resistance law), tracked the ring (3.80 uA at sf -40 C against 2.98
   at tt, 1.0 V) but widened I_P's spread over the corners' lock points at N = 8 (ff / ss 2.31 against 1.96)
   and left zeta's ratio where it was (1.33 against 1.36): not kept. The replica that zeta needs
   is not the ring's law: with R_OP near flat, zeta^2 follows I_P K_V, which the ring's own law
   makes vary by 2 between ss band 0 and ff band 6.
5. The jitter estimate of attempt 3 at ss (noise bench, schematic) was 3.730 ps against 2.969
   before (the binding row jitter_goal is 3 ps, judged on the extraction, which read 0.81 of the
   schematic before): the ring's part rose with the lower bandwidth at ss (5.0 against 6.4 MHz)
   and the regulator's with the load mirrors' noise, which the degeneration carries to VC at 1 / G
   and R_M = 4 multiplies (M6 and M7 at L = 1 um with M7 = 4 M6: 53 to 62 % of VC's noise at
   1 MHz). R_M = 3 (R_S about 680 ohm, ICPI 7): 3.34 ps, but bw_n8 7.82 MHz at ff; R_M = 2 with a
   12-unit tail and R_S 445 ohm: 3.35 ps, zeta up to 1.29 at ss; the sink side's ratio of 4 moved
   into the pfet mirror (M5 = 4 M4) with M6 = M7 at 8/2 um: 3.39 ps, the regulator's part 1.70
   against 2.27 ps, zeta and bandwidth as attempt 3: kept.

**Fix.** ebb_vreg: RS1 and RS2 in the pair's sources, R_M = 4, the tail 6 units, M5 = 4 M4, M6 = M7
= 4 x 8/2 um; ebb_pump_dac: integral legs of 2, 4, 8 and 16 units; the pump table ICPI = 6 at every
N. On the schematics: zeta 1.02 / 1.18 / 0.91 at N = 4 and 1.09 / 1.25 / 0.91 at N = 8 at tt / ss / ff;
the figures on the extraction are the CI run's (datasheet, "Loop by N and corner").

**What it cost.** The regulator's standing current (MO and M7 about 0.4 mA each at the tt lock):
the ring and regulator draw 1.2 mA at the tt lock against 0.74; and noise (attempt 5).
