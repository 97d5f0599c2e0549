# Flow: fb timed at an earlier oscillator's rate

**Seen.** flow/ebb_ctrl.sdc timed the divided clock fb at each corner's fastest period from the
oscillator bench of the two-core CI run of commit 1a3b2cb (band 0 at the control range's top,
-40 C: 1055.2 MHz at ss, 1809.6 MHz at ff; N = 4 and a 5 % margin: 3.60 and 2.10 ns). The ring was
redrawn and recut since: the oscillator bench of the 8-core `make times` run of commit b23ccea
(the same circuits as this cut's) gives 1259.78 and 1973.66 MHz, so fb ran up to 19 % (ss) and 9 %
(ff) faster than the rate at which the flow's slack rows were judged. The directed case
fastest_fb (benches/logic/directed_tb.sv) drove the same earlier figure, 1809.6 MHz.

**Cause.** The SDC's table was typed in from a named run and nothing tied it to the oscillator
that the build now holds; the redraw changed the figure and not the table.

**Fix.** The SDC's table holds the current figures (3.00 ns at ss, 1.90 ns at ff; fb2 6.00 and
3.80 ns), with tests of the period arithmetic and the table (tests/test_flow.tcl); the directed
case drives 1973.66 MHz (SCNT 157 or 158 at REF 100 MHz, 631 or 632 at 25 MHz; it passes in
Icarus). The flow then met every slack row (the 8-core CI run of commit c8a6477: setup / hold
0.5461 / 0.1619 ns at ss, 1.2707 / 0.1094 ns at ff), after the divider flop's clear was given its
hold buffer (note "Flow: the divider flop's clear left under the hold margin"). The table is
still typed in: a change to the ring's speed must be carried into it by hand.
