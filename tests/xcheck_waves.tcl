#!/usr/bin/env tclsh
# tests/xcheck_waves.tcl -- the waveforms of the xcheck self-test's good tree, written from known
# figures instead of committed simulations.
#
#   tclsh tests/xcheck_waves.tcl GOOD FIGURES OUT      (tests/xcheck_selftest.tcl sources it)
#
# Every xcheck.txt line of GOOD/<block>/<bench>/<corner>/ whose second value flow/xcheck.tcl reads
# from a waveform (@gain @phase @ratio @db @grow @mean @thd) names the file, the frequency F, the
# window(s) and the columns; FIGURES (tab-separated: run key figure) gives the value that method must
# return. Each column is, window by window, a mean plus cosines at F and its harmonics:
#   @mean              the column's mean over the window is the figure
#   @gain @ratio @db   the amplitude at F of OUT is that of IN times figure/F, figure/SCALE or
#                      REF x 10^(figure/20)
#   @phase             the phase of OUT at F is that of IN plus the figure (deg)
#   @grow              the amplitude at F in window B is that in window A times 1 + figure/100
#   @thd               H2 and H3 at 0.6 and 0.8 of figure/100 times the amplitude at F (NH >= 3)
# A column whose amplitude no figure sets from another has amplitude 1 where a figure needs one
# (IN of a ratio, window A of @grow, a @phase or @thd column), else 0; phases and means are 0
# unless set.
# The samples lie on the DFT's grid (256 a period from the window's start, linear between), so a
# method gives its figure back to rounding. Explicit windows sit at their T0 (overlapping ones share
# one stretch of samples); the "end" windows share the last stretch, the longest of them, one period
# after the last explicit window (from 0 when there is none).
# Anything that cannot be built is an error: a wave method without a figure, a figure without its
# line, two figures that ask one column for different things, F differing within a file.

namespace eval waves {
    variable PPP 256
    variable methods {@gain @phase @ratio @db @grow @mean @thd}
}
proc waves::slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }

# FIGURES -> dict "run key" -> figure
proc waves::figures {path} {
    set d {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set c [split $line \t]
        if {[lindex $c 0] eq "run"} continue
        if {[llength $c] != 3 || ![string is double -strict [lindex $c 2]]} { error "[file tail $path]: bad line '$line'" }
        dict set d "[lindex $c 0] [lindex $c 1]" [lindex $c 2]
    }
    return $d
}

# one xcheck.txt line with figure FIG -> {file F relation}; a window is "T0 NPER" (T0 may be end)
#   relation: amp DST WIN SRC WIN FACTOR | ph DST WIN SRC WIN DEG | dc COL WIN V | thd COL WIN V
proc waves::relation {m a fig} {
    switch -- $m {
        @gain - @phase - @ratio - @db {
            lassign $a file f t0 nper in out x
            set w [list $t0 $nper]
            switch -- $m {
                @gain  { set r [list amp $out $w $in $w [expr {$fig/$f}]] }
                @ratio { set r [list amp $out $w $in $w [expr {$fig/$x}]] }
                @db    { set r [list amp $out $w $in $w [expr {$x*10**($fig/20.0)}]] }
                @phase { set r [list ph $out $w $in $w $fig] }
            }
        }
        @grow {
            lassign $a file f ta tb nper col
            set r [list amp $col [list $tb $nper] $col [list $ta $nper] [expr {1.0 + $fig/100.0}]]
        }
        @mean { lassign $a file f t0 nper col; set r [list dc $col [list $t0 $nper] $fig] }
        @thd {
            lassign $a file f t0 nper col nh
            if {$nh < 3} { error "@thd over harmonics 2..$nh: H3 outside" }
            set r [list thd $col [list $t0 $nper] $fig]
        }
    }
    return [list $file $f $r]
}

# windows of one file -> {segments map}: segments {start end} in time order, map window -> index
proc waves::segments {wins T} {
    set ex {}; set nend 0
    foreach w $wins {
        lassign $w t0 n
        if {$t0 eq "end"} { set nend [expr {max($nend, $n)}] } else { lappend ex [list $t0 [expr {$t0 + $n*$T}] $w] }
    }
    set segs {}; set map {}
    foreach e [lsort -real -index 0 $ex] {
        lassign $e t0 t1 w
        if {[llength $segs] && $t0 < [lindex $segs end 1]} {
            lset segs end 1 [expr {max($t1, [lindex $segs end 1])}]
        } else { lappend segs [list $t0 $t1] }
        dict set map $w [expr {[llength $segs] - 1}]
    }
    if {$nend} {
        set s [expr {[llength $segs] ? [lindex $segs end 1] + $T : 0.0}]
        lappend segs [list $s [expr {$s + $nend*$T}]]
        foreach w $wins { if {[lindex $w 0] eq "end"} { dict set map $w [expr {[llength $segs] - 1}] } }
    }
    return [list $segs $map]
}

# set VAR(KEY) to V, or check it already holds V
proc waves::put {var key v what} {
    upvar 1 $var a
    if {![info exists a($key)]} { set a($key) $v; return 1 }
    if {abs($a($key) - $v) > 1e-9*max(abs($v), 1e-30)} { error "$what of $key asked to be both $a($key) and $v" }
    return 0
}

