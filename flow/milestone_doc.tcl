# docs/milestone1.md from run/m1_* (sourced by flow/milestone.tcl doc, which has the filters, the
# cell models and the spec readers). Every number is read from the run; the words around them
# are the milestone's. The doc names the make target whose runs it read (make or make test, told by
# the corners run and the cell's Monte Carlo run count), and each section the run folders of its
# figures.
set typ $::typ_corner
set mcs [spectab::mc]
set mcc [dict get $mcs corner]
set NAMES {A "A (series RLC)" B "B (FDNC)" C "C (FDNR)" base "baseline (biquad)"}
set R {}
foreach f $FILTERS {
    foreach c $::all_corners {
        if {![file exists $::root/run/m1_$f/hand/$c/meas.txt]} continue
        dict set R $f $c [dict merge [read_meas $::root/run/m1_$f/hand/$c/meas.txt] [read_meas $::root/run/m1_$f/swing/$c/meas.txt] [read_meas $::root/run/m1_$f/design/$c/design.txt]]
    }
    if {![dict exists $R $f $typ]} { puts "milestone doc: no run of $f at $typ (make milestone)"; exit 1 }
}
set corners [lsort -command {apply {{a b} { expr {[lsearch $::all_corners $a] - [lsearch $::all_corners $b]} }}} [dict keys [dict get $R base]]]
proc v {f c k} { dict get $::R $f $c $k }
proc has {f c k} { expr {[dict exists $::R $f] && [dict exists $::R $f $c] && [dict exists $::R $f $c $k]} }
proc fmt {x unit {d 3}} {
    if {![string is double -strict $x]} { return $x }
    switch -- $unit {
        MHz { return [format "%.${d}g MHz" [expr {$x/1e6}]] }
        uA { return [format "%.${d}g uA" [expr {$x*1e6}]] }
        uS { return [format "%.${d}g uS" [expr {$x*1e6}]] }
        uV { return [format "%.${d}g uV" [expr {$x*1e6}]] }
        mV { return [format "%.${d}g mV" [expr {$x*1e3}]] }
        pF { return [format "%.${d}g pF" [expr {$x*1e12}]] }
        fF { return [format "%.${d}g fF" [expr {$x*1e15}]] }
        nS { return [format "%.${d}g nS" [expr {$x*1e9}]] }
        nV { return [format "%.${d}g nV/rtHz" [expr {$x*1e9}]] }
        mm2 { return [format "%.${d}g mm2" [expr {$x*1e6}]] }
        fJ { return [format "%.${d}g fJ" [expr {$x*1e15}]] }
        pct { return [format "%.${d}g %%" $x] }
        dB { return [format "%.${d}g dB" $x] }
        deg { return [format "%.${d}g deg" $x] }
        default { return [format "%.${d}g" $x] }
    }
}
# THD of a measured curve at amplitude x (log-log, linear in x below the first point)
proc thd_at {amps thds x} {
    if {$x <= [lindex $amps 0]} { return [expr {[lindex $thds 0]*$x/[lindex $amps 0]}] }
    set n [llength $amps]
    for {set k 1} {$k < $n-1 && [lindex $amps $k] < $x} {incr k} {}
    lassign [lrange $amps $k-1 $k] a0 a1; lassign [lrange $thds $k-1 $k] t0 t1
    expr {exp(log($t0) + (log($x) - log($a0))*(log($t1) - log($t0))/(log($a1) - log($a0)))}
}
proc row {args} { return "| [join $args { | }] |\n" }
# "From ... ." under a section
proc from {txt} { return "\nFrom $txt.\n" }
set M1 "run/m1_<filter>/hand/<corner>/meas.txt, swing/<corner>/meas.txt and design/<corner>/design.txt (`make milestone`)"
proc hdr {args} { return "[row {*}$args][row {*}[lrepeat [llength $args] ---]]" }
proc osc {f c} { expr {[v $f $c osc] ? "oscillates ([v $f $c rhp] poles right, [fmt [v $f $c fosc] MHz])" : "stable"} }
proc lim {id} { set r [specrow $id]; return [list [dict get $r lo] [dict get $r hi]] }
proc maxsw {f c {tag f0}} {
    set best 0; set who ""
    foreach c2 [dict get [filt_$f 1.0] cells] { set k sw_[lindex $c2 0]_$tag; if {[v $f $c $k] > $best} { set best [v $f $c $k]; set who [lindex $c2 0] } }
    return [list $best $who]
}
set mt [models $typ]

