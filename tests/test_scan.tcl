# Tests of the netlist scan (scripts/scan_netlists.tcl) on the small netlists of
# tests/cases/scan/: the clean ones must pass, and each of the others must fail on the one line
# that its first comment names, and on nothing else. The scan reads the kit's device and
# standard-cell names from PDK_ROOT; without it the tests fail.

source [file join [tests::root] scripts scan_netlists.tcl]

namespace eval tests {}

proc tests::scan_kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the scan has no kit to read"
    }
    return [scan::kit $::env(PDK_ROOT)]
}

proc tests::scan_case {name} {
    return [file join [root] tests cases scan $name]
}

# Scans FILES (case names) and returns the faults of the file NAME.
proc tests::scan_faults {name args} {
    set files [lmap f [concat [list $name] $args] {scan_case $f}]
    set results [scan::scan_files $files [scan_kit]]
    return [dict get [lindex $results 0] faults]
}

# The file must fail with exactly one fault, on LINE, naming ELEMENT, and its reason matching
# the glob REASON.
proc tests::scan_fails_once {name line element reason} {
    set faults [scan_faults $name]
    equal [llength $faults] 1 "$name: the number of faults ([join $faults {; }])"
    set fault [lindex $faults 0]
    if {![string match "$line: $element: $reason" $fault]} {
        error "$name: the fault \"$fault\" is not \"$line: $element: $reason\""
    }
}

proc tests::test_scan_kit_names {} {
    set kit [scan_kit]
    foreach {name ports} {sky130_fd_pr__nfet_01v8 4 sky130_fd_pr__nfet_01v8_lvt 4 sky130_fd_pr__pfet_01v8 4
                          sky130_fd_pr__pfet_01v8_hvt 4 sky130_fd_pr__cap_mim_m3_1 2 sky130_fd_pr__cap_mim_m3_2 2
                          sky130_fd_pr__res_high_po_0p35 3 sky130_fd_pr__res_xhigh_po 3} {
        if {![dict exists $kit devices $name]} {
            error "the kit's device $name was not read"
        }
        equal [dict get $kit devices $name] $ports "ports of $name"
    }
    equal [dict get $kit cells sky130_fd_sc_hd__inv_1] 6 "ports of sky130_fd_sc_hd__inv_1"
    equal [dict get $kit cells sky130_fd_sc_hd__dfrtp_1] 8 "ports of sky130_fd_sc_hd__dfrtp_1"
    if {[dict exists $kit devices sky130_fd_pr__model__parasitic__diode_ps2dn]} {
        error "the kit's internal pieces were read as devices"
    }
}

proc tests::test_scan_clean_passes {} {
    set results [scan::scan_files [list [scan_case clean.spice] [scan_case clean_xschem.spice]] [scan_kit]]
    foreach r $results {
        equal [dict get $r faults] {} "faults of [file tail [dict get $r path]]"
    }
    set c [dict get [lindex $results 0] counts]
    equal [dict get [lindex $results 0] elements] 8 "elements of clean.spice"
    equal "[dict get $c device] [dict get $c cell] [dict get $c own] [dict get $c wire]" "4 1 1 2" \
        "kit devices, standard cells, own subcircuits and wire loads of clean.spice"
    equal [dict get [lindex $results 1] counts own] 1 "own subcircuits of clean_xschem.spice"
}

# case_inv is defined in clean.spice only: scanned alone, the xschem-form file must fail.
proc tests::test_scan_definition_from_scanned_files {} {
    set faults [scan_faults clean_xschem.spice]
    equal [llength $faults] 1 "faults of clean_xschem.spice alone"
    if {![string match "10: X1: case_inv is a subcircuit that no scanned file defines*" [lindex $faults 0]]} {
        error "the fault is \"[lindex $faults 0]\""
    }
}

proc tests::test_scan_voltage_source {} {
    scan_fails_once vsource.spice 5 Vbias "voltage source*"
}

proc tests::test_scan_b_source {} {
    scan_fails_once bsource.spice 4 B1 "behavioural (B) source*"
}

proc tests::test_scan_ideal_capacitor {} {
    scan_fails_once ideal_cap.spice 5 C1 "a capacitor element that is not a Cwire_ wire load*"
}

proc tests::test_scan_resistor {} {
    scan_fails_once resistor.spice 4 R1 "resistor element*"
}

# A kit resistor at mult 2 fails (the combined models ignore it); at mult 1 it passes; m alone too.
proc tests::test_scan_resistor_mult {} {
    scan_fails_once resistor_mult.spice 5 XR1 "mult=2 on the kit resistor*"
    foreach {w want} {{L=1 mult=1 m=1} {} {L=1 m=4} m=4 {L=1 MULT='3'} MULT='3' {L=1} {}} {
        equal [scan::mult_not_one $w] $want "mult_not_one of $w"
    }
}

