# integ datasheet: gm-C integrator on the gm cell

Made by `make datasheet` (flow/datasheet.tcl) from run/. Bias as the hand sizing picked it: 500 nA into the reference pin iref; the inputs at VDD/2.

The runs read: the full `make`: every corner of spec/corners.tsv, the Monte Carlo with 40 runs. Under each table and plot, the run folders its figures come from and the make target that writes them (each a part of `make` and of `make test`); <corner> is the corner a value names, mc the Monte Carlo's summary. The bias and the hand figures some limits are written in (fu_hand, idd_hand): run/hand/hand/tt_1v2/ (`make hand`).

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

Where each row was read (run folder, the make target that writes it, its corners):

- run/integ/integ_ac/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): integ_fu_tt, integ_fu_corners, integ_ph_fu, integ_a0, integ_idd, integ_vout_dc, integ_idd_alive
- run/integ/integ_mc/mc/meas.txt (`make mc`; ss_1v08, the summary of its runs): integ_mc_yield
- run/integ_pex/integ_ac/<corner>/meas.txt (`make pex`; tt_1v2, ss_1v08, ff_1v2): pex_fu_tt, pex_ph_fu, pex_a0, pex_idd, pex_vout_dc, pex_idd_alive
- run/integ/layout_area/<corner>/meas.txt (`make signoff`; tt_1v2): integ_area

Monte Carlo (mismatch, ss_1v08, 40 runs, fixed seeds 1..40): f_u mean 1.84 MHz, sigma/mean 3.42 %, yield within +/-10 % of the no-mismatch 1.85 MHz: 1.
From run/integ/integ_mc/mc/meas.txt, its runs in run/integ/integ_mc/ss_1v08/mc_runs.dat and the no-mismatch f_u in run/integ/integ_ac/ss_1v08/meas.txt (`make mc`); 40 runs: the full `make`'s count.

## Sign-off of the integ layout

