# Model: the FB bridge fired up to one time step late

**Seen.** In the behavioural loop (model/model.tcl), an open-loop run with the oscillator at a
constant 700 MHz, N = 7 and the first FB edge placed at 5 ns (test input
tests/cases/model/params_tt.tcl, band 3, `model::run` with `events 1`) gave d_fb events 49.0 ps
after the known FB edges (beyond the bridge's stated 26 ps) at a largest step of 100 ps, 15.0 ps at
20 ps and 2.5 ps at 5 ps; the 5 ps run took 3.1 s for 400 ns against 0.2 s at 100 ps.

**Cause.** XSPICE's adc_bridge compares its input with the threshold only at the analog time
points and fires at the first point past the crossing: FB (the threshold 0 on sin(2 pi phi_fb))
is late by up to one step, and nothing places a time point at the crossing.

**Fix.** model/ebb_osc.va bounds the step towards each FB rising edge: `$bound_step(max(h_edge,
half the time to the next integer of phi_fb at the present f/N))`, so the steps halve towards the
crossing and the last point before it lies within h_edge of it. REF needs no bound: its bridge fires
at the end of REF's 50 ps ramp, a breakpoint of the pulse source, and the FB bridge carries 25 ps
more delay so that the flip-flops compare the two VDD/2 crossings. The same open-loop run then gave
0.94 ps at h_edge = 1 ps and 0.058 ps at 0.2 ps (the default), at a largest step of 100 ps, in
0.28 s (h_edge 1 ps at a largest step of 500 ps: 0.20 to 0.49 ps). In the closed loop from the loop
bench's preset (2.2 us) the error spread from 0.007 to 1.0 ps at h_edge = 1 ps, and with the final
deck (h_edge 0.2 ps) from 0.00 to 0.20 ps over its 220 FB edges at largest steps of 100, 200 and
500 ps. The tests (tests/test_model.tcl) hold the bound (error at most 0.25 ps) and show the error
without it (10 to 100 ps at a 100 ps step).
