# ebb-anchor: the logic bench's block parameters (tests/cases/char/params_SET.tcl), generated from a
# named run of the characterisation (scripts/char.tcl, char::run, in the model bench) on the netlists
# that the build writes, and checked against them.
#
#   tclsh scripts/logic_params.tcl run SET [--out DIR]   the characterisation at SET's corner, then write
#   tclsh scripts/logic_params.tcl write SET DIR         tests/cases/char/params_SET.tcl from the run DIR
#   tclsh scripts/logic_params.tcl check [FILE ...]      each file (all five sets unless given) against
#                                                        the netlists of the build now
#
# SET is one of the sets that the logic bench reads (lp::sets): tt (1.8 V, 25 C), ss (1.71 V, 125 C),
# ff (1.89 V, -40 C): the sign-off corners as signoff/pll.toml's limits give them; ss_m40 (ss, -40 C,
# 1.71 V) and ff_125 (ff, 125 C, 1.89 V): the VINT reset level's two ends over the specification's
# range. From the project's root, after `make netlists layout pex`.
#
# run: hashes the netlists (lp::netlists, lp::hash), runs
#     signoff sim signoff/pll.toml model --corner C [--at temp=T] -j 1 --out DIR
# (DIR is build/logic_params/SET unless given, emptied first; the characterisation runs two ngspice
# decks side by side, the model bench's own setting), hashes the netlists again and fails if any
# changed during the run, then writes DIR/logic_params_run.txt (the record: set, command, commit,
# whether the working tree held changes, each netlist's hash, processor seconds) and goes on as
# write. The model bench's own verdict does not matter here (at ss -40 C its cold start stops at
# cal_fail): only the characterisation's params.tcl is read, and a run without one fails.
# write: reads DIR/logic_params_run.txt and DIR's one spec/model/*/params.tcl (char::read_params:
# every key of the contract; corner, supply and temperature those of SET), and writes
# tests/cases/char/params_SET.tcl: a header of comment lines, then params.tcl as the run wrote it.
# Every header line starts "# "; its machine-read lines are
#     # logic_params: set SET
#     # logic_params: run DIR                (the run folder, relative to the project's root)
#     # logic_params: commit HASH            (git rev-parse HEAD at the run's start)
#     # logic_params: tree clean|changed     (git status of tracked files at the run's start, the
#                                            generated files tests/cases/char/params_*.tcl aside)
#     # logic_params: netlist PATH SHA256    (one a netlist, lp::netlists' order)
#     # logic_params: body SHA256            (the text after the header)
#     # logic_params: end
# check: a file that is missing, whose header lacks a line or holds one twice or garbled, whose body
# does not hash to its body line, whose parameters do not read (char::read_params) or are not those
# of its set's corner, or whose netlists (the list or any hash) are not the build's now, fails.
#
# The netlists (lp::netlists): build/xschem/*.spice (make netlists), build/vco/ebb_vco.pex.spice (make
# pex: the extraction of ebb_vco that every bench simulates) and spice/ebb_pll_core.spice (the SPICE
# level above the cells, which the characterisation's core decks include). A netlist's hash
# (lp::hash) is the SHA-256 of its lines that the simulator reads: each line with trailing blanks
# and carriage returns cut, blank lines and comment lines (first non-blank character "*") left out,
# lines joined by newlines with one at the end. xschem's first line, "** sch_path: ROOT/xschem/...",
# names the checkout's folder, so the raw files differ between checkouts of the same sources.

package require sha256

source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval lp {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    # SET -> {corner at vdd temp}: the model bench's corner, its --at (or none), and the supply and
    # temperature that the run's params.tcl must hold
    variable sets {
        tt     {tt {} 1.8 25}
        ss     {ss {} 1.71 125}
        ff     {ff {} 1.89 -40}
        ss_m40 {ss temp=-40 1.71 -40}
        ff_125 {ff temp=125 1.89 125}
    }
    variable record logic_params_run.txt
    # what each set is, for the header
    variable what {
        tt     {the typical corner}
        ss     {the slow corner}
        ff     {the fast corner}
        ss_m40 {the VINT reset level's low end over the specification's range}
        ff_125 {the VINT reset level's high end over the specification's range}
    }
}

proc lp::fail {msg} {
    return -code error -errorcode {LOGIC_PARAMS FAULT} "logic_params: $msg"
}

proc lp::set_info {set} {
    variable sets
    if {![dict exists $sets $set]} {
        fail "no set \"$set\" (one of [join [dict keys $sets] {, }])"
    }
    return [dict get $sets $set]
}

