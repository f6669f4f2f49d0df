# DELIBERATE TEST BUG (tests/fault.tcl runs it on a copy of the LVS netlist): MPR4P drawn 0.3u wide, the netlist says 0.3027u (+0.9 %): just inside netgen's 1 %, past KLayout's exact compare.
# Must be caught by KLayout LVS; netgen passes it (its tolerance).
source [file join [file dirname [info script]] netedit.tcl]
netedit_param [lindex $argv 0] MMPR4P w 0.3027u
