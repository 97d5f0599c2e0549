# ebb-anchor: the IP's supply power by block at 800 MHz (make power), recorded in a generated
# result file (docs/power.md).
#
#   tclsh scripts/power_table.tcl run [--out build/power] [--doc docs/power.md]
#                                     (--loop FOLDER | --loop-mw MW --loop-run TEXT)
#   tclsh scripts/power_table.tcl bench
#   tclsh scripts/power_table.tcl doc --runs FOLDER [--doc docs/power.md]
#                                     (--loop FOLDER | --loop-mw MW --loop-run TEXT)
#
# run: writes OUT/power.toml (the project's configuration, signoff/pll.toml, and one command bench,
# power, whose command is this script's bench), then
#     signoff sim OUT/power.toml power --corner tt -j 1 --out OUT/runs
# and writes DOC from the bench's figures (OUT/runs/spec/power/tt/command.log), the sum of the
# blocks set against the loop bench's power_mw at tt: the figure of a loop run folder (--loop: its
# spec/loop/tt/command.log, a `signoff run` of signoff/pll.toml or a `signoff sim ... loop --corner
# tt` run) or a figure given with the run that made it (--loop-mw, --loop-run). The two must agree
# within tol_pct (1%); the result is written either way, and the exit status is non-zero when they
# do not, when the bench failed, or when a file cannot be read or written.
#
# bench (the bench's command; SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_HEADER and SIGNOFF_NETLIST from
# signoff): the transistor loop deck benches/loop.sp made a deck of this run by scripts/loop_deck.tcl
# as the supply bench makes it (N = 8 from the start, the pump table's words for N = 8, REF placed
# on the feedback edge with no lead, no N step in the run), to tstop = 0.8 us, the window the last
# 0.4 us (40 whole REF cycles). In that deck the core is ebb_pll_core as spice/ebb_pll_core.spice
# states it, but each block instance's VDD pin (the port named VDD of its cell) is brought out on a
# pin of its own (the subcircuit ebb_pll_core_power, written into the run folder) and fed by a bench
# source of its own, Vsup_INST, with the same voltage as Vsup (which keeps what else the core ties
# to VDD: ebb_bias's EN, a gate). The instances and their cells are read from
# spice/ebb_pll_core.spice and the cells' port lists from $SIGNOFF_NETLIST, so that a changed block
# keeps its row. Each source's current is averaged over the window. Inside the drawn block ebb_vco
# the ring has no pin of its own: its current from VC is read from the extraction's devices (those
# with a channel terminal on VC and a terminal on a ring node P1..P3, none on the regulator's own
# nets), the decoupling's from the devices that have their gate on VC and every other terminal on
# VSS, and the regulator is ebb_vco's VDD current less those two; the proportional pump's VDD current
# is split into its static mirror and its switched source by its cell's devices (a device on VDD
# whose other channel terminal feeds a switch, a device gated by UP, UPB, DN or DNB, is switched).
#
# Device currents: the kit's BSIM4 device reports its channel current id as the magnitude in its
# forward direction (it does not turn negative when the drain and source swap, as the ring's nodes
# and the pump's output do in a cycle), so each device's current into a terminal is id times the
# sign of its drain-source voltage (note "Power table: the kit's device current id does not turn
# with the device"). Capacitive currents average to zero over whole cycles of a periodic
# waveform, so the window's mean of these conductive currents is the mean terminal current; the
# junction and gate currents (pA; the kit's gate-current model is off) are left out. Closure checks
# that the bench prints: the sum of ebb_vco's devices' currents from VDD against its VDD source, the
# pump's devices against its source, and VC's balance (the regulator's devices and the proportional
# pump into VC against the ring and the decoupling out of it).
#
# Prints (name = number): pw_vdd (V), pw_vc_mean (V), the lock over the window (locked,
# static_phase_error_ps, fout_mhz: scripts/loop_figures.tcl's criterion over the 40 REF cycles), each
# row's power in mW (p_ROW_mw), p_sum_mw, and the closure figures (closure_*_pct). The table's rows and
# their arithmetic are power::table's. Any failed simulation, missing file, unparsed line or closure
# outside tol_pct ends the bench with an ERROR line and a non-zero exit.
#
# Run time: one ngspice run, 0.8 us of the whole loop after the open-loop passes: 2.7 and 2.9
# minutes of wall time at tt on a shared machine (build/power/runs on commits 5141258 and c1333bb;
# docs/power.md gives its run's own time).

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info commands bench::env] eq ""} {
    # benches/model.tcl brings scripts/char.tcl, scripts/loop_deck.tcl and scripts/loop_figures.tcl
    source [file join $root benches model.tcl]
}

namespace eval power {
    variable root $::root
    variable n 8
    variable tstop 0.8e-6
    variable tmeas 0.4e-6
    variable cycles 40
    variable tol_pct 1.0
    variable cells {ebb_pfd ebb_cp ebb_pump_dac ebb_lpf ebb_vco ebb_outbuf ebb_div ebb_bias}
    # row labels by cell (a cell not named here is labelled by its name)
    variable labels {
        ebb_outbuf  "output buffer"
        ebb_div     "divider"
        ebb_pfd     "PFD"
        ebb_pump_dac "pump DAC"
        ebb_lpf     "loop filter, C_INT and its reset switch"
        ebb_bias    "bias"
    }
    variable num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc power::fail {msg} {
    return -code error -errorcode {POWER FAULT} "power_table: $msg"
}

proc power::rel {path} {
    variable root
    set p [file normalize $path]
    if {[string first "$root/" $p] == 0} { return [string range $p [string length "$root/"] end] }
    return $p
}

proc power::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} { fail "no $what: [rel $path]" }
    set f [open $path]
    try { set text [read $f] } finally { close $f }
    return $text
}

# ---- netlists

# SPICE TEXT as logical lines: comments and blank lines dropped, "+" continuations joined, inline
# "$ " comments cut.
proc power::logical_lines {text} {
    set out {}
    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} { continue }
        regsub {\s\$\s.*$} $line "" line
        if {[regexp {^\+(.*)$} $line - rest]} {
            if {[llength $out] == 0} { fail "a continuation line with nothing before it: \"$line\"" }
            lset out end "[lindex $out end] [string trim $rest]"
        } else {
            lappend out [string trim $line]
        }
    }
    return $out
}

