# Logic bench: a target just beyond the range's end is held with a static phase error and reads locked

**Seen.** The logic bench for the reworked controller (`signoff sim signoff/pll.toml logic
--corner tt -j 1 --out build/logic/RUN1`, the model with the committed parameter files) expects a
target beyond a band's reach to end in a lock timeout and then the failure state or a retry.
Twelve of its cases did not: each target within a few % beyond the reach locked in the searched
band with VINT past the control range. 1.03 times band 0's frequency at vint_hi (model::freq)
locked with VINT 1.371 V at the end at tt (vint_hi 1.35 V), 1.279 V at ss (1.26 V) and 1.464 V at
ff (1.44 V); 0.97 times band 7's at vint_lo, and 0.75 times it, locked at 0.892 to 0.895 V and at
0.839 to 0.859 V (vint_lo 0.9 V); 2.4 GHz at N = 8 (REF 300 MHz) pulled VINT to 1.75 V within
the lock timeout's 512 cycles, the last lock window read fast and the retry went to band 1, so
unreachable_flagged read 0.

**First cause, fixed.** The model (model/ebb_filt.va, model/ebb_osc.va) carried each fitted curve
beyond the characterised points by a straight line, and nothing held VINT inside the range that
the characterisation measured: in the model every target from a few hundred MHz to a few GHz was
within some band's reach. The model's integral pump now fades to 0 over the last 5 mV inside the
characterised VINT range (commit c76ee19): the model's reach ends where what it knows ends, a
little short of the circuit's, whose pumps' compliance and regulator's headroom stop VINT
somewhat outside the control range. The model bench at tt gives the same figures with it
(build/me/model-tt-b against build/me/model-tt-a). With it, above (2.4 GHz) ends in the failure
state with CAL_HIGH, and restart_clears restarts from it (`signoff sim signoff/pll.toml logic
--corner tt -j 1 --out build/me/logic-b`, commit c76ee19 with the bench of this change).

**Second cause, open.** With VINT stopped at the end, the proportional pump alone keeps the loop in
phase: its charge moves VC by up to R_OP I_P with the pump on for a whole cycle, which moves the
frequency by up to dF_P = K_V R_OP I_P (at tt 336.9 MHz at band 0's top of 1514 MHz, 67.3 MHz at
band 7's bottom of 238.8 MHz: 22% and 28%; the bench prints it at each set). The loop then holds
the target with a static phase error of several ns (a scratch run of the retry's target, REF
56.8 MHz: every REF-to-FB offset of the last 50 REF cycles at -4.10 ns), its FB count is exact,
and the lock detector, which counts edges, reads it locked. In build/me/logic-b, 1.03 times band
0's top locked in band 0 with VINT at 1.348 V (tt), 0.97 and 0.75 times band 7's bottom locked in
band 7 with VINT at 0.900 to 0.901 V, and the retry's target locked in the searched band 0 at
0.9006 V, with no lock timeout. The circuit's proportional path works the same way, so it is
expected to do the same (not run on transistors). The controller sees only REF and FB edges; telling such a loop from a locked one needs the
PFD's pulse widths (an UP/DN width detector in the analog core and a port for it), which the
blocks' ports do not have.

**Where it bears.** Only on targets within dF_P beyond the extreme band's reach, outside the
specified range at every corner (the top of the range is at least 874.5 MHz and its bottom at most
324.4 MHz on the extraction: section "Oscillator"): inside it the search's band holds the target
inside the control range. The cases that expect a timeout there stay in, listed in
benches/logic/known_misses.txt. New cases top_far and bottom_far put the target 2 dF_P beyond the
end: each ends in the lock timeout with the right side and the failure state at tt, ss and ff.
The retry order itself is shown by the directed cases in Icarus.
