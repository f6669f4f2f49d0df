# A copy of the repository for a planted fault or a bad-input case to patch: the sources the
# flow reads (flow bench blocks cells spec) and the hand sizing, so that the flow runs unchanged
# inside it and writes only into the copy's run/. Sourced by tests/fault.tcl and tests/badinput.tcl.

# copy the sources and the hand sizing's results into DEST (deleted first)
proc tree_copy {dest} {
    file delete -force $dest
    file mkdir $dest
    foreach d {flow bench blocks cells spec} { file copy $::root/$d $dest/$d }
    set hand [file dirname $::hand_meas]
    if {[file isdirectory $hand]} {
        set rel [string range $hand [string length $::root/] end]
        file mkdir [file dirname $dest/$rel]
        file copy $hand $dest/$rel
    }
}

# the repository's netlists (make netlist) into DEST/run/netlist: for a copy whose schematics
# are not patched
proc tree_netlists {dest} {
    set src $::root/run/netlist
    if {![file exists $src/integ_lvs.spice]} { error "no $src/integ_lvs.spice: run make netlist first" }
    file mkdir $dest/run/netlist
    foreach f [glob -directory $src *.spice] { file copy -force $f $dest/run/netlist/ }
}
