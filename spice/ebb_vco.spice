* ebb_vco: the regulated ring of ebb-anchor (the one block to be drawn).
*
* Topology ("Adaptive Bandwidth DLLs and PLLs using Regulated Supply CMOS Buffers", section Delay
* Element Design, Figures 1 and 2; section PLL Design, Figure 7):
*   xreg  ebb_vreg   the regulating amplifier, a unity-gain follower VINT -> VC; its tail is biased
*                    from VINT, its output impedance R_OP = 1/g_mOP (equation 9) is the loop's
*                    stabilising resistor (the proportional pump's current flows into it at VC)
*   xdec  ebb_decap  C_DEC on VC: with R_OP it sets the loop's higher pole
*   xring ebb_ring   three inverters P3 -> P1 -> P2 -> P3 supplied from VC (pfet n-well on VC)
*   xbk1..xbk3 ebb_bank  one three-bit switched MIM load on each ring node, band code B2..B0
*                    (0 fastest, 7 slowest)
* P1 and P2 go to the output buffer (ebb_outbuf INP = P1, INN = P2) at the level above.
*
* Sizes (the reasons are in each cell's schematic):
*   ring     pfet_01v8_lvt W = 32 um L = 0.35 um, nfet_01v8 W = 8 um L = 0.3 um, each stage
*   bank     unit MIM 2.8 um x 2.8 um (17.4 fF), bits x1 x2 x4; nfet switches W = 2, 4, 8 um L = 0.15 um
*   vreg     pair nfet 120/0.3 um; loads and M_O pfet_01v8_lvt 160/0.5 um (R_M = 1); tail x8 mirror
*            from an nfet 1.7/0.3 um on VINT (tail about 2.3 times the ring current)
*   decap    18 x nfet_01v8 10 um x 10 um, C_DEC = 13.8 pF
*
* Control range: VINT from 0.9 V to VDD - 0.45 V at every corner (VC is about 35 to 100 mV below VINT).
* Schematic figures at tt, 1.8 V, 25 C (signoff sim signoff/pll.toml vco --corner tt --at temp=25):
* 800 MHz in band 3 at VINT = 1.161 V (VC = 1.105 V), Kv (band 3, centre) 1755 MHz/V, R_OP = 117.5
* ohm, ring + regulator 2.51 mA, 4.51 mW.
* The pfets of the ring and the regulator are pfet_01v8_lvt: the standard pfet's threshold (0.75 to
* 0.95 V) stops the ring at the low end when cold (design note "the standard pfet's threshold stops the
* ring at the low end when cold").
*
* Estimated wire loads between the blocks (basis: docs/conventions.md, 0.1 fF per um of routed
* met1/met2 with its neighbours):
*   Cwire_P1..Cwire_P3  ring node to its bank across the block, and P1/P2 on to the buffer, 30 um  3 fF
*   Cwire_VC            regulator output to the ring, the decap and the pin, 50 um                5 fF
*   Cwire_VINT          pin to the regulator's two gates (M1, MB1), 30 um                         3 fF
*   Cwire_B0..Cwire_B2  band bits from the pin to the three banks, 40 um                          4 fF

.subckt ebb_vco VDD VSS VINT B0 B1 B2 P1 P2 P3 VC
xreg VDD VSS VINT VC ebb_vreg
xdec VC VSS ebb_decap
xring VC VSS P1 P2 P3 ebb_ring
xbk1 VSS P1 B0 B1 B2 ebb_bank
xbk2 VSS P2 B0 B1 B2 ebb_bank
xbk3 VSS P3 B0 B1 B2 ebb_bank
Cwire_P1 P1 VSS 3f
Cwire_P2 P2 VSS 3f
Cwire_P3 P3 VSS 3f
Cwire_VC VC VSS 5f
Cwire_VINT VINT VSS 3f
Cwire_B0 B0 VSS 4f
Cwire_B1 B1 VSS 4f
Cwire_B2 B2 VSS 4f
.ends ebb_vco
