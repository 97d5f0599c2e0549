# Tests of the behavioural loop (model/model.tcl with model/ebb_osc.va and model/ebb_filt.va), each
# against a known answer. The parameter set is the hand-written test input
# tests/cases/model/params_tt.tcl (datasheet figures, not a simulation); the controller in the
# logic-1 tests is the stand-in tests/cases/model/ebb_ctrl_stub.v (known outputs), not the real
# wrapper. The runs call openvaf, Verilator (through ngspice vlnggen) and ngspice; a missing tool
# fails the test.
#
# Known answers used:
#   open loop: f0 = F_3(VC_3(vint0)) from the fits; FB rises at t_fb0 + k N / f0; phi = f0 t
#   FB bridge: the d_fb event lies 26 ps (its stated delay) after the known edge, late by at most
#              h_edge when the step bound is on, by up to tmax when it is off
#   closed loop: static REF-to-FB offset -q0_i(VINT) / I_I (FB early: q0_i is positive), 800 MHz
#              after the N step to 8, and the N step makes FB late (positive offsets)
#   R_OP(VC):  the test input's R_OP points lie on an exact quadratic in VC, which the fit recovers;
#              beyond the points' VC range the end values
#   q0(VINT):  the test input's q0 points lie on straight lines in VINT; linear interpolation between
#              them, the end values beyond them
#   filter at DC: with the words 0, VINT held and a current I into VC, VC = VC_b(VINT) + I R_OP(VC);
#              with UP = DN = 1 the held VINT source takes q0_i(VINT)/t_ov and VC moves by
#              R_OP q0_p(VINT)/t_ov

source [file join [tests::root] model model.tcl]
source [file join [tests::root] scripts edges.tcl]
source [file join [tests::root] scripts loop_figures.tcl]

namespace eval tests {}

proc tests::model_params {} {
    model::load_params [file join [root] tests cases model params_tt.tcl]
}

# The options of the loop bench's preset (N = 7, band 3, words 10 and 12, REF 1 ns ahead of the FB
# edge at 45 ns, PFD enabled 2 ns before that REF edge, N to 8 at 0.6 us, 2.2 us).
proc tests::model_preset {p} {
    set vint0 [model::vint_for $p 3 700e6]
    dict create logic 0 tstop 2.2e-6 tmax 100e-12 fref 100e6 tref 4e-9 band 3 n 7 n2 8 t_n2 0.6e-6 \
        t_en 42e-9 icpi 10 icpp 12 vint0 $vint0 t_fb0 5e-9
}

# The run folder of these tests: one for this process (other runs of the tests may build at the
# same time), kept between its tests so that the 12 s Verilator build is made once, and removed
# when the process exits.
proc tests::model_dir {} {
    variable model_dir
    if {![info exists model_dir] || ![file exists [file join $model_dir ebb_ctrl_cosim.so]]} {
        set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
        set model_dir [file join $base "ebb-model-tests-[pid]"]
        file delete -force $model_dir
        trace add execution exit enter [list apply {{dir args} { file delete -force $dir }} $model_dir]
        model::build $model_dir -wrapper [file join [root] tests cases model ebb_ctrl_stub.v] -rtl {}
    }
    return $model_dir
}

# -------------------------------------------------------------------------- fits (no simulator)

proc tests::test_model_fit_known_cubic {} {
    # y = 2 - x + 0.5 x^2 + 3 x^3 exactly: the fit recovers it (in u = x - mean(x))
    set xs {0.1 0.3 0.4 0.7 0.9 1.2}
    set ys {}
    foreach x $xs { lappend ys [expr {2 - $x + 0.5*$x*$x + 3*$x*$x*$x}] }
    set fit [model::polyfit $xs $ys "test"]
    near [dict get $fit maxres] 0.0 1e-12 "residual of an exact cubic"
    near [model::fit3 $fit 0.55] [expr {2 - 0.55 + 0.5*0.55**2 + 3*0.55**3}] 1e-12 "value inside the range"
    # beyond the points: the straight line with the end slope (dy/dx at 1.2 = -1 + 1.2 + 9*1.44)
    set y12 [expr {2 - 1.2 + 0.5*1.44 + 3*1.728}]
    near [model::fit3 $fit 1.5] [expr {$y12 + 0.3*(-1 + 1.2 + 9*1.44)}] 1e-9 "straight line above the range"
    # below: the line with the slope at 0.1
    set y01 [expr {2 - 0.1 + 0.005 + 0.003}]
    near [model::fit3 $fit 0.0] [expr {$y01 - 0.1*(-1 + 0.1 + 0.09)}] 1e-9 "straight line below the range"
    # fit3z: through 0 at 0, equal to the cubic at and above the first point
    set lin [model::polyfit {0.9 1.0 1.1 1.2} {0.85 0.95 1.05 1.15} "line"]
    # the line y = x - 0.05 continued below its points, clamped at 0 where it goes negative
    near [model::fit3 $lin 0.5] 0.45 1e-12 "the line below its points"
    near [model::fit3 $lin 0.0] 0.0 0.0 "clamped at 0"
    near [model::fit3z $lin 0.0] 0.0 1e-15 "VC_b at VINT = 0"
    near [model::fit3z $lin 0.9] 0.85 1e-12 "VC_b at the first point"
    near [model::fit3z $lin 1.3] 1.25 1e-12 "VC_b above the points"
    set mid [model::fit3z $lin 0.45]
    if {!($mid > 0.0 && $mid < 0.85)} { error "VC_b at 0.45 V is $mid, not between 0 and 0.85" }
}

