#!/usr/bin/env tclsh
# Every gate tested just past its limit.
# For every gating row of spec/spec.tsv (binding and issue rows with a bound) and each bound it
# has (lo, hi; hand:KEY*F bounds resolved from the hand fixture; == rows on both sides), at
# each corner the row names: one case just past the bound, which the checker must fail, and
# one just inside, which it must pass.
#   tclsh tests/gates.tcl gen DIR   write the cases, one file per row, to DIR
#   tclsh tests/gates.tcl           regenerate into a scratch folder, fail if tests/cases/gates/
#                                   differs (so no row comes without its cases), then run every
#                                   case through flow/check.tcl
# "Just": 0.01 in dB and deg rows, 0.001 in fractions, one count in count rows (inside = on the
# bound, which is inclusive), else 0.1 % of the bound.
set here  [file dirname [file normalize [info script]]]
set repo  [file dirname $here]
source [file join $repo flow spectab.tcl]
set spec  [file join $repo spec spec.tsv]
set handf [file join $here cases check good hand hand [spectab::typical] meas.txt]
set committed [file join $here cases gates]
set COLS {id block kind figure key corners unit specification lo hi reason}

proc slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }
proc spit {p s} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $s; close $f }
proc num {v} { return [format %.9g $v] }

set hand {}
foreach l [split [slurp $handf] \n] {
    if {[llength $l] == 2 && [string index $l 0] ne "#"} { dict set hand [lindex $l 0] [lindex $l 1] }
}
proc resolve {b} {
    if {$b eq "-"} { return - }
    if {[regexp {^hand:([A-Za-z0-9_]+)(?:\*(.*))?$} $b -> k f]} {
        if {![dict exists $::hand $k]} { error "hand value $k not in $::handf" }
        return [expr {[dict get $::hand $k] * ($f eq "" ? 1.0 : $f)}]
    }
    return $b
}
# {past inside} values for bound b on side (lo|hi)
proc around {b side unit} {
    set s [expr {$side eq "lo" ? -1.0 : 1.0}]
    switch -- $unit {
        dB - deg { set d 0.01 }
        fraction { set d 0.001 }
        count    { return [list [expr {$b + $s}] $b] }
        default  { set d [expr {$b == 0 ? 1e-12 : abs($b) * 1e-3}] }
    }
    return [list [expr {$b + $s*$d}] [expr {$b - $s*$d}]]
}

# spec rows (header, comments skipped) -> list of dicts
proc rows {} { lmap r [spectab::read $::spec $::COLS] { lindex $r 1 } }

proc gen {dir} {
    file delete -force $dir; file mkdir $dir
    set all [spectab::corner_names]
    set nrows 0; set ncases 0
    foreach r [rows] {
        dict with r {}
        if {$kind eq "stretch" || ($lo eq "-" && $hi eq "-")} continue
        set cl [expr {$corners eq "all" ? $all : [split $corners ,]}]
        set rlo [resolve $lo]; set rhi [resolve $hi]
        # the value every other corner of the case gets: inside both bounds
        if {$rlo ne "-" && $rhi ne "-"} { set fill [expr {($rlo + $rhi) / 2.0}] } elseif {$rlo ne "-"} {
            set fill [lindex [around $rlo lo $unit] 1] } else { set fill [lindex [around $rhi hi $unit] 1] }
        set t "# gate cases of spec row $id, made by tests/gates.tcl gen: do not edit, regenerate\n"
        append t "# block\t$block\n# key\t$key\n# unit\t$unit\n# lo\t$lo\t[num_or $rlo]\n# hi\t$hi\t[num_or $rhi]\n# fill\t[num $fill]\n"
        append t "corner\tside\texpect\tvalue\n"
        foreach c $cl {
            foreach side {lo hi} b [list $rlo $rhi] {
                if {$b eq "-"} continue
                lassign [around $b $side $unit] past inside
                append t "$c\t$side\tfail\t[num $past]\n$c\t$side\tpass\t[num $inside]\n"
                incr ncases 2
            }
        }
        spit [file join $dir $id.tsv] $t
        incr nrows
    }
    return [list $nrows $ncases]
}
proc num_or {v} { return [expr {$v eq "-" ? "-" : [num $v]}] }

