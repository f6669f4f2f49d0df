#!/usr/bin/env tclsh
# KLayout sign-off DRC of a GDS: the kit deck with its antenna rules, density off (a block,
# not a finished tile).
# usage: tclsh flow/drc.tcl <gds> <variant> ?run_dir? ?topcell?
#        tclsh flow/drc.tcl -verdict <run_dir> <variant>   (judge a finished run only)
# Passes only on the deck's own verdict ("DRC Check Passed") from a complete report:
# every table asked for (main, maximal, antenna) said it completed, the .lyrdb is whole
# (closed, antenna categories declared), and the deck's verdict, the rules it names as
# violated and the items in the .lyrdb all agree. Prints "DRC <variant>: N violations ...".
source [file join [file dirname [info script]] common.tcl]

# -> {verdict n lines}: verdict pass|fail|incomplete, n = items in the report
proc drc_verdict {rundir} {
    set out {}
    set logs [glob -nocomplain -directory $rundir *.log]
    set txt ""
    foreach f $logs { append txt [slurp $f] \n }
    set dbs [glob -nocomplain -directory $rundir *_full.lyrdb]
    set bad {}
    foreach {t pat} {main {DRC run for tables 'main' completed} maximal {DRC run for maximum ruleSet completed} antenna {Completed running Antenna checks}} {
        if {[string first $pat $txt] < 0} { lappend bad "the $t table did not complete" }
    }
    if {[llength $dbs] != 1} { lappend bad "want one *_full.lyrdb, found [llength $dbs]" }
    set n 0; array set cat {}
    foreach db $dbs {
        set x [slurp $db]
        if {![regexp {</report-database>\s*$} $x]} { lappend bad "[file tail $db] is truncated" }
        if {![regexp {<name>Ant\.[a-z]} $x]} { lappend bad "[file tail $db] declares no antenna rule" }
        if {![regexp {<items>(.*)</items>} $x -> items]} { lappend bad "[file tail $db] has no <items>"; set items "" }
        foreach {m c} [regexp -all -inline {<item>\s*<tags\s*/?>(?:[^<]*</tags>)?\s*<category>'?([^<']*)'?</category>} $items] {
            incr n
            if {[info exists cat($c)]} { incr cat($c) } else { set cat($c) 1 }
        }
        if {$n != [regexp -all {<item>} $items]} { lappend bad "[file tail $db]: an item without a category" }
    }
    set passed [regexp {DRC Check Passed} $txt]
    set failed [regexp {DRC Check Failed} $txt]
    set named {}
    if {[regexp {Violated rules are : \{([^\}]*)\}} $txt -> r]} {
        foreach c [split $r ,] { lappend named [string trim $c " '"] }
    }
    if {$passed == $failed} { lappend bad "the deck gave no verdict (or both)" }
    if {$passed && $n} { lappend bad "the deck says passed but the report holds $n items" }
    if {$failed && [lsort $named] ne [lsort [array names cat]]} {
        lappend bad "the deck names rules {[join [lsort $named] { }]}, the report holds {[join [lsort [array names cat]] { }]}"
    }
    foreach c [lsort [array names cat]] { lappend out "  $c: $cat($c)" }
    if {[llength $bad]} { return [list incomplete $n [concat $out [lmap b $bad {string cat "  incomplete: " $b}]]] }
    return [list [expr {$passed ? "pass" : "fail"}] $n $out]
}

proc report {variant rundir dt} {
    lassign [drc_verdict $rundir] v n lines
    set what [dict get {pass "deck verdict pass" fail "deck verdict fail" incomplete "INCOMPLETE report"} $v]
    puts [format "DRC %s: %d violations (%s, antenna rules on, density off; %.1f s)" $::variant $n $what $dt]
    foreach l $lines { puts $l }
    exit [expr {$v eq "pass" ? 0 : ($v eq "fail" ? 1 : 2)}]
}

if {[lindex $argv 0] eq "-verdict"} {
    lassign $argv - rundir variant
    if {$rundir eq "" || ![file isdirectory $rundir]} { puts "DRC $variant: no run folder '$rundir'"; exit 2 }
    report $variant $rundir 0
}
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh flow/drc.tcl <gds> <variant> \[run_dir\] \[topcell\] | -verdict <run_dir> <variant>"
    exit 2
}
lassign $argv gds variant rundir top
if {$top eq ""} { set top integ }
set gds [file normalize $gds]
if {$rundir eq ""} { set rundir [file join [file dirname $gds] drc] }
set rundir [file normalize $rundir]
kit_check
if {![file exists $gds]} { puts "DRC $variant: no GDS ($gds)"; exit 2 }
# one worker, one thread: the deck's default is a process per core (os.cpu_count(), which ignores
# taskset), and make runs DRCs side by side
lassign [run_kit_deck drc $rundir --path=$gds --topcell=$top --no_density --antenna --mp=1 --density_thr=1] log dt
report $variant $rundir $dt
