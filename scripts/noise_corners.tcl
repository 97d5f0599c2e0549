# ebb-anchor: the noise budget (bench noise, scripts/noise_budget.py) at every corner of the
# configuration, recorded in a generated result file (docs/noise_corners.md). CI runs the bench at
# ss alone (rows jitter, jitter_stretch, jitter_goal, jitter_aim); this is `make noise-corners`, not
# CI. The record calls the supply's line what it is: an estimate on an ASSUMED supply spectrum, with
# the bench's sensitivity per decade beside it for another supply.
#
#   tclsh scripts/noise_corners.tcl run [--corners tt,ss,ff] [--jobs 1|2] [--out build/noise_corners]
#                                       [--doc docs/noise_corners.md]
#   tclsh scripts/noise_corners.tcl doc [--corners tt,ss,ff] [--out DIR] [--doc FILE]
#
# run: for each corner C, one after the other,
#     signoff sim signoff/pll.toml noise --corner C -j 1 --out OUT/C
# (an earlier OUT/C removed first: signoff sim does not run into a folder twice), with
# EBB_NOISE_JOBS = JOBS (the bench's decks side by side, 2, or one at a time, 1), under GNU time
# where it is installed (OUT/time-C.txt) and timed by the clock here; then doc.
# (OUT/commit-C.txt: the commit that the run was made from). doc: reads
# OUT/C/spec/noise/C/command.log and header.spice of each corner and writes DOC: each
# corner's supply and temperature (the header's .param vdd and .temp) and its figures, by name,
# with the words that the bench prints beside them, or its ERROR line. The log's lines: a figure
# "name = number  words", "ERROR: text", or other text (the bench's notes), which is kept out of
# the table. A corner whose log is missing, holds neither figures nor an ERROR line, names a figure
# twice or prints a figure that is not a number fails the run (exit 1), as does an unwritable DOC;
# a corner whose bench failed (its ERROR line) is a row of the record, not a failure of the run.

set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval ncorners {
    variable root $::root
    variable num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc ncorners::fail {msg} {
    return -code error -errorcode {NCORNERS FAULT} "noise_corners: $msg"
}

proc ncorners::read_file {path what} {
    if {![file readable $path]} {
        fail "$what: no file $path"
    }
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# The log of one corner: dict figures {name {value words} ...} order {names} errors {lines}.
proc ncorners::read_log {path} {
    variable num
    set figs [dict create]
    set order {}
    set errors {}
    foreach line [split [read_file $path "the bench's log"] \n] {
        set line [string trimright $line]
        if {[regexp {^ERROR: } $line]} {
            lappend errors $line
        } elseif {[regexp {^([a-z][a-z0-9_]*) = (\S+)\s*(.*)$} $line -> name value words]} {
            if {![regexp "^$num\$" $value]} {
                fail "$path: $name = \"$value\" is not a number"
            }
            if {[dict exists $figs $name]} {
                fail "$path: $name printed twice"
            }
            dict set figs $name [list $value $words]
            lappend order $name
        }
    }
    if {[llength $order] == 0 && [llength $errors] == 0} {
        fail "$path: neither a figure nor an ERROR line"
    }
    return [dict create figures $figs order $order errors $errors]
}

# The corner's supply and temperature from its header.
proc ncorners::read_header {path} {
    set t [read_file $path "the corner's header"]
    if {![regexp -line {^\.temp\s+(\S+)} $t -> temp] || ![regexp -line {^\.param\s+vdd\s*=\s*(\S+)} $t -> vdd]} {
        fail "$path: no .temp or .param vdd"
    }
    return [list $vdd $temp]
}

# GNU time's default record (OUT/time-C.txt): "W wall, P processor minutes", or "" when there is none.
proc ncorners::read_time {path} {
    if {![file readable $path]} { return "" }
    set t [read_file $path "the time record"]
    if {![regexp {([0-9.]+)user ([0-9.]+)system (?:([0-9]+):)?([0-9]+):([0-9.]+)elapsed} $t -> u sy h m sec]} {
        fail "$path: not GNU time's record"
    }
    if {$h eq ""} { set h 0 }
    set wall [expr {$h * 60 + $m + $sec / 60.0}]
    return [format "%.1f wall, %.1f processor minutes" $wall [expr {($u + $sy) / 60.0}]]
}

proc ncorners::git_commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} c]} {
        return "(not a git checkout)"
    }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} st] && $st ne ""} {
        append c " with changes not committed"
    }
    return $c
}

