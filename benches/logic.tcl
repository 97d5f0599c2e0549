# ebb-anchor logic bench: the SystemVerilog control logic (rtl/) closed around the behavioural
# model, and its reset test in Icarus. A command bench of signoff:
#
#   tclsh benches/logic.tcl          from the project's root, with SIGNOFF_DIR set (the run folder)
#
# (a) The model (model/model.tcl: Verilog-A oscillator and filter, XSPICE PFD, and ebb_ctrl
# Verilated through d_cosim with the register host of model/ebb_ctrl_cosim.v, whose program is
# chosen by its case) is built once in $SIGNOFF_DIR/model and run once for each case below, with
# the step settings lb::step (steps of up to 2 ns, FB rising edges within 10 ps, no bound while
# UP or DN ramps) and only the output columns that the case reads written (lb::run). The
# parameters are the typical corner's, from tests/cases/char/params_tt.tcl (a params.tcl that the
# characterisation, scripts/char.tcl, wrote at tt and that is committed as a test input). The logic's settings that the expectations use are its
# defaults: the search window W and the cal_fail margins MARGIN_HI and MARGIN_LO (counts of W
# above band 0 and below band 7) are read from rtl/ebb_ctrl.sv (64, 24 and 48 now); the rest are
# taken as they are now: VINT reset hold 128 REF cycles, lock window 32 REF cycles, 8 good
# windows, the host's cycles of model/ebb_ctrl_cosim.v.
# Every check reads the model's waveform (the controller's outputs as 0/1 V columns, v(vint),
# v(ref), v(fb)) and the controller's lines in the ngspice log ("ebb_ctrl_cosim: cycle C ...":
# register reads, band-search windows, output changes). Time 0 is the run's start; rst_n rises at
# 20 ns and the host's cycle C is the C-th REF rising edge after that (from 0).
#
# Cases (host case, REF, run length) and what each expects:
#   wiring       a small deck of its own (benches/logic/wiring.sp: ideal REF 100 MHz, FB 75 MHz,
#                host case 3, 3.5 us): the controller says case 3; its first band-search window
#                (band 4) counts 0.75 W (48) +-1 FB edges; the band columns read 4 then 2 in the first two
#                windows; n, icpi, icpp read 8, 7, 9 at the end; each PUMP read equals the icpi
#                and icpp columns at that time. (A swapped bit order, REF and FB, or case wiring
#                changes one of these.)
#   start_up     (case 0, 100 MHz, 12 us) vint_rst is high at rst_n's rise and falls once;
#                pfd_en rises once, after the fall of vint_rst and after the band search's last
#                band change and last window; locked rises once after pfd_en, within 20 us of
#                rst_n's rise (the specification's cold-start limit); lol and cal_fail stay 0;
#                VINT is within 10 mV of the parameters' vint_rst when the first search window
#                starts and when vint_rst falls; every controller column is within 0.05 V of 0 or
#                1 a quarter REF period after every REF edge; over the 50 REF cycles after locked
#                rises every REF-to-FB offset is within 1 ns and their spread under 100 ps (the
#                loop bench's lock criterion: the loop has settled when locked rises).
#   search_n8    (the same run) the band at the PFD enable is the one whose model frequency at
#                the reset VINT (measured when vint_rst falls) is nearest 800 MHz, or the next
#                nearest when the two distances differ by less than two counts of the window
#                (2/W of the target); at the end VINT is inside the control range
#                (vint_lo .. vint_hi) and every offset of the last 50 REF cycles within 1 ns.
#   search_n4    (case 1, N = 4 written during the VINT reset hold, 100 MHz, 12 us) n reads 4 from
#                before the first search window to the end; the band as for search_n8 at 400 MHz;
#                locked rises; VINT inside the control range and phase lock at the end; icpi,
#                icpp read the table's N = 4 row.
#   above        (case 0, REF 300 MHz so the target is 2.4 GHz, 3 us) the premise: 2.4 GHz is above
#                band 0's reset frequency over (1 - MARGIN_HI/W); cal_fail rises; the band ends at 0;
#                pfd_en stays 0 and vint_rst 1 from rst_n's rise; STATUS (rd7..rd0 at the end,
#                where the host rests) reads 0x9C: VINT_RST, SEARCH_DONE, CAL_HIGH, CAL_FAIL.
#   below        (case 1, N = 4, REF 25 MHz so the target is 100 MHz, 19 us) the premise: 100 MHz
#                is below band 7's reset frequency over (1 + MARGIN_LO/W); cal_fail rises; the band ends
#                at 7; pfd_en stays 0, vint_rst 1; STATUS reads 0x94 (CAL_HIGH clear).
#   lol_stays    (case 4: auto-restart off, N = 8; REF steps from 100 to 150 MHz, +50%, at 9 us;
#                14.5 us) locked and lol clear just before the step; lol rises within 1 us of the
#                step; it stays set until the host's write of STATUS 0x02 at its cycle 1500 and is
#                clear at the end; vint_rst stays 0 and pfd_en 1 from the first release to the
#                end (no restart); LOL_COUNT reads 1.
#   lol_restart  (case 1: N = 4, auto-restart on; REF 100 to 150 MHz at 9 us, so the target goes
#                from 400 to 600 MHz; 16 us) lol rises within 1 us of the step and stays set;
#                vint_rst rises again within 0.1 us of it; a new search runs (at least 4 windows
#                after the step); vint_rst falls and pfd_en rises again; locked rises again; the
#                band at the end is the nearest for 600 MHz (as search_n8); VINT inside the
#                control range and phase lock at the end.
#   tracking     (case 4; REF 100 to 103 MHz, +3%, at 9 us; 12 us) a step that the loop follows
#                is not a loss of lock: locked stays 1 and lol 0 from before the step to the end;
#                phase lock at the end at the new REF.
#   registers    (case 2, 1 us) N written 3 then 9: each refused, N reads 8 after each, and
#                STATUS has ERR_N (bit 5) set after each refused write and clear after the host
#                clears it; the n columns read 8 from rst_n's rise until the accepted write of 7,
#                then 7; N reads 7; ERR_N still set at the end (sticky).
#   pump_table   (case 3, 1 us) for N = 4 to 8 written in turn: N reads N, PUMP reads the words of
#                the table below, and the n, icpi and icpp columns equal them at the read.
#   margin_hi    (case 0, REF set so that the target is 0.95 of the highest target the search
#                accepts, f_0(vint_rst) / (1 - MARGIN_HI/W); 11 us, longer in proportion
#                when REF is below 100 MHz) no cal_fail; band 0; locked rises;
#                VINT inside the control range and phase lock at the end.
#   margin_lo    (case 1, N = 4, target 1.05 times the lowest accepted, f_7(vint_rst) / (1 + MARGIN_LO/W);
#                as margin_hi) no cal_fail; band 7; locked; VINT inside the control range, phase lock.
#   band_override (case 5: BAND_OVR 0x83, 3 us) the band columns read 3 from the write to the
#                end; no band-search window; pfd_en rises before the host's cycle 200; BAND_OVR
#                reads 0x83 and BAND 0x43 (band 3 at the core, the search's 4 untouched).
#   pump_override (case 6, 0.5 us) PUMP reads 0x5A with the override on and the icpi, icpp
#                columns read 5 and 10; with it off PUMP reads 0x79 and the columns 7 and 9.
#   restart      (case 7: at its cycle 1000 the host writes N = 4 and the restart bit; 19 us)
#                locked before the write; vint_rst rises within 5 REF cycles of it; a new search
#                (at least 4 windows after it); locked rises again; the band at the end is the
#                nearest for 400 MHz; lol stays 0 (a restart is not a loss of lock); VINT inside
#                the control range and phase lock at the end.
# The pump table that pump_table expects (the logic's table, restated here on purpose so that a
# change of the table is a change of its test): N 4: 9, 8; 5: 9, 8; 6: 9, 9; 7: 8, 9;
# 8: 7, 9 (ICPI, ICPP).
#
# (b) The reset test: benches/logic/reset_tb.sv with rtl/*.sv in Icarus (iverilog -g2012), in
# $SIGNOFF_DIR/reset; its count of output bits ever unknown after reset.
#
# Prints: one line "logic: case NAME PASS" or "logic: case NAME FAIL: what" a case (a failed case
# stays in and counts), then the figures
#   failures = F                cases that failed
#   cases = C                   cases run
#   unreachable_flagged = 0|1   1 when cal_fail rose in both above and below
#   reset_unknown_outputs = N   the reset test's count
# Any tool failure (a missing tool, an ngspice or Verilator error, a missing or garbled output)
# prints an ERROR line and exits non-zero. Run time: about 2 minutes on one core (1.8 processor
# minutes on the loaded machine, from 5.0 with steps of 0.5 ns, FB edges within 0.2 ps, 1 ps steps
# through the pump ramps and every column written: the same lines and figures; about 1.2 minutes
# in the model runs, one after another, 0.35 in reading their waveforms, 0.2 in the build).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]
source [file join $root scripts edges.tcl]
source [file join $root benches logic lib.tcl]

