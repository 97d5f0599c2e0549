# Characterisation and oscillator benches: the root buffer's parallel devices

**Seen.** The characterisation (scripts/char.tcl) took 93 to 123 s of processor time a corner
(its header, commit 2adc1cf), and the model bench that runs it 2.05 processor-minutes at tt in all (build/me/model-base, commit c0152f7, load average 7); the oscillator bench 44 s a run at
tt (build/me/vco-base). In a scratch run of the N = 8 operating point at tt (18 ns, 739 time
points, 3177 Newton iterations; build/me/prof/a0.sp) the matrix load was 1.9 of the 3.0 s of
analysis. Of the 237 transistors of every oscillator deck (ebb_vco as extracted 37, ebb_div 122,
ebb_outbuf 23, ebb_bias 15, the root buffer 40), the root buffer sky130_fd_sc_hd__clkbuf_16 is 40
devices in four groups: 16 output pfets, 16 output nfets, 4 and 4 in its first stage, each group
one model, width and length, one gate and bulk, the channel between the same two nets (half the
group with drain and source swapped), no junction areas. The divider bench already joins them
(note "Divider bench: run time of a trial"). Besides: the PFD and q0 runs ran to 28 ns for the
cycles of REF edges 1 and 2; the five first passes, the three R_OP points at fixed VINT, the
rop_target point, the reset run and the C_INT run were each a deck of its own (a load of the
netlist and the kit's models each: 1.25 s for the oscillator's circuit, 1.8 s for the core's);
the model's controller was Verilated in every model and loop bench run (9 s of processor time, of
which the C++ compile nearly all), and the loop bench's model run does not use it (logic 0).

**Cause.** Every time step evaluates each device, parallel or not: the root buffer was a sixth of
the devices and a fifth of the load time (1.46 s joined against 1.88 s, the scratch run above).
Edge 1's cycle alone gives the PFD's figures within 4e-4 of q0_i (0.3 aC), 1e-3 of q0_p (6 aC),
2e-5 of the reset pulse and 2e-4 of the skews of the mean of edges 1 and 2 (tt), and the run to
18 ns has two REF edges in place of three. A deck per run reloads what `alterparam` and `reset`
keep.

**Fix.** The root buffer's devices joined into 4 of multiplicity 16, 16, 4 and 4 (m, which the kit's
models apply to every current and charge; their mismatch term reads the subckt parameter mult, so
the corners are the same circuit): in the characterisation's decks by char::join_parallel from the
kit's own netlist (char_clkbuf_16_joined, beside the unchanged copy that the loop deck uses), in
benches/vco.sp and benches/vcox.sp as subckts of their own (tests/test_vco.tcl and test_vcox.tcl
compare them with the kit's cell joined). The N = 8 operating point: the same 739 points, f and VC
to 7 digits, 2.3 against 3.2 s. The PFD and q0 runs to 18 ns, edge 1's cycle. Decks: core (reset
and C_INT runs), op1 (first passes and the R_OP points at fixed VINT), op (second passes and the
rop_target point, none where op_8 is that point). The model bench's and the loop bench's
controller compiled by iverilog (under 0.1 s) and run through ngspice's ivlng printed the same
cold-start figures to the last digit (build/me/mb-ivl against mb-vl), and was not kept: the
specification's model runs the Verilated controller, and no bench used the option. Commit c0152f7 and this one in turn on the loaded machine
(signoff sim, -j 1, processor time, load average 7 to 19; build/me/P-base-*, P-new-*): the
oscillator bench's two runs a corner 80.9 against 101.3 s at tt, 86.3 against 100.5 s at ss, 91.5
against 113.4 s at ff, every figure within 1.7e-5 (kv_b3 at ss 125 C; the rest within 2e-7);
the drawn-block bench 27.5 against 35.3 s at tt, fmax within 4e-6; the model bench 121 against
148 s at tt, 104 against 124 s at ss, 185 against 223 s at ff, cold_lock_us, bw and peaking
within one unit of their last digit; the sweep's deck alone 41.7 against 55.0 s, the two run side
by side (build/me/prof/ab). The targets of half the characterisation's time and 1.5 minutes for
the model bench are not reached by these: the divider (122 of the 201 devices left) and the
Newton iterations (4.3 a time point, not moved by abstol or chgtol in a scratch run) set the rest.
