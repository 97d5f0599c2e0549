# ebb-anchor: the model bench at the process corners that CI does not run (make skew), recorded in
# a generated result file (docs/skew.md).
#
#   tclsh scripts/skew.tcl run [--points sf_m40,...] [--jobs 2] [--out build/skew] [--doc docs/skew.md]
#
# The points: the skewed process corners sf and fs at both ends of the temperature range, and ss at
# its cold end (CI runs the model bench at tt 25 C, ss 125 C and ff -40 C alone):
#   sf_m40  sf, -40 C, 1.71 V      fs_m40  fs, -40 C, 1.71 V      ss_m40  ss, -40 C, 1.71 V
#   sf_125  sf, 125 C, 1.89 V      fs_125  fs, 125 C, 1.89 V
# The cold points at the low supply and the hot points at the high one: the VINT reset level, where
# the band search holds VINT, rises with supply and with temperature (docs/datasheet.md, "The VINT
# reset level against the control range": 0.886 V at ss, -40 C, 1.71 V to 1.232 V at ff, 125 C,
# 1.89 V), so these bracket it at each process corner. res and cap as signoff's corners pair them
# with the transistors' process: high with ss (as the ss corner of signoff/pll.limits.toml); sf and
# fs, which signoff ranks neither slow nor fast (skewed), with the kit's nominal passives, as the
# kit's own sf and fs sections hold them (the tt corner's pairing).
#
# run: writes OUT/skew.toml (include = "signoff/pll.toml", which adds up with the [[corner]] entries
# of these points; the benches, cells and limits are the project's own), then for each point P
#     signoff sim OUT/skew.toml model --corner P -j 1 --out OUT/model-P
# (the model bench, benches/model.tcl model: the characterisation at the point, scripts/char.tcl,
# then the model's cold starts with the Verilated controller at N = 8 and N = 4, bandwidth and
# peaking), each under GNU time (OUT/time-P.txt: processor and wall time), JOBS points side by side
# (each point's characterisation runs two ngspice decks at once: JOBS = 2 is four ngspice runs). An
# earlier OUT/model-P is removed first (signoff sim does not run into a folder twice). Then it reads
# each point's OUT/model-P/spec/model/P/command.log (skew::read_log), its params.tcl (the reset level,
# the control range and the bands' frequencies there: skew::reset_figures), and, for a point that
# did not print its figures, the model's cold-start waves cold_n8.txt and cold_n4.txt that exist
# (skew::read_cold: whether and when the controller raised cal_fail or locked, the band and VINT at
# the end), and writes DOC: a row for every point, a failure with its ERROR line and its cause. The
# figures are judged against the specification's limits as signoff/pll.limits.toml states them
# (skew::limits). The exit status is non-zero when signoff could not be started, a point's log,
# parameter file, wave or time record could not be read, or DOC could not be written; a point that
# fails (an ERROR line, a figure outside its limit) is a row of the result, not a failure of the run.
#
# The command log: every non-blank line is "name = number" or "ERROR: text" (the bench's form). The
# characterisation's figures come first (char::figures: among them vint_rst, tau_rst_ns and the
# operating points' band_nN and vint_nN), then the model's from cold_lock_us on (its band_nN and
# vint_nN are those of the cold starts at N = 8 and N = 4, the others from the operating points).
# A garbled line, a name printed twice in one part, a log with neither the model's figures nor an
# ERROR line, or a model part that lacks a figure of the record fails.

set root [file normalize [file join [file dirname [info script]] ..]]
# scripts/char.tcl brings scripts/edges.tcl with it
source [file join $root scripts char.tcl]

