# Tests of the supply bench's measurement (scripts/supply_figures.tcl) on known clocks
# (tests/cases/supply/, whose README gives each answer: ngspice decks whose CLK_OUT periods step
# by known amounts), a window with no edges, a clock that stops, and a missing signal, which must
# fail; of the options that make the transistor loop deck (scripts/loop_deck.tcl) for the supply
# bench and the sweep over N; of the sweep's reader of a point's figures (scripts/sweep_n.tcl); and
# of the supply bench's timeline (benches/supply.tcl: its grid windows, its end, the steps' spacing).

source [file join [tests::root] scripts supply_figures.tcl]
source [file join [tests::root] scripts sweep_n.tcl]
source [file join [tests::root] benches supply.tcl]

namespace eval tests {}

# The windows that the cases are written for: locked 10 to 20 ns, up (20, 35], down (40, 55] ns.
proc tests::supply_case {case} {
    set path [file join [root] tests cases supply $case.sp]
    if {![file readable $path]} { error "no test case $path" }
    set f [open $path]; set text [read $f]; close $f
    ngspice_deck $case.sp $text
    variable tmp
    return [file join [lindex $tmp end] supply_edges.txt]
}

proc tests::supply_figs {case {column v(clk_out)}} {
    return [supplyfig::from_file [supply_case $case] $column 0.9 20e-9 40e-9 10e-9 15e-9]
}

# The up window's first deviation is the larger (+20 then -12 ps), the down window's -6 ps: the
# worst is the up window's, a longer period. A factor of 2 or a swapped sign reads 40 or -20.
proc tests::test_supply_step_long {} {
    set g [supply_figs step_long]
    near [dict get $g period_locked_ps] 1260.0 0.05 "locked mean"
    near [dict get $g period_locked_pkpk_ps] 0.0 0.05 "locked spread"
    near [dict get $g period_dev_up_ps] 20.0 0.1 "up window's worst"
    near [dict get $g t_worst_up_ns] 21.74 0.01 "its period's ending edge"
    near [dict get $g period_dev_down_ps] -6.0 0.1 "down window's worst"
    near [dict get $g period_dev_ps] 20.0 0.1 "period_dev_ps"
    equal [dict get $g period_dev_sign] 1 "sign of the worst"
    equal [dict get $g worst_step] up "window of the worst"
}

# The same steps with their signs turned: -20 then +12 ps, down +8 ps.
proc tests::test_supply_step_short {} {
    set g [supply_figs step_short]
    near [dict get $g period_dev_up_ps] -20.0 0.1 "up window's worst"
    near [dict get $g period_dev_down_ps] 8.0 0.1 "down window's worst"
    near [dict get $g period_dev_ps] 20.0 0.1 "period_dev_ps, a magnitude"
    equal [dict get $g period_dev_sign] -1 "sign of the worst"
    equal [dict get $g worst_step] up "window of the worst"
}

# The larger deviation second in the up window (-12 then +15 ps) and the worst in the down
# window (+10 then -30 ps).
proc tests::test_supply_step_down_worst {} {
    set g [supply_figs step_down_worst]
    near [dict get $g period_dev_up_ps] 15.0 0.1 "up window's worst, the later one"
    near [dict get $g t_worst_up_ns] 25.503 0.01 "its period's ending edge"
    near [dict get $g period_dev_down_ps] -30.0 0.1 "down window's worst"
    near [dict get $g period_dev_ps] 30.0 0.1 "period_dev_ps"
    equal [dict get $g period_dev_sign] -1 "sign of the worst"
    equal [dict get $g worst_step] down "window of the worst"
}

