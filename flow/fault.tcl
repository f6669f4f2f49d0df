# A planted fault must be caught by its check, else this fails.
# usage: tclsh flow/fault.tcl FAULT STEP ?STEP that must still pass ...?
#   e.g. fault.tcl spacing drc;  fault.tcl ring_gap ring drc  (the gap must pass DRC: the
#   kit deck does not see it, which is why the ring check exists);
#   fault.tcl vss_via_cut conn drc lvs (substrate-joined: only the metal-only check sees it)
# cap_quarter is also extracted and re-simulated: the checker must then fail f_u at tt.
source [file join [file dirname [info script]] common.tcl]
kit_check
lassign $argv fault step
set clean [lrange $argv 2 end]
# every verdict line also goes to run/integ/layout/FAULT/fault.out (the datasheet reads it)
rename puts _puts
proc puts {args} {
    _puts {*}$args
    set msg [lindex $args end]
    if {[llength $args] == 1 && [regexp {^FAULT } $msg]} { set h [open $::root/run/integ/layout/$::fault/fault.out a]; _puts $h $msg; close $h }
}
set rc [catch {exec tclsh $::root/flow/layout.tcl $fault build $step 2>@1} out]
puts $out
if {!$rc} { puts "FAULT $fault: NOT CAUGHT by $step"; exit 1 }
if {$clean ne ""} {
    set rc2 [catch {exec tclsh $::root/flow/layout.tcl $fault {*}$clean 2>@1} out2]
    puts $out2
    if {$rc2} { puts "FAULT $fault: expected to pass $clean"; exit 1 }
}
if {$fault eq "cap_quarter"} {
    # the extracted faulty block, re-simulated at tt, held against the f_u row
    set dir $::root/run/integ/layout/$fault
    if {[catch {exec tclsh $::root/flow/layout.tcl $fault pex 2>@1} o]} { puts $o; puts "FAULT $fault: extraction failed"; exit 1 }
    if {[catch {exec tclsh $::root/flow/bench.tcl fault_cap_quarter integ_ac tt_1v2 -dut $dir/integ_pex.spice 2>@1} o]} { puts $o; exit 1 }
    set tree $::root/run/fault_check
    file delete -force $tree
    file mkdir $tree/hand/hand/tt_1v2 $tree/integ_pex/integ_ac/tt_1v2
    file copy $::root/run/hand/hand/tt_1v2/meas.txt $tree/hand/hand/tt_1v2/
    file copy $::root/run/fault_cap_quarter/integ_ac/tt_1v2/meas.txt $tree/integ_pex/integ_ac/tt_1v2/
    # only the f_u row of the extracted block is asked here
    set spec {}
    foreach l [split [slurp $::root/spec/spec.tsv] \n] {
        if {[regexp {^id\t} $l] || [regexp {^pex_fu_tt\t} $l]} { lappend spec $l }
    }
    spit $tree/spec.tsv [join $spec \n]\n
    spit $tree/unmet.tsv "id\tnote\n"
    set crc [catch {exec tclsh $::root/flow/check.tcl -root $tree -spec $tree/spec.tsv -unmet $tree/unmet.tsv -corners tt_1v2} cout]
    set fu [dict get [read_meas $tree/integ_pex/integ_ac/tt_1v2/meas.txt] fu]
    set hand [dict get [read_meas $tree/hand/hand/tt_1v2/meas.txt] fu_hand]
    puts [format "FAULT cap_quarter: extracted f_u = %.3g Hz, %.2f x the hand value" $fu [expr {$fu/$hand}]]
    if {!$crc} { puts $cout; puts "FAULT $fault: the checker did NOT catch f_u"; exit 1 }
    puts "FAULT $fault: checker fails pex_fu_tt (caught)"
}
puts "FAULT $fault: caught by $step"
