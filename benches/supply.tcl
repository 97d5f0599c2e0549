# ebb-anchor supply bench: the locked transistor loop under a 5% step of the IP's supply
# (bench supply, a command bench of signoff; stretch row supply_step).
#
#   tclsh benches/supply.tcl
#
# Drives: the whole PLL on transistors, the transistor loop deck benches/loop.sp itself
# (ebb_pll_core, every analog block as transistors, the drawn regulated ring ebb_vco as extracted,
# through $SIGNOFF_HEADER and $SIGNOFF_NETLIST), made a deck of this run by scripts/loop_deck.tcl
# with the options below: REF 100 MHz through 50 ohm with 80 ps edges, every control pin as data
# through 1 kohm from the bench's own supply, N = 8 from the start with the pump table's words for
# N = 8 (rtl/ebb_pump_table.sv, read by bench::pump_table; the deck's N step put after the run, so
# that the N pins' PWL corners fall outside it), and the IP's supply Vsup stepped from
# VDD to 1.05 VDD at t_up = 0.4 us with a 1 ns rise (a linear ramp) and back to VDD at t_down =
# 0.9 us with a 1 ns fall: a 5% step in each direction in the one run. The bench's drivers and the
# load are on the bench's own supply, which does not step.
# Loads: CLK_OUT drives the divider inside the core and the clock tree's root buffer
# (sky130_fd_sc_hd__clkbuf_16 on the bench supply) with 200 fF of tree, as in the loop bench.
# Sequence (all loop.sp's): the controller's band search at the VINT reset level (an operating
# point with VINT_RST high, then one open-loop pass at N = 4 in each band that the SAR tries, 3 or
# 4) finds the band for 800 MHz, open-loop passes 1 and 2 at N = 8 in it find the VINT for 800 MHz
# (vint_end; the band moved as the controller's retries move it when that lies outside the control
# range), pass 3 at N = 8 from that VINT finds the feedback's phase (each pass stopped at FB's
# fourth rising edge), and REF is placed with no lead on that feedback edge
# (ref_lead = 0); the main run starts at that lock point (VINT on C_INT, VC from the operating
# point), enables the PFD 48 to 51 ns in (2 ns before the REF edge that pass 3 placed) and runs
# closed-loop to 1.0 us: about 350 ns before the first step, 500 ns from the up step to the down
# step, 100 ns after the down step. The passes' preset leaves the feedback within 0.31% of 100 MHz
# (pass 3's period at tt, ss and ff), so the loop is close to lock from the start, but it has not
# settled. In the two-core CI run of commit a695db0 (steps at 0.5 and 1.0 us, the run to 1.15 us,
# /work/ci2c/build/signoff/pll/spec/supply/C, its loop_edges.txt read by loopfig::offsets) the lock
# criterion held over the 20 REF cycles before 0.3 us at every corner (offset spread 10 / 6 / 8 ps,
# -24 / +19 / -38 ppm at tt / ss / ff), and the REF-to-FB offset had settled within 2 ps by 0.35 us
# at ss and ff; at tt it moved by about 0.9 ps every 20 ns up to the step (-20.5 ps at 0.35 us,
# -13.7 ps at 0.5 us). 500 ns after the up step it stood at -24 / -44 / +12 ps against -14 / -18 /
# +17 ps before it, still moving by 0.9 / 1.3 / 0.4 ps every 20 ns. The windows' worst periods
# read that state (the pump's pulse at the REF edge in or after each ramp is as long as the offset
# there), so the steps stay 500 ns apart (350 ns moved the down window's worst at ss by 2.4 ps), the
# up step comes no earlier than 0.4 us (at 0.35 us the up window's worst at tt moved by 0.41 ps),
# and each step lies a whole number of REF periods from 0.5 and 1.0 us, so that REF's edge falls at
# the same place in each ramp (note "Supply bench: the down step reads the loop's tail after the up
# step"; tests/test_supply.tcl keeps the spacing and the alignment).
# Time step: at most 10 ps from 1.5 ns before each ramp's start to 3 ns after its end (the grid of
# loop_deck.tcl's fine_step and fine_windows: the period that holds the ramp and the two or three
# after it; ngspice cuts the step to a tenth after each corner, so that the points there lie about
# 2.5 ps apart), so that those edges are resolved to under a tenth of a picosecond: the 5 ps grid of
# the runs before read each window's worst within 0.07 ps of the 10 ps grid's at tt, ss and ff
# (signoff sim, each pair of runs on one timeline, commit 6f425c8 with this bench's options: tt
# 9.413 / 12.302 against 9.436 / 12.288 ps up / down, build/me/sup-B-tt and sup-G10-tt, steps at
# 0.35 and 0.85 us; ss 13.967 / 10.653 against 13.972 / 10.615, sup-B-ss and sup-G10-ss; ff -10.716
# / -11.322 against -10.745 / -11.389, sup-CG5-ff and sup-CG10b-ff, this timeline), with 2,200
# points a ramp beyond the 25 ps step's against 4,700, and 6.6% less processor time at ff
# (sup-CG5-ff and sup-CG10b-ff side by side: 397 against 371 s); a 20 ps grid read tt's down window
# 0.085 ps off (sup-CG20-tt), and a 2 ps grid the tt periods within 0.03 ps of the 5 ps one. At most
# 25 ps elsewhere (loop.sp's 50 steps of the 800 MHz cycle), where the loop's correction kicks, the
# worst of tt's and ss's up windows and of ff's down window 44 to 63 ns after their steps, read 1 to
# 2 ps off (note "Supply bench: at 25 ps a step the periods around the ramps were about 1 ps off").
# Both bounds hold through the whole run: a grid of XSPICE temporary breakpoints in place of the PWL
# corners moved the periods in it by 3 to 5 ps (period_dev_ps 13.54 against 10.56 at tt), and in the
# loop bench a step left free before its window moved the window's figures by up to 9 ps (note "Loop
# and supply decks: the step cannot be left free outside the windows that are read").
# Windows: the up step's window holds the 150 ns after it, the down step's the 100 ns after it
# (150 ns each before, the run then to 1.15 us; 250 ns each before that, the run to 1.25 us). In the
# reference run of the 250 ns windows (signoff sim at tt, ss and ff, commit c0152f7,
# /work/base/build/signoff/pll/spec/supply/C) every window's worst period ended within 104 ns of its
# step (2.5 to 5.7 ns, the ramp's period, at ss and ff and in tt's down window; 103.8 ns in tt's up
# window, the correction kick), and no period from 150 to 250 ns after a step came within 1.9 ps of
# its window's worst (tt: 5.5 against 7.5 ps up, 5.9 against 10.6 down; ss: 5.4 against 8.6, 4.6
# against 9.9; ff: 8.0 against 12.6, 5.5 against 11.6): the 150 ns windows gave every printed
# figure of the 250 ns ones, digit for digit (the run to 1.15 us was the same run, point for point,
# up to its end). In the two-core CI run of commit a695db0 and in this timeline's runs
# (build/me/sup-P-new-C, the down window of 150 ns) every window's worst ended 1.9 to 63.1 ns after
# its step (up / down: tt 51.8 / 1.9, ss 63.1 / 3.2, ff 2.8 / 44.1 ns, the same in both within
# 0.003 ns), and no period from 100 to 150 ns after the down step came within 3.7 ps of the down
# window's worst (tt -7.0 and -7.1 against 12.3 ps, ss -6.8 and -6.8 against 10.6, ff -7.2 and -7.2
# against -11.4): the 100 ns down window gives every printed figure of the 150 ns one, digit for
# digit (build/me/sup-D-C against sup-P-new-C; the run to 1.0 us is the same run, point for point,
# up to its end). The up window keeps 150 ns: at ss its kicks 63, 73 and 113 ns after the step read
# 13.672, 13.660 and 13.374 ps in the CI run, a plateau that a shorter window would cut. Earlier
# cuts of the design had their worst up to 143 ns after a step (the datasheet's section "Supply
# step"): the bench fails, with no period figure, when a window's worst period ends within 30 ns of
# the window's end (supplyfig::settled), so that a worst pushed later asks for longer windows rather
# than being cut off.
# Tolerance: the periods that hold or follow a ramp within 0.4 ps, every other figure to its printed
# digit but the lock figures before the step, whose tolerance is what the loop's tail moves them by
# (below). Hand runs of the 1.15 us deck at tt, ss and ff (build/me/sup_C_150, the run folders'
# start-up file) printed every figure of the reference run of the 250 ns form, digit for digit
# (period_dev_ps 10.559 / 9.930 / 12.589; note "Supply bench: the last 100 ns of the run were read
# for nothing"). With the clock tree's root buffer's parallel devices joined (the same circuit; the
# 8-core CI run of commit c8a6477) the ramps' periods moved by up to 0.36 ps: at ss up -8.227
# against -8.582 and down 10.114 against 9.930 ps, at ff 12.601 against 12.589, at tt the same; the
# locked mean, its spread and the lock before the step the same to their digits (note "Supply bench:
# the ramps' periods move with the solver's rounding"). This timeline and grid against the two-core
# CI run of commit a695db0 (steps at 0.5 and 1.0 us, the 5 ps grid;
# /work/ci2c/build/signoff/pll/spec/supply/C), signoff sim at tt, ss and ff (build/me/sup-D-C,
# commit 6f425c8 with this bench, the same figures as sup-P-new-C with a 150 ns down window; the
# bench before, run beside them on the same sources, build/me/sup-P-base-C and sup-P2-base-C,
# printed the CI run's figures digit for digit): period_dev_up_ps 9.373 / 13.897 / -10.745 against
# 9.025 / 13.672 / -10.733, period_dev_down_ps 12.269 / 10.574 / -11.389 against 12.270 / 10.550 /
# -11.384, period_dev_ps 12.269 / 13.897 / 11.389 against 12.270 / 13.672 / 11.384: within 0.35 ps
# (the most at tt's up window, the kick 52 ns after the step, which reads the start's tail); each
# worst the same time after its step within 0.003 ns; band_preset, vint_preset, locked_before_step
# and period_dev_sign the same. The lock figures before the step are read 0.1 us earlier on the
# loop's tail (the 20 REF cycles and the locked window before t_up), and move with it:
# static_phase_error_before_ps 22.250 / 17.684 / 16.652 against 18.033 / 18.445 / 16.632 (within 4.3
# ps), fout_before_mhz 799.978960 / 800.013498 / 800.008785 against 799.981602 / 800.000732 /
# 800.003299 (within 20 ppm), period_locked_ps 1250.043 / 1249.967 / 1249.979 against 1250.040 /
# 1249.987 / 1249.978 (within 0.03 ps), period_locked_pkpk_ps 6.745 / 5.310 / 4.328 against 6.447 /
# 5.253 / 3.633 (within 0.8 ps: its smallest period is the locked window's last, inside the grid,
# 1.3 to 2.5 ps shorter than its neighbours; note "Loop and supply decks: the step cannot be left
# free outside the windows that are read").
# Prints (scripts/supply_figures.tcl for the definitions; edges at VDD/2 of the nominal VDD):
#   period_dev_ps          the larger magnitude of the two windows' worst deviation of a CLK_OUT
#                          period from the locked mean (the row's figure)
#   period_dev_sign        +1 when that period is longer than the locked mean, -1 when shorter
#   period_dev_up_ps, period_dev_down_ps   each window's worst deviation, signed
#   t_worst_up_ns, t_worst_down_ns         the ending edge of each window's worst period
#   period_locked_ps       the mean CLK_OUT period over the locked window, 0.2 to 0.4 us
#   period_locked_pkpk_ps  its spread (deterministic: the pumps' kick at the reference rate)
#   locked_before_step, static_phase_error_before_ps, fout_before_mhz   the loop bench's lock
#                          criterion (scripts/loop_figures.tcl) over the 20 REF cycles before
#                          t_up; the bench fails, with no period figure, when it is not locked
#   band_preset, vint_preset   the preset that the passes chose (the band that the controller's
#                          search and retries reach at 800 MHz: band 0 at tt since the loop deck's
#                          band search, band 3 before it)
# The two-core CI run of commit a695db0 (the bench before: steps at 0.5 and 1.0 us) read band_preset
# 0 / 0 / 4 and vint_preset 1.0621 / 1.1664 / 1.1143 at tt / ss / ff, locked before the step at
# each (the other figures in the tolerance above). Extraction of ebb_vco with the other blocks'
# schematics.
# Run time: one ngspice run, 1.0 us of the whole loop after the passes (an operating point and seven
# short open-loop passes at tt and ss, six at ff). This bench and the one before (steps at 0.5 and
# 1.0 us, the run to 1.15 us, 150 ns windows, the 5 ps grid) side by side, signoff sim -j 1 on the
# loaded machine, commit 6f425c8 with each bench, /usr/bin/time (user + system): 234 against 285 s
# of processor time at tt (build/me/sup-D2-tt, sup-P2-base-tt), 223 against 262 s at ss (sup-D2-ss,
# sup-P2-base-ss), 264 against 297 s at ff (sup-D-ff, sup-P2-base-ff): 17.8, 15.0 and 11.0% less;
# the main run's points 45,730 against 56,751 at tt (19.4% fewer). With the down window of 150 ns
# (the run to 1.05 us): 272 / 346 / 371 s against 303 / 379 / 415 s at tt / ss / ff, side by side
# (build/me/sup-P-new-C, sup-P-base-C). One run's processor time moves by a third with the machine's
# load (the bench before: 204, 285 and 303 s at tt in three of these runs); it took 278 / 264 / 317
# s in the two-core CI run of commit a695db0. A run with the steps at 0.35 and 0.70 us and the run
# to 0.85 us (build/me/sup-A-tt) took 164 s beside the bench before's 204 s (build/me/sup-base-tt),
# a timeline that moves the down window's figures (above).
# Before: the 1.15 us deck and its 1.25 us form run by hand side by side at tt on the loaded
# machine: 310 and 339 s of processor time (build/me/sbs_tt_150 and sbs_tt_250), 8.5% less; the 1.25
# us form took 391 / 448 / 445 s at tt / ss / ff in the reference run (signoff sim, six benches at
# once). Before that: 4.0, 5.0 and 5.1 minutes of processor time at tt, ss and ff (signoff sim, the
# machine loaded; build/loop/sup2_C). Before the grid, the 250 ns windows and the passes' stops (a
# run to 1.5 us at 25 ps throughout, every node saved): 7.7, 10.0 and 9.9 minutes at tt, ss and ff
# (signoff sim, two corners side by side, a loaded machine); at tt 4.6 minutes of processor time
# against that deck's 3.9, the two run by hand side by side.
#
# Any failed simulation, missing file or unparsed line ends the bench with an ERROR line and a
# non-zero exit.

