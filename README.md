# ebb-anchor

ebb-anchor is a 400 to 800 MHz core-clock PLL for a many-core processor, built as hard IP on
SKY130 at 1.8 V (5% either way, -40 to 125 C) from a 100 MHz reference. It is the
adaptive-bandwidth regulated-supply ring PLL of "Adaptive Bandwidth DLLs and PLLs using Regulated
Supply CMOS Buffers" (section PLL Design): a single-pole two-stage current-mirror regulator sets
the virtual supply VC of a three-inverter ring, with a feed-forward current from a VINT-driven
bias that supplies most of the ring's current (the amplifier supplies or sinks the rest); the
regulator's output impedance, fed by a proportional charge pump, is the loop's stabilising
resistor; an integral pump charges a MIM
capacitor to VINT; and a current-mirror DAC driven from VINT biases both pumps, so that the
bandwidth tracks the oscillator and the damping stays constant. Around it: a tristate PFD of kit
flip-flops with a delay in its reset, a TSPC divider by 4 to 8, a three-bit MIM load bank on each
ring node (eight bands), a two-stage current-mirror output buffer (its inner stages on a local
supply from an RC-filtered VDD through a native follower) and a bias with start-up. The
regulated ring (`ebb_vco`: the ring, its three load banks, the regulator and the decoupling) is
drawn, by one Magic Tcl script (`layout/ebb_vco.tcl`), and every bench simulates its extraction.

```
REF ──►┌─────┐ UP,DN ┌──────┐ I_I        VINT  ┌──────┐  VC  ┌────────────────┐ P1,P2  ┌────────┐
       │ PFD ├──────►│ CP_I ├─────────●───────►│ VREG ├───●──►│ RING, 3 x BANK ├───────►│ OUTBUF ├──●──► CLK_OUT
FB ───►└─────┘       └──▲───┘         │        └──────┘   │   └───────▲────────┘        └────────┘  │
 ▲        │ UP,DN       │ IREF_I    C_INT (MIM),        DECAP          │ B2..B0                     │
 │        └────►┌──────┐│           reset to VDD-Vt       │                                        │
 │              │ CP_P ├┼──────── I_P ────────────────────● (the regulator's output impedance      │
 │              └──▲───┘│          (CP_P: the CP cell,        is the stabilising resistor)         │
 │          IREF_P │    │           m = 32)                                                        │
 │              ┌──┴────┴──┐                                                                       │
 │              │ PUMP_DAC │◄── VINT; words ICPI, ICPP                                             │
 │              └──────────┘                                                                       │
 └────────────────────────────── DIV (TSPC, divide by N = 4..8) ◄──────────────────────────────────┘
```

## Results

Every row of the specification (`signoff/pll.limits.toml`), its limit, and the figure measured at
each corner, from the 8-core CI run of commit 3479335 (`.ci/run` on a clean clone, empty HOME, a
copy of shared/ beside it; section "Run time"): **SIGNOFF PASS** on `signoff/pll.toml` (every
binding row met at every corner and temperature it names, its three planted slips caught, the
locked limits' copies equal to the lock's) and on `signoff/vco.toml`. The circuits are the loop's
third cut, the benches those of the sign-off cut to fit two cores; every figure but the new stretch
row fom_goal's is, to its printed digit, that of the two-core CI run of commit 0e2775a, which this
table was before. The rows that run at -40 and
125 C (range, overlap, duty, divider, bias) give the worse of the two, or the span of both for a
row with two limits; a figure printed "at least" or "at most" is the end of its bench's search, a
bound. pfd_cp_offset is the worst of the N = 8 and N = 4 lock points over the 20 samples, each
point where the controller locks. static_phase_error and lock_all are the worse of the loop
bench's N = 8 and N = 4 lock runs, each in the band that the controller's search reaches and from
its lock point (the model comparison has a run of its own: section "Run time"). Source:
**extraction of ebb_vco, schematic of the other blocks** is the transistors with the drawn regulated
ring as extracted from its layout (`make pex`) and every other block as its leaf cells' xschem
netlists with the kit's junction areas and estimated wire loads; **schematic** is the leaf cells
alone; **model** is model/ with its parameters measured by the same run at the same corner, on the
same netlists; the jitter rows are **estimates** from simulated sensitivities and device noise
(ngspice has no periodic noise analysis); the flow rows are the controller's routed layout. The
table is the output of `tclsh scripts/tables.tcl results build/signoff/pll` on that run (the
datasheet's summary is the same table); signoff's own notes label the rows "on the schematic" for a
kind-models run, while the benches that hold ebb_vco simulate its extraction (`signoff/pll.toml`'s
layout key).

This cut, the loop's third, changed the circuits (section "The loop's third cut" below): the
damping rows damping_n4 and damping_n8 (stretch) are met at every corner (0.903 to 1.224), the
bandwidth rows within 4.913 to 7.306 MHz, and the transistor loop is judged where the controller
locks, at N = 8 and N = 4. Stretch rows gate nothing; those not met are on `signoff/pending` with
their causes: supply_step_goal (10 ps: 12.27 / 13.90 / 11.39 ps at tt / ss / ff), period_spread (3
ps: 4.83 / 4.30 ps at tt / ss, met at ff), ref_spur (-60 dBc: -49.2 / -50.4 / -58.6 dBc) and
jitter_aim (2 ps: 2.608 ps at ss, an estimate), and fom_goal (-227 dB: -224.14 dB at ss, an estimate:
the jitter estimate with the core's supply power at the same 800 MHz point, 5.670 mW on transistors,
both from the noise bench's run; -227 dB would take 1.88 ps at that power or 2.93 mW at that
jitter; datasheet, "Noise budget"). Met: power_goal (5.596 against 6 mW at tt),
supply_step (25 ps), jitter_stretch (8 ps). The jitter row's figure leaves out the supply (the
budget's supply line on an assumed spectrum, and the jitter per 1 uV/rtHz of white supply noise in
each decade, are printed by the noise bench: datasheet, "Noise budget"). The binding rows' thinnest
margins in this run: jitter_goal (2.608 against 3 ps at ss, an estimate), bw_n8 at ff (7.306 against
8 MHz), peaking_n4 at ff (1.604 against 2 dB), range_high_margin at ss 125 C (918.0 against 880
MHz), range_low_margin at ff 125 C (344.6 against 360 MHz), flow_hold_fast. The logic bench lists 7
cases as known misses (benches/logic/known_misses.txt: a target just beyond a band's end held at
the range's end by the proportional pump, which the edge-counting lock detector reads as locked;
the three cases "below" no longer miss since this cut), which it prints and does not count as
failures.

