# benches/vco.sp: run time of one transient per point

- Seen: the first bench (one transient of 40 ns per band and VINT point, alterparam and reset
  between points, 8 ps steps) took 26 s per point at tt: 57 runs, about 25 minutes a corner. The
  same transient without the divider and the root buffer took 5.4 s.
- Cause: the CLK_OUT loads (ebb_div, 90 devices, and sky130_fd_sc_hd__clkbuf_16, 40) are most of
  the devices; every time step evaluates them (matrix load 21 s of 27 s), and every point repeated
  the ring's start-up and the regulator's settling.
- Fix: one transient per band, VINT stepped through the 6 points as a staircase (windows of 20 to
  10 ns, one period measured 5 ns after each step), band bits set by alter (no reset), and a
  largest step of 1/(50 f) for the highest frequency of the band before (10 ps in band 0).
  About 5 minutes a corner at tt (see the report).
- Also seen: ngspice's `shell echo ... > file` wrote to the log, not the file; the deck uses
  ngspice's own `echo ... >> vco_table.txt`.
