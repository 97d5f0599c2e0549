# ebb-anchor: the loop bench's lock figures, from the edges of its transistor-level run.
#
#   tclsh scripts/loop_figures.tcl --target-mhz 800 --ref-mhz 100 --cycles 50
#
# Run after each ngspice run of the loop bench, from the project's root. It reads
# $SIGNOFF_DIR/loop_edges.txt, which the deck writes with `set wr_singlescale`, `set wr_vecnames`
# and `wrdata loop_edges.txt v(ref) v(fb) v(clk_out)`: a header line, then rows
# "time v(ref) v(fb) v(clk_out)" (columns found by name; further columns are read and not used).
# The threshold of every edge is SIGNOFF_VDD / 2. All three options and both environment
# variables are required; none has a default.
#
# Definitions (the datasheet quotes these):
#   - An edge is a rising crossing of a signal through VDD/2, its time found by linear
#     interpolation between the two simulated points around it.
#   - The REF-to-FB offset of a REF edge is the time from that REF edge to the nearest FB edge,
#     signed: positive when the FB edge comes after the REF edge (on an exact tie, the earlier
#     FB edge).
#   - The window is the last CYCLES (--cycles, 50) REF edges of the run that lie at least half a
#     reference period (1 / --ref-mhz) before the end of the run, so that the FB edge nearest each
#     one has been simulated.
#   - offset_mean_ps: the mean of the window's offsets, signed; static_phase_error_ps: its
#     magnitude; offset_spread_ps: the largest offset less the smallest, over the window;
#     offset_abs_max_ps: the largest magnitude of an offset over the window.
#   - offset_drift_ps (returned to the loop bench, not printed here): the mean of the window's
#     last fifth of offsets (10 of 50) less the mean of its first fifth, signed: how far the
#     offsets still move across the window (a loop that has settled reads a few tenths of a ps).
#   - fout_mhz: the mean output frequency over the window, (count - 1) / (last - first) for the
#     CLK_OUT edges from the window's first REF edge to its last; fout_err_ppm: (fout_mhz -
#     target) / target * 1e6, signed, for the target --target-mhz.
#   - locked = 1 when every offset in the window is within 1 ns (|offset| <= 1 ns), the spread is
#     under 100 ps, and |fout_err_ppm| is at most 500 (0.05 %); else 0.
#   - Deterministic jitter: period_pkpk_ps and ref_spur_dbc. The run is noiseless, so these are
#     the deterministic part alone (chiefly the pumps' kick on VC at the reference rate), never
#     random jitter, which a noiseless transient cannot show. Both are taken over the CLK_OUT
#     edges t_i, i = 0 .. M-1, of the window (the same edges as fout_mhz).
#   - period_pkpk_ps: the largest period t_(i+1) - t_i less the smallest (deterministic).
#   - ref_spur_dbc: the reference spur (deterministic). The time-interval error TIE_i = t_i -
#     (a + b i) is each edge's time against the ideal clock of the window's mean period b, where
#     a + b i is the least-squares line through the points (i, t_i). Its component at the
#     reference rate f_ref (--ref-mhz), from the TIE sampled at each CLK_OUT edge, is the DFT
#         A_s = (2 / K) | sum_(i < K) TIE_i exp(-j 2 pi f_ref b i) |
#     over the first K = min(M, round(W / b)) edges, W the time from the window's first REF edge
#     to its last: K samples a whole number of reference periods when f_out / f_ref is a whole
#     number (as when locked), so that A_s is the peak amplitude (s) of a TIE sinusoid at f_ref
#     and harmonics of f_ref and of f_out / 2 add nothing (the line takes out a negligible part
#     of the sinusoid, under 1e-3 of it over 49 periods). A TIE of peak A_s at f_ref is a phase
#     modulation of the carrier f_out = 1 / b of peak beta = 2 pi f_out A_s rad, whose first
#     sidebands, at f_out +- f_ref, stand J1(beta) / J0(beta), about beta / 2 (within 0.1 dB while
#     beta < 0.3), from the carrier:
#         ref_spur_dbc = 20 log10(beta / 2) = 20 log10(pi f_out A_s)
#     the level of each of the two sidebands against the carrier. A_s is taken as no less than
#     1e-21 s (the resolution of edge times near 1 us in double precision), so that an ideal clock
#     reads about -232 dBc at 800 MHz rather than minus infinity.
#
# It prints those figures as "name = number" lines on stdout, and writes
# $SIGNOFF_DIR/loop_offsets.txt: one line per REF edge of the whole run, "t_ref_s offset_s", for
# the lock-transient plot.
#
# It exits non-zero, with a message on stderr and no figures, on any fault of its input: a
# missing option, option value or environment variable; a missing or unreadable edge file, a
# missing column, a line that is not numbers, rows out of time order; fewer than CYCLES REF edges
# in the window, no FB edge, fewer than two CLK_OUT edges in the window (fewer than three for the
# jitter figures); a mean CLK_OUT period over the window that is not under half the reference
# period (a TIE sampled at CLK_OUT's edges cannot then show the reference rate); and a REF whose
# mean period over the window differs from 1 / --ref-mhz by more than 0.1 % (a bench that does
# not run the reference that it states).

