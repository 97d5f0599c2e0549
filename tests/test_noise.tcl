# Tests of the noise budget's measurements (scripts/noise_budget.py): the impulse sensitivity
# extraction on a synthetic signal with known phase steps, the integration of known phase-noise
# profiles, the loop's transfers on a known loop, and missing and garbled inputs, which must fail
# with an ERROR line and a non-zero exit. Inputs: tests/cases/noise/ (README there gives each
# answer); the synthetic signals are written here.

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
