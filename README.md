# ungyre

Resistor-less, bias-tunable gm-C band-pass filters on IHP SG13G2 (1.2 V CMOS) for the
2.2 MHz IF of an OOK wake-up receiver. The user's specification is `../shared/SPECIFICATION.md`
(its papers in `../shared/refs/`, cited here by title and section). Its binding table lives in
`spec/spec.tsv`, every binding limit equal to the specification's figure (`flow/check.tcl` refuses
any other, and `tests/spec_text.tcl` holds the table against the specification's own text);
`spec/unmet.tsv` lists the gating rows not yet met, with the measured figure and the cause;
`spec/parts.tsv` the specification's parts that are not rows (each filter's layout, sign-off and
planted faults, the ranking, the hand-over, the next release, the option), each with the evidence
that proves it built. `make check` prints one unmet list: those rows, the parts not built and the
stretch rows not measured (spec/README.md).

**First milestone (docs/milestone1.md):** hand analysis of the three rivals and the baseline
with the measured cell. `flow/milestone.tcl` draws each filter with the
cell's measured model (G, excess phase, port admittances, noise, supply, a polynomial fitted
to its harmonics), trims its caps at the typical corner and predicts f0, Q, swings, THD, noise,
DR, figure of merit, stability, sensitivities, the corner spread with the bias that brings f0
back, and the Monte Carlo spread; ngspice runs the same models (`bench/m1_macro.sp`) for the
second values. The binding rows are frozen in `tests/cases/frozen/` (`tests/frozen_table.tcl`).

