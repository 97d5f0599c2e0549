# Tests of the divider bench's measurement (benches/div.sp): its own lines, from "div measure:
# begin" to "div measure: end", run by ngspice on known signals (tests/cases/div/, whose README
# gives each answer). A wrong division must read dv_ok = 0 with its counts; a stopped output and
# a missing signal must read dv_ok = -1 with no count.

namespace eval tests {}

# The bench's measurement lines, markers included. Missing or doubled markers fail.
proc tests::div_block {{deck ""}} {
    if {$deck eq ""} {
        set deck [file join [root] benches div.sp]
    }
    return [marked_block $deck "div measure"]
}

# Runs test case CASE (tests/cases/div/CASE) with the bench's measurement lines in it; returns
# ngspice's output. A missing ngspice or case, or a case without its placeholder, fails.
proc tests::div_run {case} {
    return [case_with_block div $case "* @DIV_MEASURE@" [div_block]]
}

# {div_ok V tin_ps V count_min V count_max V notes {LINE ...}} from the output: the figures as
# printed, each once at most, and the measurement's own "div measure:" lines.
proc tests::div_figures {out} {
    set r [printed_figures $out {div_ok tin_ps count_min count_max} "div measure:*" notes]
    if {![dict exists $r div_ok]} {
        error "no div_ok printed"
    }
    return $r
}

# A case whose edges are all found: dv_ok, the input period and the least and greatest count.
proc tests::div_counted {case ok tin cmin cmax} {
    set r [div_figures [div_run $case]]
    near [dict get $r div_ok] $ok 0 "$case: div_ok"
    foreach name {tin_ps count_min count_max} {
        if {![dict exists $r $name]} {
            error "$case: no $name printed"
        }
    }
    near [dict get $r tin_ps] $tin 0.5 "$case: tin_ps"
    near [dict get $r count_min] $cmin 0.001 "$case: count_min"
    near [dict get $r count_max] $cmax 0.001 "$case: count_max"
    if {$ok == 1} {
        equal [dict get $r notes] {} "$case: the measurement's notes"
    } elseif {![llength [lsearch -all -glob [dict get $r notes] "div measure: FB does not divide*"]]} {
        error "$case: no note that FB does not divide"
    }
}

# A case with an edge missing: dv_ok = -1, its note, and no count.
proc tests::div_missing {case} {
    set r [div_figures [div_run $case]]
    near [dict get $r div_ok] -1 0 "$case: div_ok"
    if {![llength [lsearch -all -glob [dict get $r notes] "div measure: an edge of FB or CLK_OUT was not found"]]} {
        error "$case: no note that an edge was not found"
    }
    foreach name {tin_ps count_min count_max} {
        if {[dict exists $r $name]} {
            error "$case: $name = [dict get $r $name] printed for a signal that has none"
        }
    }
}

# Known divisions: by 5 at 1 GHz, and by 8 at 1428.6 MHz with the output edge more than half an
# input period after its input edge (an input period taken twice or half would read 10 or 2.5,
# and 16 or 4).
proc tests::test_div_known_5 {} {
    div_counted div5.sp 1 1000.0 5.0 5.0
}

proc tests::test_div_known_8 {} {
    div_counted div8_700ps.sp 1 700.0 8.0 8.0
}

# A wrong N, one too many and one too few: the division by 6 and by 4 read against N = 5.
proc tests::test_div_wrong_n_above {} {
    div_counted wrong_n.sp 0 1000.0 6.0 6.0
}

proc tests::test_div_wrong_n_below {} {
    div_counted div4_as_5.sp 0 1000.0 4.0 4.0
}

# A miscount by one in a single period, early (one long period) and late (one short period), so
# that the least and the greatest count are each picked in both orders.
proc tests::test_div_one_long_period {} {
    div_counted one_long.sp 0 1000.0 5.0 6.0
}

proc tests::test_div_one_short_period {} {
    div_counted one_short.sp 0 1000.0 4.0 5.0
}

# A stopped output, a missing output, a missing input clock and an output under the threshold:
# each fails, with no count.
proc tests::test_div_stopped_output {} {
    div_missing stops.sp
}

proc tests::test_div_missing_output {} {
    div_missing no_output.sp
}

proc tests::test_div_missing_clock {} {
    div_missing no_clock.sp
}

proc tests::test_div_low_swing_output {} {
    div_missing low_swing.sp
}

# The bench judges each trial by the measurement's dv_ok and prints fmax_mhz once; a deck
# without the markers fails.
proc tests::test_div_block_markers {} {
    set f [open [file join [root] benches div.sp] r]
    set text [read $f]
    close $f
    if {![regexp {\n\s*if dv_ok < 1\s*\n\s*let pass = 0\s*\n} $text]} {
        error "benches/div.sp does not fail a trial on the measurement's dv_ok"
    }
    equal [regexp -all {\n\s*print fmax_mhz\s*\n} $text] 1 "fmax_mhz printed once in the bench"
    set dir [tmpdir]
    set p [file join $dir nomark.sp]
    set f [open $p w]
    puts $f [string map {"div measure: end" "div measure end"} $text]
    close $f
    fails "*markers are found 1 and 0 times*" { div_block $p } "a deck without its end marker"
}
