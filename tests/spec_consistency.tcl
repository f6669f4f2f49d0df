#!/usr/bin/env tclsh
# One source of truth: corners, Monte Carlo settings, extraction corners and limits live in
# spec/. This holds every other place that names one against spec/, printing both values on a
# mismatch:
#   - the Makefile's resolved corner and Monte Carlo variables;
#   - every corner name written anywhere in the flow, benches, tests, docs and READMEs;
#   - kit corner sections (mos_*, cap_*) and .temp / vsup / mc_runs set outside spec/;
#   - the Monte Carlo tolerances and corner written into spec.tsv's figures;
#   - rows that say "1.2 V corners" against the corners' VDD;
#   - the README's and the committed datasheet's Monte Carlo runs, seeds, tolerance, corners
#     and limits;
#   - the simulators' cap units (blocks/sims.tsv) against their schematics.
# A place whose text this cannot read (a pattern that does not match, a file missing) fails.
# Then the planted cases tests/cases/consistency/*/case.txt run, each on a copy of the
# repository (format in tests/cases/README.md): every fail case must fail printing its patterns,
# every pass case pass.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo flow spectab.tcl]
source [file join $here tablecase.tcl]

proc tmpdir {} { expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"} }
proc fail {msg} { lappend ::fails "FAIL spec-consistency: $msg" }
proc hold {where what got want} {
    incr ::nchk
    if {$got ne $want} { fail "$where: $what is '$got', spec/ says '$want'" }
}
# regexp RE on TEXT into the caller's VARS; an unmatched pattern fails (a line not read is no pass)
proc need {where what re text args} {
    incr ::nchk
    if {[uplevel 1 [list regexp -- $re $text -] $args]} { return 1 }
    fail "$where: cannot read $what (no match for /$re/)"
    return 0
}

# 1. the Makefile's resolved variables (one make run prints them all)
proc makefile_vars {root} {
    set mc [spectab::mc]
    set want [list ALL_CORNERS [spectab::corner_names] CI_CORNERS [spectab::corner_names ci] PEX_CORNERS [spectab::corner_names pex] \
        TYP [spectab::typical] MC_CORNER [dict get $mc corner] MC_RUNS_FULL [dict get $mc runs_full] MC_RUNS_CI [dict get $mc runs_ci] \
        MC_SEED [dict get $mc seed_first]]
    # make's stderr (a $(shell) that failed) apart from the values, named when they do not come;
    # without the parent's MAKEFLAGS: under make -j (make test) the print targets ran and printed in any order
    set errf [file join [tmpdir] spec_consistency_make.[pid]]
    set rc [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -s -C $root --no-print-directory {*}[lmap {v -} $want { string cat print- $v }] 2> $errf} got]
    set err [string trim [slurp $errf]]; file delete $errf
    if {$rc} { fail "Makefile: make failed: [lindex [split "$err\n$got" \n] 0]"; return }
    set got [split $got \n]
    if {[llength $got] != [dict size $want]} { fail "Makefile: printed [llength $got] lines for [dict size $want] variables ([lindex [split $err \n] 0])"; return }
    foreach {var w} $want g $got { hold Makefile $var [string trim $g] [join $w] }
}

