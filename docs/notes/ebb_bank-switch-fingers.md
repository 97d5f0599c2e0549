# ebb_bank: switch finger widths that fall into a broken model bin

- Seen: the scratch sweep of ebb_vco aborted before any time point: "Fatal error: detected during
  BSIM4v5.5.0 parameter checking for model ...xms2:nshort_model.16" (u0 negative, Pclm negative),
  first with switch fingers of 1.5 um (W = 6 um, nf = 4, L = 0.15 um) at tt, then with 1 um fingers
  (W = 4 um, nf = 4) at ss (nshort_model.24).
- Cause: the kit's nfet_01v8 binning at L = 0.15 um gives non-physical parameters for those finger
  widths at those corners (the bin is chosen by the width per finger).
- Fix: 2 um fingers (W = 2, 4, 8 um with nf = 1, 2, 4). A check deck (op of all four cells at
  tt, ss, ff, each at -40 and 125 C) reports no fatal with the sizes as built; it is worth running
  again after any change of a finger width.
