#!/usr/bin/env tclsh
# tests/sim_second.tcl -- the second-value arithmetic of flow/sim.tcl on waveforms with known answers
# (written here, no simulation): fundamentals and THD through a drift, the element value, the tuning
# figures, the 1 dB band, sim_z's binding deviation (the worse of Z_tr and Z_gnd). Each case also has
# a planted wrong input that must move the result.
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo flow sim.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sim_second.[pid]]
file mkdir $tmp
set npass 0; set nfail 0
proc near {name got want tol} {
    if {abs($got - $want) <= $tol} { incr ::npass; puts "ok   $name ([format %.6g $got])" } else {
        incr ::nfail; puts "FAIL $name: got $got, want $want +/- $tol"
    }
}
set pi [expr {acos(-1)}]
# a wrdata file: va = A sin(wt), ib = B sin(wt - phi) + H2 + a quadratic drift, 7 periods
proc wave {file f A B phi h2 drift} {
    set pi [expr {acos(-1)}]
    set h [open $file w]
    puts $h " time va ib"
    set n [expr {7*200}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k/(200.0*$f)}]
        set w [expr {2*$pi*$f*$t}]
        set ib [expr {$B*sin($w - $phi) + $h2*$B*sin(2*$w) + $drift*(0.3 + 2e5*$t + 4e11*$t*$t)}]
        puts $h " $t [expr {$A*sin($w)}] $ib"
    }
    close $h
}
set f 2.2e6
wave $tmp/w.dat $f 2e-3 1e-6 0.3 0.02 1e-6
lassign [fund_last $tmp/w.dat $f 3 {ib va} 9] hb va
set ib [lindex $hb 0]
near "fundamental of the current through a drift as large as the signal" [cabs $ib] 1e-6 2e-9
near "fundamental of the voltage" [cabs $va] 2e-3 2e-6
near "phase of V over I" [expr {[cdeg $va] - [cdeg $ib]}] [expr {0.3*180/$pi}] 0.05
set s 0.0; foreach x [lrange $hb 1 end] { set s [expr {$s + [cabs $x]**2}] }
near "THD through the drift (2 % H2)" [expr {100*sqrt($s)/[cabs $ib]}] 2.0 0.02
# planted: the same waveform without the drift removed is far off (the check sees the drift)
set w [read_wave $tmp/w.dat]; set t [wave_col $w time $tmp/w.dat]
set raw [lindex [dft $t [wave_col $w ib $tmp/w.dat] $f [expr {[lindex $t end] - 3.0/$f}] 3 1] 0]
if {abs([cabs $raw] - 1e-6) > 2e-8} { incr npass; puts "ok   planted: no drift removal moves the fundamental ([format %.3g [cabs $raw]])" } else {
    incr nfail; puts "FAIL planted: the drift made no difference" }
