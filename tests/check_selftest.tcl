#!/usr/bin/env tclsh
# tests/check_selftest.tcl -- prove flow/check.tcl passes a good measurement
# tree and catches every planted fault.
#
# tests/cases/check/good/ is a measurement tree (DIR/<block>/<bench>/<corner>/meas.txt)
# in which every issue row is measured and met, the baseline filter's rows as a run left them, and
# the rivals' rows absent: every run here passes -unrun with the filters blocks/filters.tsv leaves out
# of make test (as make test's check does), unless a case says `unrun -`. Every other directory there holds a
# case.txt that derives one case from copies of that tree, spec/spec.tsv and
# spec/unmet.tsv:
#   expect pass|fail
#   pattern REGEX                         output must match (the fault is named)
#   scale BLOCK BENCH CORNER KEY F        multiply a measured value by F
#   put BLOCK BENCH CORNER KEY ID lo|hi F write KEY = F x the spec row ID's bound
#   drop BLOCK BENCH CORNER KEY           remove a measured key
#   dup BLOCK BENCH CORNER KEY BENCH2     report KEY also from bench BENCH2
#   spec_scale ID lo|hi F                 multiply a spec bound by F
#   spec_set ID COLUMN VALUE              overwrite a spec cell
#   unmet_drop ID / unmet_add ID          edit the unmet list
#   parts_set ID COLUMN VALUE             overwrite a cell of spec/parts.tsv (a copy)
#   parts_dup ID                          list part ID twice
#   parts missing|garble                  no parts table / its header garbled
#   runfile PATH                          write a file PATH under the tree (a part's run: evidence)
#   root missing|empty                    point the checker at no tree / an empty one
#   corners LIST                          pass -corners LIST (@ci: the ci corners, @typ: the typical one)
#   unrun BLOCKS                          pass -unrun BLOCKS (filters the run did not simulate; - none)
# No figure is written here: every planted value is derived from the tree or
# the table.

set here   [file dirname [file normalize [info script]]]
set repo   [file dirname $here]
set check  [file join $repo flow check.tcl]
set cases  [file join $here cases check]
set good   [file join $cases good]
source [file join $repo flow spectab.tcl]
set spec0  [file join $repo spec spec.tsv]
set unmet0 [file join $repo spec unmet.tsv]
set parts0 [file join $repo spec parts.tsv]
set tmp    [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] check_selftest.[pid]]
file delete -force $tmp
file mkdir $tmp

set npass 0
set nfail 0
proc ok   {name} { incr ::npass; puts "ok   $name" }
proc bad  {name why} { incr ::nfail; puts "FAIL $name: $why" }

proc slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }
proc spit {p s} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $s; close $f }

