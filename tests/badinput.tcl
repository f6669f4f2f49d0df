#!/usr/bin/env tclsh
# Bad input gives a clear error and touches no other run folder: every case of
# tests/cases/badinput/ (format in its README) must exit non-zero, print its pattern, and leave
# run/ as it was outside the one folder the case owns.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
set cases [file join $here cases badinput]
source [file join $repo flow common.tcl]
source [file join $here tree.tcl]

# path -> "mtime size" of every file under run/, "dir" for a folder (run/home excluded: tools' scratch)
proc snapshot {} {
    set out {}
    set todo [list [file join $::repo run]]
    while {[llength $todo]} {
        set d [lindex $todo 0]; set todo [lrange $todo 1 end]
        foreach p [glob -nocomplain -directory $d *] {
            if {[file tail $p] eq "home" && $d eq [file join $::repo run]} continue
            file lstat $p st
            # a folder counts by being there (its mtime moves when the case's own folder comes and goes)
            if {$st(type) eq "directory"} { dict set out $p dir; lappend todo $p } else { dict set out $p "$st(mtime) $st(size)" }
        }
    }
    return $out
}

cd $repo
set pass 0; set fail 0
foreach c [lsort [glob -nocomplain -directory $cases -type d *]] {
    set name [file tail $c]
    set cmd ""; set pat ""; set own ""; set patch ""
    foreach l [split [slurp $c/case.txt] \n] {
        regexp {^cmd (.*)$} $l -> cmd
        regexp {^pattern (.*)$} $l -> pat
        if {[regexp {^own (.*)$} $l -> o]} { set own [file join $repo $o] }
        if {[regexp {^patch (.*)$} $l -> pf]} { set patch [file join $c $pf] }
    }
    if {$cmd eq "" || $pat eq ""} { puts "FAIL $name: case.txt wants cmd and pattern"; incr fail; continue }
    if {$patch ne "" && $own eq ""} { puts "FAIL $name: a patch needs an own folder for the copy"; incr fail; continue }
    if {$own ne ""} { file delete -force $own }
    set before [snapshot]
    # a patched case runs in a copy of the repository inside its own folder (@TREE@)
    if {$patch ne ""} {
        set tree $own/tree
        tree_copy $tree
        set why [tree_header $patch]
        if {$why eq ""} { set why [tree_patch $tree $patch] }
        if {$why ne ""} { puts "FAIL $name: $why"; incr fail; continue }
        set cmd [string map [list @TREE@ $tree] $cmd]
    }
    set cmd [string map [list @CASE@ $c] $cmd]
    set rc [catch {exec {*}$cmd < /dev/null 2>@1} out]
    set after [snapshot]
    set touched {}
    dict for {p v} $after {
        if {$own ne "" && [string first $own/ $p/] == 0} continue
        # a folder above its own that the case had to make
        if {$own ne "" && $v eq "dir" && ![dict exists $before $p] && [string first $p/ $own/] == 0} continue
        if {![dict exists $before $p] || [dict get $before $p] ne $v} { lappend touched $p }
    }
    dict for {p v} $before {
        if {$own ne "" && [string first $own/ $p/] == 0} continue
        if {![dict exists $after $p]} { lappend touched "$p (removed)" }
    }
    set first [lindex [split [string trim $out] \n] 0]
    if {!$rc} { puts "FAIL $name: exit 0 on bad input"; incr fail } elseif {![regexp -- $pat $out]} {
        puts "FAIL $name: output does not say '$pat':\n$out"; incr fail
    } elseif {[llength $touched]} {
        puts "FAIL $name: touched run folders not its own: [join [lrange $touched 0 4] {, }]"; incr fail
    } else {
        puts "ok   badinput $name: [string range [lindex [regexp -inline -line -- ".*$pat.*" $out] 0] 0 150]"; incr pass
    }
    if {$own ne ""} { file delete -force $own }
}
puts "badinput: $pass passed, $fail failed"
exit [expr {$fail > 0}]
