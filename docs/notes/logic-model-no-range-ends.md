# Logic bench: the model's VINT has no end at the control range

**Seen.** The logic bench for the reworked controller (`signoff sim signoff/pll.toml logic
--corner tt -j 1 --out build/logic/RUN1`, commit 627fd73 of the bench's branch; the model with
the committed parameter files) expects a target beyond a band's reach to end in a lock timeout
and then the failure state or a retry. Twelve of its cases did not: each target within a few %
beyond the reach locked in the searched band with VINT past the control range. 1.03 times band
0's frequency at vint_hi (model::freq) locked with VINT 1.371 V at the end at tt (vint_hi
1.35 V), 1.279 V at ss (1.26 V) and 1.464 V at ff (1.44 V); 0.97 times band 7's at vint_lo, and
0.75 times it, locked at 0.892 to 0.895 V and at 0.839 to 0.859 V (vint_lo 0.9 V); the retry's
target, between band 0's and band 1's bottoms, locked in band 0 at 0.887 V, without a timeout.
2.4 GHz at N = 8 (REF 300 MHz) pulled VINT to 1.75 V within the lock timeout's 512 cycles
(1.7 us there); the last lock window then read fast and the retry went the wrong way, to band 1.
So unreachable_flagged read 0.

**Cause.** The model (model/ebb_filt.va, model/ebb_osc.va) carries each fitted curve beyond the
characterised points by a straight line: VC_b(VINT) above vint_hi, F_b(VC) on both sides of its
VC range, the pump currents beyond the DAC bench's VINT points; nothing in it holds VINT inside
vint_lo .. vint_hi, the range over which the characterisation measured the oscillator. In the
model every target from a few hundred MHz to a few GHz is within some band's reach, and a band's
reach does not end where the control range does. The controller's lock timeout, retry order and
failure state are not what failed: the directed cases in Icarus, whose stand-in oscillator stops
at the range's ends, pass (retry_faster, retry_slower, fail_high, fail_low, turn_round, walk,
slip_short, restart_clears; the same run).

**A scratch test (not committed).** In a copy of the tree the integral pump's up current was
faded to 0 over the last 5 mV below vint_hi and its down current over the 5 mV above vint_lo
(ebb_filt.va, with vint_lo and vint_hi from the parameter file; bench run build/logic/s1). The
2.4 GHz case then ended as expected (timeout in band 0 with FB slow, the failure state, STATUS
0x9C) and so did the restart from it, but the cases a few % beyond the range still locked: with
VINT held at the end the proportional pump alone keeps the loop in phase, its kicks raising or
lowering VC by tens of mV on average, with a large static phase error. The retry's target locked
in band 0 with VINT 0.901 V and every REF-to-FB offset of the last 50 REF cycles at -4.10 ns
(spread 5 ps, REF 56.8 MHz); 1.03 times band 0's top (a hand run of that copy, rto in
build/logic/s1/model, REF 195 MHz) read locked from 4.7 us with offsets from -4.3 to +0.8 ns. The
lock detector counts fb/2 edges only: a loop held at an end of its range that keeps phase with a
static error of several ns reads locked.

**Fix.** Not made here: the model and the controller are not the logic bench's. The cases stay in,
listed in benches/logic/known_misses.txt with each one's figure, until the model stops at the ends
of the characterised range as the transistor pumps' compliance and the regulator's headroom do,
and until the lock decision, or the timeout, also sees a loop pinned at a range end with a large
static phase error.
