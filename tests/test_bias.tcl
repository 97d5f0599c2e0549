# Tests of the bias start-up bench's measurement (benches/bias.sp): its own lines, from "bias
# measure: begin" to "bias measure: end", run by ngspice on known currents (tests/cases/bias/,
# whose README gives each answer). A current that stays off, settles out of the band, starts too
# late, collapses or has its sign turned round reads started = 0, and so does a reading in the band
# whose start-up branch is not off (its current at or above bs_sumax = 1e-3 of the settled reading
# in the judging window); a run that ends before the judging time, and a start-up current that is
# missing or not on the time scale, must fail with an ERROR line and no figure.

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

# {bias_ok V su_ok V started V tstart_us V iend_ua V su_frac V errors {LINE ...}} from the
# output: the figures as printed, each once at most, and the ERROR lines.
proc tests::bias_figures {out} {
    set r [printed_figures $out {bias_ok su_ok started tstart_us iend_ua su_frac}]
    foreach name {bias_ok su_ok} {
        if {![dict exists $r $name]} {
            error "no $name printed"
        }
    }
    return $r
}

# A case that the measurement judges: started (1 or 0), the time to start (us, or "" when the
# current does not end in the band, and then none may be printed), the settled current (uA) and
# the start-up branch's fraction (within 0.1 % of its value, or "" when the settled current is not
# positive, and then none may be printed).
proc tests::bias_judged {case started tstart iend {sufrac 0}} {
    set r [bias_figures [bias_run $case]]
    equal [dict get $r errors] {} "$case: ERROR lines"
    near [dict get $r bias_ok] 1 0 "$case: bias_ok"
    near [dict get $r su_ok] 1 0 "$case: su_ok"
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
    if {$sufrac eq ""} {
        if {[dict exists $r su_frac]} {
            error "$case: su_frac = [dict get $r su_frac] printed for a settled current that is not positive"
        }
    } else {
        if {![dict exists $r su_frac]} {
            error "$case: no su_frac printed"
        }
        near [dict get $r su_frac] $sufrac [expr {0.001*abs($sufrac) + 1e-12}] "$case: su_frac"
    }
}

# A case that must fail: bias_ok or su_ok -1 as given, the measurement's ERROR line, no figure.
proc tests::bias_fails {case bias_ok su_ok} {
    set r [bias_figures [bias_run $case]]
    near [dict get $r bias_ok] $bias_ok 0 "$case: bias_ok"
    near [dict get $r su_ok] $su_ok 0 "$case: su_ok"
    if {![llength [lsearch -all -glob [dict get $r errors] "ERROR: bias measure:*"]]} {
        error "$case: no ERROR line from the measurement"
    }
    foreach name {started tstart_us iend_ua su_frac} {
        if {[dict exists $r $name]} {
            error "$case: $name = [dict get $r $name] printed for a run that has none"
        }
    }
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
    bias_judged negative.sp 0 "" -20.0 ""
}

# A run that ends before the judging time: an ERROR line, and no figure.
proc tests::test_bias_short_run {} {
    bias_fails short_run.sp -1 1
}

# The start-up branch (every case above has 5 uA in it during the start, before the judging time,
# and 0 after: the start does not count). Off: 1.6 nA against 16 uA reads 1e-4 (against the 20 uA
# design value it would read 8e-5), started 1. At 0.7 of the fraction (14 nA) it starts, at 1.5
# times the fraction (30 nA) it does not, with the reading in the band: a fraction taken twice or
# half as large fails one of them.
proc tests::test_bias_startup_off {} {
    bias_judged su_off.sp 1 0.59375 16.0 1e-4
}

proc tests::test_bias_startup_under {} {
    bias_judged su_under.sp 1 0.575 20.0 7e-4
}

proc tests::test_bias_startup_over {} {
    bias_judged su_over.sp 0 0.575 20.0 1.5e-3
}

# Left on (1 uA, 5 %), and left on with its sign turned round: started 0 with the reading in band.
proc tests::test_bias_startup_on {} {
    bias_judged su_on.sp 0 0.575 20.0 0.05
}

proc tests::test_bias_startup_negative {} {
    bias_judged su_negative.sp 0 0.575 20.0 0.05
}

# The largest current in the window, whichever end it lies at: 0.4 uA at the end, and at the start.
proc tests::test_bias_startup_late {} {
    bias_judged su_late.sp 0 0.575 20.0 0.02
}

proc tests::test_bias_startup_early {} {
    bias_judged su_early.sp 0 0.575 20.0 0.02
}

# The start-up branch's current missing, or not on the time scale: an ERROR line, and no figure.
proc tests::test_bias_startup_missing {} {
    bias_fails su_missing.sp 1 -1
}

proc tests::test_bias_startup_garbled {} {
    bias_fails su_garbled.sp 1 -1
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
