#!/usr/bin/env tclsh
# spec/parts.tsv held against the specification's own text (../shared/SPECIFICATION.md):
#   - every part's `specification` cell is the specification's words, found verbatim in it;
#   - every item of the specification that is not a row of spec/spec.tsv is quoted by a part: the
#     shared cell, the rivals and the baseline, items 1, 2 and 5-8 of the first release with the
#     sub-items of 5, the first milestone, the next release, the option, the extracted-figures line
#     of the proof, its planted faults, and the CI paragraph's planted short (items 3 and 4, the
#     benches, corners and Monte Carlo, are rows: tests/spec_text.tcl holds those);
#   - every filter of spec/spec.tsv (a block with a binding f0 row) has each layout part, and its
#     run: evidence names that filter's own block and its row: or meas: evidence that filter's rows.
#   tclsh tests/parts_text.tcl ?-parts F? ?-specfile F? ?-spec F?
# then runs the planted cases tests/cases/partstext/*/case.txt on scratch copies.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo flow spectab.tcl]
source [file join $here tablecase.tcl]

# the layout parts every filter has (the project's naming: <row prefix>_<suffix>)
set PERFILTER {layout centroid mim_array ring drc lvs pex resim
               fault_cap_quarter fault_half_width fault_q_open fault_spacing fault_ring fault_short}
proc norm {s} { return [string trim [regsub -all {\s+} $s " "]] }

# a heading line's list: its lines up to the next blank line ("- " bullets, "  - " nested, "N. " numbered)
proc listunder {lines head} {
    set i [lsearch -exact [lmap l $lines { string trim $l }] $head]
    if {$i < 0} { error "the specification has no line '$head'" }
    set body {}
    foreach l [lrange $lines $i+1 end] { if {[string trim $l] eq ""} break; lappend body $l }
    if {![llength $body]} { error "the specification lists nothing under '$head'" }
    return $body
}
# the specification's items that parts must quote -> list of {label text}; an item not found is
# an error (a garbled or reworded specification is never read as "nothing to quote")
proc items {md} {
    set lines [split $md \n]
    set out {}
    foreach l [listunder $lines "One spec, three rivals:"] {
        if {[regexp {^- (.*)$} $l -> t]} { lappend out [list "rival" $t] }
    }
    set n 0; set num 0
    foreach l [listunder $lines "First release, in order:"] {
        if {[regexp {^(\d+)\. (.*)$} $l -> num t]} {
            if {$num in {1 2 5 6 7 8}} { lappend out [list "first release $num" $t] }
        } elseif {[regexp {^\s+- (.*)$} $l -> t] && $num == 5} { lappend out [list "first release 5" $t]; incr n }
    }
    if {$n == 0} { error "the specification lists no layout items under first release item 5" }
    foreach l [listunder $lines "Next release:"] { if {[regexp {^- (.*)$} $l -> t]} { lappend out [list "next release" $t] } }
    set pf 0
    foreach l [listunder $lines "Proof:"] {
        if {[regexp {^  - (.*)$} $l -> t]} { lappend out [list "planted fault" $t]; incr pf }
        if {[regexp {^- (Extracted figures .*)$} $l -> t]} { lappend out [list "proof" $t] }
    }
    if {$pf == 0} { error "the specification lists no planted fault under 'Proof:'" }
    foreach {label re} {"shared cell" {^Shared cell: (.*)$} "option" {^(Option: .*)$} "milestone" {^(The first milestone .*)$}} {
        set i [lsearch -regexp $lines $re]
        if {$i < 0} { error "the specification has no $label line" }
        regexp $re [lindex $lines $i] -> t
        lappend out [list $label $t]
    }
    set ci [lsearch -inline -regexp $lines {^CI must run}]
    if {![regexp {(a net shorted or opened in the layout)} $ci -> t]} { error "the specification's CI paragraph plants no net shorted or opened in the layout" }
    lappend out [list "CI planted fault" $t]
    foreach want {"rival" "first release 5" "next release" "proof"} {
        if {[lsearch -index 0 $out $want] < 0} { error "the specification has no $want item" }
    }
    return $out
}

# the faults found holding PARTS against MD and SPEC -> list of lines
proc hold {partsf mdf specf} {
    set out {}
    if {![file readable $mdf]} { return [list "no specification at $mdf"] }
    set md [slurp $mdf]
    if {[catch {items $md} its]} { return [list $its] }
    if {[catch {spectab::parts $partsf} rows]} { return [list $rows] }
    if {![llength $rows]} { return [list "$partsf holds no part"] }
    set flat [norm $md]
    set quotes {}
    foreach r $rows {
        set d [lindex $r 1]
        set q [norm [dict get $d specification]]
        if {[string first $q $flat] < 0} { lappend out "part [dict get $d id]: '$q' is not the specification's words" }
        dict set quotes [dict get $d id] $q
    }
    foreach it $its {
        lassign $it label t
        set t [norm $t]
        set by [dict keys [dict filter $quotes script {k q} { expr {[string first $q $t] >= 0} }]]
        if {![llength $by]} { lappend out "the specification's $label item '$t' is quoted by no part" }
    }
    # every filter of the table has each layout part, its run: evidence on its own block
    if {[catch {spectab::read $specf {id block kind figure key corners unit specification lo hi reason}} srows]} { return [concat $out [list $srows]] }
    set filters {}
    foreach r $srows {
        set d [lindex $r 1]
        if {[dict get $d kind] eq "binding" && [regexp {^(\w+)_f0$} [dict get $d id] -> pf] && [string match filter_* [dict get $d block]]} {
            dict set filters $pf [dict get $d block]
        }
    }
    if {[dict size $filters] < 4} { lappend out "$specf names [dict size $filters] filters (want the three rivals and the baseline)" }
    set byid {}; foreach r $rows { dict set byid [dict get [lindex $r 1] id] [lindex $r 1] }
    dict for {pf blk} $filters {
        foreach sfx $::PERFILTER {
            set id ${pf}_$sfx
            if {![dict exists $byid $id]} { lappend out "$blk has no part $id"; continue }
            foreach t [dict get $byid $id evidence] {
                if {[regexp {^run:([^/]+)/} $t -> b] && $b ne $blk} { lappend out "part $id: evidence $t is not $blk's" }
                if {[regexp {^(?:row|meas):(\w+)$} $t -> r] && ![string match ${pf}_* $r]} { lappend out "part $id: evidence $t is not a row of $blk" }
            }
        }
    }
    return $out
}

