# ebb_cp: first static bench read almost no down current (bench fault, not the cell)

- Seen: the first static bench of ebb_cp (two copies of the cell, one with UP forced on, one with
  DN forced on, OUT swept 0.3 to 1.5 V at tt) gave 2 uA up but only 0.07 uA down at IREF = 2 uA.
- Cause: the bench named a source node `upd` and the DN copy's UP pin `UPd`. SPICE node names
  ignore case, so the two were one node: the UP-high source of one copy was shorted onto the
  UP-low source of the other (1.8 mA through the 1 kohm drive resistors), and the DN copy's pump
  had its UP switch on, feeding its own sink. An operating-point print of every drive node showed it.
- Fix: bench source nodes renamed (su1..su4, sd1..sd4); the rerun gives Iup and Idn within 2-8%
  of each other at tt (OUT 0.4 to 1.4 V, IREF 2 to 44 uA).
- Kept: print the operating point of every drive node before trusting a current sweep.
