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
| gm_G_nom | G at 2.2 MHz, nominal bias | 6 of 6 | 38.88 uS (ff_1v08) | 41.84 uS | 42.03 uS (ss_1v2) | - | - | printed |
| gm_mono | G monotonic in bias | 6 of 6 | 1 (tt_1v2) | 1 | 1 (ff_1v08) | >= 1 | - | pass |
| gm_tune_ratio | G(top bias)/G(bottom bias) | 6 of 6 | 2.619 (ss_1v2) | 2.636 | 2.713 (ff_1v08) | >= 1.875 | - | pass |
| gm_thd | THD of I(outp), 50 mV pk diff at 2.2 MHz | 6 of 6 | 0.22 % (ff_1v2) | 0.2205 % | 0.2294 % (ss_1v08) | <= 1 % | - | pass |
| gm_thd100 | THD of I(outp), 100 mV pk diff at 2.2 MHz | 6 of 6 | 0.4595 % (ff_1v2) | 0.4706 % | 0.4922 % (ss_1v08) | <= 1 % | - | pass |
| gm_thd10 | THD of I(outp), 10 mV pk diff at 2.2 MHz | 6 of 6 | 0.04359 % (ss_1v2) | 0.04374 % | 0.04539 % (ff_1v08) | - | - | printed |
| gm_thd25 | THD of I(outp), 25 mV pk diff at 2.2 MHz | 6 of 6 | 0.1088 % (ss_1v2) | 0.1088 % | 0.1123 % (ss_1v08) | - | - | printed |
| gm_thd200 | THD of I(outp), 200 mV pk diff at 2.2 MHz | 6 of 6 | 1.075 % (ff_1v2) | 1.119 % | 1.155 % (ss_1v2) | - | - | printed |
| gm_thd400 | THD of I(outp), 400 mV pk diff at 2.2 MHz | 6 of 6 | 2.111 % (ss_1v08) | 2.76 % | 2.81 % (ss_1v2) | - | - | printed |
| gm_thd_diff | THD of I(outp) - I(outn), 100 mV pk diff | 6 of 6 | 0.1778 % (ff_1v2) | 0.2045 % | 0.2243 % (ss_1v2) | - | - | printed |
| gm_thd100s | THD of I(outp), 100 mV pk diff, after 400 periods | 6 of 6 | 0.4444 % (ff_1v2) | 0.4525 % | 0.4709 % (ss_1v08) | - | - | printed |
| gm_gdrift | G after 400 periods of a 100 mV sine, over G after 11 | 6 of 6 | 4.066 % (ss_1v2) | 4.657 % | 4.668 % (ff_1v08) | - | - | printed |
| gm_match | \|I1(outp) + I1(outn)\| / \|I1(outp)\|, 50 mV pk diff | 6 of 6 | 0.009812 % (ss_1v2) | 0.01023 % | 0.01173 % (ff_1v08) | <= 1 % | - | pass |
| gm_cmrr | CMRR at 2.2 MHz, I(outp) | 6 of 6 | 50.05 dB (ss_1v08) | 51 dB | 51.3 dB (ff_1v2) | >= 40 dB | - | pass |
| gm_gpgn | \|G from V+\| / \|G from V-\| at 2.2 MHz | 6 of 6 | 0.9987 (tt_1v2) | 0.9987 | 0.9989 (ss_1v08) | - | - | printed |
| gm_ph | phase of I(outp) against V+ - V- at 2.2 MHz | 6 of 6 | -3.741 deg (ff_1v08) | -3.393 deg | -3.269 deg (ss_1v2) | - | - | printed |
| gm_idd | supply current incl. reference | 3 of 3 | 22.47 uA (ss_1v2) | 22.83 uA | 22.83 uA (tt_1v2) | <= 28.57 uA | - | pass |
| gm_iin | DC input current at V+ | 6 of 6 | -45.94 nA (ff_1v2) | 18.86 nA | 122.5 nA (ss_1v08) | - | - | printed |
| gm_vn | input-referred noise density at 2.2 MHz | 6 of 6 | 72.27 nV/rtHz (ss_1v2) | 72.91 nV/rtHz | 75.71 nV/rtHz (ff_1v08) | - | - | printed |
| gm_vn_int | input noise integrated over f0/Q (1.925-2.475 MHz) | 6 of 6 | 53.92 uV (ss_1v2) | 54.4 uV | 56.48 uV (ff_1v08) | - | - | printed |
| gm_v1pct | peak differential input at 1 % THD of I(outp) | 6 of 6 | 178.5 mV (ss_1v2) | 182.8 mV | 188.5 mV (ff_1v2) | - | - | printed |
| gm_dr | dynamic range: v1pct/sqrt2 over vn_int | 6 of 6 | 67.14 dB (tt_1v08) | 67.52 dB | 67.65 dB (ff_1v2) | - | - | printed |
| gm_dr_ua | dynamic range per microampere: dr_db - 10 log10(idd/1 uA) | 6 of 6 | 53.8 dB (tt_1v08) | 53.93 dB | 54.09 dB (ss_1v08) | - | - | printed |
| gm_mc_yield | MC yield ss_1v08: G within +/-10% of no-mismatch G | 1 of 1 | 0.975 (mc) | - | 0.975 (mc) | - | - | printed |
| gm_mc_G_sigma | MC sigma/mean of G at 2.2 MHz | 1 of 1 | 0.03505 (mc) | - | 0.03505 (mc) | - | - | printed |
| gm_mc_match | MC worst \|I(outp) + I(outn)\| / \|I(outp)\| | 1 of 1 | 4.563 % (mc) | - | 4.563 % (mc) | - | - | printed |
| gm_mc_cmrr | MC worst CMRR at 2.2 MHz | 1 of 1 | 42.24 dB (mc) | - | 42.24 dB (mc) | - | - | printed |
| gm_mc_ioff | MC largest DC output offset current \|I(outp)\| | 1 of 1 | 677.2 nA (mc) | - | 677.2 nA (mc) | - | - | printed |
| gm_cin | input capacitance at inp, 2.2 MHz (C+ of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, Figure 8) | 6 of 6 | 373.5 fF (ff_1v2) | 402.5 fF | 432.6 fF (ss_1v08) | - | - | printed |
| gm_cout | output capacitance at outp, 2.2 MHz (Cp of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, Figure 8) | 6 of 6 | 28.78 fF (ff_1v2) | 29.47 fF | 31.33 fF (ss_1v08) | - | - | printed |
| gm_gout | output conductance at outp, 2.2 MHz (gp of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, Figure 8) | 6 of 6 | 172.7 nS (ff_1v2) | 189.1 nS | 198.9 nS (ss_1v08) | - | - | printed |
| gm_headroom | smallest Vds - Vdsat over the cell's transistors (dummies, gate pseudo-resistors and diode-connected ones left out) | 6 of 6 | 36.87 mV (ss_1v08) | 129.4 mV | 136.9 mV (ff_1v2) | >= 30 mV | - | pass |
| gm_dG_vdd | G change from vdd 1.2 V to 1.08 V at the corner's MOS (inputs and outputs at vdd/2), nominal bias | 3 of 3 | -5.786 % (ss_1v2) | -5.35 % | -5.131 % (ff_1v2) | -2 % .. 2 % | - | unmet (on the list) |
| gm_dI_vdd | largest change of the cell's currents from vdd 1.2 V to 1.08 V (supply, reference copy MB1, level-shifter sources MB3P and MB4P, core M3PA, output M6PA), signed | 3 of 3 | -6.976 % (ss_1v2) | -6.506 % | -6.173 % (ff_1v2) | -2 % .. 2 % | - | unmet (on the list) |
| gm_psrr | PSRR at 1 MHz: G over \|I(outp)\| per volt of vdd | 6 of 6 | 52.68 dB (ss_1v08) | 53.59 dB | 54.06 dB (ff_1v2) | - | - | printed |

