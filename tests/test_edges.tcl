# Tests of the edge measurement (scripts/edges.tcl) and of the loop bench's lock figures
# (scripts/loop_figures.tcl), each against a known answer. The signals are generated here
# (piecewise-linear squares and sines of known frequency, phase and duty), written in the
# format of ngspice's wrdata into a temporary folder; the small hand-typed inputs are in
# tests/cases/edges/ (its README gives their answers). One test runs ngspice itself, to hold the
# reader to the format that ngspice really writes.

source [file join [tests::root] scripts edges.tcl]
source [file join [tests::root] scripts loop_figures.tcl]

namespace eval tests {}

proc tests::case {name} {
    return [file join [root] tests cases edges $name]
}


# A piecewise-linear square wave: low 0, high HI; a rising ramp of RAMP seconds starts at
# PHASE + k * PERIOD (k >= 0), the falling ramp DUTY * PERIOD later. Low before PHASE.
proc tests::square {t period phase duty ramp hi} {
    if {$t < $phase} {
        return 0.0
    }
    set u [expr {fmod($t - $phase, $period)}]
    set thigh [expr {$duty * $period}]
    if {$u < $ramp} {
        return [expr {$hi * $u / $ramp}]
    } elseif {$u < $thigh} {
        return $hi
    } elseif {$u < $thigh + $ramp} {
        return [expr {$hi * (1.0 - ($u - $thigh) / $ramp)}]
    }
    return 0.0
}

# Rows of a uniform time grid, 0 to TEND in steps of STEP, with one column a generator.
# GENS is a list of commands to which the time is appended.
proc tests::grid {tend step gens} {
    set rows {}
    set n [expr {int(round($tend / $step))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $step}]
        set row [list $t]
        foreach g $gens {
            lappend row [{*}$g $t]
        }
        lappend rows $row
    }
    return $rows
}

proc tests::sine {f phi t} {
    return [expr {0.9 + 0.9 * sin(2.0 * acos(-1) * $f * $t + $phi)}]
}

proc tests::sq {period phase duty ramp t} {
    return [square $t $period $phase $duty $ramp 1.8]
}

proc tests::compare_lists {got expected tol what} {
    equal [llength $got] [llength $expected] "$what: edge count"
    foreach g $got e $expected {
        near $g $e $tol "$what: edge at $e s"
    }
}

# ---- edges.tcl ----------------------------------------------------------------------------

# A 100 MHz square, 30 % duty, 60 ps edges, first rising ramp at 3.3037 ns: the rising
# crossings of 0.9 V fall mid-ramp, at 3.3337 ns + k * 10 ns, ten of them in 100 ns. A factor of
# 2 in frequency changes the count; a falling edge for a rising one moves each time by 3 ns.
proc tests::test_edges_square_rising {} {
    set dir [tmpdir]
    set path [file join $dir sq.txt]
    write_wrdata $path {time v(x)} [grid 100e-9 10e-12 [list [list tests::sq 10e-9 3.3037e-9 0.3 60e-12]]]
    set data [edges::read_wrdata $path]
    set expected {}
    for {set k 0} {$k < 10} {incr k} {
        lappend expected [expr {3.3037e-9 + 30e-12 + $k * 10e-9}]
    }
    compare_lists [edges::rising $data v(x) 0.9] $expected 1e-14 "square through 0.9 V"
    # The threshold is used: through 0.45 V the ramp is a quarter up, 15 ps after its start.
    set expected {}
    for {set k 0} {$k < 10} {incr k} {
        lappend expected [expr {3.3037e-9 + 15e-12 + $k * 10e-9}]
    }
    compare_lists [edges::rising $data v(x) 0.45] $expected 1e-14 "square through 0.45 V"
}

# A 250 MHz sine about 0.9 V with phase 1 rad: it rises through 0.9 V where 2 pi f t + 1 = 2 pi k,
# at t = (k - 1 / (2 pi)) / f; ten of them in 40 ns. A swapped sign of the phase moves every
# edge by 1.27 ns; a falling crossing would be 2 ns away.
proc tests::test_edges_sine_phase {} {
    set dir [tmpdir]
    set path [file join $dir sine.txt]
    set f 250e6
    write_wrdata $path {time v(s)} [grid 40e-9 20e-12 [list [list tests::sine $f 1.0]]]
    set expected {}
    for {set k 1} {$k <= 10} {incr k} {
        lappend expected [expr {($k - 1.0 / (2.0 * acos(-1))) / $f}]
    }
    compare_lists [edges::rising_in_file $path v(s) 0.9 10] $expected 5e-14 "sine through 0.9 V"
}

