# Specification table and unmet list

`spec/spec.tsv` is the one specification table; `flow/check.tcl` holds every
measured figure against it. `spec/unmet.tsv` is the one list of gating rows (binding and issue)
not yet met.

## spec.tsv

Tab-separated, first non-comment line the header, `#` lines are comments:

| column  | meaning |
|---------|---------|
| id      | unique row name (`A_f0`, `gm_thd`, `pex_fu_tt`, ...) |
| block   | measurement block: `filter_A` `filter_B` `filter_C` `filter_base`, `sim_L` `sim_C` `sim_R` `sim_FDNC` `sim_FDNR`, `gm`, `integ`, `integ_pex` |
| kind    | `binding` (the brief's rows), `stretch` (measured, printed, gates nothing), `issue` (cell rows added by an issue; gate like binding) |
| figure  | what is measured, in words |
| key     | measurement name looked up in `meas.txt` |
| corners | comma list of `tt_1v2 tt_1v08 ss_1v2 ss_1v08 ff_1v2 ff_1v08`, or `all` (the six), or `mc` (Monte Carlo summary) |
| unit    | SI unit of value and bounds: A, Hz, S, V, V/rtHz, dB, deg, %, fraction, count, m2, 1 |
| brief   | the brief's figure as text, or `-` |
| lo, hi  | bounds in SI units, `-` for none, or `hand:KEY*F` = F x KEY from the hand file |
| reason  | why the limit is what it is |

A row without bounds prints its value (`print`); it must still be measured.

**Brief column and revisions.** For a binding row the brief column must be
one of `<= N u`, `>= N u`, `== N u`, `N u +/-T%` (u a prefixed unit such as
`MHz`, `uA`, `mm2`, or `%` of a fraction). The checker converts it to the
row's unit and refuses the table if a bound is dropped or added, or differs
from the brief's by more than a factor of 2 (6 dB for dB rows, 10 deg for deg
rows), or a +/- tolerance is widened or narrowed beyond 2x. The brief may be
revised once, at the first milestone, from hand analysis, with the reason in
the reason column; the brief's figure stays printed beside the limit.

## unmet.tsv

Columns `id`, `note`. Only gating rows (binding, issue) may stand on it; stretch rows never. For a listed row the
checker prints `unmet` instead of failing. Once a listed row is measured and
met at all its corners the checker fails with "met: take it off the unmet
list". A binding or issue row not on the list fails when it is missed or not
measured. No release is cut while the list holds a row.

## Measurements

`run/<block>/<bench>/<corner>/meas.txt`, one `key value` per line (number,
SI units, `#` comments); Monte Carlo summaries under corner `mc`. A key must
come from exactly one bench of a block per corner. The hand-sizing results
are `run/hand/hand/tt_1v2/meas.txt` (e.g. `fu_hand`).

    tclsh flow/check.tcl ?-root DIR? ?-spec FILE? ?-unmet FILE?
    tclsh tests/check_selftest.tcl     # good tree + planted faults in tests/cases/check/
