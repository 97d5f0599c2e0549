# Tests of the logic bench's measurements and parsers (benches/logic/lib.tcl) and of the synthesis
# check's judge (scripts/synth_check.tcl), each against a known answer. Waveforms are generated
# here in the format of ngspice's wrdata; the hand-typed inputs are in tests/cases/logic/ (its
# README gives their answers).

source [file join [tests::root] scripts edges.tcl]
source [file join [tests::root] model model.tcl]
source [file join [tests::root] benches logic lib.tcl]
source [file join [tests::root] scripts synth_check.tcl]

namespace eval tests {}

proc tests::logic_case {name} {
    return [file join [root] tests cases logic $name]
}


# ---- the controller's lines

proc tests::test_logic_cosim_parse {} {
    set l [logicb::cosim_parse [logic_case cosim_ok.log]]
    equal [llength $l] 10 "controller lines"
    equal [lmap d $l {dict get $d kind}] {start state write read search state read timeout timeout done} "kinds in order"
    set d [lindex $l 0]
    equal [dict get $d case] 3 "start: case"
    set d [lindex [logicb::pick $l read addr 6] 0]
    equal [dict get $d data] 201 "read 0x6 = 0xc9"
    equal [dict get $d cycle] 10 "read 0x6: cycle"
    equal [dict get [lindex [logicb::pick $l read addr 7] 0] data] 1 "read 0x7 = 0x01"
    set s [lindex [logicb::pick $l search] 0]
    equal [list [dict get $s cycle] [dict get $s band] [dict get $s count]] {211 4 24} \
        "search line after ngspice's progress text"
    set t [logicb::pick $l timeout]
    equal [lmap d $t {list [dict get $d cycle] [dict get $d band] [dict get $d slow]}] {{969 0 1} {1611 6 0}} \
        "timeout lines: cycle, band, side (the first after ngspice's progress text)"
    equal [llength [logicb::pick $l timeout slow 0]] 1 "pick a timeout by its side"
    set st [lindex [logicb::pick $l state] 1]
    foreach k {vint_rst pfd_en locked lol cal_fail band n icpi icpp} want {1 0 0 1 0 2 5 12 10} {
        equal [dict get $st $k] $want "second state line: $k"
    }
    equal [llength [logicb::pick $l state lol 1]] 1 "pick by value"
    equal [dict get [lindex [logicb::pick $l write] 0] data] 4 "write 0x0 = 0x04"
}

proc tests::test_logic_cosim_faults {} {
    fails "*does not parse*" {logicb::cosim_parse [logic_case cosim_garbled.log]} "a garbled read line"
    fails "*no line of the controller*" {logicb::cosim_parse [logic_case cosim_none.log]} "no controller line"
    fails "*cannot read*" {logicb::cosim_parse [logic_case no_such.log]} "a missing file"
    set d [tmpdir]
    set f [open [file join $d short.log] w]
    puts $f "ebb_ctrl_cosim: case 3 start"
    close $f
    fails "*without its cycle*" {logicb::cosim_parse [file join $d short.log]} "a line without a cycle"
    # garbled timeout lines: a band out of 0..7, a side that is not 0 or 1, a missing side, text
    # after the side, a missing band
    foreach body {"timeout band 8 slow 1" "timeout band 3 slow 2" "timeout band 3" \
                  "timeout band 3 slow 1 x" "timeout slow 1" "timeout band x slow 0"} {
        set f [open [file join $d to.log] w]
        puts $f "ebb_ctrl_cosim: cycle 0 case 0 start\nebb_ctrl_cosim: cycle 969 $body"
        close $f
        fails "*:2: a controller line that does not parse*" {logicb::cosim_parse [file join $d to.log]} "\"$body\""
    }
}

# ---- waveform columns

# Columns: n3 n2 n1 n0 hold 8 (1000) until 2 ns, then 1 (0001), with imperfect levels;
# lol rises between 1 and 2 ns (0 -> 1: crosses 0.5 at 1.5 ns) and falls between 4 and 5 ns
# (1 -> 0.2: crosses 0.5 at 4.625 ns); ramp = t in ns (for interpolation).
proc tests::logic_wave {} {
    set path [file join [tmpdir] w.txt]
    set rows {}
    foreach t {0 1 2 3 4 5 6} {
        if {$t < 2} {
            set n {0.97 0.02 0.0 0.03}
        } else {
            set n {0.01 0.0 0.04 0.99}
        }
        set lol [expr {$t < 2 ? 0.0 : ($t < 5 ? 1.0 : 0.2)}]
        if {$t == 1} { set lol 0.0 }
        lappend rows [concat [expr {$t * 1e-9}] $n $lol [expr {double($t)}]]
    }
    write_wrdata $path {time v(n3) v(n2) v(n1) v(n0) v(lol) v(ramp)} $rows
    return [edges::read_wrdata $path]
}

