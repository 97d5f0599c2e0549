# ebb-anchor logic bench: the measurements and parsers that benches/logic.tcl uses (namespace
# logicb), kept apart so that tests/test_logic.tcl can test each against known answers.
#
# Inputs:
#   - the controller's lines in an ngspice log: every line of model/ebb_ctrl_cosim.v's host starts
#     "ebb_ctrl_cosim: cycle C " (ngspice's own progress text may come before it on the same line);
#   - waveform files of ngspice's wrdata (scripts/edges.tcl reads them), whose controller columns
#     are 0/1 V levels (the model's dac_bridges) and whose v(ref) swings 0..VDD;
#   - the Icarus reset test's output and the directed test's (benches/logic/reset_tb.sv,
#     benches/logic/directed_tb.sv);
#   - the bench's list of known misses (benches/logic/known_misses.txt).
# Every fault is a Tcl error naming the file (and line where there is one): a missing file, a
# controller line that does not parse, no controller line at all, a missing column, a time
# outside the waveform, a reset-test output without exactly one count, a directed-test output
# whose summary is missing or does not match its case lines, a miss listed without a reason or
# twice. Nothing is defaulted.
#
# Procs:
#   logicb::cosim_parse PATH        -> list of dicts, one a controller line, in order; every dict
#                                      has cycle and kind, and by kind:
#                                        start, done: case
#                                        write, read: addr, data (integers)
#                                        search:      band, count
#                                        timeout:     band, slow (0 or 1)
#                                        state:       vint_rst pfd_en locked lol cal_fail band n icpi icpp
#   logicb::pick LINES KIND ?KEY VALUE ...? -> the lines of KIND whose KEYs equal the VALUEs
#   logicb::row_at DATA T           -> index of the first row at or after time T
#   logicb::value_at DATA NAME T    -> column NAME at time T, linear between rows
#   logicb::level DATA NAME T       -> 0 or 1: a 0/1 V column at time T against 0.5 V
#   logicb::word DATA NAMES T       -> the integer that the 0/1 V columns NAMES (MSB first) hold at T
#   logicb::changes DATA NAME       -> {{t0 v0} {t1 v1} ...}: a 0/1 V column's level at the first row
#                                      and the time (interpolated at 0.5 V) and new level of each change
#   logicb::word_changes DATA NAMES -> {{t w} ...}: the word at the first row, then at each row where
#                                      it differs from the row before (its time)
#   logicb::unclean DATA NAMES TIMES -> the number of (time, column) pairs at which a 0/1 V column is
#                                      more than 0.05 V from both 0 and 1
#   logicb::edges_after DATA NAME TH TMIN -> the rising crossings of column NAME through TH after
#                                      TMIN (REF's, from rst_n's rise: the host's cycle c is the
#                                      c-th of them, counting from 0)
#   logicb::offsets REFS FBS        -> for each time in REFS, the nearest time in FBS less it (both
#                                      ascending; FBS not empty): the REF-to-FB offsets
#   logicb::nearest_band PARAMS FTARGET VINT -> {band dist band2 dist2}: the band whose model
#                                      frequency at VINT (model::freq) is nearest FTARGET, its
#                                      distance (Hz), and the next nearest with its distance
#   logicb::band_rule PARAMS BAND FTARGET VINT W
#                                   -> {} when BAND is the band search's rule for FTARGET at the
#                                      reset VINT: the band nearest FTARGET (model::freq at VINT),
#                                      or the next nearest when the two distances differ by less
#                                      than two counts of the window (a count of fb/2 edges over W
#                                      REF cycles is 2 FTARGET / W in frequency); else the reason
#   logicb::reset_count TEXT        -> the N of the one line "reset_unknown_outputs = N"
#   logicb::reset_stopped_count TEXT -> the N of the one line "reset_clocks_stopped_wrong = N"
#   logicb::directed_parse TEXT     -> list of dicts {name pass why}, one a line "directed: case
#                                      NAME PASS" or "directed: case NAME FAIL: why", in order;
#                                      "directed_cases = C" and "directed_failures = F" must each be
#                                      printed once and equal the count of case lines and of FAIL
#                                      lines; a case name twice, a case line that does not parse,
#                                      or no case line fails
#   logicb::known_misses PATH       -> dict NAME -> reason, from lines "NAME reason" (blank lines
#                                      and lines starting with # skipped)
#   logicb::rtl_param TEXT NAME     -> the default of "parameter int NAME = VALUE" in SystemVerilog
#                                      text (one such line, a decimal integer)

