#!/usr/bin/env tclsh
# tests/minmax.tcl -- every worst, least or greatest value the flow judges or reports, on unequal
# planted inputs in both orders (the extreme first, the extreme last); the cases are in
# tests/cases/minmax/cases.tcl (described in tests/cases/README.md). Each case then runs again on a
# copy of the repository with each of its bug files (tests/cases/minmax/NAME.bug: min and max
# exchanged, a < for a >) applied, and must then fail: a test that passes a swapped reduction proves
# nothing. Tcl procedures run in a child interpreter, from their file sourced, or from the procedure's
# text alone where the file runs a main part; a deck's reduction is the text between
# "* minmax:TAG:begin" and "* minmax:TAG:end", run by ngspice on planted vectors; flow/mc.tcl,
# flow/xcheck.tcl and flow/cand.tcl's table run whole on trees written here. Needs no run/ (ngspice
# only). One line per case, then
# "minmax: N passed, M failed"; exit 1 on any failure.
#
# A bug file: first line "# DELIBERATE TEST BUG: ...", then "file PATH" (repository-relative), and
# pairs "- OLD" (must occur exactly once in that file) or "-all OLD" (every occurrence, at least one)
# followed by "+ NEW". A bug that does not apply fails its case.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
set bugdir [file join $here cases minmax]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] minmax.[pid]]
file delete -force $tmp
file mkdir $tmp
proc slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }
proc spit {p s} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $s; close $f }

# ---------------------------------------------------------------- bug trees
# a copy of the files the cases read (flow bench spec blocks Makefile) with the bug applied -> its root
proc bugtree {name} {
    set f [file join $::bugdir $name.bug]
    if {![file exists $f]} { error "no bug file tests/cases/minmax/$name.bug" }
    set lines [split [slurp $f] \n]
    if {![string match "# DELIBERATE TEST BUG*" [lindex $lines 0]]} { error "$name.bug: first line is not '# DELIBERATE TEST BUG: ...'" }
    set t [file join $::tmp bug_$name]
    file delete -force $t; file mkdir $t
    foreach d {flow bench spec blocks Makefile} { file copy [file join $::repo $d] $t/$d }
    set target ""; set old ""; set all 0
    foreach l [lrange $lines 1 end] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        if {[regexp {^file (\S+)$} $l -> p]} { set target $t/$p; if {![file exists $target]} { error "$name.bug: no file $p" }; continue }
        if {[regexp {^-(all)? (.*)$} $l -> a o]} { set old $o; set all [expr {$a ne ""}]; continue }
        if {[regexp {^\+ (.*)$} $l -> new]} {
            if {$target eq "" || $old eq ""} { error "$name.bug: '+' without a file and a '-' line" }
            set s [slurp $target]
            set n [llength [regexp -all -inline -indices -- "***=$old" $s]]
            if {$n == 0 || (!$all && $n != 1)} { error "$name.bug does not apply: '$old' occurs $n times in [file tail $target]" }
            spit $target [string map [list $old $new] $s]
            set old ""
            continue
        }
        error "$name.bug: unparsed line '$l'"
    }
    if {$old ne ""} { error "$name.bug: a '-' line without its '+'" }
    return $t
}

