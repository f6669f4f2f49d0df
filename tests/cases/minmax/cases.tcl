# The cases of tests/minmax.tcl (sourced by it): mcase NAME "FILE where: what" {bug files} {orders} {body}.
# Each order is {label inputs expected}; the body gets T (the repository or a bug tree) and the inputs
# and returns the result held against expected. A bug file NAME.bug sits beside this file.

# ================================================================ flow/filt.tcl
# the tuning sweep of tests/filt_second.tcl: {mult iref f0 q gain idd hr}; limits 100 uA, 30 mV
set sweep {{0.4 2e-7 1.0e6 4 1 20e-6 0.020} {0.6 3e-7 1.5e6 4 1 30e-6 0.040} {1 5e-7 2.2e6 4 1 50e-6 0.050}
           {2 1e-6 3.3e6 4 1 90e-6 0.040} {3 1.5e-6 4.1e6 4 1 140e-6 0.060}}
mcase filt_tune_ends "flow/filt.tcl tune_ends: fmin_tune, fmax_tune, the lowest and highest f0 within the limits" filt_tune_ends [list \
    "f0 rising" $sweep {1.5e6 3.3e6} \
    "f0 falling" [lreverse $sweep] {1.5e6 3.3e6}] {
    tcl_in $T flow/filt.tcl {} [list apply {{rows} {
        set d [tune_ends $rows [lmap r $rows {lindex $r 2}] {100e-6 0.03}]
        list [dict get $d fmin_tune] [dict get $d fmax_tune]
    }} $in]
}
mcase filt_sweep_end "flow/filt.tcl sweep_end: hr_K, idd_K, f_K of a target outside the sweep, from its nearer end" filt_sweep_end [list \
    "target below the sweep (lowest end)" [list $sweep 0.5e6] {1.0e6 0.020} \
    "target above the sweep (highest end)" [list $sweep 5e6] {4.1e6 0.060}] {
    tcl_in $T flow/filt.tcl {} [list apply {{rows ft} { set r [sweep_end $rows $ft]; list [lindex $r 2] [lindex $r 6] }} {*}$in]
}
mcase filt_thd_row "flow/filt.tcl thd_row: the THD row, the worse of the early and the steady reading" filt_thd_row {
    "early smaller" {0.14 0.31} 0.31
    "early larger" {0.31 0.14} 0.31
} { tcl_in $T flow/filt.tcl {} [list thd_row {*}$in] }
mcase filt_drift_max "flow/filt.tcl drift_max: drift_max_pct, the largest |drift| of the THD curve" filt_drift_max {
    "largest last" {drift50_pct 0.01 drift100_pct 0.1 drift150_pct -0.2 thd50_pct 0.3} 0.2
    "largest first" {drift150_pct -0.2 drift100_pct 0.1 drift50_pct 0.01 thd50_pct 0.3} 0.2
} { tcl_in $T flow/filt.tcl {} [list drift_max $in] }
mcase filt_largest_abs "flow/dft.tcl largest_abs: drift_max_pct's second value (flow/filt.tcl second_filt_thd), gm_se's drift_max_pct and its second (flow/gmse.tcl)" filt_largest_abs {
    "largest last" {0.01 0.05 -0.2} 0.2
    "largest first" {-0.2 0.05 0.01} 0.2
} { tcl_in $T flow/dft.tcl {} [list largest_abs $in] }
mcase filt_grid_share "flow/filt.tcl grid_share: vnoise_grid_pct, the larger grid share of output and input noise" filt_grid_share {
    "input's the larger" {{1.001 2.02} {1.0 2.0}} 1.0
    "output's the larger" {{2.02 1.001} {2.0 1.0}} 1.0
} { tcl_in $T flow/filt.tcl {} [list grid_share {*}$in] }
mcase filt_ring_db_max "flow/filt.tcl ring_db_max: ring_db's second value, the largest late over early ring of the biases" filt_ring_db_max {
    "largest last" {-30.2 -27.1 -12.5} -12.5
    "largest first" {-12.5 -27.1 -30.2} -12.5
} { tcl_in $T flow/filt.tcl {} [list ring_db_max $in] }
mcase filt_rdc_max "flow/filt.tcl rdc_max: rdc_max (largest |op shift|) and its second (largest 1 mHz .ac)" filt_rdc_max {
    "largest last" {{n1 1e3 1.1e3} {n2 2e4 2.1e4} {n3 -5e6 4.8e6}} {5e6 4.8e6}
    "largest first" {{n3 -5e6 4.8e6} {n2 2e4 2.1e4} {n1 1e3 1.1e3}} {5e6 4.8e6}
} {
    set d [fresh]
    spit $d/rdc.dat "# node rdc_op rdc_ac\n[join $in \n]\n"
    tcl_in $T flow/filt.tcl {} [list rdc_max $d/rdc.dat]
}
# the nodes' DC of the sine .tran: constant levels, 4 periods of 2.2 MHz written
proc dcfiles {d offs} {
    set f 2.2e6
    spit $d/dc.dat "# node V(node)-V(vcm) (op)\n[join [lmap {n v} $offs { list $n $v }] \n]\n"
    foreach {n v} $offs { wfile $d/dc_$n.dat {time vn} [lmap k [lsearch -all [lrepeat 801 x] x] { list [expr {$k/(200.0*$f)}] $v }] }
}
mcase filt_dc_off_second "flow/filt.tcl dc_off_second: dc_off's second value, the largest |mean| of the nodes" filt_dc_off_second {
    "largest last" {n1 0.01 n2 -0.04 n3 -0.15} 0.15
    "largest first" {n3 -0.15 n2 -0.04 n1 0.01} 0.15
} {
    set d [fresh]
    dcfiles $d $in
    tcl_in $T flow/filt.tcl {} [list dc_off_second $d 2.2e6 3]
}
# two level-shifter sources of tests/filt_second.tcl, at weak inversion (EKV Vdsat 4 UT)
set ut [expr {1.380649e-23*300.15/1.602176634e-19}]
set wk [expr {1e-6/$ut}]
set lsA [list "op xf.xg1 mb3p 0.150 0.300 1e-6 $wk 0" "win xf.xg1 mb3p 0.120 0.250"]
set lsB [list "op xf.xg1 mb4p 0.050 0.200 1e-6 $wk 0" "win xf.xg1 mb4p 0.030 0.180"]
mcase filt_ls_figs "flow/filt.tcl ls_figs: ls_static, ls_margin and their seconds, the smallest margins of the sources" filt_ls_figs [list \
    "smallest last" [list {*}$lsA {*}$lsB] [list 0.050 0.030 [expr {0.200 - 4*$ut}] [expr {0.180 - 4*$ut}]] \
    "smallest first" [list [lindex $lsB 0] [lindex $lsA 0] [lindex $lsB 1] [lindex $lsA 1]] [list 0.050 0.030 [expr {0.200 - 4*$ut}] [expr {0.180 - 4*$ut}]]] {
    set d [fresh]
    spit $d/lsop.txt "# at cell source ...\n[join $in \n]\n"
    tcl_in $T flow/filt.tcl {} [list ls_figs $d/lsop.txt]
}
# a loop gain with three unity crossings, margins 80, 30, 30 deg (or 30, 80, 80)
mcase filt_phase_margin "flow/filt.tcl phase_margin: the smallest phase margin over the unity crossings (osc's second, pm.txt)" filt_phase_margin {
    "smallest last" {{1e3 2 -100} {2e3 0.5 -100} {3e3 0.5 -150} {4e3 2 -150} {5e3 0.5 -150}} 30
    "smallest first" {{1e3 2 -150} {2e3 0.5 -150} {3e3 0.5 -100} {4e3 2 -100} {5e3 0.5 -100}} 30
} { tcl_in $T flow/filt.tcl {} [list phase_margin $in] }
# Monte Carlo runs {seed f0 q grow dcoff f0t qt growt}
set mcruns {{1 2.2e6 3.1 0 0.001 2.1e6 4 0} {2 2.2e6 4.0 0 0.002 2.1e6 4 0} {3 2.2e6 5.3 0 0.004 2.1e6 4 0}}
mcase filt_mc_q "flow/filt.tcl mc_summary: q_min, q_max of the Monte Carlo" filt_mc_q [list \
    "Q rising" $mcruns {3.1 5.3} \
    "Q falling" [lreverse $mcruns] {3.1 5.3}] {
    tcl_in $T flow/filt.tcl {} [list apply {{runs} { set s [mc_summary $runs {ref 2.2e6 own 2.2e6 trim 2.1e6}]; list [dict get $s q_min] [dict get $s q_max] }} $in]
}
mcase filt_mc_dc_off "flow/filt.tcl mc_summary: dc_off_max, the largest node offset of the Monte Carlo" filt_mc_dc_off [list \
    "largest last" $mcruns 0.004 \
    "largest first" [lreverse $mcruns] 0.004] {
    tcl_in $T flow/filt.tcl {} [list apply {{runs} { dict get [mc_summary $runs {ref 2.2e6 own 2.2e6 trim 2.1e6}] dc_off_max }} $in]
}
# a flat density of 1 V/rtHz from 1 to 5 MHz: the band's rms is sqrt(b - a)
mcase filt_band_rms "flow/filt.tcl band_rms: the band's ends clipped to each grid step (the larger of its start and a, the smaller of its end and b; vnoise_int's second)" filt_band_rms {
    "band over three steps" {1.5e6 3.5e6} 1414.2135623730951
    "band inside one step" {2.2e6 2.8e6} 774.5966692414834
} {
    set d [fresh]
    wfile $d/n.dat {frequency on} {{1e6 1} {2e6 1} {3e6 1} {4e6 1} {5e6 1}}
    tcl_in $T flow/filt.tcl {} [list band_rms $d/n.dat on {*}$in]
}
# the ring of tests/filt_second.tcl (f0 2.2 MHz, Q 4, kicked at 300 ns on 0.6 V), first half-cycle up or down
mcase filt_ring_fq "flow/filt.tcl ring_fq: each half-cycle's peak, its largest |deviation| (f0, Q, flo, fhi second values)" filt_ring_fq {
    "first half-cycle up" 5e-3 {1 1}
    "first half-cycle down" -5e-3 {1 1}
} {
    set pi [expr {acos(-1)}]
    set w0 [expr {2*$pi*2.2e6}]; set s [expr {$w0/8}]; set wd [expr {sqrt($w0*$w0 - $s*$s)}]
    set t {}; set y {}
    for {set k 0} {$k*1.0/(2.2e6*40) <= 3e-7 + 8/2.2e6} {incr k} {
        set tt [expr {$k/(2.2e6*40)}]
        lappend t $tt; lappend y [expr {$tt < 3e-7 ? 0.6 : 0.6 + $in*exp(-$s*($tt - 3e-7))*sin($wd*($tt - 3e-7))}]
    }
    lassign [tcl_in $T flow/filt.tcl {} [list ring_fq $t $y 3e-7]] f q
    list [expr {abs($f/2.2e6 - 1) < 0.002}] [expr {abs($q/4.0 - 1) < 0.01}]
}
# the THD curve never reaching 1 %: v1pct is its largest amplitude (a lower bound, flag 1)
mcase filt_thd_curve "flow/filt.tcl thd_curve: the curve by rising amplitude, so that v1pct unreached is the largest" filt_thd_curve {
    "keys rising" {thd50_pct 0.2 thd100_pct 0.4 thd150_pct 0.7 thd200_pct 0.9} {0.2 1}
    "keys falling" {thd200_pct 0.9 thd150_pct 0.7 thd100_pct 0.4 thd50_pct 0.2} {0.2 1}
} {
    tcl_in $T flow/filt.tcl {} [list apply {{d} { set p [thd_curve $d]; crossing [lmap x $p {lindex $x 0}] [lmap x $p {lindex $x 1}] 1.0 }} $in]
}