# The hand-typed case: a sample on the threshold counts once, and the columns are told apart.
proc tests::test_edges_touch_case {} {
    set data [edges::read_wrdata [case touch.txt]]
    equal [dict get $data rows] 8 "rows read"
    compare_lists [edges::rising $data v(a) 0.9] {1e-9 5.5e-9} 1e-18 "v(a)"
    compare_lists [edges::rising $data v(b) 0.9] {3.5e-9} 1e-18 "v(b)"
}

proc tests::test_edges_missing_file {} {
    fails {edges: no such file: *nothing_here.txt} {
        edges::read_wrdata [case nothing_here.txt]
    } "a missing file"
}

proc tests::test_edges_missing_column {} {
    set data [edges::read_wrdata [case touch.txt]]
    fails {*no column "v(clk)"*} {edges::rising $data v(clk) 0.9} "a missing column"
    fails {*no column "v(clk)"*} {edges::rising_in_file [case touch.txt] v(clk) 0.9 1} \
        "a missing column, through rising_in_file"
}

proc tests::test_edges_garbled_line {} {
    fails {*garbled.txt:5: not a number*} {edges::read_wrdata [case garbled.txt]} "a letter in a number"
    fails {*short_row.txt:6: 2 values where the header names 3*} {edges::read_wrdata [case short_row.txt]} \
        "a missing value"
    set dir [tmpdir]
    foreach {name bad} {nan nan inf inf dots 1.2.3 hex 0x10 bare_e 1e} {
        set path [file join $dir $name.txt]
        set f [open $path w]
        puts $f " time            v(a)"
        puts $f " 0.00000000e+00  0.00000000e+00"
        puts $f " 1.00000000e-09  $bad"
        close $f
        fails "*$name.txt:3: not a number*" {edges::read_wrdata $path} "the value $bad"
    }
}

proc tests::test_edges_out_of_order {} {
    fails {*out_of_order.txt:5: rows out of time order*} {edges::read_wrdata [case out_of_order.txt]} \
        "a time below the one before it"
}

proc tests::test_edges_bad_header {} {
    fails {*no_header.txt:1: the first line holds numbers*} {edges::read_wrdata [case no_header.txt]} \
        "no line of names"
    fails {*not_single_scale.txt:1: the column "time" appears twice*} \
        {edges::read_wrdata [case not_single_scale.txt]} "written without wr_singlescale"
    fails {*empty.txt: empty file*} {edges::read_wrdata [case empty.txt]} "an empty file"
}

proc tests::test_edges_too_few {} {
    fails {*column v(a) through 0.9: 2 rising edges, fewer than the 3 needed} {
        edges::rising_in_file [case touch.txt] v(a) 0.9 3
    } "three edges asked of two"
    # Two asked of two is no fault.
    compare_lists [edges::rising_in_file [case touch.txt] v(a) 0.9 2] {1e-9 5.5e-9} 1e-18 "two of two"
}

# ngspice writes the file: a 200 MHz PULSE with 100 ps edges, first rising at 1 ns, and a
# second one 2.5 ns later at 40 % duty. Rising crossings of 0.9 V at 1.05 ns + k * 5 ns and
# 3.55 ns + k * 5 ns. ngspice must be on PATH; without it the test fails.
proc tests::test_edges_ngspice_format {} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH, so the format check cannot run"
    }
    set dir [tmpdir]
    set f [open [file join $dir pulse.sp] w]
    puts $f "edge reader format check"
    puts $f "Va a 0 PULSE(0 1.8 1n 100p 100p 2.4n 5n)"
    puts $f "Ra a 0 1k"
    puts $f "Vb b 0 PULSE(0 1.8 3.5n 100p 100p 1.9n 5n)"
    puts $f "Rb b 0 1k"
    puts $f ".control"
    puts $f "set num_threads=1"
    puts $f "set wr_singlescale"
    puts $f "set wr_vecnames"
    puts $f "tran 20p 30n"
    puts $f "wrdata [file join $dir out.txt] v(a) v(b)"
    puts $f ".endc"
    puts $f ".end"
    close $f
    exec ngspice -b [file join $dir pulse.sp] >& [file join $dir pulse.log]
    set data [edges::read_wrdata [file join $dir out.txt]]
    equal [dict get $data names] {time v(a) v(b)} "the header that ngspice writes"
    set ea {}
    set eb {}
    for {set k 0} {$k < 6} {incr k} {
        lappend ea [expr {1.05e-9 + $k * 5e-9}]
        lappend eb [expr {3.55e-9 + $k * 5e-9}]
    }
    compare_lists [edges::rising $data v(a) 0.9] $ea 1e-13 "ngspice v(a)"
    compare_lists [edges::rising $data v(b) 0.9] $eb 1e-13 "ngspice v(b)"
}

# ---- loop_figures.tcl: the figures from edge lists -----------------------------------------

