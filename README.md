# ungyre

Resistor-less, bias-tunable gm-C band-pass filters on IHP SG13G2 (1.2 V CMOS) for the
2.2 MHz IF of an OOK wake-up receiver. The user's brief is `../shared/BRIEF.md`. Its
specification table lives in `spec/spec.tsv`, and `spec/unmet.tsv` lists the rows not yet met.

Built so far: the shared cell `gm` (the four-transistor class-AB transconductor) and `integ`
(one gm driving a MIM cap array). Both go through the full path: schematic, benches over
corners and mismatch, the check against the table, Magic layout, KLayout DRC and LVS, a
guard-ring check, Magic RC extraction and re-simulation. Every step also has a planted fault
that must be caught.

## The two commands

    make        # the whole flow with reports (six corners, Monte Carlo of 40, docs/)
    make test   # the CI subset (tt_1v2, ss_1v08, ff_1v2, Monte Carlo of 10); .ci/run calls it

Use `make -j$(nproc)`: every bench has a run folder of its own, and each ngspice run uses
one thread. `make help` lists the other targets (`mc`, `sim`, `signoff`, `pex`, `faults`,
`check`, `datasheet`).

What they print:
- one line per bench (`bench integ/integ_ac/tt_1v2: 5 figures in 0.2 s`) and Monte Carlo
  progress and yield;
- `DRC good: 0 violations`, `LVS good: match`, `RING good: ok`, `CONN good: ok ...` (metal-only
  supply and finger check), `PEX good: ...`;
- one `FAULT <name>: caught by <check>` line per planted fault;
- the checker's table per corner (measured, limit, brief's figure, verdict), then the
  `UNMET (N rows)` list, then `check: N passed, M failed`.

A machine without the kit prints `nokit` and fails.

## Set-up

- The kit: `$PDK_ROOT/ihp-sg13g2` (the recipes export `PDK=ihp-sg13g2` themselves).
  `$PYTHON_EXE` must have the klayout module; `.ci/run` falls back to `python3`.
- Tools used, with the versions on this machine: ngspice 45, xschem 3.4.7 (the brief names
  3.4), Magic 8.3.629, KLayout 0.30.8, tclsh 8.6.16. `make datasheet` also needs gnuplot
  (`apt-get install gnuplot-nox`); `make` installs it when it is missing and apt-get is
  there, and `make test` does not need it.
- Nothing is downloaded. GDS, waveforms, extraction output and logs stay in `run/`, which
  is not committed.

## Layout of the tree

    Makefile            make | make test | make mc | make help
    spec/               spec.tsv (brief figure, limit, reason), unmet.tsv, README
    cells/gm/           gm.sch, gm.sym, README (what was added to the core and why)
    blocks/integ/       integ.sch, integ.sym, integ_layout.tcl (Magic), README
    bench/              ngspice decks with their control scripts, one per bench kind
    flow/               tclsh: netlist, bench, hand, mc, layout, drc, lvs, lvs_netgen, extract,
                        pinorder, fault, check, xcheck, datasheet, spectab/specq (spec/ readers);
                        ringcheck.py, conncheck.py (KLayout Python)
    tests/              check_selftest.tcl and its cases in tests/cases/
    docs/               integ datasheet with plots, hand sizing
