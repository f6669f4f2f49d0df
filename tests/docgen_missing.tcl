#!/usr/bin/env tclsh
# The report generators say what they leave out. Each runs in a copy of flow/ (spec, blocks, cells,
# bench linked) on a view of run/ with one file gone or garbled (tests/tree.tcl run_view), in
# run/tests/docgen_missing/<case>/, and must print what it lacked:
#   datasheet.tcl  a planted fault's folder without fault.out: printed, and its row says no verdict
#   filtdoc.tcl    a built filter's kick file, or its first milestone's model file, gone: printed
#                  with the corner
#   simdoc.tcl     a simulator's meas.txt gone: printed with the corner; one it cannot read: fails
# Needs a run (make or make test: the benches, the milestone, make faults).
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo flow spectab.tcl]
source [file join $here tree.tcl]
proc slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }
set run $repo/run
set typ [spectab::typical]
set tmp $run/tests/docgen_missing
file delete -force $tmp
set pass 0; set fail 0

# the sources beside a view of run/ in which PATH is gone (CONTENT "") or replaced by CONTENT
proc tree {name path {content ""}} {
    set d $::tmp/$name
    file mkdir $d
    file copy $::repo/flow $d/flow
    foreach s {spec blocks cells bench tests} { file link -symbolic $d/$s $::repo/$s }
    run_view $::run $d/run $path $content {tests plots}
    return $d
}
set case_tag docgen
# the first of GLOB under run/ (relative to run/), or a failure when the run holds none
proc first {what glob} {
    set f [lindex [lsort [glob -nocomplain -directory $::run $glob]] 0]
    if {$f eq ""} { puts "FAIL docgen: no $what in run/ ($glob): the case cannot run"; incr ::fail; return "" }
    return [string range $f [string length $::run/] end]
}

# datasheet.tcl: a fault whose fault.out is gone
if {[set p [first "planted fault's verdict" faults/*/fault.out]] ne ""} {
    set fault [lindex [file split $p] 1]
    set d [tree datasheet_fault_no_verdict $p]
    if {[case datasheet_fault_no_verdict pass "no run/faults/$fault/fault.out" tclsh $d/flow/datasheet.tcl -out $d/out -noplots]} {
        if {[string first "| $fault | no verdict" [slurp $d/out/integ_datasheet.md]] < 0} { puts "FAIL docgen datasheet_fault_no_verdict: the sheet has no 'no verdict' row for $fault"; incr pass -1; incr fail }
    }
}
# filtdoc.tcl: a built filter's kick at the typical corner, and its model there
if {[set p [first "built filter" filter_*/filt_ac/$typ/meas.txt]] ne ""} {
    set blk [lindex [file split $p] 0]
    set p [first "kick of $blk" $blk/filt_osc/$typ/osc.dat]
    if {$p ne ""} {
        set d [tree filtdoc_kick_missing $p]
        case filtdoc_kick_missing any "filtdoc: not in run/: run/$blk/filt_osc/<corner>/osc.dat at $typ" tclsh $d/flow/filtdoc.tcl -out $d/out -noplots
    }
    # the block's model (blocks/filters.tsv column m1)
    set m1 [dict get [spectab::filters $repo/blocks/filters.tsv] $blk m1]
    set p [first "first milestone model of $blk" m1_$m1/hand/$typ/meas.txt]
    if {$p ne ""} {
        set d [tree filtdoc_model_missing $p]
        case filtdoc_model_missing any "filtdoc: not in run/: run/m1_$m1/hand/<corner>/meas.txt at $typ" tclsh $d/flow/filtdoc.tcl -out $d/out -noplots
    }
}
# simdoc.tcl: a simulator's kick result gone, then garbled
if {[set p [first "simulator kick" sim_*/sim_osc/$typ/meas.txt]] ne ""} {
    set d [tree simdoc_meas_missing $p]
    case simdoc_meas_missing pass "simdoc: not in run/: run/[lindex [file split $p] 0]/sim_osc/<corner>/meas.txt at $typ" tclsh $d/flow/simdoc.tcl -out $d/out
    set d [tree simdoc_meas_garbled $p "[slurp $run/$p]key \{\n"]
    case simdoc_meas_garbled fail "simdoc: cannot read .*$p" tclsh $d/flow/simdoc.tcl -out $d/out
}
file delete -force $tmp
puts "docgen_missing: $pass passed, $fail failed"
exit [expr {$fail > 0 || $pass == 0}]
