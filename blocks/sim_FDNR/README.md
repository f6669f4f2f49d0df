# sim_FDNR: floating frequency-dependent negative resistance ("Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.2, Figure 6)

`Z = 1/(s^2 D)`, `D = G1 G3 C1 C2/(G2 G4 G5)`. Cell F1 reads `a - b` into the cap-less node `y`; F2
and F4 integrate `y` on `x1` (CM1, 16 units) and `x1` on `x2` (CM2, one unit); F5 returns `x2` to
`y` inverted; F3 reads `y` and returns G3 V(y) from `a` to `b`. As the paper draws it. Pins
`vdd vss a b vcm iref`.

- **Sizing**: rival C's FDNR at the milestone's ideal values (C1 = Q C0, C2 = C0/Q).
- **It oscillates with its terminals held**, at every corner (make, run/sim_FDNR/sim_osc/<corner>):
  after a 10 mV kick the current out of the held terminal rings at 11-21 uA rms in the late window,
  12-14 us (11.4 at ss_1v08, 18.9 at tt_1v2, 20.6 at ff_1v2: the late window's rms of its ring.dat,
  read as flow/sim.tcl's ring_rms reads it; bench/sim_osc.sp at 5 ns steps), 1.3-2.3 dB below the
  early window, 2-4 us (ring_db -2.32 to -1.30 dB): it shrinks slowly but stays far above the bench's
  1 uA limit-cycle bound, which flags it (osc = 1; sim_FDNR_osc on the unmet list). `y`, `x1`, `x2` are a loop of three integrators with an inversion ("Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, equation 19):
  with lossless nodes its characteristic polynomial s^3 C1 C2 C_y + G^3 has roots on the right for
  any C_y. Hand analysis (Routh, nodes `x2` and `y` lossy by k G each): stable for k^3 > C2 C_y/(C1
  (C2 + C_y)), about k > 0.34 here, but a loss of 0.34 G on `x2` (1.18 pF, w C = 16 uS at f0) is
  comparable with its susceptance and moves |Z| by several dB: no damping keeps both the 1 dB and
  stability, so none is added. In rival C its terminals are not held and the outer loop through R
  is expected to damp it; rival C is not built yet, so that is not measured.
- **Measured** (.ac, the linearization of an oscillating circuit; make, run/sim_FDNR/sim_z/<corner>):
  |Z_gnd| (into a, b grounded; the binding row holds the worse) 26.2-35.5 dB and |Z_tr| 22-28 dB off
  over the decade; its second values come from an .ac with the drive reversed, since every .tran
  runs away (blocks/sims.tsv `second rev`). No large-signal bench. Monte Carlo of the .ac value
  (make, run/sim_FDNR/sim_mc/mc: 40 runs at ss_1v08): sigma 6.2 %, 35 of 40 within +/-10 %.

## Benches and where the numbers are

One deck per bench kind serves all five simulators (`bench/sim_*.sp`, run through `flow/sim.tcl`,
the block's row of `blocks/sims.tsv` gives the ideal's exponents, the cap units, the DC hold and the
Newton start): `sim_z` (impedance against the ideal over 10 kHz-100 MHz, the decade about f0, both
terminals floating and one grounded, the floating ratio), `sim_osc` (a kick with both terminals held),
`sim_tune` (the value against the reference current, 0.4x-3x), `sim_sw` (the milestone's swing),
`sim_mc` (mismatch at ss_1v08). Each bench leaves its results in run/sim_FDNR/<bench>/<corner>/ (the
Monte Carlo's summary in run/sim_FDNR/sim_mc/mc/); `make` runs the six corners and a Monte Carlo of
40, `make test` three corners and 10. Every figure has its second value (`make xcheck`). The plots
and the per-corner tables, each naming its run folder: `docs/simulators.md`.
