# xschem: a wire's lab attribute does not name its net

Seen: the first wired drawing of ebb_outbuf netlisted the inverter chain's nets o2 and o3 as
net1 and net2 (every device on them the same, only the names changed), although each wire carried
{lab=o2} or {lab=o3}: the comparison of its make netlists output with the label-style drawing's
(element lines as sets) listed the eight elements on them as different.
Cause: xschem (3.4.7, the kit's xschemrc) names a net only from a label or pin symbol on it
(lab_pin, lab_wire, ipin, opin, iopin); the lab attribute of a wire is what the editor writes on
saving, not read when netlisting, so a net joined by wires alone gets a netN name. A wire's end on
another wire's middle, or on a pin, joins them; two wires that only cross do not.
Fix: every internal net that keeps its name (one that a text, a note or the layout script uses:
o2, o3 here, d1, d2, d3, nb1, nb2, tail in ebb_vreg, S0..S2 in ebb_bank, ...) carries a lab_wire
name tag on its wire. After it every redrawn cell's netlist equals the one before, element for
element (ebb_outbuf: 26 elements, then 36 for its reworked cut).
