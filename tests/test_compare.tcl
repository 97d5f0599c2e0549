# Tests of the step-response comparison (scripts/compare.tcl), each against a known answer.
# The two files are written here as piecewise-linear waveforms (rows at every breakpoint of every
# column, so that each crossing and each interpolated phase is exact):
#   REF      100 MHz, rising edges (at VDD/2) at 5 ns + k 10 ns, k = 0 .. 59; the run ends at 600 ns
#   FB       one rising edge a REF edge, OFFSETS(k) after it
#   CLK_OUT  (transistor file) ADV(k) edges evenly spread over REF cycle k, the first on REF edge k
#   v(phi)   (model file) rising by ADV(k) over REF cycle k, linear within it
# so that f(k) = ADV(k) * 100 MHz exactly. The PFD enable is at 20 ns (k_en = 2, the edge at
# 25 ns) and the N step at 300 ns (k_nstep = 30, the edge at 305 ns).

source [file join [tests::root] scripts compare.tcl]

namespace eval tests {}

# The frequency staircase (edges per REF cycle): 7 up to cycle 29, then 8, 9, 9, 8, 8 ...
proc tests::cmp_adv {} {
    set adv {}
    for {set k 0} {$k < 60} {incr k} {
        if {$k < 30} {
            lappend adv 7
        } elseif {$k == 31 || $k == 32} {
            lappend adv 9
        } else {
            lappend adv 8
        }
    }
    return $adv
}

# The phase-step offsets: 1 ns up to edge 2, then 1 ns exp(-(k-2)/6) cos(0.7 (k-2)), SCALE times.
proc tests::cmp_offsets {{scale 1.0}} {
    set off {}
    for {set k 0} {$k < 60} {incr k} {
        set x [expr {max(0, $k - 2)}]
        lappend off [expr {$scale * 1e-9 * exp(-$x / 6.0) * cos(0.7 * $x)}]
    }
    return $off
}

proc tests::cmp_ref {{shift 0.0}} {
    set ref {}
    for {set k 0} {$k < 60} {incr k} {
        lappend ref [expr {5e-9 + $k * 10e-9 + $shift}]
    }
    return $ref
}

# A square's breakpoints {t v ...}: each rising edge E ramps from E - RAMP/2 to E + RAMP/2, high
# for HIGH, then falls the same way.
proc tests::cmp_square {edges high ramp vdd} {
    set pts [list 0.0 0.0]
    foreach e $edges {
        lappend pts [expr {$e - $ramp / 2}] 0.0 [expr {$e + $ramp / 2}] $vdd \
            [expr {$e + $high - $ramp / 2}] $vdd [expr {$e + $high + $ramp / 2}] 0.0
    }
    return $pts
}

# CLK_OUT's edges: cycle k of REF (from REF edge k) holds ADV(k) edges, evenly spread, the first
# at the REF edge shifted by FRAC of that cycle's period; before REF edge 0, the rate of cycle 0;
# after the last REF edge, the rate of the last cycle, up to 599 ns.
proc tests::cmp_clk {ref adv frac} {
    set clk {}
    set t0 [lindex $ref 0]
    set p0 [expr {10e-9 / [lindex $adv 0]}]
    set pre {}
    for {set t [expr {$t0 - (1.0 - $frac) * $p0}]} {$t > 0.1e-9} {set t [expr {$t - $p0}]} {
        set pre [linsert $pre 0 $t]
    }
    set clk $pre
    set n [llength $ref]
    for {set k 0} {$k < $n} {incr k} {
        set tk [lindex $ref $k]
        set m [lindex $adv $k]
        set p [expr {10e-9 / $m}]
        set tnext [expr {$k < $n - 1 ? [lindex $ref [expr {$k + 1}]] : 599e-9}]
        for {set j 0} {$tk + ($j + $frac) * $p < $tnext - 1e-15} {incr j} {
            lappend clk [expr {$tk + ($j + $frac) * $p}]
        }
    }
    return $clk
}

