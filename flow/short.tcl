#!/usr/bin/env tclsh
# flow/short.tcl -- make test's short forms against make's long forms: every figure of each short
# run held against the long run of the same block, bench and corner, with spec/short.tsv's tolerance.
#
# usage: tclsh flow/short.tcl ?-root DIR? ?-table FILE?
#   DIR    run tree (default <repo>/run): the long forms at DIR/<block>/<bench>/<corner>/, the short
#          ones at DIR/short/<block>/<bench>/<corner>/ (make runs both; make test writes its short
#          forms where the long ones go, and then there is nothing to hold them against: that fails)
#   FILE   the table (default spec/short.tsv): bench key kind tol why, kind rel, abs or makeonly.
# Fails on: a table that cannot be read; a long run of a bench of the table with no short run, or
# a short run with no long one; a run whose form.txt does not say its form; a key of the table
# that neither form measured; a figure one form has and the other lacks (a makeonly key: the long
# form must have it and the short one must not); a key with no row; a difference past the tolerance.
# Prints every pair held and, per bench kind, the seconds each form took (form.txt).
source [file join [file dirname [info script]] common.tcl]
set opt(-root) [file join $::root run]
set opt(-table) ""
set usage "usage: tclsh flow/short.tcl ?-root DIR? ?-table FILE?"
if {[llength $argv] % 2} { puts stderr $usage; exit 2 }
foreach {k v} $argv {
    if {![info exists opt($k)] || $v eq ""} { puts stderr $usage; exit 2 }
    set opt($k) $v
}
set nok 0; set nfail 0
proc fail {msg} { incr ::nfail; puts "short $msg FAIL" }
proc isnum {s} { expr {[string is double -strict $s] && ![regexp -nocase {nan|inf} $s]} }

if {[catch {spectab::short $opt(-table)} rows]} { fail "table: $rows"; puts "short: 0 ok, $nfail failed"; exit 1 }
set tab {}
foreach r $rows { set d [lindex $r 1]; dict set tab [dict get $d bench] [dict get $d key] [list [dict get $d kind] [dict get $d tol]] }
set benches [dict keys $tab]

# the form a run folder says it is (form.txt), and its seconds
proc form_of {dir} {
    if {![file readable $dir/form.txt]} { return [list "" -] }
    set d {}
    foreach l [split [slurp $dir/form.txt] \n] { if {[llength $l] == 2} { dict set d {*}$l } }
    return [list [expr {[dict exists $d form] ? [dict get $d form] : ""}] [expr {[dict exists $d seconds] ? [dict get $d seconds] : "-"}]]
}

# the runs of the table's benches, long and short, as block/bench/corner
set long {}; set short {}
foreach b $benches {
    foreach f [glob -nocomplain -directory $opt(-root) */$b/*/meas.txt] {
        set p [file split $f]; dict set long [join [lrange $p end-3 end-1] /] [file dirname $f]
    }
    foreach f [glob -nocomplain -directory [file join $opt(-root) short] */$b/*/meas.txt] {
        set p [file split $f]; dict set short [join [lrange $p end-3 end-1] /] [file dirname $f]
    }
}
if {![dict size $long]} { fail "no long run of [join $benches {, }] under $opt(-root) (make runs them)" }
foreach run [dict keys $short] { if {![dict exists $long $run]} { fail "$run: a short run with no long one" } }

set secs {}
foreach run [lsort [dict keys $long]] {
    lassign [split $run /] block bench corner
    set ld [dict get $long $run]
    lassign [form_of $ld] lf ls
    if {$lf ne "long"} {
        fail "$run: run/$run is [expr {$lf eq "" ? "of no stated form (no form.txt)" : "the $lf form"}], not make's long form (make runs it)"
        continue
    }
    if {![dict exists $short $run]} { fail "$run: no short run (run/short/$run/meas.txt)"; continue }
    set sd [dict get $short $run]
    lassign [form_of $sd] sf ss
    if {$sf ne "short"} { fail "$run: run/short/$run is [expr {$sf eq "" ? "of no stated form (no form.txt)" : "the $sf form"}], not the short form"; continue }
    foreach {what dir} [list long $ld short $sd] {
        if {[catch {read_meas $dir/meas.txt} m]} { fail "$run: $what form: $m"; set m {} }
        set M($what) $m
    }
    foreach x {long short} s [list $ls $ss] { if {[isnum $s]} { dict set secs $bench $x [expr {[dict exists $secs $bench $x] ? [dict get $secs $bench $x] + $s : $s}] } }
    set rowsb [dict get $tab $bench]
    foreach key [lsort -unique [concat [dict keys $M(long)] [dict keys $M(short)]]] {
        if {![dict exists $rowsb $key]} { fail "$run $key: no row in spec/short.tsv" }
    }
    dict for {key kt} $rowsb {
        lassign $kt kind tol
        set hl [dict exists $M(long) $key]; set hs [dict exists $M(short) $key]
        if {!$hl && !$hs} { fail "$run $key: neither form measured it"; continue }
        if {$kind eq "makeonly"} {
            if {!$hl} { fail "$run $key: make only, and the long form did not measure it"
            } elseif {$hs} { fail "$run $key: the short form measured it, the table says make only"
            } else { incr nok; puts "short $run $key: make only: long [format %.6g [dict get $M(long) $key]], not measured by the short form ok" }
            continue
        }
        if {!$hs} { fail "$run $key: the short form did not measure it"; continue }
        if {!$hl} { fail "$run $key: the long form did not measure it"; continue }
        set a [dict get $M(long) $key]; set b [dict get $M(short) $key]
        if {![isnum $a] || ![isnum $b]} { fail "$run $key: [list $a] vs [list $b] (not a number)"; continue }
        if {$kind eq "rel"} {
            set den [expr {max(abs($a), abs($b))}]
            set d [expr {$den == 0 ? 0.0 : abs($a - $b)/$den}]
            set txt [format "rel %.3g, tol %g" $d $tol]
        } else {
            set d [expr {abs($a - $b)}]
            set txt [format "abs %.3g, tol %g" $d $tol]
        }
        set line "$run $key: long [format %.6g $a] short [format %.6g $b] ($txt)"
        if {$d <= $tol} { incr nok; puts "short $line ok" } else { fail $line }
    }
}
# per bench kind: the seconds of each form over the runs held (form.txt: the flow's whole run)
dict for {b s} $secs {
    if {[dict exists $s long] && [dict exists $s short]} {
        puts [format "short: %-9s long %8.1f s, short %8.1f s (%.0f %%)" $b [dict get $s long] [dict get $s short] [expr {100.0*[dict get $s short]/[dict get $s long]}]]
    }
}
puts "short: $nok ok, $nfail failed"
exit [expr {$nfail > 0}]
