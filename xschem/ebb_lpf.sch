v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebb_lpf: the integral capacitor C_INT and the VINT reset switch.
C1: C_INT = 40 pF, cap_mim_m3_1, VINT (top plate c0) to VSS (bottom plate c1), 32 units of 25 x 25 um
(mult): about 2 fF/um^2 of (W+0.15)(L+0.15) each, 1.26 pF a unit, sides under 30 um.
MR: reset switch, nfet_01v8, drain VDD, gate RST, source VINT: while RST is high (a 0/VDD level) it is a
source follower that pulls VINT to about one threshold below VDD (with the bleed MB: 1.04 V at tt,
0.99 V at ss, 1.12 V at ff, measured with 20 pF; MB also brings VINT down from above that level). When RST is low its gate is at VSS and its VGS is -VINT:
with the bleed MB also off, the leakage into VINT is 0.13 nA at ss 125 C and 3 pA at tt (measured).} -1400 -1500 0 0 0.3 0.3 {}
C {iopin.sym} -1300 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 -660 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1300 -620 0 0 {name=p3 lab=VINT}
C {ipin.sym} -1300 -580 0 0 {name=p4 lab=RST}
T {C_INT: 40 pF by the PLL design (integral path): twice the first 20 pF, with the integral pump's current doubled (word ICPI 5 -> 10) at the same I_I/C_INT, so that the loop's natural frequency and damping stay and the pump's fixed charge per cycle gives half the static phase offset (docs/notes/loop-static-offset.md); 32 x (25 um)^2 MIM, about 20000 um^2, a common-centroid array in layout.} -1300 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1 model=cap_mim_m3_1 W=25.0 L=25.0 MF=32 spiceprefix=X}
C {lab_pin.sym} 0 70 2 0 {name=l1 lab=VINT}
C {lab_pin.sym} 0 130 2 0 {name=l2 lab=VSS}
T {MR W=40 L=0.15 (nf=16): twice the size that charged 20 pF from 0 V to within 20 mV of its reset level in 74 ns at ss 1.71 V 125 C, for the 40 pF; minimum L for drive; reset level 0.99 V ss, 1.04 V tt, 1.12 V ff.} -1300 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MR L=0.15 W=40.0 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} -20 420 0 0 {name=l4 lab=RST}
C {lab_pin.sym} 20 450 2 0 {name=l5 lab=VINT}
C {lab_pin.sym} 20 420 2 0 {name=l6 lab=VSS}
T {MB W=0.42 L=1.5: bleed, gate RST, a pull-down of about 20 uA while RST is high only. It gives the follower MR a defined operating point (VINT = VDD - VGS(MR) at the bleed current), so the reset level settles (time constant C_INT/gm(MR)) instead of creeping up in subthreshold by about 90 mV per decade of time. Off (gate at VSS) when RST is low.} -1300 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MB L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 2 0 {name=l7 lab=VINT}
C {lab_pin.sym} -20 640 0 0 {name=l8 lab=RST}
C {lab_pin.sym} 20 670 2 0 {name=l9 lab=VSS}
C {lab_pin.sym} 20 640 2 0 {name=l10 lab=VSS}
T {Estimated wire loads: VINT crosses the capacitor array and leaves the block (about 50 um, 5 fF); RST from the sequencer enters the cell (local, 1 fF).} -1300 800 0 0 0.25 0.25 {}
C {capa.sym} 0 900 0 0 {name=Cwire_VINT value=5f m=1}
C {lab_pin.sym} 0 870 2 0 {name=l11 lab=VINT}
C {lab_pin.sym} 0 930 2 0 {name=l12 lab=VSS}
C {capa.sym} 200 900 0 0 {name=Cwire_RST value=1f m=1}
C {lab_pin.sym} 200 870 2 0 {name=l13 lab=RST}
C {lab_pin.sym} 200 930 2 0 {name=l14 lab=VSS}
