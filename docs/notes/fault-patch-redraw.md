# Planted slip dac_prop_msb_leg: its patch no longer applied once ebb_pump_dac was redrawn

Seen: after ebb_pump_dac was drawn wired (the same netlist), the fault's patch,
tests/faults/dac_prop_msb_leg.patch, whose hunk carried the label-style drawing's line numbers and
context (the lab_pin lines around MUP3), no longer matched the file: patch -p1, as the sign-off's
fault check runs it, would have refused it, and the fault could not be planted.
Cause: a patch applies by its context lines; the redraw replaced every label line beside MUP3 with
wires and moved the device to another line.
Fix: the patch rewritten against the wired drawing with its description and its one change kept
(MUP3's mult, now 176 -> 44 units for the reworked legs); checked by applying it with
patch -p1 --batch --forward on a copy, and by the patched copy's netlist differing from the clean
one in XMUP3 alone. A later redraw of this cell must rewrite the patch the same way.
