# DELIBERATE TEST BUG (tests/fault.tcl runs it on a copy of the LVS netlist): M3PA's finger 4u drawn, the netlist says 4.011u: 0.011 um past the finger check's 0.01 um (netgen's 1 % is 0.04 um).
# Must be caught by the finger check of conn (and KLayout LVS, exact).
source [file join [file dirname [info script]] netedit.tcl]
netedit_param [lindex $argv 0] MM3PA w 4.011u