The verdict lines of run/integ/layout/good/*.out (`make signoff`: build, DRC, LVS, ring, connectivity, area; `make pex`: extraction, pins, netgen LVS), run times left out:

| step | verdict |
|---|---|
| area | AREA good: 132.66 x 106.01 um = 0.01406 mm2 |
| conn | CONN good: ok (74 devices / 193 gates matched to 74 schematic MOS, 14 p-taps, 19 n-taps on their nets, no floating metal) |
| drc | DRC good: 0 violations (deck verdict pass, antenna rules on, density off) |
| lvs | LVS good: match |
| ring | RING good: ok (closed p-tap ring 132.60 x 105.95 um, width 0.79 um, 1390 contacts, encloses devices bbox 126.1 x 98.3 um) |

Planted faults (each must be caught by the check named; `make faults`, run/integ/layout/<fault>/fault.out):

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

From run/integ/integ_ac/tt_1v2/bode.dat (`make sim`) and run/integ_pex/integ_ac/tt_1v2/bode.dat (`make pex`).

## Unmet list

Gating rows not met (spec/unmet.tsv) and parts of the specification not built (spec/parts.tsv), as `make check` prints them; it also prints the stretch rows not measured in the run it holds.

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
- base_area : not laid out yet: the one layout drawn is the integrator's (blocks/integ). Pre-layout estimate 0.052 mm2 against the specification's 0.04 mm2 (flow/filtdoc.tcl: its 4 gm cells as the integ layout draws the cell, 0.0118 mm2 each, and its 24 cap_cmim units of 12u with 2 um spacing; docs/filter_base_datasheet.md, make datasheet); the 4 cells alone take 0.047 mm2, so the cell's own layout must shrink
- base_mc_yield : measured at the nominal reference current: 0.05, 2 of 40 runs within f0 1.87-2.53 MHz (2.2 MHz +/-15 %; make, run/filter_base/filt_mc/mc), their f0 1.66-1.89 MHz; 0 of the 10 runs make test draws (1.71-1.79 MHz); Q 3.17-4.22 and no run growing. Cause: at ss 1.08 V the block's f0 sits at 1.77 MHz (-19.5 %) with no mismatch, as base_fmax_tune, and mismatch spreads it by 3.1 % sigma. About the corner's own f0 the yield is 1, and at the trimmed bias 1 (the printed rows base_mc_own, base_mc_trim); the cause to remove is the cell's bias following the supply
- base_fmax_tune : measured at ss_1v08: 1.77 MHz within the supply and headroom limits (make, run/filter_base/filt_tune/ss_1v08); 3.28-4.66 MHz at the other five corners. Cause: the cell's bias follows the supply (its first mirror copy MB1 sits a PMOS Vsg below VDD), so at ss 1.08 V f0 starts 20 % low and the bias that would raise it takes the cell below its 30 mV headroom row (2.2 MHz needs 1.44x the nominal current and leaves 18 mV); the cause to remove is the cell's bias following the supply
- sim_L_zdev : measured: 13.2-21.5 dB over the six corners, as Z_gnd; Z_tr alone 0.49-0.80 dB (make, run/sim_L/sim_z/<corner>). Cause: the element's L (5.6-9.6 mH over the corners) resonates with the 0.40-0.45 pF shunt at a (one cell input) at 2.4-3.4 MHz, inside the decade: Z_gnd peaks 18-22 dB over the ideal on the dense sweep
- sim_C_zdev : measured: 4.9-7.3 dB over the six corners, as Z_gnd; Z_tr alone 3.9-4.4 dB (make, run/sim_C/sim_z/<corner>). Cause: node y carries two cell inputs (~0.8 pF), so the gyrator puts L = C_y/G^2 in series with C (Z_tr's phase crosses 0 at that series resonance, 4.6-6.3 MHz over the corners, inside the decade), and the 0.40-0.45 pF shunt at a in parallel with C_n1 (1.15 pF) takes 3.5 dB off Z_gnd across the decade
- sim_FDNC_zdev : measured: 13.0-21.6 dB over the six corners, as Z_gnd; Z_tr alone 0.86-2.06 dB (make, run/sim_FDNC/sim_z/<corner>). Cause: |Z| = w^2 D rises past the shunt's 1/(w C_sh) at 3.0-4.2 MHz, so into a the element is the 0.40-0.45 pF shunt at the decade's top; Z_tr adds the three cells' excess phase there
- sim_FDNR_zdev : measured: 21.9-34.3 dB over the six corners, as Z_gnd; Z_tr alone 18.9-27.7 dB (make, run/sim_FDNR/sim_z/<corner>). Cause: it oscillates with its terminals held (sim_FDNR_osc: the loop of three integrators around y, "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, equation 19: unstable with any capacitance there unless damped); the shunt at a adds 3-6 dB
- sim_L_thd_sw : measured: 0.86-1.18 % at 152 mV, the milestone's swing, b held (make, run/sim_L/sim_sw/<corner>); missed at ss_1v08 (1.18 %)
- sim_C_thd_sw : measured: 3.5-7.2 % at 135 mV, the milestone's swing, b held (make, run/sim_C/sim_sw/<corner>)
- sim_R_thd_sw : measured: 2.2-3.1 % at 229 mV with b held (make, run/sim_R/sim_sw/<corner>; the cell reads the swing with half of it in common mode; the milestone's largest use, rival C)
- sim_FDNC_thd_sw : not measurable on the element alone: with its terminals held its two integrators in cascade have no DC path but the cells' output conductance, and the cells' rectified current charges them, so there is no steady state at large signal (blocks/sims.tsv large = no: sim_sw is not run; blocks/sim_FDNC/README.md); rival B, whose loop would hold them, is not built
- sim_FDNC_zerr_sw : as sim_FDNC_thd_sw
- sim_FDNR_thd_sw : not measurable on the element alone: it oscillates with its terminals held (sim_FDNR_osc; blocks/sims.tsv large = no: sim_sw is not run); rival C, where its terminals are not held, is not built
- sim_FDNR_zerr_sw : as sim_FDNR_thd_sw
- sim_FDNR_osc : measured: osc = 1 at all six corners after a 10 mV kick with both terminals held, the ring not dying out (late over early -0.97 to +0.74 dB; make, run/sim_FDNR/sim_osc/<corner>). Cause: y, x1, x2 are a loop of three integrators, unstable for any capacitance at y unless damped ("Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, equation 19). The milestone's model of rival C is stable at every corner, its cells' port conductances damping the loop (docs/milestone1.md); rival C is not built
- sim_FDNR_tune_rev : measured: 2-5 reversals over 0.4x-3x (make, run/sim_FDNR/sim_tune/<corner>): the .ac of an element that oscillates; as sim_FDNR_osc
- sch_A (part) : not built: no schematic of rival A yet (its simulators are drawn alone, blocks/sim_*)
- sch_B (part) : not built: no schematic of rival B yet (its simulators are drawn alone, blocks/sim_*)
- sch_C (part) : not built: no schematic of rival C yet (its simulators are drawn alone, blocks/sim_*)
- A_layout (part) : not built: rival A is not laid out
- A_centroid (part) : not built: rival A is not laid out
- A_mim_array (part) : not built: rival A is not laid out
- A_ring (part) : not built: rival A is not laid out
- A_drc (part) : not built: no layout to check
- A_lvs (part) : not built: no layout to check
- A_pex (part) : not built: no layout to extract
- A_resim (part) : not built: no extracted netlist
- A_fault_cap_quarter (part) : not built: no layout of rival A to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- A_fault_half_width (part) : not built: no layout of rival A to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- A_fault_q_open (part) : not built: no layout of rival A to plant it in
- A_fault_spacing (part) : not built: no layout of rival A to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- A_fault_ring (part) : not built: no layout of rival A to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- A_fault_short (part) : not built: no layout of rival A to plant it in; no planted short exists on any layout yet
- B_layout (part) : not built: rival B is not laid out
- B_centroid (part) : not built: rival B is not laid out
- B_mim_array (part) : not built: rival B is not laid out
- B_ring (part) : not built: rival B is not laid out
- B_drc (part) : not built: no layout to check
- B_lvs (part) : not built: no layout to check
- B_pex (part) : not built: no layout to extract
- B_resim (part) : not built: no extracted netlist
- B_fault_cap_quarter (part) : not built: no layout of rival B to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- B_fault_half_width (part) : not built: no layout of rival B to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- B_fault_q_open (part) : not built: no layout of rival B to plant it in
- B_fault_spacing (part) : not built: no layout of rival B to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- B_fault_ring (part) : not built: no layout of rival B to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- B_fault_short (part) : not built: no layout of rival B to plant it in; no planted short exists on any layout yet
- C_layout (part) : not built: rival C is not laid out
- C_centroid (part) : not built: rival C is not laid out
- C_mim_array (part) : not built: rival C is not laid out
- C_ring (part) : not built: rival C is not laid out
- C_drc (part) : not built: no layout to check
- C_lvs (part) : not built: no layout to check
- C_pex (part) : not built: no layout to extract
- C_resim (part) : not built: no extracted netlist
- C_fault_cap_quarter (part) : not built: no layout of rival C to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- C_fault_half_width (part) : not built: no layout of rival C to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- C_fault_q_open (part) : not built: no layout of rival C to plant it in
- C_fault_spacing (part) : not built: no layout of rival C to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- C_fault_ring (part) : not built: no layout of rival C to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- C_fault_short (part) : not built: no layout of rival C to plant it in; no planted short exists on any layout yet
- base_layout (part) : not built: the baseline is not laid out
- base_centroid (part) : not built: the baseline is not laid out
- base_mim_array (part) : not built: the baseline is not laid out
- base_ring (part) : not built: the baseline is not laid out
- base_drc (part) : not built: no layout to check
- base_lvs (part) : not built: no layout to check
- base_pex (part) : not built: no layout to extract
- base_resim (part) : not built: no extracted netlist
- base_fault_cap_quarter (part) : not built: no layout of the baseline to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- base_fault_half_width (part) : not built: no layout of the baseline to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- base_fault_q_open (part) : not built: no layout of the baseline to plant it in
- base_fault_spacing (part) : not built: no layout of the baseline to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- base_fault_ring (part) : not built: no layout of the baseline to plant it in (the integrator's layout has its own, tests/cases/faults.tsv)
- base_fault_short (part) : not built: no layout of the baseline to plant it in; no planted short exists on any layout yet
- ranking (part) : not built: docs/ranking.md holds the baseline alone, before extraction; the rivals are not built
- handover_symbol (part) : not built: no winner before the rivals are built and ranked
- handover_lef (part) : not built: no winner, no layout
- handover_va (part) : not built: no winner
- handover_va_pex (part) : not built: no winner, no extracted filter
- handover_datasheet (part) : not built: no winner (docs/filter_base_datasheet.md is the baseline's, before layout)
- next_envdet (part) : not built: next release
- next_comparator (part) : not built: next release
- next_f0_dac (part) : not built: next release
- next_q_trim (part) : not built: next release
- next_ook_bench (part) : not built: next release
- option_npn_envdet (part) : not built: an option of the next release
