#!/usr/bin/env tclsh
# tests/filt_second.tcl -- the arithmetic of flow/filt.tcl on inputs with known answers (written
# here, no simulation): the ring's f0 and Q (zero crossings, linear prediction), the band-pass edges, the loop gain from Middlebrook's two
# injections and its phase margin, the tuning ends within the limits, the Monte Carlo windows, the
# THD curve's 1 % crossing, the output there, the largest drift and the level-shifters' smallest
# margins. Each has a planted wrong input that must move the result.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo flow filt.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] filt_second.[pid]]
file mkdir $tmp
set npass 0; set nfail 0
proc near {name got want tol} {
    if {abs($got - $want) <= $tol} { incr ::npass; puts "ok   $name ([format %.6g $got])" } else {
        incr ::nfail; puts "FAIL $name: got $got, want $want +/- $tol"
    }
}
proc differ {name a b tol} {
    if {abs($a - $b) > $tol} { incr ::npass; puts "ok   planted: $name ([format %.6g $a] against [format %.6g $b])" } else {
        incr ::nfail; puts "FAIL planted: $name made no difference ([format %.6g $a])"
    }
}
set pi [expr {acos(-1)}]
# the impulse response of a band-pass of f0, Q after a kick at tk, on a level of 0.6 V
proc ring {f0 q tk {ppp 40} {nper 8}} {
    set w0 [expr {2*$::pi*$f0}]; set s [expr {$w0/(2*$q)}]; set wd [expr {sqrt($w0*$w0 - $s*$s)}]
    set t {}; set y {}
    set dt [expr {1.0/($f0*$ppp)}]
    for {set k 0} {$k*$dt <= $tk + $nper/$f0} {incr k} {
        set tt [expr {$k*$dt}]
        lappend t $tt
        lappend y [expr {$tt < $tk ? 0.6 : 0.6 + 5e-3*exp(-$s*($tt - $tk))*sin($wd*($tt - $tk))}]
    }
    list $t $y
}
lassign [ring 2.2e6 4.0 3e-7] t y
lassign [ring_fq $t $y 3e-7] f q
near "ring f0 (Q 4, 40 points a period)" [expr {$f/2.2e6}] 1.0 0.002
near "ring Q" [expr {$q/4.0}] 1.0 0.01
lassign [ring 1.3e6 12.0 3e-7 40 20] t y
lassign [ring_fq $t $y 3e-7] f q
near "ring f0 (Q 12)" [expr {$f/1.3e6}] 1.0 0.002
near "ring Q 12" [expr {$q/12.0}] 1.0 0.02
# planted: the damped frequency alone (sigma left out) is not f0 at Q 1.5
lassign [ring 2.2e6 1.5 3e-7] t y
lassign [ring_fq $t $y 3e-7] f q
near "ring f0 at Q 1.5 (wd and sigma combined)" [expr {$f/2.2e6}] 1.0 0.005
differ "wd alone at Q 1.5" [expr {$f*sqrt(1 - 1/(4.0*$q*$q))/2.2e6}] 1.0 0.05
# ring_prony: the same rings, and one after a burst: the output's DC under the signal is not its
# DC once the input stops (0.26 mV apart at tt_1v2 against a 50 mV ring after 400 periods); here 0.5 %
# of the ring's start, and drifting on. ring_fq takes the level before TK as its baseline and reads
# the crossings off; the linear prediction's c + d n terms take the step and the drift
lassign [ring 2.2e6 4.0 3e-7] t y
lassign [ring_prony $t $y 3e-7 2.2e6] f q
near "prony f0 (Q 4, 40 points a period)" [expr {$f/2.2e6}] 1.0 0.002
near "prony Q" [expr {$q/4.0}] 1.0 0.01
lassign [ring 1.3e6 12.0 3e-7 40 20] t y
lassign [ring_prony $t $y 3e-7 1.4e6] f q
near "prony f0 (Q 12, F 8 % off)" [expr {$f/1.3e6}] 1.0 0.002
lassign [ring 2.2e6 3.6 3e-7 100 6] t y
set yd [lmap tt $t v $y { expr {$tt < 3e-7 ? $v : $v + 2.5e-5 + 1.0*($tt - 3e-7)} }]
lassign [ring_prony $t $yd 3e-7 2.2e6] f q
near "prony f0 on a stepped, drifting baseline (Q 3.6)" [expr {$f/2.2e6}] 1.0 0.003
differ "ring_fq on the stepped, drifting baseline" [expr {[lindex [ring_fq $t $yd 3e-7] 0]/2.2e6}] 1.0 0.005
# planted: a decay with no ring has no complex pole pair
set ye [lmap tt $t { expr {$tt < 3e-7 ? 0.6 : 0.6 + 5e-3*exp(-($tt - 3e-7)/2e-7)} }]
if {[catch {ring_prony $t $ye 3e-7 2.2e6} err] && [string match "*no complex pole pair*" $err]} { incr npass; puts "ok   planted: prony on a plain decay ($err)" } else { incr nfail; puts "FAIL planted: prony on a plain decay gave $err" }
# the band-pass edges: geometric mean f0, distance f0/Q
lassign [edges 2.2e6 4.0] lo hi
near "edges: sqrt(flo fhi) = f0" [expr {sqrt($lo*$hi)}] 2.2e6 1
near "edges: fhi - flo = f0/Q" [expr {$hi - $lo}] 0.55e6 1
# the loop gain: an ideal two-integrator loop T = G^2/(s C2 (s C1 + Gq)) seen through the two
# injections of a probe whose load admittance is Yl = s Cl and whose source side is Ys (v = T i),
# Tv = T (1 + Zs/Zl) + Zs/Zl, Ti = T (1 + Zl/Zs) + Zl/Zs (the unilateral forms)
proc lg_files {dir G Gq C1 C2 Cl Cs} {
    set hv [open $dir/lgv.dat w]; set hi [open $dir/lgi.dat w]
    puts $hv " frequency vxr vxi vyr vyi"; puts $hi " frequency ixr ixi"
    for {set k 0} {$k <= 500} {incr k} {
        set f [expr {1e4*10**($k/100.0)}]; set w [expr {2*$::pi*$f}]
        set T [cdivc [list [expr {$G*$G}] 0] [list [expr {-$w*$w*$C1*$C2}] [expr {$w*$C2*$Gq}]]]
        set r [expr {$Cl/$Cs}]
        set tv [cadd [cmul $T [list [expr {1 + $r}] 0]] [list $r 0]]
        set ti [cadd [cmul $T [list [expr {1 + 1/$r}] 0]] [list [expr {1/$r}] 0]]
        # Vbrk = 1: V(by) - V(bx) = 1 and V(bx) = -Tv V(by)  ->  V(by) = 1/(1 + Tv)
        set vy [cinv [cadd $tv {1 0}]]; set vx [cneg [cmul $tv $vy]]
        # Ibrk = 1: i_x/i_y = Ti, i_x + i_y = 1  ->  i_x = Ti/(1 + Ti)
        set ix [cdivc $ti [cadd $ti {1 0}]]
        puts $hv " $f [lindex $vx 0] [lindex $vx 1] [lindex $vy 0] [lindex $vy 1]"
        puts $hi " $f [lindex $ix 0] [lindex $ix 1]"
    }
    close $hv; close $hi
}
proc cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
# Q = (G/Gq) sqrt(C1/C2) = 4: |T| = 1 where x^2 sqrt(1 + 1/(Q x)^2) = 1 (x = w/w0, just below 1),
# and there the phase margin is 90 - atan(Q x)
set lo 0.5; set hi 1.0
for {set k 0} {$k < 60} {incr k} { set x [expr {($lo + $hi)/2}]; if {$x*$x*sqrt(1 + 1/(16*$x*$x)) < 1} { set lo $x } else { set hi $x } }
set pm4 [expr {90 - atan(4*$x)*180/$pi}]
lg_files $tmp 42.6e-6 [expr {42.6e-6*sqrt(0.5)/4}] 1.75e-12 3.5e-12 0.4e-12 3.9e-12
set rows [loop_gain $tmp/lgv.dat $tmp/lgi.dat]
near "loop gain at 10 kHz from the injections: |T|" [expr {[lindex $rows 0 1]/(42.6e-6**2/(2*$pi*1e4*3.5e-12*hypot(2*$pi*1e4*1.75e-12, 42.6e-6*sqrt(0.5)/4)))}] 1.0 1e-6
near "phase margin of the two-integrator loop, Q 4" [phase_margin $rows] $pm4 0.05
# planted: the voltage injection alone (Middlebrook's Tv) reads another margin
set tvrows {}
foreach l [lrange [split [string trim [slurp $tmp/lgv.dat]] \n] 1 end] {
    lassign $l f xr xi yr yi
    set tv [cneg [cdivc [list $xr $xi] [list $yr $yi]]]
    lappend tvrows [list $f [cabs $tv] [expr {atan2([lindex $tv 1], [lindex $tv 0])*180/$pi}]]
}
differ "Tv alone for T" [phase_margin $tvrows] $pm4 0.3
# an unstable loop (negative damping): the margin is negative
lg_files $tmp 42.6e-6 [expr {-42.6e-6/30}] 1.75e-12 3.5e-12 0.4e-12 3.9e-12
near "negative damping: margin below 0" [expr {[phase_margin [loop_gain $tmp/lgv.dat $tmp/lgi.dat]] < 0}] 1 0
# the tuning ends within the limits (supply 100 uA, headroom 30 mV): {mult iref f0 q gain idd hr}
set rows {{0.4 2e-7 1.0e6 4 1 20e-6 0.020} {0.6 3e-7 1.5e6 4 1 30e-6 0.040} {1 5e-7 2.2e6 4 1 50e-6 0.050}
          {2 1e-6 3.3e6 4 1 90e-6 0.040} {3 1.5e-6 4.1e6 4 1 140e-6 0.060}}
