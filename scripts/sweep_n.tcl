# ebb-anchor: the transistor loop at every N from 4 to 8 (make sweep-n), recorded in a generated
# result file (docs/sweep_n.md).
#
#   tclsh scripts/sweep_n.tcl run [--corners tt] [--n 4,5,6,7,8] [--jobs 2] [--out build/sweep_n]
#                                 [--doc docs/sweep_n.md]
#   tclsh scripts/sweep_n.tcl point
#
# run: writes OUT/sweep.toml (the project's configuration, signoff/pll.toml, and one command bench,
# loop_n, whose command is this script's point), then
#     signoff sim OUT/sweep.toml loop_n --corner CORNERS --at n=N,... -j JOBS --out OUT/runs
# (each point, a corner and an N, in its own run folder OUT/runs/spec/loop_n/CORNER_n_N.0; JOBS
# points side by side, one ngspice run each), reads each point's command.log and writes DOC: one
# row for each corner and N asked for, a point that failed (no figures, or an ERROR line) or did
# not lock recorded as such, with its reason. It exits non-zero when signoff cannot run or DOC
# cannot be written; a failed point is a row of the result, not a failure of the sweep.
#
# point (the bench's command; SIGNOFF_N, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_HEADER and
# SIGNOFF_NETLIST from signoff): the transistor loop deck benches/loop.sp, made a deck of this run by
# scripts/loop_deck.tcl with N from the main run's start to its end (no N step: its time put after
# the run, so that the N pins' PWL corners fall outside it), the pump table's
# words for N (rtl/ebb_pump_table.sv, bench::pump_table), REF's 1 ns lead on the feedback (the loop
# bench's phase error) and a run to tstop = 2.0 us (the loop bench's 2.3 us less its 0.3 us before
# the N step). loop.sp's open-loop passes find the preset: band 3 unless its VINT for N x 100 MHz
# lies outside the control range (then the next band, as far as it must), and that VINT; each
# pass stops at FB's fourth rising edge, and the deck saves only the vectors that it reads. Prints
# n, icpi, icpp, band_preset, vint_preset (V), the loop bench's lock figures over the last 50 REF
# cycles for the target N x 100 MHz (scripts/loop_figures.tcl: locked, static_phase_error_ps,
# offset_mean_ps, offset_spread_ps, offset_abs_max_ps, fout_mhz, fout_err_ppm and the
# deterministic period_pkpk_ps, ref_spur_dbc) and power_mw over the same 500 ns. 7.9 to 10.1
# minutes a point on one core at tt (N = 4 the shortest), 27 minutes for the five at tt with two
# side by side, on commit 508f401, before the passes stopped at their edges and the deck saved
# only what it reads (the same 2.0 us run; not timed since). Any failed simulation, missing file
# or unparsed line prints an ERROR line and exits non-zero.

set root [file normalize [file join [file dirname [info script]] ..]]
# benches/model.tcl brings scripts/char.tcl and scripts/loop_deck.tcl with it
source [file join $root benches model.tcl]

namespace eval sweep {
    variable root $::root
    variable tstop 2.0e-6
    variable cells {ebb_pfd ebb_cp ebb_pump_dac ebb_lpf ebb_vco ebb_outbuf ebb_div ebb_bias}
    # the figures of a point, in the order of the result's columns
    variable names {n icpi icpp band_preset vint_preset locked static_phase_error_ps offset_mean_ps
        offset_spread_ps fout_mhz fout_err_ppm power_mw period_pkpk_ps}
}

proc sweep::fail {msg} {
    return -code error -errorcode {SWEEP FAULT} "sweep_n: $msg"
}

# ---- one point

proc sweep::point {} {
    variable root
    variable tstop
    set dir [file normalize [bench::env SIGNOFF_DIR]]
    set nv [bench::env SIGNOFF_N]
    if {![string is double -strict $nv] || $nv != round($nv) || $nv < 4 || $nv > 8} {
        fail "SIGNOFF_N \"$nv\" is not a whole number from 4 to 8"
    }
    set n [expr {int(round($nv))}]
    set ctx [char::context $dir]
    lassign [dict get [bench::pump_table] $n] icpi icpp
    loopdeck::write [file join $dir loop.sp] $ctx [dict create \
        icpi $icpi icpp $icpp n_start $n n_end $n t_nstep 10e-6 tstop $tstop]
    set log [loopdeck::run $dir loop.sp "the transistor loop at N = $n"]
    set band [bench::require_printed $log band_preset]
    set vp [bench::require_printed $log vint_start]
    set power [bench::require_printed $log power_mw]
    set out [exec tclsh [file join $root scripts loop_figures.tcl] \
        --target-mhz [expr {100 * $n}] --ref-mhz 100 --cycles 50]
    bench::emit n $n %d
    bench::emit icpi $icpi %d
    bench::emit icpp $icpp %d
    bench::emit band_preset [expr {int(round($band))}] %d
    bench::emit vint_preset $vp %.4f
    puts $out
    bench::emit power_mw $power %.4f
}

