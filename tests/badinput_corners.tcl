# Read a corner table as every flow script does (flow/spectab.tcl); exit 2 with its message.
source [file join [file dirname [info script]] .. flow spectab.tcl]
if {[catch {spectab::corners [lindex $argv 0]} msg]} { puts $msg; exit 2 }
puts "corners: [dict keys $msg]"
