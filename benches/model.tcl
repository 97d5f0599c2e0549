# ebb-anchor model and loop benches: one script, two benches (command benches of signoff).
#
#   tclsh benches/model.tcl model     bench model
#   tclsh benches/model.tcl loop      bench loop
#
# Both start the same way: the blocks are measured at the corner (scripts/char.tcl, through
# $SIGNOFF_HEADER and $SIGNOFF_NETLIST, every leaf cell on transistors) and the model's
# parameters written to $SIGNOFF_DIR/params.tcl; the model (model/: the Verilog-A oscillator and
# filter by OpenVAF, the XSPICE PFD, the controller, rtl/*.sv in its d_cosim wrapper, Verilated
# through ngspice's vlnggen, as the specification has it) is built in the run folder. Nothing is
# read from another bench or an earlier run. (A build of the controller in Icarus, tried in a
# working tree, took under 0.1 s of processor time against about 9 s and printed the same cold-start
# figures; not taken: the specification's model runs the Verilated logic. The loop bench's model
# run, logic 0, does not use the controller.)
#
# Bench model prints the characterisation's figures first (char::figures), the kick runs'
# among them (char::run's optional kick, which this bench alone asks for: rop_kick_up_ohm,
# rop_kick_dn_ohm, rop_kick_ua, rop_kick_dev_pct, rop_kick_ss_ohm, rop_kick_ss_dev_pct, the
# regulator's large-signal output resistance under pulses of +-I_P at N = 8, scripts/char.tcl's
# header), then, from the model:
#   cold_lock_us   from reset with every node at its power-up value (VINT = VC = 0): the
#                  controller's VINT reset, band search, release and pull-in at N = 8 (800 MHz),
#                  to the time the controller asserts locked; the loop bench's lock criterion
#                  (scripts/loop_figures.tcl) must hold over the 50 REF cycles that follow, or the
#                  figure is not printed and the bench fails. Each cold-start run ends 53 REF
#                  cycles after locked rises (the window, the FB edge after it and one cycle to
#                  spare), or 53 cycles after 20 us (the specification's limit) when it never
#                  does; steps of up to 2 ns, FB edges within 10 ps, only the columns read
#                  written (bench::cold_step). The figures are those of 20 us runs at 200 ps and
#                  0.2 ps (tt, ss, ff: every figure equal but for one unit of the last printed
#                  digit in two of them); the model's part, build included, about 11 processor
#                  seconds a corner (about 18 with the Verilated controller, about 80 before that)
#   bw_n4_mhz, peaking_n4_db, bw_n8_mhz, peaking_n8_db
#                  the closed-loop response (model/response.tcl) of the sampled loop (the PFD
#                  compares once a REF period: the impulse-invariant form) at N = 4 and N = 8,
#                  each at the band and VINT where the model's own band search and pull-in put it
#                  (cold-start runs at N = 4 and 8), with the words of the pump table; the
#                  continuous-time figures are printed beside them as bw_nN_ct_mhz, peaking_nN_ct_db
#   for every N from 4 to 8 (the datasheet's table): band_nN, vint_nN, kv_nN_mhz_v, zeta_nN,
#                  fn_nN_mhz, bw_nN_mhz, peaking_nN_db, spe_nN_ps (the static phase error
#                  estimate: the PFD and integral pump's net charge per cycle at zero skew, q0_i
#                  at that VINT, over I_I); N = 5, 6 and 7 at the band that the search's rule picks
#                  (scripts/char.tcl's operating points) rather than from a model run
# Bench loop goes on to the corner's whole transistor loop (benches/loop.sp: every analog block on
# transistors), in three runs, each in the band that the controller's band search and retries reach
# at the corner (the deck's own passes: an operating point at the VINT reset level, the band-search
# block's SAR on open-loop passes with VINT_RST high, a band step where the VINT for the target lies
# outside the control range; each pass stops at its edges, and each run saves only the vectors that
# it reads), at most 25 ps a step:
#   the lock runs, N = 8 (800 MHz, folder loop_n8) and N = 4 (400 MHz, folder loop_n4), each with
#       the pump table's words for its N, from its lock point (REF on the feedback edge that the
#       passes find) to 1.0 us, its window the last 50 REF cycles (0.5 to 1.0 us): N = 8's started
#       beside the characterisation (one characterisation deck at a time, so that two ngspice runs
#       go at once), N = 4's once it has ended;
#   the comparison run (loop.sp's own values, in the run folder itself): REF 1 ns ahead of the
#       feedback at N = 7 in the band for 800 MHz, the N step from 7 to 8 at 0.3 us, the run to
#       0.55 us (the specification's phase step and N step in the one run), started once the
#       characterisation, the model's build and its two cold starts are done.
# It prints (scripts/loop_figures.tcl over each lock run's window) locked and static_phase_error_ps
# as the worse of the two lock runs (bench::worse) and each run's as locked_n8, locked_n4,
# static_phase_error_n8_ps, static_phase_error_n4_ps, with offset_drift_nN_ps, band_search_nN,
# band_nN, vint_reset_nN, vint_preset_nN and vint_lock_nN (VINT's time mean over the window); the
# N = 8 run's figures under the names they have always had (the offsets, fout, the deterministic
# period_pkpk_ps and ref_spur_dbc, power_mw) and the N = 4 run's with _n4; the characterisation's
# band by the same rule (band_char_nN) and the model's cold start with the controller
# (band_model_nN, vint_model_nN); runs the model from the comparison run's preset (band_cmp,
# vint_cmp_start, pump words, REF and enable times, the first FB edge after the enable) and
# compares the two (scripts/compare.tcl): phase_step_err_pct and n_step_err_pct, with the table
# loop_vs_model.txt for the overlay plot (and loop_offsets.txt, the comparison run's offset at each
# REF edge, for the lock-transient plot); and runs the model on from each lock run's preset to
# 5.3 us at its N: model_offset_end_nN_ps (the model's offset mean over the run's window) beside
# model_offset_settled_nN_ps (over the last 50 REF cycles before 5.3 us), how far each window
# still lies from the static value (note "Loop bench: the lock judged in runs of its own").
#
# Tolerance kept against commit c0152f7 (the characterisation with the kit's 40-device root buffer,
# PFD runs to 28 ns and more decks, the controller Verilated; its tolerances: scripts/char.tcl's
# header): cold_lock_us, bw_n4_mhz, bw_n8_mhz, peaking_n4_db and peaking_n8_db within one unit of
# their last printed digit (bw_n4_mhz 6.851 against 6.852 at ss, the rest equal at tt, ss and ff),
# every other figure of the model's within 0.4% or one unit of its last printed digit (spe_n7_ps
# 26.3 against 26.4 at ff, r_op_n4_ohm 259.04 against 259.02), the characterisation's figures
# (printed first) within scripts/char.tcl's tolerances; runs build/me/P-base-model-CORNER against
# P-new-model-CORNER.
# Run time of bench model (signoff sim, -j 1, processor time: user + system of the bench and its
# ngspice runs, two side by side in the characterisation; a loaded 8-core machine, load average
# 12 to 19, commit c0152f7 and this one run in turn): tt 121.4 s against 148.1 s, ss 104.3 against
# 123.9 s, ff 185.3 against 223.1 s; 123 s at tt for commit c0152f7 with the machine at load
# average 7 (build/me/model-base). Of the tt run's ngspice decks rerun one by one: the sweep
# 35.1 s, the passes' decks 19.5 and 21.7 s, q0 9.3 s, the core's 6.0 s, pfd 2.5 s, pumps 1.2 s;
# the model's part about 11 s. The kick runs add two runs to the second passes' deck: 7.2 / 6.8 /
# 8.4 s of processor time at tt / ss / ff for a deck of the two alone, rerun by hand from
# build/me/kick-CORNER (build/me/prof/CORNER-only); the whole bench at tt 116.1 s (build/me/kick-tt,
# a working tree before commit 49d38a1) and 109.6 s (build/me/kick2-tt, commit 1a23d95) against
# 111.6 s without them (build/me/base-tt, commit 7e53852), run in turn on the loaded machine (load
# average 6 to 12), every other figure the same (scripts/char.tcl's header); ss 127.8 s, ff 148.1 s
# with them (build/me/kick-ss, kick-ff, commit 49d38a1).
#
# Any failed simulation, missing file or unparsed line ends the bench with an ERROR line and a
# non-zero exit.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts char.tcl]
source [file join $root scripts loop_deck.tcl]
source [file join $root model model.tcl]
source [file join $root model response.tcl]
source [file join $root scripts edges.tcl]
source [file join $root scripts loop_figures.tcl]
source [file join $root scripts compare.tcl]

