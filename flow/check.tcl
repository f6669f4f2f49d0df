#!/usr/bin/env tclsh
# flow/check.tcl -- hold every measured figure against the specification table.
#
# usage: tclsh flow/check.tcl ?-root DIR? ?-spec FILE? ?-unmet FILE? ?-parts FILE? ?-corners LIST? ?-unrun BLOCKS? ?-short TABLE?
#
#   DIR   (default <repo>/run) holds DIR/<block>/<bench>/<corner>/meas.txt,
#         lines "key value" (SI units, '#' comments). Corner "mc" is the
#         Monte Carlo summary. DIR/hand/hand/<typical corner>/meas.txt is the hand file
#         that bounds written "hand:KEY*F" refer to. A part's run:PATH evidence is DIR/PATH.
#   FILE  spec table (default spec/spec.tsv), unmet list (spec/unmet.tsv) and the
#         specification's parts that are not rows (spec/parts.tsv).
#   LIST  comma list of the corners this run simulated (default all of spec/corners.tsv); rows are
#         held only at those (the Monte Carlo summary, corner mc, always); the report names the
#         corners left out, and a name that is not a corner fails.
#   BLOCKS comma list of filters this run did not simulate (make test: those blocks/filters.tsv marks
#         ci = no); their rows are not judged and the report names them; their rows on the unmet
#         list stay there, and a part whose evidence asks for one of their rows is not judged
#         either. A block that is not a filter marked ci = no fails (the baseline is always judged).
#   TABLE spec/short.tsv under make test, whose benches ran in their short forms: a row not measured at
#         a corner is printed "make only (long form)" and not judged there when the table gives its key
#         to make alone (kind makeonly) for a bench whose short run of the row's block is at that corner
#         (form.txt: short); any other row not measured fails as ever. A table that cannot be read fails.
#
# Exit 0 when nothing failed, 1 otherwise. Format and rules: spec/README.md.

set repo [file dirname [file dirname [file normalize [info script]]]]
set opt(-root)  [file join $repo run]
set opt(-spec)  [file join $repo spec spec.tsv]
set opt(-unmet) [file join $repo spec unmet.tsv]
set opt(-parts) [file join $repo spec parts.tsv]
set opt(-corners) all
set opt(-unrun) -
set opt(-short) -
foreach {k v} $argv {
    if {![info exists opt($k)] || $v eq ""} {
        puts stderr "usage: tclsh flow/check.tcl ?-root DIR? ?-spec FILE? ?-unmet FILE? ?-parts FILE? ?-corners LIST? ?-unrun BLOCKS? ?-short TABLE?"
        exit 2
    }
    set opt($k) $v
}
if {[llength $argv] % 2} {
    puts stderr "usage: tclsh flow/check.tcl ?-root DIR? ?-spec FILE? ?-unmet FILE? ?-parts FILE? ?-corners LIST? ?-unrun BLOCKS? ?-short TABLE?"
    exit 2
}

source [file join $repo flow spectab.tcl]
if {[catch {set CORNERS [spectab::corner_names]; set TYP [spectab::typical]} msg]} { puts "check: $msg"; exit 2 }
set ALLCORNERS [concat $CORNERS mc]
# the corners this run simulated (-corners); a row is judged only there, the rest are named in the
# report as not judged, and a name spec/corners.tsv does not hold fails
set HELD [expr {$opt(-corners) eq "all" ? $CORNERS : [split $opt(-corners) ,]}]
set NOTHELD [lmap c $CORNERS { expr {$c in $HELD ? [continue] : $c} }]
set KINDS {binding stretch issue}
set COLS {id block kind figure key corners unit specification lo hi reason}
# units with an engineering prefix when printed
set PREFIXED {A Hz S V V/rtHz F H Ohm s J}

