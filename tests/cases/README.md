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
| `cap_quarter`  | all 16 cap_cmim units drawn 15u x 15u (a quarter of the area) instead of 30u x 30u | flow/lvs.tcl (+ re-simulated f_u) | drc ring conn | `LVS cap_quarter: MISMATCH` (cap w/l, A/P differ) |
| `half_width`   | M3A drawn with 2 um fingers (w = 6u instead of 12u), S/D and gate stubs reach the narrow fingers | flow/lvs.tcl, flow/conncheck.py | drc ring | `LVS half_width: MISMATCH`, only device line `MatchWithWarning ... (L=0.5,W=18) \| ... 1.M3A (L=0.5,W=24)` (nets a/d3/vcm/vss are paired by name but flagged Mismatch because that device is; against a netlist with M3A w=6u it matches); `finger M3A: schematic ng=3 wf=4u l=0.5u, layout 3 gates wf=2u` |
| `out_open`     | TopMetal1 strap from the `out` spine to the cap array top plates cut (2 um gap)   | flow/lvs.tcl, flow/conncheck.py | drc ring | `LVS out_open: MISMATCH` (caps on a floating net); `island: floating metal (tm1)` |
| `spacing`      | Metal2 bump on a track, 0.10 um from the next track of another net (M2.b 0.21)     | flow/drc.tcl         | lvs ring conn | `DRC spacing: 1 violations` (M2.b) |
| `ring_removed` | p-tap guard ring not drawn                                                        | flow/ringcheck.py    | drc lvs conn | `RING ring_removed: FAIL ring missing` |
| `ring_gap`     | 3 um gap cut in the top side of the guard ring (Activ, pSD, Cont, Metal1), DRC clean | flow/ringcheck.py | drc lvs conn | `RING ring_gap: FAIL ring open`; DRC stays 0 |
| `island`       | floating Metal3 strip 5 x 0.3 um over row B's `out` Metal2 track, no via        | flow/conncheck.py    | drc lvs ring | `island: floating metal (m3) 5.00 x 0.30 um`; the extracted netlist is singular (ngspice `singular matrix: check node x1.m3_...#`, gmin and source stepping fail, bogus op, exit 0) |
| `ring_tie_cut` | via1 of the ring-to-vss-spine jog left out: the ring's only metal tie to vss     | flow/conncheck.py    | drc lvs ring | `supply: p-tap at (72.20,98.36) um (size 144.4 x 196.7) on an unlabelled metal net`; LVS and Magic extraction join it through the substrate |
| `vss_via_cut`  | via2 of row A's vss track to the vss spine left out (MB0/MB1/MB4 sources, row A taps reach vss only through the substrate) | flow/conncheck.py | drc lvs ring | `supply/net: NMOS S/D ... of MB0 ... on an unlabelled metal net (schematic: vss)`, p-taps of row A likewise |
| `vdd_via_cut`  | via2 of row D's vdd track to the vdd spine left out (M5/M6 sources, row D n-taps) | flow/lvs.tcl, flow/conncheck.py | drc ring | `LVS vdd_via_cut: MISMATCH` (n-wells are not joined, so the row's vdd is a net of its own); `supply/net: PMOS S/D ...` |
| `finger_split` | M1A drawn with 2 fingers, M1B with 4 (4 um each; 24 um for the pair as in the schematic) | flow/conncheck.py | drc lvs ring | `finger M1A: schematic ng=3 wf=4u l=0.5u, layout 2 gates wf=4u`, `finger M1B: ... layout 4 gates` (LVS merges parallel devices and ignores ng) |

Schematic-side fault of the finger check: netlist a staged copy of `cells/gm/gm.sch` with
M1A `ng=2` (`tclsh flow/netlist.tcl OUT SRC`) and run conncheck of the good GDS against it:
`finger M1A: schematic ng=2 wf=6u l=0.5u, layout 3 gates wf=4u l=0.5u` (LVS still matches).

The same three layout faults are also caught on the extracted (re-simulated) netlist by
netgen (`tclsh flow/layout.tcl <fault> build netgen`): `NETGEN cap_quarter: MISMATCH (property
errors ...)`, `NETGEN half_width: MISMATCH (netlists do not match ...)` (Magic sees the
half-width fingers' stubs miss, so nets split, not only W), `NETGEN out_open: MISMATCH
(netlists do not match ...)`.

Extraction pin order (flow/layout.tcl variants, not FAULT values; built from the good layout):

| variant           | what is planted                                                             | caught by          | expected |
|-------------------|------------------------------------------------------------------------------|--------------------|----------|
| `pin_order`       | extracted with the schematic's pin list rotated by one (env PINS)            | flow/pinorder.tcl  | `PINS pin_order: FAIL extracted (vss vin vcm out iref vdd) schematic (vdd vss vin vcm out iref)`; netgen still matches (it pairs pins by name) |
| `roundtrip_trust` | GDS read+written by KLayout, extracted with the port fix off (PORTFIX=0)     | flow/pinorder.tcl  | `PINS roundtrip_trust: FAIL extracted (a b d3 d4 pb rb vdd vss vin vcm out iref) ...` |
| `roundtrip`       | GDS read+written by KLayout, normal extraction: must PASS                    | -                  | `PINS roundtrip: ok (vdd vss vin vcm out iref)`, `NETGEN roundtrip: match` |

LVS reference: `blocks/integ/integ_ref.spice`, whose dummies have the gate on the
opposite rail (MDN*: gate vdd, MDP*: gate vss): the kit's KLayout extractor drops a
MOS whose four terminals sit on one net, so all-on-one-rail dummies can never match.
