# First milestone: hand analysis of the four filters with the measured cell (docs/milestone1.md).
#
#   tclsh flow/milestone.tcl list               the filters
#   tclsh flow/milestone.tcl run FILTER CORNER  one filter at one corner -> run/m1_FILTER/{hand,swing}/CORNER/meas.txt
#                                               and run/m1_FILTER/design/CORNER/design.txt
#   tclsh flow/milestone.tcl doc                docs/milestone1.md (and its plot) from run/m1_*
#
# The cell is what its benches measured at the corner (run/gm/*/CORNER): G at 2.2 MHz, the excess
# phase (as one pole), the port admittances (gm_port), the input noise, the supply current, and
# its nonlinearity as a polynomial I = G (v + a2 v^2 + a3 v^3) per output, fitted with sign to the
# harmonics of gm_thd's 100 mV waveforms. Every rival is drawn with that one cell at the nominal
# bias, f0 and Q set by caps; the baseline with its cells at the block's mirror ratios
# (blocks/filters.tsv: G1, G2 at nbias of the nominal, block gm_n; Gi, Gq at qbias, block gm_q). The design is made at the typical corner (ideal element values, then the caps trimmed on
# the nodal model with the cell's parasitics so that f0 = 2.2 MHz and Q = 4 there); the other
# corners keep those caps (MIM scaled by the kit's corner) and the nominal bias.
# Figures come from a nodal analysis of the model (flow/mna.tcl); ngspice runs the same model as
# a netlist (bench/m1_macro.sp: .ac, .noise, .tran with the polynomial cells) for second values.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] mna.tcl]
source [file join [file dirname [info script]] dft.tcl]
set pi [expr {acos(-1)}]
set FILTERS {A B C base}
set VIN 0.05                 ;# the specification's THD row: 50 mV peak differential input at f0
set ORDER 2                  ;# every rival is a second-order band-pass (N of the figure of merit)

# ---------------------------------------------------------------- the table's targets
proc specrow {id} { spectab::row $id }
proc mid {id} { expr {([dict get [specrow $id] lo] + [dict get [specrow $id] hi]) / 2.0} }
set F0 [mid base_f0]
set QT [mid base_Q]