proc tests::test_logic_words {} {
    set d [logic_wave]
    set cols {v(n3) v(n2) v(n1) v(n0)}
    equal [logicb::word $d $cols 0.5e-9] 8 "word, MSB first, before 2 ns"
    equal [logicb::word $d $cols 3e-9] 1 "word after 2 ns (a swapped order would read 8)"
    equal [logicb::word $d [lreverse $cols] 0.5e-9] 1 "the reversed columns read 1"
    set wc [logicb::word_changes $d $cols]
    equal [llength $wc] 2 "word changes: the first row and one change"
    equal [lmap c $wc {lindex $c 1}] {8 1} "word changes: the words"
    near [lindex $wc 1 0] 2e-9 1e-15 "word changes: the row of the change"
    near [logicb::value_at $d v(ramp) 2.5e-9] 2.5 1e-9 "linear interpolation"
    equal [logicb::row_at $d 2.5e-9] 3 "row at 2.5 ns"
    equal [logicb::row_at $d 2e-9] 2 "row at exactly 2 ns"
    fails "*outside the run*" {logicb::value_at $d v(ramp) 7e-9} "a time after the run"
    fails "*outside the run*" {logicb::value_at $d v(ramp) -1e-9} "a time before the run"
    fails "*" {logicb::level $d v(nothing) 1e-9} "a missing column"
}

proc tests::test_logic_changes {} {
    set d [logic_wave]
    set ch [logicb::changes $d v(lol)]
    equal [llength $ch] 3 "initial level and two changes"
    near [lindex $ch 0 0] 0.0 1e-15 "initial level: time"
    equal [lindex $ch 0 1] 0 "initial level"
    near [lindex $ch 1 0] 1.5e-9 1e-15 "rise crossing time"
    equal [lindex $ch 1 1] 1 "rise to 1"
    near [lindex $ch 2 0] 4.625e-9 1e-15 "fall crossing time"
    equal [lindex $ch 2 1] 0 "fall to 0"
    equal [logicb::level $d v(lol) 3e-9] 1 "level between the changes"
    equal [logicb::level $d v(lol) 5.5e-9] 0 "level 0.2 reads 0"
}

proc tests::test_logic_unclean {} {
    set d [logic_wave]
    equal [logicb::unclean $d {v(n3) v(n2) v(n1) v(n0)} {0.5e-9 3e-9}] 0 "levels within 0.05 V"
    # v(lol) at 4.5 ns is 0.6 (between 1 and 0.2): unclean; at 3 ns 1: clean
    equal [logicb::unclean $d {v(lol)} {3e-9 4.5e-9}] 1 "one level between 0 and 1"
    equal [logicb::unclean $d {v(lol) v(n0)} {1.5e-9}] 2 "two columns mid-transition"
}

proc tests::test_logic_offsets {} {
    set off [logicb::offsets {10 20 30} {9.9 20.3 31}]
    foreach o $off want {-0.1 0.3 1.0} {
        near $o $want 1e-12 "offset"
    }
    # the nearest side in both orders
    near [lindex [logicb::offsets {10} {9 10.2}] 0] 0.2 1e-12 "later FB nearer"
    near [lindex [logicb::offsets {10} {9.8 11}] 0] -0.2 1e-12 "earlier FB nearer"
    near [lindex [logicb::offsets {5} {9.8 11}] 0] 4.8 1e-12 "before every FB"
    near [lindex [logicb::offsets {20} {9.8 11}] 0] -9.0 1e-12 "after every FB"
    fails "*no FB edge*" {logicb::offsets {1 2} {}} "no FB edge"
}

proc tests::test_logic_edges_after {} {
    # a 0..1.8 V square: rising ramps (100 ps) start at 5, 15, 25, 35 ns
    set rows {}
    for {set k 0} {$k < 4} {incr k} {
        set t0 [expr {(5 + 10 * $k) * 1e-9}]
        lappend rows [list [expr {$t0 - 1e-9}] 0.0] [list $t0 0.0] [list [expr {$t0 + 100e-12}] 1.8] \
            [list [expr {$t0 + 5e-9}] 1.8] [list [expr {$t0 + 5.1e-9}] 0.0]
    }
    set path [file join [tmpdir] sq.txt]
    write_wrdata $path {time v(ref)} $rows
    set d [edges::read_wrdata $path]
    set e [logicb::edges_after $d v(ref) 0.9 20e-9]
    equal [llength $e] 2 "edges after 20 ns"
    near [lindex $e 0] 25.05e-9 1e-15 "first edge after 20 ns (cycle 0)"
    near [lindex $e 1] 35.05e-9 1e-15 "second edge"
    equal [llength [logicb::edges_after $d v(ref) 0.9 0]] 4 "every edge"
}