namespace eval lb {
    variable root $::root
    variable params {}
    variable dir {}
    variable rundir {}
    variable change_cache
    array set change_cache {}
    variable results {}
    # the logic's defaults that the expectations use: read from rtl/ebb_ctrl.sv by lb::main
    variable W {}
    variable MARGIN_HI {}
    variable MARGIN_LO {}
    # the pump table, restated (ICPI ICPP by N)
    variable table {4 {9 8} 5 {9 8} 6 {9 9} 7 {8 9} 8 {7 9}}
    variable t_rstn 20e-9
    # the model's step settings for every case (model/model.tcl's OPTS): steps of up to 2 ns; FB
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
}

proc lb::fail {msg} {
    return -code error -errorcode {LB FAULT} $msg
}

proc lb::p {key} {
    variable params
    if {![dict exists $params $key]} {
        fail "the parameters lack $key"
    }
    return [dict get $params $key]
}

proc lb::fmt {x} { format %.4g $x }
proc lb::us {t} { format %.3f [expr {$t * 1e6}] }

# ---- runs

# One model run with the case's OPTS and the bench's step settings (lb::step): the dict {name data
# lines refs fbs tstop opts}. COLS: the output columns that the case reads besides v(ref) and
# v(fb) (which every case reads); only those are written (a check that reads another column
# fails, naming it).
proc lb::run {name opts cols} {
    variable dir
    variable params
    variable t_rstn
    variable step
    set opts [dict merge $opts $step]
    dict set opts columns [concat {v(ref) v(fb)} $cols]
    set t0 [clock milliseconds]
    set path [model::run $dir $name $params $opts]
    set t1 [clock milliseconds]
    set data [edges::read_wrdata $path]
    set lines [logicb::cosim_parse [file join $dir $name.log]]
    set vdd [p vdd]
    set refs [logicb::edges_after $data v(ref) [expr {0.5 * $vdd}] $t_rstn]
    set fbs [edges::rising $data v(fb) [expr {0.5 * $vdd}]]
    puts "logic: run $name: model [format %.1f [expr {($t1 - $t0) / 1000.0}]] s, read [format %.1f [expr {([clock milliseconds] - $t1) / 1000.0}]] s"
    return [dict create name $name data $data lines $lines refs $refs fbs $fbs \
                tstop [dict get $opts tstop] opts $opts]
}

