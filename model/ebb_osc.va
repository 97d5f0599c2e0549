// ebb-anchor behavioural model: the regulated ring oscillator and the feedback divider.
//
// The model is not the IP: this is an ideal phase integrator standing for the transistor ring,
// its output buffer and the TSPC divider (the oscillator of "Adaptive Bandwidth DLLs and PLLs
// using Regulated Supply CMOS Buffers", section PLL Design, Figure 7, reduced to its phase).
//
// Ports (all voltages to ground; inputs draw no current):
//   vc          the ring's regulated supply VC (V)
//   b2 b1 b0    band bits, 0 or 1 V (band code B = 4 b2 + 2 b1 + b0; 0 is the fastest band)
//   n3..n0      divide ratio bits, 0 or 1 V (N = 8 n3 + 4 n2 + 2 n1 + n0)
//   fosc        output: the oscillator frequency f in GHz (an output column: nothing in the loop
//               reads it; R_OP follows VC, in ebb_filt)
//   phi         output: the oscillator phase in cycles, phi = idt(f)
//   fbw         output: the divided phase as a smooth wave, sin(2 pi phi_fb); FB rises where it
//               crosses 0 upwards (phi_fb an integer)
//
// Equations:
//   F_b(VC)  = c0 + c1 u + c2 u^2 + c3 u^3,  u = VC - xc     band b's measured frequency against VC,
//              a cubic fitted to the oscillator bench's points on [xlo, xhi], extended beyond them
//              by straight lines with the end slopes, and clamped at 0 (never negative): the ring
//              stops at VC = 0
//   f        = sum over b of w_b F_b(VC)   (GHz), with w_b the band bits' multilinear weights
//              (w_b = 1 for the band that the bits code; the bits' 0-to-1 ramps blend two bands)
//   K_V      = dF_b/dVC  (the oscillator gain of equation 8 is this slope at the operating point)
//   phi      = idt(f)                              (cycles)
//   N        = 8 n3 + 4 n2 + 2 n1 + n0, at least 1
//   phi_fb   = idt(f / N) + phi_fb0               (cycles; dividing inside the integral keeps the
//              divided phase continuous when N steps, and the time step at the reference's scale)
//   fbw      = sin(2 pi phi_fb)
// Time step: while the next FB rising edge is near, the step is bounded by
//   $bound_step(max(h_edge, (floor(phi_fb) + 1 - phi_fb) N / (2 f)))
// so that the steps halve towards the crossing and the crossing falls within h_edge of a time
// point (the XSPICE bridge that turns fbw into FB sees it at the first point after it).

`include "constants.vams"
`include "disciplines.vams"