# ---- expectations from the parameters

# A parameter dict with straight tuning curves: VC = VINT - 0.05 V and band b's frequency
# 400 (1 + 0.15 (7 - b)) MHz x (VINT - 0.6 V) / 0.4 V, so at VINT = 1.0 V band 7 is 400 MHz,
# band 4 580, band 3 640, band 0 820; pump currents (unused here) of w uA per word.
proc tests::logic_line_params {} {
    set p [dict create vdd 1.8 dac_vint {0.5 1.0 1.5}]
    for {set b 0} {$b < 8} {incr b} {
        set vi {0.9 1.0 1.1 1.2 1.3}
        set vc {}
        set f {}
        foreach v $vi {
            lappend vc [expr {$v - 0.05}]
            lappend f [expr {400e6 * (1 + 0.15 * (7 - $b)) * ($v - 0.6) / 0.4}]
        }
        dict set p osc_b${b}_vint $vi
        dict set p osc_b${b}_vc $vc
        dict set p osc_b${b}_f $f
    }
    for {set w 1} {$w <= 15} {incr w} {
        foreach k {i_up i_dn p_up p_dn} {
            dict set p pump_${k}_w$w [list [expr {$w * 1e-6}] [expr {$w * 2e-6}] [expr {$w * 3e-6}]]
        }
    }
    return $p
}

proc tests::test_logic_nearest_band {} {
    set p [logic_line_params]
    lassign [logicb::nearest_band $p 400e6 1.0] b d
    equal $b 7 "400 MHz at 1.0 V"
    near $d 0.0 1e3 "400 MHz: band 7 exactly"
    lassign [logicb::nearest_band $p 800e6 1.0] b d b2 d2
    equal [list $b $b2] {0 1} "800 MHz: band 0 (820), then 1 (760)"
    near $d 20e6 1e3 "800 MHz: distance to band 0"
    near $d2 40e6 1e3 "800 MHz: distance to band 1"
    # bands 4 (580 MHz) and 3 (640 MHz): each side of their midpoint
    lassign [logicb::nearest_band $p 600e6 1.0] b d b2
    equal [list $b $b2] {4 3} "600 MHz: band 4, then 3"
    lassign [logicb::nearest_band $p 620e6 1.0] b d b2
    equal [list $b $b2] {3 4} "620 MHz: band 3, then 4"
    # the frequency follows VINT: at 1.2 V band 7 is 600 MHz
    lassign [logicb::nearest_band $p 600e6 1.2] b
    equal $b 7 "600 MHz at 1.2 V"
    # the committed parameters read, and give a band
    set pc [model::load_params [file join [root] tests cases char params_tt.tcl]]
    lassign [logicb::nearest_band $pc 800e6 [dict get $pc vint_rst]] b
    if {!($b >= 0 && $b <= 7)} {
        error "the committed parameters give no band"
    }
}

# The band search's rule: nearest at the reset VINT, or the next nearest within two counts (a
# count of fb/2 edges over W REF cycles is 2 F / W in frequency). At 1.0 V the straight-line
# parameters give band 0 820, band 1 760, band 4 580, band 3 640 MHz.
proc tests::test_logic_band_rule {} {
    set p [logic_line_params]
    equal [logicb::band_rule $p 0 810e6 1.0 64] {} "810 MHz: band 0, nearest"
    # band 1 is 40 MHz further than band 0: two counts at W = 64 are 50.6 MHz (taken), at W = 128
    # 25.3 MHz (refused); one count at W = 64 (25.3 MHz) would refuse it, four at W = 128 take it
    equal [logicb::band_rule $p 1 810e6 1.0 64] {} "810 MHz: band 1 within two counts at W = 64"
    if {[logicb::band_rule $p 1 810e6 1.0 128] eq ""} {
        error "810 MHz: band 1 taken at W = 128 (40 MHz further, two counts 25.3 MHz)"
    }
    if {![string match "band 2, but band 0 is nearest*" [logicb::band_rule $p 2 810e6 1.0 64]]} {
        error "810 MHz: band 2 (third nearest) not refused with its reason"
    }
    # both orders: 600 MHz nearest band 4 (20 MHz off), 620 MHz nearest band 3 (20 MHz off)
    equal [logicb::band_rule $p 4 600e6 1.0 256] {} "600 MHz: band 4"
    if {[logicb::band_rule $p 3 600e6 1.0 256] eq ""} {
        error "600 MHz: band 3 taken at W = 256 (20 MHz further, two counts 9.4 MHz)"
    }
    equal [logicb::band_rule $p 3 620e6 1.0 256] {} "620 MHz: band 3"
    if {[logicb::band_rule $p 4 620e6 1.0 256] eq ""} {
        error "620 MHz: band 4 taken at W = 256"
    }
}

