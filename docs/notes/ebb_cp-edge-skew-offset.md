# ebb_cp (steering candidate): an offset proportional to IREF from the PFD's output edges

- Seen: with current steering the net charge per cycle at zero phase error still grows with IREF: tt, OUT 0.9 V,
  first candidate: -0.31 fC at 2 uA, -1.27 fC at 16 uA, -2.08 fC at 30 uA, a slope of about -63 ps (DN effectively
  63 ps wider than UP) on top of about -0.2 fC that does not scale.
- Cause: each steering pair is break-before-make (at the crossing of UP and UPB both PMOS switches are off,
  likewise the NMOS pair), so the switch-over instant is the moment the outgoing switch cuts off: UP starts at UP
  rising through PS - |Vtp| (about 0.45 V) and ends at UPB rising through the same level; DN starts at DNB falling
  through NS + Vtn (about 1.35 V) and ends at DN falling through it. Read from the waveforms (tt, 16 uA, 0.9 V):
  UP effective 475 ps, DN effective 522 ps. The PFD's complement outputs lead the true ones on the falling edge
  (UPB rises 29 ps before UP falls, DNB rises 22 ps before DN falls, at 0.9 V), and DN itself is 18 ps wider than
  UP at the pins.
- Fix (partial, in the pump): the dummy MDP on UP removed (less load on UP), the dummy MDN on DNB enlarged to 1.26
  um and a 3 um PMOS dummy on DMP gated by UPB added: the extra load on DNB and UPB delays the two early edges;
  the slope fell to about -35 to -45 ps (tt, candidate ebb_cp_G). The rest needs the PFD's true and complement
  outputs to cross together on both edges (a PFD change, not made here).