module ebb_osc(vc, b2, b1, b0, n3, n2, n1, n0, fosc, phi, fbw);
    input vc, b2, b1, b0, n3, n2, n1, n0;
    output fosc, phi, fbw;
    electrical vc, b2, b1, b0, n3, n2, n1, n0, fosc, phi, fbw;

    // the initial divided phase (cycles) and the edge step bound (s)
    parameter real phi_fb0 = 0.0;
    parameter real h_edge = 1e-12 from (0:inf);

    // F_b(VC), GHz: centre xc, fitted range [xlo, xhi] (V), cubic coefficients c0..c3 (GHz/V^k)
    parameter real b0_xc = 1.0;  parameter real b0_xlo = 0.9;  parameter real b0_xhi = 1.3;
    parameter real b0_c0 = 0.0;  parameter real b0_c1 = 0.0;   parameter real b0_c2 = 0.0;  parameter real b0_c3 = 0.0;
    parameter real b1_xc = 1.0;  parameter real b1_xlo = 0.9;  parameter real b1_xhi = 1.3;
    parameter real b1_c0 = 0.0;  parameter real b1_c1 = 0.0;   parameter real b1_c2 = 0.0;  parameter real b1_c3 = 0.0;
    parameter real b2_xc = 1.0;  parameter real b2_xlo = 0.9;  parameter real b2_xhi = 1.3;
    parameter real b2_c0 = 0.0;  parameter real b2_c1 = 0.0;   parameter real b2_c2 = 0.0;  parameter real b2_c3 = 0.0;
    parameter real b3_xc = 1.0;  parameter real b3_xlo = 0.9;  parameter real b3_xhi = 1.3;
    parameter real b3_c0 = 0.0;  parameter real b3_c1 = 0.0;   parameter real b3_c2 = 0.0;  parameter real b3_c3 = 0.0;
    parameter real b4_xc = 1.0;  parameter real b4_xlo = 0.9;  parameter real b4_xhi = 1.3;
    parameter real b4_c0 = 0.0;  parameter real b4_c1 = 0.0;   parameter real b4_c2 = 0.0;  parameter real b4_c3 = 0.0;
    parameter real b5_xc = 1.0;  parameter real b5_xlo = 0.9;  parameter real b5_xhi = 1.3;
    parameter real b5_c0 = 0.0;  parameter real b5_c1 = 0.0;   parameter real b5_c2 = 0.0;  parameter real b5_c3 = 0.0;
    parameter real b6_xc = 1.0;  parameter real b6_xlo = 0.9;  parameter real b6_xhi = 1.3;
    parameter real b6_c0 = 0.0;  parameter real b6_c1 = 0.0;   parameter real b6_c2 = 0.0;  parameter real b6_c3 = 0.0;
    parameter real b7_xc = 1.0;  parameter real b7_xlo = 0.9;  parameter real b7_xhi = 1.3;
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

    real s2, s1, s0, vcx, f, fhz, nd, pfb, tnext;

    analog begin
        // band bits as weights in [0, 1]
        s2 = min(max(V(b2), 0.0), 1.0);
        s1 = min(max(V(b1), 0.0), 1.0);
        s0 = min(max(V(b0), 0.0), 1.0);
        vcx = V(vc);

        // f = sum_b w_b F_b(VC), GHz
        f = (1-s2)*(1-s1)*(1-s0)*fit3(vcx, b0_xc, b0_xlo, b0_xhi, b0_c0, b0_c1, b0_c2, b0_c3)
          + (1-s2)*(1-s1)*s0    *fit3(vcx, b1_xc, b1_xlo, b1_xhi, b1_c0, b1_c1, b1_c2, b1_c3)
          + (1-s2)*s1    *(1-s0)*fit3(vcx, b2_xc, b2_xlo, b2_xhi, b2_c0, b2_c1, b2_c2, b2_c3)
          + (1-s2)*s1    *s0    *fit3(vcx, b3_xc, b3_xlo, b3_xhi, b3_c0, b3_c1, b3_c2, b3_c3)
          + s2    *(1-s1)*(1-s0)*fit3(vcx, b4_xc, b4_xlo, b4_xhi, b4_c0, b4_c1, b4_c2, b4_c3)
          + s2    *(1-s1)*s0    *fit3(vcx, b5_xc, b5_xlo, b5_xhi, b5_c0, b5_c1, b5_c2, b5_c3)
          + s2    *s1    *(1-s0)*fit3(vcx, b6_xc, b6_xlo, b6_xhi, b6_c0, b6_c1, b6_c2, b6_c3)
          + s2    *s1    *s0    *fit3(vcx, b7_xc, b7_xlo, b7_xhi, b7_c0, b7_c1, b7_c2, b7_c3);
        fhz = 1e9*f;

        // N = 8 n3 + 4 n2 + 2 n1 + n0, at least 1
        nd = 8.0*min(max(V(n3), 0.0), 1.0) + 4.0*min(max(V(n2), 0.0), 1.0)
           + 2.0*min(max(V(n1), 0.0), 1.0) + min(max(V(n0), 0.0), 1.0);
        nd = max(nd, 1.0);

        // phi = idt(f); phi_fb = idt(f/N) + phi_fb0 (the initial phase is added outside the
        // integral: OpenVAF's idt starts from 0 in a transient with uic whatever its ic argument)
        pfb = idt(fhz/nd, 0.0) + phi_fb0;
        V(fosc) <+ f;
        V(phi) <+ idt(fhz, 0.0);
        V(fbw) <+ sin(2.0*`M_PI*pfb);

        // bound the step towards the next FB rising edge (phi_fb reaching the next integer)
        if (fhz > 1.0) begin
            tnext = (floor(pfb) + 1.0 - pfb)*nd/fhz;
            $bound_step(max(h_edge, 0.5*tnext));
        end
    end
endmodule
