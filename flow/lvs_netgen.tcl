#!/usr/bin/env tclsh
# netgen LVS of the Magic-extracted netlist (the one that is re-simulated) against the schematic.
# usage: tclsh flow/lvs_netgen.tcl <extracted.spice> <schematic_lvs.spice> <variant> [rundir] [topcell]
#
# What is compared: the R+C netlist that the benches re-simulate, reduced to its devices:
# every parasitic R (extresist splits a net into out.t20, out.n3, ...) is shorted, i.e. its
# two nodes become one net named after the net's label, and every parasitic C is dropped.
# The devices, their W/L/area and their nets are then exactly those of the re-simulated
# file, so a match here is a match of that file, not of a second, C-only extraction.
# Plain R/C lines (two nodes and a value) are parasitics; the kit's devices come out as X.
#
# netgen prints "match uniquely" even when W or area differ, so property errors fail too; two pins
# joined by the extraction's R are a short and fail as well.
# prints "NETGEN <variant>: match" or "NETGEN <variant>: MISMATCH ..."; exit 0 only on match.
source [file join [file dirname [info script]] common.tcl]
lassign [deck_args $argv "tclsh flow/lvs_netgen.tcl <extracted.spice> <schematic_lvs.spice> <variant> \[rundir\] \[topcell\]" netgen] ext sch variant rundir top
set kit [kit_check]
set setup $kit/libs.tech/netgen/ihp-sg13g2_setup.tcl
foreach f [list $ext $sch $setup] {
    if {![file exists $f]} { puts "NETGEN $variant: MISMATCH (missing input $f)"; exit 2 }
}
file delete -force $rundir
file mkdir $rundir

# ---- the re-simulated netlist with parasitic R shorted and parasitic C dropped
set txt [slurp $ext]
regsub -all {\n\+} $txt " " txt
set lines [split $txt \n]
proc find {n} {
    while {[info exists ::up($n)] && $::up($n) ne $n} { set n $::up($n) }
    return $n
}
# a net keeps its label name: a plain name beats a Magic sub-node name (out.t20, vss.n3)
proc better {a b} {
    set da [expr {[string first . $a] >= 0}]; set db [expr {[string first . $b] >= 0}]
    if {$da != $db} { return [expr {$da ? $b : $a}] }
    return [expr {[string compare $a $b] <= 0 ? $a : $b}]
}
proc parasitic {l} {
    # R1 a b 12.3  /  C7 a b 0.1f  (no model name)
    return [expr {[regexp -nocase {^[rc]\S*\s+\S+\s+\S+\s+\S+\s*$} $l] && ![regexp {=} $l]}]
}
set nr 0; set nc 0
foreach l $lines {
    if {![parasitic $l]} continue
    lassign $l name a b
    if {[string match -nocase c* $name]} { incr nc; continue }
    incr nr
    foreach n [list $a $b] { if {![info exists up($n)]} { set up($n) $n } }
    set ra [find $a]; set rb [find $b]
    if {$ra ne $rb} {
        set w [better $ra $rb]
        set up($ra) $w; set up($rb) $w
    }
}
set out {}; set shorted {}
set insub 0
foreach l $lines {
    if {[parasitic $l]} continue
    set t [string trim $l]
    if {$t eq "" || [string index $t 0] eq "*"} { lappend out $l; continue }
    if {[regexp -nocase {^\.subckt} $t]} {
        # pins keep their names; a pin joined to another pin by R would be a short: say so
        set toks {}
        foreach x $t { lappend toks [expr {[info exists up($x)] ? [find $x] : $x}] }
        if {[llength [lsort -unique [lrange $toks 2 end]]] != [llength [lrange $toks 2 end]]} {
            lappend shorted "$t -> $toks"
        }
        lappend out [join $toks " "]
        continue
    }
    if {[regexp -nocase {^[xm]} $t]} {
        set toks {}
        foreach x $t {
            if {[string first = $x] < 0 && [info exists up($x)]} { set x [find $x] }
            lappend toks $x
        }
        # Magic writes the kit devices as X subckt calls, netgen reads an undefined subckt
        # with pins 1 2 3 4: give them the schematic's M/C form (same nodes and parameters)
        set model [lindex [lsearch -all -inline -not -regexp [lrange $toks 1 end] {=}] end]
        if {[string match -nocase x* $t]} {
            if {[string match sg13_*mos $model]} { lset toks 0 M[string range [lindex $toks 0] 1 end] }
            if {$model eq "cap_cmim"} { lset toks 0 C[string range [lindex $toks 0] 1 end] }
        }
        lappend out [join $toks " "]
        continue
    }
    lappend out $l
}
# nodes that carried no R (none in an R+C run, all in a C-only run) keep Magic's name
set view $rundir/[file rootname [file tail $ext]]_lvsview.spice
spit $view "[join $out \n]\n"

# ---- netgen
set report $rundir/comp.out
set t0 [clock milliseconds]
set rc [catch {exec netgen -batch lvs "$view $top" "$sch $top" $setup $report 2>@1} log]
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
spit $rundir/netgen.log $log
set rep [expr {[file exists $report] ? [slurp $report] : ""}]
set all "$log\n$rep"
set why {}
# two pins on one net through the extraction's R: a short, whatever netgen makes of the merged net
if {[llength $shorted]} { lappend why "pins shorted through parasitic R: [join $shorted {; }]" }
# a crash is a verdict of its own, not a mismatch read from a partial report
if {$rc && [regexp -line {^child killed.*$} $log crash]} { lappend why "netgen crashed ($crash)" }
if {[regexp {Netlists do not match} $all] || ![regexp {(Netlists|Circuits) match uniquely} $all]} { lappend why "netlists do not match" }
if {[regexp -nocase {property errors} $all]} { lappend why "property errors" }
if {[regexp {failed pin matching} $all]} { lappend why "pins do not match" }
if {$rc && ![llength $why]} { lappend why "netgen exited $rc" }
set info "$nr R shorted, $nc C dropped; [format %.1f $dt] s"
if {![llength $why]} {
    puts "NETGEN $variant: match ($info)"
    exit 0
}
puts "NETGEN $variant: MISMATCH ([join $why {; }]; $info; see $rundir/comp.out)"
# a few lines of netgen's own diagnosis
set n 0
foreach l [split $rep \n] {
    if {[regexp -nocase {mismatch|property|do not match|no matching|\(no matching} $l] && [incr n] <= 12} { puts "  $l" }
}
exit 1
