# Tests of the block characterisation (scripts/char.tcl): its interpolation and fitting against
# known answers, its readers of the decks' result files (good, garbled and missing input), its
# waveform measurements on generated signals of known frequency, step, width, skew and charge,
# the deck text it derives from the oscillator bench and the core, and params.tcl's round trip.
# Hand-typed inputs are in tests/cases/char/ (README.md there gives their answers); the
# committed params_tt.tcl, params_ss.tcl and params_ff.tcl there are copies of real runs' output.

source [file join [tests::root] scripts char.tcl]

namespace eval tests {}

proc tests::char_case {name} {
    return [file join [root] tests cases char $name]
}


proc tests::test_char_interp {} {
    near [char::interp {0 1 2} {0 10 40} 1.5] 25.0 1e-12 "interp between the second and third points"
    near [char::interp {0 1 2} {0 10 40} 0.25] 2.5 1e-12 "interp in the first segment"
    near [char::interp {0 1 2} {0 10 40} 2] 40.0 1e-12 "interp at the last point"
    fails {*outside*} {char::interp {0 1 2} {0 10 40} 2.01} "above the span"
    fails {*outside*} {char::interp {0 1 2} {0 10 40} -0.01} "below the span"
    fails {*not strictly ascending*} {char::interp {0 2 1} {0 10 40} 0.5} "descending abscissae"
    fails {*equal counts*} {char::interp {0 1 2} {0 10} 0.5} "unequal lengths"
    fails {*not a number*} {char::interp {0 1 x} {0 10 40} 0.5} "a word"
}

proc tests::test_char_inverse {} {
    # integer input: the answer must not be an integer quotient
    near [char::inverse {0 1 2} {0 10 40} 25] 1.5 1e-12 "inverse in the second segment"
    near [char::inverse {0.9 1.0 1.1} {400e6 600e6 900e6} 500e6] 0.95 1e-12 "VINT for 500 MHz"
    fails {*outside*} {char::inverse {0 1 2} {0 10 40} 41} "a target above the sweep"
    fails {*do not rise*} {char::inverse {0 1 2} {0 10 5} 3} "values that fall"
}

proc tests::test_char_deriv3 {} {
    # a quadratic: exact anywhere
    set xs {0 1 2 3 4}
    set ys [lmap x $xs {expr {3.0 * $x * $x - 2.0 * $x + 1.0}}]
    near [char::deriv3 $xs $ys 1.3] 5.8 1e-9 "slope of 3x^2 - 2x + 1 at 1.3"
    # a cubic: the three points nearest decide; at 4.1 points 3, 4, 5 give (Newton's form)
    # f[3,4] + f[3,4,5] (2 x - 7) = 37 + 12 * 1.2 = 51.4 (the true slope is 50.43)
    set xs {0 1 2 3 4 5}
    set ys [lmap x $xs {expr {$x * $x * $x}}]
    near [char::deriv3 $xs $ys 4.1] 51.4 1e-9 "x^3 at 4.1 from points 3, 4, 5"
    # at 0.5 points 0, 1, 2: 1 + 3 (1 - 1) = 1
    near [char::deriv3 $xs $ys 0.5] 1.0 1e-9 "x^3 at 0.5 from points 0, 1, 2"
    fails {*at least 3*} {char::deriv3 {0 1} {0 1} 0.5} "two points"
    fails {*outside*} {char::deriv3 $xs $ys 5.5} "beyond the span"
}

proc tests::test_char_vc_law {} {
    set vs {0.9 1.0 1.1}
    set vcs {0.86 0.95 1.03}
    near [char::vc_law $vs $vcs 0.95] 0.905 1e-12 "inside: interpolation"
    near [char::vc_law $vs $vcs 0.5] 0.46 1e-12 "below: the low end's offset of 40 mV"
    near [char::vc_law $vs $vcs 1.2] 1.13 1e-12 "above: the high end's offset of 70 mV"
}

proc tests::test_char_nearest_band {} {
    set osc [dict create \
        0 [dict create vint {0.9 1.1} vc {0.86 1.05} f {600e6 1000e6}] \
        1 [dict create vint {0.9 1.1} vc {0.86 1.05} f {400e6 800e6}]]
    # at 1.0 V: band 0 gives 800 MHz, band 1 600 MHz
    equal [char::nearest_band $osc 1.0 790e6] 0 "790 MHz: band 0"
    equal [char::nearest_band $osc 1.0 610e6] 1 "610 MHz: band 1"
    # the same with the bands' curves swapped: the choice follows the curve, not the code
    set sw [dict create 0 [dict get $osc 1] 1 [dict get $osc 0]]
    equal [char::nearest_band $sw 1.0 790e6] 1 "swapped: 790 MHz in band 1"
    equal [char::nearest_band $sw 1.0 610e6] 0 "swapped: 610 MHz in band 0"
    equal [char::nearest_band $osc 1.0 700e6] 0 "a tie takes the lower code"
    fails {*outside*} {char::nearest_band $osc 1.2 700e6} "VINT beyond the sweeps"
}

proc tests::test_char_read_table {} {
    set osc [char::read_table [char_case vco_table_good.txt]]
    equal [lsort -integer [dict keys $osc]] {0 1 2 3 4 5 6 7} "bands"
    equal [llength [dict get $osc 3 vint]] 6 "rows of band 3"
    near [lindex [dict get $osc 3 vint] 1] 0.99 1e-12 "band 3 VINT point 1"
    near [lindex [dict get $osc 3 vc] 1] 0.9482 1e-12 "band 3 VC point 1"
    # f in Hz: band 3, 0.99 V: 1.6 * 1000 * 0.39 = 624 MHz
    near [lindex [dict get $osc 3 f] 1] 624e6 1 "band 3 f point 1 in Hz"
    near [lindex [dict get $osc 0 f] end] 1537.5e6 1 "band 0 top"
    fails {*header*} {char::read_table [char_case vco_table_old_header.txt]} "the old three-column table"
    fails {*not a number*} {char::read_table [char_case vco_table_garbled.txt]} "a garbled value"
    fails {*3 values where 4*} {char::read_table [char_case vco_table_short_row.txt]} "a short row"
    fails {*no rows for band 5*} {char::read_table [char_case vco_table_missing_band.txt]} "a missing band"
    fails {*not positive*} {char::read_table [char_case vco_table_failed.txt]} "a failed measurement (-1)"
    fails {*does not ascend*} {char::read_table [char_case vco_table_descending.txt]} "VINT out of order"
    fails {*band 2 has 5 rows*} {char::read_table [char_case vco_table_few.txt]} "five points in a band"
    set up [char::read_table [char_case vco_table_vc_above.txt]]
    near [lindex [dict get $up 3 vc] 0] 0.92 1e-12 "band 3 VC 20 mV above VINT read"
    fails {*VINT + 0.1 V*} {char::read_table [char_case vco_table_vc_far_above.txt]} "VC 0.15 V above VINT"
    fails {*empty*} {char::read_table [char_case vco_table_empty.txt]} "an empty file"
    fails {*no readable file*} {char::read_table [char_case no_such_table.txt]} "a missing file"
}

proc tests::test_char_read_values {} {
    near [dict get [char::read_values [char_case rst_ok.txt] vint_rst] vint_rst] 1.04597 1e-12 "reset level"
    fails {*not "name number"*} {char::read_values [char_case rst_garbled.txt] vint_rst} "a unit after the number"
    fails {*no value for vint_rst*} {char::read_values [char_case rst_missing.txt] vint_rst} "a missing name"
}

proc tests::test_char_read_pumps {} {
    set d [tmpdir]
    set p [file join $d pumps.txt]
    set f [open $p w]
    puts $f ""
    foreach k {0 1} {
        for {set w 1} {$w <= 15} {incr w} {
            # up: + into the held source, down: - (the reader keeps magnitudes)
            puts $f "$k $w up [expr {$w * 1e-6 * ($k + 1)}] [expr {32 * $w * 1e-6 * ($k + 1)}]"
            puts $f "$k $w dn [expr {-$w * 1.1e-6 * ($k + 1)}] [expr {-32 * $w * 1.1e-6 * ($k + 1)}]"
        }
    }
    close $f
    set t [char::read_pumps $p {0.5 1.0}]
    near [lindex [dict get $t {1 7 up}] 0] 14e-6 1e-15 "integral up, word 7, second VINT"
    near [lindex [dict get $t {0 3 dn}] 1] [expr {32 * 3.3e-6}] 1e-15 "proportional down magnitude"
    fails {*no row for VINT 1.5 V*} {char::read_pumps $p {0.5 1.0 1.5}} "a VINT point with no rows"
    set f [open $p a]
    puts $f "1 7 up 1e-6 2e-6"
    close $f
    fails {*given twice*} {char::read_pumps $p {0.5 1.0}} "a row given twice"
    set f [open $p w]
    puts $f "0 1 up 1e-6"
    close $f
    fails {*4 values where 5*} {char::read_pumps $p {0.5}} "a short row"
    set f [open $p w]
    puts $f "0 16 up 1e-6 2e-6"
    close $f
    fails {*word "16"*} {char::read_pumps $p {0.5}} "word 16"
}

proc tests::test_char_log_errors {} {
    equal [char::log_errors [char::read_text [char_case log_clean.txt] log]] {} "a clean log (gmin stepping notes, a redefinition warning)"
    equal [llength [char::log_errors [char::read_text [char_case log_error.txt] log]]] 1 "an Error line"
    equal [llength [char::log_errors [char::read_text [char_case log_timestep.txt] log]]] 2 "time step too small, aborted"
    equal [llength [char::log_errors [char::read_text [char_case log_vco_error.txt] log]]] 1 "the oscillator bench's ERROR line"
}

proc tests::test_char_waveform_basics {} {
    # a triangle 0 -> 2 -> 0 -> 2 at t = 0, 1, 2, 3
    set ts {0 1 2 3}
    set vs {0 2 0 2}
    equal [char::crossings $ts $vs 1 rise] {0.5 2.5} "rising crossings"
    equal [char::crossings $ts $vs 1 fall] {1.5} "falling crossing"
    near [char::value_at $ts $vs 1.25] 1.5 1e-12 "value at 1.25"
    near [char::integral $ts $vs 0.5 2.5] 2.0 1e-12 "integral from 0.5 to 2.5"
    near [char::window_mean $ts $vs 0 2] 1.0 1e-12 "mean over one period"
    fails {*outside*} {char::value_at $ts $vs 3.5} "a time past the end"
    fails {*empty*} {char::integral $ts $vs 2 1} "a reversed window"
    fails {*direction*} {char::crossings $ts $vs 1 up} "a bad direction"
}

