# The band-pass filters' benches (blocks/filters.tsv): one deck per bench kind (bench/filt_*.sp)
# serves every filter; this runs one of them through flow/bench.tcl and takes its second values.
# usage: tclsh flow/filt.tcl list ?ci|unrun?          the filter blocks (ci: those make test runs,
#                                                    unrun: those it does not; blocks/filters.tsv ci)
#        tclsh flow/filt.tcl probe BLOCK             the block's netlist with the benches' probes
#                                                    -> run/netlist/BLOCK_probe.spice
#        tclsh flow/filt.tcl run BLOCK BENCH CORNER ?-param k=v ...?
#                                                    then the bench's second values (second_BENCH):
#                                                    filt_thd adds the 1 % input, DR and FOM, filt_mc
#                                                    writes the Monte Carlo summary (filt_mc/mc)
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] dft.tcl]
set pi [expr {acos(-1)}]

# blocks/filters.tsv -> dict block -> dict of columns
proc filters {} { spectab::filters $::root/blocks/filters.tsv }
proc frow {block} {
    set t [filters]
    if {![dict exists $t $block]} { error "no filter '$block' in blocks/filters.tsv ([dict keys $t])" }
    dict get $t $block
}
# a bound of a spec row of the block (the tuning targets and limits come from the table)
proc rowb {block suffix b} { dict get [spectab::row [dict get [frow $block] prefix]_$suffix] $b }

# ---------------------------------------------------------------- the probed netlist
# The block's subckt with what the benches need inside it: the loop opened at the cell port brk (new
# ports brk_x, the net it was on, and brk_y, the port), and a current probe into every filter node
# (Iinj<k>, dc and ac 0 until a deck alters them: @i.xf.iinj<k>[dc], [acmag]). The nodes: every net a cell reads
# or drives (its ports inp inn outp outn) but the block's pins in and vcm. Returns the node list.
proc probe {block} {
    set src $::root/run/netlist/$block.spice
    if {![file exists $src]} { error "no netlist $src (make netlist)" }
    set lines [split [slurp $src] \n]
    set sub [lsearch -regexp $lines "(?i)^\\.subckt\\s+$block\\s"]
    if {$sub < 0} { error "no .subckt $block in $src" }
    set end [lsearch -start $sub -regexp $lines {(?i)^\.ends}]
    set pins [lrange [lindex $lines $sub] 2 end]
    lassign [split [dict get [frow $block] brk] .] binst bport
    set nodes {}; set orig ""; set body {}
    foreach l [lrange $lines $sub+1 $end-1] {
        if {[regexp -nocase {^x} $l]} {
            set toks [lsearch -all -inline -not -regexp $l {=}]
            set cell [lindex $toks end]
            set cports [lindex [subckt_mos $src $cell] 0]
            if {$cports ne ""} {
                set nets [lrange $toks 1 end-1]
                foreach p {inp inn outp outn} {
                    set i [lsearch -exact $cports $p]
                    if {$i < 0} continue
                    set n [lindex $nets $i]
                    if {$n ni {in vcm} && $n ni $nodes} { lappend nodes $n }
                }
                if {[string equal -nocase [lindex $toks 0] $binst]} {
                    set i [lsearch -exact $cports $bport]
                    if {$i < 0} { error "blocks/filters.tsv brk $binst.$bport: $cell has no port $bport" }
                    set orig [lindex $nets $i]
                    set l [join [lreplace $l [expr {$i + 1}] [expr {$i + 1}] brk_y]]
                }
            }
        }
        lappend body $l
    }
    if {$orig eq ""} { error "blocks/filters.tsv brk: no instance $binst in $block" }
    mirror_check $block $src [lrange $lines $sub+1 $end-1]
    set out [lrange $lines 0 $sub-1]
    lappend out "* flow/filt.tcl: $block with the benches' probes (loop opened at $binst.$bport on $orig; node currents)"
    lappend out "[lindex $lines $sub] brk_x brk_y" {*}$body "Vbrkx brk_x $orig 0"
    set k 0
    foreach n $nodes { incr k; lappend out "Iinj$k 0 $n dc 0 ac 0" }
    lappend out {*}[lrange $lines $end end]
    # written whole or not at all (a .part renamed): tests/tree.tcl tree_netlists copies every
    # run/netlist/*.spice, and under make -j a planted fault's copy is made while the probes are written
    set pf $::root/run/netlist/${block}_probe.spice
    spit $pf.part [join $out \n]
    file rename -force $pf.part $pf
    # the nodes as the benches name them (XF vdd 0 in out cm iref bx by: pins by position)
    set bench {vdd 0 in out cm iref}
    set bn [lmap n $nodes { set i [lsearch -exact $pins $n]; expr {$i >= 0 ? [lindex $bench $i] : "xf.$n"} }]
    set nf $::root/run/netlist/${block}_probe.nodes
    spit $nf.part "$bn\n"
    file rename -force $nf.part $nf
    return $bn
}

# The block's mirror against blocks/filters.tsv: every cell's iref is the drain of one transistor of
# the block, a copy of the diode on its gate; its W m/L over the diode's is qbias for the qcells and
# nbias for the others (the row's Newton start and the reports take the ratios from the table)
proc mirror_check {block src body} {
    set row [frow $block]
    set q [lmap c [split [dict get $row qcells] ,] { string tolower $c }]
    set mos {}
    foreach l $body {
        if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+sg13_lv_[np]mos\s+(.*)$} $l -> nm d g pars]} {
            set w 0; set len 0; set m 1
            foreach p $pars { if {[regexp {^(w|l|m)=(\S+)$} $p -> k v]} { set [dict get {w w l len m m} $k] [spice_num $v] } }
            dict set mos [string tolower $nm] [list $d $g [expr {$w*$m/$len}]]
        }
    }
    foreach l $body {
        if {![regexp -nocase {^x} $l]} continue
        set toks [lsearch -all -inline -not -regexp $l {=}]
        set ports [lindex [subckt_mos $src [lindex $toks end]] 0]
        set i [lsearch -exact $ports iref]
        if {$i < 0} continue
        set net [lindex $toks $i+1]; set inst [string tolower [lindex $toks 0]]
        set cp [dict filter $mos script {k v} { expr {[lindex $v 0] eq $net} }]
        if {[dict size $cp] != 1} { error "$block: $inst's iref ($net) is the drain of [dict size $cp] transistors, want one" }
        lassign [lindex [dict values $cp] 0] - g s
        set dio [dict filter $mos script {k v} { expr {[lindex $v 0] eq $g && [lindex $v 1] eq $g} }]
        if {[dict size $dio] != 1} { error "$block: no one diode on $g (the gate of $inst's mirror)" }
        set r [expr {$s/[lindex [dict values $dio] 0 2]}]
        set want [expr {$inst in $q ? [dict get $row qbias] : [dict get $row nbias]}]
        if {abs($r/$want - 1) > 1e-6} { error "$block: $inst's mirror copies [format %.4g $r] of its diode, blocks/filters.tsv says [format %.4g $want]" }
    }
}

