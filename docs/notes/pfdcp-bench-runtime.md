# PFD and pump offset bench: 2 to 3.5 minutes a sample for one lock point

**Seen.** benches/pfdcp.sp as of commit 7f58336 measured the N = 8 lock point only, in 2 to 3.5
minutes of one core a mismatch sample (the 20 samples: 28.5 minutes on two cores); its run at tt
without mismatch took 188.6 s of processor time (4:39 wall on a loaded machine, `/usr/bin/time` of
`signoff sim signoff/pll.toml pfdcp --corner tt -j 1 --samples 0`). The row also needed the N = 4
point, where the loop's static phase error is largest (docs/sweep_n.md: -46 to -65 ps).

**Cause.** Every time point costs about the same (the ring, its buffer, the divider and the root
buffer switch all the time), and the run took 28,600 of them: three lock trials of about 3,200
points (10 ps steps at most, the first to 32 ns), then a separate run at zero skew and two more
charge runs of 6,250 points each (5 ps steps at most everywhere, to 31 ns). The zero-skew run
repeated the trial that held (the same circuit, .ic and VINT); the first trial started 66 mV below
the tt lock VINT with a slope guess 10% high, so tt needed three trials; ngspice kept every node of
the netlist; each operating point first tried plain Newton iterations, which fail here (then gmin
stepping). Scratch runs (tt, the lock point): 5 ps only where the charge is made (0.2 ns before each
measured REF edge to 1.5 ns after) and 25 ps elsewhere moved the charge by 0.0014 fC at N = 8 (0.05
ps) and took 1,850 points; 20 ps throughout moved it by 0.047 fC (1.5 ps).

**Fix.** A bound on the time step (benches/pfdcp_step.va, $bound_step, compiled by openvaf at the
start of each run): 5 ps in the two windows of the measured REF edges, 25 ps elsewhere. Every lock
trial is the charge measure's run at zero skew (30.1 ns, the same tran), so the trial that holds is
the run at zero skew (the charge measure reads it, pq_have0 = 1). The first trial is at the point's
tt lock VINT, with its tt VINT - VC for the .ic and its tt slope; N = 4's first trial moves as far
as N = 8's lock moved (the sample's mismatch moves both alike: over six samples the two moved within
0.5 mV of each other in five, 1.05 mV at most; build/pfdcp/r3-mc6). The charge search's first slope
guess is the point's tt slope (31 and 18 uA in place of 20). Only v(clk_out), v(vc), i(vvint) and
v(vdd_ip) are saved; `.options noopiter` goes straight to gmin stepping (the same operating point
within 0.3 mV on every node, about 0.4 s less a run). A trial that holds with its .ic offset more
than 1 mV from the one it measured runs again at the same point (3 of 20 samples at N = 8, whose
first trial holds in 6). Runs (commit 00a7078, extraction of ebb_vco, `/usr/bin/time`): tt without
mismatch, both points, 38.7 s of processor time (5 transients; build/pfdcp/f-tt); ss 122.1 s (16
transients: ss's N = 8 point needs band 0 and 8 trials; build/pfdcp/f-ss); ff 113.1 s (12;
build/pfdcp/f-ff); the 20 samples at tt, both points, 1152 s (57.6 s a sample, 9:47 wall on two
cores; build/pfdcp/run-mc2).
