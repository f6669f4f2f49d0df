# Shared helpers of the flow scripts: kit check, corner table, small file utilities.
set ::root [file normalize [file join [file dirname [info script]] ..]]

# xschem fails without a HOME it can write (and crashes when HOME is unset): on a fresh machine
# or under CI with no HOME, give the tools one inside run/.
if {![info exists ::env(HOME)] || $::env(HOME) eq "" || ![file isdirectory $::env(HOME)] || ![file writable $::env(HOME)]} {
    set ::env(HOME) [file join $::root run home]
    file mkdir $::env(HOME)
}

proc kit_check {} {
    # Without the kit nothing here means anything: say nokit and stop non-zero.
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2/libs.tech]} {
        puts "nokit: \$PDK_ROOT/ihp-sg13g2/libs.tech not found"
        exit 2
    }
    set ::env(PDK) ihp-sg13g2
    return $::env(PDK_ROOT)/ihp-sg13g2
}

# the Python that has the klayout module (the kit's run_drc.py / run_lvs.py need it)
proc klayout_python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { return $::env(PYTHON_EXE) }
    return python3
}

# run one of the kit's KLayout decks (drc or lvs) in a fresh run folder; its exit code is
# not the verdict (run_drc.py exits 1 on violations, run_lvs.py 0 on mismatch), so it is
# caught and the callers read the deck's outputs.  Returns {log seconds}.
proc run_kit_deck {kind rundir args} {
    set deck $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/$kind/run_$kind.py
    file delete -force $rundir
    file mkdir $rundir
    set log [file join $rundir ${kind}_stdout.log]
    set t0 [clock milliseconds]
    catch {exec [klayout_python] $deck {*}$args --run_dir=$rundir >& $log}
    return [list $log [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# corner name -> {MOS lib section, CAP lib section, supply, temperature}, from spec/corners.tsv
source [file join [file dirname [info script]] spectab.tcl]
proc corner {name} {
    set t [spectab::corners]
    if {![dict exists $t $name]} { error "unknown corner '$name' (spec/corners.tsv has [join [dict keys $t] {, }])" }
    dict with t $name {}
    return [list $mos $cap $vdd $temp]
}
set ::all_corners [spectab::corner_names]
set ::typ_corner [spectab::typical]
# the hand-sizing results (bounds written hand:KEY*F refer to them), and beside them its bias
# (I0_hand) and computed values, which no bench measures
set ::hand_meas [file join $::root run hand hand $::typ_corner meas.txt]
set ::hand_design [file join $::root run hand hand $::typ_corner design.txt]

proc slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc spit {f d} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $d; close $h }

# a file of run/ a report wanted and did not find: noted (file and corners), then printed by
# missing_report, one line per file with the corners it lacks, so that a report says what it left
# out and why ("not run" or "-" in the report where it stood)
set ::missing {}
proc missing {f} {
    set p [file split [string range $f [string length $::root/] end]]
    set k [join [lmap x $p { expr {$x in $::all_corners ? "<corner>" : $x} }] /]
    set c [lmap x $p { expr {$x in $::all_corners ? $x : [continue]} }]
    if {![dict exists $::missing $k] || [lindex $c 0] ni [dict get $::missing $k]} { dict lappend ::missing $k {*}$c }
}
proc missing_report {who} {
    dict for {k cs} $::missing {
        puts "$who: not in run/: $k[expr {[llength $cs] ? " at [join $cs {, }]" : ""}] (not run there: the report says so where it stood)"
    }
}

# the words after KEY on its line of an xcheck.txt F (its second value, or the method and the
# arguments by which flow/xcheck.tcl measures it)
proc xsecond {f key} {
    foreach l [split [slurp $f] \n] { if {[lindex $l 0] eq $key} { return [lrange $l 1 end] } }
    error "no second $key in $f"
}
# key value file (meas.txt, design.txt) -> dict of each key's first value. A line that is not a
# Tcl list of a key and a value is an error, never passed over; in a meas.txt, whose lines the
# checker reads as figures, so is a line with more than one value (a design.txt line may carry
# settings after its first value)
proc read_meas {f} {
    set d {}
    set n 0
    set strict [expr {[file tail $f] eq "meas.txt"}]
    foreach line [split [slurp $f] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} len] || $len < 2 || ($strict && $len != 2)} { error "$f line $n: not 'key value': $line" }
        dict set d [lindex $line 0] [lindex $line 1]
    }
    return $d
}

# arguments of a two-input sign-off check (layout or extracted netlist, schematic netlist,
# variant, optional run folder and top cell) -> {in1 in2 variant rundir top}, paths normalized,
# the run folder by default SUB beside the first input
proc deck_args {argv usage sub} {
    if {[llength $argv] < 3} { puts stderr "usage: $usage"; exit 2 }
    lassign $argv a b variant rundir top
    if {$top eq ""} { set top integ }
    set a [file normalize $a]
    if {$rundir eq ""} { set rundir [file join [file dirname $a] $sub] }
    return [list $a [file normalize $b] $variant [file normalize $rundir] $top]
}

