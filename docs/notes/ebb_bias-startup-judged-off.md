# ebb_bias: the start-up device judged off, not only the current

**Seen.** The bias start-up bench judged `started` by NB's reading alone (within 25 % of 20 uA
from 1 us after the supply settled). A scratch variant of the cell in a copy of the tree, MNs2's
gate wired to PC in place of ST (one label: the start-up device becomes a diode from PC to SX and
stays half on whenever the bias runs), kept the reading in its band at tt 125 C (23.17 uA), ss
125 C (19.16 uA) and ff -40 C (23.22 uA), with the start-up branch carrying 2.6 %, 0.74 % and
0.12 % of the bias current there; only ff 125 C (30.0 uA, 5.3 %) left the band. The old judgement
would have read started = 1 at five of the six points.

**Cause.** A start-up device that does not turn off feeds PC, and the beta multiplier's loop
amplifies that current about five times into the bias current (the variant above: 2.6 % gave
+13 % at tt 125 C; MPs1 drawn at L = 0.15 um, W = 0.5 um, another scratch variant: 0.81 % gave
+3.9 %), so a device left partly on moves the current by less than the band while it is plainly
not off.

**Fix (the bench, not the cell).** `started` is 1 only when the reading holds its band and the
start-up branch's current, read at MNs3 (EN's switch in series with MNs2, the same current), stays
under 1e-3 of the settled reading from the judging time to the end of the run; the bench prints
that fraction (su_frac, su_frac_en for copy B). The cell as drawn turns its start-up off well at
the six points: 8e-12 (ss -40 C) to 7.0e-7 (ff 125 C, 16 pA, subthreshold leakage with ST at VSS)
of the bias current, so the cell is unchanged. 1e-3 is 1400 times the largest of these and holds a
start-up current's effect on the bias current to about 0.5 %. With the fix, the gate-on-PC
variant reads started = 0 at tt 125 C, ss 125 C, ff -40 C and ff 125 C (a scratch copy of the tree
at commit 35bf973, `make netlists` and `signoff sim` of the bias bench at each corner there; at tt
and ss -40 C the device is nearly off, 3.8e-5 and 9e-7). The planted slip bias_startup_left_out still reads started = 0 at all six points (MNs3
is there, carries no current, and the reading stays off).

**Also seen.** Reading the branch at MNs3 showed copy B (EN rising at 1.5 us) at 5 nA where MNs2
itself carried 10 pA (tt 125 C): pure trap rang on node SX (+-14 uV at alternate 1 ns steps, from
EN's edge to the end of the run; SX's time constant through MNs3 is about 8 ps). The bench runs
trap with xmu = 0.49, which damps it: copy B then reads copy A's 10 pA; start_us moved by 0.01 ns
at most and start_en_ns by 0.06 to 0.39 ns (its own error at the 1 ns step is about 0.7 ns: 8.43
ns with pure trap, 9.16 to 9.19 ns at 0.1 ns steps, at ff -40 C). Runs: build/dutybias/bias-final-tt,
-ss, -ff (commit 19bdaa4, schematic).
