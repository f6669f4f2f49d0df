# The filters' reports from run/: docs/<block>_datasheet.md (with PNG plots) for every filter of
# blocks/filters.tsv that has runs, and docs/ranking.md (the specification's rows down, the filters across).
# usage: tclsh flow/filtdoc.tcl ?-out DIR? ?-noplots?
# Every number comes from run/ as it is now; a filter with no runs is "not built", and each file of
# a built filter's run that it lacks ("-" or left out where it stood) is printed at the end. The first
# milestone's model is held against the transistors figure by figure (the model's table); a figure
# that misses by more than 10 % at some corner needs its cause in blocks/<block>/model.tsv, and a
# cause there for a figure that does not miss is stale: both fail. Each sheet names the make target
# whose runs it read (make or make test, told by the corners run and the Monte Carlo's run count),
# and each table and plot the run folders its figures come from.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] sheet.tcl]
source [file join [file dirname [info script]] filt.tcl]
set out $::root/docs; set plots 1
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -out     { set out [file normalize [lindex $argv [incr i]]] }
        -noplots { set plots 0 }
        default  { puts "filtdoc: unknown option [lindex $argv $i]"; exit 2 }
    }
}
set run $::root/run
set errors 0
proc fail {msg} { puts "filtdoc: $msg"; incr ::errors }
proc fmt {v unit} { expr {$v eq "" ? "-" : [sheet::eng $v $unit]} }
# a number in a format, or - when the run has none
proc ff {f v} { expr {$v eq "" ? "-" : [format $f $v]} }
# a key of a bench of BLOCK at CORNER, "" when not run
proc mv {block bench corner key} {
    set f $::run/$block/$bench/$corner/meas.txt
    if {![file exists $f]} { missing $f; return "" }
    set d [read_meas $f]
    expr {[dict exists $d $key] ? [dict get $d $key] : ""}
}
proc corners_run {block} { lmap c $::all_corners { expr {[file exists $::run/$block/filt_ac/$c/meas.txt] ? $c : [continue]} } }
# ---------------------------------------------------------------- which runs a sheet was made from
proc mc_runs_of {block} {
    set f $::run/$block/filt_mc/mc/meas.txt
    expr {[file exists $f] && [dict exists [read_meas $f] mc_runs] ? [list [dict get [read_meas $f] mc_runs]] : {}}
}
# the filter benches' make targets (each a part of make and of make test)
proc make_target {block bench} { expr {$bench eq "filt_mc" ? "make mc" : "make filters"} }
# "From FILES (`target`)." under a table or plot
proc from {files target} { return "From [join $files {, }] (`$target`).\n" }
proc gp {name script} {
    spit $::run/plots/$name.gp "set terminal pngcairo size 800,520 font ',10' noenhanced\nset output '$::out/$name.png'\nset grid\n$script"
    exec gnuplot $::run/plots/$name.gp
}

