# Tests of the loop's closed-loop response (model/response.tcl) against closed forms.
#
# The known answers: with C_DEC negligible and the reference far above the loop, the loop is the
# type-2 second-order loop of equation 8, whose -3 dB bandwidth and peaking have closed forms
# (x = (omega / omega_n)^2):
#   |H|^2 = (1 + 4 zeta^2 x) / ((1 - x)^2 + 4 zeta^2 x)
#   bandwidth  omega_3dB = omega_n sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1))
#   peak at    x = (sqrt(1 + 8 zeta^2) - 1) / (4 zeta^2)

source [file join [tests::root] model response.tcl]

namespace eval tests {}

# The design's operating point at N = 8, tt (order of magnitude only: these are test inputs)
proc tests::resp_point {} {
    dict create n 8 kv_hz_v 1.758e9 g_f 0.9 i_i 27e-6 i_p 0.94e-3 r_op 116.5 c_dec 13.8e-12 c_int 40.5e-12 fref 1e8
}

proc tests::resp_closed_form {zeta} {
    set x [expr {1 + 2*$zeta*$zeta}]
    set bw_ratio [expr {sqrt($x + sqrt($x*$x + 1))}]
    set xp [expr {(sqrt(1 + 8*$zeta*$zeta) - 1)/(4*$zeta*$zeta)}]
    set h2 [expr {(1 + 4*$zeta*$zeta*$xp)/((1 - $xp)**2 + 4*$zeta*$zeta*$xp)}]
    list $bw_ratio [expr {10*log10($h2)}]
}

proc tests::test_response_second_order_closed_form {} {
    foreach zeta_target {0.5 1.0 2.0} {
        set p [resp_point]
        dict set p c_dec 1e-20
        dict set p fref 1e12
        # set I_P for the damping asked: zeta = (I_P R_OP / 2) sqrt(K_V C_INT / (N g_F I_I))
        dict with p {}
        dict set p i_p [expr {2*$zeta_target/($r_op*sqrt($kv_hz_v*$c_int/($n*$g_f*$i_i)))}]
        lassign [response::second_order $p] fn zeta
        near $zeta $zeta_target 1e-9 "zeta from I_P"
        set wn2 [expr {$kv_hz_v*$g_f*$i_i/($n*$c_int)}]
        near $fn [expr {sqrt($wn2)/(2*acos(-1))}] 1e-3 "natural frequency"
        lassign [resp_closed_form $zeta_target] ratio peak
        set f [response::figures $p]
        near [dict get $f bw_ct_mhz] [expr {$fn*$ratio/1e6}] [expr {0.005*$fn*$ratio/1e6}] "continuous bandwidth, zeta $zeta_target"
        near [dict get $f peak_ct_db] $peak 0.01 "continuous peaking, zeta $zeta_target"
        near [dict get $f bw_s_mhz] [dict get $f bw_ct_mhz] [expr {0.005*[dict get $f bw_ct_mhz]}] "sampled = continuous far below the reference"
    }
}

proc tests::test_response_natural_frequency_scales {} {
    set p [resp_point]
    lassign [response::second_order $p] fn1 z1
    dict set p i_i [expr {4*[dict get $p i_i]}]
    lassign [response::second_order $p] fn4 z4
    near [expr {$fn4/$fn1}] 2.0 1e-9 "four times I_I doubles f_n"
    near [expr {$z4/$z1}] 0.5 1e-9 "and halves the damping"
    set p [resp_point]
    dict set p n 4
    lassign [response::second_order $p] fn_n4 z_n4
    near [expr {$fn_n4/$fn1}] [expr {sqrt(2)}] 1e-9 "half the N: sqrt(2) times f_n"
}

proc tests::test_response_sampled_wider {} {
    # the sampled loop has more bandwidth than the continuous approximation at this pole ratio
    set f [response::figures [resp_point]]
    set r [expr {[dict get $f bw_s_mhz]/[dict get $f bw_ct_mhz]}]
    if {!($r > 1.05 && $r < 1.25)} {
        error "sampled over continuous bandwidth $r, expected 1.05 to 1.25"
    }
    near [dict get $f bw_ct_mhz] 4.85 0.05 "continuous bandwidth at the test point"
    # the decoupling pole: 1 / (2 pi R_OP C_DEC)
    near [dict get $f pole_mhz] [expr {1e-6/(2*acos(-1)*116.5*13.8e-12)}] 1e-6 "pole"
}

proc tests::test_response_bad_points_fail {} {
    set p [resp_point]
    fails "*no c_int*" { response::figures [dict remove $p c_int] } "a missing key"
    fails "*r_op = \"-1\"*" { response::figures [dict replace $p r_op -1] } "a negative R_OP"
    fails "*kv_hz_v = \"abc\"*" { response::figures [dict replace $p kv_hz_v abc] } "a garbled K_V"
    fails "*neither ct nor s*" { response::sweep $p z } "an unknown sweep"
}

# An operating point may carry more keys than the loop's (model::point gives the point's own
# frequency f and VC): they change nothing.
proc tests::test_response_extra_keys {} {
    set p [resp_point]
    set a [response::figures $p]
    set b [response::figures [dict merge $p {f 8e8 vc 1.1 s 3 w 2}]]
    foreach key {bw_ct_mhz peak_ct_db bw_s_mhz peak_s_db zeta} {
        near [dict get $b $key] [dict get $a $key] 1e-12 "$key with extra keys"
    }
}
