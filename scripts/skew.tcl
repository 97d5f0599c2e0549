# ebb-anchor: the specification's rows at the skewed corners and at the passive corners, judged by
# signoff (make skew), and the generated record of each run (docs/skew.md, docs/passives.md).
#
#   tclsh scripts/skew.tcl run [--spec skew] [--jobs 2] [--out build/signoff/SPEC] [--stamp build/SPEC/run.txt] [--doc docs/SPEC.md]
#   tclsh scripts/skew.tcl doc [--spec skew] [--run build/signoff/SPEC] [--stamp build/SPEC/run.txt] [--doc docs/SPEC.md]
#
# --spec names the locked limits file that the record is of (skew::specs), skew by default; the other
# options' defaults follow it (SPEC above):
#   skew      signoff/skew.limits.toml, the skewed corners' (kind models): the specification's
#             oscillator, model and transistor-loop rows at sf and fs at -40 C 1.71 V and at 125 C
#             1.89 V, and ss at -40 C 1.71 V, none of them CI's.
#   passives  signoff/passives.limits.toml, the passive corners' (kind models): the same rows at
#             corners where the resistors' and MIM capacitors' corners lie apart from the
#             transistors': ff 1.89 V with high resistors and low capacitors at -40 C and 125 C, ss
#             1.71 V with low resistors and high capacitors at 125 C and -40 C, tt 1.8 V 25 C with
#             high resistors and low capacitors; none of them CI's.
# signoff/pll.toml includes "signoff/$spec.limits.toml", so the same configuration runs the same
# benches against either file. The two records take one path through this script: the spec's name
# (the run's name, -D spec=NAME) and its corner list are its only data (skew::use).
# This script judges nothing: it reads no limit, and every verdict, word and figure of the record is
# signoff's, copied from the run folder.
#
# run: under GNU time (STAMP's folder/time.txt: "%e %U %S %x"), from the project's root,
#     signoff run signoff/pll.toml -D spec=SPEC --only spec -j JOBS --out OUT
# (skew::command; the benches vco, model and loop, one run each at each of the spec's five corners,
# JOBS runs side by side), its output both printed and written to STAMP's folder/signoff.log; then
# STAMP (skew::run_signoff: the commit the run started from and whether the tree had changes not yet
# committed, the command, start and end, the exit status, wall and processor seconds, signoff's last
# line, the SHA-256 of OUT/report.json), then doc. signoff exits 1 on SIGNOFF FAIL: that is a
# result of the run, recorded, not a failure of it. The exit status is non-zero when signoff wrote no
# report.json in this run (an older one does not count), or doc fails.
#
# doc: reads the run folder RUN and its STAMP (skew::read_run) and writes DOC (skew::doc_text), to a
# scratch file first and then renamed, so that no partial record is left. What it reads:
#   report.json      signoff's verdict, not_run, figures (spec.ROW: the row's worst value) and each
#                    check's status, items (name, status, text, pending, may_stand) and notes;
#                    in the spec check an item a binding row (pending/ROW and run items apart) and a
#                    note "stretch row ROW, STATUS: TEXT" a stretch row
#   spec/table.md    signoff's table, a line a row in the limits file's order (Row: the row's about
#                    text, Limit, Worst, Unit, Where, Least, Greatest, Status; "(stretch)" ending the
#                    Status of a stretch row): it names signoff's limit words and status for each row
#   spec/values.csv  row,where,value,unit,netlist: every value of every measured row at each corner
# It fails, and writes nothing, on a missing or garbled file, a stamp whose report hash is not that of
# report.json, a verdict that is not that of signoff's last line, a run that is not named after the
# spec (skew or passives), a value at a corner outside the spec's five (a corner of the other spec
# too) or a measured row without a value at one of them, and on files that do not agree with one
# another (items and notes against table.md's rows, measured rows against values.csv, units). When
# the spec check stopped before it measured (its one item "run"), signoff wrote no tables, and the
# record gives that item.

package require json
package require csv
package require sha256

