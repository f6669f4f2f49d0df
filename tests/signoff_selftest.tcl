# The sign-off checks' own cases beside the planted faults (tests/faults/faults.tsv holds the
# ones that patch the design): each checker on a garbled or missing input must fail with its own
# verdict, and on a just-inside input must pass. Needs the good layout's run (make signoff):
# the LVS reader's cases are copies of run/integ/layout/good/lvs, garbled.
# Every case runs in run/tests/signoff/<case>/; prints "ok"/"FAIL" per case.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join [file dirname [info script]] tree.tcl]
kit_check
set cases $::root/tests/cases/signoff
set good $::root/run/integ/layout/good
set net $::root/run/netlist/integ_lvs.spice
set py [klayout_python]
set out $::root/run/tests/signoff
file delete -force $out
set pass 0; set fail 0
proc run {args} { set rc [catch {exec {*}$args < /dev/null 2>@1} o]; return [list $rc $o] }
set case_tag signoff
foreach f [list $good/integ.gds $good/lvs $net] {
    if {![file exists $f]} { puts "signoff_selftest: no $f (run make signoff first)"; exit 2 }
}

# ---- pins: the extracted netlist's .subckt pins against the schematic's, in order
set p $cases/pins
case pins_ok pass {PINS pins_ok: ok} tclsh $::root/flow/pinorder.tcl $p/ext_ok.spice $p/sch.spice pins_ok
case pins_swap fail {PINS pins_swap: FAIL extracted \(vdd vss vcm vin out iref\)} tclsh $::root/flow/pinorder.tcl $p/ext_swap.spice $p/sch.spice pins_swap
case pins_missing_pin fail {PINS pins_missing_pin: FAIL extracted \(vdd vss vin vcm out\)} tclsh $::root/flow/pinorder.tcl $p/ext_missing_pin.spice $p/sch.spice pins_missing_pin
case pins_no_subckt fail {PINS pins_no_subckt: FAIL \(no .subckt integ in extracted} tclsh $::root/flow/pinorder.tcl $p/ext_no_subckt.spice $p/sch.spice pins_no_subckt
case pins_missing_netlist fail {PINS pins_missing_netlist: FAIL \(no extracted netlist} tclsh $::root/flow/pinorder.tcl $p/no_such.spice $p/sch.spice pins_missing_netlist

# ---- ring and conn: missing inputs
case ring_missing_gds fail {RING ring_missing_gds: FAIL cannot read} $py $::root/flow/ringcheck.py $out/no_such.gds ring_missing_gds
case conn_missing_gds fail {CONN conn_missing_gds: FAIL cannot read} $py $::root/flow/conncheck.py $out/no_such.gds $net conn_missing_gds
case conn_missing_schematic fail {CONN conn_missing_schematic: FAIL cannot read schematic netlist} $py $::root/flow/conncheck.py $good/integ.gds $out/no_such.spice conn_missing_schematic

# ---- netgen: a missing input, and a netgen that crashes
case netgen_missing_input fail {NETGEN netgen_missing_input: MISMATCH \(missing input} tclsh $::root/flow/lvs_netgen.tcl $out/no_such.spice $net netgen_missing_input $out/netgen_missing_input
# a copy of the extracted netlist with one more parasitic R joining two pins (vin, vcm): a short is a
# verdict of its own, never a note beside a match
file mkdir $out/netgen_pins_shorted
spit $out/netgen_pins_shorted/integ_pex.spice "[slurp $good/integ_pex.spice]\n* DELIBERATE TEST BUG planted by tests/signoff_selftest.tcl: vin and vcm joined\nRplanted_short vin vcm 1\n"
case netgen_pins_shorted fail {NETGEN netgen_pins_shorted: MISMATCH \(.*pins shorted through parasitic R} tclsh $::root/flow/lvs_netgen.tcl $out/netgen_pins_shorted/integ_pex.spice $net netgen_pins_shorted $out/netgen_pins_shorted/run
case netgen_crash fail {NETGEN netgen_crash: MISMATCH \(netgen crashed} env PATH=$cases/bin:$::env(PATH) tclsh $::root/flow/lvs_netgen.tcl $good/integ_pex.spice $net netgen_crash $out/netgen_crash

# ---- the extraction: Magic crashing, writing nothing, writing no devices (a copy of the repository
# with the good GDS, so the run folder is the case's own)
foreach {name fake pat} {
    pex_crash   crash   {PEX pex_crash: FAIL Magic did not finish}
    pex_nothing nothing {PEX pex_nothing: FAIL no integ_pex.spice}
    pex_empty   empty   {PEX pex_empty: FAIL no devices in integ_pex.spice}
} {
    set tree $out/$name/tree
    tree_copy $tree
    tree_netlists $tree
    file mkdir $tree/run/integ/layout/$name
    file copy $good/integ.gds $tree/run/integ/layout/$name/integ.gds
    case $name fail $pat env PATH=$cases/bin:$::env(PATH) MAGIC_FAKE=$fake tclsh $tree/flow/layout.tcl $name pex
}

# ---- the LVS verdict reader on copies of the good run: as it is (must match), garbled
proc lvscopy {name} {
    set d $::out/$name
    file mkdir $d
    foreach f [glob -directory $::good/lvs *] { file copy $f $d/ }
    return $d
}
set d [lvscopy lvs_read_good]
case lvs_read_good pass {LVS lvs_read_good: match} tclsh $::root/flow/lvs.tcl -read $d $net lvs_read_good
set d [lvscopy lvs_no_verdict]
foreach f [glob -directory $d *.log] { spit $f [regsub -all {Congratulations! Netlists match[^\n]*} [slurp $f] {}] }
case lvs_no_verdict fail {LVS lvs_no_verdict: MISMATCH .*the deck's log has no match verdict} tclsh $::root/flow/lvs.tcl -read $d $net lvs_no_verdict
set d [lvscopy lvs_truncated_db]
set db [lindex [glob -directory $d *.lvsdb] 0]
set t [slurp $db]; spit $db [string range $t 0 [expr {[string length $t] / 2}]]
case lvs_truncated_db fail {LVS lvs_truncated_db: MISMATCH .*the .lvsdb could not be read} tclsh $::root/flow/lvs.tcl -read $d $net lvs_truncated_db
set d [lvscopy lvs_missing_db]
file delete {*}[glob -directory $d *.lvsdb]
case lvs_missing_db fail {LVS lvs_missing_db: MISMATCH .*the deck wrote no .lvsdb} tclsh $::root/flow/lvs.tcl -read $d $net lvs_missing_db
# the pin order's reference: a copy of the repository without the block's symbol, or with a symbol
# that has no pins, cannot check the order and fails
foreach {name edit pat} {
    lvs_no_symbol   drop  {LVS lvs_no_symbol: MISMATCH .*no symbol for integ under blocks/ or cells/}
    lvs_symbol_pins strip {LVS lvs_symbol_pins: MISMATCH .*no pins read from}
} {
    set tree $out/$name/tree
    tree_copy $tree
    set sym $tree/blocks/integ/integ.sym
    if {$edit eq "drop"} { file delete $sym } else { spit $sym [join [lsearch -all -inline -not -regexp [split [slurp $sym] \n] {^B 5 }] \n] }
    set d [lvscopy $name]
    case $name fail $pat tclsh $tree/flow/lvs.tcl -read $d $net $name
}
# an empty layout (one Metal1 box, the top cell's name) against an empty .subckt: the kit deck runs
set d $out/lvs_empty
file mkdir $d
lassign [run $py -c "import klayout.db as db; l=db.Layout(); l.dbu=0.001; c=l.create_cell('integ'); c.shapes(l.layer(8,0)).insert(db.Box(0,0,1000,1000)); l.write('$d/integ.gds')"] rc o
if {$rc} { puts "FAIL signoff lvs_empty: could not write the empty GDS: $o"; incr fail }
spit $d/integ_empty.spice "* no devices\n.subckt integ vdd vss vin vcm out iref\n.ends\n"
case lvs_empty fail {LVS lvs_empty: MISMATCH .*the cross-reference pairs no devices} tclsh $::root/flow/lvs.tcl $d/integ.gds $d/integ_empty.spice lvs_empty $d/lvs

puts "signoff_selftest: $pass passed, $fail failed"
exit [expr {$fail > 0 || $pass == 0}]
