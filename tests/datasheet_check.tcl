#!/usr/bin/env tclsh
# The datasheet says only what run/ holds. Makes a datasheet of run/ into run/datasheet_check/
# (no plots) and re-derives every min, typ and max from the meas.txt files itself: each value
# must be the one measured at the corner it names (to 1e-3 of it), the min must really be the
# lowest and the max the highest of the row's corners that were run, min <= typ <= max; the Monte
# Carlo line must be the summary of the run in run/, its yield recomputed here from mc_runs.dat,
# and so must each built filter's binding yield, whether or not its sheet still shows it. A file
# of run/ this needs and cannot find or read, and a line of a row or of a run file it cannot
# parse, fail. The sheet holds no date and no run time (`N s)`): committed docs change only when a
# figure does. Then the planted sheet faults of tests/cases/datasheet/*/case.txt (format in
# tests/cases/README.md), each applied to the sheet's text or to a view of run/.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo flow spectab.tcl]
source [file join $here tree.tcl]
proc slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }
proc bad {msg} { if {"FAIL datasheet: $msg" ni $::fails} { lappend ::fails "FAIL datasheet: $msg" } }
# key value file -> dict; a line that is not 'key number' (or a comment) fails
proc meas {f} {
    set d {}; set ln 0
    foreach l [split [slurp $f] \n] {
        incr ln
        if {[regexp {^\s*(#.*)?$} $l]} continue
        if {[catch {llength $l} n] || $n != 2 || ![string is double -strict [lindex $l 1]]} { bad "[rel $f] line $ln: unparsed line '$l'"; continue }
        dict set d {*}$l
    }
    return $d
}
# the data rows of a runs file (comments and blank lines skipped) with at least N numeric fields;
# any other line fails
proc datarows {f n} {
    set out {}; set ln 0
    foreach l [split [slurp $f] \n] {
        incr ln
        if {[regexp {^\s*(#.*)?$} $l]} continue
        if {[catch {llength $l} k] || $k < $n || [llength [lmap x [lrange $l 0 $n-1] { expr {[string is double -strict $x] ? [continue] : $x} }]]} { bad "[rel $f] line $ln: unparsed line '$l'"; continue }
        lappend out $l
    }
    return $out
}
proc rel {f} { string map [list $::run/ run/] $f }
# "243.4 uS" -> 2.434e-4, "0.02843 mm2" -> 2.843e-8, "-95.7 deg" -> -95.7
proc parse {t} {
    set t [string trim $t]
    if {![regexp {^([-+0-9.eE]+)\s*(\S*)$} $t -> n u]} { error "not a value: '$t'" }
    if {$u eq "mm2"} { return [expr {$n * 1e-6}] }
    set pf {G 1e9 M 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[string length $u] > 1 && [dict exists $pf [string index $u 0]] && $u ni {mm2 deg}} { return [expr {$n * [dict get $pf [string index $u 0]]}] }
    return $n
}
# the sheet's figure against run/'s: to 1e-3 of the larger
proc same {a b} { expr {abs($a - $b) <= 1e-3 * max(abs($a), abs($b)) + 1e-30} }

set run [file join $repo run]
set out [file join $run datasheet_check]
if {[catch {exec tclsh [file join $repo flow datasheet.tcl] -out $out -noplots 2>@1} msg]} { puts "FAIL datasheet: $msg"; exit 1 }
# both sheets (the cell, and the integrator with its Monte Carlo line), and each built filter's
# (flow/filtdoc.tcl, which also fails on a model miss with no cause)
set md "[slurp $out/gm_datasheet.md]\n[slurp $out/integ_datasheet.md]"
if {[catch {exec tclsh [file join $repo flow filtdoc.tcl] -out $out -noplots 2>@1} msg]} { puts "FAIL filter datasheets: $msg"; exit 1 }
foreach f [lsort [glob -nocomplain $out/filter_*_datasheet.md]] { append md "\n[slurp $f]" }
set spec {}
if {[catch { foreach r [spectab::read $repo/spec/spec.tsv {id block kind figure key corners unit specification lo hi reason}] { dict set spec [dict get [lindex $r 1] id] [dict values [lindex $r 1]] } } msg]} { puts "FAIL datasheet: $msg"; exit 1 }
set typ [spectab::typical]
set all [spectab::corner_names]
# the ROW regexp of a spec row's table line: id, corners run of all, min, typ, max
set ROW {^\| (\w+) \| .* \| (\d+) of (\d+) \| ([^|]*) \| ([^|]*) \| ([^|]*) \| [^|]* \| [^|]* \| [^|]* \|$}

# a row's values as run/ holds them: corner -> value
proc rowvals {id} {
    lassign [dict get $::spec $id] - block kind figure key corners
    set vals {}
    foreach c [expr {$corners eq "all" ? $::all : [split $corners ,]}] {
        foreach f [glob -nocomplain $::run/$block/*/$c/meas.txt] { set d [meas $f]; if {[dict exists $d $key]} { dict set vals $c [dict get $d $key] } }
    }
    return $vals
}
# one table row of the sheet against run/
proc check_row {l} {
    if {![regexp $::ROW $l -> id nrun nall mn ty mx]} { bad "unparsed row: '$l'"; return }
    set vals [rowvals $id]
    if {[dict size $vals] != $nrun} { bad "$id: says $nrun corners run, run/ holds [dict size $vals]"; return }
    if {$nrun == 0} return
    set lo [tcl::mathfunc::min {*}[dict values $vals]]; set hi [tcl::mathfunc::max {*}[dict values $vals]]
    foreach {what txt truth} [list min $mn $lo max $mx $hi] {
        if {![regexp {^(.*) \((\w+)\)$} $txt -> v c]} { bad "$id: $what '$txt' names no corner"; continue }
        incr ::n
        if {![dict exists $vals $c]} { bad "$id: $what from $c, which the row does not hold"; continue }
        if {[catch {parse $v} p]} { bad "$id: $what $p"; continue }
        if {![same $p [dict get $vals $c]]} { bad "$id: $what $v at $c, run/ says [dict get $vals $c]" }
        if {![same $p $truth]} { bad "$id: $what $v is not the $what ($truth) of the row" }
    }
    if {$ty ne "-"} {
        incr ::n
        if {[catch {parse $ty} p]} { bad "$id: typ $p"; return }
        if {![dict exists $vals $::typ] || ![same $p [dict get $vals $::typ]]} { bad "$id: typ $ty is not the value at $::typ" }
        if {$p < $lo - 1e-3 * abs($lo) || $p > $hi + 1e-3 * abs($hi)} { bad "$id: typ $ty outside min..max" }
    } elseif {$::typ in [dict keys $vals]} { bad "$id: typ missing though $::typ was run" }
}
# the integrator's Monte Carlo line against the run, its yield recomputed from the runs
proc check_integ_mc {md} {
    set mcc [dict get [spectab::mc] corner]
    set sf $::run/integ/integ_mc/mc/meas.txt
    foreach f [list $sf $::run/integ/integ_mc/$mcc/mc_runs.dat $::run/integ/integ_ac/$mcc/meas.txt] {
        if {![file exists $f]} { bad "Monte Carlo: no [rel $f]: the sheet's Monte Carlo line cannot be held against the run"; return }
    }
    set s [meas $sf]
    set rowsv [lmap r [datarows $::run/integ/integ_mc/$mcc/mc_runs.dat 2] { lindex $r 1 }]
    set nom [dict get [meas $::run/integ/integ_ac/$mcc/meas.txt] fu]
    set tol [dict get $s mc_tol]
    set good 0; foreach v $rowsv { if {abs($v / $nom - 1) <= $tol} { incr good } }
    if {![llength $rowsv]} { bad "Monte Carlo: no runs in [rel $::run/integ/integ_mc/$mcc/mc_runs.dat]"; return }
    set y [expr {double($good) / [llength $rowsv]}]
    if {![regexp {Monte Carlo \(mismatch, (\w+), (\d+) runs, fixed seeds (\d+)\.\.(\d+)\): f_u mean ([^,]+), sigma/mean ([0-9.]+) %, yield within \+/-([0-9.]+) % of the no-mismatch ([^:]+): ([0-9.]+)\.} $md -> c nr s1 s2 mean sig t nomt yt]} {
        bad "no Monte Carlo line"; return
    }
    incr ::n
    foreach {what a b} [list corner $c $mcc runs $nr [llength $rowsv] "first seed" $s1 [dict get $s mc_seed_first] "last seed" $s2 [expr {[dict get $s mc_seed_first] + [llength $rowsv] - 1}] \
            tolerance [expr {$t / 100.0}] $tol nominal [parse $nomt] $nom yield $yt $y] {
        if {$what eq "corner" ? $a ne $b : ![same $a $b]} { bad "Monte Carlo $what: $a in the sheet, $b from the run" }
    }
}
# each filter built in run/ (filt_ac at the typical corner): its sheet, and on it the binding yield,
# recomputed from mc_runs.dat (seed f0 q idd dcoff grow ...: the runs at spec/mc.tsv's bias) about
# spec/mc.tsv's f0 with its windows
proc check_filter_mc {md} {
    set mc [spectab::mc]; set mcc [dict get $mc corner]
    set sheets {}
    foreach sh [split [string map [list "\n# filter_" "\x01# filter_"] $md] \x01] {
        if {[regexp {^# (filter_\w+)[^\n]*: datasheet} $sh -> blk]} { dict set sheets $blk $sh }
    }
    foreach f [lsort [glob -nocomplain $::run/filter_*/filt_ac/$::typ/meas.txt]] {
        set blk [file tail [file dirname [file dirname [file dirname $f]]]]
        if {![dict exists $sheets $blk]} { bad "$blk: built in run/, but no sheet of it to hold" ; continue }
        incr ::n
        set dat $::run/$blk/filt_mc/$mcc/mc_runs.dat
        if {![file exists $dat]} { bad "$blk: no [rel $dat]: its binding Monte Carlo yield cannot be held"; continue }
        set good 0; set nr 0
        foreach r [datarows $dat 6] {
            incr nr
            lassign $r - f0 q - - gr
            if {abs($f0/[dict get $mc filter_f0_ref] - 1) <= [dict get $mc filter_f0_tol] && $q >= [dict get $mc filter_q_lo] && $q <= [dict get $mc filter_q_hi] && !$gr} { incr good }
        }
        if {![regexp {Yield \(the binding row[^)]*\): \*\*([0-9.]+)\*\*} [dict get $sheets $blk] -> y]} { bad "$blk: no binding Monte Carlo yield line to hold against mc_runs.dat"; continue }
        if {$nr == 0 || ![same $y [expr {double($good)/$nr}]]} { bad "$blk Monte Carlo yield: $y in the sheet, [expr {$nr ? double($good)/$nr : "no runs"}] from mc_runs.dat" }
    }
}
# -> list of FAIL lines for a sheet's text
proc check_sheet {md} {
    set ::fails {}
    foreach l [split $md \n] {
        # a line that starts like a spec row's must read as one
        if {[regexp {^\| (\w+) \|} $l -> id] && [dict exists $::spec $id]} { check_row $l }
    }
    foreach step {check_integ_mc check_filter_mc} { if {[catch {$step $md} err]} { bad "$step: cannot run: $err" } }
    # what differs run to run: a date, a tool's run time
    foreach {what re} {date {\m[0-9]{4}-[0-9]{2}-[0-9]{2}\M} "run time" {[0-9.]+ s\)}} {
        incr ::n
        if {[regexp -- $re $md hit]} { bad "a $what in the sheet: $hit" }
    }
    return $::fails
}
set n 0
set fails [check_sheet $md]
foreach f $fails { puts $f }
set bad [llength $fails]
set nfig $n

# ---- planted faults of the sheet, each applied to a copy of its text
# the first spec row of the sheet whose min is a number of sign SIGN (+ or -) -> {line id}
proc signed_row {m sign} {
    foreach l [split $m \n] {
        if {![regexp $::ROW $l -> id nrun - mn] || ![dict exists $::spec $id] || $nrun == 0} continue
        if {![regexp {^(.*) \((\w+)\)$} $mn -> v c] || [catch {parse $v} p]} continue
        if {($sign eq "-") == ($p < 0) && $p != 0} { return [list $l $id $c] }
    }
    error "no row whose min is of sign $sign"
}
# the row's min cell set to run/'s value at its corner times 1+F (more digits than the sheet prints)
proc off_by {m sign f} {
    lassign [signed_row $m $sign] l id c
    set v [dict get [rowvals $id] $c]
    regexp $::ROW $l -> - - - mn
    set nl [string map [list "| $mn |" "| [format %.12g [expr {$v * (1 + $f)}]] ($c) |"] $l]
    return [string map [list $l $nl] $m]
}
set ncase 0
foreach c [lsort [glob -nocomplain -directory $here/cases/datasheet -type d *]] {
    set m $md; set want ""; set pat ""; set view ""
    if {[catch {
        foreach l [split [slurp $c/case.txt] \n] {
            if {[regexp {^\s*(#.*)?$} $l]} continue
            if {[regexp {^expect (.*)$} $l -> pat]} { set want fail; continue }
            if {$l eq "expect_pass"} { set want pass; continue }
            if {[regexp {^swap_minmax (\w+)$} $l -> id]} {
                regsub "\\| $id \\|(\[^\n\]*?)\\| (\\d+ of \\d+) \\| (\[^|\]*) \\| (\[^|\]*) \\| (\[^|\]*) \\|" $m "| $id |\\1| \\2 | \\5 | \\4 | \\3 |" m
            } elseif {[regexp {^typ_from_max (\w+)$} $l -> id]} {
                regsub "\\| $id \\|(\[^\n\]*?)\\| (\\d+ of \\d+) \\| (\[^|\]*) \\| (\[^|\]*) \\| (\[^|\]*?) \\((\\w+)\\) \\|" $m "| $id |\\1| \\2 | \\3 | \\5 | \\5 (\\6) |" m
            } elseif {$l eq "date_head"} {
                # the head dated as it was, on today's date
                regsub {from run/\. } $m "from run/ on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. " m
            } elseif {$l eq "signoff_times"} {
                # the sign-off rows as the tools printed them, with their run times (run/integ/layout/good/*.out)
                foreach f [glob -nocomplain -directory $run/integ/layout/good *.out] {
                    foreach r [split [slurp $f] \n] {
                        set r [string map [list $repo/ {} | /] $r]
                        set t [regsub { \([0-9.]+ s\)} [regsub {; [0-9.]+ s\)} $r ")"] ""]
                        if {$t ne $r && [string first "| $t |" $m] >= 0} { set m [string map [list "| $t |" "| $r |"] $m] }
                    }
                }
            } elseif {[regexp {^mc_runs_times (\d+)$} $l -> k]} {
                regexp {(\d+) runs, fixed seeds (\d+)\.\.(\d+)\)} $m -> r s1 s2
                regsub {(\d+) runs, fixed seeds (\d+)\.\.(\d+)\)} $m "[expr {$r*$k}] runs, fixed seeds $s1..[expr {$s1 + $r*$k - 1}])" m
            } elseif {[regexp {^off_by ([-+]) (\S+)$} $l -> sign f]} {
                set m [off_by $m $sign $f]
            } elseif {[regexp {^sub (.*)$} $l -> a]} {
                lassign $a re rep
                if {![regsub -- $re $m $rep m]} { error "sub: no match for /$re/" }
            } elseif {[regexp {^drop_lines (.*)$} $l -> re]} {
                set m [join [lmap x [split $m \n] { expr {[regexp -- $re $x] ? [continue] : $x} }] \n]
            } elseif {[regexp {^run_(remove|garble) (\S+)$} $l -> how p]} {
                # the check reads a view of run/ in which the file P (@mc: the Monte Carlo corner, @typ: the
                # typical one) is gone or has a line no parser reads
                set p [string map [list @mc [dict get [spectab::mc] corner] @typ $typ] $p]
                set view $run/tests/datasheet_check/[file tail $c]
                run_view $run $view $p [expr {$how eq "remove" ? "" : "[slurp $run/$p]this line is no 'key value'\n"}] {tests}
            } else { error "unknown directive '$l'" }
        }
        if {$want eq ""} { error "no expect line" }
    } err]} { puts "FAIL datasheet case [file tail $c]: bad case.txt: $err"; incr bad; continue }
    set keep $run
    if {$view ne ""} { set run $view }
    set f [check_sheet $m]
    set run $keep
    if {$view ne ""} { file delete -force $view }
    incr ncase
    if {$m eq $md && $view eq ""} { puts "FAIL datasheet case [file tail $c]: the plant changed nothing"; incr bad
    } elseif {$want eq "pass"} {
        if {[llength $f]} { puts "FAIL datasheet case [file tail $c]: must pass, failed ([join $f {; }])"; incr bad } else { puts "ok   datasheet case [file tail $c]: passes" }
    } elseif {![llength $f] || ![regexp -- $pat [join $f \n]]} { puts "FAIL datasheet case [file tail $c]: not caught ([join $f {; }])"; incr bad
    } else { puts "ok   datasheet case [file tail $c]: [lindex [regexp -inline -line -- ".*$pat.*" [join $f \n]] 0]" }
}
if {$bad} { puts "datasheet_check: $bad failures"; exit 1 }
puts "datasheet_check: $nfig figures of the datasheet re-derived from run/, all agree; $ncase planted sheet cases behaved"