# The windows' length check: step_down_worst's worst periods end 5.503 ns (up) and 5.643 ns
# (down) after their steps, in windows of 15 ns. With a margin of 9.2 ns both lie inside; 9.4 ns
# (the worst must end by 5.6 ns) cuts off the down window's, 9.6 ns (5.4 ns) the up window's
# too, and each failure names its window; with the two times swapped, 9.4 ns cuts off the up
# window's. A margin of POST or more, a missing figure and a word fail.
proc tests::test_supply_windows_hold_the_worst {} {
    set g [supply_figs step_down_worst]
    near [expr {[dict get $g t_worst_down_ns] - 40.0}] 5.643 0.005 "the down window's worst, after its step"
    supplyfig::settled $g 20e-9 40e-9 15e-9 9.2e-9
    fails "*down window's worst period ends 5.6*" { supplyfig::settled $g 20e-9 40e-9 15e-9 9.4e-9 } "the down window's worst cut off"
    fails "*up window's worst period ends 5.503*" { supplyfig::settled $g 20e-9 40e-9 15e-9 9.6e-9 } "the up window's worst cut off"
    set swapped [dict merge $g [dict create t_worst_up_ns [expr {20.0 + [dict get $g t_worst_down_ns] - 40.0}] \
        t_worst_down_ns [expr {40.0 + [dict get $g t_worst_up_ns] - 20.0}]]]
    supplyfig::settled $swapped 20e-9 40e-9 15e-9 9.2e-9
    fails "*up window's worst period ends 5.6*" { supplyfig::settled $swapped 20e-9 40e-9 15e-9 9.4e-9 } "the order turned round"
    fails "*must lie from 0 to under POST*" { supplyfig::settled $g 20e-9 40e-9 15e-9 15e-9 } "a margin of the whole window"
    fails "*hold no t_worst_down_ns*" { supplyfig::settled [dict remove $g t_worst_down_ns] 20e-9 40e-9 15e-9 1e-9 } "a missing figure"
    fails "*is not a number*" { supplyfig::settled $g 20e-9 40e-9 15e-9 1n } "a margin with a suffix"
}

# A window length for each step, POST_UP then POST_DOWN. step_down_worst with a 5 ns down window:
# the -30 ps period (ending 5.643 ns after the step) falls outside, the +10 ps one (1.89 ns) is
# the down window's worst, and the up window's +15 ps the figure; with the two lengths the other
# way round the up window (20, 25] ns holds only the -12 ps period, and the down window's -30 ps
# is the figure. The length check takes each window's own: a margin of 2.5 ns cuts off the down
# window's worst in an 8 ns down window (up 15 ns), the up window's in an 8 ns up window, and 2 ns
# does neither. Three lengths, a length that is not a number or not positive, and a margin of the
# shorter window fail.
proc tests::test_supply_window_per_step {} {
    set file [supply_case step_down_worst]
    set g [supplyfig::from_file $file v(clk_out) 0.9 20e-9 40e-9 10e-9 {15e-9 5e-9}]
    near [dict get $g period_dev_up_ps] 15.0 0.1 "up window's worst, 15 ns"
    near [dict get $g period_dev_down_ps] 10.0 0.1 "down window's worst, 5 ns"
    near [expr {[dict get $g t_worst_down_ns] - 40.0}] 1.893 0.01 "its period's ending edge, after the step"
    near [dict get $g period_dev_ps] 15.0 0.1 "period_dev_ps"
    equal [dict get $g period_dev_sign] 1 "sign of the worst"
    equal [dict get $g worst_step] up "window of the worst"
    set h [supplyfig::from_file $file v(clk_out) 0.9 20e-9 40e-9 10e-9 {5e-9 15e-9}]
    near [dict get $h period_dev_up_ps] -12.0 0.1 "up window's worst, 5 ns"
    near [dict get $h period_dev_down_ps] -30.0 0.1 "down window's worst, 15 ns"
    equal [dict get $h worst_step] down "window of the worst, the lengths turned round"
    set one [supplyfig::from_file $file v(clk_out) 0.9 20e-9 40e-9 10e-9 15e-9]
    equal [supplyfig::from_file $file v(clk_out) 0.9 20e-9 40e-9 10e-9 {15e-9 15e-9}] $one "two equal lengths as one"
    supplyfig::settled $one 20e-9 40e-9 {15e-9 8e-9} 2e-9
    fails "*down window's worst period ends 5.643*(8 ns)*" { supplyfig::settled $one 20e-9 40e-9 {15e-9 8e-9} 2.5e-9 } "the down window's own length"
    fails "*up window's worst period ends 5.503*(8 ns)*" { supplyfig::settled $one 20e-9 40e-9 {8e-9 15e-9} 2.5e-9 } "the up window's own length"
    supplyfig::settled $one 20e-9 40e-9 {8e-9 15e-9} 2e-9
    fails "*not one window length or two*" { supplyfig::figures {1e-9 2e-9} 20e-9 40e-9 10e-9 {15e-9 5e-9 5e-9} } "three lengths"
    fails "*POST \"5n\" is not a number*" { supplyfig::figures {1e-9 2e-9} 20e-9 40e-9 10e-9 {15e-9 5n} } "a length with a suffix"
    fails "*must be positive*" { supplyfig::figures {1e-9 2e-9} 20e-9 40e-9 10e-9 {15e-9 0} } "a down window of 0"
    fails "*must lie from 0 to under POST (5e-9)*" { supplyfig::settled $one 20e-9 40e-9 {15e-9 5e-9} 5e-9 } "a margin of the shorter window"
}

