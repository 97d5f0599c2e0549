# ebb_ring: the standard pfet's threshold stops the ring at the low end when cold

- Seen: scratch sweep of the first ring (pfet_01v8 W = 32 um L = 0.15 um, nfet W = 8 um L = 0.3 um,
  with the regulator and banks), band 7, VINT 0.9 to 1.05 V: at tt and ss, -40 C, the ring did not
  oscillate at all (ring current about 1 uA, nodes parked near 0.3 to 0.5 V) up to VC = 1.03 V,
  while at ff, 125 C the same band ran at 384 MHz at VC = 0.86 V. A first try with L = 0.3 um pfets
  was worse: pfet_01v8 at L = 0.3 um carries 2 uA/um at VSG = 1.0 V (tt), 30 uA/um at L = 0.15 um.
- Cause: pfet_01v8 |VT| is 0.75 to 0.95 V (tt 25 C to ss -40 C) and rises steeply with L; under
  VC <= VDD - 0.45 V the ring's pfets have almost no overdrive cold, so the spread of f over
  corners at one VC is unbounded at the low end: no single VINT range gives fmin <= 400 MHz at
  ff, 125 C and a running ring at ss, -40 C.
- Fix: the ring's pfets are pfet_01v8_lvt at their minimum L = 0.35 um (about twice the kit
  minimum, which also suits flicker noise). At VC = 1.0 V (20 fF load) f is then 770 (ss, -40 C),
  767 (ss, 125 C), 900 (tt) and 961 MHz (ff, 125 C); the ring runs in band 7 at VINT = 0.9 V at
  every corner (158 MHz at ss, -40 C). The regulator's pfets use the same device for headroom.
  The conventions' device list does not name pfet_01v8_lvt; the netlist scan passes it (kit device).
