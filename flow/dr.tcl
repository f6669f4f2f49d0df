# Dynamic range of the gm cell at one corner, from its benches (run/gm/gm_thd, gm_noise, gm_tune):
#   v1pct    peak differential input at 1 % THD of I(outp), log-log interpolation of the THD curve
#   dr_db    20 log10((v1pct / sqrt 2) / vn_int): the input at 1 % THD over the input noise
#            integrated over f0/Q
#   dr_ua_db dr_db - 10 log10(idd / 1 uA): the same per microampere (for a thermal-noise-limited
#            cell DR grows as the current), so cells of different current compare on one figure
# The second values (xcheck.txt) come from the benches' second measurements: the THD curve by
# the flow's own DFT of the written waveforms, vn_int and idd from their xcheck.txt.
# usage: tclsh flow/dr.tcl CORNER        -> run/gm/gm_dr/CORNER/{meas,xcheck}.txt
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] dft.tcl]
set c [lindex $argv 0]
if {[llength $argv] != 1 || [catch {corner $c} msg]} { puts "usage: tclsh flow/dr.tcl CORNER ([expr {[llength $argv] == 1 ? $msg : {one corner}}])"; exit 2 }
set run $::root/run/gm
foreach b {gm_thd gm_noise gm_tune} {
    if {![file exists $run/$b/$c/meas.txt]} { puts "dr $c: no $b run (run/gm/$b/$c/meas.txt)"; exit 1 }
}
set thd [read_meas $run/gm_thd/$c/meas.txt]
# the curve: thdA_pct at A mV
proc curve {d} {
    set pts {}
    dict for {k v} $d { if {[regexp {^thd([0-9]+)_pct$} $k -> mv]} { lappend pts [list [expr {$mv*1e-3}] $v] } }
    return [lsort -real -index 0 $pts]
}
# first crossing of 1 % on the curve (flow/dft.tcl), the largest amplitude if never reached
proc v1pct {pts} {
    if {[llength $pts] < 2} { error "fewer than two points on the THD curve" }
    return [lindex [crossing [lmap p $pts {lindex $p 0}] [lmap p $pts {lindex $p 1}] 1.0] 0]
}
set pts [curve $thd]
set v1 [v1pct $pts]
set reached [expr {[lindex $pts end 1] >= 1.0}]
set vni [dict get [read_meas $run/gm_noise/$c/meas.txt] vn_int]
set idd [dict get [read_meas $run/gm_tune/$c/meas.txt] idd]
set dr [expr {20*log10($v1/sqrt(2)/$vni)}]
set drua [expr {$dr - 10*log10($idd/1e-6)}]
# second: the same from the DFT curve and the other benches' second values
set pts2 {}
foreach p $pts {
    set mv [expr {int(round([lindex $p 0]*1e3))}]
    lassign [xsecond $run/gm_thd/$c/xcheck.txt thd${mv}_pct] m f fr t0 nper col nh
    lappend pts2 [list [lindex $p 0] [wave_thd $run/gm_thd/$c/$f $fr $t0 $nper $col $nh]]
}
set v1x [v1pct $pts2]
set vnix [lindex [xsecond $run/gm_noise/$c/xcheck.txt vn_int] 0]
lassign [xsecond $run/gm_tune/$c/xcheck.txt idd] m f fr t0 nper col
set w [read_wave $run/gm_tune/$c/$f]
set iddx [lindex [dft [wave_col $w time $f] [wave_col $w $col $f] $fr $t0 $nper 0] 0 0]
set drx [expr {20*log10($v1x/sqrt(2)/$vnix)}]
set druax [expr {$drx - 10*log10($iddx/1e-6)}]
set dir $run/gm_dr/$c
file delete -force $dir; file mkdir $dir
spit $dir/meas.txt "# from run/gm/{gm_thd,gm_noise,gm_tune}/$c[expr {$reached ? {} : {; 1 % THD not reached: v1pct is the largest amplitude, a lower bound}}]\nv1pct $v1\ndr_db $dr\ndr_ua_db $drua\n"
spit $dir/xcheck.txt "v1pct $v1x\ndr_db $drx\ndr_ua_db $druax\n"
puts [format "dr gm/%s: V(1%% THD) %.1f mV%s, DR %.1f dB, %.1f dB at 1 uA" $c [expr {$v1*1e3}] [expr {$reached ? "" : " (not reached: lower bound)"}] $dr $drua]
