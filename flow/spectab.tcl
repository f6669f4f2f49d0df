# Readers of the data tables in spec/ (corners.tsv, mc.tsv). Sourced by flow/common.tcl,
# flow/check.tcl and flow/specq.tcl; every reader of a corner or a Monte Carlo setting goes
# through here, so spec/ stays the one source. A malformed table is an error naming the
# file and line.
namespace eval spectab {
    variable dir [file normalize [file join [file dirname [info script]] .. spec]]
}

# rows of a tab-separated table with header `cols` -> list of {line dict}
proc spectab::read {path cols} {
    if {![file readable $path]} { error "spec: cannot read $path" }
    set h [open $path]; set lines [split [::read $h] \n]; close $h
    set rows {}; set hdr ""; set ln 0
    foreach line $lines {
        incr ln
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set cells [split $line \t]
        if {$hdr eq ""} {
            set hdr $cells
            if {$hdr ne $cols} { error "spec: $path line $ln: header '[join $hdr { }]', want '[join $cols { }]'" }
            continue
        }
        if {[llength $cells] != [llength $cols]} {
            error "spec: $path line $ln: [llength $cells] tab-separated columns, want [llength $cols] ([join $cols { }])"
        }
        set d {}
        foreach c $cols v $cells { dict set d $c [string trim $v] }
        lappend rows [list $ln $d]
    }
    if {$hdr eq ""} { error "spec: $path has no header line" }
    return $rows
}

# corner name -> dict mos cap vdd temp ci pex, in table order
proc spectab::corners {{path ""}} {
    if {$path eq ""} { set path [file join $spectab::dir corners.tsv] }
    set out {}
    foreach r [spectab::read $path {name mos cap vdd temp ci pex typ}] {
        lassign $r ln d
        set where "spec: $path line $ln"
        dict with d {}
        if {![regexp {^[a-z]{2}_1v[0-9]+$} $name]} { error "$where: corner name '$name' (want like tt_1v2)" }
        if {[dict exists $out $name]} { error "$where: corner $name twice" }
        if {![regexp {^mos_(tt|ss|ff|sf|fs)$} $mos]} { error "$where: mos '$mos' is not a cornerMOSlv.lib section" }
        if {![regexp {^cap_(typ|wcs|bcs)$} $cap]} { error "$where: cap '$cap' is not a cornerCAP.lib section" }
        foreach k {vdd temp} { if {![string is double -strict [set $k]]} { error "$where: $k '[set $k]' is not a number" } }
        foreach k {ci pex typ} { if {[set $k] ni {yes no}} { error "$where: $k '[set $k]' (want yes or no)" } }
        dict set out $name [dict remove $d name]
    }
    if {![dict size $out]} { error "spec: $path names no corner" }
    set t [dict keys [dict filter $out script {k v} {expr {[dict get $v typ] eq "yes"}}]]
    if {[llength $t] != 1} { error "spec: $path: want exactly one corner with typ = yes, have [llength $t]" }
    return $out
}

# names of the corners, all or those with column ci / pex = yes
proc spectab::corner_names {{which all} {path ""}} {
    set names {}
    dict for {n d} [spectab::corners $path] {
        if {$which eq "all" || [dict get $d $which] eq "yes"} { lappend names $n }
    }
    return $names
}

# the typical corner
proc spectab::typical {{path ""}} { return [spectab::corner_names typ $path] }

# Monte Carlo settings -> dict key value
proc spectab::mc {{path ""}} {
    if {$path eq ""} { set path [file join $spectab::dir mc.tsv] }
    set out {}
    foreach r [spectab::read $path {key value reason}] {
        lassign $r ln d
        dict set out [dict get $d key] [dict get $d value]
    }
    foreach k {corner runs_full runs_ci seed_first integ_fu_tol filter_f0_tol filter_q_lo filter_q_hi} {
        if {![dict exists $out $k]} { error "spec: $path has no '$k'" }
        if {$k ne "corner" && ![string is double -strict [dict get $out $k]]} { error "spec: $path: $k '[dict get $out $k]' is not a number" }
    }
    foreach k {runs_full runs_ci seed_first} {
        if {![string is integer -strict [dict get $out $k]] || [dict get $out $k] < 1} { error "spec: $path: $k must be a whole number >= 1" }
    }
    if {[dict get $out corner] ni [spectab::corner_names]} { error "spec: $path: Monte Carlo corner '[dict get $out corner]' is not in corners.tsv" }
    return $out
}

# one row of spec/spec.tsv -> dict of its columns (flow/milestone.tcl, flow/sim.tcl)
proc spectab::row {id {path ""}} {
    if {$path eq ""} { set path [file join $spectab::dir spec.tsv] }
    foreach r [spectab::read $path {id block kind figure key corners unit specification lo hi reason}] {
        if {[dict get [lindex $r 1] id] eq $id} { return [lindex $r 1] }
    }
    error "spec: $path has no row $id"
}

