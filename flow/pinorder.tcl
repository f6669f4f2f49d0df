#!/usr/bin/env tclsh
# The extracted netlist's pins must be the schematic's pins, in the schematic's order:
# a bench instantiates the DUT by position, so a swapped pin re-simulates another circuit.
# usage: tclsh flow/pinorder.tcl <extracted.spice> <schematic_lvs.spice> <variant> [topcell]
# prints "PINS <variant>: ok (...)" or "PINS <variant>: FAIL extracted (...) schematic (...)";
# exit 0 only on ok.
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh flow/pinorder.tcl <extracted.spice> <schematic_lvs.spice> <variant> \[topcell\]"
    exit 2
}
lassign $argv ext sch variant top
if {$top eq ""} { set top integ }

source [file join [file dirname [info script]] spicepins.tcl]
foreach {what f} [list extracted $ext schematic $sch] {
    if {![file readable $f]} { puts "PINS $variant: FAIL (no $what netlist $f)"; exit 2 }
}
set got [subckt_pins $ext $top]
set want [subckt_pins $sch $top]
if {![llength $want]} { puts "PINS $variant: FAIL (no .subckt $top in schematic $sch)"; exit 1 }
if {![llength $got]} { puts "PINS $variant: FAIL (no .subckt $top in extracted $ext)"; exit 1 }
if {$got eq $want} {
    puts "PINS $variant: ok ($want)"
    exit 0
}
puts "PINS $variant: FAIL extracted ($got) schematic ($want)"
exit 1
