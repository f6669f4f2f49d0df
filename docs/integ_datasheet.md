# integ datasheet: gm-C integrator on the gm cell

Made by `make datasheet` (flow/datasheet.tcl) from run/. Bias as the hand sizing picked it: 500 nA into the reference pin iref; the inputs at VDD/2.

Corners (spec/corners.tsv; those run for this sheet are marked):

| corner | MOS | MIM | VDD | T | run |
|---|---|---|---|---|---|
| tt_1v2 | mos_tt | cap_typ | 1.2 V | 27 C | yes |
| tt_1v08 | mos_tt | cap_typ | 1.08 V | 27 C | yes |
| ss_1v2 | mos_ss | cap_wcs | 1.2 V | 27 C | yes |
| ss_1v08 | mos_ss | cap_wcs | 1.08 V | 27 C | yes |
| ff_1v2 | mos_ff | cap_bcs | 1.2 V | 27 C | yes |
| ff_1v08 | mos_ff | cap_bcs | 1.08 V | 27 C | yes |

min and max are over the corners the row names and that were run, each with its corner; typ is at the typical corner tt_1v2.

| row | figure | corners run | min | typ | max | limit | specification | result |
|---|---|---|---|---|---|---|---|---|
| integ_fu_tt | unity-gain frequency | 1 of 1 | 2.298 MHz (tt_1v2) | 2.298 MHz | 2.298 MHz (tt_1v2) | 0.9 fu_hand .. 1.1 fu_hand = 1.994 MHz .. 2.437 MHz | - | pass |
| integ_fu_corners | unity-gain frequency | 5 of 5 | 1.85 MHz (ss_1v08) | - | 2.596 MHz (ff_1v2) | - | - | printed |
| integ_ph_fu | phase at f_u | 6 of 6 | -93.5 deg (ff_1v2) | -93.06 deg | -92.71 deg (ss_1v08) | -100 deg .. -80 deg | - | pass |
| integ_a0 | gain over loss at f_u: 20 log10(G(f_u)/gout) | 6 of 6 | 45.88 dB (ss_1v08) | 46.73 dB | 47.24 dB (ff_1v2) | >= 30 dB | - | pass |
| integ_idd | supply current | 3 of 3 | 21.58 uA (ss_1v2) | 23.1 uA | 24.14 uA (ff_1v2) | <= 28.57 uA | - | pass |
| integ_mc_yield | MC yield ss_1v08: f_u within +/-10% of no-mismatch f_u | 1 of 1 | 1 (mc) | - | 1 (mc) | >= 0.95 | - | pass |
| pex_fu_tt | unity-gain frequency, extracted | 1 of 1 | 2.078 MHz (tt_1v2) | 2.078 MHz | 2.078 MHz (tt_1v2) | 0.9 fu_hand .. 1.1 fu_hand = 1.994 MHz .. 2.437 MHz | - | pass |
| pex_ph_fu | phase at f_u, extracted | 3 of 3 | -94.28 deg (ff_1v2) | -93.77 deg | -93.42 deg (ss_1v08) | -100 deg .. -80 deg | - | pass |
| pex_a0 | gain over loss at f_u, extracted | 3 of 3 | 45.31 dB (ss_1v08) | 46.1 dB | 46.66 dB (ff_1v2) | >= 30 dB | - | pass |
| pex_idd | supply current, extracted | 2 of 2 | 23 uA (tt_1v2) | 23 uA | 24.03 uA (ff_1v2) | <= 28.57 uA | - | pass |
| integ_area | layout area (bounding box, guard ring included) | 1 of 1 | 0.01406 mm2 (tt_1v2) | 0.01406 mm2 | 0.01406 mm2 (tt_1v2) | - | - | printed |
| integ_vout_dc | output DC at the held node, out - vcm | 6 of 6 | 0 (tt_1v2) | 0 | 0 (ff_1v08) | -1 mV .. 1 mV | - | pass |
| integ_idd_alive | supply current, lower bound (block alive) | 6 of 6 | 19.47 uA (ss_1v08) | 23.1 uA | 24.14 uA (ff_1v2) | >= 0.6 idd_hand = >= 12 uA | - | pass |
| pex_vout_dc | output DC at the held node, extracted | 3 of 3 | 0 (tt_1v2) | 0 | 0 (ff_1v2) | -1 mV .. 1 mV | - | pass |
| pex_idd_alive | supply current, lower bound, extracted | 3 of 3 | 19.4 uA (ss_1v08) | 23 uA | 24.03 uA (ff_1v2) | >= 0.6 idd_hand = >= 12 uA | - | pass |