| row | figure | limit | tt | ss | ff | source |
| --- | --- | --- | --- | --- | --- | --- |
| range_low | vco.fmin_mhz | <= 400 MHz | 275.3 (125 C) | 214.6 (125 C) | 344.6 (125 C) | extraction of ebb_vco, schematic of the other blocks, bench vco |
| range_high | vco.fmax_mhz | >= 800 MHz | 1130 (125 C) | 918 (125 C) | 1344 (125 C) | extraction of ebb_vco, schematic of the other blocks, bench vco |
| band_overlap | vco.overlap_min_pct | >= 10 % | 91.93 (125 C) | 88.83 (125 C) | 93.89 (125 C) | extraction of ebb_vco, schematic of the other blocks, bench vco |
| duty_mismatch | duty.duty_pct | 40 to 60 % (tt) | 49.29 to 52.47 (20 values) |  |  | extraction of ebb_vco, schematic of the other blocks, bench duty |
| duty_corners | duty.duty_pct | 40 to 60 % | 50.75 to 51.33 (2 values) | 50.61 to 51.82 (2 values) | 49.93 to 51.29 (2 values) | extraction of ebb_vco, schematic of the other blocks, bench duty |
| pfd_cp_offset | pfdcp.offset_ps | <= 200 ps (tt) | 47.69 |  |  | extraction of ebb_vco, schematic of the other blocks, bench pfdcp |
| divider_fmax | div.fmax_mhz | >= 960 MHz | at least 2000 (-40 C) | 1537 (-40 C) | at least 2000 (-40 C) | schematic, bench div |
| divider_fmin | div.fmin_mhz | <= 150 MHz | at most 50 (-40 C) | at most 50 (-40 C) | at most 50 (-40 C) | schematic, bench div |
| bias_startup | bias.started | >= 1 | 1 (-40 C) | 1 (-40 C) | 1 (-40 C) | schematic, bench bias |
| lock_tt | loop.locked | >= 1 (tt) | 1 |  |  | extraction of ebb_vco, schematic of the other blocks, bench loop |
| lock_all | loop.locked | >= 1 | 1 | 1 | 1 | extraction of ebb_vco, schematic of the other blocks, bench loop |
| static_phase_error | loop.static_phase_error_ps | <= 150 ps | 17.19 | 59.77 | 23.28 | extraction of ebb_vco, schematic of the other blocks, bench loop |
| power | loop.power_mw | <= 12 mW (tt) | 5.596 |  |  | extraction of ebb_vco, schematic of the other blocks, bench loop |
| model_phase_step | loop.phase_step_err_pct | <= 20 % | 11.88 | 10.81 | 8.97 | model against the transistors (extraction of ebb_vco, schematic of the other blocks), bench loop |
| model_n_step | loop.n_step_err_pct | <= 20 % | 6.02 | 5.19 | 4.96 | model against the transistors (extraction of ebb_vco, schematic of the other blocks), bench loop |
| supply_step (stretch) | supply.period_dev_ps | <= 25 ps | 12.27 | 13.9 | 11.39 | extraction of ebb_vco, schematic of the other blocks, bench supply |
| bw_n4 | model.bw_n4_mhz | 3 to 8 MHz | 5.722 | 4.913 | 6.472 | model on blocks measured on the extraction of ebb_vco, schematic of the other blocks, bench model |
| bw_n8 | model.bw_n8_mhz | 3 to 8 MHz | 5.99 | 5.256 | 7.306 | model on blocks measured on the extraction of ebb_vco, schematic of the other blocks, bench model |
| peaking_n4 | model.peaking_n4_db | <= 2 dB | 1.338 | 1.016 | 1.604 | model on blocks measured on the extraction of ebb_vco, schematic of the other blocks, bench model |
| peaking_n8 | model.peaking_n8_db | <= 2 dB | 1.198 | 0.977 | 1.561 | model on blocks measured on the extraction of ebb_vco, schematic of the other blocks, bench model |
| cold_lock | model.cold_lock_us | <= 20 us | 7.145 | 7.785 | 7.955 | model on blocks measured on the extraction of ebb_vco, schematic of the other blocks, bench model |
| jitter | noise.jitter_rms_ps | <= 10 ps (ss) |  | 2.608 |  | estimate from .noise and the impulse sensitivity function (extraction of ebb_vco, schematic of the other blocks), shaped by the model's loop, bench noise |
| jitter_stretch (stretch) | noise.jitter_rms_ps | <= 8 ps (ss) |  | 2.608 |  | estimate from .noise and the impulse sensitivity function (extraction of ebb_vco, schematic of the other blocks), shaped by the model's loop, bench noise |
| logic_bench | logic.failures | <= 0 (tt) | 0 |  |  | controller around the model, and Icarus; bench logic |
| logic_cases | logic.cases | >= 6 (tt) | 68 |  |  | controller around the model, and Icarus; bench logic |
| logic_unreachable | logic.unreachable_flagged | >= 1 (tt) | 1 |  |  | controller around the model, and Icarus; bench logic |
| logic_reset | logic.reset_unknown_outputs | <= 0 (tt) | 0 |  |  | controller around the model, and Icarus; bench logic |
| flow_setup_slow | flow.setup_slack_ss_ns | >= 0 ns (tt) | 0.6304 |  |  | the routed layout of the controller (stock OpenROAD flow, sky130hd), bench flow |
| flow_hold_slow | flow.hold_slack_ss_ns | >= 0 ns (tt) | 0.3234 |  |  | the routed layout of the controller (stock OpenROAD flow, sky130hd), bench flow |
| flow_setup_fast | flow.setup_slack_ff_ns | >= 0 ns (tt) | 1.27 |  |  | the routed layout of the controller (stock OpenROAD flow, sky130hd), bench flow |
| flow_hold_fast | flow.hold_slack_ff_ns | >= 0 ns (tt) | 0.0973 |  |  | the routed layout of the controller (stock OpenROAD flow, sky130hd), bench flow |
| flow_derate | flow.derate_pct | >= 5 % (tt) | 5 |  |  | the routed layout of the controller (stock OpenROAD flow, sky130hd), bench flow |
| flow_routed | flow.route_violations | <= 0 (tt) | 0 |  |  | the routed layout of the controller (stock OpenROAD flow, sky130hd), bench flow |
| range_high_margin | vco.fmax_mhz | >= 880 MHz | 1130 (125 C) | 918 (125 C) | 1344 (125 C) | extraction of ebb_vco, schematic of the other blocks, bench vco |
| range_low_margin | vco.fmin_mhz | <= 360 MHz | 275.3 (125 C) | 214.6 (125 C) | 344.6 (125 C) | extraction of ebb_vco, schematic of the other blocks, bench vco |
| power_goal (stretch) | loop.power_mw | <= 6 mW (tt) | 5.596 |  |  | extraction of ebb_vco, schematic of the other blocks, bench loop |
| supply_step_goal (stretch) | supply.period_dev_ps | <= 10 ps | 12.27 | 13.9 | 11.39 | extraction of ebb_vco, schematic of the other blocks, bench supply |
| period_spread (stretch) | loop.period_pkpk_ps | <= 3 ps | 4.83 | 4.295 | 2.304 | extraction of ebb_vco, schematic of the other blocks, bench loop |
| ref_spur (stretch) | loop.ref_spur_dbc | <= -60 dBc | -49.15 | -50.38 | -58.55 | extraction of ebb_vco, schematic of the other blocks, bench loop |
| jitter_goal | noise.jitter_rms_ps | <= 3 ps (ss) |  | 2.608 |  | estimate from .noise and the impulse sensitivity function (extraction of ebb_vco, schematic of the other blocks), shaped by the model's loop, bench noise |
| jitter_aim (stretch) | noise.jitter_rms_ps | <= 2 ps (ss) |  | 2.608 |  | estimate from .noise and the impulse sensitivity function (extraction of ebb_vco, schematic of the other blocks), shaped by the model's loop, bench noise |
| damping_n4 (stretch) | model.zeta_n4 | 0.8 to 1.3 | 1.01 | 1.197 | 0.903 | model on blocks measured on the extraction of ebb_vco, schematic of the other blocks, bench model |
| damping_n8 (stretch) | model.zeta_n8 | 0.8 to 1.3 | 1.083 | 1.224 | 0.921 | model on blocks measured on the extraction of ebb_vco, schematic of the other blocks, bench model |
| fom_goal (stretch) | noise.fom_db | <= -227 dB (ss) |  | -224.1 |  | estimate from .noise and the impulse sensitivity function (extraction of ebb_vco, schematic of the other blocks), shaped by the model's loop, bench noise |

