# signoff/pll.toml: three benches' time-outs within seconds of their runs on a slower machine

- Seen: in the 8-core CI run of commit 3479335 (green, SIGNOFF PASS on both configurations) the
  longest run of the supply bench took 14.9 minutes of wall time against its `minutes` of 15, the
  divider bench's 5.0 against 6 and the PFD and pump bench's one sample 3.0 against 6. The same
  benches took at most 6.1, 2.0 and 1.2 minutes in the 8-core CI run of commit 0e2775a. A run past
  its `minutes` is a time-out, which signoff fails.
- Cause: the machine. This one is an Intel Xeon at 2.0 GHz, 8 cores of one thread each, little
  steal time; every bench's processor time is more than twice that of the runs of commit 0e2775a
  (loop 79.4 against 34.3 minutes, pfdcp 39.7 against 16.4, supply 29.7 against 12.3), and the noise
  bench's unchanged code took 8.8 processor-minutes at ss by hand (build/me/noise-base) against 4.0
  there. The `minutes` had been set at about twice the longest runs on the faster machine, so a
  slower machine ate all of the margin; the supply bench, which runs the whole transistor loop beside
  the characterisation's decks, has the longest runs with the least margin.
- Fix: `minutes` at least 2.5 times the longest run measured on this machine: supply 40, div 15,
  pfdcp 8 (commit 283c74b). The other benches already had 2.5 times or more (loop 60 against 21.9,
  model 30 against 7.3, noise 35 against 9.0, flow 20 against 6.3, logic 30 against 6.0 under its
  planted slip, vco 4 against 1.6, vcox 5 against 0.4, duty 2 against 0.3, bias 2 against 0.2).
  A time-out bounds a run to catch a hang; no figure or limit moves with it.
- After the fix: the two-core CI run of commit 283c74b on this machine (green, SIGNOFF PASS) ran
  each bench within its `minutes` with room (its longest: loop 19.9, supply 9.8, noise 9.6 and
  logic 8.8 minutes); eight runs side by side on eight cores give most benches their longest runs.
- Left open: CI's time on this machine, 38.7 minutes on eight cores against the 20 aimed at and
  97.3 on two against 60 (signoff/pending, ci-time; README, "Run time").
