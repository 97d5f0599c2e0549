# Tests of the power table (scripts/power_table.tcl): its arithmetic on a known set of currents (the
# rows, their sum, the split of the drawn block and of the proportional pump, VC's split), a missing
# block and garbled figures, which must fail; the reading of the core and the cells (each block's VDD
# pin rewired, the drawn block's and the pump's devices grouped); and the signed device current on a
# known circuit in ngspice, against the current of the supply that feeds it.

source [file join [tests::root] scripts power_table.tcl]

namespace eval tests {}

# The blocks of the known set, as supply_pins gives them.
proc tests::power_pins {} {
    set out {}
    foreach {i c} {xbias ebb_bias xpfd ebb_pfd xdac ebb_pump_dac xcpi ebb_cp xcpp ebb_cp xlpf ebb_lpf
        xvco ebb_vco xbuf ebb_outbuf xdiv ebb_div} {
        lappend out [dict create inst $i cell $c pos 0]
    }
    return $out
}

# The known set: unequal currents (A, ngspice's signs: a source that delivers reads negative), each
# block's power VDD x current at 1.8 V:
#   xbias 0.1 mA 0.18 mW, xpfd 20 uA 0.036, xdac 90 uA 0.162, xcpi 50 uA 0.09, xlpf 1 nA 1.8e-6,
#   xbuf 0.4 mA 0.72, xdiv 0.3 mA 0.54, the core's own VDD 1 pA;
#   xcpp 1.5 mA: static mirror 1.2 mA 2.16 mW, switched 0.29 mA 0.522, the rest 10 uA 0.018;
#   xvco 3 mA: the ring 2 mA 3.6 mW (at VC = 1.2 V: 2.4 mW in the ring, 1.2 in the regulator's output
#   device), the regulator the other 1 mA 1.8 mW;
#   into VC: the regulator's devices 2.01 mA, the pump -10 uA: 2.0 mA, the ring's (closure 0);
#   ebb_vco's VDD devices 3.003 mA against 3 (+0.1%), the pump's 1.49 against 1.5 mA (-0.667%).
# The sum: 9.8280018 mW.
proc tests::power_known {} {
    return [dict create pw_vdd 1.8 pw_vc_mean 1.2 \
        pw_i_xbias -1.0e-4 pw_i_xpfd -2.0e-5 pw_i_xdac -9.0e-5 pw_i_xcpi -5.0e-5 pw_i_xcpp -1.5e-3 \
        pw_i_xlpf -1.0e-9 pw_i_xvco -3.0e-3 pw_i_xbuf -4.0e-4 pw_i_xdiv -3.0e-4 pw_i_core -1.0e-12 \
        pw_i_vco_ring 2.0e-3 pw_i_vco_reg_vc -2.01e-3 pw_i_vco_vdd 3.003e-3 pw_n_vco_decap 1 \
        pw_i_pump_static 1.2e-3 pw_i_pump_switched 2.9e-4 pw_i_pump_out 1.0e-5]
}

proc tests::power_row {t key} {
    foreach r [dict get $t rows] {
        if {[lindex $r 0] eq $key} { return [lindex $r 2] }
    }
    error "no row $key"
}

proc tests::test_power_table_sum {} {
    set t [power::table [power_known] [power_pins] xvco xcpp]
    near [dict get $t sum_mw] 9.8280018 1e-6 "sum of the rows"
    near [dict get $t total_mw] 9.8280018 1e-6 "sum of the sources"
    # every block has its row, the drawn block as three and the proportional pump as three
    set keys [lmap r [dict get $t rows] {lindex $r 0}]
    equal $keys {ring regulator decap xbias xpfd xdac xcpi xcpp_static xcpp_switched xcpp_rest xlpf xbuf xdiv core_vdd} "the rows"
    near [power_row $t xbias] 0.18 1e-9 "bias"
    near [power_row $t xpfd] 0.036 1e-9 "PFD"
    near [power_row $t xdac] 0.162 1e-9 "DAC"
    near [power_row $t xcpi] 0.09 1e-9 "integral pump"
    near [power_row $t xbuf] 0.72 1e-9 "output buffer"
    near [power_row $t xdiv] 0.54 1e-9 "divider"
    near [power_row $t xlpf] 1.8e-6 1e-12 "loop filter"
}