The drawn block alone (`signoff/vco.toml`, kind analog, its locked limits in
`signoff/vco.limits.toml`; `signoff run signoff/vco.toml` in the 8-core CI run of commit 3479335,
the same values as commits 0e2775a's and a695db0's: **SIGNOFF PASS**): zero DRC markers (the kit's KLayout deck and Magic's full rules), LVS matched,
lef and pex passed, the planted slip caught, area 71.48 x 119.70 um = 8,556 um2 (ebb_vco.area_um2 =
8556.2; 7,870 um2 before the loop's third cut: the regulator's degeneration resistors, its doubled
tail, MO and M5 at four units and M6, M7 at 8/2 um), and its one row met at all six points (table
below).

| row | figure | limit | tt | ss | ff | source |
| --- | --- | --- | --- | --- | --- | --- |
| drawn_range_high | vcox.fmax_mhz | >= 800 MHz | 1132 (125 C) | 920.8 (125 C) | 1348 (125 C) | extraction of ebb_vco, bench vcox |

The row's figures are the worse of -40 and 125 C at each corner, from the same run
(build/signoff/vco/spec/values.csv: 1572.3 / 1132.3, 1216.4 / 920.8 and 1934.9 / 1348.1 MHz at
tt, ss and ff, -40 / 125 C).

The redrawn ring runs at 0.79 to 0.84 of its schematic on bench vcox (0.76 to 0.83 on the layout
before; the datasheet's table by corner and temperature, working-tree runs of commit 03bee33's
layout).

### The loop's third cut (commit c3fdcfd's circuits, commit 0e2775a's benches) against commit b23ccea

The loop's damping and bandwidth made constant by design and the loop judged where it locks: the
regulator's pair degenerated by a kit resistor in each source (its g_m set mostly by the
resistors, R_M = 4, the sink side's ratio of 4 in the pfet mirror, the tail doubled), the pump
DAC's integral legs doubled and one integral word for every N (ICPI = 6), the loop and PFD-and-pump
benches at the band and VINT that the controller's band search and retries reach at each corner
(N = 8 and N = 4), the bias re-centred (R1 L = 5.3 um), ebb_vco redrawn to the new regulator. Before:
the `make times` run of commit b23ccea (/work/base, build/signoff/pll: the second cut's circuits,
the same figures as the 8-core CI run of commit c8a6477); after: the two-core CI run of commit
0e2775a (`.ci/run` on a clean clone, empty HOME; the same circuits as commit c3fdcfd, the loop
bench's lock judged in lock runs of its own since: section "Run time"; its figures the same as the
8-core CI run of that commit). Both on the extraction of
ebb_vco with the other blocks' schematics; model figures are the model bench's, from blocks
measured in the same run. `tclsh scripts/tables.tcl compare BEFORE AFTER` (the two run folders)
prints the table; "not printed" marks a figure that the bench before did not print (the loop bench
judged N = 8 alone, in band 3 at every corner).

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
| --- | --- | --- | --- | --- | --- | --- |
| model.zeta_n4 | 1.374 | 1.010 | 1.897 | 1.197 | 1.276 | 0.903 |
| model.zeta_n8 | 1.594 | 1.083 | 1.857 | 1.224 | 1.127 | 0.921 |
| model.bw_n4_mhz | 6.447 | 5.722 | 6.851 | 4.913 | 7.314 | 6.472 |
| model.bw_n8_mhz | 6.384 | 5.990 | 6.044 | 5.256 | 6.324 | 7.306 |
| model.peaking_n4_db | 0.815 | 1.338 | 0.478 | 1.016 | 0.924 | 1.604 |
| model.peaking_n8_db | 0.630 | 1.198 | 0.485 | 0.977 | 1.112 | 1.561 |
| model.band_n4 | 7 | 7 | 3 | 3 | 7 | 7 |
| model.band_n8 | 0 | 0 | 0 | 0 | 4 | 4 |
| model.r_op_n4_ohm | 289.43 | 244.27 | 449.55 | 327.96 | 259.04 | 212.40 |
| model.r_op_n8_ohm | 268.22 | 235.67 | 325.23 | 273.58 | 167.51 | 176.15 |
| model.spe_n4_ps | 27.1 | 20.5 | 117.4 | 90.4 | 43.9 | 32.1 |
| model.spe_n8_ps | 15.0 | 8.9 | 9.7 | 6.3 | 29.6 | 17.9 |
| loop.static_phase_error_ps | 23.313 | 17.193 | 53.840 | 59.771 | 9.061 | 23.281 |
| loop.static_phase_error_n8_ps | not printed | 9.986 | not printed | 16.412 | not printed | 16.702 |
| loop.static_phase_error_n4_ps | not printed | 17.193 | not printed | 59.771 | not printed | 23.281 |
| loop.band_n8 | not printed | 0 | not printed | 0 | not printed | 4 |
| loop.vint_lock_n8 | not printed | 1.0618 | not printed | 1.1664 | not printed | 1.1144 |
| loop.band_n4 | not printed | 7 | not printed | 4 | not printed | 7 |
| loop.vint_lock_n4 | not printed | 1.0296 | not printed | 1.0340 | not printed | 0.9549 |
| loop.power_mw | 5.7742 | 5.5959 | 4.1801 | 5.6635 | 5.5344 | 8.5228 |

| figure | ss before | ss after |
| --- | --- | --- |
| noise.jitter_rms_ps | 2.4163 | 2.6079 |

What each figure shows:

