# Tests of the flow script's readers (flow/run.tcl, namespace flowrun) against known answers. The
# inputs are in tests/cases/flow/ (its README gives each answer): reports that flow/sta.tcl wrote
# on a real layout of the flow, excerpts of the detailed router's log, and hand-made faults.

source [file join [tests::root] flow run.tcl]

namespace eval tests {}

proc tests::flow_case {name} {
    return [file join [root] tests cases flow $name]
}

proc tests::flow_text {name} {
    return [flowrun::read_text [flow_case $name] $name]
}

# the Liberty files that the cases were timed with (only their names are compared)
proc tests::flow_lib {corner} {
    return [dict get {slow /nokit/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
                      fast /nokit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib} $corner]
}

# ---- slacks

proc tests::test_flow_slacks {} {
    set s [flowrun::corner_figures [flow_case sta_slow.rpt] [flow_lib slow]]
    near [dict get $s setup] 0.098505 1e-6 "slow setup slack"
    near [dict get $s hold] 0.290821 1e-6 "slow hold slack"
    set f [flowrun::corner_figures [flow_case sta_fast.rpt] [flow_lib fast]]
    near [dict get $f setup] 1.298329 1e-6 "fast setup slack"
    near [dict get $f hold] 0.107186 1e-6 "fast hold slack"
    set n [flowrun::corner_figures [flow_case sta_slow_negative.rpt] [flow_lib slow]]
    near [dict get $n setup] -1.401495 1e-6 "a negative setup slack stays negative"
    near [dict get $n hold] 0.290821 1e-6 "its hold slack"
}

proc tests::test_flow_worst_slack_lines {} {
    equal [flowrun::worst_slack "x\nworst slack max -0.25\nworst slack min 0.5\n" max] -0.25 "max"
    equal [flowrun::worst_slack "worst slack min 0.5\nworst slack max -0.25\n" min] 0.5 "min, other order"
    fails "*not a number*" {flowrun::worst_slack "worst slack max INF\n" max} "an infinite slack (no path)"
    fails "*0 lines*" {flowrun::worst_slack "worst slack min 0.5\n" max} "no max line"
    fails "*2 lines*" {flowrun::worst_slack "worst slack max 0.1\nworst slack max 0.2\n" max} "two max lines"
    fails "*unparsed*" {flowrun::worst_slack "worst slack max 0.1 ns\n" max} "a line with a unit after it"
}

# The slow and the fast report in their places, with unequal figures both ways round: the slow
# corner's setup slack is the smaller, its hold slack the larger.
proc tests::test_flow_corners_not_swapped {} {
    set d [flowrun::figures [flow_case sta_slow.rpt] [flow_lib slow] \
               [flow_case sta_fast.rpt] [flow_lib fast] \
               [flow_case route_clean.log] [flow_case route_drc_clean.rpt]]
    near [dict get $d setup_slack_ss_ns] 0.098505 1e-6 "setup_slack_ss_ns from the slow report"
    near [dict get $d hold_slack_ss_ns] 0.290821 1e-6 "hold_slack_ss_ns from the slow report"
    near [dict get $d setup_slack_ff_ns] 1.298329 1e-6 "setup_slack_ff_ns from the fast report"
    near [dict get $d hold_slack_ff_ns] 0.107186 1e-6 "hold_slack_ff_ns from the fast report"
    near [dict get $d derate_pct] 5.0 0.001 "derate_pct"
    equal [dict get $d route_violations] 0 "route_violations"
    fails "*timed with sky130_fd_sc_hd__ff_n40C_1v95.lib, not sky130_fd_sc_hd__ss_100C_1v60.lib*" {
        flowrun::figures [flow_case sta_fast.rpt] [flow_lib slow] \
            [flow_case sta_slow.rpt] [flow_lib fast] \
            [flow_case route_clean.log] [flow_case route_drc_clean.rpt]
    } "the reports swapped"
}

# ---- the derate read back

