# DELIBERATE TEST BUG (tests/fault.tcl runs it on a copy of the LVS netlist): M3PA's finger 4u drawn, the netlist says 4.009u: 0.009 um, just inside the finger check's 0.01 um.
# Must pass the finger check of conn; KLayout LVS (exact) catches it.
source [file join [file dirname [info script]] netedit.tcl]
netedit_param [lindex $argv 0] MM3PA w 4.009u