# ================================================================ flow/dft.tcl, flow/dr.tcl
mcase dft_crossing_ends "flow/dft.tcl crossing: 1 % never reached gives the largest amplitude, above at once the smallest" dft_crossing_ends {
    "below 1 % everywhere" {{0.05 0.1 0.2} {0.2 0.4 0.9}} {0.2 1}
    "above 1 % everywhere" {{0.05 0.1 0.2} {1.2 2 4}} {0.05 -1}
} { tcl_in $T flow/dft.tcl {} [list crossing {*}$in 1.0] }
mcase dr_curve "flow/dr.tcl curve, v1pct: the cell's v1pct (gm_dr) unreached is the largest amplitude" dr_curve {
    "keys rising" {thd10_pct 0.1 thd100_pct 0.5 thd200_pct 0.8} 0.2
    "keys falling" {thd200_pct 0.8 thd100_pct 0.5 thd10_pct 0.1} 0.2
} { tcl_in $T flow/dft.tcl {flow/dr.tcl curve flow/dr.tcl v1pct} [list apply {{d} { v1pct [curve $d] }} $in] }

# ================================================================ flow/sim.tcl
mcase sim_tune_dev "flow/sim.tcl tune_figs: tune_dev_pct, the largest |value/ideal - 1| over the multiples" sim_tune_dev {
    "worst first" {{0.5 4.4 4.0} {1 2.02 2.0} {2 1.0 1.0}} 10
    "worst last" {{0.5 4.04 4.0} {1 2.0 2.0} {2 1.1 1.0}} 10
} { tcl_in $T flow/sim.tcl {} [list apply {{rows} { dict get [tune_figs $rows] tune_dev_pct }} $in] }
# tune.dat {mult iref val ideal G valrev}, written rising or falling
set tdat {{0.4 4e-7 5.0 5.0 1e-5 5.0} {1 1e-6 2.0 2.0 2e-5 2.0} {3 3e-6 0.7 0.7 5e-5 0.7}}
mcase sim_tune_ends "flow/sim.tcl second_sim_tune: val_lo, val_hi at the lowest and highest multiple, whatever the file's order" sim_tune_ends [list \
    "multiples rising" $tdat {5.0 0.7} \
    "multiples falling" [lreverse $tdat] {5.0 0.7}] {
    set d [fresh]
    spit $d/tune.dat "# mult iref val ideal G valrev\n[join $in \n]\n"
    tcl_in $T flow/sim.tcl {} [list second_sim_tune $d {zp 1 second rev}]
    set m [kv $d/meas.txt]
    list [dict get $m val_lo] [dict get $m val_hi]
}
# sim_osc's ring.dat: a cosine of whole periods in each window (no slope), amplitudes A1, A2; floor 1 nA
mcase sim_osc_floor "flow/sim.tcl second_sim_osc: ring_db's second, each window's rms at least the floor (the larger of the two)" sim_osc_floor [list \
    "early below the floor" {1e-12 1e-8} [format %.3f [expr {20*log10(1e-8/sqrt(2)/1e-9)}]] \
    "late below the floor" {1e-8 1e-12} [format %.3f [expr {20*log10(1e-9/(1e-8/sqrt(2)))}]]] {
    lassign $in a1 a2
    set d [fresh]
    set pi [expr {acos(-1)}]
    set rows {}
    for {set k 0} {$k <= 1400} {incr k} {
        set t [expr {$k*1e-8}]
        set a [expr {$t < 7e-6 ? $a1 : $a2}]
        lappend rows [list $t [expr {$a*cos(2*$pi*1e6*$t)}] 0]
    }
    wfile $d/ring.dat {time ia ib} $rows
    spit $d/windows.txt "2e-6 9e-6 4e-6 1e-9\n"
    tcl_in $T flow/sim.tcl {} [list second_sim_osc $d {}]
    format %.3f [dict get [kv $d/xcheck.txt] ring_db]
}
# the milestone's swings across the element, two uses
mcase sim_swing "flow/sim.tcl swing: vsw, the largest of the element's uses at the first milestone" sim_swing {
    "largest last" {A:L1,B:F1} 0.31
    "largest first" {B:F1,A:L1} 0.31
} {
    set d [fresh]
    set typ [tcl_in $T flow/common.tcl {} {set ::typ_corner}]
    spit $d/run/m1_A/swing/$typ/meas.txt "sw_L1_f0 0.12\n"
    spit $d/run/m1_B/swing/$typ/meas.txt "sw_F1_f0 0.31\n"
    tcl_in $T flow/sim.tcl {} [list apply {{root sw} { set ::root $root; swing [dict create swing $sw] }} $d $in]
}
mcase sim_zdev_worse "flow/sim.tcl zdev_worse: zdev_db, the worse of Z_tr and Z_gnd" sim_zdev_worse {
    "Z_tr the larger" {1.5 0.3} 1.5
    "Z_gnd the larger" {0.3 1.5} 1.5
} { tcl_in $T flow/sim.tcl {} [list zdev_worse {*}$in] }
# sim_z's reversed .ac (tests/sim_second.tcl's zcase): Z_tr 0.3 dB off at point JT, 0.1 elsewhere;
# Z_gnd 1.2 dB off at point JG, 0.05 elsewhere
proc zfiles {d jt jg} {
    set f0 2.2e6
    spit $d/meas.txt "zdev_tr_db 0.3\nzdev_gnd_db 1.2\n"
    spit $d/ideal.txt "kid 1000 zp 0 f0 $f0\n"
    spit $d/idd_xf.txt "2e-05\n"
    set rows {}
    for {set j 0} {$j <= 10} {incr j} {
        set fj [expr {$f0*10**(($j - 5)/10.0)}]
        set zt [expr {1000*10**(($j == $jt ? 0.3 : 0.1)/20.0)}]
        set zg [expr {1000*10**(($j == $jg ? -1.2 : -0.05)/20.0)}]
        lappend rows [list $fj $zt 0 $zg [expr {1000*10**(0.2/20)}] 1e-3 0 1e-3 1e-6]
    }
    wfile $d/z_rev.dat {frequency real(zr) imag(zr) mag(zgr) mag(zfr) real(ir) imag(ir) real(io) imag(io)} $rows
    wfile $d/z_dense.dat {frequency dtr} [lmap k {0 10 20 30 40} { list [expr {1e5*10**($k/10.0)}] 0.1 }]
}
mcase sim_z_worst "flow/sim.tcl second_sim_z: zdev_tr_db, zdev_gnd_db seconds, the worst of the decade's 11 points" sim_z_worst {
    "worst at the first point" {0 0} {0.3 1.2}
    "worst at the last point" {10 10} {0.3 1.2}
} {
    set d [fresh]
    zfiles $d {*}$in
    tcl_in $T flow/sim.tcl {} [list second_sim_z $d {second rev}]
    set x [kv $d/xcheck.txt]
    list [dict get $x zdev_tr_db] [dict get $x zdev_gnd_db]
}
# the dense sweep 100 kHz .. 100 MHz, 10 a decade; the deviation past 1 dB above f0 or below it
proc dense {d side} {
    set f0 2.2e6
    wfile $d/z_dense.dat {frequency dtr} [lmap k [lsearch -all [lrepeat 31 x] x] {
        set f [expr {1e5*10**($k/10.0)}]; list $f [expr {$side eq "hi" ? 0.5*$f/$f0 : 0.5*$f0/$f}] }]
}
mcase sim_band_1db "flow/sim.tcl band_1db: f1db_lo, f1db_hi, the 1 dB band's lower and upper edge (seconds)" sim_band_1db {
    "near edge above f0" hi {100000.0 1}
    "near edge below f0" lo {1 100000000.0}
} {
    set d [fresh]
    dense $d $in
    set b [tcl_in $T flow/sim.tcl {} [list band_1db $d 2.2e6]]
    set lo [dict get $b f1db_lo]; set hi [dict get $b f1db_hi]
    # the near edge by interpolation: 2 f0 above, f0/2 below, within a grid step
    if {$in eq "hi"} { list [format %.1f $lo] [expr {abs($hi/4.4e6 - 1) < 0.1}] } else { list [expr {abs($lo/1.1e6 - 1) < 0.1}] [format %.1f $hi] }
}

