# ebb_pump_dac: the proportional legs' shorter length set IREF_P / IREF_I at 0.70 to 0.86 of 32 ICPP / ICPI

**Seen.** Scratch deck, schematic: ebb_pump_dac into the pumps as in the core (ebb_cp m=1 on
IREF_I, m=32 on IREF_P, pumps idle), VINT held at 0.9, 1.0, 1.05, 1.16 and 1.3 V, words
ICPI, ICPP = 10, 12 and 12, 9 and 15, 15, at tt, ss and ff. (IREF_P / IREF_I) / (32 ICPP / ICPI)
ran 0.750 to 0.835 at tt, 0.702 to 0.792 at ss and 0.767 to 0.862 at ff, rising with VINT: the
proportional pump carried 14 to 30% less than the cell's text and the loop's design assume, and
the damping moved with VINT and corner.

**Cause.** The proportional unit was an nfet W=4 L=1 (four times the integral unit's W/L, W=2
L=2, at the same gate area): the shorter device has another threshold and law in the kit's
model, so at the one gate voltage ND it does not carry four integral units' current.

**Fix.** Every leg is now the one unit W=2 L=2: the proportional legs are mult 32, 64, 128 and
256 of it (four units for each former proportional unit); their switches keep W=2 per eight
units, the current per um of the integral legs' switches. The ratio is then 0.999 to 1.003 of
nominal at every point above (same scratch deck). The legs put four times the gate area on ND
(C_ND 11 to 12.7 pF), and with MND at 2 units ND's pole, C_ND / g_m, went from 39..93 ns to
136..332 ns at tt (185..428 ns at ss) over VINT = 1.3..0.9 V. MND is now 8 units, fed 8:4 by MPM
(4 units) so that I_u = I_MR / 16 as before, and the floor MF 4 units so that it adds the same
per unit: ND's pole is 35..84 ns at tt, 47..109 ns at ss, 26..67 ns at ff (an AC current into ND,
the -3 dB point of its impedance), and I_u is unchanged to four digits at VINT = 0.5 and 1.05 V
(0.126 and 2.04 uA at tt with the pins at VDD - 0.6 V). The ND branch draws 8 I_u instead of
2 I_u, about 18 uA more at tt and the 800 MHz point. The proportional pump's current rises by
the factor that the ratio gained (about 1.2 to 1.4); the loop bench has not been rerun with it
here.
