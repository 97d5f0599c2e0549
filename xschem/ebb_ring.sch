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
VC = 1.0 V over corners is 770 to 960 MHz (design note on the ring's pfet threshold).} -160 -557 0 0 0.4 0.4 {}
C {iopin.sym} -100 -200 2 0 {name=p1 lab=VC}
C {iopin.sym} -100 200 2 0 {name=p2 lab=VSS}
C {iopin.sym} 160 -40 3 0 {name=p3 lab=P1}
C {iopin.sym} 480 -40 3 0 {name=p4 lab=P2}
C {iopin.sym} 800 -40 3 0 {name=p5 lab=P3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MP1 L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.35 W=9.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -100 0 0 {name=MP2 L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 100 0 0 {name=MN2 L=0.35 W=9.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -100 0 0 {name=MP3 L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=MN3 L=0.35 W=9.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 100 0 0 {name=MDN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -100 0 0 {name=MDP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -100 -200 1010 -200 {lab=VC}
N -100 200 1010 200 {lab=VSS}
N 20 -200 20 -130 {lab=VC}
N 20 -70 20 0 {lab=P1}
N 20 0 20 70 {lab=P1}
N 20 130 20 200 {lab=VSS}
N -20 -100 -20 0 {lab=P3}
N -20 0 -20 100 {lab=P3}
N 20 0 160 0 {lab=P1}
N 160 0 300 0 {lab=P1}
N 160 0 160 -40 {lab=P1}
N 340 -200 340 -130 {lab=VC}
N 340 -70 340 0 {lab=P2}
N 340 0 340 70 {lab=P2}
N 340 130 340 200 {lab=VSS}
N 300 -100 300 0 {lab=P1}
N 300 0 300 100 {lab=P1}
N 340 0 480 0 {lab=P2}
N 480 0 620 0 {lab=P2}
N 480 0 480 -40 {lab=P2}
N 660 -200 660 -130 {lab=VC}
N 660 -70 660 0 {lab=P3}
N 660 0 660 70 {lab=P3}
N 660 130 660 200 {lab=VSS}
N 620 -100 620 0 {lab=P2}
N 620 0 620 100 {lab=P2}
N 660 0 800 0 {lab=P3}
N 800 0 940 0 {lab=P3}
N 800 0 800 -40 {lab=P3}
N 940 -100 940 0 {lab=P3}
N 940 0 940 100 {lab=P3}
N 980 -200 980 -130 {lab=VC}
N 980 -70 1010 -70 {lab=VC}
N 1010 -70 1010 -200 {lab=VC}
N 980 130 980 200 {lab=VSS}
N 980 70 1010 70 {lab=VSS}
N 1010 70 1010 200 {lab=VSS}
N 940 0 1080 0 {lab=P3}
N 1080 0 1080 260 {lab=P3}
N 1080 260 -140 260 {lab=P3}
N -140 260 -140 0 {lab=P3}
N -140 0 -20 0 {lab=P3}
N 20 -100 20 -130 {lab=VC}
N 20 100 20 130 {lab=VSS}
N 340 -100 340 -130 {lab=VC}
N 340 100 340 130 {lab=VSS}
N 660 -100 660 -130 {lab=VC}
N 660 100 660 130 {lab=VSS}
N 980 -100 980 -130 {lab=VC}
N 980 100 980 130 {lab=VSS}
T {Operating point at the 800 MHz lock, tt, 25 C, 1.8 V (run build/me/merge-x1/op: band 3 and VINT =
1.1940 V from the vco bench run build/me/merge-x1/tree/build/vco-tt25, held; the extraction of
ebb_vco; means over 16 periods): VC = 1.1733 V (2.4 mV peak to peak), f = 800.1 MHz. The stages
switch between 0 and VC: no static bias, so no gm/Id or V_DS - V_DSAT. Drain current of each stage,
mean / peak: MP1..MP3 0.22 / 1.21 mA, MN1..MN3 0.20 / 0.72 mA. The ring's supply current, MO and MFF
less M7 of ebb_vreg into VC: 0.60 mA. MDN and MDP carry no current (gate loads of 1.4 and 0.8 fF,
cgg).} -160 320 0 0 0.25 0.25 {}
T {Sizes. pfet W = 32 um (8 fingers of 4 um), L = 0.35 um (the lvt minimum, about twice the kit
minimum: flicker noise). nfet W = 9.4 um (4 fingers of 2.35 um), L = 0.35 um: the nfets' flicker
noise set the ring's part of the jitter estimate (2.3 of its 2.69 ps at ss; the pfets' 0.16: noise
bench, build/me/noise-ss-base, the budget's device terms regrouped), so the nfet is 1.37 times the
area of the 8/0.3 um before at the same W/L (the pfet limits the speed, not the nfet). It cost 3 to
4% of the top frequency (band 0 and 1 at ss, 125 C, VINT = VDD - 0.45 V) and 1% at the bottom (band
7, ff, 125 C, 0.9 V) in a scratch deck (schematic, with the regulator's feed-forward cut); 10.7/0.4
um cost 7 to 9% at the top, more than the range's margin for band 1 at ss, 125 C, leaves. With it
(noise bench at ss, schematic, build/me/noise-ss-g) the nfets' flicker gave 1.93 of the ring's 2.39
ps, the pfets' 0.05. The pfet-to-nfet W/L ratio (3.4, as with 8/0.3 um: W_p/W_n = 4 then) balances
the rise and fall at VC near 1.1 V. The ring's own load is about 100 fF a node. As drawn before this
cut (layout/ebb_vco.tcl of the first layout) the extraction added about 30 fF of wiring to each node
(30.0 / 30.3 / 30.9 fF on P1 / P2 / P3) besides the buffer input and the bank's band-0 residue, and
the drawn ring kept 0.76 to 0.83 of its schematic's top frequency over corners (bench vcox;
datasheet, the drawn block), which the control range and the bands covered: 800 MHz at ss 125 C in
band 0, 877 MHz at the top. With this cut (schematic, bench vco, build/me/vco-ss-h, the bank's unit
at 3.0 um): 1129.0 MHz at the top at ss 125 C, band 1 981.6 MHz there, 800 MHz in band 2 at VINT =
1.209 V.} -160 448.0 0 0 0.25 0.25 {}
T {Balance of the ring nodes. The output buffer (ebb_outbuf) takes P1 and P2 on its input pair
(nfet_01v8 W = 2 um and pfet_01v8 W = 1 um, L = 0.15 um, on each). MDN and MDP put the same two
gates on P3, channels tied to the gate's neighbours (MDN's source, drain and body on VSS, MDP's on
VC), so that the three nodes carry equal loads, the three stage delays are equal and the duty cycle
that the buffer sees does not lean on the unequal third stage.} 1140 -200 0 0 0.25 0.25 {}
