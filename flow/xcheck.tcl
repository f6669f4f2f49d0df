#!/usr/bin/env tclsh
# flow/xcheck.tcl -- every measured figure measured twice: hold each key of every bench's
# meas.txt against a second value found by another method, with the tolerance of spec/xcheck.tsv.
#
# usage: tclsh flow/xcheck.tcl ?-root DIR? ?-table FILE? ?-values OUT?
#   DIR    run tree (default <repo>/run): DIR/<block>/<bench>/<corner>/meas.txt; corner "mc" is
#          a Monte Carlo summary (flow/mc.tcl).
#   FILE   tolerance table (default spec/xcheck.tsv).
#   OUT    also write every pair held to OUT, one Tcl list a line: block/bench key corner a b kind
#          tol, a and b to 17 digits (tests/xcheck_selftest.tcl plants its tolerance edges from it).
# The Monte Carlo yield window is <block>_<key>_tol of spec/mc.tsv, as flow/mc.tcl uses it.
#
# The second value of a key comes from xcheck.txt beside meas.txt, one line per key:
#   KEY NUMBER                                   computed by the deck (another analysis)
#   KEY @gain  FILE F T0 NPER IN OUT             F x |OUT/IN| at F        (DFT, below)
#   KEY @phase FILE F T0 NPER IN OUT             angle(OUT/IN) at F, deg
#   KEY @ratio FILE F T0 NPER IN OUT SCALE       SCALE x |OUT/IN| at F
#   KEY @db    FILE F T0 NPER IN OUT REF         20 log10(|OUT/IN| / REF) at F
#   KEY @grow  FILE F T0A T0B NPER COL           100 (|COL at F from T0B| / |COL at F from T0A| - 1)
#   KEY @mean  FILE F T0 NPER COL                average over NPER whole periods
#   KEY @thd   FILE F T0 NPER COL NH             THD over harmonics 2..NH, %
#   KEY @vsat  FILE INST                         smallest Vds - Vdsat, EKV estimate (below)
#   KEY @rows  FILE                              number of data rows
#   KEY @meas  RUNPATH KEY2                      KEY2 of DIR/RUNPATH/meas.txt (RUNPATH = block/bench/corner):
#                                                a design value held against the transistor-level
#                                                measurement of the same thing
#   @mc FILE COLNAME NOMBENCH NOMKEY ?COL:STAT:KEY ...?  the Monte Carlo summary's second values
#                                                (extras: KEY = min, max or absmax of column COL)
# A Monte Carlo summary folder (corner mc) with an xcheck.txt of its own is held like any other run
# (its second values made from each run's second readings).
# FILE is a wrdata file (one time column, vector names on the first line); T0 "end" means
# the last NPER periods of it. Every key of meas.txt needs a second value and a table row,
# every second value a key: anything else fails. A value with no second measurement is not a
# figure: it belongs in another file (design.txt, bias.txt), not in meas.txt; the table has no
# kind that lets a key pass unheld. Exit 1 on any failure.

source [file join [file dirname [info script]] common.tcl]
set opt(-root)  [file join $::root run]
set opt(-table) [file join $::root spec xcheck.tsv]
set opt(-values) ""
set usage "usage: tclsh flow/xcheck.tcl ?-root DIR? ?-table FILE? ?-values OUT?"
if {[llength $argv] % 2} { puts stderr $usage; exit 2 }
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr $usage; exit 2 }
    set opt($k) $v
}
set valf [expr {$opt(-values) eq "" ? "" : [open $opt(-values) w]}]

set nok 0; set nfail 0
proc fail {msg} { incr ::nfail; puts "xcheck $msg FAIL" }

proc isnum {s} {
    expr {[string is double -strict $s] && ![regexp -nocase {nan|inf} $s]}
}

# ---------------------------------------------------------------- the one DFT
source [file join [file dirname [info script]] dft.tcl]

