# Magic layout generator for block `integ` (IHP SG13G2).
# Run from inside a clean run folder:
#   OUT=<path>/integ.gds FAULT=<fault|empty> \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         <repo>/blocks/integ/integ_layout.tcl
# FAULT: "" (good), cap_quarter, half_width, out_open, spacing, ring_removed, ring_gap,
#        island, ring_tie_cut, vss_via_cut, vdd_via_cut, finger_split
#   half_width   M3A fingers 2 um, fully wired (LVS must fail on W only, not on nets)
#   island       floating Metal3 strip over row B's `out` track (touches nothing)
#   ring_tie_cut via1 of the ring-to-vss-spine jog left out (ring reaches vss only via substrate)
#   vss_via_cut  via2 of row A's vss track to the vss spine left out (taps/sources via substrate only)
#   vdd_via_cut  via2 of row D's vdd track to the vdd spine left out
#   finger_split M1A drawn 2 fingers, M1B 4 (same total W of M1A||M1B, so LVS matches)
#
# Structure (all dimensions in um):
#   - p-tap guard ring (vss) around everything
#   - M3 vertical "spines" (one per net) on the left
#   - 16 x cap_cmim 30x30 in a 4x4 array at the bottom; top plates (TopMetal1)
#     strapped by a TopMetal1 bar to the `out` spine, bottom plates (Metal5)
#     strapped by a Metal5 bar to the `vss` spine
#   - device rows above the array. Each row: an M2 track channel below the
#     devices for source/drain/tap nets, the devices (fingers vertical,
#     4 um per finger, gate contacts on top), an M2 track channel above for
#     gate nets. M1 stubs drop from every S/D column / gate bar to the track
#     of its net (via1); every track ends on its net's spine (via2).

