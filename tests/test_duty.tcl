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

# ---- the search's start (the lines from "duty start: begin" to "duty start: end"): the point's
# band, VINT, offset and gain at the seven points of the table, chosen by supply and temperature;
# elsewhere the search's own start. A band other than 3 starts at the band before it, at the end
# of the control range.
proc tests::duty_start {vdd temp} {
    set path [file join [root] tests cases duty start.sp]
    if {[catch {open $path r} f]} {
        error "cannot read the test case $path: $f"
    }
    set text [read $f]
    close $f
    set block [marked_block [file join [root] benches duty.sp] "duty start"]
    set out [ngspice_deck start.sp [string map [list @VDD@ $vdd @TEMP@ $temp "* @DUTY_START@" $block] $text]]
    set names {st_vint st_band st_dvc st_slope st_pend st_tab_band st_tab_vint}
    set r [printed_figures $out $names]
    foreach name $names {
        if {![dict exists $r $name]} {
            error "start at $vdd V, $temp C: no $name printed: [string range $out end-300 end]"
        }
    }
    return $r
}

proc tests::duty_start_is {vdd temp vint band dvc slope pend tab_band tab_vint} {
    set r [duty_start $vdd $temp]
    set what "start at $vdd V, $temp C"
    near [dict get $r st_vint] $vint 1e-5 "$what: VINT"
    near [dict get $r st_band] $band 0 "$what: band"
    near [dict get $r st_dvc] $dvc 1e-6 "$what: VINT - VC"
    near [dict get $r st_slope] $slope 0.01 "$what: gain"
    near [dict get $r st_pend] $pend 0 "$what: band pending"
    near [dict get $r st_tab_band] $tab_band 0 "$what: the point's band"
    near [dict get $r st_tab_vint] $tab_vint 1e-5 "$what: the point's VINT"
}

# The seven points, each with its own row (a swapped row or column reads another point's values);
# ss 125 C, whose band is 1, starts in band 2 at VDD - 0.45 V = 1.26 V.
proc tests::test_duty_start_tt {} {
    duty_start_is 1.8 -40 1.14456 3 0.0018 2008 0 3 1.14456
    duty_start_is 1.8 125 1.27613 3 0.0552 1132 0 3 1.27613
    duty_start_is 1.8 25 1.1945 3 0.0205 1614 0 3 1.1945
}

proc tests::test_duty_start_ss {} {
    duty_start_is 1.71 -40 1.22322 3 -0.0038 1644 0 3 1.22322
    duty_start_is 1.71 125 1.26 2 0.0419 1240 1 1 1.23757
}

proc tests::test_duty_start_ff {} {
    duty_start_is 1.89 -40 1.07877 3 0.0069 2168 0 3 1.07877
    duty_start_is 1.89 125 1.18957 3 0.0556 1251 0 3 1.18957
}

# A point not in the table (a supply, a temperature, or no temperature at all): the search's own
# start, band 3 at 1.16 V.
proc tests::test_duty_start_elsewhere {} {
    duty_start_is 1.8 85 1.16 3 0.05 1700 0 3 1.16
    duty_start_is 1.75 125 1.16 3 0.05 1700 0 3 1.16
    duty_start_is 1.8 -999 1.16 3 0.05 1700 0 3 1.16
}

# ---- the trial's pause (the lines from "duty pause: begin" to "duty pause: end"): left at the
# fourth rising CLK_OUT edge after the settle, where the measurement reads the three periods; a
# clock that stops runs to the trial's length, and the measurement then fails.
proc tests::duty_pause {clk} {
    set path [file join [root] tests cases duty pause.sp]
    if {[catch {open $path r} f]} {
        error "cannot read the test case $path: $f"
    }
    set text [read $f]
    close $f
    set map [list @CLK@ $clk "* @DUTY_PAUSE@" [marked_block [file join [root] benches duty.sp] "duty pause"] \
        "* @DUTY_MEASURE@" [duty_block]]
    set out [ngspice_deck pause.sp [string map $map $text]]
    set r [printed_figures $out {pause_end_ns pause_paused duty_pct f_mhz}]
    foreach name {pause_end_ns pause_paused} {
        if {![dict exists $r $name]} {
            error "pause ($clk): no $name printed: [string range $out end-300 end]"
        }
    }
    return $r
}

# 800 MHz, 30 %, low at the settle: rising crossings at 0.125 + 1.25 k ns, the fourth after 6 ns
# at 10.125 ns (the pause within a 10 ps step after it).
proc tests::test_duty_pause_low_at_settle {} {
    set r [duty_pause "pulse(0 1.8 0.1n 50p 50p 325p 1.25n)"]
    near [dict get $r pause_paused] 1 0 "pause (low at 6 ns): paused"
    near [dict get $r pause_end_ns] 10.13 0.006 "pause (low at 6 ns): the pause (ns)"
    near [dict get $r duty_pct] 30.0 0.01 "pause (low at 6 ns): duty_pct"
    near [dict get $r f_mhz] 800.0 0.01 "pause (low at 6 ns): f_mhz"
}

# 800 MHz, 40 %, high at the settle (rising at 0.525 + 1.25 k ns): the first counted edge 6.775 ns,
# the fourth 10.525 ns.
proc tests::test_duty_pause_high_at_settle {} {
    set r [duty_pause "pulse(0 1.8 0.5n 50p 50p 450p 1.25n)"]
    near [dict get $r pause_paused] 1 0 "pause (high at 6 ns): paused"
    near [dict get $r pause_end_ns] 10.53 0.006 "pause (high at 6 ns): the pause (ns)"
    near [dict get $r duty_pct] 40.0 0.01 "pause (high at 6 ns): duty_pct"
    near [dict get $r f_mhz] 800.0 0.01 "pause (high at 6 ns): f_mhz"
}

# Two rising edges after 6 ns, then 0 V: no pause, the run to 17.93 ns, no figure.
proc tests::test_duty_pause_clock_stops {} {
    set r [duty_pause "pwl(0 0 6.1n 0 6.15n 1.8 6.5n 1.8 6.55n 0 7.35n 0 7.4n 1.8 7.75n 1.8 7.8n 0)"]
    near [dict get $r pause_paused] 0 0 "pause (clock stops): paused"
    near [dict get $r pause_end_ns] 17.93 0.001 "pause (clock stops): the run's end (ns)"
    if {[dict exists $r duty_pct]} {
        error "pause (clock stops): duty_pct [dict get $r duty_pct] printed for a clock that stopped"
    }
}
