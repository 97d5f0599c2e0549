// ebb-anchor behavioural model: the two charge pumps, their bias DAC, C_INT, the regulator and C_DEC.
//
// The model is not the IP: ideal currents and an ideal follower stand for the transistor pumps,
// the DAC and the regulating amplifier of "Adaptive Bandwidth DLLs and PLLs using Regulated
// Supply CMOS Buffers", section PLL Design (Figure 6-(b), Figure 7, equations 8 and 9).
//
// Ports (voltages to ground):
//   up dn            the PFD's UP and DN, 0 to 1 V (from XSPICE dac_bridges)
//   rst              VINT_RST, 0 or 1 V: the start-up reset of VINT
//   icpi3..icpi0     the integral pump's DAC word bits, 0 or 1 V: ICPI = 8 icpi3 + 4 icpi2 + 2 icpi1 + icpi0
//   icpp3..icpp0     the proportional pump's DAC word bits: ICPP likewise
//   b2 b1 b0         band bits, 0 or 1 V (the ring's load sets the follower's offset)
//   vint             the integral node VINT (inout: C_INT is here)
//   vc               the ring's supply VC (inout: C_DEC is here)
//
// Equations (names of the reference):
//   i_ui(VINT), i_up(VINT)   the integral and proportional pumps' current per unit of word (A),
//                            cubics fitted to the pump bench's measured currents (mean of up and
//                            down, over the word), straight beyond the measured VINT, clamped at 0
//   I_I  = ICPI i_ui(VINT)                 the integral pump current (the DAC follows VINT)
//   I_P  = ICPP i_up(VINT)                 the proportional pump current
//   C_INT dVINT/dt = I_I (up g_up - dn g_dn) + (q0_i(VINT) / t_ov) min(up, dn) g_q
//                    - rst (VINT - vint_rst) / r_rst
//   g_up = min(max((vint_max - VINT) / v_end, 0), 1), g_dn = min(max((VINT - vint_min) / v_end, 0), 1),
//   g_q = g_up where q0_i > 0, else g_dn: VINT's ends. The integral pump's currents fade to 0 over
//                  the last v_end = 5 mV inside the characterised VINT range [vint_min, vint_max]
//                  (the oscillator sweep's, from model/model.tcl), so that VINT never leaves it. The
//                  model knows the blocks only there; in the circuit the pumps' compliance (0.2 to
//                  1.45 V or more) and the regulator's headroom end VINT's travel somewhat outside
//                  the control range, so the model's reach at either end is the characterised one, a
//                  little short of the circuit's, never beyond it. The proportional pump is not
//                  stopped: with VINT at an end its charge still moves VC, as in the circuit.
//   C_DEC dVC/dt   = (VC_b(VINT) - VC) / R_OP(VC) + I_P (up - dn) + (q0_p(VINT) / t_ov) min(up, dn)
//   VC_b(VINT)     band b's measured VC against VINT (the regulator's follower under the ring's load),
//                  a cubic on the measured points, a straight line above them, and below them a
//                  power law that meets the cubic's value and slope and reaches 0 at VINT = 0 (the
//                  follower's output at power-up); the bands blend by the bits' multilinear weights
//                  as in ebb_osc
//   R_OP(VC) = 1/g_mOP (equation 9): the measured output impedance (the regulator's output device in
//                  parallel with the ring's incremental resistance, both set by the ring's current,
//                  which VC sets whatever the band): the least-squares quadratic
//                  rop_c0 + rop_c1 u + rop_c2 u^2, u = VC' - rop_xc, through the characterisation's
//                  R_OP points, with VC' = VC held to [rop_xlo, rop_xhi] (the points' VC range: the
//                  end values beyond it)
//   q0_i(VINT), q0_p(VINT)  the measured net charges per REF cycle at zero REF-FB skew into VINT and
//                  into VC, against VINT (the pumps' charge sharing follows their output voltage):
//                  linear interpolation between the table's points (q0_x0..q0_x7, q0_i0..q0_i7,
//                  q0_p0..q0_p7; VINT ascending), the end values beyond them. A table of fewer than
//                  8 measured points is padded (by model/model.tcl) with points 1 V apart beyond the
//                  last, each repeating its charges, which add nothing.
// The charges arrive while UP and DN are both on (the PFD's reset overlap, t_ov = pfd_t_rst):
// min(up, dn) is 1 then, and its integral over one overlap is the overlap itself whatever the
// bridges' ramps. (The product up dn would not be: over the common falling ramp it is quadratic in
// time, and a step across that ramp integrates it by 50% too much; min(up, dn) is linear there.)

`include "constants.vams"
`include "disciplines.vams"

