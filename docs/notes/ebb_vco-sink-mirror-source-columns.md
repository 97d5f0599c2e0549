# ebb_vco layout: the sink mirror's source columns under M6's and M7's current

- Seen: the redraw of the regulator to M5 = 4 x M4 with M6 and M7 equal (nfet W 8 L 2 um, 4
  units each; commit 257fc1e) passed Magic's DRC, LVS and `signoff run signoff/vco.toml -j 2
  --out build/me/vco-lay2` (SIGNOFF PASS). vcox's ff 125 C deck from that run, with the device
  currents saved and averaged from 12 to 24 ns (build/me/cur, a hand run with that run's start-up
  file), gave M5 = M6 0.82 mA and M7 0.82 mA (M6 was 0.22 mA before). ND holds them in 8 fingers
  of 8 um, each inner source stripe serving two fingers: 0.41 mA up one stripe's met1, the kit
  generator's 0.23 um column, 1.8 mA/um against the 0.78 mA/um that the layout script's header
  takes for met1 at 125 C. The layout before carried about 0.95 mA/um there (M6 and M7 1.09 mA in
  10 fingers), also over it; the script's current-density figures had counted the strips, rails
  and cuts and not the columns inside the row.
- Cause: the columns are the generator's own metal, sized for its contacts; a row of few, wide
  fingers with a large current puts two fingers' current on each.
- Fix: ND's source columns drawn 1.0 um wide on met1 from the diffusion's foot up to the p+ rail
  (0.41 mA/um; 1.66 um clear of the drain columns' via pads), commit 5f4cbaa. The other rows stay
  under 0.25 mA/um a column (MO 0.054 mA a column, M5 0.041, MT 0.039, MFF 0.025 at the same
  point). `make layout pex` then matched, and `signoff run signoff/vco.toml -j 2 --out
  build/me/vco-lay2b` passed, vcox's figures within 0.001 MHz of the run before the change (the
  wiring 1331.8 fF against 1329.0 fF). Not checked with a resistance extraction.
