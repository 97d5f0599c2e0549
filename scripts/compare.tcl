# ebb-anchor: the step responses of the transistor loop and of the model, compared.
#
#   tclsh scripts/compare.tcl --trans FILE --model FILE --t-en S --t-nstep S --vdd V --table OUT
#
# Reads two ngspice wrdata files (the format of scripts/edges.tcl; columns found by name, further
# columns read and not used):
#   the transistor loop's edges (the loop bench's loop_edges.txt): time, v(ref), v(fb), v(clk_out)
#   the model's run: time, v(ref), v(fb), v(phi), where v(phi) is the oscillator's phase in cycles
# Every edge is a rising crossing of VDD/2 (--vdd V; the model's REF and FB swing 0..VDD too),
# found as scripts/edges.tcl finds it. Prints two figures as "name = number" lines, and writes
# the table OUT for the overlay plot. All six options are required; none has a default.
#
# Definitions:
#   - REF edges are paired by time: every REF edge of either file that lies in the time that both
#     files cover (less 100 ps at each end) must have a REF edge of the other within 100 ps (both
#     runs drive REF at the same times); the pairs, in time order, are numbered k = 0, 1, ...
#   - offset(k): the REF-to-FB offset of REF edge k in each file, as the loop bench defines it
#     (loopfig::offsets of scripts/loop_figures.tcl: the time to the nearest FB edge, positive
#     when FB comes after REF).
#   - f(k), the output frequency in REF cycle k (from REF edge k to REF edge k + 1, each file's
#     own edges): the oscillator's phase advance over the cycle divided by its length. The
#     transistor oscillator's phase at time t, in cycles, is the count of CLK_OUT rising edges
#     before t plus the fraction of the period in which t falls (linear between the edges around
#     t; an edge at t counts as before it); the model's is v(phi), linear between its rows.
#     A cycle is used when both files have both of its REF edges and both phases are defined at
#     them (after the first CLK_OUT edge and before the last; within the model's rows): the
#     cycles so defined run up to, not including, k_end.
#   - k_en: the first pair at or after --t-en (the PFD's enable); k_nstep: the first pair at or
#     after --t-nstep (the N step), by the transistor file's REF times.
#   - phase_step_err_pct = 100 * max over k in [k_en, k_nstep) of |offset_model(k) -
#     offset_trans(k)| / max over the same k of |offset_trans(k)|: the pull-in of the phase
#     error after the enable, the model's largest departure against the transistors' largest
#     offset.
#   - n_step_err_pct = 100 * max over k in [k_nstep, k_end) of |f_model(k) - f_trans(k)| / max
#     over the same k of |f_trans(k) - f_trans(k_nstep - 1)|: the frequency response to the N
#     step, the model's largest departure against the transistors' largest change from the cycle
#     before the step.
# Table OUT: a header line "t_ref offset_trans offset_model f_trans f_model", then one line for
# every used cycle k: the transistor file's REF edge k (s), both offsets (s), both frequencies
# (Hz).
#
# It exits non-zero, with a message on stderr and no figures, on any fault: a missing option or
# value, a missing or unreadable file, a missing column, a line that is not numbers, rows out of
# time order; no REF or FB edge; a REF edge with no partner within 100 ps; t_en not before
# t_nstep; no pair in [k_en, k_nstep); no cycle before k_nstep or none from it; a phase that is
# not defined where a used range needs it; and a denominator at the resolution of the numbers (a
# transistor response that does not move): offsets all under 1 fs, or a frequency that moves by
# less than 1 ppm of f_trans(k_nstep - 1).
#
# Procs (namespace compare):
#   compare::clk_phase EDGES T      the transistor oscillator's phase (cycles) at T
#   compare::interp TIMES VALUES T  VALUES linear between TIMES at T (T within them)
#   compare::pair REF_A REF_B T0 T1 the pairs {ia ib} of the two REF edge lists over [T0, T1]
#   compare::compare TRANS MODEL T_EN T_NSTEP VDD TABLE
#                                   the figures' dict (phase_step_err_pct, n_step_err_pct, k_en,
#                                   k_nstep, k_end) from the two files; writes TABLE