# ---- planted cases: edits of scratch copies (tests/cases/partstext/NAME/case.txt)
#   expect pass|fail, pattern REGEX (printed fault lines must match), and edits:
#   parts_drop ID | parts_set ID COLUMN VALUE | parts_remove | md_sub RE BY | md_remove
proc runcase {cd tmp F} {
    set name [file tail $cd]
    set expect ""; set pats {}
    set parts [split [slurp [dict get $F parts]] \n]; set md [slurp [dict get $F md]]
    set gone {}
    if {[catch {
        foreach l [split [slurp $cd/case.txt] \n] {
            if {[comment $l]} continue
            set w [lassign $l verb]
            switch -- $verb {
                expect { set expect [lindex $w 0] }
                pattern { lappend pats [lindex $w 0] }
                parts_drop {
                    set i [lsearch -regexp $parts "^[lindex $w 0]\t"]
                    if {$i < 0} { error "no part [lindex $w 0]" }
                    set parts [lreplace $parts $i $i]
                }
                parts_set {
                    lassign $w id c v
                    set i [lsearch -regexp $parts "^$id\t"]
                    if {$i < 0} { error "no part $id" }
                    set cells [split [lindex $parts $i] \t]
                    lset cells [col $parts $c] $v
                    lset parts $i [join $cells \t]
                }
                parts_remove { lappend gone parts }
                md_remove { lappend gone md }
                md_sub {
                    lassign $w re by
                    if {![regsub -line -- $re $md $by md]} { error "md_sub: $re changes nothing" }
                }
                default { error "unknown edit $verb" }
            }
        }
    } err]} { puts "FAIL parts-text case $name: bad case.txt ($err)"; return 0 }
    if {$expect ni {pass fail} || ($expect eq "fail" && ![llength $pats])} { puts "FAIL parts-text case $name: bad case.txt (expect pass|fail, a fail case names its pattern)"; return 0 }
    file delete -force $tmp
    spit $tmp/parts.tsv [join $parts \n]; spit $tmp/SPECIFICATION.md $md
    foreach g $gone { file delete $tmp/[dict get {parts parts.tsv md SPECIFICATION.md} $g] }
    set out [hold $tmp/parts.tsv $tmp/SPECIFICATION.md [dict get $F spec]]
    set got [expr {[llength $out] ? "fail" : "pass"}]
    set miss [lmap p $pats { expr {[regexp -- $p [join $out \n]] ? [continue] : $p} }]
    if {$got ne $expect || [llength $miss]} {
        puts "FAIL parts-text case $name: expected $expect, got $got[expr {[llength $miss] ? ", pattern not printed: [join $miss { | }]" : ""}]"
        foreach l $out { puts "    $l" }
        return 0
    }
    puts "ok   parts-text case $name: [expr {$expect eq "pass" ? "passed" : "caught ([lindex $out 0])"}]"
    return 1
}

set F [dict create parts $repo/spec/parts.tsv md [file join [file dirname $repo] shared SPECIFICATION.md] spec $repo/spec/spec.tsv]
foreach {o v} $argv {
    switch -- $o {
        -parts { dict set F parts $v }
        -specfile { dict set F md $v }
        -spec { dict set F spec $v }
        default { puts "usage: tclsh tests/parts_text.tcl ?-parts F? ?-specfile F? ?-spec F?"; exit 2 }
    }
}
set out [hold [dict get $F parts] [dict get $F md] [dict get $F spec]]
if {[llength $out]} {
    foreach l $out { puts "FAIL parts-text: $l" }
    puts "parts-text: [llength $out] faults (planted cases not run)"
    exit 1
}
set cases [lsort [glob -nocomplain -directory $here/cases/partstext -type d *]]
set bad 0; set n 0
if {![llength $cases]} { puts "FAIL parts-text: no planted case in tests/cases/partstext"; incr bad }
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] parts_text.[pid]]
foreach cd $cases { incr n; if {![runcase $cd $tmp $F]} { incr bad } }
file delete -force $tmp
set np [llength [spectab::parts [dict get $F parts]]]
if {$bad} { puts "parts-text: $np parts held against SPECIFICATION.md; $bad of $n planted cases NOT as expected"; exit 1 }
puts "parts-text: $np parts held against SPECIFICATION.md, every item quoted, every filter complete; $n planted cases as expected"
