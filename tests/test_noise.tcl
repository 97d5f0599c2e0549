# Tests of the noise budget's measurements (scripts/noise_budget.py): the impulse sensitivity
# extraction on a synthetic signal with known phase steps, the integration of known phase-noise
# profiles, the loop's transfers on a known loop, the conversion on a known-answer run folder
# (tests/cases/noise/known: every source free-running and closed loop at every offset of
# noise_by_source.txt, each printed figure, the supply's two paths at 30 degrees so that a sign
# shows, the supply's sensitivity per decade), and missing and garbled inputs, which must fail
# with an ERROR line and a non-zero exit. Inputs: tests/cases/noise/ (README there, and in known/,
# gives each answer); the synthetic signals are written here.

namespace eval tests {}

# Runs the budget script with ARGS; returns {exit-code output}.
proc tests::noise_py {args} {
    if {[auto_execok python3] eq ""} {
        error "python3 is not on PATH"
    }
    set code [catch {exec python3 [file join [root] scripts noise_budget.py] {*}$args 2>@1} out]
    return [list $code $out]
}

proc tests::noise_value {out name} {
    if {![regexp -line "^$name = (\\S+)" $out -> v]} {
        error "no $name in the output: [string range $out 0 300]"
    }
    return $v
}

# A sine at 800 MHz, 0.6 V +- 0.6 V, 200 points a period over 60 periods, its phase stepping by
# DPHI_k (rad) at the end of kick k; kicks of 5 ps at 10.25, 16.5 and 22.8 periods. Writes the
# wave and the kick list into DIR; returns {wave kicks}.
proc tests::noise_synthetic {dir dphis charges} {
    set pi [expr {acos(-1)}]
    set f 800e6
    set per [expr {1.0 / $f}]
    set starts [list [expr {10.25 * $per}] [expr {16.5 * $per}] [expr {22.8 * $per}]]
    set rows {}
    for {set i 0} {$i < 12000} {incr i} {
        set t [expr {$i * $per / 200.0}]
        set phi 0.0
        foreach ts $starts d $dphis {
            if {$t > $ts + 5e-12} { set phi [expr {$phi + $d}] }
        }
        lappend rows [list $t [expr {0.6 + 0.6 * sin(2 * $pi * $f * $t + $phi)}]]
    }
    set wave [file join $dir wave.txt]
    write_wrdata $wave {time v(p1)} $rows
    set kf [file join $dir kicks.txt]
    set k [open $kf w]
    foreach ts $starts q $charges {
        puts $k "$ts [expr {$ts + 5e-12}] $q"
    }
    close $k
    return [list $wave $kf]
}

proc tests::test_noise_isf_synthetic {} {
    set dir [tmpdir]
    # unequal steps of both signs; the third kick's charge negative
    lassign [noise_synthetic $dir {0.01 -0.004 0.02} {2e-15 2e-15 -2e-15}] wave kf
    lassign [noise_py isf $wave $kf] code out
    equal $code 0 "exit code ($out)"
    near [noise_value $out period_ps] 1250.0 1e-3 "period"
    set lines [regexp -all -inline -line {^kick \d+ phase \S+ dphi \S+ dphi_dq \S+$} $out]
    equal [llength $lines] 3 "kick lines"
    foreach line $lines phase {0.252 0.5036 0.803} dphi {0.01 -0.004 0.02} g {5e12 -2e12 -1e13} {
        lassign $line - k - ph - dp - gq
        near $ph $phase 2e-3 "kick $k's phase (cycles after the rising crossing)"
        near $dp $dphi 2e-5 "kick $k's phase shift (rad; earlier crossing is positive)"
        near $gq $g [expr {abs($g) * 0.005}] "kick $k's dphi/dq (rad/C)"
    }
}

proc tests::test_noise_isf_fails {} {
    set dir [tmpdir]
    lassign [noise_synthetic $dir {0.01 -0.004 0.02} {2e-15 2e-15 -2e-15}] wave kf
    # a missing wave
    lassign [noise_py isf [file join $dir none.txt] $kf] code out
    equal $code 1 "missing wave: exit code"
    if {![regexp -line {^ERROR: } $out] || [regexp -line {^kick } $out]} { error "missing wave: no ERROR line, or a figure: $out" }
    # a garbled row
    set f [open $wave a]; puts $f " 1.0e-7 abc"; close $f
    lassign [noise_py isf $wave $kf] code out
    equal $code 1 "garbled wave: exit code"
    if {![string match "*ERROR: *not a row of numbers*" $out]} { error "garbled wave: $out" }
    # a flat node (no crossing)
    set rows {}
    for {set i 0} {$i < 200} {incr i} { lappend rows [list [expr {$i * 1e-11}] 0.0] }
    write_wrdata [file join $dir flat.txt] {time v(p1)} $rows
    lassign [noise_py isf [file join $dir flat.txt] $kf] code out
    equal $code 1 "flat node: exit code"
    if {![string match "*ERROR: isf: the node swings*" $out]} { error "flat node: $out" }
    # a kick list with a garbled line
    set k [open [file join $dir badkicks.txt] w]; puts $k "1e-8 1.005e-8 two-fC"; close $k
    lassign [noise_py isf [file join $dir wave.txt] [file join $dir badkicks.txt]] code out
    equal $code 1 "garbled kick list: exit code"
}

proc tests::test_noise_integrate_profiles {} {
    set c [file join [root] tests cases noise]
    lassign [noise_py integrate [file join $c flat_100.txt] 800e6] code out
    equal $code 0 "flat profile: exit code ($out)"
    near [noise_value $out jitter_rms_ps] 19.892378 1e-5 "flat -100 dBc/Hz, 10 kHz to 50 MHz, 800 MHz"
    lassign [noise_py integrate [file join $c slope_20.txt] 800e6] code out
    equal $code 0 "1/f^2 profile: exit code ($out)"
    near [noise_value $out jitter_rms_ps] 2.813207 1e-5 "-80 dBc/Hz at 10 kHz, -20 dB a decade"
    # the same profile at 400 MHz: twice the jitter
    lassign [noise_py integrate [file join $c slope_20.txt] 400e6] code out
    near [noise_value $out jitter_rms_ps] 5.626414 1e-5 "the same profile at 400 MHz"
}

proc tests::test_noise_integrate_fails {} {
    set c [file join [root] tests cases noise]
    foreach {file pattern} {short_band.txt "*ERROR: integration: the profile spans*" garbled_profile.txt "*ERROR: *not numbers*" none.txt "*ERROR: *no file*"} {
        lassign [noise_py integrate [file join $c $file] 800e6] code out
        equal $code 1 "$file: exit code"
        if {![string match $pattern $out] || [regexp -line {^jitter_rms_ps} $out]} { error "$file: $out" }
    }
}

proc tests::test_noise_shape_known_loop {} {
    source [file join [root] model response.tcl]
    set c [file join [root] tests cases noise]
    set p [dict create n 8 kv_hz_v 1.758e9 g_f 0.9 i_i 27e-6 i_p 0.94e-3 r_op 116.5 c_dec 1e-20 c_int 40.5e-12 fref 1e12]
    lassign [response::second_order $p] fn zeta
    near $fn 1827511.8 1.0 "the test loop's natural frequency"
    near $zeta 1.047883 1e-5 "its damping"
    set pi [expr {acos(-1)}]
    # at f_n: |1 - H|^2 = 1 / (4 zeta^2), |N H|^2 = N^2 (1 + 4 zeta^2) / (4 zeta^2)
    lassign [noise_py shape [file join $c loop_point.txt] $fn] code out
    equal $code 0 "exit code ($out)"
    near [noise_value $out ct_osc] [expr {1.0 / (4 * $zeta**2)}] 1e-4 "oscillator noise at f_n, |1 - H|^2"
    near [noise_value $out ct_ref] [expr {64 * (1 + 4 * $zeta**2) / (4 * $zeta**2)}] 0.01 "REF noise at f_n, |N H|^2"
    near [noise_value $out s_osc] [expr {1.0 / (4 * $zeta**2)}] 1e-3 "the sampled loop far below its rate"
    # far below f_n the integral pump's noise reaches the output as N 2 pi n / I_I
    lassign [noise_py shape [file join $c loop_point.txt] [expr {$fn / 1000}]] code out
    set want [expr {(2 * $pi * 8 / 27e-6)**2}]
    near [noise_value $out ct_pump_i] $want [expr {0.01 * $want}] "integral pump far below f_n"
    # far above f_n the proportional pump's noise passes the open loop: (K_V R_OP / f)^2
    set f [expr {100 * $fn}]
    lassign [noise_py shape [file join $c loop_point.txt] $f] code out
    set want [expr {(1.758e9 * 116.5 / $f)**2}]
    near [noise_value $out ct_pump_p] $want [expr {0.01 * $want}] "proportional pump far above f_n"
}

