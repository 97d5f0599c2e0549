# ebb-anchor: the netlist scan. Fails unless every element of the IP's netlists is a kit device,
# a kit standard cell, one of the IP's own subcircuits or a labelled estimated wire load.
#
#   tclsh scripts/scan_netlists.tcl [--pdk-root DIR] FILE...
#
# FILE... are the IP's netlists (build/xschem/*.spice, spice/*.spice). The kit is read from
# --pdk-root, or else from the environment variable PDK_ROOT; with neither, the scan fails.
#
# An element (a line whose first word is not a dot command) passes only as one of:
#   - an X instance of a kit device: a subcircuit sky130_fd_pr__NAME that the kit's ngspice
#     library defines (the .subckt lines of sky130A/libs.tech/combined/continuous/models_*.spice
#     and combined/rescap/*.spice; the kit's internal sky130_fd_pr__model__* pieces are not
#     devices), with as many nodes as the kit's subcircuit has ports;
#   - an X instance of a kit standard cell: a subcircuit sky130_fd_sc_hd__NAME that
#     sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice defines, node count checked;
#   - an X instance of a subcircuit that one of the scanned files defines, node count checked;
#   - an estimated wire load: a capacitor whose name starts with Cwire_, with one node VSS and
#     the other a net that is not VSS.
# A kit resistor (sky130_fd_pr__res_*) whose mult or m is not 1 fails as well: the kit's combined
# models, which every bench reads, ignore both on a resistor (res_high_po_1p41 L = 2.66 reads 890 ohm
# at mult 1, 2 and 4 alike; note "Kit resistors: mult is ignored"), so one resistor is one line.
# Everything else fails, with its file, line and element: V and I sources, E F G H controlled
# sources, B behavioural sources, S and W switches, A (XSPICE) elements, N (OSDI) devices, T O U
# Y P lines and delays, R resistors and L inductors (the kit's resistors are subcircuits), K
# couplings, M D Q J Z devices that are not kit subcircuits, any other C, and an X instance of a
# subcircuit that no scanned file defines and the kit does not have. A scanned file that
# defines a subcircuit under a kit device's or standard cell's name fails too (it would stand in
# for the kit's), as does a subcircuit defined twice among the scanned files, and an element
# outside every .subckt.
#
# Dot commands: .subckt, .ends, .end and .param pass. An .include (.inc) passes only when the
# file that it names is one of the scanned files; every other dot command (.lib, .model, .func,
# .control, an analysis, an option, an initial condition) fails, since what it brings in or sets
# is not an element that the scan can see. xschem's commented top line "**.subckt NAME ..." and
# "**.ends" are read as .subckt and .ends. Names compare without case, as in ngspice. Comments
# (a line starting with *, or text after ";", " $" or "//") are dropped, and "+" lines continue
# the line before.
#
# Output: one line per file, each fault on its own line below it, and a summary; exit 0 when
# every file is clean, 1 on any fault or on a file that cannot be read.

namespace eval scan {
    # What each element letter is, for the message of a fault.
    variable what {
        a "XSPICE (A) element"
        b "behavioural (B) source"
        d "diode element (D) that is not a kit subcircuit"
        e "voltage-controlled voltage source (E)"
        f "current-controlled current source (F)"
        g "voltage-controlled current source (G)"
        h "current-controlled voltage source (H)"
        i "current source (I)"
        j "JFET element (J)"
        k "inductor coupling (K)"
        l "inductor element (L)"
        m "MOSFET element (M) that is not a kit subcircuit"
        n "OSDI device (N)"
        o "lossy transmission line (O)"
        p "coupled transmission lines (P)"
        q "bipolar element (Q) that is not a kit subcircuit"
        r "resistor element (R); the kit's resistors are sky130_fd_pr__res_* subcircuits"
        s "voltage-controlled switch (S)"
        t "ideal transmission line or delay (T)"
        u "uniform RC line (U)"
        v "voltage source (V)"
        w "current-controlled switch (W)"
        y "transmission line (Y)"
        z "MESFET element (Z)"
    }
}

proc scan::fail {msg} {
    return -code error -errorcode {SCAN FAULT} "scan: $msg"
}

