v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebb_outbuf: ring swing (0 to VC) to a full-swing CMOS clock, after "Adaptive Bandwidth DLLs and PLLs using
Regulated Supply CMOS Buffers", PLL Design: a simple two-stage current-mirror based amplifier, whose inner stages run on a
local supply vq that a fast step of VDD does not reach (block "Supply" below).
Ports: VDD VSS INP INN NB OUT. INP = ring node P1, INN = ring node P2 (120 degrees apart). OUT is high while INP > INN.
Stage 1: a rail-to-rail comparator of INP with INN. Two current-mirror (five-transistor) amplifiers share one output o1:
an NMOS pair (M5, M6, tail M1) with a PMOS mirror load (M7, M8) on VDD, and a PMOS pair (M9, M10, tail M4 from vq) with an
NMOS mirror load (M11, M12). o1 is high while INN > INP. Both pairs are needed: in the ring the two nodes cross near the
rails, once high (one node near VC, the other falling through it: VC - 0.03 V with the project ring, VC - 0.15 V with the
first scratch ring of kit fets) and once low (0.18 to 0.28 V, and 0.05 to 0.14 V, likewise).
The NMOS pair resolves the high crossing and is off at the low one; the PMOS pair resolves the low crossing (from vq it is off
at the high one: its tail node cannot rise above vq, 1.38 to 1.58 V).
Stage 2: three inverters o1 -> o2 -> o3 -> OUT. The first two on vq, the output inverter on VDD (full swing at CLK_OUT for the
divider and the clock tree's root buffer; its pfet's gate swings 0 to vq, off by VDD - vq = 0.24 to 0.33 V).
Why vq: with every stage on VDD the buffer's delay (INP = INN to CLK_OUT rising, 282 / 342 / 238 ps at tt / ss 125 C / ff -40 C)
fell by 20.0 / 22.4 / 16.2 ps for a 5% step of VDD, within the step's 1 ns ramp (o1 swings rail to rail, the inverters' drive and
thresholds follow VDD, and NB moves by 3.7 mV: ebb_bias's own rejection at tt). Now +0.4 / -1.7 / +1.3 ps (-3.1 ps at ss -40 C),
the delay 338 / 392 / 296 ps (481 ps at ss -40 C): scratch runs W9_* against b0_* in build/me/scr (the extracted ring on a supply of its own at
about 865 MHz, this cell, ebb_bias and the divider on a supply stepped by 5% in 1 ns, CLK_OUT into the divider and a clkbuf_16 on
the bench supply). What is left cancels: o1 still rises to VDD (M8) and falls from it at the pairs' currents to the first
inverter's threshold, which vq sets (+8.6 ps at o1's mid-swing at tt for the step, +6.0 ps at o3), and the output inverter's
pull-up on VDD speeds CLK_OUT's rising edge (-5.6 ps). With M7/M8 on vq too (scratch A6) stage 1 moved by +1 ps only, but the output's -8 ps stood alone and the duty
went to 56%; M3/M4 on VDD (scratch A3a) left the PMOS pair's tail in triode at the high crossing, following VDD: -11.9 ps.
Bias: NB is the gate voltage at which an nfet_01v8 W=2 L=1 sinks 20 uA (from ebb_bias); the tails take it through RN onto MCN
(nbf, about 90 ns, so that NB's 3.7 mV with the step reaches them over some 70 periods). M1 = 4 such units (80 uA);
M2 = 1 unit (20 uA) into the PMOS diode M3, mirrored 1:4 by M4 (80 uA). NB -> tails: 1:4 and 1:4 (1:1:4 via M3/M4).
Input load on each of P1, P2: one nfet W=2 L=0.15 and one pfet W=1 L=0.15 gate, as before: Cgg 1.75 fF (node low) to 2.36 fF
(node high), tt op; about 3.2 fF effective in a running ring (tt, ring frequency against known capacitors, Miller included).
Supply current at 800 MHz into the divider + clkbuf_16: 152 / 144 / 160 uA, 0.27 / 0.25 / 0.30 mW at tt / ss 125 C / ff -40 C
(scratch W9_*; 174 / 160 / 192 uA, 0.31 / 0.27 / 0.36 mW with every stage on VDD, P_buf0_*): the PMOS pair's tail on vq is
off at the high crossing, and the inner inverters swing to vq.
Mismatch (the duty bench's 20 fixed-seed samples at tt 25 C, the extracted ring, build/me/duty2-tt): duty 47.90 to 52.88 %, mean
50.82 %, sigma 1.18 % (47.57 to 52.15 %, sigma 1.09 % with every stage on VDD, the CI run of e207fd3).} -600 -1233 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 2 0 {name=p1 lab=VDD}
C {iopin.sym} -600 460 2 0 {name=p2 lab=VSS}
C {ipin.sym} 500 0 2 0 {name=p3 lab=INP}
C {ipin.sym} -160 0 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 400 3 0 {name=p5 lab=NB}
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=M14 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -150 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
N -600 -400 2820 -400 {lab=VDD}
N -600 460 2920 460 {lab=VSS}
N -420 -250 -420 -280 {lab=vq}
N -420 -220 -420 220 {lab=pb}
N -460 -250 -460 -190 {lab=pb}
N -460 -190 -420 -190 {lab=pb}
N -420 250 -420 280 {lab=VSS}
N -420 280 -420 460 {lab=VSS}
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
N 200 280 200 460 {lab=VSS}
N 420 -125 620 -125 {lab=o1}
N 620 -125 620 125 {lab=o1}
N 620 125 820 125 {lab=o1}
N 1000 -250 1000 -280 {lab=vq}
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
N 820 280 820 460 {lab=VSS}
N 1180 250 1180 280 {lab=VSS}
N 1180 280 1180 460 {lab=VSS}
N 1620 -150 1620 -180 {lab=vq}
N 1620 150 1620 180 {lab=VSS}
N 1620 180 1620 460 {lab=VSS}
N 1620 -120 1620 0 {lab=o2}
N 1620 0 1620 120 {lab=o2}
N 1580 -150 1580 0 {lab=o1}
N 1580 0 1580 150 {lab=o1}
N 1920 -150 1920 -180 {lab=vq}
N 1920 150 1920 180 {lab=VSS}
N 1920 180 1920 460 {lab=VSS}
N 1920 -120 1920 0 {lab=o3}
N 1920 0 1920 120 {lab=o3}
N 1880 -150 1880 0 {lab=o2}
N 1880 0 1880 150 {lab=o2}
N 2220 -400 2220 -180 {lab=VDD}
N 2220 -150 2220 -180 {lab=VDD}
N 2220 150 2220 180 {lab=VSS}
N 2220 180 2220 460 {lab=VSS}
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
N 1540 60 1540 460 {lab=VSS}
N 1750 60 1750 460 {lab=VSS}
N 2050 60 2050 460 {lab=VSS}
N 2350 60 2350 460 {lab=VSS}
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
matching and output resistance): M1 = 4 x (W=2 L=1) on nbf,
80 uA, the NMOS-pair tail; M2 = 1 x (W=2 L=1) on nbf, 20 uA
into the PMOS diode M3 (W=4 L=1, on vq), mirrored by M4 = 4
x (W=4 L=1, on vq), 80 uA, the PMOS-pair tail. 80 uA per
pair slews o1 (about 8 fF) at about 10 V/ns.} -600 530 0 0 0.25 0.25 {}
T {Stage 1: input pairs at minimum length keep each ring node's load near 2.5
fF. PMOS pair M9, M10 W=1. NMOS pair M5, M6 W=2: with the project ring at
800 MHz VC is only about 0.9 V at ff -40 C, the high crossing is near 0.89
V and the NMOS tail node sits at 0.05 V (tail in triode); W=2 lowers the
pair's Vgs and cut the edge skew there from 54 to 37 ps (W=3 gave 30 ps for
more load). Mirror loads M7, M8 pfet W=2 L=0.15 (80 uA with about 0.3 V of
overdrive) and M11, M12 nfet W=1 L=0.15; short mirrors keep the mirror pole
well above the clock (L=0.3 mirrors cut the mismatch duty sigma from 1.3 to
0.9 % but added 50 ps to both edges and more skew). The diodes sit on the
INN side so that both pairs push o1 the same way.} 160 530 0 0 0.25 0.25 {}
T {Stage 2: inverter M13/M14 (1.5/0.8, on vq) keeps the o1 load
small; its nfet evens the two edges (on VDD, 1/0.5 made the
falling OUT 17 to 28 ps late; 1/0.65 was the old size).
M15/M16 (3/1.5, on vq) fans out about 3; the output inverter
M17/M18 (4 x 2 um pfet, 4 x 1 um nfet, on VDD) drives 10 fF
+ a clkbuf_16 input + wire with 33 to 66 ps edges (10 to 90
%) at the corners. Scratch (build/me/scr): with 1/0.65 and
2.5/1.25 on vq the delay was 384 / 456 ps at tt / ss 125 C
(A7); 1.5/1.0 and 3/1.5 (W8) 398 ps at ss 125 C and duty
49.1 %; 1.5/0.8 (W9, kept) 392 ps and 50.5 %; 2/0.65 with
3/1.5 (W6) 374 ps but 54 %.} 1100 530 0 0 0.25 0.25 {}
T {Estimated wire loads (met1, 0.1 fF/um with neighbours):
local nets o1, o2, o3, tn, tp, dn, dp, g, nbf under 10 um, 1
fF each; vq about 20 um (the follower to the four pfets it
feeds), 2 fF; OUT within the cell about 20 um, 2 fF (the
route to the divider and the clock tree belongs to the level
above).} 1750 530 0 0 0.25 0.25 {}
N -420 -280 -420 -330 {lab=vq}
C {lab_pin.sym} -420 -330 2 0 {name=l200 lab=vq}
N 1000 -280 1000 -330 {lab=vq}
C {lab_pin.sym} 1000 -330 2 0 {name=l201 lab=vq}
N 1620 -180 1620 -230 {lab=vq}
C {lab_pin.sym} 1620 -230 2 0 {name=l202 lab=vq}
N 1920 -180 1920 -230 {lab=vq}
C {lab_pin.sym} 1920 -230 2 0 {name=l203 lab=vq}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -200 330 2 0 {name=RN L=14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -100 330 0 0 {name=MCN L=10 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 250 -200 250 {lab=nbf}
N -200 250 -120 250 {lab=nbf}
N -120 250 160 250 {lab=nbf}
N -200 250 -200 300 {lab=nbf}
N -200 360 -200 400 {lab=NB}
C {lab_pin.sym} -180 330 2 0 {name=l204 lab=VSS}
N -120 250 -120 330 {lab=nbf}
N -80 300 -80 360 {lab=VSS}
N -80 360 -80 460 {lab=VSS}
C {capa.sym} 40 280 0 0 {name=Cwire_nbf value=1f m=1}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -250 0 0 {name=MSU L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2600 -250 0 0 {name=RF L=136 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2800 -160 0 0 {name=MF L=0.9 W=10 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 40 0 0 {name=MCG L=10 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 100 0 0 {name=MCQ L=5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 2500 -130 0 0 {name=Cwire_g value=1f m=1}
C {capa.sym} 2960 30 0 0 {name=Cwire_vq value=2f m=1}
N 2440 -400 2440 -280 {lab=VDD}
N 2440 -250 2440 -280 {lab=VDD}
N 2600 -400 2600 -280 {lab=VDD}
N 2820 -400 2820 -190 {lab=VDD}
N 2400 -250 2400 -160 {lab=g}
N 2400 -160 2440 -160 {lab=g}
N 2440 -220 2440 -160 {lab=g}
N 2440 -160 2500 -160 {lab=g}
N 2500 -160 2600 -160 {lab=g}
N 2600 -160 2780 -160 {lab=g}
N 2600 -220 2600 -160 {lab=g}
N 2600 -160 2600 40 {lab=g}
N 2640 10 2640 70 {lab=VSS}
N 2640 70 2640 460 {lab=VSS}
N 2820 -130 2820 0 {lab=vq}
N 2820 0 2820 100 {lab=vq}
N 2820 100 2880 100 {lab=vq}
N 2820 0 2960 0 {lab=vq}
N 2920 70 2920 130 {lab=VSS}
N 2920 130 2920 460 {lab=VSS}
C {lab_pin.sym} 2580 -250 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 2820 -160 2 0 {name=l206 lab=VSS}
C {lab_pin.sym} 2500 -100 2 0 {name=l207 lab=VSS}
C {lab_pin.sym} 2960 60 2 0 {name=l208 lab=VSS}
C {lab_pin.sym} 40 310 2 0 {name=l209 lab=VSS}
C {lab_wire.sym} 2700 -160 0 0 {name=l210 lab=g}
C {lab_wire.sym} 2820 -60 1 0 {name=l211 lab=vq}
C {lab_wire.sym} 0 250 0 0 {name=l212 lab=nbf}
T {Supply vq: MF, nfet_03v3_nvt (the kit's native nfet; the one
3.3 V device of the IP: thick gate oxide, drawn as such),
W=10 L=0.9 m=10, drain VDD, gate g, source vq, body VSS.
Native for headroom: at 50 uA its gate-source drop is 0.3 to
0.5 V where an nfet_01v8_lvt's is about 0.9 V with the body
effect at a source near 1.4 V (DC scratch dc*.sp). L=0.9,
the longest of its model's bins (0.5 to 0.9 um), for drain
rejection: a 90 mV step of its drain moved its source by 4.4
to 6 mV at L=0.9 and 50 uA, 13 to 36 mV at L=0.5 (tt and ss,
-40 and 125 C). m=10 (m=2 first: 1.33 to 1.51 V and 30 to
110 ps more delay, scratch A7_*): vq = 1.52 V at tt (1.38 V
ss -40 C to 1.58 V ff -40 C) and rose by 10 mV in the 3 to
15 ns after the step at tt (scratch W9t: of it 5 mV on g,
mostly MF's gate-drain capacitance against MCG); about 30 mV
pk-pk of ripple at 800 MHz on MCQ (nfet W=5 L=5 m=2, about
0.4 pF). g: RF res_xhigh_po_0p35 L=136 (about 1.0 Mohm) from
VDD onto MCG (nfet W=5 L=10 m=2, about 0.85 pF): tau about
0.9 us, so vq follows a step of VDD over microseconds (in
the supply bench the P1-to-CLK_OUT delay drifts by 4 to 8 ps
over the 250 ns after the step: a few hundredths of a
picosecond a period). g sits about 15 mV under VDD at tt
(leakage through RF). MSU (pfet W=0.42 L=1, a diode from VDD
to g) charges g to VDD less a threshold while the supply
ramps up from 0 V (scratch su.sp, a 1 us ramp with every node
at 0 V: g 0.93 / 0.86 / 1.06 V at the ramp's end at tt / ss
-40 C / ff 125 C, vq 1.33 / 1.20 / 1.50 V 1 us later and 1.51 /
1.38 / 1.64 V 3 us later); after that VDD - g is at most the step's
90 mV and MSU is off. RN res_xhigh_po_0p35 L=14 (about 100
kohm) and MCN (nfet W=5 L=10 m=2, about 0.85 pF): nbf, the
tails' bias, about 90 ns; no DC current flows in RN or RF.} 2400 530 0 0 0.25 0.25 {}
T {Operating point at the 800 MHz lock, tt, 25 C, 1.8 V (run build/me/merge-x1/op: band 3 and VINT =
1.1940 V from the vco bench run build/me/merge-x1/tree/build/vco-tt25, held; this cell on its
schematic, the regulated ring on the extraction of ebb_vco; means over 16 periods); INP = P1, INN =
P2, OUT loaded by the divider and the clock tree's root buffer as in the bench): bias, current,
gm/Id, V_DS - V_DSAT:
  M2 10.9 uA, gm/Id 8.3 /V, V_DS - V_DSAT 0.05 V; M3 10.9 uA, gm/Id 6.9 /V, V_DS - V_DSAT 1.01 V
Tails (current mean / peak, V_DS - V_DSAT mean / least): M1 31.1 uA / 48.2 uA, -0.02 / -0.20 V; M4
21.2 uA / 40.6 uA, -0.18 / -0.24 V. The pairs, mirror loads and inverters switch each cycle, current
mean / peak: M5 9.79 uA / 50.7 uA, M6 21.5 uA / 79 uA, M7 21.5 uA / 70.4 uA, M8 13.1 uA / 49.6 uA,
M9 10.9 uA / 43.2 uA, M10 15.3 uA / 43.5 uA, M11 15.3 uA / 42.8 uA, M12 6.78 uA / 26 uA, M13 10.9 uA
/ 86.4 uA, M14 11 uA / 165 uA, M15 26.4 uA / 268 uA, M16 26.2 uA / 335 uA, M17 36.1 uA / 772 uA, M18
32.9 uA / 624 uA.
Follower supply: vq = 1.521 V mean (279 mV under VDD), g = 1.783 V; MF 64.7 uA, gm/Id 18.1 /V, V_DS
- V_DSAT 0.19 V. Tails' gate nbf = 0.806 V.} -600 938.0 0 0 0.25 0.25 {}
