# ebb-anchor logic bench: the SystemVerilog control logic (rtl/) closed around the behavioural
# model, its directed cases and its reset test in Icarus. A command bench of signoff:
#
#   tclsh benches/logic.tcl          from the project's root, with SIGNOFF_DIR set (the run folder)
#
# (a) The model (model/model.tcl: Verilog-A oscillator and filter, XSPICE PFD, and ebb_ctrl
# Verilated through d_cosim with the register host of model/ebb_ctrl_cosim.v, whose program is
# chosen by its case) is built once in $SIGNOFF_DIR/model and run once for each run below, with
# the step settings lb::step (steps of up to 2 ns, FB rising edges within 10 ps, no bound while
# UP or DN ramps) and only the output columns that the run's cases read written. Block parameters:
# the characterisation's params.tcl files committed as test inputs (tests/cases/char/): params_tt
# (the typical corner; a case without a suffix uses it), params_ss and params_ff (the slow and
# fast corners; suffix @ss, @ff), params_ss_m40 and params_ff_125 (the VINT reset level's two ends
# over the specification's range: ss at -40 C and 1.71 V, ff at 125 C and 1.89 V; @ss_m40,
# @ff_125). The model is the same at every set; only its parameters change. Each file is made by
# scripts/logic_params.tcl from a named run of the characterisation (the model bench at that set)
# and names in its header the run, its commit and each netlist's hash; before any run the bench
# checks every file against the netlists of the build now (lp::check: build/xschem/*.spice,
# build/vco/ebb_vco.pex.spice, spice/ebb_pll_core.spice) and prints one line a set
# ("logic: params SET: run DIR, commit C, the build's netlists"); a file made from other netlists,
# or missing or garbled, ends the bench with an ERROR (rerun tclsh scripts/logic_params.tcl run
# SET). So the bench needs make netlists layout pex before it.
# The logic's settings that the expectations use are its defaults, read from rtl/ebb_ctrl.sv:
# W (search window), T_SET (settle after a band change), WL (lock window), K (good windows for
# lock), TOL (counts), TLOCK_W (lock timeout, windows), T_RST (VINT reset hold). With
# S = T_SET + W + 1 (one search step) the host's cycles of the sequence are: the search starts at
# 2 + T_RST, its windows end at 2 + T_RST + j S (j = 1..5), the PFD is enabled 3 cycles after the
# last, the lock timeout falls TLOCK_W WL cycles after the enable, a retry's PFD enable T_RST + 2
# after the timeout. A window of a loop at the target counts W/2 (or WL/2) fb/2 edges; one count
# is 2/W of the target in frequency. The host's cycles are model/ebb_ctrl_cosim.v's.
# Every check reads the model's waveform (the controller's outputs as 0/1 V columns, v(vint),
# v(ref), v(fb)) and the controller's lines in the ngspice log ("ebb_ctrl_cosim: cycle C ...":
# register reads, band-search windows, lock timeouts, output changes). Time 0 is the run's start;
# rst_n rises at 20 ns and the host's cycle C is the C-th REF rising edge after that (from 0);
# REF's first edge after it falls min(2 ns, a quarter period) after it.
# A run that ends at an event ends there by the model's stop_after: 60 REF cycles after locked
# rises (the checks read 50), or 20 after cal_fail rises; each run has a bound (tstop) past which
# the awaited event is late, and a case whose event does not come by then fails.
# Words used below: "phase lock at the end" is every REF-to-FB offset of the last 50 REF cycles
# within 1 ns; "in range" is VINT inside the control range (the parameters' vint_lo .. vint_hi);
# "the band rule for F" is logicb::band_rule: the band whose model frequency at the reset VINT
# (measured when vint_rst falls) is nearest F, or the next nearest when the two distances differ
# by less than two counts (4/W of F); f_b(V) is model::freq, band b at VINT = V; lo, hi are
# vint_lo, vint_hi; "fails with band B, slow S, STATUS X" is: the search's windows (at least 4)
# end in band B and the loop is released in it (vint_rst falls once, pfd_en rises once); exactly
# one lock timeout line, band B slow S, TLOCK_W WL (+-2) cycles after the PFD enable; cal_fail
# rises once, within 3 cycles of it; vint_rst rises and pfd_en falls there (the failure state),
# and stay so; locked never rises; the band at the end is B; STATUS (rd7..rd0, where the host
# rests at the end) reads X.
#
# Cases (host case, REF, run) and what each expects:
#   wiring          a small deck of its own (benches/logic/wiring.sp: ideal REF 100 MHz, FB 75 MHz,
#                   host case 3, 3.5 us): the controller says case 3; its first band-search window
#                   (band 4) counts 0.75 W/2 (24) +-1; the band columns read 4 then 2 in the first two
#                   windows; n, icpi, icpp read 8, 6, 9 at the end; each PUMP read equals the icpi
#                   and icpp columns at that time. (A swapped bit order, REF and FB, the fb/2
#                   count read as fb's, or the case wiring changes one of these.)
#   start_up        (case 0, N = 8, 100 MHz: 800 MHz; to locked + 60 cycles, bound 20 us after
#                   rst_n) vint_rst is high at rst_n's rise and falls once; pfd_en rises once,
#                   after the fall of vint_rst and after the search's last band change and last
#                   window; locked rises once after pfd_en, within 20 us of rst_n's rise (the
#                   specification's cold-start limit); lol and cal_fail stay 0; no lock timeout;
#                   VINT is within 10 mV of the parameters' vint_rst when the first search window
#                   starts and when vint_rst falls; every controller column is within 0.05 V of 0
#                   or 1 a quarter REF period after every REF edge; over the 50 REF cycles after
#                   locked rises every REF-to-FB offset is within 1 ns and their spread under
#                   100 ps (the loop bench's lock criterion: the loop has settled when locked
#                   rises). Also start_up@ss, start_up@ff, start_up@ss_m40, start_up@ff_125,
#                   without the level check (the levels are the model's bridges', the same at
#                   every set).
#   search_n8       (the same run) the band at the PFD enable is the band rule's for 800 MHz; in
#                   range and phase lock at the end. Also @ss, @ff, @ss_m40, @ff_125.
#   search_n4       (case 1, N = 4 written during the VINT reset hold, 100 MHz: 400 MHz) n reads 4
#                   from before the first search window to the end; the band rule for 400 MHz;
#                   locked rises once; cal_fail 0, no timeout; in range and phase lock at the end;
#                   icpi, icpp read the table's N = 4 row. Also @ss, @ff.
#   above           (case 0, REF 300 MHz: 2.4 GHz) the premise: 2.4 GHz > f_0(hi); fails with
#                   band 0, slow 1, STATUS 0x9C (VINT_RST, SEARCH_DONE, CAL_HIGH, CAL_FAIL).
#   below           (case 1, N = 4, the target 0.75 f_7(lo), REF a quarter of it) the premise:
#                   the target < f_7(lo); fails with band 7, slow 0, STATUS 0x94 (CAL_HIGH clear).
#                   Also @ss, @ff.
#   reach_top_in    (case 0, N = 8, the target 0.97 f_0(hi)) the search ends in band 0; locked
#                   rises once; no timeout; cal_fail 0; band 0 at the end; in range and phase lock
#                   at the end. Also @ss, @ff.
#   reach_top_out   (case 0, N = 8, the target 1.03 f_0(hi)) fails with band 0, slow 1, STATUS 0x9C.
#                   Also @ss, @ff.
#   reach_bottom_in (case 1, N = 4, the target 1.03 f_7(lo)) as reach_top_in with band 7.
#                   Also @ss, @ff.
#   reach_bottom_out (case 1, N = 4, the target 0.97 f_7(lo)) fails with band 7, slow 0, STATUS
#                   0x94. Also @ss, @ff.
#   top_far         (case 0, N = 8, the target f_0(hi) + 2 dF_P, dF_P = K_V R_OP I_P at band 0 and
#                   vint_hi with the table's words: what the proportional pump alone moves the
#                   frequency with the pump on for a whole cycle and VINT at the range's end)
#                   fails with band 0, slow 1, STATUS 0x9C. Also @ss, @ff.
#   bottom_far      (case 1, N = 4, the target f_7(lo) - 2 dF_P at band 7 and vint_lo) fails with
#                   band 7, slow 0, STATUS 0x94. Also @ss, @ff. (reach_top_out, reach_bottom_out
#                   and below lie within dF_P of the range's end: the model's proportional pump
#                   holds them there with VINT stopped at the end and a static phase error of ns,
#                   which the lock detector, counting edges, reads as locked: listed misses.)
#   retry           (case 0, N = 8, 100 MHz; REF steps half a cycle after the latest last search
#                   window, 2 + T_RST + 5 S, to F / 8: F = sqrt(f_b+1(lo) f_b(lo)), below what the
#                   searched band b, the band rule's for 800 MHz, reaches and above band b + 1's
#                   bottom; b = 7 would take F = sqrt(f_7(hi) f_6(hi)) and band 6) the premise:
#                   the band at the enable is b; exactly one timeout line, band b and the side
#                   (slow 0 for band b + 1), TLOCK_W WL (+-2) cycles after the enable; vint_rst
#                   rises there and falls again (no search window after it), pfd_en falls and rises
#                   again; locked rises once, after the second enable; cal_fail stays 0; band b + 1
#                   at the end; in range and phase lock at the end.
#   lol_stays       (case 4: auto-restart off, N = 8; REF steps from 100 to 150 MHz, +50%, at 9 us;
#                   to the host's cycle 1508) locked and lol clear just before the step; lol rises
#                   within 1 us of the step; it stays set until the host's write of STATUS 0x02 at
#                   its cycle 1500 and is clear at the end; vint_rst stays 0 and pfd_en 1 from the
#                   first release to the end (no restart, no timeout once locked); CTRL reads 0x00
#                   and LOL_COUNT 1.
#   lol_restart     (case 1: N = 4, auto-restart on; REF 100 to 150 MHz at 9 us, so the target goes
#                   from 400 to 600 MHz; 16 us) lol rises within 1 us of the step and stays set;
#                   vint_rst rises again within 0.1 us of it; a new search runs (at least 4
#                   windows after the step); vint_rst falls and pfd_en rises again; locked rises
#                   again; the band rule for 600 MHz; in range and phase lock at the end.
#   tracking        (case 4; REF 100 to 103 MHz, +3%, at 9 us; 12 us) a step that the loop follows
#                   is not a loss of lock: locked stays 1 and lol 0 from before the step to the end;
#                   phase lock at the end at the new REF.
#   registers       (case 2, 1 us) N written 3 then 9: each refused, N reads 8 after each, and
#                   STATUS has ERR_N (bit 5) set after each refused write and clear after the host
#                   clears it; the n columns read 8 from rst_n's rise until the accepted write of 7,
#                   then 7; N reads 7; ERR_N still set at the end (sticky).
#   pump_table      (case 3, 1 us) for N = 4 to 8 written in turn: N reads N, PUMP reads the words of
#                   the table below, and the n, icpi and icpp columns equal them at the read.
#   band_override   (case 5: BAND_OVR 0x83, 3 us) the band columns read 3 from the write to the
#                   end; no band-search window; pfd_en rises once, before the host's cycle 200;
#                   BAND_OVR reads 0x83 and BAND 0x43 (band 3 at the core, the search's 4 untouched).
#   pump_override   (case 6, 0.5 us) PUMP reads 0x5A with the override on and the icpi, icpp
#                   columns read 5 and 10; with it off PUMP reads 0x69 and the columns 6 and 9.
#   restart         (case 7: at its cycle 1000 the host writes N = 4, a restart by itself, and at
#                   1002 CTRL 0x81, the restart command; bound: the latest relock, K + 2 windows
#                   after the latest enable) locked before the write of N; vint_rst rises within 5
#                   REF cycles of it; a new search (at least 4 windows after the second write);
#                   locked falls and rises again; STATUS reads 0x80 at 1004 (VINT reset, the
#                   search flag cleared) and CTRL 0x01 at 1006 (AUTO_RESTART kept); the band rule
#                   for 400 MHz; lol stays 0 (a restart is not a loss of lock); n 4 at the end; in
#                   range and phase lock at the end.
#   n_while_locked  (case 8: N = 4 written at 1200 while locked; bound as restart) locked before
#                   it; vint_rst rises within 5 REF cycles of it; locked falls and rises again; a
#                   new search (at least 4 windows after it); STATUS at 1202 has VINT_RST set and
#                   SEARCH_DONE and CAL_FAIL clear (bits 7, 4, 2); N reads 4, LOL_COUNT 0;
#                   lol stays 0; the band rule for 400 MHz; in range and phase lock at the end.
#   restart_search  (case 9: CTRL 0x81 at 250, during the search; to locked + 60 cycles) CTRL reads
#                   0x01 at 252 and STATUS 0x80 at 254; no search window from the restart until
#                   T_RST + S - 2 cycles after it; the first window after it is band 4's, and at
#                   least 4 follow it; vint_rst falls once and pfd_en rises once, after them;
#                   locked rises once; cal_fail 0; the band rule for 800 MHz; phase lock at the end.
#   writes_search   (case 10: N = 4 at 250, during the search, and BAND_OVR 0x00 at 350, during the
#                   new VINT reset hold; to locked + 60 cycles) N reads 4 and BAND_OVR 0x00; no
#                   search window from 250 until T_RST + S - 2 cycles after 350; then at least 4,
#                   the first band 4's, all with n 4; vint_rst falls once, pfd_en rises once;
#                   locked rises once; the band rule for 400 MHz; phase lock at the end.
#   restart_keeps   (case 11: CTRL 0x00 at 4, auto-restart off; CTRL 0x80 at 1200, the restart
#                   command; bound as restart) locked before 1200; vint_rst rises within 5 REF
#                   cycles of it; a new search (at least 4 windows); locked falls and rises again;
#                   CTRL reads 0x00 at 1202 (AUTO_RESTART still off); STATUS 0x80 at 1204; lol
#                   stays 0; the band rule for 800 MHz; phase lock at the end.
#   restart_clears  (case 12: REF 300 MHz, 2.4 GHz, until half a cycle after the host's cycle 1200,
#                   then 100 MHz; CTRL 0x81 at 1402; to locked + 60 cycles) the sequence fails as
#                   in above (one timeout, band 0, slow 1; cal_fail rises) before 1200; STATUS
#                   reads 0x9C at 1400 and 0x80 at 1404 (CAL_FAIL and CAL_HIGH cleared by the
#                   restart); cal_fail falls within 5 REF cycles of the write; CTRL 0x01 at 1406;
#                   then a new search (at least 4 windows), locked rises once; the band rule for
#                   800 MHz; phase lock at the end.
#   pump table      (pump_table above expects the logic's table, restated here on purpose so that a
#                   change of the table is a change of its test): N 4: 6, 8; 5: 6, 8; 6: 6, 9;
#                   7: 6, 9; 8: 6, 9 (ICPI, ICPP).
#
# (b) Icarus (iverilog -g2012 with rtl/*.sv), in $SIGNOFF_DIR/reset and $SIGNOFF_DIR/directed:
#   reset_tb.sv     its count of output bits ever unknown after reset (the figure
#                   reset_unknown_outputs), and the case
#   reset_clocks_stopped  its line reset_clocks_stopped_wrong = N (output bits not at their reset
#                   values while rst_n is low with both clocks stopped) reads 0.
#   directed_tb.sv  each of its case lines is the case directed:NAME (PASS or FAIL as it says); its
#                   summary lines directed_cases and directed_failures must match its case lines
#                   (else the bench stops with an ERROR).
#
# Known misses: benches/logic/known_misses.txt lists cases ("NAME reason" a line) that fail for a
# cause stated there. A listed case that fails prints "logic: case NAME MISS (listed): reason" and
# counts in misses, not in failures; a listed case that passes is a FAIL ("listed as a miss but
# passes"), and so is a listed name that no case has.
#
# Prints: one line "logic: case NAME PASS", "logic: case NAME FAIL: what" or "logic: case NAME
# MISS (listed): reason" a case, in the order above (a failed case stays in and counts), then
#   failures = F                cases that failed (misses not among them)
#   cases = C                   cases run
#   misses = M                  listed cases that failed
#   unreachable_flagged = 0|1   1 when above and bottom_far (the typical parameters) each end
#                               in cal_fail with the right side (CAL_HIGH 1 above, 0 below)
#   reset_unknown_outputs = N   the reset test's count
# Any tool failure (a missing tool or input, an ngspice, Verilator or Icarus error, a missing or
# garbled output) prints an ERROR line and exits non-zero.
# Runs: the model runs two at a time (three on a machine of 6 cores or more; each a child tclsh
# of this script, --run, that runs one ngspice), the bench reading a finished run's waveform while
# at most one other runs (two on the wider pool), so that no more than two (three) processes work
# at once. Run time on the loaded 8-core machine (build/logic/RUN2,
# commit 1d52abf): 5.6 processor minutes (ngspice 214 s over the 38 runs, the longest 12 s; reading
# and judging the waveforms 103 s; the build and Icarus the rest), 3.1 minutes wall; under the
# planted band_search_compare, whose runs go to their bounds, 7.1 processor minutes. On the
# parameter files of the current netlists (signoff sim signoff/pll.toml logic -j 1, GNU time, the
# machine loaded at 18 to 23): build/me/logic-A (commit 16aeaca) 4.9 processor minutes, 4.2 wall
# (ngspice 167 s over the 44 runs, the longest 9.1 s; the model build 8 s); build/me/logic-B
# (commit 4a4814d, with the parameter check) 5.5 and 4.2 (ngspice 183 s). Reading the waveforms
# (edges::read_wrdata, 35 to 54 MB of text for the longest runs, about 1.7 s of one core for a 35
# MB file on its own) is most of the bench's own time.
# Tolerance: the printed figures are counts (failures, cases, misses, unreachable_flagged,
# reset_unknown_outputs) and are kept exact; a change that makes the bench cheaper must leave
# every case's verdict as it was (the case lines' PASS, FAIL and MISS the same).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]
source [file join $root scripts edges.tcl]
source [file join $root benches logic lib.tcl]
if {[lindex $argv 0] ni {--run --wiring --icarus} && [catch {source [file join $root scripts logic_params.tcl]} msg]} {
    puts "ERROR: logic bench: $msg"
    exit 1
}

