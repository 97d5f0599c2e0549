# ebb_cp (steering candidate): the dump follower cannot recover quickly from a one-sided state at low IREF

- Seen: first steering candidate (dump node DMP held at OUT by two parallel five-transistor OTAs, tails IREF/4
  each, 100 fF MIM on DMP), PFD + pumps transient bench (m=1 into a held VINT, m=8 into a held VC), ff 1.89 V -40
  C, IREF = 2 uA, OUT = 0.9 V: the operating point already had DMP at 0.02 V, and DMP then rose at only 8 mV/ns;
  40 ns later it was still 0.45 V below OUT and the net charge per cycle was -3.7 fC (not settled). The same at
  OUT 1.3 V: -7.3 fC.
- Cause: the PFD's flops start with UP high, so the DN sink draws IREF from DMP while the follower can source at
  most its tail current (IREF/4 per OTA, and only one OTA works at the ends of the range); DMP falls to VSS, and
  it recovers at (tail - up/down mismatch) / C_DMP. At ff -40 C and 2 uA the static mismatch is up to 12 % of
  IREF, so the net recovery current is small.
- Fix tried: the MIM on DMP removed (DMP about 25 fF of devices and wire): faster, but ff 2 uA still had not
  settled within 40 ns (charge per cycle changing by 0.3 to 1.4 fC from cycle to cycle). Tails of IREF/2 each
  (variant H, ff, same bench) did not settle within 40 ns either. A 160 ns run of the final candidate (ff, 2 uA,
  OUT 0.9 V) settles from about 80 ns on (-0.19 fC per cycle).
- Left open: the follower needs an output that can source and sink the full IREF (class AB, or a second stage); a
  start-up or acquisition transient of many one-sided cycles leaves DMP off OUT for several cycles at low IREF.
  Runs: scratch decks, not kept in the project.
