# ebb_cp: the zero-charge point sat above the loop's operating region (moved by a MOS capacitor on NS; a slope is left)

**Seen.** The pump's net charge per REF cycle at zero REF-FB skew (q0) crossed zero near
OUT = 1.23 V at every corner, but the loop works lower: the band search leaves the operating points
near VINT's reset value (note "Model: R_OP and the zero-skew charge measured at one kind of point
and carried to another"), 0.99 / 1.04 / 1.12 V at ss / tt / ff (note "ebb_lpf: the bare
source-follower reset has no settled level"), where I_I is only 15.6 / 22.9 / 39.4 uA at
ICPI = 12. In the core's arrangement (deck below) at ICPI = ICPP = 12 the integral pump left
+3.70 fC at OUT = 0.95 V and +2.79 fC at 1.05 V at tt (+4.06 and +3.33 fC at ss): a static phase
error estimate q0 / I_I of +243 ps at tt and +309 ps at ss at 0.95 V, +117 and +171 ps at 1.05 V,
past the specification's 150 ps (positive: net up charge, so the loop settles with FB early).

**Cause.** While a switch is off its source node goes to the rail and gives its charge to OUT at
turn-on (note "ebb_cp: net charge at zero phase error, from the switch source nodes"). The two
nodes do not swing alike (the same deck, tt, ICPI = 12, read as the maximum and minimum over a REF
cycle): PS swings between VDD and OUT + 0.21 V at OUT = 1.05 V (1.26 V) and OUT + 0.24 V at 1.3 V
(1.54 V), so its charge falls as OUT rises; NS swings between VSS and only 0.76 V at OUT = 1.05 V
and 0.69 V at 1.3 V, because MSN's source follows DN's high level less its threshold (with body
effect) and overdrive, and the DAC's current doubles from 1.05 to 1.3 V. So the NS side's charge
hardly moves with OUT, and q0 = (PS side) - (NS side) + (up/down mismatch over the reset overlap)
crosses zero where the falling PS side meets the nearly fixed NS side. Above 1.1 V q0 falls faster,
more so at the higher current (ICPI = 15 against 12: -5.39 against -2.19 fC at 1.3 V, tt), more
than the DC mismatch over the overlap accounts for (Iup 1.75 uA under Idn at 1.3 V, tt: about
-0.9 fC over the PFD's reset overlap of about 490 ps, ebb_pfd's text); the rest was not isolated.

**Fix.** A MOS capacitor on NS in each unit cell: MCN, nfet_01v8 W = 0.42 um, L = 2 um, gate on NS,
source, drain and body on VSS (xschem/ebb_cp.sch, text beside MCN). Its capacitance is 2.1 fF at
0 V rising to 5.9 fF at 0.7 V (tt, ac); over NS's swing of 0 to about 0.75 V it takes a nearly
fixed charge from OUT each cycle (2.9 fC at OUT = 0.95 V, 2.7 fC at 1.05 V, 2.4 fC at 1.2 V, tt),
so it shifts q0 down rather than adding -dC x OUT. Its length puts the integral pump's zero at
OUT = 1.05 V at tt, ICPI = ICPP = 12 (W = 0.42 um; L = 1.0, 2.0, 2.2 um gave +1.43, +0.06,
-0.21 fC at 1.05 V). Nothing else in the cell changed: no current, mirror, switch or dummy size.

**Deck** (a scratch deck, not kept in the project; schematic netlists): ebb_pfd driving both pumps
as in the core, the integral pump ebb_cp m=1 into a held VINT (1 ohm from a source), the
proportional pump m=32 into a held VC 50 mV below VINT, ebb_pump_dac biasing both from the held
VINT at ICPI = ICPP = 12 and 15 (and 7 / 9, below), the core's wire loads between the blocks; REF
and FB from 50-ohm sources with 80 ps edges at 100 MHz, zero skew between the sources; trap, 2 ps
maximum step. The net charge into each held node is the integral of its source's current over one
REF period, from 1 ns before a REF edge; five periods were read, and the first and the fifth agree
within 0.01 fC at every point. OUT = VINT at 0.95, 1.0, 1.05, 1.1, 1.2, 1.3 V; tt (1.8 V, 25 C),
ss (1.71 V, 125 C), ff (1.89 V, -40 C). I_I is the mean of the integral pump's DC up and down
currents at OUT = VINT with the DAC driven from the same VINT (operating point, a second scratch
deck). Before is the netlist of the cell without MCN, after is build/xschem/ebb_cp.spice as built
from the schematic; the other blocks were the same netlists in both.

## Net charge per REF cycle and the phase error estimate, before / after

