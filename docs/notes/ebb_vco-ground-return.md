# ebb_vco: the ring's ground return through one corner on thin metal

- Seen: in the drawn block before (commit abc9efd, 134.2 x 91.3 um), the ring's whole ground return
  left through one corner: the ring's guard ring (its 0.23 um met1 sides) and a 0.5 x 29 um met1
  link over the regulator's top edge to the regulator's guard ring and rail, and only from there
  to the decoupling's ground. A resistance extraction (Magic, `parasitics = "rc"` in a scratch
  configuration; the resistor network between the ring nfets' source terminals and the
  decoupling fingers' terminals solved for one ampere, build/me/old) gave 19.3 ohm; at the
  ring's current the link ran at about 1.3 mA per um of met1 at 125 C, beyond what the kit's
  technology LEF allows at 90 C once derated to 125 C.
- Cause: the floorplan placed the decoupling under the ring's pfet side (VC) and left the nfet
  side's return to the guard rings; nothing wide joined the ring's VSS to the decoupling.
- Fix: the ring's nfet source plates go by via2 onto a met3 bar (1.75 um) across the ring, whose
  left end drops by 18 via3 onto a met4 bus (3.0 um) straight over the decoupling cell beside the
  ring, with via3 onto each of its VSS stripes, and on to a met4 spine (2.8 um) up the block's left
  edge (the VSS port). The same extraction and solve on the redrawn block (commit 03bee33,
  build/me/rc) give 6.0 ohm; most of the rest is inside the devices (the generator's li and
  contacts, about 100 ohm a finger terminal). The widths and cut counts against the derated
  limits are in the layout script's header.