# ================================================================ flow/filtdoc.tcl, flow/sheet.tcl
# rank_cell on planted corners: a row with an upper bound (worst the largest), one with a lower bound
# (worst the smallest), one with both (worst the farthest from the middle)
set rankstub {
    proc sheet::meas {block c key} { dict get $::M $key $c }
    proc fmt {v unit} { return $v }
    proc area_est {b} { return "" }
    proc unmet_ids {} { return {} }
    proc row {id lo hi} { dict create id $id block b kind binding figure f key $id corners c1,c2,c3 unit V specification - lo $lo hi $hi reason - }
}
mcase rank_decisive "flow/filtdoc.tcl rank_cell: the ranking's decisive value over the corners" rank_decisive {
    "worst last" {up {c1 0.8 c2 0.9 c3 1.2} dn {c1 0.7 c2 0.6 c3 0.4} two {c1 2.1 c2 1.5 c3 2.9}} {{1.2 (c3)} {0.4 (c3)} {2.9 (c3)}}
    "worst first" {up {c1 1.2 c2 0.9 c3 0.8} dn {c1 0.4 c2 0.6 c3 0.7} two {c1 2.9 c2 1.5 c3 2.1}} {{1.2 (c1)} {0.4 (c1)} {2.9 (c1)}}
} {
    tcl_in $T {flow/common.tcl flow/sheet.tcl} {flow/filtdoc.tcl rank_cell} "$::rankstub
        set ::M {$in}
        list \[lindex \[rank_cell \[row up - 1.0\] 1\] 0\] \[lindex \[rank_cell \[row dn 0.5 -\] 1\] 0\] \[lindex \[rank_cell \[row two 1.0 3.0\] 1\] 0\]"
}
mcase rank_range "flow/filtdoc.tcl rank_cell: a printed row's range over the corners, smallest .. largest" rank_range {
    "rising" {pr {c1 0.4 c2 0.9 c3 1.2}} {{0.4 .. 1.2}}
    "falling" {pr {c1 1.2 c2 0.9 c3 0.4}} {{0.4 .. 1.2}}
} {
    tcl_in $T {flow/common.tcl flow/sheet.tcl} {flow/filtdoc.tcl rank_cell} "$::rankstub
        set ::M {$in}
        list \[lindex \[rank_cell \[row pr - -\] 1\] 0\]"
}
mcase rank_winner "flow/filtdoc.tcl rank_winner: a ranking row's winner, the passing filter with the smallest score" rank_winner {
    "best last" {{A pass 0.1} {C FAIL -0.9} {D pass 0.2} {B pass -0.3}} B
    "best first" {{B pass -0.3} {D pass 0.2} {C FAIL -0.9} {A pass 0.1}} B
} { tcl_in $T {} {flow/filtdoc.tcl rank_winner} [list rank_winner $in] }
# a datasheet row over three corners of a planted run tree
mcase sheet_minmax "flow/sheet.tcl sheet::rows: a datasheet row's min and max over the corners run" sheet_minmax {
    "rising" {c1 0.8 c2 0.9 c3 1.2} {{800 mV (c1)} {1.2 V (c3)}}
    "falling" {c1 1.2 c2 0.9 c3 0.8} {{800 mV (c3)} {1.2 V (c1)}}
} {
    set d [fresh]
    foreach {c v} $in { spit $d/run/blk/bench/$c/meas.txt "k $v\n" }
    set md [tcl_in $T {flow/common.tcl flow/sheet.tcl} {} [list apply {{run} {
        set sheet::run $run
        set sheet::rows {{r1 blk issue fig k c1,c2,c3 V - - 1.0 why}}
        sheet::rows blk
    }} $d/run]]
    set cells [lmap c [split [lindex [split [string trim $md] \n] end] |] { string trim $c }]
    list [lindex $cells 4] [lindex $cells 6]
}

