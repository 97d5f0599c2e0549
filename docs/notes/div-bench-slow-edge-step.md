# Divider bench: a largest step of T/25 or T/50 miscounted at low rates

**Seen.** The first whole run of the bench with the fmin search (`signoff sim signoff/pll.toml div
--corner tt,ss,ff`, commit 84637fd, largest step T/25 in that search) found fmin_mhz = 62 at tt
-40 C (56 MHz failing, N = 4) and 56 at ss -40 C (50 MHz failing, N = 5), where every hot point
divided at the floor, 50 MHz. At tt -40 C, 50 MHz, N = 4, FB read 4, 4, 16, 4 input periods an
output period while CLK_OUT had every one of its 44 rising edges: in the cycles that missed, the
terminal flop's precharged node YZ fell only to 1.25 V at the clock's rising edge (to 0 in the
others) and Z stayed low. Scratch runs of one transient at each point with smaller steps: at
tt -40 C, N = 4, T/50 (400 ps) and T/100 (200 ps) read 4 in every period (within 0.01), and
200 ps and 50 ps read N in every period at every N from 4 to 8; at ss -40 C, N = 5, T/50 read 5, 9,
5, 9, 5, 9 and T/100 and T/200 read 5 in every period.

**Cause.** With the slow band's edges (0.95 and 2.2 ns) the largest step at 50 MHz was 800 ps
(T/25) or 400 ps (T/50): the buffer's switching instant and the terminal flop's evaluation are
both resolved from steps taken over the slow ramps, and the flop's evaluation overlaps its own
input's change (H, the counter's S = 1 decode, rises as the counter leaves S = 1 at the same clock
edge, and pulls the flop's first-stage node XZ low while YZ is discharging through it). The cycles
that missed are that race lost; with converged steps the flop wins it at every point run.

**Fix.** The largest step is T/50 and at most 200 ps, in both searches (the fmax search's T/50 is
under 21 ps). The whole run on commit 5cb4a59 (the same command; its folder since replaced by the
run of f95df85) then divided at 150 and at 50 MHz at all six points, and the run of commit f95df85
(build/div/final, the fmin search at its floor alone) at 50 MHz at all six.
