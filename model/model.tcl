# ebb-anchor: the behavioural loop (the model proper), written and run in ngspice.
#
# The loop of "Adaptive Bandwidth DLLs and PLLs using Regulated Supply CMOS Buffers", section PLL
# Design (Figure 6-(b), Figure 7, equations 7 to 10), with each block reduced to the equations
# that the block benches measure:
#   model/ebb_osc.va    the regulated ring and the divider: F_b(VC), phi = idt(f), phi_fb = idt(f/N)
#   model/ebb_filt.va   the pumps (I_I, I_P from the DAC's measured law, the zero-skew charges
#                       q0_i(VINT), q0_p(VINT)), C_INT, the regulator's follower VC_b(VINT) with its
#                       output impedance R_OP(VC), and C_DEC
#   XSPICE              the tristate PFD (two d_dff, the AND of UP and DN through a d_buffer as the
#                       reset delay), every gate and bridge with its delay stated
#   d_cosim             the Verilated controller (model/ebb_ctrl_cosim.v around rtl/*.sv), logic 1
# The model is not the IP: its sources, integrators and gates are ideal, and say so.
#
# Procs (namespace model):
#   model::load_params FILE      -> the dict of a params.tcl (plain `set NAME VALUE` lines, read in a
#                                   safe interpreter)
#   model::build DIR ?-wrapper FILE? ?-rtl FILES?
#                                -> compiles model/ebb_osc.va and model/ebb_filt.va with openvaf into
#                                   DIR/ebb_osc.osdi and DIR/ebb_filt.osdi and, when the wrapper
#                                   (default model/ebb_ctrl_cosim.v) and rtl/*.sv exist, Verilates
#                                   them into DIR/ebb_ctrl_cosim.so (ngspice vlnggen, run in DIR,
#                                   +1800-2017ext+v, the C++ at -O0). Returns the list of files
#                                   built; raises on any failure.
#   model::run DIR NAME PARAMS OPTS
#                                -> DIR/NAME.txt. Writes DIR/NAME.sp, runs `ngspice -b` in DIR (log
#                                   DIR/NAME.log) and raises on any error line, an aborted run or an
#                                   output that does not reach tstop.
#   model::deck PARAMS OPTS      -> the deck's text (what model::run writes)
#   model::filt_card PARAMS FITS T_OV -> the filter's .model card (model/ebb_filt.va) of the deck
#   model::fits PARAMS OPTS      -> the fitted curves (dict; see model::fits)
#   model::freq PARAMS BAND VINT ?OPTS?  -> the model's steady oscillator frequency (Hz) at VINT in
#                                   band BAND: F_b(VC_b(VINT))
#   model::vint_for PARAMS BAND F ?OPTS? -> the VINT (V) at which model::freq gives F (bisection)
#   model::rising_events PATH    -> the rising times of each node in an event file (OPTS events 1)
#   model::point PARAMS BAND VINT ICPI ICPP
#                                -> the linear operating point from the fitted laws (kv_hz_v, g_f,
#                                   i_i, i_p, r_op, c_dec, c_int, vc, f, q0_i, q0_p), for
#                                   model/response.tcl
#   model::rop_law PARAMS, model::rop_at LAW VC
#                                -> R_OP(VC): the quadratic through the R_OP points (dict), its
#                                   value (ohm) at VC
#   model::q0_law PARAMS, model::q0_at LAW VINT
#                                -> q0_i(VINT), q0_p(VINT): the table (dict), {q0_i q0_p} (C) at VINT
#   model::lsq XS YS XC DEG WHAT -> least-squares polynomial coefficients in x - XC
#   model::pwl XS YS X           -> linear interpolation, the end values beyond the points
#   model::log_errors LOG        -> the failure lines of an ngspice log
#   model::spice_number TEXT     -> a SPICE number (suffixes t g meg k m u n p f) as a number
#   model::fit3 FIT X, model::fit3z FIT X
#                                -> a fitted curve's value at X (the Verilog-A functions fit3 and
#                                   fit3z of model/ebb_osc.va and model/ebb_filt.va)
#
# PARAMS (the keys of the characterisation's params.tcl that the model reads): vdd, osc_b<b>_vint,
# osc_b<b>_vc, osc_b<b>_f (b = 0..7), rop_vc, rop_ohm (the R_OP points), c_dec, c_int, dac_vint,
# pump_i_up_w<w>, pump_i_dn_w<w>, pump_p_up_w<w>, pump_p_dn_w<w>, pfd_t_rst, q0_vint, q0_i_list,
# q0_p_list (the zero-skew charges against VINT), vint_rst, r_rst. (model::fits, model::freq and
# model::vint_for read only vdd, osc_*, dac_vint and pump_*.)
#
# OPTS (dict):
#   logic 0|1, tstop, tmax (largest time step; optional, default 200 ps: the 2.2 us preset run's
#   REF-to-FB offsets agree with a 20 ps run within 0.4 ps up to 500 ps, not at 1 ns), fref (Hz),
#   tref (REF's first rising edge: the time of its VDD/2 crossing, at least 25 ps; REF's ramps are
#   50 ps), fref2 and t_fref2 (optional: REF's frequency becomes fref2 at t_fref2,
#   phase-continuous)
#   logic 0: band, n, n2 and t_n2 (optional: N steps to n2 at t_n2 by 100 ps ramps of the bits),
#            t_en (the PFD is enabled at t_en), icpi, icpp, vint0 (VINT at t = 0; VC starts at
#            VC_b(vint0)), t_fb0 (a FB rising edge falls at t_fb0, and every FB period at the
#            initial frequency before and after it: the first one when t_fb0 is within one period)
#   logic 1: case (0..15); VINT = VC = 0, phi = 0, the divided phase a quarter of a cycle before
#            its rising edge (FB low), rst_n rises at 20 ns
#   optional for both: h_edge (the step bound at a FB rising edge, default 0.2 ps), h_ramp (the
#            step bound while UP or DN ramps, default 1 ps, a tenth of the pump bridges' ramps;
#            those bridges post a breakpoint at the start and at the end of every ramp, so that
#            the ramp is one linear step and a bound at or above tmax leaves the charge as it is:
#            the 3 us preset run's REF-to-FB offsets move by 0.25 ps at most without it),
#            events (1: the deck also writes DIR/NAME.events.txt, ngspice's eprint of the PFD's
#            digital nodes d_ref d_fb d_up d_dn: each change with its time),
#            pump_words (used | all: the words whose measured currents make the pumps' per-unit
#            fits; default used for logic 0, all for logic 1),
#            columns (the output columns to write and save, a list of names from those below;
#            default every one; they are written in the order below, time first)
#   optional for logic 1: stop_after {NODE DT} (NODE one of the controller's outputs below, DT in
#            s, at least 0): the run ends at the first time point DT after NODE first rises
#            through 0.5 V, or at tstop when that comes first (ngspice's stop and resume); NODE's
#            column is saved whether or not it is written
# Output columns (wrdata, wr_singlescale, wr_vecnames): time v(ref) v(fb) v(vint) v(vc) v(fosc)
# v(phi), and with logic 1: v(band2) v(band1) v(band0) v(n3)..v(n0) v(icpi3)..v(icpi0)
# v(icpp3)..v(icpp0) v(vint_rst) v(pfd_en) v(locked) v(lol) v(cal_fail) v(rd7)..v(rd0) v(done).
# The deck prints "model_end = T": the time at which the run was to end (tstop, or the stop_after
# time before it); model::run checks that the output reaches it.

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # delays of the XSPICE elements (s)
    variable t_adc 1e-12        ;# every adc_bridge
    variable t_gate 10e-12      ;# every gate and d_cosim; the flip-flops' clk_delay, reset_delay,
                                ;# rise_delay and fall_delay (ngspice adds the output's rise or fall
                                ;# delay: clock-to-Q and reset-to-Q are 20 ps)
    variable t_ref_edge 50e-12  ;# REF's rise and fall times
    variable t_pump 10e-12      ;# UP and DN dac_bridges' rise and fall
    variable t_ctrl 100e-12     ;# the controller's dac_bridges' rise and fall
    variable t_fbedge 50e-12    ;# v(fb)'s ramp (the output column only)
}