# ---- the sweep

proc sweep::options {argv} {
    variable root
    set opts [dict create corners tt n {4 5 6 7 8} jobs 2 out [file join $root build sweep_n] \
        doc [file join $root docs sweep_n.md]]
    if {[llength $argv] % 2 != 0} { fail "options come in pairs (got: $argv)" }
    foreach {key value} $argv {
        switch -- $key {
            --corners {
                set cs [split $value ,]
                foreach c $cs { if {$c ni {tt ss ff}} { fail "corner \"$c\" is not tt, ss or ff" } }
                if {[llength $cs] == 0} { fail "--corners names no corner" }
                dict set opts corners $cs
            }
            --n {
                set ns [split $value ,]
                foreach x $ns {
                    if {![string is integer -strict $x] || $x < 4 || $x > 8} { fail "N \"$x\" is not a whole number from 4 to 8" }
                }
                if {[llength $ns] == 0} { fail "--n names no N" }
                dict set opts n [lsort -integer -unique $ns]
            }
            --jobs {
                if {![string is integer -strict $value] || $value < 1} { fail "--jobs \"$value\" is not a positive whole number" }
                dict set opts jobs $value
            }
            --out { dict set opts out [file normalize $value] }
            --doc { dict set opts doc [file normalize $value] }
            default { fail "unknown option \"$key\" (the options are --corners, --n, --jobs, --out, --doc)" }
        }
    }
    return $opts
}

# A path as the project names it: from the root when it lies under it.
proc sweep::rel {path} {
    variable root
    set p [file normalize $path]
    if {[string first "$root/" $p] == 0} { return [string range $p [string length "$root/"] end] }
    return $p
}

proc sweep::write_config {path} {
    variable cells
    set f [open $path w]
    puts $f "# generated by scripts/sweep_n.tcl (make sweep-n): the project's configuration and the"
    puts $f "# sweep's one bench, the transistor loop at one N (SIGNOFF_N from signoff sim --at n=N)"
    puts $f "include = \"signoff/pll.toml\""
    puts $f ""
    puts $f "\[\[bench\]\]"
    puts $f "name = \"loop_n\""
    puts $f "command = \"tclsh scripts/sweep_n.tcl point\""
    puts $f "cell = \[[join [lmap c $cells {format {"%s"} $c}] {, }]\]"
    puts $f "minutes = 40"
    close $f
}

# The figures and the first ERROR line of a point's command.log: a dict with keys ok (1 when every
# figure of the result is there and no ERROR line), figs (name -> value), error (text).
proc sweep::read_point {path} {
    variable names
    set r [dict create ok 0 figs {} error ""]
    if {![file readable $path]} {
        dict set r error "no command log ([rel $path]): the point did not run"
        return $r
    }
    set f [open $path]; set text [read $f]; close $f
    set figs {}
    foreach line [split $text "\n"] {
        if {[regexp {^ERROR:\s*(.*)$} $line - msg] && [dict get $r error] eq ""} {
            dict set r error [string trim $msg]
        }
        if {[regexp {^(\w+) = (\S+)\s*$} $line - name value] && [string is double -strict $value]} {
            dict set figs $name $value
        }
    }
    dict set r figs $figs
    if {[dict get $r error] ne ""} { return $r }
    foreach name $names {
        if {![dict exists $figs $name]} {
            dict set r error "the point printed no $name ([rel $path])"
            return $r
        }
    }
    dict set r ok 1
    return $r
}

proc sweep::fmt {figs name fmt} {
    return [format $fmt [dict get $figs $name]]
}