proc lp::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $what $path"
    }
    set f [open $path r]
    fconfigure $f -translation binary
    set text [read $f]
    close $f
    return $text
}

proc lp::sha {text} {
    return [sha2::sha256 -hex [encoding convertto utf-8 $text]]
}

# The SHA-256 of a netlist's text as the simulator reads it (see the header).
proc lp::hash_text {text} {
    set keep {}
    foreach line [split $text "\n"] {
        set line [string trimright $line " \t\r"]
        set t [string trimleft $line " \t"]
        if {$t eq "" || [string index $t 0] eq "*"} {
            continue
        }
        lappend keep $line
    }
    if {[llength $keep] == 0} {
        fail "a netlist with no line that is not a comment"
    }
    return [sha "[join $keep \n]\n"]
}

proc lp::hash {path} {
    return [hash_text [read_file $path netlist]]
}

# The netlists' paths relative to ROOT, in order: build/xschem/*.spice sorted, then the extraction and
# the core's SPICE level. A missing one fails (the build has not run).
proc lp::netlists {{top {}}} {
    variable root
    if {$top eq ""} { set top $root }
    set xs [lsort [glob -nocomplain -directory [file join $top build xschem] -tails *.spice]]
    if {[llength $xs] == 0} {
        fail "no netlist in [file join $top build xschem] (make netlists)"
    }
    set out [lmap x $xs {string cat build/xschem/ $x}]
    lappend out build/vco/ebb_vco.pex.spice spice/ebb_pll_core.spice
    foreach p $out {
        if {![file isfile [file join $top $p]]} {
            fail "no netlist $p (make netlists layout pex)"
        }
    }
    return $out
}

# {PATH SHA ...} of the netlists now.
proc lp::hashes {{top {}}} {
    variable root
    if {$top eq ""} { set top $root }
    set out {}
    foreach p [netlists $top] {
        lappend out $p [hash [file join $top $p]]
    }
    return $out
}

proc lp::rel {path} {
    variable root
    set p [file normalize $path]
    if {[string first "$root/" $p] == 0} {
        return [string range $p [expr {[string length $root] + 1}] end]
    }
    return $p
}

# ---------------------------------------------------------------- the run

proc lp::git {args} {
    variable root
    return [string trim [exec git -C $root {*}$args]]
}

proc lp::run {set out} {
    variable root
    variable record
    lassign [set_info $set] corner at
    if {![file executable /usr/bin/time]} { fail "/usr/bin/time (GNU time) is not installed" }
    set before [hashes]
    set commit [git rev-parse HEAD]
    # the generator's own outputs are not inputs of the run
    set changed {}
    foreach line [split [git status --porcelain --untracked-files=no] "\n"] {
        if {$line ne "" && ![string match {*tests/cases/char/params_*.tcl} $line]} {
            lappend changed $line
        }
    }
    set tree [expr {[llength $changed] ? "changed" : "clean"}]
    set dir [file normalize $out]
    file delete -force $dir
    file mkdir [file dirname $dir]
    set cmd [list signoff sim signoff/pll.toml model --corner $corner]
    if {$at ne ""} { lappend cmd --at $at }
    lappend cmd -j 1 --out [rel $dir]
    set tfile "$dir.time"
    file delete -force $tfile
    puts "logic_params: $set: [join $cmd]"
    set here [pwd]
    cd $root
    try {
        set code [catch {exec /usr/bin/time -f {%U %S %e} -o $tfile {*}$cmd >@stdout 2>@stderr} msg]
    } finally {
        cd $here
    }
    if {$code} {
        puts "logic_params: $set: signoff sim exited non-zero ($msg); its params.tcl is read all the same"
    }
    set after [hashes]
    if {$after ne $before} {
        fail "the netlists changed during the run: rerun it"
    }
    set times [lindex [split [string trim [read_file $tfile "GNU time's record"]] "\n"] end]
    if {[llength $times] != 3 || ![string is double -strict [lindex $times 0]]} {
        fail "$tfile: \"$times\" is not GNU time's user, system and wall seconds"
    }
    set cpu [format %.0f [expr {[lindex $times 0] + [lindex $times 1]}]]
    set s "set $set\ncommand [join $cmd]\ncommit $commit\ntree $tree\ncpu_s $cpu\nwall_s [format %.0f [lindex $times 2]]\n"
    foreach {p h} $before {
        append s "netlist $p $h\n"
    }
    set f [open [file join $dir $record] w]
    puts -nonewline $f $s
    close $f
    return [write $set $dir]
}

proc lp::said {w} {
    lassign $w dest r
    puts "logic_params: wrote [rel $dest] (set [dict get $r set], [dict get $r cpu_s] processor seconds, [dict get $r wall_s] s wall)"
}

