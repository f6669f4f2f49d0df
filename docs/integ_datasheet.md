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
| integ_fu_tt | unity-gain frequency | 1 of 1 | 2.266 MHz (tt_1v2) | 2.266 MHz | 2.266 MHz (tt_1v2) | 0.9 fu_hand .. 1.1 fu_hand = 1.96 MHz .. 2.395 MHz | - | pass |
| integ_fu_corners | unity-gain frequency | 5 of 5 | 1.971 MHz (ss_1v08) | - | 2.448 MHz (ff_1v2) | - | - | printed |
| integ_ph_fu | phase at f_u | 6 of 6 | -93.57 deg (ff_1v2) | -93.15 deg | -92.86 deg (ss_1v08) | -100 deg .. -80 deg | - | pass |
| integ_a0 | gain over loss at f_u: 20 log10(G(f_u)/gout) | 6 of 6 | 45.54 dB (ss_1v08) | 46.53 dB | 47.06 dB (ff_1v2) | >= 30 dB | - | pass |
| integ_idd | supply current | 3 of 3 | 22.73 uA (ff_1v2) | 22.96 uA | 22.96 uA (tt_1v2) | <= 28.57 uA | - | pass |
| integ_mc_yield | MC yield ss_1v08: f_u within +/-10% of no-mismatch f_u | 1 of 1 | 1 (mc) | - | 1 (mc) | >= 0.95 | - | pass |
| pex_fu_tt | unity-gain frequency, extracted | 1 of 1 | 2.019 MHz (tt_1v2) | 2.019 MHz | 2.019 MHz (tt_1v2) | 0.9 fu_hand .. 1.1 fu_hand = 1.96 MHz .. 2.395 MHz | - | pass |
| pex_ph_fu | phase at f_u, extracted | 3 of 3 | -94.29 deg (ff_1v2) | -93.8 deg | -93.49 deg (ss_1v08) | -100 deg .. -80 deg | - | pass |
| pex_a0 | gain over loss at f_u, extracted | 3 of 3 | 44.84 dB (ss_1v08) | 45.8 dB | 46.25 dB (ff_1v2) | >= 30 dB | - | pass |
| pex_idd | supply current, extracted | 2 of 2 | 22.6 uA (ff_1v2) | 22.83 uA | 22.83 uA (tt_1v2) | <= 28.57 uA | - | pass |
| integ_area | layout area (bounding box, guard ring included) | 1 of 1 | 0.01736 mm2 (tt_1v2) | 0.01736 mm2 | 0.01736 mm2 (tt_1v2) | - | - | printed |
| integ_vout_dc | output DC at the held node, out - vcm | 6 of 6 | 0 (tt_1v2) | 0 | 0 (ff_1v08) | -1 mV .. 1 mV | - | pass |
| integ_idd_alive | supply current, lower bound (block alive) | 6 of 6 | 21.47 uA (ss_1v08) | 22.96 uA | 22.96 uA (tt_1v2) | >= 0.6 idd_hand = >= 12 uA | - | pass |
| pex_vout_dc | output DC at the held node, extracted | 3 of 3 | 0 (tt_1v2) | 0 | 0 (ff_1v2) | -1 mV .. 1 mV | - | pass |
| pex_idd_alive | supply current, lower bound, extracted | 3 of 3 | 21.36 uA (ss_1v08) | 22.83 uA | 22.83 uA (tt_1v2) | >= 0.6 idd_hand = >= 12 uA | - | pass |

Where each row was read (run folder, the make target that writes it, its corners):

- run/integ/integ_ac/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): integ_fu_tt, integ_fu_corners, integ_ph_fu, integ_a0, integ_idd, integ_vout_dc, integ_idd_alive
- run/integ/integ_mc/mc/meas.txt (`make mc`; ss_1v08, the summary of its runs): integ_mc_yield
- run/integ_pex/integ_ac/<corner>/meas.txt (`make pex`; tt_1v2, ss_1v08, ff_1v2): pex_fu_tt, pex_ph_fu, pex_a0, pex_idd, pex_vout_dc, pex_idd_alive
- run/integ/layout_area/<corner>/meas.txt (`make signoff`; tt_1v2): integ_area