# No edge after 19.2 ns: the up window holds no period.
proc tests::test_supply_window_without_edges {} {
    set file [supply_case stops_before_up]
    fails "*no CLK_OUT period ends in the up window*" {
        supplyfig::from_file $file v(clk_out) 0.9 20e-9 40e-9 10e-9 15e-9
    } "a window with no edges"
}

# The clock stops at 44.4 ns, inside the down window, after periods that are all locked.
proc tests::test_supply_clock_stops {} {
    set file [supply_case stops_in_down]
    fails "*stops in the down window*" {
        supplyfig::from_file $file v(clk_out) 0.9 20e-9 40e-9 10e-9 15e-9
    } "a clock that stops in a window"
}

# No v(clk_out) column, and no file at all.
proc tests::test_supply_missing_signal {} {
    set file [supply_case no_clk_out]
    fails "*no column \"v(clk_out)\"*" {
        supplyfig::from_file $file v(clk_out) 0.9 20e-9 40e-9 10e-9 15e-9
    } "a missing signal"
    fails "*no such file*" {
        supplyfig::from_file [file join [tmpdir] none.txt] v(clk_out) 0.9 20e-9 40e-9 10e-9 15e-9
    } "a missing file"
}

# Windows that overlap or start before 0, and edges out of order, fail; edges as a list give the
# same answer as the file's.
proc tests::test_supply_arguments {} {
    set clk {}
    for {set k 0} {$k < 60} {incr k} { lappend clk [expr {0.3e-9 + 1.26e-9 * $k + ($k >= 17 ? 20e-12 : 0)}] }
    set g [supplyfig::figures $clk 20e-9 40e-9 10e-9 15e-9]
    near [dict get $g period_dev_ps] 20.0 1e-6 "a list of edges"
    fails "*runs past T_DOWN*" { supplyfig::figures $clk 20e-9 30e-9 10e-9 15e-9 } "overlapping windows"
    fails "*starts before 0*" { supplyfig::figures $clk 5e-9 40e-9 10e-9 15e-9 } "a locked window before 0"
    fails "*out of time order*" { supplyfig::figures [lreplace $clk 3 4 [lindex $clk 4] [lindex $clk 3]] 20e-9 40e-9 10e-9 15e-9 } "edges out of order"
    fails "*must be positive*" { supplyfig::figures $clk 20e-9 40e-9 0 15e-9 } "an empty window"
}

