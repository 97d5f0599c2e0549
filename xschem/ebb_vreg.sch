v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebb_vreg: single-pole two-stage current-mirror regulating amplifier, unity-gain follower VINT -> VC, with a feed-forward current
("Adaptive Bandwidth DLLs and PLLs using Regulated Supply CMOS Buffers", section Delay Element Design, Figure 2; section PLL Design, equation 9).
Topology: an nfet differential pair M1 (gate VINT) and M2 (gate VC) on a tail MT, diode loads M3 (side of VINT) and M4 (side of VC). M3 is
mirrored 1:2 (R_M = 2) to the output pfet MO, which sources current into VC; M4 is mirrored 1:1 by M5 into the nfet diode M6, and M6 1:2 by
M7 out of VC. The amplifier's output current is R_M (I1 - I2), its output conductance g_mOP = R_M g_mIN, and R_OP = 1/g_mOP (equation 9)
is the loop's stabilising resistor.
Bias from VINT: MB1 (gate VINT, the law device, its current about beta (VINT - VT)^2 like the ring's) into the pfet diode MB2, which feeds
two copies: MFF (30/12 of MB2) straight into VC, the feed-forward current, and MB3 (3/12) into the nfet diode MB4, which MT copies 3 times as
the tail. Why the feed-forward: the ring's current must come from VDD in any case; a class-A follower that supplies all of it needs a tail
of a few times that current (the cell before drew 4.6 times the ring's current from VDD, its tail 2.3 times, R_M = 1). MFF supplies most of
the ring's current (0.74 to 1.18 of it over corners and the control range) at the cost of that current alone; the amplifier supplies or
sinks the rest with a tail of about 0.3 of the ring's current, and the VINT - VC offset (the amplifier's share times R_OP) is smaller
than before, which raises VC at the top of the range. MFF's current follows VINT and not VC: it adds no conductance at VC, so that R_OP
is the amplifier's 1/g_mOP in parallel with the ring's own. The mirror ratios are low (1 and 2), so that the internal poles sit well above
the VC pole g_mOP / C_DEC: no compensation.
Control range: VINT from 0.9 V to VDD - 0.45 V; over it every device here stays saturated (figures below).} -1400 -1900 0 0 0.4 0.4 {}
C {iopin.sym} -1300 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1300 -520 0 0 {name=p3 lab=VINT}
C {opin.sym} -1300 -480 0 0 {name=p4 lab=VC}
T {Bias. MB1 nfet W = 27 um (6 x 4.5 um), L = 6 um: long and large (162 um2) for its flicker noise, which reaches VC both through MFF and the
tail; about 0.2 mA at tt, VINT = 1.15 V (ring loaded). Its current follows the ring's current less closely than a short device's would (the cell before used
L = 0.3 um, 0.5 um2, the largest flicker source on VC): the feed-forward share runs from 0.74 (ff, 125 C, top of the range) to 1.18 (ss,
-40 C, bottom), and the amplifier covers the rest. MB2, MFF, MB3 one pfet_01v8_lvt unit, W = 8 um (2 x 4 um), L = 1 um, mult 12, 30 and 3 (the copy ratio 30/12 rather than 30/8: the
thermal noise of a mirrored source grows with the ratio; MB1 at 18/6 um with MB2 at 8 units gave 1.62 ps of the jitter estimate's
regulator line, 1.49 ps in the scratch deck's scaling at 27/6 um and 12 units, for 65 uA more):
the unit carries about 15 uA at tt (overdrive near 0.25 V) so that MFF stays saturated at the top of the range (VSD = VDD - VC near 0.45 V),
L = 1 um for the copy's accuracy and the flicker. MB4 nfet W = 16 um (4 x 4 um), L = 2 um, and MT the same device x 3: L = 2 um for the
flicker, W/L = 8 a device so that MT's VDSAT stays near 0.2 V at the bottom of the range.} -1300 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=6 W=27 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=nb1}
C {lab_pin.sym} 20 30 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VINT}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MB2 L=1 W=8 nf=2 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 30 2 0 {name=l5 lab=nb1}
C {lab_pin.sym} 280 -30 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=nb1}
C {lab_pin.sym} 280 0 2 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MFF L=1 W=8 nf=2 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 30 2 0 {name=l9 lab=VC}
C {lab_pin.sym} 540 -30 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=nb1}
C {lab_pin.sym} 540 0 2 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MB3 L=1 W=8 nf=2 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 30 2 0 {name=l13 lab=nb2}
C {lab_pin.sym} 800 -30 2 0 {name=l14 lab=VDD}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=nb1}
C {lab_pin.sym} 800 0 2 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MB4 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 2 0 {name=l17 lab=nb2}
C {lab_pin.sym} 1060 30 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=nb2}
C {lab_pin.sym} 1060 0 2 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MT L=2 W=16 nf=4 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 2 0 {name=l21 lab=tail}
C {lab_pin.sym} 1320 30 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=nb2}
C {lab_pin.sym} 1320 0 2 0 {name=l24 lab=VSS}
T {Pair and loads. M1, M2 nfet W = 240 um (48 x 5 um), L = 0.5 um: deep in weak inversion (about 0.25 uA/um) for g_m / I and a VGS near VT
(headroom for MT at VINT = 0.9 V), and 120 um2 each, since their flicker noise reaches VC directly (input-referred). M3, M4
pfet_01v8_lvt W = 40 um (10 x 4 um), L = 0.5 um: low VSG so that M1 stays saturated at the top of the range, the same current density as
the cell before (about 2.5 uA/um), L = 0.5 um for the copies (at 0.35 um they erred by 1.4 to 1.9 times with their unequal VSD).} -1300 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=M1 L=0.5 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 2 0 {name=l25 lab=d1}
C {lab_pin.sym} 20 370 2 0 {name=l26 lab=tail}
C {lab_pin.sym} -20 340 0 0 {name=l27 lab=VINT}
C {lab_pin.sym} 20 340 2 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 340 0 0 {name=M2 L=0.5 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 310 2 0 {name=l29 lab=d2}
C {lab_pin.sym} 280 370 2 0 {name=l30 lab=tail}
C {lab_pin.sym} 240 340 0 0 {name=l31 lab=VC}
C {lab_pin.sym} 280 340 2 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 340 0 0 {name=M3 L=0.5 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 370 2 0 {name=l33 lab=d1}
C {lab_pin.sym} 540 310 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 500 340 0 0 {name=l35 lab=d1}
C {lab_pin.sym} 540 340 2 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 340 0 0 {name=M4 L=0.5 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 370 2 0 {name=l37 lab=d2}
C {lab_pin.sym} 800 310 2 0 {name=l38 lab=VDD}
C {lab_pin.sym} 760 340 0 0 {name=l39 lab=d2}
C {lab_pin.sym} 800 340 2 0 {name=l40 lab=VDD}
T {Output. MO = 2 x M3 (R_M = 2), M5 = M4. M6 nfet W = 4 um, L = 4 um x 2 and M7 the same device x 4 (1:2): long for their flicker noise,
which reaches VC as current; the diode M6 at VGS near 1 V leaves M5 a VSD near M4's. R_M = 2 rather than a larger tail: it halves R_OP (and
the current noise of every bias device seen at VC, which goes as R_OP) for an added half of the tail current, where doubling the tail costs
twice the tail.} -1300 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 680 0 0 {name=MO L=0.5 W=40 nf=10 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 710 2 0 {name=l41 lab=VC}
C {lab_pin.sym} 20 650 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} -20 680 0 0 {name=l43 lab=d1}
C {lab_pin.sym} 20 680 2 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 680 0 0 {name=M5 L=0.5 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 710 2 0 {name=l45 lab=d3}
C {lab_pin.sym} 280 650 2 0 {name=l46 lab=VDD}
C {lab_pin.sym} 240 680 0 0 {name=l47 lab=d2}
C {lab_pin.sym} 280 680 2 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 680 0 0 {name=M6 L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 650 2 0 {name=l49 lab=d3}
C {lab_pin.sym} 540 710 2 0 {name=l50 lab=VSS}
C {lab_pin.sym} 500 680 0 0 {name=l51 lab=d3}
C {lab_pin.sym} 540 680 2 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 680 0 0 {name=M7 L=4 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 650 2 0 {name=l53 lab=VC}
C {lab_pin.sym} 800 710 2 0 {name=l54 lab=VSS}
C {lab_pin.sym} 760 680 0 0 {name=l55 lab=d3}
C {lab_pin.sym} 800 680 2 0 {name=l56 lab=VSS}
T {Figures (schematic; the drawn block's extraction replaces them once drawn).
Bench vco, 800 MHz point (signoff sim signoff/pll.toml vco --corner C --schematic; runs build/me/vco-tt25-g, vco-tt-g, vco-ss-e): ring +
regulator 1.014 mA, 1.826 mW at tt 25 C (band 3, VINT 1.124 V, VC 1.111 V, R_OP 227 ohm); the cell before 2.415 mA, 4.346 mW, R_OP 120 ohm
(build/me/vco-base-tt25s). 1.85 mW at tt -40 and 125 C, 1.76 mW at ss 125 C (R_OP 200, 277, 271 ohm). Model bench's operating points
(build/me/model-tt-g, model-ss-g, model-ff-g): R_OP 294 / 396 / 167 ohm at N = 8, 320 / 428 / 285 ohm at N = 4 (tt / ss / ff), against 125 / 149
/ 91 at N = 8 on the extraction before; with the proportional DAC's legs at 22/32 of before, bw 6.47 / 6.43 / 6.14 MHz and peaking
0.58 / 0.40 / 1.15 dB at N = 8, bw 6.59 / 6.59 / 7.42 MHz and peaking 0.74 / 0.51 / 0.84 dB at N = 4.
Noise bench at ss (schematic, build/me/noise-ss-g): jitter estimate 2.89 ps, of it the regulator 1.35 ps (the cell before: 2.16 of 3.54 ps,
on the extraction, build/me/noise-ss-base); on VC at 1 MHz MB1 and MB2 lead, then the pair.
Scratch decks (schematic; the cell with ring and banks in band 3, tt 25 and 125 C, ss and ff at -40 and 125 C, VINT = 0.9 V, the middle and
VDD - 0.45 V): vds - vdsat at least 124 mV (MFF, ff -40 C, top), 143 mV (MT, ss -40 C, bottom), 160 mV (MO), 354 mV (the pair); the
feed-forward share 0.74 (ff 125 C, top) to 1.18 (ss -40 C, bottom); VC 11 to 80 mV under VINT, but 0 to 20 mV over it at -40 C near the
bottom (the amplifier sinking). Ring as 714 ohm to VINT - 0.4 V with the decoupling: |Z(VC)| falls monotonically (no peaking: the internal
poles stay above the VC pole), -3 dB at 53 to 84 MHz (tt, ss 125 C, ff -40 C); a 5% VDD step (1 ns) moves VC by 2.4 to 3.0 mV at its peak
and 0.6 to 2.5 mV settled (the cell before in the same deck: 2.4 to 3.7 mV, at its peak and settled).} -1300 900 0 0 0.25 0.25 {}
