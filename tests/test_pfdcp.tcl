# Tests of the PFD and pump offset bench (benches/pfdcp.sp): its two measurements, the lines
# from "charge measure: begin" to "charge measure: end" and from "frequency measure: begin" to
# "frequency measure: end", and its band choice (from "band choice: begin" to "band choice: end"),
# run by ngspice on known signals and known band frequencies (tests/cases/pfdcp/, whose README
# gives each answer), with cases that must fail with an ERROR line and no figure; the time step's
# bound (benches/pfdcp_step.va, compiled by openvaf) on a known circuit, with the bench's own
# lines; the bench's circuit against the core's lines; its lock points' N and pump words against
# the pump table (rtl/ebb_pump_table.sv), and the N and word pins that they set; and its figures'
# names, one set for each lock point.

namespace eval tests {}

# The bench's lines between the markers "* ---- WHAT: begin" and "* ---- WHAT: end", markers
# included. Missing or doubled markers fail.
proc tests::pfdcp_block {what {deck ""}} {
    if {$deck eq ""} {
        set deck [file join [root] benches pfdcp.sp]
    }
    return [marked_block $deck $what]
}

# Runs test case CASE (tests/cases/pfdcp/CASE) with the bench's block WHAT in place of the line
# MARK; returns ngspice's output.
proc tests::pfdcp_run {case what mark} {
    return [case_with_block pfdcp $case $mark [pfdcp_block $what]]
}

# {NAME VALUE ... errors {LINE ...}} from the output: the figures NAMES as printed, each once at
# most, and the ERROR lines.
proc tests::pfdcp_figures {out names} {
    return [printed_figures $out $names]
}

proc tests::pfdcp_charge {case} {
    return [pfdcp_figures [pfdcp_run $case "charge measure" "* @PFDCP_CHARGE@"] \
        {skew_zero_ps q0_fc slope_ua runs}]
}

proc tests::pfdcp_charge_good {case skew q0 slope} {
    set r [pfdcp_charge $case]
    equal [dict get $r errors] {} "$case: ERROR lines"
    foreach name {skew_zero_ps q0_fc slope_ua runs} {
        if {![dict exists $r $name]} {
            error "$case: no $name printed"
        }
    }
    near [dict get $r skew_zero_ps] $skew 0.5 "$case: skew_zero_ps"
    near [dict get $r q0_fc] $q0 0.005 "$case: q0_fc"
    near [dict get $r slope_ua] $slope [expr {0.02 * abs($slope)}] "$case: slope_ua"
    return $r
}

proc tests::pfdcp_charge_bad {case pattern} {
    set r [pfdcp_charge $case]
    if {![llength [lsearch -all -glob [dict get $r errors] "ERROR: charge measure: $pattern"]]} {
        error "$case: no ERROR line \"charge measure: $pattern\" (errors: [dict get $r errors])"
    }
    foreach name {skew_zero_ps q0_fc slope_ua runs} {
        if {[dict exists $r $name]} {
            error "$case: $name = [dict get $r $name] printed for a signal that has none"
        }
    }
}

# FB lagging: zero at +37 ps, -0.74 fC a cycle at zero skew. A swapped sign reads -37 ps, a charge
# taken over two cycles and not divided reads -1.48 fC, half a cycle -0.37.
proc tests::test_pfdcp_charge_lag {} {
    pfdcp_charge_good linear_lag.sp 37.0 -0.74 20.0
}

# FB leading: zero at -61 ps (+0.915 fC at zero skew), with a slope unlike the first guess (15 uA
# against 20 uA), so that a secant step is taken.
proc tests::test_pfdcp_charge_lead {} {
    set r [pfdcp_charge_good linear_lead.sp -61.0 0.915 15.0]
    if {[dict get $r runs] < 3} {
        error "linear_lead.sp: [dict get $r runs] runs (at least 3: zero skew, the first guess, a secant step)"
    }
}

# A bent charge: the zero at +36.603 ps needs more than one secant step (one step from the first
# two runs reads 33.3 ps); the last secant's slope there is about 34 uA (the tangent 34.6).
proc tests::test_pfdcp_charge_bent {} {
    set r [pfdcp_charge bent.sp]
    equal [dict get $r errors] {} "bent.sp: ERROR lines"
    near [dict get $r skew_zero_ps] 36.603 0.5 "bent.sp: skew_zero_ps"
    near [dict get $r q0_fc] -1.0 0.005 "bent.sp: q0_fc"
    near [dict get $r slope_ua] 34.6 1.5 "bent.sp: slope_ua"
}

