#!/usr/bin/env tclsh
# KLayout sign-off LVS (kit deck) of a GDS against an LVS netlist.
# usage: tclsh flow/lvs.tcl <gds> <netlist> <variant> [run_dir] [topcell]
#        tclsh flow/lvs.tcl -read <run_dir> <netlist> <variant> [topcell]   (verdict of a finished run)
# A match needs all of:
#   - the deck's "Congratulations! Netlists match" in its logs (run_lvs.py exits 0 even on a
#     mismatch) and no "don't match" or "ERROR : " there;
#   - a readable .lvsdb whose cross-reference pairs every circuit, device, net and pin as an
#     exact Match (the deck compares MOS W and L exactly and cap_cmim A/P to 1 %: a parameter
#     difference shows as MatchWithWarning and fails here), with at least one device pair (an
#     empty layout against an empty netlist is no match);
#   - the netlist's .subckt pins in the order of the cell's symbol (blocks/<top>/<top>.sym or
#     cells/<top>/<top>.sym): a bench instantiates the block by position, and the deck pairs
#     pins by name, so a swapped pair in the .subckt line would match there.
# prints "LVS <variant>: match" or "LVS <variant>: MISMATCH (...)"; exit 0 only on a match.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] spicepins.tcl]
set usage "tclsh flow/lvs.tcl <gds> <netlist> <variant> \[run_dir\] \[topcell\] | -read <run_dir> <netlist> <variant> \[topcell\]"
kit_check
if {[lindex $argv 0] eq "-read"} {
    if {[llength $argv] < 4} { puts stderr "usage: $usage"; exit 2 }
    lassign [lrange $argv 1 end] rundir net variant top
    if {$top eq ""} { set top integ }
    set rundir [file normalize $rundir]; set net [file normalize $net]
    set log [file join $rundir lvs_stdout.log]
    set dt 0
    if {![file isdirectory $rundir]} { puts "LVS $variant: MISMATCH (no run folder $rundir)"; exit 2 }
} else {
    lassign [deck_args $argv $usage lvs] gds net variant rundir top
    foreach f [list $gds $net] {
        if {![file exists $f]} { puts "LVS $variant: MISMATCH (missing input $f)"; exit 2 }
    }
    lassign [run_kit_deck lvs $rundir --layout=$gds --netlist=$net --topcell=$top] log dt
}

# the symbol's pin order: its `B 5` pin boxes, in file order (xschem's @pinlist)
proc symbol_pins {top} {
    foreach d [list $::root/blocks/$top $::root/cells/$top] {
        if {![file exists $d/$top.sym]} continue
        set pins {}
        foreach l [split [slurp $d/$top.sym] \n] {
            if {[regexp {^B 5 .*\{.*\mname=(\S+)} $l -> p]} { lappend pins [string trimright $p "\}"] }
        }
        return [list $d/$top.sym $pins]
    }
    return {}
}
set why {}
if {![file exists $net]} { puts "LVS $variant: MISMATCH (missing input $net)"; exit 2 }
set sym [symbol_pins $top]
set npins [subckt_pins $net $top]
if {![llength $sym]} {
    lappend why "no symbol for $top under blocks/ or cells/: the pin order cannot be checked"
} elseif {![llength [lindex $sym 1]]} {
    lappend why "no pins read from [lindex $sym 0]"
} elseif {$npins ne [lindex $sym 1]} {
    lappend why "port order: netlist .subckt $top ($npins), symbol ([lindex $sym 1])"
}

set txt ""
foreach f [lsort -unique [concat [list $log] [glob -nocomplain -directory $rundir *.log]]] {
    if {[file exists $f]} { append txt [slurp $f] }
}
if {$txt eq ""} { lappend why "no deck log in $rundir" }
set deckok [expr {[string first "Congratulations! Netlists match" $txt] >= 0}]
if {!$deckok} { lappend why "the deck's log has no match verdict" }
if {[regexp -nocase {netlists don't match|ERROR : } $txt]} { lappend why "the deck's log reports a mismatch or an error" }

# independent check of the cross-reference: every circuit, device (incl. W/L, A/P
# parameters), net and pin pair must be an exact Match, and devices must exist.
# Helper written into the run dir.
set diag [file join $rundir lvs_diag.py]
spit $diag {import sys
import klayout.db as db
l = db.LayoutVsSchematic()
try:
    l.read(sys.argv[1])
except Exception as e:
    print("  lvsdb unreadable: %s" % str(e).splitlines()[0])
    sys.exit(2)
x = l.xref()
if x is None:
    print("  lvsdb has no cross-reference")
    sys.exit(2)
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
ndev = 0
ncirc = 0
for cp in x.each_circuit_pair():
    ncirc += 1
    if cp.status() != M: bad += 1
    for dp in x.each_device_pair(cp):
        ndev += 1
        if dp.status() != M: bad += 1
    for npr in x.each_net_pair(cp):
        if npr.status() != M: bad += 1
    for pp in x.each_pin_pair(cp):
        if pp.status() != M: bad += 1
print("  xref: %d circuit pairs, %d device pairs, %d non-matching circuit/device/net/pin pairs (a parameter difference shows as MatchWithWarning and counts)" % (ncirc, ndev, bad))
if ncirc == 0 or ndev == 0:
    print("  xref: no %s compared" % ("circuits" if ncirc == 0 else "devices"))
    sys.exit(3)
sys.exit(1 if bad else 0)
}
set dbs [glob -nocomplain -directory $rundir *.lvsdb]
set diagtxt ""
if {[llength $dbs] != 1} {
    lappend why [expr {[llength $dbs] ? "[llength $dbs] .lvsdb files in $rundir" : "the deck wrote no .lvsdb"}]
} else {
    set rc [catch {exec [klayout_python] $diag [lindex $dbs 0]} d opts]
    set diagtxt [regsub {\n?child process exited abnormally} $d ""]
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] end]
        switch -- $code {
            1 { lappend why "the cross-reference has non-matching pairs" }
            3 { lappend why "the cross-reference pairs no devices" }
            default { lappend why "the .lvsdb could not be read" }
        }
    }
}
if {![llength $why]} {
    puts [format "LVS %s: match (%.1f s)" $variant $dt]
    exit 0
}
puts [format "LVS %s: MISMATCH (%.1f s; %s; see %s)" $variant $dt [join $why "; "] $rundir]
if {$diagtxt ne ""} { puts $diagtxt }
exit 1
