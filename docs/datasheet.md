# ebb-anchor datasheet

A 400 to 800 MHz core-clock PLL, hard IP on SKY130 at 1.8 V (5% either way), -40 to 125 C:
the adaptive-bandwidth regulated-supply ring PLL of "Adaptive Bandwidth DLLs and PLLs using
Regulated Supply CMOS Buffers" (sections Delay Element Design and PLL Design). Reference 100 MHz,
feedback divide N = 4 to 8, eight oscillator bands.

Every figure on this page names the run that made it and its source: **schematic** (the leaf
cells' xschem netlists with the kit's junction areas and the estimated wire loads of
docs/conventions.md, simulated by `signoff sim` unless a scratch bench is named), **model**
(model/), or **extraction** (none yet: nothing is drawn). Corners: tt 1.8 V 25 C, ss 1.71 V 125 C,
ff 1.89 V -40 C; the oscillator rows also run each process at -40 and 125 C.

## Ports as built

`ebb_pll_core VDD VSS REF PFD_EN VINT_RST N0 N1 N2 N3 B0 B1 B2 ICPI0..ICPI3 ICPP0..ICPP3 CLK_OUT FB VINT`,
and every leaf cell's ports, as on the blocks page. The bias inside the core is always enabled
(its EN is tied to VDD in spice/ebb_pll_core.spice): the core has no bias-enable port. Logic levels
on every control pin are 0 and VDD. Band code B2..B0 = 0 is the fastest band, 7 the slowest.

## Oscillator control range