source [file join [file dirname [file normalize [info script]]] loop_figures.tcl]

namespace eval compare {
    # REF edges of the two files pair within this time (s).
    variable pair_tol 100e-12
}

proc compare::fail {msg} {
    return -code error -errorcode {COMPARE FAULT} "compare: $msg"
}

# The largest index i with LIST[i] <= T, or -1 (LIST ascending).
proc compare::at_or_before {list t} {
    set lo 0
    set hi [expr {[llength $list] - 1}]
    if {$hi < 0 || [lindex $list 0] > $t} {
        return -1
    }
    while {$lo < $hi} {
        set mid [expr {($lo + $hi + 1) / 2}]
        if {[lindex $list $mid] <= $t} {
            set lo $mid
        } else {
            set hi [expr {$mid - 1}]
        }
    }
    return $lo
}

# The phase (cycles) at T of an oscillator whose rising edges are EDGES: the count of edges at or
# before T plus the fraction of the period from the last of them to the next. Not defined before
# the first edge or at or after the last.
proc compare::clk_phase {edges t} {
    set k [at_or_before $edges $t]
    if {$k < 0} {
        fail [format "no CLK_OUT edge before %.6f ns: the oscillator's phase there is not defined" [expr {$t * 1e9}]]
    }
    if {$k >= [llength $edges] - 1} {
        fail [format "no CLK_OUT edge after %.6f ns: the oscillator's phase there is not defined" [expr {$t * 1e9}]]
    }
    set e0 [lindex $edges $k]
    set e1 [lindex $edges [expr {$k + 1}]]
    return [expr {$k + 1 + ($t - $e0) / ($e1 - $e0)}]
}

