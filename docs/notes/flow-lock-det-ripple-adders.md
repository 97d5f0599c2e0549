# Flow: the lock detector's sums in ripple carries miss REF's period

**Seen.** Commit 8dc73e3's controller (the lock detector adds the K windows' counts and compares
the sum) through the flow as it was configured: the repair after the clock tree stopped at
-4.89 ns of setup slack at u_lock.locked (slow corner ss_100C_1v60, REF at 10 ns; scratch run
build/flow/scratch, flow/ebb_ctrl.sdc with fb2 generated). The path runs from fb_delta through the
window's 12-bit add, its saturation, the run's 16-bit add and the two compares, in the kit's full
and half adders (fa_2 about 0.75 ns a carry there). The synthesised netlist alone, with no wires,
takes 18.2 ns to u_lock.run_sum at ss_100C_1v60 and 20.5 ns at ss_n40C_1v60.

**Cause.** The platform's ADDER_MAP_FILE has Yosys extract full adders and map them onto the
kit's fa and ha cells, a ripple carry; the new sum of K windows puts a second ripple adder in
series with the first, inside one REF cycle.

**Fix.** flow/config.mk sets ADDER_MAP_FILE empty: ABC maps Yosys's own carry-lookahead (the
Brent-Kung tree of its techmap) in gates. Synthesis alone: 7.5 ns at ss_100C_1v60 and 8.4 ns at
ss_n40C_1v60 to u_lock.locked (build/flow/scratch/noadd), for 4% more cell area (11639 against
11144 um2). In the working-tree run build/flow/RUN1 (commit eef2a89) REF's worst path ends at
u_lock.locked with 0.615 ns of slack at ss -40 C. A register between the window's sum and the
run's sum would also shorten it, in the RTL.
