# Print one setting from spec/ for the Makefile (which must not hold its own copy).
# usage: tclsh flow/specq.tcl corners ?all|ci|pex|typ?  |  typical  |  mc KEY
source [file join [file dirname [info script]] spectab.tcl]
lassign $argv what arg
if {[catch {
    switch -- $what {
        corners { puts [join [spectab::corner_names [expr {$arg eq "" ? "all" : $arg}]] " "] }
        typical { puts [spectab::typical] }
        mc      { set m [spectab::mc]; if {![dict exists $m $arg]} { error "spec: mc.tsv has no '$arg'" }; puts [dict get $m $arg] }
        default { error "usage: tclsh flow/specq.tcl corners ?all|ci|pex? | mc KEY" }
    }
} msg]} { puts stderr $msg; exit 2 }
