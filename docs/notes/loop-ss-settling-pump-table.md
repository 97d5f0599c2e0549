# Loop bench: at ss the N step's tail still moved in the window with the pump table's words

**Seen.** The CI run of `signoff run signoff/pll.toml` on a clean clone, with the loop bench at the
pump table's N = 8 words (ICPI = 7, ICPP = 9 in place of 10 and 12), gave at ss `locked = 1` but
with an offset spread of 84.3 ps over the last 50 REF cycles (the criterion is under 100 ps), the
mean frequency 177 ppm off and `static_phase_error_ps = 61.8` still falling: the offset after the
N step ran 4.85 ns at 0.7 us, 118 ps at 1.7 us and 34 ps at 2.2 us. tt and ff settled (spreads
5.8 and 4.7 ps).

**Cause.** Not a slip: the words were chosen for bandwidth, peaking and the static phase error
estimate at every corner (datasheet, loop by N and corner), and at ss they leave the loop the most
damped (zeta 1.44 at N = 8 in the model) with the slowest of its two real poles near
omega_n (zeta - sqrt(zeta^2 - 1)), about a 0.3 us time constant; 1.6 us after the step the tail is
still 100 ps.

**Fix.** The bench runs to 2.6 us (the N step still at 0.6 us), so that its window opens 1.5 us
after the step. The design keeps its words: a larger ICPI at N = 8 would speed the tail at ss but
take peaking at ff towards 2 dB (model, N = 8 at ff: 1.43 dB now). The next CI run (`.ci/run` of commit 6854b8c) gave at ss a spread of
13.1 ps, 32 ppm and `static_phase_error_ps = 30.05`; tt and ff 0.3 and 4.2 ps.