set d [tune_ends $rows [lmap r $rows {lindex $r 2}] {100e-6 0.03}]
near "tuning: lowest f0 within the headroom" [dict get $d fmin_tune] 1.5e6 0
near "tuning: highest f0 within the supply" [dict get $d fmax_tune] 3.3e6 0
near "tuning: no reversal" [dict get $d tune_rev] 0 0
differ "the sweep's end for the limited end" [dict get $d fmax_tune] 4.1e6 1
near "a reversal counts" [dict get [tune_ends $rows {1 2 1.9 3 4} {1 0}] tune_rev] 1 0
near "at_f: log-log interpolation of iref at 1.8 MHz" [at_f $rows 1.8e6 1] [expr {exp(log(3e-7) + log(1.8/1.5)/log(2.2/1.5)*log(5/3.0))}] 1e-15
# Monte Carlo windows (+/-15 %, 2 <= Q <= 8 as spec/mc.tsv; the test reads them from there) about
# three references: the binding one (ref), the corner's own f0 (own, 10 % below) and the trimmed
# bias's (trim); runs {seed f0 q grow dcoff f0t qt growt}
set mc [spectab::mc]
set tol [dict get $mc filter_f0_tol]; set qh [dict get $mc filter_q_hi]; set ql [dict get $mc filter_q_lo]
set refs [dict create ref 2.2e6 own 1.98e6 trim 2.1e6]
# each edge of each window just inside (0.99 of the way) and just past (1.01): f0 above and below,
# Q at its upper and its lower bound; run 5 grows at the binding row's bias (inside both windows)
set runs [list [list 1 2.2e6 4 0 0.001 2.1e6 4 0] [list 2 [expr {2.2e6*(1 + $tol*0.99)}] 4 0 0.002 2.1e6 4 0] \
    [list 3 [expr {2.2e6*(1 + $tol*1.01)}] 4 0 0.001 2.1e6 4 0] [list 4 2.2e6 [expr {$qh*1.01}] 0 0.001 2.1e6 4 0] \
    [list 5 2.2e6 4 1 0.003 [expr {2.1e6*(1 - $tol*1.01)}] 4 1] \
    [list 6 [expr {2.2e6*(1 - $tol*0.99)}] 4 0 0.001 2.1e6 4 0] [list 7 [expr {2.2e6*(1 - $tol*1.01)}] 4 0 0.001 2.1e6 4 0] \
    [list 8 2.2e6 [expr {$ql*0.99}] 0 0.001 2.1e6 4 0] [list 9 2.3e6 [expr {$ql*1.01}] 0 0.001 2.1e6 4 0] \
    [list 10 2.3e6 [expr {$qh*0.99}] 0 0.001 2.1e6 4 0]]
