# Magic layout generator for block `integ` (IHP SG13G2): the balanced class-AB gm
# (cells/gm/gm.sch: 75 MOS, 12 cap_cmim: CC3/CP3/CC4 14u, CP4 15.5u, CB3 8.2u, CB4 5.5u, P and N)
# and the 4-unit integrating array (cap_cmim 22u).
# Run from inside a clean run folder:
#   OUT=<path>/integ.gds \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         <repo>/blocks/integ/integ_layout.tcl
# Planted faults are patches of a copy of this file (tests/faults/), never switches in it.
#
# Structure (all dimensions in um), bottom to top inside a p-tap guard ring (vss):
#   - Metal5 vss bar, 4 x cap_cmim 22u in a row on one Metal5 sheet (bottom plates, vss);
#     top plates strapped by TopMetal1 tabs to a TopMetal1 bar that runs right to the `out` spine
#   - 12 small cap_cmim in a row (each its own size, bottom-aligned); TopMetal1 and Metal5 tabs
#     up into a Metal4 track channel (TopVia1/Via4 stacks), each track on its net's Metal3 spine (Via3)
#   - 5 device rows (NMOS bias, NMOS core, PMOS core, PMOS mirror, PMOS bias). Matched
#     groups in P A, N A, N B, P B order (mirrors common-centroid), dummies at group ends.
#     Devices bottom-aligned, fingers vertical, gate bar on top. Below each row an M2 channel:
#     its lower tracks take the gates of the row below, its upper tracks the S/D and taps of
#     the row above; M1 stubs + via1 drop onto the net's track. Tracks are packed per channel
#     (left-edge), so nets that do not overlap in x share a track height.
#   - one vertical Metal3 spine per net (vss at the left edge, out at the right, the others
#     near their terminals, over the rows); via2/via3 where the spine crosses its own tracks. Net labels
#     on the spines, the six pins as ports.

set OUT "integ.gds"
if {[info exists env(OUT)]} { set OUT $env(OUT) }
puts "integ_layout: OUT='$OUT'"

units microns
snap internal
drc off
load integ -silent
box values 0 0 0 0

