# ebb-anchor: timing of the flow's final layout at one corner (openroad -exit flow/sta.tcl),
# run by flow/run.tcl once for each corner that it times (ss at -40 C, ss at 100 C, ff), so that
# one corner is loaded at a time and the clocks' latencies and the port budgets' mean arrival are
# that corner's alone.
#
# Reads (environment): EBB_LIB (the corner's Liberty), EBB_ODB (6_final.odb), EBB_SPEF
# (6_final.spef, the flow's own extraction), EBB_SDC (flow/ebb_ctrl.sdc, read with the tree
# built, and with ::ebb_liberty_corner set to the Liberty's name, so that fb gets this corner's
# period), EBB_REPORT (the report to write).
# Writes EBB_REPORT, in this order:
#   "ebb_sta corner LIBFILE"
#   "ebb_sta check_setup" ... "ebb_sta check_setup end": check_setup -verbose's findings (none
#     when every endpoint is constrained and no loop or clock is missing)
#   "ebb_sta clocks" ... "ebb_sta clocks end": one line a clock, as a Tcl list
#     {clock NAME PERIOD_NS GENERATED REGISTERS} (GENERATED 1 for a generated clock; REGISTERS the
#     number of registers that the clock reaches)
#   report_worst_slack -max and -min (6 digits): setup-type (setup, recovery, max delay) and
#     hold-type (hold, removal) worst slack
#   "ebb_sta slack by clock" ... "ebb_sta slack by clock end": one line a side and pair of
#     clocks, {slack SIDE LAUNCH CAPTURE SLACK_NS ENDPOINTS WORST_PIN} (SIDE max or min; every
#     endpoint's worst path, grouped by the clock that launches it (an input port's: the clock of
#     its input delay) and the clock that captures it (a max delay's endpoint: its register's))
#   "ebb_sta crossings" ... "ebb_sta crossings end": what each crossing and exception covers, one
#     line each, {crossing NAME MAX PATH_DELAY MIN PINS}: the number of endpoints with a max path
#     in it, how many of those are max delay checks (set_max_delay), the number with a timed min
#     path, and the max paths' endpoints. NAME is fb2_clk_ref, rst_n, clk_ref_fb, clk_ref_fb2,
#     fb_clk_ref, fb_fb2 or fb2_fb (-from the first clock -to the second; rst_n: -from the port).
#   the derate read back: the worst max path and the worst min path, each reported in full
#     (9 digits, so that rounding stays far below the derate) as timed ("ebb_sta path max derated") and then, through the same pins, with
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
set ::ebb_liberty_corner [file rootname [file tail $::env(EBB_LIB)]]
read_sdc $::env(EBB_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(EBB_SPEF)

mark "ebb_sta check_setup"
check_setup -verbose >> $rpt
mark "ebb_sta check_setup end"

mark "ebb_sta clocks"
foreach clk [all_clocks] {
    set name [get_name $clk]
    mark [list clock $name [format %.6f [get_property $clk period]] \
              [expr {[get_property $clk is_generated] ? 1 : 0}] \
              [llength [all_registers -clock $name]]]
}
mark "ebb_sta clocks end"

report_worst_slack -max -digits 6 >> $rpt
report_worst_slack -min -digits 6 >> $rpt

# seconds (the path ends' unit) to ns, 6 digits
proc ns {t} {
    return [format %.6f [expr {$t * 1e9}]]
}

# Every endpoint's worst path of one side (max or min), ARGS narrowing them as in
# find_timing_paths (-from, -to).
proc path_ends {side args} {
    return [find_timing_paths -path_delay $side -group_path_count 1000000 \
                -endpoint_path_count 1 -sort_by_slack {*}$args]
}

mark "ebb_sta slack by clock"
foreach side {max min} {
    set worst {}
    set count {}
    foreach pe [path_ends $side] {
        set from [get_property $pe startpoint_clock]
        set to [$pe target_clk]
        set key [list [expr {$from eq "" || $from eq "NULL" ? "none" : [get_name $from]}] \
                     [expr {$to eq "NULL" ? "none" : [get_name $to]}]]
        dict incr count $key
        if {![dict exists $worst $key] || [$pe slack] < [lindex [dict get $worst $key] 0]} {
            dict set worst $key [list [$pe slack] [get_full_name [$pe pin]]]
        }
    }
    foreach key [lsort [dict keys $worst]] {
        lassign [dict get $worst $key] slack pin
        mark [list slack $side {*}$key [ns $slack] [dict get $count $key] $pin]
    }
}
mark "ebb_sta slack by clock end"

mark "ebb_sta crossings"
foreach {name from} {
    fb2_clk_ref {-from [get_clocks fb2] -to [get_clocks clk_ref]}
    rst_n       {-from [get_ports rst_n]}
    clk_ref_fb  {-from [get_clocks clk_ref] -to [get_clocks fb]}
    clk_ref_fb2 {-from [get_clocks clk_ref] -to [get_clocks fb2]}
    fb_clk_ref  {-from [get_clocks fb] -to [get_clocks clk_ref]}
    fb_fb2      {-from [get_clocks fb] -to [get_clocks fb2]}
    fb2_fb      {-from [get_clocks fb2] -to [get_clocks fb]}
} {
    set from [subst $from]
    set pins {}
    set delays 0
    foreach pe [path_ends max {*}$from] {
        lappend pins [get_full_name [$pe pin]]
        if {[$pe is_path_delay]} {
            incr delays
        }
    }
    set nmin [llength [path_ends min {*}$from]]
    mark [list crossing $name [llength $pins] $delays $nmin [lsort $pins]]
}
mark "ebb_sta crossings end"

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
    report_checks -path_delay $side {*}[dict get $throughs $side] -format full -digits 9 >> $rpt
}
unset_timing_derate
foreach side {max min} {
    mark "ebb_sta path $side underated"
    report_checks -path_delay $side {*}[dict get $throughs $side] -format full -digits 9 >> $rpt
}
mark "ebb_sta done"