q0_i: into VINT (the integral pump, one unit cell); q0_p/32: into VC per unit cell of the
proportional pump; error: q0_i / I_I.

ICPI = ICPP = 12

| corner | OUT V | I_I uA (up / down) | q0_i fC | q0_p/32 fC | error ps |
|---|---|---|---|---|---|
| tt | 0.95 | 15.2 (15.0 / 15.4) | +3.70 / +0.77 | +3.97 / +1.12 | +243 / +51 |
| tt | 1.00 | 19.3 (19.1 / 19.5) | +3.25 / +0.41 | +3.52 / +0.73 | +168 / +21 |
| tt | 1.05 | 23.8 (23.6 / 24.0) | +2.79 / +0.06 | +3.08 / +0.39 | +117 / +2 |
| tt | 1.10 | 28.6 (28.3 / 28.9) | +2.29 / -0.32 | +2.62 / +0.04 | +80 / -11 |
| tt | 1.20 | 39.0 (38.6 / 39.5) | +0.93 / -1.42 | +1.44 / -0.88 | +24 / -36 |
| tt | 1.30 | 50.0 (49.1 / 50.9) | -2.19 / -4.29 | -1.02 / -3.08 | -44 / -86 |
| ss | 0.95 | 13.2 (13.0 / 13.3) | +4.06 / +1.31 | +4.41 / +1.70 | +309 / +100 |
| ss | 1.00 | 16.2 (16.0 / 16.3) | +3.70 / +1.05 | +4.05 / +1.44 | +228 / +65 |
| ss | 1.05 | 19.4 (19.2 / 19.6) | +3.33 / +0.79 | +3.71 / +1.20 | +171 / +41 |
| ss | 1.10 | 22.9 (22.6 / 23.1) | +2.91 / +0.49 | +3.35 / +0.96 | +127 / +22 |
| ss | 1.20 | 30.1 (29.8 / 30.5) | +1.50 / -0.68 | +2.24 / +0.09 | +50 / -23 |
| ss | 1.30 | 37.5 (36.4 / 38.5) | -2.68 / -4.62 | -0.81 / -2.73 | -71 / -123 |
| ff | 0.95 | 18.4 (18.2 / 18.6) | +3.72 / +0.55 | +4.01 / +1.00 | +202 / +30 |
| ff | 1.00 | 23.9 (23.6 / 24.2) | +3.22 / +0.08 | +3.48 / +0.44 | +135 / +3 |
| ff | 1.05 | 30.0 (29.7 / 30.4) | +2.73 / -0.32 | +2.99 / +0.01 | +91 / -11 |
| ff | 1.10 | 36.6 (36.2 / 37.0) | +2.23 / -0.71 | +2.51 / -0.37 | +61 / -19 |
| ff | 1.20 | 50.8 (50.1 / 51.4) | +0.92 / -1.73 | +1.34 / -1.27 | +18 / -34 |
| ff | 1.30 | 65.8 (64.8 / 66.9) | -1.81 / -4.16 | -0.95 / -3.24 | -28 / -63 |

ICPI = ICPP = 15

| corner | OUT V | I_I uA (up / down) | q0_i fC | q0_p/32 fC | error ps |
|---|---|---|---|---|---|
| tt | 0.95 | 18.9 (18.7 / 19.1) | +3.49 / +0.69 | +3.75 / +1.03 | +184 / +36 |
| tt | 1.00 | 24.0 (23.8 / 24.3) | +3.00 / +0.31 | +3.27 / +0.64 | +125 / +13 |
| tt | 1.05 | 29.6 (29.3 / 29.9) | +2.48 / -0.07 | +2.78 / +0.27 | +84 / -2 |
| tt | 1.10 | 35.6 (35.3 / 35.9) | +1.87 / -0.53 | +2.23 / -0.13 | +53 / -15 |
| tt | 1.20 | 48.5 (47.9 / 49.0) | -0.13 / -2.21 | +0.54 / -1.51 | -3 / -46 |
| tt | 1.30 | 61.5 (59.9 / 63.1) | -5.39 / -7.18 | -3.77 / -5.52 | -88 / -117 |
| ss | 0.95 | 16.4 (16.2 / 16.5) | +3.96 / +1.35 | +4.30 / +1.74 | +242 / +83 |
| ss | 1.00 | 20.1 (20.0 / 20.3) | +3.59 / +1.11 | +3.94 / +1.50 | +178 / +55 |
| ss | 1.05 | 24.2 (24.0 / 24.4) | +3.19 / +0.84 | +3.59 / +1.27 | +132 / +35 |
| ss | 1.10 | 28.4 (28.2 / 28.7) | +2.67 / +0.46 | +3.15 / +0.98 | +94 / +16 |
| ss | 1.20 | 37.4 (36.9 / 37.9) | +0.45 / -1.47 | +1.47 / -0.42 | +12 / -39 |
| ss | 1.30 | 45.6 (43.4 / 47.7) | -6.08 / -7.74 | -3.66 / -5.29 | -133 / -170 |
| ff | 0.95 | 22.9 (22.6 / 23.2) | +3.48 / +0.43 | +3.76 / +0.87 | +152 / +19 |
| ff | 1.00 | 29.8 (29.5 / 30.1) | +2.94 / -0.05 | +3.20 / +0.31 | +99 / -2 |
| ff | 1.05 | 37.4 (37.0 / 37.8) | +2.40 / -0.47 | +2.67 / -0.13 | +64 / -12 |
| ff | 1.10 | 45.5 (45.0 / 46.0) | +1.78 / -0.92 | +2.10 / -0.55 | +39 / -20 |
| ff | 1.20 | 63.1 (62.3 / 63.9) | -0.16 / -2.50 | +0.38 / -1.91 | -3 / -40 |
| ff | 1.30 | 81.3 (79.6 / 83.1) | -5.03 / -7.00 | -3.81 / -5.73 | -62 / -86 |

