# The CPU budget of a run: one table of the records that flow/timed.sh (each timed Makefile
# line) and flow/layout.tcl (each sign-off step) wrote in run/budget/rec/ since the run's stamp.
# usage: tclsh flow/budget.tcl ?-dir DIR? -start       stamp a run's start (make test, make)
#        tclsh flow/budget.tcl ?-dir DIR? ?-make PID?  print the table; with -make, also make PID's
#               process tree (its children all waited for), which the records' sum may not exceed
# CPU = user + system of a record's process tree, wall = its elapsed time, both summed per row.
# Fails, saying why, on a record that does not read, on a command that started and wrote no
# record, on a run without records, and on records that add up to more than -make's tree.
# UNGYRE_BUDGET_DIR overrides run/budget, as for the recorders.
set dir [file normalize [file join [file dirname [info script]] .. run budget]]
if {[info exists ::env(UNGYRE_BUDGET_DIR)] && $::env(UNGYRE_BUDGET_DIR) ne ""} { set dir $::env(UNGYRE_BUDGET_DIR) }
set make ""; set start 0
while {[llength $argv]} {
    set argv [lassign $argv o]
    switch -- $o {
        -dir   { set argv [lassign $argv dir] }
        -make  { set argv [lassign $argv make] }
        -start { set start 1 }
        default { puts "usage: tclsh flow/budget.tcl ?-dir DIR? ?-start | -make PID?"; exit 2 }
    }
}
proc slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc die {msg} { puts "BUDGET: FAIL $msg"; exit 1 }
if {$start} {
    file mkdir $dir
    set h [open $dir/stamp w]; puts $h [format %.6f [expr {[clock microseconds] / 1e6}]]; close $h
    exit 0
}

# a record or .run file -> dict of its keys; an error says what is wrong
set want(rec) {section kind block corner cpu_s wall_s rc start target}
set want(run) {target start}
proc parse {f} {
    set d {}
    foreach l [split [string trimright [slurp $f] \n] \n] {
        if {![regexp {^(\w+) (\S.*)$} $l -> k v]} { error "line '$l' is not 'key value'" }
        if {[dict exists $d $k]} { error "$k twice" }
        dict set d $k $v
    }
    set keys [dict keys $d]; set w $::want([string range [file extension $f] 1 end])
    if {[lsort $keys] ne [lsort $w]} { error "keys '$keys', want '$w'" }
    foreach k {cpu_s wall_s start} {
        if {[dict exists $d $k] && !([string is double -strict [dict get $d $k]] && [dict get $d $k] >= 0)} { error "$k '[dict get $d $k]' is no number >= 0" }
    }
    if {[dict exists $d rc] && ![string is integer -strict [dict get $d rc]]} { error "rc '[dict get $d rc]' is no integer" }
    if {[dict exists $d section] && [dict get $d section] ni {bench signoff fault group flow}} { error "unknown section '[dict get $d section]'" }
    foreach k {kind block corner} { if {[dict exists $d $k] && [llength [dict get $d $k]] != 1} { error "$k '[dict get $d $k]' is not one word" } }
    return $d
}

# the run's start: the stamp, or every record when there is none
set since 0
if {[file exists $dir/stamp]} {
    set since [string trim [slurp $dir/stamp]]
    if {![string is double -strict $since]} { die "$dir/stamp holds '$since', not a time" }
}
set recs {}
foreach f [lsort [glob -nocomplain -directory $dir/rec *.rec *.run]] {
    if {[catch {parse $f} d]} { die "record [file tail $f] in $dir/rec does not read: $d" }
    if {[dict get $d start] < $since} continue
    if {[file extension $f] eq ".run"} { die "[dict get $d target] started at [clock format [expr {int([dict get $d start])}]] and wrote no record ([file tail $f]: still running, or killed)" }
    lappend recs $d
}
if {![llength $recs]} { die "no record in $dir/rec[expr {$since ? " since the stamp ([clock format [expr {int($since)}]])" : ""}]: nothing was timed" }

