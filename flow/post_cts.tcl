# ebb-anchor: the clock-tree step's hook for the stock flow (POST_CTS_TCL in flow/config.mk).
# With the tree built, the SDC is read again so that the port budgets count from the mean clock
# arrival at the registers (flow/ebb_ctrl.sdc), then setup and hold are repaired at the slow and
# fast corners and the cells legalised again (the step's own repair is off:
# SKIP_CTS_REPAIR_TIMING = 1). Both corners are loaded in this OpenROAD run, so no Liberty corner is
# named to the SDC (::ebb_liberty_corner unset): fb gets the tightest of its periods, the fast
# corner's, at both (the SDC's header).
#
# The divider flop's clear (u_gray.fb2's RESET_B, from the fb-domain reset synchroniser's frst_n,
# released on the fb edge that clocks the divider: a same-edge removal check) is then given one
# kit buf_1 of delay when its hold slack is still under HOLD_SLACK_MARGIN. The stock hold repair
# leaves it there: its hold buffer is refused because that buffer's delay at the slow corner
# exceeds the pin's recovery slack less the setup margin, and that recovery slack is small only
# because this OpenROAD run times the slow corner at the fast corner's fb period (note "Flow: the
# divider flop's clear left under the hold margin").
set ::clock_tree_built 1
unset -nocomplain ::ebb_liberty_corner
read_sdc $::env(EBB_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper

set ebb_clear [get_pins -quiet {u_gray.fb2$_DFF_PN0_/RESET_B}]
if {[llength $ebb_clear] != 1} {
    error "post_cts.tcl: the divider flop's clear u_gray.fb2\$_DFF_PN0_/RESET_B matches [llength $ebb_clear] pins (one expected)"
}
proc ::ebb_clear_hold {pin} {
    set pe [find_timing_paths -path_delay min -to $pin]
    if {[llength $pe] != 1} {
        error "post_cts.tcl: no single hold path to [get_full_name $pin]"
    }
    return [expr {[$pe slack] * 1e9}]
}
set ebb_hold [::ebb_clear_hold $ebb_clear]
if {$ebb_hold < $::env(HOLD_SLACK_MARGIN)} {
    set ebb_inst [[ord::get_db_block] findInst {u_gray.fb2$_DFF_PN0_}]
    set ebb_um [[ord::get_db_tech] getDbUnitsPerMicron]
    lassign [$ebb_inst getLocation] ebb_x ebb_y
    insert_buffer -buffer_cell sky130_fd_sc_hd__buf_1 -load_pins $ebb_clear \
        -location [list [expr {double($ebb_x) / $ebb_um}] [expr {double($ebb_y) / $ebb_um}]] \
        -buffer_name ebb_clear_hold
    estimate_parasitics -placement
    puts [format "post_cts.tcl: u_gray.fb2's clear, hold slack %.3f ns, under the margin %s ns: one buf_1 inserted, now %.3f ns" \
              $ebb_hold $::env(HOLD_SLACK_MARGIN) [::ebb_clear_hold $ebb_clear]]
} else {
    puts [format "post_cts.tcl: u_gray.fb2's clear, hold slack %.3f ns, at or over the margin: no buffer" $ebb_hold]
}

detailed_placement
check_placement -verbose