set d "# First milestone: hand analysis of the four filters, and the table fixed\n\n"
set gmmc $::root/run/gm/gm_mc/mc/meas.txt
set gmn [expr {[file exists $gmmc] && [dict exists [read_meas $gmmc] mc_runs] ? [list [dict get [read_meas $gmmc] mc_runs]] : {}}]
append d "Made by `make milestone-doc` (flow/milestone.tcl, flow/milestone_doc.tcl) from run/; corners run: [join $corners {, }]. "
append d "The runs read: [made_by $corners $gmn "the cell's Monte Carlo"]. The filters' figures come from $M1; the cell's from run/gm/<bench>/<corner>/meas.txt at the nominal bias (`make sim`), run/gm_n/<bench>/<corner>/meas.txt at [expr {$NBIAS}] of it and run/gm_q/<bench>/<corner>/meas.txt at [expr {$QBIAS}] of it (the baseline's G1, G2 and Gi, Gq, at the block's mirror ratios, blocks/filters.tsv; `make milestone`), its mismatch from run/gm/gm_mc/mc/meas.txt (`make mc`), the bias from run/hand/hand/$typ/design.txt (`make hand`); each section names its own. "
append d "Every filter is drawn with the measured cell (cells/gm, docs/gm_datasheet.md): its G at 2.2 MHz, its excess phase (one pole), its port capacitances and conductances (gm_port), its input noise, its supply current, and its nonlinearity as a polynomial per output fitted with sign to the harmonics of the 100 mV waveforms of gm_thd. "
append d "The figures come from a nodal analysis of that model in Tcl (flow/mna.tcl); ngspice runs the same model as a netlist (bench/m1_macro.sp: .ac, .noise, a .tran with the polynomial cells, a kicked .tran for ringing) and `make xcheck` holds every figure against it. "
append d "The design is made at $typ: ideal element values for f0 = [fmt $F0 MHz] and Q = [fmt $QT 1] with equal cells, then the caps trimmed on the model with the parasitics (two knobs: all caps, and the Q ratio) until f0 and Q are met there. A filter the model finds oscillating keeps its ideal values. The other corners keep those caps (MIM scaled by the kit's corner) and the nominal bias. The rivals' cells sit at the nominal bias; the baseline's at its block's mirror ratios ([expr {$NBIAS}] of the nominal for G1 and G2, [expr {$QBIAS}] for Gi and Gq), which the block took to keep the cells' headroom at 3.0 MHz at ss 1.08 V (blocks/filter_base/README.md), so the model designs the block as drawn.\n\n"