# ------------------------------------------------------------ helpers
proc r5 {v} { return [format "%.3f" [expr {round($v * 200.0) / 200.0}]] }
proc bx {x1 y1 x2 y2} {
    box values [r5 $x1]um [r5 $y1]um [r5 $x2]um [r5 $y2]um
}
proc pnt {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# square via pad (0.3 x 0.3 gives one 0.19 cut)
proc via {type x y {h 0.15}} { pnt $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc min2 {a b} { expr {$a < $b ? $a : $b} }
proc max2 {a b} { expr {$a > $b ? $a : $b} }
proc bail {msg} { puts "Error parsing integ_layout: $msg"; puts stderr "integ_layout: $msg"; quit -noprompt }

# ------------------------------------------------------------ parameters
set TRP 0.6           ;# M2 track pitch (0.3 wide, 0.3 space)
set TRW 0.3
set CTP 0.7           ;# M4 track pitch in the cap channel
set SPP 0.7           ;# spine column pitch (0.4 wide M3)
set SPW 0.4
set GAPN 0.4          ;# NMOS bbox to bbox
set GAPP 0.2          ;# PMOS bbox to bbox (their bbox carries 0.31 of n-well)
set TAPW 0.6          ;# tap diffusion width
set TAPG 0.6          ;# tap to device
set NWM 0.4           ;# n-well beyond a group's first/last item
set NWGAP 1.9         ;# n-wells of different nets (NW.b1 1.8)
set RW 0.8            ;# guard ring width
set RM 1.2            ;# ring inner edge to the block
set X0 [expr {$RW + $RM}]
# the vss spine runs down the left edge to the array's Metal5 bar, the out spine down the
# right edge (beside the cascodes at the row ends) to the TopMetal1 bar
set SPX(vss) [expr {$X0 + 0.2}]
set XC [expr {$X0 + 0.9}]           ;# caps start here
set XSP [expr {$XC + 0.5}]          ;# other spines start here
# caps
set UBIG 22.0
set UPITCH 23.3                     ;# TopMetal1 plates 1.7 apart (TM1.b 1.64)
set SGAP 1.8          ;# small caps' MIMs apart: their Metal5 plates 0.6 apart (Mn.f, wide metal)
set STAB 2.0          ;# a small cap's tabs this far in from its cell's edges (TopMetal1 left, Metal5 right)

# ------------------------------------------------------------ device rows (bottom to top)
# {tap NET}  {well NET} (PMOS rows: opens an n-well group)  {dev NAME L NF WF D G S}
# Dummies: drain = source = bulk on their rail, gate on the OPPOSITE rail (MDN*: vdd,
# MDP*: vss). A MOS with all four terminals on one net is dropped by KLayout's extractor;
# with the gate on the other rail the dummy is a harmless MOS decap.
set ROWS {}
# 0: NMOS bias, long-L replicas MQ4/MPR4 (P and N halves mirrored)
lappend ROWS n {
    {tap vss} {dev MBC0 8 1 1 iref iref nref} {dev MB0 4 2 4 nref nref vss} {dev MB1 4 2 4 rb nref vss}
    {dev MBC1 2 1 4 pb iref rb} {dev MCB4 4 2 4 vcp nref vss}
    {tap vss} {dev MCB2 0.5 1 1 vcn vcn cn} {dev MCB3 2 1 1 cn cn vss}
    {tap vss} {dev MB4P 4 4 4 bp nref vss} {dev MB4N 4 4 4 bn nref vss}
    {tap vss} {dev MQ4P 2 1 0.5 r4p r4p bp} {dev MPR4P 32 1 0.3 g4p r4p bp}
    {tap vss} {dev MPR4N 32 1 0.3 g4n r4n bn} {dev MQ4N 2 1 0.5 r4n r4n bn} {tap vss}
}
# 1: NMOS core M1, M3; mirrors M7/M8 common-centroid; cascodes MC8; MS3 (L 25)
lappend ROWS n {
    {tap vss} {dev MDN1A 0.8 1 1 vss vdd vss} {dev M1PA 0.8 1 1 ap ap vin} {dev M1NA 0.8 1 1 an an vcm}
    {dev M1NB 0.8 1 1 an an vcm} {dev M1PB 0.8 1 1 ap ap vin} {dev MDN1B 0.8 1 1 vss vdd vss}
    {tap vss} {dev M3PA 0.8 1 4 d3p g3p x} {dev M3NA 0.8 1 4 d3n g3n x} {dev M3NB 0.8 1 4 d3n g3n x}
    {dev M3PB 0.8 1 4 d3p g3p x}
    {tap vss} {dev MDN7A 1 1 4 vss vdd vss} {dev M7PA 1 1 4 d4p d4p vss} {dev M8PA 1 1 4 c8p d4p vss}
    {dev M7NA 1 1 4 d4n d4n vss} {dev M8NA 1 1 4 c8n d4n vss} {dev M8NB 1 1 4 c8n d4n vss}
    {dev M7NB 1 1 4 d4n d4n vss} {dev M8PB 1 1 4 c8p d4p vss} {dev M7PB 1 1 4 d4p d4p vss}
    {dev MDN7B 1 1 4 vss vdd vss}
    {tap vss} {dev MS3P 25 1 0.5 r3p nref vss} {tap vss} {dev MS3N 25 1 0.5 r3n nref vss}
    {tap vss} {dev MC8PA 0.5 1 4 out vcn c8p} {dev MC8NA 0.5 1 4 vcm vcn c8n} {dev MC8NB 0.5 1 4 vcm vcn c8n}
    {dev MC8PB 0.5 1 4 out vcn c8p} {tap vss}
}
# 2: PMOS core: M2 in wells on their sources (vin, vcm), M4 in the x well with a tap between its
#    pairs (LU.a: P+ active within 20 um of its well's tie); MS4 (vdd well)
lappend ROWS p {
    {well vdd} {tap vdd} {dev MDP2A 0.8 1 1 vdd vss vdd}
    {well vin} {tap vin} {dev M2PA 0.8 10 1 bp bp vin}
    {well vcm} {tap vcm} {dev M2NA 0.8 10 1 bn bn vcm} {dev M2NB 0.8 10 1 bn bn vcm} {tap vcm}
    {well vin} {dev M2PB 0.8 10 1 bp bp vin} {tap vin}
    {well vdd} {dev MDP2B 0.8 1 1 vdd vss vdd} {tap vdd} {dev MS4P 4.2 1 0.5 r4p pb vdd}
    {dev MS4N 4.2 1 0.5 r4n pb vdd} {tap vdd}
    {well x} {tap x} {dev M4PA 0.8 10 4 d4p g4p x} {dev M4NA 0.8 10 4 d4n g4n x}
    {tap x} {dev M4NB 0.8 10 4 d4n g4n x} {dev M4PB 0.8 10 4 d4p g4p x} {tap x}
}
# 3: PMOS mirrors M5/M6 common-centroid, diodes MQ3, cascodes MC6 at the out end
lappend ROWS p {
    {well vdd} {tap vdd} {dev MDP5A 0.5 1 4 vdd vss vdd} {dev M5PA 0.5 8 4 d3p d3p vdd}
    {dev M6PA 0.5 8 4 c6p d3p vdd} {dev M5NA 0.5 8 4 d3n d3n vdd} {dev M6NA 0.5 8 4 c6n d3n vdd}
    {tap vdd} {dev M6NB 0.5 8 4 c6n d3n vdd} {dev M5NB 0.5 8 4 d3n d3n vdd} {dev M6PB 0.5 8 4 c6p d3p vdd}
    {dev M5PB 0.5 8 4 d3p d3p vdd} {dev MDP5B 0.5 1 4 vdd vss vdd}
    {tap vdd} {dev MQ3P 2 4 0.5 r3p r3p ap} {dev MQ3N 2 4 0.5 r3n r3n an}
    {tap vdd} {dev MC6PA 0.5 3 4 out vcp c6p} {dev MC6NA 0.5 3 4 vcm vcp c6n} {dev MC6NB 0.5 3 4 vcm vcp c6n}
    {dev MC6PB 0.5 3 4 out vcp c6p} {tap vdd}
}
# 4: PMOS bias; long-L MPR3 at the left, their drains (g3p, g3n) above the M3 group
lappend ROWS p {
    {well vdd} {tap vdd} {dev MPR3P 16 1 0.5 g3p r3p ap} {dev MPR3N 16 1 0.5 g3n r3n an}
    {tap vdd} {dev MB2 2 3 4 pb pb vdd} {dev MCB1 2 3 4 vcn pb vdd}
    {tap vdd} {dev MB3P 2 6 4 ap pb vdd} {dev MB3N 2 6 4 an pb vdd}
    {tap vdd} {dev MCB5 0.5 1 3 vcp vcp cp} {dev MCB6 0.5 1 4 cp cp vdd} {tap vdd}
}

# 12 small caps {name size top bottom} in one row: the g3 dividers at the left (under the M3
# group), the g4 dividers at the right (under M4), P and N halves mirrored in each. The r3/r4
# bootstraps (top plates on those high-impedance gates) sit near their r spines for short
# tracks: CB3P, CB3N, CB4P between the groups (below MS3/MQ3/MQ4P), CB4N at the right end
# (below MQ4N)
set SCAPS {
    {CC3P 14 vin g3p} {CP3P 14 g3p vss} {CP3N 14 g3n vss} {CC3N 14 vcm g3n}
    {CB3P 8.2 r3p ap} {CB3N 8.2 r3n an} {CB4P 5.5 r4p bp}
    {CC4P 14 vin g4p} {CP4P 15.5 g4p vss} {CP4N 15.5 g4n vss} {CC4N 14 vcm g4n}
    {CB4N 5.5 r4n bn}
}
# the quasi-floating gates (every fF moves the divider) and the bootstrapped pseudo-resistor
# gates (every fF lowers the bootstrap ratio): their spines keep clear of the others
set QUIET {g3p g4p g3n g4n r3p r3n r4p r4n}
set QCLR 2.1

# ------------------------------------------------------------ pass 1: devices and x placement
# Magic refuses an exact copy of a cell on top of itself: each device is made at its own x
# (y parked below the block) and moved to its row once the channels are sized
proc mkdev {name type l nf wf x} {
    if {$type eq "n"} { set g sg13g2::sg13_lv_nmos } else { set g sg13g2::sg13_lv_pmos }
    bx $x -200 $x -200
    magic::gencell $g $name w $wf l $l nf $nf topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1 guard 0 full_metal 1 doports 0
    select cell $name
    set b [box values]
    select clear
    return [list [expr {[lindex $b 2] - [lindex $b 0]}] [expr {[lindex $b 3] - [lindex $b 1]}]]
}

# terminals: TERM(channel,part) = list of {net x}; part lo = gates of the row below,
# up = S/D and taps of the row above; "cap" = the cap channel
set NR [expr {[llength $ROWS] / 2}]
set R 0
set XMAX 0
foreach {rt items} $ROWS {
    set RT($R) $rt
    set DEVS($R) {}; set TAPS($R) {}; set WELLS($R) {}
    set x $X0; set prev ""; set lastr $X0; set wnet ""; set WR 0
    foreach it $items {
        switch -- [lindex $it 0] {
            well {
                if {$wnet ne ""} {
                    set wx2 [expr {$lastr + $NWM}]
                    lappend WELLS($R) [list $wnet $wx0 $wx2]
                    set x [expr {$wx2 + $NWGAP + $NWM}]
                } else { set x [expr {$x + $NWM}] }
                set wnet [lindex $it 1]; set wx0 [expr {$x - $NWM}]; set prev ""
            }
            tap {
                if {$prev ne ""} { set x [expr {$lastr + $TAPG}] }
                lappend TAPS($R) [list [lindex $it 1] $x]
                lappend TERM($R,up) [list [lindex $it 1] [expr {$x + $TAPW / 2.0}]]
                set lastr [expr {$x + $TAPW}]; set prev tap
            }
            dev {
                lassign $it - name l nf wf d g s
                if {$prev eq "tap"} { set x [expr {$lastr + $TAPG}] } elseif {$prev eq "dev"} {
                    set x [expr {$lastr + ($rt eq "n" ? $GAPN : $GAPP)}]
                }
                lassign [mkdev $name $rt $l $nf $wf $x] bw bh
                set cx [expr {$x + $bw / 2.0}]
                lappend DEVS($R) [list $name $l $nf $wf $d $g $s $x $bw $bh]
                # S/D columns: even = source, odd = drain (the generator's fingers are symmetric)
                set p [expr {$l + 0.38}]
                for {set c 0} {$c <= $nf} {incr c} {
                    lappend TERM($R,up) [list [expr {$c % 2 ? $d : $s}] [expr {$cx + ($c - $nf / 2.0) * $p}] $wf]
                }
                lappend TERM([expr {$R + 1}],lo) [list $g $cx $wf]
                set lastr [expr {$x + $bw}]; set prev dev
                if {$wf > $WR} { set WR $wf }
            }
        }
    }
    if {$wnet ne ""} { lappend WELLS($R) [list $wnet $wx0 [expr {$lastr + $NWM}]]; set lastr [expr {$lastr + $NWM}] }
    puts [format "integ_layout: row %d (%s): %d devices, %d taps, x %.2f .. %.2f" $R $rt [llength $DEVS($R)] [llength $TAPS($R)] $X0 $lastr]
    set ROWW($R) $WR
    if {$lastr > $XMAX} { set XMAX $lastr }
    incr R
}

# small caps: x of each cap (each steps by its own size), of its TopMetal1 tab (top net) and
# of its Metal5 tab (bottom net); the row is as tall as its largest cap
set x0 $XC; set SMAX 0
foreach c $SCAPS {
    lassign $c name w top bot
    set SCX($name) [list $x0 [expr {$x0 + $STAB}] [expr {$x0 + $w + 1.2 - $STAB}]]
    lappend TERM(cap) [list $top [lindex $SCX($name) 1] tm1] [list $bot [lindex $SCX($name) 2] m5]
    set x0 [expr {$x0 + $w + $SGAP}]
    set SMAX [max2 $SMAX $w]
}
set xcapend [expr {$x0 - $SGAP + 1.2}]
set xarr1 [expr {$XC + 3 * $UPITCH + $UBIG + 1.2}]
set SPX(out) [expr {[max2 $xcapend $xarr1] + 0.9}]
if {$SPX(out) + 1.0 > $XMAX} { set XMAX [expr {$SPX(out) + 1.0}] }

# ------------------------------------------------------------ spines: one column per net
set PARTS {cap}
for {set c 0} {$c <= $NR} {incr c} { lappend PARTS $c,lo $c,up }
set NETX {}
foreach pt $PARTS {
    if {![info exists TERM($pt)]} { set TERM($pt) {} }
    foreach t $TERM($pt) { dict lappend NETX [lindex $t 0] [lindex $t 1] }
}
set used {}
foreach n {vss out} { lappend used [list $n $SPX($n)] }
# the quiet nets first, then nets with many terminals; each takes the free column nearest
# its median x (QCLR from a quiet spine, SPP between the others)
set order [lsort -decreasing -command {apply {{a b} {expr {[llength [dict get $::NETX $a]] - [llength [dict get $::NETX $b]]}}}} [dict keys $NETX]]
set order [concat $QUIET [lmap n $order {expr {$n in $QUIET ? [continue] : $n}}]]
foreach n $order {
    if {[info exists SPX($n)]} continue
    set xs [lsort -real [dict get $NETX $n]]
    set med [lindex $xs [expr {[llength $xs] / 2}]]
    set k0 [expr {max(0, round(($med - $XSP) / $SPP))}]
    for {set dk 0} {$dk < 400} {incr dk} {
        set hit ""
        foreach k [list [expr {$k0 + $dk}] [expr {$k0 - $dk}]] {
            if {$k < 0} continue
            set sx [expr {$XSP + $k * $SPP}]
            set free 1
            foreach u $used {
                lassign $u m ux
                set clr [expr {$m in $QUIET || $n in $QUIET ? $QCLR : $SPP}]
                if {abs($ux - $sx) < $clr - 0.01} { set free 0; break }
            }
            if {$free} { set hit $sx; break }
        }
        if {$hit ne ""} break
    }
    set SPX($n) $hit
    lappend used [list $n $hit]
}

# ------------------------------------------------------------ tracks: left-edge per channel part
proc leftedge {segs minsp} {
    set ends {}; set res {}
    foreach s [lsort -real -index 1 $segs] {
        lassign $s n lo hi
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + $minsp > $lo} { incr t }
        if {$t == [llength $ends]} { lappend ends $hi } else { lset ends $t $hi }
        dict set res $n [list $t $lo $hi]
    }
    return [list $res [llength $ends]]
}
foreach pt $PARTS {
    set xs {}
    foreach t $TERM($pt) { dict lappend xs [lindex $t 0] [lindex $t 1] }
    set segs {}
    dict for {n l} $xs {
        lappend l $SPX($n)
        set l [lsort -real $l]
        set pad [expr {$pt eq "cap" ? 0.9 : 0.3}]
        lappend segs [list $n [expr {[lindex $l 0] - $pad}] [expr {[lindex $l end] + $pad}]]
    }
    lassign [leftedge $segs 0.4] TRK($pt) NTR($pt)
}

# ------------------------------------------------------------ y plan
set Yvb0 $X0                        ;# Metal5 vss bar under the array
set Yvb1 [expr {$Yvb0 + 1.3}]
set Yb $Yvb1                        ;# array Metal5 sheet bottom
set Ybt [expr {$Yb + $UBIG + 1.2}]  ;# sheet top
set TB0 [expr {$Yb + 0.8 + $UBIG - 0.4 + 1.7}]   ;# TopMetal1 bar 1.7 above the plates
set TB1 [expr {$TB0 + 2.0}]
set Ys [expr {$TB1 + 1.0}]          ;# small caps (Metal5) bottom
set Yst [expr {$Ys + $SMAX + 1.2}]
# cap channel: track 0 lowest
set CY0 [expr {$Yst + 1.0}]
set T [expr {$CY0 + ($NTR(cap) - 1) * $CTP + 1.0}]
for {set c 0} {$c <= $NR} {incr c} {
    set nl $NTR($c,lo); set nu $NTR($c,up)
    for {set i 0} {$i < $nl} {incr i} { set TY($c,lo,$i) [expr {$T + 0.40 + $i * $TRP}] }
    if {$c == $NR} { set YTOP [expr {$T + 0.40 + ($nl - 1) * $TRP + 0.15}]; break }
    set u0 [expr {$nl ? $T + 0.40 + $nl * $TRP : $T + 0.40}]
    set yb [expr {$u0 + ($nu - 1) * $TRP + 0.40}]
    # n-wells of two PMOS rows at least NW.b1 apart
    if {$c > 0 && $RT([expr {$c - 1}]) eq "p" && $RT($c) eq "p" && $yb < $T + 2.25} { set yb [expr {$T + 2.25}] }
    set YB($c) $yb
    for {set i 0} {$i < $nu} {incr i} { set TY($c,up,$i) [expr {$yb - 0.40 - $i * $TRP}] }
    set T [expr {$yb + $ROWW($c) + 0.30}]
}
for {set i 0} {$i < $NTR(cap)} {incr i} { set TY(cap,$i) [expr {$CY0 + $i * $CTP}] }

# spine extents
foreach n [dict keys $NETX] { set SPYLO($n) 1e9; set SPYHI($n) -1e9 }
proc spine_touch {net y} {
    global SPYLO SPYHI
    if {$y < $SPYLO($net)} { set SPYLO($net) $y }
    if {$y > $SPYHI($net)} { set SPYHI($net) $y }
}

# ------------------------------------------------------------ draw: device rows
for {set R 0} {$R < $NR} {incr R} {
    set yb $YB($R); set WR $ROWW($R)
    foreach dv $DEVS($R) {
        lassign $dv name l nf wf d g s x bw bh
        # bottom-aligned: Activ from yb; the generator's origin is wf/2 + 0.095 above it
        set oy [expr {$yb + $wf / 2.0 + 0.095}]
        select cell $name
        move to [r5 $x]um [r5 [expr {$oy + $wf / 2.0 + 0.275 - $bh}]]um
        select clear
    }
    foreach tp $TAPS($R) {
        lassign $tp n x
        set cx [expr {$x + $TAPW / 2.0}]
        if {$RT($R) eq "n"} { set dt psd; set ct psc } else { set dt nsd; set ct nsc }
        pnt $dt $x $yb [expr {$x + $TAPW}] [expr {$yb + $WR}]
        pnt $ct [expr {$cx - 0.15}] [expr {$yb + 0.15}] [expr {$cx + 0.15}] [expr {$yb + $WR - 0.15}]
        pnt m1 [expr {$cx - 0.18}] [expr {$yb + 0.07}] [expr {$cx + 0.18}] [expr {$yb + $WR - 0.07}]
    }
    foreach w $WELLS($R) {
        lassign $w n x1 x2
        pnt nwell $x1 [expr {$yb - 0.31}] $x2 [expr {$yb + $WR + 0.31}]
    }
    # S/D and tap stubs down to the channel below
    foreach t $TERM($R,up) {
        lassign $t n x wf
        if {$wf eq ""} { set wf $WR }
        set ty $TY($R,up,[lindex [dict get $TRK($R,up) $n] 0])
        set top [min2 [expr {$yb + 0.27}] [expr {$yb + $wf - 0.07}]]
        pnt m1 [expr {$x - 0.13}] [expr {$ty - 0.15}] [expr {$x + 0.13}] $top
        via via1 $x $ty
    }
    # gate stubs up to the channel above (from the gate bar, wf + 0.14 above the Activ bottom)
    set c [expr {$R + 1}]
    foreach t $TERM($c,lo) {
        lassign $t n x wf
        set ty $TY($c,lo,[lindex [dict get $TRK($c,lo) $n] 0])
        pnt m1 [expr {$x - 0.13}] [expr {$yb + $wf + 0.14}] [expr {$x + 0.13}] [expr {$ty + 0.15}]
        via via1 $x $ty
    }
}

# ------------------------------------------------------------ draw: M2 tracks, via2 to spines
for {set c 0} {$c <= $NR} {incr c} {
    foreach part {lo up} {
        set pt $c,$part
        dict for {n v} $TRK($pt) {
            lassign $v t lo hi
            set ty $TY($pt,$t)
            pnt m2 $lo [expr {$ty - $TRW / 2.0}] $hi [expr {$ty + $TRW / 2.0}]
            lappend SEGS [list $pt $n $lo $hi $ty]
            spine_touch $n $ty
            via via2 $SPX($n) $ty
        }
    }
}

# ------------------------------------------------------------ draw: integrating array (4 x 22u, out - vss)
set ub $UBIG
for {set i 0} {$i < 4} {incr i} {
    set xc [expr {$XC + ($UBIG + 1.2) / 2.0 + $i * $UPITCH}]
    set yc [expr {$Yb + ($UBIG + 1.2) / 2.0}]
    set h [expr {($ub + 1.2) / 2.0}]
    bx [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc - $h}] [expr {$yc - $h}]
    magic::gencell sg13g2::cap_cmim C[expr {$i + 1}] w $ub l $ub nx 1 ny 1 bconnect 1 tconnect 1 doports 0
    # TopMetal1 tab from the top plate (0.2 inside the MIM) up to the bar
    pnt m6 [expr {$xc - 2.0}] [expr {$yc + $ub / 2.0 - 1.0}] [expr {$xc + 2.0}] $TB0
}
# one Metal5 sheet under the units (bottom plates) and the bar to the vss spine
pnt m5 $XC $Yb $xarr1 $Ybt
set xv $SPX(vss)
pnt m5 [expr {$xv - 0.5}] $Yvb0 $xarr1 $Yvb1
set ys [expr {($Yvb0 + $Yvb1) / 2.0}]
pnt m4 [expr {$xv - 0.3}] [expr {$ys - 0.3}] [expr {$xv + 0.3}] [expr {$ys + 0.3}]
via via4 $xv $ys
via via3 $xv $ys
spine_touch vss $ys
# TopMetal1 bar above the units, to a stack on the out spine
set xo $SPX(out)
pnt m6 $XC $TB0 [expr {$xo + 1.0}] $TB1
set ys [expr {($TB0 + $TB1) / 2.0}]
pnt m5 [expr {$xo - 0.5}] [expr {$ys - 0.5}] [expr {$xo + 0.5}] [expr {$ys + 0.5}]
via via5 $xo $ys 0.31
pnt m4 [expr {$xo - 0.3}] [expr {$ys - 0.3}] [expr {$xo + 0.3}] [expr {$ys + 0.3}]
via via4 $xo $ys
via via3 $xo $ys
spine_touch out $ys

