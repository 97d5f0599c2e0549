# Supply bench: the ramps' periods move with the solver's rounding

**Seen.** With the clock tree's root buffer's 40 parallel devices joined into 4 of the same
multiplicity (the same circuit; a bench load on the bench's own supply, which does not step), the
supply bench's worst periods moved: at ss the up window's -8.582 to -8.227 ps and the down
window's 9.930 to 10.114 ps (period_dev_ps 10.114, over the stretch row supply_step_goal's 10 ps,
which 9.930 had met), at ff 12.589 to 12.601 ps, at tt 10.559 both (the 8-core CI run of commit
c8a6477 against the `make times` run of commit b23ccea, /work/base). The locked mean period
(1249.539 ps at ss), its spread and the lock criterion before the step were the same to their
digits; in the loop bench the same change moved the static phase error by 3 fs (23.313 to 23.310
ps at tt).

**Cause.** Not taken apart; what follows is a reading, not a measured cause. The periods read are those that hold a 1 ns supply ramp, resolved by
the 5 ps grid of PWL corners around it; a grid corner is a breakpoint, after which ngspice cuts
the step, and the truncation control then sets the points between the corners. The join changes
the matrix's order and so the rounding of each point, which would move the time points inside the
grid; at the ramps, where the ring's supply and the buffer's edges move fastest, that could read as a
few tenths of a picosecond (the grid's own entry leaves about 1 ps: note "Loop and supply decks:
the step cannot be left free outside the windows that are read").

**Fix.** None to the circuit. The bench states the tolerance its ramp periods keep, 0.4 ps, and
the stretch row supply_step_goal at ss, 10.114 ps, is on signoff/pending as missed, with 9.930 ps
as the earlier run's figure.
