v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebb_pfd: tristate phase-frequency detector, two kit flip-flops with a delayed reset.
Topology: flop XU (dfrtp_1) is clocked by REF, flop XD by FB, both with D = EN: a rising edge sets
its flop (QU or QD) high when EN is high. When both are high the NAND XR falls; after the reset
delay (XR -> XDL1 .. XDLn, kit buffers) the AND XA drives RB low and both flops reset. RB = AND(delayed
NAND(QU, QD), EN), so EN low holds both flops reset: UP = DN = 0 (UPB = DNB = 1), both pump switches
off (open loop); EN also feeds D so that no edge sets a flop while EN is low.
The reset delay makes UP and DN both high for a minimum pulse (delay + NAND + AND + flop reset to Q)
on every REF edge, longer than the time the pump switches need to turn fully on: the pump's
charge is linear through zero phase error (no dead zone).
Outputs: each flop output splits into a true path (kit inv + kit inv_4: two inversions -> UP, DN)
and a complement path (an always-on transmission gate standing in for the first inverter's delay,
then an equal kit inv_4 -> UPB, DNB). The two paths match for equal loads, but in the core the loads
differ: UPB and DN drive the full-size switches of the 33 unit pumps, UP and DNB their half-size
dummies. So UPB crosses VDD/2 36 ps after UP as UP rises and 44 ps after it as UP falls at tt
(ss 42 and 82 ps, ff 23 and 29 ps), and DNB crosses 24 and 35 ps before DN (ss 28 and 34, ff 33
and 35 ps): the switch and its dummy do not turn at the same instant. Not corrected here: each
complement driver would need sizing to its own load.
Measured (scratch deck, schematic: the PFD driving the core's 33 unit pumps, ebb_cp m=1 into VINT and
m=32 into VC, biased by ebb_pump_dac at ICPI = 10, ICPP = 12 with VINT held at the 800 MHz point,
1.161 V tt, 1.245 V ss, 1.065 V ff, and VC 55 mV under it; the core's wire loads; REF and FB at
100 MHz through 50 ohm with 80 ps edges): at zero REF-FB skew UP and DN are both above VDD/2 for
488 ps at tt, 687 ps at ss, 358 ps at ff (the switch gates: UPB low 506 / 729 / 380 ps, DN high
498 / 702 / 366 ps). The integral pump's charge per REF cycle is linear through zero phase error over
-50 to +50 ps at tt, ss and ff (0.85 to 0.89 fC per 25 ps at tt, 0.78 to 0.82 at ss, 0.84 to 0.89 at
ff: no dead zone); at zero skew it was +1.9 fC into VINT at tt (+1.0 ss, +2.8 ff) before ebb_cp got
its compensation capacitor MCN. With MCN the model bench's characterisation (scripts/char.tcl,
signoff sim signoff/pll.toml model --corner C: this PFD with both pumps as in the core, words 7 and
9, VINT at the N = 8 operating point) measures the reset pulse (UP above VDD/2) at 503 / 695 / 371
ps and the integral pump's zero-skew charge at +0.49 / +0.44 / -0.48 fC (tt / ss / ff).} -1400 -1400 0 0 0.4 0.4 {}
C {iopin.sym} -1300 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1300 -620 0 0 {name=p3 lab=REF}
C {ipin.sym} -1300 -580 0 0 {name=p4 lab=FB}
C {ipin.sym} -1300 -540 0 0 {name=p5 lab=EN}
C {opin.sym} -1300 -500 0 0 {name=p6 lab=UP}
C {opin.sym} -1300 -460 0 0 {name=p7 lab=UPB}
C {opin.sym} -1300 -420 0 0 {name=p8 lab=DN}
C {opin.sym} -1300 -380 0 0 {name=p9 lab=DNB}
T {Flip-flops: kit dfrtp_1, D = EN, RESET_B = RB (active low).} -1300 -60 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=XU VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=REF}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=RB}
C {lab_pin.sym} 90 -20 2 0 {name=l4 lab=QU}
C {sky130_stdcells/dfrtp_1.sym} 400 0 0 0 {name=XD VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 -20 0 0 {name=l5 lab=FB}
C {lab_pin.sym} 310 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 310 20 0 0 {name=l7 lab=RB}
C {lab_pin.sym} 490 -20 2 0 {name=l8 lab=QD}
T {Reset path: NAND2 of QU, QD; 2 kit buf_1 in series as the reset delay; AND2 with EN gives RB. In the core's load at zero skew (the scratch deck of the top text): REF edge to the NAND's output falling 363 ps at tt (495 ss, 295 ff); the two buffers 130 ps (176 ss, 99 ff); NAND output to RB 240 ps (332 ss, 181 ff); RB to QU falling 169 ps (247 ss, 122 ff).} -1300 240 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 0 300 0 0 {name=XR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 280 0 0 {name=l9 lab=QU}
C {lab_pin.sym} -60 320 0 0 {name=l10 lab=QD}
C {lab_pin.sym} 60 300 2 0 {name=l11 lab=RN}
C {sky130_stdcells/buf_1.sym} 200 300 0 0 {name=XDL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 300 0 0 {name=l12 lab=RN}
C {lab_pin.sym} 240 300 2 0 {name=l13 lab=RD1}
C {sky130_stdcells/buf_1.sym} 400 300 0 0 {name=XDL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 300 0 0 {name=l14 lab=RD1}
C {lab_pin.sym} 440 300 2 0 {name=l15 lab=RD2}
C {sky130_stdcells/and2_1.sym} 700 300 0 0 {name=XA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 640 280 0 0 {name=l16 lab=RD2}
C {lab_pin.sym} 640 320 0 0 {name=l17 lab=EN}
C {lab_pin.sym} 760 300 2 0 {name=l18 lab=RB}
T {Output drivers, UP side: XIU1 (kit inv_1) then XIU2 (kit inv_4) -> UP; transmission gate MTU1/MTU2 (nfet 0.42 um, pfet 0.84 um, gates tied on) then XIU3 (kit inv_4) -> UPB. The gate's RC was chosen to equal the inv_1 delay into the inv_4 input, for equal loads on UP and UPB. inv_4: each output drives the gates of the 33 unit pumps in the core (integral m=1, proportional m=32): UPB the PMOS switches, UP their half-size dummies, DN the NMOS switches, DNB their dummies. With the wire loads (the PFD's 5 fF and the core's 4 fF), small-signal at tt at each logic level: UPB 43 to 60 fF, UP 25 to 41 fF, DN 25 to 33 fF, DNB 21 to 22 fF (scratch deck, schematic). The unequal loads make UPB lag UP and DNB lead DN (the top text).} -1300 540 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 600 0 0 {name=XIU1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 600 0 0 {name=l19 lab=QU}
C {lab_pin.sym} 40 600 2 0 {name=l20 lab=QUN}
C {sky130_stdcells/inv_4.sym} 200 600 0 0 {name=XIU2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 600 0 0 {name=l21 lab=QUN}
C {lab_pin.sym} 240 600 2 0 {name=l22 lab=UP}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MTU1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 2 0 {name=l23 lab=QU}
C {lab_pin.sym} 380 600 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 420 630 2 0 {name=l25 lab=QUT}
C {lab_pin.sym} 420 600 2 0 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MTU2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 2 0 {name=l27 lab=QU}
C {lab_pin.sym} 580 600 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 620 570 2 0 {name=l29 lab=QUT}
C {lab_pin.sym} 620 600 2 0 {name=l30 lab=VDD}
C {sky130_stdcells/inv_4.sym} 800 600 0 0 {name=XIU3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 600 0 0 {name=l31 lab=QUT}
C {lab_pin.sym} 840 600 2 0 {name=l32 lab=UPB}
T {Output drivers, DN side: the same as the UP side (XID1, XID2, MTD1, MTD2, XID3).} -1300 740 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 800 0 0 {name=XID1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 800 0 0 {name=l33 lab=QD}
C {lab_pin.sym} 40 800 2 0 {name=l34 lab=QDN}
C {sky130_stdcells/inv_4.sym} 200 800 0 0 {name=XID2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 800 0 0 {name=l35 lab=QDN}
C {lab_pin.sym} 240 800 2 0 {name=l36 lab=DN}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MTD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 2 0 {name=l37 lab=QD}
C {lab_pin.sym} 380 800 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 420 830 2 0 {name=l39 lab=QDT}
C {lab_pin.sym} 420 800 2 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MTD2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 830 2 0 {name=l41 lab=QD}
C {lab_pin.sym} 580 800 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 620 770 2 0 {name=l43 lab=QDT}
C {lab_pin.sym} 620 800 2 0 {name=l44 lab=VDD}
C {sky130_stdcells/inv_4.sym} 800 800 0 0 {name=XID3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 800 0 0 {name=l45 lab=QDT}
C {lab_pin.sym} 840 800 2 0 {name=l46 lab=DNB}
T {Estimated wire loads (met1, 0.1 fF/um with neighbours): QU, QD and RB run between the two flops and the reset gates, about 20-30 um, 3 fF; the reset delay nets and the driver-internal nets are local (under 10 um), 1 fF; UP, UPB, DN, DNB leave the cell for the two pumps, about 50 um of route each, 5 fF.} -1300 1000 0 0 0.25 0.25 {}
C {capa.sym} 0 1100 0 0 {name=Cwire_QU value=3f m=1}
C {lab_pin.sym} 0 1070 2 0 {name=l47 lab=QU}
C {lab_pin.sym} 0 1130 2 0 {name=l48 lab=VSS}
C {capa.sym} 200 1100 0 0 {name=Cwire_QD value=3f m=1}
C {lab_pin.sym} 200 1070 2 0 {name=l49 lab=QD}
C {lab_pin.sym} 200 1130 2 0 {name=l50 lab=VSS}
C {capa.sym} 400 1100 0 0 {name=Cwire_RB value=3f m=1}
C {lab_pin.sym} 400 1070 2 0 {name=l51 lab=RB}
C {lab_pin.sym} 400 1130 2 0 {name=l52 lab=VSS}
C {capa.sym} 600 1100 0 0 {name=Cwire_RN value=1f m=1}
C {lab_pin.sym} 600 1070 2 0 {name=l53 lab=RN}
C {lab_pin.sym} 600 1130 2 0 {name=l54 lab=VSS}
C {capa.sym} 800 1100 0 0 {name=Cwire_RD1 value=1f m=1}
C {lab_pin.sym} 800 1070 2 0 {name=l55 lab=RD1}
C {lab_pin.sym} 800 1130 2 0 {name=l56 lab=VSS}
C {capa.sym} 1000 1100 0 0 {name=Cwire_QUN value=1f m=1}
C {lab_pin.sym} 1000 1070 2 0 {name=l57 lab=QUN}
C {lab_pin.sym} 1000 1130 2 0 {name=l58 lab=VSS}
C {capa.sym} 1200 1100 0 0 {name=Cwire_QUT value=1f m=1}
C {lab_pin.sym} 1200 1070 2 0 {name=l59 lab=QUT}
C {lab_pin.sym} 1200 1130 2 0 {name=l60 lab=VSS}
C {capa.sym} 1400 1100 0 0 {name=Cwire_QDN value=1f m=1}
C {lab_pin.sym} 1400 1070 2 0 {name=l61 lab=QDN}
C {lab_pin.sym} 1400 1130 2 0 {name=l62 lab=VSS}
C {capa.sym} 1600 1100 0 0 {name=Cwire_QDT value=1f m=1}
C {lab_pin.sym} 1600 1070 2 0 {name=l63 lab=QDT}
C {lab_pin.sym} 1600 1130 2 0 {name=l64 lab=VSS}
C {capa.sym} 1800 1100 0 0 {name=Cwire_UP value=5f m=1}
C {lab_pin.sym} 1800 1070 2 0 {name=l65 lab=UP}
C {lab_pin.sym} 1800 1130 2 0 {name=l66 lab=VSS}
C {capa.sym} 2000 1100 0 0 {name=Cwire_UPB value=5f m=1}
C {lab_pin.sym} 2000 1070 2 0 {name=l67 lab=UPB}
C {lab_pin.sym} 2000 1130 2 0 {name=l68 lab=VSS}
C {capa.sym} 2200 1100 0 0 {name=Cwire_DN value=5f m=1}
C {lab_pin.sym} 2200 1070 2 0 {name=l69 lab=DN}
C {lab_pin.sym} 2200 1130 2 0 {name=l70 lab=VSS}
C {capa.sym} 2400 1100 0 0 {name=Cwire_DNB value=5f m=1}
C {lab_pin.sym} 2400 1070 2 0 {name=l71 lab=DNB}
C {lab_pin.sym} 2400 1130 2 0 {name=l72 lab=VSS}