# ================================================================ flow/simdoc.tcl, flow/milestone_doc.tcl
set simdocstub { proc M {b bench k} { return $::D }; proc note {msg} {} }
mcase simdoc_zbind "flow/simdoc.tcl zbind: the binding zdev_db reported only when it is the worse of Z_tr and Z_gnd" simdoc_zbind {
    "Z_gnd the larger" {zdev_db 1.5 zdev_tr_db 0.3 zdev_gnd_db 1.5} 1.5
    "Z_tr the larger" {zdev_db 1.5 zdev_tr_db 1.5 zdev_gnd_db 0.3} 1.5
} { tcl_in $T {} {flow/simdoc.tcl zbind} "$::simdocstub; set ::D {$in}; zbind b k" }
mcase simdoc_zrange "flow/simdoc.tcl zrange: a reading's range over the corners in docs/simulators.md" simdoc_zrange {
    "rising" {0.2 0.5 0.9} {{0.2 .. 0.9 dB}}
    "falling" {0.9 0.5 0.2} {{0.2 .. 0.9 dB}}
} {
    tcl_in $T {} {flow/simdoc.tcl zrange flow/simdoc.tcl eng} [list apply {{vs} {
        set ::V {}; foreach k {c1 c2 c3} v $vs { dict set ::V $k [list zdev_tr_db $v] }
        proc M {b bench k} { dict get $::V $k }
        list [zrange b {c1 c2 c3} zdev_tr_db]
    }} $in]
}
mcase milestone_maxsw "flow/milestone_doc.tcl maxsw: the milestone's largest cell swing and its cell" milestone_maxsw {
    "largest in the middle" {sw_G1_f0 0.05 sw_G2_f0 0.2 sw_G3_f0 0.1} {0.2 G2}
    "largest first" {sw_G1_f0 0.2 sw_G2_f0 0.1 sw_G3_f0 0.05} {0.2 G1}
    "largest last" {sw_G1_f0 0.05 sw_G2_f0 0.1 sw_G3_f0 0.2} {0.2 G3}
} {
    tcl_in $T {} {flow/milestone_doc.tcl maxsw} "proc filt_T {kq} { dict create cells {{G1 a 0 b 0} {G2 b 0 c 0} {G3 c 0 a 0}} }
        proc v {f c k} { dict get {$in} \$k }
        maxsw T tt"
}

# ================================================================ flow/milestone.tcl, flow/mna.tcl
# f0q on a second-order band-pass |H| (stub habs; 50 mV in)
set f0qstub { proc habs {ckt out f} { lassign $ckt f0 q; expr {0.05/sqrt(1 + $q*$q*($f/$f0 - $f0/$f)**2)} } }
mcase milestone_f0q "flow/milestone.tcl f0q: the hand analysis's f0 at the largest |H| (the grid's, then golden section), its edges" {milestone_f0q_grid milestone_f0q_golden} {
    "peak low in the grid" {0.8e6 4} {1 1 1}
    "peak high in the grid" {6.3e6 3} {1 1 1}
} {
    lassign $in f0 q
    set r [tcl_in $T {} {flow/milestone.tcl f0q} "$::f0qstub; f0q {$f0 $q} out 0.05"]
    set s [expr {sqrt(1 + 1/(4.0*$q*$q))}]
    list [expr {abs([dict get $r f0]/$f0 - 1) < 1e-4}] [expr {abs([dict get $r q]/$q - 1) < 1e-3}] [expr {abs([dict get $r flo]/($f0*($s - 0.5/$q)) - 1) < 1e-3}]
}
# mna::rhp on a planted phase of det: two falls (tanh steps in log f), the steeper one's frequency is fosc
set rhpstub {
    proc mna::det {ckt f} { return $f }
    proc mna::arg {f} {
        lassign $::FALLS fa aa fb ab
        set x [expr {log10($f)}]
        expr {-$aa*0.5*(1 + tanh(($x - log10($fa))/0.02)) - $ab*0.5*(1 + tanh(($x - log10($fb))/0.02))}
    }
}
mcase mna_rhp_fosc "flow/mna.tcl mna::rhp: fosc, where the phase of det falls fastest (the milestone's oscillation frequency)" mna_rhp_fosc {
    "steep fall at the low frequency" {1e3 2.5 1e6 1.0} 1
    "steep fall at the high frequency" {1e3 1.0 1e6 2.5} 1
} {
    lassign $in fa aa fb ab
    set want [expr {$aa > $ab ? $fa : $fb}]
    set fw [tcl_in $T flow/mna.tcl {} "$::rhpstub; set ::FALLS {$in}; lindex \[mna::rhp {} 2 10.0 1e9\] 1"]
    expr {abs(log10($fw/$want)) < 0.01}
}

# ================================================================ flow/cand.tcl
# the test's own reading of which end is worse for each column (the expected corners, column by
# column): idd max, G min, CMRR min, THD 100/200 mV and Ip-In max, V1% min, vn max, DR min, DR/uA min,
# headroom min
mcase cand_columns "flow/cand.tcl worst_of and ::cols: each column of docs/gm_candidates.md at its worst corner" {cand_worst_of cand_cols_idd} {
    "rising over the corners" {1 2 3} {c3 c1 c1 c3 c3 c3 c1 c3 c1 c1 c1}
    "falling over the corners" {3 2 1} {c1 c3 c3 c1 c1 c1 c3 c1 c3 c3 c3}
} {
    if {![regexp {\nset ::cols \{(.*?)\n\}} [slurp $T/flow/cand.tcl] -> cols]} { error "no set ::cols in flow/cand.tcl" }
    tcl_in $T {} {flow/cand.tcl worst_of} [list apply {{cols vs} {
        lmap col $cols { lindex [worst_of [lmap c {c1 c2 c3} v $vs { list $c $v }] [lindex $col 4]] 0 }
    }} $cols $in]
}
mcase cand_corners_by_mos "flow/cand.tcl corners_by_mos: the corners at the lowest and highest VDD of each MOS section" cand_corners_by_mos {
    "high VDD first" {k1 {mos tt vdd 1.2} k2 {mos tt vdd 1.08} k3 {mos ss vdd 1.2} k4 {mos ss vdd 1.08}} {tt {k2 k1} ss {k4 k3}}
    "low VDD first" {k2 {mos tt vdd 1.08} k1 {mos tt vdd 1.2} k4 {mos ss vdd 1.08} k3 {mos ss vdd 1.2}} {tt {k2 k1} ss {k4 k3}}
} { tcl_in $T {} {flow/cand.tcl corners_by_mos} "namespace eval spectab {}; proc spectab::corners {} { return {$in} }; corners_by_mos" }
mcase cand_range_of "flow/cand.tcl range_of: the candidates' G(VDD low)/G(VDD high) range in the notes" cand_range_of {
    "largest first" {1.02 0.99 0.95} {0.95 1.02}
    "largest last" {0.95 0.99 1.02} {0.95 1.02}
} { tcl_in $T {} {flow/cand.tcl range_of} [list range_of $in] }
mcase cand_largest_drift "flow/cand.tcl largest_drift: a candidate's drift_max (settle.txt)" cand_largest_drift {
    "largest last" {0.01 0.02 0.05} 0.05
    "largest first" {0.05 0.02 0.01} 0.05
} { tcl_in $T {} {flow/cand.tcl largest_drift} [list largest_drift $in] }
mcase cand_cap_periods "flow/cand.tcl cap_periods: make test's run length, the smaller of the candidate's periods and the cap" cand_cap_periods {
    "cap below the periods" {400 40} 40
    "cap above the periods" {30 40} 30
} { tcl_in $T {} {flow/cand.tcl cap_periods} [list cap_periods {*}$in] }

