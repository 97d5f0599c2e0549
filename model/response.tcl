# ebb-anchor: the loop's closed-loop response at one operating point, continuous-time and sampled.
#
# The phase-domain loop of "Adaptive Bandwidth DLLs and PLLs using Regulated Supply CMOS
# Buffers", section PLL Design (equations 7 to 10, Figure 6-(b), Figure 7), with the two things
# that the first linear model left out: VC is a node of its own behind the regulator's output
# impedance, and the integral path reaches VC through the follower's gain g_F.
#
#   pump current (tristate PFD)    i = I theta_e / (2 pi)               theta_e = theta_ref - theta_fb
#   integral voltage               VINT = i_I / (s C_INT)
#   ring supply                    VC (1 + s R_OP C_DEC) = g_F VINT + R_OP i_P
#   oscillator phase               theta_out = 2 pi K_V VC / s          (K_V = dF/dVC in Hz/V)
#   feedback phase                 theta_fb = theta_out / N
#   open loop                      L(s) = (K_V / (N s)) (g_F I_I / (s C_INT) + I_P R_OP) / (1 + s R_OP C_DEC)
#   closed loop                    H = L / (1 + L)                      (theta_fb / theta_ref; theta_out / theta_ref is N H)
# Without C_DEC (the natural frequency and damping of equation 8):
#   omega_n^2 = K_V g_F I_I / (N C_INT)
#   zeta      = (I_P R_OP / 2) sqrt(K_V C_INT / (N g_F I_I))
#
# The sampled loop: the PFD compares phases once a REF period T, so the pump delivers, at each
# REF edge, a charge I theta_e T / (2 pi) rather than a continuous current. With each cycle's
# charge taken as an impulse, the open loop becomes the impulse-invariant transform of L(s):
# with a = g_F I_I / C_INT, b = I_P R_OP, tau = R_OP C_DEC and the phase impulse response
#   g(t) = (K_V / N) (a t + (b - a tau) (1 - exp(-t / tau)))          (g(0) = 0)
#   L(z) = T sum_k g(kT) z^-k
#        = T (K_V / N) (a T z^-1 / (1 - z^-1)^2 + (b - a tau) (1 / (1 - z^-1) - 1 / (1 - e^(-T/tau) z^-1)))
#   H(z) = L(z) / (1 + L(z)), evaluated on z = exp(j 2 pi f T) up to f = 1 / (2 T)
# At this design's pole ratio the sampled loop has 10 to 20% more bandwidth than the
# continuous approximation.
#
# Bandwidth: the lowest frequency where |H| falls through -3 dB, interpolated in log frequency
# on a sweep of 400 points a decade from 10 kHz; peaking: the largest 20 log10 |H| on the sweep.
#
# Procs (P is a dict with n, kv_hz_v, g_f, i_i, i_p, r_op, c_dec, c_int, fref, in SI units;
# every key is required and must be a positive number):
#   response::check P                      -> P, or an error naming the missing or bad key
#   response::h_ct P F / response::h_s P F -> |H| at F (continuous / sampled)
#   response::sweep P WHICH                -> {bw_hz peak_db}, WHICH ct or s
#   response::second_order P               -> {fn_hz zeta}
#   response::figures P                    -> dict bw_ct_mhz peak_ct_db bw_s_mhz peak_s_db fn_mhz zeta pole_mhz

namespace eval response {
    variable pi [expr {acos(-1)}]
    variable keys {n kv_hz_v g_f i_i i_p r_op c_dec c_int fref}
}

proc response::fail {msg} {
    return -code error -errorcode {RESPONSE FAULT} "response: $msg"
}

proc response::check {p} {
    variable keys
    foreach key $keys {
        if {![dict exists $p $key]} {
            fail "the operating point has no $key"
        }
        set v [dict get $p $key]
        if {![string is double -strict $v] || !($v > 0)} {
            fail "$key = \"$v\" is not a positive number"
        }
    }
    return $p
}