namespace eval lb {
    variable root $::root
    variable script [file normalize [info script]]
    variable dir {}
    variable rundir {}
    variable change_cache
    array set change_cache {}
    variable results {}      ;# name -> {probs}, in record order
    variable misses {}       ;# name -> reason (known_misses.txt)
    variable sets {tt ss ff ss_m40 ff_125}
    variable P               ;# set -> params dict
    array set P {}
    variable flags {}        ;# above, below -> 0|1
    variable reset_count {}
    # the logic's defaults that the expectations use: read from rtl/ebb_ctrl.sv by lb::main
    variable W {}
    variable T_SET {}
    variable WL {}
    variable K {}
    variable TOL {}
    variable TLOCK_W {}
    variable T_RST {}
    # the pump table, restated (ICPI ICPP by N)
    variable table {4 {6 8} 5 {6 8} 6 {6 9} 7 {6 9} 8 {6 9}}
    variable t_rstn 20e-9
    # the model's step settings for every run (model/model.tcl's OPTS): steps of up to 2 ns; FB
    # rising edges within 10 ps (the checks read REF-to-FB offsets to 1 ns and their spread to
    # 100 ps); no bound while UP or DN ramps (the pump bridges' breakpoints bound each ramp)
    variable step {tmax 2e-9 h_edge 10e-12 h_ramp 2e-9}
    variable band_cols {v(band2) v(band1) v(band0)}
    variable n_cols {v(n3) v(n2) v(n1) v(n0)}
    variable icpi_cols {v(icpi3) v(icpi2) v(icpi1) v(icpi0)}
    variable icpp_cols {v(icpp3) v(icpp2) v(icpp1) v(icpp0)}
    variable rd_cols {v(rd7) v(rd6) v(rd5) v(rd4) v(rd3) v(rd2) v(rd1) v(rd0)}
    variable ctrl_cols {v(band2) v(band1) v(band0) v(n3) v(n2) v(n1) v(n0) v(icpi3) v(icpi2)
        v(icpi1) v(icpi0) v(icpp3) v(icpp2) v(icpp1) v(icpp0) v(vint_rst) v(pfd_en) v(locked)
        v(lol) v(cal_fail) v(rd7) v(rd6) v(rd5) v(rd4) v(rd3) v(rd2) v(rd1) v(rd0) v(done)}
    # the job pool
    variable jobs {}         ;# id -> {cmd ... done 0|1 rc out wall}
    variable queue {}
    variable running {}
    variable finished {}
    variable units {}        ;# list of {jobs eval}
    variable wake 0
    # the pool's width: two runs at once, three on a machine of 6 cores or more (nproc: a taskset
    # counts), where a planted slip's rerun of this bench otherwise ends the sign-off alone
    variable max_jobs [expr {[catch {exec nproc} ncores] || ![string is integer -strict $ncores] || $ncores < 6 ? 2 : 3}]
    variable judge_ms 0
}

proc lb::fail {msg} {
    return -code error -errorcode {LB FAULT} $msg
}

proc lb::fmt {x} { format %.4g $x }
proc lb::us {t} { format %.3f [expr {$t * 1e6}] }
proc lb::mhz {f} { format %.4g [expr {$f / 1e6}] }
proc lb::hex {v} { format 0x%02X $v }

proc lb::p {set key} {
    variable P
    if {![dict exists $P($set) $key]} {
        fail "the parameters $set lack $key"
    }
    return [dict get $P($set) $key]
}

proc lb::f {set band vint} {
    variable P
    model::freq $P($set) $band $vint
}

# ---- the sequence's host cycles (from the RTL's defaults)

proc lb::step_cycles {} {
    variable T_SET
    variable W
    expr {$T_SET + $W + 1}
}

# the host cycle at which the search's J-th window ends
proc lb::c_window {j} {
    variable T_RST
    expr {2 + $T_RST + $j * [step_cycles]}
}

# the PFD enable after a search of NWIN windows
proc lb::c_enable {nwin} {
    expr {[c_window $nwin] + 3}
}

# ---- REF's edges and the times of host cycles, planned before a run

# REF's first rising edge: min(2 ns, a quarter period) after rst_n's rise
proc lb::tref_for {fref} {
    variable t_rstn
    set T [expr {1.0 / $fref}]
    set d [expr {min(2e-9, 0.25 * $T)}]
    set t [expr {fmod($t_rstn + $d, $T)}]
    if {$t < 25e-12} {
        set t [expr {$t + $T}]
    }
    return $t
}

