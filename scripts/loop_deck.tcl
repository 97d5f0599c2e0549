# ebb-anchor: the transistor loop deck (benches/loop.sp) as a deck of one run, with options.
#
#   source scripts/loop_deck.tcl
#   loopdeck::text CTX OPTIONS        -> the deck's text
#   loopdeck::write PATH CTX OPTIONS  -> PATH, that text written there
#   loopdeck::run DIR DECK WHAT       -> the log DIR/NAME.log of ngspice -b DECK run in DIR (one
#                                        thread), judged as the characterisation judges its decks
#                                        (char::log_errors); a failed run or an error line fails
#
# The deck is benches/loop.sp made a deck of the run as the loop bench makes it (char::vco_deck:
# the corner's header, the netlist of $SIGNOFF_NETLIST and the root buffer's kit cell in place of
# its .include lines, the corner's vdd from the header; CTX is char::context's), then OPTIONS, a
# dict of option -> value (numbers, SI units; fine_windows a list of numbers), set in it. One deck
# text serves the loop bench (no options: benches/model.tcl loop), the supply bench
# (benches/supply.tcl) and the sweep over N (scripts/sweep_n.tcl): the open-loop passes that find
# the preset band, VINT and REF's phase (each stopped at FB's fourth rising edge), and the
# vectors saved, are loop.sp's own in all three.
#
# Each option sets the lines of loop.sp named here, and each of those must be found exactly once
# (a .param value by its name on a .param line, a control vector by its "let NAME = VALUE" line):
#   icpi, icpp               .param icpi, icpp            the pump words
#   n_start                  let nstart_c                 N from the main run's start (and in
#                                                          pass 3); a whole number, 4 to 8
#   n_end                    let nend_c                   N after t_nstep; 4 to 8, at least n_start
#   t_nstep                  .param t_nstep               the N step's time (s); a deck with no N
#                                                          step puts it after tstop, so that the N
#                                                          pins' PWL corners (breakpoints) fall
#                                                          outside the run
#   ref_lead                 .param ref_lead, let lead_c  REF's lead on the feedback edge (s)
#   tstop, tmeas             .param tstop, tmeas and let tstop_c, tmeas_c   (s)
#   dvdd, t_vup, t_vdown, t_vrise   .param                the step of the IP's supply
#   tstep                    let tstep_c                  the bound on the time step (s) of every
#                                                          pass and the main run (loop.sp's 25 ps:
#                                                          50 steps of the 800 MHz cycle); above 0,
#                                                          at most 100 ps
#   fine_step, fine_windows  the line "* grid: none"      a bound on the time step in windows:
#                                                          a bench-only source Vgrid (0 V, on a
#                                                          node of its own) whose PWL has a corner
#                                                          every fine_step (s) through each window
#                                                          of fine_windows (start and end times,
#                                                          s, in increasing order); ngspice takes
#                                                          no step across a corner. The two come
#                                                          together.
# Any other option, a value that is not a number, or a line that is not found exactly once is an
# error (LOOPDECK FAULT); nothing is defaulted. The grid costs about one time point a picosecond
# inside its windows: after each corner ngspice cuts the step to a tenth of the last one and
# grows it again.

if {[info commands char::vco_deck] eq ""} {
    source [file join [file dirname [file normalize [info script]]] char.tcl]
}

namespace eval loopdeck {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    # option -> {.param names} {control vectors}
    variable table {
        icpi     {icpi {}}
        icpp     {icpp {}}
        n_start  {{} nstart_c}
        n_end    {{} nend_c}
        t_nstep  {t_nstep {}}
        ref_lead {ref_lead lead_c}
        tstop    {tstop tstop_c}
        tmeas    {tmeas tmeas_c}
        dvdd     {dvdd {}}
        t_vup    {t_vup {}}
        t_vdown  {t_vdown {}}
        t_vrise  {t_vrise {}}
        tstep    {{} tstep_c}
    }
}

proc loopdeck::fail {msg} {
    return -code error -errorcode {LOOPDECK FAULT} "loop_deck: $msg"
}

# TEXT with the value of .param NAME set to VALUE (one .param line holds NAME=...).
proc loopdeck::set_param {text name value} {
    set lines [split $text "\n"]
    set hits 0
    set out {}
    foreach line $lines {
        if {[regexp {^\.param\s} $line] && [regexp "\\m$name=\\S+" $line]} {
            incr hits
            regsub "\\m$name=\\S+" $line "$name=$value" line
        }
        lappend out $line
    }
    if {$hits != 1} {
        fail "benches/loop.sp: $hits .param lines hold $name= (one expected)"
    }
    return [join $out "\n"]
}

# TEXT with the control line "let NAME = ..." set to VALUE (exactly one such line).
proc loopdeck::set_let {text name value} {
    set lines [split $text "\n"]
    set hits 0
    set out {}
    foreach line $lines {
        if {[regexp "^let $name = \\S+\\s*\$" $line]} {
            incr hits
            set line "let $name = $value"
        }
        lappend out $line
    }
    if {$hits != 1} {
        fail "benches/loop.sp: $hits control lines \"let $name = ...\" (one expected)"
    }
    return [join $out "\n"]
}