proc tests::test_noise_shape_fails {} {
    set c [file join [root] tests cases noise]
    lassign [noise_py shape [file join $c loop_point_garbled.txt] 1e6] code out
    equal $code 1 "garbled point: exit code"
    if {![string match "*ERROR: *is not a number*" $out] || [regexp -line {^ct_} $out]} { error "garbled point: $out" }
    lassign [noise_py shape [file join $c none.txt] 1e6] code out
    equal $code 1 "missing point: exit code"
    if {![string match "*ERROR: *no file*" $out]} { error "missing point: $out" }
}

# The REF input's threshold search (threshold_lines, deck ref): a node that falls as
# 0.9 (1 - tanh((vin - 0.80037) / 0.05)) V crosses 0.9 V at vin = 0.80037 V; the two sweeps (10 mV,
# then 1 mV over 40 mV on the grid from 0 V) give the value that one 1 mV sweep of 0..1.8 V gives,
# within 1e-9 V, and the crossing within 1 uV (the interpolation between 1 mV points). A node that
# never reaches the level fails its measure.
proc tests::test_noise_threshold_known {} {
    lassign [noise_py threshold v(out) vin 1.8 0.9] code lines
    equal $code 0 "exit code ($lines)"
    set deck "* threshold search\nVin in 0 dc 0\nRin in 0 1k\nBout out 0 v = 0.9*(1 - tanh((v(in) - 0.80037)/0.05))\nRout out 0 1k\n"
    append deck ".control\n$lines\nprint vtrip\n"
    append deck "dc vin 0 1.8 0.001\nlet vfull = -1\nmeas dc vfull when v(out)=0.9 fall=1\nprint vfull\n.endc\n.end\n"
    set out [ngspice_deck thr.sp $deck]
    if {![regexp -line {^vfull = (\S+)} $out -> vf] || ![regexp -line {^vtrip = (\S+)} $out -> vt]} {
        error "no vfull and vtrip printed: [string range $out end-400 end]"
    }
    near $vt $vf 1e-9 "two sweeps against one"
    near $vt 0.80037 1e-6 "the crossing"
    set bad [string map {0.80037 5.0} $deck]
    set out [ngspice_deck thr_bad.sp $bad]
    if {![regexp -nocase {fail|error} $out] || ![regexp -line {^vtrip = -1} $out]} {
        error "a node that never crosses gave no failed measure: [string range $out end-400 end]"
    }
}

# The .noise files as the budget reads them must span 10 kHz to 100 MHz: a sweep that stops short
# fails; a good one gives its points and devices.
proc tests::test_noise_file_span {} {
    set dir [tmpdir]
    set rows {}
    foreach f {1e4 1e5 1e6 1e7 1e8} { lappend rows [list $f 1e-8 2.2e-9 1e-9 2e-9] }
    set good [file join $dir good.txt]
    write_wrdata $good {frequency onoise_spectrum onoise.m1 onoise.m1.id onoise.m1.1overf} $rows
    lassign [noise_py noisefile $good] code out
    equal $code 0 "exit code ($out)"
    near [noise_value $out points] 5 0 "points"
    near [noise_value $out devices] 1 0 "devices"
    set short [file join $dir short.txt]
    write_wrdata $short {frequency onoise_spectrum onoise.m1 onoise.m1.id onoise.m1.1overf} [lrange $rows 0 3]
    lassign [noise_py noisefile $short] code out
    if {$code == 0 || ![string match "ERROR:*spans*" $out]} { error "a sweep to 10 MHz only was read: $out" }
    set late [file join $dir late.txt]
    write_wrdata $late {frequency onoise_spectrum onoise.m1 onoise.m1.id onoise.m1.1overf} [lrange $rows 1 end]
    lassign [noise_py noisefile $late] code out
    if {$code == 0 || ![string match "ERROR:*spans*" $out]} { error "a sweep from 100 kHz was read: $out" }
}

# ---- the core's supply power (python3 scripts/noise_budget.py power WAVE VDD FREF) on known signals
#
# A power deck's wave as ngspice writes it: 10.5 REF periods at 100 MHz, 5 ps a point; REF, FB
# and CLK_OUT sines through VDD/2, rising through it at known times (REF at 1 ns + k 10 ns, FB
# DFB after REF, CLK_OUT at F_CLK); Vsup's current -(I0 + I1 cos(2 pi f_ref t + 0.3)), delivered
# by the source (ngspice's sign), whose mean over whole REF periods is -I0 and over 3.5 of them
# about 2 % away (so that a window of other than whole periods shows). Writes DIR/wave.txt.
proc tests::noise_power_wave {dir dfb fclk {i0 2.25e-3} {i1 1e-3} {periods 10.5} {fb_edges 1}} {
    set pi [expr {acos(-1)}]
    set vdd 1.71
    set fref 1e8
    set rows {}
    set n [expr {int(round($periods / $fref / 5e-12))}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k * 5e-12}]
        set ref [expr {$vdd / 2 * (1 + sin(2 * $pi * $fref * ($t - 1e-9)))}]
        set fb [expr {$fb_edges ? $vdd / 2 * (1 + sin(2 * $pi * $fref * ($t - 1e-9 - $dfb))) : 0.0}]
        set clk [expr {$vdd / 2 * (1 + sin(2 * $pi * $fclk * ($t - 0.3e-9)))}]
        set i [expr {-($i0 + $i1 * cos(2 * $pi * $fref * $t + 0.3))}]
        lappend rows [list $t $ref $fb $clk $i]
    }
    set wave [file join $dir wave.txt]
    write_wrdata $wave {time v(ref) v(fb) v(clk_out) i(vsup)} $rows
    return $wave
}

# Power to 1e-4 (a factor of 2 or a window of 3.5 periods is caught), CLK_OUT's frequency to 1 ppm,
# the REF-to-FB offset to 0.05 ps with its sign: FB lagging by 25 ps and leading by 40 ps.
proc tests::test_noise_power_known {} {
    foreach dfb {25e-12 -40e-12} fclk {800.4e6 799.1e6} {
        set wave [noise_power_wave [tmpdir] $dfb $fclk]
        lassign [noise_py power $wave 1.71 1e8] code out
        equal $code 0 "exit code ($out)"
        near [noise_value $out power_mw] [expr {1.71 * 2.25}] [expr {1e-4 * 1.71 * 2.25}] "power, FB at $dfb"
        near [noise_value $out power_f_mhz] [expr {$fclk / 1e6}] [expr {1e-6 * $fclk / 1e6}] "CLK_OUT's frequency"
        near [noise_value $out power_offset_ps] [expr {$dfb * 1e12}] 0.05 "the REF-to-FB offset, FB at $dfb"
        if {![regexp -line {^power_window_ns = 65\.0000 105\.0000$} $out]} { error "the window: $out" }
    }
}

# A current that the source takes in (a sign), a wave without Vsup's current, a run shorter than
# its window and an FB without edges: an ERROR line, exit 1, no figure.
proc tests::test_noise_power_fails {} {
    foreach {what args pattern} {
        "the current's sign" {25e-12 800e6 -2.25e-3} "*ERROR: *not a positive power*"
        "a run shorter than the window" {25e-12 800e6 2.25e-3 1e-3 3.5} "*ERROR: *shorter than its window*"
        "no FB edge" {25e-12 800e6 2.25e-3 1e-3 10.5 0} "*ERROR: *0 rising FB edges*"
    } {
        set wave [noise_power_wave [tmpdir] {*}$args]
        lassign [noise_py power $wave 1.71 1e8] code out
        equal $code 1 "$what: exit code"
        if {![string match $pattern $out] || [regexp -line {^power_mw} $out]} { error "$what: $out" }
    }
    set dir [tmpdir]
    write_wrdata [file join $dir wave.txt] {time v(ref) v(fb) v(clk_out)} {{0 0 0 0} {1e-9 1 1 1} {2e-9 0 0 0}}
    lassign [noise_py power [file join $dir wave.txt] 1.71 1e8] code out
    equal $code 1 "no current: exit code"
    if {![string match "*ERROR: *no i(vsup)*" $out]} { error "no current: $out" }
}

