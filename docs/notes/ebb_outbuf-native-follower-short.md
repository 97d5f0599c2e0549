# ebb_outbuf: a native follower at L = 0.5 passed a fifth of the step

- Seen: the first cut of the buffer's local supply vq, a native nfet_03v3_nvt W=10 L=0.5 follower
  with its gate on the RC-filtered copy of VDD, in the scratch bench of the buffer alone (tt; note
  "ebb_outbuf: the buffer's delay followed VDD"): vq rose by 20 mV (inner inverters on vq,
  build/me/scr/Att) and by 17.5 mV (stage 1 and the inner inverters on vq, Btt) within the 1 ns ramp of
  a 90 mV step of VDD, although the gate moved by under 2 mV. The delay still fell by 12.3 and 8.9 ps.
- Cause: the short native device's drain-induced barrier lowering: at L = 0.5 its gate-source drop
  (0.25 to 0.29 V at 200 uA) falls as its drain rises. A DC scratch (build/me/scr/dc*.sp, gate and drain
  on one source stepped by 5%) moved its source by 13 to 36 mV for the 90 mV at tt and ss, -40 and 125 C.
- Fix: L = 0.9 (the longest of the model's bins, 0.5 to 0.9 um) and m = 2: 4.4 to 6 mV at 50 uA in the
  same DC scratch, 6 mV in the first 12 ns after the step in the buffer (A2tt, A7_tt_25), for a
  gate-source drop of 0.3 to 0.5 V; vq is then 1.33 to 1.51 V, too low for stage 1's NMOS-pair mirror,
  which stays on VDD. The 5 V native device (nfet_05v0_nvt, L = 2) passed under 1 mV but dropped 0.67 V.