# The subcircuits of TEXT: a dict NAME (lower case) -> {ports {...} lines {...}}.
proc power::subckts {text} {
    set out [dict create]
    set cur ""
    foreach line [logical_lines $text] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line - name rest]} {
            if {$cur ne ""} { fail "subcircuit $name starts inside $cur" }
            set cur [string tolower $name]
            set ports {}
            foreach tok $rest {
                if {[string first = $tok] >= 0} { break }
                lappend ports $tok
            }
            # a name defined twice (the kit's standard cells can be) is kept as such, and a lookup
            # of it fails (power::cell)
            if {[dict exists $out $cur]} {
                dict set out $cur twice 1
                set cur "$cur twice"
            }
            dict set out $cur [dict create ports $ports lines {} twice 0]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            if {$cur eq ""} { fail "an .ends outside any subcircuit" }
            set cur ""
            continue
        }
        if {$cur ne ""} { dict with out $cur { lappend lines $line } }
    }
    if {$cur ne ""} { fail "subcircuit $cur has no .ends" }
    return $out
}

# The subcircuit NAME of CELLS (subckts'): a failure when it is missing or defined twice.
proc power::cell {cells name} {
    if {![dict exists $cells $name]} { fail "no subcircuit $name in the netlist" }
    if {[dict get $cells $name twice]} { fail "subcircuit $name is defined twice in the netlist" }
    return [dict get $cells $name]
}

# An instance line X...: {name N nodes {...} cell C}; the cell is the last token before the first
# name=value.
proc power::instance {line} {
    set toks {}
    foreach tok [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]] {
        if {[string first = $tok] >= 0} { break }
        lappend toks $tok
    }
    if {[llength $toks] < 2 || ![regexp -nocase {^x} [lindex $toks 0]]} {
        fail "not an instance line: \"$line\""
    }
    return [dict create name [lindex $toks 0] nodes [lrange $toks 1 end-1] cell [string tolower [lindex $toks end]]]
}

proc power::instances {sub} {
    set out {}
    foreach line [dict get $sub lines] {
        if {[regexp -nocase {^x} $line]} { lappend out [instance $line] }
    }
    return $out
}

# The position of port NAME (any case) in PORTS, or -1.
proc power::port_index {ports name} {
    set k 0
    foreach p $ports {
        if {[string equal -nocase $p $name]} { return $k }
        incr k
    }
    return -1
}

# The core's block instances that have a VDD pin on the core's VDD: a list of
# {inst NAME cell CELL pos K} in the core's order, K the VDD pin's position among the cell's ports.
# CORE is ebb_pll_core's subcircuit, CELLS the subcircuits of the netlist (name -> {ports lines}).
proc power::supply_pins {core cells} {
    set cvdd [port_index [dict get $core ports] VDD]
    if {$cvdd < 0} { fail "ebb_pll_core has no port VDD" }
    set vddnet [lindex [dict get $core ports] $cvdd]
    set out {}
    foreach inst [instances $core] {
        set cell [dict get $inst cell]
        set ports [dict get [cell $cells $cell] ports]
        if {[llength $ports] != [llength [dict get $inst nodes]]} {
            fail "ebb_pll_core's [dict get $inst name]: [llength [dict get $inst nodes]] nodes for the [llength $ports] ports of $cell"
        }
        set k [port_index $ports VDD]
        if {$k < 0} { continue }
        if {![string equal -nocase [lindex [dict get $inst nodes] $k] $vddnet]} { continue }
        lappend out [dict create inst [string tolower [dict get $inst name]] cell $cell pos $k]
    }
    if {[llength $out] == 0} { fail "no block of ebb_pll_core has its VDD pin on VDD" }
    return $out
}