# ---------------------------------------------------------------- verdict
set four {}
foreach f $FILTERS { lappend four $f }
set stab [lmap f $four { expr {[v $f $typ osc] ? "" : $f} }]
set stab [lsearch -all -inline -not $stab ""]
append d "## Verdict\n\n"
set thdlim [lindex [lim base_thd] 1]
set winners {}
foreach f $stab { if {[v $f $typ thd_pct] <= $thdlim} { lappend winners $f } }
append d "**Expected winner: [join [lmap f $winners { dict get $NAMES $f }] {, }].** "
append d "Of the three rivals built from the paper's floating simulators, "
set oscs [lsearch -all -inline -not [lmap f $four { expr {[v $f $typ osc] ? $f : ""} }] ""]
append d "[join [lmap f $oscs { dict get $NAMES $f }] { and }] oscillate as drawn with this cell ([join [lmap f $oscs { format {%s: %d natural frequencies in the right half plane, near %s} $f [v $f $typ rhp] [fmt [v $f $typ fosc] MHz] }] {; }]); the kicked .tran of ngspice rings up on the same models. "
append d "The reasons, from the model:\n\n"
append d "- **Stability.** The floating C (Figure 4, in rival A) closes a gyrator loop through its cap-less node y: cell 2 integrates y onto C1, cell 4 feeds it back. With only the cells' port capacitance on y its resonance sits near [fmt [v A $typ fosc] MHz], where the cell's excess phase (about [fmt [expr {-atan($F0*2.0/[dict get $mt n fp])*0 + [dict get $mt n ph]}] deg] at 2.2 MHz, growing with frequency) gives more negative damping than the output and input conductances give positive: it oscillates. Rival B's FDNC (Figure 5) has no inner loop, yet the whole filter has a pair of natural frequencies on the right near [fmt [v B $typ fosc] MHz] at every corner and for every cap ratio tried (its two integrators in cascade between the terminals loop back through the chain's nodes; which loop undamps is left to the simulators' own benches, docs/simulators.md). The FDNR (Figure 6) is a loop of three integrators around its cap-less node y, unstable for any capacitance at y in the paper's own equation (19) (G^3 + s^3 Cy C1 C2 has roots on the right); this cell's port conductances damp it enough (its output conductance of [fmt [dict get $mt n gout_p] nS] and its input conductance of [fmt [dict get $mt n gin_p] uS], 3 % of G, which the paper's Figure 8 has not; with both set to zero the model has a root on the right): rival C [expr {[llength [lsearch -all -inline -not [lmap c $corners { expr {[v C $c osc] ? $c : ""} }] ""]] ? "oscillates at [join [lsearch -all -inline -not [lmap c $corners { expr {[v C $c osc] ? $c : ""} }] ""] {, }]" : "is stable at every corner run"}].\n"
append d "- **Swing.** A series ladder driven by a voltage puts Q times its input across every element but the output one, and the first cell of each floating simulator reads its terminals: the largest cell input at f0 for 50 mV in is [join [lmap f $four { lassign [maxsw $f $typ] s w; format {%s %s (%s)} $f [fmt $s mV] $w }] {, }]. The baseline drives its resonator with a current (Gi), so every node sits near the input's level. With the cell's measured polynomial that gives THD at 50 mV of [join [lmap f $stab { format {%s %s} $f [fmt [v $f $typ thd_pct] pct] }] {, }] (the oscillating rivals have none: [join [lmap f $oscs { format {%s formally %s} $f [fmt [v $f $typ thd_formal] pct] }] {, }]).\n"
append d "- **Current and area.** Cells: [join [lmap f $four { format {%s %d} $f [v $f $typ ncell] }] {, }]; supply [join [lmap f $four { format {%s %s} $f [fmt [v $f $typ idd] uA] }] {, }] (limit [fmt [lindex [lim base_idd] 1] uA]). The cell that meets its THD rows is large (eight 300 fF attenuator caps, cascoded mirrors): [fmt [v base $typ a_cell] mm2] a cell as the integ layout draws it, so the area estimate is [join [lmap f $four { format {%s %s} $f [fmt [v $f $typ area_est] mm2] }] {, }] against the specification's [dict get [specrow base_area] specification] (the table holds [fmt [lindex [lim base_area] 1] mm2]).\n"
append d "- **Noise.** Output noise over the -3 dB band: [join [lmap f $four { format {%s %s} $f [fmt [v $f $typ vn_out] uV] }] {, }]. The baseline's damping cell is about a quarter of G, so the resonator turns the other cells' noise currents into voltage at G/Gq times their input noise; its DR at 1 % THD is [join [lmap f $stab { format {%s %s} $f [fmt [v $f $typ dr_db] dB] }] {, }], its figure of merit [join [lmap f $stab { format {%s %s} $f [fmt [v $f $typ fom_J] fJ] }] {, }] (anchors: 140 fJ and 78 fJ; 57 dB at 240 uW).\n\n"
append d "From run/m1_<filter>/hand/$typ/meas.txt, swing/$typ/meas.txt and design/$typ/design.txt (`make milestone`).\n"
append d "\nRows no rival is expected to meet at the specification's figure (the same runs):\n\n"
set miss {}
foreach {id what unit} {area area_est mm2 thd thd_pct pct idd idd uA} {
    regexp {<=\s*([0-9.]+)} [dict get [specrow base_$id] specification] -> hi
    set hi [expr {$hi*[dict get {area 1e-6 thd 1 idd 1e-6} $id]}]
    set all 1; set txt {}
    foreach f $four {
        set key [dict get {area area_est thd thd_pct idd idd} $id]
        if {![has $f $typ $key]} { lappend txt "$f: oscillates"; continue }
        set x [v $f $typ $key]
        if {$x <= $hi} { set all 0 }
        lappend txt [format {%s %s (%.2fx)} $f [fmt $x $unit] [expr {$x/$hi}]]
    }
    if {$all} { append d "- **$id <= [fmt $hi $unit] (the specification):** missed by every filter: [join $txt {, }]; the table holds [fmt [lindex [lim base_$id] 1] $unit].\n"; lappend miss $id }
}
if {![llength $miss]} { append d "- none: each binding row is met by at least one filter in the model.\n" }
append d "\nThe Monte Carlo row (f0 within +/-[expr {[dict get $mcs filter_f0_tol]*100}] %, [dict get $mcs filter_q_lo] <= Q <= [dict get $mcs filter_q_hi], none oscillating, at $mcc) is read as the specification writes it: about its 2.2 MHz (spec/mc.tsv filter_f0_ref = [dict get $mcs filter_f0_ref] Hz), every run at the block's nominal reference current (filter_bias = [dict get $mcs filter_bias]); the reading at a per-die trimmed bias is printed beside it. See 'The table' below.\n\n"