module ebb_filt(up, dn, rst, icpi3, icpi2, icpi1, icpi0, icpp3, icpp2, icpp1, icpp0,
                b2, b1, b0, vint, vc);
    input up, dn, rst, icpi3, icpi2, icpi1, icpi0, icpp3, icpp2, icpp1, icpp0, b2, b1, b0;
    inout vint, vc;
    electrical up, dn, rst, icpi3, icpi2, icpi1, icpi0, icpp3, icpp2, icpp1, icpp0, b2, b1, b0;
    electrical vint, vc;

    parameter real c_int = 40e-12 from (0:inf);     // C_INT (F)
    parameter real c_dec = 14e-12 from (0:inf);     // C_DEC (F)
    parameter real t_ov = 450e-12 from (0:inf);     // the reset overlap of UP and DN (s)
    parameter real vint_rst = 1.3;                  // VINT with VINT_RST high (V)
    parameter real r_rst = 1e3 from (0:inf);        // the reset path's resistance (ohm)
    parameter real h_ramp = 1e-12 from (0:inf);     // the step bound while UP or DN ramps (s)
    parameter real vint_min = -1e3;                 // the characterised VINT range's ends (V)
    parameter real vint_max = 1e3;
    parameter real v_end = 5e-3 from (0:inf);       // the integral pump's fade at either end (V)

    // R_OP(VC) (ohm): centre, the points' VC range (V), quadratic coefficients (ohm/V^k)
    parameter real rop_xc = 1.0;  parameter real rop_xlo = 0.9;  parameter real rop_xhi = 1.2;
    parameter real rop_c0 = 150.0;  parameter real rop_c1 = 0.0;  parameter real rop_c2 = 0.0;

    // q0_i(VINT), q0_p(VINT) (C per REF cycle): eight points, VINT (V) ascending
    parameter real q0_x0 = 1.0;  parameter real q0_x1 = 2.0;  parameter real q0_x2 = 3.0;  parameter real q0_x3 = 4.0;
    parameter real q0_x4 = 5.0;  parameter real q0_x5 = 6.0;  parameter real q0_x6 = 7.0;  parameter real q0_x7 = 8.0;
    parameter real q0_i0 = 0.0;  parameter real q0_i1 = 0.0;  parameter real q0_i2 = 0.0;  parameter real q0_i3 = 0.0;
    parameter real q0_i4 = 0.0;  parameter real q0_i5 = 0.0;  parameter real q0_i6 = 0.0;  parameter real q0_i7 = 0.0;
    parameter real q0_p0 = 0.0;  parameter real q0_p1 = 0.0;  parameter real q0_p2 = 0.0;  parameter real q0_p3 = 0.0;
    parameter real q0_p4 = 0.0;  parameter real q0_p5 = 0.0;  parameter real q0_p6 = 0.0;  parameter real q0_p7 = 0.0;

    // i_ui and i_up (A per word unit): centre, fitted range, cubic coefficients
    parameter real pi_xc = 1.0;  parameter real pi_xlo = 0.5;  parameter real pi_xhi = 1.35;
    parameter real pi_c0 = 0.0;  parameter real pi_c1 = 0.0;   parameter real pi_c2 = 0.0;  parameter real pi_c3 = 0.0;
    parameter real pp_xc = 1.0;  parameter real pp_xlo = 0.5;  parameter real pp_xhi = 1.35;
    parameter real pp_c0 = 0.0;  parameter real pp_c1 = 0.0;   parameter real pp_c2 = 0.0;  parameter real pp_c3 = 0.0;

    // VC_b(VINT), V, per band b = 0..7
    parameter real b0_xc = 1.0;  parameter real b0_xlo = 0.9;  parameter real b0_xhi = 1.35;
    parameter real b0_c0 = 0.0;  parameter real b0_c1 = 0.0;   parameter real b0_c2 = 0.0;  parameter real b0_c3 = 0.0;
    parameter real b1_xc = 1.0;  parameter real b1_xlo = 0.9;  parameter real b1_xhi = 1.35;
    parameter real b1_c0 = 0.0;  parameter real b1_c1 = 0.0;   parameter real b1_c2 = 0.0;  parameter real b1_c3 = 0.0;
    parameter real b2_xc = 1.0;  parameter real b2_xlo = 0.9;  parameter real b2_xhi = 1.35;
    parameter real b2_c0 = 0.0;  parameter real b2_c1 = 0.0;   parameter real b2_c2 = 0.0;  parameter real b2_c3 = 0.0;
    parameter real b3_xc = 1.0;  parameter real b3_xlo = 0.9;  parameter real b3_xhi = 1.35;
    parameter real b3_c0 = 0.0;  parameter real b3_c1 = 0.0;   parameter real b3_c2 = 0.0;  parameter real b3_c3 = 0.0;
    parameter real b4_xc = 1.0;  parameter real b4_xlo = 0.9;  parameter real b4_xhi = 1.35;
    parameter real b4_c0 = 0.0;  parameter real b4_c1 = 0.0;   parameter real b4_c2 = 0.0;  parameter real b4_c3 = 0.0;
    parameter real b5_xc = 1.0;  parameter real b5_xlo = 0.9;  parameter real b5_xhi = 1.35;
    parameter real b5_c0 = 0.0;  parameter real b5_c1 = 0.0;   parameter real b5_c2 = 0.0;  parameter real b5_c3 = 0.0;
    parameter real b6_xc = 1.0;  parameter real b6_xlo = 0.9;  parameter real b6_xhi = 1.35;
    parameter real b6_c0 = 0.0;  parameter real b6_c1 = 0.0;   parameter real b6_c2 = 0.0;  parameter real b6_c3 = 0.0;
    parameter real b7_xc = 1.0;  parameter real b7_xlo = 0.9;  parameter real b7_xhi = 1.35;
    parameter real b7_c0 = 0.0;  parameter real b7_c1 = 0.0;   parameter real b7_c2 = 0.0;  parameter real b7_c3 = 0.0;

    // A cubic on [xlo, xhi], straight lines with the end slopes beyond, clamped at 0.
    analog function real fit3;
        input x, xc, xlo, xhi, c0, c1, c2, c3;
        real x, xc, xlo, xhi, c0, c1, c2, c3;
        real xe, u, y;
        begin
            xe = min(max(x, xlo), xhi);
            u = xe - xc;
            y = c0 + u*(c1 + u*(c2 + u*c3));
            y = y + (x - xe)*(c1 + u*(2.0*c2 + 3.0*c3*u));
            fit3 = max(y, 0.0);
        end
    endfunction

    // The same above xlo; below xlo a power law y_lo (x/xlo)^p through 0 at x = 0, with p set so that
    // value and slope match at xlo (p = slope xlo / y_lo); the straight line, clamped at 0, where
    // the fit's value or slope at xlo is not positive.
    analog function real fit3z;
        input x, xc, xlo, xhi, c0, c1, c2, c3;
        real x, xc, xlo, xhi, c0, c1, c2, c3;
        real u, ylo, slo, p;
        begin
            u = xlo - xc;
            ylo = c0 + u*(c1 + u*(c2 + u*c3));
            slo = c1 + u*(2.0*c2 + 3.0*c3*u);
            if (x < xlo && ylo > 0.0 && slo > 0.0 && xlo > 0.0) begin
                p = slo*xlo/ylo;
                fit3z = ylo*pow(max(x, 0.0)/xlo, p);
            end else
                fit3z = fit3(x, xc, xlo, xhi, c0, c1, c2, c3);
        end
    endfunction

    // One segment's share of a table's linear interpolation: (yb - ya) times the fraction of
    // [xa, xb] that lies below x (0 below xa, 1 above xb); y0 plus the sum over the segments is the
    // interpolation, held at the end values beyond the points.
    analog function real seg;
        input x, xa, xb, ya, yb;
        real x, xa, xb, ya, yb;
        begin
            seg = (yb - ya)*min(max((x - xa)/(xb - xa), 0.0), 1.0);
        end
    endfunction

    // a 0/1 V logic input as a weight in [0, 1]
    analog function real bit;
        input v;
        real v;
        begin
            bit = min(max(v, 0.0), 1.0);
        end
    endfunction

    real vi, s2, s1, s0, w_up, w_dn, icpi_w, icpp_w, i_i, i_p, vcb, r_op, u_op, q0i, q0p;
    real g_up, g_dn, g_q;

    analog begin
        vi = V(vint);
        w_up = bit(V(up));
        w_dn = bit(V(dn));
        s2 = bit(V(b2));
        s1 = bit(V(b1));
        s0 = bit(V(b0));

        // the DAC words ICPI and ICPP
        icpi_w = 8.0*bit(V(icpi3)) + 4.0*bit(V(icpi2)) + 2.0*bit(V(icpi1)) + bit(V(icpi0));
        icpp_w = 8.0*bit(V(icpp3)) + 4.0*bit(V(icpp2)) + 2.0*bit(V(icpp1)) + bit(V(icpp0));

        // I_I = ICPI i_ui(VINT), I_P = ICPP i_up(VINT)
        i_i = icpi_w*fit3(vi, pi_xc, pi_xlo, pi_xhi, pi_c0, pi_c1, pi_c2, pi_c3);
        i_p = icpp_w*fit3(vi, pp_xc, pp_xlo, pp_xhi, pp_c0, pp_c1, pp_c2, pp_c3);

        // VC_b(VINT): the follower's output under the ring's load, band-weighted
        vcb = (1-s2)*(1-s1)*(1-s0)*fit3z(vi, b0_xc, b0_xlo, b0_xhi, b0_c0, b0_c1, b0_c2, b0_c3)
            + (1-s2)*(1-s1)*s0    *fit3z(vi, b1_xc, b1_xlo, b1_xhi, b1_c0, b1_c1, b1_c2, b1_c3)
            + (1-s2)*s1    *(1-s0)*fit3z(vi, b2_xc, b2_xlo, b2_xhi, b2_c0, b2_c1, b2_c2, b2_c3)
            + (1-s2)*s1    *s0    *fit3z(vi, b3_xc, b3_xlo, b3_xhi, b3_c0, b3_c1, b3_c2, b3_c3)
            + s2    *(1-s1)*(1-s0)*fit3z(vi, b4_xc, b4_xlo, b4_xhi, b4_c0, b4_c1, b4_c2, b4_c3)
            + s2    *(1-s1)*s0    *fit3z(vi, b5_xc, b5_xlo, b5_xhi, b5_c0, b5_c1, b5_c2, b5_c3)
            + s2    *s1    *(1-s0)*fit3z(vi, b6_xc, b6_xlo, b6_xhi, b6_c0, b6_c1, b6_c2, b6_c3)
            + s2    *s1    *s0    *fit3z(vi, b7_xc, b7_xlo, b7_xhi, b7_c0, b7_c1, b7_c2, b7_c3);

        // R_OP(VC) (equation 9), measured against VC; the end values beyond the points' range
        u_op = min(max(V(vc), rop_xlo), rop_xhi) - rop_xc;
        r_op = rop_c0 + u_op*(rop_c1 + u_op*rop_c2);

        // q0_i(VINT), q0_p(VINT): linear interpolation in the table, the end values beyond it
        q0i = q0_i0 + seg(vi, q0_x0, q0_x1, q0_i0, q0_i1) + seg(vi, q0_x1, q0_x2, q0_i1, q0_i2)
            + seg(vi, q0_x2, q0_x3, q0_i2, q0_i3) + seg(vi, q0_x3, q0_x4, q0_i3, q0_i4)
            + seg(vi, q0_x4, q0_x5, q0_i4, q0_i5) + seg(vi, q0_x5, q0_x6, q0_i5, q0_i6)
            + seg(vi, q0_x6, q0_x7, q0_i6, q0_i7);
        q0p = q0_p0 + seg(vi, q0_x0, q0_x1, q0_p0, q0_p1) + seg(vi, q0_x1, q0_x2, q0_p1, q0_p2)
            + seg(vi, q0_x2, q0_x3, q0_p2, q0_p3) + seg(vi, q0_x3, q0_x4, q0_p3, q0_p4)
            + seg(vi, q0_x4, q0_x5, q0_p4, q0_p5) + seg(vi, q0_x5, q0_x6, q0_p5, q0_p6)
            + seg(vi, q0_x6, q0_x7, q0_p6, q0_p7);

        // VINT's ends: the integral pump fades over the last v_end inside [vint_min, vint_max]
        g_up = min(max((vint_max - vi)/v_end, 0.0), 1.0);
        g_dn = min(max((vi - vint_min)/v_end, 0.0), 1.0);
        g_q = (q0i > 0.0) ? g_up : g_dn;

        // C_INT dVINT/dt = I_I (up g_up - dn g_dn) + (q0_i(VINT)/t_ov) min(up, dn) g_q
        //                  - rst (VINT - vint_rst)/r_rst
        I(vint) <+ c_int*ddt(vi);
        I(vint) <+ -(i_i*(w_up*g_up - w_dn*g_dn) + (q0i/t_ov)*min(w_up, w_dn)*g_q);
        I(vint) <+ bit(V(rst))*(vi - vint_rst)/r_rst;

        // C_DEC dVC/dt = (VC_b(VINT) - VC)/R_OP(VC) + I_P (up - dn) + (q0_p(VINT)/t_ov) min(up, dn)
        I(vc) <+ c_dec*ddt(V(vc));
        I(vc) <+ -((vcb - V(vc))/r_op + i_p*(w_up - w_dn) + (q0p/t_ov)*min(w_up, w_dn));

        // while UP or DN ramps between 0 and 1, steps of at most h_ramp (model/model.tcl: 1 ps by
        // default). ngspice's dac_bridge posts a breakpoint at the start and at the end of each
        // ramp, so that trap takes a ramp as one linear step; the bound refines the steps inside
        // it (without it the loop bench's 3 us preset run moves by 0.25 ps at most)
        if ((w_up > 0.0 && w_up < 1.0) || (w_dn > 0.0 && w_dn < 1.0))
            $bound_step(h_ramp);
    end
endmodule
