# Divider bench: each transient ran 2 + 8 + 2 N + 2 input periods where the measurement needed fewer

**Seen.** The divider bench (benches/div.sp as of commit b23ccea) took 80 to 141 s of processor
time a run in the reference run of that commit (`signoff run`, the runs' ngspice under GNU time,
a loaded machine: 80.3 s at tt 125 C, 99.6 s at tt -40 C, 141.4 s at ss -40 C), 134.6 s at ss
125 C in `signoff sim signoff/pll.toml div --corner ss --at temp=125 -j 1` (build/me/div-base-ss125
of the working tree). Every transient ran its full length, 2 + 8 + 2 N + 2 input periods, 120
periods for a trial of five N, and the bisection ran every N at each of its trials, also those that
had divided at a higher frequency of the same search.

**Cause.** The length is sized for the counter's slowest entry into its cycle (8 input periods from
any state), but from the operating point's state FB's first edge came about N input periods in at
every trial read (r1 at 3.9 to 7.9 input periods for N = 4 to 8 at 960 MHz, ss 125 C), and the
measurement reads only the two output periods after it and the 2 N CLK_OUT periods after its
first CLK_OUT edge: about 3 N + 1.5 periods, 97 for the five N. In the bisection of ss 125 C, N = 4
and 5 had divided at 1740 MHz (a trial that failed at N = 6), and were run again at 1610, 1627 and
1635 MHz.

**Fix.** Each transient keeps its full length in the `tran` line, but is paused at FB's first
rising edge after dv_set input periods (stop when FB is below VDD/2, then above) and left
dv_n dv_np + 1.5 input periods after it (the lines "div run", tests/test_div.tcl: a division by 5
paused at 5.33 ns and left at 16.83 ns, FB high at the settle, a division by 6 or by 4 read as 5,
FB never rising). A divider that divides has given every edge the measurement reads by then; one
that does not shows a wrong count or misses an edge there, and fails either way, as on the whole
transient. In the bisection an N that divided at a higher frequency of the same search, above the
highest frequency at which every N divided, is not run again (the lines "div skip": the searches'
assumption taken for each N). `.options klu`: ngspice had solved the bench with SPARSE 1.3.

Runs: `signoff sim signoff/pll.toml div --corner tt,ss,ff -j 2 --out build/me/div-final` (the
paused transients and the skip, SPARSE) gave every figure of the reference run: fmax 2000 MHz, a
bound, at tt and ff at both temperatures, 1545 MHz (1554 failing at N = 6) at ss -40 C, 1635 MHz
(1643 failing at N = 6) at ss 125 C, fmin 50 MHz, a bound, at all six; the same trials, each
passing or failing as before; 15, 15, 26, 30, 15, 15 transients against 15, 15, 28, 36, 15, 15.
FB's and CLK_OUT's edges as the measurement reads them moved by up to 0.9 ps against the whole
transients (0.2 ps at tt -40 C and ss 125 C, 0.9 ps at ff 125 C; ss 125 C, 960 MHz, N = 4: r1
4.070815 against 4.070616 ns; a stop does move the next time points a little). The decks of
that run and of commit b23ccea run side by side by hand (build/me/sbs, GNU time, processor time):
tt -40 C 70.8 s against 99.7 s, ss -40 C 110.2 s against 165.0 s, ss 125 C 109.8 s against 168.5 s,
ff 125 C 53.8 s against 73.0 s
(this bench's decks with `.options klu`).
KLU against SPARSE on the same deck (tt -40 C, side by side): 81.1 s against 86.9 s, every printed
edge the same to its last digit.

Not taken: a bound of 200 ps only in windows around CLK_OUT's edges at 50 MHz and 1 to 2 ns
elsewhere (a step module like the PFD bench's, scratch runs build/me/scr1): 26 % fewer time points
at tt -40 C, N = 4, and the counts the same there and at ss -40 C, N = 5, but FB's edges 41 ps from
a run at 50 ps throughout, where 200 ps throughout is 5 ps from it: the edges the measurement
reads came out coarser. Windows over all four ramps saved 12 % of the points.
