# gm datasheet: the balanced class-AB transconductor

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

Pins vdd vss inp inn outp outn iref; I(outp) = -I(outn) = G (V(inp) - V(inn)), G tuned by the current into iref. Design: cells/gm/README.md; the candidates weighed against it: docs/gm_candidates.md.

| row | figure | corners run | min | typ | max | limit | specification | result |
|---|---|---|---|---|---|---|---|---|
| gm_G_nom | G at 2.2 MHz, nominal bias | 6 of 6 | 37.59 uS (ss_1v08) | 42.59 uS | 43.43 uS (ff_1v2) | - | - | printed |
| gm_mono | G monotonic in bias | 6 of 6 | 1 (tt_1v2) | 1 | 1 (ff_1v08) | >= 1 | - | pass |
| gm_tune_ratio | G(top bias)/G(bottom bias) | 6 of 6 | 2.378 (ss_1v2) | 2.383 | 2.448 (ff_1v08) | >= 1.875 | - | pass |
| gm_thd | THD of I(outp), 50 mV pk diff at 2.2 MHz | 6 of 6 | 0.205 % (ff_1v2) | 0.2164 % | 0.2423 % (ss_1v08) | <= 1 % | - | pass |
| gm_thd100 | THD of I(outp), 100 mV pk diff at 2.2 MHz | 6 of 6 | 0.4316 % (ff_1v2) | 0.4556 % | 0.5116 % (ss_1v08) | <= 1 % | - | pass |
| gm_thd10 | THD of I(outp), 10 mV pk diff at 2.2 MHz | 6 of 6 | 0.04112 % (ff_1v2) | 0.04271 % | 0.048 % (ss_1v08) | - | - | printed |
| gm_thd25 | THD of I(outp), 25 mV pk diff at 2.2 MHz | 6 of 6 | 0.1018 % (ff_1v2) | 0.1063 % | 0.1198 % (ss_1v08) | - | - | printed |
| gm_thd200 | THD of I(outp), 200 mV pk diff at 2.2 MHz | 6 of 6 | 0.9846 % (ff_1v2) | 1.048 % | 1.153 % (ss_1v08) | - | - | printed |
| gm_thd400 | THD of I(outp), 400 mV pk diff at 2.2 MHz | 6 of 6 | 2.228 % (ss_1v08) | 2.54 % | 2.678 % (ss_1v2) | - | - | printed |
| gm_thd_diff | THD of I(outp) - I(outn), 100 mV pk diff | 6 of 6 | 0.1635 % (ff_1v2) | 0.1869 % | 0.2109 % (ss_1v08) | - | - | printed |
| gm_thd100s | THD of I(outp), 100 mV pk diff, after 400 periods | 6 of 6 | 0.413 % (ff_1v2) | 0.4371 % | 0.4898 % (ss_1v08) | - | - | printed |
| gm_gdrift | G after 400 periods of a 100 mV sine, over G after 11 | 6 of 6 | 3.748 % (ss_1v2) | 4.043 % | 4.666 % (ss_1v08) | - | - | printed |
| gm_match | \|I1(outp) + I1(outn)\| / \|I1(outp)\|, 50 mV pk diff | 6 of 6 | 0.008141 % (ss_1v08) | 0.0098 % | 0.01092 % (ff_1v08) | <= 1 % | - | pass |
| gm_cmrr | CMRR at 2.2 MHz, I(outp) | 6 of 6 | 53.38 dB (ff_1v2) | 53.91 dB | 55.53 dB (ss_1v08) | >= 40 dB | - | pass |
| gm_gpgn | \|G from V+\| / \|G from V-\| at 2.2 MHz | 6 of 6 | 0.9979 (ff_1v2) | 0.998 | 0.9983 (ss_1v08) | - | - | printed |
| gm_ph | phase of I(outp) against V+ - V- at 2.2 MHz | 6 of 6 | -3.569 deg (ff_1v08) | -3.245 deg | -3.143 deg (ss_1v2) | - | - | printed |
| gm_idd | supply current incl. reference | 3 of 3 | 21.58 uA (ss_1v2) | 23.1 uA | 24.14 uA (ff_1v2) | <= 28.57 uA | - | pass |
| gm_iin | DC input current at V+ | 6 of 6 | 25.85 nA (ss_1v08) | 103.7 nA | 140.4 nA (ff_1v2) | - | - | printed |
| gm_vn | input-referred noise density at 2.2 MHz | 6 of 6 | 71.19 nV/rtHz (ff_1v2) | 71.38 nV/rtHz | 74.7 nV/rtHz (ss_1v08) | - | - | printed |
| gm_vn_int | input noise integrated over f0/Q (1.925-2.475 MHz) | 6 of 6 | 53.12 uV (ff_1v2) | 53.26 uV | 55.73 uV (ss_1v08) | - | - | printed |
| gm_v1pct | peak differential input at 1 % THD of I(outp) | 6 of 6 | 177.1 mV (ss_1v08) | 192.4 mV | 202.5 mV (ff_1v2) | - | - | printed |
| gm_dr | dynamic range: v1pct/sqrt2 over vn_int | 6 of 6 | 67.03 dB (ss_1v08) | 68.14 dB | 68.61 dB (ff_1v2) | - | - | printed |
| gm_dr_ua | dynamic range per microampere: dr_db - 10 log10(idd/1 uA) | 6 of 6 | 54.14 dB (ss_1v08) | 54.51 dB | 54.78 dB (ff_1v2) | - | - | printed |
| gm_mc_yield | MC yield ss_1v08: G within +/-10% of no-mismatch G | 1 of 1 | 1 (mc) | - | 1 (mc) | - | - | printed |
| gm_mc_G_sigma | MC sigma/mean of G at 2.2 MHz | 1 of 1 | 0.03442 (mc) | - | 0.03442 (mc) | - | - | printed |
| gm_mc_match | MC worst \|I(outp) + I(outn)\| / \|I(outp)\| | 1 of 1 | 5.64 % (mc) | - | 5.64 % (mc) | - | - | printed |
| gm_mc_cmrr | MC worst CMRR at 2.2 MHz | 1 of 1 | 40.75 dB (mc) | - | 40.75 dB (mc) | - | - | printed |
| gm_mc_ioff | MC largest DC output offset current \|I(outp)\| | 1 of 1 | 537.5 nA (mc) | - | 537.5 nA (mc) | - | - | printed |
| gm_cin | input capacitance at inp, 2.2 MHz (C+ of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, Figure 8) | 6 of 6 | 364.1 fF (ff_1v08) | 392.1 fF | 420.4 fF (ss_1v2) | - | - | printed |
| gm_cout | output capacitance at outp, 2.2 MHz (Cp of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, Figure 8) | 6 of 6 | 28.17 fF (ff_1v2) | 28.81 fF | 30.19 fF (ss_1v08) | - | - | printed |
| gm_gout | output conductance at outp, 2.2 MHz (gp of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, Figure 8) | 6 of 6 | 176.9 nS (ff_1v08) | 187.6 nS | 188.2 nS (ss_1v2) | - | - | printed |
| gm_headroom | smallest Vds - Vdsat over the cell's transistors (dummies, gate pseudo-resistors and diode-connected ones left out) | 6 of 6 | 36.68 mV (ss_1v08) | 139.6 mV | 139.6 mV (tt_1v2) | >= 30 mV | - | pass |