# ---------------------------------------------------------------- the code under test
# the text of procedure NAME in FILE (from "proc NAME " at a line's start to its closing brace)
proc proc_src {file name} {
    set lines [split [slurp $file] \n]
    set i [lsearch -regexp $lines "^proc [string map {: \\:} $name] "]
    if {$i < 0} { error "no proc $name in [file tail $file]" }
    set t ""
    foreach l [lrange $lines $i end] { append t $l \n; if {[info complete $t]} { return $t } }
    error "proc $name in [file tail $file] does not close"
}
# the text of a deck's block TAG
# (PRE: the marker's prefix, "" for bench/gm_supply.sp's "* largest:begin" of tests/deck_largest.tcl)
proc block {file tag {pre minmax:}} {
    if {![regexp "\\* $pre$tag:begin\[^\n\]*\n(.*?)\[ \t\]*\\* $pre$tag:end" [slurp $file] -> b]} { error "no block $pre$tag in [file tail $file]" }
    return $b
}
# a child interpreter (exit refused) with FILES of tree T sourced, PROCS {file name ...} defined from
# their text, then SCRIPT run; its result
proc child_exit {args} { error "exit $args" }
proc tcl_in {T files procs script} {
    set i [interp create]
    $i alias exit child_exit
    $i eval [list set ::argv0 [file join $T tests minmax.tcl]]
    $i eval {set ::argv {}; set ::argc 0}
    set rc [catch {
        foreach f $files { $i eval [list source [file join $T $f]] }
        foreach {f p} $procs { $i eval [proc_src [file join $T $f] $p] }
        $i eval $script
    } res]
    interp delete $i
    if {$rc} { error $res }
    return $res
}
# run DECK in a fresh folder -> {folder {key value ...}} from its "RESULT key value" lines; an ngspice
# error or a line "Error..." fails
proc spice {deck} {
    set d [file join $::tmp sp[incr ::nsp]]
    file mkdir $d
    spit $d/deck.sp $deck
    if {[catch {exec sh -c "cd '$d' && ngspice -b deck.sp 2>&1"} out]} { error "ngspice: $out" }
    set bad [lsearch -all -inline -regexp [split $out \n] {^\s*(Error|ERROR)}]
    if {[llength $bad]} { error "ngspice: [join $bad {; }]" }
    set res {}
    foreach l [split $out \n] { if {[regexp {^RESULT (\S+) (.*)$} $l -> k v]} { lappend res $k [string trim $v] } }
    return [list $d $res]
}
proc vals {r} { lmap {k v} [lindex $r 1] { set v } }
# a deck around control lines CTL with the netlist NET (default: a resistor on a 1 V source); an op
# first when CTL runs no analysis (ngspice -b runs nothing otherwise)
proc deck {ctl {net "V1 a 0 1\nR1 a 0 1k\n"}} {
    if {![regexp -line {^(op|tran|ac|noise)\M} $ctl]} { set ctl "op\n$ctl" }
    return "* tests/minmax.tcl\n$net.control\n$ctl\n.endc\n.end\n"
}
# key value file -> dict
proc kv {f} {
    set d {}
    foreach l [split [slurp $f] \n] { if {[llength $l] >= 2 && [string index $l 0] ne "#"} { dict set d [lindex $l 0] [lindex $l 1] } }
    return $d
}
# a wrdata-style file: COLS on the first line, ROWS after
proc wfile {f cols rows} { spit $f " [join $cols { }]\n[join [lmap r $rows { join [concat {""} $r] { } }] \n]\n" }
proc fresh {} { set d [file join $::tmp d[incr ::nsp]]; file mkdir $d; return $d }

# ---------------------------------------------------------------- the cases
# mcase NAME WHAT BUGS ORDERS BODY: ORDERS {label inputs expected ...}; BODY the body of a procedure
# {T in} (T the repository or a bug tree) returning the result list, held against expected (numbers
# to a relative 1e-5, the rest as strings)
set cases {}
proc mcase {name what bugs orders body} { lappend ::cases [list $name $what $bugs $orders $body] }
proc same {got want} {
    if {[llength $got] != [llength $want]} { return 0 }
    foreach g $got w $want {
        if {[string is double -strict $g] && [string is double -strict $w]} {
            if {abs($g - $w) > 1e-5*abs($w) + 1e-18} { return 0 }
        } elseif {$g ne $w} { return 0 }
    }
    return 1
}

source [file join $bugdir cases.tcl]

# ---------------------------------------------------------------- run
set npass 0; set nfail 0
foreach c $cases {
    lassign $c name what bugs orders body
    set errs {}; set seen {}
    foreach {label in want} $orders {
        if {[catch {apply [list {T in} $body] $repo $in} got]} { lappend errs "$label: $got"; continue }
        if {![same $got $want]} { lappend errs "$label: got {$got}, want {$want}"; continue }
        lappend seen "$label {$got}"
    }
    set caught {}
    foreach b $bugs {
        if {[catch {bugtree $b} T]} { lappend errs $T; continue }
        set hit {}
        foreach {label in want} $orders {
            if {[catch {apply [list {T in} $body] $T $in} got] || ![same $got $want]} { lappend hit $label }
        }
        if {![llength $hit]} { lappend errs "$b.bug applied, the case still passes: it would not catch the swap" } else { lappend caught "$b.bug in [join $hit { and }]" }
    }
    if {![llength $bugs]} { lappend errs "no bug file: the case is not shown to catch a swap" }
    if {[llength $errs]} { incr nfail; puts "FAIL $name ($what): [join $errs {; }]" } else {
        incr npass; puts "ok   $name ($what): [join $seen {, }]; caught [join $caught {, }]"
    }
}
file delete -force $tmp
puts "minmax: $npass passed, $nfail failed"
exit [expr {$nfail > 0}]