namespace eval logicb {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc logicb::fail {msg} {
    return -code error -errorcode {LOGICB FAULT} "logic bench: $msg"
}

proc logicb::cosim_parse {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set f [open $path r]
    fconfigure $f -translation auto
    set text [read $f]
    close $f
    set out {}
    set lineno 0
    set st {vint_rst ([01]) pfd_en ([01]) locked ([01]) lol ([01]) cal_fail ([01]) band ([0-7]) n ([0-9]+) icpi ([0-9]+) icpp ([0-9]+)}
    foreach line [split $text "\n"] {
        incr lineno
        set at [string first "ebb_ctrl_cosim:" $line]
        if {$at < 0} {
            continue
        }
        set rest [string trim [string range $line [expr {$at + 15}] end]]
        if {![regexp {^cycle ([0-9]+) (.*)$} $rest -> cyc body]} {
            fail "$path:$lineno: a controller line without its cycle: \"$rest\""
        }
        set d [dict create cycle [scan $cyc %d]]
        if {[regexp {^case ([0-9]+) (start|done)$} $body -> c kind]} {
            dict set d kind $kind
            dict set d case [scan $c %d]
        } elseif {[regexp {^(write|read) 0x([0-9a-fA-F]) = 0x([0-9a-fA-F]{2})$} $body -> kind a v]} {
            dict set d kind $kind
            dict set d addr [scan $a %x]
            dict set d data [scan $v %x]
        } elseif {[regexp {^search band ([0-7]) count ([0-9]+)$} $body -> b c]} {
            dict set d kind search
            dict set d band [scan $b %d]
            dict set d count [scan $c %d]
        } elseif {[regexp {^timeout band ([0-7]) slow ([01])$} $body -> b w]} {
            dict set d kind timeout
            dict set d band [scan $b %d]
            dict set d slow [scan $w %d]
        } elseif {[regexp "^$st\$" $body -> v p l o c b n i j]} {
            dict set d kind state
            foreach k {vint_rst pfd_en locked lol cal_fail band n icpi icpp} x [list $v $p $l $o $c $b $n $i $j] {
                dict set d $k [scan $x %d]
            }
        } else {
            fail "$path:$lineno: a controller line that does not parse: \"$rest\""
        }
        lappend out $d
    }
    if {[llength $out] == 0} {
        fail "$path holds no line of the controller (ebb_ctrl_cosim:)"
    }
    return $out
}

proc logicb::pick {lines kind args} {
    set out {}
    foreach d $lines {
        if {[dict get $d kind] ne $kind} {
            continue
        }
        set ok 1
        foreach {k v} $args {
            if {![dict exists $d $k] || [dict get $d $k] != $v} {
                set ok 0
                break
            }
        }
        if {$ok} {
            lappend out $d
        }
    }
    return $out
}

# ---- the waveform (a dict of edges::read_wrdata)

proc logicb::times {data} {
    return [lindex [dict get $data columns] 0]
}

proc logicb::row_at {data t} {
    set ts [times $data]
    set n [llength $ts]
    if {$t < [lindex $ts 0] || $t > [lindex $ts end]} {
        fail "[dict get $data path]: time $t s is outside the run ([lindex $ts 0] to [lindex $ts end] s)"
    }
    set lo 0
    set hi [expr {$n - 1}]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $ts $mid] < $t} {
            set lo [expr {$mid + 1}]
        } else {
            set hi $mid
        }
    }
    return $lo
}