proc tests::test_model_fit_rejects_bad_points {} {
    fails {*not strictly ascending*} { model::polyfit {1 3 2} {1 2 3} "t" } "descending x"
    fails {*differ*} {
        set p [model_params]
        dict set p osc_b4_vc [lrange [dict get $p osc_b4_vc] 0 end-1]
        model::fits $p {logic 0 icpi 10 icpp 12}
    } "a list one value short"
}

proc tests::test_model_missing_or_garbled_parameter_fails {} {
    set p [model_params]
    set o [model_preset $p]
    foreach key {c_int osc_b5_vc pfd_t_rst q0_vint q0_i_list q0_p_list dac_vint pump_i_up_w10 rop_vc rop_ohm vdd} {
        set q [dict remove $p $key]
        fails "*lacks $key*" { model::deck $q $o } "PARAMS without $key"
        if {$key ni {pfd_t_rst vdd}} {
            fails "*lacks $key*" { model::point $q 3 1.16 10 12 } "the operating point without $key"
        }
    }
    # the old scalar q0 and the straight-line R_OP's keys are not read
    set q [dict remove $p q0_i q0_p op_f op_rop]
    model::deck $q $o
    foreach {key bad pattern} {q0_i_list {1e-15 abc 2e-15 1e-15 0.5e-15} {*q0_i_list*"abc", not a number*}
                               q0_p_list {-9e-15 -16e-15 -24e-15 -31e-15} {*differ in length*}
                               q0_vint {0.95 1.1 1.025 1.175 1.25} {*q0_vint is not strictly ascending*}
                               rop_ohm {178 152 x 128 116 110 98 95 89} {*rop_ohm*"x", not a number*}
                               rop_vc {0.9 0.98 1.04 1.06 1.1 1.13 1.18 1.2} {*rop_vc and rop_ohm differ*}
                               rop_vc {0.98 0.9 1.04 1.06 1.1 1.13 1.18 1.2 1.24} {*rop_vc does not ascend*}} {
        set q $p
        dict set q $key $bad
        fails $pattern { model::deck $q $o } "a garbled $key"
    }
    set q $p
    dict set q q0_i_list {}
    fails {*q0_i_list holds fewer than 1*} { model::deck $q $o } "an empty q0_i_list"
    foreach key {t_fb0 vint0 tstop band} {
        set oo [dict remove $o $key]
        fails "*lacks $key*" { model::deck $p $oo } "OPTS without $key"
    }
    dict set o logic 2
    fails {*neither 0 nor 1*} { model::deck $p $o } "logic 2"
    fails {*cannot read*} { model::load_params [file join [tmpdir] none.tcl] } "a missing parameter file"
}

proc tests::test_model_frequency_law_known {} {
    set p [model_params]
    # the test input puts 800 MHz at VINT = 1.161 V and 700 MHz at 1.104 V in band 3 (datasheet)
    set v8 [model::vint_for $p 3 800e6]
    set v7 [model::vint_for $p 3 700e6]
    near $v8 1.161 0.006 "VINT for 800 MHz in band 3"
    near $v7 1.104 0.006 "VINT for 700 MHz in band 3"
    near [model::freq $p 3 $v8] 800e6 1.0 "round trip"
    # band 2 is faster than band 3, band 4 slower, at the same VINT
    set f2 [model::freq $p 2 1.1]
    set f3 [model::freq $p 3 1.1]
    set f4 [model::freq $p 4 1.1]
    if {!($f2 > $f3 && $f3 > $f4)} { error "band order: f2 $f2, f3 $f3, f4 $f4" }
    # the gain near 1.16 V (VC about 1.11 V): about 1758 MHz/V
    set kv [expr {([model::freq $p 3 1.17] - [model::freq $p 3 1.15])/0.02/1e6}]
    near $kv 1758 150 "K_V near 800 MHz in band 3 (MHz/V of VINT)"
    # the oscillator stops at VINT = 0 (power-up)
    near [model::freq $p 3 0.0] 0.0 0.0 "f at VINT = 0"
}

proc tests::test_model_operating_point_known {} {
    set p [model_params]
    set v8 [model::vint_for $p 3 800e6]
    set pt [model::point $p 3 $v8 10 12]
    near [dict get $pt f] 800e6 1.0 "f at the 800 MHz point"
    near [dict get $pt kv_hz_v] 1758e6 150e6 "K_V (Hz/V of VC) near VC 1.11 V in band 3"
    near [dict get $pt g_f] 1.0 0.1 "the follower's gain"
    # the test input's I_u is 2.7 uA at 1.16 V (mean of up and down): I_I = 10 I_u, I_P = 12 x 32 I_u
    set iu [expr {2.7e-6*pow(($v8 - 0.45)/0.71, 2)}]
    near [dict get $pt i_i] [expr {10*$iu}] [expr {1e-3*10*$iu}] "I_I"
    near [dict get $pt i_p] [expr {12*32*$iu}] [expr {1e-3*12*32*$iu}] "I_P"
    # R_OP(VC) = 116.5 - 250 u + 300 u^2, u = VC - 1.106 V, exactly (the test input)
    set u [expr {[dict get $pt vc] - 1.106}]
    near [dict get $pt r_op] [expr {116.5 - 250*$u + 300*$u*$u}] 1e-3 "R_OP at the 800 MHz point's VC (the input holds 4 decimals)"
    near [dict get $pt r_op] 116.5 1.0 "R_OP near 116.5 ohm at 800 MHz (VC within 4 mV of 1.106 V)"
    # q0 at VINT: 1.5 fC + 10 fC/V (1.16 V - VINT), -30 fC + 100 fC/V (1.16 V - VINT)
    near [dict get $pt q0_i] [expr {1.5e-15 + 10e-15*(1.16 - $v8)}] 1e-24 "q0_i at the point's VINT"
    near [dict get $pt q0_p] [expr {-30e-15 + 100e-15*(1.16 - $v8)}] 1e-23 "q0_p at the point's VINT"
    # the same VINT in band 2 sits at another VC: R_OP follows VC, not the band
    set p2 [model::point $p 2 $v8 10 12]
    set u2 [expr {[dict get $p2 vc] - 1.106}]
    near [dict get $p2 r_op] [expr {116.5 - 250*$u2 + 300*$u2*$u2}] 1e-3 "R_OP in band 2 from its own VC"
    near [dict get $pt c_int] 40.5e-12 0 "C_INT"
    near [dict get $pt c_dec] 13.8e-12 0 "C_DEC"
}

