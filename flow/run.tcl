# ebb-anchor: the control logic ebb_ctrl through the kit's stock OpenROAD flow, and its figures.
#
#   tclsh flow/run.tcl                 (from anywhere; bench `flow`; about 5.5 minutes)
#
# Runs: the stock OpenROAD-flow-scripts Makefile ($FLOW_HOME, default /opt/orfs/flow) on
# flow/config.mk (platform sky130hd, corners slow and fast, SDC flow/ebb_ctrl.sdc), from synthesis
# to the final layout, in three calls: up to the clock tree on one core, global and detailed
# routing on two, the final step on one. Its WORK_HOME (results, logs, reports, objects) is
# $SIGNOFF_DIR/orfs when SIGNOFF_DIR is set, else build/flow/work/orfs; it is emptied first, and is
# never inside $FLOW_HOME nor among the project's sources (inside the project, only under
# build/). Then flow/sta.tcl times 6_final.odb with the flow's own extraction (6_final.spef) and
# flow/ebb_ctrl.sdc, once with the slow Liberty alone and once with the fast
# one alone (the Liberty files that the flow itself used, read back with make print-VAR).
#
# Prints, only when every step passed and every figure was read:
#   setup_slack_ss_ns, hold_slack_ss_ns   worst setup-type (setup, recovery, max delay) and
#                                          hold-type (hold, removal) slack, slow corner
#   setup_slack_ff_ns, hold_slack_ff_ns   the same at the fast corner
#   derate_pct      the derate the timing applied, read back: at each corner the worst max and
#                   min path, reported as timed and again with the derates unset; the smallest of
#                   (late ratio - 1) and (1 - early ratio) over both corners, in %
#   route_violations  the detailed router's last count (its log), which its DRC report must match
# Otherwise an ERROR line and exit 1, and no figure: a failed make step, a missing or garbled
# report, an unparsed line, a figure not found.
#
# Procs (namespace flowrun), for tests (tests/test_flow.tcl):
#   flowrun::worst_slack TEXT SIDE      -> the number of "worst slack SIDE N" (SIDE max or min)
#   flowrun::check_setup TEXT           -> the lines check_setup printed (between its markers)
#   flowrun::path_section TEXT SIDE KIND -> one path report (KIND derated or underated)
#   flowrun::data_path SECTION          -> {pins delay}: the data path's pins and the sum of the
#                                          increments of its cell pins (ports left out)
#   flowrun::derate_pct TEXT            -> {late_pct early_pct} read back from a corner's report
#   flowrun::corner_figures PATH LIB    -> dict setup hold late_pct early_pct of a corner's report,
#                                          which must name LIB as the Liberty it was timed with
#   flowrun::route_violations LOG DRC   -> the router's final violation count
#   flowrun::figures SLOW SLOWLIB FAST FASTLIB LOG DRC -> dict of the six figures

namespace eval flowrun {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc flowrun::fail {msg} {
    return -code error -errorcode {FLOWRUN FAULT} "flow: $msg"
}

proc flowrun::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $what ($path)"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc flowrun::number {value what} {
    if {![string is double -strict $value] || [string match -nocase "*inf*" $value]
        || [string match -nocase "*nan*" $value]} {
        fail "$what is not a number: \"$value\""
    }
    return [expr {double($value)}]
}

# "worst slack max 0.396912" (report_worst_slack): exactly one such line for SIDE.
proc flowrun::worst_slack {text side} {
    set found {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string match "worst slack $side *" $line]} {
            if {![regexp "^worst slack $side (\\S+)\$" $line -> v]} {
                fail "unparsed line \"$line\""
            }
            lappend found [number $v "worst slack $side"]
        }
    }
    if {[llength $found] != 1} {
        fail "[llength $found] lines \"worst slack $side\" in the report (one expected)"
    }
    return [lindex $found 0]
}

proc flowrun::check_setup {text} {
    set lines [split $text "\n"]
    set a [lsearch -exact $lines "ebb_sta check_setup"]
    set b [lsearch -exact $lines "ebb_sta check_setup end"]
    if {$a < 0 || $b < $a} {
        fail "the report has no check_setup section"
    }
    set out {}
    foreach line [lrange $lines [expr {$a + 1}] [expr {$b - 1}]] {
        if {[string trim $line] ne ""} {
            lappend out $line
        }
    }
    return $out
}

# The text between the marker "ebb_sta path SIDE KIND" and the next "ebb_sta " marker.
proc flowrun::path_section {text side kind} {
    set lines [split $text "\n"]
    set a [lsearch -exact $lines "ebb_sta path $side $kind"]
    if {$a < 0} {
        fail "the report has no path \"$side $kind\""
    }
    set out {}
    foreach line [lrange $lines [expr {$a + 1}] end] {
        if {[string match "ebb_sta *" $line]} {
            return [join $out "\n"]
        }
        lappend out $line
    }
    fail "the path \"$side $kind\" is not followed by a marker (the report is cut short)"
}