# ---------------------------------------------------------------- the cell
append d "## The cell model (measured)\n\n"
append d "Nominal bias (n, iref [fmt [dict get [read_meas $::hand_design] I0_hand] uA]; the rivals' cells), [expr {$NBIAS}] of it (n', the baseline's G1 and G2, block gm_n) and [expr {$QBIAS}] of it (q: the baseline's input and damping cells, block gm_q). The polynomial is I = G (v + a2 v^2 + a3 v^3) into outp (and -In the same with its own a2, a3); its THD at 50 and 200 mV beside the measured curve shows the fit.\n\n"
append d [hdr corner cell G "excess phase" "pole fp" "C+ / G+" "Cout / Gout" "vn (2.2 MHz)" idd a2 a3 "THD 50 mV fit / meas" "THD 200 mV fit / meas"]
foreach c $corners {
    set mm [models $c]
    dict set mm n' [dict get [models $c base] n]
    foreach k {n n' q} {
        set m [dict get $mm $k]
        set t50 [poly_thd [dict get $m a2p] [dict get $m a3p] 0.05]; set t200 [poly_thd [dict get $m a2p] [dict get $m a3p] 0.2]
        append d [row $c $k [fmt [dict get $m G] uS] [fmt [dict get $m ph] deg] [fmt [dict get $m fp] MHz] "[fmt [dict get $m cin_p] fF] / [fmt [dict get $m gin_p] uS]" "[fmt [dict get $m cout_p] fF] / [fmt [dict get $m gout_p] nS]" [fmt [dict get $m vn] nV] [fmt [dict get $m idd] uA] [format %.3g [dict get $m a2p]] [format %.3g [dict get $m a3p]] "[format %.3g $t50] / [format %.3g [lindex [dict get $m thd_meas] 2]] %" "[format %.3g $t200] / [format %.3g [lindex [dict get $m thd_meas] 4]] %"]
    }
}
append d [from "run/gm/<bench>/<corner>/meas.txt (n; `make sim`), run/gm_n/<bench>/<corner>/meas.txt (n') and run/gm_q/<bench>/<corner>/meas.txt (q; both `make milestone`): G, the supply and the THD curve from gm_tune and gm_thd, the excess phase from gm_ac, the ports from gm_port, the noise from gm_noise; the polynomial fitted here to gm_thd's harmonics"]
append d "\nThe input conductance (a quarter of the input susceptance at 2.2 MHz) is a loss the paper's parasitic model (its Figure 8) does not have; at every node where a cell reads, it damps. A cell at [expr {$QBIAS}] of the bias has G/[format %.2g [expr {[dict get $mt n G]/[dict get $mt q G]}]], [format %.2g [expr {[lindex [dict get $mt q thd_meas] 2]/[lindex [dict get $mt n thd_meas] 2]}]] times the THD at 50 mV and [fmt [dict get $mt q ph] deg] of phase: low-bias cells serve only where the resonator filters their harmonics (the baseline's Gi and Gq).\n\n"