Where each row was read (run folder, the make target that writes it, its corners):

- run/gm/gm_tune/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_G_nom, gm_mono, gm_tune_ratio, gm_idd, gm_iin, gm_headroom
- run/gm/gm_thd/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_thd, gm_thd100, gm_thd10, gm_thd25, gm_thd200, gm_thd400, gm_thd_diff, gm_match
- run/gm/gm_drift/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_thd100s, gm_gdrift
- run/gm/gm_ac/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_cmrr, gm_gpgn, gm_ph
- run/gm/gm_noise/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_vn, gm_vn_int
- run/gm/gm_dr/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_v1pct, gm_dr, gm_dr_ua
- run/gm/gm_mc/mc/meas.txt (`make mc`; ss_1v08, the summary of its runs): gm_mc_yield, gm_mc_G_sigma, gm_mc_match, gm_mc_cmrr, gm_mc_ioff
- run/gm/gm_port/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_cin, gm_cout, gm_gout

## THD against amplitude

![THD of I(outp) against the peak differential input at every corner run, and of I(outp) - I(outn) at tt_1v2; the dotted line is 1 %](gm_thd.png)

From run/gm/gm_thd/<corner>/gm_thd.dat (`make sim`).

## G against bias

![G at 2.2 MHz against iref at every corner run, with the hand model](gm_tune.png)

From run/gm/gm_tune/<corner>/gm_tune.dat (`make sim`) and the hand model's run/hand/hand_G.dat (`make hand`).
