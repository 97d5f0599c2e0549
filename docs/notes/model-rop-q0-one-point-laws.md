# Model: R_OP and the zero-skew charge measured at one kind of point and carried to another

**Seen.** The behavioural model's R_OP was a straight line in the oscillator frequency through the
characterisation's five operating points (N = 4..8, the band nearest each target at the VINT reset
value): 150 ohm at 800 MHz at tt, where the oscillator bench measures 116.5 ohm at band 3's
800 MHz point (VC 1.11 V), the point that the transistor loop bench's preset runs at. Its zero-skew
charges q0_i and q0_p were one pair, measured at the N = 8 operating point (VINT 1.03 V at tt), and
used at every VINT. The characterisation's run with R_OP points at band 3 over the control range and
the PFD deck at five VINT (`signoff sim` with a bench running `tclsh scripts/char.tcl`, tt; the
copy is tests/cases/char/params_tt.tcl) gave R_OP 190.8 ohm at VC 0.911 V, 145.6 to 153.9 ohm at
the operating points' VC of 0.98 to 1.00 V, 130.7 at 1.049 V, 116.5 at band 3's 800 MHz point
(VC 1.110 V) and 104.4 at 1.185 V; q0_i fell from 3.90 fC at VINT 0.95 V to -0.08 fC at 1.25 V and
q0_p from 131.8 to 28.5 fC (words 12 and 12).

**Cause.** R_OP is 1/(g_m of the regulator's output device + the ring's incremental conductance),
both set by the ring's current, which VC sets: the band's load sets the frequency, hardly the
current. The operating points all sit near VC = 1.0 V (the VINT reset value) in different bands, so
a law in frequency carried their R_OP to band 3's 800 MHz point at VC 1.11 V. Bands 3 and 5 at the
same VC (1.0008 V) gave 145.67 and 145.62 ohm; at ss bands 3 and 2 near VC 1.175 V gave 146.5 and
146.2 ohm. The zero-skew charge is the pumps' switch-node charge sharing,
C_PS (VDD - OUT) - C_NS OUT, which follows the output's voltage.

**Fix.** scripts/char.tcl measures R_OP and tau at band 3 with VINT = 0.95, 1.1 and 1.25 V and at
band 3's 800 MHz point (band 2 where band 3 does not reach it, as at ss) and lists all nine R_OP
points in order of VC (rop_vc, rop_ohm, rop_tau, rop_b, rop_vint; c_dec the mean of tau / R_OP over
them); it runs the PFD deck at VINT = 0.95, 1.025, 1.1, 1.175 and 1.25 V (q0_vint, q0_i_list,
q0_p_list). The model's R_OP is the least-squares quadratic in VC through the R_OP points, held at
its end values beyond them (largest residual 2.2, 2.6 and 1.4 ohm at tt, ss and ff; a straight line's
14.3, 16.4 and 10.1 ohm); its q0_i and q0_p are interpolated in VINT. The same tt run's parameters
give R_OP(VC) = 114.3 ohm at band 3's 800 MHz point; the model run from the loop bench's tt preset
(band 3, N = 7 to 8 at 0.6 us, vint0 = 1.104 V) peaks at an offset of 3.54 ns after the N step and
settles at -56.2 ps (FB early) at 2.2 us, -q0_i(VINT) / I_I = -56.2 ps at VINT 1.167 V.