proc tests::test_flow_derate {} {
    lassign [flowrun::derate_pct [flow_text sta_slow.rpt]] late early
    near $late 5.0 0.001 "slow: late derate"
    near $early 5.0 0.001 "slow: early derate"
    lassign [flowrun::derate_pct [flow_text sta_no_derate.rpt]] late early
    near $late 0.0 0.001 "no derate: late"
    near $early 0.0 0.001 "no derate: early"
    lassign [flowrun::derate_pct [flow_text sta_uneven_derate.rpt]] late early
    near $late 10.0 0.001 "late 1.10"
    near $early 3.0 0.001 "early 0.97"
    # the smallest over both corners, with the uneven report at either corner
    set d [flowrun::figures [flow_case sta_slow.rpt] [flow_lib slow] \
               [flow_case sta_uneven_derate.rpt] [flow_lib fast] \
               [flow_case route_clean.log] [flow_case route_drc_clean.rpt]]
    near [dict get $d derate_pct] 3.0 0.001 "derate_pct: the fast corner's early 3%"
    set d [flowrun::figures [flow_case sta_no_derate.rpt] [flow_lib slow] \
               [flow_case sta_fast.rpt] [flow_lib fast] \
               [flow_case route_clean.log] [flow_case route_drc_clean.rpt]]
    near [dict get $d derate_pct] 0.0 0.001 "derate_pct: the slow corner's 0%"
}

# A typed excerpt: the port's line counts as a pin but not in the delay; the clock's lines are
# neither.
proc tests::test_flow_data_path {} {
    set text {Startpoint: reg_we (input port clocked by clk_ref)
Endpoint: u_regs.x$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk_ref)
Path Group: clk_ref
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000   clock clk_ref (rise edge)
   1.000000    1.000000   clock network delay (propagated)
   2.000000    3.000000 v input external delay
   0.100000    3.100000 v reg_we (in)
   0.250000    3.350000 v _100_/X (sky130_fd_sc_hd__buf_1)
   0.500000    3.850000 ^ _101_/Y (sky130_fd_sc_hd__nor2_1)
   0.010000    3.860000 ^ u_regs.x$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)
               3.860000   data arrival time
}
    lassign [flowrun::data_path $text] pins sum
    equal $pins {reg_we _100_/X _101_/Y {u_regs.x$_DFF_PN0_/D}} "pins"
    near $sum 0.76 1e-9 "the cells' delay"
}

# ---- route violations

proc tests::test_flow_route_violations {} {
    equal [flowrun::route_violations [flow_case route_clean.log] [flow_case route_drc_clean.rpt]] 0 \
        "a clean route (an earlier iteration counted 10)"
    equal [flowrun::route_violations [flow_case route_violations.log] [flow_case route_drc_3.rpt]] 3 \
        "three left (an earlier iteration counted 10)"
    fails "*counts 0 violations, its DRC report lists 3*" {
        flowrun::route_violations [flow_case route_clean.log] [flow_case route_drc_3.rpt]
    } "a log that disagrees with its DRC report"
    fails "*not show detailed routing completed*" {
        flowrun::route_violations [flow_case route_unfinished.log] [flow_case route_drc_clean.rpt]
    } "a router that did not finish"
    fails "*unparsed line*" {
        flowrun::route_violations [flow_case route_garbled.log] [flow_case route_drc_clean.rpt]
    } "an unreadable count"
    fails "*cannot read*" {
        flowrun::route_violations [flow_case route_clean.log] [flow_case no_such_drc.rpt]
    } "a missing DRC report"
    fails "*cannot read*" {
        flowrun::route_violations [flow_case no_such_route.log] [flow_case route_drc_clean.rpt]
    } "a missing log"
}

# ---- missing and garbled timing reports

proc tests::test_flow_bad_reports {} {
    fails "*cannot read*" {flowrun::corner_figures [flow_case no_such.rpt] [flow_lib slow]} \
        "a missing report"
    fails "*is not a number: \"0.87x276\"*" {
        flowrun::corner_figures [flow_case sta_garbled.rpt] [flow_lib slow]
    } "a garbled delay"
    fails "*cut short*" {flowrun::corner_figures [flow_case sta_cut.rpt] [flow_lib slow]} \
        "a report cut short"
    fails "*check_setup*28 output ports missing set_output_delay*" {
        flowrun::corner_figures [flow_case sta_unconstrained.rpt] [flow_lib slow]
    } "unconstrained outputs"
    set d [tmpdir]
    set f [open [file join $d empty.rpt] w]
    close $f
    fails "*no corner line*" {flowrun::corner_figures [file join $d empty.rpt] [flow_lib slow]} \
        "an empty report"
    # a path report with an unknown line in its data path
    set text [flow_text sta_slow.rpt]
    set bad [string map {"   0.349892    1.778048 v _1478_/COUT (sky130_fd_sc_hd__ha_4)"
                         "   0.349892    1.778048 v _1478_/COUT"} $text]
    if {$bad eq $text} {
        error "the case sta_slow.rpt no longer holds the line that this test garbles"
    }
    fails "*unparsed line in a path report*" {flowrun::derate_pct $bad} "a pin line without its cell"
}
