# Inputs of tests/test_bias.tcl (the bias start-up bench's measurement)

Small ngspice decks, each a known current from a bench current source into a 0 V source Vm (the
reading bs_i = i(vm)), a 3 us transient (1.5 us for short_run.sp; 1 ns steps at most), and the
measurement's inputs as the bias bench sets them for its copy A (design value bs_ides = 20 uA,
band bs_tol = 25 %, so 15 to 25 uA, held from bs_tj = 2 us to the end). The test puts the bench's own
measurement lines (benches/bias.sp, from "bias measure: begin" to "bias measure: end") in place
of the line `* @BIAS_MEASURE@`, runs the deck and reads bias_ok, and when it is 1, started,
tstart_us (printed only when the current ends in the band) and iend_ua (the time average from 2 us
to the end), or the measurement's ERROR line.

| file | current | answer |
|---|---|---|
| `starts.sp` | 0, a ramp from 0.5 us to 20 uA at 0.6 us, held | started 1, tstart 0.575 us (the 15 uA crossing), iend 20 uA |
| `overshoot.sp` | 0, up to 30 uA at 0.6 us, held to 1.0 us, down to 20 uA at 1.1 us | started 1, tstart 1.05 us (back through 25 uA), iend 20 uA |
| `low_in_band.sp` | as starts.sp, to 16 uA | started 1, tstart 0.59375 us, iend 16 uA |
| `high.sp` | as starts.sp, to 26 uA (30 % high) | started 0, no tstart, iend 26 uA |
| `half.sp` | as starts.sp, to 10 uA (half) | started 0, no tstart, iend 10 uA |
| `off.sp` | 1 nA throughout | started 0, no tstart, iend 0.001 uA |
| `late.sp` | 0 until 2.2 us, up to 20 uA at 2.3 us | started 0, tstart 2.275 us (after bs_tj), iend 15 uA (0 for 0.2 us, 10 on average for 0.1 us, 20 for 0.7 us) |
| `collapses.sp` | as starts.sp, then from 20 uA at 2.5 us to 0 at 2.6 us | started 0, no tstart, iend 11 uA |
| `negative.sp` | as starts.sp, to -20 uA | started 0, no tstart, iend -20 uA |
| `short_run.sp` | as starts.sp, the run ending at 1.5 us, before bs_tj | bias_ok -1, an ERROR line, no figure |

A time to start taken at the design value (20 uA) in place of the band's edge reads 0.6 us for
starts.sp; the first crossing in place of the last reads 0.55 us for overshoot.sp; a reading
that took the magnitude of the current would read started 1 for negative.sp.
