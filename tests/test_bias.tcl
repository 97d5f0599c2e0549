# Tests of the bias start-up bench's measurement (benches/bias.sp): its own lines, from "bias
# measure: begin" to "bias measure: end", run by ngspice on known currents (tests/cases/bias/,
# whose README gives each answer). A current that stays off, settles out of the band, starts too
# late, collapses or has its sign turned round reads started = 0; a run that ends before the
# judging time must fail with an ERROR line and no figure.

namespace eval tests {}

# The bench's measurement lines, markers included. Missing or doubled markers fail.
proc tests::bias_block {{deck ""}} {
    if {$deck eq ""} {
        set deck [file join [root] benches bias.sp]
    }
    return [marked_block $deck "bias measure"]
}

# Runs test case CASE (tests/cases/bias/CASE) with the bench's measurement lines in it; returns
# ngspice's output. A missing ngspice or case, or a case without its placeholder, fails.
proc tests::bias_run {case} {
    return [case_with_block bias $case "* @BIAS_MEASURE@" [bias_block]]
}

# {bias_ok V started V tstart_us V iend_ua V errors {LINE ...}} from the output: the figures as
# printed, each once at most, and the ERROR lines.
proc tests::bias_figures {out} {
    set r [printed_figures $out {bias_ok started tstart_us iend_ua}]
    if {![dict exists $r bias_ok]} {
        error "no bias_ok printed"
    }
    return $r
}

# A case that the measurement judges: started (1 or 0), the time to start (us, or "" when the
# current does not end in the band, and then none may be printed) and the settled current (uA).
proc tests::bias_judged {case started tstart iend} {
    set r [bias_figures [bias_run $case]]
    equal [dict get $r errors] {} "$case: ERROR lines"
    near [dict get $r bias_ok] 1 0 "$case: bias_ok"
    foreach name {started iend_ua} {
        if {![dict exists $r $name]} {
            error "$case: no $name printed"
        }
    }
    near [dict get $r started] $started 0 "$case: started"
    if {$tstart eq ""} {
        if {[dict exists $r tstart_us]} {
            error "$case: tstart_us = [dict get $r tstart_us] printed for a current that ends out of the band"
        }
    } else {
        if {![dict exists $r tstart_us]} {
            error "$case: no tstart_us printed"
        }
        near [dict get $r tstart_us] $tstart 0.0005 "$case: tstart_us"
    }
    near [dict get $r iend_ua] $iend 0.01 "$case: iend_ua"
}

# Starts at 0.575 us (the 15 uA crossing of a ramp to 20 uA); a swapped band edge or a time taken
# at the design value would read 0.6 us.
proc tests::test_bias_starts {} {
    bias_judged starts.sp 1 0.575 20.0
}

# An overshoot to 30 uA: the time to start is the fall back through 25 uA (1.05 us), not the first
# crossing of the lower edge (0.55 us).
proc tests::test_bias_overshoot {} {
    bias_judged overshoot.sp 1 1.05 20.0
}

# In the band at 16 uA (20 % low), out of it at 26 uA (30 % high) and at 10 uA (a factor of 2).
proc tests::test_bias_low_in_band {} {
    bias_judged low_in_band.sp 1 0.59375 16.0
}

proc tests::test_bias_high {} {
    bias_judged high.sp 0 "" 26.0
}

proc tests::test_bias_half {} {
    bias_judged half.sp 0 "" 10.0
}

# Off throughout, started only after the judging time, collapsed before the end, and the sign
# turned round: each reads started = 0.
proc tests::test_bias_off {} {
    bias_judged off.sp 0 "" 0.001
}

proc tests::test_bias_late {} {
    bias_judged late.sp 0 2.275 15.0
}

proc tests::test_bias_collapses {} {
    bias_judged collapses.sp 0 "" 11.0
}

proc tests::test_bias_negative {} {
    bias_judged negative.sp 0 "" -20.0
}

# A run that ends before the judging time: an ERROR line, and no figure.
proc tests::test_bias_short_run {} {
    set r [bias_figures [bias_run short_run.sp]]
    near [dict get $r bias_ok] -1 0 "short_run.sp: bias_ok"
    if {![llength [lsearch -all -glob [dict get $r errors] "ERROR: bias measure:*"]]} {
        error "short_run.sp: no ERROR line from the measurement"
    }
    foreach name {started tstart_us iend_ua} {
        if {[dict exists $r $name]} {
            error "short_run.sp: $name = [dict get $r $name] printed for a run that has none"
        }
    }
}

# The bench prints the measurement's figure for copy A as started, once; a deck without the
# markers fails.
proc tests::test_bias_block_markers {} {
    set f [open [file join [root] benches bias.sp] r]
    set text [read $f]
    close $f
    if {![regexp {\n\s*let st\[rd\] = bs_started\s*\n} $text] || ![regexp {\n\s*let started = st\[0\]\s*\n} $text]} {
        error "benches/bias.sp does not print the measurement's bs_started of copy A as started"
    }
    equal [regexp -all {\n\s*print started\s*\n} $text] 1 "started printed once in the bench"
    set dir [tmpdir]
    set p [file join $dir nomark.sp]
    set f [open $p w]
    puts $f [string map {"bias measure: end" "bias measure end"} $text]
    close $f
    fails "*markers are found 1 and 0 times*" { bias_block $p } "a deck without its end marker"
}
