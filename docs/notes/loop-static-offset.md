# Loop: static phase error of 129 ps at tt from the pump's charge sharing

**Seen.** The first run that locked (`signoff sim signoff/pll.toml loop --corner tt`, proportional
pump of 32 unit cells, ICPI = 5 on C_INT = 20 pF) gave `locked = 1` with
`static_phase_error_ps = 129.4` (FB early), against a limit of 150 ps at every corner.

**Cause.** The series-switch pump leaves a fixed charge at each REF cycle at zero phase error,
about +1.5 fC at VINT near 1.16 V (note "ebb_cp: net charge at zero phase error"); the loop cancels
it with a longer DN pulse, so the offset is that charge over the integral pump's current
(I_I = 5 I_u, about 13 uA). The charge does not scale with the current.

**Fix.** The integral pump's current was doubled (ICPI = 10) and C_INT with it (40 pF,
ebb_lpf): I_I/C_INT, and so the natural frequency and damping, stay as they were; the offset
halves. The next run at tt gave `static_phase_error_ps = 53.3` with `locked = 1`. A steering
pump that removes the charge sharing was built and measured in a scratch bench (note "ebb_cp:
current steering with a dump follower") but not installed: it is worse near OUT = 1.3 V and draws
1.6 times the mirror current, which the 32-cell proportional pump would multiply.
