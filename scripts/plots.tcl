# ebb-anchor: the committed plots, drawn by gnuplot from fresh runs.
#
#   docs/plots/lock_tt.png     the loop bench at tt (signoff sim signoff/pll.toml loop --corner tt):
#                              VINT and VC, and the REF-to-FB offset of each REF edge, against time
#   docs/plots/tuning_tt.png   the oscillator bench at tt, 25 C (signoff sim ... vco --corner tt
#                              --at temp=25): frequency against VINT for each of the eight bands
#   docs/plots/layout_ebb_vco.png  the drawn block (make layout: build/layout/ebb_vco.gds), drawn
#                              by KLayout's Python module (scripts/layout_png.py, run by $PYTHON_EXE)
#   docs/plots/model_vs_loop_tt.png  the loop bench at tt: the model's and the transistors' REF-to-FB
#                              offset after the phase step and output frequency by REF cycle after
#                              the N step, on the same axes (the table loop_vs_model.txt that
#                              scripts/compare.tcl writes in the run folder)
#   docs/plots/phase_noise_ss.png  the noise budget at ss (signoff sim signoff/pll.toml noise --corner
#                              ss): the estimated phase noise by source, free-running and closed-loop
#                              (the table noise_by_source.txt that scripts/noise_budget.py writes in
#                              the run folder); the title names the folder
#
# Usage: tclsh scripts/plots.tcl [lock|tuning|overlay|layout|noise|NAME:FOLDER ...]   (default: all five).
# A plain name makes its run afresh here; NAME:FOLDER draws from a run folder that the same
# command made already (for example build/signoff/pll.sim.loop after `make run`). The command that
# makes the run is written into the plot's title line, or, for NAME:FOLDER, the run folder from its
# build/ on (for example build/signoff/pll/spec/loop/tt of a CI run).

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
file mkdir docs/plots build/plots

# One run of each bench and corner in one call of this script: the lock and overlay plots share it.
proc run_bench {bench args} {
    global made
    set cmd [list signoff sim signoff/pll.toml $bench {*}$args]
    if {[info exists made($cmd)]} { return $made($cmd) }
    puts "plots: $cmd"
    if {[catch {exec {*}$cmd 2>@1} out]} { error "plots: $cmd failed:\n$out" }
    puts $out
    if {![regexp {runs in (\S+)} $out -> folder]} { error "plots: no run folder in the output of $cmd" }
    set made($cmd) $folder
    return $folder
}