set npass 0
set nfail 0
set errors {}
proc err {msg} { lappend ::errors $msg; incr ::nfail }
foreach c $HELD { if {$c ni $CORNERS} { err "-corners: unknown corner '$c' (spec/corners.tsv has [join $CORNERS {, }])" } }
# the filters this run did not simulate (-unrun): only those blocks/filters.tsv leaves out of make test
set UNRUN [expr {$opt(-unrun) eq "-" ? {} : [split $opt(-unrun) ,]}]
if {[llength $UNRUN]} {
    if {[catch {spectab::filters [file join $repo blocks filters.tsv]} FT]} { err "-unrun: $FT"; set FT {} }
    foreach b $UNRUN {
        if {![dict exists $FT $b]} { err "-unrun: '$b' is not a filter of blocks/filters.tsv"
        } elseif {[dict get $FT $b ci] ne "no"} { err "-unrun: $b is marked ci = [dict get $FT $b ci] in blocks/filters.tsv: make test runs it, so it is judged" }
    }
}

# the keys make alone measures (-short TABLE): key -> the benches whose short forms leave it out
set MAKEONLY {}
if {$opt(-short) ne "-"} {
    if {[catch {spectab::short $opt(-short)} SR]} { err "-short: $SR"; set SR {} }
    foreach r $SR { set d [lindex $r 1]; if {[dict get $d kind] eq "makeonly"} { dict lappend MAKEONLY [dict get $d key] [dict get $d bench] } }
}
# a row of BLOCK not measured at corner C whose KEY the table gives to make alone: the bench's short
# form ran there (its form.txt says so)
proc makeonly {block c key} {
    if {![dict exists $::MAKEONLY $key]} { return 0 }
    foreach b [dict get $::MAKEONLY $key] {
        set f [file join $::opt(-root) $block $b $c form.txt]
        if {[file readable $f] && [regexp -line {^form short$} [string trim [slurp_f $f]]] && [file exists [file join $::opt(-root) $block $b $c meas.txt]]} { return 1 }
    }
    return 0
}
proc slurp_f {p} { set f [open $p]; set s [read $f]; close $f; return $s }

proc isnum {s} {
    if {![string is double -strict $s]} { return 0 }
    set l [string tolower $s]
    if {[string match *nan* $l] || [string match *inf* $l]} { return 0 }
    return 1
}

# ---------------------------------------------------------------- number text
proc eng {v unit} {
    if {![isnum $v]} { return $v }
    if {$unit in $::PREFIXED} {
        if {$v == 0} { return "0 $unit" }
        set e [expr {int(floor(log10(abs($v)) / 3.0)) * 3}]
        if {$e > 12} { set e 12 }
        if {$e < -18} { set e -18 }
        set p [dict get {-18 a -15 f -12 p -9 n -6 u -3 m 0 "" 3 k 6 M 9 G 12 T} $e]
        set m [expr {$v / pow(10, $e)}]
        return "[format %.4g $m] $p$unit"
    }
    if {$unit in {1 count fraction}} { return [format %.4g $v] }
    return "[format %.4g $v] $unit"
}