proc logicb::value_at {data name t} {
    set col [edges::column $data $name]
    set ts [times $data]
    set i [row_at $data $t]
    set t1 [lindex $ts $i]
    set v1 [lindex $col $i]
    if {$i == 0 || $t1 == $t} {
        return $v1
    }
    set t0 [lindex $ts [expr {$i - 1}]]
    set v0 [lindex $col [expr {$i - 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc logicb::level {data name t} {
    expr {[value_at $data $name $t] >= 0.5 ? 1 : 0}
}

proc logicb::word {data names t} {
    set w 0
    foreach n $names {
        set w [expr {2 * $w + [level $data $n $t]}]
    }
    return $w
}

proc logicb::changes {data name} {
    set col [edges::column $data $name]
    set ts [times $data]
    set prev [expr {[lindex $col 0] >= 0.5 ? 1 : 0}]
    set out [list [list [lindex $ts 0] $prev]]
    set v0 [lindex $col 0]
    set t0 [lindex $ts 0]
    foreach t [lrange $ts 1 end] v [lrange $col 1 end] {
        set lv [expr {$v >= 0.5 ? 1 : 0}]
        if {$lv != $prev} {
            set tc [expr {$v == $v0 ? $t : $t0 + (0.5 - $v0) * ($t - $t0) / ($v - $v0)}]
            lappend out [list $tc $lv]
            set prev $lv
        }
        set v0 $v
        set t0 $t
    }
    return $out
}

proc logicb::word_changes {data names} {
    set cols {}
    foreach n $names {
        lappend cols [edges::column $data $n]
    }
    set ts [times $data]
    set out {}
    set prev -1
    for {set i 0} {$i < [llength $ts]} {incr i} {
        set w 0
        foreach c $cols {
            set w [expr {2 * $w + ([lindex $c $i] >= 0.5 ? 1 : 0)}]
        }
        if {$w != $prev} {
            lappend out [list [lindex $ts $i] $w]
            set prev $w
        }
    }
    return $out
}

proc logicb::unclean {data names times} {
    set bad 0
    foreach t $times {
        foreach n $names {
            set v [value_at $data $n $t]
            if {abs($v) > 0.05 && abs($v - 1.0) > 0.05} {
                incr bad
            }
        }
    }
    return $bad
}

proc logicb::edges_after {data name th tmin} {
    set out {}
    foreach t [edges::rising $data $name $th] {
        if {$t > $tmin} {
            lappend out $t
        }
    }
    return $out
}

proc logicb::offsets {refs fbs} {
    if {[llength $fbs] == 0} {
        fail "no FB edge to measure REF-to-FB offsets against"
    }
    set out {}
    set j 0
    set n [llength $fbs]
    foreach t $refs {
        while {$j + 1 < $n && [lindex $fbs [expr {$j + 1}]] <= $t} {
            incr j
        }
        set best [expr {[lindex $fbs $j] - $t}]
        if {$j + 1 < $n} {
            set d [expr {[lindex $fbs [expr {$j + 1}]] - $t}]
            if {abs($d) < abs($best)} {
                set best $d
            }
        }
        lappend out $best
    }
    return $out
}

# ---- expectations from the parameters

proc logicb::nearest_band {params ftarget vint} {
    set fits [model::fits $params]
    set ds {}
    for {set b 0} {$b < 8} {incr b} {
        lappend ds [list $b [expr {abs([model::freq $params $b $vint {} $fits] - $ftarget)}]]
    }
    set ds [lsort -real -index 1 $ds]
    return [concat [lindex $ds 0] [lindex $ds 1]]
}

proc logicb::band_rule {params band ftarget vint w} {
    lassign [nearest_band $params $ftarget $vint] b1 d1 b2 d2
    if {$band == $b1} {
        return {}
    }
    set two [expr {2.0 * 2.0 * $ftarget / $w}]
    if {$band == $b2 && $d2 - $d1 < $two} {
        return {}
    }
    return "band $band, but band $b1 is nearest [format %.4g [expr {$ftarget / 1e6}]] MHz at VINT [format %.4g $vint] V (off by [format %.4g [expr {$d1 / 1e6}]] MHz; band $b2 by [format %.4g [expr {$d2 / 1e6}]] MHz; two counts are [format %.4g [expr {$two / 1e6}]] MHz)"
}

# ---- the reset test's output

proc logicb::reset_count {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^reset_unknown_outputs\s*=\s*(.*)$} [string trim $line] -> v]} {
            if {![string is integer -strict $v] || $v < 0} {
                fail "the reset test printed \"[string trim $line]\": not a count"
            }
            lappend found $v
        }
    }
    if {[llength $found] != 1} {
        fail "the reset test printed [llength $found] lines reset_unknown_outputs = N (one expected)"
    }
    return [lindex $found 0]
}

