# ebb-anchor: lint and synthesis check of the control logic (rtl/*.sv, top ebb_ctrl).
#
#   tclsh scripts/synth_check.tcl ?OUTDIR?        (default build/synth; from the project's root)
#
# 1. Lint: verilator --lint-only -Wall rtl/*.sv --top-module ebb_ctrl. Any %Warning or %Error
#    fails (the RTL carries no lint waiver).
# 2. Synthesis: yosys (TMPDIR=/tmp) -l OUTDIR/synth.log -p
#       "read_slang rtl/*.sv --top ebb_ctrl; synth -top ebb_ctrl; check -assert; stat"
#    It fails when yosys is missing or exits non-zero (check -assert stops it on a problem such as
#    a driver conflict or a combinational loop), when slang's summary reports an error or a
#    warning, when the log has no statistics, on a latch (a $_DLATCH*, $_SR_*, $dlatch or $sr
#    cell, or a "Latch inferred" line), on a flip-flop without reset ($_DFF_N_, $_DFF_P_,
#    $_DFFE_NN_, $_DFFE_NP_, $_DFFE_PN_, $_DFFE_PP_: every flop of the logic has an asynchronous
#    reset), and on any other warning line than those listed as harmless below.
#    Harmless warnings (each with its reason):
#      "ABC: Warning: The network is combinational"  ABC's remark that a network handed to it
#          holds no flip-flop (synth maps the combinational logic between the flops with ABC);
#          it reports nothing about the design.
# Prints "synth_check: lint clean", the statistics it judged (cells, flops, latches, unreset
# flops, harmless warnings) as "synth_NAME = N" lines, and "synth_check: PASS"; otherwise an
# ERROR line and exit 1.
#
# Procs (namespace synth), for tests:
#   synth::judge TEXT   -> dict {cells N flops N latches N unreset N harmless N bad {lines}};
#                          raises when TEXT holds no statistics
#   synth::lint_problems TEXT -> the %Warning and %Error lines of a verilator output

namespace eval synth {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable harmless {
        "ABC: Warning: The network is combinational"
    }
}

proc synth::fail {msg} {
    return -code error -errorcode {SYNTH FAULT} "synth_check: $msg"
}

proc synth::judge {text} {
    variable harmless
    set lines [split $text "\n"]
    # the last statistics (synth prints its own, then the script's stat)
    set at [lindex [lsearch -all -glob $lines "*Printing statistics*"] end]
    if {$at eq ""} {
        fail "the log holds no statistics (Printing statistics)"
    }
    set cells -1
    set types {}
    foreach line [lrange $lines $at end] {
        if {$cells < 0 && [regexp {^\s*([0-9]+)\s+cells\s*$} $line -> c]} {
            set cells $c
        } elseif {[regexp {^\s*([0-9]+)\s+(\$\S+)\s*$} $line -> c t]} {
            dict incr types $t $c
        }
    }
    if {$cells < 0 || [dict size $types] == 0} {
        fail "the statistics hold no cell count or no cell type"
    }
    set flops 0
    set latches 0
    set unreset 0
    set bad {}
    dict for {t c} $types {
        if {[regexp {^\$_(DLATCH|SR_)|^\$(dlatch|sr|adlatch|dlatchsr)$} $t]} {
            incr latches $c
            lappend bad "latch cell $t ($c)"
        } elseif {[regexp {^\$_DFF_[NP]_$|^\$_DFFE_[NP][NP]_$|^\$(dff|dffe)$} $t]} {
            incr unreset $c
            incr flops $c
            lappend bad "flip-flop without reset $t ($c)"
        } elseif {[regexp {^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE)_|^\$(adff|adffe|sdff|sdffe|sdffce|dffsr|dffsre|aldff|aldffe)$} $t]} {
            incr flops $c
        }
    }
    set nharmless 0
    foreach line $lines {
        set l [string trim $line]
        if {[regexp {Build succeeded: ([0-9]+) errors?, ([0-9]+) warnings?} $l -> ne nw]} {
            if {$ne != 0 || $nw != 0} {
                lappend bad "slang: $l"
            }
            continue
        }
        if {[string match -nocase "*latch inferred*" $l]} {
            lappend bad $l
            continue
        }
        if {[regexp {(^|\s|:)(Warning|WARNING|warning):} $l]} {
            set ok 0
            foreach h $harmless {
                if {[string first $h $l] >= 0} {
                    set ok 1
                }
            }
            if {$ok} {
                incr nharmless
            } else {
                lappend bad $l
            }
        }
    }
    return [dict create cells $cells flops $flops latches $latches unreset $unreset \
                harmless $nharmless bad $bad]
}

proc synth::lint_problems {text} {
    set out {}
    foreach line [split $text "\n"] {
        if {[regexp {^%(Warning|Error)} $line]} {
            lappend out $line
        }
    }
    return $out
}

proc synth::main {argv} {
    variable root
    cd $root
    set out [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/synth"}]
    file mkdir $out
    set rtl [lsort [glob -nocomplain -directory rtl *.sv]]
    if {[llength $rtl] == 0} {
        fail "no rtl/*.sv"
    }
    foreach tool {verilator yosys} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    # 1. lint
    catch {exec verilator --lint-only -Wall {*}$rtl --top-module ebb_ctrl 2>@1} lint
    set probs [lint_problems $lint]
    if {[llength $probs] > 0} {
        fail "verilator lint:\n[join $probs \n]"
    }
    puts "synth_check: lint clean (verilator --lint-only -Wall)"
    # 2. synthesis
    set log [file join $out synth.log]
    file delete -force $log
    set ::env(TMPDIR) /tmp
    set script "read_slang [join $rtl { }] --top ebb_ctrl; synth -top ebb_ctrl; check -assert; stat"
    if {[catch {exec yosys -q -l $log -p $script 2>@1} msg]} {
        fail "yosys failed (log $log): $msg"
    }
    if {![file readable $log]} {
        fail "yosys wrote no log $log"
    }
    set f [open $log r]
    set text [read $f]
    close $f
    set j [judge $text]
    foreach k {cells flops latches unreset harmless} {
        puts "synth_$k = [dict get $j $k]"
    }
    if {[llength [dict get $j bad]] > 0} {
        fail "synthesis (log $log):\n[join [dict get $j bad] \n]"
    }
    puts "synth_check: PASS"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {synth::main $argv} msg]} {
        puts "ERROR: $msg"
        exit 1
    }
    exit 0
}
