# Tests of the run-time table (scripts/run_times.tcl): its wrappers' log line, the bench-by-bench
# sums on a run folder of known times, and the inputs that must fail.

namespace eval tests {}
source [file join [tests::root] scripts run_times.tcl]

# A run folder DIR/REL holding a deck written first and LOGNAME changed WALL seconds later.
proc tests::rt_run {dir rel logname wall} {
    set d [file join $dir {*}[split $rel /]]
    file mkdir $d
    set deck [file join $d run.sp]
    set log [file join $d $logname]
    foreach path [list $deck $log] { set f [open $path w]; puts $f "text"; close $f }
    set t0 [expr {[clock seconds] - 1000}]
    file mtime $deck $t0
    file mtime $log [expr {$t0 + $wall}]
    return $d
}

proc tests::rt_log {path lines} {
    set f [open $path w]
    foreach l $lines { puts $f $l }
    close $f
    return $path
}

proc tests::test_run_times_wrapper {} {
    # a wrapper runs the program that PATH gave, keeps its output and exit status, and writes one
    # line "TOOL WALL USER SYS CWD" that the table reads
    set dir [tmpdir]
    file mkdir [file join $dir real] [file join $dir work]
    set prog [file join $dir real ngspice]
    set f [open $prog w]; puts $f "#!/bin/sh\necho ran \$1\nexit 3"; close $f
    file attributes $prog -permissions 0755
    set old $::env(PATH)
    try {
        set ::env(PATH) "[file join $dir real]:$old"
        set made [runtimes::wrap [file join $dir bin]]
        equal [lindex $made 0] ngspice "the wrapped programs"
        set ::env(EBB_TIMES_LOG) [file join $dir tools.log]
        set here [pwd]
        cd [file join $dir work]
        set rc [catch {exec [file join $dir bin ngspice] deck.sp} out opts]
        cd $here
    } finally {
        set ::env(PATH) $old
        unset -nocomplain ::env(EBB_TIMES_LOG)
    }
    if {!$rc || [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS" || [lindex [dict get $opts -errorcode] 2] != 3} {
        error "the wrapper did not pass on the program's exit status 3: $out"
    }
    if {![string match "ran deck.sp*" $out]} { error "the wrapper did not pass on the program's output: $out" }
    set lines [runtimes::read_log [file join $dir tools.log]]
    equal [llength $lines] 1 "log lines of one run"
    lassign [lindex $lines 0] tool wall user sys cwd
    equal $tool ngspice "the tool"
    equal $cwd [file normalize [file join $dir work]] "the folder it ran in"
}

proc tests::test_run_times_known_table {} {
    # bench a: two runs of 60 s and 180 s; its processor time from a run folder and a folder under
    # another (12 + 24 + 30 s = 1.1 min; half or twice that reads 0.6 or 2.2); a fault's run apart;
    # a line under the folder in no run, and one outside it (not counted)
    set dir [tmpdir]
    set top [file join $dir pll]
    set a1 [rt_run $top spec/a/tt run.log 60]
    set a2 [rt_run $top spec/a/ss command.log 180]
    set f1 [rt_run $top faults/slip/run/spec/a/tt command.log 30]
    file mkdir [file join $top extract]
    set log [rt_log [file join $dir tools.log] [list \
        "ngspice 5.0 10.0 2.0 $a1" \
        "ngspice 9.0 20.0 4.0 $a1/char_sweep" \
        "Command exited with non-zero status 1" \
        "openvaf 1.0 30.0 0.0 $a2" \
        "ngspice 1.0 5.0 1.0 $f1" \
        "magic 1.0 12.0 0.0 [file join $top extract]" \
        "ngspice 1.0 600.0 0.0 [file join $dir elsewhere]"]]
    set rows [runtimes::tally $top $log]
    lassign [dict get $rows a] n longest sum cpu
    equal $n 2 "bench a's runs"
    near $longest 180 1 "bench a's longest wall (s)"
    near $sum 240 2 "bench a's summed wall (s)"
    near $cpu 66 1e-9 "bench a's processor time (s)"
    lassign [dict get $rows "fault slip (bench a)"] n longest sum cpu
    equal $n 1 "the fault's runs"
    near $cpu 6 1e-9 "the fault's processor time (s)"
    near [lindex [dict get $rows other] 3] 12 1e-9 "the processor time in no run folder (s)"
    set t [runtimes::table $top $log]
    if {![regexp -line {^\| a \| 2 \| 3\.0 \| 4\.0 \| 1\.1 \|$} $t]} { error "bench a's row:\n$t" }
    if {![regexp -line {^\| all of the above \|.*\| 1\.4 \|$} $t]} { error "the total (66 + 6 + 12 s):\n$t" }
}

proc tests::test_run_times_bad_input {} {
    set dir [tmpdir]
    set top [file join $dir pll]
    rt_run $top spec/a/tt run.log 10
    fails "*unparsed*" { runtimes::tally $top [rt_log [file join $dir bad.log] {"ngspice 1.0 abc 0.0 /x"}] } "a garbled time"
    fails "*unparsed*" { runtimes::tally $top [rt_log [file join $dir rel.log] {"ngspice 1.0 1.0 0.0 relative/folder"}] } "a folder that is not absolute"
    fails "*no log*" { runtimes::tally $top [file join $dir none.log] } "a missing log"
    fails "*no run folder*" { runtimes::tally [file join $dir none] [rt_log [file join $dir ok.log] {}] } "a missing run folder"
    file mkdir [file join $dir empty spec]
    fails "*holds no run*" { runtimes::tally [file join $dir empty] [file join $dir ok.log] } "a folder with no run"
}
