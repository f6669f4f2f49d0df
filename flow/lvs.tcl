#!/usr/bin/env tclsh
# KLayout sign-off LVS (kit deck) of a GDS against an LVS netlist.
# usage: tclsh flow/lvs.tcl <gds> <netlist> <variant> [run_dir] [topcell]
# Passes only on "Congratulations! Netlists match" in the deck's log (run_lvs.py
# exits 0 even on mismatch). The deck compares MOS W and L and cap_cmim A/P;
# parameter mismatches make the comparison fail, so they fail here too.
# prints "LVS <variant>: match" or "LVS <variant>: MISMATCH"; exit 0 only on match.
source [file join [file dirname [info script]] common.tcl]
lassign [deck_args $argv "tclsh flow/lvs.tcl <gds> <netlist> <variant> \[run_dir\] \[topcell\]" lvs] gds net variant rundir top
kit_check
foreach f [list $gds $net] {
    if {![file exists $f]} { puts "LVS $variant: MISMATCH (missing input $f)"; exit 2 }
}
lassign [run_kit_deck lvs $rundir --layout=$gds --netlist=$net --topcell=$top] log dt
set txt ""
foreach f [concat [list $log] [glob -nocomplain -directory $rundir *.log]] {
    set h [open $f]; append txt [read $h]; close $h
}
# independent check of the cross-reference: every circuit, device (incl. W/L, A/P
# parameters: a parameter difference shows as MatchWithWarning), net and pin pair
# must be an exact Match. Helper written into the run dir.
set diag [file join $rundir lvs_diag.py]
set h [open $diag w]
puts $h {import sys
import klayout.db as db
l = db.LayoutVsSchematic(); l.read(sys.argv[1]); x = l.xref()
M = db.NetlistCrossReference.Match
for cp in x.each_circuit_pair():
    print("  circuit %s/%s: %s" % (cp.first().name if cp.first() else "-", cp.second().name if cp.second() else "-", cp.status()))
    for dp in x.each_device_pair(cp):
        if dp.status() != M:
            a, b = dp.first(), dp.second()
            def desc(d):
                if d is None: return "-"
                ps = ",".join("%s=%.4g" % (p.name, d.parameter(p.name)) for p in d.device_class().parameter_definitions() if p.name in ("W","L","A","P","w","l","m"))
                return "%s %s (%s)" % (d.device_class().name, d.expanded_name(), ps)
            print("    device %s: layout %s | schematic %s" % (dp.status(), desc(a), desc(b)))
    for npr in x.each_net_pair(cp):
        if npr.status() != M:
            print("    net %s: layout %s | schematic %s" % (npr.status(), npr.first().name if npr.first() else "-", npr.second().name if npr.second() else "-"))
bad = 0
for cp in x.each_circuit_pair():
    if cp.status() != M: bad += 1
    for dp in x.each_device_pair(cp):
        if dp.status() != M: bad += 1
    for npr in x.each_net_pair(cp):
        if npr.status() != M: bad += 1
    for pp in x.each_pin_pair(cp):
        if pp.status() != M: bad += 1
print("  xref: %d non-matching circuit/device/net/pin pairs (a parameter difference shows as MatchWithWarning and counts)" % bad)
sys.exit(1 if bad else 0)
}
close $h
set xbad 0
foreach db [glob -nocomplain -directory $rundir *.lvsdb] {
    if {[catch {exec [klayout_python] $diag $db} d]} { set xbad 1 }
    set diagtxt [regsub {\n?child process exited abnormally} $d ""]
}
if {![info exists diagtxt]} { set diagtxt "" }
set ok [expr {[string first "Congratulations! Netlists match" $txt] >= 0}]
set deckok $ok
if {$xbad} { set ok 0 }
if {[regexp -nocase {netlists don't match|ERROR : } $txt]} { set ok 0 }
if {[llength [glob -nocomplain -directory $rundir *.lvsdb]] == 0} {
    puts "LVS $variant: MISMATCH (deck did not produce a .lvsdb; see $log)"
    exit 2
}
if {$ok} {
    puts [format "LVS %s: match (%.1f s)" $variant $dt]
    exit 0
}
puts [format "LVS %s: MISMATCH (%.1f s; deck says %s; see %s)" $variant $dt [expr {$deckok ? "match" : "no match"}] $rundir]
puts $diagtxt
exit 1
