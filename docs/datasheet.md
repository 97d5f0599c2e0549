# ebb-anchor datasheet

A 400 to 800 MHz core-clock PLL, hard IP on SKY130 at 1.8 V (5% either way), -40 to 125 C:
the adaptive-bandwidth regulated-supply ring PLL of "Adaptive Bandwidth DLLs and PLLs using
Regulated Supply CMOS Buffers" (sections Delay Element Design and PLL Design). Reference 100 MHz,
feedback divide N = 4 to 8, eight oscillator bands, a SystemVerilog controller that starts,
calibrates and watches the loop, and a behavioural model that predicts the transistors.

Every figure on this page names the run that made it and its source: **schematic** (the leaf
cells' xschem netlists with the kit's junction areas and the estimated wire loads of
docs/conventions.md), **model** (model/: the behavioural loop on block laws measured at the same
corner in the same run), or **extraction** (none yet: nothing is drawn). Corners: tt 1.8 V 25 C,
ss 1.71 V 125 C, ff 1.89 V -40 C; the oscillator rows also run each process at -40 and 125 C.
Unless a scratch deck is named, the runs are those of the CI run of `signoff run
signoff/pll.toml` on a clean clone (`.ci/run` on a clean clone of commit 6854b8c with an empty HOME: `make test` 1368 s,
23 minutes in all), which makes every bench at every corner afresh;
`signoff sim signoff/pll.toml BENCH --corner C` makes the same run of one bench.

## Ports as built

`ebb_pll_core VDD VSS REF PFD_EN VINT_RST N0 N1 N2 N3 B0 B1 B2 ICPI0..ICPI3 ICPP0..ICPP3 CLK_OUT FB VINT`,
and every leaf cell's ports, as on the blocks page. The bias inside the core is always enabled
(its EN is tied to VDD in spice/ebb_pll_core.spice): the core has no bias-enable port. Logic levels
on every control pin are 0 and VDD. Band code B2..B0 = 0 is the fastest band, 7 the slowest.

The controller `ebb_ctrl` (rtl/): `clk_ref` (REF), `rst_n` (asynchronous, active low), `fb`
(the divided clock, asynchronous to clk_ref), `reg_addr[3:0]`, `reg_wdata[7:0]`, `reg_we`,
`reg_rdata[7:0]`, and to the core `n[3:0]`, `band[2:0]`, `icpi[3:0]`, `icpp[3:0]`, `vint_rst`,
`pfd_en`; status `locked`, `lol`, `cal_fail`: the blocks page's ports, unchanged.

## Oscillator control range

**VINT from 0.9 V to VDD - 0.45 V at every corner** (0.9 to 1.35 V at tt, 0.9 to 1.26 V at ss,
0.9 to 1.44 V at ff). Over it the regulator's devices stay saturated (scratch sweeps of each
device's V_DS - V_DSAT at tt 25 C, ss -40 and 125 C, ff -40 and 125 C; tt at -40 and 125 C was not
swept; the least margins are the output device M_O, +0.04 V at ff 125 C at the top of the range,
and the tail, +0.07 V at the bottom), and the pumps' up and down currents stay within 10% of each
other (their outputs' compliance is 0.2 V to 1.45 V or more: scratch deck of ebb_cp's text). VC
sits 35 to 100 mV below VINT. The oscillator bench (benches/vco.sp) sweeps exactly this range.

## Oscillator (bench `vco`, schematic)

