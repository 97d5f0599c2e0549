# ebb-anchor: the datasheet's tables by N and corner, from the printed figures of runs.
#
#   tclsh scripts/tables.tcl model CORNER=FOLDER ...    the model bench's figures by N and corner
#   tclsh scripts/tables.tcl char CORNER=FOLDER ...     the characterisation's block figures
#   tclsh scripts/tables.tcl loop CORNER=FOLDER ...     the loop bench's figures (transistors, model)
#   tclsh scripts/tables.tcl compare BEFORE AFTER        two whole runs side by side (the README's
#                                                        comparison: damping, bandwidth, static phase error)
#   tclsh scripts/tables.tcl results FOLDER [CONFIG]     the README's results table: every row of
#                                                        signoff/pll.limits.toml with its figure at each
#                                                        corner, from FOLDER/spec/values.csv of a whole
#                                                        `signoff run`, and signoff/pending's reason
#                                                        where a row has no figure; the rows of the benches
#                                                        that hold ebb_vco are labelled as its extraction
#                                                        where CONFIG (signoff/pll.toml) gives it a layout;
#                                                        a figure that its run flags as the end of its
#                                                        search (STEM_bound = 1) is printed as a bound:
#                                                        "at least" against a min, "at most" against a max
#
# FOLDER is a run folder of `signoff sim signoff/pll.toml BENCH --corner CORNER --out FOLDER` (or of
# `signoff run`, build/signoff/pll); the figures are the "name = number" lines of its
# spec/BENCH/CORNER/command.log. Prints Markdown tables; the datasheet's tables are this output,
# pasted with the runs named. A missing folder, log or figure is an error: nothing is left blank.

proc fail {msg} { puts stderr "tables: $msg"; exit 1 }

