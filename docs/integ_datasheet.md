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
| integ_fu_tt | unity-gain frequency | 1 of 1 | 2.212 MHz (tt_1v2) | 2.212 MHz | 2.212 MHz (tt_1v2) | 0.9 fu_hand .. 1.1 fu_hand = 1.897 MHz .. 2.319 MHz | - | pass |
| integ_fu_corners | unity-gain frequency | 5 of 5 | 1.92 MHz (ss_1v08) | - | 2.395 MHz (ff_1v2) | - | - | printed |
| integ_ph_fu | phase at f_u | 6 of 6 | -93.04 deg (ff_1v2) | -92.66 deg | -92.4 deg (ss_1v08) | -100 deg .. -80 deg | - | pass |
| integ_a0 | gain over loss at f_u: 20 log10(G(f_u)/gout) | 6 of 6 | 45.31 dB (ss_1v08) | 46.34 dB | 46.85 dB (ff_1v2) | >= 30 dB | - | pass |
| integ_idd | supply current | 3 of 3 | 22.73 uA (ff_1v2) | 22.96 uA | 22.96 uA (tt_1v2) | <= 28.57 uA | - | pass |
| integ_mc_yield | MC yield ss_1v08: f_u within +/-10% of no-mismatch f_u | 1 of 1 | 1 (mc) | - | 1 (mc) | >= 0.95 | - | pass |
| pex_fu_tt | unity-gain frequency, extracted | 1 of 1 | 1.981 MHz (tt_1v2) | 1.981 MHz | 1.981 MHz (tt_1v2) | 0.9 fu_hand .. 1.1 fu_hand = 1.897 MHz .. 2.319 MHz | - | pass |
| pex_ph_fu | phase at f_u, extracted | 3 of 3 | -93.95 deg (ff_1v2) | -93.49 deg | -93.19 deg (ss_1v08) | -100 deg .. -80 deg | - | pass |
| pex_a0 | gain over loss at f_u, extracted | 3 of 3 | 44.69 dB (ss_1v08) | 45.68 dB | 46.14 dB (ff_1v2) | >= 30 dB | - | pass |
| pex_idd | supply current, extracted | 2 of 2 | 22.61 uA (ff_1v2) | 22.83 uA | 22.83 uA (tt_1v2) | <= 28.57 uA | - | pass |
| integ_area | layout area (bounding box, guard ring included) | 1 of 1 | 0.01858 mm2 (tt_1v2) | 0.01858 mm2 | 0.01858 mm2 (tt_1v2) | - | - | printed |
| integ_vout_dc | output DC at the held node, out - vcm | 6 of 6 | 0 (tt_1v2) | 0 | 0 (ff_1v08) | -1 mV .. 1 mV | - | pass |
| integ_idd_alive | supply current, lower bound (block alive) | 6 of 6 | 21.47 uA (ss_1v08) | 22.96 uA | 22.96 uA (tt_1v2) | >= 0.6 idd_hand = >= 12 uA | - | pass |
| pex_vout_dc | output DC at the held node, extracted | 3 of 3 | 0 (tt_1v2) | 0 | 0 (ff_1v2) | -1 mV .. 1 mV | - | pass |
| pex_idd_alive | supply current, lower bound, extracted | 3 of 3 | 21.36 uA (ss_1v08) | 22.83 uA | 22.83 uA (tt_1v2) | >= 0.6 idd_hand = >= 12 uA | - | pass |

Where each row was read (run folder, the make target that writes it, its corners):

- run/integ/integ_ac/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): integ_fu_tt, integ_fu_corners, integ_ph_fu, integ_a0, integ_idd, integ_vout_dc, integ_idd_alive
- run/integ/integ_mc/mc/meas.txt (`make mc`; ss_1v08, the summary of its runs): integ_mc_yield
- run/integ_pex/integ_ac/<corner>/meas.txt (`make pex`; tt_1v2, ss_1v08, ff_1v2): pex_fu_tt, pex_ph_fu, pex_a0, pex_idd, pex_vout_dc, pex_idd_alive
- run/integ/layout_area/<corner>/meas.txt (`make signoff`; tt_1v2): integ_area