# No zero crossing, a falling charge (pumps swapped), a zero beyond the 2 ns searched, no current
# into VINT, and runs that end before the last cycle: each fails, with no figure.
proc tests::test_pfdcp_charge_no_crossing {} {
    pfdcp_charge_bad flat.sp "*does not rise*"
}

proc tests::test_pfdcp_charge_falling {} {
    pfdcp_charge_bad falling.sp "*does not rise*"
}

proc tests::test_pfdcp_charge_far {} {
    pfdcp_charge_bad far.sp "*beyond the skews searched*"
}

proc tests::test_pfdcp_charge_missing_signal {} {
    pfdcp_charge_bad missing.sp "*current into VINT was not found*"
}

proc tests::test_pfdcp_charge_short_run {} {
    pfdcp_charge_bad short_run.sp "*ends before its last cycle*"
}

# Settling: cycles that differ by 0.08 fC fail (the bound is 0.05 fC); by 0.03 fC they pass, and
# the mean of the two is used (a zero read from the first cycle alone would be +37 ps, from the
# second +35.5 ps).
proc tests::test_pfdcp_charge_unsettled {} {
    pfdcp_charge_bad unsettled.sp "*not settled*"
}

proc tests::test_pfdcp_charge_nearly_settled {} {
    pfdcp_charge_good nearly_settled.sp 36.25 -0.725 20.0
}

# The run at zero skew made before the measure (pq_have0 = 1, as the bench's lock search leaves
# the run that held): the measure reads that plot and does not run skew 0 again. That run carries
# 0.2 fC more a cycle than the runs the measure makes, so q0_fc reads -0.54 fC (-0.74 if skew 0
# were run again), the zero +37 ps (the measure's own runs), and the runs count that plot: 4.
proc tests::test_pfdcp_charge_run_given {} {
    set r [pfdcp_charge have0.sp]
    equal [dict get $r errors] {} "have0.sp: ERROR lines"
    near [dict get $r q0_fc] -0.54 0.005 "have0.sp: q0_fc (the given run's)"
    near [dict get $r skew_zero_ps] 37.0 0.5 "have0.sp: skew_zero_ps"
    near [dict get $r slope_ua] 20.0 0.4 "have0.sp: slope_ua"
    equal [expr {int([dict get $r runs])}] 4 "have0.sp: runs"
}

# pq_have0 = 1 with no run made: the current plot holds no transient, which fails.
proc tests::test_pfdcp_charge_run_given_missing {} {
    pfdcp_charge_bad have0_no_run.sp "*ends before its last cycle*"
}

proc tests::pfdcp_freq {case} {
    return [pfdcp_figures [pfdcp_run $case "frequency measure" "* @PFDCP_FREQUENCY@"] {f_mhz}]
}

# 800 and 625 MHz: a period counted twice or half reads 400 or 1600 MHz (312.5 or 1250).
proc tests::test_pfdcp_freq_800 {} {
    set r [pfdcp_freq clock_800.sp]
    equal [dict get $r errors] {} "clock_800.sp: ERROR lines"
    near [dict get $r f_mhz] 800.0 0.01 "clock_800.sp: f_mhz"
}

proc tests::test_pfdcp_freq_625 {} {
    set r [pfdcp_freq clock_625.sp]
    equal [dict get $r errors] {} "clock_625.sp: ERROR lines"
    near [dict get $r f_mhz] 625.0 0.01 "clock_625.sp: f_mhz"
}

# A rising crossing in the output step just after the window's start: the crossing at 12.005 ns,
# between the points at 12.000 and 12.020 ns, with fm_from = 11.995 ns. meas from fm_from reports
# it at 11.990 ns, before its from (the measure before failed on it: no figure); counted from
# fm_pre earlier it is found at 12.005 ns and is the first edge. The next edge follows 1.0 ns
# later, then every 1.25 ns, so 10 periods from it read 816.33 MHz; the edge passed over (10
# periods from 13.005 ns) reads 800 MHz.
proc tests::test_pfdcp_freq_straddle {} {
    set r [pfdcp_freq clock_straddle.sp]
    equal [dict get $r errors] {} "clock_straddle.sp: ERROR lines"
    near [dict get $r f_mhz] 816.3265 0.01 "clock_straddle.sp: f_mhz"
}