proc model::fail {msg} {
    return -code error -errorcode {MODEL FAULT} "model: $msg"
}

# ---------------------------------------------------------------------------------------------
# Parameters

proc model::load_params {file} {
    if {![file readable $file]} {
        fail "cannot read the parameter file $file"
    }
    set interp [interp create -safe]
    try {
        if {[catch {$interp invokehidden source $file} msg]} {
            fail "the parameter file $file does not read as plain Tcl: $msg"
        }
        set p {}
        foreach name [$interp eval {info vars}] {
            if {[$interp eval [list array exists $name]]} {
                continue
            }
            dict set p $name [$interp eval [list set $name]]
        }
    } finally {
        interp delete $interp
    }
    return $p
}

proc model::isnum {v} {
    expr {[string is double -strict $v] && $v == $v && abs($v) < 1e300}
}

proc model::num {dict key what} {
    if {![dict exists $dict $key]} {
        fail "$what lacks $key"
    }
    set v [dict get $dict $key]
    if {![isnum $v]} {
        fail "$what: $key = \"$v\" is not a number"
    }
    return [expr {double($v)}]
}

proc model::numlist {dict key what {minlen 1}} {
    if {![dict exists $dict $key]} {
        fail "$what lacks $key"
    }
    set l [dict get $dict $key]
    if {[catch {llength $l}] || [llength $l] < $minlen} {
        fail "$what: $key holds fewer than $minlen values"
    }
    set out {}
    foreach v $l {
        if {![isnum $v]} {
            fail "$what: $key holds \"$v\", not a number"
        }
        lappend out [expr {double($v)}]
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# Fits

# The least-squares polynomial of degree DEG in u = x - XC through the points XS, YS (any order,
# at least DEG + 1 points): its coefficients {c0 .. cDEG} (normal equations, Gaussian elimination
# with partial pivoting). Raises when the fit is singular (fewer than DEG + 1 distinct x).
proc model::lsq {xs ys xc deg what} {
    set m [expr {$deg + 1}]
    for {set r 0} {$r < $m} {incr r} {
        for {set c 0} {$c < $m} {incr c} { set A($r,$c) 0.0 }
        set B($r) 0.0
    }
    foreach x $xs y $ys {
        set u [expr {$x - $xc}]
        for {set r 0} {$r < $m} {incr r} {
            set ur [expr {pow($u, $r)}]
            for {set c 0} {$c < $m} {incr c} {
                set A($r,$c) [expr {$A($r,$c) + $ur * pow($u, $c)}]
            }
            set B($r) [expr {$B($r) + $ur * $y}]
        }
    }
    # the scale of the matrix, for the singularity test
    set amax 0.0
    for {set r 0} {$r < $m} {incr r} {
        for {set c 0} {$c < $m} {incr c} { set amax [expr {max($amax, abs($A($r,$c)))}] }
    }
    for {set k 0} {$k < $m} {incr k} {
        set piv $k
        for {set r [expr {$k + 1}]} {$r < $m} {incr r} {
            if {abs($A($r,$k)) > abs($A($piv,$k))} { set piv $r }
        }
        if {abs($A($piv,$k)) <= 1e-12 * $amax} {
            fail "$what: the fit is singular"
        }
        if {$piv != $k} {
            for {set c 0} {$c < $m} {incr c} {
                set t $A($k,$c); set A($k,$c) $A($piv,$c); set A($piv,$c) $t
            }
            set t $B($k); set B($k) $B($piv); set B($piv) $t
        }
        for {set r [expr {$k + 1}]} {$r < $m} {incr r} {
            set f [expr {$A($r,$k) / $A($k,$k)}]
            for {set c $k} {$c < $m} {incr c} {
                set A($r,$c) [expr {$A($r,$c) - $f * $A($k,$c)}]
            }
            set B($r) [expr {$B($r) - $f * $B($k)}]
        }
    }
    for {set k [expr {$m - 1}]} {$k >= 0} {incr k -1} {
        set s $B($k)
        for {set c [expr {$k + 1}]} {$c < $m} {incr c} {
            set s [expr {$s - $A($k,$c) * $C($c)}]
        }
        set C($k) [expr {$s / $A($k,$k)}]
    }
    set coef {}
    for {set k 0} {$k < $m} {incr k} { lappend coef $C($k) }
    return $coef
}

# Least-squares polynomial of degree min(3, points - 1) in u = x - xc (xc the mean of xs), on the
# points' range; the result is the dict {xc xlo xhi c {c0 c1 c2 c3} maxres} (maxres: the largest
# absolute residual at the points). xs must be strictly ascending.
proc model::polyfit {xs ys what} {
    set n [llength $xs]
    if {$n != [llength $ys]} {
        fail "$what: [llength $xs] x values but [llength $ys] y values"
    }
    if {$n < 2} {
        fail "$what: fewer than 2 points"
    }
    for {set i 1} {$i < $n} {incr i} {
        if {!([lindex $xs $i] > [lindex $xs [expr {$i - 1}]])} {
            fail "$what: the x values are not strictly ascending ([lindex $xs [expr {$i - 1}]], [lindex $xs $i])"
        }
    }
    set deg [expr {min(3, $n - 1)}]
    set xc 0.0
    foreach x $xs { set xc [expr {$xc + $x}] }
    set xc [expr {$xc / $n}]
    set coef [lsq $xs $ys $xc $deg $what]
    while {[llength $coef] < 4} { lappend coef 0.0 }
    set fit [dict create xc $xc xlo [lindex $xs 0] xhi [lindex $xs end] c $coef]
    set maxres 0.0
    foreach x $xs y $ys {
        set maxres [expr {max($maxres, abs([fit3raw $fit $x] - $y))}]
    }
    dict set fit maxres $maxres
    return $fit
}

# The fitted cubic on [xlo, xhi], straight lines with the end slopes beyond (not clamped).
proc model::fit3raw {fit x} {
    lassign [dict get $fit c] c0 c1 c2 c3
    set xe [expr {min(max($x, [dict get $fit xlo]), [dict get $fit xhi])}]
    set u [expr {$xe - [dict get $fit xc]}]
    set y [expr {$c0 + $u*($c1 + $u*($c2 + $u*$c3))}]
    expr {$y + ($x - $xe)*($c1 + $u*(2.0*$c2 + 3.0*$c3*$u))}
}

# The Verilog-A function fit3: the same, clamped at 0.
proc model::fit3 {fit x} {
    expr {max([fit3raw $fit $x], 0.0)}
}

# The Verilog-A function fit3z (VC_b): fit3 above xlo; below it the power law ylo (x/xlo)^p through
# 0 at x = 0 that meets the cubic's value and slope at xlo.
proc model::fit3z {fit x} {
    lassign [dict get $fit c] c0 c1 c2 c3
    set xlo [dict get $fit xlo]
    set u [expr {$xlo - [dict get $fit xc]}]
    set ylo [expr {$c0 + $u*($c1 + $u*($c2 + $u*$c3))}]
    set slo [expr {$c1 + $u*(2.0*$c2 + 3.0*$c3*$u)}]
    if {$x < $xlo && $ylo > 0 && $slo > 0 && $xlo > 0} {
        return [expr {$ylo*pow(max($x, 0.0)/$xlo, $slo*$xlo/$ylo)}]
    }
    fit3 $fit $x
}

# The words whose currents make a pump's per-unit fit.
proc model::pump_words {opts which} {
    set mode [expr {[dict exists $opts pump_words] ? [dict get $opts pump_words] :
                    ([dict exists $opts logic] && [dict get $opts logic] == 0 ? "used" : "all")}]
    switch -- $mode {
        used {
            set w [num $opts $which OPTS]
            if {$w >= 1 && $w <= 15 && $w == round($w)} {
                return [list [expr {int($w)}]]
            }
            # a pump that is off: its fit comes from every word
            return {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
        }
        all { return {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} }
        default { fail "OPTS: pump_words = \"$mode\" is neither used nor all" }
    }
}

# The fitted curves of PARAMS:
#   osc<b>  F_b(VC) in GHz against VC (V)            vcb<b>  VC_b(VINT) (V) against VINT (V)
#   pi      i_ui(VINT), A per word unit              pp      i_up(VINT), A per word unit
#   words_i, words_p  the words that the pump fits used
# (R_OP(VC) and q0(VINT) are model::rop_law and model::q0_law: the oscillator's and the pumps'
# curves need no more than these keys.)
proc model::fits {params {opts {}}} {
    set fits {}
    for {set b 0} {$b < 8} {incr b} {
        set vi [numlist $params osc_b${b}_vint PARAMS 2]
        set vc [numlist $params osc_b${b}_vc PARAMS 2]
        set f [numlist $params osc_b${b}_f PARAMS 2]
        if {[llength $vi] != [llength $vc] || [llength $vi] != [llength $f]} {
            fail "PARAMS: osc_b${b}_vint, osc_b${b}_vc and osc_b${b}_f differ in length"
        }
        set fg {}
        foreach x $f { lappend fg [expr {$x * 1e-9}] }
        dict set fits osc$b [polyfit $vc $fg "F_$b (osc_b${b}_f against osc_b${b}_vc)"]
        dict set fits vcb$b [polyfit $vi $vc "VC_$b (osc_b${b}_vc against osc_b${b}_vint)"]
    }
    set dv [numlist $params dac_vint PARAMS 2]
    foreach {key pump which} {pi i icpi pp p icpp} {
        set words [pump_words $opts $which]
        set unit {}
        foreach v $dv { lappend unit 0.0 }
        foreach w $words {
            set up [numlist $params pump_${pump}_up_w$w PARAMS]
            set dn [numlist $params pump_${pump}_dn_w$w PARAMS]
            if {[llength $up] != [llength $dv] || [llength $dn] != [llength $dv]} {
                fail "PARAMS: pump_${pump}_up_w$w or pump_${pump}_dn_w$w differs in length from dac_vint"
            }
            set new {}
            foreach s $unit a $up d $dn {
                lappend new [expr {$s + 0.5*(abs($a) + abs($d))/$w/[llength $words]}]
            }
            set unit $new
        }
        dict set fits $key [polyfit $dv $unit "the $pump pump's per-unit current"]
        dict set fits words_$pump $words
    }
    return $fits
}

# R_OP(VC), the regulator's output impedance against VC (equation 9: 1/g_mOP; the regulator's
# output device and the ring carry the ring's current, which VC sets whatever the band): the
# least-squares quadratic in u = VC - xc (xc the mean VC) through the R_OP points rop_vc, rop_ohm
# (VC ascending, ties allowed; at least 3 points at 3 or more VC values), held at its end values
# beyond the points' VC range. Returns the dict {xc xlo xhi c {c0 c1 c2} maxres rms lin_maxres
# lin_rms} (residuals at the points, ohm: the quadratic's and a least-squares straight line's).
# Raises when R_OP is not positive at a point or the quadratic is not positive over the range.
proc model::rop_law {params} {
    set vc [numlist $params rop_vc PARAMS 3]
    set r [numlist $params rop_ohm PARAMS 3]
    if {[llength $vc] != [llength $r]} {
        fail "PARAMS: rop_vc and rop_ohm differ in length"
    }
    for {set i 1} {$i < [llength $vc]} {incr i} {
        if {[lindex $vc $i] < [lindex $vc [expr {$i - 1}]]} {
            fail "PARAMS: rop_vc does not ascend ([lindex $vc [expr {$i - 1}]], [lindex $vc $i])"
        }
    }
    foreach y $r {
        if {!($y > 0)} { fail "PARAMS: rop_ohm holds $y, not a positive resistance" }
    }
    set n [llength $vc]
    set xc 0.0
    foreach x $vc { set xc [expr {$xc + $x}] }
    set xc [expr {$xc / $n}]
    set law [dict create xc $xc xlo [lindex $vc 0] xhi [lindex $vc end] \
        c [lsq $vc $r $xc 2 "R_OP against VC (rop_ohm against rop_vc)"]]
    set lin [lsq $vc $r $xc 1 "R_OP against VC, straight line"]
    set mq 0.0; set sq 0.0; set ml 0.0; set sl 0.0
    foreach x $vc y $r {
        set eq [expr {[rop_at $law $x] - $y}]
        set el [expr {[lindex $lin 0] + [lindex $lin 1]*($x - $xc) - $y}]
        set mq [expr {max($mq, abs($eq))}]; set sq [expr {$sq + $eq*$eq}]
        set ml [expr {max($ml, abs($el))}]; set sl [expr {$sl + $el*$el}]
    }
    dict set law maxres $mq
    dict set law rms [expr {sqrt($sq/$n)}]
    dict set law lin_maxres $ml
    dict set law lin_rms [expr {sqrt($sl/$n)}]
    # the least value over the range: at an end or at the vertex
    lassign [dict get $law c] c0 c1 c2
    set cand [list [rop_at $law [dict get $law xlo]] [rop_at $law [dict get $law xhi]]]
    if {$c2 != 0.0} {
        set xv [expr {$xc - $c1/(2.0*$c2)}]
        lappend cand [rop_at $law $xv]
    }
    if {!([::tcl::mathfunc::min {*}$cand] > 0)} {
        fail "PARAMS: the R_OP law is not positive over VC [dict get $law xlo] .. [dict get $law xhi] V"
    }
    return $law
}

# R_OP (ohm) at VC from LAW (model::rop_law): the quadratic at VC held to [xlo, xhi].
proc model::rop_at {law vc} {
    lassign [dict get $law c] c0 c1 c2
    set u [expr {min(max($vc, [dict get $law xlo]), [dict get $law xhi]) - [dict get $law xc]}]
    expr {$c0 + $u*($c1 + $u*$c2)}
}

# q0_i(VINT) and q0_p(VINT), the net charges per REF cycle at zero skew into VINT and into VC
# against VINT: the table q0_vint (strictly ascending, 1 to 8 points), q0_i_list, q0_p_list.
# Returns the dict {x {..} qi {..} qp {..}}.
proc model::q0_law {params} {
    set x [numlist $params q0_vint PARAMS 1]
    set qi [numlist $params q0_i_list PARAMS 1]
    set qp [numlist $params q0_p_list PARAMS 1]
    if {[llength $qi] != [llength $x] || [llength $qp] != [llength $x]} {
        fail "PARAMS: q0_vint, q0_i_list and q0_p_list differ in length"
    }
    if {[llength $x] > 8} {
        fail "PARAMS: q0_vint holds [llength $x] points (the filter's table takes 8)"
    }
    for {set i 1} {$i < [llength $x]} {incr i} {
        if {!([lindex $x $i] > [lindex $x [expr {$i - 1}]])} {
            fail "PARAMS: q0_vint is not strictly ascending ([lindex $x [expr {$i - 1}]], [lindex $x $i])"
        }
    }
    dict create x $x qi $qi qp $qp
}

# Linear interpolation of YS(XS) at X (XS strictly ascending), held at the end values beyond
# the points: the Verilog-A interpolation of model/ebb_filt.va.
proc model::pwl {xs ys x} {
    if {$x <= [lindex $xs 0]} { return [expr {double([lindex $ys 0])}] }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($x - $x0)*($y1 - $y0)/double($x1 - $x0)}]
        }
    }
    expr {double([lindex $ys end])}
}