# The loop deck's options: each sets its lines of the committed benches/loop.sp once, and
# nothing else changes; an unknown option, a value that is not a number, an N out of range, N
# falling, and a line found twice fail.
proc tests::test_supply_loop_deck_options {} {
    set f [open [file join [root] benches loop.sp]]; set text [read $f]; close $f
    set out [loopdeck::apply $text {icpi 9 icpp 8 n_start 4 n_end 4 t_nstep 1e-5 ref_lead 0 tstop 2e-6 tmeas 5e-7 dvdd 0.05 t_vup 5e-7 t_vdown 1e-6 t_vrise 1e-9}]
    foreach {pattern what} {
        {^\.param band=3 icpi=9 icpp=8$} "pump words"
        {^let nstart_c = 4$} "N from the start"
        {^let nend_c = 4$} "N after the step"
        {^\.param tref=5n ref_lead=0$} "REF's lead (.param)"
        {^let lead_c = 0$} "REF's lead (control)"
        {^\.param t_en=40n t_nstep=1e-05 tstop=2e-06 tmeas=5e-07$} "the N step's time, tstop and tmeas (.param)"
        {^let tstop_c = 2e-06$} "tstop (control)"
        {^let tmeas_c = 5e-07$} "tmeas (control)"
        {^\.param dvdd=0.05 t_vup=5e-07 t_vdown=1e-06 t_vrise=1e-09$} "the supply step"
    } {
        if {![regexp -line $pattern $out]} { error "$what: no line matching $pattern" }
    }
    # every other line as it was
    set a [split $text \n]
    set b [split $out \n]
    equal [llength $b] [llength $a] "line count"
    set changed 0
    foreach x $a y $b { if {$x ne $y} { incr changed } }
    equal $changed 9 "lines changed"
    equal [loopdeck::apply $text {}] $text "no options"
    fails "*unknown option \"n\"*" { loopdeck::apply $text {n 8} } "an unknown option"
    fails "*is not a number*" { loopdeck::apply $text {tstop 2u} } "a value with a SPICE suffix"
    fails "*outside the divider's 4 to 8*" { loopdeck::apply $text {n_start 3} } "N = 3"
    fails "*is below n_start*" { loopdeck::apply $text {n_start 8 n_end 7} } "N falling"
    fails "*is not a whole number*" { loopdeck::apply $text {icpi 7.5} } "a word that is not whole"
    fails "*2 control lines \"let lead_c*" { loopdeck::apply "$text\nlet lead_c = 1e-9\n" {ref_lead 0} } "a line twice"
    fails "*0 .param lines hold dvdd=*" { loopdeck::apply [string map {dvdd=0 dv=0} $text] {dvdd 0.05} } "a .param missing"
}

# The sweep's reader of a point's command.log: figures, an ERROR line, a missing figure, no log.
proc tests::test_supply_sweep_point_reader {} {
    set dir [tmpdir]
    set good "n = 4\nicpi = 9\nicpp = 8\nband_preset = 3\nvint_preset = 0.9712\nlocked = 1\nstatic_phase_error_ps = 20.5\noffset_mean_ps = 20.5\noffset_spread_ps = 1.2\noffset_abs_max_ps = 21\nfout_mhz = 400.001\nfout_err_ppm = 2.5\nperiod_pkpk_ps = 3.1\nref_spur_dbc = -50\npower_mw = 8.25\n"
    set p [file join $dir good.log]
    set f [open $p w]; puts -nonewline $f $good; close $f
    set r [sweep::read_point $p]
    equal [dict get $r ok] 1 "a whole point"
    near [dict get $r figs power_mw] 8.25 0 "power"
    near [dict get $r figs vint_preset] 0.9712 0 "VINT preset"
    set p [file join $dir err.log]
    set f [open $p w]; puts -nonewline $f "n = 4\nERROR: sweep_n: the transistor loop at N = 4: Timestep too small\n"; close $f
    set r [sweep::read_point $p]
    equal [dict get $r ok] 0 "a failed point"
    equal [dict get $r error] "sweep_n: the transistor loop at N = 4: Timestep too small" "its reason"
    set p [file join $dir short.log]
    set f [open $p w]; puts -nonewline $f [string map {"power_mw = 8.25\n" ""} $good]; close $f
    set r [sweep::read_point $p]
    equal [dict get $r ok] 0 "a point without power"
    if {![string match "*printed no power_mw*" [dict get $r error]]} { error "reason: [dict get $r error]" }
    set r [sweep::read_point [file join $dir none.log]]
    equal [dict get $r ok] 0 "no log"
    if {![string match "*did not run*" [dict get $r error]]} { error "reason: [dict get $r error]" }
}

