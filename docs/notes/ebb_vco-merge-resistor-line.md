# ebb_vco: the finger merge stopped at the extraction's resistor lines

- Seen: once RS1 and RS2 were drawn (commit 4aac98e), `make pex` matched the layout to its
  schematic and then failed in scripts/merge_fingers.tcl: `unknown device line "X95 xreg_s1
  xreg_tail VSS sky130_fd_pr__res_high_po_1p41 l=2.66"`.
- Cause: the merge copies a kit device it does not join only when the model stands in the fourth
  field (a two-terminal MIM) or it is a MOS line; a kit resistor has its body as a third terminal,
  so its model stands in the fifth field, and the line was taken for an unknown device.
- Fix: a line whose fifth field is a kit resistor (`sky130_fd_pr__res_*`) is copied unchanged like
  the MIM lines. tests/test_merge.tcl's known extraction now holds such a resistor line, which
  must come out as it went in, and a new case (a device of no kit model) must still fail. `make
  pex` then wrote build/vco/ebb_vco.pex.spice (477 fingers in 38 devices, the two resistors and
  the 21 MIM lines copied).