# rows: section -> label -> runs, cpu, wall, corners (distinct), failed (rc not 0)
proc label {d} {
    dict with d {}
    switch -- $section { bench - signoff { return "$kind x $block" } fault { return $block } default { return "$kind: $block" } }
}
set rows {}
foreach d $recs {
    set key [list [dict get $d section] [label $d]]
    if {![dict exists $rows {*}$key]} { dict set rows {*}$key {runs 0 cpu 0.0 wall 0.0 corners {} failed 0} }
    dict with rows {*}$key {
        incr runs
        set cpu [expr {$cpu + [dict get $d cpu_s]}]
        set wall [expr {$wall + [dict get $d wall_s]}]
        if {[dict get $d corner] ni [concat $corners -]} { lappend corners [dict get $d corner] }
        if {[dict get $d rc] != 0} { incr failed }
    }
}
# within a section the largest CPU first, equal ones by name (lsort is stable): the same table
# whatever order the records were read in
proc ordered {sec} {
    if {![dict exists $::rows $sec]} { return {} }
    set l [lmap {lb r} [dict get $::rows $sec] { list $lb [dict get $r cpu] }]
    return [lmap e [lsort -real -decreasing -index 1 [lsort -index 0 $l]] { lindex $e 0 }]
}
set titles {
    bench   "benches: kind x block, summed over its corners"
    signoff "sign-off steps (flow/layout.tcl): step x block, summed over its variants"
    fault   "planted faults (make faults)"
    group   "self-tests, checks and reports: target: script"
    flow    "netlists and other files: script: target"
}
set w 34
foreach d $recs { set w [expr {max($w, [string length [label $d]] + 2)}] }
proc line {label runs where cpu wall {note ""}} {
    puts [format "%-*s %5s %-15s %9s %9s%s" $::w $label $runs $where $cpu $wall $note]
}

set head "BUDGET: [llength $recs] records[expr {$since ? " since [clock format [expr {int($since)}] -format {%Y-%m-%d %H:%M:%S}]" : " (no stamp: all of them)"}]"
puts "$head; CPU = user + system of each command's process tree, wall = its elapsed time, each summed"
line "" runs "corners" cpu_s wall_s
set total 0.0; set twall 0.0; set big {}
foreach {sec title} $titles {
    set labels [ordered $sec]
    if {![llength $labels]} continue
    puts $title
    set scpu 0.0; set swall 0.0; set sruns 0
    foreach lb $labels {
        dict with rows $sec $lb {}
        set where [expr {$sec eq "bench" ? [llength $corners] : $sec eq "signoff" ? [join [lsort $corners] ,] : "-"}]
        line "  $lb" $runs $where [format %.1f $cpu] [format %.1f $wall] [expr {$failed ? "  ($failed failed)" : ""}]
        set scpu [expr {$scpu + $cpu}]; set swall [expr {$swall + $wall}]; incr sruns $runs
        if {![llength $big] || $cpu > [lindex $big 1]} { set big [list "$lb ($sec)" $cpu] }
    }
    line "  subtotal, [llength $labels] rows" $sruns "" [format %.1f $scpu] [format %.1f $swall]
    set total [expr {$total + $scpu}]; set twall [expr {$twall + $swall}]
}
line "total" [llength $recs] "" [format %.1f $total] [format %.1f $twall] [format "  (%.1f CPU-minutes)" [expr {$total / 60}]]
puts [format "largest row: %s, %.1f s, %.0f %% of the records' CPU" [lindex $big 0] [lindex $big 1] [expr {$total > 0 ? 100 * [lindex $big 1] / $total : 0}]]
if {$since} { puts [format "elapsed since the stamp: %.1f s" [expr {[clock microseconds] / 1e6 - $since}]] }

# the make that ran it all: CPU of its whole tree (make itself, its $(shell) calls and every
# child it has waited for) and elapsed time, from /proc; the records are a part of that tree
if {$make ne ""} {
    if {[catch {slurp /proc/$make/stat} s]} { die "-make $make: no process to read ($s)" }
    set f [string trim [string range $s [string last ")" $s]+1 end]]
    set hz [exec getconf CLK_TCK]
    set tree [expr {([lindex $f 11] + [lindex $f 12] + [lindex $f 13] + [lindex $f 14]) / double($hz)}]
    set up [lindex [slurp /proc/uptime] 0]
    puts [format "make (pid %s): its process tree %.1f s CPU in %.1f s elapsed; in no record %.1f s (make itself and its \$(shell) calls, kit, touch, lines not timed)" \
        $make $tree [expr {$up - [lindex $f 19] / double($hz)}] [expr {$tree - $total}]]
    # the records' rounding (ms in timed.sh) and /proc's clock ticks: 5 ms a record, 50 ms in all
    if {$total > $tree + 0.005 * [llength $recs] + 0.05} { die [format "the records add up to %.3f s, more than make's whole tree (%.3f s): a command counted twice?" $total $tree] }
}