# REF edges every 10 ns from 5 ns, N of them; FB edges at REF + each offset; CLK_OUT edges at
# FOUT_MHZ from 0.4 ns to the end. Returns {ref fb clk tend}, tend = last REF edge + 5 ns.
proc tests::loop_edges {offsets fout_mhz} {
    set ref {}
    set fb {}
    set k 0
    foreach o $offsets {
        set t [expr {5e-9 + $k * 10e-9}]
        lappend ref $t
        lappend fb [expr {$t + $o}]
        incr k
    }
    set tend [expr {[lindex $ref end] + 5e-9}]
    set clk {}
    set tc [expr {1.0 / ($fout_mhz * 1e6)}]
    for {set i 0} {0.4e-9 + $i * $tc <= $tend} {incr i} {
        lappend clk [expr {0.4e-9 + $i * $tc}]
    }
    return [list $ref [lsort -real $fb] $clk $tend]
}

proc tests::figs {offsets fout_mhz {tend_shift 0.0}} {
    lassign [loop_edges $offsets $fout_mhz] ref fb clk tend
    return [loopfig::figures $ref $fb $clk [expr {$tend + $tend_shift}] 800 100 50]
}

# 60 offsets alternating 27 and 47 ps: mean 37 ps, spread 20 ps; 800 MHz exactly: locked.
proc tests::test_loop_locked {} {
    set offs {}
    for {set k 0} {$k < 60} {incr k} {
        lappend offs [expr {$k % 2 ? 47e-12 : 27e-12}]
    }
    set r [figs $offs 800]
    equal [dict get $r locked] 1 "locked"
    near [dict get $r offset_mean_ps] 37 1e-6 "offset_mean_ps"
    near [dict get $r static_phase_error_ps] 37 1e-6 "static_phase_error_ps"
    near [dict get $r offset_spread_ps] 20 1e-6 "offset_spread_ps"
    near [dict get $r offset_abs_max_ps] 47 1e-6 "offset_abs_max_ps"
    near [dict get $r fout_mhz] 800 1e-6 "fout_mhz"
    near [dict get $r fout_err_ppm] 0 1e-3 "fout_err_ppm"
    equal [llength [dict get $r offsets]] 60 "one offset per REF edge of the run"
}

# FB 37 ps before REF: the signed mean is negative, the static phase error its magnitude.
proc tests::test_loop_offset_sign {} {
    set r [figs [lrepeat 60 -37e-12] 800]
    near [dict get $r offset_mean_ps] -37 1e-6 "offset_mean_ps, FB early"
    near [dict get $r static_phase_error_ps] 37 1e-6 "static_phase_error_ps, FB early"
    equal [dict get $r locked] 1 "locked, FB early"
    set r [figs [lrepeat 60 37e-12] 800]
    near [dict get $r offset_mean_ps] 37 1e-6 "offset_mean_ps, FB late"
}

# 0.1 % fast is unlocked (1000 ppm); 0.04 % fast (400 ppm) and 0.04 % slow are locked.
proc tests::test_loop_frequency_off {} {
    set offs [lrepeat 60 20e-12]
    set r [figs $offs 800.8]
    equal [dict get $r locked] 0 "locked at 800.8 MHz"
    near [dict get $r fout_err_ppm] 1000 0.01 "fout_err_ppm at 800.8 MHz"
    near [dict get $r fout_mhz] 800.8 1e-6 "fout_mhz at 800.8 MHz"
    set r [figs $offs 799.2]
    equal [dict get $r locked] 0 "locked at 799.2 MHz"
    near [dict get $r fout_err_ppm] -1000 0.01 "fout_err_ppm at 799.2 MHz"
    set r [figs $offs 800.32]
    equal [dict get $r locked] 1 "locked at 800.32 MHz"
    near [dict get $r fout_err_ppm] 400 0.01 "fout_err_ppm at 800.32 MHz"
    set r [figs $offs 799.68]
    equal [dict get $r locked] 1 "locked at 799.68 MHz"
}

# One offset of 1.01 ns among 0.95 ns ones (spread 60 ps, under 100 ps): unlocked by the 1 ns
# rule alone, wherever it stands in the window and whatever its sign.
proc tests::test_loop_offset_beyond_1ns {} {
    foreach {pos sign} {10 1 59 1 10 -1 59 -1} {
        set offs [lrepeat 60 [expr {$sign * 0.95e-9}]]
        lset offs $pos [expr {$sign * 1.01e-9}]
        set r [figs $offs 800]
        equal [dict get $r locked] 0 "locked, 1.01 ns at edge $pos, sign $sign"
        near [dict get $r offset_abs_max_ps] 1010 1e-6 "offset_abs_max_ps, edge $pos, sign $sign"
        near [dict get $r offset_spread_ps] 60 1e-6 "offset_spread_ps, edge $pos, sign $sign"
    }
    # All at 0.99 ns: within 1 ns, spread 0: locked.
    set r [figs [lrepeat 60 0.99e-9] 800]
    equal [dict get $r locked] 1 "locked, every offset 0.99 ns"
}