# ---------------------------------------------------------------- the model against the transistors
# figure: label, the model's {folder key} (hand: run/m1_F/hand/C/meas.txt, design: design.txt there),
# the transistors' {bench key}, kind (rel: ratio, db: difference in dB, flag: agree or not, frac:
# a fraction's difference), and a scale for the transistors' value (ibias: over the nominal iref)
set MODEL {
    f0        "f0"                                {hand f0}              {filt_ac f0}              rel  1
    Q         "Q"                                 {hand q}               {filt_ac Q}               rel  1
    gain      "peak gain"                         {hand gain_pk}         {filt_ac gain_pk}         rel  1
    flo       "lower -3 dB edge"                  {hand flo}             {filt_ac flo}             rel  1
    fhi       "upper -3 dB edge"                  {hand fhi}             {filt_ac fhi}             rel  1
    noise     "output noise, -3 dB band"          {hand vn_out}          {filt_ac vnoise_int}      rel  1
    idd       "supply current"                    {hand idd}             {filt_ac idd}             rel  1
    thd       "THD at 50 mV, f0"                  {hand thd_pct}         {filt_thd thd_pct}        rel  1
    v1pct     "input at 1 % THD"                  {hand v1pct}           {filt_thd v1pct}          rel  1
    dr        "dynamic range"                     {hand dr_db}           {filt_thd dr_db}          db   1
    fom       "figure of merit (DR amplitude)"    {hand fom_J}           {filt_thd fom_amp_J}      rel  1
    osc       "oscillates (nominal bias)"         {hand osc}             {oscnom 1}                flag 1
    f_half    "f0 at half the bias"               {design fmin_tune}     {tune 0.5}                rel  1
    f_twice   "f0 at twice the bias"              {design fmax_tune}     {tune 2}                  rel  1
    b16       "bias for 1.6 MHz (x nominal)"      {design iref_16}       {filt_tune iref_16}       rel  ibias
    b30       "bias for 3.0 MHz (x nominal)"      {design iref_30}       {filt_tune iref_30}       rel  ibias
    b22       "bias for 2.2 MHz (x nominal)"      {design trim_iref_rel} {filt_tune iref_22}       rel  ibias
    q22       "Q at 2.2 MHz"                      {design q_trim}        {filt_tune q_22}          rel  1
    idd22     "supply at 2.2 MHz"                 {design idd_trim}      {filt_tune idd_22}        rel  1
    mc_sf     "MC sigma of f0"                    {design mc_sigma_f0}   {mc f0_sigma_rel}         rel  1
    mc_sq     "MC sigma of Q"                     {design mc_sigma_q}    {mc q_sigma_rel}          rel  1
    mc_y      "MC yield, trimmed"                 {design mc_yield_trim} {mc mc_yield_trim}        frac 1
    mc_yu     "MC yield, nominal bias"            {design mc_yield_untrim} {mc mc_yield}           frac 1
}
proc model_val {m1 where corner} {
    lassign $where fold key
    set f $::run/m1_$m1/$fold/$corner/[expr {$fold eq "hand" ? "meas.txt" : "design.txt"}]
    if {![file exists $f]} { missing $f; return "" }
    set d [read_meas $f]
    expr {[dict exists $d $key] ? [dict get $d $key] : ""}
}
proc trans_val {block where corner scale} {
    lassign $where bench key
    switch -- $bench {
        tune {
            set f $::run/$block/filt_tune/$corner/tune.dat
            if {![file exists $f]} { missing $f; return "" }
            foreach r [tune_rows [file dirname $f]] { if {abs([lindex $r 0] - $key) < 1e-9} { return [lindex $r 2] } }
            return ""
        }
        mc { set v [mv $block filt_mc mc $key] }
        oscnom {
            set f $::run/$block/filt_osc/$corner/osc.dat
            if {![file exists $f]} { missing $f; return "" }
            set v ""
            foreach l [split [slurp $f] \n] { if {[llength $l] == 5 && [string is double -strict [lindex $l 1]] && abs([lindex $l 1] - $key) < 1e-9} { set v [lindex $l 4] } }
        }
        default { set v [mv $block $bench $corner $key] }
    }
    if {$v ne "" && $scale eq "ibias"} { set v [expr {$v/[dict get [read_meas $::hand_design] I0_hand]}] }
    return $v
}
# {text missed}: the difference as the kind reads it, and whether it is more than 10 %
proc model_diff {p t kind} {
    switch -- $kind {
        rel  { set d [expr {$t/$p - 1}]; return [list [format "%+.1f %%" [expr {100*$d}]] [expr {abs($d) > 0.1}]] }
        db   { set d [expr {$t - $p}]; return [list [format "%+.2f dB" $d] [expr {abs(pow(10, $d/20.0) - 1) > 0.1}]] }
        frac { set d [expr {$t - $p}]; return [list [format "%+.3g" $d] [expr {abs($d) > 0.1}]] }
        flag { set a [expr {$p > 0}]; set b [expr {$t > 0}]; return [list [expr {$a == $b ? "agree" : "differ"}] [expr {$a != $b}]] }
    }
}
proc model_section {block} {
    set m1 [dict get [frow $block] m1]
    set causes {}
    set cf $::root/blocks/$block/model.tsv
    if {[file exists $cf]} { foreach r [spectab::read $cf {figure cause}] { dict set causes [dict get [lindex $r 1] figure] [dict get [lindex $r 1] cause] } }
    set md "| figure | corner | model | transistors | difference |\n|---|---|---|---|---|\n"
    set missed {}
    foreach {id label pw tw kind scale} $::MODEL {
        set cs [expr {[lindex $tw 0] eq "mc" ? [list [dict get [spectab::mc] corner]] : $::all_corners}]
        foreach c $cs {
            set p [model_val $m1 $pw $c]; set t [trans_val $block $tw $c $scale]
            if {$p eq "" || $t eq ""} continue
            lassign [model_diff $p $t $kind] txt miss
            if {$miss && $id ni $missed} { lappend missed $id }
            append md "| $label | $c | [mfmt $p $kind] | [mfmt $t $kind] | $txt[expr {$miss ? " **(over 10 %)**" : ""}] |\n"
        }
    }
    append md "\nWhere the model misses by more than 10 % (blocks/$block/model.tsv):\n\n"
    foreach {id label pw tw kind scale} $::MODEL {
        if {$id in $missed} {
            if {![dict exists $causes $id]} { fail "$block: the model misses $id by more than 10 %: no cause in blocks/$block/model.tsv"; continue }
            append md "- **$label**: [dict get $causes $id]\n"
        } elseif {[dict exists $causes $id]} {
            if {[lindex $tw 0] eq "mc"} {
                # a Monte Carlo spread is a sample's: 10 runs (make test) or 40 (make) move it by more
                # than 10 %, so a cause for it is neither needed nor stale by one run
                append md "- **$label**: within 10 % in this Monte Carlo's runs; with other runs: [dict get $causes $id]\n"
                continue
            }
            # stale only when every corner was run (make test runs three: a miss at another corner is no news)
            if {[llength [corners_run $block]] == [llength $::all_corners]} { fail "$block: blocks/$block/model.tsv gives a cause for $id, which the model does not miss (stale)" }
            append md "- **$label**: within 10 % at the corners run ([join [corners_run $block] {, }]); at the others: [dict get $causes $id]\n"
        }
    }
    foreach id [dict keys $causes] { if {$id ni [lmap {i l p t k s} $::MODEL {set i}]} { fail "$block: blocks/$block/model.tsv names $id, not a figure of the model's table" } }
    if {![llength $missed]} { append md "- none\n" }
    set ::model_note "[expr {[llength $::MODEL]/6}] figures of the model held against the transistors, [llength $missed] missing by more than 10 % somewhere ([join $missed {, }])"
    return $md
}
# the runs of the model's table: the model's folders, and the transistors' bench folder of each figure
proc model_sources {block} {
    set m1 [dict get [frow $block] m1]
    set by {}
    foreach {id label pw tw kind scale} $::MODEL {
        set w [switch -- [lindex $tw 0] {
            tune { format "run/%s/filt_tune/<corner>/tune.dat" $block }
            oscnom { format "run/%s/filt_osc/<corner>/osc.dat" $block }
            mc { format "run/%s/filt_mc/mc/meas.txt" $block }
            default { format "run/%s/%s/<corner>/meas.txt" $block [lindex $tw 0] }
        }]
        dict lappend by $w [string map {", -3 dB band" " over the -3 dB band"} $label]
    }
    set md "The model from run/m1_$m1/hand/<corner>/meas.txt and run/m1_$m1/design/<corner>/design.txt (`make milestone`); the transistors from "
    append md [join [lmap {w ls} $by { format "%s (%s)" $w [join $ls { / }] }] {; }]
    return "$md (`make filters`, `make mc`).\n"
}
proc mfmt {v kind} { expr {$kind eq "db" ? [format "%.1f dB" $v] : ($kind eq "flag" ? ($v > 0 ? "yes" : "no") : [format %.4g $v])} }

