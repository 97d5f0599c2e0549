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

# The transistor loop's log, judged as the loop bench judges it (char::log_errors on
# char::read_text): a failed first try of the operating point that ngspice then finds is no
# fault; errors, failed measures and a too-small time step are; a missing log fails.
proc tests::test_bench_deck_errors {} {
    set dir [tmpdir]
    set ok [bench_write [file join $dir ok.log] "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\npower_mw = 8.5\n"]
    equal [char::log_errors [char::read_text $ok log]] {} "a recovered operating point"
    foreach line {"Error: no such vector v(x)" "meas tran t1 when v(fb)=0.9 rise=2 failed!" "doAnalyses: TRAN:  Timestep too small; time = 1e-9" "simulation(s) aborted"} {
        set p [bench_write [file join $dir bad.log] "Note: fine\n$line\n"]
        if {[llength [char::log_errors [char::read_text $p log]]] != 1} { error "\"$line\" is not caught" }
    }
    fails "*no readable file*" { char::read_text [file join $dir none.log] log } "no log"
}

# The controller's bit columns: their means over a window, in one pass, and the word they hold,
# MSB first (a swapped bit order reads 1 as 8).
proc tests::test_bench_word_columns {} {
    set dir [tmpdir]
    set rows {}
    for {set k 0} {$k <= 100} {incr k} {
        set t [expr {$k * 1e-9}]
        # n = 1000b (8) from 40 ns on, 0111b (7) before; a ramp column for the mean
        set hi [expr {$t >= 40e-9 ? 1.0 : 0.0}]
        set lo [expr {1.0 - $hi}]
        lappend rows [list $t $hi $lo $lo $lo $t]
    }
    write_wrdata [file join $dir w.txt] {time v(n3) v(n2) v(n1) v(n0) v(ramp)} $rows
    set data [edges::read_wrdata [file join $dir w.txt]]
    set m [bench::means_over $data {v(n3) v(n2) v(n1) v(n0) v(ramp)} 50e-9 90e-9]
    equal [bench::word $m n 4] 8 "N = 8 after 40 ns"
    near [dict get $m v(ramp)] 70e-9 1e-15 "the mean of a ramp over 50 to 90 ns"
    equal [bench::word [bench::means_over $data {v(n3) v(n2) v(n1) v(n0)} 0 30e-9] n 4] 7 "N = 7 before"
    fails "*no sample*" { bench::means_over $data {v(n3)} 200e-9 300e-9 } "a window past the run"
    fails "*no column*" { bench::means_over $data {v(n4)} 0 30e-9 } "a missing column"
}

# The loop deck's .param values, read once for the characterisation and the loop bench.
proc tests::test_bench_loop_param {} {
    equal [char::loop_param tstop] 0.55u "the loop deck's tstop as written"
    lassign [bench::loop_words] - - t_nstep tstop
    near $t_nstep 0.3e-6 1e-18 "t_nstep as a number"
    near $tstop 0.55e-6 1e-18 "tstop as a number"
    fails "*0 .param values of no_such*" { char::loop_param no_such } "a name the deck does not set"
}
