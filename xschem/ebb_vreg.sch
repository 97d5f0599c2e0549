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
Control range: VINT from 0.9 V to VDD - 0.45 V; over it every device here stays saturated (figures below).} -160 -976 0 0 0.4 0.4 {}
T {Operating point at the 800 MHz lock, tt, 25 C, 1.8 V (run build/me/merge-x1/op: band 3 and VINT =
1.1940 V from the vco bench run build/me/merge-x1/tree/build/vco-tt25, held; the extraction of
ebb_vco; means over 16 periods): VINT = 1.1940 V, VC = 1.1733 V (VINT - VC = 20.7 mV), R_OP = 196.8
ohm (the vco bench run), ring and regulator 1.24 mA from VDD. Each device: current, gm/Id, V_DS -
V_DSAT.} -160 -507 0 0 0.25 0.25 {}
C {iopin.sym} -120 -400 2 0 {name=p1 lab=VDD}
C {iopin.sym} -120 400 2 0 {name=p2 lab=VSS}
C {ipin.sym} -120 300 0 0 {name=p3 lab=VINT}
C {opin.sym} 1820 0 0 0 {name=p4 lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MB1 L=6 W=27 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MB2 L=1 W=8 nf=2 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MB3 L=1 W=8 nf=2 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MFF L=1 W=8 nf=2 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MB4 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1130 240 0 0 {name=MT L=2 W=16 nf=4 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M1 L=0.5 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 1 {name=M2 L=0.5 W=240 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=M3 L=0.5 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 1 {name=M4 L=0.5 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 1 {name=MO L=0.5 W=40 nf=10 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=M5 L=0.5 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 300 0 1 {name=M6 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M7 L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -120 -400 1420 -400 {lab=VDD}
N 320 -400 320 -330 {lab=VDD}
N 320 -300 320 -330 {lab=VDD}
N 280 -200 280 -300 {lab=nb1}
N 320 -270 320 -240 {lab=VC}
C {lab_pin.sym} 320 -240 2 0 {name=l30 lab=VC}
N -120 400 1720 400 {lab=VSS}
N -120 300 -20 300 {lab=VINT}
N 20 -400 20 -330 {lab=VDD}
N 20 -270 20 270 {lab=nb1}
N 20 330 20 400 {lab=VSS}
N -20 -300 -20 -200 {lab=nb1}
N -20 -200 20 -200 {lab=nb1}
N 20 -200 280 -200 {lab=nb1}
N 280 -200 580 -200 {lab=nb1}
N 580 -200 580 -300 {lab=nb1}
N 620 -400 620 -330 {lab=VDD}
N 620 -270 620 270 {lab=nb2}
N 620 330 620 400 {lab=VSS}
N 580 300 580 240 {lab=nb2}
N 580 240 620 240 {lab=nb2}
N 620 240 1110 240 {lab=nb2}
N 1150 270 1150 400 {lab=VSS}
N 1150 100 1150 210 {lab=tail}
N 1020 30 1020 35 {lab=s1}
N 1020 95 1020 100 {lab=tail}
N 1020 100 1150 100 {lab=tail}
N 1150 100 1280 100 {lab=tail}
N 1280 30 1280 35 {lab=s2}
N 1280 95 1280 100 {lab=tail}
N 980 0 940 0 {lab=VINT}
N 1320 0 1360 0 {lab=VC}
N 1020 -400 1020 -330 {lab=VDD}
N 1020 -270 1020 -30 {lab=d1}
N 880 -400 880 -330 {lab=VDD}
N 880 -270 880 -200 {lab=VC}
N 920 -300 950 -300 {lab=d1}
N 950 -300 980 -300 {lab=d1}
N 950 -300 950 -240 {lab=d1}
N 950 -240 1020 -240 {lab=d1}
N 1280 -400 1280 -330 {lab=VDD}
N 1280 -270 1280 -30 {lab=d2}
N 1420 -400 1420 -330 {lab=VDD}
N 1320 -300 1350 -300 {lab=d2}
N 1350 -300 1380 -300 {lab=d2}
N 1350 -300 1350 -240 {lab=d2}
N 1350 -240 1280 -240 {lab=d2}
N 1420 -270 1420 270 {lab=d3}
N 1420 330 1420 400 {lab=VSS}
N 1460 300 1460 240 {lab=d3}
N 1460 240 1420 240 {lab=d3}
N 1460 300 1680 300 {lab=d3}
N 1720 330 1720 400 {lab=VSS}
N 1720 270 1720 0 {lab=VC}
N 1720 0 1820 0 {lab=VC}
C {lab_pin.sym} 940 0 0 0 {name=l1 lab=VINT}
C {lab_pin.sym} 1360 0 2 0 {name=l2 lab=VC}
C {lab_pin.sym} 880 -200 0 0 {name=l3 lab=VC}
C {lab_wire.sym} 20 -120 1 0 {name=l4 lab=nb1}
C {lab_wire.sym} 620 -120 1 0 {name=l5 lab=nb2}
C {lab_wire.sym} 1100 100 0 0 {name=l6 lab=tail}
C {lab_wire.sym} 1020 -120 1 0 {name=l7 lab=d1}
C {lab_wire.sym} 1280 -120 1 0 {name=l8 lab=d2}
C {lab_wire.sym} 1420 -120 1 0 {name=l9 lab=d3}
N 20 -300 20 -330 {lab=VDD}
N 620 -300 620 -330 {lab=VDD}
N 1020 -300 1020 -330 {lab=VDD}
N 880 -300 880 -330 {lab=VDD}
N 1280 -300 1280 -330 {lab=VDD}
N 1420 -300 1420 -330 {lab=VDD}
N 20 300 20 330 {lab=VSS}
N 620 300 620 330 {lab=VSS}
N 1150 240 1150 270 {lab=VSS}
C {lab_pin.sym} 1020 0 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=VSS}
N 1420 300 1420 330 {lab=VSS}
N 1720 300 1720 330 {lab=VSS}
T {Bias. MB1 nfet W = 27 um (6 x 4.5 um), L = 6 um: long and
large (162 um2) for its flicker noise, which reaches VC both
through MFF and the tail; about 0.2 mA at tt, VINT = 1.15 V
(ring loaded). Its current follows the ring's current less
closely than a short device's would (the cell before used L
= 0.3 um, 0.5 um2, the largest flicker source on VC): the
feed-forward share runs from 0.74 (ff, 125 C, top of the
range) to 1.18 (ss, -40 C, bottom), and the amplifier covers
the rest. MB2, MFF, MB3 one pfet_01v8_lvt unit, W = 8 um (2
x 4 um), L = 1 um, mult 12, 30 and 3 (the copy ratio 30/12
rather than 30/8: the thermal noise of a mirrored source
grows with the ratio; MB1 at 18/6 um with MB2 at 8 units
gave 1.62 ps of the jitter estimate's regulator line, 1.49
ps in the scratch deck's scaling at 27/6 um and 12 units,
for 65 uA more): the unit carries about 15 uA at tt
(overdrive near 0.25 V) so that MFF stays saturated at the
top of the range (VSD = VDD - VC near 0.45 V), L = 1 um for
the copy's accuracy and the flicker. MB4 nfet W = 16 um (4 x
4 um), L = 2 um, and MT the same device x 3: L = 2 um for
the flicker, W/L = 8 a device so that MT's VDSAT stays near
0.2 V at the bottom of the range.} -160 470 0 0 0.25 0.25 {}
T {Operating point (above):
  MB1 217 uA, gm/Id 2.8 /V, V_DS - V_DSAT 0.52 V
  MB2 217 uA, gm/Id 6.8 /V, V_DS - V_DSAT 0.48 V
  MFF 534 uA, gm/Id 6.8 /V, V_DS - V_DSAT 0.37 V
  MB3 55.6 uA, gm/Id 6.7 /V, V_DS - V_DSAT 0.75 V
  MB4 55.6 uA, gm/Id 8.3 /V, V_DS - V_DSAT 0.58 V
  MT 164 uA, gm/Id 8.3 /V, V_DS - V_DSAT 0.28 V} -160 794.0 0 0 0.25 0.25 {}
T {Pair and loads. M1, M2 nfet W = 240 um (48 x 5 um), L = 0.5
um: deep in weak inversion (about 0.25 uA/um) for g_m / I
and a VGS near VT (headroom for MT at VINT = 0.9 V), and 120
um2 each, since their flicker noise reaches VC directly
(input-referred). M3, M4 pfet_01v8_lvt W = 40 um (10 x 4
um), L = 0.5 um: low VSG so that M1 stays saturated at the
top of the range, the same current density as the cell
before (about 2.5 uA/um), L = 0.5 um for the copies (at 0.35
um they erred by 1.4 to 1.9 times with their unequal VSD).} 760 470 0 0 0.25 0.25 {}
T {Operating point (above):
  M1 100 uA, gm/Id 21.7 /V, V_DS - V_DSAT 0.64 V
  M2 63.8 uA, gm/Id 22.6 /V, V_DS - V_DSAT 0.69 V
  M3 100 uA, gm/Id 8.2 /V, V_DS - V_DSAT 0.41 V
  M4 63.8 uA, gm/Id 9.6 /V, V_DS - V_DSAT 0.39 V} 760 626.0 0 0 0.25 0.25 {}
T {Output. MO = 2 x M3 (R_M = 2), M5 = M4. M6 nfet W = 4 um, L
= 4 um x 2 and M7 the same device x 4 (1:2): long for their
flicker noise, which reaches VC as current; the diode M6 at
VGS near 1 V leaves M5 a VSD near M4's. R_M = 2 rather than
a larger tail: it halves R_OP (and the current noise of
every bias device seen at VC, which goes as R_OP) for an
added half of the tail current, where doubling the tail
costs twice the tail.} 1380 470 0 0 0.25 0.25 {}
T {Operating point (above):
  MO 201 uA, gm/Id 8.2 /V, V_DS - V_DSAT 0.42 V
  M5 67.9 uA, gm/Id 9.4 /V, V_DS - V_DSAT 0.54 V
  M6 67.9 uA, gm/Id 3.4 /V, V_DS - V_DSAT 0.64 V
  M7 136 uA, gm/Id 3.4 /V, V_DS - V_DSAT 0.73 V} 1380 612.0 0 0 0.25 0.25 {}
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
and 0.6 to 2.5 mV settled (the cell before in the same deck: 2.4 to 3.7 mV, at its peak and settled).} -160 922.0 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1020 65 0 0 {name=RS1 L=2.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 65 0 0 {name=RS2 L=2.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 65 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1260 65 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1020 35 2 0 {name=l92 lab=s1}
C {lab_pin.sym} 1280 35 0 0 {name=l93 lab=s2}