# ---------------------------------------------------------------- the ring after a kick
# f0 and Q of the ring in Y after the kick at TK: the baseline is Y's mean before the kick, the
# damped period the slope of the zero crossings' times against their count, the decay rate the
# slope of the half-cycles' log peaks against time (half-cycles down to FLOOR of the first, from
# half a period after the kick). w0 = sqrt(wd^2 + sigma^2), Q = w0/(2 sigma). SKIP: the crossings
# start that long after the kick (the callers give one period of the .ac's f0): a faster mode the kick
# also rings (rival A's node y, near 3.5 f0) has decayed by then; a second-order ring reads the same.
# When fewer than 4 half-cycles stand above the floor about the level before the kick, the baseline is
# taken again as a least-squares line over the samples after the skip: rival A's kick into out rings
# its passband mode weakly (the series LC shunts out near f0) on a slow tail of a few tens of uV that
# ends the crossings about the old level
proc ring_fq {t y tk {floor 0.01} {skip 0}} {
    set s 0.0; set n 0
    foreach tt $t yy $y { if {$tt >= 0.25*$tk && $tt < $tk} { set s [expr {$s + $yy}]; incr n } }
    if {$n == 0} { error "no samples before the kick" }
    set ta [expr {$tk + $skip}]
    set r [ring_half $t $y $ta [list [expr {$s/$n}] 0.0] $floor]
    if {[lindex $r 0] < 3} {
        set tw {}; set yw {}
        foreach tt $t yy $y { if {$tt >= $ta} { lappend tw [expr {$tt - $ta}]; lappend yw $yy } }
        set r [ring_half $t $y $ta [linfit $tw $yw] $floor]
    }
    lassign $r keep tc pk tp
    if {$keep < 3} { error "ring: [expr {$keep + 1}] half-cycles above the floor (want 4)" }
    set half [lindex [linfit [lsearch -all $tc *] $tc] 1]
    set sig [expr {-[lindex [linfit $tp [lmap p $pk { expr {log($p)}}]] 1]}]
    set wd [expr {$::pi/$half}]
    set w0 [expr {hypot($wd, $sig)}]
    return [list [expr {$w0/(2*$::pi)}] [expr {$w0/(2*$sig)}]]
}
# the half-cycles of Y from TA about the baseline line {a b} (a + b (t - TA)): {keep crossings peaks
# peak-times}, kept from the first full half-cycle whose peak follows a crossing down to FLOOR of it
proc ring_half {t y ta line floor} {
    lassign $line ba bb
    set tc {}; set pk {}; set tp {}
    set best 0.0; set bt 0.0; set prev ""
    foreach tt $t yy $y {
        if {$tt < $ta} continue
        set d [expr {$yy - $ba - $bb*($tt - $ta)}]
        if {$prev ne "" && $pd*$d < 0} {
            set x [expr {$pt + ($tt - $pt)*$pd/($pd - $d)}]
            if {[llength $tc]} { lappend pk $best; lappend tp $bt }
            lappend tc $x
            set best 0.0
        }
        if {[llength $tc] && abs($d) > $best} { set best [expr {abs($d)}]; set bt $tt }
        set prev $tt; set pt $tt; set pd $d
    }
    set keep 0
    for {set k 0} {$k < [llength $pk]} {incr k} { if {[lindex $pk $k] >= $floor*[lindex $pk 0]} { set keep $k } else break }
    list $keep [lrange $tc 0 $keep+1] [lrange $pk 0 $keep] [lrange $tp 0 $keep]
}
# f0 and Q of the ring in Y after TK by a two-pole linear prediction (Prony): Y resampled NS points
# a period of F over NPER periods from half a period after TK, u[n] = a1 u[n-1] + a2 u[n-2] + c + d n
# by least squares, the poles the roots of z^2 - a1 z - a2. The c + d n terms take a baseline that
# is not Y's level before TK, or that moves: after a burst the output's DC relaxes while it rings,
# which biases ring_fq's zero crossings (0.6-0.8 % low after a 400-period burst)
proc ring_prony {t y tk f {nper 4} {ns 50}} {
    set dt [expr {1.0/($f*$ns)}]; set ta [expr {$tk + 0.5/$f}]; set m [expr {$nper*$ns}]
    if {[lindex $t end] < $ta + $m*$dt} { error "ring: the samples end before [format %.3g [expr {$ta + $m*$dt}]] s" }
    set u {}; set k 1
    for {set i 0} {$i <= $m} {incr i} {
        set ti [expr {$ta + $i*$dt}]
        while {[lindex $t $k] < $ti} { incr k }
        set t0 [lindex $t $k-1]; set y0 [lindex $y $k-1]
        lappend u [expr {$y0 + ([lindex $y $k] - $y0)*($ti - $t0)/([lindex $t $k] - $t0)}]
    }
    set mu [expr {[tcl::mathfunc::sum {*}$u]/[llength $u]}]
    set u [lmap v $u { expr {$v - $mu} }]
    set rows {}; set rhs {}
    for {set i 2} {$i <= $m} {incr i} {
        lappend rows [list [lindex $u $i-1] [lindex $u $i-2] 1.0 [expr {2.0*$i/$m - 1}]]
        lappend rhs [lindex $u $i]
    }
    lassign [lsq $rows $rhs] a1 a2
    if {$a1*$a1 + 4*$a2 >= 0} { error "ring: no complex pole pair (a1 $a1, a2 $a2)" }
    set r [expr {sqrt(-$a2)}]
    set wd [expr {acos($a1/(2*$r))/$dt}]; set sig [expr {-log($r)/$dt}]
    if {$sig <= 0} { error "ring: it grows (sigma [format %.3g $sig] 1/s)" }
    set w0 [expr {hypot($wd, $sig)}]
    list [expr {$w0/(2*$::pi)}] [expr {$w0/(2*$sig)}]
}
# least squares A x = b through the normal equations, Gauss with partial pivoting (a few columns)
proc lsq {rows rhs} {
    set n [llength [lindex $rows 0]]
    for {set i 0} {$i < $n} {incr i} { for {set j 0} {$j <= $n} {incr j} { set M($i,$j) 0.0 } }
    foreach r $rows b $rhs {
        for {set i 0} {$i < $n} {incr i} {
            set ri [lindex $r $i]
            for {set j 0} {$j < $n} {incr j} { set M($i,$j) [expr {$M($i,$j) + $ri*[lindex $r $j]}] }
            set M($i,$n) [expr {$M($i,$n) + $ri*$b}]
        }
    }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set i $c} {$i < $n} {incr i} { if {abs($M($i,$c)) > abs($M($p,$c))} { set p $i } }
        if {$M($p,$c) == 0} { error "lsq: singular" }
        for {set j 0} {$j <= $n} {incr j} { set x $M($c,$j); set M($c,$j) $M($p,$j); set M($p,$j) $x }
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $c} continue
            set q [expr {$M($i,$c)/$M($c,$c)}]
            for {set j $c} {$j <= $n} {incr j} { set M($i,$j) [expr {$M($i,$j) - $q*$M($c,$j)}] }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [expr {$M($i,$n)/$M($i,$i)}] }
    return $x
}
# least squares line y = a + b x -> {a b}
proc linfit {x y} {
    set n [llength $x]; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach a $x b $y { set sx [expr {$sx + $a}]; set sy [expr {$sy + $b}]; set sxx [expr {$sxx + $a*$a}]; set sxy [expr {$sxy + $a*$b}] }
    set d [expr {$n*$sxx - $sx*$sx}]
    set sl [expr {($n*$sxy - $sx*$sy)/$d}]
    list [expr {($sy - $sl*$sx)/$n}] $sl
}
# the -3 dB edges of a second-order band-pass of F0 and Q
proc edges {f0 q} {
    set r [expr {sqrt(1 + 1/(4.0*$q*$q))}]
    list [expr {$f0*($r - 1/(2.0*$q))}] [expr {$f0*($r + 1/(2.0*$q))}]
}
# trapezoid of the square of column COL of a wrdata file over [A, B] (interpolated at the ends), sqrt
proc band_rms {file col a b} {
    set w [read_wave $file]
    set f [wave_col $w frequency $file]; set v [wave_col $w $col $file]
    set s 0.0
    for {set k 1} {$k < [llength $f]} {incr k} {
        set f0 [lindex $f $k-1]; set f1 [lindex $f $k]
        set lo [expr {max($f0, $a)}]; set hi [expr {min($f1, $b)}]
        if {$hi <= $lo} continue
        set p0 [expr {[lindex $v $k-1]**2}]; set p1 [expr {[lindex $v $k]**2}]
        set pa [expr {$p0 + ($p1 - $p0)*($lo - $f0)/($f1 - $f0)}]
        set pb [expr {$p0 + ($p1 - $p0)*($hi - $f0)/($f1 - $f0)}]
        set s [expr {$s + ($hi - $lo)*($pa + $pb)/2}]
    }
    expr {sqrt($s)}
}
# harmonic H (0: the mean) of column COL over the last NPER periods of F, by the one DFT
proc wave_dft1 {file f col nper {h 1}} {
    set w [read_wave $file]
    lindex [dft [wave_col $w time $file] [wave_col $w $col $file] $f end $nper $h] 0
}
proc addx {dir txt} { set h [open $dir/xcheck.txt a]; puts -nonewline $h $txt; close $h }
proc addm {dir txt} { set h [open $dir/meas.txt a]; puts -nonewline $h $txt; close $h }

