# Tests of the record of the model bench at the corners that CI does not run (scripts/skew.tcl,
# make skew): its reader of a point's command log (known figures, an ERROR line, a missing file,
# garbled and stray lines, a name twice, a log that did not end, a missing figure), of the model's
# cold-start waves (generated here: cal_fail and locked at known times, a band word that a swapped
# bit order would misread), of GNU time's record, of the specification's limits, the bands'
# frequencies at the reset level, the scratch configuration, a whole point's folder and the record
# itself; and the committed parameter files at the VINT reset level's two ends
# (tests/cases/char/params_ss_m40.tcl, params_ff_125.tcl). Inputs in tests/cases/skew/ (README.md
# there gives their answers).

namespace eval tests {}
source [file join [tests::root] scripts skew.tcl]

proc tests::skew_case {name} {
    return [file join [root] tests cases skew $name]
}

proc tests::test_skew_log_good {} {
    set r [skew::read_log [skew_case log_good.txt]]
    equal [dict get $r error] "" "no ERROR line"
    set c [dict get $r char]
    set m [dict get $r model]
    near [dict get $c vint_rst] 1.0158 1e-12 "the reset level"
    near [dict get $c tau_rst_ns] 4.7875 1e-12 "tau_rst"
    # band_n8 and vint_n8 are printed by both parts: the characterisation's operating point first,
    # the model's cold start after cold_lock_us
    equal [dict get $c band_n8] 0 "the characterisation's band at N = 8"
    equal [dict get $m band_n8] 2 "the model's band at N = 8"
    near [dict get $c vint_n8] 1.2041 1e-12 "the characterisation's VINT at N = 8"
    near [dict get $m vint_n8] 1.2036 1e-12 "the model's VINT at N = 8"
    equal [dict get $c band_n4] 3 "the characterisation's band at N = 4"
    equal [dict get $m band_n4] 5 "the model's band at N = 4"
    near [dict get $m cold_lock_us] 7.7851 1e-12 "cold_lock_us"
    near [dict get $m bw_n4_mhz] 5.121 1e-12 "bw_n4_mhz"
    near [dict get $m bw_n8_mhz] 4.468 1e-12 "bw_n8_mhz"
    near [dict get $m peaking_n4_db] 0.849 1e-12 "peaking_n4_db"
    near [dict get $m peaking_n8_db] 0.868 1e-12 "peaking_n8_db"
    if {[dict exists $m vint_rst] || [dict exists $c cold_lock_us]} { error "a figure in the wrong part" }
    skew::require $m $skew::model_names "the model's figures"
    skew::require $c $skew::char_names "the characterisation's figures"
}

proc tests::test_skew_log_error {} {
    set r [skew::read_log [skew_case log_error.txt]]
    equal [dict get $r error] "cold start at N = 8: the controller never asserted locked in 20e-6 s" "the ERROR line's text"
    equal [dict size [dict get $r model]] 0 "no model figure"
    near [dict get $r char vint_rst] 1.0158 1e-12 "the characterisation's figures before it"
}

