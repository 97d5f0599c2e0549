# Tests of the divider bench (benches/div.sp): its measurement, the lines from "div measure: begin"
# to "div measure: end", run by ngspice on known signals, and its search, the lines from "div
# search: begin" to "div search: end", run by ngspice on known answers (tests/cases/div/, whose
# README gives each answer). A wrong division must read dv_ok = 0 with its counts; a stopped output
# and a missing signal must read dv_ok = -1 with no count. Each search must try the frequencies it
# is written to try, in order, and end on the figure and bound it is written to give.

namespace eval tests {}

# The bench's measurement lines, markers included. Missing or doubled markers fail.
proc tests::div_block {{deck ""}} {
    if {$deck eq ""} {
        set deck [file join [root] benches div.sp]
    }
    return [marked_block $deck "div measure"]
}

# The bench's measurement window, dv_np output periods, as the bench sets it. A deck that sets it
# other than once fails.
proc tests::div_bench_np {} {
    set f [open [file join [root] benches div.sp] r]
    set text [read $f]
    close $f
    set found [regexp -all -inline -line {^let dv_np = (\d+)\s*$} $text]
    if {[llength $found] != 2} {
        error "benches/div.sp sets dv_np [expr {[llength $found] / 2}] times, not once"
    }
    return [lindex $found 1]
}