# The spread is the largest less the smallest in either order: a ramp up and a ramp down over
# the window, and the extremes at either end.
proc tests::test_loop_spread_both_orders {} {
    set up {}
    set down {}
    for {set k 0} {$k < 60} {incr k} {
        set x [expr {$k < 10 ? 0 : ($k - 10) * 120e-12 / 49}]
        lappend up [expr {10e-12 + $x}]
        lappend down [expr {130e-12 - $x}]
    }
    foreach {name offs} [list up $up down $down] {
        set r [figs $offs 800]
        near [dict get $r offset_spread_ps] 120 1e-6 "offset_spread_ps, ramp $name"
        near [dict get $r offset_mean_ps] 70 1e-6 "offset_mean_ps, ramp $name"
        equal [dict get $r locked] 0 "locked, spread 120 ps, ramp $name"
    }
    foreach {hi lo} {10 59 59 10} {
        set offs [lrepeat 60 50e-12]
        lset offs $hi 140e-12
        lset offs $lo 45e-12
        set r [figs $offs 800]
        near [dict get $r offset_spread_ps] 95 1e-6 "offset_spread_ps, high at $hi, low at $lo"
        equal [dict get $r locked] 1 "locked, spread 95 ps"
        lset offs $lo 35e-12
        set r [figs $offs 800]
        near [dict get $r offset_spread_ps] 105 1e-6 "offset_spread_ps, high at $hi, low at $lo"
        equal [dict get $r locked] 0 "locked, spread 105 ps"
    }
}

# The window is the last 50 REF edges: of 70, edge 20 is its first and edge 19 is outside it.
# A REF edge less than half a reference period before the end of the run is left out.
proc tests::test_loop_window {} {
    set offs [lrepeat 70 30e-12]
    lset offs 19 2e-9
    equal [dict get [figs $offs 800] locked] 1 "edge 19 of 70 bad, outside the window"
    set offs [lrepeat 70 30e-12]
    lset offs 20 2e-9
    equal [dict get [figs $offs 800] locked] 0 "edge 20 of 70 bad, first in the window"
    set offs [lrepeat 70 30e-12]
    lset offs 69 2e-9
    # loop_edges ends the run 5 ns after the last REF edge; -1 ns leaves 4 ns, under half a period.
    equal [dict get [figs $offs 800 -1e-9] locked] 1 "the last edge, 4 ns before the end, left out"
    equal [dict get [figs $offs 800 1e-9] locked] 0 "the last edge, 6 ns before the end, kept"
}

# The nearest FB edge on either side, and at both ends of the FB list.
proc tests::test_loop_nearest_fb {} {
    compare_lists [loopfig::offsets {0 10 20 30 50} {12 17.5 29 41}] {12 2 -2.5 -1 -9} 1e-12 "offsets"
    compare_lists [loopfig::offsets {10} {10}] {0} 0 "an FB edge on the REF edge"
    compare_lists [loopfig::offsets {10} {7 13}] {-3} 0 "a tie goes to the earlier FB edge"
}

proc tests::test_loop_faults {} {
    lassign [loop_edges [lrepeat 49 30e-12] 800] ref fb clk tend
    fails {*49 REF edges lie*fewer than the window's 50} {
        loopfig::figures $ref $fb $clk $tend 800 100 50
    } "49 REF edges"
    lassign [loop_edges [lrepeat 60 30e-12] 800] ref fb clk tend
    fails {*no FB edge in the run} {loopfig::figures $ref {} $clk $tend 800 100 50} "no FB edge"
    fails {*0 CLK_OUT edges in the window*} {loopfig::figures $ref $fb {} $tend 800 100 50} "no CLK_OUT edge"
    fails {*not every 20 ns as --ref-mhz 50 states} {
        loopfig::figures $ref $fb $clk $tend 800 50 50
    } "REF at 100 MHz stated as 50 MHz"
    fails {*option --cycles is missing} {loopfig::options {--target-mhz 800 --ref-mhz 100}} "no --cycles"
    fails {*unknown option "--target"*} {loopfig::options {--target 800 --ref-mhz 100 --cycles 50}} \
        "a misspelt option"
    fails {*--target-mhz "-800" is not a positive number} {
        loopfig::options {--target-mhz -800 --ref-mhz 100 --cycles 50}
    } "a negative target"
    fails {*--cycles "50.5" is not a whole number*} {
        loopfig::options {--target-mhz 800 --ref-mhz 100 --cycles 50.5}
    } "a fractional window"
}

# ---- loop_figures.tcl as the bench runs it -------------------------------------------------