# the MOS of subckt CELL in a netlist: {ports {{xname d s model n|p g} ...}} (flow/bench.tcl, flow/xcheck.tcl)
proc subckt_mos {netlist cell} {
    set ports {}; set devs {}; set in 0
    foreach line [split [slurp $netlist] \n] {
        set l [string trim $line]
        if {[regexp -nocase {^\*?\s*\.subckt\s+(\S+)\s+(.*)$} $l -> nm rest]} {
            set in [expr {[string equal -nocase $nm $cell]}]
            if {$in} { set ports [lsearch -all -inline -not -regexp $rest {=}] }
            continue
        }
        if {[regexp -nocase {^\.ends} $l]} { set in 0; continue }
        if {$in && [regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_(n|p)mos)\M} $l -> nm d g s b model np]} {
            lappend devs [list [string tolower $nm] $d $s $model $np $g]
        }
    }
    return [list $ports $devs]
}

# Run ngspice on DECK in DIR (log in DIR/ngspice.log); "" when it ran clean, else why not. A clean
# deck converges by plain Newton: gmin or source stepping (even when it ends well), a singular
# matrix, a timestep too small or an iteration limit all mean a sick circuit, and ngspice then
# goes on with a bogus operating point and exits 0. OUT: a file the deck must write.
# A deck that runs its circuit away from its Newton start (RELAX 1: a Monte Carlo draw, a bias sweep
# to 3x) may reach an op by gmin stepping that completes: the homotopy still ends on a true solution.
# It fails when the stepping fails. The count is left in ::ngspice_gmin for the caller to print.
proc ngspice_run {dir deck {out ""} {mc 0}} {
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $deck > ngspice.log 2>@1} msg]
    cd $here
    set log [slurp $dir/ngspice.log]
    set ::ngspice_gmin [regexp -all {Dynamic gmin stepping completed} $log]
    if {$mc && ![regexp -nocase {gmin stepping failed} $log]} {
        regsub -all -line {^.*(Starting dynamic gmin stepping|Dynamic gmin stepping completed).*$} $log "" log
    }
    # a deck that pauses its .tran on purpose (ngspice stop) gets one "pause requested" a stop
    if {[regexp -line {^\s*stop when } [slurp $dir/$deck]]} {
        regsub -all -line {^doAnalyses: pause requested$} $log "" log
    }
    set nonconv {singular matrix|gmin stepping|source stepping|timestep too small|iteration limit|no convergence|convergence (problem|failed)|op failed|solution failed|failed to converge|trouble with node}
    set why ""
    if {$rc} { set why "ngspice exited non-zero" }
    if {[regexp -nocase -line "^.*($nonconv).*\$" $log line]} { set why "did not converge: [string trim $line]" }
    # (non-convergence is named first: the errors that follow it are its consequences)
    if {[regexp -line {^(Error|ERROR)[^\n]*|^.*fatal error.*$|^.*Simulation interrupted.*$|^doAnalyses: .*$} $log line]} {
        set why [expr {[string match "did not converge*" $why] ? "$why; then [string trim $line]" : [string trim $line]}]
    }
    if {$why eq "" && $out ne "" && (![file exists $dir/$out] || [file size $dir/$out] == 0)} { set why "no $out" }
    return $why
}

# the make target whose runs a document read, told by the corners run and the Monte Carlo summaries'
# run counts: the full make (every corner, spec/mc.tsv's runs_full), make test (the ci corners,
# runs_ci), or neither (flow/datasheet.tcl, filtdoc.tcl, simdoc.tcl, milestone_doc.tcl)
proc made_by {corners mcruns {mcname "the Monte Carlo"}} {
    set mc [spectab::mc]; set full [dict get $mc runs_full]; set ci [dict get $mc runs_ci]
    set n [lsort -unique $mcruns]
    set mctxt [expr {[llength $n] ? ", $mcname with [join $n { and }] runs" : ""}]
    if {$corners eq $::all_corners && (![llength $n] || $n eq $full)} {
        return "the full `make`: every corner of spec/corners.tsv$mctxt"
    }
    if {[lsort $corners] eq [lsort [spectab::corner_names ci]] && (![llength $n] || $n eq $ci)} {
        return "`make test`, the CI subset: corners [join $corners {, }]$mctxt (the full `make` runs every corner and $full)"
    }
    return "neither the full `make` nor `make test` as a whole: corners [join $corners {, }]$mctxt (`make` runs every corner and $full, `make test` the corners [join [spectab::corner_names ci] {, }] and $ci)"
}

