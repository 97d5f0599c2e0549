# Divider bench: run time of a trial

**Seen.** The bench took 8.9 / 10.5 / 9.9 minutes at tt / ss / ff on one core (fmax alone, one
temperature; 11.0 minutes of processor time at tt 25 C in the baseline run of commit 7f58336 on a
loaded machine, build/base/div-tt), 10 to 25 s a transient, 25 to 45 transients a run;
the rows now ask for six runs (tt, ss, ff at -40 and 125 C) and a second figure, fmin_mhz.

**Cause.** Scratch runs of the bench's 1 GHz, N = 8 transient at tt 25 C (86 ns, trap, 20 ps
largest step; processor times on a loaded machine, so compare within a line):
- Device evaluations: the matrix load was 24 of 32 s. The PFD, held off and static, is 110 of
  about 300 transistors, and the root buffer sky130_fd_sc_hd__clkbuf_16 is 40 fingers of 4 kinds:
  25.9 s with both, 18.9 s without the PFD, 14.0 s without either. FB touches only the clock pin of
  the PFD's FB flip-flop; the root buffer's fingers in each group share terminals, width and length.
  With that flip-flop alone and the fingers joined (m = 4 and 16) a 60 ns transient took 11.5 s
  against 20.7 s, and FB's and CLK_OUT's edges agreed within 0.01 ps.
- Time points: 6364 for 86 periods, 74 a period. The two pulse sources make 8 corners a period,
  each a breakpoint followed by a step a tenth of the last: without them (note "Divider bench: a
  ring-like source without breakpoints miscounted at low rates") the 960 MHz transient took 1709
  points and 7306 iterations against 2949 and 10974. A largest step of T/25 in place of T/50 took
  4415 points, 12% less time, but read fmax 0.5% high at ss 125 C.
- Periods: 12 + 9 N + 2 input periods a transient, 8 output periods measured after 12 of settling,
  340 input periods a trial of five N.
- Trials: the search stepped up from 1000 MHz by 250 MHz to 2000, 5 trials at tt and ff, 9 at ss.
- Not the cost: the operating point (0.06 s, 43 to 474 iterations; dynamic gmin stepping failed at
  some N and true gmin stepping finished it), the reset after alterparam (0.44 s a transient), the
  vectors kept (saving only those read took 4% off). The bias: an .ic held NB below its level, so the
  transients also ran on a creeping bias (note "Divider bench: the .ic on NB left the buffer's bias
  creeping through every transient").

**Fix.** FB loaded by the PFD's FB flip-flop alone, the root buffer's fingers joined; pulse sources
set by alter (no reset); four vectors saved; NB by .nodeset; 2 + 8 + 2 N + 2 input periods a
transient (the counter's entry into its cycle within 8 from any state, then 2 output periods),
120 a trial; the fmax search from the row's limit, 960 MHz, to the top, 2000 MHz, and bisection only
when the top fails (9 trials at ss, 2 elsewhere); the fmin search at its floor, 50 MHz, alone when it
passes. The largest step stayed T/50 and is at most 200 ps (note "Divider bench: a largest step of
T/25 or T/50 miscounted at low rates").

`signoff sim signoff/pll.toml div --corner tt,ss,ff -j 1 --out build/div/final` (commit f95df85):
503 s of processor time for the six runs, 8.4 minutes on one core: 55 / 78 s at tt 125 / -40 C,
104 / 107 s at ss 125 / -40 C (9 fmax trials each), 67 / 93 s at ff 125 / -40 C; 62.8 s at tt 25 C
(build/div/tt25) against 659.7 s for fmax alone in the baseline run. The figures: fmax 1619 MHz at
ss 125 C (1627 failing) against 1625 (1633 failing) before, the bounds at tt and ff as before.