set root [file normalize [file join [file dirname [info script]] ..]]
# benches/model.tcl brings scripts/char.tcl and scripts/loop_deck.tcl with it
source [file join $root benches model.tcl]
source [file join $root scripts supply_figures.tcl]

namespace eval supply {
    variable n 8
    # the steps: 500 ns apart, as in the runs before (the down window reads the loop as it stands
    # 500 ns after the up step, still settling: 350 ns moved the down window's worst at ss by
    # 2.4 ps; note "Supply bench: the down step reads the loop's tail after the up step"), and each
    # a whole number of REF periods from those runs' 0.5 and 1.0 us, so that REF's edge falls at the
    # same place in each ramp; the up step 0.1 us earlier than there (at 0.35 us the up window's
    # worst at tt moved 0.41 ps, over the tolerance: the loop's tail before the step)
    variable t_up 0.4e-6
    variable t_down 0.9e-6
    variable t_rise 1e-9
    variable step 0.05
    # the locked window before t_up and the windows after each step, {up down}; the run ends with
    # the down window (supply::run_end). The down window holds 100 ns: in the CI run of commit
    # a695db0 and in this bench's runs no period from 100 to 150 ns after the down step came within
    # 3.7 ps of the window's worst, which ends 1.9 to 44.1 ns after the step (the length check asks
    # 70 ns or less); the up window keeps 150 ns (at ss its kicks 63, 73 and 113 ns after the step
    # lie within 0.3 ps of one another)
    variable pre 200e-9
    variable post {150e-9 100e-9}
    # each window's worst period must end this long before the window's end, or the bench fails
    # (supplyfig::settled): the windows must then be made longer
    variable settle_margin 30e-9
    variable lock_cycles 20
    # the time step is at most fine_step from fine_before ahead of each ramp's start to fine_after
    # after its end (loop_deck.tcl's grid), 25 ps elsewhere
    variable fine_step 10e-12
    variable fine_before 1.5e-9
    variable fine_after 3e-9
}

