# sim_L: floating inductor ("Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.2, Figure 3)

`L = C1/(G1 G2)`. Cell L1 reads `a - b` and integrates it on node `c`; cell L2 reads `c` and returns
G2 V(c) from `a` to `b`. `c` carries CM1, 16 unit cap_cmim of 22u x 22u (11.7 pF), plus one cell
output and one cell input: 12.1 pF at tt_1v2 (make, run/sim_L/sim_z/tt_1v2, C_n1 of its meas.txt).
Pins `vdd vss a b vcm iref`.

- **Sizing**: rival A's floating L at the first milestone's ideal value (C_L = Q C0, docs/milestone1.md),
  7.1 mH at tt_1v2 (6.6-9.0 mH over the corners, as 1/G^2: the ideal from the measured G and C_n1,
  make, run/sim_L/sim_z/<corner>).
- **Bias**: as sim_R (long-device mirror from `iref`, one copy a cell).
- **DC**: `c` has no DC path but the cells' output conductance (0.17-0.20 uS, make,
  run/gm/gm_port/<corner>): the benches hold it at the common mode with a DC-only servo (`hold c` in
  blocks/sims.tsv; a rival's loop does this). Without it a cell's offset current under mismatch (up to
  0.66 uA, make, run/gm/gm_mc/mc) could take `c` to a rail.
- **Measured** (make, run/sim_L/sim_z/<corner>, the six corners; every figure of this item is from
  there unless it names another run): |Z_tr| 0.94-1.39 dB off ideal over the decade, over 1 dB at
  five corners (0.94 dB at ff_1v2), and the binding row holds the worse of Z_tr and Z_gnd (into a, b
  grounded): Z_gnd is 15.7-24.6 dB off (**sim_L_zdev not met**, spec/unmet.tsv): the inductor
  resonates with the 0.43-0.49 pF shunt at a at 2.4-3.0 MHz (1/(2 pi sqrt(L csh_a)) of the measured L
  and shunt), inside the decade; on the dense sweep Z_gnd peaks 20.7-26.7 dB over the ideal there
  (z_dense.dat). 1 dB band of Z_tr 55-76 kHz to 6.3-7.2 MHz (the first dense points outside): its top
  lies inside the decade (whose top is 7.0 MHz) at four corners (6.3-6.9 MHz) and just past it at
  ff_1v2 and ff_1v08 (7.2 MHz), where |Z_tr| rises above the ideal with the cells' excess phase and
  port capacitance. Phase +6.0-6.7 deg at f0:
  the inductor has a *negative* series resistance (Q enhancement by the two cells' excess phase),
  where the paper's has a positive loss (89.77 deg).
  Terminal shunt 0.43-0.49 pF to ground on each terminal: with both terminals floating |Z| is 13.1-23.3
  dB off (the inductor resonates with the shunts within the decade), so a ladder must absorb them
  (rival A's trim does). Stable at every corner (make, run/sim_L/sim_osc/<corner>); monotonic in
  bias, span 9.8-14.3 from 0.4x to 3x, 13.4 at tt_1v2 (1/G^2; make, run/sim_L/sim_tune/<corner>).
  Monte Carlo (make, run/sim_L/sim_mc/mc: 40 runs at ss_1v08): sigma 4.6 %, 38 of 40 within +/-10 %.
- **The paper's transient** (200 mV, 3 MHz; make, run/sim_L/sim_paper/tt_1v2): the paper sets its bias
  for 0.13 mH. Here L = 12.1 pF/G^2 would need G = 305 uS, seven times the nominal: the bench runs at
  the top of the tuning range, 3x iref, where L = 1.90 mH (1.896 mH from |V/I| at 3 MHz; the tuning
  sweep's 1.899 mH at 3x and 2.2 MHz, make, run/sim_L/sim_tune/tt_1v2): 5.60 uA (paper 79.5 uA) at
  95.1 deg (paper 89.77 deg). The current follows from the L (200 mV over w L); the phase above 90 deg
  is the negative series resistance above. With `b` held, `c` charges with the cells' rectified
  current, so the deck now takes the drift out of the current (the parabola through the last three
  periods' means) before its fourier, as its second value does: without it a ramp under the last
  period moves the phase, by 1.2 deg at tt_1v2 against the drift-free second value
  (bench/sim_paper.sp). The second value (the checker's DFT over the last four periods, drift out)
  reads 5.60 uA and 95.0 deg (xcheck.txt of the same run).
- **Large signal: not run.** blocks/sims.tsv gives sim_L `large` = no, so sim_sw (THD at the
  milestone's swing, 172 mV across L1 in rival A: make, run/m1_A/swing/tt_1v2) is not run for it. With
  its terminals held, `c`, whose DC hold the bench freezes over a .tran, charges with the cells'
  even-order output current and the current out of `b` ramps: no steady state (its DC from 1.2 uA at
  period 20 to 15.9 uA at period 300 and its fundamental from 1.78 to 2.56 uA, at tt_1v2 and 172 mV,
  in a 300-period sim_sw run not re-run by the flow; the THD read after 12 periods depended on the
  window, 0.36 % against 0.31 % by the drift-free second value: blocks/sims.tsv's comment). In rival A
  the terminals are not held and the filter's loop holds `c`; rival A reads the L's cells in place
  (blocks/filter_A/README.md). sim_L_thd_sw and sim_L_zerr_sw stay on spec/unmet.tsv as not
  measurable on the element alone.

## Benches and where the numbers are

One deck per bench kind serves all five simulators (`bench/sim_*.sp`, run through `flow/sim.tcl`,
the block's row of `blocks/sims.tsv` gives the ideal's exponents, the cap units, the DC hold and the
Newton start): `sim_z` (impedance against the ideal over 10 kHz-100 MHz, the decade about f0, both
terminals floating and one grounded, the floating ratio), `sim_osc` (a kick with both terminals held),
`sim_tune` (the value against the reference current, 0.4x-3x), `sim_sw` (the milestone's swing; not
run for sim_L, blocks/sims.tsv `large` = no),
`sim_mc` (mismatch at ss_1v08), `sim_paper` (the transient of "Simple Topology of Tunable Floating
Immittance Function Simulators without External Resistor", Section 3, at tt_1v2). Each bench leaves
its results in run/sim_L/<bench>/<corner>/ (the Monte Carlo's summary in run/sim_L/sim_mc/mc/);
`make` runs the six corners and a Monte Carlo of 40, `make test` three corners and 10. Every figure
has its second value (`make xcheck`). The plots and the per-corner tables, each naming its run
folder: `docs/simulators.md`.