# The planned time of host cycle C: REF at FREF from rst_n's rise, or FREF2 from T2 on.
proc lb::tplan {fref c {fref2 {}} {t2 {}}} {
    variable t_rstn
    set t0 [expr {$t_rstn + min(2e-9, 0.25 / $fref)}]
    set t [expr {$t0 + $c / $fref}]
    if {$fref2 ne "" && $t > $t2} {
        set c2 [expr {($t2 - $t0) * $fref}]
        set t [expr {$t2 + ($c - $c2) / $fref2}]
    }
    return $t
}

# ---- runs

# A model run of parameter set SET: the job's id and its OPTS (with the step settings, REF's
# first edge, the columns COLS besides v(ref) and v(fb)).
proc lb::model_job {name set opts cols} {
    variable dir
    variable step
    variable root
    variable script
    set opts [dict merge $opts $step]
    if {![dict exists $opts tref]} {
        dict set opts tref [tref_for [dict get $opts fref]]
    }
    dict set opts columns [concat {v(ref) v(fb)} $cols]
    set file [file join $root tests cases char params_$set.tcl]
    set id "$name.$set"
    add_job $id [list [info nameofexecutable] $script --run $dir $id $file $opts] \
        [dict create kind model name $id set $set opts $opts]
    return $id
}

proc lb::add_job {id cmd info} {
    variable jobs
    variable queue
    if {[dict exists $jobs $id]} {
        fail "job $id twice"
    }
    dict set jobs $id [dict merge $info [dict create cmd $cmd done 0]]
    lappend queue $id
}

# A unit: the jobs it waits for and the script that evaluates them (its cases), run in lb with
# the variable r set to the dict of loaded runs (job id -> run).
proc lb::unit {ids script} {
    variable units
    lappend units [dict create ids $ids script $script done 0]
}

# Loads a finished model run: {name set params data lines refs fbs tend}.
proc lb::load {id} {
    variable jobs
    variable dir
    variable P
    variable t_rstn
    set j [dict get $jobs $id]
    set path [file join $dir $id.txt]
    set data [edges::read_wrdata $path]
    set lines [logicb::cosim_parse [file join $dir $id.log]]
    set set [dict get $j set]
    set vdd [p $set vdd]
    set refs [logicb::edges_after $data v(ref) [expr {0.5 * $vdd}] $t_rstn]
    set fbs [edges::rising $data v(fb) [expr {0.5 * $vdd}]]
    set ts [lindex [dict get $data columns] 0]
    return [dict create name $id set $set params $P($set) data $data lines $lines refs $refs \
                fbs $fbs tend [lindex $ts end] opts [dict get $j opts]]
}

proc lb::forget {id} {
    variable change_cache
    array unset change_cache "$id,*"
}

# The time of the host's cycle C.
proc lb::tcyc {r c} {
    set refs [dict get $r refs]
    if {$c < 0 || $c >= [llength $refs]} {
        fail "[dict get $r name]: the host's cycle $c is outside the run"
    }
    return [lindex $refs $c]
}

# The host cycle of time T: the number of REF edges at or before it, less one.
proc lb::cyc_at {r t} {
    expr {[lsearch -real -sorted -bisect [dict get $r refs] $t]}
}

# The level changes of a 0/1 column after time T (a list of {t v}).
proc lb::after {r col t} {
    variable change_cache
    set key "[dict get $r name],$col"
    if {![info exists change_cache($key)]} {
        set change_cache($key) [logicb::changes [dict get $r data] $col]
    }
    set out {}
    foreach ch $change_cache($key) {
        if {[lindex $ch 0] > $t} {
            lappend out $ch
        }
    }
    return $out
}

proc lb::lev {r col t} { logicb::level [dict get $r data] $col $t }

proc lb::word {r cols t} { logicb::word [dict get $r data] $cols $t }

proc lb::vint {r t} { logicb::value_at [dict get $r data] v(vint) $t }

proc lb::pick {r kind args} { logicb::pick [dict get $r lines] $kind {*}$args }

# Problems of phase lock over the REF edges in [T0, T1]: every offset within 1 ns and, when
# SPREAD is given, their spread under it.
proc lb::phase_problems {r t0 t1 {spread {}}} {
    set refs {}
    foreach t [dict get $r refs] {
        if {$t >= $t0 && $t <= $t1} {
            lappend refs $t
        }
    }
    if {[llength $refs] < 10} {
        return [list "fewer than 10 REF edges between [us $t0] and [us $t1] us"]
    }
    set off [logicb::offsets $refs [dict get $r fbs]]
    set lo [::tcl::mathfunc::min {*}$off]
    set hi [::tcl::mathfunc::max {*}$off]
    set out {}
    if {$lo < -1e-9 || $hi > 1e-9} {
        lappend out "REF-to-FB offsets [fmt [expr {$lo * 1e9}]] to [fmt [expr {$hi * 1e9}]] ns between [us $t0] and [us $t1] us (not within 1 ns)"
    }
    if {$spread ne "" && $hi - $lo > $spread} {
        lappend out "REF-to-FB offsets spread [fmt [expr {($hi - $lo) * 1e12}]] ps over the 50 REF cycles after locked (not under [fmt [expr {$spread * 1e12}]] ps)"
    }
    return $out
}

# Phase lock at the end: the last 50 REF cycles.
proc lb::end_lock_problems {r} {
    set refs [dict get $r refs]
    set m [llength $refs]
    if {$m < 52} {
        return [list "fewer than 51 REF edges in the run"]
    }
    phase_problems $r [lindex $refs [expr {$m - 51}]] [lindex $refs end-1]
}

proc lb::band_problems {r band ftarget vrst} {
    variable W
    set why [logicb::band_rule [dict get $r params] $band $ftarget $vrst $W]
    if {$why eq ""} {
        return {}
    }
    return [list $why]
}

proc lb::range_problems {r v what} {
    set lo [p [dict get $r set] vint_lo]
    set hi [p [dict get $r set] vint_hi]
    if {$v < $lo || $v > $hi} {
        return [list "VINT [fmt $v] V $what, outside the control range [fmt $lo] to [fmt $hi] V"]
    }
    return {}
}

proc lb::end_range_problems {r} {
    set tend [lindex [dict get $r refs] end]
    range_problems $r [vint $r $tend] "at the end"
}

# The single change of COL after T to level V: its time, or {} (with a problem added to the
# caller's list named by PVAR) when there is not exactly one change, to V.
proc lb::one_change {r col t v pvar} {
    upvar 1 $pvar probs
    set ch [after $r $col $t]
    if {[llength $ch] != 1 || [lindex $ch 0 1] != $v} {
        lappend probs "$col changes [llength $ch] times after [us $t] us (once, to $v, expected): [lrange $ch 0 5]"
        return {}
    }
    return [lindex $ch 0 0]
}

# The changes of COL after T must go to the levels LEVELS in turn: their times, or {} (with a
# problem) when they do not.
proc lb::changes_are {r col t levels pvar} {
    upvar 1 $pvar probs
    set ch [after $r $col $t]
    set got [lmap c $ch {lindex $c 1}]
    if {$got ne $levels} {
        lappend probs "$col after [us $t] us goes to [join $got {, }] ([join $levels {, }] expected)"
        return {}
    }
    return [lmap c $ch {lindex $c 0}]
}

proc lb::stays {r col t v pvar} {
    upvar 1 $pvar probs
    if {[lev $r $col $t] != $v} {
        lappend probs "$col is not $v at [us $t] us"
    }
    set ch [after $r $col $t]
    if {[llength $ch] != 0} {
        lappend probs "$col does not stay $v after [us $t] us: it changes at [us [lindex $ch 0 0]] us"
    }
}

proc lb::reads {r addr} {
    set out {}
    foreach d [pick $r read addr $addr] {
        lappend out [dict get $d data]
    }
    return $out
}

# The value of the read of ADDR at host cycle C (the read's line comes two cycles later), or {}.
proc lb::read_at {r addr c} {
    foreach d [pick $r read addr $addr] {
        if {[dict get $d cycle] == $c + 2} {
            return [dict get $d data]
        }
    }
    return {}
}

proc lb::expect_read {r addr c want what pvar} {
    upvar 1 $pvar probs
    set v [read_at $r $addr $c]
    if {$v eq ""} {
        lappend probs "no read of $what at the host's cycle $c"
    } elseif {$v != $want} {
        lappend probs "$what reads [hex $v] at the host's cycle $c ([hex $want] expected)"
    }
}

# The cycle of the controller's state line where pfd_en first rises after host cycle C0, or {}.
proc lb::c_en_after {r c0} {
    foreach d [pick $r state pfd_en 1] {
        if {[dict get $d cycle] > $c0} {
            return [dict get $d cycle]
        }
    }
    return {}
}

proc lb::windows_after {r c0 {c1 {}}} {
    set out {}
    foreach d [pick $r search] {
        set c [dict get $d cycle]
        if {$c > $c0 && ($c1 eq "" || $c <= $c1)} {
            lappend out $d
        }
    }
    return $out
}

# ---- case record

proc lb::record {name probs} {
    variable results
    if {[dict exists $results $name]} {
        fail "case $name recorded twice"
    }
    dict set results $name $probs
}

# ---- the cases

proc lb::case_wiring {} {
    variable root
    variable dir
    variable W
    variable n_cols
    variable icpi_cols
    variable icpp_cols
    variable band_cols
    set log [file join $dir wiring.log]
    set f [open $log]; set text [read $f]; close $f
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)|aborted|timestep too small} $line]} {
            fail "ngspice reported in $log: $line"
        }
    }
    if {![file exists [file join $dir wiring.txt]]} {
        fail "ngspice wrote no wiring.txt; see $log"
    }
    set data [edges::read_wrdata [file join $dir wiring.txt]]
    set lines [logicb::cosim_parse $log]
    set refs [logicb::edges_after $data v(ref_a) 0.5 20e-9]
    set r [dict create name wiring data $data lines $lines refs $refs fbs {} tend 3.5e-6]
    set probs {}
    if {[llength [logicb::pick $lines start case 3]] != 1} {
        lappend probs "the controller does not say case 3 (case bits miswired)"
    }
    set s [logicb::pick $lines search]
    set c24 [expr {0.75 * $W / 2}]
    if {[llength $s] < 2} {
        lappend probs "fewer than 2 band-search windows"
    } else {
        set d0 [lindex $s 0]
        if {[dict get $d0 band] != 4 || abs([dict get $d0 count] - $c24) > 1} {
            lappend probs "first window: band [dict get $d0 band] count [dict get $d0 count] (band 4, [fmt $c24] +-1 expected)"
        }
        # band columns in the middle of each of the first two windows
        foreach d [lrange $s 0 1] want {4 2} {
            set t [tcyc $r [expr {[dict get $d cycle] - $W / 2}]]
            set b [word $r $band_cols $t]
            if {$b != $want} {
                lappend probs "band columns read $b in a window of band $want"
            }
        }
    }
    set tend [lindex $refs end]
    foreach cols [list $n_cols $icpi_cols $icpp_cols] want {8 6 9} what {n icpi icpp} {
        set v [word $r $cols $tend]
        if {$v != $want} {
            lappend probs "$what columns read $v at the end ($want expected)"
        }
    }
    foreach d [logicb::pick $lines read addr 6] {
        set t [tcyc $r [dict get $d cycle]]
        set w [expr {16 * [word $r $icpi_cols $t] + [word $r $icpp_cols $t]}]
        if {$w != [dict get $d data]} {
            lappend probs "PUMP read [hex [dict get $d data]] but the columns hold [hex $w] at cycle [dict get $d cycle]"
        }
    }
    record wiring $probs
}

