# PFD and pump offset bench: the lock points were not where the controller locks

**Seen.** The bench (benches/pfdcp.sp as of commit 7e53852) took the first of bands 3, 2, 4, 1, 5,
0, 6, 7 that held the target over the control range, as the duty cycle bench does. At tt every
sample locked in band 3 at both points, at 1.190 to 1.198 V (N = 8) and 0.930 to 0.938 V (N = 4)
(`signoff sim signoff/pll.toml pfdcp --corner tt --samples 20 -j 2` with that commit's deck,
build/me/tt20-old; the row's worst value 114.91 ps, sample 13, N = 4). The controller's band search
locks elsewhere: the model's cold starts with the controller (datasheet, section "Loop by N and
corner") lock N = 8 in band 0 at tt and ss and in band 4 at ff, and N = 4 in band 7 at tt and ff,
about 0.13 V below band 3's point at N = 8 and 0.10 V above it at N = 4. The pumps' currents follow
VINT (the DAC's input), and the offset with them: the row was measured where the loop does not run.

**Cause.** The bench's band order served the duty cycle bench (a band near the middle of the bank
first) and has nothing of the controller's rule: the band whose frequency at VINT's reset level
lies nearest the target, the lower code of two equally near (ebb_band_search's search; the
characterisation's op_N rule).

**Fix.** The bench finds the lock point as the controller does. Once a sample, an operating point
with VINT_RST high, PFD_EN low and VINT's source opened (a 1 mohm resistor in series with it in
every run, 1e9 ohm for this one) gives the reset level that ebb_lpf's follower and bleed set:
1.0465 V at tt over the 20 samples (1.0427 to 1.0504 V; without mismatch 1.0158 V at ss and
1.1119 V at ff, the datasheet's reset levels to the digit). At each point trials at that level run
first in the band the point takes at tt (band 0 at N = 8, band 7 at N = 4), then one band at a time
towards the target until two neighbours lie on either side of it or an end band misses it, and the
nearer of the two is taken (the lines between "band choice: begin" and "end", which
tests/test_pfdcp.tcl walks over known band frequencies: the end bands, the nearer of two in both
orders, a tie, a band and a frequency that are not one). VINT in that band follows by secant steps
from the chosen band's trial at the reset level, each trial's .ic offset moved along VINT by the
regulator's measured VINT - VC slope, so that the trial that holds needs no second run; a band that
misses the target over the control range is stepped by one as the sequencer's retry does. Nothing
in the search depends on a block's sizes: the reset level, the bands' frequencies and the slopes
are measured in each run; the first guesses (first band, first slope, first offset, the charge's
first slope) only set where it starts and what it costs.

**Run.** `signoff sim signoff/pll.toml pfdcp --corner tt --samples 20 -j 2` (build/me/tt20-new,
the same seeds as build/me/tt20-old): every sample in band 0 at N = 8 (VINT 1.0579 to 1.0654 V)
and band 7 at N = 4 (1.0257 to 1.0331 V), one band trial and one lock trial at each point;
offset_ps at N = 8 at most 51.40 ps (mean 22.02) against 51.00 (20.01) in band 3, at N = 4 at most
56.12 ps (mean 27.90) against 114.91 (76.12): the row's worst value 56.12 ps (sample 13, N = 4)
against 114.91. Processor time 1171.4 s, 58.6 s a sample, against 1074.4 s, 53.7 s, for the deck
of commit 7e53852 on the same machine the same hour (123 transients against 103). Without
mismatch (`--samples 0`, build/me/t2f-ss, t2f-ff): ss band 0 and band 4, ff band 4 and band 7
(N = 8, N = 4). At sf, 1.71 V, -40 C (2 samples, build/me/sfc-new) N = 8 moves to band 0 and
N = 4 stays in band 3 after 5 band trials from band 7: 139 s a sample against 96.8 s before
(build/me/sfc-before); a walk from a far first band costs one trial a band.

**Also seen.** At ss without mismatch (build/me/t2f-ss) N = 4 takes band 4, where the model's cold
start locked in band 3 (datasheet, section "Loop by N and corner"): at the reset level band 3 ran
422.2 MHz and band 4 380.5 MHz, 22.2 above and 19.5 below 400 MHz, within a count of equally near
for the controller's 64-cycle windows (32 counts at the target: 3.1 % a count), which can then
take either band depending on FB's phase in its windows; the bench takes the nearer by frequency.
The band trials run with the PFD on (REF and FB together, the pumps' zero-skew pulses on VC), the
controller's search with it off.
