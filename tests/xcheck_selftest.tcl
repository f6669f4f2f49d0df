#!/usr/bin/env tclsh
# tests/xcheck_selftest.tcl -- prove flow/xcheck.tcl passes a good run tree, catches every planted
# fault and holds every tolerance at its edge.
#
#   tclsh tests/xcheck_selftest.tcl        the folder cases, the tolerance edges, the sweep
#   tclsh tests/xcheck_selftest.tcl gen    write tests/cases/xcheck/edges.tsv afresh
#
# The good tree is tests/cases/xcheck/good/ (meas.txt, xcheck.txt, op dump, netlist, Monte Carlo
# run tables, copied from a run) in a scratch copy, with the waveforms its second values read
# written by tests/xcheck_waves.tcl from tests/cases/xcheck/waves.tsv (synthetic: a mean and
# cosines of known amplitude, phase and THD). It must pass.
#
# Each waveform's second value in the good tree must be its figure in waves.tsv (to 1e-5): the
# checker's methods on signals whose amplitude, phase, mean and THD are known.
#
# Folder cases: every other folder of tests/cases/xcheck/ holds files that replace the good tree's
# at the same relative path (a copy with one value doubled, sign-swapped, min for max, ...), and
# its case.txt says
#   expect pass|fail
#   pattern REGEX          the output must match (the fault is named)
#   table_drop KEY         remove the row KEY from a copy of spec/xcheck.tsv
#   table_set KEY COL VAL  set column COL (method kind tol reason) of the row KEY in that copy
#
# Tolerance edges, generated from the table and the good tree (tests/cases/xcheck/edges.tsv, made
# by `gen`: the test fails when it differs from a fresh generation, so a tolerance revision or a
# new kind of second value needs `gen`, no edit). The good tree's run with -values gives every pair
# held (block/bench key corner a b kind tol); the second value's form is its xcheck.txt word (a
# number, @gain, @thd, @vsat, @rows, @meas, ...), @mc for a summary held by its run's @mc line
# (@mc:min, @mc:max, @mc:absmax for its extras), or number:mc for a summary with second values of
# its own (filt_mc).
#   edge    for each form x kind (a zero tolerance apart), one key (another corner than the
#           typical one where the form has one): meas set so that the checker's own measure of the
#           difference is +1.01, -1.01 (must fail, naming the key and nothing else), +0.99 and -0.99
#           (must pass) times the tolerance: abs a = b +/- k tol; rel |a| above |b| with
#           |a-b|/|a| = k tol, or below with |a-b|/|b| = k tol; band a/b = tol^(+/-k). A zero
#           tolerance (counts, flags, settings), or rel about 0, has no width: 1.01 moves a by 1e-9
#           of it (must fail), 0.99 leaves it (must pass); an edge key is not a rel one about 0. A @vsat key moves every device's PSP margin (vds in
#           the op dump) with it, so the limiting device and its figure stay the same.
#   band    no row uses kind band: the first number-held rel key's row made band with the ratio
#           1/(1 - tol) in a copy of the table, then as edge.
#   tie     the limiting device's margin (@vsat): another device's PSP margin set 1.01 or 0.99 uV
#           above the smallest and read as the figure (+), or the smallest set that far below the
#           device read (-); flow/xcheck.tcl takes margins within 1 uV as the same figure.
#   limit   the limiting device named both ways (@vsat): another device made the PSP-limiting one,
#           its EKV estimate +1.01 (must fail) or +0.99 (must pass) times the tolerance above the
#           estimate's minimum (its ids set; one-sided: no device's estimate lies below the
#           minimum).
#   window  a Monte Carlo summary's yield window (spec/mc.tsv, the summary's mc_tol): every run's
#           value set to the nominal's second value times 1 +/- k tol, mc_yield read as 1 and the
#           summary's other keys as their new second values: 1.01 must fail on mc_yield, 0.99 pass.
#   corner  for each run held at several corners, its first key just past its tolerance (+1.01)
#           at a corner other than the typical one: must fail there and pass at the others.
# Sweep: every pair of the good tree at once in one copy, for each of +1.01, -1.01 (every key must
# fail), +0.99, -0.99 (the tree must pass); a second value that follows a planted meas (@meas)
# is planted again from the new second value until none moves.
# Exit 1 when a case does not behave.

