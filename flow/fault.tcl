# A planted fault must be caught by the checks named for it, and for the reason it was planted.
# usage: tclsh flow/fault.tcl FAULT      (one row of tests/cases/faults.tsv)
#        tclsh flow/fault.tcl -list      (the faults, for the Makefile)
# Builds the variant in run/integ/layout/FAULT/, runs every check of caught_by (each must fail)
# and of must_pass (each must pass: the checks that cannot see the fault), then looks for each
# expect regex in their output. Verdict lines go to run/integ/layout/FAULT/fault.out too.
source [file join [file dirname [info script]] common.tcl]
set table $::root/tests/cases/faults.tsv
if {[catch {spectab::read $table {fault caught_by must_pass expect what}} rows]} { puts "fault: $rows"; exit 2 }
set faults {}
foreach r $rows { dict set faults [dict get [lindex $r 1] fault] [lindex $r 1] }
if {[lindex $argv 0] eq "-list"} { puts [dict keys $faults]; exit 0 }
kit_check
set fault [lindex $argv 0]
if {![dict exists $faults $fault]} { puts "fault: '$fault' is not a row of tests/cases/faults.tsv"; exit 2 }
dict with faults $fault {}
if {$must_pass eq "-"} { set must_pass {} }
set dir $::root/run/integ/layout/$fault
proc layout {args} {
    set rc [catch {exec tclsh $::root/flow/layout.tcl $::fault {*}$args < /dev/null 2>@1} out]
    return [list $rc $out]
}
set verdicts {}
proc say {msg} { puts $msg; lappend ::verdicts $msg }

lassign [layout build] rc out
puts $out
if {$rc} { say "FAULT $fault: build failed"; spit $dir/fault.out [join $::verdicts \n]\n; exit 1 }
set all ""
set missed {}; set blind {}
foreach s $caught_by {
    lassign [layout $s] rc out
    puts $out
    append all $out\n [expr {[file exists $dir/$s.out] ? [slurp $dir/$s.out] : ""}] \n
    if {!$rc} { lappend missed $s }
}
foreach s $must_pass {
    lassign [layout $s] rc out
    puts $out
    if {$rc} { lappend blind $s }
}
set nomatch {}
foreach e [split [string map {" && " \x01} $expect] \x01] {
    if {![regexp -- $e $all]} { lappend nomatch $e }
}
set ok [expr {![llength $missed] && ![llength $blind] && ![llength $nomatch]}]
if {[llength $missed]} { say "FAULT $fault: NOT CAUGHT by [join $missed {, }]" }
if {[llength $blind]}  { say "FAULT $fault: expected to pass [join $blind {, }] (which cannot see it), but it failed" }
if {[llength $nomatch]} { say "FAULT $fault: caught, but not for the planted reason: no '[join $nomatch {', '}]' in the output" }
if {$ok} { say "FAULT $fault: caught by [join $caught_by {, }][expr {[llength $must_pass] ? " (still passes [join $must_pass {, }])" : ""}]" }
spit $dir/fault.out [join $::verdicts \n]\n
exit [expr {!$ok}]