namespace eval bench {
    variable root $::root
}

proc bench::fail {msg} {
    return -code error -errorcode {BENCH FAULT} $msg
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc bench::emit {name value {fmt %.6g}} {
    puts [format "%s = $fmt" $name $value]
}

# The pump words by N, as the controller's table (rtl/ebb_pump_table.sv, or PATH) states them:
# every N from 4 to 8 exactly once, or an error (char::pump_table, the table's one reader).
proc bench::pump_table {{path {}}} {
    return [char::pump_table $path]
}

# The loop's linear operating point at band B and VINT V with the words ICPI, ICPP, for
# model/response.tcl: every figure from the model's own fitted block laws (model::point).
proc bench::point {params n band vint icpi icpp} {
    set pt [model::point $params $band $vint $icpi $icpp]
    dict set pt n $n
    dict set pt fref [dict get $params fref]
    return $pt
}

# The time where column NAME first rises through TH at or after T0, or "" when it never does.
proc bench::first_rise {data name th {t0 0}} {
    foreach t [edges::rising $data $name $th] {
        if {$t >= $t0} { return $t }
    }
    return ""
}

# The means of columns NAMES over [T0, T1] (samples, unweighted: the model's steps are bounded),
# in one pass over the rows: a dict name -> mean.
proc bench::means_over {data names t0 t1} {
    set ts [edges::column $data time]
    set first -1; set last -1
    for {set i 0} {$i < [llength $ts]} {incr i} {
        set t [lindex $ts $i]
        if {$t >= $t0 && $first < 0} { set first $i }
        if {$t <= $t1} { set last $i }
    }
    if {$first < 0 || $last < $first} { fail "no sample between $t0 and $t1" }
    set out {}
    foreach name $names {
        set sum 0.0
        foreach v [lrange [edges::column $data $name] $first $last] { set sum [expr {$sum + $v}] }
        dict set out $name [expr {$sum / ($last - $first + 1)}]
    }
    return $out
}

# The whole number that the 0/1-volt columns PREFIX3..PREFIX0 (or PREFIX2..PREFIX0) hold, from
# their means M: a bit is 1 above 0.5 V.
proc bench::word {m prefix bits} {
    set w 0
    for {set b [expr {$bits - 1}]} {$b >= 0} {incr b -1} {
        set w [expr {2 * $w + ([dict get $m v($prefix$b)] > 0.5)}]
    }
    return $w
}

# The model's step settings for the cold starts (model/model.tcl's OPTS): steps of up to 2 ns; FB
# rising edges within 10 ps (the lock criterion reads REF-to-FB offsets to 1 ns and their spread
# to 100 ps; the figures read the time of locked, the words and the mean VINT); no bound while UP
# or DN ramps (the pump bridges' breakpoints bound each ramp).
namespace eval bench {
    variable cold_step {tmax 2e-9 h_edge 10e-12 h_ramp 2e-9}
}

# One cold start of the model with the controller: reset, search, lock. The run ends 53 REF
# cycles after the controller asserts locked (the 50 cycles that the criterion reads, the FB edge
# after the last, and one to spare), or at TLOCK_MAX and 53 cycles when locked never rises.
# Returns a dict: t_lock (s), band, vint (mean over the 50 REF cycles after lock), the loop
# criterion's figures over those cycles, and the words that the controller drove.
proc bench::cold_start {dir params case n_expect target_mhz tlock_max} {
    variable cold_step
    set vdd [dict get $params vdd]
    set th [expr {$vdd / 2.0}]
    set tref [expr {1.0 / [dict get $params fref]}]
    set cols {v(ref) v(fb) v(vint) v(phi) v(locked) v(cal_fail)}
    foreach {prefix bits} {band 3 icpi 4 icpp 4 n 4} {
        for {set b 0} {$b < $bits} {incr b} { lappend cols v($prefix$b) }
    }
    set opts [dict merge [dict create logic 1 case $case tstop [expr {$tlock_max + 53 * $tref}] \
        fref [dict get $params fref] tref 5e-9 stop_after [list locked [expr {53 * $tref}]] \
        columns $cols] $cold_step]
    set file [model::run $dir cold_n$n_expect $params $opts]
    set data [edges::read_wrdata $file]
    set tlock [first_rise $data v(locked) 0.5]
    if {$tlock eq ""} { fail "cold start at N = $n_expect: the controller never asserted locked in $tlock_max s" }
    if {$tlock > $tlock_max} { fail "cold start at N = $n_expect: locked rose at [expr {$tlock*1e6}] us, after [expr {$tlock_max*1e6}] us" }
    if {[first_rise $data v(cal_fail) 0.5] ne ""} { fail "cold start at N = $n_expect: cal_fail rose" }
    set t1 [expr {$tlock + 51 * $tref}]
    if {$t1 > [lindex [edges::column $data time] end]} { fail "cold start at N = $n_expect: the run ends before 50 REF cycles after lock" }
    set ref {}; foreach t [edges::rising $data v(ref) $th] { if {$t >= $tlock && $t <= $t1} { lappend ref $t } }
    set fb {};  foreach t [edges::rising $data v(fb) $th] { if {$t <= $t1 + $tref} { lappend fb $t } }
    set clk [edges::phase_edges $data v(phi) $tlock $t1]
    set fig [loopfig::figures $ref $fb $clk [expr {$t1 + $tref}] $target_mhz [expr {1e-6 / $tref}] [llength $ref]]
    set r [dict create t_lock $tlock locked [dict get $fig locked] fig $fig]
    set cols {v(vint)}
    foreach {prefix bits} {band 3 icpi 4 icpp 4 n 4} {
        for {set b 0} {$b < $bits} {incr b} { lappend cols v($prefix$b) }
    }
    set m [means_over $data $cols $tlock $t1]
    foreach {prefix bits} {band 3 icpi 4 icpp 4 n 4} { dict set r $prefix [word $m $prefix $bits] }
    if {[dict get $r n] != $n_expect} { fail "cold start: the controller drove N = [dict get $r n], not $n_expect" }
    dict set r vint [dict get $m v(vint)]
    return $r
}

proc bench::model_bench {dir params} {
    set table [pump_table]
    set runs [dict create]
    # case 0: power-on defaults (N = 8); case 1: N = 4 written after reset (model/ebb_ctrl_cosim.v)
    foreach {n case} {8 0 4 1} {
        dict set runs $n [cold_start $dir $params $case $n [expr {100.0 * $n}] 20e-6]
    }
    set r8 [dict get $runs 8]
    if {![dict get $r8 locked]} {
        set f [dict get $r8 fig]
        fail [format "cold start at N = 8: locked rose at %.3f us but the loop criterion fails over the next 50 REF cycles (offset spread %.1f ps, largest %.1f ps, %.1f ppm)" \
            [expr {[dict get $r8 t_lock]*1e6}] [dict get $f offset_spread_ps] [dict get $f offset_abs_max_ps] [dict get $f fout_err_ppm]]
    }
    emit cold_lock_us [expr {[dict get $r8 t_lock] * 1e6}] %.4f
    foreach n {4 5 6 7 8} {
        lassign [dict get $table $n] icpi icpp
        if {[dict exists $runs $n]} {
            set r [dict get $runs $n]
            if {[dict get $r icpi] != $icpi || [dict get $r icpp] != $icpp} {
                fail "N = $n: the controller drove words [dict get $r icpi], [dict get $r icpp], the table says $icpi, $icpp"
            }
            set band [dict get $r band]
            set vint [dict get $r vint]
        } else {
            set k [lsearch -exact [dict get $params op_n] $n]
            if {$k < 0} { fail "the characterisation has no operating point for N = $n" }
            set band [lindex [dict get $params op_b] $k]
            set vint [lindex [dict get $params op_vint] $k]
        }
        set pt [point $params $n $band $vint $icpi $icpp]
        set fig [response::figures $pt]
        emit band_n$n $band %d
        emit vint_n$n $vint %.4f
        emit icpi_n$n $icpi %d
        emit icpp_n$n $icpp %d
        emit kv_n${n}_mhz_v [expr {[dict get $pt kv_hz_v] / 1e6}] %.1f
        emit i_i_n${n}_ua [expr {[dict get $pt i_i] * 1e6}] %.3f
        emit i_p_n${n}_ua [expr {[dict get $pt i_p] * 1e6}] %.1f
        emit r_op_n${n}_ohm [dict get $pt r_op] %.2f
        emit zeta_n$n [dict get $fig zeta] %.3f
        emit fn_n${n}_mhz [dict get $fig fn_mhz] %.3f
        emit bw_n${n}_mhz [dict get $fig bw_s_mhz] %.3f
        emit peaking_n${n}_db [dict get $fig peak_s_db] %.3f
        emit bw_n${n}_ct_mhz [dict get $fig bw_ct_mhz] %.3f
        emit peaking_n${n}_ct_db [dict get $fig peak_ct_db] %.3f
        emit pole_n${n}_mhz [dict get $fig pole_mhz] %.1f
        emit spe_n${n}_ps [expr {abs([dict get $pt q0_i]) / [dict get $pt i_i] * 1e12}] %.1f
    }
}

# ---- the transistor loop

# The loop bench's lock runs (benches/loop.sp made a deck by scripts/loop_deck.tcl), each in the
# band that the controller's band search and retries reach (the deck's own passes at the reset
# level): N the same throughout (the N step put after the run), the pump table's words for N, REF
# on the feedback edge (no lead: the comparison reads the comparison run alone, so each lock run
# starts at its lock point, as the supply bench's run does), to lock_tstop = 1.0 us, the window 0.5
# to 1.0 us, at most lock_tstep a step (25 ps: at 50 ps, 50 steps of the 400 MHz cycle, the N = 4
# run's static phase error read 5 ps more at tt). The comparison run is loop.sp's own (no options).
# Before, the N = 8 figures came from the comparison run itself, run on to 2.3 us so that its
# window opened 1.5 us after the N step, and N = 4's from a run with REF 1 ns ahead to 1.3 us: the
# windows' offsets still drifted there (N = 4: 2.0 / 7.3 / 1.2 ps at tt / ss / ff; from the lock
# point to 1.0 us: 1.9 / 0.9 / 0.9 ps; note "Loop bench: the N = 4 run from its lock point").
namespace eval bench {
    variable lock_tstop 1.0e-6
    variable lock_tstep 25e-12
}

# A lock run's options for loopdeck at N (4 or 8; the words from the pump table).
proc bench::loop_lock_options {n} {
    variable lock_tstop
    variable lock_tstep
    if {$n ni {4 8}} { fail "loop_lock_options: N = $n is not 4 or 8" }
    lassign [dict get [pump_table] $n] icpi icpp
    return [dict create icpi $icpi icpp $icpp n_start $n n_end $n t_nstep 10e-6 ref_lead 0 \
        tstop $lock_tstop tmeas 500e-9 tstep $lock_tstep]
}

# The comparison run's REF-to-FB offset at each REF edge, for the lock-transient plot
# (DIR/loop_offsets.txt, written as scripts/loop_figures.tcl writes it for a lock run).
proc bench::step_offsets {dir data th} {
    set ref [edges::rising $data v(ref) $th]
    loopfig::write_offsets $dir $ref [loopfig::offsets $ref [edges::rising $data v(fb) $th]]
}

# The model run on from lock run N's preset (its log LOG, its figures F) to model_settle at N.
proc bench::lock_tail {dir n params log f} {
    set o [loop_lock_options $n]
    return [model_tail $dir model_tail_n$n $params $log [dict get $f data] $n $n [dict get $o t_nstep] \
        [dict get $o tstop] [dict get $o icpi] [dict get $o icpp] [expr {100 * $n}]]
}

# benches/loop.sp as a deck of this run (scripts/loop_deck.tcl: the header, the cells of
# $SIGNOFF_NETLIST and the root buffer's kit cell in place of its .include lines of the leaf
# cells, the corner's vdd from the header in place of its own): the N = 8 run in DIR/loop.sp
# (no options), or with OPTIONS in PATH.
proc bench::loop_deck {dir {path {}} {options {}}} {
    if {$path eq ""} { set path [file join $dir loop.sp] }
    return [loopdeck::write $path [char::context $dir] $options]
}

# name = value lines that ngspice printed
proc bench::printed {log name} {
    set f [open $log]; set text [read $f]; close $f
    set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $text]
    if {[llength $found] == 0} { return "" }
    set v [lindex $found end]
    if {![string is double -strict $v]} { fail "$log: $name = \"$v\" is not a number" }
    return $v
}

