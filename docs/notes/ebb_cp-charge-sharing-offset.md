# ebb_cp: net charge at zero phase error, from the switch source nodes (partly fixed, open)

- Seen: PFD driving ebb_cp (m=1 into a held VINT, m=8 into a held VC), REF/FB at the PFD pins in
  phase, tt: net charge per REF cycle +5.4 fC at IREF = 16 uA, OUT = 0.9 V with the first sizes
  (switches PMOS 2 um, NMOS 1 um): a static phase offset of Qnet/I = 336 ps. Across OUT it was
  +7.9 fC (0.4 V), +3.9 fC (0.9 V), -0.3 fC (1.4 V): a straight line of slope -8 fC/V, the same
  charge at every IREF (so the offset grows as 1/IREF: about 2 ns at 2 uA).
- Cause: with a series switch open, its current source drops out of saturation and its drain
  node goes to the rail (PS to VDD, NS to VSS, seen in the same runs); at turn-on that node's
  charge goes to OUT. Net charge = C_PS (VDD - OUT) - C_NS OUT, with C_PS + C_NS about 8 fF.
- Tried: the NMOS mirror three times wider (to balance C_NS with C_PS) made it worse (-10 fC at
  0.9 V: the larger NS step also kicks the mirror gate NB). Smaller switches (PMOS 1.5 um, NMOS
  0.84 um) give +2.8 to +3.0 fC at 0.9 V (tt, ss), zero near OUT = 1.2 to 1.3 V.
- Left open: the remaining charge is the series-switch topology itself. The cure is steering
  each source, while off, into a dump node held at OUT by a unity-gain buffer (rail-to-rail
  input over 0.4 to 1.4 V), so PS and NS never leave OUT's voltage. Runs: scratch decks, not kept. Follow-up: a current-steering candidate with a dump follower is in the note "ebb_cp: current steering with a dump follower (candidate, not installed)"; it removes this charge sharing but was not installed (worse than this cell at OUT = 1.3 V, where this cell's offset passes through zero).
