# flow/dft.tcl -- the one DFT of the flow, the waveform reader it works on, and the THD helpers
# (THD of a waveform, the amplitude where a THD curve crosses a level, the largest drift). Sourced by
# flow/xcheck.tcl (second values @gain, @phase, @ratio, @db, @grow, @mean, @thd), flow/dr.tcl,
# flow/gmse.tcl, flow/filt.tcl and flow/cand.tcl (the THD curves measured a second way).
# Fourier coefficients of y(t) at harmonics HARMS of F over NPER whole periods from T0.
# The samples (any time step) are interpolated linearly onto PPP points a period, so the
# window holds a whole number of periods (coherent: no leakage). Returns {re im} per harmonic:
# harmonic 0 is the mean, harmonic h the complex amplitude A e^{j phi} of A cos(h w t + phi).
proc dft {t y f t0 nper harms {ppp 256}} {
    set n [llength $t]
    set T [expr {1.0/$f}]
    if {$t0 eq "end"} { set t0 [expr {[lindex $t end] - $nper*$T}] }
    set t1 [expr {$t0 + $nper*$T}]
    # window inside the data; the decks print times to 6 digits, so allow 1e-4 of a period
    set slack [expr {1e-4*$T}]
    if {$n < 2 || $t0 < [lindex $t 0] - $slack || $t1 > [lindex $t end] + $slack} {
        error "window [format %.4g $t0]..[format %.4g $t1] s outside the waveform [lindex $t 0]..[lindex $t end] s"
    }
    set M [expr {int(round($nper*$ppp))}]
    set ys {}
    set j 0
    for {set k 0} {$k < $M} {incr k} {
        set tk [expr {$t0 + $k*$T/$ppp}]
        while {$j < $n-2 && [lindex $t $j+1] < $tk} { incr j }
        set ta [lindex $t $j]; set tb [lindex $t $j+1]
        set ya [lindex $y $j]; set yb [lindex $y $j+1]
        set u [expr {$tb > $ta ? ($tk-$ta)/($tb-$ta) : 0.0}]
        lappend ys [expr {$ya + ($yb-$ya)*$u}]
    }
    set pi [expr {acos(-1.0)}]
    set out {}
    foreach h $harms {
        set re 0.0; set im 0.0; set k 0
        set dw [expr {2.0*$pi*$h/$ppp}]
        foreach v $ys {
            set re [expr {$re + $v*cos($dw*$k)}]
            set im [expr {$im - $v*sin($dw*$k)}]
            incr k
        }
        set s [expr {$h == 0 ? 1.0/$M : 2.0/$M}]
        lappend out [list [expr {$re*$s}] [expr {$im*$s}]]
    }
    return $out
}
proc cabs {z} { lassign $z a b; expr {hypot($a,$b)} }
proc cdeg {z} { lassign $z a b; expr {atan2($b,$a)*180.0/acos(-1.0)} }
proc wrapdeg {d} { set d [expr {fmod($d + 180.0, 360.0)}]; if {$d <= 0} { set d [expr {$d + 360.0}] }; expr {$d - 180.0} }

# wrdata file (wr_singlescale, wr_vecnames) -> dict name -> list
proc read_wave {f} {
    set lines [split [string trim [slurp $f]] \n]
    set names [lindex $lines 0]
    set d {}
    foreach nm $names { dict set d $nm {} }
    foreach l [lrange $lines 1 end] {
        if {[llength $l] != [llength $names]} continue
        foreach nm $names v $l { dict lappend d $nm $v }
    }
    return $d
}
proc wave_col {w name f} {
    if {![dict exists $w $name]} { error "no column $name in [file tail $f]" }
    return [dict get $w $name]
}

# THD of column COL of a wrdata waveform over harmonics 2..NH, in %, by the DFT above over
# NPER whole periods of F from T0 (end: the last NPER periods)
proc thd_pct {t y f t0 nper nh} {
    set hs {}; for {set h 1} {$h <= $nh} {incr h} { lappend hs $h }
    set X [dft $t $y $f $t0 $nper $hs]
    set s 0.0
    foreach z [lrange $X 1 end] { set s [expr {$s + [cabs $z]**2}] }
    return [expr {100.0*sqrt($s)/[cabs [lindex $X 0]]}]
}

# THD in % of column COL of a wrdata file (NPER whole periods of FR from T0)
proc wave_thd {f fr t0 nper col nh} {
    set w [read_wave $f]
    return [thd_pct [wave_col $w time $f] [wave_col $w $col $f] $fr $t0 $nper $nh]
}

# THD list -> {amplitude flag}: the first crossing of LEVEL % by log-log interpolation; flag 0 in
# range, 1 never reached (amplitude = the largest, a lower bound), -1 above it already at the
# smallest (amplitude = the smallest, an upper bound)
proc crossing {amps thds level} {
    if {[lindex $thds 0] >= $level} { return [list [lindex $amps 0] -1] }
    for {set k 1} {$k < [llength $amps]} {incr k} {
        set t1 [lindex $thds $k]
        if {$t1 >= $level} {
            set a0 [expr {log([lindex $amps $k-1])}]; set a1 [expr {log([lindex $amps $k])}]
            set t0 [expr {log([lindex $thds $k-1])}]; set t1 [expr {log($t1)}]
            return [list [expr {exp($a0 + (log($level) - $t0)*($a1 - $a0)/($t1 - $t0))}] 0]
        }
    }
    return [list [lindex $amps end] 1]
}

# the largest |x| of XS, 0 for none
proc largest_abs {xs} {
    set m 0.0
    foreach x $xs { set m [expr {max($m, abs($x))}] }
    return $m
}
