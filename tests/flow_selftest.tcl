# Planted faults of the flow itself: each must make its step fail.
#  - no kit: a bench and the netlister say nokit and stop non-zero
#  - a schematic whose symbol is missing: the netlister fails (xschem itself exits 0)
#  - flow/mc.tcl: a line of mc_runs.dat it cannot read, or a worst case over a column with a run
#    missing its number, fails; a run without a number is printed and counted outside the window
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
# a short form's run length is a prerequisite (run/param/NAME): a result of make test's length is
# out of date for make. The stamp is rewritten only when the value changes...
proc expect {name cond msg} {
    global pass fail
    if {$cond} { puts "ok   $name"; incr pass } else { puts "FAIL $name: $msg"; incr fail }
}
set st $root/run/param/SELFTEST_STAMP
file delete $st
proc stamp {v} { exec make -s -C $::root run/param/SELFTEST_STAMP SELFTEST_STAMP=$v 2>@1; file mtime $::st [expr {[clock seconds] - 100}] }
stamp 7
set t0 [file mtime $st]
exec make -s -C $root run/param/SELFTEST_STAMP SELFTEST_STAMP=7 2>@1
expect stamp_same [expr {[file mtime $st] == $t0}] "the stamp was rewritten for the same value"
exec make -s -C $root run/param/SELFTEST_STAMP SELFTEST_STAMP=8 2>@1
set h [open $st]; set v [string trim [read $h]]; close $h
expect stamp_changed [expr {[file mtime $st] > $t0 && $v eq "8"}] "a new value left the stamp at '$v'"
file delete $st
# ...and every length make test passes to ci-run (other than the corners and the filters, which
# select what runs and leave make the rest, and the Monte Carlo's runs, which always re-run) is one
# some rule depends on
catch {exec make -s -p -q -C $root print-TYP 2>/dev/null} db
set line ""; regexp {\$\(MAKE\) (?:-O )?(?:selftest )?ci-run ([^\n]*)} $db - line
set lens [lmap {- v} [regexp -all -inline {([A-Z_]+)=} $line] { if {$v in {CORNERS FILTERS MC_RUNS}} continue; set v }]
expect stamp_lengths [llength $lens] "make test's ci-run line not found in make's database, or it sets no run length"
foreach var $lens {
    expect stamp_$var [regexp -line "^run/\[^:\]*:.* run/param/${var}( |\$)" $db] "no rule depends on run/param/$var: make after make test keeps its short-form results"
}
# flow/mc.tcl on a copy of flow/ and spec/ with a planted mc_runs.dat: a line it cannot read fails the
# summary; a run without a number is said and counted outside the window; a worst case over a column
# with a run missing its number fails
proc expect_rc {name want pattern args} {
    global pass fail
    set rc [catch {exec {*}$args 2>@1} out]
    if {($want eq "fail") == ($rc != 0) && [regexp -- $pattern $out]} { puts "ok   $name: [lindex [regexp -inline -line -- ".*$pattern.*" $out] 0]"; incr pass; return 1 }
    puts "FAIL $name: wanted [expr {$want eq "fail" ? "a failure" : "exit 0"}] printing '$pattern', got exit [expr {$rc ? "non-zero" : 0}]: [string range $out 0 300]"; incr fail
    return 0
}
set mt $tmp/mctree
file mkdir $mt
foreach d {flow spec} { file copy $root/$d $mt/$d }
source $root/flow/spectab.tcl
set mcc [dict get [spectab::mc] corner]
proc mcdat {rows} {
    file mkdir $::mt/run/integ/integ_ac/$::mcc $::mt/run/integ/integ_mc/$::mcc
    set h [open $::mt/run/integ/integ_ac/$::mcc/meas.txt w]; puts $h "fu 1.0"; close $h
    set h [open $::mt/run/integ/integ_mc/$::mcc/mc_runs.dat w]; puts $h "# seed fu_Hz fu_slope_Hz\n[join $rows \n]"; close $h
}
set mccmd [list tclsh $mt/flow/mc.tcl integ integ_mc integ_ac $mcc fu integ_fu_tol]
mcdat {{1 1.0 1.0} {2} {3 1.0 1.0}}
expect_rc mc_unparsed_line fail {line 3: unparsed line '2'} {*}$mccmd
mcdat {{1 1.0 1.0} {2 nan 1.0} {3 1.0 1.0}}
if {[expect_rc mc_run_no_number pass {seed 2 gave 'nan', no number: counted outside the window} {*}$mccmd]} {
    set h [open $mt/run/integ/integ_mc/mc/meas.txt]; set m [read $h]; close $h
    expect mc_run_no_number_yield [regexp -line {^mc_yield 0\.666} $m] "the run without a number not counted as a miss: $m"
}
mcdat {{1 1.0 1.0} {2 1.0 failed} {3 1.0 1.0}}
expect_rc mc_extra_no_number fail {seed 2 has no number in column fu_slope_Hz} {*}$mccmd fu_slope_Hz:max:fu_slope_max
# read_meas (flow/common.tcl): one key and one value a line; a third word or an unbalanced brace
# fails the reader instead of being passed over, and a plain file reads whole
foreach {name text} {meas_extra_word "fu 2.2e6\nph_fu -93.1 deg\n" meas_brace "fu 2.2e6\nph_fu \{-93.1\n" meas_good "# a comment\nfu 2.2e6\n\nph_fu -93.1\n"} {
    set f $tmp/$name/meas.txt; file mkdir $tmp/$name; set h [open $f w]; puts -nonewline $h [subst -nocommands -novariables $text]; close $h
    set s $tmp/$name.tcl; set h [open $s w]; puts $h "source $root/flow/common.tcl; puts \[read_meas $f\]"; close $h
    set rc [catch {exec tclsh $s 2>@1} out]
    if {$name eq "meas_good"} {
        expect $name [expr {!$rc && $out eq "fu 2.2e6 ph_fu -93.1"}] "exit $rc: $out"
    } else {
        expect $name [expr {$rc && [regexp {not 'key value'} $out]}] "exit $rc: $out"
    }
}
puts "flow_selftest: $pass passed, $fail failed"
exit [expr {$fail > 0}]
