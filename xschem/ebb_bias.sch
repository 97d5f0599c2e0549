v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebb_bias: supply-independent current reference with start-up and enable, I = 20 uA a unit.
Core: beta multiplier (constant-gm type, self-biased). MN1 = 4 units of nfet W=2 L=1 in parallel (mult), diode: its gate
is NB. MN2 = 8 units of W=2 L=8 with the kit poly resistor R1 in its source. MP1 (diode, PC) feeds MN2 with I; MP2 (4 times
MP1) feeds MN1 with 4*I, so every MN1 unit carries I: VGS(W=2 L=1 at I) - VGS(MN2 at I/8) = I*R1 sets I, first order
independent of VDD. NB is the VGS of a W=2 L=1 unit at I: by construction the gate voltage at which a user's nfet W=2 L=1
(source VSS) sinks I. PB: MN3 (one W=2 L=1 unit at NB) draws I through MP3 (pfet W=4 L=1, diode): PB is the gate voltage
at which a user's pfet W=4 L=1 (source VDD) sources I.
Why L=8 for MN2: in a plain beta multiplier (MN2 at L=1) I goes as 1/(mu R1^2) and rose by 1.37 at ss 125 C and fell to
0.75 at ff -40 C; with MN2 long (its W/L per unit of current that of MN1), the difference of threshold between the L=8 and
L=1 devices carries most of I*R1 (about 30 mV) and its temperature and process drift cancels that of the overdrive term:
with the resistor typical, I is within 4.5 % of tt over the five process corners (note "ebb_bias: a plain beta multiplier
misses +-30% over the corners"). What moves I is then the resistor's own corner (I goes as 1/R1: -10 % with it high,
+13 % with it low), partly offset at ss and ff by the process (slow pfet: I up), and the supply (+5 % from 1.71 to 1.89 V:
the mirror MP1/MP2's channel-length modulation and MN2's drain voltage, both following VDD, each shifting VGS by a
millivolt against the 30 mV of I*R1). R1's length puts the middle of that spread at 20 uA: 17.9 to 22.2 uA over tt, ss,
ff, sf and fs at 1.71 and 1.89 V, -40 and 125 C (note "ebb_bias: the resistor's corner moved the current by up to 15.5 %").
Why 4 units in MN1: I*R1 is small, so the VT mismatch of MN1 sets the spread of I; 4 units halve it.
Enable: EN high runs. EN low: MNd1 pulls NB to VSS, MPd1 pulls PC to VDD, MPd2 pulls PB to VDD;
every branch is then off (no current), and the start-up branch is cut by MNs3 (gate EN).
Start-up: MPs1/MNs1 is an inverter on NB (long weak pfet) giving ST; while NB is low ST is high and
MNs2 pulls PC down, which turns MP1/MP2 on and charges NB; once NB is at its running level (about
0.87 V) MNs1 holds ST at VSS and MNs2 is off: the start-up turns itself off. It works on a supply
ramp with every node at 0 V and when EN rises after the supply.
Drawn wired: VDD on top, VSS at the bottom; left to right the enable inverter, the start-up inverter and the start-up
chain on PC, the core (MP1/MN2/R1 and MP2/MN1), the PB branch. EN and ENB reach their switches' gates by label.} -760 -1560 0 0 0.3 0.3 {}
T {Sizes: MN1 4 x (W=2 L=1), the NB contract unit; MN2 8 x (W=2 L=8); R1 res_high_po_1p41 L=5.3 um (about 1.5 kohm) sets
I = 20 uA (I goes about as 1/R1 here; L=5.0 read 18.5 to 23.1 uA over the same points, the middle 3.5 % high). MP1 2 units of
pfet W=4 L=1, MP2 8 units: half the PB current density, for the headroom of MN2 at 1.71 V (MN2's V_DS 0.31 V at sf
-40 C 1.71 V). Change I: R1 only (the corner flatness holds near 20 uA).
PB branch: MN3 is the NB device again (W=2 L=1), MP3 the PB contract device (pfet W=4 L=1, diode).
Enable: ENB inverter and the three off switches, minimum size (they carry no current when on: they only hold gate nodes).
Start-up: MPs1 W=0.42 L=4 (weak, so that its leakage with NB at 0.8 V is small) against MNs1 W=1 L=0.5; MNs2 W=0.42
L=1 injects a few uA-tens of uA into PC only while ST is high; MNs3 cuts it when EN is low.
Estimated wire loads (the capacitors above, joined by label): NB and PB leave the cell toward their users (route load
counted by the user); inside the cell NB, PB, PC cross the cell (about 20 um, 2 fF); ST, NR, ENB, SX local (1 fF).} -760 440 0 0 0.25 0.25 {}
T {Operating point, tt 25 C 1.8 V, schematic, NB loaded by one W=2 L=1 nfet into 0.9 V (an .op of this drawing's netlist,
the scratch deck of the run that the note names; I, gm/Id, V_DS - V_DSAT):
  MN1  4 x 19.7 uA  gm/Id 6.8 /V  0.63 V    (NB 0.871 V)      MN2  19.9 uA  gm/Id 6.5 /V  0.25 V  (PC 0.540 V, NR 0.030 V)
  MP1  19.9 uA      gm/Id 7.3 /V  1.01 V                      MP2  79.0 uA  gm/Id 7.3 /V  0.68 V
  MN3  18.8 uA      gm/Id 6.7 /V  0.20 V    (PB 0.437 V)      MP3  18.8 uA  gm/Id 5.3 /V  1.03 V
  start-up: ST 0.2 mV, MNs2 off (pA), MPs1 and MNs1 0.02 uA.
NB's reading in the bias bench (signoff sim, schematic): 17.86 to 22.23 uA over tt, ss (res high), ff (res low), sf and fs
(res typical) at 1.71 and 1.89 V, -40 and 125 C (runs build/me/bias-B-grid and build/me/bias-B-skewgrid).} -760 760 0 0 0.25 0.25 {}
N -760 -500 -630 -500 {lab=VDD}
N -630 -500 -400 -500 {lab=VDD}
N -400 -500 -180 -500 {lab=VDD}
N -180 -500 20 -500 {lab=VDD}
N 20 -500 320 -500 {lab=VDD}
N 320 -500 620 -500 {lab=VDD}
N 620 -500 720 -500 {lab=VDD}
N 720 -500 820 -500 {lab=VDD}
N -760 0 -630 0 {lab=VSS}
N -630 0 -400 0 {lab=VSS}
N -400 0 -180 0 {lab=VSS}
N -180 0 20 0 {lab=VSS}
N 20 0 140 0 {lab=VSS}
N 140 0 320 0 {lab=VSS}
N 320 0 620 0 {lab=VSS}
N 620 0 820 0 {lab=VSS}
N -630 -500 -630 -430 {lab=VDD}
N -400 -500 -400 -430 {lab=VDD}
N -180 -500 -180 -430 {lab=VDD}
N 20 -500 20 -430 {lab=VDD}
N 320 -500 320 -430 {lab=VDD}
N 620 -500 620 -430 {lab=VDD}
N 720 -500 720 -430 {lab=VDD}
N -630 -170 -630 0 {lab=VSS}
N -400 -170 -400 0 {lab=VSS}
N -180 -70 -180 0 {lab=VSS}
N 320 -170 320 0 {lab=VSS}
N 620 -170 620 0 {lab=VSS}
N 140 -90 140 0 {lab=VSS}
N -670 -400 -690 -400 {lab=EN}
N -690 -400 -690 -300 {lab=EN}
N -690 -300 -690 -200 {lab=EN}
N -690 -200 -670 -200 {lab=EN}
N -760 -300 -690 -300 {lab=EN}
N -630 -370 -630 -230 {lab=ENB}
N -440 -400 -460 -400 {lab=NB}
N -460 -400 -460 -260 {lab=NB}
N -460 -260 -460 -200 {lab=NB}
N -460 -200 -440 -200 {lab=NB}
N -400 -370 -400 -230 {lab=ST}
N -180 -370 -180 -340 {lab=PC}
N -180 -340 -40 -340 {lab=PC}
N 20 -370 20 -340 {lab=PC}
N 20 -340 20 -230 {lab=PC}
N 20 -340 -40 -340 {lab=PC}
N -40 -340 -40 -400 {lab=PC}
N -40 -400 -20 -400 {lab=PC}
N 20 -340 260 -340 {lab=PC}
N 260 -340 260 -400 {lab=PC}
N 260 -400 280 -400 {lab=PC}
N 20 -170 20 -130 {lab=NR}
N 20 -70 20 0 {lab=VSS}
N 320 -370 320 -260 {lab=NB}
N 320 -260 320 -230 {lab=NB}
N 280 -200 260 -200 {lab=NB}
N 260 -200 260 -260 {lab=NB}
N -460 -260 -40 -260 {lab=NB}
N -40 -260 140 -260 {lab=NB}
N 140 -260 260 -260 {lab=NB}
N 260 -260 320 -260 {lab=NB}
N 320 -260 540 -260 {lab=NB}
N 540 -260 540 -200 {lab=NB}
N 540 -200 580 -200 {lab=NB}
N -20 -200 -40 -200 {lab=NB}
N -40 -200 -40 -260 {lab=NB}
N 140 -150 140 -260 {lab=NB}
N 540 -200 540 -120 {lab=NB}
N 540 -120 820 -120 {lab=NB}
N 620 -370 620 -300 {lab=PB}
N 620 -300 620 -230 {lab=PB}
N 580 -400 560 -400 {lab=PB}
N 560 -400 560 -300 {lab=PB}
N 560 -300 620 -300 {lab=PB}
N 620 -300 720 -300 {lab=PB}
N 720 -300 820 -300 {lab=PB}
N 720 -370 720 -300 {lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} -650 -400 0 0 {name=MPi L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -630 -400 2 0 {name=l1 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -650 -200 0 0 {name=MNi L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -630 -200 2 0 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -420 -400 0 0 {name=MPs1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 -400 2 0 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -420 -200 0 0 {name=MNs1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 -200 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=MPd1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -400 2 0 {name=l5 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=MNs3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -100 2 0 {name=l7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -400 2 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN2 L=8 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -200 2 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 -100 0 0 {name=R1 L=5.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -100 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MP2 L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -400 2 0 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MN1 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -200 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 -120 0 0 {name=MNd1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -120 2 0 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -400 2 0 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MN3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -200 2 0 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MPd2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -400 2 0 {name=l16 lab=VDD}
C {lab_pin.sym} -630 -300 2 0 {name=l17 lab=ENB}
C {lab_pin.sym} -400 -300 2 0 {name=l18 lab=ST}
C {lab_pin.sym} 20 -300 2 0 {name=l19 lab=PC}
C {lab_pin.sym} 20 -150 2 0 {name=l20 lab=NR}
C {lab_pin.sym} -180 -150 2 0 {name=l21 lab=SX}
C {lab_pin.sym} -220 -400 0 0 {name=l22 lab=EN}
C {lab_pin.sym} -220 -100 0 0 {name=l23 lab=EN}
C {lab_pin.sym} 680 -400 0 0 {name=l24 lab=EN}
C {lab_pin.sym} 100 -120 0 0 {name=l25 lab=ENB}
C {iopin.sym} -760 -500 2 0 {name=p1 lab=VDD}
C {iopin.sym} -760 0 2 0 {name=p2 lab=VSS}
C {ipin.sym} -760 -300 0 0 {name=p3 lab=EN}
C {opin.sym} 820 -120 0 0 {name=p4 lab=NB}
C {opin.sym} 820 -300 0 0 {name=p5 lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MNs2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -200 2 0 {name=l6 lab=VSS}
N -180 -340 -180 -230 {lab=PC}
N -400 -300 -240 -300 {lab=ST}
N -240 -300 -240 -200 {lab=ST}
N -240 -200 -220 -200 {lab=ST}
N -180 -170 -180 -130 {lab=SX}
C {capa.sym} -700 320 0 0 {name=Cwire_NB value=2f m=1}
C {lab_pin.sym} -700 290 2 0 {name=l26 lab=NB}
C {lab_pin.sym} -700 350 2 0 {name=l27 lab=VSS}
C {capa.sym} -540 320 0 0 {name=Cwire_PB value=2f m=1}
C {lab_pin.sym} -540 290 2 0 {name=l28 lab=PB}
C {lab_pin.sym} -540 350 2 0 {name=l29 lab=VSS}
C {capa.sym} -380 320 0 0 {name=Cwire_PC value=2f m=1}
C {lab_pin.sym} -380 290 2 0 {name=l30 lab=PC}
C {lab_pin.sym} -380 350 2 0 {name=l31 lab=VSS}
C {capa.sym} -220 320 0 0 {name=Cwire_NR value=1f m=1}
C {lab_pin.sym} -220 290 2 0 {name=l32 lab=NR}
C {lab_pin.sym} -220 350 2 0 {name=l33 lab=VSS}
C {capa.sym} -60 320 0 0 {name=Cwire_ST value=1f m=1}
C {lab_pin.sym} -60 290 2 0 {name=l34 lab=ST}
C {lab_pin.sym} -60 350 2 0 {name=l35 lab=VSS}
C {capa.sym} 100 320 0 0 {name=Cwire_ENB value=1f m=1}
C {lab_pin.sym} 100 290 2 0 {name=l36 lab=ENB}
C {lab_pin.sym} 100 350 2 0 {name=l37 lab=VSS}
C {capa.sym} 260 320 0 0 {name=Cwire_SX value=1f m=1}
C {lab_pin.sym} 260 290 2 0 {name=l38 lab=SX}
C {lab_pin.sym} 260 350 2 0 {name=l39 lab=VSS}
