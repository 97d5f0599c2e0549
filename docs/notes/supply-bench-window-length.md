# Supply bench: the last 100 ns of the run were read for nothing

**Seen.** The supply bench's windows held the 250 ns after each step and the run went on to
1.25 us for the down window's sake. In the reference run of that form (`signoff sim` at tt, ss and
ff, commit c0152f7, /work/base/build/signoff/pll/spec/supply/C) every window's worst period ended
within 104 ns of its step: 2.5 to 5.7 ns (the ramp's own period) in both windows at ss and ff and
in tt's down window, 103.8 ns in tt's up window (the loop's correction kick). From 150 to 250 ns
after a step no period came within 1.9 ps of its window's worst (largest deviations there, up /
down: tt 5.5 / 5.9 ps against 7.5 / 10.6; ss 5.4 / 4.6 against 8.6 / 9.9; ff 8.0 / 5.5 against 12.6 /
11.6).

**Cause.** The window's length was set when the worst came later (up to 143 ns after a step in
earlier cuts of the design, the datasheet's section "Supply step"); the present design's worst is
the ramp's period or the first kicks after it.

**Fix.** benches/supply.tcl's windows hold 150 ns and the run ends at 1.15 us; the run is the same
run, point for point, up to its end, so the figures are the same. So that a later worst is not cut
off, the bench fails, with no period figure, when a window's worst period ends within 30 ns of the
window's end (supplyfig::settled, tested in tests/test_supply.tcl). Hand runs of the bench's deck
(build/me/sup_C_150, the run folders' start-up file): every printed figure of the reference run at
tt, ss and ff, digit for digit. The two forms run side by side at tt on the loaded machine: 310
against 339 s of processor time (build/me/sbs_tt_150, sbs_tt_250).