# The run's end: the down window's end.
proc supply::run_end {} {
    variable t_down
    variable post
    return [expr {$t_down + [lindex $post end]}]
}

# The grid's windows: one around each ramp, from fine_before ahead of its start to fine_after
# after its end.
proc supply::fine_windows {} {
    variable t_up
    variable t_down
    variable t_rise
    variable fine_before
    variable fine_after
    set ws {}
    foreach t [list $t_up $t_down] {
        lappend ws [expr {$t - $fine_before}] [expr {$t + $t_rise + $fine_after}]
    }
    return $ws
}

proc supply::main {} {
    variable n
    variable t_up
    variable t_down
    variable t_rise
    variable step
    variable pre
    variable post
    variable lock_cycles
    variable settle_margin
    variable fine_step
    try {
        set tstop [run_end]
        set dir [file normalize [bench::env SIGNOFF_DIR]]
        set vdd [bench::env SIGNOFF_VDD]
        set ctx [char::context $dir]
        lassign [dict get [bench::pump_table] $n] icpi icpp
        set deck [loopdeck::write [file join $dir supply.sp] $ctx [dict create \
            icpi $icpi icpp $icpp n_start $n n_end $n t_nstep 10e-6 ref_lead 0 tstop $tstop \
            dvdd $step t_vup $t_up t_vdown $t_down t_vrise $t_rise \
            fine_step $fine_step fine_windows [fine_windows]]]
        set log [loopdeck::run $dir supply.sp "the supply deck"]
        set band [bench::require_printed $log band_preset]
        set vp [bench::require_printed $log vint_start]
        set file [file join $dir loop_edges.txt]
        set th [expr {$vdd / 2.0}]
        set data [edges::read_wrdata $file]
        set ref [edges::rising $data v(ref) $th]
        set fb [edges::rising $data v(fb) $th]
        set clk [edges::rising $data v(clk_out) $th]
        set tend [lindex [edges::column $data time] end]
        if {$tend < [run_end]} { bench::fail "$file ends at $tend s, before the down window's end" }
        # locked before the step: the loop bench's criterion over the REF cycles before t_up
        set before {}
        foreach t $clk { if {$t <= $t_up} { lappend before $t } }
        set lk [loopfig::figures $ref $fb $before $t_up [expr {100.0 * $n}] 100 $lock_cycles]
        bench::emit band_preset [expr {int(round($band))}] %d
        bench::emit vint_preset $vp %.4f
        bench::emit locked_before_step [dict get $lk locked] %d
        bench::emit static_phase_error_before_ps [dict get $lk static_phase_error_ps] %.3f
        bench::emit fout_before_mhz [dict get $lk fout_mhz] %.6f
        if {![dict get $lk locked]} {
            bench::fail [format "the loop is not locked before the step (offset spread %.1f ps, largest %.1f ps, %.1f ppm over the %d REF cycles before %.3g us)" \
                [dict get $lk offset_spread_ps] [dict get $lk offset_abs_max_ps] [dict get $lk fout_err_ppm] $lock_cycles [expr {$t_up * 1e6}]]
        }
        set fig [supplyfig::figures $clk $t_up $t_down $pre $post]
        supplyfig::settled $fig $t_up $t_down $post $settle_margin
        bench::emit period_locked_ps [dict get $fig period_locked_ps] %.3f
        bench::emit period_locked_pkpk_ps [dict get $fig period_locked_pkpk_ps] %.3f
        bench::emit period_dev_up_ps [dict get $fig period_dev_up_ps] %.3f
        bench::emit t_worst_up_ns [dict get $fig t_worst_up_ns] %.3f
        bench::emit period_dev_down_ps [dict get $fig period_dev_down_ps] %.3f
        bench::emit t_worst_down_ns [dict get $fig t_worst_down_ns] %.3f
        bench::emit period_dev_sign [dict get $fig period_dev_sign] %d
        bench::emit period_dev_ps [dict get $fig period_dev_ps] %.3f
    } on error {msg} {
        puts "ERROR: $msg"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [supply::main]
}