# The figure of merit, 10 log10((jitter / 1 s)^2 x (power / 1 mW)): a known value; twice the jitter
# is 6.02 dB more and twice the power 3.01 dB more; a jitter or power that is not positive fails.
proc tests::test_noise_fom_known {} {
    set want [expr {20 * log10(2.6e-12) + 10 * log10(5.0)}]
    foreach {j p w} [list 2.6 5.0 $want 5.2 5.0 [expr {$want + 20 * log10(2)}] 2.6 10 [expr {$want + 10 * log10(2)}]] {
        lassign [noise_py fom $j $p] code out
        equal $code 0 "fom $j $p: exit code ($out)"
        near [noise_value $out fom_db] $w 1e-6 "fom_db of $j ps and $p mW"
    }
    near $want -224.7108 1e-4 "the known value itself"
    foreach {j p} {0 5.0 2.6 -1} {
        lassign [noise_py fom $j $p] code out
        equal $code 1 "fom $j $p: exit code"
        if {![string match "*ERROR: *must be positive*" $out]} { error "fom $j $p: $out" }
    }
}

# ---- the conversion (python3 scripts/noise_budget.py convert DIR) on a synthetic run folder
#
# A run folder as the bench leaves it, written with known sources: 8 bias points, the ISF of P1
# Gamma(x) = G0 + G1 cos(2 pi x) (16 phases, in units of q_max), P1's impedance that of
# C_node = 50 fF beside the 0.1-ohm hold (q_max = C_node x 1.5 V swing = 75 fC), and in ring_J.txt
# (v(p1) = i |z|) an nfet of the ring whose white current density is S_N (1 + cos(2 pi j / 8))
# (cyclostationary) and whose flicker current is alpha_j sqrt(K_N / f), alpha_j = 1 + 0.5 cos, and
# a pfet of the ring, white S_P and flicker K_P / f, both stationary. Known answers, per stage
# then times 3 (Hajimiri and Lee, cyclostationary sources; L = S_phi / 2):
#   white   L = 3 mean_j(g_j^2 S_j) / (8 pi^2 f^2), g_j = Gamma_j / q_max (+ g_VC for the pfet)
#   flicker L = 3 (mean_j(g_j alpha_j))^2 K / f / (8 pi^2 f^2)
# with g_VC = -2 pi K_V R_OP (a pfet's current is drawn from VC). For the nfet:
#   mean(Gamma^2 (1 + c)) = G0^2 + G1^2 / 2 + G0 G1;  mean(Gamma alpha) = G0 + G1 / 4.
# For the pfet: mean((Gamma + Gamma_VC)^2) = (G0 + Gamma_VC)^2 + G1^2 / 2, Gamma_VC = g_VC q_max;
#   flicker through (G0 + Gamma_VC)^2 (Gamma_dc with the VC side).
# VC (vc_J.txt): a regulator nfet of white S_V and flicker K_V_f / f (V^2/Hz), and a ring device
# (under xring) whose VC noise must be left out (it is in the ring's ISF): L = K_V^2 S / (2 f^2).
# The pumps: the integral pump's device white S_I and flicker K_I / f (A^2/Hz, as v / 0.1 ohm) in
# pump_i.txt, referred in band as N^2 (2 pi / I_I)^2 (d S_I + d^2 K_I / f) / 2, d = t_rst f_ref.
# The supply: VDD to VC a flat H0 and the buffer's k_VDD: L = (K_V^2 H0^2 / f^2 + (2 pi f0 k)^2) S_VDD / 2.
namespace eval tests {
    variable synth [dict create G0 -0.2 G1 0.8 SN 4e-24 KN 2e-17 SP 3e-24 KP 1.5e-17 pdev pfet \
        SV 1e-16 KVF 1e-11 SI 2e-23 KI 1e-16 SDAC 1e-24 SB 1e-16 KB 1e-12 H0 0.05 \
        kv 1.5e9 rop 200 kvdd 2e-13 knb -3e-13 sig 5e-14 fref 1e8 trst 1e-9 cdec 2e-12 \
        ii 27e-6 ip 0.94e-3 cint 40.5e-12 n 8 gf 0.9 power 5.0]
}

proc tests::noise_synth_write {path names rows} {
    write_wrdata $path $names $rows
}

# Writes the synthetic run folder into DIR with the parameters of tests::synth as changed by
# OVERRIDES (a dict); returns DIR.
proc tests::noise_synth {dir {overrides {}}} {
    variable synth
    set p [dict merge $synth $overrides]
    dict with p {}
    set pi [expr {acos(-1)}]
    set c 50e-15
    set qmax [expr {$c * 1.5}]
    file mkdir [file join $dir noise] [file join $dir bias] [file join $dir pumps]
    set f [open [file join $dir budget_inputs.txt] w]
    puts $f "# a synthetic run folder (tests/test_noise.tcl)"
    foreach {k v} [list f0_hz 8e8 swing_v 1.5 k_nb_s_per_v $knb k_vdd_s_per_v $kvdd sig_t_s $sig \
        n $n kv_hz_v $kv g_f $gf i_i $ii i_p $ip r_op $rop c_dec $cdec c_int $cint fref $fref pfd_t_rst $trst \
        power_mw $power] {
        puts $f "$k $v"
    }
    close $f
    set f [open [file join $dir ring_devices.txt] w]; puts $f "# none: the ring's devices are under xring"; close $f
    set f [open [file join $dir isf.txt] w]
    puts $f "# phase g_pos g_neg mean (rad/C)"
    for {set k 0} {$k < 16} {incr k} {
        set x [expr {$k / 16.0}]
        set g [expr {($G0 + $G1 * cos(2 * $pi * $x)) / $qmax}]
        puts $f [format "%.5f %.10g %.10g %.10g" $x $g $g $g]
    }
    close $f
    # the .noise sweep's points: 10 a decade from 10 kHz to 120 MHz
    set freqs {}
    for {set k 0} {$k <= 40} {incr k} { lappend freqs [expr {1e4 * pow(10, $k / 10.0)}] }
    lappend freqs 1.2e8
    set log [open [file join $dir noise noise.log] w]
    puts $log "synthetic noise deck log"
    set dn m.xvco.xring.xmn1.msky130_fd_pr__nfet_01v8
    set dp m.xvco.xring.xmp1.msky130_fd_pr__${pdev}_01v8
    set dv m.xvco.xreg.xm3.msky130_fd_pr__nfet_01v8
    for {set j 0} {$j < 8} {incr j} {
        set cj [expr {cos(2 * $pi * $j / 8.0)}]
        # z = 1 / (1 / 0.1 + j w C) at 100 MHz
        set yr 10.0; set yi [expr {2 * $pi * 1e8 * $c}]
        set d2 [expr {$yr * $yr + $yi * $yi}]
        set zr [expr {$yr / $d2}]; set zi [expr {-$yi / $d2}]
        set zm [expr {sqrt($zr * $zr + $zi * $zi)}]
        puts $log [format "zp1 %d %.15g %.15g" $j $zr $zi]
        set rows {}
        foreach fr $freqs {
            set nw [expr {sqrt($SN * (1 + $cj)) * $zm}]
            set nf [expr {(1 + 0.5 * $cj) * sqrt($KN / $fr) * $zm}]
            set pw [expr {sqrt($SP) * $zm}]
            set pf [expr {sqrt($KP / $fr) * $zm}]
            set tot [expr {sqrt($nw**2 + $nf**2 + $pw**2 + $pf**2)}]
            lappend rows [list $fr $tot [expr {hypot($nw, $nf)}] $nw $nf [expr {hypot($pw, $pf)}] $pw $pf]
        }
        noise_synth_write [file join $dir noise ring_$j.txt] [list frequency onoise_spectrum \
            onoise.$dn onoise.$dn.id onoise.$dn.1overf onoise.$dp onoise.$dp.id onoise.$dp.1overf] $rows
        set rows {}
        foreach fr $freqs {
            set vw [expr {sqrt($SV)}]; set vf [expr {sqrt($KVF / $fr)}]
            set rw 1e-6
            lappend rows [list $fr [expr {sqrt($SV + $KVF / $fr + 1e-12)}] [expr {hypot($vw, $vf)}] $vw $vf $rw $rw 0.0]
        }
        noise_synth_write [file join $dir noise vc_$j.txt] [list frequency onoise_spectrum \
            onoise.$dv onoise.$dv.id onoise.$dv.1overf onoise.$dn onoise.$dn.id onoise.$dn.1overf] $rows
        set rows {}
        # VDD to VC: the .ac sweep goes on to 1.2 GHz (the supply's sensitivity per decade)
        foreach fr [concat $freqs {1e9 1.2e9}] { lappend rows [list $fr $H0 0.0] }
        noise_synth_write [file join $dir noise hvc_$j.txt] {frequency hr hi} $rows
    }
    close $log
    set db m.xbias.xm1.msky130_fd_pr__nfet_01v8
    set rows {}
    foreach fr $freqs {
        set tb [expr {sqrt($SB + $KB / $fr)}]
        lappend rows [list $fr $tb $tb [expr {sqrt($SB)}] [expr {sqrt($KB / $fr)}]]
    }
    noise_synth_write [file join $dir bias nb_noise.txt] [list frequency onoise_spectrum onoise.$db onoise.$db.id onoise.$db.1overf] $rows
    foreach node {i p} {
        set dd m.xp.xcp$node.xmcn.msky130_fd_pr__nfet_01v8
        set dc m.xp.xdac.xm1.msky130_fd_pr__nfet_01v8
        set rows {}
        foreach fr $freqs {
            # current densities as the voltage across the 0.1-ohm hold
            set iw [expr {sqrt($SI) * 0.1}]; set if [expr {sqrt($KI / $fr) * 0.1}]
            set cw [expr {sqrt($SDAC) * 0.1}]
            lappend rows [list $fr [expr {sqrt($iw**2 + $if**2 + $cw**2)}] [expr {hypot($iw, $if)}] $iw $if $cw $cw]
        }
        noise_synth_write [file join $dir pumps pump_$node.txt] [list frequency onoise_spectrum \
            onoise.$dd onoise.$dd.id onoise.$dd.1overf onoise.$dc onoise.$dc.id] $rows
    }
    return $dir
}

