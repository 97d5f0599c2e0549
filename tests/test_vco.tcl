# Tests of the oscillator bench's measurement (benches/vco.sp): its .control block, run by ngspice
# on a behavioural oscillator of known frequency, VC and current (tests/cases/vco/circuit_*.sp, in
# place of the regulated ring, its buffer and its loads; README-style answers in each file's
# header): the sweep's table, every figure, the operating-point run, the table-alone mode that the
# characterisation uses, and a band that stops and a corner where no band reaches 800 MHz, which
# must fail.

# The deck: the circuit text of CASE, then benches/vco.sp's .control ... .endc block as written
# (with MAP applied to it); run by ngspice in a fresh folder. Returns {output folder}.
proc tests::vco_run {case {map {}}} {
    set f [open [file join [root] benches vco.sp]]; set text [read $f]; close $f
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text -> control]} {
        error "benches/vco.sp has no .control block"
    }
    set f [open [file join [root] tests cases vco $case]]; set circuit [read $f]; close $f
    set d [tmpdir]
    set f [open [file join $d $case] w]
    puts -nonewline $f "$circuit\n[string map $map $control]\n.end\n"
    close $f
    set old [pwd]
    cd $d
    set code [catch {exec ngspice -b $case 2>@1} out]
    cd $old
    if {$code && ![string match "*Simulation executed from .control section*" $out]} {
        error "ngspice did not run $case: [string range $out end-300 end]"
    }
    return [list $out $d]
}

proc tests::vco_figure_names {} {
    set names {fmin_mhz fmax_mhz overlap_min_pct band_800 vint_800 f_op_mhz rop_ohm vc_op i_vco_ma p_vco_mw}
    for {set b 0} {$b < 8} {incr b} { lappend names kv_b${b}_mhz_v }
    return $names
}

# The behavioural oscillator's answers: VINT of point k, VC there, f of band b there (MHz).
proc tests::vco_vint {k} { return [expr {0.9 + 0.09 * $k}] }
proc tests::vco_vc {v} { return [expr {$v - 0.04 - 0.02 * ($v - 0.9)}] }
proc tests::vco_f {b v {scale 1.0}} { return [expr {$scale * 1000.0 * (1 + 0.15 * (7 - $b)) * ([vco_vc $v] - 0.5)}] }

proc tests::test_vco_known_oscillator {} {
    lassign [vco_run circuit_linear.sp] out d
    set r [printed_figures $out [vco_figure_names]]
    equal [dict get $r errors] {} "no ERROR line"
    # the table: 48 rows, band by band in rising VINT, each point within 0.05 % and 0.1 mV
    set osc [char::read_table [file join $d vco_table.txt]]
    for {set b 0} {$b < 8} {incr b} {
        for {set k 0} {$k < 6} {incr k} {
            set v [vco_vint $k]
            near [lindex [dict get $osc $b vint] $k] $v 1e-5 "VINT of band $b, point $k"
            near [lindex [dict get $osc $b vc] $k] [vco_vc $v] 1e-4 "VC of band $b, point $k"
            set f [vco_f $b $v]
            near [expr {[lindex [dict get $osc $b f] $k] / 1e6}] $f [expr {5e-4 * $f}] "f of band $b, point $k"
        }
    }
    near [dict get $r fmin_mhz] [vco_f 7 0.9] 0.2 "fmin: band 7 at 0.9 V (360 MHz)"
    near [dict get $r fmax_mhz] [vco_f 0 1.35] 0.8 "fmax: band 0 at 1.35 V (1642 MHz)"
    # the least overlap: bands 6 and 7 (the narrower span is the slower band's)
    set ov 1e9
    for {set b 0} {$b < 7} {incr b} {
        set o [expr {100.0 * ([vco_f [expr {$b + 1}] 1.35] - [vco_f $b 0.9]) / ([vco_f [expr {$b + 1}] 1.35] - [vco_f [expr {$b + 1}] 0.9])}]
        if {$o < $ov} { set ov $o }
    }
    near [dict get $r overlap_min_pct] $ov 0.1 "least overlap ([format %.2f $ov] %)"
    for {set b 0} {$b < 8} {incr b} {
        set kv [expr {980.0 * (1 + 0.15 * (7 - $b))}]
        near [dict get $r kv_b${b}_mhz_v] $kv [expr {2e-3 * $kv}] "gain of band $b"
    }
    # 800 MHz: band 3 (the first of the order that holds it) at VC = 1.0 V, VINT = 1.04286 V
    near [dict get $r band_800] 3 0 "band of the 800 MHz point"
    near [dict get $r f_op_mhz] 800 0.4 "frequency at the operating point"
    near [dict get $r vint_800] [expr {0.9 + 0.14 / 0.98}] 3e-4 "VINT for 800 MHz"
    near [dict get $r vc_op] 1.0 2e-4 "VC at the operating point"
    near [dict get $r rop_ohm] 120 0.5 "R_OP: 6 mV under 50 uA"
    near [dict get $r i_vco_ma] 2.0 1e-3 "ring + regulator current"
    near [dict get $r p_vco_mw] 3.6 2e-3 "ring + regulator power"
    # band 0 at the first point (738 MHz) lies above the first point's expected 650 MHz: that
    # point is run again with the largest step from its own frequency; the others once
    if {![regexp -line {^point 0: .* 2 run\(s\)$} $out] || [regexp -line {^point [1-5]: .* 2 run\(s\)$} $out]} {
        error "point 0 not run twice, or another point run twice:\n[join [regexp -all -inline -line {^point .*$} $out] \n]"
    }
}