# Writes loop_edges.txt: REF 100 MHz (rising ramps from 5 ns, 30 % duty), FB the same DELAY
# later, CLK_OUT at FOUT_MHZ (45 % duty, from 0.4 ns); edges of 60 ps, to 605 ns on a 20 ps grid.
proc tests::write_loop {dir delay fout_mhz} {
    set tc [expr {1e-6 / $fout_mhz}]
    write_wrdata [file join $dir loop_edges.txt] {time v(ref) v(fb) v(clk_out)} \
        [grid 605e-9 20e-12 [list \
             [list tests::sq 10e-9 5e-9 0.3 60e-12] \
             [list tests::sq 10e-9 [expr {5e-9 + $delay}] 0.3 60e-12] \
             [list tests::sq $tc 0.4e-9 0.45 60e-12]]]
}

# Runs the script as the sign-off tool does; returns {exit-code stdout+stderr}.
proc tests::run_loop_script {dir vdd args} {
    set saved {}
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(SIGNOFF_DIR) $dir
    if {$vdd eq ""} {
        unset -nocomplain ::env(SIGNOFF_VDD)
    } else {
        set ::env(SIGNOFF_VDD) $vdd
    }
    set code [catch {exec [info nameofexecutable] [file join [root] scripts loop_figures.tcl] {*}$args 2>@1} out opts]
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    if {$code} {
        set ec [lindex [dict get $opts -errorcode] 0]
        if {$ec eq "CHILDSTATUS"} {
            return [list [lindex [dict get $opts -errorcode] 2] $out]
        }
        return [list -1 $out]
    }
    return [list 0 $out]
}

proc tests::figures_of {out} {
    set d {}
    foreach line [split $out "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set d $name $value
        }
    }
    return $d
}

proc tests::test_loop_script_locked {} {
    set dir [tmpdir]
    write_loop $dir 37e-12 800
    lassign [run_loop_script $dir 1.8 --target-mhz 800 --ref-mhz 100 --cycles 50] code out
    equal $code 0 "exit code ($out)"
    set d [figures_of $out]
    equal [lsort [dict keys $d]] [lsort {locked static_phase_error_ps offset_mean_ps offset_spread_ps
        offset_abs_max_ps fout_mhz fout_err_ppm period_pkpk_ps ref_spur_dbc}] "the printed figures"
    equal [dict get $d locked] 1 "locked"
    near [dict get $d offset_mean_ps] 37 0.01 "offset_mean_ps"
    near [dict get $d static_phase_error_ps] 37 0.01 "static_phase_error_ps"
    near [dict get $d offset_spread_ps] 0 0.01 "offset_spread_ps"
    near [dict get $d fout_mhz] 800 1e-5 "fout_mhz"
    # The plot file: every REF edge of the run, 60 of them, at 5.03 ns + k * 10 ns, 37 ps each.
    set f [open [file join $dir loop_offsets.txt]]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    equal [llength $lines] 60 "loop_offsets.txt lines"
    lassign [lindex $lines 0] t o
    near $t 5.03e-9 1e-14 "first REF edge"
    near $o 37e-12 1e-14 "first offset"
    lassign [lindex $lines end] t o
    near $t 595.03e-9 1e-14 "last REF edge"
}

# The same run with CLK_OUT 0.1 % fast: unlocked, 1000 ppm.
proc tests::test_loop_script_unlocked {} {
    set dir [tmpdir]
    write_loop $dir -37e-12 800.8
    lassign [run_loop_script $dir 1.8 --target-mhz 800 --ref-mhz 100 --cycles 50] code out
    equal $code 0 "exit code ($out)"
    set d [figures_of $out]
    equal [dict get $d locked] 0 "locked"
    near [dict get $d fout_err_ppm] 1000 0.05 "fout_err_ppm"
    near [dict get $d offset_mean_ps] -37 0.01 "offset_mean_ps"
}

# The script fails loudly, with no figures, on a missing file, option or supply.
proc tests::test_loop_script_faults {} {
    set dir [tmpdir]
    lassign [run_loop_script $dir 1.8 --target-mhz 800 --ref-mhz 100 --cycles 50] code out
    if {$code == 0 || ![string match "*no such file*loop_edges.txt*" $out] || [string match "*locked =*" $out]} {
        error "a missing loop_edges.txt: exit $code, output \"$out\""
    }
    write_loop $dir 37e-12 800
    lassign [run_loop_script $dir 1.8 --target-mhz 800 --ref-mhz 100] code out
    if {$code == 0 || ![string match "*--cycles is missing*" $out]} {
        error "no --cycles: exit $code, output \"$out\""
    }
    lassign [run_loop_script $dir "" --target-mhz 800 --ref-mhz 100 --cycles 50] code out
    if {$code == 0 || ![string match "*SIGNOFF_VDD is not set*" $out]} {
        error "no SIGNOFF_VDD: exit $code, output \"$out\""
    }
    # 60 REF edges, 70 asked for.
    lassign [run_loop_script $dir 1.8 --target-mhz 800 --ref-mhz 100 --cycles 70] code out
    if {$code == 0 || ![string match "*REF: 60 rising edges, fewer than the 70 needed*" $out]} {
        error "a window of 70 in 60 edges: exit $code, output \"$out\""
    }
}

