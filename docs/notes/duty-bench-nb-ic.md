# Duty bench: the buffer's bias held by the .ic, the duty up to 1.7 points off

**Seen.** With the duty rows at both ends of temperature, the duty bench (benches/duty.sp as of
commit 67311ca, `signoff sim signoff/pll.toml duty --corner C --samples 0`, folders
build/dutybias/duty-before-tt, -ss, -ff of the working tree) read 49.12 / 50.82 % at tt -40 / 125 C,
47.69 / 49.75 % at ss and 50.37 / 51.39 % at ff. Scratch runs of its operating point at tt 125 C
(band 3, VINT = 1.2797 V, 60 ns, extraction) showed the duty still creeping at the end: 50.82 %
read from 12 ns, 50.91 % from 30 ns, 50.98 % from 48 ns, and NB rising from 0.800 V at 0 to
0.845 V at 29 ns.

**Cause.** Each trial's operating point was solved with an .ic that held NB, the output buffer's
bias, at 0.8 V; the bias runs at 0.87 to 0.89 V. Released at time 0, ebb_bias creeps to its level
with a time constant of about 30 ns (its loop is slow: MN2 is 8 units of W = 2, L = 8), so the
buffer's tail current, and with it the duty, was still moving through the measured periods (12 to
26 ns). The same operating point of ss -40 C (band 2, VINT = 1.2435 V) run with the old .ic for
300 ns (scratch, build/dutybias/ref/o_ss_-40): 47.66 % read from 12 ns, 48.70 % from 30 ns,
49.30 % from 60 ns, 49.44 % from 150 ns on, with NB at 0.8928 V.

**Fix.** The .ic no longer holds NB: a .nodeset of 0.87 V steers the operating point to the bias's
running state, and the operating point solves it. NB then starts where it runs (0.866 to 0.893 V
over the six points), and the duty is settled within 6 ns (VC's R_OP C_DEC): at tt 125 C it read
51.054 % from 4 ns and 51.061 % from 16 ns. With the settle cut to 6 ns, each trial pausing after
3 periods unless it holds 800 MHz, and only the vectors read saved (the other part of this change),
the bench reads, in build/dutybias/duty-final-* (commit 19bdaa4): 49.71 / 51.06 % (tt), 49.44 /
50.04 % (ss), 50.36 / 51.24 % (ff) at -40 / 125 C. At ss -40 C this equals the old deck's own
300 ns settled value (49.44 %). Under mismatch (20 samples at tt 25 C) the old deck read 47.21 to
52.08 %, this one 47.57 to 52.15 %, each sample 0.06 to 0.68 points higher; sample 7, the largest
difference, run with the old .ic for 300 ns (build/dutybias/ref/o_s7) settles at 50.28 %, this
bench's 50.28 %. Each of the six operating points run again for 40 ns at 5 ps steps
and read from 25 ns (build/dutybias/ref/r_*) gave 0.009 to 0.019 points more than the bench: the
bench's tolerance is 0.02 points.

**Also affected, not changed here.** benches/vco.sp, benches/vcox.sp and benches/div.sp hold NB
by the same `.ic v(nb)=0.8`.