proc ncorners::doc {corners out docpath cmdline times} {
    set runs [dict create]
    foreach c $corners {
        set dir [file join $out $c spec noise $c]
        set log [read_log [file join $dir command.log]]
        dict set log header [read_header [file join $dir header.spice]]
        dict set runs $c $log
    }
    # the figures in the order of the first corner that printed them
    set names {}
    set words [dict create]
    foreach c $corners {
        foreach n [dict get $runs $c order] {
            if {$n ni $names} {
                lappend names $n
                dict set words $n [lindex [dict get $runs $c figures $n] 1]
            }
        }
    }
    set s "<!-- generated by scripts/noise_corners.tcl (make noise-corners); do not edit: run `make noise-corners` again -->\n"
    append s "# Noise budget at every corner (make noise-corners: estimates)\n\n"
    append s "Generated by scripts/noise_corners.tcl, by `make noise-corners` (`$cmdline`), from the runs "
    set parts {}
    foreach c $corners {
        set cf [file join $out commit-$c.txt]
        set commit [expr {[file readable $cf] ? "commit [string trim [read_file $cf {the run's commit}]]" : "commit not recorded"}]
        lappend parts "`[file join $out $c]` ($commit)"
    }
    append s [join $parts ", "]
    append s " (`signoff sim signoff/pll.toml noise --corner C -j 1`,\none corner after the other). "
    append s "Every figure is an ESTIMATE from simulated sensitivities and device noise\n"
    append s "(scripts/noise_budget.py: .noise at the ring's bias points and the impulse sensitivity function from\n"
    append s "charge kicks, on the extraction of ebb_vco and the schematic of the other blocks, shaped by the\n"
    append s "model's loop, model/response.tcl); none is a measured random jitter. CI runs this bench at ss alone\n"
    append s "(rows jitter, jitter_stretch, jitter_goal and jitter_aim); tt and ff are recorded here only. The supply\n"
    append s "line (jitter_supply_ps, its two paths, jitter_with_supply_ps and pn_supply_*) rests on an ASSUMED supply\n"
    append s "spectrum, 1 uV/rtHz white plus 10 uV/rtHz from 1 to 10 MHz, neither specified nor measured (the datasheet's\n"
    append s "section \"Noise budget\" gives it and its reasons); it is not in jitter_rms_ps. To scale it to another\n"
    append s "supply: supply_sens_FA_FB_ps_per_uv, the ps rms that 1 uV/rtHz of white supply noise in each decade from\n"
    append s "10 kHz to 1 GHz gives (the decades add as squares), and vc_per_vdd_*, the regulator's rejection.\n\n"
    append s "| corner | VDD (V) | temperature (C) | wall time | result |\n| --- | --- | --- | --- | --- |\n"
    foreach c $corners {
        lassign [dict get $runs $c header] vdd temp
        set errs [dict get $runs $c errors]
        set res [expr {[llength $errs] ? "FAILED: [string map {| \\|} [lindex $errs 0]]" : "[llength [dict get $runs $c order]] figures"}]
        set t [read_time [file join $out time-$c.txt]]
        if {$t eq "" && [dict exists $times $c]} { set t [dict get $times $c] }
        if {$t eq ""} { set t "not timed" }
        append s "| $c | $vdd | $temp | $t | $res |\n"
    }
    append s "\n| figure | [join $corners { | }] | what it is |\n| --- |[string repeat { --- |} [llength $corners]] --- |\n"
    foreach n $names {
        set row "| $n |"
        foreach c $corners {
            set f [dict get $runs $c figures]
            append row [expr {[dict exists $f $n] ? " [lindex [dict get $f $n] 0] |" : " - |"}]
        }
        append row " [string map {| \\|} [dict get $words $n]] |"
        append s "$row\n"
    }
    if {[catch {
        set f [open $docpath w]
        puts -nonewline $f $s
        close $f
    } msg]} {
        fail "cannot write $docpath: $msg"
    }
    puts "noise_corners: $docpath from [join $corners {, }]"
}

proc ncorners::run {corners jobs out docpath cmdline} {
    variable root
    if {[auto_execok signoff] eq ""} {
        fail "signoff is not on PATH"
    }
    set times [dict create]
    foreach c $corners {
        set dir [file join $out $c]
        file delete -force $dir
        file mkdir $out
        set ::env(EBB_NOISE_JOBS) $jobs
        set cmd [list signoff sim signoff/pll.toml noise --corner $c -j 1 --out $dir]
        if {[file executable /usr/bin/time]} {
            set cmd [concat [list /usr/bin/time -o [file join $out time-$c.txt]] $cmd]
        }
        set f [open [file join $out commit-$c.txt] w]; puts $f [git_commit]; close $f
        set t0 [clock seconds]
        # a bench that fails is a row of the record: signoff's exit status is not the run's
        catch {exec {*}$cmd >@ stdout 2>@ stderr}
        dict set times $c [format "%.1f minutes" [expr {([clock seconds] - $t0) / 60.0}]]
    }
    doc $corners $out $docpath $cmdline $times
}

proc ncorners::main {argv} {
    variable root
    set mode [lindex $argv 0]
    if {$mode ni {run doc}} {
        fail "usage: noise_corners.tcl run|doc \[--corners tt,ss,ff\] \[--jobs 1|2\] \[--out DIR\] \[--doc FILE\]"
    }
    set opts [dict create --corners tt,ss,ff --jobs 1 --out build/noise_corners --doc docs/noise_corners.md]
    foreach {k v} [lrange $argv 1 end] {
        if {![dict exists $opts $k] || $v eq ""} {
            fail "unknown option or no value: $k"
        }
        dict set opts $k $v
    }
    set corners [split [dict get $opts --corners] ,]
    foreach c $corners {
        if {$c ni {tt ss ff}} { fail "corner \"$c\" is not tt, ss or ff" }
    }
    set jobs [dict get $opts --jobs]
    if {$jobs ni {1 2}} { fail "--jobs $jobs: 1 or 2" }
    cd $root
    set cmdline [string trim "tclsh scripts/noise_corners.tcl [join $argv]"]
    if {$mode eq "run"} {
        run $corners $jobs [dict get $opts --out] [dict get $opts --doc] $cmdline
    } else {
        doc $corners [dict get $opts --out] [dict get $opts --doc] $cmdline {}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ncorners::main $argv} msg]} {
        puts stderr "ERROR: $msg"
        exit 1
    }
}
