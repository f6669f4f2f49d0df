#!/usr/bin/env tclsh
# Bad input gives a clear error and touches no other run folder: every case of
# tests/cases/badinput/ (format in its README) must exit non-zero, print its pattern, and leave
# run/ as it was outside the one folder the case owns. Each case runs in its own copy of the
# repository, run/tests/badinput/<case>/tree (the sources, tests/, the hand sizing and the
# netlists when the run has them, and one guard file), and only that copy's run/ is compared
# before and after: other jobs that write under the repository's run/ at the same time (make -j
# runs runtests beside selftest) cannot fail a case, and a case that writes, rewrites or deletes
# anything in its copy's run/ outside its own folder still fails.
# Then the guard's own cases, tests/cases/badinput_guard/ (same format, with `guard` and `writer`):
# a case the guard must pass while another job writes under run/, and planted cases whose patched
# flow touches its copy's run/ outside its own folder, which the guard must fail.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo flow common.tcl]
source [file join $here tree.tcl]

# the copies, and the file every copy's run/ holds that no case may touch (relative to a copy)
set top [file join $repo run tests badinput]
set guardfile run/badinput_guard.txt

# path (relative to ROOT's parent) -> "mtime size inode" of every file under the run folder ROOT,
# "dir" for a folder (ROOT/home excluded: the tools' scratch)
proc snapshot {root} {
    set out {}
    set cut [string length [file dirname $root]/]
    set todo [list $root]
    while {[llength $todo]} {
        set d [lindex $todo 0]; set todo [lrange $todo 1 end]
        foreach p [glob -nocomplain -directory $d *] {
            if {[file tail $p] eq "home" && $d eq $root} continue
            file lstat $p st
            set r [string range $p $cut end]
            # a folder counts by being there (its mtime moves when the case's own folder comes and goes)
            if {$st(type) eq "directory"} { dict set out $r dir; lappend todo $p } else { dict set out $r "$st(mtime) $st(size) $st(ino)" }
        }
    }
    return $out
}

# the case's copy of the repository in TREE: the sources and the hand sizing (tests/tree.tcl), the
# netlists when the run has them, tests/*.tcl (tests/badinput_corners.tcl), tests/cases (a link:
# cases name their inputs there), and the guard file, dated an hour back so that a rewrite shows
proc case_tree {tree} {
    tree_copy $tree
    if {[file exists $::root/run/netlist/integ_lvs.spice]} { tree_netlists $tree }
    foreach f [glob -directory $::root/tests *.tcl] { file copy $f $tree/tests/ }
    file link -symbolic $tree/tests/cases $::root/tests/cases
    spit $tree/$::guardfile "a file of this copy's run/ that no bad-input case may touch (tests/badinput.tcl)\n"
    file mtime $tree/$::guardfile [expr {[clock seconds] - 3600}]
}

# the writer of a guard case: another job writing under the repository's run/tests/badinput_writer
# (its count file: how many writes so far)
proc writer_count {dir} {
    if {[catch {string trim [slurp $dir/count]} n] || ![string is integer -strict $n]} { return -1 }
    return $n
}
proc wait_for {secs script} {
    set t0 [clock milliseconds]
    while {![uplevel 1 [list expr $script]]} {
        if {[clock milliseconds] - $t0 > $secs * 1000} { return 0 }
        after 10
    }
    return 1
}
proc writer_stop {pid dir} {
    if {$pid eq ""} return
    close [open $dir/stop w]
    if {![wait_for 10 {[file exists $dir/done]}]} { catch {exec kill $pid} }
    after 50
    file delete -force $dir
}