proc tests::test_skew_log_bad {} {
    fails {*no command log*} {skew::read_log [file join [tmpdir] command.log]} "a missing log"
    fails {*line 28*neither*4.468x*} {skew::read_log [skew_case log_garbled.txt]} "a garbled number"
    fails {*line 13*neither*the model ran*} {skew::read_log [skew_case log_stray.txt]} "a stray line"
    fails {*bw_n8_mhz printed twice in the model's*} {skew::read_log [skew_case log_twice.txt]} "a name twice"
    fails {*no ERROR line and no figure of the model*} {skew::read_log [skew_case log_unended.txt]} "a log that did not end"
    set r [skew::read_log [skew_case log_short.txt]]
    fails {*no peaking_n8_db*} {skew::require [dict get $r model] $skew::model_names "the model's figures"} "a missing figure"
}

# A cold-start wave: rows at 1 us steps from 0 to 10 us; cal_fail 0 to 1 between 4 and 5 us (its
# rise through 0.5 V at 4.5 us), locked rising between 7 and 8 us (0.2 to 1.0 V: through 0.5 V at
# 7.375 us); the band word BAND at the end (earlier rows at band 5), VINT ending at 0.8856 V.
proc tests::skew_wave {path cal lock band} {
    set names {time v(ref) v(vint) v(band2) v(band1) v(band0) v(locked) v(cal_fail)}
    set rows {}
    for {set k 0} {$k <= 10} {incr k} {
        set t [expr {$k * 1e-6}]
        set b [expr {$k < 9 ? 5 : $band}]
        set bits [list [expr {($b >> 2) & 1}] [expr {($b >> 1) & 1}] [expr {$b & 1}]]
        set lk [expr {!$lock ? 0 : ($k <= 7 ? 0.2 : 1.0)}]
        set cf [expr {$cal && $k >= 5 ? 1 : 0}]
        set v [expr {$k == 10 ? 0.8856 : 0.5 + 0.05 * $k}]
        lappend rows [list $t [expr {$k % 2}] $v {*}$bits $lk $cf]
    }
    write_wrdata $path $names $rows
    return $path
}

proc tests::test_skew_cold_wave {} {
    set dir [tmpdir]
    set c [skew::read_cold [skew_wave [file join $dir cal.txt] 1 0 0]]
    near [dict get $c t_cal_fail] 4.5e-6 1e-15 "cal_fail's rise"
    equal [dict get $c t_locked] "" "locked never rises"
    equal [dict get $c band] 0 "band at the end"
    near [dict get $c vint] 0.8856 1e-12 "VINT at the end"
    near [dict get $c t_end] 10e-6 1e-15 "the run's end"
    set w [skew::cold_words 8 $c]
    if {![string match "N = 8: the controller raised cal_fail at 4.500 us; band 0 and VINT 0.8856 V at the run's end (10.00 us)" $w]} {
        error "the words for a cal_fail: $w"
    }
    # band 6 = bits 1 1 0 (bit 2 first): a swapped order would read 3
    set c [skew::read_cold [skew_wave [file join $dir lock.txt] 0 1 6]]
    equal [dict get $c t_cal_fail] "" "no cal_fail"
    near [dict get $c t_locked] 7.375e-6 1e-15 "locked's rise through 0.5 V"
    equal [dict get $c band] 6 "band 6 at the end"
    set c [skew::read_cold [skew_wave [file join $dir one.txt] 0 1 1]]
    equal [dict get $c band] 1 "band 1 at the end"
    if {![string match "N = 4: locked rose at 7.375 us, no cal_fail;*" [skew::cold_words 4 $c]]} { error "the words for a lock" }
    fails {*no such file*} {skew::read_cold [file join $dir none.txt]} "a missing wave"
    set f [open [file join $dir bad.txt] w]
    puts $f "time v(vint) v(band2) v(band1) v(band0) v(locked) v(cal_fail)"
    puts $f "0.0 0.5 0 0 0 0 0"
    puts $f "1e-6 0.5x 0 0 0 0 0"
    close $f
    fails {*edges*} {skew::read_cold [file join $dir bad.txt]} "a garbled wave"
    # a wave without the cal_fail column
    write_wrdata [file join $dir nocol.txt] {time v(vint) v(band2) v(band1) v(band0) v(locked)} {{0 0 0 0 0 0} {1e-6 0 0 0 0 0}}
    fails {*cal_fail*} {skew::read_cold [file join $dir nocol.txt]} "a wave without cal_fail"
}

proc tests::test_skew_time {} {
    set t [skew::read_time [skew_case time_good.txt]]
    near [dict get $t cpu_s] 131.15 1e-9 "user + system"
    near [dict get $t wall_s] 99.11 1e-9 "m:ss wall time"
    equal [dict get $t exit] 1 "exit status"
    set t [skew::read_time [skew_case time_hours.txt]]
    near [dict get $t wall_s] 3723.0 1e-9 "h:mm:ss wall time"
    near [dict get $t cpu_s] 3605.61 1e-9 "user + system"
    fails {*user time "12.x"*} {skew::read_time [skew_case time_garbled.txt]} "a garbled time"
    fails {*no line for wall*} {skew::read_time [skew_case time_no_wall.txt]} "no wall time"
    fails {*no time record*} {skew::read_time [file join [tmpdir] time.txt]} "a missing record"
}

proc tests::test_skew_limits {} {
    set l [skew::limits [skew_case limits_good.toml] {bw_n4_mhz cold_lock_us}]
    equal [dict get $l bw_n4_mhz min] 3 "bw_n4's min"
    equal [dict get $l bw_n4_mhz max] 8 "bw_n4's max"
    equal [dict get $l cold_lock_us max] 20 "cold_lock's max (its stretch row left out)"
    equal [dict get $l cold_lock_us min] "" "cold_lock has no min"
    equal [skew::limit_words [dict get $l bw_n4_mhz]] "3 to 8 MHz" "bw_n4's limit in words"
    equal [skew::limit_words [dict get $l cold_lock_us]] "<= 20 us" "cold_lock's limit in words"
    # both sides of a two-sided limit, and a lone max
    equal [skew::meets [dict get $l bw_n4_mhz] 5.0] 1 "inside 3 to 8"
    equal [skew::meets [dict get $l bw_n4_mhz] 2.9] 0 "under 3"
    equal [skew::meets [dict get $l bw_n4_mhz] 8.1] 0 "over 8"
    equal [skew::meets [dict get $l cold_lock_us] 19.9] 1 "under 20"
    equal [skew::meets [dict get $l cold_lock_us] 20.1] 0 "over 20"
    fails {*not a number*} {skew::meets [dict get $l cold_lock_us] 7x} "a value that is no number"
    fails {*no row gives model.peaking_n4_db*} {skew::limits [skew_case limits_good.toml] {peaking_n4_db}} "a figure no row gives"
    fails {*neither min nor max*} {skew::limits [skew_case limits_no_bound.toml] {cold_lock_us}} "a row with no bound"
    fails {*two rows give model.cold_lock_us*} {skew::limits [skew_case limits_twice.toml] {cold_lock_us}} "two rows"
    fails {*no limits file*} {skew::limits [file join [tmpdir] x.toml] {cold_lock_us}} "a missing file"
    # the project's own limits file holds every figure of the record
    set l [skew::limits [file join [root] signoff pll.limits.toml] $skew::spec_figures]
    equal [dict get $l peaking_n8_db max] 2 "peaking_n8's max in the specification"
    equal [dict get $l bw_n8_mhz min] 3 "bw_n8's min in the specification"
}

proc tests::test_skew_reset_figures {} {
    # band b: f = (1 + b) * 100 MHz at 0.9 V rising by 1000 MHz/V, sweeps from 0.88 V (band 7 from 0.9 V)
    set p [dict create vint_rst 0.95 vint_lo 0.9 vint_hi 1.26]
    for {set b 0} {$b < 8} {incr b} {
        set lo [expr {$b == 7 ? 0.9 : 0.88}]
        set xs [list $lo 1.0 1.26]
        dict set p osc_b${b}_vint $xs
        dict set p osc_b${b}_f [lmap x $xs { expr {(8 - $b) * 100e6 + 1000e6 * ($x - 0.9)} }]
    }
    set z [skew::reset_figures $p]
    near [dict get $z f_rst 0] 850e6 1e-3 "band 0 at 0.95 V"
    near [dict get $z f_rst 7] 150e6 1e-3 "band 7 at 0.95 V"
    near [dict get $z f_rst 3] 550e6 1e-3 "band 3 at 0.95 V"
    near [dict get $z sweep_lo] 0.88 1e-12 "the lowest sweep point"
    near [dict get $z vint_rst] 0.95 1e-12 "the reset level"
    dict set p vint_rst 0.87
    fails {*outside*} {skew::reset_figures $p} "a reset level below the sweep"
    dict set p vint_rst 0.95
    dict unset p osc_b4_f
    fails {*no osc_b4_f*} {skew::reset_figures $p} "a band's sweep missing"
    dict unset p vint_lo
    fails {*no number for vint_lo*} {skew::reset_figures $p} "no control range"
}

# The committed parameter files at the reset level's two ends: the corner, supply, temperature and
# reset level of their runs (docs/datasheet.md's table of the reset level: 0.8856 and 1.2321 V), every
# band's sweep holding the reset level, and band 0's frequency there at ss, -40 C (about 225 MHz).
proc tests::test_skew_committed_params {} {
    foreach {file corner vdd temp vrst} {params_ss_m40.tcl ss 1.71 -40 0.8856 params_ff_125.tcl ff 1.89 125 1.2321} {
        set p [char::read_params [file join [root] tests cases char $file]]
        equal [dict get $p corner] $corner "$file: corner"
        near [dict get $p vdd] $vdd 1e-9 "$file: supply"
        near [dict get $p temp] $temp 1e-9 "$file: temperature"
        near [dict get $p vint_rst] $vrst 1e-4 "$file: the reset level"
        set z [skew::reset_figures $p]
        if {[dict get $z sweep_lo] > [dict get $p vint_rst]} { error "$file: the sweep starts above the reset level" }
        near [lindex [dict get $p op_f] end] 800e6 4e6 "$file: the 800 MHz point"
    }
    set z [skew::reset_figures [char::read_params [file join [root] tests cases char params_ss_m40.tcl]]]
    near [dict get $z f_rst 0] 225e6 10e6 "params_ss_m40.tcl: band 0 at the reset level"
    near [dict get $z sweep_lo] 0.8806 1e-4 "params_ss_m40.tcl: the sweep from 5 mV under the reset level"
}

proc tests::test_skew_config {} {
    set t [skew::config_text {sf_m40 ss_m40}]
    if {![regexp -line {^include = "signoff/pll.toml"$} $t]} { error "no include of signoff/pll.toml" }
    set blocks [lrange [split [string map {"\[\[corner\]\]" "\x01"} $t] "\x01"] 1 end]
    equal [llength $blocks] 2 "one corner a point"
    lassign $blocks a b
    foreach {re what} {{name = "sf_m40"} name {process = "sf"} process {vdd = 1.71} vdd {temp = -40} temp} {
        if {![regexp -line "^$re\$" $a]} { error "sf_m40's block lacks its $what: $a" }
    }
    if {[regexp {res|cap} $a]} { error "sf_m40 with passives other than the kit's nominal ones" }
    foreach {re what} {{name = "ss_m40"} name {process = "ss"} process {vdd = 1.71} vdd {temp = -40} temp {res = "high"} res {cap = "high"} cap} {
        if {![regexp -line "^$re\$" $b]} { error "ss_m40's block lacks its $what: $b" }
    }
    set pts [skew::point_table]
    equal [dict keys $pts] {sf_m40 sf_125 fs_m40 fs_125 ss_m40} "the points"
    equal [dict get $pts fs_125 vdd] 1.89 "the hot points at the high supply"
    equal [dict get $pts fs_125 temp] 125 "fs_125's temperature"
    equal [dict get $pts fs_m40 process] fs "fs_m40's process"
    fails {*no point "tt_x"*} {skew::config_text {tt_x}} "an unknown point"
    equal [dict get [skew::options {--points ss_m40,sf_m40 --jobs 1}] points] {sf_m40 ss_m40} "points in the record's order"
    fails {*not 1 or 2*} {skew::options {--jobs 3}} "more than two side by side"
}

# A point's run folder: DIR/spec/model/NAME with the files given (LOG a case, a params file, a
# cold-start wave), and the time record TFILE.
proc tests::skew_point_dir {dir name log params wave tcase} {
    set run [file join $dir spec model $name]
    file mkdir $run
    if {$log ne ""} { file copy [skew_case $log] [file join $run command.log] }
    if {$params ne ""} { file copy [file join [root] tests cases char $params] [file join $run params.tcl] }
    if {$wave} { skew_wave [file join $run cold_n8.txt] 1 0 0 }
    set tfile [file join $dir time.txt]
    if {$tcase ne ""} { file copy [skew_case $tcase] $tfile }
    return $tfile
}

proc tests::test_skew_read_point {} {
    set base [tmpdir]
    # a failed cold start: the ERROR line and what the wave shows
    set d [file join $base a]
    set tf [skew_point_dir $d ss_m40 log_error.txt params_ss_m40.tcl 1 time_good.txt]
    set r [skew::read_point ss_m40 $d $tf]
    equal [dict get $r ok] 0 "a failed point"
    equal [dict get $r unread] 0 "read whole"
    equal [dict get $r error] "cold start at N = 8: the controller never asserted locked in 20e-6 s" "its ERROR line"
    if {![string match "N = 8: the controller raised cal_fail at 4.500 us; band 0*" [dict get $r cause]]} { error "its cause: [dict get $r cause]" }
    near [dict get $r reset vint_rst] 0.885563 1e-9 "its reset level from params.tcl"
    near [dict get $r time cpu_s] 131.15 1e-9 "its processor time"
    # a point that ran through
    set d [file join $base b]
    set tf [skew_point_dir $d fs_125 log_good.txt params_ff_125.tcl 0 time_good.txt]
    set r [skew::read_point fs_125 $d $tf]
    equal [dict get $r ok] 1 "a point that ran through"
    near [dict get $r model bw_n8_mhz] 4.468 1e-12 "its figure"
    # no command log: a row that says so, and the run fails
    set d [file join $base c]
    set tf [skew_point_dir $d sf_m40 "" "" 0 time_good.txt]
    set r [skew::read_point sf_m40 $d $tf]
    equal [dict get $r unread] 1 "a missing log is unread"
    if {![string match "*could not be read*no command log*" [dict get $r error]]} { error "its words: [dict get $r error]" }
    # the figures without an ERROR line and without params.tcl
    set d [file join $base d]
    set tf [skew_point_dir $d sf_m40 log_good.txt "" 0 time_good.txt]
    equal [dict get [skew::read_point sf_m40 $d $tf] unread] 1 "no params.tcl"
    # a missing figure in the model's part
    set d [file join $base e]
    set tf [skew_point_dir $d sf_m40 log_short.txt params_ff_125.tcl 0 time_good.txt]
    set r [skew::read_point sf_m40 $d $tf]
    equal [dict get $r unread] 1 "a missing figure"
    if {![string match "*no peaking_n8_db*" [dict get $r error]]} { error "its words: [dict get $r error]" }
    # a missing time record: the figures are read, and the run fails
    set d [file join $base f]
    set tf [skew_point_dir $d fs_125 log_good.txt params_ff_125.tcl 0 ""]
    set r [skew::read_point fs_125 $d $tf]
    equal [dict get $r ok] 1 "figures read without a time record"
    equal [dict get $r unread] 1 "a missing time record is unread"
}

proc tests::test_skew_doc {} {
    set base [tmpdir]
    set d [file join $base a]
    set tf [skew_point_dir $d ss_m40 log_error.txt params_ss_m40.tcl 1 time_good.txt]
    set fail [skew::read_point ss_m40 $d $tf]
    set d [file join $base b]
    set tf [skew_point_dir $d fs_125 log_good.txt params_ff_125.tcl 0 time_good.txt]
    set pass [skew::read_point fs_125 $d $tf]
    set out $pass
    dict set out model peaking_n8_db 2.1
    set lims [skew::limits [file join [root] signoff pll.limits.toml] $skew::spec_figures]
    set results [dict create fs_125 $pass sf_125 $out ss_m40 $fail]
    set t [skew::doc_text {sf_125 fs_125 ss_m40} $results $lims "tclsh scripts/skew.tcl run" abc1234]
    set lines [split $t "\n"]
    if {![string match "*generated by scripts/skew.tcl (make skew)*do not edit*" [lindex $lines 0]]} { error "first line: [lindex $lines 0]" }
    if {![string match "*commit abc1234*" $t]} { error "no commit" }
    set rows [lsearch -all -inline -glob $lines "| ??_??? | *"]
    # two tables, a row a point in each
    equal [llength $rows] 6 "rows"
    set r [lindex [lsearch -all -inline -glob $rows "| sf_125 |*"] 0]
    if {![string match "*| 2.100 \\*\\*(outside)\\*\\* |*a figure outside its limit |" $r]} { error "the row with a figure outside: $r" }
    set r [lindex [lsearch -all -inline -glob $rows "| fs_125 |*"] 0]
    if {[string match "*outside*" $r] || ![string match "*| 7.785 | 2, 1.2036 | 5, 1.0267 | 5.121 | 0.849 | 4.468 | 0.868 | locked at N = 8 and 4; every figure within its limit |" $r]} { error "the row that passes: $r" }
    set r [lindex [lsearch -all -inline -glob $rows "| ss_m40 |*"] 0]
    if {![string match "*| 0.8856 | failure: cold start at N = 8: the controller never asserted locked in 20e-6 s (N = 8: the controller raised cal_fail at 4.500 us;*| failure |" $r]} { error "the failed row: $r" }
    set r [lindex [lsearch -all -inline -glob $rows "| ss_m40 |*"] 1]
    if {![string match "| ss_m40 | 0.9 to 1.26 | 0.8806 | 0.8856 | 4.787 | 226.9 | 107.0 | 0, 1.2041 | 3, 1.0272 | 2.2, 1.7 |" $r]} { error "the failed point's calibration row: $r" }
}