# The answers of the synthetic set (free-running or referred in band, at F), as a dict.
proc tests::noise_synth_answers {{overrides {}} {f 1e6}} {
    variable synth
    set p [dict merge $synth $overrides]
    dict with p {}
    set pi [expr {acos(-1)}]
    set qmax [expr {50e-15 * 1.5}]
    set gvc [expr {$pdev eq "pfet" ? -2 * $pi * $kv * $rop * $qmax : 0.0}]
    set k [expr {3.0 / (8 * $pi**2 * $f**2 * $qmax**2)}]
    set wn [expr {$k * ($G0**2 + $G1**2 / 2 + $G0 * $G1) * $SN}]
    set wp [expr {$k * (($G0 + $gvc)**2 + $G1**2 / 2) * $SP}]
    set fn [expr {$k * ($G0 + $G1 / 4.0)**2 * $KN / $f}]
    set fp [expr {$k * ($G0 + $gvc)**2 * $KP / $f}]
    set d [expr {$trst * $fref}]
    set ti [expr {$n**2 * (2 * $pi / $ii)**2 / 2}]
    set sv [expr {1e-12 + (($f >= 1e6 && $f <= 1e7) ? 1e-10 : 0.0)}]
    set db {x {expr {10 * log10($x)}}}
    dict create \
        ring_white [apply $db [expr {$wn + $wp}]] ring_flicker [apply $db [expr {$fn + $fp}]] \
        reg_white [apply $db [expr {$kv**2 * $SV / (2 * $f**2)}]] reg_flicker [apply $db [expr {$kv**2 * $KVF / $f / (2 * $f**2)}]] \
        pump_i_white [apply $db [expr {$ti * $d * $SI}]] pump_i_flicker [apply $db [expr {$ti * $d**2 * $KI / $f}]] \
        supply [apply $db [expr {($kv**2 * $H0**2 / $f**2 + (2 * $pi * 8e8 * $kvdd)**2) * $sv / 2}]] \
        corner [expr {(($G0 + $G1 / 4.0)**2 * $KN + ($G0 + $gvc)**2 * $KP) / (($G0**2 + $G1**2 / 2 + $G0 * $G1) * $SN + (($G0 + $gvc)**2 + $G1**2 / 2) * $SP)}] \
        gamma_vc $gvc
}

proc tests::test_noise_convert_known {} {
    set dir [noise_synth [tmpdir]]
    lassign [noise_py convert $dir] code out
    equal $code 0 "exit code ($out)"
    set a [noise_synth_answers]
    # dB to 0.05 (a factor of 2 is 3 dB); the sign of the VC path moves ring_white by 0.9 dB and
    # ring_flicker by 7 dB here
    foreach {name key} {pn_ring_white_1mhz_dbc ring_white pn_ring_flicker_1mhz_dbc ring_flicker
        pn_reg_white_1mhz_dbc reg_white pn_reg_flicker_1mhz_dbc reg_flicker
        pn_pump_i_white_1mhz_dbc pump_i_white pn_pump_i_flicker_1mhz_dbc pump_i_flicker
        pn_supply_1mhz_dbc supply} {
        near [noise_value $out $name] [dict get $a $key] 0.05 $name
    }
    near [noise_value $out gamma_vc] [dict get $a gamma_vc] 1e-4 "Gamma of the VC side"
    set fc [noise_value $out ring_corner_1f3_hz]
    near $fc [dict get $a corner] [expr {0.01 * [dict get $a corner]}] "the ring's 1/f^3 corner"
    near [noise_value $out q_max_fc] 75.0 0.01 "q_max"
    # Gamma_rms of the ISF as its 16 points interpolated linearly: 0.593 for the cosine's 0.6
    near [noise_value $out gamma_rms] [expr {sqrt(0.04 + 0.32)}] 0.01 "Gamma_rms"
    near [noise_value $out gamma_dc] -0.2 1e-3 "Gamma_dc"
    near [noise_value $out pump_on_fraction] 0.1 1e-6 "the pumps' on-time"
    # the figure is the worse of the two loops, and says which
    set ct [noise_value $out jitter_rms_ct_ps]
    set s [noise_value $out jitter_rms_sampled_ps]
    set w [noise_value $out jitter_sampled_worse]
    near [noise_value $out jitter_rms_ps] [expr {max($ct, $s)}] 1e-4 "the figure, the worse loop"
    equal $w [expr {$s >= $ct ? 1 : 0}] "the worse loop's flag"
    if {![file exists [file join $dir noise_by_source.txt]]} { error "no noise_by_source.txt written" }
    # the figure of merit of the printed jitter and the inputs' power (5 mW)
    near [noise_value $out power_mw] 5.0 1e-9 "the core's power"
    set jt [noise_value $out jitter_rms_ps]
    near [noise_value $out fom_db] [expr {20 * log10($jt * 1e-12) + 10 * log10(5.0)}] 0.01 "fom_db"
}

# The three stages' sum, the on-time factor and the VC path's sign, each moved apart: the ring's
# white part follows S_N and S_P (3 stages: 10 log10(3) = 4.77 dB over one), a device named nfet
# where the pfet was loses its VC side, and the pumps' white part scales with d and the flicker
# part with d^2.
proc tests::test_noise_convert_parts {} {
    # and the supply's two paths: with VDD to VC 1e-9 the buffer's delay (k_VDD 20 ps/V) is the
    # supply's phase noise, 10 log10((2 pi f0 k)^2 S / 2)
    foreach ov {{pdev nfet} {trst 2e-9} {G0 0.2} {H0 1e-9 kvdd 2e-11}} {
        set dir [noise_synth [tmpdir] $ov]
        lassign [noise_py convert $dir] code out
        equal $code 0 "$ov: exit code ($out)"
        set a [noise_synth_answers $ov]
        foreach {name key} {pn_ring_white_1mhz_dbc ring_white pn_ring_flicker_1mhz_dbc ring_flicker
            pn_pump_i_white_1mhz_dbc pump_i_white pn_pump_i_flicker_1mhz_dbc pump_i_flicker
            pn_supply_1mhz_dbc supply} {
            near [noise_value $out $name] [dict get $a $key] 0.05 "$ov: $name"
        }
    }
}