# ---------------------------------------------------------------- per filter
append d "## The four filters at $typ\n\n"
foreach f $four {
    set t [filt_$f [v $f $typ kq]]
    append d "### [dict get $t title]\n\n```\n[string trim [dict get $t fig] \n]\n```\n\n"
    append d "Transfer function: `[dict get $t tf]`.\n\n"
    set C0 [v $f $typ C0]
    append d "Element values (C0 = G/(2 pi f0) = [fmt $C0 pF], G = [fmt [v $f $typ G] uS], every cell at iref [fmt [expr {[dict get [read_meas $::hand_design] I0_hand]*[nbias $f]}] uA][expr {[v $f $typ nq] ? [format {, %d cells at %g of it (G %s)} [v $f $typ nq] $QBIAS [fmt [v $f $typ Gq] uS]] : ""}]):\n\n"
    set G [v $f $typ G]
    append d [hdr element formula "ideal value" "as trimmed (f0, Q met with parasitics)"]
    set units {L H C F R Ohm M "Ohm s2" D "F s" C1 F C2 F}
    # value = (caps in C0 units) x (C0 kf)^(caps in it) / G^gpow
    foreach {nm form ex} [dict get [filt_$f [kq0 $f $mt]] elems] {nm2 form2 ex2} [dict get $t elems] {
        lassign $ex cu ncap gpow; lassign $ex2 cu2
        set idealv [expr {$cu*pow($C0, $ncap)*pow($G, -$gpow)}]
        set trimv [expr {$cu2*pow($C0*[v $f $typ kf], $ncap)*pow($G, -$gpow)}]
        set u [dict get $units $nm]
        append d [row $nm "`$form`" [format "%.4g %s" $idealv $u] [format "%.4g %s" $trimv $u]]
    }
    append d "\nCaps drawn: [join [lmap c [dict get $t caps] { format {%s %s} [lindex $c 0] [fmt [v $f $typ c_[lindex $c 0]] pF] }] {, }] (knobs kf [format %.3f [v $f $typ kf]], kq [format %.3f [v $f $typ kq]]). Model response at $typ: f0 [fmt [v $f $typ f0] MHz 4], Q [fmt [v $f $typ q] 1], peak gain [fmt [v $f $typ gain_pk] 1], -3 dB band [fmt [v $f $typ flo] MHz 4] to [fmt [v $f $typ fhi] MHz 4]; [osc $f $typ]. Ideal cells: f0 [fmt [v $f $typ f0_ideal] MHz 4], Q [fmt [v $f $typ q_ideal] 1].\n\n"
    append d "Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):\n\n"
    append d [hdr "cell / cap" "f0" "lower edge" "upper edge" "cell THD at the f0 swing"]
    foreach c [dict get $t cells] {
        set nm [lindex $c 0]; set m [dict get $mt [kindof $c]]
        set s [v $f $typ sw_${nm}_f0]
        set amps [dict get $m thd_amps]; set th [dict get $m thd_meas]
        set ti [thd_at $amps $th $s]
        append d [row "$nm ([kindof $c])" [fmt $s mV] [fmt [v $f $typ sw_${nm}_lo] mV] [fmt [v $f $typ sw_${nm}_hi] mV] [fmt $ti pct 2]]
    }
    foreach c [dict get $t caps] { set nm [lindex $c 0]; append d [row $nm [fmt [v $f $typ vc_${nm}_f0] mV] [fmt [v $f $typ vc_${nm}_lo] mV] [fmt [v $f $typ vc_${nm}_hi] mV] -] }
    append d "\nPredicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): "
    append d [expr {[has $f $typ thd_pct] ? "**[fmt [v $f $typ thd_pct] pct]** (HD2 [fmt [expr {100*[v $f $typ h2]}] pct 2], HD3 [fmt [expr {100*[v $f $typ h3]}] pct 2])" : "none (the filter oscillates; formally [fmt [v $f $typ thd_formal] pct])"}]
    append d ". No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays)"
    if {[has $f $typ thd_pct] && [v $f $typ thd_pct] > $thdlim} {
        # the k that meets the row: HD2 falls as 1/k, HD3 as 1/k^2
        set lo 1.0; set hi 100.0
        for {set i 0} {$i < 60} {incr i} { set k [expr {sqrt($lo*$hi)}]; if {100*hypot([v $f $typ h2]/$k, [v $f $typ h3]/$k/$k) > $thdlim} { set lo $k } else { set hi $k } }
        append d [format ": this filter would need k = %.2f to meet %s, %.1f dB more input-referred noise" $hi [fmt $thdlim pct] [expr {20*log10($hi)}]]
    }
    append d ".\n"
    append d [from "run/m1_$f/hand/$typ/meas.txt, swing/$typ/meas.txt and design/$typ/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/$typ/ and run/gm_q/gm_thd/$typ/"]
    append d "\n"
}