# run the case in folder C -> {verdict text}: verdict ok (behaved), exit0, pattern, touched, bad
# (case.txt or the copy at fault); the writer's counts are left in ::wrote
proc run_case {c} {
    set name [file tail $c]
    set cmd ""; set pat ""; set own ""; set patch ""; set writer ""
    foreach l [split [slurp $c/case.txt] \n] {
        regexp {^cmd (.*)$} $l -> cmd
        regexp {^pattern (.*)$} $l -> pat
        regexp {^own (.*)$} $l -> own
        if {[regexp {^patch (.*)$} $l -> pf]} { set patch [file join $c $pf] }
        if {[regexp {^writer (.*)$} $l -> wf]} { set writer [file join $c $wf] }
    }
    if {$cmd eq "" || $pat eq ""} { return {bad "case.txt wants cmd and pattern"} }
    if {$own ne "" && ![regexp {^run/[^/]} $own]} { return [list bad "own '$own' is not a folder under run/"] }
    set base $::top/$name
    set tree $base/tree
    file delete -force $base
    case_tree $tree
    # a patched case runs the unchanged flow on patched sources in its copy (@TREE@)
    if {$patch ne ""} {
        set why [tree_header $patch]
        if {$why eq ""} { set why [tree_patch $tree $patch] }
        if {$why ne ""} { return [list bad $why] }
    }
    if {$own ne ""} { set own $tree/$own }
    set cmd [string map [list @TREE@ $tree @CASE@ $c] $cmd]
    set wdir [file join $::root run tests badinput_writer]
    set wpid ""
    set ::wrote {}
    if {$writer ne ""} {
        file delete -force $wdir
        set wpid [exec [info nameofexecutable] $writer $wdir < /dev/null >& /dev/null &]
        if {![wait_for 20 {[writer_count $wdir] > 0}]} { writer_stop $wpid $wdir; return {bad "the writer wrote nothing in 20 s: the case cannot run"} }
    }
    set before [snapshot $tree/run]
    set w0 [writer_count $wdir]
    cd $tree
    set rc [catch {exec {*}$cmd < /dev/null 2>@1} out]
    cd $::repo
    set w1 [writer_count $wdir]
    # the other job has written under run/ between the two snapshots (several times)
    if {$writer ne "" && ![wait_for 20 {[writer_count $wdir] >= $w0 + 3}]} {
        writer_stop $wpid $wdir; return {bad "the writer stopped writing while the case ran: the case cannot run"}
    }
    set after [snapshot $tree/run]
    if {$writer ne ""} { set ::wrote [list [expr {[writer_count $wdir] - $w0}] [expr {$w1 - $w0}]]; writer_stop $wpid $wdir }
    set ownr [expr {$own eq "" ? "" : [string range $own [string length $tree/] end]}]
    set touched {}
    dict for {p v} $after {
        if {$ownr ne "" && [string first $ownr/ $p/] == 0} continue
        # a folder above its own that the case had to make
        if {$ownr ne "" && $v eq "dir" && ![dict exists $before $p] && [string first $p/ $ownr/] == 0} continue
        if {![dict exists $before $p] || [dict get $before $p] ne $v} { lappend touched $p }
    }
    dict for {p v} $before {
        if {$ownr ne "" && [string first $ownr/ $p/] == 0} continue
        if {![dict exists $after $p]} { lappend touched "$p (removed)" }
    }
    if {!$rc} { return {exit0 "exit 0 on bad input"} }
    if {![regexp -- $pat $out]} { return [list pattern "output does not say '$pat':\n$out"] }
    if {[llength $touched]} { return [list touched "touched run folders not its own (in its copy): [join [lrange $touched 0 4] {, }]"] }
    return [list ok [string range [lindex [regexp -inline -line -- ".*$pat.*" $out] 0] 0 150]]
}

file delete -force $top
set pass 0; set fail 0
foreach c [lsort [glob -nocomplain -directory [file join $here cases badinput] -type d *]] {
    set name [file tail $c]
    lassign [run_case $c] v msg
    if {$v eq "ok"} { puts "ok   badinput $name: $msg"; incr pass; file delete -force $top/$name } else {
        # a failing case's copy stays for a look
        puts "FAIL $name: $msg"; incr fail
    }
}
puts "badinput: $pass passed, $fail failed"

# the guard's own cases: `guard pass` (it must pass the case; with `writer`, while another job
# writes under run/tests/badinput_writer) or `guard fail REGEX` (it must fail the case for a touch)
set gpass 0; set gfail 0
foreach c [lsort [glob -nocomplain -directory [file join $here cases badinput_guard] -type d *]] {
    set name [file tail $c]
    set want ""; set gpat ""
    foreach l [split [slurp $c/case.txt] \n] {
        if {$l eq "guard pass"} { set want pass }
        if {[regexp {^guard fail (.+)$} $l -> gpat]} { set want fail }
    }
    if {$want eq ""} { puts "FAIL badinput guard $name: case.txt wants 'guard pass' or 'guard fail REGEX'"; incr gfail; continue }
    lassign [run_case $c] v msg
    set wr [expr {[llength $::wrote] ? " while another job wrote [lindex $::wrote 0] times under run/tests/badinput_writer ([lindex $::wrote 1] while the case's command ran)" : ""}]
    if {$want eq "pass" && $v eq "ok"} {
        puts "ok   badinput guard $name: passed$wr"; incr gpass; file delete -force $top/$name
    } elseif {$want eq "fail" && $v eq "touched" && [regexp -- $gpat $msg]} {
        puts "ok   badinput guard $name: failed it, $msg"; incr gpass; file delete -force $top/$name
    } else {
        puts "FAIL badinput guard $name: wanted the guard to [expr {$want eq "pass" ? "pass it" : "fail it on '$gpat'"}], got $v: $msg"; incr gfail
    }
}
if {$gpass + $gfail == 0} { puts "FAIL badinput guard: no cases in tests/cases/badinput_guard/"; incr gfail }
puts "badinput guard: $gpass behaved, $gfail did not"
if {!$fail && !$gfail} { file delete -force $top }
exit [expr {$fail > 0 || $gfail > 0 || $pass == 0}]