proc tests::test_power_table_split {} {
    set t [power::table [power_known] [power_pins] xvco xcpp]
    near [power_row $t ring] 3.6 1e-9 "ring (2 mA at VDD)"
    near [power_row $t regulator] 1.8 1e-9 "regulator (3 mA less the ring's 2)"
    near [power_row $t decap] 0.0 1e-12 "decoupling"
    near [power_row $t xcpp_static] 2.16 1e-9 "pump's static mirror"
    near [power_row $t xcpp_switched] 0.522 1e-9 "pump's switched source"
    near [power_row $t xcpp_rest] 0.018 1e-9 "pump's rest"
    near [dict get $t p_ring_in_ring_mw] 2.4 1e-9 "ring's power dissipated in the ring (VC x I)"
    near [dict get $t p_ring_in_reg_mw] 1.2 1e-9 "ring's power dissipated in the output device"
    near [dict get $t i_ring_ma] 2.0 1e-9 "ring current"
    near [dict get $t i_reg_vc_ma] 2.01 1e-9 "regulator into VC"
    near [dict get $t i_pump_vc_ua] -10.0 1e-6 "pump into VC"
    near [dict get $t closure_vc_pct] 0.0 1e-9 "VC's balance"
    near [dict get $t closure_vco_vdd_pct] 0.1 1e-9 "ebb_vco's devices against its source"
    near [dict get $t closure_pump_pct] -0.666667 1e-5 "the pump's devices against its source"
    # the roles swapped (the integral pump taken as the proportional one) move the rows
    set u [power::table [power_known] [power_pins] xvco xcpi]
    near [power_row $u xcpp] 2.7 1e-9 "xcpp as a plain row"
    near [power_row $u xcpi_rest] [expr {0.09 - 2.16 - 0.522}] 1e-9 "xcpi's rest with xcpp's devices"
}

proc tests::test_power_table_missing_block {} {
    set f [power_known]
    dict unset f pw_i_xdiv
    fails "*no figure pw_i_xdiv*" { power::table $f [power_pins] xvco xcpp } "a block without its current"
    fails "*no figure pw_i_vco_ring*" { power::table [dict remove [power_known] pw_i_vco_ring] [power_pins] xvco xcpp } "no ring current"
    fails "*no VDD source for block xvco*" {
        power::table [power_known] [lsearch -all -inline -not -regexp [power_pins] {inst xvco}] xvco xcpp
    } "the drawn block without its source"
}

proc tests::test_power_table_garbled {} {
    set f [power_known]
    dict set f pw_i_xbuf "-4.0e-4x"
    fails "*pw_i_xbuf = \"-4.0e-4x\" is not a number*" { power::table $f [power_pins] xvco xcpp } "a garbled current"
    fails "*pw_vdd = 0.0 is not a positive voltage*" { power::table [dict replace [power_known] pw_vdd 0] [power_pins] xvco xcpp } "no supply"
    # the log reader: a garbled value and a name twice with two values fail; other names are skipped
    fails "*pw_i_xbuf = \"nan\" is not a number*" { power::figures "pw_i_xbuf = nan\n" log pw_* } "nan in a log"
    fails "*pw_i_xbuf printed twice*" { power::figures "pw_i_xbuf = 1e-3\npw_i_xbuf = 2e-3\n" log pw_* } "a name twice"
    set g [power::figures "fa_t1 = 1\nfa_t1 = 2\npw_vdd = 1.8\npw_i_core = -1e-12 \n" log pw_*]
    equal [lsort [dict keys $g]] {pw_i_core pw_vdd} "only the pattern's names"
}

# A small core and its cells: every block with a VDD pin on VDD is rewired, one whose VDD port is
# tied elsewhere and one without a VDD port are not, and the port order of each cell is followed.
proc tests::test_power_core_rewire {} {
    set cells [power::subckts ".subckt ca VSS VDD A Y\n.ends\n.subckt cb VDD Y\n.ends\n.subckt cc A Y\n.ends\n.subckt cd VDD Y\n.ends\n"]
    set core_text ".subckt ebb_pll_core VDD VSS IN OUT\nx1 VSS VDD IN n1 ca\nx2 VDD\n+ n2 cb m=4\nx3 n1 n2 cc\nx4 n2 OUT cd\n.ends ebb_pll_core\n"
    set core [power::cell [power::subckts $core_text] ebb_pll_core]
    set pins [power::supply_pins $core $cells]
    equal [lmap p $pins {dict get $p inst}] {x1 x2} "the blocks rewired"
    equal [lmap p $pins {dict get $p pos}] {1 0} "their VDD pins' positions"
    set text [power::core_power_text $core_text $pins]
    if {![regexp -line {^\.subckt ebb_pll_core_power VDD VSS IN OUT VDD_X1 VDD_X2$} $text]} { error "no rewired .subckt line in:\n$text" }
    if {![regexp -line {^x1 VSS VDD_X1 IN n1 ca$} $text]} { error "x1 not rewired:\n$text" }
    if {![regexp -line {^x2 VDD_X2 n2 cb m=4$} $text]} { error "x2 not rewired:\n$text" }
    if {![regexp -line {^x4 n2 OUT cd$} $text]} { error "x4 changed:\n$text" }
    fails "*no subcircuit ce*" { power::supply_pins [power::cell [power::subckts ".subckt ebb_pll_core VDD\nx1 VDD ce\n.ends\n"] ebb_pll_core] $cells } "an unknown cell"
    fails "*defined twice*" { power::cell [power::subckts ".subckt ca A\n.ends\n.subckt ca A\n.ends\n"] ca } "a cell twice"
}

