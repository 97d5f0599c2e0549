# ebb_vco: the extraction's one device a finger made the benches several times slower

- Seen: with the drawn block's extraction in place of its schematic, the first whole `signoff run
  signoff/pll.toml` (Magic's netlist as signoff extract writes it) had the loop bench's transistor
  deck still running after 29 minutes at every corner (13 to 15 minutes on the schematic), and the
  characterisation's oscillator sweep took 16 minutes (about 5 on the schematic); the run was
  stopped. The drawn-block bench vcox at tt took 120 s against 38 s (one run each, the machine
  equally loaded).
- Cause: Magic writes one device for each finger: ebb_vco's 28 schematic devices (the regulator's
  40-finger mirrors, the decap's 90 fingers) came out as 393, and every transient evaluates each.
- Fix: scripts/merge_fingers.tcl joins the fingers of each transistor (same model, L, finger
  width, gate, bulk and the same two channel nets) into one device with nf and the summed width
  and junction areas, the schematics' own form, and keeps every capacitor; `make pex` writes it
  (build/vco/ebb_vco.pex.spice) and both configurations name it as the block's `extracted`
  netlist, which signoff holds to the schematic and to Magic's capacitance. vcox on it against
  Magic's netlist: tt 1435.1 / 1111.3 MHz against 1434.7 / 1111.1 (-40 / 125 C), ff 1816.3 /
  1349.5 against 1824.2 / 1354.3, ss 1062.5 / 876.7 against 1053.7 / 871.2. The kit's corner
  shift of VT has a term in 1/w: finger by finger it reads each finger's width, joined it reads
  the device's (as the schematics do), which moves ss by up to 0.8% and ff by 0.4%.
