# ebb_cp: current steering with a dump follower (candidate, not installed)

Task: remove the net charge per REF cycle that the series-switch ebb_cp leaves at zero phase error
(charge sharing from its switch source nodes, note "ebb_cp: net charge at zero phase error").
Outcome: a steering cell was built and measured; it removes the charge sharing (the +4 to +7 fC that
fell with OUT is gone), but it is NOT installed in xschem/ebb_cp.sch, because the rule set for it allows that
only where the new cell is better at every measured point, and it is not at OUT = 1.3 V, where the old
cell's offset happens to pass through zero (old tt 16 uA 1.3 V +38 ps, ss 16 uA +5 ps, ss 2 uA +8 ps,
ff 30 uA +9 ps). The candidate was built in a scratch area and is not kept in the project; its topology and sizes are
below, enough to draw it again (21 kit FETs, ports
VDD VSS UP UPB DN DNB IREF OUT as before, checked by listing every device and net).

## The candidate (ebb_cp_G)
- Mirrors unchanged: MP0/MP1/MP2 pfet 24/1 um (4 fingers), MN0/MN1 nfet 8/1 um (2 fingers); Iup = Idn = IREF.
- Steering: PS goes to OUT via MSP (pfet 1.5/0.15, gate UPB) or to the dump node DMP via MSPD (pfet 1.5/0.15,
  gate UP); NS to OUT via MSN (nfet 0.84/0.15, gate DN) or to DMP via MSND (nfet 0.84/0.15, gate DNB).
  The sources never switch off, so PS and NS stay near OUT.
- Dummies: MDN nfet 1.26/0.15 on OUT (gate DNB); MDPD pfet 3/0.15 on DMP (gate UPB); the old MDP on UP removed.
  They are sized as loads on DNB and UPB (see the edge-timing note), not as half-switch charge cancellers.
- Dump follower (DMP = OUT): two five-transistor OTAs in parallel, outputs and inverting inputs on DMP.
  NMOS pair MBN1/MBN2 nfet 8/1, PMOS mirror load MBL1/MBL2 pfet 8/1, tail MBTN nfet 2/1 from NB;
  PMOS pair MBP1/MBP2 pfet 8/1, NMOS mirror load MBL3/MBL4 nfet 2/2, tail MBTP pfet 6/1 from IREF.
  Tails IREF/4 each, so the follower draws IREF/2 (20 uA at 40 uA). No capacitor on DMP.
- Supply current with both pumps off: 3.3 x IREF (tt, 14 uA: 45 to 47 uA) against 2 x IREF before:
  IREF more for the always-on source and IREF/2 for the follower.

## What was run
- Static: a scratch deck (one copy UP on, one DN on, one both off; OUT swept 0.3 to 1.5 V,
  IREF 1/14/27/40 uA), tt 1.8 V 25 C, ss 1.71 V 125 C, ff 1.89 V -40 C.
- Transient: a scratch deck: ebb_pfd (netlisted from xschem/ebb_pfd.sch)
  drives the pump m=1 into VINT and m=8 into VC, both held by sources at OUT; REF 100 MHz through 50 ohm,
  80 ps edges; FB through a kit buf_2, shifted (tt -70 ps, ss -93 ps, ff -55 ps) so that REF and FB
  cross together at the PFD pins (measured within 0.6 ps). Qnet = integral of the VINT current over the
  fifth cycle (31 to 41 ns); the m=8 pump gives the same charge per unit within 0.01 fC at every point.
  The old cell was rerun in the same decks (netlist of xschem/ebb_cp.sch as it is).