source [file join [file dirname [file normalize [info script]]] edges.tcl]

namespace eval loopfig {}

proc loopfig::fail {msg} {
    return -code error -errorcode {LOOPFIG FAULT} "loop_figures: $msg"
}

# The three options, each given once: a dict target_mhz ref_mhz cycles.
proc loopfig::options {argv} {
    set names {--target-mhz target_mhz --ref-mhz ref_mhz --cycles cycles}
    set opts {}
    if {[llength $argv] % 2 != 0} {
        fail "options come in pairs: --target-mhz F --ref-mhz F --cycles N (got: $argv)"
    }
    foreach {key value} $argv {
        if {![dict exists $names $key]} {
            fail "unknown option \"$key\" (the options are --target-mhz, --ref-mhz, --cycles)"
        }
        set name [dict get $names $key]
        if {[dict exists $opts $name]} {
            fail "option $key given twice"
        }
        if {$name eq "cycles"} {
            if {![string is integer -strict $value] || $value < 2} {
                fail "--cycles \"$value\" is not a whole number of at least 2"
            }
        } elseif {![string is double -strict $value] || !($value > 0)} {
            fail "$key \"$value\" is not a positive number"
        }
        dict set opts $name $value
    }
    foreach {key name} $names {
        if {![dict exists $opts $name]} {
            fail "option $key is missing"
        }
    }
    return $opts
}

proc loopfig::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

# The signed offset from each REF edge to its nearest FB edge. Both lists are in time order;
# FB must not be empty.
proc loopfig::offsets {ref fb} {
    if {[llength $fb] == 0} {
        fail "no FB edge in the run"
    }
    set out {}
    set j 0
    set last [expr {[llength $fb] - 1}]
    foreach tr $ref {
        # fb[j] is the last FB edge at or before tr, when there is one.
        while {$j < $last && [lindex $fb [expr {$j + 1}]] <= $tr} {
            incr j
        }
        set a [lindex $fb $j]
        set best [expr {$a - $tr}]
        if {$a < $tr && $j < $last} {
            set b [expr {[lindex $fb [expr {$j + 1}]] - $tr}]
            if {$b < abs($best)} {
                set best $b
            }
        }
        lappend out $best
    }
    return $out
}

