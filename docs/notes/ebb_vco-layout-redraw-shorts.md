# ebb_vco layout: two shorts the match found while the block was redrawn

- Seen: the first full draws of the redrawn block (layout/ebb_vco.tcl with the reworked regulator)
  passed Magic's DRC and failed `make pex` (signoff extract): "the ports VDD and VC are shorted" and
  "the ports VSS and VC are shorted (that net is the substrate's)". The regulator cell alone,
  extracted flat in Magic, had VC, VSS and VDD apart.
- Cause: (1) the regulator's VDD risers (met3, up both sides of its n-tap ring) ran 0.1 um into the
  VC pad (met3) along its top edge; (2) the decoupling cell beside the regulator had a VC band
  (met3) along its foot that abutted the regulator's VSS rail (met3) where the two cells meet.
- Fix: the VDD risers end 0.5 um under the pad; the decoupling's draw proc leaves the foot's VC band
  out where the cell's foot meets another net (its VC stripes start 2.4 um up and still reach its
  top band). `make pex` then matched (421 fingers in 38 devices) and signoff run --only
  drc,lvs,pex,lef passed (build/me/vco-chk2).