# Missing or garbled input: an ERROR line, exit 1, no figure.
proc tests::test_noise_convert_fails {} {
    foreach {what script pattern} {
        "a missing VC noise file" {file delete [file join $dir noise vc_3.txt]} "*ERROR: *no file*vc_3.txt*"
        "a garbled input" {set f [open [file join $dir budget_inputs.txt] a]; puts $f "r_op two-hundred"; close $f} "*ERROR: *is not a number*"
        "a missing input" {set t [exec grep -v ^kv_hz_v [file join $dir budget_inputs.txt]]; set f [open [file join $dir budget_inputs.txt] w]; puts $f $t; close $f} "*ERROR: *no kv_hz_v*"
        "a missing power" {set t [exec grep -v ^power_mw [file join $dir budget_inputs.txt]]; set f [open [file join $dir budget_inputs.txt] w]; puts $f $t; close $f} "*ERROR: *no power_mw*"
        "a power not positive" {set t [exec grep -v ^power_mw [file join $dir budget_inputs.txt]]; set f [open [file join $dir budget_inputs.txt] w]; puts $f $t; puts $f "power_mw -5.0"; close $f} "*ERROR: *power_mw*not positive*"
        "a bias point's impedance missing" {set t [exec grep -v "^zp1 5 " [file join $dir noise noise.log]]; set f [open [file join $dir noise noise.log] w]; puts $f $t; close $f} "*ERROR: *noise.log*"
        "a garbled ISF" {set f [open [file join $dir isf.txt] a]; puts $f "0.5 1e12 x 1e12"; close $f} "*ERROR: *not numbers*"
        "no pump device" {file copy -force [file join $dir bias nb_noise.txt] [file join $dir pumps pump_p.txt]} "*ERROR: *pump_p.txt*"
    } {
        set dir [noise_synth [tmpdir]]
        eval $script
        lassign [noise_py convert $dir] code out
        equal $code 1 "$what: exit code"
        if {![string match $pattern $out] || [regexp -line {^jitter_rms_ps} $out]} { error "$what: $out" }
    }
}

# The figure is the worse loop's, in both orders: the synthetic set's sampled loop is the worse
# (its ring and regulator noise, 2.03 against 1.89 ps); with the integral pump's flicker noise
# 10^4 times as large and C_INT halved, the continuous-time loop is (81.02 against 80.86 ps).
proc tests::test_noise_convert_worse_loop {} {
    foreach ov {{} {KI 1e-12 cint 20e-12}} want {1 0} {
        set dir [noise_synth [tmpdir] $ov]
        lassign [noise_py convert $dir] code out
        equal $code 0 "$ov: exit code ($out)"
        set ct [noise_value $out jitter_rms_ct_ps]
        set s [noise_value $out jitter_rms_sampled_ps]
        if {!(abs($ct - $s) > 0.05)} { error "$ov: the two loops' totals ($ct, $s) are not apart" }
        equal [noise_value $out jitter_sampled_worse] $want "$ov: the worse loop's flag"
        near [noise_value $out jitter_rms_ps] [expr {$want ? $s : $ct}] 1e-4 "$ov: the figure"
    }
}

# The REF input's node read from the netlists: in ebb_pfd the kit cell on its third port (REF), and
# in that cell the node that the devices gated by that pin drive from a supply. A PFD whose
# flip-flop takes REF on its second pin gives that pin's inverter; a cell whose clock pin drives
# two nodes, or no cell on REF, fails.
proc tests::test_noise_ref_node {} {
    set dir [tmpdir]
    set kit ".subckt sky130_fd_sc_hd__dfx CLK D VGND VNB VPB VPWR Q\nX1 n_clk CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n"
    append kit "X2 n_clk CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1\nX3 n_d D VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n"
    append kit "X4 VPWR D n_d VPB sky130_fd_pr__pfet_01v8 w=1 l=1\nX5 Q n_clk n_d VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    set f [open [file join $dir kit.spice] w]; puts $f $kit; close $f
    foreach {pfd want} {
        "XU REF EN VSS VSS VDD VDD QU sky130_fd_sc_hd__dfx\nXD FB EN VSS VSS VDD VDD QD sky130_fd_sc_hd__dfx" xpfd.xu.n_clk
        "XD FB EN VSS VSS VDD VDD QD sky130_fd_sc_hd__dfx\nXF EN\n+ REF VSS VSS VDD VDD QU sky130_fd_sc_hd__dfx" xpfd.xf.n_d
        "XD FB EN VSS VSS VDD VDD QD sky130_fd_sc_hd__dfx" ""
    } {
        set f [open [file join $dir net.spice] w]
        puts $f ".subckt ebb_pfd VDD VSS REF FB EN UP UPB DN DNB\n$pfd\n.ends ebb_pfd"
        close $f
        lassign [noise_py refnode [file join $dir net.spice] [file join $dir kit.spice]] code out
        if {$want eq ""} {
            equal $code 1 "no cell on REF: exit code ($out)"
            if {![string match "*ERROR: *0 kit cells*" $out]} { error "no cell on REF: $out" }
        } else {
            equal $code 0 "exit code ($out)"
            equal [string trim $out] "ref_node $want" "the REF node"
        }
    }
    # a clock pin that drives two nodes from the supplies
    set f [open [file join $dir kit.spice] a]
    puts $f ".subckt sky130_fd_sc_hd__dfy CLK D VGND VNB VPB VPWR Q\nX1 n_a CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1\nX2 n_b CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends"
    close $f
    set f [open [file join $dir net.spice] w]
    puts $f ".subckt ebb_pfd VDD VSS REF FB EN UP UPB DN DNB\nXU REF EN VSS VSS VDD VDD QU sky130_fd_sc_hd__dfy\n.ends ebb_pfd"
    close $f
    lassign [noise_py refnode [file join $dir net.spice] [file join $dir kit.spice]] code out
    equal $code 1 "two driven nodes: exit code ($out)"
}

# The record of make noise-corners (scripts/noise_corners.tcl doc): each corner's figures in its
# own column (tt, ss, ff given unequal values), a corner whose bench failed as a row with its ERROR
# line, and a missing log, a figure printed twice or one that is not a number failing the run.
proc tests::noise_corner_run {out c vdd temp log} {
    set d [file join $out $c spec noise $c]
    file mkdir $d
    set f [open [file join $d command.log] w]; puts -nonewline $f $log; close $f
    set f [open [file join $d header.spice] w]; puts $f "* header\n.temp $temp\n.param vdd=$vdd"; close $f
}

proc tests::noise_corners_doc {out doc {corners tt,ss,ff}} {
    set code [catch {exec tclsh [file join [root] scripts noise_corners.tcl] doc --corners $corners --out $out --doc $doc 2>@1} msg]
    return [list $code $msg]
}

proc tests::test_noise_corners_record {} {
    set out [tmpdir]
    set doc [file join $out rec.md]
    noise_corner_run $out tt 1.8 25 "noise (estimates to follow)\njitter_rms_ps = 2.5  estimate: total\npn_1mhz_dbc = -105.1  estimate: at 1 MHz\n"
    noise_corner_run $out ss 1.71 125 "jitter_rms_ps = 3.6  estimate: total\npn_1mhz_dbc = -102.8  estimate: at 1 MHz\n"
    noise_corner_run $out ff 1.89 -40 "ERROR: op: 800 MHz lies outside band 3's control range\n"
    lassign [noise_corners_doc $out $doc] code msg
    equal $code 0 "exit code ($msg)"
    set f [open $doc]; set t [read $f]; close $f
    if {![string match "<!-- generated by scripts/noise_corners.tcl*" $t]} { error "no generated line at the top" }
    if {![regexp {rests on an ASSUMED supply\s+spectrum} $t]} { error "the record does not call the supply's spectrum assumed" }
    if {![regexp -line {^\| jitter_rms_ps \| 2\.5 \| 3\.6 \| - \| estimate: total \|$} $t]} { error "the jitter row: $t" }
    if {![regexp -line {^\| pn_1mhz_dbc \| -105\.1 \| -102\.8 \| - \|} $t]} { error "the phase-noise row: $t" }
    if {![regexp -line {^\| ss \| 1\.71 \| 125 \| .* \| 2 figures \|$} $t]} { error "the ss corner's row: $t" }
    if {![regexp -line {^\| ff \| 1\.89 \| -40 \| .* \| FAILED: ERROR: op: 800 MHz lies outside} $t]} { error "the failed corner's row: $t" }
    # the order of the corners given is the columns' order
    lassign [noise_corners_doc $out $doc ff,ss] code msg
    equal $code 0 "ff,ss: exit code ($msg)"
    set f [open $doc]; set t [read $f]; close $f
    if {![regexp -line {^\| jitter_rms_ps \| - \| 3\.6 \|} $t]} { error "ff,ss: the jitter row: $t" }
    # failures of the run
    foreach {what log pattern} {
        "a figure twice" "jitter_rms_ps = 3.6\njitter_rms_ps = 3.7\n" "*printed twice*"
        "a figure not a number" "jitter_rms_ps = 3.6ps\n" "*is not a number*"
        "no figure, no ERROR" "noise (estimates to follow)\n" "*neither a figure nor an ERROR line*"
    } {
        noise_corner_run $out ss 1.71 125 $log
        lassign [noise_corners_doc $out $doc] code msg
        equal $code 1 "$what: exit code"
        if {![string match $pattern $msg]} { error "$what: $msg" }
    }
    file delete -force [file join $out tt]
    lassign [noise_corners_doc $out $doc] code msg
    equal $code 1 "a missing log: exit code"
    if {![string match "*no file*command.log*" $msg]} { error "a missing log: $msg" }
}

