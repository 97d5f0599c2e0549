# ebb_outbuf: the PMOS pair's tail on VDD followed the step

- Seen: with the inner inverters on the quiet supply vq (native follower L = 0.9) and stage 1 wholly on
  VDD, the scratch bench of the buffer alone at tt (build/me/scr/A2tt, A3a) still moved CLK_OUT's rising
  edge by -13.2 and -11.9 ps for the 5% step (-20.0 ps before). o1's falling edge kept its timing at its
  mid-swing (-1.9 ps) but grew steeper below it (at 0.3 V: -6.2 ps), and the first inverter, on vq,
  added -5 ps. Filtering NB inside the cell (A3a) took only 1.2 ps off.
- Cause: at the high crossing (inputs near VC, 1.1 to 1.26 V) the PMOS pair's tail node sits near VDD,
  its mirror M4 in triode: the pair's current there, which opposes the NMOS pair's on o1, follows VDD.
- Fix: the tail mirror M3/M4 on vq (1.44 V at tt): the PMOS pair is off at the high crossing (its tail
  node cannot rise above vq) and still resolves the low one (0.2 V). Scratch A5: -0.5 ps at tt, +1.4 ps
  at ff -40 C, -3.2 ps at ss 125 C; with NB's filter made 90 ns (A7): -1.0 / +1.1 / -3.5 ps.
- Not kept: the NMOS pair's mirror M7/M8 on vq too (A6): stage 1 then held its timing (+1 ps), but the
  output inverter's -7.6 ps stood alone (-8.0 ps) and the duty went to 56%.
