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
    return [dict get {ss_n40c /nokit/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
                      ss_100c /nokit/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
                      ff /nokit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib} $corner]
}

# {ss_n40c {REPORT LIB} ss_100c {...} ff {...}} from three case names
proc tests::flow_corners {n40c hot ff} {
    return [dict create ss_n40c [list [flow_case $n40c] [flow_lib ss_n40c]] \
                ss_100c [list [flow_case $hot] [flow_lib ss_100c]] \
                ff [list [flow_case $ff] [flow_lib ff]]]
}

proc tests::flow_figures {n40c hot ff} {
    return [flowrun::figures [flow_corners $n40c $hot $ff] \
                [flow_case route_clean.log] [flow_case route_drc_clean.rpt]]
}

# TEXT with FROM replaced by TO, which must be there
proc tests::flow_edit {text from to} {
    set out [string map [list $from $to] $text]
    if {$out eq $text} {
        error "the case no longer holds \"$from\", which this test edits"
    }
    return $out
}

# TEXT written to a file of a fresh folder; its path
proc tests::flow_file {text} {
    set path [file join [tmpdir] edited.rpt]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# ---- slacks

proc tests::test_flow_slacks {} {
    set s [flowrun::corner_figures [flow_case sta_ss_n40c.rpt] [flow_lib ss_n40c]]
    near [dict get $s setup] 0.614713 1e-6 "ss -40 C setup slack"
    near [dict get $s hold] 0.037422 1e-6 "ss -40 C hold slack"
    set h [flowrun::corner_figures [flow_case sta_ss_100c.rpt] [flow_lib ss_100c]]
    near [dict get $h setup] 1.712532 1e-6 "ss 100 C setup slack"
    near [dict get $h hold] 0.141817 1e-6 "ss 100 C hold slack"
    set f [flowrun::corner_figures [flow_case sta_ff.rpt] [flow_lib ff]]
    near [dict get $f setup] 1.469568 1e-6 "ff setup slack"
    near [dict get $f hold] 0.075347 1e-6 "ff hold slack"
    set n [flowrun::corner_figures [flow_case sta_ss_n40c_tight.rpt] [flow_lib ss_n40c]]
    near [dict get $n setup] -0.585287 1e-6 "a negative setup slack stays negative"
    near [dict get $n hold] -0.112578 1e-6 "a negative hold slack stays negative"
}

proc tests::test_flow_worst_slack_lines {} {
    equal [flowrun::worst_slack "x\nworst slack max -0.25\nworst slack min 0.5\n" max] -0.25 "max"
    equal [flowrun::worst_slack "worst slack min 0.5\nworst slack max -0.25\n" min] 0.5 "min, other order"
    fails "*not a number*" {flowrun::worst_slack "worst slack max INF\n" max} "an infinite slack (no path)"
    fails "*0 lines*" {flowrun::worst_slack "worst slack min 0.5\n" max} "no max line"
    fails "*2 lines*" {flowrun::worst_slack "worst slack max 0.1\nworst slack max 0.2\n" max} "two max lines"
    fails "*unparsed*" {flowrun::worst_slack "worst slack max 0.1 ns\n" max} "a line with a unit after it"
}

# ---- clocks: fb at each corner's own period, fb2 generated at twice it (the cases were timed
# with the SDC of commit eef2a89, whose oscillator figures gave fb 3.6 ns at ss and 2.1 ns at ff;
# test_flow_sdc_periods has the SDC's periods as they are now)

proc tests::test_flow_clocks {} {
    set c [flowrun::clocks [flow_text sta_ss_n40c.rpt]]
    equal [lsort [dict keys $c]] {clk_ref fb fb2} "the clocks"
    near [dict get $c clk_ref period] 10.0 1e-9 "clk_ref's period"
    near [dict get $c fb period] 3.6 1e-9 "fb's period at ss in the case (its SDC's ss row)"
    near [dict get $c fb2 period] 7.2 1e-9 "fb2's period at ss"
    equal [dict get $c fb2 generated] 1 "fb2 generated"
    equal [dict get $c fb generated] 0 "fb not generated"
    equal [dict get $c clk_ref registers] 192 "clk_ref's registers"
    equal [dict get $c fb registers] 3 "fb's registers (the divider and the reset synchroniser)"
    equal [dict get $c fb2 registers] 11 "fb2's registers (the count)"
    flowrun::check_clocks $c
    set c [flowrun::clocks [flow_text sta_ss_100c.rpt]]
    near [dict get $c fb period] 3.6 1e-9 "fb's period at ss 100 C: ss's row too"
    set c [flowrun::clocks [flow_text sta_ff.rpt]]
    near [dict get $c fb period] 2.1 1e-9 "fb's period at ff"
    near [dict get $c fb2 period] 4.2 1e-9 "fb2's period at ff"
    flowrun::check_clocks $c
}

proc tests::test_flow_bad_clocks {} {
    set text [flow_text sta_ss_n40c.rpt]
    set fb2 "clock fb2 7.200000 1 11\n"
    fails "*the clocks are \"clk_ref fb\"*" {
        flowrun::check_clocks [flowrun::clocks [flow_edit $text $fb2 ""]]
    } "no fb2"
    fails "*fb2's period 3.6 ns is not twice fb's 3.6 ns*" {
        flowrun::check_clocks [flowrun::clocks [flow_edit $text $fb2 "clock fb2 3.600000 1 11\n"]]
    } "fb2 at fb's period"
    fails "*clock fb2's generated flag is 0*" {
        flowrun::check_clocks [flowrun::clocks [flow_edit $text $fb2 "clock fb2 7.200000 0 11\n"]]
    } "fb2 not generated"
    fails "*clock fb2 reaches no register*" {
        flowrun::check_clocks [flowrun::clocks [flow_edit $text $fb2 "clock fb2 7.200000 1 0\n"]]
    } "fb2 reaching nothing"
    fails "*the clocks are \"clk_ref fb fb2 fb3\"*" {
        flowrun::check_clocks [flowrun::clocks [flow_edit $text $fb2 "$fb2[string map {fb2 fb3} $fb2]"]]
    } "a clock too many"
    fails "*clock fb2 listed twice*" {flowrun::clocks [flow_edit $text $fb2 "$fb2$fb2"]} "fb2 twice"
    fails "*clock fb2's period is not a number: \"7.2x0000\"*" {
        flowrun::clocks [flow_edit $text $fb2 "clock fb2 7.2x0000 1 11\n"]
    } "a garbled period"
    fails "*unparsed line \"clock fb2 7.200000 1\"*" {
        flowrun::clocks [flow_edit $text $fb2 "clock fb2 7.200000 1\n"]
    } "a clock line cut short"
    fails "*no single clocks section*" {flowrun::clocks [flow_text sta_old_format.rpt]} \
        "a report without the section"
}

# ---- the SDC's fb periods (flow/ebb_ctrl.sdc's period block, evaluated alone)

# A fresh interpreter holding the SDC's block from "# ---- fb's fastest period" to "# ---- fb's
# period: end" (each marker once), with FMAX in place of its fmax_mhz table when given, and
# ::ebb_liberty_corner set to LIB unless LIB is "-".
proc tests::sdc_period_interp {lib {fmax {}}} {
    set text [flowrun::read_text [file join [root] flow ebb_ctrl.sdc] "the SDC"]
    set a [string first "# ---- fb's fastest period" $text]
    set b [string first "# ---- fb's period: end" $text]
    if {$a < 0 || $b < $a || [string first "# ---- fb's fastest period" $text [expr {$a + 1}]] >= 0
        || [string first "# ---- fb's period: end" $text [expr {$b + 1}]] >= 0} {
        error "the SDC has no single period block"
    }
    set i [interp create]
    $i eval [string range $text $a [expr {$b - 1}]]
    if {$fmax ne ""} {
        $i eval [list set ::ebb_sdc::fmax_mhz $fmax]
    }
    if {$lib ne "-"} {
        $i eval [list set ::ebb_liberty_corner $lib]
    }
    return $i
}

proc tests::sdc_period {lib {fmax {}}} {
    set i [sdc_period_interp $lib $fmax]
    set code [catch {$i eval ::ebb_sdc::period} r]
    interp delete $i
    if {$code} {
        error $r
    }
    return $r
}

# By hand: 4 / (1.05 x 1259.78 MHz) = 3.024 ns, down to 50 ps 3.00; 4 / (1.05 x 1973.66 MHz) =
# 1.930 ns, down to 1.90 (rounding to the nearest would give 1.95).
proc tests::test_flow_sdc_periods {} {
    near [sdc_period sky130_fd_sc_hd__ss_n40C_1v60] 3.00 1e-9 "fb at ss -40 C"
    near [sdc_period sky130_fd_sc_hd__ss_100C_1v60] 3.00 1e-9 "fb at ss 100 C: ss's row"
    near [sdc_period sky130_fd_sc_hd__ff_n40C_1v95] 1.90 1e-9 "fb at ff (rounded down)"
    near [sdc_period -] 1.90 1e-9 "no corner named: the tightest, ff's"
    near [sdc_period ""] 1.90 1e-9 "an empty corner: the tightest"
    # the tightest whichever row is first and whichever is faster
    near [sdc_period - {ff 1973.66 ss 1259.78}] 1.90 1e-9 "rows the other way round"
    near [sdc_period - {ss 1973.66 ff 1259.78}] 1.90 1e-9 "ss the faster: its row"
    near [sdc_period sky130_fd_sc_hd__ff_n40C_1v95 {ss 1973.66 ff 1259.78}] 3.00 1e-9 \
        "ff's own row, not the tightest"
    fails "*no fb period for the Liberty corner \"sky130_fd_sc_hd__tt_025C_1v80\"*" {
        sdc_period sky130_fd_sc_hd__tt_025C_1v80
    } "a corner without a row"
    fails "*no fb period for the Liberty corner \"ss_n40C\"*" {sdc_period ss_n40C} \
        "a name that is not a Liberty corner's"
}

# The header's table gives, for each row of fmax_mhz, the same frequency and the period that
# fb_period gives, and fb2 at twice it.
proc tests::test_flow_sdc_table {} {
    set text [flowrun::read_text [file join [root] flow ebb_ctrl.sdc] "the SDC"]
    set i [sdc_period_interp -]
    set fmax [$i eval {set ::ebb_sdc::fmax_mhz}]
    equal [lsort [dict keys $fmax]] {ff ss} "the SDC's rows"
    dict for {c f} $fmax {
        set rows [regexp -all -inline -line "^#\\s+$c\\s+(\\S+) MHz .* (\\S+) ns\\s+(\\S+) ns\\s*\$" $text]
        if {[llength $rows] != 4} {
            error "the SDC's header has no single table row for $c"
        }
        lassign $rows -> head timed fb2
        near $head $f 1e-9 "the header's band 0 at $c"
        near $timed [$i eval [list ::ebb_sdc::fb_period $c]] 1e-9 "the header's fb timed at $c"
        near $fb2 [expr {2.0 * $timed}] 1e-9 "the header's fb2 at $c"
    }
    interp delete $i
}

# ---- slack by clock: launching > capturing clock

proc tests::test_flow_clock_slacks {} {
    set s [flowrun::clock_slacks [flow_text sta_ss_n40c.rpt]]
    equal [lsort [dict keys [dict get $s max]]] \
        {clk_ref>clk_ref clk_ref>fb fb2>clk_ref fb2>fb fb2>fb2 fb>fb fb>fb2} "the max pairs"
    near [dict get $s max fb2>fb2 slack] 4.035658 1e-6 "the Gray count (fb2 to bin), ss -40 C"
    equal [dict get $s max fb2>fb2 endpoints] 11 "its endpoints"
    equal [dict get $s max fb2>fb2 pin] {u_gray.bin[5]$_DFF_PN0_/D} "its worst endpoint"
    near [dict get $s max clk_ref>clk_ref slack] 0.614713 1e-6 "REF's logic, ss -40 C"
    equal [dict get $s max clk_ref>clk_ref endpoints] 405 "REF's endpoints"
    near [dict get $s max fb2>clk_ref slack] 2.339348 1e-6 "the Gray bits' max delay"
    near [dict get $s min fb>fb slack] 0.037422 1e-6 "the divider's clear, hold"
    near [dict get $s min fb2>fb2 slack] 0.960476 1e-6 "fb2's hold, ss -40 C"
    set h [flowrun::clock_slacks [flow_text sta_ss_100c.rpt]]
    near [dict get $h max fb2>fb2 slack] 4.223398 1e-6 "the Gray count, ss 100 C"
    near [dict get $h max clk_ref>clk_ref slack] 1.712532 1e-6 "REF's logic, ss 100 C"
    near [dict get $h min fb2>fb2 slack] 0.932762 1e-6 "fb2's hold, ss 100 C (below -40 C's)"
    set f [flowrun::clock_slacks [flow_text sta_ff.rpt]]
    near [dict get $f max fb2>fb slack] 1.469568 1e-6 "the divider's toggle at ff"
}

proc tests::test_flow_bad_clock_slacks {} {
    set text [flow_text sta_ss_n40c.rpt]
    set line "slack max fb2 fb2 4.035658 11 {u_gray.bin\[5\]\$_DFF_PN0_/D}"
    fails "*the max slack from fb2 to fb2 is not a number: \"4.03x658\"*" {
        flowrun::clock_slacks [flow_edit $text $line [string map {4.035658 4.03x658} $line]]
    } "a garbled slack"
    fails "*unparsed line \"slack mid fb2*" {
        flowrun::clock_slacks [flow_edit $text $line [string map {"slack max" "slack mid"} $line]]
    } "a side neither max nor min"
    fails "*the max slack from fb2 to fb2 is listed twice*" {
        flowrun::clock_slacks [flow_edit $text $line "$line\n$line"]
    } "a pair twice"
    fails "*the endpoints from fb2 to fb2 is not a count: \"eleven\"*" {
        flowrun::clock_slacks [flow_edit $text $line [string map {" 11 " " eleven "} $line]]
    } "a garbled count"
    fails "*unparsed line*" {
        flowrun::clock_slacks [flow_edit $text $line "slack max fb2 fb2 4.035658 11"]
    } "a line without its pin"
    # a pair's slack below the report's worst: the two readings disagree
    set path [flow_file [flow_edit $text $line [string map {4.035658 0.500000} $line]]]
    fails "*the worst max slack by clock, 0.5, is not the worst slack 0.614713*" {
        flowrun::corner_figures $path [flow_lib ss_n40c]
    } "slack by clock against the worst slack"
    if {[regsub -all -line {^slack min .*\n} $text "" nomin] != 5} {
        error "the case no longer holds the five min lines that this test removes"
    }
    fails "*the report gives no min slack by clock*" {flowrun::clock_slacks $nomin} "no min lines"
}

# ---- crossings and exceptions

proc tests::test_flow_crossings {} {
    set text [flow_text sta_ss_n40c.rpt]
    set x [flowrun::crossings $text]
    equal [dict get $x fb2_clk_ref max] 6 "the Gray bits' endpoints"
    equal [dict get $x fb2_clk_ref path_delay] 6 "each a max delay"
    equal [dict get $x fb2_clk_ref min] 0 "their hold cut"
    equal [lindex [dict get $x fb2_clk_ref pins] 5] {u_gray_sync.meta[5]$_DFF_PN0_/D} "the last bit's endpoint"
    equal [dict get $x rst_n max] 4 "rst_n's endpoints"
    equal [dict get $x fb_fb2 max] 11 "fb's reset into the count's clears"
    equal [dict get $x fb_fb2 min] 11 "their removal, timed"
    equal [dict get $x fb2_fb max] 1 "the divider's toggle"
    equal [dict get $x fb_clk_ref max] 0 "nothing from fb to clk_ref"
    flowrun::check_crossings $x [flowrun::clocks $text]
    foreach name {sta_ss_100c.rpt sta_ff.rpt} {
        set t [flow_text $name]
        flowrun::check_crossings [flowrun::crossings $t] [flowrun::clocks $t]
    }
}

proc tests::test_flow_bad_crossings {} {
    set text [flow_text sta_ss_n40c.rpt]
    set clocks [flowrun::clocks $text]
    set gray [lsearch -inline -glob [split $text "\n"] "crossing fb2_clk_ref *"]
    set five [list crossing fb2_clk_ref 5 5 0 [lrange [lindex $gray 5] 0 4]]
    fails "*crossing fb2_clk_ref: max 5, expected 6*" {
        flowrun::check_crossings [flowrun::crossings [flow_edit $text $gray $five]] $clocks
    } "a Gray bit missing"
    fails "*crossing fb2_clk_ref: path_delay 5, expected 6*" {
        flowrun::check_crossings [flowrun::crossings [flow_edit $text $gray [lreplace $gray 3 3 5]]] $clocks
    } "a Gray bit not under the max delay"
    fails "*crossing fb2_clk_ref: min 6, expected 0*" {
        flowrun::check_crossings [flowrun::crossings [flow_edit $text $gray [lreplace $gray 4 4 6]]] $clocks
    } "the Gray bits' hold timed"
    fails "*crossing fb2_clk_ref lists 5 endpoints for 6 max paths*" {
        flowrun::crossings [flow_edit $text $gray [lreplace $five 2 2 6]]
    } "a count that its list does not hold"
    set rst [lsearch -inline -glob [split $text "\n"] "crossing rst_n *"]
    set odd [lreplace $rst 5 5 [lreplace [lindex $rst 5] 0 0 {u_lock.locked$_DFFE_PN0P_/RESET_B}]]
    fails "*crossing rst_n reaches u_lock.locked\$_DFFE_PN0P_/RESET_B, which is not one of*" {
        flowrun::check_crossings [flowrun::crossings [flow_edit $text $rst $odd]] $clocks
    } "rst_n reaching another flop"
    set none "crossing fb_clk_ref 0 0 0 {}"
    fails "*crossing fb_clk_ref: max 1, expected 0*" {
        flowrun::check_crossings [flowrun::crossings [flow_edit $text $none \
            "crossing fb_clk_ref 1 0 1 {{u_lock.locked\$_DFFE_PN0P_/D}}"]] $clocks
    } "a new crossing from fb"
    fails "*crossing fb_fb2: max 11, expected 12*" {
        flowrun::check_crossings [flowrun::crossings $text] \
            [dict set clocks fb2 registers 12]
    } "fb's reset missing one of fb2's registers"
    fails "*the crossings reported are*" {
        flowrun::check_crossings [flowrun::crossings [flow_edit $text "$none\n" ""]] $clocks
    } "a crossing left out"
    fails "*crossing fb_clk_ref listed twice*" {
        flowrun::crossings [flow_edit $text $none "$none\n$none"]
    } "a crossing twice"
    fails "*unparsed line \"crossing fb_clk_ref 0 0 0\"*" {
        flowrun::crossings [flow_edit $text $none "crossing fb_clk_ref 0 0 0"]
    } "a crossing without its pins"
    fails "*no single crossings section*" {flowrun::crossings [flow_text sta_old_format.rpt]} \
        "a report without the section"
}

# ---- the figures: the three corners in their places, the ss figures the worse of the two

proc tests::test_flow_corners_not_swapped {} {
    set d [flow_figures sta_ss_n40c.rpt sta_ss_100c.rpt sta_ff.rpt]
    near [dict get $d setup_slack_ss_n40c_ns] 0.614713 1e-6 "setup_slack_ss_n40c_ns"
    near [dict get $d hold_slack_ss_n40c_ns] 0.037422 1e-6 "hold_slack_ss_n40c_ns"
    near [dict get $d setup_slack_ss_100c_ns] 1.712532 1e-6 "setup_slack_ss_100c_ns"
    near [dict get $d hold_slack_ss_100c_ns] 0.141817 1e-6 "hold_slack_ss_100c_ns"
    near [dict get $d setup_slack_ff_ns] 1.469568 1e-6 "setup_slack_ff_ns from the fast report"
    near [dict get $d hold_slack_ff_ns] 0.075347 1e-6 "hold_slack_ff_ns from the fast report"
    near [dict get $d derate_pct] 5.0 0.001 "derate_pct"
    equal [dict get $d route_violations] 0 "route_violations"
    fails "*timed with sky130_fd_sc_hd__ss_100C_1v60.lib, not sky130_fd_sc_hd__ss_n40C_1v60.lib*" {
        flow_figures sta_ss_100c.rpt sta_ss_n40c.rpt sta_ff.rpt
    } "the ss reports swapped"
    fails "*timed with sky130_fd_sc_hd__ff_n40C_1v95.lib, not sky130_fd_sc_hd__ss_n40C_1v60.lib*" {
        flow_figures sta_ff.rpt sta_ss_100c.rpt sta_ss_n40c.rpt
    } "the slow and the fast report swapped"
    fails "*the corners are*" {
        flowrun::figures [dict remove [flow_corners sta_ss_n40c.rpt sta_ss_100c.rpt sta_ff.rpt] ss_100c] \
            [flow_case route_clean.log] [flow_case route_drc_clean.rpt]
    } "a corner left out"
}

# Unequal slacks both ways round: in the real pair ss -40 C is the worse in setup and hold; with
# the tight report at ss 100 C (clk_ref at 8.8 ns, hold uncertainty 0.2 ns) ss 100 C is.
proc tests::test_flow_ss_worst_both_orders {} {
    set d [flow_figures sta_ss_n40c.rpt sta_ss_100c.rpt sta_ff.rpt]
    near [dict get $d setup_slack_ss_ns] 0.614713 1e-6 "setup: ss -40 C's, the worse"
    near [dict get $d hold_slack_ss_ns] 0.037422 1e-6 "hold: ss -40 C's, the worse"
    set d [flow_figures sta_ss_n40c.rpt sta_ss_100c_tight.rpt sta_ff.rpt]
    near [dict get $d setup_slack_ss_ns] 0.512532 1e-6 "setup: ss 100 C's, now the worse"
    near [dict get $d hold_slack_ss_ns] -0.008183 1e-6 "hold: ss 100 C's, now the worse (negative)"
    near [dict get $d setup_slack_ss_n40c_ns] 0.614713 1e-6 "ss -40 C still printed on its own"
    near [dict get $d setup_slack_ss_100c_ns] 0.512532 1e-6 "ss 100 C on its own"
    set d [flow_figures sta_ss_n40c_tight.rpt sta_ss_100c.rpt sta_ff.rpt]
    near [dict get $d setup_slack_ss_ns] -0.585287 1e-6 "setup: the tight ss -40 C's"
    near [dict get $d hold_slack_ss_ns] -0.112578 1e-6 "hold: the tight ss -40 C's"
}

# The log's lines for one corner name its clocks, pairs and crossings.
proc tests::test_flow_corner_lines {} {
    set f [flowrun::corner_figures [flow_case sta_ss_n40c.rpt] [flow_lib ss_n40c]]
    set lines [flowrun::corner_lines ss_n40c $f]
    equal [llength $lines] 4 "four lines"
    equal [lindex $lines 0] \
        "flow: ss_n40c clocks: clk_ref 10.0000 ns (192 registers), fb 3.6000 ns (3 registers), fb2 7.2000 ns (11 registers)" \
        "the clocks' line"
    if {[string first {fb2>fb2 4.0357 (u_gray.bin[5]$_DFF_PN0_/D)} [lindex $lines 1]] < 0} {
        error "the setup line does not give the Gray count's slack: [lindex $lines 1]"
    }
    if {[string first "fb2_clk_ref 6/6/0" [lindex $lines 3]] < 0} {
        error "the crossings' line does not give the Gray bits: [lindex $lines 3]"
    }
}

# ---- the derate read back

proc tests::test_flow_derate {} {
    lassign [flowrun::derate_pct [flow_text sta_ss_n40c.rpt]] late early
    near $late 5.0 0.001 "ss -40 C: late derate"
    near $early 5.0 0.001 "ss -40 C: early derate"
    lassign [flowrun::derate_pct [flow_text sta_no_derate.rpt]] late early
    near $late 0.0 0.001 "no derate: late"
    near $early 0.0 0.001 "no derate: early"
    lassign [flowrun::derate_pct [flow_text sta_uneven_derate.rpt]] late early
    near $late 10.0 0.001 "late 1.10"
    near $early 3.0 0.001 "early 0.97"
    # the smallest over every corner, with the uneven report at ff or the underated one at ss
    set d [flow_figures sta_ss_n40c.rpt sta_ss_100c.rpt sta_uneven_derate.rpt]
    near [dict get $d derate_pct] 3.0 0.001 "derate_pct: the fast corner's early 3%"
    set d [flow_figures sta_no_derate.rpt sta_ss_100c.rpt sta_ff.rpt]
    near [dict get $d derate_pct] 0.0 0.001 "derate_pct: ss -40 C's 0%"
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
    fails "*cannot read*" {flowrun::corner_figures [flow_case no_such.rpt] [flow_lib ss_n40c]} \
        "a missing report"
    fails "*is not a number: \"0.47x486912\"*" {
        flowrun::corner_figures [flow_case sta_garbled.rpt] [flow_lib ss_n40c]
    } "a garbled delay"
    fails "*cut short*" {flowrun::corner_figures [flow_case sta_cut.rpt] [flow_lib ss_n40c]} \
        "a report cut short"
    fails "*check_setup*28 output ports missing set_output_delay*" {
        flowrun::corner_figures [flow_case sta_unconstrained.rpt] [flow_lib ss_n40c]
    } "unconstrained outputs"
    fails "*no single clocks section*" {
        flowrun::corner_figures [flow_case sta_old_format.rpt] /nokit/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
    } "a report of the old form, without the clocks, slack by clock and crossings"
    set d [tmpdir]
    set f [open [file join $d empty.rpt] w]
    close $f
    fails "*no corner line*" {flowrun::corner_figures [file join $d empty.rpt] [flow_lib ss_n40c]} \
        "an empty report"
    # a path report with an unknown line in its data path
    set bad [flow_edit [flow_text sta_ss_n40c.rpt] \
                 "   0.285710573    4.633249283 v _1312_/Y (sky130_fd_sc_hd__nor2_4)" \
                 "   0.285710573    4.633249283 v _1312_/Y"]
    fails "*unparsed line in a path report*" {flowrun::derate_pct $bad} "a pin line without its cell"
}
