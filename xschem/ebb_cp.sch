v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebb_cp: unit charge pump (used as m=1 into VINT on C_INT and m=32 into VC). The figures in this cell's texts were
measured with the proportional DAC's legs at 32 to 256 units (each proportional unit then carried ICPP * I_u); since the
regulator's second cut they are 22 to 176 units (22/32 of that current a unit), not re-measured here.
Topology: IREF is the pin the DAC sinks its current from. MP0 is a diode-connected PMOS (source VDD)
that carries it; MP1 mirrors it 1:1 as the UP current source; MP2 mirrors it 1:1 into the NMOS diode
MN0, which MN1 mirrors 1:1 as the DN current sink: Iup = Idn = I(IREF) in each unit cell.
Switches: series switches at the current sources' drains, MSP (PMOS, on while UPB is low) from PS to
OUT and MSN (NMOS, on while DN is high) from OUT to NS, each with a half-width complementary dummy on
OUT (MDP driven by UP, MDN by DNB, source and drain on OUT) that takes back the channel charge and
the gate feedthrough that the main switch gives OUT when it turns off. Why series switches rather
than steering to a dummy branch: steering needs a node held at OUT's voltage (an amplifier) or the
steered current lands on a node that drifts to a rail; series switches with dummies need no bias
or amplifier, draw no current while off, and the PFD supplies aligned complements for the dummies.
Known limit (measured): while a switch is off its source node goes to the rail and gives its charge to
OUT at turn-on. PS swings between VDD and OUT + 0.21 V at tt (0.24 V at OUT = 1.3 V), so its charge falls as
OUT rises; NS swings between VSS and about 0.75 V, the level at which MSN's source follows DN's high
level (0.69 V at OUT = 1.3 V, where the DAC's current is twice as large; tt), so its charge hardly
moves with OUT. MCN (below) adds a nearly fixed charge on NS that puts the integral pump's zero-charge
point at OUT = 1.05 V at tt. What is left is a slope, from the PS side and the up/down current
mismatch: -5 to -8 fC/V from 0.95 to 1.1 V, steeper above, where the up current falls short (more
so at higher current). In the core at zero REF-FB skew (scratch deck, schematic: the PFD driving
both pumps, ICPI = ICPP = 12, VINT held) the integral pump's net charge per REF cycle over OUT =
0.95 to 1.2 V runs from +0.77 to -1.42 fC at tt, +1.31 to -0.68 fC at ss, +0.55 to -1.73 fC at ff
(-4.2 to -4.6 fC at 1.3 V): a static phase error q0 / I_I of at most 51, 100 and 34 ps over that
range (-86, -123 and -63 ps at 1.3 V). A capacitor on PS steepens the slope and one on NS only
shifts it; the cure is a dump branch held at OUT by a unity-gain buffer.} -1400 -1400 0 0 0.4 0.4 {}
C {iopin.sym} -1300 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1300 -620 0 0 {name=p3 lab=UP}
C {ipin.sym} -1300 -580 0 0 {name=p4 lab=UPB}
C {ipin.sym} -1300 -540 0 0 {name=p5 lab=DN}
C {ipin.sym} -1300 -500 0 0 {name=p6 lab=DNB}
C {iopin.sym} -1300 -460 0 0 {name=p7 lab=IREF}
C {iopin.sym} -1300 -420 0 0 {name=p8 lab=OUT}
T {Mirrors, L = 1 um (PMOS) and 1 um (NMOS) for matching and output resistance. PMOS 4 fingers of 6 um (W = 24 um): at 40 uA the overdrive stays near 0.2 V so that MP1 and MSP stay in saturation down to OUT = VDD - 0.4 V at ss; NMOS 2 fingers of 4 um (W = 8 um), the same overdrive at 40 uA for OUT = 0.4 V.} -1300 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP1 L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 30 2 0 {name=l5 lab=PS}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 280 -30 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 280 0 2 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP2 L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 2 0 {name=l9 lab=NB}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 540 -30 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 540 0 2 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN0 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 2 0 {name=l13 lab=NB}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 800 30 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 2 0 {name=l17 lab=NS}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 1060 30 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 0 2 0 {name=l20 lab=VSS}
T {Switches, minimum length for speed: MSP 1.5 um PMOS, MSN 0.84 um NMOS (each at most a few hundred mV of drop at 40 uA: with 1.5 um, Iup is 6.1% under Idn at 40 uA and OUT = VDD - 0.4 V at ss and 4.5% under it at tt, within 4% at OUT = 0.4 and 0.9 V (scratch deck, schematic: the unit pump alone, IREF sinking 40 uA, OUT held), and smaller switches mean less charge on PS and NS, the source of the offset); dummies MDP 0.75 um and MDN 0.42 um, half the main switch, so their channel charge matches the half of the main switch's channel charge that goes to OUT.} -1300 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MSP L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 2 0 {name=l21 lab=OUT}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=UPB}
C {lab_pin.sym} 20 270 2 0 {name=l23 lab=PS}
C {lab_pin.sym} 20 300 2 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=MSN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 270 2 0 {name=l25 lab=OUT}
C {lab_pin.sym} 240 300 0 0 {name=l26 lab=DN}
C {lab_pin.sym} 280 330 2 0 {name=l27 lab=NS}
C {lab_pin.sym} 280 300 2 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MDP L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 330 2 0 {name=l29 lab=OUT}
C {lab_pin.sym} 500 300 0 0 {name=l30 lab=UP}
C {lab_pin.sym} 540 270 2 0 {name=l31 lab=OUT}
C {lab_pin.sym} 540 300 2 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=MDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 270 2 0 {name=l33 lab=OUT}
C {lab_pin.sym} 760 300 0 0 {name=l34 lab=DNB}
C {lab_pin.sym} 800 330 2 0 {name=l35 lab=OUT}
C {lab_pin.sym} 800 300 2 0 {name=l36 lab=VSS}
T {Estimated wire loads (met1, 0.1 fF/um with neighbours): IREF and NB run along the mirror rows, about 20 um, 2 fF; PS and NS are local between a source and its switch (under 10 um), 1 fF; OUT runs from the switches to the cell edge, about 20 um, 2 fF.} -1300 540 0 0 0.25 0.25 {}
C {capa.sym} 0 640 0 0 {name=Cwire_IREF value=2f m=1}
C {lab_pin.sym} 0 610 2 0 {name=l37 lab=IREF}
C {lab_pin.sym} 0 670 2 0 {name=l38 lab=VSS}
C {capa.sym} 200 640 0 0 {name=Cwire_NB value=2f m=1}
C {lab_pin.sym} 200 610 2 0 {name=l39 lab=NB}
C {lab_pin.sym} 200 670 2 0 {name=l40 lab=VSS}
C {capa.sym} 400 640 0 0 {name=Cwire_PS value=1f m=1}
C {lab_pin.sym} 400 610 2 0 {name=l41 lab=PS}
C {lab_pin.sym} 400 670 2 0 {name=l42 lab=VSS}
C {capa.sym} 600 640 0 0 {name=Cwire_NS value=1f m=1}
C {lab_pin.sym} 600 610 2 0 {name=l43 lab=NS}
C {lab_pin.sym} 600 670 2 0 {name=l44 lab=VSS}
C {capa.sym} 800 640 0 0 {name=Cwire_OUT value=2f m=1}
C {lab_pin.sym} 800 610 2 0 {name=l45 lab=OUT}
C {lab_pin.sym} 800 670 2 0 {name=l46 lab=VSS}
T {Zero-charge compensation: MCN, nfet_01v8 W = 0.42 um, L = 2 um (0.84 um2), gate on NS, source, drain and body on VSS: a MOS capacitor, 2.1 fF at 0 V rising to 5.9 fF at 0.7 V (tt, ac). NS swings from VSS to about 0.75 V each cycle, so MCN takes a nearly fixed charge from OUT each cycle (2.9 fC at OUT = 0.95 V, 2.4 fC at 1.2 V, tt) and pulls the integral pump's zero-charge point down from about 1.23 V to the loop's operating region (the band search leaves the operating points near VINT's reset value, 0.99 / 1.04 / 1.12 V at ss / tt / ff). Length set for zero net charge at OUT = 1.05 V at tt, ICPI = ICPP = 12 (W = 0.42 um: L = 1, 2, 2.2 um gave +1.43, +0.06, -0.21 fC). Measured (scratch deck, schematic: ebb_pfd driving both pumps as in the core, ebb_pump_dac at ICPI = ICPP = 12 from a held VINT, VC held 50 mV below, REF and FB from 50 ohm with 80 ps edges at 100 MHz, zero skew), integral pump's net charge per REF cycle before / after at OUT = 0.95, 1.05, 1.2 V: tt +3.70 / +0.77, +2.79 / +0.06, +0.93 / -1.42 fC; ss +4.06 / +1.31, +3.33 / +0.79, +1.50 / -0.68 fC; ff +3.72 / +0.55, +2.73 / -0.32, +0.92 / -1.73 fC. DC up and down currents and the output compliance unchanged (no DC path); charge against skew still linear over -50 to +50 ps at OUT = 1.05 V (0.75 / 0.59 / 0.97 fC per 25 ps at tt / ss / ff, within 0.02 fC of a line). A pfet capacitor (gate on NS, source, drain and body on VDD, 0.42 / 1.25 um, the same zero point) left up to 0.18 fC more at the ends of the range (0.02 fC less only at ss 1.2 V).} -1300 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MCN L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 2 0 {name=l47 lab=VSS}
C {lab_pin.sym} -20 940 0 0 {name=l48 lab=NS}
C {lab_pin.sym} 20 970 2 0 {name=l49 lab=VSS}
C {lab_pin.sym} 20 940 2 0 {name=l50 lab=VSS}