# The time of the host's cycle C.
proc lb::tcyc {r c} {
    set refs [dict get $r refs]
    if {$c < 0 || $c >= [llength $refs]} {
        fail "[dict get $r name]: the host's cycle $c is outside the run"
    }
    return [lindex $refs $c]
}

# The level changes of a 0/1 column after time T (a list of {t v}), and its level at T.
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

# The last N REF edges' window [t0, t1] of a run.
proc lb::last_cycles {r n} {
    set refs [dict get $r refs]
    set m [llength $refs]
    if {$m < $n + 1} {
        fail "[dict get $r name]: fewer than $n REF edges"
    }
    return [list [lindex $refs [expr {$m - $n - 1}]] [lindex $refs end-1]]
}

# Problems of the band chosen for FTARGET with the reset VINT VRST: it must be the nearest, or the
# next nearest when the two distances differ by less than two counts of the window.
proc lb::band_problems {band ftarget vrst} {
    variable params
    variable W
    lassign [logicb::nearest_band $params $ftarget $vrst] b1 d1 b2 d2
    if {$band == $b1} {
        return {}
    }
    if {$band == $b2 && $d2 - $d1 < 2.0 / $W * $ftarget} {
        return {}
    }
    return [list "band $band, but band $b1 is nearest [fmt [expr {$ftarget / 1e6}]] MHz at VINT [fmt $vrst] V (off by [fmt [expr {$d1 / 1e6}]] MHz; band $b2 by [fmt [expr {$d2 / 1e6}]] MHz)"]
}

proc lb::range_problems {v what} {
    set lo [p vint_lo]
    set hi [p vint_hi]
    if {$v < $lo || $v > $hi} {
        return [list "VINT [fmt $v] V $what, outside the control range [fmt $lo] to [fmt $hi] V"]
    }
    return {}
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
    foreach d [logicb::pick [dict get $r lines] read addr $addr] {
        lappend out [dict get $d data]
    }
    return $out
}