# ================================================================ flow/xcheck.tcl
mcase xcheck_rel "flow/xcheck.tcl hold: a rel tolerance over the larger magnitude of the two readings" xcheck_rel {
    "smaller first" {1.0 1.1} {0 1}
    "larger first" {1.1 1.0} {0 1}
} {
    tcl_in $T {} {flow/xcheck.tcl hold flow/xcheck.tcl isnum} [list apply {{a b} {
        set ::nok 0; set ::nfail 0; set ::valf ""
        proc fail {msg} { incr ::nfail }
        proc puts {args} {}
        hold w k c $a $b {x rel 0.095 r}
        list $::nfail $::nok
    }} {*}$in]
}
mcase xcheck_nearest "flow/xcheck.tcl nearest: the device whose PSP margin the measured vsat_margin is" xcheck_nearest {
    "nearest first" {{b 0.05 a 0.10 c 0.20} 0.06} b
    "nearest last" {{c 0.20 a 0.10 b 0.05} 0.06} b
} { tcl_in $T {} {flow/xcheck.tcl nearest} [list nearest {*}$in] }
# vsat_estimate on a planted op dump: two NMOS of X1 (gm = ids/UT: EKV Vdsat 4 UT), margins by PSP
# 0.15 and 0.05, by node voltages 0.30 - 4 UT and 0.20 - 4 UT
mcase xcheck_vsat "flow/xcheck.tcl vsat_estimate: vsat_margin's second, the smallest margin (EKV) and the smallest PSP one" {xcheck_vsat_est xcheck_vsat_psp} [list \
    "smallest last" {ma mb} [list mb mb [format %.6f [expr {0.20 - 4*$ut}]] 0.050000] \
    "smallest first" {mb ma} [list mb mb [format %.6f [expr {0.20 - 4*$ut}]] 0.050000]] {
    set d [fresh]
    spit $d/deck.sp "X1 vdd 0 inp gm\n"
    spit $d/corner.inc ".include net.spice\n"
    set dev {ma {da 0.30 0.15} mb {db 0.20 0.05}}
    set net ".subckt gm vdd vss inp\n"
    set op ""
    set ut [expr {1.380649e-23*300.15/1.602176634e-19}]
    foreach m $in {
        lassign [dict get $dev $m] dn vd pm
        append net "X$m $dn inp vss vss sg13_lv_nmos w=1u l=1u\n"
        set p "@n.x1.x$m.nsg13_lv_nmos"
        append op "$p\[gm\] = [expr {1e-6/$ut}]\n$p\[gmb\] = 0\n$p\[ids\] = 1e-6\n$p\[vds\] = [expr {$vd - 0.01}]\n$p\[vdss\] = [expr {$vd - 0.01 - $pm}]\nx1.$dn = $vd\n"
    }
    spit $d/net.spice "$net.ends\n"
    spit $d/opdev.txt $op
    lassign [tcl_in $T flow/common.tcl {flow/xcheck.tcl vsat_estimate flow/xcheck.tcl nodev} "set ::UT $ut; vsat_estimate $d opdev.txt X1"] m dev pdev pm
    list [string range $dev 1 end] [string range $pdev 1 end] [format %.6f $m] [format %.6f $pm]
}

# ================================================================ the decks' control scripts
# the filter's nodes at the op: V(node) = 0.6 V + its offset, vcm 0.6 V
proc nodes_net {offs} {
    set net "Vc cm 0 0.6\nRc cm 0 1k\n"
    foreach {n v} $offs { append net "V$n $n 0 [expr {0.6 + $v}]\nR$n $n 0 1k\n" }
    return $net
}
set offs_last {n1 0.01 n2 0.04 n3 -0.15}
set offs_first {n3 -0.15 n2 0.04 n1 0.01}
mcase filt_ac_dc_off "bench/filt_ac.sp: dc_off, the largest |V(node) - V(vcm)| at the op" filt_ac_dc_off [list \
    "largest last" $offs_last 0.15 "largest first" $offs_first 0.15] {
    vals [spice [deck "op\nset nodes = ( [dict keys $in] )\n[block $T/bench/filt_ac.sp filt_ac_dc_off]echo \"RESULT dco \$&dco\"" [nodes_net $in]]]
}
mcase filt_mc_dcoff "bench/filt_mc.sp: dcoff of each run, the largest |V(node) - V(vcm)| at the op" filt_mc_dcoff [list \
    "largest last" $offs_last 0.15 "largest first" $offs_first 0.15] {
    vals [spice [deck "op\nset nodes = ( [dict keys $in] )\n[block $T/bench/filt_mc.sp filt_mc_dcoff]echo \"RESULT dco \$&dco\"" [nodes_net $in]]]
}
mcase filt_mc_dcoff_tr "bench/filt_mc.sp: dcoff_tr (dcoff's second), the largest |mean V(node) - mean V(vcm)| before the kick" filt_mc_dcoff_tr [list \
    "largest last" $offs_last 0.15 "largest first" $offs_first 0.15] {
    vals [spice [deck "let tk0 = 100e-9\nset tb = 25e-9\ntran 1e-9 120e-9\nset nodes = ( [dict keys $in] )\n[block $T/bench/filt_mc.sp filt_mc_dcoff_tr]echo \"RESULT dct \$&dct\"" [nodes_net $in]]]
}
mcase filt_osc_ring "bench/filt_osc.sp: ring_db, the largest late over early ring of the biases" filt_osc_ring {
    "largest last" {-30.2 -27.1 -12.5} -12.5
    "largest first" {-12.5 -27.1 -30.2} -12.5
} {
    vals [spice [deck "[block $T/bench/filt_osc.sp filt_osc_ring_init]foreach rdb $in\n[block $T/bench/filt_osc.sp filt_osc_ring]end\necho \"RESULT rmax \$rmax\""]]
}
# filt_thd's window at vrow (the last 2 periods of 10 ns): two cells' stand-ins, each source's Vds and
# vdss as nodes of a subcircuit, read where the deck reads the PSP op vectors (which no stand-in can
# give): the margin 0.4 V but for a dip to 0.01 V before the window and to 0.15 V in it (early or late)
proc thd_win {T at} {
    set sub ".subckt ls vdd\n"
    foreach k {3p 3n 4p 4n} {
        append sub "Vs$k s$k 0 0.1\nRs$k s$k 0 1k\n"
        append sub "Vd$k d$k 0 pwl(0 0.5 48n 0.5 50n 0.11 52n 0.5 [expr {$at - 2}]n 0.5 ${at}n 0.25 [expr {$at + 2}]n 0.5 100n 0.5)\nRd$k d$k 0 1k\n"
    }
    # the nodes: vdd - v(ap), vdd - v(an), v(bp), v(bn) at 0.5 V, 0.01 V before the window, 0.15 V in it
    foreach n {ap an} { append sub "V$n $n 0 pwl(0 0.7 48n 0.7 50n 1.19 52n 0.7 [expr {$at - 2}]n 0.7 ${at}n 1.05 [expr {$at + 2}]n 0.7 100n 0.7)\nR$n $n 0 1k\n" }
    foreach n {bp bn} { append sub "V$n $n 0 pwl(0 0.5 48n 0.5 50n 0.01 52n 0.5 [expr {$at - 2}]n 0.5 ${at}n 0.15 [expr {$at + 2}]n 0.5 100n 0.5)\nR$n $n 0 1k\n" }
    append sub ".ends\nVdd vdd 0 1.2\nXc1 vdd ls\nXc2 vdd ls\n"
    set b [block $T/bench/filt_thd.sp filt_thd_win]
    foreach {k m} {3p pmos 3n pmos 4p nmos 4n nmos} {
        set b [string map [list "@n.{\$c}.xmb$k.nsg13_lv_$m\[vds\]" "v({\$c}.d$k)" "@n.{\$c}.xmb$k.nsg13_lv_$m\[vdss\]" "v({\$c}.s$k)"] $b]
    }
    if {[string match *@n.* $b]} { error "filt_thd_win: a PSP vector left unmapped" }
    set r [spice [deck "let tper = 10e-9\nlet xc_nwin = 2\nset lscells = ( xc1 xc2 )\ntran 0.1e-9 100e-9\n$b" $sub]]
    set out {}
    foreach l [split [slurp [lindex $r 0]/lsop.txt] \n] { if {[lindex $l 0] eq "win"} { lappend out [lindex $l 3] [lindex $l 4] } }
    return $out
}
mcase filt_thd_win "bench/filt_thd.sp: the sources' smallest margin and node Vds over the steady window (ls_margin, its second)" filt_thd_win [list \
    "smallest early in the window" 82 [lrepeat 8 0.15 0.15] \
    "smallest late in the window" 98 [lrepeat 8 0.15 0.15]] { thd_win $T $in }
