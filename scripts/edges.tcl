# ebb-anchor: edge measurement on ngspice waveform files.
#
# Reads a file that ngspice writes with `wrdata FILE vec1 vec2 ...` after `set wr_singlescale`
# and `set wr_vecnames`: a first line of vector names ("time" first, then the vectors as they
# were named on the wrdata line, for example "v(ref)"), then one row a time point, "time v1 v2
# ...", each value in exponent form ("1.25000000e-09"). Blank lines are skipped.
#
# A rising crossing of a column through a threshold lies between two consecutive rows where the
# value goes from below the threshold (v0 < th) to at or above it (v1 >= th); its time is found
# by linear interpolation between those two rows, t = t0 + (th - v0) * (t1 - t0) / (v1 - v0).
# No hysteresis is applied: a waveform that rings back through the threshold gives one crossing
# for every time that it rises through it, as ngspice's own `meas ... cross` counts them.
#
# Every fault is a Tcl error with a message that names the file and, where there is one, the
# line: a missing or unreadable file, a missing or doubled header, a first column that is not
# "time", a missing column, a row with the wrong number of values or a value that is not a
# finite number, rows out of time order (a time below the one before it; equal times are
# kept), fewer than two rows, and fewer edges than a caller asks for. Nothing is defaulted.
#
# Procs:
#   edges::read_wrdata PATH            -> dict {path names rows columns}; columns is a list of
#                                         value lists, one for each name, in header order
#   edges::column DATA NAME            -> the values of column NAME (error when it is missing)
#   edges::rising DATA NAME THRESHOLD  -> the rising-crossing times of column NAME, in order
#   edges::require COUNT EDGES WHAT    -> EDGES, or an error when it holds fewer than COUNT
#   edges::rising_in_file PATH NAME THRESHOLD COUNT
#                                      -> read, find and require at least COUNT rising edges
#   edges::phase_edges DATA NAME T0 T1 -> for a column that is a phase in cycles (the model's
#                                         v(phi), rising), the times in [T0, T1] where it passes a
#                                         whole number: the rising edges of the clock of that
#                                         phase, linear between rows; an error where the phase
#                                         falls between two rows inside the window by more than
#                                         1e-9 of a cycle (a stopped oscillator's integrator may
#                                         wander by rounding), or where no row lies before T0 or
#                                         after T1