# start_up and search_n8 from one run (case 0, N = 8, 100 MHz); SUF is the case names' suffix.
proc lb::case_start_up {r suf clean} {
    variable W
    variable ctrl_cols
    variable band_cols
    variable t_rstn
    set probs {}
    set t_rel [one_change $r v(vint_rst) $t_rstn 0 probs]
    if {[lev $r v(vint_rst) $t_rstn] != 1} {
        lappend probs "vint_rst is not high at rst_n's rise"
    }
    set t_en [one_change $r v(pfd_en) $t_rstn 1 probs]
    set t_lock [one_change $r v(locked) $t_rstn 1 probs]
    stays $r v(lol) $t_rstn 0 probs
    stays $r v(cal_fail) $t_rstn 0 probs
    if {[llength [pick $r timeout]] > 0} {
        lappend probs "[llength [pick $r timeout]] lock timeouts"
    }
    set wins [pick $r search]
    if {[llength $wins] < 4} {
        lappend probs "[llength $wins] band-search windows (at least 4 expected)"
    }
    set bands {}
    foreach ch [logicb::word_changes [dict get $r data] $band_cols] {
        if {[lindex $ch 0] > $t_rstn} {
            lappend bands $ch
        }
    }
    if {$t_rel ne "" && $t_en ne ""} {
        if {$t_en < $t_rel} {
            lappend probs "pfd_en rises at [us $t_en] us, before vint_rst falls at [us $t_rel] us"
        }
        if {[llength $bands] > 0 && [lindex $bands end 0] > $t_en} {
            lappend probs "the band changes at [us [lindex $bands end 0]] us, after pfd_en rises"
        }
        if {[llength $wins] > 0 && [tcyc $r [dict get [lindex $wins end] cycle]] > $t_en} {
            lappend probs "a band-search window ends after pfd_en rises"
        }
    }
    if {$t_lock ne "" && $t_en ne ""} {
        if {$t_lock < $t_en} {
            lappend probs "locked rises before pfd_en"
        }
        if {$t_lock - $t_rstn > 20e-6} {
            lappend probs "locked [us [expr {$t_lock - $t_rstn}]] us after rst_n's rise (20 us at most)"
        }
    }
    set vr [p [dict get $r set] vint_rst]
    if {[llength $wins] > 0} {
        set tw [tcyc $r [expr {[dict get [lindex $wins 0] cycle] - $W}]]
        if {abs([vint $r $tw] - $vr) > 0.01} {
            lappend probs "VINT [fmt [vint $r $tw]] V when the first search window starts ([fmt $vr] V +-10 mV expected)"
        }
    }
    if {$t_rel ne ""} {
        set vrel [vint $r [expr {$t_rel - 1e-9}]]
        if {abs($vrel - $vr) > 0.01} {
            lappend probs "VINT [fmt $vrel] V when vint_rst falls ([fmt $vr] V +-10 mV expected)"
        }
    }
    if {$clean} {
        set fref [dict get $r opts fref]
        set ts {}
        foreach t [lrange [dict get $r refs] 0 end-1] {
            lappend ts [expr {$t + 0.25 / $fref}]
        }
        set bad [logicb::unclean [dict get $r data] $ctrl_cols $ts]
        if {$bad > 0} {
            lappend probs "$bad controller levels not within 0.05 V of 0 or 1 a quarter period after REF edges"
        }
    }
    if {$t_lock ne ""} {
        set refs [dict get $r refs]
        set i [lsearch -real -sorted -bisect $refs $t_lock]
        if {$i + 51 < [llength $refs]} {
            lappend probs {*}[phase_problems $r [lindex $refs [expr {$i + 1}]] [lindex $refs [expr {$i + 50}]] 100e-12]
        } else {
            lappend probs "fewer than 50 REF cycles after locked rises"
        }
        puts "logic: start_up$suf: locked [us [expr {$t_lock - $t_rstn}]] us after rst_n"
    }
    record start_up$suf $probs

    set probs {}
    if {$t_en eq "" || $t_rel eq ""} {
        lappend probs "no single PFD enable and VINT release to judge the band at"
    } else {
        set band [word $r $band_cols $t_en]
        set vrel [vint $r [expr {$t_rel - 1e-9}]]
        lappend probs {*}[band_problems $r $band 800e6 $vrel]
        puts "logic: search_n8$suf: band $band, reset VINT [fmt $vrel] V"
    }
    lappend probs {*}[end_range_problems $r]
    lappend probs {*}[end_lock_problems $r]
    record search_n8$suf $probs
}

proc lb::case_search_n4 {r suf} {
    variable W
    variable band_cols
    variable n_cols
    variable icpi_cols
    variable icpp_cols
    variable table
    variable t_rstn
    set probs {}
    set wins [pick $r search]
    if {[llength $wins] < 4} {
        lappend probs "[llength $wins] band-search windows (at least 4 expected)"
    } else {
        set tw [tcyc $r [expr {[dict get [lindex $wins 0] cycle] - $W}]]
        if {[word $r $n_cols $tw] != 4} {
            lappend probs "n reads [word $r $n_cols $tw] when the first search window starts (4 expected)"
        }
        foreach ch [logicb::word_changes [dict get $r data] $n_cols] {
            if {[lindex $ch 0] > $tw} {
                lappend probs "n changes to [lindex $ch 1] at [us [lindex $ch 0]] us"
            }
        }
    }
    set t_rel [one_change $r v(vint_rst) $t_rstn 0 probs]
    set t_en [one_change $r v(pfd_en) $t_rstn 1 probs]
    set t_lock [one_change $r v(locked) $t_rstn 1 probs]
    stays $r v(cal_fail) $t_rstn 0 probs
    if {[llength [pick $r timeout]] > 0} {
        lappend probs "[llength [pick $r timeout]] lock timeouts"
    }
    if {$t_en ne "" && $t_rel ne ""} {
        set band [word $r $band_cols $t_en]
        set vrel [vint $r [expr {$t_rel - 1e-9}]]
        lappend probs {*}[band_problems $r $band 400e6 $vrel]
        puts "logic: search_n4$suf: band $band, reset VINT [fmt $vrel] V"
    }
    set tend [lindex [dict get $r refs] end]
    lappend probs {*}[end_range_problems $r]
    lappend probs {*}[end_lock_problems $r]
    lassign [dict get $table 4] wi wp
    if {[word $r $icpi_cols $tend] != $wi || [word $r $icpp_cols $tend] != $wp} {
        lappend probs "icpi, icpp read [word $r $icpi_cols $tend], [word $r $icpp_cols $tend] ($wi, $wp expected)"
    }
    record search_n4$suf $probs
}

# The calibration's failure: the search ends in BAND, one lock timeout with SLOW, the failure
# state, STATUS reading STATUS at the end. PROBS: the premise's problems. Returns 1 when cal_fail
# rose with CAL_HIGH equal to SLOW (the right side).
proc lb::fail_problems {r band slow status pvar {c_after 0}} {
    upvar 1 $pvar probs
    variable band_cols
    variable rd_cols
    variable TLOCK_W
    variable WL
    variable t_rstn
    # from the host's cycle C_AFTER, or a quarter REF period after cycle 0: the Verilated
    # controller's outputs read 0 until its first input event, which at REF under 45 MHz is
    # cycle 0's REF edge, 2 ns after rst_n's rise (no REF edge comes before it)
    if {$c_after > 0} {
        set t0 [tcyc $r $c_after]
    } else {
        set t0 [expr {[tcyc $r 0] + 0.25 * ([tcyc $r 1] - [tcyc $r 0])}]
        if {[lev $r v(vint_rst) $t0] != 1} {
            lappend probs "vint_rst is not high a quarter REF period after the host's cycle 0"
        }
    }
    set wins [windows_after $r $c_after]
    if {[llength $wins] < 4} {
        lappend probs "[llength $wins] band-search windows (at least 4 expected)"
    } elseif {[dict get [lindex $wins end] band] != $band && [dict get [lindex $wins end] band] != $band + 1} {
        lappend probs "the search's last window is band [dict get [lindex $wins end] band]"
    }
    set trel [changes_are $r v(vint_rst) $t0 {0 1} probs]
    set ten [changes_are $r v(pfd_en) $t0 {1 0} probs]
    if {$trel ne ""} {
        set b [word $r $band_cols [lindex $trel 0]]
        if {$b != $band} {
            lappend probs "the loop is released in band $b ($band expected)"
        }
    }
    stays $r v(locked) $t0 0 probs
    set tos {}
    foreach d [pick $r timeout] {
        if {[dict get $d cycle] > $c_after} {
            lappend tos $d
        }
    }
    set c_en [c_en_after $r $c_after]
    set flagged 0
    if {[llength $tos] != 1} {
        lappend probs "[llength $tos] lock timeouts (one expected): [lmap d $tos {dict get $d cycle}]"
    } else {
        set d [lindex $tos 0]
        set c_to [dict get $d cycle]
        if {[dict get $d band] != $band || [dict get $d slow] != $slow} {
            lappend probs "the timeout says band [dict get $d band] slow [dict get $d slow] (band $band slow $slow expected)"
        }
        if {$c_en eq "" || abs($c_to - $c_en - $TLOCK_W * $WL) > 2} {
            lappend probs "the timeout at the host's cycle $c_to, [expr {$c_en eq "" ? "with no PFD enable" : "[expr {$c_to - $c_en}] cycles after the PFD enable"}] ([expr {$TLOCK_W * $WL}] +-2 expected)"
        }
        set tf [one_change $r v(cal_fail) $t0 1 probs]
        if {$tf ne ""} {
            set cf [cyc_at $r $tf]
            if {$cf < $c_to || $cf > $c_to + 3} {
                lappend probs "cal_fail rises at the host's cycle $cf, not within 3 cycles of the timeout at $c_to"
            }
            set st [word $r $rd_cols [lindex [dict get $r refs] end]]
            if {(($st >> 3) & 1) == $slow} {
                set flagged 1
            }
        }
        puts "logic: [dict get $r name]: timeout at the host's cycle $c_to, [expr {$c_en eq "" ? "" : "[expr {$c_to - $c_en}] after the enable, "}]band [dict get $d band] slow [dict get $d slow]"
    }
    set tend [lindex [dict get $r refs] end]
    set b [word $r $band_cols $tend]
    if {$b != $band} {
        lappend probs "band $b at the end ($band expected)"
    }
    set st [word $r $rd_cols $tend]
    if {$st != $status} {
        lappend probs "STATUS reads [hex $st] at the end ([hex $status] expected)"
    }
    if {[llength [after $r v(locked) $t0]] > 0} {
        puts "logic: [dict get $r name]: locked at [us [lindex [after $r v(locked) $t0] 0 0]] us in band $b, VINT at the end [fmt [vint $r $tend]] V"
    }
    return $flagged
}