## Net charge per cycle and offset Qnet/IREF (positive: up charge), old cell against ebb_cp_G
| corner | IREF | OUT V | old Qnet fC / offset ps | G Qnet fC / offset ps |
|---|---|---|---|---|
| tt | 2 uA | 0.5 | +7.31 / +3656 | -0.08 / -38 |
| tt | 2 uA | 0.9 | +4.33 / +2165 | -0.31 / -153 |
| tt | 2 uA | 1.3 | +0.70 / +349 | -0.39 / -196 |
| tt | 16 uA | 0.5 | +6.59 / +412 | -0.32 / -20 |
| tt | 16 uA | 0.6 | +5.72 / +358 | -0.48 / -30 |
| tt | 16 uA | 0.9 | +3.65 / +228 | -0.93 / -58 |
| tt | 16 uA | 1.3 | +0.60 / +38 | -0.92 / -57 |
| tt | 16 uA | 1.35 | +0.04 / +2 | -0.93 / -58 |
| tt | 30 uA | 0.5 | +5.53 / +184 | -0.45 / -15 |
| tt | 30 uA | 0.9 | +2.62 / +87 | -1.30 / -43 |
| tt | 30 uA | 1.3 | -0.49 / -16 | -1.24 / -41 |
| ss | 2 uA | 0.5 | +7.48 / +3739 | -0.10 / -48 |
| ss | 2 uA | 0.9 | +4.04 / +2021 | -0.28 / -139 |
| ss | 2 uA | 1.3 | +0.02 / +8 | -0.42 / -211 |
| ss | 16 uA | 0.5 | +6.98 / +436 | -0.11 / -7 |
| ss | 16 uA | 0.6 | +6.09 / +381 | -0.29 / -18 |
| ss | 16 uA | 0.9 | +3.97 / +248 | -0.62 / -39 |
| ss | 16 uA | 1.3 | +0.08 / +5 | -0.69 / -43 |
| ss | 16 uA | 1.35 | -0.77 / -48 | -0.82 / -51 |
| ss | 30 uA | 0.5 | +6.29 / +210 | +0.15 / +5 |
| ss | 30 uA | 0.9 | +3.18 / +106 | -0.56 / -19 |
| ss | 30 uA | 1.3 | -1.96 / -65 | -1.15 / -38 |
| ff | 2 uA | 0.5 | +7.56 / +3782 | -0.02 / -12 |
| ff | 2 uA | 0.9 | +4.70 / +2349 | -0.73 / -363 (not settled: -2.30 the cycle before) |
| ff | 2 uA | 1.3 | +1.42 / +708 | -4.57 / -2283 (not settled: -5.95 the cycle before) |
| ff | 16 uA | 0.5 | +6.92 / +432 | -0.40 / -25 |
| ff | 16 uA | 0.6 | +6.07 / +379 | -0.54 / -34 |
| ff | 16 uA | 0.9 | +3.81 / +238 | -1.00 / -63 |
| ff | 16 uA | 1.3 | +1.14 / +71 | -1.17 / -73 |
| ff | 16 uA | 1.35 | +0.68 / +42 | -1.16 / -72 |
| ff | 30 uA | 0.5 | +5.88 / +196 | -0.72 / -24 |
| ff | 30 uA | 0.9 | +2.79 / +93 | -1.61 / -54 |
| ff | 30 uA | 1.3 | +0.27 / +9 | -1.68 / -56 |

(The 0.6 and 1.35 V rows are at 16 uA only. "Not settled": the charge of the cycle before differs by
more than 0.05 fC. Longer runs of the same deck, 160 ns, ff 2 uA (a scratch deck): OUT 0.9 V
-0.31 fC at 41 to 51 ns, then -0.19 fC from 81 ns on (DMP 5 mV below OUT), -95 ps settled; OUT 1.3 V
-3.47 fC at 41 to 51 ns, -0.48 fC at 81 ns, -0.44 fC from 121 ns on (DMP 23 mV below OUT), -218 ps
settled, against +708 ps for the old cell.)

## Reading the figures
- 16 uA over OUT 0.6 to 1.35 V: old -48 to +381 ps, candidate -18 to -73 ps (tt -30 to -58, ss -18 to -51,
  ff -34 to -73). The target (< 50 ps) is met at OUT 0.6 V at all three corners and at ss up to 1.3 V,
  not over the whole range.
- What is left, both measured: (a) about -0.1 to -0.4 fC that does not scale with IREF: DMP sits 5 to
  25 mV off OUT (the follower's output resistance times the static up/down mismatch current that lands on
  DMP), times C_PS + C_NS of about 20 fF; it dominates at 2 uA (-140 to -210 ps at tt and ss). (b) a part
  proportional to IREF, about -35 to -45 ps at tt: the steering pairs are break-before-make, so the pump's
  effective edges are set by the PFD's true and complement outputs, which do not cross together on the
  falling edge (note "ebb_cp (steering candidate): an offset proportional to IREF from the PFD's output edges").
- Static up/down matching is that of the old mirrors (same devices): worst |Iup - Idn| / Iavg over
  OUT 0.4 V to VDD - 0.4 V: tt 9.6 % (1 uA), 4.4 % (14 uA), 4.6 % (40 uA); ss 8.1 / 3.7 / 5.7 %;
  ff 11.8 % at 1 uA (over the 10 % limit, as before), 4.3 % at 40 uA.
- Speed: UP and DN overlap 500 to 510 ps (tt), 700 ps (ss), 375 ps (ff) with this pump on the PFD.
- Weak: ff 2 uA takes 40 to 80 ns to settle after the PFD's start-up state (note "ebb_cp (steering
  candidate): the dump follower cannot recover quickly from a one-sided state at low IREF").

## What would finish it
- A follower that sources and sinks the full IREF with low output resistance (a second stage), or
  better, a replica branch with an amplifier that sets the DN sink's gate so that Idn = Iup at Vds = OUT
  (then nothing lands on DMP and the static mismatch goes too).
- A PFD whose UP/UPB and DN/DNB cross together on both edges (the PFD's own note says a few ps; measured
  here 22 to 29 ps on the falling edge at tt with nine pumps of this cell on its outputs).
