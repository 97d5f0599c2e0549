# Writes the known-answer run folder of tests/test_noise.tcl (the files beside this script; README.md
# there gives every value and each answer's formula):
#   tclsh tests/cases/noise/known/write_known.tcl
# A run folder as the noise bench leaves it for its conversion (python3 scripts/noise_budget.py convert
# DIR), with sources of known spectra. The values are here once; the test computes its answers from
# the same values by the formulas of README.md, not from these files.

set dir [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]

# the values (SI units)
set C 50e-15; set swing 1.5; set G0 0.1; set G1 0.8
set SN 4e-24; set KN 2e-17; set SP 3e-24; set KP 1.5e-17
set SV 1e-16; set KVF 1e-11
set SB 1e-13; set KB 1e-7
set SI 2e-23; set KI 1e-16; set SPP 5e-22; set KPP 2e-15
set SDI 1e-24; set KDI 4e-18; set SDP 1e-22; set KDP 1e-16
set SX 1e-20
set H0 0.005; set PHI 60.0

proc wr {path names rows} {
    set f [open $path w]
    set head ""
    foreach n $names { append head [format " %-15s" $n] }
    puts $f $head
    foreach row $rows {
        set line ""
        foreach v $row { append line [format "%15.8e " $v] }
        puts $f $line
    }
    close $f
}