# A target within BAND's reach at an end of the control range: locked in BAND.
proc lb::reach_in_problems {r band pvar} {
    upvar 1 $pvar probs
    variable band_cols
    variable t_rstn
    set t_en [one_change $r v(pfd_en) $t_rstn 1 probs]
    if {$t_en ne ""} {
        set b [word $r $band_cols $t_en]
        if {$b != $band} {
            lappend probs "the search ends in band $b ($band expected)"
        }
    }
    set t_lock [one_change $r v(locked) $t_rstn 1 probs]
    stays $r v(cal_fail) $t_rstn 0 probs
    if {[llength [pick $r timeout]] > 0} {
        lappend probs "[llength [pick $r timeout]] lock timeouts (none expected)"
    }
    set tend [lindex [dict get $r refs] end]
    set b [word $r $band_cols $tend]
    if {$b != $band} {
        lappend probs "band $b at the end ($band expected)"
    }
    lappend probs {*}[end_range_problems $r]
    lappend probs {*}[end_lock_problems $r]
    if {$t_lock ne "" && $t_en ne ""} {
        puts "logic: [dict get $r name]: locked [us [expr {$t_lock - $t_en}]] us after the PFD enable, VINT at the end [fmt [vint $r $tend]] V"
    }
}

proc lb::case_lol_stays {r} {
    variable t_rstn
    set tf2 [dict get $r opts t_fref2]
    set probs {}
    if {[lev $r v(locked) $tf2] != 1 || [lev $r v(lol) $tf2] != 0} {
        lappend probs "not locked (or lol set) just before the step"
    }
    set t_clr [tcyc $r 1500]
    set ch [after $r v(lol) $tf2]
    if {[llength $ch] != 2 || [lindex $ch 0 1] != 1 || [lindex $ch 1 1] != 0} {
        lappend probs "lol changes after the step: $ch (a rise, then a fall after the clear, expected)"
    } else {
        set t_lol [lindex $ch 0 0]
        if {$t_lol > $tf2 + 1e-6} {
            lappend probs "lol rises [us [expr {$t_lol - $tf2}]] us after the step (1 us at most)"
        }
        if {[lindex $ch 1 0] < $t_clr} {
            lappend probs "lol falls at [us [lindex $ch 1 0]] us, before the host clears it at [us $t_clr] us"
        }
        puts "logic: lol_stays: lol [us [expr {$t_lol - $tf2}]] us after the step"
    }
    changes_are $r v(vint_rst) $t_rstn {0} probs
    changes_are $r v(pfd_en) $t_rstn {1} probs
    if {[reads $r 3] ne {0}} {
        lappend probs "CTRL reads [reads $r 3] (0x00 expected)"
    }
    if {[reads $r 7] ne {1}} {
        lappend probs "LOL_COUNT reads [reads $r 7] (1 expected)"
    }
    record lol_stays $probs
}

proc lb::case_lol_restart {r} {
    variable band_cols
    set tf2 [dict get $r opts t_fref2]
    set probs {}
    if {[lev $r v(locked) $tf2] != 1 || [lev $r v(lol) $tf2] != 0} {
        lappend probs "not locked (or lol set) just before the step"
    }
    set t_lol [one_change $r v(lol) $tf2 1 probs]
    if {$t_lol ne ""} {
        if {$t_lol > $tf2 + 1e-6} {
            lappend probs "lol rises [us [expr {$t_lol - $tf2}]] us after the step (1 us at most)"
        }
        set tr [changes_are $r v(vint_rst) $tf2 {1 0} probs]
        if {$tr ne ""} {
            if {[lindex $tr 0] > $t_lol + 0.1e-6} {
                lappend probs "vint_rst rises [us [expr {[lindex $tr 0] - $t_lol}]] us after lol (0.1 us at most)"
            }
            set t_rel2 [lindex $tr 1]
            changes_are $r v(pfd_en) $tf2 {0 1} probs
            set nwin [llength [windows_after $r [cyc_at $r $tf2]]]
            if {$nwin < 4} {
                lappend probs "$nwin band-search windows after the step (at least 4 expected)"
            }
            set ch [after $r v(locked) $tf2]
            if {[llength $ch] < 2 || [lindex $ch end 1] != 1} {
                lappend probs "locked does not rise again after the restart: $ch"
            }
            set band [word $r $band_cols [dict get $r tend]]
            lappend probs {*}[band_problems $r $band 600e6 [vint $r [expr {$t_rel2 - 1e-9}]]]
            puts "logic: lol_restart: lol [us [expr {$t_lol - $tf2}]] us after the step, new band $band"
        }
    }
    lappend probs {*}[end_range_problems $r]
    lappend probs {*}[end_lock_problems $r]
    record lol_restart $probs
}

proc lb::case_tracking {r} {
    set tf2 [dict get $r opts t_fref2]
    set probs {}
    stays $r v(locked) [expr {$tf2 - 0.5e-6}] 1 probs
    stays $r v(lol) [expr {$tf2 - 0.5e-6}] 0 probs
    lappend probs {*}[end_lock_problems $r]
    record tracking $probs
}

proc lb::case_registers {r} {
    variable n_cols
    variable rd_cols
    variable t_rstn
    set probs {}
    set nr [reads $r 0]
    if {$nr ne {8 8 7}} {
        lappend probs "N reads [join $nr {, }] (8, 8, 7 expected)"
    }
    set sr {}
    foreach v [reads $r 4] {
        lappend sr [expr {($v >> 5) & 1}]
    }
    if {$sr ne {1 0 1 1}} {
        lappend probs "ERR_N in the STATUS reads: [join $sr {, }] (1, 0, 1, 1 expected)"
    }
    set t_w7 {}
    foreach d [pick $r write addr 0 data 7] {
        set t_w7 [tcyc $r [dict get $d cycle]]
    }
    set ch {}
    foreach c [logicb::word_changes [dict get $r data] $n_cols] {
        if {[lindex $c 0] > $t_rstn} {
            lappend ch $c
        }
    }
    if {[word $r $n_cols $t_rstn] != 8} {
        lappend probs "n reads [word $r $n_cols $t_rstn] at rst_n's rise (8 expected)"
    }
    if {[llength $ch] != 1 || [lindex $ch 0 1] != 7 || $t_w7 eq "" || [lindex $ch 0 0] < $t_w7} {
        lappend probs "n columns after rst_n: $ch (one change, to 7, after the write of 7, expected)"
    }
    set st [word $r $rd_cols [lindex [dict get $r refs] end]]
    if {!(($st >> 5) & 1)} {
        lappend probs "ERR_N clear at the end (sticky expected)"
    }
    record registers $probs
}

proc lb::case_pump_table {r} {
    variable table
    variable n_cols
    variable icpi_cols
    variable icpp_cols
    set probs {}
    set nr [reads $r 0]
    set pr [pick $r read addr 6]
    if {$nr ne {4 5 6 7 8} || [llength $pr] != 5} {
        lappend probs "N reads [join $nr {, }] and [llength $pr] PUMP reads (4 .. 8 and 5 expected)"
    } else {
        foreach n {4 5 6 7 8} d $pr {
            lassign [dict get $table $n] wi wp
            set want [expr {16 * $wi + $wp}]
            if {[dict get $d data] != $want} {
                lappend probs "N = $n: PUMP reads [hex [dict get $d data]] ([hex $want] expected)"
            }
            set t [tcyc $r [dict get $d cycle]]
            set cn [word $r $n_cols $t]
            set ci [word $r $icpi_cols $t]
            set cp [word $r $icpp_cols $t]
            if {$cn != $n || $ci != $wi || $cp != $wp} {
                lappend probs "N = $n: the columns read n $cn, icpi $ci, icpp $cp ($n, $wi, $wp expected)"
            }
        }
    }
    record pump_table $probs
}

proc lb::case_band_override {r} {
    variable band_cols
    set probs {}
    set t_w [tcyc $r 6]
    foreach c [logicb::word_changes [dict get $r data] $band_cols] {
        if {[lindex $c 0] > $t_w} {
            lappend probs "band changes to [lindex $c 1] at [us [lindex $c 0]] us"
        }
    }
    if {[word $r $band_cols $t_w] != 3} {
        lappend probs "band [word $r $band_cols $t_w] after the override (3 expected)"
    }
    if {[llength [pick $r search]] != 0} {
        lappend probs "a band-search window ran"
    }
    set ch [after $r v(pfd_en) $t_w]
    if {[llength $ch] != 1 || [lindex $ch 0 0] > [tcyc $r 200]} {
        lappend probs "pfd_en after the override: $ch (one rise before the host's cycle 200 expected)"
    }
    if {[reads $r 1] ne {131} || [reads $r 5] ne {67}} {
        lappend probs "BAND_OVR reads [reads $r 1], BAND [reads $r 5] (0x83 and 0x43 expected)"
    }
    record band_override $probs
}

proc lb::case_pump_override {r} {
    variable icpi_cols
    variable icpp_cols
    set probs {}
    set pr [pick $r read addr 6]
    if {[llength $pr] != 2} {
        lappend probs "[llength $pr] PUMP reads (2 expected)"
    } else {
        foreach d $pr want {0x5A 0x69} wi {5 6} wp {10 9} {
            set t [tcyc $r [dict get $d cycle]]
            if {[dict get $d data] != $want || [word $r $icpi_cols $t] != $wi || [word $r $icpp_cols $t] != $wp} {
                lappend probs "PUMP reads [hex [dict get $d data]], columns [word $r $icpi_cols $t], [word $r $icpp_cols $t] ($want, $wi, $wp expected)"
            }
        }
    }
    record pump_override $probs
}

# A restart while locked at the host's cycle CW (the write): locked before, vint_rst up within 5
# REF cycles, a new search of at least 4 windows after CW2 (the last write), locked falls and
# rises again, lol stays 0, the band rule for FT at the new release, in range and phase lock at
# the end.
proc lb::relock_problems {r cw cw2 ft pvar} {
    upvar 1 $pvar probs
    variable band_cols
    set t_w [tcyc $r $cw]
    if {[lev $r v(locked) $t_w] != 1} {
        lappend probs "not locked at the write at the host's cycle $cw"
    }
    set tr [changes_are $r v(vint_rst) $t_w {1 0} probs]
    if {$tr ne ""} {
        if {[lindex $tr 0] > [tcyc $r [expr {$cw + 5}]]} {
            lappend probs "vint_rst rises at [us [lindex $tr 0]] us, more than 5 REF cycles after the write at the host's cycle $cw"
        }
        set band [word $r $band_cols [dict get $r tend]]
        lappend probs {*}[band_problems $r $band $ft [vint $r [expr {[lindex $tr 1] - 1e-9}]]]
        puts "logic: [dict get $r name]: new band $band"
    }
    set nwin [llength [windows_after $r $cw2]]
    if {$nwin < 4} {
        lappend probs "$nwin band-search windows after the restart (at least 4 expected)"
    }
    changes_are $r v(locked) $t_w {0 1} probs
    stays $r v(lol) 20e-9 0 probs
    lappend probs {*}[end_range_problems $r]
    lappend probs {*}[end_lock_problems $r]
}

proc lb::case_restart {r} {
    variable n_cols
    set probs {}
    relock_problems $r 1000 1002 400e6 probs
    expect_read $r 4 1004 0x80 STATUS probs
    expect_read $r 3 1006 0x01 CTRL probs
    if {[word $r $n_cols [dict get $r tend]] != 4} {
        lappend probs "n reads [word $r $n_cols [dict get $r tend]] at the end (4 expected)"
    }
    record restart $probs
}

