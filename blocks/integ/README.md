# integ: gm-C integrator

One `gm` (cells/gm: balanced class-AB cell, 75 MOS and 12 cap_cmim: CC3, CP3, CC4 14u x 14u,
CP4 15.5u x 15.5u, the bootstraps CB3 8.2u x 8.2u and CB4 5.5u x 5.5u, each P and N) driving
4 unit `cap_cmim` (22u x 22u) from `out` to `vss`: f_u = G/(2 pi C).
Pins `vdd vss vin vcm out iref` (gm: inp = vin, inn = vcm, outp = out, outn = vcm). `vcm`
must be a low-impedance common-mode reference: it takes the cell's complementary output.

- Sizing: `flow/hand.tcl` picks iref = 0.5 uA from the 200 uA filter budget (seven cells in
  the largest rival) and the cap count from G_hand (docs/hand_sizing.md).
- Benches: `bench/integ_ac.sp` (f_u, phase at f_u, gain over loss at f_u = G(f_u)/gout,
  supply current; a 1 GH bench inductor holds the output DC), `bench/integ_mc.sp` (mismatch
  Monte Carlo). Each leaves its results in run/integ/<bench>/<corner>/ (the Monte Carlo's summary in
  run/integ/integ_mc/mc/; `make`: six corners and 40 runs, `make test`: three corners and 10), and
  docs/integ_datasheet.md names each row's run folder. The Bode plot there (make,
  run/integ/integ_ac/tt_1v2/bode.dat) shows a step below a few kHz: there the gate
  pseudo-resistors bypass the cell's attenuators and G is about 2.6 times larger (the cell's DC
  slope over its G at 2.2 MHz, 2.63 in make's run/cand/att/gm_cand/tt_1v2).
- Layout: `integ_layout.tcl` (Magic), sign-off through `flow/layout.tcl`, planted faults as
  patches on a copy through `tests/fault.tcl`; extraction and re-simulation as block `integ_pex`. Magic names an extracted net's sub-nodes and
  orders the elements differently from run to run (the same devices and per-net parasitics), which
  moves the re-simulated a0 by about 0.0005 dB; `tests/pex_repeat.tcl` (make runtests) extracts and
  re-simulates twice and holds every figure to the datasheet's 4 digits. Two clean runs once wrote
  pex_a0 0.01 dB apart: gout was then a DC slope over +/-1 mV, within the DC solution's tolerance
  (bench/integ_ac.sp now takes +/-25 mV). The LVS
  reference is the netlist xschem makes (`run/netlist/integ_lvs.spice`).
- Layout plan (170.26 x 109.11 um = 0.01858 mm2 inside its vss p-tap ring, as the area step reads
  the built layout: make signoff, run/integ/layout/good/area.out, row integ_area; 0.01736 mm2
  before the bootstrap caps: the row of 12 caps is now wider than the device rows, the 15.5u CP4
  set its height, and the Metal4 channel above it went from 4 to 8 tracks, the bootstraps' nets
  joining vss, vin and vcm there and bn running from its spine at x 45 to CB4N at the right
  end): at the bottom the
  4 integrating units on one Metal5 sheet (vss), their TopMetal1 plates on a TopMetal1 bar
  to the `out` spine at the right; above them the 12 small caps in one row, each its own size,
  bottom-aligned (g3 dividers left, g4 dividers right, P and N halves mirrored; the bootstraps
  CB3P, CB3N, CB4P between them and CB4N at the right end, each below its r3/r4 spine) with
  TopMetal1 (top plate) and Metal5 (bottom plate) tabs into a Metal4 channel;
  then 5 device rows: NMOS bias (the stacked reference MBC0/MB0, MB1 under its cascode MBC1,
  MCB2-4, the sinks MB4, MQ4/MPR4), NMOS core (M1, M3, M7/M8, MS3, MC8), PMOS core (M2 in wells on
  vin/vcm; M4 in the x well with an n-tap between its pairs, as KLayout rule LU.a wants P+ active
  within 20 um of its well tie; MS4), PMOS mirrors (M5/M6, MQ3, MC6), PMOS bias (MPR3, MB2, MCB1,
  MB3, MCB5/6). Matched groups are drawn P A, N A, N B, P B (M5/M6
  and M7/M8 interleaved common-centroid) with the schematic's dummies MDN1, MDP2, MDP5, MDN7
  at the group ends. Each net has one Metal3 spine; between rows Metal2 channels whose
  tracks are packed per channel. The quasi-floating gates g3p/g4p/g3n/g4n and the bootstrapped
  pseudo-resistor gates r3p/r3n/r4p/r4n keep 2.1 um of clearance to other spines: every fF on
  g moves the CC/CP divider, hence G; every fF on r lowers the CB bootstrap ratio. Their
  extracted capacitance, all C elements on the net summed (make pex,
  run/integ/layout/good/integ_pex.spice): r3p 67 fF, r3n 73 fF, r4p 36 fF, r4n 50 fF (of
  which r3p-r3n 8.3 fF, mostly their side-by-side Metal2 tracks from MPR3P/MPR3N's gates at
  the left of the PMOS bias row); g3p 33 fF, g3n 51 fF, g4p 66 fF, g4n 71 fF; most of each
  to vss.
- Sign-off of the layout: KLayout DRC with antenna rules (`flow/drc.tcl`), KLayout LVS
  (`flow/lvs.tcl`, which also holds the netlist's `.subckt` pin order against the symbol's), the guard-ring check (`flow/ringcheck.py`), the metal-only supply and
  finger check (`flow/conncheck.py`: every tap and every source the schematic ties to a rail
  reaches its pin through metal, every device has the schematic's gate count and width per
  finger), the extraction's pin order (`flow/pinorder.tcl`) and netgen LVS of the
  re-simulated netlist (`flow/lvs_netgen.tcl`). Planted faults: `tests/faults/faults.tsv` (patches, tests/faults/README.md). Their
  verdicts: run/integ/layout/good/*.out (`make signoff`, `make pex`) and
  run/faults/<fault>/fault.out (`make faults`), listed in docs/integ_datasheet.md.
