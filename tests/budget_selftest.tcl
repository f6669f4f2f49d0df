# The CPU budget's own cases: flow/budget.tcl on the committed record sets of tests/cases/budget/
# (the expected sums, both reading orders, each way a set is unfit), then flow/timed.sh and the Tcl
# recorder of flow/common.tcl writing records of real commands into run/budget_selftest/.
set root [file normalize [file join [file dirname [info script]] ..]]
set cases $root/tests/cases/budget
set pass 0; set fail 0
proc verdict {name ok why} {
    if {$ok} { puts "ok   budget $name"; incr ::pass } else { puts "FAIL budget $name: $why"; incr ::fail }
}
# budget.tcl's run -> {rc output}; outside any timed command, whatever ran this test
proc budget {args} {
    set rc [catch {exec env -u UNGYRE_BUDGET_IN tclsh $::root/flow/budget.tcl {*}$args < /dev/null 2>@1} out]
    return [list $rc $out]
}
proc slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
# the table without its two lines that tell the time
proc table {out} { join [lsearch -all -inline -not -regexp [split $out \n] {^(BUDGET:|elapsed since)}] \n }

# the sums: every row, subtotal, total and the largest row as worked out by hand in expect.txt
lassign [budget -dir $cases/good] rc out
verdict good_sums [expr {!$rc && "[table $out]\n" eq [slurp $cases/good/expect.txt]}] "exit $rc, the table differs from good/expect.txt:\n$out"
# two unequal records and two variants of a step, each read first once: the same rows, the same
# largest, the same list of variants
foreach c {order_a order_b} {
    lassign [budget -dir $cases/$c] rc out
    verdict $c [expr {!$rc && "[table $out]\n" eq [slurp $cases/order.expect]}] "exit $rc, the table differs from order.expect:\n$out"
}
# sets that must fail, and what they must say
foreach {c pat} {
    garbled    {record 1700000001000000.1.rec .* does not read: cpu_s '1.2.3' is no number}
    nokey      {record .* does not read: keys .*, want .*\mrc\M}
    unfinished {run/gm/gm_ac/tt_1v2/meas.txt started at .* and wrote no record}
    empty      {no record in .* since the stamp}
    stale      {no record in .* since the stamp}
    nodir      {no record in .*nodir/rec: nothing was timed}
} {
    lassign [budget -dir $cases/$c] rc out
    verdict $c [expr {$rc && [regexp -- "^BUDGET: FAIL $pat" $out]}] "wanted a failure printing '$pat', got exit $rc: $out"
}
# records that add up to more than the process tree they ran in: counted twice
lassign [budget -dir $cases/double -make [pid]] rc out
verdict double [expr {$rc && [regexp {BUDGET: FAIL the records add up to 1000.000 s, more than make's whole tree} $out]}] "exit $rc: $out"

# flow/timed.sh on real commands, in a shell whose tree -make then reads (the shell stays: no exec
# of the last command): a bench target, a failing
# fault, a nested call (no record of its own); then the records' fields
set d $root/run/budget_selftest
file delete -force $d
set burn {for {set i 0} {$i < 3000000} {incr i} {}; after 300}
set sh "T=$root/flow/timed.sh
\$T run/blk/sub/kindx/tt_1v2/meas.txt tclsh <<< '$burn' || exit 9
\$T fault-planted false; echo rc=\$?
\$T selftest \$T inner true
tclsh $root/flow/budget.tcl -make \$\$; exit \$?"
set rc [catch {exec env -u UNGYRE_BUDGET_IN UNGYRE_BUDGET_DIR=$d bash -c $sh < /dev/null 2>@1} out]
verdict timed_run [expr {!$rc && [regexp {rc=1\n} $out] && [regexp {make \(pid \d+\): its process tree} $out]}] "exit $rc: $out"
set recs {}
foreach f [lsort [glob -nocomplain -directory $d/rec *]] {
    if {[file extension $f] ne ".rec"} { lappend recs [file tail $f]; continue }
    set r {}; foreach l [split [string trim [slurp $f]] \n] { dict set r [lindex $l 0] [lrange $l 1 end] }
    lappend recs $r
}
verdict timed_count [expr {[llength $recs] == 3}] "wanted 3 records (bench, fault, the outer selftest), got: $recs"
lassign $recs b f s
verdict timed_bench [expr {[llength $b] > 1 && [dict get $b section] eq "bench" && [dict get $b kind] eq "kindx" && [dict get $b block] eq "blk/sub"
    && [dict get $b corner] eq "tt_1v2" && [dict get $b rc] == 0 && [dict get $b cpu_s] > 0.05 && [dict get $b wall_s] >= 0.3
    && [dict get $b cpu_s] <= [dict get $b wall_s] + 0.01}] "the bench's record: $b"
verdict timed_fault [expr {[llength $f] > 1 && [dict get $f section] eq "fault" && [dict get $f block] eq "planted" && [dict get $f rc] == 1}] "the fault's record: $f"
verdict timed_nested [expr {[llength $s] > 1 && [dict get $s kind] eq "selftest"}] "the nested call's record: $s"

# the Tcl recorder (flow/layout.tcl's steps): two steps, the second ended by exit 4; and under a
# timed command (UNGYRE_BUDGET_IN) none
file delete -force $d
set tcl "source $root/flow/common.tcl
budget_begin signoff one blk v; $burn; budget_end 0
budget_begin signoff two blk v; exit 4"
set rc [catch {exec env -u UNGYRE_BUDGET_IN UNGYRE_BUDGET_DIR=$d tclsh << $tcl 2>@1} out]
set got [lmap f [lsort [glob -nocomplain -directory $d/rec *]] { expr {[file extension $f] eq ".rec" ? [slurp $f] : [file tail $f]} }]
verdict tcl_steps [expr {$rc && [llength $got] == 2 && [regexp {kind one\n.*cpu_s ([0-9.]+)\n.*rc 0\n} [lindex $got 0] - c1] && $c1 > 0.05
    && [regexp {kind two\n.*rc 4\n} [lindex $got 1]]}] "wanted steps one (rc 0, its CPU) and two (rc 4), got exit $rc $out: $got"
file delete -force $d
catch {exec env UNGYRE_BUDGET_IN=x UNGYRE_BUDGET_DIR=$d tclsh << $tcl 2>@1}
verdict tcl_nested [expr {![file exists $d]}] "records written under a timed command: [glob -nocomplain $d/rec/*]"
file delete -force $d

puts "budget_selftest: $pass passed, $fail failed"
exit [expr {$fail > 0 || $pass == 0}]