Where each row was read (run folder, the make target that writes it, its corners):

- run/gm/gm_tune/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_G_nom, gm_mono, gm_tune_ratio, gm_idd, gm_iin, gm_headroom
- run/gm/gm_thd/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_thd, gm_thd100, gm_thd10, gm_thd25, gm_thd200, gm_thd400, gm_thd_diff, gm_match
- run/gm/gm_drift/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_thd100s, gm_gdrift
- run/gm/gm_ac/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_cmrr, gm_gpgn, gm_ph
- run/gm/gm_noise/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_vn, gm_vn_int
- run/gm/gm_dr/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_v1pct, gm_dr, gm_dr_ua
- run/gm/gm_mc/mc/meas.txt (`make mc`; ss_1v08, the summary of its runs): gm_mc_yield, gm_mc_G_sigma, gm_mc_match, gm_mc_cmrr, gm_mc_ioff
- run/gm/gm_port/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_cin, gm_cout, gm_gout
- run/gm/gm_supply/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_dG_vdd, gm_dI_vdd, gm_psrr

## THD against amplitude

![THD of I(outp) against the peak differential input at every corner run, and of I(outp) - I(outn) at tt_1v2; the dotted line is 1 %](gm_thd.png)

From run/gm/gm_thd/<corner>/gm_thd.dat (`make sim`).

## G against bias

![G at 2.2 MHz against iref at every corner run, with the hand model](gm_tune.png)

From run/gm/gm_tune/<corner>/gm_tune.dat (`make sim`) and the hand model's run/hand/hand_G.dat (`make hand`).

## G and its currents against the supply

![G at 2.2 MHz and the currents of MB4P (the level-shifter's sink), M3PA (the core) and MB1 (the reference's first copy) against VDD, each over its value at 1.2 V; the dotted line is 1.08 V](gm_supply.png)

From run/gm/gm_supply/<corner>/supply.dat (`make sim`).
