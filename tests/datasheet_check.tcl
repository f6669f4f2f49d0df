#!/usr/bin/env tclsh
# The datasheet says only what run/ holds. Makes a datasheet of run/ into run/datasheet_check/
# (no plots) and re-derives every min, typ and max from the meas.txt files itself: each value
# must be the one measured at the corner it names, the min must really be the lowest and the
# max the highest of the row's corners that were run, min <= typ <= max; the Monte Carlo line
# must be the summary of the run in run/, its yield recomputed here from mc_runs.dat. The sheet
# holds no date and no run time (`N s)`): committed docs change only when a figure does.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo flow spectab.tcl]
proc slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }
proc meas {f} {
    set d {}
    foreach l [split [slurp $f] \n] { if {[llength $l] == 2 && [string index $l 0] ne "#"} { dict set d {*}$l } }
    return $d
}
# "243.4 uS" -> 2.434e-4, "0.02843 mm2" -> 2.843e-8, "-95.7 deg" -> -95.7
proc parse {t} {
    set t [string trim $t]
    if {![regexp {^([-+0-9.eE]+)\s*(\S*)$} $t -> n u]} { error "not a value: '$t'" }
    if {$u eq "mm2"} { return [expr {$n * 1e-6}] }
    set pf {G 1e9 M 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[string length $u] > 1 && [dict exists $pf [string index $u 0]] && $u ni {mm2 deg}} { return [expr {$n * [dict get $pf [string index $u 0]]}] }
    return $n
}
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
foreach l [split [slurp $repo/spec/spec.tsv] \n] { set c [split $l \t]; if {[llength $c] == 11} { dict set spec [lindex $c 0] $c } }
set typ [spectab::typical]
set all [spectab::corner_names]
# -> list of FAIL lines for a sheet's text
proc check_sheet {md} {
    global spec typ all run
    set ::fails {}
    foreach l [split $md \n] {
        if {![regexp {^\| (\w+) \| .* \| (\d+) of (\d+) \| ([^|]*) \| ([^|]*) \| ([^|]*) \| [^|]* \| [^|]* \| [^|]* \|$} $l -> id nrun nall mn ty mx]} continue
        if {![dict exists $spec $id]} continue
        lassign [dict get $spec $id] - block kind figure key corners
        set cl [expr {$corners eq "all" ? $all : [split $corners ,]}]
        # the row's values, read here from the meas files
        set vals {}
        foreach c $cl {
            foreach f [glob -nocomplain $run/$block/*/$c/meas.txt] { set d [meas $f]; if {[dict exists $d $key]} { dict set vals $c [dict get $d $key] } }
        }
        if {[dict size $vals] != $nrun} { lappend ::fails "FAIL datasheet $id: says $nrun corners run, run/ holds [dict size $vals]"; continue }
        if {$nrun == 0} continue
        set lo [tcl::mathfunc::min {*}[dict values $vals]]; set hi [tcl::mathfunc::max {*}[dict values $vals]]
        foreach {what txt truth} [list min $mn $lo max $mx $hi] {
            if {![regexp {^(.*) \((\w+)\)$} $txt -> v c]} { lappend ::fails "FAIL datasheet $id: $what '$txt' names no corner"; continue }
            incr ::n
            if {![dict exists $vals $c]} { lappend ::fails "FAIL datasheet $id: $what from $c, which the row does not hold"; continue }
            set p [parse $v]
            if {![same $p [dict get $vals $c]]} { lappend ::fails "FAIL datasheet $id: $what $v at $c, run/ says [dict get $vals $c]" }
            if {![same $p $truth]} { lappend ::fails "FAIL datasheet $id: $what $v is not the $what ($truth) of the row" }
        }
        if {$ty ne "-"} {
            incr ::n
            set p [parse $ty]
            if {![dict exists $vals $typ] || ![same $p [dict get $vals $typ]]} { lappend ::fails "FAIL datasheet $id: typ $ty is not the value at $typ" }
            if {$p < $lo - 1e-3 * abs($lo) || $p > $hi + 1e-3 * abs($hi)} { lappend ::fails "FAIL datasheet $id: typ $ty outside min..max" }
        } elseif {$typ in $cl && [dict exists $vals $typ]} { lappend ::fails "FAIL datasheet $id: typ missing though $typ was run" }
    }
    # the Monte Carlo line against the run, its yield recomputed from the runs
    set mc [spectab::mc]
    set mcc [dict get $mc corner]
    set sf $run/integ/integ_mc/mc/meas.txt
    if {[file exists $sf]} {
        set s [meas $sf]
        set rowsv {}
        foreach l [split [slurp $run/integ/integ_mc/$mcc/mc_runs.dat] \n] { if {[regexp {^\s*(\d+)\s+(\S+)} $l -> k v]} { lappend rowsv $v } }
        set nom [dict get [meas $run/integ/integ_ac/$mcc/meas.txt] fu]
        set tol [dict get $s mc_tol]
        set good 0; foreach v $rowsv { if {abs($v / $nom - 1) <= $tol} { incr good } }
        set y [expr {double($good) / [llength $rowsv]}]
        if {![regexp {Monte Carlo \(mismatch, (\w+), (\d+) runs, fixed seeds (\d+)\.\.(\d+)\): f_u mean ([^,]+), sigma/mean ([0-9.]+) %, yield within \+/-([0-9.]+) % of the no-mismatch ([^:]+): ([0-9.]+)\.} $md -> c nr s1 s2 mean sig t nomt yt]} {
            lappend ::fails "FAIL datasheet: no Monte Carlo line"
        } else {
            incr ::n
            foreach {what a b} [list corner $c $mcc runs $nr [llength $rowsv] "first seed" $s1 [dict get $s mc_seed_first] "last seed" $s2 [expr {[dict get $s mc_seed_first] + [llength $rowsv] - 1}] \
                    tolerance [expr {$t / 100.0}] $tol nominal [parse $nomt] $nom yield $yt $y] {
                if {$what eq "corner" ? $a ne $b : ![same $a $b]} { lappend ::fails "FAIL datasheet Monte Carlo $what: $a in the sheet, $b from the run" }
            }
        }
    }
    # each filter's Monte Carlo line: its binding yield recomputed from mc_runs.dat (seed f0 q idd
    # dcoff grow ...: the runs at spec/mc.tsv's bias) about spec/mc.tsv's f0 with its windows
    foreach sh [split [string map [list "\n# filter_" "\x01# filter_"] $md] \x01] {
        if {![regexp {^# (filter_\w+)[^\n]*: datasheet} $sh -> blk]} continue
        if {![regexp {Yield \(the binding row[^)]*\): \*\*([0-9.]+)\*\*} $sh -> y]} {
            if {[file exists $run/$blk/filt_mc/mc/meas.txt]} { lappend ::fails "FAIL datasheet $blk: no binding Monte Carlo yield line to hold against mc_runs.dat" }
            continue
        }
        incr ::n
        set f0r [dict get $mc filter_f0_ref]
        set good 0; set nr 0
        foreach l [split [slurp $run/$blk/filt_mc/$mcc/mc_runs.dat] \n] {
            if {![regexp {^\s*\d} $l]} continue
            incr nr
            lassign $l - f0 q - - gr
            if {abs($f0/$f0r - 1) <= [dict get $mc filter_f0_tol] && $q >= [dict get $mc filter_q_lo] && $q <= [dict get $mc filter_q_hi] && !$gr} { incr good }
        }
        if {$nr == 0 || ![same $y [expr {double($good)/$nr}]]} { lappend ::fails "FAIL datasheet $blk Monte Carlo yield: $y in the sheet, [expr {$nr ? double($good)/$nr : "no runs"}] from mc_runs.dat" }
    }
    # what differs run to run: a date, a tool's run time
    foreach {what re} {date {\m[0-9]{4}-[0-9]{2}-[0-9]{2}\M} "run time" {[0-9.]+ s\)}} {
        incr ::n
        if {[regexp -- $re $md hit]} { lappend ::fails "FAIL datasheet: a $what in the sheet: $hit" }
    }
    return $::fails
}
set n 0
set fails [check_sheet $md]
foreach f $fails { puts $f }
set bad [llength $fails]
set nfig $n
# planted faults of the sheet (tests/cases/datasheet/*/case.txt): each must be caught
set ncase 0
foreach c [lsort [glob -nocomplain -directory $here/cases/datasheet -type d *]] {
    set m $md
    foreach l [split [slurp $c/case.txt] \n] {
        if {[regexp {^swap_minmax (\w+)$} $l -> id]} {
            regsub "\\| $id \\|(\[^\n\]*?)\\| (\\d+ of \\d+) \\| (\[^|\]*) \\| (\[^|\]*) \\| (\[^|\]*) \\|" $m "| $id |\\1| \\2 | \\5 | \\4 | \\3 |" m
        }
        if {[regexp {^typ_from_max (\w+)$} $l -> id]} {
            regsub "\\| $id \\|(\[^\n\]*?)\\| (\\d+ of \\d+) \\| (\[^|\]*) \\| (\[^|\]*) \\| (\[^|\]*?) \\((\\w+)\\) \\|" $m "| $id |\\1| \\2 | \\3 | \\5 | \\5 (\\6) |" m
        }
        # the head dated as it was, on today's date
        if {$l eq "date_head"} { regsub {from run/\. } $m "from run/ on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. " m }
        # the sign-off rows as the tools printed them, with their run times (run/integ/layout/good/*.out)
        if {$l eq "signoff_times"} {
            foreach f [glob -nocomplain -directory $run/integ/layout/good *.out] {
                foreach r [split [slurp $f] \n] {
                    set r [string map [list $repo/ {} | /] $r]
                    set t [regsub { \([0-9.]+ s\)} [regsub {; [0-9.]+ s\)} $r ")"] ""]
                    if {$t ne $r && [string first "| $t |" $m] >= 0} { set m [string map [list "| $t |" "| $r |"] $m] }
                }
            }
        }
        if {[regexp {^mc_runs_times (\d+)$} $l -> k]} {
            regexp {(\d+) runs, fixed seeds (\d+)\.\.(\d+)\)} $m -> r s1 s2
            regsub {(\d+) runs, fixed seeds (\d+)\.\.(\d+)\)} $m "[expr {$r*$k}] runs, fixed seeds $s1..[expr {$s1 + $r*$k - 1}])" m
        }
    }
    set pat [lindex [regexp -inline -line {^expect (.*)$} [slurp $c/case.txt]] 1]
    set f [check_sheet $m]
    incr ncase
    if {$m eq $md} { puts "FAIL datasheet case [file tail $c]: the plant changed nothing"; incr bad
    } elseif {![llength $f] || ![regexp -- $pat [join $f \n]]} { puts "FAIL datasheet case [file tail $c]: not caught ([join $f {; }])"; incr bad
    } else { puts "ok   datasheet case [file tail $c]: [lindex $f 0]" }
}
if {$bad} { puts "datasheet_check: $bad failures"; exit 1 }
puts "datasheet_check: $nfig figures of the datasheet re-derived from run/, all agree; $ncase planted sheet faults caught"