Frequency at CLK_OUT (the output buffer loaded by the divider and the clock tree's root buffer)
against VINT, in every band; each point is one period timed 9 ns after its VINT step, when VC has
settled (note "Oscillator bench: frequency read before VC had settled, the model 2% slow").
Runs: the CI run (the rows' temperatures -40 and 125 C) and `signoff sim signoff/pll.toml vco
--corner tt --at temp=25` (the tt 25 C row and the tuning plot).

| corner | fmin_mhz (band 7, 0.9 V) | fmax_mhz (band 0, top) | overlap_min_pct | Kv band 3 (MHz/V) | band, VINT for 800 MHz | R_OP (ohm) | ring + regulator (mW) |
|---|---|---|---|---|---|---|---|
| tt 25 C | 239.0 | 1514.3 | 93.7 | 1755 | 3, 1.161 V | 117.5 | 4.51 |
| tt -40 C | 204.6 | 1717.7 | 94.7 | 2151 | 3, 1.136 V | 107.9 | 4.23 |
| tt 125 C | 277.6 | 1304.1 | 92.4 | 1364 | 3, 1.202 V | 131.4 | 4.94 |
| ss -40 C | 136.2 | 1301.1 | 93.3 | 1890 | 3, 1.224 V | 111.3 | 4.25 |
| ss 125 C | 205.9 | 1045.9 | 89.4 | 1258 | 2, 1.245 V | 147.0 | 4.26 |
| ff -40 C | 291.9 | 2131.3 | 96.0 | 2346 | 3, 1.065 V | 104.5 | 4.29 |
| ff 125 C | 361.7 | 1559.7 | 94.4 | 1460 | 3, 1.114 V | 125.4 | 5.14 |

The range rows (fmin at most 400 MHz, fmax at least 800 MHz, overlap at least 10%) are met at
every point on the schematic. Margins: fmax at ss 125 C is 1046 MHz, so 800 MHz survives
layout only if the drawn ring keeps 0.77 of its schematic speed (an extracted ring keeps
0.45 to 0.8); fmin at ff 125 C is 361.7 (10% under its limit) MHz. The bands overlap by about 90% of their span:
the bank's unit is small against the ring's own load, so the bands are fine steps for the start-up
search. The tuning curves at tt 25 C are in `docs/plots/tuning_tt.png`.

## The controller (rtl/, SystemVerilog)

Synthesises in Yosys (`read_slang`, `make synth`: scripts/synth_check.tcl): 956 cells, 179 flops (sky130_fd_sc_hd is not mapped here: Yosys's generic cells), one harmless warning (ABC: "the network is combinational"), no latch;
every flop has the asynchronous reset rst_n. Lint: `verilator --lint-only -Wall` clean.

**Sequence** (ebb_seq; times in REF cycles at 100 MHz):
1. After reset: `vint_rst` = 1 (VINT held one threshold below VDD by ebb_lpf's reset follower:
   the characterisation measures 1.046 / 1.016 / 1.112 V at tt / ss / ff, inside
   the control range), `pfd_en` = 0, for T_RST = 128 cycles (1.28 us).
2. Band search (ebb_band_search), VINT still held, PFD off: a binary search over the three band
   bits, one window of W = 64 REF cycles after T_SET = 16 cycles of settling per step, keeping a
   bit while the FB count is at least the REF count; then the found band and its neighbour are
   compared and the one whose count is nearer W is kept: the band that puts the target nearest the
   reset VINT, so that the loop locks inside the control range with room at both ends. At most
   five windows: 405 cycles (4.05 us).
3. Calibration failure: band 0 counting fewer than W - MARGIN_HI (MARGIN_HI = 24, 3/8 of W: the
   target above the fastest band by more than the control range above the reset VINT can cover)
   or band 7 counting more than W + MARGIN_LO (48, 3/4: below the slowest) ends in `cal_fail` = 1,
   the band held at 0 or 7, VINT held at reset and the PFD off, STATUS showing CAL_FAIL and its
   side; only a restart command or reset leaves it. The margins' basis at each corner is in
   rtl/ebb_band_search.sv's header and the note "Logic: a cal_fail margin of 3/16 below the slowest
   band refuses 400 MHz at ff": at ss a target from about 173 to 209 MHz (below the specified
   range) is taken although band 7 cannot reach it.
4. Release: `vint_rst` falls, and one cycle later `pfd_en` rises.
5. Lock watch (ebb_lock_det): windows of WL = 32 REF cycles; a window is good when the FB count is
   within TOL = 1 of WL; `locked` after K = 8 good windows in a row (2.56 us) and falls on a bad
   one; a bad window while locked sets `lol` (sticky, cleared by a write of STATUS bit 1) and counts
   in LOL_COUNT. With AUTO_RESTART (default on) a loss of lock restarts from step 1.

**Clock crossings**: FB into clk_ref by a free-running 6-bit Gray-coded count in the fb domain and
a two-flop synchroniser, the difference of successive samples giving the FB edges of each REF
cycle (nothing crosses from clk_ref into fb); rst_n's release through a two-flop reset
synchroniser in each domain. The register interface is synchronous to clk_ref.

**Registers** (ebb_regs; a write takes place at the clk_ref edge where reg_we is high, reads are
registered):

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | N | rw | [3:0] divide ratio 4..8; any other value is refused (N kept, ERR_N set) | 0x08 |
| 0x1 | BAND_OVR | rw | [7] enable (the search is skipped), [2:0] band | 0x00 |
| 0x2 | PUMP_OVR | rw | [7:4] ICPI, [3:0] ICPP, used with CTRL bit 1 | 0x79 |
| 0x3 | CTRL | rw | [0] AUTO_RESTART, [1] PUMP_OVR_EN, [7] RESTART (write 1) | 0x01 |
| 0x4 | STATUS | r, w1c | [0] LOCKED [1] LOL [2] CAL_FAIL [3] CAL_HIGH [4] SEARCH_DONE [5] ERR_N [6] PFD_EN [7] VINT_RST | 0x80 |
| 0x5 | BAND | r | [2:0] band at the core, [6:4] band the last search chose | 0x44 |
| 0x6 | PUMP | r | [7:4] ICPI, [3:0] ICPP at the core | table |
| 0x7 | LOL_COUNT | r, w | [7:0] loss-of-lock events, saturating; a write clears | 0x00 |
| 0x8 | SEQ | r | [2:0] sequencer state | 0x00 |
| 0x9, 0xA | SCNT_LO, SCNT_HI | r | the last search window's FB count (12 bits) | 0x00 |

**Pump table** (ebb_pump_table): the words that reach the DAC for each N, chosen from the model's
figures at tt, ss and ff (a scan of both words at each N for the widest margin to 3 and 8 MHz, 2
dB and 150 ps at all three corners at once, then rows near the scan's best that change little
from one N to the next; the figures by N and corner are below):

| N | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|
| ICPI | 9 | 9 | 9 | 8 | 7 |
| ICPP | 8 | 8 | 9 | 9 | 9 |

**Logic bench** (bench `logic`, benches/logic.tcl, the controller Verilated into the model with
the typical corner's committed block parameters, and Icarus for the reset test): failures = 0, cases = 16 (wiring, start-up, band search at N = 8
and N = 4, a target above every band (REF 300 MHz, N = 8) and one below every band (REF 25 MHz,
N = 4), both ending in cal_fail with STATUS 0x9C and 0x94, loss of lock held and with automatic
restart after a +50% REF step, a +3% step tracked without loss of lock, registers with N = 3 and 9
refused, the pump table, both margins, the band and pump overrides, a restart command),
unreachable_flagged = 1, reset_unknown_outputs = 0; 323 s on one core in the CI run. A REF step of
a few % is tracked by the loop without a slipped cycle and is not a loss of lock (note "Logic: a
REF step of a few % is tracked, not a loss of lock").

## The model (model/)

The behavioural loop in ngspice: model/ebb_osc.va (each band's frequency against VC as measured,
F_b(VC); the phase phi = idt(F) and the divided phase idt(F / N), so that the time step stays at
the reference's scale), model/ebb_filt.va (the integral pump into C_INT, the proportional pump
into VC through R_OP and C_DEC, the follower VC_b(VINT), the DAC's law for both pump currents
against VINT and word, the zero-skew charge per cycle q0 delivered in the reset overlap), both by
OpenVAF; the tristate PFD in XSPICE (two d_dff and the reset delay, every delay stated); the
controller Verilated through d_cosim. Its equations are in model/model.tcl's deck header, with
the reference's names. The model is not the IP: its sources, integrators and gates are ideal.

Its parameters are measured at the corner, in the same run, by scripts/char.tcl (every leaf cell
on transistors): every band's F against VC and VINT (the oscillator bench's sweep), R_OP and the
C_DEC pole at the operating points of N = 4..8 and at four points of band 3 (a 50 uA step into
VC), C_INT, the reset level and its time constant, both pumps' up and down currents for every
word against VINT, and the PFD's reset pulse and zero-skew charges at five VINT points.

**R_OP as measured** is the small-signal resistance at VC with the ring running: the regulator's
output impedance 1/g_mOP in parallel with the ring's own incremental resistance (VC over the
ring's current change), so it is lower than the regulator alone. At a given VC it hardly depends
on the band (the ring's current follows VC; the band's load sets the frequency): the model takes
R_OP as a quadratic in VC over all nine points.

**Pump currents and the ring's current.** The DAC's replica is an nfet (gate VINT), while the
ring's speed is set by its lvt pfets; what the loop needs is that the pump current follows the
ring's current over the corners. At the operating points (bench model, characterisation figures
i_u_nN_ua, the DAC's unit current, and i_vco_nN_ma, ring and regulator), the DAC's unit current per mA of the ring's current is 1.13 uA at tt
at every N, 1.08 to 1.10 at ss and 1.15 to 1.20 at ff: the pump currents follow the ring's current
within about 6% over the corners and N. R_OP moves by 2.5 times over N and corner (92 to 231
ohm, table below) and the proportional current the other way (377 to 954 uA), so that I_P R_OP,
which with K_V / N sets the bandwidth, stays within 0.060 to 0.101 V.

Block figures (bench model, characterisation):

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| c_dec_pf | 11.422 | 11.46 | 11.077 |
| c_int_pf | 40.667 | 45.654 | 35.945 |
| vint_rst | 1.046 | 1.0158 | 1.1119 |
| tau_rst_ns | 2.8446 | 4.7853 | 1.8947 |
| pfd_t_rst_ps | 502.7 | 695.15 | 371.3 |
| pfd_up_skew_ps | 38.39 | 59 | 25.97 |
| pfd_dn_skew_ps | -29.68 | -31.62 | -33.29 |
| q0_i_fc | 0.48837 | 0.4356 | -0.48342 |
| q0_p_fc | 25.125 | 37.599 | -8.4334 |
| pump_ratio | 32.019 | 32.065 | 32.02 |
| dac_ratio | 1.0006 | 1.002 | 1.0006 |
| fol_gain | 0.92984 | 0.91725 | 0.91718 |
| rop_n4_ohm | 153.83 | 213.35 | 138.91 |
| tau_n4_ns | 1.7797 | 2.447 | 1.6004 |
| i_u_n4_ua | 1.8105 | 1.4673 | 1.6529 |
| i_vco_n4_ma | 1.599 | 1.3495 | 1.4334 |
| rop_n5_ohm | 145.63 | 212.97 | 118.23 |
| tau_n5_ns | 1.6643 | 2.4412 | 1.3348 |
| i_u_n5_ua | 1.9849 | 1.4851 | 2.1444 |
| i_vco_n5_ma | 1.7436 | 1.3654 | 1.8525 |
| rop_n6_ohm | 145.73 | 230.62 | 103.7 |
| tau_n6_ns | 1.667 | 2.6181 | 1.1502 |
| i_u_n6_ua | 1.9859 | 1.3364 | 2.7271 |
| i_vco_n6_ma | 1.7444 | 1.234 | 2.2977 |
| rop_n7_ohm | 153.02 | 199.61 | 93.059 |
| tau_n7_ns | 1.7586 | 2.2765 | 1.0013 |
| i_u_n7_ua | 1.8327 | 1.643 | 3.3227 |
| i_vco_n7_ma | 1.6173 | 1.5055 | 2.7673 |
| rop_n8_ohm | 151.66 | 178.67 | 93.193 |
| tau_n8_ns | 1.7248 | 2.0648 | 1.0169 |
| i_u_n8_ua | 1.8646 | 1.98 | 3.3191 |
| i_vco_n8_ma | 1.6436 | 1.7939 | 2.7647 |

## Loop by N and corner (bench model: model)

Each N at the band and VINT where the band search's rule puts it (N = 4 and 8: the model's own
cold start with the controller; N = 5, 6, 7: the characterisation's operating points, by the same
rule), with the pump table's words. Bandwidth and peaking are those of the **sampled** loop (the
PFD compares once a REF period: the impulse-invariant form of model/response.tcl), the figures
that the rows judge; the continuous-time approximation is beside them (the sampled loop has 10 to
14% more bandwidth at this design's pole ratio). zeta and f_n are equation 8's, the decoupling
pole left out. The static phase error estimate is the integral pump's zero-skew charge per cycle
at that VINT over I_I.

| N | corner | band | VINT | ICPI,ICPP | K_V (MHz/V) | I_I (uA) | I_P (uA) | R_OP (ohm) | zeta | f_n (MHz) | bandwidth, sampled (MHz) | peaking, sampled (dB) | bandwidth, continuous (MHz) | peaking, continuous (dB) | static phase error estimate (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 4 | tt | 7 | 1.0250 | 9, 8 | 1420.4 | 16.271 | 463.6 | 154.97 | 1.116 | 1.820 | 5.693 | 1.126 | 5.069 | 1.087 | 28.0 |
| 4 | ss | 4 | 1.0194 | 9, 8 | 1242.0 | 13.203 | 376.8 | 216.33 | 1.393 | 1.445 | 5.316 | 0.782 | 4.828 | 0.762 | 94.5 |
| 4 | ff | 7 | 0.9595 | 9, 8 | 1984.8 | 15.071 | 427.8 | 139.08 | 1.067 | 2.201 | 6.901 | 1.222 | 5.953 | 1.168 | 39.0 |
| 5 | tt | 5 | 1.0475 | 9, 8 | 1639.3 | 17.771 | 506.5 | 146.48 | 1.059 | 1.828 | 5.477 | 1.221 | 4.894 | 1.179 | 16.4 |
| 5 | ss | 2 | 1.0214 | 9, 8 | 1519.0 | 13.301 | 379.6 | 215.70 | 1.376 | 1.439 | 5.223 | 0.798 | 4.753 | 0.778 | 93.1 |
| 5 | ff | 7 | 1.0144 | 9, 8 | 1996.7 | 19.601 | 556.6 | 119.80 | 0.940 | 2.254 | 6.390 | 1.481 | 5.567 | 1.415 | 5.1 |
| 6 | tt | 3 | 1.0476 | 9, 9 | 1928.6 | 17.780 | 568.9 | 146.45 | 1.177 | 1.811 | 5.934 | 1.034 | 5.235 | 0.996 | 16.3 |
| 6 | ss | 0 | 0.9935 | 9, 9 | 1916.9 | 11.987 | 383.9 | 231.28 | 1.622 | 1.392 | 5.923 | 0.608 | 5.323 | 0.592 | 114.6 |
| 6 | ff | 7 | 1.0684 | 9, 9 | 2000.3 | 24.507 | 782.4 | 104.30 | 0.941 | 2.302 | 6.562 | 1.480 | 5.665 | 1.409 | 13.4 |
| 7 | tt | 1 | 1.0275 | 8, 9 | 2330.1 | 14.632 | 525.7 | 154.28 | 1.285 | 1.672 | 5.846 | 0.895 | 5.168 | 0.865 | 29.8 |
| 7 | ss | 0 | 1.0505 | 8, 9 | 1894.3 | 13.119 | 472.0 | 201.16 | 1.512 | 1.353 | 5.314 | 0.680 | 4.803 | 0.663 | 82.1 |
| 7 | ff | 7 | 1.1227 | 8, 9 | 1995.8 | 26.555 | 953.6 | 92.22 | 0.902 | 2.213 | 6.061 | 1.568 | 5.282 | 1.497 | 29.9 |
| 8 | tt | 0 | 1.0325 | 7, 9 | 2578.9 | 13.089 | 536.3 | 152.42 | 1.346 | 1.557 | 5.611 | 0.826 | 4.979 | 0.799 | 30.6 |
| 8 | ss | 0 | 1.1097 | 7, 9 | 1863.0 | 13.917 | 570.8 | 176.58 | 1.444 | 1.293 | 4.817 | 0.730 | 4.375 | 0.711 | 50.2 |
| 8 | ff | 5 | 1.1226 | 7, 9 | 2252.8 | 23.276 | 953.3 | 92.27 | 0.957 | 2.060 | 5.826 | 1.427 | 5.092 | 1.365 | 34.1 |

| corner | cold_lock_us |
| --- | --- |
| tt | 7.9551 |
| ss | 7.1451 |
| ff | 7.9551 |

The lock point in each band and corner: the search leaves every N within about 0.1 V of the reset
VINT (table above), so VINT has 0.1 to 0.3 V to each end of the control range (0.9 V and VDD -
0.45 V) for temperature to move the ring after lock: band 3's VINT for 800 MHz moves by 66 mV from
-40 to 125 C at tt (oscillator table above).

**Cold start** (row cold_lock, bench model: model with the controller): from reset with VINT =
VC = 0, through the VINT reset, the band search, release and pull-in to 800 MHz, to the time that
`locked` rises; the loop bench's lock criterion holds over the 50 REF cycles after it.

## Loop figures: definitions

The loop bench (benches/model.tcl loop: the transistor deck benches/loop.sp with
scripts/loop_figures.tcl) judges the last 50 REF cycles of its run:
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
- **period_pkpk_ps** and **ref_spur_dbc**: deterministic jitter of a noiseless run, never random
  jitter: the spread of CLK_OUT's periods over the window, and the time-interval error's
  component at the reference rate as a phase-modulation sideband, 20 log10(pi f_out A_s) for an
  error of amplitude A_s (the proportional pump's kick on VC at every REF edge).
- **phase_step_err_pct** and **n_step_err_pct** (scripts/compare.tcl): the model run from the
  same preset (band, VINT, words, REF and enable times, the first FB edge after the enable), REF
  edges paired in time; the largest difference of the model's and the transistors' offset over the
  transistors' largest offset, from the enable to the N step; and the largest difference of the
  output frequency by REF cycle (the oscillator's phase advance over the cycle) over the
  transistors' largest change from the cycle before the N step, after it.

The run: open-loop passes (PFD_EN low) find the VINT preset for 700 MHz at N = 7 in the preset band
(3, or 2 or 4 where band 3 would put 800 MHz or 700 MHz outside the control range); the main
transient starts there with the pump table's N = 8 words (7, 9), REF 1 ns ahead of the feedback,
enables the PFD 2 ns before that REF edge, steps N from 7 to 8 at 0.6 us by 100 ps data edges on
N0..N3, and ends at 2.2 us. Trap, at most 25 ps a step, KLU.

## Loop results (bench `loop`: schematic, and the model beside it)

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| locked | 1 | 1 | 1 |
| static_phase_error_ps | 15.968 | 30.050 | 5.749 |
| offset_mean_ps | 15.968 | 30.050 | 5.749 |
| offset_spread_ps | 0.301 | 13.058 | 4.234 |
| fout_mhz | 800.003475 | 800.025366 | 799.999716 |
| power_mw | 8.8104 | 8.2310 | 8.5279 |
| period_pkpk_ps | 4.239 | 4.579 | 5.753 |
| ref_spur_dbc | -50.41 | -44.55 | -53.66 |
| phase_step_err_pct | 12.25 | 7.00 | 10.46 |
| n_step_err_pct | 7.14 | 5.99 | 4.30 |

Preset band 3 at tt and ff and 2 at ss (the deck's passes), VINT for 700 MHz at N = 7: 1.104 V
at tt; words 7 and 9 at every corner. The lock is real: `docs/plots/lock_tt.png` (the tt run of
this CI run) shows the 1 ns phase error at N = 7 pulled in within about 0.1 us with a small
undershoot, VINT moving by a few mV, then the N step at 0.6 us: the offset peaks at 4.3 ns, VINT
rises from 1.104 to 1.161 V without slipping a cycle and settles by about 1.3 us. VC carries the
proportional pump's pulses on top of VINT less the regulator's offset of about 55 mV. At ss the
loop is the most damped (zeta 1.44 at N = 8 in the model) and its slow tail sets the run's length
(note "Loop bench: at ss the N step's tail still moved in the window with the pump table's
words").

The static phase error (15.97 / 30.05 / 5.75 ps, FB late) is the pump's zero-skew charge per cycle
over I_I at the preset's VINT; with ebb_cp's compensation capacitor MCN that charge crosses zero
near 1.06 V at tt (note "ebb_cp: the zero-charge point sat above the loop's operating region").
Power at tt, 8.81 mW, is mostly the ring and regulator (4.5 mW on the oscillator bench at the same
point) and the proportional pump's static mirror current (about 2 I_P, 1.1 mA at the N = 8 words);
the rest is the divider, the output buffer, the bias and the DAC.

**Deterministic jitter** (noiseless runs; never random jitter, which is the noise budget's, not
built yet): CLK_OUT's periods over the last 50 REF cycles spread by 4.24 / 4.58 / 5.75 ps
(tt / ss / ff), and the time-interval error's component at the reference rate is -50.4 / -44.6 /
-53.7 dBc: the proportional pump's kick on VC at every REF edge.

**The model against the transistors** (rows model_phase_step and model_n_step): the model from
the same preset follows the transistors within 12.3 / 7.0 / 10.5% on the phase step and 7.1 / 6.0
/ 4.3% on the N step's frequency response (`docs/plots/model_vs_loop_tt.png`, the tt run). Its
N-step offset peaks 11% higher than the transistors' at tt (4.74 against 4.28 ns), and its
frequency overshoots to 815.5 MHz against 814.3.

Run times in the CI run (8 cores, every bench side by side): the loop bench 13 to 15 minutes a
corner (the transistor deck on one core, the characterisation beside it on up to two), the model
bench 8 to 9, the logic bench 6, the oscillator bench about 3 a point; the two planted slips
(faults) 7 minutes more.

## What is not built yet

Everything that `signoff/pending` lists: the noise budget, the drawn block, the flow, the block
benches `pfdcp`, `duty`, `div`, `bias` and `supply`, and the second circuit fault and the layout
fault. The controller's flow will need the fb domain's own clock in its constraints (FB reaches
about 300 MHz at ff during the search) and a bound on the Gray bus's skew.
