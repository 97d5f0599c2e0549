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
*   ring     pfet_01v8_lvt W = 32 um L = 0.35 um, nfet_01v8 W = 9.4 um L = 0.35 um, each stage; on P3 a
*            dummy of the output buffer's input gates (P1 and P2 drive the buffer)
*   bank     unit MIM 3.0 um x 3.0 um (19.8 fF), bits x1 x2 x4; nfet switches W = 2, 4, 8 um L = 0.15 um
*   vreg     feed-forward pfet MFF (30 units of pfet_01v8_lvt 8/1 um) into VC from the VINT-driven bias
*            (law device nfet 27/6 um), which supplies most of the ring's current; the amplifier:
*            pair nfet 240/0.5 um, each source through a kit resistor (res_high_po_1p41, L = 2.66 um,
*            about 890 ohm at tt) to the tail, loads pfet_01v8_lvt 40/0.5 um, M_O four times that
*            (R_M = 4), the sink side's ratio of 4 in the pfet mirror (M5) and the nfet mirror
*            M6 = M7 (4 x 8/2 um), tail 6 x nfet 16/2 um
*   decap    10 x nfet_01v8 W = 90 um (9 fingers of 10 um), L = 2 um: C_DEC about 14 pF, short gates for a
*            small series resistance
*
* Control range: VINT from 0.9 V to VDD - 0.45 V at every corner (VC from about 80 mV below VINT, hot at
* the top, to about 20 mV above it, cold at the bottom, where the feed-forward current exceeds the ring's).
* Figures at tt, 1.8 V, 25 C (signoff sim signoff/pll.toml vco --corner tt --at temp=25 --schematic,
* run build/me/vco-tt25-g), on the schematic: 800 MHz in band 3 at VINT = 1.124 V (VC = 1.111 V), Kv
* (band 3, centre) 1745 MHz/V, R_OP = 226.9 ohm, ring + regulator 1.014 mA, 1.83 mW. On the
* extraction (the redrawn layout; signoff sim signoff/pll.toml vco --corner C, runs build/me/vco-tt-x,
* vco-ss-x, vco-ff-x): 800 MHz in band 3 at VINT = 1.145 / 1.277 V at tt -40 / 125 C (R_OP 169.9 /
* 249.0 ohm, 2.28 / 2.25 mW), in band 1 at VINT = 1.238 V at ss 125 C (R_OP 277.9 ohm, 1.81 mW;
* band 0 and band 1 both reach it there: 923.2 and 824.9 MHz at the top); fmax at least 923.2 MHz
* (ss 125 C), fmin at most 335.1 MHz (ff 125 C), overlap at least 89.2% over tt, ss, ff at -40 and
* 125 C. The cells before
* (regulator class A, R_M = 1, tail 2.3 times the ring's current; ring nfets 8/0.3 um; bank unit
* 2.8 um): on the schematic 800 MHz in band 3 at VINT = 1.148 V, R_OP = 120.0 ohm, 2.41 mA, 4.35 mW;
* on the extraction of the first layout 800 MHz in band 3 at VINT = 1.227 V, R_OP = 104.2 ohm,
* 3.04 mA, 5.48 mW.
* The pfets of the ring and the regulator are pfet_01v8_lvt: the standard pfet's threshold (0.75 to
* 0.95 V) stops the ring at the low end when cold (design note "the standard pfet's threshold stops the
* ring at the low end when cold").
*
* Drawn block: layout/ebb_vco.tcl draws this subcircuit in Magic; signoff extracts it, and every
* bench that uses the regulated ring simulates the extraction (its wire capacitance included), so
* this netlist holds no estimated wire loads. It is also the layout's LVS schematic, with the four
* leaf cells' netlists (build/vco/ebb_vco.spice, written by make).

.subckt ebb_vco VDD VSS VINT B0 B1 B2 P1 P2 P3 VC
xreg VDD VSS VINT VC ebb_vreg
xdec VC VSS ebb_decap
xring VC VSS P1 P2 P3 ebb_ring
xbk1 VSS P1 B0 B1 B2 ebb_bank
xbk2 VSS P2 B0 B1 B2 ebb_bank
xbk3 VSS P3 B0 B1 B2 ebb_bank
.ends ebb_vco
