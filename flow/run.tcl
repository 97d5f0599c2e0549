# ebb-anchor: the control logic ebb_ctrl through the kit's stock OpenROAD flow, and its figures.
#
#   tclsh flow/run.tcl                 (from anywhere; bench `flow`; about 7 minutes)
#
# Runs: the stock OpenROAD-flow-scripts Makefile ($FLOW_HOME, default /opt/orfs/flow) on
# flow/config.mk (platform sky130hd, corners slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V,
# -40 C), SDC flow/ebb_ctrl.sdc), from synthesis to the final layout, in three calls: up to the
# clock tree on one core, global and detailed routing on two, the final step on one. Its
# WORK_HOME (results, logs, reports, objects) is $SIGNOFF_DIR/orfs when SIGNOFF_DIR is set, else
# build/flow/work/orfs; it is emptied first, and is never inside $FLOW_HOME nor among the
# project's sources (inside the project, only under build/). Then flow/sta.tcl times 6_final.odb
# with the flow's own extraction (6_final.spef) and flow/ebb_ctrl.sdc, one corner's Liberty alone
# at a time: the flow's slow and fast Liberty (read back with make print-VAR) and ss at 1.60 V,
# 100 C (EBB_SLOW_HOT_LIB_FILES in flow/config.mk), each with its own fb period (the SDC's table).
#
# Prints, only when every step passed and every figure was read:
#   setup_slack_ss_ns, hold_slack_ss_ns   worst setup-type (setup, recovery, max delay) and
#                                          hold-type (hold, removal) slack at ss: the worse of
#                                          ss -40 C and ss 100 C
#   setup_slack_ss_n40c_ns, hold_slack_ss_n40c_ns, setup_slack_ss_100c_ns, hold_slack_ss_100c_ns
#                                          the same at each of the two ss corners
#   setup_slack_ff_ns, hold_slack_ff_ns   the same at the fast corner
#   derate_pct      the derate the timing applied, read back: at each corner the worst max and
#                   min path, reported as timed and again with the derates unset; the smallest of
#                   (late ratio - 1) and (1 - early ratio) over every corner, in %
#   route_violations  the detailed router's last count (its log), which its DRC report must match
# and, as lines for the log (no figures): each corner's clocks and periods, its worst setup and
# hold slack by capturing clock, and what each crossing and exception covers.
# Otherwise an ERROR line and exit 1, and no figure: a failed make step, a missing or garbled
# report, an unparsed line, a figure not found, a clock set other than clk_ref, fb and fb2 (fb2
# at twice fb's period), a crossing or exception that covers other endpoints than it should
# (flowrun::expected_crossings).
#
# Procs (namespace flowrun), for tests (tests/test_flow.tcl):
#   flowrun::worst_slack TEXT SIDE      -> the number of "worst slack SIDE N" (SIDE max or min)
#   flowrun::section TEXT NAME          -> the lines between "ebb_sta NAME" and "ebb_sta NAME end"
#   flowrun::check_setup TEXT           -> the lines check_setup printed (between its markers)
#   flowrun::clocks TEXT                -> dict NAME {period P generated G registers R}
#   flowrun::clock_slacks TEXT          -> dict SIDE {LAUNCH>CAPTURE {slack S endpoints N pin PIN}}
#   flowrun::crossings TEXT             -> dict NAME {max N path_delay M min K pins PINS}
#   flowrun::check_clocks CLOCKS        -> fails unless clk_ref, fb and fb2 = fb / 2 (generated)
#   flowrun::check_crossings CROSSINGS CLOCKS -> fails unless each is as flowrun::expected_crossings
#   flowrun::path_section TEXT SIDE KIND -> one path report (KIND derated or underated)
#   flowrun::data_path SECTION          -> {pins delay}: the data path's pins and the sum of the
#                                          increments of its cell pins (ports left out)
#   flowrun::derate_pct TEXT            -> {late_pct early_pct} read back from a corner's report
#   flowrun::corner_figures PATH LIB    -> dict setup hold late_pct early_pct clocks slacks
#                                          crossings of a corner's report, which must name LIB as
#                                          the Liberty it was timed with
#   flowrun::route_violations LOG DRC   -> the router's final violation count
#   flowrun::figures CORNERS LOG DRC    -> dict of the figures; CORNERS is a dict
#                                          {ss_n40c {REPORT LIB} ss_100c {REPORT LIB} ff {REPORT LIB}}
#   flowrun::corner_lines NAME FIGURES  -> the log's lines for one corner (corner_figures' dict)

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

