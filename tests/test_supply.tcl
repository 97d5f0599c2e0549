# Tests of the supply bench's measurement (scripts/supply_figures.tcl) on known clocks
# (tests/cases/supply/, whose README gives each answer: ngspice decks whose CLK_OUT periods step
# by known amounts), a window with no edges, a clock that stops, and a missing signal, which must
# fail; of the options that make the transistor loop deck (scripts/loop_deck.tcl) for the supply
# bench and the sweep over N; and of the sweep's reader of a point's figures (scripts/sweep_n.tcl).

source [file join [tests::root] scripts supply_figures.tcl]
source [file join [tests::root] scripts sweep_n.tcl]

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
    set out [loopdeck::apply $text {icpi 9 icpp 8 n_start 4 n_end 4 ref_lead 0 tstop 2e-6 tmeas 5e-7 dvdd 0.05 t_vup 5e-7 t_vdown 1e-6 t_vrise 1e-9}]
    foreach {pattern what} {
        {^\.param band=3 icpi=9 icpp=8$} "pump words"
        {^let nstart_c = 4$} "N from the start"
        {^let nend_c = 4$} "N after the step"
        {^\.param tref=5n ref_lead=0$} "REF's lead (.param)"
        {^let lead_c = 0$} "REF's lead (control)"
        {^\.param t_en=40n t_nstep=0.6u tstop=2e-06 tmeas=5e-07$} "tstop and tmeas (.param)"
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