# ---------------------------------------------------------------- Vds - Vdsat estimate
# Vds from the node voltages (netlist topology), Vdsat from the EKV long-channel form
# Vdsat = 2 UT sqrt(IC + 1/4) + 3 UT, IC from the op gm/Id: gm n UT / Id = 2/(1 + sqrt(1 + 4 IC)),
# n = 1 + gmb/gm. Returns {margin device psp_device psp_margin est_of_psp_device psp_margins}.
set UT [expr {1.380649e-23*(27 + 273.15)/1.602176634e-19}]  ;# ngspice's default 27 C
# node voltage of a subckt node: ports map to the instance's nets, the rest to INST.node
proc nodev {val ports conn il node} {
    set i [lsearch -exact $ports $node]
    if {$i >= 0} { set node [lindex $conn $i]; set key [string tolower $node] } else { set key $il.[string tolower $node] }
    if {$node eq "0"} { return 0.0 }
    if {![dict exists $val $key]} { error "no node voltage $key in op dump" }
    return [dict get $val $key]
}
proc vsat_estimate {dir opfile inst} {
    set deck [slurp $dir/deck.sp]
    if {![regexp -nocase -line "^[string map {. \\.} $inst]\\s+(.*)\$" $deck -> rest]} { error "no instance $inst in deck.sp" }
    set conn [lrange $rest 0 end-1]; set cell [lindex $rest end]
    if {![regexp -line {^\.include\s+(\S+)} [slurp $dir/corner.inc] -> net]} { error "no .include in corner.inc" }
    # a relative path is read from the run folder (as ngspice does)
    set net [file join $dir $net]
    lassign [subckt_mos $net $cell] ports devs
    if {[llength $devs] == 0} { error "no MOS in subckt $cell of $net" }
    set val {}
    foreach line [split [slurp $dir/$opfile] \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> k v]} { dict set val [string tolower $k] $v }
    }
    set il [string tolower $inst]
    set best {}; set pbest {}
    foreach dv $devs {
        lassign $dv nm d s model np
        set pre "@n.$il.$nm.n$model"
        # dummies (all terminals on rails) are not dumped: skip what has no op values
        if {![dict exists $val "$pre\[gm\]"]} continue
        foreach q {gm gmb ids vds vdss} { set $q [dict get $val "$pre\[$q\]"] }
        set vd [nodev $val $ports $conn $il $d]; set vs [nodev $val $ports $conn $il $s]
        set vdsn [expr {$np eq "n" ? $vd - $vs : $vs - $vd}]
        set n [expr {1.0 + abs($gmb)/abs($gm)}]
        set r [expr {2.0*abs($ids)/(abs($gm)*$n*$::UT) - 1.0}]
        set ic [expr {max(0.0, ($r*$r - 1.0)/4.0)}]
        set vdsat [expr {2.0*$::UT*sqrt($ic + 0.25) + 3.0*$::UT}]
        set m [expr {$vdsn - $vdsat}]
        dict set est $nm $m
        if {$best eq "" || $m < [lindex $best 0]} { set best [list $m $nm] }
        set pm [expr {$vds - $vdss}]
        dict set psp $nm $pm
        if {$pbest eq "" || $pm < [lindex $pbest 0]} { set pbest [list $pm $nm] }
    }
    if {$best eq ""} { error "no transistor op values in $opfile" }
    return [list [lindex $best 0] [lindex $best 1] [lindex $pbest 1] [lindex $pbest 0] [dict get $est [lindex $pbest 1]] $psp]
}

# the key of dict D whose value is nearest to A (the first of equals)
proc nearest {d a} {
    set near ""
    dict for {k v} $d { if {$near eq "" || abs($v - $a) < abs([dict get $d $near] - $a)} { set near $k } }
    return $near
}