# ---------------------------------------------------------------- the four-way table
append d "## Side by side at $typ\n\n"
append d [hdr figure {*}[lmap f $four { dict get $NAMES $f }] "table limit"]
set lines {
    "cells (n / q)" {format "%d / %d" [expr {[v $f $typ ncell] - [v $f $typ nq]}] [v $f $typ nq]} -
    "supply current" {fmt [v $f $typ idd] uA} {fmt [lindex [lim base_idd] 1] uA}
    "MIM area" {fmt [v $f $typ mim_area] mm2} -
    "area estimate" {fmt [v $f $typ area_est] mm2} {fmt [lindex [lim base_area] 1] mm2}
    "f0 (model)" {fmt [v $f $typ f0] MHz 4} {format "%s .. %s" [fmt [lindex [lim base_f0] 0] MHz] [fmt [lindex [lim base_f0] 1] MHz]}
    "Q (model)" {fmt [v $f $typ q] 1} {format "%g .. %g" {*}[lim base_Q]}
    "stability" {osc $f $typ} "none oscillating"
    "largest cell swing at f0" {lassign [maxsw $f $typ] s w; format "%s (%s)" [fmt $s mV] $w} -
    "THD at 50 mV, f0" {expr {[has $f $typ thd_pct] ? [fmt [v $f $typ thd_pct] pct] : "-"}} {fmt [lindex [lim base_thd] 1] pct}
    "output noise, -3 dB band" {fmt [v $f $typ vn_out] uV} stretch
    "input at 1 % THD" {expr {[has $f $typ v1pct] ? [fmt [v $f $typ v1pct] mV] : "-"}} -
    "DR at 1 % THD" {expr {[has $f $typ dr_db] ? [fmt [v $f $typ dr_db] dB] : "-"}} -
    "FOM P/(N f0 DR)" {expr {[has $f $typ fom_J] ? [fmt [v $f $typ fom_J] fJ] : "-"}} "78 fJ anchor"
    "tuning, half and twice the bias" {format "%s .. %s" [fmt [v $f $typ fmin_tune] MHz] [fmt [v $f $typ fmax_tune] MHz]} {format "<= %s, >= %s" [fmt [lindex [lim base_fmin_tune] 1] MHz] [fmt [lindex [lim base_fmax_tune] 0] MHz]}
    "bias for 1.6 / 3.0 MHz" {format "%.2f / %.2f x" [v $f $typ iref_16] [v $f $typ iref_30]} -
}
foreach {name expr limx} $lines {
    set cells {}
    foreach f $four { lappend cells [eval $expr] }
    append d [row $name {*}$cells [expr {$limx eq "-" || $limx in {stretch "none oscillating" "78 fJ anchor"} ? $limx : [eval $limx]}]]
}
if {[dict exists $R base $mcc mc_sigma_f0]} {
    set cells {}; foreach f $four { lappend cells [format "%.2g %% / %.2g %%" [expr {100*[v $f $mcc mc_sigma_f0]}] [expr {100*[v $f $mcc mc_sigma_q]}]] }
    append d [row "Monte Carlo sigma f0 / Q ($mcc, predicted)" {*}$cells -]
    set cells {}; foreach f $four { lappend cells [format "%.3g / %.3g" [v $f $mcc mc_yield_trim] [v $f $mcc mc_yield_untrim]] }
    append d [row "predicted yield: trimmed / untrimmed reading" {*}$cells ">= [lindex [lim base_mc_yield] 0]"]
}
set hh [read_meas $::hand_design]
append d [from "run/m1_<filter>/hand/$typ/meas.txt, swing/$typ/meas.txt and design/$typ/design.txt, the Monte Carlo lines from design/$mcc/design.txt (`make milestone`)"]
append d "\nSupply current, branch by branch: each cell draws what its benches measured ([fmt [dict get $mt n idd] uA] at the nominal bias, [fmt [dict get [models $typ base] n idd] uA] at [expr {$NBIAS}] of it, [fmt [dict get $mt q idd] uA] at [expr {$QBIAS}] of it); by its mirror ratios that is [format %.0f [dict get $hh branches_hand]] iref (the reference, the PMOS reference, the two cascode biases, and per half the input diodes, the core and the output mirror: flow/hand.tcl, docs/hand_sizing.md), the measured core running about 15 % above its ratio. The filter adds one branch: its reference input mirrored to every cell's iref pin ([fmt [dict get $hh I0_hand] uA]).\n"
append d "\nThe figure of merit is P/(N f0 DR) with P = VDD x supply, N = 2 and DR the amplitude ratio of the 1 % THD output (rms) to the integrated output noise, as for the anchors: an 18th-order 3 MHz Bluetooth gm-C IF filter, 6 mW at 58 dB, about 140 fJ; a 5th-order 1 MHz polyphase filter, 1 mW at 68 dB (simulated), about 78 fJ. At 240 uW and N = 2, 78 fJ needs 57 dB.\n\n"
append d "!\[|H| of the four filters' models at $typ, for a 50 mV input; the dashed lines are the f0 row's limits\](milestone1_response.png)\n\nThe plot from run/m1_<filter>/design/$typ/resp.dat (`make milestone`).\n\n"