set here  [file dirname [file normalize [info script]]]
set repo  [file dirname $here]
set xc    [file join $repo flow xcheck.tcl]
set cases [file join $here cases xcheck]
set edgesf [file join $cases edges.tsv]
set table0 [file join $repo spec xcheck.tsv]
set tmp   [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] xcheck_selftest.[pid]]
set TIE 1e-6   ;# flow/xcheck.tcl: PSP margins within 1 uV are the same figure
set UT [expr {1.380649e-23*(27 + 273.15)/1.602176634e-19}]  ;# flow/xcheck.tcl's EKV estimate, 27 C
set EDGECOLS {case kind form where key corner tol dev expect}
source [file join $repo flow spectab.tcl]
source [file join $here xcheck_waves.tcl]
file delete -force $tmp

proc slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }
proc spit {p s} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $s; close $f }
proc files_under {dir} {
    set out {}
    foreach p [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $p]} { lappend out {*}[files_under $p] } else { lappend out $p }
    }
    return $out
}
proc copy_tree {src dst} { file mkdir [file dirname $dst]; file copy $src $dst }
proc run_xcheck {args} {
    set rc [catch {exec [info nameofexecutable] $::xc {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    return [list $rc $out]
}

set npass 0; set nfail 0
proc verdict {ok name got {lines {}}} {
    if {$ok} { incr ::npass; puts "ok   $name ($got)"; return }
    incr ::nfail; puts "FAIL $name: $got"
    foreach l $lines { puts "     $l" }
}

# ---------------------------------------------------------------- the table copy of a case
# the table's row keys in file order
proc table_keys {} {
    set ks {}
    foreach line [split [slurp $::table0] \n] {
        if {$line ne "" && [string index $line 0] ne "#"} { lappend ks [lindex [split $line \t] 0] }
    }
    return $ks
}
# the row flow/xcheck.tcl uses for a key (its find_row: most specific first)
proc row_of {where key} {
    set ks [table_keys]
    foreach k [list $where/$key [file tail $where]/$key $key $where/*] { if {$k in $ks} { return $k } }
    error "no row for $where $key"
}
# copy of spec/xcheck.tsv without the rows DROPS and with SETS {key col value ...}
proc write_table {path drops sets} {
    set tab {}; set hit {}
    foreach line [split [slurp $::table0] \n] {
        set c [split $line \t]
        if {[lindex $c 0] in $drops} continue
        foreach {k col v} $sets {
            if {[lindex $c 0] ne $k} continue
            set i [lsearch -exact {key method kind tol reason} $col]
            if {$i < 1} { error "table_set: bad column $col" }
            set c [lreplace $c $i $i $v]; lappend hit $k
        }
        lappend tab [join $c \t]
    }
    foreach {k col v} $sets { if {$k ni $hit} { error "table_set: no row $k" } }
    spit $path [join $tab \n]
}

# ---------------------------------------------------------------- folder cases
proc folder_case {cdir} {
    set name [file tail $cdir]
    set root $::tmp/$name/run
    copy_tree $::tmp/good $root
    set expect pass; set pattern {xcheck: [0-9]+ ok, 0 failed}; set drops {}; set sets {}
    if {![file exists $cdir/case.txt]} { verdict 0 $name "no case.txt"; return }
    foreach line [split [slurp $cdir/case.txt] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        switch -- [lindex $line 0] {
            expect     { set expect [lindex $line 1] }
            pattern    { set pattern [lindex $line 1] }
            table_drop { lappend drops [lindex $line 1] }
            table_set  { lappend sets {*}[lrange $line 1 3] }
            default    { verdict 0 $name "unknown directive [lindex $line 0]"; return }
        }
    }
    foreach f [files_under $cdir] {
        set rel [string range $f [string length $cdir/] end]
        if {$rel ne "case.txt"} { spit $root/$rel [slurp $f] }
    }
    if {[catch {write_table $::tmp/$name/xcheck.tsv $drops $sets} msg]} { verdict 0 $name $msg; return }
    lassign [run_xcheck -root $root -table $::tmp/$name/xcheck.tsv] rc out
    set got [expr {$rc == 0 ? "pass" : "fail"}]
    set ok [expr {$got eq $expect && [regexp -line -- $pattern $out]}]
    verdict $ok $name [expr {$ok ? $got : "expected $expect matching {$pattern}, got $got (exit $rc)"}] \
        [lsearch -all -inline -regexp [split $out \n] {FAIL|^xcheck: }]
    if {$ok && [info exists ::env(XC_VERBOSE)]} { foreach l [split $out \n] { if {[string match *FAIL* $l]} { puts "     $l" } } }
}

# ---------------------------------------------------------------- the pairs the good tree holds
# -values file -> dict "where key corner" -> {a b kind tol}
proc read_values {path} {
    set d {}
    foreach l [split [string trim [slurp $path]] \n] {
        lassign $l where key corner a b kind tol
        dict set d [list $where $key $corner] [list $a $b $kind $tol]
    }
    return $d
}
# the xcheck.txt line of KEY in DIR (its words after the key), "" when none
proc xline {dir key} {
    if {![file exists $dir/xcheck.txt]} { return "" }
    foreach l [split [slurp $dir/xcheck.txt] \n] { if {[lindex $l 0] eq $key} { return [lrange $l 1 end] } }
    return ""
}
# a summary key held by its run's @mc line: @mc, or @mc:STAT for an extra (COL:STAT:KEY)
proc mc_form {root where key} {
    foreach xf [glob -nocomplain -directory $root/$where */xcheck.txt] {
        foreach l [split [slurp $xf] \n] {
            if {[lindex $l 0] ne "@mc"} continue
            foreach x [lrange $l 5 end] { lassign [split $x :] col stat k; if {$k eq $key} { return @mc:$stat } }
        }
    }
    return @mc
}
# the second value's form: number, @method, @mc or @mc:STAT (a summary held by its run's @mc line)
# or number:mc (a summary's own xcheck.txt, made from each run's second readings)
proc form {root where key corner} {
    set dir $root/$where/$corner
    if {$corner eq "mc" && ![file exists $dir/xcheck.txt]} { return [mc_form $root $where $key] }
    set w [lindex [xline $dir $key] 0]
    if {[string index $w 0] eq "@"} { return $w }
    return [expr {$corner eq "mc" ? "number:mc" : "number"}]
}

# ---------------------------------------------------------------- the cases (edges.tsv rows)
proc expect {dev} { expr {abs($dev) > 1 ? "fail" : "pass"} }
proc four {case kind form p tol} {
    lmap dev {+1.01 -1.01 +0.99 -0.99} { list $case $kind $form {*}$p $tol $dev [expect $dev] }
}
# the pairs of the good tree, sorted, each with its form in front: {form {where key corner}} ...
proc formed {vals} { lmap p [lsort [dict keys $vals]] { list [form $::tmp/good {*}$p] $p } }
# edge: for each form x kind (zero tolerance apart), the first pair (not a rel one about 0), the
# first at another corner than the typical one once there is one; band: the first number-held
# rel one's row made band
proc kind_rows {vals} {
    set typ [spectab::typical]
    set groups {}
    foreach fp [formed $vals] {
        lassign $fp form p
        lassign [dict get $vals $p] a b kind tol
        if {$kind eq "rel" && $b == 0} continue
        set g [list $form $kind [expr {$tol == 0}]]
        if {![dict exists $groups $g] || ([lindex [dict get $groups $g] 2] eq $typ && [lindex $p 2] ne $typ)} { dict set groups $g $p }
    }
    set rows {}; set band ""
    dict for {g p} $groups {
        lassign $g form kind
        set tol [lindex [dict get $vals $p] 3]
        lappend rows {*}[four edge $kind $form $p $tol]
        if {$band eq "" && $form eq "number" && $kind eq "rel" && $tol > 0} { set band [four band band $form $p [format %.12g [expr {1.0/(1.0 - $tol)}]]] }
    }
    if {$band eq ""} { error "no number-held rel pair for the band cases" }
    return [concat $rows $band]
}
# tie and limit: the first @vsat pair
proc vsat_rows {vals} {
    set vs [lsearch -all -inline -index 0 [formed $vals] @vsat]
    if {![llength $vs]} { error "no @vsat pair for the tie and limit cases" }
    set p [lindex $vs 0 1]
    lassign [dict get $vals $p] a b kind tol
    return [concat [four tie tie @vsat $p $::TIE] [lrange [four limit $kind @vsat $p $tol] 0 0] [lrange [four limit $kind @vsat $p $tol] 2 2]]
}
# window: the first summary held by an @mc line, with its mc_tol
proc window_rows {vals} {
    foreach fp [formed $vals] {
        lassign $fp form p
        if {$form ne "@mc" || [lrange $p 1 2] ne {mc_yield mc}} continue
        set tol [lindex [dict get $vals [list [lindex $p 0] mc_tol mc]] 1]
        return [four window window @mc $p [format %.12g $tol]]
    }
    error "no @mc summary with mc_yield for the window cases"
}
# corner: each run held at the typical corner and another, its first key there past its tolerance
proc corner_rows {vals} {
    set typ [spectab::typical]
    set rows {}; set seen {}
    foreach fp [formed $vals] {
        lassign $fp form p
        lassign $p where key corner
        if {$corner in [list mc $typ] || $where in $seen || ![dict exists $vals [list $where $key $typ]]} continue
        lassign [dict get $vals $p] a b kind tol
        if {$kind eq "rel" && $b == 0} continue
        lappend seen $where
        lappend rows [lindex [four corner $kind $form $p $tol] 0]
    }
    if {![llength $rows]} { error "no run held at several corners for the corner case" }
    return $rows
}
proc edge_rows {vals} { concat [kind_rows $vals] [vsat_rows $vals] [window_rows $vals] [corner_rows $vals] }
proc edges_text {rows} {
    set t "# tolerance edges of flow/xcheck.tcl, made by `tclsh tests/xcheck_selftest.tcl gen`: do not edit, regenerate\n"
    append t "# (the cases are described in tests/xcheck_selftest.tcl; the planted values are computed at each run\n"
    append t "# from the good tree's second values, to full precision)\n"
    append t [join $::EDGECOLS \t]\n
    foreach r $rows { append t [join $r \t]\n }
    return $t
}

# ---------------------------------------------------------------- planting
# meas value k of the checker's own measure of the difference: dev = +/-k times tol
proc edge_value {b kind tol dev} {
    set k [expr {abs($dev)}]; set s [expr {$dev < 0 ? -1.0 : 1.0}]
    # no width: a zero tolerance, or a rel one about 0 (every other value is 100 % off)
    if {$tol == 0 || ($kind eq "rel" && $b == 0)} { return [expr {$k > 1 ? $b + $s*1e-9*max(abs($b), 1.0) : $b}] }
    switch -- $kind {
        abs  { return [expr {$b + $s*$k*$tol}] }
        rel  { return [expr {$s > 0 ? $b/(1.0 - $k*$tol) : $b*(1.0 - $k*$tol)}] }
        band { return [expr {$b*$tol**($s*$k)}] }
    }
    error "no edge for kind $kind"
}
proc num {v} { format %.17g $v }
proc get_meas {file key} {
    foreach l [split [slurp $file] \n] { if {[lindex $l 0] eq $key && [string index $l 0] ne "#"} { return [lindex $l 1] } }
    error "no $key in $file"
}
proc set_meas {file key v} {
    set out {}; set hit 0
    foreach l [split [slurp $file] \n] {
        if {[lindex $l 0] eq $key && [string index [string trim $l] 0] ne "#"} { set l "$key [num $v]"; incr hit }
        lappend out $l
    }
    if {$hit != 1} { error "$key $hit times in $file" }
    spit $file [join $out \n]
}
# op dump of a @vsat key -> dict device -> quantity (gm, ids, vds, vdss, ...) -> value
proc opvals {opf} {
    set d {}
    foreach l [split [slurp $opf] \n] {
        if {[regexp {^\s*(\S+)\[(\w+)\]\s*=\s*(\S+)} $l -> dev q v]} { dict set d $dev $q $v }
    }
    return $d
}
# set quantities in the op dump: NEW is device -> quantity -> value
proc set_op {opf new} {
    set out {}
    foreach l [split [slurp $opf] \n] {
        if {[regexp {^(\s*(\S+)\[(\w+)\]\s*=\s*)\S+} $l -> head dev q] && [dict exists $new $dev $q]} { set l $head[num [dict get $new $dev $q]] }
        lappend out $l
    }
    spit $opf [join $out \n]
}
# devices by PSP margin (vds - vdss), smallest first: {device margin} ...
proc psp_order {op} {
    lsort -real -index 1 [lmap {d q} $op { list $d [expr {[dict get $q vds] - [dict get $q vdss]}] }]
}
proc opfile {dir key} {
    set x [xline $dir $key]
    if {[lindex $x 0] ne "@vsat"} { error "$key in $dir is not held by @vsat" }
    return $dir/[lindex $x 1]
}
# plant meas A for KEY; a @vsat key moves every PSP margin by the same step
proc plant {root where key corner a} {
    set dir $root/$where/$corner
    if {[form $root $where $key $corner] eq "@vsat"} {
        set opf [opfile $dir $key]
        set s [expr {$a - [get_meas $dir/meas.txt $key]}]
        set new {}
        dict for {dev q} [opvals $opf] { dict set new $dev vds [expr {[dict get $q vds] + $s}] }
        set_op $opf $new
    }
    set_meas $dir/meas.txt $key $a
}
# tie: another device's margin k uV above the smallest and read as the figure (+), or the
# smallest k uV below the device read (-)
proc plant_tie {root where key corner dev} {
    set dir $root/$where/$corner
    set opf [opfile $dir $key]
    set op [opvals $opf]
    set pm [psp_order $op]
    lassign [lindex $pm 0] p m0; lassign [lindex $pm 1] o
    set step [expr {abs($dev)*$::TIE}]
    if {$dev > 0} { set vo [expr {[dict get $op $o vdss] + $m0 + $step}]; set vp [dict get $op $p vds] } else {
        set vo [expr {[dict get $op $o vdss] + $m0}]; set vp [expr {[dict get $op $p vdss] + $m0 - $step}] }
    # written to 17 digits: the checker reads back these doubles and subtracts as here
    set_op $opf [dict create $o [dict create vds $vo] $p [dict create vds $vp]]
    set_meas $dir/meas.txt $key [expr {double([num $vo]) - [dict get $op $o vdss]}]
}
# limit: another device made the PSP-limiting one (1 mV below the smallest, read as the figure)
# with its EKV estimate k tol above the estimate's minimum b, through its ids: above IC = 0 the
# estimate is vds - 2 UT - 2 |ids|/(|gm| n), so a probe with its estimate driven 1 V down (then
# the minimum, which the checker's -values gives) fixes the rest of it. The devices are tried in
# the order of their PSP margins until one reaches b + k tol above IC = 0.
proc plant_limit {root table where key corner dev vals} {
    set dir $root/$where/$corner
    set opf [opfile $dir $key]
    set op [opvals $opf]
    set p [list $where $key $corner]
    lassign [dict get $vals $p] a0 b kind tol
    set order [psp_order $op]
    set m0 [lindex $order 0 1]
    foreach ym [lrange $order 1 end] {
        set y [lindex $ym 0]
        foreach q {gm gmb ids vds vdss} { set $q [dict get $op $y $q] }
        set slope [expr {2.0/(abs($gm) + abs($gmb))}]    ;# 2/(|gm| n), n = 1 + |gmb|/|gm|
        set sgn [expr {$ids < 0 ? -1.0 : 1.0}]
        set iprobe [expr {abs($ids) + 1.0/$slope}]
        set vy [expr {$vdss + $m0 - 1e-3}]
        set_op $opf [dict create $y [dict create vds $vy ids [expr {$sgn*$iprobe}]]]
        set_meas $dir/meas.txt $key [expr {double([num $vy]) - $vdss}]
        file delete $root.values
        run_xcheck -root $root -table $table -values $root.values
        set pv [read_values $root.values]
        if {![dict exists $pv $p]} { error "the probe of $y gives no second value" }
        set c [expr {[lindex [dict get $pv $p] 1] + $slope*$iprobe}]
        set ik [expr {($c - $b - abs($dev)*$tol)/$slope}]
        # above IC = 0 (|ids| >= |gm| n UT) the estimate is linear in ids
        if {$ik >= 2.0*$::UT/$slope} { set_op $opf [dict create $y [dict create ids [expr {$sgn*$ik}]]]; return }
        set_op $opf [dict create $y [dict create vds $vds ids $ids]]
    }
    error "no device reaches the estimate's minimum + [format %g $dev] tol above IC = 0"
}
# window: every run's value at the nominal times 1 + dev tol, mc_yield read as 1
proc plant_window {root where dev vals} {
    set rdir ""
    foreach xf [glob -nocomplain -directory $root/$where */xcheck.txt] {
        foreach l [split [slurp $xf] \n] { if {[lindex $l 0] eq "@mc"} { set rdir [file dirname $xf]; set mc [lrange $l 1 end] } }
    }
    if {$rdir eq ""} { error "no @mc line under $where" }
    lassign $mc f col nomb nomkey
    set nom [lindex [dict get $vals [list $where ${nomkey}_nominal mc]] 1]
    set tol [lindex [dict get $vals [list $where mc_tol mc]] 1]
    set lines [split [string trim [slurp $rdir/$f]] \n]
    set ci [lsearch -exact [regsub {^#\s*} [lindex $lines 0] ""] $col]
    if {$ci < 0} { error "no column $col in $f" }
    set out [list [lindex $lines 0]]
    foreach l [lrange $lines 1 end] { lappend out [join [lreplace $l $ci $ci [num [expr {$nom*(1.0 + $dev*$tol)}]]] " "] }
    spit $rdir/$f [join $out \n]\n
    set_meas $root/$where/mc/meas.txt mc_yield 1
}

# ---------------------------------------------------------------- running a planted tree
# run the checker on ROOT with TABLE; with SETTLE (a list of pairs, and the dict PLANTED pair ->
# {b kind tol dev}), plant again each pair whose second value moved, until none moves
proc run_planted {root table {settle {}} {planted {}}} {
    for {set i 0} {$i < 4} {incr i} {
        file delete $root.values
        lassign [run_xcheck -root $root -table $table -values $root.values] rc out
        if {![file exists $root.values]} { return [list $rc $out] }
        set now [read_values $root.values]
        set moved 0
        foreach p $settle {
            if {![dict exists $now $p]} continue
            set b [lindex [dict get $now $p] 1]
            if {[dict exists $planted $p]} {
                lassign [dict get $planted $p] b0 kind tol dev
                if {$b == $b0} continue
                dict set planted $p [list $b $kind $tol $dev]
                plant $root {*}$p [edge_value $b $kind $tol $dev]
            } else {
                if {$b == [lindex [dict get $now $p] 0]} continue
                plant $root {*}$p $b
            }
            incr moved
        }
        if {!$moved} { return [list $rc $out] }
    }
    return [list 99 "second values still moving after 4 plantings"]
}
# lines of OUT for pair P; judged: fail wants exit 1 and every FAIL line P's, pass exit 0 and P ok
proc pair_lines {out p} {
    lassign $p where key corner
    lsearch -all -inline -glob [split $out \n] "xcheck $where $key $corner: *"
}
proc judge {rc out p expect} {
    set mine [pair_lines $out $p]
    set fails [lsearch -all -inline -regexp [split $out \n] { FAIL$}]
    if {$expect eq "fail"} {
        return [expr {$rc == 1 && [llength $mine] && [string match "* FAIL" [lindex $mine end]] && [llength $fails] == [llength $mine]}]
    }
    return [expr {$rc == 0 && [llength $mine] && [string match "* ok" [lindex $mine end]]}]
}

proc edge_case {n row vals} {
    lassign $row case kind form where key corner tol dev expect
    set p [list $where $key $corner]
    set name "$case $kind $form $where $key $corner [format %+g $dev] tol"
    set root $::tmp/edge$n/run
    copy_tree $::tmp/good $root
    set sets {}
    if {$case eq "band"} { set sets [list [row_of $where $key] kind band [row_of $where $key] tol $tol] }
    if {[catch {
        write_table $::tmp/edge$n/xcheck.tsv {} $sets
        set settle {}
        switch -- $case {
            edge - band - corner { plant $root {*}$p [edge_value [lindex [dict get $vals $p] 1] $kind $tol $dev] }
            tie    { plant_tie $root $where $key $corner $dev }
            limit  { plant_limit $root $::tmp/edge$n/xcheck.tsv $where $key $corner $dev $vals }
            window {
                plant_window $root $where $dev $vals
                set settle [lsearch -all -inline -index 0 [dict keys $vals] $where]
                set settle [lsearch -all -inline -not -index 1 $settle mc_yield]
            }
        }
        lassign [run_planted $root $::tmp/edge$n/xcheck.tsv $settle] rc out
    } msg]} { verdict 0 $name "cannot build the case: $msg"; return }
    set ok [judge $rc $out $p $expect]
    if {$ok && $case eq "corner"} {
        foreach q [dict keys $vals] {
            if {[lrange $q 0 1] eq [lrange $p 0 1] && $q ne $p && ![string match "* ok" [lindex [pair_lines $out $q] end]]} { set ok 0 }
        }
    }
    verdict $ok $name [expr {$ok ? $expect : "expected $expect (exit $rc)"}] \
        [concat [pair_lines $out $p] [lsearch -all -inline -regexp [split $out \n] {FAIL|^xcheck: }]]
    if {$ok && [info exists ::env(XC_VERBOSE)]} { foreach l [pair_lines $out $p] { puts "     $l" } }
}

# every pair at DEV tol at once
proc sweep {dev vals} {
    set root $::tmp/sweep[string map {+ p - m . _} $dev]/run
    copy_tree $::tmp/good $root
    write_table $root.tsv {} {}
    set planted {}
    set pairs {}
    dict for {p v} $vals {
        lassign $v a b kind tol
        lappend pairs $p
        dict set planted $p [list $b $kind $tol $dev]
        if {[catch {plant $root {*}$p [edge_value $b $kind $tol $dev]} msg]} { verdict 0 "sweep $dev tol" "cannot plant $p: $msg"; return }
    }
    lassign [run_planted $root $root.tsv $pairs $planted] rc out
    set expect [expect $dev]
    set bad {}
    foreach p $pairs {
        set l [lindex [pair_lines $out $p] end]
        if {![string match [expr {$expect eq "fail" ? "* FAIL" : "* ok"}] $l]} { lappend bad "[join $p { }]: [expr {$l eq "" ? "no line" : $l}]" }
    }
    if {$expect eq "pass" && $rc != 0} { lappend bad "exit $rc" }
    if {$expect eq "fail" && $rc != 1} { lappend bad "exit $rc" }
    verdict [expr {![llength $bad]}] "sweep [format %+g $dev] tol, [llength $pairs] pairs" \
        [expr {[llength $bad] ? "[llength $bad] not as expected ($expect)" : "every one $expect"}] $bad
}

# each waveform's second value is its figure (to 1e-5: the samples sit on the DFT's grid)
proc waves_given {vals figpath} {
    set bad {}
    dict for {rk fig} [waves::figures $figpath] {
        lassign [split [lindex $rk 0] /] block bench corner
        set p [list $block/$bench [lindex $rk 1] $corner]
        if {![dict exists $vals $p]} { lappend bad "[join $p { }]: not held"; continue }
        set b [lindex [dict get $vals $p] 1]
        if {abs($b - $fig) > 1e-5*abs($fig) + 1e-15} { lappend bad "[join $p { }]: second value $b, figure $fig" }
    }
    verdict [expr {![llength $bad]}] "waves: [dict size [waves::figures $figpath]] second values of the synthetic waveforms" \
        [expr {[llength $bad] ? "[llength $bad] not their figure" : "each its figure"}] $bad
}

# ---------------------------------------------------------------- main
if {[catch {
    copy_tree $cases/good $tmp/good
    waves::write $cases/good [file join $cases waves.tsv] $tmp/good
} msg]} { puts "FAIL good tree: cannot write its waveforms: $msg"; file delete -force $tmp; exit 1 }

# the good tree, with every pair it holds
lassign [run_xcheck -root $tmp/good -values $tmp/good.values] rc out
verdict [expr {$rc == 0 && [regexp -line {^xcheck: [0-9]+ ok, 0 failed$} $out]}] good [expr {$rc == 0 ? "pass" : "fail (exit $rc)"}] \
    [lsearch -all -inline -regexp [split $out \n] {FAIL|^xcheck: }]
if {$rc != 0} { puts "xcheck_selftest: the good tree fails, no edges built"; file delete -force $tmp; exit 1 }
set vals [read_values $tmp/good.values]
waves_given $vals [file join $cases waves.tsv]
if {[catch {edge_rows $vals} rows]} { puts "FAIL edges: cannot generate: $rows"; file delete -force $tmp; exit 1 }
set fresh [edges_text $rows]

if {[lindex $argv 0] eq "gen"} {
    spit $edgesf $fresh
    puts "xcheck_selftest: wrote [llength $rows] edge cases to [file tail $edgesf]"
    file delete -force $tmp; exit 0
}
if {![file exists $edgesf] || [slurp $edgesf] ne $fresh} {
    verdict 0 edges.tsv "differs from a fresh generation (run: tclsh tests/xcheck_selftest.tcl gen)"
}

foreach cdir [lsort [glob -directory $cases -type d *]] { if {[file tail $cdir] ne "good"} { folder_case $cdir } }
set n 0
foreach r $rows { edge_case [incr n] $r $vals }
foreach dev {+1.01 -1.01 +0.99 -0.99} { sweep $dev $vals }

file delete -force $tmp
puts "xcheck_selftest: $npass passed, $nfail failed"
exit [expr {$nfail > 0}]
