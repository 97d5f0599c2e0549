# Supply bench: at 25 ps a step the periods around the ramps were about 1 ps off

**Seen.** The supply bench's figure at tt, 25.344 ps (the down step's ramp period; the up step's
-20.300 ps), came from CLK_OUT edges simulated at the deck's 25 ps largest step and found by linear
interpolation between points. With the step held to at most 5 ps from 1.5 ns before each ramp to
3 ns after it (`signoff sim signoff/pll.toml supply --corner tt -j 1 --out build/loop/sup2_tt`,
commit 2f6b2c0 with this bench's tstop, windows and grid) the same periods read +24.530 and
-21.598 ps: 0.81 and 1.30 ps from the old figures, which is more than the 25 ps row's margin at
tt. A hand run of the same deck with a 2 ps grid (build/loop/S3) read +24.501 and -21.622 ps,
within 0.03 ps of the 5 ps grid's.

**Cause.** In the 1 ns ramp the supply moves 90 mV: the output buffer's delay shifts by about 5%
of itself within two or three CLK_OUT periods, and the ramp's two PWL corners cut ngspice's step
and order there. A step of 25 ps puts about three points on each 80 ps edge, and the linear
reading of the crossing between them is then off by a picosecond where the edge's shape changes
from one period to the next. The locked periods, whose shape does not change, average their reading
error out in the mean.

**Fix.** scripts/loop_deck.tcl's options fine_step and fine_windows put a bench-only source on a
node of its own whose PWL has a corner every 5 ps through each window (ngspice takes no step across
a corner, and cuts the step to a tenth after each: about one point a picosecond there), and
benches/supply.tcl sets them from 1.5 ns before each ramp (one period ahead, so that the period
that holds the ramp has both edges on the grid) to 3 ns after it. It costs 9,690 of the main run's
60,902 points at tt. The worst periods at ss and ff lie 73 to 93 ns after a step (the loop's
correction, the proportional pump's pulse at each REF edge), outside the grid, and they are not
resolved at 25 ps either: a hand run at ff with the grid also over 565 to 580 ns and 1065 to
1080 ns (build/loop/F1) read the kick at 573.4 ns as +24.723 ps against +23.517 ps at 25 ps, and
the down window's worst as -27.059 ps (at 1083.7 ns) against -26.856 ps (at 1073.7 ns). The figure
at ss and ff therefore carries 1 to 2 ps of the step's error. Not fixed: a 5 ps bound over the
150 ns after each step would cost about five times the run; it stands as an open point of the
bench, and the same pump kick sets the loop bench's period_pkpk_ps and ref_spur_dbc at 25 ps.