# ---------------------------------------------------------------- the datasheet of one filter
proc tune_table {block} {
    set md "| corner | target | iref | f0 reached | Q | supply | headroom | within the limits |\n|---|---|---|---|---|---|---|---|\n"
    lassign [tune_limits $block] imax hmin
    foreach c [corners_run $block] {
        foreach k {16 22 30} {
            set ir [mv $block filt_tune $c iref_$k]
            if {$ir eq ""} continue
            set ok [mv $block filt_tune $c ok_$k]
            set why {}
            if {[mv $block filt_tune $c idd_$k] > $imax} { lappend why "breaks the supply limit" }
            if {[mv $block filt_tune $c hr_$k] < $hmin} { lappend why "breaks the headroom ([fmt $hmin V])" }
            if {abs([mv $block filt_tune $c f_$k]/($k*1e5) - 1) > 0.01} { lappend why "outside the sweep" }
            append md "| $c | [format %.1f [expr {$k/10.0}]] MHz | [fmt $ir A] | [fmt [mv $block filt_tune $c f_$k] Hz] | [ff %.3g [mv $block filt_tune $c q_$k]] | [fmt [mv $block filt_tune $c idd_$k] A] | [fmt [mv $block filt_tune $c hr_$k] V] | [expr {$ok ? "yes" : "no: [join $why {, }]"}] |\n"
        }
    }
    return $md
}
proc dc_table {block} {
    set md "| corner | [join [lmap l [lrange [split [string trim [slurp $::run/$block/filt_ac/$::typ_corner/dc.dat]] \n] 1 end] { format "V(%s) - V(vcm)" [lindex $l 0] }] { | }] | largest DC resistance to ground | vcm current |\n"
    append md "|---|[string repeat ---| [llength [lrange [split [string trim [slurp $::run/$block/filt_ac/$::typ_corner/dc.dat]] \n] 1 end]]]---|---|\n"
    foreach c [corners_run $block] {
        set vs [lmap l [lrange [split [string trim [slurp $::run/$block/filt_ac/$c/dc.dat]] \n] 1 end] { fmt [lindex $l 1] V }]
        append md "| $c | [join $vs { | }] | [fmt [mv $block filt_ac $c rdc_max] Ohm] | [fmt [mv $block filt_ac $c ivcm] A] |\n"
    }
    return $md
}
proc osc_table {block} {
    set md "| corner | bias | ring, late over early | grows | loop-gain phase margin |\n|---|---|---|---|---|\n"
    foreach c [corners_run $block] {
        set f $::run/$block/filt_osc/$c/osc.dat
        if {![file exists $f]} { missing $f; continue }
        set pm {}
        foreach l [split [slurp $::run/$block/filt_osc/$c/pm.txt] \n] { if {[llength $l] == 2 && [string is double -strict [lindex $l 0]]} { dict set pm [lindex $l 0] [lindex $l 1] } }
        foreach l [split [slurp $f] \n] {
            if {[llength $l] != 5 || ![string is integer -strict [lindex $l 0]]} continue
            lassign $l k m f0 rdb gr
            set p [expr {[dict exists $pm $m] ? [format "%.1f deg" [dict get $pm $m]] : "-"}]
            append md "| $c | $m x | [format "%.1f dB" $rdb] | [expr {$gr ? "yes" : "no"}] | $p |\n"
        }
    }
    return $md
}
proc datasheet {block} {
    set row [frow $block]
    set pf [dict get $row prefix]
    set cs [corners_run $block]
    # the title: the block README's first heading
    set title $block
    regexp -line {^# (.*)$} [slurp $::root/blocks/$block/README.md] -> title
    set md [sheet::head "$title: datasheet" "make datasheet" flow/filtdoc.tcl]
    # the runs line after the head's first paragraph
    set rl "The runs read: [made_by $cs [mc_runs_of $block]]. Under each table and plot, the run folders its figures come from and the make target that writes them (each a part of `make` and of `make test`); <corner> is the corner a value names, mc the Monte Carlo's summary. The bias and the hand figures some limits are written in: run/hand/hand/$::typ_corner/ (`make hand`).\n\n"
    set i [string first "\n\n" $md [string first "Made by" $md]]
    set md [expr {$i < 0 ? "$md$rl" : "[string range $md 0 [expr {$i + 1}]]$rl[string range $md [expr {$i + 2}] end]"}]
    append md "Pins vdd vss in out vcm iref: the band-pass from V(in) - V(vcm) to V(out); the bench drives vcm at VDD/2 and the reference current into iref (the block mirrors it to every cell; the supply current includes it). Design: blocks/$block/README.md. Benches: bench/filt_*.sp through flow/filt.tcl, the same for every filter.\n\n"
    append md [sheet::rows [list $block]]
    append md "\nWhere each row was read (run folder, the make target that writes it, its corners):\n\n[sheet::sources [list $block] make_target]"
    set tc $::typ_corner
    append md "\n## Response\n\n"
    if {$::plots} {
        set pl [lmap c $cs { format {'%s' using 1:(20*log10($2)) with lines title '%s'} $::run/$block/filt_ac/$c/resp.dat $c }]
        gp ${block}_resp "set logscale x\nset xrange \[5e5:1e7\]\nset xtics (0.5e6, 1e6, 2e6, 3e6, 5e6, 1e7)\nset format x '%.1s%c'\nset xlabel 'f (Hz)'\nset ylabel '|V(out)/V(in)| (dB)'\nset arrow from [rowb $block f0 lo], graph 0 to [rowb $block f0 lo], graph 1 nohead dashtype 2\nset arrow from [rowb $block f0 hi], graph 0 to [rowb $block f0 hi], graph 1 nohead dashtype 2\nplot [join $pl ,]\n"
        append md "!\[|H| at every corner run, nominal bias; dashed: the f0 row's window\](${block}_resp.png)\n\n"
    }
    append md "| corner | f0 | Q | peak gain | -3 dB band | supply | output noise | PSRR 1 MHz |\n|---|---|---|---|---|---|---|---|\n"
    foreach c $cs {
        append md "| $c | [fmt [mv $block filt_ac $c f0] Hz] | [ff %.3g [mv $block filt_ac $c Q]] | [ff %.3g [mv $block filt_ac $c gain_pk]] | [fmt [mv $block filt_ac $c flo] Hz] .. [fmt [mv $block filt_ac $c fhi] Hz] | [fmt [mv $block filt_ac $c idd] A] | [fmt [mv $block filt_ac $c vnoise_int] V] | [ff "%.1f dB" [mv $block filt_ac $c psrr_1m]] |\n"
    }
    append md "\n[from [list run/$block/filt_ac/<corner>/meas.txt "the plot's run/$block/filt_ac/<corner>/resp.dat"] "make filters"]"
    append md "\n## Tuning by the reference current\n\n"
    if {$::plots} {
        set pl [lmap c $cs { format {'%s' using ($2*1e6):($3/1e6) with linespoints title '%s'} $::run/$block/filt_tune/$c/tune.dat $c }]
        gp ${block}_tune "set xlabel 'iref (uA)'\nset ylabel 'f0 (MHz)'\nset key left top\nset arrow from graph 0, first [expr {[rowb $block fmin_tune hi]/1e6}] to graph 1, first [expr {[rowb $block fmin_tune hi]/1e6}] nohead dashtype 2\nset arrow from graph 0, first [expr {[rowb $block fmax_tune lo]/1e6}] to graph 1, first [expr {[rowb $block fmax_tune lo]/1e6}] nohead dashtype 2\nplot [join $pl ,]\n"
        append md "!\[f0 against the reference current at every corner run (0.4x to 3x the nominal); dashed: the tuning rows' 1.6 and 3.0 MHz\](${block}_tune.png)\n\n"
    }
    lassign [tune_limits $block] imax hmin
    append md "The tuning ends are the lowest and highest f0 of the sweep whose supply stays within [fmt $imax A] and whose headroom (smallest Vds - vdss of the block's transistors but dummies, pseudo-resistors and diodes) stays above [fmt $hmin V]. The reference current for the table's targets, found by a search at each corner:\n\n"
    append md [tune_table $block]
    append md "\n[from [list run/$block/filt_tune/<corner>/meas.txt "the plot's run/$block/filt_tune/<corner>/tune.dat"] "make filters"]"
    append md "\n## Distortion and dynamic range\n\n"
    if {$::plots} {
        set pl [lmap c $cs { format {'%s' using ($1*1e3):2 with linespoints title '%s'} $::run/$block/filt_thd/$c/thd.dat $c }]
        gp ${block}_thd "set logscale xy\nset xlabel 'peak differential input at f0 (mV)'\nset ylabel 'THD of V(out) (%)'\nset key left top\nset arrow from graph 0, first 1 to graph 1, first 1 nohead dashtype 3\nplot [join $pl ,]\n"
        gp ${block}_spectrum "set logscale y\nset xlabel 'harmonic'\nset ylabel 'over the fundamental'\nset xtics 1\nset boxwidth 0.6\nset style fill solid 0.5\nplot '$::run/$block/filt_thd/$tc/spec.dat' using 1:2 with boxes title '[expr {[thd_amp $block]*1e3}] mV at f0, $tc'\n"
        append md "!\[THD of V(out) against the input at f0, every corner run; dotted: 1 %\](${block}_thd.png)\n\n!\[The harmonics 2..9 at the THD row's amplitude, $tc (ngspice fourier of the last period)\](${block}_spectrum.png)\n\n"
    }
    append md "| corner | THD at [expr {[thd_amp $block]*1e3}] mV (row) | early | steady state | input at 1 % THD | output there | DR | FOM (DR amplitude) | FOM (DR power) | f0 after the burst | f0 shift | largest drift | periods run |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach c $cs {
        set mvr [expr {int(round([thd_amp $block]*1e3))}]
        set np ""
        set df $::run/$block/filt_thd/$c/design.txt
        if {[file exists $df]} { set np [join [lmap {k v} [read_meas $df] { expr {[string match nper* $k] ? "[string range $k 4 end] mV: [format %.0f $v]" : [continue]} }] {, }] }
        append md "| $c | [ff "%.3g %%" [mv $block filt_thd $c thd_pct]] | [ff "%.3g %%" [mv $block filt_thd $c thd_e_pct]] | [ff "%.3g %%" [mv $block filt_thd $c thd${mvr}_pct]] | [fmt [mv $block filt_thd $c v1pct] V] | [fmt [mv $block filt_thd $c vo1pct] V] | [ff "%.1f dB" [mv $block filt_thd $c dr_db]] | [fmt [mv $block filt_thd $c fom_amp_J] J] | [fmt [mv $block filt_thd $c fom_pow_J] J] | [fmt [mv $block filt_thd $c f0_s] Hz] | [ff "%+.2f %%" [mv $block filt_thd $c f0_shift_pct]] | [ff "%.3f %%" [mv $block filt_thd $c drift_max_pct]] | [expr {$np eq "" ? "-" : $np}] |\n"
    }
    append md "\nEach amplitude is one .tran at f0 run until the output is in steady state (bench/filt_thd.sp): from 400 periods on, the output's fundamental is held against its value 50 periods before, and the run ends once it moved by no more than the drift row allows (largest drift: the largest such change of the amplitudes run). The THD row is the worse of the early reading (over the 12th period, before the cells' quasi-floating gates settle) and the steady-state one. DR: the measured output at the 1 % THD input (rms) over the output noise of the -3 dB band. FOM = P/(N f0 DR) with P = VDD x supply, N = 2: once with DR as an amplitude ratio (the convention of docs/milestone1.md's anchors), once as a power ratio. After the THD row's amplitude is in steady state the input stops at a zero crossing; f0 after the burst is the filter's own ring then.\n"
    append md "\n[from [list run/$block/filt_thd/<corner>/meas.txt "design.txt (periods run)" "the plots' thd.dat and, at $tc, spec.dat there" "the output noise and supply of run/$block/filt_ac/<corner>/meas.txt (DR, FOM)"] "make filters"]"
    append md "\n## Noise\n\n"
    if {$::plots} {
        set pl [lmap c $cs { format {'%s' using 1:2 with lines title '%s'} $::run/$block/filt_ac/$c/noise.dat $c }]
        gp ${block}_noise "set logscale xy\nset xlabel 'f (Hz)'\nset ylabel 'output noise (V/rtHz)'\nplot [join $pl ,]\n"
        append md "!\[Output noise density at every corner run\](${block}_noise.png)\n\n"
    }
    append md "The density: run/$block/filt_ac/<corner>/noise.dat (`make filters`); its integral over the -3 dB band at each corner is the response table's output noise.\n"
    append md "\n## Stability\n\nA current kick into out with the input at rest, at the nominal bias and at the tuning sweep's ends; the loop gain (Middlebrook's injections where blocks/filters.tsv opens the loop) as the second method:\n\n"
    append md [osc_table $block]
    append md "\n[from [list run/$block/filt_osc/<corner>/osc.dat pm.txt] "make filters"]"
    append md "\n## Operating point\n\nEvery filter node's DC (a node with no DC path but the cells' output conductance would read megohms to ground):\n\n"
    append md [dc_table $block]
    append md "\n[from [list run/$block/filt_ac/<corner>/dc.dat meas.txt] "make filters"]"
    append md "\n## Monte Carlo\n\n"
    set mf $::run/$block/filt_mc/mc/meas.txt
    set mcc [dict get [spectab::mc] corner]
    if {[file exists $mf]} {
        set m [read_meas $mf]
        set hd [string trim [lindex [split [slurp $mf] \n] 0] "# "]
        set mcs [spectab::mc]
        append md "Mismatch at $mcc: $hd; seeds [dict get $mcs seed_first]..[expr {[dict get $mcs seed_first] + [dict get $m mc_runs] - 1}]. Yield (the binding row: every run at [format %g [dict get $mcs filter_bias]] x the nominal reference current, f0 within +/-[format %g [expr {100*[dict get $mcs filter_f0_tol]}]] % of [fmt [dict get $mcs filter_f0_ref] Hz], [dict get $mcs filter_q_lo] <= Q <= [dict get $mcs filter_q_hi], none growing): **[format %.3g [dict get $m mc_yield]]**, growing: [format %.0f [dict get $m mc_osc]]; about the corner's own no-mismatch f0 at that bias: [format %.3g [dict get $m mc_yield_own]]; at the trimmed bias about its no-mismatch f0 (a per-die trim, which does not exist yet): [format %.3g [dict get $m mc_yield_trim]], growing: [format %.0f [dict get $m mc_osc_trim]]; f0 sigma [format %.2f [expr {100*[dict get $m f0_sigma_rel]}]] %, Q sigma [format %.2f [expr {100*[dict get $m q_sigma_rel]}]] %, Q [format %.3g [dict get $m q_min]] .. [format %.3g [dict get $m q_max]]; largest node offset [fmt [dict get $m dc_off_max] V].\n\n"
        if {$::plots} {
            set d $::run/$block/filt_mc/$mcc/mc_runs.dat
            gp ${block}_mc "set multiplot layout 1,2 title '$block Monte Carlo, $mcc, [dict get $m mc_runs] runs'\nset style fill solid 0.5\nset ylabel 'runs'\nset xlabel 'f0 (MHz), nominal bias'\nbw = 0.01\nplot '$d' using (bw*floor(\$2/1e6/bw)):(1) smooth freq with boxes notitle\nset xlabel 'Q'\nbw = 0.05\nplot '$d' using (bw*floor(\$3/bw)):(1) smooth freq with boxes notitle\nunset multiplot\n"
            append md "!\[Monte Carlo histograms of f0 and Q at the nominal bias\](${block}_mc.png)\n\n"
        }
        set full [dict get $mcs runs_full]; set ci [dict get $mcs runs_ci]; set nm [dict get $m mc_runs]
        append md "From run/$block/filt_mc/mc/meas.txt and its runs, run/$block/filt_mc/$mcc/mc_runs.dat (`make mc`); [expr {$nm == $full ? "$nm runs: the full `make`'s count" : ($nm == $ci ? "$nm runs: `make test`'s count, not the full `make`'s $full" : "$nm runs: neither the full `make`'s $full nor `make test`'s $ci")}].\n\n"
    } else { missing $mf; append md "Not run (no run/$block/filt_mc/mc/meas.txt).\n\n" }
    append md "\n## The first milestone's model against the transistors\n\nThe model of docs/milestone1.md (the measured cell as a macro model, run/m1_[dict get $row m1]) beside this block's benches, per corner (its Monte Carlo at $mcc).\n\n"
    append md [model_section $block]
    append md "\n[model_sources $block]"
    set e [area_est $block]
    append md "\n## Area\n\nNot laid out yet. Pre-layout estimate: [expr {$e eq "" ? "-" : "[fmt [lindex $e 0] m2] ([lindex $e 1] gm cells at [fmt [lindex $e 2] m2], the cell as the integ layout draws it, and [fmt [lindex $e 3] m2] of cap_cmim units with their spacing)"}] against the specification's [dict get [spectab::row [dict get $row prefix]_area] specification]. Computed here from run/m1_[dict get $row m1]/design/$::typ_corner/design.txt (the cell's area, `make milestone`) and the block's netlist run/netlist/$block.spice (`make netlist`).\n"
    append md "\n## Unmet rows and parts of this block\n\nIts gating rows not met (spec/unmet.tsv) and its parts not built (spec/parts.tsv), as \`make check\` prints them.\n\n"
    set n 0
    foreach line [lrange [split [slurp $::root/spec/unmet.tsv] \n] 1 end] {
        if {[string match "${pf}_*" $line]} { append md "- [string map {\t { : }} $line]\n"; incr n }
    }
    foreach p [spectab::unbuilt ${pf}_] { append md "- [lindex $p 0] (part) : [lindex $p 1]\n"; incr n }
    if {!$n} { append md "- none\n" }
    spit $::out/${block}_datasheet.md $md
}

