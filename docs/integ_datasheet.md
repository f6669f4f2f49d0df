# integ and gm datasheet

Made by `make datasheet` (flow/datasheet.tcl) from run/ on 2026-12-16. Bias as the hand sizing picked it: I0 = 5 uA from the reference pin; V+ and V- at VDD/2.
Corners: MOS tt/ss/ff at 1.2 V and 1.08 V, the MIM corner paired (ss with cap_wcs, ff with cap_bcs), 27 C.

| row | figure | corners run | min | typ (tt 1.2 V) | max | limit | brief | result |
|---|---|---|---|---|---|---|---|---|
| gm_G_nom | G at nominal bias | 6 | 243.4 uS | 319.6 uS | 370.5 uS | - | - | printed |
| gm_mono | G monotonic in bias | 6 | 1 | 1 | 1 | 1 ..  | - | pass |
| gm_tune_ratio | G(top bias)/G(bottom bias) | 6 | 2.607 | 2.655 | 2.74 | 1.875 ..  | - | pass |
| gm_thd | THD, 50 mV pk diff at 2.2 MHz | 6 | 5.767% | 6.401% | 6.98% |  .. 1% | - | unmet (on the list) |
| gm_idd | supply current incl. reference | 3 | 26.36 uA | 29.98 uA | 33.92 uA |  .. 40 uA | - | pass |
| gm_iin | DC input current at V+ | 6 | 748.1 nA | 1.104 uA | 1.235 uA | - | - | printed |
| gm_vn | input-referred noise at 2.2 MHz | 6 | 15.12 nV/rtHz | 15.82 nV/rtHz | 17.36 nV/rtHz | - | - | printed |
| integ_fu_tt | unity-gain frequency | 1 | 2.327 MHz | 2.327 MHz | 2.327 MHz | 2.024 MHz .. 2.474 MHz | - | pass |
| integ_fu_corners | unity-gain frequency | 5 | 1.614 MHz | 2.327 MHz | 2.99 MHz | - | - | printed |
| integ_ph_fu | phase at f_u | 6 | -95.7deg | -94.65deg | -93.57deg | -100deg .. -80deg | - | pass |
| integ_a0 | low-frequency gain | 6 | 39.97dB | 41.52dB | 42.11dB | 30dB ..  | - | pass |
| integ_idd | supply current | 3 | 26.36 uA | 29.98 uA | 33.92 uA |  .. 40 uA | - | pass |
| integ_mc_yield | MC yield ss_1v08: f_u within +/-10% of no-mismatch f_u | 1 | 1 |  | 1 | 0.95 ..  | - | pass |
| pex_fu_tt | unity-gain frequency, extracted | 1 | 2.289 MHz | 2.289 MHz | 2.289 MHz | 2.024 MHz .. 2.474 MHz | - | pass |
| pex_ph_fu | phase at f_u, extracted | 3 | -96.18deg | -95.09deg | -94.07deg | -100deg .. -80deg | - | pass |
| pex_a0 | low-frequency gain, extracted | 3 | 39.94dB | 41.48dB | 42.07dB | 30dB ..  | - | pass |
| pex_idd | supply current, extracted | 2 | 29.92 uA | 29.92 uA | 33.82 uA |  .. 40 uA | - | pass |
| gm_thd_pd | THD of a pseudo-differential pair of gm cells, 50 mV pk differential at 2.2 MHz | 6 | 0.8314% | 0.8962% | 1.017% | - | - | printed |
| gm_headroom | smallest Vds - Vdsat over the cell's transistors | 6 | 52.09 mV | 91.36 mV | 110.1 mV | 30 mV ..  | - | pass |
| integ_area | layout area (bounding box, guard ring included) | 1 | 0.02843 mm2 | 0.02843 mm2 | 0.02843 mm2 | - | - | printed |

Monte Carlo (mismatch, ss 1.08 V, fixed seeds 1..40): f_u mean 1.612 MHz, sigma/mean 1.53 %, yield within +/-10 % of the no-mismatch 1.614 MHz: 1.

## Sign-off of the integ layout

| step | verdict |
|---|---|
| drc | DRC good: 0 violations (32.4 s) |
| lvs | LVS good: match (7.3 s) |
| ring | RING good: ok (closed p-tap ring 144.40 x 196.72 um, width 0.80 um, 1992 contacts, encloses devices bbox 126.5 x 187.6 um) |
| pex | PEX good: integ_pex.spice |

Planted faults (each must be caught):

| fault | verdict |
|---|---|
| cap_quarter | LVS cap_quarter: MISMATCH (7.4 s; deck says no match; see run/integ/layout/cap_quarter/lvs); FAULT cap_quarter: extracted f_u = 8.35e+06 Hz, 3.72 x the hand value; FAULT cap_quarter: checker fails pex_fu_tt (caught); FAULT cap_quarter: caught by lvs |
| half_width | LVS half_width: MISMATCH (7.7 s; deck says no match; see run/integ/layout/half_width/lvs); FAULT half_width: caught by lvs |
| out_open | LVS out_open: MISMATCH (7.7 s; deck says no match; see run/integ/layout/out_open/lvs); FAULT out_open: caught by lvs |
| ring_gap | DRC ring_gap: 0 violations (35.1 s); RING ring_gap: FAIL ring open (p-tap around the block has a gap; no closed loop); FAULT ring_gap: caught by ring |
| ring_removed | RING ring_removed: FAIL ring missing (no p-tap structure around the devices); FAULT ring_removed: caught by ring |
| spacing | DRC spacing: 1 violations (35.1 s); FAULT spacing: caught by drc |

## Bode plot

![integ Bode plot](integ_bode.png)

## gm against bias

![G against I0 at every corner run, with the hand model](gm_tune.png)

## Unmet list (binding and issue rows not yet met)

- # Binding rows not yet met. CI prints this list; no release while it holds a row.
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