ICPI = 7, ICPP = 9 (the pump table's row for N = 8; the same decks, three periods read, the first
and third within 0.01 fC; 0.95 to 1.2 V, q0_i only; I_I measured on the fixed cell, whose DC
currents are those of the old one)

| corner | OUT V | I_I uA | q0_i fC | error ps |
|---|---|---|---|---|
| tt | 0.95 | 9.0 | +4.05 / +0.87 | +452 / +97 |
| tt | 1.00 | 11.4 | +3.64 / +0.51 | +320 / +45 |
| tt | 1.05 | 14.0 | +3.24 / +0.17 | +231 / +12 |
| tt | 1.10 | 16.9 | +2.82 / -0.17 | +167 / -10 |
| tt | 1.20 | 23.0 | +1.94 / -0.91 | +84 / -39 |
| ss | 0.95 | 7.7 | +4.20 / +1.16 | +542 / +149 |
| ss | 1.00 | 9.5 | +3.80 / +0.83 | +399 / +87 |
| ss | 1.05 | 11.4 | +3.42 / +0.53 | +299 / +46 |
| ss | 1.10 | 13.5 | +3.04 / +0.22 | +226 / +16 |
| ss | 1.20 | 17.8 | +2.19 / -0.48 | +123 / -27 |
| ff | 0.95 | 10.8 | +4.15 / +0.76 | +383 / +70 |
| ff | 1.00 | 14.1 | +3.72 / +0.29 | +263 / +20 |
| ff | 1.05 | 17.7 | +3.30 / -0.10 | +186 / -6 |
| ff | 1.10 | 21.6 | +2.89 / -0.46 | +134 / -21 |
| ff | 1.20 | 30.0 | +2.04 / -1.16 | +68 / -39 |

Zero crossing of q0_i (ICPI = 12, interpolated): before 1.23 / 1.24 / 1.23 V at tt / ss / ff, after
1.06 / 1.14 / 1.01 V. At the operating points near VINT's reset value (interpolated, ICPI = 12)
the estimate goes from +242 to +71 ps at ss 0.99 V, +126 to +5 ps at tt 1.04 V, +50 to -23 ps at
ff 1.12 V (at ICPI = 7: +423 to +98, +246 to +18, +117 to -26 ps); near the loop bench's VINT (the
datasheet's loop results: 1.16 V at tt after the step to N = 8, the presets 1.17 V at ss and
1.02 V at ff) from +42 to -28 ps at tt 1.16 V, +69 to -12 ps at ss 1.17 V, +115 to -3 ps at ff
1.02 V. These are estimates from the tables, not loop runs. The proportional pump's charge per unit
cell follows q0_i, 0.3 to 0.8 fC higher up to 1.2 V and 1.2 to 1.9 fC higher at 1.3 V (its VC is
50 mV lower); after the fix it is at most 1.74 fC a unit (ss 0.95 V, ICPI = 15), about 5.6 uA of
mean current into VC (14 uA before).

## Other properties, before and after

- DC up and down currents (the operating-point deck, OUT = VINT, ICPI = 12 and 15, every corner):
  identical to the last printed digit (0.001 uA) before and after; MCN has no DC path.