Monte Carlo (mismatch, ss_1v08, 40 runs, fixed seeds 1..40): f_u mean 1.84 MHz, sigma/mean 3.42 %, yield within +/-10 % of the no-mismatch 1.85 MHz: 1.

## Sign-off of the integ layout

| step | verdict |
|---|---|
| area | AREA good: 132.66 x 106.01 um = 0.01406 mm2 |
| conn | CONN good: ok (74 devices / 193 gates matched to 74 schematic MOS, 14 p-taps, 19 n-taps on their nets, no floating metal) |
| drc | DRC good: 0 violations (deck verdict pass, antenna rules on, density off) |
| lvs | LVS good: match |
| netgen | NETGEN good: match (1746 R shorted, 1271 C dropped) |
| pex | PEX good: integ_pex.spice |
| pex | PINS good: ok (vdd vss vin vcm out iref) |
| ring | RING good: ok (closed p-tap ring 132.60 x 105.95 um, width 0.79 um, 1390 contacts, encloses devices bbox 126.1 x 98.3 um) |

Planted faults (each must be caught by the check named):

| fault | verdict |
|---|---|
| cap_quarter | FAULT cap_quarter: caught by lvs, netgen, sim (still passes drc, ring, conn) |
| finger_split | FAULT finger_split: caught by conn (still passes drc, lvs, ring) |
| half_width | FAULT half_width: caught by lvs, conn, netgen (still passes drc, ring) |
| island | FAULT island: caught by conn, sim (still passes drc, lvs, ring) |
| ng_change | FAULT ng_change: caught by conn (still passes lvs) |
| out_open | FAULT out_open: caught by lvs, conn, netgen (still passes drc, ring) |
| pin_order | FAULT pin_order: caught by pins (still passes netgen) |
| ring_gap | FAULT ring_gap: caught by ring (still passes drc, lvs, conn) |
| ring_removed | FAULT ring_removed: caught by ring (still passes drc, lvs, conn) |
| ring_tie_cut | FAULT ring_tie_cut: caught by conn (still passes drc, lvs, ring, sim) |
| roundtrip_trust | FAULT roundtrip_trust: caught by pins, netgen |
| spacing | FAULT spacing: caught by drc (still passes lvs, ring, conn) |
| vdd_via_cut | FAULT vdd_via_cut: caught by lvs, conn (still passes drc, ring) |
| vss_via_cut | FAULT vss_via_cut: caught by conn (still passes drc, lvs, ring) |

## Bode plot

![integ Bode plot](integ_bode.png)

## Unmet list (binding and issue rows not yet met)

