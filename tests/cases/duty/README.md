# Inputs of tests/test_duty.tcl (the duty cycle bench's measurement)

Small ngspice decks, each a known signal on the node clk_out from a bench source (1 kohm load),
a 20 ns transient (30 ns for the 400 MHz case; 5 ps steps at most), and the measurement's inputs as the duty bench sets them
(threshold dm_vth = 0.9 V, measurement from dm_from = 2 ns, dm_n = 8 whole periods). The test puts
the bench's own measurement lines (benches/duty.sp, from "duty measure: begin" to "duty measure:
end") in place of the line `* @DUTY_MEASURE@`, runs the deck and reads duty_pct and f_mhz, printed
as the bench prints them, or the measurement's ERROR line.

| file | signal | answer |
|---|---|---|
| `pulse_30.sp` | 800 MHz, 50 ps edges, 325 ps flat top | duty 30 % (375 ps above 0.9 V), 800 MHz |
| `pulse_65.sp` | 800 MHz, 50 ps edges, 762.5 ps flat top | duty 65 % (812.5 ps), 800 MHz |
| `unequal_edges.sp` | 800 MHz, rise 200 ps, fall 40 ps, 400 ps flat top | duty 41.6 % (100 + 400 + 20 ps), 800 MHz |
| `period_400.sp` | 400 MHz, 50 ps edges, 700 ps flat top | duty 30 % (750 ps), 400 MHz |
| `flat.sp` | 0 V throughout | ERROR line, no figure |
| `low_swing.sp` | the 800 MHz clock of 0 to 0.8 V, under the threshold | ERROR line, no figure |
| `stops.sp` | the 30 % clock for five periods, then 0 V | ERROR line, no figure (3 rising edges after 2 ns, 9 needed) |

A swapped edge reads 70 % for 30 % (and 35 % for 65 %); a period taken twice or half reads 15 or
60 % and 400 or 1600 MHz; a threshold of 0.45 V in place of 0.9 V reads 46.4 % in the unequal-edge case (580 ps).

The bench's start lines ("duty start"): `start.sp` sets the supply (@VDD@) and temperature
(@TEMP@) and reads the first trial's VINT, band, offset and gain and the table's point; the seven
points of the table and three points outside it are in tests/test_duty.tcl with their answers.

The bench's pause lines ("duty pause"): `pause.sp` puts them and then the measurement over 3
periods from 6 ns on a bench clock (@CLK@; settle 6 ns, 4 rising edges, length 17.93 ns, 10 ps
steps): 800 MHz, 30 %, low at 6 ns: paused just past 10.125 ns, 30 %, 800 MHz; 800 MHz, 40 %, high
at 6 ns: paused just past 10.525 ns, 40 %, 800 MHz; two rising edges after 6 ns, then 0 V: not
paused, the run to 17.93 ns, no figure.
