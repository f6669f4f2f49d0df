# Another job for tests/badinput.tcl's guard case concurrent_writer: writes under DIR (the
# repository's run/tests/badinput_writer) every 2 ms: files written, rewritten and removed, folders
# made; DIR/count holds the number of writes so far. Stops when DIR/stop appears (then writes
# DIR/done) or after 120 s.
# usage: tclsh writer.tcl DIR
set dir [lindex $argv 0]
file mkdir $dir
set n 0
set t0 [clock seconds]
while {![file exists $dir/stop] && [clock seconds] - $t0 < 120} {
    incr n
    set h [open $dir/f[expr {$n % 16}].txt w]; puts $h "write $n"; close $h
    if {$n % 7 == 0} { file delete $dir/f[expr {($n + 5) % 16}].txt }
    if {$n % 11 == 0} { file mkdir $dir/d[expr {$n % 5}]/sub }
    set h [open $dir/count.part w]; puts $h $n; close $h
    file rename -force $dir/count.part $dir/count
    after 2
}
set h [open $dir/done w]; puts $h $n; close $h
