# Divider bench: a ring-like source without breakpoints miscounted at low rates

**Seen.** A trial's transient spent about 40% of its time points on the pulse sources' corners: the
two pulses make 8 corners a period, each a breakpoint followed by a step a tenth of the last. Written
as behavioural sources of time alone (the same trapezoid, by min and max of the period's phase, so
with no breakpoints), the 960 MHz, N = 8 transient took 1709 time points and 7306 iterations against
2949 and 10974 (scratch runs at tt 25 C). But with the slowest band's edges (rise 0.95 ns, fall
2.2 ns) the divider miscounted at 50 and 75 MHz at tt 25 C, where the pulse sources divided
correctly: N = 5 at 50 MHz read 9, 5, 5, 7, 6, 5, 6 input periods an output period against 5 in
every one of 9 with the pulses, and CLK_OUT's shortest period read 0.984 of the input period
(1.000 with the pulses).

**Cause.** The source's corners fall between time points, and nothing makes the step control land
on them; the buffer compares two slow ramps, so its switching instant rides on how each ramp's
corner is stepped over, and the TSPC stages that CLK_OUT clocks follow that error. At a quarter
of the largest step (T/200), or with reltol 1e-4, the behavioural source divided correctly again.

**Fix.** Pulse sources, as before, with their corners as breakpoints; each trial sets both pulses
by `alter @vinp[pulse]` (no reset and no re-parse between trials). The saving was found elsewhere
(note "Divider bench: run time of a trial").
