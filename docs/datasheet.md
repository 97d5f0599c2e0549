# ebb-anchor datasheet

A 400 to 800 MHz core-clock PLL, hard IP on SKY130 at 1.8 V (5% either way), -40 to 125 C:
the adaptive-bandwidth regulated-supply ring PLL of "Adaptive Bandwidth DLLs and PLLs using
Regulated Supply CMOS Buffers" (sections Delay Element Design and PLL Design). Reference 100 MHz,
feedback divide N = 4 to 8, eight oscillator bands, a SystemVerilog controller that starts,
calibrates and watches the loop, and a behavioural model that predicts the transistors.

Every figure on this page names the run that made it and its source: **extraction** (the drawn
regulated ring ebb_vco as extracted from its layout: `make pex`, capacitance only, each
transistor's fingers joined into one device, with every other block as its schematic),
**schematic** (the leaf cells' xschem netlists with the kit's junction areas and the estimated
wire loads of docs/conventions.md), or **model** (model/: the behavioural loop on block laws
measured at the same corner in the same run, on the same netlists). Every bench that holds the
regulated ring (oscillator, duty, drawn-block, model and loop benches) simulates its extraction.
Corners: tt 1.8 V 25 C, ss 1.71 V 125 C, ff 1.89 V -40 C; the oscillator rows also run each
process at -40 and 125 C. Unless a scratch deck is named, the runs are those of the sources of
commit 083b5a8 (the commit that drew ebb_vco), made in its working tree: the whole `signoff run
signoff/pll.toml` (every bench at every corner afresh, and the planted slips; its loop bench was
stopped part way and run again alone), `signoff sim signoff/pll.toml loop --corner C` at each
corner (the loop bench), and `signoff run signoff/vco.toml` (the drawn block). The CI run of the
same commit, `.ci/run` on a clean clone of commit 083b5a8 with an empty HOME (`make test` 1796 s), gave every figure of the README's
results table and of this page's tables by N and corner, block figures and loop results equal to
those runs'; `signoff sim signoff/pll.toml BENCH --corner C`
makes the same run of one bench.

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

## Oscillator (bench `vco`, extraction)

Frequency at CLK_OUT (the output buffer loaded by the divider and the clock tree's root buffer)
against VINT, in every band, the regulated ring as extracted; each point is one period timed 9 ns
after its VINT step, when VC has settled (note "Oscillator bench: frequency read before VC had
settled, the model 2% slow"). Runs: the whole run (the rows' temperatures -40 and 125 C) and
`signoff sim signoff/pll.toml vco --corner tt --at temp=25` (the tt 25 C row and the
tuning plot).

| corner | fmin_mhz (band 7, 0.9 V) | fmax_mhz (band 0, top) | overlap_min_pct | Kv band 3 (MHz/V) | band, VINT for 800 MHz | R_OP (ohm) | ring + regulator (mW) |
|---|---|---|---|---|---|---|---|
| tt 25 C | 212.7 | 1272.9 | 95.2 | 1576 | 3, 1.227 V | 104.2 | 5.48 |
| tt -40 C | 180.4 | 1431.8 | 96.2 | 1923 | 3, 1.192 V | 94.9 | 5.18 |
| tt 125 C | 249.4 | 1112.0 | 93.7 | 1234 | 3, 1.281 V | 118.5 | 5.91 |
| ss -40 C | 120.3 | 1058.0 | 95.3 | 1678 | 2, 1.245 V | 104.4 | 4.65 |
| ss 125 C | 179.4 | 876.9 | 91.7 | 1132 | 0, 1.204 V | 150.3 | 4.00 |
| ff -40 C | 256.0 | 1813.7 | 96.9 | 2121 | 3, 1.116 V | 91.7 | 5.25 |
| ff 125 C | 324.4 | 1350.5 | 95.1 | 1316 | 3, 1.184 V | 112.5 | 6.13 |

The range rows (fmin at most 400 MHz, fmax at least 800 MHz, overlap at least 10%) are met at
every point on the extraction. Margins: fmax at ss 125 C is 876.9 MHz (9.6% over its limit;
1045.9 MHz on the schematic before the layout, with the estimated wire loads, in the CI run of
commit f8be4fc), and there 800 MHz
lies only in band 0, at VINT = 1.204 V, 56 mV under the top of the control range; fmin at ff
125 C is 324.4 MHz (19% under its limit). The extraction runs the ring at 0.76 to 0.83 of its
schematic (table of the drawn block below), so it needs a higher VC for 800 MHz: the ring and
regulator draw 4.0 to 6.1 mW there against 4.2 to 5.1 mW on the schematic (the same CI run of
f8be4fc). The bands overlap by
about 90% of their span: the bank's unit is small against the ring's own load, so the bands are
fine steps for the start-up search. The tuning curves at tt 25 C are in `docs/plots/tuning_tt.png`.

## The drawn block: ebb_vco (layout/ebb_vco.tcl, extraction)

The regulated ring (the ring, its three load banks, the regulator and the decoupling) is the one
drawn block: one Magic Tcl script places the kit's own device generators as the schematics size
them and paints the wires (`make layout`). **Area 134.2 um x 91.3 um = 12,252 um2** (signoff's
figure ebb_vco.area_um2). Floorplan: the regulator (72.0 x 32.2 um, common-centroid pair and
mirror loads, in a p+ guard ring on VSS with its pfets' n-well ring on VDD) at the lower left, the
decoupling (60.2 x 50.9 um) at its right, and the ring standing on the decoupling in three equal
columns (one a stage, 11.7 um pitch: pfet row in one n-well on VC, the three ring-node tracks,
nfet row, bank switches, the stage's MIM bank), in its own p+ guard ring; VC a met3 + met4 strap
from the regulator's output pad across the decoupling's VC edge to the ring's pfet sources and
n-well; the ring nodes three met3 tracks of one length and width leaving at the right edge (P1
and P2 to the output buffer at the level above); a matched dummy of the buffer's input gates on
P3; VSS the only net that taps the substrate. The picture is `docs/plots/layout_ebb_vco.png`.
The upper left of the bounding box, above the regulator, is empty.

The decoupling's gates are 2 um long (10 devices of 9 fingers of 10 um): its series resistance,
R_sq L / (12 W) a finger, is about 2 ohm, small against R_OP (80 to 230 ohm); the earlier 10 um
gates gave about 40 ohm (note "ebb_decap: long MOS-capacitor gates hide a series resistance").

**Sign-off of the block alone** (`signoff run signoff/vco.toml`, kind analog): zero markers
in the kit's KLayout deck and in Magic's full rules, LVS matched (40 devices and 10 ports), and
the drawn-block row met at every corner and both ends of temperature. Bench vcox: band 0, VINT at
the top of the control range (VDD - 0.45 V), P1 and P2 loaded by the output buffer (which drives
the divider and the clock tree's root buffer), frequency at CLK_OUT. Extraction against the
schematic (`signoff sim signoff/vco.toml vcox --corner C --schematic`, the same bench):

| corner | temp | schematic (MHz) | extraction (MHz) | extraction / schematic |
| --- | --- | --- | --- | --- |
| tt | -40 C | 1819.7 | 1434.6 | 0.788 |
| tt | 125 C | 1367.2 | 1112.8 | 0.814 |
| ss | -40 C | 1387.1 | 1060.1 | 0.764 |
| ss | 125 C | 1101.3 | 877.8 | 0.797 |
| ff | -40 C | 2247.3 | 1815.8 | 0.808 |
| ff | 125 C | 1629.4 | 1351.2 | 0.829 |

The row drawn_range_high (at least 800 MHz) holds with 9.7% to spare at ss 125 C. The extraction's
wiring on the ring nodes (signoff extract's netlist, its capacitors summed by net: a scratch
count) is 30.0 / 30.3 / 30.9 fF on P1 / P2 / P3 (within 3% of each other), 567 fF on VC, 24 fF on
VINT and 9 to 14 fF on the band bits. Where the speed goes (scratch runs of vcox at tt 125 C on
the extraction with one group of its capacitors taken out at a time): the node-to-ground wiring
about 9.5%, the banks' bottom plates to the substrate (the band-0 residue) about 6.3%, and the
coupling between ring nodes about 6.1%, most of it the generator's gate-to-contact fringe inside
each stage; with every wiring capacitor taken out the extraction runs 1397 MHz against the
schematic's 1365. Magic also gives each MIM unit about 1.25 fF of plate-to-plate capacitance
beside the kit's model, which makes each band step about 7% larger than on the schematic.

The benches simulate Magic's extraction with each transistor's fingers joined (`make pex`:
scripts/merge_fingers.tcl; the 393 fingers come out as one device each and made the loop bench
several times slower: note "ebb_vco: the extraction's one device a finger made the benches
several times slower"). On vcox the joined netlist and Magic's own agree within 0.03% at tt and
within 0.4 to 0.8% at ff and ss, where the kit's corner shift of VT has a 1/w term that reads a
finger's width when the fingers stand apart and the device's when they are joined, as in the
schematics.

**Planted slip** (tests/faults/layout_switch_drain_open.patch, entry `layout_switch_drain_open` of
signoff/vco.toml): the via from each bank switch's drain to its MIM's bottom plate left out. The
layout still builds and passes DRC; the lvs check fails (the nine bottom plates float).

## Output duty cycle (bench `duty`, extraction)

CLK_OUT's duty cycle at 800 MHz (benches/duty.sp): the regulated ring as extracted and its output
buffer, CLK_OUT loaded by the divider and the clock tree's root buffer; the deck finds the band
(the first of 3, 2, 4, 1, 5, 0, 6, 7 that holds 800 MHz, as the oscillator and loop benches choose
it) and VINT (secant steps, within 0.5% of 800 MHz) itself, then reads the high time over 8 whole
periods at VDD/2. The whole run:

| corner | duty_pct | f (MHz) | band, VINT |
| --- | --- | --- | --- |
| tt | 49.90 | 799.9 | 3, 1.226 V |
| ss | 49.75 | 800.3 | 0, 1.204 V |
| ff | 50.37 | 800.1 | 3, 1.116 V |

Under mismatch (20 fixed-seed samples at tt, row duty_mismatch): 47.21 to 52.08%, mean 49.93%,
sigma 1.11%. Both rows (40 to 60%) are met with about 8 points to spare. The spread comes from the
buffer's input stage, not the ring (scratch runs on the schematic at tt: the ring nodes' own duty
cycles varied by sigma 0.16 to 0.18% over the samples, the buffer's first internal node by 1.0%).
Each ring node spends 54 to 55% of the period above VC/2 (its rise, about 150 ps, is faster than
its fall, about 260 ps); the fraction of time P1 is above P2 is 51 to 52%, and the buffer's second
stage brings CLK_OUT to about 50%.

**The balance of the ring's nodes.** The buffer loads P1 and P2 with its input pair and not P3: a
matched dummy of those gates sits on P3 (MDN, MDP in ebb_ring, drawn beside stage 3). Scratch
runs on the schematic with the dummy's gates taken off P3 (the same mismatch draws): the dummy
lowers the duty cycle by 0.09 to 0.15 points in every sample, and at ss it narrows the spread of
the three stage delays (rise plus fall) from 6.4 ps to 2.4 ps (415.9 / 420.2 / 413.8 ps without it,
415.3 / 417.7 / 416.8 ps with it). The drawn ring's three node tracks carry 30.0 / 30.3 / 30.9 fF.
Outside the rows' corners (schematic, scratch): 49.3% at tt -40 C, 51.1% at tt 125 C, 47.8% at
ss -40 C (the buffer's rising output edge 44 ps late there), 50.8% at ff 125 C.

## PFD and pump offset (bench `pfdcp`, extraction)

The REF-to-FB skew at which the integral pump's net charge per REF cycle is zero, untrimmed, at
the 800 MHz lock point (benches/pfdcp.sp). Circuit: ebb_pfd, ebb_pump_dac, the integral pump into
VINT and the proportional pump (32 unit cells) into VC, with the core's instance lines and wire
loads (a test compares them line by line with spice/ebb_pll_core.spice); ebb_lpf with its reset
off; the regulated ring as extracted (its regulator drives VC, the ring loads it); the output
buffer with its bias; the divider at N = 8, CLK_OUT loaded by the clock tree's root buffer. REF
and FB from 50 ohm sources with 80 ps edges at 100 MHz, FB delayed by the skew; the pump words of
N = 8 (ICPI = 7, ICPP = 9) and every other pin as data through 1 kohm; VINT held by a bench
source. The deck finds the band and VINT for 800 MHz within 0.2% (as the duty bench does), then
integrates the held source's current over two whole REF cycles (which must agree within 0.05 fC)
at zero skew and at secant steps on the skew until a step is under 0.5 ps. offset_ps =
|skew_zero_ps|; skew_zero_ps is positive when FB lags REF (the loop bench's sign). Source: the leaf
cells' schematics with the estimated wire loads, and the extraction of ebb_vco. Runs (working
tree): `signoff sim` of the bench at tt, ss and ff without mismatch (build/pfdcp/run-corners), and
`--samples 20` at tt (build/pfdcp/run-mc, 28.5 minutes on two cores).

| corner | offset_ps | skew_zero_ps | charge at zero skew (fC) | charge slope (uA) | band, VINT |
| --- | --- | --- | --- | --- | --- |
| tt | 29.71 | +29.71 | -0.918 | 30.18 | 3, 1.2265 V |
| ss | 10.79 | +10.79 | -0.239 | 22.12 | 0, 1.2034 V |
| ff | 14.13 | +14.13 | -0.437 | 30.82 | 3, 1.1159 V |

Under mismatch (row pfd_cp_offset, 20 fixed-seed samples at tt): offset_ps 0.70 to 58.35 ps, mean
25.68, sigma 16.86; FB lags in every sample; the charge at zero skew -1.86 to -0.02 fC (mean -0.80,
sigma 0.53); slope 28.0 to 33.1 uA; band 3, VINT 1.221 to 1.231 V. Met with 142 ps to spare. The
loop bench's static phase error (31.1 / 13.8 / 16.4 ps at tt / ss / ff) lies 1.4 to 3.0 ps above
these figures (the loop bench reads the mean offset of the locked loop's edges, this bench the
zero of the charge with VINT held; the difference was not analysed further).

## Divider (bench `div`, schematic)

benches/div.sp: the TSPC divider ebb_div clocked by the output buffer ebb_outbuf's real edge (the
buffer biased by an ebb_bias as in the core; its inputs INP and INN, the ring's nodes P1 and P2,
from bench pulse sources through 50 ohm with the ring's swing, 0 to 1.1 V, and its shape: rise
0.12 T, fall 0.21 T, INN 2/3 T after INP), CLK_OUT loaded by the divider, 6 fF of route and the
clock tree's root buffer (sky130_fd_sc_hd__clkbuf_16 driving 200 fF), FB by the PFD's FB input.
A trial at frequency f runs N = 4 to 8, one transient each, and passes when each of 8 output
periods holds N input periods within 0.25; the search steps up from 1000 MHz by 250 MHz to the top
of the search, 2000 MHz, then bisects to 10 MHz. Source: schematic (ebb_div, ebb_outbuf,
ebb_bias). Runs: `signoff sim` of the bench at each corner on one core (working tree, folders
build/divbias/div-tt, div-ss, div-ff).

| corner | fmax_mhz | lowest failing | trials | run time |
| --- | --- | --- | --- | --- |
| tt 25 C | 2000 (the top of the search: a bound) | none | 5 | 8.9 min |
| ss 125 C | 1625 | 1633 MHz (N = 6: an FB edge stops) | 9 | 10.5 min |
| ff -40 C | 2000 (a bound) | none | 5 | 9.9 min |

Row divider_fmax (at least 960 MHz, 20% above the top of the range) is met at every corner, 69%
over its limit at ss 125 C. The other end of temperature (ss -40 C, ff 125 C) was not run.

## Bias start-up (bench `bias`, schematic)

benches/bias.sp: ebb_bias as the core has it (EN tied to its VDD, NB into the output buffer's bias
input and the core's 5 fF of route), and a second copy whose EN rises through 1 kohm at 1.5 us,
half a microsecond after its supply has settled; the supplies ramp from 0 V to VDD in 1 us (a slow
ramp, the harder case for a start-up); transient with uic and no initial condition, every node at
0 V at t = 0, no operating point solved. The reading: a kit nfet W = 2, L = 1 mirrored on NB (the
unit whose current NB sets), its drain at half the supply; **started = 1** when it stays within
25% of the cell's design current, 20 uA, from 1 us after the supply has settled to the end of the
3 us run (judged against the design value, so that a circuit that stays off reads 0). Source:
schematic. Runs: `signoff sim` of the bench at each corner (working tree, build/divbias/bias-tt,
bias-ss, bias-ff; the other temperature ends with `--at temp=-40,125`).

| corner | started | time to start (us, from the ramp's start) | NB reading (uA) | PB reading (uA) | EN after the supply: started, ns after EN |
| --- | --- | --- | --- | --- | --- |
| tt 25 C | 1 | 0.816 | 20.55 | 19.26 | 1, 31.9 |
| ss 125 C | 1 | 0.849 | 18.54 | 17.42 | 1, 68.8 |
| ff -40 C | 1 | 0.780 | 23.11 | 21.72 | 1, 8.4 |

At the other temperature ends it starts too: tt -40 C 0.833 us (20.65 uA), tt 125 C 0.787 us
(20.44 uA), ss -40 C 0.892 us (18.72 uA), ff 125 C 0.732 us (22.84 uA); with a 10 ns ramp
(`--at trise=1e-8`, tt) at 0.043 us. The current follows the kit resistor's corner (-10% at ss,
+12% at ff; note "ebb_bias: a plain beta multiplier misses +-30% over the corners").

**Planted slip** bias_startup_left_out (tests/faults/, a deliberate test bug applied to a copy):
the start-up device MNs2 left out of ebb_bias. The bias then stays in its zero-current state
(NB reading under 0.001 uA) and the bench reads started = 0 at tt, ss and ff, at -40 and 125 C
and with the 10 ns ramp (runs in a patched copy of the tree, `make netlists` there).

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

## The controller through the stock OpenROAD flow (flow/)

`make flow` (`tclsh flow/run.tcl`, bench `flow`): the controller as it is in rtl/ through the
kit's stock OpenROAD-flow-scripts flow as installed (`make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk`, platform sky130hd), then its final layout (6_final.odb, with the
flow's own OpenRCX extraction 6_final.spef) timed by OpenSTA in openroad (flow/sta.tcl) with
flow/ebb_ctrl.sdc, one corner's Liberty loaded at a time.

**Settings** (flow/config.mk): the SystemVerilog read by Yosys's built-in slang front end
(SYNTH_HDL_FRONTEND = slang); CORNERS = slow fast, with sky130_fd_sc_hd__ss_100C_1v60 and
sky130_fd_sc_hd__ff_n40C_1v95 (the kit's Liberty set has none at 1.71 V or 125 C: these lie beyond
the range on the slow and the fast side); HOLD_SLACK_MARGIN 0.1 ns, SETUP_SLACK_MARGIN 0.2 ns;
SKIP_CTS_REPAIR_TIMING = 1, with the repair after the tree in flow/post_cts.tcl (the SDC read
again with the tree built, repair_timing, detailed placement); floorplan CORE_UTILIZATION 35%,
aspect ratio 1, core margin 2 um, PLACE_DENSITY 0.60. Synthesis gives 909 cells (9200 um2, 49% of
it flops); the die is 166.1 um a side, and the final cell area 10857 um2 (42%). One core, two for
global and detailed routing.

**Figures** (run build/flow/sim3: `signoff sim build/flow/pll.toml flow --out build/flow/sim3`,
the configuration signoff/pll.toml with the bench `flow` below; build/flow/sim1 and sim2 gave the
same figures; source: the routed layout with the flow's extraction, OpenSTA one corner at a time):

| figure | value | limit | worst path |
|---|---|---|---|
| setup_slack_ss_ns | 0.3021 | at least 0 | the fb count's carry, u_gray.bin[1] to bin[5] (fb at 3.3 ns) |
| hold_slack_ss_ns | 0.3575 | at least 0 | removal at u_gray_sync.meta[3] from the clk_ref reset synchroniser |
| setup_slack_ff_ns | 1.3014 | at least 0 | the Gray bit bin[5] into u_gray_sync.meta[5] (max delay 1.65 ns) |
| hold_slack_ff_ns | 0.1404 | at least 0 | removal at u_gray_sync.meta[3], as at slow |
| derate_pct | 5.00 | at least 5 | read back: the worst max and min path of each corner timed with and without the derates (late 5.00%, early 5.00%) |
| route_violations | 0 | at most 0 | the detailed router's last count, and an empty DRC report |

The flow takes 330 s in that run (make up to the tree 50 s, routing 259 s, the final step 18 s,
the two timing runs a few seconds; 5 min 32 s for the whole `signoff sim`; 317 s and 356 s in
sim1 and sim2), 331 s in the earlier run build/flow/run1 (before the setup margin: setup slack at slow 0.0985 ns, note "Logic:
the fb count's carry chain does not run at 550 MHz at the slow corner").

**Constraints** (flow/ebb_ctrl.sdc, in words): clk_ref is REF at 10 ns. fb, the divided clock, is
100 MHz at lock and asynchronous to clk_ref; it is timed at 3.3 ns (303 MHz), the fastest it runs
in use (band 0 at the reset VINT at ff, N = 4, during the band search). Both clocks carry 0.2 ns
of setup and 0.05 ns of hold uncertainty; every input is driven by a kit buf_2 and every output
loads 10 fF; a 5% derate, early 0.95 and late 1.05, is on every cell and net. The only crossing
fb -> clk_ref, the Gray-coded count into its two-flop synchronisers, keeps a bound: each bit's
delay, clock latencies aside, is at most 1.65 ns (half the shortest fb period), so that the bits'
spread stays under one fb period and a sample is the count before or after the edge in flight;
its hold is cut (asynchronous clocks). rst_n reaches only the asynchronous clears of the two reset
synchronisers, whose flops retime its release: it is bounded at 3.3 ns and its removal against
either clock cut. reg_* arrive from the host 0.1 to 2.0 ns after REF; every output (reg_rdata to
the host, the static controls n, band, icpi, icpp, vint_rst, pfd_en and the status to the core)
must settle 2 ns before the next REF edge. Port budgets count from the mean clock arrival at the
registers once the tree is built (signoff's sdc.tcl, at_mean_arrival).

## The model (model/)

The behavioural loop in ngspice: model/ebb_osc.va (each band's frequency against VC as measured,
F_b(VC); the phase phi = idt(F) and the divided phase idt(F / N), so that the time step stays at
the reference's scale), model/ebb_filt.va (the integral pump into C_INT, the proportional pump
into VC through R_OP and C_DEC, the follower VC_b(VINT), the DAC's law for both pump currents
against VINT and word, the zero-skew charge per cycle q0 delivered in the reset overlap), both by
OpenVAF; the tristate PFD in XSPICE (two d_dff and the reset delay, every delay stated); the
controller Verilated through d_cosim. Its equations are in model/model.tcl's deck header, with
the reference's names. The model is not the IP: its sources, integrators and gates are ideal.

Its parameters are measured at the corner, in the same run, by scripts/char.tcl (every block on
transistors, the regulated ring as extracted, so that its gain, R_OP and C_DEC are the drawn
block's): every band's F against VC and VINT (the oscillator bench's sweep), R_OP and the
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
i_u_nN_ua, the DAC's unit current, and i_vco_nN_ma, ring and regulator), the DAC's unit current
per mA of the ring's current is 1.11 to 1.13 uA at tt, 1.06 to 1.10 at ss and 1.14 to 1.17 at ff:
the pump currents follow the ring's current within about 5% over the corners and N. R_OP moves
by 2.4 times over N and corner (91 to 222 ohm, table below) and the proportional current the other
way (348 to 944 uA), so that I_P R_OP, which with K_V / N sets the bandwidth, stays within 0.062
to 0.111 V.

Block figures (bench model, characterisation):

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| c_dec_pf | 11.561 | 11.705 | 11.064 |
| c_int_pf | 40.681 | 45.666 | 35.96 |
| vint_rst | 1.046 | 1.0158 | 1.1119 |
| tau_rst_ns | 2.8461 | 4.7875 | 1.8959 |
| pfd_t_rst_ps | 500.08 | 691.16 | 371.51 |
| pfd_up_skew_ps | 38.73 | 60.12 | 25.96 |
| pfd_dn_skew_ps | -30.04 | -31.95 | -33.27 |
| q0_i_fc | -0.00018723 | -0.24325 | -0.43988 |
| q0_p_fc | 11.561 | 21.577 | -7.0363 |
| pump_ratio | 32.032 | 32.125 | 32.018 |
| dac_ratio | 1.001 | 1.0039 | 1.0006 |
| fol_gain | 0.91833 | 0.8949 | 0.91537 |
| rop_n4_ohm | 144.74 | 203.92 | 124.77 |
| tau_n4_ns | 1.7011 | 2.3925 | 1.4529 |
| i_u_n4_ua | 1.9284 | 1.5164 | 1.8949 |
| i_vco_n4_ma | 1.7329 | 1.4247 | 1.6695 |
| rop_n5_ohm | 146.21 | 220.49 | 106.4 |
| tau_n5_ns | 1.6918 | 2.5741 | 1.1957 |
| i_u_n5_ua | 1.8949 | 1.3618 | 2.4923 |
| i_vco_n5_ma | 1.7043 | 1.2837 | 2.1594 |
| rop_n6_ohm | 145.92 | 188.13 | 93.654 |
| tau_n6_ns | 1.6916 | 2.194 | 1.0378 |
| i_u_n6_ua | 1.9043 | 1.7278 | 3.1256 |
| i_vco_n6_ma | 1.7123 | 1.6133 | 2.6766 |
| rop_n7_ohm | 139.88 | 166.68 | 91.055 |
| tau_n7_ns | 1.6357 | 1.9621 | 0.97313 |
| i_u_n7_ua | 2.0453 | 2.1293 | 3.2866 |
| i_vco_n7_ma | 1.8339 | 1.9644 | 2.8077 |
| rop_n8_ohm | 126.26 | 150.7 | 91.763 |
| tau_n8_ns | 1.4391 | 1.7556 | 0.99663 |
| i_u_n8_ua | 2.4453 | 2.5634 | 3.2428 |
| i_vco_n8_ma | 2.1698 | 2.3351 | 2.7749 |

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
| 4 | tt | 6 | 1.0404 | 9, 8 | 1386.4 | 17.293 | 492.8 | 145.54 | 1.068 | 1.852 | 5.602 | 1.206 | 4.993 | 1.163 | 19.8 |
| 4 | ss | 2 | 1.0009 | 9, 8 | 1332.2 | 12.329 | 351.8 | 220.20 | 1.420 | 1.446 | 5.419 | 0.759 | 4.920 | 0.740 | 108.5 |
| 4 | ff | 7 | 0.9872 | 9, 8 | 1821.5 | 17.293 | 490.9 | 126.14 | 0.994 | 2.259 | 6.699 | 1.364 | 5.795 | 1.302 | 19.8 |
| 5 | tt | 3 | 1.0357 | 9, 8 | 1719.5 | 16.975 | 483.7 | 147.41 | 1.067 | 1.828 | 5.513 | 1.206 | 4.926 | 1.164 | 22.2 |
| 5 | ss | 0 | 0.9983 | 9, 8 | 1630.3 | 12.207 | 348.3 | 221.91 | 1.409 | 1.424 | 5.280 | 0.768 | 4.809 | 0.749 | 110.6 |
| 5 | ff | 7 | 1.0466 | 9, 8 | 1843.2 | 22.481 | 638.7 | 107.68 | 0.871 | 2.316 | 6.231 | 1.660 | 5.445 | 1.585 | 7.2 |
| 6 | tt | 1 | 1.0369 | 9, 9 | 2018.1 | 17.057 | 545.7 | 147.09 | 1.185 | 1.813 | 5.980 | 1.024 | 5.273 | 0.987 | 21.6 |
| 6 | ss | 0 | 1.0652 | 9, 9 | 1620.1 | 15.471 | 495.9 | 189.92 | 1.378 | 1.468 | 5.352 | 0.795 | 4.831 | 0.773 | 64.3 |
| 6 | ff | 7 | 1.1053 | 9, 9 | 1853.6 | 28.088 | 897.3 | 93.45 | 0.871 | 2.367 | 6.400 | 1.660 | 5.545 | 1.580 | 22.3 |
| 7 | tt | 0 | 1.0554 | 8, 9 | 2202.1 | 16.308 | 586.0 | 140.54 | 1.201 | 1.716 | 5.669 | 0.997 | 5.021 | 0.962 | 14.3 |
| 7 | ss | 0 | 1.1337 | 8, 9 | 1598.3 | 17.023 | 612.8 | 165.64 | 1.308 | 1.410 | 4.858 | 0.862 | 4.406 | 0.838 | 26.5 |
| 7 | ff | 5 | 1.1198 | 8, 9 | 2058.4 | 26.285 | 943.9 | 90.58 | 0.896 | 2.233 | 6.098 | 1.584 | 5.308 | 1.511 | 29.1 |
| 8 | tt | 0 | 1.1053 | 7, 9 | 2198.0 | 17.098 | 700.5 | 125.09 | 1.168 | 1.641 | 5.244 | 1.038 | 4.670 | 1.003 | 8.7 |
| 8 | ss | 0 | 1.2028 | 7, 9 | 1565.4 | 18.026 | 739.5 | 150.06 | 1.306 | 1.323 | 4.505 | 0.860 | 4.101 | 0.837 | 37.8 |
| 8 | ff | 3 | 1.1163 | 7, 9 | 2343.9 | 22.772 | 932.6 | 91.29 | 0.956 | 2.075 | 5.877 | 1.429 | 5.128 | 1.366 | 32.2 |

| corner | cold_lock_us |
| --- | --- |
| tt | 7.1451 |
| ss | 7.7851 |
| ff | 7.9551 |

The lock point in each band and corner (table above): the search leaves N = 4 to 7 within about
0.1 V of the reset VINT; at N = 8 VINT sits at 1.105 V at tt, 1.116 V at ff and 1.203 V at ss,
where band 0 is the only band that reaches 800 MHz on the extraction and VINT has 57 mV to the top
of the control range (VDD - 0.45 V = 1.26 V). Temperature moves the ring after lock: band 3's
VINT for 800 MHz moves by 89 mV from -40 to 125 C at tt (oscillator table above); at ss the lock
point is at 125 C already, the slow end, so that colder only asks a lower VINT.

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
(3, or the next faster band, as far as needed, where band 3 would put 800 MHz above the control
range, or the next slower where it would put 700 MHz below it); the main
transient starts there with the pump table's N = 8 words (7, 9), REF 1 ns ahead of the feedback,
enables the PFD 2 ns before that REF edge, steps N from 7 to 8 at 0.6 us by 100 ps data edges on
N0..N3, and ends at 2.6 us. Trap, at most 25 ps a step, KLU.

## Loop results (bench `loop`: extraction, and the model beside it)

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| locked | 1 | 1 | 1 |
| static_phase_error_ps | 31.113 | 13.802 | 16.362 |
| offset_mean_ps | 31.113 | 13.802 | 16.362 |
| offset_spread_ps | 0.058 | 14.361 | 0.986 |
| fout_mhz | 800.003457 | 800.024408 | 800.002372 |
| power_mw | 10.4826 | 7.6721 | 10.1895 |
| period_pkpk_ps | 4.785 | 5.431 | 5.497 |
| ref_spur_dbc | -49.48 | -45.16 | -57.03 |
| phase_step_err_pct | 9.07 | 10.66 | 11.36 |
| n_step_err_pct | 6.25 | 5.95 | 4.20 |

Runs: `signoff sim signoff/pll.toml loop --corner C` at each corner. Preset band 3 at tt
and ff and 0 at ss (the deck's passes), VINT for 700 MHz at N = 7: 1.162 V at tt, 1.134 V at ss,
1.070 V at ff; words 7 and 9 at every corner. The lock is real: `docs/plots/lock_tt.png` (the tt
run) shows the 1 ns phase error at N = 7 pulled in within about 0.1 us with a small undershoot,
VINT moving by a few mV, then the N step at 0.6 us: the offset peaks at 4.43 ns (0.69 us), VINT
rises from about 1.16 to 1.23 V without slipping a cycle and settles by about 1.4 us. VC carries
the proportional pump's pulses on top of VINT less the regulator's offset of about 60 mV. At ss
the loop is the most damped (zeta 1.31 at N = 8 in the model) and its slow tail sets the run's
length (note "Loop bench: at ss the N step's tail still moved in the window with the pump
table's words").

The static phase error (31.1 / 13.8 / 16.4 ps at tt / ss / ff, FB late) is the pump's zero-skew
charge per cycle over I_I at the lock's VINT; with ebb_cp's compensation capacitor MCN that charge
crosses zero near 1.06 V at tt (note "ebb_cp: the zero-charge point sat above the loop's
operating region"), and on the extraction the lock's VINT at tt is 1.23 V, above it. Power at tt,
10.48 mW (12 mW allowed), is mostly the ring and regulator (5.5 mW on the oscillator bench at the
same point, tt 25 C: the extracted ring needs a higher VC than the schematic's 4.5 mW in the CI run of f8be4fc) and the
proportional pump's static mirror current (about 2 I_P, 1.4 mA at the N = 8 words); the rest is
the divider, the output buffer, the bias and the DAC.

**Deterministic jitter** (noiseless runs; never random jitter, which is the noise budget's, not
built yet): CLK_OUT's periods over the last 50 REF cycles spread by 4.79 / 5.43 / 5.50 ps
(tt / ss / ff), and the time-interval error's component at the reference rate is -49.5 / -45.2 /
-57.0 dBc: the proportional pump's kick on VC at every REF edge.

**The model against the transistors** (rows model_phase_step and model_n_step): the model from
the same preset follows the transistors within 9.1 / 10.7 / 11.4% on the phase step and 6.3 / 6.0
/ 4.2% on the N step's frequency response (`docs/plots/model_vs_loop_tt.png`, the tt run). Its
N-step offset peaks 7% higher than the transistors' at tt (4.75 against 4.43 ns), and its
frequency overshoots to 816.5 MHz against 815.9.

Run times in the CI run (8 cores, every bench side by side): the loop bench about 18 minutes a
corner on the extraction (13 to 15 on the schematic in the earlier CI runs; the transistor deck on
one core, the characterisation beside it on up to two), the model bench 10 to 13, the logic bench
8, the oscillator bench 2.5 to 7 a point, the duty bench under a minute a run (2.6 minutes at ss;
23 runs); the planted slips (faults) 7 minutes more; `make test` 1796 s in all.

## Supply step (bench `supply`: extraction; stretch row supply_step)

The locked loop under a 5% step of the IP's supply with a 1 ns rise (benches/supply.tcl, a command
bench): the whole transistor loop deck of the loop bench (benches/loop.sp: ebb_pll_core with every
analog block on transistors and the drawn regulated ring ebb_vco as extracted, REF through 50 ohm
with 80 ps edges, control pins through 1 kohm, CLK_OUT loaded by the divider and the clock tree's
root buffer with 200 fF), made a deck of the run by scripts/loop_deck.tcl with N = 8 from the start
and the pump table's words for N = 8 (7, 9). It starts at the lock point that the loop deck's own
open-loop passes find (the preset band, VINT for 800 MHz, VC from the operating point, REF placed on
the feedback edge), closes the loop about 45 ns in, steps the IP's supply from VDD to 1.05 VDD at
0.5 us (a 1 ns linear ramp) and back to VDD at 1.0 us (1 ns), and ends at 1.5 us. The bench's own
supply (drivers, root buffer) does not step. Both directions are in the one run: the worse is the
row's figure.

**Method** (scripts/supply_figures.tcl): CLK_OUT's rising crossings of VDD/2 of the corner's nominal
VDD (where the root buffer, on its own supply, switches), by linear interpolation; a period belongs
to a window when its ending edge lies in it. The locked mean, period_locked_ps, is the mean period
over 0.3 to 0.5 us (both edges inside; about 160 periods, 20 REF cycles); the loop bench's lock
criterion holds over the same 20 REF cycles before the step (locked_before_step = 1 at every corner),
or the bench fails. The windows after the steps are (0.5, 1.0] us and (1.0, 1.5] us: the period in
which the supply starts to move is counted. **period_dev_ps** is the largest magnitude of a
period's deviation from the locked mean over both windows; period_dev_sign is +1 for a longer
period, -1 for a shorter one; period_dev_up_ps and period_dev_down_ps are each window's worst,
signed, with the time of that period's ending edge. The run is noiseless: these are deterministic.

| corner | band, VINT preset | period_locked_ps (spread) | period_dev_up_ps (at) | period_dev_down_ps (at) | **period_dev_ps** | sign | run folder |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt 1.8 V 25 C | 3, 1.2257 V | 1249.842 (7.561) | -20.300 (501.224 ns) | +25.344 (1001.268 ns) | **25.344** | +1 (down step) | build/supply/run-tt |
| ss 1.71 V 125 C | 0, 1.2023 V | 1249.855 (5.431) | +24.321 (592.679 ns) | +21.671 (1001.603 ns) | **24.321** | +1 (up step) | build/supply/run-ss |
| ff 1.89 V -40 C | 3, 1.1163 V | 1250.013 (7.613) | +22.827 (603.425 ns) | -27.033 (1073.684 ns) | **27.033** | -1 (down step) | build/supply/run-ff |

Runs: `signoff sim build/supply/pll.toml supply --corner C --out build/supply/run-C` (the working
tree's sources; 7.7, 10.0 and 9.9 minutes at tt, ss and ff on one core each). Source: transistors,
the regulated ring as extracted. The stretch row (at most 25 ps) is met at ss only; it gates
nothing.

**What sets it** (note "Supply bench: the 5% step moves a CLK_OUT period by 24 to 27 ps"; a scratch
reading of the same runs' ring node P1 and CLK_OUT edges): the output buffer runs on VDD, and its
delay (421 / 495 / 370 ps at tt / ss / ff) moves by about 5% of itself (20.6 / 23.4 / 17.6 ps) with
the step, once, in the period or two that hold the ramp: the worst at tt (+25.3 ps on the down
step: the buffer +22.0, the ring +3.3). The regulator passes 1.8 to 2.5 mV of the 85 to 95 mV step
onto VC over the first REF cycle (about -31 to -35 dB), which shortens the ring's periods by 6 to
8 ps until the loop pulls VC back; the phase that the clock gains meanwhile (REF-to-FB offset to
-156 to -215 ps) comes back as the proportional pump's pulse on VC at each REF edge, which
lengthens (or, after the down step, shortens) one period of each REF cycle: the worst at ss
(+24.3 ps, 93 ns after the up step) and ff (-27.0 ps, 74 ns after the down step).

## Loop by N on transistors (make sweep-n)

`make sweep-n` (scripts/sweep_n.tcl) runs the whole transistor loop deck (benches/loop.sp, ebb_vco
extracted) at every N from 4 to 8, each from preset codes with a 1 ns phase error and the pump
table's words for that N, target N x 100 MHz, and records each point, failures too, in the
generated docs/sweep_n.md (the command, the run folders and the commit are at its top). At tt
(`SWEEP_CORNERS=tt`, the run named there) every N locked: static phase error 46.4 / 22.4 / 1.6 /
15.1 / 31.0 ps and power 4.55 / 5.79 / 7.43 / 8.92 / 10.48 mW at N = 4 / 5 / 6 / 7 / 8 (FB
ahead of REF at N = 4 to 6), all in band 3. Source: transistors, ebb_vco extracted. It is not
part of CI (about 27 minutes at tt on two cores).

## Noise budget (bench `noise`: estimates)

Phase noise and random jitter at 800 MHz, N = 8, ss 1.71 V 125 C, with the regulated ring as
extracted. These are **estimates from simulated sensitivities and device noise**: ngspice has no
periodic noise analysis and its devices are silent in transient, so none of these figures is a
measured random jitter, and the deterministic jitter of the noiseless loop run (section above) is
not random jitter. Run: `signoff sim signoff/pll.toml noise --corner ss` (working tree, folder
build/noise/run1; 7.6 minutes on two cores).

Method (scripts/noise_budget.py, with scripts/noise_model.tcl):
- The blocks are measured at the corner (scripts/char.tcl), and the 800 MHz point found in the
  bench's own deck: band 0, VINT 1.2034 V, the ring loaded by the output buffer, the divider and
  the root buffer.
- The ring's impulse sensitivity function from 24 charge kicks of +2 fC and of -2 fC into P1 at
  successive phases, 5 periods apart, each kick's phase shift against an unkicked run of the same
  deck: Gamma_rms = 0.643, Gamma_dc = -0.016, q_max = 117 fC; the two signs agree within 2.85%
  (the kicks are small enough to be linear).
- Device noise from `.noise` (`.options sparse`) at 24 bias points of the cycle, each device's
  thermal and flicker parts apart, turned into phase noise by "A General Theory of Phase Noise in
  Electrical Oscillators" (section on cyclostationary noise sources: each device's effective ISF);
  a ring pfet's noise also draws charge from VC, counted through K_V R_OP; the three stages are
  taken as equal.
- The regulator's and decoupling's noise on VC through K_V; NB's noise through the output buffer's
  delay sensitivity; each pump's output noise while it is on (the PFD's reset pulse: fraction
  0.069 of the cycle), the DAC's through both pumps; the REF input as the REF flip-flop's first
  clock inverter's noise over its slope.
- The loop: model/response.tcl's at the model's operating point for this band and VINT (the pump
  table's N = 8 words), continuous-time (the narrower of the two forms; the sampled loop's total
  is 3.60 ps): oscillator-side sources shaped by 1/(1 + L), the REF path by N L/(1 + L), each pump
  by its own injection's transfer.
- Integrated 10 kHz to 50 MHz: jitter = sqrt(2 integral L(f) df) / (2 pi f0).

| source | free-running at 1 MHz (dBc/Hz) | closed-loop at 1 MHz (dBc/Hz) | integrated jitter (ps rms) |
| --- | --- | --- | --- |
| ring devices | -94.4 | -105.4 | 2.66 |
| regulator and decoupling (VC) | -95.9 | -106.9 | 2.16 |
| integral pump | (in band -111.1) | -117.2 | 0.75 |
| proportional pump | (-127.6) | -127.7 | 0.27 |
| REF input, PFD | (-133.8) | -133.0 | 0.14 |
| bias (NB into the buffer) | -135.1 | -146.0 | 0.10 |
| pump DAC | (-143.9) | -147.5 | 0.02 |
| **total** | -92.1 | **-102.9** | **3.52** (row jitter: at most 10; stretch 8) |

For the in-loop sources, the figure in parentheses is the source referred to the PFD input times
N squared, its level in band. The ring's flicker noise and the regulator's (its tail and bias
nfets) set the total; inside the loop's bandwidth the integral pump's noise dominates. Not in the
estimate: the output buffer's and the divider's own device noise, the PFD's flip-flops beyond the
first clock inverter, the reference source's own jitter, supply and substrate noise.
`docs/plots/phase_noise_ss.png`: phase noise by source, free-running and closed-loop.

## What is not met

Every part of the specification is built, and every binding row has a bench. `signoff/pending`
holds one row: the stretch row supply_step (at most 25 ps, printed by signoff and gating nothing),
met at ss (24.3 ps) and not at tt (25.3 ps) or ff (27.0 ps); section "Supply step" above gives
what sets it. The stretch row jitter_stretch (at most 8 ps) is met by the estimate (3.52 ps at
ss).
