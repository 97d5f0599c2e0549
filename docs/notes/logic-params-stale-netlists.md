# Logic bench: its block parameters came from circuits that no longer exist

**Seen.** The logic bench judges the controller around the model with five committed parameter
files (tests/cases/char/params_tt, _ss, _ff, _ss_m40, _ff_125). Their headers said they were copies
of model-bench runs "on every leaf cell's netlist of make netlists as committed with this file":
tt, ss and ff from commit 24206d6, ss_m40 and ff_125 from commit 9919236. Since 9919236 the
schematics of ebb_vreg, ebb_ring, ebb_bank, ebb_decap, ebb_cp, ebb_pump_dac and ebb_outbuf and the
layout of ebb_vco have changed (since 24206d6 also ebb_bias and spice/ebb_pll_core.spice); nothing
compared the files with the netlists that the build writes now, so the bench's rows judged a
controller around circuits that had since changed, and said nothing of it.

**Cause.** The files were copied by hand from run folders, with the run named in prose and no
record of the netlists the run read; no test could tell a stale file from a current one.

**Fix.** scripts/logic_params.tcl makes each file from a named run of the characterisation
(`tclsh scripts/logic_params.tcl run SET`: the model bench at the set's corner, `-j 1`, into
build/logic_params/SET), and writes in its header the run folder, the commit, and the SHA-256 of
each netlist (build/xschem/*.spice, build/vco/ebb_vco.pex.spice, spice/ebb_pll_core.spice; over
the lines that the simulator reads, since xschem's first line names the checkout's folder). The
test tests/test_logic_params.tcl and the logic bench itself fail when a file's netlists are not
the build's (a hash differs, a netlist is added or gone), or a file is missing or garbled.
The five files were regenerated from runs of commits 4e0684c (tt) and b08f0cc (the others), no
change to tracked files. What moved, old file against new:

| set | band 0 at vint_hi (MHz) | band 7 at vint_lo (MHz) | bands of N = 4..8 | C_INT (pF) |
|---|---|---|---|---|
| tt | 1514 -> 1367 | 239.0 -> 253.5 | 7 5 3 1 0 -> 7 4 2 1 0 | 40.67 -> 41.77 |
| ss | 1046 -> 923.4 | 206.1 -> 212.3 | 4 2 0 0 0 -> 4 1 0 0 0 | 45.65 -> 46.76 |
| ff | 2132 -> 1974 | 291.9 -> 313.3 | 7 7 7 7 5 -> 7 7 7 6 4 | 35.94 -> 37.00 |

The VINT reset level stayed where it was at every set (tt 1.04597 V; ss -40 C 0.8856 V; ff 125 C
1.2321 V). At ss -40 C the model bench's cold start at N = 8 now locks (9.07 us, run
build/logic_params/ss_m40), where the old file's run had stopped at cal_fail: band 0 at the reset
level is now 355 MHz (226.9 before).

The logic bench on the old files (the CI-style run of commit b23ccea, `make times`, folder
build/signoff/pll/spec/logic of that checkout) gave failures 0, cases 68, misses 10,
unreachable_flagged 1, reset_unknown_outputs 0. On the new files (`signoff sim signoff/pll.toml
logic --out build/me/logic-A -j 1`, commit 16aeaca; again as build/me/logic-B of 4a4814d and
build/me/logic-C of a0c83f9) it gives the same five figures and every case the same verdict: the
same ten listed misses, each failing as its stated cause says (locked rises with VINT held at the
range's end: 0.9001 to 0.9013 V at band 7, 1.348 / 1.258 / 1.438 V at band 0 at tt / ss / ff).
No case that passed before fails now. Under the planted slip band_search_compare (a copy of
4a4814d with its build, build/me/slip) the bench gives failures 42, unreachable_flagged 0: the
parameter check passes in the copy and the slip is still caught.
