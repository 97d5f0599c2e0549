# Inputs of tests/test_supply.tcl's tests of the transistor loop deck's mechanics

Small ngspice decks for two pieces of benches/loop.sp and scripts/loop_deck.tcl:

- The open-loop passes' stops (loop.sp's blocks "pass 1 stops", "pass 2 stops" and "pass 3
  stops", one text): each case's line `* @PASS_STOPS@` is replaced by the block. FB is a pulse
  through 1 kohm into 20 fF (20 ps), VDD_IP 1.8 V, so vth = 0.9 V; the pass runs at most 80 ns at
  25 ps. The case prints the pass's last time point (tend) and FB's second and fourth rising
  edges from the stopped pass (s2, s4), then runs the same pass whole and prints them again (w2,
  w4).

| file | FB | answer |
|---|---|---|
| `pass_edges.sp` | starts low; rises at 3 ns + k 10 ns (crossing 0.9 V about 3.11 + 10 k ns) | the pass stops at the first point after the fourth rising edge (33.11 ns): tend within 25 ps after s4; s2 and s4 equal w2 and w4 |
| `pass_starts_high.sp` | starts high, falls at 3 ns, rises at 8 ns + k 10 ns | the fourth rising edge is the one at 38.11 ns (meas counts rises from the start, and so do the stops); tend just after it; s = w |
| `pass_few_edges.sp` | rises at 3 ns + k 30 ns: three rising edges in 80 ns | the pass runs to its end (tend = 80 ns) and is not resumed past it; the fourth edge's measure fails |

- The time-step grid (loop_deck.tcl's options fine_step and fine_windows): `grid_step.sp` has
  the line `* grid: none`, which the test replaces by loopdeck::set_grid's source (5 ps through
  20 to 25 ns and 60 to 61 ns). Its node is a 10 MHz sine into an RC, slow enough that the 25 ps
  bound of `tran 25p 100n` sets the step elsewhere. Answer: no step longer than 5 ps (and 1 fs)
  inside either window, steps of 25 ps outside them.
