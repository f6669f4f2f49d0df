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
| gm_G_nom | G at 2.2 MHz, nominal bias | 6 of 6 | 38.94 uS (ff_1v08) | 41.98 uS | 42.4 uS (ss_1v2) | - | - | printed |
| gm_mono | G monotonic in bias | 6 of 6 | 1 (tt_1v2) | 1 | 1 (ff_1v08) | >= 1 | - | pass |
| gm_tune_ratio | G(top bias)/G(bottom bias) | 6 of 6 | 2.627 (ss_1v2) | 2.651 | 2.729 (ff_1v08) | >= 1.875 | - | pass |
| gm_thd | THD of I(outp), 50 mV pk diff at 2.2 MHz | 6 of 6 | 0.216 % (ff_1v2) | 0.2168 % | 0.2248 % (ss_1v08) | <= 1 % | - | pass |
| gm_thd100 | THD of I(outp), 100 mV pk diff at 2.2 MHz | 6 of 6 | 0.4547 % (ff_1v2) | 0.4649 % | 0.4837 % (ss_1v08) | <= 1 % | - | pass |
| gm_thd10 | THD of I(outp), 10 mV pk diff at 2.2 MHz | 6 of 6 | 0.04277 % (ss_1v2) | 0.04292 % | 0.04449 % (ff_1v08) | - | - | printed |
| gm_thd25 | THD of I(outp), 25 mV pk diff at 2.2 MHz | 6 of 6 | 0.1068 % (tt_1v2) | 0.1068 % | 0.1103 % (ss_1v08) | - | - | printed |
| gm_thd200 | THD of I(outp), 200 mV pk diff at 2.2 MHz | 6 of 6 | 1.064 % (ff_1v2) | 1.101 % | 1.132 % (ss_1v2) | - | - | printed |
| gm_thd400 | THD of I(outp), 400 mV pk diff at 2.2 MHz | 6 of 6 | 2.055 % (ss_1v08) | 2.737 % | 2.774 % (ss_1v2) | - | - | printed |
| gm_thd_diff | THD of I(outp) - I(outn), 100 mV pk diff | 6 of 6 | 0.1835 % (ff_1v2) | 0.2083 % | 0.2264 % (ss_1v2) | - | - | printed |
| gm_thd100s | THD of I(outp), 100 mV pk diff, after 400 periods | 6 of 6 | 0.4316 % (ff_1v2) | 0.4388 % | 0.4509 % (tt_1v08) | - | - | printed |
| gm_gdrift | G after 400 periods of a 100 mV sine, over G after 11 | 6 of 6 | 6.187 % (ff_1v2) | 6.753 % | 6.989 % (ss_1v08) | - | - | printed |
| gm_match | \|I1(outp) + I1(outn)\| / \|I1(outp)\|, 50 mV pk diff | 6 of 6 | 0.009866 % (ss_1v2) | 0.01034 % | 0.01185 % (ff_1v08) | <= 1 % | - | pass |
| gm_cmrr | CMRR at 2.2 MHz, I(outp) | 6 of 6 | 51.25 dB (ss_1v08) | 52.05 dB | 52.53 dB (ff_1v2) | >= 40 dB | - | pass |
| gm_gpgn | \|G from V+\| / \|G from V-\| at 2.2 MHz | 6 of 6 | 0.9983 (ss_1v2) | 0.9983 | 0.9984 (ff_1v08) | - | - | printed |
| gm_ph | phase of I(outp) against V+ - V- at 2.2 MHz | 6 of 6 | -3.666 deg (ff_1v08) | -3.305 deg | -3.16 deg (ss_1v2) | - | - | printed |
| gm_idd | supply current incl. reference | 3 of 3 | 22.73 uA (ff_1v2) | 22.96 uA | 22.96 uA (tt_1v2) | <= 28.57 uA | - | pass |
| gm_iin | DC input current at V+ | 6 of 6 | -16 nA (ff_1v2) | 31.54 nA | 110.7 nA (ss_1v08) | - | - | printed |
| gm_vn | input-referred noise density at 2.2 MHz | 6 of 6 | 71.95 nV/rtHz (ss_1v2) | 72.72 nV/rtHz | 75.57 nV/rtHz (ff_1v08) | - | - | printed |
| gm_vn_int | input noise integrated over f0/Q (1.925-2.475 MHz) | 6 of 6 | 53.68 uV (ss_1v2) | 54.26 uV | 56.38 uV (ff_1v08) | - | - | printed |
| gm_v1pct | peak differential input at 1 % THD of I(outp) | 6 of 6 | 181.3 mV (ss_1v2) | 185.1 mV | 190.1 mV (ff_1v2) | - | - | printed |
| gm_dr | dynamic range: v1pct/sqrt2 over vn_int | 6 of 6 | 67.29 dB (tt_1v08) | 67.65 dB | 67.72 dB (ff_1v2) | - | - | printed |
| gm_dr_ua | dynamic range per microampere: dr_db - 10 log10(idd/1 uA) | 6 of 6 | 53.91 dB (tt_1v08) | 54.04 dB | 54.19 dB (ss_1v08) | - | - | printed |
| gm_mc_yield | MC yield ss_1v08: G within +/-10% of no-mismatch G | 1 of 1 | 1 (mc) | - | 1 (mc) | - | - | printed |
| gm_mc_G_sigma | MC sigma/mean of G at 2.2 MHz | 1 of 1 | 0.02622 (mc) | - | 0.02622 (mc) | - | - | printed |
| gm_mc_match | MC worst \|I(outp) + I(outn)\| / \|I(outp)\| | 1 of 1 | 4.699 % (mc) | - | 4.699 % (mc) | - | - | printed |
| gm_mc_cmrr | MC worst CMRR at 2.2 MHz | 1 of 1 | 41.98 dB (mc) | - | 41.98 dB (mc) | - | - | printed |
| gm_mc_ioff | MC largest DC output offset current \|I(outp)\| | 1 of 1 | 656.1 nA (mc) | - | 656.1 nA (mc) | - | - | printed |
| gm_cin | input capacitance at inp, 2.2 MHz (C+ of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, Figure 8) | 6 of 6 | 378.2 fF (ff_1v2) | 406.6 fF | 436.2 fF (ss_1v08) | - | - | printed |
| gm_cout | output capacitance at outp, 2.2 MHz (Cp of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, Figure 8) | 6 of 6 | 28.78 fF (ff_1v2) | 29.5 fF | 31.45 fF (ss_1v08) | - | - | printed |
| gm_gout | output conductance at outp, 2.2 MHz (gp of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, Figure 8) | 6 of 6 | 172.6 nS (ff_1v2) | 190.2 nS | 202.3 nS (ss_1v08) | - | - | printed |
| gm_headroom | smallest Vds - Vdsat over the cell's transistors (dummies, gate pseudo-resistors and diode-connected ones left out) | 6 of 6 | 35.96 mV (ss_1v08) | 130.8 mV | 137.8 mV (ff_1v2) | >= 30 mV | - | pass |
| gm_dG_vdd | G change from vdd 1.2 V to 1.08 V at the corner's MOS (inputs and outputs at vdd/2), nominal bias | 3 of 3 | -5.368 % (ss_1v2) | -5.022 % | -4.822 % (ff_1v2) | -2 % .. 2 % | - | unmet (on the list) |
| gm_dI_vdd | largest change of the cell's currents from vdd 1.2 V to 1.08 V (supply, reference copy MB1, level-shifter sources MB3P and MB4P, core M3PA, output M6PA), signed | 3 of 3 | -6.425 % (ss_1v2) | -6.079 % | -5.773 % (ff_1v2) | -2 % .. 2 % | - | unmet (on the list) |
| gm_psrr | PSRR at 1 MHz: G over \|I(outp)\| per volt of vdd | 6 of 6 | 53.46 dB (ss_1v08) | 54.69 dB | 55.36 dB (ff_1v2) | - | - | printed |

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
