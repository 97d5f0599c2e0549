# Tests of scripts/logic_params.tcl (the logic bench's block parameters, generated from a named run of
# the characterisation) and of the five committed files tests/cases/char/params_SET.tcl against the
# netlists that the build writes now. The build's netlists must be there (make netlists layout pex:
# build/xschem/*.spice and build/vco/ebb_vco.pex.spice); without them the committed files' test fails.
# A run folder is made here by hand for the writer (a record as lp::run writes it, and the
# hand-written parameter file tests/cases/model/params_tt.tcl, tt 1.8 V 25 C, as its params.tcl).

source [file join [tests::root] scripts logic_params.tcl]

namespace eval tests {}

# SHA-256 of a known text (FIPS 180-2's "abc"), and the netlist hash: comments, blank lines,
# trailing blanks and carriage returns do not count, a device line, its order or its case does.
proc tests::test_logic_params_hash {} {
    equal [lp::sha abc] ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad "SHA-256 of abc"
    set a "** sch_path: /work/a/xschem/x.sch\n.subckt x A B\n*.ipin A\nR1 A B 1k\n\nC1 B 0 1f\n.ends\n"
    set b "** sch_path: /elsewhere/xschem/x.sch\r\n  * another comment\r\n.subckt x A B  \r\nR1 A B 1k\t\r\n.ends\r\n"
    set b [string map [list ".ends" "C1 B 0 1f\r\n.ends"] $b]
    equal [lp::hash_text $a] [lp::sha ".subckt x A B\nR1 A B 1k\nC1 B 0 1f\n.ends\n"] "the hash of the lines read"
    equal [lp::hash_text $b] [lp::hash_text $a] "another checkout's path, CRLF, trailing blanks, comments"
    foreach {other what} [list \
        [string map {"1k" "2k"} $a] "a value" \
        [string map {"R1 A B 1k\n\nC1 B 0 1f" "C1 B 0 1f\nR1 A B 1k"} $a] "two lines swapped" \
        [string map {"R1 A B" "R1 a B"} $a] "a node's case" \
        [string map {"R1 A B 1k\n" ""} $a] "a line left out"] {
        if {[lp::hash_text $other] eq [lp::hash_text $a]} {
            error "the hash does not see $what"
        }
    }
    fails "*no line that is not a comment*" {lp::hash_text "* only\n\n** comments\n"} "a netlist of comments"
    fails "*cannot read netlist*" {lp::hash [file join [tmpdir] none.spice]} "a missing netlist"
}

# The netlist list of a build: build/xschem/*.spice sorted, the extraction, the core's SPICE level;
# a missing extraction or no xschem netlist fails.
proc tests::test_logic_params_netlists {} {
    set d [tmpdir]
    file mkdir [file join $d build xschem] [file join $d build vco] [file join $d spice]
    fails "*no netlist in*" {lp::netlists $d} "no xschem netlist"
    foreach c {ebb_pfd ebb_bias} {
        set f [open [file join $d build xschem $c.spice] w]; puts $f ".subckt $c A\nR1 A 0 1k\n.ends"; close $f
    }
    set f [open [file join $d spice ebb_pll_core.spice] w]; puts $f ".subckt core A\n.ends"; close $f
    fails "*no netlist build/vco/ebb_vco.pex.spice*" {lp::netlists $d} "no extraction"
    set f [open [file join $d build vco ebb_vco.pex.spice] w]; puts $f ".subckt ebb_vco A\n.ends"; close $f
    equal [lp::netlists $d] {build/xschem/ebb_bias.spice build/xschem/ebb_pfd.spice build/vco/ebb_vco.pex.spice spice/ebb_pll_core.spice} "the list"
    set h [lp::hashes $d]
    equal [dict get $h build/xschem/ebb_bias.spice] [lp::sha ".subckt ebb_bias A\nR1 A 0 1k\n.ends\n"] "a hash of the list"
}