Monte Carlo (mismatch, ss_1v08, 40 runs, fixed seeds 1..40): f_u mean 1.965 MHz, sigma/mean 2.60 %, yield within +/-10 % of the no-mismatch 1.971 MHz: 1.
From run/integ/integ_mc/mc/meas.txt, its runs in run/integ/integ_mc/ss_1v08/mc_runs.dat and the no-mismatch f_u in run/integ/integ_ac/ss_1v08/meas.txt (`make mc`); 40 runs: the full `make`'s count.

## Sign-off of the integ layout

The verdict lines of run/integ/layout/good/*.out (`make signoff`: build, DRC, LVS, ring, connectivity, area; `make pex`: extraction, pins, netgen LVS), run times left out:

| step | verdict |
|---|---|
| area | AREA good: 165.62 x 104.81 um = 0.01736 mm2 |
| conn | CONN good: ok (75 devices / 240 gates matched to 75 schematic MOS, 14 p-taps, 20 n-taps on their nets, no floating metal) |
| drc | DRC good: 0 violations (deck verdict pass, antenna rules on, density off) |
| lvs | LVS good: match |
| netgen | NETGEN good: match (2107 R shorted, 1452 C dropped) |
| pex | PEX good: integ_pex.spice, 252 devices |
| pex | PINS good: ok (vdd vss vin vcm out iref) |
| ring | RING good: ok (closed p-tap ring 165.56 x 104.75 um, width 0.80 um, 1578 contacts, encloses devices bbox 160.0 x 97.1 um) |

Planted faults and the checks' own cases (patches of a copy, tests/faults/faults.tsv; each must be caught by the checks named, a just-inside case must pass them; `make faults`, run/faults/<fault>/fault.out):

| fault | verdict |
|---|---|
| cap_quarter | FAULT cap_quarter: caught by lvs, netgen, sim (still passes drc, ring, conn) |
| half_width | FAULT half_width: caught by lvs, conn, netgen (still passes drc, ring) |
| out_open | FAULT out_open: caught by lvs, conn, netgen (still passes drc, ring) |
| spacing | FAULT spacing: caught by drc (still passes lvs, ring, conn) |
| spacing_0p205 | FAULT spacing_0p205: caught by drc (still passes lvs, ring, conn) |
| spacing_0p210 | FAULT spacing_0p210: just inside, passes drc |
| ring_removed | FAULT ring_removed: caught by ring (still passes drc, lvs, conn) |
| ring_gap | FAULT ring_gap: caught by ring (still passes drc, lvs, conn) |
| island | FAULT island: caught by conn, sim (still passes drc, lvs, ring) |
| ring_tie_cut | FAULT ring_tie_cut: caught by conn (still passes drc, lvs, ring, sim) |
| vss_via_cut | FAULT vss_via_cut: caught by conn (still passes drc, lvs, ring) |
| vdd_via_cut | FAULT vdd_via_cut: caught by lvs, conn (still passes drc, ring) |
| finger_split | FAULT finger_split: caught by conn (still passes drc, lvs, ring) |
| ng_change | FAULT ng_change: caught by conn (still passes lvs) |
| pin_order | FAULT pin_order: caught by pins (still passes netgen) |
| roundtrip_trust | FAULT roundtrip_trust: caught by pins, netgen |
| lvs_w_klayout | FAULT lvs_w_klayout: caught by lvs (still passes drc, ring, conn, pins, netgen) |
| lvs_w_netgen | FAULT lvs_w_netgen: caught by lvs, netgen (still passes ring, conn, pins) |
| lvs_w_inside_netgen | FAULT lvs_w_inside_netgen: caught by lvs (still passes ring, conn, pins, netgen) |
| lvs_port_swap | FAULT lvs_port_swap: caught by lvs (still passes drc, ring, conn, pins, netgen) |
| conn_w_past | FAULT conn_w_past: caught by conn, lvs (still passes ring, pins, netgen) |
| conn_w_inside | FAULT conn_w_inside: caught by lvs (still passes ring, conn, pins, netgen) |
| ring_contact_gap_2p9 | FAULT ring_contact_gap_2p9: just inside, passes drc, lvs, ring, conn |
| ring_contact_gap_3p1 | FAULT ring_contact_gap_3p1: caught by ring (still passes drc, lvs, conn) |
| ring_m1_break | FAULT ring_m1_break: caught by ring (still passes drc, lvs, conn) |
| ring_contacts_thinned | FAULT ring_contacts_thinned: caught by ring (still passes drc, lvs, conn) |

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
- base_area : not laid out yet: the one layout drawn is the integrator's (blocks/integ). Pre-layout estimate 0.063 mm2 against the specification's 0.04 mm2 (flow/filtdoc.tcl: its 4 gm cells as the integ layout draws the cell, 0.0151 mm2 each, and its 12 cap_cmim units of 12u with their spacing, 0.0024 mm2; docs/filter_base_datasheet.md, make datasheet); the 4 cells alone take 0.060 mm2, so the cell's own layout must shrink (it grew from 0.0118 mm2 with the wider M2 and M4 the cell's headroom at ss 1.08 V needs, and the 4x larger reference pair and sinks its matching needs)
- sim_L_zdev : measured: 13.1-20.1 dB over the six corners, as Z_gnd; Z_tr alone 1.09-1.61 dB (make, run/sim_L/sim_z/<corner>). Cause: the element's L (6.3-8.8 mH over the corners) resonates with the 0.40-0.46 pF shunt at a (one cell input) at 2.5-3.2 MHz, inside the decade: Z_gnd peaks 18.6-23.9 dB over the ideal on the dense sweep; Z_tr alone leaves its 1 dB band at 5.8-6.9 MHz, below the decade's top (7.0 MHz), rising above the ideal with the cells' excess phase and port capacitance
- sim_C_zdev : measured: 5.4-6.1 dB over the six corners, as Z_gnd; Z_tr alone 4.4-5.0 dB (make, run/sim_C/sim_z/<corner>). Cause: node y carries two cell inputs (~0.8 pF), so the gyrator puts L = C_y/G^2 in series with C (Z_tr's phase crosses 0 at that series resonance, 4.6-5.9 MHz over the corners, inside the decade), and the 0.40-0.46 pF shunt at a in parallel with C_n1 (1.16 pF) takes 3.2-3.6 dB off Z_gnd over the decade's lower half
- sim_FDNC_zdev : measured: 14.7-20.8 dB over the six corners, as Z_gnd; Z_tr alone 1.32-2.34 dB (make, run/sim_FDNC/sim_z/<corner>). Cause: |Z| = w^2 D rises past the shunt's 1/(w C_sh) at 3.2-4.0 MHz, so into a the element is the 0.40-0.46 pF shunt at the decade's top; Z_tr adds the three cells' excess phase there
- sim_FDNR_zdev : measured: 24.3-33.1 dB over the six corners, as Z_gnd; Z_tr alone 20.7-26.9 dB (make, run/sim_FDNR/sim_z/<corner>). Cause: it oscillates with its terminals held (sim_FDNR_osc: the loop of three integrators around y, "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, equation 19: unstable with any capacitance there unless damped); the shunt at a adds 3.6-6.2 dB
- sim_L_thd_sw : measured: 0.79-1.09 % at 153 mV, the milestone's swing, b held (make, run/sim_L/sim_sw/<corner>); missed at ss_1v08 (1.09 %)
- sim_C_thd_sw : measured: 4.3-10.5 % at 135 mV, the milestone's swing, b held (make, run/sim_C/sim_sw/<corner>)
- sim_R_thd_sw : measured: 1.9-3.3 % at 233 mV with b held (make, run/sim_R/sim_sw/<corner>; the cell reads the swing with half of it in common mode; the milestone's largest use, rival C)
- sim_FDNC_thd_sw : not measurable on the element alone: with its terminals held its two integrators in cascade have no DC path but the cells' output conductance, and the cells' rectified current charges them, so there is no steady state at large signal (blocks/sims.tsv large = no: sim_sw is not run; blocks/sim_FDNC/README.md); rival B, whose loop would hold them, is not built
- sim_FDNC_zerr_sw : as sim_FDNC_thd_sw
- sim_FDNR_thd_sw : not measurable on the element alone: it oscillates with its terminals held (sim_FDNR_osc; blocks/sims.tsv large = no: sim_sw is not run); rival C, where its terminals are not held, is not built
- sim_FDNR_zerr_sw : as sim_FDNR_thd_sw
- sim_FDNR_osc : measured: osc = 1 at all six corners after a 10 mV kick with both terminals held, the ring not dying out (late over early -0.31 to +0.73 dB; make, run/sim_FDNR/sim_osc/<corner>). Cause: y, x1, x2 are a loop of three integrators, unstable for any capacitance at y unless damped ("Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, equation 19). The milestone's model of rival C is stable at every corner, its cells' port conductances damping the loop (docs/milestone1.md); rival C is not built
- sim_FDNR_tune_rev : measured: 2-4 reversals over 0.4x-3x (make, run/sim_FDNR/sim_tune/<corner>): the .ac of an element that oscillates; as sim_FDNR_osc
- gm_dG_vdd : measured: G moves -5.02 % (tt), -5.37 % (ss), -4.82 % (ff) from 1.2 to 1.08 V (make, run/gm/gm_supply/<corner>; -7.6, -8.4, -7.1 % before the reference was cascoded). Cause: the level-shifter's sinks MB4 copy 4.0 % less (tt) as their drain, V(in) - Vsg(M2), falls with the common mode, and the core's M3 loses 3.7 % to its own drain-induced Vth shift (its Vds = VDD/2 - Vsg(M5)); NMOS in this kit copy 5.5-11 % more per 0.1 V of drain at L = 8u-0.8u, and the 1.08 V stack has no room for a cascode on either. Attempts (sizing runs, cells/gm/README.md): a reference whose drain follows the sinks' (G -2.2 to -2.5 %, its cascode in triode at the low biases a filter's cells run at), the same with L = 1u or 0.8u bias devices (-1.8 to -2.2 %, the sinks' matching halved), self-cascoded sinks (need 0.16 V at a drain that sits at 0.15 V at ss 1.08 V)
- gm_dI_vdd : measured: the cell's largest branch change from 1.2 to 1.08 V is the core's and the output mirror's, -6.1 % (tt), -6.4 % (ss), -5.8 % (ff) (make, run/gm/gm_supply/<corner>, branches.dat; the reference's copy MB1 moves -0.2 %, was -7.2 %). Cause and attempts: as gm_dG_vdd; holding G against the core's DIBL moves the level-shifters' currents instead (attempt 1 moved MB1 by +4.6 %), so G and every current within 2 % together need a core whose Vds does not follow VDD/2
- base_f0_shift : measured: f0 after the 50 mV burst in steady state sits 6.3 % (ss_1v2) to 7.7 % (ff_1v08) above the small-signal f0, over 5 % at every corner (make, run/filter_base/filt_thd/<corner>). Cause: the cells' quasi-floating gates rectify the signal (G +6.2-7.0 % after 400 periods of 100 mV on the cell alone, gm_gdrift), and the block's small caps and low cell bias, which keep 30 mV of headroom at 3.0 MHz at ss 1.08 V (base_fmax_tune), make that a larger share of f0. Attempts at tt_1v2, the same bench at 50 mV (sizing runs): the milestone's caps (C1 8, C2 16 units) with G1, G2 at the nominal bias and Gi, Gq at 0.125: 2.5 %, but f0 at ss 1.08 V 1.78 MHz and 3.0 MHz out of reach there; the same caps with the cells at 0.64 and 0.12: 3.4 %, f0 1.56 MHz at tt_1v2 (base_f0 missed); C1 4, C2 10 with the cells at 1 and 0.125: 4.6 %, f0 3.2 MHz at tt_1v2; C1 4, C2 10 at 0.64 and 0.12: 5.7 %, and 3.0 MHz at ss 1.08 V not on the tuning sweep's points within the headroom; a core re-ratio (M1 1.5x, M2 0.75x) to free the headroom larger caps would spend lost G and needed 2.4x the bias for 3.0 MHz at ss 1.08 V; the pseudo-resistors' bias sinks MS3 at 12u instead of 25u (twice their current; sizing runs of make's benches in a copy of the repository with the reference pair at 8u/4u): the cell's 400-period drift at tt_1v2 6.75 -> 3.51 % (8u: 2.03 %), but the filter's shift only 7.53 -> 6.57 % (tt_1v2) and 7.68 -> 6.41 % (ff_1v08), with THD at 50 mV 15-20 % higher (0.171 %, 0.244 %): the cells' own drift is not what holds the filter's shift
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
- A_fault_cap_quarter (part) : not built: no layout of rival A to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
- A_fault_half_width (part) : not built: no layout of rival A to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
- A_fault_q_open (part) : not built: no layout of rival A to plant it in
- A_fault_spacing (part) : not built: no layout of rival A to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
- A_fault_ring (part) : not built: no layout of rival A to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
- A_fault_short (part) : not built: no layout of rival A to plant it in; no planted short exists on any layout yet
- B_layout (part) : not built: rival B is not laid out
- B_centroid (part) : not built: rival B is not laid out
- B_mim_array (part) : not built: rival B is not laid out
- B_ring (part) : not built: rival B is not laid out
- B_drc (part) : not built: no layout to check
- B_lvs (part) : not built: no layout to check
- B_pex (part) : not built: no layout to extract
- B_resim (part) : not built: no extracted netlist
- B_fault_cap_quarter (part) : not built: no layout of rival B to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
- B_fault_half_width (part) : not built: no layout of rival B to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
- B_fault_q_open (part) : not built: no layout of rival B to plant it in
- B_fault_spacing (part) : not built: no layout of rival B to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
- B_fault_ring (part) : not built: no layout of rival B to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
- B_fault_short (part) : not built: no layout of rival B to plant it in; no planted short exists on any layout yet
- C_layout (part) : not built: rival C is not laid out
- C_centroid (part) : not built: rival C is not laid out
- C_mim_array (part) : not built: rival C is not laid out
- C_ring (part) : not built: rival C is not laid out
- C_drc (part) : not built: no layout to check
- C_lvs (part) : not built: no layout to check
- C_pex (part) : not built: no layout to extract
- C_resim (part) : not built: no extracted netlist
- C_fault_cap_quarter (part) : not built: no layout of rival C to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
- C_fault_half_width (part) : not built: no layout of rival C to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
- C_fault_q_open (part) : not built: no layout of rival C to plant it in
- C_fault_spacing (part) : not built: no layout of rival C to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
- C_fault_ring (part) : not built: no layout of rival C to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
- C_fault_short (part) : not built: no layout of rival C to plant it in; no planted short exists on any layout yet
- base_layout (part) : not built: the baseline is not laid out
- base_centroid (part) : not built: the baseline is not laid out
- base_mim_array (part) : not built: the baseline is not laid out
- base_ring (part) : not built: the baseline is not laid out
- base_drc (part) : not built: no layout to check
- base_lvs (part) : not built: no layout to check
- base_pex (part) : not built: no layout to extract
- base_resim (part) : not built: no extracted netlist
- base_fault_cap_quarter (part) : not built: no layout of the baseline to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
- base_fault_half_width (part) : not built: no layout of the baseline to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
- base_fault_q_open (part) : not built: no layout of the baseline to plant it in
- base_fault_spacing (part) : not built: no layout of the baseline to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
- base_fault_ring (part) : not built: no layout of the baseline to plant it in (the integrator's layout has its own, tests/faults/faults.tsv)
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
