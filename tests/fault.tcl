# Planted faults: each is a patch that this harness applies to a copy of the repository, on
# which the unchanged flow then runs; the fault must be caught by the checks named for it, and
# for the reason it was planted.
# usage: tclsh tests/fault.tcl ?-table FILE? FAULT   (one row of the table)
#        tclsh tests/fault.tcl ?-table FILE? -list   (its faults, for the Makefile)
# Table (default tests/faults/faults.tsv): fault patch prep caught_by must_pass expect what.
#   patch      a file under tests/faults/, by kind:
#                NAME.patch   unified diff of the sources (generator, schematic, flow), applied
#                             with patch -p1 -F0 at the copy's root before it is netlisted and built
#                NAME.gds.py  KLayout Python that edits the copy's GDS in place after the build
#                NAME.net.tcl Tcl that edits the copy's LVS netlist in place after netlisting
#              each starts with a comment saying it is a deliberate test bug, what it breaks and
#              which check must catch it (refused otherwise)
#   prep       layout steps run with the build (roundtrip), or -
#   caught_by  checks that must fail (flow/layout.tcl steps: drc lvs ring conn pins netgen sim)
#   must_pass  checks that must still pass (the ones that cannot see it), or -
#   expect     regexes, " && " between them, each of which the failing checks must print
# The copy is run/faults/FAULT/tree (another table's: run/faults/TABLE/FAULT/tree; sources, the netlists and the hand sizing); its verdicts go
# to run/faults/FAULT/fault.out. Prints "FAULT name: caught by ... (still passes ...)" or why not.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join [file dirname [info script]] tree.tcl]
set table $::root/tests/faults/faults.tsv
if {[lindex $argv 0] eq "-table"} { set table [file normalize [lindex $argv 1]]; set argv [lrange $argv 2 end] }
if {[catch {spectab::read $table {fault patch prep caught_by must_pass expect what}} rows]} { puts "fault: $rows"; exit 2 }
set faults {}
foreach r $rows { dict set faults [dict get [lindex $r 1] fault] [lindex $r 1] }
if {[lindex $argv 0] eq "-list"} { puts [dict keys $faults]; exit 0 }
kit_check
set fault [lindex $argv 0]
if {![dict exists $faults $fault]} { puts "fault: '$fault' is not a row of $table"; exit 2 }
dict with faults $fault {}
foreach v {prep caught_by must_pass} { if {[set $v] eq "-"} { set $v {} } }
set known {drc lvs ring conn pins netgen sim}
foreach s [concat $caught_by $must_pass] {
    if {$s ni $known} { puts "fault: $fault: unknown check '$s' (known: $known)"; exit 2 }
}
# the list's own folder: run/faults/FAULT, another table's run/faults/TABLE/FAULT
set top $::root/run/faults/$fault
if {$table ne "$::root/tests/faults/faults.tsv"} { set top $::root/run/faults/[file rootname [file tail $table]]/$fault }
set tree $top/tree
set verdicts {}
proc say {msg} { puts $msg; lappend ::verdicts $msg }
proc done {rc} { spit $::top/fault.out [join $::verdicts \n]\n; exit $rc }
proc run {args} {
    set rc [catch {exec {*}$args < /dev/null 2>@1} out]
    return [list $rc $out]
}

# the patch: its kind, and the header every planted bug carries
set pf [file join [file dirname $table] $patch]
if {![file exists $pf]} { say "FAULT $fault: no patch $patch"; done 1 }
if {![regexp {\.(patch|gds\.py|net\.tcl)$} $patch -> kind]} { say "FAULT $fault: $patch is none of .patch, .gds.py, .net.tcl"; done 1 }
if {[set why [tree_header $pf]] ne ""} { say "FAULT $fault: $why"; done 1 }

file delete -force $top
file mkdir $top
set netlist_again 0
tree_copy $tree
if {$kind eq "patch"} {
    if {[set why [tree_patch $tree $pf]] ne ""} { say "FAULT $fault: $why"; done 1 }
    set netlist_again [regexp -line {^\+\+\+ \S+\.(sch|sym)\s} [slurp $pf]]
}
if {$netlist_again} {
    lassign [run tclsh $tree/flow/netlist.tcl $tree/run/netlist] rc out
    if {$rc} { say "FAULT $fault: netlist of the patched copy failed: $out"; done 1 }
} else {
    tree_netlists $tree
}
if {$kind eq "net.tcl"} {
    lassign [run tclsh $pf $tree/run/netlist/integ_lvs.spice] rc out
    if {$rc} { say "FAULT $fault: $patch failed on the netlist: $out"; done 1 }
}
lassign [run tclsh $tree/flow/layout.tcl $fault build {*}$prep] rc out
puts $out
if {$rc} { say "FAULT $fault: build failed: [lindex [split [string trim $out] \n] end]"; done 1 }
if {$kind eq "gds.py"} {
    lassign [run [klayout_python] $pf $tree/run/integ/layout/$fault/integ.gds] rc out
    puts $out
    if {$rc} { say "FAULT $fault: $patch failed on the GDS: [string trim $out]"; done 1 }
}

set dir $tree/run/integ/layout/$fault
set all ""
set missed {}; set blind {}
foreach s $caught_by {
    lassign [run tclsh $tree/flow/layout.tcl $fault $s] rc out
    puts $out
    append all $out\n [expr {[file exists $dir/$s.out] ? [slurp $dir/$s.out] : ""}] \n
    if {!$rc} { lappend missed $s }
}
foreach s $must_pass {
    lassign [run tclsh $tree/flow/layout.tcl $fault $s] rc out
    puts $out
    if {$rc} { lappend blind $s }
}
set nomatch {}
if {$expect ne "-"} {
    foreach e [split [string map {" && " \x01} $expect] \x01] {
        if {![regexp -- $e $all]} { lappend nomatch $e }
    }
}
set ok [expr {![llength $missed] && ![llength $blind] && ![llength $nomatch]}]
if {[llength $missed]} { say "FAULT $fault: NOT CAUGHT by [join $missed {, }]" }
if {[llength $blind]}  { say "FAULT $fault: expected to pass [join $blind {, }] (which cannot see it), but it failed" }
if {[llength $nomatch]} { say "FAULT $fault: caught, but not for the planted reason: no '[join $nomatch {', '}]' in the output" }
if {$ok} {
    if {[llength $caught_by]} {
        say "FAULT $fault: caught by [join $caught_by {, }][expr {[llength $must_pass] ? " (still passes [join $must_pass {, }])" : ""}]"
    } else {
        say "FAULT $fault: just inside, passes [join $must_pass {, }]"
    }
}
done [expr {!$ok}]
