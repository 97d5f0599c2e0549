v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebb_pump_dac: current-mirror DAC driven from VINT (the charge-pump bias of "Adaptive Bandwidth DLLs and
PLLs using Regulated Supply CMOS Buffers", section PLL Design, Figure 8 and equation 5).
Master: MR, the replica of the ring's current law: an nfet with gate VINT and source VSS, I_MR about
beta (VINT - VT)^2, drains PD, a PMOS diode MPD (8 units) that MPM (4 units) mirrors 8:4 into the nfet diode
MND (node ND, 8 leg units). So I_u = I_MR * 4 / (8 * 8) = I_MR / 16.
Floor: MF, four long thin pfets from VDD with their gate on ND, add about 1 uA into ND (about 0.12 uA a unit)
while ND is low (VINT near or below VT): I_u = 0.126 uA at VINT = 0.5 V (tt; 0.137 ss, 0.137 ff) where the
replica alone gives 0.002 uA; as ND rises its VSG falls, and at 1.05 V it adds 2% (tt, ff) to 4% (ss) to I_u
(measured with MF and MND a quarter of their present size; scaling both by 4 left I_u at 0.5 V and 1.05 V
the same to four digits, scratch deck, schematic).
Legs: every leg is a mult of the one unit nfet (W=2 L=2, gate ND, source VSS) under a series nfet switch
(gate = the word bit, a 0/VDD level) to its IREF pin. IREF_I = ICPI * I_u (legs of 1, 2, 4, 8 units);
IREF_P = 22 * ICPP * I_u (legs of 22, 44, 88, 176 units; the proportional pump is thirty-two unit cells, each
thus carrying 22/32 ICPP * I_u). The proportional legs were 32, 64, 128 and 256 units until the regulator's output
impedance R_OP rose 1.8 to 2.7 times (ebb_vreg's feed-forward cut, its tail a third of before): the loop's
proportional gain goes as I_P R_OP, so I_P is cut by 32/22 with the pump table's words unchanged, and the
proportional pump's static mirror current (about 2 I_P) with it. Halved legs (16 to 128) left zeta 0.81 and peaking
1.84 dB at ff, N = 8 (model bench, schematic, build/me/model-ff-c); 22 units a step keep the bandwidth up (the
oscillator's flicker noise is suppressed inside it) within the 8 MHz row at ff, N = 4: at 20 units bw 6.92 / 5.65 MHz
and peaking 0.93 / 1.36 dB at N = 4 / 8, ff (build/me/model-ff-f), and the jitter estimate at ss 3.30 ps at 18 units,
3.11 ps at 20 (noise bench, schematic, build/me/noise-ss-e, noise-ss-f).
Both pins' legs are the same device, so IREF_P / IREF_I = 22 ICPP / ICPI by matching: with the legs at 32 to 256
units it measured 0.999 to 1.003 of 32 ICPP / ICPI at VINT = 0.9, 1.0, 1.05, 1.16 and 1.3 V, words ICPI, ICPP = 10, 12 and 12, 9 and 15, 15, at tt, ss
and ff (scratch deck, schematic: the DAC into ebb_cp m=1 on IREF_I and m=32 on IREF_P as in the core, pumps
idle). The model bench's characterisation (scripts/char.tcl) measures both pumps' currents over VINT at each
corner; the figures on this cell are the scratch deck's.
Both pins SINK their current. I_u = 2.01 uA at VINT = 1.05 V at tt (1.64 ss, 2.53 ff), into the pumps' diodes.
To change I_u: W of MR (I_u about proportional to W, e.g. W=0.85 -> 1.7 um doubles it; keep W >= 0.85 so the
replica stays a wide device) or the mult of MR (integer steps); nothing else needs to change.
The legs' overdrive is set by ND (about 0.2 V) and not by VINT: at VINT = 1.16 V, IREF pins at VDD - 0.9 V
give 99.6 to 99.7% of the current at VDD - 0.6 V, and at VDD - 1.15 V 98.2 to 98.5% (tt, ss, ff; scratch).
A bit at 0 turns its switch off: the leg's drain falls to VSS and the leg carries nothing (leak under 1 nA at 125 C).} -1400 -1900 0 0 0.3 0.3 {}
C {iopin.sym} -1300 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1300 -620 0 0 {name=p3 lab=VINT}
C {ipin.sym} -1300 -580 0 0 {name=p4 lab=ICPI0}
C {ipin.sym} -1300 -540 0 0 {name=p5 lab=ICPI1}
C {ipin.sym} -1300 -500 0 0 {name=p6 lab=ICPI2}
C {ipin.sym} -1300 -460 0 0 {name=p7 lab=ICPI3}
C {ipin.sym} -1300 -420 0 0 {name=p8 lab=ICPP0}
C {ipin.sym} -1300 -380 0 0 {name=p9 lab=ICPP1}
C {ipin.sym} -1300 -340 0 0 {name=p10 lab=ICPP2}
C {ipin.sym} -1300 -300 0 0 {name=p11 lab=ICPP3}
C {iopin.sym} -1300 -260 0 0 {name=p12 lab=IREF_I}
C {iopin.sym} -1300 -220 0 0 {name=p13 lab=IREF_P}
T {Master: MR 1 x (W=0.85 L=0.5): L=0.5 (3.3 x minimum, longer than the ring devices) follows the law of a ring-like device (nfet L=0.3, VGS = VDS = VINT) best: as bare devices at tt, the ratio replica/ring-like over VINT = 0.6..1.4 V, normalised at 1.0 V, ran 1.38..0.95 for L=0.5, 2.54..0.89 for L=1, 4.30..0.86 for L=8 (as built, with the floor: 1.46 at 0.8 V to 0.91 at 1.35 V); W=0.85 rather than 0.42 because the narrow device bends away from the law at high VINT. MPD 8 x (W=8 L=0.5), MPM 4 units: low VSG so that PD stays high and MR saturated up to VINT = VDD - 0.45 V; MPD at 8 units so that the replica can be a wide device. MND = 8 leg units and MF 4 x (W=0.42 L=8, the floor), so that ND's pole is short against the loop's settling: ND carried the gates of 503 units (about 11 to 12.7 pF) with the proportional legs at 32 to 256 units, now 353 units (about 0.7 of the capacitance), and the pole tau = C_ND / g_m (g_m of MND with MF and MPM's output) is 84 ns at VINT = 0.9 V to 35 ns at 1.3 V at tt (ss 109 to 47 ns, ff 67 to 26 ns; scratch deck, schematic: an AC current into ND, the -3 dB point of its impedance). With MND at 2 units it was 332 ns (tt) and 428 ns (ss) at 0.9 V. These tau figures are for the 503 units; with 353 the pole is shorter.} -1300 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR L=0.5 W=0.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=PD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VINT}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPD L=0.5 W=8.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 2 0 {name=l5 lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 280 30 2 0 {name=l7 lab=PD}
C {lab_pin.sym} 280 0 2 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPM L=0.5 W=8.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 540 30 2 0 {name=l11 lab=ND}
C {lab_pin.sym} 540 0 2 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MND L=2.0 W=2.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 2 0 {name=l13 lab=ND}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ND}
C {lab_pin.sym} 800 30 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MF L=8.0 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 2 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=ND}
C {lab_pin.sym} 1060 30 2 0 {name=l19 lab=ND}
C {lab_pin.sym} 1060 0 2 0 {name=l20 lab=VDD}
T {Legs: one unit nfet W=2 L=2 on both pins (mult = weight: 1, 2, 4, 8 on IREF_I; 22, 44, 88, 176 on IREF_P); switch nfet L=0.15, W=0.5 um per two units on IREF_I (at least one W=0.5) and W=2 um per eight units on IREF_P (W=2.75 um per eleven units since the legs are 22 to 176 units: switch mult 2, 4, 8, 16), the same current per um. Their drop at the top of the control range (VINT = VDD - 0.45 V), every bit on, pins at VDD - 0.9 V: up to 138 mV on IREF_I (its source near 0.76 V raises its threshold) and 108 mV on IREF_P at tt (ss 115 and 84, ff 162 and 125 mV); the legs' VDS stays 0.7 to 0.86 V against a VDSAT near 0.2 V. A proportional unit of W=4 L=1 (four times the W/L at the same gate area, a quarter of the ND load) gave 0.70 to 0.86 of 32 ICPP / ICPI, moving with VINT and corner (the shorter device's threshold): hence the one unit for both pins (scratch deck, schematic).} -1300 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MUI0 L=2.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 2 0 {name=l21 lab=XI0}
C {lab_pin.sym} -20 320 0 0 {name=l22 lab=ND}
C {lab_pin.sym} 20 350 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 320 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=MSI0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 290 2 0 {name=l25 lab=IREF_I}
C {lab_pin.sym} 240 320 0 0 {name=l26 lab=ICPI0}
C {lab_pin.sym} 280 350 2 0 {name=l27 lab=XI0}
C {lab_pin.sym} 280 320 2 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=MUI1 L=2.0 W=2.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 290 2 0 {name=l29 lab=XI1}
C {lab_pin.sym} 500 320 0 0 {name=l30 lab=ND}
C {lab_pin.sym} 540 350 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 540 320 2 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 320 0 0 {name=MSI1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 290 2 0 {name=l33 lab=IREF_I}
C {lab_pin.sym} 760 320 0 0 {name=l34 lab=ICPI1}
C {lab_pin.sym} 800 350 2 0 {name=l35 lab=XI1}
C {lab_pin.sym} 800 320 2 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=MUI2 L=2.0 W=2.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 290 2 0 {name=l37 lab=XI2}
C {lab_pin.sym} 1020 320 0 0 {name=l38 lab=ND}
C {lab_pin.sym} 1060 350 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1060 320 2 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 320 0 0 {name=MSI2 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 290 2 0 {name=l41 lab=IREF_I}
C {lab_pin.sym} 1280 320 0 0 {name=l42 lab=ICPI2}
C {lab_pin.sym} 1320 350 2 0 {name=l43 lab=XI2}
C {lab_pin.sym} 1320 320 2 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 320 0 0 {name=MUI3 L=2.0 W=2.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 290 2 0 {name=l45 lab=XI3}
C {lab_pin.sym} 1540 320 0 0 {name=l46 lab=ND}
C {lab_pin.sym} 1580 350 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1580 320 2 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 320 0 0 {name=MSI3 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 290 2 0 {name=l49 lab=IREF_I}
C {lab_pin.sym} 1800 320 0 0 {name=l50 lab=ICPI3}
C {lab_pin.sym} 1840 350 2 0 {name=l51 lab=XI3}
C {lab_pin.sym} 1840 320 2 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MUP0 L=2.0 W=2.0 nf=1 mult=22 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 2 0 {name=l53 lab=XP0}
C {lab_pin.sym} -20 520 0 0 {name=l54 lab=ND}
C {lab_pin.sym} 20 550 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 20 520 2 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MSP0 L=0.15 W=2.75 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 490 2 0 {name=l57 lab=IREF_P}
C {lab_pin.sym} 240 520 0 0 {name=l58 lab=ICPP0}
C {lab_pin.sym} 280 550 2 0 {name=l59 lab=XP0}
C {lab_pin.sym} 280 520 2 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MUP1 L=2.0 W=2.0 nf=1 mult=44 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 2 0 {name=l61 lab=XP1}
C {lab_pin.sym} 500 520 0 0 {name=l62 lab=ND}
C {lab_pin.sym} 540 550 2 0 {name=l63 lab=VSS}
C {lab_pin.sym} 540 520 2 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=MSP1 L=0.15 W=2.75 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 490 2 0 {name=l65 lab=IREF_P}
C {lab_pin.sym} 760 520 0 0 {name=l66 lab=ICPP1}
C {lab_pin.sym} 800 550 2 0 {name=l67 lab=XP1}
C {lab_pin.sym} 800 520 2 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MUP2 L=2.0 W=2.0 nf=1 mult=88 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 490 2 0 {name=l69 lab=XP2}
C {lab_pin.sym} 1020 520 0 0 {name=l70 lab=ND}
C {lab_pin.sym} 1060 550 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1060 520 2 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=MSP2 L=0.15 W=2.75 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 490 2 0 {name=l73 lab=IREF_P}
C {lab_pin.sym} 1280 520 0 0 {name=l74 lab=ICPP2}
C {lab_pin.sym} 1320 550 2 0 {name=l75 lab=XP2}
C {lab_pin.sym} 1320 520 2 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=MUP3 L=2.0 W=2.0 nf=1 mult=176 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 490 2 0 {name=l77 lab=XP3}
C {lab_pin.sym} 1540 520 0 0 {name=l78 lab=ND}
C {lab_pin.sym} 1580 550 2 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1580 520 2 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 520 0 0 {name=MSP3 L=0.15 W=2.75 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 490 2 0 {name=l81 lab=IREF_P}
C {lab_pin.sym} 1800 520 0 0 {name=l82 lab=ICPP3}
C {lab_pin.sym} 1840 550 2 0 {name=l83 lab=XP3}
C {lab_pin.sym} 1840 520 2 0 {name=l84 lab=VSS}
T {Estimated wire loads: ND runs along every leg row (the 353 units of W=2 L=2, about 1410 um2 of gate, folded into rows of about 60 um: at most 120 um, 12 fF, the estimate kept from the 503 units before, small against the 7 pF or so of gates on ND); IREF_I leaves the cell toward the pumps (counted with the pumps) and runs along its row, about 30 um, 3 fF; IREF_P runs along the proportional rows, about 60 um, 6 fF; PD local, 1 fF; leg nodes X local, 1 fF.} -1300 760 0 0 0.25 0.25 {}
C {capa.sym} 0 860 0 0 {name=Cwire_ND value=12f m=1}
C {lab_pin.sym} 0 830 2 0 {name=l85 lab=ND}
C {lab_pin.sym} 0 890 2 0 {name=l86 lab=VSS}
C {capa.sym} 200 860 0 0 {name=Cwire_PD value=1f m=1}
C {lab_pin.sym} 200 830 2 0 {name=l87 lab=PD}
C {lab_pin.sym} 200 890 2 0 {name=l88 lab=VSS}
C {capa.sym} 400 860 0 0 {name=Cwire_IREF_I value=3f m=1}
C {lab_pin.sym} 400 830 2 0 {name=l89 lab=IREF_I}
C {lab_pin.sym} 400 890 2 0 {name=l90 lab=VSS}
C {capa.sym} 600 860 0 0 {name=Cwire_IREF_P value=6f m=1}
C {lab_pin.sym} 600 830 2 0 {name=l91 lab=IREF_P}
C {lab_pin.sym} 600 890 2 0 {name=l92 lab=VSS}
C {capa.sym} 800 860 0 0 {name=Cwire_XI0 value=1f m=1}
C {lab_pin.sym} 800 830 2 0 {name=l93 lab=XI0}
C {lab_pin.sym} 800 890 2 0 {name=l94 lab=VSS}
C {capa.sym} 1000 860 0 0 {name=Cwire_XI1 value=1f m=1}
C {lab_pin.sym} 1000 830 2 0 {name=l95 lab=XI1}
C {lab_pin.sym} 1000 890 2 0 {name=l96 lab=VSS}
C {capa.sym} 1200 860 0 0 {name=Cwire_XI2 value=1f m=1}
C {lab_pin.sym} 1200 830 2 0 {name=l97 lab=XI2}
C {lab_pin.sym} 1200 890 2 0 {name=l98 lab=VSS}
C {capa.sym} 1400 860 0 0 {name=Cwire_XI3 value=1f m=1}
C {lab_pin.sym} 1400 830 2 0 {name=l99 lab=XI3}
C {lab_pin.sym} 1400 890 2 0 {name=l100 lab=VSS}
C {capa.sym} 1600 860 0 0 {name=Cwire_XP0 value=1f m=1}
C {lab_pin.sym} 1600 830 2 0 {name=l101 lab=XP0}
C {lab_pin.sym} 1600 890 2 0 {name=l102 lab=VSS}
C {capa.sym} 1800 860 0 0 {name=Cwire_XP1 value=1f m=1}
C {lab_pin.sym} 1800 830 2 0 {name=l103 lab=XP1}
C {lab_pin.sym} 1800 890 2 0 {name=l104 lab=VSS}
C {capa.sym} 2000 860 0 0 {name=Cwire_XP2 value=1f m=1}
C {lab_pin.sym} 2000 830 2 0 {name=l105 lab=XP2}
C {lab_pin.sym} 2000 890 2 0 {name=l106 lab=VSS}
C {capa.sym} 2200 860 0 0 {name=Cwire_XP3 value=1f m=1}
C {lab_pin.sym} 2200 830 2 0 {name=l107 lab=XP3}
C {lab_pin.sym} 2200 890 2 0 {name=l108 lab=VSS}