set FAULT ""
if {[info exists env(FAULT)]} { set FAULT $env(FAULT) }
set OUT "integ.gds"
if {[info exists env(OUT)]} { set OUT $env(OUT) }
set known {"" cap_quarter half_width out_open spacing ring_removed ring_gap island ring_tie_cut vss_via_cut vdd_via_cut finger_split}
if {[lsearch -exact $known $FAULT] < 0} {
    puts stderr "integ_layout: unknown FAULT '$FAULT'"
    quit -noprompt
    exit 2
}
puts "integ_layout: FAULT='$FAULT' OUT='$OUT'"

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
# square via pad (area 0.3 x 0.3 gives one 0.19 cut with 0.055 enclosure)
proc via {type x y {h 0.15}} { pnt $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# ------------------------------------------------------------ parameters
set WF 4.0            ;# finger width
set TRP 0.8           ;# track pitch
set TRW 0.3           ;# track width
set GAP 0.6           ;# gap between row items (bbox to bbox)
set WELLGAP 2.2       ;# gap between n-wells of different nets
set TAPW 0.6          ;# tap diffusion width

# nets -> spine x
set NETS {vss vdd vin vcm out iref a b d3 d4 pb rb}
set SX0 2.5
set SPW 0.4
set i 0
foreach n $NETS { set SPX($n) [expr {$SX0 + $i * 1.0}]; incr i }
set XROW [expr {$SX0 + [llength $NETS] * 1.0 + 1.0}]   ;# left edge of rows / caps

# spine extent bookkeeping
foreach n $NETS { set SPYLO($n) 1e9; set SPYHI($n) -1e9 }
proc spine_touch {net y} {
    global SPYLO SPYHI
    if {$y < $SPYLO($net)} { set SPYLO($net) $y }
    if {$y > $SPYHI($net)} { set SPYHI($net) $y }
}

# ------------------------------------------------------------ devices
# item formats:
#   {tap NET}                                     substrate / well tap column
#   {well NET}                                    (pmos rows) start n-well group
#   {gapx DX}                                     extra horizontal gap
#   {dev NAME TYPE L NF D G S}                    TYPE = n | p
set w_m3a $WF
if {$FAULT eq "half_width"} { set w_m3a [expr {$WF / 2.0}] }

proc place_dev {name type l nf wf x0 oyc} {
    # place gencell so that its left bbox edge is x0 and its origin y is oyc
    if {$type eq "n"} { set g sg13g2::sg13_lv_nmos } else { set g sg13g2::sg13_lv_pmos }
    bx 0 0 0 0
    magic::gencell $g $name w $wf l $l nf $nf topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1 guard 0 full_metal 1 doports 0
    select cell $name
    set b [box values]
    set bw [expr {[lindex $b 2] - [lindex $b 0]}]
    set bh [expr {[lindex $b 3] - [lindex $b 1]}]
    # origin is at the bbox x centre; the top of the bbox (gate poly) is
    # wf/2 + 0.275 above the origin
    set top [expr {$wf / 2.0 + 0.275}]
    set lly [expr {$oyc + $top - $bh}]
    move to [r5 $x0]um [r5 $lly]um
    select clear
    return [list $bw [expr {$x0 + $bw / 2.0}]]
}

# Build one row. Returns the y of the row top (after gate channel).
# ybot = bottom of the S/D channel.
proc build_row {items ybot rtype} {
    global WF TRP TRW GAP WELLGAP TAPW SPX XROW FAULT w_m3a ROWI TRK
    incr ROWI
    # ---- pass 1: nets used in S/D channel and gate channel
    set sdnets {}; set gnets {}
    foreach it $items {
        set k [lindex $it 0]
        if {$k eq "tap"} {
            set n [lindex $it 1]; if {[lsearch $sdnets $n] < 0} { lappend sdnets $n }
        } elseif {$k eq "dev"} {
            lassign $it k name type l nf d g s
            foreach n [list $s $d] { if {[lsearch $sdnets $n] < 0} { lappend sdnets $n } }
            if {[lsearch $gnets $g] < 0} { lappend gnets $g }
        }
    }
    set i 0
    foreach n $sdnets { set TY($n) [expr {$ybot + 0.15 + $i * $TRP}]; incr i }
    set ytop_sd [expr {$ybot + 0.15 + ($i - 1) * $TRP}]
    set oy [expr {$ytop_sd + 0.15 + 0.7 + 2.45}]
    set i 0
    foreach n $gnets { set GY($n) [expr {$oy + $WF / 2.0 + 0.275 + 0.75 + $i * $TRP}]; incr i }
    set ytop [expr {$oy + $WF / 2.0 + 0.275 + 0.75 + ($i - 1) * $TRP + 0.15}]
    # diffusion extents of a 4um finger relative to origin
    set dlo [expr {$oy - $WF / 2.0 - 0.095}]
    set dhi [expr {$oy + $WF / 2.0 - 0.095}]
    set m1lo [expr {$oy - $WF / 2.0 - 0.025}]

    # ---- pass 2: place
    set x $XROW
    set sdx {}  ;# list of {net x}
    set gx {}
    set wells {}; set wnet ""; set wx0 0
    set first 1
    foreach it $items {
        set k [lindex $it 0]
        if {$k eq "gapx"} { set x [expr {$x + [lindex $it 1]}]; continue }
        if {$k eq "well"} {
            if {$wnet ne ""} {
                lappend wells [list $wnet $wx0 [expr {$x - $GAP + 0.4}]]
                set x [expr {$x - $GAP + 0.4 + $WELLGAP + 0.4}]
            } else {
                set x [expr {$x + 0.4}]
            }
            set wnet [lindex $it 1]; set wx0 [expr {$x - 0.4}]
            continue
        }
        if {$k eq "tap"} {
            set n [lindex $it 1]
            set cx [expr {$x + $TAPW / 2.0}]
            if {$rtype eq "n"} { set dt psd; set ct psc } else { set dt nsd; set ct nsc }
            pnt m1 [expr {$cx - 0.18}] $m1lo [expr {$cx + 0.18}] [expr {$dhi - 0.07}]
            pnt $dt $x $dlo [expr {$x + $TAPW}] $dhi
            pnt $ct [expr {$cx - 0.15}] [expr {$dlo + 0.15}] [expr {$cx + 0.15}] [expr {$dhi - 0.15}]
            lappend sdx [list $n $cx $WF]
            set x [expr {$x + $TAPW + $GAP}]
            continue
        }
        # device
        lassign $it k name type l nf d g s
        set wf $WF
        if {$name eq "M3A"} { set wf $w_m3a }
        lassign [place_dev $name $type $l $nf $wf $x $oy] bw cx
        set p [expr {$l + 0.38}]
        for {set c 0} {$c <= $nf} {incr c} {
            set xc [expr {$cx + ($c - $nf / 2.0) * $p}]
            if {$c % 2 == 0} { set n $s } else { set n $d }
            lappend sdx [list $n $xc $wf]
        }
        lappend gx [list $g $cx $wf]
        set x [expr {$x + $bw + $GAP}]
    }
    if {$wnet ne ""} { lappend wells [list $wnet $wx0 [expr {$x - $GAP + 0.4}]] }
    set xend [expr {$x - $GAP}]

    # ---- n-wells (pmos rows)
    foreach w $wells {
        lassign $w n x1 x2
        pnt nwell $x1 [expr {$oy - $WF / 2.0 - 0.405}] $x2 [expr {$oy + $WF / 2.0 + 0.215}]
    }

    # ---- S/D stubs and tracks
    foreach t $sdx {
        # stub reaches this device's own finger metal (narrow fingers included)
        lassign $t n xc wf
        set yfull [expr {$oy - $wf / 2.0 - 0.025}]
        set ty $TY($n)
        pnt m1 [expr {$xc - 0.13}] [expr {$ty - 0.15}] [expr {$xc + 0.13}] [expr {$yfull + 0.2}]
        via via1 $xc $ty
        if {![info exists XMAX($n)] || $xc > $XMAX($n)} { set XMAX($n) $xc }
    }
    foreach t $gx {
        lassign $t n xc wf
        set ty $GY($n)
        pnt m1 [expr {$xc - 0.13}] [expr {$oy + $wf / 2.0 + 0.045}] [expr {$xc + 0.13}] [expr {$ty + 0.15}]
        via via1 $xc $ty
        if {![info exists GXMAX($n)] || $xc > $GXMAX($n)} { set GXMAX($n) $xc }
    }
    foreach n $sdnets {
        set ty $TY($n)
        pnt m2 [expr {$SPX($n) - 0.2}] [expr {$ty - $TRW / 2.0}] [expr {$XMAX($n) + 0.2}] [expr {$ty + $TRW / 2.0}]
        set TRK($n,$ROWI) [list $SPX($n) $XMAX($n) $ty]
        # planted: the row's only via to its supply spine left out
        if {($FAULT eq "vss_via_cut" && $n eq "vss" && $ROWI == 0) ||
            ($FAULT eq "vdd_via_cut" && $n eq "vdd" && $ROWI == 3)} { continue }
        via via2 $SPX($n) $ty
        spine_touch $n $ty
    }
    foreach n $gnets {
        set ty $GY($n)
        pnt m2 [expr {$SPX($n) - 0.2}] [expr {$ty - $TRW / 2.0}] [expr {$GXMAX($n) + 0.2}] [expr {$ty + $TRW / 2.0}]
        via via2 $SPX($n) $ty
        spine_touch $n $ty
    }
    if {$FAULT eq "spacing" && [llength $sdnets] >= 2} {
        # metal2 bump on track 0 reaching to 0.10 um of track 1 (different net)
        set n0 [lindex $sdnets 0]
        set xb [expr {$XROW - 1.1}]
        set y0 [expr {$TY($n0) + $TRW / 2.0}]
        set y1 [expr {$TY([lindex $sdnets 1]) - $TRW / 2.0 - 0.10}]
        pnt m2 $xb $y0 [expr {$xb + 0.6}] $y1
        set ::FAULT "spacing_done"
    }
    return [list $ytop $xend]
}

# ------------------------------------------------------------ cap array
set cw 30.0
if {$FAULT eq "cap_quarter"} { set cw 15.0 }
set CAPY0 5.0
bx 0 0 0 0
magic::gencell sg13g2::cap_cmim CARR w $cw l $cw nx 4 ny 4 bconnect 1 tconnect 1 doports 0
select cell CARR
set b [box values]
set cbw [expr {[lindex $b 2] - [lindex $b 0]}]
set cbh [expr {[lindex $b 3] - [lindex $b 1]}]
move to [r5 $XROW]um [r5 $CAPY0]um
select clear
set ccx [expr {$XROW + $cbw / 2.0}]
set ccy [expr {$CAPY0 + $cbh / 2.0}]
set cpitch [expr {$cw + 1.8}]
set ctop [expr {$CAPY0 + $cbh}]
set cbot $CAPY0
# top plate strap (TopMetal1) above the array
set tbar0 [expr {$ctop + 0.7}]
set tbar1 [expr {$tbar0 + 2.0}]
for {set c 0} {$c < 4} {incr c} {
    set xc [expr {$ccx + ($c - 1.5) * $cpitch}]
    pnt m6 [expr {$xc - 0.82}] [expr {$ctop - 0.2}] [expr {$xc + 0.82}] $tbar0
    # bottom plate tabs (Metal5) down to the bottom bar
    pnt m5 [expr {$xc - 0.5}] [expr {$cbot - 0.7}] [expr {$xc + 0.5}] [expr {$cbot + 0.05}]
}
set xr [expr {$ccx + 1.5 * $cpitch + 0.82}]
set xo $SPX(out)
if {$FAULT eq "out_open"} {
    # TopMetal1 strap cut between the out spine stack and the cap array
    pnt m6 [expr {$xo - 1.0}] $tbar0 [expr {$XROW - 1.0}] $tbar1
    pnt m6 [expr {$XROW + 1.0}] $tbar0 $xr $tbar1
} else {
    pnt m6 [expr {$xo - 1.0}] $tbar0 $xr $tbar1
}
set ys [expr {($tbar0 + $tbar1) / 2.0}]
pnt m5 [expr {$xo - 0.5}] [expr {$ys - 0.5}] [expr {$xo + 0.5}] [expr {$ys + 0.5}]
via via5 $xo $ys 0.31
pnt m4 [expr {$xo - 0.3}] [expr {$ys - 0.3}] [expr {$xo + 0.3}] [expr {$ys + 0.3}]
via via4 $xo $ys
via via3 $xo $ys
spine_touch out $ys
# bottom plate bar (Metal5) below the array, to the vss spine
set bb1 [expr {$cbot - 0.7}]
set bb0 [expr {$bb1 - 1.3}]
set xv $SPX(vss)
pnt m5 [expr {$xv - 0.5}] $bb0 $xr $bb1
set ys [expr {($bb0 + $bb1) / 2.0}]
pnt m4 [expr {$xv - 0.3}] [expr {$ys - 0.3}] [expr {$xv + 0.3}] [expr {$ys + 0.3}]
via via4 $xv $ys
via via3 $xv $ys
spine_touch vss $ys

# ------------------------------------------------------------ rows
# NOTE dummies: drain/source/bulk on their rail, gate on the OPPOSITE rail
# (MDN*: gate = vdd, MDP*: gate = vss). A MOS with all four terminals on one
# net is dropped by KLayout's extractor, so the kit LVS cannot match the
# all-on-one-rail dummies of integ_ref.spice. With the gate on the other rail
# the dummy is a (harmless) MOS decap: its channel is on but both ends sit on
# the same rail.
set rows {}
# A: nmos bias
lappend rows n {
    {tap vss} {dev MB0 n 2 12 iref iref vss} {tap vss} {dev MB1 n 2 12 rb iref vss} {tap vss}
    {dev MB4 n 2 12 b iref vss} {tap vss} {dev MR1 n 0.5 6 pb pb rb} {tap vss}
}
# B: nmos core pairs (M1/M3) and output mirror (M7/M8)
lappend rows n {
    {tap vss} {dev MDN1A n 0.5 1 vss vdd vss} {dev M1A n 0.5 3 a a vin} {dev M3A n 0.5 3 d3 a vcm}
    {dev M3B n 0.5 3 d3 a vcm} {dev M1B n 0.5 3 a a vin} {dev MDN1B n 0.5 1 vss vdd vss} {tap vss}
    {gapx 3.0}
    {tap vss} {dev MDN7A n 2 1 vss vdd vss} {dev M7A n 2 1 d4 d4 vss} {dev M8A n 2 1 out d4 vss}
    {dev M8B n 2 1 out d4 vss} {dev M7B n 2 1 d4 d4 vss} {dev MDN7B n 2 1 vss vdd vss} {tap vss}
}
# C: pmos pairs M2 (well vin) / M4 (well vcm)
lappend rows p {
    {well vdd} {tap vdd} {dev MDP2A p 0.5 1 vdd vss vdd}
    {well vin} {tap vin} {dev M2A p 0.5 8 b b vin}
    {well vcm} {tap vcm} {dev M4A p 0.5 8 d4 b vcm} {dev M4B p 0.5 8 d4 b vcm} {tap vcm}
    {well vin} {dev M2B p 0.5 8 b b vin} {tap vin}
    {well vdd} {dev MDP2B p 0.5 1 vdd vss vdd} {tap vdd}
}
# D: pmos output mirrors M5/M6 (well vdd)
lappend rows p {
    {well vdd} {tap vdd} {dev MDP5A p 1 1 vdd vss vdd} {dev M5A p 1 16 d3 d3 vdd} {tap vdd}
    {dev M6A p 1 16 out d3 vdd} {tap vdd} {dev M6B p 1 16 out d3 vdd} {tap vdd}
    {dev M5B p 1 16 d3 d3 vdd} {dev MDP5B p 1 1 vdd vss vdd} {tap vdd}
}
# E: pmos bias (MB2, MB3 each drawn as two 12-finger halves for latch-up tap distance)
lappend rows p {
    {well vdd} {tap vdd} {dev MB2_1 p 2 12 pb pb vdd} {tap vdd} {dev MB2_2 p 2 12 pb pb vdd} {tap vdd}
    {dev MB3_1 p 2 12 a pb vdd} {tap vdd} {dev MB3_2 p 2 12 a pb vdd} {tap vdd}
}

if {$FAULT eq "finger_split"} {
    # M1A 2 fingers, M1B 4: same 24 um for the pair, so LVS (which merges them) matches
    set rows [string map {{dev M1A n 0.5 3} {dev M1A n 0.5 2} {dev M1B n 0.5 3} {dev M1B n 0.5 4}} $rows]
}
set ROWI -1
set y [expr {$tbar1 + 2.0}]
set xmax [expr {$XROW + $cbw}]
foreach {rt items} $rows {
    lassign [build_row $items $y $rt] ytop xend
    if {$xend > $xmax} { set xmax $xend }
    set y [expr {$ytop + 1.5}]
}
set ytopall [expr {$y - 1.5}]
if {$FAULT eq "island"} {
    # floating Metal3 strip over row B's out track (no vias): couples to out only
    lassign $TRK(out,1) tx0 tx1 ty
    pnt m3 [expr {$tx1 - 6.0}] [expr {$ty - 0.15}] [expr {$tx1 - 1.0}] [expr {$ty + 0.15}]
}

# ------------------------------------------------------------ guard ring (p-tap, vss)
set RW 0.8
set rx0 0.0; set ry0 0.0
set rx1 [expr {$xmax + 1.5 + $RW}]
set ry1 [expr {$ytopall + 1.5 + $RW}]
proc ring_side {x1 y1 x2 y2} {
    # diffusion strip x1..x2,y1..y2 with a contact row down its middle
    global RW
    pnt m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    pnt psd $x1 $y1 $x2 $y2
    pnt psc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}
if {$FAULT ne "ring_removed"} {
    ring_side $rx0 $ry0 $rx1 [expr {$ry0 + $RW}]
    ring_side $rx0 [expr {$ry1 - $RW}] $rx1 $ry1
    ring_side $rx0 $ry0 [expr {$rx0 + $RW}] $ry1
    ring_side [expr {$rx1 - $RW}] $ry0 $rx1 $ry1
    if {$FAULT eq "ring_gap"} {
        set gx0 [expr {($rx0 + $rx1) / 2.0}]
        bx $gx0 [expr {$ry1 - $RW - 0.01}] [expr {$gx0 + 3.0}] [expr {$ry1 + 0.01}]
        erase psc; erase psd; erase m1
    }
}
# vss spine lands on the ring (bottom side): via1 on ring, m2 jog, via2 on spine
set xv $SPX(vss)
pnt m2 [expr {$xv - 0.2}] 0.25 [expr {$xv + 0.2}] 1.55
# ring_tie_cut: the via1 on the ring left out (the ring's only metal tie to vss)
if {$FAULT ne "ring_tie_cut"} { via via1 $xv 0.4 }
via via2 $xv 1.3
spine_touch vss 1.3

# ------------------------------------------------------------ spines + ports
foreach n $NETS {
    if {$SPYHI($n) < $SPYLO($n)} { puts stderr "net $n has no spine contacts"; continue }
    pnt m3 [expr {$SPX($n) - $SPW / 2.0}] [expr {$SPYLO($n) - 0.2}] [expr {$SPX($n) + $SPW / 2.0}] [expr {$SPYHI($n) + 0.2}]
}
foreach n {vdd vss vin vcm out iref} {
    set yl [expr {$SPYHI($n) - 0.1}]
    bx [expr {$SPX($n) - 0.2}] $yl [expr {$SPX($n) + 0.2}] [expr {$yl + 0.2}]
    label $n c metal3
    select area label
    port make
    select clear
}

# internal nets: plain labels (not ports) on their spines, for readable extraction
foreach n {a b d3 d4 pb rb} {
    if {$SPYHI($n) < $SPYLO($n)} { continue }
    set yl [expr {$SPYHI($n) - 0.1}]
    bx [expr {$SPX($n) - 0.2}] $yl [expr {$SPX($n) + 0.2}] [expr {$yl + 0.2}]
    label $n c metal3
}

select top cell
set b [box values]
puts [format "integ_layout: bbox %.3f x %.3f um = %.5f mm2" [expr {[lindex $b 2]-[lindex $b 0]}] [expr {[lindex $b 3]-[lindex $b 1]}] [expr {([lindex $b 2]-[lindex $b 0])*([lindex $b 3]-[lindex $b 1])*1e-6}]]
gds write $OUT
puts "integ_layout: wrote $OUT"
quit -noprompt