# ------------------------------------------------------------ draw: small caps and their M4 channel
# bottom-aligned at Ys; a smaller cap's tabs start lower, at its own plates' top edges
foreach c $SCAPS {
    lassign $c name w top bot
    lassign $SCX($name) x0 xt xb
    bx $x0 $Ys $x0 $Ys
    magic::gencell sg13g2::cap_cmim $name w $w l $w nx 1 ny 1 bconnect 1 tconnect 1 doports 0
    # top plate: TopMetal1 tab, TopVia1 + Via4 onto the M4 track
    set ty $TY(cap,[lindex [dict get $TRK(cap) $top] 0])
    pnt m6 [expr {$xt - 0.82}] [expr {$Ys + $w}] [expr {$xt + 0.82}] [expr {$ty + 0.82}]
    via via5 $xt $ty 0.31
    via via4 $xt $ty
    # bottom plate: Metal5 tab, Via4 onto the M4 track
    set ty $TY(cap,[lindex [dict get $TRK(cap) $bot] 0])
    pnt m5 [expr {$xb - 0.3}] [expr {$Ys + $w + 1.0}] [expr {$xb + 0.3}] [expr {$ty + 0.3}]
    via via4 $xb $ty
}
dict for {n v} $TRK(cap) {
    lassign $v t lo hi
    set ty $TY(cap,$t)
    pnt m4 $lo [expr {$ty - 0.15}] $hi [expr {$ty + 0.15}]
    via via3 $SPX($n) $ty
    spine_touch $n $ty
}

