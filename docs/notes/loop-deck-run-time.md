# Loop deck: 15 minutes a corner, most of it spent where nothing was read

**Seen.** The loop bench's transistor deck (benches/loop.sp as scripts/loop_deck.tcl makes it)
took 14.7 / 15.3 / 16.2 minutes at tt / ss / ff in the CI run of 508f401, and 860 s of processor
time in a hand run of the tt run folder's deck (build/loop/hand, the machine loaded, ngspice's
`rusage`): three open-loop passes of 23, 24 and 17 s, then the main run of 804 s. The main run
had 108,075 time points for its 2.6 us, about one every 25 ps, 4.5 Newton iterations each, and
the devices' evaluation took 606 s of it; the process grew to 1.3 GB.

**Cause.** Four things, taken one at a time on the same deck at tt:
- Every node kept: without a `.save`, ngspice stores every node and branch of the netlist (the
  extraction's and the core's, 2126 equations) at every point, where the deck and its figures read
  eight vectors. A `.save` of those eight gave the same loop_edges.txt, byte for byte, in 293 MB.
- Passes longer than their edges: each pass measures FB's second and fourth rising edges and ran
  a fixed 80 ns (60 ns for pass 3), sized for the slowest ring (420 MHz at ss, 125 C); at tt the
  fourth edges came at 53.6, 41.2 and 40.1 ns, and at ss the band search makes eight passes.
- The N step later than the comparison needs: the phase step's pull-in is over about 0.15 us
  after the enable, and the model comparison's largest departure on it comes at 99 ns (tt), yet
  the N step waited to 0.6 us, and the run 2.0 us after it.
- The step and the iterations are set by the circuit: the 25 ps bound (50 steps of the 800 MHz
  cycle, the known step for frequency) sets nearly every point, and the iteration count barely
  moves with the tolerances (an 80 ns pass: 14,324 iterations; 13,750 with reltol 2e-3, 13,905 with
  vntol 1e-5, 14,293 with abstol 1e-10); `.options bypass=1` cut 13% of the time but moved FB's
  period by 0.38%. None of these was taken: each changes the answer.

**Fix.** The deck saves only what it reads (`.save v(ref) v(fb) v(clk_out) v(vint) v(xdut.vc)
v(xdut.p1) v(vdd_ip) i(vsup)`); each pass runs on from one `stop` to the next (FB below the
threshold, above, ...) and is left at its fourth rising edge, still bounded by 80 / 60 ns: a stop
moves no time point, so the passes' results are the whole passes' to the last digit (band,
vint_start, tr and ten_main printed identically at tt); the N step comes at 0.3 us and the run ends
at 2.3 us, so that the window (the last 50 REF cycles) still opens 1.5 us after the step (note
"Loop bench: at ss the N step's tail still moved in the window with the pump table's words"). The
largest step stays 25 ps.

Runs (`signoff sim signoff/pll.toml loop --corner C -j 1 --out build/loop/C1`, extraction of
ebb_vco): the transistor deck took 7.6 / 8.2 / 7.7 minutes of wall time at tt / ss / ff (the
machine loaded, the characterisation beside it). The new tt deck and the old one run by hand at
once on the same inputs (build/loop/P1 and P0, the machine lightly loaded) took 384 and 471 s of
processor time (6.4 and 7.8 minutes; 293 MB and 1.31 GB): 18% less. The old deck's 14.7 minutes in
the CI run, and its 860 s in the first hand run, were a loaded machine's: on this machine a
Newton iteration of the deck costs from 0.8 to 1.7 ms with the load, so that only runs made side
by side compare. The figures against 508f401's CI run:
the static figures within 0.04 ps (tt) and 0.38 ps (ss) of static phase error, the same lock, power
within 0.001 mW; phase_step_err_pct the same (9.07, 10.66), n_step_err_pct 6.47 against 6.25 at tt
and 6.10 against 5.95 at ss (the N step now meets the phase step's tail, -56 ps at 0.3 us against
+4 ps at 0.6 us at tt, which moves the first cycle after the step by 0.26 MHz). The datasheet's
section "Loop results" has them all.
