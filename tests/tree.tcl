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

# a planted bug's file must say in its first three lines that it is one: "" when it does, else why not
proc tree_header {pf} {
    if {[regexp {DELIBERATE TEST BUG} [join [lrange [split [slurp $pf] \n] 0 2] \n]]} { return "" }
    return "[file tail $pf] does not say in its first lines that it is a deliberate test bug"
}
# a unified diff applied to the copy DEST, exactly (no fuzz): "" when it applied, else why not
proc tree_patch {dest pf} {
    if {[catch {exec patch -p1 -F0 --no-backup-if-mismatch -d $dest -i $pf < /dev/null 2>@1} out]} {
        return "[file tail $pf] does not apply: [string trim $out]"
    }
    return ""
}

# one command case of a checker's self-test: NAME, WANT (pass: exit 0, fail: non-zero, any:
# either), PATTERN its output must show, the command (stdin closed); counts ::pass / ::fail and
# prints "ok|FAIL <::case_tag> NAME: ..."; returns 1 when the case behaved
proc case {name want pat args} {
    set rc [catch {exec {*}$args < /dev/null 2>@1} o]
    set line [lindex [regexp -inline -line -- "^.*$pat.*$" $o] 0]
    if {$line ne "" && ($want eq "any" || ($want eq "pass") == ($rc == 0))} {
        puts "ok   $::case_tag $name: [string range $line 0 160]"; incr ::pass; return 1
    }
    puts "FAIL $::case_tag $name: wanted [dict get {pass "exit 0" fail "a failure" any "either exit"} $want] printing '$pat', got exit $rc:"
    puts [join [lrange [split $o \n] 0 10] \n]
    incr ::fail
    return 0
}