proc lb::case_n_while_locked {r} {
    set probs {}
    relock_problems $r 1200 1200 400e6 probs
    set st [read_at $r 4 1202]
    if {$st eq "" || !(($st >> 7) & 1) || (($st >> 4) & 1) || (($st >> 2) & 1)} {
        lappend probs "STATUS reads [expr {$st eq "" ? "nothing" : [hex $st]}] at the host's cycle 1202 (VINT_RST set, SEARCH_DONE and CAL_FAIL clear expected)"
    }
    expect_read $r 0 1204 4 N probs
    expect_read $r 7 1206 0 LOL_COUNT probs
    record n_while_locked $probs
}

proc lb::case_restart_keeps {r} {
    set probs {}
    relock_problems $r 1200 1200 800e6 probs
    expect_read $r 3 1202 0x00 CTRL probs
    expect_read $r 4 1204 0x80 STATUS probs
    record restart_keeps $probs
}

# A restart (or writes) during the search, the last at host cycle CL: no window from C0 until
# T_RST + S - 2 after CL; then at least 4, the first band 4's; one release and enable after them;
# locked once; the band rule for FT.
proc lb::search_restart_problems {r c0 cl ft pvar} {
    upvar 1 $pvar probs
    variable T_RST
    variable band_cols
    variable t_rstn
    set cq [expr {$cl + $T_RST + [step_cycles] - 2}]
    set early [windows_after $r $c0 $cq]
    if {[llength $early] > 0} {
        lappend probs "search windows at the host's cycles [lmap d $early {dict get $d cycle}], before $cq"
    }
    set wins [windows_after $r $cq]
    if {[llength $wins] < 4} {
        lappend probs "[llength $wins] search windows after the restart (at least 4 expected)"
    } elseif {[dict get [lindex $wins 0] band] != 4} {
        lappend probs "the first window after the restart is band [dict get [lindex $wins 0] band]'s (4 expected)"
    }
    set t_rel [one_change $r v(vint_rst) $t_rstn 0 probs]
    set t_en [one_change $r v(pfd_en) $t_rstn 1 probs]
    if {$t_en ne "" && [llength $wins] > 0 && [tcyc $r [dict get [lindex $wins end] cycle]] > $t_en} {
        lappend probs "a search window ends after pfd_en rises"
    }
    one_change $r v(locked) $t_rstn 1 probs
    stays $r v(cal_fail) $t_rstn 0 probs
    if {$t_rel ne "" && $t_en ne ""} {
        set band [word $r $band_cols $t_en]
        lappend probs {*}[band_problems $r $band $ft [vint $r [expr {$t_rel - 1e-9}]]]
        puts "logic: [dict get $r name]: band $band"
    }
    lappend probs {*}[end_lock_problems $r]
    return $wins
}

proc lb::case_restart_search {r} {
    set probs {}
    search_restart_problems $r 250 250 800e6 probs
    expect_read $r 3 252 0x01 CTRL probs
    expect_read $r 4 254 0x80 STATUS probs
    record restart_search $probs
}

proc lb::case_writes_search {r} {
    variable n_cols
    set probs {}
    set wins [search_restart_problems $r 250 350 400e6 probs]
    foreach d $wins {
        set nw [word $r $n_cols [tcyc $r [dict get $d cycle]]]
        if {$nw != 4} {
            lappend probs "n reads $nw in the window at the host's cycle [dict get $d cycle]"
        }
    }
    expect_read $r 0 352 4 N probs
    expect_read $r 1 354 0x00 BAND_OVR probs
    record writes_search $probs
}

proc lb::case_restart_clears {r} {
    variable band_cols
    set probs {}
    set tf2 [dict get $r opts t_fref2]
    # the failure before the REF step, as in above
    set tos [pick $r timeout]
    if {[llength $tos] != 1 || [dict get [lindex $tos 0] band] != 0 || [dict get [lindex $tos 0] slow] != 1} {
        lappend probs "timeouts: [lmap d $tos {list [dict get $d cycle] [dict get $d band] [dict get $d slow]}] (one, band 0, slow 1, expected)"
    }
    set ch [after $r v(cal_fail) 20e-9]
    if {[llength $ch] != 2 || [lindex $ch 0 1] != 1 || [lindex $ch 0 0] > $tf2} {
        lappend probs "cal_fail changes: $ch (a rise before the REF step at [us $tf2] us and a fall expected)"
    } else {
        set cf [cyc_at $r [lindex $ch 1 0]]
        if {$cf < 1402 || $cf > 1407} {
            lappend probs "cal_fail falls at the host's cycle $cf (within 5 cycles of the restart at 1402 expected)"
        }
    }
    expect_read $r 4 1400 0x9C STATUS probs
    expect_read $r 4 1404 0x80 STATUS probs
    expect_read $r 3 1406 0x01 CTRL probs
    set wins [windows_after $r 1402]
    if {[llength $wins] < 4} {
        lappend probs "[llength $wins] search windows after the restart (at least 4 expected)"
    }
    set t_w [tcyc $r 1402]
    set tr [changes_are $r v(vint_rst) $t_w {0} probs]
    one_change $r v(locked) $t_w 1 probs
    if {$tr ne ""} {
        set band [word $r $band_cols [dict get $r tend]]
        lappend probs {*}[band_problems $r $band 800e6 [vint $r [expr {[lindex $tr 0] - 1e-9}]]]
    }
    lappend probs {*}[end_lock_problems $r]
    record restart_clears $probs
}

proc lb::case_retry {r bs bn side pre} {
    variable band_cols
    variable TLOCK_W
    variable WL
    variable t_rstn
    set probs $pre
    set tos [pick $r timeout]
    set tr [changes_are $r v(vint_rst) $t_rstn {0 1 0} probs]
    set te [changes_are $r v(pfd_en) $t_rstn {1 0 1} probs]
    if {$te ne ""} {
        set b [word $r $band_cols [lindex $te 0]]
        if {$b != $bs} {
            lappend probs "premise: the search ends in band $b ($bs expected)"
        }
    }
    if {[llength $tos] != 1} {
        lappend probs "[llength $tos] lock timeouts (one expected)"
    } else {
        set d [lindex $tos 0]
        set c_to [dict get $d cycle]
        if {[dict get $d band] != $bs || [dict get $d slow] != $side} {
            lappend probs "the timeout says band [dict get $d band] slow [dict get $d slow] (band $bs slow $side expected)"
        }
        set c_en [c_en_after $r 0]
        if {$c_en eq "" || abs($c_to - $c_en - $TLOCK_W * $WL) > 2} {
            lappend probs "the timeout at the host's cycle $c_to, not [expr {$TLOCK_W * $WL}] +-2 cycles after the PFD enable ($c_en)"
        }
        set late [windows_after $r $c_to]
        if {[llength $late] > 0} {
            lappend probs "[llength $late] search windows after the timeout (none expected: a retry is not searched)"
        }
        puts "logic: retry: timeout at the host's cycle $c_to, band [dict get $d band] slow [dict get $d slow]"
    }
    set t_lock [one_change $r v(locked) $t_rstn 1 probs]
    if {$t_lock ne "" && $te ne "" && $t_lock < [lindex $te end]} {
        lappend probs "locked rises before the retry's PFD enable"
    }
    stays $r v(cal_fail) $t_rstn 0 probs
    set tend [lindex [dict get $r refs] end]
    set b [word $r $band_cols $tend]
    if {$b != $bn} {
        lappend probs "band $b at the end ($bn expected)"
    }
    lappend probs {*}[end_range_problems $r]
    lappend probs {*}[end_lock_problems $r]
    puts "logic: retry: VINT at the end [fmt [vint $r $tend]] V"
    record retry $probs
}

# ---- (b) Icarus

proc lb::icarus_job {id tb} {
    variable root
    variable rundir
    variable script
    set d [file join $rundir $id]
    file mkdir $d
    add_job $id [list [info nameofexecutable] $script --icarus $d [file join $root benches logic $tb]] \
        [dict create kind icarus dir $d]
}

proc lb::icarus_out {id} {
    variable rundir
    set path [file join $rundir $id vvp.log]
    if {![file readable $path]} {
        fail "no output of the $id test ($path)"
    }
    set f [open $path]; set out [read $f]; close $f
    return $out
}

proc lb::case_reset {} {
    variable reset_count
    set out [icarus_out reset]
    foreach line [split $out "\n"] {
        if {[string match "reset_tb: unknown*" $line] || [string match "reset_tb: clocks stopped*" $line]} {
            puts "logic: $line"
        }
    }
    set reset_count [logicb::reset_count $out]
    if {[catch {logicb::reset_stopped_count $out} n]} {
        record reset_clocks_stopped [list $n]
    } elseif {$n != 0} {
        record reset_clocks_stopped [list "$n output bits not at their reset values during the reset with both clocks stopped"]
    } else {
        record reset_clocks_stopped {}
    }
}

proc lb::case_directed {} {
    set out [icarus_out directed]
    foreach d [logicb::directed_parse $out] {
        record directed:[dict get $d name] [expr {[dict get $d pass] ? {} : [list [dict get $d why]]}]
    }
}

# ---- the job pool: at most max_jobs jobs at once; a finished run is read (its cases judged)
# while at most one other job runs

proc lb::spawn {id} {
    variable jobs
    variable running
    set cmd [dict get $jobs $id cmd]
    set ch [open |[concat $cmd [list 2>@1]] r]
    fconfigure $ch -blocking 0
    dict set running $id [dict create ch $ch out "" t0 [clock milliseconds]]
    fileevent $ch readable [list lb::job_read $id]
}

proc lb::job_read {id} {
    variable running
    variable finished
    variable jobs
    variable wake
    set ch [dict get $running $id ch]
    set out [dict get $running $id out][read $ch]
    dict set running $id out $out
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        set rc [catch {close $ch} msg]
        set wall [expr {([clock milliseconds] - [dict get $running $id t0]) / 1000.0}]
        dict unset running $id
        dict set jobs $id done 1
        dict set jobs $id rc $rc
        dict set jobs $id out $out
        dict set jobs $id wall $wall
        lappend finished $id
        set wake 1
    }
}

proc lb::run_all {} {
    variable queue
    variable running
    variable finished
    variable jobs
    variable units
    variable max_jobs
    variable wake
    set err {}
    while {[llength $queue] > 0 || [dict size $running] > 0 || [llength $finished] > 0} {
        if {[llength $finished] > 0 && [dict size $running] <= $max_jobs - 1} {
            set id [lindex $finished 0]
            set finished [lrange $finished 1 end]
            set j [dict get $jobs $id]
            if {[dict get $j rc] != 0} {
                if {$err eq ""} {
                    set err "$id: [string trim [dict get $j out]]"
                }
                set queue {}
                continue
            }
            if {[dict get $j kind] eq "model"} {
                set cpu [lrange [lindex [split [string trim [dict get $j out]] "\n"] end] 1 2]
                puts "logic: run $id: [format %.1f [dict get $j wall]] s, processor [lindex $cpu 1] s (ngspice) + [lindex $cpu 0] s"
            }
            set t1 [clock milliseconds]
            if {$err eq "" && [catch {judge_ready} msg]} {
                set err $msg
                set queue {}
            }
            variable judge_ms
            set judge_ms [expr {$judge_ms + [clock milliseconds] - $t1}]
            continue
        }
        if {[llength $queue] > 0 && [dict size $running] < $max_jobs && [llength $finished] == 0} {
            set id [lindex $queue 0]
            set queue [lrange $queue 1 end]
            spawn $id
            continue
        }
        set wake 0
        vwait lb::wake
    }
    if {$err ne ""} {
        fail $err
    }
    foreach u $units {
        if {![dict get $u done]} {
            fail "a unit of the jobs [dict get $u ids] was never judged"
        }
    }
}

