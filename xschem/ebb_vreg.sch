v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebb_vreg: single-pole two-stage current-mirror regulating amplifier, unity-gain follower VINT -> VC
("Adaptive Bandwidth DLLs and PLLs using Regulated Supply CMOS Buffers", section Delay Element Design,
Figure 2; section PLL Design, equation 9).
Topology: an nfet differential pair M1 (gate VINT) and M2 (gate VC) on a tail MT. MT's current is set by
a mirror driven from VINT: MB1 (gate VINT) -> pfet diode MB2 -> MB3 -> nfet diode MB4 -> MT (x8), so the
tail follows beta (VINT - VT)^2 as the ring's current does. Diode loads M3 (side of VINT) and M4 (side of
VC). M3 is mirrored 1:1 (R_M = 1) to the output pfet MO, which sources the ring's current into VC; M4 is
mirrored 1:1 by M5 into the nfet diode M6 and by M7 (1:1) out of VC. Output current R_M (I1 - I2):
the follower's output conductance is g_mOP = R_M g_mIN, so R_OP = 1/g_mOP (equation 9) tracks the ring
and is the loop's stabilising resistor. The mirror ratio is low (1), so the internal poles (about
1 GHz) sit far above the VC pole g_mOP/C_DEC: no compensation. The tail current is about 2.3 times
the ring's at every VINT and corner measured (tt, ss and ff at -40 and 125 C).
Control range: VINT from 0.9 V to VDD - 0.45 V. Over it every device here stays saturated (margins
vds - vdsat from transient averages in the scratch sweeps), M_O included.} -1400 -1400 0 0 0.4 0.4 {}
C {iopin.sym} -1300 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1300 -520 0 0 {name=p3 lab=VINT}
C {opin.sym} -1300 -480 0 0 {name=p4 lab=VC}
T {Tail bias from VINT. MB1 nfet W = 1.7 um, L = 0.3 um (gate on VINT, saturated over the range): about 120 uA at tt, VINT = 1.1 V; MB2, MB3 pfet_01v8_lvt W = 8 um, L = 0.35 um; MB4 nfet W = 9 um (3 x 3 um), L = 0.3 um, and MT the same device x 8 (mult = 8): tail about 0.9 mA at tt, VINT = 1.1 V, 2.3 times the ring current; MT Vdsat about 0.08 to 0.15 V against 0.16 V or more of headroom at VINT = 0.9 V.} -1300 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=0.3 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=nb1}
C {lab_pin.sym} 20 30 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VINT}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MB2 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 30 2 0 {name=l5 lab=nb1}
C {lab_pin.sym} 280 -30 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=nb1}
C {lab_pin.sym} 280 0 2 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MB3 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 30 2 0 {name=l9 lab=nb2}
C {lab_pin.sym} 540 -30 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=nb1}
C {lab_pin.sym} 540 0 2 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MB4 L=0.3 W=9 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 2 0 {name=l13 lab=nb2}
C {lab_pin.sym} 800 30 2 0 {name=l14 lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=nb2}
C {lab_pin.sym} 800 0 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MT L=0.3 W=9 nf=3 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 2 0 {name=l17 lab=tail}
C {lab_pin.sym} 1060 30 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=nb2}
C {lab_pin.sym} 1060 0 2 0 {name=l20 lab=VSS}
T {Pair and loads. M1, M2 nfet W = 120 um (24 x 5 um), L = 0.3 um: wide, so that their VGS stays near VT (headroom for MT at VINT = 0.9 V) and g_mIN is high (small VINT - VC offset). M3, M4 pfet_01v8_lvt W = 160 um (40 x 4 um), L = 0.5 um: low VSG (about 0.75 V) so that M1 stays saturated at the top of the range, VINT = VDD - 0.45 V, and L = 0.5 um for the mirrors: at L = 0.35 um the copies M4 -> M5 and M3 -> MO erred by 1.4 to 1.9 times (ff, 125 C) with their unequal VSD. The lvt pfet is used because the standard pfet VT (0.75 to 0.95 V at L = 0.15) leaves M1 in triode at the top.} -1300 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=M1 L=0.3 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 2 0 {name=l21 lab=d1}
C {lab_pin.sym} 20 370 2 0 {name=l22 lab=tail}
C {lab_pin.sym} -20 340 0 0 {name=l23 lab=VINT}
C {lab_pin.sym} 20 340 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 340 0 0 {name=M2 L=0.3 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 310 2 0 {name=l25 lab=d2}
C {lab_pin.sym} 280 370 2 0 {name=l26 lab=tail}
C {lab_pin.sym} 240 340 0 0 {name=l27 lab=VC}
C {lab_pin.sym} 280 340 2 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 340 0 0 {name=M3 L=0.5 W=160 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 370 2 0 {name=l29 lab=d1}
C {lab_pin.sym} 540 310 2 0 {name=l30 lab=VDD}
C {lab_pin.sym} 500 340 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 540 340 2 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 340 0 0 {name=M4 L=0.5 W=160 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 370 2 0 {name=l33 lab=d2}
C {lab_pin.sym} 800 310 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 760 340 0 0 {name=l35 lab=d2}
C {lab_pin.sym} 800 340 2 0 {name=l36 lab=VDD}
T {Output. MO pfet_01v8_lvt W = 160 um, L = 0.5 um (= M3, R_M = 1): sources up to 1.6 mA (ff, 125 C, top of range) with VSD = VDD - VC >= 0.5 V (saturation margin 0.04 V there, 0.19 V at tt). M5 = M4 (1:1). M6, M7 nfet W = 4 um (2 x 2 um), L = 0.3 um, 1:1: small, so that the diode M6 sits near VGS = 0.8 to 1 V and M5 works at about the VSD of M4 (copy within 5%).} -1300 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 680 0 0 {name=MO L=0.5 W=160 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 710 2 0 {name=l37 lab=VC}
C {lab_pin.sym} 20 650 2 0 {name=l38 lab=VDD}
C {lab_pin.sym} -20 680 0 0 {name=l39 lab=d1}
C {lab_pin.sym} 20 680 2 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 680 0 0 {name=M5 L=0.5 W=160 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 710 2 0 {name=l41 lab=d3}
C {lab_pin.sym} 280 650 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 240 680 0 0 {name=l43 lab=d2}
C {lab_pin.sym} 280 680 2 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 680 0 0 {name=M6 L=0.3 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 650 2 0 {name=l45 lab=d3}
C {lab_pin.sym} 540 710 2 0 {name=l46 lab=VSS}
C {lab_pin.sym} 500 680 0 0 {name=l47 lab=d3}
C {lab_pin.sym} 540 680 2 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 680 0 0 {name=M7 L=0.3 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 650 2 0 {name=l49 lab=VC}
C {lab_pin.sym} 800 710 2 0 {name=l50 lab=VSS}
C {lab_pin.sym} 760 680 0 0 {name=l51 lab=d3}
C {lab_pin.sym} 800 680 2 0 {name=l52 lab=VSS}
