# DELIBERATE TEST BUG (tests/fault.tcl runs it on a copy of the LVS netlist): vin and vcm swapped in the netlist's .subckt integ line: the devices and nets still match by name.
# Must be caught by LVS (the port order against the symbol).
source [file join [file dirname [info script]] netedit.tcl]
netedit_swap_pins [lindex $argv 0] integ vin vcm