mcase filt_tune_nearer "bench/filt_tune.sp: the sweep point nearer a target (in log f), the secant's second point" filt_tune_nearer {
    "nearer the lower point" 1.95e6 {0.85 1.9e6}
    "nearer the upper point" 2.15e6 {1 2.2e6}
} {
    vals [spice [deck "setplot const\ncompose sm values 0.85 1 1.2\ncompose sf values 1.9e6 2.2e6 2.6e6\nlet kb = 1\nset ft = \"$in\"\n[block $T/bench/filt_tune.sp filt_tune_nearer]echo \"RESULT smn \$smn\"\necho \"RESULT sfn \$sfn\""]]
}
# gm_tune's G at the seven biases, rising or falling
proc gtune {T gs} {
    set c "let g = vector(7)\nlet gt = vector(7)\n"
    foreach g $gs k {0 1 2 3 4 5 6} { append c "let g\[$k\] = $g\nlet gt\[$k\] = [expr {1.02*$g}]\n" }
    vals [spice [deck "$c[block $T/bench/gm_tune.sp gm_tune_ends]echo \"RESULT mono \$&mono\"\necho \"RESULT monot \$&monot\"\necho \"RESULT ratio \$&ratio\"\necho \"RESULT ratiot \$&ratiot\""]]
}
set grise {1e-5 1.3e-5 1.6e-5 2e-5 2.4e-5 3.1e-5 4e-5}
mcase gm_tune_ratio "bench/gm_tune.sp: tune_ratio, G at the highest bias over G at the lowest" gm_tune_ratio [list \
    "G rising" $grise {4 4} "G falling" [lreverse $grise] {0.25 0.25}] { lrange [gtune $T $in] 2 3 }
mcase gm_tune_mono "bench/gm_tune.sp: gmono, G rising at every bias step" gm_tune_mono [list \
    "G rising" $grise {1 1} "G falling" [lreverse $grise] {0 0}] { lrange [gtune $T $in] 0 1 }
