# ebb-anchor: what a whole `signoff run` cost, bench by bench (the README's run-time table).
#
#   tclsh scripts/run_times.tcl wrap DIR           writes into DIR one wrapper for each program that
#                                                   the benches start (see TOOLS): each runs the
#                                                   program that PATH gave when the wrapper was
#                                                   written, under GNU time, and appends one line,
#                                                   "TOOL WALL USER SYS CWD" (seconds; CWD the
#                                                   folder it ran in), to $EBB_TIMES_LOG
#   tclsh scripts/run_times.tcl table FOLDER LOG    a Markdown table of the run folder FOLDER (a
#                                                   `signoff run`'s, build/signoff/NAME) with the
#                                                   wrappers' LOG of the same run
#
# `make times` is `make test` with DIR first on PATH, then the table of each configuration.
#
# The table: one line a bench (FOLDER/spec/BENCH/WHERE/) and one a planted slip
# (FOLDER/faults/NAME/run/spec/BENCH/WHERE/), where each WHERE folder that holds a run.log (a deck)
# or a command.log (a command) is one run:
#   runs              the number of such folders
#   longest wall      the largest of the runs' wall times: the last change of a file in the run's
#                     folder less the first (signoff writes the deck or the command line there
#                     first and the log last), in minutes
#   wall, summed      their sum
#   processor         USER + SYS of every LOG line whose CWD is a run folder of that line's bench or
#                     a folder under it, in minutes: the programs of TOOLS that the run started
#                     (Tcl, Python and signoff's own work between them are not counted)
# and a last line for LOG's lines under FOLDER but in no run folder (signoff's own extraction,
# DRC, LVS and fault builds). A LOG line that cannot be parsed, a missing FOLDER or LOG, or a FOLDER
# with no run fails: nothing is left out silently.

namespace eval runtimes {
    variable tools {ngspice openvaf verilator iverilog vvp yosys openroad magic netgen klayout}
}

proc runtimes::fail {msg} {
    return -code error -errorcode {RUNTIMES FAULT} "run_times: $msg"
}

# DIR/TOOL for each of TOOLS found on PATH (DIR itself left out of the search).
proc runtimes::wrap {dir} {
    variable tools
    set dir [file normalize $dir]
    file mkdir $dir
    set path [lsearch -all -inline -not -exact [split $::env(PATH) :] $dir]
    set made {}
    foreach t $tools {
        set real ""
        foreach p $path {
            set c [file join $p $t]
            if {[file executable $c] && ![file isdirectory $c]} { set real $c; break }
        }
        if {$real eq ""} continue
        set w [file join $dir $t]
        set f [open $w w]
        puts $f "#!/bin/bash"
        puts $f "# written by scripts/run_times.tcl wrap: $t under GNU time, one line a run to \$EBB_TIMES_LOG"
        puts $f "exec /usr/bin/time -a -o \"\${EBB_TIMES_LOG:?EBB_TIMES_LOG is not set}\" -f \"$t %e %U %S \$PWD\" $real \"\$@\""
        close $f
        file attributes $w -permissions 0755
        lappend made $t
    }
    if {[llength $made] == 0} { fail "none of $tools is on PATH" }
    return $made
}

# LOG's lines as {tool wall user sys cwd}; a line of another form fails.
proc runtimes::read_log {log} {
    if {![file readable $log]} { fail "no log $log" }
    set f [open $log]; set text [read $f]; close $f
    set out {}
    set n 0
    foreach line [split $text "\n"] {
        incr n
        if {[string trim $line] eq ""} continue
        # GNU time's own note on a program that a signal ended or that exited non-zero
        if {[regexp {^(Command (exited with non-zero status|terminated by signal)) } $line]} continue
        if {![regexp {^(\S+) (\S+) (\S+) (\S+) (/.*)$} $line -> tool wall user sys cwd]
            || ![string is double -strict $wall] || ![string is double -strict $user] || ![string is double -strict $sys]} {
            fail "$log line $n: unparsed \"$line\""
        }
        lappend out [list $tool $wall $user $sys [string trimright $cwd /]]
    }
    return $out
}