# The deterministic jitter of a list of CLK_OUT edges (s, in time order, at least three) at the
# reference frequency FREF (Hz), over a window of WSPAN seconds (first to last REF edge): a dict
# of period_pkpk_ps, ref_spur_dbc, the TIE's amplitude at FREF, tie_ref_ps, the mean period,
# period_ps, and the DFT's sample count, dft_edges (see the header for the definitions).
proc loopfig::jitter {clk fref wspan} {
    set m [llength $clk]
    if {$m < 3} {
        fail "$m CLK_OUT edges in the window, fewer than the three that the jitter figures need"
    }
    # Periods and their extremes.
    set lo {}
    set hi {}
    set prev [lindex $clk 0]
    foreach t [lrange $clk 1 end] {
        set p [expr {$t - $prev}]
        if {$lo eq {} || $p < $lo} { set lo $p }
        if {$hi eq {} || $p > $hi} { set hi $p }
        set prev $t
    }
    # The least-squares line t = a + b i, on times taken from the first edge for precision.
    set t0 [lindex $clk 0]
    set im [expr {($m - 1) / 2.0}]
    set sum 0.0
    foreach t $clk {
        set sum [expr {$sum + ($t - $t0)}]
    }
    set tm [expr {$sum / $m}]
    set sxy 0.0
    set sxx 0.0
    set i 0
    foreach t $clk {
        set sxy [expr {$sxy + ($i - $im) * ($t - $t0 - $tm)}]
        set sxx [expr {$sxx + ($i - $im) * ($i - $im)}]
        incr i
    }
    set b [expr {$sxy / $sxx}]
    set a [expr {$tm - $b * $im}]
    if {!($b > 0)} {
        fail "the CLK_OUT edges in the window give a mean period of $b s"
    }
    if {!($b < 0.5 / $fref)} {
        fail [format "the mean CLK_OUT period, %.6g ns, is not under half the reference period\
                      (%.6g ns): the TIE at its edges cannot show the reference rate" \
                  [expr {$b * 1e9}] [expr {0.5e9 / $fref}]]
    }
    # The TIE's DFT at the reference rate, over the first K edges.
    set k [expr {min($m, int(round($wspan / $b)))}]
    if {$k < 3} {
        fail "the window spans $k CLK_OUT periods, too few for the reference spur"
    }
    set w [expr {2.0 * acos(-1) * $fref * $b}]
    set re 0.0
    set imag 0.0
    for {set i 0} {$i < $k} {incr i} {
        set tie [expr {[lindex $clk $i] - $t0 - ($a + $b * $i)}]
        set re [expr {$re + $tie * cos($w * $i)}]
        set imag [expr {$imag - $tie * sin($w * $i)}]
    }
    set as [expr {2.0 / $k * hypot($re, $imag)}]
    set asf [expr {max($as, 1e-21)}]
    set dbc [expr {20.0 * log10(acos(-1) * $asf / $b)}]
    return [dict create \
        period_pkpk_ps [expr {($hi - $lo) * 1e12}] \
        ref_spur_dbc $dbc \
        tie_ref_ps [expr {$as * 1e12}] \
        period_ps [expr {$b * 1e12}] \
        dft_edges $k]
}

# The figures, from the three edge lists (seconds, in time order) and the end time of the run.
# Returns a dict: the printed figures, and offsets (every REF edge's offset, for the plot).
proc loopfig::figures {ref fb clk tend target_mhz ref_mhz cycles} {
    set tref [expr {1e-6 / $ref_mhz}]
    set all [offsets $ref $fb]
    # The window: the last CYCLES REF edges at least half a reference period before the end.
    set usable 0
    foreach tr $ref {
        if {$tr + 0.5 * $tref <= $tend} {
            incr usable
        }
    }
    if {$usable < $cycles} {
        fail "$usable REF edges lie half a reference period or more before the end of the run,\
              fewer than the window's $cycles"
    }
    set first [expr {$usable - $cycles}]
    set wref [lrange $ref $first [expr {$usable - 1}]]
    set woff [lrange $all $first [expr {$usable - 1}]]
    set t0 [lindex $wref 0]
    set t1 [lindex $wref end]
    set period [expr {($t1 - $t0) / ($cycles - 1)}]
    if {abs($period / $tref - 1.0) > 1e-3} {
        fail [format "the REF edges in the window come every %.6g ns, not every %.6g ns as --ref-mhz %s states" \
                  [expr {$period * 1e9}] [expr {$tref * 1e9}] $ref_mhz]
    }
    set wclk {}
    foreach tc $clk {
        if {$tc >= $t0 && $tc <= $t1} {
            lappend wclk $tc
        }
    }
    if {[llength $wclk] < 2} {
        fail "[llength $wclk] CLK_OUT edges in the window, fewer than two"
    }
    set fout [expr {([llength $wclk] - 1) / ([lindex $wclk end] - [lindex $wclk 0])}]
    set fout_mhz [expr {$fout * 1e-6}]
    set err_ppm [expr {($fout_mhz - $target_mhz) / $target_mhz * 1e6}]
    set sum 0.0
    set lo [lindex $woff 0]
    set hi $lo
    set absmax 0.0
    foreach o $woff {
        set sum [expr {$sum + $o}]
        if {$o < $lo} { set lo $o }
        if {$o > $hi} { set hi $o }
        if {abs($o) > $absmax} { set absmax [expr {abs($o)}] }
    }
    set mean [expr {$sum / $cycles}]
    set spread [expr {$hi - $lo}]
    # the drift across the window: the mean of its last fifth of offsets less that of its first
    # fifth (signed; near 0 when the loop has settled, the size of the tail when it has not)
    set m5 [expr {max(1, $cycles / 5)}]
    set d0 0.0
    set d1 0.0
    foreach o [lrange $woff 0 [expr {$m5 - 1}]] { set d0 [expr {$d0 + $o}] }
    foreach o [lrange $woff end-[expr {$m5 - 1}] end] { set d1 [expr {$d1 + $o}] }
    set drift [expr {($d1 - $d0) / $m5}]
    set locked [expr {$absmax <= 1e-9 && $spread < 100e-12 && abs($err_ppm) <= 500.0}]
    set jit [jitter $wclk [expr {$ref_mhz * 1e6}] [expr {$t1 - $t0}]]
    return [dict create \
        locked $locked \
        static_phase_error_ps [expr {abs($mean) * 1e12}] \
        offset_mean_ps [expr {$mean * 1e12}] \
        offset_spread_ps [expr {$spread * 1e12}] \
        offset_abs_max_ps [expr {$absmax * 1e12}] \
        offset_drift_ps [expr {$drift * 1e12}] \
        fout_mhz $fout_mhz \
        fout_err_ppm $err_ppm \
        window_ref_edges $cycles \
        window_t0 $t0 \
        window_t1 $t1 \
        period_pkpk_ps [dict get $jit period_pkpk_ps] \
        ref_spur_dbc [dict get $jit ref_spur_dbc] \
        tie_ref_ps [dict get $jit tie_ref_ps] \
        offsets $all]
}

