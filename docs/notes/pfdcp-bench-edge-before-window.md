# PFD and pump offset bench: CLK_OUT's first edge reported before the frequency window

**Seen.** A run of the bench (benches/pfdcp.sp) at the skewed corner sf, 1.71 V, -40 C (its folder
and commit not kept) ended one sample of 20 with "ERROR: frequency measure: CLK_OUT's rising edges were not found": the lock
trial's first rising crossing after 12 ns was reported 2.9 ps before 12 ns (the trial ran at about
985 MHz), the measure's guard `fm_t1 < fm_from` failed it, and the row was not measured. That
failure was not met again at commit 7e53852: `signoff sim signoff/pll.toml pfdcp -D spec=skew
--corner sf_cold --samples 20 -j 2` (build/me/sfc-before) measured all 20 samples, every first
edge at 12.10 ns or later (its trials ran at up to 884 MHz, band 3). The fault itself was shown on
a trial of this deck's circuit there (build/me/demo-straddle: sample 3's deck, N = 8, band 3, VINT
1.1942 V, one transient to 27.6 ns, 887.7 MHz; the measure's lines of commit 7e53852 and of the
fix run on the same waveform with the window's start T moved in 1 ps steps from 12.040 ns to
11.951 ns). Its rising crossing at 12.0145 ns lies between the time points at 12.0051 and
12.0301 ns. `meas ... rise=1 from=T` reported it at 11.9972 ns for T from 11.980 to 11.996 ns
(f 886.32 MHz, 0.15 % low, and no error), at 11.9972 ns, before T, for T from 11.997 to 12.004 ns
(the measure failed: this is the failure above), and passed over it to the next crossing,
13.1394 ns, for T from 12.005 to 12.013 ns.

**Cause.** ngspice's `meas ... when ... from=` (ngspice-45) mishandles a window whose start lies in
the step before, or the step of, a crossing (the note "Oscillator bench: `meas ... when ... from=`
returned a crossing before its window" met the same fault): a crossing within about two steps
after `from` can be reported up to a step early, before `from`, or not at all. The measure took
rise 1 from 12 ns and failed on a value before 12 ns; a value after 12 ns but early, or a passed
crossing, went through unseen.

**Fix.** The measure (the lines between "frequency measure: begin" and "end", and the pause's
check before it) counts the rising crossings from fm_pre = 0.1 ns (four steps of 25 ps, under any
period of the ring) before 12 ns, takes as the first edge the first of the first three crossings
that is not before 12 ns, and the last edge fm_n crossings after it, counted from the same start.
The crossings it takes lie four steps or more after meas's `from`, where meas is right. On the
waveform above it found 12.0145 ns (887.6785 MHz) for every T. tests/test_pfdcp.tcl adds two known
clocks: a crossing in the step after the window's start (tests/cases/pfdcp/clock_straddle.sp, which
the measure of commit 7e53852 fails with the ERROR line and this one reads as 816.33 MHz, its
first edge taken) and a crossing 50 ps before the window's start (clock_before.sp, passed over:
800 MHz).

**Run.** `signoff sim signoff/pll.toml pfdcp --corner tt --samples 5 -j 2`, the deck of commit
7e53852 (build/me/tt5-before) and the deck with this measure alone changed (build/me/tt5-t1), the
same seeds: every printed figure of the five samples the same (the bench's header, "Tolerance").
