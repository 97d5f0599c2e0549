# Tests of the drawn-block bench's measurement (benches/vcox.sp): its .control block, run by
# ngspice on CLK_OUT signals of known frequency written here (tests/cases/vcox/circuit_*.sp: a
# pulse source in place of the ring and its buffer).

# The deck: the circuit text of CASE, then benches/vcox.sp's .control ... .endc block as written.
proc tests::vcox_run {case} {
    set f [open [file join [root] benches vcox.sp]]; set text [read $f]; close $f
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text -> control]} {
        error "benches/vcox.sp has no .control block"
    }
    set f [open [file join [root] tests cases vcox $case]]; set circuit [read $f]; close $f
    return [ngspice_deck $case "$circuit\n$control\n.end\n"]
}

proc tests::vcox_figure {out} {
    if {[regexp -line {^fmax_mhz\s*=\s*(\S+)} $out -> v]} { return $v }
    return ""
}

proc tests::test_vcox_known_frequency {} {
    # 1 ns period (1000 MHz) and 0.8 ns (1250 MHz): within 0.5 %, which a half or double period
    # (a count of crossings read as periods, or the reverse) misses by far
    near [vcox_figure [vcox_run circuit_1000.sp]] 1000 5 "1 ns clock"
    near [vcox_figure [vcox_run circuit_1250.sp]] 1250 6 "0.8 ns clock"
}

proc tests::test_vcox_uneven_duty {} {
    # a 30 % duty cycle: four periods still span crossings 1 to 9, whichever edge comes first
    near [vcox_figure [vcox_run circuit_duty30.sp]] 1000 5 "1 ns clock, 30 % high"
}

proc tests::test_vcox_no_signal {} {
    set out [vcox_run circuit_flat.sp]
    equal [vcox_figure $out] "" "no figure from a flat CLK_OUT"
    if {![regexp -line {^ERROR vcox} $out]} { error "no ERROR line from a flat CLK_OUT:\n$out" }
    set out [vcox_run circuit_stops.sp]
    equal [vcox_figure $out] "" "no figure from a CLK_OUT that stops after two periods"
    if {![regexp -line {^ERROR vcox} $out]} { error "no ERROR line from a clock that stops:\n$out" }
}

proc tests::test_vcox_root_buffer_joined {} {
    check_joined_root vcox.sp vcox_clkbuf_16_joined
}
