# Model: static phase error 3.6 ps off the pump's charge balance, and wandering

**Seen.** The first closed-loop run of the behavioural loop from the loop bench's preset (test input
tests/cases/model/params_tt.tcl, N = 7 to 8 at 0.6 us, 2.2 us, largest step 100 ps) settled at a
REF-to-FB offset of -58.9 ps, where the charge balance q0_i / I_I (1.5 fC over 27.19 uA) gives
-55.2 ps; after the first correction below the offset still wandered by about 1 ps over 50 REF
cycles (-56.5 to -57.7 ps, with a step of 0.3 ps between two cycles near 1.92 us).

**Cause.** Three things, found one after the other from the PFD's event times (eprint) and the
VINT samples:
1. ngspice's d_dff adds the output's fall delay to its reset delay: reset to Q took 20 ps, not the
   10 ps of reset_delay alone, so UP and DN overlapped by 467 ps instead of pfd_t_rst = 457 ps and
   the static charge, delivered over the overlap, was 2% too large.
2. The overlap charge was (q0/t_ov) up dn; over the common falling ramp of UP and DN the product is
   quadratic in time, and where one step spanned that 10 ps ramp trap integrated it by 50% too much
   (457.0 ps of overlap integral against 455.35 ps).
3. With ngspice's default tolerances (reltol 1e-3: 1.16 mV on VINT, whose change per REF cycle is a
   few uV) the step that crossed the falling ramp was accepted with VINT rising by 1.62 uV where the
   overlap current's charge gives 0.41 uV, 49 aC too much in each cycle; whether a step crossed the
   ramp or resolved it changed with the step pattern, hence the wander.

**Fix.** The reset delay (d_buffer) is pfd_t_rst less the AND, the OR and the flip-flops' 20 ps;
the static charge is (q0/t_ov) min(up, dn), linear over the common ramp, with t_ov = pfd_t_rst;
model/ebb_filt.va bounds the step to 1 ps while UP or DN ramps; the deck runs with
`.options reltol=1e-6 vntol=1e-9`, which cost no run time (1.5 s for the 2.2 us run). The same run
then settled at -55.5 ps (h_edge 1 ps) and -55.3 ps (h_edge 0.2 ps) without wander, the FB bridge
adding at most h_edge; its offsets at largest steps of 100, 200 and 500 ps agree with a 20 ps run
within 0.24, 0.39 and 0.40 ps (1 ns: 11 ps, too coarse). tests/test_model.tcl holds the static
offset to -q0_i / I_I within 1.5 ps.
