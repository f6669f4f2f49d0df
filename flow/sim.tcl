# The floating immittance simulators' benches (blocks/sims.tsv): run one bench of one simulator at
# one corner through flow/bench.tcl, then take its second values from the waveforms it wrote.
# usage: tclsh flow/sim.tcl list                       the simulator blocks
#        tclsh flow/sim.tcl paper                      those with the paper's transient (bench sim_paper:
#                                                     "Simple Topology of Tunable Floating Immittance
#                                                     Function Simulators without External Resistor",
#                                                     Section 3)
#        tclsh flow/sim.tcl large                      those with a large-signal bench (sim_sw)
#        tclsh flow/sim.tcl shorts                     the benches with a short form (make test's)
#        tclsh flow/sim.tcl run BLOCK BENCH CORNER ?-form long|short? ?-under DIR? ?-param k=v ...?
#                                                     bench/BENCH.sp with the block as {DUT} (sim_mc:
#                                                     -param mc_runs=N -param seed_first=K) into
#                                                     run/?DIR/?BLOCK/BENCH/CORNER; -form short: the
#                                                     short form (SHORT_FORM below), form.txt says which
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] dft.tcl]

# blocks/sims.tsv -> dict block -> dict of columns
proc sims {} {
    set t {}; set hdr {}
    foreach line [split [slurp $::root/blocks/sims.tsv] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {$hdr eq ""} { set hdr $f; continue }
        if {[llength $f] != [llength $hdr]} { error "blocks/sims.tsv: bad row '$line'" }
        set r {}; foreach h $hdr v $f { dict set r $h $v }
        dict set t [lindex $f 0] $r
    }
    return $t
}
# the specification's f0: the middle of the binding f0 row (the f0 the rivals are drawn for, docs/milestone1.md)
proc f0 {} {
    set r [spectab::row A_f0]
    expr {([dict get $r lo] + [dict get $r hi])/2.0}
}

