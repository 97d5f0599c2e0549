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
each corner, from the CI run of `signoff run signoff/pll.toml` on a clean clone (`.ci/run` of commit 6854b8c with an empty HOME); the
oscillator rows give the worse of -40 and 125 C. Source: **schematic** is the transistors (the
leaf cells' xschem netlists with the kit's junction areas and estimated wire loads); **model** is
model/ with its parameters measured by the same run at the same corner; nothing is drawn yet, so
nothing is from an extracted layout. The table is the output of `tclsh scripts/tables.tcl results
build/signoff/pll` on that run. Where a row has no figure, it is on `signoff/pending` with its
reason.

| row | figure | limit | tt | ss | ff | source |
| --- | --- | --- | --- | --- | --- | --- |
| range_low | vco.fmin_mhz | <= 400 MHz | 277.6 (125 C) | 205.9 (125 C) | 361.7 (125 C) | schematic, bench vco |
| range_high | vco.fmax_mhz | >= 800 MHz | 1304 (125 C) | 1046 (125 C) | 1560 (125 C) | schematic, bench vco |
| band_overlap | vco.overlap_min_pct | >= 10 % | 92.43 (125 C) | 89.43 (125 C) | 94.4 (125 C) | schematic, bench vco |
| duty_mismatch | duty.duty_pct | 40 to 60 % | not measured | not measured | not measured | not built yet: the ring and buffer duty bench (benches/duty.sp) under mismatch |
| duty_corners | duty.duty_pct | 40 to 60 % | not measured | not measured | not measured | not built yet: the ring and buffer duty bench (benches/duty.sp) |
| pfd_cp_offset | pfdcp.offset_ps | <= 200 ps | not measured | not measured | not measured | not built yet: the PFD and pump offset bench under mismatch |
| divider_fmax | div.fmax_mhz | >= 960 MHz | not measured | not measured | not measured | not built yet: the divider bench |
| bias_startup | bias.started | >= 1 | not measured | not measured | not measured | not built yet: the bias start-up bench |
| lock_tt | loop.locked | >= 1 (tt) | 1 |  |  | schematic, bench loop |
| lock_all | loop.locked | >= 1 | 1 | 1 | 1 | schematic, bench loop |
| static_phase_error | loop.static_phase_error_ps | <= 150 ps | 15.97 | 30.05 | 5.749 | schematic, bench loop |
| power | loop.power_mw | <= 12 mW (tt) | 8.81 |  |  | schematic, bench loop |
| model_phase_step | loop.phase_step_err_pct | <= 20 % | 12.25 | 7 | 10.46 | model against schematic, bench loop |
| model_n_step | loop.n_step_err_pct | <= 20 % | 7.14 | 5.99 | 4.3 | model against schematic, bench loop |
| supply_step (stretch) | supply.period_dev_ps | <= 25 ps | not measured | not measured | not measured | a stretch row (printed, gates nothing): its bench is not built yet |
| bw_n4 | model.bw_n4_mhz | 3 to 8 MHz | 5.693 | 5.316 | 6.901 | model, bench model |
| bw_n8 | model.bw_n8_mhz | 3 to 8 MHz | 5.611 | 4.817 | 5.826 | model, bench model |
| peaking_n4 | model.peaking_n4_db | <= 2 dB | 1.126 | 0.782 | 1.222 | model, bench model |
| peaking_n8 | model.peaking_n8_db | <= 2 dB | 0.826 | 0.73 | 1.427 | model, bench model |
| cold_lock | model.cold_lock_us | <= 20 us | 7.955 | 7.145 | 7.955 | model, bench model |
| jitter | noise.jitter_rms_ps | <= 10 ps (ss) |  | not measured |  | not built yet: the noise budget (bench noise: .noise and the impulse sensitivity function) |
| jitter_stretch (stretch) | noise.jitter_rms_ps | <= 8 ps (ss) |  | not measured |  | a stretch row (printed, gates nothing): its bench is not built yet |
| logic_bench | logic.failures | <= 0 (tt) | 0 |  |  | controller around the model, and Icarus; bench logic |
| logic_cases | logic.cases | >= 6 (tt) | 16 |  |  | controller around the model, and Icarus; bench logic |
| logic_unreachable | logic.unreachable_flagged | >= 1 (tt) | 1 |  |  | controller around the model, and Icarus; bench logic |
| logic_reset | logic.reset_unknown_outputs | <= 0 (tt) | 0 |  |  | controller around the model, and Icarus; bench logic |
| flow_setup_slow | flow.setup_slack_ss_ns | >= 0 ns (tt) | not measured |  |  | not built yet: the logic's stock OpenROAD flow script (the logic, rtl/, is built and synthesises in Yosys: scripts/synth_check.tcl) |
| flow_hold_slow | flow.hold_slack_ss_ns | >= 0 ns (tt) | not measured |  |  | not built yet: the logic's stock OpenROAD flow script |
| flow_setup_fast | flow.setup_slack_ff_ns | >= 0 ns (tt) | not measured |  |  | not built yet: the logic's stock OpenROAD flow script |
| flow_hold_fast | flow.hold_slack_ff_ns | >= 0 ns (tt) | not measured |  |  | not built yet: the logic's stock OpenROAD flow script |
| flow_derate | flow.derate_pct | >= 5 % (tt) | not measured |  |  | not built yet: the logic's stock OpenROAD flow script |
| flow_routed | flow.route_violations | <= 0 (tt) | not measured |  |  | not built yet: the logic's stock OpenROAD flow script |

