# Tests of the loop bench's own parts (benches/model.tcl's bench::loop_bench and its helpers, and
# benches/loop.sp's band search): the worse of the two runs' figures, the time mean of a column,
# the band search's rule on a table of frequencies, the deck's N = 4 options and the step bound.

source [file join [tests::root] benches model.tcl]

namespace eval tests {}

# The worse of two: locked is the lower (0 beside 1, in both orders), a magnitude the larger (in
# both orders); equal values; a garbled value or an unknown kind fails.
proc tests::test_loop_worse_both_orders {} {
    equal [bench::worse locked 1 0] 0 "locked: N = 8 locked, N = 4 not"
    equal [bench::worse locked 0 1] 0 "locked: N = 8 not, N = 4 locked"
    equal [bench::worse locked 1 1] 1 "locked: both"
    near [bench::worse max 23.31 122.4] 122.4 0 "static phase error: N = 4 the larger"
    near [bench::worse max 122.4 23.31] 122.4 0 "static phase error: N = 8 the larger"
    near [bench::worse max 5.0 5.0] 5.0 0 "equal"
    fails "*is not a number*" { bench::worse max 23.3 {} } "a missing value"
    fails "*is not a number*" { bench::worse locked abc 1 } "a garbled value"
    fails "*unknown kind*" { bench::worse min 1 2 } "an unknown kind"
}

# The time mean over a window of uneven steps: a column at 1 V to 10 ns and 3 V after (a 1 ps
# edge), sampled at 1 ns before and 0.1 ns after: over 5 to 15 ns, 2 V (a mean of the samples
# would read about 2.8 V); a ramp cut mid-step; a window outside the run fails.
proc tests::test_loop_time_mean {} {
    set dir [tmpdir]
    set rows {}
    for {set k 0} {$k <= 10} {incr k} { lappend rows [list [expr {$k * 1e-9}] 1.0 [expr {$k * 1e-9}]] }
    lappend rows [list 10.001e-9 3.0 10.001e-9]
    for {set k 101} {$k <= 200} {incr k} { lappend rows [list [expr {$k * 0.1e-9}] 3.0 [expr {$k * 0.1e-9}]] }
    write_wrdata [file join $dir w.txt] {time v(vint) v(ramp)} $rows
    set data [edges::read_wrdata [file join $dir w.txt]]
    near [bench::time_mean $data v(vint) 5e-9 15e-9] 2.0 1e-3 "a step of 2 V at mid-window"
    near [bench::time_mean $data v(ramp) 2.5e-9 7.25e-9] 4.875e-9 1e-15 "a ramp, the window cut mid-step"
    fails "*not within the run*" { bench::time_mean $data v(vint) 15e-9 25e-9 } "a window past the run"
    fails "*is empty*" { bench::time_mean $data v(vint) 5e-9 5e-9 } "an empty window"
    fails "*no column*" { bench::time_mean $data v(vc) 5e-9 15e-9 } "a missing column"
}

# benches/loop.sp's band search (its block "band search", the block "band pass" replaced by the
# table's frequency for the band tried), run in ngspice for every target: a dict target ->
# {band passes tried}.
proc tests::band_search_runs {table targets} {
    set deck [file join [root] benches loop.sp]
    set search [marked_block $deck "band search"]
    set pass [marked_block $deck "band pass"]
    set mock "    set bt_s = \$&btry\n    let fband\[btry\] = ftab\[btry\]\n    let nsrch = nsrch + 1\n    echo tried = \$bt_s"
    set body [string map [list $pass $mock] $search]
    if {$body eq $search} { error "the band pass block is not inside the band search block" }
    set path [file join [root] tests cases loop band_search.sp]
    set f [open $path]; set text [read $f]; close $f
    # the case's vectors are the deck's, made as the deck makes them
    set f [open $deck]; set dtext [read $f]; close $f
    foreach line [split $text \n] {
        if {[regexp {^let (fband|sb|code|phase|bsel|btry|nsrch|pdone) = } $line]} {
            if {[lsearch -exact [split $dtext \n] $line] < 0} { error "benches/loop.sp has no line \"$line\"" }
        }
    }
    set ft {}
    set b 0
    foreach fmhz $table { append ft "let ftab\[$b\] = [expr {$fmhz * 1e6}]\n"; incr b }
    set tt {}
    set k 0
    foreach t $targets { append tt "let ttab\[$k\] = [expr {$t * 1e6}]\n"; incr k }
    set out [ngspice_deck band_search.sp [string map [list @FTAB@ $ft @TTAB@ $tt @NT@ [llength $targets] "* @SEARCH@" $body] $text]]
    set r {}
    set tried {}
    foreach line [split $out \n] {
        if {[regexp {^tried = (\S+)} $line -> bt]} { lappend tried [expr {int($bt)}] }
        if {[regexp {^result = (\S+) (\S+) (\S+)} $line -> t bs ns]} {
            dict set r [expr {round($t)}] [list [expr {int($bs)}] [expr {int($ns)}] $tried]
            set tried {}
        }
    }
    if {[dict size $r] != [llength $targets]} { error "[dict size $r] results for [llength $targets] targets:\n$out" }
    return $r
}

