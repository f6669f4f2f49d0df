# integ and gm datasheet

Made by `make datasheet` (flow/datasheet.tcl) from run/ on 2026-12-16. Bias as the hand sizing picked it: I0 = 5 uA from the reference pin; V+ and V- at VDD/2.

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

| row | figure | corners run | min | typ | max | limit | brief | result |
|---|---|---|---|---|---|---|---|---|
| gm_G_nom | G at nominal bias | 6 of 6 | 243.4 uS (ss_1v08) | 319.6 uS | 370.5 uS (ff_1v2) | - | - | printed |
| gm_mono | G monotonic in bias | 6 of 6 | 1 (tt_1v2) | 1 | 1 (ff_1v08) | >= 1 | - | pass |
| gm_tune_ratio | G(top bias)/G(bottom bias) | 6 of 6 | 2.607 (ff_1v2) | 2.655 | 2.74 (ss_1v08) | >= 1.875 | - | pass |
| gm_thd | THD, 50 mV pk diff at 2.2 MHz | 6 of 6 | 5.767 % (ss_1v08) | 6.401 % | 6.98 % (ff_1v2) | <= 1 % | - | unmet (on the list) |
| gm_idd | supply current incl. reference | 3 of 3 | 26.36 uA (ss_1v2) | 29.98 uA | 33.92 uA (ff_1v2) | <= 40 uA | - | pass |
| gm_iin | DC input current at V+ | 6 of 6 | 748.1 nA (ss_1v08) | 1.104 uA | 1.235 uA (ff_1v2) | - | - | printed |
| gm_vn | input-referred noise at 2.2 MHz | 6 of 6 | 15.12 nV/rtHz (ff_1v2) | 15.82 nV/rtHz | 17.36 nV/rtHz (ss_1v08) | - | - | printed |
| integ_fu_tt | unity-gain frequency | 1 of 1 | 2.327 MHz (tt_1v2) | 2.327 MHz | 2.327 MHz (tt_1v2) | 0.9 fu_hand .. 1.1 fu_hand = 2.024 MHz .. 2.474 MHz | - | pass |
| integ_fu_corners | unity-gain frequency | 5 of 5 | 1.614 MHz (ss_1v08) | - | 2.99 MHz (ff_1v2) | - | - | printed |
| integ_ph_fu | phase at f_u | 6 of 6 | -95.7 deg (ff_1v2) | -94.65 deg | -93.57 deg (ss_1v08) | -100 deg .. -80 deg | - | pass |
| integ_a0 | low-frequency gain | 6 of 6 | 39.97 dB (ss_1v08) | 41.52 dB | 42.11 dB (ff_1v2) | >= 30 dB | - | pass |
| integ_idd | supply current | 3 of 3 | 26.36 uA (ss_1v2) | 29.98 uA | 33.92 uA (ff_1v2) | <= 40 uA | - | pass |
| integ_mc_yield | MC yield ss_1v08: f_u within +/-10% of no-mismatch f_u | 1 of 1 | 1 (mc) | - | 1 (mc) | >= 0.95 | - | pass |
| pex_fu_tt | unity-gain frequency, extracted | 1 of 1 | 2.289 MHz (tt_1v2) | 2.289 MHz | 2.289 MHz (tt_1v2) | 0.9 fu_hand .. 1.1 fu_hand = 2.024 MHz .. 2.474 MHz | - | pass |
| pex_ph_fu | phase at f_u, extracted | 3 of 3 | -96.18 deg (ff_1v2) | -95.09 deg | -94.07 deg (ss_1v08) | -100 deg .. -80 deg | - | pass |
| pex_a0 | low-frequency gain, extracted | 3 of 3 | 39.94 dB (ss_1v08) | 41.48 dB | 42.07 dB (ff_1v2) | >= 30 dB | - | pass |
| pex_idd | supply current, extracted | 2 of 2 | 29.92 uA (tt_1v2) | 29.92 uA | 33.82 uA (ff_1v2) | <= 40 uA | - | pass |
| gm_thd_pd | THD of a pseudo-differential pair of gm cells, 50 mV pk differential at 2.2 MHz | 6 of 6 | 0.8314 % (ff_1v2) | 0.8962 % | 1.017 % (ss_1v08) | - | - | printed |
| gm_headroom | smallest Vds - Vdsat over the cell's transistors | 6 of 6 | 52.09 mV (ss_1v08) | 91.36 mV | 110.1 mV (ss_1v2) | >= 30 mV | - | pass |
| integ_area | layout area (bounding box, guard ring included) | 1 of 1 | 0.02843 mm2 (tt_1v2) | 0.02843 mm2 | 0.02843 mm2 (tt_1v2) | - | - | printed |
| integ_vout_dc | output DC at the held node, out - vcm | 6 of 6 | 0 (tt_1v2) | 0 | 0 (ff_1v08) | -1 mV .. 1 mV | - | pass |
| integ_idd_alive | supply current, lower bound (block alive) | 6 of 6 | 23.93 uA (ss_1v08) | 29.98 uA | 33.92 uA (ff_1v2) | >= 3 I0_hand = >= 15 uA | - | pass |
| pex_vout_dc | output DC at the held node, extracted | 3 of 3 | 0 (tt_1v2) | 0 | 0 (ff_1v2) | -1 mV .. 1 mV | - | pass |
| pex_idd_alive | supply current, lower bound, extracted | 3 of 3 | 23.89 uA (ss_1v08) | 29.92 uA | 33.82 uA (ff_1v2) | >= 3 I0_hand = >= 15 uA | - | pass |

Monte Carlo (mismatch, ss_1v08, 40 runs, fixed seeds 1..40): f_u mean 1.612 MHz, sigma/mean 1.53 %, yield within +/-10 % of the no-mismatch 1.614 MHz: 1.

## Sign-off of the integ layout

| step | verdict |
|---|---|
| area | AREA good: 144.46 x 196.78 um = 0.02843 mm2 |
| conn | CONN good: ok (32 devices / 210 gates matched to 30 schematic MOS, 10 p-taps, 16 n-taps on their nets, no floating metal; 0.2 s) |
| drc | DRC good: 0 violations (deck verdict pass, antenna rules on, density off; 25.7 s) |
| lvs | LVS good: match (5.3 s) |
| netgen | NETGEN good: match (2451 R shorted, 907 C dropped; 0.0 s) |
| pex | PEX good: integ_pex.spice (1.5 s) |
| pex | PINS good: ok (vdd vss vin vcm out iref) |
| ring | RING good: ok (closed p-tap ring 144.40 x 196.72 um, width 0.80 um, 1992 contacts, encloses devices bbox 126.5 x 187.6 um) |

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

## gm against bias

![G against I0 at every corner run, with the hand model](gm_tune.png)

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
- base_f0 : filter_base not built yet
- base_fmin_tune : filter_base not built yet
- base_fmax_tune : filter_base not built yet
- base_Q : filter_base not built yet
- base_idd : filter_base not built yet
- base_thd : filter_base not built yet
- base_mc_yield : filter_base not built yet
- base_mc_osc : filter_base not built yet
- base_area : filter_base not built yet
- sim_L_zdev : sim_L not built yet
- sim_C_zdev : sim_C not built yet
- sim_R_zdev : sim_R not built yet
- sim_FDNC_zdev : sim_FDNC not built yet
- sim_FDNR_zdev : sim_FDNR not built yet
- gm_thd : gm cell THD at 50 mV pk is ~6% (weak-inversion class-AB core: HD2 from N/P asymmetry, HD3 from the exponential law); fully-differential use cancels HD2 - see cells/gm/README.md
