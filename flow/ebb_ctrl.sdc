# ebb-anchor: timing constraints of the control logic ebb_ctrl (rtl/ebb_ctrl.sv), for the kit's
# stock OpenROAD flow (flow/config.mk) and for the per-corner timing of flow/sta.tcl.
#
# Clocks, crossings and budgets (rtl/ebb_ctrl.sv's and rtl/ebb_gray_cnt.sv's headers give the
# domains):
#   clk_ref  REF, 100 MHz from the reference input.
#   fb       the divided clock; 100 MHz at lock, asynchronous to clk_ref. It clocks only the
#            divide-by-2 flop (fb2) and the fb-domain reset synchroniser of ebb_gray_cnt.
#   fb2      fb divided by 2 (generated clock at the divider flop's output); it clocks the Gray
#            count (ebb_gray_cnt's bin and gray registers).
#   fb2 -> clk_ref  the Gray-coded count through two-flop synchronisers: bounded by a max delay,
#            not cut (see below). clk_ref -> fb, fb2: nothing crosses but rst_n.
#   rst_n    asynchronous, released through a reset synchroniser in each domain: bounded by a
#            max delay, its hold/removal against either clock cut.
#   reg_*    synchronous to clk_ref (the host drives them from REF): input budgets against REF.
#   outputs  reg_rdata to the host, and the static controls to the analog core (n, band, icpi,
#            icpp, vint_rst, pfd_en) and status (locked, lol, cal_fail): output budgets against
#            REF, so that each settles well inside the REF cycle in which it changes.
#
# fb's period: the fastest that any state of the controller allows, band 0 at the top of the
# control range (VINT = VDD - 0.45 V) with N = 4 (a lock timeout can leave VINT there; the
# divider's smallest N is 4). Source: the oscillator bench (bench vco, figure fmax_mhz: band 0 at
# VINT = VDD - 0.45 V; extraction of ebb_vco) of the 8-core `make times` run of commit b23ccea
# (the oscillator as it is now), run folders build/signoff/pll/spec/vco/CORNER_temp_T/run.log:
#   corner  band 0, -40 C  band 0, 125 C  fastest fb (N = 4)  with 5% margin      fb timed  fb2
#   ss      1259.78 MHz    923.43 MHz     314.9 MHz, 3.18 ns  330.7 MHz, 3.02 ns  3.00 ns   6.00 ns
#   ff      1973.66 MHz    1357.04 MHz    493.4 MHz, 2.03 ns  518.1 MHz, 1.93 ns  1.90 ns   3.80 ns
# (tt: 1599.26 and 1138.06 MHz; the flow times no tt corner). The fastest at each corner is at
# -40 C. Margin: 5% on the frequency (N / (1.05 fmax)), for what the bench does not hold: VINT a
# little past the control range's top when the loop pulls against it (the pumps' compliance
# reaches 1.45 V or more, the top is 1.44 V at ff), and the extraction's and the other blocks'
# estimated wires against silicon; then rounded down to 50 ps (see fb_period). (Before the
# oscillator's redraw, the two-core CI run of commit 1a3b2cb gave 1055.2 MHz at ss and 1809.6 MHz
# at ff, and fb was timed at 3.60 and 2.10 ns.)
# Which period: flow/sta.tcl times one corner at a time and sets ::ebb_liberty_corner to the
# Liberty's name (sky130_fd_sc_hd__ss_n40C_1v60 and so on): its process letters pick the row, so
# that each corner is timed at its own oscillator's fastest fb. Both slow Liberty corners
# (ss_n40C_1v60 and ss_100C_1v60) get ss's row, whose fb is the one at -40 C, the fastest at ss.
# Without the variable (the stock flow: multi-corner, with this one SDC) every corner gets the
# tightest row, ff's.
#
# The slow corner: at 1.60 V the kit's cells are slower at -40 C than at 100 C on every setup
# path group of this block (flow/config.mk); the flow repairs at ss_n40C_1v60 and ff_n40C_1v95,
# and the per-corner sign-off times ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95.
#
# Port budgets count from the mean clock arrival at the registers once the tree is built
# (signoff's sdc.tcl, at_mean_arrival; '-clock clk_ref' before the tree). The flow reads this file
# again after clock tree synthesis with ::clock_tree_built set (flow/post_cts.tcl).

source /opt/signoff/sdc.tcl

# ---- fb's fastest period by oscillator corner (ns), from the figures above (this block, to its
# end marker, is evaluated alone by tests/test_flow.tcl)
namespace eval ::ebb_sdc {
    # band 0's frequency at the control range's top, -40 C (MHz), and the margin on it
    variable fmax_mhz {ss 1259.78 ff 1973.66}
    variable margin 1.05
    variable n_min 4
}

proc ::ebb_sdc::fb_period {corner} {
    variable fmax_mhz
    variable margin
    variable n_min
    # rounded down to 50 ps, so that the timer finds a common period of fb2 and clk_ref (OpenSTA
    # warns STA-1010 for fb2 at 7.22 ns against clk_ref's 10 ns)
    return [expr {floor($n_min * 2e4 / ($margin * [dict get $fmax_mhz $corner])) / 20.0}]
}

# The oscillator corner of the Liberty being timed (::ebb_liberty_corner), or "" for the tightest.
proc ::ebb_sdc::corner {} {
    variable fmax_mhz
    if {![info exists ::ebb_liberty_corner] || $::ebb_liberty_corner eq ""} {
        return ""
    }
    if {![regexp {__(ss|ff|tt)_} $::ebb_liberty_corner -> p] || ![dict exists $fmax_mhz $p]} {
        error "ebb_ctrl.sdc: no fb period for the Liberty corner \"$::ebb_liberty_corner\""
    }
    return $p
}