# ---- the loop deck's mechanics: the passes' stops and the time-step grid (tests/cases/loop/)

# The three passes' stop blocks of benches/loop.sp, one text (indentation aside): the block.
proc tests::pass_stops_block {} {
    set deck [file join [root] benches loop.sp]
    set blocks {}
    foreach n {1 2 3} {
        set b [marked_block $deck "pass $n stops"]
        lappend blocks [join [lmap l [lrange [split $b \n] 1 end-1] {string trim $l}] \n]
    }
    foreach b [lrange $blocks 1 end] {
        if {$b ne [lindex $blocks 0]} { error "benches/loop.sp: the passes' stop blocks differ" }
    }
    return [lindex $blocks 0]
}

proc tests::pass_case {case} {
    set out [case_with_block loop $case "* @PASS_STOPS@" [pass_stops_block]]
    set figs [printed_figures $out {tend s2 s4 w2 w4} {*failed*} failures]
    return $figs
}

# FB starting low: the pass stops at the first point after its fourth rising edge (33.11 ns), and
# the edges that the stopped pass measures are the whole pass's, to the digit. A stop after the
# third or fifth edge reads 23 or 43 ns.
proc tests::test_supply_pass_stops_at_fourth_edge {} {
    set g [pass_case pass_edges.sp]
    near [dict get $g s4] 33.11e-9 0.02e-9 "the fourth rising edge"
    near [dict get $g s2] 13.11e-9 0.02e-9 "the second rising edge"
    if {!([dict get $g tend] > [dict get $g s4] && [dict get $g tend] <= [dict get $g s4] + 25.001e-12)} {
        error "the pass ends at [dict get $g tend] s, not at the first point after its fourth edge ([dict get $g s4] s)"
    }
    equal [dict get $g s2] [dict get $g w2] "the second edge, stopped and whole"
    equal [dict get $g s4] [dict get $g w4] "the fourth edge, stopped and whole"
    equal [llength [dict get $g failures]] 0 "failed measures"
}

# FB starting high: its first rise is at 8 ns, as meas counts; the pass stops after the one at
# 38.11 ns, not after 28 (the start counted as an edge) or 48.
proc tests::test_supply_pass_stops_starting_high {} {
    set g [pass_case pass_starts_high.sp]
    near [dict get $g s4] 38.11e-9 0.02e-9 "the fourth rising edge"
    if {!([dict get $g tend] > [dict get $g s4] && [dict get $g tend] <= [dict get $g s4] + 25.001e-12)} {
        error "the pass ends at [dict get $g tend] s, not just after [dict get $g s4] s"
    }
    equal [dict get $g s4] [dict get $g w4] "the fourth edge, stopped and whole"
}

# Three rising edges in 80 ns: the pass runs to its end and no further, and the fourth edge's
# measure fails (as the deck's own measure then fails the bench).
proc tests::test_supply_pass_too_few_edges {} {
    set g [pass_case pass_few_edges.sp]
    near [dict get $g tend] 80e-9 1e-15 "the pass's end"
    if {[dict exists $g s4]} { error "a fourth edge was measured: [dict get $g s4]" }
    if {![string match "*s4*" [join [dict get $g failures]]]} { error "no failed measure of s4: [dict get $g failures]" }
}

