# The fault harness's own cases: a patch that breaks nothing must be reported NOT CAUGHT, a
# fault caught for another reason or failing a check it should pass must be reported so, and a
# patch without its header or that does not apply must be refused. Each row of
# tests/faults/harness/harness.tsv must make tests/fault.tcl exit non-zero and print its
# pattern from verdicts.tsv. Needs the netlists and the hand sizing (make netlist hand).
source [file join [file dirname [info script]] .. flow common.tcl]
set here [file join $::root tests faults harness]
if {[catch {spectab::read $here/verdicts.tsv {fault pattern}} rows]} { puts "fault_selftest: $rows"; exit 2 }
set pass 0; set fail 0
set listed {}
foreach r $rows {
    set d [lindex $r 1]
    set f [dict get $d fault]; set pat [dict get $d pattern]
    set rc [catch {exec tclsh $::root/tests/fault.tcl -table $here/harness.tsv $f < /dev/null 2>@1} out]
    set line [lindex [regexp -inline -line -- "^.*$pat.*$" $out] 0]
    if {$rc && $line ne ""} {
        puts "ok   harness $f: $line"; incr pass
        if {[regexp {NOT CAUGHT} $line]} { lappend listed $f }
    } else {
        puts "FAIL harness $f: [expr {$rc ? "no '$pat' in its output" : "tests/fault.tcl passed it"}]"
        puts [join [lrange [split $out \n] end-8 end] \n]
        incr fail
    }
}
puts "fault_selftest: not caught (as they must be): [expr {[llength $listed] ? [join $listed {, }] : "none"}]"
puts "fault_selftest: $pass passed, $fail failed"
exit [expr {$fail > 0 || $pass == 0}]