# The data path of one report_checks -format full report: from the column header to "data
# arrival time". Pin lines read "INCR TIME EDGE PIN (CELL)"; the only other lines there are
# "clock NAME (rise edge)", "clock network delay (propagated)", "clock source latency" and "input
# external delay"; any other line fails. Ports ("(in)", "(out)") count as pins but not in the
# delay.
proc flowrun::data_path {section} {
    set lines [split $section "\n"]
    if {[lsearch -glob $lines "Startpoint: *"] < 0} {
        fail "a path report without its Startpoint"
    }
    set head [lsearch -regexp $lines {^\s*Delay\s+Time\s+Description\s*$}]
    if {$head < 0} {
        fail "a path report without its column header"
    }
    set pins {}
    set sum 0.0
    set ncell 0
    set done 0
    foreach line [lrange $lines [expr {$head + 1}] end] {
        set t [string trim $line]
        if {$t eq "" || [regexp {^-+$} $t]} {
            continue
        }
        if {[regexp {^(-?[0-9.]+)\s+data arrival time$} $t]} {
            set done 1
            break
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(?:([v^])\s+)?(\S.*)$} $t -> incr time edge what]} {
            fail "unparsed line in a path report: \"$t\""
        }
        set incr [number $incr "a delay in \"$t\""]
        number $time "a time in \"$t\""
        if {$edge ne "" && [regexp {^(\S+) \(([^()]+)\)$} $what -> pin cell]} {
            lappend pins $pin
            if {$cell ni {in out}} {
                set sum [expr {$sum + $incr}]
                incr ncell
            }
        } elseif {![regexp {^(clock \S+ \((rise|fall) edge\)|clock network delay \((propagated|ideal)\)|clock source latency|input external delay)$} $what]} {
            fail "unparsed line in a path report: \"$t\""
        }
    }
    if {!$done} {
        fail "a path report without its data arrival time"
    }
    if {$ncell == 0} {
        fail "a path report without a cell on its data path"
    }
    return [list $pins $sum]
}

proc flowrun::ratio {text side} {
    lassign [data_path [path_section $text $side derated]] p1 d1
    lassign [data_path [path_section $text $side underated]] p2 d2
    if {$p1 ne $p2} {
        fail "the $side path with and without derates runs through different pins"
    }
    if {!($d2 > 0)} {
        fail "the $side path's data delay without derates is $d2"
    }
    return [expr {$d1 / $d2}]
}

proc flowrun::derate_pct {text} {
    set late [expr {([ratio $text max] - 1.0) * 100.0}]
    set early [expr {(1.0 - [ratio $text min]) * 100.0}]
    return [list $late $early]
}

proc flowrun::corner_figures {path lib} {
    set text [read_text $path "the timing report"]
    set first [lsearch -inline -glob [split $text "\n"] "ebb_sta corner *"]
    if {![regexp {^ebb_sta corner (\S+)$} $first -> timed]} {
        fail "$path has no corner line"
    }
    if {[file tail $timed] ne [file tail $lib]} {
        fail "$path was timed with [file tail $timed], not [file tail $lib]"
    }
    if {[lsearch -exact [split $text "\n"] "ebb_sta done"] < 0} {
        fail "$path is cut short (no \"ebb_sta done\")"
    }
    set cs [check_setup $text]
    if {[llength $cs] > 0} {
        fail "check_setup in $path: [join $cs {; }]"
    }
    lassign [derate_pct $text] late early
    return [dict create setup [worst_slack $text max] hold [worst_slack $text min] \
                late_pct $late early_pct $early]
}

# The detailed router's log: its last "Number of violations = N." after which routing completed;
# its DRC report (5_route_drc.rpt) must hold as many "violation type:" entries.
proc flowrun::route_violations {log drc} {
    set text [read_text $log "the detailed router's log"]
    set rpt [read_text $drc "the detailed router's DRC report"]
    set n {}
    set complete 0
    foreach line [split $text "\n"] {
        if {[string match "*Number of violations*" $line]} {
            if {![regexp {Number of violations = ([0-9]+)\.?\s*$} $line -> n]} {
                fail "unparsed line in the router's log: \"[string trim $line]\""
            }
            set complete 0
        } elseif {[string match "*Complete detail routing*" $line]} {
            set complete 1
        }
    }
    if {$n eq ""} {
        fail "the router's log gives no number of violations"
    }
    if {!$complete} {
        fail "the router's log does not show detailed routing completed after its last count"
    }
    set listed 0
    foreach line [split $rpt "\n"] {
        if {[regexp {^\s*violation type:} $line]} {
            incr listed
        }
    }
    if {$listed != $n} {
        fail "the router's log counts $n violations, its DRC report lists $listed"
    }
    return $n
}