# The longest jobs first (by their planned end; Icarus's directed test as 10 us of model run),
# so that two at a time end together.
proc lb::order_queue {} {
    variable queue
    variable jobs
    set keyed {}
    foreach id $queue {
        set j [dict get $jobs $id]
        switch -- [dict get $j kind] {
            model   { set k [dict get $j opts tstop] }
            icarus  { set k [expr {$id eq "directed" ? 10e-6 : 2e-6}] }
            default { set k 1e-6 }
        }
        lappend keyed [list $id $k]
    }
    set queue [lmap x [lsort -real -decreasing -index 1 $keyed] {lindex $x 0}]
}

# Judges every unit whose jobs have all finished.
proc lb::judge_ready {} {
    variable units
    variable jobs
    set n [llength $units]
    for {set i 0} {$i < $n} {incr i} {
        set u [lindex $units $i]
        if {[dict get $u done]} continue
        set ready 1
        foreach id [dict get $u ids] {
            if {![dict get $jobs $id done]} {
                set ready 0
                break
            }
        }
        if {!$ready} continue
        set r {}
        set t0 [clock milliseconds]
        foreach id [dict get $u ids] {
            if {[dict get $jobs $id kind] eq "model"} {
                dict set r $id [load $id]
            }
        }
        set t1 [clock milliseconds]
        apply [list {r} [dict get $u script] lb] $r
        puts "logic: judged [dict get $u ids]: read [format %.1f [expr {($t1 - $t0) / 1000.0}]] s, judged [format %.1f [expr {([clock milliseconds] - $t1) / 1000.0}]] s"
        foreach id [dict get $u ids] {
            forget $id
        }
        dict set u done 1
        lset units $i $u
    }
}

# ---- the runs and their cases

# A case that must end in the failure state: host case CS at REF FREF (the parameter set SET),
# run to 40 cycles after the latest failure C_FAIL with the columns COLS, judged by fail_problems
# for BAND (its side and STATUS follow from it), with the premise problems PRE. FLAG, when given,
# is the key of lb::flags that keeps whether cal_fail came with the right side.
proc lb::plan_fail {name set cs fref band pre c_fail cols {flag {}}} {
    set suf [expr {$set eq "tt" ? "" : "@$set"}]
    set slow [expr {$band == 0 ? 1 : 0}]
    set st [expr {$band == 0 ? 0x9C : 0x94}]
    set id [model_job $name $set [list logic 1 case $cs fref $fref tstop [tplan $fref [expr {$c_fail + 40}]] stop_after [list cal_fail [expr {20 / $fref}]]] $cols]
    set judge "fail_problems \[dict get \$r $id\] $band $slow $st probs"
    if {$flag ne ""} {
        set judge "dict set ::lb::flags $flag \[$judge\]"
    }
    unit [list $id] "set probs [list $pre]; $judge; record $name$suf \$probs"
}

proc lb::plan {} {
    variable P
    variable W
    variable WL
    variable K
    variable TLOCK_W
    variable T_RST
    variable t_rstn
    set sd [step_cycles]
    set c_en_max [c_enable 5]
    # the latest cold-start lock allowed: K + 2 windows after the latest enable; the latest
    # failure: the timeout after the latest enable
    set c_lock [expr {$c_en_max + ($K + 2) * $WL}]
    set c_fail [expr {$c_en_max + $TLOCK_W * $WL + 3}]
    set c_lock_end [expr {$c_en_max + $TLOCK_W * $WL}]

    # wiring: its own deck
    variable script
    variable dir
    variable root
    add_job wiring [list [info nameofexecutable] $script --wiring $dir [file join $root benches logic wiring.sp]] \
        [dict create kind wiring]
    unit wiring { case_wiring }

    # cold start at N = 8 and N = 4 at each set
    set lockstop [list locked [expr {60 / 100e6}]]
    foreach set {tt ss ff ss_m40 ff_125} {
        set suf [expr {$set eq "tt" ? "" : "@$set"}]
        # every controller column at tt (the level check); the columns that start-up reads at the
        # other sets (the levels are the bridges' and the same at every set)
        if {$set eq "tt"} {
            set cols [concat v(vint) [set ::lb::ctrl_cols]]
        } else {
            set cols [concat v(vint) [set ::lb::band_cols] {v(vint_rst) v(pfd_en) v(locked) v(lol) v(cal_fail)}]
        }
        set id [model_job c0_n8 $set [list logic 1 case 0 fref 100e6 tstop [expr {$t_rstn + 20e-6}] stop_after $lockstop] $cols]
        unit [list $id] "case_start_up \[dict get \$r $id\] [list $suf] [expr {$set eq "tt"}]"
        if {$set in {tt ss ff}} {
            set id [model_job c1_n4 $set [list logic 1 case 1 fref 100e6 tstop [tplan 100e6 [expr {$c_lock + 60}]] stop_after $lockstop] \
                [concat v(vint) [set ::lb::band_cols] [set ::lb::n_cols] [set ::lb::icpi_cols] [set ::lb::icpp_cols] {v(vint_rst) v(pfd_en) v(locked) v(cal_fail)}]]
            unit [list $id] "case_search_n4 \[dict get \$r $id\] [list $suf]"
        }
    }

    set fcols [concat v(vint) [set ::lb::band_cols] [set ::lb::rd_cols] {v(vint_rst) v(pfd_en) v(locked) v(cal_fail)}]
    set icols [concat v(vint) [set ::lb::band_cols] {v(vint_rst) v(pfd_en) v(locked) v(cal_fail)}]

    # above: 2.4 GHz at REF 300 MHz (tt)
    set fr 300e6
    set pre {}
    set f0hi [f tt 0 [p tt vint_hi]]
    if {!(8 * $fr > $f0hi)} {
        lappend pre "premise: the target [mhz [expr {8 * $fr}]] MHz is not above band 0's top [mhz $f0hi] MHz"
    }
    puts "logic: above: target [mhz [expr {8 * $fr}]] MHz, [fmt [expr {8 * $fr / $f0hi}]] times band 0's top"
    plan_fail above tt 0 $fr 0 $pre $c_fail $fcols above

    # below, and the reach cases, at tt, ss and ff
    foreach set {tt ss ff} {
        set suf [expr {$set eq "tt" ? "" : "@$set"}]
        set lo [p $set vint_lo]
        set hi [p $set vint_hi]
        set f7lo [f $set 7 $lo]
        set f0hi [f $set 0 $hi]
        # below: 0.75 of band 7's bottom, N = 4
        set ft [expr {0.75 * $f7lo}]
        set fr [expr {$ft / 4}]
        set pre {}
        if {!($ft < $f7lo)} {
            lappend pre "premise: the target [mhz $ft] MHz is not below band 7's bottom [mhz $f7lo] MHz"
        }
        puts "logic: below$suf: target [mhz $ft] MHz (REF [mhz $fr] MHz), band 7's bottom [mhz $f7lo] MHz"
        plan_fail below $set 1 $fr 7 $pre $c_fail $fcols [expr {$set eq "tt" ? "below" : ""}]
        foreach {name k band n cs} {reach_top_in 0.97 0 8 0 reach_top_out 1.03 0 8 0 reach_bottom_in 1.03 7 4 1 reach_bottom_out 0.97 7 4 1} {
            set fe [expr {$band == 0 ? $f0hi : $f7lo}]
            set ft [expr {$k * $fe}]
            set fr [expr {$ft / $n}]
            puts "logic: $name$suf: target [mhz $ft] MHz (REF [mhz $fr] MHz), $k times band $band's [expr {$band == 0 ? "top" : "bottom"}] [mhz $fe] MHz"
            if {[string match *_in $name]} {
                set id [model_job $name $set [list logic 1 case $cs fref $fr tstop [tplan $fr [expr {$c_lock_end + 60}]] stop_after [list locked [expr {60 / $fr}]]] $icols]
                unit [list $id] "set probs {}; reach_in_problems \[dict get \$r $id\] $band probs; record $name$suf \$probs"
            } else {
                plan_fail $name $set $cs $fr $band {} $c_fail $fcols
            }
        }
    }

    # the far cases, at tt, ss and ff: beyond the range's end by twice what the proportional pump
    # alone moves the frequency there (kv R_OP I_P: the pump on for the whole cycle, VINT at the end)
    foreach set {tt ss ff} {
        set suf [expr {$set eq "tt" ? "" : "@$set"}]
        foreach {name band n cs vk} {top_far 0 8 0 vint_hi bottom_far 7 4 1 vint_lo} {
            lassign [dict get $::lb::table $n] icpi icpp
            set pt [model::point [set ::lb::P($set)] $band [p $set $vk] $icpi $icpp]
            set dfp [expr {[dict get $pt kv_hz_v] * [dict get $pt r_op] * [dict get $pt i_p]}]
            set fe [dict get $pt f]
            set ft [expr {$band == 0 ? $fe + 2 * $dfp : $fe - 2 * $dfp}]
            set pre {}
            if {!($ft > 0)} {
                lappend pre "premise: no positive target twice the proportional reach ([mhz $dfp] MHz) under band 7's bottom [mhz $fe] MHz"
                set ft [expr {0.5 * $fe}]
            }
            set fr [expr {$ft / $n}]
            puts "logic: $name$suf: target [mhz $ft] MHz (REF [mhz $fr] MHz), band $band's [expr {$band == 0 ? "top" : "bottom"}] [mhz $fe] MHz, the proportional pump's reach there [mhz $dfp] MHz"
            plan_fail $name $set $cs $fr $band $pre $c_fail $fcols [expr {$name eq "bottom_far" && $set eq "tt" ? "below_far" : ""}]
        }
    }

    # retry: the search for 800 MHz, then REF to a target the searched band cannot reach
    set vr [p tt vint_rst]
    lassign [logicb::nearest_band $P(tt) 800e6 $vr] bs
    if {$bs < 7} {
        set bn [expr {$bs + 1}]
        set v [p tt vint_lo]
        set side 0
    } else {
        set bn 6
        set v [p tt vint_hi]
        set side 1
    }
    set ft [expr {sqrt([f tt $bs $v] * [f tt $bn $v])}]
    set fr2 [expr {$ft / 8}]
    set t2 [expr {[tplan 100e6 [c_window 5]] + 0.5 / 100e6}]
    set c_t2 [expr {[c_window 5] + 0.5}]
    set c_end [expr {$c_en_max + $TLOCK_W * $WL + $T_RST + 2 + ($K + 2) * $WL + 60}]
    puts "logic: retry: band $bs for 800 MHz, then REF [mhz $fr2] MHz (target [mhz $ft] MHz: band $bs [mhz [f tt $bs $v]], band $bn [mhz [f tt $bn $v]] MHz at VINT [fmt $v] V) at [us $t2] us"
    set id [model_job retry tt [list logic 1 case 0 fref 100e6 fref2 $fr2 t_fref2 $t2 tstop [tplan 100e6 $c_end $fr2 $t2] stop_after [list locked [expr {60 / $fr2}]]] \
        [concat v(vint) [set ::lb::band_cols] {v(vint_rst) v(pfd_en) v(locked) v(cal_fail)}]]
    unit [list $id] "case_retry \[dict get \$r $id\] $bs $bn $side {}"

    # loss of lock, tracking, registers
    set id [model_job lol4 tt {logic 1 case 4 fref 100e6 fref2 150e6 t_fref2 9e-6 tstop 14.5e-6} {v(vint_rst) v(pfd_en) v(locked) v(lol)}]
    unit [list $id] "case_lol_stays \[dict get \$r $id\]"
    set id [model_job lol1 tt {logic 1 case 1 fref 100e6 fref2 150e6 t_fref2 9e-6 tstop 16e-6} [concat v(vint) [set ::lb::band_cols] {v(vint_rst) v(pfd_en) v(locked) v(lol)}]]
    unit [list $id] "case_lol_restart \[dict get \$r $id\]"
    set id [model_job trk tt {logic 1 case 4 fref 100e6 fref2 103e6 t_fref2 9e-6 tstop 12e-6} {v(locked) v(lol)}]
    unit [list $id] "case_tracking \[dict get \$r $id\]"
    set id [model_job regs tt {logic 1 case 2 fref 100e6 tstop 1e-6} [concat [set ::lb::n_cols] [set ::lb::rd_cols]]]
    unit [list $id] "case_registers \[dict get \$r $id\]"
    set id [model_job pump tt {logic 1 case 3 fref 100e6 tstop 1e-6} [concat [set ::lb::n_cols] [set ::lb::icpi_cols] [set ::lb::icpp_cols]]]
    unit [list $id] "case_pump_table \[dict get \$r $id\]"
    set id [model_job ovr tt {logic 1 case 5 fref 100e6 tstop 3e-6} [concat [set ::lb::band_cols] v(pfd_en)]]
    unit [list $id] "case_band_override \[dict get \$r $id\]"
    set id [model_job povr tt {logic 1 case 6 fref 100e6 tstop 0.5e-6} [concat [set ::lb::icpi_cols] [set ::lb::icpp_cols]]]
    unit [list $id] "case_pump_override \[dict get \$r $id\]"

    # restarts while locked (cases 7, 8, 11): the bound is the latest relock after the last write
    set rcols [concat v(vint) [set ::lb::band_cols] [set ::lb::n_cols] {v(vint_rst) v(locked) v(lol)}]
    foreach {name hc cw} {restart 7 1002 n_while_locked 8 1200 restart_keeps 11 1200} {
        set c_end [expr {$cw + 2 + $T_RST + 5 * $sd + 3 + ($K + 2) * $WL + 60}]
        set id [model_job c$hc tt [list logic 1 case $hc fref 100e6 tstop [tplan 100e6 $c_end]] $rcols]
        unit [list $id] "case_$name \[dict get \$r $id\]"
    }
    # restarts and writes during the search (cases 9, 10)
    foreach {name hc cw} {restart_search 9 250 writes_search 10 350} {
        set c_end [expr {$cw + 2 + $T_RST + 5 * $sd + 3 + ($K + 2) * $WL + 60}]
        set id [model_job c$hc tt [list logic 1 case $hc fref 100e6 tstop [tplan 100e6 $c_end] stop_after $lockstop] \
            [concat v(vint) [set ::lb::band_cols] [set ::lb::n_cols] {v(vint_rst) v(pfd_en) v(locked) v(cal_fail)}]]
        unit [list $id] "case_$name \[dict get \$r $id\]"
    }
    # restart from the failure state (case 12): REF 300 MHz until half a cycle after the host's
    # cycle 1200, then 100 MHz
    set fr 300e6
    if {$c_fail + 40 >= 1200} {
        fail "the latest failure (host cycle [expr {$c_fail + 40}]) is not before the REF step at 1200: case 12's cycles do not fit the logic's defaults"
    }
    set t2 [expr {[tplan $fr 1200] + 0.5 / $fr}]
    set c_end [expr {1402 + 2 + $T_RST + 5 * $sd + 3 + ($K + 2) * $WL + 60}]
    set id [model_job c12 tt [list logic 1 case 12 fref $fr fref2 100e6 t_fref2 $t2 tstop [tplan $fr $c_end 100e6 $t2] stop_after $lockstop] \
        [concat v(vint) [set ::lb::band_cols] {v(vint_rst) v(pfd_en) v(locked) v(cal_fail)}]]
    unit [list $id] "case_restart_clears \[dict get \$r $id\]"

    # Icarus
    icarus_job reset reset_tb.sv
    unit reset { case_reset }
    icarus_job directed directed_tb.sv
    unit directed { case_directed }
}