# Samples of a + b exp(-(t - ts)/tau) (after ts; a + b before) plus a ripple of period PER and
# amplitude R, every DT up to TEND; returns {ts vs edges}, the edges at k PER + PER/4.
proc tests::char_step_wave {a b tau tstep per r dt tend} {
    set ts {}
    set vs {}
    set n [expr {int(round($tend / $dt))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $dt}]
        set v [expr {$t < $tstep ? $a + $b : $a + $b * exp(-($t - $tstep) / $tau)}]
        lappend ts $t
        lappend vs [expr {$v + $r * sin(2.0 * acos(-1) * $t / $per)}]
    }
    set edges {}
    for {set k 0} {$k * $per + 0.25 * $per <= $tend} {incr k} {
        lappend edges [expr {$k * $per + 0.25 * $per}]
    }
    return [list $ts $vs $edges]
}

proc tests::test_char_fit_step {} {
    # VC rises by 6 mV with tau = 1.5 ns after a step at 20 ns; ripple of 5 mV at 1.25 ns
    lassign [char_step_wave 1.006 -0.006 1.5e-9 20e-9 1.25e-9 5e-3 5e-12 40e-9] ts vs edges
    set post [char::cycles $ts $vs $edges 20e-9 40e-9]
    set fit [char::fit_step $post 20e-9]
    near [dict get $fit a] 1.006 2e-6 "final level"
    near [dict get $fit tau] 1.5e-9 0.02e-9 "tau"
    near [dict get $fit b] -0.006 0.1e-3 "step amplitude"
    # a slower step: tau = 3 ns (twice), found as such
    lassign [char_step_wave 1.006 -0.006 3e-9 20e-9 1.25e-9 5e-3 5e-12 40e-9] ts vs edges
    set fit [char::fit_step [char::cycles $ts $vs $edges 20e-9 40e-9] 20e-9]
    near [dict get $fit tau] 3e-9 0.04e-9 "tau of the slower step"
    fails {*at least 4*} {char::fit_step [lrange $post 0 2] 20e-9} "three cycles"
    fails {*does not lie after*} {char::fit_step [concat [list {19e-9 20.25e-9 1.0}] $post] 20e-9} "a cycle before the step"
}

proc tests::test_char_op_figures {} {
    # CLK_OUT a 1.25 ns square (800 MHz), VC 1.0 V stepping to 1.006 V (tau 1.5 ns) at 20.05 ns,
    # VINT 1.05 V, the ring supply drawing 2 mA (i(vvco) = -2 mA)
    set d [tmpdir]
    set per 1.25e-9
    set rows {}
    set dt 5e-12
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * $dt}]
        set u [expr {fmod($t, $per) / $per}]
        set clk [expr {$u < 0.05 ? 1.8 * $u / 0.05 : ($u < 0.5 ? 1.8 : ($u < 0.55 ? 1.8 * (0.55 - $u) / 0.05 : 0.0))}]
        set vc [expr {$t < 20.05e-9 ? 1.0 : 1.006 - 0.006 * exp(-($t - 20.05e-9) / 1.5e-9)}]
        set vc [expr {$vc + 0.004 * sin(2.0 * acos(-1) * $t / $per)}]
        lappend rows [list $t $clk $vc 1.05 -2e-3]
    }
    set p [file join $d op_wave.txt]
    write_wrdata $p {time v(clk_out) v(vc) v(vint) i(vvco)} $rows
    set r [char::op_figures [edges::read_wrdata $p] 1.8 12e-9 20e-9 20.05e-9 50e-6]
    near [dict get $r f] 800e6 0.5e6 "frequency"
    near [dict get $r vc] 1.0 1e-5 "VC before the step"
    near [dict get $r rop] 120.0 0.2 "R_OP = 6 mV / 50 uA"
    near [dict get $r tau] 1.5e-9 0.03e-9 "tau"
    near [dict get $r i_vco] 2e-3 1e-9 "ring + regulator current (magnitude)"
    near [dict get $r vint_meas] 1.05 1e-9 "VINT"
    # VC falling under the step (a sign error in the bench) fails
    set rows2 [lmap row $rows {lset row 2 [expr {2.0 - [lindex $row 2]}]; set row}]
    write_wrdata $p {time v(clk_out) v(vc) v(vint) i(vvco)} $rows2
    fails {*R_OP*} {char::op_figures [edges::read_wrdata $p] 1.8 12e-9 20e-9 20.05e-9 50e-6} "VC falling"
    # no clock edges
    set rows3 [lmap row $rows {lset row 1 0.0; set row}]
    write_wrdata $p {time v(clk_out) v(vc) v(vint) i(vvco)} $rows3
    fails {*0 whole CLK_OUT cycles*} {char::op_figures [edges::read_wrdata $p] 1.8 12e-9 20e-9 20.05e-9 50e-6} "a stopped ring"
    write_wrdata $p {time v(clk_out) v(vcx) v(vint) i(vvco)} $rows
    fails {*no column "v(vc)"*} {char::op_figures [edges::read_wrdata $p] 1.8 12e-9 20e-9 20.05e-9 50e-6} "a missing column"
}

# A trapezoid pulse 0 -> 1.8 V rising (20 ps ramp) at T0 and falling at T1; HIGH0 inverts it.
proc tests::char_pulse {t t0 t1 {inv 0}} {
    set r 20e-12
    if {$t < $t0} {
        set v 0.0
    } elseif {$t < $t0 + $r} {
        set v [expr {($t - $t0) / $r}]
    } elseif {$t < $t1} {
        set v 1.0
    } elseif {$t < $t1 + $r} {
        set v [expr {1.0 - ($t - $t1) / $r}]
    } else {
        set v 0.0
    }
    if {$inv} {
        set v [expr {1.0 - $v}]
    }
    return [expr {1.8 * $v}]
}

proc tests::test_char_pfd_figures {} {
    # REF edges at 2 + 10 k ns. In each cycle: UP from edge + 0.1 ns for 500 ps, UPB crossing
    # 20 ps after UP on both edges; DN from edge + 0.1 ns for 480 ps, DNB crossing 15 ps before DN.
    # Currents: +2 uA into VINT for 1 ns after each edge (2 fC a cycle), -50 uA into VC for 2 ns
    # (-100 fC a cycle).
    set d [tmpdir]
    set rows {}
    set dt 2e-12
    for {set i 0} {$i <= 31000} {incr i} {
        set t [expr {$i * $dt}]
        set k [expr {max(0, int(floor(($t - 2e-9 + 5e-9) / 10e-9)))}]
        set e [expr {2e-9 + $k * 10e-9}]
        set up [char_pulse $t [expr {$e + 0.1e-9}] [expr {$e + 0.6e-9}]]
        set upb [char_pulse $t [expr {$e + 0.12e-9}] [expr {$e + 0.62e-9}] 1]
        set dn [char_pulse $t [expr {$e + 0.1e-9}] [expr {$e + 0.58e-9}]]
        set dnb [char_pulse $t [expr {$e + 0.085e-9}] [expr {$e + 0.565e-9}] 1]
        set ii [expr {$t >= $e && $t < $e + 1e-9 ? 2e-6 : 0.0}]
        set ip [expr {$t >= $e && $t < $e + 2e-9 ? -50e-6 : 0.0}]
        lappend rows [list $t $up $upb $dn $dnb $ii $ip]
    }
    set p [file join $d pfd_wave.txt]
    set names {time v(xp.up) v(xp.upb) v(xp.dn) v(xp.dnb) i(vvint) i(vvc)}
    write_wrdata $p $names $rows
    set r [char::pfd_figures [edges::read_wrdata $p] 1.8 2e-9 10e-9 2 5]
    near [dict get $r pfd_t_rst] 500e-12 0.5e-12 "UP pulse width"
    near [dict get $r pfd_t_rst_dn] 480e-12 0.5e-12 "DN pulse width"
    near [dict get $r pfd_up_skew] 20e-12 0.5e-12 "UPB after UP: positive"
    near [dict get $r pfd_up_skew_rise] 20e-12 0.5e-12 "UPB after UP at UP's rise"
    near [dict get $r pfd_dn_skew] -15e-12 0.5e-12 "DNB before DN: negative"
    near [dict get $r q0_i] 2e-15 0.01e-15 "charge into VINT a cycle"
    near [dict get $r q0_p] -100e-15 0.1e-15 "charge into VC a cycle (out of the node: negative)"
    # the q0 runs' cycles (edges 1 and 2) give the same charges
    set r12 [char::pfd_figures [edges::read_wrdata $p] 1.8 2e-9 10e-9 1 2]
    near [dict get $r12 q0_i] 2e-15 0.01e-15 "charge into VINT, cycles 1 and 2"
    near [dict get $r12 q0_p] -100e-15 0.1e-15 "charge into VC, cycles 1 and 2"
    equal [llength [dict get $r12 q_i_cycles]] 2 "two cycles"
    # parse_q0 on this run as q0 point 2 (VINT 1.1 V): VC from band 3's law of the good table
    # (1.1 - 0.04 - 0.02 x 0.2 = 1.056 V)
    set res [dict create sweep [char::read_table [char_case vco_table_good.txt]]]
    set q [char::parse_q0 2 [dict create vdd 1.8] $d $res]
    near [dict get $q vint] 1.1 1e-12 "q0 point 2's VINT"
    near [dict get $q vc] 1.056 1e-12 "q0 point 2's VC (band 3's law)"
    near [dict get $q q0_i] 2e-15 0.01e-15 "q0 point 2's charge into VINT"
    # UP and UPB exchanged: the skew's sign turns
    set names2 {time v(xp.upb) v(xp.up) v(xp.dn) v(xp.dnb) i(vvint) i(vvc)}
    set rows2 [lmap row $rows {
        lassign $row t up upb dn dnb ii ip
        list $t [expr {1.8 - $upb}] [expr {1.8 - $up}] $dn $dnb $ii $ip
    }]
    write_wrdata $p {time v(xp.up) v(xp.upb) v(xp.dn) v(xp.dnb) i(vvint) i(vvc)} $rows2
    set r2 [char::pfd_figures [edges::read_wrdata $p] 1.8 2e-9 10e-9 2 5]
    near [dict get $r2 pfd_up_skew] -20e-12 0.5e-12 "the complement leading: negative"
    # an UP that never rises
    set rows3 [lmap row $rows {lset row 1 0.0; set row}]
    write_wrdata $p $names $rows3
    fails {*0 UP and 4 DN pulses*} {char::pfd_figures [edges::read_wrdata $p] 1.8 2e-9 10e-9 2 5} "no UP pulse"
}

