#!/usr/bin/env tclsh
# tests/short_selftest.tcl -- make test's short forms: flow/short.tcl (each short figure against the
# long one, spec/short.tsv) and flow/check.tcl -short (a key make alone measures) on committed cases.
#
# tests/cases/short/good/tree/ (a run tree: .gitignore leaves out folders named run) holds a tt_1v2
# run of both forms (long at <block>/<bench>/<corner>/, short under short/): meas.txt and form.txt of
# sim_C's sim_z, sim_tune, sim_osc and sim_FDNR's sim_osc. check/ holds a small spec table of their
# rows (with an empty unmet list and parts list) for the check cases, which see the short forms where
# make test writes them.
#
# Tolerance edges, from the live spec/short.tsv: for every rel and abs row whose key the good tree
# holds, the short figure set just past the tolerance on each side (the checker's own measure 1.01
# times the tolerance above and below the long one: must fail, naming that key alone) and just
# inside (0.99: must pass); a zero tolerance moves it by 1e-9 of it (at least 1e-9) for past and
# leaves it for inside. Then every short figure doubled (0 made 1): every held key must fail.
#
# Folder cases tests/cases/short/<name>/case.txt, one directive a line (Tcl words):
#   tool short | tool check ?-short?   what runs: flow/short.tcl on the scratch tree, or flow/check.tcl
#                                      on the short forms where make test puts them (-short: with the
#                                      scratch table, as make test)
#   expect pass|fail, pattern REGEX    the exit and what the output must hold
#   remove PATH | write PATH TEXT      a file or folder of the scratch run tree (PATH under run/ for
#                                      short, under the make-test tree for check) left out or written
#   meas_set PATH KEY VALUE | meas_drop PATH KEY   a key of a meas.txt set (added) or left out
#   table_sub REGEX REPLACEMENT | table_remove     the scratch copy of spec/short.tsv edited or gone
# Exit 1 when a case does not behave.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo flow spectab.tcl]
set cases [file join $here cases short]
# -good NAME: the good tree tests/cases/short/good/NAME (default tree); good/filt adds the baseline's
# filt_thd at tt_1v2 (both forms) to it, run by tests/misses.tsv's short_filt_doubled while that miss stands
set good tree
if {[llength $argv] == 2 && [lindex $argv 0] eq "-good" && [regexp {^[a-z]+$} [lindex $argv 1]]} { set good [lindex $argv 1] } elseif {[llength $argv]} { puts "usage: tclsh tests/short_selftest.tcl ?-good NAME?"; exit 2 }
if {![file isdirectory $cases/good/$good]} { puts "short_selftest: no good tree $cases/good/$good"; exit 2 }
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] short_selftest.[pid]]
proc slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }
proc spit {p s} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $s; close $f }
set npass 0; set nfail 0
proc verdict {ok name msg} {
    if {$ok} { incr ::npass; puts "ok   short $name" } else { incr ::nfail; puts "FAIL short $name: $msg" }
}

# a scratch copy: D/run (both forms), D/test (make test's tree: the short forms where make test
# writes them), D/short.tsv (the live table)
proc scratch {d} {
    file delete -force $d; file mkdir $d
    file copy $::cases/good/$::good $d/run
    file mkdir $d/test
    foreach b [glob -directory $d/run/short *] { file copy $b $d/test/[file tail $b] }
    file copy $::repo/spec/short.tsv $d/short.tsv
}
proc meas_edit {f key val} {
    set out {}; set done 0
    foreach l [split [string trimright [slurp $f] \n] \n] {
        if {[lindex $l 0] eq $key} { if {$val ne ""} { lappend out "$key $val" }; set done 1; continue }
        lappend out $l
    }
    if {!$done && $val ne ""} { lappend out "$key $val" }
    spit $f "[join $out \n]\n"
}
proc run_tool {d tool args} {
    if {$tool eq "short"} {
        set rc [catch {exec tclsh $::repo/flow/short.tcl -root $d/run -table $d/short.tsv 2>@1} out]
    } else {
        set sh [expr {"-short" in $args ? [list -short $d/short.tsv] : {}}]
        set c $::cases/check
        set rc [catch {exec tclsh $::repo/flow/check.tcl -root $d/test -spec $c/spec.tsv -unmet $c/unmet.tsv -parts $c/parts.tsv -corners tt_1v2 {*}$sh 2>@1} out]
    }
    return [list $rc $out]
}

# ---------------------------------------------------------------- the good tree
scratch $tmp/good
lassign [run_tool $tmp/good short] rc out
verdict [expr {$rc == 0 && [regexp {short: \d+ ok, 0 failed} $out]}] "good tree passes" $out
lassign [run_tool $tmp/good check -short] rc out
verdict [expr {$rc == 0 && [regexp {sim_C_ring +sim_C +make only \(long form\)} $out]}] "check -short: a make-only key absent prints and passes" $out

