# ebb_vreg: a long law device follows the ring's current poorly; VC above VINT when cold

- Seen: the feed-forward share MFF / I_ring over tt 25 C, tt 125 C, ss and ff at -40 and 125 C and
  VINT at the two ends and the middle of the control range (scratch deck, schematic: the ring and
  banks, band 3): 0.80 to 0.93 with the law device MB1 at L = 1 um, 0.60 to 0.87 at L = 2 um, 0.65 to
  1.07 at L = 4 um, and 0.75 to 1.23 with the 18/6 um device of the noise fix (ebb_vreg's note on its
  noise). As bare devices against the ring's current (VGS = VC + 30 mV), the ratio's spread over the
  same points was 1.43 at L = 0.3 um, 1.78 at 1 um, 2.9 at 6 um. With the share above 1 the
  amplifier sinks the difference and VC settles above VINT: the characterisation of the model
  bench stopped at tt and ff, -40 C (runs build/me/model-tt-b, model-ff-b) on VC 4 and 7 mV above
  VINT at VINT = 0.9 V ("does not lie between 0 and VINT").
- Cause: a long-channel nfet's current falls faster with temperature and rises faster with VINT
  than the ring's (short lvt pfets in velocity saturation, the threshold near VC at the cold low
  end); the short device tracks but is too noisy at a current that the bias can afford.
- Fix: the amplifier covers the spread: tail about 0.3 of the ring's current and R_M = 2, so that
  it supplies up to 0.4 of the ring's current at the hot top and sinks 0.2 at the cold bottom with
  every device saturated; MFF set so that the share is about 0.85 to 0.95 at ss, 125 C (the noise
  bench's corner and the top frequency's worst case), where VC then sits 39 mV under VINT at the top
  (the cell before: 79 mV). The characterisation's check now allows VC up to 0.1 V above VINT
  (scripts/char.tcl, with two test tables); the model bench then ran at tt, ss and ff (runs
  build/me/model-tt-c, model-ss-b, model-ff-c).
