# sim_FDNC: floating frequency-dependent negative conductance ("Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.2, Figure 5)

`Z = s^2 C1 C2/(G1 G2 G3)`. Cell F1 reads `a - b` and integrates it on `x1` (CM1, 16 units:
12.1 pF with ports); F2 integrates `x1` on `x2` (CM2, one unit: 1.18 pF); the totals with ports at
tt_1v2 (make, run/sim_FDNC/sim_z/tt_1v2, C_n1 and C_n2 of its meas.txt). F3 reads `x2` and returns
G3 V(x2) from `a` to `b`. Pins `vdd vss a b vcm iref`.

- **Sizing**: rival B's FDNC at the milestone's ideal values (C1 = Q C0, C2 = C0/Q, so that `x1`
  stays at the input's level).
- **DC**: two integrators in cascade and no loop: with its terminals held it has no operating point
  of its own. The first cell's offset, amplified by the second integrator, put `x2` 257 mV off and F3
  carried 30 uA (a one-off run before the hold was added, not re-run by the flow). The benches hold
  `x1` and `x2` at the common mode with a DC-only servo (blocks/sims.tsv `hold x1,x2`;
  bench/sim_dut.inc), as integ_ac holds its output; in rival B the loop through the terminals does
  this.
- **Measured** (make, run/sim_FDNC/sim_z/<corner>, the six corners; every figure of this item is from
  there unless it names another run): |Z_tr| 1.78-2.80 dB off over the decade and |Z_gnd| (into a,
  b grounded; the binding row holds the worse) 16.0-21.8 dB, as the 0.42-0.49 pF shunt at a takes over
  above 3.0-3.8 MHz (where w^2 D of the measured D passes 1/(w csh_a)); Z_tr 2.02 dB at tt_1v2
  (**sim_FDNC_zdev not met**); 1 dB band of Z_tr 0.23-0.25 MHz to 4.8-5.8 MHz: at the decade's top
  the three cells' excess phase takes |Z| down (-2.3 dB, +29 deg at 7.2 MHz, tt_1v2, z_dense.dat).
  Phase +3.8-4.2 deg at f0. Stable (make, run/sim_FDNC/sim_osc/<corner>), monotonic in bias (span
  27.1-50.4 from 0.4x to 3x, 45.6 at tt_1v2, 1/G^3; make, run/sim_FDNC/sim_tune/<corner>). Supply
  64-71 uA. Monte Carlo (make, run/sim_FDNC/sim_mc/mc: 40 runs at ss_1v08): sigma 6.3 %, 37 of 40
  within +/-10 %.
- **No large-signal bench**: at 245 mV (the milestone's swing is 276 mV now: make,
  run/m1_B/swing/tt_1v2) with its terminals held the integrators charge with the cells' rectified
  current and `x2` reaches a rail within microseconds (20 % THD, |Z| 14-20 dB off, two windows
  disagreeing, in one-off runs while the benches were written, not re-run by the flow): not a
  steady state. sim_FDNC_thd_sw and _zerr_sw stay on the unmet list until
  rival B is built: there the loop through the terminals holds `x1` and `x2`, and the swing is
  measured in the filter.

## Benches and where the numbers are

One deck per bench kind serves all five simulators (`bench/sim_*.sp`, run through `flow/sim.tcl`,
the block's row of `blocks/sims.tsv` gives the ideal's exponents, the cap units, the DC hold and the
Newton start): `sim_z` (impedance against the ideal over 10 kHz-100 MHz, the decade about f0, both
terminals floating and one grounded, the floating ratio), `sim_osc` (a kick with both terminals held),
`sim_tune` (the value against the reference current, 0.4x-3x), `sim_sw` (the milestone's swing),
`sim_mc` (mismatch at ss_1v08). Each bench leaves its results in run/sim_FDNC/<bench>/<corner>/ (the
Monte Carlo's summary in run/sim_FDNC/sim_mc/mc/); `make` runs the six corners and a Monte Carlo of
40, `make test` three corners and 10. Every figure has its second value (`make xcheck`). The plots
and the per-corner tables, each naming its run folder: `docs/simulators.md`.