# Parse the specification column into bounds in the row's unit.
# Forms: "<= N u", ">= N u", "== N u", "N u +/-T%". Returns dict lo hi (tol),
# or "" when the text states no bound.
proc prefixval {numtxt utxt rowunit} {
    set v $numtxt
    if {$utxt eq "" || $utxt eq $rowunit} { return $v }
    if {$utxt eq "%" && $rowunit eq "fraction"} { return [expr {$v / 100.0}] }
    if {$utxt eq "mm2" && $rowunit eq "m2"} { return [expr {$v * 1e-6}] }
    if {$utxt eq "um2" && $rowunit eq "m2"} { return [expr {$v * 1e-12}] }
    set pre [string index $utxt 0]
    set rest [string range $utxt 1 end]
    set pf {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6 G 1e9}
    if {$rest eq $rowunit && [dict exists $pf $pre]} {
        return [expr {$v * [dict get $pf $pre]}]
    }
    error "unit '$utxt' does not convert to '$rowunit'"
}
proc specbounds {txt rowunit} {
    set t [string trim $txt]
    set num {([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)}
    if {[regexp "^(<=|>=|==)\\s*$num\\s*(\\S*)(?:\\s.*)?\$" $t -> op n u]} {
        set v [prefixval $n $u $rowunit]
        switch -- $op {
            <= { return [dict create lo - hi $v] }
            >= { return [dict create lo $v hi -] }
            == { return [dict create lo $v hi $v] }
        }
    }
    if {[regexp "^$num\\s*(\\S*)\\s*\\+/-\\s*$num\\s*%\$" $t -> n u tol]} {
        set c [prefixval $n $u $rowunit]
        set d [expr {abs($c) * $tol / 100.0}]
        return [dict create lo [expr {$c - $d}] hi [expr {$c + $d}] tol [expr {$tol / 100.0}]]
    }
    return ""
}

# A binding limit is the specification's figure: equal up to the rounding of its conversion
# to SI units (1e-9 relative). A limit never changes, whatever a text allows.
proc same_limit {x b} {
    return [expr {abs($x - $b) <= 1e-9 * max(abs($x), abs($b))}]
}

# ---------------------------------------------------------------- spec table
proc read_tsv {path ncols what} {
    if {![file readable $path]} { err "$what: cannot read $path"; return {} }
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set rows {}
    set header 1
    set ln 0
    foreach line $lines {
        incr ln
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        set cells [split $line \t]
        if {$header} { set header 0; set hdr $cells; continue }
        if {[llength $cells] != $ncols} {
            err "$what line $ln: [llength $cells] tab-separated columns, want $ncols"
            continue
        }
        lappend rows [list $ln $cells]
    }
    if {$header} { err "$what: $path has no header line" ; return {} }
    return [list $hdr $rows]
}

lassign [read_tsv $opt(-spec) [llength $COLS] "spec"] hdr specrows
if {[info exists hdr] && $hdr ne "" && $hdr ne $COLS} {
    err "spec: header is '[join $hdr { }]', want '[join $COLS { }]'"
}
set spec {}
set order {}
foreach item $specrows {
    lassign $item ln cells
    set r {}
    foreach c $COLS v $cells { dict set r $c [string trim $v] }
    set id [dict get $r id]
    set where "spec line $ln ($id)"
    if {$id eq "" || [dict exists $spec $id]} { err "$where: empty or duplicate id"; continue }
    set ok 1
    if {[dict get $r kind] ni $KINDS} { err "$where: kind '[dict get $r kind]' not one of $KINDS"; set ok 0 }
    foreach c {block key unit} {
        if {[dict get $r $c] in {"" -}} { err "$where: empty $c"; set ok 0 }
    }
    set cs [dict get $r corners]
    if {$cs eq "all"} { set cs $CORNERS } else { set cs [split $cs ,] }
    if {[llength $cs] == 0} { err "$where: no corners"; set ok 0 }
    foreach c $cs {
        if {$c ni $ALLCORNERS} { err "$where: unknown corner '$c'"; set ok 0 }
    }
    if {[llength [lsort -unique $cs]] != [llength $cs]} { err "$where: corner listed twice"; set ok 0 }
    dict set r clist $cs
    foreach b {lo hi} {
        set v [dict get $r $b]
        if {$v eq "-" || [isnum $v]} { continue }
        if {[regexp {^hand:([A-Za-z0-9_]+)(?:\*([-+0-9.eE]+))?$} $v -> hk hf] && ($hf eq "" || [isnum $hf])} {
            continue
        }
        err "$where: malformed $b bound '$v' (number, '-' or hand:KEY*F)"; set ok 0
    }
    set lo [dict get $r lo]; set hi [dict get $r hi]
    if {[isnum $lo] && [isnum $hi] && $lo > $hi} { err "$where: lo $lo > hi $hi"; set ok 0 }
    if {[dict get $r kind] eq "stretch" && ($lo ne "-" || $hi ne "-")} {
        err "$where: a stretch row gates nothing, its lo/hi must be '-'"; set ok 0
    }
    if {[dict get $r kind] eq "binding"} {
        # the specification column states the specification's figure; the limit is that figure
        if {$lo eq "-" && $hi eq "-"} { err "$where: binding row without a bound"; set ok 0 }
        if {[catch {specbounds [dict get $r specification] [dict get $r unit]} bb]} {
            err "$where: specification figure '[dict get $r specification]': $bb"; set ok 0
        } elseif {$bb eq ""} {
            err "$where: specification figure '[dict get $r specification]' is not a bound (<= N u, >= N u, == N u, N u +/-T%)"; set ok 0
        } else {
            foreach b {lo hi} {
                set bv [dict get $bb $b]; set sv [dict get $r $b]
                if {$bv eq "-" && $sv eq "-"} continue
                if {$bv eq "-"} { err "$where: $b bound $sv where the specification has none"; set ok 0; continue }
                if {$sv eq "-"} { err "$where: the specification's $b bound [eng $bv [dict get $r unit]] dropped"; set ok 0; continue }
                if {![isnum $sv]} { err "$where: binding $b bound must be a number to compare with the specification"; set ok 0; continue }
                if {![same_limit $sv $bv]} {
                    err "$where: $b bound [eng $sv [dict get $r unit]] is not the specification's [eng $bv [dict get $r unit]] (a binding limit equals the specification's figure)"
                    set ok 0
                }
            }
        }
    }
    if {$ok} { dict set spec $id $r; lappend order $id }
}

# ---------------------------------------------------------------- unmet list
set unmet {}
lassign [read_tsv $opt(-unmet) 2 "unmet"] uhdr urows
if {[info exists uhdr] && $uhdr ne "" && $uhdr ne {id note}} { err "unmet: header is '[join $uhdr { }]', want 'id note'" }
foreach item $urows {
    lassign $item ln cells
    lassign $cells id note
    set id [string trim $id]
    if {[dict exists $unmet $id]} { err "unmet line $ln: '$id' listed twice"; continue }
    if {![dict exists $spec $id]} { err "unmet line $ln: '$id' is not a row of the spec table"; continue }
    if {[dict get $spec $id kind] eq "stretch"} { err "unmet line $ln: '$id' is a stretch row; only gating rows (binding, issue) stand on the unmet list"; continue }
    dict set unmet $id $note
}

# ---------------------------------------------------------------- measurements
# meas(block,corner,key) = {value file}
array set meas {}
set nfiles 0
if {![file isdirectory $opt(-root)]} {
    err "measurements: no directory $opt(-root)"
} else {
    foreach path [lsort [glob -nocomplain -directory $opt(-root) */*/*/meas.txt]] {
        set parts [file split $path]
        lassign [lrange $parts end-3 end-1] block bench corner
        if {$corner ni $ALLCORNERS} { err "measurements: $path: unknown corner '$corner'"; continue }
        incr nfiles
        set f [open $path]; set lines [split [read $f] \n]; close $f
        set ln 0
        set seen {}
        foreach line $lines {
            incr ln
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[llength $line] != 2 || ![isnum [lindex $line 1]]} {
                err "measurements: $path line $ln: want 'key number', got '$line'"; continue
            }
            lassign $line k v
            if {[dict exists $seen $k]} { err "measurements: $path: key $k twice"; continue }
            dict set seen $k 1
            if {[info exists meas($block,$corner,$k)]} {
                err "measurements: $block $corner key $k measured twice: [lindex $meas($block,$corner,$k) 1] and $path"
                continue
            }
            set meas($block,$corner,$k) [list $v $path]
        }
    }
    if {$nfiles == 0} { err "measurements: no meas.txt under $opt(-root)" }
}