proc lb::hex {v} { format 0x%02X $v }

# ---- case record

proc lb::record {name probs} {
    variable results
    dict set results $name $probs
    if {[llength $probs] == 0} {
        puts "logic: case $name PASS"
    } else {
        puts "logic: case $name FAIL: [join $probs {; }]"
    }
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
    file copy -force [file join $root benches logic wiring.sp] [file join $dir wiring.sp]
    set here [pwd]
    cd $dir
    try {
        set rc [catch {exec ngspice -b wiring.sp >& wiring.log} msg]
    } finally {
        cd $here
    }
    set log [file join $dir wiring.log]
    set f [open $log]; set text [read $f]; close $f
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)|aborted|timestep too small} $line]} {
            fail "ngspice reported in $log: $line"
        }
    }
    if {$rc && ![file exists [file join $dir wiring.txt]]} {
        fail "ngspice failed on wiring.sp ($msg); see $log"
    }
    set data [edges::read_wrdata [file join $dir wiring.txt]]
    set lines [logicb::cosim_parse $log]
    set refs [logicb::edges_after $data v(ref_a) 0.5 20e-9]
    set r [dict create name wiring data $data lines $lines refs $refs fbs {} tstop 3.5e-6]
    set probs {}
    if {[llength [logicb::pick $lines start case 3]] != 1} {
        lappend probs "the controller does not say case 3 (case bits miswired)"
    }
    set s [logicb::pick $lines search]
    set c48 [expr {0.75 * $W}]
    if {[llength $s] < 2} {
        lappend probs "fewer than 2 band-search windows"
    } else {
        set d0 [lindex $s 0]
        if {[dict get $d0 band] != 4 || abs([dict get $d0 count] - $c48) > 1} {
            lappend probs "first window: band [dict get $d0 band] count [dict get $d0 count] (band 4, [fmt $c48] +-1 expected)"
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
    foreach cols [list $n_cols $icpi_cols $icpp_cols] want {8 7 9} what {n icpi icpp} {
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

# start_up and search_n8 from one run.
proc lb::case_start_up {} {
    variable W
    variable ctrl_cols
    variable band_cols
    variable t_rstn
    set r [run c0_n8 {logic 1 case 0 fref 100e6 tref 5e-9 tstop 12e-6} [concat v(vint) $ctrl_cols]]
    set probs {}
    set t_rel [one_change $r v(vint_rst) $t_rstn 0 probs]
    if {[lev $r v(vint_rst) $t_rstn] != 1} {
        lappend probs "vint_rst is not high at rst_n's rise"
    }
    set t_en [one_change $r v(pfd_en) $t_rstn 1 probs]
    set t_lock [one_change $r v(locked) $t_rstn 1 probs]
    stays $r v(lol) $t_rstn 0 probs
    stays $r v(cal_fail) $t_rstn 0 probs
    set wins [logicb::pick [dict get $r lines] search]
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
    set vr [p vint_rst]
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
    set ts {}
    foreach t [lrange [dict get $r refs] 0 end-1] {
        lappend ts [expr {$t + 2.5e-9}]
    }
    set bad [logicb::unclean [dict get $r data] $ctrl_cols $ts]
    if {$bad > 0} {
        lappend probs "$bad controller levels not within 0.05 V of 0 or 1 a quarter period after REF edges"
    }
    if {$t_lock ne ""} {
        set refs [dict get $r refs]
        set i [lsearch -real -sorted -bisect $refs $t_lock]
        if {$i + 51 < [llength $refs]} {
            lappend probs {*}[phase_problems $r [lindex $refs [expr {$i + 1}]] [lindex $refs [expr {$i + 50}]] 100e-12]
        } else {
            lappend probs "fewer than 50 REF cycles after locked rises"
        }
    }
    set info [expr {$t_lock ne "" ? "locked [us [expr {$t_lock - $t_rstn}]] us after rst_n" : ""}]
    record start_up $probs
    if {$info ne ""} {
        puts "logic: start_up: $info"
    }

    # search_n8
    set probs {}
    if {$t_en eq "" || $t_rel eq ""} {
        lappend probs "no single PFD enable and VINT release to judge the band at"
    } else {
        set band [word $r $band_cols $t_en]
        set vrel [vint $r [expr {$t_rel - 1e-9}]]
        lappend probs {*}[band_problems $band 800e6 $vrel]
        puts "logic: search_n8: band $band, reset VINT [fmt $vrel] V"
    }
    set tend [lindex [dict get $r refs] end]
    lappend probs {*}[range_problems [vint $r $tend] "at the end"]
    lappend probs {*}[phase_problems $r {*}[last_cycles $r 50]]
    record search_n8 $probs
}

proc lb::case_search_n4 {} {
    variable W
    variable band_cols
    variable n_cols
    variable icpi_cols
    variable icpp_cols
    variable table
    variable t_rstn
    set r [run c1_n4 {logic 1 case 1 fref 100e6 tref 5e-9 tstop 12e-6} [concat v(vint) $band_cols $n_cols $icpi_cols $icpp_cols {v(vint_rst) v(pfd_en) v(locked) v(cal_fail)}]]
    set probs {}
    set wins [logicb::pick [dict get $r lines] search]
    if {[llength $wins] < 4} {
        lappend probs "[llength $wins] band-search windows (at least 4 expected)"
    } else {
        set tw [tcyc $r [expr {[dict get [lindex $wins 0] cycle] - $W}]]
        set nch [logicb::word_changes [dict get $r data] $n_cols]
        if {[word $r $n_cols $tw] != 4} {
            lappend probs "n reads [word $r $n_cols $tw] when the first search window starts (4 expected)"
        }
        foreach ch $nch {
            if {[lindex $ch 0] > $tw} {
                lappend probs "n changes to [lindex $ch 1] at [us [lindex $ch 0]] us"
            }
        }
    }
    set t_rel [one_change $r v(vint_rst) $t_rstn 0 probs]
    set t_en [one_change $r v(pfd_en) $t_rstn 1 probs]
    set t_lock [one_change $r v(locked) $t_rstn 1 probs]
    stays $r v(cal_fail) $t_rstn 0 probs
    if {$t_en ne "" && $t_rel ne ""} {
        set band [word $r $band_cols $t_en]
        set vrel [vint $r [expr {$t_rel - 1e-9}]]
        lappend probs {*}[band_problems $band 400e6 $vrel]
        puts "logic: search_n4: band $band, reset VINT [fmt $vrel] V"
    }
    set tend [lindex [dict get $r refs] end]
    lappend probs {*}[range_problems [vint $r $tend] "at the end"]
    lappend probs {*}[phase_problems $r {*}[last_cycles $r 50]]
    lassign [dict get $table 4] wi wp
    if {[word $r $icpi_cols $tend] != $wi || [word $r $icpp_cols $tend] != $wp} {
        lappend probs "icpi, icpp read [word $r $icpi_cols $tend], [word $r $icpp_cols $tend] ($wi, $wp expected)"
    }
    record search_n4 $probs
}

# above and below: the target beyond every band. Returns 1 when cal_fail rose.
proc lb::case_unreachable {name case fref n tstop band status} {
    variable params
    variable band_cols
    variable rd_cols
    variable W
    variable MARGIN_HI
    variable MARGIN_LO
    variable t_rstn
    set r [run $name [list logic 1 case $case fref $fref tref 2e-9 tstop $tstop] [concat $band_cols $rd_cols {v(vint_rst) v(pfd_en) v(cal_fail)}]]
    set probs {}
    set ft [expr {$n * $fref}]
    set vr [p vint_rst]
    if {$band == 0} {
        set lim [expr {[model::freq $params 0 $vr] / (1.0 - double($MARGIN_HI) / $W)}]
        if {!($ft > $lim)} {
            lappend probs "premise: the target [fmt [expr {$ft / 1e6}]] MHz is not above the accepted limit [fmt [expr {$lim / 1e6}]] MHz"
        }
    } else {
        set lim [expr {[model::freq $params 7 $vr] / (1.0 + double($MARGIN_LO) / $W)}]
        if {!($ft < $lim)} {
            lappend probs "premise: the target [fmt [expr {$ft / 1e6}]] MHz is not below the accepted limit [fmt [expr {$lim / 1e6}]] MHz"
        }
    }
    set t_fail [one_change $r v(cal_fail) $t_rstn 1 probs]
    stays $r v(pfd_en) $t_rstn 0 probs
    stays $r v(vint_rst) $t_rstn 1 probs
    set tend [lindex [dict get $r refs] end]
    set b [word $r $band_cols $tend]
    if {$b != $band} {
        lappend probs "band $b at the end ($band expected)"
    }
    set st [word $r $rd_cols $tend]
    if {$st != $status} {
        lappend probs "STATUS reads [hex $st] at the end ([hex $status] expected)"
    }
    record $name $probs
    return [expr {$t_fail ne ""}]
}

proc lb::case_lol_stays {} {
    variable t_rstn
    set tf2 9e-6
    set r [run lol4 [list logic 1 case 4 fref 100e6 fref2 150e6 t_fref2 $tf2 tref 5e-9 tstop 14.5e-6] {v(vint_rst) v(pfd_en) v(locked) v(lol)}]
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
    set ch [after $r v(vint_rst) $t_rstn]
    if {[llength $ch] != 1} {
        lappend probs "vint_rst changes [llength $ch] times (one fall, no restart, expected)"
    }
    set ch [after $r v(pfd_en) $t_rstn]
    if {[llength $ch] != 1} {
        lappend probs "pfd_en changes [llength $ch] times (one rise, no restart, expected)"
    }
    if {[reads $r 3] ne {0}} {
        lappend probs "CTRL reads [reads $r 3] (0x00 expected)"
    }
    if {[reads $r 7] ne {1}} {
        lappend probs "LOL_COUNT reads [reads $r 7] (1 expected)"
    }
    record lol_stays $probs
}

proc lb::case_lol_restart {} {
    variable band_cols
    variable t_rstn
    set tf2 9e-6
    set r [run lol1 [list logic 1 case 1 fref 100e6 fref2 150e6 t_fref2 $tf2 tref 5e-9 tstop 16e-6] [concat v(vint) $band_cols {v(vint_rst) v(pfd_en) v(locked) v(lol)}]]
    set probs {}
    if {[lev $r v(locked) $tf2] != 1 || [lev $r v(lol) $tf2] != 0} {
        lappend probs "not locked (or lol set) just before the step"
    }
    set t_lol [one_change $r v(lol) $tf2 1 probs]
    if {$t_lol ne ""} {
        if {$t_lol > $tf2 + 1e-6} {
            lappend probs "lol rises [us [expr {$t_lol - $tf2}]] us after the step (1 us at most)"
        }
        set ch [after $r v(vint_rst) $tf2]
        if {[llength $ch] != 2 || [lindex $ch 0 1] != 1 || [lindex $ch 1 1] != 0} {
            lappend probs "vint_rst after the step: $ch (a rise and a fall expected)"
        } else {
            if {[lindex $ch 0 0] > $t_lol + 0.1e-6} {
                lappend probs "vint_rst rises [us [expr {[lindex $ch 0 0] - $t_lol}]] us after lol (0.1 us at most)"
            }
            set t_rel2 [lindex $ch 1 0]
            set ch [after $r v(pfd_en) $tf2]
            if {[llength $ch] != 2 || [lindex $ch 1 1] != 1} {
                lappend probs "pfd_en after the step: $ch (a fall and a rise expected)"
            }
            set nwin 0
            foreach d [logicb::pick [dict get $r lines] search] {
                if {[tcyc $r [dict get $d cycle]] > $tf2} {
                    incr nwin
                }
            }
            if {$nwin < 4} {
                lappend probs "$nwin band-search windows after the step (at least 4 expected)"
            }
            set ch [after $r v(locked) $tf2]
            if {[llength $ch] < 2 || [lindex $ch end 1] != 1} {
                lappend probs "locked does not rise again after the restart: $ch"
            }
            set band [word $r $band_cols [dict get $r tstop]]
            set vrel [vint $r [expr {$t_rel2 - 1e-9}]]
            lappend probs {*}[band_problems $band 600e6 $vrel]
            puts "logic: lol_restart: lol [us [expr {$t_lol - $tf2}]] us after the step, new band $band"
        }
    }
    set tend [lindex [dict get $r refs] end]
    lappend probs {*}[range_problems [vint $r $tend] "at the end"]
    lappend probs {*}[phase_problems $r {*}[last_cycles $r 50]]
    record lol_restart $probs
}

proc lb::case_tracking {} {
    set tf2 9e-6
    set r [run trk [list logic 1 case 4 fref 100e6 fref2 103e6 t_fref2 $tf2 tref 5e-9 tstop 12e-6] {v(locked) v(lol)}]
    set probs {}
    stays $r v(locked) [expr {$tf2 - 0.5e-6}] 1 probs
    stays $r v(lol) [expr {$tf2 - 0.5e-6}] 0 probs
    lappend probs {*}[phase_problems $r {*}[last_cycles $r 50]]
    record tracking $probs
}

proc lb::case_registers {} {
    variable n_cols
    variable rd_cols
    variable t_rstn
    set r [run regs {logic 1 case 2 fref 100e6 tref 5e-9 tstop 1e-6} [concat $n_cols $rd_cols]]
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
    foreach d [logicb::pick [dict get $r lines] write addr 0 data 7] {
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

proc lb::case_pump_table {} {
    variable table
    variable n_cols
    variable icpi_cols
    variable icpp_cols
    set r [run pump {logic 1 case 3 fref 100e6 tref 5e-9 tstop 1e-6} [concat $n_cols $icpi_cols $icpp_cols]]
    set probs {}
    set nr [reads $r 0]
    set pr [logicb::pick [dict get $r lines] read addr 6]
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

proc lb::case_margin {name case n which} {
    variable params
    variable band_cols
    variable W
    variable MARGIN_HI
    variable MARGIN_LO
    variable t_rstn
    set vr [p vint_rst]
    if {$which eq "hi"} {
        set ft [expr {0.95 * [model::freq $params 0 $vr] / (1.0 - double($MARGIN_HI) / $W)}]
        set band 0
    } else {
        set ft [expr {1.05 * [model::freq $params 7 $vr] / (1.0 + double($MARGIN_LO) / $W)}]
        set band 7
    }
    set fref [expr {$ft / $n}]
    # 11 us at REF 100 MHz or faster, longer in proportion below it (the logic counts REF cycles)
    set tstop [expr {11e-6 * max(1.0, 100e6 / $fref)}]
    set r [run $name [list logic 1 case $case fref $fref tref 5e-9 tstop $tstop] [concat v(vint) $band_cols {v(locked) v(cal_fail)}]]
    set probs {}
    stays $r v(cal_fail) $t_rstn 0 probs
    set t_lock [one_change $r v(locked) $t_rstn 1 probs]
    set tend [lindex [dict get $r refs] end]
    set b [word $r $band_cols $tend]
    if {$b != $band} {
        lappend probs "band $b at the end ($band expected)"
    }
    lappend probs {*}[range_problems [vint $r $tend] "at the end"]
    lappend probs {*}[phase_problems $r {*}[last_cycles $r 50]]
    set lk [expr {$t_lock ne "" ? ", locked [us [expr {$t_lock - $t_rstn}]] us after rst_n" : ""}]
    puts "logic: $name: target [fmt [expr {$ft / 1e6}]] MHz (REF [fmt [expr {$fref / 1e6}]] MHz), VINT at the end [fmt [vint $r $tend]] V$lk"
    record $name $probs
}

proc lb::case_band_override {} {
    variable band_cols
    set r [run ovr {logic 1 case 5 fref 100e6 tref 5e-9 tstop 3e-6} [concat $band_cols v(pfd_en)]]
    set probs {}
    set t_w [tcyc $r 6]
    set ch [logicb::word_changes [dict get $r data] $band_cols]
    foreach c $ch {
        if {[lindex $c 0] > $t_w} {
            lappend probs "band changes to [lindex $c 1] at [us [lindex $c 0]] us"
        }
    }
    if {[word $r $band_cols $t_w] != 3} {
        lappend probs "band [word $r $band_cols $t_w] after the override (3 expected)"
    }
    if {[llength [logicb::pick [dict get $r lines] search]] != 0} {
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

proc lb::case_pump_override {} {
    variable icpi_cols
    variable icpp_cols
    set r [run povr {logic 1 case 6 fref 100e6 tref 5e-9 tstop 0.5e-6} [concat $icpi_cols $icpp_cols]]
    set probs {}
    set pr [logicb::pick [dict get $r lines] read addr 6]
    if {[llength $pr] != 2} {
        lappend probs "[llength $pr] PUMP reads (2 expected)"
    } else {
        foreach d $pr want {0x5A 0x79} wi {5 7} wp {10 9} {
            set t [tcyc $r [dict get $d cycle]]
            if {[dict get $d data] != $want || [word $r $icpi_cols $t] != $wi || [word $r $icpp_cols $t] != $wp} {
                lappend probs "PUMP reads [hex [dict get $d data]], columns [word $r $icpi_cols $t], [word $r $icpp_cols $t] ($want, $wi, $wp expected)"
            }
        }
    }
    record pump_override $probs
}

proc lb::case_restart {} {
    variable band_cols
    variable n_cols
    set r [run rst {logic 1 case 7 fref 100e6 tref 5e-9 tstop 19e-6} [concat v(vint) $band_cols $n_cols {v(vint_rst) v(locked) v(lol)}]]
    set probs {}
    set t_w [tcyc $r 1002]
    if {[lev $r v(locked) $t_w] != 1} {
        lappend probs "not locked at the restart write"
    }
    set ch [after $r v(vint_rst) $t_w]
    if {[llength $ch] != 2 || [lindex $ch 0 1] != 1} {
        lappend probs "vint_rst after the restart: $ch (a rise and a fall expected)"
    } else {
        if {[lindex $ch 0 0] > [tcyc $r 1007]} {
            lappend probs "vint_rst rises at [us [lindex $ch 0 0]] us, more than 5 REF cycles after the restart write"
        }
        set t_rel2 [lindex $ch 1 0]
        set band [word $r $band_cols [dict get $r tstop]]
        lappend probs {*}[band_problems $band 400e6 [vint $r [expr {$t_rel2 - 1e-9}]]]
    }
    set nwin 0
    foreach d [logicb::pick [dict get $r lines] search] {
        if {[dict get $d cycle] > 1002} {
            incr nwin
        }
    }
    if {$nwin < 4} {
        lappend probs "$nwin band-search windows after the restart (at least 4 expected)"
    }
    set ch [after $r v(locked) $t_w]
    if {[llength $ch] != 2 || [lindex $ch 1 1] != 1} {
        lappend probs "locked after the restart: $ch (a fall and a rise expected)"
    }
    stays $r v(lol) 20e-9 0 probs
    set tend [lindex [dict get $r refs] end]
    if {[word $r $n_cols $tend] != 4} {
        lappend probs "n reads [word $r $n_cols $tend] at the end (4 expected)"
    }
    lappend probs {*}[range_problems [vint $r $tend] "at the end"]
    lappend probs {*}[phase_problems $r {*}[last_cycles $r 50]]
    record restart $probs
}

# ---- (b) the reset test

proc lb::reset_test {} {
    variable root
    variable rundir
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    set rdir [file join $rundir reset]
    file mkdir $rdir
    set rtl [lsort [glob -directory [file join $root rtl] *.sv]]
    set vvp [file join $rdir reset_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root benches logic reset_tb.sv] {*}$rtl 2>@1} msg]} {
        fail "iverilog failed on the reset test: $msg"
    }
    if {[catch {exec vvp -n $vvp 2>@1} out]} {
        fail "vvp failed on the reset test: $out"
    }
    set f [open [file join $rdir reset_tb.log] w]
    puts $f $out
    close $f
    foreach line [split $out "\n"] {
        if {[string match "reset_tb: unknown*" $line]} {
            puts "logic: $line"
        }
    }
    return [logicb::reset_count $out]
}

# ---- main

proc lb::main {} {
    variable root
    variable dir
    variable rundir
    variable params
    variable results
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set (the run folder)"
    }
    set rundir [file normalize $::env(SIGNOFF_DIR)]
    set dir [file join $rundir model]
    set params [model::load_params [file join $root tests cases char params_tt.tcl]]
    set f [open [file join $root rtl ebb_ctrl.sv]]
    set text [read $f]
    close $f
    foreach v {W MARGIN_HI MARGIN_LO} {
        variable $v
        set $v [logicb::rtl_param $text $v]
    }
    puts "logic: from rtl/ebb_ctrl.sv: W $W, MARGIN_HI $MARGIN_HI, MARGIN_LO $MARGIN_LO"
    set t0 [clock seconds]
    model::build $dir
    puts "logic: model built in $dir"

    case_wiring
    case_start_up
    case_search_n4
    set above [case_unreachable above 0 300e6 8 3e-6 0 0x9C]
    set below [case_unreachable below 1 25e6 4 19e-6 7 0x94]
    case_lol_stays
    case_lol_restart
    case_tracking
    case_registers
    case_pump_table
    case_margin margin_hi 0 8 hi
    case_margin margin_lo 1 4 lo
    case_band_override
    case_pump_override
    case_restart

    set reset [reset_test]
    set failures 0
    dict for {name probs} $results {
        if {[llength $probs] > 0} {
            incr failures
        }
    }
    puts "logic: [dict size $results] cases in [expr {[clock seconds] - $t0}] s"
    puts "failures = $failures"
    puts "cases = [dict size $results]"
    puts "unreachable_flagged = [expr {$above && $below ? 1 : 0}]"
    puts "reset_unknown_outputs = $reset"
}

if {[catch {lb::main} msg]} {
    puts "ERROR: logic bench: $msg"
    exit 1
}
exit 0