proc flowrun::figures {slow slowlib fast fastlib log drc} {
    set s [corner_figures $slow $slowlib]
    set f [corner_figures $fast $fastlib]
    set derate [tcl::mathfunc::min [dict get $s late_pct] [dict get $s early_pct] \
                    [dict get $f late_pct] [dict get $f early_pct]]
    return [dict create \
                setup_slack_ss_ns [dict get $s setup] hold_slack_ss_ns [dict get $s hold] \
                setup_slack_ff_ns [dict get $f setup] hold_slack_ff_ns [dict get $f hold] \
                derate_pct $derate route_violations [route_violations $log $drc]]
}

proc flowrun::tail_of {path} {
    if {![file readable $path]} {
        return ""
    }
    set f [open $path r]
    set lines [split [string trimright [read $f]] "\n"]
    close $f
    return [join [lrange $lines end-15 end] "\n"]
}

# make -f $FLOW_HOME/Makefile ... TARGET, in WORK, its output to LOG.
proc flowrun::make {flowhome config work cores target log} {
    set t0 [clock seconds]
    set code [catch {
        exec make -f [file join $flowhome Makefile] DESIGN_CONFIG=$config WORK_HOME=$work \
            NUM_CORES=$cores $target >& $log
    } msg]
    if {$code} {
        fail "make $target failed (log $log):\n[tail_of $log]"
    }
    puts "flow: make $target ($cores core(s)) done in [expr {[clock seconds] - $t0}] s"
}

proc flowrun::make_var {flowhome config work name} {
    if {[catch {exec make -s -f [file join $flowhome Makefile] DESIGN_CONFIG=$config \
                    WORK_HOME=$work print-$name 2>@1} out]} {
        fail "make print-$name failed: $out"
    }
    foreach line [split $out "\n"] {
        if {[regexp "^$name: (\\S+)\\s*\$" $line -> v]} {
            return $v
        }
    }
    fail "make print-$name gave no single file: $out"
}

proc flowrun::main {} {
    variable root
    cd $root
    set flowhome [expr {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""
                        ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    set flowhome [file normalize $flowhome]
    if {![file isfile [file join $flowhome Makefile]]} {
        fail "no OpenROAD flow at $flowhome (FLOW_HOME)"
    }
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    set out [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""
                   ? $::env(SIGNOFF_DIR) : [file join $root build flow work]}]
    set out [file normalize $out]
    set work [file join $out orfs]
    if {[string first "$flowhome/" "$work/"] == 0} {
        fail "the run folder $work lies inside FLOW_HOME"
    }
    # inside the project only under build/ (which git ignores), never among its sources
    if {[string first "$root/" "$work/"] == 0 && [string first "$root/build/" "$work/"] != 0} {
        fail "the run folder $work lies among the project's sources (use build/ or SIGNOFF_DIR)"
    }
    set config [file join $root flow config.mk]
    file delete -force $work
    file mkdir $work
    set ::env(TMPDIR) /tmp
    set ::env(FLOW_HOME) $flowhome
    cd $work
    set t0 [clock seconds]
    make $flowhome $config $work 1 cts [file join $out make_cts.log]
    make $flowhome $config $work 2 route [file join $out make_route.log]
    make $flowhome $config $work 1 finish [file join $out make_finish.log]
    set results [file join $work results sky130hd ebb_ctrl base]
    set logs [file join $work logs sky130hd ebb_ctrl base]
    set reports [file join $work reports sky130hd ebb_ctrl base]
    foreach f {6_final.odb 6_final.spef} {
        if {![file isfile [file join $results $f]]} {
            fail "the flow wrote no $f in $results"
        }
    }
    # One corner loaded at a time, with the Liberty the flow itself used at that corner.
    set libs {}
    foreach corner {slow fast} {
        set lib [make_var $flowhome $config $work [string toupper $corner]_LIB_FILES]
        dict set libs $corner $lib
        set rpt [file join $out sta_$corner.rpt]
        set slog [file join $out sta_$corner.log]
        file delete -force $rpt
        set ::env(EBB_LIB) $lib
        set ::env(EBB_ODB) [file join $results 6_final.odb]
        set ::env(EBB_SPEF) [file join $results 6_final.spef]
        set ::env(EBB_SDC) [file join $root flow ebb_ctrl.sdc]
        set ::env(EBB_REPORT) $rpt
        if {[catch {exec openroad -no_init -no_splash -exit [file join $root flow sta.tcl] >& $slog} msg]} {
            fail "the $corner corner's timing failed (log $slog):\n[tail_of $slog]"
        }
    }
    set figs [figures [file join $out sta_slow.rpt] [dict get $libs slow] \
                  [file join $out sta_fast.rpt] [dict get $libs fast] \
                  [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]]
    puts "flow: run folder $work, [expr {[clock seconds] - $t0}] s in all"
    foreach k {setup_slack_ss_ns hold_slack_ss_ns setup_slack_ff_ns hold_slack_ff_ns} {
        puts [format "%s = %.4f" $k [dict get $figs $k]]
    }
    puts [format "derate_pct = %.2f" [dict get $figs derate_pct]]
    puts "route_violations = [dict get $figs route_violations]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flowrun::main} msg]} {
        puts "ERROR: $msg"
        exit 1
    }
    exit 0
}
