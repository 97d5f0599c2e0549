# ebb_outbuf: the ring nodes cross near the rails, so one input pair is not enough

- Seen: first cut with a PMOS-input current-mirror amplifier only (pair W=2 L=0.15, tail from NB), on the scratch bench
  (three-inverter ring of kit fets on VC, 800 MHz, OUT into 10 fF + clkbuf_16), tt/ss/ff: OUT duty 35 to 37 %, crossing
  to OUT delays 380 ps (rising) against 260 ps (falling) at tt, 465 against 290 ps at ss.
- Cause: P1 and P2 are equal only near the rails, not at VC/2: once at about VC - 0.15 V (one node at VC, the other falling
  through it; 0.95 to 1.0 V at VC = 1.14 V) and once at about 0.06 to 0.13 V. A PMOS pair is starved at the high crossing
  (its tail runs into triode), an NMOS pair would be off at the low one.
- Fix: two current-mirror amplifiers in parallel on one output, NMOS pair (resolves the high crossing) and PMOS pair
  (resolves the low one). With them the stage-1 delay is about 100 ps for both edges and the duty follows the ring.
- A second slip in the same bench: a hand netlist with `mult=4` but no `m=4` gave one unit of current, since the kit's
  fet subcircuit ignores `mult`; xschem's kit symbols write both. Tail currents were 20 uA, not 80 uA, until fixed.