# v(phi)'s breakpoints: 0.25 at REF edge 0 (the rate of cycle 0 before it, from time 0), rising
# by ADV(k) over cycle k, the last cycle's rate to 600 ns.
proc tests::cmp_phi {ref adv} {
    set t0 [lindex $ref 0]
    set phi0 0.25
    set pts [list 0.0 [expr {$phi0 - $t0 * [lindex $adv 0] * 1e8}]]
    set phi $phi0
    set n [llength $ref]
    for {set k 0} {$k < $n} {incr k} {
        lappend pts [lindex $ref $k] $phi
        set phi [expr {$phi + [lindex $adv $k]}]
    }
    set tl [lindex $ref end]
    lappend pts 600e-9 [expr {$phi - [lindex $adv end] + (600e-9 - $tl) * [lindex $adv end] * 1e8}]
    return $pts
}

# Writes a wrdata-format file: NAMES (time first) and one breakpoint list a column, sampled at
# the union of every column's breakpoints (each column linear between its own).
proc tests::cmp_write {path names cols {tend 600e-9}} {
    set times {}
    foreach c $cols {
        foreach {t v} $c {
            if {$t <= $tend} {
                lappend times $t
            }
        }
    }
    lappend times $tend
    set times [lsort -real -unique $times]
    set vals {}
    foreach c $cols {
        set out {}
        set n [expr {[llength $c] / 2}]
        set j 0
        foreach t $times {
            while {$j < $n - 1 && [lindex $c [expr {2 * ($j + 1)}]] <= $t} {
                incr j
            }
            set ta [lindex $c [expr {2 * $j}]]
            set va [lindex $c [expr {2 * $j + 1}]]
            if {$j >= $n - 1 || $t <= $ta} {
                lappend out $va
            } else {
                set tb [lindex $c [expr {2 * ($j + 1)}]]
                set vb [lindex $c [expr {2 * ($j + 1) + 1}]]
                lappend out [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
            }
        }
        lappend vals $out
    }
    set f [open $path w]
    puts $f " [join $names {  }]"
    set i 0
    foreach t $times {
        set row [format " %.15e" $t]
        foreach out $vals {
            append row [format " %.15e" [lindex $out $i]]
        }
        puts $f $row
        incr i
    }
    close $f
}

proc tests::cmp_fb {ref offsets} {
    set fb {}
    foreach r $ref o $offsets {
        lappend fb [expr {$r + $o}]
    }
    return $fb
}

# The transistor file: REF, FB at REF + OFFSETS, CLK_OUT with the staircase ADV.
proc tests::cmp_trans {path offsets adv {frac 0.0} {names {time v(ref) v(fb) v(clk_out)}}} {
    set ref [cmp_ref]
    cmp_write $path $names [list [cmp_square $ref 3e-9 60e-12 1.8] \
        [cmp_square [cmp_fb $ref $offsets] 3e-9 60e-12 1.8] \
        [cmp_square [cmp_clk $ref $adv $frac] 0.4e-9 40e-12 1.8]]
}

# The model file: REF (shifted by SHIFT), FB at the unshifted REF + OFFSETS, v(phi) of ADV.
proc tests::cmp_model {path offsets adv {shift 0.0} {names {time v(ref) v(fb) v(phi)}}} {
    set ref [cmp_ref $shift]
    set ref0 [cmp_ref]
    cmp_write $path $names [list [cmp_square $ref 3e-9 60e-12 1.8] \
        [cmp_square [cmp_fb $ref0 $offsets] 3e-9 60e-12 1.8] \
        [cmp_phi $ref0 $adv]]
}

proc tests::cmp_run {trans model} {
    set dir [file dirname $trans]
    return [compare::compare $trans $model 20e-9 300e-9 1.8 [file join $dir table.txt]]
}

# ---- the oscillator's phase and the model's interpolation -----------------------------------

# Edges at 0, 1, 2 and 4 ns: 1.5 cycles at 0.5 ns, 3.5 at 3 ns, 3 on the edge at 2 ns (an edge
# at t counts as before it), 1 at the first edge; none before the first or at the last.
proc tests::test_compare_clk_phase {} {
    set e {0 1e-9 2e-9 4e-9}
    near [compare::clk_phase $e 0.5e-9] 1.5 1e-12 "phase at 0.5 ns"
    near [compare::clk_phase $e 3e-9] 3.5 1e-12 "phase at 3 ns"
    near [compare::clk_phase $e 2e-9] 3.0 1e-12 "phase on the edge at 2 ns"
    near [compare::clk_phase $e 1.999999e-9] 3.0 1e-5 "phase just before the edge at 2 ns"
    near [compare::clk_phase $e 0] 1.0 1e-12 "phase on the first edge"
    fails {*no CLK_OUT edge before -1.000000 ns*} {compare::clk_phase $e -1e-9} "before the first edge"
    fails {*no CLK_OUT edge after 4.000000 ns*} {compare::clk_phase $e 4e-9} "on the last edge"
    near [compare::interp {0 1 3} {10 20 0} 2] 10 1e-12 "interp between rows"
    near [compare::interp {0 1 3} {10 20 0} 0.25] 12.5 1e-12 "interp in the first interval"
    near [compare::interp {0 1 3} {10 20 0} 3] 0 1e-12 "interp on the last row"
    fails {*outside the rows*} {compare::interp {0 1 3} {10 20 0} 3.5} "interp after the rows"
}

# ---- the figures -----------------------------------------------------------------------------

# The same responses in both files: both figures 0. The frequencies are exact: 700 MHz before the
# step, 800, 900, 900, then 800 MHz; and a constant 800 MHz with CLK_OUT's edges 0.3 of a period
# off the REF edges reads 800 MHz in every cycle (the fraction of the period is counted).
proc tests::test_compare_identical {} {
    set dir [tmpdir]
    set adv [cmp_adv]
    cmp_trans [file join $dir t.txt] [cmp_offsets] $adv
    cmp_model [file join $dir m.txt] [cmp_offsets] $adv
    set r [cmp_run [file join $dir t.txt] [file join $dir m.txt]]
    near [dict get $r phase_step_err_pct] 0 1e-6 "phase_step_err_pct, identical"
    near [dict get $r n_step_err_pct] 0 1e-6 "n_step_err_pct, identical"
    equal [list [dict get $r k_en] [dict get $r k_nstep] [dict get $r k_end]] {2 30 59} "k_en k_nstep k_end"
    # the table: 59 cycles, header first
    set f [open [file join $dir table.txt]]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    equal [lindex $lines 0] "t_ref offset_trans offset_model f_trans f_model" "the table's header"
    equal [llength $lines] 60 "the table's lines"
    foreach {k t ft} {1 15e-9 700e6 30 305e-9 800e6 31 315e-9 900e6 33 335e-9 800e6 58 585e-9 800e6} {
        lassign [lindex $lines [expr {$k + 1}]] tr ot om fa fb
        near $tr $t 1e-15 "table: REF edge $k"
        near $fa $ft 1.0 "table: f_trans in cycle $k"
        near $fb $ft 1.0 "table: f_model in cycle $k"
    }
    lassign [lindex $lines 3] tr ot om
    near $ot 1e-9 1e-15 "table: offset_trans at edge 2"
    # CLK_OUT 0.3 of a period off REF, at a constant 800 MHz
    cmp_trans [file join $dir t.txt] [cmp_offsets] [lrepeat 60 8] 0.3
    cmp_model [file join $dir m.txt] [cmp_offsets] [lrepeat 60 8]
    fails {*frequency does not move after the N step*} {
        cmp_run [file join $dir t.txt] [file join $dir m.txt]
    } "a response that does not move"
    set dt [edges::read_wrdata [file join $dir t.txt]]
    set clk [edges::rising $dt v(clk_out) 0.9]
    foreach t {105e-9 305e-9 585e-9} {
        set p [expr {[compare::clk_phase $clk [expr {$t + 10e-9}]] - [compare::clk_phase $clk $t]}]
        near $p 8.0 1e-9 "phase advance over the cycle from $t s, edges 0.3 of a period off"
    }
}

# The model's offset response 1.1 times the transistors': 10 %; the other way round, the
# departure is 0.1 of the larger response: 100 * 0.1 / 1.1 = 9.09 %. The frequencies are the
# same in both: 0.
proc tests::test_compare_offset_scaled {} {
    set dir [tmpdir]
    set adv [cmp_adv]
    cmp_trans [file join $dir t.txt] [cmp_offsets] $adv
    cmp_model [file join $dir m.txt] [cmp_offsets 1.1] $adv
    set r [cmp_run [file join $dir t.txt] [file join $dir m.txt]]
    near [dict get $r phase_step_err_pct] 10.0 1e-6 "phase_step_err_pct, model 1.1 times"
    near [dict get $r n_step_err_pct] 0 1e-6 "n_step_err_pct, model 1.1 times"
    cmp_trans [file join $dir t.txt] [cmp_offsets 1.1] $adv
    cmp_model [file join $dir m.txt] [cmp_offsets] $adv
    set r [cmp_run [file join $dir t.txt] [file join $dir m.txt]]
    near [dict get $r phase_step_err_pct] [expr {100 * 0.1 / 1.1}] 1e-6 "phase_step_err_pct, transistors 1.1 times"
    # An offset after the N step (edge 30 on) is not in the phase step: 3 ns at edge 40 in the
    # model alone changes nothing; at edge 29 (the last before the step) it does.
    set off [cmp_offsets]
    lset off 40 3e-9
    cmp_trans [file join $dir t.txt] [cmp_offsets] $adv
    cmp_model [file join $dir m.txt] $off $adv
    near [dict get [cmp_run [file join $dir t.txt] [file join $dir m.txt]] phase_step_err_pct] 0 1e-6 \
        "an offset after the step"
    set off [cmp_offsets]
    lset off 29 [expr {[lindex $off 29] + 0.5e-9}]
    cmp_model [file join $dir m.txt] $off $adv
    near [dict get [cmp_run [file join $dir t.txt] [file join $dir m.txt]] phase_step_err_pct] 50 1e-6 \
        "0.5 ns more at the last edge before the step"
    # ... and edge 1, before the enable, is not in it either
    set off [cmp_offsets]
    lset off 1 3e-9
    cmp_model [file join $dir m.txt] $off $adv
    near [dict get [cmp_run [file join $dir t.txt] [file join $dir m.txt]] phase_step_err_pct] 0 1e-6 \
        "an offset before the enable"
}

# The model's frequency response one REF cycle late: model 7, 8, 9, 9, 8 against 8, 9, 9, 8, 8
# (x 100 MHz) from cycle 30: the largest departure 100 MHz, the largest change of the
# transistors' from cycle 29 (700 MHz) 200 MHz: 50 %. A model one cycle early: cycles 29..33 read
# 8, 9, 9, 8, 8 against 7, 8, 9, 9, 8: from cycle 30 the same departures, 50 %.
proc tests::test_compare_frequency_shifted {} {
    set dir [tmpdir]
    set adv [cmp_adv]
    set late [linsert [lrange $adv 0 end-1] 0 7]
    set early [concat [lrange $adv 1 end] 8]
    cmp_trans [file join $dir t.txt] [cmp_offsets] $adv
    cmp_model [file join $dir m.txt] [cmp_offsets] $late
    set r [cmp_run [file join $dir t.txt] [file join $dir m.txt]]
    near [dict get $r n_step_err_pct] 50.0 1e-6 "n_step_err_pct, model a cycle late"
    near [dict get $r phase_step_err_pct] 0 1e-6 "phase_step_err_pct, model a cycle late"
    cmp_model [file join $dir m.txt] [cmp_offsets] $early
    near [dict get [cmp_run [file join $dir t.txt] [file join $dir m.txt]] n_step_err_pct] 50.0 1e-6 \
        "n_step_err_pct, model a cycle early"
    # A model whose response is half the transistors' in size: 7 + (adv - 7) / 2 in every cycle,
    # the departure 1 (cycles 31, 32) against the change 2: 50 %; twice it: 100 %.
    set half {}
    set twice {}
    foreach a $adv {
        lappend half [expr {7 + ($a - 7) / 2.0}]
        lappend twice [expr {7 + ($a - 7) * 2}]
    }
    cmp_model [file join $dir m.txt] [cmp_offsets] $half
    near [dict get [cmp_run [file join $dir t.txt] [file join $dir m.txt]] n_step_err_pct] 50.0 1e-6 \
        "n_step_err_pct, model half the response"
    cmp_model [file join $dir m.txt] [cmp_offsets] $twice
    near [dict get [cmp_run [file join $dir t.txt] [file join $dir m.txt]] n_step_err_pct] 100.0 1e-6 \
        "n_step_err_pct, model twice the response"
    # the other way round: the transistors at twice, the model at the staircase: departure 2
    # against a change of 4: 50 %.
    cmp_trans [file join $dir t.txt] [cmp_offsets] $twice
    cmp_model [file join $dir m.txt] [cmp_offsets] $adv
    near [dict get [cmp_run [file join $dir t.txt] [file join $dir m.txt]] n_step_err_pct] 50.0 1e-6 \
        "n_step_err_pct, transistors twice the model's response"
}

# ---- faults -----------------------------------------------------------------------------------

proc tests::test_compare_faults {} {
    set dir [tmpdir]
    set t [file join $dir t.txt]
    set m [file join $dir m.txt]
    set adv [cmp_adv]
    cmp_trans $t [cmp_offsets] $adv
    # a missing column in either file
    cmp_model $m [cmp_offsets] $adv 0.0 {time v(ref) v(fb) v(phase)}
    fails {*no column "v(phi)"*} {cmp_run $t $m} "the model without v(phi)"
    cmp_model $m [cmp_offsets] $adv
    cmp_trans [file join $dir t2.txt] [cmp_offsets] $adv 0.0 {time v(ref) v(fb) v(clk)}
    fails {*no column "v(clk_out)"*} {cmp_run [file join $dir t2.txt] $m} "the transistors without v(clk_out)"
    # REF edges 150 ps apart do not pair; 90 ps apart they do
    cmp_model $m [cmp_offsets] $adv 150e-12
    fails {*REF edge at 5.000000 ns of the transistor file has no REF edge of the model file within 100 ps} \
        {cmp_run $t $m} "REF 150 ps late in the model"
    cmp_model $m [cmp_offsets] $adv -150e-12
    fails {*has no REF edge of the model file within 100 ps} {cmp_run $t $m} "REF 150 ps early in the model"
    # (the model's cycles then sit 90 ps late on its phase: n_step_err_pct about 0.45 %)
    cmp_model $m [cmp_offsets] $adv 90e-12
    set r [cmp_run $t $m]
    near [dict get $r n_step_err_pct] 0.45 0.05 "REF 90 ps late in the model pairs"
    # a REF edge more in the model (at 250 ns, mid-cycle) has no partner
    set ref [lsort -real [concat [cmp_ref] 250e-9]]
    cmp_write $m {time v(ref) v(fb) v(phi)} [list [cmp_square $ref 3e-9 60e-12 1.8] \
        [cmp_square [cmp_fb [cmp_ref] [cmp_offsets]] 3e-9 60e-12 1.8] [cmp_phi [cmp_ref] $adv]]
    fails {*REF edge at 250.000000 ns of the model file has no REF edge of the transistor file*} \
        {cmp_run $t $m} "an extra REF edge in the model"
    # a garbled line
    cmp_model $m [cmp_offsets] $adv
    set f [open $m]
    set lines [split [read $f] "\n"]
    close $f
    lset lines 100 [string map {e- x-} [lindex $lines 100]]
    set f [open $m w]
    puts -nonewline $f [join $lines "\n"]
    close $f
    fails {*m.txt:101: not a number*} {cmp_run $t $m} "a garbled line"
    fails {*no such file*} {cmp_run [file join $dir none.txt] $t} "a missing file"
    # no FB edge
    cmp_model $m [cmp_offsets] $adv
    cmp_write [file join $dir t3.txt] {time v(ref) v(fb) v(clk_out)} [list [cmp_square [cmp_ref] 3e-9 60e-12 1.8] \
        {0 0 600e-9 0} [cmp_square [cmp_clk [cmp_ref] $adv 0.0] 0.4e-9 40e-12 1.8]]
    fails {*no rising edge of the transistor file's FB*} {cmp_run [file join $dir t3.txt] $m} "no FB edge"
    # the enable not before the step, and no edge between them
    fails {*t_en * is not before t_nstep*} {
        compare::compare $t $m 300e-9 300e-9 1.8 [file join $dir table.txt]
    } "t_en at t_nstep"
    fails {*no paired REF edge from t_en*} {
        compare::compare $t $m 301e-9 304e-9 1.8 [file join $dir table.txt]
    } "no REF edge between t_en and t_nstep"
    # the transistors' offsets all zero over the phase step
    cmp_trans $t [lrepeat 60 0.0] $adv
    fails {*offsets are all under 1 fs*} {cmp_run $t $m} "a zero offset response"
}

# ---- the command line ---------------------------------------------------------------------------

proc tests::run_compare_script {args} {
    set code [catch {exec [info nameofexecutable] [file join [root] scripts compare.tcl] {*}$args 2>@1} out opts]
    if {$code} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            return [list [lindex $ec 2] $out]
        }
        return [list -1 $out]
    }
    return [list 0 $out]
}