# ---- the known-answer run folder: tests/cases/noise/known (README there gives the values and the
# formulas; the answers below are those formulas, worked here from the values, not from the files).
# Every source's phase noise, free-running (or, for the in-loop sources, referred in band) with its
# white and flicker parts and closed loop, at every row of noise_by_source.txt (10 kHz to 50 MHz:
# below, inside and above the loop's bandwidth, about 6 MHz, f_n 1.69 MHz) to 0.02 dB (a factor of
# 2 is 3 dB; a flipped sign leaves a negative density, -3000 dB); each printed figure; the supply
# through a VDD-to-VC transfer of phase 60 degrees, so that the sign of either path shows; the
# sensitivity per decade to 1 GHz.
namespace eval tests {
    variable known [dict create f0 8e8 q 75e-15 G0 0.1 G1 0.8 SN 4e-24 KN 2e-17 SP 3e-24 KP 1.5e-17 \
        SV 1e-16 KVF 1e-11 SB 1e-13 KB 1e-7 knb -1e-9 SI 2e-23 KI 1e-16 SPP 5e-22 KPP 2e-15 \
        SDI 1e-24 KDI 4e-18 SDP 1e-22 KDP 1e-16 H0 0.005 PHI 60.0 kvdd 5e-10 sig 5e-14 \
        n 8 kv 1.5e9 gf 0.9 ii 27e-6 ip 0.94e-3 rop 200 cdec 2e-12 cint 40.5e-12 fref 1e12 trst 1e-13]
    variable known_order {ring reg bias pump_i pump_p dac ref}
}