# The text of ebb_pll_core_power: CORE_TEXT's ebb_pll_core with each instance of PINS on a VDD net of
# its own, VDD_INST, appended to the ports in PINS' order.
proc power::core_power_text {core_text pins} {
    set names [lmap p $pins {dict get $p inst}]
    set out "* generated by scripts/power_table.tcl from spice/ebb_pll_core.spice; do not edit: ebb_pll_core\n"
    append out "* with each block's VDD pin on a port of its own (VDD_INST), for the power table\n"
    set seen 0
    set done {}
    foreach line [logical_lines $core_text] {
        if {[regexp -nocase {^\.subckt\s+ebb_pll_core\s+(.*)$} $line - rest]} {
            append out ".subckt ebb_pll_core_power $rest [join [lmap x $names {string cat VDD_ [string toupper $x]}]]\n"
            incr seen
            continue
        }
        if {[regexp -nocase {^x} $line]} {
            set inst [instance $line]
            set k [lsearch -exact $names [string tolower [dict get $inst name]]]
            if {$k >= 0} {
                set pos [dict get [lindex $pins $k] pos]
                set toks [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
                set toks [lreplace $toks [expr {$pos + 1}] [expr {$pos + 1}] VDD_[string toupper [lindex $names $k]]]
                set line [join $toks " "]
                lappend done [lindex $names $k]
            }
        }
        if {[regexp -nocase {^\.ends\s+ebb_pll_core\s*$} $line]} { set line ".ends ebb_pll_core_power" }
        append out "$line\n"
    }
    if {$seen != 1} { fail "spice/ebb_pll_core.spice: $seen .subckt ebb_pll_core lines (one expected)" }
    if {[llength $done] != [llength $names]} { fail "spice/ebb_pll_core.spice: an instance's VDD pin was not rewired" }
    return $out
}

# ---- devices

# The MOS devices of a cell's lines: a list of {name N d D g G s S b B type n|p model M}, nets as
# written, the model the kit's (sky130_fd_pr__nfet_... or __pfet_...).
proc power::mos_devices {lines} {
    set out {}
    foreach line $lines {
        if {![regexp -nocase {^x} $line]} { continue }
        set inst [instance $line]
        set model [dict get $inst cell]
        if {![regexp {^sky130_fd_pr__([np])fet_} $model - type]} { continue }
        if {[llength [dict get $inst nodes]] != 4} { fail "device [dict get $inst name]: [llength [dict get $inst nodes]] nodes (d g s b expected)" }
        lassign [dict get $inst nodes] d g s b
        lappend out [dict create name [string tolower [dict get $inst name]] d $d g $g s $s b $b type $type model $model]
    }
    return $out
}

proc power::on {net names} {
    foreach n $names { if {[string equal -nocase $net $n]} { return 1 } }
    return 0
}

# The drawn block's groups from its subcircuit SUB (ports VDD VSS ... VC, ring nodes P1..): a dict
#   ring   {{dev term} ...}  devices with a channel terminal on VC and a terminal on a ring node,
#                            none on a regulator net; term the channel terminal(s) on VC
#   decap  {dev ...}         gate on VC, drain, source and bulk on VSS
#   reg_vc {{dev term} ...}  the other devices with a channel terminal on VC (the regulator's)
#   vdd    {{dev term} ...}  every device with a channel terminal on VDD
# A device with both channel terminals on one net carries no channel current and is left out.
proc power::vco_groups {sub} {
    set ports [dict get $sub ports]
    foreach p {VDD VSS VC} {
        if {[port_index $ports $p] < 0} { fail "ebb_vco has no port $p" }
    }
    set ring_nodes [lsearch -all -inline -regexp $ports {^[Pp][0-9]+$}]
    if {[llength $ring_nodes] == 0} { fail "ebb_vco has no ring node port (P1, P2, ...)" }
    set g [dict create ring {} decap {} reg_vc {} vdd {}]
    foreach dev [mos_devices [dict get $sub lines]] {
        set d [dict get $dev d]; set s [dict get $dev s]; set gt [dict get $dev g]; set b [dict get $dev b]
        if {[on $gt VC] && [on $d VSS] && [on $s VSS] && [on $b VSS]} {
            dict lappend g decap $dev
            continue
        }
        if {[string equal -nocase $d $s]} { continue }
        foreach term {d s} {
            set net [dict get $dev $term]
            if {[on $net VDD]} { dict lappend g vdd [list $dev $term] }
        }
        set vcterm ""
        foreach term {d s} { if {[on [dict get $dev $term] VC]} { set vcterm $term } }
        if {$vcterm eq ""} { continue }
        set nets [list $d $gt $s]
        set ring 0
        set own 0
        foreach net $nets {
            if {[on $net $ring_nodes]} { set ring 1 }
            if {[port_index $ports $net] < 0} { set own 1 }
            if {[on $net VDD]} { set own 1 }
        }
        if {$ring && !$own} {
            dict lappend g ring [list $dev $vcterm]
        } else {
            dict lappend g reg_vc [list $dev $vcterm]
        }
    }
    foreach key {ring vdd} {
        if {[llength [dict get $g $key]] == 0} { fail "ebb_vco: no device found for the group $key" }
    }
    return $g
}

# The pump cell's devices on VDD, split: a dict {static {{dev s|d} ...} switched {...} out {{dev term} ...}},
# out the devices with a channel terminal on OUT. A VDD device is switched when the net at its other
# channel terminal is a channel terminal of a device gated by UP, UPB, DN or DNB.
proc power::pump_groups {sub} {
    set ports [dict get $sub ports]
    foreach p {VDD OUT} { if {[port_index $ports $p] < 0} { fail "ebb_cp has no port $p" } }
    set devs [mos_devices [dict get $sub lines]]
    set switched_nets {}
    foreach dev $devs {
        if {[on [dict get $dev g] {UP UPB DN DNB}]} {
            lappend switched_nets [dict get $dev d] [dict get $dev s]
        }
    }
    if {[llength $switched_nets] == 0} { fail "ebb_cp: no device gated by UP, UPB, DN or DNB" }
    set g [dict create static {} switched {} out {}]
    foreach dev $devs {
        set d [dict get $dev d]; set s [dict get $dev s]
        if {[string equal -nocase $d $s]} { continue }
        foreach {term other} {d s s d} {
            if {[on [dict get $dev $term] VDD]} {
                set key [expr {[on [dict get $dev $other] $switched_nets] ? "switched" : "static"}]
                dict lappend g $key [list $dev $term]
            }
            if {[on [dict get $dev $term] OUT]} { dict lappend g out [list $dev $term] }
        }
    }
    foreach key {static switched out} {
        if {[llength [dict get $g $key]] == 0} { fail "ebb_cp: no device found for the group $key" }
    }
    return $g
}

# ---- the deck

# ngspice's name of a net NET of the cell instanced at PATH (a list of instance names from the deck,
# e.g. {xdut xvco}), given MAPS: for each level, the instance's port -> parent net map. Ports are
# followed up to the deck; VSS's deck net is 0.
proc power::node_name {path net maps} {
    set lvl [llength $path]
    while {$lvl > 0} {
        set m [lindex $maps [expr {$lvl - 1}]]
        set key [string tolower $net]
        if {![dict exists $m $key]} {
            return [string tolower "[join [lrange $path 0 [expr {$lvl - 1}]] .].$net"]
        }
        set net [dict get $m $key]
        incr lvl -1
    }
    return [string tolower $net]
}

proc power::vexpr {node} {
    if {$node eq "0"} { return "0" }
    return "v($node)"
}

# The control lines that make DEV's current into terminal TERM (d or s) the vector VEC, and the
# vectors to save: {lines saves}. PATH and MAPS as node_name's.
proc power::device_current {vec dev term path maps} {
    set mname "@m.[join $path .].[dict get $dev name].m[dict get $dev model]\[id\]"
    set vd [vexpr [node_name $path [dict get $dev d] $maps]]
    set vs [vexpr [node_name $path [dict get $dev s] $maps]]
    # nfet: into the drain id * sgn(vd - vs); pfet: into the source id * sgn(vs - vd)
    if {[dict get $dev type] eq "n"} {
        set into_d "$mname*(2*($vd ge $vs) - 1)"
        set expr [expr {$term eq "d" ? $into_d : "-$into_d"}]
    } else {
        set into_s "$mname*(2*($vs ge $vd) - 1)"
        set expr [expr {$term eq "s" ? $into_s : "-$into_s"}]
    }
    set saves [list $mname]
    foreach v [list $vd $vs] { if {$v ne "0"} { lappend saves $v } }
    return [list "let $vec = $expr" $saves]
}

# The deck's text for the run: the loop deck TEXT (loopdeck::text's) with the core replaced by
# ebb_pll_core_power from CORE_PATH, a bench source for each block's VDD, the vectors saved and the
# measures appended to the control block. PINS: supply_pins'; GROUPS: {vco G pump G cpp INST}.
# Returns {text measures devices}, measures a list of the printed names, devices a list of
# {figure device terminal description} for each device current that the deck averages.
proc power::deck_text {text core_path pins groups} {
    set lines [split $text "\n"]
    # the core's include
    set k [lsearch -all -regexp $lines {^\.include\s+\S+/spice/ebb_pll_core\.spice\s*$}]
    if {[llength $k] != 1} { fail "the loop deck: [llength $k] .include lines of spice/ebb_pll_core.spice (one expected)" }
    set lines [lreplace $lines $k $k ".include $core_path"]
    # the instance of the core: "xdut ..." and its continuation lines
    set k [lsearch -all -regexp $lines {^xdut\s}]
    if {[llength $k] != 1} { fail "the loop deck: [llength $k] lines \"xdut ...\" (one expected)" }
    set e $k
    while {[regexp {^\+} [lindex $lines [expr {$e + 1}]]]} { incr e }
    set xline [join [lmap l [lrange $lines $k $e] {string trimleft $l +}] " "]
    set toks [regexp -all -inline {\S+} $xline]
    if {[lindex $toks end] ne "ebb_pll_core"} { fail "the loop deck's xdut is not an ebb_pll_core" }
    set nodes [lrange $toks 1 end-1]
    set extra [lmap p $pins {string cat vdd_ [dict get $p inst]}]
    set lines [lreplace $lines $k $e "xdut [join $nodes { }]" "+ [join $extra { }] ebb_pll_core_power"]
    # a source for each block's VDD, as Vsup (its lines, with the name and node changed)
    set k [lsearch -all -regexp $lines {^Vsup\s+vdd_ip\s+0\s}]
    if {[llength $k] != 1} { fail "the loop deck: [llength $k] lines \"Vsup vdd_ip 0 ...\" (one expected)" }
    set e $k
    while {[regexp {^\+} [lindex $lines [expr {$e + 1}]]]} { incr e }
    set vsup [lrange $lines $k $e]
    set src {}
    foreach p $pins {
        set i [dict get $p inst]
        lappend src "* block $i ([dict get $p cell]): its VDD pin on a bench source of its own, the same as Vsup"
        foreach l $vsup {
            lappend src [regsub {^Vsup\s+vdd_ip\s} $l "Vsup_$i vdd_$i "]
        }
    }
    set lines [linsert $lines [expr {$e + 1}] {*}$src]
    # the maps from the deck down to the drawn block and the proportional pump
    set core_ports [concat [dict get $groups core_ports] [lmap p $pins {string cat VDD_ [string toupper [dict get $p inst]]}]]
    if {[llength $core_ports] != [llength $nodes] + [llength $extra]} { fail "the loop deck's xdut: [expr {[llength $nodes] + [llength $extra]}] nodes for [llength $core_ports] ports" }
    set top [dict create]
    foreach p $core_ports n [concat $nodes $extra] { dict set top [string tolower $p] [string tolower $n] }
    set ctl {}
    set saves {}
    set meas {}
    set devices {}
    set vdd_of [dict create]
    foreach p $pins {
        set i [dict get $p inst]
        lappend saves "i(vsup_$i)"
        lappend ctl "meas tran pw_i_$i avg i(vsup_$i) from=\$tm1_s to=\$tstop_s"
        lappend meas pw_i_$i
    }
    lappend ctl "meas tran pw_i_core avg i(vsup) from=\$tm1_s to=\$tstop_s"
    lappend meas pw_i_core
    lappend ctl "let pw_vdd = v(vdd_ip)\[0\]"
    lappend meas pw_vdd
    # the drawn block's and the pump's devices, each group's sum averaged over the window
    foreach {gkey inst gsub} [list vco [dict get $groups vco_inst] [dict get $groups vco] \
                                pump [dict get $groups cpp_inst] [dict get $groups pump]] {
        set imap [dict create]
        foreach port [dict get $groups ${gkey}_ports] net [dict get $groups ${gkey}_nets] {
            dict set imap [string tolower $port] [string tolower $net]
        }
        set path [list xdut $inst]
        set maps [list $top $imap]
        foreach part [dict keys $gsub] {
            if {$part eq "decap"} {
                # the decoupling's gate current: none in the kit's model (its gate-current model is
                # off); the group is counted and its current taken as 0
                lappend ctl "let pw_n_${gkey}_decap = [llength [dict get $gsub decap]]"
                lappend meas pw_n_${gkey}_decap
                continue
            }
            set terms {}
            set j 0
            foreach item [dict get $gsub $part] {
                lassign $item dev term
                set vec pw_${gkey}_${part}_$j
                lassign [device_current $vec $dev $term $path $maps] line sv
                lappend ctl $line
                lappend ctl "meas tran pw_i_${gkey}_${part}_$j avg $vec from=\$tm1_s to=\$tstop_s"
                lappend meas pw_i_${gkey}_${part}_$j
                lappend devices [list pw_i_${gkey}_${part}_$j [join $path .].[dict get $dev name] $term \
                    [format "d=%s g=%s s=%s b=%s %s" [dict get $dev d] [dict get $dev g] [dict get $dev s] [dict get $dev b] [dict get $dev model]]]
                lappend saves {*}$sv
                lappend terms $vec
                incr j
            }
            lappend ctl "let pw_${gkey}_${part}_t = [join $terms { + }]"
            lappend ctl "meas tran pw_i_${gkey}_$part avg pw_${gkey}_${part}_t from=\$tm1_s to=\$tstop_s"
            lappend meas pw_i_${gkey}_$part
        }
    }
    lappend saves "v([node_name [list xdut [dict get $groups vco_inst]] VC [list $top [dict get $groups vco_map]]])"
    lappend ctl "meas tran pw_vc_mean avg v([node_name [list xdut [dict get $groups vco_inst]] VC [list $top [dict get $groups vco_map]]]) from=\$tm1_s to=\$tstop_s"
    lappend meas pw_vc_mean
    foreach m $meas { lappend ctl "print $m" }
    # the saves after loop.sp's own .save line
    set k [lsearch -all -regexp $lines {^\.save\s}]
    if {[llength $k] != 1} { fail "the loop deck: [llength $k] .save lines (one expected)" }
    set sv "* the power table's vectors\n.save [join [lsort -unique $saves] { }]"
    set lines [linsert $lines [expr {$k + 1}] $sv]
    # the measures after the deck's power_mw
    set k [lsearch -all -exact $lines "print power_mw"]
    if {[llength $k] != 1} { fail "the loop deck: [llength $k] lines \"print power_mw\" (one expected)" }
    set block [concat [list "* ---- power by block: begin"] $ctl [list "* ---- power by block: end"]]
    set lines [linsert $lines [expr {$k + 1}] {*}$block]
    return [list [join $lines "\n"] $meas $devices]
}

# ---- the table (its arithmetic: tests/test_power.tcl)

# The rows of the table from FIGS (name -> number, the deck's printed figures, currents in A with
# ngspice's signs: a source's current is negative where it delivers) and PINS (supply_pins'), with
# VCO_INST and CPP_INST the drawn block's and the proportional pump's instances. Returns a dict
#   rows   {{key label mw} ...}  in the table's order
#   sum_mw                        the rows' sum
#   total_mw                      the sources' sum (every VDD source and Vsup), which sum_mw equals
#   vdd vc, and the closures (closure_vco_vdd_pct, closure_pump_pct, closure_vc_pct) and the VC figures
# Fails on a figure that is missing or not a number.
proc power::table {figs pins vco_inst cpp_inst} {
    variable labels
    set need {pw_vdd pw_vc_mean pw_i_core pw_i_vco_ring pw_i_vco_reg_vc pw_i_vco_vdd pw_i_pump_static
        pw_i_pump_switched pw_i_pump_out pw_n_vco_decap}
    foreach p $pins { lappend need pw_i_[dict get $p inst] }
    foreach name $need {
        if {![dict exists $figs $name]} { fail "no figure $name" }
        if {![string is double -strict [dict get $figs $name]]} { fail "$name = \"[dict get $figs $name]\" is not a number" }
        set f($name) [expr {double([dict get $figs $name])}]
    }
    set insts [lmap p $pins {dict get $p inst}]
    foreach i [list $vco_inst $cpp_inst] {
        if {$i ni $insts} { fail "no VDD source for block $i" }
    }
    if {!($f(pw_vdd) > 0)} { fail "pw_vdd = $f(pw_vdd) is not a positive voltage" }
    set vdd $f(pw_vdd)
    set mw [expr {1000.0 * $vdd}]
    # each source's delivered current (A)
    set src [dict create]
    foreach i $insts { dict set src $i [expr {-$f(pw_i_$i)}] }
    set i_core [expr {-$f(pw_i_core)}]
    # the drawn block: VC's current into the ring, the decoupling's (none: the model's gate current
    # is off, so the group's current is 0), the regulator the rest of ebb_vco's VDD current
    set i_ring $f(pw_i_vco_ring)
    set i_decap 0.0
    set i_vco [dict get $src $vco_inst]
    set i_reg [expr {$i_vco - $i_ring - $i_decap}]
    # the proportional pump: static mirror and switched source from its devices (current into
    # their VDD terminals), the rest of its VDD current (junctions) reported as the closure
    set i_cpp [dict get $src $cpp_inst]
    set i_st $f(pw_i_pump_static)
    set i_sw $f(pw_i_pump_switched)
    set rows {}
    lappend rows [list ring "ring ($vco_inst: ebb_ring, the current it draws from VC, at VDD)" [expr {$mw * $i_ring}]]
    lappend rows [list regulator "regulator ($vco_inst: ebb_vreg, ebb_vco's VDD current less the ring's and the decoupling's)" [expr {$mw * $i_reg}]]
    lappend rows [list decap "decoupling ($vco_inst: ebb_decap, its gate current; none in the kit's model)" [expr {$mw * $i_decap}]]
    foreach p $pins {
        set i [dict get $p inst]
        set cell [dict get $p cell]
        if {$i eq $vco_inst} { continue }
        if {$i eq $cpp_inst} {
            lappend rows [list ${i}_static "proportional pump ($i, ebb_cp): static mirror" [expr {$mw * $i_st}]]
            lappend rows [list ${i}_switched "proportional pump ($i): switched source" [expr {$mw * $i_sw}]]
            lappend rows [list ${i}_rest "proportional pump ($i): the rest of its VDD current (junctions)" [expr {$mw * ($i_cpp - $i_st - $i_sw)}]]
            continue
        }
        if {$cell eq "ebb_cp"} {
            set label "integral pump ($i, ebb_cp)"
        } elseif {[dict exists $labels $cell]} {
            set label "[dict get $labels $cell] ($i, $cell)"
        } else {
            set label "$cell ($i)"
        }
        lappend rows [list $i $label [expr {$mw * [dict get $src $i]}]]
    }
    lappend rows [list core_vdd "the core's VDD net besides the blocks' pins (ebb_bias's EN, a gate)" [expr {$mw * $i_core}]]
    set sum 0.0
    foreach r $rows { set sum [expr {$sum + [lindex $r 2]}] }
    set total [expr {$i_core * $mw}]
    foreach i $insts { set total [expr {$total + $mw * [dict get $src $i]}] }
    # closures: ebb_vco's devices from VDD against its source; the pump's; VC's balance (into VC:
    # the regulator's devices and the pump's output; out of it: the ring and the decoupling)
    set i_vco_dev $f(pw_i_vco_vdd)
    set i_pump_dev [expr {$i_st + $i_sw}]
    set i_reg_vc [expr {-$f(pw_i_vco_reg_vc)}]
    set i_pump_vc [expr {-$f(pw_i_pump_out)}]
    set vc_in [expr {$i_reg_vc + $i_pump_vc}]
    set vc_out [expr {$i_ring + $i_decap}]
    return [dict create rows $rows sum_mw $sum total_mw $total vdd $vdd vc $f(pw_vc_mean) \
        i_ring_ma [expr {1e3 * $i_ring}] i_reg_vc_ma [expr {1e3 * $i_reg_vc}] i_pump_vc_ua [expr {1e6 * $i_pump_vc}] \
        p_ring_in_ring_mw [expr {1e3 * $f(pw_vc_mean) * $i_ring}] \
        p_ring_in_reg_mw [expr {1e3 * ($vdd - $f(pw_vc_mean)) * $i_ring}] \
        closure_vco_vdd_pct [pct $i_vco_dev $i_vco] closure_pump_pct [pct $i_pump_dev $i_cpp] \
        closure_vc_pct [pct $vc_in $vc_out] n_decap [expr {int($f(pw_n_vco_decap))}]]
}

proc power::pct {a b} {
    if {$b == 0} { fail "a closure against a current of 0" }
    return [expr {100.0 * ($a - $b) / $b}]
}

# The figures of a deck's log or a bench's command log TEXT: name -> number for every "name = number"
# line whose name matches the glob PATTERN; a line "name = x" whose x is not a number fails, and so
# does a name printed twice with two values.
proc power::figures {text what {pattern *}} {
    variable num
    set out [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} [string trim $line] - name value]} {
            if {![string match $pattern $name]} { continue }
            if {![regexp "^$num\$" $value]} { fail "$what: $name = \"$value\" is not a number" }
            if {[dict exists $out $name] && [dict get $out $name] != $value} { fail "$what: $name printed twice ([dict get $out $name], $value)" }
            dict set out $name $value
        }
    }
    return $out
}