# VALUES at T, linear between the rows TIMES around it.
proc compare::interp {times values t} {
    set n [llength $times]
    if {$n < 2 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        fail "time $t s lies outside the rows ([lindex $times 0] s to [lindex $times end] s)"
    }
    set i [at_or_before $times $t]
    if {$i >= $n - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Pairs of REF edges: every edge of A and of B within [T0, T1] must have an edge of the other
# within pair_tol. Returns a list of {ia ib} index pairs in time order.
proc compare::pair {ra rb t0 t1 {na A} {nb B}} {
    variable pair_tol
    set pairs {}
    set ib 0
    set nrb [llength $rb]
    set ia 0
    foreach ta $ra {
        if {$ta >= $t0 && $ta <= $t1} {
            # the edge of B nearest ta
            set j [at_or_before $rb $ta]
            set best -1
            set bestd {}
            foreach c [list $j [expr {$j + 1}]] {
                if {$c >= 0 && $c < $nrb} {
                    set d [expr {abs([lindex $rb $c] - $ta)}]
                    if {$bestd eq {} || $d < $bestd} {
                        set best $c
                        set bestd $d
                    }
                }
            }
            if {$best < 0 || $bestd > $pair_tol} {
                fail [format "the REF edge at %.6f ns of %s has no REF edge of %s within %g ps" \
                          [expr {$ta * 1e9}] $na $nb [expr {$pair_tol * 1e12}]]
            }
            if {[llength $pairs] > 0 && $best == [lindex $pairs end 1]} {
                fail [format "two REF edges of %s, at %.6f ns and before it, pair with one of %s" \
                          $na [expr {$ta * 1e9}] $nb]
            }
            lappend pairs [list $ia $best]
        }
        incr ia
    }
    # every edge of B in the span is in a pair
    set used {}
    foreach p $pairs {
        dict set used [lindex $p 1] 1
    }
    set i 0
    foreach tb $rb {
        if {$tb >= $t0 && $tb <= $t1 && ![dict exists $used $i]} {
            fail [format "the REF edge at %.6f ns of %s has no REF edge of %s within %g ps" \
                      [expr {$tb * 1e9}] $nb $na [expr {$pair_tol * 1e12}]]
        }
        incr i
    }
    return $pairs
}

proc compare::number {value what} {
    if {![string is double -strict $value]} {
        fail "$what \"$value\" is not a number"
    }
    return [expr {double($value)}]
}

proc compare::compare {trans model t_en t_nstep vdd table} {
    set t_en [number $t_en "t_en"]
    set t_nstep [number $t_nstep "t_nstep"]
    set vdd [number $vdd "vdd"]
    if {!($vdd > 0)} {
        fail "vdd $vdd is not positive"
    }
    if {!($t_en < $t_nstep)} {
        fail "t_en ($t_en s) is not before t_nstep ($t_nstep s)"
    }
    set th [expr {$vdd / 2.0}]
    set dt [edges::read_wrdata $trans]
    set dm [edges::read_wrdata $model]
    # every column first, so that a missing one fails before any measure
    foreach c {v(ref) v(fb) v(clk_out)} {
        edges::column $dt $c
    }
    foreach c {v(ref) v(fb) v(phi)} {
        edges::column $dm $c
    }
    set ref_t [edges::rising $dt v(ref) $th]
    set fb_t [edges::rising $dt v(fb) $th]
    set clk [edges::rising $dt v(clk_out) $th]
    set ref_m [edges::rising $dm v(ref) $th]
    set fb_m [edges::rising $dm v(fb) $th]
    set tm [edges::column $dm time]
    set phi [edges::column $dm v(phi)]
    set tt [edges::column $dt time]
    foreach {list what} [list $ref_t "the transistor file's REF" $ref_m "the model file's REF" \
                             $fb_t "the transistor file's FB" $fb_m "the model file's FB"] {
        if {[llength $list] == 0} {
            fail "no rising edge of $what through $th V"
        }
    }
    # the time both files cover, less the pairing tolerance at each end (an edge that close to
    # the end of the shorter run may have its partner just beyond it)
    variable pair_tol
    set span0 [expr {max([lindex $tt 0], [lindex $tm 0]) + $pair_tol}]
    set span1 [expr {min([lindex $tt end], [lindex $tm end]) - $pair_tol}]
    set pairs [pair $ref_t $ref_m $span0 $span1 "the transistor file" "the model file"]
    set off_t [loopfig::offsets $ref_t $fb_t]
    set off_m [loopfig::offsets $ref_m $fb_m]
    set np [llength $pairs]
    # per pair: REF times, offsets
    set rt {}
    set rm {}
    set ot {}
    set om {}
    foreach p $pairs {
        lassign $p it im
        lappend rt [lindex $ref_t $it]
        lappend rm [lindex $ref_m $im]
        lappend ot [lindex $off_t $it]
        lappend om [lindex $off_m $im]
    }
    # k_en, k_nstep
    set k_en -1
    set k_nstep -1
    for {set k 0} {$k < $np} {incr k} {
        if {$k_en < 0 && [lindex $rt $k] >= $t_en} {
            set k_en $k
        }
        if {$k_nstep < 0 && [lindex $rt $k] >= $t_nstep} {
            set k_nstep $k
        }
    }
    if {$k_en < 0 || $k_nstep < 0 || $k_nstep <= $k_en} {
        fail "no paired REF edge from t_en ($t_en s) to before t_nstep ($t_nstep s)"
    }
    if {$k_nstep < 1} {
        fail "no REF cycle before t_nstep ($t_nstep s)"
    }
    # the phases at each pair where both are defined; cycle k is used when both ends are
    set pt {}
    set pm {}
    for {set k 0} {$k < $np} {incr k} {
        set a [lindex $rt $k]
        set b [lindex $rm $k]
        if {$a >= [lindex $clk 0] && $a < [lindex $clk end]} {
            lappend pt [clk_phase $clk $a]
        } else {
            lappend pt {}
        }
        if {$b >= [lindex $tm 0] && $b <= [lindex $tm end]} {
            lappend pm [interp $tm $phi $b]
        } else {
            lappend pm {}
        }
    }
    set ft {}
    set fm {}
    for {set k 0} {$k < $np - 1} {incr k} {
        set k1 [expr {$k + 1}]
        if {[lindex $pt $k] ne {} && [lindex $pt $k1] ne {} && [lindex $pm $k] ne {} && [lindex $pm $k1] ne {}} {
            lappend ft [expr {([lindex $pt $k1] - [lindex $pt $k]) / ([lindex $rt $k1] - [lindex $rt $k])}]
            lappend fm [expr {([lindex $pm $k1] - [lindex $pm $k]) / ([lindex $rm $k1] - [lindex $rm $k])}]
        } else {
            lappend ft {}
            lappend fm {}
        }
    }
    # k_end: the cycles from k_nstep - 1 on are used while defined
    set k_end [expr {$k_nstep - 1}]
    while {$k_end < $np - 1 && [lindex $ft $k_end] ne {}} {
        incr k_end
    }
    if {[lindex $ft [expr {$k_nstep - 1}]] eq {}} {
        fail [format "the oscillator's phase is not defined over the REF cycle before the N step (REF edge at %.6f ns)" \
                  [expr {[lindex $rt [expr {$k_nstep - 1}]] * 1e9}]]
    }
    if {$k_end <= $k_nstep} {
        fail "no REF cycle from the N step on with both oscillator phases defined"
    }
    # phase step
    set num 0.0
    set den 0.0
    for {set k $k_en} {$k < $k_nstep} {incr k} {
        set num [expr {max($num, abs([lindex $om $k] - [lindex $ot $k]))}]
        set den [expr {max($den, abs([lindex $ot $k]))}]
    }
    if {!($den > 1e-15)} {
        fail "the transistor run's offsets are all under 1 fs from t_en to t_nstep: nothing to compare"
    }
    set phase_err [expr {100.0 * $num / $den}]
    # N step
    set f0 [lindex $ft [expr {$k_nstep - 1}]]
    set num 0.0
    set den 0.0
    for {set k $k_nstep} {$k < $k_end} {incr k} {
        set num [expr {max($num, abs([lindex $fm $k] - [lindex $ft $k]))}]
        set den [expr {max($den, abs([lindex $ft $k] - $f0))}]
    }
    if {!($den > 1e-6 * abs($f0))} {
        fail "the transistor run's frequency does not move after the N step (by 1 ppm or more): nothing to compare"
    }
    set nstep_err [expr {100.0 * $num / $den}]
    # the table
    set f [open $table w]
    puts $f "t_ref offset_trans offset_model f_trans f_model"
    for {set k 0} {$k < $np - 1} {incr k} {
        if {[lindex $ft $k] ne {}} {
            puts $f [format "%.9e %.9e %.9e %.9e %.9e" [lindex $rt $k] [lindex $ot $k] [lindex $om $k] \
                         [lindex $ft $k] [lindex $fm $k]]
        }
    }
    close $f
    return [dict create phase_step_err_pct $phase_err n_step_err_pct $nstep_err \
                k_en $k_en k_nstep $k_nstep k_end $k_end]
}

proc compare::options {argv} {
    set names {--trans trans --model model --t-en t_en --t-nstep t_nstep --vdd vdd --table table}
    if {[llength $argv] % 2 != 0} {
        fail "options come in pairs: --trans F --model F --t-en S --t-nstep S --vdd V --table OUT (got: $argv)"
    }
    set opts {}
    foreach {key value} $argv {
        if {![dict exists $names $key]} {
            fail "unknown option \"$key\" (the options are [join [dict keys $names] {, }])"
        }
        set name [dict get $names $key]
        if {[dict exists $opts $name]} {
            fail "option $key given twice"
        }
        dict set opts $name $value
    }
    foreach {key name} $names {
        if {![dict exists $opts $name]} {
            fail "option $key is missing"
        }
    }
    return $opts
}

proc compare::main {argv} {
    try {
        set o [options $argv]
        set r [compare [dict get $o trans] [dict get $o model] [dict get $o t_en] \
                   [dict get $o t_nstep] [dict get $o vdd] [dict get $o table]]
    } trap {COMPARE FAULT} {msg} {
        puts stderr $msg
        return 1
    } trap {EDGES FAULT} {msg} {
        puts stderr "compare: $msg"
        return 1
    } trap {LOOPFIG FAULT} {msg} {
        puts stderr "compare: $msg"
        return 1
    }
    puts [format "phase_step_err_pct = %.3f" [dict get $r phase_step_err_pct]]
    puts [format "n_step_err_pct = %.3f" [dict get $r n_step_err_pct]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [compare::main $::argv]
}