# The specification's parts that are not rows of spec.tsv (spec/parts.tsv): its layouts, sign-off
# steps, planted faults, hand-over, next release and option. -> list of {line dict}. status is built or
# unbuilt; evidence is one or more terms, each of them what flow/check.tcl must find for the part to
# count as built: row:ID (a gating row met at every corner checked), meas:ID (a row measured at every
# corner checked), file:PATH (a non-empty file of the repository), run:PATH (a file under the run
# root, written only by a check that passed).
proc spectab::parts {{path ""}} {
    if {$path eq ""} { set path [file join $spectab::dir parts.tsv] }
    set out {}; set seen {}
    foreach r [spectab::read $path {id status evidence what specification note}] {
        lassign $r ln d
        set where "spec: $path line $ln"
        set id [dict get $d id]
        if {![regexp {^[A-Za-z0-9_]+$} $id]} { error "$where: part id '$id' (want letters, digits, _)" }
        if {[dict exists $seen $id]} { error "$where: part $id twice" }
        dict set seen $id 1
        if {[dict get $d status] ni {built unbuilt}} { error "$where: $id status '[dict get $d status]' (want built or unbuilt)" }
        set ev [dict get $d evidence]
        if {![llength $ev]} { error "$where: $id names no evidence" }
        foreach t $ev {
            if {![regexp {^(row|meas|file|run):(\S+)$} $t -> k a]} { error "$where: $id evidence '$t' (want row:ID, meas:ID, file:PATH or run:PATH)" }
            if {$k in {file run} && ([string index $a 0] eq "/" || ".." in [file split $a])} { error "$where: $id evidence '$t': a path relative to its root, without .." }
        }
        foreach c {what specification note} {
            if {[dict get $d $c] in {"" -}} { error "$where: $id has no $c" }
        }
        lappend out $r
    }
    return $out
}

# the parts not built (status unbuilt) whose id starts with PREFIX -> list of {id note}
proc spectab::unbuilt {{prefix ""} {path ""}} {
    set out {}
    foreach r [spectab::parts $path] {
        set d [lindex $r 1]
        if {[dict get $d status] eq "unbuilt" && [string match "${prefix}*" [dict get $d id]]} { lappend out [list [dict get $d id] [dict get $d note]] }
    }
    return $out
}

# blocks/filters.tsv -> dict block -> its columns, in table order (flow/filt.tcl reads the columns'
# meaning; ci must be yes or no)
proc spectab::filters {{path ""}} {
    if {$path eq ""} { set path [file join $spectab::dir .. blocks filters.tsv] }
    set t {}
    foreach r [spectab::read $path {block prefix m1 brk qcells qbias nbias ci}] {
        lassign $r ln d
        if {[dict get $d ci] ni {yes no}} { error "spec: $path line $ln: ci '[dict get $d ci]' (want yes or no)" }
        if {[dict exists $t [dict get $d block]]} { error "spec: $path line $ln: [dict get $d block] twice" }
        dict set t [dict get $d block] $d
    }
    return $t
}

# make test's short forms held against make's long forms (spec/short.tsv) -> list of {line dict}.
# Columns bench key kind tol why: kind rel (|a-b| <= tol max(|a|,|b|)) or abs (|a-b| <= tol) for a
# key both forms measure, makeonly (tol -) for a key only the long form measures (flow/check.tcl
# under make test prints its rows as "make only (long form)"). A malformed table is an error.
proc spectab::short {{path ""}} {
    if {$path eq ""} { set path [file join $spectab::dir short.tsv] }
    set out {}; set seen {}
    foreach r [spectab::read $path {bench key kind tol why}] {
        lassign $r ln d
        set where "spec: $path line $ln"
        dict with d {}
        if {![regexp {^[a-z][a-z0-9_]*$} $bench]} { error "$where: bench '$bench' (want a bench name such as sim_z)" }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $key]} { error "$where: key '$key'" }
        if {[dict exists $seen $bench/$key]} { error "$where: $bench $key twice" }
        dict set seen $bench/$key 1
        switch -- $kind {
            rel - abs {
                if {![string is double -strict $tol] || [regexp -nocase {nan|inf} $tol] || $tol < 0} { error "$where: $bench $key: tol '$tol' (want a number >= 0)" }
                # a relative tolerance of 1 or more holds nothing (a factor 2 is 0.5)
                if {$kind eq "rel" && $tol >= 0.5} { error "$where: $bench $key: rel tol $tol would pass a factor 2" }
            }
            makeonly { if {$tol ne "-"} { error "$where: $bench $key: a makeonly row has tol '-', not '$tol'" } }
            default { error "$where: $bench $key: kind '$kind' (want rel, abs or makeonly)" }
        }
        if {$why in {"" -}} { error "$where: $bench $key has no why" }
        lappend out $r
    }
    if {![llength $out]} { error "spec: $path has no row" }
    return $out
}