# ------------------------------------------------------------ guard ring (p-tap, vss)
set xmax $XMAX
foreach s $SEGS { if {[lindex $s 3] > $xmax} { set xmax [lindex $s 3] } }
set rx0 0.0; set ry0 0.0
set rx1 [expr {$xmax + $RM + $RW}]
set ry1 [expr {$YTOP + $RM + $RW}]
proc ring_side {x1 y1 x2 y2} {
    # diffusion strip with a contact row down its middle
    pnt m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    pnt psd $x1 $y1 $x2 $y2
    pnt psc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}
ring_side $rx0 $ry0 $rx1 [expr {$ry0 + $RW}]
ring_side $rx0 [expr {$ry1 - $RW}] $rx1 $ry1
ring_side $rx0 $ry0 [expr {$rx0 + $RW}] $ry1
ring_side [expr {$rx1 - $RW}] $ry0 $rx1 $ry1
# vss spine lands on the ring (bottom side): via1 on the ring, M2 jog, via2 on the spine
pnt m2 [expr {$xv - 0.2}] 0.25 [expr {$xv + 0.2}] 1.55
via via1 $xv 0.4
via via2 $xv 1.3
spine_touch vss 1.3

# ------------------------------------------------------------ spines, labels, ports
foreach n [dict keys $NETX] {
    if {$SPYHI($n) < $SPYLO($n)} { bail "net $n has no spine contacts" }
    set y1 [expr {$SPYLO($n) - 0.2}]; set y2 [max2 [expr {$SPYHI($n) + 0.2}] [expr {$y1 + 0.6}]]
    pnt m3 [expr {$SPX($n) - $SPW / 2.0}] $y1 [expr {$SPX($n) + $SPW / 2.0}] $y2
    set SPTOP($n) $y2
}
set PINS {vdd vss vin vcm out iref}
foreach n $PINS { if {![dict exists $NETX $n]} { bail "pin $n not drawn" } }
# pins first, in the schematic's order
foreach n [concat $PINS [lmap m [dict keys $NETX] {expr {$m in $PINS ? [continue] : $m}}]] {
    set yl [expr {$SPTOP($n) - 0.3}]
    bx [expr {$SPX($n) - 0.2}] $yl [expr {$SPX($n) + 0.2}] [expr {$yl + 0.2}]
    label $n c metal3
    # pins are ports; internal nets plain labels, for readable extraction and the metal-only check
    if {[lsearch -exact $PINS $n] >= 0} {
        select area label
        port make
        select clear
    }
}
select top cell
set b [box values]
puts [format "integ_layout: bbox %.3f x %.3f um = %.5f mm2" [expr {[lindex $b 2]-[lindex $b 0]}] [expr {[lindex $b 3]-[lindex $b 1]}] [expr {([lindex $b 2]-[lindex $b 0])*([lindex $b 3]-[lindex $b 1])*1e-6}]]
puts "integ_layout: [llength [dict keys $NETX]] nets, tracks per channel: [join [lmap p $PARTS {string cat $p=$NTR($p)}] { }]"
gds write $OUT
puts "integ_layout: wrote $OUT"
quit -noprompt