# The drawn block's groups on a small extraction-like netlist: ring devices (a terminal on VC and on
# a ring node), the decoupling, the regulator's devices on VC, and every device on VDD.
proc tests::test_power_vco_groups {} {
    set sub [power::cell [power::subckts [join {
        ".subckt ebb_vco VDD VSS VINT P1 P2 VC"
        "XM0 P1 P2 VC VC sky130_fd_pr__pfet_01v8_lvt l=0.35 w=32"
        "XM1 P2 P1 VC VC sky130_fd_pr__pfet_01v8_lvt l=0.35 w=32"
        "XM2 P1 P2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.3 w=8"
        "XM3 VSS VC VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=900"
        "XM4 VC xreg_d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=160"
        "XM5 VDD xreg_d1 xreg_d1 VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=160"
        "XM6 VC xreg_d3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.3 w=4"
        "XM7 VC P1 VC VC sky130_fd_pr__pfet_01v8 l=0.15 w=1"
        "X8 P1 n3 sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8"
        ".ends"} "\n"]] ebb_vco]
    set g [power::vco_groups $sub]
    equal [lmap x [dict get $g ring] {list [dict get [lindex $x 0] name] [lindex $x 1]}] {{xm0 s} {xm1 s}} "ring"
    equal [lmap x [dict get $g decap] {dict get $x name}] {xm3} "decoupling"
    equal [lmap x [dict get $g reg_vc] {list [dict get [lindex $x 0] name] [lindex $x 1]}] {{xm4 d} {xm6 d}} "regulator on VC"
    equal [lmap x [dict get $g vdd] {list [dict get [lindex $x 0] name] [lindex $x 1]}] {{xm4 s} {xm5 d}} "devices on VDD"
    fails "*no device found for the group ring*" {
        power::vco_groups [power::cell [power::subckts ".subckt ebb_vco VDD VSS P1 VC\nXM4 VC g VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=1\n.ends\n"] ebb_vco]
    } "a drawn block with no ring device"
}

# The pump's devices on VDD split by whether they feed a switch, on the project's own cell.
proc tests::test_power_pump_groups {} {
    set path [file join [root] build xschem ebb_cp.spice]
    if {![file readable $path]} { error "no $path (make netlists)" }
    set g [power::pump_groups [power::cell [power::subckts [power::read_file $path ebb_cp]] ebb_cp]]
    equal [lsort [lmap x [dict get $g static] {dict get [lindex $x 0] name}]] {xmp0 xmp2} "static mirror"
    equal [lmap x [dict get $g switched] {dict get [lindex $x 0] name}] {xmp1} "switched source"
    equal [lsort [lmap x [dict get $g out] {dict get [lindex $x 0] name}]] {xmsn xmsp} "devices on OUT"
}

