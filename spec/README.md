# Specification table and unmet list

`spec/spec.tsv` is the one specification table; `flow/check.tcl` holds every
measured figure against it. `spec/parts.tsv` lists the specification's parts that are not rows
(its layouts, sign-off steps, planted faults, hand-over, next release, option), each with the
evidence that proves it built. The one unmet list that `make check` (and so CI) prints holds the
gating rows of `spec/unmet.tsv`, the parts of `spec/parts.tsv` not built and the stretch rows not
measured; it is empty only when all are met, built and measured.

## spec.tsv

Tab-separated, first non-comment line the header, `#` lines are comments:

| column  | meaning |
|---------|---------|
| id      | unique row name (`A_f0`, `gm_thd`, `pex_fu_tt`, ...) |
| block   | measurement block: `filter_A` `filter_B` `filter_C` `filter_base`, `sim_L` `sim_C` `sim_R` `sim_FDNC` `sim_FDNR`, `gm`, `integ`, `integ_pex` |
| kind    | `binding` (the specification's rows), `stretch` (measured, printed, gates nothing), `issue` (rows the project added beyond the specification's; they gate like binding where they have a bound) |
| figure  | what is measured, in words |
| key     | measurement name looked up in `meas.txt` |
| corners | comma list of corners of `corners.tsv`, or `all` (every corner there), or `mc` (Monte Carlo summary) |
| unit    | SI unit of value and bounds: A, Hz, S, V, V/rtHz, dB, deg, %, fraction, count, m2, 1 |
| specification | the specification's figure as text, or `-` |
| lo, hi  | bounds in SI units, `-` for none, or `hand:KEY*F` = F x KEY from the hand file |
| reason  | why the limit is what it is |

A row without bounds prints its value (`print`); it must still be measured.

**The specification column.** For a binding row it must be one of `<= N u`, `>= N u`, `== N u`,
`N u +/-T%` (u a prefixed unit such as `MHz`, `uA`, `mm2`, or `%` of a fraction). The checker
converts it to the row's unit and refuses the table unless each of the row's bounds equals the
specification's figure (to 1e-9 of it, the conversion's rounding): a binding limit never changes,
whatever a text allows, and no bound may be dropped or added. `tests/spec_text.tcl` also holds that
column, the bounds and the corners against `../shared/SPECIFICATION.md` itself.

## Frozen binding rows

From the first milestone on the binding rows never change again. Frozen are every
`kind = binding` row of `spec.tsv` (all columns: specification figure, limits, corners, reason, ...),
the whole corner table `corners.tsv` (the corners those rows name) and the `mc.tsv` settings
that define the binding Monte Carlo row (`corner`, `runs_full`, `filter_f0_tol`, `filter_q_lo`,
`filter_q_hi`, `filter_f0_ref`, `filter_bias`: value and reason). The frozen copy is
`tests/cases/frozen/{binding,corners,mc}.tsv`, written by

    tclsh tests/frozen_table.tcl gen

It was written once more when the table was restored to the specification as written (the
area at 0.04 mm2, the tuning and proof rows at every corner, the Monte Carlo at the nominal bias).

`tests/frozen_table.tcl` (part of `make selftest`) fails on any difference: a binding cell
edited (cells compare whitespace-trimmed), a binding row dropped, added or moved to another
kind, a corner line changed, added, dropped or reordered, a frozen Monte Carlo setting changed
or dropped. Comments and the stretch and issue rows stay free.

## The specification's own text

`tests/spec_text.tcl` (part of `make selftest`) reads the binding lines, the proof line, the corner
list and the CI paragraph of `../shared/SPECIFICATION.md` itself and fails unless the binding rows
of `spec.tsv` and of the frozen copy, `corners.tsv` and the Monte Carlo settings hold exactly the
figures, units and corners that text states (a missing or garbled specification line also fails).

## unmet.tsv

Columns `id`, `note`. Only gating rows (binding, issue) may stand on it; stretch rows never. For a listed row the
checker prints `unmet` instead of failing. Once a listed row is measured and
met at all its corners the checker fails with "met: take it off the unmet
list". A binding or issue row not on the list fails when it is missed or not
measured. No release is cut while the list holds a row.

