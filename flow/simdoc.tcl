# docs/simulators.md and its PNG plots: the five floating immittance simulators (blocks/sims.tsv) from
# their results in run/ (benches sim_z, sim_tune, sim_osc, sim_sw, sim_paper, sim_mc through flow/sim.tcl).
# usage: tclsh flow/simdoc.tcl ?-out DIR?        (default docs/)
# Reads run/ only and runs no simulator: a corner, bench or Monte Carlo not in run/ is said so in the
# doc, never filled in, and each file it lacked is printed; a meas.txt it cannot read fails it.
# Exits 1 when no simulator has a sim_z result at all (or gnuplot is missing).
# The doc names the make target whose runs it read (make or make test, told by the corners run and the
# Monte Carlo's run count), and each table and plot the run folders its figures come from.
# flow/sim.tcl: the simulators' table (sims), common.tcl and dft.tcl
source [file join [file dirname [info script]] sim.tcl]
set out $::root/docs
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -out { set out [lindex $argv [incr i]] }
        default { set out "" }
    }
    if {$out eq ""} { puts stderr "usage: tclsh flow/simdoc.tcl ?-out DIR?"; exit 2 }
}
set out [file normalize $out]
set run $::root/run
set warnings {}; set unread 0

# ---------------------------------------------------------------- numbers and tables
# engineering form as flow/datasheet.tcl; compound units (Ohm.s2, F.s) stay plain, a prefix there misleads
proc eng {v unit} {
    if {![string is double -strict $v]} { return $v }
    if {$unit in {% dB deg} || [string match *.* $unit]} { return [string trim [format "%.4g %s" $v $unit]] }
    if {$unit in {fraction 1 count -} || $v == 0} { return [format %.4g $v] }
    foreach {m p} {1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f} {
        if {abs($v) >= $m*0.9995} { return [format "%.4g %s%s" [expr {$v/$m}] $p $unit] }
    }
    return [format "%.3g %s" $v $unit]
}
# KEY of dict D in engineering form, "-" when absent
proc val {d key unit} { expr {[dict exists $d $key] ? [eng [dict get $d $key] $unit] : "-"} }
proc dget {d key def} { expr {[dict exists $d $key] ? [dict get $d $key] : $def} }
proc note {msg} { lappend ::warnings $msg; puts "simdoc: $msg" }
proc mdrow {cells} { return "| [join [lmap c $cells { string map {| \\|} $c }] { | }] |\n" }
proc mdhead {cells} { return "[mdrow $cells][mdrow [lrepeat [llength $cells] ---]]" }