# ---- loop_figures.tcl: deterministic jitter (period spread and reference spur) ---------------

# CLK_OUT edges at 800 MHz from 0.4 ns to TEND, each moved by a TIE of A seconds peak at FM Hz
# with phase PHI: t_i = t_i0 + A sin(2 pi FM t_i0 + PHI).
proc tests::tie_clock {tend a fm phi} {
    set clk {}
    set tc 1.25e-9
    set pi [expr {acos(-1)}]
    for {set i 0} {0.4e-9 + $i * $tc <= $tend} {incr i} {
        set t0 [expr {0.4e-9 + $i * $tc}]
        lappend clk [expr {$t0 + $a * sin(2.0 * $pi * $fm * $t0 + $phi)}]
    }
    return $clk
}

# The figures of 60 REF edges (FB 30 ps late) with the clock CLK; the window is REF edges 10..59.
proc tests::jit_figs {clk} {
    lassign [loop_edges [lrepeat 60 30e-12] 800] ref fb clk0 tend
    return [loopfig::figures $ref $fb $clk $tend 800 100 50]
}

# The sideband of a phase modulation of peak beta = 2 pi f_out A: 20 log10(beta / 2).
proc tests::spur_dbc {a} {
    return [expr {20.0 * log10(acos(-1) * 800e6 * $a)}]
}

# A sinusoidal TIE at the reference rate: 1 ps peak gives beta = 5.03 mrad at 800 MHz, -52.0 dBc;
# 0.25 ps gives -64.0 dBc and 4 ps -40.0 dBc (a factor of 2 is 6 dB, twelve times the tolerance).
# Any phase of the sinusoid reads the same.
proc tests::test_jitter_ref_spur_known {} {
    foreach {a phi} {1e-12 0.0 1e-12 1.0 1e-12 2.5 0.25e-12 0.7 4e-12 -1.2} {
        set r [jit_figs [tie_clock 605e-9 $a 100e6 $phi]]
        near [dict get $r ref_spur_dbc] [spur_dbc $a] 0.5 "ref_spur_dbc, $a s peak at phase $phi"
        near [dict get $r tie_ref_ps] [expr {$a * 1e12}] [expr {$a * 1e12 * 0.01}] "tie_ref_ps, $a s at phase $phi"
        # The periods of a sinusoidal TIE: T + 2 A sin(pi f_m T) cos(theta_k), theta_k = 2 pi f_m
        # (t_k + T / 2) + phi, which takes eight phases pi / 4 apart from theta_0 (t_0 = 0.4 ns).
        set pi [expr {acos(-1)}]
        set c {}
        for {set k 0} {$k < 8} {incr k} {
            lappend c [expr {cos(2.0 * $pi * 100e6 * (0.4e-9 + 0.625e-9) + $phi + $k * $pi / 4)}]
        }
        set c [lsort -real $c]
        set pkpk [expr {2e12 * $a * sin($pi / 8) * ([lindex $c end] - [lindex $c 0])}]
        near [dict get $r period_pkpk_ps] $pkpk [expr {$a * 1e12 * 0.01}] "period_pkpk_ps, $a s at phase $phi"
    }
    equal [spur_dbc 1e-12] [expr {20.0 * log10(2.0 * acos(-1) * 800e6 * 1e-12 / 2.0)}] "the formula"
    near [spur_dbc 1e-12] -51.995 0.001 "the expected dBc of 1 ps at 800 MHz"
}

# The same TIE at 50 MHz (half the reference rate) or at 200 MHz (its second harmonic) is not the
# reference spur: each reads at least 20 dB under a 100 MHz TIE of the same size, which reads
# -52 dBc. Only the frequency matters: the sign of the TIE does not.
proc tests::test_jitter_ref_spur_other_rates {} {
    foreach fm {50e6 200e6 400e6} {
        set r [jit_figs [tie_clock 605e-9 1e-12 $fm 0.3]]
        set d [dict get $r ref_spur_dbc]
        if {!($d < [spur_dbc 1e-12] - 20.0)} {
            error "a 1 ps TIE at $fm Hz reads $d dBc at the reference rate, not 20 dB under [spur_dbc 1e-12]"
        }
    }
    set r [jit_figs [tie_clock 605e-9 -1e-12 100e6 0.3]]
    near [dict get $r ref_spur_dbc] [spur_dbc 1e-12] 0.5 "ref_spur_dbc of a TIE of the other sign"
    # An ideal clock reads at the floor of 1e-21 s: -232 dBc.
    set r [jit_figs [tie_clock 605e-9 0.0 100e6 0.0]]
    near [dict get $r ref_spur_dbc] [spur_dbc 1e-21] 0.01 "an ideal clock"
    near [dict get $r period_pkpk_ps] 0 1e-6 "period_pkpk_ps of an ideal clock"
}

