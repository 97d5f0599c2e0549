# Tests of the PFD and pump offset bench (benches/pfdcp.sp): its two measurements, the lines
# from "charge measure: begin" to "charge measure: end" and from "frequency measure: begin" to
# "frequency measure: end", run by ngspice on known signals (tests/cases/pfdcp/, whose README
# gives each answer), with cases that must fail with an ERROR line and no figure; and the bench's
# circuit against the core's lines and the pump table's words of N = 8.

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

# The bench's pump words are the pump table's row for N = 8.
proc tests::test_pfdcp_pump_words {} {
    set f [open [file join [root] rtl ebb_pump_table.sv] r]
    set sv [read $f]
    close $f
    if {![regexp {4'd8:\s*begin\s+icpi\s*=\s*4'd(\d+);\s*icpp\s*=\s*4'd(\d+);} $sv -> ti tp]} {
        error "rtl/ebb_pump_table.sv: no row for N = 8"
    }
    set f [open [file join [root] benches pfdcp.sp] r]
    set deck [read $f]
    close $f
    set rows [regexp -all -inline -line {^\.param icpi=(\d+) icpp=(\d+)\s*$} $deck]
    if {[llength $rows] != 3} {
        error "benches/pfdcp.sp: [expr {[llength $rows] / 3}] lines \".param icpi=N icpp=N\" (one expected)"
    }
    equal [lindex $rows 1] $ti "ICPI of N = 8"
    equal [lindex $rows 2] $tp "ICPP of N = 8"
}

# The bench prints the measurement's own zero as offset_ps (its magnitude) and skew_zero_ps, once
# each, and a deck without an end marker fails.
proc tests::test_pfdcp_prints {} {
    set f [open [file join [root] benches pfdcp.sp] r]
    set text [read $f]
    close $f
    if {![regexp {\n\s*let offset_ps = abs\(pq_zero\)\*1e12\s*\n} $text]
        || ![regexp {\n\s*let skew_zero_ps = pq_zero\*1e12\s*\n} $text]
        || ![regexp {\n\s*let q0_fc = pq_q0\*1e15\s*\n} $text]} {
        error "benches/pfdcp.sp does not print the measurement's pq_zero and pq_q0 as offset_ps, skew_zero_ps and q0_fc"
    }
    foreach name {offset_ps skew_zero_ps q0_fc} {
        equal [regexp -all "\n\\s*print $name\\s*\n" $text] 1 "$name printed once in the bench"
    }
    set dir [tmpdir]
    set p [file join $dir nomark.sp]
    set f [open $p w]
    puts $f [string map {"charge measure: end" "charge measure end"} $text]
    close $f
    fails "*charge measure markers are found 1 and 0 times*" { pfdcp_block "charge measure" $p } "a deck without its end marker"
}