file mkdir [file join $dir noise] [file join $dir bias] [file join $dir pumps]
set f [open [file join $dir budget_inputs.txt] w]
puts $f "# the known-answer run folder of tests/test_noise.tcl (written by write_known.tcl; README.md gives the answers)"
foreach {k v} {f0_hz 8e8 swing_v 1.5 k_nb_s_per_v -1e-9 k_vdd_s_per_v 5e-10 sig_t_s 5e-14
    n 8 kv_hz_v 1.5e9 g_f 0.9 i_i 27e-6 i_p 0.94e-3 r_op 200 c_dec 2e-12 c_int 40.5e-12 fref 1e12 pfd_t_rst 1e-13
    power_mw 7.5} {
    puts $f "$k $v"
}
close $f
set f [open [file join $dir ring_devices.txt] w]
puts $f "# none named: the ring's devices are those under xring"
close $f
set qmax [expr {$C * $swing}]
set f [open [file join $dir isf.txt] w]
puts $f "# phase(cycles) dphi_dq_pos dphi_dq_neg mean (rad/C): Gamma(x) = 0.1 + 0.8 cos(2 pi x) over q_max = 75 fC"
for {set k 0} {$k < 16} {incr k} {
    set x [expr {$k / 16.0}]
    set g [expr {($G0 + $G1 * cos(2 * $pi * $x)) / $qmax}]
    puts $f [format "%.5f %.10g %.10g %.10g" $x $g $g $g]
}
close $f
# the .noise sweeps' points (interpolation between them is exact for white and 1/f spectra)
set freqs {1e4 1e5 1e6 1e7 1e8 1.2e8}
set dn m.xvco.xring.xmn1.msky130_fd_pr__nfet_01v8
set dp m.xvco.xring.xmp1.msky130_fd_pr__pfet_01v8
set dv m.xvco.xreg.xm3.msky130_fd_pr__nfet_01v8
set log [open [file join $dir noise noise.log] w]
puts $log "known-answer noise deck log (tests/cases/noise/known): P1's impedance at the four bias points"
for {set j 0} {$j < 4} {incr j} {
    set cj [expr {round(cos(2 * $pi * $j / 4.0))}]
    # z = 1 / (1 / 0.1 + j w C) at 100 MHz: |z| = 0.1 to 1e-10
    set yr 10.0; set yi [expr {2 * $pi * 1e8 * $C}]
    set d2 [expr {$yr * $yr + $yi * $yi}]
    set zr [expr {$yr / $d2}]; set zi [expr {-$yi / $d2}]
    set zm [expr {hypot($zr, $zi)}]
    puts $log [format "zp1 %d %.15g %.15g" $j $zr $zi]
    set rows {}
    foreach fr $freqs {
        set nw [expr {sqrt($SN * (1 + $cj)) * $zm}]
        set nf [expr {(1 + 0.5 * $cj) * sqrt($KN / $fr) * $zm}]
        set pw [expr {sqrt($SP) * $zm}]
        set pf [expr {sqrt($KP / $fr) * $zm}]
        lappend rows [list $fr [expr {sqrt($nw**2 + $nf**2 + $pw**2 + $pf**2)}] [expr {hypot($nw, $nf)}] $nw $nf [expr {hypot($pw, $pf)}] $pw $pf]
    }
    wr [file join $dir noise ring_$j.txt] [list frequency onoise_spectrum onoise.$dn onoise.$dn.id onoise.$dn.1overf onoise.$dp onoise.$dp.id onoise.$dp.1overf] $rows
    set rows {}
    foreach fr $freqs {
        set vw [expr {sqrt($SV * (1 + 0.5 * $cj))}]; set vf [expr {sqrt($KVF / $fr)}]
        lappend rows [list $fr [expr {sqrt($vw**2 + $vf**2 + $SX)}] [expr {hypot($vw, $vf)}] $vw $vf [expr {sqrt($SX)}] [expr {sqrt($SX)}] 0.0]
    }
    wr [file join $dir noise vc_$j.txt] [list frequency onoise_spectrum onoise.$dv onoise.$dv.id onoise.$dv.1overf onoise.$dn onoise.$dn.id onoise.$dn.1overf] $rows
    set rows {}
    set hm [expr {$H0 * (1 + 0.5 * $cj)}]
    foreach fr {1e4 1e5 1e6 1e7 1e8 1e9 1.2e9} {
        lappend rows [list $fr [expr {$hm * cos($PHI * $pi / 180)}] [expr {$hm * sin($PHI * $pi / 180)}]]
    }
    wr [file join $dir noise hvc_$j.txt] {frequency hr hi} $rows
}
close $log
set db m.xbias.xm1.msky130_fd_pr__nfet_01v8
set rows {}
foreach fr $freqs {
    set tb [expr {sqrt($SB + $KB / $fr)}]
    lappend rows [list $fr $tb $tb [expr {sqrt($SB)}] [expr {sqrt($KB / $fr)}]]
}
wr [file join $dir bias nb_noise.txt] [list frequency onoise_spectrum onoise.$db onoise.$db.id onoise.$db.1overf] $rows
foreach node {i p} other {p i} sw [list $SI $SPP] kf [list $KI $KPP] sd [list $SDI $SDP] kd [list $KDI $KDP] {
    set dd m.xp.xcp$node.xmcn.msky130_fd_pr__nfet_01v8
    set dc m.xp.xdac.xm1.msky130_fd_pr__nfet_01v8
    set dx m.xp.xcp$other.xmcp.msky130_fd_pr__pfet_01v8
    set rows {}
    foreach fr $freqs {
        # current densities as the voltage across the 0.1-ohm hold
        set iw [expr {sqrt($sw) * 0.1}]; set if [expr {sqrt($kf / $fr) * 0.1}]
        set cw [expr {sqrt($sd) * 0.1}]; set cf [expr {sqrt($kd / $fr) * 0.1}]
        set xw [expr {sqrt($SX) * 0.1}]
        lappend rows [list $fr [expr {sqrt($iw**2 + $if**2 + $cw**2 + $cf**2 + $xw**2)}] [expr {hypot($iw, $if)}] $iw $if [expr {hypot($cw, $cf)}] $cw $cf $xw $xw]
    }
    wr [file join $dir pumps pump_$node.txt] [list frequency onoise_spectrum onoise.$dd onoise.$dd.id onoise.$dd.1overf \
        onoise.$dc onoise.$dc.id onoise.$dc.1overf onoise.$dx onoise.$dx.id] $rows
}
puts "write_known: $dir"
