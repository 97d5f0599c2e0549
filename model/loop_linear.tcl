# ebb-anchor: the loop's linear model, the first form of the model.
#
# The phase-domain loop of "Adaptive Bandwidth DLLs and PLLs using Regulated Supply CMOS
# Buffers", section PLL Design (Figure 6-(b) and Figure 7): the integral pump charges C_INT, the
# regulator buffers VINT onto the ring's supply VC, and the proportional pump's current flows
# into the regulator's output impedance R_OP, shunted by the decoupling C_DEC.
#
#   average pump current      i = I * theta_e / (2 pi)                        (tristate PFD)
#   integral voltage          VINT = i_I / (s C_INT)
#   ring supply               VC   = (VINT + i_P R_OP) / (1 + s R_OP C_DEC)
#   oscillator phase          theta_out = 2 pi K_V VC / s                     (K_V in Hz/V)
#   open loop                 L(s) = (K_V / (N s)) (I_I / (s C_INT) + I_P R_OP) / (1 + s R_OP C_DEC)
#   closed loop               H(s) = N L / (1 + L)     (theta_out / theta_ref)
#
# Without C_DEC this is equation 7 with, in the notation of equation 8, R = R_OP I_P / I_I:
#   omega_n^2 = K_V I_I / (N C_INT)          (K_V here in rad/s/V divided by 2 pi: see below)
#   zeta      = (I_P R_OP / 2) sqrt(2 pi K_V C_INT / (N I_I))
# Bandwidth is where |H / N| falls to -3 dB; peaking is the largest 20 log10 |H / N|.
#
# The pumps follow the DAC: I_I = ICPI * I_u and I_P = KP * ICPP * I_u, where I_u is the DAC's
# unit current at the operating point (it follows (VINT - VT)^2) and KP the proportional pump's
# multiplier.
#
# Usage: tclsh model/loop_linear.tcl PARAMS.tcl [N ...]
#   PARAMS.tcl sets, in SI units, for the operating point of each N (a name with the suffix _nN,
#   for example kv_hz_v_n8, takes precedence over the plain name): kv_hz_v, r_op, c_dec, c_int,
#   i_u, kp, icpi, icpp.
# Prints, for each N: bw_nN_mhz, peaking_nN_db, fn_nN_mhz, zeta_nN, pole_dec_nN_mhz.

namespace eval loop_linear {
    variable pi [expr {acos(-1)}]

    # complex numbers as {re im}
    proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
    proc cmul {a b} {
        lassign $a ar ai; lassign $b br bi
        list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
    }
    proc cdiv {a b} {
        lassign $a ar ai; lassign $b br bi
        set d [expr {$br*$br + $bi*$bi}]
        if {$d == 0} { error "loop_linear: division by zero" }
        list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
    }
    proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

    # Open-loop gain L(j 2 pi f) for the parameter dict p and divide ratio n.
    proc open_loop {p n f} {
        variable pi
        set w [expr {2*$pi*$f}]
        set s [list 0.0 $w]
        # K_V in rad/s/V; pump gain I/(2 pi) per radian of phase error
        set kv [expr {2*$pi*[dict get $p kv_hz_v]}]
        set filt [cadd [cdiv [list [expr {[dict get $p i_i]/(2*$pi)}] 0.0] [cmul $s [list [dict get $p c_int] 0.0]]] \
                       [list [expr {[dict get $p i_p]*[dict get $p r_op]/(2*$pi)}] 0.0]]
        set filt [cdiv $filt [cadd {1.0 0.0} [cmul $s [list [expr {[dict get $p r_op]*[dict get $p c_dec]}] 0.0]]]]
        cmul [cdiv [list [expr {$kv/$n}] 0.0] $s] $filt
    }

    # |H/N| at f
    proc closed_loop_mag {p n f} {
        set l [open_loop $p $n $f]
        cabs [cdiv $l [cadd {1.0 0.0} $l]]
    }

    # Bandwidth (Hz) and peaking (dB) on a log sweep from 10 kHz to 1 GHz, 400 points a decade,
    # with the -3 dB crossing interpolated in log frequency.
    proc response {p n} {
        set peak 0.0
        set bw ""
        set prev_f ""; set prev_db ""
        for {set k 0} {$k <= 2000} {incr k} {
            set f [expr {1e4 * pow(10.0, $k/400.0)}]
            set db [expr {20*log10([closed_loop_mag $p $n $f])}]
            if {$db > $peak} { set peak $db }
            if {$bw eq "" && $prev_db ne "" && $prev_db >= -3.0 && $db < -3.0} {
                set x [expr {($prev_db + 3.0)/($prev_db - $db)}]
                set bw [expr {$prev_f * pow($f/$prev_f, $x)}]
            }
            set prev_f $f; set prev_db $db
        }
        if {$bw eq ""} { error "loop_linear: no -3 dB crossing between 10 kHz and 1 GHz" }
        list $bw $peak
    }

    # Second-order figures of equation 8, the decoupling pole left out.
    proc second_order {p n} {
        variable pi
        set kv [expr {2*$pi*[dict get $p kv_hz_v]}]
        set wn [expr {sqrt($kv*[dict get $p i_i]/(2*$pi*$n*[dict get $p c_int]))}]
        set zeta [expr {0.5*[dict get $p i_p]*[dict get $p r_op]*[dict get $p c_int]*$wn/[dict get $p i_i]}]
        list [expr {$wn/(2*$pi)}] $zeta
    }

    # The parameters at the operating point of divide ratio n, with i_i and i_p from the words.
    proc load_params {file n} {
        if {![file readable $file]} { error "loop_linear: cannot read $file" }
        set interp [interp create -safe]
        $interp invokehidden source $file
        set p {}
        foreach key {kv_hz_v r_op c_dec c_int i_u kp icpi icpp} {
            set v ""
            foreach name [list ${key}_n$n $key] {
                if {[$interp eval [list info exists $name]]} { set v [$interp eval [list set $name]]; break }
            }
            if {$v eq ""} { error "loop_linear: $file sets neither ${key}_n$n nor $key" }
            if {![string is double -strict $v] || $v <= 0} { error "loop_linear: $key = '$v' in $file is not a positive number" }
            dict set p $key $v
        }
        interp delete $interp
        dict set p i_i [expr {[dict get $p icpi]*[dict get $p i_u]}]
        dict set p i_p [expr {[dict get $p kp]*[dict get $p icpp]*[dict get $p i_u]}]
        return $p
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 1} { puts stderr "usage: tclsh model/loop_linear.tcl PARAMS.tcl \[N ...\]"; exit 2 }
    set ns [lrange $argv 1 end]
    if {$ns eq ""} { set ns {4 8} }
    foreach n $ns {
        set p [loop_linear::load_params [lindex $argv 0] $n]
        puts [format "pole_dec_n%d_mhz = %.4g" $n [expr {1e-6/(2*$loop_linear::pi*[dict get $p r_op]*[dict get $p c_dec])}]]
        lassign [loop_linear::response $p $n] bw peak
        lassign [loop_linear::second_order $p $n] fn zeta
        puts [format "bw_n%d_mhz = %.4g" $n [expr {$bw/1e6}]]
        puts [format "peaking_n%d_db = %.4g" $n $peak]
        puts [format "fn_n%d_mhz = %.4g" $n [expr {$fn/1e6}]]
        puts [format "zeta_n%d = %.4g" $n $zeta]
    }
}