# resolve a bound: number, '-', or hand:KEY*F -> {ok value-or-message}
proc bound {b} {
    if {$b eq "-" || [isnum $b]} { return [list 1 $b] }
    regexp {^hand:([A-Za-z0-9_]+)(?:\*(.*))?$} $b -> hk hf
    if {$hf eq ""} { set hf 1 }
    if {![info exists ::meas(hand,$::TYP,$hk)]} { return [list 0 "hand value $hk not found"] }
    return [list 1 [expr {[lindex $::meas(hand,$::TYP,$hk) 0] * $hf}]]
}

# ---------------------------------------------------------------- evaluate
set lines {}          ;# per corner: list of table lines
set rowfails {}
set rowstate {}; set stretchmiss {}; set nunrun 0; set nmakeonly 0
foreach id $order {
    set r [dict get $spec $id]
    set kind [dict get $r kind]; set unit [dict get $r unit]
    set onunmet [dict exists $unmet $id]
    set allmet 1; set allhave 1; set nocorner {}; set nheld 0; set nmo 0
    lassign [bound [dict get $r lo]] lok lo
    lassign [bound [dict get $r hi]] hok hi
    set lim [expr {$lok && $hok ? "[eng $lo $unit] .. [eng $hi $unit]" : "?"}]
    if {$lo eq "-" && $hi eq "-"} { set lim "-" }
    set gated [expr {$kind ne "stretch" && $lim ne "-"}]
    if {[dict get $r block] in $UNRUN} {
        # not simulated by this run: not judged; a stretch row is not measured here
        dict set rowstate $id [dict create gated $gated measured 0 met 0 unrun 1]
        incr nunrun
        if {$kind eq "stretch"} { dict set stretchmiss $id [lmap c [dict get $r clist] { expr {$c eq "mc" || $c in $HELD ? $c : [continue]} }] }
        continue
    }
    foreach c [dict get $r clist] {
        if {$c ne "mc" && $c ni $HELD} continue
        incr nheld
        set key "[dict get $r block],$c,[dict get $r key]"
        set have [info exists meas($key)]
        if {!$have && [makeonly [dict get $r block] $c [dict get $r key]]} {
            # make test's short form leaves the key to make (spec/short.tsv): not judged here
            incr nheld -1; incr nmo; incr ::nmakeonly
            dict lappend lines $c [list $id [dict get $r block] "make only (long form)" $lim [dict get $r specification] make-only ""]
            continue
        }
        set v [expr {$have ? [lindex $meas($key) 0] : ""}]
        set mtxt [expr {$have ? [eng $v $unit] : "not measured"}]
        set note ""
        if {!$have} { set allhave 0; lappend nocorner $c }
        if {$kind eq "stretch"} {
            set verdict stretch
        } elseif {!$have} {
            set allmet 0
            if {$onunmet} { set verdict unmet } else {
                set verdict FAIL; set note "not measured and not on the unmet list"
            }
        } elseif {!($lok && $hok)} {
            set allmet 0
            set verdict FAIL
            set note [expr {$lok ? $hi : $lo}]
        } elseif {!$gated} {
            set verdict print
        } else {
            set met [expr {($lo eq "-" || $v >= $lo) && ($hi eq "-" || $v <= $hi)}]
            if {!$met} { set allmet 0 }
            if {$onunmet} { set verdict unmet } elseif {$met} { set verdict pass } else {
                set verdict FAIL; set note "missed"
            }
        }
        if {$verdict eq "pass"} { incr npass }
        if {$verdict eq "FAIL"} { incr nfail }
        dict lappend lines $c [list $id [dict get $r block] $mtxt $lim [dict get $r specification] $verdict $note]
    }
    if {$onunmet && $gated && $allmet && $nheld > 0} {
        lappend rowfails "FAIL $id: met at all its corners: take it off the unmet list"
        incr nfail
    }
    # what a part's evidence may ask of the row: measured / met at every corner held here (at
    # least one: a row held nowhere in this run proves nothing)
    set allhave [expr {$allhave && $nheld > 0}]
    # a row left to make at every corner held is not judged here, as a block not run
    dict set rowstate $id [dict create gated $gated measured $allhave met [expr {$gated && $allhave && $allmet && !$onunmet}] unrun [expr {$nheld == 0 && $nmo > 0}]]
    if {$kind eq "stretch" && [llength $nocorner]} { dict set stretchmiss $id $nocorner }
}

