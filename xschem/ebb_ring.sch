v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebb_ring: three inverters in a ring on the regulated virtual supply VC.
Topology: P3 -> P1 -> P2 -> P3, each stage a pfet from VC (source and n-well on VC) and an nfet to VSS.
The delay of a stage is R_ON * C_LD with R_ON = 1/[beta (VC - VT)] ("Adaptive Bandwidth DLLs and PLLs
using Regulated Supply CMOS Buffers", section Delay Element Design, equations 1 to 3): VC sets the
frequency, the load bank on each node (ebb_bank) sets the band. The ring's supply current is
C_node * VC * f per node, the same in every band at one VC, so the regulator's VINT-driven bias
can track it.
Device choice: the pfet is pfet_01v8_lvt at its minimum length 0.35 um. The standard pfet_01v8 at
L = 0.15 has |VT| = 0.75 to 0.95 V (tt to ss at -40 C); under VC <= VDD - 0.45 V its ring did not
oscillate at all below VC = 1.05 V at ss and tt, -40 C, while at ff, 125 C it ran at 380 MHz at
VC = 0.86 V: no single control range could hold both ends. With the lvt pfet the spread of f at
VC = 1.0 V over corners is 770 to 960 MHz (design note on the ring's pfet threshold).} -1400 -1400 0 0 0.4 0.4 {}
C {iopin.sym} -1300 -600 0 0 {name=p1 lab=VC}
C {iopin.sym} -1300 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1300 -520 0 0 {name=p3 lab=P1}
C {iopin.sym} -1300 -480 0 0 {name=p4 lab=P2}
C {iopin.sym} -1300 -440 0 0 {name=p5 lab=P3}
T {Sizes. pfet W = 32 um (8 fingers of 4 um), L = 0.35 um (the lvt minimum, about twice the kit
minimum: flicker noise). nfet W = 9.4 um (4 fingers of 2.35 um), L = 0.35 um: the nfets' flicker noise
set the ring's part of the jitter estimate (2.3 of its 2.69 ps at ss; the pfets' 0.16: noise bench,
build/me/noise-ss-base, the budget's device terms regrouped), so the nfet is 1.37 times the area of
the 8/0.3 um before at the same W/L (the pfet limits the speed, not the nfet). It cost 3 to 4% of the
top frequency (band 0 and 1 at ss, 125 C, VINT = VDD - 0.45 V) and 1% at the bottom (band 7, ff,
125 C, 0.9 V) in a scratch deck (schematic, with the regulator's feed-forward cut); 10.7/0.4 um cost
7 to 9% at the top, more than the range's margin for band 1 at ss, 125 C, leaves. With it (noise bench at
ss, schematic, build/me/noise-ss-g) the nfets' flicker gave 1.93 of the ring's 2.39 ps, the pfets' 0.05. The pfet-to-nfet W/L ratio (3.4, as with 8/0.3 um: W_p/W_n = 4 then) balances the rise and fall at
VC near 1.1 V. The ring's own load is about 100 fF a node. As drawn before this cut (layout/ebb_vco.tcl of the first layout) the
extraction added about 30 fF of wiring to each node (30.0 / 30.3 / 30.9 fF on P1 / P2 / P3) besides
the buffer input and the bank's band-0 residue, and the drawn ring kept 0.76 to 0.83 of its
schematic's top frequency over corners (bench vcox; datasheet, the drawn block), which the
control range and the bands covered: 800 MHz at ss 125 C in band 0, 877 MHz at the top. With this cut
(schematic, bench vco, build/me/vco-ss-h, the bank's unit at 3.0 um): 1129.0 MHz at the top at ss 125 C, band 1
981.6 MHz there, 800 MHz in band 2 at VINT = 1.209 V.} -1300 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=P1}
C {lab_pin.sym} 20 -30 2 0 {name=l2 lab=VC}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=P3}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MN1 L=0.35 W=9.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 2 0 {name=l5 lab=P1}
C {lab_pin.sym} 280 30 2 0 {name=l6 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=P3}
C {lab_pin.sym} 280 0 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP2 L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 30 2 0 {name=l9 lab=P2}
C {lab_pin.sym} 540 -30 2 0 {name=l10 lab=VC}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=P1}
C {lab_pin.sym} 540 0 2 0 {name=l12 lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN2 L=0.35 W=9.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 2 0 {name=l13 lab=P2}
C {lab_pin.sym} 800 30 2 0 {name=l14 lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=P1}
C {lab_pin.sym} 800 0 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MP3 L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 30 2 0 {name=l17 lab=P3}
C {lab_pin.sym} 1060 -30 2 0 {name=l18 lab=VC}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=P2}
C {lab_pin.sym} 1060 0 2 0 {name=l20 lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN3 L=0.35 W=9.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 2 0 {name=l21 lab=P3}
C {lab_pin.sym} 1320 30 2 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=P2}
C {lab_pin.sym} 1320 0 2 0 {name=l24 lab=VSS}
T {Balance of the ring nodes. The output buffer (ebb_outbuf) takes P1 and P2 on its input pair
(nfet_01v8 W = 2 um and pfet_01v8 W = 1 um, L = 0.15 um, on each). MDN and MDP put the same two
gates on P3, channels tied to the gate's neighbours (MDN's source, drain and body on VSS, MDP's on
VC), so that the three nodes carry equal loads, the three stage delays are equal and the duty cycle
that the buffer sees does not lean on the unequal third stage.} -1300 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MDN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 630 2 0 {name=l32 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l33 lab=P3}
C {lab_pin.sym} 20 600 2 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MDP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 2 0 {name=l35 lab=VC}
C {lab_pin.sym} 280 630 2 0 {name=l36 lab=VC}
C {lab_pin.sym} 240 600 0 0 {name=l37 lab=P3}
C {lab_pin.sym} 280 600 2 0 {name=l38 lab=VC}