proc figures {bench corner folder} {
    set log [file join $folder spec $bench $corner command.log]
    if {![file readable $log]} { fail "no $log" }
    set f [open $log]; set text [read $f]; close $f
    set d {}
    foreach {- name value} [regexp -all -inline -line {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $text] {
        dict set d $name $value
    }
    return $d
}

proc get {d name corner} {
    if {![dict exists $d $name]} { fail "no figure $name at $corner" }
    return [dict get $d $name]
}

proc row {cells} { return "| [join $cells { | }] |" }

# The [[spec]] rows of the locked limits: name, figure, min, max, unit, stretch, corners.
proc limit_rows {} {
    set f [open signoff/pll.limits.toml]; set text [read $f]; close $f
    set rows {}
    foreach block [lrange [split [string map {"\[\[spec\]\]" "\x01"} $text] "\x01"] 1 end] {
        set r [dict create min "" max "" unit "" stretch 0 corners ""]
        foreach line [split $block "\n"] {
            if {[regexp {^\[} $line]} break
            if {[regexp {^(\w+) = "([^"]*)"} $line -> k v]} { dict set r $k $v }
            if {[regexp {^(min|max) = ([-0-9.eE+]+)} $line -> k v]} { dict set r $k $v }
            if {[regexp {^stretch = true} $line]} { dict set r stretch 1 }
            if {[regexp {^corners = \[(.*)\]} $line -> v]} { dict set r corners [string map {\" "" , ""} $v] }
            # a mismatch row is sampled at the typical corner
            if {[regexp {^samples = \d+} $line] && [dict get $r corners] eq ""} { dict set r corners tt }
        }
        if {![dict exists $r name] || ![dict exists $r figure]} { fail "a \[\[spec\]\] row without name or figure" }
        lappend rows $r
    }
    if {[llength $rows] == 0} { fail "signoff/pll.limits.toml has no \[\[spec\]\] row" }
    return $rows
}

# The cells that CONFIG gives a layout: the name of each [[cell]] table with a non-empty layout key.
proc drawn_cells {config} {
    if {![file readable $config]} { fail "no configuration $config" }
    set f [open $config]; set text [read $f]; close $f
    set out {}
    foreach part [lrange [split [regsub -all -line {^\[\[cell\]\]\s*$} $text "\x01"] "\x01"] 1 end] {
        # the table ends at the next table header
        set body [lindex [split [regsub -all -line {^\[} $part "\x02\["] "\x02"] 0]
        if {[regexp -line {^name\s*=\s*"([^"]+)"} $body -> n] && [regexp -line {^layout\s*=\s*"([^"]+)"} $body]} {
            lappend out $n
        }
    }
    return $out
}

# 1 when the run of FIGURE (BENCH.NAME) at WHERE (values.csv's "tt" or "ss temp=125") printed
# STEM_bound = 1, STEM being NAME less its unit (fmax_mhz: fmax_bound): the figure is then the end
# of the bench's search, a bound; 0 when it printed STEM_bound = 0 or no such line. The run's log
# is FOLDER/spec/BENCH/WHERE/run.log (a deck) or command.log (a command), WHERE's spaces and = as _.
proc is_bound {folder figure where} {
    lassign [split $figure .] bench name
    set stem [regsub {_[a-z]+$} $name ""]
    set sub [string map {" " _ = _} $where]
    set flags {}
    foreach log {run.log command.log} {
        set path [file join $folder spec $bench $sub $log]
        if {![file readable $path]} continue
        set f [open $path]; set text [read $f]; close $f
        foreach {- v} [regexp -all -inline -line "^${stem}_bound\\s*=\\s*(\\S+)\\s*\$" $text] {
            if {![string is double -strict $v] || ($v != 0 && $v != 1)} { fail "$path: ${stem}_bound = \"$v\" is neither 0 nor 1" }
            lappend flags [expr {$v == 1}]
        }
    }
    if {[llength $flags] > 1} { fail "$bench at $where printed ${stem}_bound [llength $flags] times" }
    return [expr {[llength $flags] == 1 && [lindex $flags 0]}]
}

proc results {folder {config signoff/pll.toml}} {
    set drawn [drawn_cells $config]
    set csv [file join $folder spec values.csv]
    if {![file readable $csv]} { fail "no $csv" }
    set f [open $csv]; set lines [split [string trim [read $f]] "\n"]; close $f
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$csv: unexpected header" }
    set limits [limit_rows]
    set figs {}
    foreach r $limits { dict set figs [dict get $r name] [dict get $r figure] }
    set vals {}
    foreach line [lrange $lines 1 end] {
        set w [split $line ,]
        if {[llength $w] != 5 || ![string is double -strict [lindex $w 2]]} { fail "$csv: unparsed line \"$line\"" }
        lassign $w row where value
        set corner [lindex $where 0]
        set temp [expr {[regexp {temp=(\S+)} $where -> t] ? $t : ""}]
        dict lappend vals $row:$corner [list $value $temp [is_bound $folder [dict get $figs $row] $where]]
    }
    set pend {}
    if {[file readable signoff/pending]} {
        set f [open signoff/pending]
        foreach line [split [read $f] "\n"] {
            if {[regexp {^pll:spec:(\w+)\s+(.*)$} $line -> r why]} { dict set pend $r $why }
        }
        close $f
    }
    puts [row {row figure limit tt ss ff source}]
    puts [row {--- --- --- --- --- --- ---}]
    foreach r $limits {
        dict with r {}
        set lim [expr {$min ne "" && $max ne "" ? "$min to $max" : ($min ne "" ? ">= $min" : "<= $max")}]
        if {$unit ne ""} { append lim " $unit" }
        if {$corners ne ""} { append lim " ($corners)" }
        set cells [list [expr {$stretch ? "$name (stretch)" : $name}] $figure $lim]
        set any 0
        foreach c {tt ss ff} {
            if {$corners ne "" && $c ni $corners} { lappend cells ""; continue }
            if {![dict exists $vals $name:$c]} { lappend cells "not measured"; continue }
            set any 1
            # a row with both limits and several values (temperatures, mismatch samples): their span
            set vs [dict get $vals $name:$c]
            if {$min ne "" && $max ne "" && [llength $vs] > 1} {
                set all [lsort -real [lmap vt $vs {lindex $vt 0}]]
                lappend cells "[format %.4g [lindex $all 0]] to [format %.4g [lindex $all end]] ([llength $all] values)"
                continue
            }
            # the worst of the temperatures: the least against a min, the largest against a max
            set best ""
            foreach vt $vs {
                lassign $vt v t
                if {$best eq "" || ($max ne "" && $min eq "" && $v > [lindex $best 0]) || ($min ne "" && $max eq "" && $v < [lindex $best 0])} {
                    set best $vt
                }
            }
            lassign $best v t b
            # a search's bound: the figure lies beyond it, on the side away from the limit
            set txt [format %.4g $v]
            if {$b} { set txt [expr {$min ne "" ? "at least $txt" : "at most $txt"}] }
            lappend cells [expr {$t ne "" ? "$txt ($t C)" : $txt}]
        }
        set bench [lindex [split $figure .] 0]
        # the transistors' source: the drawn block's extraction for the benches that hold it, where
        # the configuration gives it a layout
        set tr [expr {"ebb_vco" in $drawn && $bench in {vco duty loop model pfdcp supply noise}
                      ? "extraction of ebb_vco, schematic of the other blocks" : "schematic"}]
        switch -- $bench {
            model   { set src [expr {$tr eq "schematic" ? "model, bench model" : "model on blocks measured on the $tr, bench model"}] }
            logic   { set src "controller around the model, and Icarus; bench logic" }
            flow    { set src "the routed layout of the controller (stock OpenROAD flow, sky130hd), bench flow" }
            noise   { set src "estimate from .noise and the impulse sensitivity function ($tr), shaped by the model's loop, bench noise" }
            loop    { set src [expr {[string match *err_pct $figure] ? "model against the transistors ($tr), bench loop" : "$tr, bench loop"}] }
            default { set src "$tr, bench $bench" }
        }
        if {!$any} {
            if {[dict exists $pend $name]} {
                set src [dict get $pend $name]
            } elseif {$stretch} {
                set src "a stretch row (printed, gates nothing): its bench is not built yet"
            } else {
                set src "no figure and no pending row"
            }
        }
        lappend cells $src
        puts [row $cells]
    }
}

# The README's comparison of two whole runs (signoff run folders, e.g. build/signoff/pll of two
# commits): the damping, bandwidth, peaking and static phase error (the model's estimate and the
# transistor loop's figure) at tt, ss and ff, each corner's BEFORE beside its AFTER. A figure of
# the list NEW (printed by the benches since the loop's third cut) that BEFORE's run does not have
# is written "not printed"; any other missing figure is an error.
proc compare {before after} {
    set items {
        model zeta_n4 {} model zeta_n8 {} model bw_n4_mhz {} model bw_n8_mhz {}
        model peaking_n4_db {} model peaking_n8_db {} model band_n4 {} model band_n8 {}
        model r_op_n4_ohm {} model r_op_n8_ohm {} model spe_n4_ps {} model spe_n8_ps {}
        loop static_phase_error_ps {} loop static_phase_error_n8_ps new loop static_phase_error_n4_ps new
        loop band_n8 new loop vint_lock_n8 new loop band_n4 new loop vint_lock_n4 new loop power_mw {}
    }
    set cols [list figure]
    foreach c {tt ss ff} { lappend cols "$c before" "$c after" }
    puts [row $cols]
    puts [row [lrepeat [llength $cols] ---]]
    foreach {bench name new} $items {
        set cells [list "$bench.$name"]
        foreach c {tt ss ff} {
            foreach folder [list $before $after] which {before after} {
                set d [figures $bench $c $folder]
                if {[dict exists $d $name]} {
                    lappend cells [dict get $d $name]
                } elseif {$new eq "new" && $which eq "before"} {
                    lappend cells "not printed"
                } else {
                    fail "no figure $name at $c in $folder"
                }
            }
        }
        puts [row $cells]
    }
    # the noise bench prints "name = number  what it is": the number is the line's third word
    set cells [list noise.jitter_rms_ps]
    foreach folder [list $before $after] {
        set log [file join $folder spec noise ss command.log]
        if {![file readable $log]} { fail "no $log" }
        set f [open $log]; set text [read $f]; close $f
        if {![regexp -line {^jitter_rms_ps = (\S+)(?:\s|$)} $text -> v] || ![string is double -strict $v]} { fail "no figure jitter_rms_ps at ss in $folder" }
        lappend cells $v
    }
    puts ""
    puts [row [list figure "ss before" "ss after"]]
    puts [row {--- --- ---}]
    puts [row $cells]
}

set which [lindex $argv 0]
if {$which eq "compare"} {
    if {[llength $argv] != 3} { fail "usage: tclsh scripts/tables.tcl compare BEFORE AFTER" }
    compare {*}[lrange $argv 1 end]
    exit 0
}
if {$which eq "results"} {
    if {[llength $argv] ni {2 3}} { fail "usage: tclsh scripts/tables.tcl results FOLDER [CONFIG]" }
    results {*}[lrange $argv 1 end]
    exit 0
}
set runs {}
foreach arg [lrange $argv 1 end] {
    if {![regexp {^(tt|ss|ff)=(.+)$} $arg -> c folder]} { fail "\"$arg\" is not CORNER=FOLDER" }
    dict set runs $c $folder
}
if {[dict size $runs] == 0} { fail "usage: tclsh scripts/tables.tcl model|char|loop CORNER=FOLDER ..." }

switch -- $which {
    model {
        puts [row {N corner band VINT ICPI,ICPP "K_V (MHz/V)" "I_I (uA)" "I_P (uA)" "R_OP (ohm)" zeta "f_n (MHz)" "bandwidth, sampled (MHz)" "peaking, sampled (dB)" "bandwidth, continuous (MHz)" "peaking, continuous (dB)" "static phase error estimate (ps)"}]
        puts [row [lrepeat 16 ---]]
        foreach n {4 5 6 7 8} {
            dict for {c folder} $runs {
                set d [figures model $c $folder]
                set cells [list $n $c [get $d band_n$n $c] [get $d vint_n$n $c] "[get $d icpi_n$n $c], [get $d icpp_n$n $c]"]
                foreach k [list kv_n${n}_mhz_v i_i_n${n}_ua i_p_n${n}_ua r_op_n${n}_ohm zeta_n$n fn_n${n}_mhz bw_n${n}_mhz peaking_n${n}_db bw_n${n}_ct_mhz peaking_n${n}_ct_db spe_n${n}_ps] {
                    lappend cells [get $d $k $c]
                }
                puts [row $cells]
            }
        }
        puts ""
        puts [row {corner cold_lock_us}]
        puts [row {--- ---}]
        dict for {c folder} $runs {
            puts [row [list $c [get [figures model $c $folder] cold_lock_us $c]]]
        }
    }
    char {
        set names {c_dec_pf c_int_pf vint_rst tau_rst_ns pfd_t_rst_ps pfd_up_skew_ps pfd_dn_skew_ps q0_i_fc q0_p_fc pump_ratio dac_ratio fol_gain}
        puts [row [list figure {*}[dict keys $runs]]]
        puts [row [lrepeat [expr {[dict size $runs] + 1}] ---]]
        foreach name $names {
            set cells [list $name]
            dict for {c folder} $runs { lappend cells [get [figures model $c $folder] $name $c] }
            puts [row $cells]
        }
        foreach n {4 5 6 7 8} {
            foreach name [list rop_n${n}_ohm tau_n${n}_ns i_u_n${n}_ua i_vco_n${n}_ma] {
                set cells [list $name]
                dict for {c folder} $runs { lappend cells [get [figures model $c $folder] $name $c] }
                puts [row $cells]
            }
        }
    }
    loop {
        set names {locked static_phase_error_ps offset_mean_ps offset_spread_ps fout_mhz power_mw period_pkpk_ps ref_spur_dbc phase_step_err_pct n_step_err_pct}
        puts [row [list figure {*}[dict keys $runs]]]
        puts [row [lrepeat [expr {[dict size $runs] + 1}] ---]]
        foreach name $names {
            set cells [list $name]
            dict for {c folder} $runs { lappend cells [get [figures loop $c $folder] $name $c] }
            puts [row $cells]
        }
    }
    default { fail "unknown table \"$which\" (model, char, loop)" }
}