# q0_i and q0_p (C) at VINT from LAW (model::q0_law): {q0_i q0_p}.
proc model::q0_at {law vint} {
    list [pwl [dict get $law x] [dict get $law qi] $vint] [pwl [dict get $law x] [dict get $law qp] $vint]
}

# The filter's table parameters of LAW: eight points q0_x<k>, q0_i<k>, q0_p<k>; a table of fewer
# points padded with points 1 V apart beyond its last, each repeating the last charges.
proc model::q0_pars {law} {
    set x [dict get $law x]
    set qi [dict get $law qi]
    set qp [dict get $law qp]
    while {[llength $x] < 8} {
        lappend x [expr {[lindex $x end] + 1.0}]
        lappend qi [lindex $qi end]
        lappend qp [lindex $qp end]
    }
    set s ""
    foreach k {0 1 2 3 4 5 6 7} {
        append s " q0_x$k=[g [lindex $x $k]]"
    }
    foreach k {0 1 2 3 4 5 6 7} {
        append s " q0_i$k=[g [lindex $qi $k]]"
    }
    foreach k {0 1 2 3 4 5 6 7} {
        append s " q0_p$k=[g [lindex $qp $k]]"
    }
    return $s
}

# The model's steady frequency (Hz) in band BAND at VINT: F_b(VC_b(VINT)).
proc model::freq {params band vint {opts {}} {fits {}}} {
    if {$fits eq ""} { set fits [fits $params $opts] }
    set vc [fit3z [dict get $fits vcb$band] $vint]
    expr {1e9 * [fit3 [dict get $fits osc$band] $vc]}
}