# ---- the bench

proc power::setup {netlist_text core_text} {
    set cells [subckts $netlist_text]
    set cores [subckts $core_text]
    set core [cell $cores ebb_pll_core]
    set pins [supply_pins $core $cells]
    # the drawn block (cell ebb_vco) and the proportional pump (the ebb_cp whose OUT is VC's net)
    set vco {}
    foreach inst [instances $core] {
        if {[dict get $inst cell] eq "ebb_vco"} { lappend vco $inst }
    }
    if {[llength $vco] != 1} { fail "ebb_pll_core: [llength $vco] instances of ebb_vco (one expected)" }
    set vco [lindex $vco 0]
    set vports [dict get [cell $cells ebb_vco] ports]
    set vcnet [lindex [dict get $vco nodes] [port_index $vports VC]]
    set cpp {}
    set cports [dict get [cell $cells ebb_cp] ports]
    foreach inst [instances $core] {
        if {[dict get $inst cell] eq "ebb_cp" && [string equal -nocase [lindex [dict get $inst nodes] [port_index $cports OUT]] $vcnet]} {
            lappend cpp $inst
        }
    }
    if {[llength $cpp] != 1} { fail "ebb_pll_core: [llength $cpp] ebb_cp instances drive VC (one expected)" }
    set cpp [lindex $cpp 0]
    # the two instances' nodes as ebb_pll_core_power has them (VDD on VDD_INST)
    foreach var {vco cpp} ports [list $vports $cports] {
        set i [string tolower [dict get [set $var] name]]
        foreach p $pins {
            if {[dict get $p inst] eq $i} {
                dict set $var nodes [lreplace [dict get [set $var] nodes] [dict get $p pos] [dict get $p pos] VDD_[string toupper $i]]
            }
        }
    }
    set groups [dict create core_ports [dict get $core ports] \
        vco_inst [string tolower [dict get $vco name]] vco [vco_groups [cell $cells ebb_vco]] \
        vco_ports $vports vco_nets [dict get $vco nodes] \
        cpp_inst [string tolower [dict get $cpp name]] pump [pump_groups [cell $cells ebb_cp]] \
        pump_ports $cports pump_nets [dict get $cpp nodes]]
    set vmap [dict create]
    foreach p $vports n [dict get $vco nodes] { dict set vmap [string tolower $p] [string tolower $n] }
    dict set groups vco_map $vmap
    return [list $pins $groups]
}

