# The listed misses' own cases (tests/cases/misses/): a listed case that still fails is printed and
# does not fail the run; one that passes fails it ("passes: take it off"); a table that cannot be
# read, or a kind that is neither case nor finding, fails it.
set root [file normalize [file join [file dirname [info script]] ..]]
set pass 0; set fail 0
foreach {table want pat} {
    listed  pass {still_failing \(case, still failing\): a planted case that fails}
    passing fail {fixed_meanwhile passes: take it off the list}
    garbled fail {header 'id kind reason', want 'id kind command reason'}
    badkind fail {kind 'bug' is neither case nor finding}
} {
    set rc [catch {exec tclsh $root/tests/misses.tcl -table $root/tests/cases/misses/$table.tsv < /dev/null 2>@1} out]
    if {($want eq "pass") == ($rc == 0) && [regexp -- $pat $out]} { puts "ok   misses $table"; incr pass } else {
        puts "FAIL misses $table: wanted [expr {$want eq "pass" ? "exit 0" : "a failure"}] printing '$pat', got exit $rc: $out"; incr fail
    }
}
puts "misses_selftest: $pass passed, $fail failed"
exit [expr {$fail > 0 || $pass == 0}]
