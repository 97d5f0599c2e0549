# Loop bench: a feedback edge just after the PFD enable gave a 9 ns DN pulse

**Seen.** In the first locked run at tt with the operating-point start, the lock plot showed VC
falling by 150 mV right after PFD_EN rose (40 ns) and the REF-to-FB offset jumping from 1 ns to
+4.3 ns and then a cycle slip (-5.7 ns), before the loop pulled in; the phase step was not the
clean 1 ns step that the bench means to apply.

**Cause.** The bench placed REF 1 ns ahead of the first feedback edge at least 2 ns after the
enable, but a feedback edge fell 0.15 ns after the enable (40.15 ns): the PFD's FB flop took it
and held DN for the 9 ns until REF's edge, and the proportional pump's 1 mA through R_OP pulled
VC down by I_P R_OP.

**Fix.** benches/loop.sp now takes the first feedback edge at least 5 ns after 40 ns, places REF
1 ns ahead of it, and raises PFD_EN 2 ns before that REF edge, so that the previous feedback edge
comes 7 ns before the enable and the first edges the PFD sees are REF's, then FB's 1 ns later.
The behavioural loop (model/loop_behav.sp) had the same fault at its start and starts its divider
mid-cycle for the same reason.