# Known answers on a table of 1000 to 300 MHz in 100 MHz steps: the nearest band, the lower code
# on a tie, unequal distances in both orders; band 0 above the table, band 7 below it; the SAR's
# order (band 4 first) and at most four passes. A search that took the faster band's side on a
# tie, or kept b whatever b + 1's distance, or swapped the SAR's sense, misses one of these.
proc tests::test_loop_band_search_known {} {
    set table {1000 900 800 700 600 500 400 300}
    set r [band_search_runs $table {800 760 740 750 1100 200 950 940 960 400 350 1000}]
    foreach {t band} {800 2 760 2 740 3 750 2 1100 0 200 7 950 0 940 1 960 0 400 6 350 6 1000 0} {
        equal [lindex [dict get $r $t] 0] $band "target $t MHz"
    }
    equal [lindex [dict get $r 800] 2] {4 2 3} "the SAR's bands for 800 MHz"
    equal [lindex [dict get $r 1100] 2] {4 2 1 0} "above band 0: the SAR to band 0, then band 0 itself"
    equal [lindex [dict get $r 200] 2] {4 6 7} "below band 7"
    dict for {t v} $r {
        if {[lindex $v 1] > 4} { error "target $t MHz: [lindex $v 1] passes (at most 4)" }
        equal [lindex $v 1] [llength [lindex $v 2]] "target $t MHz: passes counted and made"
        if {[llength [lsort -unique [lindex $v 2]]] != [llength [lindex $v 2]]} { error "target $t MHz: a band tried twice: [lindex $v 2]" }
    }
}

# The same search against the characterisation's rule (char::nearest_band: the band nearest the
# target, the lower code on a tie) on an uneven table, every 5 MHz from 150 to 1150 MHz.
proc tests::test_loop_band_search_char_rule {} {
    set table {1043.7 911.2 820.5 731.0 702.4 598.3 455.9 380.1}
    set targets {}
    for {set t 150} {$t <= 1150} {incr t 5} { lappend targets $t }
    set r [band_search_runs $table $targets]
    set osc {}
    set b 0
    foreach f $table { dict set osc $b [dict create vint {0.9 1.3} vc {0.9 1.3} f [list [expr {$f * 1e6}] [expr {$f * 1e6}]]]; incr b }
    foreach t $targets {
        equal [lindex [dict get $r $t] 0] [char::nearest_band $osc 1.1 [expr {$t * 1e6}]] "target $t MHz"
    }
}

# The deck's band search and passes: the band pass's stops are the other passes' (one text,
# indentation aside).
proc tests::test_loop_band_pass_stops_same {} {
    set deck [file join [root] benches loop.sp]
    set blocks {}
    foreach n {0 1} {
        set b [marked_block $deck "pass $n stops"]
        lappend blocks [join [lmap l [lrange [split $b \n] 1 end-1] {string trim $l}] \n]
    }
    equal [lindex $blocks 0] [lindex $blocks 1] "the band pass's stops and pass 1's"
}