# The signed device current on a known circuit: an inverter of the kit's devices driven by 50 ps
# edges into 20 fF, its output overshooting both rails (the devices run reversed for part of each
# cycle). The pfet's current into its source and the nfet's into its drain, signed by
# power::device_current, each equal the supply's mean current within 0.1% over whole cycles; the
# kit's unsigned id reads about 10% high (a swapped sign reads the opposite).
proc tests::test_power_device_current_sign {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set lib [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} { error "no kit library $lib" }
    set p [dict create name xp d out g in s vdd b vdd type p model sky130_fd_pr__pfet_01v8]
    set n [dict create name xn d out g in s 0 b 0 type n model sky130_fd_pr__nfet_01v8]
    lassign [power::device_current ipv $p s {} [list [dict create]]] lp sp
    lassign [power::device_current inv $n d {} [list [dict create]]] ln sn
    # the device vectors exist over the run only where they are saved (else a name reads the last
    # point alone)
    set saves [lsort -unique [concat i(vdd) [string map {@m.. @m.} [concat $sp $sn]]]]
    # node names at the top: strip the empty path's leading dot
    set lp [string map {@m.. @m.} $lp]
    set ln [string map {@m.. @m.} $ln]
    set deck [join [list "* signed device currents" ".lib $lib tt" \
        "Vdd vdd 0 1.8" "Vin in 0 pulse(0 1.8 1n 50p 50p 0.45n 1n)" \
        "Xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 m=4" \
        "Xn out in 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 m=4" "C1 out 0 20f" \
        ".save [join $saves { }]" ".options method=trap klu" ".tran 2p 10n" ".control" "set num_threads=1" "run" \
        [string map {@m.. @m.} $lp] [string map {@m.. @m.} $ln] \
        "meas tran iv avg i(vdd) from=2n to=10n" "meas tran ipm avg ipv from=2n to=10n" \
        "meas tran inm avg inv from=2n to=10n" \
        "meas tran iraw avg @m.xp.msky130_fd_pr__pfet_01v8\[id\] from=2n to=10n" \
        "let supply = -iv" "print supply" "print ipm" "print inm" "print iraw" ".endc" ".end"] "\n"]
    set out [ngspice_deck power_sign.sp $deck]
    set g [printed_figures $out {supply ipm inm iraw}]
    set s [dict get $g supply]
    if {!($s > 1e-5)} { error "the supply's mean current $s A is not the inverter's" }
    near [expr {[dict get $g ipm] / $s}] 1.0 0.001 "pfet's signed source current over the supply's"
    near [expr {[dict get $g inm] / $s}] 1.0 0.001 "nfet's signed drain current over the supply's"
    if {!([dict get $g iraw] / $s > 1.03)} { error "the unsigned id reads [dict get $g iraw] against $s: the case does not run the devices reversed" }
}

# The record from a known run folder (the known set as the bench prints it): the sum against the
# loop bench's figure within 1% agrees, 1.5% off fails, and a folder without its device list fails.
proc tests::power_folder {} {
    set dir [file join [tmpdir] runs spec power tt]
    file mkdir $dir
    set f [open [file join $dir command.log] w]
    foreach {k v} {locked 1 static_phase_error_ps 31.0 fout_mhz 800.01 band_preset 3 vint_preset 1.2257 deck_seconds 160} {
        puts $f "$k = $v"
    }
    foreach {k v} [power_known] { puts $f "$k = $v" }
    foreach k {pw_i_vco_ring_0 pw_i_vco_vdd_0} { puts $f "$k = 1e-3" }
    puts $f "p_xcpp_static_mw = 2.16"
    puts $f "sum_mw = 9.8280018"
    close $f
    set f [open [file join $dir ebb_pll_core_power.spice] w]
    puts $f ".subckt ebb_pll_core_power VDD VSS [join [lmap p [power_pins] {string cat VDD_ [string toupper [dict get $p inst]]}]]"
    foreach p [power_pins] { puts $f "[dict get $p inst] VDD_[string toupper [dict get $p inst]] VSS [dict get $p cell]" }
    puts $f ".ends ebb_pll_core_power"
    close $f
    set f [open [file join $dir power_devices.txt] w]
    puts $f "# known"
    puts $f "pw_i_vco_ring_0\txdut.xvco.xm3\ts\td=P1 g=P3 s=VC b=VC sky130_fd_pr__pfet_01v8_lvt"
    puts $f "pw_i_vco_vdd_0\txdut.xvco.xm10\ts\td=VC g=xreg_d1 s=VDD b=VDD sky130_fd_pr__pfet_01v8_lvt"
    close $f
    return $dir
}

proc tests::test_power_doc_against_loop {} {
    set dir [power_folder]
    set doc [file join [tmpdir] power.md]
    set log [file join $dir command.log]
    equal [power::write_doc $doc $log [dict create mw 9.80 run known] sim cmd] 1 "0.29% off agrees"
    set f [open $doc]; set text [read $f]; close $f
    if {![regexp {\| \*\*sum\*\* \| \*\*9\.828\*\* \|} $text]} { error "no sum row 9.828 in the record" }
    if {![regexp {\| ring \(xvco: [^|]*\| 3\.600 \| 36\.6% \|} $text]} { error "no ring row 3.600 mW in the record" }
    if {![regexp {\+0\.29% \(tolerance 1%: agrees\)} $text]} { error "no agreement line in the record" }
    equal [power::write_doc $doc $log [dict create mw 9.68 run known] sim cmd] 0 "1.53% off fails"
    equal [power::write_doc $doc $log [dict create mw 9.98 run known] sim cmd] 0 "-1.52% off fails"
    file delete [file join $dir power_devices.txt]
    fails "*no device list of the run*" { power::write_doc $doc $log [dict create mw 9.80 run known] sim cmd } "no device list"
}