# Two alternating periods, 1.2 and 1.3 ns (mean 1.25 ns, 800 MHz): pk-pk 100 ps, in either order;
# their TIE (25 ps peak) is at f_out / 2 and gives no reference spur (under -90 dBc, where a TIE
# of 1 ps at the reference rate reads -52 dBc). One long period of 1.4 ns at the start
# or at the end of the window among 1.25 ns ones: pk-pk 150 ps.
proc tests::test_jitter_period_pkpk {} {
    foreach {p1 p2} {1.2e-9 1.3e-9 1.3e-9 1.2e-9} {
        set clk {}
        set t 0.4e-9
        for {set i 0} {$t <= 605e-9} {incr i} {
            lappend clk $t
            set t [expr {$t + ($i % 2 ? $p2 : $p1)}]
        }
        set r [jit_figs $clk]
        near [dict get $r period_pkpk_ps] 100 1e-3 "period_pkpk_ps, $p1 first"
        near [dict get $r fout_mhz] 800 0.2 "fout_mhz, $p1 first"
        if {!([dict get $r ref_spur_dbc] < -90)} {
            error "alternating periods read [dict get $r ref_spur_dbc] dBc at the reference rate"
        }
    }
    # 393 edges over exactly 392 periods (a window whose first and last REF edges fall on CLK_OUT
    # edges): the DFT takes the first 392, a whole number of reference periods, and the
    # alternation still gives no spur (over all 393 it would read about -70 dBc).
    set clk {}
    for {set i 0} {$i <= 392} {incr i} {
        lappend clk [expr {100e-9 + ($i / 2) * 2.5e-9 + ($i % 2) * 1.2e-9}]
    }
    set r [loopfig::jitter $clk 100e6 490e-9]
    equal [dict get $r dft_edges] 392 "the DFT's edges of 393 over 490 ns"
    near [dict get $r period_pkpk_ps] 100 1e-3 "period_pkpk_ps, 393 edges"
    if {!([dict get $r ref_spur_dbc] < -90)} {
        error "alternating periods, 393 edges, read [dict get $r ref_spur_dbc] dBc at the reference rate"
    }
    # The window's CLK_OUT edges lie from 105 ns to 595 ns (edges at 0.4 ns + i 1.25 ns): a long
    # period from 105.4 ns (the first in the window) or from 592.9 ns (the last, to 594.3 ns);
    # one from 100.4 ns, outside it, counts nothing.
    foreach {where tlong expected} {first 105.4e-9 150 last 592.9e-9 150 outside 100.4e-9 0} {
        set clk {}
        set t 0.4e-9
        while {$t <= 605e-9} {
            lappend clk $t
            set t [expr {$t + (abs($t - $tlong) < 1e-12 ? 1.4e-9 : 1.25e-9)}]
        }
        set r [jit_figs $clk]
        near [dict get $r period_pkpk_ps] $expected 1e-3 "period_pkpk_ps, the long period $where"
    }
}

proc tests::test_jitter_faults {} {
    fails {*2 CLK_OUT edges in the window, fewer than the three*} {
        loopfig::jitter {1e-9 2.25e-9} 100e6 10e-9
    } "two edges"
    fails {*is not under half the reference period*} {
        loopfig::jitter {0 6e-9 12e-9 18e-9} 100e6 18e-9
    } "a clock slower than twice the reference"
    fails {*no such file*} {
        loopfig::jitter [edges::rising_in_file [case nothing_here.txt] v(clk_out) 0.9 3] 100e6 1e-6
    } "a missing file"
}

# A garbled edge file stops the script before any figure, the jitter figures too.
proc tests::test_jitter_script_garbled {} {
    set dir [tmpdir]
    write_loop $dir 37e-12 800
    set f [open [file join $dir loop_edges.txt]]
    set lines [split [read $f] "\n"]
    close $f
    lset lines 1000 [string map {e-0 eO0} [lindex $lines 1000]]
    set f [open [file join $dir loop_edges.txt] w]
    puts -nonewline $f [join $lines "\n"]
    close $f
    lassign [run_loop_script $dir 1.8 --target-mhz 800 --ref-mhz 100 --cycles 50] code out
    if {$code == 0 || ![string match "*loop_edges.txt:1001: not a number*" $out]
        || [string match "*period_pkpk_ps*" $out] || [string match "*ref_spur_dbc*" $out]} {
        error "a garbled loop_edges.txt: exit $code, output \"$out\""
    }
}