# The VINT (V) at which model::freq gives F in band BAND, by bisection between 0 and 2 VDD.
proc model::vint_for {params band f {opts {}}} {
    set fits [fits $params $opts]
    set lo 0.0
    set hi [expr {2.0 * [num $params vdd PARAMS]}]
    if {[freq $params $band $hi $opts $fits] < $f || [freq $params $band $lo $opts $fits] > $f} {
        fail "no VINT between $lo and $hi V gives [expr {$f*1e-6}] MHz in band $band"
    }
    for {set i 0} {$i < 100} {incr i} {
        set mid [expr {0.5*($lo + $hi)}]
        if {[freq $params $band $mid $opts $fits] < $f} { set lo $mid } else { set hi $mid }
    }
    expr {0.5*($lo + $hi)}
}

# ---------------------------------------------------------------------------------------------
# The deck

# The filter's .model card (model/ebb_filt.va, model name filt), wrapped: C_INT, C_DEC, the
# overlap T_OV, the reset path, R_OP(VC), the q0 table, the pumps' per-unit fits and VC_b of
# every band, from PARAMS and the fitted curves FITS (model::fits).
proc model::filt_card {params fits t_ov {h_ramp {}}} {
    variable t_pump
    if {$h_ramp eq ""} { set h_ramp [expr {$t_pump/10.0}] }
    set c_int [num $params c_int PARAMS]
    set c_dec [num $params c_dec PARAMS]
    set vint_rst [num $params vint_rst PARAMS]
    set r_rst [num $params r_rst PARAMS]
    set rop [rop_law $params]
    lassign [dict get $rop c] rc0 rc1 rc2
    set m ".model filt ebb_filt c_int=[g $c_int] c_dec=[g $c_dec] t_ov=[g $t_ov] h_ramp=[g $h_ramp]"
    append m " vint_rst=[g $vint_rst] r_rst=[g $r_rst]"
    # VINT's ends: the oscillator sweep's range (every band's VC_b fit spans the same points)
    set vcb0 [dict get $fits vcb0]
    append m " vint_min=[g [dict get $vcb0 xlo]] vint_max=[g [dict get $vcb0 xhi]]"
    append m " rop_xc=[g [dict get $rop xc]] rop_xlo=[g [dict get $rop xlo]] rop_xhi=[g [dict get $rop xhi]]"
    append m " rop_c0=[g $rc0] rop_c1=[g $rc1] rop_c2=[g $rc2]"
    append m [q0_pars [q0_law $params]]
    append m [fitpars pi [dict get $fits pi]]
    append m [fitpars pp [dict get $fits pp]]
    for {set b 0} {$b < 8} {incr b} {
        append m [fitpars b$b [dict get $fits vcb$b]]
    }
    return [wrap $m]
}

proc model::g {x} { format %.15g $x }

# A fit's Verilog-A parameters, prefix P: P_xc P_xlo P_xhi P_c0..P_c3
proc model::fitpars {prefix fit} {
    lassign [dict get $fit c] c0 c1 c2 c3
    set s ""
    foreach {k v} [list xc [dict get $fit xc] xlo [dict get $fit xlo] xhi [dict get $fit xhi] \
                       c0 $c0 c1 $c1 c2 $c2 c3 $c3] {
        append s " ${prefix}_$k=[g $v]"
    }
    return $s
}

# bit K of an integer word, as 0 or 1
proc model::bit {word k} { expr {(int($word) >> $k) & 1} }

proc model::opt {opts key} { num $opts $key OPTS }

proc model::intopt {opts key lo hi} {
    set v [opt $opts $key]
    if {$v != round($v) || $v < $lo || $v > $hi} {
        fail "OPTS: $key = [dict get $opts $key] is not an integer from $lo to $hi"
    }
    return [expr {int(round($v))}]
}

# Wraps a long element line at about 100 characters with "+" continuations.
proc model::wrap {line} {
    set out ""
    set cur ""
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string length $cur] + [string length $word] > 100 && $cur ne ""} {
            append out $cur "\n"
            set cur "+ $word"
        } else {
            set cur [expr {$cur eq "" ? $word : "$cur $word"}]
        }
    }
    append out $cur
    return $out
}

