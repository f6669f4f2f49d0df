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
| gm_G_nom | G at 2.2 MHz, nominal bias | 6 of 6 | 38.02 uS (ff_1v08) | 40.94 uS | 41.28 uS (ss_1v2) | - | - | printed |
| gm_mono | G monotonic in bias | 6 of 6 | 1 (tt_1v2) | 1 | 1 (ff_1v08) | >= 1 | - | pass |
| gm_tune_ratio | G(top bias)/G(bottom bias) | 6 of 6 | 2.62 (ss_1v2) | 2.642 | 2.718 (ff_1v08) | >= 1.875 | - | pass |
| gm_thd | THD of I(outp), 50 mV pk diff at 2.2 MHz | 6 of 6 | 0.2083 % (ss_1v2) | 0.2088 % | 0.218 % (ff_1v08) | <= 1 % | - | pass |
| gm_thd100 | THD of I(outp), 100 mV pk diff at 2.2 MHz | 6 of 6 | 0.4377 % (ff_1v2) | 0.4412 % | 0.4604 % (ss_1v08) | <= 1 % | - | pass |
| gm_thd10 | THD of I(outp), 10 mV pk diff at 2.2 MHz | 6 of 6 | 0.04129 % (ss_1v2) | 0.04172 % | 0.04416 % (ff_1v08) | - | - | printed |
| gm_thd25 | THD of I(outp), 25 mV pk diff at 2.2 MHz | 6 of 6 | 0.1028 % (ss_1v2) | 0.1034 % | 0.1085 % (ff_1v08) | - | - | printed |
| gm_thd200 | THD of I(outp), 200 mV pk diff at 2.2 MHz | 6 of 6 | 1.008 % (ff_1v2) | 1.04 % | 1.072 % (tt_1v08) | - | - | printed |
| gm_thd400 | THD of I(outp), 400 mV pk diff at 2.2 MHz | 6 of 6 | 2.42 % (ss_1v08) | 2.945 % | 3.022 % (ss_1v2) | - | - | printed |
| gm_thd_diff | THD of I(outp) - I(outn), 100 mV pk diff | 6 of 6 | 0.1182 % (ff_1v2) | 0.1458 % | 0.1667 % (ss_1v2) | - | - | printed |
| gm_thd100s | THD of I(outp), 100 mV pk diff, after 400 periods | 6 of 6 | 0.4298 % (ff_1v2) | 0.4334 % | 0.4524 % (ss_1v08) | - | - | printed |
| gm_gdrift | G after 400 periods of a 100 mV sine, over G after 11 | 6 of 6 | -0.4085 % (ss_1v2) | -0.2241 % | -0.03642 % (ff_1v08) | - | - | printed |
| gm_match | \|I1(outp) + I1(outn)\| / \|I1(outp)\|, 50 mV pk diff | 6 of 6 | 0.01102 % (ss_1v2) | 0.01154 % | 0.0129 % (ff_1v08) | <= 1 % | - | pass |
| gm_cmrr | CMRR at 2.2 MHz, I(outp) | 6 of 6 | 53.48 dB (ss_1v08) | 55.17 dB | 55.22 dB (ff_1v2) | >= 40 dB | - | pass |
| gm_gpgn | \|G from V+\| / \|G from V-\| at 2.2 MHz | 6 of 6 | 1 (ss_1v2) | 1 | 1.001 (ff_1v2) | - | - | printed |
| gm_ph | phase of I(outp) against V+ - V- at 2.2 MHz | 6 of 6 | -3.178 deg (ff_1v08) | -2.868 deg | -2.77 deg (ss_1v2) | - | - | printed |
| gm_idd | supply current incl. reference | 3 of 3 | 22.73 uA (ff_1v2) | 22.96 uA | 22.96 uA (tt_1v2) | <= 28.57 uA | - | pass |
| gm_iin | DC input current at V+ | 6 of 6 | -16 nA (ff_1v2) | 31.54 nA | 110.7 nA (ss_1v08) | - | - | printed |
| gm_vn | input-referred noise density at 2.2 MHz | 6 of 6 | 73.73 nV/rtHz (ss_1v2) | 74.38 nV/rtHz | 77.16 nV/rtHz (ff_1v08) | - | - | printed |
| gm_vn_int | input noise integrated over f0/Q (1.925-2.475 MHz) | 6 of 6 | 55 uV (ss_1v2) | 55.49 uV | 57.56 uV (ff_1v08) | - | - | printed |
| gm_v1pct | peak differential input at 1 % THD of I(outp) | 6 of 6 | 189 mV (tt_1v08) | 193.8 mV | 198.6 mV (ff_1v2) | - | - | printed |
| gm_dr | dynamic range: v1pct/sqrt2 over vn_int | 6 of 6 | 67.45 dB (tt_1v08) | 67.85 dB | 67.93 dB (ff_1v2) | - | - | printed |
| gm_dr_ua | dynamic range per microampere: dr_db - 10 log10(idd/1 uA) | 6 of 6 | 54.07 dB (tt_1v08) | 54.24 dB | 54.36 dB (ff_1v2) | - | - | printed |
| gm_mc_yield | MC yield ss_1v08: G within +/-10% of no-mismatch G | 1 of 1 | 1 (mc) | - | 1 (mc) | - | - | printed |
| gm_mc_G_sigma | MC sigma/mean of G at 2.2 MHz | 1 of 1 | 0.02623 (mc) | - | 0.02623 (mc) | - | - | printed |
| gm_mc_match | MC worst \|I(outp) + I(outn)\| / \|I(outp)\| | 1 of 1 | 4.496 % (mc) | - | 4.496 % (mc) | - | - | printed |
| gm_mc_cmrr | MC worst CMRR at 2.2 MHz | 1 of 1 | 46.14 dB (mc) | - | 46.14 dB (mc) | - | - | printed |
| gm_mc_ioff | MC largest DC output offset current \|I(outp)\| | 1 of 1 | 656.1 nA (mc) | - | 656.1 nA (mc) | - | - | printed |
| gm_cin | input capacitance at inp, 2.2 MHz (C+ of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, Figure 8) | 6 of 6 | 394 fF (ff_1v2) | 425.4 fF | 457.7 fF (ss_1v08) | - | - | printed |
| gm_cout | output capacitance at outp, 2.2 MHz (Cp of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, Figure 8) | 6 of 6 | 28.78 fF (ff_1v2) | 29.5 fF | 31.45 fF (ss_1v08) | - | - | printed |
| gm_gout | output conductance at outp, 2.2 MHz (gp of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3, Figure 8) | 6 of 6 | 172.6 nS (ff_1v2) | 190.2 nS | 202.3 nS (ss_1v08) | - | - | printed |
| gm_headroom | smallest Vds - Vdsat over the cell's transistors (dummies, gate pseudo-resistors and diode-connected ones left out) | 6 of 6 | 35.96 mV (ss_1v08) | 130.8 mV | 137.8 mV (ff_1v2) | >= 30 mV | - | pass |
| gm_dG_vdd | G change from vdd 1.2 V to 1.08 V at the corner's MOS (inputs and outputs at vdd/2), nominal bias | 3 of 3 | -5.44 % (ss_1v2) | -5.02 % | -4.818 % (ff_1v2) | -2 % .. 2 % | - | unmet (on the list) |
| gm_dI_vdd | largest change of the cell's currents from vdd 1.2 V to 1.08 V (supply, reference copy MB1, level-shifter sources MB3P and MB4P, core M3PA, output M6PA), signed | 3 of 3 | -6.521 % (ss_1v2) | -6.076 % | -5.767 % (ff_1v2) | -2 % .. 2 % | - | unmet (on the list) |
| gm_psrr | PSRR at 1 MHz: G over \|I(outp)\| per volt of vdd | 6 of 6 | 53.22 dB (ss_1v08) | 54.38 dB | 55.02 dB (ff_1v2) | - | - | printed |
| gm_se_drift | largest change of I(outp)'s fundamental over the last 50 periods of the runs the cell's se and bal curves are read from (any amplitude) | 6 of 6 | 0.08217 % (tt_1v2) | 0.08217 % | 0.2484 % (ff_1v2) | <= 0.25 % | - | pass |
| gm_se_thd50 | THD of I(outp), 50 mV peak, inp alone driven (inn on the common mode, as every filter drives its cells), steady state | 6 of 6 | 0.1666 % (ss_1v08) | 0.1914 % | 0.2124 % (ff_1v08) | - | - | printed |
| gm_se_thd100 | THD of I(outp), 100 mV peak, inp alone driven (inn on the common mode, as every filter drives its cells), steady state | 6 of 6 | 0.3487 % (ss_1v08) | 0.4274 % | 0.4667 % (ff_1v2) | <= 1 % | - | pass |
| gm_se_thd180 | THD of I(outp), 180 mV peak, inp alone driven (inn on the common mode, as every filter drives its cells), steady state | 6 of 6 | 0.6415 % (ss_1v08) | 0.9276 % | 0.9839 % (ff_1v2) | - | - | printed |
| gm_se_v1pct | peak input at 1 % THD of I(outp), inp alone driven (inn on the common mode, as every filter drives its cells), steady state | 6 of 6 | 182.5 mV (ff_1v2) | 190 mV | 226.5 mV (ss_1v08) | >= 150 mV | - | pass |
| gm_se_g50 | G at 2.2 MHz under a 50 mV drive (inp alone driven (inn on the common mode, as every filter drives its cells), steady state) over the small-signal G | 6 of 6 | 0.9987 (ff_1v2) | 0.9989 | 0.9994 (tt_1v08) | - | - | printed |
| gm_se_g100 | G at 2.2 MHz under a 100 mV drive (inp alone driven (inn on the common mode, as every filter drives its cells), steady state) over the small-signal G | 6 of 6 | 0.9967 (ss_1v08) | 1 | 1.002 (ff_1v08) | 0.95 .. 1.05 | - | pass |
| gm_se_g180 | G at 2.2 MHz under a 180 mV drive (inp alone driven (inn on the common mode, as every filter drives its cells), steady state) over the small-signal G | 6 of 6 | 0.9672 (ss_1v08) | 1.011 | 1.021 (ff_1v08) | - | - | printed |
| gm_se_idd50 | supply current under a 50 mV drive (inp alone driven (inn on the common mode, as every filter drives its cells), steady state, averaged over a period) over its value at rest | 6 of 6 | 1.006 (ff_1v2) | 1.007 | 1.007 (tt_1v08) | - | - | printed |
| gm_se_idd100 | supply current under a 100 mV drive (inp alone driven (inn on the common mode, as every filter drives its cells), steady state, averaged over a period) over its value at rest | 6 of 6 | 1.024 (ss_1v08) | 1.027 | 1.03 (ff_1v08) | <= 1.5 | - | pass |
| gm_se_idd180 | supply current under a 180 mV drive (inp alone driven (inn on the common mode, as every filter drives its cells), steady state, averaged over a period) over its value at rest | 6 of 6 | 1.045 (ss_1v08) | 1.094 | 1.107 (ff_1v08) | - | - | printed |
| gm_se_dg3p100 | DC shift of the NMOS core gate g3p of the inp half under a 100 mV drive (inp alone driven (inn on the common mode, as every filter drives its cells), steady state): its average over a period minus its value at rest | 6 of 6 | -753.9 uV (ss_1v08) | 227.9 uV | 1.177 mV (ff_1v08) | -10 mV .. 10 mV | - | pass |
| gm_se_dg4p100 | DC shift of the PMOS core gate g4p of the inp half under a 100 mV drive (inp alone driven (inn on the common mode, as every filter drives its cells), steady state): its average over a period minus its value at rest | 6 of 6 | 885 uV (ss_1v08) | 1.147 mV | 1.626 mV (ff_1v2) | -10 mV .. 10 mV | - | pass |
| gm_se_dg3n100 | DC shift of the NMOS core gate g3n of the inn half under a 100 mV drive (inp alone driven (inn on the common mode, as every filter drives its cells), steady state): its average over a period minus its value at rest | 6 of 6 | -19.88 uV (ss_1v08) | -13.09 uV | -11.49 uV (ff_1v2) | -10 mV .. 10 mV | - | pass |
| gm_se_dg4n100 | DC shift of the PMOS core gate g4n of the inn half under a 100 mV drive (inp alone driven (inn on the common mode, as every filter drives its cells), steady state): its average over a period minus its value at rest | 6 of 6 | 138.6 uV (ss_1v08) | 174.1 uV | 207.1 uV (ff_1v2) | -10 mV .. 10 mV | - | pass |
| gm_se_dg3p180 | DC shift of the NMOS core gate g3p of the inp half under a 180 mV drive (inp alone driven (inn on the common mode, as every filter drives its cells), steady state): its average over a period minus its value at rest | 6 of 6 | -7.015 mV (ss_1v08) | 887.5 uV | 3.861 mV (ff_1v08) | - | - | printed |
| gm_se_dg4p180 | DC shift of the PMOS core gate g4p of the inp half under a 180 mV drive (inp alone driven (inn on the common mode, as every filter drives its cells), steady state): its average over a period minus its value at rest | 6 of 6 | 1.82 mV (tt_1v08) | 2.254 mV | 3.983 mV (ss_1v08) | - | - | printed |
| gm_se_dg3n180 | DC shift of the NMOS core gate g3n of the inn half under a 180 mV drive (inp alone driven (inn on the common mode, as every filter drives its cells), steady state): its average over a period minus its value at rest | 6 of 6 | -81.36 uV (ss_1v08) | -48.55 uV | -43.63 uV (ff_1v2) | - | - | printed |
| gm_se_dg4n180 | DC shift of the PMOS core gate g4n of the inn half under a 180 mV drive (inp alone driven (inn on the common mode, as every filter drives its cells), steady state): its average over a period minus its value at rest | 6 of 6 | 447.4 uV (ss_1v08) | 571 uV | 683.5 uV (ff_1v2) | - | - | printed |
| gm_bal_thd50 | THD of I(outp), 50 mV peak, +/-v/2 on both inputs, steady state | 6 of 6 | 0.2066 % (ss_1v2) | 0.2071 % | 0.2158 % (ff_1v08) | - | - | printed |
| gm_bal_thd100 | THD of I(outp), 100 mV peak, +/-v/2 on both inputs, steady state | 6 of 6 | 0.4306 % (ff_1v2) | 0.4333 % | 0.4512 % (ss_1v08) | - | - | printed |
| gm_bal_thd180 | THD of I(outp), 180 mV peak, +/-v/2 on both inputs, steady state | 6 of 6 | 0.8548 % (ff_1v2) | 0.8828 % | 0.9164 % (ss_1v08) | - | - | printed |
| gm_bal_v1pct | peak differential input at 1 % THD of I(outp), +/-v/2 on both inputs, steady state | 6 of 6 | 191.7 mV (ss_1v2) | 196.4 mV | 201.6 mV (ff_1v2) | - | - | printed |
| gm_bal_g50 | G at 2.2 MHz under a 50 mV drive (+/-v/2 on both inputs, steady state) over the small-signal G | 6 of 6 | 0.9979 (ff_1v2) | 0.9983 | 0.9987 (tt_1v08) | - | - | printed |
| gm_bal_g100 | G at 2.2 MHz under a 100 mV drive (+/-v/2 on both inputs, steady state) over the small-signal G | 6 of 6 | 0.9961 (ff_1v2) | 0.9976 | 0.999 (tt_1v08) | - | - | printed |
| gm_bal_g180 | G at 2.2 MHz under a 180 mV drive (+/-v/2 on both inputs, steady state) over the small-signal G | 6 of 6 | 0.9937 (ff_1v2) | 0.9973 | 1.001 (tt_1v08) | - | - | printed |
| gm_bal_idd50 | supply current under a 50 mV drive (+/-v/2 on both inputs, steady state, averaged over a period) over its value at rest | 6 of 6 | 1.006 (ff_1v2) | 1.006 | 1.007 (ss_1v08) | - | - | printed |
| gm_bal_idd100 | supply current under a 100 mV drive (+/-v/2 on both inputs, steady state, averaged over a period) over its value at rest | 6 of 6 | 1.023 (ff_1v2) | 1.024 | 1.026 (tt_1v08) | - | - | printed |
| gm_bal_idd180 | supply current under a 180 mV drive (+/-v/2 on both inputs, steady state, averaged over a period) over its value at rest | 6 of 6 | 1.076 (ff_1v2) | 1.079 | 1.085 (tt_1v08) | - | - | printed |
| gm_bal_dg3p100 | DC shift of the NMOS core gate g3p of the inp half under a 100 mV drive (+/-v/2 on both inputs, steady state): its average over a period minus its value at rest | 6 of 6 | -167.3 uV (ss_1v08) | -49.72 uV | 180 uV (ff_1v08) | - | - | printed |
| gm_bal_dg4p100 | DC shift of the PMOS core gate g4p of the inp half under a 100 mV drive (+/-v/2 on both inputs, steady state): its average over a period minus its value at rest | 6 of 6 | 600.9 uV (ss_1v08) | 780.8 uV | 981.8 uV (ff_1v2) | - | - | printed |
| gm_bal_dg3n100 | DC shift of the NMOS core gate g3n of the inn half under a 100 mV drive (+/-v/2 on both inputs, steady state): its average over a period minus its value at rest | 6 of 6 | -191.9 uV (ss_1v08) | -73.56 uV | 158 uV (ff_1v08) | - | - | printed |
| gm_bal_dg4n100 | DC shift of the PMOS core gate g4n of the inn half under a 100 mV drive (+/-v/2 on both inputs, steady state): its average over a period minus its value at rest | 6 of 6 | 598.5 uV (ss_1v08) | 778.5 uV | 980.4 uV (ff_1v2) | - | - | printed |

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
- run/gm/gm_se/<corner>/meas.txt (`make sim`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): gm_se_drift, gm_se_thd50, gm_se_thd100, gm_se_thd180, gm_se_v1pct, gm_se_g50, gm_se_g100, gm_se_g180, gm_se_idd50, gm_se_idd100, gm_se_idd180, gm_se_dg3p100, gm_se_dg4p100, gm_se_dg3n100, gm_se_dg4n100, gm_se_dg3p180, gm_se_dg4p180, gm_se_dg3n180, gm_se_dg4n180, gm_bal_thd50, gm_bal_thd100, gm_bal_thd180, gm_bal_v1pct, gm_bal_g50, gm_bal_g100, gm_bal_g180, gm_bal_idd50, gm_bal_idd100, gm_bal_idd180, gm_bal_dg3p100, gm_bal_dg4p100, gm_bal_dg3n100, gm_bal_dg4n100

## THD against amplitude

![THD of I(outp) against the peak differential input at every corner run, and of I(outp) - I(outn) at tt_1v2; the dotted line is 1 %](gm_thd.png)

From run/gm/gm_thd/<corner>/gm_thd.dat (`make sim`).

## THD as the filters drive it

![THD of I(outp) in steady state against the peak input at every corner run, driven on inp alone with inn on the common mode (solid) and balanced (dashed); the dotted line is 1 %](gm_se.png)

From run/gm/gm_se/<corner>/gm_se.dat (`make sim`, bench/gm_se.sp).

## G against bias

![G at 2.2 MHz against iref at every corner run, with the hand model](gm_tune.png)

From run/gm/gm_tune/<corner>/gm_tune.dat (`make sim`) and the hand model's run/hand/hand_G.dat (`make hand`).

## G and its currents against the supply

![G at 2.2 MHz and the currents of MB4P (the level-shifter's sink), M3PA (the core) and MB1 (the reference's first copy) against VDD, each over its value at 1.2 V; the dotted line is 1.08 V](gm_supply.png)

From run/gm/gm_supply/<corner>/supply.dat (`make sim`).