proc tests::test_char_select_ops {} {
    # band b: f = (1 + 0.15 (7 - b)) * 1000 MHz * (VINT - 0.6); at 1.0 V, 400 (1 + 0.15 (7 - b)) MHz
    set osc [char::read_table [char_case vco_table_good.txt]]
    set s [char::select_ops $osc 1.0]
    # N = 8: 800 MHz needs 1 + 0.15 (7 - b) = 2 -> b = 0.33: band 0 (860 MHz) is nearer than band 1 (800 - 740)
    equal [dict get $s 8 band] 0 "800 MHz: band 0"
    near [dict get $s 8 vint] [expr {0.6 + 0.8 / 2.05}] 1e-9 "VINT for 800 MHz in band 0"
    # N = 4: 400 MHz is band 7 exactly at 1.0 V
    equal [dict get $s 4 band] 7 "400 MHz: band 7"
    near [dict get $s 4 vint] 1.0 1e-9 "VINT for 400 MHz in band 7"
    # N = 6: 600 MHz: 1 + 0.15 (7 - b) = 1.5 -> b = 3.67: band 4 (580) nearer than band 3 (640)
    equal [dict get $s 6 band] 4 "600 MHz: band 4"
    near [dict get $s 6 vc0] [expr {[dict get $s 6 vint] - 0.04 - 0.02 * ([dict get $s 6 vint] - 0.9)}] 1e-9 "VC there"
    # a reset level above the sweeps fails
    fails {*outside*} {char::select_ops $osc 1.4} "VINT_RST beyond the sweep"
}

proc tests::test_char_op2_vint {} {
    set osc [char::read_table [char_case vco_table_good.txt]]
    # band 0: dF/dVINT = 2.05 GHz/V; pass 1 gave 820 MHz for 800: step -20 MHz / 2.05 GHz/V
    set p1 [dict create band 0 vint 1.0 target 800e6 f 820e6]
    near [char::op2_vint $osc $p1] [expr {1.0 - 20e6 / 2.05e9}] 1e-9 "secant step down"
    set p1 [dict create band 0 vint 1.0 target 800e6 f 780e6]
    near [char::op2_vint $osc $p1] [expr {1.0 + 20e6 / 2.05e9}] 1e-9 "secant step up"
    set p1 [dict create band 0 vint 1.34 target 800e6 f 100e6]
    fails {*outside the sweep*} {char::op2_vint $osc $p1} "a step beyond the sweep"
}

proc tests::test_char_rop_points {} {
    # band 3 of the good table: f = 1.6 GHz/V (VINT - 0.6), VC = VINT - 0.04 - 0.02 (VINT - 0.9)
    set osc [char::read_table [char_case vco_table_good.txt]]
    set pts [char::rop_points $osc]
    equal [llength $pts] 4 "three VINT points and the 800 MHz point"
    foreach pt $pts v {0.95 1.1 1.25 1.1} f {560e6 800e6 1040e6 800e6} {
        equal [dict get $pt band] 3 "band of the point at $v V"
        near [dict get $pt vint] $v 1e-9 "VINT of the point at $v V"
        near [dict get $pt target] $f 1.0 "frequency at $v V"
        near [dict get $pt vc0] [expr {$v - 0.04 - 0.02 * ($v - 0.9)}] 1e-9 "VC at $v V"
    }
    # band 3 at half its frequency (600 MHz at most): bands 2 and 4 both reach 800 MHz and are
    # equally near; the lower code, band 2 (1.75 GHz/V: 800 MHz at 0.6 + 0.8 / 1.75 V)
    set slow $osc
    dict set slow 3 f [lmap f [dict get $osc 3 f] {expr {0.5 * $f}}]
    set pt [lindex [char::rop_points $slow] 3]
    equal [dict get $pt band] 2 "band 3 short of 800 MHz: band 2"
    near [dict get $pt vint] [expr {0.6 + 0.8 / 1.75}] 1e-9 "VINT for 800 MHz in band 2"
    near [dict get [lindex [char::rop_points $slow] 0] target] 280e6 1.0 "the VINT points stay in band 3"
    # band 2 short of it too: band 4
    dict set slow 2 f [lmap f [dict get $osc 2 f] {expr {0.5 * $f}}]
    equal [dict get [lindex [char::rop_points $slow] 3] band] 4 "bands 2 and 3 short of 800 MHz: band 4"
    equal [char::band_reaching $osc 3 1500e6] 0 "1.5 GHz: only band 0 (1537.5 MHz at the top) reaches it"
    fails {*no band*} {char::band_reaching $osc 3 5e9} "a frequency that no band reaches"
}

proc tests::test_char_rop_lists {} {
    # five points given out of VC order, two at one VC (kept in the given order)
    set pts {}
    foreach {b v vc r t} {7 1.02 0.98 150 1.65e-9 3 0.95 0.91 190 2.09e-9 3 1.17 1.11 116.5 1.3e-9 5 1.05 1.00 145 1.6e-9 3 1.05 1.00 146 1.61e-9} {
        lappend pts [dict create band $b vint_meas $v vc $vc f 6e8 rop $r tau $t]
    }
    set l [char::rop_lists $pts]
    equal [dict get $l rop_vc] {0.91 0.98 1.00 1.00 1.11} "VC ascending"
    equal [dict get $l rop_ohm] {190 150 145 146 116.5} "R_OP in VC order, ties as given"
    equal [dict get $l rop_b] {3 7 5 3 3} "bands in VC order"
    equal [dict get $l rop_vint] {0.95 1.02 1.05 1.05 1.17} "VINT in VC order"
    equal [dict get $l rop_tau] {2.09e-9 1.65e-9 1.6e-9 1.61e-9 1.3e-9} "tau in VC order"
    set m [expr {(2.09e-9 / 190 + 1.65e-9 / 150 + 1.6e-9 / 145 + 1.61e-9 / 146 + 1.3e-9 / 116.5) / 5.0}]
    near [dict get $l c_dec] $m 1e-18 "C_DEC: the mean of tau / R_OP over every point"
    fails {*at least 3*} {char::rop_lists [lrange $pts 0 1]} "two points"
    set bad [lreplace $pts 1 1 [dict create band 3 vint_meas 0.95 vc 0.91 f 6e8 rop -190 tau 2e-9]]
    fails {*not positive*} {char::rop_lists $bad} "a negative R_OP"
    set bad [lreplace $pts 1 1 [dict create band 3 vint_meas 0.95 f 6e8 rop 190 tau 2e-9]]
    fails {*no number for vc*} {char::rop_lists $bad} "a point without VC"
}

proc tests::test_char_q0_deck {} {
    set ctx [dict create header /h/h.spice netlist /h/c.spice clkbuf /h/b.spice vdd 1.8]
    set res [dict create sweep [char::read_table [char_case vco_table_good.txt]]]
    # point 0: VINT 0.95 V, VC from band 3's law (0.95 - 0.04 - 0.001 = 0.909 V); the loop's words,
    # ICPI 6 = 0110 and ICPP 9 = 1001
    set deck [char::make_q0 0 $ctx $res]
    foreach want {"Vvint vint 0 0.95\n" "Vvc vc 0 0.909\n" "Vi0 icpi0_s 0 0\n" "Vi1 icpi1_s 0 1.8\n"
                  "Vi2 icpi2_s 0 1.8\n" "Vi3 icpi3_s 0 0\n" "Vp0 icpp0_s 0 1.8\n" "Vp2 icpp2_s 0 0\n"
                  "Vp3 icpp3_s 0 1.8\n" "tran 2p 1.702e-08 0 1e-10\n" ".options method=trap klu trtol=0.01\n"} {
        if {[string first [subst -nocommands -novariables $want] $deck] < 0} {
            error "the q0 deck lacks \"[string trim [subst -nocommands -novariables $want]]\":\n$deck"
        }
    }
    # the N = 8 deck keeps the loop's words (ICPI 6 = 0110, ICPP 9 = 1001); its run as the q0
    # runs': 17.02 ns (20 ps past the end of edge 1's cycle), the step bounded by trtol = 0.01 (100 ps at most)
    set d8 [char::deck_pfd $ctx 1.03 0.98]
    foreach want {"Vi0 icpi0_s 0 0\n" "Vi1 icpi1_s 0 1.8\n" "Vi2 icpi2_s 0 1.8\n" "Vi3 icpi3_s 0 0\n" "Vp0 icpp0_s 0 1.8\n" "Vp2 icpp2_s 0 0\n" "Vp3 icpp3_s 0 1.8\n" "tran 2p 1.702e-08 0 1e-10\n" ".options method=trap klu trtol=0.01\n"} {
        if {[string first [subst -nocommands -novariables $want] $d8] < 0} {
            error "the N = 8 PFD deck lacks \"[string trim [subst -nocommands -novariables $want]]\""
        }
    }
    # point 4: VINT 1.25 V
    if {![regexp {Vvint vint 0 1.25\n} [char::make_q0 4 $ctx $res]]} { error "q0 point 4 is not at 1.25 V" }
    # both decks save the seven vectors that they write and nothing else; the run ends past the
    # end of edge 1's cycle (17 ns), which the figures read to
    foreach dk [list $deck $d8] {
        equal [regexp -all -line {^\.save v\(xp\.up\) v\(xp\.upb\) v\(xp\.dn\) v\(xp\.dnb\) i\(vvint\) i\(vvc\) v\(ref\)$} $dk] 1 "the PFD deck's .save line"
    }
    if {!($char::q0_tstop > 2e-9 + 1.5e-8) || !($char::pfd_tstop > 2e-9 + 1.5e-8)} {
        error "a PFD run ends at or before the end of edge 1's cycle"
    }
}

proc tests::test_char_pump_at {} {
    # integral: w * 2 uA (up), w * 2.2 uA (down) at 1.0 V, half that at 0.5 V; proportional 25 times
    set p [dict create dac_vint {0.5 1.0}]
    for {set w 1} {$w <= 15} {incr w} {
        dict set p pump_i_up_w$w [list [expr {$w * 1e-6}] [expr {$w * 2e-6}]]
        dict set p pump_i_dn_w$w [list [expr {$w * 1.1e-6}] [expr {$w * 2.2e-6}]]
        dict set p pump_p_up_w$w [list [expr {25 * $w * 1e-6}] [expr {25 * $w * 2e-6}]]
        dict set p pump_p_dn_w$w [list [expr {25 * $w * 1.1e-6}] [expr {25 * $w * 2.2e-6}]]
    }
    set r [char::pump_at $p 1.0]
    near [dict get $r i_u] 2.1e-6 1e-12 "unit current: mean of up and down"
    near [dict get $r ratio] 25.0 1e-9 "proportional over integral"
    near [dict get [char::pump_at $p 0.75] i_u] 1.575e-6 1e-12 "interpolated in VINT"
    fails {*outside*} {char::pump_at $p 1.1} "beyond the sweep"
}