# ---------------------------------------------------------------- second values per bench
# how far integrals move from a grid to one twice as fine: the largest |coarse/fine - 1| of the
# pairs, %
proc grid_share {coarse fine} {
    set g ""
    foreach c $coarse f $fine { set d [expr {100*abs($c/$f - 1)}]; set g [expr {$g eq "" ? $d : max($g, $d)}] }
    return $g
}
# the largest |mean| over the window of each node's V - V(vcm) in the sine .tran (dc_<node>.dat, the
# nodes those of dc.dat)
proc dc_off_second {dir f0 nwin} {
    set off 0.0
    foreach l [lrange [split [string trim [slurp $dir/dc.dat]] \n] 1 end] {
        set n [lindex $l 0]
        set mean [lindex [wave_dft1 $dir/dc_$n.dat $f0 vn $nwin 0] 0]
        set off [expr {max($off, abs($mean))}]
    }
    return $off
}
# rdc.dat {node rdc_op rdc_ac} -> {largest |rdc_op| largest rdc_ac}
proc rdc_max {f} {
    set ro 0.0; set ra 0.0
    foreach l [lrange [split [string trim [slurp $f]] \n] 1 end] {
        set ro [expr {max($ro, abs([lindex $l 1]))}]; set ra [expr {max($ra, [lindex $l 2])}]
    }
    list $ro $ra
}
proc second_filt_ac {dir block} {
    set m [read_meas $dir/meas.txt]
    lassign [slurp $dir/xc_par.txt] f0 fps nwin
    set w [read_wave $dir/ring.dat]
    lassign [ring_fq [wave_col $w time ring.dat] [wave_col $w vo ring.dat] [xparam $dir tk0] 0.01 [expr {1.0/$f0}]] fr qr
    lassign [edges $fr $qr] fl fh
    set x "f0 $fr\nQ $qr\nflo $fl\nfhi $fh\n"
    # f0 against the supply: the kicked rings at 1.2 V and 1.08 V
    set fv {}
    foreach rf {ring_v12.dat ring_v108.dat} {
        set wv [read_wave $dir/$rf]
        lappend fv [lindex [ring_fq [wave_col $wv time $rf] [wave_col $wv vo $rf] [xparam $dir tk0] 0.01 [expr {1.0/$f0}]] 0]
    }
    append x "df0_vdd_pct [expr {100*([lindex $fv 1]/[lindex $fv 0] - 1)}]\n"
    # the nodes' DC: the op (dc.dat) against the sine .tran's means over the window
    append x "dc_off [dc_off_second $dir $f0 $nwin]\n"
    # DC resistance: the op's shift (figure) and the .ac at 1 mHz (second), largest of each
    lassign [rdc_max $dir/rdc.dat] ro ra
    addm $dir "rdc_max $ro\n"
    lassign [slurp $dir/noise_grid.txt] no1 ni1
    addm $dir "vnoise_grid_pct [grid_share [list $no1 $ni1] [list [dict get $m vnoise_int] [dict get $m vnoise_in]]]\n"
    append x "rdc_max $ra\n"
    set hi [wave_dft1 $dir/psrr_in.dat $fps vo $nwin]; set vi [wave_dft1 $dir/psrr_in.dat $fps vi $nwin]
    set hd [wave_dft1 $dir/psrr_dd.dat $fps vo $nwin]; set vd [wave_dft1 $dir/psrr_dd.dat $fps vd $nwin]
    append x "psrr_1m [expr {20*log10(([cabs $hi]/[cabs $vi])/([cabs $hd]/[cabs $vd]))}]\n"
    append x "vnoise_int [band_rms $dir/noise.dat on [dict get $m flo] [dict get $m fhi]]\n"
    append x "vnoise_in [band_rms $dir/noise.dat inn [dict get $m flo] [dict get $m fhi]]\n"
    # the grid's share by trapezoids over the two band grids' densities
    set cs {}; set fs {}
    foreach col {on inn} {
        lappend cs [band_rms $dir/noise_band1.dat $col [dict get $m flo] [dict get $m fhi]]
        lappend fs [band_rms $dir/noise_band.dat $col [dict get $m flo] [dict get $m fhi]]
    }
    append x "vnoise_grid_pct [grid_share $cs $fs]\n"
    addx $dir $x
}
# the limits a tuning point must keep: the block's supply row and the cell's headroom row
proc tune_limits {block} { list [rowb $block idd hi] [dict get [spectab::row gm_headroom] lo] }
proc tune_rows {dir} {
    set rows {}
    foreach l [split [slurp $dir/tune.dat] \n] { if {[llength $l] == 7 && [string is double -strict [lindex $l 0]]} { lappend rows $l } }
    if {[llength $rows] < 9} { error "tune.dat has [llength $rows] points (want 9 or more)" }
    if {$rows ne [lsort -real -index 0 $rows]} { error "tune.dat: the multiples do not rise" }
    return $rows
}
# the target's key suffix: its frequency in 100 kHz (1.6 MHz -> 16)
proc tkey {ft} { format %.0f [expr {$ft/1e5}] }
# figures of the sweep: the tuning ends over the points within the limits (F0S: the f0 of each
# point, the .ac's or the rings'), the reversals of f0 against the bias
proc tune_ends {rows f0s lim} {
    lassign $lim imax hmin
    set ok {}
    foreach r $rows f $f0s { if {[lindex $r 5] <= $imax && [lindex $r 6] >= $hmin} { lappend ok $f } }
    if {![llength $ok]} { error "no sweep point within the supply and headroom limits" }
    set rev 0
    for {set k 1} {$k < [llength $f0s]} {incr k} { if {[lindex $f0s $k] <= [lindex $f0s $k-1]} { incr rev } }
    list fmin_tune [tcl::mathfunc::min {*}$ok] fmax_tune [tcl::mathfunc::max {*}$ok] tune_rev $rev
}
# a sweep column at frequency FT: log-log between the two points around it (the sweep's f0 rises)
proc at_f {rows ft col} {
    for {set k 1} {$k < [llength $rows]} {incr k} {
        set a [lindex $rows $k-1]; set b [lindex $rows $k]
        if {[lindex $a 2] <= $ft && $ft <= [lindex $b 2]} {
            set x [expr {log($ft/[lindex $a 2])/log([lindex $b 2]/[lindex $a 2])}]
            set ya [lindex $a $col]; set yb [lindex $b $col]
            if {$ya > 0 && $yb > 0} { return [expr {exp(log($ya) + $x*log($yb/$ya))}] }
            return [expr {$ya + $x*($yb - $ya)}]
        }
    }
    return ""
}
# the sweep's row at the end nearer FT, for a target outside it: the lowest f0's below, the highest's above
proc sweep_end {rows ft} { expr {$ft < [lindex $rows 0 2] ? [lindex $rows 0] : [lindex $rows end]} }
proc second_filt_tune {dir block} {
    set rows [tune_rows $dir]
    set lim [tune_limits $block]
    lassign $lim imax hmin
    set tk [xparam $dir tk0]
    set rf {}
    foreach r $rows {
        set f $dir/ring_[llength $rf].dat
        set w [read_wave $f]
        lappend rf [lindex [ring_fq [wave_col $w time $f] [wave_col $w vo $f] $tk 0.01 [expr {1.0/[lindex $r 2]}]] 0]
    }
    set m [tune_ends $rows [lmap r $rows {lindex $r 2}] $lim]
    set x [tune_ends $rows $rf $lim]
    # the targets: the point the deck found, against the sweep interpolated there
    foreach l [split [slurp $dir/pts.dat] \n] {
        if {[llength $l] != 8 || ![string is double -strict [lindex $l 0]]} continue
        lassign $l ft mult ir f0 q g idd hr
        set k [tkey $ft]
        if {$mult == 0} {
            # outside the sweep: the values at its nearer end, flagged
            lassign [sweep_end $rows $ft] mult ir f0 q g idd hr
            lappend m iref_$k $ir f_$k $f0 q_$k $q idd_$k $idd hr_$k $hr ok_$k 0
            lappend x iref_$k $ir f_$k $f0 q_$k $q idd_$k $idd hr_$k $hr ok_$k 0
            continue
        }
        lappend m iref_$k $ir f_$k $f0 q_$k $q idd_$k $idd hr_$k $hr ok_$k [expr {$idd <= $imax && $hr >= $hmin}]
        set xi [at_f $rows $ft 1]; set xq [at_f $rows $ft 3]; set xd [at_f $rows $ft 5]; set xh [at_f $rows $ft 6]
        lappend x iref_$k $xi f_$k $ft q_$k $xq idd_$k $xd hr_$k $xh ok_$k [expr {$xd <= $imax && $xh >= $hmin}]
    }
    addm $dir [join [lmap {k v} $m { list $k $v }] \n]\n
    addx $dir [join [lmap {k v} $x { list $k $v }] \n]\n
}
# the THD row's input amplitude, from its figure in the table ("THD, 50 mV pk diff at f0")
proc thd_amp {block} {
    if {![regexp {([0-9.]+) mV pk} [rowb $block thd figure] -> mv]} { error "spec row [dict get [frow $block] prefix]_thd names no 'N mV pk' amplitude" }
    expr {$mv*1e-3}
}
# the THD curve of a run: {amplitude thd} from the thd<mV>_pct keys of D, rising amplitude
proc thd_curve {d} {
    set pts {}
    dict for {k v} $d { if {[regexp {^thd([0-9]+)_pct$} $k -> mv]} { lappend pts [list [expr {$mv*1e-3}] $v] } }
    lsort -real -index 0 $pts
}
# y at x on the polyline {x y} of PTS, log-log between the two points around x (the ends beyond)
proc at_loglog {pts x} {
    set k 1
    while {$k < [llength $pts] - 1 && [lindex $pts $k 0] < $x} { incr k }
    lassign [lindex $pts $k-1] x0 y0; lassign [lindex $pts $k] x1 y1
    expr {exp(log($y0) + (log($x) - log($x0))*(log($y1) - log($y0))/(log($x1) - log($x0)))}
}
# the input at 1 % THD (log-log on the steady-state curve PTS {amplitude thd}, flow/dft.tcl), the
# output there (log-log on VOUTS {amplitude output amplitude}, both measured), the dynamic range at
# the output (that output, rms, over the output noise in the -3 dB band) and the figure of merit
# P/(N f0 DR) with N = 2 and DR as an amplitude ratio, then as a power ratio. When 1 % is not
# reached: the largest amplitude, a lower bound (flag 1)
proc dr_figs {pts vouts vno idd vdd f0} {
    lassign [crossing [lmap p $pts {lindex $p 0}] [lmap p $pts {lindex $p 1}] 1.0] v1 flag
    set vo1 [at_loglog $vouts $v1]
    set dr [expr {20*log10($vo1/sqrt(2)/$vno)}]
    set p [expr {$vdd*$idd}]
    list v1pct $v1 vo1pct $vo1 dr_db $dr fom_amp_J [expr {$p/(2*$f0*pow(10, $dr/20.0))}] fom_pow_J [expr {$p/(2*$f0*pow(10, $dr/10.0))}]
}
# the THD row: the worse of the early and the steady-state reading
proc thd_row {early steady} { expr {max($early, $steady)} }
# the largest |drift<mV>_pct| of D (every amplitude of the curve must be in steady state)
proc drift_max {d} {
    set m ""
    dict for {k v} $d { if {[regexp {^drift[0-9]+_pct$} $k]} { set m [expr {$m eq "" ? abs($v) : max($m, abs($v))}] } }
    if {$m eq ""} { error "no drift<mV>_pct figure" }
    return $m
}
# filt_thd's design.txt F: every amplitude of the run settled (settled<mV> 1, bench/filt_thd.sp), or an error
proc settle_check {f} {
    if {![file readable $f]} { error "no $f" }
    set n 0; set uns {}
    foreach l [split [slurp $f] \n] {
        if {![string match settled* $l]} continue
        if {![regexp {^settled([0-9]+) ([01])$} $l -> mv ok]} { error "unparsed line '$l' in [file tail $f]" }
        incr n
        if {!$ok} { lappend uns "$mv mV" }
    }
    if {!$n} { error "no settled<mV> line in [file tail $f]" }
    if {[llength $uns]} { error "not in steady state at nmax periods: [join $uns {, }] ([file tail $f])" }
}
proc second_filt_thd {dir block} {
    set m [read_meas $dir/meas.txt]
    # filt_ac of the same corner in the main run tree (a short form's folder may lie elsewhere)
    set ac [file join $::root run $block filt_ac [file tail $dir]]
    set a [read_meas $ac/meas.txt]
    set vdd [lindex [corner [file tail $dir]] 2]
    lassign [slurp $dir/xc_par.txt] f tb nwin nchk
    set pts [thd_curve $m]
    set vouts [lmap p $pts { set mv [expr {int(round([lindex $p 0]*1e3))}]; list [lindex $p 0] [dict get $m vout$mv] }]
    # the short form reads the row's amplitude alone: no curve, so no 1 % input nor dynamic range
    if {!$::short} {
        if {[lindex $pts end 1] < 1.0} { addm $dir "# 1 % THD not reached: v1pct is the largest amplitude, a lower bound; vo1pct, dr_db and fom_* follow from it\n" }
        addm $dir [join [lmap {k v} [dr_figs $pts $vouts [dict get $a vnoise_int] [dict get $a idd] $vdd [dict get $a f0]] { list $k $v }] \n]\n
    }
    addm $dir "thd_pct [thd_row [dict get $m thd_e_pct] [dict get $m thd[expr {int(round([thd_amp $block]*1e3))}]_pct]]\ndrift_max_pct [drift_max $m]\n"
    # the ring after the burst at vrow against filt_ac's kicked ring, both by ring_prony (its baseline moves)
    set wa [read_wave $ac/ring.dat]
    set f0r [lindex [ring_prony [wave_col $wa time ring.dat] [wave_col $wa vo ring.dat] [xparam $ac tk0] $f] 0]
    set w [read_wave $dir/burst.dat]
    set t [wave_col $w time burst.dat]
    set f0s [lindex [ring_prony $t [wave_col $w vo burst.dat] $tb $f] 0]
    addm $dir "f0_s $f0s\nf0_shift_pct [expr {100*($f0s/$f0r - 1)}]\n"
    # second values: each amplitude's waveform by the checker's DFT over xc_nwin whole periods: THD,
    # output amplitude, and its change against the window nchk periods before
    set pts2 {}; set vouts2 {}; set x ""; set ds {}
    foreach p $pts {
        set mv [expr {int(round([lindex $p 0]*1e3))}]
        lassign [xsecond $dir/xcheck.txt thd${mv}_pct] - wf fr t0 nper col nh
        set ww [read_wave $dir/$wf]; set tt [wave_col $ww time $wf]; set yy [wave_col $ww vo $wf]
        lappend pts2 [list [lindex $p 0] [thd_pct $tt $yy $fr end $nper $nh]]
        set te [expr {[lindex $tt end] - $nchk/$fr - $nper/$fr}]
        set ve [cabs [lindex [dft $tt $yy $fr end $nper 1] 0]]
        set d [expr {100*($ve/[cabs [lindex [dft $tt $yy $fr $te $nper 1] 0]] - 1)}]
        lappend vouts2 [list [lindex $p 0] $ve]
        append x "vout$mv $ve\ndrift${mv}_pct $d\n"
        lappend ds $d
    }
    append x "drift_max_pct [largest_abs $ds]\n"
    # the THD row: the worse of the early and the steady-state windows, both by the DFT
    lassign [xsecond $dir/xcheck.txt thd_e_pct] - wf fr t0 nper col nh
    set mv [expr {int(round([thd_amp $block]*1e3))}]
    set ts ""
    foreach p $pts2 { if {int(round([lindex $p 0]*1e3)) == $mv} { set ts [lindex $p 1] } }
    if {$ts eq ""} { error "the THD row's $mv mV is not on the curve" }
    append x "thd_pct [thd_row [wave_thd $dir/$wf $fr $t0 $nper $col $nh] $ts]\n"
    # f0 after the burst: the driven phase at fin over the burst's last window against filt_ac's small
    # sine: a second-order band-pass moves its phase at f0 by 2Q ln(f0'/f0)
    set q [dict get $a Q]
    set t0 [expr {$tb - $nwin/$f}]
    set ps [expr {[cdeg [lindex [dft $t [wave_col $w vo burst.dat] $f $t0 $nwin 1] 0]] - [cdeg [lindex [dft $t [wave_col $w vi burst.dat] $f $t0 $nwin 1] 0]]}]
    lassign [xsecond $ac/xcheck.txt gain_pk] - sf sfr - snw sin sout
    set ws [read_wave $ac/$sf]; set ts [wave_col $ws time $sf]
    set p0 [expr {[cdeg [lindex [dft $ts [wave_col $ws $sout $sf] $sfr end $snw 1] 0]] - [cdeg [lindex [dft $ts [wave_col $ws $sin $sf] $sfr end $snw 1] 0]]}]
    set r [expr {exp([wrapdeg [expr {$ps - $p0}]]*$::pi/180/(2*$q))}]
    append x "f0_s [expr {$f0r*$r}]\nf0_shift_pct [expr {100*($r - 1)}]\n"
    # the dynamic range from the DFT's curve and output, and filt_ac's second values
    lassign [xsecond $ac/xcheck.txt idd] - wf fr t0 nper col
    set wi [read_wave $ac/$wf]
    set idd [lindex [dft [wave_col $wi time $wf] [wave_col $wi $col $wf] $fr $t0 $nper 0] 0 0]
    if {!$::short} {
        foreach {k v} [dr_figs $pts2 $vouts2 [lindex [xsecond $ac/xcheck.txt vnoise_int] 0] $idd $vdd [lindex [xsecond $ac/xcheck.txt f0] 0]] { append x "$k $v\n" }
    }
    # the gain at vrow in steady state over filt_ac's small-signal peak gain; second: both by the DFT
    addm $dir "gain_settle [expr {[dict get $m gain_vrow]/[dict get $a gain_pk]}]\n"
    lassign [xsecond $dir/xcheck.txt gain_vrow] - gf gfr - gnw gin gout
    set wg [read_wave $dir/$gf]; set tg [wave_col $wg time $gf]
    set gv [expr {[cabs [lindex [dft $tg [wave_col $wg $gout $gf] $gfr end $gnw 1] 0]]/[cabs [lindex [dft $tg [wave_col $wg $gin $gf] $gfr end $gnw 1] 0]]}]
    set gp [expr {[cabs [lindex [dft $ts [wave_col $ws $sout $sf] $sfr end $snw 1] 0]]/[cabs [lindex [dft $ts [wave_col $ws $sin $sf] $sfr end $snw 1] 0]]}]
    append x "gain_settle [expr {$gv/$gp}]\n"
    lassign [ls_figs $dir/lsop.txt] lsp lsw lse lsew
    addm $dir "ls_static $lsp\nls_margin $lsw\n"
    append x "ls_static $lse\nls_margin $lsew\n"
    addx $dir $x
}
# The level-shifters' sources (bench/filt_thd.sp lsop.txt): the smallest margin at the op and over the
# steady window at vrow, each by PSP's vds - vdss (the figures) and by the node voltages' Vds minus
# the EKV Vdsat 2 UT sqrt(IC + 1/4) + 3 UT, IC from the op's gm/Id and n = 1 + gmb/gm (the second
# values). Every source needs both readings. Returns {op_psp win_psp op_ekv win_ekv}.
proc ekv_vdsat {ids gm gmb} {
    set ut [expr {1.380649e-23*(27 + 273.15)/1.602176634e-19}]
    set n [expr {1 + $gmb/$gm}]
    set q [expr {$gm*$n*$ut/abs($ids)}]
    set ic [expr {$q >= 1 ? 0.0 : ((2.0/$q - 1)**2 - 1)/4.0}]
    return [expr {2*$ut*sqrt($ic + 0.25) + 3*$ut}]
}
proc ls_figs {f} {
    set vd {}; set mins {}; set nwin 0
    foreach l [split [slurp $f] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set dev [lindex $l 1].[lindex $l 2]
        switch -- [lindex $l 0] {
            op {
                if {[llength $l] != 8} { error "$f: unparsed line '$l'" }
                lassign [lrange $l 3 7] psp vn ids gm gmb
                dict set vd $dev [ekv_vdsat $ids $gm $gmb]
                lappend mins op_psp $psp op_ekv [expr {$vn - [dict get $vd $dev]}]
            }
            win {
                if {[llength $l] != 5 || ![dict exists $vd $dev]} { error "$f: unparsed line '$l' (or no op line for $dev)" }
                lappend mins win_psp [lindex $l 3] win_ekv [expr {[lindex $l 4] - [dict get $vd $dev]}]
                incr nwin
            }
            default { error "$f: unparsed line '$l'" }
        }
    }
    if {![dict size $vd] || $nwin != [dict size $vd]} { error "$f: [dict size $vd] sources at the op, $nwin in the window" }
    set out {}
    foreach k {op_psp win_psp op_ekv win_ekv} {
        set m ""
        foreach {kk v} $mins { if {$kk eq $k && ($m eq "" || $v < $m)} { set m $v } }
        lappend out $m
    }
    return $out
}
# The loop gain from Middlebrook's two injections at the opened loop (bench/filt_dut.inc Vbrk, Ibrk):
# Tv = -V(bx)/V(by) with Vbrk driven, Ti = i_x/i_y with Ibrk driven (i_x = i(vbrk), the current from
# the injection node back into the driving side, i_y = 1 - i_x into the load), and
# 1/(T + 1) = 1/(Tv + 1) + 1/(Ti + 1). T is the return ratio (positive for negative feedback).
# Returns {f |T| phase(T) unwrapped, deg} rows.
proc loop_gain {fv fi} {
    set wv [read_wave $fv]; set wi [read_wave $fi]
    set out {}; set prev ""
    foreach f [wave_col $wv frequency $fv] xr [wave_col $wv vxr $fv] xi [wave_col $wv vxi $fv] yr [wave_col $wv vyr $fv] yi [wave_col $wv vyi $fv] \
            ir [wave_col $wi ixr $fi] ii [wave_col $wi ixi $fi] {
        set tv [cneg [cdivc [list $xr $xi] [list $yr $yi]]]
        set ti [cdivc [list $ir $ii] [list [expr {1.0 - $ir}] [expr {-$ii}]]]
        set s [cadd [cinv [cadd $tv {1 0}]] [cinv [cadd $ti {1 0}]]]
        set t [cadd [cinv $s] {-1 0}]
        set ph [expr {atan2([lindex $t 1], [lindex $t 0])*180/$::pi}]
        if {$prev ne ""} { while {$ph - $prev > 180} { set ph [expr {$ph - 360}] }; while {$ph - $prev < -180} { set ph [expr {$ph + 360}] } }
        set prev $ph
        lappend out [list $f [cabs $t] $ph]
    }
    return $out
}
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc cneg {a} { list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}] }
proc cinv {a} { cdivc {1 0} $a }
proc cdivc {a b} {
    lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
# phase margin: 180 + phase(T) at each unity crossing of |T| (phase referred so that the lowest
# frequency's lies in (-360, 0]), the smallest; "" when |T| never crosses 1
proc phase_margin {rows} {
    set off [expr {360.0*floor(-[lindex $rows 0 2]/360.0)}]
    set pm ""
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows $k-1] f0 m0 p0; lassign [lindex $rows $k] f1 m1 p1
        if {($m0 - 1.0)*($m1 - 1.0) > 0 || $m0 == $m1} continue
        set x [expr {log($m0)/(log($m0) - log($m1))}]
        set p [expr {180.0 + $p0 + $x*($p1 - $p0) + $off}]
        if {$pm eq "" || $p < $pm} { set pm $p }
    }
    return $pm
}
# the largest late-over-early ring of the biases, dB (-1000 for none, as bench/filt_osc.sp starts it)
proc ring_db_max {dbs} {
    set r -1000.0
    foreach d $dbs { set r [expr {max($r, $d)}] }
    return $r
}
proc second_filt_osc {dir block} {
    set tk [xparam $dir tk0]
    foreach w {ew1 ew2 lw1 lw2} { set $w [xparam $dir $w] }
    set nosc 0; set dbs {}; set pms {}
    foreach l [split [slurp $dir/osc.dat] \n] {
        if {[llength $l] != 5 || ![string is integer -strict [lindex $l 0]]} continue
        lassign $l k m f0
        set w [read_wave $dir/osc_$k.dat]
        set t [wave_col $w time osc_$k.dat]; set y [wave_col $w vo osc_$k.dat]
        set T [expr {1.0/$f0}]
        set b [wmean_sq $t $y [expr {$tk/4}] $tk ""]
        set re [wmean_sq $t $y [expr {$tk + $ew1*$T}] [expr {$tk + $ew2*$T}] $b]
        set rl [wmean_sq $t $y [expr {$tk + $lw1*$T}] [expr {$tk + $lw2*$T}] $b]
        lappend dbs [expr {20*log10($rl/$re)}]
        set pm [phase_margin [loop_gain $dir/lgv_$k.dat $dir/lgi_$k.dat]]
        if {$pm eq ""} { error "bias $m: the loop gain never crosses 1" }
        lappend pms $m $pm
        if {$pm <= 0} { incr nosc }
    }
    spit $dir/pm.txt "# mult phase_margin_deg (loop gain at blocks/filters.tsv's brk)\n[join [lmap {m p} $pms { list $m $p }] \n]\n"
    addx $dir "osc $nosc\nring_db [ring_db_max $dbs]\n"
}
# over [A, B] of a waveform: the time-weighted mean (BASE "") or the rms about BASE (trapezoids)
proc wmean_sq {t y a b base} {
    set s 0.0; set w 0.0
    for {set k 1} {$k < [llength $t]} {incr k} {
        set t0 [lindex $t $k-1]; set t1 [lindex $t $k]
        if {$t0 < $a || $t1 > $b} continue
        set y0 [lindex $y $k-1]; set y1 [lindex $y $k]
        if {$base ne ""} { set y0 [expr {($y0 - $base)**2}]; set y1 [expr {($y1 - $base)**2}] }
        set s [expr {$s + ($t1 - $t0)*($y0 + $y1)/2}]; set w [expr {$w + $t1 - $t0}]
    }
    if {$w == 0} { error "no samples in [format %.3g $a]..[format %.3g $b] s" }
    expr {$base eq "" ? $s/$w : sqrt($s/$w)}
}
# The Monte Carlo's trimmed reading (printed): the bias multiple filt_tune's search found for the
# table's f0 at the Monte Carlo corner, and the no-mismatch f0 it reached there
proc mc_trim {block corner} {
    set f $::root/run/$block/filt_tune/$corner/pts.dat
    if {![file exists $f]} { error "no $f (filt_tune at $corner first)" }
    set ft [expr {([rowb $block f0 lo] + [rowb $block f0 hi])/2.0}]
    foreach l [split [slurp $f] \n] {
        if {[llength $l] == 8 && [string is double -strict [lindex $l 0]] && abs([lindex $l 0]/$ft - 1) < 1e-6} {
            if {[lindex $l 1] == 0} { error "$ft Hz is outside the tuning sweep at $corner" }
            return [list [lindex $l 1] [lindex $l 3]]
        }
    }
    error "$f has no row for $ft Hz"
}
# the references the yields are read about: REF (spec/mc.tsv filter_f0_ref, the binding row), OWN
# (the corner's own no-mismatch f0 at the same bias, filt_ac there), TRIM (the no-mismatch f0 at the
# trimmed bias); as a dict
proc mc_refs {block corner} {
    set mc [spectab::mc]
    set ref [dict get $mc filter_f0_ref]
    if {![string is double -strict $ref] || $ref <= 0} { error "spec/mc.tsv filter_f0_ref '$ref' is not a frequency" }
    set af $::root/run/$block/filt_ac/$corner/meas.txt
    if {![file exists $af]} { error "no $af (filt_ac at $corner first)" }
    dict create ref $ref own [dict get [read_meas $af] f0] trim [lindex [mc_trim $block $corner] 1]
}
# the summary of runs {seed f0 q grow dcoff f0t qt growt}: the binding yield (f0 within the tol of
# spec/mc.tsv about REF, Q window, not growing, all at the binding bias), the same about the corner's
# own f0 (OWN), the trimmed reading (f0t about TRIM, qt, growt), growth counts and spreads
proc mc_summary {runs refs} {
    set mc [spectab::mc]
    set tol [dict get $mc filter_f0_tol]; set ql [dict get $mc filter_q_lo]; set qh [dict get $mc filter_q_hi]
    set n [llength $runs]; set good 0; set gown 0; set gtrim 0; set nosc 0; set nosct 0; set dco 0.0
    set fs {}; set qs {}
    foreach r $runs {
        lassign $r - f0 q gr dc f0t qt grt
        set inq [expr {$q >= $ql && $q <= $qh && !$gr}]
        if {abs($f0/[dict get $refs ref] - 1) <= $tol && $inq} { incr good }
        if {abs($f0/[dict get $refs own] - 1) <= $tol && $inq} { incr gown }
        if {abs($f0t/[dict get $refs trim] - 1) <= $tol && $qt >= $ql && $qt <= $qh && !$grt} { incr gtrim }
        incr nosc $gr; incr nosct $grt
        set dco [expr {max($dco, $dc)}]
        lappend fs $f0; lappend qs $q
    }
    list mc_runs $n mc_yield [expr {double($good)/$n}] mc_osc $nosc mc_yield_own [expr {double($gown)/$n}] \
        mc_yield_trim [expr {double($gtrim)/$n}] mc_osc_trim $nosct \
        f0_sigma_rel [sigrel $fs] q_sigma_rel [sigrel $qs] q_min [tcl::mathfunc::min {*}$qs] q_max [tcl::mathfunc::max {*}$qs] dc_off_max $dco
}
proc sigrel {xs} {
    set n [llength $xs]; set m [expr {[tcl::mathfunc::sum {*}$xs]/$n}]
    set s 0.0; foreach x $xs { set s [expr {$s + ($x - $m)**2}] }
    expr {sqrt($s/$n)/$m}
}
proc tcl::mathfunc::sum {args} { set s 0.0; foreach a $args { set s [expr {$s + $a}] }; return $s }
proc second_filt_mc {dir block} {
    set refs [mc_refs $block [file tail $dir]]
    set tk [xparam $dir tk0]
    set runs {}; set runs2 {}; set d2 "# seed f0_ring q_ring pm_deg grow_pm f0t_ring qt_ring\n"
    foreach l [split [slurp $dir/mc_runs.dat] \n] {
        if {[llength $l] != 11 || ![string is integer -strict [lindex $l 0]]} continue
        lassign $l sd f0 q idd dco gr rdb dct f0t qt grt
        lappend runs [list $sd $f0 $q $gr $dco $f0t $qt $grt]
        set rn [ring_fq {*}[ring_file $dir ring_$sd.dat] $tk 0.01 [expr {1.0/$f0}]]
        set rt [ring_fq {*}[ring_file $dir ringt_$sd.dat] $tk 0.01 [expr {1.0/$f0t}]]
        set pm [phase_margin [loop_gain $dir/lgv_$sd.dat $dir/lgi_$sd.dat]]
        if {$pm eq ""} { error "seed $sd: the loop gain never crosses 1" }
        # growth a second way: the loop gain's phase margin at the binding bias, the sign of the
        # trimmed ring's fitted decay (a growing ring fits a negative Q)
        lappend runs2 [list $sd {*}$rn [expr {$pm <= 0}] $dct {*}$rt [expr {[lindex $rt 1] <= 0}]]
        append d2 "$sd $rn $pm [expr {$pm <= 0}] $rt\n"
    }
    if {![llength $runs]} { error "no runs in mc_runs.dat" }
    spit $dir/mc_second.dat $d2
    set s [file join [file dirname $dir] mc]
    file delete -force $s; file mkdir $s
    set m [mc_summary $runs $refs]
    set x [mc_summary $runs2 $refs]
    set bn [xparam $dir bnom]; set bt [xparam $dir bmt]
    spit $s/meas.txt "# [llength $runs] runs at [file tail $dir], bias [format %.4g $bn] x nominal (f0 window about [format %.5g [dict get $refs ref]] Hz; the corner's own no-mismatch f0 [format %.5g [dict get $refs own]] Hz); trimmed reading at [format %.4g $bt] x nominal (no-mismatch f0 [format %.5g [dict get $refs trim]] Hz)\n[join [lmap {k v} $m { list $k $v }] \n]\n"
    spit $s/xcheck.txt [join [lmap {k v} $x { list $k $v }] \n]\n
    puts [format "mc %s: %d runs, yield %.3g (about the corner's own f0 %.3g, trimmed %.3g), %d growing (trimmed %d), f0 sigma %.2f %%, Q %.3g..%.3g" $block [llength $runs] \
        [dict get $m mc_yield] [dict get $m mc_yield_own] [dict get $m mc_yield_trim] [dict get $m mc_osc] [dict get $m mc_osc_trim] [expr {100*[dict get $m f0_sigma_rel]}] [dict get $m q_min] [dict get $m q_max]]
}
# a ring file's {time vo}
proc ring_file {dir f} {
    set w [read_wave $dir/$f]
    list [wave_col $w time $f] [wave_col $w vo $f]
}
# a .param of the deck as run (deck.sp, or corner.inc for one the flow gave: the later wins, as in ngspice)
proc xparam {dir name} {
    set v ""
    foreach f {deck.sp corner.inc} {
        foreach l [split [slurp $dir/$f] \n] {
            if {[regexp "^\\.param\\s.*\\m$name=(\\S+)" $l -> x]} { set v $x }
        }
    }
    if {$v eq ""} { error "no .param $name in $dir/deck.sp or corner.inc" }
    return [spice_num $v]
}
proc spice_num {v} {
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg])?$} $v -> n s]} {
        set k [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} [string tolower $s]]
        return [expr {$n*$k}]
    }
    error "not a number: $v"
}

