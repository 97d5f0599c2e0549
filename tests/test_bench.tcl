# Tests of the model and loop benches' own readers (benches/model.tcl): the pump table as the
# controller states it, the values that ngspice printed, and the failure lines of a deck's log.

source [file join [tests::root] benches model.tcl]

namespace eval tests {}

proc tests::bench_write {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

# The controller's table as committed: five rows, each N once, numbers as written.
proc tests::test_bench_pump_table_committed {} {
    set t [bench::pump_table]
    equal [lsort [dict keys $t]] {4 5 6 7 8} "rows of the committed table"
    set f [open [file join [root] rtl ebb_pump_table.sv]]; set text [read $f]; close $f
    foreach n {4 5 6 7 8} {
        lassign [dict get $t $n] i p
        if {![regexp "4'd$n:\\s*begin icpi = 4'd$i;\\s*icpp = 4'd$p;" $text]} {
            error "N = $n: words $i, $p are not the table's row"
        }
    }
}

# A table with a row missing, or a row twice, fails; the words are read, not assumed.
proc tests::test_bench_pump_table_faults {} {
    set dir [tmpdir]
    set good "4'd4: begin icpi = 4'd9; icpp = 4'd8; end\n4'd5: begin icpi = 4'd1; icpp = 4'd2; end\n4'd6: begin icpi = 4'd3; icpp = 4'd4; end\n4'd7: begin icpi = 4'd5; icpp = 4'd6; end\n4'd8: begin icpi = 4'd7; icpp = 4'd15; end\n"
    set p [bench_write [file join $dir good.sv] $good]
    set t [bench::pump_table $p]
    equal [dict get $t 8] {7 15} "N = 8 row"
    equal [dict get $t 5] {1 2} "N = 5 row"
    set p [bench_write [file join $dir miss.sv] [string map [list "4'd6:" "4'd9:"] $good]]
    fails "*no row for N = 6*" { bench::pump_table $p } "a missing row"
    set p [bench_write [file join $dir twice.sv] "$good[lindex [split $good \n] 0]\n"]
    fails "*N = 4 is in the table twice*" { bench::pump_table $p } "a row twice"
    fails "*cannot read*" { bench::pump_table [file join $dir none.sv] } "no file"
}

proc tests::test_bench_printed {} {
    set dir [tmpdir]
    set log [bench_write [file join $dir a.log] "band_preset = 2.000000e+00\ntr = 9.1e-09\npower_mw = 8.5\ntr = 9.3e-09\nbad = abc\n"]
    near [bench::printed $log band_preset] 2.0 0 "a value"
    near [bench::printed $log tr] 9.3e-9 1e-21 "the last of two"
    equal [bench::printed $log vint_lock7b] "" "a value never printed"
    fails "*printed no vint_lock7*" { bench::require_printed $log vint_lock7 } "a required value missing"
    fails "*is not a number*" { bench::printed $log bad } "a garbled value"
}

# The deck's log: a failed first try of the operating point that ngspice then finds is no fault;
# errors, failed measures and a too-small time step are.
proc tests::test_bench_deck_errors {} {
    set dir [tmpdir]
    set ok [bench_write [file join $dir ok.log] "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\npower_mw = 8.5\n"]
    equal [bench::deck_errors $ok] {} "a recovered operating point"
    foreach line {"Error: no such vector v(x)" "meas tran t1 when v(fb)=0.9 rise=2 failed!" "doAnalyses: TRAN:  Timestep too small; time = 1e-9" "simulation(s) aborted"} {
        set p [bench_write [file join $dir bad.log] "Note: fine\n$line\n"]
        if {[llength [bench::deck_errors $p]] != 1} { error "\"$line\" is not caught" }
    }
    fails "*cannot read*" { bench::deck_errors [file join $dir none.log] } "no log"
}