# the element value from |Z| at w: L = |Z|/w, C = 1/(w |Z|)
near "value, zp = 1" [value_of 1000.0 1e6 1] 1e-3 1e-12
near "value, zp = -1" [value_of 1000.0 1e6 -1] 1e-9 1e-18
near "value, zp = 2" [value_of 1e4 1e6 2] 1e-8 1e-17
# tuning: a reversal against the ideal counts, a step of a flat ideal does not
set rows {{0.5 4.0 4.1} {1 2.0 2.05} {2 2.2 1.02} {3 0.7 0.68}}
set d [tune_figs $rows]
near "tune reversals" [dict get $d tune_rev] 1 0
near "tune span" [dict get $d tune_span] [expr {4.0/0.7}] 1e-9
near "tune worst deviation" [dict get $d tune_dev_pct] [expr {100*(2.2/1.02 - 1)}] 1e-9
near "flat ideal: no reversal" [dict get [tune_figs {{0.5 1.1 1.0} {1 1.0 1.0} {2 1.05 1.0}}] tune_rev] 0 0
# ngspice prints a round value without a decimal point (45875): the span must not be an integer division
near "tune span of values printed as integers" [dict get [tune_figs {{0.4 45875 45591} {3 12015 12007}}] tune_span] [expr {45875.0/12015}] 1e-9
# the 1 dB band: |dev| = 0.5 f/f0 dB about f0 crosses 1 dB at 2 f0 (interpolated in log f)
set h [open $tmp/zd.dat w]; puts $h " frequency dtr"
for {set k 0} {$k <= 60} {incr k} { set fr [expr {1e5*10**($k/20.0)}]; puts $h " $fr [expr {0.5*$fr/$f}]" }
close $h
set h [open $tmp/z_dense.dat w]; puts -nonewline $h [slurp $tmp/zd.dat]; close $h
set b [band_1db $tmp $f]
regexp {f1db_hi (\S+)} $b -> hi
near "1 dB band, upper edge (linear in f between log points)" [expr {$hi/(2*$f)}] 1.0 0.02
regexp {f1db_lo (\S+)} $b -> lo
near "1 dB band, lower edge: the sweep's first point" $lo 1e5 1
# sim_z's deviations (second = rev: the reversed .ac): zdev_db is the worse of Z_tr and Z_gnd, each
# alone beside it. An R of 1 kOhm over the decade: Z_tr off by 0.3 dB at the bottom point, Z_gnd by
# GND dB at the top (a terminal shunt), Z_flt 0.2 dB.
proc zcase {dir gnd} {
    file mkdir $dir
    set f0 2.2e6
    # the deck's two figures (flow/sim.tcl adds zdev_db, the worse, to meas.txt)
    spit $dir/meas.txt "zdev_tr_db 0.3\nzdev_gnd_db $gnd\n"
    spit $dir/ideal.txt "kid 1000 zp 0 f0 $f0\n"
    spit $dir/idd_xf.txt "2e-05\n"
    set h [open $dir/z_rev.dat w]
    puts $h " frequency real(zr) imag(zr) mag(zgr) mag(zfr) real(ir) imag(ir) real(io) imag(io)"
    for {set j 0} {$j <= 10} {incr j} {
        set fj [expr {$f0*10**(($j - 5)/10.0)}]
        set zt [expr {1000*10**(($j == 0 ? 0.3 : 0.1)/20.0)}]
        set zg [expr {1000*10**(($j == 10 ? -$gnd : -0.05)/20.0)}]
        puts $h " $fj $zt 0 $zg [expr {1000*10**(0.2/20)}] 1e-3 0 1e-3 1e-6"
    }
    close $h
    set h [open $dir/z_dense.dat w]; puts $h " frequency dtr"
    for {set k 0} {$k <= 40} {incr k} { puts $h " [expr {1e5*10**($k/10.0)}] 0.1" }
    close $h
    second_sim_z $dir {second rev}
    near "meas.txt's zdev_db, the worse of Z_tr 0.3 and Z_gnd $gnd dB" [dict get [read_meas $dir/meas.txt] zdev_db] [expr {max(0.3, $gnd)}] 1e-12
    return [read_meas $dir/xcheck.txt]
}
# the tolerance flow/xcheck.tcl holds zdev_db to (spec/xcheck.tsv), for the planted case
set ztol ""
foreach line [split [slurp [file join $repo spec xcheck.tsv]] \n] {
    set c [split $line \t]
    if {[lindex $c 0] eq "sim_z/zdev_db"} { set ztol [lindex $c 3] }
}
if {![string is double -strict $ztol]} { incr nfail; puts "FAIL no numeric tolerance for sim_z/zdev_db in spec/xcheck.tsv" } else {
    set x [zcase $tmp/zg 1.5]
    foreach k {zdev_db zdev_tr_db zdev_gnd_db zdev_flt_db} { if {![dict exists $x $k]} { dict set x $k NaN } }
    near "Z_gnd past 1 dB, Z_tr within: zdev_tr_db is Z_tr alone" [dict get $x zdev_tr_db] 0.3 1e-9
    near "Z_gnd past 1 dB, Z_tr within: zdev_gnd_db" [dict get $x zdev_gnd_db] 1.5 1e-9
    near "Z_gnd past 1 dB, Z_tr within: zdev_db is the Z_gnd figure" [dict get $x zdev_db] 1.5 1e-9
    near "zdev_flt_db, not in the binding figure" [dict get $x zdev_flt_db] 0.2 1e-9
    # planted: a second value of Z_tr alone is caught at zdev_db's xcheck tolerance
    if {abs([dict get $x zdev_tr_db] - [dict get $x zdev_db]) > $ztol} { incr npass; puts "ok   planted: Z_tr alone for zdev_db is [format %.3g [expr {[dict get $x zdev_db] - [dict get $x zdev_tr_db]}]] dB off, past the tolerance $ztol" } else {
        incr nfail; puts "FAIL planted: Z_tr alone for zdev_db is within the tolerance $ztol" }
    set x [zcase $tmp/zt 0.1]
    near "Z_tr the worse: zdev_db is the Z_tr figure" [dict get $x zdev_db] 0.3 1e-9
    # the worse in both orders (a min for the max reads 0.3)
    near "zdev_worse, Z_tr the larger" [zdev_worse 1.5 0.3] 1.5 0
    near "zdev_worse, Z_gnd the larger" [zdev_worse 0.3 1.5] 1.5 0
}
file delete -force $tmp
puts "sim-second: $npass passed, $nfail failed"
exit [expr {$nfail > 0}]
