# ebb_vco layout: latch-up spacing and an untied substrate in the first draws

- Seen: the first draws of the regulator and decoupling cells (layout/ebb_vco.tcl, each cell
  checked alone against its leaf cell's schematic under signoff) failed the kit's DRC deck on
  LU.2 (n-diffusion more than 15 um from a p-tap) in both cells, and the decoupling failed LVS with
  its substrate untied.
- Cause: the regulator's tail and the decoupling's 90 fingers sat more than 15 um from the
  nearest p+ guard ring; the decoupling's VSS met1 and met2 had no via1 between them, so the
  gates' source/drain strips (met2) never reached the tap (met1).
- Fix: p+ tap bars beside the tail and down the middle of the decoupling rows; the via1 row
  along the decoupling's VSS edge. Both cells then gave zero markers in the kit's KLayout deck
  and in Magic's full rules and matched their schematics, and the whole block did too (`signoff
  run signoff/vco.toml`: drc, lvs and pex pass).
