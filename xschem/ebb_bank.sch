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
is the fastest (all switches off), 7 the slowest. One instance on each ring node P1..P3.} -160 -384 0 0 0.4 0.4 {}
C {iopin.sym} -100 200 2 0 {name=p1 lab=VSS}
C {iopin.sym} -100 -200 2 0 {name=p2 lab=NODE}
C {ipin.sym} -80 60 0 0 {name=p3 lab=B0}
C {ipin.sym} 220 60 0 0 {name=p4 lab=B1}
C {ipin.sym} 520 60 0 0 {name=p5 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 -100 0 0 {name=C0 model=cap_mim_m3_1 W=3.0 L=3.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MS0 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -100 0 0 {name=C1 model=cap_mim_m3_1 W=3.0 L=3.0 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MS1 L=0.15 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -100 0 0 {name=C2 model=cap_mim_m3_1 W=3.0 L=3.0 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MS2 L=0.15 W=8.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -100 -200 620 -200 {lab=NODE}
N -100 200 620 200 {lab=VSS}
N 20 -200 20 -130 {lab=NODE}
N 20 -70 20 30 {lab=S0}
N 20 90 20 200 {lab=VSS}
N -80 60 -20 60 {lab=B0}
N 320 -200 320 -130 {lab=NODE}
N 320 -70 320 30 {lab=S1}
N 320 90 320 200 {lab=VSS}
N 220 60 280 60 {lab=B1}
N 620 -200 620 -130 {lab=NODE}
N 620 -70 620 30 {lab=S2}
N 620 90 620 200 {lab=VSS}
N 520 60 580 60 {lab=B2}
C {lab_wire.sym} 20 -20 1 0 {name=l1 lab=S0}
C {lab_wire.sym} 320 -20 1 0 {name=l2 lab=S1}
C {lab_wire.sym} 620 -20 1 0 {name=l3 lab=S2}
N 20 60 20 90 {lab=VSS}
N 320 60 320 90 {lab=VSS}
N 620 60 620 90 {lab=VSS}
T {Operating point at the 800 MHz lock, tt, 25 C, 1.8 V (run build/me/merge-x1/op: band 3 and VINT =
1.1940 V from the vco bench run build/me/merge-x1/tree/build/vco-tt25, held; the extraction of
ebb_vco; means over 16 periods): MS0, MS1 on (B0, B1 high), in the triode region at V_DS = 0: R_ON =
1/g_ds = 326 and 163 ohm, peak current 0.12 and 0.25 mA (the node's swing through C0 and C1); MS2
off, S2 floating at a mean 0.57 / 0.11 / 0.57 V on P1 / P2 / P3.} -160 260 0 0 0.25 0.25 {}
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
delay, while the off-state junction residue stays near 3 fF per unit.} -160 400 0 0 0.25 0.25 {}