# amplitude (amp) or phase (ph) relations -> array VAR: DST = SRC x F (amp) or SRC + F (ph);
# a relation with neither side known starts from SRC = 1 (amp) or 0 (ph)
proc waves::solve {var rels type} {
    upvar 1 $var a
    set open $rels
    while {[llength $open]} {
        set left {}
        foreach r $open {
            lassign $r dst src x
            if {[info exists a($src)]} {
                put a $dst [expr {$type eq "amp" ? $a($src)*$x : $a($src) + $x}] $type
            } elseif {[info exists a($dst)]} {
                put a $src [expr {$type eq "amp" ? $a($dst)/$x : $a($dst) - $x}] $type
            } else { lappend left $r }
        }
        if {[llength $left] == [llength $open]} { set a([lindex $left 0 1]) [expr {$type eq "amp" ? 1.0 : 0.0}] }
        set open $left
    }
}

# one file's relations -> its text (wrdata: a header line of names, then time and the columns)
proc waves::text {f rels} {
    variable PPP
    set T [expr {1.0/$f}]
    set wins {}; set cols {}
    foreach r $rels {
        lappend wins [lindex $r 2]
        if {[lindex $r 0] in {amp ph}} { lappend wins [lindex $r 4]; lappend cols [lindex $r 3] }
        lappend cols [lindex $r 1]
    }
    lassign [segments [lsort -unique $wins] $T] segs map
    set cols [lsort -unique $cols]
    array set amp {}; array set ph {}; array set dc {}; array set thd {}
    set ar {}; set pr {}
    foreach r $rels {
        set s [dict get $map [lindex $r 2]]
        switch -- [lindex $r 0] {
            amp { lappend ar [list "[lindex $r 1],$s" "[lindex $r 3],[dict get $map [lindex $r 4]]" [lindex $r 5]] }
            ph  { lappend pr [list "[lindex $r 1],$s" "[lindex $r 3],[dict get $map [lindex $r 4]]" [lindex $r 5]] }
            dc  { put dc "[lindex $r 1],$s" [lindex $r 3] mean }
            thd { put thd "[lindex $r 1],$s" [lindex $r 3] THD }
        }
    }
    solve amp $ar amp
    solve ph $pr ph
    foreach k [concat [array names thd] [array names ph]] { if {![info exists amp($k)]} { set amp($k) 1.0 } }
    set w [expr {2.0*acos(-1.0)*$f}]
    set out [join [concat time $cols] " "]\n
    set si 0
    foreach seg $segs {
        lassign $seg t0 t1
        set K [expr {int(ceil(($t1 - $t0)*$PPP/$T - 1e-6))}]
        for {set k 0} {$k <= $K} {incr k} {
            set t [expr {$t0 + $k*$T/$PPP}]
            set row [list [format %.15g $t]]
            foreach c $cols {
                set A [expr {[info exists amp($c,$si)] ? $amp($c,$si) : 0.0}]
                set p [expr {[info exists ph($c,$si)] ? $ph($c,$si)*acos(-1.0)/180.0 : 0.0}]
                set h [expr {[info exists thd($c,$si)] ? $A*$thd($c,$si)/100.0 : 0.0}]
                set y [expr {([info exists dc($c,$si)] ? $dc($c,$si) : 0.0) + $A*cos($w*$t + $p)
                             + $h*(0.6*cos(2*$w*$t) + 0.8*cos(3*$w*$t))}]
                lappend row [format %.12g $y]
            }
            append out [join $row " "]\n
        }
        incr si
    }
    return $out
}

# GOOD's xcheck.txt lines and FIGURES -> the waveform files under OUT; returns how many
proc waves::write {good figpath outdir} {
    variable methods
    set figs [figures $figpath]
    set used {}; set freq {}; set rels {}
    foreach xf [lsort [glob -nocomplain -directory $good */*/*/xcheck.txt]] {
        set run [join [lrange [file split [file dirname $xf]] end-2 end] /]
        foreach line [split [slurp $xf] \n] {
            set m [lindex $line 1]
            if {$m ni $methods} continue
            set k "$run [lindex $line 0]"
            if {![dict exists $figs $k]} { error "no figure for $k ($m) in [file tail $figpath]" }
            lappend used $k
            if {[catch {relation $m [lrange $line 2 end] [dict get $figs $k]} res]} { error "$k: $res" }
            lassign $res file f r
            set p $run/$file
            if {[dict exists $freq $p] && [dict get $freq $p] != $f} { error "$p read at two frequencies" }
            dict set freq $p $f
            dict lappend rels $p $r
        }
    }
    foreach k [dict keys $figs] { if {$k ni $used} { error "figure for $k, which no xcheck.txt line reads from a waveform" } }
    dict for {p f} $freq {
        if {[catch {text $f [dict get $rels $p]} txt]} { error "$p: $txt" }
        file mkdir [file dirname $outdir/$p]
        set h [open $outdir/$p w]; puts -nonewline $h $txt; close $h
    }
    return [dict size $freq]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} { puts stderr "usage: tclsh tests/xcheck_waves.tcl GOOD FIGURES OUT"; exit 2 }
    puts "xcheck_waves: [waves::write {*}$argv] waveform files written"
}