proc model::deck {params opts} {
    variable t_adc
    variable t_gate
    variable t_ref_edge
    variable t_pump
    variable t_ctrl
    variable t_fbedge

    if {![dict exists $opts logic]} {
        fail "OPTS lacks logic"
    }
    set logic [dict get $opts logic]
    if {$logic ni {0 1}} {
        fail "OPTS: logic = \"$logic\" is neither 0 nor 1"
    }
    set vdd [num $params vdd PARAMS]
    set tstop [opt $opts tstop]
    set tmax [expr {[dict exists $opts tmax] ? [opt $opts tmax] : 200e-12}]
    set fref [opt $opts fref]
    set tref [opt $opts tref]
    if {$tstop <= 0 || $tmax <= 0 || $tmax > $tstop || $fref <= 0} {
        fail "OPTS: tstop, tmax and fref must be positive, with tmax at most tstop"
    }
    if {$tref < 0.5*$t_ref_edge} {
        fail "OPTS: tref = $tref s is earlier than half of REF's edge ([expr {0.5*$t_ref_edge}] s)"
    }
    set h_edge [expr {[dict exists $opts h_edge] ? [opt $opts h_edge] : 0.2e-12}]
    if {$h_edge <= 0} {
        fail "OPTS: h_edge must be positive"
    }
    set h_ramp [expr {[dict exists $opts h_ramp] ? [opt $opts h_ramp] : $t_pump/10.0}]
    if {$h_ramp <= 0} {
        fail "OPTS: h_ramp must be positive"
    }
    set has_f2 [expr {[dict exists $opts fref2] || [dict exists $opts t_fref2]}]
    if {$has_f2} {
        set fref2 [opt $opts fref2]
        set t_f2 [opt $opts t_fref2]
        if {$fref2 <= 0 || $t_f2 <= $tref} {
            fail "OPTS: fref2 must be positive and t_fref2 later than tref"
        }
    }

    set fits [fits $params $opts]
    set c_int [num $params c_int PARAMS]
    set c_dec [num $params c_dec PARAMS]
    set rop [rop_law $params]
    set q0 [q0_law $params]
    set t_rst [num $params pfd_t_rst PARAMS]
    set vint_rst [num $params vint_rst PARAMS]
    set r_rst [num $params r_rst PARAMS]
    if {$c_int <= 0 || $c_dec <= 0 || $r_rst <= 0} {
        fail "PARAMS: c_int, c_dec and r_rst must be positive"
    }
    # the reset path: AND (t_gate) + d_buffer + OR (t_gate) + the flip-flops' reset-to-Q
    # (reset_delay + fall_delay, 2 t_gate: ngspice adds the output's fall delay to reset_delay)
    set t_buf [expr {$t_rst - 4*$t_gate}]
    if {$t_buf < 1e-12} {
        fail "PARAMS: pfd_t_rst = $t_rst s is shorter than the PFD's own gate delays ([expr {4*$t_gate + 1e-12}] s)"
    }
    # the overlap over which q0 arrives: the integral of min(up, dn) over one overlap is t_rst
    set t_ov $t_rst

    # ------------------------------------------------------------------ control values, logic 0
    if {$logic == 0} {
        set band [intopt $opts band 0 7]
        set n [intopt $opts n 1 15]
        set icpi [intopt $opts icpi 0 15]
        set icpp [intopt $opts icpp 0 15]
        set t_en [opt $opts t_en]
        set vint0 [opt $opts vint0]
        set t_fb0 [opt $opts t_fb0]
        set has_n2 [expr {[dict exists $opts n2] || [dict exists $opts t_n2]}]
        if {$has_n2} {
            set n2 [intopt $opts n2 1 15]
            set t_n2 [opt $opts t_n2]
            if {$t_n2 <= 0} { fail "OPTS: t_n2 must be positive" }
        }
        set vc0 [fit3z [dict get $fits vcb$band] $vint0]
        set f0 [expr {1e9 * [fit3 [dict get $fits osc$band] $vc0]}]
        if {$f0 <= 0} {
            fail "OPTS: vint0 = $vint0 V stops the oscillator in band $band: t_fb0 cannot be placed"
        }
        set x [expr {$f0 * $t_fb0 / $n}]
        set phi_fb0 [expr {ceil($x) - $x}]
    } else {
        set case [intopt $opts case 0 15]
        set vint0 0.0
        set vc0 0.0
        set phi_fb0 -0.25
    }

    # ------------------------------------------------------------------ header
    set wr {v(ref) v(fb) v(vint) v(vc) v(fosc) v(phi)}
    set ctrl_nodes {done rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 cal_fail lol locked pfd_en vint_rst
                    icpp3 icpp2 icpp1 icpp0 icpi3 icpi2 icpi1 icpi0 n3 n2 n1 n0 band2 band1 band0}
    if {$logic == 1} {
        foreach nd {band2 band1 band0 n3 n2 n1 n0 icpi3 icpi2 icpi1 icpi0 icpp3 icpp2 icpp1 icpp0
                    vint_rst pfd_en locked lol cal_fail rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 done} {
            lappend wr "v($nd)"
        }
    }
    if {[dict exists $opts columns]} {
        set want [dict get $opts columns]
        if {[catch {llength $want} nw] || $nw == 0} {
            fail "OPTS: columns names no column"
        }
        foreach c $want {
            if {$c ni $wr} {
                fail "OPTS: columns holds \"$c\", not an output column of logic $logic ([join $wr {, }])"
            }
        }
        set kept {}
        foreach c $wr {
            if {$c in $want} { lappend kept $c }
        }
        set wr $kept
    }
    set stop_node {}
    if {[dict exists $opts stop_after]} {
        if {$logic != 1} {
            fail "OPTS: stop_after is for logic 1 (the controller's outputs)"
        }
        set sa [dict get $opts stop_after]
        if {[catch {llength $sa} nsa] || $nsa != 2} {
            fail "OPTS: stop_after = \"$sa\" is not {NODE DT}"
        }
        lassign $sa stop_node stop_dt
        if {$stop_node ni $ctrl_nodes} {
            fail "OPTS: stop_after names \"$stop_node\", not an output of the controller"
        }
        if {![isnum $stop_dt] || $stop_dt < 0} {
            fail "OPTS: stop_after's DT \"$stop_dt\" is not a time of at least 0 s"
        }
    }
    set saved $wr
    if {$stop_node ne "" && "v($stop_node)" ni $saved} {
        lappend saved "v($stop_node)"
    }
    set ps [expr {1e12}]
    set d ""
    append d "* ebb-anchor behavioural loop (written by model/model.tcl; logic $logic)\n"
    append d [string map [list @TRST@ [format %.1f [expr {$t_rst*$ps}]] \
                            @TBUF@ [format %.1f [expr {$t_buf*$ps}]] \
                            @TOV@ [format %.2f [expr {$t_ov*$ps}]] \
                            @HEDGE@ [format %.3g [expr {$h_edge*$ps}]] \
                            @TMAX@ [format %.4g [expr {$tmax*$ps}]]] {*
* The loop of "Adaptive Bandwidth DLLs and PLLs using Regulated Supply CMOS Buffers", section PLL
* Design (Figure 6-(b), Figure 7, equations 7 to 10), each block reduced to its measured equation.
* The model is not the IP: its sources, integrators, gates and follower are ideal.
*
* Equations (names of the reference; b the band, f in GHz where it is a voltage):
*   REF        ideal pulses 0 to VDD, 50 ps edges, VDD/2 crossings at tref + k/fref (after t_fref2,
*              at the phase-continuous edges of fref2)
*   PFD        tristate: UP <- 1 on a REF rise, DN <- 1 on a FB rise; both reset when
*              AND(UP, DN) has passed the reset delay, so that UP and DN overlap by pfd_t_rst =
*              @TRST@ ps at zero skew; both held reset while PFD_EN = 0
*   ICPI, ICPP the DAC words (8 b3 + 4 b2 + 2 b1 + b0 of their 0/1 V bits)
*   I_I        = ICPI i_ui(VINT)     i_ui: the integral pump's current per word unit (fit below)
*   I_P        = ICPP i_up(VINT)     i_up: the proportional pump's current per word unit
*   C_INT dVINT/dt = I_I (up g_up - dn g_dn) + (q0_i(VINT)/t_ov) min(up, dn) g_q - rst (VINT - vint_rst)/r_rst
*              g_up, g_dn (g_q by q0_i's sign): the integral pump faded to 0 over the last 5 mV inside
*              the characterised VINT range (the oscillator sweep's): VINT stays in it
*   C_DEC dVC/dt   = (VC_b(VINT) - VC)/R_OP(VC) + I_P (up - dn) + (q0_p(VINT)/t_ov) min(up, dn)
*              up, dn: UP and DN as 0..1 V; rst: VINT_RST as 0/1 V; q0_i, q0_p: the measured net
*              charges per REF cycle at zero skew against VINT (q0_vint, q0_i_list, q0_p_list;
*              linear interpolation, the end values beyond the points), delivered while UP and DN
*              are both on (t_ov = pfd_t_rst = @TOV@ ps; min(up, dn) integrates to t_ov over one
*              overlap)
*   VC_b(VINT) band b's measured VC against VINT: the regulator's follower under the ring's load
*   R_OP(VC)   = 1/g_mOP (equation 9): the measured output impedance (the regulator's output device
*              in parallel with the ring, both set by the ring's current, which VC sets whatever
*              the band): a least-squares quadratic in VC through the R_OP points (rop_vc,
*              rop_ohm), held at its end values beyond their VC range
*   f          = F_b(VC): band b's measured frequency against VC; K_V = dF_b/dVC (equation 8)
*   phi        = idt(f)                        the oscillator's phase (cycles)
*   N          = 8 n3 + 4 n2 + 2 n1 + n0      the divide ratio
*   phi_fb     = idt(f/N) + phi_fb0           the divided phase (continuous through an N step)
*   FB         rises where sin(2 pi phi_fb) crosses 0 upwards (phi_fb an integer)
* In the linear limit this is the loop of equations 7 and 8 with R = R_OP I_P / I_I and the
* decoupling pole 1/(R_OP C_DEC) (model/loop_linear.tcl).
* Every fitted curve (F_b, VC_b, i_ui, i_up) is a cubic in (x - xc) on the measured points' range,
* continued by straight lines with the end slopes and clamped at 0, except VC_b below its first
* point: a power law through 0 at VINT = 0 that meets the cubic's value and slope there; bands
* blend by the bits' multilinear weights while a band bit ramps.
*
* Timing of the PFD: REF's bridge fires at the end of REF's 50 ps rising ramp (a breakpoint, so no
* time-step error), 25 ps after its VDD/2 crossing; the FB bridge (threshold 0 on fbw) carries
* 25 ps more delay so that the flip-flops compare the two crossings. The FB bridge fires at the first
* time point after the crossing: ebb_osc bounds the step towards each FB rising edge
* (max(h_edge, half the time to the edge); h_edge = @HEDGE@ ps), so FB is late by at most h_edge.
* Largest time step (tmax) @TMAX@ ps. Reset delay (d_buffer) @TBUF@ ps = pfd_t_rst less the AND,
* the OR (10 ps each) and the flip-flops' reset-to-Q (reset_delay + fall_delay, 20 ps).
*
}]
    append d "* Fits (from the parameters; largest residual at the measured points):\n"
    for {set b 0} {$b < 8} {incr b} {
        set fo [dict get $fits osc$b]
        set fv [dict get $fits vcb$b]
        append d [format "*   band %d  F_%d(VC): VC %.4f..%.4f V, residual %.3g MHz;  VC_%d(VINT): VINT %.4f..%.4f V, residual %.3g mV\n" \
                      $b $b [dict get $fo xlo] [dict get $fo xhi] [expr {1e3*[dict get $fo maxres]}] \
                      $b [dict get $fv xlo] [dict get $fv xhi] [expr {1e3*[dict get $fv maxres]}]]
    }
    foreach {key name} {pi "i_ui (integral)" pp "i_up (proportional)"} {
        set fp [dict get $fits $key]
        set words [dict get $fits words_[expr {$key eq "pi" ? "i" : "p"}]]
        append d [format "*   %s: mean of up and down over the word, words %s; VINT %.3f..%.3f V, residual %.3g nA\n" \
                      $name [expr {[llength $words] == 15 ? "1..15 averaged" : $words}] \
                      [dict get $fp xlo] [dict get $fp xhi] [expr {1e9*[dict get $fp maxres]}]]
    }
    lassign [dict get $rop c] rc0 rc1 rc2
    append d [format "*   R_OP(VC) = %.5g + (%.5g) u + (%.5g) u^2 ohm, u = VC - %.4f V, VC held to %.4f..%.4f V;\n" \
                  $rc0 $rc1 $rc2 [dict get $rop xc] [dict get $rop xlo] [dict get $rop xhi]]
    append d [format "*     residual at the %d points %.3g ohm largest, %.3g ohm rms (a straight line's: %.3g, %.3g)\n" \
                  [llength [dict get $params rop_vc]] [dict get $rop maxres] [dict get $rop rms] \
                  [dict get $rop lin_maxres] [dict get $rop lin_rms]]
    append d "*   q0(VINT): VINT (V) q0_i (fC) q0_p (fC):"
    foreach x [dict get $q0 x] qi [dict get $q0 qi] qp [dict get $q0 qp] {
        append d [format "  %.3f %.3f %.2f;" $x [expr {$qi*1e15}] [expr {$qp*1e15}]]
    }
    append d "\n"
    append d "*\n"

    # ------------------------------------------------------------------ REF
    set per [expr {1.0/$fref}]
    set tr $t_ref_edge
    append d "* REF: ideal pulses (the model is not the IP), VDD/2 crossings at tref + k/fref\n"
    set td1 [expr {$tref - 0.5*$tr}]
    set pulse1 "pulse(0 [g $vdd] [g $td1] [g $tr] [g $tr] [g [expr {0.5*$per - $tr}]] [g $per])"
    if {!$has_f2} {
        append d "Vref ref 0 $pulse1\n"
    } else {
        set per2 [expr {1.0/$fref2}]
        set p0 [expr {$fref * ($t_f2 - $tref)}]
        # the last fref2 rising edge at or before t_fref2 (phase continuous at t_fref2)
        set tprev [expr {$t_f2 - ($p0 - floor($p0))/$fref2}]
        set td2 [expr {$tprev - 0.5*$tr}]
        while {$td2 < 0} { set td2 [expr {$td2 + $per2}] }
        append d "* after t_fref2 = [g $t_f2] s REF is the second pulse train (fref2 = [g $fref2] Hz), whose\n"
        append d "* edges continue REF's phase; the two trains are equal at t_fref2 outside their ramps\n"
        append d "Vref1 ref1 0 $pulse1\n"
        append d "Vref2 ref2 0 pulse(0 [g $vdd] [g $td2] [g $tr] [g $tr] [g [expr {0.5*$per2 - $tr}]] [g $per2])\n"
        append d "Bref ref 0 v = time < [g $t_f2] ? v(ref1) : v(ref2)\n"
    }
    append d "\n"

    # ------------------------------------------------------------------ control
    if {$logic == 0} {
        append d "* control (logic 0): constant band and pump words, N (stepping at t_n2 if given), the\n"
        append d "* PFD enable stepping at t_en (its bridge fires at the end of its ramp, at t_en)\n"
        foreach k {2 1 0} {
            append d "Vband$k band$k 0 dc [bit $band $k]\n"
        }
        foreach k {3 2 1 0} {
            if {$has_n2 && [bit $n $k] != [bit $n2 $k]} {
                append d "Vn$k n$k 0 pwl(0 [bit $n $k] [g $t_n2] [bit $n $k] [g [expr {$t_n2 + 100e-12}]] [bit $n2 $k])\n"
            } else {
                append d "Vn$k n$k 0 dc [bit $n $k]\n"
            }
        }
        foreach k {3 2 1 0} {
            append d "Vicpi$k icpi$k 0 dc [bit $icpi $k]\n"
        }
        foreach k {3 2 1 0} {
            append d "Vicpp$k icpp$k 0 dc [bit $icpp $k]\n"
        }
        append d "Vvint_rst vint_rst 0 dc 0\n"
        if {$t_en <= 100e-12} {
            append d "Ven pfd_en 0 dc 1\n"
        } else {
            append d "Ven pfd_en 0 pwl(0 0 [g [expr {$t_en - 100e-12}]] 0 [g $t_en] 1)\n"
        }
        append d "Aen \[pfd_en\] \[d_pfd_en\] adc_end\n"
        append d ".model adc_end adc_bridge(in_low=0.999999 in_high=0.999999 rise_delay=[g $t_adc] fall_delay=[g $t_adc])\n"
        append d "\n"
    } else {
        append d "* control (logic 1): the Verilated controller through d_cosim; case bits and rst_n from\n"
        append d "* sources (rst_n's bridge fires at the end of its ramp, at 20 ns)\n"
        foreach k {3 2 1 0} {
            append d "Vcase$k case${k}_a 0 dc [bit $case $k]\n"
        }
        append d "Vrstn rstn_a 0 pwl(0 0 19.9n 0 20n 1)\n"
        append d "Acase \[case3_a case2_a case1_a case0_a\] \[d_case3 d_case2 d_case1 d_case0\] adc_logic\n"
        append d "Arstn \[rstn_a\] \[d_rstn\] adc_end\n"
        append d ".model adc_logic adc_bridge(in_low=0.5 in_high=0.5 rise_delay=[g $t_adc] fall_delay=[g $t_adc])\n"
        append d ".model adc_end adc_bridge(in_low=0.999999 in_high=0.999999 rise_delay=[g $t_adc] fall_delay=[g $t_adc])\n"
        set outs {}
        foreach nd $ctrl_nodes { lappend outs d_$nd }
        append d [wrap "Actrl \[d_case3 d_case2 d_case1 d_case0 d_rstn d_fb d_ref\] \[$outs\] ctrl"] "\n"
        append d ".model ctrl d_cosim(simulation=\"./ebb_ctrl_cosim.so\" delay=[g $t_gate])\n"
        append d "* the controller's outputs as 0/1 V nodes (ideal dac_bridges, [expr {$t_ctrl*$ps}] ps ramps)\n"
        append d [wrap "Actrl_dac \[$outs\] \[$ctrl_nodes\] dac_ctrl"] "\n"
        append d ".model dac_ctrl dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=[g $t_ctrl] t_fall=[g $t_ctrl])\n"
        append d "\n"
    }

    # ------------------------------------------------------------------ oscillator and filter
    append d "* oscillator and divider (model/ebb_osc.va): fosc = f (GHz), phi = idt(f), fbw = sin(2 pi phi_fb)\n"
    append d "Nosc vc band2 band1 band0 n3 n2 n1 n0 fosc phi fbw osc\n"
    set m ".model osc ebb_osc phi_fb0=[g $phi_fb0] h_edge=[g $h_edge]"
    for {set b 0} {$b < 8} {incr b} {
        append m [fitpars b$b [dict get $fits osc$b]]
    }
    append d [wrap $m] "\n\n"
    append d "* pumps, C_INT, regulator and C_DEC (model/ebb_filt.va)\n"
    append d [wrap "Nfilt up dn vint_rst icpi3 icpi2 icpi1 icpi0 icpp3 icpp2 icpp1 icpp0 band2 band1 band0 vint vc filt"] "\n"
    append d [filt_card $params $fits $t_ov $h_ramp] "\n\n"

    # ------------------------------------------------------------------ PFD
    append d "* PFD (XSPICE): REF and FB to logic, two flip-flops with D = 1, reset by AND(UP, DN) through\n"
    append d "* the reset delay, or by PFD_EN = 0\n"
    append d "Vone one_a 0 dc 1\n"
    append d "Aone \[one_a\] \[d_one\] adc_logic0\n"
    append d "Aref \[ref\] \[d_ref\] adc_ref\n"
    append d "Afb \[fbw\] \[d_fb\] adc_fb\n"
    append d "Aup d_one d_ref NULL d_rst d_up NULL dff\n"
    append d "Adn d_one d_fb NULL d_rst d_dn NULL dff\n"
    append d "Aand \[d_up d_dn\] d_both and2\n"
    append d "Adly d_both d_bothd rstdly\n"
    append d "Ainv d_pfd_en d_pfd_off inv\n"
    append d "Aor \[d_bothd d_pfd_off\] d_rst or2\n"
    append d "Apump \[d_up d_dn\] \[up dn\] dac_pump\n"
    set rr [g [expr {$vdd*(1.0 - 1e-6)}]]
    append d ".model adc_logic0 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=[g $t_adc] fall_delay=[g $t_adc])\n"
    append d ".model adc_ref adc_bridge(in_low=$rr in_high=$rr rise_delay=[g $t_adc] fall_delay=[g $t_adc])\n"
    set tfb [g [expr {$t_adc + 0.5*$t_ref_edge}]]
    append d ".model adc_fb adc_bridge(in_low=0 in_high=0 rise_delay=$tfb fall_delay=$tfb)\n"
    set tg [g $t_gate]
    append d ".model dff d_dff(clk_delay=$tg set_delay=$tg reset_delay=$tg ic=0 rise_delay=$tg fall_delay=$tg)\n"
    append d ".model and2 d_and(rise_delay=$tg fall_delay=$tg inertial_delay=false)\n"
    append d ".model or2 d_or(rise_delay=$tg fall_delay=$tg inertial_delay=false)\n"
    append d ".model inv d_inverter(rise_delay=$tg fall_delay=$tg inertial_delay=false)\n"
    append d ".model rstdly d_buffer(rise_delay=[g $t_buf] fall_delay=$tg inertial_delay=false)\n"
    append d ".model dac_pump dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=[g $t_pump] t_fall=[g $t_pump])\n"
    append d "\n"

    # ------------------------------------------------------------------ FB output column
    set gain [expr {1.0/(2.0*acos(-1)*$fref*$t_fbedge)}]
    append d "* FB as a 0..VDD wave for the output (not in the loop): a [expr {$t_fbedge*$ps}] ps linear ramp through\n"
    append d "* VDD/2 where fbw crosses 0\n"
    append d "Bfb fb 0 v = [g $vdd]*min(max(0.5 + [g $gain]*v(fbw), 0), 1)\n"
    append d "\n"

    # ------------------------------------------------------------------ start and run
    append d "* start: VINT = [g $vint0] V, VC = [g $vc0] V"
    if {$logic == 0} {
        append d " (VC_$band of vint0), phi = 0, phi_fb0 = [g $phi_fb0]\n"
    } else {
        append d " (power-up), phi = 0, phi_fb0 = -0.25 (FB low)\n"
    }
    append d ".ic v(vint)=[g $vint0] v(vc)=[g $vc0]\n"
    append d ".options method=trap reltol=1e-6 vntol=1e-9\n"
    append d ".tran [g $tmax] [g $tstop] 0 [g $tmax] uic\n"
    append d [wrap ".save $saved"] "\n"
    append d ".control\n"
    append d "set num_threads=1\n"
    append d "pre_osdi ./ebb_osc.osdi\n"
    append d "pre_osdi ./ebb_filt.osdi\n"
    if {$stop_node eq ""} {
        append d "run\n"
        append d "let model_end = [g $tstop]\n"
    } else {
        append d "* the run ends [g $stop_dt] s after $stop_node first rises, or at tstop\n"
        append d "stop when v($stop_node) > 0.5\n"
        append d "run\n"
        append d "let model_end = [g $tstop]\n"
        append d "let t_hit = time\[length(time) - 1\]\n"
        append d "if t_hit < [g [expr {$tstop*(1.0 - 1e-9)}]]\n"
        append d "  let model_end = t_hit + [g $stop_dt]\n"
        append d "  delete all\n"
        append d "  if model_end < [g $tstop]\n"
        append d "    stop when time > model_end\n"
        append d "  else\n"
        append d "    let model_end = [g $tstop]\n"
        append d "  end\n"
        append d "  resume\n"
        append d "end\n"
    }
    append d "set wr_singlescale\n"
    append d "set wr_vecnames\n"
    append d [wrap "wrdata @NAME@.txt $wr"] "\n"
    if {[dict exists $opts events] && [dict get $opts events]} {
        append d "eprint d_ref d_fb d_up d_dn > @NAME@.events.txt\n"
    }
    # the end time in full (after wrdata, whose digits numdgt would change)
    append d "set numdgt=15\n"
    append d "print model_end\n"
    append d ".endc\n"
    append d ".end\n"
    return $d
}

# ---------------------------------------------------------------------------------------------
# Build and run

proc model::build {dir args} {
    variable root
    set wrapper [file join $root model ebb_ctrl_cosim.v]
    set rtl [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    set explicit 0
    foreach {k v} $args {
        switch -- $k {
            -wrapper { set wrapper [file normalize $v]; set explicit 1 }
            -rtl { set rtl {}; foreach f $v { lappend rtl [file normalize $f] } }
            default { fail "model::build: unknown option $k (-wrapper FILE, -rtl FILES)" }
        }
    }
    if {[auto_execok openvaf] eq ""} {
        fail "model::build: openvaf is not on PATH"
    }
    file mkdir $dir
    set dir [file normalize $dir]
    set built {}
    foreach va {ebb_osc ebb_filt} {
        set src [file join $root model $va.va]
        set out [file join $dir $va.osdi]
        file delete -force $out
        # --target_cpu generic: never the host's native instruction set
        if {[catch {exec openvaf --target_cpu generic $src -o $out 2>@1} msg] || ![file exists $out]} {
            fail "model::build: openvaf failed on $src: $msg"
        }
        lappend built $out
    }
    if {$explicit && ![file exists $wrapper]} {
        fail "model::build: no such wrapper $wrapper"
    }
    if {[file exists $wrapper] && ($explicit || [llength $rtl] > 0)} {
        if {[auto_execok ngspice] eq ""} {
            fail "model::build: ngspice is not on PATH"
        }
        set so [file join $dir [file rootname [file tail $wrapper]].so]
        set target [file join $dir ebb_ctrl_cosim.so]
        file delete -force $so $target [file join $dir inputs.h]
        set log [file join $dir vlnggen.log]
        set here [pwd]
        cd $dir
        try {
            # the C++ compiled without optimisation (-O0: 12 s of compiling in place of 14; the
            # controller runs a few thousand events a run, a negligible part of it)
            set rc [catch {exec ngspice vlnggen $wrapper {*}$rtl +1800-2017ext+v \
                -- -MAKEFLAGS OPT_GLOBAL=-O0 -MAKEFLAGS OPT_FAST=-O0 -MAKEFLAGS OPT_SLOW=-O0 >& $log} msg]
        } finally {
            cd $here
        }
        if {![file exists $so]} {
            set f [open $log r]; set text [read $f]; close $f
            fail "model::build: vlnggen made no [file tail $so] (log $log):\n[string range $text end-3000 end]"
        }
        if {$so ne $target} {
            file rename -force $so $target
        }
        lappend built $target
    }
    return $built
}

# Reads DIR/NAME.events.txt (ngspice's eprint of d_ref d_fb d_up d_dn, written with OPTS events 1)
# -> dict: node -> list of the times at which it rose (to 1s). Raises on a missing or garbled file.
proc model::rising_events {path} {
    if {![file readable $path]} {
        fail "cannot read the event file $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set names {}
    set state header
    set rows 0
    set prev {}
    set out {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        switch -- $state {
            header {
                if {$line eq "Time or Step"} { set state names }
            }
            names {
                if {$line eq ""} {
                    if {[llength $names] > 0} { set state rows }
                } else {
                    lappend names $line
                }
            }
            rows {
                if {$line eq ""} continue
                if {[string match "\\*\\*\\*\\**" $line]} { set state done; continue }
                set vals [regexp -all -inline {\S+} $line]
                if {[llength $vals] != [llength $names] + 1 || ![isnum [lindex $vals 0]]} {
                    fail "$path: the line \"$line\" is not a time and [llength $names] states"
                }
                set t [lindex $vals 0]
                foreach nm $names v [lrange $vals 1 end] {
                    if {$v ni {0s 1s Us 0r 1r Ur 0z 1z Uz 0u 1u Uu}} {
                        fail "$path: \"$v\" is not a digital state"
                    }
                    set b [string index $v 0]
                    if {$b eq "1" && [dict exists $prev $nm] && [dict get $prev $nm] ne "1" && $rows > 0} {
                        dict lappend out $nm $t
                    }
                    dict set prev $nm $b
                }
                incr rows
            }
        }
    }
    if {$rows == 0} {
        fail "$path holds no event rows"
    }
    foreach nm $names {
        if {![dict exists $out $nm]} { dict set out $nm {} }
    }
    return $out
}

# The lines of an ngspice log that report a failure: an error or fatal line, an aborted analysis,
# a time step too small, a failed measure, a missing vector or file. The controller's own lines
# (starting "ebb_ctrl_cosim:") are not read. Raises when the log is missing.
proc model::log_errors {log} {
    if {![file readable $log]} {
        fail "cannot read the log $log"
    }
    set f [open $log r]
    set text [read $f]
    close $f
    set bad {}
    foreach line [split $text "\n"] {
        if {[string match "ebb_ctrl_cosim:*" [string trim $line]]} continue
        if {[regexp -nocase {^\s*(error|fatal)|aborted|timestep too small|failed|no such vector|not found|cannot|can't} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# A number in SPICE form (an optional scale suffix t g meg k m u n p f, any unit letters after
# it ignored, as ngspice reads it) -> the number. Raises on anything else.
proc model::spice_number {text} {
    set t [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $t -> mant suf]} {
        fail "\"$text\" is not a SPICE number"
    }
    set scale 1.0
    foreach {s v} {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {[string match "$s*" $suf]} { set scale $v; break }
    }
    expr {$mant * $scale}
}

# The loop's linear operating point at band BAND, VINT and the words ICPI, ICPP, from the model's
# own fitted laws (the same functions as the Verilog-A): a dict with vc (VC_b(VINT), V), f (Hz),
# kv_hz_v (dF_b/dVC at VC, Hz/V), g_f (dVC_b/dVINT at VINT), i_i (ICPI i_ui(VINT), A), i_p
# (ICPP i_up(VINT), A), r_op (R_OP(VC) at that VC, ohm), c_dec, c_int (F), q0_i, q0_p (the
# zero-skew charges at VINT, C). The pump fits are those of the words
# given (OPTS pump_words used). The slopes are central differences over +-1 mV.
proc model::point {params band vint icpi icpp} {
    set fits [fits $params [dict create logic 0 icpi $icpi icpp $icpp]]
    set fo [dict get $fits osc$band]
    set fv [dict get $fits vcb$band]
    set vc [fit3z $fv $vint]
    set f [expr {1e9*[fit3 $fo $vc]}]
    set d 1e-3
    set kv [expr {1e9*([fit3 $fo [expr {$vc + $d}]] - [fit3 $fo [expr {$vc - $d}]])/(2*$d)}]
    set gf [expr {([fit3z $fv [expr {$vint + $d}]] - [fit3z $fv [expr {$vint - $d}]])/(2*$d)}]
    set r [rop_at [rop_law $params] $vc]
    lassign [q0_at [q0_law $params] $vint] q0i q0p
    dict create vc $vc f $f kv_hz_v $kv g_f $gf \
        i_i [expr {$icpi*[fit3 [dict get $fits pi] $vint]}] \
        i_p [expr {$icpp*[fit3 [dict get $fits pp] $vint]}] \
        r_op $r c_dec [num $params c_dec PARAMS] c_int [num $params c_int PARAMS] q0_i $q0i q0_p $q0p
}

proc model::run {dir name params opts} {
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        fail "model::run: NAME \"$name\" must be a plain file name"
    }
    set dir [file normalize $dir]
    foreach f {ebb_osc.osdi ebb_filt.osdi} {
        if {![file exists [file join $dir $f]]} {
            fail "model::run: $dir/$f is missing (run model::build $dir first)"
        }
    }
    if {[dict exists $opts logic] && [dict get $opts logic] == 1 &&
        ![file exists [file join $dir ebb_ctrl_cosim.so]]} {
        fail "model::run: $dir/ebb_ctrl_cosim.so is missing: logic 1 needs the Verilated controller (model::build with model/ebb_ctrl_cosim.v and rtl/*.sv)"
    }
    set text [string map [list @NAME@ $name] [deck $params $opts]]
    set sp [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set out [file join $dir $name.txt]
    file delete -force $out $log
    set f [open $sp w]
    puts -nonewline $f $text
    close $f
    set here [pwd]
    cd $dir
    try {
        set rc [catch {exec ngspice -b $name.sp >& $log} msg]
    } finally {
        cd $here
    }
    set bad [log_errors $log]
    if {[llength $bad] > 0} {
        fail "model::run: ngspice reported in $log:\n[join [lrange $bad 0 9] \n]"
    }
    if {$rc} {
        fail "model::run: ngspice exited with an error ($msg); see $log"
    }
    if {![file exists $out]} {
        fail "model::run: ngspice wrote no $out (see $log)"
    }
    # the output must reach the end that the deck printed (tstop, or the stop_after time)
    set f [open $log r]; set ltext [read $f]; close $f
    set ends [regexp -all -inline -line {model_end\s*=\s*(\S+)\s*$} $ltext]
    if {[llength $ends] != 2 || ![isnum [lindex $ends 1]]} {
        fail "model::run: $log holds no single model_end line (the deck's end time)"
    }
    set tend [lindex $ends 1]
    set tstop [opt $opts tstop]
    if {$tend > $tstop*(1.0 + 1e-9) || ($tend < $tstop*(1.0 - 1e-9) && ![dict exists $opts stop_after])} {
        fail "model::run: the deck's end $tend s is not tstop = $tstop s (see $log)"
    }
    set f [open $out r]
    seek $f [expr {max(0, [file size $out] - 4096)}]
    set tail [read $f]
    close $f
    set last [lindex [split [string trim $tail] "\n"] end]
    set tlast [lindex $last 0]
    if {![isnum $tlast] || $tlast < $tend*(1.0 - 1e-9)} {
        fail "model::run: $out ends at \"$tlast\", before the deck's end $tend s (see $log)"
    }
    return $out
}
