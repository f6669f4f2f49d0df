# sim_R: floating resistor ("Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.2, Figure 7)

`R = 1/G1`. One gm cell reads `a - b` and returns its current from `a` to `b` (inp = a, inn = b,
outp = b, outn = a). Pins `vdd vss a b vcm iref` (the order of every simulator); `vcm` is unused by
the cell here and kept so that the five share one symbol shape.

- **Bias**: `iref` (nominal 0.5 uA, the cell's) into the NMOS diode MN0; MN1 copies it into the PMOS
  diode MP0; MP1 gives the cell its reference. All four are long (W/L 0.5u/10u NMOS, 1u/10u PMOS):
  with 2 um devices in weak inversion the two mirrors copied 1.47:1 from their drain voltages
  (0.73 uA for 0.5 uA, in a sizing run with 2 um devices, not re-run by the flow); at 10 um the cell
  gets 0.49-0.51 uA over the corners (make, run/sim_R/sim_z/<corner>, the cell bias its meas.txt
  notes).
- **Measured** (make, run/sim_R/sim_z/<corner>, the six corners; every figure of this item is from
  there unless it names another run): R = 24.3-26.2 kOhm at 2.2 MHz, 0.29-0.33 % above the ideal
  1/G; |Z_tr| within 0.12-0.14 dB of ideal over the decade at every corner and |Z_gnd| (into a, b
  grounded) within 0.60-0.92 dB, the binding row holding the worse (**sim_R_zdev met**: the shunt at a
  is only 1.8-2.2 times R's |Z| at the decade's top, 1/(w csh_a) against R); 1 dB band 40-52 kHz to
  28.8-31.6 MHz (below it the cell's G rises 2.7x towards DC, make, run/cand/att/gm_cand/tt_1v2: the
  pseudo-resistors bypass its attenuators). Phase +2.8-3.3 deg at f0 (the cell's excess phase).
  Terminal shunt 0.43-0.50 pF (one cell input). Supply 22-24 uA. Monotonic in bias, span 3.14-3.83
  from 0.4x to 3x, 3.70 at tt_1v2 (make, run/sim_R/sim_tune/<corner>). Stable at every corner (make, run/sim_R/sim_osc/<corner>).
  Monte Carlo (make, run/sim_R/sim_mc/mc: 40 runs at ss_1v08): sigma 3.5 %, every run within +/-10 %.
- **Not met**: THD of the current at the milestone's 260.5 mV (rival B's swing across R1, the largest
  of the three uses in blocks/sims.tsv; make, run/m1_B/swing/tt_1v2) with `b` held, 1.03-1.37 %
  against 1 % (make, run/sim_R/sim_sw/<corner>; sim_R_thd_sw on spec/unmet.tsv): the cell reads the
  swing with half of it as common mode; |Z| moves -0.29 to +0.09 dB there (sim_R_zerr_sw, met).

## Benches and where the numbers are

One deck per bench kind serves all five simulators (`bench/sim_*.sp`, run through `flow/sim.tcl`,
the block's row of `blocks/sims.tsv` gives the ideal's exponents, the cap units, the DC hold and the
Newton start): `sim_z` (impedance against the ideal over 10 kHz-100 MHz, the decade about f0, both
terminals floating and one grounded, the floating ratio), `sim_osc` (a kick with both terminals held),
`sim_tune` (the value against the reference current, 0.4x-3x), `sim_sw` (the milestone's swing),
`sim_mc` (mismatch at ss_1v08). Each bench leaves its results in run/sim_R/<bench>/<corner>/ (the
Monte Carlo's summary in run/sim_R/sim_mc/mc/); `make` runs the six corners and a Monte Carlo of 40,
`make test` three corners and 10. Every figure has its second value (`make xcheck`). The plots and
the per-corner tables, each naming its run folder: `docs/simulators.md`.