# The lines between "ebb_sta NAME" and "ebb_sta NAME end" (blank lines left out); each marker
# exactly once.
proc flowrun::section {text name} {
    set lines [split $text "\n"]
    set a [lsearch -all -exact $lines "ebb_sta $name"]
    set b [lsearch -all -exact $lines "ebb_sta $name end"]
    if {[llength $a] != 1 || [llength $b] != 1 || $b < $a} {
        fail "the report has no single $name section"
    }
    set out {}
    foreach line [lrange $lines [expr {$a + 1}] [expr {$b - 1}]] {
        if {[string trim $line] ne ""} {
            lappend out $line
        }
    }
    return $out
}

proc flowrun::check_setup {text} {
    return [section $text check_setup]
}

# A section's line as a Tcl list whose first word is WORD and that has N words.
proc flowrun::words {line word n} {
    if {[catch {llength $line} len] || $len != $n || [lindex $line 0] ne $word} {
        fail "unparsed line \"$line\" (\"$word\" and [expr {$n - 1}] words expected)"
    }
    return [lrange $line 1 end]
}

proc flowrun::count {value what} {
    if {![string is digit -strict $value]} {
        fail "$what is not a count: \"$value\""
    }
    return [scan $value %d]
}

proc flowrun::clocks {text} {
    set out {}
    foreach line [section $text clocks] {
        lassign [words $line clock 5] name period gen regs
        if {[dict exists $out $name]} {
            fail "clock $name listed twice"
        }
        dict set out $name [dict create period [number $period "clock $name's period"] \
                                generated [count $gen "clock $name's generated flag"] \
                                registers [count $regs "clock $name's register count"]]
    }
    return $out
}

# clk_ref, fb and fb2 alone; fb2 generated, at twice fb's period; every clock reaches a register.
proc flowrun::check_clocks {clocks} {
    set names [lsort [dict keys $clocks]]
    if {$names ne {clk_ref fb fb2}} {
        fail "the clocks are \"$names\", not clk_ref, fb and fb2"
    }
    dict for {name c} $clocks {
        if {[dict get $c registers] < 1} {
            fail "clock $name reaches no register"
        }
        if {[dict get $c generated] != ($name eq "fb2")} {
            fail "clock $name's generated flag is [dict get $c generated]"
        }
    }
    set fb [dict get $clocks fb period]
    set fb2 [dict get $clocks fb2 period]
    if {!($fb > 0) || abs($fb2 - 2.0 * $fb) > 1e-5} {
        fail "fb2's period $fb2 ns is not twice fb's $fb ns"
    }
}

proc flowrun::clock_slacks {text} {
    set out {}
    foreach line [section $text "slack by clock"] {
        lassign [words $line slack 7] side from to slack n pin
        if {$side ni {max min}} {
            fail "unparsed line \"$line\" (side max or min expected)"
        }
        set key "$from>$to"
        if {[dict exists $out $side $key]} {
            fail "the $side slack from $from to $to is listed twice"
        }
        dict set out $side $key [dict create slack [number $slack "the $side slack from $from to $to"] \
                                     endpoints [count $n "the endpoints from $from to $to"] pin $pin]
    }
    foreach side {max min} {
        if {![dict exists $out $side]} {
            fail "the report gives no $side slack by clock"
        }
    }
    return $out
}