proc bench::require_printed {log name} {
    set v [printed $log $name]
    if {$v eq ""} { fail "$log: ngspice printed no $name" }
    return $v
}

# ngspice -b DECK started in DIR, its output to LOG (both file names in DIR): the channel to
# finish_deck.
proc bench::start_deck {dir deck log} {
    return [open "|sh -c {cd '$dir' && exec ngspice -b '$deck' > '$log' 2>&1}" r]
}

# The run of CHAN ended; its log judged as the characterisation judges its own transistor decks
# (char::log_errors): a failed run or an error line fails.
proc bench::finish_deck {chan log what} {
    if {[catch {close $chan} msg]} { fail "$what's ngspice run failed: $msg; see $log" }
    foreach err [char::log_errors [char::read_text $log "$what's log"]] { fail "$what: $err" }
    return $log
}

# The worse of the two runs' figures: the lower of LOCKED values (0 fails), the larger of
# magnitudes. KIND locked or max; A and B numbers.
proc bench::worse {kind a b} {
    foreach v [list $a $b] {
        if {![string is double -strict $v]} { fail "worse: \"$v\" is not a number" }
    }
    switch -- $kind {
        locked { return [expr {min($a, $b)}] }
        max    { return [expr {max($a, $b)}] }
        default { fail "worse: unknown kind \"$kind\" (locked or max)" }
    }
}

