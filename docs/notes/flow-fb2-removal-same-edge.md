# Flow: the count's clears failed removal against fb2 on the edge that releases them

**Seen.** With fb2 timed as a clock generated from fb (divide by 2, at the divider flop's Q), the
flow's hold repair after the tree could not fix -1.20 ns at u_gray.bin[2]'s RESET_B (scratch run
build/flow/scratch); the placed design timed at ss_n40C_1v60 alone gives -1.31 ns at all 11 of
the count's clears: frst_n, released by the fb-domain reset synchroniser on a fb edge, against a
fb2 edge on that same fb edge, 1.9 ns of fb2 latency and 1.15 ns of the flop's removal time.

**Cause.** The timer takes fb2 to rise on every second fb edge, the one that releases frst_n
among them. The divider flop is held at 0 by frst_n until it is released, so fb2 rises first on
the next fb edge: no fb2 edge comes on the releasing edge, and the removal the timer checked is
no requirement. Recovery (fb2's next rising edge, one fb period after the release) is timed
right as it stands.

**Fix.** flow/ebb_ctrl.sdc: set_multicycle_path -hold 1 -start from fb to fb2, so that the
removal is checked against the fb2 edge one fb period before the release (itself a bound: fb2 does
not toggle at all while frst_n is low). The per-corner timing reports what it covers (crossing
fb_fb2: 11 recovery and 11 removal endpoints, checked by flow/run.tcl). In the working-tree run
build/flow/RUN1 (commit eef2a89) the removal slack is 2.084 ns at ss -40 C and 1.660 ns at ff.
The divider flop's own clear (fb to fb, same edge, a real requirement) is the worst hold of the
block: 0.037 ns at ss -40 C, 0.075 ns at ff.

**Still thin.** The flow's hold repair (HOLD_SLACK_MARGIN 0.1 ns) does not bring that clear to its
margin. In the 8-core CI run of commit 4c494f6 (a layout two cells smaller) it is 0.0103 ns at
ss -40 C and 0.0636 ns at ff: met, but by 10 ps. Not looked into further; a delay on the fb reset
synchroniser's output into the divider flop's clear, or a hold repair aimed at that pin, is where
to start.

**Since.** flow/post_cts.tcl gives that clear one buf_1 of delay when the repair leaves it under
the margin: 0.485 ns at ss -40 C and 0.126 ns at ff in the run build/me/flow-hold (note "Flow:
the divider flop's clear left under the hold margin").