- **Damping** (stretch rows damping_n4 and damping_n8, 0.8 to 1.3): **met** at every corner,
  zeta 0.903 to 1.224 over N = 4 and 8 (1.127 to 1.897 before; the model bench's equation-8
  zeta, the decoupling pole left out); over every N from 4 to 8 the datasheet's table reads 0.869
  to 1.300 (N = 6 at ss on the row's edge; N = 5, 6 and 7 have no row). The cause and the
  attempts: note "Loop: the damping followed the corner and the band".
- **Bandwidth** (bw_n4, bw_n8, 3 to 8 MHz): 4.913 to 7.306 MHz (6.044 to 7.314 before); the
  thinnest margin is bw_n8 at ff, 0.69 MHz under 8 (bw_n4 at ff before, 0.69 MHz). Peaking at
  most 1.604 dB at ff, N = 4 (against 2 dB; 1.112 dB before).
- **Where the controller locks.** The loop bench's N = 8 runs lock in bands 0 / 0 / 4 at tt / ss /
  ff (band 3 before at tt and ff), and a second run at N = 4 locks in bands 7 / 4 / 7. The row's
  static phase error is the worse of the two lock runs: 17.193 / 59.771 / 23.281 ps (23.313 /
  53.840 / 9.061 before, N = 8 in band 3); at N = 8 alone 9.986 / 16.412 / 16.702 ps. Each lock run
  starts at its lock point and is read 0.5 to 1.0 us in: the offsets still drift across the window
  by 3.32 / 2.85 / 0.11 ps at N = 8 and 1.85 / 0.92 / 0.89 ps at N = 4 (at ss the N = 8 offsets
  spread by 3.4 ps against the lock criterion's 100, 83.0 before, when the window followed the N
  step's slow tail). Until the sign-off was cut to two cores the N = 8 figures came from the model
  comparison's run, read 1.5 us after its N step (7.467 / 10.537 / 16.796 ps, drift 0.21 / 2.74 /
  0.02 ps), and N = 4's from a run with REF 1 ns ahead to 1.3 us (17.285 / 63.214 / 23.376 ps, drift
  2.05 / 7.32 / 1.20 ps).
- **The model's static phase error estimate** (the zero-skew charge over I_I) falls with I_I
  doubled: at most 90.4 ps (N = 4, ss; 117.4 before). Its q0 runs now use the loop's words (ICPI =
  12 on the doubled legs ran the integral pump at twice the loop's current, where its up source
  leaves saturation at ss above 1.1 V: scripts/char.tcl's header).
