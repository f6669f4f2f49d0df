# Hand sizing of gm and integ, and the paper's checks.
# Model: EKV, gm = I/(n UT) * 2/(1+sqrt(1+4 IC)), IC = I/Ispec, with n and Ispec fitted
# from the device bench (run/hand/devchar).  The class-AB core gives
#   G = n_n*gm_n(I0) + gm_p(I0)
# (the input NMOS diode's source follows V+ and its body does not, so node a moves n_n
# times V+; the PMOS sits in its own well, body on source).
# usage: tclsh flow/hand.tcl  -> run/hand/hand/<typical corner>/meas.txt and run/hand/hand_sizing.md
source [file join [file dirname [info script]] common.tcl]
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
proc G_hand {i} { global n_n ispec_n n_p ispec_p; return [expr {$n_n*[gm_ekv $i $n_n $ispec_n] + [gm_ekv $i $n_p $ispec_p]}] }

# --- bias: the filter budget picks I0 ---------------------------------------------------
# the targets are the table's: f0 the centre of the f0 row, the budget the supply-current row
proc specrow {id} {
    foreach r [spectab::read $::root/spec/spec.tsv {id block kind figure key corners unit brief lo hi reason}] {
        if {[dict get [lindex $r 1] id] eq $id} { return [lindex $r 1] }
    }
    error "hand: spec/spec.tsv has no row $id"
}
set f0 [expr {([dict get [specrow A_f0] lo] + [dict get [specrow A_f0] hi]) / 2.0}]
set budget [dict get [specrow A_idd] hi]
set cells 5                            ;# largest rival (FDNR) has five transconductors
set branches 6                         ;# reference, replica, core, M3/M4, output: 5, +1 for quiescent above I0
set i0_max [expr {$budget/$cells/$branches}]
set I0 [expr {round(0.75*$i0_max*2e6)/2e6}]   ;# 25% kept for the supply's corner spread; 0.5 uA steps
set G [G_hand $I0]
set C_need [expr {$G/(2*$pi*$f0)}]

# --- the cap: unit cap_cmim from the kit's model (area and perimeter terms) -----------
set carea 1.5e-15; set cperi 40e-18      ;# F/um2, F/um: cornerCAP.lib cap_typ, capacitors_mod.lib
set wu 30.0; set lu 30.0
set c_unit [expr {$carea*$wu*$lu + $cperi*2*($wu+$lu)}]
set n_units [expr {round($C_need/$c_unit)}]
# what the schematic draws (the LVS netlist): every cap_cmim instance on out
set drawn 0.0; set ndrawn 0
foreach line [split [slurp $::root/run/netlist/integ_lvs.spice] \n] {
    if {[regexp {^C\S+\s+out\s+vss\s+cap_cmim\s+w=(\S+)\s+l=(\S+)} $line -> w l]} {
        set w [expr {$w*1e6}]; set l [expr {$l*1e6}]
        set drawn [expr {$drawn + $carea*$w*$l + $cperi*2*($w+$l)}]; incr ndrawn
    }
}
if {$ndrawn == 0} { puts "hand: no cap_cmim on out in the integ netlist"; exit 1 }
set fu_hand [expr {$G/(2*$pi*$drawn)}]

# --- the paper's checks -------------------------------------------------------------------
set L 0.13e-3; set Cp 40e-12; set R 2.7e3
set f0p [expr {1.0/(2*$pi*sqrt($L*$Cp))}]
set Qp [expr {sqrt($L/$Cp)/$R}]
set Lp [expr {200e-3/79.5e-6/(2*$pi*3e6)}]
# the same inductor from two gm cells: L = C1/(gm1 gm2) at this I0
set C1_for_L [expr {$L*$G*$G}]

set m ""
append m "fu_hand $fu_hand\nG_hand $G\nI0_hand $I0\nC_need $C_need\nC_drawn $drawn\nn_units_hand $n_units\nn_units_drawn $ndrawn\n"
append m "n_n $n_n\nn_p $n_p\nispec_n $ispec_n\nispec_p $ispec_p\npaper_f0 $f0p\npaper_Q $Qp\npaper_L $Lp\n"
spit $::hand_meas $m

set r "# Hand sizing (made by flow/hand.tcl from run/hand/devchar)\n\n"
append r "## Device model (EKV, fitted at tt, 1.2 V)\n\n| | n | Ispec (W/L as drawn) |\n|---|---|---|\n"
append r [format "| NMOS 24u/0.5u, Vsb = VDD/2 | %.3f | %.2f uA |\n" $n_n [expr {$ispec_n*1e6}]]
append r [format "| PMOS 64u/0.5u, body on source | %.3f | %.2f uA |\n\n" $n_p [expr {$ispec_p*1e6}]]
append r "## Bias from the budget\n\n"
append r [format "%.0f uA over %d cells, %d branches of I0 each: I0 <= %.2f uA; with 25%% kept for the corner spread of the supply, **I0 = %.1f uA**.\n\n" [expr {$budget*1e6}] $cells $branches [expr {$i0_max*1e6}] [expr {$I0*1e6}]]
append r [format "G = n_n gm_n + gm_p = %.1f uS at I0.\n\n" [expr {$G*1e6}]]
append r "## Integrator cap\n\n"
append r [format "C = G/(2 pi 2.2 MHz) = %.2f pF; unit cap_cmim %gu x %gu = %.4f pF (area and perimeter terms of the kit model) -> %d units.\n" [expr {$C_need*1e12}] $wu $lu [expr {$c_unit*1e12}] $n_units]
append r [format "The schematic draws %d units, %.2f pF: hand f_u = **%.4g MHz**.\n\n" $ndrawn [expr {$drawn*1e12}] [expr {$fu_hand/1e6}]]
append r "## Tuning: hand G against bias\n\n| I0 (uA) | G hand (uS) | f_u hand (MHz) |\n|---|---|---|\n"
foreach i {2.5e-6 3.5e-6 5e-6 6e-6 8e-6 10e-6} {
    append r [format "| %.1f | %.1f | %.3f |\n" [expr {$i*1e6}] [expr {[G_hand $i]*1e6}] [expr {[G_hand $i]/(2*$pi*$drawn)/1e6}]]
}
append r "\n## The paper's example\n\n"
append r [format "- L = 0.13 mH, C = 40 pF: f0 = 1/(2 pi sqrt(LC)) = **%.3f MHz** (paper: about 2.2 MHz)\n" [expr {$f0p/1e6}]]
append r [format "- series RLC with R = 2.7 kOhm: Q = sqrt(L/C)/R = **%.3f** (paper: about 0.67)\n" $Qp]
append r [format "- 200 mV / 79.5 uA at 3 MHz: L = |Z|/(2 pi f) = **%.4f mH** (paper: about 0.13 mH)\n" [expr {$Lp*1e3}]]
append r [format "- the same 0.13 mH from two of these cells at I0: C1 = L gm^2 = %.2f pF\n" [expr {$C1_for_L*1e12}]]
spit $::root/run/hand/hand_sizing.md $r
# the hand G(I0) curve for the datasheet plot
set d "# iref_A G_hand_S\n"
for {set i 2.5e-6} {$i <= 10.01e-6} {set i [expr {$i + 0.25e-6}]} { append d "$i [G_hand $i]\n" }
spit $::root/run/hand/hand_G.dat $d
puts [string trim $r]
if {abs($n_units - $ndrawn) > 1} { puts "hand: the schematic draws $ndrawn units, the hand sizing wants $n_units"; exit 1 }
