# make times: the project's tests failed under the timing wrappers

**Seen.** `make times` on a clean clone of commit 9730bcb (8 cores, empty HOME) stopped in the
project's tests: 17 of them failed with "ngspice: line 3: EBB_TIMES_LOG: EBB_TIMES_LOG is not set"
(the oscillator, drawn-block, supply and other tests that run ngspice on small decks), and the
target ended before `signoff run`.

**Cause.** The target put the wrappers of scripts/run_times.tcl ahead on PATH and ran `make test`
whole. The tests run their tools in a cleared environment, so the wrapped ngspice found PATH's
wrapper but not the log variable, and a wrapper without its log fails by design (a run that cannot
be timed must not pass as timed). The target had been run only on `signoff run` before it was
written into the Makefile.

**Fix.** `make times` runs `make unit` first, untimed, and only `make signoff` under the wrappers:
the benches' tools are what its tables count. The run that followed is named in the README's
section "Run time".
