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
# a schematic ng change (M1A 3 -> 2 fingers, same w) passes LVS; the finger check must catch it
set t [string map {{name=M1A l=0.5u w=12u ng=3} {name=M1A l=0.5u w=12u ng=2}} [read [set h [open $root/cells/gm/gm.sch]]]][close $h]
set h [open $tmp/src/cells/gm/gm.sch w]; puts -nonewline $h $t; close $h
file copy -force $root/blocks/integ/integ.sch $tmp/src/blocks/integ/integ.sch
if {[catch {exec tclsh $root/flow/netlist.tcl $tmp/ng $tmp/src 2>@1} o]} { puts "FAIL ng_netlist: $o"; incr fail } else {
    # the good layout, built in a folder of its own (Magic reuses stale .mag files)
    file mkdir $tmp/lay; cd $tmp/lay
    set ::env(OUT) $tmp/lay/integ.gds; set ::env(FAULT) ""
    catch {exec magic -dnull -noconsole -rcfile $kitroot/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $root/blocks/integ/integ_layout.tcl}
    set py [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    expect_fail ng_change_conn {finger M1A: schematic ng=2} $py $root/flow/conncheck.py $tmp/lay/integ.gds $tmp/ng/integ_lvs.spice ng_change
}
puts "flow_selftest: $pass passed, $fail failed"
exit [expr {$fail > 0}]