proc tests::test_model_rop_law_known_quadratic {} {
    # R = 140 - 200 u + 500 u^2 at VC 0.90 .. 1.25 V (u = VC - 1.05), two points at one VC
    set vcs {0.90 0.95 1.00 1.00 1.05 1.12 1.25}
    set rs {}
    foreach x $vcs { lappend rs [expr {140 - 200*($x - 1.05) + 500*($x - 1.05)**2}] }
    set law [model::rop_law [dict create rop_vc $vcs rop_ohm $rs]]
    near [dict get $law maxres] 0.0 1e-9 "residual of an exact quadratic"
    foreach x {0.90 0.93 1.0 1.11 1.25} {
        near [model::rop_at $law $x] [expr {140 - 200*($x - 1.05) + 500*($x - 1.05)**2}] 1e-9 "R_OP at $x V"
    }
    # beyond the points: the end values (181.25 ohm at 0.90 V, 120 ohm at 1.25 V)
    near [model::rop_at $law 0.5] 181.25 1e-9 "held below the points"
    near [model::rop_at $law 0.0] 181.25 1e-9 "held at VC = 0"
    near [model::rop_at $law 1.6] 120.0 1e-9 "held above the points"
    # a straight line cannot follow the curvature: its residual is reported, larger
    if {!([dict get $law lin_maxres] > 1.0)} { error "the straight line's residual [dict get $law lin_maxres] ohm is not above 1 ohm" }
    # noisy points: least squares, not interpolation (+-1 ohm alternating on the line 150 - 100 u)
    set rs2 {}
    set k 0
    foreach x {0.9 1.0 1.1 1.2} {
        lappend rs2 [expr {150 - 100*($x - 1.05) + ($k % 2 ? 1.0 : -1.0)}]
        incr k
    }
    set law2 [model::rop_law [dict create rop_vc {0.9 1.0 1.1 1.2} rop_ohm $rs2]]
    # the noise (-1, 1, -1, 1) less its projection on the quadratics leaves its component along
    # the cubic (-1, 3, -3, 1): 8/20 of it, (-0.4, 1.2, -1.2, 0.4)
    near [dict get $law2 maxres] 1.2 1e-9 "the quadratic's largest residual on +-1 ohm noise"
    near [dict get $law2 rms] [expr {sqrt((2*0.16 + 2*1.44)/4.0)}] 1e-9 "its rms residual"
    fails {*singular*} { model::rop_law {rop_vc {1.0 1.0 1.1} rop_ohm {150 151 140}} } "two distinct VC"
    fails {*fewer than 3*} { model::rop_law {rop_vc {1.0 1.1} rop_ohm {150 140}} } "two points"
    fails {*not a positive resistance*} { model::rop_law {rop_vc {1.0 1.1 1.2} rop_ohm {150 -140 130}} } "a negative R_OP"
    fails {*not positive over VC*} { model::rop_law {rop_vc {1.0 1.05 1.2} rop_ohm {100 1 100}} } "a law that dips through 0"
    fails {*lacks rop_vc*} { model::rop_law {rop_ohm {150 140 130}} } "no rop_vc"
}

proc tests::test_model_q0_law_interpolation {} {
    set law [model::q0_law {q0_vint {0.95 1.05 1.15 1.25} q0_i_list {4e-15 2e-15 1e-15 -1e-15} q0_p_list {10e-15 0 -10e-15 -40e-15}}]
    lassign [model::q0_at $law 1.0] qi qp
    near $qi 3e-15 1e-27 "q0_i between the first two points"
    near $qp 5e-15 1e-27 "q0_p between the first two points"
    lassign [model::q0_at $law 1.2] qi qp
    near $qi 0.0 1e-27 "q0_i between the last two points"
    near $qp -25e-15 1e-27 "q0_p between the last two points"
    lassign [model::q0_at $law 1.15] qi qp
    near $qi 1e-15 1e-27 "q0_i at a point"
    lassign [model::q0_at $law 0.5] qi qp
    near $qi 4e-15 1e-27 "held below the points"
    near $qp 10e-15 1e-27 "q0_p held below the points"
    lassign [model::q0_at $law 1.5] qi qp
    near $qi -1e-15 1e-27 "held above the points"
    near $qp -40e-15 1e-27 "q0_p held above the points"
    # one point: a constant
    lassign [model::q0_at [model::q0_law {q0_vint 1.1 q0_i_list 2e-15 q0_p_list 3e-15}] 0.9] qi qp
    near $qi 2e-15 0 "one point: q0_i"
    # the filter's table: eight points, the last measured one repeated 1 V apart beyond it
    set pars [model::q0_pars $law]
    foreach {k v} {q0_x3 1.25 q0_x4 2.25 q0_x7 5.25 q0_i4 -1e-15 q0_p7 -4e-14 q0_i0 4e-15} {
        if {![regexp " $k=(\\S+)" $pars -> got]} { error "the table lacks $k: $pars" }
        near $got $v [expr {abs($v)*1e-12}] "table $k"
    }
    fails {*strictly ascending*} { model::q0_law {q0_vint {1.0 1.0} q0_i_list {1 2} q0_p_list {1 2}} } "a repeated VINT"
    fails {*differ in length*} { model::q0_law {q0_vint {1.0 1.1} q0_i_list {1 2} q0_p_list {1}} } "a short list"
    fails {*takes 8*} { model::q0_law {q0_vint {1 2 3 4 5 6 7 8 9} q0_i_list {1 2 3 4 5 6 7 8 9} q0_p_list {1 2 3 4 5 6 7 8 9}} } "nine points"
    fails {*lacks q0_p_list*} { model::q0_law {q0_vint {1.0} q0_i_list {1}} } "no q0_p_list"
}