# ---------------------------------------------------------------- second values per bench
# the element value from |Z| at w: |Z| w^-zp, inverted for zp < 0
proc value_of {zm w zp} { expr {$zp >= 0 ? $zm*pow($w,-$zp) : 1.0/($zm*pow($w,-$zp))} }
# the fundamentals (complex) of columns COLS over the last NW whole periods of F in a wrdata file,
# and with H the harmonics 1..H of the first column (THD). A slow drift is taken out first.
proc fund_last {file f nw cols {h 1}} {
    set w [read_wave $file]
    set t [wave_col $w time $file]
    set t0 [expr {[lindex $t end] - double($nw)/$f}]
    set out {}
    foreach c $cols {
        set y [detrend $t [wave_col $w $c $file] $f $t0 $nw]
        set hs [expr {$c eq [lindex $cols 0] && $h > 1 ? [lrange {1 2 3 4 5 6 7 8 9 10} 0 $h-1] : 1}]
        set X [dft $t $y $f $t0 $nw $hs]
        lappend out [expr {[llength $hs] > 1 ? $X : [lindex $X 0]}]
    }
    return $out
}
# y minus its slow drift over the NW periods of F from T0: a quadratic through the period means (a
# period's mean holds no harmonic, so the fit leaves them alone). An integrating node with no DC
# path of its own (terminals held) charges with the rectified current, which a rival's loop holds.
proc detrend {t y f t0 nw} {
    set T [expr {1.0/double($f)}]
    foreach k {0 1 2 3 4} { set S($k) 0.0 }; foreach k {0 1 2} { set B($k) 0.0 }
    for {set k 0} {$k < $nw} {incr k} {
        set x [expr {($k + 0.5)*$T}]
        set m [lindex [dft $t $y $f [expr {$t0 + $k*$T}] 1 0] 0 0]
        for {set j 0} {$j <= 4} {incr j} { set S($j) [expr {$S($j) + pow($x,$j)}] }
        for {set j 0} {$j <= 2} {incr j} { set B($j) [expr {$B($j) + $m*pow($x,$j)}] }
    }
    # normal equations (Cramer); fewer than 3 periods: a straight line
    set m [list [list $S(0) $S(1) $S(2)] [list $S(1) $S(2) $S(3)] [list $S(2) $S(3) $S(4)]]
    if {$nw < 3} { set m [list [list $S(0) $S(1) 0] [list $S(1) $S(2) 0] [list 0 0 1]]; set B(2) 0 }
    set d [det3 $m]
    foreach k {0 1 2} {
        set mk $m
        foreach r {0 1 2} { lset mk $r $k $B($r) }
        set c($k) [expr {[det3 $mk]/$d}]
    }
    set out {}
    foreach tt $t yy $y { set x [expr {$tt - $t0}]; lappend out [expr {$yy - $c(0) - $c(1)*$x - $c(2)*$x*$x}] }
    return $out
}
proc det3 {m} {
    lassign $m r0 r1 r2; lassign $r0 a b c; lassign $r1 d e f; lassign $r2 g h i
    expr {$a*($e*$i - $f*$h) - $b*($d*$i - $f*$g) + $c*($d*$h - $e*$g)}
}
# tune figures from rows {mult value ideal}: lo, hi, span, reversals, worst deviation
proc tune_figs {rows} {
    set rev 0; set dev 0.0
    foreach r $rows { lassign $r m v id; set dev [expr {max($dev, 100*abs($v/$id - 1))}] }
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows $k-1] - v0 i0; lassign [lindex $rows $k] - v1 i1
        set si [expr {$i1/$i0 - 1}]
        if {abs($si) > 0.01 && ($v1/$v0 - 1)*$si <= 0} { incr rev }
    }
    set lo [lindex $rows 0 1]; set hi [lindex $rows end 1]
    return [list val_lo $lo val_hi $hi tune_span [expr {double($lo)/$hi}] tune_rev $rev tune_dev_pct $dev]
}
proc figs_text {d} { set s ""; dict for {k v} $d { append s "$k $v\n" }; return $s }
# sim_tune: the figures from tune.dat (.ac), the second values from the .tran at each multiple (or
# the reversed .ac, second = rev)
proc second_sim_tune {dir row {form long}} {
    set pi [expr {acos(-1)}]; set f0 [f0]; set zp [dict get $row zp]
    set ac {}; set tr {}
    # the multiples with a .tran: all in the long form, the sweep's ends in the short one
    set xcm [expr {$form eq "short" ? [list [lindex $::TUNE_MULTS 0] [lindex $::TUNE_MULTS end]] : $::TUNE_MULTS}]
    foreach line [lsort -real -index 0 [lsearch -all -inline -not -regexp [split [slurp $dir/tune.dat] \n] {^#|^\s*$}]] {
        if {[llength $line] < 6} continue
        lassign $line m ir v id g vr
        lappend ac [list $m $v $id]
        if {[dict get $row second] eq "rev"} { lappend tr [list $m $vr $id]; continue }
        # short form, between the ends: the reversed .ac (as second = rev)
        if {![llength [lmap x $xcm { expr {$x == $m ? $x : [continue]} }]]} { lappend tr [list $m $vr $id]; continue }
        lassign [fund_last $dir/xc_m$m $f0 3 {va ib}] xv xi
        lappend tr [list $m [value_of [expr {[cabs $xv]/[cabs $xi]}] [expr {2*$pi*$f0}] $zp] $id]
    }
    if {[llength $ac] < 2} { error "tune.dat has [llength $ac] rows" }
    set h [open $dir/meas.txt a]; puts -nonewline $h [figs_text [tune_figs $ac]]; close $h
    spit $dir/xcheck.txt [figs_text [tune_figs $tr]]
}
# sim_osc: ring_db again: in each window the rms left after a straight line fitted by least squares
# (time-weighted, as ngspice's avg), from the written samples, at least the floor
proc second_sim_osc {dir row {form long}} {
    lassign [slurp $dir/windows.txt] t1 t2 tw ith
    set w [read_wave $dir/ring.dat]
    set t [wave_col $w time $dir/ring.dat]; set y [wave_col $w ia $dir/ring.dat]
    foreach k {1 2} ts [list $t1 $t2] { set r($k) [expr {max($ith, [ring_rms $t $y $ts [expr {$ts + $tw}]])}] }
    set h [open $dir/xcheck.txt a]; puts $h "ring_db [expr {20*log10($r(2)/$r(1))}]"; close $h
}
proc ring_rms {t y ta tb} {
    # time-weighted means over the window (trapezoid on the samples, as ngspice's avg), centred
    set seg {}
    for {set k 1} {$k < [llength $t]} {incr k} {
        set t0 [lindex $t $k-1]; set t1 [lindex $t $k]
        if {$t0 < $ta || $t1 > $tb} continue
        lappend seg [list $t0 [lindex $y $k-1] $t1 [lindex $y $k]]
    }
    set mt [wmean $seg {{t y} {set t}}]; set my [wmean $seg {{t y} {set y}}]
    set vt [wmean $seg [list {t y} "expr {(\$t - $mt)**2}"]]
    set c  [wmean $seg [list {t y} "expr {(\$t - $mt)*(\$y - $my)}"]]
    set vy [wmean $seg [list {t y} "expr {(\$y - $my)**2}"]]
    expr {sqrt(abs($vy - $c*$c/$vt))}
}
proc wmean {seg fn} {
    set s 0.0; set w 0.0
    foreach g $seg {
        lassign $g t0 y0 t1 y1
        set s [expr {$s + ($t1 - $t0)*([apply $fn $t0 $y0] + [apply $fn $t1 $y1])/2}]; set w [expr {$w + $t1 - $t0}]
    }
    expr {$s/$w}
}
# sim_sw: THD and zerr_sw_db by the checker's DFT over the last 4 periods (drift out); vsw read again
proc second_sim_sw {dir row {form long}} {
    lassign [fund_last $dir/xc_sw.dat [f0] 4 {ib va is vs} 9] hb va is vs
    set ib [lindex $hb 0]
    set s 0.0; foreach x [lrange $hb 1 end] { set s [expr {$s + [cabs $x]**2}] }
    set z [expr {([cabs $va]/[cabs $ib])/([cabs $vs]/[cabs $is])}]
    spit $dir/xcheck.txt "thd_sw_pct [expr {100*sqrt($s)/[cabs $ib]}]\nzerr_sw_db [expr {20*log10($z)}]\nvsw [swing $row]\n"
}
# sim_paper: current, phase and value by the checker's DFT; the reference current from the hand file
proc second_sim_paper {dir row {form long}} {
    lassign [split [dict get $row paper] ,] amp f mult
    lassign [fund_last $dir/xc_paper.dat $f 4 {va ib}] va ib
    set zm [expr {[cabs $va]/[cabs $ib]}]
    set out "i_3m [cabs $ib]\nphase_3m [wrapdeg [expr {[cdeg $va] - [cdeg $ib]}]]\n"
    append out "val_3m [value_of $zm [expr {2*acos(-1)*$f}] [dict get $row zp]]\n"
    append out "iref_3m [expr {$mult*[dict get [read_meas $::hand_design] I0_hand]}]\n"
    spit $dir/xcheck.txt $out
}
# the milestone's f0 swing across the element: the largest of its uses (blocks/sims.tsv swing)
proc swing {row} {
    set v 0.0
    foreach use [split [dict get $row swing] ,] {
        lassign [split $use :] filt cell
        set f $::root/run/m1_$filt/swing/$::typ_corner/meas.txt
        if {![file exists $f]} { error "no $f (make milestone first)" }
        set m [read_meas $f]
        if {![dict exists $m sw_${cell}_f0]} { error "$f has no sw_${cell}_f0" }
        set v [expr {max($v, [dict get $m sw_${cell}_f0])}]
    }
    return $v
}
# the bias multiples of the tuning sweep (at least 9, 0.4x to 3x as the filters' tuning benches)
set TUNE_MULTS {0.4 0.5 0.7 0.85 1 1.2 1.5 2 3}

# ---------------------------------------------------------------- make test's short forms
# -form short: make test's form (SHORT=yes). make runs both, the short one under run/short/, and
# flow/short.tcl holds its every figure against the long one (spec/short.tsv). What each keeps and cuts:
#   sim_z    keeps the .ac, so every figure; cuts the .tran second values to f0 and the decade's
#            worst points of Z_tr, Z_gnd, Z_flt (xcall 0), from 11 points
#   sim_tune keeps the nine biases' .ac (tune_rev counts steps, tune_dev takes the worst); cuts the
#            .tran second values to the sweep's ends, the reversed .ac between them
#   sim_osc  the ring over 4 us, not 14: windows 1-2 us and 3-4 us for osc; ring_db (12-14 us over
#            2-4 us) is make's only
# Not shortened: sim_paper (one run at the typical corner: the paper's transient as published),
# sim_mc (its length is spec/mc.tsv's runs, which make test already cuts), sim_sw (the figures need
# the 8 lead periods at 200 points a period: 4 lead periods at 100 points read zerr_sw_db 0.035 dB
# against 0.088 at sim_R ss_1v08 and the THD 7.6 % off, and 8 at 100 points still 0.056 dB off at
# sim_R ff_1v2, past what holds a factor 2 of the figure; make, both forms at the six corners).
set SHORT_FORM [dict create \
    sim_z    {-param xcall=0} \
    sim_tune [list -param xcall=0 -param xclo=[lindex $TUNE_MULTS 0] -param xchi=[lindex $TUNE_MULTS end]] \
    sim_osc  {-param t1=1u -param t2=3u -param twin=1u}]

# sim_z: the decade's and f0's figures again, from the 11 .tran runs (xc_t<j>: fundamentals by the
# checker's DFT over the last 3 periods) or, for an element that runs away (second = rev), from the
# .ac with the drive reversed (z_rev.dat); the 1 dB band by interpolation on the dense sweep.
# zdev_db, the binding figure: the worse of Z_tr's and Z_gnd's deviation (a floating element must
# track its ideal both ways), from the deck's two (meas.txt) and again from the second values
proc zdev_worse {tr gnd} { expr {max($tr, $gnd)} }
proc second_sim_z {dir row {form long}} {
    set m [read_meas $dir/meas.txt]
    set h [open $dir/meas.txt a]; puts $h "zdev_db [zdev_worse [dict get $m zdev_tr_db] [dict get $m zdev_gnd_db]]"; close $h
    lassign [slurp $dir/ideal.txt] - kid - zp - f0
    set pi [expr {acos(-1)}]
    set pts [z_points $dir [dict get $row second]]
    # the long form's .tran at every decade point; the short form's at f0 and the worst points
    if {[dict get $row second] ne "rev" && $form eq "long" && [llength $pts] != 11} { error "[llength $pts] .tran points, want the decade's 11" }
    if {[lsearch -index 0 -exact $pts 5] < 0} { error "no .tran at f0 (decade point 5)" }
    set worst {tr 0.0 flt 0.0 gnd 0.0}
    foreach p $pts {
        lassign $p j fj ztr ptr zflt zgnd ratio csh
        set zid [expr {$kid*pow(2*$pi*$fj, $zp)}]
        foreach k {tr flt gnd} z [list $ztr $zflt $zgnd] {
            dict set worst $k [expr {max([dict get $worst $k], abs(20*log10($z/$zid)))}]
        }
        if {$j == 5} {
            set out "zmag_f0 $ztr\nph_err_f0 [wrapdeg [expr {$ptr - 90.0*$zp}]]\n"
            append out "val_f0 [value_of $ztr [expr {2*$pi*$fj}] $zp]\nflt_db [expr {20*log10($ratio)}]\ncsh_a $csh\n"
        }
    }
    append out "zdev_db [zdev_worse [dict get $worst tr] [dict get $worst gnd]]\nzdev_tr_db [dict get $worst tr]\n"
    append out "zdev_flt_db [dict get $worst flt]\nzdev_gnd_db [dict get $worst gnd]\n"
    append out "idd [idd_second $dir [dict get $row second]]\n"
    append out [band_1db $dir $f0]
    spit $dir/xcheck.txt $out
}
# the 11 decade points {j f |Z_tr| phase |Z_flt| |Z_gnd| |I out/I in| C_shunt}, from the .tran or the reversed .ac
proc z_points {dir how} {
    set pi [expr {acos(-1)}]
    set pts {}
    if {$how eq "rev"} {
        set w [read_wave $dir/z_rev.dat]
        set j 0
        foreach fj [wave_col $w frequency $dir/z_rev.dat] zr [wave_col $w real(zr) $dir/z_rev.dat] zi [wave_col $w imag(zr) $dir/z_rev.dat] \
                zg [wave_col $w mag(zgr) $dir/z_rev.dat] zf [wave_col $w mag(zfr) $dir/z_rev.dat] \
                irr [wave_col $w real(ir) $dir/z_rev.dat] iri [wave_col $w imag(ir) $dir/z_rev.dat] \
                ior [wave_col $w real(io) $dir/z_rev.dat] ioi [wave_col $w imag(io) $dir/z_rev.dat] {
            set csh [expr {($iri - $ioi)/(2*$pi*$fj)}]
            lappend pts [list $j $fj [expr {hypot($zr,$zi)}] [expr {atan2($zi,$zr)*180/$pi}] $zf $zg [expr {hypot($ior,$ioi)/hypot($irr,$iri)}] $csh]
            incr j
        }
        return $pts
    }
    foreach line [split [string trim [slurp $dir/xc_freqs.txt]] \n] {
        lassign $line j fj
        lassign [fund_last $dir/xc_t$j $fj 3 {va ib ia vd iaf}] va ib ia vd iaf
        # the shunt at a: (I into a - I out of b)/V(a), its imaginary part over w
        set y [cdiv [csub $ia $ib] $va]
        lappend pts [list $j $fj [expr {[cabs $va]/[cabs $ib]}] [expr {[cdeg $va] - [cdeg $ib]}] \
            [expr {[cabs $vd]/[cabs $iaf]}] [expr {[cabs $va]/[cabs $ia]}] [expr {[cabs $ib]/[cabs $ia]}] [expr {[lindex $y 1]/(2*$pi*$fj)}]]
    }
    return $pts
}
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
# the block's supply current again: the mean over the .tran at f0, or copy XF's supply at the op
proc idd_second {dir how} {
    if {$how eq "rev"} { return [string trim [slurp $dir/idd_xf.txt]] }
    set f [lindex [lsearch -inline -index 0 -exact [split [string trim [slurp $dir/xc_freqs.txt]] \n] 5] 1]
    if {$f eq ""} { error "no .tran at f0 in xc_freqs.txt" }
    set w [read_wave $dir/xc_t5]
    set t [wave_col $w time $dir/xc_t5]
    lindex [dft $t [wave_col $w idd_t $dir/xc_t5] $f [expr {[lindex $t end] - 3.0/$f}] 3 0] 0 0
}
# the 1 dB band of Z_tr alone (dtr, as the deck): the crossing of |dev| = 1 dB interpolated in log f on the dense sweep
proc band_1db {dir f0} {
    set w [read_wave $dir/z_dense.dat]
    set fr [wave_col $w frequency $dir/z_dense.dat]; set dv [wave_col $w dtr $dir/z_dense.dat]
    set k0 0; while {[lindex $fr $k0] < $f0} { incr k0 }
    # already more than 1 dB off at f0: no band (both edges there, as the deck reports it)
    if {abs([lindex $dv $k0]) > 1.0} { return "f1db_lo [lindex $fr $k0]\nf1db_hi [lindex $fr $k0]\n" }
    set out ""
    foreach {key step stop} [list f1db_lo -1 0 f1db_hi 1 [expr {[llength $fr]-1}]] {
        set k $k0
        while {$k != $stop && abs([lindex $dv $k]) <= 1.0} { incr k $step }
        if {$k == $stop && abs([lindex $dv $k]) <= 1.0} { append out "$key [lindex $fr $k]\n"; continue }
        set ka [expr {$k - $step}]
        set da [expr {abs([lindex $dv $ka])}]; set db [expr {abs([lindex $dv $k])}]
        set x [expr {$db == $da ? 0.0 : (1.0 - $da)/($db - $da)}]
        append out "$key [expr {exp(log([lindex $fr $ka]) + $x*(log([lindex $fr $k]) - log([lindex $fr $ka])))}]\n"
    }
    return $out
}

# ---------------------------------------------------------------- main
# (sourced by tests/sim_second.tcl for its procedures: then nothing runs)
if {[file normalize [info script]] ne [file normalize $::argv0]} return
set cmd [lindex $argv 0]
switch -- $cmd {
    list { puts [dict keys [sims]]; exit 0 }
    paper { puts [dict keys [dict filter [sims] script {k r} {expr {[dict get $r paper] ne "-"}}]]; exit 0 }
    large { puts [dict keys [dict filter [sims] script {k r} {expr {[dict get $r large] eq "yes"}}]]; exit 0 }
    f0 { puts [f0]; exit 0 }
    shorts { puts [dict keys $SHORT_FORM]; exit 0 }
    run {}
    default { puts "usage: tclsh flow/sim.tcl list | paper | large | shorts | run BLOCK BENCH CORNER ?-form long|short? ?-under DIR? ..."; exit 2 }
}
set tstart [clock milliseconds]
lassign [lrange $argv 1 end] block bench cname
# -form and -under are this script's; the other options go to flow/bench.tcl
if {[catch {form_opts [lrange $argv 4 end]} fo]} { puts "sim: $fo"; exit 2 }
lassign $fo form under rest
if {$form eq "short" && ![dict exists $SHORT_FORM $bench]} { puts "sim: $bench has no short form (flow/sim.tcl SHORT_FORM: [dict keys $SHORT_FORM])"; exit 2 }
set t [sims]
if {![dict exists $t $block]} { puts "sim: no simulator '$block' in blocks/sims.tsv ([dict keys $t])"; exit 2 }
set row [dict get $t $block]
set params [list -param f0=[f0]]
foreach k {zp nc1 nc2} { lappend params -param $k=[dict get $row $k] }
lappend params -param gexp=[dict get $row ge] -param dotran=[expr {[dict get $row second] eq "tran"}]
# the DC hold of an element with no operating point of its own (bench copies XA, XF)
# (two slots a copy: nodes of blocks/sims.tsv's hold, the rest on dangling nodes)
set hold [expr {[dict get $row hold] eq "-" ? {} : [split [dict get $row hold] ,]}]
if {[llength $hold] > 2} { puts "sim: $block holds more than two nodes (blocks/sims.tsv)"; exit 2 }
foreach {k x} {HOLDA xa HOLDF xf HOLDB xb} {
    foreach i {1 2} {
        set n [lindex $hold $i-1]
        lappend params -sub $k$i=[expr {$n eq "" ? "nohold_$x$i" : "$x.$n"}]
    }
}
switch -- $bench {
    sim_tune { lappend params -sub MULTS=$TUNE_MULTS }
    sim_sw {
        if {[dict get $row large] ne "yes"} { puts "sim: $block has no steady state at large signal with its terminals held: no bench sim_sw (blocks/sims.tsv)"; exit 2 }
        if {[catch {swing $row} v]} { puts "sim $block/$bench/$cname: $v"; exit 1 }
        lappend params -param vsw=$v
    }
    sim_paper {
        if {[dict get $row paper] eq "-"} { puts "sim: $block has no paper transient (blocks/sims.tsv)"; exit 2 }
        lassign [split [dict get $row paper] ,] amp f mult
        lappend params -param pamp=$amp -param pf=$f -param pmult=$mult
    }
    sim_mc {
        set mc [spectab::mc]
        if {$cname ne [dict get $mc corner]} { puts "sim: the Monte Carlo runs at [dict get $mc corner] (spec/mc.tsv)"; exit 2 }
    }
}
lappend params -sub START=[dict get $row start]
if {$form eq "short"} { lappend params {*}[dict get $SHORT_FORM $bench] }
set rb [expr {$under eq "" ? $block : "$under/$block"}]
set rc [catch {exec tclsh $::root/flow/bench.tcl $rb $bench $cname -cell $block {*}$params {*}$rest 2>@1} msg]
puts $msg
if {$rc} { exit 1 }
set dir $::root/run/$rb/$bench/$cname
if {[info commands second_$bench] ne ""} {
    if {[catch {second_$bench $dir $row $form} err]} { puts "sim $rb/$bench/$cname: second values failed: $err"; exit 1 }
}
# the short form leaves out the keys spec/short.tsv gives to make alone
if {$form eq "short" && [catch {short_drop $dir $bench} err]} { puts "sim $rb/$bench/$cname: $err"; exit 1 }
form_mark $dir $form $tstart $msg
