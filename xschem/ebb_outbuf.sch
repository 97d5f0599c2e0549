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
50.82 %, sigma 1.18 % (47.57 to 52.15 %, sigma 1.09 % with every stage on VDD, the CI run of e207fd3).} -1400 -1500 0 0 0.4 0.4 {}
C {iopin.sym} -1300 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1300 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -1300 -480 0 0 {name=p4 lab=INN}
C {ipin.sym} -1300 -440 0 0 {name=p5 lab=NB}
C {opin.sym} -1300 -400 0 0 {name=p6 lab=OUT}
T {Bias mirrors (L = 1 um like the bias cell's unit, for matching and output resistance): M1 = 4 x (W=2 L=1) on nbf, 80 uA,
the NMOS-pair tail; M2 = 1 x (W=2 L=1) on nbf, 20 uA into the PMOS diode M3 (W=4 L=1, on vq), mirrored by M4 = 4 x (W=4 L=1, on
vq), 80 uA, the PMOS-pair tail. 80 uA per pair slews o1 (about 8 fF) at about 10 V/ns.} -1300 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=tn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbf}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 2 0 {name=l5 lab=pb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=nbf}
C {lab_pin.sym} 280 30 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 2 0 {name=l9 lab=pb}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 540 -30 2 0 {name=l11 lab=vq}
C {lab_pin.sym} 540 0 2 0 {name=l12 lab=vq}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M4 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 2 0 {name=l13 lab=tp}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 800 -30 2 0 {name=l15 lab=vq}
C {lab_pin.sym} 800 0 2 0 {name=l16 lab=vq}
T {Stage 1: input pairs at minimum length keep each ring node's load near 2.5 fF. PMOS pair M9, M10 W=1. NMOS pair M5, M6 W=2:
with the project ring at 800 MHz VC is only about 0.9 V at ff -40 C, the high crossing is near 0.89 V and the NMOS tail node sits
at 0.05 V (tail in triode); W=2 lowers the pair's Vgs and cut the edge skew there from 54 to 37 ps (W=3 gave 30 ps for more load).
Mirror loads M7, M8 pfet W=2 L=0.15 (80 uA with about 0.3 V of overdrive) and M11, M12 nfet W=1 L=0.15; short mirrors keep
the mirror pole well above the clock (L=0.3 mirrors cut the mismatch duty sigma from 1.3 to 0.9 % but added 50 ps to both
edges and more skew). The diodes sit on the INN side so that both pairs push o1 the same way.} -1300 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 2 0 {name=l17 lab=o1}
C {lab_pin.sym} -20 340 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 20 370 2 0 {name=l19 lab=tn}
C {lab_pin.sym} 20 340 2 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 340 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 310 2 0 {name=l21 lab=dn}
C {lab_pin.sym} 240 340 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 280 370 2 0 {name=l23 lab=tn}
C {lab_pin.sym} 280 340 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 340 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 2 0 {name=l25 lab=dn}
C {lab_pin.sym} 500 340 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 540 310 2 0 {name=l27 lab=VDD}
C {lab_pin.sym} 540 340 2 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 340 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 2 0 {name=l29 lab=o1}
C {lab_pin.sym} 760 340 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 800 310 2 0 {name=l31 lab=VDD}
C {lab_pin.sym} 800 340 2 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 340 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 2 0 {name=l33 lab=o1}
C {lab_pin.sym} 1020 340 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 1060 310 2 0 {name=l35 lab=tp}
C {lab_pin.sym} 1060 340 2 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 340 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 2 0 {name=l37 lab=dp}
C {lab_pin.sym} 1280 340 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 1320 310 2 0 {name=l39 lab=tp}
C {lab_pin.sym} 1320 340 2 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 340 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 310 2 0 {name=l41 lab=dp}
C {lab_pin.sym} 1540 340 0 0 {name=l42 lab=dp}
C {lab_pin.sym} 1580 370 2 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1580 340 2 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 340 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 310 2 0 {name=l45 lab=o1}
C {lab_pin.sym} 1800 340 0 0 {name=l46 lab=dp}
C {lab_pin.sym} 1840 370 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1840 340 2 0 {name=l48 lab=VSS}
T {Stage 2: inverter M13/M14 (1.5/0.8, on vq) keeps the o1 load small; its nfet evens the two edges (on VDD, 1/0.5 made the falling
OUT 17 to 28 ps late; 1/0.65 was the old size). M15/M16 (3/1.5, on vq) fans out about 3; the output inverter M17/M18 (4 x 2 um pfet,
4 x 1 um nfet, on VDD) drives 10 fF + a clkbuf_16 input + wire with 33 to 66 ps edges (10 to 90 %) at the corners.
Scratch (build/me/scr): with 1/0.65 and 2.5/1.25 on vq the delay was 384 / 456 ps at tt / ss 125 C (A7); 1.5/1.0 and 3/1.5 (W8)
398 ps at ss 125 C and duty 49.1 %; 1.5/0.8 (W9, kept) 392 ps and 50.5 %; 2/0.65 with 3/1.5 (W6) 374 ps but 54 %.} -1300 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 710 2 0 {name=l49 lab=o2}
C {lab_pin.sym} -20 680 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 20 650 2 0 {name=l51 lab=vq}
C {lab_pin.sym} 20 680 2 0 {name=l52 lab=vq}
C {sky130_fd_pr/nfet_01v8.sym} 260 680 0 0 {name=M14 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 650 2 0 {name=l53 lab=o2}
C {lab_pin.sym} 240 680 0 0 {name=l54 lab=o1}
C {lab_pin.sym} 280 710 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 280 680 2 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 680 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 710 2 0 {name=l57 lab=o3}
C {lab_pin.sym} 500 680 0 0 {name=l58 lab=o2}
C {lab_pin.sym} 540 650 2 0 {name=l59 lab=vq}
C {lab_pin.sym} 540 680 2 0 {name=l60 lab=vq}
C {sky130_fd_pr/nfet_01v8.sym} 780 680 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 650 2 0 {name=l61 lab=o3}
C {lab_pin.sym} 760 680 0 0 {name=l62 lab=o2}
C {lab_pin.sym} 800 710 2 0 {name=l63 lab=VSS}
C {lab_pin.sym} 800 680 2 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 680 0 0 {name=M17 L=0.15 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 710 2 0 {name=l65 lab=OUT}
C {lab_pin.sym} 1020 680 0 0 {name=l66 lab=o3}
C {lab_pin.sym} 1060 650 2 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1060 680 2 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 680 0 0 {name=M18 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 650 2 0 {name=l69 lab=OUT}
C {lab_pin.sym} 1280 680 0 0 {name=l70 lab=o3}
C {lab_pin.sym} 1320 710 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1320 680 2 0 {name=l72 lab=VSS}
T {Estimated wire loads (met1, 0.1 fF/um with neighbours): local nets o1, o2, o3, tn, tp, dn, dp, g, nbf under 10 um, 1 fF each;
vq about 20 um (the follower to the four pfets it feeds), 2 fF; OUT within the cell about 20 um, 2 fF (the route to the divider
and the clock tree belongs to the level above).} -1300 960 0 0 0.25 0.25 {}
C {capa.sym} 0 1040 0 0 {name=Cwire_o1 value=1f m=1}
C {lab_pin.sym} 0 1010 2 0 {name=l73 lab=o1}
C {lab_pin.sym} 0 1070 2 0 {name=l74 lab=VSS}
C {capa.sym} 200 1040 0 0 {name=Cwire_o2 value=1f m=1}
C {lab_pin.sym} 200 1010 2 0 {name=l75 lab=o2}
C {lab_pin.sym} 200 1070 2 0 {name=l76 lab=VSS}
C {capa.sym} 400 1040 0 0 {name=Cwire_o3 value=1f m=1}
C {lab_pin.sym} 400 1010 2 0 {name=l77 lab=o3}
C {lab_pin.sym} 400 1070 2 0 {name=l78 lab=VSS}
C {capa.sym} 600 1040 0 0 {name=Cwire_OUT value=2f m=1}
C {lab_pin.sym} 600 1010 2 0 {name=l79 lab=OUT}
C {lab_pin.sym} 600 1070 2 0 {name=l80 lab=VSS}
C {capa.sym} 800 1040 0 0 {name=Cwire_tn value=1f m=1}
C {lab_pin.sym} 800 1010 2 0 {name=l81 lab=tn}
C {lab_pin.sym} 800 1070 2 0 {name=l82 lab=VSS}
C {capa.sym} 1000 1040 0 0 {name=Cwire_tp value=1f m=1}
C {lab_pin.sym} 1000 1010 2 0 {name=l83 lab=tp}
C {lab_pin.sym} 1000 1070 2 0 {name=l84 lab=VSS}
C {capa.sym} 1200 1040 0 0 {name=Cwire_dn value=1f m=1}
C {lab_pin.sym} 1200 1010 2 0 {name=l85 lab=dn}
C {lab_pin.sym} 1200 1070 2 0 {name=l86 lab=VSS}
C {capa.sym} 1400 1040 0 0 {name=Cwire_dp value=1f m=1}
C {lab_pin.sym} 1400 1010 2 0 {name=l87 lab=dp}
C {lab_pin.sym} 1400 1070 2 0 {name=l88 lab=VSS}
T {Supply vq: MF, nfet_03v3_nvt (the kit's native nfet; the one 3.3 V device of the IP: thick gate oxide, drawn as such),
W=10 L=0.9 m=10, drain VDD, gate g, source vq, body VSS. Native for headroom: at 50 uA its gate-source drop is 0.3 to 0.5 V
where an nfet_01v8_lvt's is about 0.9 V with the body effect at a source near 1.4 V (DC scratch dc*.sp). L=0.9, the longest of
its model's bins (0.5 to 0.9 um), for drain rejection: a 90 mV step of its drain moved its source by 4.4 to 6 mV at L=0.9
and 50 uA, 13 to 36 mV at L=0.5 (tt and ss, -40 and 125 C). m=10 (m=2 first: 1.33 to 1.51 V and 30 to 110 ps more delay, scratch A7_*):
vq = 1.52 V at tt (1.38 V ss -40 C to 1.58 V ff -40 C) and rose by 10 mV in the 3 to 15 ns after the step at tt (scratch W9t: of it
5 mV on g, mostly MF's gate-drain capacitance against MCG); about 30 mV pk-pk of ripple at 800 MHz on MCQ (nfet W=5 L=5 m=2, about
0.4 pF). g: RF res_xhigh_po_0p35 L=136 (about 1.0 Mohm) from VDD onto MCG (nfet W=5 L=10 m=2, about 0.85 pF): tau about 0.9 us,
so vq follows a step of VDD over microseconds (in the supply bench the P1-to-CLK_OUT delay drifts by 4 to 8 ps over the 250 ns
after the step: a few hundredths of a picosecond a period). g sits about 15 mV under VDD at tt (leakage through RF).
MSU (pfet W=0.42 L=1, a diode from VDD to g) charges g to VDD less a threshold while the supply ramps up from 0 V (scratch su.sp,
a 1 us ramp with every node at 0 V: g 0.93 / 0.86 / 1.06 V at the ramp's end at tt / ss -40 C / ff 125 C, vq 1.33 / 1.20 / 1.50 V
1 us later and 1.51 / 1.38 / 1.64 V 3 us later); after that VDD - g is at most the step's 90 mV and MSU is off. RN res_xhigh_po_0p35 L=14 (about 100 kohm) and MCN (nfet W=5 L=10 m=2,
about 0.85 pF): nbf, the tails' bias, about 90 ns; no DC current flows in RN or RF.} -1300 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1400 0 0 {name=MF L=0.9 W=10 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1370 2 0 {name=l101 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l102 lab=g}
C {lab_pin.sym} 20 1430 2 0 {name=l103 lab=vq}
C {lab_pin.sym} 20 1400 2 0 {name=l104 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 1400 0 0 {name=RF L=136 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 260 1370 2 0 {name=l105 lab=VDD}
C {lab_pin.sym} 260 1430 2 0 {name=l106 lab=g}
C {lab_pin.sym} 240 1400 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=MCG L=10 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1370 2 0 {name=l108 lab=VSS}
C {lab_pin.sym} 500 1400 0 0 {name=l109 lab=g}
C {lab_pin.sym} 540 1430 2 0 {name=l110 lab=VSS}
C {lab_pin.sym} 540 1400 2 0 {name=l111 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 1400 0 0 {name=MSU L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1370 2 0 {name=l112 lab=VDD}
C {lab_pin.sym} 760 1400 0 0 {name=l113 lab=g}
C {lab_pin.sym} 800 1430 2 0 {name=l114 lab=g}
C {lab_pin.sym} 800 1400 2 0 {name=l115 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=MCQ L=5 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1370 2 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1020 1400 0 0 {name=l117 lab=vq}
C {lab_pin.sym} 1060 1430 2 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1060 1400 2 0 {name=l119 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 1400 0 0 {name=RN L=14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1370 2 0 {name=l120 lab=NB}
C {lab_pin.sym} 1300 1430 2 0 {name=l121 lab=nbf}
C {lab_pin.sym} 1280 1400 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1400 0 0 {name=MCN L=10 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1370 2 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1540 1400 0 0 {name=l124 lab=nbf}
C {lab_pin.sym} 1580 1430 2 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1580 1400 2 0 {name=l126 lab=VSS}
C {capa.sym} 1600 1040 0 0 {name=Cwire_vq value=2f m=1}
C {lab_pin.sym} 1600 1010 2 0 {name=l127 lab=vq}
C {lab_pin.sym} 1600 1070 2 0 {name=l128 lab=VSS}
C {capa.sym} 1800 1040 0 0 {name=Cwire_g value=1f m=1}
C {lab_pin.sym} 1800 1010 2 0 {name=l129 lab=g}
C {lab_pin.sym} 1800 1070 2 0 {name=l130 lab=VSS}
C {capa.sym} 2000 1040 0 0 {name=Cwire_nbf value=1f m=1}
C {lab_pin.sym} 2000 1010 2 0 {name=l131 lab=nbf}
C {lab_pin.sym} 2000 1070 2 0 {name=l132 lab=VSS}