proc ::ebb_sdc::period {} {
    variable fmax_mhz
    set c [corner]
    if {$c ne ""} {
        return [fb_period $c]
    }
    set all {}
    foreach c [dict keys $fmax_mhz] {
        lappend all [fb_period $c]
    }
    return [tcl::mathfunc::min {*}$all]
}
# ---- fb's period: end

# Exactly one object, or the read stops: a constraint never silently matches nothing.
proc ::ebb_sdc::one {what objects} {
    if {[llength $objects] != 1} {
        error "ebb_ctrl.sdc: $what matches [llength $objects] objects (one expected)"
    }
    return $objects
}

set fb_period [::ebb_sdc::period]
puts [format "ebb_ctrl.sdc: fb timed at %.2f ns (%s), fb2 at %.2f ns" $fb_period \
          [expr {[::ebb_sdc::corner] eq "" ? "the tightest corner" : "corner [::ebb_sdc::corner]"}] \
          [expr {2.0 * $fb_period}]]

# ---- clocks
create_clock -name clk_ref -period 10.0 [::ebb_sdc::one "port clk_ref" [get_ports clk_ref]]
create_clock -name fb -period $fb_period [::ebb_sdc::one "port fb" [get_ports fb]]
# fb2: the divide-by-2 flop of ebb_gray_cnt (rtl: fb2 <= ~fb2 on posedge fb), as Yosys names it
# in the flat netlist; its Q drives the clock pins of the Gray count's registers.
create_generated_clock -name fb2 -source [get_ports fb] -divide_by 2 \
    [::ebb_sdc::one "the divider flop's output u_gray.fb2\$_DFF_PN0_/Q" \
         [get_pins -quiet {u_gray.fb2$_DFF_PN0_/Q}]]

# Uncertainty: REF's jitter and the tree's variation beyond what the timer sees, with margin;
# fb and fb2 are the PLL's own divided output, held to the same margins.
set_clock_uncertainty -setup 0.2 [get_clocks {clk_ref fb fb2}]
set_clock_uncertainty -hold 0.05 [get_clocks {clk_ref fb fb2}]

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
set_input_delay {*}$ref_outside 0.0 [::ebb_sdc::one "port rst_n" [get_ports rst_n]]
set core_outputs [get_ports {reg_rdata[*] n[*] band[*] icpi[*] icpp[*] vint_rst pfd_en locked lol cal_fail}]
# the host samples reg_rdata on the next REF edge with 2 ns of set-up and no hold; the analog
# core and status outputs get the same budget: settled 2 ns before the next REF edge
set_output_delay {*}$ref_outside -max 2.0 $core_outputs
set_output_delay {*}$ref_outside -min 0.0 $core_outputs

# ---- crossings and the asynchronous reset (flow/sta.tcl reports the endpoints that each of
# these covers, and flow/run.tcl checks them)
# fb2 -> clk_ref: the only paths are the Gray count's bits (ebb_gray_cnt's gray register, and
# bin's top bit, which Yosys merges with gray's: they are equal) into the first flops of their
# two-flop synchronisers (ebb_ctrl's u_gray_sync). The count changes in one bit per fb2 edge, so
# a sample is the count before or after the edge in flight as long as the bits' delays differ by
# less than one fb2 period. Each bit's delay, clock latencies aside, is bounded to half the
# shortest fb2 period (one fb period), which leaves the other half for the skew of the trees
# between the bits' flops and for the sampling flops' aperture; the set-up check against
# clk_ref's edges would be meaningless (the clocks are asynchronous), and hold across the
# crossing is no requirement.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb2] -to [get_clocks clk_ref]
# fb2 -> clk_ref hold: asynchronous clocks, no hold requirement on the synchroniser's input
set_false_path -hold -from [get_clocks fb2] -to [get_clocks clk_ref]
# fb -> fb2: the fb-domain reset synchroniser's output (ebb_gray_cnt's frst_n) into the
# asynchronous clears of the count's registers; the divider flop resets from it too. Recovery is
# timed as it stands: frst_n releases on a fb edge and fb2's next rising edge comes one fb period
# later (the divider was held at 0, so it rises on the following fb edge), which is the default
# relation. Removal: fb2 never rises on the fb edge that releases frst_n (the divider is still
# held at 0 on it), so the timer's same-edge check is no requirement. The check is made instead
# against the fb2 edge one fb period earlier (the hold check's launch moved on by one fb cycle,
# -start), itself a bound: fb2 does not toggle at all while frst_n is low. (The divider flop's own
# clear, fb -> fb on the releasing edge, is a real requirement and stays timed as it is.)
set_multicycle_path -hold 1 -start -from [get_clocks fb] -to [get_clocks fb2]
# rst_n: it reaches only the asynchronous clears of the two reset synchronisers (clk_ref's in
# ebb_ctrl, fb's in ebb_gray_cnt), whose two flops retime its release, so its recovery against
# either clock is no requirement; each flop of a synchroniser must still see the release within
# one period of the fastest clock that samples it (fb's), so that its stages release in the same
# or the next cycle.
set_max_delay $fb_period -ignore_clock_latency -from [get_ports rst_n]
# rst_n removal: asynchronous release, retimed by the synchronisers; no hold requirement
set_false_path -hold -from [get_ports rst_n]