# The run folders of FOLDER: a list of {group folder wall_s}.
proc runtimes::runs {folder} {
    if {![file isdirectory $folder]} { fail "no run folder $folder" }
    set folder [file normalize $folder]
    set out {}
    set dirs {}
    foreach d [glob -nocomplain -type d -directory $folder spec/*/*] { lappend dirs spec $d }
    foreach d [glob -nocomplain -type d -directory $folder faults/*/run/spec/*/*] { lappend dirs fault $d }
    foreach {kind d} $dirs {
        set log ""
        foreach name {command.log run.log} {
            if {[file exists [file join $d $name]]} { set log [file join $d $name]; break }
        }
        if {$log eq ""} continue
        set parts [file split $d]
        set bench [lindex $parts end-1]
        set group [expr {$kind eq "spec" ? $bench : "fault [lindex $parts end-4] (bench $bench)"}]
        # from the first file that signoff wrote there (the deck, the command line) to the last
        # change of any file in it (the log, as a rule)
        set first ""; set last ""
        foreach f [glob -nocomplain -type f -directory $d *] {
            set t [file mtime $f]
            if {$first eq "" || $t < $first} { set first $t }
            if {$last eq "" || $t > $last} { set last $t }
        }
        lappend out [list $group $d [expr {$last - $first}]]
    }
    if {[llength $out] == 0} { fail "$folder holds no run (spec/BENCH/WHERE with a run.log or command.log)" }
    return $out
}

# The table's rows: a dict group -> {runs longest_s wall_s cpu_s}, with the group "other" for LOG
# lines under FOLDER in no run folder.
proc runtimes::tally {folder log} {
    set folder [file normalize $folder]
    set rows {}
    set where {}
    foreach r [runs $folder] {
        lassign $r group d wall
        if {![dict exists $rows $group]} { dict set rows $group {0 0 0 0.0} }
        lassign [dict get $rows $group] n longest sum cpu
        dict set rows $group [list [incr n] [expr {max($longest, $wall)}] [expr {$sum + $wall}] $cpu]
        dict set where $d $group
    }
    set other 0.0
    foreach line [read_log $log] {
        lassign $line tool wall user sys cwd
        if {$cwd ne $folder && ![string match $folder/* $cwd]} continue
        # the deepest run folder that holds CWD
        set hit ""
        set c $cwd
        while {[string length $c] > [string length $folder]} {
            if {[dict exists $where $c]} { set hit [dict get $where $c]; break }
            set c [file dirname $c]
        }
        if {$hit eq ""} { set other [expr {$other + $user + $sys}]; continue }
        lassign [dict get $rows $hit] n longest sum cpu
        dict set rows $hit [list $n $longest $sum [expr {$cpu + $user + $sys}]]
    }
    dict set rows other [list 0 0 0 $other]
    return $rows
}

proc runtimes::table {folder log} {
    set rows [tally $folder $log]
    set lines [list "| bench | runs | longest wall (min) | wall, summed (min) | processor (min) |" "| --- | --- | --- | --- | --- |"]
    set tot 0.0
    foreach group [lsort [dict keys $rows]] {
        if {$group eq "other"} continue
        lassign [dict get $rows $group] n longest sum cpu
        lappend lines [format "| %s | %d | %.1f | %.1f | %.1f |" $group $n [expr {$longest / 60.0}] [expr {$sum / 60.0}] [expr {$cpu / 60.0}]]
        set tot [expr {$tot + $cpu}]
    }
    set other [lindex [dict get $rows other] 3]
    lappend lines [format "| signoff's own runs outside the benches (extraction, DRC, LVS, builds) |  |  |  | %.1f |" [expr {$other / 60.0}]]
    lappend lines [format "| all of the above |  |  |  | %.1f |" [expr {($tot + $other) / 60.0}]]
    return [join $lines "\n"]
}

proc runtimes::main {argv} {
    try {
        switch -- [lindex $argv 0] {
            wrap {
                if {[llength $argv] != 2} { fail "usage: tclsh scripts/run_times.tcl wrap DIR" }
                puts "run_times: wrapped [join [wrap [lindex $argv 1]] {, }]"
            }
            table {
                if {[llength $argv] != 3} { fail "usage: tclsh scripts/run_times.tcl table FOLDER LOG" }
                puts [table [lindex $argv 1] [lindex $argv 2]]
            }
            default { fail "usage: tclsh scripts/run_times.tcl wrap DIR | table FOLDER LOG" }
        }
    } on error {msg} {
        puts stderr $msg
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [runtimes::main $::argv]
}