# The time mean of column NAME of DATA over [T0, T1] (trapezoids over the samples, the parts cut
# by T0 and T1 interpolated): the transistor runs' steps are not uniform.
proc bench::time_mean {data name t0 t1} {
    if {!($t1 > $t0)} { fail "time_mean: the window $t0 to $t1 is empty" }
    set ts [edges::column $data time]
    set vs [edges::column $data $name]
    if {$t0 < [lindex $ts 0] || $t1 > [lindex $ts end]} {
        fail "time_mean: the window $t0 to $t1 s is not within the run's [lindex $ts 0] to [lindex $ts end] s"
    }
    set sum 0.0
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set ta [lindex $ts [expr {$i - 1}]]; set tb [lindex $ts $i]
        if {$tb <= $t0 || $ta >= $t1 || $tb <= $ta} { continue }
        set va [lindex $vs [expr {$i - 1}]]; set vb [lindex $vs $i]
        set a [expr {max($ta, $t0)}]; set b [expr {min($tb, $t1)}]
        set ya [expr {$va + ($vb - $va) * ($a - $ta) / ($tb - $ta)}]
        set yb [expr {$va + ($vb - $va) * ($b - $ta) / ($tb - $ta)}]
        set sum [expr {$sum + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# One run's figures (scripts/loop_figures.tcl over the last 50 REF cycles, in DIR) and what its
# deck's passes chose: a dict of the lock figures, band_search, band, vint_reset, vint_preset
# (vint_end, VINT for the target), vint_start, vint_lock (VINT's time mean over the window),
# power_mw, and data (the edge file's columns).
proc bench::loop_run_figures {dir log target_mhz} {
    set vdd [env SIGNOFF_VDD]
    set fig [loopfig::from_dir $dir $vdd $target_mhz 100 50]
    foreach {key name} {band_search band_search band band_preset vint_reset vint_reset
                        vint_preset vint_end vint_start vint_start power_mw power_mw} {
        dict set fig $key [require_printed $log $name]
    }
    set data [edges::read_wrdata [file join $dir loop_edges.txt]]
    dict set fig vint_lock [time_mean $data v(vint) [dict get $fig window_t0] [dict get $fig window_t1]]
    dict set fig data $data
    return $fig
}

# The figures of both runs: N = 8's under their own names (the meaning that they have always had:
# period_pkpk_ps, ref_spur_dbc, power_mw, the offsets and fout), the rows' locked and
# static_phase_error_ps as the worse of the two runs, and each run's with the suffix _n8 or _n4.
proc bench::emit_loop {f8 f4} {
    foreach {n f} [list 8 $f8 4 $f4] {
        emit band_search_n$n [expr {int(round([dict get $f band_search]))}] %d
        emit band_n$n [expr {int(round([dict get $f band]))}] %d
        emit vint_reset_n$n [dict get $f vint_reset] %.4f
        emit vint_preset_n$n [dict get $f vint_preset] %.4f
        emit vint_lock_n$n [dict get $f vint_lock] %.4f
        emit locked_n$n [dict get $f locked] %d
        emit static_phase_error_n${n}_ps [dict get $f static_phase_error_ps] %.3f
        emit offset_drift_n${n}_ps [dict get $f offset_drift_ps] %.3f
    }
    emit locked [worse locked [dict get $f8 locked] [dict get $f4 locked]] %d
    emit static_phase_error_ps [worse max [dict get $f8 static_phase_error_ps] [dict get $f4 static_phase_error_ps]] %.3f
    foreach name {offset_mean_ps offset_spread_ps offset_abs_max_ps} {
        emit $name [dict get $f8 $name] %.3f
    }
    emit fout_mhz [dict get $f8 fout_mhz] %.6f
    emit fout_err_ppm [dict get $f8 fout_err_ppm] %.3f
    # deterministic jitter of the noiseless runs (never random jitter)
    emit period_pkpk_ps [dict get $f8 period_pkpk_ps] %.3f
    emit ref_spur_dbc [dict get $f8 ref_spur_dbc] %.2f
    emit power_mw [dict get $f8 power_mw] %.4f
    foreach {name fmt} {offset_mean_ps %.3f offset_spread_ps %.3f offset_abs_max_ps %.3f} {
        emit [string map {_ps _n4_ps} $name] [dict get $f4 $name] $fmt
    }
    emit fout_n4_mhz [dict get $f4 fout_mhz] %.6f
    emit fout_err_n4_ppm [dict get $f4 fout_err_ppm] %.3f
    emit period_pkpk_n4_ps [dict get $f4 period_pkpk_ps] %.3f
    emit ref_spur_n4_dbc [dict get $f4 ref_spur_dbc] %.2f
    emit power_n4_mw [dict get $f4 power_mw] %.4f
}

# The model's REF-to-FB offset means (ps, signed) over the last 50 REF cycles before each time of
# ENDS, in the model run FILE (columns v(ref), v(fb), v(phi); edges at VDD / 2): how far a window
# at the transistor run's end still lies from the settled value, from the model.
proc bench::model_offsets {file vdd ends target_mhz} {
    set data [edges::read_wrdata $file]
    set th [expr {$vdd / 2.0}]
    set ref [edges::rising $data v(ref) $th]
    set fb [edges::rising $data v(fb) $th]
    set out {}
    foreach tend $ends {
        set r {}
        foreach t $ref { if {$t <= $tend} { lappend r $t } }
        if {[llength $r] < 52} { fail "$file: [llength $r] REF edges before $tend s" }
        set clk [edges::phase_edges $data v(phi) [lindex $r end-51] $tend]
        set fig [loopfig::figures $r $fb $clk $tend $target_mhz 100 50]
        lappend out [dict get $fig offset_mean_ps]
    }
    return $out
}

# The model from a transistor run's preset (its log LOG, its edges in DATA; N from N0 to N1 at
# T_N1), run to the settle time: the model's offset mean over the run's window (the run's end TEND)
# and over the last 50 REF cycles before model_settle.
namespace eval bench { variable model_settle 5.3e-6 }
proc bench::model_tail {dir name params log data n0 n1 t_n1 tend icpi icpp target_mhz} {
    variable model_settle
    set vdd [dict get $params vdd]
    set band [require_printed $log band_preset]
    set vp [require_printed $log vint_start]
    set tr [require_printed $log tr]
    set ten [require_printed $log ten_main]
    lassign [loop_words] - - - - tedge
    set tfb [first_rise $data v(fb) [expr {$vdd / 2.0}] $ten]
    if {$tfb eq ""} { fail "$log: no FB edge after the enable" }
    set f [model::run $dir $name $params [dict create logic 0 tstop $model_settle fref [dict get $params fref] \
        tref [expr {$tr + $tedge / 2.0}] band [expr {int($band)}] n $n0 n2 $n1 t_n2 $t_n1 t_en $ten \
        icpi $icpi icpp $icpp vint0 $vp t_fb0 $tfb]]
    return [model_offsets $f $vdd [list $tend $model_settle] $target_mhz]
}

proc bench::loop_bench {dir} {
    variable root
    # the model comparison's run (loop.sp's own values) in the run folder itself; the lock runs at
    # N = 8 and N = 4 in their folders
    loop_deck $dir
    foreach n {8 4} {
        set dirn($n) [file join $dir loop_n$n]
        file mkdir $dirn($n)
        loop_deck $dir [file join $dirn($n) loop.sp] [loop_lock_options $n]
        set logn($n) [file join $dirn($n) loop.log]
    }
    set logc [file join $dir loop.log]
    # two ngspice runs at a time at most: the N = 8 lock run beside the characterisation (one deck
    # at a time), the model's build and its cold starts, then beside the comparison run; the N = 4
    # lock run once the N = 8 one has ended
    set chan8 [start_deck $dirn(8) loop.sp loop.log]
    set params [char::run $dir 1]
    model::build $dir
    # the model's cold starts with the controller (bench model's), for the band and VINT where the
    # controller's own counts put the loop: printed beside the deck's choice (a few seconds of the
    # model)
    set cold [dict create]
    foreach {n case} {8 0 4 1} {
        dict set cold $n [cold_start $dir $params $case $n [expr {100.0 * $n}] 20e-6]
    }
    set chanc [start_deck $dir loop.sp loop.log]
    finish_deck $chan8 $logn(8) "the transistor loop at N = 8"
    set chan4 [start_deck $dirn(4) loop.sp loop.log]
    set f8 [loop_run_figures $dirn(8) $logn(8) 800]
    finish_deck $chanc $logc "the transistor loop's phase and N steps"
    # the model from the comparison run's preset
    set band [require_printed $logc band_preset]
    set vp [require_printed $logc vint_start]
    set tref [require_printed $logc tr]
    set ten [require_printed $logc ten_main]
    lassign [loop_words] icpi icpp t_nstep tstop tedge
    # the deck's REF pulse starts at tr; its VDD/2 crossing, which the model's tref names, is half
    # an edge later
    set tref [expr {$tref + $tedge / 2.0}]
    set th [expr {[env SIGNOFF_VDD] / 2.0}]
    set datac [edges::read_wrdata [file join $dir loop_edges.txt]]
    step_offsets $dir $datac $th
    set tfb [first_rise $datac v(fb) $th $ten]
    if {$tfb eq ""} { fail "the transistor loop's phase and N steps: no FB edge after the enable" }
    set mfile [model::run $dir model_loop $params [dict create logic 0 tstop $tstop fref [dict get $params fref] \
        tref $tref band [expr {int($band)}] n 7 n2 8 t_n2 $t_nstep t_en $ten icpi $icpi icpp $icpp vint0 $vp t_fb0 $tfb]]
    set cmp [compare::compare [file join $dir loop_edges.txt] $mfile $ten $t_nstep [env SIGNOFF_VDD] [file join $dir loop_vs_model.txt]]
    # the model run on from each lock run's preset to model_settle, at the run's N (N = 8's while
    # the N = 4 run goes on)
    set tail8 [lock_tail $dir 8 $params $logn(8) $f8]
    finish_deck $chan4 $logn(4) "the transistor loop at N = 4"
    set f4 [loop_run_figures $dirn(4) $logn(4) 400]
    set tail4 [lock_tail $dir 4 $params $logn(4) $f4]
    emit_loop $f8 $f4
    # the comparison run's preset: its band (the same search and passes as the N = 8 lock run's)
    # and VINT for 700 MHz, where its N = 7 starts
    emit band_cmp [expr {int(round($band))}] %d
    emit vint_cmp_start $vp %.4f
    foreach {n t} [list 8 $tail8 4 $tail4] {
        emit model_offset_end_n${n}_ps [lindex $t 0] %.3f
        emit model_offset_settled_n${n}_ps [lindex $t 1] %.3f
    }
    # the characterisation's choice by the same rule (scripts/char.tcl's operating points: the
    # band whose sweep frequency at its reset level is nearest the target), beside the deck's
    emit vint_reset_char [dict get $params vint_rst] %.4f
    foreach n {8 4} {
        set k [lsearch -exact [dict get $params op_n] $n]
        if {$k < 0} { fail "the characterisation has no operating point for N = $n" }
        emit band_char_n$n [lindex [dict get $params op_b] $k] %d
        emit band_model_n$n [dict get $cold $n band] %d
        emit vint_model_n$n [dict get $cold $n vint] %.4f
    }
    emit phase_step_err_pct [dict get $cmp phase_step_err_pct] %.2f
    emit n_step_err_pct [dict get $cmp n_step_err_pct] %.2f
}

# The loop deck's pump words, its N-step and stop times and REF's edge time, from its own .param
# lines.
proc bench::loop_words {} {
    foreach name {icpi icpp t_nstep tstop tedge} {
        lappend out [model::spice_number [char::loop_param $name]]
    }
    return $out
}

proc bench::main {argv} {
    if {[llength $argv] != 1 || [lindex $argv 0] ni {model loop}} {
        puts stderr "usage: tclsh benches/model.tcl model|loop"
        return 2
    }
    try {
        set dir [file normalize [env SIGNOFF_DIR]]
        if {[lindex $argv 0] eq "model"} {
            # the characterisation with its kick runs (their figures printed with the rest)
            set params [char::run $dir 2 kick]
            puts [char::figures $params]
            model::build $dir
            model_bench $dir $params
        } else {
            loop_bench $dir
        }
    } on error {msg} {
        puts "ERROR: $msg"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [bench::main $::argv]
}