proc logicb::reset_stopped_count {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^reset_clocks_stopped_wrong\s*=\s*(.*)$} [string trim $line] -> v]} {
            if {![string is integer -strict $v] || $v < 0} {
                fail "the reset test printed \"[string trim $line]\": not a count"
            }
            lappend found $v
        }
    }
    if {[llength $found] != 1} {
        fail "the reset test printed [llength $found] lines reset_clocks_stopped_wrong = N (one expected)"
    }
    return [lindex $found 0]
}

# ---- the directed test's output

proc logicb::directed_parse {text} {
    set out {}
    set names {}
    set nfail 0
    set sums {}
    set lineno 0
    foreach line [split $text "\n"] {
        incr lineno
        set line [string trimright $line]
        if {[regexp {^(directed_cases|directed_failures)\s*=\s*(.*)$} $line -> key v]} {
            if {![string is integer -strict $v] || $v < 0} {
                fail "the directed test printed \"$line\" (line $lineno): not a count"
            }
            if {[dict exists $sums $key]} {
                fail "the directed test printed $key twice"
            }
            dict set sums $key $v
            continue
        }
        if {![string match "directed: case *" $line]} {
            continue
        }
        if {[regexp {^directed: case (\S+) PASS$} $line -> name]} {
            set d [dict create name $name pass 1 why {}]
        } elseif {[regexp {^directed: case (\S+) FAIL:\s*(\S.*)$} $line -> name why]} {
            set d [dict create name $name pass 0 why $why]
            incr nfail
        } else {
            fail "the directed test's line $lineno does not parse: \"$line\""
        }
        if {$name in $names} {
            fail "the directed test printed case $name twice"
        }
        lappend names $name
        lappend out $d
    }
    foreach key {directed_cases directed_failures} {
        if {![dict exists $sums $key]} {
            fail "the directed test printed no line $key = N"
        }
    }
    if {[llength $out] == 0} {
        fail "the directed test printed no case line"
    }
    if {[dict get $sums directed_cases] != [llength $out]} {
        fail "the directed test printed directed_cases = [dict get $sums directed_cases] but [llength $out] case lines"
    }
    if {[dict get $sums directed_failures] != $nfail} {
        fail "the directed test printed directed_failures = [dict get $sums directed_failures] but $nfail FAIL lines"
    }
    return $out
}

# ---- the list of known misses

proc logicb::known_misses {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set out {}
    set lineno 0
    foreach line [split $text "\n"] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            fail "$path:$lineno: \"$line\" is not a case name and a reason"
        }
        if {[dict exists $out $name]} {
            fail "$path:$lineno: $name is listed twice"
        }
        dict set out $name $reason
    }
    return $out
}

# ---- a parameter's default in the RTL

proc logicb::rtl_param {text name} {
    set found [regexp -all -inline -line "^\\s*parameter\\s+int\\s+$name\\s*=\\s*(\\S+?)\\s*,?\\s*(//.*)?\$" $text]
    if {[llength $found] != 3} {
        fail "[expr {[llength $found] / 3}] lines \"parameter int $name = ...\" (one expected)"
    }
    set v [lindex $found 1]
    if {![string is integer -strict $v]} {
        fail "parameter $name = \"$v\": not a decimal integer"
    }
    return $v
}
