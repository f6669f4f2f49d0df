# Hand sizing of gm and integ, and the paper's checks.
# Device model: EKV, gm = I/(n UT) * 2/(1+sqrt(1+4 IC)), IC = I/Ispec, with n and Ispec fitted
# from the device bench (run/hand/devchar: one half's M3 pair and M4 pair as drawn).
# The cell (cells/gm/README.md): two class-AB halves share the core source node x, so a
# differential input v puts +-v/2 on the halves, and the quasi-floating gates take k of it
# (MIM divider CC/(CC + CP + Cgate)). Each half's output is I3 - I4:
#   G = (k3 gm_n(Icore) + k4 gm_p(Icore)) / 2
# Icore and the supply current follow from the mirror ratios of the netlist.
# usage: tclsh flow/hand.tcl  -> run/hand/hand/<typical corner>/meas.txt (what a transistor-level
#        measurement holds: fu_hand, G_hand, idd_hand; xcheck.txt names those runs), design.txt
#        beside it (the bias I0_hand and the computed values) and run/hand/hand_sizing.md
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] spectab.tcl]
set UT 0.025852
set pi 3.141592653589793
set dev [read_meas $::root/run/hand/devchar/$::typ_corner/meas.txt]
dict with dev {}
proc fit {glo gop ilo iop} {
    global UT
    set n [expr {$ilo/($glo*$UT)}]
    # gm/(I/nUT) = 2/(1+sqrt(1+4IC))  ->  IC
    set r [expr {$gop*$n*$UT/$iop}]
    set s [expr {2.0/$r - 1.0}]
    set ic [expr {($s*$s - 1.0)/4.0}]
    return [list $n [expr {$iop/$ic}]]
}
lassign [fit $gm_n_lo $gm_n_op $i_lo $i_op] n_n ispec_n
lassign [fit $gm_p_lo $gm_p_op $i_lo $i_op] n_p ispec_p
proc gm_ekv {i n ispec} { global UT; set ic [expr {$i/$ispec}]; return [expr {$i/($n*$UT)*2.0/(1.0+sqrt(1.0+4.0*$ic))}] }

# --- the schematic: device sizes and caps from the LVS netlist ----------------------------
# (the cap model: the kit's cap_cmim, area and perimeter terms of cornerCAP.lib cap_typ)
set carea 1.5e-15; set cperi 40e-18      ;# F/um2, F/um
proc cmim {w l} { global carea cperi; expr {$carea*$w*$l + $cperi*2*($w+$l)} }
proc netlist_devs {f cell} {
    set d {}; set in 0
    foreach line [split [slurp $f] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> nm]} { set in [expr {$nm eq $cell}]; continue }
        if {[regexp {^\.ends} $line]} { set in 0; continue }
        if {!$in} continue
        if {[regexp {^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+w=(\S+)u\s+l=(\S+)u\s+ng=(\d+)} $line -> nm dd g s w l ng]} {
            dict set d $nm [list $dd $g $s $w $l $ng]
        } elseif {[regexp {^C(\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=(\S+)\s+l=(\S+)} $line -> nm a b w l]} {
            dict set d $nm [list $a $b [expr {$w*1e6}] [expr {$l*1e6}]]
        }
    }
    return $d
}
set nl $::root/run/netlist/integ_lvs.spice
set gmd [netlist_devs $nl gm]
proc need {d nm} { if {![dict exists $d $nm]} { puts "hand: no $nm in the gm netlist"; exit 1 }; dict get $d $nm }
# W/L of a device (sum of the named parallel parts)
proc wl {args} { set sum 0.0; foreach nm $args { lassign [need $::gmd $nm] dd g src w l; set sum [expr {$sum + $w/$l}] }; return $sum }
# the devchar devices must be the half's M3 and M4 pairs as drawn
foreach {nm dw dl} [list {M3PA M3PB} dwn dln {M4PA M4PB} dwp dlp] {
    set deck [slurp $::root/bench/devchar.sp]
    regexp "$dw=(\[0-9.\]+)u" $deck -> w; regexp "$dl=(\[0-9.\]+)u" $deck -> l
    set wsum 0.0; foreach p $nm { lassign [need $gmd $p] dd g s pw pl; set wsum [expr {$wsum + $pw}] }
    if {abs($wsum - $w) > 1e-6 || abs($pl - $l) > 1e-6} { puts "hand: bench/devchar.sp characterises w=${w}u l=${l}u, the schematic's $nm are w=${wsum}u l=${pl}u"; exit 1 }
}
# branch currents in units of iref, from the mirror ratios
set r_pb    [expr {[wl MB1]/[wl MB0]}]                    ;# PMOS reference (MB2)
set r_vcn   [expr {$r_pb*[wl MCB1]/[wl MB2]}]             ;# cascode bias, NMOS stack
set r_vcp   [expr {[wl MCB4]/[wl MB0]}]                   ;# cascode bias, PMOS stack
set r_diode [expr {[wl MB4P]/[wl MB0]}]                   ;# a half's input diodes M1/M2
set r_core  [expr {$r_diode*[wl M3PA M3PB]/[wl M1PA M1PB]}] ;# M3 copies M1 (same Vgs)
set r_out   [expr {$r_core*[wl M6PA M6PB]/[wl M5PA M5PB]}]
set branches [expr {1 + $r_pb + $r_vcn + $r_vcp + 2*($r_diode + $r_core + $r_out)}]
# gate attenuation: CC over the gate node's CC + CP + the pair's gate capacitance
lassign [need $gmd CC3P] a b w l; set cc3 [cmim $w $l]
lassign [need $gmd CP3P] a b w l; set cp3 [cmim $w $l]
lassign [need $gmd CC4P] a b w l; set cc4 [cmim $w $l]
lassign [need $gmd CP4P] a b w l; set cp4 [cmim $w $l]
set k3 [expr {$cc3/($cc3 + $cp3 + $cgg_n)}]
set k4 [expr {$cc4/($cc4 + $cp4 + $cgg_p)}]
proc G_hand {iref} {
    global n_n ispec_n n_p ispec_p k3 k4 r_core
    set ic [expr {$r_core*$iref}]
    return [expr {($k3*[gm_ekv $ic $n_n $ispec_n] + $k4*[gm_ekv $ic $n_p $ispec_p])/2.0}]
}