# The record of a run: a dict set command commit tree cpu_s wall_s netlists {PATH SHA ...}.
proc lp::read_record {dir} {
    variable record
    set path [file join $dir $record]
    set text [read_file $path "the run's record"]
    set r [dict create netlists {}]
    foreach line [split [string trim $text] "\n"] {
        if {![regexp {^(\S+) (.+)$} $line -> k v]} {
            fail "$path: \"$line\" is not a key and a value"
        }
        if {$k eq "netlist"} {
            if {[llength $v] != 2 || ![regexp {^[0-9a-f]{64}$} [lindex $v 1]]} {
                fail "$path: \"$line\" is not a netlist and its hash"
            }
            dict lappend r netlists {*}$v
        } elseif {[dict exists $r $k]} {
            fail "$path: $k twice"
        } else {
            dict set r $k $v
        }
    }
    foreach k {set command commit tree cpu_s wall_s} {
        if {![dict exists $r $k]} { fail "$path: no $k" }
    }
    if {[dict size [dict get $r netlists]] == 0} { fail "$path: no netlist" }
    return $r
}

# The one params.tcl of a model bench's run folder.
proc lp::run_params {dir} {
    set found [glob -nocomplain [file join $dir spec model * params.tcl]]
    if {[llength $found] != 1} {
        fail "$dir holds [llength $found] params.tcl under spec/model/ (one expected: the characterisation's)"
    }
    return [lindex $found 0]
}

proc lp::check_corner {p set what} {
    lassign [set_info $set] corner at vdd temp
    if {[dict get $p corner] ne $corner} {
        fail "$what: corner [dict get $p corner], set $set is $corner's"
    }
    foreach {k want} [list vdd $vdd temp $temp] {
        set v [dict get $p $k]
        if {![string is double -strict $v] || abs($v - $want) > 1e-6} {
            fail "$what: $k $v, set $set is at $want"
        }
    }
}

proc lp::header {set dir r ppath} {
    variable root
    variable what
    lassign [set_info $set] corner at vdd temp
    set c [string range [dict get $r commit] 0 6]
    set tree [dict get $r tree]
    set s ""
    append s "# Generated by scripts/logic_params.tcl (write $set [rel $dir]): the logic bench's block\n"
    append s "# parameters at [dict get $what $set]; a copy of the params.tcl that\n"
    append s "# scripts/char.tcl (char::run) wrote in the model bench at $corner, $temp C, $vdd V, run as\n"
    append s "#   [dict get $r command]\n"
    append s "# at commit $c ([expr {$tree eq "clean" ? "no change to tracked files" : "with changes to tracked files not committed"}]):\n"
    append s "# [rel $ppath].\n"
    append s "# Source: the characterisation's decks on ebb_vco as extracted (build/vco/ebb_vco.pex.spice) and the\n"
    append s "# other blocks' schematics (build/xschem/), at the corner's models.\n"
    append s "# The netlists that it ran on are listed below, each with the SHA-256 of its lines that the\n"
    append s "# simulator reads (comments and blank lines left out: lp::hash); tests/test_logic_params.tcl and\n"
    append s "# the logic bench fail when the build's netlists are not these. A generated file, committed as a\n"
    append s "# test input: do not edit; rerun the generator (tclsh scripts/logic_params.tcl run $set).\n"
    append s "# logic_params: set $set\n"
    append s "# logic_params: run [rel $dir]\n"
    append s "# logic_params: commit [dict get $r commit]\n"
    append s "# logic_params: tree $tree\n"
    foreach {p h} [dict get $r netlists] {
        append s "# logic_params: netlist $p $h\n"
    }
    return $s
}

proc lp::write {set dir {dest {}}} {
    variable root
    set_info $set
    set dir [file normalize $dir]
    set r [read_record $dir]
    if {[dict get $r set] ne $set} {
        fail "$dir is a run of set [dict get $r set], not $set"
    }
    set ppath [run_params $dir]
    set p [char::read_params $ppath]
    check_corner $p $set [rel $ppath]
    set body [read_file $ppath params.tcl]
    set text [header $set $dir $r $ppath]
    append text "# logic_params: body [sha $body]\n# logic_params: end\n" $body
    if {$dest eq ""} {
        set dest [file join $root tests cases char params_$set.tcl]
    }
    set f [open $dest w]
    fconfigure $f -translation binary
    puts -nonewline $f $text
    close $f
    return [list $dest $r]
}

# ---------------------------------------------------------------- the check