# The script prints the two figures from the file: a 0.5 ps TIE at 100 MHz in a locked run.
proc tests::test_jitter_script_figures {} {
    set dir [tmpdir]
    set pi [expr {acos(-1)}]
    set tc 1.25e-9
    write_wrdata [file join $dir loop_edges.txt] {time v(ref) v(fb) v(clk_out)} \
        [grid 605e-9 20e-12 [list \
             [list tests::sq 10e-9 5e-9 0.3 60e-12] \
             [list tests::sq 10e-9 [expr {5e-9 + 37e-12}] 0.3 60e-12] \
             [list tests::tie_sq $tc 0.4e-9 0.5e-12 100e6]]]
    lassign [run_loop_script $dir 1.8 --target-mhz 800 --ref-mhz 100 --cycles 50] code out
    equal $code 0 "exit code ($out)"
    set d [figures_of $out]
    near [dict get $d ref_spur_dbc] [spur_dbc 0.5e-12] 0.5 "ref_spur_dbc from the file"
    near [dict get $d period_pkpk_ps] [expr {4 * 0.5 * sin($pi / 8)}] 0.05 "period_pkpk_ps from the file"
    equal [dict get $d locked] 1 "locked"
}

# A square of period TC from PHASE (45 % duty, 60 ps edges) whose edges carry a TIE of A peak
# at FM: the time is shifted back by the TIE of the nearest ideal edge.
proc tests::tie_sq {tc phase a fm t} {
    set k [expr {round(($t - $phase) / $tc)}]
    set te [expr {$phase + $k * $tc}]
    set shift [expr {$a * sin(2.0 * acos(-1) * $fm * $te)}]
    return [square [expr {$t - $shift}] $tc $phase 0.45 60e-12 1.8]
}

# The clock of a phase in cycles (the model's v(phi)): a phase rising at a known frequency from a
# known start gives its whole-number crossings at the known times; a phase of twice the frequency
# gives twice the edges; a falling phase and a window outside the rows fail.
proc tests::test_edges_phase_edges_known {} {
    set dir [tmpdir]
    set rows {}
    # phi = 0.25 + 800 MHz * t, rows every 37 ps (not a divisor of the period) to 20 ns
    for {set k 0} {$k <= 540} {incr k} {
        set t [expr {$k * 37e-12}]
        lappend rows [list $t [expr {0.25 + 8e8 * $t}] [expr {0.25 + 1.6e9 * $t}]]
    }
    write_wrdata [file join $dir p.txt] {time v(phi) v(phi2)} $rows
    set data [edges::read_wrdata [file join $dir p.txt]]
    set e [edges::phase_edges $data v(phi) 1e-9 19e-9]
    # edges where 0.25 + 8e8 t = k: t = (k - 0.25) / 8e8, k = 2 .. 15 inside [1, 19] ns
    equal [llength $e] 14 "edges of an 800 MHz phase over 18 ns"
    near [lindex $e 0] [expr {1.75/8e8}] 1e-15 "first edge"
    near [lindex $e end] [expr {14.75/8e8}] 1e-15 "last edge"
    set e2 [edges::phase_edges $data v(phi2) 1e-9 19e-9]
    equal [llength $e2] 29 "twice the frequency, twice the edges"
    set rows2 [lreplace $rows 100 100 [list [lindex $rows 100 0] 0.0 0.0]]
    write_wrdata [file join $dir f.txt] {time v(phi) v(phi2)} $rows2
    set bad [edges::read_wrdata [file join $dir f.txt]]
    fails "*falls*" { edges::phase_edges $bad v(phi) 1e-9 19e-9 } "a falling phase"
    # a fall outside the window, and a rounding-sized one inside it, are not faults
    equal [llength [edges::phase_edges $bad v(phi) 5e-9 19e-9]] [llength [edges::phase_edges $data v(phi) 5e-9 19e-9]] "a fall before the window"
    set rows3 [lreplace $rows 200 200 [list [lindex $rows 200 0] [expr {[lindex $rows 199 1] - 1e-12}] [lindex $rows 200 2]]]
    write_wrdata [file join $dir r.txt] {time v(phi) v(phi2)} $rows3
    set r3 [edges::read_wrdata [file join $dir r.txt]]
    if {[catch {edges::phase_edges $r3 v(phi) 1e-9 19e-9} msg]} { error "a rounding-sized fall failed: $msg" }
    fails "*do not cover*" { edges::phase_edges $data v(phi) 1e-9 25e-9 } "a window past the rows"
    fails "*no column*" { edges::phase_edges $data v(phase) 1e-9 19e-9 } "a missing column"
}