# ---- the reset test's output

proc tests::test_logic_reset_count {} {
    equal [logicb::reset_count "reset_tb: locked 1\nreset_unknown_outputs = 0\n"] 0 "zero"
    equal [logicb::reset_count "reset_tb: unknown output bit band\[0\]\nreset_unknown_outputs = 3"] 3 "three"
    fails "*0 lines*" {logicb::reset_count "reset_tb: locked 1\n"} "no count"
    fails "*2 lines*" {logicb::reset_count "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n"} "two counts"
    fails "*not a count*" {logicb::reset_count "reset_unknown_outputs = x\n"} "a garbled count"
    fails "*not a count*" {logicb::reset_count "reset_unknown_outputs = -1\n"} "a negative count"
}

proc tests::test_logic_reset_stopped_count {} {
    set f [open [logic_case reset_stopped.log]]; set t [read $f]; close $f
    equal [logicb::reset_stopped_count $t] 2 "the case file: two bits wrong"
    equal [logicb::reset_count $t] 0 "the case file: no unknown bit"
    equal [logicb::reset_stopped_count "reset_clocks_stopped_wrong = 0\n"] 0 "zero"
    fails "*0 lines*" {logicb::reset_stopped_count "reset_unknown_outputs = 0\n"} "no line (the test before the stopped clocks)"
    fails "*2 lines*" {logicb::reset_stopped_count "reset_clocks_stopped_wrong = 0\nreset_clocks_stopped_wrong = 0\n"} "two lines"
    fails "*not a count*" {logicb::reset_stopped_count "reset_clocks_stopped_wrong = 1.5\n"} "a garbled count"
    fails "*not a count*" {logicb::reset_stopped_count "reset_clocks_stopped_wrong = -1\n"} "a negative count"
}

# ---- the directed test's output

proc tests::logic_text {name} {
    set f [open [logic_case $name]]; set t [read $f]; close $f
    return $t
}

proc tests::test_logic_directed_parse {} {
    set l [logicb::directed_parse [logic_text directed_ok.log]]
    equal [lmap d $l {dict get $d name}] {retry_faster fail_high fastest_fb} "case names in order"
    equal [lmap d $l {dict get $d pass}] {1 0 1} "verdicts"
    equal [dict get [lindex $l 1] why] "cal_fail not set; STATUS 0x80;" "the failure's reason"
    fails "*directed_cases = 4 but 3 case lines*" {logicb::directed_parse [logic_text directed_count.log]} "a case count that does not match"
    fails "*directed_failures = 0 but 1 FAIL lines*" {logicb::directed_parse [logic_text directed_failcount.log]} "a failure count that does not match"
    fails "*no line directed_cases*" {logicb::directed_parse [logic_text directed_nosum.log]} "no summary"
    fails "*does not parse*" {logicb::directed_parse [logic_text directed_garbled.log]} "a garbled case line"
    fails "*retry_faster twice*" {logicb::directed_parse [logic_text directed_twice.log]} "a case twice"
    fails "*no case line*" {logicb::directed_parse "directed_cases = 0\ndirected_failures = 0\n"} "no case at all"
    fails "*directed_cases twice*" {logicb::directed_parse "[logic_text directed_ok.log]directed_cases = 3\n"} "a summary twice"
    fails "*line 1 does not parse*" {logicb::directed_parse "directed: case x FAIL:\ndirected_cases = 1\ndirected_failures = 1\n"} "a failure without its reason"
}

# ---- the list of known misses

proc tests::test_logic_known_misses {} {
    set d [tmpdir]
    set p [file join $d km.txt]
    set f [open $p w]
    puts $f "# comment\n\nabove   the model's VINT runs past the control range\n  below@ss  the same  \n"
    close $f
    set m [logicb::known_misses $p]
    equal [dict keys $m] {above below@ss} "names in order, comments and blank lines skipped"
    equal [dict get $m below@ss] "the same" "a reason, trimmed"
    set f [open $p w]; puts $f "above"; close $f
    fails "*not a case name and a reason*" {logicb::known_misses $p} "a name without a reason"
    set f [open $p w]; puts $f "above x\nabove y"; close $f
    fails "*above is listed twice*" {logicb::known_misses $p} "a name twice"
    fails "*cannot read*" {logicb::known_misses [file join $d none.txt]} "a missing list"
    # the committed list reads
    logicb::known_misses [file join [root] benches logic known_misses.txt]
}

