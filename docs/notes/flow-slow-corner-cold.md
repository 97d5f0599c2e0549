# Flow: the slow corner timed at 100 C hid failing paths at -40 C

**Seen.** The flow repaired and timed its slow corner with sky130_fd_sc_hd__ss_100C_1v60, the
Liberty taken as the slowest (the two-core CI run of commit 1a3b2cb, bench flow: setup slack
0.302 ns at slow). Its final layout (6_final.odb and 6_final.spef of that run's folder
build/signoff/pll/spec/flow/tt), timed again one corner at a time with that commit's SDC and the
per-corner timing of flow/sta.tcl at ss_n40C_1v60 (scratch, build/flow/scratch/before_*.rpt), has
negative setup slack: -0.205 ns on REF's logic (u_lock.lol_count[3]) and -0.082 ns on the fb
count's carry (u_gray.bin[5]), against 0.682 and 0.302 ns at ss_100C_1v60.

**Cause.** At 1.60 V the kit's cells are slower cold than hot (the thresholds rise as the die
cools and outweigh the faster carriers at so small an overdrive), so the ss Liberty at 100 C is
not the slowest of the set. The flow's comment took the hot one to be the slow end.

**Fix.** flow/config.mk repairs at ss_n40C_1v60 (SLOW_LIB_FILES) and the per-corner sign-off
(flow/run.tcl) times ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95; the bench's ss figures are the
worse of the two ss corners, and each is printed as well. On the final layout of the working-tree
run build/flow/RUN1 (commit eef2a89) every setup group has less slack at -40 C: REF's logic 0.615
against 1.713 ns, the Gray count (fb2 to bin) 4.036 against 4.223 ns, the Gray bits' max delay
2.339 against 2.418 ns, the divider's toggle 1.922 against 2.057 ns; hold is lower at -40 C in
the REF and fb domains (0.356 against 0.415, 0.037 against 0.142 ns) and at 100 C in fb2's (0.933
against 0.960 ns). Every flow row is met there.
