# Netlist the schematics with xschem in batch: simulation netlists (subckt libraries)
# and the LVS netlist (M/C prefixes, .subckt with PININFO). A missing symbol fails.
# usage: tclsh flow/netlist.tcl OUTDIR ?SRCROOT?   (SRCROOT: where cells/ and blocks/ are; default the repo)
source [file join [file dirname [info script]] common.tcl]
set kit [kit_check]
set out [file normalize [lindex $argv 0]]
set src [expr {[llength $argv] > 1 ? [file normalize [lindex $argv 1]] : $::root}]
file mkdir $out
set rc $kit/libs.tech/xschem/xschemrc
# xschem resolves gm.sym from the schematic's folder: netlist from a staging copy
set stage $out/stage
file delete -force $stage; file mkdir $stage
# xschem writes ~/.xschem (recent_files, a copy of its rc) and reads it back at start: each run
# gets a HOME of its own in its staging folder, so that netlists made side by side (make -j: a
# planted fault's patched schematics, tests/flow_selftest.tcl, make netlist) share no file, and a
# user's ~/.xschem takes no part in the netlists
set ::env(HOME) $stage/home
file mkdir $::env(HOME)
# every cell and block with a schematic: cells/gm, blocks/<name>/<name>.sch
set cells {gm}
foreach d [lsort [glob -nocomplain -directory $src/blocks -type d *]] {
    set b [file tail $d]
    if {[file exists $d/$b.sch]} { lappend cells $b }
}
foreach c $cells {
    set d [expr {$c eq "gm" ? "$src/cells/gm" : "$src/blocks/$c"}]
    foreach ext {sch sym} { file copy -force $d/$c.$ext $stage/ }
}
proc xs {sch name args} {
    global rc stage out
    cd $stage
    set cmd [list xschem -n -s -q -x --rcfile $rc {*}$args -o $out -N $name $stage/$sch]
    if {[catch {exec {*}$cmd 2>@1} msg]} { puts "xschem failed on $sch: $msg"; exit 1 }
    set txt [slurp $out/$name]
    if {[string match "*IS MISSING*" $txt]} { puts "netlist $name: a symbol IS MISSING"; exit 1 }
    return $txt
}
foreach cell $cells {
    set txt [xs $cell.sch $cell.spice]
    # xschem comments out the top .subckt of a simulation netlist: restore it as a library
    regsub -all -line {^\*\*(\.subckt|\.ends)} $txt {\1} txt
    spit $out/$cell.spice $txt
    xs $cell.sch ${cell}_lvs.spice --tcl {set lvs_netlist 1}
    puts "netlist $cell: [regexp -all -line {^[XMC]\S+ } $txt] instances -> $out/$cell.spice, ${cell}_lvs.spice"
}