# The A line fails, and so does the .model line that serves it.
proc tests::test_scan_xspice {} {
    set faults [scan_faults xspice.spice]
    equal [llength $faults] 2 "faults of xspice.spice ([join $faults {; }])"
    if {![string match "4: A1: XSPICE (A) element*" [lindex $faults 0]]} {
        error "the first fault is \"[lindex $faults 0]\""
    }
    if {![string match "5: .model: *" [lindex $faults 1]]} {
        error "the second fault is \"[lindex $faults 1]\""
    }
}

proc tests::test_scan_unknown_subckt {} {
    scan_fails_once unknown_subckt.spice 4 X1 "ideal_buffer is a subcircuit that no scanned file defines and the kit does not have"
}

proc tests::test_scan_cwire_not_to_vss {} {
    scan_fails_once cwire_not_vss.spice 4 Cwire_AY "a wire load must lie between a net and VSS*"
}

proc tests::test_scan_kit_name_wrong {} {
    scan_fails_once kit_name_wrong.spice 4 XM1 "sky130_fd_pr__nfet_01v9 is not a device or standard cell that the kit has"
}

proc tests::test_scan_node_count {} {
    scan_fails_once node_count.spice 4 XM1 "3 nodes on sky130_fd_pr__nfet_01v8, which has 4 ports"
}

proc tests::test_scan_kit_redefined {} {
    scan_fails_once kit_redefined.spice 3 ".subckt sky130_fd_pr__nfet_01v8" "defines a subcircuit under a kit name*"
}

proc tests::test_scan_include_unscanned {} {
    scan_fails_once include_unscanned.spice 3 ".include behavioural_parts.spice" "includes a file that is not scanned"
}

proc tests::test_scan_element_outside {} {
    scan_fails_once outside.spice 6 XM9 "an element outside every .subckt"
}

# A subcircuit defined twice among the scanned files fails at its second definition, and a file
# given twice is scanned once.
proc tests::test_scan_defined_twice {} {
    set results [scan::scan_files [list [scan_case clean.spice] [scan_case defined_twice.spice]] [scan_kit]]
    equal [dict get [lindex $results 0] faults] {} "faults of clean.spice"
    set faults [dict get [lindex $results 1] faults]
    equal [llength $faults] 1 "faults of defined_twice.spice ([join $faults {; }])"
    if {![string match "4: .subckt case_inv: defined a second time (first at *clean.spice:5)" [lindex $faults 0]]} {
        error "the fault is \"[lindex $faults 0]\""
    }
    set results [scan::scan_files [list [scan_case clean.spice] [scan_case clean.spice]] [scan_kit]]
    equal [llength $results] 1 "results for a file given twice"
    equal [dict get [lindex $results 0] faults] {} "faults of clean.spice given twice"
}

# The script as the build runs it: exit 0 and a clean summary on the clean pair; exit 1 with
# the file, line and element on a failing set; a file that does not exist fails.
proc tests::test_scan_script {} {
    scan_kit
    set script [file join [root] scripts scan_netlists.tcl]
    set code [catch {exec [info nameofexecutable] $script --pdk-root $::env(PDK_ROOT) \
                         [scan_case clean.spice] [scan_case clean_xschem.spice] 2>@1} out]
    equal $code 0 "exit code on the clean pair ($out)"
    set last [lindex [split [string trim $out] "\n"] end]
    equal $last "scan: 2 files, 2 clean, 0 failed; 9 elements, 0 faults" "summary on the clean pair"

    set code [catch {exec [info nameofexecutable] $script --pdk-root $::env(PDK_ROOT) \
                         [scan_case clean.spice] [scan_case vsource.spice] [scan_case resistor.spice] 2>@1} out]
    equal $code 1 "catch code on a failing set"
    foreach want [list "[scan_case vsource.spice]:5: Vbias: voltage source*" \
                      "[scan_case resistor.spice]:4: R1: resistor element*" \
                      "scan: 3 files, 1 clean, 2 failed; 12 elements, 2 faults"] {
        set found 0
        foreach line [split $out "\n"] {
            if {[string match $want [string trim $line]]} {
                set found 1
            }
        }
        if {!$found} {
            error "no line \"$want\" in: $out"
        }
    }

    set code [catch {exec [info nameofexecutable] $script --pdk-root $::env(PDK_ROOT) \
                         [scan_case clean.spice] [scan_case no_such.spice] 2>@1} out]
    equal $code 1 "catch code with a missing file"
    if {![string match "*no_such.spice: FAIL: no such file*" $out]} {
        error "no fault for the missing file in: $out"
    }
    set code [catch {exec [info nameofexecutable] $script --pdk-root $::env(PDK_ROOT) 2>@1} out]
    equal $code 1 "catch code with no file ($out)"
}