# the files that may name a corner (test fixtures excepted: tests/cases holds deliberately unknown ones)
proc scanned {root} {
    set files {}
    foreach pat {Makefile README.md .ci/run flow/* bench/* tests/*.tcl docs/*.md blocks/*/* cells/*/* spec/*.md spec/spec.tsv spec/unmet.tsv} {
        foreach f [glob -nocomplain -directory $root -type f $pat] {
            if {[file extension $f] in {.png .gds}} continue
            lappend files $f
        }
    }
    return $files
}

# 2. corner names anywhere
proc corner_names {root} {
    set names [spectab::corner_names]
    foreach f [scanned $root] {
        set ln 0
        foreach l [split [slurp $f] \n] {
            incr ln
            foreach m [regexp -all -inline {\m(tt|ss|ff|sf|fs)_1v[0-9]+\M} $l] {
                if {[regexp {^(tt|ss|ff|sf|fs)$} $m]} continue
                incr ::nchk
                if {$m ni $names} { fail "[string range $f [string length $root/] end]:$ln names corner '$m', spec/corners.tsv has [join $names {, }]" }
            }
        }
    }
}

# 3. kit sections, temperatures, supplies and Monte Carlo runs set outside spec/ (benches,
#    flow): each would be a second source (tests/spec_text.tcl names the specification's own
#    corners, tt/ss/ff, to hold spec/ against its text: it reads spec/, it sets nothing)
proc set_outside {root} {
    foreach f [scanned $root] {
        if {[string match */spec/* $f] || [string match *.md $f] || [string match */tests/spec_consistency.tcl $f] || [string match */tests/spec_text.tcl $f]} continue
        set ln 0
        foreach l [split [slurp $f] \n] {
            incr ln
            set code [regsub {(^\s*[*#].*|;\s*#.*)$} $l ""]
            foreach {what re} {{a MOS section} {\mmos_(tt|ss|ff|sf|fs)\M} {a MIM section} {\mcap_(typ|wcs|bcs)\M} {a temperature} {^\s*\.temp\s+[-0-9]} {a supply} {\.param\s.*\mvsup\s*=\s*[0-9]} {a run count} {\.param\s.*\mmc_runs\s*=\s*[0-9]} {a seed} {\.param\s.*\mseed_first\s*=\s*[0-9]}} {
                incr ::nchk
                if {[regexp -- $re $code]} { fail "[string range $f [string length $root/] end]:$ln sets $what itself: '[string trim $l]' (spec/ is the one source)" }
            }
        }
    }
}

# 4. spec.tsv's figures and reasons against the Monte Carlo settings and the corner table
proc spec_figures {root} {
    set mc [spectab::mc]; set ct [spectab::corners]
    set mcname [dict get $mc corner]
    if {![need spec/mc.tsv "the Monte Carlo corner '$mcname' as NN_1vDD" {^(\w\w)_1v(\d+)$} $mcname mcm mcv]} return
    foreach l [split [slurp $root/spec/spec.tsv] \n] {
        set c [split $l \t]
        if {[llength $c] != 11 || [string index $l 0] eq "#"} continue
        lassign $c id block kind figure key corners unit specification lo hi reason
        set where "spec.tsv $id figure"
        if {$key eq "mc_yield" && [string match filter_* $block]} {
            if {[need $where "'f0 within +/-N% of F MHz'" {f0 within \+/-([0-9.]+)% of ([0-9.]+) MHz} $figure t fr]} {
                hold $where "f0 tolerance" [expr {$t / 100.0}] [expr {double([dict get $mc filter_f0_tol])}]
                hold $where "f0 reference" [expr {$fr*1e6}] [expr {double([dict get $mc filter_f0_ref])}]
            }
            if {[need $where "'LO<=Q<=HI'" {([0-9.]+)<=Q<=([0-9.]+)} $figure ql qh]} {
                hold $where "Q low" $ql [dict get $mc filter_q_lo]; hold $where "Q high" $qh [dict get $mc filter_q_hi]
            }
            if {[need $where "'MC yield MOS V.VV V'" {MC yield (\w+) ([0-9.]+) V} $figure fm fv]} {
                hold $where "corner" "${fm} ${fv} V" "$mcm 1.$mcv V"
            }
        } elseif {$key eq "mc_yield"} {
            # the block's one yield window of spec/mc.tsv (integ_fu_tol, gm_G_nom_tol)
            set tk [lsearch -all -inline -regexp [dict keys $mc] "^${block}_.*_tol\$"]
            if {[llength $tk] != 1} { fail "spec/mc.tsv has [llength $tk] yield windows for $block ([join $tk { }]), want one"; continue }
            if {[need $where "'within +/-N%'" {within \+/-([0-9.]+)%} $figure t]} { hold $where "tolerance" [expr {$t / 100.0}] [expr {double([dict get $mc $tk])}] }
            if {[need $where "'MC yield CORNER:'" {MC yield (\w+):} $figure fc]} { hold $where "corner" $fc $mcname }
        }
        if {[string match "*1.2 V corners*" $reason] || [string match "*1.2 V corners*" $figure]} {
            foreach k [split $corners ,] {
                if {![dict exists $ct $k]} { fail "spec.tsv $id (1.2 V corners): corner '$k' is not in spec/corners.tsv"; continue }
                hold "spec.tsv $id (1.2 V corners)" "VDD of $k" [expr {double([dict get $ct $k vdd])}] 1.2
            }
        }
    }
}

# 5. README: the Monte Carlo run counts of make and make test, and the CI corners
proc readme {root} {
    set mc [spectab::mc]
    set rd [slurp $root/README.md]
    if {[need README.md "the 'make test' line's corners and Monte Carlo runs" {(?n)make test .*\(([^)]*), Monte Carlo of (\d+)\)} $rd rc rn]} {
        hold README.md "make test corners" [join [split [string map {" " ""} $rc] ,]] [join [spectab::corner_names ci]]
        hold README.md "make test Monte Carlo runs" $rn [dict get $mc runs_ci]
    }
    if {[need README.md "the 'make' line's Monte Carlo runs" {(?n)^\s*make\s+#.*Monte Carlo of (\d+)} $rd fn]} {
        hold README.md "make Monte Carlo runs" $fn [dict get $mc runs_full]
    }
}

# 6. the committed datasheets (the cell's and the integrator's): each one's corner table, the
#    integrator's Monte Carlo line, the limits of both
proc datasheets {root} {
    set mc [spectab::mc]; set mcname [dict get $mc corner]
    set ds {}
    foreach s {gm integ} {
        set f docs/${s}_datasheet.md
        dict set ds $f [slurp $root/$f]
        dict for {k d} [spectab::corners] {
            set re [string map [list @K@ $k] {\| @K@ \| ([^|]*) \| ([^|]*) \| ([^|]*) V \| ([^|]*) C \|}]
            if {![need $f "a line for corner $k" $re [dict get $ds $f] m cap v t]} continue
            hold "$f corner $k" "MOS, MIM, VDD, T" "$m $cap $v $t" "[dict get $d mos] [dict get $d cap] [dict get $d vdd] [dict get $d temp]"
        }
    }
    set f docs/integ_datasheet.md
    if {[need $f "the Monte Carlo line" {Monte Carlo \(mismatch, (\w+), (\d+) runs, fixed seeds (\d+)\.\.(\d+)\).*yield within \+/-([0-9.]+) %} [dict get $ds $f] c n s1 s2 t]} {
        hold $f "Monte Carlo corner" $c $mcname
        hold $f "Monte Carlo runs" $n [dict get $mc runs_full]
        hold $f "Monte Carlo seeds" "$s1..$s2" "[dict get $mc seed_first]..[expr {[dict get $mc seed_first] + [dict get $mc runs_full] - 1}]"
        hold $f "Monte Carlo tolerance" [expr {$t / 100.0}] [expr {double([dict get $mc integ_fu_tol])}]
    }
    foreach l [split [exec tclsh $root/flow/datasheet.tcl -limits 2>@1] \n] {
        if {[llength [split $l \t]] != 2} { fail "flow/datasheet.tcl -limits: unparsed line '$l'"; continue }
        lassign [split $l \t] id lim
        set re [string map [list @ID@ $id] {(?n)^\| @ID@ \|.*\| ([^|]*) \| ([^|]*) \| ([^|]*) \|\s*$}]
        set f [lindex [dict keys [dict filter $ds script {f t} { regexp -- $re $t }]] 0]
        if {![need [expr {$f eq "" ? "docs/gm_datasheet.md, integ_datasheet.md" : $f}] "row $id's limit" $re [expr {$f eq "" ? "" : [dict get $ds $f]}] dl]} continue
        # without a hand sizing in run/ a hand-relative limit is only its symbolic part
        set dl [string trim $dl]
        if {[string first " = " $lim] < 0 && [string first " = " $dl] >= 0} { set dl [string range $dl 0 [expr {[string first " = " $dl] - 1}]] }
        hold "$f row $id" limit $dl $lim
    }
}

# 7. the simulators' table (blocks/sims.tsv) against their schematics: the MIM units on each
#    integrating node (cap CM1 holds nc1 units, CM2 nc2) and the held node, which the ideal and
#    the DC hold of the benches take from the table
proc sims {root} {
    set rows [spectab::read $root/blocks/sims.tsv {block zp ge nc1 nc2 unit swing paper hold second start large}]
    foreach r $rows {
        lassign $r ln d
        set b [dict get $d block]
        set sch [slurp $root/blocks/$b/$b.sch]
        foreach {cap n} [list CM1 [dict get $d nc1] CM2 [dict get $d nc2]] {
            # no instance of that name: no cap on the node (0 units); one whose units are not read fails
            if {![regexp "name=$cap\\M" $sch]} { hold "blocks/$b/$b.sch $cap" "units (no instance)" 0 $n; continue }
            if {![need "blocks/$b/$b.sch" "$cap's cap_cmim units (m=)" "name=$cap model=cap_cmim \[^\}\]*\\mm=(\\d+)" $sch m]} continue
            hold "blocks/$b/$b.sch $cap" "units (m)" $m $n
        }
        set hd [dict get $d hold]
        if {$hd ne "-"} { foreach n [split $hd ,] { hold "blocks/$b/$b.sch" "held node $n" [regexp "lab=$n\\M" $sch] 1 } }
    }
}

# 8. the filters' table (blocks/filters.tsv): it reads (ci yes or no, no block twice), every block it
#    names is drawn, and make test runs exactly the filters it marks ci yes
proc filters {root} {
    set t [spectab::filters $root/blocks/filters.tsv]
    foreach b [dict keys $t] { incr ::nchk; if {![file exists $root/blocks/$b/$b.sch]} { fail "blocks/filters.tsv: $b is not drawn (no blocks/$b/$b.sch)" } }
    set want [dict keys [dict filter $t script {b r} { expr {[dict get $r ci] eq "yes"} }]]
    set got [string trim [exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -s -C $root --no-print-directory print-FILTERS_CI 2>/dev/null]]
    incr ::nchk
    if {$got ne $want} { fail "Makefile: make test runs the filters '$got', blocks/filters.tsv marks '$want' ci yes" }
}

# 9. make test's short forms (spec/short.tsv): the table reads; its benches are those the flows
#    give a short form (flow/sim.tcl shorts, flow/filt.tcl shorts); every key it names is a figure of its bench (a row
#    BENCH/KEY or KEY of spec/xcheck.tsv) and every BENCH/KEY row there of its benches has a row in
#    it; no binding row's key is left to make alone (make test judges the specification's limits)
proc short {root} {
    set tab {}
    foreach r [spectab::short $root/spec/short.tsv] { set d [lindex $r 1]; dict set tab [dict get $d bench] [dict get $d key] [dict get $d kind] }
    # the flows with short forms, each answering `shorts` (a flow given short forms joins this list)
    set forms {}
    foreach fl {flow/sim.tcl flow/filt.tcl} { lappend forms {*}[string trim [exec tclsh $root/$fl shorts]] }
    incr ::nchk
    if {[lsort [dict keys $tab]] ne [lsort $forms]} { fail "spec/short.tsv: its benches '[lsort [dict keys $tab]]' are not the flows' short forms '[lsort $forms]' (flow/sim.tcl shorts, flow/filt.tcl shorts)" }
    set xk {}
    foreach r [spectab::read $root/spec/xcheck.tsv {key method kind tol reason}] { dict set xk [dict get [lindex $r 1] key] 1 }
    dict for {b ks} $tab {
        dict for {k kind} $ks {
            incr ::nchk
            if {![dict exists $xk $b/$k] && ![dict exists $xk $k]} { fail "spec/short.tsv: $b $k is no figure of $b (no row $b/$k or $k in spec/xcheck.tsv)" }
        }
        foreach x [dict keys $xk $b/*] {
            incr ::nchk
            if {![dict exists $ks [lindex [split $x /] 1]]} { fail "spec/short.tsv: $b writes [lindex [split $x /] 1] (spec/xcheck.tsv $x) and has no row for it" }
        }
    }
    foreach r [spectab::read $root/spec/spec.tsv {id block kind figure key corners unit specification lo hi reason}] {
        set d [lindex $r 1]
        if {[dict get $d kind] ne "binding"} continue
        dict for {b ks} $tab {
            incr ::nchk
            if {[dict exists $ks [dict get $d key]] && [dict get $ks [dict get $d key]] eq "makeonly"} { fail "spec/short.tsv: $b [dict get $d key] is make only, and it is the figure of binding row [dict get $d id]: make test must judge it" }
        }
    }
}

# every check on the tree ROOT (spec/ read from ROOT/spec) -> FAIL lines; ::nchk counts the uses held
proc consistency {root} {
    set ::fails {}; set ::nchk 0
    set keep $spectab::dir
    set spectab::dir $root/spec
    foreach step {makefile_vars corner_names set_outside spec_figures readme datasheets sims filters short} {
        if {[catch {$step $root} err]} { fail "$step: cannot run: [lindex [split $err \n] 0]" }
    }
    set spectab::dir $keep
    return $::fails
}

# ---- planted cases: edits of a copy of the repository
proc copy_tree {dest} {
    file delete -force $dest
    file mkdir $dest/tests $dest/docs
    foreach p {Makefile README.md .ci flow bench blocks cells spec tests/faults} { file copy $::repo/$p $dest/$p }
    foreach f [concat [glob -directory $::repo/tests *.tcl] [glob -directory $::repo/docs *.md]] {
        file copy $f $dest/[string range $f [string length $::repo/] end]
    }
}
# OLD OP -> the number after OP (+N, -N, *F)
proc numop {old op} {
    if {![string is double -strict $old]} { error "'$old' is no number" }
    if {![regexp {^([-+*])([0-9.eE]+)$} $op -> o a]} { error "bad operation '$op' (want +N, -N or *F)" }
    switch -- $o { + { set v [expr {$old + $a}] } - { set v [expr {$old - $a}] } * { set v [expr {$old * $a}] } }
    return [expr {[string is integer -strict $old] && $o ne "*" ? $v : [format %.6g $v]}]
}
# one directive of a case on the copy TREE
proc plant {tree words} {
    set args [lassign $words verb]
    switch -- $verb {
        makevar {
            # the Makefile holds its own copy of VAR: the value make resolves, changed by OP
            lassign $args var op
            set old [string trim [exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -s -C $tree --no-print-directory print-$var 2>/dev/null]]
            set new [expr {$op eq "drop" ? [join [lrange $old 0 end-1]] : [numop $old $op]}]
            set t [slurp $tree/Makefile]
            if {![regsub -line "^$var :?= .*\$" $t "$var := $new" t]} { error "no line '$var := ...' in the Makefile" }
            spit $tree/Makefile $t
        }
        num {
            # the number in the first match of RE's group 1 in FILE, changed by OP
            lassign $args f re op
            set t [slurp $tree/$f]
            if {![regexp -indices -- $re $t - g]} { error "no match for /$re/ in $f" }
            lassign $g a b
            spit $tree/$f [string replace $t $a $b [numop [string range $t $a $b] $op]]
        }
        sub {
            lassign $args f re rep
            set t [slurp $tree/$f]
            if {![regsub -- $re $t $rep t]} { error "no match for /$re/ in $f" }
            spit $tree/$f $t
        }
        append { lassign $args f text; spit $tree/$f "[slurp $tree/$f]$text\n" }
        remove {
            if {![file exists $tree/[lindex $args 0]]} { error "no file [lindex $args 0] to remove" }
            file delete $tree/[lindex $args 0]
        }
        default { error "unknown directive '$verb'" }
    }
}
# run every case of DIR -> number that did not behave
proc planted {dir} {
    set tmp [file join [tmpdir] spec_consistency.[pid]]
    set bad 0; set nexp {fail 0 pass 0}
    set cases [lsort [glob -nocomplain -directory $dir -type d *]]
    foreach cd $cases {
        set name [file tail $cd]
        set expect ""; set pats {}; set edits {}
        foreach l [split [slurp $cd/case.txt] \n] {
            if {[comment $l]} continue
            if {[regexp {^expect\s+(fail|pass)\s*$} $l -> expect]} continue
            if {[regexp {^pattern\s+(.*)$} $l -> p]} { lappend pats $p; continue }
            lappend edits $l
        }
        set tree $tmp/$name
        copy_tree $tree
        if {$expect eq "" || ![llength $edits] || [catch { foreach e $edits { plant $tree $e } } err]} {
            puts "FAIL spec-consistency planted $name: bad case.txt ([expr {$expect eq "" ? "no expect line" : ([llength $edits] ? $err : "no edit")}])"
            incr bad; file delete -force $tree; continue
        }
        dict incr nexp $expect
        set out [consistency $tree]
        file delete -force $tree
        set got [expr {[llength $out] ? "fail" : "pass"}]
        set miss [lmap p $pats { expr {[regexp -- $p [join $out \n]] ? [continue] : $p} }]
        if {$got ne $expect || [llength $miss]} {
            puts "FAIL spec-consistency planted $name: expected $expect, got $got[expr {[llength $miss] ? ", pattern not printed: [join $miss { | }]" : ""}]"
            foreach l [lrange $out 0 5] { puts "    $l" }
            incr bad
        } else { puts "ok   spec-consistency planted $name: [expr {$got eq "fail" ? [lindex $out 0] : "passes"}]" }
    }
    file delete -force $tmp
    if {![dict get $nexp fail] || ![dict get $nexp pass]} { puts "FAIL spec-consistency: $dir wants at least one fail and one pass case"; incr bad }
    return [list [llength $cases] $bad]
}

set fails [consistency $repo]
foreach f $fails { puts $f }
if {[llength $fails]} { puts "spec-consistency: [llength $fails] of $nchk uses disagree with spec/ or cannot be read (planted cases not run)"; exit 1 }
puts "spec-consistency: $nchk uses of corners, Monte Carlo settings and limits agree with spec/"
lassign [planted $here/cases/consistency] ncase bad
if {$bad} { puts "spec-consistency: $ncase planted cases, $bad did not behave"; exit 1 }
puts "spec-consistency: $ncase planted cases, all behaved"