# A run folder by hand: DIR/logic_params_run.txt for set SET with the netlists NOW, and the
# parameter file PARAMS as DIR/spec/model/CORNER/params.tcl.
proc tests::lp_fake_run {dir set now {params {}} {corner tt}} {
    if {$params eq ""} { set params [file join [root] tests cases model params_tt.tcl] }
    file mkdir [file join $dir spec model $corner]
    file copy -force $params [file join $dir spec model $corner params.tcl]
    set f [open [file join $dir logic_params_run.txt] w]
    puts $f "set $set\ncommand signoff sim signoff/pll.toml model --corner $corner -j 1 --out x\ncommit [string repeat ab 20]\ntree clean\ncpu_s 100\nwall_s 70"
    foreach {p h} $now { puts $f "netlist $p $h" }
    close $f
}

proc tests::lp_text {path} {
    set f [open $path r]; fconfigure $f -translation binary; set t [read $f]; close $f
    return $t
}

proc tests::lp_put {path text} {
    set f [open $path w]; fconfigure $f -translation binary; puts -nonewline $f $text; close $f
}

# The writer on a run folder made by hand, and the check on what it wrote and on garbled copies.
proc tests::test_logic_params_write_check {} {
    set d [tmpdir]
    set now [list build/xschem/ebb_a.spice [string repeat 1 64] build/vco/ebb_vco.pex.spice [string repeat 2 64] \
        spice/ebb_pll_core.spice [string repeat 3 64]]
    set run [file join $d run]
    lp_fake_run $run tt $now
    set out [file join $d ok params_tt.tcl]
    file mkdir [file dirname $out]
    lp::write tt $run $out
    set text [lp_text $out]
    set body [lp_text [file join [root] tests cases model params_tt.tcl]]
    if {[string range $text end-[expr {[string length $body] - 1}] end] ne $body} {
        error "the written file does not end with the run's params.tcl as it was"
    }
    foreach want [list "# logic_params: set tt" "# logic_params: run [lp::rel $run]" \
                  "# logic_params: commit [string repeat ab 20]" "# logic_params: tree clean" \
                  "# logic_params: netlist build/vco/ebb_vco.pex.spice [string repeat 2 64]" \
                  "# logic_params: body [lp::sha $body]" "# logic_params: end" \
                  "#   signoff sim signoff/pll.toml model --corner tt -j 1 --out x"] {
        if {[lsearch -exact [split $text \n] $want] < 0} { error "the header lacks \"$want\"" }
    }
    set p [lp::check $out $now]
    near [dict get $p vint_rst] [dict get [char::read_params [file join [root] tests cases model params_tt.tcl]] vint_rst] 0 "the parameters read back"

    # the netlists: one differs, one is not among the file's, one of the file's is not the build's
    set n2 [lreplace $now 3 3 [string repeat 4 64]]
    fails "*other netlists than the build's now (build/vco/ebb_vco.pex.spice differs)*" {lp::check $out $n2} "a netlist changed"
    fails "*build/xschem/ebb_b.spice is not among its netlists*" {lp::check $out [concat $now [list build/xschem/ebb_b.spice [string repeat 5 64]]]} "a netlist added"
    fails "*its netlist spice/ebb_pll_core.spice is not the build's*" {lp::check $out [lrange $now 0 3]} "a netlist gone"

    # garbled or missing: each edit of the good file must fail
    set cases [list \
        "*cannot read parameter file*" {} "a missing file" \
        "*its parameters are not the text that the generator wrote*" [list "set vint_rst " "set vint_rst 1"] "a value edited" \
        "*the header ends before its line \"# logic_params: end\"*" [list "# logic_params: end\n" ""] "no end line" \
        "*is garbled*" [list "# logic_params: commit abab" "# logic_params: commit xyab"] "a garbled commit" \
        "*does not parse*" [list "# logic_params: tree clean" "# logic_params: tree  clean"] "a header line that does not parse" \
        "*no header line \"# logic_params: body*" [list "# logic_params: body [lp::sha $body]\n" ""] "no body line" \
        "*set twice*" [list "# logic_params: tree clean" "# logic_params: tree clean\n# logic_params: set tt"] "set twice" \
        "*netlist build/xschem/ebb_a.spice twice*" [list "# logic_params: tree clean" "# logic_params: tree clean\n# logic_params: netlist build/xschem/ebb_a.spice [string repeat 1 64]"] "a netlist twice" \
        "*is garbled*" [list "ebb_vco.pex.spice [string repeat 2 64]" "ebb_vco.pex.spice [string repeat 2 63]"] "a short hash" \
        "*holds set ss (its file is params_ss.tcl)*" [list "# logic_params: set tt" "# logic_params: set ss"] "another set's header" \
        "*no set \"tt_x\"*" [list "# logic_params: set tt" "# logic_params: set tt_x"] "an unknown set" \
        "*the header ends before*" [list "# logic_params: end\n" "set x 1\n# logic_params: end\n"] "a line that is not a comment in the header"]
    foreach {pattern edit what} $cases {
        set g [file join $d g[incr k] params_tt.tcl]
        file mkdir [file dirname $g]
        if {$edit ne ""} {
            lassign $edit from to
            if {[string first $from $text] < 0} { error "the test's edit \"$from\" is not in the file" }
            set t [string map [list $from $to] $text]
            lp_put $g $t
        }
        fails $pattern {lp::check $g $now} $what
    }
    # a body whose hash is right but that lacks a key of the contract, or is another corner's
    set t [string map [list "\nset c_int " "\nset c_intx "] $text]
    set b [string range $t [expr {[string first "# logic_params: end\n" $t] + 20}] end]
    regsub {# logic_params: body [0-9a-f]{64}} $t "# logic_params: body [lp::sha $b]" t
    set g [file join $d nokey params_tt.tcl]; file mkdir [file dirname $g]; lp_put $g $t
    fails "*no value for c_int*" {lp::check $g $now} "a key missing"
    set t [string map [list "\nset temp 25" "\nset temp 27"] $text]
    set b [string range $t [expr {[string first "# logic_params: end\n" $t] + 20}] end]
    regsub {# logic_params: body [0-9a-f]{64}} $t "# logic_params: body [lp::sha $b]" t
    set g [file join $d temp params_tt.tcl]; file mkdir [file dirname $g]; lp_put $g $t
    fails "*temp 27, set tt is at 25*" {lp::check $g $now} "another temperature"
}

# The writer refuses a run of another set, a run folder without its record or params.tcl, and a
# params.tcl of another corner than the set's.
proc tests::test_logic_params_write_faults {} {
    set d [tmpdir]
    set now [list build/xschem/ebb_a.spice [string repeat 1 64]]
    set dest [file join $d params_tt.tcl]
    lp_fake_run [file join $d a] tt $now
    fails "*a run of set tt, not ss*" {lp::write ss [file join $d a] [file join $d params_ss.tcl]} "another set's run"
    fails "*corner tt, set ff is ff's*" {
        lp_fake_run [file join $d b] ff $now
        lp::write ff [file join $d b] [file join $d params_ff.tcl]
    } "a params.tcl of another corner"
    fails "*cannot read the run's record*" {
        file mkdir [file join $d c]
        lp::write tt [file join $d c] $dest
    } "no record"
    lp_fake_run [file join $d e] tt $now
    file delete [file join $d e spec model tt params.tcl]
    fails "*holds 0 params.tcl under spec/model/*" {lp::write tt [file join $d e] $dest} "no params.tcl"
    lp_fake_run [file join $d f] tt $now
    set f [open [file join $d f logic_params_run.txt] a]; puts $f "commit x"; close $f
    fails "*commit twice*" {lp::write tt [file join $d f] $dest} "a record with commit twice"
    fails "*no set \"xx\"*" {lp::write xx [file join $d a] $dest} "an unknown set"
    if {[file exists $dest]} { error "a refused write left $dest" }
}

# The five committed files: each generated by scripts/logic_params.tcl from a run on the netlists that
# the build writes now (the list and every hash), its parameters those of its set's corner.
proc tests::test_logic_params_committed {} {
    set now [lp::hashes]
    foreach set [dict keys $lp::sets] {
        lp::check [file join [root] tests cases char params_$set.tcl] $now
    }
}