**The five floating immittance simulators (docs/simulators.md)** of the paper "Simple Topology of
Tunable Floating Immittance Function Simulators without External Resistor" (Section 2.2, its
Figures 3-7) are built in transistors with the cell: `blocks/sim_R`, `sim_L`, `sim_C`,
`sim_FDNC`, `sim_FDNR` (xschem, one reference-current pin mirrored inside to every cell; their
ideal elements and bench settings in `blocks/sims.tsv`). One deck per bench kind serves all five
(`bench/sim_*.sp` through `flow/sim.tcl`): impedance against the ideal over four decades, floating
and grounded, the kicked ring with both terminals held, bias tuning, the first milestone's swing,
the paper's transient and a Monte Carlo of each element value. The specification's 1 dB row holds
the worse of Z_tr (V(a) over the current out of b, b held) and Z_gnd (into a, b grounded) over the
decade about f0 at every corner: only R meets it (0.45-0.83 dB); L (13-22 dB), C (4.9-7.3 dB) and
the FDNC (13-22 dB) miss it through the 0.4 pF cell input at each terminal, the FDNR (22-34 dB) also
because it oscillates with its terminals held. They stand on the unmet list with the measured
figure and the cause (each block's README; make, run/sim_<X>/sim_z/<corner>).

**The baseline in transistors (blocks/filter_base, docs/filter_base_datasheet.md):** the
two-integrator gm-C biquad of the first milestone, the first filter built: G1 and G2 at 0.52 of the
cell's nominal bias, Gi and Gq at 0.097 of it, unit cap_cmim arrays to vss, one reference-current pin
mirrored inside through a cascoded NMOS reference. One deck per bench kind serves every filter of
`blocks/filters.tsv` (`bench/filt_*.sp` through `flow/filt.tcl`): the response, noise, PSRR, f0 at
1.2 and 1.08 V and every node's DC path (`filt_ac`), bias tuning 0.4x-3x with a search for 1.6, 2.2
and 3.0 MHz (`filt_tune`), THD against the input at f0 in steady state with the 1 % point, DR at the
measured output and figure of merit, f0 after the 50 mV burst, the gain there over the small-signal
gain and the level-shifters' margins at the signal's peaks (`filt_thd`: each amplitude runs until
the output amplitude settles, at least 400 periods), kicks at three biases with the loop gain as
second method (`filt_osc`) and mismatch at the nominal bias with the trimmed reading beside it
(`filt_mc`). It meets every binding row but the area at schematic level: f0 2.316 MHz and Q 4.04 at
tt_1v2, supply, THD, tuning 1.6-3.0 MHz within the supply and headroom limits at all six corners,
and the Monte Carlo at ss 1.08 V (make, run/filter_base/<bench>/<corner>; the Monte Carlo 40 of 40 runs in the window, f0 sigma 2.5 %, run/filter_base/filt_mc/mc); the area is not
laid out (the pre-layout estimate from make datasheet's flow/filtdoc.tcl is over 0.04 mm2). Under
its 50 mV input in steady state it also holds f0 within 0.9 % and the gain within 1.5 % of their
small-signal values (base_f0_shift, base_gain_settle) and draws 32.6-32.9 uA at 1.2 V (base_idd_sig,
<= 200 uA): the cell's pseudo-resistors no longer rectify the signal (below). The cell's bias no
longer follows the supply through its first copy (cells/gm/README.md, "The supply"); f0 still moves
about 6 % from 1.2 to 1.08 V, and the cell's supply rows (2 %) stand on the unmet list with the
trade-off that set them. The numbers are in the datasheet and on the unmet list.
`flow/filtdoc.tcl` writes the filter's datasheet, holds
the first milestone's model against the transistors figure by figure (the causes of the misses over
10 % in `blocks/filter_base/model.tsv`) and writes docs/ranking.md, the four filters on the
specification's rows.

**The rivals in transistors (blocks/filter_A, filter_B, filter_C):** A (series RLC of floating L, C
and R), B (floating R, floating FDNC, grounded L) and C (floating FDNR, floating R, grounded cap),
drawn flat from the simulators' cells with the baseline's reference mirror, each with the repair
its README explains (A: a damping cell on the floating C's node y; B: two cells' second outputs
put into the filter; C: a damping cell as the FDNR terminals' DC path and its G3 doubled). On their
branches' runs (`make` in each branch's worktree, the same decks) each is stable at six corners,
both tuning ends and 40 Monte Carlo runs, and meets f0, Q, supply, tuning and the Monte Carlo rows;
THD misses on all three (A 2.8-8.1 %, B 1.06 % at ff_1v2, C 10.7-12.9 %). Main's `make` does not
run them yet: the benches' second values (the kicked ring at out) do not hold on these topologies
(blocks/filters.tsv keeps their rows as comments), so their rows stand on the unmet list with the
branch's figures. `make test` runs the filters blocks/filters.tsv marks `ci yes`; a filter marked
`ci no` would be run by `make` alone, and make test's check would name it as not judged.

Built so far: the shared cell `gm` and `integ` (one gm driving a MIM cap array). `gm` is a
balanced class-AB transconductor: two of the specification's four-transistor cores on one shared
source node, with two outputs (`I(outp) = -I(outn) = G (V(inp) - V(inn))`), capacitive
attenuation at the core gates for linear range, pseudo-resistors whose gates are bootstrapped so
that they do not rectify the signal, and cascoded output mirrors; 1 % THD at 189-199 mV peak
differential after 11 periods (make, run/gm/gm_dr/<corner>), CMRR 53-55 dB (make,
run/gm/gm_ac/<corner>). Driven as every filter drives it, on one input with the other on vcm, in
steady state (bench/gm_se.sp): 1 % THD at 183-227 mV, its gates' DC within 1.7 mV, G within 0.4 %
and the supply within 1.03x of their values at rest at 100 mV (make, run/gm/gm_se/<corner>; before
the bootstraps, at the make test corners: 86-113 mV, 26-29 mV, +12 %, 1.2x, sizing runs listed in
cells/gm/README.md)
(cells/gm/README.md, docs/gm_datasheet.md; the candidates it was chosen from:
docs/gm_candidates.md). Both go through the full path:
schematic, benches over corners and mismatch, the check against the table, Magic layout,
KLayout DRC (antenna rules on) and LVS, a guard-ring check, a metal-only connectivity and
finger check, Magic RC extraction (its pins asserted, netgen LVS of the very netlist
re-simulated) and re-simulation. Every step has planted faults that must be caught: patches that the tests apply to a copy of
the repository (`tests/faults/faults.tsv`, `tests/faults/README.md`),
every figure is measured a second way (`make xcheck`), every gate of the table is tested
just past its limit (`tests/gates.tcl`), and every kind of second value that the xcheck
self-test's run tree holds at 1.01 and 0.99 of its tolerance on both sides
(`tests/xcheck_selftest.tcl`, tests/cases/xcheck/README.md).

## The two commands

    make        # the whole flow with reports (six corners, Monte Carlo of 40, the gm
                # candidates, docs/)
    make test   # the CI subset (tt_1v2, ss_1v08, ff_1v2, Monte Carlo of 10), the
                # candidates at tt_1v2 and the milestone's analysis; .ci/run calls it

Use `make -j$(nproc)`: every bench has a run folder of its own, and each ngspice run uses
one thread. `make help` lists the other targets (`mc`, `sim`, `sims`, `filters`, `signoff`, `pex`, `faults`,
`candidates`, `milestone`, `milestone-doc`, `check`, `xcheck`, `datasheet`, `selftest`, `runtests`).
The longest single runs are the gm candidates' 400-period settling and the filter's steady-state
THD. `make test` runs the short forms: three corners, Monte Carlo of 10, 40 periods for the
candidates and the cell's drift bench (run/param/ keeps each length, so `make` after `make test`
runs the long forms again). The filter's THD runs to steady state in both forms (bench/filt_thd.sp:
the output's fundamental and its THD must hold still over the last pauses, which an undershoot
cannot pass; an amplitude unsettled at nmax fails the bench); `make test` runs the THD row's
amplitude alone from period 200 (`-form short`, flow/filt.tcl SHORT_NMIN), `make` the curve of four
amplitudes from period 400 and the short form beside it, whose figures `make xcheck` holds against
the long ones (spec/short.tsv; the curve, the 1 % input and the dynamic range are `make`'s alone,
and make test's check prints their rows "make only (long form)"). The simulators' sim_z,
sim_tune and sim_osc run short forms in `make test` too (`SHORT=yes`, flow/sim.tcl SHORT_FORM: the
.tran second values of sim_z at f0 and the decade's worst points only, of sim_tune at the sweep's
ends; sim_osc over 4 us, its ring_db left to `make`), every figure `make test` judges the long
form's; `make` runs both, the short ones under run/short/, and `make xcheck` holds each short figure
against the long one (flow/short.tcl, spec/short.tsv). On this machine, CPU over the CI corners:
sim_z 480 s long, 151 s short; sim_tune 326 s, 187 s; sim_osc 262 s, 90 s; sim_sw (not shortened)
82 s: the simulators' 1151 s down to 510 s (44 %); every short figure equal to the long one's at
all six corners (both forms run by flow/sim.tcl at the six corners, three at a time).
Times measured (they differ by machine):
- `make -j8` on 8 cores, from an empty run/ to the cross-check: 16 minutes, 115 CPU-minutes (the
  full run made for commit f3de169); the filter's THD about 4.5 minutes a corner. On `.ci/run` with
  2 cores (`taskset -c 0,1`, empty HOME), a clean clone of commit 970e3ef: 19.1 minutes (36.7
  CPU-minutes).
- On a slower machine (the filter's THD 6.3-6.7 minutes a corner there): `make -j6` on 6 cores
  (`taskset -c 2-7`) from an empty run/ through the self-tests: 34 minutes (the run whose results
  commit d3e1138's docs hold); `.ci/run` on 2 cores (`taskset -c 0,1`, empty HOME), a clean clone of commit
  d3e1138: 42.5 minutes, within the 60 minutes `.ci/run` may take.
- On the machine of commit b3874f4 (the filter's THD about 7 minutes a corner with other jobs on the
  other cores): `make -k -j6` on 6 cores (`taskset -c 2-7`) from a run/ of the previous design: 27
  minutes, 157 CPU-minutes (the run whose results that commit's docs hold); `.ci/run` on 2 cores
  (`taskset -c 0,1`, empty HOME), a clean clone of commit b3874f4: 30.1 minutes (57.6 CPU-minutes),
  with two other `.ci/run` on four of the other cores.
- On the machine of commit 84b6870 (the cell's pseudo-resistors bootstrapped; 8 cores): `make -k -j6 sim
  mc signoff pex faults candidates` from a run/ of the previous design: 27.7 minutes, 141 CPU-minutes
  (the run whose results that commit's docs hold, then `make milestone-doc datasheet`); `.ci/run` on 2
  cores (`taskset -c 0,1`, HOME unset), a clean clone of commit 4bf74bc: 31.9 minutes.
- On the machine of commit fb26609 (short forms in `make test`, self-tests beside the benches;
  8 cores): `make -j8` from a clean clone (`taskset -c 2-7`, HOME unset), green in 2002 s (33.4
  minutes, 185 CPU-minutes in make's process tree; docs/short_forms.md holds its short-against-long
  comparison); `.ci/run` on 2 cores (`taskset -c 0,1`, HOME unset), a clean clone of fb26609: green
  in 1107 s (18.5 minutes, 36.0 CPU-minutes; its table in docs/budget.md), with that `make -j8` on
  the other six cores; `make -j8 test` from a clean clone of commit 43d75b8 on 2 cores (`taskset
  -c 0,1`, HOME unset, the same make on the other cores): green in 1204 s (20.1 minutes).
Corners, Monte Carlo settings and
the extraction corners come from `spec/corners.tsv` and `spec/mc.tsv`, never from the
Makefile (`tests/spec_consistency.tcl` holds every other use against them).

What they print:
- one line per bench (`bench integ/integ_ac/tt_1v2: 5 figures in 0.2 s`) and Monte Carlo
  progress and yield;
- `DRC good: 0 violations (deck verdict pass, antenna rules on, ...)`, `LVS good: match`,
  `RING good: ok`, `CONN good: ok ...` (metal-only supply and finger check), `PEX good: ...`,
  `PINS good: ok (vdd vss vin vcm out iref)`, `NETGEN good: match`;
- one `FAULT <name>: caught by <checks> (still passes <checks>)` line per planted fault (or
  `FAULT <name>: just inside, passes <checks>` for a case that must pass), and the fault
  harness's own cases (`ok   harness null_comment: FAULT null_comment: NOT CAUGHT by ring`);
- the self-tests: `gates: N rows, M cases, all caught`, `badinput: ...`, `spec-consistency:`;
- under `make test`, `check: corners not judged: ... (not in -corners: ...)` and, when
  blocks/filters.tsv marks a filter `ci no`, `check: blocks not judged: ... (-unrun: ...)`: make
  test does not run that filter's benches and its rows are judged by `make` alone (each such
  filter's benches take tens of CPU-minutes a corner, the THD in steady state most); the checker's table
  per corner (measured, limit, the specification's figure, verdict), then the one unmet list,
  `UNMET (N in all: R rows, P parts not built, S stretch rows not measured)`, then the parts
  built (`BUILT`), then `check: N passed, M failed`, then the listed misses
  (`MISSES (N listed: C failing cases, F findings; misses.tsv)`: self-made test cases that fail,
  kept in with their reason, and what a check's author found in a file they could not change;
  tests/misses.tsv, printed by `tests/misses.tcl`, never failing the run unless a listed case
  now passes: "passes: take it off");
- the self-tests of the checkers: every min and max the flow judges or reports on planted inputs
  in both orders, each shown to fail on its swap (`minmax: N passed`), the extraction and its
  re-simulation twice on the same GDS (`pex_repeat:`: the same devices and per-net parasitics,
  the same figures to the datasheet's 4 digits; Magic names sub-nodes and orders elements
  differently run to run);
- one `xcheck <block>/<bench> KEY CORNER: a vs b (...) ok` line per figure, one `xcheck: row KEY
  held nothing here: <why>` per table row the run tree did not use, then
  `xcheck: N ok, 0 failed`.

A machine without the kit prints `nokit` and fails.

## The CPU budget

`make test` and `make` end with one table of where the CPU went, from the run's own timing:
each timed recipe line (`$(TIMED)` in the Makefile: `flow/timed.sh`, CPU = user + system of
the command's process tree from bash's `times`, wall = its elapsed time) and each sign-off step
of `flow/layout.tcl` (`/proc/self/stat`, its children waited for) writes one record in
`run/budget/rec/`; `flow/budget.tcl` reads those since the run's stamp (`run/budget/stamp`,
written at the start) and prints CPU and wall seconds per bench kind x block summed over its
corners (`filt_thd x filter_base`, with the corner count), per sign-off step x block (build, drc,
lvs, ring, conn, area, roundtrip, pex, netgen of `integ`, with its variants), per planted fault,
per self-test line (`selftest: gates`, `runtests: pex_repeat`), check and xcheck, each section's
subtotal, the total and the largest row; then the CPU of make's whole process tree and the part
in no record (make itself, its `$(shell)` calls, `kit`, `touch`). A recursive `$(MAKE)` line is
not timed, and a command timed inside a timed one writes no record of its own (its outer record
counts it), so nothing is counted twice; the records adding up to more than make's tree fail the
table. So do a record that does not read, a command that started and wrote none (killed), and a
run without records. `tclsh flow/budget.tcl` prints the table again, also after a failed run
(its failed commands marked). The cases: `tests/budget_selftest.tcl` (`make selftest`) on
`tests/cases/budget/`.

The table of the `.ci/run` of commit fb26609 (a clean clone, `taskset -c 0,1`, HOME unset: green
in 1107 s, 18.5 minutes) is in `docs/budget.md`, whole; its sections (CPU seconds over the three CI
corners, the records of that run's `run/budget/`):

| section | CPU s | largest rows |
|---|---|---|
| benches (171 runs) | 1502 | gm_se x gm 205, filt_thd x filter_base 137, filt_tune x filter_base 76, sim_sw x sim_C 60, sim_tune x sim_C 59, sim_z x sim_C 58, filt_mc x filter_base 48 |
| sign-off steps of integ (12 runs) | 25 | drc 18, lvs 4 |
| planted faults (27) | 487 | island 32, cap_quarter 30, ring_tie_cut 29; most 21-24 each (each builds and signs off its copy) |
| self-tests, checks, runtests | 147 | xcheck_selftest 57, spec_consistency 35, pex_repeat 16 |
| total | 2162 (36.0 CPU-minutes) | 2165 in make's process tree, 1106 s elapsed: the two cores 98 % busy |

The baseline filter's benches at the three CI corners: filt_thd 137 s (978 s before its short
form), filt_tune 76 s, filt_ac 37 s, filt_osc 29 s: 279 s, within the 300 s this issue set; its
Monte Carlo of 10 48 s more, and its milestone analysis (hand x m1_base) 17 s.

What comes, projected from these rows (a projection, not a run; the scalings are assumptions):
- One more filter of the baseline's size in `make test`: benches 279 s, Monte Carlo 48 s, milestone
  17 s. A rival has six to eight cells against the baseline's four: about 1.5 to 2 times that,
  520-690 s.
- One more laid-out block: integ's sign-off costs 25 s, its extraction and re-simulation (integ_pex
  at three corners) 20 s, and its 27 planted faults 487 s, so the faults are 90 % of a layout's
  CPU. A whole filter (up to the specification's 0.04 mm2, about 2.2 times integ's 0.0186 mm2) would
  cost about 55 s of sign-off, 280 s to re-simulate its four benches on the extraction at three
  corners, and about 1070 s of faults if every fault runs the whole sign-off on it: about 1400 s.
- Four filters and six laid-out blocks (integ, the cell, the four filters) on 2 cores: today's
  2162 s, plus the three rivals' benches (about 1560 s), the cell's layout (about 530 s) and four
  filter layouts (about 5600 s): about 9900 CPU-seconds, 83 minutes on 2 cores, over the 60 minutes
  `.ci/run` may take. The planted faults would be 5300 s of it. Each already runs only the checks its row
  names (tests/fault.tcl), and the kit's DRC deck over the whole copy is most of each; the next
  saving is there (DRC of a fault's copy over a window about its change, not built here), then
  the filters' re-simulation on their extraction in short forms.

## Set-up

- The kit: `$PDK_ROOT/ihp-sg13g2` (the recipes export `PDK=ihp-sg13g2` themselves).
  `$PYTHON_EXE` must have the klayout module; `.ci/run` falls back to `python3` and installs
  the module from PyPI when it is missing. `.ci/run` installs the Debian packages it uses
  (tcl, make, git, patch, gnuplot-nox) when missing and names any EDA tool missing from PATH.
- HOME may be empty, missing or unset: the flow then gives the tools one in `run/home`.
  xschem (which fails without one, and writes ~/.xschem) always runs with a HOME of its own in
  the netlist's staging folder (`run/netlist/stage/home`), so netlists made side by side share no file.
- Tools used, with the versions on this machine: ngspice 45, xschem 3.4.7 (the specification
  names 3.4), Magic 8.3.629, KLayout 0.30.8, netgen 1.5.321, tclsh 8.6.16. `make datasheet`, `make milestone-doc` and
  `make runtests` (part of `make` and `make test`: the report generators' own cases draw
  plots) also need gnuplot (`apt-get install gnuplot-nox`); each installs it when it is
  missing and apt-get is there.
- Nothing is downloaded. GDS, waveforms, extraction output and logs stay in `run/`, which
  is not committed.

## Layout of the tree

    Makefile            make | make test | make mc | make help
    spec/               spec.tsv (the specification's figure, limit, reason), unmet.tsv, parts.tsv, corners.tsv,
                        mc.tsv (Monte Carlo settings), xcheck.tsv (second methods), README
    cells/gm/           gm.sch, gm.sym, README (what was added to the core and why, the
                        candidates' table); candidates/ (the candidates as SPICE, their list)
    blocks/integ/       integ.sch, integ.sym, integ_layout.tcl (Magic), README
    blocks/sim_*/       the five floating simulators: .sch, .sym, README; blocks/sims.tsv their
                        ideal elements and bench settings
    blocks/filter_base/ the baseline biquad: .sch, .sym, README, model.tsv (the model's misses);
                        blocks/filters.tsv the filters' bench settings (loop-gain probe, low-bias cells)
    bench/              ngspice decks with their control scripts, one per bench kind
                        (m1_macro.sp: the template the milestone fills with a filter model)
    flow/               tclsh: netlist, bench, hand, milestone (+ milestone_doc, mna: the nodal
                        solver), mc, dr (dynamic range), cand (candidates), sim (the simulators'
                        benches and second values) and simdoc (docs/simulators.md),
                        layout, drc, lvs, lvs_netgen, extract, pinorder, check, xcheck,
                        dft (the one DFT), datasheet and sheet (its tables), filt (the filters'
                        benches and second values) and filtdoc (their datasheets, the ranking),
                        spectab/specq (spec/ readers), budget (the CPU table) and timed.sh (its recorder);
                        ringcheck.py, conncheck.py (KLayout Python)
    tests/              self-tests (checker, gates, flow, bad input, xcheck, spec consistency,
                        the table against the specification's text, frozen table, DRC
                        verdicts, the sign-off checkers' own cases, datasheet, the report
                        generators on a run lacking a file) and their
                        cases in tests/cases/; tests/faults/ the planted faults as patches
                        (faults.tsv, the one list) and fault.tcl, the harness that applies
                        them to a copy
    docs/               gm and integ datasheets with plots, the gm candidates, hand sizing,
                        milestone1.md (the four filters' hand analysis, the verdict, the table)