- Output compliance (the DAC held at VINT = 1.05 V, the pump's OUT swept 0.2 to 1.7 V, |Iup - Idn|
  within 10% of their mean): identical before and after: 0.20 to 1.55 V at tt, 0.25 to 1.45 V at
  ss, 0.20 to 1.65 V at ff (ICPI = 12); 0.25 to 1.50, 0.25 to 1.40, 0.20 to 1.60 V (ICPI = 15).
  The sweep starts at 0.2 V, so a lower end of 0.20 V means 0.2 V or below.
- Charge against skew (the same deck, OUT = 1.05 V, ICPI = ICPP = 12, FB's source edge at -50,
  -24.9, 0, +25.1, +50 ps from REF's; +-25 ps exactly stopped ngspice at a source breakpoint):
  linear, no dead zone, the slope within 1.4% of before:

| corner | q0_i at 0 ps, fC | slope fC per 25 ps (segments, -50 to +50) | largest residual from a line, fC | zero-charge skew, ps |
|---|---|---|---|---|
| tt before | +2.785 | 0.740 (0.749 0.751 0.737 0.718) | 0.013 | -93.7 |
| tt after | +0.055 | 0.749 (0.760 0.761 0.746 0.725) | 0.014 | -1.4 |
| ss before | +3.327 | 0.582 (0.590 0.589 0.580 0.566) | 0.009 | -142.6 |
| ss after | +0.791 | 0.589 (0.599 0.596 0.586 0.571) | 0.010 | -33.2 |
| ff before | +2.733 | 0.956 (0.969 0.973 0.952 0.925) | 0.018 | -71.0 |
| ff after | -0.322 | 0.969 (0.982 0.987 0.963 0.936) | 0.019 | +8.8 |

  The charge per unit of skew is 1.21 to 1.29 times I_I (0.75 fC per 25 ps at tt against
  23.8 uA x 25 ps = 0.60 fC), so q0 / I_I overstates the zero-charge skew by about that factor.

## Tried

- A pfet capacitor instead (gate on NS, source, drain and body on VDD, W = 0.42 um, L = 1.25 um,
  the same zero, +0.04 fC at tt 1.05 V; L = 0.8, 1.0, 1.3 um gave +1.01, +0.58, -0.07 fC), full
  sweep at ICPI = 12: up to 0.18 fC worse than MCN at the ends of the range (tt +0.82 / -1.55,
  ss +1.49 / -0.66, ff +0.57 / -1.87 fC at 0.95 / 1.2 V; 0.02 fC better only at ss 1.2 V).
- Dummies MDP and MDN doubled (1.5 and 0.84 um), with the pfet capacitor in: q0_i +0.050 against
  +0.039 fC (tt, 1.05 V): a dummy's channel charge leaves OUT and comes back every cycle, so dummy
  sizes do not move the charge per cycle.

## What is left

The target of |q0_i| under about 1 fC over OUT = 0.95 to 1.2 V at every corner is not met:
ss +1.31 / +1.05 fC at 0.95 / 1.0 V, tt -1.42 fC and ff -1.73 fC at 1.2 V (ICPI = 12; at
ICPI = 15, -2.21 and -2.50 fC at 1.2 V). What is left is the slope of q0 over OUT (after the fix
-7.3, -5.5 and -8.4 fC/V from 0.95 to 1.1 V at tt, ss and ff, and -10 to -39 fC/V above 1.1 V),
and a capacitor does not remove it. The charge that a capacitor on NS takes is set by NS's swing
of about 0.75 V, which hardly moves with OUT (MCN's share falls only from 2.9 to 2.4 fC from 0.95
to 1.2 V at tt, which is why the half-span below fell a little); one on PS adds to the slope (its
charge, its capacitance times VDD - OUT - 0.2 V, falls as OUT rises). The half-span of q0 over
0.95 to 1.2 V was 1.38 / 1.28 / 1.40 fC before (tt / ss / ff, ICPI = 12) and is 1.10 / 1.00 /
1.14 fC after, so no shift alone brings both ends under 1 fC at tt and ff, and at ss only just.

Flattening it needs PS (and NS) held near OUT while off, that is, the sources steered into a dump
node held at OUT by a follower (note "ebb_cp: current steering with a dump follower (candidate,
not installed)"), and the up-current shortfall above 1.1 V found and removed. The estimate
q0 / I_I is within 100 ps over 0.95 to 1.2 V at every corner at ICPI = 12 and 15, and within
149 ps at ICPI = 7 (ss 0.95 V the worst); at 1.3 V it is worse than before (-86 / -117 ps at tt,
ICPI = 12 / 15; -123 / -170 ps at ss, where 1.3 V lies above the control range, which ends at
1.26 V at ss). The transistor loop bench was not rerun with MCN.
