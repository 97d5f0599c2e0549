# Flow: the divider flop's clear left under the hold margin

**Seen.** The flow's worst hold slack is the removal check at the divider flop's clear (u_gray.fb2's
RESET_B, from the fb-domain reset synchroniser's output frst_n, released on the same fb edge that
clocks the divider): 0.0103 ns at ss -40 C and 0.0636 ns at ff in the run build/me/flow-before
(commit 70f3994, fb at 3.60 / 2.10 ns; the same figures as the 8-core CI run of commit 4c494f6), and
0.0121 / 0.0641 ns in build/me/flow-after (fb at the current oscillator's 3.00 / 1.90 ns), against
HOLD_SLACK_MARGIN = 0.1 ns. The hold repair after the tree (flow/post_cts.tcl) and after global
routing both print "Unable to repair all hold checks within margin" at that pin (0.036 ns after the
tree and 0.069 ns after global routing in flow-before, 0.025 and 0.062 ns in flow-after) and insert
nothing there.

**Cause.** The repair's own trace (OpenROAD's repair_hold debug output, `repair_timing -hold` on
flow-after's 4_1_cts.odb with the flow's margins, folder build/me/probe) shows it take the driver
u_gray.u_rst_sync.q/Q, one load under the margin, hold slack 0.025 ns and recovery slack 0.506 ns at
the pin, and insert no buffer. The stock hold repair puts a buffer in only where the load's
setup-type slack less the setup margin (here 0.506 - 0.2 = 0.306 ns) exceeds both the hold shortfall
(0.075 ns) and its hold buffer's own delay at the analysis corner (OpenROAD's RepairHold source);
the shortfall condition holds, so the buffer's delay at ss 1.60 V -40 C is what refuses it. The
recovery slack is that small only in the repair: with both corners loaded the SDC times fb at its
tightest period, ff's 1.90 ns, at ss too, while the per-corner sign-off times ss at 3.00 ns
(recovery 1.6 ns and more there).

**Fix.** flow/post_cts.tcl, after the stock repair: when that pin's hold slack is still under
HOLD_SLACK_MARGIN it inserts one kit buf_1 ahead of that pin alone (at the divider flop's place,
legalised by the detailed placement that follows), and prints the slack before and after (0.025 to
0.214 ns in the repair's view, both corners loaded). In the run build/me/flow-hold (commit 4380bbe's
flow/, `tclsh flow/run.tcl` with SIGNOFF_DIR set; global routing's repair then finds no hold
violation) the divider's clear has 0.485 ns of removal slack at ss -40 C, 0.424 ns at ss 100 C and
0.126 ns at ff; every hold figure is above the margin (the worst now REF's logic: 0.1619 ns at ss
-40 C, 0.1094 ns at ff), every setup figure above the 0.2 ns setup margin (0.5461 ns at ss -40 C,
1.2707 ns at ff), the divider's recovery at ss -40 C is not the fb domain's worst (fb > fb 1.6309
ns, at the synchroniser's D), and the router ends with 0 violations.
