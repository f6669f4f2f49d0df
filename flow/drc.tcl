#!/usr/bin/env tclsh
# KLayout sign-off DRC (kit deck, --no_density) of a GDS.
# usage: tclsh flow/drc.tcl <gds> <variant> [run_dir] [topcell]
# prints "DRC <variant>: N violations"; exit 0 only if the deck ran and N == 0.
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh flow/drc.tcl <gds> <variant> \[run_dir\] \[topcell\]"
    exit 2
}
lassign $argv gds variant rundir top
if {$top eq ""} { set top integ }
set gds [file normalize $gds]
if {$rundir eq ""} { set rundir [file join [file dirname $gds] drc] }
set rundir [file normalize $rundir]
source [file join [file dirname [info script]] common.tcl]
kit_check
if {![file exists $gds]} { puts "DRC $variant: no GDS ($gds)"; exit 2 }
lassign [run_kit_deck drc $rundir --path=$gds --topcell=$top --no_density] log dt
set dbs [glob -nocomplain -directory $rundir *.lyrdb]
if {[llength $dbs] == 0} {
    puts "DRC $variant: deck did not run (no .lyrdb in $rundir; see $log)"
    exit 2
}
set n 0
array set cat {}
foreach db $dbs {
    set f [open $db]; set txt [read $f]; close $f
    # only count items inside <items> (each violation is one <item>)
    set n [expr {$n + [regexp -all {<item>} $txt]}]
    foreach {m c} [regexp -all -inline {<item>\s*<tags\s*/?>(?:[^<]*</tags>)?\s*<category>'?([^<']*)'?</category>} $txt] {
        if {[info exists cat($c)]} { incr cat($c) } else { set cat($c) 1 }
    }
}
puts [format "DRC %s: %d violations (%.1f s)" $variant $n $dt]
foreach c [lsort [array names cat]] { puts "  $c: $cat($c)" }
if {$n > 0} { exit 1 }
exit 0
