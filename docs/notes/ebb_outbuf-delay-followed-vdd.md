# ebb_outbuf: the buffer's delay followed VDD, 20 ps in the supply step's ramp

- Seen: the supply bench (note "Supply bench: the 5% step moves a CLK_OUT period by 24 to 27 ps") put
  20.6 / 23.4 / 17.6 ps of the buffer's delay change (tt / ss / ff) into the one or two CLK_OUT periods
  that hold the step's 1 ns ramp. A scratch bench of the buffer alone (the extracted ring on a supply of
  its own at about 865 MHz; the buffer, ebb_bias and the divider on a supply stepped by 5% in 1 ns;
  CLK_OUT into the divider and a clkbuf_16 on the bench supply; build/me/scr/b0_*) read the delay from
  INP = INN to CLK_OUT rising as 282 / 342 / 238 ps (tt / ss 125 C / ff -40 C), falling by 20.0 / 22.4 /
  16.2 ps with the step (25.5 ps at ss -40 C).
- Cause: every stage on VDD. Edge by edge at tt: o1 (stage 1's output, rail to rail) at its mid-swing
  -1.7 ps, o2 -14.4 ps (the first inverter, driven by o1's slow edge, switches where its pfet turns on,
  VDD less a threshold), o3 -14.2 ps, CLK_OUT -20.0 ps (the output inverter's pull-up on VDD). NB, from
  ebb_bias, also rises by 3.7 mV with the 90 mV step.
- Fix: the first two inverters and the PMOS pair's tail mirror on vq, a local supply from a native
  source follower (nfet_03v3_nvt W=10 L=0.9, m=2 first, m=10 kept) whose gate is VDD through about
  1 Mohm (res_xhigh_po_0p35) onto 0.85 pF (tau about 0.9 us); the tails' bias through about 100 kohm
  onto 0.85 pF (90 ns). Stage 1's NMOS-pair mirror and the output inverter stay on VDD; their two
  leftovers cancel (o1 falls from VDD into a threshold that vq sets: +8.6 ps at o1, +6.0 ps at o3; the
  output's pull-up: -5.6 ps, tt). With the kept sizes (inverters 1.5/0.8 and 3/1.5 um), scratch
  build/me/scr/W9_*: +0.35 / -1.65 / +1.32 ps (-3.05 ps at ss -40 C), worst CLK_OUT period change
  1.65 / 1.73 / 1.39 ps (13.24 / 17.53 / 9.36 ps before); the delay 338 / 392 / 296 ps; supply current
  152 / 144 / 160 uA against 174 / 160 / 192 uA. The first sizes (m=2, inverters 1/0.65 and 2.5/1.25,
  A7_*) gave -1.0 / -3.5 / +1.1 ps with 384 / 456 / 332 ps of delay.
- Tried and not kept (notes "ebb_outbuf: a native follower at L = 0.5 passed a fifth of the step" and
  "ebb_outbuf: the PMOS pair's tail on VDD followed the step"): the follower at L = 0.5, and the inner
  inverters on vq with stage 1 wholly on VDD.
- Runs that showed the fix (the supply bench, `signoff sim signoff/pll.toml supply --corner C -j 1 --out
  build/me/sup2-C`): the periods that hold the ramps now follow the ring's own (tt: CLK_OUT -7.91 /
  -8.38 ps where P1 reads -6.18 / -8.28 ps; ss: -5.34 ps at most, -18.88 ps with the buffer on VDD);
  the row's figure is the proportional pump's kick at every corner (note "Supply bench: the pump's
  kick lands by the buffer's delay"; the datasheet's section "Supply step").