proc run_check {args} {
    set rc [catch {exec [info nameofexecutable] $::check {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [lindex [dict get $opts -errorcode] 0]
        if {$ec eq "CHILDSTATUS"} { set rc [lindex [dict get $opts -errorcode] 2] } else { set rc 99 }
    }
    return [list $rc $out]
}

# ---- table helpers (work on tab-separated text)
proc tsv_edit {text id col value} {
    set out {}; set hdr {}; set hit 0
    foreach line [split [string trimright $text \n] \n] {
        if {[string index $line 0] ne "#" && [string trim $line] ne ""} {
            set cells [split $line \t]
            if {$hdr eq ""} { set hdr $cells } elseif {[lindex $cells 0] eq $id} {
                set i [lsearch -exact $hdr $col]
                if {$i < 0} { error "no column $col" }
                set line [join [lreplace $cells $i $i $value] \t]; set hit 1
            }
        }
        lappend out $line
    }
    if {!$hit} { error "no row $id" }
    return "[join $out \n]\n"
}
proc tsv_get {text id col} {
    set hdr {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        set cells [split $line \t]
        if {$hdr eq ""} { set hdr $cells; continue }
        if {[lindex $cells 0] eq $id} { return [lindex $cells [lsearch -exact $hdr $col]] }
    }
    error "no row $id"
}
proc tsv_drop {text id} {
    set out {}; set hit 0
    foreach line [split [string trimright $text \n] \n] {
        if {[lindex [split $line \t] 0] eq $id} { set hit 1; continue }
        lappend out $line
    }
    if {!$hit} { error "no unmet row $id" }
    return "[join $out \n]\n"
}
# ---- meas.txt helpers
proc meas_path {root b bn c} { file join $root $b $bn $c meas.txt }
proc meas_get {root b bn c k} {
    foreach line [split [slurp [meas_path $root $b $bn $c]] \n] {
        if {[lindex $line 0] eq $k} { return [lindex $line 1] }
    }
    error "no key $k in $b/$bn/$c"
}
proc meas_set {root b bn c k v} {
    set p [meas_path $root $b $bn $c]
    set out {}; set hit 0
    if {[file exists $p]} {
        foreach line [split [string trimright [slurp $p] \n] \n] {
            if {[lindex $line 0] eq $k} { set line "$k $v"; set hit 1 }
            lappend out $line
        }
    }
    if {!$hit} { lappend out "$k $v" }
    spit $p "[join $out \n]\n"
}
proc meas_drop {root b bn c k} {
    set p [meas_path $root $b $bn $c]
    set out {}; set hit 0
    foreach line [split [string trimright [slurp $p] \n] \n] {
        if {[lindex $line 0] eq $k} { set hit 1; continue }
        lappend out $line
    }
    if {!$hit} { error "no key $k in $b/$bn/$c" }
    spit $p "[join $out \n]\n"
}

# ---- the good tree must pass, with every gated issue row passing and the
#      unmet list printed in full
set unmet_ids 0
foreach line [split [slurp $unmet0] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    incr unmet_ids
}
incr unmet_ids -1 ;# header
set unbuilt_ids 0
foreach line [split [slurp $parts0] \n] {
    if {[lindex [split $line \t] 1] eq "unbuilt"} { incr unbuilt_ids }
}
# the filters make test does not run (blocks/filters.tsv ci = no): not judged here, as under make test
set unrun0 [join [dict keys [dict filter [spectab::filters] script {b r} { expr {[dict get $r ci] eq "no"} }]] ,]
set cargs0 [expr {$unrun0 eq "" ? {} : [list -unrun $unrun0]}]
lassign [run_check -root $good {*}$cargs0] rc out
set name good
if {$rc != 0} {
    bad $name "checker exit $rc on the good tree:\n$out"
} elseif {![regexp {check: (\d+) passed, 0 failed} $out -> np] || $np == 0} {
    bad $name "no 'check: N passed, 0 failed' with N > 0"
} elseif {[regexp -line {^\S+\s.*\sFAIL(\s|$)} $out]} {
    bad $name "a FAIL line in a passing run"
} elseif {[llength [regexp -all -inline -line {\spass$} $out]] != $np} {
    bad $name "pass lines do not add up to the $np counted"
} elseif {![regexp "UNMET \\((\\d+) in all: $unmet_ids rows, $unbuilt_ids parts not built, (\\d+) stretch rows not measured\\)" $out -> nall nst]
          || $nall != $unmet_ids + $unbuilt_ids + $nst} {
    bad $name "unmet list not printed with its $unmet_ids rows and $unbuilt_ids unbuilt parts, adding up"
} elseif {![regexp -line {^  A_vnoise\tstretch row of filter_A, not measured} $out]} {
    bad $name "a stretch row of a filter this tree does not hold (A_vnoise) is not on the printed list"
} elseif {![regexp -line {^  A_layout\tnot built} $out]} {
    bad $name "an unbuilt part (A_layout) is not on the printed list"
} elseif {[regexp -line {^(gm|integ)\S*\s.*not measured} $out]} {
    bad $name "an issue row not measured in the good tree"
} else {
    ok $name
}

# ---- derived cases
foreach dir [lsort [glob -type d -directory $cases *]] {
    set name [file tail $dir]
    if {$name eq "good"} continue
    set cf [file join $dir case.txt]
    if {![file exists $cf]} { bad $name "no case.txt"; continue }
    set root [file join $tmp $name run]
    file mkdir [file dirname $root]
    file copy $good $root
    set spec [slurp $spec0]
    set unmet [slurp $unmet0]
    set parts [slurp $parts0]; set partsfile [file join $tmp $name parts.tsv]
    set expect ""; set patterns {}; set cargs $cargs0
    set err [catch {
        foreach line [split [slurp $cf] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            set a [lrange $line 1 end]
            switch -- [lindex $line 0] {
                expect  { set expect [lindex $a 0] }
                pattern { lappend patterns [lindex $a 0] }
                scale   { lassign $a b bn c k f
                          meas_set $root $b $bn $c $k [expr {[meas_get $root $b $bn $c $k] * $f}] }
                put     { lassign $a b bn c k id side f
                          set bnd [tsv_get $spec $id $side]
                          if {![string is double -strict $bnd]} { error "$id $side bound '$bnd' not a number" }
                          meas_set $root $b $bn $c $k [expr {$bnd * $f}] }
                drop    { lassign $a b bn c k; meas_drop $root $b $bn $c $k }
                dup     { lassign $a b bn c k bn2
                          meas_set $root $b $bn2 $c $k [meas_get $root $b $bn $c $k] }
                spec_scale { lassign $a id side f
                          set bnd [tsv_get $spec $id $side]
                          if {![string is double -strict $bnd]} { error "$id $side bound '$bnd' not a number" }
                          set spec [tsv_edit $spec $id $side [expr {$bnd * $f}]] }
                spec_set   { lassign $a id col v; set spec [tsv_edit $spec $id $col $v] }
                unmet_drop { set unmet [tsv_drop $unmet [lindex $a 0]] }
                unmet_add  { append unmet "[lindex $a 0]\tplanted\n" }
                parts_set  { lassign $a id col v; set parts [tsv_edit $parts $id $col $v] }
                parts_dup  { foreach l [split $parts \n] { if {[lindex [split $l \t] 0] eq [lindex $a 0]} { append parts $l\n } } }
                parts   { switch -- [lindex $a 0] {
                              missing { set partsfile [file join $tmp $name no_parts.tsv] }
                              garble  { set parts [regsub -line {^id\tstatus\t} $parts "id\tstate\t"] }
                              default { error "parts [lindex $a 0]?" } } }
                runfile { spit [file join $root [lindex $a 0]] "planted\n" }
                corners { set cl [string map [list @ci [join [spectab::corner_names ci] ,] @typ [spectab::typical]] [lindex $a 0]]
                          lappend cargs -corners $cl }
                unrun   { lappend cargs -unrun [lindex $a 0] }
                root    { file delete -force $root
                          if {[lindex $a 0] eq "empty"} { file mkdir $root } }
                default { error "unknown directive '[lindex $line 0]'" }
            }
        }
    } msg]
    if {$err} { bad $name "case.txt: $msg"; continue }
    if {$expect ni {pass fail}} { bad $name "case.txt has no 'expect pass|fail'"; continue }
    if {$expect eq "fail" && ![llength $patterns]} { bad $name "a fault case must name what catches it (pattern)"; continue }
    spit [file join $tmp $name spec.tsv] $spec
    spit [file join $tmp $name unmet.tsv] $unmet
    spit [file join $tmp $name parts.tsv] $parts
    lassign [run_check -root $root -spec [file join $tmp $name spec.tsv] -unmet [file join $tmp $name unmet.tsv] -parts $partsfile {*}$cargs] rc out
    set why ""
    if {$expect eq "pass" && $rc != 0} { set why "expected pass, exit $rc" }
    if {$expect eq "fail" && $rc != 1} { set why "planted fault not caught (exit $rc)" }
    if {$expect eq "fail" && $why eq "" && ![regexp {check: \d+ passed, [1-9]\d* failed} $out]} {
        set why "exit 1 without a failure count"
    }
    foreach p $patterns {
        if {$why eq "" && ![regexp -line -- $p $out]} { set why "output lacks /$p/" }
    }
    if {$why eq ""} { ok $name } else { bad $name "$why\n[join [lrange [split $out \n] 0 15] \n]" }
}

file delete -force $tmp
puts "check_selftest: $npass passed, $nfail failed"
exit [expr {$nfail > 0}]
