# The extraction and its re-simulation twice on the same GDS, in two copies of the repository:
# the extracted netlists must hold the same devices and parasitics, and every figure of the
# re-simulated integrator (integ_ac at the typical corner) must agree to the precision the
# datasheet prints (4 significant digits), or within 2e-5 of the value where it sits on a rounding
# edge (same_figure, with its own cases first). A clean-clone run once wrote other extracted figures
# than the committed ones (pex_a0 45.30 against 45.31 dB); this holds the flow to one answer.
# Needs the good layout (make signoff). Runs in run/tests/pex_repeat/{a,b}/.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join [file dirname [info script]] tree.tcl]
kit_check
# the same figure twice: the same 4 printed digits, or within 2e-5 of the value. Magic numbers the
# extraction's sub-nodes differently run to run, so the matrix is ordered differently and a figure
# moves in its fifth digit (integ's a0 by 1e-5 of it); one on a rounding edge of the sheet's 4
# digits then prints either way
proc same_figure {x y} {
    expr {[format %.4g $x] eq [format %.4g $y] || abs($x - $y) <= 2e-5*max(abs($x), abs($y))}
}
# its cases: on the rounding edge inside 2e-5, and just past it, both orders; digits alike
foreach {x y want} {45.6753 45.6748 1  45.6748 45.6753 1  45.6753 45.6744 1  45.6753 45.6743 0  45.6743 45.6753 0  45.30 45.31 0  45.301 45.304 1} {
    if {[same_figure $x $y] != $want} { puts "FAIL pex_repeat: same_figure $x $y gave [same_figure $x $y], want $want"; exit 1 }
}
set gds $::root/run/integ/layout/good/integ.gds
if {![file exists $gds]} { puts "pex_repeat: no $gds (run make signoff first)"; exit 2 }
set top $::root/run/tests/pex_repeat
file delete -force $top
set c $::typ_corner
set fail 0
proc bad {msg} { puts "FAIL pex_repeat: $msg"; incr ::fail }
# Magic numbers the sub-nodes of a net (out.t20, vss.n3) and orders the elements differently from
# run to run, so the two netlists are compared as circuits: every device line on its nets' names
# (sub-node suffixes dropped), the parasitic C summed per pair of nets, the parasitic R summed per
# net, each to 4 significant digits; a line of another form fails
proc val {v} {
    if {![regexp -nocase {^([-+0-9.e]+)(meg|[fpnumk]?)$} $v -> x s]} { error "unparsed value $v" }
    return [expr {$x * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $s]]}]
}
proc base {n} { regsub {\.[tn][0-9]+$} $n {} }
proc body {f} {
    set txt [slurp $f]; regsub -all {\n\+} $txt " " txt
    set devs {}; set cs {}; set rs {}
    foreach l [split $txt \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*" || [regexp -nocase {^\.(subckt|ends|end)\M} $l]} continue
        switch -regexp -- $l {
            {^[Cc]\S*\s+\S+\s+\S+\s+\S+$} { lassign $l - a b v; set k [lsort [list [base $a] [base $b]]]; if {![dict exists $cs $k]} { dict set cs $k 0.0 }; dict set cs $k [expr {[dict get $cs $k] + [val $v]}] }
            {^[Rr]\S*\s+\S+\s+\S+\s+\S+$} { lassign $l - a b v; set k [base $a]; if {![dict exists $rs $k]} { dict set rs $k 0.0 }; dict set rs $k [expr {[dict get $rs $k] + [val $v]}] }
            {^[Xx]} { lappend devs [join [lmap x [lrange $l 1 end] { expr {[string first = $x] >= 0 ? $x : [base $x]} }] " "] }
            default { error "unparsed line: $l" }
        }
    }
    set out [lsort $devs]
    foreach k [lsort [dict keys $cs]] { lappend out "C $k [format %.4g [dict get $cs $k]]" }
    foreach k [lsort [dict keys $rs]] { lappend out "R $k [format %.4g [dict get $rs $k]]" }
    return $out
}
foreach v {a b} {
    set tree $top/$v
    tree_copy $tree
    tree_netlists $tree
    file mkdir $tree/run/integ/layout/rep
    file copy $gds $tree/run/integ/layout/rep/integ.gds
    if {[catch {exec tclsh $tree/flow/layout.tcl rep pex < /dev/null 2>@1} out]} { bad "extraction $v failed: [lindex [split $out \n] end]"; continue }
    set net($v) $tree/run/integ/layout/rep/integ_pex.spice
    if {[catch {exec tclsh $tree/flow/bench.tcl integ_pex integ_ac $c -dut $net($v) < /dev/null 2>@1} out]} { bad "re-simulation $v failed: [lindex [split $out \n] end]"; continue }
    set m($v) [read_meas $tree/run/integ_pex/integ_ac/$c/meas.txt]
}
if {$fail} { exit 1 }
if {[catch {body $net(a)} ba] || [catch {body $net(b)} bb]} { bad "netlist: [expr {[info exists bb] ? $bb : $ba}]"; exit 1 }
if {$ba ne $bb} {
    set d 0; foreach x $ba y $bb { if {$x ne $y} { incr d; if {$d <= 5} { puts "  a: $x\n  b: $y" } } }
    bad "the two extractions differ in $d of [llength $ba] devices and per-net parasitics"
} else { puts "ok   pex_repeat: the two extractions hold the same [llength $ba] devices and per-net parasitics (sub-node names and order aside)" }
set keys [dict keys $m(a)]
if {![llength $keys]} { bad "no figures in the first re-simulation" }
foreach k $keys {
    if {![dict exists $m(b) $k]} { bad "$k missing from the second re-simulation"; continue }
    set x [dict get $m(a) $k]; set y [dict get $m(b) $k]
    if {![string is double -strict $x] || ![string is double -strict $y]} { bad "$k: unparsed ($x, $y)"; continue }
    if {![same_figure $x $y]} { bad "$k: [format %.6g $x] against [format %.6g $y] (the sheet's 4 digits differ, by more than 2e-5 of the value)" } else {
        puts "ok   pex_repeat: $k [format %.6g $x] twice (to [format %.3g [expr {abs($x - $y)}]])"
    }
}
puts "pex_repeat: [expr {$fail ? "$fail failed" : "the extraction and its figures agree run to run"}]"
exit [expr {$fail > 0}]
