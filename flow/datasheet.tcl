# Datasheets from the results: docs/integ_datasheet.md (gm and integ, pre- and post-layout,
# min/typ/max over the corners run, limit, pass/fail), docs/hand_sizing.md, PNG plots.
# usage: tclsh flow/datasheet.tcl ?OUTDIR?   (default docs)
source [file join [file dirname [info script]] common.tcl]
set out [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "$::root/docs"}]]
file mkdir $out
set run $::root/run
set hand [read_meas $run/hand/hand/tt_1v2/meas.txt]

proc eng {v unit} {
    if {![string is double -strict $v]} { return $v }
    if {$unit eq "m2"} { return [format "%.4g m" [expr {$v*1e6}]] }   ;# shown as mm2
    if {$unit in {% dB deg fraction - ""} || $v == 0} { return [format %.4g $v] }
    foreach {m p} {1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p} {
        if {abs($v) >= $m*0.9995} { return [format "%.4g %s" [expr {$v/$m}] $p] }
    }
    return [format %.3g $v]
}
proc bound {b} {
    global hand
    if {[regexp {^hand:(\w+)\*(\S+)$} $b -> k f]} { return [expr {[dict get $hand $k]*$f}] }
    return $b
}
# measured value of KEY for BLOCK at CORNER, from whichever bench holds it
proc meas {block corner key} {
    foreach f [glob -nocomplain $::run/$block/*/$corner/meas.txt] {
        set d [read_meas $f]
        if {[dict exists $d $key]} { return [dict get $d $key] }
    }
    return ""
}
set rows {}
foreach line [split [slurp $::root/spec/spec.tsv] \n] {
    if {$line eq "" || [string index $line 0] eq "#" || [string match "id\t*" $line]} continue
    set c [split $line \t]
    if {[lindex $c 1] ni {gm integ integ_pex}} continue
    lappend rows $c
}
set unmet {}
foreach line [lrange [split [slurp $::root/spec/unmet.tsv] \n] 1 end] { if {$line ne ""} { lappend unmet [lindex [split $line \t] 0] } }

set md "# integ and gm datasheet\n\nMade by \`make datasheet\` (flow/datasheet.tcl) from run/ on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. "
append md "Bias as the hand sizing picked it: I0 = [eng [dict get $hand I0_hand] A]A from the reference pin; V+ and V- at VDD/2.\n"
append md "Corners: MOS tt/ss/ff at 1.2 V and 1.08 V, the MIM corner paired (ss with cap_wcs, ff with cap_bcs), 27 C.\n\n"
append md "| row | figure | corners run | min | typ (tt 1.2 V) | max | limit | brief | result |\n|---|---|---|---|---|---|---|---|---|\n"
foreach c $rows {
    lassign $c id block kind figure key corners unit brief lo hi reason
    set cl [expr {$corners eq "all" ? $::all_corners : [split $corners ,]}]
    set vals {}; set cr {}
    foreach k $cl {
        set v [meas $block $k $key]
        if {$v ne ""} { lappend vals $v; lappend cr $k }
    }
    set lob [bound $lo]; set hib [bound $hi]
    set unit [expr {$unit in {1 - fraction} ? "" : $unit}]
    set lim [expr {$lo eq "-" && $hi eq "-" ? "-" : "[expr {$lo eq "-" ? "" : "[eng $lob $unit]$unit"}] .. [expr {$hi eq "-" ? "" : "[eng $hib $unit]$unit"}]"}]
    if {![llength $vals]} {
        append md "| $id | $figure | - | - | - | - | $lim | $brief | not measured |\n"; continue
    }
    set mn [tcl::mathfunc::min {*}$vals]; set mx [tcl::mathfunc::max {*}$vals]
    set typ [meas $block tt_1v2 $key]
    set ok 1
    foreach v $vals { if {($lo ne "-" && $v < $lob) || ($hi ne "-" && $v > $hib)} { set ok 0 } }
    set res [expr {$lim eq "-" ? "printed" : ($ok ? "pass" : "FAIL")}]
    if {$id in $unmet} { set res "unmet (on the list)" }
    append md "| $id | $figure | [llength $cr] | [eng $mn $unit]$unit | [eng $typ $unit]$unit | [eng $mx $unit]$unit | $lim | $brief | $res |\n"
}
# Monte Carlo
set mcf $run/integ/integ_mc/mc/meas.txt
if {[file exists $mcf]} {
    set m [read_meas $mcf]
    append md "\nMonte Carlo (mismatch, ss 1.08 V, fixed seeds 1..[dict get $m mc_runs]): f_u mean [eng [dict get $m fu_mean] Hz]Hz, sigma/mean [format %.2f [expr {100*[dict get $m fu_sigma_rel]}]] %, "
    append md "yield within +/-10 % of the no-mismatch [eng [dict get $m fu_nominal] Hz]Hz: [format %.3g [dict get $m mc_yield]].\n"
}
# sign-off
append md "\n## Sign-off of the integ layout\n\n| step | verdict |\n|---|---|\n"
foreach s {drc lvs ring conn pex} {
    set f $run/integ/layout/good/$s.out
    set v "not run"
    if {[file exists $f]} { foreach l [split [slurp $f] \n] { if {[regexp {^(DRC|LVS|RING|CONN|PEX) } $l]} { set v $l } } }
    append md "| $s | $v |\n"
}
append md "\nPlanted faults (each must be caught):\n\n| fault | verdict |\n|---|---|\n"
foreach f [lsort [glob -nocomplain -directory $run/integ/layout -tails -type d *]] {
    if {$f eq "good"} continue
    set v ""
    foreach s {drc lvs ring conn pex fault} {
        set o $run/integ/layout/$f/$s.out
        if {[file exists $o]} { foreach l [split [slurp $o] \n] { if {[regexp {^(DRC|LVS|RING|CONN|FAULT) } $l]} { append v "[string map [list $::root/ {}] $l]; " } } }
    }
    if {$v ne ""} { append md "| $f | [string trimright $v {; }] |\n" }
}
# plots
set gp "set terminal pngcairo size 800,520 font ',10' noenhanced\n"
if {[catch {exec gnuplot --version}]} { puts "datasheet: gnuplot missing (apt-get install gnuplot-nox)"; exit 1 }
set bode {}
foreach {lbl f} [list "schematic" $run/integ/integ_ac/tt_1v2/bode.dat "extracted layout" $run/integ_pex/integ_ac/tt_1v2/bode.dat] {
    if {[file exists $f]} { lappend bode $lbl $f }
}
if {[llength $bode]} {
    set p "${gp}set output '$out/integ_bode.png'\nset multiplot layout 2,1 title 'integ, tt 1.2 V'\nset logscale x\nset grid\nset ylabel '|out/in| (dB)'\n"
    set pl {}; foreach {l f} $bode { lappend pl "'$f' using 1:(20*log10(\$2)) with lines title '$l'" }
    append p "plot [join $pl ,]\nset ylabel 'phase (deg)'\nset xlabel 'f (Hz)'\n"
    set pl {}; foreach {l f} $bode { lappend pl "'$f' using 1:4 with lines title '$l'" }
    append p "plot [join $pl ,]\nunset multiplot\n"
    spit $run/plots/bode.gp $p; exec gnuplot $run/plots/bode.gp
    append md "\n## Bode plot\n\n!\[integ Bode plot\](integ_bode.png)\n"
}
set pl {}
foreach k $::all_corners {
    set f $run/gm/gm_tune/$k/gm_tune.dat
    if {[file exists $f]} { lappend pl "'$f' using (\$1*1e6):(\$2*1e6) with linespoints title '$k'" }
}
lappend pl "'$run/hand/hand_G.dat' using (\$1*1e6):(\$2*1e6) with lines dashtype 2 lw 2 title 'hand (EKV)'"
spit $run/plots/gm.gp "${gp}set output '$out/gm_tune.png'\nset grid\nset xlabel 'I0 (uA)'\nset ylabel 'G (uS)'\nset key left top\nplot [join $pl ,]\n"
exec gnuplot $run/plots/gm.gp
append md "\n## gm against bias\n\n!\[G against I0 at every corner run, with the hand model\](gm_tune.png)\n"
append md "\n## Unmet list (binding and issue rows not yet met)\n\n"
foreach line [lrange [split [slurp $::root/spec/unmet.tsv] \n] 1 end] { if {$line ne ""} { append md "- [string map {\t { : }} $line]\n" } }
spit $out/integ_datasheet.md $md
file copy -force $run/hand/hand_sizing.md $out/hand_sizing.md
puts "datasheet: $out/integ_datasheet.md, integ_bode.png, gm_tune.png, hand_sizing.md"
