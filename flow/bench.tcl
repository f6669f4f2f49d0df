# Run one ngspice bench in its own run folder.
# usage: tclsh flow/bench.tcl BLOCK BENCH CORNER ?-dut NETLIST? ?-cell CELL? ?-bias REL? ?-param k=v ...?
#   BLOCK  names the run folder (run/BLOCK/BENCH/CORNER), one level or two (cand/NAME); the bench
#          deck is bench/BENCH.sp
#   NETLIST defaults to run/netlist/<cell>.spice for the cell the deck instantiates.
#   CELL    for a deck that serves several blocks ('* dut: {DUT}'): the subckt written for {DUT}.
#   -sub NAME=TEXT  writes TEXT for {NAME} in the deck (a node a template names per block)
#   REL     the bias as a multiple of the hand sizing's (a filter's cells at another mirror ratio).
# The deck writes `key value` lines to meas.txt. Fails on: no meas.txt, an ngspice error, and
# every message by which ngspice admits it did not converge (it then goes on with a bogus
# operating point and exits 0). Bad arguments fail before any run folder is touched.
source [file join [file dirname [info script]] common.tcl]
set kit [kit_check]
proc usage {msg} {
    puts "bench: $msg"
    puts "usage: tclsh flow/bench.tcl BLOCK BENCH CORNER ?-dut NETLIST? ?-cell CELL? ?-bias REL? ?-param k=v ...?"
    exit 2
}
if {[llength $argv] < 3} { usage "want BLOCK BENCH CORNER" }
lassign $argv block bench cname
foreach {what v re} [list block $block {^[A-Za-z0-9_]+(/[A-Za-z0-9_]+)?$} bench $bench {^[A-Za-z0-9_]+$}] {
    if {![regexp $re $v]} { usage "bad $what name '$v'" }
}
set dut ""; set params {}; set brel 1.0; set dutcell ""; set subs {}
set opts [lrange $argv 3 end]
if {[llength $opts] % 2} { usage "option [lindex $opts end] without a value" }
foreach {k v} $opts {
    switch -- $k {
        -dut { set dut [file normalize $v] }
        -sub { if {![regexp {^([A-Z0-9_]+)=([A-Za-z0-9_.,()= +*/-]+)$} $v -> sk sv]} { usage "bad -sub '$v' (NAME=TEXT)" }; lappend subs "{$sk}" $sv }
        -cell { if {![regexp {^[A-Za-z0-9_]+$} $v]} { usage "bad cell name '$v'" }; set dutcell $v }
        -param { lappend params $v }
        -bias { if {![string is double -strict $v] || $v <= 0} { usage "bad -bias '$v' (a positive multiple)" }; set brel $v }
        default { usage "bad option $k" }
    }
}
if {[catch {corner $cname} c]} { usage $c }
lassign $c mos cap vdd temp
set src $::root/bench/$bench.sp
if {![file readable $src]} { usage "no bench deck bench/$bench.sp" }
set deck [slurp $src]
# *@include FILE: the text of bench/FILE in its place (parts several decks share)
while {[regexp -line {^\*@include\s+(\S+)\s*$} $deck line inc]} {
    if {![file readable $::root/bench/$inc]} { usage "bench/$bench.sp: no bench/$inc" }
    set deck [string map [list $line [string trimright [slurp $::root/bench/$inc]]] $deck]
}
set deck [string map $subs $deck]
if {[regexp {\{[A-Z0-9_]+\}} [string map [list "{DUT}" ""] $deck] tok]} { usage "bench/$bench.sp: nothing given for $tok (-sub)" }
if {[string match "*{DUT}*" $deck]} {
    if {$dutcell eq ""} { usage "bench/$bench.sp serves several blocks: give -cell CELL" }
    set deck [string map [list "{DUT}" $dutcell] $deck]
} elseif {$dutcell ne ""} { usage "bench/$bench.sp has no {DUT} for -cell" }
if {$dut eq ""} {
    if {![regexp {\* *dut: *(\S+)} $deck -> cell]} { usage "bench/$bench.sp names no '* dut: CELL'" }
    set dut $::root/run/netlist/$cell.spice
}
if {![file readable $dut]} { puts "bench $block/$bench/$cname: no netlist $dut (make netlist first)"; exit 1 }

