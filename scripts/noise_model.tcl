# ebb-anchor: the Tcl side of the noise budget (scripts/noise_budget.py calls it; one source of
# the characterisation, the model's operating point and the loop's equations).
#
#   tclsh scripts/noise_model.tcl char DIR
#       char::run DIR (scripts/char.tcl: every block measured at the corner through
#       $SIGNOFF_HEADER and $SIGNOFF_NETLIST; writes DIR/params.tcl); prints "params PATH"
#   tclsh scripts/noise_model.tcl point PARAMS BAND VINT N
#       the loop's linear operating point at band BAND and VINT (V) with the pump table's words
#       for N (rtl/ebb_pump_table.sv), from the model's fitted block laws (benches/model.tcl's
#       bench::point, model::point); prints "KEY VALUE" lines: n fref icpi icpp kv_hz_v g_f i_i
#       i_p r_op c_dec c_int vc f, and pfd_t_rst (the PFD's reset pulse, s) from PARAMS
#   tclsh scripts/noise_model.tcl loop FREQFILE KEY VALUE ...
#       the open loop of model/response.tcl at the operating point given as KEY VALUE pairs (the
#       keys of response::check), at each frequency of FREQFILE (one a line, Hz): prints
#       "f re im" of six complex numbers a line: L_ct, its integral part, its proportional
#       part, then L_s (the sampled loop), its integral part, its proportional part. A part is
#       the same function with the other pump's current set to zero (both are linear in the
#       pump currents, so the parts add up to the whole).
#   tclsh scripts/noise_model.tcl part pumps|pfd
#       the part of spice/ebb_pll_core.spice that the characterisation simulates for the pumps
#       (subckt char_pumps: xdac, xcpi, xcpp) or the PFD (char_pfd: xpfd, xdac, xcpi, xcpp),
#       with its wire loads (char::pump_part, char::pfd_part)
#
# Any error prints "ERROR: ..." on stderr and exits 1.

set root [file normalize [file join [file dirname [info script]] ..]]
# benches/model.tcl sources scripts/char.tcl, model/model.tcl and model/response.tcl, and defines
# bench::point and bench::pump_table; its main runs only when it is the script itself
source [file join $root benches model.tcl]

namespace eval noisemodel {}

proc noisemodel::number {v what} {
    if {![string is double -strict $v]} {
        error "$what \"$v\" is not a number"
    }
    return $v
}

proc noisemodel::main {argv} {
    set cmd [lindex $argv 0]
    switch -- $cmd {
        char {
            if {[llength $argv] != 2} { error "usage: noise_model.tcl char DIR" }
            set dir [file normalize [lindex $argv 1]]
            # EBB_NOISE_JOBS 1: the characterisation's decks one at a time (char::run's width)
            set width 2
            if {[info exists ::env(EBB_NOISE_JOBS)] && $::env(EBB_NOISE_JOBS) ne "2"} {
                if {$::env(EBB_NOISE_JOBS) ne "1"} { error "EBB_NOISE_JOBS = \"$::env(EBB_NOISE_JOBS)\": 1 or 2" }
                set width 1
            }
            char::run $dir $width
            set path [file join $dir params.tcl]
            if {![file readable $path]} { error "the characterisation wrote no $path" }
            puts "params $path"
        }
        point {
            if {[llength $argv] != 5} { error "usage: noise_model.tcl point PARAMS BAND VINT N" }
            lassign [lrange $argv 1 end] path band vint n
            if {![string is integer -strict $band] || $band < 0 || $band > 7} { error "band \"$band\" is not 0..7" }
            number $vint VINT
            set params [model::load_params $path]
            set table [bench::pump_table]
            if {![dict exists $table $n]} { error "the pump table has no row for N = $n" }
            lassign [dict get $table $n] icpi icpp
            set pt [bench::point $params $n $band $vint $icpi $icpp]
            response::check $pt
            dict set pt icpi $icpi
            dict set pt icpp $icpp
            dict set pt pfd_t_rst [model::num $params pfd_t_rst PARAMS]
            foreach key {n fref icpi icpp kv_hz_v g_f i_i i_p r_op c_dec c_int vc f pfd_t_rst} {
                puts "$key [format %.10g [dict get $pt $key]]"
            }
        }
        loop {
            if {[llength $argv] < 2 || [llength $argv] % 2 != 0} { error "usage: noise_model.tcl loop FREQFILE KEY VALUE ..." }
            set pt [response::check [lrange $argv 2 end]]
            set fi [open [lindex $argv 1]]
            set freqs [regexp -all -inline {\S+} [read $fi]]
            close $fi
            if {[llength $freqs] == 0} { error "no frequency in [lindex $argv 1]" }
            set pi_ [dict replace $pt i_p 0.0]
            set pp_ [dict replace $pt i_i 0.0]
            foreach f $freqs {
                number $f frequency
                set row [format %.10g $f]
                foreach fn {l_ct l_s} {
                    foreach p [list $pt $pi_ $pp_] {
                        lassign [response::$fn $p $f] re im
                        append row [format " %.12g %.12g" $re $im]
                    }
                }
                puts $row
            }
        }
        part {
            switch -- [lindex $argv 1] {
                pumps { puts -nonewline [char::pump_part {}] }
                pfd { puts -nonewline [char::pfd_part {}] }
                default { error "usage: noise_model.tcl part pumps|pfd" }
            }
        }
        default {
            error "usage: noise_model.tcl char|point|loop|part ..."
        }
    }
}

if {[catch {noisemodel::main $argv} msg]} {
    puts stderr "ERROR: $msg"
    exit 1
}
exit 0