# The grid: no step over 5 ps inside either window, 25 ps steps outside; a grid of 10 ps would
# fail the first, a grid across the whole run the second.
proc tests::test_supply_grid_bounds_the_step {} {
    set path [file join [root] tests cases loop grid_step.sp]
    set f [open $path]; set text [read $f]; close $f
    set deck [loopdeck::set_grid $text {fine_step 5e-12 fine_windows {20e-9 25e-9 60e-9 61e-9}}]
    ngspice_deck grid_step.sp $deck
    variable tmp
    set data [edges::read_wrdata [file join [lindex $tmp end] grid_points.txt]]
    set ts [edges::column $data time]
    set inmax {0 0}
    set outmax 0
    set prev {}
    foreach t $ts {
        if {$prev ne {}} {
            set h [expr {$t - $prev}]
            set w -1
            foreach {a b} {20e-9 25e-9 60e-9 61e-9} k {0 1} {
                if {$prev >= $a - 1e-18 && $t <= $b + 1e-18} { set w $k }
            }
            if {$w >= 0} {
                lset inmax $w [expr {max([lindex $inmax $w], $h)}]
            } elseif {$prev > 1e-9} {
                set outmax [expr {max($outmax, $h)}]
            }
        }
        set prev $t
    }
    foreach k {0 1} {
        if {!([lindex $inmax $k] > 0 && [lindex $inmax $k] <= 5.001e-12)} {
            error "window $k: the longest step is [lindex $inmax $k] s (at most 5 ps)"
        }
    }
    near $outmax 25e-12 0.01e-12 "the longest step outside the windows"
}

