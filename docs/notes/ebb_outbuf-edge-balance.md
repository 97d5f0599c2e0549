# ebb_outbuf: inverter chain skewed the duty by 1.5 to 2.5 %

- Seen: rail-to-rail stage 1 plus inverters 1/0.5, 2.5/1.25, 8/4 um (pfet/nfet), ring bench at 800 MHz: the falling OUT edge
  came 20 ps (tt), 28 ps (ss 1.71 V 125 C), 17 ps (ff 1.89 V -40 C) later after its crossing than the rising one, so OUT duty
  was 1.5 to 2.5 % above the P1 - P2 duty. Edge by edge (crossing to o1, o2, o3, OUT) the skew sat in the first two inverters.
- Cause: a 2:1 pfet:nfet inverter is not balanced for the slow o1 slope; the first inverter's falling output lagged.
- Tried: first inverter nfet 0.65 um and second inverter 3/1 um: over-corrected (falling edge 18 to 35 ps early).
- Fix: first inverter 1/0.65 um only: crossing-to-OUT delays equal within 2 ps at tt, ss and ff at 800 MHz (285/286, 350/349,
  238/239 ps); within 14 ps at 400 MHz and 5 ps at 1.2 GHz (36 ps at ss 400 MHz).
- Later, with the NMOS pair widened to W=2 for the project ring (see ebb_outbuf-nmos-tail-low-vc), the same scratch ring
  shows the falling OUT 13 to 20 ps late again at 800 MHz (OUT 47.6 / 50.4 / 45.3 % against P1 - P2 46.2 / 48.7 / 44.2 %,
  tt / ss / ff); the inverters were left as they are, since the two rings pull in opposite directions.