proc power::bench {} {
    variable root
    variable n
    variable tstop
    variable tmeas
    variable cycles
    variable tol_pct
    set dir [file normalize [bench::env SIGNOFF_DIR]]
    set vdd [bench::env SIGNOFF_VDD]
    set ctx [char::context $dir]
    set core_text [read_file [file join $root spice ebb_pll_core.spice] "core netlist"]
    lassign [setup [read_file [dict get $ctx netlist] "netlist"] $core_text] pins groups
    set core_path [file join $dir ebb_pll_core_power.spice]
    set f [open $core_path w]; puts -nonewline $f [core_power_text $core_text $pins]; close $f
    lassign [dict get [bench::pump_table] $n] icpi icpp
    set text [loopdeck::text $ctx [dict create icpi $icpi icpp $icpp n_start $n n_end $n \
        t_nstep 10e-6 ref_lead 0 tstop $tstop tmeas $tmeas]]
    lassign [deck_text $text $core_path $pins $groups] deck meas devices
    set f [open [file join $dir power.sp] w]; puts -nonewline $f $deck; close $f
    # the devices whose currents the deck averages, for the record (write_doc)
    set f [open [file join $dir power_devices.txt] w]
    puts $f "# generated by scripts/power_table.tcl bench: figure, device, terminal, nets and model"
    foreach d $devices { puts $f [join $d "\t"] }
    close $f
    set t0 [clock milliseconds]
    set log [loopdeck::run $dir power.sp "the power deck"]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set figs [figures [read_file $log "log of the power deck"] [rel $log] pw_*]
    foreach m $meas {
        if {![dict exists $figs $m]} { fail "the power deck printed no $m (see [rel $log])" }
    }
    # the lock over the window: the loop bench's criterion
    set data [edges::read_wrdata [file join $dir loop_edges.txt]]
    set th [expr {$vdd / 2.0}]
    set lk [loopfig::figures [edges::rising $data v(ref) $th] [edges::rising $data v(fb) $th] \
        [edges::rising $data v(clk_out) $th] $tstop [expr {100.0 * $n}] 100 $cycles]
    bench::emit locked [dict get $lk locked] %d
    bench::emit static_phase_error_ps [dict get $lk static_phase_error_ps] %.3f
    bench::emit fout_mhz [dict get $lk fout_mhz] %.6f
    bench::emit band_preset [expr {int(round([bench::require_printed $log band_preset]))}] %d
    bench::emit vint_preset [bench::require_printed $log vint_start] %.4f
    bench::emit deck_seconds $secs %.1f
    foreach {k v} $figs { if {[string match pw_* $k]} { bench::emit $k $v %.9g } }
    set t [table $figs $pins [dict get $groups vco_inst] [dict get $groups cpp_inst]]
    foreach r [dict get $t rows] { bench::emit p_[lindex $r 0]_mw [lindex $r 2] %.5f }
    foreach key {sum_mw total_mw i_ring_ma i_reg_vc_ma i_pump_vc_ua p_ring_in_ring_mw p_ring_in_reg_mw
        closure_vco_vdd_pct closure_pump_pct closure_vc_pct} {
        bench::emit $key [dict get $t $key] %.5f
    }
    if {![dict get $lk locked]} { fail "the loop is not locked over the window" }
    foreach key {closure_vco_vdd_pct closure_pump_pct closure_vc_pct} {
        if {!(abs([dict get $t $key]) <= $tol_pct)} {
            fail [format "%s = %.3f%%, outside %.1f%%" $key [dict get $t $key] $tol_pct]
        }
    }
}

