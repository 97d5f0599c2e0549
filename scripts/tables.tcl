# ebb-anchor: the datasheet's tables by N and corner, from the printed figures of runs.
#
#   tclsh scripts/tables.tcl model CORNER=FOLDER ...    the model bench's figures by N and corner
#   tclsh scripts/tables.tcl char CORNER=FOLDER ...     the characterisation's block figures
#   tclsh scripts/tables.tcl loop CORNER=FOLDER ...     the loop bench's figures (transistors, model)
#
# FOLDER is a run folder of `signoff sim signoff/pll.toml BENCH --corner CORNER --out FOLDER` (or of
# `signoff run`, build/signoff/pll); the figures are the "name = number" lines of its
# spec/BENCH/CORNER/command.log. Prints Markdown tables; the datasheet's tables are this output,
# pasted with the runs named. A missing folder, log or figure is an error: nothing is left blank.

proc fail {msg} { puts stderr "tables: $msg"; exit 1 }

proc figures {bench corner folder} {
    set log [file join $folder spec $bench $corner command.log]
    if {![file readable $log]} { fail "no $log" }
    set f [open $log]; set text [read $f]; close $f
    set d {}
    foreach {- name value} [regexp -all -inline -line {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $text] {
        dict set d $name $value
    }
    return $d
}

proc get {d name corner} {
    if {![dict exists $d $name]} { fail "no figure $name at $corner" }
    return [dict get $d $name]
}

proc row {cells} { return "| [join $cells { | }] |" }

set which [lindex $argv 0]
set runs {}
foreach arg [lrange $argv 1 end] {
    if {![regexp {^(tt|ss|ff)=(.+)$} $arg -> c folder]} { fail "\"$arg\" is not CORNER=FOLDER" }
    dict set runs $c $folder
}
if {[dict size $runs] == 0} { fail "usage: tclsh scripts/tables.tcl model|char|loop CORNER=FOLDER ..." }

switch -- $which {
    model {
        puts [row {N corner band VINT ICPI,ICPP "K_V (MHz/V)" "I_I (uA)" "I_P (uA)" "R_OP (ohm)" zeta "f_n (MHz)" "bandwidth, sampled (MHz)" "peaking, sampled (dB)" "bandwidth, continuous (MHz)" "peaking, continuous (dB)" "static phase error estimate (ps)"}]
        puts [row [lrepeat 16 ---]]
        foreach n {4 5 6 7 8} {
            dict for {c folder} $runs {
                set d [figures model $c $folder]
                set cells [list $n $c [get $d band_n$n $c] [get $d vint_n$n $c] "[get $d icpi_n$n $c], [get $d icpp_n$n $c]"]
                foreach k [list kv_n${n}_mhz_v i_i_n${n}_ua i_p_n${n}_ua r_op_n${n}_ohm zeta_n$n fn_n${n}_mhz bw_n${n}_mhz peaking_n${n}_db bw_n${n}_ct_mhz peaking_n${n}_ct_db spe_n${n}_ps] {
                    lappend cells [get $d $k $c]
                }
                puts [row $cells]
            }
        }
        puts ""
        puts [row {corner cold_lock_us}]
        puts [row {--- ---}]
        dict for {c folder} $runs {
            puts [row [list $c [get [figures model $c $folder] cold_lock_us $c]]]
        }
    }
    char {
        set names {c_dec_pf c_int_pf vint_rst tau_rst_ns pfd_t_rst_ps pfd_up_skew_ps pfd_dn_skew_ps q0_i_fc q0_p_fc pump_ratio dac_ratio fol_gain}
        puts [row [list figure {*}[dict keys $runs]]]
        puts [row [lrepeat [expr {[dict size $runs] + 1}] ---]]
        foreach name $names {
            set cells [list $name]
            dict for {c folder} $runs { lappend cells [get [figures model $c $folder] $name $c] }
            puts [row $cells]
        }
        foreach n {4 5 6 7 8} {
            foreach name [list rop_n${n}_ohm tau_n${n}_ns i_u_n${n}_ua i_vco_n${n}_ma] {
                set cells [list $name]
                dict for {c folder} $runs { lappend cells [get [figures model $c $folder] $name $c] }
                puts [row $cells]
            }
        }
    }
    loop {
        set names {locked static_phase_error_ps offset_mean_ps offset_spread_ps fout_mhz power_mw period_pkpk_ps ref_spur_dbc phase_step_err_pct n_step_err_pct}
        puts [row [list figure {*}[dict keys $runs]]]
        puts [row [lrepeat [expr {[dict size $runs] + 1}] ---]]
        foreach name $names {
            set cells [list $name]
            dict for {c folder} $runs { lappend cells [get [figures loop $c $folder] $name $c] }
            puts [row $cells]
        }
    }
    default { fail "unknown table \"$which\" (model, char, loop)" }
}