# complex numbers as {re im}
proc response::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc response::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc response::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc response::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} { fail "division by zero" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc response::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc response::real {x} { list [expr {double($x)}] 0.0 }

# The loop's figures from P into the caller's variables of the same names (P may hold more keys,
# such as the operating point's own frequency f, which must not shadow a caller's variable).
proc response::take {p} {
    variable keys
    foreach key $keys {
        upvar 1 $key v
        set v [dict get $p $key]
    }
}

# L(j 2 pi f), continuous-time
proc response::l_ct {p f} {
    variable pi
    take $p
    set s [list 0.0 [expr {2*$pi*$f}]]
    set filt [cadd [cdiv [real [expr {$g_f*$i_i/$c_int}]] $s] [real [expr {$i_p*$r_op}]]]
    set filt [cdiv $filt [cadd {1.0 0.0} [cmul $s [real [expr {$r_op*$c_dec}]]]]]
    cmul [cdiv [real [expr {$kv_hz_v/$n}]] $s] $filt
}

# L(z) on z = exp(j 2 pi f T), the impulse-invariant sampled loop
proc response::l_s {p f} {
    variable pi
    take $p
    set t [expr {1.0/$fref}]
    set a [expr {$g_f*$i_i/$c_int}]
    set b [expr {$i_p*$r_op}]
    set tau [expr {$r_op*$c_dec}]
    set w [expr {2*$pi*$f*$t}]
    set zi [list [expr {cos($w)}] [expr {-sin($w)}]]
    set one {1.0 0.0}
    set d1 [csub $one $zi]
    set ramp [cdiv [cmul [real [expr {$a*$t}]] $zi] [cmul $d1 $d1]]
    set step [csub [cdiv $one $d1] [cdiv $one [csub $one [cmul [real [expr {exp(-$t/$tau)}]] $zi]]]]
    set sum [cadd $ramp [cmul [real [expr {$b - $a*$tau}]] $step]]
    cmul [real [expr {$t*$kv_hz_v/$n}]] $sum
}

proc response::h_ct {p f} {
    set l [l_ct $p $f]
    cabs [cdiv $l [cadd {1.0 0.0} $l]]
}

proc response::h_s {p f} {
    set l [l_s $p $f]
    cabs [cdiv $l [cadd {1.0 0.0} $l]]
}

proc response::sweep {p which} {
    check $p
    switch -- $which {
        ct { set fn h_ct; set fmax 1e9 }
        s  { set fn h_s; set fmax [expr {0.5*[dict get $p fref]}] }
        default { fail "sweep: \"$which\" is neither ct nor s" }
    }
    set peak -1e9
    set bw ""
    set prev_f ""; set prev_db ""
    for {set k 0} {1} {incr k} {
        set f [expr {1e4 * pow(10.0, $k/400.0)}]
        if {$f > $fmax} { break }
        set db [expr {20*log10([$fn $p $f])}]
        if {$db > $peak} { set peak $db }
        if {$bw eq "" && $prev_db ne "" && $prev_db >= -3.0 && $db < -3.0} {
            set x [expr {($prev_db + 3.0)/($prev_db - $db)}]
            set bw [expr {$prev_f * pow($f/$prev_f, $x)}]
        }
        set prev_f $f; set prev_db $db
    }
    if {$bw eq ""} { fail "no -3 dB crossing between 10 kHz and [format %.4g $fmax] Hz" }
    list $bw $peak
}

proc response::second_order {p} {
    variable pi
    check $p
    take $p
    set wn [expr {sqrt($kv_hz_v*$g_f*$i_i/($n*$c_int))}]
    set zeta [expr {0.5*$i_p*$r_op*sqrt($kv_hz_v*$c_int/($n*$g_f*$i_i))}]
    list [expr {$wn/(2*$pi)}] $zeta
}

proc response::figures {p} {
    variable pi
    lassign [sweep $p ct] bw_ct peak_ct
    lassign [sweep $p s] bw_s peak_s
    lassign [second_order $p] fn zeta
    dict create bw_ct_mhz [expr {$bw_ct/1e6}] peak_ct_db $peak_ct bw_s_mhz [expr {$bw_s/1e6}] \
        peak_s_db $peak_s fn_mhz [expr {$fn/1e6}] zeta $zeta \
        pole_mhz [expr {1e-6/(2*$pi*[dict get $p r_op]*[dict get $p c_dec])}]
}
