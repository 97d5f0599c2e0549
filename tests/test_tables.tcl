# Tests of the datasheet's tables (scripts/tables.tcl results): each corner's worst temperature,
# the least against a lower limit and the largest against an upper one, in both orders; a
# garbled or missing values file fails.

namespace eval tests {}

proc tests::tables_run {dir} {
    set here [pwd]
    cd [root]
    try {
        return [exec tclsh scripts/tables.tcl results $dir 2>@1]
    } finally {
        cd $here
    }
}

proc tests::tables_csv {dir lines} {
    file mkdir [file join $dir spec]
    set f [open [file join $dir spec values.csv] w]
    puts $f "row,where,value,unit,netlist"
    foreach l $lines { puts $f $l }
    close $f
}

proc tests::test_tables_worst_temperature {} {
    foreach order {0 1} {
        set dir [tmpdir]
        set lines {"range_low,tt temp=-40,300,MHz,schematic" "range_low,tt temp=125,250,MHz,schematic"
                   "range_high,tt temp=-40,1200,MHz,schematic" "range_high,tt temp=125,1000,MHz,schematic"
                   "power,tt,8.5,mW,schematic"}
        if {$order} { set lines [lreverse $lines] }
        tables_csv $dir $lines
        set out [tables_run $dir]
        if {![regexp -line {^\| range_low \|[^|]*\|[^|]*\| 300 \(-40 C\) \|} $out]} { error "order $order: range_low is not the larger, 300 at -40 C:\n$out" }
        if {![regexp -line {^\| range_high \|[^|]*\|[^|]*\| 1000 \(125 C\) \|} $out]} { error "order $order: range_high is not the smaller, 1000 at 125 C" }
        if {![regexp -line {^\| power \|[^|]*\|[^|]*\| 8.5 \|} $out]} { error "order $order: power not read" }
        if {![regexp -line {^\| bw_n4 \|.*\| not measured \|} $out]} { error "order $order: a row with no figure is not said to be unmeasured" }
    }
}

proc tests::test_tables_bad_input {} {
    set dir [tmpdir]
    tables_csv $dir {"range_low,tt temp=-40,abc,MHz,schematic"}
    fails "*unparsed line*" { tables_run $dir } "a garbled value"
    fails "*no *values.csv*" { tables_run [file join $dir none] } "no values file"
}