# The lock runs' decks: N from the start and after (no N step within the run), the pump table's
# words for that N, REF with no lead, the run's end and window, the step bound of 25 ps on the
# control line that every tran of the deck reads; an N other than 4 and 8 and a step bound out of
# range fail.
proc tests::test_loop_lock_options {} {
    set f [open [file join [root] benches loop.sp]]; set text [read $f]; close $f
    foreach n {4 8} {
        set o [bench::loop_lock_options $n]
        lassign [dict get [bench::pump_table] $n] icpi icpp
        equal [dict get $o icpi] $icpi "N = $n: ICPI, the table's word"
        equal [dict get $o icpp] $icpp "N = $n: ICPP, the table's word"
        set out [loopdeck::apply $text $o]
        foreach {pattern what} [list \
            "^\\.param band=3 icpi=$icpi icpp=$icpp\$" "pump words" \
            "^let nstart_c = $n\$" "N from the start" \
            "^let nend_c = $n\$" "N after" \
            {^let tstep_c = 2.5e-11$} "the step bound" \
            {^\.param tref=5n ref_lead=0$} "REF on the feedback edge (.param)" \
            {^let lead_c = 0$} "REF on the feedback edge (control)" \
            {^\.param t_en=40n t_nstep=1e-05 tstop=1e-06 tmeas=5e-07$} "no N step in the run, tstop, tmeas"] {
            if {![regexp -line $pattern $out]} { error "N = $n, $what: no line matching $pattern" }
        }
        if {!([dict get $o t_nstep] > [dict get $o tstop])} { error "the N step within the N = $n run" }
    }
    fails "*is not 4 or 8*" { bench::loop_lock_options 7 } "N = 7"
    # every tran of the deck takes its step bound from tstep_s, none its own
    set trans [regexp -all -inline -line {^\s*tran\s+\S+} $text]
    if {[llength $trans] < 5} { error "benches/loop.sp: [llength $trans] tran lines" }
    foreach t $trans {
        if {![regexp {tran \$tstep_s$} [string trim $t]]} { error "benches/loop.sp: \"[string trim $t]\" does not take the step bound tstep_s" }
    }
    equal [regexp -all -line {^set tstep_s = \$&tstep_c$} $text] 1 "tstep_s from tstep_c"
    fails "*not a step bound*" { loopdeck::apply $text {tstep 0} } "a zero step"
    fails "*not a step bound*" { loopdeck::apply $text {tstep 1e-9} } "a step of 1 ns"
    fails "*is not a number*" { loopdeck::apply $text {tstep 50p} } "a suffix"
}

# The window's drift (scripts/loop_figures.tcl's offset_drift_ps): offsets rising 120 ps across
# the window read +97.96 ps (the last ten's mean less the first ten's: 44.5 and 4.5 steps of
# 120/49 ps), falling ones -97.96 ps; alternating offsets, settled, read 0 (one offset 10 ps
# higher among the last ten: 1 ps).
proc tests::test_loop_offset_drift_both_orders {} {
    set up {}
    set down {}
    for {set k 0} {$k < 60} {incr k} {
        set x [expr {$k < 10 ? 0 : ($k - 10) * 120e-12 / 49}]
        lappend up [expr {10e-12 + $x}]
        lappend down [expr {130e-12 - $x}]
    }
    near [dict get [figs $up 800] offset_drift_ps] [expr {40 * 120.0 / 49}] 1e-6 "rising"
    near [dict get [figs $down 800] offset_drift_ps] [expr {-40 * 120.0 / 49}] 1e-6 "falling"
    set alt {}
    for {set k 0} {$k < 60} {incr k} { lappend alt [expr {$k % 2 ? 47e-12 : 27e-12}] }
    near [dict get [figs $alt 800] offset_drift_ps] 0 1e-6 "settled, alternating"
    lset alt 59 [expr {[lindex $alt 59] + 10e-12}]
    near [dict get [figs $alt 800] offset_drift_ps] 1.0 1e-6 "one late edge 10 ps off"
}

# The model's offset means at two window ends (bench::model_offsets): REF every 10 ns, FB 40 ps
# after each REF edge up to 1 us and 15 ps before it after, phi at 800 MHz: a window ending at
# 0.9 us reads +40 ps, one ending at 2 us -15 ps (the order kept); a window with too few REF edges
# fails. Samples every 0.1 ns, so that each crossing lies between two samples of its 1 ns ramp.
proc tests::test_loop_model_offsets {} {
    set dir [tmpdir]
    set rows {}
    set h 0.1e-9
    for {set k 0} {$k <= 21000} {incr k} {
        set t [expr {$k * $h}]
        # REF rises through 0.9 V at m x 10 ns + 0.5 ns: 0 V to 1.8 V over 1 ns
        set ph [expr {fmod($t, 10e-9)}]
        set vref [expr {$ph < 1e-9 ? 1.8 * $ph / 1e-9 : ($ph < 5e-9 ? 1.8 : 0.0)}]
        set d [expr {$t < 1e-6 ? 40e-12 : -15e-12}]
        set pf [expr {fmod($t - $d + 10e-9, 10e-9)}]
        set vfb [expr {$pf < 1e-9 ? 1.8 * $pf / 1e-9 : ($pf < 5e-9 ? 1.8 : 0.0)}]
        lappend rows [list $t $vref $vfb [expr {$t * 800e6}]]
    }
    write_wrdata [file join $dir m.txt] {time v(ref) v(fb) v(phi)} $rows
    lassign [bench::model_offsets [file join $dir m.txt] 1.8 {0.9e-6 2.0e-6} 800] a b
    near $a 40 0.5 "the window ending at 0.9 us"
    near $b -15 0.5 "the window ending at 2 us"
    fails "*REF edges before*" { bench::model_offsets [file join $dir m.txt] 1.8 {0.3e-6} 800 } "a window before 52 REF edges"
}
