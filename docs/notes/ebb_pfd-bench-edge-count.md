# ebb_pfd: bench measures failed at ff (bench fault)

- Seen: the first PFD + pump bench at ff (1.89 V, -40 C) voided every timing figure:
  "meas tran tupr when v(up)=0.945 rise=4 failed", while tt and ss of the same deck worked.
- Cause: the measures counted edges from t = 0 (rise=4 for the fourth REF cycle); at ff the flops
  come out of the operating point in another state, so UP has one edge fewer before the window.
- Fix: every edge measure now takes the first edge after 31 ns (rise=1 td=31n), so the count does
  not depend on the start-up state; the rerun at ff gives all figures.
