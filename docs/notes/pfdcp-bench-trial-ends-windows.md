# PFD and pump offset bench: trials that ran into the first measured window; windows cut too short at ss

**Seen.** In the two-core CI run of commit a695db0 (its folders build/signoff/pll/spec/pfdcp/
tt_sample_N, 20 samples at tt, extraction of ebb_vco) benches/pfdcp.sp took 18.4 processor-minutes,
42 to 79 s of wall time a sample two at a time. A hand run of that run's deck of sample 1 with
ngspice's `rusage` after each analysis (build/me/prof1, an idle machine, `SPICE_USERINIT_DIR` set
to the run's spice folder): 47.1 s of processor time; the band trial at N = 8 (to its pause at
27.6 ns) 1435 time points, 4.7 s; at N = 4 (to 30.75 ns) 1565 points, 4.4 s; the held trials and
the charge runs (40.1 ns) 2230 to 2360 points, 6.2 to 7.2 s each; about 4 Newton iterations a
point, three quarters of the time in loading the devices; the operating point 0.17 s; each `reset`
(the circuit read again) 0.29 s.

**Cause.** A trial that missed its target ran to its pause at the lower of the target and the
last trial's frequency, with a period to spare: at N = 8 (27.6 ns) past the window's last edge
(about 25.2 ns) into the first measured REF cycle's window of 5 ps steps (from 24.8 ns), at N = 4
(30.75 ns) 3.5 to 6 ns past it. Each window began 0.2 ns before its REF source edge, where nothing
switches. Outside the windows N = 4's ring took 25 ps steps, 100 a period at 400 MHz. N = 4's first slope guess (31 uA) lay 1 to
18 % above the samples' own slopes (26.3 to 30.7 uA), so 7 of the 20 samples took a third charge
run there; the samples' N = 4 slopes are 0.87 to 0.93 times their N = 8 slopes (1.07 in sample 1).

**Fix.** benches/pfdcp.sp: a trial pauses 3 periods at the lower frequency after 12 ns, and
again at its window's end by CLK_OUT's first period after 12 ns (its first edge and 10.2 periods
at N = 8, 5.2 at N = 4), running on to its end when that period or the window's last edge is not
found there (the lines between "trial run: begin" and "end", tested on known clocks); a trial
that misses ends at that second pause. The windows start 0.1 ns before each measured REF edge
(still to 1.5 ns after it); outside them the step is 35 ps at N = 4 (71 a period at 400 MHz),
still 25 ps at N = 8 (50 a period at 800 MHz). N = 4's first slope guess is the sample's own N = 8 slope (its
last secant) times 31/34, the ratio of the two points' guesses (the lines between "second guess:
begin" and "end", tested; a missing N = 8 slope fails).

**Failure met.** Windows that also ended 1.1 ns after the edge in place of 1.5 moved the figures
by under 0.02 ps at tt (samples 1 and 4) and were first taken; at ss without mismatch
(`signoff sim signoff/pll.toml pfdcp --corner ss --samples 0`, build/me/pf-ss-new) the N = 4 point
(band 4) then failed: its two measured cycles lay 0.069 fC apart (1.2583 and 1.1898 fC; 0.00001
with the deck of commit a695db0, build/me/pf-ss-base), an ERROR and no figure. The slow corner's
pump pulses end later than the 1.05 ns after the edge seen at tt, and their ends fell into the
coarse step. The same deck with 25 ps outside the windows gave 55.31 ps (0.82 ps off, the cycles
0.024 fC apart; build/me/var/ss_c25), with the second pause later 53.31 ps (var/ss_p2), with the
windows to 1.5 ns 54.39 ps against 54.49 (var/ss_w15). Fix: the windows end 1.5 ns after the edge
again; the windows' start and the other changes were kept.

**Tried, not taken.** 50 ps after the last window (the cycle of REF edge 3 then no longer stepped
as that of edge 2: the two cycles 0.016 fC apart in sample 2, against 0.0055; q0 0.004 fC higher);
7.5 ps in the windows (offset_ps 0.28 ps higher at N = 8, sample 4); `.options bypass=1` (15 % less
time a transient, but the measured cycles 1.29 fC apart: not settled). The step bound's own cost
(benches/pfdcp_step.va) is not measurable: a 15 ns run with and without it, 0.82 and 0.84 ms a
Newton iteration.

**Run.** `signoff sim signoff/pll.toml pfdcp --corner tt --samples 20 -j 2 --out build/me/pf-r3`
(this change, extraction of ebb_vco, the same seeds as the CI run of commit a695db0): every figure
printed; against that CI run offset_ps moved by at most 0.09 ps at N = 8 (sample 4) and 0.19 ps at
N = 4 (sample 7), the row's worst value 47.69 ps against 47.85 (sample 4, N = 4), q0 by at most
0.003 fC, f by at most 0.20 MHz (within the 0.2 % lock window), VINT by at most 0.11 mV; the bands,
band trials and lock trials the same; charge runs 87 against 91. Each sample's deck run by hand
one at a time, this change's (build/me/var/fin_sN) beside commit a695db0's CI decks
(build/me/var/base_sN): 43,335 Newton iterations a sample against 51,084 (15 % fewer), 10,983 time
points against 13,351 (18 % fewer). Without mismatch at ss (a hand run of this deck's lines,
build/me/var/ss_w15) and ff (build/me/pf-ff-new) the offsets lay within 0.11 ps of commit
a695db0's deck (build/me/pf-ss-base, pf-ff-base: ss 6.85 and 54.49 ps, ff 13.95 and 22.84 ps at
N = 8 and N = 4).
