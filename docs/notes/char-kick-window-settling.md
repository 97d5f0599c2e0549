# Characterisation: the kick's window held the regulator's settling

**Seen.** The first run of the kick measurement (two runs at the N = 8 operating point, a 10 ns
pulse of +-I_P into VC; `signoff sim signoff/pll.toml model --corner tt`, build/me/kick-tt, a
working tree before commit 49d38a1) averaged VC over the last 4 ns of the pulse's top. It gave
R_up 257.94 ohm and R_dn 286.13 ohm at I_P = 419.25 uA against op_8's R_OP of 270.10 ohm:
rop_kick_dev 5.94 %, R_up 4.5 % under R_OP. The same window on op_8's own 50 uA step gave 250.81
ohm, 7.1 % under R_OP, with no large signal at all. The means of VC over each nanosecond of the
pulse (R in ohm) showed why: op_8's step 249.6, 255.9, 259.0 in its eighth to tenth nanosecond,
kick_up 255.0, 263.8, 270.2, kick_dn 279.4, 295.4, 309.7 and still rising.

**Cause.** R_OP is the asymptote of op_8's step fit, and tau is 3.1 ns at tt (4.0 ns at ss): in
10 ns VC has not settled, so a linear output reads under R_OP in any window inside the pulse, and
the earlier the window the more. With a 4 ns window the settling (-7 %) and the large-signal
change of the down kick (+14 % against the small step's same window) partly cancelled in
rop_kick_dev.

**Fix.** The window is the last 2 ns of the pulse's top (scripts/char.tcl, char::kick_win): the
small step reads 4.7 % under R_OP there at tt. The same window's measure on op_8's 50 uA step is
printed beside the kicks (rop_kick_ss_ohm, no run of its own), with the worse-of against it
(rop_kick_ss_dev_pct), which compares like with like; rop_kick_dev_pct stays against R_OP. The
run at commit 1a23d95 (build/me/kick2-tt, tt) gave R_up 267.04, R_dn 302.54 ohm, rop_kick_dev
12.01 %, rop_kick_ss 257.44 ohm, rop_kick_ss_dev 17.52 %; ss and ff in scripts/char.tcl's header.