# the block's gm cells as the benches name them (xf.<instance>): filt_thd reads their level-shifters' sources
proc lscells {block} {
    set src $::root/run/netlist/$block.spice
    set lines [split [slurp $src] \n]
    set sub [lsearch -regexp $lines "(?i)^\\.subckt\\s+$block\\s"]
    set end [lsearch -start $sub -regexp $lines {(?i)^\.ends}]
    set cells {}
    foreach l [lrange $lines $sub+1 $end-1] {
        set toks [lsearch -all -inline -not -regexp $l {=}]
        if {[regexp -nocase {^x} $l] && [lindex $toks end] eq "gm"} { lappend cells xf.[string tolower [lindex $toks 0]] }
    }
    if {$cells eq ""} { error "$block: no gm cell in $src" }
    return $cells
}

# the bias multiples of the tuning sweep: at least 9, 0.4x to 3x
set TUNE_MULTS {0.4 0.5 0.6 0.7 0.85 1 1.2 1.5 2 2.5 3}
# the THD curve's peak differential inputs (V): the row's amplitude among them, 1 % inside them
# (at tt_1v2 in steady state 0.34 % at 100 mV and about 4 % at 200 mV)
set THD_AMPS {0.05 0.1 0.15 0.2}
# make test's short form of filt_thd (-form short): the THD row's amplitude alone, its steady state
# judged from period SHORT_NMIN over SHORT_NSET pauses (bench/filt_thd.sp nmin, nset; the long form
# 400 and 4); make runs it too (-under short) and make xcheck holds it against the long form
# (spec/short.tsv). The curve, the 1 % input and the dynamic range are the long form's alone.
set SHORT_NMIN 200
set SHORT_NSET 3
# 1 while a short form runs (second_filt_thd reads it; tests that source this file get 0)
set ::short 0

