// ebb-anchor PFD and pump offset bench (benches/pfdcp.sp): the bound on the transient's time step.
//
// Not a circuit element: one terminal, no current (I(p) <+ 0 on ground), no state; it only bounds
// ngspice's next time step through $bound_step, so that the fine step is taken where the charge is
// measured and a coarser one elsewhere. benches/pfdcp.sp compiles it at the start of each run
// (openvaf --target_cpu generic, into the run's folder) and loads it with pre_osdi.
//
// The bound at time t:
//   fine     inside a window [t0 + k per + wa, t0 + k per + wb], k = 0 .. nw - 1 (the REF edges
//            whose cycles are measured: the PFD's and both pumps' pulses and their recovery);
//   coarse   elsewhere, except that before a window the bound is the time left to its start (at
//            least fine), so that no step crosses into a window.
// tests/test_pfdcp.tcl runs it on a known circuit and reads the steps taken.
`include "disciplines.vams"

module pfdcp_step(p);
    inout p;
    electrical p;
    parameter real t0 = 15e-9;
    parameter real per = 10e-9;
    parameter real nw = 2;
    parameter real wa = 0.2e-9;
    parameter real wb = 1.5e-9;
    parameter real fine = 5e-12;
    parameter real coarse = 25e-12;
    real t, k, ts, b;
    analog begin
        t = $abstime;
        b = coarse;
        // the first window that has not ended yet
        k = floor((t - t0 - wb) / per) + 1;
        if (k < 0)
            k = 0;
        if (k < nw) begin
            ts = t0 + k * per + wa;
            if (t >= ts - 1e-15)
                b = fine;
            else
                b = min(coarse, max(fine, ts - t));
        end
        $bound_step(b);
        I(p) <+ 0;
    end
endmodule
