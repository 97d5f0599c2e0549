# PFD and pump offset bench: first guesses of an older cut, nine transients a sample

**Seen.** The CI run of commit b23ccea (its folder build/signoff/pll/spec/pfdcp, 20 samples at tt,
extraction of ebb_vco) took 2160 s of processor time, 108 s a sample (81.5 to 125.9 s), the
largest single cost of CI. Every sample ran 9 transients to 40.1 ns: at N = 8 three lock trials
(the first, at 1.2266 V, ran at about 845 MHz; the second, a secant step, held at about 798.9 MHz
but had started from the first trial's VC offset, more than 1 mV off, so it ran again), at N = 4
two, and at each point three charge runs (zero skew, the first guess, a secant step under 0.5 ps).

**Cause.** The first guesses were those of the cut before the regulator's feed-forward change: the
first VINT 1.2266 V and VINT - VC 63.3 mV at N = 8 (the 20 samples held at 1.190 to 1.197 V and
17.7 to 23.7 mV), N = 4's 0.9714 V and 40.4 mV (0.930 to 0.938 V, -1.2 to 5.3 mV), and the
charge slopes 31 and 18 uA (the samples' -q0 / skew_zero: 30.0 and 16.0 uA, sigma 1.3 and 0.7).
A trial that missed ran to 40.1 ns though only its frequency window (to about 26 ns) was read.
The charge search ran until a secant step was under 0.5 ps, so a third run at each point; the
charge is linear in the skew on the zero's side within a few % (scratch runs of samples 1 and 4:
secants 27.9 to 29.7 uA at N = 8, 14.3 to 14.9 uA at N = 4), and that run moved the zero by less
than the runs' own scatter.

**Fix.** benches/pfdcp.sp: first guesses from the samples' lock points (N = 8 1.1942 V and
21.0 mV; N = 4 260.02 mV below N = 8's lock, which is first moved to its target by the slope, as
the held trial lies anywhere in the 0.2 % window; charge slopes 30 and 16 uA); each trial's
transient pauses (stop) where its frequency window has ended with a period to spare (27.6 ns at
N = 8, 30.75 ns at N = 4) and only the trial that holds runs on (resume) to 40.1 ns (a pause
moved q by under 0.0006 fC in scratch runs); the charge search ends when a secant's step is under
0.5 ps or under 10 % of the zero, its first step at least 2 ps (it was 20 ps). The circuit, the
time step's bound, the cycles integrated and the .ic rule (dvtol) are as before.

**Run.** `signoff sim signoff/pll.toml pfdcp --corner tt --samples 20 -j 2 --out
build/me/pfd-e20` (commit 9d2d040): 1075 s of processor time, 53.8 s a sample, 103 transients
(4 to 6 a sample, about one of them paused); decks of samples 5 and 9 of both benches run two at
a time on the same machine: 222.7 s before, 127.4 s after (0.57). offset_ps against the CI run:
N = 8 within 1.79 ps (17 of 20 within 1 ps), N = 4 within 1.27 ps and 1.39 % (19 of 20 within
1 ps or 1 %); the row's worst value 114.93 ps (sample 13, N = 4) against 115.82.

**Also seen.** The figure moves with the held trial's place in the 0.2 % frequency window, in
this bench and the bench before alike: the ring runs free near N x 100 MHz (FB comes from the
bench), and the charge of the measured cycles depends on its phase at their REF edges. Over the
20 samples the change in skew_zero follows the change in the held VINT at 1.55 ps/mV at N = 8
(correlation 0.47, the held VINTs 0.80 mV apart on average: the bench before held its trials near
798.9 MHz, this one near 800) and -1.55 ps/mV at N = 4 (correlation -0.89); a scratch run of
sample 1 at N = 4 with VINT 0.23 mV lower moved the charge at the zero by 0.006 fC (0.46 ps).
The window spans about 2 mV at N = 8 and 1 mV at N = 4, so a search that holds elsewhere in it
moves offset_ps by up to about 1.5 ps; runs that stop, change FB's skew and resume in place of a
fresh run carried 12 to 17 % of the change of charge into the next cycle and 1.2 to 2.5 % into
the one after (zeros 0.65 and 0.8 ps off), and 50 ps steps outside the windows at N = 4 moved the
charge at sample 1's zero by 0.012 fC: neither is taken.
