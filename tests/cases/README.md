# Test cases

Folders: `check/` (the checker's self-test), `gates/` (generated gate cases, see spec/README.md),
`badinput/` (bad input: clear error, no other run folder touched), `drc/` (DRC verdicts),
`datasheet/` (planted datasheet faults), `xcheck/` (second-measurement checker), and
`faults.tsv`, the one list of planted layout/extraction/schematic faults that `make faults`
builds and `flow/fault.tcl` holds: each must fail every check of its `caught_by`, pass every
check of its `must_pass`, and print its `expect` patterns (the reason it was planted). The
table below describes them; `faults.tsv` is what runs.

## integ layout: planted faults (blocks/integ/integ_layout.tcl, env FAULT)

Each variant is built in its own clean folder `run/integ/layout/<variant>/` with
`OUT=<that folder>/integ.gds FAULT=<fault>`; the empty FAULT is the good layout
(DRC 0, LVS match, RING ok, CONN ok). Each fault must be caught by the named check;
"passes" lists the checks that do not see it (measured, `flow/layout.tcl V drc lvs ring conn`):

| FAULT          | what is planted                                                                 | caught by            | passes | expected |
|----------------|----------------------------------------------------------------------------------|----------------------|--------|----------|
| `cap_quarter`  | the 4 integrating cap_cmim units drawn 11u x 11u (a quarter of the area) instead of 22u x 22u | flow/lvs.tcl, netgen (+ re-simulated f_u) | drc ring conn | `device MatchWithWarning: layout cap_cmim ... (w=11,l=11,A=121,P=44,m=4) \| schematic CAP_CMIM C1 (w=22,l=22,A=484,P=88,m=4)`; `NETGEN cap_quarter: MISMATCH (property errors ...)` |
| `half_width`   | M3PA drawn with a 2 um finger (w = 2u instead of 4u), S/D and gate stubs reach the narrow finger | flow/lvs.tcl, flow/conncheck.py, netgen | drc ring | `LVS half_width: MISMATCH`, only device line `MatchWithWarning: layout sg13_lv_nmos ... (L=0.8,W=6) \| schematic sg13_lv_nmos 1.M3PA (L=0.8,W=8)` (M3PA and M3PB are parallel, so merged); `finger M3PA: schematic ng=1 wf=4u l=0.8u, layout 1 gates wf=2u`; netgen: property errors only |
| `out_open`     | TopMetal1 bar from the `out` spine to the array top plates cut (2 um gap)      | flow/lvs.tcl, flow/conncheck.py, netgen | drc ring | `LVS out_open: MISMATCH` (caps on a floating net); `island: floating metal (tm1) 93.40 x 25.30 um` |
| `spacing`      | Metal2 bump on a track, 0.10 um from the next track of another net (M2.b 0.21)     | flow/drc.tcl         | lvs ring conn | `DRC spacing: 1 violations` (M2.b) |
| `ring_removed` | p-tap guard ring not drawn                                                        | flow/ringcheck.py    | drc lvs conn | `RING ring_removed: FAIL ring missing` (the rows' own taps keep LU.b) |
| `ring_gap`     | 3 um gap cut in the top side of the guard ring (Activ, pSD, Cont, Metal1; contacts cut back 0.3 um more), DRC clean | flow/ringcheck.py | drc lvs conn | `RING ring_gap: FAIL ring open`; DRC stays 0 |
| `island`       | floating Metal3 strip 5 x 0.3 um over an `out` Metal2 track, clear of every spine, no via | flow/conncheck.py, re-simulation | drc lvs ring | `island: floating metal (m3) 5.00 x 0.30 um`; the extracted netlist is singular (ngspice `singular matrix: check node x1.m3_...#`) |
| `ring_tie_cut` | via1 of the ring-to-vss-spine jog left out: the ring's only metal tie to vss     | flow/conncheck.py    | drc lvs ring sim | `supply: p-tap at (66.30,52.98) um (size 132.6 x 106.0) on an unlabelled metal net, not on vss`; LVS and Magic extraction join it through the substrate |
| `vss_via_cut`  | via2 of the NMOS bias row's vss track to the vss spine left out (MB0/MB1/MCB3/MCB4/MB4 sources, the row's taps reach vss only through the substrate) | flow/conncheck.py | drc lvs ring | `supply/net: NMOS S/D ... of MB0 ... on an unlabelled metal net (schematic: vss)`, p-taps of the row likewise |
| `vdd_via_cut`  | via2 of the PMOS mirror row's vdd track to the vdd spine left out (M5/M6 sources, the row's n-taps) | flow/lvs.tcl, flow/conncheck.py | drc ring | `LVS vdd_via_cut: MISMATCH` (n-wells of different rows are not joined, so the row's vdd is a net of its own); `supply/net: PMOS S/D ... (schematic: vdd)` |
| `finger_split` | M2PA drawn with 4 fingers, M2PB with 6 (1 um each; 10 um for the pair as in the schematic) | flow/conncheck.py | drc lvs ring | `finger M2PA: schematic ng=5 wf=1u l=0.8u, layout 4 gates wf=1u`, `finger M2PB: ... layout 6 gates` (LVS merges parallel devices and ignores ng) |

Schematic-side fault of the finger check (`ng_change`): flow/layout.tcl netlists a staged copy of
`cells/gm/gm.sch` with M3PA `ng=2` (`tclsh flow/netlist.tcl OUT SRC`) and runs conncheck of the
good GDS against it: `finger M3PA: schematic ng=2 wf=2u l=0.8u, layout 1 gates wf=4u l=0.8u`
(LVS still matches).

The layout faults that change devices or nets are also caught on the extracted (re-simulated)
netlist by netgen (`tclsh flow/layout.tcl <fault> build netgen`): `NETGEN cap_quarter: MISMATCH
(property errors ...)`, `NETGEN half_width: MISMATCH (property errors ...)`, `NETGEN out_open:
MISMATCH (netlists do not match ...)`.

Extraction pin order (flow/layout.tcl variants, not FAULT values; built from the good layout):

| variant           | what is planted                                                             | caught by          | expected |
|-------------------|------------------------------------------------------------------------------|--------------------|----------|
| `pin_order`       | extracted with the schematic's pin list rotated by one (env PINS)            | flow/pinorder.tcl  | `PINS pin_order: FAIL extracted (vss vin vcm out iref vdd) schematic (vdd vss vin vcm out iref)`; netgen still matches (it pairs pins by name) |
| `roundtrip_trust` | GDS read+written by KLayout, extracted with the port fix off (PORTFIX=0)     | flow/pinorder.tcl, netgen | `PINS roundtrip_trust: FAIL extracted (g3p g3n g4p ... cp vdd vss vin vcm out iref) schematic (vdd vss vin vcm out iref)`: every internal label became a pin |
| `roundtrip`       | GDS read+written by KLayout, normal extraction: must PASS                    | -                  | `PINS roundtrip: ok (vdd vss vin vcm out iref)`, `NETGEN roundtrip: match` |

LVS reference: the xschem netlist of `cells/gm/gm.sch`, whose dummies have the gate on the
opposite rail (MDN*: gate vdd, MDP*: gate vss): the kit's KLayout extractor drops a
MOS whose four terminals sit on one net, so all-on-one-rail dummies can never match.