proc tests::test_char_parse_rst_cint {} {
    # VINT_RST rises through 0.9 V at 1.05 ns; VINT = 1.04 (1 - exp(-(t - 1.05 ns)/3 ns)): 63.2% at 4.05 ns
    set d [tmpdir]
    set f [open [file join $d rst.txt] w]
    puts $f "vint_rst 1.04"
    close $f
    set rows {}
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 10e-12}]
        set r [expr {$t < 1e-9 ? 0.0 : ($t < 1.1e-9 ? 1.8 * ($t - 1e-9) / 0.1e-9 : 1.8)}]
        set v [expr {$t < 1.05e-9 ? 0.0 : 1.04 * (1.0 - exp(-($t - 1.05e-9) / 3e-9))}]
        lappend rows [list $t $v $r]
    }
    write_wrdata [file join $d rst_wave.txt] {time v(vint) v(vint_rst)} $rows
    set ctx [dict create vdd 1.8]
    set r [char::parse_rst $ctx $d {}]
    near [dict get $r vint_rst] 1.04 1e-12 "reset level"
    near [dict get $r tau_rst] 3e-9 0.01e-9 "time to 63.2%"
    # a reset level that VINT never reaches
    set f [open [file join $d rst.txt] w]
    puts $f "vint_rst 1.7"
    close $f
    fails {*does not reach*} {char::parse_rst $ctx $d {}} "VINT short of its level"
    file delete [file join $d rst.txt]
    fails {*no readable file*} {char::parse_rst $ctx $d {}} "no result file"
    # C_INT: VINT rises 0.1 V under 4 pC (800 uA from 4 to 9 ns): 40 pF; 0.05 V: 80 pF
    foreach rise {0.1 0.05} want {40e-12 80e-12} {
        set rows {}
        for {set i 0} {$i <= 1500} {incr i} {
            set t [expr {$i * 10e-12}]
            set v [expr {$t < 4e-9 ? 1.0 : ($t < 9e-9 ? 1.0 + $rise * ($t - 4e-9) / 5e-9 : 1.0 + $rise)}]
            lappend rows [list $t $v]
        }
        write_wrdata [file join $d cint_wave.txt] {time v(vint)} $rows
        near [dict get [char::parse_cint $ctx $d {}] c_int] $want 0.01e-12 "C_INT for a $rise V rise"
    }
    # a waveform that ends before the second window
    write_wrdata [file join $d cint_wave.txt] {time v(vint)} [lrange $rows 0 1200]
    fails {*outside the waveform*} {char::parse_cint $ctx $d {}} "a run that ended at 12 ns"
}

proc tests::test_char_core_part {} {
    set body [char::core_body [file join [root] spice ebb_pll_core.spice]]
    set words {ICPI0 ICPI1 ICPI2 ICPI3 ICPP0 ICPP1 ICPP2 ICPP3}
    set text [char::core_part $body char_pumps [concat {VDD VSS UP UPB DN DNB VINT VC} $words] \
        {xdac xcpi xcpp} {IREF_I IREF_P} {UP UPB DN DNB IREF_I IREF_P VINT VC}]
    if {![regexp {(?n)^xcpp .* IREF_P VC ebb_cp m=32$} $text]} {
        error "the proportional pump's line (m = 32, into VC) is not in the part:\n$text"
    }
    if {![regexp {(?n)^xcpi .* IREF_I VINT ebb_cp$} $text]} {
        error "the integral pump's line is not in the part:\n$text"
    }
    if {![regexp {(?n)^Cwire_UPB UPB VSS} $text] || [regexp {Cwire_CLK} $text]} {
        error "the part's wire loads are not those of its nets:\n$text"
    }
    set body [char::core_body [char_case core_unknown_net.spice]]
    fails {*uses net IREF_X*} {char::core_part $body p [concat {VDD VSS UP UPB DN DNB VINT VC} $words] \
        {xdac xcpi xcpp} {IREF_I IREF_P} {UP}} "a net the part does not provide"
    set body [char::core_body [char_case core_no_cpp.spice]]
    fails {*0 instances named xcpp*} {char::core_part $body p [concat {VDD VSS UP UPB DN DNB VINT VC} $words] \
        {xdac xcpi xcpp} {IREF_I IREF_P} {UP}} "a missing pump"
    fails {*no complete .subckt*} {char::core_body [char_case core_unterminated.spice]} "no .ends"
}

proc tests::test_char_vco_deck {} {
    set ctx [dict create header /h/header.spice netlist /h/cells.spice clkbuf /h/clkbuf.spice]
    set text [char::read_text [file join [root] benches vco.sp] "vco.sp"]
    set deck [char::vco_deck $text $ctx]
    foreach want [list ".include /h/header.spice\n" ".include /h/cells.spice\n" ".include /h/clkbuf.spice\n" \
        "echo band vint vc f_mhz > vco_table.txt"] {
        if {[string first $want $deck] < 0} {
            error "the deck lacks \"[string trim $want]\""
        }
    }
    if {[regexp {(?n)^\.param vdd} $deck] || [string first {$ROOT} $deck] >= 0} {
        error "the deck keeps its own .param vdd or a \$ROOT"
    }
    # the drawn block comes from the netlist (its extraction), never from its schematic file
    if {[string first "build/vco/" $deck] >= 0 || [string first "spice/ebb_vco.spice" $deck] >= 0} {
        error "the deck includes the drawn block's schematic"
    }
    # the header's include comes before the first use of vdd
    regexp -indices {(?n)^[^*\n][^\n]*\{vdd\}} $deck first
    if {[string first "/h/header.spice" $deck] > [lindex $first 0]} {
        error "the header is included after the first line that uses {vdd}"
    }
    fails {*no .include*} {char::vco_deck "* t\n.param vdd=1.8\n" $ctx} "no xschem include"
    fails {*0 lines*} {char::vco_deck "* t\n.include \$ROOT/build/xschem/a.spice\n" $ctx} "no .param vdd"
}

proc tests::test_char_params_round_trip {} {
    set p [dict create corner tt vdd 1.8 temp 25.0 vint_lo 0.9 vint_hi 1.35 c_dec 11.3e-12 fol_gain 0.92 \
        pfd_t_rst 5.0e-10 pfd_up_skew 3.8e-11 q0_i 3.28e-15 q0_p 1.158e-13 c_int 40.6e-12 \
        vint_rst 1.046 r_rst 70.0 fref 100e6 dac_vint {0.5 0.6 0.7 0.8 0.9 0.99 1.08}]
    for {set b 0} {$b < 8} {incr b} {
        dict set p osc_b${b}_vint {0.9 0.99 1.08 1.17 1.26 1.35}
        dict set p osc_b${b}_vc {0.86 0.94 1.03 1.11 1.19 1.27}
        dict set p osc_b${b}_f [list 3e8 4e8 5e8 6e8 7e8 [expr {8.001234e8 + 100 * $b}]]
    }
    foreach k {op_n op_b op_vint op_vc op_f op_rop op_tau} v {{4 5 6 7 8} {7 5 3 1 0} {1 1 1 1 1.04} {.95 .95 .95 .95 .99} {4e8 5e8 6e8 7e8 8e8} {150 150 150 150 149} {1.7e-9 1.7e-9 1.7e-9 1.7e-9 1.69e-9}} {
        dict set p $k $v
    }
    foreach k {rop_vc rop_ohm rop_tau rop_b rop_vint} v {{.91 .95 1.05 1.11} {190 150 131 116.5} {2.1e-9 1.7e-9 1.5e-9 1.3e-9} {3 7 3 3} {.95 1 1.1 1.167}} {
        dict set p $k $v
    }
    dict set p q0_vint {0.95 1.025 1.1 1.175 1.25}
    dict set p q0_i_list {3.9e-15 3.2e-15 2.5e-15 1.6e-15 -8e-17}
    dict set p q0_p_list {1.3e-13 1.1e-13 9.2e-14 6.7e-14 2.8e-14}
    for {set w 1} {$w <= 15} {incr w} {
        foreach k {pump_i_up pump_i_dn pump_p_up pump_p_dn} {
            dict set p ${k}_w$w [lrepeat 7 [expr {$w * 1e-6}]]
        }
    }
    set d [tmpdir]
    set path [file join $d params.tcl]
    char::write_params $path $p
    set text [char::read_text $path params]
    if {![string match "# Generated by scripts/char.tcl*corner tt*" [lindex [split $text "\n"] 0]]} {
        error "the first line is not the generated-file comment: [lindex [split $text "\n"] 0]"
    }
    set r [char::read_params $path]
    equal [dict get $r corner] tt "corner"
    near [lindex [dict get $r osc_b7_f] end] 800124100.0 0.5 "a list's last value (7 digits kept)"
    near [dict get $r c_int] 40.6e-12 1e-18 "c_int"
    equal [llength [dict get $r pump_p_dn_w15]] 7 "pump list length"
    equal [llength [dict keys $r]] [llength [char::param_keys]] "exactly the contract's keys"
    equal [dict get $r rop_b] {3 7 3 3} "rop_b"
    near [lindex [dict get $r q0_i_list] end] -8e-17 1e-30 "the last q0_i"
    # one value of a new key in braces all the same
    set p1 $p
    dict set p1 q0_vint 1.1
    dict set p1 q0_i_list 2e-15
    dict set p1 q0_p_list 9e-14
    char::write_params $path $p1
    if {![regexp {(?n)^set q0_vint \{1.1\}$} [char::read_text $path params]]} { error "q0_vint with one point is not a braced list" }
    foreach k {rop_vc q0_i_list} {
        set q $p
        dict unset q $k
        fails "*no value for $k*" {char::write_params $path $q} "no $k"
    }
    set q $p
    dict set q rop_ohm {190 150 x 116.5}
    fails {*rop_ohm: "x" is not a number*} {char::write_params $path $q} "a garbled rop_ohm"
    set q $p
    dict set q q0_p_list {}
    fails {*q0_p_list: an empty list*} {char::write_params $path $q} "an empty q0_p_list"
    char::write_params $path $p
    set text [char::read_text $path params]
    set f [open $path w]
    puts -nonewline $f [regsub {(?n)^set rop_vint .*\n} $text {}]
    close $f
    fails {*no value for rop_vint*} {char::read_params $path} "a params.tcl without rop_vint"
    dict unset p q0_p
    fails {*no value for q0_p*} {char::write_params $path $p} "a missing key"
    set f [open $path w]
    puts $f "set corner tt\nset vdd 1.8"
    close $f
    fails {*no value for temp*} {char::read_params $path} "a file without most keys"
    set f [open $path w]
    puts $f "set corner tt\nexec echo x"
    close $f
    fails {*invalid command name "exec"*} {char::read_params $path} "a command a safe interpreter lacks"
}