# ---------------------------------------------------------------- the pre-layout area estimate
# the cell as the integ layout draws it (its own cap array taken out: run/m1_F/design a_cell) times the
# block's gm cells, plus each cap_cmim unit of the block's netlist with its spacing (the milestone's
# estimate, on the schematic's caps)
proc area_est {block} {
    set f $::run/m1_[dict get [frow $block] m1]/design/$::typ_corner/design.txt
    set nl $::run/netlist/$block.spice
    foreach x [list $f $nl] { if {![file exists $x]} { missing $x } }
    if {![file exists $f] || ![file exists $nl]} { return "" }
    set acell [dict get [read_meas $f] a_cell]
    set lines [split [slurp $nl] \n]
    set in 0; set a 0.0; set n 0
    foreach l $lines {
        if {[regexp -nocase "^\\.subckt\\s+$block\\s" $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} break
        if {!$in} continue
        if {[regexp -nocase {^x\S+(\s+\S+)+\s+gm\s*$} $l]} { incr n }
        if {[regexp -nocase {cap_cmim\s+w=(\S+)\s+l=(\S+)(?:\s+m=(\S+))?} $l -> w len m]} {
            if {$m eq ""} { set m 1 }
            set a [expr {$a + $m*([spice_num $w]*1e6 + $::MIM_GAP)*([spice_num $len]*1e6 + $::MIM_GAP)*1e-12}]
        }
    }
    list [expr {$n*$acell + $a}] $n $acell $a
}
set MIM_GAP 2.0   ;# um around each MIM unit: plate spacing and the top-plate strap (flow/milestone.tcl's estimate)

# ---------------------------------------------------------------- the ranking
# the filters of the table: prefix -> block (from the f0 rows), in the specification's order
proc ranked {} {
    set out {}
    foreach {pf name} {base baseline A A B B C C} {
        if {![catch {spectab::row ${pf}_f0} r]} { dict set out $pf [list $name [dict get $r block]] }
    }
    return $out
}
proc unmet_ids {} {
    set ids {}
    foreach line [lrange [split [slurp $::root/spec/unmet.tsv] \n] 1 end] { if {$line ne "" && [string index $line 0] ne "#"} { lappend ids [lindex [split $line \t] 0] } }
    return $ids
}
# one cell of the ranking: {text verdict worst}; worst is the value that decides the row
proc rank_cell {r built} {
    dict with r {}
    if {!$built} { return [list "not built" none ""] }
    set cl [expr {$corners eq "all" ? $::all_corners : [split $corners ,]}]
    set vals {}
    foreach c $cl { set v [sheet::meas $block $c $key]; if {$v ne ""} { lappend vals [list $v $c] } }
    if {$id eq "[lindex [split $id _] 0]_area" && ![llength $vals]} {
        set e [area_est $block]
        return [list "not laid out (estimate [expr {$e eq "" ? "-" : [fmt [lindex $e 0] m2]}])" [expr {$id in [unmet_ids] ? "unmet" : "none"}] ""]
    }
    if {![llength $vals]} { return [list "not measured" [expr {$id in [unmet_ids] ? "unmet" : "FAIL"}] ""] }
    set lob [sheet::bound $lo]; set hib [sheet::bound $hi]
    # the decisive value: farthest past (or nearest to) a bound; printed rows show their range
    set worst ""; set wscore ""
    foreach vc $vals {
        set v [lindex $vc 0]
        if {$lo ne "-" && $hi ne "-"} {
            set s [expr {$hib > $lob ? abs($v - ($lob + $hib)/2.0)/(($hib - $lob)/2.0) : abs($v - $lob)}]
        } else { set s [expr {$hi ne "-" ? $v - $hib : ($lo ne "-" ? $lob - $v : 0)}] }
        if {$wscore eq "" || $s > $wscore} { set wscore $s; set worst $vc }
    }
    set srt [lsort -real -index 0 $vals]
    if {$lo eq "-" && $hi eq "-"} {
        set txt [expr {[llength $vals] > 1 ? "[fmt [lindex $srt 0 0] $unit] .. [fmt [lindex $srt end 0] $unit]" : [fmt [lindex $vals 0 0] $unit]}]
        return [list $txt [expr {$kind eq "stretch" ? "stretch" : "printed"}] ""]
    }
    set ok 1
    foreach vc $vals { set v [lindex $vc 0]; if {($lo ne "-" && $v < $lob) || ($hi ne "-" && $v > $hib)} { set ok 0 } }
    set verdict [expr {$id in [unmet_ids] ? "unmet" : ($ok ? "pass" : "FAIL")}]
    set txt "[fmt [lindex $worst 0] $unit][expr {[llength $vals] > 1 ? " ([lindex $worst 1])" : ""}]"
    return [list $txt $verdict $wscore]
}
# the winner of a row from {name verdict score} of each filter: the passing one with the most margin
# (the smallest score), the first of equals; "" when none passes
proc rank_winner {scored} {
    set best ""; set bs ""
    foreach c $scored {
        lassign $c name verdict score
        if {$verdict eq "pass" && ($bs eq "" || $score < $bs)} { set bs $score; set best $name }
    }
    return $best
}
proc ranking {} {
    set F [ranked]
    set rows [lmap r [spectab::read $::root/spec/spec.tsv {id block kind figure key corners unit specification lo hi reason}] { lindex $r 1 }]
    # the row names a filter shares: binding, then stretch, then the rows added (issue), in table order
    set order {}
    foreach kind {binding stretch issue} {
        foreach r $rows {
            if {[dict get $r kind] ne $kind} continue
            set pf [lindex [split [dict get $r id] _] 0]
            if {![dict exists $F $pf]} continue
            set suf [string range [dict get $r id] [string length $pf]+1 end]
            if {$suf ni $order} { lappend order $suf; dict set kinds $suf $kind; dict set figs $suf [dict get $r figure]; dict set specs $suf [dict get $r specification] }
        }
    }
    set md "# Ranking: the four filters on one table\n\nMade by \`make datasheet\` (flow/filtdoc.tcl) from run/ and spec/. Rows: the specification's (binding), then its stretch rows, then the rows the issues added; a cell is the decisive value over the corners the row names (the one farthest past, or nearest to, its limit, with its corner), a printed row its range. A filter without runs is \"not built\"; \"-\": the filter has no such row. The winner of a row is the passing filter with the most margin (gated rows only).\n\n"
    append md "| row | kind | figure | specification | [join [lmap pf [dict keys $F] { lindex [dict get $F $pf] 0 }] { | }] | winner |\n|---|---|---|---|[string repeat ---| [dict size $F]]---|\n"
    foreach suf $order {
        set cells {}; set scored {}
        foreach pf [dict keys $F] {
            lassign [dict get $F $pf] name block
            if {[catch {spectab::row ${pf}_$suf} r]} { lappend cells "-"; continue }
            set built [file exists $::run/$block/filt_ac/$::typ_corner/meas.txt]
            lassign [rank_cell $r $built] txt verdict score
            lappend cells [expr {$verdict in {none printed stretch} ? $txt : "$txt $verdict"}]
            lappend scored [list $name $verdict $score]
        }
        set best [rank_winner $scored]
        append md "| $suf | [dict get $kinds $suf] | [sheet::cell [dict get $figs $suf]] | [dict get $specs $suf] | [join $cells { | }] | [expr {$best eq "" ? "-" : $best}] |\n"
    }
    # the runs each column was read from
    append md "\nThe runs of each column:\n\n"
    foreach pf [dict keys $F] {
        lassign [dict get $F $pf] name block
        if {![file exists $::run/$block/filt_ac/$::typ_corner/meas.txt]} { append md "- $name ($block): not built, no runs.\n"; continue }
        set m1 [dict get [frow $block] m1]
        append md "- $name ($block): run/$block/<bench>/<corner>/meas.txt (filt_ac, filt_tune, filt_thd, filt_osc: `make filters`) and run/$block/filt_mc/mc/meas.txt (`make mc`), from [made_by [corners_run $block] [mc_runs_of $block]]; the area estimate from run/m1_$m1/design/$::typ_corner/design.txt (`make milestone`) and run/netlist/$block.spice.\n"
    }
    spit $::out/ranking.md $md
}

# ---------------------------------------------------------------- main
if {$plots && [catch {exec gnuplot --version}]} { puts "filtdoc: gnuplot missing (apt-get install gnuplot-nox)"; exit 1 }
if {![file exists $::hand_design]} { puts "filtdoc: no hand sizing in run/ (make hand)"; exit 1 }
set made {}
foreach block [dict keys [filters]] {
    if {![file exists $run/$block/filt_ac/$::typ_corner/meas.txt]} continue
    datasheet $block
    lappend made docs/${block}_datasheet.md
    puts "filtdoc $block: $::model_note"
}
ranking
missing_report filtdoc
puts "filtdoc: [join $made {, }], docs/ranking.md"
exit [expr {$errors > 0}]
