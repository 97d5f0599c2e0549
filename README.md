# ebb-anchor

ebb-anchor is a 400 to 800 MHz core-clock PLL for a many-core processor, built as hard IP on
SKY130 at 1.8 V (5% either way, -40 to 125 C) from a 100 MHz reference. It is the
adaptive-bandwidth regulated-supply ring PLL of "Adaptive Bandwidth DLLs and PLLs using Regulated
Supply CMOS Buffers" (section PLL Design): a single-pole two-stage current-mirror regulator sets
the virtual supply VC of a three-inverter ring; the regulator's output impedance, fed by a
proportional charge pump, is the loop's stabilising resistor; an integral pump charges a MIM
capacitor to VINT; and a current-mirror DAC driven from VINT biases both pumps, so that the
bandwidth tracks the oscillator and the damping stays constant. Around it: a tristate PFD of kit
flip-flops with a delay in its reset, a TSPC divider by 4 to 8, a three-bit MIM load bank on each
ring node (eight bands), a two-stage current-mirror output buffer and a bias with start-up.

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
each corner where one was measured. Source: **schematic** is the transistors (the leaf cells' xschem
netlists with the kit's junction areas and estimated wire loads); **model** is model/; nothing is
drawn yet, so nothing is from an extracted layout. Runs: `signoff sim signoff/pll.toml BENCH
--corner C` (the oscillator rows at -40 and 125 C at each corner; the worst of the two is given),
and the CI run of `signoff run signoff/pll.toml`, which makes the same runs afresh. Where a figure
is not met, or not measured yet, the row is on `signoff/pending` with its reason.

| row | figure | limit | tt | ss | ff | source, run |
|---|---|---|---|---|---|---|
| range_low | vco.fmin_mhz | <= 400 MHz | 280.7 (125 C) | 209.3 (125 C) | 363.5 (125 C) | schematic, bench vco |
| range_high | vco.fmax_mhz | >= 800 MHz | 1294.2 (125 C) | 1033.2 (125 C) | 1553.6 (125 C) | schematic, bench vco |
| band_overlap | vco.overlap_min_pct | >= 10 % | 92.2 | 88.8 | 94.2 | schematic, bench vco |
| duty_mismatch | duty.duty_pct, 20 samples | 40 to 60 % | not measured yet | | | bench duty not built |
| duty_corners | duty.duty_pct | 40 to 60 % | not measured yet | not measured yet | not measured yet | bench duty not built |
| pfd_cp_offset | pfdcp.offset_ps, 20 samples | <= 200 ps | not measured yet | | | bench pfdcp not built |
| divider_fmax | div.fmax_mhz | >= 960 MHz | not measured yet | not measured yet | not measured yet | bench div not built |
| bias_startup | bias.started | >= 1 | not measured yet | not measured yet | not measured yet | bench bias not built |
| lock_tt | loop.locked | >= 1 (tt) | 1 | | | schematic, bench loop |
| lock_all | loop.locked | >= 1 | 1 | 1 | 1 | schematic, bench loop |
| static_phase_error | loop.static_phase_error_ps | <= 150 ps | 56.4 | 40.2 | 83.0 | schematic, bench loop |
| power | loop.power_mw | <= 12 mW (tt) | 9.04 | | | schematic, bench loop |
| model_phase_step | loop.phase_step_err_pct | <= 20 % | not measured yet | not measured yet | not measured yet | the model proper is not built |
| model_n_step | loop.n_step_err_pct | <= 20 % | not measured yet | not measured yet | not measured yet | the model proper is not built |
| supply_step (stretch) | supply.period_dev_ps | <= 25 ps | not measured yet | not measured yet | not measured yet | bench supply not built |
| bw_n4 | model.bw_n4_mhz | 3 to 8 MHz | 6.10 (first model) | not measured yet | not measured yet | model: model/loop_linear.tcl (`make model`); the model bench is not built |
| bw_n8 | model.bw_n8_mhz | 3 to 8 MHz | 5.29 (first model) | not measured yet | not measured yet | as bw_n4 |
| peaking_n4 | model.peaking_n4_db | <= 2 dB | 1.01 (first model) | not measured yet | not measured yet | as bw_n4 |
| peaking_n8 | model.peaking_n8_db | <= 2 dB | 1.12 (first model) | not measured yet | not measured yet | as bw_n4 |
| cold_lock | model.cold_lock_us | <= 20 us | not measured yet | not measured yet | not measured yet | the model bench with the logic is not built |
| jitter | noise.jitter_rms_ps | <= 10 ps (ss) | | not measured yet | | the noise budget is not built |
| jitter_stretch (stretch) | noise.jitter_rms_ps | <= 8 ps (ss) | | not measured yet | | the noise budget is not built |
| logic_bench | logic.failures | <= 0 | not measured yet | | | the logic is not built |
| logic_cases | logic.cases | >= 6 | not measured yet | | | the logic is not built |
| logic_unreachable | logic.unreachable_flagged | >= 1 | not measured yet | | | the logic is not built |
| logic_reset | logic.reset_unknown_outputs | <= 0 | not measured yet | | | the logic is not built |
| flow_setup_slow | flow.setup_slack_ss_ns | >= 0 ns | not measured yet | | | the flow is not built |
| flow_hold_slow | flow.hold_slack_ss_ns | >= 0 ns | not measured yet | | | the flow is not built |
| flow_setup_fast | flow.setup_slack_ff_ns | >= 0 ns | not measured yet | | | the flow is not built |
| flow_hold_fast | flow.hold_slack_ff_ns | >= 0 ns | not measured yet | | | the flow is not built |
| flow_derate | flow.derate_pct | >= 5 % | not measured yet | | | the flow is not built |
| flow_routed | flow.route_violations | <= 0 | not measured yet | | | the flow is not built |

The oscillator at each temperature, the loop's design figures and its run are in
`docs/datasheet.md`. The first model's figures are the linear loop's, from block figures measured
at tt; the behavioural loop (`model/loop_behav.sp`) locks from the same preset as the transistor
loop bench. Plots (each names its run in its title; drawn by `scripts/plots.tcl`):

- `docs/plots/tuning_tt.png`: frequency against VINT in each band, tt 25 C (bench vco, schematic).
- `docs/plots/lock_tt.png`: VINT, VC and the REF-to-FB offset of each REF edge against time, the
  loop bench at tt (schematic): the 1 ns phase step at N = 7, then the N step to 8 at 0.6 us.

## Set-up and the two commands

On a fresh machine of the project's kind (Debian, with ngspice, xschem, the SKY130 kit under
`PDK_ROOT` and the sign-off tool on PATH), each command does its own set-up (`make setup`
installs the Debian packages that are missing):

