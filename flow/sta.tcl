# ebb-anchor: timing of the flow's final layout at one corner (openroad -exit flow/sta.tcl),
# run by flow/run.tcl once for the slow and once for the fast corner, so that one corner is loaded
# at a time and the clocks' latencies and the port budgets' mean arrival are that corner's alone.
#
# Reads (environment): EBB_LIB (the corner's Liberty), EBB_ODB (6_final.odb), EBB_SPEF
# (6_final.spef, the flow's own extraction), EBB_SDC (flow/ebb_ctrl.sdc, read with the tree
# built), EBB_REPORT (the report to write).
# Writes EBB_REPORT, in this order:
#   "ebb_sta corner LIBFILE"
#   "ebb_sta check_setup" ... "ebb_sta check_setup end": check_setup -verbose's findings (none
#     when every endpoint is constrained and no loop or clock is missing)
#   report_worst_slack -max and -min (6 digits): setup-type (setup, recovery, max delay) and
#     hold-type (hold, removal) worst slack
#   the derate read back: the worst max path and the worst min path, each reported in full
#     (6 digits) as timed ("ebb_sta path max derated") and then, through the same pins, with
#     every derate unset ("ebb_sta path max underated"); the ratio of their data path delays is
#     the derate that the timing applied
#   "ebb_sta done"
# Any error stops openroad with a non-zero exit (openroad -exit), and run.tcl then fails.

foreach v {EBB_LIB EBB_ODB EBB_SPEF EBB_SDC EBB_REPORT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
        error "ebb_sta: $v is not set"
    }
}
foreach v {EBB_LIB EBB_ODB EBB_SPEF EBB_SDC} {
    if {![file readable $::env($v)]} {
        error "ebb_sta: $v = $::env($v) cannot be read"
    }
}
set rpt $::env(EBB_REPORT)
proc mark {text} {
    set f [open $::rpt a]
    puts $f $text
    close $f
}
close [open $rpt w]
mark "ebb_sta corner $::env(EBB_LIB)"

read_liberty $::env(EBB_LIB)
read_db $::env(EBB_ODB)
# the SPEF first, so that the SDC's mean clock arrival sees the wires; again after the SDC, which
# sets loads (OpenSTA times a later load wrongly until the SPEF is read again)
read_spef $::env(EBB_SPEF)
set ::clock_tree_built 1
read_sdc $::env(EBB_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(EBB_SPEF)

mark "ebb_sta check_setup"
check_setup -verbose >> $rpt
mark "ebb_sta check_setup end"

report_worst_slack -max -digits 6 >> $rpt
report_worst_slack -min -digits 6 >> $rpt

# The derate read back: the worst path of each side as timed, then the same path (through its
# data pins, start to end) with the derates unset.
set throughs {}
foreach side {max min} {
    set end [lindex [find_timing_paths -path_delay $side -sort_by_slack] 0]
    if {$end eq ""} {
        error "ebb_sta: no $side path to read the derate from"
    }
    set start [[[$end path] start_path] pin]
    set args {}
    set on 0
    foreach pin [lreverse [[$end path] pins]] {
        if {$pin eq $start} {
            set on 1
        }
        if {$on} {
            lappend args -through $pin
        }
    }
    dict set throughs $side $args
}
foreach side {max min} {
    mark "ebb_sta path $side derated"
    report_checks -path_delay $side {*}[dict get $throughs $side] -format full -digits 6 >> $rpt
}
unset_timing_derate
foreach side {max min} {
    mark "ebb_sta path $side underated"
    report_checks -path_delay $side {*}[dict get $throughs $side] -format full -digits 6 >> $rpt
}
mark "ebb_sta done"