set dir $::root/run/$block/$bench/$cname
file delete -force $dir; file mkdir $dir
file copy -force $kit/libs.tech/ngspice/.spiceinit $dir/.spiceinit
# mismatch benches ask for the _mismatch sections
if {[regexp {\* *mismatch} $deck]} { set mos ${mos}_mismatch; set cap ${cap}_mismatch }
# the bias is the one the hand sizing picked (a -param ibias=... still overrides it); a deck
# that does not set its own (only devchar, which the hand sizing is made from) needs it
if {[file exists $::hand_design] && [dict exists [read_meas $::hand_design] I0_hand]} {
    set params [linsert $params 0 "ibias=[expr {$brel*[dict get [read_meas $::hand_design] I0_hand]}]"]
} elseif {[regexp {\{ibias\}} $deck] && ![regexp -line {^\.param.*\mibias\s*=} $deck] && ![string match ibias=* [lsearch -inline $params ibias=*]]} {
    file delete -force $dir
    puts "bench $block/$bench/$cname: no hand sizing ($::hand_design): run make hand first"; exit 1
}
set inc ".lib cornerMOSlv.lib $mos\n.lib cornerCAP.lib $cap\n.param vsup=$vdd\n.temp $temp\n.param tcorner=$temp\n"
foreach p $params { append inc ".param $p\n" }
append inc ".include $dut\n"
spit $dir/corner.inc $inc
# Control lines made from the DUT's transistor list (the deck names the instance):
#   *@margin INST KEY   KEY = smallest Vds - vdss (PSP op values) over the transistors of INST
#   *@opdump INST FILE  op values (gm gmb ids vds vdss) of the same transistors, then every node
# The list leaves out dummies (MD*, all terminals on rails), the gate pseudo-resistors (MPR*,
# which sit at Vds = 0 by design) and diode-connected transistors (drain on gate: Vds = Vgs holds
# them in saturation; at a few nA PSP's vdss sits a few UT below their Vgs, which is a copy error of
# their mirror, e^(-Vds/UT), not lost saturation). Every other transistor's margin counts.
proc inst_mos {deck dut inst} {
    if {![regexp -nocase -line "^[string map {. \\.} $inst]\\s+(.*)\$" $deck -> rest]} { error "no instance $inst in the deck" }
    set devs [cell_mos $dut [lindex $rest end] [string tolower $inst]]
    if {![llength $devs]} { error "no transistor in subckt [lindex $rest end] of $dut" }
    return $devs
}
# the control lines of *@margin (WHAT margin: KEY to meas.txt) and *@minmargin (minmargin: vector KEY):
# the smallest Vds - vdss over the op paths DEVS
proc margin_lines {what devs key} {
    set out [list "let opm_min = 10"]
    foreach d $devs { lappend out "let opm = $d\[vds\] - $d\[vdss\]" "if opm < opm_min" "  let opm_min = opm" "end" }
    lappend out [expr {$what eq "margin" ? "echo \"$key \$&opm_min\" >> meas.txt" : "let $key = opm_min"}]
    return $out
}
# the transistors of CELL and of the cells it instantiates (a filter's gm cells), as op paths under PATH
proc cell_mos {dut cell path} {
    set devs {}
    foreach d [lindex [subckt_mos $dut $cell] 1] {
        lassign $d nm dn - model - gn
        if {[regexp {^xm(d|pr)} $nm] || $dn eq $gn} continue
        lappend devs "@n.$path.$nm.n$model"
    }
    foreach s [lindex [cell_nets $dut $cell] 1] {
        lassign $s xn sc
        if {[lindex [subckt_mos $dut $sc] 0] ne ""} { lappend devs {*}[cell_mos $dut $sc $path.$xn] }
    }
    return $devs
}
# *@nodeset INST NET=DV ... ?skip=GLOB?  .nodeset v(NET) = vsup/2 + DV for nets of the cell INST instantiates,
# found in it or one subcircuit down (the schematic's integ holds gm; the extracted integ is flat).
# The cell's quasi-floating gates hang on pseudo-resistors: from an all-zero start Newton can
# wander and ngspice falls back on gmin stepping; a start near the diode nodes avoids that.
proc cell_nets {dut cell} {
    set nets {}; set subs {}; set in 0
    foreach line [split [slurp $dut] \n] {
        set l [string trim $line]
        if {[regexp -nocase {^\*?\s*\.subckt\s+(\S+)\s+(.*)$} $l -> nm rest]} { set in [string equal -nocase $nm $cell]; if {$in} { lappend nets {*}[lsearch -all -inline -not -regexp $rest {=}] }; continue }
        if {[regexp -nocase {^\.ends} $l]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^[xmcr]} $l]} continue
        set toks [lsearch -all -inline -not -regexp [lrange $l 1 end] {=}]
        lappend nets {*}[lrange $toks 0 end-1]
        if {[string match -nocase x* $l]} { lappend subs [list [string tolower [lindex $l 0]] [lindex $toks end]] }
    }
    return [list [lsort -unique [string tolower $nets]] $subs]
}
# the ports of CELL in the netlist DUT (lower case)
proc cell_ports {dut cell} {
    foreach line [split [slurp $dut] \n] {
        if {[regexp -nocase {^\*?\s*\.subckt\s+(\S+)\s+(.*)$} [string trim $line] -> nm rest] && [string equal -nocase $nm $cell]} {
            return [string tolower [lsearch -all -inline -not -regexp $rest {=}]]
        }
    }
    return {}
}
# (a block of several cells gets the start in every cell instance that has the net)
proc net_path {dut inst cell net} {
    lassign [cell_nets $dut $cell] nets subs
    if {$net in $nets} { return [list "[string tolower $inst].$net"] }
    set paths {}
    foreach s $subs {
        lassign $s xn sc
        if {$net in [lindex [cell_nets $dut $sc] 0]} { lappend paths "[string tolower $inst].$xn.$net" }
    }
    if {![llength $paths]} { error "no net $net in $cell or one level below" }
    return $paths
}
set out {}
foreach line [split $deck \n] {
    if {[regexp {^\*@nodeset\s+(\S+)\s+(.*)$} $line -> inst specs]} {
        if {![regexp -nocase -line "^[string map {. \\.} $inst]\\s+(.*)\$" $deck -> rest]} { usage "bench/$bench.sp: no instance $inst" }
        set ns ".nodeset"
        # skip=GLOB,..: cell instances that get no start (a cell at another bias); only=GLOB,..: the
        # start for those cells alone (their own line, shifted for their bias)
        set skip {}; set only {}
        foreach sp [lsearch -all -inline -glob $specs skip=*] { lappend skip {*}[split [string range $sp 5 end] ,] }
        foreach sp [lsearch -all -inline -glob $specs only=*] { lappend only {*}[split [string range $sp 5 end] ,] }
        set specs [lsearch -all -inline -not -glob $specs skip=*]
        set specs [lsearch -all -inline -not -glob $specs only=*]
        # "-": no further nets (a template's per-block slot left empty)
        set specs [lsearch -all -inline -not -exact $specs -]
        foreach sp $specs {
            lassign [split $sp =] net dv
            # a glob (ir*=DV): every net of the instance's own cell that matches, its ports left out
            # (a block's mirror outputs into its cells' iref pins)
            if {[string first * $net] >= 0} {
                set cell [lindex $rest end]
                lassign [cell_nets $dut $cell] nets -
                set ports [cell_ports $dut $cell]
                foreach n $nets { if {[string match -nocase $net $n] && $n ni $ports} { append ns " v([string tolower $inst].$n)=\{vsup/2+$dv\}" } }
                continue
            }
            # a net the DUT does not have (another cell given with -dut) gets no start
            if {[catch {net_path $dut $inst [lindex $rest end] [string tolower $net]} ps]} { lappend out "* no start: $ps"; continue }
            foreach p $ps {
                set path [split $p .]
                set skipped [expr {[llength $only] > 0}]
                foreach g $skip { if {[llength $path] > 2 && [string match $g [lindex $path end-1]]} { set skipped 1 } }
                foreach g $only { if {[llength $path] > 2 && [string match $g [lindex $path end-1]]} { set skipped 0 } }
                if {!$skipped} { append ns " v($p)=\{vsup/2+$dv\}" }
            }
        }
        if {$ns ne ".nodeset"} { lappend out $ns }
        continue
    }
    # *@minmargin INST VEC: the same smallest margin into vector VEC (a sweep keeps one a point)
    if {[regexp {^\*@(margin|minmargin)\s+(\S+)\s+(\S+)} $line -> what inst key]} {
        if {[catch {inst_mos $deck $dut $inst} devs]} { usage "bench/$bench.sp: $devs" }
        lappend out {*}[margin_lines $what $devs $key]
        continue
    }
    if {[regexp {^\*@opdump\s+(\S+)\s+(\S+)} $line -> inst f]} {
        if {[catch {inst_mos $deck $dut $inst} devs]} { usage "bench/$bench.sp: $devs" }
        set r ">"
        foreach d $devs { lappend out "print $d\[gm\] $d\[gmb\] $d\[ids\] $d\[vds\] $d\[vdss\] $r $f"; set r ">>" }
        lappend out "print all >> $f"
        continue
    }
    lappend out $line
}
spit $dir/deck.sp [join $out \n]
set t0 [clock milliseconds]
# a Monte Carlo deck, or one that says "* gmin ok: WHY", may reach an op by completed gmin stepping
set relax [regexp -line {^\* *(mismatch|gmin ok:)} $deck]
set why [ngspice_run $dir deck.sp meas.txt $relax]
set dt [expr {([clock milliseconds]-$t0)/1000.0}]
if {$why ne ""} {
    # no figures from a failed run: make must not take a half-written meas.txt for a result
    file delete -force $dir/meas.txt
    puts "bench $block/$bench/$cname: FAILED ($dt s): $why; see run/$block/$bench/$cname/ngspice.log"
    puts [join [lrange [split [slurp $dir/ngspice.log] \n] end-15 end] \n]
    exit 1
}
cd $dir
set gm [expr {$relax && $::ngspice_gmin ? ", $::ngspice_gmin analyses reached their op by gmin stepping" : ""}]
puts "bench $block/$bench/$cname: [llength [dict keys [read_meas meas.txt]]] figures in $dt s$gm"
