# Logic: a cal_fail margin of 3/16 below the slowest band refuses 400 MHz at ff

**Seen.** The band search flags "below the slowest band" when band 7's FB count over its window
of W = 64 REF cycles exceeds W + MARGIN_LO. The first margin was 12 counts (3/16), chosen from
the first, hand-made tt curves of the logic bench. The characterisation's parameter files at tt,
ss and ff (committed test inputs; band frequencies from model::freq of model/model.tcl at each corner's
vint_rst) put band 7 at 421, 302 and 675 MHz at the reset VINT. At ff, 400 MHz at N = 4 then
counts 64 x 675/400 = 108 in band 7, above 64 + 12 = 76: the search would end in cal_fail for a
target inside the specified range, although band 7 reaches 400 MHz at VINT near 0.96 V.

**Cause.** The reset level of VINT follows the corner (1.016 V at ss, 1.112 V at ff), and at ff
the slowest band at that level is 1.69 times the lowest target. A margin taken at one corner does
not hold at the others: the largest margin that every target it accepts can still reach is 48.2
counts at tt, 28.5 at ss and 83.7 at ff.

**Fix.** MARGIN_LO = 48 (3/4): 400 MHz at ff is taken with 4 counts to spare, and tt's bound
(48.2) holds. At ss a target from about 173 to 209 MHz, below the specified range, is now taken
although band 7 cannot reach it within the control range: the loop runs VINT to the bottom of
the range instead of the search flagging cal_fail. Scratch model runs with the logic
(build/logic/corner: the characterisation's ff and ss curves, with the R_OP and zero-skew charge
keys that the model now reads, which those files lack, from the model's test parameters): ff
N = 4 chose band 7 (count 108), locked, VINT 0.963 V at 12 us; ss N = 8 chose band 0 (count 49),
locked, VINT 1.123 V; ff N = 8 chose band 4, locked, VINT 1.101 V. Logic bench at tt
(build/logic/run5): margin_lo (target 1.05 times the lowest accepted, 252 MHz) locks at VINT
0.912 V, inside the control range with 12 mV to spare.
