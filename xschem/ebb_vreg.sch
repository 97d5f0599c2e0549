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
vds - vdsat from transient averages in the scratch sweeps), M_O included.} -160 -1120 0 0 0.4 0.4 {}
T {Operating point at the 800 MHz lock, tt, 25 C, 1.8 V (run build/me/op-tt-a: band 3 and VINT = 1.2266
V from the vco bench run build/me/vco-tt25, held; the extraction of ebb_vco; means over 16 periods):
VINT = 1.2266 V, VC = 1.1634 V (VINT - VC = 63.2 mV), R_OP = 104.2 ohm (the vco bench run), ring and
regulator 3.04 mA from VDD. Each device: current, gm/Id, V_DS - V_DSAT.} -160 -540 0 0 0.25 0.25 {}
C {iopin.sym} -120 -400 2 0 {name=p1 lab=VDD}
C {iopin.sym} -120 400 2 0 {name=p2 lab=VSS}
C {ipin.sym} -120 300 0 0 {name=p3 lab=VINT}
C {opin.sym} 1520 0 0 0 {name=p4 lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MB1 L=0.3 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MB2 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MB3 L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MB4 L=0.3 W=9 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 830 240 0 0 {name=MT L=0.3 W=9 nf=3 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M1 L=0.3 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 1 {name=M2 L=0.3 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=M3 L=0.5 W=160 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 1 {name=M4 L=0.5 W=160 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 1 {name=MO L=0.5 W=160 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M5 L=0.5 W=160 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 300 0 1 {name=M6 L=0.3 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M7 L=0.3 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -120 -400 1120 -400 {lab=VDD}
N -120 400 1420 400 {lab=VSS}
N -120 300 -20 300 {lab=VINT}
N 20 -400 20 -330 {lab=VDD}
N 20 -270 20 270 {lab=nb1}
N 20 330 20 400 {lab=VSS}
N -20 -300 -20 -240 {lab=nb1}
N -20 -240 20 -240 {lab=nb1}
N 20 -240 280 -240 {lab=nb1}
N 280 -240 280 -300 {lab=nb1}
N 320 -400 320 -330 {lab=VDD}
N 320 -270 320 270 {lab=nb2}
N 320 330 320 400 {lab=VSS}
N 280 300 280 240 {lab=nb2}
N 280 240 320 240 {lab=nb2}
N 320 240 810 240 {lab=nb2}
N 850 270 850 400 {lab=VSS}
N 850 100 850 210 {lab=tail}
N 720 30 720 100 {lab=tail}
N 720 100 850 100 {lab=tail}
N 850 100 980 100 {lab=tail}
N 980 100 980 30 {lab=tail}
N 680 0 640 0 {lab=VINT}
N 1020 0 1060 0 {lab=VC}
N 720 -400 720 -330 {lab=VDD}
N 720 -270 720 -30 {lab=d1}
N 580 -400 580 -330 {lab=VDD}
N 580 -270 580 -200 {lab=VC}
N 620 -300 650 -300 {lab=d1}
N 650 -300 680 -300 {lab=d1}
N 650 -300 650 -240 {lab=d1}
N 650 -240 720 -240 {lab=d1}
N 980 -400 980 -330 {lab=VDD}
N 980 -270 980 -30 {lab=d2}
N 1120 -400 1120 -330 {lab=VDD}
N 1020 -300 1050 -300 {lab=d2}
N 1050 -300 1080 -300 {lab=d2}
N 1050 -300 1050 -240 {lab=d2}
N 1050 -240 980 -240 {lab=d2}
N 1120 -270 1120 270 {lab=d3}
N 1120 330 1120 400 {lab=VSS}
N 1160 300 1160 240 {lab=d3}
N 1160 240 1120 240 {lab=d3}
N 1160 300 1380 300 {lab=d3}
N 1420 330 1420 400 {lab=VSS}
N 1420 270 1420 0 {lab=VC}
N 1420 0 1520 0 {lab=VC}
C {lab_pin.sym} 640 0 0 0 {name=l1 lab=VINT}
C {lab_pin.sym} 1060 0 2 0 {name=l2 lab=VC}
C {lab_pin.sym} 580 -200 0 0 {name=l3 lab=VC}
C {lab_wire.sym} 20 -120 1 0 {name=l4 lab=nb1}
C {lab_wire.sym} 320 -120 1 0 {name=l5 lab=nb2}
C {lab_wire.sym} 800 100 0 0 {name=l6 lab=tail}
C {lab_wire.sym} 720 -120 1 0 {name=l7 lab=d1}
C {lab_wire.sym} 980 -120 1 0 {name=l8 lab=d2}
C {lab_wire.sym} 1120 -120 1 0 {name=l9 lab=d3}
N 20 -300 20 -330 {lab=VDD}
N 320 -300 320 -330 {lab=VDD}
N 720 -300 720 -330 {lab=VDD}
N 580 -300 580 -330 {lab=VDD}
N 980 -300 980 -330 {lab=VDD}
N 1120 -300 1120 -330 {lab=VDD}
N 20 300 20 330 {lab=VSS}
N 320 300 320 330 {lab=VSS}
N 850 240 850 270 {lab=VSS}
C {lab_pin.sym} 720 0 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=VSS}
N 1120 300 1120 330 {lab=VSS}
N 1420 300 1420 330 {lab=VSS}
T {Tail bias from VINT. MB1 nfet W = 1.7 um, L = 0.3 um (gate
on VINT, saturated over the range): about 120 uA at tt, VINT
= 1.1 V; MB2, MB3 pfet_01v8_lvt W = 8 um, L = 0.35 um; MB4
nfet W = 9 um (3 x 3 um), L = 0.3 um, and MT the same device
x 8 (mult = 8): tail about 0.9 mA at tt, VINT = 1.1 V, 2.3
times the ring current; MT Vdsat about 0.08 to 0.15 V
against 0.16 V or more of headroom at VINT = 0.9 V.} -160 470 0 0 0.25 0.25 {}
T {Operating point (above):
  MB1 180 uA, gm/Id 2.9 /V, V_DS - V_DSAT 0.61 V
  MB2 180 uA, gm/Id 3.7 /V, V_DS - V_DSAT 0.41 V
  MB3 185 uA, gm/Id 3.7 /V, V_DS - V_DSAT 0.49 V
  MB4 185 uA, gm/Id 8.3 /V, V_DS - V_DSAT 0.69 V
  MT 1.35 mA, gm/Id 8.4 /V, V_DS - V_DSAT 0.20 V} -160 620 0 0 0.25 0.25 {}
T {Pair and loads. M1, M2 nfet W = 120 um (24 x 5 um), L = 0.3
um: wide, so that their VGS stays near VT (headroom for MT
at VINT = 0.9 V) and g_mIN is high (small VINT - VC offset).
M3, M4 pfet_01v8_lvt W = 160 um (40 x 4 um), L = 0.5 um: low
VSG (about 0.75 V) so that M1 stays saturated at the top of
the range, VINT = VDD - 0.45 V, and L = 0.5 um for the
mirrors: at L = 0.35 um the copies M4 -> M5 and M3 -> MO
erred by 1.4 to 1.9 times (ff, 125 C) with their unequal
VSD. The lvt pfet is used because the standard pfet VT (0.75
to 0.95 V at L = 0.15) leaves M1 in triode at the top.} 460 470 0 0 0.25 0.25 {}
T {Operating point (above):
  M1 967 uA, gm/Id 13.1 /V, V_DS - V_DSAT 0.57 V
  M2 382 uA, gm/Id 17.5 /V, V_DS - V_DSAT 0.73 V
  M3 967 uA, gm/Id 5.8 /V, V_DS - V_DSAT 0.43 V
  M4 382 uA, gm/Id 8.3 /V, V_DS - V_DSAT 0.40 V} 460 740 0 0 0.25 0.25 {}
T {Output. MO pfet_01v8_lvt W = 160 um, L = 0.5 um (= M3, R_M =
1): sources up to 1.6 mA (ff, 125 C, top of range) with VSD
= VDD - VC >= 0.5 V (saturation margin 0.04 V there, 0.19 V
at tt). M5 = M4 (1:1). M6, M7 nfet W = 4 um (2 x 2 um), L =
0.3 um, 1:1: small, so that the diode M6 sits near VGS = 0.8
to 1 V and M5 works at about the VSD of M4 (copy within 5%).} 1080 470 0 0 0.25 0.25 {}
T {Operating point (above):
  MO 941 uA, gm/Id 5.8 /V, V_DS - V_DSAT 0.34 V
  M5 384 uA, gm/Id 8.3 /V, V_DS - V_DSAT 0.42 V
  M6 384 uA, gm/Id 3.1 /V, V_DS - V_DSAT 0.86 V
  M7 383 uA, gm/Id 3.1 /V, V_DS - V_DSAT 0.84 V} 1080 630 0 0 0.25 0.25 {}
