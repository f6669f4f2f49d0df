# flow/mna.tcl -- small-signal nodal analysis of a transconductor macromodel, for the hand
# analysis of the filters (flow/milestone.tcl). Complex numbers are {re im} lists.
#
# A circuit is a dict:
#   fixed  {NODE VALUE ...}   nodes held by an ideal source (the input), complex VALUE
#   elems  list of elements:
#     {C A B F}                       capacitor between nodes A and B (0 is the common mode)
#     {Gl A B S}                      conductance (noiseless: the cell's output conductance)
#     {cell NAME INP INN OUTP OUTN G FP}
#        I = G vd into OUTP and drawn from OUTN, vd = (V(INP) - V(INN)) / (1 + s/(2 pi FP)):
#        the one-pole model of the cell's excess phase (FP = 0: none). vd is an unknown of its
#        own (node "d.NAME"), so noise and harmonics enter there and at OUTP/OUTN.
# The same circuit is written as SPICE by mna::spice (the second analysis, ngspice).

namespace eval mna {}
proc mna::c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc mna::add {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc mna::sub {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc mna::mul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc mna::div {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc mna::scale {a k} { list [expr {[lindex $a 0]*$k}] [expr {[lindex $a 1]*$k}] }
proc mna::abs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc mna::arg {a} { expr {atan2([lindex $a 1], [lindex $a 0])} }
proc mna::pow {a n} { set r [mna::c 1]; for {set k 0} {$k < $n} {incr k} { set r [mna::mul $r $a] }; return $r }

# unknowns: every node but 0 and the fixed ones, then one vd per cell
proc mna::unknowns {ckt} {
    set fixed [dict keys [dict get $ckt fixed]]
    set nodes {}
    foreach e [dict get $ckt elems] {
        switch -- [lindex $e 0] {
            C - Gl { lappend nodes [lindex $e 1] [lindex $e 2] }
            cell   { lappend nodes {*}[lrange $e 2 5] }
        }
    }
    set u {}
    foreach n [lsort -unique $nodes] { if {$n ne "0" && $n ni $fixed} { lappend u $n } }
    foreach e [dict get $ckt elems] { if {[lindex $e 0] eq "cell"} { lappend u d.[lindex $e 1] } }
    return $u
}

# the system Y x = J at angular frequency w, as {index Y J-from-fixed-nodes}
proc mna::build {ckt w} {
    set u [mna::unknowns $ckt]
    set n [llength $u]
    set idx {}; set k 0
    foreach x $u { dict set idx $x $k; incr k }
    set zero [mna::c 0]
    set Y [lrepeat $n [lrepeat $n $zero]]
    set J [lrepeat $n $zero]
    set fixed [dict get $ckt fixed]
    # stamp value v at (row node r, column node c): a fixed column moves to the right side
    set stamp {{r c v} {
        upvar Y Y J J idx idx fixed fixed
        if {$r eq "0" || ![dict exists $idx $r]} return
        set i [dict get $idx $r]
        if {$c eq "0"} return
        if {[dict exists $fixed $c]} {
            lset J $i [mna::sub [lindex $J $i] [mna::mul $v [mna::c {*}[dict get $fixed $c]]]]
            return
        }
        set j [dict get $idx $c]
        lset Y $i $j [mna::add [lindex $Y $i $j] $v]
    }}
    foreach e [dict get $ckt elems] {
        switch -- [lindex $e 0] {
            C - Gl {
                lassign $e kind a b val
                set y [expr {$kind eq "C" ? [mna::c 0 [expr {$w*$val}]] : [mna::c $val]}]
                apply $stamp $a $a $y; apply $stamp $b $b $y
                apply $stamp $a $b [mna::scale $y -1]; apply $stamp $b $a [mna::scale $y -1]
            }
            cell {
                lassign $e kind nm ip in op on g fp
                set d d.$nm
                set i [dict get $idx $d]
                # row of vd: (1 + j w/wp) vd - V(ip) + V(in) = 0
                set wp [expr {$fp > 0 ? 2*acos(-1)*$fp : 0}]
                lset Y $i $i [mna::c 1 [expr {$wp > 0 ? $w/$wp : 0.0}]]
                apply $stamp $d $ip [mna::c -1]; apply $stamp $d $in [mna::c 1]
                # G vd into op (KCL written as currents leaving = 0), drawn from on
                apply $stamp $op $d [mna::c [expr {-$g}]]; apply $stamp $on $d [mna::c $g]
            }
        }
    }
    return [list $idx $Y $J]
}

# Gaussian elimination with partial pivoting: solves Y x = B for each right side in Bs;
# also returns det(Y)
proc mna::lu_solve {Y Bs} {
    set n [llength $Y]
    set det [mna::c 1]
    for {set k 0} {$k < $n} {incr k} {
        set p $k; set best -1.0
        for {set i $k} {$i < $n} {incr i} { set a [mna::abs [lindex $Y $i $k]]; if {$a > $best} { set best $a; set p $i } }
        if {$best == 0.0} { error "mna: singular matrix (column $k)" }
        if {$p != $k} {
            set t [lindex $Y $k]; lset Y $k [lindex $Y $p]; lset Y $p $t
            set Bs [lmap B $Bs { set t [lindex $B $k]; lset B $k [lindex $B $p]; lset B $p $t; set B }]
            set det [mna::scale $det -1]
        }
        set piv [lindex $Y $k $k]
        set det [mna::mul $det $piv]
        for {set i [expr {$k+1}]} {$i < $n} {incr i} {
            set f [mna::div [lindex $Y $i $k] $piv]
            if {[lindex $f 0] == 0.0 && [lindex $f 1] == 0.0} continue
            for {set j $k} {$j < $n} {incr j} { lset Y $i $j [mna::sub [lindex $Y $i $j] [mna::mul $f [lindex $Y $k $j]]] }
            set Bs [lmap B $Bs { lset B $i [mna::sub [lindex $B $i] [mna::mul $f [lindex $B $k]]]; set B }]
        }
    }
    set Xs {}
    foreach B $Bs {
        set x [lrepeat $n [mna::c 0]]
        for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} {
            set s [lindex $B $i]
            for {set j [expr {$i+1}]} {$j < $n} {incr j} { set s [mna::sub $s [mna::mul [lindex $Y $i $j] [lindex $x $j]]] }
            lset x $i [mna::div $s [lindex $Y $i $i]]
        }
        lappend Xs $x
    }
    return [list $Xs $det]
}

# node voltages at frequency f (Hz): dict node -> complex (fixed nodes and 0 included).
# inj: extra injections {UNKNOWN complex ...}, added to the right side (currents into a node,
# or a voltage in series with a cell's input on its d.NAME row)
proc mna::solve {ckt f {inj {}} {keepfixed 1}} {
    set w [expr {2*acos(-1)*$f}]
    lassign [mna::build $ckt $w] idx Y J
    if {!$keepfixed} { set J [lrepeat [llength $J] [mna::c 0]] }
    # (a current into the common mode or a source node goes into that source)
    foreach {x v} $inj { if {![dict exists $idx $x]} continue; set i [dict get $idx $x]; lset J $i [mna::add [lindex $J $i] $v] }
    lassign [mna::lu_solve $Y [list $J]] Xs
    set out [dict create 0 [mna::c 0]]
    if {$keepfixed} { dict for {k v} [dict get $ckt fixed] { dict set out $k [mna::c {*}$v] } } else { dict for {k v} [dict get $ckt fixed] { dict set out $k [mna::c 0] } }
    dict for {x i} $idx { dict set out $x [lindex $Xs 0 $i] }
    return $out
}

# transfer from a unit current into each node / a unit voltage in series with each cell's
# input to node OUT, at f: one solve of the transposed system (the adjoint) gives them all
proc mna::adjoint {ckt f out} {
    set w [expr {2*acos(-1)*$f}]
    lassign [mna::build $ckt $w] idx Y J
    set n [llength $Y]
    set YT {}
    for {set j 0} {$j < $n} {incr j} { set r {}; for {set i 0} {$i < $n} {incr i} { lappend r [lindex $Y $i $j] }; lappend YT $r }
    set e [lrepeat $n [mna::c 0]]; lset e [dict get $idx $out] [mna::c 1]
    lassign [mna::lu_solve $YT [list $e]] Xs
    set tr {}
    dict for {x i} $idx { dict set tr $x [lindex $Xs 0 $i] }
    return $tr
}

# det(Y(j w)) with every fixed node grounded: its zeros are the circuit's natural frequencies
proc mna::det {ckt f} {
    set w [expr {2*acos(-1)*$f}]
    lassign [mna::build $ckt $w] idx Y J
    lassign [mna::lu_solve $Y [list $J]] Xs det
    return $det
}

# Number of natural frequencies in the right half plane, by the argument principle: det(Y(s))
# is a polynomial in s of degree NCAP (one per independent capacitor and per cell pole); with
# all its roots on the left, arg det(jw) rises by NCAP x 90 deg from w = 0 to infinity, and
# each root on the right takes 180 deg of it away. Swept on a log grid from F1 to F2 (far past
# every pole); returns {count frequency-where-the-phase-falls-fastest}.
proc mna::rhp {ckt ncap f1 f2 {ppd 400}} {
    set n [expr {int(ceil(log10($f2/$f1)*$ppd))}]
    set prev [mna::arg [mna::det $ckt $f1]]
    set tot 0.0; set worst 0.0; set fw $f1
    # below F1 the phase is taken as that of det at 0 (real: 0 or 180 deg)
    set d0 [mna::det $ckt [expr {$f1*1e-6}]]
    set start [mna::arg $d0]
    set dd [expr {$prev - $start}]
    set dd [expr {$dd - 2*acos(-1)*round($dd/(2*acos(-1)))}]
    set tot $dd
    for {set k 1} {$k <= $n} {incr k} {
        set f [expr {$f1*pow(10.0, double($k)/$ppd)}]
        set a [mna::arg [mna::det $ckt $f]]
        set d [expr {$a - $prev}]
        set d [expr {$d - 2*acos(-1)*round($d/(2*acos(-1)))}]
        set tot [expr {$tot + $d}]
        if {$d < $worst} { set worst $d; set fw $f }
        set prev $a
    }
    set pi [expr {acos(-1)}]
    set cnt [expr {round(($ncap*$pi/2 - $tot)/$pi)}]
    return [list $cnt $fw [expr {$tot*180/$pi}]]
}

# the circuit as a SPICE netlist for ngspice: cells as in the model (vd node, pole), each with the
# noise resistor in series with INP and the polynomial B sources of INFO: NAME -> {vn a2p a3p a2n a3n}
proc mna::spice {ckt temp info} {
    set s ""
    set k 0
    foreach e [dict get $ckt elems] {
        incr k
        switch -- [lindex $e 0] {
            C  { lassign $e - a b v; append s "C$k $a $b [format %.6e $v]\n" }
            Gl { lassign $e - a b v; append s "G$k $a $b $a $b [format %.6e $v]\n" }
            cell {
                lassign $e - nm ip in op on g fp
                lassign [dict get $info $nm] vn a2p a3p a2n a3n
                set ctl $ip
                if {$vn > 0} {
                    # 4kTR = vn^2: the resistor's noise is the cell's input-referred noise
                    set r [expr {$vn*$vn/(4*1.380649e-23*($temp + 273.15))}]
                    append s "Rn_$nm $ip n_$nm [format %.6e $r]\n"
                    set ctl n_$nm
                }
                append s "Gd_$nm 0 d_$nm $ctl $in 1\nGo_$nm d_$nm 0 d_$nm 0 1\n"
                if {$fp > 0} { append s "Cp_$nm d_$nm 0 [format %.6e [expr {1.0/(2*acos(-1)*$fp)}]]\n" }
                # B current flows from its first node to its second through the source; powers as
                # products (ngspice's ^ takes |x|: an odd power would come out even)
                set v "v(d_$nm)"
                if {$op ne "0"} { append s "Bp_$nm 0 $op I = [format %.6e $g]*($v + [format %.6e $a2p]*$v*$v + [format %.6e $a3p]*$v*$v*$v)\n" }
                if {$on ne "0"} { append s "Bn_$nm $on 0 I = [format %.6e $g]*($v + [format %.6e $a2n]*$v*$v + [format %.6e $a3n]*$v*$v*$v)\n" }
            }
        }
    }
    return $s
}
