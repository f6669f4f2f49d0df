#!/usr/bin/env tclsh
# The binding rows held against the specification's own text (../shared/SPECIFICATION.md):
# every number, unit and corner qualifier of the expected rows is read from that text here, so
# a table (live or frozen copy) that drifts from the user's figures fails, even when it agrees
# with itself and with its frozen copy.
#   tclsh tests/spec_text.tcl ?-spec F? ?-corners F? ?-mc F? ?-frozen DIR? ?-specfile F?
# holds spec/{spec,corners,mc}.tsv and tests/cases/frozen/{binding,corners,mc}.tsv against the
# text, then runs the planted cases tests/cases/spectext/*/case.txt on scratch copies.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo flow spectab.tcl]
source [file join $here tablecase.tcl]

# The project's naming (its own, not the specification's): row prefix -> block of each rival,
# and the floating simulators of the proof line
set FILTERS {A filter_A B filter_B C filter_C base filter_base}
set SIMS {L C R FDNC FDNR}
set SCOLS {id block kind figure key corners unit specification lo hi reason}

# a path as the repository names it (the specification sits beside it, ../shared)
proc rel {p} {
    set p [file normalize $p]; set up [file dirname $::repo]
    if {[string match $::repo/* $p]} { return [string range $p [string length $::repo/] end] }
    if {[string match $up/shared/* $p]} { return ../[string range $p [string length $up/] end] }
    return $p
}
proc regquote {s} { return [regsub -all {[][\\^$.|?*+(){}]} $s {\\&}] }
proc num {x} { return [string is double -strict $x] }
# equal up to the rounding of a unit conversion
proc same {a b} {
    if {$a eq "-" || $b eq "-"} { return [expr {$a eq $b}] }
    if {![num $a] || ![num $b]} { return 0 }
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}]
}
proc show {v} { return [expr {[num $v] ? [format %.9g $v] : $v}] }

# ---- the specification's text
# Units of the text -> {factor SI-unit}; a unit not here is an error, never a guess.
set SI {Hz {1 Hz} kHz {1e3 Hz} MHz {1e6 Hz} GHz {1e9 Hz} A {1 A} mA {1e-3 A} uA {1e-6 A} nA {1e-9 A}
        V {1 V} mV {1e-3 V} m2 {1 m2} mm2 {1e-6 m2} um2 {1e-12 m2} dB {1 dB}}
proc si {v u} {
    if {![dict exists $::SI $u]} { error "unit '$u' unknown (known: [dict keys $::SI])" }
    lassign [dict get $::SI $u] f b
    return [list [expr {$v * $f}] $b]
}
# Line templates: <N> a number, <U> a unit, <Q> an optional corner qualifier (" at typical",
# " at N V"); anchored on the whole line, so a garbled number or word does not match.
set TPL {
    f0   {^- f0 <N> <U> \+/-<N>%<Q>; bias tuning covers <N>-<N> <U><Q>\.$}
    Q    {^- Q = <N>, within \+/-<N>%<Q>\.$}
    idd  {^- Supply current <= <N> <U><Q>\.$}
    thd  {^- THD <= <N>% at <N> <U> peak differential input, at f0<Q>\.$}
    mc   {^- Monte Carlo at <N> V, ([a-z]{2}) corner: >= <N>% of runs with f0 within \+/-<N>% and <N> <= Q <= <N>, none oscillating\.$}
    area {^- Area <= <N> <U><Q>\.$}
    zdev {^- Every simulator's impedance must track its ideal within <N> dB across one decade about f0<Q>\.$}
    corners {^4\. Corners: ([a-z]{2}(?:, [a-z]{2})*) at <N> V and <N> V; fixed-seed mismatch Monte Carlo of <N> runs\M}
    ci   {holds each measured figure against the specification table at typical and at least (\w+) extreme corners}
    vnom {, SG13G2 <N> V CMOS\.$}
}
proc tre {name} {
    return [string map {<N> {([0-9]+(?:\.[0-9]+)?)} <U> {([A-Za-z0-9]+)} <Q> {((?: at typical| at [0-9]+(?:\.[0-9]+)? V)?)}} [dict get $::TPL $name]]
}
# the template in words, for a message
proc tword {name} {
    return [string map {<N> N <U> UNIT <Q> "" \\+ + \\. . \\M "" ^ "" $ "" {([a-z]{2}(?:, [a-z]{2})*)} "xx, yy" {([a-z]{2})} xx (\\w+) N} [dict get $::TPL $name]]
}
# a qualifier -> the corners it names: all, typ, or vdd=N
proc qual {q} {
    if {$q eq ""} { return all }
    if {$q eq " at typical"} { return typ }
    regexp {^ at (\S+) V$} $q -> v
    return vdd=$v
}

# the lines of the paragraph under a heading line (up to the first blank line)
proc section {lines head errv} {
    upvar 1 $errv err
    set i [lsearch -regexp $lines "^[regquote $head]\\s*\$"]
    if {$i < 0} { lappend err "no heading '$head'"; return {} }
    set out {}
    foreach l [lrange $lines $i+1 end] { if {[string trim $l] eq ""} break; lappend out $l }
    if {![llength $out]} { lappend err "nothing under the heading '$head'" }
    return $out
}
# the groups of the one line of LINES that template NAME matches, marking it used; the line goes
# to the caller's m (text NAME), quoted beside a row that differs
proc grab {name lines errv usedv} {
    upvar 1 $errv err $usedv used m m
    set hits [lsearch -all -regexp $lines [tre $name]]
    if {[llength $hits] != 1} {
        lappend err "[expr {[llength $hits] ? "[llength $hits] lines" : "no line"}] like '[tword $name]'"
        return {}
    }
    lappend used [lindex $hits 0]
    dict set m text $name [string trimleft [lindex $lines [lindex $hits 0]] "- "]
    return [lrange [regexp -inline [tre $name] [lindex $lines [lindex $hits 0]]] 1 end]
}

# SPECIFICATION.md -> dict of what it says (numbers in SI units); error: the list of every line
# it could not find or parse
proc readmd {path} {
    if {![file isfile $path] || [catch {slurp $path} text]} { error [list "cannot read the specification"] }
    set err {}
    # a unit the test does not know stops the parse: one more fault, never a guess
    if {[catch {mdparse [split [string map {\r ""} $text] \n] err} m]} { lappend err $m }
    if {[llength $err]} { error $err }
    return $m
}
proc mdparse {lines errv} {
    upvar 1 $errv err
    set used {}; set m {}
    set bind [section $lines {Specification for each rival (binding):} err]
    if {[llength [set g [grab f0 $bind err used]]]} {
        lassign $g v u tol q1 tlo thi tu q2
        lassign [si $v $u] f0 unit
        dict set m f0 [list v $f0 unit $unit tol [expr {$tol / 100.0}] at [qual $q1]]
        dict set m tune [list lo [lindex [si $tlo $tu] 0] hi [lindex [si $thi $tu] 0] unit [lindex [si 1 $tu] 1] at [qual $q2]]
    }
    if {[llength [set g [grab Q $bind err used]]]} {
        lassign $g v tol q
        dict set m Q [list v $v tol [expr {$tol / 100.0}] at [qual $q]]
    }
    if {[llength [set g [grab idd $bind err used]]]} {
        lassign $g v u q
        dict set m idd [list hi [lindex [si $v $u] 0] unit [lindex [si $v $u] 1] at [qual $q]]
    }
    if {[llength [set g [grab thd $bind err used]]]} {
        lassign $g v a u q
        si $a $u
        dict set m thd [list hi $v unit % amp "$a $u" at [qual $q]]
    }
    if {[llength [set g [grab mc $bind err used]]]} {
        lassign $g vdd mos y tol qlo qhi
        dict set m mc [list vdd $vdd mos mos_$mos yield [expr {$y / 100.0}] tol [expr {$tol / 100.0}] qlo $qlo qhi $qhi]
    }
    if {[llength [set g [grab area $bind err used]]]} {
        lassign $g v u q
        # area is one layout, read at the typical corner (want): a corner named here is unread
        if {$q ne ""} { lappend err "area line names a corner ('[string trim $q]') this test does not read" }
        dict set m area [list hi [lindex [si $v $u] 0] unit [lindex [si $v $u] 1] at [qual $q]]
    }
    # a binding line this test does not read would be a row nobody holds
    set i 0
    foreach l $bind { if {$i ni $used} { lappend err "binding line not parsed: '$l'" }; incr i }
    set proof [section $lines Proof: err]
    if {[llength [set g [grab zdev $proof err used]]]} {
        lassign $g v q
        dict set m zdev [list hi $v unit dB at [qual $q]]
    }
    if {[llength [set g [grab corners $lines err used]]]} {
        lassign $g cs v1 v2 runs
        dict set m corners [list mos [lmap c [split $cs ,] { string cat mos_ [string trim $c] }] vdd [list $v1 $v2] runs $runs]
    }
    if {[llength [set g [grab ci $lines err used]]]} {
        set w [lindex $g 0]
        set n [expr {[string is integer -strict $w] ? $w : [lsearch {zero one two three four five six} $w]}]
        if {$n < 1} { lappend err "CI paragraph: '$w extreme corners' is no count" } else { dict set m ci $n }
    }
    if {[llength [set g [grab vnom $lines err used]]]} { dict set m vnom [lindex $g 0] }
    # the Monte Carlo is read at the nominal reference current: the text names no trim
    if {[regexp -nocase {trim} [join $bind \n]]} { lappend err "the binding section names a trim: filter_bias 1 no longer reads it" }
    return $m
}

# ---- the expected binding rows
# corners of a qualifier in a corner table: all, typ, vdd=N, mc
proc cset {at corners typ} {
    switch -glob -- $at {
        all { return [lsort [dict keys $corners]] }
        typ { return [list $typ] }
        mc { return mc }
        vdd=* {
            set v [string range $at 4 end]
            return [lsort [dict keys [dict filter $corners script {k d} { expr {[dict get $d vdd] == $v} }]]]
        }
    }
    error "qualifier $at"
}
# -> dict id -> {block key unit corners lo hi src fig}; fig: text the figure column must hold
proc want {m corners typ} {
    set out {}
    set f0 [dict get $m f0]; set t [dict get $m tune]; set q [dict get $m Q]
    set f0lo [expr {[dict get $f0 v] * (1 - [dict get $f0 tol])}]
    set f0hi [expr {[dict get $f0 v] * (1 + [dict get $f0 tol])}]
    set qlo [expr {[dict get $q v] * (1 - [dict get $q tol])}]
    set qhi [expr {[dict get $q v] * (1 + [dict get $q tol])}]
    set i [dict get $m idd]; set h [dict get $m thd]; set mc [dict get $m mc]; set a [dict get $m area]
    foreach {p b} $::FILTERS {
        dict set out ${p}_f0 [list $b f0 [dict get $f0 unit] [cset [dict get $f0 at] $corners $typ] $f0lo $f0hi [dict get $m text f0] ""]
        dict set out ${p}_fmin_tune [list $b fmin_tune [dict get $t unit] [cset [dict get $t at] $corners $typ] - [dict get $t lo] [dict get $m text f0] ""]
        dict set out ${p}_fmax_tune [list $b fmax_tune [dict get $t unit] [cset [dict get $t at] $corners $typ] [dict get $t hi] - [dict get $m text f0] ""]
        dict set out ${p}_Q [list $b Q 1 [cset [dict get $q at] $corners $typ] $qlo $qhi [dict get $m text Q] ""]
        dict set out ${p}_idd [list $b idd [dict get $i unit] [cset [dict get $i at] $corners $typ] - [dict get $i hi] [dict get $m text idd] ""]
        dict set out ${p}_thd [list $b thd_pct % [cset [dict get $h at] $corners $typ] - [dict get $h hi] [dict get $m text thd] [dict get $h amp]]
        dict set out ${p}_mc_yield [list $b mc_yield fraction mc [dict get $mc yield] - [dict get $m text mc] ""]
        dict set out ${p}_mc_osc [list $b mc_osc count mc 0 0 [dict get $m text mc] ""]
        # area is one layout, no corner figure: read once, at the typical corner
        dict set out ${p}_area [list $b area [dict get $a unit] [list $typ] - [dict get $a hi] [dict get $m text area] ""]
    }
    set z [dict get $m zdev]
    foreach x $::SIMS {
        dict set out sim_${x}_zdev [list sim_$x zdev_db dB [cset [dict get $z at] $corners $typ] - [dict get $z hi] [dict get $m text zdev] ""]
    }
    return $out
}

# the specification column -> {lo hi} in the row's unit
proc tounit {v u unit} {
    if {$u eq $unit || ($u eq "" && $unit in {1 count fraction})} { return $v }
    if {$u eq "%" && $unit eq "fraction"} { return [expr {$v / 100.0}] }
    lassign [si $v $u] x b
    if {$b ne $unit} { error "unit '$u' is not in $unit" }
    return $x
}
proc specbounds {txt unit} {
    set n {([0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)}
    if {[regexp "^(<=|>=|==) ?$n ?(\\S*)\$" $txt -> op v u]} {
        set v [tounit $v $u $unit]
        return [dict get [list <= [list - $v] >= [list $v -] == [list $v $v]] $op]
    }
    if {[regexp "^$n ?(\\S*) \\+/-$n%\$" $txt -> v u tol]} {
        set v [tounit $v $u $unit]
        return [list [expr {$v * (1 - $tol / 100.0)}] [expr {$v * (1 + $tol / 100.0)}]]
    }
    error "does not parse (want <= N u, >= N u, == N u or N u +/-T%)"
}

# ---- the tables against the expected
# corners.tsv -> {corners typ}, the faults into ERRV
proc holdcorners {errv label path m} {
    upvar 1 $errv err
    if {[catch {spectab::corners $path} cs]} { lappend err "$label: $cs"; return {} }
    set typ [spectab::typical $path]
    set c [dict get $m corners]
    set seen {}
    dict for {k d} $cs {
        set pair [list [dict get $d mos] [expr {double([dict get $d vdd])}]]
        set hit [expr {[dict get $d mos] in [dict get $c mos] && [lsearch -exact [lmap v [dict get $c vdd] { expr {double($v)} }] [lindex $pair 1]] >= 0}]
        if {!$hit} { lappend err "$label: corner $k ([dict get $d mos] at [dict get $d vdd] V) is not one of the specification's" }
        if {$pair in $seen} { lappend err "$label: corner $k repeats [dict get $d mos] at [dict get $d vdd] V" }
        lappend seen $pair
    }
    foreach mos [dict get $c mos] {
        foreach v [dict get $c vdd] {
            if {[list $mos [expr {double($v)}]] ni $seen} { lappend err "$label: no corner $mos at $v V (the specification's corners)" }
        }
    }
    set t [dict get $cs $typ]
    if {[dict get $t mos] ne "mos_tt" || [dict get $t vdd] != [dict get $m vnom]} {
        lappend err "$label: typical corner $typ is [dict get $t mos] at [dict get $t vdd] V, want mos_tt at [dict get $m vnom] V"
    }
    if {[dict get $t ci] ne "yes"} { lappend err "$label: typical corner $typ has ci=[dict get $t ci] (CI holds every figure at typical)" }
    set nx 0
    foreach mos [dict get $c mos] {
        if {$mos eq "mos_tt"} continue
        set n [dict size [dict filter $cs script {k d} { expr {[dict get $d mos] eq $mos && [dict get $d ci] eq "yes"} }]]
        if {!$n} { lappend err "$label: no $mos corner with ci=yes (CI holds the extreme corners)" }
        incr nx $n
    }
    if {$nx < [dict get $m ci]} { lappend err "$label: $nx extreme corners with ci=yes, the specification wants at least [dict get $m ci]" }
    return [list $cs $typ]
}

# mc.tsv: the settings that define the binding Monte Carlo row
proc holdmc {errv label path m cs} {
    upvar 1 $errv err
    if {[catch {spectab::read $path {key value reason}} rows]} { lappend err "$label: $rows"; return }
    set v {}
    foreach r $rows {
        set k [dict get [lindex $r 1] key]
        if {[dict exists $v $k]} { lappend err "$label: key $k twice" }
        dict set v $k [dict get [lindex $r 1] value]
    }
    set mc [dict get $m mc]
    set want [list runs_full [dict get $m corners runs] filter_f0_tol [dict get $mc tol] filter_q_lo [dict get $mc qlo] \
        filter_q_hi [dict get $mc qhi] filter_f0_ref [dict get $m f0 v] filter_bias 1]
    if {![dict exists $v corner]} {
        lappend err "$label: key corner missing"
    } else {
        set c [dict get $v corner]
        if {![dict exists $cs $c] || [dict get $cs $c mos] ne [dict get $mc mos] || [dict get $cs $c vdd] != [dict get $mc vdd]} {
            lappend err "$label: key corner '$c' is not a corner of [dict get $mc mos] at [dict get $mc vdd] V (the specification's Monte Carlo)"
        }
    }
    dict for {k w} $want {
        if {![dict exists $v $k]} { lappend err "$label: key $k missing (the specification: [show $w])"; continue }
        if {![same [dict get $v $k] $w]} { lappend err "$label: key $k '[dict get $v $k]', the specification [show $w]" }
    }
}

# spec.tsv (or the frozen binding.tsv): every expected row as the text has it, no other binding row
proc holdrows {errv label path m cs typ} {
    upvar 1 $errv err
    if {[catch {spectab::read $path $::SCOLS} rows]} { lappend err "$label: $rows"; return 0 }
    set want [want $m $cs $typ]
    set have {}
    foreach r $rows {
        set d [lindex $r 1]
        if {[dict get $d kind] ne "binding"} continue
        set id [dict get $d id]
        if {[dict exists $have $id]} { lappend err "$label row $id: binding row twice" }
        dict set have $id $d
        if {![dict exists $want $id]} { lappend err "$label row $id: binding row the specification does not have" }
    }
    dict for {id w} $want {
        if {![dict exists $have $id]} { lappend err "$label row $id: binding row missing"; continue }
        holdrow err "$label row $id" [dict get $have $id] $w $cs
    }
    return [dict size $want]
}
proc holdrow {errv where d w cs} {
    upvar 1 $errv err
    lassign $w block key unit corners lo hi src fig
    foreach c {block key unit} { if {[dict get $d $c] ne [set $c]} { lappend err "$where: $c '[dict get $d $c]', want '[set $c]'" } }
    set rc [dict get $d corners]
    set got [lsort [expr {$rc eq "all" ? [dict keys $cs] : [lmap x [split $rc ,] { string trim $x }]}]]
    if {$got ne $corners} { lappend err "$where: corners '$rc' = {$got}, the specification {$corners} ('$src')" }
    foreach b {lo hi} {
        if {![same [dict get $d $b] [set $b]]} { lappend err "$where: $b '[dict get $d $b]', the specification [show [set $b]] ('$src')" }
    }
    if {[catch {specbounds [dict get $d specification] $unit} sb]} {
        lappend err "$where: specification '[dict get $d specification]' $sb"
    } elseif {![same [lindex $sb 0] $lo] || ![same [lindex $sb 1] $hi]} {
        lappend err "$where: specification '[dict get $d specification]' reads lo [show [lindex $sb 0]] hi [show [lindex $sb 1]], the specification lo [show $lo] hi [show $hi] ('$src')"
    }
    if {$fig ne "" && ![regexp "(?:^|\[^0-9.\])[regquote [lindex $fig 0]] ?[regquote [lindex $fig 1]]\\M" [dict get $d figure]]} {
        lappend err "$where: figure '[dict get $d figure]' does not name the specification's $fig"
    }
}

# everything: F dict md spec corners mc fspec fcorners fmc (paths), L the same keys (labels)
# -> {faults nrows}
proc holdall {F L} {
    set err {}
    if {[catch {readmd [dict get $F md]} m]} { return [list [lmap e $m { string cat "[dict get $L md]: " $e }] 0] }
    set n 0
    foreach s {"" f} {
        set cc [holdcorners err [dict get $L ${s}corners] [dict get $F ${s}corners] $m]
        if {![llength $cc]} { lappend err "[dict get $L ${s}spec]: not held (no corner table)"; continue }
        lassign $cc cs typ
        holdmc err [dict get $L ${s}mc] [dict get $F ${s}mc] $m $cs
        set n [holdrows err [dict get $L ${s}spec] [dict get $F ${s}spec] $m $cs $typ]
    }
    return [list $err $n]
}

# ---- planted cases: edits of scratch copies (see tests/cases/README.md, spectext/)
# A row is named by its key or by a selector @COND&COND...: the first row where every COND holds,
# COND = COL=V, COL!=V, COL~RE, COL!~RE; V = @typ is the typical corner of the copy edited.
proc find {lines sel typ} {
    if {[string index $sel 0] ne "@"} {
        foreach i [rowsidx $lines] { if {[cell $lines $i 0] eq $sel} { return $i } }
        error "no row $sel"
    }
    foreach i [rowsidx $lines] { if {[matches $lines $i $sel $typ]} { return $i } }
    error "no row matches $sel"
}
proc matches {lines i sel typ} {
    foreach c [split [string range $sel 1 end] &] {
        if {![regexp {^(\w+)(!?)([=~])(.*)$} $c -> cn neg op v]} { error "selector $sel: bad condition '$c'" }
        if {$v eq "@typ"} { set v $typ }
        set x [cell $lines $i [col $lines $cn]]
        set hit [expr {$op eq "=" ? $x eq $v : [regexp -- $v $x]}]
        if {$hit == ($neg eq "!")} { return 0 }
    }
    return 1
}
# the typical corner of corner-table lines (for @typ)
proc typof {lines} {
    foreach i [rowsidx $lines] { if {[cell $lines $i [col $lines typ]] eq "yes"} { return [cell $lines $i 0] } }
    return ""
}
# a number scaled or shifted; in a text cell (the specification column) its first number
proc renum {old op a} {
    if {![regexp -indices {[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?} $old r]} { error "'$old' holds no number" }
    set x [string range $old {*}$r]
    set y [format %.9g [expr {$op eq "scale" ? $x * $a : $x + $a}]]
    return [string replace $old {*}$r $y]
}

# one edit of a case on T (dict spec corner mc md gone, lines of the copy), SUBSTV selectors met
proc edit {words tv substv} {
    upvar 1 $tv t $substv subst
    set words [lassign $words verb]
    switch -regexp -matchvar mv -- $verb {
        {^md_remove$} { dict set t gone 1; return }
        {^md_delete$} {
            set lines [split [dict get $t md] \n]
            set i [lsearch -regexp $lines [lindex $words 0]]
            if {$i < 0} { error "md_delete: no line matches [lindex $words 0]" }
            dict set t md [join [lreplace $lines $i $i] \n]; return
        }
        {^md_sub$} {
            lassign $words re by
            if {![regsub -line -- $re [dict get $t md] $by new] || $new eq [dict get $t md]} { error "md_sub: $re changes nothing" }
            dict set t md $new; return
        }
        {^(spec|corner|mc)_(set|scale|shift|drop|add_copy|corner_drop|corner_add)$} { lassign $mv - tb op }
        default { error "unknown edit $verb" }
    }
    set lines [dict get $t $tb]
    set typ [typof [dict get $t corner]]
    # mc_set KEY VALUE, mc_scale KEY F: the value column
    if {$tb eq "mc" && $op in {set scale shift} && [llength $words] == 2} { set words [linsert $words 1 value] }
    set sel [lindex $words 0]; set i [find $lines $sel $typ]
    if {[string index $sel 0] eq "@"} { dict set subst $sel [cell $lines $i 0] }
    set cells [split [lindex $lines $i] \t]
    switch $op {
        drop { dict set t $tb [lreplace $lines $i $i]; return }
        add_copy {
            # a new id, or @SEL: the id of another row (the same id twice)
            set nk [lindex $words 1]
            if {[string index $nk 0] eq "@"} { set nk [cell $lines [find $lines $nk $typ] 0] }
            dict set t $tb [linsert $lines $i+1 [join [lreplace $cells 0 0 $nk] \t]]; return
        }
        corner_drop - corner_add { set cn corners; set new [recorner [cell $lines $i [col $lines corners]] $op [dict get $t corner]] }
        default {
            lassign $words - cn a
            set old [string trim [lindex $cells [col $lines $cn]]]
            set new [expr {$op eq "set" ? [join [lrange $words 2 end]] : [renum $old $op $a]}]
            if {$new eq "@typ"} { set new $typ }
        }
    }
    set c [col $lines $cn]
    # a planted edit that changes nothing would prove nothing
    if {[string trim $new] eq [string trim [lindex $cells $c]]} { error "$verb $sel $cn leaves '[lindex $cells $c]' as it is" }
    lset cells $c $new
    dict set t $tb [lreplace $lines $i $i [join $cells \t]]
}
# a row's corner list with its last corner dropped, or with the first corner it lacks added
proc recorner {list op clines} {
    set l [split $list ,]
    if {$op eq "corner_drop"} {
        if {[llength $l] < 2 || $list in {all mc}} { error "corner_drop: '$list' has not several corners" }
        return [join [lrange $l 0 end-1] ,]
    }
    if {$list in {all mc}} { error "corner_add: '$list' is no list" }
    foreach i [rowsidx $clines] { set k [cell $clines $i 0]; if {$k ni $l} { return [join [linsert $l end $k] ,] } }
    error "corner_add: '$list' lacks no corner"
}

# one case file -> {expect on patterns edits}; error on a malformed one
proc readcase {path} {
    if {![file readable $path]} { error "no case.txt" }
    set expect ""; set on live; set pats {}; set edits {}
    foreach l [split [slurp $path] \n] {
        if {[comment $l]} continue
        if {[regexp {^expect\s+(fail|pass)\s*$} $l -> expect]} continue
        if {[regexp {^on\s+(.*\S)\s*$} $l -> on]} continue
        if {[regexp {^pattern\s+(.*)$} $l -> p]} { lappend pats $p; continue }
        if {[catch {llength $l}]} { error "line is no word list: $l" }
        lappend edits $l
    }
    if {$expect eq ""} { error "no expect line" }
    if {![llength $edits]} { error "no edit" }
    foreach o $on { if {$o ni {live frozen}} { error "on '$o' (want live, frozen)" } }
    if {$expect eq "fail" && ![llength $pats]} { error "a fail case wants a pattern" }
    return [list $expect $on $pats $edits]
}

# run case NAME on copy ON (live or frozen) of F, labels L -> 1 if it behaved as expected
proc runcase {name cd on F L tmp} {
    set tag [expr {$on eq "live" ? $name : "$name ($on)"}]
    if {[catch {readcase $cd/case.txt} c]} { puts "FAIL spec-text case $tag: bad case.txt ($c)"; return 0 }
    lassign $c expect - pats edits
    set s [expr {$on eq "live" ? "" : "f"}]
    set t [dict create md [slurp [dict get $F md]] gone 0 spec [split [slurp [dict get $F ${s}spec]] \n] \
        corner [split [slurp [dict get $F ${s}corners]] \n] mc [split [slurp [dict get $F ${s}mc]] \n]]
    set subst [dict create @md [dict get $L md] @spec [dict get $L ${s}spec] @corners [dict get $L ${s}corners] @mc [dict get $L ${s}mc]]
    if {[catch { foreach e $edits { edit $e t subst } } err]} { puts "FAIL spec-text case $tag: bad case.txt ($err)"; return 0 }
    file delete -force $tmp
    set G {}
    foreach k {spec corners mc fspec fcorners fmc} { spit $tmp/$k.tsv [slurp [dict get $F $k]]; dict set G $k $tmp/$k.tsv }
    spit $tmp/${s}spec.tsv [join [dict get $t spec] \n]; spit $tmp/${s}corners.tsv [join [dict get $t corner] \n]; spit $tmp/${s}mc.tsv [join [dict get $t mc] \n]
    dict set G md $tmp/SPECIFICATION.md
    if {![dict get $t gone]} { spit $tmp/SPECIFICATION.md [dict get $t md] }
    set out [lindex [holdall $G $L] 0]
    set text [join $out \n]
    set map [concat {*}[lmap k [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $subst]] { list $k [regquote [dict get $subst $k]] }]]
    set miss {}; set first ""
    foreach p $pats {
        set p [string map $map $p]
        if {![regexp -- $p $text hit]} { lappend miss $p; continue }
        # the whole line that the first pattern found, for the report
        if {$first eq ""} { set first $hit; foreach l $out { if {[string first $hit $l] >= 0} { set first $l; break } } }
    }
    set got [expr {[llength $out] ? "fail" : "pass"}]
    if {$got ne $expect || [llength $miss]} {
        puts "FAIL spec-text case $tag: expected $expect, got $got[expr {[llength $miss] ? ", pattern not printed: [join $miss { | }]" : ""}]"
        foreach l $out { puts "    $l" }
        return 0
    }
    if {$expect eq "pass"} { puts "ok   spec-text case $tag: passed (allowed edit)"; return 1 }
    if {[string length $first] > 110} { set first "[string range $first 0 106]..." }
    puts "ok   spec-text case $tag: caught ($first)"
    return 1
}

# every case of tests/cases/spectext -> {caught passed bad}
proc planted {F L} {
    set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] spec_text.[pid]]
    set cases [lsort [glob -nocomplain -directory $::here/cases/spectext -type d *]]
    set n {fail 0 pass 0}; set bad 0
    if {![llength $cases]} { puts "FAIL spec-text: no planted case in [rel $::here/cases/spectext]"; incr bad }
    foreach cd $cases {
        set name [file tail $cd]
        set on live; set expect fail
        catch { lassign [readcase $cd/case.txt] expect on }
        foreach o $on { if {[runcase $name $cd $o $F $L $tmp]} { dict incr n $expect } else { incr bad } }
    }
    file delete -force $tmp
    return [list [dict get $n fail] [dict get $n pass] $bad]
}

# ---- command line
set F [dict create md [file join [file dirname $repo] shared SPECIFICATION.md] spec $repo/spec/spec.tsv \
    corners $repo/spec/corners.tsv mc $repo/spec/mc.tsv]
set frozen $here/cases/frozen
foreach {o v} $argv {
    switch -- $o {
        -spec - -corners - -mc { dict set F [string range $o 1 end] $v }
        -specfile { dict set F md $v }
        -frozen { set frozen $v }
        default { puts "usage: tclsh tests/spec_text.tcl ?-spec F? ?-corners F? ?-mc F? ?-frozen DIR? ?-specfile F?"; exit 2 }
    }
}
foreach k {spec corners mc} f {binding corners mc} { dict set F f$k $frozen/$f.tsv }
set L {}
dict for {k p} $F { dict set L $k [rel $p] }
lassign [holdall $F $L] out nrows
if {[llength $out]} {
    foreach l $out { puts "FAIL spec-text: $l" }
    puts "spec-text: [llength $out] fault[expr {[llength $out] == 1 ? "" : "s"}] against [dict get $L md] (planted cases not run)"
    exit 1
}
lassign [planted $F $L] caught passed bad
set allowed [expr {$passed ? "; $passed allowed edit[expr {$passed == 1 ? "" : "s"}] passed" : ""}]
if {$bad} { puts "spec-text: $nrows binding rows held against SPECIFICATION.md; $bad planted case runs NOT as expected"; exit 1 }
puts "spec-text: $nrows binding rows held against SPECIFICATION.md; $caught planted cases caught$allowed"
