# tests/tablecase.tcl -- the line helpers the table tests' planted cases edit scratch copies with
# (tests/frozen_table.tcl, tests/spec_text.tcl): a table is a list of lines, '#' and blank lines
# are comments, the first other line the header, tab-separated cells.
proc slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }
proc spit {p s} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $s; close $f }
proc comment {l} { return [expr {[string trim $l] eq "" || [string index $l 0] eq "#"}] }
# the header's line index, the data rows' indices, one cell, a column's index by name
proc hidx {lines} { set i 0; foreach l $lines { if {![comment $l]} { return $i }; incr i }; error "no header" }
proc rowsidx {lines} {
    set out {}
    for {set i [expr {[hidx $lines] + 1}]} {$i < [llength $lines]} {incr i} { if {![comment [lindex $lines $i]]} { lappend out $i } }
    return $out
}
proc cell {lines i c} { return [string trim [lindex [split [lindex $lines $i] \t] $c]] }
proc col {lines name} {
    set c [lsearch -exact [lmap x [split [lindex $lines [hidx $lines]] \t] { string trim $x }] $name]
    if {$c < 0} { error "no column $name" }
    return $c
}
