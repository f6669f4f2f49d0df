# A copy of the repository for a planted fault or a bad-input case to patch: the sources the
# flow reads (flow bench blocks cells spec) and the hand sizing, so that the flow runs unchanged
# inside it and writes only into the copy's run/. Sourced by tests/fault.tcl and tests/badinput.tcl;
# run_view (a run tree with one file left out or replaced) by tests/datasheet_check.tcl and
# tests/docgen_missing.tcl.

# copy the sources and the hand sizing's results into DEST (deleted first)
proc tree_copy {dest} {
    file delete -force $dest
    file mkdir $dest
    foreach d {flow bench blocks cells spec} { file copy $::root/$d $dest/$d }
    # the fault list, which the datasheet lists
    file mkdir $dest/tests
    file copy $::root/tests/faults $dest/tests/faults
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

# a view of the run tree SRC in DEST for a check that must see one file changed: every entry is a
# symlink to SRC's except along PATH (relative to SRC), whose folders are real and whose file is
# left out (CONTENT "") or written with CONTENT; top-level folders in FRESH are made empty, for what
# a tool writes (plots). Nothing under SRC is written.
proc run_view {src dest path {content ""} {fresh {}}} {
    if {![file exists $src/$path]} { error "no $path under $src to plant" }
    file delete -force $dest
    file mkdir $dest
    set p [file split $path]
    set s $src; set d $dest
    foreach part $p {
        foreach e [glob -nocomplain -tails -directory $s *] {
            if {$e ne $part && !($d eq $dest && $e in $fresh)} { file link -symbolic $d/$e $s/$e }
        }
        set s $s/$part; set d $d/$part
        if {$part ne [lindex $p end]} { file mkdir $d }
    }
    foreach e $fresh { file mkdir $dest/$e }
    if {$content ne ""} { set h [open $d w]; puts -nonewline $h $content; close $h }
}