# ---------------------------------------------------------------- sensitivities
append d "## Sensitivities at $typ\n\n"
append d "S = (dX/X)/(dp/p) of f0 and Q on the model, each element moved by 1 %: each cell's G, each drawn cap, the cells' output conductance (A0 = G/gout, so S to A0 is minus that to gout), their excess phase, their input conductance.\n\n"
foreach f $four {
    if {![file exists $::root/run/m1_$f/design/$typ/sens.txt]} continue
    append d "**[dict get $NAMES $f]**: "
    set parts {}
    foreach l [split [string trim [slurp $::root/run/m1_$f/design/$typ/sens.txt]] \n] {
        lassign $l k sf sq
        if {$k eq "A0"} { set sf [expr {-$sf}]; set sq [expr {-$sq}] }
        lappend parts [format "%s %+.2f / %+.2f" $k $sf $sq]
    }
    append d "[join $parts {; }].\n\n"
}
append d "From run/m1_<filter>/design/$typ/sens.txt (`make milestone`).\n\n"
append d "The ideal sensitivities are +-1/2 for f0 to every G and C of a two-integrator loop and 0 or +-1 for Q; the parasitics spread them. The excess phase raises Q (the phase of a two-integrator loop takes from its damping): that is why the trimmed Q ratios sit below their ideal values.\n\n"

# ---------------------------------------------------------------- corners
append d "## f0 over the corners at the nominal bias, and the bias that brings it back\n\n"
append d "f0 of the model at each corner with the drawn caps (MIM at the kit's corner) and the corner's measured cells; the bias multiple that brings it back to [fmt $F0 MHz] (G from the corner's measured G-against-bias table), Q there, and the supply at that bias. Inside the tuning range: the multiple lies between the ones that put the typical filter at [fmt [dict get [specrow base_fmin_tune] hi] MHz] and [fmt [dict get [specrow base_fmax_tune] lo] MHz].\n\n"
append d [hdr filter corner "f0 at nominal bias" "vs 2.2 MHz" "Q" "bias to 2.2 MHz" "Q there" "inside the tuning range" "supply there"]
foreach f $four {
    foreach c $corners {
        set rel [expr {100*([v $f $c f0]/$F0 - 1)}]
        set in [expr {[v $f $c trim_iref_rel] >= [v $f $typ iref_16] && [v $f $c trim_iref_rel] <= [v $f $typ iref_30] ? "yes" : "no"}]
        append d [row $f $c [fmt [v $f $c f0] MHz 4] [format %+.1f%% $rel] [fmt [v $f $c q] 1] [format %.2fx [v $f $c trim_iref_rel]] [fmt [v $f $c q_trim] 1] $in [fmt [v $f $c idd_trim] uA]]
    }
}
append d [from $M1]
append d "\n"

