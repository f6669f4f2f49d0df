# The gm cell driven as the filters drive it (bench/gm_se.sp, modes se and bal): runs the bench at a
# corner with the steady-state bound of row gm_se_drift, then adds what is read off its curves:
#   se_v1pct, bal_v1pct  the input at 1 % THD of I(outp) in steady state, log-log on the curve
#                        (flow/dft.tcl crossing); the largest amplitude when 1 % is never reached
#                        (a lower bound, noted in meas.txt)
#   drift_max_pct        the largest |MODE_driftA_pct| of both curves (flow/dft.tcl largest_abs)
# Their second values come from the checker's DFT of the waveforms the bench wrote: each point's THD
# and its drift between the windows its xcheck.txt line names.
# usage: tclsh flow/gmse.tcl CORNER ?BLOCK NETLIST?   -> run/BLOCK/gm_se/CORNER/{meas,xcheck}.txt
#   BLOCK, NETLIST: another drawing of the cell (a block name of flow/bench.tcl and its netlist with
#   the subckt gm); default the schematic's, block gm
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] dft.tcl]
lassign $argv c block dut
if {[llength $argv] ni {1 3} || [catch {corner $c} msg]} { puts "usage: tclsh flow/gmse.tcl CORNER ?BLOCK NETLIST? ([expr {[llength $argv] in {1 3} ? $msg : {one corner}}])"; exit 2 }
set dopt {}
if {$block eq ""} { set block gm } else { set dopt [list -dut $dut] }
set tol [dict get [spectab::row gm_se_drift] hi]
if {![string is double -strict $tol]} { puts "gmse: row gm_se_drift has no upper bound ('$tol')"; exit 2 }
set rc [catch {exec tclsh $::root/flow/bench.tcl $block gm_se $c {*}$dopt -param drift_tol=$tol 2>@1} out]
puts $out
if {$rc} { exit 1 }
set dir $::root/run/$block/gm_se/$c
# the curve of MODE from meas dict M: {amplitude thd} sorted by amplitude
proc curve {m mode} {
    set pts {}
    dict for {k v} $m { if {[regexp "^${mode}_thd(\[0-9\]+)_pct\$" $k -> mv]} { lappend pts [list [expr {$mv*1e-3}] $v] } }
    if {[llength $pts] < 2} { error "fewer than two points on the $mode THD curve" }
    return [lsort -real -index 0 $pts]
}
if {[catch {
    set m [read_meas $dir/meas.txt]
    set add ""; set x ""
    foreach mode {se bal} {
        set pts [curve $m $mode]
        lassign [crossing [lmap p $pts {lindex $p 0}] [lmap p $pts {lindex $p 1}] 1.0] v1 flag
        if {$flag} { append add "# $mode: 1 % THD [expr {$flag > 0 ? {not reached: v1pct is the largest amplitude, a lower bound} : {passed at the smallest amplitude: v1pct is an upper bound}}]\n" }
        append add "${mode}_v1pct $v1\n"
        set pts2 {}
        foreach p $pts {
            set mv [expr {int(round([lindex $p 0]*1e3))}]
            lassign [xsecond $dir/xcheck.txt ${mode}_thd${mv}_pct] - wf fr t0 nper col nh
            lappend pts2 [list [lindex $p 0] [wave_thd $dir/$wf $fr $t0 $nper $col $nh]]
        }
        append x "${mode}_v1pct [lindex [crossing [lmap p $pts2 {lindex $p 0}] [lmap p $pts2 {lindex $p 1}] 1.0] 0]\n"
    }
    set ds [dict values [dict filter $m key *_drift*_pct]]
    if {![llength $ds]} { error "no MODE_driftA_pct figure" }
    set ds2 {}
    foreach k [dict keys [dict filter $m key *_drift*_pct]] {
        lassign [xsecond $dir/xcheck.txt $k] kind wf fr ta tb nper col
        if {$kind ne "@grow"} { error "second of $k is $kind, not @grow" }
        set w [read_wave $dir/$wf]; set tt [wave_col $w time $wf]; set yy [wave_col $w $col $wf]
        lappend ds2 [expr {100*([cabs [lindex [dft $tt $yy $fr $tb $nper 1] 0]]/[cabs [lindex [dft $tt $yy $fr $ta $nper 1] 0]] - 1)}]
    }
    append add "drift_max_pct [largest_abs $ds]\n"
    append x "drift_max_pct [largest_abs $ds2]\n"
} err]} {
    file delete -force $dir/meas.txt
    puts "gmse $c: the curves' figures failed: $err"; exit 1
}
set h [open $dir/meas.txt a]; puts -nonewline $h $add; close $h
set h [open $dir/xcheck.txt a]; puts -nonewline $h $x; close $h
puts "gmse $block/gm_se/$c: [string trim [string map {\n {, }} $add] {, }]"