# Runs test case CASE (tests/cases/div/CASE) with the bench's measurement lines in it; returns
# ngspice's output. With NP, the case's window (its line "let dv_np = 8") is NP output periods. A
# missing ngspice or case, or a case without its placeholder or its window line, fails.
proc tests::div_run {case {np ""}} {
    if {$np eq ""} {
        return [case_with_block div $case "* @DIV_MEASURE@" [div_block]]
    }
    return [case_with_block div $case "let dv_np = 8\n* @DIV_MEASURE@" \
        "let dv_np = $np\n[div_block]"]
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
proc tests::div_counted {case ok tin cmin cmax {np ""}} {
    set r [div_figures [div_run $case $np]]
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
proc tests::div_missing {case {np ""}} {
    set r [div_figures [div_run $case $np]]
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

# The bench's own window: 2 output periods. A miscount in the first or the second period fails,
# long or short (the least and the greatest count each picked in both orders); one in the seventh
# lies outside it; a wrong N fails; two FB edges where three are needed fail with no count.
proc tests::test_div_bench_window {} {
    equal [div_bench_np] 2 "the bench's dv_np"
}

proc tests::test_div_window_known_5 {} {
    div_counted div5.sp 1 1000.0 5.0 5.0 [div_bench_np]
}

proc tests::test_div_window_first_long {} {
    div_counted first_long.sp 0 1000.0 5.0 9.0 [div_bench_np]
}

proc tests::test_div_window_second_long {} {
    div_counted one_long.sp 0 1000.0 5.0 6.0 [div_bench_np]
}

proc tests::test_div_window_first_short {} {
    div_counted first_short.sp 0 1000.0 4.0 5.0 [div_bench_np]
}

proc tests::test_div_window_second_short {} {
    div_counted second_short.sp 0 1000.0 4.0 5.0 [div_bench_np]
}

proc tests::test_div_window_seventh_outside {} {
    div_counted one_short.sp 1 1000.0 5.0 5.0 [div_bench_np]
}

proc tests::test_div_window_wrong_n {} {
    div_counted wrong_n.sp 0 1000.0 6.0 6.0 [div_bench_np]
}

proc tests::test_div_window_two_edges {} {
    div_missing two_edges.sp
}

# The same long first period read over 8 periods: counts 5 to 9.
proc tests::test_div_first_long_8 {} {
    div_counted first_long.sp 0 1000.0 5.0 9.0
}

# The bench judges each trial by the measurement's dv_ok, feeds the search its result, and prints
# each figure once; a deck without the markers fails.
proc tests::test_div_block_markers {} {
    set f [open [file join [root] benches div.sp] r]
    set text [read $f]
    close $f
    if {![regexp {\n\s*if dv_ok < 1\s*\n\s*let sr_pass = 0\s*\n} $text]} {
        error "benches/div.sp does not fail a trial on the measurement's dv_ok"
    }
    foreach name {fmax_mhz fmax_bound fmin_mhz fmin_bound} {
        equal [regexp -all "\n\\s*print $name\\s*\n" $text] 1 "$name printed once in the bench"
    }
    set dir [tmpdir]
    foreach what {"div measure" "div search" "div run" "div skip"} {
        set p [file join $dir nomark.sp]
        set f [open $p w]
        puts $f [string map [list "$what: end" "$what end"] $text]
        close $f
        fails "*markers are found 1 and 0 times*" { marked_block $p $what } "a deck without its $what end marker"
    }
}

# ---- the run (the lines from "div run: begin" to "div run: end"): the transient paused after
# dv_from, at FB's first rising edge after it, and left dv_n dv_np + 1.5 input periods after
# that edge; the bench's measurement then reads the run as it is left.

# Runs CASE (tests/cases/div/) with the bench's run and measurement lines in it, FB's period
# FBPER (for the cases that have @FBPER@); returns {run_r1p_ns V run_tend_ns V div_ok V ...}.
proc tests::div_run_case {case {fbper ""}} {
    set path [file join [root] tests cases div $case]
    if {[catch {open $path r} f]} {
        error "cannot read the test case $path: $f"
    }
    set text [read $f]
    close $f
    foreach mark {"* @DIV_RUN@" "* @DIV_MEASURE@"} {
        if {[string first $mark $text] < 0} {
            error "$path has no line \"$mark\""
        }
    }
    set map [list "* @DIV_RUN@" [marked_block [file join [root] benches div.sp] "div run"] \
        "* @DIV_MEASURE@" [div_block]]
    if {$fbper ne ""} {
        lappend map @FBPER@ $fbper
    }
    set out [ngspice_deck $case [string map $map $text]]
    set r [printed_figures $out {run_r1p_ns run_tend_ns div_ok tin_ps count_min count_max}]
    foreach name {run_r1p_ns run_tend_ns div_ok} {
        if {![dict exists $r $name]} {
            error "$case: no $name printed: [string range $out end-300 end]"
        }
    }
    return $r
}

# A division by 5 at 1 GHz, FB low at dv_from: paused at FB's first rising crossing after 2 ns
# (5.325 ns), left 11.5 ns later (16.825 ns, within a 5 ps step), and the measurement reads 5 and
# 5 from what was run.
proc tests::test_div_run_divides {} {
    set r [div_run_case run_divides.sp 5n]
    near [dict get $r run_r1p_ns] 5.33 0.01 "run_divides: the pause at FB's edge (ns)"
    near [dict get $r run_tend_ns] 16.83 0.015 "run_divides: the run's end (ns)"
    near [dict get $r div_ok] 1 0 "run_divides: div_ok"
    near [dict get $r count_min] 5.0 0.001 "run_divides: count_min"
    near [dict get $r count_max] 5.0 0.001 "run_divides: count_max"
    near [dict get $r tin_ps] 1000.0 0.5 "run_divides: tin_ps"
}

# FB high at dv_from: the pause waits for it to fall and rise again (6.525 ns), the end 11.5 ns on.
proc tests::test_div_run_fb_high_at_start {} {
    set r [div_run_case run_high.sp]
    near [dict get $r run_r1p_ns] 6.53 0.01 "run_high: the pause at FB's edge (ns)"
    near [dict get $r run_tend_ns] 18.03 0.015 "run_high: the run's end (ns)"
    near [dict get $r div_ok] 1 0 "run_high: div_ok"
    near [dict get $r count_min] 5.0 0.001 "run_high: count_min"
}

# A division by 6 read as N = 5 (one input period long in each output period) and by 4 (one
# short): each fails on the shortened run, as on the whole one; the short one with its counts.
proc tests::test_div_run_long_fails {} {
    set r [div_run_case run_divides.sp 6n]
    near [dict get $r run_tend_ns] 17.83 0.015 "run (6 ns): the run's end (ns)"
    if {[dict get $r div_ok] > 0} {
        error "run (6 ns): div_ok [dict get $r div_ok] on a division by 6 read as 5"
    }
}

proc tests::test_div_run_short_fails {} {
    set r [div_run_case run_divides.sp 4n]
    near [dict get $r run_tend_ns] 15.83 0.015 "run (4 ns): the run's end (ns)"
    near [dict get $r div_ok] 0 0 "run (4 ns): div_ok"
    near [dict get $r count_min] 4.0 0.001 "run (4 ns): count_min"
    near [dict get $r count_max] 4.0 0.001 "run (4 ns): count_max"
}

# FB never rising: the run goes to its full length, 22 ns, with no pause at an edge, and fails.
proc tests::test_div_run_no_fb {} {
    set r [div_run_case run_no_fb.sp]
    near [dict get $r run_r1p_ns] -1e9 1 "run_no_fb: no FB edge (dv_r1p)"
    near [dict get $r run_tend_ns] 22.0 0.001 "run_no_fb: the run's end (ns)"
    near [dict get $r div_ok] -1 0 "run_no_fb: div_ok"
}

# ---- the skip (the lines from "div skip: begin" to "div skip: end"): in a bisection, an N that
# divided at a higher x of the same search, above the highest x at which every N divided, is not
# run again; every other N is.
proc tests::div_skip {lo x phase n} {
    set path [file join [root] tests cases div skip.sp]
    if {[catch {open $path r} f]} {
        error "cannot read the test case $path: $f"
    }
    set text [read $f]
    close $f
    set map [list @LO@ $lo @X@ $x @PHASE@ $phase @N@ $n \
        "* @DIV_SKIP@" [marked_block [file join [root] benches div.sp] "div skip"]]
    set r [printed_figures [ngspice_deck skip.sp [string map $map $text]] {skip_nc}]
    if {![dict exists $r skip_nc]} {
        error "skip ($lo, $x, phase $phase, N = $n): no skip_nc printed"
    }
    return [dict get $r skip_nc]
}

proc tests::test_div_skip_known {} {
    # N = 5 divided at 1740, N = 6 at 1610; every N at 1480
    near [div_skip 1480 1610 4 5] -1 0 "N = 5 at 1610 (divided at 1740)"
    near [div_skip 1480 1610 4 6] -1 0 "N = 6 at 1610 (divided there)"
    near [div_skip 1480 1675 4 6] 6 0 "N = 6 at 1675 (divided only lower)"
    near [div_skip 1480 1675 4 5] -1 0 "N = 5 at 1675"
    near [div_skip 1480 1610 4 7] 7 0 "N = 7 (no record)"
    near [div_skip 1480 1800 4 5] 5 0 "N = 5 at 1800 (above its 1740)"
}

# Outside a bisection (the first trial, the end, the steps below the first) every N runs, and at
# or under the highest x at which every N divided as well; no N (-1) stays none.
proc tests::test_div_skip_elsewhere {} {
    foreach phase {1 2 3} {
        near [div_skip 1480 1610 $phase 5] 5 0 "N = 5 at 1610 in phase $phase"
    }
    near [div_skip 1610 1610 4 5] 5 0 "N = 5 at sr_lo"
    near [div_skip 1480 1610 4 -1] -1 0 "no N"
}

# ---- the search

# The bench's search lines, markers included.
proc tests::div_search_block {} {
    return [marked_block [file join [root] benches div.sp] "div search"]
}

# Runs the search lines on a known answer: constants X0 X1 STEP XB RES (Hz, in the search's x), a
# trial passing when x <= EDGE and failing with N = NFAIL otherwise. Returns {trials {X:PASS ...}
# ntr N over N nfirst N [lo MHz] [hi MHz hin N]} (lo and hi in x, MHz; absent when none).
proc tests::div_search {x0 x1 step xb res edge {nfail 6}} {
    set path [file join [root] tests cases div search.sp]
    if {[catch {open $path r} f]} {
        error "cannot read the test case $path: $f"
    }
    set text [read $f]
    close $f
    foreach mark {@X0@ @X1@ @STEP@ @XB@ @RES@ @EDGE@ @NFAIL@ "* @DIV_SEARCH@"} {
        if {[string first $mark $text] < 0} {
            error "$path has no \"$mark\""
        }
    }
    set text [string map [list @X0@ $x0 @X1@ $x1 @STEP@ $step @XB@ $xb @RES@ $res @EDGE@ $edge \
        @NFAIL@ $nfail "* @DIV_SEARCH@" [div_search_block]] $text]
    set out [ngspice_deck search.sp $text]
    set r [printed_figures $out {search_ntr search_over search_nfirst search_lo_mhz search_hi_mhz search_hin} \
        "search trials:*" seq]
    if {[llength [dict get $r seq]] != 1} {
        error "the search case printed [llength [dict get $r seq]] trial lists"
    }
    set trials {}
    foreach t [lrange [dict get $r seq] 0 0] {
        foreach item [lrange [split [string trim [string range $t [string length "search trials:"] end]]] 0 end] {
            if {$item eq ""} {
                continue
            }
            lassign [split $item :] x pass
            lappend trials "[format %.6g $x]:[format %.0f $pass]"
        }
    }
    set res [dict create trials $trials]
    foreach {name key} {search_ntr ntr search_over over search_nfirst nfirst search_lo_mhz lo search_hi_mhz hi search_hin hin} {
        if {[dict exists $r $name]} {
            dict set res $key [dict get $r $name]
        }
    }
    foreach key {ntr over nfirst} {
        if {![dict exists $res $key]} {
            error "the search case printed no $key"
        }
    }
    return $res
}

# One search's answer: the trials in order, their count, the highest passing and lowest failing x
# (MHz; "none"), the N that failed there, and the N to run first next.
proc tests::div_search_is {r trials lo hi hin nfirst what} {
    equal [dict get $r trials] $trials "$what: the trials (MHz:pass)"
    near [dict get $r ntr] [llength $trials] 0 "$what: trials counted"
    near [dict get $r over] 0 0 "$what: sr_over"
    near [dict get $r nfirst] $nfirst 0 "$what: sr_nfirst"
    foreach key {lo hi} want [list $lo $hi] {
        if {$want eq "none"} {
            if {[dict exists $r $key]} {
                error "$what: $key [dict get $r $key] printed, where none was expected"
            }
        } else {
            if {![dict exists $r $key]} {
                error "$what: no $key printed, expected $want"
            }
            near [dict get $r $key] $want 1e-6 "$what: $key"
        }
    }
    if {$hi ne "none"} {
        near [dict get $r hin] $hin 0 "$what: the N that failed at hi"
    }
}

# The bench's fmax search (x = f): limit 960 MHz, top 2000, steps of 240 MHz down to 240, 10 MHz.
proc tests::div_fmax_search {edge {nfail 6}} {
    return [div_search 960e6 2000e6 240e6 240e6 10e6 $edge $nfail]
}

# The bench's fmin search (x = -f): the floor, 50 MHz, alone first; steps of 100 MHz up to 250,
# 10 MHz.
proc tests::div_fmin_search {fmin {nfail 4}} {
    return [div_search -50e6 -50e6 100e6 -250e6 10e6 [expr {-$fmin}] $nfail]
}

# The search's constants as the bench sets them: a changed constant must change these tests too.
proc tests::test_div_search_bench_constants {} {
    set f [open [file join [root] benches div.sp] r]
    set text [read $f]
    close $f
    foreach {name value} {se_x0\\[0\\] 960e6 se_x1\\[0\\] 2000e6 se_step\\[0\\] 240e6 se_xb\\[0\\] 240e6 se_res\\[0\\] 10e6
            se_x0\\[1\\] -50e6 se_x1\\[1\\] -50e6 se_step\\[1\\] 100e6 se_xb\\[1\\] -250e6 se_res\\[1\\] 10e6} {
        if {[regexp -all -line "^let $name = (\\S+)\\s*\$" $text] != 1 ||
                ![regexp -line "^let $name = (\\S+)\\s*\$" $text -> got]} {
            error "benches/div.sp does not set $name once"
        }
        equal $got $value "benches/div.sp: $name"
    }
}

# An edge inside the search, at 1630 MHz (as at ss 125 C): the limit, the top, then bisection to
# 10 MHz; fmax 1627, the lowest failing 1635, N = 6 failing (and run first next).
proc tests::test_div_search_fmax_inside {} {
    div_search_is [div_fmax_search 1630e6] \
        {960:1 2000:0 1480:1 1740:0 1610:1 1675:0 1643:0 1627:1 1635:0} 1627 1635 6 6 "fmax, edge 1630 MHz"
}

# The divider still divides at the top: two trials, fmax the top, a bound (no failing frequency).
proc tests::test_div_search_fmax_bound {} {
    div_search_is [div_fmax_search 2500e6] {960:1 2000:1} 2000 none -1 -1 "fmax, edge above the top"
}

# The limit fails (edge at 745 MHz): a step of 240 MHz down, then bisection: fmax 743, 750 failing.
proc tests::test_div_search_fmax_below_limit {} {
    div_search_is [div_fmax_search 745e6 5] \
        {960:0 720:1 840:0 780:0 750:0 735:1 743:1} 743 750 5 5 "fmax, edge 745 MHz"
}

# Two steps down before a pass (edge at 700 MHz): fmax 698, 705 failing.
proc tests::test_div_search_fmax_two_steps_down {} {
    div_search_is [div_fmax_search 700e6 5] \
        {960:0 720:0 480:1 600:1 660:1 690:1 705:0 698:1} 698 705 5 5 "fmax, edge 700 MHz"
}

# Nothing divides (edge at 100 MHz): steps down to 240 MHz, then no passing frequency.
proc tests::test_div_search_fmax_none {} {
    div_search_is [div_fmax_search 100e6] {960:0 720:0 480:0 240:0} none 240 6 6 "fmax, nothing divides"
}

# fmin: the divider divides down to 40 MHz (as at ff 125 C): the floor alone, and fmin the floor,
# a bound.
proc tests::test_div_search_fmin_bound {} {
    div_search_is [div_fmin_search 40e6] {-50:1} -50 none -1 -1 "fmin, 40 MHz"
}

# fmin at 80 MHz: the floor fails, then the row's limit, 150 MHz, passes; bisection: fmin 81 MHz,
# 75 MHz failing.
proc tests::test_div_search_fmin_inside {} {
    div_search_is [div_fmin_search 80e6] {-50:0 -150:1 -100:1 -75:0 -87:1 -81:1} -81 -75 4 4 "fmin, 80 MHz"
}

# fmin at 210 MHz: the floor and the limit fail, 250 MHz passes; bisection: fmin 212, 206 failing.
proc tests::test_div_search_fmin_above_limit {} {
    div_search_is [div_fmin_search 210e6 7] {-50:0 -150:0 -250:1 -200:0 -225:1 -212:1 -206:0} -212 -206 7 7 "fmin, 210 MHz"
}

# fmin at 300 MHz: nothing divides up to 250 MHz: no figure.
proc tests::test_div_search_fmin_none {} {
    div_search_is [div_fmin_search 300e6] {-50:0 -150:0 -250:0} none -250 4 4 "fmin, nothing divides"
}

# A resolution under the 1 MHz rounding never closes: the search stops at 24 trials with sr_over.
proc tests::test_div_search_trial_cap {} {
    set r [div_search 960e6 2000e6 240e6 240e6 0 1630.4e6]
    near [dict get $r ntr] 24 0 "trials at the cap"
    near [dict get $r over] 1 0 "sr_over at the cap"
    equal [llength [dict get $r trials]] 24 "trials listed at the cap"
}