```
make run     # the transistor loop at the typical corner: builds the netlists, runs the loop bench, prints its figures
make test    # the project's own tests, then `signoff run` on each configuration in signoff/ (what CI runs)
```

`make run` takes about 21 minutes (one transient of the whole loop, on one core); `make test`
runs the oscillator bench at six points and the loop bench at three corners side by side: 21
to 31 minutes on 8 cores in CI (two runs of `.ci/run` on clean clones: `make test` 1845 s, then
1260 s with the same figures), each ending SIGNOFF OPEN
with every row that a bench of the configuration measures (range, overlap, lock, static phase
error, power) met, and the rest on `signoff/pending`.

`make model` runs the first form of the model (the behavioural loop and the linear loop's
bandwidth and peaking); `make plots` redraws the committed plots from fresh runs.

The project needs `signoff`, its sign-off tool: `make test` ends with `signoff run
signoff/pll.toml`, whose last line is the verdict. Only **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that everything that failed is on `signoff/pending`, which CI prints after the run.

## Layout of the project

| folder | holds |
|---|---|
| `xschem/` | the leaf cells, one xschem schematic a cell, with their topology and the reasons for their sizes |
| `spice/` | the levels above, hand-written SPICE: `ebb_vco` (the regulated ring) and `ebb_pll_core` (every analog block) |
| `benches/` | ngspice decks: `vco` (the oscillator bench) and `loop` (the whole loop on transistors) |
| `model/` | the first form of the model: the linear loop (`loop_linear.tcl`) and the behavioural loop (`loop_behav.sp`) |
| `scripts/` | Tcl: the loop bench's edge measurement, the netlist scan, the plots |
| `tests/` | the project's own tests (`tclsh tests/run.tcl`) and their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits' copy and the pending list |
| `docs/` | the datasheet, the netlist conventions, the plots and the design notes (`docs/notes/`) |