# ---------------------------------------------------------------- tolerance table
set rows {}
if {![file readable $opt(-table)]} { fail "table: cannot read $opt(-table)"; puts "xcheck: 0 ok, 1 failed"; exit 1 }
set hdr ""
foreach line [split [slurp $opt(-table)] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    set c [split $line \t]
    if {$hdr eq ""} {
        set hdr $c
        if {$hdr ne {key method kind tol reason}} { fail "table: header '[join $hdr { }]', want 'key method kind tol reason'" }
        continue
    }
    lassign $c key method kind tol reason
    # a key that has no second value is not a figure: out of meas.txt, not skipped here
    if {$kind eq "skip"} { fail "table: row '$key' of kind skip: a value with no second measurement goes to design.txt, not meas.txt"; continue }
    if {[llength $c] != 5 || $kind ni {rel abs band} || ![isnum $tol] || $tol < 0
        || ($kind eq "band" && $tol < 1) || [string trim $reason] eq "" || [dict exists $rows $key]} {
        fail "table: bad or duplicate row '$line'"
        continue
    }
    dict set rows $key [list $method $kind $tol $reason]
}
set used {}

# most specific row first: block/bench/key, bench/key, key
proc find_row {block bench key} {
    foreach k [list $block/$bench/$key $bench/$key $key $block/$bench/*] {
        if {[dict exists $::rows $k]} { lappend ::used $k; return [dict get $::rows $k] }
    }
    return ""
}

# compare and print one line
proc hold {where key corner a b row {note ""}} {
    lassign $row method kind tol reason
    set head "$where $key $corner:"
    if {![isnum $a] || ![isnum $b]} { fail "$head [list $a] vs [list $b] (not a number) \[$method\]"; return }
    switch -- $kind {
        rel {
            set den [expr {max(abs($a), abs($b))}]
            set d [expr {$den == 0 ? 0.0 : abs($a - $b)/$den}]
            set ok [expr {$d <= $tol}]
            set txt [format "rel %.3g%%, tol %.3g%%" [expr {100*$d}] [expr {100*$tol}]]
        }
        abs {
            set d [expr {abs($a - $b)}]
            set ok [expr {$d <= $tol}]
            set txt [format "abs %.3g, tol %.3g" $d $tol]
        }
        band {
            # same sign and a/b within [1/tol, tol]
            set ok [expr {$a != 0 && $b != 0 && ($a > 0) == ($b > 0)}]
            set r [expr {$b != 0 ? double($a)/$b : "inf"}]
            if {$ok} { set ok [expr {$r <= $tol && $r >= 1.0/$tol}] }
            set txt [format "ratio %s, band x%g" [expr {[isnum $r] ? [format %.3g $r] : $r}] $tol]
        }
    }
    if {$::valf ne ""} { puts $::valf [list $where $key $corner [format %.17g $a] [format %.17g $b] $kind $tol] }
    set line "$head [format %.6g $a] vs [format %.6g $b] ($txt)"
    if {$note ne ""} { append line " $note" }
    if {$ok} { incr ::nok; puts "xcheck $line ok" } else { fail "$line \[second: $method\]" }
}

# second value of one xcheck.txt line (list of words after the key)
proc second {dir spec} {
    set m [lindex $spec 0]
    if {[string index $m 0] ne "@"} { return [list $m ""] }
    set args [lrange $spec 1 end]
    switch -- $m {
        @gain - @phase {
            lassign $args f fr t0 nper in out
            set w [read_wave $dir/$f]
            set t [wave_col $w time $f]
            set xi [lindex [dft $t [wave_col $w $in $f] $fr $t0 $nper 1] 0]
            set xo [lindex [dft $t [wave_col $w $out $f] $fr $t0 $nper 1] 0]
            if {$m eq "@gain"} { return [list [expr {$fr*[cabs $xo]/[cabs $xi]}] ""] }
            return [list [wrapdeg [expr {[cdeg $xo] - [cdeg $xi]}]] ""]
        }
        @ratio - @db {
            lassign $args f fr t0 nper in out scale
            if {![isnum $scale] || $scale == 0} { error "$m wants a nonzero number after OUT" }
            set w [read_wave $dir/$f]
            set t [wave_col $w time $f]
            set xi [lindex [dft $t [wave_col $w $in $f] $fr $t0 $nper 1] 0]
            set xo [lindex [dft $t [wave_col $w $out $f] $fr $t0 $nper 1] 0]
            if {$m eq "@db"} { return [list [expr {20*log10([cabs $xo]/[cabs $xi]/$scale)}] ""] }
            return [list [expr {$scale*[cabs $xo]/[cabs $xi]}] ""]
        }
        @grow {
            lassign $args f fr ta tb nper col
            set w [read_wave $dir/$f]
            set t [wave_col $w time $f]; set y [wave_col $w $col $f]
            set xa [lindex [dft $t $y $fr $ta $nper 1] 0]
            set xb [lindex [dft $t $y $fr $tb $nper 1] 0]
            return [list [expr {100.0*([cabs $xb]/[cabs $xa] - 1.0)}] ""]
        }
        @mean {
            lassign $args f fr t0 nper col
            set w [read_wave $dir/$f]
            return [list [lindex [dft [wave_col $w time $f] [wave_col $w $col $f] $fr $t0 $nper 0] 0 0] ""]
        }
        @thd {
            lassign $args f fr t0 nper col nh
            return [list [wave_thd $dir/$f $fr $t0 $nper $col $nh] ""]
        }
        @vsat {
            lassign $args f inst
            lassign [vsat_estimate $dir $f $inst] m dev pdev pm pest psp
            return [list $m "limiting: est $dev, psp $pdev" [list $dev $pdev $pest $psp]]
        }
        @meas {
            # another run's measurement, by its path under the run root
            lassign $args rp k2
            if {[llength $args] != 2 || [llength [file split $rp]] != 3 || ".." in [file split $rp] || [file pathtype $rp] ne "relative"} {
                error "@meas wants RUNPATH KEY2 with RUNPATH block/bench/corner, got '[join $args { }]'"
            }
            set f [file join $::opt(-root) $rp meas.txt]
            if {[file normalize [file dirname $f]] eq [file normalize $dir]} { error "@meas names its own run $rp: no second measurement" }
            if {![file readable $f]} { error "@meas: no $rp/meas.txt" }
            set m [read_meas $f]
            if {![dict exists $m $k2]} { error "@meas: no key $k2 in $rp/meas.txt" }
            return [list [dict get $m $k2] "from $rp $k2"]
        }
        @rows {
            set n 0
            foreach l [split [slurp $dir/[lindex $args 0]] \n] { if {[string trim $l] ne "" && ![string match #* [string trim $l]]} { incr n } }
            return [list $n ""]
        }
    }
    error "unknown method $m"
}

# ---------------------------------------------------------------- walk the run tree
# (planted faults and patched test cases run in copies under run/faults/ and run/tests/, four
# levels and more down: no meas.txt of theirs sits at <block>/<bench>/<corner>/)
set metas [lsort [glob -nocomplain -directory $opt(-root) */*/*/meas.txt]]
if {[llength $metas] == 0} { fail "no meas.txt under $opt(-root)" }
set mcdecl {}; set wrote {}
foreach mf $metas {
    set dir [file dirname $mf]
    set corner [file tail $dir]; set bench [file tail [file dirname $dir]]; set block [file tail [file dirname [file dirname $dir]]]
    set where $block/$bench
    set meas [read_meas $mf]
    foreach key [dict keys $meas] { dict set wrote $block/$bench $key 1 }
    # a Monte Carlo summary is held by its run's @mc line, unless it carries second values of its
    # own (a summary made from each run's second readings: the filters' filt_mc)
    if {$corner eq "mc" && ![file exists $dir/xcheck.txt]} { lappend mcsum [list $dir $block $bench $meas]; continue }
    set xc {}
    set xf $dir/xcheck.txt
    if {[file exists $xf]} {
        foreach line [split [slurp $xf] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[lindex $line 0] eq "@mc"} { dict set mcdecl $block/$bench [list $dir {*}[lrange $line 1 end]]; continue }
            if {[dict exists $xc [lindex $line 0]]} { fail "$where [lindex $line 0] $corner: second value given twice"; continue }
            dict set xc [lindex $line 0] [lrange $line 1 end]
        }
    }
    foreach key [dict keys $meas] {
        set row [find_row $block $bench $key]
        if {$row eq ""} { fail "$where $key $corner: no row in [file tail $opt(-table)]"; continue }
        if {![dict exists $xc $key]} { fail "$where $key $corner: no second measurement (xcheck.txt)"; continue }
        if {[catch {second $dir [dict get $xc $key]} res]} { fail "$where $key $corner: second value: $res"; continue }
        lassign $res b note extra
        set a [dict get $meas $key]
        if {$extra ne "" && [isnum $a]} {
            # @vsat: the limiting device named both ways. A different name is only fine when the
            # estimate puts the PSP-limiting device within the tolerance of its own minimum.
            lassign $extra dev pdev pest psp
            if {$dev ne $pdev && abs($pest - $b) > [lindex $row 2]} {
                fail "$where $key $corner: limiting device est $dev vs psp $pdev (est margin of $pdev [format %.4g $pest])"
                continue
            }
            # and the measured figure must be the PSP margin of that device, not another one's (a
            # device whose margin ties the smallest within 1 uV is the same figure: the P and N halves
            # of a symmetric pair differ in the last digits only)
            set near [nearest $psp $a]
            append note ", meas is $near's"
            if {$near ne $pdev && abs([dict get $psp $near] - [dict get $psp $pdev]) > 1e-6} {
                fail "$where $key $corner: [format %.6g $a] is the PSP margin of $near, the smallest is $pdev ([format %.6g [dict get $psp $pdev]])"
                continue
            }
        }
        hold $where $key $corner $a $b $row $note
    }
    foreach key [dict keys $xc] {
        if {![dict exists $meas $key]} { fail "$where $key $corner: second value for a key meas.txt does not hold" }
    }
}

# ---------------------------------------------------------------- Monte Carlo summaries
foreach item [expr {[info exists mcsum] ? $mcsum : {}}] {
    lassign $item dir block bench meas
    set where $block/$bench
    if {![dict exists $mcdecl $where]} {
        foreach key [dict keys $meas] { fail "$where $key mc: no second measurement (no @mc line in the run's xcheck.txt)" }
        continue
    }
    lassign [dict get $mcdecl $where] rdir f colname nomb nomkey
    set extras [lrange [dict get $mcdecl $where] 5 end]
    set rc [catch {
        set lines [split [string trim [slurp $rdir/$f]] \n]
        set names [regsub {^#\s*} [lindex $lines 0] ""]
        set ci [lsearch -exact $names $colname]
        if {$ci < 0} { error "no column $colname in $f" }
        # every data row is a run (as flow/mc.tcl counts them): one without a number in the column
        # counts outside the window; a row that does not reach the column is unparsed and fails
        set mcrows {}
        foreach l [lrange $lines 1 end] {
            set s [string trim $l]
            if {$s eq "" || [string index $s 0] eq "#"} continue
            if {[catch {llength $s} nl] || $nl <= $ci} { error "unparsed line in $f: $s" }
            lappend mcrows $s
        }
        set vals {}
        foreach l $mcrows { if {[isnum [lindex $l $ci]]} { lappend vals [lindex $l $ci] } }
        set n [llength $mcrows]
        if {![llength $vals]} { error "no runs with a number in $f" }
        # the nominal's second value at the Monte Carlo corner
        set ndir $opt(-root)/$block/$nomb/[file tail $rdir]
        set nxc {}
        foreach l [split [slurp $ndir/xcheck.txt] \n] { if {[lindex $l 0] eq $nomkey} { set nxc [lrange $l 1 end] } }
        if {$nxc eq ""} { error "no second $nomkey in $ndir/xcheck.txt" }
        set nom [lindex [second $ndir $nxc] 0]
        set mcs [spectab::mc]
        if {![dict exists $mcs ${block}_${nomkey}_tol]} { error "no Monte Carlo tolerance ${block}_${nomkey}_tol in spec/mc.tsv" }
        set tol [dict get $mcs ${block}_${nomkey}_tol]
        # the seeds as the data file has them (first column)
        set seeds [lmap l $mcrows { lindex $l 0 }]
        set good 0; set sum 0.0
        foreach v $vals { if {abs($v/$nom - 1.0) <= $tol} { incr good }; set sum [expr {$sum + $v}] }
        set nv [llength $vals]
        set mean [expr {$sum/$nv}]
        set sq 0.0
        foreach v $vals { set sq [expr {$sq + ($v-$mean)**2}] }
        set sec [dict create mc_yield [expr {double($good)/$n}] mc_runs $n ${nomkey}_mean $mean \
                     ${nomkey}_sigma_rel [expr {sqrt($sq/$nv)/$mean}] ${nomkey}_nominal $nom \
                     mc_tol $tol mc_seed_first [lindex $seeds 0] mc_seed_last [lindex $seeds end]]
        foreach x $extras {
            lassign [split $x :] col stat xkey
            set xi [lsearch -exact $names $col]
            if {$xi < 0 || $stat ni {min max absmax}} { error "bad statistic $x" }
            set vs {}
            foreach l $mcrows {
                if {[llength $l] <= $xi || ![isnum [lindex $l $xi]]} { error "run [lindex $l 0] has no number in column $col: its $stat cannot be taken" }
                lappend vs [expr {$stat eq "absmax" ? abs([lindex $l $xi]) : [lindex $l $xi]}]
            }
            dict set sec $xkey [expr {$stat eq "min" ? [tcl::mathfunc::min {*}$vs] : [tcl::mathfunc::max {*}$vs]}]
        }
    } msg]
    if {$rc} { foreach key [dict keys $meas] { fail "$where $key mc: second value: $msg" }; continue }
    foreach key [dict keys $meas] {
        set row [find_row $block $bench $key]
        if {$row eq ""} { fail "$where $key mc: no row in [file tail $opt(-table)]"; continue }
        if {![dict exists $sec $key]} { fail "$where $key mc: no second measurement (summary key not recomputed)"; continue }
        hold $where $key mc [dict get $meas $key] [dict get $sec $key] $row
    }
}

# why a row of the table held nothing in this run tree (printed: a row is never left out unsaid)
proc unused_why {k} {
    set p [split $k /]; set key [lindex $p end]
    # the bench folders (block/bench) the row names
    set bb [dict keys $::wrote [expr {[llength $p] == 3 ? "[lindex $p 0]/[lindex $p 1]" : ([llength $p] == 2 ? "*/[lindex $p 0]" : "*")}]]
    set where [expr {[llength $p] == 1 ? "any bench" : [join [lrange $p 0 end-1] /]}]
    if {![llength $bb]} { return "$where did not run in this tree" }
    if {$key ne "*" && ![llength [lmap b $bb { expr {[dict exists $::wrote $b $key] ? $b : [continue]} }]]} { return "$where ran here but wrote no $key" }
    return "a more specific row holds what $where wrote"
}
foreach k [dict keys $rows] { if {$k ni $used} { puts "xcheck: row $k held nothing here: [unused_why $k]" } }
if {$valf ne ""} { close $valf }
puts "xcheck: $nok ok, $nfail failed"
exit [expr {$nfail > 0}]