# ---- the synthesis check's judge

proc tests::synth_log {cells {extra {}}} {
    set t "1. Executing Slang frontend.\nBuild succeeded: 0 errors, 0 warnings\n"
    append t "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n"
    append t $extra
    append t "2.25. Printing statistics.\n\n=== ebb_ctrl ===\n     1 cells\n     1   \$_AND_\n\n"
    append t "4. Printing statistics.\n\n=== ebb_ctrl ===\n\n      967 cells\n"
    foreach {c ty} $cells {
        append t [format "%9d   %s\n" $c $ty]
    }
    append t "\nEnd of script.\n"
    return $t
}

proc tests::test_logic_synth_judge {} {
    set clean {57 $_ANDNOT_ 71 $_DFFE_PN0P_ 15 $_DFFE_PN1P_ 86 $_DFF_PN0_ 7 $_DFF_PN1_}
    set j [synth::judge [synth_log $clean]]
    equal [dict get $j bad] {} "clean: nothing bad"
    equal [dict get $j flops] 179 "clean: flops of the last statistics"
    equal [dict get $j cells] 967 "clean: cells of the last statistics"
    equal [dict get $j harmless] 1 "clean: the ABC remark is harmless"
    set j [synth::judge [synth_log [concat $clean {2 $_DLATCH_P_}]]]
    equal [dict get $j latches] 2 "a latch cell"
    equal [llength [dict get $j bad]] 1 "a latch cell is bad"
    set j [synth::judge [synth_log [concat $clean {3 $_DFF_P_ 1 $_DFFE_PP_}]]]
    equal [dict get $j unreset] 4 "flops without reset"
    equal [llength [dict get $j bad]] 2 "flops without reset are bad"
    set j [synth::judge [synth_log $clean "Warning: Replacing memory \\mem with list of registers.\n"]]
    equal [llength [dict get $j bad]] 1 "an unlisted warning"
    set j [synth::judge [synth_log $clean "Latch inferred for signal `\\x' from process.\n"]]
    equal [llength [dict get $j bad]] 1 "a latch line"
    set t [string map {"0 errors, 0 warnings" "0 errors, 2 warnings"} [synth_log $clean]]
    equal [llength [dict get [synth::judge $t] bad]] 1 "slang warnings"
    fails "*no statistics*" {synth::judge "Build succeeded: 0 errors, 0 warnings\n"} "no statistics"
    fails "*no cell*" {synth::judge "4. Printing statistics.\n\nEnd of script.\n"} "empty statistics"
}

proc tests::test_logic_lint_problems {} {
    set t "%Warning-UNUSEDSIGNAL: rtl/x.sv:3:5: Signal is not used: 'a'\n   3 |  logic a;\n%Error: Exiting due to 1 warning(s)\n"
    equal [llength [synth::lint_problems $t]] 2 "a warning and the exit"
    equal [synth::lint_problems "- V e r i l a t i o n   R e p o r t: Verilator 5.046\n"] {} "a clean report"
}

# ---- a parameter's default in the RTL

proc tests::test_logic_rtl_param {} {
    set t "module m #(\n    parameter int W      = 64,\n    parameter int MARGIN_HI = 24,\n    parameter int MARGIN_LO = 12  // below band 7\n) ();\n"
    equal [logicb::rtl_param $t W] 64 "W"
    equal [logicb::rtl_param $t MARGIN_HI] 24 "MARGIN_HI (not MARGIN_LO)"
    equal [logicb::rtl_param $t MARGIN_LO] 12 "MARGIN_LO, last, with a comment"
    fails "*0 lines*" {logicb::rtl_param $t K} "a missing parameter"
    fails "*2 lines*" {logicb::rtl_param "$t    parameter int W = 32,\n" W} "a parameter twice"
    fails "*not a decimal integer*" {logicb::rtl_param "    parameter int W = 8'd64,\n" W} "a sized literal"
    set f [open [file join [root] rtl ebb_ctrl.sv]]
    set text [read $f]
    close $f
    # the defaults that the bench reads
    foreach name {W T_SET WL K TOL TLOCK_W T_RST} {
        if {![string is integer -strict [logicb::rtl_param $text $name]]} {
            error "rtl/ebb_ctrl.sv: $name does not read"
        }
    }
}