proc tests::test_compare_script {} {
    set dir [tmpdir]
    set t [file join $dir t.txt]
    set m [file join $dir m.txt]
    set tab [file join $dir table.txt]
    set adv [cmp_adv]
    cmp_trans $t [cmp_offsets] $adv
    cmp_model $m [cmp_offsets 1.1] [linsert [lrange $adv 0 end-1] 0 7]
    lassign [run_compare_script --trans $t --model $m --t-en 20e-9 --t-nstep 300e-9 --vdd 1.8 --table $tab] code out
    equal $code 0 "exit code ($out)"
    set d {}
    foreach line [split $out "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set d $name $value
        }
    }
    equal [lsort [dict keys $d]] {n_step_err_pct phase_step_err_pct} "the printed figures"
    near [dict get $d phase_step_err_pct] 10.0 1e-3 "phase_step_err_pct"
    near [dict get $d n_step_err_pct] 50.0 1e-3 "n_step_err_pct"
    if {![file exists $tab]} {
        error "no table written"
    }
    lassign [run_compare_script --trans $t --model $m --t-en 20e-9 --vdd 1.8 --table $tab] code out
    if {$code == 0 || ![string match "*--t-nstep is missing*" $out] || [string match "*_pct =*" $out]} {
        error "no --t-nstep: exit $code, output \"$out\""
    }
    lassign [run_compare_script --trans $t --model [file join $dir none.txt] --t-en 20e-9 --t-nstep 300e-9 \
                 --vdd 1.8 --table $tab] code out
    if {$code == 0 || ![string match "*no such file*" $out] || [string match "*_pct =*" $out]} {
        error "a missing model file: exit $code, output \"$out\""
    }
    lassign [run_compare_script --trans $t --model $m --t-en 20e-9 --t-nstep 300e-9 --vdd 1.8V --table $tab] code out
    if {$code == 0 || ![string match "*vdd \"1.8V\" is not a number*" $out]} {
        error "a vdd that is not a number: exit $code, output \"$out\""
    }
}
