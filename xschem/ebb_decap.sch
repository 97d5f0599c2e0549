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
("Adaptive Bandwidth DLLs and PLLs using Regulated Supply CMOS Buffers", section PLL Design).} -1400 -1400 0 0 0.4 0.4 {}
C {iopin.sym} -1300 -600 0 0 {name=p1 lab=VC}
C {iopin.sym} -1300 -560 0 0 {name=p2 lab=VSS}
T {Size. 18 nfet_01v8 W = 10 um, L = 10 um (mult = 18): C_DEC = 13.8 pF measured (ac, VC = 1.1 V, tt). With R_OP = 116.5 ohm measured at the 800 MHz point (tt 25 C, band 3, signoff sim of benches/vco.sp) the pole 1/(2 pi R_OP C_DEC) = 99 MHz, above the 50 MHz asked (at ss, 125 C R_OP = 148 ohm: 78 MHz), so the loop (3 to 8 MHz) sees it as far away; the ring ripple on VC there is about 2.3 mV peak to peak (scratch deck). MOS capacitance is about 4 times denser than the MIM (1800 um2 here against about 7000 um2). The model bench's characterisation (scripts/char.tcl: VC's time constant after a 50 uA step, over R_OP, at nine points) measures the C_DEC that the loop sees as 11.4 pF at tt, 11.5 at ss, 11.1 at ff: below the ac figure, the long gates' channel resistance showing at the nanosecond scale; the model takes the measured value.} -1300 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC1 L=10 W=10 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=VSS}
C {lab_pin.sym} 20 30 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VC}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
