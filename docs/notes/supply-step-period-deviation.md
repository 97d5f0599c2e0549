# Supply bench: the 5% step moves a CLK_OUT period by 24 to 27 ps (stretch row at most 25 ps)

**Seen.** The supply bench (`signoff sim build/supply/pll.toml supply --corner C --out
build/supply/run-C`, the transistor loop locked at 800 MHz with the regulated ring as extracted,
VDD to 1.05 VDD at 0.5 us and back at 1.0 us, 1 ns ramps) gave period_dev_ps = 25.344 at tt (the
down step, a longer period), 24.321 at ss (the up step, longer) and 27.033 at ff (the down step,
shorter): over the stretch row's 25 ps at tt and ff, under it at ss. The row gates nothing.

**Cause.** Two parts, taken apart in a scratch reading of each run's loop_edges.txt (the ring node
P1's crossings of half the locked VC, and the delay from each rising P1 crossing to the next CLK_OUT
rising edge, the output buffer's delay):
- The output buffer's supply sensitivity. It runs on the IP's VDD, and its delay (421 / 495 /
  370 ps at tt / ss / ff) falls by 20.6 / 23.4 / 17.6 ps for the 5% step, about 5% of itself, and
  rises by as much on the way back. That shift lands once, in the period or two that hold the
  1 ns ramp: -20.3 ps at tt on the up step (the ring's own period +0.2 ps), +25.3 ps on the down
  step (buffer +22.0, ring +3.3 ps), -18.6 and +21.7 ps at ss, -18.5 and +17.5 ps at ff.
- The regulator's supply rejection, then the loop's correction. VC rises by 2.5 / 2.5 / 1.8 mV in the
  first REF cycle after the up step (its mean over the cycle; about -31, -31 and -35 dB of the
  85 to 95 mV step), which shortens the ring's period by 6 to 8 ps in every period until the loop
  pulls VC back. The clock gains phase (the REF-to-FB offset reaches -166 / -215 / -156 ps 70, 81
  and 53 ns after the step), and the loop's answer, a proportional pump pulse on VC at each REF edge
  as long as that phase error, lengthens one period of each REF cycle, by up to 24.3 ps at ss (the
  up step's worst, 93 ns after it) and 22.8 ps at ff (103 ns after it); on the down step the same kick is -27.0 ps
  at ff (74 ns after it), the worst of all.
At tt the buffer's shift is the worst; at ss and ff the correction kick.

**Not changed.** The row is a stretch row and the circuits stay as they are. What would lower it:
the output buffer on a quieter supply, or with less delay (its shift is about 5%
of its delay); a regulator with more rejection at the ramp's rate, so that less phase builds up for
the pump to correct. Neither was tried here, and the path by which VDD reaches VC was not taken
apart.
