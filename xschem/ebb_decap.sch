v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebb_decap: decoupling of the virtual supply VC.
Topology: nfet_01v8 MOS capacitors, gate on VC, source, drain and body on VSS (inverted channel:
VC >= 0.85 V is above VT at every corner, so the full oxide capacitance holds over the control range).
With the regulator's output impedance R_OP it sets the loop's higher pole 1/(2 pi R_OP C_DEC)
("Adaptive Bandwidth DLLs and PLLs using Regulated Supply CMOS Buffers", section PLL Design).} -160 -244 0 0 0.4 0.4 {}
C {iopin.sym} -100 0 2 0 {name=p1 lab=VC}
C {iopin.sym} -100 100 2 0 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC1 L=2 W=90 nf=9 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -100 0 -20 0 {lab=VC}
N -100 100 260 100 {lab=VSS}
N 20 30 20 100 {lab=VSS}
N 20 -30 20 -60 {lab=VSS}
N 20 -60 260 -60 {lab=VSS}
N 260 -60 260 100 {lab=VSS}
N 20 0 20 30 {lab=VSS}
T {Operating point at the 800 MHz lock, tt, 25 C, 1.8 V (run build/me/merge-x1/op: band 3 and VINT =
1.1940 V from the vco bench run build/me/merge-x1/tree/build/vco-tt25, held; the extraction of
ebb_vco; means over 16 periods): VC = 1.1733 V mean, 2.4 mV peak to peak; MC1's gate capacitance
(cgg) 13.64 pF; with R_OP = 196.8 ohm (the vco bench run, same point) the pole 1/(2 pi R_OP C) is at
59 MHz.} 320 -80 0 0 0.25 0.25 {}
T {Size. 10 nfet_01v8 W = 90 um in 9 fingers of 10 um, L = 2 um (mult = 10): 1800 um2 of gate, C_DEC about 14 pF.
The gates are short because a MOS capacitor is a distributed RC line: with source and drain both contacted,
one finger's series resistance is R_ch L / (12 W) with R_ch = 1/(u Cox (VC - VT)), about 8 kohm a square at VC
= 1.1 V, so for a fixed gate area A it is R_ch L^2 / (12 A). The earlier 18 gates of 10 um x 10 um gave about
40 ohm by this estimate, a third of R_OP; at L = 2 um it is about 2 ohm, small against R_OP (80 to 150 ohm
over corners with the regulator before, 167 to 428 ohm with the reworked one: ebb_vreg's figures), and the
gates are still long enough that the contacts and overlaps cost little density. The characterisation's C_DEC
(VC's time constant after a current step, over R_OP) went from 11.42 pF with the long gates (CI run of the
model bench at tt) to 11.60 pF with the short ones (signoff sim of the model bench at tt, schematic): the
gates' resistance was a small part of the gap between that figure and the ac one. With R_OP = 104 ohm at the
800 MHz point (tt 25 C, extraction) the pole 1/(2 pi R_OP C_DEC) was near 100 MHz; with the reworked regulator
R_OP is 197 ohm there (vco bench, extraction, build/me/merge-x1/tree/build/vco-tt25) and the pole 59 MHz at tt
(C_DEC 13.6 pF, the operating point beside), above the 50 MHz asked, so the loop (3 to 8 MHz) still sees it as
far away; at ss, where the model bench's operating point has R_OP = 396 ohm at N = 8 (ebb_vreg's figures), the
same C_DEC puts it near 30 MHz, not re-measured here. MOS capacitance is about 4 times denser than the MIM
(1800 um2 here against about 7000 um2). The model takes the characterisation's value.} -160 160 0 0 0.25 0.25 {}