# The committed copies of real runs' params.tcl: every key, lists consistent, c_dec the mean of
# tau / R_OP, the 800 MHz point within 0.5% of 800 MHz and C_INT near its 40 pF.
proc tests::test_char_committed_params {} {
    foreach c {tt ss ff} {
        set p [char::read_params [char_case params_$c.tcl]]
        equal [dict get $p corner] $c "corner of params_$c.tcl"
        for {set b 0} {$b < 8} {incr b} {
            set n [llength [dict get $p osc_b${b}_vint]]
            if {$n < 6 || [llength [dict get $p osc_b${b}_vc]] != $n || [llength [dict get $p osc_b${b}_f]] != $n} {
                error "params_$c.tcl: band $b's lists are not of one length of at least 6"
            }
        }
        equal [dict get $p op_n] {4 5 6 7 8} "params_$c.tcl: operating points"
        # the R_OP points: the operating points and four more at band 3 (or band 2 where band 3
        # does not reach 800 MHz), in order of VC
        set n [llength [dict get $p rop_vc]]
        equal $n 9 "params_$c.tcl: R_OP points"
        foreach k {rop_ohm rop_tau rop_b rop_vint} {
            equal [llength [dict get $p $k]] $n "params_$c.tcl: length of $k"
        }
        set prev -Inf
        foreach vc [dict get $p rop_vc] {
            if {$vc < $prev} { error "params_$c.tcl: rop_vc does not ascend ($prev, $vc)" }
            set prev $vc
        }
        foreach vc [dict get $p op_vc] r [dict get $p op_rop] {
            set k [lsearch -exact -real [dict get $p rop_vc] $vc]
            if {$k < 0} { error "params_$c.tcl: the operating point at VC $vc V is not an R_OP point" }
            near [lindex [dict get $p rop_ohm] $k] $r 1e-9 "params_$c.tcl: the R_OP point at VC $vc V"
        }
        set m 0.0
        foreach t [dict get $p rop_tau] r [dict get $p rop_ohm] {
            set m [expr {$m + $t / $r / $n}]
        }
        near [dict get $p c_dec] $m 1e-15 "params_$c.tcl: c_dec = mean tau / R_OP over the R_OP points"
        equal [dict get $p q0_vint] {0.95 1.025 1.1 1.175 1.25} "params_$c.tcl: q0's VINT points"
        equal [llength [dict get $p q0_i_list]] 5 "params_$c.tcl: q0_i points"
        equal [llength [dict get $p q0_p_list]] 5 "params_$c.tcl: q0_p points"
        near [dict get $p c_int] 41.8e-12 6.5e-12 "params_$c.tcl: C_INT near its 41.8 pF at tt (the 40 pF MIM with the reset switch and wires; the kit's MIM corners move it by about 12%: 37.0 pF at ff, 46.8 pF at ss)"
        near [lindex [dict get $p op_f] end] 800e6 4e6 "params_$c.tcl: the 800 MHz point"
        equal [llength [dict get $p dac_vint]] [llength [dict get $p pump_i_up_w1]] "params_$c.tcl: pump list length"
    }
}

# A result dict with every key char::figures prints (the kick runs' aside).
proc tests::char_figures_params {} {
    return [dict create op_n {4 8} op_kv {1.5e9 2.0e9} op_rop {160 149} op_tau {2e-9 1.7e-9} op_i_u {1e-6 2.5e-6} \
        op_b {7 0} op_vint {1.0 1.04} op_vc {0.96 0.99} op_f {400e6 800e6} op_i_vco {1e-3 1.7e-3} \
        c_dec 11.3e-12 c_int 40.6e-12 vint_rst 1.046 tau_rst 2.84e-9 r_rst 70 pfd_t_rst 5.02e-10 \
        pfd_up_skew 3.85e-11 pfd_dn_skew -2.9e-11 q0_i 3.28e-15 q0_p 1.158e-13 pump_ratio 25.4 \
        dac_ratio 0.79375 fol_gain 0.92 rop_vc {0.91 0.99 1.11} rop_ohm {190 149 116.5} rop_tau {2.1e-9 1.7e-9 1.3e-9} \
        rop_b {3 0 3} rop_vint {0.95 1.04 1.167} q0_vint {0.95 1.25} q0_i_list {3.9e-15 -8e-17} q0_p_list {1.3e-13 2.8e-14}]
}

proc tests::test_char_figures {} {
    set p [char_figures_params]
    set text [char::figures $p]
    set got {}
    foreach line [split [string trim $text] "\n"] {
        if {![regexp {^(\S+) = (\S+)$} $line -> n v]} {
            error "not a \"name = value\" line: $line"
        }
        dict set got $n $v
    }
    near [dict get $got kv_n8_mhz_v] 2000 1e-9 "kv in MHz/V"
    near [dict get $got tau_n4_ns] 2.0 1e-9 "tau in ns"
    near [dict get $got i_u_n8_ua] 2.5 1e-9 "I_u in uA"
    near [dict get $got c_int_pf] 40.6 1e-9 "C_INT in pF"
    near [dict get $got pfd_dn_skew_ps] -29 1e-9 "signed skew in ps"
    near [dict get $got q0_p_fc] 115.8 1e-9 "charge in fC"
    near [dict get $got rop_n4_ohm] 160 1e-9 "R_OP"
    near [dict get $got rop_p2_ohm] 116.5 1e-9 "the third R_OP point's R_OP"
    near [dict get $got rop_p2_vc] 1.11 1e-9 "its VC"
    equal [dict get $got rop_p0_band] 3 "the first R_OP point's band"
    near [dict get $got rop_p1_tau_ns] 1.7 1e-9 "the second R_OP point's tau in ns"
    near [dict get $got q0_v1_i_fc] -0.08 1e-9 "q0_i at the second q0 point in fC"
    near [dict get $got q0_v0_p_fc] 130 1e-9 "q0_p at the first q0 point in fC"
    near [dict get $got q0_v1_vint] 1.25 1e-9 "the second q0 point's VINT"
}

proc tests::test_char_op_times {} {
    # 800 MHz: 8 cycles (10 ns) before the step, which is longer than 8 ns; 14 ns after it
    lassign [char::op_times 800e6] a ts te
    near $a 8e-9 1e-15 "start of the cycles before the step"
    near $ts 18e-9 1e-15 "step at 800 MHz"
    near $te 32e-9 1e-15 "end at 800 MHz"
    # 400 MHz: 20 ns before, 6 cycles (15 ns) after
    lassign [char::op_times 400e6] a ts te
    near $ts 28e-9 1e-15 "step at 400 MHz"
    near $te 43e-9 1e-15 "end at 400 MHz"
    # 2 GHz: the 8 ns floor
    lassign [char::op_times 2e9] a ts te
    near $ts 16e-9 1e-15 "step at 2 GHz"
    # the deck's step and end are these times; VC starts at the given 0.98 V
    set ctx [dict create header /h/h.spice netlist /h/c.spice clkbuf /h/b.spice vdd 1.8]
    set deck [char::deck_op $ctx 4 7 1.02 0.98 400e6]
    if {![regexp {(?n)^\.param v0=1.02 vc0=0.98 tsp=2.8e-08 isp=5e-05$} $deck] || ![regexp {tran 10p 4.3e-08 0 5e-11} $deck]
        || ![regexp {(?n)^Istep 0 vc pwl\(0 0 \{tsp\} 0 \{tsp \+ 0.1n\} \{isp\}\)$} $deck]} {
        error "the operating-point deck's step or end is not op_times's:\n$deck"
    }
    if {![regexp {(?n)^\.ic v\(vc\)=\{vc0\} v\(p1\)=0$} $deck] || ![regexp {(?n)^wrdata op_wave.txt } $deck]} {
        error "the operating-point deck does not start VC at vc0 or write op_wave.txt:\n$deck"
    }
    # pass 1: no step (none within the run), the run ends at the step's time
    set d1 [char::deck_op $ctx 4 7 1.02 0.98 400e6 0]
    if {![regexp {(?n)^\.param v0=1.02 vc0=0.98 tsp=1 isp=0$} $d1] || ![regexp {tran 10p 2.8e-08 0 5e-11} $d1]} {
        error "the first pass's deck has a step or does not end at 28 ns:\n$d1"
    }
    # two runs in one deck: the second's VINT, VC, step and bits by alterparam, reset and alter
    set d2 [char::deck_ops $ctx [list [dict create name a n 4 b 7 v0 1.02 vc0 0.98 f 400e6 step 0] \
        [dict create name b n 8 b 3 v0 1.1 vc0 1.05 f 800e6 step 1]]]
    foreach want {"wrdata a_op_wave.txt " "alterparam v0 = 1.1\n" "alterparam vc0 = 1.05\n" "alterparam tsp = 1.8e-08\n"
                  "alterparam isp = 5e-05\n" "reset\n" "alter vb0 dc = 1.8\n" "alter vb2 dc = 0\n" "alter vn3 dc = 1.8\n"
                  "alter vn2 dc = 0\n" "tran 10p 3.2e-08 0 2.5e-11\n" "wrdata b_op_wave.txt "} {
        if {[string first [subst -nocommands -novariables $want] $d2] < 0} {
            error "the two-run deck lacks \"[string trim [subst -nocommands -novariables $want]]\":\n$d2"
        }
    }
    # band 7 = 111 and N = 4 = 0100 from bench sources
    if {![regexp {Vb2 b2_s 0 1.8} $deck] || ![regexp {Vn2 n2_s 0 1.8} $deck] || ![regexp {Vn3 n3_s 0 0\n} $deck]} {
        error "the operating-point deck's band or N bits are wrong:\n$deck"
    }
}

proc tests::test_char_sweep_lo {} {
    # the reset level above the control range's low end: the low end; below it: 5 mV under it
    near [char::sweep_lo 0.9 1.046] 0.9 1e-12 "reset level 1.046 V"
    near [char::sweep_lo 0.9 0.8893] 0.8843 1e-12 "reset level 0.8893 V"
    near [char::sweep_lo 0.9 0.9049] 0.8999 1e-12 "reset level 4.9 mV over the low end"
    near [char::sweep_lo 0.9 0.905] 0.9 1e-12 "reset level 5 mV over the low end"
    # the other order of unequal values: a low end above the reset level
    near [char::sweep_lo 1.1 1.0] 0.995 1e-12 "low end 1.1 V, reset level 1.0 V"
    fails {*not a number*} {char::sweep_lo 0.9 x} "a garbled reset level"
}

