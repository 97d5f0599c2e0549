# ebb-anchor tests of the test runner itself (tests/run.tcl): its parts, and that the two parts
# of a split run every test once between them.

# The part option: none is the whole run; K/N within 1 <= K <= N; anything else fails.
proc tests::test_runner_part {} {
    equal [tests::part {}] {1 1} "no option"
    equal [tests::part {--part 2/3}] {2 3} "part 2 of 3"
    equal [tests::part {--part 1/1}] {1 1} "part 1 of 1"
    fails "*usage*" { tests::part {--part 3/2} } "K above N"
    fails "*usage*" { tests::part {--part 0/2} } "K = 0"
    fails "*usage*" { tests::part {--part 1/0} } "N = 0"
    fails "*usage*" { tests::part {--part 1-2} } "not K/N"
    fails "*usage*" { tests::part {--part} } "no value"
    fails "*usage*" { tests::part {--parts 1/2} } "a misspelt option"
}

# The two parts of `make unit` (--part 1/2 and 2/2) run every test of a run of the whole, once:
# the runner run on a folder of three test files with five tests in all (a copy of run.tcl beside
# them), each part's PASS lines against the whole's.
proc tests::test_runner_parts_cover {} {
    set d [tmpdir]
    file mkdir [file join $d tests]
    file copy [file join [root] tests run.tcl] [file join $d tests run.tcl]
    foreach {file names} {test_a.tcl {a1 a2} test_b.tcl {b1} test_c.tcl {c1 c2}} {
        set f [open [file join $d tests $file] w]
        foreach n $names { puts $f "proc tests::test_x_$n {} { return }" }
        close $f
    }
    set run [file join $d tests run.tcl]
    foreach part {{} {--part 1/2} {--part 2/2}} {
        set out [exec [info nameofexecutable] $run {*}$part]
        set names {}
        foreach line [split $out \n] {
            if {[regexp {^PASS (\S+)$} $line -> n]} { lappend names $n }
        }
        set got($part) [lsort $names]
    }
    equal [llength $got()] 5 "the whole run's tests"
    equal [llength $got(--part 1/2)] 3 "part 1 of 2: the 1st, 3rd and 5th"
    equal [llength $got(--part 2/2)] 2 "part 2 of 2: the 2nd and 4th"
    equal [lsort [concat $got(--part 1/2) $got(--part 2/2)]] $got() "the two parts together"
}