# sim_z's dense sweep, 100 kHz .. 100 MHz at 10 a decade; |dtr| past 1 dB above f0 or below it
mcase sim_z_band "bench/sim_z.sp: f1db_lo, f1db_hi, the first points outside 1 dB below and above f0" sim_z_band {
    "near edge above f0" hi {1e5 5011872.336272722}
    "near edge below f0" lo {1e6 1e8}
} {
    set fs [lmap k [lsearch -all [lrepeat 31 x] x] { expr {1e5*10**($k/10.0)} }]
    set ds [lmap f $fs { expr {$in eq "hi" ? 0.5*$f/2.2e6 : 0.5*2.2e6/$f} }]
    set r [spice [deck "let f0 = 2.2e6\ncompose frequency values $fs\ncompose dtr values $ds\n[block $T/bench/sim_z.sp sim_z_band]"]]
    set m [kv [lindex $r 0]/meas.txt]
    list [dict get $m f1db_lo] [dict get $m f1db_hi]
}
mcase sim_z_zdev "bench/sim_z.sp: zdev_tr_db, zdev_gnd_db, zdev_flt_db, the worst |deviation| over the decade's points" sim_z_zdev {
    "worst first" {{0.3 0.1 -0.05 0.1} {-1.2 0.05 0.1 0.2} {0.2 0.1 0 0.05}} {0.3 1.2 0.2}
    "worst last" {{0.1 -0.05 0.1 0.3} {0.2 0.1 0.05 -1.2} {0.05 0 0.1 0.2}} {0.3 1.2 0.2}
} {
    set c "compose zid values 1000 1000 1000 1000\n"
    foreach v {ztr zgn zfl} devs $in { append c "compose $v values [lmap x $devs { expr {1000*10**($x/20.0)} }]\n" }
    vals [spice [deck "$c[block $T/bench/sim_z.sp sim_z_zdev]echo \"RESULT zdt \$&zdt\"\necho \"RESULT zdg \$&zdg\"\necho \"RESULT zdf \$&zdf\""]]
}
mcase sim_osc_ring_db "bench/sim_osc.sp: ring_db, each window's rms at least the floor ith (the larger of the two)" sim_osc_ring_db {
    "early below the floor" {1e-12 1e-8} 20
    "late below the floor" {1e-8 1e-12} -20
} {
    lassign $in a b
    vals [spice [deck "let ra1 = $a\nlet ra2 = $b\nlet ith = 1e-9\n[block $T/bench/sim_osc.sp sim_osc_floor]echo \"RESULT rdb \$&rdb\""]]
}
# a series RLC band-pass (output across R) of f0 and Q, 1 V ac in: peak 1 at f0, -3 dB edges known
proc rlc {f0 q} {
    set pi [expr {acos(-1)}]
    set c 100e-12; set l [expr {1.0/((2*$pi*$f0)**2*$c)}]; set r [expr {sqrt($l/$c)/$q}]
    return "Vin in 0 dc 0 ac 1\nL1 in n1 $l\nC1 n1 out $c\nR1 out 0 $r\n"
}
proc rlc_check {res f0 q} {
    lassign $res fpk gpk fl fh
    set s [expr {sqrt(1 + 1/(4.0*$q*$q))}]
    list [expr {abs($fpk/$f0 - 1) < 1e-3}] [expr {abs($gpk - 1) < 1e-3}] [expr {abs($fl/($f0*($s - 0.5/$q)) - 1) < 1e-3}] [expr {abs($fh/($f0*($s + 0.5/$q)) - 1) < 1e-3}]
}
mcase filt_bp "bench/filt_bp.inc: f0 and the peak gain at the largest |H| (the filters' f0, Q, gain), the -3 dB edges" {filt_bp_peak filt_bp_edges} {
    "peak low in the sweep" 4e5 {1 1 1 1}
    "peak high in the sweep" 1.2e7 {1 1 1 1}
} {
    set r [spice [deck "set acpts = 200\nac dec \$acpts 200k 20Meg\n[block $T/bench/filt_bp.inc filt_bp]echo \"RESULT fpk \$&fpk\"\necho \"RESULT gpk \$&gpk\"\necho \"RESULT fl \$&fl\"\necho \"RESULT fh \$&fh\"" [rlc $in 4]]]
    rlc_check [vals $r] $in 4
}
mcase m1_peak "bench/m1_macro.sp: the milestone's second f0 and gain at the largest |H|, the -3 dB edges" {m1_peak m1_edges} {
    "peak low in the sweep" 5e5 {1 1 1 1}
    "peak high in the sweep" 2e7 {1 1 1 1}
} {
    set r [spice [deck "ac dec 4000 300k 30Meg\nlet h = mag(v(out))\n[block $T/bench/m1_macro.sp m1_peak]echo \"RESULT fpk \$&fpk\"\necho \"RESULT gpk \$&gpk\"\necho \"RESULT fl \$&fl\"\necho \"RESULT fh \$&fh\"" [rlc $in 4]]]
    rlc_check [vals $r] $in 4
}
# gm_supply's branches (tests/deck_largest.tcl's planting): changes % of idd and five branches, the
# partners' of the five, the .tran idd's
mcase gm_supply_largest "bench/gm_supply.sp: dI_vdd_pct and its second, the change of largest magnitude (signed)" gm_supply_largest {
    "largest first" {{-7 1 -2 3 -4 5} {-7 1 -2 3 4} 0.5} {-7 -7}
    "largest last" {{1 -2 3 -4 5 -7} {1 -2 3 4 -7} 0.5} {-7 -7}
    "the .tran's the largest" {{1 -2 3 -4 5 -6} {1 -2 3 4 -6} -9} {-6 -9}
} {
    lassign $in ch pch tch
    set s "op\n"
    foreach c $ch k {0 1 2 3 4 5} { append s "set i${k}1 = \"1e-6\"\nset i${k}2 = \"[expr {1e-6*(1 + $c/100.0)}]\"\n" }
    foreach c $pch k {1 2 3 4 5} { append s "set p${k}1 = \"2e-6\"\nset p${k}2 = \"[expr {2e-6*(1 + $c/100.0)}]\"\n" }
    append s [block $T/bench/gm_supply.sp largest ""] "let dit = $tch\n" [block $T/bench/gm_supply.sp largest-idd ""]
    vals [spice [deck "${s}echo \"RESULT dmax \$&dmax\"\necho \"RESULT dpmax \$&dpmax\""]]
}
# flow/bench.tcl's *@margin / *@minmargin lines on three planted devices: each a vector {vds vdss}
# indexed by the vectors vds = 0, vdss = 1 (the deck's "DEV[vds]")
mcase bench_margin "flow/bench.tcl margin_lines: the headroom (vsat_margin, hr, hr_K), the smallest Vds - vdss" bench_margin {
    "smallest first" {0.05 0.2 0.12} {0.05 0.05}
    "smallest last" {0.12 0.2 0.05} {0.05 0.05}
} {
    lassign [tcl_in $T {} {flow/bench.tcl margin_lines} {list [margin_lines minmargin {d1 d2 d3} hr] [margin_lines margin {d1 d2 d3} vsat_margin]}] mm m
    set c "op\nlet vds = 0\nlet vdss = 1\n"
    foreach d {d1 d2 d3} g $in { append c "let $d = vector(2)\nlet $d\[0\] = [expr {0.1 + $g}]\nlet $d\[1\] = 0.1\n" }
    set r [spice [deck "$c[join $mm \n]\necho \"RESULT hr \$&hr\"\n[join $m \n]"]]
    list {*}[vals $r] [dict get [kv [lindex $r 0]/meas.txt] vsat_margin]
}
# flow/cand.tcl's headroom lines on three planted devices (two NMOS, one PMOS): PSP vectors
# {vds vdss gm gmb ids} (gm = ids/UT: EKV Vdsat 4 UT), node voltages from sources
mcase cand_opdump "flow/cand.tcl opdump: a candidate's headroom, the smallest PSP margin and the smallest EKV one, and their devices" {cand_opdump_psp cand_opdump_ekv} [list \
    "PSP smallest first, EKV last" {{0.05 0.2 0.12} {0.30 0.40 0.25}} [list 0.05 d1 [expr {0.25 - 4*0.025865}] d3] \
    "PSP smallest last, EKV first" {{0.12 0.2 0.05} {0.25 0.40 0.30}} [list 0.05 d3 [expr {0.25 - 4*0.025865}] d1]] {
    lassign $in psp node
    set o [tcl_in $T flow/common.tcl {flow/cand.tcl opdump flow/cand.tcl vnode} [list apply {{dir} {
        proc headroom_devs {name} { return {{d1 n1 0 n} {d2 n2 n3 p} {d3 n4 0 n}} }
        set ::outroot $dir
        opdump planted
        slurp $dir/planted/opdump.inc
    }} [fresh]]]
    set o [string map {@n.d1.nsg13_lv_nmos d1 @n.d2.nsg13_lv_pmos d2 @n.d3.nsg13_lv_nmos d3} $o]
    if {[string match *@n.* $o]} { error "cand_opdump: a PSP vector left unmapped" }
    lassign $node v1 v2 v3
    set net "Vn1 n1 0 $v1\nRn1 n1 0 1k\nVn2 n2 0 0.6\nRn2 n2 0 1k\nVn3 n3 0 [expr {0.6 + $v2}]\nRn3 n3 0 1k\nVn4 n4 0 $v3\nRn4 n4 0 1k\n"
    set c "op\nlet ut = 0.025865\nlet vds = 0\nlet vdss = 1\nlet gm = 2\nlet gmb = 3\nlet ids = 4\n"
    foreach d {d1 d2 d3} p $psp {
        append c "let $d = vector(5)\nlet $d\[0\] = [expr {0.1 + $p}]\nlet $d\[1\] = 0.1\nlet $d\[2\] = [expr {1e-6/0.025865}]\nlet $d\[3\] = 0\nlet $d\[4\] = 1e-6\n"
    }
    vals [spice [deck "$c$o\necho \"RESULT hr \$&hr\"\necho \"RESULT hr_dev \$hr_dev\"\necho \"RESULT hr_ekv \$&hr_ekv\"\necho \"RESULT hr_ekv_dev \$hr_ekv_dev\"" $net]]
}