proc tests::test_char_sweep_deck {} {
    set ctx [dict create header /h/header.spice netlist /h/cells.spice clkbuf /h/clkbuf.spice]
    set text [char::read_text [file join [root] benches vco.sp] "vco.sp"]
    set deck [char::sweep_deck $text $ctx 0.8843]
    if {![regexp {(?n)^let vlo = 0.8843$} $deck] || ![regexp {(?n)^let figures = 0$} $deck]} {
        error "the sweep deck does not start at 0.8843 V or still wants the figures"
    }
    if {[regexp {(?n)^let vlo = 0.9$} $deck] || [regexp {(?n)^let figures = 1$} $deck]} {
        error "the sweep deck keeps the bench's own low end or figures line"
    }
    # the bench itself: the control range's low end and its figures
    if {![regexp {(?n)^let vlo = 0.9$} $text] || ![regexp {(?n)^let figures = 1$} $text]} {
        error "benches/vco.sp does not sweep from 0.9 V with its figures"
    }
    set two [string map [list "let figures = 1\n" "let figures = 1\nlet figures = 1\n"] $text]
    fails {*2 lines "let figures = 1"*} {char::sweep_deck $two $ctx 0.9} "the figures line twice"
    set none [string map [list "let vlo = 0.9\n" ""] $text]
    fails {*0 lines "let vlo = 0.9"*} {char::sweep_deck $none $ctx 0.9} "no low-end line"
}

# The characterisation's order: the reset run before the sweep, which starts from its level.
proc tests::test_char_sweep_after_rst {} {
    set ctx [dict create header /h/header.spice netlist /h/cells.spice clkbuf /h/clkbuf.spice vint_lo 0.9]
    set deck [char::make_sweep $ctx [dict create rst [dict create vint_rst 0.8893]]]
    if {![regexp {(?n)^let vlo = 0.8843$} $deck]} {
        error "the sweep does not start 5 mV under a reset level of 0.8893 V"
    }
    set deck [char::make_sweep $ctx [dict create rst [dict create vint_rst 1.12]]]
    if {![regexp {(?n)^let vlo = 0.9$} $deck]} {
        error "the sweep does not start at the control range's low end under a reset level of 1.12 V"
    }
}

# A job whose deck text is empty runs no ngspice: its parse gets an empty folder at once, and the
# jobs that need it follow.
proc tests::test_char_pool_no_deck {} {
    set ctx [dict create dir [tmpdir]]
    set jobs [list [list a {} {apply {{ctx r} {return ""}}} {apply {{ctx dir r} {return [list dir $dir]}}}] \
        [list b {a} {apply {{ctx r} {return ""}}} {apply {{ctx dir r} {return [expr {[dict get $r a] eq {dir {}}}]}}}]]
    set r [char::pool $ctx $jobs 2]
    equal [dict get $r a] {dir {}} "the first job's parse: an empty folder"
    equal [dict get $r b] 1 "the second job after the first"
    set jobs [list [list c {d} {apply {{ctx r} {return ""}}} {apply {{ctx dir r} {return 1}}}]]
    fails {*wait for results that no job gives*} {char::pool $ctx $jobs 2} "a job that needs a missing one"
}

# The R_OP point at band 3's 800 MHz point is op_8's run where op_8 is that point (as at ff), and
# has a run of its own otherwise (op_8 in another band, as at tt).
proc tests::test_char_rop_is_op {} {
    set osc [char::read_table [char_case vco_table_good.txt]]
    set pts [char::rop_points $osc]
    set op8 [dict create band 3 target 800e6 vint 1.1002 f 800.1e6 vc 1.056 vint_meas 1.10021 i_vco 2e-3 \
        drift 1e-6 rop 116.5 tau 1.3e-9 fit_rms 1e-6]
    equal [char::rop_is_op [lindex $pts 3] $op8] 1 "band 3 at 800 MHz: op_8's point"
    equal [char::rop_is_op [lindex $pts 0] $op8] 0 "band 3 at VINT 0.95 V (560 MHz): not op_8's"
    set ctx [dict create header /h/h.spice netlist /h/c.spice clkbuf /h/b.spice vdd 1.8]
    set res [dict create sweep $osc op_8 $op8]
    equal [char::make_rop 3 $ctx $res] "" "no deck for the point that op_8 measured"
    set r [char::parse_rop 3 $ctx {} $res]
    near [dict get $r rop] 116.5 1e-9 "op_8's R_OP taken"
    near [dict get $r vint_meas] 1.10021 1e-9 "op_8's VINT taken"
    equal [dict get $r band] 3 "band 3"
    dict set res op_8 band 0
    if {![string match "* char: operating point N = 8 (band 3,*" "* [char::make_rop 3 $ctx $res]"]} {
        error "op_8 in band 0: the 800 MHz point of band 3 gets no deck of its own"
    }
    fails {*no run of its own*} {char::parse_rop 3 $ctx {} $res} "a point without a run that op_8 did not measure"
    dict set res op_8 band 3
    fails {*no run of its own*} {char::parse_rop 1 $ctx {} $res} "a VINT point (its target 800 MHz here) is never taken from op_8"
}

# A group job: its members' runs in one deck, each member's wave moved to its own folder and read
# by the member's own parse; a member without its wave fails.
proc tests::test_char_group {} {
    set ctx [dict create header /h/h.spice netlist /h/c.spice clkbuf /h/b.spice vdd 1.8]
    set res [dict create sweep [char::read_table [char_case vco_table_good.txt]]]
    set deck [char::make_group ops char::rop_spec {rop_0 rop_1 rop_2} {0 1 2} $ctx $res]
    equal [regexp -all -line {^tran } $deck] 3 "three runs in the R_OP points' deck"
    equal [regexp -all -line {^reset$} $deck] 2 "the second and third after a reset"
    foreach m {rop_0 rop_1 rop_2} {
        if {![regexp -line "^wrdata ${m}_op_wave.txt " $deck]} { error "no wave for $m:\n$deck" }
    }
    set q [char::make_group pfds char::q0_spec {q0_0 q0_4} {0 4} $ctx $res]
    if {![regexp {(?n)^Vvint vint 0 0.95$} $q] || ![regexp {(?n)^alter vvint dc = 1.25$} $q] || ![regexp {(?n)^wrdata q0_4_pfd_wave.txt } $q]} {
        error "the q0 runs' deck does not hold VINT at 0.95 V, then 1.25 V:\n$q"
    }
    set d [tmpdir]
    foreach m {a b} { set f [open [file join $d ${m}_w.txt] w]; puts $f $m; close $f }
    set r [char::parse_group w.txt {apply {{x ctx dir results} {
        set f [open [file join $dir w.txt]]; set t [string trim [read $f]]; close $f
        return "$x:$t:[file tail $dir]"
    }}} {a b} {1 2} $ctx $d {}]
    equal [dict get $r a] "1:a:a" "member a read in its own folder"
    equal [dict get $r b] "2:b:b" "member b read in its own folder"
    fails {*wrote no c_w.txt*} {char::parse_group w.txt {apply {{x ctx dir results} {return 1}}} {c} {1} $ctx $d {}} "a member without its wave"
    fails {*gave no result for op_7*} {char::store {} op {op_8 op_7} {op_8 1}} "a group result without a member"
    equal [char::store {} op {op_8} {op_8 5}] {op_8 5} "a member's result under its own name"
}

# Parallel devices joined: one model, w and l, the same gate and bulk, the channel between the same
# two nets in either order make one device of that multiplicity; a different width, gate or pair of
# channel nets is a group of its own; anything the join cannot carry fails.
proc tests::test_char_join_parallel {} {
    set block ".subckt cell A VGND VNB VPB VPWR X
X0 VPWR a X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 X a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 X a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 a A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 VGND a X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 X a VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X6 VPWR a X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends"
    set out [char::join_parallel $block joined]
    set devs [regexp -all -inline -line {^XJ.*$} $out]
    equal [llength $devs] 4 "four groups of seven devices"
    equal [lindex $devs 0] "XJ0 VPWR a X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3" "X0, X2 (ends swapped) and X6"
    equal [lindex $devs 1] "XJ1 X a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2" "X1 and X4 (ends swapped)"
    equal [lindex $devs 2] "XJ2 a A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1" "X3: another gate net"
    equal [lindex $devs 3] "XJ3 X a VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1" "X5: another width"
    if {![regexp -line {^\.subckt joined A VGND VNB VPB VPWR X$} $out] || ![regexp -line {^\.ends joined$} $out]} {
        error "the joined block is not subckt joined with the cell's ports:\n$out"
    }
    fails {*is not a device line*} {char::join_parallel [string map {"l=0.15\nX1" "l=0.15 ad=1\nX1"} $block] j} "a junction area"
    fails {*is not a device line*} {char::join_parallel [string map {"w=1 l=0.15\nX3" "w=1 l=0.15 m=2\nX3"} $block] j} "a multiplicity of its own"
    fails {*continued line*} {char::join_parallel [string map {"\nX3" "\n+ nf=2\nX3"} $block] j} "a continued line"
    fails {*does not start with a .subckt*} {char::join_parallel [string range $block 1 end] j} "no .subckt line"
    fails {*does not end with .ends*} {char::join_parallel [string range $block 0 end-5] j} "no .ends line"
}

# The kit's root buffer as the characterisation copies it: the kit's block unchanged (the loop
# deck's), then its 40 devices in 4 groups of 16, 16, 4 and 4 (char_clkbuf_16_joined).
proc tests::test_char_copy_clkbuf {} {
    set path [char::copy_clkbuf [tmpdir]]
    set f [open $path]; set text [read $f]; close $f
    equal [regexp -all -line {^\.subckt sky130_fd_sc_hd__clkbuf_16 A VGND VNB VPB VPWR X$} $text] 1 "the kit's block"
    equal [regexp -all -line {^X[0-9]+ } $text] 40 "its 40 devices"
    if {![regexp {(?s)\.subckt char_clkbuf_16_joined (.*?)\.ends char_clkbuf_16_joined} $text -> body]} {
        error "no char_clkbuf_16_joined in $path"
    }
    set ms [lsort -integer [lmap l [regexp -all -inline -line {^XJ.* m=[0-9]+$} $body] {lindex [split $l =] end}]]
    equal $ms {4 4 16 16} "groups of 4, 4, 16 and 16"
}