proc flowrun::crossings {text} {
    set out {}
    foreach line [section $text crossings] {
        lassign [words $line crossing 6] name nmax ndelay nmin pins
        if {[dict exists $out $name]} {
            fail "crossing $name listed twice"
        }
        set nmax [count $nmax "crossing $name's max paths"]
        if {[catch {llength $pins} np] || $np != $nmax} {
            fail "crossing $name lists [expr {[string is integer -strict $np] ? $np : "unreadable"}] endpoints for $nmax max paths"
        }
        dict set out $name [dict create max $nmax path_delay [count $ndelay "crossing $name's max delays"] \
                                min [count $nmin "crossing $name's min paths"] pins $pins]
    }
    return $out
}

# What each crossing and exception of flow/ebb_ctrl.sdc must cover: {max path_delay min pins},
# where a count "fb2" is the number of registers that fb2 reaches, and pins is a glob that every
# endpoint must match ("" for none).
#   fb2_clk_ref  the 6 Gray bits (CW = 6, rtl/ebb_ctrl.sv) into u_gray_sync's first flops, each a
#                max delay; no timed hold (cut)
#   rst_n        the 4 flops of the two reset synchronisers, each a max delay; no timed removal
#   clk_ref_fb   rst_n's 2 of them in the fb domain (rst_n's arrival counts from clk_ref)
#   fb_fb2       the fb-domain reset into the clears of every register of fb2: recovery, and
#                removal with the multicycle
#   fb2_fb       the divider's own toggle (fb2's source pin is its output)
#   clk_ref_fb2, fb_clk_ref  nothing crosses
proc flowrun::expected_crossings {} {
    return {
        fb2_clk_ref {6 6 0 {u_gray_sync.meta\[*\]*/D}}
        rst_n       {4 4 0 {*u_rst_sync.*/RESET_B}}
        clk_ref_fb  {2 2 0 {u_gray.u_rst_sync.*/RESET_B}}
        clk_ref_fb2 {0 0 0 {}}
        fb_clk_ref  {0 0 0 {}}
        fb_fb2      {fb2 0 fb2 {u_gray.*/RESET_B}}
        fb2_fb      {1 0 1 {u_gray.fb2*/D}}
    }
}