# A rising crossing 50 ps before fm_from, inside the search's fm_pre: passed over, 800 MHz from the
# next one (816.33 MHz if it were taken).
proc tests::test_pfdcp_freq_before {} {
    set r [pfdcp_freq clock_before.sp]
    equal [dict get $r errors] {} "clock_before.sp: ERROR lines"
    near [dict get $r f_mhz] 800.0 0.01 "clock_before.sp: f_mhz"
}

proc tests::pfdcp_freq_bad {case} {
    set r [pfdcp_freq $case]
    if {![llength [lsearch -all -glob [dict get $r errors] "ERROR: frequency measure:*"]]} {
        error "$case: no ERROR line from the frequency measure"
    }
    if {[dict exists $r f_mhz]} {
        error "$case: f_mhz = [dict get $r f_mhz] printed for a signal that has none"
    }
}

proc tests::test_pfdcp_freq_flat {} {
    pfdcp_freq_bad clock_flat.sp
}

proc tests::test_pfdcp_freq_stops {} {
    pfdcp_freq_bad clock_stops.sp
}

proc tests::pfdcp_trial {case} {
    return [pfdcp_figures [pfdcp_run $case "trial run" "* @PFDCP_TRIAL@"] \
        {trial_paused trial_need_ns trial_end_ns trial_ck1_ns trial_ck2_ns}]
}

# {paused need end}: the trial run's pause state, its second pause (ns) and the run's last time
# point (ns), each printed once.
proc tests::pfdcp_trial_read {case} {
    set r [pfdcp_trial $case]
    equal [dict get $r errors] {} "$case: ERROR lines"
    foreach name {trial_paused trial_need_ns trial_end_ns trial_ck1_ns trial_ck2_ns} {
        if {![dict exists $r $name]} {
            error "$case: no $name printed"
        }
    }
    return $r
}

# The trial run (the lines between "trial run: begin" and "end") on known clocks
# (tests/cases/pfdcp/trial_*.sp, whose README gives each answer). 800 MHz, rising crossings at
# 0.125 ns + k 1.25 ns: the first two not before 12 ns at 12.625 and 13.875 ns, the second pause
# at 12.625 + 10.2 x 1.25 = 25.375 ns, after the window's last edge (25.125 ns) and before the next
# (26.375); the run stays paused there (within a step of 25 ps). A period taken twice reads a pause
# at 38.1 ns, half of one 18.99 ns (before the window's end: the run would go on to 40.1 ns).
proc tests::test_pfdcp_trial_800 {} {
    set r [pfdcp_trial_read trial_800.sp]
    equal [expr {int([dict get $r trial_paused])}] 1 "trial_800.sp: paused"
    near [dict get $r trial_ck1_ns] 12.625 0.002 "trial_800.sp: first edge"
    near [dict get $r trial_ck2_ns] 13.875 0.002 "trial_800.sp: second edge"
    near [dict get $r trial_need_ns] 25.375 0.003 "trial_800.sp: second pause"
    set t [dict get $r trial_end_ns]
    if {$t < 25.375 || $t > 25.401} {
        error "trial_800.sp: the run paused at $t ns (25.375 to 25.4 expected)"
    }
}

# A clock that slows after its first period (1.25 ns, then 1.30 ns): the second pause at 25.375
# ns comes before the window's last edge (25.575 ns), so the run goes on to its end (40.1 ns),
# not paused.
proc tests::test_pfdcp_trial_slows {} {
    set r [pfdcp_trial_read trial_slows.sp]
    near [dict get $r trial_need_ns] 25.375 0.003 "trial_slows.sp: second pause"
    equal [expr {int([dict get $r trial_paused])}] 0 "trial_slows.sp: paused"
    near [dict get $r trial_end_ns] 40.1 0.001 "trial_slows.sp: the run's end"
}