# The reset and C_INT runs in one deck: each run's source idle in the other, its breakpoints past
# that run's end; the second run's settings by alterparam and reset; the stop condition deleted.
proc tests::test_char_deck_core {} {
    set ctx [dict create header /h/h.spice netlist /h/c.spice clkbuf /h/b.spice vdd 1.8 vint_lo 0.9 vint_hi 1.35]
    set d [char::deck_core $ctx]
    foreach want {
        {^\.param vic=0 trs=1n tis=1 iis=0$}
        {^Vrstb rstm 0 pwl\(0 0 \{trs\} 0 \{trs \+ 0\.1n\} 1\.8\)$}
        {^Iint 0 vint pwl\(0 0 \{tis\} 0 \{tis \+ 0\.1n\} \{iis\} \{tis \+ 5n\} \{iis\} \{tis \+ 5\.1n\} 0\)$}
        {^\.ic v\(vint\)=\{vic\} v\(xdut\.p1\)=0$}
        {^xroot clk_out 0 0 vddb vddb tree char_clkbuf_16_joined$}
        {^let vst = 0\.7\*vr$}
        {^\.save v\(vint\) v\(vint_rst\)$}
    } {
        if {![regexp -line $want $d]} { error "the core deck lacks /$want/:\n$d" }
    }
    # the reset run stops past the 63.2% that tau_rst reads, at 70% of the level; the deck of the
    # reset run alone (char::run_rst's) the same
    foreach want {{^let vst = 0\.7\*vr$} {^\.save v\(vint\) v\(vint_rst\)$}} {
        if {![regexp -line $want [char::deck_rst $ctx]]} { error "the reset run's own deck lacks /$want/" }
    }
    equal [regexp -all -line {^\.save } $d] 1 "one .save line in the core deck"
    # in order: the reset level, the stopped reset run, its wave, then the C_INT run at 1.075 V
    set order {}
    foreach line [split $d "\n"] {
        if {[regexp {^(op|tran .*|delete all|reset|alterparam .*|stop when .*)$} $line]} { lappend order $line }
        if {[regexp {^wrdata (\S+)} $line -> w]} { lappend order "wrdata $w" }
    }
    equal $order [list op {stop when v(vint) > $vsts} "tran 20p 4e-08 0 50p" "wrdata rst_wave.txt" "delete all" \
        "alterparam vic = 1.075" "alterparam trs = 1" "alterparam tis = 4n" "alterparam iis = 800u" reset \
        "tran 25p 15n 0 25p" "wrdata cint_wave.txt"] "the runs' order"
}

# The first passes' deck holds the R_OP points at fixed VINT (their steps on); the second passes'
# deck the rop_target point, unless op_8 is that point: then no run, and its parse takes op_8's
# figures from the same group.
proc tests::test_char_op_groups {} {
    set ctx [dict create header /h/h.spice netlist /h/c.spice clkbuf /h/b.spice vdd 1.8]
    set osc [char::read_table [char_case vco_table_good.txt]]
    set res [dict create sweep $osc rst [dict create vint_rst 1.0]]
    set e1 [list {op1_8 char::op1_spec 8} {rop_0 char::rop_spec 0} {rop_2 char::rop_spec 2}]
    set d1 [char::make_entries ops $e1 $ctx $res]
    equal [regexp -all -line {^tran } $d1] 3 "three runs"
    foreach m {op1_8 rop_0 rop_2} {
        if {![regexp -line "^wrdata ${m}_op_wave.txt " $d1]} { error "no wave for $m:\n$d1" }
    }
    # the first pass has no step (isp 0), the R_OP points' runs have theirs (50 uA)
    if {![regexp -line {^\.param .* isp=0$} $d1] || [regexp -all -line {^alterparam isp = 5e-05$} $d1] != 2} {
        error "the first pass without a step and both R_OP points with theirs:\n$d1"
    }
    set op1 [dict create band 3 target 800e6]
    dict set res op1_8 $op1
    equal [char::rop_target_spec 3 $ctx $res] {} "op_8 is band 3's 800 MHz point: no run"
    dict set res op1_8 band 0
    equal [dict get [char::rop_target_spec 3 $ctx $res] b] 3 "op_8 in band 0: band 3's point runs"
    fails {*a group deck with no run*} {char::make_entries ops [list {rop_3 char::rop_target_spec 3}] $ctx [dict replace $res op1_8 $op1]} "a deck of nothing"
    # the skipped point's parse: op_8's figures, read from the group's own results
    dict set res op1_8 $op1
    set d [tmpdir]
    set op8 [dict create band 3 target 800e6 vint 1.1002 f 800.1e6 vc 1.056 vint_meas 1.10021 i_vco 2e-3 \
        drift 1e-6 rop 116.5 tau 1.3e-9 fit_rms 1e-6]
    set f [open [file join $d op_8_op_wave.txt] w]; puts $f x; close $f
    set r [char::parse_op_group [list [list op_8 [list apply [list {n ctx dir results} [list return $op8]]] 8] \
        {rop_3 char::parse_rop 3}] $ctx $d $res]
    near [dict get $r rop_3 rop] 116.5 1e-9 "rop_3 from op_8"
    equal [file exists [file join $d op_8 op_wave.txt]] 1 "op_8's wave in its own folder"
    # a run of the skipped point in the deck is a fault
    set f [open [file join $d rop_3_op_wave.txt] w]; puts $f x; close $f
    set f [open [file join $d op_8_op_wave.txt] w]; puts $f x; close $f
    fails {*to skip*} {char::parse_op_group [list [list op_8 [list apply [list {n ctx dir results} [list return $op8]]] 8] \
        {rop_3 char::parse_rop 3}] $ctx $d $res} "a wave of the skipped point"
}

# ---- the kick runs (char::run's optional kick: pulses of +-I_P into VC at the N = 8 point)

# The worse of the two deviations, in percent, whichever sign is the worse and in either order.
proc tests::test_char_kick_dev {} {
    # up worse: |300/270 - 1| = 11.11%, |250/270 - 1| = 7.41%
    near [char::kick_dev 300 250 270] 11.1111 1e-3 "up the worse"
    near [char::kick_dev 250 300 270] 11.1111 1e-3 "the same values in the other order"
    # down worse: |280/270 - 1| = 3.70%, |230/270 - 1| = 14.81%
    near [char::kick_dev 280 230 270] 14.8148 1e-3 "down the worse"
    near [char::kick_dev 230 280 270] 14.8148 1e-3 "down the worse, other order"
    near [char::kick_dev 270 270 270] 0.0 1e-12 "equal: no deviation"
    # against another reference (the small step's window value): 300/250 - 1 = 20%
    near [char::kick_dev 300 250 250] 20.0 1e-9 "against 250 ohm"
    fails {*reference "0"*} {char::kick_dev 300 250 0} "a zero reference"
    fails {*R_dn "x"*} {char::kick_dev 300 x 270} "a garbled R"
    fails {*R_up "-300"*} {char::kick_dev -300 250 270} "a negative R"
    fails {*R_dn ""*} {char::kick_dev 300 {} 270} "a missing R"
}

proc tests::test_char_kick_times {} {
    # 800 MHz: the pulse at op_times's step time (18 ns), the run to 20 ps into its falling edge
    lassign [char::kick_times 800e6] a tk te
    near $a 8e-9 1e-15 "cycles before from 8 ns"
    near $tk 18e-9 1e-15 "pulse at 18 ns"
    near $te 28.02e-9 1e-15 "end at 28.02 ns"
    lassign [char::kick_times 400e6] a tk te
    near $tk 28e-9 1e-15 "pulse at 28 ns at 400 MHz"
    near $te 38.02e-9 1e-15 "end at 38.02 ns at 400 MHz"
    # the last 2 ns of the top: 8 to 10 ns after the rise starts
    lassign [char::kick_window 18e-9] w0 w1
    near $w0 26e-9 1e-15 "window start"
    near $w1 28e-9 1e-15 "window end"
}

proc tests::test_char_pump_words {} {
    equal [char::pump_words 8 [char_case pump_table_good.sv]] {6 13} "N = 8"
    equal [char::pump_words 5 [char_case pump_table_good.sv]] {10 7} "N = 5"
    fails {*2 rows for N = 8*} {char::pump_words 8 [char_case pump_table_twice.sv]} "two rows for N = 8"
    fails {*0 rows for N = 8*} {char::pump_words 8 [char_case pump_table_garbled.sv]} "a garbled word"
    fails {*word 0 is not 1..15*} {char::pump_words 8 [char_case pump_table_zero.sv]} "a zero word"
    fails {*no readable file*} {char::pump_words 8 [char_case no_such_table.sv]} "a missing table"
    # the project's table: two words 1..15 for every N of the loop
    foreach n {4 5 6 7 8} {
        lassign [char::pump_words $n] i p
        if {!($i >= 1 && $i <= 15 && $p >= 1 && $p <= 15)} {
            error "rtl/ebb_pump_table.sv: N = $n gives \"$i $p\""
        }
    }
}

proc tests::test_char_kick_amp {} {
    # up 300 -> 400 uA and down 320 -> 420 uA between 1.0 and 1.1 V: at 1.05 V (350 + 370) / 2
    set p [dict create dac_vint {1.0 1.1} pump_p_up_w9 {300e-6 400e-6} pump_p_dn_w9 {320e-6 420e-6} \
        pump_p_up_w8 {1e-6 1e-6} pump_p_dn_w8 {1e-6 1e-6}]
    near [char::kick_amp $p 9 1.05] 360e-6 1e-12 "the mean of up and down at 1.05 V"
    near [char::kick_amp $p 9 1.1] 410e-6 1e-12 "at the sweep's end"
    near [char::kick_amp $p 8 1.05] 1e-6 1e-15 "another word's row"
    fails {*no pump_p_up_w7*} {char::kick_amp $p 7 1.05} "a word the sweep lacks"
    fails {*outside*} {char::kick_amp $p 9 1.2} "VINT beyond the sweep"
    dict set p pump_p_dn_w9 {320e-6 4x0e-6}
    fails {*not a number*} {char::kick_amp $p 9 1.05} "a garbled current"
    set z [dict create dac_vint {1.0 1.1} pump_p_up_w9 {0 0} pump_p_dn_w9 {0 0}]
    fails {*no current*} {char::kick_amp $z 9 1.05} "a pump that gives nothing"
}