namespace eval skew {
    variable root $::root
    # name process temp vdd res cap
    variable points {
        sf_m40 sf -40 1.71 typ typ
        sf_125 sf 125 1.89 typ typ
        fs_m40 fs -40 1.71 typ typ
        fs_125 fs 125 1.89 typ typ
        ss_m40 ss -40 1.71 high high
    }
    # the model's figures that the record needs from a point that ran through
    variable model_names {cold_lock_us band_n8 vint_n8 band_n4 vint_n4 bw_n4_mhz peaking_n4_db bw_n8_mhz
        peaking_n8_db bw_n4_ct_mhz peaking_n4_ct_db bw_n8_ct_mhz peaking_n8_ct_db zeta_n4 zeta_n8
        icpi_n4 icpp_n4 icpi_n8 icpp_n8}
    # the characterisation's figures that bear on the calibration
    variable char_names {vint_rst tau_rst_ns band_n8 vint_n8 band_n4 vint_n4}
    # the rows of the specification that the model bench's figures answer
    variable spec_figures {cold_lock_us bw_n4_mhz peaking_n4_db bw_n8_mhz peaking_n8_db}
    variable num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc skew::fail {msg} {
    return -code error -errorcode {SKEW FAULT} "skew: $msg"
}

# A path as the project names it: from the root when it lies under it.
proc skew::rel {path} {
    variable root
    set p [file normalize $path]
    if {[string first "$root/" $p] == 0} { return [string range $p [string length "$root/"] end] }
    return $p
}

proc skew::read_file {path what} {
    if {![file exists $path]} { fail "no $what: [rel $path]" }
    if {![file isfile $path] || ![file readable $path]} { fail "$what [rel $path] is not a readable file" }
    set f [open $path]
    try { set text [read $f] } finally { close $f }
    return $text
}

# ---- the points and the configuration

# The points as a dict name -> {process temp vdd res cap}, in the record's order.
proc skew::point_table {} {
    variable points
    set out [dict create]
    foreach {name process temp vdd res cap} $points {
        dict set out $name [dict create process $process temp $temp vdd $vdd res $res cap $cap]
    }
    return $out
}

# The text of the scratch configuration: the project's and one [[corner]] for each point of NAMES.
proc skew::config_text {names} {
    set table [point_table]
    set s "# generated by scripts/skew.tcl (make skew); do not edit: the project's configuration and the\n"
    append s "# corners that CI does not run the model bench at (included files add up: these add corners)\n"
    append s "include = \"signoff/pll.toml\"\n"
    foreach name $names {
        if {![dict exists $table $name]} { fail "no point \"$name\"" }
        set p [dict get $table $name]
        append s "\n\[\[corner\]\]\n"
        append s "name = \"$name\"\n"
        append s "process = \"[dict get $p process]\"\n"
        append s "vdd = [dict get $p vdd]\n"
        append s "temp = [dict get $p temp]\n"
        if {[dict get $p res] ne "typ"} {
            append s "res = \"[dict get $p res]\"\n"
            append s "cap = \"[dict get $p cap]\"\n"
        }
    }
    return $s
}

# ---- reading a point's run

# A point's command log: a dict {char FIGS model FIGS error TEXT}, FIGS name -> number (the
# characterisation's part before cold_lock_us, the model's from it on), TEXT the first ERROR line's
# text ("" when there is none). Fails on a missing file, a garbled line, a name twice in one part,
# and a log with neither the model's figures nor an ERROR line.
proc skew::read_log {path} {
    variable num
    set text [read_file $path "command log"]
    set part char
    set figs [dict create char {} model {}]
    set error ""
    set k 0
    foreach line [split $text "\n"] {
        incr k
        set line [string trimright $line]
        if {[string trim $line] eq ""} { continue }
        if {[regexp {^ERROR:\s*(.*)$} $line - msg]} {
            if {$error eq ""} { set error [string trim $msg] }
            continue
        }
        if {![regexp "^(\[A-Za-z_\]\[A-Za-z0-9_\]*) = ($num)\$" $line - name value]} {
            fail "[rel $path] line $k is neither \"name = number\" nor an ERROR line: \"$line\""
        }
        if {$name eq "cold_lock_us"} { set part model }
        if {[dict exists $figs $part $name]} {
            fail "[rel $path]: $name printed twice in the [expr {$part eq "char" ? "characterisation's" : "model's"}] figures"
        }
        dict set figs $part $name $value
    }
    if {$error eq "" && [dict size [dict get $figs model]] == 0} {
        fail "[rel $path]: no ERROR line and no figure of the model (no cold_lock_us): the run did not end"
    }
    return [dict create char [dict get $figs char] model [dict get $figs model] error $error]
}

# The figures NAMES of FIGS (a dict), or a failure naming the first that is missing.
proc skew::require {figs names what} {
    foreach name $names {
        if {![dict exists $figs $name]} { fail "$what: no $name" }
    }
    return $figs
}

# From a point's parameter file (params.tcl, char::read_params): the reset level, the control
# range's ends, and each band's frequency (Hz) at the reset level by linear interpolation of its
# sweep in VINT (the rule by which the characterisation picks the operating points' bands):
# a dict {vint_rst vint_lo vint_hi sweep_lo f_rst {b -> Hz}}.
proc skew::reset_figures {params} {
    foreach key {vint_rst vint_lo vint_hi} {
        if {![dict exists $params $key] || ![string is double -strict [dict get $params $key]]} {
            fail "the parameters give no number for $key"
        }
    }
    set v [dict get $params vint_rst]
    set f [dict create]
    set lo Inf
    for {set b 0} {$b < 8} {incr b} {
        foreach key [list osc_b${b}_vint osc_b${b}_f] {
            if {![dict exists $params $key]} { fail "the parameters give no $key" }
        }
        set xs [dict get $params osc_b${b}_vint]
        dict set f $b [char::interp $xs [dict get $params osc_b${b}_f] $v "band $b's sweep at the reset level $v V"]
        set lo [expr {min($lo, [lindex $xs 0])}]
    }
    return [dict create vint_rst [expr {double($v)}] vint_lo [dict get $params vint_lo] \
        vint_hi [dict get $params vint_hi] sweep_lo $lo f_rst $f]
}

# A model cold-start wave (cold_nN.txt: the model's wrdata columns, time, v(locked), v(cal_fail),
# v(band2..0) at 0/1 V, v(vint)): a dict {t_cal_fail T t_locked T band B vint V t_end T}, each T the
# first rise through 0.5 V ("" when it never rises), B and V the last row's band word (bit 2 the
# most significant, a bit 1 above 0.5 V) and VINT. Fails on a missing or garbled file (edges::).
proc skew::read_cold {path} {
    set data [edges::read_wrdata $path]
    set r [dict create]
    foreach {key col} {t_cal_fail v(cal_fail) t_locked v(locked)} {
        set ts [edges::rising $data $col 0.5]
        dict set r $key [expr {[llength $ts] ? [lindex $ts 0] : ""}]
    }
    set band 0
    foreach col {v(band2) v(band1) v(band0)} {
        set band [expr {2 * $band + ([lindex [edges::column $data $col] end] > 0.5)}]
    }
    dict set r band $band
    dict set r vint [lindex [edges::column $data v(vint)] end]
    dict set r t_end [lindex [edges::column $data time] end]
    return $r
}

# What a cold-start wave shows, in words.
proc skew::cold_words {n c} {
    set end [format "band %d and VINT %.4f V at the run's end (%.2f us)" [dict get $c band] [dict get $c vint] [expr {[dict get $c t_end] * 1e6}]]
    if {[dict get $c t_cal_fail] ne ""} {
        set s [format "N = %d: the controller raised cal_fail at %.3f us" $n [expr {[dict get $c t_cal_fail] * 1e6}]]
    } elseif {[dict get $c t_locked] ne ""} {
        set s [format "N = %d: locked rose at %.3f us, no cal_fail" $n [expr {[dict get $c t_locked] * 1e6}]]
    } else {
        set s "N = $n: neither locked nor cal_fail rose"
    }
    return "$s; $end"
}

# GNU time's record (/usr/bin/time -v -o PATH): a dict {cpu_s S wall_s S exit N}, cpu the user and
# system times summed, wall the elapsed time (h:mm:ss or m:ss).
proc skew::read_time {path} {
    variable num
    set text [read_file $path "time record"]
    set r [dict create]
    foreach {key pattern} {user {User time \(seconds\): (\S+)} sys {System time \(seconds\): (\S+)}
                           wall {Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)} exit {Exit status: (\S+)}} {
        if {![regexp -line "^\\s*$pattern\\s*\$" $text - v]} { fail "[rel $path]: no line for $key" }
        dict set r $key $v
    }
    foreach key {user sys} {
        if {![regexp "^$num\$" [dict get $r $key]]} { fail "[rel $path]: $key time \"[dict get $r $key]\" is not a number" }
    }
    if {![string is integer -strict [dict get $r exit]]} { fail "[rel $path]: exit status \"[dict get $r exit]\" is not a whole number" }
    set parts [split [dict get $r wall] :]
    if {[llength $parts] < 2 || [llength $parts] > 3} { fail "[rel $path]: elapsed time \"[dict get $r wall]\" is not h:mm:ss or m:ss" }
    set wall 0.0
    foreach p $parts {
        if {![regexp {^[0-9]+(\.[0-9]+)?$} $p]} { fail "[rel $path]: elapsed time \"[dict get $r wall]\" is not h:mm:ss or m:ss" }
        set wall [expr {60.0 * $wall + [scan $p %f]}]
    }
    return [dict create cpu_s [expr {[dict get $r user] + [dict get $r sys]}] wall_s $wall exit [dict get $r exit]]
}