proc sweep::write_doc {opts results cmdline simline} {
    variable root
    variable tstop
    set corners [dict get $opts corners]
    set doc [dict get $opts doc]
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne "" ? " with changes not yet committed" : ""}]
    set runs [rel [file join [dict get $opts out] runs spec loop_n]]
    set f [open $doc w]
    puts $f "<!-- generated by scripts/sweep_n.tcl (make sweep-n); do not edit: run the sweep again -->"
    puts $f "# The transistor loop at every N (generated)"
    puts $f ""
    puts $f "Generated by `$cmdline` on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC,"
    puts $f "from the sources of commit $commit$dirty, which ran `$simline`. Run folders:"
    puts $f "`$runs/CORNER_n_N.0/` (a point's deck loop.sp, its log loop.log and its figures command.log)."
    puts $f ""
    puts $f "**Source: the transistor loop**, every analog block on transistors (ebb_pll_core, the leaf"
    puts $f "cells' netlists with the kit's junction areas and the estimated wire loads) with the drawn"
    puts $f "regulated ring ebb_vco as extracted from its layout (`make pex`), the whole deck of the loop"
    puts $f "bench (benches/loop.sp, made a deck of each run by scripts/loop_deck.tcl). Not the model."
    puts $f ""
    puts $f "**Method.** One run for each corner and N: N on N3..N0 from the start (no N step), the pump"
    puts $f "table's words for N (rtl/ebb_pump_table.sv), target N x 100 MHz from REF at 100 MHz; the loop"
    puts $f "deck's open-loop passes (at N = 7) give the preset band (band 3 unless its VINT for the target"
    puts $f "lies outside the control range, then the next band as far as it must) and the VINT preset for"
    puts $f "the target by linear interpolation; the main run starts there with REF 1 ns ahead of the"
    puts $f "feedback (the phase error), enables the PFD and runs to [format %.1f [expr {$tstop * 1e6}]] us. The figures are the loop bench's"
    puts $f "(scripts/loop_figures.tcl) over the last 50 REF cycles: locked (every REF-to-FB offset within"
    puts $f "1 ns, their spread under 100 ps, the output within 500 ppm of the target), the static phase"
    puts $f "error (the mean offset's magnitude; the offset is positive when FB comes after REF), and power"
    puts $f "(the IP's supply current over the same window times VDD). A point that failed or did not lock"
    puts $f "is recorded below as such, never dropped."
    puts $f ""
    puts $f "| corner | N | target (MHz) | ICPI, ICPP | preset band | preset VINT (V) | locked | static phase error (ps) | offset mean (ps) | offset spread (ps) | f_out (MHz) | power (mW) | result |"
    puts $f "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach c $corners {
        foreach n [dict get $opts n] {
            set r [dict get $results $c $n]
            if {[dict get $r ok]} {
                set g [dict get $r figs]
                set res [expr {[dict get $g locked] == 1 ? "locked" : "failure: not locked"}]
                puts $f "| $c | $n | [expr {100 * $n}] | [sweep::fmt $g icpi %d], [sweep::fmt $g icpp %d] | [sweep::fmt $g band_preset %d] | [sweep::fmt $g vint_preset %.4f] | [sweep::fmt $g locked %d] | [sweep::fmt $g static_phase_error_ps %.1f] | [sweep::fmt $g offset_mean_ps %.1f] | [sweep::fmt $g offset_spread_ps %.1f] | [sweep::fmt $g fout_mhz %.3f] | [sweep::fmt $g power_mw %.2f] | $res |"
            } else {
                set msg [string map {| /} [dict get $r error]]
                puts $f "| $c | $n | [expr {100 * $n}] | | | | | | | | | | failure: $msg |"
            }
        }
    }
    set missing {}
    foreach n {4 5 6 7 8} { if {$n ni [dict get $opts n]} { lappend missing $n } }
    puts $f ""
    if {[llength $missing]} {
        puts $f "Not run in this sweep: N = [join $missing {, }] (`make sweep-n` runs every N from 4 to 8)."
    } else {
        puts $f "Every N from 4 to 8 was run at [join $corners {, }]."
    }
    close $f
}

proc sweep::run {argv} {
    variable root
    set opts [options $argv]
    set out [dict get $opts out]
    file mkdir $out
    set config [file join $out sweep.toml]
    write_config $config
    set runs [file join $out runs]
    set sim [list signoff sim [rel $config] loop_n --corner [join [dict get $opts corners] ,] \
        --at n=[join [dict get $opts n] ,] -j [dict get $opts jobs] --out [rel $runs]]
    set simlog [file join $out signoff.log]
    puts "sweep_n: [join $sim] (log [rel $simlog])"
    set here [pwd]
    cd $root
    set code [catch {exec {*}$sim > $simlog 2>@1} msg]
    cd $here
    if {$code} {
        # signoff sim records a failed point and goes on; an exit here is its own failure
        fail "signoff sim exited with an error: $msg; see [rel $simlog]"
    }
    set results {}
    foreach c [dict get $opts corners] {
        foreach n [dict get $opts n] {
            set r [read_point [file join $runs spec loop_n ${c}_n_$n.0 command.log]]
            dict set results $c $n $r
            if {[dict get $r ok]} {
                set g [dict get $r figs]
                puts [format "sweep_n: %s N = %d: locked %d, static phase error %.1f ps, power %.2f mW, band %d, VINT %.4f V" \
                    $c $n [dict get $g locked] [dict get $g static_phase_error_ps] [dict get $g power_mw] \
                    [dict get $g band_preset] [dict get $g vint_preset]]
            } else {
                puts "sweep_n: $c N = $n: failure: [dict get $r error]"
            }
        }
    }
    set cmdline "tclsh scripts/sweep_n.tcl run [join $argv]"
    write_doc $opts $results [string trim $cmdline] [join $sim]
    puts "sweep_n: wrote [rel [dict get $opts doc]]"
}

proc sweep::main {argv} {
    try {
        switch -- [lindex $argv 0] {
            point { point }
            run { run [lrange $argv 1 end] }
            default {
                puts stderr "usage: tclsh scripts/sweep_n.tcl run \[options\] | point"
                return 2
            }
        }
    } on error {msg} {
        puts "ERROR: $msg"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [sweep::main $::argv]
}
