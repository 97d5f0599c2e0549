# PFD and pump bench: two mismatch samples not settled at N = 4 with the feed-forward regulator

- Seen: `signoff sim signoff/pll.toml pfdcp --corner tt --schematic` after the regulator's second
  cut (run build/me/pfdcp-tt-h): 2 of the 20 samples gave no figure, "charge measure: the cycles'
  charges differ by more than pq_settle (not settled)" at the N = 4 point (400 MHz, VINT near
  0.9 V); in every sample the two charge cycles at N = 4 (REF edges 1 and 2, 10 to 30 ns) differed
  by 0.03 to 0.052 fC against the 0.05 fC limit (the bench's header had 0.0014 fC for edges 1 to 4
  with the cell before).
- Cause: the regulator settles more slowly from the deck's start: R_OP C_DEC is 3.4 to 5 ns with
  R_OP two to three times before (the feed-forward regulator's smaller tail), and its bias and
  mirror nodes are slower at the low end of the range, where the currents are smallest; the first
  REF cycle after the start still carried part of that settling.
- Fix: the charge cycles are REF edges 2 and 3 (20 to 40 ns, pq_k0 = 2), the runs to 40.1 ns.
  The failing sample's own deck (scratch copy of build/me/pfdcp-tt-h/spec/pfdcp/tt_sample_4)
  then agreed within 0.022 fC (edges 3 and 4: 0.005 fC), its offset 130.2 ps (129.3 with edges 3
  and 4); the bench at tt on the extraction: run build/me/pfdcp-tt-y.
