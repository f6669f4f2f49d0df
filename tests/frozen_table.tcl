#!/usr/bin/env tclsh
# The freeze of the first milestone: the binding rows of spec/spec.tsv, the corners they name
# (spec/corners.tsv) and the Monte Carlo settings that define the binding yield row (spec/mc.tsv)
# never change again. The frozen copy is tests/cases/frozen/{binding,corners,mc}.tsv.
#   tclsh tests/frozen_table.tcl gen ?DIR?    write the frozen copy from the live tables
#   tclsh tests/frozen_table.tcl ?-spec F? ?-corners F? ?-mc F? ?-frozen DIR?
#       fail on any difference between the live tables and the frozen copy (one line each),
#       then run the planted cases DIR/planted/*/case.txt on scratch copies of the live tables
# Cells compare whitespace-trimmed; comments and non-binding rows of spec.tsv are free.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo flow spectab.tcl]
# the keys of spec/mc.tsv that the binding Monte Carlo row (mc_yield) is defined by
set MCKEYS {corner filter_f0_tol filter_q_lo filter_q_hi filter_f0_ref}

proc slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }
proc spit {p s} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $s; close $f }
proc rel {p} { set p [file normalize $p]; return [expr {[string match $::repo/* $p] ? [string range $p [string length $::repo/] end] : $p}] }
proc comment {l} { return [expr {[string trim $l] eq "" || [string index $l 0] eq "#"}] }

# the header cells of a table, as written (spectab::read then refuses any other header)
proc header {path} {
    if {![file readable $path]} { error "cannot read [rel $path]" }
    foreach l [split [slurp $path] \n] { if {![comment $l]} { return [split $l \t] } }
    error "[rel $path] has no header line"
}
# rows keyed by their first cell -> {dict-of-rows keys-met-twice}: a second row of one key
# would otherwise shadow the first
proc table {path cols} {
    set t {}; set twice {}
    foreach r [spectab::read $path $cols] {
        set d [lindex $r 1]; set k [dict get $d [lindex $cols 0]]
        if {[dict exists $t $k]} { lappend twice $k }
        dict set t $k $d
    }
    return [list $t $twice]
}
proc diffcells {var what fd ld} {
    upvar 1 $var out
    dict for {c v} $fd {
        set w [dict get $ld $c]
        if {$v ne $w} { lappend out "$what column $c: frozen '$v', live '$w'[expr {$c eq "kind" ? " (a frozen row stays binding)" : ""}]" }
    }
}

# live tables against the frozen copy -> {difference-lines {nbinding ncorners nmc}}
proc compare {spec corners mc frozen} {
    set out {}; set n {? ? ?}
    if {[catch {
        set cols [header $frozen/binding.tsv]
        lassign [table $frozen/binding.tsv $cols] fz
        lassign [table $spec $cols] lv twice
        foreach k $twice { lappend out "spec row $k: twice in [rel $spec]" }
        dict for {id fd} $fz {
            if {![dict exists $lv $id]} { lappend out "spec row $id: frozen binding row missing from [rel $spec]"; continue }
            diffcells out "spec row $id" $fd [dict get $lv $id]
        }
        dict for {id ld} $lv {
            if {[dict get $ld kind] eq "binding" && ![dict exists $fz $id]} { lappend out "spec row $id: binding row not in the frozen copy (added)" }
        }
        lset n 0 [dict size $fz]
    } err]} { lappend out $err }
    if {[catch {
        set cols [header $frozen/corners.tsv]
        lassign [table $frozen/corners.tsv $cols] fz
        lassign [table $corners $cols] lv twice
        foreach k $twice { lappend out "corner $k: twice in [rel $corners]" }
        dict for {k fd} $fz {
            if {![dict exists $lv $k]} { lappend out "corner $k: dropped from [rel $corners]"; continue }
            diffcells out "corner $k" $fd [dict get $lv $k]
        }
        dict for {k -} $lv { if {![dict exists $fz $k]} { lappend out "corner $k: not in the frozen copy (added)" } }
        # table order is the order of every corner list (make, datasheet)
        set fo [lmap k [dict keys $fz] { if {![dict exists $lv $k]} continue; set k }]
        set lo [lmap k [dict keys $lv] { if {![dict exists $fz $k]} continue; set k }]
        if {$fo ne $lo} { lappend out "corner order: frozen '$fo', live '$lo'" }
        lset n 1 [dict size $fz]
    } err]} { lappend out $err }
    if {[catch {
        set cols [header $frozen/mc.tsv]
        lassign [table $frozen/mc.tsv $cols] fz
        lassign [table $mc $cols] lv twice
        foreach k $twice { lappend out "mc key $k: twice in [rel $mc]" }
        dict for {k fd} $fz {
            if {![dict exists $lv $k]} { lappend out "mc key $k: dropped from [rel $mc]"; continue }
            diffcells out "mc key $k" $fd [dict get $lv $k]
        }
        # a defining key that was missing at the freeze would change the binding row's meaning
        foreach k $::MCKEYS {
            if {[dict exists $lv $k] && ![dict exists $fz $k]} { lappend out "mc key $k: defines the binding Monte Carlo row, not in the frozen copy (added)" }
        }
        lset n 2 [dict size $fz]
    } err]} { lappend out $err }
    return [list $out $n]
}

proc gen {dir spec corners mc} {
    set how "# generated by `tclsh tests/frozen_table.tcl gen` from"
    set never "frozen at the first milestone: never edit (tests/frozen_table.tcl fails on any change of the live table)"
    # spec.tsv: header and binding rows, verbatim
    set cols [header $spec]
    lassign [table $spec $cols] - twice
    if {$twice ne ""} { error "[rel $spec]: rows [join $twice { }] twice" }
    set lines [split [slurp $spec] \n]
    set t "$how spec/spec.tsv: its binding rows, $never\n[join $cols \t]\n"
    set nb 0
    foreach r [spectab::read $spec $cols] {
        if {[dict get [lindex $r 1] kind] eq "binding"} { append t [lindex $lines [lindex $r 0]-1]\n; incr nb }
    }
    spit $dir/binding.tsv $t
    # corners.tsv verbatim (spectab::corners refuses a malformed table)
    set nc [dict size [spectab::corners $corners]]
    spit $dir/corners.tsv "$how spec/corners.tsv, verbatim; $never\n[slurp $corners]"
    # mc.tsv: header and the keys that define the binding Monte Carlo row
    set cols [header $mc]
    lassign [table $mc $cols] m twice
    if {$twice ne ""} { error "[rel $mc]: keys [join $twice { }] twice" }
    set lines [split [slurp $mc] \n]
    set t "$how spec/mc.tsv: the settings of the binding Monte Carlo row, $never\n[join $cols \t]\n"
    set nm 0
    foreach r [spectab::read $mc $cols] {
        if {[dict get [lindex $r 1] key] in $::MCKEYS} { append t [lindex $lines [lindex $r 0]-1]\n; incr nm }
    }
    foreach k $::MCKEYS { if {![dict exists $m $k]} { puts "frozen-table gen: Monte Carlo key $k is not in [rel $mc]: left out of the freeze" } }
    spit $dir/mc.tsv $t
    return [list $nb $nc $nm]
}

# ---- planted cases: edits of scratch copies of the live tables, all values taken from them
# A row is named by its key or by a selector @COL=VALUE (the first row whose COL is VALUE) or
# @COL=VALUE:COL2 (... whose COL2 is also a nonzero number); a value @other is the first
# different value the column holds in another row.
proc hidx {lines} { set i 0; foreach l $lines { if {![comment $l]} { return $i }; incr i }; error "no header" }
proc rowsidx {lines} {
    set h [hidx $lines]; set out {}
    for {set i [expr {$h + 1}]} {$i < [llength $lines]} {incr i} { if {![comment [lindex $lines $i]]} { lappend out $i } }
    return $out
}
proc cell {lines i c} { return [string trim [lindex [split [lindex $lines $i] \t] $c]] }
proc col {lines name} {
    set c [lsearch -exact [lmap x [split [lindex $lines [hidx $lines]] \t] { string trim $x }] $name]
    if {$c < 0} { error "no column $name" }
    return $c
}
proc find {lines k} {
    if {[regexp {^@(\w+)=([^:]*)(?::(\w+))?$} $k -> c v c2]} {
        foreach i [rowsidx $lines] {
            if {[cell $lines $i [col $lines $c]] ne $v} continue
            if {$c2 ne ""} { set x [cell $lines $i [col $lines $c2]]; if {![string is double -strict $x] || $x == 0} continue }
            return $i
        }
        error "no row matches $k"
    }
    foreach i [rowsidx $lines] { if {[cell $lines $i 0] eq $k} { return $i } }
    error "no row $k"
}
proc edit {words} {
    upvar 1 subst subst
    set words [lassign $words verb]
    if {![regexp {^(spec|corner|mc)_(set|scale|append|pad|drop|add_copy|comment)$} $verb -> tb op]} { error "unknown edit $verb" }
    upvar 1 $tb lines
    if {$op eq "comment"} { lappend lines "# [join $words]"; return }
    # mc_set KEY VALUE, mc_scale KEY F: the value column
    if {$tb eq "mc" && $op in {set scale} && [llength $words] == 2} { set words [linsert $words 1 value] }
    set k [lindex $words 0]; set i [find $lines $k]
    set key [cell $lines $i 0]
    if {[string index $k 0] eq "@"} { dict set subst $k $key }
    set cells [split [lindex $lines $i] \t]
    switch $op {
        drop { set lines [lreplace $lines $i $i]; return }
        add_copy {
            set nk [lindex $words 1]
            if {[string index $nk 0] eq "@"} { set nk [cell $lines [find $lines $nk] 0] }
            set lines [linsert $lines $i+1 [join [lreplace $cells 0 0 $nk] \t]]; return
        }
    }
    lassign $words - cn a
    set c [col $lines $cn]; set old [lindex $cells $c]
    switch $op {
        set {
            if {$a eq "@other"} {
                foreach j [rowsidx $lines] { if {[cell $lines $j $c] ne [string trim $old]} { set a [cell $lines $j $c]; break } }
            }
            set new $a
        }
        scale {
            if {![string is double -strict [string trim $old]]} { error "$key $cn '$old' is no number" }
            set new [format %.9g [expr {$old * $a}]]
        }
        append { set new "$old$a" }
        pad { set new "  $old " }
    }
    # a planted edit that changes nothing would prove nothing
    if {$op ne "pad" ? [string trim $new] eq [string trim $old] : $new eq $old} { error "$verb $key $cn leaves '$old' as it is" }
    lset cells $c $new
    lset lines $i [join $cells \t]
}
proc regquote {s} { return [regsub -all {[][\\^$.|?*+(){}]} $s {\\&}] }

# run every planted case against the frozen copy -> number not caught
proc planted {frozen live} {
    set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] frozen_table.[pid]]
    set cases [lsort [glob -nocomplain -directory $frozen/planted -type d *]]
    set bad 0; set nexp {fail 0 pass 0}
    foreach cd $cases {
        set name [file tail $cd]
        set expect ""; set pats {}; set edits {}; set subst {}
        foreach l [split [slurp $cd/case.txt] \n] {
            if {[comment $l]} continue
            if {[regexp {^expect\s+(fail|pass)\s*$} $l -> expect]} continue
            if {[regexp {^pattern\s+(.*)$} $l -> p]} { lappend pats $p; continue }
            lappend edits $l
        }
        set spec [split [slurp [dict get $live spec]] \n]
        set corner [split [slurp [dict get $live corners]] \n]
        set mc [split [slurp [dict get $live mc]] \n]
        if {$expect eq "" || ![llength $edits] || [catch { foreach e $edits { edit $e } } err]} {
            puts "FAIL frozen-table planted $name: bad case.txt ([expr {$expect eq "" ? "no expect line" : ([llength $edits] ? $err : "no edit")}])"
            incr bad; continue
        }
        dict incr nexp $expect
        file delete -force $tmp; file mkdir $tmp
        spit $tmp/spec.tsv [join $spec \n]; spit $tmp/corners.tsv [join $corner \n]; spit $tmp/mc.tsv [join $mc \n]
        set out [lindex [compare $tmp/spec.tsv $tmp/corners.tsv $tmp/mc.tsv $frozen] 0]
        set got [expr {[llength $out] ? "fail" : "pass"}]
        set text [join $out \n]
        set miss {}
        set map [concat {*}[lmap k [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $subst]] { list $k [regquote [dict get $subst $k]] }]]
        foreach p $pats { if {![regexp -- [string map $map $p] $text]} { lappend miss [string map $map $p] } }
        if {$got ne $expect || [llength $miss]} {
            puts "FAIL frozen-table planted $name: expected $expect, got $got[expr {[llength $miss] ? ", pattern not printed: [join $miss { | }]" : ""}]"
            foreach l $out { puts "    $l" }
            incr bad
        }
    }
    file delete -force $tmp
    if {![dict get $nexp fail] || ![dict get $nexp pass]} { puts "FAIL frozen-table: [rel $frozen/planted] wants at least one fail and one pass case"; incr bad }
    return [list [llength $cases] $bad]
}

# ---- command line
set live [dict create spec $repo/spec/spec.tsv corners $repo/spec/corners.tsv mc $repo/spec/mc.tsv]
if {[lindex $argv 0] eq "gen"} {
    set dir [expr {[llength $argv] > 1 ? [lindex $argv 1] : "$here/cases/frozen"}]
    if {[catch { gen $dir [dict get $live spec] [dict get $live corners] [dict get $live mc] } n]} { puts "frozen-table gen: $n"; exit 1 }
    lassign $n nb nc nm
    puts "frozen-table: wrote $nb binding rows, $nc corners, $nm Monte Carlo settings to [rel $dir]"
    exit 0
}
set frozen $here/cases/frozen
foreach {o v} $argv {
    switch -- $o {
        -spec - -corners - -mc { dict set live [string range $o 1 end] $v }
        -frozen { set frozen $v }
        default { puts "usage: tclsh tests/frozen_table.tcl ?gen ?DIR?? | ?-spec F? ?-corners F? ?-mc F? ?-frozen DIR?"; exit 2 }
    }
}
lassign [compare [dict get $live spec] [dict get $live corners] [dict get $live mc] $frozen] out n
if {[llength $out]} {
    foreach l $out { puts "FAIL frozen-table: $l" }
    puts "frozen-table: [llength $out] difference[expr {[llength $out] == 1 ? "" : "s"}] from the frozen copy in [rel $frozen] (planted cases not run)"
    exit 1
}
lassign $n nb nc nm
puts "frozen-table: $nb binding rows, $nc corners, $nm Monte Carlo settings as frozen"
lassign [planted $frozen $live] ncase bad
if {$bad} { puts "frozen-table: $ncase planted cases, $bad NOT caught"; exit 1 }
puts "frozen-table: $ncase planted cases, all caught"