# --- bias: the filter budget picks iref -------------------------------------------------
# the targets are the table's: f0 the centre of the f0 row, the budget the supply-current row
proc specrow {id} {
    foreach r [spectab::read $::root/spec/spec.tsv {id block kind figure key corners unit specification lo hi reason}] {
        if {[dict get [lindex $r 1] id] eq $id} { return [lindex $r 1] }
    }
    error "hand: spec/spec.tsv has no row $id"
}
set f0 [expr {([dict get [specrow A_f0] lo] + [dict get [specrow A_f0] hi]) / 2.0}]
set budget [dict get [specrow A_idd] hi]
set cells 7                            ;# largest rival: A, floating L (2) + floating C (4) + floating R (1)
set i0_max [expr {$budget/$cells/$branches}]
# 30 % kept: the quiescent core runs ~20 % above the mirror ratio (M3 sits at a lower Vds than
# the M1 diode it copies) and the supply current grows ~5 % from tt to ff; 0.05 uA steps
set I0 [expr {floor(0.7*$i0_max/0.05e-6)*0.05e-6}]
set G [G_hand $I0]
set C_need [expr {$G/(2*$pi*$f0)}]

# --- the integrating cap: the units the integ schematic draws on out ---------------------
set drawn 0.0; set ndrawn 0; set unit ""
foreach {nm v} [netlist_devs $nl integ] {
    lassign $v a b w l
    if {$a eq "out" && $b eq "vss" && [llength $v] == 4} {
        set drawn [expr {$drawn + [cmim $w $l]}]; incr ndrawn; set unit [list $w $l]
    }
}
if {$ndrawn == 0} { puts "hand: no cap_cmim on out in the integ netlist"; exit 1 }
set c_unit [cmim {*}$unit]
set n_units [expr {round($C_need/$c_unit)}]
set fu_hand [expr {$G/(2*$pi*$drawn)}]

# --- the paper's checks -------------------------------------------------------------------
set L 0.13e-3; set Cp 40e-12; set R 2.7e3
set f0p [expr {1.0/(2*$pi*sqrt($L*$Cp))}]
set Qp [expr {sqrt($L/$Cp)/$R}]
set Lp [expr {200e-3/79.5e-6/(2*$pi*3e6)}]
# the same inductor from two gm cells: L = C1/(G1 G2) at this bias
set C1_for_L [expr {$L*$G*$G}]

# meas.txt: the figures the benches measure again at the typical corner (flow/xcheck.tcl @meas);
# design.txt: the bias (a setting) and what only this script computes
set typ $::typ_corner
set m "fu_hand $fu_hand\nG_hand $G\nidd_hand [expr {$branches*$I0}]\n"
set x "fu_hand @meas integ/integ_ac/$typ fu\nG_hand @meas gm/gm_tune/$typ G_nom\nidd_hand @meas gm/gm_tune/$typ idd\n"
set d "I0_hand $I0\nbranches_hand $branches\n"
append d "k3_hand $k3\nk4_hand $k4\nC_need $C_need\nC_drawn $drawn\nn_units_hand $n_units\nn_units_drawn $ndrawn\n"
append d "n_n $n_n\nn_p $n_p\nispec_n $ispec_n\nispec_p $ispec_p\npaper_f0 $f0p\npaper_Q $Qp\npaper_L $Lp\n"
file delete -force [file dirname $::hand_meas]
spit $::hand_design $d
spit [file join [file dirname $::hand_meas] xcheck.txt] $x
# meas.txt last: make's target
spit $::hand_meas $m

