# Noise budget: the REF input's threshold sweep took 16 s of its 19

**Seen.** Deck ref of the noise bench (scripts/noise_budget.py, ss, commit 67311ca) took 19
processor seconds; its 2 ns transient at 0.2 ps took 1.9 s of them and its `.noise` 0.9 s. The
same dc sweep (0 to VDD by 1 mV, 1710 points) took 1.9 s when run without signoff's start-up file
and 16 s with it.

**Cause.** Under signoff's start-up file (ngbehavior=hsa, which the kit's models need) each point
of the dc sweep costs about eight times as much; the sweep's only use is the input level at which
the REF flip-flop's first clock inverter crosses VDD/2. The transient ran 1 ns at its operating
point before REF's edge and 0.9 ns after the crossing that it measures.

**Fix.** threshold_lines: a 10 mV sweep finds the crossing, and a 1 mV sweep over the 40 mV around
it, on the same 1 mV grid from 0 V, gives the threshold as the whole sweep did (0.808936 V both,
the same sig_node 9.3749696e-03); REF's edge at 0.1 ns and the transient to 0.4 ns (the same
slope to 1e-12). Deck ref: 4 processor seconds (the bench's decks run by a harness on the ss
characterisation of build/model/noise0, commit 41169d3). tests/test_noise.tcl holds the search
against a known crossing and a node that never crosses.
