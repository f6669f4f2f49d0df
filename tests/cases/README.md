# Test cases

## integ layout: planted faults (blocks/integ/integ_layout.tcl, env FAULT)

Each variant is built in its own clean folder `run/integ/layout/<variant>/` with
`OUT=<that folder>/integ.gds FAULT=<fault>`; the empty FAULT is the good layout
(DRC 0, LVS match, RING ok). Each fault must be caught by the named check and
only by that check (the others still pass):

| FAULT          | what is planted                                                                 | caught by            | expected |
|----------------|----------------------------------------------------------------------------------|----------------------|----------|
| `cap_quarter`  | all 16 cap_cmim units drawn 15u x 15u (a quarter of the area) instead of 30u x 30u | flow/lvs.tcl         | `LVS cap_quarter: MISMATCH` (cap w/l, A/P differ) |
| `half_width`   | M3A drawn with 2 um fingers (w = 6u instead of 12u)                               | flow/lvs.tcl         | `LVS half_width: MISMATCH` (W differs) |
| `out_open`     | TopMetal1 strap from the `out` spine to the cap array top plates cut (2 um gap)   | flow/lvs.tcl         | `LVS out_open: MISMATCH` (caps on a floating net) |
| `spacing`      | Metal2 bump on a track, 0.10 um from the next track of another net (M2.b 0.21)     | flow/drc.tcl         | `DRC spacing: 1 violations` (M2.b) |
| `ring_removed` | p-tap guard ring not drawn                                                        | flow/ringcheck.py    | `RING ring_removed: FAIL ring missing` |
| `ring_gap`     | 3 um gap cut in the top side of the guard ring (Activ, pSD, Cont, Metal1), DRC clean | flow/ringcheck.py | `RING ring_gap: FAIL ring open`; DRC stays 0 |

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
