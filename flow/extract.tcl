# Magic RC extraction (C and coupling C; no R) of the integ layout.
# Run from the variant's run folder (it writes .ext files into the current folder):
#   cd run/integ/layout/<variant>
#   GDS=integ.gds OUT=integ_pex.spice \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         ../../../../flow/extract.tcl
# Output: subckt `integ` with pins in the order  vdd vss vin vcm out iref
# (devices come out as the kit's subckts sg13_lv_nmos/sg13_lv_pmos/cap_cmim).
# Env:
#   RES=1      also extract wire resistance (ext2sim + extresist, tolerance 10)
#   OPCHECK=1  afterwards write op_check.spice (+ copy the kit .spiceinit) beside
#              the output and run a quick ngspice .op with the kit .lib lines;
#              prints v(out), v(iref), i(vdd) and the extra C on `out`.
set GDS integ.gds
if {[info exists env(GDS)]} { set GDS $env(GDS) }
set OUT integ_pex.spice
if {[info exists env(OUT)]} { set OUT $env(OUT) }
set TOP integ
set PINS {vdd vss vin vcm out iref}

if {![file exists $GDS]} { puts stderr "extract: no $GDS"; quit -noprompt }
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

# pin order: re-index the ports vdd vss vin vcm out iref = 1..6
set i 1
foreach p $PINS {
    if {[catch {findlabel $p} e]} { puts stderr "extract: no label $p ($e)"; incr i; continue }
    select area label
    catch {port make $i}
    catch {port index $i}
    puts "extract: port $p -> [port index] [port name]"
    select clear
    incr i
}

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

# ---- extra capacitance on `out` (all C elements touching out; the 16 cap_cmim excluded)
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

if {[info exists env(OPCHECK)] && $env(OPCHECK) eq "1"} {
    set dir [file dirname [file normalize $OUT]]
    set lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
    file copy -force $lib/.spiceinit [file join $dir .spiceinit]
    set deck [file join $dir op_check.spice]
    set h [open $deck w]
    puts $h "* quick .op of the extracted integ netlist (kit models)"
    puts $h ".lib $lib/models/cornerMOSlv.lib mos_tt"
    puts $h ".lib $lib/models/cornerCAP.lib cap_typ"
    puts $h ".include [file normalize $OUT]"
    puts $h "X1 vdd 0 vin vcm out iref integ"
    puts $h "VDD vdd 0 1.2\nVIN vin 0 0.6\nVCM vcm 0 0.6\nIREF vdd iref 10u"
    puts $h ".control\nop\nprint v(out) v(iref) i(VDD)\n.endc\n.end"
    close $h
    set env(PDK) ihp-sg13g2
    set cwd [pwd]; cd $dir
    set rc [catch {exec ngspice -b op_check.spice 2>@1} res]
    cd $cwd
    set okop 0
    foreach line [split $res "\n"] {
        if {[regexp {^(v\(out\)|v\(iref\)|i\(vdd\)) = } $line]} { puts "extract: op $line"; incr okop }
        if {[regexp -nocase {error} $line]} { puts "extract: ngspice: $line" }
    }
    if {$okop < 3} { puts "extract: OP CHECK FAILED" } else { puts "extract: op check ok" }
}
quit -noprompt
