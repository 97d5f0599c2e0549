# Duty bench: two to five trials before the one that held 800 MHz

**Seen.** The duty bench (benches/duty.sp as of commit b23ccea) took 8.5 to 20.2 s of processor time
a run in the reference run of that commit (`signoff run`, each run's ngspice under GNU time): 10.8
to 12.6 s for each of the 20 samples at tt 25 C, 20.2 s at ss 125 C. Every run took three trials
at tt and ff (two at ss -40 C, six at ss 125 C), and only the last held 800 MHz: the first trial
started at 1.16 V in band 3 with a 1700 MHz/V first step, where the held VINT lay from 1.079 V
(ff -40 C) to 1.276 V (tt 125 C), and ss 125 C moved one band a trial (3, 2, 1) at the top of the
control range. Each trial that missed paused at a time, 12.25 to 14 ns, where its fourth rising
edge after the 6 ns settle came at about 9.9 ns.

**Cause.** The search's start was one point for every corner, temperature and sample; the pause
was sized for a ring 20 % slower than the last trial's.

**Fix.** The first trial is the point's own operating point from the reference run (band, VINT,
VINT - VC for the .ic, and the gain of its last two trials for the first secant step) at the
seven points that the rows run, chosen by the supply and the temperature (the lines "duty start",
tests/test_duty.tcl); at ss 125 C, band 1, the first trial is band 2 at the top of the range, the
trial the search makes before it moves into band 1, and band 1's trial at its point follows. The
tt 25 C point is the 20 samples' mean VINT (1.1945 V; theirs 1.1917 to 1.1980 V): a sample off by
more than the 0.5 % window takes a second trial. A trial pauses at the time point past the fourth
rising CLK_OUT edge after the settle (the lines "duty pause", tests/test_duty.tcl). `.options klu`
(ngspice had solved the bench with SPARSE 1.3; the same figures to the last digit, 7 % less time at
tt 25 C, sample 1). The first table had its vectors written with `compose ... values`, which read
"25 -40" as one value, 25 - 40: the table's tests caught it (VINT 1.16 V at tt 25 C, ss -40 C and
ff -40 C) before any figure was taken from it; the vectors are now set element by element.

Runs: `signoff sim signoff/pll.toml duty --corner tt,ss,ff --out build/me/duty-final` (the 20
samples at tt 25 C) and `... --samples 0 --out build/me/duty-final6` (the six points):
every duty_pct within 0.025 points of the reference run's (sample 7: 47.686 against 47.711 %, held at
803.48 MHz; sample 15: 51.116 against 51.094 %, 797.69 MHz; the six points within 0.004: ss 125 C
50.813 against 50.811 %, ss -40 C 52.321 against 52.323 %), every band the same; one trial at 15
samples and five points, two at the other five samples and at ss 125 C (band 2 at 1.26 V, then
band 1). The decks of this commit and of b23ccea run side by side by hand (build/me/sbs, ngspice's
processor time, a loaded machine): ss 125 C 9.4 s against 23.7 s, ff -40 C 7.1 against 22.9 s,
sample 7 5.5 against 13.1 s, sample 1 7.0 against 12.7 s.