# The header of a generated file: a dict set run commit tree netlists {PATH SHA ...} body SHA, and
# the text after the header (bodytext).
proc lp::parse {path} {
    set text [read_file $path "parameter file"]
    set lines [split $text "\n"]
    set r [dict create netlists {}]
    set i 0
    set ended 0
    foreach line $lines {
        incr i
        if {[string index $line 0] ne "#"} {
            fail "$path:$i: the header ends before its line \"# logic_params: end\""
        }
        if {![string match "# logic_params:*" $line]} {
            continue
        }
        if {$line eq "# logic_params: end"} {
            set ended 1
            break
        }
        if {![regexp {^# logic_params: (set|run|commit|tree|netlist|body) (\S+(?: \S+)?)$} $line -> k v]} {
            fail "$path:$i: \"$line\" does not parse"
        }
        switch -- $k {
            set { set ok [regexp {^[a-z0-9_]+$} $v] }
            run { set ok [regexp {^\S+$} $v] }
            commit { set ok [regexp {^[0-9a-f]{40}$} $v] }
            tree { set ok [expr {$v in {clean changed}}] }
            body { set ok [regexp {^[0-9a-f]{64}$} $v] }
            netlist { set ok [regexp {^\S+ [0-9a-f]{64}$} $v] }
        }
        if {!$ok} {
            fail "$path:$i: \"$line\" is garbled"
        }
        if {$k eq "netlist"} {
            lassign $v np nh
            if {[dict exists [dict get $r netlists] $np]} {
                fail "$path:$i: netlist $np twice"
            }
            dict set r netlists $np $nh
        } elseif {[dict exists $r $k]} {
            fail "$path:$i: $k twice"
        } else {
            dict set r $k $v
        }
    }
    if {!$ended} {
        fail "$path: no line \"# logic_params: end\" (not a file of scripts/logic_params.tcl)"
    }
    foreach k {set run commit tree body} {
        if {![dict exists $r $k]} { fail "$path: no header line \"# logic_params: $k ...\"" }
    }
    if {[dict size [dict get $r netlists]] == 0} { fail "$path: no header line \"# logic_params: netlist ...\"" }
    dict set r bodytext [join [lrange $lines $i end] "\n"]
    return $r
}

# Checks one generated file against its set and the netlists {PATH SHA ...} (the build's now unless
# given); returns its parameters (char::read_params).
proc lp::check {path {now {}}} {
    if {$now eq ""} { set now [hashes] }
    set r [parse $path]
    set set [dict get $r set]
    set_info $set
    set want "params_$set.tcl"
    if {[file tail $path] ne $want} {
        fail "$path holds set $set (its file is $want)"
    }
    if {[sha [dict get $r bodytext]] ne [dict get $r body]} {
        fail "$path: its parameters are not the text that the generator wrote (the body's hash differs): regenerate, do not edit"
    }
    set p [char::read_params $path]
    check_corner $p $set $path
    set had [dict get $r netlists]
    set miss {}
    foreach {np nh} $now {
        if {![dict exists $had $np]} {
            lappend miss "$np is not among its netlists"
        } elseif {[dict get $had $np] ne $nh} {
            lappend miss "$np differs"
        }
    }
    foreach np [dict keys $had] {
        if {![dict exists $now $np]} {
            lappend miss "its netlist $np is not the build's"
        }
    }
    if {[llength $miss]} {
        fail "$path was made from other netlists than the build's now ([join $miss {; }]): rerun tclsh scripts/logic_params.tcl run $set"
    }
    return $p
}

proc lp::main {argv} {
    variable root
    variable sets
    set cmd [lindex $argv 0]
    set args [lrange $argv 1 end]
    switch -- $cmd {
        run {
            if {[llength $args] ni {1 3} || ([llength $args] == 3 && [lindex $args 1] ne "--out")} {
                fail "usage: run SET \[--out DIR\]"
            }
            set set [lindex $args 0]
            set_info $set
            set out [expr {[llength $args] == 3 ? [lindex $args 2] : [file join $root build logic_params $set]}]
            said [run $set $out]
        }
        write {
            if {[llength $args] != 2} { fail "usage: write SET DIR" }
            said [write {*}$args]
        }
        check {
            set files $args
            if {[llength $files] == 0} {
                set files [lmap s [dict keys $sets] {file join $root tests cases char params_$s.tcl}]
            }
            set now [hashes]
            foreach path $files {
                check $path $now
                puts "logic_params: [rel $path]: the build's netlists"
            }
        }
        default {
            fail "usage: tclsh scripts/logic_params.tcl run SET \[--out DIR\] | write SET DIR | check \[FILE ...\]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lp::main $argv} msg]} {
        puts stderr "ERROR: $msg"
        exit 1
    }
}
