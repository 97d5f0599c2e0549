# Tests of the duty cycle bench's measurement (benches/duty.sp): its own lines, from "duty
# measure: begin" to "duty measure: end", run by ngspice on known signals (tests/cases/duty/,
# whose README gives each answer), and a missing signal, which must fail with an ERROR line and
# no figure.

namespace eval tests {}

# The bench's measurement lines, markers included. Missing or doubled markers fail.
proc tests::duty_block {{deck ""}} {
    if {$deck eq ""} {
        set deck [file join [root] benches duty.sp]
    }
    return [marked_block $deck "duty measure"]
}

# Runs test case CASE (tests/cases/duty/CASE) with the bench's measurement lines in it; returns
# ngspice's output. A missing ngspice or case, or a case without its placeholder, fails.
proc tests::duty_run {case} {
    return [case_with_block duty $case "* @DUTY_MEASURE@" [duty_block]]
}

# {duty_pct V f_mhz V errors {LINE ...}} from the output: the figures as printed, each once at
# most, and the measurement's ERROR lines.
proc tests::duty_figures {out} {
    return [printed_figures $out {duty_pct f_mhz}]
}

proc tests::duty_good {case duty f} {
    set r [duty_figures [duty_run $case]]
    equal [dict get $r errors] {} "$case: ERROR lines"
    foreach name {duty_pct f_mhz} {
        if {![dict exists $r $name]} {
            error "$case: no $name printed"
        }
    }
    near [dict get $r duty_pct] $duty 0.01 "$case: duty_pct"
    near [dict get $r f_mhz] $f 0.01 "$case: f_mhz"
}

proc tests::duty_bad {case} {
    set r [duty_figures [duty_run $case]]
    if {![llength [lsearch -all -glob [dict get $r errors] "ERROR: duty measure:*"]]} {
        error "$case: no ERROR line from the measurement"
    }
    foreach name {duty_pct f_mhz} {
        if {[dict exists $r $name]} {
            error "$case: $name = [dict get $r $name] printed for a signal that has none"
        }
    }
}

# 30 % and 65 %: a swapped edge would read 70 % and 35 %, a period taken twice or half 15 or
# 60 % (and 400 or 1600 MHz).
proc tests::test_duty_known_30 {} {
    duty_good pulse_30.sp 30.0 800.0
}

proc tests::test_duty_known_65 {} {
    duty_good pulse_65.sp 65.0 800.0
}

# Unequal edges: the crossings are taken at the threshold (0.9 V), mid-edge; a threshold of
# 0.45 V would read 46.4 %.
proc tests::test_duty_unequal_edges {} {
    duty_good unequal_edges.sp 41.6 800.0
}

# Another period: the frequency is measured, not assumed.
proc tests::test_duty_period_400 {} {
    duty_good period_400.sp 30.0 400.0
}

# No signal, one that never reaches the threshold, and one that stops before the periods are
# complete: each fails, with no figure.
proc tests::test_duty_missing_signal {} {
    duty_bad flat.sp
}

proc tests::test_duty_low_swing {} {
    duty_bad low_swing.sp
}

proc tests::test_duty_too_few_periods {} {
    duty_bad stops.sp
}

# The bench prints the measurement's own figure, and a deck without the markers fails.
proc tests::test_duty_block_markers {} {
    set f [open [file join [root] benches duty.sp] r]
    set text [read $f]
    close $f
    if {![regexp {\n\s*let duty_pct = dm_duty\s*\n} $text] || ![regexp {\n\s*let f_mhz = dm_f\s*\n} $text]} {
        error "benches/duty.sp does not print the measurement's dm_duty and dm_f as duty_pct and f_mhz"
    }
    equal [regexp -all {\n\s*print duty_pct\s*\n} $text] 1 "duty_pct printed once in the bench"
    set dir [tmpdir]
    set p [file join $dir nomark.sp]
    set f [open $p w]
    puts $f [string map {"duty measure: end" "duty measure end"} $text]
    close $f
    fails "*markers are found 1 and 0 times*" { duty_block $p } "a deck without its end marker"
}
