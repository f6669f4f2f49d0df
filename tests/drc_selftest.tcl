#!/usr/bin/env tclsh
# The DRC verdict cannot be fooled: each case of tests/cases/drc/ (see its README) edits a copy
# of the good layout's DRC run and flow/drc.tcl -verdict must give the expected verdict.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
proc slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }
proc spit {p s} { set f [open $p w]; puts -nonewline $f $s; close $f }
set src [file join $repo run integ layout good drc]
if {![file isdirectory $src]} { puts "drc_selftest: no $src (make signoff first)"; exit 2 }
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] drc_selftest.[pid]]
set pass 0; set fail 0
foreach c [lsort [glob -directory $here/cases/drc -type d *]] {
    set name [file tail $c]
    file delete -force $tmp; file copy $src $tmp
    set expect ""; set pat ""
    foreach l [split [slurp $c/case.txt] \n] {
        if {[regexp {^truncate_lyrdb (\d+)$} $l -> n]} {
            foreach f [glob $tmp/*.lyrdb] { set x [slurp $f]; spit $f [string range $x 0 end-$n] }
        } elseif {[regexp {^drop_line (.*)$} $l -> re]} {
            foreach f [glob $tmp/*.log] { spit $f [join [lsearch -all -inline -not -regexp [split [slurp $f] \n] $re] \n] }
        } elseif {[regexp {^add_item (\S+)$} $l -> cat]} {
            foreach f [glob $tmp/*_full.lyrdb] {
                set x [slurp $f]
                regsub {<items>} $x "<items>\n  <item>\n   <tags />\n   <category>'$cat'</category>\n   <cell>integ</cell>\n  </item>" x
                spit $f $x
            }
        }
        regexp {^expect (\S+)$} $l -> expect
        regexp {^pattern (.*)$} $l -> pat
    }
    set rc [catch {exec tclsh $repo/flow/drc.tcl -verdict $tmp $name 2>@1} out opts]
    regsub {\n?child process exited abnormally$} $out "" out
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    set got [dict get {0 pass 1 fail 2 incomplete} $code]
    if {$got eq $expect && [regexp -- $pat $out]} { puts "ok   drc verdict $name: [lindex [split $out \n] end]"; incr pass } else {
        puts "FAIL drc verdict $name: want $expect /$pat/, got $got:\n$out"; incr fail
    }
}
file delete -force $tmp
puts "drc_selftest: $pass passed, $fail failed"
exit [expr {$fail > 0}]