# ---- the record

proc power::write_config {path} {
    variable cells
    set f [open $path w]
    puts $f "# generated by scripts/power_table.tcl (make power): the project's configuration and one bench,"
    puts $f "# the supply power by block (scripts/power_table.tcl bench)"
    puts $f "include = \"signoff/pll.toml\""
    puts $f ""
    puts $f "\[\[bench\]\]"
    puts $f "name = \"power\""
    puts $f "command = \"tclsh scripts/power_table.tcl bench\""
    puts $f "cell = \[[join [lmap c $cells {format {"%s"} $c}] {, }]\]"
    puts $f "minutes = 30"
    close $f
}

proc power::options {argv} {
    variable root
    set opts [dict create out [file join $root build power] doc [file join $root docs power.md] \
        loop "" loop_mw "" loop_run "" runs ""]
    if {[llength $argv] % 2 != 0} { fail "options come in pairs (got: $argv)" }
    foreach {key value} $argv {
        switch -- $key {
            --out { dict set opts out [file normalize $value] }
            --doc { dict set opts doc [file normalize $value] }
            --runs { dict set opts runs [file normalize $value] }
            --loop { dict set opts loop [file normalize $value] }
            --loop-mw {
                if {![string is double -strict $value] || !($value > 0)} { fail "--loop-mw \"$value\" is not a positive number" }
                dict set opts loop_mw $value
            }
            --loop-run { dict set opts loop_run $value }
            default { fail "unknown option \"$key\"" }
        }
    }
    set byfolder [expr {[dict get $opts loop] ne ""}]
    set byfig [expr {[dict get $opts loop_mw] ne "" || [dict get $opts loop_run] ne ""}]
    if {$byfolder == $byfig} { fail "give the loop bench's power as --loop FOLDER or as --loop-mw MW --loop-run TEXT (one of the two)" }
    if {$byfig && ([dict get $opts loop_mw] eq "" || [string trim [dict get $opts loop_run]] eq "")} {
        fail "--loop-mw and --loop-run come together"
    }
    return $opts
}

