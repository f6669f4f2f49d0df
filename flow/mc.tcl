# Monte Carlo summary: yield of runs whose figure stays within +/-TOL of the no-mismatch
# value at the same corner; TOL is the setting TOLKEY of spec/mc.tsv. The figure is the second
# column of mc_runs.dat; EXTRA COL:STAT:KEY adds KEY = STAT (min, max or absmax) of column COL.
# usage: tclsh flow/mc.tcl BLOCK MCBENCH NOMBENCH CORNER KEY TOLKEY ?COL:STAT:KEY ...?
source [file join [file dirname [info script]] common.tcl]
lassign $argv block mcb nomb cname key tolkey
set extras [lrange $argv 6 end]
set mc [spectab::mc]
if {![dict exists $mc $tolkey]} { puts "mc $block: spec/mc.tsv has no '$tolkey'"; exit 2 }
set tol [dict get $mc $tolkey]
if {$cname ne [dict get $mc corner]} { puts "mc $block: corner $cname is not the Monte Carlo corner [dict get $mc corner] of spec/mc.tsv"; exit 2 }
# a finite number (Tcl reads nan and inf as doubles)
proc num {v} { expr {[string is double -strict $v] && ![regexp -nocase {nan|inf} $v]} }
set nom [dict get [read_meas $::root/run/$block/$nomb/$cname/meas.txt] $key]
if {![num $nom] || $nom == 0} { puts "mc $block: no-mismatch $key '$nom' is not a nonzero number"; exit 1 }
set dat $::root/run/$block/$mcb/$cname/mc_runs.dat
# the data rows of mc_runs.dat (a seed and at least one value); any other line fails the summary
proc runs {dat} {
    set out {}; set ln 0
    foreach line [split [slurp $dat] \n] {
        incr ln
        if {[regexp {^\s*(#.*)?$} $line]} continue
        if {[catch {llength $line} n] || $n < 2 || ![string is integer -strict [lindex $line 0]]} { puts "mc: $dat line $ln: unparsed line '$line'"; exit 1 }
        lappend out $line
    }
    return $out
}
set vals {}; set seeds {}
foreach line [runs $dat] {
    lappend seeds [lindex $line 0]
    lappend vals [lindex $line 1]
}
set n [llength $vals]
if {$n == 0} { puts "mc $block: no runs"; exit 1 }
set good 0; set sum 0.0; set sq 0.0; set nnum 0
foreach v $vals s $seeds {
    # a run that gave no number (a failed simulation) is a run outside the window, said so
    if {![num $v]} { puts "mc $block: seed $s gave '$v', no number: counted outside the window, left out of mean and sigma"; continue }
    incr nnum
    if {abs($v/$nom - 1.0) <= $tol} { incr good }
    set sum [expr {$sum + $v}]; set sq [expr {$sq + $v*$v}]
}
if {$nnum == 0} { puts "mc $block: no run gave a number"; exit 1 }
set mean [expr {$sum/$nnum}]
set sigma [expr {sqrt(max(0.0, $sq/$nnum - $mean*$mean))}]
set out "mc_yield [expr {double($good)/$n}]\nmc_runs $n\nmc_seed_first [lindex $seeds 0]\nmc_seed_last [lindex $seeds end]\nmc_tol $tol\n${key}_mean $mean\n${key}_sigma_rel [expr {$sigma/$mean}]\n${key}_nominal $nom\n"
# extra statistics of other columns, named in the data file's header
set hdr [regsub {^\s*#\s*} [lindex [split [slurp $dat] \n] 0] ""]
set more ""
foreach x $extras {
    lassign [split $x :] col stat xkey
    set ci [lsearch -exact $hdr $col]
    if {$ci < 0 || $stat ni {min max absmax}} { puts "mc $block: bad statistic '$x' (columns: $hdr)"; exit 2 }
    set vs {}
    foreach line [runs $dat] {
        # a worst case over the runs is only one when every run gave its number
        if {[llength $line] <= $ci || ![num [lindex $line $ci]]} { puts "mc $block: seed [lindex $line 0] has no number in column $col ('[lindex $line $ci]'): its $stat cannot be taken"; exit 1 }
        lappend vs [expr {$stat eq "absmax" ? abs([lindex $line $ci]) : [lindex $line $ci]}]
    }
    if {![llength $vs]} { puts "mc $block: no numbers in column $col"; exit 1 }
    set v [expr {$stat eq "min" ? [tcl::mathfunc::min {*}$vs] : [tcl::mathfunc::max {*}$vs]}]
    append out "$xkey $v\n"; append more ", $xkey [format %.4g $v]"
}
spit $::root/run/$block/$mcb/mc/meas.txt $out
puts "mc $block $cname: $good/$n runs (seeds [lindex $seeds 0]..[lindex $seeds end]) within +/-[expr {$tol*100}]% of nominal $key [format %.4g $nom], sigma/mean [format %.2f%% [expr {100*$sigma/$mean}]]$more"
