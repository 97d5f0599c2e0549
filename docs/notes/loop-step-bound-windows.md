# Loop and supply decks: the step cannot be left free outside the windows that are read

**Seen.** Three hand runs of the transistor loop deck (benches/loop.sp as scripts/loop_deck.tcl
makes it, at tt, commit c0152f7 with the changes named here; the run folders' start-up file,
`SPICE_USERINIT_DIR`, the machine loaded; processor time by /usr/bin/time), each against the same
deck unchanged (build/me/tt_base: 477 s; its figures those of the CI run, to the printed digit):
- The open-loop passes alone (build/me/pexp). At most 25 ps a step: FB at 1.15 V in band 3
  (pass 2) 104.545 MHz, 27.4 s for the three passes, pass 3 1,740 points (17 rejected). With the
  step left to the truncation-error control (`tran 25p 80n 0 400p`): 104.139 MHz, 0.39% slower,
  19.6 s, pass 3 708 points and 250 rejected. At most 5 ps: 104.577 MHz (0.03% faster than at
  25 ps), 112 s.
- The main run with its step left to the truncation control until 10 ns before the figures'
  window and at most 25 ps in it (build/me/tt_free400: the bound from a bench-only XSPICE
  `square` source on a node of its own, whose transitions are temporary breakpoints every 25 ps;
  the XSPICE device cut trtol to 1, see below, so that the free step averaged 17.7 ps and the
  window's 8 ps). The REF-to-FB offsets followed the 25 ps run within 1.1 ps up to 1.7 us; 100 ns
  after the bound came on they had fallen from 28.7 to 7.3 ps, and at 2.2 us they were still
  2.5 ps under it: static_phase_error_ps 14.06 against 23.31, offset_spread_ps 14.9 against 4.9,
  period_pkpk_ps 3.28 against 2.49. The run took 1178 s.
- The supply bench's 5 ps grid made by the same kind of source in place of the PWL corners
  (build/me/sup_tt_sq against build/me/sup_tt_base, the supply deck as benches/supply.tcl makes it):
  1,265 points in the up step's 5.5 ns grid against 4,859, and 304 s against 300 s; but every
  CLK_OUT period inside the grid came 3 to 5 ps shorter, and period_dev_ps read 13.54 against
  10.56 ps (period_locked_pkpk_ps 7.22 against 3.25: its last period lies in the grid).

**Cause.** The ring's simulated period depends on how the step is chosen. At most 25 ps (50 steps
of the 800 MHz cycle) it is within 0.03% of the result at 5 ps; at the truncation control's own
step (trtol 7: about 56 ps on average in this circuit, which always has some node switching, in a
300 ns main run with the step free, build/me/tt_dbg) it
is 0.39% long. A change of the step's rule in the middle of a run is therefore a step of the
ring's frequency, and the loop answers it as it answers any frequency step: a phase transient that
decays on its slow pole, about 0.2 us at tt and 0.38 us at ss (the N step's own offset, 4.2 ns at
0.4 us at ss, is 105 ps when the window opens at 1.8 us and 31 ps at 2.2 us). The windows are
read on that tail, so no change of rule can come before them, and even one between two fine
rules (17.7 ps free, 8 ps in the grid) moved the figures by 9 ps. A grid of temporary breakpoints
is not a clean bound either: where the truncation control wants a step near the grid's, each
landing leaves a short step and the step grows back by at most a factor of two at a time (8 ps on
average through a 25 ps grid), and in the 5 ps grid the periods came 0.3% short, ten times what a
uniform 5 ps step does. A step that is fine enough for the ring (trtol 1: 17.7 ps on average) costs
more points than the 25 ps bound; one left coarse throughout saved 28% of the
processor time on the passes (with many rejected steps) and makes every edge coarser.
Besides: any XSPICE `A` device makes ngspice cut trtol from 7 to 1 for the whole circuit
("Reducing trtol to 1 for xspice 'A' devices"), unless the control block sets `xtrtol`.

**Not changed.** Both decks keep at most 25 ps a step through every run, and the supply bench its
PWL grid. The main run's length is set by the N step's tail at ss, and the passes' results (the
band, at ss 1.6 mV from the band rule's edge in band 1) by their own steps.
