v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebb_cp: unit charge pump (used as m=1 into VINT on C_INT and m=32 into VC). The figures in this cell's texts were
measured with the proportional DAC's legs at 32 to 256 units (each proportional unit then carried ICPP * I_u); since the
regulator's second cut they are 22 to 176 units (22/32 of that current a unit), and since its third cut the integral legs
are 2 to 16 units (the integral pump at 2 ICPI I_u, twice a word's current of before); not re-measured here but for the
operating point.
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
shifts it; the cure is a dump branch held at OUT by a unity-gain buffer.} -200 -1142 0 0 0.4 0.4 {}
C {iopin.sym} -200 -400 2 0 {name=p1 lab=VDD}
C {iopin.sym} -200 400 2 0 {name=p2 lab=VSS}
C {ipin.sym} 920 -100 0 0 {name=p3 lab=UP}
C {ipin.sym} 620 -100 0 0 {name=p4 lab=UPB}
C {ipin.sym} 620 100 0 0 {name=p5 lab=DN}
C {ipin.sym} 920 100 0 0 {name=p6 lab=DNB}
C {iopin.sym} 320 60 1 0 {name=p7 lab=IREF}
C {iopin.sym} 1300 0 0 0 {name=p8 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP0 L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MP1 L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 1 {name=MP2 L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 1 {name=MN0 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MN1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MSP L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MSN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MDP L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 420 -30 0 0 {name=Cwire_IREF value=2f m=1}
C {capa.sym} -120 30 0 0 {name=Cwire_NB value=2f m=1}
C {capa.sym} 800 -170 0 0 {name=Cwire_PS value=1f m=1}
C {capa.sym} 800 230 0 0 {name=Cwire_NS value=1f m=1}
C {capa.sym} 1240 30 0 0 {name=Cwire_OUT value=2f m=1}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MCN L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -200 -400 720 -400 {lab=VDD}
N -200 400 1240 400 {lab=VSS}
N -20 -400 -20 -330 {lab=VDD}
N -20 -300 -20 -330 {lab=VDD}
N 320 -400 320 -330 {lab=VDD}
N 320 -300 320 -330 {lab=VDD}
N 720 -400 720 -330 {lab=VDD}
N 720 -300 720 -330 {lab=VDD}
N 20 -300 280 -300 {lab=IREF}
N 280 -300 280 -240 {lab=IREF}
N 280 -240 320 -240 {lab=IREF}
N 320 -240 680 -240 {lab=IREF}
N 680 -240 680 -300 {lab=IREF}
N 320 -270 320 60 {lab=IREF}
N 320 -60 420 -60 {lab=IREF}
N -20 -270 -20 270 {lab=NB}
N -20 0 -120 0 {lab=NB}
N -120 60 -120 400 {lab=VSS}
N -20 300 -20 330 {lab=VSS}
N -20 330 -20 400 {lab=VSS}
N 20 300 20 240 {lab=NB}
N 20 240 -20 240 {lab=NB}
N 20 300 680 300 {lab=NB}
N 720 300 720 330 {lab=VSS}
N 720 330 720 400 {lab=VSS}
N 720 -270 720 -130 {lab=PS}
N 720 -200 800 -200 {lab=PS}
N 620 -100 680 -100 {lab=UPB}
N 720 -70 720 0 {lab=OUT}
N 720 0 720 70 {lab=OUT}
N 620 100 680 100 {lab=DN}
N 720 130 720 270 {lab=NS}
N 720 200 800 200 {lab=NS}
N 800 200 880 200 {lab=NS}
N 800 260 800 400 {lab=VSS}
N 920 170 920 230 {lab=VSS}
N 920 230 920 400 {lab=VSS}
N 720 0 1020 0 {lab=OUT}
N 1020 0 1240 0 {lab=OUT}
N 1240 0 1300 0 {lab=OUT}
N 1240 60 1240 400 {lab=VSS}
N 920 -100 980 -100 {lab=UP}
N 1020 -70 1020 0 {lab=OUT}
N 1020 -130 1020 -160 {lab=OUT}
N 1020 -160 1180 -160 {lab=OUT}
N 1180 -160 1180 -40 {lab=OUT}
N 1180 -40 1020 -40 {lab=OUT}
N 920 100 980 100 {lab=DNB}
N 1020 70 1020 0 {lab=OUT}
N 1020 130 1020 160 {lab=OUT}
N 1020 160 1180 160 {lab=OUT}
N 1180 160 1180 40 {lab=OUT}
N 1180 40 1020 40 {lab=OUT}
C {lab_pin.sym} 720 -100 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} 720 100 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} 1020 -100 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 1020 100 2 0 {name=l4 lab=VSS}
C {lab_pin.sym} 420 0 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} 800 -140 2 0 {name=l6 lab=VSS}
C {lab_wire.sym} -20 -120 1 0 {name=l7 lab=NB}
C {lab_wire.sym} 720 -220 1 0 {name=l8 lab=PS}
C {lab_wire.sym} 720 240 1 0 {name=l9 lab=NS}
T {Mirrors, L = 1 um (PMOS) and 1 um (NMOS) for matching and
output resistance. PMOS 4 fingers of 6 um (W = 24 um): at 40
uA the overdrive stays near 0.2 V so that MP1 and MSP stay
in saturation down to OUT = VDD - 0.4 V at ss; NMOS 2
fingers of 4 um (W = 8 um), the same overdrive at 40 uA for
OUT = 0.4 V.} -200 460 0 0 0.25 0.25 {}
T {Switches, minimum length for speed: MSP 1.5 um PMOS, MSN
0.84 um NMOS (each at most a few hundred mV of drop at 40
uA: with 1.5 um, Iup is 6.1% under Idn at 40 uA and OUT =
VDD - 0.4 V at ss and 4.5% under it at tt, within 4% at OUT
= 0.4 and 0.9 V (scratch deck, schematic: the unit pump
alone, IREF sinking 40 uA, OUT held), and smaller switches
mean less charge on PS and NS, the source of the offset);
dummies MDP 0.75 um and MDN 0.42 um, half the main switch,
so their channel charge matches the half of the main
switch's channel charge that goes to OUT.} 420 460 0 0 0.25 0.25 {}
T {Estimated wire loads (met1, 0.1 fF/um with
neighbours): IREF and NB run along the mirror
rows, about 20 um, 2 fF; PS and NS are local
between a source and its switch (under 10 um), 1
fF; OUT runs from the switches to the cell edge,
about 20 um, 2 fF.} 1040 460 0 0 0.25 0.25 {}
T {Zero-charge compensation: MCN, nfet_01v8 W = 0.42 um, L = 2 um (0.84 um2), gate on NS, source, drain and body on VSS: a MOS capacitor, 2.1 fF at 0 V
rising to 5.9 fF at 0.7 V (tt, ac). NS swings from VSS to about 0.75 V each cycle, so MCN takes a nearly fixed charge from OUT each cycle (2.9 fC at
OUT = 0.95 V, 2.4 fC at 1.2 V, tt) and pulls the integral pump's zero-charge point down from about 1.23 V to the loop's operating region (the band
search leaves the operating points near VINT's reset value, 0.99 / 1.04 / 1.12 V at ss / tt / ff). Length set for zero net charge at OUT = 1.05 V at
tt, ICPI = ICPP = 12 (W = 0.42 um: L = 1, 2, 2.2 um gave +1.43, +0.06, -0.21 fC). Measured (scratch deck, schematic: ebb_pfd driving both pumps as in
the core, ebb_pump_dac at ICPI = ICPP = 12 from a held VINT, VC held 50 mV below, REF and FB from 50 ohm with 80 ps edges at 100 MHz, zero skew),
integral pump's net charge per REF cycle before / after at OUT = 0.95, 1.05, 1.2 V: tt +3.70 / +0.77, +2.79 / +0.06, +0.93 / -1.42 fC; ss +4.06 /
+1.31, +3.33 / +0.79, +1.50 / -0.68 fC; ff +3.72 / +0.55, +2.73 / -0.32, +0.92 / -1.73 fC. DC up and down currents and the output compliance unchanged
(no DC path); charge against skew still linear over -50 to +50 ps at OUT = 1.05 V (0.75 / 0.59 / 0.97 fC per 25 ps at tt / ss / ff, within 0.02 fC of
a line). A pfet capacitor (gate on NS, source, drain and body on VDD, 0.42 / 1.25 um, the same zero point) left up to 0.18 fC more at the ends of the
range (0.02 fC less only at ss 1.2 V).} -200 800 0 0 0.25 0.25 {}
T {Operating point at the 800 MHz lock, tt, 25 C, 1.8 V (run build/me/op/tt, commit f26f43e: band 1 and VINT =
1.0308 V, band_n8 and vint_n8 of the model bench run build/me/op-model-tt, held; the pumps static
between REF edges (UP, DN low), ICPI 6, ICPP 9 (the N = 8 words); this cell and the DAC on their
schematics as in the core, the regulated ring on its schematic; means over 16 periods): the integral
pump (m = 1) at IREF = 22.2 uA, the proportional one (m = 32) at 11.5 uA a cell (369 uA in all). Per
cell, current, gm/Id, V_DS - V_DSAT:
  MP0 22.2 uA, gm/Id 11.0 /V, V_DS - V_DSAT 1.00 V (integral); 11.5 uA, 13.4 /V, 0.98 V (proportional, a cell)
  MP2 22.2 uA, gm/Id 11.0 /V, V_DS - V_DSAT 0.91 V (integral); 11.5 uA, 13.4 /V, 1.00 V (proportional, a cell)
  MN0 22.2 uA, gm/Id 12.3 /V, V_DS - V_DSAT 0.59 V (integral); 11.5 uA, 15.3 /V, 0.57 V (proportional, a cell)
MP1 and MN1 carry under 1 nA: with MSP and MSN off, PS sits at VDD and NS at VSS. Static current
from VDD, 2 x IREF a cell: 44.4 uA (integral), 0.74 mA (proportional).} 1400 -380 0 0 0.25 0.25 {}