# CPU-budget records of steps run inside this process (flow/layout.tcl), the same files that
# flow/timed.sh writes for a command: budget_begin before a step, budget_end RC after it (an exit
# in between ends it with exit's code). A step's CPU is this process's user + system and that of
# the children it waited for (/proc/self/stat), counted from the end of the step before (from the
# process's start for the first). Under a timed command (UNGYRE_BUDGET_IN) nothing is written: its
# record counts this process already. UNGYRE_BUDGET_DIR overrides run/budget, as for timed.sh.
proc budget_cpu {} {
    set s [slurp /proc/self/stat]
    # after the command's name in parentheses: field 3 on; utime stime cutime cstime are 14-17
    set f [string trim [string range $s [string last ")" $s]+1 end]]
    if {![info exists ::budget_hz]} { set ::budget_hz [exec getconf CLK_TCK] }
    return [expr {([lindex $f 11] + [lindex $f 12] + [lindex $f 13] + [lindex $f 14]) / double($::budget_hz)}]
}
proc budget_begin {section kind block corner} {
    if {[info exists ::env(UNGYRE_BUDGET_IN)] && $::env(UNGYRE_BUDGET_IN) ne ""} return
    set t [clock microseconds]
    set start [format %d.%06d [expr {$t / 1000000}] [expr {$t % 1000000}]]
    set dir [expr {[info exists ::env(UNGYRE_BUDGET_DIR)] && $::env(UNGYRE_BUDGET_DIR) ne "" ? $::env(UNGYRE_BUDGET_DIR) : [file join $::root run budget]}]
    set f [file join $dir rec $t.[pid]]
    spit $f.run "target $kind:$block/$corner\nstart $start\n"
    if {![info exists ::budget_cpu0]} { set ::budget_cpu0 0.0; trace add execution exit enter budget_exit }
    set ::budget_open [list $f $section $kind $block $corner $start $t]
}
proc budget_end {rc} {
    if {![info exists ::budget_open]} return
    lassign $::budget_open f section kind block corner start t
    unset ::budget_open
    set c [budget_cpu]
    set wall [expr {([clock microseconds] - $t) / 1e6}]
    spit $f.tmp [format "section %s\nkind %s\nblock %s\ncorner %s\ncpu_s %.3f\nwall_s %.3f\nrc %d\nstart %s\ntarget %s\n" \
        $section $kind $block $corner [expr {$c - $::budget_cpu0}] $wall $rc $start $kind:$block/$corner]
    file rename -force $f.tmp $f.rec
    file delete $f.run
    set ::budget_cpu0 $c
}
proc budget_exit {cmd op} { budget_end [expr {[llength $cmd] > 1 ? [lindex $cmd 1] : 0}] }
# a short form's run folder DIR of BENCH without the keys spec/short.tsv (or PATH) gives to the long
# form alone (kind makeonly): their lines out of meas.txt and xcheck.txt. A table that cannot be
# read is an error (the short form is not written without it).
proc short_drop {dir bench {path ""}} {
    set drop [lmap r [spectab::short $path] { expr {[dict get [lindex $r 1] bench] eq $bench && [dict get [lindex $r 1] kind] eq "makeonly" ? [dict get [lindex $r 1] key] : [continue]} }]
    if {![llength $drop]} return
    foreach f {meas.txt xcheck.txt} {
        if {![file exists $dir/$f]} continue
        set keep [lmap l [split [slurp $dir/$f] \n] { expr {[catch {lindex $l 0} k] || $k ni $drop ? $l : [continue]} }]
        spit $dir/$f [join $keep \n]
    }
}
# a bench flow's own options -form long|short and -under DIR (its run folder under run/DIR/) out of
# OPTS (option value pairs); returns {form under rest}, rest the pairs for flow/bench.tcl; an error
# names a bad value
proc form_opts {opts} {
    set form long; set under ""; set rest {}
    if {[llength $opts] % 2} { error "option [lindex $opts end] without a value" }
    foreach {k v} $opts {
        switch -- $k {
            -form { if {$v ni {long short}} { error "-form '$v' (want long or short)" }; set form $v }
            -under { if {![regexp {^[A-Za-z0-9_]+$} $v]} { error "-under '$v' (want one folder name)" }; set under $v }
            default { lappend rest $k $v }
        }
    }
    list $form $under $rest
}
# form.txt in a run folder: which form wrote it (long: make's; short: make test's, flow/short.tcl
# holds one against the other) and its seconds: ngspice's (flow/bench.tcl's line in MSG) and the
# whole run's since TSTART (clock milliseconds), second values included
proc form_mark {dir form tstart msg} {
    set tng -
    regexp {figures in (\S+) s} $msg -> tng
    spit $dir/form.txt "form $form\nseconds_ngspice $tng\nseconds [expr {([clock milliseconds] - $tstart)/1000.0}]\n"
}