# The logical lines of a SPICE file: {lineno text} pairs, with comments dropped and "+" lines
# joined to the line before. lineno is the line where the logical line starts.
proc scan::logical_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "no readable file: $path"
    }
    set f [open $path r]
    try {
        fconfigure $f -translation auto
        set text [read $f]
    } finally {
        close $f
    }
    set out {}
    set lineno 0
    foreach raw [split $text "\n"] {
        incr lineno
        set line [string trim $raw]
        if {[regexp -nocase {^\*\*\.(subckt|ends)\M} $line]} {
            # xschem's commented top line: read it as the dot command it stands for.
            set line [string range $line 2 end]
        } elseif {[string index $line 0] eq "*"} {
            continue
        }
        regsub {(;|\s\$|//).*$} $line {} line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $out] == 0} {
                lappend out [list $lineno $line]
            } else {
                lset out end 1 "[lindex $out end 1] [string range $line 1 end]"
            }
            continue
        }
        lappend out [list $lineno $line]
    }
    return $out
}

# The words of a logical line. A quoted or braced expression stays one word with what it is
# joined to (ad='int((nf+1)/2) * W/nf * 0.29'), and "a = b" becomes "a=b".
proc scan::words {text} {
    set ws [regexp -all -inline {(?:[^\s'"\{]+|'[^']*'|"[^"]*"|\{[^\}]*\})+} $text]
    set out {}
    set join 0
    foreach w $ws {
        if {$join || ([string index $w 0] eq "=" && [llength $out] > 0)} {
            lset out end "[lindex $out end]$w"
        } else {
            lappend out $w
        }
        set join [expr {[string index $w end] eq "="}]
    }
    return $out
}

# The nodes of an X line or the ports of a .subckt line: the words after the first (and,
# for .subckt, after the name) up to the first parameter or "params:".
proc scan::positional {ws} {
    set out {}
    foreach w $ws {
        if {[string first = $w] >= 0 || [string equal -nocase $w params:]} {
            break
        }
        lappend out $w
    }
    return $out
}

# The subcircuits that a set of kit SPICE files define: a dict of lower-case name -> list of
# port counts, restricted to names that match the glob pattern. Only the .subckt lines and the
# "+" lines that continue them are read.
proc scan::defined_in {files pattern} {
    set defs {}
    foreach path $files {
        set f [open $path r]
        try {
            fconfigure $f -translation auto
            set text [read $f]
        } finally {
            close $f
        }
        foreach m [regexp -all -inline -nocase {(?n)^[ \t]*\.subckt[^\n]*(?:\n[ \t]*\+[^\n]*)*} $text] {
            regsub -all {\n[ \t]*\+} $m { } m
            set ws [words $m]
            if {[llength $ws] >= 2} {
                set name [string tolower [lindex $ws 1]]
                if {[string match $pattern $name]} {
                    dict lappend defs $name [llength [positional [lrange $ws 2 end]]]
                }
            }
        }
    }
    return $defs
}

# The kit's devices and standard cells, from the kit under pdk_root.
# The words NAME=VALUE among WS whose NAME is mult or m (any case) and whose VALUE is not 1: the
# first such "NAME=VALUE", or "" when there is none.
proc scan::mult_not_one {ws} {
    foreach w $ws {
        if {[regexp -nocase {^(mult|m)=(.*)$} $w -> k v] && [string trim $v {'"}] ne "1"} {
            return "$k=$v"
        }
    }
    return ""
}

proc scan::kit {pdk_root} {
    variable kit_cache
    if {[info exists kit_cache($pdk_root)]} {
        return $kit_cache($pdk_root)
    }
    set lib [file join $pdk_root sky130A libs.tech combined]
    set files [lsort [concat [glob -nocomplain -directory [file join $lib continuous] models_*.spice] \
                          [glob -nocomplain -directory [file join $lib rescap] *.spice]]]
    if {[llength $files] == 0} {
        fail "no kit device library under $lib (is the kit at $pdk_root?)"
    }
    set devices [defined_in $files sky130_fd_pr__*]
    foreach name [dict keys $devices] {
        if {[string match sky130_fd_pr__model__* $name]} {
            dict unset devices $name
        }
    }
    set sc [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file isfile $sc]} {
        fail "no kit standard-cell netlist at $sc"
    }
    set cells [defined_in [list $sc] sky130_fd_sc_hd__*]
    if {[dict size $devices] == 0 || [dict size $cells] == 0} {
        fail "read no kit devices or no standard cells under $pdk_root"
    }
    set kit_cache($pdk_root) [dict create devices $devices cells $cells]
    return $kit_cache($pdk_root)
}

# Scans the files against the kit. Returns a list, one entry per file, of dicts with keys
# path, elements (a count), counts (a dict by kind) and faults (a list of "LINE: ELEMENT: why").
proc scan::scan_files {files kit} {
    variable what
    # A file given twice (by overlapping patterns) is scanned once.
    set scanned {}
    set unique {}
    foreach path $files {
        set norm [file normalize $path]
        if {![dict exists $scanned $norm]} {
            dict set scanned $norm 1
            lappend unique $path
        }
    }
    set files $unique
    set devices [dict get $kit devices]
    set cells [dict get $kit cells]

    # First pass: every file's logical lines, and the subcircuits the files define.
    set own {}
    set where {}
    set lines {}
    set twice {}
    foreach path $files {
        dict set lines $path [logical_lines $path]
        foreach item [dict get $lines $path] {
            set ws [words [lindex $item 1]]
            if {[string equal -nocase [lindex $ws 0] .subckt] && [llength $ws] >= 2} {
                set name [string tolower [lindex $ws 1]]
                if {[dict exists $own $name]} {
                    dict set twice $path [lindex $item 0] "[dict get $where $name]"
                }
                dict lappend own $name [llength [positional [lrange $ws 2 end]]]
                dict set where $name "$path:[lindex $item 0]"
            }
        }
    }

    set results {}
    foreach path $files {
        set faults {}
        set counts [dict create device 0 cell 0 own 0 wire 0]
        set elements 0
        set depth 0
        set incontrol 0
        foreach item [dict get $lines $path] {
            lassign $item lineno text
            set ws [words $text]
            set first [lindex $ws 0]
            set lfirst [string tolower $first]
            if {$incontrol} {
                if {$lfirst eq ".endc"} {
                    set incontrol 0
                }
                continue
            }
            if {[string index $first 0] eq "."} {
                switch -- $lfirst {
                    .subckt {
                        if {[llength $ws] < 2} {
                            lappend faults "$lineno: $first: a .subckt with no name"
                        } else {
                            set name [string tolower [lindex $ws 1]]
                            if {[dict exists $devices $name] || [dict exists $cells $name]} {
                                lappend faults "$lineno: .subckt [lindex $ws 1]: defines a subcircuit under a kit name, which would stand in for the kit's"
                            }
                        }
                        if {[dict exists $twice $path $lineno]} {
                            lappend faults "$lineno: .subckt [lindex $ws 1]: defined a second time (first at [dict get $twice $path $lineno])"
                        }
                        if {$depth > 0} {
                            lappend faults "$lineno: .subckt [lindex $ws 1]: a .subckt inside another"
                        }
                        incr depth
                    }
                    .ends {
                        if {$depth == 0} {
                            lappend faults "$lineno: .ends: no .subckt is open"
                        } else {
                            incr depth -1
                        }
                    }
                    .end - .param {
                    }
                    .include - .inc {
                        set target [string trim [lindex $ws 1] {"'}]
                        set resolved [file normalize [file join [file dirname $path] $target]]
                        if {$target eq "" || ![dict exists $scanned $resolved]} {
                            lappend faults "$lineno: $first $target: includes a file that is not scanned"
                        }
                    }
                    .control {
                        lappend faults "$lineno: .control: a control block has no place in an IP netlist"
                        set incontrol 1
                    }
                    default {
                        lappend faults "$lineno: $first: the dot command $first has no place in an IP netlist"
                    }
                }
                continue
            }
            incr elements
            set letter [string tolower [string index $first 0]]
            if {![string is alpha -strict $letter]} {
                lappend faults "$lineno: $first: not an element line"
                continue
            }
            if {$depth == 0} {
                lappend faults "$lineno: $first: an element outside every .subckt"
            }
            switch -- $letter {
                x {
                    set pos [positional [lrange $ws 1 end]]
                    if {[llength $pos] < 2} {
                        lappend faults "$lineno: $first: an X instance with no nodes or no subcircuit"
                        continue
                    }
                    set sub [lindex $pos end]
                    set lsub [string tolower $sub]
                    set nodes [expr {[llength $pos] - 1}]
                    if {[dict exists $devices $lsub]} {
                        set kind device
                        set ports [dict get $devices $lsub]
                    } elseif {[dict exists $cells $lsub]} {
                        set kind cell
                        set ports [dict get $cells $lsub]
                    } elseif {[dict exists $own $lsub]} {
                        set kind own
                        set ports [dict get $own $lsub]
                    } elseif {[string match sky130_fd_pr__* $lsub] || [string match sky130_fd_sc_hd__* $lsub]} {
                        lappend faults "$lineno: $first: $sub is not a device or standard cell that the kit has"
                        continue
                    } else {
                        lappend faults "$lineno: $first: $sub is a subcircuit that no scanned file defines and the kit does not have"
                        continue
                    }
                    if {$nodes ni $ports} {
                        lappend faults "$lineno: $first: $nodes nodes on $sub, which has [join [lsort -unique $ports] { or }] ports"
                        continue
                    }
                    if {$kind eq "device" && [string match sky130_fd_pr__res_* $lsub]} {
                        set bad [mult_not_one [lrange $ws 1 end]]
                        if {$bad ne ""} {
                            lappend faults "$lineno: $first: $bad on the kit resistor $sub: the kit's combined models ignore a resistor's mult and m (one resistor a line)"
                            continue
                        }
                    }
                    dict incr counts $kind
                }
                c {
                    if {![string match -nocase cwire_* $first]} {
                        lappend faults "$lineno: $first: a capacitor element that is not a Cwire_ wire load (the IP's capacitors are sky130_fd_pr__cap_mim_m3_* subcircuits)"
                        continue
                    }
                    set pos [positional [lrange $ws 1 end]]
                    if {[llength $pos] != 3} {
                        lappend faults "$lineno: $first: a wire load must be \"Cwire_NAME NET VSS VALUE\""
                        continue
                    }
                    lassign $pos n1 n2
                    set vss1 [string equal -nocase $n1 VSS]
                    set vss2 [string equal -nocase $n2 VSS]
                    if {$vss1 + $vss2 != 1} {
                        lappend faults "$lineno: $first: a wire load must lie between a net and VSS ($n1, $n2)"
                        continue
                    }
                    dict incr counts wire
                }
                default {
                    if {[dict exists $what $letter]} {
                        lappend faults "$lineno: $first: [dict get $what $letter]"
                    } else {
                        lappend faults "$lineno: $first: not an element that the IP may hold"
                    }
                }
            }
        }
        if {$incontrol} {
            lappend faults "end: a .control block with no .endc"
        }
        if {$depth != 0} {
            lappend faults "end: a .subckt with no .ends"
        }
        lappend results [dict create path $path elements $elements counts $counts faults $faults]
    }
    return $results
}

proc scan::plural {n word} {
    return [expr {$n == 1 ? "$n $word" : "$n ${word}s"}]
}

proc scan::main {argv} {
    set pdk_root {}
    set files {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "--pdk-root"} {
            incr i
            if {$i >= [llength $argv]} {
                puts stderr "scan: --pdk-root needs a folder"
                return 2
            }
            set pdk_root [lindex $argv $i]
        } elseif {[string match -* $a]} {
            puts stderr "scan: unknown option $a"
            return 2
        } else {
            lappend files $a
        }
    }
    if {[llength $files] == 0} {
        puts stderr "usage: tclsh scripts/scan_netlists.tcl \[--pdk-root DIR\] FILE..."
        return 2
    }
    if {$pdk_root eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            puts stderr "scan: no kit: give --pdk-root DIR or set PDK_ROOT"
            return 2
        }
        set pdk_root $::env(PDK_ROOT)
    }
    set unreadable {}
    set readable {}
    foreach path $files {
        if {[file isfile $path] && [file readable $path]} {
            lappend readable $path
        } else {
            lappend unreadable $path
        }
    }
    try {
        set kit [kit $pdk_root]
        set results [scan_files $readable $kit]
    } trap {SCAN FAULT} {msg} {
        puts stderr $msg
        return 1
    }
    set clean 0
    set nfaults 0
    set nelements 0
    foreach path $unreadable {
        puts "scan: $path: FAIL: no such file or not readable"
        incr nfaults
    }
    foreach r $results {
        set path [dict get $r path]
        set c [dict get $r counts]
        set n [dict get $r elements]
        incr nelements $n
        set faults [dict get $r faults]
        if {[llength $faults] == 0} {
            incr clean
            puts "scan: $path: clean, [plural $n element] ([plural [dict get $c device] {kit device}],\
                  [plural [dict get $c cell] {standard cell}], [plural [dict get $c own] {own subcircuit}],\
                  [plural [dict get $c wire] {wire load}])"
        } else {
            incr nfaults [llength $faults]
            puts "scan: $path: FAIL: [plural [llength $faults] fault] in [plural $n element]"
            foreach fault $faults {
                puts "  $path:$fault"
            }
        }
    }
    set nfiles [expr {[llength $results] + [llength $unreadable]}]
    puts "scan: [plural $nfiles file], $clean clean, [expr {$nfiles - $clean}] failed;\
          [plural $nelements element], [plural $nfaults fault]"
    return [expr {$nfaults > 0 || $clean != $nfiles}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [scan::main $::argv]
}