# complex numbers as {re im}
proc tests::cx_mul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc tests::cx_div {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc tests::cx_add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc tests::cx_abs2 {a} { expr {[lindex $a 0] ** 2 + [lindex $a 1] ** 2} }

# The known answers at F (Hz), as L (1/Hz, one-sided S_phi / 2): a dict of KEY_white and KEY_flicker
# (free-running, or referred in band: N^2 times the PFD input), cl_KEY (closed loop), and supply,
# cl_supply, cl_supply_reg, cl_supply_buf, osc (|1 / (1 + L)|^2). BAND: the supply's 1-10 MHz band
# counted (1), not (0), or by F (auto).
proc tests::known_at {f {band auto}} {
    variable known
    dict with known {}
    set pi [expr {acos(-1)}]
    set r [dict create]
    set w [expr {2 * $pi * $f}]
    # the ring: Gamma_j at the bias points j / 4, the pfet's effective ISF with the VC side
    set gvc [expr {-2 * $pi * $kv * $rop * $q}]
    set mw 0.0; set mn 0.0; set mp 0.0
    foreach c {1 0 -1 0} {
        set g [expr {$G0 + $G1 * $c}]
        set mw [expr {$mw + ($g ** 2 * $SN * (1 + $c) + ($g + $gvc) ** 2 * $SP) / 4}]
        set mn [expr {$mn + $g * (1 + 0.5 * $c) / 4}]
        set mp [expr {$mp + ($g + $gvc) / 4}]
    }
    set k [expr {3.0 / (8 * $pi ** 2 * $f ** 2 * $q ** 2)}]
    dict set r ring_white [expr {$k * $mw}]
    dict set r ring_flicker [expr {$k * ($mn ** 2 * $KN + $mp ** 2 * $KP) / $f}]
    dict set r reg_white [expr {$kv ** 2 * $SV / (2 * $f ** 2)}]
    dict set r reg_flicker [expr {$kv ** 2 * $KVF / $f / (2 * $f ** 2)}]
    set kb [expr {(2 * $pi * $f0 * $knb) ** 2 / 2}]
    dict set r bias_white [expr {$kb * $SB}]
    dict set r bias_flicker [expr {$kb * $KB / $f}]
    set d [expr {$trst * $fref}]
    set ti [expr {2 * $pi / $ii}]; set tp [expr {2 * $pi / $ip}]
    set pw [dict create pump_i [expr {$d * $SI}] pump_p [expr {$d * $SPP}]]
    set pf [dict create pump_i [expr {$d ** 2 * $KI / $f}] pump_p [expr {$d ** 2 * $KPP / $f}]]
    dict set r pump_i_white [expr {$n ** 2 * $ti ** 2 * [dict get $pw pump_i] / 2}]
    dict set r pump_i_flicker [expr {$n ** 2 * $ti ** 2 * [dict get $pf pump_i] / 2}]
    dict set r pump_p_white [expr {$n ** 2 * $tp ** 2 * [dict get $pw pump_p] / 2}]
    dict set r pump_p_flicker [expr {$n ** 2 * $tp ** 2 * [dict get $pf pump_p] / 2}]
    set dw [list [expr {sqrt($d * $SDI)}] [expr {sqrt($d * $SDP)}]]
    set df [list [expr {sqrt($d ** 2 * $KDI / $f)}] [expr {sqrt($d ** 2 * $KDP / $f)}]]
    dict set r dac_white [expr {$n ** 2 * ($ti * [lindex $dw 0] + $tp * [lindex $dw 1]) ** 2 / 2}]
    dict set r dac_flicker [expr {$n ** 2 * ($ti * [lindex $df 0] + $tp * [lindex $df 1]) ** 2 / 2}]
    set sref [expr {2 * (2 * $pi * $fref) ** 2 * 2 * $sig ** 2 / $fref}]
    dict set r ref_white [expr {$n ** 2 * $sref / 2}]
    dict set r ref_flicker 0.0
    # the loop: L(s) = (K_V / (N s)) (g_F I_I / (s C_INT) + I_P R_OP) / (1 + s R_OP C_DEC)
    set s [list 0.0 $w]
    set one {1.0 0.0}
    set lag [cx_add $one [list 0.0 [expr {$w * $rop * $cdec}]]]
    set filt [cx_add [cx_div [list [expr {$gf * $ii / $cint}] 0.0] $s] [list [expr {$ip * $rop}] 0.0]]
    set l [cx_div [cx_mul [cx_div [list [expr {$kv / $n}] 0.0] $s] $filt] $lag]
    set den [cx_add $one $l]
    set osc [expr {1.0 / [cx_abs2 $den]}]
    dict set r osc $osc
    set ai [expr {sqrt([cx_abs2 [cx_div [list [expr {2 * $pi * $kv * $gf / $cint}] 0.0] [cx_mul [cx_mul [cx_mul $s $s] $lag] $den]]])}]
    set ap [expr {sqrt([cx_abs2 [cx_div [list [expr {2 * $pi * $kv * $rop}] 0.0] [cx_mul [cx_mul $s $lag] $den]]])}]
    foreach key {ring reg bias} {
        dict set r cl_${key}_white [expr {[dict get $r ${key}_white] * $osc}]
        dict set r cl_${key}_flicker [expr {[dict get $r ${key}_flicker] * $osc}]
    }
    dict set r cl_pump_i_white [expr {$ai ** 2 * [dict get $pw pump_i] / 2}]
    dict set r cl_pump_i_flicker [expr {$ai ** 2 * [dict get $pf pump_i] / 2}]
    dict set r cl_pump_p_white [expr {$ap ** 2 * [dict get $pw pump_p] / 2}]
    dict set r cl_pump_p_flicker [expr {$ap ** 2 * [dict get $pf pump_p] / 2}]
    dict set r cl_dac_white [expr {($ai * [lindex $dw 0] + $ap * [lindex $dw 1]) ** 2 / 2}]
    dict set r cl_dac_flicker [expr {($ai * [lindex $df 0] + $ap * [lindex $df 1]) ** 2 / 2}]
    dict set r cl_ref_white [expr {$n ** 2 * [cx_abs2 [cx_div $l $den]] * $sref / 2}]
    dict set r cl_ref_flicker 0.0
    foreach key {ring reg bias pump_i pump_p dac ref} {
        dict set r cl_$key [expr {[dict get $r cl_${key}_white] + [dict get $r cl_${key}_flicker]}]
    }
    # the supply: A = K_V H / (j f), H = H0 e^(j PHI); B = -2 pi f0 k_VDD; both shaped as the oscillator
    if {$band eq "auto"} { set band [expr {$f >= 1e6 && $f <= 1e7}] }
    set sv [expr {1e-12 + ($band ? 1e-10 : 0.0)}]
    set h [list [expr {$H0 * cos($PHI * $pi / 180)}] [expr {$H0 * sin($PHI * $pi / 180)}]]
    set a [cx_div [cx_mul [list $kv 0.0] $h] [list 0.0 $f]]
    set b [list [expr {-2 * $pi * $f0 * $kvdd}] 0.0]
    dict set r supply [expr {[cx_abs2 [cx_add $a $b]] * $sv / 2}]
    dict set r cl_supply [expr {[dict get $r supply] * $osc}]
    dict set r cl_supply_reg [expr {[cx_abs2 $a] * $sv / 2 * $osc}]
    dict set r cl_supply_buf [expr {[cx_abs2 $b] * $sv / 2 * $osc}]
    dict set r sens [expr {[cx_abs2 [cx_add $a $b]] * 1e-12 / 2 * $osc}]
    return $r
}

# The integrals of the known answers' KEYS from FA to FB (1/Hz times Hz), trapezoids in log f at
# PER points a decade; the supply's band edges are breaks. Returns a dict KEY -> integral.
proc tests::known_integrals {keys fa fb {per 800}} {
    set out [dict create]
    foreach k $keys { dict set out $k 0.0 }
    set breaks [list $fa]
    foreach e {1e6 1e7} { if {$e > $fa && $e < $fb} { lappend breaks $e } }
    lappend breaks $fb
    foreach a [lrange $breaks 0 end-1] b [lrange $breaks 1 end] {
        set band [expr {$a >= 1e6 && $b <= 1e7}]
        set m [expr {max(4, int(ceil($per * log10($b / $a))))}]
        set h [expr {log($b / $a) / $m}]
        for {set i 0} {$i <= $m} {incr i} {
            set f [expr {$a * exp($i * $h)}]
            set wt [expr {($i == 0 || $i == $m ? 0.5 : 1.0) * $h * $f}]
            set v [known_at $f $band]
            foreach k $keys { dict set out $k [expr {[dict get $out $k] + $wt * [dict get $v $k]}] }
        }
    }
    return $out
}

# The known-answer folder converted in a fresh copy: {output folder}.
proc tests::known_convert {} {
    set dir [file join [tmpdir] known]
    file copy [file join [root] tests cases noise known] $dir
    lassign [noise_py convert $dir] code out
    equal $code 0 "known folder: exit code ($out)"
    return [list $out $dir]
}

proc tests::known_db {x} { expr {$x > 0 ? 10 * log10($x) : -3000.0} }

# Every column of noise_by_source.txt at every row against the formulas.
proc tests::test_noise_known_by_source {} {
    variable known_order
    lassign [known_convert] out dir
    set f [open [file join $dir noise_by_source.txt]]; set text [read $f]; close $f
    set cols {}
    set nrows 0
    set seen {}
    foreach line [split $text \n] {
        if {[regexp {^# f_hz (.*)$} $line -> c]} { set cols $c; continue }
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {$cols eq ""} { error "noise_by_source.txt: no column line before the data" }
        set vals [lassign $line fr]
        equal [llength $vals] [llength $cols] "columns at $fr Hz"
        set a [known_at $fr]
        set want [dict create ol_oscillator 0.0 cl_total 0.0 ol_supply [dict get $a supply] cl_supply [dict get $a cl_supply]]
        foreach k $known_order {
            dict set want ol_${k}_white [dict get $a ${k}_white]
            dict set want ol_${k}_flicker [dict get $a ${k}_flicker]
            dict set want ol_$k [expr {[dict get $a ${k}_white] + [dict get $a ${k}_flicker]}]
            dict set want cl_$k [dict get $a cl_$k]
            dict set want cl_total [expr {[dict get $want cl_total] + [dict get $a cl_$k]}]
            if {$k in {ring reg bias}} { dict set want ol_oscillator [expr {[dict get $want ol_oscillator] + [dict get $want ol_$k]}] }
        }
        # the sampled loop at f_ref 1 THz is the continuous-time one (to 1e-4 dB here)
        dict set want cl_total_sampled [dict get $want cl_total]
        dict set want cl_total_ct [dict get $want cl_total]
        foreach c $cols v $vals {
            if {![dict exists $want $c]} { error "noise_by_source.txt: a column $c with no known answer" }
            set x [dict get $want $c]
            if {$x == 0} {
                if {!($v <= -2999)} { error "$c at $fr Hz: $v dBc/Hz, expected none (-3000)" }
            } else {
                near $v [known_db $x] 0.02 "$c at $fr Hz (dBc/Hz)"
            }
        }
        lappend seen $fr
        incr nrows
    }
    # the rows reach from 10 kHz to 50 MHz, with the supply band's edges
    if {$nrows < 75} { error "noise_by_source.txt: $nrows rows" }
    near [lindex $seen 0] 1e4 1e-3 "the first row"
    near [lindex $seen end] 5e7 1 "the last row"
    foreach e {999900 1e6 1e7 1.0001e7} {
        if {[lsearch -exact -real $seen $e] < 0} { error "no row at the supply band's edge $e Hz" }
    }
}

# The printed figures: each source's phase noise at 1 MHz (free-running parts, closed loop) and its
# jitter (closed loop, its parts), the totals, the supply's lines, each to 0.02 dB or 0.5 %.
proc tests::test_noise_known_figures {} {
    variable known_order
    variable known
    lassign [known_convert] out dir
    set pi [expr {acos(-1)}]
    set f0 [dict get $known f0]
    set a [known_at 1e6]
    foreach k $known_order {
        near [noise_value $out pn_${k}_white_1mhz_dbc] [known_db [dict get $a ${k}_white]] 0.01 "pn_${k}_white_1mhz_dbc"
        if {$k ne "ref"} {
            near [noise_value $out pn_${k}_flicker_1mhz_dbc] [known_db [dict get $a ${k}_flicker]] 0.01 "pn_${k}_flicker_1mhz_dbc"
        } elseif {[regexp -line {^pn_ref_flicker_1mhz_dbc} $out]} {
            error "a flicker part printed for the REF input, which has none"
        }
        near [noise_value $out pn_${k}_cl_1mhz_dbc] [known_db [dict get $a cl_$k]] 0.01 "pn_${k}_cl_1mhz_dbc"
    }
    # the jitters, integrated 10 kHz to 50 MHz (trapezoids in log f, 800 points a decade): each
    # source's closed-loop part apart, the totals
    set keys {cl_supply cl_supply_reg cl_supply_buf}
    foreach k $known_order { lappend keys cl_$k cl_${k}_white cl_${k}_flicker }
    foreach k {ring reg bias} { lappend keys ${k}_white ${k}_flicker }
    set in [known_integrals $keys 1e4 5e7]
    set ps {x {expr {sqrt(2 * $x) / (2 * acos(-1) * 8e8) * 1e12}}}
    set tot 0.0
    foreach k $known_order {
        set tot [expr {$tot + [dict get $in cl_$k]}]
        foreach name [list jitter_${k}_ps jitter_${k}_white_ps jitter_${k}_flicker_ps] key [list cl_$k cl_${k}_white cl_${k}_flicker] {
            set want [apply $ps [dict get $in $key]]
            if {$want == 0} {
                if {[regexp -line "^$name = " $out]} { error "$name printed, for a part that is not there" }
                continue
            }
            near [noise_value $out $name] $want [expr {0.005 * $want}] $name
        }
    }
    set free 0.0
    foreach k {ring reg bias} { set free [expr {$free + [dict get $in ${k}_white] + [dict get $in ${k}_flicker]}] }
    set jt [apply $ps $tot]
    foreach name {jitter_rms_ps jitter_rms_ct_ps jitter_rms_sampled_ps} {
        near [noise_value $out $name] $jt [expr {0.005 * $jt}] $name
    }
    near [noise_value $out jitter_free_running_ps] [apply $ps $free] [expr {0.005 * [apply $ps $free]}] "jitter_free_running_ps"
    # the figure of merit of the known jitter and the folder's 7.5 mW (0.005 of the jitter is 0.04 dB)
    near [noise_value $out fom_db] [expr {20 * log10($jt * 1e-12) + 10 * log10(7.5)}] 0.05 "fom_db"
    set js [apply $ps [dict get $in cl_supply]]
    near [noise_value $out jitter_supply_ps] $js [expr {0.005 * $js}] "jitter_supply_ps"
    near [noise_value $out jitter_supply_regulator_ps] [apply $ps [dict get $in cl_supply_reg]] [expr {0.005 * [apply $ps [dict get $in cl_supply_reg]]}] "jitter_supply_regulator_ps"
    near [noise_value $out jitter_supply_buffer_ps] [apply $ps [dict get $in cl_supply_buf]] [expr {0.005 * [apply $ps [dict get $in cl_supply_buf]]}] "jitter_supply_buffer_ps"
    near [noise_value $out jitter_with_supply_ps] [expr {hypot($jt, $js)}] [expr {0.005 * hypot($jt, $js)}] "jitter_with_supply_ps"
    # the supply's line says that its spectrum is assumed
    foreach name {jitter_supply_ps jitter_supply_regulator_ps jitter_supply_buffer_ps jitter_with_supply_ps pn_supply_1mhz_dbc pn_supply_cl_1mhz_dbc} {
        if {![regexp -line "^$name = \\S+ .*(ASSUMED|assumed) supply spectrum" $out]} { error "$name does not call its spectrum assumed" }
    }
    near [noise_value $out pn_supply_1mhz_dbc] [known_db [dict get $a supply]] 0.01 "pn_supply_1mhz_dbc"
    near [noise_value $out pn_supply_cl_1mhz_dbc] [known_db [dict get $a cl_supply]] 0.01 "pn_supply_cl_1mhz_dbc"
    set tot1 0.0
    foreach k $known_order { set tot1 [expr {$tot1 + [dict get $a cl_$k]}] }
    near [noise_value $out pn_1mhz_dbc] [known_db $tot1] 0.01 "pn_1mhz_dbc"
    set ol1 0.0
    foreach k {ring reg bias} { set ol1 [expr {$ol1 + [dict get $a ${k}_white] + [dict get $a ${k}_flicker]}] }
    near [noise_value $out pn_ol_1mhz_dbc] [known_db $ol1] 0.01 "pn_ol_1mhz_dbc"
    near [noise_value $out k_vdd_ps_per_mv] 0.5 1e-4 "k_vdd_ps_per_mv"
    near [noise_value $out k_nb_ps_per_mv] -1.0 1e-4 "k_nb_ps_per_mv"
    near [noise_value $out pump_on_fraction] 0.1 1e-6 "pump_on_fraction"
    foreach nm {10khz 1mhz 10mhz 50mhz 100mhz 1ghz} {
        near [noise_value $out vc_per_vdd_${nm}_db] [expr {20 * log10(0.005)}] 0.01 "vc_per_vdd_${nm}_db"
    }
}

# The supply's sensitivity per decade (1 uV/rtHz of white supply noise in each decade from 10 kHz
# to 1 GHz, that decade's phase noise integrated, closed loop) to 0.5 %; the regulator's weakest
# rejection and where it lies, a peak of VDD-to-VC put at 100 MHz and then at 100 kHz (unequal
# values in both orders); a VDD-to-VC sweep that stops at 120 MHz fails.
proc tests::test_noise_known_supply {} {
    lassign [known_convert] out dir
    foreach {fa fb} {1e4 1e5 1e5 1e6 1e6 1e7 1e7 1e8 1e8 1e9} {
        set in [known_integrals sens $fa $fb 400]
        set want [expr {sqrt(2 * [dict get $in sens]) / (2 * acos(-1) * 8e8) * 1e12}]
        set name "supply_sens_1e[expr {round(log10($fa))}]_1e[expr {round(log10($fb))}]_ps_per_uv"
        near [noise_value $out $name] $want [expr {0.005 * $want}] $name
    }
    near [noise_value $out vc_per_vdd_max_db] [expr {20 * log10(0.005)}] 0.01 "vc_per_vdd_max_db, a flat transfer"
    foreach {peak other} {1e8 1e5 1e5 1e8} {
        set d2 [file join [tmpdir] peak_$peak]
        file copy [file join [root] tests cases noise known] $d2
        for {set j 0} {$j < 4} {incr j} {
            set path [file join $d2 noise hvc_$j.txt]
            set f [open $path]; set lines [split [string trim [read $f]] \n]; close $f
            set rows {}
            foreach line [lrange $lines 1 end] {
                lassign $line fr hr hi
                set m [expr {$fr == $peak ? 10.0 : ($fr == $other ? 4.0 : 1.0)}]
                lappend rows [list $fr [expr {$m * $hr}] [expr {$m * $hi}]]
            }
            write_wrdata $path {frequency hr hi} $rows
        }
        lassign [noise_py convert $d2] code o2
        equal $code 0 "peak at $peak Hz: exit code ($o2)"
        near [noise_value $o2 vc_per_vdd_max_hz] $peak [expr {1e-4 * $peak}] "peak at $peak Hz: vc_per_vdd_max_hz"
        near [noise_value $o2 vc_per_vdd_max_db] [expr {20 * log10(0.05)}] 0.01 "peak at $peak Hz: vc_per_vdd_max_db"
    }
    set d3 [file join [tmpdir] short_hvc]
    file copy [file join [root] tests cases noise known] $d3
    set path [file join $d3 noise hvc_2.txt]
    set f [open $path]; set lines [split [string trim [read $f]] \n]; close $f
    set f [open $path w]; puts $f [join [lrange $lines 0 end-2] \n]; close $f
    lassign [noise_py convert $d3] code o3
    equal $code 1 "a VDD-to-VC sweep to 100 MHz: exit code"
    if {![string match "*ERROR: *hvc_2.txt*sensitivity per decade*" $o3] || [regexp -line {^jitter_rms_ps} $o3]} { error "a VDD-to-VC sweep to 100 MHz: $o3" }
}

# The root buffer of the noise decks: the characterisation's copy (char::copy_clkbuf's file in the
# run's char/ folder) with its joined subckt char_clkbuf_16_joined, which every deck's root buffer
# names; a copy without that subckt, or no copy, fails (Bench.use_clkbuf).
proc tests::test_noise_root_buffer_from_char {} {
    source [file join [root] scripts char.tcl]
    set dir [tmpdir]
    set old [pwd]
    cd $dir
    set path [char::copy_clkbuf $dir]
    cd $old
    set py {
import sys
sys.path.insert(0, sys.argv[1])
import noise_budget as nb
b = nb.Bench.__new__(nb.Bench)
b.clkbuf = None
try:
    b.includes()
    print("no error before the copy")
except nb.Fail as e:
    print("before:", e)
b.use_clkbuf(sys.argv[2])
print("clkbuf", b.clkbuf)
print("joined", nb.CLKBUF_JOINED)
open(sys.argv[3] + "/sky130_fd_sc_hd__clkbuf_16.spice", "w").write(".subckt sky130_fd_sc_hd__clkbuf_16 A VGND VNB VPB VPWR X\n.ends\n")
try:
    b.use_clkbuf(sys.argv[3])
    print("no error on a copy without the joined subckt")
except nb.Fail as e:
    print("without:", e)
}
    set bad [file join $dir bad]
    file mkdir $bad
    set out [exec python3 -c $py [file join [root] scripts] $dir $bad 2>@1]
    if {![string match "*before: a deck before the characterisation's root buffer*" $out]} { error "a deck before the copy did not fail: $out" }
    if {![regexp -line "^clkbuf $path$" $out]} { error "the copy in the char folder was not taken: $out" }
    if {![regexp -line {^joined char_clkbuf_16_joined$} $out]} { error "the decks' root buffer is not char_clkbuf_16_joined: $out" }
    if {![string match "*without: *no .subckt char_clkbuf_16_joined*" $out]} { error "a copy without the joined subckt did not fail: $out" }
}