Monte Carlo (mismatch, ss_1v08, 40 runs, fixed seeds 1..40): f_u mean 1.913 MHz, sigma/mean 2.63 %, yield within +/-10 % of the no-mismatch 1.92 MHz: 1.
From run/integ/integ_mc/mc/meas.txt, its runs in run/integ/integ_mc/ss_1v08/mc_runs.dat and the no-mismatch f_u in run/integ/integ_ac/ss_1v08/meas.txt (`make mc`); 40 runs: the full `make`'s count.

## Sign-off of the integ layout

The verdict lines of run/integ/layout/good/*.out (`make signoff`: build, DRC, LVS, ring, connectivity, area; `make pex`: extraction, pins, netgen LVS), run times left out:

| step | verdict |
|---|---|
| area | AREA good: 170.26 x 109.11 um = 0.01858 mm2 |
| conn | CONN good: ok (75 devices / 240 gates matched to 75 schematic MOS, 14 p-taps, 20 n-taps on their nets, no floating metal) |
| drc | DRC good: 0 violations (deck verdict pass, antenna rules on, density off) |
| lvs | LVS good: match |
| netgen | NETGEN good: match (2155 R shorted, 1480 C dropped) |
| pex | PEX good: integ_pex.spice, 256 devices |
| pex | PINS good: ok (vdd vss vin vcm out iref) |
| ring | RING good: ok (closed p-tap ring 170.20 x 109.05 um, width 0.80 um, 1628 contacts, encloses devices bbox 163.7 x 101.4 um) |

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

- A_f0 : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_A/README.md, "On the bootstrapped cell": 2.172 MHz at tt_1v2, met
- A_fmin_tune : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). Measured on the rival's branch, with the cell before its pseudo-resistors were bootstrapped (make in its worktree, run/filter_A/filt_tune/<corner>, the same decks and bounds): 0.98-1.19 MHz over the six corners, met
- A_fmax_tune : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). Measured on the rival's branch, with the cell before its pseudo-resistors were bootstrapped (make in its worktree, run/filter_A/filt_tune/<corner>, the same decks and bounds): 3.28-4.00 MHz over the six corners, met
- A_Q : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_A/README.md, "On the bootstrapped cell": 4.17 at tt_1v2, met
- A_idd : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_A/README.md, "On the bootstrapped cell": 101.5 uA (tt_1v2), 100.0 uA (ff_1v2) at rest, met
- A_thd : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_A/README.md, "On the bootstrapped cell": 3.95 % (tt_1v2), 7.29 % (ss_1v08), 3.98 % (ff_1v2) at 50 mV, the worse of the 12th period and steady state (HD2 2.30-4.60 %, HD3 1.70-5.57 %); missed at tt_1v2, ss_1v08, ff_1v2. Attempts (the README): the cells at twice the bias, two copies in antiphase; the balanced form not drawn
- A_mc_yield : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). Measured on the rival's branch, with the cell before its pseudo-resistors were bootstrapped (make in its worktree, run/filter_A/filt_mc/mc, the same decks and bounds): 1.0 of 40 runs, met
- A_mc_osc : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). Measured on the rival's branch, with the cell before its pseudo-resistors were bootstrapped (make in its worktree, run/filter_A/filt_mc/mc, the same decks and bounds): 0 of 40 runs grow, met
- A_area : not laid out. Pre-layout estimate: its 8 gm cells alone take 0.130 mm2 as the integ layout draws the cell (0.01627 mm2 each, the figure flow/filtdoc.tcl takes, docs/filter_base_datasheet.md) against the specification's 0.04 mm2 (docs/milestone1.md's method)
- A_thd_drift : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_A/README.md, "On the bootstrapped cell": 0.210 % (tt_1v2), 0.186 % (ss_1v08), 0.231 % (ff_1v2)
- A_idd_sig : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_A/README.md, "On the bootstrapped cell": 110.5 uA (tt_1v2), 98.7 uA (ss_1v08), 110.5 uA (ff_1v2) under the 50 mV sine in steady state, within 200 uA at the 1.2 V corners run (ss_1v2 not run)
- B_f0 : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_B/README.md, "On the bootstrapped cell": 2.235 MHz at tt_1v2, met
- B_fmin_tune : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). Measured on the rival's branch, with the cell before its pseudo-resistors were bootstrapped (make in its worktree, run/filter_B/filt_tune/<corner>, the same decks and bounds): 0.98-1.21 MHz over the six corners, met
- B_fmax_tune : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). Measured on the rival's branch, with the cell before its pseudo-resistors were bootstrapped (make in its worktree, run/filter_B/filt_tune/<corner>, the same decks and bounds): 3.26-4.74 MHz over the six corners, met
- B_Q : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_B/README.md, "On the bootstrapped cell": 3.60 at tt_1v2, met
- B_idd : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_B/README.md, "On the bootstrapped cell": 78.7 uA (tt_1v2), 77.7 uA (ff_1v2) at rest, met
- B_thd : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_B/README.md, "On the bootstrapped cell": 1.27 % (tt_1v2), 0.93 % (ss_1v08), 1.64 % (ff_1v2) at 50 mV, the worse of the 12th period and steady state (HD2 0.89-1.54 %, HD3 0.10-0.19 %); missed at tt_1v2, ff_1v2. Attempts (the README): the cells at twice the bias, two copies in antiphase; the balanced form not drawn
- B_mc_yield : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). Measured on the rival's branch, with the cell before its pseudo-resistors were bootstrapped (make in its worktree, run/filter_B/filt_mc/mc, the same decks and bounds): 1.0 of 40 runs, met
- B_mc_osc : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). Measured on the rival's branch, with the cell before its pseudo-resistors were bootstrapped (make in its worktree, run/filter_B/filt_mc/mc, the same decks and bounds): 0 of 40 runs grow, met
- B_area : not laid out. Pre-layout estimate about 0.104 mm2 by docs/milestone1.md's method (6 gm cells at 0.01627 mm2 each and 34 MIM units of 12u) against the specification's 0.04 mm2 (blocks/filter_B/README.md)
- B_thd_drift : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_B/README.md, "On the bootstrapped cell": 0.147 % (tt_1v2), 0.225 % (ss_1v08), 0.213 % (ff_1v2)
- B_idd_sig : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_B/README.md, "On the bootstrapped cell": 81.7 uA (tt_1v2), 75.6 uA (ss_1v08), 81.5 uA (ff_1v2) under the 50 mV sine in steady state, within 200 uA at the 1.2 V corners run (ss_1v2 not run)
- C_f0 : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_C/README.md, "On the bootstrapped cell": 2.326 MHz at tt_1v2, met
- C_fmin_tune : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). Measured on the rival's branch, with the cell before its pseudo-resistors were bootstrapped (make in its worktree, run/filter_C/filt_tune/<corner>, the same decks and bounds): 1.00-1.23 MHz over the six corners, met
- C_fmax_tune : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). Measured on the rival's branch, with the cell before its pseudo-resistors were bootstrapped (make in its worktree, run/filter_C/filt_tune/<corner>, the same decks and bounds): 3.36-4.20 MHz over the six corners, met
- C_Q : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_C/README.md, "On the bootstrapped cell": 4.09 at tt_1v2, met
- C_idd : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_C/README.md, "On the bootstrapped cell": 98.5 uA (tt_1v2), 97.0 uA (ff_1v2) at rest, met
- C_thd : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_C/README.md, "On the bootstrapped cell": 2.95 % (tt_1v2), 3.76 % (ff_1v2) at 50 mV, the worse of the 12th period and steady state (HD2 2.33 and 3.57 %, HD3 1.80 and 1.13 %); at ss_1v08 no steady state (3.04 % over the 12th period, 3.27 % after 800 periods with the output moving 25.5 % over the last 50: a slow large-signal mode). Attempts (the README): the cells at twice the bias, two copies in antiphase; the balanced form not drawn
- C_mc_yield : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). Measured on the rival's branch, with the cell before its pseudo-resistors were bootstrapped (make in its worktree, run/filter_C/filt_mc/mc, the same decks and bounds): 0.975 of 40 runs (seed 7 at Q 12.0), met
- C_mc_osc : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). Measured on the rival's branch, with the cell before its pseudo-resistors were bootstrapped (make in its worktree, run/filter_C/filt_mc/mc, the same decks and bounds): 0 of 40 runs grow, met
- C_area : not laid out. Pre-layout estimate about 0.137 mm2 (8 gm cells at 0.01627 mm2 each and the MIM units) against the specification's 0.04 mm2 (blocks/filter_C/README.md)
- C_thd_drift : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_C/README.md, "On the bootstrapped cell": 0.432 % (tt_1v2, the 100 mV point at its 800th period), 0.247 % (ff_1v2); at ss_1v08 25.5 % at 50 mV after 800 periods (no steady state)
- C_idd_sig : not run by make yet: blocks/filters.tsv leaves the rivals out until the benches' second values hold on them (xcheck of the branch's runs: 149 rival figures outside tolerance, mostly the kicked ring at out, no second-order ring in these topologies). On the bootstrapped cell, at the make test corners, runs named in blocks/filter_C/README.md, "On the bootstrapped cell": 121.8 uA (tt_1v2), 123.8 uA (ff_1v2) under the 50 mV sine in steady state, 100.6 uA at ss_1v08 after 800 periods (not steady), within 200 uA at the 1.2 V corners run (ss_1v2 not run)
- base_area : not laid out yet: the one layout drawn is the integrator's (blocks/integ). Pre-layout estimate 0.067 mm2 against the specification's 0.04 mm2 (flow/filtdoc.tcl: its 4 gm cells as the integ layout draws the cell, 0.0163 mm2 each, and its 11 cap_cmim units of 12u with their spacing, 0.0022 mm2; docs/filter_base_datasheet.md, make datasheet); the 4 cells alone take 0.065 mm2, so the cell's own layout must shrink (it grew from 0.0118 mm2 with the wider M2 and M4 the cell's headroom at ss 1.08 V needs, the 4x larger reference pair and sinks its matching needs, and the pseudo-resistors' bootstrap caps)
- sim_L_zdev : measured: 15.7-24.6 dB over the six corners, as Z_gnd; Z_tr alone 0.94-1.39 dB, over 1 dB at five corners (make, run/sim_L/sim_z/<corner>). Cause: the element's L (6.6-9.0 mH over the corners) resonates with the 0.43-0.49 pF shunt at a (one cell input) at 2.4-3.0 MHz, inside the decade: Z_gnd peaks 20.7-26.7 dB over the ideal on the dense sweep; Z_tr alone leaves its 1 dB band at 6.3-7.2 MHz (the first dense points outside), at or below the decade's top (7.0 MHz), rising above the ideal with the cells' excess phase and port capacitance
- sim_C_zdev : measured: 5.8-8.8 dB over the six corners, as Z_gnd (8.8 dB at ss_1v08, 5.8-5.9 dB at the other five); Z_tr alone 4.8-5.4 dB (make, run/sim_C/sim_z/<corner>). Cause: node y carries two cell inputs (~0.85 pF), so the gyrator puts L = C_y/G^2 in series with C (Z_tr's phase crosses 0 at that series resonance, 4.4-5.5 MHz over the corners, inside the decade; above it at ss_1v08 Z_gnd rises past the ideal at the decade's top), and the 0.42-0.49 pF shunt at a in parallel with C_n1 (1.18 pF) takes 2.4-3.2 dB off Z_gnd against Z_tr over the decade's lower half, where Z_gnd lies 3.2-3.9 dB below the ideal
- sim_FDNC_zdev : measured: 16.0-21.8 dB over the six corners, as Z_gnd; Z_tr alone 1.78-2.80 dB (make, run/sim_FDNC/sim_z/<corner>). Cause: |Z| = w^2 D rises past the shunt's 1/(w C_sh) at 3.0-3.8 MHz, so into a the element is the 0.42-0.49 pF shunt at the decade's top; Z_tr adds the three cells' excess phase there
- sim_FDNR_zdev : measured: 26.2-35.5 dB over the six corners, as Z_gnd; Z_tr alone 21.9-27.9 dB (make, run/sim_FDNR/sim_z/<corner>). Cause: it oscillates with its terminals held (sim_FDNR_osc: the loop of three integrators around y, "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, equation 19: unstable with any capacitance there unless damped); the shunt at a adds 4.3-7.6 dB
- sim_L_thd_sw : not measurable on the element alone: with its terminals held its integrating node c, whose DC hold the bench freezes over a .tran, charges with the cells' even-order output current, so the current out of b ramps and has no steady state (its DC from 1.2 uA at period 20 to 15.9 uA at period 300 at tt_1v2 and 172 mV; blocks/sims.tsv large = no: sim_sw is not run); the THD read after 12 periods depended on the window (0.36 % against 0.31 % drift-free at tt_1v2). Rival A, whose loop holds c, reads the L's cells in place (blocks/filter_A/README.md)
- sim_L_zerr_sw : as sim_L_thd_sw
- sim_C_thd_sw : measured: 2.98-8.28 % at 154.5 mV, the milestone's swing (rival A's C1, make, run/m1_A/swing/tt_1v2), b held (make, run/sim_C/sim_sw/<corner>)
- sim_R_thd_sw : measured: 1.03-1.37 % at 260.5 mV with b held (make, run/sim_R/sim_sw/<corner>; the cell reads the swing with half of it in common mode; the milestone's largest use, rival B's R1, make, run/m1_B/swing/tt_1v2)
- sim_FDNC_thd_sw : not measurable on the element alone: with its terminals held its two integrators in cascade have no DC path but the cells' output conductance, and the cells' rectified current charges them, so there is no steady state at large signal (blocks/sims.tsv large = no: sim_sw is not run; blocks/sim_FDNC/README.md); rival B, whose loop would hold them, is not built
- sim_FDNC_zerr_sw : as sim_FDNC_thd_sw
- sim_FDNR_thd_sw : not measurable on the element alone: it oscillates with its terminals held (sim_FDNR_osc; blocks/sims.tsv large = no: sim_sw is not run); rival C, where its terminals are not held, is not built
- sim_FDNR_zerr_sw : as sim_FDNR_thd_sw
- sim_FDNR_osc : measured: osc = 1 at all six corners after a 10 mV kick with both terminals held: the late ring (12-14 us) 11-21 uA rms, above the bench's 1 uA limit-cycle bound, though 1.3-2.3 dB below the early one (late over early -2.32 to -1.30 dB; make, run/sim_FDNR/sim_osc/<corner>). Cause: y, x1, x2 are a loop of three integrators, unstable for any capacitance at y unless damped ("Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, equation 19). The milestone's model of rival C is stable at every corner, its cells' port conductances damping the loop (docs/milestone1.md); rival C is not built
- sim_FDNR_tune_rev : measured: 3-5 reversals over 0.4x-3x (make, run/sim_FDNR/sim_tune/<corner>): the .ac of an element that oscillates; as sim_FDNR_osc
- gm_dG_vdd : measured: G moves -5.02 % (tt), -5.44 % (ss), -4.82 % (ff) from 1.2 to 1.08 V (make, run/gm/gm_supply/<corner>, the cell with its pseudo-resistors bootstrapped; -7.6, -8.4, -7.1 % before the reference was cascoded). Cause: the level-shifter's sinks MB4 copy 4.0 % less (tt) as their drain, V(in) - Vsg(M2), falls with the common mode, and the core's M3 loses 3.7 % to its own drain-induced Vth shift (its Vds = VDD/2 - Vsg(M5)); NMOS in this kit copy 5.5-11 % more per 0.1 V of drain at L = 8u-0.8u, and the 1.08 V stack has no room for a cascode on either. Attempts (sizing runs, cells/gm/README.md): a reference whose drain follows the sinks' (G -2.2 to -2.5 %, its cascode in triode at the low biases a filter's cells run at), the same with L = 1u or 0.8u bias devices (-1.8 to -2.2 %, the sinks' matching halved), self-cascoded sinks (need 0.16 V at a drain that sits at 0.15 V at ss 1.08 V)
- gm_dI_vdd : measured: the cell's largest branch change from 1.2 to 1.08 V is the core's and the output mirror's, -6.1 % (tt), -6.5 % (ss), -5.8 % (ff) (make, run/gm/gm_supply/<corner>, branches.dat; the reference's copy MB1 moves -0.2 %, was -7.2 %). Cause and attempts: as gm_dG_vdd; holding G against the core's DIBL moves the level-shifters' currents instead (attempt 1 moved MB1 by +4.6 %), so G and every current within 2 % together need a core whose Vds does not follow VDD/2
- sch_A (part) : not built: drawn (blocks/filter_A, its repair in its README) and measured on its branch, but make does not run it yet (blocks/filters.tsv: the benches' second values do not hold on it), so its rows are not measured here
- sch_B (part) : not built: drawn (blocks/filter_B, its repair in its README) and measured on its branch, but make does not run it yet (blocks/filters.tsv: the benches' second values do not hold on it), so its rows are not measured here
- sch_C (part) : not built: drawn (blocks/filter_C, its repair in its README) and measured on its branch, but make does not run it yet (blocks/filters.tsv: the benches' second values do not hold on it), so its rows are not measured here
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
- ranking (part) : not built: docs/ranking.md holds the baseline alone, before extraction; the rivals are drawn and measured on their branches, not by make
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