# No first period by the first pause (400 MHz with fnext = 800: the second edge not before 12 ns
# at 16.375 ns, after the first pause at 15.75 ns) and no edge at all (CLK_OUT flat): the run goes
# on to its end, the second pause read as tstop.
proc tests::test_pfdcp_trial_no_period {} {
    foreach case {trial_slow.sp trial_flat.sp} {
        set r [pfdcp_trial_read $case]
        equal [expr {int([dict get $r trial_paused])}] 0 "$case: paused"
        near [dict get $r trial_need_ns] 40.1 0.001 "$case: second pause"
        near [dict get $r trial_end_ns] 40.1 0.001 "$case: the run's end"
    }
    set r [pfdcp_trial_read trial_flat.sp]
    near [dict get $r trial_ck1_ns] -1e9 1 "trial_flat.sp: first edge (none: -1 s)"
}

# A run that ends (tstop 20 ns) before the window's end (25.375 ns): it runs to 20 ns, not paused,
# the second pause read as tstop.
proc tests::test_pfdcp_trial_short {} {
    set r [pfdcp_trial_read trial_short.sp]
    equal [expr {int([dict get $r trial_paused])}] 0 "trial_short.sp: paused"
    near [dict get $r trial_need_ns] 20.0 0.001 "trial_short.sp: second pause"
    near [dict get $r trial_end_ns] 20.0 0.001 "trial_short.sp: the run's end"
}

proc tests::pfdcp_guess {case} {
    return [pfdcp_figures [pfdcp_run $case "second guess" "* @PFDCP_GUESS@"] {guess_ua guess_ref_ua guess_ok}]
}

# N = 4's first slope guess (the lines between "second guess: begin" and "end";
# tests/cases/pfdcp/guess_*.sp): N = 8's secant 28.5 uA times 31/34 reads 25.985 uA (the ratio
# turned round reads 31.26, the secant left out 31); at N = 8 the point's own guess is kept and
# taken as the reference; N = 8's secant missing (-1) or not a slope (0) fails with an ERROR.
proc tests::test_pfdcp_guess_n4 {} {
    set r [pfdcp_guess guess_n4.sp]
    equal [dict get $r errors] {} "guess_n4.sp: ERROR lines"
    near [dict get $r guess_ua] 25.9853 0.001 "guess_n4.sp: guess_ua"
    equal [expr {int([dict get $r guess_ok])}] 1 "guess_n4.sp: guess_ok"
}

proc tests::test_pfdcp_guess_n8 {} {
    set r [pfdcp_guess guess_n8.sp]
    equal [dict get $r errors] {} "guess_n8.sp: ERROR lines"
    near [dict get $r guess_ua] 34.0 0.001 "guess_n8.sp: guess_ua"
    near [dict get $r guess_ref_ua] 34.0 0.001 "guess_n8.sp: guess_ref_ua"
}

proc tests::test_pfdcp_guess_missing {} {
    foreach case {guess_missing.sp guess_zero.sp} {
        set r [pfdcp_guess $case]
        if {![llength [lsearch -all -glob [dict get $r errors] "ERROR: second guess:*"]]} {
            error "$case: no ERROR line from the second guess"
        }
        equal [expr {int([dict get $r guess_ok])}] 0 "$case: guess_ok"
    }
}

proc tests::pfdcp_band {case} {
    return [pfdcp_figures [pfdcp_run $case "band choice" "* @PFDCP_BAND@"] {band_sel band_trials}]
}

proc tests::pfdcp_band_good {case band trials} {
    set r [pfdcp_band $case]
    equal [dict get $r errors] {} "$case: ERROR lines"
    foreach name {band_sel band_trials} {
        if {![dict exists $r $name]} {
            error "$case: no $name printed"
        }
    }
    equal [expr {int([dict get $r band_sel])}] $band "$case: band_sel"
    equal [expr {int([dict get $r band_trials])}] $trials "$case: band_trials"
}

proc tests::pfdcp_band_bad {case} {
    set r [pfdcp_band $case]
    if {![llength [lsearch -all -glob [dict get $r errors] "ERROR: band choice:*"]]} {
        error "$case: no ERROR line from the band choice"
    }
    if {[dict exists $r band_sel]} {
        error "$case: band_sel = [dict get $r band_sel] printed for an input that is not a band or a frequency"
    }
}

# The band choice (the lines between "band choice: begin" and "end"), walked over known band
# frequencies at the reset level (tests/cases/pfdcp/band_*.sp, whose README gives each answer):
# the band nearest the target, the lower code when equally near, reached one band at a time from
# the first. The target above band 0 or at or below band 7 takes the end band; bands 3 and 4 at
# 22.2 MHz above and 19.5 below take band 4, and with the distances swapped band 3 (a comparison
# turned round or a walk in the wrong direction reads the other band or more trials).
proc tests::test_pfdcp_band_above0 {} {
    pfdcp_band_good band_above0.sp 0 1
}