# The whole run: options, environment, file; returns the figures' dict and writes the plot file.
proc loopfig::run {argv} {
    set opts [options $argv]
    set dir [env SIGNOFF_DIR]
    set vdd [env SIGNOFF_VDD]
    return [from_dir $dir $vdd [dict get $opts target_mhz] [dict get $opts ref_mhz] [dict get $opts cycles]]
}

# The figures of the run whose edge file is DIR/loop_edges.txt, edges at VDD / 2; writes
# DIR/loop_offsets.txt (the loop bench reads its runs at N = 8 and N = 4 here, each in its own
# folder).
proc loopfig::from_dir {dir vdd target_mhz ref_mhz cycles} {
    if {![string is double -strict $vdd] || !($vdd > 0)} {
        fail "SIGNOFF_VDD \"$vdd\" is not a positive number"
    }
    if {![file isdirectory $dir]} {
        fail "SIGNOFF_DIR \"$dir\" is not a folder"
    }
    set th [expr {$vdd / 2.0}]
    set data [edges::read_wrdata [file join $dir loop_edges.txt]]
    set ref [edges::rising $data v(ref) $th]
    set fb [edges::rising $data v(fb) $th]
    set clk [edges::rising $data v(clk_out) $th]
    set tend [lindex [edges::column $data time] end]
    edges::require $cycles $ref "REF"
    set fig [figures $ref $fb $clk $tend $target_mhz $ref_mhz $cycles]
    write_offsets $dir $ref [dict get $fig offsets]
    return $fig
}

# DIR/loop_offsets.txt for the lock-transient plot: one line per REF edge, "t_ref_s offset_s"
# (REF's edges and their offsets, as lists of equal length).
proc loopfig::write_offsets {dir ref offsets} {
    set f [open [file join $dir loop_offsets.txt] w]
    foreach tr $ref o $offsets {
        puts $f [format "%.9e %.9e" $tr $o]
    }
    close $f
}

proc loopfig::main {argv} {
    try {
        set fig [run $argv]
    } trap {LOOPFIG FAULT} {msg} {
        puts stderr $msg
        return 1
    } trap {EDGES FAULT} {msg} {
        puts stderr "loop_figures: $msg"
        return 1
    }
    puts "locked = [dict get $fig locked]"
    foreach name {static_phase_error_ps offset_mean_ps offset_spread_ps offset_abs_max_ps} {
        puts [format "%s = %.3f" $name [dict get $fig $name]]
    }
    puts [format "fout_mhz = %.6f" [dict get $fig fout_mhz]]
    puts [format "fout_err_ppm = %.3f" [dict get $fig fout_err_ppm]]
    # deterministic jitter of this noiseless run (never random jitter)
    puts [format "period_pkpk_ps = %.3f" [dict get $fig period_pkpk_ps]]
    # deterministic: the reference spur, 20 log10(pi f_out A_s), A_s the TIE's amplitude at f_ref
    puts [format "ref_spur_dbc = %.2f" [dict get $fig ref_spur_dbc]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [loopfig::main $::argv]
}