# ---------------------------------------------------------------- reading run/
# meas.txt of BLOCK/BENCH/CORNER -> dict, {} when that bench did not run there (noted); one that
# cannot be read fails the doc
proc M {b bench k} {
    set f $::run/$b/$bench/$k/meas.txt
    if {![file exists $f]} { missing $f; return {} }
    if {[catch {read_meas $f} d]} { puts "simdoc: cannot read $f: $d"; incr ::unread; return {} }
    return $d
}
# the ideal's ingredients, written as comments in sim_z's meas.txt (# G .. cin .., # val_id, # icell)
proc zcomments {b k} {
    set d {}
    foreach line [split [slurp $::run/$b/sim_z/$k/meas.txt] \n] {
        if {[regexp {^#\s*(G|val_id|icell)\s} $line]} { foreach {n v} [lrange $line 1 end] { dict set d $n $v } }
    }
    return $d
}
# corners (table order) where BLOCK's sim_z left its sweep, its ideal and its figures
proc zcorners {b} {
    lmap k $::all_corners {
        set d $::run/$b/sim_z/$k
        set gone [lmap f {z_dense.dat ideal.txt meas.txt} { expr {[file exists $d/$f] ? [continue] : "$d/$f"} }]
        foreach f $gone { missing $f }
        expr {![llength $gone] ? $k : [continue]}
    }
}
proc ideal {b k} { lassign [slurp $::run/$b/sim_z/$k/ideal.txt] - kid - zp - f0; return [list $kid $zp $f0] }
proc zwave {b k} { set f $::run/$b/sim_z/$k/z_dense.dat; return [list [read_wave $f] $f] }
# rows of a file with # comments -> list of numeric rows of at least N fields
proc rows {f n} {
    set r {}
    foreach line [split [slurp $f] \n] {
        if {[regexp {^\s*#} $line] || [llength $line] < $n || ![string is double -strict [lindex $line 0]]} continue
        lappend r $line
    }
    return $r
}
# a spec/spec.tsv row's column, "-" when the row is not there
proc specval {id col} { if {[catch {spectab::row $id} r]} { return - }; return [dict get $r $col] }

# ---------------------------------------------------------------- gnuplot
if {[catch {exec gnuplot --version}]} { puts stderr "simdoc: gnuplot missing (apt-get install gnuplot-nox)"; exit 1 }
set term [expr {[catch {exec gnuplot -e "set terminal pngcairo" 2>@1}] ? "png" : "pngcairo"}]
# one colour a corner, the same in every plot
proc colour {k} {
    set c {#1f77b4 #d62728 #2ca02c #ff7f0e #9467bd #8c564b}
    return [lindex $c [expr {[lsearch -exact $::all_corners $k] % [llength $c]}]]
}
proc gp_head {png title} {
    set font [expr {$::term eq "pngcairo" ? "font ',10' " : ""}]
    return "set terminal $::term size 800,500 ${font}noenhanced\nset output '$png'\nset grid\nset title '[string map {' ''} $title]'\n"
}
# a gnuplot datablock from lists of equal length (the data goes in the script: no file in run/)
proc datablock {name args} {
    set s "\$$name << EOD\n"
    for {set i 0} {$i < [llength [lindex $args 0]]} {incr i} { append s [join [lmap c $args { lindex $c $i }]] \n }
    return "${s}EOD\n"
}
# the decade about f0 shaded, f0 dotted; log frequency axis with SI ticks
proc fax {f0} {
    set s "set logscale x\nset format x '%.0s%c'\nset xlabel 'f (Hz)'\n"
    append s "set object 1 rect from first [expr {$f0/sqrt(10)}], graph 0 to first [expr {$f0*sqrt(10)}], graph 1 behind fc rgb '#ececec' fs solid noborder\n"
    append s "set arrow 1 from first $f0, graph 0 to first $f0, graph 1 nohead dt 3 lc rgb '#606060'\n"
}
# run a script; on failure no half-made PNG is left behind (PNG: the script's output)
proc gnuplot {script} {
    if {![catch {exec gnuplot << $script 2>@1} msg]} { return 1 }
    note "gnuplot failed: [string range [string trim $msg] 0 300]"
    if {[regexp -line {^set output '(.*)'$} $script -> png]} { file delete $png }
    return 0
}

# ---------------------------------------------------------------- plots of one simulator
# |Z_tr| solid and |Z_ideal| dashed at every corner KS, log-log
proc plot_zmag {b ks f0 png} {
    set s "[gp_head $png "$b: |Z_tr| (solid) and |Z_ideal| (dashed)"][fax $f0]set logscale y\nset format y '%.0s%c'\nset ylabel '|Z| (Ohm)'\nset key below\n"
    set pl {}
    foreach k $ks {
        lassign [zwave $b $k] w f
        append s [datablock z_$k [wave_col $w frequency $f] [wave_col $w mag(ztr) $f] [wave_col $w mag(zid) $f]]
        lappend pl "\$z_$k using 1:2 with lines lw 2 lc rgb '[colour $k]' title '$k'"
        lappend pl "\$z_$k using 1:3 with lines dt 2 lc rgb '[colour $k]' notitle"
    }
    gnuplot "${s}plot [join $pl ,]\n"
}
# phase of Z_tr, taken within +/-180 deg of the ideal's zp*90 (ngspice's cph may sit a turn away)
proc plot_phase {b ks f0 zp png} {
    set id [expr {90*$zp}]
    set s "[gp_head $png "$b: phase of Z_tr; ideal $id deg (dashed)"][fax $f0]set ylabel 'phase (deg)'\nset key below\n"
    set pl {}
    foreach k $ks {
        lassign [zwave $b $k] w f
        set ph [lmap p [wave_col $w ptr $f] { expr {$id + [wrapdeg [expr {$p - $id}]]} }]
        append s [datablock p_$k [wave_col $w frequency $f] $ph]
        lappend pl "\$p_$k using 1:2 with lines lw 2 lc rgb '[colour $k]' title '$k'"
    }
    lappend pl "$id with lines dt 2 lw 2 lc rgb 'black' title 'ideal'"
    gnuplot "${s}plot [join $pl ,]\n"
}
# deviation from the ideal: Z_tr at every corner, Z_flt and Z_gnd at corner KT; +/-1 dB dotted
proc plot_dev {b ks kt f0 png} {
    set s "[gp_head $png "$b: 20 log10 |Z/Z_ideal|; Z_flt, Z_gnd at $kt"][fax $f0]set ylabel 'deviation (dB), clipped to +/-20'\nset yrange \[-20<*:*<20\]\nset key below\n"
    set pl {}
    foreach k $ks {
        lassign [zwave $b $k] w f
        append s [datablock d_$k [wave_col $w frequency $f] [wave_col $w dtr $f] [wave_col $w dfl $f] [wave_col $w dgn $f]]
        lappend pl "\$d_$k using 1:2 with lines lw 2 lc rgb '[colour $k]' title 'Z_tr $k'"
    }
    lappend pl "\$d_$kt using 1:3 with lines dt 2 lw 2 lc rgb '[colour $kt]' title 'Z_flt $kt'"
    lappend pl "\$d_$kt using 1:4 with lines dt 4 lw 2 lc rgb '[colour $kt]' title 'Z_gnd $kt'"
    lappend pl "1 with lines dt 3 lc rgb 'black' title '+/-1 dB'" "-1 with lines dt 3 lc rgb 'black' notitle"
    gnuplot "${s}plot [join $pl ,]\n"
}
# element value and its ideal against the reference current, every corner with a tuning sweep
proc plot_tune {b ks unit png} {
    set s "[gp_head $png "$b: value (solid) and ideal (dashed) against bias"]set logscale xy\nset xlabel 'iref (uA)'\nset ylabel 'value ($unit)'\nset key below\n"
    # ticks at the swept currents: a log axis over less than a decade has hardly any of its own
    set ir [lmap x [rows $::run/$b/sim_tune/[lindex $ks 0]/tune.dat 5] { expr {[lindex $x 1]*1e6} }]
    append s "set xrange \[[expr {[lindex $ir 0]/1.1}]:[expr {[lindex $ir end]*1.1}]\]\nset xtics ([join [lmap x $ir { format %g $x }] ,])\n"
    set pl {}
    foreach k $ks {
        set r [rows $::run/$b/sim_tune/$k/tune.dat 5]
        append s [datablock t_$k [lmap x $r { expr {[lindex $x 1]*1e6} }] [lmap x $r { lindex $x 2 }] [lmap x $r { lindex $x 3 }]]
        lappend pl "\$t_$k using 1:2 with linespoints lw 2 pt 7 lc rgb '[colour $k]' title '$k'"
        lappend pl "\$t_$k using 1:3 with lines dt 2 lc rgb '[colour $k]' notitle"
    }
    gnuplot "${s}plot [join $pl ,]\n"
}
# Monte Carlo run by run: both values in % of the no-mismatch value, the tolerance dotted; the
# block's supply current on the right axis when the runs carry it (a run with a bad op shows there)
proc plot_mc {b mc nom tol kmc png} {
    set s "[gp_head $png "$b: Monte Carlo at $kmc, value at f0 run by run"]set xlabel 'seed'\nset ylabel 'value / no-mismatch value - 1 (%)'\nset key below\nset offsets 0.5, 0.5, 0, 0\n"
    set cols [list [dict get $mc seed]]
    foreach c {val val2} { lappend cols [lmap x [dict get $mc $c] { expr {100*($x/$nom - 1)} }] }
    set hasi [dict exists $mc idd]
    if {$hasi} { lappend cols [lmap x [dict get $mc idd] { expr {$x*1e6} }]; append s "set ytics nomirror\nset y2tics\nset y2label 'idd (uA)'\n" }
    append s [datablock mc {*}$cols]
    set t [expr {100*$tol}]
    set pl [list "\$mc using 1:2 with points pt 7 ps 1.2 title 'from |Z_tr|'" "\$mc using 1:3 with points pt 6 ps 1.2 title 'from the reactive part'"]
    if {$hasi} { lappend pl "\$mc using 1:4 axes x1y2 with points pt 2 lc rgb '#808080' title 'idd (right axis)'" }
    lappend pl "$t with lines dt 3 lc rgb 'black' title '+/-[format %g $t] %'" "-$t with lines dt 3 lc rgb 'black' notitle"
    gnuplot "${s}plot [join $pl ,]\n"
}
# mc_runs.dat -> dict column -> list, by the names of its header (# seed val val2 ...); runs
# without a number for val are left out
proc mc_read {f} {
    set d {}
    if {![file exists $f]} { missing $f; return $d }
    set names [regsub {^\s*#\s*} [lindex [split [slurp $f] \n] 0] ""]
    foreach n $names { dict set d $n {} }
    foreach x [rows $f [llength $names]] {
        if {![string is double -strict [lindex $x [lsearch $names val]]]} continue
        foreach n $names v $x { dict lappend d $n $v }
    }
    return $d
}
# the paper's transient: V across the element and the current out of b over the last NP periods
proc plot_paper {b k f np png} {
    set fn $::run/$b/sim_paper/$k/xc_paper.dat
    set w [read_wave $fn]
    set t [wave_col $w time $fn]; set t0 [expr {[lindex $t end] - $np/$f}]
    set tt {}; set va {}; set ib {}
    foreach x $t v [wave_col $w va $fn] i [wave_col $w ib $fn] {
        if {$x >= $t0} { lappend tt [expr {($x - $t0)*1e9}]; lappend va [expr {$v*1e3}]; lappend ib [expr {$i*1e6}] }
    }
    set s "[gp_head $png "$b at $k: the paper's transient, last $np periods"]set xlabel 't (ns)'\nset ylabel 'V(a) - V(b) (mV)'\nset y2label 'I out of b (uA)'\nset ytics nomirror\nset y2tics\nset key right top\n"
    append s [datablock pw $tt $va $ib]
    gnuplot "${s}plot \$pw using 1:2 with lines lw 2 title 'V across', \$pw using 1:3 axes x1y2 with lines lw 2 title 'I out of b (right axis)'\n"
}

# ---------------------------------------------------------------- the ideal element
proc pw {x p} { expr {$p == 1 ? $x : "$x^$p"} }
# the value's exponents from blocks/sims.tsv: C_n1, C_n2 (0 or 1) and G ("Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.2, equations 5-9)
proc exps {r} {
    dict with r {}
    set c1 [expr {$zp != 0 && $nc1 > 0}]; set c2 [expr {$zp != 0 && $nc2 > 0}]
    return [list $c1 $c2 [expr {$zp >= 0 ? $ge : -$ge}]]
}
# the ideal in words: R 1/G, L C_n1/G^2, C C_n1, FDNC C_n1 C_n2/G^3, FDNR C_n1 C_n2/G
proc formula {r} {
    lassign [exps $r] c1 c2 p
    set num [concat [expr {$c1 ? "C_n1" : ""}] [expr {$c2 ? "C_n2" : ""}] [expr {$p > 0 ? [pw G $p] : ""}]]
    set x [expr {[llength $num] ? [join $num " "] : 1}]
    if {$p < 0} { set x "$x/[pw G [expr {-$p}]]" }
    set zp [dict get $r zp]
    set z [expr {$zp == 0 ? "Z = X" : ($zp > 0 ? "Z = [pw (jw) $zp] X" : "Z = 1/([pw (jw) [expr {-$zp}]] X)")}]
    return "$z, X = $x ([dict get $r unit])"
}
# the ideal value again from the G and C_n the bench printed, against its val_id (a stale or mixed file shows)
proc ideal_check {b r k c} {
    lassign [exps $r] c1 c2 p
    if {![dict exists $c G] || ![dict exists $c val_id]} { note "$b $k: sim_z meas.txt lacks the G or val_id comment"; return }
    set x [expr {pow([dict get $c G], $p) * ($c1 ? [dict get $c Cn1] : 1) * ($c2 ? [dict get $c Cn2] : 1)}]
    if {abs($x/[dict get $c val_id] - 1) > 1e-3} { note "$b $k: val_id [dict get $c val_id] but G, C_n give [format %.6g $x]" }
}

# ---------------------------------------------------------------- sections of the doc
# the Monte Carlo run count of the summary (make mc) and how it compares with make's and make test's
proc mc_count {n} {
    set mc [spectab::mc]; set full [dict get $mc runs_full]; set ci [dict get $mc runs_ci]
    expr {$n == $full ? "$n runs: the full `make`'s count" : ($n == $ci ? "$n runs: `make test`'s count, not the full `make`'s $full" : "$n runs: neither the full `make`'s $full nor `make test`'s $ci")}
}
proc head {t ran} {
    set ks [lmap k $::all_corners { expr {$k in [concat {*}[dict values $ran]] ? $k : [continue]} }]
    set n {}
    foreach b [dict keys $t] { set m [M $b sim_mc mc]; if {[dict exists $m mc_runs]} { lappend n [expr {int([dict get $m mc_runs])}] } }
    set md "# Floating immittance simulators\n\nMade by \`make datasheet\` (flow/simdoc.tcl) from run/. "
    append md "The runs read: [made_by $ks $n]; each written by \`make sims\` (the Monte Carlo by \`make mc\`), parts of \`make\` and of \`make test\`. Under each table and plot, the run folders its figures come from; <corner> is the corner a value names. "

    append md "The five simulators of \"Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor\" (Section 2.2, Figures 3-7) as listed in blocks/sims.tsv, in transistors (blocks/sim_*), through the benches bench/sim_*.sp (flow/sim.tcl). Every number below is read from run/ and carries the corner it was simulated at; what is not in run/ is said so.\n\n"
    append md "- **Z_tr** = V(a) / I(out of b), terminal b held at the common mode: the element between its terminals (eq. 4 of \"Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor\", sec. 2.1: the series arm of the pi model; the terminals' shunts to ground, sec. 2.3, are left out). zdev_tr_db, the 1 dB band, the value and the phase at f0 are of Z_tr.\n"
    append md "- **Z_gnd** = V(a) / I(into a), b held: what a grounded use of terminal a sees, its shunt included. A floating element's current into a equals its current out of b, so it tracks its ideal as Z_gnd too; one that tracks it only as Z_tr is not floating.\n"
    append md "- **Z_flt** = (V(a) - V(b)) / I(into a), both terminals floating (driven +/-1/2 about the common mode): the shunts of both terminals included.\n"
    append md "- **Z_ideal** = (jw)^zp (C_n1 C_n2)^sign(zp) G^ge, \"Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor\", Section 2.2, equations 5-9, with G the cell's transconductance at f0 and C_n the total capacitance on each integrating node (its cap_cmim units plus one cell input and one cell output). G and the unit cap are measured at the same corner by a reference cell (biased as the block's first cell) and a reference unit cap, so the ideal moves with the corner and a deviation is the simulator's own error.\n\n"
    append md "zdev_db, the binding figure (rows sim_<X>_zdev of spec/spec.tsv), is the worse of Z_tr and Z_gnd: the worst |20 log10 |Z/Z_ideal|| of either over 11 points of the decade f0/sqrt(10) .. f0 sqrt(10) (shaded in the plots, f0 dotted). zdev_tr_db, zdev_gnd_db and zdev_flt_db are the same for Z_tr, Z_gnd and Z_flt alone (printed). The 1 dB band is of Z_tr alone: where |Z_tr| stays within 1 dB of the ideal around f0 on the dense sweep (10 kHz .. 100 MHz, 50 points a decade), its ends the first points outside.\n\n"
    append md "Corners (spec/corners.tsv) and the simulators with sim_z results there:\n\n[mdhead {corner MOS MIM VDD T sim_z}]"
    dict for {k d} [spectab::corners] {
        set bs [lmap b [dict keys $t] { expr {$k in [dict get $ran $b] ? $b : [continue]} }]
        append md [mdrow [list $k [dict get $d mos] [dict get $d cap] "[dict get $d vdd] V" "[dict get $d temp] C" [expr {[llength $bs] ? [join $bs {, }] : "not run"}]]]
    }
    return $md
}
# the binding figure at corner K: zdev_db, the worse of Z_tr and Z_gnd; "" (and a note) when sim_z did
# not run there, or its meas.txt lacks zdev_tr_db (a run from before zdev_db took Z_gnd: Z_tr alone) or
# its zdev_db is not the larger of zdev_tr_db and zdev_gnd_db
proc zbind {b k} {
    set d [M $b sim_z $k]
    if {![dict size $d]} { return "" }
    foreach key {zdev_db zdev_tr_db zdev_gnd_db} {
        if {![dict exists $d $key] || ![string is double -strict [dict get $d $key]]} {
            if {![info exists ::znoted($b,$k)]} { set ::znoted($b,$k) 1; note "$b $k: sim_z meas.txt has no number for $key (a run from before zdev_db became the worse of Z_tr and Z_gnd?): not reported as the binding figure" }
            return ""
        }
    }
    set z [dict get $d zdev_db]; set w [expr {max([dict get $d zdev_tr_db], [dict get $d zdev_gnd_db])}]
    # meas.txt carries 6 digits
    if {abs($z - $w) > 1e-5*abs($w) + 1e-9} {
        if {![info exists ::znoted($b,$k)]} { set ::znoted($b,$k) 1; note "$b $k: zdev_db $z is not the worse of zdev_tr_db and zdev_gnd_db ($w): not reported as the binding figure" }
        return ""
    }
    return $z
}
# KEY's range over corners KS, "-" where none ran
proc zrange {b ks key} {
    set v [lmap k $ks { set d [M $b sim_z $k]; expr {[dict exists $d $key] ? [dict get $d $key] : [continue]} }]
    if {![llength $v]} { return - }
    set lo [tcl::mathfunc::min {*}$v]; set hi [tcl::mathfunc::max {*}$v]
    return [expr {$lo == $hi ? [eng $lo dB] : "[format %.4g $lo] .. [eng $hi dB]"}]
}
# a spec row's corners column as a list (all: every corner of spec/corners.tsv)
proc row_corners {c} { expr {$c eq "all" ? $::all_corners : [split $c ,]} }
# one line per simulator: the binding zdev_db at every corner run, Z_tr, Z_gnd, Z_flt alone beside it
# (their range over the corners run), against the binding row at each of its corners
proc summary {t ran} {
    set md "\n## Summary\n\nzdev_db is the binding figure, the worse of Z_tr and Z_gnd, at each corner run; beside it each of Z_tr, Z_gnd and Z_flt alone, its range over those corners.\n\n"
    append md [mdhead {simulator ideal {zdev_db, the worse of Z_tr and Z_gnd (corner)} {Z_tr alone} {Z_gnd alone} {Z_flt alone} {binding row}}]
    dict for {b r} $t {
        set ks [dict get $ran $b]
        set z [lmap k $ks { set v [zbind $b $k]; expr {"[expr {$v eq "" ? "-" : [eng $v dB]}] ($k)"} }]
        set zs [expr {[llength $z] ? [join $z {, }] : "not run"}]
        set rg [lmap key {zdev_tr_db zdev_gnd_db zdev_flt_db} { zrange $b $ks $key }]
        set id ${b}_zdev
        set lim [specval $id hi]
        if {![string is double -strict $lim]} { append md [mdrow [list $b [formula $r] $zs {*}$rg "no row $id"]]; continue }
        # every corner of the row: a corner not run or without the binding figure is not met
        set kb [row_corners [specval $id corners]]
        set past {}; set none {}
        foreach k $kb {
            set v [zbind $b $k]
            if {$v eq ""} { lappend none $k } elseif {$v > $lim} { lappend past $k }
        }
        set res "$id: <= $lim dB at [expr {[specval $id corners] eq "all" ? "every corner" : [specval $id corners]}], "
        if {![llength $past] && ![llength $none]} { append res "met" } else {
            set why {}
            if {[llength $past]} { lappend why "past at [join $past {, }]" }
            if {[llength $none]} { lappend why "no figure at [join $none {, }]" }
            append res "**not met** ([join $why {; }])"
        }
        append md [mdrow [list $b [formula $r] $zs {*}$rg $res]]
    }
    append md "\nFrom run/<simulator>/sim_z/<corner>/meas.txt (\`make sims\`).\n"
    return $md
}
# a table row of corner K: its cells, or "not run" when the bench left nothing there
proc crow {n k cells {why "not run"}} {
    if {![llength $cells]} { return [mdrow [concat $k [list $why] [lrepeat [expr {$n - 2}] -]]] }
    return [mdrow [concat $k $cells]]
}
# the ideal's ingredients at each corner
proc sec_ideal {b r ks} {
    set u [dict get $r unit]
    set md "\nThe ideal at each corner, from the reference cell and unit cap (run/$b/sim_z/<corner>/meas.txt):\n\n[mdhead {corner {cell bias} G C_n1 C_n2 {ideal value} f0}]"
    foreach k $::all_corners {
        if {$k ni $ks} { append md [crow 7 $k {}]; continue }
        set c [zcomments $b $k]
        ideal_check $b $r $k $c
        lassign [ideal $b $k] - - f0
        set cn [lmap n {Cn1 Cn2} nc {nc1 nc2} { expr {[dict get $r $nc] > 0 ? [val $c $n F] : "- (no node)"} }]
        append md [crow 7 $k [list [val $c icell A] [val $c G S] {*}$cn [val $c val_id $u] [eng $f0 Hz]]]
    }
    return $md
}
# 1 dB band of Z_tr at corner K; an end at the sweep's edge is a bound only
proc band {b k d} {
    if {![dict exists $d f1db_lo] || ![dict exists $d f1db_hi]} { return - }
    lassign [zwave $b $k] w f
    set fr [wave_col $w frequency $f]
    set lo [dict get $d f1db_lo]; set hi [dict get $d f1db_hi]
    set l [expr {$lo <= [lindex $fr 0]*1.0001 ? "<= [eng $lo Hz]" : [eng $lo Hz]}]
    set h [expr {$hi >= [lindex $fr end]*0.9999 ? ">= [eng $hi Hz]" : [eng $hi Hz]}]
    return "$l .. $h"
}
# the impedance figures at each corner
proc sec_zfig {b r ks} {
    set u [dict get $r unit]
    set md "\n[mdhead {corner {zdev_db, the worse of Z_tr and Z_gnd} {zdev_tr_db} {zdev_gnd_db} {zdev_flt_db} {1 dB band of Z_tr} {value at f0} {ideal} {value/ideal - 1} {phase error at f0} flt_db csh_a idd}]"
    foreach k $::all_corners {
        if {$k ni $ks} { append md [crow 13 $k {}]; continue }
        set d [M $b sim_z $k]; set c [zcomments $b $k]
        set rel [expr {[dict exists $d val_f0] && [dict exists $c val_id] ? [format "%+.2f %%" [expr {100*([dict get $d val_f0]/[dict get $c val_id] - 1)}]] : "-"}]
        set zb [zbind $b $k]
        append md [crow 13 $k [list [expr {$zb eq "" ? "-" : [eng $zb dB]}] [val $d zdev_tr_db dB] [val $d zdev_gnd_db dB] [val $d zdev_flt_db dB] [band $b $k $d] \
            [val $d val_f0 $u] [val $c val_id $u] $rel [val $d ph_err_f0 deg] [val $d flt_db dB] [val $d csh_a F] [val $d idd A]]]
    }
    append md "\nflt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/$b/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (\`make sims\`).\n"
    return $md
}
# stability after a kick and the element at its milestone swing
proc sec_stab {b r} {
    set md "\nStability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):\n\n"
    append md [mdhead {corner {osc (growing rings)} {ring_db late/early} {swing vsw} {thd_sw_pct} {zerr_sw_db}}]
    foreach k $::all_corners {
        # the large-signal bench runs only where blocks/sims.tsv gives one (large = yes)
        set o [M $b sim_osc $k]; set w [expr {[dget $r large ""] eq "yes" ? [M $b sim_sw $k] : {}}]
        if {![dict size $o] && ![dict size $w]} { append md [crow 6 $k {}]; continue }
        set oc [expr {[dict size $o] ? [list [val $o osc count] [val $o ring_db dB]] : {{sim_osc not run} -}}]
        set wc [expr {[dict size $w] ? [list [val $w vsw V] [val $w thd_sw_pct %] [val $w zerr_sw_db dB]] : {{sim_sw not run} - -}}]
        append md [crow 6 $k [concat $oc $wc]]
    }
    # an element that rings up with its terminals held has no large-signal bench (blocks/sims.tsv)
    append md "\nFrom run/$b/sim_osc/<corner>/meas.txt[expr {[dget $r large ""] eq "yes" ? " and run/$b/sim_sw/<corner>/meas.txt" : ""}] (\`make sims\`).\n"
    if {[dget $r large ""] ne "yes"} { append md "\nblocks/sims.tsv gives $b no large-signal bench (column large = no: no steady state at large signal with its terminals held; its rival's loop holds it).\n" }
    if {[dget $r second ""] eq "rev"} { append md "\nIts .ac figures are checked by an .ac with the drive reversed (column second = rev: its .tran runs away with the terminals held).\n" }
    return $md
}
# tuning: the plot and the figures of each corner with a sweep
proc sec_tune {b r} {
    set u [dict get $r unit]
    set ks {}
    foreach k $::all_corners {
        set f $::run/$b/sim_tune/$k/tune.dat
        if {![file exists $f]} { missing $f } elseif {[llength [rows $f 5]]} { lappend ks $k }
    }
    set md "\n### Tuning\n\n"
    if {![llength $ks]} { return "${md}Not run at any corner (no run/$b/sim_tune/*/tune.dat).\n" }
    if {[plot_tune $b $ks $u $::out/${b}_tune.png]} { append md "!\[$b: element value (solid) and ideal (dashed) against the reference current, every corner run\](${b}_tune.png)\n\n" }
    append md "Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.\n\n"
    append md [mdhead {corner biases {value, lowest bias} {value, highest bias} span {ideal span} reversals {worst value/ideal - 1}}]
    foreach k $::all_corners {
        if {$k ni $ks} { append md [crow 8 $k {}]; continue }
        set rs [rows $::run/$b/sim_tune/$k/tune.dat 5]; set d [M $b sim_tune $k]
        set bi "[lindex $rs 0 0]x .. [lindex $rs end 0]x ([eng [lindex $rs 0 1] A] .. [eng [lindex $rs end 1] A])"
        set isp [format %.4g [expr {[lindex $rs 0 3]/[lindex $rs end 3]}]]
        append md [crow 8 $k [list $bi [val $d val_lo $u] [val $d val_hi $u] [val $d tune_span 1] $isp [val $d tune_rev count] [val $d tune_dev_pct %]]]
    }
    append md "\nFrom run/$b/sim_tune/<corner>/meas.txt and tune.dat there (\`make sims\`).\n"
    return $md
}
# Monte Carlo: the summary flow/mc.tcl wrote, its runs, and a run-by-run plot
proc sec_mc {b r} {
    set kmc [dict get [spectab::mc] corner]
    set m [M $b sim_mc mc]; set rf $::run/$b/sim_mc/$kmc/mc_runs.dat
    set mc [mc_read $rf]; set n [llength [dget $mc seed {}]]
    set md "\n### Monte Carlo\n\n"
    if {![dict size $m] && !$n} { return "${md}Not run (no run/$b/sim_mc/).\n" }
    set u [dict get $r unit]
    if {[dict exists $m mc_yield]} {
        append md "Mismatch only, at $kmc, [val $m mc_runs count] runs (seeds [val $m mc_seed_first count]..[val $m mc_seed_last count]): value at f0 from |Z_tr| mean [val $m val_f0_mean $u], "
        append md "sigma/mean [expr {[dict exists $m val_f0_sigma_rel] ? [format "%.2f %%" [expr {100*[dict get $m val_f0_sigma_rel]}]] : "-"}], "
        append md "yield within +/-[expr {[dict exists $m mc_tol] ? [format %g [expr {100*[dict get $m mc_tol]}]] : "?"}] % of the no-mismatch [val $m val_f0_nominal $u] ($kmc): [val $m mc_yield fraction].\n"
        append md "\nFrom run/$b/sim_mc/mc/meas.txt and its runs, run/$b/sim_mc/$kmc/mc_runs.dat (\`make mc\`)[expr {[dict exists $m mc_runs] ? "; [mc_count [expr {int([dict get $m mc_runs])}]]" : ""}].\n"
    } else { append md "No summary (run/$b/sim_mc/mc/meas.txt missing or incomplete): $n runs in run/$b/sim_mc/$kmc/mc_runs.dat, not summed up here.\n" }
    if {[dict exists $m mc_runs] && $n != [dict get $m mc_runs]} {
        note "$b: Monte Carlo summary says [dict get $m mc_runs] runs, mc_runs.dat holds $n"
        append md "\n**The summary names [dict get $m mc_runs] runs, run/$b/sim_mc/$kmc/mc_runs.dat holds $n: one of them is stale.**\n"
    }
    return "$md[mc_plot $b $kmc $m $mc $n]"
}
# the run-by-run plot against the no-mismatch value (the summary's, else sim_z's at the MC corner)
proc mc_plot {b kmc m mc n} {
    if {!$n} { return "\nNo runs in run/$b/sim_mc/$kmc/mc_runs.dat.\n" }
    set nom [expr {[dict exists $m val_f0_nominal] ? [dict get $m val_f0_nominal] : [dget [M $b sim_z $kmc] val_f0 ""]}]
    if {$nom eq ""} { return "\n$n runs, but no no-mismatch value at $kmc to plot them against.\n" }
    set tol [expr {[dict exists $m mc_tol] ? [dict get $m mc_tol] : [dget [spectab::mc] ${b}_val_f0_tol 0.1]}]
    if {![plot_mc $b $mc $nom $tol $kmc $::out/${b}_mc.png]} { return "" }
    set i [expr {[dict exists $mc idd] ? ", the block's supply current on the right axis" : ""}]
    return "\n!\[$b: Monte Carlo at $kmc, each run's value at f0 against the no-mismatch value, from |Z_tr| (filled) and from the reactive part (open), the tolerance dotted$i\](${b}_mc.png)\n"
}
# the transient of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor" (Section 3) (sim_L, sim_C): the waveform and the measured figures beside the paper's
proc sec_paper {b r} {
    if {[dict get $r paper] eq "-"} { return "" }
    lassign [split [dict get $r paper] ,] amp f mult
    set md "\n### The paper's transient\n\n\"Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor\", Section 3: a sine of [eng $amp V] peak at [eng $f Hz] across the element (b held), the current out of b, at ${mult}x the nominal reference current (blocks/sims.tsv). Figures from the fundamentals of the last periods; the paper's as spec/spec.tsv states them (column specification).\n\n"
    # make runs it at the typical corner (noted when missing there); any other corner run is shown too
    M $b sim_paper $::typ_corner
    set ks [lmap k $::all_corners { expr {[file exists $::run/$b/sim_paper/$k/meas.txt] && [dict exists [M $b sim_paper $k] i_3m] ? $k : [continue]} }]
    if {![llength $ks]} { return "${md}Not run, or no figures yet (no i_3m in run/$b/sim_paper/*/meas.txt).\n" }
    set kp [expr {$::typ_corner in $ks ? $::typ_corner : [lindex $ks 0]}]
    if {![file exists $::run/$b/sim_paper/$kp/xc_paper.dat]} { missing $::run/$b/sim_paper/$kp/xc_paper.dat }
    if {[file exists $::run/$b/sim_paper/$kp/xc_paper.dat] && [plot_paper $b $kp $f 3 $::out/${b}_paper.png]} {
        append md "!\[$b at $kp: voltage across the element (left axis) and current out of b (right axis), last 3 periods\](${b}_paper.png)\n\n"
    }
    append md [mdhead [concat figure [lmap k $ks { expr {"measured ($k)"} }] {{the paper (spec/spec.tsv)}}]]
    set u [dict get $r unit]
    foreach {lbl key unit row} [list "reference current" iref_3m A - "current amplitude" i_3m A ${b}_i3m \
            "phase of V over I (ideal [expr {90*[dict get $r zp]}] deg)" phase_3m deg ${b}_phase3m "element value from |V/I|" val_3m $u ${b}_val3m] {
        set p [expr {$row eq "-" ? "-" : [specval $row specification]}]
        append md [mdrow [concat [list $lbl] [lmap k $ks { val [M $b sim_paper $k] $key $unit }] [list [expr {$p eq "-" ? "not stated" : $p}]]]]
    }
    append md [mdrow [concat [list "ideal value at ${mult}x (sim_tune, 2.2 MHz)"] [lmap k $ks { tune_ideal $b $k $mult $u }] [list -]]]
    append md "\nFrom run/$b/sim_paper/<corner>/meas.txt and xc_paper.dat there, the ideal from run/$b/sim_tune/<corner>/tune.dat (\`make sims\`).\n"
}
# the ideal value at bias multiple MULT from corner K's tuning sweep, "-" when not swept there
proc tune_ideal {b k mult u} {
    set f $::run/$b/sim_tune/$k/tune.dat
    if {![file exists $f]} { missing $f; return - }
    foreach x [rows $f 5] { if {abs([lindex $x 0] - $mult) < 1e-9} { return [eng [lindex $x 3] $u] } }
    return -
}
# the impedance plots of one simulator over the corners KS
proc sec_zplots {b ks} {
    lassign [ideal $b [lindex $ks 0]] - zp f0
    foreach k $ks { if {[lindex [ideal $b $k] 2] != $f0} { note "$b: f0 [lindex [ideal $b $k] 2] at $k, [lindex $ks 0] has $f0" } }
    set kt [expr {$::typ_corner in $ks ? $::typ_corner : [lindex $ks 0]}]
    set md ""
    if {[plot_zmag $b $ks $f0 $::out/${b}_zmag.png]} { append md "!\[$b: |Z_tr| (solid) and |Z_ideal| (dashed) at every corner run; the decade about f0 shaded\](${b}_zmag.png)\n\n" }
    if {[plot_phase $b $ks $f0 $zp $::out/${b}_phase.png]} { append md "!\[$b: phase of Z_tr at every corner run and the ideal's [expr {90*$zp}] deg\](${b}_phase.png)\n\n" }
    if {[plot_dev $b $ks $kt $f0 $::out/${b}_dev.png]} { append md "!\[$b: deviation of |Z_tr| from the ideal at every corner run, of |Z_flt| (dashed) and |Z_gnd| (dash-dot) at $kt; +/-1 dB dotted\](${b}_dev.png)\n\n" }
    if {$md ne ""} { append md "The plots from run/$b/sim_z/<corner>/z_dense.dat (\`make sims\`).\n\n" }
    return $md
}
proc sec_block {b r ks} {
    set md "\n## $b: [formula $r]\n\n"
    set miss [lmap k $::all_corners { expr {$k in $ks ? [continue] : $k} }]
    if {![llength $ks]} {
        append md "No sim_z results at any corner (run/$b/sim_z/): no impedance plots or figures.\n"
    } else {
        append md "sim_z run at [join $ks {, }]; [expr {[llength $miss] ? "not run at [join $miss {, }]" : "every corner run"}].\n\n"
        append md "### Impedance\n\n[sec_zplots $b $ks][string trimleft [sec_ideal $b $r $ks]][sec_zfig $b $r $ks]"
    }
    return "$md[sec_stab $b $r][sec_tune $b $r][sec_mc $b $r][sec_paper $b $r]"
}

# ---------------------------------------------------------------- main
set t [sims]
set ran {}
dict for {b r} $t { dict set ran $b [zcorners $b] }
if {![llength [concat {*}[dict values $ran]]]} {
    puts stderr "simdoc: no sim_z results in run/ (run/<simulator>/sim_z/<corner>/ with meas.txt, ideal.txt, z_dense.dat) for any of [join [dict keys $t] {, }]"
    exit 1
}
file mkdir $out
set md "[head $t $ran][summary $t $ran]"
dict for {b r} $t { append md [sec_block $b $r [dict get $ran $b]] }
if {[llength $warnings]} { append md "\n## Inconsistencies found in run/\n\n[join [lmap w $warnings { expr {"- $w"} }] \n]\n" }
spit $out/simulators.md $md
missing_report simdoc
puts "simdoc: $out/simulators.md and [llength [glob -nocomplain -directory $out sim_*.png]] plots ([llength $warnings] inconsistencies)"
if {$unread} { puts "simdoc: $unread meas.txt files could not be read"; exit 1 }