- A_f0 : filter_A not built yet
- A_fmin_tune : filter_A not built yet
- A_fmax_tune : filter_A not built yet
- A_Q : filter_A not built yet
- A_idd : filter_A not built yet
- A_thd : filter_A not built yet
- A_mc_yield : filter_A not built yet
- A_mc_osc : filter_A not built yet
- A_area : filter_A not built yet
- B_f0 : filter_B not built yet
- B_fmin_tune : filter_B not built yet
- B_fmax_tune : filter_B not built yet
- B_Q : filter_B not built yet
- B_idd : filter_B not built yet
- B_thd : filter_B not built yet
- B_mc_yield : filter_B not built yet
- B_mc_osc : filter_B not built yet
- B_area : filter_B not built yet
- C_f0 : filter_C not built yet
- C_fmin_tune : filter_C not built yet
- C_fmax_tune : filter_C not built yet
- C_Q : filter_C not built yet
- C_idd : filter_C not built yet
- C_thd : filter_C not built yet
- C_mc_yield : filter_C not built yet
- C_mc_osc : filter_C not built yet
- C_area : filter_C not built yet
- base_area : not laid out yet (issue 16). Pre-layout estimate 0.052 mm2 against the specification's 0.04 mm2 (flow/filtdoc.tcl: its 4 gm cells as the integ layout draws the cell, 0.0118 mm2 each, and its 24 cap_cmim units of 12u with 2 um spacing; docs/filter_base_datasheet.md, make datasheet); the cell's own layout must shrink (issue 26)
- base_mc_yield : measured at the nominal reference current: 0.05, 2 of 40 runs within f0 1.87-2.53 MHz (2.2 MHz +/-15 %; make, run/filter_base/filt_mc/mc), their f0 1.66-1.89 MHz; 0 of the 10 runs make test draws (1.71-1.79 MHz); Q 3.17-4.22 and no run growing. Cause: at ss 1.08 V the block's f0 sits at 1.77 MHz (-19.5 %) with no mismatch, as base_fmax_tune, and mismatch spreads it by 3.1 % sigma. About the corner's own f0 the yield is 1, and at the trimmed bias 1 (the printed rows base_mc_own, base_mc_trim); issue 23 changes the cell
- base_fmax_tune : measured at ss_1v08: 1.77 MHz within the supply and headroom limits (make, run/filter_base/filt_tune/ss_1v08); 3.28-4.66 MHz at the other five corners. Cause: the cell's bias follows the supply (its first mirror copy MB1 sits a PMOS Vsg below VDD), so at ss 1.08 V f0 starts 20 % low and the bias that would raise it takes the cell below its 30 mV headroom row (2.2 MHz needs 1.44x the nominal current and leaves 18 mV); issue 23 changes the cell
- sim_L_zdev : measured: 13.2-21.5 dB over the six corners, as Z_gnd; Z_tr alone 0.49-0.80 dB (make, run/sim_L/sim_z/<corner>). Cause: the element's L (5.6-9.6 mH over the corners) resonates with the 0.40-0.45 pF shunt at a (one cell input) at 2.4-3.3 MHz, inside the decade: Z_gnd peaks 18-22 dB over the ideal on the dense sweep
- sim_C_zdev : measured: 4.9-7.3 dB over the six corners, as Z_gnd; Z_tr alone 3.9-4.4 dB (make, run/sim_C/sim_z/<corner>). Cause: node y carries two cell inputs (~0.8 pF), so the gyrator puts L = C_y/G^2 in series with C (Z_tr dips near its resonance, which enters the decade at ss_1v08), and the 0.42 pF shunt at a in parallel with C_n1 (1.15 pF) takes 3.5 dB off Z_gnd across the decade
- sim_FDNC_zdev : measured: 13.0-21.6 dB over the six corners, as Z_gnd; Z_tr alone 0.86-2.06 dB (make, run/sim_FDNC/sim_z/<corner>). Cause: |Z| = w^2 D rises past the shunt's 1/(w C_sh) at 3.0-4.2 MHz, so into a the element is the 0.42 pF shunt at the decade's top; Z_tr adds the three cells' excess phase there
- sim_FDNR_zdev : measured: 21.9-34.3 dB over the six corners, as Z_gnd; Z_tr alone 18.9-27.7 dB (make, run/sim_FDNR/sim_z/<corner>). Cause: it oscillates with its terminals held (sim_FDNR_osc: the loop of three integrators around y, the paper's Section 2.3, unstable with any capacitance there unless damped); the shunt at a adds 3-6 dB
- sim_L_thd_sw : issue 8, measured: 0.86-1.18 % at 152 mV (the milestone's swing, b held), missed at ss_1v08 (1.18 %)
- sim_C_thd_sw : issue 8, measured: 3.5-7.2 % at 135 mV
- sim_R_thd_sw : issue 8, measured: 2.2-3.1 % at 229 mV with b held (the cell reads the swing with half of it in common mode; the milestone's largest use, rival C)
- sim_FDNC_thd_sw : issue 8, not measurable on the element alone: with its terminals held its two integrators in cascade charge with the cells' rectified current and x2 reaches a rail within microseconds (blocks/sims.tsv large = no); taken with rival B (issue 14)
- sim_FDNC_zerr_sw : issue 8, as sim_FDNC_thd_sw
- sim_FDNR_thd_sw : issue 8, not measurable: the element oscillates with its terminals held (sim_FDNR_osc); taken with rival C (issue 14)
- sim_FDNR_zerr_sw : issue 8, as sim_FDNR_thd_sw
- sim_FDNR_osc : issue 8, measured: oscillates at all six corners (ring 13-30 uA rms, not decaying, after a 10 mV kick with both terminals held); the loop of three integrators around y; in rival C its outer loop through R damps it (issue 14)
- sim_FDNR_tune_rev : issue 8, measured: 2-5 reversals over 0.4x-3x: the .ac of an element that oscillates; as sim_FDNR_osc
