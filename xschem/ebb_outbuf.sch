v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebb_outbuf: ring swing (0 to VC) to a full-swing CMOS clock, after "Adaptive Bandwidth DLLs and PLLs using
Regulated Supply CMOS Buffers", PLL Design: a simple two-stage current-mirror based amplifier.
Ports: VDD VSS INP INN NB OUT. INP = ring node P1, INN = ring node P2 (120 degrees apart). OUT is high while INP > INN.
Stage 1: a rail-to-rail comparator of INP with INN. Two current-mirror (five-transistor) amplifiers share one output o1:
an NMOS pair (M5, M6, tail M1) with a PMOS mirror load (M7, M8), and a PMOS pair (M9, M10, tail M4) with an NMOS
mirror load (M11, M12). o1 is high while INN > INP. Both pairs are needed: in the ring the two nodes cross near the
rails, once high (one node near VC, the other falling through it: VC - 0.03 V with the project ring, VC - 0.15 V with the
brief's scratch ring) and once low (0.18 to 0.28 V, and 0.05 to 0.14 V, likewise).
The NMOS pair resolves the high crossing and is off at the low one; the PMOS pair resolves the low crossing.
Stage 2: three inverters o1 -> o2 -> o3 -> OUT restore full swing and drive about 25 fF with edges under 100 ps.
Bias: NB is the gate voltage at which an nfet_01v8 W=2 L=1 sinks 20 uA (from ebb_bias). M1 = 4 such units (80 uA);
M2 = 1 unit (20 uA) into the PMOS diode M3, mirrored 1:4 by M4 (80 uA). NB -> tails: 1:4 and 1:4 (1:1:4 via M3/M4).
Input load on each of P1, P2: one nfet W=2 L=0.15 and one pfet W=1 L=0.15 gate: Cgg 1.75 fF (node low) to 2.36 fF (node high),
tt op; about 3.2 fF effective in a running ring (tt, ring frequency against known capacitors, Miller included).
Supply at 800 MHz into 10 fF + clkbuf_16: 164 to 188 uA, 0.28 to 0.36 mW over tt, ss, ff (tails 2 x 80 uA, reference 20 uA).
Mismatch (tt_mm, 12 samples, ring-like pulse inputs at 800 MHz): duty sigma 0.95 %, range 49.5 to 52.3 %.} -600 -1120 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 2 0 {name=p1 lab=VDD}
C {iopin.sym} -600 400 2 0 {name=p2 lab=VSS}
C {ipin.sym} 500 0 2 0 {name=p3 lab=INP}
C {ipin.sym} -160 0 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 330 3 0 {name=p5 lab=NB}
C {opin.sym} 2460 0 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 180 250 0 0 {name=M1 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 250 0 1 {name=M2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -440 -250 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 -250 0 0 {name=M4 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 1 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -40 0 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 1 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 1 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 250 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 250 0 1 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=M14 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -150 0 0 {name=M15 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=M16 L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -150 0 0 {name=M17 L=0.15 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 150 0 0 {name=M18 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1540 30 0 0 {name=Cwire_o1 value=1f m=1}
C {capa.sym} 1750 30 0 0 {name=Cwire_o2 value=1f m=1}
C {capa.sym} 2050 30 0 0 {name=Cwire_o3 value=1f m=1}
C {capa.sym} 2350 30 0 0 {name=Cwire_OUT value=2f m=1}
C {capa.sym} 300 130 0 0 {name=Cwire_tn value=1f m=1}
C {capa.sym} 1100 -130 2 0 {name=Cwire_tp value=1f m=1}
C {capa.sym} -120 -95 0 0 {name=Cwire_dn value=1f m=1}
C {capa.sym} 1280 155 0 0 {name=Cwire_dp value=1f m=1}
N -600 -400 2220 -400 {lab=VDD}
N -600 400 2350 400 {lab=VSS}
N -420 -400 -420 -280 {lab=VDD}
N -420 -250 -420 -280 {lab=VDD}
N -420 -220 -420 220 {lab=pb}
N -460 -250 -460 -190 {lab=pb}
N -460 -190 -420 -190 {lab=pb}
N -420 250 -420 280 {lab=VSS}
N -420 280 -420 400 {lab=VSS}
N -380 250 -200 250 {lab=NB}
N -200 250 160 250 {lab=NB}
N -200 250 -200 330 {lab=NB}
N -20 -400 -20 -280 {lab=VDD}
N -20 -250 -20 -280 {lab=VDD}
N 420 -400 420 -280 {lab=VDD}
N 420 -250 420 -280 {lab=VDD}
N 20 -250 200 -250 {lab=dn}
N 200 -250 380 -250 {lab=dn}
N 20 -250 20 -190 {lab=dn}
N 20 -190 -20 -190 {lab=dn}
N -20 -220 -20 -125 {lab=dn}
N -20 -125 -20 -30 {lab=dn}
N -20 -125 -120 -125 {lab=dn}
N 420 -220 420 -125 {lab=o1}
N 420 -125 420 -30 {lab=o1}
N -160 0 -60 0 {lab=INN}
N 460 0 500 0 {lab=INP}
N -20 30 -20 100 {lab=tn}
N -20 100 200 100 {lab=tn}
N 200 100 300 100 {lab=tn}
N 300 100 420 100 {lab=tn}
N 420 100 420 30 {lab=tn}
N 200 100 200 220 {lab=tn}
N 200 250 200 280 {lab=VSS}
N 200 280 200 400 {lab=VSS}
N 420 -125 620 -125 {lab=o1}
N 620 -125 620 125 {lab=o1}
N 620 125 820 125 {lab=o1}
N 1000 -400 1000 -280 {lab=VDD}
N 1000 -250 1000 -280 {lab=VDD}
N 1000 -220 1000 -100 {lab=tp}
N 820 -30 820 -100 {lab=tp}
N 820 -100 1000 -100 {lab=tp}
N 1000 -100 1100 -100 {lab=tp}
N 1100 -100 1180 -100 {lab=tp}
N 1180 -100 1180 -30 {lab=tp}
N 900 -250 960 -250 {lab=pb}
N 740 0 780 0 {lab=INP}
N 1220 0 1280 0 {lab=INN}
N 820 30 820 125 {lab=o1}
N 820 125 820 220 {lab=o1}
N 1180 30 1180 125 {lab=dp}
N 1180 125 1180 220 {lab=dp}
N 1180 125 1280 125 {lab=dp}
N 860 250 1000 250 {lab=dp}
N 1000 250 1140 250 {lab=dp}
N 1140 250 1140 190 {lab=dp}
N 1140 190 1180 190 {lab=dp}
N 820 250 820 280 {lab=VSS}
N 820 280 820 400 {lab=VSS}
N 1180 250 1180 280 {lab=VSS}
N 1180 280 1180 400 {lab=VSS}
N 1620 -400 1620 -180 {lab=VDD}
N 1620 -150 1620 -180 {lab=VDD}
N 1620 150 1620 180 {lab=VSS}
N 1620 180 1620 400 {lab=VSS}
N 1620 -120 1620 0 {lab=o2}
N 1620 0 1620 120 {lab=o2}
N 1580 -150 1580 0 {lab=o1}
N 1580 0 1580 150 {lab=o1}
N 1920 -400 1920 -180 {lab=VDD}
N 1920 -150 1920 -180 {lab=VDD}
N 1920 150 1920 180 {lab=VSS}
N 1920 180 1920 400 {lab=VSS}
N 1920 -120 1920 0 {lab=o3}
N 1920 0 1920 120 {lab=o3}
N 1880 -150 1880 0 {lab=o2}
N 1880 0 1880 150 {lab=o2}
N 2220 -400 2220 -180 {lab=VDD}
N 2220 -150 2220 -180 {lab=VDD}
N 2220 150 2220 180 {lab=VSS}
N 2220 180 2220 400 {lab=VSS}
N 2220 -120 2220 0 {lab=OUT}
N 2220 0 2220 120 {lab=OUT}
N 2180 -150 2180 0 {lab=o3}
N 2180 0 2180 150 {lab=o3}
N 1520 0 1540 0 {lab=o1}
N 1540 0 1580 0 {lab=o1}
N 1620 0 1750 0 {lab=o2}
N 1750 0 1880 0 {lab=o2}
N 1920 0 2050 0 {lab=o3}
N 2050 0 2180 0 {lab=o3}
N 2220 0 2350 0 {lab=OUT}
N 2350 0 2460 0 {lab=OUT}
N 1540 60 1540 400 {lab=VSS}
N 1750 60 1750 400 {lab=VSS}
N 2050 60 2050 400 {lab=VSS}
N 2350 60 2350 400 {lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l1 lab=o1}
C {lab_pin.sym} 740 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 1280 0 2 0 {name=l3 lab=INN}
C {lab_pin.sym} 900 -250 0 0 {name=l4 lab=pb}
C {lab_pin.sym} -20 0 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 820 0 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 300 160 2 0 {name=l9 lab=VSS}
C {lab_pin.sym} 1100 -160 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} -120 -65 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1280 185 2 0 {name=l12 lab=VSS}
C {lab_wire.sym} -420 0 1 0 {name=l13 lab=pb}
C {lab_wire.sym} -20 -80 1 0 {name=l14 lab=dn}
C {lab_wire.sym} 1180 80 1 0 {name=l15 lab=dp}
C {lab_wire.sym} 110 100 0 0 {name=l16 lab=tn}
C {lab_wire.sym} 910 -100 0 0 {name=l17 lab=tp}
C {lab_wire.sym} 520 -125 0 0 {name=l18 lab=o1}
C {lab_wire.sym} 1690 0 0 0 {name=l90 lab=o2}
C {lab_wire.sym} 1990 0 0 0 {name=l91 lab=o3}
T {Bias mirrors (L = 1 um like the bias cell's unit, for
matching and output resistance): M1 = 4 x (W=2 L=1) on NB,
80 uA, the NMOS-pair tail; M2 = 1 x (W=2 L=1) on NB, 20 uA
into the PMOS diode M3 (W=4 L=1), mirrored by M4 = 4 x (W=4
L=1), 80 uA, the PMOS-pair tail. 80 uA per pair slews o1
(about 8 fF) at about 10 V/ns.} -600 470 0 0 0.25 0.25 {}
T {Stage 1: input pairs at minimum length keep each ring node's load near 2.5
fF. PMOS pair M9, M10 W=1. NMOS pair M5, M6 W=2: with the project ring at
800 MHz VC is only about 0.9 V at ff -40 C, the high crossing is near 0.89
V and the NMOS tail node sits at 0.05 V (tail in triode); W=2 lowers the
pair's Vgs and cut the edge skew there from 54 to 37 ps (W=3 gave 30 ps for
more load). Mirror loads M7, M8 pfet W=2 L=0.15 (80 uA with about 0.3 V of
overdrive) and M11, M12 nfet W=1 L=0.15; short mirrors keep the mirror pole
well above the clock (L=0.3 mirrors cut the mismatch duty sigma from 1.3 to
0.9 % but added 50 ps to both edges and more skew). The diodes sit on the
INN side so that both pairs push o1 the same way.} 160 470 0 0 0.25 0.25 {}
T {Stage 2: inverter M13/M14 (1/0.65) keeps the o1 load small;
its nfet evens the two edges (1/0.5 made the falling OUT 17
to 28 ps late). The balance left depends on where the ring
crosses: falling OUT 10 to 20 ps late with the brief's
scratch ring, rising OUT 9 to 36 ps late with the project
ring (0.8 to 3 % of duty at 800 MHz). M15/M16 (2.5/1.25)
fans out about 3; the output inverter M17/M18 (4 x 2 um
pfet, 4 x 1 um nfet) drives 10 fF + a clkbuf_16 input + wire
with 33 to 66 ps edges (10 to 90 %) at the corners.} 1100 470 0 0 0.25 0.25 {}
T {Estimated wire loads (met1, 0.1 fF/um with neighbours):
local nets o1, o2, o3, tn, tp, dn, dp under 10 um, 1 fF
each; OUT within the cell about 20 um, 2 fF (the route to
the divider and the clock tree belongs to the level above).} 1750 470 0 0 0.25 0.25 {}
T {Operating point at the 800 MHz lock, tt, 25 C, 1.8 V (run build/me/op-tt-a: band 3 and VINT = 1.2266
V from the vco bench run build/me/vco-tt25, held; this cell on its schematic, the regulated ring on
the extraction of ebb_vco; means over 16 periods); INP = P1, INN = P2, OUT loaded by the divider and
the clock tree's root buffer as in the bench): bias, current, gm/Id, V_DS - V_DSAT:
  M2 16.1 uA, gm/Id 7.3 /V, V_DS - V_DSAT 0.24 V; M3 15.9 uA, gm/Id 5.7 /V, V_DS - V_DSAT 1.02 V
Tails (current mean / peak, V_DS - V_DSAT mean / least): M1 36.2 uA / 67.9 uA, -0.09 / -0.23 V; M4
38.5 uA / 74.5 uA, -0.16 / -0.28 V. The pairs, mirror loads and inverters switch each cycle, current
mean / peak: M5 8.95 uA / 64.5 uA, M6 27 uA / 83.3 uA, M7 26.9 uA / 77 uA, M8 9.46 uA / 41.1 uA, M9
11.7 uA / 63.6 uA, M10 28.5 uA / 73.9 uA, M11 28.5 uA / 73.3 uA, M12 10.2 uA / 33.6 uA, M13 11 uA /
106 uA, M14 10.9 uA / 158 uA, M15 29.1 uA / 350 uA, M16 29 uA / 407 uA, M17 35.7 uA / 824 uA, M18
36.6 uA / 880 uA.} -600 690 0 0 0.25 0.25 {}