proc flowrun::check_crossings {crossings clocks} {
    set want [expected_crossings]
    set names [lsort [dict keys $crossings]]
    if {$names ne [lsort [dict keys $want]]} {
        fail "the crossings reported are \"$names\", not \"[lsort [dict keys $want]]\""
    }
    set fb2 [dict get $clocks fb2 registers]
    dict for {name w} $want {
        lassign [string map [list fb2 $fb2] [lrange $w 0 2]] nmax ndelay nmin
        set c [dict get $crossings $name]
        foreach {key n} [list max $nmax path_delay $ndelay min $nmin] {
            if {[dict get $c $key] != $n} {
                fail "crossing $name: $key [dict get $c $key], expected $n"
            }
        }
        foreach pin [dict get $c pins] {
            if {![string match [lindex $w 3] $pin]} {
                fail "crossing $name reaches $pin, which is not one of [lindex $w 3]"
            }
        }
    }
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
    set clocks [clocks $text]
    check_clocks $clocks
    set slacks [clock_slacks $text]
    set crossings [crossings $text]
    check_crossings $crossings $clocks
    set setup [worst_slack $text max]
    set hold [worst_slack $text min]
    # the worst by clock is the worst of all
    foreach {side worst} [list max $setup min $hold] {
        set least {}
        dict for {clock d} [dict get $slacks $side] {
            lappend least [dict get $d slack]
        }
        if {abs([tcl::mathfunc::min {*}$least] - $worst) > 1e-5} {
            fail "$path: the worst $side slack by clock, [tcl::mathfunc::min {*}$least], is not the worst slack $worst"
        }
    }
    lassign [derate_pct $text] late early
    return [dict create setup $setup hold $hold late_pct $late early_pct $early \
                clocks $clocks slacks $slacks crossings $crossings]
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

# CORNERS: {ss_n40c {REPORT LIB} ss_100c {REPORT LIB} ff {REPORT LIB}}.
proc flowrun::figures {corners log drc} {
    if {[lsort [dict keys $corners]] ne {ff ss_100c ss_n40c}} {
        fail "the corners are \"[dict keys $corners]\", not ss_n40c, ss_100c and ff"
    }
    set c {}
    set derate {}
    dict for {name rl} $corners {
        lassign $rl rpt lib
        set f [corner_figures $rpt $lib]
        dict set c $name $f
        lappend derate [dict get $f late_pct] [dict get $f early_pct]
    }
    set out [dict create \
                 setup_slack_ss_ns [expr {min([dict get $c ss_n40c setup], [dict get $c ss_100c setup])}] \
                 hold_slack_ss_ns [expr {min([dict get $c ss_n40c hold], [dict get $c ss_100c hold])}] \
                 setup_slack_ss_n40c_ns [dict get $c ss_n40c setup] \
                 hold_slack_ss_n40c_ns [dict get $c ss_n40c hold] \
                 setup_slack_ss_100c_ns [dict get $c ss_100c setup] \
                 hold_slack_ss_100c_ns [dict get $c ss_100c hold] \
                 setup_slack_ff_ns [dict get $c ff setup] hold_slack_ff_ns [dict get $c ff hold] \
                 derate_pct [tcl::mathfunc::min {*}$derate] \
                 route_violations [route_violations $log $drc]]
    dict set out corners $c
    return $out
}

# The log's lines for one corner: its clocks, its slack by clock, its crossings.
proc flowrun::corner_lines {name f} {
    set out {}
    set cl {}
    dict for {clock d} [dict get $f clocks] {
        lappend cl [format "%s %.4f ns (%d registers)" $clock [dict get $d period] [dict get $d registers]]
    }
    lappend out "flow: $name clocks: [join $cl {, }]"
    foreach {side what} {max setup min hold} {
        set sl {}
        dict for {pair d} [dict get $f slacks $side] {
            lappend sl [format "%s %.4f (%s)" $pair [dict get $d slack] [dict get $d pin]]
        }
        lappend out "flow: $name worst $what slack by launching>capturing clock (ns): [join $sl {, }]"
    }
    set cr {}
    dict for {cname d} [dict get $f crossings] {
        lappend cr "$cname [dict get $d max]/[dict get $d path_delay]/[dict get $d min]"
    }
    lappend out "flow: $name crossings (max paths/max delays/min paths): [join $cr {, }]"
    return $out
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
    # One corner loaded at a time, with the Liberty the flow itself used at that corner (and
    # ss at 100 C, which the flow's repair does not load).
    set corners {}
    foreach {name var} {ss_n40c SLOW_LIB_FILES ss_100c EBB_SLOW_HOT_LIB_FILES ff FAST_LIB_FILES} {
        set lib [make_var $flowhome $config $work $var]
        set rpt [file join $out sta_$name.rpt]
        set slog [file join $out sta_$name.log]
        file delete -force $rpt
        set ::env(EBB_LIB) $lib
        set ::env(EBB_ODB) [file join $results 6_final.odb]
        set ::env(EBB_SPEF) [file join $results 6_final.spef]
        set ::env(EBB_SDC) [file join $root flow ebb_ctrl.sdc]
        set ::env(EBB_REPORT) $rpt
        if {[catch {exec openroad -no_init -no_splash -exit [file join $root flow sta.tcl] >& $slog} msg]} {
            fail "the $name corner's timing failed (log $slog):\n[tail_of $slog]"
        }
        dict set corners $name [list $rpt $lib]
    }
    set figs [figures $corners [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]]
    puts "flow: run folder $work, [expr {[clock seconds] - $t0}] s in all"
    dict for {name f} [dict get $figs corners] {
        puts "flow: $name timed with [file tail [lindex [dict get $corners $name] 1]]"
        foreach line [corner_lines $name $f] {
            puts $line
        }
    }
    foreach k {setup_slack_ss_ns hold_slack_ss_ns setup_slack_ss_n40c_ns hold_slack_ss_n40c_ns
               setup_slack_ss_100c_ns hold_slack_ss_100c_ns setup_slack_ff_ns hold_slack_ff_ns} {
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
