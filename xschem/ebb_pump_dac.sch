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
(gate = the word bit, a 0/VDD level) to its IREF pin. IREF_I = 2 * ICPI * I_u (legs of 2, 4, 8, 16 units, twice
the 1, 2, 4, 8 of before, so that the pump table's ICPI = 6 at every N gives I_I = 12 I_u, where ICPI = 9 to 7 gave 9 to
7 I_u: zeta goes as 1 / sqrt(I_I) and the natural frequency as sqrt(I_I); with the degenerated regulator this set zeta
0.91 to 1.24 at N = 4 and 8, tt, ss, ff, model bench, schematic, runs build/me/op-model-tt, -ss, -ff at commit f26f43e);
IREF_P = 22 * ICPP * I_u (legs of 22, 44, 88, 176 units; the proportional pump is thirty-two unit cells, each
thus carrying 22/32 ICPP * I_u). The proportional legs were 32, 64, 128 and 256 units until the regulator's output
impedance R_OP rose 1.8 to 2.7 times (ebb_vreg's feed-forward cut, its tail a third of before): the loop's
proportional gain goes as I_P R_OP, so I_P is cut by 32/22 with the pump table's words unchanged, and the
proportional pump's static mirror current (about 2 I_P) with it. Halved legs (16 to 128) left zeta 0.81 and peaking
1.84 dB at ff, N = 8 (model bench, schematic, build/me/model-ff-c); 22 units a step keep the bandwidth up (the
oscillator's flicker noise is suppressed inside it) within the 8 MHz row at ff, N = 4: at 20 units bw 6.92 / 5.65 MHz
and peaking 0.93 / 1.36 dB at N = 4 / 8, ff (build/me/model-ff-f), and the jitter estimate at ss 3.30 ps at 18 units,
3.11 ps at 20 (noise bench, schematic, build/me/noise-ss-e, noise-ss-f). The degenerated regulator kept them (its R_OP at
the N = 8 lock 0.82, 0.75 and 1.04 times the cut before's at tt, ss, ff: runs build/me/op-model-tt, -ss, -ff against build/me/m-base).
Both pins' legs are the same device, so IREF_P / IREF_I = 11 ICPP / ICPI by matching: at the N = 8 words (ICPI = 6,
ICPP = 9) 16.57, 16.58, 16.58 against 16.5 at tt, ss, ff (the DAC into both pumps as in the core, at each corner's N = 8
lock; runs build/me/op/tt, ss, ff), and over words 1 to 15 at the pumps' outputs 11.27, 11.31, 11.34 against 11 (the
model bench's pump_ratio, the same model-bench runs). With the proportional legs at 32 to 256 and the integral at 1 to 8
units it measured 0.999 to 1.003 of 32 ICPP / ICPI at VINT = 0.9, 1.0, 1.05, 1.16 and 1.3 V, words ICPI, ICPP = 10, 12 and 12, 9 and 15, 15, at tt, ss
and ff (scratch deck, schematic: the DAC into ebb_cp m=1 on IREF_I and m=32 on IREF_P as in the core, pumps
idle). The model bench's characterisation (scripts/char.tcl) measures both pumps' currents over VINT at each
corner; the figures on this cell are the scratch decks' and those runs'.
Both pins SINK their current. I_u = 2.01 uA at VINT = 1.05 V at tt (1.64 ss, 2.53 ff), into the pumps' diodes.
To change I_u: W of MR (I_u about proportional to W, e.g. W=0.85 -> 1.7 um doubles it; keep W >= 0.85 so the
replica stays a wide device) or the mult of MR (integer steps); nothing else needs to change.
The legs' overdrive is set by ND (about 0.2 V) and not by VINT: at VINT = 1.16 V, IREF pins at VDD - 0.9 V
give 99.6 to 99.7% of the current at VDD - 0.6 V, and at VDD - 1.15 V 98.2 to 98.5% (tt, ss, ff; scratch).
A bit at 0 turns its switch off: the leg's drain falls to VSS and the leg carries nothing (leak under 1 nA at 125 C).} -200 -1435 0 0 0.3 0.3 {}
T {Operating point at the 800 MHz lock, tt, 25 C, 1.8 V (run build/me/op/tt, commit f26f43e: band 1 and VINT =
1.0308 V, band_n8 and vint_n8 of the model bench run build/me/op-model-tt, held; this cell and both pumps on
their schematics as in the core, pumps idle, the regulated ring on its schematic; means over 16 periods):
words ICPI = 6 (legs MUI1, MUI2 on), ICPP = 9 (legs MUP0, MUP3 on), the N = 8 words; I_u = 1.854 uA a unit
(1.862 on the proportional legs); IREF_I = 22.2 uA (12 units), IREF_P = 369 uA (198 units), into ebb_cp
m = 1 and m = 32. At the ss and ff locks (runs build/me/op/ss, ff; VINT = 1.0585, 1.1218 V): I_u = 1.696,
3.334 uA, IREF_I = 20.4, 40.0 uA, IREF_P = 337, 663 uA. Each device: current, gm/Id, V_DS - V_DSAT.} -200 -545 0 0 0.25 0.25 {}
C {iopin.sym} -200 -400 2 0 {name=p1 lab=VDD}
C {iopin.sym} -200 400 2 0 {name=p2 lab=VSS}
C {ipin.sym} -200 300 0 0 {name=p3 lab=VINT}
C {ipin.sym} 820 0 0 0 {name=p4 lab=ICPI0}
C {ipin.sym} 1180 0 0 0 {name=p5 lab=ICPI1}
C {ipin.sym} 1540 0 0 0 {name=p6 lab=ICPI2}
C {ipin.sym} 1900 0 0 0 {name=p7 lab=ICPI3}
C {ipin.sym} 2260 0 0 0 {name=p8 lab=ICPP0}
C {ipin.sym} 2620 0 0 0 {name=p9 lab=ICPP1}
C {ipin.sym} 2980 0 0 0 {name=p10 lab=ICPP2}
C {ipin.sym} 3340 0 0 0 {name=p11 lab=ICPP3}
C {iopin.sym} 1460 -200 3 0 {name=p12 lab=IREF_I}
C {iopin.sym} 2900 -200 3 0 {name=p13 lab=IREF_P}
C {sky130_fd_pr/nfet_01v8.sym} -40 300 0 0 {name=MR L=0.5 W=0.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 1 {name=MPD L=0.5 W=8.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPM L=0.5 W=8.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MND L=2.0 W=2.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MF L=8.0 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MUI0 L=2.0 W=2.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MSI0 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=MUI1 L=2.0 W=2.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MSI1 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 300 0 0 {name=MUI2 L=2.0 W=2.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 0 0 0 {name=MSI2 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 300 0 0 {name=MUI3 L=2.0 W=2.0 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 0 0 0 {name=MSI3 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 300 0 0 {name=MUP0 L=2.0 W=2.0 nf=1 mult=22 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=MSP0 L=0.15 W=2.75 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=MUP1 L=2.0 W=2.0 nf=1 mult=44 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MSP1 L=0.15 W=2.75 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3060 300 0 0 {name=MUP2 L=2.0 W=2.0 nf=1 mult=88 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3060 0 0 0 {name=MSP2 L=0.15 W=2.75 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 300 0 0 {name=MUP3 L=2.0 W=2.0 nf=1 mult=176 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 0 0 0 {name=MSP3 L=0.15 W=2.75 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 460 270 0 0 {name=Cwire_ND value=12f m=1}
C {capa.sym} 80 30 0 0 {name=Cwire_PD value=1f m=1}
C {capa.sym} 1120 -130 2 0 {name=Cwire_IREF_I value=3f m=1}
C {capa.sym} 2480 -130 2 0 {name=Cwire_IREF_P value=6f m=1}
C {capa.sym} 980 180 0 0 {name=Cwire_XI0 value=1f m=1}
C {capa.sym} 1340 180 0 0 {name=Cwire_XI1 value=1f m=1}
C {capa.sym} 1700 180 0 0 {name=Cwire_XI2 value=1f m=1}
C {capa.sym} 2060 180 0 0 {name=Cwire_XI3 value=1f m=1}
C {capa.sym} 2420 180 0 0 {name=Cwire_XP0 value=1f m=1}
C {capa.sym} 2780 180 0 0 {name=Cwire_XP1 value=1f m=1}
C {capa.sym} 3140 180 0 0 {name=Cwire_XP2 value=1f m=1}
C {capa.sym} 3500 180 0 0 {name=Cwire_XP3 value=1f m=1}
N -200 -400 620 -400 {lab=VDD}
N -200 400 3440 400 {lab=VSS}
N -200 300 -60 300 {lab=VINT}
N -20 -400 -20 -330 {lab=VDD}
N -20 -300 -20 -330 {lab=VDD}
N -20 -270 -20 270 {lab=PD}
N 20 -300 20 -240 {lab=PD}
N 20 -240 -20 -240 {lab=PD}
N 20 -300 280 -300 {lab=PD}
N -20 300 -20 330 {lab=VSS}
N -20 330 -20 400 {lab=VSS}
N -20 0 80 0 {lab=PD}
N 320 -400 320 -330 {lab=VDD}
N 320 -300 320 -330 {lab=VDD}
N 320 -270 320 270 {lab=ND}
N 280 300 280 240 {lab=ND}
N 280 240 320 240 {lab=ND}
N 320 300 320 330 {lab=VSS}
N 320 330 320 400 {lab=VSS}
N 620 -400 620 -330 {lab=VDD}
N 620 -300 620 -330 {lab=VDD}
N 580 -300 580 -240 {lab=ND}
N 580 -240 620 -240 {lab=ND}
N 620 -240 620 -270 {lab=ND}
N 320 -240 580 -240 {lab=ND}
N 320 240 460 240 {lab=ND}
N 460 240 880 240 {lab=ND}
N 880 240 1240 240 {lab=ND}
N 1240 240 1600 240 {lab=ND}
N 1600 240 1960 240 {lab=ND}
N 1960 240 2320 240 {lab=ND}
N 2320 240 2680 240 {lab=ND}
N 2680 240 3040 240 {lab=ND}
N 3040 240 3400 240 {lab=ND}
N 920 -100 1120 -100 {lab=IREF_I}
N 1120 -100 1280 -100 {lab=IREF_I}
N 1280 -100 1460 -100 {lab=IREF_I}
N 1460 -100 1640 -100 {lab=IREF_I}
N 1640 -100 2000 -100 {lab=IREF_I}
N 1460 -100 1460 -200 {lab=IREF_I}
N 920 -30 920 -100 {lab=IREF_I}
N 820 0 880 0 {lab=ICPI0}
N 920 30 920 150 {lab=XI0}
N 920 150 920 270 {lab=XI0}
N 920 150 980 150 {lab=XI0}
N 880 240 880 300 {lab=ND}
N 920 300 920 330 {lab=VSS}
N 920 330 920 400 {lab=VSS}
N 1280 -30 1280 -100 {lab=IREF_I}
N 1180 0 1240 0 {lab=ICPI1}
N 1280 30 1280 150 {lab=XI1}
N 1280 150 1280 270 {lab=XI1}
N 1280 150 1340 150 {lab=XI1}
N 1240 240 1240 300 {lab=ND}
N 1280 300 1280 330 {lab=VSS}
N 1280 330 1280 400 {lab=VSS}
N 1640 -30 1640 -100 {lab=IREF_I}
N 1540 0 1600 0 {lab=ICPI2}
N 1640 30 1640 150 {lab=XI2}
N 1640 150 1640 270 {lab=XI2}
N 1640 150 1700 150 {lab=XI2}
N 1600 240 1600 300 {lab=ND}
N 1640 300 1640 330 {lab=VSS}
N 1640 330 1640 400 {lab=VSS}
N 2000 -30 2000 -100 {lab=IREF_I}
N 1900 0 1960 0 {lab=ICPI3}
N 2000 30 2000 150 {lab=XI3}
N 2000 150 2000 270 {lab=XI3}
N 2000 150 2060 150 {lab=XI3}
N 1960 240 1960 300 {lab=ND}
N 2000 300 2000 330 {lab=VSS}
N 2000 330 2000 400 {lab=VSS}
N 2360 -100 2480 -100 {lab=IREF_P}
N 2480 -100 2720 -100 {lab=IREF_P}
N 2720 -100 2900 -100 {lab=IREF_P}
N 2900 -100 3080 -100 {lab=IREF_P}
N 3080 -100 3440 -100 {lab=IREF_P}
N 2900 -100 2900 -200 {lab=IREF_P}
N 2360 -30 2360 -100 {lab=IREF_P}
N 2260 0 2320 0 {lab=ICPP0}
N 2360 30 2360 150 {lab=XP0}
N 2360 150 2360 270 {lab=XP0}
N 2360 150 2420 150 {lab=XP0}
N 2320 240 2320 300 {lab=ND}
N 2360 300 2360 330 {lab=VSS}
N 2360 330 2360 400 {lab=VSS}
N 2720 -30 2720 -100 {lab=IREF_P}
N 2620 0 2680 0 {lab=ICPP1}
N 2720 30 2720 150 {lab=XP1}
N 2720 150 2720 270 {lab=XP1}
N 2720 150 2780 150 {lab=XP1}
N 2680 240 2680 300 {lab=ND}
N 2720 300 2720 330 {lab=VSS}
N 2720 330 2720 400 {lab=VSS}
N 3080 -30 3080 -100 {lab=IREF_P}
N 2980 0 3040 0 {lab=ICPP2}
N 3080 30 3080 150 {lab=XP2}
N 3080 150 3080 270 {lab=XP2}
N 3080 150 3140 150 {lab=XP2}
N 3040 240 3040 300 {lab=ND}
N 3080 300 3080 330 {lab=VSS}
N 3080 330 3080 400 {lab=VSS}
N 3440 -30 3440 -100 {lab=IREF_P}
N 3340 0 3400 0 {lab=ICPP3}
N 3440 30 3440 150 {lab=XP3}
N 3440 150 3440 270 {lab=XP3}
N 3440 150 3500 150 {lab=XP3}
N 3400 240 3400 300 {lab=ND}
N 3440 300 3440 330 {lab=VSS}
N 3440 330 3440 400 {lab=VSS}
C {lab_pin.sym} 80 60 2 0 {name=l1 lab=VSS}
C {lab_pin.sym} 460 300 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} 1120 -160 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 2480 -160 2 0 {name=l4 lab=VSS}
C {lab_wire.sym} -20 -120 1 0 {name=l5 lab=PD}
C {lab_wire.sym} 320 -120 1 0 {name=l6 lab=ND}
C {lab_pin.sym} 920 0 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 980 210 2 0 {name=l8 lab=VSS}
C {lab_wire.sym} 920 100 1 0 {name=l9 lab=XI0}
C {lab_pin.sym} 1280 0 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1340 210 2 0 {name=l11 lab=VSS}
C {lab_wire.sym} 1280 100 1 0 {name=l12 lab=XI1}
C {lab_pin.sym} 1640 0 2 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1700 210 2 0 {name=l14 lab=VSS}
C {lab_wire.sym} 1640 100 1 0 {name=l15 lab=XI2}
C {lab_pin.sym} 2000 0 2 0 {name=l16 lab=VSS}
C {lab_pin.sym} 2060 210 2 0 {name=l17 lab=VSS}
C {lab_wire.sym} 2000 100 1 0 {name=l18 lab=XI3}
C {lab_pin.sym} 2360 0 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 2420 210 2 0 {name=l20 lab=VSS}
C {lab_wire.sym} 2360 100 1 0 {name=l21 lab=XP0}
C {lab_pin.sym} 2720 0 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2780 210 2 0 {name=l23 lab=VSS}
C {lab_wire.sym} 2720 100 1 0 {name=l24 lab=XP1}
C {lab_pin.sym} 3080 0 2 0 {name=l25 lab=VSS}
C {lab_pin.sym} 3140 210 2 0 {name=l26 lab=VSS}
C {lab_wire.sym} 3080 100 1 0 {name=l27 lab=XP2}
C {lab_pin.sym} 3440 0 2 0 {name=l28 lab=VSS}
C {lab_pin.sym} 3500 210 2 0 {name=l29 lab=VSS}
C {lab_wire.sym} 3440 100 1 0 {name=l30 lab=XP3}
T {Master: MR 1 x (W=0.85 L=0.5): L=0.5 (3.3 x minimum, longer than the
ring devices) follows the law of a ring-like device (nfet L=0.3, VGS =
VDS = VINT) best: as bare devices at tt, the ratio replica/ring-like
over VINT = 0.6..1.4 V, normalised at 1.0 V, ran 1.38..0.95 for L=0.5,
2.54..0.89 for L=1, 4.30..0.86 for L=8 (as built, with the floor: 1.46
at 0.8 V to 0.91 at 1.35 V); W=0.85 rather than 0.42 because the
narrow device bends away from the law at high VINT. MPD 8 x (W=8
L=0.5), MPM 4 units: low VSG so that PD stays high and MR saturated up
to VINT = VDD - 0.45 V; MPD at 8 units so that the replica can be a
wide device. MND = 8 leg units and MF 4 x (W=0.42 L=8, the floor), so
that ND's pole is short against the loop's settling: ND carried the
gates of 503 units (about 11 to 12.7 pF) with the proportional legs at
32 to 256 units, now 368 units (30 integral, 330 proportional and MND's
8: about 0.73 of the capacitance), and the
pole tau = C_ND / g_m (g_m of MND with MF and MPM's output) is 84 ns
at VINT = 0.9 V to 35 ns at 1.3 V at tt (ss 109 to 47 ns, ff 67 to 26
ns; scratch deck, schematic: an AC current into ND, the -3 dB point of
its impedance). With MND at 2 units it was 332 ns (tt) and 428 ns (ss)
at 0.9 V. These tau figures are for the 503 units; with 368 the pole
is shorter (not re-measured).} -200 460 0 0 0.25 0.25 {}
T {Legs: one unit nfet W=2 L=2 on both pins (mult = weight: 2, 4, 8, 16 on IREF_I; 22, 44, 88, 176 on IREF_P);
switch nfet L=0.15, W=0.5 um per two units on IREF_I (switch mult 2, 2, 4, 8: MSI0 keeps one W=0.5 a unit, as the
1-unit leg of before had) and W=2 um per eight units on IREF_P
(W=2.75 um per eleven units since the legs are 22 to 176 units: switch mult 2, 4, 8, 16), the same current per
um. At the tt N = 8 lock the switches drop 17 mV (IREF_I) and 15 mV (IREF_P) (run build/me/op/tt). Measured with
the integral legs at 1 to 8 units and half today's switches (the same current per um), their drop at the top of the control range (VINT = VDD - 0.45 V), every bit on, pins at VDD - 0.9 V: up to
138 mV on IREF_I (its source near 0.76 V raises its threshold) and 108 mV on IREF_P at tt (ss 115 and 84, ff
162 and 125 mV); the legs' VDS stays 0.7 to 0.86 V against a VDSAT near 0.2 V. A proportional unit of W=4 L=1
(four times the W/L at the same gate area, a quarter of the ND load) gave 0.70 to 0.86 of 32 ICPP / ICPI,
moving with VINT and corner (the shorter device's threshold): hence the one unit for both pins (scratch deck,
schematic).} 900 460 0 0 0.25 0.25 {}
T {Estimated wire loads: ND runs along every leg row (the 368 units of W=2 L=2, about 1470
um2 of gate, folded into rows of about 60 um: at most 120 um, 12 fF, the estimate kept
from the 503 units before, small against the 7 pF or so of gates on ND); IREF_I leaves the
cell toward the pumps (counted with the pumps) and runs along its row, about 30 um, 3 fF;
IREF_P runs along the proportional rows, about 60 um, 6 fF; PD local, 1 fF; leg nodes X
local, 1 fF.} 2340 460 0 0 0.25 0.25 {}
T {Operating point (above):
  MR 28.8 uA, gm/Id 4.6 /V, V_DS - V_DSAT 0.48 V
  MPD 28.8 uA, gm/Id 15.6 /V, V_DS - V_DSAT 0.93 V
  MPM 14.5 uA, gm/Id 15.6 /V, V_DS - V_DSAT 1.03 V
  MND 14.9 uA, gm/Id 14.3 /V, V_DS - V_DSAT 0.56 V
  MF 0.361 uA, gm/Id 8.1 /V, V_DS - V_DSAT 0.92 V} -200 840 0 0 0.25 0.25 {}
T {Operating point (above), legs on:
  MUI1 7.41 uA, gm/Id 14.3 /V, V_DS - V_DSAT 0.50 V; MSI1 V_DS 17 mV (triode)
  MUI2 14.8 uA, gm/Id 14.3 /V, V_DS - V_DSAT 0.50 V; MSI2 V_DS 17 mV (triode)
  MUP0 41.0 uA, gm/Id 14.3 /V, V_DS - V_DSAT 0.56 V; MSP0 V_DS 15 mV (triode)
  MUP3 328 uA, gm/Id 14.3 /V, V_DS - V_DSAT 0.56 V; MSP3 V_DS 15 mV (triode)
  off: MUI0, MUI3, MUP1, MUP2 (their drains at VSS, no current)} 900 675 0 0 0.25 0.25 {}
