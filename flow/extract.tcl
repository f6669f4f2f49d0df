# Magic extraction of the integ layout: C and coupling C, plus R with RES=1.
# Run from the variant's run folder (it writes .ext files into the current folder):
#   cd run/integ/layout/<variant>
#   GDS=integ.gds OUT=integ_pex.spice SCHEM=../../../netlist/integ_lvs.spice \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         ../../../../flow/extract.tcl
# Output: subckt `integ` with exactly the schematic's pins, in the schematic's order
# (devices come out as the kit's subckts sg13_lv_nmos/sg13_lv_pmos/cap_cmim).
# Env:
#   SCHEM=<lvs netlist>  required: the pin list is read from its `.subckt integ ...` line
#   RES=1      also extract wire resistance (ext2sim + extresist, tolerance 10)
# Prints the extra parasitic C on `out`.
set GDS integ.gds
if {[info exists env(GDS)]} { set GDS $env(GDS) }
set OUT integ_pex.spice
if {[info exists env(OUT)]} { set OUT $env(OUT) }
set TOP integ
# the pin list comes from the schematic, never from the GDS
source [file join [file dirname [file normalize [info script]]] spicepins.tcl]
set PINS {}
if {[info exists env(SCHEM)]} { set PINS [subckt_pins $env(SCHEM) $TOP] }
if {![llength $PINS]} { puts "Error parsing extract: no pin list (SCHEM unset, or no .subckt $TOP in it)"; quit -noprompt }
puts "extract: pins from schematic: $PINS"

if {![file exists $GDS]} { puts "Error parsing extract: no $GDS"; quit -noprompt }
drc off
gds read $GDS
# keep the hierarchical cell under another name, flatten it into `integ`
cellname rename $TOP ${TOP}_hier
load ${TOP}_hier
select top cell
flatten $TOP
load $TOP
select top cell
puts "extract: flat cell [cellname list self] bbox [box values]"

proc port_list {} {
    # {name index} of every port of the edit cell, in index order
    set l {}
    set p [port first]
    for {set k 0} {$p >= 0 && $k < 1000} {incr k} { lappend l [list [port $p name] $p]; set p [port $p next] }
    return $l
}
puts "extract: ports as read from the GDS: [port_list]"
# GDS has no port index and Magic's guess depends on the element order (a KLayout round trip
# turned internal labels into ports): drop every port, then make exactly the schematic's pins
# ports, indexed 1..n in the schematic's order.
foreach pi [port_list] {
    set n [lindex $pi 0]
    if {[lsearch -exact $PINS $n] < 0} { catch {port $n remove} }
}
set i 1
foreach p $PINS {
    if {[catch {port $p index} old] || $old eq ""} {
        # a plain label: make it a port (findlabel leaves the box on that label only)
        if {[catch {findlabel $p; port make $i} e]} { puts stderr "extract: no label $p ($e)" }
    }
    catch {port $p index $i}
    incr i
}
set got [port_list]
set want {}; set i 1
foreach p $PINS { lappend want [list $p $i]; incr i }
if {$got ne $want} { puts "extract: PORT FIX FAILED: ports $got, wanted $want" }
puts "extract: ports for extraction: [port_list]"
select clear

extract style ngspice()
extract do local
extract do capacitance
extract do coupling
extract all
set RES 0
if {[info exists env(RES)] && $env(RES) eq "1"} { set RES 1 }
if {$RES} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
}
ext2spice lvs
if {$RES} { ext2spice extresist on }
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $OUT
puts "extract: wrote $OUT (RES=$RES)"

# ---- extra capacitance on `out` (all C elements touching out; the array's cap_cmim excluded)
set f [open $OUT]; set txt [read $f]; close $f
set cout 0.0
set ncap 0
foreach line [split $txt "\n"] {
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> n1 n2 v]} {
        if {[regexp {^out(\.|$)} $n1] != [regexp {^out(\.|$)} $n2]} {
            array set mult {f 1e-15 p 1e-12 a 1e-18 n 1e-9}
            if {[regexp {^([0-9.eE+-]+)([fpan]?)$} $v -> num suf]} {
                set m 1.0; if {$suf ne ""} { set m $mult($suf) }
                set cout [expr {$cout + $num * $m}]
            }
        }
    }
    if {[regexp {^X\S*\s+out\S*\s+vss\S*\s+cap_cmim} $line]} { incr ncap }
}
puts [format "extract: %d cap_cmim out-vss; extra parasitic C from out (and its RC sub-nodes) to other nets = %.2f fF" $ncap [expr {$cout * 1e15}]]

quit -noprompt