set r "# Hand sizing (made by flow/hand.tcl from run/hand/devchar and the netlist)\n\n"
append r "## Device model (EKV, fitted at tt, 1.2 V)\n\n| | n | Ispec (as drawn) | gate C at 5 uA |\n|---|---|---|---|\n"
append r [format "| NMOS M3PA+M3PB (8u/0.8u), Vsb = VDD/2 | %.3f | %.2f uA | %.1f fF |\n" $n_n [expr {$ispec_n*1e6}] [expr {$cgg_n*1e15}]]
append r [format "| PMOS M4PA+M4PB (80u/0.8u), body on source | %.3f | %.2f uA | %.1f fF |\n\n" $n_p [expr {$ispec_p*1e6}] [expr {$cgg_p*1e15}]]
append r "## Bias from the budget\n\n"
append r [format "Mirror ratios of the netlist, in units of iref: reference 1, PMOS reference %.2g, cascode biases %.2g + %.2g, and per half the input diodes %.2g, the core %.2g (M3/M1), the output %.2g: **%.1f iref** in all.\n\n" $r_pb $r_vcn $r_vcp $r_diode $r_core $r_out $branches]
append r [format "%.0f uA over %d cells (rival A: floating L 2, floating C 4, floating R 1): %.2f uA a cell, iref <= %.3f uA; with 30%% kept (the core runs about 20%% above its mirror ratio, and the corner spread), **iref = %.2f uA** (%.1f uA by the ratios).\n\n" [expr {$budget*1e6}] $cells [expr {$budget/$cells*1e6}] [expr {$i0_max*1e6}] [expr {$I0*1e6}] [expr {$branches*$I0*1e6}]]
append r [format "Gate attenuation: k3 = CC3/(CC3 + CP3 + Cg_n) = %.3f, k4 = CC4/(CC4 + CP4 + Cg_p) = %.3f (CC3 %.0f fF, CP3 %.0f fF, CC4 %.0f fF, CP4 %.0f fF).\n\n" $k3 $k4 [expr {$cc3*1e15}] [expr {$cp3*1e15}] [expr {$cc4*1e15}] [expr {$cp4*1e15}]]
append r [format "G = (k3 gm_n + k4 gm_p)/2 at Icore = %.2g iref = %.2f uA: **%.1f uS**.\n\n" $r_core [expr {$r_core*$I0*1e6}] [expr {$G*1e6}]]
append r "## Integrator cap\n\n"
append r [format "C = G/(2 pi 2.2 MHz) = %.3f pF; unit cap_cmim %gu x %gu = %.4f pF -> %d units.\n" [expr {$C_need*1e12}] {*}$unit [expr {$c_unit*1e12}] $n_units]
append r [format "The schematic draws %d units, %.3f pF: hand f_u = **%.4g MHz**.\n\n" $ndrawn [expr {$drawn*1e12}] [expr {$fu_hand/1e6}]]
append r "## Tuning: hand G against bias\n\n| iref (uA) | G hand (uS) | f_u hand (MHz) |\n|---|---|---|\n"
foreach f {0.5 0.7 0.84 1.0 1.2 1.6 2.0} {
    set i [expr {$f*$I0}]
    append r [format "| %.3f | %.1f | %.3f |\n" [expr {$i*1e6}] [expr {[G_hand $i]*1e6}] [expr {[G_hand $i]/(2*$pi*$drawn)/1e6}]]
}
append r "\n## The paper's example\n\n"
append r [format "- L = 0.13 mH, C = 40 pF: f0 = 1/(2 pi sqrt(LC)) = **%.3f MHz** (paper: about 2.2 MHz)\n" [expr {$f0p/1e6}]]
append r [format "- series RLC with R = 2.7 kOhm: Q = sqrt(L/C)/R = **%.3f** (paper: about 0.67)\n" $Qp]
append r [format "- 200 mV / 79.5 uA at 3 MHz: L = |Z|/(2 pi f) = **%.4f mH** (paper: about 0.13 mH)\n" [expr {$Lp*1e3}]]
append r [format "- the same 0.13 mH from two of these cells at the nominal bias: C1 = L G^2 = %.3f pF\n" [expr {$C1_for_L*1e12}]]
spit $::root/run/hand/hand_sizing.md $r
# the hand G(iref) curve for the datasheet plot, over the tuning sweep (half to twice)
set d "# iref_A G_hand_S\n"
for {set k 0} {$k <= 30} {incr k} { set i [expr {$I0*(0.5 + 1.5*$k/30.0)}]; append d "$i [G_hand $i]\n" }
spit $::root/run/hand/hand_G.dat $d
puts [string trim $r]
if {abs($n_units - $ndrawn) > 1} { puts "hand: the schematic draws $ndrawn units, the hand sizing wants $n_units"; exit 1 }
