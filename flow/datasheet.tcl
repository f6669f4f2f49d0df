# Datasheets from the results: docs/gm_datasheet.md (the cell) and docs/integ_datasheet.md (integ
# and the extracted integ): min, typ and max over the corners run, each with the corner it came
# from, limit, pass/fail; docs/hand_sizing.md and PNG plots (gnuplot).
# usage: tclsh flow/datasheet.tcl ?-out DIR? ?-noplots?     (default docs/, with plots)
#        tclsh flow/datasheet.tcl -limits                    print "id<TAB>limit" as written here
# Every number comes from run/ as it is now: a row whose corners were not run says so, and the
# Monte Carlo line is the summary of the run in run/ (tests/datasheet_check.tcl holds both). Each
# sheet names the make target whose runs it read (make or make test, told by the corners run and the
# Monte Carlo's run count), and each table and plot the run folders its figures come from.
source [file join [file dirname [info script]] common.tcl]
set out $::root/docs; set plots 1; set limits_only 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -out     { set out [file normalize [lindex $argv [incr i]]] }
        -noplots { set plots 0 }
        -limits  { set limits_only 1 }
        default  { puts "datasheet: unknown option [lindex $argv $i]"; exit 2 }
    }
}
set run $::root/run
# the shared table procs (flow/sheet.tcl): numbers, limits, the head and the rows of a sheet
source [file join [file dirname [info script]] sheet.tcl]
interp alias {} eng {} sheet::eng
interp alias {} limit_text {} sheet::limit_text
set hand $sheet::hand; set hdes $sheet::hdes
set rows [lmap c $sheet::rows { expr {[lindex $c 1] in {gm integ integ_pex} ? $c : [continue]} }]
# ---------------------------------------------------------------- which runs a sheet was made from
# the make target a bench folder's runs come from (every one a part of make and of make test)
proc make_target {block bench} {
    if {$bench eq "layout_area"} { return "make signoff" }
    if {[string match *_mc $bench]} { return "make mc" }
    if {$block eq "integ_pex"} { return "make pex" }
    if {$block in {gm_q gm_n}} { return "make milestone" }
    return "make sim"
}
proc mc_runs_of {f} { expr {[file exists $f] && [dict exists [read_meas $f] mc_runs] ? [list [dict get [read_meas $f] mc_runs]] : {}} }
set madeby [made_by $sheet::ran [concat [mc_runs_of $run/integ/integ_mc/mc/meas.txt] [mc_runs_of $run/gm/gm_mc/mc/meas.txt]]]
set runs_line "The runs read: $madeby. Under each table and plot, the run folders its figures come from and the make target that writes them (each a part of `make` and of `make test`); <corner> is the corner a value names, mc the Monte Carlo's summary. The bias and the hand figures some limits are written in (fu_hand, idd_hand): run/hand/hand/$::typ_corner/ (`make hand`).\n\n"
# the sheet's head (flow/sheet.tcl) with the runs line after its first paragraph
proc head {title} {
    set h [sheet::head $title]
    set i [string first "\n\n" $h [string first "Made by" $h]]
    if {$i < 0} { return "$h$::runs_line" }
    return "[string range $h 0 [expr {$i + 1}]]$::runs_line[string range $h [expr {$i + 2}] end]"
}
if {$limits_only} {
    foreach c $rows { lassign $c id block kind figure key corners unit specification lo hi; puts "$id\t[limit_text $lo $hi $unit]" }
    exit 0
}
if {![dict size $hand] || ![dict exists $hdes I0_hand]} { puts "datasheet: no hand sizing in run/ (make hand)"; exit 1 }
file mkdir $out
set errors 0
set gmd [head "gm datasheet: the balanced class-AB transconductor"]
append gmd "Pins vdd vss inp inn outp outn iref; I(outp) = -I(outn) = G (V(inp) - V(inn)), G tuned by the current into iref. Design: cells/gm/README.md; the candidates weighed against it: docs/gm_candidates.md.\n\n"
append gmd [sheet::rows gm]
append gmd "\nWhere each row was read (run folder, the make target that writes it, its corners):\n\n[sheet::sources gm make_target]"
set md [head "integ datasheet: gm-C integrator on the gm cell"]
append md [sheet::rows {integ integ_pex}]
append md "\nWhere each row was read (run folder, the make target that writes it, its corners):\n\n[sheet::sources {integ integ_pex} make_target]"
# Monte Carlo: the summary of the run in run/, its seeds and tolerance as that run used them
set mcf $run/integ/integ_mc/mc/meas.txt
if {[file exists $mcf]} {
    set m [read_meas $mcf]
    set mcc [dict get [spectab::mc] corner]
    set nrun [llength [lmap l [split [slurp $run/integ/integ_mc/$mcc/mc_runs.dat] \n] { expr {[regexp {^\s*[0-9]} $l] ? $l : [continue]} }]]
    if {$nrun != [dict get $m mc_runs]} { puts "datasheet: Monte Carlo summary says [dict get $m mc_runs] runs, mc_runs.dat holds $nrun: stale summary"; incr errors }
    append md "\nMonte Carlo (mismatch, $mcc, [dict get $m mc_runs] runs, fixed seeds [dict get $m mc_seed_first]..[dict get $m mc_seed_last]): f_u mean [eng [dict get $m fu_mean] Hz], sigma/mean [format %.2f [expr {100*[dict get $m fu_sigma_rel]}]] %, "
    append md "yield within +/-[format %g [expr {100*[dict get $m mc_tol]}]] % of the no-mismatch [eng [dict get $m fu_nominal] Hz]: [format %.4g [dict get $m mc_yield]].\n"
    set full [dict get [spectab::mc] runs_full]; set ci [dict get [spectab::mc] runs_ci]
    set nm [dict get $m mc_runs]
    append md "From run/integ/integ_mc/mc/meas.txt, its runs in run/integ/integ_mc/$mcc/mc_runs.dat and the no-mismatch f_u in run/integ/integ_ac/$mcc/meas.txt (`make mc`); [expr {$nm == $full ? "$nm runs: the full `make`'s count" : ($nm == $ci ? "$nm runs: `make test`'s count, not the full `make`'s $full" : "$nm runs: neither the full `make`'s $full nor `make test`'s $ci")}].\n"
} else { append md "\nMonte Carlo: not run (no run/integ/integ_mc/mc/meas.txt).\n" }
# sign-off: the verdict lines of the good layout and of every planted fault, without their run
# times (the committed sheet changes only when a figure does)
proc no_time {l} { regsub { \([0-9.]+ s\)} [regsub {; [0-9.]+ s\)} $l ")"] "" }
append md "\n## Sign-off of the integ layout\n\nThe verdict lines of run/integ/layout/good/*.out (`make signoff`: build, DRC, LVS, ring, connectivity, area; `make pex`: extraction, pins, netgen LVS), run times left out:\n\n| step | verdict |\n|---|---|\n"
foreach f [lsort [glob -nocomplain -directory $run/integ/layout/good *.out]] {
    foreach l [split [slurp $f] \n] {
        if {[regexp {^(DRC|LVS|RING|CONN|PEX|PINS|NETGEN|AREA) } $l]} { append md "| [file rootname [file tail $f]] | [no_time [string map [list $::root/ {} | /] $l]] |\n" }
    }
}
append md "\nPlanted faults and the checks' own cases (patches of a copy, tests/faults/faults.tsv; each must be caught by the checks named, a just-inside case must pass them; `make faults`, run/faults/<fault>/fault.out):\n\n| fault | verdict |\n|---|---|\n"
# every fault of the one list, run or not: a fault without its verdict gets a row that says so
if {[catch {spectab::read $::root/tests/faults/faults.tsv {fault patch prep caught_by must_pass expect what}} frows]} { puts "datasheet: $frows"; exit 1 }
foreach r $frows {
    set name [dict get [lindex $r 1] fault]
    set f $run/faults/$name
    if {![file exists $f/fault.out]} {
        puts "datasheet: no run/faults/$name/fault.out (the fault did not run or did not finish): its row says no verdict"
        append md "| $name | no verdict: no run/faults/$name/fault.out (the fault did not run or did not finish) |\n"
        continue
    }
    set v [lmap l [split [string trim [slurp $f/fault.out]] \n] { no_time [string map [list $::root/ {} | /] $l] }]
    append md "| $name | [join $v {; }] |\n"
}
if {$plots} {
    if {[catch {exec gnuplot --version}]} { puts "datasheet: gnuplot missing (apt-get install gnuplot-nox)"; exit 1 }
    set gp "set terminal pngcairo size 800,520 font ',10' noenhanced\n"
    set bode {}
    foreach {lbl f} [list "schematic" $run/integ/integ_ac/$::typ_corner/bode.dat "extracted layout" $run/integ_pex/integ_ac/$::typ_corner/bode.dat] {
        if {[file exists $f]} { lappend bode $lbl $f } else { missing $f }
    }
    if {[llength $bode]} {
        set p "${gp}set output '$out/integ_bode.png'\nset multiplot layout 2,1 title 'integ, $::typ_corner'\nset logscale x\nset grid\nset ylabel '|out/in| (dB)'\n"
        set pl {}; foreach {l f} $bode { lappend pl "'$f' using 1:(20*log10(\$2)) with lines title '$l'" }
        append p "plot [join $pl ,]\nset ylabel 'phase (deg)'\nset xlabel 'f (Hz)'\n"
        set pl {}; foreach {l f} $bode { lappend pl "'$f' using 1:4 with lines title '$l'" }
        append p "plot [join $pl ,]\nunset multiplot\n"
        spit $run/plots/bode.gp $p; exec gnuplot $run/plots/bode.gp
        append md "\n## Bode plot\n\n!\[integ Bode plot\](integ_bode.png)\n\nFrom [join [lmap {l f} $bode { format "%s (%s)" [string map [list $::root/ {}] $f] [expr {[string match *integ_pex* $f] ? "`make pex`" : "`make sim`"}] }] { and }].\n"
    }
    set pl {}
    foreach k $::all_corners {
        set f $run/gm/gm_tune/$k/gm_tune.dat
        if {[file exists $f]} { lappend pl "'$f' using (\$1*1e6):(\$2*1e6) with linespoints title '$k'" } else { missing $f }
    }
    lappend pl "'$run/hand/hand_G.dat' using (\$1*1e6):(\$2*1e6) with lines dashtype 2 lw 2 title 'hand (EKV)'"
    spit $run/plots/gm.gp "${gp}set output '$out/gm_tune.png'\nset grid\nset xlabel 'iref (uA)'\nset ylabel 'G at 2.2 MHz (uS)'\nset key left top\nplot [join $pl ,]\n"
    exec gnuplot $run/plots/gm.gp
    set pl {}
    foreach k $::all_corners {
        set f $run/gm/gm_thd/$k/gm_thd.dat
        if {[file exists $f]} { lappend pl "'$f' using (\$1*1e3):2 with linespoints title '$k'" } else { missing $f }
    }
    set f $run/gm/gm_thd/$::typ_corner/gm_thd.dat
    if {[file exists $f]} { lappend pl "'$f' using (\$1*1e3):3 with linespoints dashtype 2 title '$::typ_corner, outp - outn'" }
    if {[llength $pl]} {
        spit $run/plots/thd.gp "${gp}set output '$out/gm_thd.png'\nset grid\nset logscale xy\nset xlabel 'peak differential input (mV), 2.2 MHz'\nset ylabel 'THD (%)'\nset key left top\nset arrow from graph 0, first 1 to graph 1, first 1 nohead dashtype 3\nplot [join $pl ,]\n"
        exec gnuplot $run/plots/thd.gp
        append gmd "\n## THD against amplitude\n\n!\[THD of I(outp) against the peak differential input at every corner run, and of I(outp) - I(outn) at $::typ_corner; the dotted line is 1 %\](gm_thd.png)\n\nFrom run/gm/gm_thd/<corner>/gm_thd.dat (`make sim`).\n"
    }
    # the cell as the filters drive it: THD in steady state, inp alone (solid) and balanced (dashed)
    set pl {}
    foreach k $::all_corners {
        set f $run/gm/gm_se/$k/gm_se.dat
        if {![file exists $f]} { missing $f; continue }
        lappend pl "'$f' using (\$2*1e3):(strcol(1) eq \"se\" ? \$3 : NaN) with linespoints title '$k, inp alone'"
        lappend pl "'$f' using (\$2*1e3):(strcol(1) eq \"bal\" ? \$3 : NaN) with linespoints dashtype 2 title '$k, balanced'"
    }
    if {[llength $pl]} {
        spit $run/plots/se.gp "${gp}set output '$out/gm_se.png'\nset grid\nset logscale xy\nset xlabel 'peak input (mV), 2.2 MHz'\nset ylabel 'THD of I(outp), steady state (%)'\nset key left top\nset arrow from graph 0, first 1 to graph 1, first 1 nohead dashtype 3\nplot [join $pl ,]\n"
        exec gnuplot $run/plots/se.gp
        append gmd "\n## THD as the filters drive it\n\n!\[THD of I(outp) in steady state against the peak input at every corner run, driven on inp alone with inn on the common mode (solid) and balanced (dashed); the dotted line is 1 %\](gm_se.png)\n\nFrom run/gm/gm_se/<corner>/gm_se.dat (`make sim`, bench/gm_se.sp).\n"
    }
    append gmd "\n## G against bias\n\n!\[G at 2.2 MHz against iref at every corner run, with the hand model\](gm_tune.png)\n\nFrom run/gm/gm_tune/<corner>/gm_tune.dat (`make sim`) and the hand model's run/hand/hand_G.dat (`make hand`).\n"
    # G and the branches over the supply, each over its value at 1.2 V (its row of supply.dat), at the
    # 1.2 V corners (their 1.08 V partners share the MOS)
    set pl {}
    foreach k $::all_corners {
        set f $run/gm/gm_supply/$k/supply.dat
        if {![string match *_1v2 $k]} continue
        if {![file exists $f]} { missing $f; continue }
        set lines [split [string trim [slurp $f]] \n]
        set head [lrange [lindex $lines 0] 1 end]
        set rows [lmap l $lines { if {[string index $l 0] eq "#"} continue; set l }]
        set ref [lsearch -inline -real -index 0 $rows 1.2]
        if {$ref eq ""} { puts "datasheet: $f has no 1.2 V row"; exit 1 }
        # the columns by their names in the header (gnuplot counts from 1)
        foreach {key nm dt} {G_S G 1 mb4p_A MB4P 2 m3pa_A M3PA 3 mb1_A MB1 4} {
            set col [expr {[lsearch -exact $head $key] + 1}]
            if {$col == 0} { puts "datasheet: $f has no column $key"; exit 1 }
            lappend pl "'$f' using 1:(100*(\$$col/[lindex $ref [expr {$col - 1}]] - 1)) with linespoints dashtype $dt title '$k $nm'"
        }
    }
    if {[llength $pl]} {
        spit $run/plots/supply.gp "${gp}set output '$out/gm_supply.png'\nset grid\nset xlabel 'VDD (V), inputs and outputs at VDD/2'\nset ylabel 'change from VDD = 1.2 V (%)'\nset key left top\nset arrow from 1.08, graph 0 to 1.08, graph 1 nohead dashtype 3\nplot [join $pl ,]\n"
        exec gnuplot $run/plots/supply.gp
        append gmd "\n## G and its currents against the supply\n\n!\[G at 2.2 MHz and the currents of MB4P (the level-shifter's sink), M3PA (the core) and MB1 (the reference's first copy) against VDD, each over its value at 1.2 V; the dotted line is 1.08 V\](gm_supply.png)\n\nFrom run/gm/gm_supply/<corner>/supply.dat (`make sim`).\n"
    }
}
# the one unmet list as spec/ states it: gating rows not met (unmet.tsv), parts not built (parts.tsv);
# make check prints it with each part's evidence held, and the stretch rows its run did not measure
append md "\n## Unmet list\n\nGating rows not met (spec/unmet.tsv) and parts of the specification not built (spec/parts.tsv), as \`make check\` prints them; it also prints the stretch rows not measured in the run it holds.\n\n"
foreach line [lrange [split [slurp $::root/spec/unmet.tsv] \n] 1 end] {
    if {$line ne "" && [string index $line 0] ne "#"} { append md "- [string map {\t { : }} $line]\n" }
}
foreach p [spectab::unbuilt] { append md "- [lindex $p 0] (part) : [lindex $p 1]\n" }
spit $out/integ_datasheet.md $md
spit $out/gm_datasheet.md $gmd
# the hand sizing as flow/hand.tcl wrote it, its head naming the runs it read
if {![file exists $run/hand/hand_sizing.md]} {
    missing $run/hand/hand_sizing.md
} else {
    set hs [split [slurp $run/hand/hand_sizing.md] \n]
    set h1 [lindex $hs 0]
    if {[regexp {^# Hand sizing} $h1]} {
        set h1 "# Hand sizing\n\nMade by `make hand` (flow/hand.tcl, part of `make` and `make test`) from run/hand/devchar/$::typ_corner/meas.txt (the device bench) and the netlist run/netlist/integ_lvs.spice; its results in run/hand/hand/$::typ_corner/ (meas.txt, design.txt). Copied to docs/ by `make datasheet`. No figure here is measured on the cell: the EKV model's n and Ispec are fitted to the device bench, the rest is computed."
    }
    spit $out/hand_sizing.md [join [concat [list $h1] [lrange $hs 1 end]] \n]
}
missing_report datasheet
puts "datasheet: $out/gm_datasheet.md, integ_datasheet.md[expr {$plots ? ", gm_thd.png, gm_se.png, gm_tune.png, gm_supply.png, integ_bode.png" : ""}][expr {[file exists $run/hand/hand_sizing.md] ? ", hand_sizing.md" : " (hand_sizing.md not written: no run/hand/hand_sizing.md)"}]"
exit [expr {$errors + $sheet::errors > 0}]
