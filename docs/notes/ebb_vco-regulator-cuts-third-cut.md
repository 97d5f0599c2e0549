# ebb_vco layout: single cuts under the regulator's third-cut currents

- Seen: the redraw to the regulator's third cut (commit 653b4c9) passed DRC, LVS and the
  drawn-block row, but its wiring had been sized for the currents before. The device currents at
  the worst point of the layout script's current-density rule (ff 125 C, vcox's top of the range;
  vcox's deck from build/me/vco-lay on that commit's extraction, averaged over 12 to 24 ns,
  build/me/cur) were MO 1.11 mA, M7 0.87, MT 0.47, M1 = M3 0.28, M6 0.22 mA. A 0.5 um strip or
  line crossing a 0.4 um riser holds one via2 (counted in the GDS with KLayout on the risers that
  stayed 0.4 um): the tail line reached its riser by one via2 (0.47 mA), s1 and s2 by one each
  (0.28 mA), the PD row's d1 and d2 strips took M3's or M4's whole current through one each, and
  M6's one drain stripe had one via1 (0.22 mA), against the script's derated 0.134 mA a via2 or
  via3 and 0.081 mA a via1 at 125 C; the p+ rail under ND (0.5 um of met1) and the guard ring's
  sides (0.8 um) carried M7's current at about 1.4 and 1.0 mA/um against 0.78. A first met4
  landing of the tail line on a 0.8 um riser (0.7 x 0.7 um) still held one via3.
- Cause: M7 now sinks four times M6's current from a tail twice as large, MO sources the same,
  and RS1/RS2 put the tail current on three new nets; the riser widths (0.4 um) and strip
  heights were those of the currents before.
- Fix: the resistors' ends on met4 lines that land along their risers (4 to 7 via3), risers of
  0.8 um (s1, s2, tail, d3) and 1.2 um (nb1, d1, d2: three via2 a crossing), the 1.6 um VC riser,
  M7's VC strip 0.9 um (twelve via1, eight via2), M6's and MB1's drain strips 1.3 um, PD's VDD
  rail 1.0 um on met1 and met2, the p+ rail under ND on met2 too, the guard ring's sides 1.3 um
  below the n-well (commit 82420d3; the figures in the layout script's header). `signoff run
  signoff/vco.toml -j 2 --out build/me/vco-lay` on that commit: SIGNOFF PASS, the drawn-block
  figures within 0.01 MHz of the run before the change. Not checked with a resistance extraction.
