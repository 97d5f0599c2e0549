v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebb_bias: supply-independent current reference with start-up and enable, I = 20 uA a unit.
Core: beta multiplier (constant-gm type, self-biased). MN1 = 4 units of nfet W=2 L=1 in parallel
(mult), diode: its gate is NB. MN2 = 8 units of W=2 L=8 with the kit poly resistor R1 in its source.
MP1 (diode, PC) feeds MN2 with I; MP2 (4 times MP1) feeds MN1 with 4*I, so every MN1 unit carries I:
VGS(W=2 L=1 at I) - VGS(MN2 at I/8) = I*R1 sets I, first order independent of VDD.
NB is the VGS of a W=2 L=1 unit at I: by construction the gate voltage at which a user's nfet W=2 L=1
(source VSS) sinks I. PB: MN3 (one W=2 L=1 unit at NB) draws I through MP3 (pfet W=4 L=1, diode): PB is
the gate voltage at which a user's pfet W=4 L=1 (source VDD) sources I.
Why L=8 for MN2: in a plain beta multiplier (MN2 at L=1) I goes as 1/(mu R1^2) and rose by 1.37 at
ss 125 C and fell to 0.75 at ff -40 C; with MN2 long, the difference of threshold between the L=8 and
L=1 devices carries most of I*R1 (about 30 mV) and its temperature and process drift cancels that of
the overdrive term: I is within a few percent over the transistors' three corners with the resistor
typical; the kit resistor's own corner (high at ss, low at ff) then moves I to 20.55 / 18.54 / 23.11 uA
(tt / ss / ff, bias bench, note "ebb_bias: a plain beta multiplier misses +-30% over the corners").
Why 4 units in MN1: I*R1 is small, so the VT mismatch of MN1 sets the spread of I; 4 units halve it.
Enable: EN high runs. EN low: MNd1 pulls NB to VSS, MPd1 pulls PC to VDD, MPd2 pulls PB to VDD;
every branch is then off (no current), and the start-up branch is cut by MNs3 (gate EN).
Start-up: MPs1/MNs1 is an inverter on NB (long weak pfet) giving ST; while NB is low ST is high and
MNs2 pulls PC down, which turns MP1/MP2 on and charges NB; once NB is at its running level (about
0.87 V) MNs1 holds ST at VSS and MNs2 is off: the start-up turns itself off. It works on a supply
ramp with every node at 0 V and when EN rises after the supply.} -1400 -1900 0 0 0.3 0.3 {}
C {iopin.sym} -1300 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1300 -620 0 0 {name=p3 lab=EN}
C {opin.sym} -1300 -580 0 0 {name=p4 lab=NB}
C {opin.sym} -1300 -540 0 0 {name=p5 lab=PB}
T {Core: MN1 4 x (W=2 L=1), the NB contract unit; MN2 8 x (W=2 L=8); R1 res_high_po_1p41 L=5.0 um (about 1.5 kohm) sets I = 20 uA (I goes about as 1/R1 here). MP1 2 units of pfet W=4 L=1, MP2 8 units: half the PB current density, for the headroom of MN2 at ss 1.71 V. Change I: R1 only (the corner flatness holds near 20 uA).} -1300 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l1 lab=NB}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 130 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=MN2 L=8.0 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 70 2 0 {name=l5 lab=PC}
C {lab_pin.sym} 240 100 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 280 130 2 0 {name=l7 lab=NR}
C {lab_pin.sym} 280 100 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 100 0 0 {name=R1 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 70 2 0 {name=l9 lab=NR}
C {lab_pin.sym} 520 130 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 500 100 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 100 0 0 {name=MP1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 70 2 0 {name=l12 lab=VDD}
C {lab_pin.sym} 760 100 0 0 {name=l13 lab=PC}
C {lab_pin.sym} 800 130 2 0 {name=l14 lab=PC}
C {lab_pin.sym} 800 100 2 0 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=MP2 L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 2 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1020 100 0 0 {name=l17 lab=PC}
C {lab_pin.sym} 1060 130 2 0 {name=l18 lab=NB}
C {lab_pin.sym} 1060 100 2 0 {name=l19 lab=VDD}
T {PB branch: MN3 is the NB device again (W=2 L=1), MP3 the PB contract device (pfet W=4 L=1, diode).} -1300 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MN3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 2 0 {name=l20 lab=PB}
C {lab_pin.sym} -20 420 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 20 450 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 20 420 2 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 420 0 0 {name=MP3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 390 2 0 {name=l24 lab=VDD}
C {lab_pin.sym} 240 420 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 280 450 2 0 {name=l26 lab=PB}
C {lab_pin.sym} 280 420 2 0 {name=l27 lab=VDD}
T {Enable: ENB inverter and the three off switches, minimum size (they carry no current when on: they only hold gate nodes).} -1300 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 740 0 0 {name=MPi L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 710 2 0 {name=l28 lab=VDD}
C {lab_pin.sym} -20 740 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 20 770 2 0 {name=l30 lab=ENB}
C {lab_pin.sym} 20 740 2 0 {name=l31 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 740 0 0 {name=MNi L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 710 2 0 {name=l32 lab=ENB}
C {lab_pin.sym} 240 740 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 280 770 2 0 {name=l34 lab=VSS}
C {lab_pin.sym} 280 740 2 0 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 740 0 0 {name=MNd1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 710 2 0 {name=l36 lab=NB}
C {lab_pin.sym} 500 740 0 0 {name=l37 lab=ENB}
C {lab_pin.sym} 540 770 2 0 {name=l38 lab=VSS}
C {lab_pin.sym} 540 740 2 0 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 740 0 0 {name=MPd1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 710 2 0 {name=l40 lab=VDD}
C {lab_pin.sym} 760 740 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 800 770 2 0 {name=l42 lab=PC}
C {lab_pin.sym} 800 740 2 0 {name=l43 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 740 0 0 {name=MPd2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 710 2 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1020 740 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 1060 770 2 0 {name=l46 lab=PB}
C {lab_pin.sym} 1060 740 2 0 {name=l47 lab=VDD}
T {Start-up: MPs1 W=0.42 L=4 (weak, so that its leakage with NB at 0.8 V is small) against MNs1 W=1 L=0.5; MNs2 W=0.42 L=1 injects a few uA-tens of uA into PC only while ST is high; MNs3 cuts it when EN is low.} -1300 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1060 0 0 {name=MPs1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 2 0 {name=l48 lab=VDD}
C {lab_pin.sym} -20 1060 0 0 {name=l49 lab=NB}
C {lab_pin.sym} 20 1090 2 0 {name=l50 lab=ST}
C {lab_pin.sym} 20 1060 2 0 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1060 0 0 {name=MNs1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1030 2 0 {name=l52 lab=ST}
C {lab_pin.sym} 240 1060 0 0 {name=l53 lab=NB}
C {lab_pin.sym} 280 1090 2 0 {name=l54 lab=VSS}
C {lab_pin.sym} 280 1060 2 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1060 0 0 {name=MNs2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1030 2 0 {name=l56 lab=PC}
C {lab_pin.sym} 500 1060 0 0 {name=l57 lab=ST}
C {lab_pin.sym} 540 1090 2 0 {name=l58 lab=SX}
C {lab_pin.sym} 540 1060 2 0 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1060 0 0 {name=MNs3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1030 2 0 {name=l60 lab=SX}
C {lab_pin.sym} 760 1060 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 800 1090 2 0 {name=l62 lab=VSS}
C {lab_pin.sym} 800 1060 2 0 {name=l63 lab=VSS}
T {Estimated wire loads: NB and PB leave the cell toward their users (route load counted by the user); inside the cell NB, PB, PC cross the cell (about 20 um, 2 fF); ST, NR, ENB, SX local (1 fF).} -1300 1240 0 0 0.25 0.25 {}
C {capa.sym} 0 1320 0 0 {name=Cwire_NB value=2f m=1}
C {lab_pin.sym} 0 1290 2 0 {name=l64 lab=NB}
C {lab_pin.sym} 0 1350 2 0 {name=l65 lab=VSS}
C {capa.sym} 200 1320 0 0 {name=Cwire_PB value=2f m=1}
C {lab_pin.sym} 200 1290 2 0 {name=l66 lab=PB}
C {lab_pin.sym} 200 1350 2 0 {name=l67 lab=VSS}
C {capa.sym} 400 1320 0 0 {name=Cwire_PC value=2f m=1}
C {lab_pin.sym} 400 1290 2 0 {name=l68 lab=PC}
C {lab_pin.sym} 400 1350 2 0 {name=l69 lab=VSS}
C {capa.sym} 600 1320 0 0 {name=Cwire_NR value=1f m=1}
C {lab_pin.sym} 600 1290 2 0 {name=l70 lab=NR}
C {lab_pin.sym} 600 1350 2 0 {name=l71 lab=VSS}
C {capa.sym} 800 1320 0 0 {name=Cwire_ST value=1f m=1}
C {lab_pin.sym} 800 1290 2 0 {name=l72 lab=ST}
C {lab_pin.sym} 800 1350 2 0 {name=l73 lab=VSS}
C {capa.sym} 1000 1320 0 0 {name=Cwire_ENB value=1f m=1}
C {lab_pin.sym} 1000 1290 2 0 {name=l74 lab=ENB}
C {lab_pin.sym} 1000 1350 2 0 {name=l75 lab=VSS}
C {capa.sym} 1200 1320 0 0 {name=Cwire_SX value=1f m=1}
C {lab_pin.sym} 1200 1290 2 0 {name=l76 lab=SX}
C {lab_pin.sym} 1200 1350 2 0 {name=l77 lab=VSS}
