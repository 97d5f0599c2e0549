# ebb-anchor: the supply bench's period figures, from CLK_OUT's edges in a transistor run.
#
#   source scripts/supply_figures.tcl
#   supplyfig::figures CLK T_UP T_DOWN PRE POST   -> dict of figures (CLK: edge times, s)
#   supplyfig::from_file PATH COLUMN TH T_UP T_DOWN PRE POST
#                                                 -> the same from a wrdata file (scripts/edges.tcl)
#   supplyfig::settled FIG T_UP T_DOWN POST MARGIN -> an error unless each window's worst period
#                                                 ends MARGIN or more before the window's end
# POST is the step windows' length, one number for both, or two, {POST_UP POST_DOWN}, one for
# each.
#
# Definitions (the datasheet quotes these):
#   - An edge is a rising crossing of CLK_OUT through the threshold TH (VDD / 2 of the corner's
#     nominal VDD: the next stage, on a supply of its own, switches there), its time by linear
#     interpolation between the two simulated points around it (edges::rising). A period is the
#     time from one edge to the next; it belongs to a window when its ending edge lies in it.
#   - The supply steps at T_UP (VDD to 1.05 VDD) and at T_DOWN (back to VDD), each with its 1 ns
#     rise starting there.
#   - The locked window is [T_UP - PRE, T_UP]: the periods with both edges in it. Its mean is
#     period_locked_ps; period_locked_pkpk_ps is its largest period less its smallest (the
#     deterministic kick of the pumps at the reference rate, in a noiseless run).
#   - The step windows are (T_UP, T_UP + POST_UP] and (T_DOWN, T_DOWN + POST_DOWN] (both POST
#     when POST is one number): the periods that end in them, so that the period in which the
#     supply starts to move is counted. In each, the deviation of a period is its length less
#     period_locked_ps; the window's worst is the deviation of largest magnitude (the first of
#     equal ones): period_dev_up_ps and period_dev_down_ps, signed (positive: a longer period),
#     with the time of its ending edge.
#   - period_dev_ps: the larger magnitude of the two windows' worst (the up window's on a tie);
#     period_dev_sign: +1 when that period is longer than the locked mean, -1 when shorter;
#     worst_step: up or down, the window that holds it.
#
# Errors (SUPPLYFIG FAULT, or EDGES FAULT from the file's reader), with no figures: times that
# are not numbers; PRE or a window's length not positive; POST not one number or two; T_UP - PRE
# before 0; T_UP + POST_UP after T_DOWN (the windows overlap); edges out of time order; a window
# that holds no period; and a clock that stops inside a window (its last edge at or before the
# window's end more than two locked mean periods before that end). A missing file, a missing CLK
# column or a garbled row fails in the reader.

source [file join [file dirname [file normalize [info script]]] edges.tcl]

namespace eval supplyfig {}

proc supplyfig::fail {msg} {
    return -code error -errorcode {SUPPLYFIG FAULT} "supply_figures: $msg"
}

# The periods of edge list CLK whose ending edge lies in the window: (A, B] when OPEN is 1,
# [A, B] with the starting edge at or after A too when OPEN is 0. A list of {t_end period}.
proc supplyfig::periods_in {clk a b open} {
    set out {}
    set prev {}
    foreach t $clk {
        if {$prev ne {}} {
            if {$open} {
                set in [expr {$t > $a && $t <= $b}]
            } else {
                set in [expr {$prev >= $a && $t <= $b}]
            }
            if {$in} { lappend out [list $t [expr {$t - $prev}]] }
        }
        set prev $t
    }
    return $out
}

# The signed deviation of largest magnitude of the periods PS ({t_end period} pairs) from MEAN:
# {deviation t_end}.
proc supplyfig::worst {ps mean} {
    set best {}
    foreach p $ps {
        lassign $p t per
        set d [expr {$per - $mean}]
        if {$best eq {} || abs($d) > abs([lindex $best 0])} {
            set best [list $d $t]
        }
    }
    return $best
}

# The clock must run to the window's end: its last edge at or before B lies within two periods
# of the locked mean of B.
proc supplyfig::running {clk b mean what} {
    set last {}
    foreach t $clk {
        if {$t <= $b} { set last $t }
    }
    if {$last eq {} || $b - $last > 2.0 * $mean} {
        fail [format "CLK_OUT stops in the %s window: its last edge before %.6g ns is at %s" \
                  $what [expr {$b * 1e9}] [expr {$last eq {} ? "none" : [format %.6g [expr {$last * 1e9}]]}]]
    }
}

# POST as {POST_UP POST_DOWN}: one number for both windows, or one for each; each a number.
proc supplyfig::post_pair {post} {
    if {[catch {llength $post} n] || $n < 1 || $n > 2} {
        fail "POST \"$post\" is not one window length or two"
    }
    foreach x $post {
        if {![string is double -strict $x]} { fail "POST \"$x\" is not a number" }
    }
    return [expr {$n == 1 ? [list $post $post] : $post}]
}