## parts.tsv

Columns `id`, `status` (`built` or `unbuilt`), `evidence`, `what`, `specification` (the
specification's own words for the part), `note`. Evidence is one or more space-separated terms,
all of which `flow/check.tcl` must find:

| term | found when |
|------|------------|
| `row:ID`  | the gating row ID is measured and met at every corner the run held, and is not on the unmet list |
| `meas:ID` | the row ID is measured at every corner the run held (met or not: a schematic that simulates) |
| `file:PATH` | the repository file PATH exists and is not empty |
| `run:PATH`  | the file PATH exists under the run root: a marker that a check writes only when it passes |

A part marked `built` whose evidence is not all found fails the check; an `unbuilt` part whose
evidence is all found fails too ("mark it built"), so a part leaves the list only through its
evidence. An unbuilt part is printed on the unmet list with its note. A stretch row not measured
at a corner the run held is printed there as well (it gates nothing, but it is not built).
`tests/check_selftest.tcl` plants a part marked built without evidence, an unbuilt part with all
its evidence, a built part whose row is missed or unmeasured or whose file is gone, and a missing,
garbled or inconsistent table; each must fail. `tests/parts_text.tcl` holds the table against
`../shared/SPECIFICATION.md`: every `specification` cell is found verbatim there, every item of
the specification that is not a row (the cell, the rivals, first-release items 1, 2 and 5-8, the
milestone, the next release, the option, the proof's extracted-figures line and planted faults,
the CI paragraph's planted short) is quoted by a part, and every filter has each of its fourteen
layout parts with evidence on its own block; its planted cases are `tests/cases/partstext/`.

## Measurements

`run/<block>/<bench>/<corner>/meas.txt`, one `key value` per line (number,
SI units, `#` comments); Monte Carlo summaries under corner `mc`. A key must
come from exactly one bench of a block per corner. A meas.txt holds only what a second
measurement can hold (xcheck.tsv); settings and computed design values go beside it in
`design.txt` (or a bias search's `bias.txt`). The hand-sizing results that a bound may name
are `run/hand/hand/<typical corner>/meas.txt` (`fu_hand`, `G_hand`, `idd_hand`); its bias
`I0_hand` and the rest of the hand sizing are in `design.txt` there.

    tclsh flow/check.tcl ?-root DIR? ?-spec FILE? ?-unmet FILE?
    tclsh tests/check_selftest.tcl     # good tree + planted faults in tests/cases/check/

## corners.tsv, mc.tsv

`corners.tsv` is the one corner table: name, MOS section of `cornerMOSlv.lib`, MIM section
of `cornerCAP.lib`, VDD, temperature, and three flags: `ci` (run by `make test`), `pex` (the
extracted netlist is re-simulated there) and `typ` (the one typical corner). `mc.tsv` holds
the Monte Carlo settings: corner, runs (full and CI), first seed, and the yield windows
(integrator f_u, filter f0 and Q). `flow/spectab.tcl` reads both for every script;
`flow/specq.tcl` prints them for the Makefile; `tests/spec_consistency.tcl` holds every other
place that names a corner, a Monte Carlo setting or a limit against them (a place whose text it
cannot read fails), then runs its planted cases on copies of the repository
(`tests/cases/consistency/`).

## The cell as the filters drive it (gm_se_*, gm_bal_*)

bench/gm_se.sp (through flow/gmse.tcl, at every corner) drives the cell on inp alone with inn on the
common mode, as every filter drives its cells (rows `gm_se_*`), and with +/-v/2 on both inputs
(`gm_bal_*`), each amplitude until I(outp)'s fundamental moves by 0.25 % or less over 50 periods
(`gm_se_drift`, which fails a run that reaches its last period unsettled). Gating, driven on inp
alone: THD of I(outp) at 100 mV <= 1 % (`gm_se_thd100`), the input at 1 % THD >= 150 mV
(`gm_se_v1pct`), G at f0 under 100 mV within 5 % of the small-signal G (`gm_se_g100`), the supply
under 100 mV within 1.5x of its rest value (`gm_se_idd100`) and each of the four core gates' DC
within 10 mV of its rest value (`gm_se_dg3p100`, `_dg4p100`, `_dg3n100`, `_dg4n100`); the rest is
printed. The filters' own rows under signal: `base_idd_sig` holds the supply under the THD row's
50 mV in steady state to the specification's 200 uA at every 1.2 V corner, `base_gain_settle` the
gain at f0 there within 5 % of the small-signal gain, as `base_f0_shift` holds f0.

## The floating simulators

Rows `sim_<X>_*` hold the five simulators of blocks/sim_* (bench/sim_*.sp through flow/sim.tcl):
the specification's proof row `sim_<X>_zdev` (binding, every corner), the first milestone's
`_thd_sw`, `_zerr_sw`, `_osc`, the bias tuning's `_tune_rev` (issue, gating), the rest printed.
`zdev_db` is the worse of two readings over the decade: Z_tr = V(a)/I out of b with b held (the
floating element of the paper "Simple Topology of Tunable Floating Immittance Function Simulators
without External Resistor", Section 2.1) and Z_gnd = V(a)/I into a with b grounded: a floating
element's current in at a equals its current out at b. Each reading is printed beside it
(`_zdev_tr`, `_zdev_gnd`) with Z_flt, both terminals floating (`_zdev_flt`).
Their ideal element, cap units, DC hold and large-signal bench are `blocks/sims.tsv` (held against the
schematics by tests/spec_consistency.tcl); the Monte Carlo window of each is `<block>_val_f0_tol` in
mc.tsv (printed, not gated).

## xcheck.tsv

One row per key a bench writes: the second method that measures it again, and how close the
two must be (`rel`, `abs`, `band`). Checked by `flow/xcheck.tcl`. There is no kind that lets a
key pass unheld (a row of kind `skip` is a table error): a design value is held against its
transistor-level measurement (`KEY @meas RUNPATH KEY2` in xcheck.txt: KEY2 of the run
`block/bench/corner` under the run root, e.g. the hand sizing's `fu_hand` against
`integ/integ_ac/<typical corner>` `fu`), or it is not in meas.txt.

`tests/xcheck_selftest.tcl` holds the tolerances at their edges: for each kind of second value
that its good tree holds, one key 1.01 of the tolerance past it on either side (must fail) and 0.99
inside it (must pass), the same for every key at once, and the limiting device's tie, the Monte
Carlo yield window and one corner past while the others pass. Its cases are generated from this
table (`tests/cases/xcheck/edges.tsv`, `tclsh tests/xcheck_selftest.tcl gen`), so a tolerance
revision needs no edit.

## short.tsv

`make test` runs some benches in a short form (`SHORT=yes`; the simulators' settings are
`flow/sim.tcl` SHORT_FORM, which says what each keeps and cuts; the filters' THD bench, filt_thd,
runs the THD row's amplitude alone and judges it steady from period 200 over 3 pauses, against the
long form's four amplitudes from period 400 over 4 pauses: `flow/filt.tcl` SHORT_NMIN, SHORT_NSET). Its figures are written where the
long forms go, so `make check` judges the same rows with the same limits. `make` runs both, the
short form into `run/short/<block>/<bench>/<corner>/` (four levels down: neither checker reads it as
a result), and `make xcheck` runs `flow/short.tcl`, which holds every figure of each short run
against the long run of the same block, bench and corner. One row per bench and key: `rel` or
`abs` with a tolerance tight enough to catch a factor 2, a swapped edge or sense and a min for max,
or `makeonly` (tolerance `-`) for a key only the long form measures: the short form must not write
it, and `flow/check.tcl -short spec/short.tsv` (make test) prints its rows "make only (long form)"
where the short form ran, and fails any other row not measured. A long run with no short one, a
short figure missing, a key of the table neither form has, a key with no row, or a run whose
`form.txt` does not say its form fails. Each run folder's `form.txt` names its form and seconds;
`flow/short.tcl` prints each form's seconds per bench kind. `tests/short_selftest.tcl` holds every
tolerance just past and just inside on both sides (from this table), and
`tests/spec_consistency.tcl` holds the table against `xcheck.tsv` (every figure of its benches a
row, every row a figure) and against the binding rows (none left to make alone).

## Gate cases

`tests/cases/gates/<id>.tsv` holds, for every gating row and each of its bounds, a value just
past the bound (must fail) and one just inside (must pass) at each corner of the row. They are
generated (`tclsh tests/gates.tcl gen tests/cases/gates`); `tests/gates.tcl` fails when the
committed cases differ from a fresh generation, then runs them all through the checker.

## First milestone figures (run/m1_*)

`flow/milestone.tcl run FILTER CORNER` writes the hand analysis of filter A, B, C or base at a
corner into three folders: `run/m1_FILTER/hand/CORNER` (f0, Q, gain, -3 dB edges, output noise,
supply, oscillation flag, and for a stable filter THD at 50 mV, the 1 % THD input, DR and figure
of merit), `swing/` (each cell's input and each cap's voltage at f0 and both edges) and
`design/CORNER/design.txt` (knobs, caps, bias trim, tuning, area estimate, sensitivities, Monte
Carlo prediction: computed, not a meas.txt, so not an xcheck entry). The first two have second values from ngspice on the same model
(bench/m1_macro.sp; rows `hand/*` and `m1_*/swing/*` of xcheck.tsv). These are predictions, not
the filters' measurements: no spec row reads them (the filters' own rows read blocks
filter_A ... filter_base, of which only filter_base is built). The cell at the baseline's mirror ratios (blocks/filters.tsv: nbias for G1 and G2, qbias
for the input and damping cells) is measured as blocks `gm_n` and `gm_q` by the gm benches
(`bench.tcl -bias`).

## The band-pass filters (so far the baseline)

Rows `base_*` hold blocks/filter_base through the benches every filter shares (bench/filt_*.sp,
flow/filt.tcl, blocks/filters.tsv): the specification's binding rows, then the rows the project
added, most of them printed at every corner (response, noise, PSRR, the tuning search's points, the
steady-state THD curve, DR and figure of merit, the Monte Carlo's other readings and spreads) and a
few gating: `base_dc_off` and `base_mc_dc_off` (each filter node within 20 mV of vcm), `base_rdc`
(each node's DC resistance to ground below 100 kOhm: a node with no DC path but the cells' output
conductance fails it), `base_tune_rev` (f0 rises with the reference current), `base_f0_shift` (f0
after the 50 mV burst within 5 % of the small-signal one), `base_osc` (no growing ring at the
nominal bias and the sweep's ends), `base_thd_drift` (every large-signal figure read in steady
state: the output amplitude moves 0.25 % or less over the last 50 periods) and `base_vnoise_grid`
(the noise integrals move 0.5 % or less when their grid is doubled).

How the binding rows are read:
- `base_thd`: the worse of the THD over the 12th period and the steady-state THD (bench/filt_thd.sp
  runs each amplitude until the output amplitude settles, at least 400 periods).
- `base_fmin_tune`, `base_fmax_tune`: at every corner, counting only sweep points within the supply
  row (`base_idd`) and the cell's headroom row (`gm_headroom`); headroom leaves out dummies,
  pseudo-resistors and diode-connected transistors (flow/bench.tcl).
- `base_mc_yield`, `base_mc_osc`: every run at the block's nominal reference current
  (spec/mc.tsv `filter_bias`), f0 within +/-15 % of 2.2 MHz (`filter_f0_ref`), the kick at that
  bias. Printed beside them: the yield about the corner's own no-mismatch f0 (`base_mc_own`) and at
  the bias filt_tune's search finds for 2.2 MHz at the corner (`base_mc_trim`, `base_mc_osc_trim`),
  which a per-die trim would give; no trim exists yet (the f0 bias DAC is the next release's).

The Monte Carlo summary `run/<block>/filt_mc/mc` carries its own second values (each run's rings and
loop gain), which flow/xcheck.tcl holds like any run's.