# ---------------------------------------------------------------- tolerance edges
# the pairs the good tree holds: run key long short
set pairs {}
foreach f [glob -directory $tmp/good/run/short */*/*/meas.txt] {
    set run [join [lrange [file split $f] end-3 end-1] /]
    set L {}; set S {}
    foreach l [split [slurp $tmp/good/run/$run/meas.txt] \n] { if {[llength $l] == 2 && ![string match #* $l]} { dict set L {*}$l } }
    foreach l [split [slurp $f] \n] { if {[llength $l] == 2 && ![string match #* $l]} { dict set S {*}$l } }
    dict for {k v} $S { if {[dict exists $L $k]} { lappend pairs [list $run $k [dict get $L $k] $v] } }
}
set tab {}
foreach r [spectab::short] { set d [lindex $r 1]; dict set tab [dict get $d bench]/[dict get $d key] [list [dict get $d kind] [dict get $d tol]] }
# the short figure at K times the tolerance off the long one A, above (+) or below (-)
proc planted {a kind tol k sign} {
    if {$tol == 0} { return [expr {$k > 1 ? $a + $sign*max(1e-9, 1e-9*abs($a)) : $a}] }
    if {$kind eq "abs"} { return [expr {$a + $sign*$k*$tol}] }
    # rel: |b| above |a| with |a-b|/|b| = k tol, or below with |a-b|/|a| = k tol (sign kept)
    set m [expr {$sign > 0 ? abs($a)/(1.0 - $k*$tol) : abs($a)*(1.0 - $k*$tol)}]
    return [expr {$a < 0 ? -$m : $m}]
}
set nedge 0
foreach p $pairs {
    lassign $p run key a b
    set bench [lindex [split $run /] 1]
    if {![dict exists $tab $bench/$key]} { verdict 0 "edge $run $key" "no row in spec/short.tsv"; continue }
    lassign [dict get $tab $bench/$key] kind tol
    if {$kind eq "makeonly"} continue
    if {$kind eq "rel" && $a == 0} continue
    foreach k {1.01 0.99} {
        foreach sign {1 -1} {
            set d $tmp/edge
            scratch $d
            meas_edit $d/run/short/$run/meas.txt $key [format %.17g [planted $a $kind $tol $k $sign]]
            lassign [run_tool $d short] rc out
            set nf [regexp -all -line {FAIL$} $out]
            set name "edge $run $key $kind $tol x[expr {$sign > 0 ? "+" : "-"}]$k"
            if {$k > 1} {
                verdict [expr {$rc == 1 && $nf == 1 && [regexp -line "^short [string map {/ /} $run] $key: .*FAIL\$" $out]}] "$name fails" $out
            } else {
                verdict [expr {$rc == 0}] "$name passes" $out
            }
            incr nedge
        }
    }
}
verdict [expr {$nedge >= 40}] "edges planted ($nedge)" "too few pairs held: the good tree lost its figures"
# every short figure doubled: every key held must fail
set d $tmp/double; scratch $d
set nheld 0
foreach p $pairs {
    lassign $p run key a b
    set bench [lindex [split $run /] 1]
    if {[lindex [dict get $tab $bench/$key] 0] eq "makeonly"} continue
    meas_edit $d/run/short/$run/meas.txt $key [expr {$b == 0 ? 1 : 2.0*$b}]
    incr nheld
}
lassign [run_tool $d short] rc out
verdict [expr {$rc == 1 && [regexp -all -line {FAIL$} $out] == $nheld}] "every short figure doubled: all $nheld fail" $out

# ---------------------------------------------------------------- folder cases
foreach cd [lsort [glob -nocomplain -directory $cases -type d *]] {
    set name [file tail $cd]
    if {$name in {good check}} continue
    if {![file exists $cd/case.txt]} { verdict 0 $name "no case.txt"; continue }
    set d $tmp/$name; scratch $d
    set tool ""; set targs {}; set expect ""; set pats {}; set bad ""
    foreach l [split [slurp $cd/case.txt] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set w [lassign $l verb]
        set base [expr {$tool eq "check" ? "$d/test" : "$d/run"}]
        switch -- $verb {
            tool { set targs [lassign $w tool] }
            expect { set expect [lindex $w 0] }
            pattern { lappend pats [string trim [string range $l 8 end]] }
            remove { if {![file exists $base/[lindex $w 0]]} { set bad "no [lindex $w 0] to remove" }; file delete -force $base/[lindex $w 0] }
            write { spit $base/[lindex $w 0] [lindex $w 1] }
            meas_set { meas_edit $base/[lindex $w 0] [lindex $w 1] [lindex $w 2] }
            meas_drop { meas_edit $base/[lindex $w 0] [lindex $w 1] "" }
            table_sub { set t [slurp $d/short.tsv]; if {![regsub -- [lindex $w 0] $t [lindex $w 1] t]} { set bad "table_sub: no match" }; spit $d/short.tsv $t }
            table_remove { file delete $d/short.tsv }
            default { set bad "unknown directive $verb" }
        }
    }
    if {$bad ne "" || $tool ni {short check} || $expect ni {pass fail} || ![llength $pats]} { verdict 0 $name "bad case.txt: $bad (tool '$tool', expect '$expect', [llength $pats] patterns)"; continue }
    lassign [run_tool $d $tool {*}$targs] rc out
    set miss [lmap p $pats { expr {[regexp -line -- $p $out] ? [continue] : $p} }]
    verdict [expr {($expect eq "pass") == ($rc == 0) && ![llength $miss]}] "$name ($tool, expect $expect)" "exit $rc, patterns not printed: [join $miss { | }]\n$out"
}
file delete -force $tmp
puts "short_selftest: $npass passed, $nfail failed"
exit [expr {$nfail > 0 || $npass == 0}]
