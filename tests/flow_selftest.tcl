# Planted faults of the flow itself: each must make its step fail.
#  - no kit: a bench and the netlister say nokit and stop non-zero
#  - a schematic whose symbol is missing: the netlister fails (xschem itself exits 0)
set root [file normalize [file join [file dirname [info script]] ..]]
set pass 0; set fail 0
proc expect_fail {name pattern args} {
    global pass fail
    set rc [catch {exec {*}$args 2>@1} out]
    if {$rc && [regexp -- $pattern $out]} { puts "ok   $name"; incr pass } else { puts "FAIL $name: exit [expr {$rc?"non-zero":"0"}], output: [string range $out 0 300]"; incr fail }
}
set tmp [file join $root run selftest_flow]
file delete -force $tmp; file mkdir $tmp
set kitroot $::env(PDK_ROOT)
set ::env(PDK_ROOT) $tmp/nokit
expect_fail nokit_bench {nokit} tclsh $root/flow/bench.tcl gm gm_tune tt_1v2
expect_fail nokit_netlist {nokit} tclsh $root/flow/netlist.tcl $tmp/net
set ::env(PDK_ROOT) $kitroot
# copy the schematics and point integ at a symbol that does not exist
foreach d {cells/gm blocks/integ} { file mkdir $tmp/src/$d; foreach f [glob $root/$d/*.sch $root/$d/*.sym] { file copy $f $tmp/src/$d/ } }
set h [open $tmp/src/blocks/integ/integ.sch]; set t [read $h]; close $h
set t [string map {{C {gm.sym}} {C {gm_renamed_away.sym}}} $t]
set h [open $tmp/src/blocks/integ/integ.sch w]; puts -nonewline $h $t; close $h
expect_fail missing_symbol {IS MISSING} tclsh $root/flow/netlist.tcl $tmp/net $tmp/src
puts "flow_selftest: $pass passed, $fail failed"
exit [expr {$fail > 0}]