# ---------------------------------------------------------------- the specification's parts
# built: every evidence term found; unbuilt: printed on the unmet list. A part marked built
# without its evidence fails, and so does an unbuilt part whose evidence is all found.
set parts {}; set built {}
if {[catch {spectab::parts $opt(-parts)} prows]} {
    err "parts: $prows"; set prows {}
}
foreach r $prows {
    lassign $r ln d
    set id [dict get $d id]
    if {[dict exists $spec $id]} { err "parts line $ln: '$id' is also a row of the spec table"; continue }
    set missing {}; set unjudged {}; set bad 0
    foreach t [dict get $d evidence] {
        regexp {^(\w+):(.*)$} $t -> k a
        switch -- $k {
            row - meas {
                if {![dict exists $rowstate $a]} { err "parts line $ln: $id evidence $t: no such row in the spec table"; set bad 1; continue }
                set st [dict get $rowstate $a]
                if {$k eq "row" && ![dict get $st gated]} {
                    err "parts line $ln: $id evidence $t: $a is not a gating row (meas:$a says measured)"; set bad 1; continue
                }
                if {[dict get $st unrun]} { lappend unjudged $a; continue }
                if {$k eq "row" && ![dict get $st met]} { lappend missing "row $a not met at every corner held" }
                if {$k eq "meas" && ![dict get $st measured]} { lappend missing "row $a not measured at every corner held" }
            }
            file { if {![file isfile [file join $repo $a]] || [file size [file join $repo $a]] == 0} { lappend missing "no file $a" } }
            run  { if {![file isfile [file join $opt(-root) $a]]} { lappend missing "no $a under the run root" } }
        }
    }
    if {$bad} continue
    set status [dict get $d status]
    if {$status eq "built" && [llength $missing]} {
        lappend rowfails "FAIL part $id: marked built, but its evidence is missing: [join $missing {; }]"; incr nfail
    } elseif {$status eq "unbuilt" && ![llength $missing] && ![llength $unjudged]} {
        lappend rowfails "FAIL part $id: its evidence is all found ([dict get $d evidence]): mark it built"; incr nfail
    } elseif {$status eq "built"} {
        lappend built [expr {[llength $unjudged] ? "$id (rows not judged here: [join $unjudged {, }])" : $id}]
    } else {
        dict set parts $id [dict get $d note]
    }
}

