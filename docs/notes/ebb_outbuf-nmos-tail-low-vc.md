# ebb_outbuf: NMOS-pair tail in triode when VC is low (project ring)

- Seen: ebb_outbuf with both pairs W=1 L=0.15, driven by the project's ebb_ring (as in the repository at the time) with three
  ebb_bank loads at B = 000, VC set for 800 MHz (0.95 V tt, 1.00 V ss, 0.91 V ff), OUT into 10 fF + clkbuf_16: the
  rising-OUT edge (high crossing) came 46 ps (tt) and 54 ps (ff 1.89 V -40 C) later than the falling one; OUT duty 48.0 and
  48.2 % while P1 - P2 itself was 51.7 and 52.5 %.
- Cause: the project ring crosses at about VC - 0.03 V (0.89 V at ff) and 0.19 V. At 0.89 V the NMOS pair at cold needs
  nearly all of it as Vgs: its tail node sat at 0.05 V, the NB mirror in triode, so far less than 80 uA steered o1; the
  PMOS pair has only 0.9 V of source-gate room there and helps little.
- Fix: NMOS pair W=2 (PMOS pair stays W=1): skew 25 ps (tt) and 37 ps (ff), OUT duty 49.9 / 50.4 / 49.7 % (tt / ss / ff)
  with that ring. Tried and not kept: NMOS tail 120 uA (6 units) gained 7 ps only, since the tail was not the limit;
  W=3 gained 7 ps more for another 0.5 fF per input.
- The first scratch ring (kit fets, 2/1 um at L=0.15, 8 fF per node) crosses at VC - 0.15 V and 0.09 V and so
  skews the other way with W=2 (falling OUT 13 to 20 ps later); both rings stay inside 45 to 51 % at 800 MHz.