# An operating-point wave with a pulse: CLK_OUT a square of period PER, VC at 1.0 V and, from
# the pulse's mid-edge TK + 0.05 ns to TOFF, 1.0 + DV (1 - exp(-(t - TK - 0.05 ns) / TAU)), plus
# a ripple of 4 mV at the clock's period; VINT 1.05 V, the ring's supply -2 mA; to TEND.
proc tests::char_kick_wave {path per tk dv tau tend {cols {time v(clk_out) v(vc) v(vint) i(vvco)}}} {
    set rows {}
    set dt 5e-12
    set tm [expr {$tk + 0.05e-9}]
    set n [expr {int(round($tend / $dt))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $dt}]
        set u [expr {fmod($t, $per) / $per}]
        set clk [expr {$u < 0.05 ? 1.8 * $u / 0.05 : ($u < 0.5 ? 1.8 : ($u < 0.55 ? 1.8 * (0.55 - $u) / 0.05 : 0.0))}]
        set vc [expr {$t < $tm ? 1.0 : 1.0 + $dv * (1.0 - exp(-($t - $tm) / $tau))}]
        set vc [expr {$vc + 0.004 * sin(2.0 * acos(-1) * $t / $per)}]
        lappend rows [list $t $clk $vc 1.05 -2e-3]
    }
    write_wrdata $path $cols $rows
}

proc tests::test_char_kick_figures {} {
    set d [tmpdir]
    set p [file join $d op_wave.txt]
    # 1 GHz clock (2 whole ripple periods in the 2 ns window), pulse at 18 ns: +400 uA raising VC
    # towards 108 mV (270 ohm) with tau = 3 ns. The window 26..28 ns is 7.95..9.95 ns after the
    # mid-edge: R = 270 (1 - (3/2) (exp(-7.95/3) - exp(-9.95/3))) = 256.08 ohm (a 4 ns window
    # would give 249.48, the settled value 270)
    set tau 3e-9
    set want [expr {270.0 * (1.0 - $tau / 2e-9 * (exp(-7.95e-9 / $tau) - exp(-9.95e-9 / $tau)))}]
    near $want 256.08 0.01 "the test's own answer"
    char_kick_wave $p 1e-9 18e-9 0.108 $tau 28.1e-9
    set r [char::kick_figures [edges::read_wrdata $p] 1.8 8e-9 18e-9 400e-6]
    near [dict get $r r] $want 0.05 "R of the up pulse"
    near [dict get $r vc] 1.0 1e-5 "VC before"
    near [dict get $r f] 1e9 1e6 "frequency before"
    # down: -400 uA lowering VC by the same law: the same positive R
    char_kick_wave $p 1e-9 18e-9 -0.108 $tau 28.1e-9
    near [dict get [char::kick_figures [edges::read_wrdata $p] 1.8 8e-9 18e-9 -400e-6] r] $want 0.05 "R of the down pulse"
    # a larger swing at half the current: twice the R
    char_kick_wave $p 1e-9 18e-9 0.108 $tau 28.1e-9
    near [dict get [char::kick_figures [edges::read_wrdata $p] 1.8 8e-9 18e-9 200e-6] r] [expr {2.0 * $want}] 0.1 "half the current"
    # VC falling under a current into it (a swapped sign) fails
    fails {*against the current*} {char::kick_figures [edges::read_wrdata $p] 1.8 8e-9 18e-9 -400e-6} "a swapped sign"
    fails {*not a nonzero number*} {char::kick_figures [edges::read_wrdata $p] 1.8 8e-9 18e-9 0} "no current"
    fails {*not a nonzero number*} {char::kick_figures [edges::read_wrdata $p] 1.8 8e-9 18e-9 4e-4x} "a garbled current"
    # a run that stops before the window's end
    char_kick_wave $p 1e-9 18e-9 0.108 $tau 27e-9
    fails {*before the window's end*} {char::kick_figures [edges::read_wrdata $p] 1.8 8e-9 18e-9 400e-6} "a short run"
    # no VC column; no file
    char_kick_wave $p 1e-9 18e-9 0.108 $tau 28.1e-9 {time v(clk_out) v(vcx) v(vint) i(vvco)}
    fails {*no column "v(vc)"*} {char::kick_figures [edges::read_wrdata $p] 1.8 8e-9 18e-9 400e-6} "a missing column"
}

# The kick runs in the second passes' deck: the pulse source and its parameters, the amplitude
# from the pump sweep at the N = 8 words, and a deck without kick runs as before.
proc tests::test_char_kick_deck {} {
    set ctx [dict create header /h/h.spice netlist /h/c.spice clkbuf /h/b.spice vdd 1.8]
    set osc [char::read_table [char_case vco_table_good.txt]]
    # the pump sweep: the proportional pump's word w gives up w x 40 uA and down w x 42 uA at
    # every VINT, so that I_P = 41 uA x ICPP of N = 8 whatever the table's row
    set vints [char::dac_vints [dict create vint_lo 0.9 vint_hi 1.35]]
    set pumps [dict create dac_vint $vints]
    for {set w 1} {$w <= 15} {incr w} {
        dict set pumps pump_p_up_w$w [lmap v $vints {expr {$w * 40e-6}}]
        dict set pumps pump_p_dn_w$w [lmap v $vints {expr {$w * 42e-6}}]
    }
    lassign [char::pump_words 8] - icpp
    set ip [expr {$icpp * 41e-6}]
    set res [dict create sweep $osc rst [dict create vint_rst 1.0] pumps $pumps \
        op1_8 [dict create band 0 vint 1.0 target 800e6 f 795e6]]
    near [char::kick_ip $ctx $res] $ip 1e-12 "I_P from the pump sweep at N = 8's ICPP"
    set sp [char::kick_spec -1 $ctx $res]
    near [dict get $sp kick] [expr {-$ip}] 1e-12 "the down kick's current"
    equal [dict get $sp step] 0 "no step in a kick run"
    equal [dict get $sp v0] [dict get [char::op_spec 8 $ctx $res] v0] "op_8's VINT"
    set e [list {op_8 char::op_spec 8} {kick_up char::kick_spec 1} {kick_dn char::kick_spec -1}]
    set deck [char::make_entries ops $e $ctx $res]
    equal [regexp -all -line {^tran } $deck] 3 "three runs"
    if {![regexp -line {^\.param tkp=1 ikp=0$} $deck]
        || ![regexp -line {^Ikick 0 vc pwl\(0 0 \{tkp\} 0 \{tkp \+ 1e-10\} \{ikp\} \{tkp \+ 1e-08\} \{ikp\} \{tkp \+ 1.01e-08\} 0\)$} $deck]} {
        error "no pulse source of 10 ns with 0.1 ns edges, off in the first run:\n$deck"
    }
    foreach want [list "alterparam tkp = 1.8e-08" "alterparam ikp = [char::fmt $ip]" "alterparam ikp = [char::fmt [expr {-$ip}]]" \
                      "tran 10p 2.802e-08 0 2.5e-11" "wrdata kick_up_op_wave.txt " "wrdata kick_dn_op_wave.txt "] {
        if {[string first $want $deck] < 0} {
            error "the kick deck lacks \"$want\":\n$deck"
        }
    }
    # the kick runs carry no step
    if {[regexp -all -line {^alterparam isp = 0$} $deck] != 2} {
        error "the kick runs are to have no step:\n$deck"
    }
    # a deck without a kick run has no pulse source
    set d0 [char::make_entries ops [list {op_8 char::op_spec 8}] $ctx $res]
    if {[regexp {Ikick|tkp|ikp} $d0]} {
        error "a deck without kick runs has the pulse source:\n$d0"
    }
    fails {*a nonzero current and no step*} {char::deck_ops $ctx [list [dict merge [char::op_spec 8 $ctx $res] {name k kick 4e-4}]]} "a kick with a step"
    # the kick run's wave: missing, or garbled, fails; a good one gives the pulse's R at I_P
    set d [tmpdir]
    fails {*no such file*} {char::parse_kick 1 $ctx $d $res} "a kick run's missing wave"
    set p [file join $d op_wave.txt]
    char_kick_wave $p 1e-9 18e-9 [expr {-270.0 * $ip}] 3e-9 28.1e-9
    set r [char::parse_kick -1 $ctx $d $res]
    near [dict get $r r] 256.08 0.05 "the down run's R (270 ohm, tau 3 ns, in the window)"
    near [dict get $r i_p] $ip 1e-12 "its amplitude"
    set f [open $p a]; puts $f " 2.9e-08 1.8 1.0x 1.05 -0.002"; close $f
    fails {*1.0x*} {char::parse_kick -1 $ctx $d $res} "a garbled value in the wave"
    fails {*a nonzero current and no step*} {char::deck_ops $ctx [list [dict merge [char::op_spec 8 $ctx $res] {name k step 0 kick 0}]]} "a kick of nothing"
}

proc tests::test_char_kick_results {} {
    set r [dict create kick_up [dict create r 300.0 i_p 417e-6] kick_dn [dict create r 264.0 i_p 417e-6] \
        op_8 [dict create rop 270.0 kick_ss 252.0]]
    set k [char::kick_results $r]
    near [dict get $k rop_kick_up] 300.0 1e-12 "R up"
    near [dict get $k rop_kick_dn] 264.0 1e-12 "R down"
    near [dict get $k rop_kick_dev] [expr {100.0 * 30.0 / 270.0}] 1e-9 "worst against R_OP: up"
    near [dict get $k rop_kick_ss_dev] [expr {100.0 * 48.0 / 252.0}] 1e-9 "worst against the small step's window"
    # the figures' lines
    set got [printed_figures [char::figures [dict merge [char_figures_params] $k]] \
        {rop_kick_up_ohm rop_kick_dn_ohm rop_kick_ua rop_kick_dev_pct rop_kick_ss_ohm rop_kick_ss_dev_pct}]
    near [dict get $got rop_kick_up_ohm] 300 1e-9 "printed R up"
    near [dict get $got rop_kick_dn_ohm] 264 1e-9 "printed R down"
    near [dict get $got rop_kick_ua] 417 1e-9 "printed I_P in uA"
    near [dict get $got rop_kick_dev_pct] 11.11 1e-9 "printed deviation in percent"
    near [dict get $got rop_kick_ss_ohm] 252 1e-9 "printed small-step window R"
    near [dict get $got rop_kick_ss_dev_pct] 19.05 1e-9 "printed deviation against it"
    # without the kick runs, no kick lines
    if {[string first rop_kick [char::figures [char_figures_params]]] >= 0} {
        error "kick figures printed without the kick runs"
    }
    fails {*no result for kick_dn*} {char::kick_results [dict remove $r kick_dn]} "a missing run"
    fails {*op_8 has no kick_ss*} {char::kick_results [dict set r op_8 [dict create rop 270.0]]} "op_8 without its window R"
    fails {*reference "x"*} {char::kick_results [dict set r op_8 [dict create rop x kick_ss 252.0]]} "a garbled R_OP"
    fails {*bogus*} {char::run /nonexistent 2 bogus} "an unknown optional measurement"
}
