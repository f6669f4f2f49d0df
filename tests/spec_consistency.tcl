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
#     and limits.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo flow spectab.tcl]
proc slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }
set bad 0; set nchk 0
proc hold {where what got want} {
    incr ::nchk
    if {$got ne $want} { puts "FAIL spec-consistency: $where: $what is '$got', spec/ says '$want'"; incr ::bad }
}
set ct [spectab::corners]
set mc [spectab::mc]
set names [dict keys $ct]

# 1. the Makefile
foreach {var want} [list ALL_CORNERS [join $names] CI_CORNERS [join [spectab::corner_names ci]] PEX_CORNERS [join [spectab::corner_names pex]] \
        TYP [spectab::typical] MC_CORNER [dict get $mc corner] MC_RUNS_FULL [dict get $mc runs_full] MC_RUNS_CI [dict get $mc runs_ci] \
        MC_SEED [dict get $mc seed_first]] {
    set got [string trim [exec make -s -C $repo --no-print-directory print-$var]]
    hold Makefile $var $got $want
}

# 2. corner names anywhere (test fixtures excepted: tests/cases holds deliberately unknown ones)
set files {}
foreach pat {Makefile README.md .ci/run flow/* bench/* tests/*.tcl docs/*.md blocks/*/* cells/*/* spec/*.md spec/spec.tsv spec/unmet.tsv} {
    foreach f [glob -nocomplain -directory $repo -type f $pat] {
        if {[file extension $f] in {.png .gds}} continue
        lappend files $f
    }
}
set tok {\m(tt|ss|ff|sf|fs)_1v[0-9]+\M}
foreach f $files {
    set ln 0
    foreach l [split [slurp $f] \n] {
        incr ln
        foreach m [regexp -all -inline $tok $l] {
            if {[regexp {^(tt|ss|ff|sf|fs)$} $m]} continue
            incr nchk
            if {$m ni $names} { puts "FAIL spec-consistency: [string range $f [string length $repo/] end]:$ln names corner '$m', spec/corners.tsv has [join $names {, }]"; incr bad }
        }
    }
}

# 3. kit sections, temperatures, supplies and Monte Carlo runs set outside spec/ (benches,
#    flow): each would be a second source (tests/spec_text.tcl names the specification's own
#    corners, tt/ss/ff, to hold spec/ against its text: it reads spec/, it sets nothing)
foreach f $files {
    if {[string match */spec/* $f] || [string match *.md $f] || [string match */tests/spec_consistency.tcl $f] || [string match */tests/spec_text.tcl $f]} continue
    set ln 0
    foreach l [split [slurp $f] \n] {
        incr ln
        set code [regsub {(^\s*[*#].*|;\s*#.*)$} $l ""]
        foreach {what re} {{a MOS section} {\mmos_(tt|ss|ff|sf|fs)\M} {a MIM section} {\mcap_(typ|wcs|bcs)\M} {a temperature} {^\s*\.temp\s+[-0-9]} {a supply} {\.param\s.*\mvsup\s*=\s*[0-9]} {a run count} {\.param\s.*\mmc_runs\s*=\s*[0-9]} {a seed} {\.param\s.*\mseed_first\s*=\s*[0-9]}} {
            incr nchk
            if {[regexp -- $re $code]} { puts "FAIL spec-consistency: [string range $f [string length $repo/] end]:$ln sets $what itself: '[string trim $l]' (spec/ is the one source)"; incr bad }
        }
    }
}

# 4. spec.tsv's figures and reasons against the Monte Carlo settings and the corner table
set mcname [dict get $mc corner]
regexp {^(\w\w)_1v(\d+)$} $mcname -> mcm mcv
set mcvtxt "[string index $mcv 0].[string range $mcv 1 end]"
foreach l [split [slurp $repo/spec/spec.tsv] \n] {
    set c [split $l \t]
    if {[llength $c] != 11 || [string index $l 0] eq "#"} continue
    lassign $c id block kind figure key corners unit specification lo hi reason
    if {$key eq "mc_yield"} {
        if {[string match filter_* $block]} {
            if {![regexp {f0 within \+/-([0-9.]+)% of ([0-9.]+) MHz} $figure -> t fr]} { puts "FAIL spec-consistency: spec.tsv $id figure names no 'f0 within +/-N% of F MHz': '$figure'"; incr bad; continue }
            hold "spec.tsv $id figure" "f0 tolerance" [expr {$t / 100.0}] [expr {double([dict get $mc filter_f0_tol])}]
            hold "spec.tsv $id figure" "f0 reference" [expr {$fr*1e6}] [expr {double([dict get $mc filter_f0_ref])}]
            regexp {([0-9.]+)<=Q<=([0-9.]+)} $figure -> ql qh
            hold "spec.tsv $id figure" "Q low" $ql [dict get $mc filter_q_lo]; hold "spec.tsv $id figure" "Q high" $qh [dict get $mc filter_q_hi]
            regexp {MC yield (\w+) ([0-9.]+) V} $figure -> fm fv
            hold "spec.tsv $id figure" "corner" "${fm} ${fv} V" "$mcm 1.$mcv V"
        } else {
            # the block's one yield window of spec/mc.tsv (integ_fu_tol, gm_G_nom_tol)
            set tk [lsearch -all -inline -regexp [dict keys $mc] "^${block}_.*_tol\$"]
            if {[llength $tk] != 1} { puts "FAIL spec-consistency: spec/mc.tsv has [llength $tk] yield windows for $block ([join $tk { }]), want one"; incr bad; continue }
            regexp {within \+/-([0-9.]+)%} $figure -> t; hold "spec.tsv $id figure" "tolerance" [expr {$t / 100.0}] [expr {double([dict get $mc $tk])}]
            regexp {MC yield (\w+):} $figure -> fc; hold "spec.tsv $id figure" "corner" $fc $mcname
        }
    }
    if {[string match "*1.2 V corners*" $reason] || [string match "*1.2 V corners*" $figure]} {
        foreach k [split $corners ,] { hold "spec.tsv $id (1.2 V corners)" "VDD of $k" [expr {double([dict get $ct $k vdd])}] 1.2 }
    }
}

# 5. README: the Monte Carlo run counts of make and make test, and the CI corners
set rd [slurp $repo/README.md]
regexp -line {make test .*\(([^)]*), Monte Carlo of (\d+)\)} $rd -> rc rn
hold README.md "make test corners" [join [split [string map {" " ""} $rc] ,]] [join [spectab::corner_names ci]]
hold README.md "make test Monte Carlo runs" $rn [dict get $mc runs_ci]
regexp -line {^\s*make\s+#.*Monte Carlo of (\d+)} $rd -> fn
hold README.md "make Monte Carlo runs" $fn [dict get $mc runs_full]

# 6. the committed datasheets (the cell's and the integrator's): corner table, Monte Carlo line, limits
set ds "[slurp $repo/docs/gm_datasheet.md]\n[slurp $repo/docs/integ_datasheet.md]"
dict for {k d} $ct {
    incr nchk
    set re [string map [list @K@ $k] {\| @K@ \| ([^|]*) \| ([^|]*) \| ([^|]*) V \| ([^|]*) C \|}]
    if {![regexp $re $ds -> m cap v t]} { puts "FAIL spec-consistency: docs/integ_datasheet.md has no line for corner $k"; incr bad; continue }
    hold "docs/integ_datasheet.md corner $k" "MOS, MIM, VDD, T" "$m $cap $v $t" "[dict get $d mos] [dict get $d cap] [dict get $d vdd] [dict get $d temp]"
}
if {[regexp {Monte Carlo \(mismatch, (\w+), (\d+) runs, fixed seeds (\d+)\.\.(\d+)\).*yield within \+/-([0-9.]+) %} $ds -> c n s1 s2 t]} {
    hold docs/integ_datasheet.md "Monte Carlo corner" $c $mcname
    hold docs/integ_datasheet.md "Monte Carlo runs" $n [dict get $mc runs_full]
    hold docs/integ_datasheet.md "Monte Carlo seeds" "$s1..$s2" "[dict get $mc seed_first]..[expr {[dict get $mc seed_first] + [dict get $mc runs_full] - 1}]"
    hold docs/integ_datasheet.md "Monte Carlo tolerance" [expr {$t / 100.0}] [expr {double([dict get $mc integ_fu_tol])}]
} else { puts "FAIL spec-consistency: docs/integ_datasheet.md has no Monte Carlo line"; incr bad }
foreach l [split [exec tclsh $repo/flow/datasheet.tcl -limits] \n] {
    lassign [split $l \t] id lim
    set row [lindex [regexp -inline -line [string map [list @ID@ $id] {^\| @ID@ \|.*$}] $ds] 0]
    if {[regexp {\| ([^|]*) \| ([^|]*) \| ([^|]*) \|\s*$} $row -> dl]} {
        # without a hand sizing in run/ a hand-relative limit is only its symbolic part
        set dl [string trim $dl]
        if {[string first " = " $lim] < 0 && [string first " = " $dl] >= 0} { set dl [string range $dl 0 [expr {[string first " = " $dl] - 1}]] }
        hold "docs/integ_datasheet.md row $id" limit $dl $lim
    } else { puts "FAIL spec-consistency: docs/gm_datasheet.md, integ_datasheet.md have no row $id"; incr bad }
}
# 7. the simulators' table (blocks/sims.tsv) against their schematics: the MIM units on each
#    integrating node (cap CM1 holds nc1 units, CM2 nc2) and the held node, which the ideal and
#    the DC hold of the benches take from the table
foreach l [split [slurp $repo/blocks/sims.tsv] \n] {
    if {[string index $l 0] eq "#" || [string match block\t* $l] || [string trim $l] eq ""} continue
    lassign [split $l \t] b zp ge nc1 nc2 unit swing paper hold
    set sch [slurp $repo/blocks/$b/$b.sch]
    foreach {cap n} [list CM1 $nc1 CM2 $nc2] {
        set m [expr {[regexp "name=$cap model=cap_cmim \[^\}\]*\\mm=(\\d+)" $sch -> mm] ? $mm : 0}]
        hold "blocks/$b/$b.sch $cap" "units (m)" $m $n
    }
    if {$hold ne "-"} { foreach n [split $hold ,] { hold "blocks/$b/$b.sch" "held node $n" [regexp "lab=$n\\M" $sch] 1 } }
}
if {$bad} { puts "spec-consistency: $bad of $nchk uses disagree with spec/"; exit 1 }
puts "spec-consistency: $nchk uses of corners, Monte Carlo settings and limits agree with spec/"
