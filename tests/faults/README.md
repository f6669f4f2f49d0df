# Planted faults: patches on a copy

No product file (flow/, bench/, blocks/, cells/, the Makefile) plants a fault or knows a fault's
name. Each fault is a file here that `tests/fault.tcl` applies to a copy of the repository in
`run/faults/<fault>/tree/` (flow, bench, blocks, cells, spec, the netlists and the hand sizing);
the unchanged flow (`flow/layout.tcl`) then builds and checks the copy. `faults.tsv` is the one
list; `make faults` runs every row, every CI run, and each prints one line
`FAULT <name>: caught by <checks> (still passes <checks>)`, or `FAULT <name>: just inside,
passes <checks>` for a case that must pass. Its verdicts stay in `run/faults/<fault>/fault.out`.

Kinds of patch (the first lines of each say that it is a deliberate test bug, what it breaks and
what must catch it; the harness refuses a file without that header):

| kind | applied | faults |
|---|---|---|
| `NAME.patch` | unified diff, `patch -p1 -F0` at the copy's root, before netlisting (a patched `.sch`/`.sym` is netlisted again in the copy) and the build | the layout generator's faults, `ng_change` (schematic), `pin_order` and `roundtrip_trust` (the extraction script) |
| `NAME.gds.py` | KLayout Python on the copy's built GDS, in place (`gdsedit.py` holds the edits) | the ring check's own cases |
| `NAME.net.tcl` | Tcl on the copy's LVS netlist, in place (`netedit.tcl` holds the edits) | the LVS damage cases and the finger check's tolerance |

A patch that no longer applies (the product changed under its context) fails its row with
"does not apply": regenerate the patch, never loosen `-F0`.

## The rows

| fault | what is planted | caught by | still passes |
|---|---|---|---|
| `cap_quarter` | the 4 integrating cap_cmim units drawn 11u x 11u | lvs (cap A), netgen (property errors), sim (f_u) | drc ring conn |
| `half_width` | M3PA drawn with a 2 um finger, fully wired | lvs (W, merged with M3PB), conn (finger), netgen | drc ring |
| `out_open` | the TopMetal1 bar from the out spine to the array cut | lvs, conn (floating tm1), netgen | drc ring |
| `spacing` | a Metal2 bump 0.10 um from another net's track | drc (M2.b) | lvs ring conn |
| `spacing_0p205` | the same bump 0.205 um away: just past M2.b (0.21 um), the only violation of any layer | drc (M2.b: 1) | lvs ring conn |
| `spacing_0p210` | the same bump 0.21 um away: exactly M2.b | - (just inside) | drc |
| `ring_removed` | no guard ring | ring (missing) | drc lvs conn |
| `ring_gap` | a 3 um gap in the ring's top side | ring (open) | drc lvs conn |
| `island` | a floating Metal3 strip over an out track | conn (floating m3), sim (singular matrix) | drc lvs ring |
| `ring_tie_cut` | the ring's only via to the vss spine left out | conn | drc lvs ring sim |
| `vss_via_cut` | the NMOS bias row's via2 to the vss spine left out | conn | drc lvs ring |
| `vdd_via_cut` | the PMOS mirror row's via2 to the vdd spine left out | lvs, conn | drc ring |
| `finger_split` | M2PA with 8 fingers, M2PB with 12 (the pair's W kept) | conn (finger) | drc lvs ring |
| `ng_change` | the schematic's M3PA at ng=2 against the unchanged layout | conn (finger) | lvs |
| `pin_order` | the extraction's pin list rotated by one | pins | netgen |
| `roundtrip_trust` | a KLayout-written GDS extracted without the port fix | pins, netgen | - |
| `lvs_w_klayout` | MPR4P's W +0.1 % (0.3003u) in the LVS netlist: just past KLayout's exact W compare | lvs | drc ring conn pins netgen |
| `lvs_w_netgen` | MPR4P's W +1.1 % (0.3033u): just past netgen's 1 % | lvs, netgen | ring conn pins |
| `lvs_w_inside_netgen` | MPR4P's W +0.9 % (0.3027u): inside netgen's 1 %, which passes it; KLayout fails it | lvs | ring conn pins netgen |
| `lvs_port_swap` | vin and vcm swapped in the `.subckt integ` line of the LVS netlist | lvs (port order against the symbol) | drc ring conn pins netgen |
| `conn_w_past` | M3PA 4.011u in the netlist against 4u drawn: 0.011 um past the finger check's 0.01 um | conn, lvs | ring pins netgen |
| `conn_w_inside` | M3PA 4.009u: inside the finger check's 0.01 um | lvs | ring conn pins netgen |
| `ring_contact_gap_2p9` | a 2.9 um stretch of the ring's top side without contacts (limit 3.0 um) | - (just inside) | drc lvs ring conn |
| `ring_contact_gap_3p1` | a 3.1 um stretch without contacts on the top side, the other sides whole | ring | drc lvs conn |
| `ring_m1_break` | the ring's Metal1 cut over 1 um of its right side, diffusion whole | ring | drc lvs conn |
| `ring_contacts_thinned` | the ring's left side with one contact in ten (3.24 um between them) | ring | drc lvs conn |

The LVS netlist damage cases run no DRC where the GDS is the good one untouched (`lvs_w_netgen`,
`lvs_w_inside_netgen`, `conn_w_*`): DRC reads no netlist. The two the rules ask of every CI
run, a W just past the LVS setup's tolerance (`lvs_w_klayout`, `lvs_w_netgen`) and two ports
swapped (`lvs_port_swap`), are failed by LVS alone, the other checks passing.

## The harness's own cases

`harness/harness.tsv`, run by `tests/fault_selftest.tcl` (`make faults`): a patch that breaks
nothing must be reported NOT CAUGHT, a fault caught without its expected words or failing a
check it should pass must be reported so, and a patch without its header or whose context is
not in the product must be refused. `harness/verdicts.tsv` holds what each must print.

The other sign-off checkers' garbled and missing inputs (the LVS verdict reader and its pin-order reference, pins, ring,
conn, netgen, the extraction) are in `tests/signoff_selftest.tcl` with their inputs in
`tests/cases/signoff/`.