# ---------------------------------------------------------------- the kit's MIM model
# area capacitance per corner section of cornerCAP.lib, and the mismatch of capacitors_mod_mismatch.lib
proc kitcap {} {
    set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set t [slurp $lib/cornerCAP.lib]
    set out {}
    # the sections spec/corners.tsv names
    set secs {}
    dict for {k d} [spectab::corners] { lappend secs [dict get $d cap] }
    foreach sec [lsort -unique $secs] {
        if {![regexp "\\.LIB $sec\\s*\n\\.param cap_carea\\s*=\\s*(\[0-9.eE*+-\]+)" $t -> v]} { error "milestone: no cap_carea in section $sec of cornerCAP.lib" }
        dict set out $sec [expr $v]
    }
    if {![regexp {cap_carea_mm='agauss\(1,\s*([0-9.eE+-]+)} [slurp $lib/capacitors_mod_mismatch.lib] -> mm]} { error "milestone: no cap_carea_mm in capacitors_mod_mismatch.lib" }
    dict set out mm $mm
    return $out
}
set CPERI 40e-18     ;# F/um, the perimeter term of cap_cmim (as flow/hand.tcl)
# side of a square cap_cmim of capacitance C at the typical area term (um)
proc mim_side {c} { set ca [dict get $::KCAP $::CAPTYP]; expr {(-4*$::CPERI + sqrt(16*$::CPERI**2 + 4*$ca*$c))/(2*$ca)} }

# ---------------------------------------------------------------- the cell, as measured
proc meas_of {bench corner {blk gm}} {
    set f $::root/run/$blk/$bench/$corner/meas.txt
    if {![file exists $f]} { error "milestone: no $f (make sim first)" }
    read_meas $f
}
# polynomial per output from the 100 mV waveforms of gm_thd: Ip = G(v + a2p v^2 + a3p v^3) into outp,
# -In = G(v + a2n v^2 + a3n v^3) drawn from outn; v takes the fundamental's phase (the cell's lag)
proc cell_poly {corner blk} {
    set f $::root/run/$blk/gm_thd/$corner/xc_thd_100.dat
    set w [read_wave $f]
    set t [wave_col $w time $f]
    set ip [wave_col $w ip $f]
    set in [lmap s [wave_col $w isum $f] p $ip { expr {-($s - $p)} }]
    set A 0.1
    set out {}; set quad 0.0
    foreach y [list $ip $in] {
        lassign [dft $t $y $::F0 end 4 {1 2 3}] x1 x2 x3
        set m1 [cabs $x1]; set th [expr {atan2([lindex $x1 1], [lindex $x1 0])}]
        set r2 [mna::mul $x2 [list [expr {cos(-2*$th)}] [expr {sin(-2*$th)}]]]
        set r3 [mna::mul $x3 [list [expr {cos(-3*$th)}] [expr {sin(-3*$th)}]]]
        lappend out [expr {2*[lindex $r2 0]/($m1*$A)}] [expr {4*[lindex $r3 0]/($m1*$A*$A)}]
        # how far the harmonics are from the in-phase polynomial (memory): printed
        set quad [expr {max($quad, abs([lindex $r2 1])/max(1e-30,[cabs $r2]), abs([lindex $r3 1])/max(1e-30,[cabs $r3]))}]
    }
    lassign $out a2p a3p a2n a3n
    return [list $a2p $a3p $a2n $a3n $quad]
}
proc cell_model {corner {blk gm}} {
    lassign [corner $corner] mos cap vdd temp
    set tune [meas_of gm_tune $corner $blk]; set thd [meas_of gm_thd $corner $blk]
    set ac [meas_of gm_ac $corner $blk]; set noi [meas_of gm_noise $corner $blk]; set port [meas_of gm_port $corner $blk]
    set G [dict get $tune G_nom]
    set ph [dict get $ac ph_exc]
    if {$ph >= 0} { error "milestone: gm_ac ph_exc $ph at $corner: no phase lag to model" }
    set tab {}
    foreach l [split [slurp $::root/run/$blk/gm_tune/$corner/gm_tune.dat] \n] {
        if {[llength $l] >= 2 && [string is double -strict [lindex $l 0]]} { lappend tab [lrange $l 0 1] }
    }
    lassign [cell_poly $corner $blk] a2p a3p a2n a3n quad
    set m [dict create corner $corner vdd $vdd temp $temp G $G ph $ph fp [expr {$::F0/tan(-$ph*$::pi/180)}] \
        vn [dict get $noi vn_2m2] idd [dict get $tune idd] tab $tab capf [expr {[dict get $::KCAP $cap]/[dict get $::KCAP $::CAPTYP]}] \
        a2p $a2p a3p $a3p a2n $a2n a3n $a3n quad $quad]
    foreach k {cin_p gin_p cin_n gin_n cout_p gout_p cout_n gout_n} { dict set m $k [dict get $port $k] }
    foreach a {10 25 50 100 200 400} { dict lappend m thd_amps [expr {$a*1e-3}]; dict lappend m thd_meas [dict get $thd thd${a}_pct] }
    dict set m thddiff100 [dict get $thd thddiff_pct]
    return $m
}
# THD (%) of one output of the polynomial cell at amplitude v: HD2 = |a2| v/2, HD3 = |a3| v^2/4
proc poly_thd {a2 a3 v} { expr {100*hypot($a2*$v/2, $a3*$v*$v/4)} }
# G at bias iref from the corner's measured table (log-log, end slopes beyond it), and back
proc g_of_iref {tab i} {
    set n [llength $tab]
    for {set k 1} {$k < $n-1 && [lindex $tab $k 0] < $i} {incr k} {}
    lassign [lindex $tab $k-1] i0 g0; lassign [lindex $tab $k] i1 g1
    expr {exp(log($g0) + (log($i) - log($i0))*(log($g1) - log($g0))/(log($i1) - log($i0)))}
}
proc iref_of_g {tab g} {
    set n [llength $tab]
    for {set k 1} {$k < $n-1 && [lindex $tab $k 1] < $g} {incr k} {}
    lassign [lindex $tab $k-1] i0 g0; lassign [lindex $tab $k] i1 g1
    expr {exp(log($i0) + (log($g) - log($g0))*(log($i1) - log($i0))/(log($g1) - log($g0)))}
}

# ---------------------------------------------------------------- the four filters
# Each returns the drawing with equal cells: cells {NAME INP INN OUTP OUTN}, caps {NAME A B UNITS}
# (UNITS of C0 = G/(2 pi f0), a function of the Q knob kq, ideal kq = Q), the output node, the
# transfer function, the element formulas, and an ASCII figure. The floating simulators are
# those of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor"
# (Section 2.2, Figures 3 to 7), wired as its parasitic analysis (Section 2.3) has them.
# A cell injects G vd into OUTP and draws it from OUTN.
proc sim_L {nm a b c} {
    # Figure 3: L = C1/(G1 G2); cell 1 integrates V(a) - V(b) on C1, cell 2 returns G V(C1)
    return [list cells [list [list ${nm}1 $a $b $c 0] [list ${nm}2 $c 0 $b $a]] caps {}]
}
proc sim_R {nm a b} {
    # Figure 7: R = 1/G1 (b = 0: the grounded form)
    return [list cells [list [list ${nm}1 $a $b $b $a]] caps {}]
}
proc filt_A {kq} {
    set L [sim_L L in n1 xL]
    set cells [dict get $L cells]
    # floating C, Figure 4: C = G1 G3 C1/(G2 G4). Cell 1 drives the cap-less node y, where cell 4
    # closes a gyrator loop through cell 2 and C1 (x): V(x) = G1/G4 V(ab), V(y) = s C1 V(ab)/G;
    # cell 3 returns G V(y) to the terminals
    lappend cells {C1 n1 out y 0} {C2 y 0 xC 0} {C4 0 xC y 0} {C3 y 0 out n1}
    lappend cells {*}[dict get [sim_R R out 0] cells]
    dict create cells $cells caps [list [list CL xL 0 $kq] [list CC xC 0 [expr {1.0/$kq}]]] out out \
        elems [list L "C_L/G^2" [list $kq 1 2] C "C_C (G1 G3/(G2 G4) = 1)" [list [expr {1.0/$kq}] 1 0] R "1/G" {1 0 1}] \
        tf "V(out)/V(in) = (s R/L) / (s^2 + s R/L + 1/(L C)),  w0 = 1/sqrt(L C) = G/sqrt(C_L C_C),  Q = sqrt(L/C)/R = sqrt(C_L/C_C)" \
        title "A: series RLC of floating L, C and R simulators" \
        fig {
  in o--[ L: gL1 -> C_L -> gL2 ]--o n1 --[ C: gC1 -> y <-gC4- C_C <- gC2; gC3 ]--o out
                                                                               |
                                                                    [ R: gR1 ]-+-- vcm
  (output across R; every cell at the nominal bias; Q from C_L/C_C = Q^2)}
}
proc filt_B {kq} {
    set cells [dict get [sim_R R in n1] cells]
    # floating FDNC, Figure 5: Z = s^2 C1 C2/(G1 G2 G3), two integrators in cascade (x1, x2)
    lappend cells {F1 n1 out x1 0} {F2 x1 0 x2 0} {F3 x2 0 out n1}
    lappend cells {*}[dict get [sim_L L out 0 xL] cells]
    dict create cells $cells caps [list [list C1 x1 0 $kq] [list C2 x2 0 [expr {1.0/$kq}]] [list CL xL 0 [expr {1.0/$kq}]]] out out \
        elems [list R "1/G" {1 0 1} M "C1 C2/G^3" {1 2 3} L "C_L/G^2" [list [expr {1.0/$kq}] 1 2]] \
        tf "V(out)/V(in) = s L/(s^2 M + s L + R) = (s L/M)/(s^2 + s L/M + R/M),  w0 = sqrt(R/M) = G/sqrt(C1 C2),  Q = sqrt(R M)/L = sqrt(C1 C2)/C_L" \
        title "B: band-pass around a floating FDNC (the series RLC scaled by s: R -> L, L -> FDNC, C -> R)" \
        fig {
  in o--[ R: gR1 ]--o n1 --[ FDNC: gF1 -> C1 -> gF2 -> C2 -> gF3 ]--o out --[ L: gL1 -> C_L -> gL2 ]-- vcm
  (output across the grounded L; C1 = Q C0 keeps x1 at the input's level, C1 C2 = C0^2)}
}
proc filt_C {kq} {
    # floating FDNR, Figure 6: Z = 1/(s^2 D), D = G1 G3 C1 C2/(G2 G4 G5). Cell 1 drives the cap-less
    # node y; cells 2, 4 integrate on C1 (x1) and C2 (x2); cell 5 closes the loop back to y
    set cells {{F1 in n1 y 0} {F2 y 0 x1 0} {F4 x1 0 x2 0} {F5 0 x2 y 0} {F3 y 0 n1 in}}
    lappend cells {*}[dict get [sim_R R n1 out] cells]
    dict create cells $cells caps [list [list C1 x1 0 $kq] [list C2 x2 0 [expr {1.0/$kq}]] [list Cp out 0 $kq]] out out \
        elems [list D "C1 C2/G" {1 2 1} R "1/G" {1 0 1} C "C'" [list $kq 1 0]] \
        tf "V(out)/V(in) = (s/(R C'))/(s^2 + s/(R C') + 1/(R D)),  w0 = 1/sqrt(R D) = G/sqrt(C1 C2),  Q = w0 R C' = C'/C0" \
        title "C: band-pass around a floating FDNR (the series RLC scaled by 1/s: R -> C', L -> R, C -> FDNR)" \
        fig {
  in o--[ FDNR: gF1 -> y -> gF2 -> C1 -> gF4 -> C2 -> gF5 -> y; gF3 ]--o n1 --[ R: gR1 ]--o out --|| C' -- vcm
  (output across the grounded MIM cap C'; y has no cap of its own: a loop of three integrators)}
}
proc filt_base {kq} {
    # two-integrator loop: v1 = band-pass (C1, damping cell Q), v2 = low-pass (C2)
    set cells {{Gi in 0 v1 0 q} {Gq 0 v1 v1 0 q} {G1 v1 0 v2 0} {G2 0 v2 v1 0}}
    dict create cells $cells caps [list [list C1 v1 0 $kq] [list C2 v2 0 [expr {1.0/$kq}]]] out v1 \
        elems [list C1 "C0 Q Gq/G" [list $kq 1 0] C2 "C0 G/(Q Gq)" [list [expr {1.0/$kq}] 1 0]] \
        tf "V(v1)/V(in) = (s Gi/C1)/(s^2 + s Gq/C1 + G^2/(C1 C2)),  w0 = G/sqrt(C1 C2),  Q = (G/Gq) sqrt(C1/C2),  gain at f0 = Gi/Gq = 1" \
        title "baseline: two-integrator gm-C biquad" \
        fig {
  in o--[ Gi ]--> v1 ==+== C1 -- vcm        v1 --[ G1 ]--> v2 ==+== C2 -- vcm
                 [ Gq ]-+ (v1 to v1: damping)   v2 --[ G2 ]--> v1 (inverting)
  (band-pass at v1; G1, G2 and Gi = Gq at the block's mirror ratios, blocks/filters.tsv: Q from G/Gq and C1/C2)}
}

# the circuit for the nodal solver: cells with the corner's G (times gs), pole and port
# admittances; caps in units of C0 times the knob kf and the corner's MIM factor
proc circuit {topo m C0 kf {gs 1.0} {vin 0.05} {pert {}}} {
    set el {}
    set p [dict merge {g {} c {} gout 1.0 fp 1.0 gin 1.0} $pert]
    foreach c [dict get $topo cells] {
        lassign $c nm ip in op on
        set mk [dict get $m [kindof $c]]
        set g [expr {[dict get $mk G]*$gs*([dict exists $p g $nm] ? [dict get $p g $nm] : 1.0)}]
        lappend el [list cell $nm $ip $in $op $on $g [expr {[dict get $mk fp]*[dict get $p fp]}]]
        foreach {node s} [list $ip p $in n] { if {$node ne "0"} { lappend el [list C $node 0 [dict get $mk cin_$s]] [list Gl $node 0 [expr {[dict get $mk gin_$s]*[dict get $p gin]}]] } }
        foreach {node s} [list $op p $on n] { if {$node ne "0"} { lappend el [list C $node 0 [dict get $mk cout_$s]] [list Gl $node 0 [expr {[dict get $mk gout_$s]*[dict get $p gout]}]] } }
    }
    foreach c [dict get $topo caps] {
        lassign $c nm a b u
        lappend el [list C $a $b [expr {$u*$C0*$kf*[dict get $m n capf]*([dict exists $p c $nm] ? [dict get $p c $nm] : 1.0)}]]
    }
    dict create fixed [list in [list $vin 0]] elems $el
}
proc cap_count {ckt} {
    set n 0; set seen {}
    foreach e [dict get $ckt elems] {
        if {[lindex $e 0] eq "C"} { foreach x [lrange $e 1 2] { if {$x ne "0" && $x ni [dict keys [dict get $ckt fixed]] && $x ni $seen} { lappend seen $x; incr n } } }
        if {[lindex $e 0] eq "cell" && [lindex $e 7] > 0} { incr n }
    }
    return $n
}

# |H(f)| and f0, Q of the band-pass from the response: the peak (golden section), the -3 dB edges
proc habs {ckt out f} { mna::abs [dict get [mna::solve $ckt $f] $out] }
proc f0q {ckt out vin} {
    set best 0; set fb 0
    for {set k 0} {$k <= 80} {incr k} {
        set f [expr {0.3e6*pow(10.0, $k/80.0*log10(30.0))}]
        set h [habs $ckt $out $f]
        if {$h > $best} { set best $h; set fb $f }
    }
    set r [expr {pow(10.0, log10(30.0)/80.0)}]
    set a [expr {$fb/$r}]; set b [expr {$fb*$r}]
    set g [expr {(sqrt(5.0) - 1)/2}]
    for {set k 0} {$k < 40} {incr k} {
        set x1 [expr {$b - $g*($b - $a)}]; set x2 [expr {$a + $g*($b - $a)}]
        if {[habs $ckt $out $x1] > [habs $ckt $out $x2]} { set b $x2 } else { set a $x1 }
    }
    set f0 [expr {($a + $b)/2}]
    set hp [habs $ckt $out $f0]
    set lvl [expr {$hp/sqrt(2)}]
    set edges {}
    foreach {lo hi} [list [expr {$f0/20}] $f0 $f0 [expr {$f0*20}]] {
        for {set k 0} {$k < 60} {incr k} {
            set fm [expr {sqrt($lo*$hi)}]
            set above [expr {[habs $ckt $out $fm] > $lvl}]
            if {[llength $edges] == 0} { if {$above} { set hi $fm } else { set lo $fm } } else { if {$above} { set lo $fm } else { set hi $fm } }
        }
        lappend edges [expr {sqrt($lo*$hi)}]
    }
    lassign $edges fl fh
    return [dict create f0 $f0 q [expr {$f0/($fh - $fl)}] gain [expr {$hp/$vin}] flo $fl fhi $fh]
}

# trim kf, kq on the model so that f0 = F0 and Q = QT (Newton in log space, numerical Jacobian)
proc trim {name m C0} {
    set kf 1.0; set kq [kq0 $name $m]
    for {set it 0} {$it < 30} {incr it} {
        set r [f0q [circuit [filt_$name $kq] $m $C0 $kf] [dict get [filt_$name $kq] out] $::VIN]
        set e1 [expr {log([dict get $r f0]/$::F0)}]; set e2 [expr {log([dict get $r q]/$::QT)}]
        if {abs($e1) < 1e-4 && abs($e2) < 1e-4} break
        set J {}
        foreach {dkf dkq} {1.01 1.0 1.0 1.01} {
            set rr [f0q [circuit [filt_$name [expr {$kq*$dkq}]] $m $C0 [expr {$kf*$dkf}]] [dict get [filt_$name $kq] out] $::VIN]
            lappend J [expr {log([dict get $rr f0]/[dict get $r f0])/log(1.01)}] [expr {log([dict get $rr q]/[dict get $r q])/log(1.01)}]
        }
        lassign $J a c b d
        set det [expr {$a*$d - $b*$c}]
        if {abs($det) < 1e-9} { error "milestone: trim of $name: the knobs do not move f0 and Q independently" }
        set x1 [expr {(-$e1*$d + $b*$e2)/$det}]; set x2 [expr {(-$a*$e2 + $c*$e1)/$det}]
        # damped: at most 25 % a step (Q is far from linear in the knobs near its loss limit)
        set big [expr {max(abs($x1), abs($x2))/0.22}]
        if {$big > 1} { set x1 [expr {$x1/$big}]; set x2 [expr {$x2/$big}] }
        set kf [expr {$kf*exp($x1)}]; set kq [expr {$kq*exp($x2)}]
    }
    if {abs($e1) > 1e-3 || abs($e2) > 1e-3} { error "milestone: trim of $name did not converge (f0 [dict get $r f0], Q [dict get $r q])" }
    return [list $kf $kq]
}

# cell input swings and cap voltages (peak, V) at frequency f for the input VIN
proc swings {topo ckt f} {
    set v [mna::solve $ckt $f]
    set out {}
    foreach c [dict get $topo cells] { lassign $c nm ip in; dict set out sw_$nm [mna::abs [mna::sub [dict get $v $ip] [dict get $v $in]]] }
    foreach c [dict get $topo caps] { lassign $c nm a b; dict set out vc_$nm [mna::abs [mna::sub [dict get $v $a] [dict get $v $b]]] }
    return [list $out $v]
}
# harmonics at the output from the cell polynomials (first order: each cell's 2nd and 3rd harmonic
# currents, with their phases, injected into the linear circuit at 2f and 3f)
proc harmonics {topo ckt m f v} {
    set res {}
    foreach n {2 3} {
        set inj {}
        foreach c [dict get $topo cells] {
            lassign $c nm ip in op on
            set vd [dict get $v d.$nm]
            set g [expr {[lindex [lsearch -inline -index 1 [dict get $ckt elems] $nm] 6]}]
            set mk [dict get $m [kindof $c]]
            set kp [dict get $mk [expr {$n == 2 ? "a2p" : "a3p"}]]; set kn [dict get $mk [expr {$n == 2 ? "a2n" : "a3n"}]]
            set base [mna::scale [mna::pow $vd $n] [expr {$g/($n == 2 ? 2.0 : 4.0)}]]
            if {$op ne "0"} { lappend inj $op [mna::scale $base $kp] }
            if {$on ne "0"} { lappend inj $on [mna::scale $base [expr {-$kn}]] }
        }
        # the injections may name the same node twice: add them up
        set sum {}
        foreach {x z} $inj { if {[dict exists $sum $x]} { dict set sum $x [mna::add [dict get $sum $x] $z] } else { dict set sum $x $z } }
        set vh [mna::solve $ckt [expr {$n*$f}] $sum 0]
        lappend res [mna::abs [dict get $vh [dict get $topo out]]]
    }
    return $res
}
# output noise (V rms) over [f1, f2]: every cell's input noise through the adjoint transfer
proc noise_int {topo ckt m f1 f2 {np 41}} {
    set tot 0.0; set prev ""
    for {set k 0} {$k < $np} {incr k} {
        set f [expr {$f1 + ($f2 - $f1)*$k/($np - 1.0)}]
        set tr [mna::adjoint $ckt $f [dict get $topo out]]
        set psd 0.0
        foreach c [dict get $topo cells] { set psd [expr {$psd + ([mna::abs [dict get $tr d.[lindex $c 0]]]*[dict get $m [kindof $c] vn])**2}] }
        if {$prev ne ""} { set tot [expr {$tot + ($psd + $prev)/2*($f2 - $f1)/($np - 1.0)}] }
        set prev $psd
    }
    expr {sqrt($tot)}
}
# f0 with every G scaled by gs (bias), and the gs that puts f0 back on F0
proc f0_at {name kq m C0 kf gs} { dict get [f0q [circuit [filt_$name $kq] $m $C0 $kf $gs] [dict get [filt_$name $kq] out] $::VIN] f0 }
proc gs_for_f0 {name kq m C0 kf} {
    set gs 1.0
    for {set it 0} {$it < 20} {incr it} {
        set f [f0_at $name $kq $m $C0 $kf $gs]
        if {abs($f/$::F0 - 1) < 1e-5} break
        set f2 [f0_at $name $kq $m $C0 $kf [expr {$gs*1.01}]]
        set gs [expr {$gs*exp(log($::F0/$f)*log(1.01)/log($f2/$f))}]
    }
    return $gs
}

# ---------------------------------------------------------------- one filter at one corner
proc run_one {name corner} {
    set typ $::typ_corner
    set mt [models $typ $name]
    set m [models $corner $name]
    set C0 [expr {[dict get $mt n G]/(2*$::pi*$::F0)}]
    # the design: ideal (kf 1, kq = Q) and trimmed at the typical corner; an oscillating
    # design keeps its ideal values (its response is formal)
    set topo0 [filt_$name [kq0 $name $mt]]
    set bare {cin_p 0 cin_n 0 cout_p 0 cout_n 0 gin_p 0 gin_n 0 gout_p 0 gout_n 0 fp 0}
    set ideal [f0q [circuit $topo0 [dict merge $mt [list n [dict merge [dict get $mt n] $bare] q [dict merge [dict get $mt q] $bare]]] $C0 1.0] [dict get $topo0 out] $::VIN]
    set ct [circuit $topo0 $mt $C0 1.0]
    lassign [mna::rhp $ct [cap_count $ct] 10.0 1e11] rhp_t
    if {$rhp_t == 0} { lassign [trim $name $mt $C0] kf kq } else { set kf 1.0; set kq [kq0 $name $mt] }
    set topo [filt_$name $kq]
    set ckt [circuit $topo $m $C0 $kf]
    lassign [mna::rhp $ckt [cap_count $ckt] 10.0 1e11] rhp fosc
    set r [f0q $ckt [dict get $topo out] $::VIN]
    dict with r {}
    set out [dict get $topo out]
    # swings at f0 and at the -3 dB edges
    set sw {}
    foreach {tag f} [list f0 $f0 lo $flo hi $fhi] {
        lassign [swings $topo $ckt $f] s v
        dict for {k x} $s { dict set sw ${k}_$tag $x }
        if {$tag eq "f0"} { set v0 $v }
    }
    lassign [harmonics $topo $ckt $m $f0 $v0] h2 h3
    set h1 [mna::abs [dict get $v0 $out]]
    set thd [expr {100*hypot($h2, $h3)/$h1}]
    # 1 % THD: HD2 grows as the amplitude, HD3 as its square
    set lo 0.0; set hi 1000.0
    for {set k 0} {$k < 80} {incr k} {
        set a [expr {($lo + $hi)/2}]
        if {100*hypot($a*$h2, $a*$a*$h3)/$h1 > 1.0} { set hi $a } else { set lo $a }
    }
    set v1pct [expr {$lo*$::VIN}]
    set vno [noise_int $topo $ckt $m $flo $fhi]
    set ncell [llength [dict get $topo cells]]
    set iref [expr {[dict get [read_meas $::hand_design] I0_hand]*[nbias $name]}]
    set idd [filter_idd $topo $m]
    set dr [expr {20*log10($lo*$h1/sqrt(2)/$vno)}]
    set fom [expr {[dict get $m n vdd]*$idd/($::ORDER*$f0*pow(10.0, $dr/20))}]
    set hand [dict create f0 $f0 q $q gain_pk $gain flo $flo fhi $fhi vn_out $vno idd $idd osc [expr {$rhp > 0}]]
    if {$rhp == 0} { dict set hand thd_pct $thd; dict set hand v1pct $v1pct; dict set hand dr_db $dr; dict set hand fom_J $fom }
    # design figures (computed, not measured): knobs, caps, element values, bias trim, tuning
    set des [dict create kf $kf kq $kq ncell $ncell rhp $rhp fosc $fosc C0 $C0 G [dict get $m n G] Gq [dict get $m q G] idd_cell [dict get $m n idd] idd_cellq [dict get $m q idd] \
        f0_ideal [dict get $ideal f0] q_ideal [dict get $ideal q] h2 [expr {$h2/$h1}] h3 [expr {$h3/$h1}] thd_formal $thd fp [dict get $m n fp] fpq [dict get $m q fp] nq [llength [lmap c [dict get $topo cells] { if {[kindof $c] eq "q"} { set c } else continue }]]]
    foreach c [dict get $topo caps] { lassign $c nm a b u; dict set des c_$nm [expr {$u*$C0*$kf*[dict get $m n capf]}] }
    set gs [gs_for_f0 $name $kq $m $C0 $kf]
    set tab [dict get $m n tab]
    set gnom [g_of_iref $tab $iref]
    set irel [expr {[iref_of_g $tab [expr {$gs*$gnom}]]/$iref}]
    dict set des trim_gs $gs
    dict set des trim_iref_rel $irel
    dict set des idd_trim [expr {$irel*$idd}]
    set rt [f0q [circuit $topo $m $C0 $kf $gs] $out $::VIN]
    dict set des q_trim [dict get $rt q]
    if {$corner eq $typ} {
        # tuning: f0 at half and twice the bias (G from the measured table), the bias for 1.6 and 3.0 MHz
        dict set des fmin_tune [f0_at $name $kq $m $C0 $kf [expr {[g_of_iref $tab [expr {0.5*$iref}]]/$gnom}]]
        dict set des fmax_tune [f0_at $name $kq $m $C0 $kf [expr {[g_of_iref $tab [expr {2.0*$iref}]]/$gnom}]]
        foreach {k ft} [list iref_16 [dict get [specrow base_fmin_tune] hi] iref_30 [dict get [specrow base_fmax_tune] lo]] {
            set F0save $::F0; set ::F0 $ft
            set g [gs_for_f0 $name $kq $m $C0 $kf]
            set ::F0 $F0save
            dict set des $k [expr {[iref_of_g $tab [expr {$g*$gnom}]]/$iref}]
        }
        # area: the cell as the integ layout draws it (its own cap array taken out), each cap a square
        set af $::root/run/integ/layout_area/$typ/meas.txt
        if {![file exists $af]} { error "milestone: no $af (make signoff first)" }
        set aint [dict get [read_meas $af] area]
        set mim 0.0; set foot 0.0
        foreach c [dict get $topo caps] {
            lassign $c nm a b u
            set s [mim_side [expr {$u*$C0*$kf}]]
            set mim [expr {$mim + $s*$s*1e-12}]; set foot [expr {$foot + ($s + $::MIM_GAP)**2*1e-12}]
        }
        set s22 [mim_side [expr {[dict get [read_meas $::hand_design] C_drawn]/[dict get [read_meas $::hand_design] n_units_drawn]}]]
        set acell [expr {$aint - [dict get [read_meas $::hand_design] n_units_drawn]*($s22 + $::MIM_GAP)**2*1e-12}]
        dict set des mim_area $mim
        dict set des a_cell $acell
        dict set des area_est [expr {$ncell*$acell + $foot}]
        # sensitivities of f0 and Q: each cell's G, each cap, the output conductance, the excess phase, the input loss
        set base [f0q $ckt $out $::VIN]
        set sens {}
        set perts {}
        foreach c [dict get $topo cells] { lappend perts G_[lindex $c 0] [list g [list [lindex $c 0] 1.01]] }
        foreach c [dict get $topo caps] { lappend perts C_[lindex $c 0] [list c [list [lindex $c 0] 1.01]] }
        lappend perts A0 [list gout [expr {1/1.01}]] phase [list fp [expr {1/1.01}]] gin [list gin 1.01]
        foreach {k p} $perts {
            set rr [f0q [circuit $topo $m $C0 $kf 1.0 $::VIN $p] $out $::VIN]
            dict set sens $k [list [expr {log([dict get $rr f0]/[dict get $base f0])/log(1.01)}] [expr {log([dict get $rr q]/[dict get $base q])/log(1.01)}]]
        }
        dict set des sens $sens
    }
    if {$corner eq [dict get [spectab::mc] corner]} {
        # Monte Carlo predicted from the cell's measured G spread and the kit's MIM mismatch, on the
        # sensitivities at this corner: at the trimmed bias (a printed reading) and at the nominal one
        # (the binding reading: spec/mc.tsv filter_bias, about filter_f0_ref)
        set mc [spectab::mc]
        # (the low-bias cells taken at the nominal cell's spread: the Monte Carlo ran at the nominal bias)
        set sg [dict get [read_meas $::root/run/gm/gm_mc/mc/meas.txt] G_nom_sigma_rel]
        set ctr [circuit $topo $m $C0 $kf $gs]
        set b0 [f0q $ctr $out $::VIN]
        set vf 0.0; set vq 0.0
        foreach c [concat [lmap x [dict get $topo cells] { list g [lindex $x 0] $sg }] [lmap x [dict get $topo caps] { list c [lindex $x 0] [expr {[dict get $::KCAP mm]/[mim_side [expr {[lindex $x 3]*$C0*$kf}]]}] }]] {
            lassign $c kind nm sig
            set rr [f0q [circuit $topo $m $C0 $kf $gs $::VIN [list $kind [list $nm 1.01]]] $out $::VIN]
            set vf [expr {$vf + (log([dict get $rr f0]/[dict get $b0 f0])/log(1.01)*$sig)**2}]
            set vq [expr {$vq + (log([dict get $rr q]/[dict get $b0 q])/log(1.01)*$sig)**2}]
        }
        set sf [expr {sqrt($vf)}]; set sq [expr {sqrt($vq)}]
        set tol [dict get $mc filter_f0_tol]
        set qm [dict get $b0 q]
        set pq [expr {[phi [expr {(log([dict get $mc filter_q_hi]) - log($qm))/$sq}]] - [phi [expr {(log([dict get $mc filter_q_lo]) - log($qm))/$sq}]]}]
        set mu [expr {$f0/$::F0 - 1}]
        dict set des mc_sigma_f0 $sf
        dict set des mc_sigma_q $sq
        dict set des mc_q $qm
        dict set des mc_f0_untrim_rel $mu
        dict set des mc_yield_trim [expr {$rhp > 0 ? 0.0 : ([phi [expr {$tol/$sf}]] - [phi [expr {-$tol/$sf}]])*$pq}]
        dict set des mc_yield_untrim [expr {$rhp > 0 ? 0.0 : ([phi [expr {($tol - $mu)/$sf}]] - [phi [expr {(-$tol - $mu)/$sf}]])*$pq}]
    }
    set dir $::root/run/m1_$name
    foreach b {hand swing design} { file delete -force $dir/$b/$corner; file mkdir $dir/$b/$corner }
    spit $dir/hand/$corner/meas.txt [dict2meas $hand]
    spit $dir/swing/$corner/meas.txt [dict2meas $sw]
    # design values: computed on the model, no measurement of their own (not a meas.txt)
    spit $dir/design/$corner/design.txt [dict2meas [dict remove $des sens]]
    if {[dict exists $des sens]} { spit $dir/design/$corner/sens.txt [join [lmap {k v} [dict get $des sens] { list $k {*}$v }] \n]\n }
    # the response for the plot
    set d "# f_Hz |H|\n"
    for {set k 0} {$k <= 120} {incr k} { set f [expr {0.5e6*pow(20.0, $k/120.0)}]; append d "$f [expr {[habs $ckt $out $f]/$::VIN}]\n" }
    spit $dir/design/$corner/resp.dat $d
    # ---- second analysis: ngspice on the same model as a netlist
    second $name $corner $topo $ckt $m $hand $sw $dir
    puts "milestone $name $corner: f0 [format %.4g [expr {$f0/1e6}]] MHz, Q [format %.3g $q], THD [expr {$rhp ? "- (oscillates, $rhp poles right at [format %.3g [expr {$fosc/1e6}]] MHz)" : [format %.3g%% $thd]}], noise [format %.3g [expr {$vno*1e6}]] uV, idd [format %.4g [expr {$idd*1e6}]] uA"
}
# the two cells of a filter: n at the nominal bias (the baseline's at NBIAS of it, block gm_n), q at
# QBIAS of it (block gm_q)
proc models {corner {name A}} {
    set n [cell_model $corner [expr {$name eq "base" ? "gm_n" : "gm"}]]
    dict create n $n q [cell_model $corner gm_q] vdd [dict get $n vdd] temp [dict get $n temp] capf [dict get $n capf]
}
# the n cells' bias over the nominal
proc nbias {name} { expr {$name eq "base" ? $::NBIAS : 1.0} }
proc kindof {c} { expr {[llength $c] > 5 ? [lindex $c 5] : "n"} }
# the Q knob's start: Q from the cap ratio, times the G ratio of a damping cell at low bias
proc kq0 {name m} { expr {$name eq "base" ? $::QT*[dict get $m q G]/[dict get $m n G] : $::QT} }
# supply: every cell as measured (its own bias branches and iref) and the filter's reference mirror
proc filter_idd {topo m} {
    set i [dict get [read_meas $::hand_design] I0_hand]
    foreach c [dict get $topo cells] { set i [expr {$i + [dict get $m [kindof $c] idd]}] }
    return $i
}
# the same from the mirror ratios of the cell (flow/hand.tcl: branches x iref), no simulation
proc filter_idd_ratios {topo name} {
    set h [read_meas $::hand_design]
    set i [dict get $h I0_hand]
    foreach c [dict get $topo cells] { set i [expr {$i + [dict get $h branches_hand]*[dict get $h I0_hand]*([kindof $c] eq "q" ? $::QBIAS : [nbias $name])}] }
    return $i
}
proc phi {x} { expr {0.5*(1 + [erf [expr {$x/sqrt(2)}]])} }
# erf by Abramowitz-Stegun 7.1.26 (|error| < 1.5e-7)
proc erf {x} {
    set s [expr {$x < 0 ? -1 : 1}]; set x [expr {abs($x)}]
    set t [expr {1/(1 + 0.3275911*$x)}]
    expr {$s*(1 - (((((1.061405429*$t - 1.453152027)*$t) + 1.421413741)*$t - 0.284496736)*$t + 0.254829592)*$t*exp(-$x*$x))}
}
proc dict2meas {d} { set s ""; dict for {k v} $d { append s "$k $v\n" }; return $s }
# the baseline's mirror ratios, as the block draws them (blocks/filters.tsv, the row whose m1 is base;
# flow/filt.tcl holds them against the schematic): NBIAS for G1 and G2, QBIAS for the damping and
# input cells Gi and Gq
dict for {b r} [spectab::filters [file join $::root blocks filters.tsv]] {
    if {[dict get $r m1] eq "base"} { set QBIAS [dict get $r qbias]; set NBIAS [dict get $r nbias] }
}
if {![info exists QBIAS]} { puts "milestone: no row with m1 = base in blocks/filters.tsv"; exit 2 }
set MIM_GAP 2.0   ;# um around each MIM square: plate spacing and the top-plate strap (an estimate)

# ngspice: the netlist from mna::spice with the polynomial cells and noise resistors, the deck
# template bench/m1_macro.sp; every figure of hand/ and swing/ gets its second value
proc second {name corner topo ckt m hand sw dir} {
    set d $dir/hand/$corner
    set info {}
    foreach c [dict get $topo cells] { set mk [dict get $m [kindof $c]]; dict set info [lindex $c 0] [list [dict get $mk vn] [dict get $mk a2p] [dict get $mk a3p] [dict get $mk a2n] [dict get $mk a3n]] }
    set net [mna::spice $ckt [dict get $m n temp] $info]
    set sl {}
    foreach tag {f0 lo hi} {
        set s "ac lin 1 \$f_$tag \$f_$tag\n"
        foreach c [dict get $topo cells] { lassign $c nm ip in; append s "let x = mag([expr {$ip eq "0" ? 0 : "v($ip)"}] - [expr {$in eq "0" ? 0 : "v($in)"}])\necho \"sw_${nm}_$tag \$&x\" >> xc_swing.txt\n" }
        foreach c [dict get $topo caps] { lassign $c nm a b; append s "let x = mag(v($a))\necho \"vc_${nm}_$tag \$&x\" >> xc_swing.txt\n" }
        lappend sl $s
    }
    set T [expr {1.0/[dict get $hand f0]}]
    set deck [string map [list @NET@ $net @OUT@ [dict get $topo out] @TEMP@ [dict get $m n temp] @VIN@ $::VIN @F0@ [dict get $hand f0] @FLO@ [dict get $hand flo] @FHI@ [dict get $hand fhi] \
        @AMP1@ [expr {[dict exists $hand v1pct] ? [dict get $hand v1pct] : $::VIN}] @TSTEP@ [expr {$T/200}] @TSTOP@ [expr {60*$T}] \
        @SWING@ [join $sl ""] @THD@ [expr {[dict exists $hand thd_pct] ? 1 : 0}]] [slurp $::root/bench/m1_macro.sp]]
    spit $d/deck.sp $deck
    if {[set why [ngspice_run $d deck.sp]] ne ""} { error "milestone $name $corner: ngspice $why (run/m1_$name/hand/$corner/ngspice.log)" }
    set x [read_meas $d/xc.txt]
    set xc ""
    foreach k {f0 q gain_pk flo fhi vn_out idd} {
        if {$k eq "idd"} { append xc "idd [filter_idd_ratios $topo $name]\n"; continue }
        append xc "$k [dict get $x $k]\n"
    }
    append xc "osc [expr {[dict get $x grow] > 1.0 ? 1 : 0}]\n"
    if {[dict exists $hand thd_pct]} {
        append xc "thd_pct @thd tran1.dat [dict get $hand f0] end 4 vout 5\n"
        # the 1 % amplitude again from the THD the .tran gives there, on the hand's slope
        set t2 [wave_thd $d/tran2.dat [dict get $hand f0] end 4 vout 5]
        set t1 [wave_thd $d/tran1.dat [dict get $hand f0] end 4 vout 5]
        set p [expr {log($t2/$t1)/log([dict get $hand v1pct]/$::VIN)}]
        set v1 [expr {[dict get $hand v1pct]*pow(1.0/$t2, 1.0/$p)}]
        append xc "v1pct $v1\n"
        set dr [expr {20*log10($v1*[dict get $x gain_pk]/sqrt(2)/[dict get $x vn_out])}]
        append xc "dr_db $dr\n"
        append xc "fom_J [expr {[dict get $m n vdd]*[dict get $hand idd]/($::ORDER*[dict get $x f0]*pow(10.0, $dr/20))}]\n"
    }
    spit $d/xcheck.txt $xc
    file copy -force $d/xc_swing.txt $dir/swing/$corner/xcheck.txt
}

# ---------------------------------------------------------------- main
set ::KCAP [kitcap]
set ::CAPTYP [lindex [corner $::typ_corner] 1]   ;# the typical corner's MIM section: the drawn values
switch -- [lindex $argv 0] {
    list { puts $FILTERS }
    run {
        lassign $argv - name corner
        if {$name ni $FILTERS} { puts "milestone: unknown filter '$name' ($FILTERS)"; exit 2 }
        if {[catch {corner $corner} e]} { puts "milestone: $e"; exit 2 }
        kit_check
        if {[catch {run_one $name $corner} e]} { puts "milestone $name $corner: FAILED: $e"; exit 1 }
    }
    qbias { puts $QBIAS }
    nbias { puts $NBIAS }
    doc { source [file join [file dirname [info script]] milestone_doc.tcl] }
    default { puts "usage: tclsh flow/milestone.tcl list | run FILTER CORNER | doc"; exit 2 }
}
