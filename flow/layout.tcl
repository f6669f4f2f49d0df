# Build one layout variant of integ in its own clean run folder and run one sign-off check.
# usage: tclsh flow/layout.tcl VARIANT ?STEP ...?
#   VARIANT good | cap_quarter | half_width | out_open | spacing | ring_removed | ring_gap |
#           island | ring_tie_cut | vss_via_cut | vdd_via_cut | finger_split
#   STEP    build drc lvs ring conn pex area (build runs first, also when the GDS is missing)
# Each step prints its verdict line; the exit code is that of the first failing step.
source [file join [file dirname [info script]] common.tcl]
set kit [kit_check]
set variant [lindex $argv 0]
set steps [lrange $argv 1 end]
set dir $::root/run/integ/layout/$variant
set gds $dir/integ.gds
set magicrc $kit/libs.tech/magic/ihp-sg13g2.magicrc
proc run {args} {
    # stream the tool's verdict lines; keep the full output in the folder
    set rc [catch {exec {*}$args 2>@1} out]
    return [list $rc $out]
}
proc build {} {
    global dir gds variant magicrc
    file delete -force $dir; file mkdir $dir
    cd $dir
    set ::env(OUT) $gds
    set ::env(FAULT) [expr {$variant eq "good" ? "" : $variant}]
    set t0 [clock milliseconds]
    lassign [run magic -dnull -noconsole -rcfile $magicrc $::root/blocks/integ/integ_layout.tcl] rc out
    spit $dir/magic_build.log $out
    if {![file exists $gds]} { puts "BUILD $variant: no GDS (see run/integ/layout/$variant/magic_build.log)"; exit 1 }
    puts "BUILD $variant: [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s"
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
        pex  {
            cd $dir
            # R and C: extresist on top of the C and coupling-C extraction
            set ::env(GDS) $gds; set ::env(OUT) $dir/integ_pex.spice; set ::env(RES) 1
            lassign [run magic -dnull -noconsole -rcfile $magicrc $::root/flow/extract.tcl] rc out
            if {![file exists $dir/integ_pex.spice]} { set rc 1; append out "\nPEX $variant: no integ_pex.spice" } else { append out "\nPEX $variant: integ_pex.spice" }
        }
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
        if {[regexp {^(DRC|LVS|RING|CONN|PEX|AREA|nokit)} $l]} { puts $l }
        # conn: its first reasons too (the rest stay in conn.out)
        if {$s eq "conn" && [string match "  *" $l] && [incr nl] <= 8} { puts $l }
    }
    if {$rc && !$first} { set first $rc }
}
exit $first