# The grid's options: the source replaces the one line "* grid: none", with a corner every step
# from each window's start to its end; the options come together, in order, as numbers.
proc tests::test_supply_grid_options {} {
    set f [open [file join [root] benches loop.sp]]; set text [read $f]; close $f
    set out [loopdeck::apply $text {fine_step 5e-12 fine_windows {1e-9 1.1e-9 2e-9 2.02e-9}}]
    set a [split $text \n]
    set b [split $out \n]
    set i [lsearch -exact $a "* grid: none"]
    if {$i < 0} { error "benches/loop.sp has no line \"* grid: none\"" }
    equal [lrange $b 0 [expr {$i - 1}]] [lrange $a 0 [expr {$i - 1}]] "the lines before the grid"
    if {![regexp {(?n)^Vgrid grid 0 pwl\(} $out]} { error "no Vgrid source" }
    set src [string range $out [string first "Vgrid" $out] [string first ")" $out [string first "Vgrid" $out]]]
    set corners [lmap {t v} [regexp -all -inline {[0-9.]+e-[0-9]+ 0} $src] {lindex [split $t] 0}]
    set ts [regexp -all -inline {[0-9.]+e-[0-9]+(?= 0)} $src]
    equal [llength $ts] 26 "corners: 21 over 100 ps and 5 over 20 ps"
    near [lindex $ts 0] 1e-9 1e-21 "the first corner"
    near [lindex $ts 20] 1.1e-9 1e-21 "the first window's end"
    near [lindex $ts 21] 2e-9 1e-21 "the second window's start"
    near [lindex $ts end] 2.02e-9 1e-21 "the last corner"
    set prev {}
    foreach t $ts {
        if {$prev ne {}} {
            set h [expr {$t - $prev}]
            if {$h > 5.0001e-12 && !($prev < 1.5e-9 && $t > 1.5e-9)} { error "a step of $h s between corners" }
        }
        set prev $t
    }
    equal [lrange $b end-[expr {[llength $a] - $i - 2}] end] [lrange $a [expr {$i + 1}] end] "the lines after the grid"
    fails "*fine_windows is missing*" { loopdeck::apply $text {fine_step 5e-12} } "a step without windows"
    fails "*fine_step is missing*" { loopdeck::apply $text {fine_windows {1e-9 2e-9}} } "windows without a step"
    fails "*not a list of window starts and ends*" { loopdeck::apply $text {fine_step 5e-12 fine_windows {1e-9 2e-9 3e-9}} } "an odd count"
    fails "*not in increasing order*" { loopdeck::apply $text {fine_step 5e-12 fine_windows {2e-9 1e-9}} } "a window backwards"
    fails "*not a time*" { loopdeck::apply $text {fine_step 5e-12 fine_windows {1n 2n}} } "a suffix"
    fails "*not a positive number*" { loopdeck::apply $text {fine_step 0 fine_windows {1e-9 2e-9}} } "a zero step"
    fails "*2 lines \"\\* grid: none\"*" { loopdeck::apply "$text\n* grid: none\n" {fine_step 5e-12 fine_windows {1e-9 2e-9}} } "the line twice"
    fails "*given twice*" { loopdeck::apply $text {fine_step 5e-12 fine_step 4e-12 fine_windows {1e-9 2e-9}} } "an option twice"
}

# The bench's timeline. Its grid windows and its end from given steps (20 and 40 ns, 1 ns rises:
# 18.5 to 24 ns and 38.5 to 44 ns; the end at 50 ns with windows of 15 and 10 ns; a step's time
# taken for the other's, the rise left out, or the up window's length for the down one's, reads
# otherwise). Then the committed timeline: the steps
# 500 ns apart (the down window reads the loop 500 ns after the up step, still settling: note
# "Supply bench: the down step reads the loop's tail after the up step"), each a whole number of
# REF periods (10 ns) from 0.5 and 1.0 us, where the tolerance was measured, the locked window
# starting 0.2 us or more into the run, the up window of 150 ns, and the run ending with the down
# window.
proc tests::test_supply_timeline {} {
    set saved {}
    foreach v {t_up t_down t_rise post fine_before fine_after} { lappend saved $v [set supply::$v] }
    try {
        set supply::t_up 20e-9
        set supply::t_down 40e-9
        set supply::t_rise 1e-9
        set supply::post {15e-9 10e-9}
        set supply::fine_before 1.5e-9
        set supply::fine_after 3e-9
        set ws [supply::fine_windows]
        equal [llength $ws] 4 "two windows"
        foreach w $ws x {18.5e-9 24e-9 38.5e-9 44e-9} what {"up start" "up end" "down start" "down end"} {
            near $w $x 1e-18 "grid window's $what"
        }
        near [supply::run_end] 50e-9 1e-18 "the run's end, the down window's"
    } finally {
        foreach {v x} $saved { set supply::$v $x }
    }
    near [expr {$supply::t_down - $supply::t_up}] 500e-9 1e-15 "the steps' spacing"
    foreach t [list $supply::t_up $supply::t_down] t0 {0.5e-6 1.0e-6} {
        set k [expr {($t0 - $t) / 10e-9}]
        near $k [expr {round($k)}] 1e-6 "step at $t s: whole REF periods from $t0 s"
    }
    if {!($supply::t_up - $supply::pre >= 0.2e-6 - 1e-15)} {
        error "the locked window starts at [expr {$supply::t_up - $supply::pre}] s, before 0.2 us"
    }
    near [supply::run_end] [expr {$supply::t_down + [lindex $supply::post 1]}] 1e-18 "the run ends with the down window"
    near [lindex $supply::post 0] 150e-9 1e-18 "the up window's length"
    set ws [supply::fine_windows]
    near [lindex $ws 0] [expr {$supply::t_up - 1.5e-9}] 1e-18 "the up grid's start"
    near [lindex $ws 3] [expr {$supply::t_down + 4e-9}] 1e-18 "the down grid's end"
}