if {[lindex $argv 0] eq "gen"} {
    lassign [gen [lindex $argv 1]] n m
    puts "gates: wrote $n rows, $m cases to [lindex $argv 1]"
    exit 0
}

# ---- test: committed cases == fresh generation, then every case through the checker
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gates.[pid]]
file delete -force $tmp
lassign [gen $tmp/fresh] nrows ncases
set bad 0
set fresh [lsort [glob -nocomplain -tails -directory $tmp/fresh *.tsv]]
set old   [lsort [glob -nocomplain -tails -directory $committed *.tsv]]
foreach f $fresh {
    if {$f ni $old} { puts "FAIL gates: no committed cases for row [file rootname $f] (run: tclsh tests/gates.tcl gen tests/cases/gates)"; incr bad; continue }
    if {[slurp $tmp/fresh/$f] ne [slurp $committed/$f]} { puts "FAIL gates: committed cases of [file rootname $f] differ from a fresh generation"; incr bad }
}
foreach f $old { if {$f ni $fresh} { puts "FAIL gates: committed cases for [file rootname $f], which is no gating row now"; incr bad } }
if {$bad} { exit 1 }

set check [file join $repo flow check.tcl]
set n 0; set caught 0
foreach f $fresh {
    set id [file rootname $f]
    set meta {}; set cases {}
    foreach l [split [slurp $committed/$f] \n] {
        if {[regexp {^# (\w+)\t(.*)$} $l -> k v]} { dict set meta $k $v; continue }
        if {$l eq "" || [string index $l 0] eq "#" || [string match corner\t* $l]} continue
        lappend cases [split $l \t]
    }
    # the row alone, no unmet list, no parts, the hand fixture
    set rowline ""
    foreach line [split [slurp $spec] \n] { if {[string match "$id\t*" $line]} { set rowline $line } }
    set row {}; foreach c $COLS v [split $rowline \t] { dict set row $c $v }
    set cl [expr {[dict get $row corners] eq "all" ? [spectab::corner_names] : [split [dict get $row corners] ,]}]
    foreach cs $cases {
        lassign $cs corner side expect value
        incr n
        set d $tmp/case
        file delete -force $d
        spit $d/spec.tsv "[join $COLS \t]\n$rowline\n"
        spit $d/unmet.tsv "id\tnote\n"
        spit $d/parts.tsv "id\tstatus\tevidence\twhat\tspecification\tnote\n"
        spit $d/run/hand/hand/[spectab::typical]/meas.txt [slurp $handf]
        foreach c $cl {
            set v [expr {$c eq $corner ? $value : [dict get $meta fill]}]
            spit $d/run/[dict get $meta block]/gate/$c/meas.txt "[dict get $meta key] $v\n"
        }
        set rc [catch {exec [info nameofexecutable] $check -root $d/run -spec $d/spec.tsv -unmet $d/unmet.tsv -parts $d/parts.tsv 2>@1} out]
        # the verdict on the row's line in the case corner's section
        set verdict ""
        if {[regexp "== corner $corner ==\n(.*?)(\n\n|\$)" $out -> sec]} {
            foreach l [split $sec \n] { if {[lindex $l 0] eq $id} { set verdict [expr {[string match *FAIL* $l] ? "fail" : ([string match *pass* $l] ? "pass" : "?")}] } }
        }
        set got [expr {$rc ? "fail" : "pass"}]
        if {$got eq $expect && $verdict eq $expect} { incr caught } else {
            puts "FAIL gate $id $corner $side: value $value should $expect, checker exit $rc, row verdict '$verdict'"
        }
    }
}
file delete -force $tmp
if {$caught != $n} { puts "gates: $nrows rows, $n cases, [expr {$n - $caught}] NOT caught"; exit 1 }
puts "gates: $nrows rows, $n cases, all caught"