# The loop bench's power at tt: {mw MW run TEXT}.
proc power::loop_reference {opts} {
    if {[dict get $opts loop] ne ""} {
        set log [file join [dict get $opts loop] spec loop tt command.log]
        set figs [figures [read_file $log "loop bench log at tt"] [rel $log]]
        if {![dict exists $figs power_mw]} { fail "[rel $log] has no power_mw" }
        return [dict create mw [dict get $figs power_mw] run "the loop bench at tt in [rel [dict get $opts loop]]"]
    }
    return [dict create mw [dict get $opts loop_mw] run [dict get $opts loop_run]]
}

# The record DOC from the bench's command log LOG; returns 1 when the sum agrees with REF.
proc power::write_doc {doc log ref simline cmdline} {
    variable root
    variable tol_pct
    variable tstop
    variable tmeas
    variable cycles
    set dir [file dirname $log]
    set text [read_file $log "command log of the power bench"]
    set errs [regexp -all -inline -line {^ERROR:.*$} $text]
    set figs [figures $text [rel $log]]
    set ctext [read_file [file join $dir ebb_pll_core_power.spice] "core netlist of the run"]
    set pins {}
    set cells [dict create]
    foreach line [logical_lines $ctext] {
        if {[regexp {^\.subckt ebb_pll_core_power} $line]} {
            foreach tok [lrange $line 2 end] { if {[regexp {^VDD_(\S+)$} $tok - i]} { lappend pins [string tolower $i] } }
        }
        if {[regexp -nocase {^x} $line]} {
            set inst [instance $line]
            dict set cells [string tolower [dict get $inst name]] [dict get $inst cell]
        }
    }
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne "" ? " with changes not yet committed" : ""}]
    # the last commit that changed the circuits, the layout or the deck
    set circ [string trim [exec git -C $root log -1 --format=%h -- xschem spice layout benches/loop.sp rtl/ebb_pump_table.sv scripts/merge_fingers.tcl]]
    set f [open $doc w]
    puts $f "<!-- generated by scripts/power_table.tcl (make power); do not edit: run it again -->"
    puts $f "# Supply power by block at tt (generated)"
    puts $f ""
    puts $f "Generated by `$cmdline` on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, from the"
    puts $f "sources of commit $commit$dirty (the circuits, layout and loop deck as last changed in commit"
    puts $f "$circ), which ran `$simline`. Run folder: `[rel $dir]/` (the deck power.sp, its log"
    puts $f "power.log, the core with each block's VDD on a pin of its own ebb_pll_core_power.spice, the"
    puts $f "devices read power_devices.txt, and the figures command.log)."
    puts $f ""
    if {[llength $errs]} {
        puts $f "**The bench failed:** [string map {| /} [join $errs {; }]]"
        puts $f ""
    }
    set ok 0
    if {[dict exists $figs sum_mw]} {
        set pw [dict create]
        foreach k [dict keys $figs pw_*] { dict set pw $k [dict get $figs $k] }
        # the roles as the run's core states them: the instance of ebb_vco, and the pump whose
        # static row the bench printed; the table again from the raw currents (power::table)
        set vco_inst ""; set cpp_inst ""
        foreach k [dict keys $figs p_*_static_mw] { regexp {^p_(.*)_static_mw$} $k - cpp_inst }
        foreach i $pins {
            if {![dict exists $cells $i]} { fail "the run's core has no instance $i" }
            if {[dict get $cells $i] eq "ebb_vco"} { set vco_inst $i }
        }
        set pl [lmap i $pins {dict create inst $i cell [dict get $cells $i] pos 0}]
        set t [table $pw $pl $vco_inst $cpp_inst]
        set refmw [dict get $ref mw]
        set dev [expr {100.0 * ([dict get $t sum_mw] - $refmw) / $refmw}]
        set ok [expr {abs($dev) <= $tol_pct && [llength $errs] == 0}]
        puts $f "**Source: the transistor loop at tt (1.8 V, 25 C)**, every analog block on transistors: the"
        puts $f "drawn regulated ring ebb_vco as extracted from its layout (`make pex`), the other blocks as their"
        puts $f "leaf cells' schematics (the kit's junction areas, the estimated wire loads). Not the model."
        puts $f ""
        puts $f "**Method.** The loop bench's deck (benches/loop.sp) as the supply bench makes it: N = 8 from the"
        puts $f "start with the pump table's words, the preset band [dict get $figs band_preset] and VINT [format %.4f [dict get $figs vint_preset]] V from the deck's own passes,"
        puts $f "REF placed on the feedback edge, run to [format %.2f [expr {$tstop * 1e6}]] us. Each block's VDD pin is on a bench source of its"
        puts $f "own at the same voltage (nothing stands between the blocks: each source is the IP's supply as"
        puts $f "the loop bench's Vsup is; each row holds what its block spends driving its next stage's inputs)."
        puts $f "Every figure is the mean over the last [format %.2f [expr {$tmeas * 1e6}]] us, $cycles whole REF cycles, over which the loop is"
        puts $f "locked by the loop bench's criterion (locked [dict get $figs locked], static phase error [format %.1f [dict get $figs static_phase_error_ps]] ps, f_out"
        puts $f "[format %.4f [dict get $figs fout_mhz]] MHz). A row's power is VDD ([format %.3f [dict get $t vdd]] V) times its current. Inside the drawn block the"
        puts $f "ring and the regulator share the VDD pin: the ring's current is read from the extraction's devices."
        puts $f ""
        puts $f "| block | power (mW) | share |"
        puts $f "| --- | --- | --- |"
        set sum [dict get $t sum_mw]
        foreach r [dict get $t rows] {
            puts $f [format "| %s | %s | %s |" [lindex $r 1] [mw3 [lindex $r 2]] [share [lindex $r 2] $sum]]
        }
        puts $f [format "| **sum** | **%.3f** | |" $sum]
        puts $f [format "| the loop bench's power_mw (%s) | %.3f | |" [string map {| /} [dict get $ref run]] $refmw]
        puts $f [format "| sum against it | %+.2f%% (tolerance %.0f%%: %s) | |" $dev $tol_pct [expr {$ok ? "agrees" : "FAILS"}]]
        puts $f ""
        puts $f "**VC's split.** The ring draws [format %.3f [dict get $t i_ring_ma]] mA from VC (mean VC [format %.4f [dict get $t vc]] V). Its row charges"
        puts $f "it at VDD, as the supply delivers it: [format %.3f [dict get $t p_ring_in_ring_mw]] mW of that is dissipated in the ring (VC times its"
        puts $f "current) and [format %.3f [dict get $t p_ring_in_reg_mw]] mW in the regulator's output device ((VDD - VC) times it). Into VC, net"
        puts $f "over the window: the regulator's devices [format %.3f [dict get $t i_reg_vc_ma]] mA, the proportional pump's output [format %+.1f [dict get $t i_pump_vc_ua]] uA"
        puts $f "(which the regulator's output then does not deliver: the regulator's row is lower by that"
        puts $f "current at VDD, and the pump's rows hold it). The decoupling ([dict get $t n_decap] device(s), gate on VC, the rest on VSS)"
        puts $f "draws no current in the kit's model (its gate-current model is off): its row is 0."
        puts $f ""
        # the devices' own means
        set dpath [file join $dir power_devices.txt]
        set drows {}
        foreach line [split [read_file $dpath "device list of the run"] "\n"] {
            if {$line eq "" || [string index $line 0] eq "#"} { continue }
            set parts [split $line "\t"]
            if {[llength $parts] != 4} { fail "[rel $dpath]: a garbled line \"$line\"" }
            lassign $parts name devname term desc
            if {![dict exists $figs $name]} { fail "[rel $log] has no $name (device $devname)" }
            lappend drows [list $name $devname $term $desc [dict get $figs $name]]
        }
        puts $f "**The devices read** (mean current into the terminal named, mA; positive into the device):"
        puts $f ""
        puts $f "| group | device | terminal | nets, model | mean (mA) |"
        puts $f "| --- | --- | --- | --- | --- |"
        foreach r $drows {
            lassign $r name devname term desc v
            regsub {^pw_i_} $name "" grp
            regsub {_[0-9]+$} $grp "" grp
            set gl [dict get {vco_ring "ring, from VC" vco_reg_vc "regulator, at VC" vco_vdd "ebb_vco, from VDD"
                pump_static "pump, static mirror" pump_switched "pump, switched source" pump_out "pump, at its output (VC)"} $grp]
            puts $f [format "| %s | %s | %s | %s | %.4f |" $gl $devname $term $desc [expr {1e3 * $v}]]
        }
        puts $f ""
        puts $f "**Closures** (device currents against the sources; tolerance [format %.0f $tol_pct]%): ebb_vco's devices from VDD"
        puts $f [format "against its source %+.3f%%; the proportional pump's static mirror and switched source against" [dict get $t closure_vco_vdd_pct]]
        puts $f [format "its source %+.3f%% (the rest is its row \"the rest\"); VC's balance, in against out, %+.3f%%." [dict get $t closure_pump_pct] [dict get $t closure_vc_pct]]
        puts $f "The sum of the rows equals the sum of the sources ([format %.4f [dict get $t total_mw]] mW) by construction. The device"
        puts $f "currents are the kit's channel currents signed by each device's drain-source voltage (note"
        puts $f "\"Power table: the kit's device current id does not turn with the device\"); capacitive currents"
        puts $f "average to zero over whole cycles; junction and gate currents are left out."
        puts $f ""
        puts $f "Deck run time: [format %.1f [expr {[dict get $figs deck_seconds] / 60.0}]] minutes of wall time on one core (the machine shared)."
    } else {
        puts $f "No table: the bench printed no figures of the table."
    }
    close $f
    return $ok
}

