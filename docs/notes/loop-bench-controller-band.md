# Loop bench: judged in the band where the controller locks

**Seen.** The loop bench preset band 3 at every corner (its passes 1 and 2 at N = 7 found the VINT
preset for 800 MHz in band 3 and moved the band only when band 3 could not reach it) and ran N = 8
alone. The controller's own band search puts the loop elsewhere: at tt the model's cold start with
the controller locks N = 8 in band 0 and N = 4 in band 7 (the datasheet's section "Loop by N and
corner"), and at sf, -40 C, 1.71 V it locks N = 8 in band 0 at VINT 1.029 V, where the model's
static phase error estimate is 202 ps against the 122.4 ps that the bench measured in band 3 (the
row allows 150 ps). signoff sim loop --corner tt (build/me/loop-base-tt, commit 7e53852): band 3,
VINT preset 1.1296 V for 700 MHz and 1.1937 V for 800 MHz, static_phase_error_ps 23.310.

**Cause.** A bench choice, not a circuit fault: band 3 was the deck's preset, not the controller's.
The controller (its band-search block) measures each band's frequency with VINT held at the reset
level, keeps by a three-step SAR the slowest band at or above the target, takes that band or the
next slower one, whichever is nearer the target (the faster on a tie), and its sequencer steps the
band by one when the loop does not lock in it.

**Fix.** The loop deck applies the controller's rule itself: an operating point with VINT_RST high
gives the reset level (1.0460 V at tt, the characterisation's vint_rst to 4 digits), the SAR runs
on open-loop passes with VINT_RST high at N = 4 (the ring's frequency is 4 x FB's), each band
tried once; passes 1 and 2 in the band found, at the target's N, give the VINT preset, and a
vint_end outside the control range steps the band as the retries do. The bench runs the deck twice:
N = 8 as before, and N = 4 (400 MHz, the pump table's words, to 1.3 us at 25 ps a step); locked and
static_phase_error_ps are the worse of the two. signoff sim loop --corner tt (build/me/loop-fin2-tt,
commit 9e3b6b8): N = 8 in band 0 (782.5 MHz at the reset level; 701.6 in band 1), locked, VINT over
the window 1.0618 V (the model's cold start 1.0627 V), static_phase_error_n8_ps 3.654; N = 4 in band
7 (419.8 MHz at the reset level), locked, VINT 1.0301 V (the model's 1.0300 V),
static_phase_error_n4_ps 25.569; the row's figure 25.569 ps. The characterisation's rule and the
model's cold start give the same bands at tt (band_char_nN, band_model_nN) and ff (build/me/loop-fin-ff,
commit c9cde16: N = 8 in band 4, VINT 1.1126 V against the model's 1.1121 V, 15.909 ps; N = 4 in
band 7, 0.9550 V against 0.9540 V, 35.748 ps).

Two slips met on the way, each fixed and rerun:
- Passes 1 and 2 first ran at N = 4 whatever the target. With the ring near 800 MHz FB's second
  to fourth edges then fall 10 to 20 ns into the pass, before the ring and its regulator have
  settled from the operating point, and the passes read FB about 1.8% fast: VINT preset 1.0547 V
  against 1.0618 V at lock (tt, band 0), and the supply bench's loop was not locked by its step
  (build/me/supply-new-tt: offset spread 154.7 ps, 755 ppm). They now run at the target's N, FB
  near 100 MHz, its edges 20 to 40 ns in: preset 1.0615 V, and the supply bench locks before its
  step (build/me/supply-fin-tt, commit c9cde16: period_dev_ps 14.552).
- The N = 4 run first took at most 50 ps a step (50 steps of its 400 MHz cycle). The bound is set by
  the PFD's and pumps' edges, not the ring's cycle: hand runs of the N = 4 deck at tt read
  static_phase_error_ps 30.599 / 25.569 / 22.219 and offset_spread_ps 20.07 / 2.80 / 3.61 at 50 /
  25 / 12.5 ps (build/me/n4step50, n4step25, n4step12; 149 / 217 / 422 s of processor time). The run
  keeps 25 ps, as at N = 8; the 3.4 ps that the figure still moves from 25 to 12.5 ps is not paid
  for (nor studied at N = 8).

**Open.** What the new runs show and the bench does not settle:
- In the controller's bands the loop is more damped than in band 3 (zeta 1.59 at N = 8, tt) and the
  windows are still in a tail: at tt the N = 8 offsets drift by -15.2 ps across the window (the
  model from the same preset reads 1.3 ps there and settles at -15.0 ps by about 3.3 us); at ss
  the same band 0 as before and nearly the same figures, with the model reading 83.5 ps at the
  window against -9.1 ps settled (build/me/loop-new-ss); the N = 4 window reads within 1 to 2 ps
  of the model's settled value at tt and ff but under-reads at ss (model 70.6 ps at 1.3 us against
  86.0 ps settled, 84.7 at 2.3 us). A run to 3.3 us at N = 8, or to 2.3 us at N = 4, would read
  within about 1 ps of the static value by the model, at about 200 s and 150 s more processor time
  a corner. The bench prints model_offset_end_nN_ps and model_offset_settled_nN_ps so that each
  corner's tail is on record.
- At ss the deck's search takes band 4 for 400 MHz (382.9 MHz at the reset level against 425.9 in
  band 3: 17.1 MHz away against 25.9), as the characterisation's rule does (band_char_n4 = 4), where
  the model's cold start locked in band 3 (the datasheet's table). The controller compares whole
  counts of a 64-cycle window (32 at the target): band 3 counts 34 or 35, band 4 30 or 31, and on
  34 against 30 the tie keeps band 3. Which of the two the controller takes at ss depends on the
  windows' phase; the bench prints band_model_n4 beside band_n4.
