# ebb_vreg: the feed-forward current put its bias chain's noise on VC

- Seen: the first cut of the feed-forward regulator (scratch deck, schematic: ebb_vreg with the
  decoupling, the ring replaced by a noiseless 2.4 kohm load, `.noise` of VC; tt, 25 C, VINT =
  1.15 V): law device MB1 nfet 1/1 um, its pfet diode MB2 two units of 8/1 um, MFF 25 units, tail
  12 x 4/1 um, R_M = 1. VC's noise at 1 MHz was 44 nV/rtHz (21 nV at 10 MHz) against 19.9 (8.5)
  for the cell before in the same deck; MB1 alone gave 39 nV at 1 MHz, MB2 13 nV (most of it
  thermal).
- Cause: a current source into VC puts its relative noise on VC times its current times R_OP.
  MB1's noise reaches VC through MFF and through the tail (whose change moves the pair's offset),
  together about I_ring R_OP times MB1's relative noise, the same sensitivity as the tail alone had
  in the cell before, but with R_OP twice as high and MB1 a small device. The mirror ratio (12.5)
  multiplied MB1's and MB2's noise current into MFF; the thermal part of a mirrored current source
  grows with the ratio.
- Fix: MB1 18/6 um (108 um2; its relative noise falls with its area), the pfet mirror ratio 30/8,
  the tail mirror MB4 and MT 16/2 um units (ratio 3), M6 and M7 4/4 um, the pair 240/0.5 um (its
  flicker reaches VC directly), and R_M = 2, which halves R_OP and with it every bias device's
  noise on VC for half the tail's current more. Same scratch deck at ss, 125 C, VINT = 1.2 V, the
  ring as 714 ohm to VINT - 0.4 V (its incremental conductance): the regulator's closed-loop jitter
  line scaled from the cell before's (2.16 ps, noise bench run build/me/noise-ss-base) by the ratio
  of the two VC spectra came to about 1.6 ps (an estimate of an estimate); the noise bench's own
  figure for the final cell is in its schematic text (run build/me/noise-ss-e).
