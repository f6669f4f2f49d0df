# Build one layout variant of integ in its own clean run folder and run one sign-off check.
# usage: tclsh flow/layout.tcl VARIANT ?STEP ...?
#   VARIANT good | cap_quarter | half_width | out_open | spacing | ring_removed | ring_gap |
#           island | ring_tie_cut | vss_via_cut | vdd_via_cut | finger_split
#           roundtrip        the good layout, its GDS read and written once by KLayout (which
#                            reorders elements): the extraction's pins must still be right
#           pin_order        planted fault: the good layout extracted with a permuted pin list
#           roundtrip_trust  planted fault: the round-tripped GDS extracted with the port fix
#                            off (PORTFIX=0, the old behaviour): internal labels become pins
#   STEP    build drc lvs ring conn pex pins netgen area (build runs first, also when the GDS is missing)
#           pex     R+C extraction, pins from the schematic LVS netlist; also asserts the pins
#           pins    extracted .subckt pins == schematic pins, in order   (PINS ... line)
#           netgen  netgen LVS of the re-simulated (R+C) netlist          (NETGEN ... line)
#           pins and netgen extract first when integ_pex.spice is missing or older than the GDS
# Each step prints its verdict line; the exit code is that of the first failing step.
source [file join [file dirname [info script]] common.tcl]
set kit [kit_check]
set variant [lindex $argv 0]
set steps [lrange $argv 1 end]
set dir $::root/run/integ/layout/$variant
set gds $dir/integ.gds
set magicrc $kit/libs.tech/magic/ihp-sg13g2.magicrc
set schem $::root/run/netlist/integ_lvs.spice
set pexnet $dir/integ_pex.spice
# variants that are the good layout, altered after the build or at extraction
set post [dict create roundtrip roundtrip roundtrip_trust roundtrip pin_order ""]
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
    set ::env(FAULT) [expr {$variant eq "good" || [dict exists $::post $variant] ? "" : $variant}]
    set t0 [clock milliseconds]
    # LAYOUT_SCRIPT: another generator (the bad-input case feeds a broken one)
    set script $::root/blocks/integ/integ_layout.tcl
    if {[info exists ::env(LAYOUT_SCRIPT)] && $::env(LAYOUT_SCRIPT) ne ""} { set script [file normalize $::env(LAYOUT_SCRIPT)] }
    lassign [run magic -dnull -noconsole -rcfile $magicrc $script] rc out
    spit $dir/magic_build.log $out
    # Magic reports a Tcl error in its script and still exits 0
    if {[regexp -line {^Error parsing .*$} $out err]} {
        file delete -force $gds
        puts "BUILD $variant: Magic script error: $err (see run/integ/layout/$variant/magic_build.log)"; exit 1
    }
    if {![file exists $gds]} { puts "BUILD $variant: no GDS (see run/integ/layout/$variant/magic_build.log)"; exit 1 }
    if {[dict exists $::post $variant] && [dict get $::post $variant] eq "roundtrip"} {
        # read and write once with klayout.db: same shapes, KLayout's element order
        file rename -force $gds $dir/integ_magic.gds
        set py "import klayout.db as db; l=db.Layout(); l.read('$dir/integ_magic.gds'); l.write('$gds')"
        lassign [run [klayout_python] -c $py] rc out
        if {$rc || ![file exists $gds]} { puts "BUILD $variant: KLayout round trip failed: $out"; exit 1 }
    }
    puts "BUILD $variant: [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s"
}
proc pex {} {
    global dir gds variant magicrc schem pexnet
    cd $dir
    # R and C: extresist on top of the C and coupling-C extraction
    set ::env(GDS) $gds; set ::env(OUT) $pexnet; set ::env(RES) 1
    # the pins come from the schematic LVS netlist, never from the GDS
    set ::env(SCHEM) $schem
    unset -nocomplain ::env(PINS) ::env(PORTFIX)
    if {$variant eq "pin_order"} {
        # planted fault: the schematic's pins rotated by one (vss vin ... iref vdd)
        regsub -all {\n\+} [slurp $schem] " " txt
        regexp -line {^\.subckt\s+integ\s+([^=\n]*?)\s*$} $txt -> pins
        set ::env(PINS) [concat [lrange $pins 1 end] [lindex $pins 0]]
    }
    if {$variant eq "roundtrip_trust"} { set ::env(PORTFIX) 0 }
    file delete -force $pexnet
    set t0 [clock milliseconds]
    lassign [run magic -dnull -noconsole -rcfile $magicrc $::root/flow/extract.tcl] rc out
    set dt [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]
    if {[regexp -line {^Error parsing .*$} $out err]} { file delete -force $pexnet; return [list 1 "$out\nPEX $variant: Magic script error: $err"] }
    if {![file exists $pexnet]} { return [list 1 "$out\nPEX $variant: no integ_pex.spice"] }
    append out "\nPEX $variant: integ_pex.spice ($dt s)"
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
if {"build" in $steps || ![file exists $gds]} { build }
set first 0
foreach s $steps {
    if {$s eq "build"} continue
    switch -- $s {
        drc  { lassign [run tclsh $::root/flow/drc.tcl $gds $variant] rc out }
        lvs  { lassign [run tclsh $::root/flow/lvs.tcl $gds $::root/run/netlist/integ_lvs.spice $variant] rc out }
        ring { lassign [run [klayout_python] $::root/flow/ringcheck.py $gds $variant] rc out }
        conn { lassign [run [klayout_python] $::root/flow/conncheck.py $gds $::root/run/netlist/integ_lvs.spice $variant] rc out }
        pex    { lassign [pex] rc out }
        pins   { pex_fresh; lassign [run tclsh $::root/flow/pinorder.tcl $pexnet $schem $variant] rc out }
        netgen { pex_fresh; lassign [run tclsh $::root/flow/lvs_netgen.tcl $pexnet $schem $variant $dir/netgen] rc out }
        area {
            # the block's bounding box, kept as a measurement (block integ, corner tt_1v2)
            set py "import klayout.db as db; l=db.Layout(); l.read('$gds'); b=l.top_cell().dbbox(); print('AREA $variant: %.2f x %.2f um = %.5f mm2' % (b.width(), b.height(), b.width()*b.height()*1e-6)); print('area %.6g' % (b.width()*b.height()*1e-12))"
            lassign [run [klayout_python] -c $py] rc out
            if {!$rc} { spit $::root/run/integ/layout_area/tt_1v2/meas.txt "[lindex [split $out \n] end]\n" }
        }
        default { error "unknown step $s" }
    }
    spit $dir/$s.out $out
    # echo only the verdict lines
    set nl 0
    foreach l [split $out \n] {
        if {[regexp {^(DRC|LVS|RING|CONN|PEX|PINS|NETGEN|AREA|nokit)} $l]} { puts $l }
        # conn: its first reasons too (the rest stay in conn.out)
        if {$s eq "conn" && [string match "  *" $l] && [incr nl] <= 8} { puts $l }
    }
    if {$rc && !$first} { set first $rc }
}
exit $first
