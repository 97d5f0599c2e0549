# Tests of the datasheet's tables (scripts/tables.tcl results): each corner's worst temperature,
# the least against a lower limit and the largest against an upper one, in both orders; a
# garbled or missing values file fails.

namespace eval tests {}

proc tests::tables_run {dir} {
    set here [pwd]
    cd [root]
    try {
        return [exec tclsh scripts/tables.tcl results $dir 2>@1]
    } finally {
        cd $here
    }
}

proc tests::tables_csv {dir lines} {
    file mkdir [file join $dir spec]
    set f [open [file join $dir spec values.csv] w]
    puts $f "row,where,value,unit,netlist"
    foreach l $lines { puts $f $l }
    close $f
}

proc tests::test_tables_worst_temperature {} {
    foreach order {0 1} {
        set dir [tmpdir]
        set lines {"range_low,tt temp=-40,300,MHz,schematic" "range_low,tt temp=125,250,MHz,schematic"
                   "range_high,tt temp=-40,1200,MHz,schematic" "range_high,tt temp=125,1000,MHz,schematic"
                   "power,tt,8.5,mW,schematic"}
        if {$order} { set lines [lreverse $lines] }
        tables_csv $dir $lines
        set out [tables_run $dir]
        if {![regexp -line {^\| range_low \|[^|]*\|[^|]*\| 300 \(-40 C\) \|} $out]} { error "order $order: range_low is not the larger, 300 at -40 C:\n$out" }
        if {![regexp -line {^\| range_high \|[^|]*\|[^|]*\| 1000 \(125 C\) \|} $out]} { error "order $order: range_high is not the smaller, 1000 at 125 C" }
        if {![regexp -line {^\| power \|[^|]*\|[^|]*\| 8.5 \|} $out]} { error "order $order: power not read" }
        if {![regexp -line {^\| bw_n4 \|.*\| not measured \|} $out]} { error "order $order: a row with no figure is not said to be unmeasured" }
    }
}

proc tests::test_tables_bad_input {} {
    set dir [tmpdir]
    tables_csv $dir {"range_low,tt temp=-40,abc,MHz,schematic"}
    fails "*unparsed line*" { tables_run $dir } "a garbled value"
    fails "*no *values.csv*" { tables_run [file join $dir none] } "no values file"
}