# A row's figure: three decimals, a figure under 0.5 uW as 0.000 (never -0.000).
proc power::mw3 {v} {
    if {abs($v) < 5e-4} { return "0.000" }
    return [format %.3f $v]
}

proc power::share {v sum} {
    if {abs($v) < 5e-4} { return "0.0%" }
    return [format %.1f%% [expr {100.0 * $v / $sum}]]
}

# ARGV as a command line: words with blanks quoted.
proc power::cmdline {words} {
    return [join [lmap w $words {expr {[regexp {\s} $w] ? "\"$w\"" : $w}}] " "]
}

proc power::run {argv} {
    variable root
    set opts [options $argv]
    set ref [loop_reference $opts]
    set out [dict get $opts out]
    file mkdir $out
    set config [file join $out power.toml]
    write_config $config
    set runs [file join $out runs]
    file delete -force $runs
    set sim [list signoff sim [rel $config] power --corner tt -j 1 --out [rel $runs]]
    set simlog [file join $out signoff.log]
    puts "power_table: [join $sim] (log [rel $simlog])"
    set here [pwd]
    cd $root
    set code [catch {exec {*}$sim > $simlog 2>@1} msg]
    cd $here
    set log [file join $runs spec power tt command.log]
    if {![file exists $log]} { fail "signoff sim left no [rel $log]: $msg; see [rel $simlog]" }
    set ok [write_doc [dict get $opts doc] $log $ref [join $sim] "tclsh scripts/power_table.tcl run [cmdline $argv]"]
    puts "power_table: wrote [rel [dict get $opts doc]]"
    if {!$ok} { fail "the bench failed or the sum does not agree with the loop bench's power_mw: see [rel [dict get $opts doc]]" }
}

proc power::doc {argv} {
    set opts [options $argv]
    if {[dict get $opts runs] eq ""} { fail "doc needs --runs FOLDER (a run's OUT/runs)" }
    set log [file join [dict get $opts runs] spec power tt command.log]
    set ok [write_doc [dict get $opts doc] $log [loop_reference $opts] "signoff sim (its run folder [rel [dict get $opts runs]])" "tclsh scripts/power_table.tcl doc [cmdline $argv]"]
    puts "power_table: wrote [rel [dict get $opts doc]]"
    if {!$ok} { fail "the bench failed or the sum does not agree with the loop bench's power_mw" }
}

proc power::main {argv} {
    try {
        switch -- [lindex $argv 0] {
            bench { bench }
            run { run [lrange $argv 1 end] }
            doc { doc [lrange $argv 1 end] }
            default {
                puts stderr "usage: tclsh scripts/power_table.tcl run|doc \[options\] | bench"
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
    exit [power::main $::argv]
}
