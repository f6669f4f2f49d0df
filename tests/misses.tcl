# Print the listed misses (tests/misses.tsv): self-made test cases that fail, kept in with their
# reason, and findings in files their finder could not change. The list never fails a run, but a
# listed case whose command passes does ("passes: take it off"), and so does a table that cannot
# be read. usage: tclsh tests/misses.tcl ?-table FILE?
source [file join [file dirname [info script]] .. flow common.tcl]
set table $::root/tests/misses.tsv
if {[lindex $argv 0] eq "-table"} { set table [file normalize [lindex $argv 1]] }
if {[catch {spectab::read $table {id kind command reason}} rows]} { puts "misses: $rows"; exit 2 }
set out {}; set bad 0; set ncase 0; set nfind 0
foreach r $rows {
    set d [lindex $r 1]
    dict with d {}
    switch -- $kind {
        case {
            if {$command eq "-"} { puts "misses: $id: a case needs its command"; incr bad; continue }
            set rc [catch {exec sh -c "cd '$::root' && $command" < /dev/null 2>@1} o]
            if {!$rc} { puts "misses: $id passes: take it off the list ($command)"; incr bad; continue }
            incr ncase; lappend out "  $id (case, still failing): $reason"
        }
        finding { incr nfind; lappend out "  $id (finding): $reason" }
        default { puts "misses: $id: kind '$kind' is neither case nor finding"; incr bad }
    }
}
puts "MISSES ([expr {$ncase + $nfind}] listed: $ncase failing cases, $nfind findings; [file tail $table])"
if {[llength $out]} { puts [join $out \n] }
exit [expr {$bad > 0}]