# The newest run folder under FOLDER that holds FILE.
proc find_file {folder file} {
    set hits [glob -nocomplain -directory $folder -type f -tails */$file */*/$file */*/*/$file $file]
    if {$hits eq ""} { error "plots: no $file under $folder" }
    set best ""; set bt -1
    foreach h $hits {
        set t [file mtime [file join $folder $h]]
        if {$t > $bt} { set bt $t; set best [file join $folder $h] }
    }
    return $best
}

# The title's source line: the command that makes the run here (FOLDER empty), or the run folder
# named on the command line, from its build/ on (the project's own naming of run folders, whichever
# clone made it).
proc source_line {folder cmd} {
    if {$folder eq ""} { return "(scripts/plots.tcl: $cmd)" }
    set f [file normalize $folder]
    set k [string first /build/ $f]
    if {$k >= 0} { set f [string range $f [expr {$k + 1}] end] }
    return "(scripts/plots.tcl from run folder $f)"
}

proc gnuplot {script} {
    set f [open build/plots/plot.gp w]; puts $f $script; close $f
    if {[catch {exec gnuplot build/plots/plot.gp 2>@1} out]} { error "plots: gnuplot failed:\n$out" }
}

proc lock_plot {{folder {}}} {
    set src [source_line $folder "signoff sim signoff/pll.toml loop --corner tt"]
    if {$folder eq ""} { set folder [run_bench loop --corner tt] }
    set edges [find_file $folder loop_edges.txt]
    set offsets [find_file $folder loop_offsets.txt]
    # VINT and VC, every 20th time point (the run has tens of thousands)
    set in [open $edges r]; set out [open build/plots/lock_v.dat w]
    gets $in header
    set names [regexp -all -inline {\S+} $header]
    set iv [lsearch -exact $names v(vint)]; set ic [lsearch -exact $names v(xdut.vc)]
    if {$iv < 0 || $ic < 0} { error "plots: $edges has no v(vint) or v(xdut.vc)" }
    set k 0
    while {[gets $in line] >= 0} {
        if {[incr k] % 20} continue
        set w [regexp -all -inline {\S+} $line]
        puts $out "[expr {[lindex $w 0]*1e6}] [lindex $w $iv] [lindex $w $ic]"
    }
    close $in; close $out
    gnuplot [subst {
set terminal pngcairo size 900,640 font "Sans,10" noenhanced
set output "docs/plots/lock_tt.png"
set multiplot layout 2,1 title "ebb-anchor loop bench, tt 1.8 V 25 C, ebb_vco extracted: N = 7 from a 1 ns phase error, then N = 8\\n$src"
set grid
set ylabel "V"
set key bottom right
plot "build/plots/lock_v.dat" using 1:2 with lines lw 2 title "VINT", "" using 1:3 with lines title "VC"
set xlabel "time (us)"
set ylabel "REF-to-FB offset (ns)"
set key top right
plot "$offsets" using (\$1*1e6):(\$2*1e9) with linespoints pt 7 ps 0.4 title "offset of each REF edge"
unset multiplot
}]
    puts "plots: docs/plots/lock_tt.png from $folder"
}

proc tuning_plot {{folder {}}} {
    set src [source_line $folder "signoff sim signoff/pll.toml vco --corner tt --at temp=25"]
    if {$folder eq ""} { set folder [run_bench vco --corner tt --at temp=25] }
    set table [find_file $folder vco_table.txt]
    gnuplot [subst {
set terminal pngcairo size 800,520 font "Sans,10" noenhanced
set output "docs/plots/tuning_tt.png"
set title "ebb-anchor oscillator bench, tt 1.8 V 25 C, ebb_vco extracted: CLK_OUT against VINT by band\\n$src"
set grid
set xlabel "VINT (V)"
set ylabel "frequency (MHz)"
set key outside right
plot for \[b=0:7\] "$table" using 2:(\$1==b ? \$4 : 1/0) with linespoints pt 7 ps 0.5 title sprintf("band %d", b)
}]
    puts "plots: docs/plots/tuning_tt.png from $folder"
}

# The model against the transistors, from one run of the loop bench (the lock plot's run when
# both are drawn from one folder).
proc overlay_plot {{folder {}}} {
    set src [source_line $folder "signoff sim signoff/pll.toml loop --corner tt"]
    if {$folder eq ""} { set folder [run_bench loop --corner tt] }
    set table [find_file $folder loop_vs_model.txt]
    gnuplot [subst {
set terminal pngcairo size 900,680 font "Sans,10" noenhanced
set output "docs/plots/model_vs_loop_tt.png"
set multiplot layout 2,1 title "ebb-anchor loop bench, tt 1.8 V 25 C: the model (model/) against the transistors (ebb_vco extracted)\\n$src"
set grid
set ylabel "REF-to-FB offset (ns)"
set key bottom right
plot "$table" using (\$1*1e6):(\$2*1e9) with linespoints pt 7 ps 0.4 title "transistors", "" using (\$1*1e6):(\$3*1e9) with linespoints pt 6 ps 0.4 title "model"
set xlabel "time (us)"
set ylabel "output frequency by REF cycle (MHz)"
plot "$table" using (\$1*1e6):(\$4*1e-6) with linespoints pt 7 ps 0.4 title "transistors", "" using (\$1*1e6):(\$5*1e-6) with linespoints pt 6 ps 0.4 title "model"
unset multiplot
}]
    puts "plots: docs/plots/model_vs_loop_tt.png from $folder"
}

# The drawn block's picture, from the layout that `make layout` wrote.
proc layout_plot {} {
    global env
    if {![info exists env(PYTHON_EXE)]} { error "plots: PYTHON_EXE (a Python with the klayout module) is not set" }
    if {[catch {exec $env(PYTHON_EXE) scripts/layout_png.py build/layout/ebb_vco.gds docs/plots/layout_ebb_vco.png 2>@1} out]} {
        error "plots: scripts/layout_png.py failed:\n$out"
    }
    puts $out
}

# The noise budget's phase noise by source (estimates), from one run of the noise bench at ss.
proc noise_plot {{folder {}}} {
    set src [source_line $folder "signoff sim signoff/pll.toml noise --corner ss"]
    if {$folder eq ""} { set folder [run_bench noise --corner ss] }
    set table [find_file $folder noise_by_source.txt]
    set in [open $table r]; set text [read $in]; close $in
    if {![regexp -line {^# f_hz (.*)$} $text -> cols]} { error "plots: $table has no column line" }
    set names [concat f_hz [regexp -all -inline {\S+} $cols]]
    set plots {}
    # (the loop's variable is not src: src is the title's source line)
    foreach {key label colour} {ring "ring" "#1f77b4" reg "regulator (VC)" "#ff7f0e" bias "bias (NB into the buffer)" "#2ca02c" pump_i "integral pump" "#d62728" pump_p "proportional pump" "#9467bd" dac "pump DAC" "#8c564b" ref "REF input, PFD" "#e377c2"} {
        set io [lsearch -exact $names ol_$key]; set ic [lsearch -exact $names cl_$key]
        if {$io < 0 || $ic < 0} { error "plots: $table has no columns ol_$key, cl_$key" }
        lappend plots "\"$table\" using 1:[expr {$ic + 1}] with lines lw 2 lc rgb \"$colour\" title \"$label, closed loop\""
        if {$key in {ring reg bias}} {
            lappend plots "\"$table\" using 1:[expr {$io + 1}] with lines dt 2 lc rgb \"$colour\" title \"$label, free-running\""
        }
    }
    set it [lsearch -exact $names cl_total]
    if {$it < 0} { error "plots: $table has no column cl_total" }
    lappend plots "\"$table\" using 1:[expr {$it + 1}] with lines lw 3 lc rgb \"black\" title \"total, closed loop\""
    gnuplot [subst {
set terminal pngcairo size 1100,680 font "Sans,10" noenhanced
set output "docs/plots/phase_noise_ss.png"
set title "ebb-anchor noise budget, ss 1.71 V 125 C, 800 MHz, N = 8, ebb_vco extracted: phase noise by source\\nESTIMATES from simulated sensitivities and device noise (scripts/noise_budget.py)\\n$src"
set yrange \[-180:-30\]
set grid
set logscale x
set xlabel "offset frequency (Hz)"
set ylabel "L(f) (dBc/Hz)"
set xrange \[1e4:5e7\]
set key inside left bottom font "Sans,8" box opaque
plot [join $plots ", "]
}]
    puts "plots: docs/plots/phase_noise_ss.png from $folder"
}

set which $argv
if {$which eq ""} { set which {tuning lock overlay layout noise} }
foreach p $which {
    set folder ""
    regexp {^([a-z]+):(.+)$} $p -> p folder
    if {$folder ne "" && ![file isdirectory $folder]} { error "plots: no run folder $folder" }
    switch -- $p {
        lock { lock_plot $folder }
        tuning { tuning_plot $folder }
        overlay { overlay_plot $folder }
        layout { layout_plot }
        noise { noise_plot $folder }
        default { error "plots: unknown plot $p (lock, tuning, overlay, layout, noise)" }
    }
}
