# Monte Carlo summary: yield of runs whose figure stays within +/-TOL of the no-mismatch
# value at the same corner.  usage: tclsh flow/mc.tcl BLOCK MCBENCH NOMBENCH CORNER KEY TOL
source [file join [file dirname [info script]] common.tcl]
lassign $argv block mcb nomb cname key tol
set nom [dict get [read_meas $::root/run/$block/$nomb/$cname/meas.txt] $key]
set vals {}
foreach line [split [slurp $::root/run/$block/$mcb/$cname/mc_runs.dat] \n] {
    if {[regexp {^\s*#} $line] || [llength $line] < 2} continue
    lappend vals [lindex $line 1]
}
set n [llength $vals]
if {$n == 0} { puts "mc $block: no runs"; exit 1 }
set good 0; set sum 0.0; set sq 0.0
foreach v $vals {
    if {![string is double -strict $v]} continue
    if {abs($v/$nom - 1.0) <= $tol} { incr good }
    set sum [expr {$sum + $v}]; set sq [expr {$sq + $v*$v}]
}
set mean [expr {$sum/$n}]
set sigma [expr {sqrt(max(0.0, $sq/$n - $mean*$mean))}]
set out "mc_yield [expr {double($good)/$n}]\nmc_runs $n\n${key}_mean $mean\n${key}_sigma_rel [expr {$sigma/$mean}]\n${key}_nominal $nom\n"
spit $::root/run/$block/$mcb/mc/meas.txt $out
puts "mc $block $cname: $good/$n runs within +/-[expr {$tol*100}]% of nominal $key [format %.4g $nom], sigma/mean [format %.2f%% [expr {100*$sigma/$mean}]]"