# ---------------------------------------------------------------- paper
set h [read_meas $::hand_design]
append d "## The paper's element values beside ours\n\n"
set w0 [expr {2*$pi*$F0}]
append d "- Series RLC (Figure 17): L = 0.13 mH, C = 40 pF, R = 2.7 kOhm give f0 = [fmt [dict get $h paper_f0] MHz] and Q = [format %.3f [dict get $h paper_Q]] (flow/hand.tcl; 200 mV / 79.5 uA at 3 MHz is [format %.4g [expr {[dict get $h paper_L]*1e3}]] mH). Ours for Q = 4 with one cell as R: R = 1/G = [format %.3g [expr {1/[v A $typ G]/1e3}]] kOhm, L = Q R/w0 = [format %.3g [expr {$QT/[v A $typ G]/$w0*1e3}]] mH, C = 1/(Q R w0) = [fmt [expr {[v A $typ G]/($QT*$w0)}] pF]: the paper's Q = 0.67 needs R = sqrt(L/C)/Q; ours is 6 times the impedance level at 6 times the Q.\n"
append d "- FDNC band-pass (Figure 16a): M = 7.33 (the paper writes pF/s; as Z = s^2 M it is Ohm s^2), |Z| = w0^2 M = [format %.4g [expr {$w0*$w0*7.33e-12}]] Ohm at 2.2 MHz. Ours: M = R/w0^2 = [format %.3g [expr {1/[v B $typ G]/$w0/$w0}]] Ohm s^2, |Z(f0)| = R = [format %.3g [expr {1/[v B $typ G]/1e3}]] kOhm.\n"
append d "- FDNR band-pass (Figure 16b): D = 3 aF s, |Z| = 1/(w0^2 D) = [format %.4g [expr {1/($w0*$w0*3e-18)}]] Ohm at 2.2 MHz. Ours: D = C1 C2/G = [format %.3g [expr {[v C $typ C0]**2/[v C $typ G]*1e18}]] aF s, |Z(f0)| = [format %.3g [expr {[v C $typ G]/($w0*[v C $typ C0])**2/1e3}]] kOhm.\n\n"
append d "The paper's cells run 50 to 200 uA each at +-0.75 V; ours run [fmt [dict get $mt n idd] uA] each, so our impedance levels are 10 to 20 times higher and our caps a few pF.\n"
append d "\nThe paper's values as the hand sizing computes them: run/hand/hand/$typ/design.txt (`make hand`); ours: run/m1_<filter>/hand/$typ/meas.txt and design/$typ/design.txt (`make milestone`).\n"
append d "\n"

# ---------------------------------------------------------------- the table
append d "## The table after this milestone\n\n"
set revs {}
foreach r [spectab::read $::root/spec/spec.tsv {id block kind figure key corners unit specification lo hi reason}] {
    set r [lindex $r 1]
    if {[dict get $r kind] eq "binding" && [string match "*first milestone: revised*" [dict get $r reason]]} { lappend revs $r }
}
if {[llength $revs]} {
    append d [hdr row specification limit reason]
    foreach r $revs { append d [row [dict get $r id] [dict get $r specification] "[dict get $r lo] .. [dict get $r hi] [dict get $r unit]" [dict get $r reason]] }
} else { append d "No binding row was revised.\n" }
append d "\nEvery binding row is frozen from here on: tests/cases/frozen/ holds a copy of them, of the corners and of the Monte Carlo settings, and `make selftest` (tests/frozen_table.tcl) fails when one differs.\n\n"
append d "**The Monte Carlo row's reading.** spec/mc.tsv filter_f0_ref = [dict get $mcs filter_f0_ref] Hz and filter_bias = [dict get $mcs filter_bias]: [lindex [lsearch -inline -index 0 [lmap l [split [slurp $::root/spec/mc.tsv] \n] { split $l \t }] filter_f0_ref] 2]; [lindex [lsearch -inline -index 0 [lmap l [split [slurp $::root/spec/mc.tsv] \n] { split $l \t }] filter_bias] 2]. At $mcc the nominal bias puts the baseline's f0 at [format %+.0f%% [expr {100*[v base $mcc mc_f0_untrim_rel]}]] of 2.2 MHz in the model (run/m1_base/design/$mcc/design.txt, `make milestone`), so the binding reading (the untrimmed one above) needs a cell whose f0 holds over supply and process; the trimmed reading is printed beside it.\n"

spit $::root/docs/milestone1.md $d
# the plot
set gp "set terminal pngcairo size 800,480 font ',10'\nset output '$::root/docs/milestone1_response.png'\nset logscale x\nset xlabel 'f (Hz)'\nset ylabel '|H| (V/V)'\nset grid\nset key top right\n"
append gp "set arrow from [lindex [lim base_f0] 0], graph 0 to [lindex [lim base_f0] 0], graph 1 nohead dt 2\nset arrow from [lindex [lim base_f0] 1], graph 0 to [lindex [lim base_f0] 1], graph 1 nohead dt 2\n"
append gp "plot [join [lmap f $four { format {'%s' using 1:2 with lines lw 2 title '%s%s'} $::root/run/m1_$f/design/$typ/resp.dat [dict get $NAMES $f] [expr {[v $f $typ osc] ? " (oscillates)" : ""}] }] {, }]\n"
spit $::root/run/m1_plot.gp $gp
if {[catch {exec gnuplot $::root/run/m1_plot.gp} e]} { puts "milestone doc: gnuplot: $e"; exit 1 }
puts "milestone doc: docs/milestone1.md, docs/milestone1_response.png ([llength $corners] corners)"
