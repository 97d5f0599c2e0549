# Noise budget: its tests let six of seven planted errors pass

**Seen.** Seven single-line errors planted one at a time in a copy of scripts/noise_budget.py (the
bias path doubled; the REF input doubled; the closed-loop integral pump doubled; the closed-loop
proportional pump doubled; the sign of the buffer's supply path flipped; the supply band's top
moved from 10 to 100 MHz; the ring's stage count changed): six passed every test of
tests/test_noise.tcl; only the stage count failed one.

**Cause.** The conversion's tests checked a synthetic run folder at one offset, 1 MHz, and only the
free-running (or referred in band) lines of the ring, the regulator, the integral pump and the
supply: no closed-loop line, no bias, proportional pump, DAC or REF line, no offset above the
supply band. Their VDD-to-VC transfer was real, so that the regulator's path (K_V H / (j f)) and
the buffer's stood at right angles and the sign of either left the sum's magnitude unchanged.

**Fix.** A known-answer run folder, tests/cases/noise/known (its README gives every value and each
answer's formula), with every source present, the loop's sampled form equal to its continuous one
(f_ref 1 THz), and VDD to VC at 60 degrees of phase (the two supply paths at 30 degrees). Test
test_noise_known_by_source checks every column of noise_by_source.txt (each source's white and
flicker parts free-running or referred in band, and closed loop; the totals; the supply) at every
row, 10 kHz to 50 MHz (below, inside and above the loop's bandwidth of about 6 MHz), to 0.02 dB
against the formulas worked in the test; test_noise_known_figures each printed figure (phase noise
at 1 MHz to 0.01 dB, each jitter and part to 0.5 % of a numerical integral); test_noise_known_supply
the sensitivity per decade and the regulator's weakest rejection in both orders. The seven errors
and 64 more (71 in all: a factor of 2 and a flipped sign in each source's line, free-running and closed loop,
each path of the DAC and the supply, the loop's shapes, the report's lines), planted one at a time
in copies under build/me/mut (not committed), each failed at least one test; the budget as
committed passes them all (tclsh tests/run.tcl on test_noise.tcl: 17 passed).
