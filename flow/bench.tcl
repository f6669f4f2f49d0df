# Run one ngspice bench in its own run folder.
# usage: tclsh flow/bench.tcl BLOCK BENCH CORNER ?-dut NETLIST? ?-param k=v ...?
#   BLOCK  names the run folder (run/BLOCK/BENCH/CORNER); the bench deck is bench/BENCH.sp
#   NETLIST defaults to run/netlist/<cell>.spice for the cell the deck instantiates.
# The deck writes `key value` lines to meas.txt; no meas.txt or an ngspice error fails.
source [file join [file dirname [info script]] common.tcl]
set kit [kit_check]
lassign $argv block bench cname
set dut ""; set params {}
foreach {k v} [lrange $argv 3 end] {
    switch -- $k { -dut { set dut [file normalize $v] } -param { lappend params $v } default { error "bad option $k" } }
}
lassign [corner $cname] mos cap vdd
set dir $::root/run/$block/$bench/$cname
file delete -force $dir; file mkdir $dir
file copy -force $kit/libs.tech/ngspice/.spiceinit $dir/.spiceinit
set deck [slurp $::root/bench/$bench.sp]
# mismatch benches ask for the _mismatch sections
if {[regexp {\* *mismatch} $deck]} { set mos ${mos}_mismatch; set cap ${cap}_mismatch }
if {$dut eq ""} {
    regexp {\* *dut: *(\S+)} $deck -> cell
    set dut $::root/run/netlist/$cell.spice
}
if {![file exists $dut]} { puts "bench $block/$bench/$cname: no netlist $dut"; exit 1 }
# the bias is the one the hand sizing picked (a -param ibias=... still overrides it)
set hand $::root/run/hand/hand/tt_1v2/meas.txt
if {[file exists $hand] && [dict exists [read_meas $hand] I0_hand]} {
    set params [linsert $params 0 "ibias=[dict get [read_meas $hand] I0_hand]"]
}
set inc ".lib cornerMOSlv.lib $mos\n.lib cornerCAP.lib $cap\n.param vsup=$vdd\n"
foreach p $params { append inc ".param $p\n" }
append inc ".include $dut\n"
spit $dir/corner.inc $inc
spit $dir/deck.sp $deck
set t0 [clock milliseconds]
cd $dir
set rc [catch {exec ngspice -b deck.sp > ngspice.log 2>@1} msg]
set dt [expr {([clock milliseconds]-$t0)/1000.0}]
set log [slurp ngspice.log]
# ngspice prints the one-period DFT (fourier) to a file: carry its THD into meas.txt
if {[file exists fourier.txt] && [regexp {THD: *([-0-9.eE+]+) *%} [slurp fourier.txt] -> thd]} {
    set h [open meas.txt a]; regexp {thd_key: *(\S+)} [slurp deck.sp] -> tkey
    if {![info exists tkey]} { set tkey thd_pct }
    puts $h "$tkey $thd"; close $h
}
if {$rc || [regexp -line {^(Error|ERROR)|fatal error|Simulation interrupted|doAnalyses: } $log] || ![file exists meas.txt] || [file size meas.txt]==0} {
    puts "bench $block/$bench/$cname: FAILED ($dt s), see run/$block/$bench/$cname/ngspice.log"
    puts [join [lrange [split $log \n] end-15 end] \n]
    exit 1
}
puts "bench $block/$bench/$cname: [llength [dict keys [read_meas meas.txt]]] figures in $dt s"