**VINT from 0.9 V to VDD - 0.45 V at every corner** (0.9 to 1.35 V at tt, 0.9 to 1.26 V at ss,
0.9 to 1.44 V at ff). Over it the regulator's devices stay saturated (scratch sweeps of each
device's V_DS - V_DSAT at tt 25 C, ss -40 and 125 C, ff -40 and 125 C; tt at -40 and 125 C was not
swept; the least margins are the output device M_O, +0.04 V at ff 125 C at the top of the range,
and the tail, +0.07 V at the bottom), and the pumps' up and down currents stay within 10% of each
other (their outputs' compliance is 0.4 V to VDD - 0.4 V, scratch bench at tt). VC sits 35 to
100 mV below VINT. The oscillator bench (benches/vco.sp) sweeps exactly this range; the loop
bench keeps its preset 30 mV inside each end.

## Oscillator (bench `vco`, schematic)

Frequency at CLK_OUT (the output buffer loaded by the divider and the clock tree's root buffer)
against VINT, in every band. Runs: `signoff sim signoff/pll.toml vco --corner C` (the rows'
temperatures -40 and 125 C) and `--corner tt --at temp=25`.

| corner | fmin_mhz (band 7, 0.9 V) | fmax_mhz (band 0, top) | overlap_min_pct | Kv band 3 (MHz/V) | band, VINT for 800 MHz | R_OP (ohm) | ring + regulator (mW) |
|---|---|---|---|---|---|---|---|
| tt 25 C | 240.2 | 1507.8 | 93.4 | 1758 | 3, 1.161 V | 116.5 | 4.58 |
| tt -40 C | 207.5 | 1712.4 | 94.1 | 2133 | 3, 1.136 V | 107.2 | 4.30 |
| tt 125 C | 280.7 | 1294.2 | 92.2 | 1390 | 3, 1.202 V | 130.3 | 5.01 |
| ss -40 C | 137.8 | 1289.5 | 90.1 | 2041 | 3, 1.224 V | 110.4 | 4.31 |
| ss 125 C | 209.3 | 1033.2 | 88.8 | 1438 | 2, 1.245 V | 145.9 | 4.32 |
| ff -40 C | 293.0 | 2129.4 | 95.9 | 2341 | 3, 1.065 V | 103.9 | 4.33 |
| ff 125 C | 363.5 | 1553.6 | 94.2 | 1429 | 3, 1.113 V | 124.7 | 5.19 |

The range rows (fmin at most 400 MHz, fmax at least 800 MHz, overlap at least 10%) are met at
every point on the schematic. Margins: fmax at ss 125 C is 1033 MHz, so 800 MHz survives layout only
if the drawn ring keeps 0.77 of its schematic speed (an extracted ring keeps 0.45 to 0.8); fmin
at ff 125 C is 363 MHz, 9% under its limit. The bands overlap by about 90% of their span: the
bank's unit (17.4 fF a node) is small against the ring's own load, so the bands are fine steps
for the start-up search and leave range for layout rather than splitting the range. The tuning
curves at tt 25 C are in `docs/plots/tuning_tt.png`.

## Loop design (model, from the blocks' figures at tt)

The linear loop of model/loop_linear.tcl (equations 7 and 8 of the reference, with the decoupling
pole), with the block figures of model/params_tt.tcl: K_V = 1758 MHz/V and R_OP = 116.5 ohm
(oscillator bench, tt 25 C), C_DEC = 13.8 pF, C_INT = 40.5 pF, I_u = 2.7 uA (an estimate from the
DAC's scratch bench), I_I = ICPI I_u, I_P = 32 ICPP I_u.

| N | words ICPI, ICPP | I_I, I_P | f_n | zeta | -3 dB bandwidth | peaking | C_DEC pole |
|---|---|---|---|---|---|---|---|
| 8 | 10, 12 | 27 uA, 1.04 mA | 1.93 MHz | 1.10 | 5.29 MHz | 1.12 dB | 99 MHz |
| 7 | 10, 12 | 27 uA, 1.04 mA | 2.06 MHz | 1.17 | 5.96 MHz | 1.01 dB | 99 MHz |
| 4 | 6, 7 | 16 uA, 0.60 mA | 2.11 MHz | 1.17 | 6.10 MHz | 1.01 dB | 99 MHz |

(`make model`, run here.) These are model figures: the rows bw_n4, bw_n8, peaking_n4 and
peaking_n8 are judged by the model bench, which is not built yet (signoff/pending). The
regulator's output impedance is low (its input pair carries 2.3 times the ring's current, as the
reference asks), so the damping needs I_P R_OP near 0.12 V: the proportional pump is 32 unit
cells, and its static mirror current (about 2 I_P) is the second largest share of the power.

## Loop figures: definitions

The loop bench (benches/loop.sp, with scripts/loop_figures.tcl) judges the last 50 REF cycles of
its run:
- **REF-to-FB offset** of a REF rising edge: the time from that edge to the nearest FB rising
  edge, both taken at VDD/2 by linear interpolation between time points; positive when FB comes
  after REF.
- **locked** = 1 when every offset in the window is within 1 ns, their spread (largest less
  smallest) is under 100 ps, and the mean output frequency (CLK_OUT rising edges: their count
  less one over the time from the first to the last) is within 0.05% of 800 MHz; else 0.
- **static_phase_error_ps**: the magnitude of the mean offset over the window.
- **power_mw**: the mean current drawn from the IP's VDD over the window times VDD. The bench's
  REF driver, control-pin sources and the clock tree's root buffer have a supply of their own
  and are not counted.

The run: open-loop passes (PFD_EN low) find the preset band and VINT for 700 MHz at N = 7; the
main transient starts there, with REF 1 ns ahead of the feedback, enables the PFD 2 ns before that
REF edge, steps N from 7 to 8 at 0.6 us by 100 ps data edges on N0..N3, and ends at 2.2 us. Trap,
at most 25 ps a step (50 steps of the 800 MHz cycle), KLU.

## Loop results (bench `loop`, schematic)

Runs: `signoff sim signoff/pll.toml loop --corner tt` (build/signoff/pll.sim.loop) and
`--corner ss` / `--corner ff` with `--out build/signoff/loop_ss` / `loop_ff`; the CI run of
`signoff run` makes the same runs afresh.

| corner | preset band, VINT (N = 7) | locked | static_phase_error_ps | offset spread (ps) | mean f (MHz) | power_mw |
|---|---|---|---|---|---|---|
| tt 1.8 V 25 C | 3, 1.104 V | 1 | 56.4 (FB early) | 0.8 | 800.02 | 9.04 |
| ss 1.71 V 125 C | 2, 1.167 V | 1 | 40.2 (FB early) | 10.8 | 800.02 | 8.34 |
| ff 1.89 V -40 C | 3, 1.023 V | 1 | 83.0 (FB early) | 2.2 | 800.01 | 8.75 |

Preset words ICPI = 10, ICPP = 12 at every corner. The lock is real: `docs/plots/lock_tt.png` (the
tt run above) shows the 1 ns phase error at N = 7 pulled in within about 0.1 us with a 0.25 ns
undershoot and a slow tail, VINT moving by a few mV and settling, then the N step at 0.6 us: the
offset peaks at 3.8 ns, VINT rises from 1.104 to 1.161 V without slipping a cycle and settles by
about 1.1 us, and FB stays aligned to REF (56 ps early) to the end. VC carries the proportional
pump's pulses (each a pulse of I_P, about 1 mA, into R_OP and C_DEC: tens of mV) on top of VINT
less the regulator's offset of about 55 mV. The static offset is the series-switch pump's charge per cycle over the
integral pump's current (note "Loop: static phase error of 129 ps at tt from the pump's charge
sharing").

Power at tt, 9.04 mW, is mostly the ring and regulator (4.58 mW at the same point on the
oscillator bench) and the proportional pump's static mirror current (about 2 I_P, near 2 mA);
the rest is the divider, the output buffer (about 0.3 mW, scratch bench), the bias (about
0.2 mW) and the DAC.

The loop bench's run time: 21 minutes at each corner on one core (tt, ss and ff run side by side
here); the open-loop passes (three of 60 ns at tt and ff, five at ss) are a small part of it.
In CI (`.ci/run` on a clean clone, 8 cores) `make test` took 1845 s in one run and 1260 s in a
later one: `signoff run` ran the
oscillator bench's six points and the loop bench's three corners side by side, the loop at ff
starting last; its figures there equal those above.

## What is not built yet

Everything that `signoff/pending` lists: the logic, the model proper, the noise budget, the drawn
block, the flow, the block benches other than `vco` and `loop`, and the four planted faults.