- **The stabilising resistor's range:** a +-I_P kick of 10 ns into VC at the N = 8 point (the
  model bench's new figures rop_kick_*): R for either sign within 4.96 / 7.35 / 2.99 % of R_OP at
  tt / ss / ff (I_P 419 / 468 / 645 uA); before, with the tail of the regulator then, 12.0 / 9.9 /
  36.6 % (working-tree runs of the measurement on commit 7e53852's circuits). The regulator's
  output range, R_M x I_tail, is about twice I_P at each corner (ebb_vreg's texts).
- **Noise and power.** jitter_goal (3 ps at ss, binding): 2.608 ps (an estimate; 2.416 before): the
  ring's part rose with the lower bandwidth at ss and the regulator's with its load mirrors' noise
  (the resistors themselves 9 to 13 % of VC's noise at 1 MHz); jitter_aim (2 ps, stretch) stays
  missed. Power at tt 5.596 mW (power_goal, 6 mW, met): the regulator draws more (ring and
  regulator 1.653 mA at the N = 8 lock at tt against 0.836, i_vco_n8_ma), and the loop bench now
  locks at tt in band 0, whose ring draws less than band 3's of before (docs/power.md, `make power`,
  is not rerun on this cut).
- **The PFD and pump offset** (pfd_cp_offset, at most 200 ps): 47.69 ps at worst over the 20
  samples (114.9 before, both lock points in band 3 then; 47.85 with the bench's trials before it
  was cut to two cores).
- **The bias** (bias_startup and its band): NB's current 17.86 to 22.23 uA over tt, ss, ff, sf and
  fs at 1.71 and 1.89 V, -40 and 125 C (18.54 to 23.11 before, 25.04 uA with fs and the resistor
  low, a pairing outside signoff's corners; now 24.07): note "ebb_bias: the resistor's corner moved
  the current by up to 15.5 %".
- **The drawn block:** ebb_vco 71.48 x 119.70 um = 8,556 um2 (7,870 before): the area aim of 8000
  um2 is missed by 7 % (the regulator's sink mirror at 8/2 um and its doubled tail); its row
  drawn_range_high met (920.8 MHz at ss 125 C, the two-core CI run of commit 0e2775a).

**The scaling.** The datasheet's claim of before, "I_u per mA of ring and regulator constant within
5 %", compared two VINT-driven nfets (the DAC's and the regulator's bias device): it showed the pumps
tracking the bias, not the ring, and is withdrawn. What the loop needs is in the model's table
(datasheet, "Loop by N and corner"): zeta^2 goes as I_P R_OP^2 K_V C_INT / (N g_F) at fixed words;
at the N = 8 locks I_P K_V changes by 1.89 from ss (band 0) to ff (band 4), and R_OP, now set mostly
by the degenerating resistors (their own corner +18 % at ss, -15 % at ff), changes by 1.55, so that
zeta changes by 1.33 (I_P K_V by 1.87, R_OP by 1.94 and zeta by 1.65 before, when R_OP followed the
tail's current and U_T). A
replica of the ring's own law in the DAC (the ring's pfet and nfet in series, behind a follower of
VINT) tracked the ring's current but widened I_P K_V's spread and was not kept (the note).

### The regulated ring's second cut (commit 10b3337) against commit 7f58336

The regulated ring's second cut (the feed-forward regulator, the ring's larger nfets and the
banks' larger MIM unit, the proportional DAC's legs at 22/32, the output buffer's inner stages on
a filtered local supply, the redrawn ebb_vco) against commit 7f58336, whose figures come from the
CI run of commit 508f401 (the same circuits; 8 cores; its README and datasheet). Now: the 8-core
CI run of commit 10b3337 (this section's results table; fmin and fmax from its vco bench at each
temperature, build/signoff/pll/spec/vco/C_temp_T, and the area from its `signoff run
signoff/vco.toml`). Every figure is on the extraction of ebb_vco with the other blocks' schematics;
the jitter is an estimate. Goal: the stretch row (or, for the area, the redraw's aim).

| figure | goal | 7f58336 (CI run of 508f401) | 10b3337 (8-core CI run) | verdict; for a goal missed, its best figure and what sets it |
| --- | --- | --- | --- | --- |
| power at tt, loop.power_mw (mW) | power_goal <= 6 (binding row 12) | 10.48 | 5.774 | met |
| supply step at tt, supply.period_dev_ps (ps) | supply_step <= 25; supply_step_goal <= 10 | 25.34 | 10.56 | 25 met; 10 missed by 0.56 ps (10.56 ps, this run's): the period that holds the down step's ramp (ending 2.6 ns after it starts), the step's direct path onto the ring and the buffer (not taken apart), no longer the pump's kick |
| supply step at ss (ps) | the same | 24.32 | 9.93 | both met (the down step's ramp, 4.4 ns after it starts) |
| supply step at ff (ps) | the same | 27.03 | 12.59 | 25 met; 10 missed by 2.59 ps (12.59 ps, this run's): the period that holds the up step's ramp (ending 2.5 ns after it starts), likewise |
| fmax at tt -40 C / 125 C (MHz) | range_high_margin >= 880 | 1431.8 / 1112.0 | 1599.3 / 1138.1 | met |
| fmax at ss -40 C / 125 C (MHz) | >= 880; 800 MHz inside two bands at ss 125 C | 1058.0 / 876.9 (800 MHz in band 0 alone) | 1259.8 / 923.4 (800 MHz in bands 0 and 1: band 1 reaches 825.5 MHz) | met |
| fmax at ff -40 C / 125 C (MHz) | >= 880 | 1813.7 / 1350.5 | 1973.7 / 1357.0 | met |
| fmin at tt -40 C / 125 C (MHz) | range_low_margin <= 360 | 180.4 / 249.4 | 239.2 / 270.1 | met |
| fmin at ss -40 C / 125 C (MHz) | <= 360 | 120.3 / 179.4 (185.4 with the bench's crossings read right: datasheet, "Oscillator") | 176.3 / 212.3 | met |
| fmin at ff -40 C / 125 C (MHz) | <= 360 | 256.0 / 324.4 | 313.3 / 335.1 | met, 24.9 MHz to spare (the bank's 3.0 um unit sets it) |
| jitter at ss, noise.jitter_rms_ps (ps, estimate) | jitter_goal <= 3 | 3.523 | 2.416 | met |
| ebb_vco's area, ebb_vco.area_um2 (um2) | <= 8000 | 12,252 (134.2 x 91.3 um) | 7,870 (74.6 x 105.5 um; ebb_vco.area_um2 = 7870.3 in the CI run of cffe47a's `signoff run signoff/vco.toml`, SIGNOFF PASS) | met |
| period spread at tt / ss / ff, loop.period_pkpk_ps (ps) | period_spread <= 3 | 4.785 / 5.431 / 5.497 | 2.485 / 9.413 / 1.775 | missed at ss by 6.41 ps: the proportional pump's kick on VC at each REF edge, whose pulse is as long as the REF-to-FB offset; at ss the offset is largest (mean 53.8 ps over the window, the N step's slow tail still in it; not taken apart further) |
| reference spur at tt / ss / ff, loop.ref_spur_dbc (dBc) | ref_spur <= -60 | -49.48 / -45.16 / -57.03 | -54.19 / -42.57 / -57.93 | missed at every corner, by 2.1 dB at best (ff): the proportional pump's kick on VC, which decays with R_OP C_DEC (1.3 to 4.0 ns at N = 8) |

The datasheet (`docs/datasheet.md`) has the figures by N and corner, the block figures that the
model takes, the oscillator at each temperature, the controller's sequence and registers, and the
runs. Plots (each names its run in its title; drawn by `scripts/plots.tcl`):

- `docs/plots/tuning_tt.png`: frequency against VINT in each band, tt 25 C (bench vco, ebb_vco
  extracted; a working-tree `signoff sim` run of the bench on commit 10b3337's sources).
- `docs/plots/layout_ebb_vco.png`: the drawn block as `make layout` writes it (drawn by
  `scripts/layout_png.py` with KLayout's Python module).
- `docs/plots/lock_tt.png`: VINT, VC and the REF-to-FB offset of each REF edge against time, the
  loop bench at tt (ebb_vco extracted) of the 8-core CI run of commit 10b3337: the 1 ns phase step
  at N = 7, then the N step to 8 at 0.3 us.
- `docs/plots/model_vs_loop_tt.png`: the same run, the model from the same preset against the
  transistors: the REF-to-FB offset and the output frequency by REF cycle on the same axes.
- `docs/plots/phase_noise_ss.png`: the noise budget at ss (bench noise, the same CI run): the
  estimated phase noise by source, free-running and closed-loop (estimates from simulated
  sensitivities and device noise).

The transistor loop at every N from 4 to 8 (`make sweep-n`, not part of CI) is recorded in
`docs/sweep_n.md`, generated by that target, failures too (not rerun on this cut's circuits): on commit 508f401 (its loop deck still
stepped N at 0.6 us and ran to 2.6 us) at tt, ss and ff
every one of the 15 points locked.

The specification's oscillator, model and transistor-loop rows at the skewed corners that CI does
not run (`make skew`: sf and fs at -40 C, 1.71 V and at 125 C, 1.89 V, and ss at -40 C, 1.71 V, the
corners of the locked `signoff/skew.limits.toml`) are judged by signoff: `signoff run
signoff/pll.toml -D spec=skew --only spec` (benches vco, model and loop, five runs each, run folder
build/signoff/skew). `docs/skew.md`, generated by that target from the run folder, gives
signoff's verdict, status, words and values for every row and corner, failures and open rows too;
the project judges nothing there. On commit 0e2775a (the sources of this cut's final run; 7.9
minutes on 8 cores, 54.0 processor-minutes): **every row met at all five corners** (SIGNOFF PARTIAL,
`--only spec`: no sign-off), bw_n4 4.458 to 6.852 MHz and bw_n8 5.344 to 7.464 MHz (bw_n4 was
8.791 MHz at sf -40 C and 8.019 at sf 125 C on commit c577478, the row skew-bw_n4 of before),
peaking at most 1.447 dB, cold lock at most 8.43 us, the damping rows (stretch) met at all five
(0.953 to 1.170); the transistor loop locked at all five where the controller locks, at N = 8 and
N = 4, with a static phase error of at most 101.1 ps (sf -40 C, the N = 8 lock run in band 0; 101.2
ps on commit a695db0, read 1.5 us after the N step) and the model within 15.2 % on the phase step
and 7.8 % on the N step. The run before on commit d829fdc erred:
the loop bench's band search failed a pass at ss -40 C (note "Loop bench: a band pass with fewer
than four FB edges ended the run").

The same rows at the passive corners (`make skew` runs them after the skewed corners: the five
corners of the locked `signoff/passives.limits.toml`, where the kit's resistor and MIM capacitor
corners lie apart from the transistors': ff at 1.89 V with high resistors and low capacitors at
-40 C and at 125 C, ss at 1.71 V with low resistors and high capacitors at 125 C and at -40 C, and
tt with high resistors and low capacitors; `signoff run signoff/pll.toml -D spec=passives --only
spec`, run folder build/signoff/passives) are recorded in `docs/passives.md`, generated the same
way. On commit 7bb0aba (this cut's circuits; 34.9 minutes with -j 4, 153.2 processor-minutes):
**SIGNOFF FAIL, bw_n8 missed at ff_rhigh_clow_cold (ff, -40 C, high resistors, low capacitors):
8.154 MHz against 8** (4.739 to 6.82 MHz at the other four; on `signoff/pending` as
passives-bw_n8). At ff_rhigh_clow_cold R_OP at N = 8 is 198.94 ohm against 176.15 at CI's ff (low
resistors and capacitors; the regulator's degeneration resistors set most of R_OP), with K_V the
same (2093.2 against 2096.8 MHz/V, band 4 in both). Every other row is met at all five: fmin 342.6 MHz at most,
fmax 926.3 MHz at least, overlap 88.9 % at least, lock at all five with a static phase error of at
most 102.1 ps, the model within 16.5 % on the phase step and 7.3 % on the N step, bw_n4 4.523 to
7.115 MHz, peaking at most 1.357 dB, cold lock at most 8.43 us, and the damping rows (stretch)
0.997 to 1.132.

## Run time

**Eight cores, commit 3479335, on a slower machine.** `.ci/run` on a clean clone of commit 3479335
(the locked limits' new row fom_goal and the noise bench's power deck for it, on this cut's
circuits and benches), empty HOME, a copy of shared/ beside it, nothing else running: green;
`make test` **2325 s (38.7 minutes)**, 246.2 processor-minutes (GNU time over `make test`: 14507 s
user, 270 s system), **over the 20 minutes that CI aims at on eight cores**. Both configurations
SIGNOFF PASS: `signoff run signoff/pll.toml` lock 2 of 2, spec 34 of 34 in 1791 s, planted slips 3
of 3 in 367 s; `signoff run signoff/vco.toml` lock, LVS, DRC, spec and its slip passed. The
machine (an Intel Xeon at 2.0 GHz, 8 cores of one thread each, little steal time) is slower than
that of the runs of commit 0e2775a below: each bench's processor time here is 1.6 to 2.7 times that
of the 8-core run of commit 0e2775a (loop 79.4 against 34.3 minutes, pfdcp 39.7 against 16.4, supply
29.7 against 12.3, div 16.1 against 6.9, vco 7.0 against 3.9), and 1.1 to 2.8 times that of its
two-core run in this machine's two-core run (table below; the noise bench 3.1 with its new deck),
eight runs side by side here each starting up to three ngspice processes; the noise bench's
unchanged code took 8.8 processor-minutes at ss by hand (`signoff sim`, build/me/noise-base, the
machine nearly idle) against 4.0 and 3.3 there. What the commit adds costs about a
processor-minute: the noise bench's power deck, 49 s in a hand run of it alone (build/me/pw1) and
61 s in a run of the bench beside another signoff run. On this machine three benches' longest
runs came near their `minutes` (supply 14.9 against 15, div 5.0 against 6, pfdcp 3.0 against 6), a
time-out within seconds: commit 283c74b gives them 40, 15 and 8, at least 2.5 times those runs
(note "signoff/pll.toml: three benches' time-outs within seconds of their runs on a slower
machine").

**Two cores, commit 283c74b, on the same machine.** `.ci/run` on a clean clone of commit 283c74b
(commit 3479335 with the three benches' `minutes` raised) under `taskset -c 0,1` (so `signoff run
-j 2`), empty HOME, a copy of shared/ beside it, nothing else running (19:27 to 21:04 UTC): green;
`make test` **5839 s (97.3 minutes)**, 188.5 processor-minutes (GNU time over `make test`: 11080 s
user, 232 s system): **over the 60 minutes that CI aims at on two cores by 37 minutes, and 23
minutes within the 120 past which a run does not land** (on `signoff/pending` as ci-time). Both
configurations SIGNOFF PASS: `signoff run signoff/pll.toml` spec 34 of 34 in 4950 s, planted slips
3 of 3 in 690 s; `signoff run signoff/vco.toml` spec in 85 s, its slip in 13 s. Both
configurations' values.csv equal the 8-core run's, value for value. Each bench in the two runs on
this machine (`tclsh scripts/run_times.tcl table` of each, as below), and the two-core run of commit
0e2775a on the faster machine:

| bench | runs | longest wall, 2 cores (min) | wall, summed, 2 cores (min) | processor, 2 cores (min) | longest wall, 8 cores (min) | processor, 8 cores (min) | processor, 2 cores, commit 0e2775a (min) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| bias | 6 | 0.1 | 0.7 | 0.6 | 0.2 | 0.8 | 0.4 |
| div | 6 | 2.6 | 11.4 | 11.4 | 5.0 | 16.1 | 7.5 |
| duty | 26 | 0.1 | 3.5 | 3.5 | 0.3 | 5.7 | 3.1 |
| fault band_search_compare (bench logic) | 1 | 7.3 | 7.3 | 6.5 | 5.0 | 6.9 | 2.8 |
| fault bias_startup_left_out (bench bias) | 6 | 0.2 | 1.0 | 0.5 | 0.1 | 0.6 | 0.2 |
| fault dac_prop_msb_leg (bench model) | 3 | 8.2 | 18.1 | 10.3 | 3.3 | 9.6 | 4.7 |
| flow | 1 | 7.9 | 7.9 | 0.4 | 6.3 | 0.4 | 0.2 |
| logic | 1 | 8.8 | 8.8 | 6.6 | 6.0 | 6.7 | 2.4 |
| loop | 3 | 19.9 | 58.0 | 62.3 | 21.9 | 79.4 | 32.9 |
| model | 3 | 5.9 | 11.6 | 11.1 | 7.3 | 13.9 | 5.1 |
| noise | 1 | 9.6 | 9.6 | 10.1 | 9.0 | 9.7 | 3.3 |
| pfdcp | 20 | 1.3 | 20.5 | 20.5 | 3.0 | 39.7 | 17.5 |
| supply | 3 | 9.8 | 24.3 | 19.7 | 14.9 | 29.7 | 10.0 |
| vco | 6 | 1.2 | 5.3 | 5.3 | 1.6 | 7.0 | 4.1 |
| signoff's own runs outside the benches (extraction, DRC, LVS, builds) |  |  | | 0.2 |  | 0.2 | 0.1 |
| all of the above |  |  |  | 169.1 |  | 226.4 | 94.4 |

`signoff/vco.toml` on this machine: vcox, 6 runs, longest 0.5 minute on two cores (0.4 on eight),
2.0 processor-minutes; signoff's extraction, DRC and LVS 0.6.

**Two cores, commit 0e2775a, on the faster machine** (the final run of the sign-off's cut to two
cores). `.ci/run` on a clean clone of commit 0e2775a under
`taskset -c 0,1` (so `signoff run -j 2`), empty HOME, nothing else running on the machine (03:12 to
04:08 UTC): green; `make test` **3186 s (53.1 minutes)**, 103.4 processor-minutes (GNU time over
`make test`: 6127 s user, 76 s system): **within the 60 minutes that CI aims at on two cores, with
6.9 to spare** (68.5 minutes and 132.2 processor-minutes in the run of commit a695db0 before the
cut). Both configurations SIGNOFF PASS: `signoff run signoff/pll.toml` spec 34 of 34 in 2763 s,
planted slips 3 of 3 in 323 s; `signoff run signoff/vco.toml` SIGNOFF PASS. Its values.csv is the
8-core run's, value for value.

**Eight cores, commit 0e2775a.** `.ci/run` on a clean clone of the same commit, empty HOME: green; `make test`
**1082 s (18.0 minutes)**, 111.5 processor-minutes, within the 20 aimed at (1383 s and 134.8
processor-minutes in the red run of commit c3fdcfd before the cut); spec 34 of 34 in 771 s, slips 3
of 3 in 232 s, both configurations SIGNOFF PASS.

**What made the sign-off cheaper in this cut** (each bench's header and note give the runs and the
tolerance its figures keep; the figures themselves are in section "Results"):
- the loop bench's lock judged in two lock runs of its own, N = 8 and N = 4, each from its lock
  point to 1.0 us, and the model comparison in a run of its own, the specification's phase step at
  N = 7 and N step from 7 to 8, ended 0.25 us after the step (0.55 us; point for point the run of
  before, the comparison's figures the same to the digit): 2.55 us of simulated loop a corner where
  it was 3.6 us (one run to 2.3 us read 1.5 us after its N step, and an N = 4 run with REF 1 ns ahead
  to 1.3 us; notes "Loop bench: the lock judged in runs of its own", "Loop bench: the N = 4 run from
  its lock point"); 32.9 processor-minutes against 46.7. First tried and reverted: the N = 8 run
  with its window before an N step from 8 to 7, which the specification's N step from 7 to 8 rules
  out;
- the supply bench's steps at 0.4 and 0.9 us (500 ns apart, as before), a 100 ns window after the
  down step, a 10 ps grid around each ramp, the run to 1.0 us (note "Supply bench: the down step
  reads the loop's tail after the up step");
- the PFD and pump bench's missed lock trials ended at their window's last edge, its fine-step
  windows from 0.1 ns before each measured REF edge, a 35 ps coarse step at N = 4, N = 4's first
  slope guess from the same sample's N = 8 slope: 15 % fewer Newton iterations a sample;
- the controller's flow with its cells spread and padded apart and its detailed router reusing
  global routing's pin access (about 4.5 processor-minutes against 6.9 to 10.4; its figures in
  section "Results");
- the characterisation's runs ended where their reads end (3 to 6 % of it; every figure the same);
- the project's tests in two parts side by side (`tests/run.tcl --part K/2`).
What was tried and not taken: ngspice's device bypass (`.options bypass=1`; hand runs of the N = 4
decks of the run of commit a695db0 at tt, ss and ff: 20 to 25 % cheaper, the window's offsets
spread by 46 to 104 ps where they spread by 3 to 9 ps), a 50 ps step at N = 4 (the static
phase error 5 ps off, benches/loop.sp's header), sharing one characterisation between benches
(benches share no results).

**Before this cut.** The two-core run of commit a695db0 (this cut's circuits, the benches before
the cut): 4109 s (68.5 minutes), 132.2 processor-minutes; the two-core run of commit aa4f40c (the
second cut's circuits): 2727 s (45.5 minutes), 87.4 processor-minutes; the 8-core runs of commits
c8a6477 and c8e8e36: 1035 s and 1220 s. A review's two-core run of commit b23ccea: 8805 s (146.8
minutes).

Each bench in both runs (`tclsh scripts/run_times.tcl table build/signoff/pll build/times/tools.log`,
which `make test` prints after each verdict: every ngspice, OpenVAF, Verilator, Icarus, Yosys,
OpenROAD, Magic, Netgen and KLayout run under GNU time by the wrappers that `scripts/run_times.tcl
wrap` writes; the wall time of a run from the first to the last change of the files in its
folder). A run is one corner and temperature (or one mismatch sample); a planted slip reruns its
bench. Processor minutes count the simulators and tools alone, not the Tcl and Python between
them; the flow's own OpenROAD and Yosys runs start from the flow's install path, outside the
wrappers. The last column is the two-core run of commit a695db0 (before the cut).

| bench | runs | longest wall, 2 cores (min) | wall, summed, 2 cores (min) | processor, 2 cores (min) | longest wall, 8 cores (min) | processor, 8 cores (min) | processor, 2 cores, before (min) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| bias | 6 | 0.1 | 0.5 | 0.4 | 0.1 | 0.3 | 0.3 |
| div | 6 | 1.8 | 7.7 | 7.5 | 2.0 | 6.9 | 8.0 |
| duty | 26 | 0.2 | 3.1 | 3.1 | 0.1 | 3.2 | 2.8 |
| fault band_search_compare (bench logic) | 1 | 3.6 | 3.6 | 2.8 | 3.1 | 3.7 | 3.4 |
| fault bias_startup_left_out (bench bias) | 6 | 0.1 | 0.4 | 0.2 | 0.1 | 0.3 | 0.3 |
| fault dac_prop_msb_leg (bench model) | 3 | 3.5 | 8.7 | 4.7 | 2.2 | 6.0 | 5.8 |
| flow | 1 | 2.9 | 2.9 | 0.2 | 3.0 | 0.2 | 0.2 |
| logic | 1 | 3.3 | 3.3 | 2.4 | 2.9 | 2.9 | 3.0 |
| loop | 3 | 11.1 | 30.7 | 32.9 | 9.4 | 34.3 | 46.7 |
| model | 3 | 2.0 | 5.0 | 5.1 | 3.4 | 6.2 | 6.0 |
| noise | 1 | 3.4 | 3.4 | 3.3 | 4.2 | 4.0 | 4.0 |
| pfdcp | 20 | 1.2 | 17.5 | 17.5 | 1.2 | 16.4 | 18.4 |
| supply | 3 | 4.4 | 12.1 | 10.0 | 6.1 | 12.3 | 14.3 |
| vco | 6 | 0.8 | 4.1 | 4.1 | 0.9 | 3.9 | 3.4 |
| signoff's own runs outside the benches (extraction, DRC, LVS, builds) |  |  |  | 0.1 |  | 0.1 | 0.1 |
| all of the above |  |  |  | 94.4 |  | 100.6 | 116.8 |

`signoff/vco.toml` (the drawn block alone), two-core run: vcox, 6 runs, longest 0.2 minute, 0.8
processor-minutes; signoff's extraction, DRC and LVS 0.3.

Each bench's `minutes` in `signoff/pll.toml` and `signoff/vco.toml` is at least 2.5 times its
longest run on this machine, on two cores or on eight, whichever is longer (loop 60 against 21.9 on
eight, supply 40 against 14.9 on eight, noise 35 against 9.6 on two, model 30 against 8.2 under its
planted slip on two, flow 20 against 7.9 on two, logic 30 against 8.8 on two, div 15 against 5.0 on
eight, pfdcp 8 against 3.0 (one sample's run) on eight, vco 4 against 1.6 on eight, duty 2 against
0.3, bias 2 against 0.2, vcox 5 against 0.5), so that a busy machine slows CI without failing it;
supply, div and pfdcp had 15, 6 and 6, twice their runs on the faster machine, and came within
seconds of a time-out here (note "signoff/pll.toml: three benches' time-outs within seconds of
their runs on a slower machine"). On this machine the sign-off leaves no room on two cores for the
extractions of the blocks still to be drawn (97.3 minutes against the 60 aimed at; 53.1 with 6.9
to spare on the faster machine), and on eight it takes 38.7 of the 20 aimed at: the pump group's
extraction in every bench is the next cost, and CI's time is on `signoff/pending` (ci-time).

## Set-up and the commands

On a fresh machine of the project's kind (Debian, with ngspice, xschem, OpenVAF, Verilator,
Icarus, Yosys, Magic, Netgen, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3
with NumPy, the SKY130 kit under `PDK_ROOT` and the sign-off tool on PATH), each command does
its own set-up (`make setup` installs the Debian packages that are missing and checks the tools):

```
make run     # bench loop at the typical corner: the characterisation, the whole transistor loop and the model beside it
make test    # the project's own tests and the synthesis check, then `signoff run` on each configuration in signoff/ with its simulators and tools timed, and each bench's runs, wall and processor minutes (what CI runs)
make flow    # the controller through the kit's stock OpenROAD flow (sky130hd): slack at the slow and fast corners, route violations
make sweep-n # the transistor loop at every N from 4 to 8 (SWEEP_CORNERS=tt,ss,ff for more corners) -> docs/sweep_n.md
make skew    # signoff's spec check at corners CI does not run, benches vco, model and loop, five runs each: the skewed corners (sf and fs at -40 C 1.71 V and 125 C 1.89 V, ss at -40 C 1.71 V) -> docs/skew.md, then the passive corners (resistors and MIM capacitors apart from the transistors) -> docs/passives.md (SKEW_SPECS=passives: those alone)
make power   # the IP's supply power by block at tt, locked at 800 MHz (POWER_LOOP=FOLDER: the loop run whose power_mw it is checked against) -> docs/power.md
make noise-corners # the noise budget (estimates) at tt, ss and ff, one after the other (the bench's decks two at a time; NOISE_JOBS=1: one ngspice run at once) -> docs/noise_corners.md
make times   # the same as make test
```

`make layout` draws the regulated ring from `layout/ebb_vco.tcl` (Magic, batch) into
`build/layout/ebb_vco.gds`, and `make pex` extracts it (`signoff extract`, which also matches it
against its schematic) and joins each transistor's fingers into one device
(`scripts/merge_fingers.tcl`: the netlist `build/vco/ebb_vco.pex.spice` that every bench of both
configurations simulates); the benches' targets make both first. `make model` runs the model bench at tt (the block characterisation, the model's cold start with
the controller at N = 8 and 4, bandwidth and peaking by N); `make logic` the controller's bench
around the model (at the committed block parameters of tt, ss, ff and the VINT reset level's two
ends, generated by `scripts/logic_params.tcl` from named runs of the characterisation and checked
against the build's netlists), its directed cases and its reset test in Icarus; `make synth` the controller through Yosys; `make
plots` redraws the committed plots from fresh runs (or from run folders named on its command
line); `make times` runs the project's tests, then the sign-off with its simulators and tools
timed, and writes the run-time tables above (build/times/). In the two-core run of commit aa4f40c the loop bench took 7.7 minutes of wall time at
its longest corner (the transistor deck on one core, the characterisation beside it); `make run`
alone took 6.7 minutes (`signoff sim` of the loop bench at tt, build/me/loop-tt, the machine lightly
loaded; 504 s of processor time). `make test` ran `signoff/pll.toml` and `signoff/vco.toml` to
SIGNOFF PASS on that commit (every row of the specification measured and every binding row met; the
stretch rows printed, those unmet listed on `signoff/pending`; the planted slips caught) in 45.5
minutes on 2 cores and, on commit c8a6477 (the same sources), 17.3 minutes on 8 (section "Run
time"). `make
flow` takes about 3 to 5 minutes; `make sweep-n` about 27 minutes at tt on two cores (17 minutes for
tt, ss and ff on 8 cores, measured before the loop deck's run was shortened).

The project needs `signoff`, its sign-off tool: `make test` ends with `signoff run` on
`signoff/pll.toml` and on `signoff/vco.toml`, whose last lines are the verdicts. Only **SIGNOFF
PASS** is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`,
which CI prints after the run. Four planted slips (tests/faults/, each patch saying at its top
that it is a deliberate test bug) must be caught: the proportional DAC's largest leg drawn at bit
1's weight (row peaking_n8 of the model bench), the bias's start-up device left out (row
bias_startup of the bias bench), the band search's comparison turned round (the logic bench), and
the via from each bank switch's drain to its MIM left out of the layout (the drawn block's lvs
check, `signoff/vco.toml`).

## Layout of the project

| folder | holds |
|---|---|
| `xschem/` | the leaf cells, one xschem schematic a cell, with their topology and the reasons for their sizes |
| `layout/` | `ebb_vco.tcl`: the one drawn block, the regulated ring, in Magic Tcl (floorplan, area and reasons in its header) |
| `spice/` | the levels above, hand-written SPICE: `ebb_vco` (the regulated ring) and `ebb_pll_core` (every analog block) |
| `rtl/` | the controller `ebb_ctrl` (SystemVerilog): sequencer, band search, lock detector, registers, pump table, Gray count and synchronisers |
| `benches/` | ngspice decks `vco.sp` (the oscillator bench), `vcox.sp` (the drawn block's top frequency), `duty.sp` (CLK_OUT's duty cycle at 800 MHz), `pfdcp.sp` (the PFD and pump offset at the N = 8 and N = 4 lock points, 800 and 400 MHz, with `pfdcp_step.va`, the Verilog-A element that bounds its time step where the charge is made), `div.sp` (the divider's highest and lowest frequency), `bias.sp` (the bias's start-up, with its start-up device off after it) and `loop.sp` (the whole loop on transistors); the command benches `model.tcl` (benches model and loop), `supply.tcl` (the locked loop under a supply step) and `logic.tcl` with `logic/` (its reset test, directed cases, wiring deck and known misses) |
| `flow/` | the controller through the kit's stock OpenROAD flow: `config.mk`, the constraints `ebb_ctrl.sdc`, the hook after the clock tree, the per-corner timing of the final layout (`sta.tcl`) and the bench's script `run.tcl` |
| `model/` | the model proper: `ebb_osc.va`, `ebb_filt.va` (OpenVAF), `model.tcl` (fits the measured laws, writes and runs the deck with the XSPICE PFD and the Verilated controller through `ebb_ctrl_cosim.v`), `response.tcl` (closed-loop response, continuous and sampled) |
| `scripts/` | Tcl: the block characterisation (`char.tcl`), the logic bench's block parameters from named runs of it (`logic_params.tcl`), the skewed and the passive corners' records from signoff's runs (`skew.tcl`, `make skew`), the edge measurement and loop figures, the loop deck's run options (`loop_deck.tcl`), the supply step's figures, the N sweep (`sweep_n.tcl`), the model-against-transistors comparison, the netlist scan, the synthesis check, the extraction's finger merge (`merge_fingers.tcl`), the plots, the datasheet's tables, the run-time tables (`run_times.tcl`), the power by block (`power_table.tcl`, `make power`), the noise budget at every corner (`noise_corners.tcl`, `make noise-corners`); Python: the noise budget (`noise_budget.py`, with `noise_model.tcl`) and the layout's picture (`layout_png.py`, KLayout's module) |
| `tests/` | the project's own tests (`tclsh tests/run.tcl`), their inputs in `tests/cases/`, the planted slips in `tests/faults/` |
| `signoff/` | the sign-off configurations (`pll.toml`: every row, its limits file `signoff/$spec.limits.toml` with spec = pll, or skew and passives for `make skew`; `vco.toml`: the drawn block alone, kind analog), the locked limits' copies (`skew.limits.toml` and `passives.limits.toml`: the skewed and the passive corners', for `make skew`; `pump.limits.toml` is the second drawn block's, not drawn yet: on `signoff/pending`) and the pending list |
| `docs/` | the datasheet, the netlist conventions, the plots and the design notes (`docs/notes/`) |