proc tests::test_vco_table_alone {} {
    # the characterisation's mode: the sweep from 0.85 V, the table alone
    lassign [vco_run circuit_linear.sp [list "let vlo = 0.9\n" "let vlo = 0.85\n" "let figures = 1\n" "let figures = 0\n"]] out d
    set r [printed_figures $out [vco_figure_names]]
    equal [dict get $r errors] {} "no ERROR line"
    foreach n [vco_figure_names] {
        if {[dict exists $r $n]} { error "the table-alone mode printed $n" }
    }
    set osc [char::read_table [file join $d vco_table.txt]]
    # six points from 0.85 V to 1.35 V: 0.1 V apart
    foreach k {0 3 5} {
        set v [expr {0.85 + 0.1 * $k}]
        near [lindex [dict get $osc 5 vint] $k] $v 1e-5 "VINT of point $k from 0.85 V"
        near [expr {[lindex [dict get $osc 5 f] $k] / 1e6}] [vco_f 5 $v] [expr {5e-4 * [vco_f 5 $v]}] "band 5 at point $k"
    }
}

proc tests::test_vco_band_stops {} {
    lassign [vco_run circuit_band5_stops.sp] out d
    set r [printed_figures $out [vco_figure_names]]
    foreach n [vco_figure_names] {
        if {[dict exists $r $n]} { error "a sweep with a stopped band printed $n" }
    }
    set miss [lsearch -all -inline [dict get $r errors] "ERROR: no frequency measured in band 5 at point *"]
    equal [llength $miss] 6 "band 5 missed at each of the six points"
    if {[lsearch [dict get $r errors] "ERROR: vco bench: failed measurements"] < 0} {
        error "no closing ERROR line:\n[join [dict get $r errors] \n]"
    }
    # the other bands are still measured right
    set f [open [file join $d vco_table.txt]]; set rows [split [string trim [read $f]] \n]; close $f
    equal [llength $rows] 49 "header and 48 rows"
    # band 5, point 2 (header, then six rows a band): its frequency is the failure's -1
    set row [regexp -all -inline {\S+} [lindex $rows 33]]
    equal [lindex $row 0] 5 "the row's band"
    near [lindex $row 3] -1 0 "band 5's frequency marks the failure"
    near [lindex [regexp -all -inline {\S+} [lindex $rows 30]] 3] [vco_f 4 1.35] 0.8 "band 4 at the top, just before"
}

proc tests::test_vco_no_800 {} {
    lassign [vco_run circuit_slow.sp] out d
    set r [printed_figures $out [vco_figure_names]]
    near [dict get $r fmax_mhz] [vco_f 0 1.35 0.45] 0.5 "fmax still measured (739 MHz)"
    foreach n {band_800 vint_800 f_op_mhz rop_ohm} {
        if {[dict exists $r $n]} { error "a corner with no band at 800 MHz printed $n" }
    }
    if {[lsearch [dict get $r errors] "ERROR: no band holds 800 MHz*"] < 0 || [lsearch [dict get $r errors] "ERROR: vco bench: failed measurements"] < 0} {
        error "no ERROR lines for the missing 800 MHz point:\n[join [dict get $r errors] \n]"
    }
}

# The kit's sky130_fd_sc_hd__clkbuf_16 joined by char::join_parallel as subckt NAME: its device
# lines (a missing kit library fails).
proc tests::kit_clkbuf_joined {name} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set f [open $lib]; set text [read $f]; close $f
    if {![regexp {(?w)^\.subckt sky130_fd_sc_hd__clkbuf_16 .*?^\.ends[^\n]*} $text block]} {
        error "$lib: no sky130_fd_sc_hd__clkbuf_16"
    }
    return [regexp -all -inline -line {^XJ.*$} [char::join_parallel $block $name]]
}

# A bench's joined root buffer NAME in DECK: the same devices as the kit's cell joined, and the
# bench's root buffer instance is it.
proc tests::check_joined_root {deck name} {
    set f [open [file join [root] benches $deck]]; set text [read $f]; close $f
    if {![regexp "(?s)\n\\.subckt $name A VGND VNB VPB VPWR X\n(.*?)\n\\.ends $name\n" $text -> body]} {
        error "$deck has no subckt $name"
    }
    equal [regexp -all -inline -line {^XJ.*$} $body] [kit_clkbuf_joined $name] "$deck: $name against the kit's cell joined"
    equal [regexp -all -line "^xroot clk_out 0 0 vddb vddb tree $name\$" $text] 1 "$deck: the root buffer is $name"
    equal [regexp -all -line {sky130_fd_sc_hd__clkbuf_16$} $text] 0 "$deck: no instance of the kit's cell itself"
}

proc tests::test_vco_root_buffer_joined {} {
    check_joined_root vco.sp vco_clkbuf_16_joined
}
