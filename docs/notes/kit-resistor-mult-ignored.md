# Kit resistors: mult is ignored

**Seen.** In working-copy runs of the model bench on the schematics (the regulator ebb_vreg with
a kit resistor in each source of its pair), a copy with the two resistors at `mult=4 m=4` printed
every figure equal, to the last digit, to a copy at `mult=2 m=2` (R_OP 242.91 ohm at tt in both).

**Cause.** The kit's combined models, which signoff's header includes at every corner
(`libs.tech/combined/continuous/models_resistors.spice` and the rescap files), take a resistor's
`mult` and `m` and do nothing with them. A scratch deck with that header: res_high_po_1p41,
L = 2.66 um, read 890.5 ohm at mult 1, 2 and 4 alike; the same three lines under the kit's
`sky130.lib.spice` read 871, 436 and 218 ohm. So every resistor in the earlier copies was one
resistor, about 890 ohm, whatever its mult said; the design figures recorded from them (zeta, R_OP)
are those of one 890 ohm resistor a side, and the schematic now says so (RS1 and RS2 at mult 1).

**Fix.** One resistor a line, at mult 1: ebb_vreg's RS1 and RS2 and ebb_bias's R1 are each one
device. The netlist scan (scripts/scan_netlists.tcl) now fails a kit resistor whose mult or m is not
1 (tests/cases/scan/resistor_mult.spice; tests/test_scan.tcl, test_scan_resistor_mult), so that a
parallel resistor has to be drawn as separate lines, which the models do count. The kit's MIM
capacitors are not affected: ebb_lpf's `MF=32` gives the 41.7 pF that the characterisation measures
at tt.
