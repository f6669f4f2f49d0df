# Build the integ layout in its own clean run folder and run the sign-off checks on it.
# usage: tclsh flow/layout.tcl VARIANT ?STEP ...?
#   VARIANT  the run folder's name, run/integ/layout/VARIANT (good: the sign-off build); the
#            flow builds the same layout whatever the name
#   STEP     build drc lvs ring conn pex pins netgen sim area roundtrip
#            (build runs first, also when the GDS is missing)
#           roundtrip  the GDS read and written once by KLayout (which reorders elements): the
#                      extraction's pins must still be the schematic's
#           pex     R+C extraction, pins from the schematic LVS netlist; also asserts the pins
#           pins    extracted .subckt pins == schematic pins, in order   (PINS ... line)
#           netgen  netgen LVS of the re-simulated (R+C) netlist          (NETGEN ... line)
#           sim     the extracted netlist re-simulated at the typical corner, its rows checked (SIM)
#           pins and netgen extract first when integ_pex.spice is missing or older than the GDS
# Each step prints its verdict line; the exit code is that of the first failing step.
# Planted faults run this unchanged script in a patched copy of the repository (tests/fault.tcl).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] spicepins.tcl]
set kit [kit_check]
set variant [lindex $argv 0]
set steps [lrange $argv 1 end]
if {$variant eq "" || ![regexp {^[A-Za-z0-9_.-]+$} $variant]} {
    puts "usage: tclsh flow/layout.tcl VARIANT ?STEP ...? (VARIANT: a folder name)"; exit 2
}
set dir $::root/run/integ/layout/$variant
# the block of the CPU-budget records (run/BLOCK/layout/VARIANT)
set block [file tail [file dirname [file dirname $dir]]]
set gds $dir/integ.gds
set magicrc $kit/libs.tech/magic/ihp-sg13g2.magicrc
set schem $::root/run/netlist/integ_lvs.spice
set pexnet $dir/integ_pex.spice
proc run {args} {
    # stream the tool's verdict lines; keep the full output in the folder
    set rc [catch {exec {*}$args < /dev/null 2>@1} out]
    return [list $rc $out]
}
proc build {} {
    global dir gds variant magicrc
    file delete -force $dir; file mkdir $dir
    cd $dir
    set ::env(OUT) $gds
    set t0 [clock milliseconds]
    lassign [run magic -dnull -noconsole -rcfile $magicrc $::root/blocks/integ/integ_layout.tcl] rc out
    spit $dir/magic_build.log $out
    # Magic reports a Tcl error in its script and still exits 0
    if {[regexp -line {^Error parsing .*$} $out err]} {
        file delete -force $gds
        puts "BUILD $variant: Magic script error: $err (see run/integ/layout/$variant/magic_build.log)"; exit 1
    }
    if {![file exists $gds]} { puts "BUILD $variant: no GDS (see run/integ/layout/$variant/magic_build.log)"; exit 1 }
    puts "BUILD $variant: [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s"
}
proc roundtrip {} {
    # read and write once with klayout.db: same shapes, KLayout's element order
    global dir gds variant
    file rename -force $gds $dir/integ_magic.gds
    set py "import klayout.db as db; l=db.Layout(); l.read('$dir/integ_magic.gds'); l.write('$gds')"
    lassign [run [klayout_python] -c $py] rc out
    if {$rc || ![file exists $gds]} { return [list 1 "ROUNDTRIP $variant: FAIL KLayout round trip: $out"] }
    return [list 0 "ROUNDTRIP $variant: GDS read and written by KLayout"]
}
proc pex {} {
    global dir gds variant magicrc schem pexnet
    cd $dir
    # R and C: extresist on top of the C and coupling-C extraction
    set ::env(GDS) $gds; set ::env(OUT) $pexnet; set ::env(RES) 1
    # the pins come from the schematic LVS netlist, never from the GDS
    set ::env(SCHEM) $schem
    file delete -force $pexnet
    set t0 [clock milliseconds]
    lassign [run magic -dnull -noconsole -rcfile $magicrc $::root/flow/extract.tcl] rc out
    set dt [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]
    if {[regexp -line {^Error parsing .*$} $out err]} { file delete -force $pexnet; return [list 1 "$out\nPEX $variant: FAIL Magic script error: $err"] }
    # a crash (Magic has segfaulted on shorted layouts) is a verdict of its own
    if {$rc && [regexp -line {^child (killed|exited abnormally).*$} $out why]} {
        file delete -force $pexnet; return [list 1 "$out\nPEX $variant: FAIL Magic did not finish ($why)"]
    }
    if {![file exists $pexnet]} { return [list 1 "$out\nPEX $variant: FAIL no integ_pex.spice"] }
    # an extraction without devices would compare clean against nothing
    set ndev [regexp -all -line {^X\S*\s.*\m(sg13_lv_nmos|sg13_lv_pmos|cap_cmim)\M} [slurp $pexnet]]
    if {$ndev == 0} { return [list 1 "$out\nPEX $variant: FAIL no devices in integ_pex.spice"] }
    append out "\nPEX $variant: integ_pex.spice, $ndev devices ($dt s)"
    # the pin assertion is part of the extraction: a bench instantiates the DUT by position
    lassign [run tclsh $::root/flow/pinorder.tcl $pexnet $schem $variant] rc2 out2
    return [list $rc2 "$out\n$out2"]
}
proc pex_fresh {} {
    # extract when the netlist is missing or older than the GDS; the verdicts go to pex.out
    global dir gds pexnet
    if {[file exists $pexnet] && [file mtime $pexnet] >= [file mtime $gds]} return
    lassign [pex] rc out
    spit $dir/pex.out $out
    foreach l [split $out \n] { if {[regexp {^PEX} $l]} { puts $l } }
}
# the extracted netlist re-simulated at the typical corner: the bench must converge and the
# extracted block's rows of the table must pass there
proc sim {} {
    global variant pexnet
    set c $::typ_corner
    set blk integ_pex_$variant
    lassign [run tclsh $::root/flow/bench.tcl $blk integ_ac $c -dut $pexnet] brc bout
    set out $bout
    set mf $::root/run/$blk/integ_ac/$c/meas.txt
    if {$brc} { append out "\nSIM $variant: bench [expr {[regexp {did not converge[^;]*} $bout why] ? $why : "failed"}]" }
    if {![file exists $mf]} { return [list 1 "$out\nSIM $variant: no measurements"] }
    set tree $::root/run/$blk/check
    file delete -force $tree
    spit $tree/hand/hand/$c/meas.txt [slurp $::hand_meas]
    spit $tree/integ_pex/integ_ac/$c/meas.txt [slurp $mf]
    set spec {}
    foreach l [split [slurp $::root/spec/spec.tsv] \n] { if {[regexp {^id\t} $l] || [lindex [split $l \t] 1] eq "integ_pex"} { lappend spec $l } }
    spit $tree/spec.tsv [join $spec \n]\n
    spit $tree/unmet.tsv "id\tnote\n"
    spit $tree/parts.tsv "id\tstatus\tevidence\twhat\tspecification\tnote\n"
    lassign [run tclsh $::root/flow/check.tcl -root $tree -spec $tree/spec.tsv -unmet $tree/unmet.tsv -parts $tree/parts.tsv -corners $c] crc cout
    set failed {}
    foreach l [split $cout \n] { if {[regexp {^(\w+)\s.*\sFAIL\M} $l -> id]} { lappend failed $id } }
    set m [read_meas $mf]
    set fig [join [lmap k {idd vout_dc fu} { expr {[dict exists $m $k] ? "$k [dict get $m $k]" : [continue]} }] ", "]
    append out "\n$cout\nSIM $variant: $c: $fig; " [expr {$crc ? "checker fails [join $failed {, }]" : "the integ_pex rows pass"}]
    return [list [expr {$brc || $crc}] $out]
}
if {"build" in $steps || ![file exists $gds]} { budget_begin signoff build $block $variant; build; budget_end 0 }
set first 0
foreach s $steps {
    if {$s eq "build"} continue
    budget_begin signoff $s $block $variant
    switch -- $s {
        drc  { lassign [run tclsh $::root/flow/drc.tcl $gds $variant] rc out }
        lvs  { lassign [run tclsh $::root/flow/lvs.tcl $gds $schem $variant] rc out }
        ring { lassign [run [klayout_python] $::root/flow/ringcheck.py $gds $variant] rc out }
        conn { lassign [run [klayout_python] $::root/flow/conncheck.py $gds $schem $variant] rc out }
        roundtrip { lassign [roundtrip] rc out }
        pex    { lassign [pex] rc out }
        pins   { pex_fresh; lassign [run tclsh $::root/flow/pinorder.tcl $pexnet $schem $variant] rc out }
        netgen { pex_fresh; lassign [run tclsh $::root/flow/lvs_netgen.tcl $pexnet $schem $variant $dir/netgen] rc out }
        sim    { pex_fresh; lassign [sim] rc out }
        area {
            # the block's bounding box from KLayout on the GDS, kept as a measurement (block
            # integ, typical corner); Magic's own bounding box of the same cell is its second
            # measurement (xcheck.txt)
            set py "import klayout.db as db; l=db.Layout(); l.read('$gds'); b=l.top_cell().dbbox(); print('AREA $variant: %.2f x %.2f um = %.5f mm2' % (b.width(), b.height(), b.width()*b.height()*1e-6)); print('area %.6g' % (b.width()*b.height()*1e-12))"
            lassign [run [klayout_python] -c $py] rc out
            if {!$rc && $variant eq "good"} {
                set ad $::root/run/integ/layout_area/$::typ_corner
                file delete -force $ad
                spit $ad/meas.txt "[lindex [split $out \n] end]\n"
                if {[regexp {integ_layout: bbox ([0-9.]+) x ([0-9.]+) um} [slurp $dir/magic_build.log] -> w h]} {
                    spit $ad/xcheck.txt "area [expr {$w * $h * 1e-12}]\n"
                }
            }
        }
        default { error "unknown step $s" }
    }
    spit $dir/$s.out $out
    # echo only the verdict lines
    set nl 0
    foreach l [split $out \n] {
        if {[regexp {^(DRC|LVS|RING|CONN|PEX|PINS|NETGEN|SIM|AREA|ROUNDTRIP|nokit)} $l]} { puts $l }
        # conn: its first reasons too (the rest stay in conn.out)
        if {$s eq "conn" && [string match "  *" $l] && [incr nl] <= 8} { puts $l }
    }
    if {$rc && !$first} { set first $rc }
    budget_end $rc
}
exit $first