proc supplyfig::figures {clk t_up t_down pre post} {
    foreach {name x} [list T_UP $t_up T_DOWN $t_down PRE $pre] {
        if {![string is double -strict $x]} { fail "$name \"$x\" is not a number" }
    }
    lassign [post_pair $post] post_up post_down
    if {!($pre > 0) || !($post_up > 0) || !($post_down > 0)} {
        fail "the windows' lengths PRE ($pre) and POST ($post) must be positive"
    }
    if {$t_up - $pre < 0} { fail "the locked window starts before 0 (T_UP $t_up, PRE $pre)" }
    if {$t_up + $post_up > $t_down} { fail "the up window (T_UP + POST = [expr {$t_up + $post_up}]) runs past T_DOWN ($t_down)" }
    set prev {}
    foreach t $clk {
        if {![string is double -strict $t]} { fail "edge time \"$t\" is not a number" }
        if {$prev ne {} && $t < $prev} { fail "CLK_OUT's edges are out of time order ($t after $prev)" }
        set prev $t
    }
    # the locked mean
    set locked [periods_in $clk [expr {$t_up - $pre}] $t_up 0]
    if {[llength $locked] == 0} {
        fail [format "no CLK_OUT period in the locked window %.6g to %.6g ns" [expr {($t_up - $pre) * 1e9}] [expr {$t_up * 1e9}]]
    }
    set sum 0.0
    set lo {}
    set hi {}
    foreach p $locked {
        set per [lindex $p 1]
        set sum [expr {$sum + $per}]
        if {$lo eq {} || $per < $lo} { set lo $per }
        if {$hi eq {} || $per > $hi} { set hi $per }
    }
    set mean [expr {$sum / [llength $locked]}]
    running $clk $t_up $mean locked
    set fig [dict create period_locked_ps [expr {$mean * 1e12}] \
        period_locked_pkpk_ps [expr {($hi - $lo) * 1e12}] locked_periods [llength $locked]]
    foreach {dir t0 len} [list up $t_up $post_up down $t_down $post_down] {
        set t1 [expr {$t0 + $len}]
        set ps [periods_in $clk $t0 $t1 1]
        if {[llength $ps] == 0} {
            fail [format "no CLK_OUT period ends in the %s window %.6g to %.6g ns" $dir [expr {$t0 * 1e9}] [expr {$t1 * 1e9}]]
        }
        running $clk $t1 $mean $dir
        lassign [worst $ps $mean] d t
        dict set fig period_dev_${dir}_ps [expr {$d * 1e12}]
        dict set fig t_worst_${dir}_ns [expr {$t * 1e9}]
        dict set fig ${dir}_periods [llength $ps]
    }
    set du [dict get $fig period_dev_up_ps]
    set dd [dict get $fig period_dev_down_ps]
    set w [expr {abs($dd) > abs($du) ? "down" : "up"}]
    set d [dict get $fig period_dev_${w}_ps]
    dict set fig period_dev_ps [expr {abs($d)}]
    dict set fig period_dev_sign [expr {$d > 0 ? 1 : ($d < 0 ? -1 : 0)}]
    dict set fig worst_step $w
    return $fig
}

# The windows are long enough only while each one's worst period ends MARGIN (s) or more before
# its end: an error otherwise (the worst may then lie beyond the window). FIG is figures' dict.
proc supplyfig::settled {fig t_up t_down post margin} {
    foreach {name x} [list T_UP $t_up T_DOWN $t_down MARGIN $margin] {
        if {![string is double -strict $x]} { fail "$name \"$x\" is not a number" }
    }
    lassign [post_pair $post] post_up post_down
    foreach len [list $post_up $post_down] {
        if {!($margin >= 0) || !($margin < $len)} { fail "MARGIN ($margin) must lie from 0 to under POST ($len)" }
    }
    foreach {dir t0 len} [list up $t_up $post_up down $t_down $post_down] {
        if {![dict exists $fig t_worst_${dir}_ns]} { fail "the figures hold no t_worst_${dir}_ns" }
        set after [expr {[dict get $fig t_worst_${dir}_ns] * 1e-9 - $t0}]
        if {$after > $len - $margin} {
            fail [format "the %s window's worst period ends %.3f ns after its step, within %.6g ns of the window's end (%.6g ns): the window is too short to hold the worst" \
                      $dir [expr {$after * 1e9}] [expr {$margin * 1e9}] [expr {$len * 1e9}]]
        }
    }
}

proc supplyfig::from_file {path column th t_up t_down pre post} {
    set data [edges::read_wrdata $path]
    return [figures [edges::rising $data $column $th] $t_up $t_down $pre $post]
}
