# ebb-anchor: the project's own tests.
#
#   tclsh tests/run.tcl
#   tclsh tests/run.tcl --part K/N     (the K-th of N parts: every N-th test from the K-th, in the
#                                       order below; `make unit` runs its parts side by side)
#
# Sources every tests/test_*.tcl, runs each proc ::tests::test_* that it defines (in name
# order), and prints one line a test: "PASS NAME", "FAIL NAME: why", or "MISS NAME: why" for a
# failing test that tests/known_misses.txt lists. The last line is "N passed, N failed" alone;
# the exit status is non-zero on any failure.
#
# tests/known_misses.txt: one test a line, "NAME  reason"; blank lines and lines starting with #
# are skipped. A listed test that fails is reported as a listed miss and does not fail the run.
# A listed test that passes, a listed name that no test has, and a line with no reason each
# count as a failure, so that the list holds only what still misses.
#
# A test passes when it returns, and fails on any error. These procs raise the errors:
#   tests::near ACTUAL EXPECTED TOL WHAT   |ACTUAL - EXPECTED| <= TOL
#   tests::equal ACTUAL EXPECTED WHAT      ACTUAL eq EXPECTED
#   tests::fails PATTERN SCRIPT WHAT       SCRIPT (run in the caller) raises an error whose
#                                          message matches the glob PATTERN
#   tests::tmpdir                          a fresh folder for this test, removed after it
#   tests::root                            the project's root
#   tests::write_wrdata PATH NAMES ROWS    a file in ngspice's wrdata form (names, time first;
#                                          rows of numbers), as the measurements read it
#   tests::marked_block DECK WHAT          the lines of bench DECK from "* ---- WHAT: begin" to
#                                          "* ---- WHAT: end", markers included (each marker once)
#   tests::case_with_block DIR CASE MARK BLOCK
#                                          ngspice's output for test case tests/cases/DIR/CASE with
#                                          its line MARK replaced by BLOCK (run by ngspice_deck)
#   tests::printed_figures OUT NAMES [PATTERN KEY]
#                                          {NAME VALUE ... KEY {LINE ...}}: the figures NAMES that
#                                          OUT prints as "name = value" (a name printed twice
#                                          fails), and the lines matching the glob PATTERN
#                                          (default ERROR*) under KEY (default errors)
#   tests::ngspice_deck NAME TEXT          TEXT written as deck NAME in a fresh folder and run by
#                                          ngspice -b there; its output (a missing ngspice, or a
#                                          run that did not reach its .control section, fails)

namespace eval tests {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable tmp {}
}

proc tests::root {} {
    variable root
    return $root
}

proc tests::near {actual expected tol what} {
    if {![string is double -strict $actual]} {
        error "$what: \"$actual\" is not a number (expected $expected)"
    }
    if {!(abs($actual - $expected) <= $tol)} {
        error "$what: $actual, expected $expected within $tol"
    }
}

proc tests::equal {actual expected what} {
    if {$actual ne $expected} {
        error "$what: \"$actual\", expected \"$expected\""
    }
}

# The figures NAMES printed in OUT as "name = value", each once at most, and the lines of OUT that
# match the glob PATTERN under KEY.
proc tests::printed_figures {out names {pattern ERROR*} {key errors}} {
    set r [dict create $key {}]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $r $name]} {
                error "$name printed twice"
            }
            dict set r $name $value
        } elseif {[string match $pattern $line]} {
            dict lappend r $key $line
        }
    }
    return $r
}

# A bench's measurement lines between its markers "* ---- WHAT: begin" and "* ---- WHAT: end"
# (markers included). A missing deck, or a marker missing, doubled or out of order, fails.
proc tests::marked_block {deck what} {
    if {[catch {open $deck r} f]} {
        error "cannot read the bench $deck: $f"
    }
    set lines [split [read $f] \n]
    close $f
    set b {}
    set e {}
    set i 0
    foreach line $lines {
        if {[string trim $line] eq "* ---- $what: begin"} {
            lappend b $i
        } elseif {[string trim $line] eq "* ---- $what: end"} {
            lappend e $i
        }
        incr i
    }
    if {[llength $b] != 1 || [llength $e] != 1} {
        error "$deck: the $what markers are found [llength $b] and [llength $e] times, not once each"
    }
    if {[lindex $e 0] <= [lindex $b 0]} {
        error "$deck: the $what end marker comes before its beginning"
    }
    return [join [lrange $lines [lindex $b 0] [lindex $e 0]] \n]
}

# Test case tests/cases/DIR/CASE with its line MARK replaced by BLOCK, run by ngspice_deck; its
# output. A missing case, or one without MARK, fails.
proc tests::case_with_block {dir case mark block} {
    set path [file join [root] tests cases $dir $case]
    if {[catch {open $path r} f]} {
        error "cannot read the test case $path: $f"
    }
    set text [read $f]
    close $f
    if {[string first $mark $text] < 0} {
        error "$path has no line \"$mark\""
    }
    return [ngspice_deck $case [string map [list $mark $block] $text]]
}