# ---- the order of the printed cases

proc lb::case_order {} {
    set o {wiring start_up search_n8 search_n4}
    foreach s {ss ff} { lappend o start_up@$s search_n8@$s search_n4@$s }
    foreach s {ss_m40 ff_125} { lappend o start_up@$s search_n8@$s }
    lappend o above
    foreach c {below reach_top_in reach_top_out reach_bottom_in reach_bottom_out top_far bottom_far} {
        foreach s {"" @ss @ff} { lappend o $c$s }
    }
    lappend o retry lol_stays lol_restart tracking registers pump_table band_override \
        pump_override restart n_while_locked restart_search writes_search restart_keeps \
        restart_clears reset_clocks_stopped
    return $o
}

# ---- worker modes (a child of the bench: one job, then exit)

# "cpu S C": this process's processor time and that of its finished children (ngspice), in
# seconds, from /proc/self/stat (Linux); "cpu - -" where it cannot be read. Printed for the run
# time's record only: nothing is judged on it.
proc lb::cpu_times {} {
    if {[catch {
        set f [open /proc/self/stat]
        set st [read $f]
        close $f
        # the fields after the command's closing parenthesis: utime stime cutime cstime are the
        # 12th to the 15th of them
        set rest [string range $st [expr {[string last ")" $st] + 2}] end]
        lassign [lrange $rest 11 14] ut stt cut cst
        set hz 100.0
        set own [expr {($ut + $stt) / $hz}]
        set kids [expr {($cut + $cst) / $hz}]
    }]} {
        return "cpu - -"
    }
    return [format "cpu %.2f %.2f" $own $kids]
}

proc lb::worker {argv} {
    set mode [lindex $argv 0]
    switch -- $mode {
        --run {
            lassign [lrange $argv 1 end] dir name file opts
            set params [model::load_params $file]
            model::run $dir $name $params $opts
            puts [cpu_times]
        }
        --wiring {
            lassign [lrange $argv 1 end] dir deck
            file copy -force $deck [file join $dir wiring.sp]
            cd $dir
            set rc [catch {exec ngspice -b wiring.sp >& wiring.log} msg]
            if {$rc && ![file exists wiring.txt]} {
                fail "ngspice failed on wiring.sp ($msg); see [file join $dir wiring.log]"
            }
        }
        --icarus {
            lassign [lrange $argv 1 end] dir tb
            variable root
            foreach tool {iverilog vvp} {
                if {[auto_execok $tool] eq ""} {
                    fail "$tool is not on PATH"
                }
            }
            set rtl [lsort [glob -directory [file join $root rtl] *.sv]]
            set vvp [file join $dir tb.vvp]
            if {[catch {exec iverilog -g2012 -o $vvp $tb {*}$rtl 2>@1} msg]} {
                fail "iverilog failed on [file tail $tb]: $msg"
            }
            if {[catch {exec vvp -n $vvp 2>@1} out]} {
                fail "vvp failed on [file tail $tb]: $out"
            }
            set f [open [file join $dir vvp.log] w]
            puts $f $out
            close $f
        }
        default { fail "unknown worker mode $mode" }
    }
}

# ---- main

proc lb::main {} {
    variable root
    variable dir
    variable rundir
    variable P
    variable results
    variable misses
    variable flags
    variable reset_count
    variable sets
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set (the run folder)"
    }
    set rundir [file normalize $::env(SIGNOFF_DIR)]
    set dir [file join $rundir model]
    # each parameter set generated from a run on the netlists of the build now (lp::check)
    set now [lp::hashes]
    foreach s $sets {
        set path [file join $root tests cases char params_$s.tcl]
        lp::check $path $now
        set h [lp::parse $path]
        puts "logic: params $s: run [dict get $h run], commit [string range [dict get $h commit] 0 6], the build's netlists"
        set P($s) [model::load_params $path]
    }
    set f [open [file join $root rtl ebb_ctrl.sv]]
    set text [read $f]
    close $f
    set said {}
    foreach v {W T_SET WL K TOL TLOCK_W T_RST} {
        variable $v
        set $v [logicb::rtl_param $text $v]
        lappend said "$v [set $v]"
    }
    puts "logic: from rtl/ebb_ctrl.sv: [join $said {, }]"
    set misses [logicb::known_misses [file join $root benches logic known_misses.txt]]
    set t0 [clock seconds]
    file mkdir $dir
    model::build $dir
    puts "logic: model built in $dir"

    plan
    order_queue
    run_all

    set failures 0
    set nmiss 0
    set order [case_order]
    set names [dict keys $results]
    foreach n $names {
        if {$n ni $order && ![string match directed:* $n]} {
            fail "case $n has no place in the order"
        }
    }
    set printed {}
    foreach n [concat $order [lsearch -all -inline $names directed:*]] {
        if {![dict exists $results $n]} {
            fail "case $n did not run"
        }
        set probs [dict get $results $n]
        lappend printed $n
        if {[dict exists $misses $n]} {
            if {[llength $probs] > 0} {
                puts "logic: $n: [join $probs {; }]"
                puts "logic: case $n MISS (listed): [dict get $misses $n]"
                incr nmiss
            } else {
                puts "logic: case $n FAIL: listed as a miss but passes"
                incr failures
            }
        } elseif {[llength $probs] == 0} {
            puts "logic: case $n PASS"
        } else {
            puts "logic: case $n FAIL: [join $probs {; }]"
            incr failures
        }
    }
    dict for {n why} $misses {
        if {$n ni $printed} {
            puts "logic: case $n FAIL: listed as a miss in benches/logic/known_misses.txt, but no case of that name ran"
            incr failures
        }
    }
    variable judge_ms
    puts "logic: [llength $printed] cases in [expr {[clock seconds] - $t0}] s (the waveforms read and judged in [format %.1f [expr {$judge_ms / 1000.0}]] s)"
    puts "failures = $failures"
    puts "cases = [llength $printed]"
    puts "misses = $nmiss"
    set fl [expr {[dict exists $flags above] && [dict get $flags above] && [dict exists $flags below_far] && [dict get $flags below_far] ? 1 : 0}]
    puts "unreachable_flagged = $fl"
    puts "reset_unknown_outputs = $reset_count"
}

if {[lindex $argv 0] in {--run --wiring --icarus}} {
    if {[catch {lb::worker $argv} msg]} {
        puts "ERROR: logic bench: $msg"
        exit 1
    }
    exit 0
}
if {[catch {lb::main} msg]} {
    puts "ERROR: logic bench: $msg"
    exit 1
}
exit 0