# The deck's text with OPTIONS set in TEXT (loop.sp's text, or a deck made from it).
proc loopdeck::apply {text options} {
    variable table
    # the time-step grid's two options are read apart from the table's
    set grid {}
    foreach {name value} $options {
        if {$name in {fine_step fine_windows}} {
            if {[dict exists $grid $name]} { fail "option $name given twice" }
            dict set grid $name $value
            continue
        }
        if {![dict exists $table $name]} {
            fail "unknown option \"$name\" (the options are [join [dict keys $table] {, }], fine_step, fine_windows)"
        }
        if {![string is double -strict $value]} {
            fail "option $name: \"$value\" is not a number"
        }
        if {$name in {n_start n_end icpi icpp}} {
            if {![string is integer -strict $value]} {
                fail "option $name: \"$value\" is not a whole number"
            }
        }
        if {$name eq "tstep" && !($value > 0 && $value <= 100e-12)} {
            fail "option tstep: $value s is not a step bound above 0 and at most 100 ps"
        }
        if {$name in {n_start n_end} && ($value < 4 || $value > 8)} {
            fail "option $name: $value is outside the divider's 4 to 8"
        }
        if {$name in {icpi icpp} && ($value < 0 || $value > 15)} {
            fail "option $name: $value is not a 4-bit word"
        }
        lassign [dict get $table $name] param vec
        set v [format %.6g $value]
        if {$param ne ""} { set text [set_param $text $param $v] }
        if {$vec ne ""} { set text [set_let $text $vec $v] }
    }
    if {[dict size $grid] > 0} {
        set text [set_grid $text $grid]
    }
    # the deck's N from the main run's start and after t_nstep, as now set
    foreach vec {nstart_c nend_c} {
        if {![regexp -line "^let $vec = (\\S+)\\s*\$" $text - n($vec)]} {
            fail "benches/loop.sp: no control line \"let $vec = ...\""
        }
    }
    set ns $n(nstart_c)
    set ne $n(nend_c)
    if {$ne < $ns} {
        fail "n_end ($ne) is below n_start ($ns): the deck's band rule takes n_end's VINT as the higher"
    }
    return $text
}

# TEXT with its line "* grid: none" (exactly one) replaced by the bench-only source Vgrid, whose
# PWL has a corner every fine_step (s) from the start of each window of fine_windows (a list of
# start and end times, s, in order, windows apart) to its end: ngspice makes each corner a
# breakpoint and takes no step across one, so that no step there exceeds fine_step. Vgrid's value
# is 0 V throughout and it drives no node but its own.
proc loopdeck::set_grid {text grid} {
    foreach name {fine_step fine_windows} {
        if {![dict exists $grid $name]} {
            fail "option $name is missing (fine_step and fine_windows come together)"
        }
    }
    set h [dict get $grid fine_step]
    set ws [dict get $grid fine_windows]
    if {![string is double -strict $h] || !($h > 0)} {
        fail "option fine_step: \"$h\" is not a positive number"
    }
    if {[llength $ws] == 0 || [llength $ws] % 2 != 0} {
        fail "option fine_windows: \"$ws\" is not a list of window starts and ends"
    }
    set prev {}
    foreach t $ws {
        if {![string is double -strict $t] || $t < 0} {
            fail "option fine_windows: \"$t\" is not a time at or after 0"
        }
        if {$prev ne {} && !($t > $prev)} {
            fail "option fine_windows: the times \"$ws\" are not in increasing order"
        }
        set prev $t
    }
    set corners {}
    foreach {t0 t1} $ws {
        set n [expr {int(ceil(($t1 - $t0) / $h - 1e-9))}]
        for {set k 0} {$k <= $n} {incr k} {
            lappend corners [format %.9e [expr {$k < $n ? $t0 + $k * $h : $t1}]]
        }
    }
    if {[llength $corners] > 100000} {
        fail "the grid would have [llength $corners] corners (at most 100000)"
    }
    set src "* grid: corners every [format %g $h] s through [join [lmap {a b} $ws {format {%g to %g s} $a $b}] {, }]\nVgrid grid 0 pwl("
    set line ""
    foreach c $corners {
        set pair "$c 0"
        if {[string length $line] + [string length $pair] > 90} {
            append src "$line\n+ "
            set line ""
        }
        append line [expr {$line eq "" ? "" : " "}] $pair
    }
    append src "$line)"
    set lines [split $text "\n"]
    set hits [lsearch -all -exact $lines "* grid: none"]
    if {[llength $hits] != 1} {
        fail "benches/loop.sp: [llength $hits] lines \"* grid: none\" (one expected)"
    }
    return [join [lreplace $lines [lindex $hits 0] [lindex $hits 0] $src] "\n"]
}

proc loopdeck::text {ctx options} {
    variable root
    set text [char::read_text [file join $root benches loop.sp] "the transistor loop deck"]
    return [apply [char::vco_deck $text $ctx] $options]
}

proc loopdeck::write {path ctx options} {
    set f [open $path w]
    puts -nonewline $f [text $ctx $options]
    close $f
    return $path
}

proc loopdeck::run {dir deck what} {
    set log [file join $dir [file rootname $deck].log]
    if {[catch {exec sh -c "cd '$dir' && exec ngspice -b '$deck' > '[file tail $log]' 2>&1"} msg]} {
        fail "$what: the ngspice run failed: $msg; see $log"
    }
    foreach err [char::log_errors [char::read_text $log "$what's log"]] {
        fail "$what: $err"
    }
    return $log
}