The datasheet (`docs/datasheet.md`) has the figures by N and corner, the block figures that the
model takes, the oscillator at each temperature, the controller's sequence and registers, and the
runs. Plots (each names its run in its title; drawn by `scripts/plots.tcl`):

- `docs/plots/tuning_tt.png`: frequency against VINT in each band, tt 25 C (bench vco, schematic).
- `docs/plots/lock_tt.png`: VINT, VC and the REF-to-FB offset of each REF edge against time, the
  loop bench at tt (schematic): the 1 ns phase step at N = 7, then the N step to 8 at 0.6 us.
- `docs/plots/model_vs_loop_tt.png`: the same run, the model from the same preset against the
  transistors: the REF-to-FB offset and the output frequency by REF cycle on the same axes.

## Set-up and the commands

On a fresh machine of the project's kind (Debian, with ngspice, xschem, OpenVAF, Verilator,
Icarus, Yosys, the SKY130 kit under `PDK_ROOT` and the sign-off tool on PATH), each command does
its own set-up (`make setup` installs the Debian packages that are missing and checks the tools):

```
make run     # bench loop at the typical corner: the characterisation, the whole transistor loop and the model beside it
make test    # the project's own tests and the synthesis check, then `signoff run` on each configuration in signoff/ (what CI runs)
```

`make model` runs the model bench at tt (the block characterisation, the model's cold start with
the controller at N = 8 and 4, bandwidth and peaking by N); `make logic` the controller's bench
around the model and its Icarus reset test; `make synth` the controller through Yosys; `make
plots` redraws the committed plots from fresh runs. `make run` takes about 15 minutes on one core
(the transistor loop, with the characterisation beside it on a second). `make test` on 8 cores:
23 minutes in CI (`.ci/run` on a clean clone: `make test` 1368 s; an earlier run of the
same benches with the loop bench 0.4 us shorter took 1487 s), ending SIGNOFF OPEN with every row that
a bench of the configuration measures met (range, overlap, lock, static phase error, power, the
model's agreement with the transistors, bandwidth, peaking, cold lock, the logic bench), both
planted slips caught, and the rest on `signoff/pending`.

The project needs `signoff`, its sign-off tool: `make test` ends with `signoff run
signoff/pll.toml`, whose last line is the verdict. Only **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that everything that failed is on `signoff/pending`, which CI prints after the run.
Two planted slips (tests/faults/, each patch saying at its top that it is a deliberate test bug)
must be caught by the run: the proportional DAC's largest leg drawn at bit 1's weight (row
peaking_n8 of the model bench), and the band search's comparison turned round (the logic bench).

## Layout of the project

| folder | holds |
|---|---|
| `xschem/` | the leaf cells, one xschem schematic a cell, with their topology and the reasons for their sizes |
| `spice/` | the levels above, hand-written SPICE: `ebb_vco` (the regulated ring) and `ebb_pll_core` (every analog block) |
| `rtl/` | the controller `ebb_ctrl` (SystemVerilog): sequencer, band search, lock detector, registers, pump table, Gray count and synchronisers |
| `benches/` | ngspice decks `vco` (the oscillator bench) and `loop.sp` (the whole loop on transistors); the command benches `model.tcl` (benches model and loop) and `logic.tcl` with `logic/` (its reset test and wiring deck) |
| `model/` | the model proper: `ebb_osc.va`, `ebb_filt.va` (OpenVAF), `model.tcl` (fits the measured laws, writes and runs the deck with the XSPICE PFD and the Verilated controller through `ebb_ctrl_cosim.v`), `response.tcl` (closed-loop response, continuous and sampled) |
| `scripts/` | Tcl: the block characterisation (`char.tcl`), the edge measurement and loop figures, the model-against-transistors comparison, the netlist scan, the synthesis check, the plots, the datasheet's tables |
| `tests/` | the project's own tests (`tclsh tests/run.tcl`), their inputs in `tests/cases/`, the planted slips in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits' copies and the pending list |
| `docs/` | the datasheet, the netlist conventions, the plots and the design notes (`docs/notes/`) |