namespace eval edges {
    # One value as ngspice writes it, in decimal or exponent form (no hexadecimal, nan or inf).
    variable num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc edges::fail {msg} {
    return -code error -errorcode {EDGES FAULT} "edges: $msg"
}

proc edges::read_wrdata {path} {
    variable num
    if {![file exists $path]} {
        fail "no such file: $path"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "not a readable file: $path"
    }
    set f [open $path r]
    try {
        fconfigure $f -translation auto
        set text [read $f]
    } finally {
        close $f
    }
    set lines [split $text "\n"]
    set lineno 0
    set names {}
    # The header: the first non-blank line, made of names only.
    foreach line $lines {
        incr lineno
        if {[string trim $line] eq ""} {
            continue
        }
        set names [regexp -all -inline {\S+} $line]
        break
    }
    if {[llength $names] == 0} {
        fail "$path: empty file (no header line of vector names)"
    }
    if {[regexp "^$num\$" [lindex $names 0]]} {
        fail "$path:$lineno: the first line holds numbers, not vector names (write it with `set wr_vecnames`)"
    }
    if {[lindex $names 0] ne "time"} {
        fail "$path:$lineno: the first column is \"[lindex $names 0]\", not \"time\" (not a transient wrdata file)"
    }
    if {[llength $names] < 2} {
        fail "$path:$lineno: the header names no vector beside time"
    }
    set seen {}
    foreach n $names {
        if {[dict exists $seen $n]} {
            fail "$path:$lineno: the column \"$n\" appears twice in the header (write it with `set wr_singlescale`)"
        }
        dict set seen $n 1
    }
    set ncol [llength $names]
    set cols [lrepeat $ncol {}]
    set rows 0
    set tprev {}
    foreach line [lrange $lines $lineno end] {
        incr lineno
        if {[string is space $line]} {
            continue
        }
        # Only the characters of decimal numbers and blanks; once this holds, the row is a
        # proper Tcl list of words, each of which must then be a number.
        if {![regexp {^[-+0-9.eE \t\r]*$} $line]} {
            fail "$path:$lineno: not a number in row: [string trim $line]"
        }
        if {[llength $line] != $ncol} {
            fail "$path:$lineno: [llength $line] values where the header names $ncol: [string trim $line]"
        }
        set i 0
        foreach v $line {
            if {![string is double -strict $v]} {
                fail "$path:$lineno: not a number in row: [string trim $line]"
            }
            lset cols $i end+1 $v
            incr i
        }
        set t [lindex $line 0]
        if {$tprev ne {} && $t < $tprev} {
            fail "$path:$lineno: rows out of time order ($t s after $tprev s)"
        }
        set tprev $t
        incr rows
    }
    if {$rows < 2} {
        fail "$path: $rows data rows; at least two are needed to find a crossing"
    }
    return [dict create path $path names $names rows $rows columns $cols]
}

proc edges::column {data name} {
    set i [lsearch -exact [dict get $data names] $name]
    if {$i < 0} {
        fail "[dict get $data path]: no column \"$name\" (the header names: [join [dict get $data names] {, }])"
    }
    return [lindex [dict get $data columns] $i]
}

proc edges::rising {data name threshold} {
    if {![string is double -strict $threshold]} {
        fail "threshold \"$threshold\" is not a number"
    }
    set th [expr {double($threshold)}]
    set vs [column $data $name]
    set ts [column $data time]
    set out {}
    set t0 [lindex $ts 0]
    set v0 [lindex $vs 0]
    foreach t1 [lrange $ts 1 end] v1 [lrange $vs 1 end] {
        if {$v0 < $th && $v1 >= $th} {
            # v1 > v0 here, so the division is safe; equal times give the crossing at t0.
            lappend out [expr {$t0 + ($th - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $out
}

proc edges::require {count edges what} {
    if {![string is integer -strict $count] || $count < 0} {
        fail "edge count \"$count\" is not a whole number"
    }
    if {[llength $edges] < $count} {
        fail "$what: [llength $edges] rising edges, fewer than the $count needed"
    }
    return $edges
}

proc edges::phase_edges {data name t0 t1} {
    foreach x [list $t0 $t1] {
        if {![string is double -strict $x]} { fail "time \"$x\" is not a number" }
    }
    set ts [column $data time]
    set ps [column $data $name]
    if {!([lindex $ts 0] <= $t0 && [lindex $ts end] >= $t1)} {
        fail "[dict get $data path]: the rows of $name do not cover $t0 to $t1 s"
    }
    set out {}
    set ta [lindex $ts 0]
    set pa [lindex $ps 0]
    foreach tb [lrange $ts 1 end] pb [lrange $ps 1 end] {
        if {$tb >= $t0 && $ta <= $t1} {
            if {$pb < $pa - 1e-9} {
                fail "[dict get $data path]: the phase $name falls from $pa to $pb at $tb s"
            }
            # whole numbers k with pa < k <= pb
            for {set k [expr {floor($pa) + 1}]} {$k <= $pb} {set k [expr {$k + 1}]} {
                set t [expr {$ta + ($k - $pa) * ($tb - $ta) / ($pb - $pa)}]
                if {$t >= $t0 && $t <= $t1} { lappend out $t }
            }
        }
        set ta $tb
        set pa $pb
    }
    return $out
}

proc edges::rising_in_file {path name threshold count} {
    set data [read_wrdata $path]
    return [require $count [rising $data $name $threshold] "$path: column $name through $threshold"]
}
