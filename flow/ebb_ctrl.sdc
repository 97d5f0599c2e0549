# ebb-anchor: timing constraints of the control logic ebb_ctrl (rtl/ebb_ctrl.sv), for the kit's
# stock OpenROAD flow (flow/config.mk) and for the per-corner timing of flow/run.tcl.
#
# Clocks, crossings and budgets (rtl/ebb_ctrl.sv's header gives the domains):
#   clk_ref  REF, 100 MHz from the reference input.
#   fb       the divided clock; 100 MHz at lock, asynchronous to clk_ref. Timed here at 3.3 ns
#            (303 MHz), the fastest it runs in use: during the band search VINT is held at its
#            reset level and the search may try band 0 at N = 4; the characterisation at ff
#            (1.89 V, -40 C) gives band 0 1.21 GHz there (VINT 1.11 V), 303 MHz at N = 4. The
#            fb-domain count must not miss an edge then either, or the search misjudges the band.
#   fb -> clk_ref  the Gray-coded count through two-flop synchronisers: bounded by a max delay,
#            not cut (see below). clk_ref -> fb: nothing crosses but rst_n.
#   rst_n    asynchronous, released through a reset synchroniser in each domain: bounded by a
#            max delay, its hold/removal against either clock cut.
#   reg_*    synchronous to clk_ref (the host drives them from REF): input budgets against REF.
#   outputs  reg_rdata to the host, and the static controls to the analog core (n, band, icpi,
#            icpp, vint_rst, pfd_en) and status (locked, lol, cal_fail): output budgets against
#            REF, so that each settles well inside the REF cycle in which it changes.
# Port budgets count from the mean clock arrival at the registers once the tree is built
# (signoff's sdc.tcl, at_mean_arrival; '-clock clk_ref' before the tree). The flow reads this file
# again after clock tree synthesis with ::clock_tree_built set (flow/post_cts.tcl).

source /opt/signoff/sdc.tcl

# ---- clocks
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
create_clock -name fb -period 3.3 [get_ports fb]

# Uncertainty: REF's jitter and the tree's variation beyond what the timer sees, with margin;
# fb is the PLL's own divided output, held to the same margins.
set_clock_uncertainty -setup 0.2 [get_clocks {clk_ref fb}]
set_clock_uncertainty -hold 0.05 [get_clocks {clk_ref fb}]

# ---- drivers and loads: every input from a kit buffer of drive 2 (clocks too), every output
# into 10 fF (the analog core's control gates and the host's input with its wire).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- 5% derate, early and late, on cells and nets, data and clock paths alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- port budgets against REF
set ref_outside [at_mean_arrival clk_ref]
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
# the host launches reg_* from REF: up to 2 ns (20% of the period) after the edge, at least 0.1 ns
set_input_delay {*}$ref_outside -max 2.0 $host_inputs
set_input_delay {*}$ref_outside -min 0.1 $host_inputs
# rst_n gets an arrival (0 ns against REF) only so that the bound below has a start; how it is
# timed is set by the exceptions after it.
set_input_delay {*}$ref_outside 0.0 [get_ports rst_n]
set core_outputs [get_ports {reg_rdata[*] n[*] band[*] icpi[*] icpp[*] vint_rst pfd_en locked lol cal_fail}]
# the host samples reg_rdata on the next REF edge with 2 ns of set-up and no hold; the analog
# core and status outputs get the same budget: settled 2 ns before the next REF edge
set_output_delay {*}$ref_outside -max 2.0 $core_outputs
set_output_delay {*}$ref_outside -min 0.0 $core_outputs

# ---- crossings and the asynchronous reset
# fb -> clk_ref: the only paths are the Gray count's bits (ebb_gray_cnt's gray register) into the
# first flops of their two-flop synchronisers (ebb_ctrl's u_gray_sync). The count changes in one
# bit per fb edge, so a sample is the count before or after the edge in flight as long as the
# bits' delays differ by less than one fb period. Each bit's delay, clock latencies aside, is
# bounded to half the shortest fb period (1.65 ns), which leaves the other half for the skew of
# the two trees between the bits' flops and for the sampling flops' aperture; the set-up check
# against clk_ref's edges would be meaningless (the clocks are asynchronous), and hold across the
# crossing is no requirement.
set_max_delay 1.65 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref]
# fb -> clk_ref hold: asynchronous clocks, no hold requirement on the synchroniser's input
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]
# rst_n: it reaches only the asynchronous clears of the two reset synchronisers (clk_ref's in
# ebb_ctrl, fb's in ebb_gray_cnt), whose two flops retime its release, so its recovery against
# either clock is no requirement; each flop of a synchroniser must still see the release within
# one period of the fastest clock that samples it (fb's 3.3 ns), so that its stages release in
# the same or the next cycle.
set_max_delay 3.3 -ignore_clock_latency -from [get_ports rst_n]
# rst_n removal: asynchronous release, retimed by the synchronisers; no hold requirement
set_false_path -hold -from [get_ports rst_n]