proc tests::test_model_spice_number_and_log_errors {} {
    foreach {text v} {2.2u 2.2e-6 0.6u 6e-7 100p 1e-10 1meg 1e6 5n 5e-9 40.5pF 4.05e-11 1.5e-15 1.5e-15 3k 3e3 -2m -2e-3} {
        near [model::spice_number $text] $v [expr {abs($v)*1e-12}] "spice_number $text"
    }
    fails {*not a SPICE number*} { model::spice_number 1..2 } "a garbled number"
    set dir [tmpdir]
    set log [file join $dir a.log]
    set f [open $log w]
    puts $f "Circuit: * deck\nebb_ctrl_cosim: cycle 9 calibration failed\nNo. of Data Rows : 10"
    close $f
    equal [model::log_errors $log] {} "a clean log (the controller's own line is not read)"
    set f [open $log a]
    puts $f "Error: no such function as diff,\ndoAnalyses: TRAN:  Timestep too small"
    close $f
    equal [llength [model::log_errors $log]] 2 "a log with two failure lines"
    fails {*cannot read the log*} { model::log_errors [file join $dir none.log] } "a missing log"
}

proc tests::test_model_deck_states_every_delay {} {
    set p [model_params]
    set d [model::deck $p [model_preset $p]]
    set need {
        adc_bridge {rise_delay fall_delay} dac_bridge {t_rise t_fall} d_dff {clk_delay reset_delay rise_delay fall_delay}
        d_and {rise_delay fall_delay} d_or {rise_delay fall_delay} d_inverter {rise_delay fall_delay}
        d_buffer {rise_delay fall_delay}
    }
    set seen 0
    foreach line [split $d "\n"] {
        if {[regexp {^\.model\s+(\S+)\s+(adc_bridge|dac_bridge|d_dff|d_and|d_or|d_inverter|d_buffer|d_cosim)\(} $line -> name kind]} {
            incr seen
            foreach k [dict get $need $kind] {
                if {![regexp "\[ (\]$k=" $line]} { error "$name ($kind) does not state $k" }
            }
        }
    }
    if {$seen < 8} { error "only $seen XSPICE models in the deck" }
    # the reset delay: pfd_t_rst (457 ps) less AND, OR (10 ps each) and reset-to-Q (20 ps)
    if {![regexp {rstdly d_buffer\(rise_delay=([0-9.e+-]+)} $d -> rd]} { error "no reset delay" }
    near $rd 417e-12 1e-15 "reset delay"
    foreach eq {{C_INT dVINT/dt} {C_DEC dVC/dt} {phi        = idt(f)} {phi_fb     = idt(f/N) + phi_fb0} {I_I        = ICPI}} {
        if {[string first $eq $d] < 0} { error "the deck's header lacks \"$eq\"" }
    }
    # logic 1 uses the controller's library and starts at power-up
    set d1 [model::deck $p {logic 1 case 0 tstop 1e-6 tmax 100e-12 fref 100e6 tref 4e-9}]
    if {![regexp {d_cosim\(simulation="./ebb_ctrl_cosim.so" delay=} $d1]} { error "no d_cosim model in logic 1" }
    if {![regexp {\.ic v\(vint\)=0 v\(vc\)=0} $d1]} { error "logic 1 does not start at VINT = VC = 0" }
    if {![regexp {Actrl \[d_case3 d_case2 d_case1 d_case0 d_rstn d_fb d_ref\] \[d_done d_rd7} $d1]} {
        error "the controller's vectors are not MSB first"
    }
}

proc tests::test_model_build_and_run_failures {} {
    set dir [file join [tmpdir] empty]
    file mkdir $dir
    set p [model_params]
    fails {*missing (run model::build*} { model::run $dir x $p [model_preset $p] } "run before build"
    fails {*no such wrapper*} { model::build $dir -wrapper [file join $dir none.v] } "a missing wrapper"
    fails {*plain file name*} { model::run $dir "a/b" $p [model_preset $p] } "a NAME with a slash"
    # logic 1 needs the Verilated controller
    model::build $dir -rtl {}
    file delete -force [file join $dir ebb_ctrl_cosim.so]
    fails {*ebb_ctrl_cosim.so is missing*} {
        model::run $dir x $p {logic 1 case 0 tstop 1e-7 tmax 1e-10 fref 100e6 tref 4e-9}
    } "logic 1 without the controller"
}

# -------------------------------------------------------------------------- runs

proc tests::test_model_open_loop_known_frequency_and_phase {} {
    set dir [model_dir]
    set p [model_params]
    set o [model_preset $p]
    dict set o tstop 400e-9
    dict set o t_en 1e-6
    dict unset o n2
    dict unset o t_n2
    dict set o events 1
    set f0 [model::freq $p 3 [dict get $o vint0]]
    set data [edges::read_wrdata [model::run $dir open $p $o]]
    set fb [edges::rising $data v(fb) 0.9]
    set ref [edges::rising $data v(ref) 0.9]
    set n [llength $fb]
    if {$n < 38} { error "only $n FB edges in 400 ns" }
    set tfb [expr {([lindex $fb end] - [lindex $fb 0])/($n - 1)}]
    near [expr {7.0/$tfb}] $f0 [expr {1e-3*$f0}] "f(VC(vint0)) from the FB period, within 0.1%"
    near [expr {7.0/$tfb}] $f0 [expr {1e-6*$f0}] "f(VC(vint0)) from the FB period, within 1 ppm"
    near [lindex $fb 0] 5e-9 1e-12 "the first FB edge at t_fb0"
    near [lindex $ref 0] 4e-9 1e-13 "the first REF edge at tref"
    near [lindex $ref 10] 104e-9 1e-13 "REF's eleventh edge"
    # the oscillator's phase ramps at f0 (in cycles) and fosc holds f0 in GHz
    set t [edges::column $data time]
    set phi [edges::column $data v(phi)]
    near [lindex $phi end] [expr {$f0*[lindex $t end]}] 1e-3 "phi at tstop"
    near [lindex [edges::column $data v(fosc)] end] [expr {$f0*1e-9}] 1e-9 "fosc (GHz)"
    set vi [edges::column $data v(vint)]
    near [lindex $vi end] [dict get $o vint0] 1e-8 "VINT held with the PFD off"
    # the FB bridge: late by at most h_edge (0.2 ps) after its stated 26 ps
    set ev [model::rising_events [file join $dir open.events.txt]]
    set k 0
    foreach te [dict get $ev d_fb] {
        set err [expr {$te - 26e-12 - (5e-9 + $k*7.0/$f0)}]
        if {$err < -1e-15 || $err > 0.25e-12} { error "FB bridge error [expr {$err*1e12}] ps at edge $k" }
        incr k
    }
    if {$k < 38} { error "only $k d_fb events" }
    # REF's bridge fires at the end of its ramp (25 ps after the crossing) plus 1 ps
    near [lindex [dict get $ev d_ref] 0] 4.026e-9 1e-15 "d_ref's first event"
    # band 2 at the same VINT runs faster, as the fits say
    dict set o band 2
    dict set o events 0
    set data2 [edges::read_wrdata [model::run $dir open2 $p $o]]
    set fb2 [edges::rising $data2 v(fb) 0.9]
    set t2 [expr {([lindex $fb2 end] - [lindex $fb2 0])/([llength $fb2] - 1)}]
    near [expr {7.0/$t2}] [model::freq $p 2 [dict get $o vint0]] 1e3 "band 2's frequency"
}

# The filter alone at DC (model/ebb_filt.va with the deck's own .model card): band 3, words 0,
# VINT held by a source. With UP = DN = 0 and 100 uA into VC, VC = VC_3(VINT) + 100 uA R_OP(VC);
# with UP = DN = 1 and no current, the source takes q0_i(VINT)/t_ov and VC = VC_3(VINT) +
# R_OP(VC) q0_p(VINT)/t_ov. VINT at 0.85 V puts VC below the R_OP points (0.9056 V) and VINT
# outside the q0 points; 1.34 V puts VC above them (1.238 V).
proc tests::test_model_filter_dc_laws {} {
    set dir [model_dir]
    set p [model_params]
    set fits [model::fits $p {}]
    set t_ov [dict get $p pfd_t_rst]
    set vints {0.85 0.95 1.0 1.16 1.34}
    set d "* ebb_filt at DC\n"
    foreach {nm v} {up 0 dn 0 vint_rst 0 icpi3 0 icpi2 0 icpi1 0 icpi0 0 icpp3 0 icpp2 0 icpp1 0 icpp0 0 band2 0 band1 1 band0 1} {
        append d "V$nm $nm 0 dc $v\n"
    }
    append d "Vvint vint 0 dc 1.0\nIop 0 vc dc 100u\n"
    append d "Nfilt up dn vint_rst icpi3 icpi2 icpi1 icpi0 icpp3 icpp2 icpp1 icpp0 band2 band1 band0 vint vc filt\n"
    append d [model::filt_card $p $fits $t_ov] "\n"
    append d ".options reltol=1e-9 vntol=1e-12 abstol=1e-16\n"
    append d ".control\nset num_threads=1\nset wr_singlescale\nset appendwrite\npre_osdi ./ebb_filt.osdi\n"
    set cases {}
    foreach {u iop} {0 100u 1 0} {
        append d "alter vup dc = $u\nalter vdn dc = $u\nalter iop dc = $iop\n"
        foreach v $vints {
            append d "alter vvint dc = $v\nop\nwrdata filt_dc.txt v(vc) i(vvint)\n"
            lappend cases [list $u $v]
        }
    }
    append d ".endc\n.end\n"
    set f [open [file join $dir filt_dc.sp] w]; puts -nonewline $f $d; close $f
    file delete -force [file join $dir filt_dc.txt]
    set here [pwd]
    cd $dir
    try { exec ngspice -b filt_dc.sp >& filt_dc.log } finally { cd $here }
    set bad [model::log_errors [file join $dir filt_dc.log]]
    if {[llength $bad] > 0} { error "ngspice: [join $bad {; }]" }
    set f [open [file join $dir filt_dc.txt]]; set rows [split [string trim [read $f]] "\n"]; close $f
    if {[llength $rows] != 10} { error "[llength $rows] rows of 10 in filt_dc.txt" }
    set law [model::rop_law $p]
    set q0 [model::q0_law $p]
    foreach row $rows c $cases {
        lassign $c u v
        lassign $row - vc iv
        set vcb [model::fit3z [dict get $fits vcb3] $v]
        lassign [model::q0_at $q0 $v] qi qp
        # the known VC: the fixed point of VC = VC_3 + I R_OP(VC)
        set i [expr {$u ? $qp/$t_ov : 100e-6}]
        set x $vcb
        for {set k 0} {$k < 50} {incr k} { set x [expr {$vcb + $i*[model::rop_at $law $x]}] }
        near $vc $x 1e-7 "VC with UP = DN = $u at VINT $v V"
        if {$u} {
            near $iv [expr {$qi/$t_ov}] 1e-10 "the VINT source's current q0_i/t_ov at VINT $v V"
        } else {
            near $iv 0.0 1e-12 "no current into VINT with UP = DN = 0 at VINT $v V"
        }
    }
    # the clamps: R_OP below and above the points' VC range is the end value
    set r0 [expr {([lindex [lindex $rows 0] 1] - [model::fit3z [dict get $fits vcb3] 0.85])/100e-6}]
    near $r0 [lindex [dict get $p rop_ohm] 0] 0.01 "R_OP below the points: the first point's"
    set r4 [expr {([lindex [lindex $rows 4] 1] - [model::fit3z [dict get $fits vcb3] 1.34])/100e-6}]
    near $r4 [lindex [dict get $p rop_ohm] end] 0.01 "R_OP above the points: the last point's"
}

proc tests::test_model_fb_bridge_error_without_step_bound {} {
    # the same open loop with the edge bound off: the bridge is late by up to tmax (100 ps)
    set dir [model_dir]
    set p [model_params]
    set o [model_preset $p]
    foreach {k v} {tstop 200e-9 t_en 1e-6 events 1 h_edge 1e-6} { dict set o $k $v }
    dict unset o n2
    dict unset o t_n2
    model::run $dir nobound $p $o
    set f0 [model::freq $p 3 [dict get $o vint0]]
    set ev [model::rising_events [file join $dir nobound.events.txt]]
    set worst 0.0
    set k 0
    foreach te [dict get $ev d_fb] {
        set worst [expr {max($worst, $te - 26e-12 - (5e-9 + $k*7.0/$f0))}]
        incr k
    }
    if {!($worst > 10e-12 && $worst <= 100.5e-12)} {
        error "without the bound the worst FB bridge error is [expr {$worst*1e12}] ps, not within 10..100 ps"
    }
}

proc tests::test_model_n_step_keeps_divided_phase {} {
    # open loop, N 7 -> 8 at 203 ns: the divided phase is continuous, so the next FB edge is where
    # the phase reaches the next integer at f0/8 (the bits ramp over 100 ps: taken at its middle)
    set dir [model_dir]
    set p [model_params]
    set o [model_preset $p]
    foreach {k v} {tstop 300e-9 t_en 1e-6 t_n2 203e-9} { dict set o $k $v }
    set f0 [model::freq $p 3 [dict get $o vint0]]
    set data [edges::read_wrdata [model::run $dir nstep $p $o]]
    set fb [edges::rising $data v(fb) 0.9]
    set ts [expr {203e-9 + 50e-12}]
    set ph [expr {$f0*($ts - 5e-9)/7.0}]
    set tnext [expr {$ts + (ceil($ph) - $ph)*8.0/$f0}]
    set got ""
    foreach t $fb { if {$t > $ts} { set got $t; break } }
    near $got $tnext 2e-12 "the first FB edge after the N step"
    near [expr {[lindex $fb end] - [lindex $fb end-1]}] [expr {8.0/$f0}] 1e-13 "the FB period at N = 8"
}

proc tests::test_model_ref_frequency_step_is_phase_continuous {} {
    set dir [model_dir]
    set p [model_params]
    set o [model_preset $p]
    foreach {k v} {tstop 150e-9 t_en 1e-6 fref2 101e6 t_fref2 57e-9} { dict set o $k $v }
    dict unset o n2
    dict unset o t_n2
    set data [edges::read_wrdata [model::run $dir fref2 $p $o]]
    set ref [edges::rising $data v(ref) 0.9]
    # edges at 4 + 10 k ns up to 54 ns; the phase at 57 ns is 5.3 cycles; the next edge at
    # 57 ns + 0.7 / 101 MHz, then every 1 / 101 MHz
    near [lindex $ref 5] 54e-9 1e-13 "the last edge before t_fref2"
    set t6 [expr {57e-9 + 0.7/101e6}]
    near [lindex $ref 6] $t6 1e-13 "the first edge after t_fref2"
    near [lindex $ref 9] [expr {$t6 + 3/101e6}] 1e-13 "the fourth edge after t_fref2"
}

proc tests::test_model_closed_loop_preset_locks {} {
    set dir [model_dir]
    set p [model_params]
    set o [model_preset $p]
    # to 3 us, 0.8 us past the comparison run's end: the loop's zero, I_I / (I_P R_OP C_INT), about
    # 1/(180 ns) here, leaves a tail that still moves the offset by 2.5 ps over the 50 cycles
    # before 2.2 us (0.02 ps before 3 us)
    dict set o tstop 3e-6
    set t0 [clock milliseconds]
    set data [edges::read_wrdata [model::run $dir preset $p $o]]
    set secs [expr {([clock milliseconds] - $t0)/1000.0}]
    if {$secs > 80} { error "the 3 us run took $secs s (the 2.2 us comparison run's target is under 60 s)" }
    set ref [edges::rising $data v(ref) 0.9]
    set fb [edges::rising $data v(fb) 0.9]
    set offs [loopfig::offsets $ref $fb]
    # before the enable the offset is the preset's 1 ns (REF first); REF's edge at 44 ns is the
    # first that the PFD sees
    near [lindex $offs 3] 1e-9 1e-12 "the preset's phase error at 34 ns"
    if {!([lindex $offs 4] < 1e-9 && [lindex $offs 4] > 0.8e-9)} {
        error "the offset at 44 ns is [lindex $offs 4] s: the proportional kick should bring FB a little earlier than 1 ns after REF"
    }
    # the N step makes FB late: its largest offset after 0.6 us is positive, a few ns
    set peak -1.0
    foreach r $ref x $offs { if {$r > 0.6e-6 && $r < 1.0e-6} { set peak [expr {max($peak, $x)}] } }
    if {!($peak > 1e-9 && $peak < 8e-9)} { error "the offset's peak after the N step is $peak s" }
    # locked in the last 50 REF cycles: steady offset, FB early by q0_i / I_I
    set last [lrange $offs end-49 end]
    set lo [tcl::mathfunc::min {*}$last]
    set hi [tcl::mathfunc::max {*}$last]
    if {$hi - $lo > 2e-12} { error "the offset spreads by [expr {($hi - $lo)*1e12}] ps in the last 50 cycles" }
    set fits [model::fits $p $o]
    set vi [lindex [edges::column $data v(vint)] end]
    set ii [expr {10*[model::fit3 [dict get $fits pi] $vi]}]
    lassign [model::q0_at [model::q0_law $p] $vi] q0i
    set expect [expr {-$q0i/$ii}]
    near [lindex $last end] $expect 1.5e-12 "the static offset -q0_i(VINT)/I_I ([expr {$expect*1e12}] ps)"
    # 800 MHz: the phase over the last 500 ns
    set t [edges::column $data time]
    set phi [edges::column $data v(phi)]
    set i [expr {[llength $t] - 1}]
    while {[lindex $t $i] > 2.5e-6} { incr i -1 }
    set f [expr {([lindex $phi end] - [lindex $phi $i])/([lindex $t end] - [lindex $t $i])}]
    near $f 800e6 [expr {800e6*5e-4}] "the mean frequency over the last 500 ns"
}

proc tests::test_model_logic1_stub_from_power_up {} {
    set dir [model_dir]
    set p [model_params]
    set o {logic 1 case 0 tstop 3e-6 tmax 200e-12 fref 100e6 tref 4e-9}
    set data [edges::read_wrdata [model::run $dir cold $p $o]]
    set t [edges::column $data time]
    set col {}
    foreach nm [dict get $data names] { dict set col $nm [edges::column $data $nm] }
    # power-up: VINT = VC = 0, the oscillator stopped
    foreach nm {v(vint) v(vc) v(fosc) v(phi)} {
        near [lindex [dict get $col $nm] 0] 0.0 1e-9 "$nm at t = 0"
    }
    # the value of a column at time T (the first row at or after it)
    set at {{col t nm tt} {
        set i 0
        while {[lindex $t $i] < $tt} { incr i }
        lindex [dict get $col $nm] $i
    }}
    # the stand-in's words, bit by bit (MSB first as listed): band 011, N 1000, ICPI 1010, ICPP 1100
    foreach {nm v} {v(band2) 0 v(band1) 1 v(band0) 1 v(n3) 1 v(n2) 0 v(n1) 0 v(n0) 0
                    v(icpi3) 1 v(icpi2) 0 v(icpi1) 1 v(icpi0) 0 v(icpp3) 1 v(icpp2) 1 v(icpp1) 0 v(icpp0) 0
                    v(lol) 0 v(cal_fail) 0} {
        near [apply $at $col $t $nm 1e-6] $v 1e-9 "$nm at 1 us"
    }
    # VINT_RST high from power-up to 20 ns + 50 REF cycles; VINT reaches vint_rst (1.30 V)
    near [apply $at $col $t v(vint_rst) 100e-9] 1.0 1e-9 "VINT_RST at 100 ns"
    near [apply $at $col $t v(pfd_en) 100e-9] 0.0 1e-9 "PFD_EN at 100 ns"
    near [apply $at $col $t v(vint) 500e-9] 1.30 0.01 "VINT at 500 ns (reset to vint_rst)"
    near [apply $at $col $t v(vint_rst) 1e-6] 0.0 1e-9 "VINT_RST at 1 us"
    near [apply $at $col $t v(pfd_en) 1e-6] 1.0 1e-9 "PFD_EN at 1 us"
    near [lindex [dict get $col v(locked)] end] 1.0 1e-9 "locked at the end"
    near [lindex [dict get $col v(done)] end] 1.0 1e-9 "done at the end"
    # the loop has locked at N = 8: 800 MHz over the last 500 ns, steady REF-to-FB offset
    set phi [dict get $col v(phi)]
    set i [expr {[llength $t] - 1}]
    while {[lindex $t $i] > 2.5e-6} { incr i -1 }
    set f [expr {([lindex $phi end] - [lindex $phi $i])/([lindex $t end] - [lindex $t $i])}]
    near $f 800e6 [expr {800e6*5e-4}] "the mean frequency over the last 500 ns"
    set offs [loopfig::offsets [edges::rising $data v(ref) 0.9] [edges::rising $data v(fb) 0.9]]
    set last [lrange $offs end-49 end]
    if {[tcl::mathfunc::max {*}$last] - [tcl::mathfunc::min {*}$last] > 2e-12} { error "no steady offset at the end" }
    # reg_rdata counts FB edges: its bits are not all zero
    set rd 0
    foreach k {7 6 5 4 3 2 1 0} { set rd [expr {2*$rd + round([lindex [dict get $col v(rd$k)] end])}] }
    if {$rd == 0} { error "reg_rdata is 0 at the end" }
    # the case bits, MSB first: case 9 (1001) makes the stand-in's band 1 (001)
    set data9 [edges::read_wrdata [model::run $dir case9 $p {logic 1 case 9 tstop 200e-9 tmax 200e-12 fref 100e6 tref 4e-9}]]
    foreach {nm v} {v(band2) 0 v(band1) 0 v(band0) 1} {
        near [lindex [edges::column $data9 $nm] end] $v 1e-9 "$nm with case 9"
    }
}

# OPTS columns and stop_after, with the stand-in controller: locked rises at the 150th REF edge
# after rst_n (REF's edges at 4 ns + 10 ns k, the first after rst_n's rise at 20 ns at 24 ns, so
# the 150th at 1514 ns), through REF's bridge (fired at the end of REF's ramp, 25 ps after the
# crossing, plus 1 ps), d_cosim (10 ps) and a 100 ps ramp (0.5 V at its middle): 1514.086 ns. The
# run ends at the first time point 200 ns after that; written columns are those asked for, in
# the deck's order; a stop after tstop, or on an output that never rises, ends at tstop.
proc tests::test_model_columns_and_stop_after {} {
    set dir [model_dir]
    set p [model_params]
    set o {logic 1 case 0 tstop 3e-6 tmax 2e-9 h_ramp 2e-9 h_edge 10e-12 fref 100e6 tref 4e-9}
    dict set o columns {v(locked) v(vint) v(ref)}
    dict set o stop_after {locked 200e-9}
    set data [edges::read_wrdata [model::run $dir stop $p $o]]
    equal [dict get $data names] {time v(ref) v(vint) v(locked)} "the written columns"
    set tl [lindex [edges::rising $data v(locked) 0.5] 0]
    near $tl 1514.086e-9 5e-12 "locked's rise"
    set tend [lindex [edges::column $data time] end]
    if {!($tend >= $tl + 200e-9 - 1e-15 && $tend <= $tl + 200e-9 + 2e-9)} {
        error "the run ends at $tend s, not within one step after locked + 200 ns ([expr {$tl + 200e-9}] s)"
    }
    # a stop past tstop, and a stop on an output that never rises: the run goes to tstop
    foreach {name sa} {late {locked 5e-6} never {lol 1e-9}} {
        dict set o tstop 1.6e-6
        dict set o stop_after $sa
        dict set o columns {v(ref) v(locked)}
        set d2 [edges::read_wrdata [model::run $dir $name $p $o]]
        near [lindex [edges::column $d2 time] end] 1.6e-6 1e-15 "the end with stop_after $sa"
    }
    # the header of a full run names every column (the default)
    set d0 [model::deck $p {logic 1 case 0 tstop 1e-7 fref 100e6 tref 4e-9}]
    if {![regexp {wrdata @NAME@.txt v\(ref\) v\(fb\) v\(vint\) v\(vc\) v\(fosc\) v\(phi\) v\(band2\)} $d0]} {
        error "the default deck does not write every column"
    }
    if {![regexp {\nprint model_end\n} $d0] || [regexp {stop when} $d0]} {
        error "the default deck's end: no model_end line, or a stop condition"
    }
}

proc tests::test_model_columns_stop_after_and_h_ramp_faults {} {
    set p [model_params]
    set o {logic 1 case 0 tstop 1e-6 fref 100e6 tref 4e-9}
    fails {*columns holds "v(nope)"*} { model::deck $p [dict merge $o {columns {v(ref) v(nope)}}] } "an unknown column"
    fails {*columns names no column*} { model::deck $p [dict merge $o {columns {}}] } "no column"
    fails {*not an output of the controller*} { model::deck $p [dict merge $o {stop_after {vint 1e-9}}] } "a stop on a node that is not the controller's"
    fails {*not a time of at least 0 s*} { model::deck $p [dict merge $o {stop_after {locked -1e-9}}] } "a negative stop time"
    fails {*not {NODE DT}*} { model::deck $p [dict merge $o {stop_after locked}] } "a stop without its time"
    set q [model_preset $p]
    fails {*stop_after is for logic 1*} { model::deck $p [dict merge $q {stop_after {locked 1e-9}}] } "a stop in logic 0"
    fails {*columns holds "v(locked)"*} { model::deck $p [dict merge $q {columns {v(ref) v(locked)}}] } "a controller column in logic 0"
    fails {*h_ramp must be positive*} { model::deck $p [dict merge $q {h_ramp 0}] } "a zero ramp bound"
    # the ramp bound reaches the filter's card: 1 ps by default, as given otherwise
    if {![regexp {h_ramp=1e-12\s} [model::deck $p $q]]} { error "the default ramp bound is not 1 ps" }
    if {![regexp {h_ramp=2e-09\s} [model::deck $p [dict merge $q {h_ramp 2e-9}]]]} { error "h_ramp 2 ns is not on the filter's card" }
}