proc tests::test_pfdcp_band_walk_to0 {} {
    pfdcp_band_good band_walk_to0.sp 0 4
}

proc tests::test_pfdcp_band_below7 {} {
    pfdcp_band_good band_below7.sp 7 3
}

proc tests::test_pfdcp_band_walk_slower {} {
    pfdcp_band_good band_walk_slower.sp 4 5
}

proc tests::test_pfdcp_band_nearer_slow {} {
    pfdcp_band_good band_walk_faster.sp 4 5
}

proc tests::test_pfdcp_band_nearer_fast {} {
    pfdcp_band_good band_walk_faster_swapped.sp 3 5
}

proc tests::test_pfdcp_band_tie {} {
    pfdcp_band_good band_tie_from_slow.sp 3 5
    pfdcp_band_good band_tie_from_fast.sp 3 5
}

# A first band that is not one (8), and a frequency that is not one (0 MHz): each fails, no figure.
proc tests::test_pfdcp_band_bad_band {} {
    pfdcp_band_bad band_bad_band.sp
}

proc tests::test_pfdcp_band_bad_freq {} {
    pfdcp_band_bad band_bad_freq.sp
}

# The lines of ebb_pll_core's body, trimmed, without comments and blank lines, with continuation
# lines joined.
proc tests::pfdcp_lines {text} {
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $out]} {
                error "a continuation line with nothing before it"
            }
            lset out end "[lindex $out end] [string trim [string range $line 1 end]]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# The bench's pfdcp_core holds every line of the core's body as the core has it (the instances
# with their multipliers, the wire loads), the divider's output renamed FBDIV, and nothing else.
proc tests::test_pfdcp_core_lines {} {
    set f [open [file join [root] spice ebb_pll_core.spice] r]
    set core [read $f]
    close $f
    set a [string first "\n.subckt ebb_pll_core " $core]
    set z [string first "\n.ends ebb_pll_core" $core]
    if {$a < 0 || $z < $a} {
        error "spice/ebb_pll_core.spice: no subcircuit ebb_pll_core"
    }
    set want {}
    foreach line [lrange [pfdcp_lines [string range $core $a $z]] 1 end] {
        if {[string match "xdiv *" $line]} {
            if {![regexp { FB ebb_div$} $line]} {
                error "the core's divider line \"$line\" does not end in FB ebb_div"
            }
            set line [regsub { FB ebb_div$} $line { FBDIV ebb_div}]
        }
        lappend want $line
    }
    set have [pfdcp_lines [pfdcp_block "pfdcp core"]]
    if {![string match ".subckt pfdcp_core *" [lindex $have 0]] || [lindex $have end] ne ".ends pfdcp_core"} {
        error "the bench's pfdcp core block is not one subcircuit pfdcp_core"
    }
    set have [lrange $have 1 end-1]
    foreach line $want {
        if {$line ni $have} {
            error "the core's line \"$line\" is not in the bench's pfdcp_core"
        }
    }
    foreach line $have {
        if {$line ni $want} {
            error "the bench's pfdcp_core line \"$line\" is not the core's"
        }
    }
    foreach inst {xpfd xdac xcpi xcpp xlpf xvco} {
        if {![llength [lsearch -all -glob $have "$inst *"]]} {
            error "no $inst in the bench's pfdcp_core"
        }
    }
    # the sanity of the comparison: the proportional pump keeps its multiplier
    if {![llength [lsearch -all -exact $have "xcpp VDD VSS UP UPB DN DNB IREF_P VC ebb_cp m=32"]]} {
        error "the proportional pump in the bench's pfdcp_core is not m=32"
    }
}

