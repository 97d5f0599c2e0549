v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebb_bank: three-bit binary-weighted switched MIM load on one ring node.
Topology: for bit k (k = 0, 1, 2) a cap_mim_m3_1 of 2^k unit squares from NODE to a switch node Sk,
and an nfet switch from Sk to VSS with its gate on Bk. Bk high puts 2^k C_U on the node; Bk low
leaves the MIM in series with the switch's drain junction (a small residue). Band code B2..B0 = 0
is the fastest (all switches off), 7 the slowest. One instance on each ring node P1..P3.} -1400 -1400 0 0 0.4 0.4 {}
C {iopin.sym} -1300 -600 0 0 {name=p1 lab=VSS}
C {iopin.sym} -1300 -560 0 0 {name=p2 lab=NODE}
C {ipin.sym} -1300 -520 0 0 {name=p3 lab=B0}
C {ipin.sym} -1300 -480 0 0 {name=p4 lab=B1}
C {ipin.sym} -1300 -440 0 0 {name=p5 lab=B2}
T {Sizes. Unit MIM 3.0 um x 3.0 um, C_U = 2 fF/um2 x 3.15 x 3.15 = 19.8 fF;
bit k is MF = 2^k identical units (matching). C_U is set so that band 7 at the low end of the
control range stays under 400 MHz at ff, 125 C (the specification's row; the stretch aim 360 MHz on
the extraction) and band 1 still reaches 800 MHz at the top at ss, 125 C. It was 2.8 um x 2.8 um
(17.4 fF) until ebb_vreg's feed-forward cut raised VC at the low end: band 7 at VINT = 0.9 V, ff,
125 C, then read 397.8 MHz on the schematic (bench vco, build/me/vco-ff-e). In a scratch deck
(schematic, that regulator and ring) 3.0 um took band 7 there from 427 to 401 MHz (-6%) and band 1
at the top at ss, 125 C from 1059 to 1042 MHz (-1.7%); 2.95 um took 4.1% and 1.3%. Bench vco with
3.0 um (schematic, build/me/vco-ff-h, vco-ss-h): band 7 at 0.9 V 374.1 MHz at ff 125 C, 355.4 MHz at ff -40 C;
band 1 at the top at ss 125 C 981.6 MHz; overlap at least 85.3%. Switches nfet L = 0.15 um, 2 um per finger, 1, 2 and 4 fingers
(W = 2, 4, 8 um): R_ON about 300 ohm per unit, R_ON * C_U about 6 ps, well under the 100 ps stage
delay, while the off-state junction residue stays near 3 fF per unit.} -1300 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=3.0 L=3.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 2 0 {name=l1 lab=NODE}
C {lab_pin.sym} 0 30 2 0 {name=l2 lab=S0}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MS0 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 2 0 {name=l3 lab=S0}
C {lab_pin.sym} 280 30 2 0 {name=l4 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=B0}
C {lab_pin.sym} 280 0 2 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C1 model=cap_mim_m3_1 W=3.0 L=3.0 MF=2 spiceprefix=X}
C {lab_pin.sym} 520 -30 2 0 {name=l7 lab=NODE}
C {lab_pin.sym} 520 30 2 0 {name=l8 lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MS1 L=0.15 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 2 0 {name=l9 lab=S1}
C {lab_pin.sym} 800 30 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l11 lab=B1}
C {lab_pin.sym} 800 0 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C2 model=cap_mim_m3_1 W=3.0 L=3.0 MF=4 spiceprefix=X}
C {lab_pin.sym} 1040 -30 2 0 {name=l13 lab=NODE}
C {lab_pin.sym} 1040 30 2 0 {name=l14 lab=S2}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MS2 L=0.15 W=8.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 2 0 {name=l15 lab=S2}
C {lab_pin.sym} 1320 30 2 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l17 lab=B2}
C {lab_pin.sym} 1320 0 2 0 {name=l18 lab=VSS}