proc tests::fails {pattern script what} {
    set code [catch {uplevel 1 $script} msg]
    if {$code != 1} {
        error "$what: no error was raised (the result was \"$msg\")"
    }
    if {![string match $pattern $msg]} {
        error "$what: the error \"$msg\" does not match \"$pattern\""
    }
}

# Writes a wrdata-format file: NAMES (time first) and ROWS of numbers, spaced as ngspice
# spaces them.
proc tests::write_wrdata {path names rows} {
    set f [open $path w]
    set head ""
    foreach n $names {
        append head [format " %-15s" $n]
    }
    puts $f $head
    foreach row $rows {
        set line ""
        foreach v $row {
            append line [format "%15.8e " $v]
        }
        puts $f $line
    }
    close $f
}

proc tests::ngspice_deck {name text} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set deck [file join [tmpdir] $name]
    set f [open $deck w]
    puts -nonewline $f $text
    close $f
    set dir [pwd]
    cd [file dirname $deck]
    set code [catch {exec ngspice -b $deck 2>@1} out]
    cd $dir
    if {$code && ![string match "*Simulation executed from .control section*" $out]} {
        error "ngspice did not run $name: [string range $out end-300 end]"
    }
    return $out
}

proc tests::tmpdir {} {
    variable tmp
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    for {set i 0} {1} {incr i} {
        set d [file join $base "ebb-tests-[pid]-[clock clicks]-$i"]
        if {![file exists $d]} {
            break
        }
    }
    file mkdir $d
    lappend tmp $d
    return $d
}

proc tests::cleanup {} {
    variable tmp
    foreach d $tmp {
        file delete -force -- $d
    }
    set tmp {}
}

proc tests::known_misses {path} {
    set misses {}
    set bad {}
    if {![file exists $path]} {
        return [list $misses $bad]
    }
    set f [open $path r]
    set lineno 0
    while {[gets $f line] >= 0} {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            lappend bad "known_misses.txt:$lineno: \"$line\" gives no reason"
            continue
        }
        dict set misses $name $reason
    }
    close $f
    return [list $misses $bad]
}

# The part K/N of the command line ({1 1} with no option): K and N whole, 1 <= K <= N.
proc tests::part {argv} {
    if {[llength $argv] == 0} { return {1 1} }
    if {[llength $argv] != 2 || [lindex $argv 0] ne "--part" ||
        ![regexp {^([0-9]+)/([0-9]+)$} [lindex $argv 1] -> k n] || $n < 1 || $k < 1 || $k > $n} {
        error "usage: tclsh tests/run.tcl ?--part K/N? (K and N whole, 1 <= K <= N; got: $argv)"
    }
    return [list [scan $k %d] [scan $n %d]]
}

proc tests::main {argv} {
    set root [root]
    cd $root
    if {[catch {part $argv} kn]} {
        puts "FAIL $kn"
        puts "0 passed, 1 failed"
        return 1
    }
    lassign $kn pk pn
    set index 0
    lassign [known_misses [file join $root tests known_misses.txt]] misses bad
    set passed 0
    set failed 0
    set missed 0
    foreach line $bad {
        puts "FAIL $line"
        incr failed
    }
    set seen {}
    foreach file [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]] {
        set before [info procs ::tests::test_*]
        if {[catch {uplevel #0 [list source $file]} msg]} {
            puts "FAIL [file tail $file]: it could not be sourced: $msg"
            incr failed
            continue
        }
        set new {}
        foreach p [info procs ::tests::test_*] {
            if {$p ni $before} {
                lappend new $p
            }
        }
        if {[llength $new] == 0} {
            puts "FAIL [file tail $file]: it defines no test"
            incr failed
            continue
        }
        foreach p [lsort $new] {
            set name [namespace tail $p]
            dict set seen $name 1
            # in part K of N, every N-th test from the K-th
            incr index
            if {($index - $pk) % $pn != 0} { continue }
            set code [catch {$p} msg]
            cleanup
            cd $root
            if {$code == 1} {
                if {[dict exists $misses $name]} {
                    puts "MISS $name (listed: [dict get $misses $name]): $msg"
                    incr missed
                } else {
                    puts "FAIL $name: $msg"
                    incr failed
                }
            } elseif {[dict exists $misses $name]} {
                puts "FAIL $name: passes, but tests/known_misses.txt lists it as a miss"
                incr failed
            } else {
                puts "PASS $name"
                incr passed
            }
        }
    }
    foreach name [dict keys $misses] {
        if {![dict exists $seen $name]} {
            puts "FAIL $name: tests/known_misses.txt lists a test that does not exist"
            incr failed
        }
    }
    if {$missed > 0} {
        puts "[expr {$missed == 1 ? "1 listed miss" : "$missed listed misses"}] (tests/known_misses.txt)"
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed > 0}]
}

exit [tests::main $argv]
