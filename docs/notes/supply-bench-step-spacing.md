# Supply bench: the down step reads the loop's tail after the up step

**Seen.** To shorten the supply bench's run, its steps were moved earlier and closer together: up
at 0.35 us, down at 0.70 us, the run to 0.85 us, against 0.5, 1.0 and 1.15 us (`signoff sim
signoff/pll.toml supply --corner C -j 1 --out build/me/sup-A-C`, the sources of commit 6f425c8 with
those three times, the 5 ps grid; the same windows). Against the two-core CI run of commit a695db0
(/work/ci2c/build/signoff/pll/spec/supply/C) the up window's worst period moved by +0.388 / +0.295
/ +0.004 ps at tt / ss / ff (9.413 against 9.025, 13.967 against 13.672, -10.729 against -10.733
ps), but the down window's by +0.326 / +2.430 / +0.586 ps (12.596 against 12.270, 12.980 against
10.550, -10.798 against -11.384 ps): over the bench's 0.4 ps at ss and ff. With the steps 500 ns
apart again (up at 0.35 us, down at 0.85 us, build/me/sup-B-tt and sup-B-ss) the down window's
worst came within 0.11 ps of the CI run's (12.302 and 10.653 ps).

**Cause.** The loop has not settled 500 ns after the up step, nor, at tt, 0.5 us after its preset.
The REF-to-FB offsets of the CI run (its loop_edges.txt, read by loopfig::offsets): -14 / -18 / +17
ps at tt / ss / ff in the REF cycle before the up step; -118 / -155 / -86 ps 40 to 60 ns after it;
500 ns after it still -24 / -44 / +12 ps, and moving by 0.9 / 1.3 / 0.4 ps every 20 ns. In the run
with the steps 350 ns apart the offset before the down step was -36 / -66 / +4 ps. The pump's pulse
at each REF edge is as long as the offset there, and its kick on VC moves the periods that follow
it; a REF edge falls in or just after each ramp (0.9 / 1.1 / 3.0 ns after the step's start), so the
worst period of the down window carries the state that the up step's tail leaves. At ss the locked
kick's period read +3.3 ps at an offset of -44 ps and +5.5 ps at -69 ps, and the down ramp's period
10.55 against 12.98 ps. The up window reads, in the same way, the tail of the start: at tt the
offset before the step is -20.5 ps at 0.35 us against -13.7 ps at 0.5 us (at ss and ff it has
settled within 2 ps by 0.35 us), and the up window's worst at tt (the kick 52 ns after the step)
moved by 0.39 ps with the up step at 0.35 us, 0.41 ps with the 10 ps grid (build/me/sup-G10-tt),
0.35 ps at 0.40 us (build/me/sup-CG10-tt).

**Fix.** The steps stay 500 ns apart, and both move 0.1 us earlier: up at 0.4 us, down at 0.9 us,
the run to 1.05 us, each a whole number of REF periods from the old times so that REF's edge falls
at the same place in each ramp (tests/test_supply.tcl, test_supply_timeline, keeps the spacing and
that alignment). The up step comes no earlier than that: at tt the start's tail sets how far it can
move within the bench's 0.4 ps. The grid around each ramp is 10 ps (it was 5 ps; each window's
worst within 0.07 ps of the 5 ps grid's at tt, ss and ff, benches/supply.tcl's header). The lock
figures before the step are read 0.1 us earlier on the same tail and move with it
(static_phase_error_before_ps 22.250 against 18.033 at tt; the bench's header states their
tolerance). The down window holds 100 ns (the up window keeps 150 ns: benches/supply.tcl's header
gives the periods that a shorter window leaves out), the run ending at 1.0 us. The bench as
committed, `signoff sim` at tt, ss and ff (build/me/sup-D-C, the same figures digit for digit as
build/me/sup-P-new-C with a 150 ns down window), and the bench before beside it on the same sources
(build/me/sup-P2-base-C, which printed the CI run's figures digit for digit): every period figure
within 0.35 ps of the CI run's (period_dev_ps 12.269 / 13.897 / 11.389 against 12.270 / 13.672 /
11.384), in 234 / 223 / 264 s of processor time against 285 / 262 / 297 s at tt / ss / ff, the main
run's points 45,730 against 56,751 at tt.
