# DELIBERATE TEST BUG (tests/fault.tcl runs it on a copy of the LVS netlist): MPR4P drawn 0.3u wide, the netlist says 0.3003u (+0.1 %): just past KLayout's exact W compare, inside netgen's 1 % and the finger check's 0.01 um.
# Must be caught by KLayout LVS alone.
source [file join [file dirname [info script]] netedit.tcl]
netedit_param [lindex $argv 0] MMPR4P w 0.3003u
