# Logic: the fb count's carry chain does not run at 550 MHz at the slow corner

**Seen.** The first stock-flow run (build/flow/try1) timed fb at 1.8 ns, the 550 MHz that
ebb_gray_cnt's header gives for the band search. The flow ended with a worst setup slack of
-1.10 ns (its own final report, slow corner): the 6-bit increment of the fb count (clock to Q,
four half-adder carries and an XOR into bin[5]) takes 2.96 ns from the fb edge at ss 1.60 V
100 C with the 5% late derate; the flow's clock report gives fb's minimum period as 2.90 ns
there.

**Cause.** The 550 MHz is not what the oscillator gives during the search. The band search runs
with VINT held at its reset level; the characterisation's parameter file at ff (1.89 V, -40 C,
tests/cases/char/params_ff.tcl) puts band 0, the fastest, at about 1.21 GHz at that level
(1.11 V), 303 MHz at N = 4, the datasheet's "about 300 MHz at ff during the search". No
constraint a designer could defend makes a ripple-carry count close at 550 MHz at the slow
corner: that would need an RTL change (a faster incrementer, or a prescaler ahead of the count).

**Fix.** flow/ebb_ctrl.sdc times fb at 3.3 ns (303 MHz), the fastest that it runs in use, at
both corners (the slow logic against the fast oscillator: a bound at every corner). The Gray
crossing's bound is half that period. With it the count's path closed by 0.099 ns at the slow
corner (build/flow/run1: the flow's repair stops at zero slack), so the flow now repairs setup
with a 0.2 ns margin (SETUP_SLACK_MARGIN in flow/config.mk). With the margin
(`signoff sim build/flow/pll.toml flow`, build/flow/sim1) the slow corner's worst setup slack is
0.302 ns, the same carry path, and every flow row is met. ebb_gray_cnt's header now gives
the 303 MHz and its basis.