proc tests::test_tables_source_by_layout {} {
    # the rows of the benches that hold the regulated ring (vco, duty, loop, model, pfdcp, supply,
    # noise) are
    # labelled as its extraction where the configuration gives ebb_vco a layout, and as the
    # schematic where it does not (a layout key on another cell, or an empty one, does not count)
    set dir [tmpdir]
    tables_csv $dir {"range_high,tt,1000,MHz,schematic" "power,tt,8.5,mW,schematic" "pfd_cp_offset,tt,29.7,ps,schematic" "jitter,ss,3.5,ps,schematic" "divider_fmax,tt,2000,MHz,schematic" "logic_bench,tt,0,,configured"}
    set drawn [file join $dir drawn.toml]
    set f [open $drawn w]
    puts $f "\[library\]\ncells = \[\"a\"\]\n\n\[\[cell\]\]\nname = \"ebb_lpf\"\nlayout = \"\"\n\n\[\[cell\]\]\nname = \"ebb_vco\"\nlayout = \"build/layout/ebb_vco.gds\"\n\n\[\[bench\]\]\nname = \"vco\""
    close $f
    set bare [file join $dir bare.toml]
    set f [open $bare w]
    puts $f "\[\[cell\]\]\nname = \"ebb_vco\"\nlayout = \"\"\n\n\[\[cell\]\]\nname = \"ebb_lpf\"\nlayout = \"x.gds\""
    close $f
    set out [tables_run_config $dir $drawn]
    if {![regexp -line {^\| range_high \|.*\| extraction of ebb_vco, schematic of the other blocks, bench vco \|$} $out]} {
        error "with a layout: range_high is not labelled as the extraction:\n$out"
    }
    if {![regexp -line {^\| power \|.*\| extraction of ebb_vco, schematic of the other blocks, bench loop \|$} $out]} {
        error "with a layout: power is not labelled as the extraction"
    }
    if {![regexp -line {^\| pfd_cp_offset \|.*\| extraction of ebb_vco, schematic of the other blocks, bench pfdcp \|$} $out]} {
        error "with a layout: pfd_cp_offset is not labelled as the extraction"
    }
    if {![regexp -line {^\| jitter \|.*\| estimate from .noise and the impulse sensitivity function \(extraction of ebb_vco, schematic of the other blocks\), shaped by the model's loop, bench noise \|$} $out]} {
        error "with a layout: jitter is not labelled as an estimate on the extraction:\n$out"
    }
    if {![regexp -line {^\| divider_fmax \|.*\| schematic, bench div \|$} $out]} {
        error "with a layout: divider_fmax (no ebb_vco in its bench) is not labelled as the schematic:\n$out"
    }
    set out [tables_run_config $dir $bare]
    if {![regexp -line {^\| power \|.*\| schematic, bench loop \|$} $out]} { error "without a layout: power is not labelled as the schematic:\n$out" }
    fails "*no configuration*" { tables_run_config $dir [file join $dir none.toml] } "a missing configuration"
}

proc tests::tables_run_config {dir config} {
    set here [pwd]
    cd [root]
    try {
        return [exec tclsh scripts/tables.tcl results $dir $config 2>@1]
    } finally {
        cd $here
    }
}

proc tests::test_tables_two_sided_span {} {
    # a row with a lower and an upper limit over several samples prints their span, in either order
    foreach order {0 1} {
        set dir [tmpdir]
        set lines {"duty_mismatch,tt sample=1,47.5,%,schematic" "duty_mismatch,tt sample=2,52.5,%,schematic"
                   "duty_mismatch,tt sample=3,50,%,schematic"}
        if {$order} { set lines [lreverse $lines] }
        tables_csv $dir $lines
        set out [tables_run $dir]
        if {![regexp -line {^\| duty_mismatch \|[^|]*\|[^|]*\| 47.5 to 52.5 \(3 values\) \|} $out]} { error "order $order: no span 47.5 to 52.5:\n$out" }
    }
}

# A run log under FOLDER/spec/BENCH/SUB (a deck's run.log) with TEXT.
proc tests::tables_log {dir bench sub text} {
    file mkdir [file join $dir spec $bench $sub]
    set f [open [file join $dir spec $bench $sub run.log] w]
    puts $f $text
    close $f
}

proc tests::test_tables_search_bound {} {
    # a figure whose run printed STEM_bound = 1 is a bound: "at least" against a min (fmax), "at
    # most" against a max (fmin); STEM_bound = 0 or no such line leaves the figure as it is; the
    # worst of two temperatures is still the worst value, bound or not, in either order
    foreach order {0 1} {
        set dir [tmpdir]
        set lines {"divider_fmax,tt temp=-40,2000,MHz,schematic" "divider_fmax,tt temp=125,2000,MHz,schematic"
                   "divider_fmax,ss temp=-40,1545,MHz,schematic" "divider_fmax,ss temp=125,1619,MHz,schematic"
                   "divider_fmin,tt temp=-40,50,MHz,schematic" "divider_fmin,tt temp=125,50,MHz,schematic"
                   "divider_fmin,ss temp=-40,50,MHz,schematic" "divider_fmin,ss temp=125,80,MHz,schematic"}
        if {$order} { set lines [lreverse $lines] }
        tables_csv $dir $lines
        tables_log $dir div tt_temp_-40 "fmax_mhz = 2.0e+03\nfmax_bound = 1.0e+00\nfmin_mhz = 50\nfmin_bound = 1"
        tables_log $dir div tt_temp_125 "fmax_mhz = 2.0e+03\nfmax_bound = 1\nfmin_mhz = 50\nfmin_bound = 1"
        tables_log $dir div ss_temp_-40 "fmax_mhz = 1545\nfmax_bound = 0\nfmin_mhz = 50\nfmin_bound = 1"
        tables_log $dir div ss_temp_125 "fmax_mhz = 1619\nfmax_bound = 0\nfmin_mhz = 80\nfmin_bound = 0"
        set out [tables_run $dir]
        if {![regexp -line {^\| divider_fmax \|[^|]*\|[^|]*\| at least 2000 \((-40|125) C\) \| 1545 \(-40 C\) \|} $out]} {
            error "order $order: divider_fmax is not a bound at tt and 1545 at ss:\n$out"
        }
        if {![regexp -line {^\| divider_fmin \|[^|]*\|[^|]*\| at most 50 \((-40|125) C\) \| 80 \(125 C\) \|} $out]} {
            error "order $order: divider_fmin is not a bound at tt and 80 at ss:\n$out"
        }
    }
}

proc tests::test_tables_bad_bound {} {
    # a bound flag that is neither 0 nor 1, or printed twice, fails
    set dir [tmpdir]
    tables_csv $dir {"divider_fmax,tt temp=-40,2000,MHz,schematic"}
    tables_log $dir div tt_temp_-40 "fmax_bound = yes"
    fails "*neither 0 nor 1*" { tables_run $dir } "a garbled bound flag"
    tables_log $dir div tt_temp_-40 "fmax_bound = 1\nfmax_bound = 0"
    fails "*printed fmax_bound 2 times*" { tables_run $dir } "a bound flag printed twice"
}

# The comparison of two whole runs (tables.tcl compare): each corner's BEFORE beside its AFTER, in
# that order (unequal values, both ways round); a figure new since the loop's third cut that BEFORE
# lacks reads "not printed"; the same figure missing from AFTER, or an old one from either, fails.
proc tests::compare_run {dir scale {new 1}} {
    foreach c {tt ss ff} k {1 2 3} {
        set m [file join $dir spec model $c]; file mkdir $m
        set f [open [file join $m command.log] w]
        foreach n {zeta_n4 zeta_n8 bw_n4_mhz bw_n8_mhz peaking_n4_db peaking_n8_db band_n4 band_n8 r_op_n4_ohm r_op_n8_ohm spe_n4_ps spe_n8_ps} {
            puts $f "$n = [expr {$scale * $k}]"
        }
        close $f
        set l [file join $dir spec loop $c]; file mkdir $l
        set f [open [file join $l command.log] w]
        puts $f "static_phase_error_ps = [expr {10 * $scale * $k}]"
        puts $f "power_mw = 5"
        puts $f "power_mw = 5"
        if {$new} {
            foreach n {static_phase_error_n8_ps band_n8 vint_lock_n8 band_n4 vint_lock_n4 static_phase_error_n4_ps} { puts $f "$n = [expr {100 * $scale + $k}]" }
        }
        close $f
    }
    set s [file join $dir spec noise ss]; file mkdir $s
    set f [open [file join $s command.log] w]; puts $f "jitter_rms_ps = [expr {2 * $scale}]  estimate: integrated"; close $f
}

proc tests::compare_out {before after} {
    set here [pwd]; cd [root]
    try { return [exec tclsh scripts/tables.tcl compare $before $after 2>@1] } finally { cd $here }
}

proc tests::test_tables_compare {} {
    set b [tmpdir]; set a [tmpdir]
    compare_run $b 1 0
    compare_run $a 2
    set out [compare_out $b $a]
    if {![regexp -line {^\| model\.zeta_n4 \| 1 \| 2 \| 2 \| 4 \| 3 \| 6 \|$} $out]} { error "zeta_n4 is not before, after at each corner:\n$out" }
    if {![regexp -line {^\| loop\.static_phase_error_ps \| 10 \| 20 \| 20 \| 40 \| 30 \| 60 \|$} $out]} { error "the loop's static phase error is not before, after" }
    if {![regexp -line {^\| loop\.band_n4 \| not printed \| 201 \| not printed \| 202 \| not printed \| 203 \|$} $out]} { error "a new figure missing before is not said to be unprinted" }
    if {![regexp -line {^\| noise\.jitter_rms_ps \| 2 \| 4 \|$} $out]} { error "the jitter is not before, after" }
    # swapped: the larger run first
    set out [compare_out $a $a]
    if {![regexp -line {^\| model\.zeta_n8 \| 2 \| 2 \|} $out]} { error "the same run twice" }
    # a new figure missing from AFTER fails, and so does an old one missing from BEFORE
    if {![catch {compare_out $a $b} msg] || ![string match "*no figure static_phase_error_n8_ps*" $msg]} { error "a new figure missing after did not fail: $msg" }
    file delete [file join $b spec model ss command.log]
    if {![catch {compare_out $b $a} msg] || ![string match "*no *model/ss/command.log*" $msg]} { error "a missing log did not fail: $msg" }
}