# The pump table's words by N (rtl/ebb_pump_table.sv): {N {ICPI ICPP} ...}.
proc tests::pfdcp_table {} {
    set f [open [file join [root] rtl ebb_pump_table.sv] r]
    set sv [read $f]
    close $f
    set t {}
    foreach {-> n i p} [regexp -all -inline {4'd(\d+):\s*begin\s+icpi\s*=\s*4'd(\d+);\s*icpp\s*=\s*4'd(\d+);} $sv] {
        dict set t $n [list $i $p]
    }
    return $t
}

# The bench's lock points (the "lock points" block): N, ICPI and ICPP of each, in order.
proc tests::pfdcp_points {{text ""}} {
    if {$text eq ""} {
        set text [pfdcp_block "lock points"]
    }
    set pts {}
    foreach {-> n i p} [regexp -all -inline {let pn = (\d+)\s*\n\s*let picpi = (\d+)\s*\n\s*let picpp = (\d+)\s*\n} $text] {
        lappend pts [list $n $i $p]
    }
    return $pts
}

# The bench's lock points are N = 8 and N = 4, in that order, each with the pump table's words
# for its N; the deck's default .param line holds the first point's. The reader is checked on a
# garbled block (a point's words swapped) too.
proc tests::test_pfdcp_pump_words {} {
    set t [pfdcp_table]
    foreach n {4 8} {
        if {![dict exists $t $n]} {
            error "rtl/ebb_pump_table.sv: no row for N = $n"
        }
    }
    set pts [pfdcp_points]
    equal [llength $pts] 2 "the bench's lock points"
    equal [lindex $pts 0 0] 8 "the first lock point's N"
    equal [lindex $pts 1 0] 4 "the second lock point's N"
    foreach pt $pts {
        lassign $pt n i p
        equal [list $i $p] [dict get $t $n] "ICPI, ICPP of the lock point N = $n"
    }
    set f [open [file join [root] benches pfdcp.sp] r]
    set deck [read $f]
    close $f
    set rows [regexp -all -inline -line {^\.param nn=(\d+) icpi=(\d+) icpp=(\d+)\s*$} $deck]
    if {[llength $rows] != 4} {
        error "benches/pfdcp.sp: [expr {[llength $rows] / 4}] lines \".param nn=N icpi=N icpp=N\" (one expected)"
    }
    equal [lrange $rows 1 3] [concat 8 [dict get $t 8]] "the deck's default N and words"
    # a block with N = 4's words swapped reads as such (the comparison above would fail on it)
    set bad [string map {"let picpi = 6\n      let picpp = 8" "let picpi = 8\n      let picpp = 6"} [pfdcp_block "lock points"]]
    set swapped [pfdcp_points $bad]
    if {[lrange [lindex $swapped 1] 1 2] eq [dict get $t 4]} {
        error "the lock points' reader does not see N = 4's words swapped"
    }
}

# The data pins that N and the words set: the bench's own source lines for N3..N0, ICPI3..0 and
# ICPP3..0 and the band, run by ngspice at each lock point's values (and band 5), read at their
# pins' sources: N = 8 is 1000, N = 4 is 0100, 9 is 1001, 8 is 1000, 7 is 0111, band 5 is 101.
proc tests::test_pfdcp_word_pins {} {
    set f [open [file join [root] benches pfdcp.sp] r]
    set deck [read $f]
    close $f
    set src {}
    foreach pre {Vn Vi Vp Vb} {
        set found [regexp -all -inline -line "^${pre}\\d \\S+s 0 .*\$" $deck]
        if {[llength $found] != ($pre eq "Vb" ? 3 : 4)} {
            error "benches/pfdcp.sp: [llength $found] source lines $pre*"
        }
        lappend src {*}$found
    }
    foreach {nn icpi icpp bnd want} {
        8 7 9 5 {n 1000 i 0111 p 1001 b 101}
        4 9 8 3 {n 0100 i 1001 p 1000 b 011}
    } {
        set text "* pfdcp word pins\n.param vdd=1.8 nn=$nn icpi=$icpi icpp=$icpp bnd=$bnd\n"
        foreach line $src {
            set node [lindex $line 1]
            append text "$line\nR$node $node 0 1k\n"
        }
        append text ".control\nset num_threads=1\nop\n"
        foreach k {n i p} { foreach b {3 2 1 0} { append text "print v(${k}${b}s)\n" } }
        foreach b {2 1 0} { append text "print v(b${b}s)\n" }
        append text ".endc\n.end\n"
        set out [ngspice_deck words_$nn.sp $text]
        dict for {k bits} $want {
            set top [expr {$k eq "b" ? 2 : 3}]
            set got ""
            for {set b $top} {$b >= 0} {incr b -1} {
                if {![regexp "v\\(${k}${b}s\\) = (\\S+)" $out -> v]} {
                    error "N = $nn: v(${k}${b}s) not printed"
                }
                append got [expr {$v > 0.9 ? 1 : 0}]
            }
            equal $got $bits "N = $nn: the pins ${k}[expr {$top}]..${k}0"
        }
    }
}

# The deck's text: the bench's charge measure's own zero printed as offset_ps (its magnitude) by
# one print line, run once for each lock point, and each lock point's figures under names that
# say its N, each printed once; a deck without an end marker fails.
proc tests::test_pfdcp_prints {} {
    set f [open [file join [root] benches pfdcp.sp] r]
    set text [read $f]
    close $f
    if {![regexp {\n\s*let offset_ps = abs\(pq_zero\)\*1e12\s*\n} $text]} {
        error "benches/pfdcp.sp does not print the measurement's pq_zero as offset_ps"
    }
    equal [regexp -all "\n\\s*print offset_ps\\s*\n" $text] 1 "print offset_ps lines in the bench"
    set fig [pfdcp_block "figures"]
    foreach n {8 4} {
        foreach {name expr} [list offset_n${n}_ps {abs(pq_zero)*1e12} skew_zero_n${n}_ps {pq_zero*1e12} \
                                 q0_n${n}_fc {pq_q0*1e15} slope_n${n}_ua {pq_slope*1e6} \
                                 q_spread_n${n}_fc {pq_spread*1e15} f_n${n}_mhz fm_f band_n${n} b \
                                 vint_n${n}_v vt vc_n${n}_v vcm trials_n${n} nheld runs_n${n} pq_runs] {
            equal [regexp -all "\n\\s*let $name = [string map {( \\( ) \\) * \\*} $expr]\\s*\n" $fig] 1 "let $name in the figures block"
            equal [regexp -all "\n\\s*print $name\\s*\n" $fig] 1 "print $name in the figures block"
        }
        # the names of N are printed under the test of that N
        set at [string first "if pn = $n\n" $fig]
        set first [string first "print offset_n${n}_ps" $fig]
        if {$at < 0 || $first < $at} {
            error "the figures of N = $n are not under \"if pn = $n\""
        }
    }
    set dir [tmpdir]
    set p [file join $dir nomark.sp]
    set f [open $p w]
    puts $f [string map {"charge measure: end" "charge measure end"} $text]
    close $f
    fails "*charge measure markers are found 1 and 0 times*" { pfdcp_block "charge measure" $p } "a deck without its end marker"
}

# benches/pfdcp_step.va compiled by openvaf (as the bench compiles it), with the bench's own
# .param lines, step-bound instance and .model line, on a resistor driven by a sine (no step
# limit of its own), run to 40 ns at skew SKEW; the accepted time points.
proc tests::pfdcp_step_times {skew} {
    if {[auto_execok openvaf] eq ""} {
        error "openvaf is not on PATH"
    }
    set dir [tmpdir]
    set osdi [file join $dir pfdcp_step.osdi]
    if {[catch {exec openvaf --target_cpu generic [file join [root] benches pfdcp_step.va] -o $osdi 2>@1} msg] || ![file exists $osdi]} {
        error "openvaf failed on benches/pfdcp_step.va: $msg"
    }
    set f [open [file join [root] benches pfdcp.sp] r]
    set deck [read $f]
    close $f
    set text [string map {"\n+" " "} $deck]
    set keep {}
    foreach pat {{^\.param fref=.*$} {^\.param gov_t0=.*$} {^Nstep .*$} {^\.model pfdcp_stepm .*$}} {
        set found [regexp -all -inline -line $pat $text]
        if {[llength $found] != 1} {
            error "benches/pfdcp.sp: [llength $found] lines matching $pat (one expected)"
        }
        lappend keep [lindex $found 0]
    }
    set out [ngspice_deck step.sp "* pfdcp step bound\n.param skew=$skew\n[join $keep \n]\nV1 a 0 sin(0 1 300meg)\nR1 a 0 1k\n.control\npre_osdi $osdi\nset num_threads=1\ntran 5p 40n 0 25p\nwrdata [file join $dir step.txt] v(a)\n.endc\n.end\n"]
    set f [open [file join $dir step.txt] r]
    set times {}
    foreach line [split [read $f] \n] {
        if {[llength $line] >= 2 && [string is double -strict [lindex $line 0]]} {
            lappend times [lindex $line 0]
        }
    }
    close $f
    if {[llength $times] < 100} {
        error "the step bound's run wrote [llength $times] time points: [string range $out end-300 end]"
    }
    return $times
}

# The bench's bound on known windows: REF's edges at 15 and 25 ns (the measured ones, gov_t0 and
# gov_nw), each window from 0.1 ns before the edge to 1.5 ns after, widened by the skew. Every
# step that overlaps a window is at most 5 ps; outside, the steps reach 25 ps and none exceeds
# it, also at 5 and 35 ns (the edges before and after the measured ones, coarse); a window with
# its skew's side left out would show steps of 25 ps there.
proc tests::pfdcp_step_check {skew} {
    set times [pfdcp_step_times ${skew}e-12]
    set s [expr {$skew * 1e-12}]
    set wins {}
    foreach t0 {15e-9 25e-9} {
        lappend wins [list [expr {$t0 - 0.1e-9 + min(0.0, $s)}] [expr {$t0 + 1.5e-9 + max(0.0, $s)}]]
    }
    set maxin 0
    set maxout 0
    set coarse_seen {}
    set prev [lindex $times 0]
    foreach t [lrange $times 1 end] {
        set h [expr {$t - $prev}]
        set inside 0
        foreach w $wins {
            lassign $w a z
            if {$t > $a && $prev < $z} {
                set inside 1
            }
        }
        if {$inside} {
            set maxin [expr {max($maxin, $h)}]
        } else {
            set maxout [expr {max($maxout, $h)}]
            foreach {lo hi} {4.5e-9 7e-9 13e-9 14.5e-9 34.5e-9 37e-9} {
                if {$prev >= $lo && $t <= $hi && $h > 24e-12} {
                    dict set coarse_seen $lo 1
                }
            }
        }
        set prev $t
    }
    if {$maxin > 5.0001e-12} {
        error "skew $skew ps: a step of [expr {$maxin * 1e12}] ps overlaps a window (at most 5 ps)"
    }
    if {$maxout > 25.0001e-12} {
        error "skew $skew ps: a step of [expr {$maxout * 1e12}] ps outside the windows (at most 25 ps)"
    }
    foreach lo {4.5e-9 13e-9 34.5e-9} {
        if {![dict exists $coarse_seen $lo]} {
            error "skew $skew ps: no 25 ps step near [expr {$lo * 1e9}] ns (the bound is fine outside its windows)"
        }
    }
    # the windows' own edges are fine: a step in the first and last 50 ps of each
    foreach w $wins {
        lassign $w a z
        foreach {lo hi} [list $a [expr {$a + 50e-12}] [expr {$z - 50e-12}] $z] {
            set n 0
            foreach t $times {
                if {$t > $lo && $t <= $hi} {
                    incr n
                }
            }
            if {$n < 9} {
                error "skew $skew ps: $n time points in [expr {$lo * 1e9}] .. [expr {$hi * 1e9}] ns (a 5 ps step gives 10)"
            }
        }
    }
}

proc tests::test_pfdcp_step_zero_skew {} {
    pfdcp_step_check 0
}

proc tests::test_pfdcp_step_fb_lags {} {
    pfdcp_step_check 300
}

proc tests::test_pfdcp_step_fb_leads {} {
    pfdcp_step_check -300
}

# The relative end of the search (pq_rel = 0.1, as the bench has it): bent.sp's charge ends after
# three runs (0, 50 and 33.33 ps), its zero 36.36 ps from the last secant (a step of 3.0 ps, under
# 10 % of the zero); the search that ends only under 0.5 ps reads 36.603 (bent.sp) in more runs,
# and so does a rule left out; a step compared with 1 % of the zero takes one run more.
proc tests::test_pfdcp_charge_relative_end {} {
    set r [pfdcp_charge bent_rel.sp]
    equal [dict get $r errors] {} "bent_rel.sp: ERROR lines"
    near [dict get $r skew_zero_ps] 36.36 0.05 "bent_rel.sp: skew_zero_ps"
    near [dict get $r q0_fc] -1.0 0.005 "bent_rel.sp: q0_fc"
    equal [expr {int([dict get $r runs])}] 3 "bent_rel.sp: runs"
}
