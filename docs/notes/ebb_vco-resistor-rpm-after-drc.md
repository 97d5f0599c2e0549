# ebb_vco layout: the pair's source resistors extracted as generic poly

- Seen: the first draw of the regulator with RS1 and RS2 (the kit's res_high_po_1p41 generator,
  W 1.41 um, L 2.66 um; the draw committed as 4aac98e, before this fix in it) passed
  Magic's DRC in the script, and `make pex` (signoff extract) failed: "res_generic_po: 2 in the
  layout, 0 in the schematic; res_high_po: 0 in the layout, 2 in the schematic". The GDS that
  `make layout` wrote held no RPM shape (86/20) in the resistor cell, only a 0.19 um sliver
  between the two resistors in the regulator's cell.
- Cause: the script wrote the GDS after Magic's own check (`drc style drc(full)`, `drc check`).
  Magic 8.3 writes the kit's high-po resistor cell without its RPM layer once that check has run:
  a scratch script with one resistor cell (build/me/rtest) wrote RPM (1.81 x 7.22 um round the
  resistor) when `gds write` came before the check and none when it came after; switching the
  CIF output style away and back did not bring it back. Without RPM the extraction reads the
  poly as res_generic_po.
- Fix: `gds write` before the DRC in the script (the LEF is still written after it). `make
  layout pex` then matched (RS1 and RS2 as res_high_po_1p41, l = 2.66), and `signoff run
  signoff/vco.toml -j 2 --out build/me/vco-lay` passed lvs, drc (the kit's deck on the same GDS)
  and pex.