# ---------------------------------------------------------------- main
# (sourced by tests for its procedures: then nothing runs)
if {[file normalize [info script]] ne [file normalize $::argv0]} return
set cmd [lindex $argv 0]
switch -- $cmd {
    list {
        set which [lindex $argv 1]
        if {$which ni {"" ci unrun}} { puts "usage: tclsh flow/filt.tcl list ?ci|unrun?"; exit 2 }
        set want [dict get {"" * ci yes unrun no} $which]
        puts [dict keys [dict filter [filters] script {b r} { string match $want [dict get $r ci] }]]
        exit 0
    }
    probe {
        set block [lindex $argv 1]
        if {[catch {probe $block} nodes]} { puts "filt probe $block: $nodes"; exit 1 }
        puts "filt probe $block: run/netlist/${block}_probe.spice, nodes $nodes"
        exit 0
    }
    shorts { puts filt_thd; exit 0 }
    run {}
    default { puts "usage: tclsh flow/filt.tcl list | shorts | probe BLOCK | run BLOCK BENCH CORNER ?-form long|short? ?-under DIR? ..."; exit 2 }
}
lassign [lrange $argv 1 end] block bench cname
if {[catch {frow $block} row]} { puts "filt: $row"; exit 2 }
# -form short: the bench's short form (make test's); -under DIR: its run folder under run/DIR/ (make
# keeps both forms: flow/short.tcl holds one against the other); other options go to flow/bench.tcl
if {[catch {form_opts [lrange $argv 4 end]} fo]} { puts "filt: $fo"; exit 2 }
lassign $fo form under rest
if {$form eq "short" && $bench ne "filt_thd"} { puts "filt: $bench has no short form (-form short: filt_thd)"; exit 2 }
set short [set ::short [expr {$form eq "short"}]]
set tstart [clock milliseconds]
set rblock [expr {$under eq "" ? $block : "$under/$block"}]
set params {}
switch -- $bench {
    filt_tune {
        set tg [list [rowb $block fmin_tune hi] [expr {([rowb $block f0 lo] + [rowb $block f0 hi])/2.0}] [rowb $block fmax_tune lo]]
        lappend params -sub MULTS=$TUNE_MULTS -sub TARGETS=$tg
    }
    filt_mc {
        set mc [spectab::mc]
        if {$cname ne [dict get $mc corner]} { puts "filt: the Monte Carlo runs at [dict get $mc corner] (spec/mc.tsv)"; exit 2 }
        if {[catch {mc_refs $block $cname} tr]} { puts "filt $block/$bench/$cname: $tr"; exit 1 }
        lappend params -param bnom=[dict get $mc filter_bias] -param bmt=[lindex [mc_trim $block $cname] 0]
    }
    filt_osc { lappend params -sub MULTS=[list [lindex $TUNE_MULTS 0] 1 [lindex $TUNE_MULTS end]] }
    filt_thd {
        # at the f0 filt_ac measured at this corner, the table's amplitude among the curve's
        set af $::root/run/$block/filt_ac/$cname/meas.txt
        if {![file exists $af]} { puts "filt $block/$bench/$cname: no $af (filt_ac first)"; exit 1 }
        set vrow [thd_amp $block]
        if {[lsearch -real $THD_AMPS $vrow] < 0} { puts "filt: the THD row's [expr {$vrow*1e3}] mV is not on the curve ($THD_AMPS)"; exit 2 }
        lappend params -param fin=[dict get [read_meas $af] f0] -param vrow=$vrow -param drift_tol=[rowb $block thd_drift hi] -sub LSCELLS=[lscells $block]
        if {$short} {
            lappend params -sub AMPS=$vrow -param nmin=$SHORT_NMIN -param nset=$SHORT_NSET
        } else {
            lappend params -sub AMPS=$THD_AMPS
        }
    }
}
set pf $::root/run/netlist/${block}_probe.spice
if {![file exists $pf]} { puts "filt $block/$bench/$cname: no $pf (tclsh flow/filt.tcl probe $block)"; exit 1 }
set nodes [string trim [slurp $::root/run/netlist/${block}_probe.nodes]]
set qs [expr {1.2*0.02585*log([dict get $row qbias]/[dict get $row nbias])}]
lappend params -cell $block -dut $pf -sub NODES=$nodes -sub QCELLS=[string tolower [dict get $row qcells]] -sub QSHIFT=[format %.4f $qs]
set rc [catch {exec tclsh $::root/flow/bench.tcl $rblock $bench $cname {*}$params {*}$rest 2>@1} msg]
puts $msg
if {$rc} { exit 1 }
set dir $::root/run/$rblock/$bench/$cname
# a THD amplitude that reached nmax unsettled is no steady-state reading: no figures
if {$bench eq "filt_thd" && [catch {settle_check $dir/design.txt} err]} {
    file delete -force $dir/meas.txt; puts "filt $rblock/$bench/$cname: $err"; exit 1
}
if {[info commands second_$bench] ne ""} {
    if {[catch {second_$bench $dir $block} err]} { file delete -force $dir/meas.txt; puts "filt $rblock/$bench/$cname: second values failed: $err"; exit 1 }
}
form_mark $dir $form $tstart $msg
puts "filt $rblock/$bench/$cname: [dict size [read_meas $dir/meas.txt]] figures, [dict size [read_meas $dir/xcheck.txt]] second values"