# ---------------------------------------------------------------- report
set fmt "%-18s %-12s %-14s %-26s %-16s %-7s %s"
puts "check: spec [file tail $opt(-spec)], unmet [file tail $opt(-unmet)], measurements $opt(-root) ($nfiles files)"
if {[llength $NOTHELD]} { puts "check: corners not judged: [join $NOTHELD {, }] (not in -corners: this run did not simulate them, so no row is held there)" }
if {$nmakeonly} { puts "check: $nmakeonly row-corners make only (long form): their keys are make's alone ([file tail $opt(-short)] makeonly), not measured by make test's short forms" }
if {[llength $UNRUN]} { puts "check: blocks not judged: [join $UNRUN {, }] ($nunrun rows; -unrun: this run did not simulate them, make does; their rows on the unmet list stay on it)" }
if {[llength $errors]} {
    puts "\nERRORS ([llength $errors])"
    foreach e $errors { puts "  FAIL $e" }
}
foreach c $ALLCORNERS {
    if {![dict exists $lines $c]} continue
    puts "\n== corner $c =="
    puts [format $fmt id block measured limit specification verdict ""]
    foreach l [dict get $lines $c] { puts [string trimright [format $fmt {*}$l]] }
}
if {[llength $rowfails]} { puts ""; foreach l $rowfails { puts $l } }
# the one list: gating rows not met, parts not built, stretch rows not measured
set nun [expr {[dict size $unmet] + [dict size $parts] + [dict size $stretchmiss]}]
puts "\nUNMET ($nun in all: [dict size $unmet] rows, [dict size $parts] parts not built, [dict size $stretchmiss] stretch rows not measured)"
puts "rows ([file tail $opt(-unmet)]):"
dict for {id note} $unmet { puts "  $id\t$note" }
puts "parts not built ([file tail $opt(-parts)]):"
dict for {id note} $parts { puts "  $id\t$note" }
puts "stretch rows not measured:"
dict for {id cs} $stretchmiss { puts "  $id\tstretch row of [dict get $spec $id block], not measured at [join $cs {, }]" }
puts "BUILT ([llength $built] parts, evidence found): [join $built {, }]"
puts "check: $npass passed, $nfail failed"
exit [expr {$nfail > 0}]