set s [mc_summary $runs $refs]
near "MC yield: just inside each f0 and Q edge counts (runs 1, 2, 6, 9, 10); just past each edge (3, 7, 8, 4) and a run growing at the binding bias (5) do not" [dict get $s mc_yield] 0.5 1e-9
near "MC growing runs" [dict get $s mc_osc] 1 0
near "MC yield about the corner's own f0 (1.98 MHz: runs 2, 3, 9 and 10 past its window, 6 and 7 inside it)" [dict get $s mc_yield_own] 0.3 1e-9
near "MC trimmed yield (run 5 past the trimmed window and growing)" [dict get $s mc_yield_trim] 0.9 1e-9
near "MC growing runs at the trimmed bias" [dict get $s mc_osc_trim] 1 0
near "MC largest offset" [dict get $s dc_off_max] 0.003 0
near "MC smallest Q" [dict get $s q_min] [expr {$ql*0.99}] 1e-9
near "MC largest Q" [dict get $s q_max] [expr {$qh*1.01}] 1e-9
# the same runs in the other order: the extremes must not follow the order
set s2 [mc_summary [lreverse $runs] $refs]
near "MC smallest Q, runs reversed" [dict get $s2 q_min] [expr {$ql*0.99}] 1e-9
near "MC largest Q, runs reversed" [dict get $s2 q_max] [expr {$qh*1.01}] 1e-9
near "MC largest offset, runs reversed" [dict get $s2 dc_off_max] 0.003 0
near "MC yield, runs reversed" [dict get $s2 mc_yield] 0.5 1e-9
# each edge alone: a set of runs all inside but for one just past it reads (n-1)/n
foreach {edge run} [list "f0 above" [list 11 [expr {2.2e6*(1 + $tol*1.01)}] 4 0 0 2.1e6 4 0] "f0 below" [list 11 [expr {2.2e6*(1 - $tol*1.01)}] 4 0 0 2.1e6 4 0] \
        "Q above" [list 11 2.2e6 [expr {$qh*1.01}] 0 0 2.1e6 4 0] "Q below" [list 11 2.2e6 [expr {$ql*1.01*0.98}] 0 0 2.1e6 4 0] \
        "growing" [list 11 2.2e6 4 1 0 2.1e6 4 0]] {
    set one [list [list 1 2.2e6 4 0 0 2.1e6 4 0] [list 2 2.1e6 3 0 0 2.1e6 4 0] [list 3 2.3e6 5 0 0 2.1e6 4 0] $run]
    near "MC yield, only one run past: $edge" [dict get [mc_summary $one $refs] mc_yield] 0.75 1e-9
}
# planted: the window about the corner's own f0 is not the binding one
differ "own f0 for the specification's" [dict get $s mc_yield_own] [dict get $s mc_yield] 0.1
# the 1 % crossing of a THD curve and the dynamic range at the measured output
set pts {{0.05 0.2} {0.1 0.5} {0.15 0.9} {0.2 2.0}}
set vouts {{0.05 0.055} {0.1 0.1} {0.15 0.13} {0.2 0.15}}
set d [dr_figs $pts $vouts 1e-4 50e-6 1.2 2.2e6]
set v1 [expr {exp(log(0.15) + (log(1.0) - log(0.9))*(log(0.2) - log(0.15))/(log(2.0) - log(0.9)))}]
near "1 % crossing, log-log between 150 and 200 mV" [dict get $d v1pct] $v1 1e-12
set vo1 [expr {exp(log(0.13) + (log($v1) - log(0.15))*(log(0.15) - log(0.13))/(log(0.2) - log(0.15)))}]
near "output at the 1 % input, log-log on the measured outputs" [dict get $d vo1pct] $vo1 1e-12
near "DR of the measured output at 1 % over the noise" [dict get $d dr_db] [expr {20*log10($vo1/sqrt(2)/1e-4)}] 1e-9
differ "the input times a gain for the measured output" [dict get $d dr_db] [expr {20*log10($v1*1.1/sqrt(2)/1e-4)}] 0.5
near "FOM with DR as a power ratio is FOM amplitude over DR" [expr {[dict get $d fom_pow_J]*pow(10, [dict get $d dr_db]/20.0)}] [dict get $d fom_amp_J] 1e-24
near "at_loglog below the first point takes the first segment" [at_loglog {{1 1} {2 4}} 0.5] 0.25 1e-12
# the THD row, the worse of the early and the steady-state reading, in both orders
near "THD row: the steady state the worse" [thd_row 0.14 0.31] 0.31 0
near "THD row: the early reading the worse" [thd_row 0.31 0.14] 0.31 0
differ "the better reading for the THD row" [thd_row 0.14 0.31] 0.14 0.1
# the noise grid's share: the larger of output's and input's, in both orders
near "grid share: the input's the larger" [grid_share {1.001 2.02} {1.0 2.0}] 1.0 1e-9
near "grid share: the output's the larger" [grid_share {1.01 2.002} {1.0 2.0}] 1.0 1e-9
differ "the smaller share for the grid's" [grid_share {1.001 2.02} {1.0 2.0}] 0.1 0.5
# the largest drift over the curve's amplitudes, unequal inputs in both orders, signs mixed
near "largest |drift|" [drift_max {drift50_pct 0.01 drift100_pct -0.2 drift150_pct 0.1 thd50_pct 0.3}] 0.2 1e-12
near "largest |drift|, order reversed" [drift_max {drift150_pct 0.1 drift100_pct -0.2 drift50_pct 0.01 thd50_pct 0.3}] 0.2 1e-12
differ "the smallest for the largest" [drift_max {drift50_pct 0.01 drift100_pct -0.2}] 0.01 0.05
if {[catch {drift_max {thd50_pct 0.3}} err]} { incr npass; puts "ok   planted: no drift figure ($err)" } else { incr nfail; puts "FAIL planted: drift_max without a drift figure gave $err" }
# the level-shifters' sources (ls_figs): the smallest margin at the op and over the window, by PSP
# and by node voltages minus the EKV Vdsat. EKV at weak inversion (gm n UT/Id = 1, IC 0) is
# 2 UT sqrt(1/4) + 3 UT = 4 UT; moderate (q = 0.5: IC = ((2/q - 1)^2 - 1)/4 = 2) is 2 UT 1.5 + 3 UT
set ut [expr {1.380649e-23*300.15/1.602176634e-19}]
near "EKV Vdsat, weak inversion (4 UT)" [ekv_vdsat 1e-6 [expr {1e-6/$ut}] 0] [expr {4*$ut}] 1e-9
near "EKV Vdsat, IC 2 (6 UT)" [ekv_vdsat -1e-6 [expr {0.5e-6/(1.25*$ut)}] [expr {0.25*0.5e-6/(1.25*$ut)}]] [expr {6*$ut}] 1e-9
# two sources: the first with the larger margins, then the order reversed; a window line before
# its op line and an unknown line are refused
set wk [expr {1e-6/$ut}]
proc lsfile {name lines} { set f [file join $::tmp $name]; set h [open $f w]; puts $h "# at cell source ..."; foreach l $lines { puts $h $l }; close $h; return $f }
set A "op xf.xg1 mb3p 0.150 0.300 1e-6 $wk 0"
set B "op xf.xg1 mb4p 0.050 0.200 1e-6 $wk 0"
set Aw "win xf.xg1 mb3p 0.120 0.250"
set Bw "win xf.xg1 mb4p 0.030 0.180"
foreach {tag lines} [list "" [list $A $B $Aw $Bw] ", order reversed" [list $B $A $Bw $Aw]] {
    lassign [ls_figs [lsfile ls$tag.txt $lines]] op win ope wine
    near "ls: smallest PSP margin at the op$tag" $op 0.050 1e-12
    near "ls: smallest PSP margin in the window$tag" $win 0.030 1e-12
    near "ls: smallest node Vds - EKV at the op$tag" $ope [expr {0.200 - 4*$ut}] 1e-12
    near "ls: smallest node Vds - EKV in the window$tag" $wine [expr {0.180 - 4*$ut}] 1e-12
}
differ "ls: the largest margin for the smallest" [lindex [ls_figs [lsfile ls1.txt [list $A $B $Aw $Bw]]] 0] 0.150 0.05
foreach {name lines} [list "a window line without its op line" [list $A $Aw $Bw] "an unparsed line" [list $A $B $Aw $Bw "avg xf.xg1 mb3p 0.1 0.2"] "a source without its window" [list $A $B $Aw]] {
    if {[catch {ls_figs [lsfile bad.txt $lines]} err]} { incr npass; puts "ok   planted: ls with $name ($err)" } else { incr nfail; puts "FAIL planted: ls with $name gave $err" }
}
# settle_check: every amplitude settled passes; one unsettled amplitude among settled ones (either
# order), no settled line, a garbled one and a missing file each fail
proc settle_case {name lines want} {
    set f [file join $::tmp design_$name.txt]; set h [open $f w]; puts $h "# periods"; foreach l $lines { puts $h $l }; close $h
    set bad [catch {settle_check $f} err]
    if {$bad == $want} { incr ::npass; puts "ok   settle: $name ([expr {$bad ? $err : "passes"}])" } else { incr ::nfail; puts "FAIL settle: $name: [expr {$bad ? "failed: $err" : "passed"}]" }
}
settle_case all_settled {"nper50 400" "settled50 1" "settled100 1"} 0
settle_case last_unsettled {"settled50 1" "settled100 1" "settled150 0"} 1
settle_case first_unsettled {"settled50 0" "settled100 1" "settled150 1"} 1
settle_case no_line {"nper50 800"} 1
settle_case garbled {"settled50 1" "settled100 yes"} 1
if {[catch {settle_check [file join $tmp no_such_design.txt]} err]} { incr npass; puts "ok   settle: missing file ($err)" } else { incr nfail; puts "FAIL settle: a missing design.txt passed" }
file delete -force $tmp
puts "filt-second: $npass passed, $nfail failed"
exit [expr {$nfail > 0}]