# ================================================================ the cell's Monte Carlo, whole scripts
# runs of gm_mc: {seed G_S match_pct cmrr_db ioff_A G_tran_S match_tran_pct cmrr_tran_db ioff_tran_A}
set gmruns {{1 1.00e-5 0.5 60 1e-9 1.01e-5 0.6 59 1.1e-9} {2 1.05e-5 1.0 52 2e-9 1.04e-5 1.1 51 2.1e-9} {3 0.97e-5 2.5 45 -4e-9 0.98e-5 2.6 44 -4.1e-9}}
proc mc_corner {T} { tcl_in $T flow/common.tcl {} {dict get [spectab::mc] corner} }
mcase gm_mc_stats "Makefile + flow/mc.tcl: match_max_pct, cmrr_min_db, ioff_max_A of the cell's Monte Carlo" {gm_mc_make_args mc_tcl_stat} [list \
    "extremes last" $gmruns {2.5 45 4e-9} "extremes first" [lreverse $gmruns] {2.5 45 4e-9}] {
    # the recipe line may carry the CPU-budget recorder $(TIMED) before $(TCL)
    if {![regexp {\n\t(?:\$\(TIMED\) )?\$\(TCL\) flow/mc.tcl gm gm_mc (\S+) \$\(MC_CORNER\) ([^\n]*)} [slurp $T/Makefile] -> nomb rest]} { error "no flow/mc.tcl line of gm_mc in the Makefile" }
    set mcc [mc_corner $T]
    set r [fresh]
    foreach d {flow spec} { file copy $T/$d $r/$d }
    spit $r/run/gm/$nomb/$mcc/meas.txt "G_nom 1e-5\n"
    spit $r/run/gm/gm_mc/$mcc/mc_runs.dat "# seed G_S match_pct cmrr_db ioff_A G_tran_S match_tran_pct cmrr_tran_db ioff_tran_A\n[join $in \n]\n"
    exec [info nameofexecutable] $r/flow/mc.tcl gm gm_mc $nomb $mcc {*}$rest
    set m [kv $r/run/gm/gm_mc/mc/meas.txt]
    list [dict get $m match_max_pct] [dict get $m cmrr_min_db] [dict get $m ioff_max_A]
}
mcase gm_mc_xcheck "bench/gm_mc.sp @mc line + flow/xcheck.tcl: the same three recomputed from the .tran columns" {gm_mc_deck_line xcheck_mc_stat} [list \
    "extremes last" $gmruns {ok ok ok} "extremes first" [lreverse $gmruns] {ok ok ok}] {
    if {![regexp {echo "(@mc [^"]*)" >> xcheck.txt} [slurp $T/bench/gm_mc.sp] -> line]} { error "no @mc line in bench/gm_mc.sp" }
    set mcc [mc_corner $T]
    set r [fresh]
    spit $r/gm/gm_mc/$mcc/meas.txt "mc_done 3\n"
    spit $r/gm/gm_mc/$mcc/xcheck.txt "mc_done @rows mc_runs.dat\n$line\n"
    spit $r/gm/gm_mc/$mcc/mc_runs.dat "# seed G_S match_pct cmrr_db ioff_A G_tran_S match_tran_pct cmrr_tran_db ioff_tran_A\n[join $in \n]\n"
    spit $r/gm/gm_tune/$mcc/xcheck.txt "G_nom 1e-5\n"
    # the summary as it must be: the largest match, the smallest CMRR, the largest |ioff| of the .tran columns
    spit $r/gm/gm_mc/mc/meas.txt "match_max_pct 2.6\ncmrr_min_db 44\nioff_max_A 4.1e-9\n"
    set tab "key\tmethod\tkind\ttol\treason\nmc_done\trows\tabs\t0\tplanted\n"
    foreach k {match_max_pct cmrr_min_db ioff_max_A} { append tab "$k\tmc\trel\t1e-9\tplanted\n" }
    spit $r/table.tsv $tab
    catch {exec [info nameofexecutable] $T/flow/xcheck.tcl -root $r -table $r/table.tsv 2>@1} out
    lmap k {match_max_pct cmrr_min_db ioff_max_A} { expr {[regexp "xcheck gm/gm_mc $k mc: \[^\n\]* ok" $out] ? "ok" : "FAIL"} }
}

# ================================================================ flow/cand.tcl table, whole
# `flow/cand.tcl table` on a planted run tree of two candidates (ref, alt) at every corner: the note's
# corner of the smallest early V1 %, the note's corner of the largest THD drift, the best line's
# candidate (the largest worst-corner DR/uA). In the first order the extremes sit at the last corner
# (drift) and the first (early V1 %), and alt is the best; in the second the other way round.
proc cand_tree {T rising} {
    set r [fresh]
    foreach d {flow spec} { file copy $T/$d $r/$d }
    lassign [tcl_in $T flow/common.tcl {} {list $::all_corners $::typ_corner}] cs typ
    set cd $r/cells/gm/candidates
    spit $cd/candidates.tsv "name\tbias\tiref\tperiods\tnotes\nref\tref\t2e-6\t12\tthe reference\nalt\tmatch\t2e-6\t12\tanother\n"
    foreach n {ref alt} { spit $cd/$n.spice "* planted\n" }
    spit $r/cells/gm/README.md "# gm\n"
    set nc [llength $cs]
    foreach n {ref alt} {
        spit $r/run/cand/$n/gm_cand_bias/$typ/bias.txt "iref 2e-6\nbias_ok 1\nbias_steps 1\nidd_target 1e-5\n"
        spit $r/run/cand/$n/gm_cand_bias/$typ/meas.txt "idd 1e-5\n"
        foreach c $cs k [lsearch -all $cs *] {
            set i [expr {$rising ? $k : $nc - 1 - $k}]
            # DR/uA: alt's worst corner above ref's (rising), below it (falling)
            set dr [expr {$rising ? ($n eq "ref" ? 50 + $i : 52 + $i) : ($n eq "ref" ? 51 + $i : 50 + $i)}]
            set d $r/run/cand/$n/gm_cand/$c
            spit $d/meas.txt "idd 1e-5\nG 5e-5\nG_dc 5e-5\ncmrr_db 50\nthd_p_100m 0.3\nthd_p_200m 1.2\nthd_d_100m 0.2\nv1pct 0.15\nv1pct_bound 0\nvn 2e-8\ndr_db 60\ndr_ua_db $dr\nheadroom 0.05\n"
            spit $d/settle.txt "v1pct_early [expr {0.1*(1 + 0.1*$i)}]\ndrift_max [expr {0.03 + 0.01*$i}]\nperiods 12\n"
            spit $d/cand.ok ""
        }
    }
    spit $r/run/cand/ref/gm_cand/$typ/setup.txt "fin 2.2e6\nflo 1.9e6\nfhi 2.5e6\nfbw 5.5e5\ncload 1e-12\n"
    spit $r/run/cand/ref/gm_cand/$typ/amps.txt "0 0.05\n1 0.1\n"
    return [list $r $cs]
}
mcase cand_table "flow/cand.tcl do_table: the candidates' notes (smallest early V1 %, largest drift, with their corners) and best line" {cand_table_early cand_table_drift cand_table_best} {
    "rising over the corners" 1 {first last alt}
    "falling over the corners" 0 {last first ref}
} {
    lassign [cand_tree $T $in] r cs
    exec [info nameofexecutable] $r/flow/cand.tcl table
    set md [slurp $r/docs/gm_candidates.md]
    if {![regexp -line {^\| alt \|.*$} $md row]} { error "no row of alt in docs/gm_candidates.md" }
    if {![regexp {in the first 12 periods V1% is [0-9]+ mV \((\S+)\)} $row -> ew]} { error "no early V1 % note: $row" }
    if {![regexp {over the last quarter of the run \((\S+)\)} $row -> dw]} { error "no drift note: $row" }
    if {![regexp {saturation at every corner: \*\*(\S+)\*\*} $md -> best]} { error "no best line" }
    list [expr {$ew eq [lindex $cs 0] ? "first" : ($ew eq [lindex $cs end] ? "last" : $ew)}] \
        [expr {$dw eq [lindex $cs 0] ? "first" : ($dw eq [lindex $cs end] ? "last" : $dw)}] $best
}