# ---- the specification's limits

# The limits of the rows whose figure is model.NAME for each NAME of NAMES, from the locked limits
# file PATH: a dict NAME -> {row ROW min MIN max MAX unit UNIT} (MIN or MAX "" when the row has
# none); stretch rows, which gate nothing, are left out. Fails when a name has no row, or two, or a
# row has neither bound.
proc skew::limits {path names} {
    variable num
    set text [read_file $path "limits file"]
    set out [dict create]
    foreach block [lrange [split [string map {"\[\[spec\]\]" "\x01"} $text] "\x01"] 1 end] {
        set r [dict create min "" max "" unit "" row "" figure ""]
        set stretch 0
        foreach line [split $block "\n"] {
            if {[regexp {^\[} $line]} break
            if {[regexp {^stretch = true} $line]} { set stretch 1 }
            if {[regexp {^(name|figure|unit) = "([^"]*)"} $line - k v]} { dict set r [expr {$k eq "name" ? "row" : $k}] $v }
            if {[regexp "^(min|max) = ($num)\\s*\$" $line - k v]} { dict set r $k $v }
        }
        if {$stretch || ![regexp {^model\.(\w+)$} [dict get $r figure] - name] || $name ni $names} { continue }
        if {[dict exists $out $name]} { fail "[rel $path]: two rows give model.$name" }
        if {[dict get $r min] eq "" && [dict get $r max] eq ""} { fail "[rel $path]: row [dict get $r row] has neither min nor max" }
        dict unset r figure
        dict set out $name $r
    }
    foreach name $names {
        if {![dict exists $out $name]} { fail "[rel $path]: no row gives model.$name" }
    }
    return $out
}

# 1 when VALUE meets the limit LIM (a dict of skew::limits), else 0.
proc skew::meets {lim value} {
    if {![string is double -strict $value]} { fail "\"$value\" is not a number" }
    if {[dict get $lim min] ne "" && $value < [dict get $lim min]} { return 0 }
    if {[dict get $lim max] ne "" && $value > [dict get $lim max]} { return 0 }
    return 1
}

proc skew::limit_words {lim} {
    set lo [dict get $lim min]; set hi [dict get $lim max]; set u [dict get $lim unit]
    if {$lo ne "" && $hi ne ""} { return "$lo to $hi $u" }
    if {$lo ne ""} { return ">= $lo $u" }
    return "<= $hi $u"
}

# ---- one point's result

# The result of point NAME from its run folder DIR (OUT/model-NAME): a dict {ok 1|0 unread 1|0
# error TEXT cause TEXT char FIGS model FIGS reset DICT time DICT}. ok: the model's figures are all
# there; unread: something could not be read (TEXT says what), which fails the run.
proc skew::read_point {name dir tfile} {
    variable model_names
    variable char_names
    set run [file join $dir spec model $name]
    set r [dict create ok 0 unread 0 error "" cause "" char {} model {} reset {} time {} time_error ""]
    try {
        set log [read_log [file join $run command.log]]
        dict set r char [dict get $log char]
        dict set r model [dict get $log model]
        dict set r error [dict get $log error]
        set pfile [file join $run params.tcl]
        if {[file exists $pfile]} {
            dict set r reset [reset_figures [char::read_params $pfile]]
            require [dict get $log char] $char_names "[rel [file join $run command.log]] (the characterisation's figures)"
        } elseif {[dict get $log error] eq ""} {
            fail "no [rel $pfile], and no ERROR line"
        }
        if {[dict get $log error] eq ""} {
            require [dict get $log model] $model_names "[rel [file join $run command.log]] (the model's figures)"
            dict set r ok 1
        } else {
            set causes {}
            foreach n {8 4} {
                set wave [file join $run cold_n$n.txt]
                if {[file exists $wave]} { lappend causes [cold_words $n [read_cold $wave]] }
            }
            if {[llength $causes] == 0} {
                set causes [list "no cold start ran (no cold_n8.txt)"]
            }
            dict set r cause [join $causes "; "]
        }
    } on error {msg} {
        dict set r ok 0
        dict set r unread 1
        dict set r error "the run could not be read: $msg"
        dict set r cause ""
    }
    try {
        dict set r time [read_time $tfile]
    } on error {msg} {
        dict set r unread 1
        dict set r time_error $msg
    }
    return $r
}

# ---- the record

proc skew::cell {figs name fmt} {
    if {![dict exists $figs $name]} { return "" }
    return [format $fmt [dict get $figs $name]]
}

# VALUE formatted, marked "(outside)" when it misses its limit.
proc skew::judged {lims name figs fmt} {
    if {![dict exists $figs $name]} { return "" }
    set v [dict get $figs $name]
    set s [format $fmt $v]
    if {![meets [dict get $lims $name] $v]} { append s " **(outside)**" }
    return $s
}

proc skew::doc_text {names results lims cmdline commit} {
    variable spec_figures
    set table [point_table]
    set s "<!-- generated by scripts/skew.tcl (make skew); do not edit: run `make skew` again -->\n"
    append s "# The model bench at the process corners that CI does not run (generated)\n\n"
    append s "Generated by scripts/skew.tcl, by `make skew` (`$cmdline`), from the sources of commit $commit.\n"
    append s "Each point: `signoff sim build/skew/skew.toml model --corner P -j 1 --out build/skew/model-P`\n"
    append s "(build/skew/skew.toml: signoff/pll.toml and a \[\[corner\]\] for each point), run folder\n"
    append s "`build/skew/model-P/spec/model/P/` (its figures command.log, the characterisation's params.tcl,\n"
    append s "the model's cold starts cold_n8 and cold_n4).\n\n"
    append s "**Source: the model** (model/, with the Verilated controller of rtl/) on the blocks measured at\n"
    append s "the point by the characterisation (scripts/char.tcl): the extraction of ebb_vco, the schematic of\n"
    append s "the other blocks. The cold start runs from reset with every node at its power-up value: the\n"
    append s "controller's VINT reset, band search, release and pull-in at N = 8 (800 MHz), then N = 4\n"
    append s "(400 MHz); bandwidth and peaking at the band and VINT where each cold start locked (the bench's\n"
    append s "header, benches/model.tcl). The cold points at VDD 1.71 V and the hot ones at 1.89 V bracket the\n"
    append s "VINT reset level, which rises with supply and with temperature; res and cap as signoff's corners\n"
    append s "pair them (high with ss; the kit's nominal passives with the skewed sf and fs). A figure outside\n"
    append s "its specification limit (signoff/pll.limits.toml) is marked **(outside)**; a point that failed is\n"
    append s "a row with its failure: the bench's ERROR line, and what the model's cold-start wave shows.\n\n"
    set head [list point process temperature VDD "res, cap" "VINT reset (V)"]
    foreach {name what} {cold_lock_us "cold start, N = 8 (us)"} {
        lappend head "$what; [limit_words [dict get $lims $name]]"
    }
    lappend head "band, VINT (V) at lock, N = 8" "band, VINT (V) at lock, N = 4"
    foreach {name what} {bw_n4_mhz "bw N = 4 (MHz)" peaking_n4_db "peaking N = 4 (dB)" bw_n8_mhz "bw N = 8 (MHz)" peaking_n8_db "peaking N = 8 (dB)"} {
        lappend head "$what; [limit_words [dict get $lims $name]]"
    }
    lappend head result
    append s "| [join $head { | }] |\n"
    append s "|[string repeat " --- |" [llength $head]]\n"
    foreach name $names {
        set p [dict get $table $name]
        set r [dict get $results $name]
        set rc [expr {[dict get $p res] eq "typ" ? "nominal" : "[dict get $p res], [dict get $p cap]"}]
        set row [list $name [dict get $p process] "[dict get $p temp] C" "[format %.2f [dict get $p vdd]] V" $rc]
        lappend row [expr {[dict size [dict get $r reset]] ? [format %.4f [dict get $r reset vint_rst]] : [cell [dict get $r char] vint_rst %.4f]}]
        set m [dict get $r model]
        if {[dict get $r ok]} {
            set lims_ok 1
            foreach f $spec_figures { if {![meets [dict get $lims $f] [dict get $m $f]]} { set lims_ok 0 } }
            lappend row [judged $lims cold_lock_us $m %.3f]
            lappend row "[cell $m band_n8 %d], [cell $m vint_n8 %.4f]" "[cell $m band_n4 %d], [cell $m vint_n4 %.4f]"
            foreach f {bw_n4_mhz peaking_n4_db bw_n8_mhz peaking_n8_db} { lappend row [judged $lims $f $m %.3f] }
            lappend row [expr {$lims_ok ? "locked at N = 8 and 4; every figure within its limit" : "locked; a figure outside its limit"}]
        } else {
            set msg [dict get $r error]
            if {[dict get $r cause] ne ""} { append msg " ([dict get $r cause])" }
            lappend row "failure: [string map {| /} $msg]" "" "" "" "" "" "" "failure"
        }
        append s "| [join $row { | }] |\n"
    }
    append s "\n## What bears on the calibration at each point (the characterisation)\n\n"
    append s "The reset level and the control range from the point's params.tcl; each band's frequency at the\n"
    append s "reset level by linear interpolation of the characterisation's sweep (the rule by which it picks\n"
    append s "the operating points' bands), band 0 the fastest, band 7 the slowest: the band search at N = 8\n"
    append s "looks for 800 MHz, at N = 4 for 400 MHz, among these. The operating points' band and VINT are the\n"
    append s "characterisation's (the band nearest the target at the reset level, VINT for the target in it),\n"
    append s "beside the model's cold starts above. tau_rst: VINT's reset time constant.\n\n"
    set head [list point "control range (V)" "sweep from (V)" "VINT reset (V)" "tau_rst (ns)" "band 0 at reset (MHz)" "band 7 at reset (MHz)" "operating point N = 8: band, VINT (V)" "operating point N = 4: band, VINT (V)" "processor, wall (min)"]
    append s "| [join $head { | }] |\n"
    append s "|[string repeat " --- |" [llength $head]]\n"
    foreach name $names {
        set r [dict get $results $name]
        set c [dict get $r char]
        set row [list $name]
        if {[dict size [dict get $r reset]]} {
            set z [dict get $r reset]
            lappend row "[dict get $z vint_lo] to [dict get $z vint_hi]" [format %.4f [dict get $z sweep_lo]] [format %.4f [dict get $z vint_rst]] \
                [cell $c tau_rst_ns %.3f] [format %.1f [expr {[dict get $z f_rst 0] / 1e6}]] [format %.1f [expr {[dict get $z f_rst 7] / 1e6}]] \
                "[cell $c band_n8 %d], [cell $c vint_n8 %.4f]" "[cell $c band_n4 %d], [cell $c vint_n4 %.4f]"
        } else {
            lappend row "no params.tcl" "" "" "" "" "" "" ""
        }
        if {[dict size [dict get $r time]]} {
            lappend row [format "%.1f, %.1f" [expr {[dict get $r time cpu_s] / 60.0}] [expr {[dict get $r time wall_s] / 60.0}]]
        } else {
            lappend row "unread: [string map {| /} [dict get $r time_error]]"
        }
        append s "| [join $row { | }] |\n"
    }
    append s "\nProcessor time: user and system of `signoff sim` and all that it started (GNU time), on a machine\n"
    append s "shared with other work; each point's characterisation runs two ngspice decks side by side.\n"
    return $s
}

# ---- the run

proc skew::options {argv} {
    variable root
    set opts [dict create points [dict keys [point_table]] jobs 2 out [file join $root build skew] \
        doc [file join $root docs skew.md]]
    if {[llength $argv] % 2 != 0} { fail "options come in pairs (got: $argv)" }
    foreach {key value} $argv {
        switch -- $key {
            --points {
                set ps [split $value ,]
                if {[llength $ps] == 0} { fail "--points names no point" }
                foreach p $ps { if {![dict exists [point_table] $p]} { fail "no point \"$p\" (the points are [join [dict keys [point_table]] {, }])" } }
                # the record's order
                set keep {}
                foreach p [dict keys [point_table]] { if {$p in $ps} { lappend keep $p } }
                dict set opts points $keep
            }
            --jobs {
                if {![string is integer -strict $value] || $value < 1 || $value > 2} { fail "--jobs \"$value\" is not 1 or 2" }
                dict set opts jobs $value
            }
            --out { dict set opts out [file normalize $value] }
            --doc { dict set opts doc [file normalize $value] }
            default { fail "unknown option \"$key\" (the options are --points, --jobs, --out, --doc)" }
        }
    }
    return $opts
}

namespace eval skew {
    variable running 0
    variable done {}
}

proc skew::on_output {name ch logch} {
    variable running
    variable done
    set data [read $ch]
    if {$data ne ""} { puts -nonewline $logch $data; flush $logch }
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        set code [catch {close $ch} msg]
        close $logch
        incr running -1
        dict set done $name $code
        puts "skew: $name finished[expr {$code ? " (signoff sim exited non-zero)" : ""}]"
    }
}

proc skew::start {name config out} {
    variable running
    variable root
    set dir [file join $out model-$name]
    file delete -force $dir
    set tfile [file join $out time-$name.txt]
    file delete -force $tfile
    set logch [open [file join $out sim-$name.log] w]
    set cmd [list /usr/bin/time -v -o $tfile signoff sim [rel $config] model --corner $name -j 1 --out [rel $dir]]
    puts "skew: [join [lrange $cmd 4 end]]"
    set here [pwd]
    cd $root
    try {
        set ch [open |[concat $cmd [list 2>@1]] r]
    } finally {
        cd $here
    }
    fconfigure $ch -blocking 0 -translation binary
    fconfigure $logch -translation binary
    fileevent $ch readable [list skew::on_output $name $ch $logch]
    incr running
}

proc skew::run {argv} {
    variable root
    variable running
    variable done
    variable model_names
    variable spec_figures
    if {![file executable /usr/bin/time]} { fail "/usr/bin/time (GNU time) is not installed" }
    set opts [options $argv]
    # the sources that the points run: the commit at the start
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    if {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne ""} {
        append commit " with changes not yet committed"
    }
    set out [dict get $opts out]
    file mkdir $out
    set config [file join $out skew.toml]
    set f [open $config w]; puts -nonewline $f [config_text [dict get $opts points]]; close $f
    set lims [limits [file join $root signoff pll.limits.toml] $spec_figures]
    set queue [dict get $opts points]
    set done {}
    while {[llength $queue] || $running > 0} {
        while {[llength $queue] && $running < [dict get $opts jobs]} {
            start [lindex $queue 0] $config $out
            set queue [lrange $queue 1 end]
        }
        vwait skew::running
    }
    set results {}
    set unread {}
    foreach name [dict get $opts points] {
        set r [read_point $name [file join $out model-$name] [file join $out time-$name.txt]]
        dict set results $name $r
        if {[dict get $r unread]} { lappend unread $name }
        if {[dict get $r ok]} {
            set m [dict get $r model]
            puts [format "skew: %s: cold start %.3f us, N = 8 band %d VINT %.4f V, bw %.3f / %.3f MHz, peaking %.3f / %.3f dB (N = 4 / 8)" $name \
                [dict get $m cold_lock_us] [dict get $m band_n8] [dict get $m vint_n8] [dict get $m bw_n4_mhz] [dict get $m bw_n8_mhz] \
                [dict get $m peaking_n4_db] [dict get $m peaking_n8_db]]
        } else {
            puts "skew: $name: failure: [dict get $r error][expr {[dict get $r cause] ne "" ? " ([dict get $r cause])" : ""}]"
        }
    }
    set cmdline [string trim "tclsh scripts/skew.tcl run [join $argv]"]
    set f [open [dict get $opts doc] w]
    puts -nonewline $f [doc_text [dict get $opts points] $results $lims $cmdline $commit]
    close $f
    puts "skew: wrote [rel [dict get $opts doc]]"
    if {[llength $unread]} { fail "could not read the run of [join $unread {, }] (see its row)" }
}

proc skew::main {argv} {
    try {
        switch -- [lindex $argv 0] {
            run { run [lrange $argv 1 end] }
            default {
                puts stderr "usage: tclsh scripts/skew.tcl run \[--points P,...\] \[--jobs 1|2\] \[--out DIR\] \[--doc FILE\]"
                return 2
            }
        }
    } on error {msg} {
        puts "ERROR: $msg"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [skew::main $::argv]
}