set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval skew {
    variable root $::root
    # Each record: its spec's name, which is the run's name (signoff/pll.toml: name = "$spec"), and
    # its columns, the five corners of its limits file (signoff/NAME.limits.toml) in that file's
    # order; a value at another corner, or a measured row without one of these, fails. title and
    # about: the record's words for its corners.
    variable specs {
        skew {
            corners {sf_cold sf_hot fs_cold fs_hot ss_cold}
            title "the skewed corners"
            about "The rows and corners are those of the skewed corners' limits file (locked; kind models), which
signoff/pll.toml includes in place of the specification's when `-D spec=skew` is given: the
specification's oscillator, model and transistor-loop rows at sf and fs at -40 C, 1.71 V and at
125 C, 1.89 V, and ss at -40 C, 1.71 V, none of them a corner of CI's run."
        }
        passives {
            corners {ff_rhigh_clow_cold ff_rhigh_clow_hot ss_rlow_chigh_hot ss_rlow_chigh_cold tt_rhigh_clow}
            title "the passive corners"
            about "The rows and corners are those of the passive corners' limits file (locked; kind models), which
signoff/pll.toml includes in place of the specification's when `-D spec=passives` is given: the
specification's oscillator, model and transistor-loop rows at corners where the kit's resistor and
MIM capacitor corners lie apart from the transistors': ff at 1.89 V with high resistors and low
capacitors at -40 C and at 125 C, ss at 1.71 V with low resistors and high capacitors at 125 C
and at -40 C, and tt at 1.8 V, 25 C with high resistors and low capacitors, none of them a corner
of CI's run (whose ss has high and whose ff low resistors and capacitors)."
        }
    }
    # the record in hand (skew::use): its spec's name and corners
    variable name skew
    variable corners {sf_cold sf_hot fs_cold fs_hot ss_cold}
    variable table_head "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    variable table_rule "|---|---|---|---|---|---|---|---|"
    variable csv_head "row,where,value,unit,netlist"
    variable stamp_keys {commit changes command folder started ended exit wall_s cpu_s last_line report_sha256}
    variable num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc skew::fail {msg} {
    return -code error -errorcode {SKEW FAULT} "skew: $msg"
}

# The record of spec SPEC (a key of skew::specs) from here on: the run's name and the corners that
# every reader and the record take.
proc skew::use {spec} {
    variable specs
    variable name
    variable corners
    if {![dict exists $specs $spec]} { fail "\"$spec\" is none of the records' specs ([join [dict keys $specs] {, }])" }
    set name $spec
    set corners [dict get $specs $spec corners]
    return $spec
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

# ---- the stamp (build/SPEC/run.txt): a line "KEY VALUE" for each of stamp_keys, each once

proc skew::stamp_text {stamp} {
    variable stamp_keys
    set s ""
    foreach key $stamp_keys {
        if {![dict exists $stamp $key]} { fail "the stamp lacks $key" }
        set v [dict get $stamp $key]
        if {[string first "\n" $v] >= 0} { fail "the stamp's $key holds a line break" }
        append s "$key $v\n"
    }
    return $s
}

proc skew::read_stamp {path} {
    variable stamp_keys
    variable num
    set text [read_file $path "run stamp"]
    set stamp [dict create]
    set k 0
    foreach line [split [string trimright $text "\n"] "\n"] {
        incr k
        if {![regexp {^([a-z_0-9]+) (.*)$} $line - key value] || $key ni $stamp_keys} {
            fail "[rel $path] line $k is not \"KEY VALUE\" with a key of the stamp: \"$line\""
        }
        if {[dict exists $stamp $key]} { fail "[rel $path]: $key twice" }
        dict set stamp $key $value
    }
    foreach key $stamp_keys {
        if {![dict exists $stamp $key]} { fail "[rel $path]: no $key" }
    }
    foreach key {wall_s cpu_s} {
        if {![regexp "^$num\$" [dict get $stamp $key]]} { fail "[rel $path]: $key \"[dict get $stamp $key]\" is not a number" }
    }
    if {![string is integer -strict [dict get $stamp exit]]} { fail "[rel $path]: exit \"[dict get $stamp exit]\" is not a whole number" }
    if {![regexp {^[0-9a-f]{64}$} [dict get $stamp report_sha256]]} { fail "[rel $path]: report_sha256 is not a SHA-256" }
    return $stamp
}

# ---- signoff's files

# report.json as a dict (tcllib json), its shape checked: what the record reads must be there.
proc skew::read_report {path} {
    variable name
    set text [string trim [read_file $path "report.json"]]
    # tcllib's reader takes a valid value followed by anything: the file must be one object
    if {[string index $text 0] ne "\{" || [string index $text end] ne "\}"} { fail "[rel $path] is not one JSON object" }
    if {[catch {json::json2dict $text} r]} { fail "[rel $path] is not JSON: $r" }
    if {[catch {dict size $r}]} { fail "[rel $path] is not a JSON object" }
    foreach key {version name verdict not_run figures checks} {
        if {![dict exists $r $key]} { fail "[rel $path] has no \"$key\"" }
    }
    if {[dict get $r name] ne $name} { fail "[rel $path] is the run of \"[dict get $r name]\", not of $name" }
    if {[dict get $r verdict] ni {PASS OPEN PARTIAL FAIL}} { fail "[rel $path]: verdict \"[dict get $r verdict]\" is none of signoff's" }
    if {[catch {dict size [dict get $r checks]}] || [catch {dict size [dict get $r figures]}]} {
        fail "[rel $path]: checks or figures is not an object"
    }
    if {![dict exists $r checks spec]} { fail "[rel $path] has no spec check" }
    dict for {check c} [dict get $r checks] {
        foreach key {status items notes} {
            if {[catch {dict exists $c $key} there] || !$there} { fail "[rel $path]: check $check has no \"$key\"" }
        }
        if {[dict get $c status] ni {pass fail error open n/a}} { fail "[rel $path]: check $check's status \"[dict get $c status]\" is none of signoff's" }
        foreach item [dict get $c items] {
            foreach key {name status text} {
                if {[catch {dict exists $item $key} there] || !$there} { fail "[rel $path]: an item of check $check has no \"$key\": $item" }
            }
            if {[dict get $item status] ni {pass fail error}} { fail "[rel $path]: item [dict get $item name]'s status \"[dict get $item status]\" is none of signoff's" }
        }
    }
    return $r
}

# Split a line of signoff's table into its cells ("\|" is a | within a cell).
proc skew::table_cells {line} {
    if {![string match "| * |" $line]} { return {} }
    set inner [string range $line 2 end-2]
    set cells {}
    foreach c [split [string map [list "\\|" "\x01"] $inner] "|"] {
        lappend cells [string map [list "\x01" "|"] [string trim $c]]
    }
    return $cells
}

# spec/table.md: a list of dicts {about limit worst unit where least greatest status stretch}, in
# its order; status without its "(stretch)", stretch 1 where it had it.
proc skew::read_table {path} {
    variable table_head
    variable table_rule
    set lines [split [string trimright [read_file $path "spec/table.md"] "\n"] "\n"]
    if {[lindex $lines 0] ne $table_head || [lindex $lines 1] ne $table_rule} {
        fail "[rel $path]: its first lines are not signoff's header \"$table_head\""
    }
    set out {}
    set k 2
    foreach line [lrange $lines 2 end] {
        incr k
        set cells [table_cells $line]
        if {[llength $cells] != 8} { fail "[rel $path] line $k is not a row of eight cells: \"$line\"" }
        lassign $cells about limit worst unit where least greatest status
        set stretch [regexp {^(.*) \(stretch\)$} $status - status]
        if {$about eq "" || $status eq ""} { fail "[rel $path] line $k has no row or no status: \"$line\"" }
        lappend out [dict create about $about limit $limit worst $worst unit $unit where $where least $least \
            greatest $greatest status $status stretch $stretch]
    }
    if {[llength $out] == 0} { fail "[rel $path] holds no row" }
    return $out
}

# spec/values.csv: {order {ROW ...} rows {ROW {unit U netlist N at {CORNER {V ...}}}}}, ORDER the
# rows in the file's order. Fails on a line that is not five fields, a value that is no number, a
# corner that is none of the record's, a row whose unit or netlist changes.
proc skew::read_values {path} {
    variable csv_head
    variable corners
    set lines [split [string trimright [read_file $path "spec/values.csv"] "\n"] "\n"]
    if {[string trimright [lindex $lines 0] "\r"] ne $csv_head} { fail "[rel $path]: its header is not \"$csv_head\"" }
    set order {}
    set rows [dict create]
    set k 1
    foreach line [lrange $lines 1 end] {
        incr k
        set line [string trimright $line "\r"]
        if {[catch {csv::split $line} w] || [llength $w] != 5} { fail "[rel $path] line $k is not five fields: \"$line\"" }
        lassign $w row where value unit netlist
        if {![regexp {^\w[\w.+-]*$} $row]} { fail "[rel $path] line $k: \"$row\" is not a row's name" }
        if {![string is double -strict $value]} { fail "[rel $path] line $k: value \"$value\" is not a number" }
        if {$where ni $corners} { fail "[rel $path] line $k: \"$where\" is none of the record's corners ([join $corners {, }])" }
        if {![dict exists $rows $row]} {
            if {$row in $order} { fail "[rel $path] line $k: row $row again after other rows" }
            lappend order $row
            dict set rows $row [dict create unit $unit netlist $netlist at [dict create]]
        } elseif {[dict get $rows $row unit] ne $unit || [dict get $rows $row netlist] ne $netlist} {
            fail "[rel $path] line $k: row $row's unit or netlist is not that of its first line"
        } elseif {[lindex $order end] ne $row} {
            fail "[rel $path] line $k: row $row again after other rows"
        }
        dict set rows $row at $where [concat [expr {[dict exists $rows $row at $where] ? [dict get $rows $row at $where] : {}}] [list $value]]
    }
    foreach row $order {
        foreach c $corners {
            if {![dict exists $rows $row at $c]} { fail "[rel $path]: row $row has no value at $c" }
        }
    }
    return [dict create order $order rows $rows]
}

# ---- the run folder read whole

# The record's data from run folder DIR and STAMP: a dict {stamp report spec rows others notes
# values}. rows: in table.md's order, each {name stretch about limit worst where unit status words
# pending may_stand figure}, status signoff's item status (binding rows) or the note's status words
# (stretch rows); others: the spec check's items that are no row (pending/ROW, run); notes: its
# notes other than the stretch rows'.
proc skew::read_run {dir stamp_path} {
    variable corners
    set stamp [read_stamp $stamp_path]
    set rpath [file join $dir report.json]
    set report [read_report $rpath]
    set sha [sha2::sha256 -hex -filename $rpath]
    if {$sha ne [dict get $stamp report_sha256]} {
        fail "[rel $rpath] is not the report that [rel $stamp_path] names (its SHA-256 differs): another run's folder"
    }
    set verdict [dict get $report verdict]
    if {![string match "SIGNOFF $verdict [dict get $report name] *" "[dict get $stamp last_line] "]} {
        fail "signoff's last line \"[dict get $stamp last_line]\" is not the verdict of [rel $rpath] (SIGNOFF $verdict)"
    }
    set spec [dict get $report checks spec]
    set binding {}
    set others {}
    foreach item [dict get $spec items] {
        if {[string match pending/* [dict get $item name]] || [dict get $item name] eq "run"} {
            lappend others $item
        } else {
            lappend binding $item
        }
    }
    set stretch {}
    set notes {}
    foreach note [dict get $spec notes] {
        if {[regexp {^stretch row (\w[\w.+-]*), ([^:]+): (.*)$} $note - row status words]} {
            lappend stretch [dict create name $row status $status words $words]
        } elseif {[string match "stretch row *" $note]} {
            fail "[rel $rpath]: a stretch row's note that is not \"stretch row ROW, STATUS: TEXT\": $note"
        } else {
            lappend notes $note
        }
    }
    set tpath [file join $dir spec table.md]
    set vpath [file join $dir spec values.csv]
    set out [dict create stamp $stamp report $report spec $spec others $others notes $notes rows {} values {}]
    # the check stopped before it measured: signoff wrote no table
    if {[llength $binding] == 0 && [llength $stretch] == 0 && ![file exists $tpath] && ![file exists $vpath]} {
        if {![llength $others]} { fail "[rel $rpath]: the spec check judged no row and wrote no table" }
        return $out
    }
    set table [read_table $tpath]
    set values [read_values $vpath]
    set nb [llength [lsearch -all -exact [lmap t $table {dict get $t stretch}] 0]]
    if {$nb != [llength $binding] || [llength $table] - $nb != [llength $stretch]} {
        fail "[rel $rpath] gives [llength $binding] binding and [llength $stretch] stretch rows, [rel $tpath] $nb and [expr {[llength $table] - $nb}]"
    }
    set rows {}
    set measured {}
    set ib 0
    set is 0
    foreach t $table {
        if {[dict get $t stretch]} {
            set s [lindex $stretch $is]; incr is
            if {[dict get $s status] ne [dict get $t status]} {
                fail "stretch row [dict get $s name]: \"[dict get $s status]\" in [rel $rpath], \"[dict get $t status]\" in [rel $tpath]: the files' rows do not match"
            }
            set r [dict create name [dict get $s name] stretch 1 status [dict get $s status] words [dict get $s words] pending "" may_stand 0]
        } else {
            set i [lindex $binding $ib]; incr ib
            set r [dict create name [dict get $i name] stretch 0 status [dict get $i status] words [dict get $i text] \
                pending [expr {[dict exists $i pending] ? [dict get $i pending] : ""}] \
                may_stand [expr {[dict exists $i may_stand] && [dict get $i may_stand] eq "true"}]]
        }
        foreach key {about limit worst where unit} { dict set r $key [dict get $t $key] }
        dict set r table_status [dict get $t status]
        set name [dict get $r name]
        if {[dict get $t status] eq "not measured"} {
            if {[dict exists $values rows $name]} { fail "[rel $tpath] says $name is not measured, and [rel $vpath] gives its values" }
            if {[dict exists $report figures spec.$name]} { fail "[rel $rpath] gives a figure for $name, which [rel $tpath] says is not measured" }
            dict set r figure ""
        } else {
            if {![dict exists $values rows $name]} { fail "[rel $vpath] has no value of row $name ([rel $tpath]: [dict get $t status])" }
            if {[dict get $values rows $name unit] ne [dict get $t unit]} { fail "row $name: unit \"[dict get $values rows $name unit]\" in [rel $vpath], \"[dict get $t unit]\" in [rel $tpath]" }
            if {![dict exists $report figures spec.$name]} { fail "[rel $rpath] has no figure spec.$name" }
            dict set r figure [dict get $report figures spec.$name]
            lappend measured $name
        }
        lappend rows $r
    }
    if {$measured ne [dict get $values order]} {
        fail "the measured rows of [rel $tpath] ([join $measured {, }]) are not those of [rel $vpath] ([join [dict get $values order] {, }])"
    }
    dict set out rows $rows
    dict set out values $values
    return $out
}

# ---- the record

proc skew::md {text} {
    return [string map {| \\| "\n" " "} $text]
}

proc skew::minutes {s} {
    return [format %.1f [expr {$s / 60.0}]]
}

# The record's words KEY (title, about) for the spec in hand (skew::use).
proc skew::spec_words {key} {
    variable specs
    variable name
    return [dict get $specs $name $key]
}

# The record's text from the data of skew::read_run.
proc skew::doc_text {data} {
    variable corners
    set st [dict get $data stamp]
    set rep [dict get $data report]
    set spec [dict get $data spec]
    set folder [dict get $st folder]
    set changes [expr {[dict get $st changes] eq "none" ? "" : " ([dict get $st changes])"}]
    set s "<!-- generated by scripts/skew.tcl (make skew); do not edit: run `make skew` again -->\n"
    append s "# The specification's rows at [spec_words title] (generated)\n\n"
    append s "Generated by scripts/skew.tcl (`make skew`) from the run folder `$folder` of\n"
    append s "`[dict get $st command]` (signoff [dict get $rep version]) on the sources of commit\n"
    append s "[dict get $st commit]$changes: started [dict get $st started], ended [dict get $st ended], [minutes [dict get $st wall_s]] minutes of wall\n"
    append s "time and [minutes [dict get $st cpu_s]] processor-minutes (GNU time: signoff and all that it started), signoff's exit status [dict get $st exit].\n\n"
    append s "[spec_words about] Every verdict, word\n"
    append s "and figure below is signoff's, copied from the folder's report.json (the spec check's items and\n"
    append s "notes, and its figures), spec/table.md (each row's words, limit and status) and spec/values.csv\n"
    append s "(each row's values at each corner, as signoff wrote them); nothing here is judged by the project.\n"
    append s "Source: the benches' own, as signoff/pll.toml gives them (vco: the regulated ring as extracted\n"
    append s "with its output buffer; loop: every analog block on transistors, ebb_vco as extracted and the\n"
    append s "other blocks' schematics, and the model from the same preset; model: the model on the blocks\n"
    append s "measured at the corner); values.csv's netlist column is signoff's label (\"schematic\" where a\n"
    append s "cell of the bench has no layout).\n\n"
    append s "## signoff's verdict\n\n"
    append s "    [dict get $st last_line]\n\n"
    append s "report.json: verdict [dict get $rep verdict]"
    if {[llength [dict get $rep not_run]]} { append s "; not run: [join [dict get $rep not_run] {, }] (`--only spec`: no sign-off)" }
    append s ".\nA check is open when all that failed in it is covered by rows of signoff/pending (under the key\n"
    append s "pll, the configuration's file name, which covers this run too, or [dict get $rep name], the run's name); with\n"
    append s "`--only` the verdict is PARTIAL when every check run passed or is open, FAIL otherwise (signoff's\n"
    append s "help, \"The verdict\").\n\n"
    append s "| check | status | items passed | seconds |\n| --- | --- | --- | --- |\n"
    dict for {check c} [dict get $rep checks] {
        set items [dict get $c items]
        set passed [llength [lsearch -all -exact [lmap i $items {dict get $i status}] pass]]
        append s "| $check | [dict get $c status] | $passed of [llength $items] | [expr {[dict exists $c seconds] ? [dict get $c seconds] : ""}] |\n"
    }
    set rows [dict get $data rows]
    if {[llength $rows]} {
        append s "\n## Each row at each corner\n\n"
        append s "Status: the spec check's item for a binding row (pass, fail or error; \"open\" where a row of\n"
        append s "signoff/pending covers it, which signoff prints as \[open: reason\]), the note's words for a\n"
        append s "stretch row, which gates nothing. Worst: report.json's figure spec.ROW, at table.md's Where.\n"
        append s "Each corner: the row's values in values.csv (several where the bench printed the figure more than\n"
        append s "once); none where signoff measured the row nowhere (its words below say why).\n\n"
        set head [list row status worst at {*}$corners unit]
        append s "| [join $head { | }] |\n|[string repeat " --- |" [llength $head]]\n"
        foreach r $rows {
            set name [dict get $r name]
            if {[dict get $r stretch]} {
                set status "stretch: [dict get $r status]"
            } else {
                set status [dict get $r status]
                if {[dict get $r pending] ne ""} { append status " (open)" }
                if {[dict get $r may_stand]} { append status " (out of reach)" }
            }
            set cells [list $name $status [dict get $r figure] [dict get $r where]]
            foreach c $corners {
                if {[dict get $r figure] eq ""} {
                    lappend cells none
                } else {
                    lappend cells [join [dict get $data values rows $name at $c] ", "]
                }
            }
            lappend cells [dict get $r unit]
            append s "| [join [lmap c $cells {md $c}] { | }] |\n"
        }
        append s "\n## signoff's words for each row\n\n"
        append s "About, limit and status: table.md's Row, Limit and Status; netlist: values.csv's label; words:\n"
        append s "the item's text or the stretch row's note; pending: the reason of the row of signoff/pending\n"
        append s "that covers it.\n\n"
        append s "| row | about | limit | status (table.md) | netlist | words | pending |\n| --- | --- | --- | --- | --- | --- | --- |\n"
        foreach r $rows {
            set name [dict get $r name]
            set st_words [dict get $r table_status]
            if {[dict get $r stretch]} { append st_words " (stretch)" }
            set net [expr {[dict exists $data values rows $name] ? [dict get $data values rows $name netlist] : ""}]
            set cells [list $name [dict get $r about] [dict get $r limit] $st_words $net [dict get $r words] [dict get $r pending]]
            append s "| [join [lmap c $cells {md $c}] { | }] |\n"
        }
    } else {
        append s "\nThe spec check measured no row: signoff wrote no spec/table.md or spec/values.csv.\n"
    }
    set others [dict get $data others]
    if {[llength $others]} {
        append s "\n## The spec check's other items\n\n"
        append s "| item | status | words | pending |\n| --- | --- | --- | --- |\n"
        foreach i $others {
            set cells [list [dict get $i name] [dict get $i status] [dict get $i text] [expr {[dict exists $i pending] ? [dict get $i pending] : ""}]]
            append s "| [join [lmap c $cells {md $c}] { | }] |\n"
        }
    }
    set notes [dict get $data notes]
    if {[llength $notes]} {
        append s "\n## The spec check's other notes\n\n"
        foreach n $notes { append s "- [string map {"\n" " "} $n]\n" }
    }
    # every other check that the run holds, item by item
    dict for {check c} [dict get $rep checks] {
        if {$check eq "spec"} continue
        append s "\n## Check $check\n\n| item | status | words | pending |\n| --- | --- | --- | --- |\n"
        foreach i [dict get $c items] {
            set cells [list [dict get $i name] [dict get $i status] [dict get $i text] [expr {[dict exists $i pending] ? [dict get $i pending] : ""}]]
            append s "| [join [lmap c $cells {md $c}] { | }] |\n"
        }
        foreach n [dict get $c notes] { append s "- note: [string map {"\n" " "} $n]\n" }
    }
    return $s
}

# DOC written from the run folder DIR and STAMP, by way of a scratch file: nothing or all of it.
proc skew::write_doc {dir stamp doc} {
    set text [doc_text [read_run $dir $stamp]]
    set tmp "$doc.part"
    set f [open $tmp w]
    try { puts -nonewline $f $text } finally { close $f }
    file rename -force $tmp $doc
    return $doc
}

# ---- the run

# The options of run or doc (ALLOWED: their names) as a dict, spec among them (skew unless --spec);
# the folders' and the record's defaults follow the spec: build/signoff/SPEC, build/SPEC/run.txt,
# docs/SPEC.md.
proc skew::options {argv allowed} {
    variable root
    variable specs
    if {[llength $argv] % 2 != 0} { fail "options come in pairs (got: $argv)" }
    set spec skew
    if {"spec" in $allowed && [dict exists $argv --spec]} { set spec [dict get $argv --spec] }
    if {![dict exists $specs $spec]} { fail "--spec \"$spec\" is none of the records' specs ([join [dict keys $specs] {, }])" }
    set opts [dict create spec $spec jobs 2 out [file join $root build signoff $spec] run [file join $root build signoff $spec] \
        stamp [file join $root build $spec run.txt] doc [file join $root docs $spec.md]]
    foreach {key value} $argv {
        set k [string range $key 2 end]
        if {[string range $key 0 1] ne "--" || $k ni $allowed} { fail "unknown option \"$key\" (the options are --[join $allowed {, --}])" }
        if {$k eq "spec"} {
            continue
        } elseif {$k eq "jobs"} {
            if {![string is integer -strict $value] || $value < 1} { fail "--jobs \"$value\" is not a whole number of cores" }
            dict set opts jobs $value
        } else {
            dict set opts $k [file normalize $value]
        }
    }
    return $opts
}

# GNU time's line "%e %U %S %x" (the last line of its file: it writes a line of its own before
# it when the command exits non-zero): {wall_s S cpu_s S exit N}.
proc skew::read_time {path} {
    variable num
    set lines [split [string trim [read_file $path "time record"]] "\n"]
    set last [lindex $lines end]
    if {![regexp "^($num) ($num) ($num) (-?\[0-9\]+)\$" $last - wall user sys exit]} {
        fail "[rel $path]: its last line \"$last\" is not GNU time's \"%e %U %S %x\""
    }
    return [dict create wall_s $wall cpu_s [expr {$user + $sys}] exit $exit]
}

proc skew::utc {t} {
    return [clock format $t -format "%Y-%m-%d %H:%M:%S UTC" -timezone :UTC]
}

# Run CMD (a signoff run into OUT) from the project's root under GNU time, its output printed on
# SHOW and written beside STAMP (signoff.log, and GNU time's time.txt), then STAMP written: the
# stamp's dict.
proc skew::run_signoff {cmd out stamp {show stdout}} {
    variable root
    if {![file executable /usr/bin/time]} { fail "/usr/bin/time (GNU time) is not installed" }
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set changes [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] eq "" ? "none" : "with changes not yet committed"}]
    set sdir [file dirname $stamp]
    file mkdir $sdir
    set tfile [file join $sdir time.txt]
    set lfile [file join $sdir signoff.log]
    file delete -force $tfile $lfile $stamp
    puts $show "skew: [join $cmd]"
    set start [clock seconds]
    set here [pwd]
    cd $root
    try {
        # signoff's exit status is GNU time's to record (1 on SIGNOFF FAIL): exec's error is not read
        catch {exec /usr/bin/time -f "%e %U %S %x" -o $tfile {*}$cmd |& tee $lfile >@ $show}
    } finally {
        cd $here
    }
    set end [clock seconds]
    set t [read_time $tfile]
    set rpath [file join $out report.json]
    if {![file exists $rpath] || [file mtime $rpath] < $start} {
        fail "signoff wrote no [rel $rpath] in this run (exit [dict get $t exit]; its output: [rel $lfile])"
    }
    set last ""
    foreach line [split [read_file $lfile "signoff's output"] "\n"] {
        if {[string match "SIGNOFF *" $line]} { set last [string trimright $line] }
    }
    if {$last eq ""} { fail "[rel $lfile] has no line \"SIGNOFF ...\"" }
    set st [dict create commit $commit changes $changes command [join $cmd] folder [rel $out] \
        started [utc $start] ended [utc $end] exit [dict get $t exit] wall_s [dict get $t wall_s] \
        cpu_s [dict get $t cpu_s] last_line $last report_sha256 [sha2::sha256 -hex -filename $rpath]]
    set f [open $stamp w]
    try { puts -nonewline $f [stamp_text $st] } finally { close $f }
    return $st
}

# The run that the record is of: the project's configuration against the limits of the record's spec
# (skew::use).
proc skew::command {jobs out} {
    variable name
    return [list signoff run signoff/pll.toml -D spec=$name --only spec -j $jobs --out [rel $out]]
}

proc skew::run {argv} {
    set opts [options $argv {spec jobs out stamp doc}]
    use [dict get $opts spec]
    set out [dict get $opts out]
    set cmd [command [dict get $opts jobs] $out]
    set st [run_signoff $cmd $out [dict get $opts stamp]]
    write_doc $out [dict get $opts stamp] [dict get $opts doc]
    puts "skew: [dict get $st last_line]"
    puts "skew: wrote [rel [dict get $opts doc]] from [rel $out] ([minutes [dict get $st wall_s]] minutes)"
}

proc skew::doc {argv} {
    set opts [options $argv {spec run stamp doc}]
    use [dict get $opts spec]
    write_doc [dict get $opts run] [dict get $opts stamp] [dict get $opts doc]
    puts "skew: wrote [rel [dict get $opts doc]] from [rel [dict get $opts run]]"
}

proc skew::main {argv} {
    try {
        switch -- [lindex $argv 0] {
            run { run [lrange $argv 1 end] }
            doc { doc [lrange $argv 1 end] }
            default {
                puts stderr "usage: tclsh scripts/skew.tcl run \[--spec skew|passives\] \[--jobs N\] \[--out DIR\] \[--stamp FILE\] \[--doc FILE\]"
                puts stderr "       tclsh scripts/skew.tcl doc \[--spec skew|passives\] \[--run DIR\] \[--stamp FILE\] \[--doc FILE\]"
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
