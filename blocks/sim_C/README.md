# sim_C: floating capacitor ("Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.2, Figure 4)

`C = G1 G3 C1/(G2 G4)`. Cell C1 reads `a - b` into the cap-less node `y`; C2 integrates `y` on node
`xc` (CM1: one 22u x 22u unit, 0.73 pF, plus ports: 1.18 pF at tt_1v2, make,
run/sim_C/sim_z/tt_1v2); C4 returns `xc` to `y` inverted (a gyrator); C3 reads `y` and returns
G3 V(y) from `a` to `b`. With equal cells C = C_xc. Pins
`vdd vss a b vcm iref`.

- **Sizing**: rival A's floating C at the milestone's ideal value (C0/Q, one unit).
- **Added: damping cell CD** (a gm wired as a conductance from `y` to `vcm`, at half the bias, its own
  mirror copy MP5 at half width). Without it the gyrator on `y` rings up: `y` carries two cell
  inputs (~0.85 pF; 0.39-0.46 pF each, make, run/gm/gm_port/<corner>), the cells' excess phase
  undamps the loop ("Simple Topology of Tunable Floating Immittance Function Simulators without
  External Resistor", Section 2.3, equation 15 with y_C = s C_y, and the first milestone). At half
  the bias the element is stable at every corner (make, run/sim_C/sim_osc/<corner>); no lower bias of
  the damping cell is run by the flow. Price: R = g_y/G^2 in series with C, 22-28 deg of phase at f0
  (make, run/sim_C/sim_z/<corner>), and one more cell's supply.
- **Newton start**: `y` and `xc` get a start at the common mode (blocks/sims.tsv `start`): with the
  damping cell at another bias than the nominal start assumes, ngspice otherwise fell back on gmin
  stepping.
- **Bias**: as sim_R; a common `iref` does not tune C (G1 G3/(G2 G4) stays 1): span 1.60 from 0.4x
  to 3x at tt_1v2 (1.50-1.75 over the corners; make, run/sim_C/sim_tune/<corner>), all of it from the
  y resonance moving with G.
- **Measured** (make, run/sim_C/sim_z/<corner>, the six corners; every figure of this item is from
  there unless it names another run): C = 1.21-1.54 pF at f0 (ideal 1.18 pF at tt_1v2); |Z_tr|
  4.8-5.4 dB off over the decade and |Z_gnd| (into a, b grounded; the binding row holds the worse)
  5.8-5.9 dB at five corners and 8.8 dB at ss_1v08, where the series resonance sits lowest and Z_gnd
  rises above the ideal at the decade's top (z_dense.dat). No 1 dB band of Z_tr at any corner: |Z_tr|
  is already 1.06-1.70 dB off at 2.29 MHz, the dense sweep's first point above f0 (**sim_C_zdev not
  met**, on spec/unmet.tsv). Cause: L = C_y/G^2 of the gyrator in series with C resonates inside the
  decade, where the phase of Z_tr crosses 0 at 4.4-5.5 MHz on the dense sweep (z_dense.dat); by
  hand, pulling it above 20 MHz would need C_y C_xc below about 0.1 pF^2, with this cell's 0.4 pF
  inputs on both nodes. Stable at every
  corner (the damping cell; make, run/sim_C/sim_osc/<corner>). Supply 97-108 uA. Monte Carlo (make,
  run/sim_C/sim_mc/mc: 40 runs at ss_1v08): sigma 5.1 %, 37 of 40 within +/-10 %.
- **The paper's transient** (100 mV, 3 MHz; make, run/sim_C/sim_paper/tt_1v2): 2.85 uA (paper 87 uA,
  its C about 46 pF) at -58.2 deg, 1.51 pF from |V/I|; the current's drift is taken out before its
  fourier (bench/sim_paper.sp).
- **Not met**: THD at the milestone's 154.5 mV (across C1 in rival A: make, run/m1_A/swing/tt_1v2),
  2.98-8.28 % (make, run/sim_C/sim_sw/<corner>; sim_C_thd_sw); |Z| moves +0.06 to +0.38 dB there
  (sim_C_zerr_sw, met).

## Benches and where the numbers are

One deck per bench kind serves all five simulators (`bench/sim_*.sp`, run through `flow/sim.tcl`,
the block's row of `blocks/sims.tsv` gives the ideal's exponents, the cap units, the DC hold and the
Newton start): `sim_z` (impedance against the ideal over 10 kHz-100 MHz, the decade about f0, both
terminals floating and one grounded, the floating ratio), `sim_osc` (a kick with both terminals held),
`sim_tune` (the value against the reference current, 0.4x-3x), `sim_sw` (the milestone's swing),
`sim_mc` (mismatch at ss_1v08), `sim_paper` (the transient of "Simple Topology of Tunable Floating
Immittance Function Simulators without External Resistor", Section 3, at tt_1v2). Each bench leaves
its results in run/sim_C/<bench>/<corner>/ (the Monte Carlo's summary in run/sim_C/sim_mc/mc/);
`make` runs the six corners and a Monte Carlo of 40, `make test` three corners and 10. Every figure
has its second value (`make xcheck`). The plots and the per-corner tables, each naming its run
folder: `docs/simulators.md`.
