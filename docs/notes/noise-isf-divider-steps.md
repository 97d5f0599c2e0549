# Noise budget: the divider and the root buffer set the ISF runs' time steps

**Seen.** The three ISF runs of the noise bench (isf_p, isf_n, isf_0: the loaded oscillator with
24 charge kicks into P1, 200 steps a period) took 3.8 of the bench's 7.0 processor minutes at ss
(working-tree run build/me/noise-before, commit e34387d; 241 processor seconds in the reference run
of the unchanged bench). A run of those three decks alone on the same operating point took 228
processor seconds; with CLK_OUT loaded by a capacitor in place of the divider at N = 8 and the
clock tree's root buffer (sky130_fd_sc_hd__clkbuf_16 and its 200 fF), 52 s.

**Cause.** The divider's flip-flops and the root buffer driving 200 fF switch fast, and their
edges set most of the runs' time steps; P1, whose crossings the ISF fit reads, meets CLK_OUT only
through the output buffer's five stages. The op run at the same VINT gave the same frequency to 11
digits with either load (harness build/me/isf/harness_op.py).

**Fix.** The ISF decks load CLK_OUT by CLK_LOAD_ISF = 9.2 fF, the divider's and the root buffer's
charge per rising edge over VDD (15.68 fC at 1.71 V, ss, the same on each of 8 successive edges;
scratch deck build/me/cap/cap.sp); the op run, which measures the buffer's delay against its VDD
and NB, keeps the core's load. Bench noise at ss (`signoff sim signoff/pll.toml noise --corner ss
-j 1`, build/me/noise-after): 4.2 processor minutes, 3.4 minutes of wall time (7.0 and 5.7 before);
jitter_rms_ps 2.4189 ps against 2.4163 (+0.11 %), the ring's line 1.9925 against 1.9894 ps, Gamma_rms
0.6437 against 0.6439, Gamma_dc 0.0016 against 0.0030, isf_linearity_pct 3.08 against 3.69, every
other source's line the same to its printed digit.
