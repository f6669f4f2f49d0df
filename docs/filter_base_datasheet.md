# filter_base: the two-integrator gm-C biquad (the baseline): datasheet

Made by `make datasheet` (flow/filtdoc.tcl) from run/. Bias as the hand sizing picked it: 500 nA into the reference pin iref; the inputs at VDD/2.

The runs read: the full `make`: every corner of spec/corners.tsv, the Monte Carlo with 40 runs. Under each table and plot, the run folders its figures come from and the make target that writes them (each a part of `make` and of `make test`); <corner> is the corner a value names, mc the Monte Carlo's summary. The bias and the hand figures some limits are written in: run/hand/hand/tt_1v2/ (`make hand`).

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

Pins vdd vss in out vcm iref: the band-pass from V(in) - V(vcm) to V(out); the bench drives vcm at VDD/2 and the reference current into iref (the block mirrors it to every cell; the supply current includes it). Design: blocks/filter_base/README.md. Benches: bench/filt_*.sp through flow/filt.tcl, the same for every filter.

| row | figure | corners run | min | typ | max | limit | specification | result |
|---|---|---|---|---|---|---|---|---|
| base_f0 | f0 at the nominal reference current | 1 of 1 | 2.326 MHz (tt_1v2) | 2.326 MHz | 2.326 MHz (tt_1v2) | 1.98 MHz .. 2.42 MHz | 2.2 MHz +/-10% | pass |
| base_fmin_tune | tuning low end: lowest f0 of the bias sweep within the supply and headroom limits | 6 of 6 | 983.9 kHz (ss_1v08) | 1.146 MHz | 1.462 MHz (ff_1v2) | <= 1.6 MHz | <= 1.6 MHz | pass |
| base_fmax_tune | tuning high end: highest f0 of the bias sweep within the supply and headroom limits | 6 of 6 | 3.266 MHz (ss_1v08) | 4.938 MHz | 5.338 MHz (ff_1v2) | >= 3 MHz | >= 3.0 MHz | pass |
| base_Q | Q at the nominal reference current | 1 of 1 | 3.627 (tt_1v2) | 3.627 | 3.627 (tt_1v2) | 3.2 .. 4.8 | 4 +/-20% | pass |
| base_idd | supply current, reference branch included | 3 of 3 | 31.97 uA (ss_1v2) | 32.38 uA | 32.38 uA (tt_1v2) | <= 200 uA | <= 200 uA | pass |
| base_thd | THD at 50 mV pk diff at f0, the worse of the early and the steady-state reading | 6 of 6 | 0.1581 % (ss_1v2) | 0.1709 % | 0.2313 % (ff_1v08) | <= 1 % | <= 1 % | pass |
| base_mc_yield | MC yield ss 1.08 V at the nominal reference current: f0 within +/-15% of 2.2 MHz, 2<=Q<=8, none growing | 1 of 1 | 1 (mc) | - | 1 (mc) | >= 0.95 | >= 95 % | pass |
| base_mc_osc | MC runs whose kicked ring grows, at the nominal reference current | 1 of 1 | 0 (mc) | - | 0 (mc) | == 0 | == 0 | pass |
| base_area | area | 0 of 1 | - | - | - | <= 0.04 mm2 | <= 0.04 mm2 | not measured |
| base_f0_c | f0 (peak of \|H\|), every corner | 6 of 6 | 2 MHz (ss_1v08) | 2.326 MHz | 2.494 MHz (ff_1v2) | - | - | printed |
| base_Q_c | Q (f0 over the -3 dB band), every corner | 6 of 6 | 3.38 (ss_1v08) | 3.627 | 3.897 (ff_1v2) | - | - | printed |
| base_gain | peak gain \|V(out)/V(in)\| | 6 of 6 | 1.131 (ss_1v08) | 1.209 | 1.283 (ff_1v2) | - | - | printed |
| base_flo | lower -3 dB edge | 6 of 6 | 1.726 MHz (ss_1v08) | 2.027 MHz | 2.194 MHz (ff_1v2) | - | - | printed |
| base_fhi | upper -3 dB edge | 6 of 6 | 2.318 MHz (ss_1v08) | 2.668 MHz | 2.834 MHz (ff_1v2) | - | - | printed |
| base_idd_1v08 | supply current at 1.08 V, reference included | 3 of 3 | 29.94 uA (ss_1v08) | - | 30.45 uA (tt_1v08) | - | - | printed |
| base_ivcm | current the block draws from its vcm pin | 6 of 6 | 158.9 nA (ss_1v08) | 447.3 nA | 605.4 nA (ff_1v2) | - | - | printed |
| base_dc_off | largest \|V(node) - V(vcm)\| over the filter's nodes at the operating point | 6 of 6 | 942.9 uV (ss_1v08) | 2.112 mV | 2.803 mV (ff_1v2) | -20 mV .. 20 mV | - | pass |
| base_rdc | largest DC resistance from a filter node to ground | 6 of 6 | 3.797 kOhm (ff_1v2) | 3.826 kOhm | 4.216 kOhm (ss_1v08) | <= 100 kOhm | - | pass |
| base_vnoise_c | integrated output noise over the -3 dB band, every corner | 6 of 6 | 417.5 uV (ss_1v08) | 454.7 uV | 497.5 uV (ff_1v2) | - | - | printed |
| base_vnoise_in | integrated input-referred noise over the -3 dB band | 6 of 6 | 409.9 uV (ss_1v2) | 424.3 uV | 445 uV (ff_1v08) | - | - | printed |
| base_vnoise_grid | how far the band's noise integrals (output and input-referred) move when their frequency grid is doubled, the larger | 6 of 6 | 0.007541 % (ff_1v2) | 0.00825 % | 0.009122 % (ss_1v08) | <= 0.5 % | - | pass |
| base_psrr_c | PSRR at 1 MHz, every corner | 6 of 6 | 12.09 dB (ff_1v08) | 13.18 dB | 13.5 dB (ss_1v2) | - | - | printed |
| base_df0_vdd | f0 change from vdd 1.2 V to 1.08 V at the corner's MOS and MIM (vcm at vdd/2), nominal bias | 3 of 3 | -6.65 % (ss_1v2) | -6.317 % | -6.052 % (ff_1v2) | - | - | printed |
| base_tune_rev | bias sweep 0.4x-3x: steps where f0 does not rise | 6 of 6 | 0 (tt_1v2) | 0 | 0 (ff_1v08) | <= 0 | - | pass |
| base_iref_16 | reference current for f0 = 1.6 MHz | 6 of 6 | 280.2 nA (ff_1v2) | 304.4 nA | 371.2 nA (ss_1v08) | - | - | printed |
| base_f_16 | f0 reached by that search (1.6 MHz) | 6 of 6 | 1.6 MHz (ff_1v2) | 1.6 MHz | 1.6 MHz (ff_1v08) | - | - | printed |
| base_q_16 | Q at f0 = 1.6 MHz | 6 of 6 | 3.49 (ss_1v08) | 3.823 | 3.983 (ff_1v2) | - | - | printed |
| base_idd_16 | supply current at f0 = 1.6 MHz | 6 of 6 | 18.87 uA (ff_1v2) | 20.48 uA | 22.77 uA (ss_1v08) | - | - | printed |
| base_hr_16 | smallest Vds - vdss at f0 = 1.6 MHz (dummies, pseudo-resistors and diode-connected devices left out) | 6 of 6 | 34.18 mV (ff_1v2) | 79.96 mV | 123.1 mV (ss_1v2) | - | - | printed |
| base_ok_16 | 1.6 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | 6 of 6 | 1 (tt_1v2) | 1 | 1 (ff_1v08) | - | - | printed |
| base_iref_22 | reference current for f0 = 2.2 MHz | 6 of 6 | 422.9 nA (ff_1v2) | 463.5 nA | 569.3 nA (ss_1v08) | - | - | printed |
| base_f_22 | f0 reached by that search (2.2 MHz) | 6 of 6 | 2.2 MHz (tt_1v2) | 2.2 MHz | 2.2 MHz (ff_1v08) | - | - | printed |
| base_q_22 | Q at f0 = 2.2 MHz | 6 of 6 | 3.328 (ss_1v08) | 3.659 | 3.942 (ff_1v2) | - | - | printed |
| base_idd_22 | supply current at f0 = 2.2 MHz | 6 of 6 | 27.54 uA (ff_1v2) | 30.19 uA | 33.74 uA (ss_1v08) | - | - | printed |
| base_hr_22 | smallest Vds - vdss at f0 = 2.2 MHz (dummies, pseudo-resistors and diode-connected devices left out) | 6 of 6 | 46.98 mV (ff_1v2) | 93.5 mV | 114 mV (ss_1v2) | - | - | printed |
| base_ok_22 | 2.2 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | 6 of 6 | 1 (tt_1v2) | 1 | 1 (ff_1v08) | - | - | printed |
| base_iref_30 | reference current for f0 = 3.0 MHz | 6 of 6 | 643.7 nA (ff_1v2) | 713.1 nA | 882.7 nA (ss_1v08) | - | - | printed |
| base_f_30 | f0 reached by that search (3.0 MHz) | 6 of 6 | 3 MHz (ss_1v08) | 3 MHz | 3 MHz (ff_1v2) | - | - | printed |
| base_q_30 | Q at f0 = 3.0 MHz | 6 of 6 | 3.128 (ss_1v08) | 3.467 | 3.795 (ff_1v2) | - | - | printed |
| base_idd_30 | supply current at f0 = 3.0 MHz | 6 of 6 | 40.6 uA (ff_1v2) | 44.89 uA | 50.45 uA (ss_1v08) | - | - | printed |
| base_hr_30 | smallest Vds - vdss at f0 = 3.0 MHz (dummies, pseudo-resistors and diode-connected devices left out) | 6 of 6 | 39.1 mV (ss_1v08) | 107.6 mV | 107.6 mV (tt_1v2) | - | - | printed |
| base_ok_30 | 3.0 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | 6 of 6 | 1 (tt_1v2) | 1 | 1 (ff_1v08) | - | - | printed |
| base_thd_e | THD at 50 mV pk diff, f0, over the 12th period (before the cells' gates settle) | 6 of 6 | 0.1174 % (tt_1v2) | 0.1174 % | 0.1761 % (ss_1v08) | - | - | printed |
| base_thd50 | THD at 50 mV pk diff, f0, in steady state | 6 of 6 | 0.1581 % (ss_1v2) | 0.1709 % | 0.2313 % (ff_1v08) | - | - | printed |
| base_thd100 | THD at 100 mV pk diff, f0, in steady state | 6 of 6 | 0.5441 % (ff_1v2) | 0.6529 % | 0.8548 % (ss_1v08) | - | - | printed |
| base_thd150 | THD at 150 mV pk diff, f0, in steady state | 6 of 6 | 2.881 % (ff_1v2) | 2.977 % | 3.418 % (ss_1v08) | - | - | printed |
| base_thd200 | THD at 200 mV pk diff, f0, in steady state | 6 of 6 | 8.889 % (ff_1v2) | 10.17 % | 10.41 % (tt_1v08) | - | - | printed |
| base_thd_drift | largest change of V(out)'s fundamental over the last 50 periods of the runs the curve is read from (any amplitude), in steady state | 6 of 6 | 0.1818 % (ss_1v08) | 0.2325 % | 0.2487 % (ff_1v2) | <= 0.25 % | - | pass |
| base_gain_vrow | \|V(out)/V(in)\| of the fundamentals at 50 mV, steady state | 6 of 6 | 1.043 (ss_1v08) | 1.078 | 1.109 (ff_1v2) | - | - | printed |
| base_gain_settle | gain at f0 under 50 mV pk diff in steady state over the small-signal peak gain | 6 of 6 | 0.8643 (ff_1v2) | 0.8915 | 0.9221 (ss_1v08) | - | - | printed |
| base_ls_static | smallest Vds - vdss of the cells' input level-shifter sources (MB3P/N, MB4P/N) at the operating point | 6 of 6 | 69.04 mV (ss_1v08) | 171.7 mV | 218.9 mV (ff_1v2) | - | - | printed |
| base_ls_margin | smallest Vds - vdss of the cells' input level-shifter sources at the signal's peaks, 50 mV pk diff in steady state | 6 of 6 | 15.53 mV (ss_1v08) | 117.1 mV | 163.5 mV (ff_1v2) | - | - | printed |
| base_v1pct | peak differential input at 1 % THD of V(out), f0, steady state | 6 of 6 | 104.7 mV (ss_1v08) | 112.1 mV | 116 mV (ff_1v2) | - | - | printed |
| base_vo1pct | V(out) fundamental amplitude at that input, steady state (measured) | 6 of 6 | 88.34 mV (ss_1v08) | 92.24 mV | 94.95 mV (ff_1v2) | - | - | printed |
| base_dr | dynamic range: the output at the 1 % THD input (measured, rms) over the output noise of the -3 dB band | 6 of 6 | 42.53 dB (ff_1v08) | 43.13 dB | 43.66 dB (ss_1v2) | - | - | printed |
| base_fom_amp | figure of merit P/(N f0 DR), N = 2, DR as an amplitude ratio | 6 of 6 | 52.22 fJ (ff_1v08) | 58.22 fJ | 58.73 fJ (ss_1v2) | - | - | printed |
| base_fom_pow | figure of merit P/(N f0 DR), N = 2, DR as a power ratio | 6 of 6 | 361 aJ (ss_1v08) | 405.9 aJ | 424.6 aJ (ff_1v2) | - | - | printed |
| base_f0_s | f0 after the 50 mV burst in steady state (the ring after it) | 6 of 6 | 2.107 MHz (ss_1v08) | 2.469 MHz | 2.659 MHz (ff_1v2) | - | - | printed |
| base_f0_shift | f0 after the 50 mV burst in steady state over the small-signal f0, both by the ring | 6 of 6 | 5.167 % (ss_1v2) | 6.699 % | 7.01 % (ff_1v08) | -5 % .. 5 % | - | unmet (on the list) |
| base_osc | kicked ring growing at the nominal bias and both tuning ends (0.4x, 3x) | 6 of 6 | 0 (tt_1v2) | 0 | 0 (ff_1v08) | <= 0 | - | pass |
| base_ring_db | kicked ring, late over early rms, the worst of the three biases | 6 of 6 | -57.72 dB (ss_1v2) | -54.64 dB | -51.79 dB (ss_1v08) | - | - | printed |
| base_mc_own | MC yield ss 1.08 V at the nominal reference current, f0 within +/-15% of the corner's own no-mismatch f0, 2<=Q<=8, none growing | 1 of 1 | 1 (mc) | - | 1 (mc) | - | - | printed |
| base_mc_trim | MC yield ss 1.08 V at the trimmed bias (filt_tune's search for 2.2 MHz at the corner), f0 within +/-15% of the no-mismatch f0 there, 2<=Q<=8, none growing | 1 of 1 | 1 (mc) | - | 1 (mc) | - | - | printed |
| base_mc_osc_trim | MC runs whose kicked ring grows at the trimmed bias | 1 of 1 | 0 (mc) | - | 0 (mc) | - | - | printed |
| base_mc_f0_sigma | MC sigma/mean of f0 (nominal bias) | 1 of 1 | 0.03087 (mc) | - | 0.03087 (mc) | - | - | printed |
| base_mc_q_sigma | MC sigma/mean of Q (nominal bias) | 1 of 1 | 0.07446 (mc) | - | 0.07446 (mc) | - | - | printed |
| base_mc_q_min | MC smallest Q (nominal bias) | 1 of 1 | 2.877 (mc) | - | 2.877 (mc) | - | - | printed |
| base_mc_q_max | MC largest Q (nominal bias) | 1 of 1 | 4.051 (mc) | - | 4.051 (mc) | - | - | printed |
| base_mc_dc_off | MC largest \|V(node) - V(vcm)\| over the filter's nodes (nominal bias) | 1 of 1 | 8.196 mV (mc) | - | 8.196 mV (mc) | -20 mV .. 20 mV | - | pass |
| base_mc_runs | Monte Carlo runs | 1 of 1 | 40 (mc) | - | 40 (mc) | - | - | printed |
| base_vnoise | integrated output noise over passband | 1 of 1 | 454.7 uV (tt_1v2) | 454.7 uV | 454.7 uV (tt_1v2) | - | - | printed |
| base_psrr | PSRR at 1 MHz | 1 of 1 | 13.18 dB (tt_1v2) | 13.18 dB | 13.18 dB (tt_1v2) | - | - | printed |

Where each row was read (run folder, the make target that writes it, its corners):

- run/filter_base/filt_ac/<corner>/meas.txt (`make filters`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): base_f0, base_Q, base_idd, base_f0_c, base_Q_c, base_gain, base_flo, base_fhi, base_idd_1v08, base_ivcm, base_dc_off, base_rdc, base_vnoise_c, base_vnoise_in, base_vnoise_grid, base_psrr_c, base_df0_vdd, base_vnoise, base_psrr
- run/filter_base/filt_tune/<corner>/meas.txt (`make filters`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): base_fmin_tune, base_fmax_tune, base_tune_rev, base_iref_16, base_f_16, base_q_16, base_idd_16, base_hr_16, base_ok_16, base_iref_22, base_f_22, base_q_22, base_idd_22, base_hr_22, base_ok_22, base_iref_30, base_f_30, base_q_30, base_idd_30, base_hr_30, base_ok_30
- run/filter_base/filt_thd/<corner>/meas.txt (`make filters`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): base_thd, base_thd_e, base_thd50, base_thd100, base_thd150, base_thd200, base_thd_drift, base_gain_vrow, base_gain_settle, base_ls_static, base_ls_margin, base_v1pct, base_vo1pct, base_dr, base_fom_amp, base_fom_pow, base_f0_s, base_f0_shift
- run/filter_base/filt_mc/mc/meas.txt (`make mc`; ss_1v08, the summary of its runs): base_mc_yield, base_mc_osc, base_mc_own, base_mc_trim, base_mc_osc_trim, base_mc_f0_sigma, base_mc_q_sigma, base_mc_q_min, base_mc_q_max, base_mc_dc_off, base_mc_runs
- run/filter_base/filt_osc/<corner>/meas.txt (`make filters`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): base_osc, base_ring_db

## Response

![|H| at every corner run, nominal bias; dashed: the f0 row's window](filter_base_resp.png)

| corner | f0 | Q | peak gain | -3 dB band | supply | output noise | PSRR 1 MHz |
|---|---|---|---|---|---|---|---|
| tt_1v2 | 2.326 MHz | 3.63 | 1.21 | 2.027 MHz .. 2.668 MHz | 32.38 uA | 454.7 uV | 13.2 dB |
| tt_1v08 | 2.179 MHz | 3.59 | 1.18 | 1.896 MHz .. 2.503 MHz | 30.45 uA | 451.8 uV | 12.5 dB |
| ss_1v2 | 2.143 MHz | 3.41 | 1.16 | 1.851 MHz .. 2.48 MHz | 31.97 uA | 420.1 uV | 13.5 dB |
| ss_1v08 | 2 MHz | 3.38 | 1.13 | 1.726 MHz .. 2.318 MHz | 29.94 uA | 417.5 uV | 12.7 dB |
| ff_1v2 | 2.494 MHz | 3.9 | 1.28 | 2.194 MHz .. 2.834 MHz | 32.14 uA | 497.5 uV | 12.7 dB |
| ff_1v08 | 2.343 MHz | 3.86 | 1.25 | 2.058 MHz .. 2.665 MHz | 30.32 uA | 494.4 uV | 12.1 dB |

From run/filter_base/filt_ac/<corner>/meas.txt, the plot's run/filter_base/filt_ac/<corner>/resp.dat (`make filters`).

## Tuning by the reference current

![f0 against the reference current at every corner run (0.4x to 3x the nominal); dashed: the tuning rows' 1.6 and 3.0 MHz](filter_base_tune.png)

The tuning ends are the lowest and highest f0 of the sweep whose supply stays within 200 uA and whose headroom (smallest Vds - vdss of the block's transistors but dummies, pseudo-resistors and diodes) stays above 30 mV. The reference current for the table's targets, found by a search at each corner:

| corner | target | iref | f0 reached | Q | supply | headroom | within the limits |
|---|---|---|---|---|---|---|---|
| tt_1v2 | 1.6 MHz | 304.4 nA | 1.6 MHz | 3.82 | 20.48 uA | 79.96 mV | yes |
| tt_1v2 | 2.2 MHz | 463.5 nA | 2.2 MHz | 3.66 | 30.19 uA | 93.5 mV | yes |
| tt_1v2 | 3.0 MHz | 713.1 nA | 3 MHz | 3.47 | 44.89 uA | 107.6 mV | yes |
| tt_1v08 | 1.6 MHz | 333.1 nA | 1.6 MHz | 3.74 | 20.9 uA | 80.85 mV | yes |
| tt_1v08 | 2.2 MHz | 506.4 nA | 2.2 MHz | 3.59 | 30.81 uA | 94.81 mV | yes |
| tt_1v08 | 3.0 MHz | 777.5 nA | 3 MHz | 3.41 | 45.79 uA | 81.51 mV | yes |
| ss_1v2 | 1.6 MHz | 337.5 nA | 1.6 MHz | 3.56 | 22.3 uA | 123.1 mV | yes |
| ss_1v2 | 2.2 MHz | 518.4 nA | 2.2 MHz | 3.39 | 33.05 uA | 114 mV | yes |
| ss_1v2 | 3.0 MHz | 804.4 nA | 3 MHz | 3.21 | 49.39 uA | 96.88 mV | yes |
| ss_1v08 | 1.6 MHz | 371.2 nA | 1.6 MHz | 3.49 | 22.77 uA | 71.1 mV | yes |
| ss_1v08 | 2.2 MHz | 569.3 nA | 2.2 MHz | 3.33 | 33.74 uA | 55.97 mV | yes |
| ss_1v08 | 3.0 MHz | 882.7 nA | 3 MHz | 3.13 | 50.45 uA | 39.1 mV | yes |
| ff_1v2 | 1.6 MHz | 280.2 nA | 1.6 MHz | 3.98 | 18.87 uA | 34.18 mV | yes |
| ff_1v2 | 2.2 MHz | 422.9 nA | 2.2 MHz | 3.94 | 27.54 uA | 46.98 mV | yes |
| ff_1v2 | 3.0 MHz | 643.7 nA | 3 MHz | 3.8 | 40.6 uA | 60.46 mV | yes |
| ff_1v08 | 1.6 MHz | 305.1 nA | 1.6 MHz | 3.94 | 19.21 uA | 36.71 mV | yes |
| ff_1v08 | 2.2 MHz | 460 nA | 2.2 MHz | 3.88 | 28.07 uA | 49.49 mV | yes |
| ff_1v08 | 3.0 MHz | 699.1 nA | 3 MHz | 3.74 | 41.39 uA | 63 mV | yes |

From run/filter_base/filt_tune/<corner>/meas.txt, the plot's run/filter_base/filt_tune/<corner>/tune.dat (`make filters`).

## Distortion and dynamic range

![THD of V(out) against the input at f0, every corner run; dotted: 1 %](filter_base_thd.png)

![The harmonics 2..9 at the THD row's amplitude, tt_1v2 (ngspice fourier of the last period)](filter_base_spectrum.png)

| corner | THD at 50.0 mV (row) | early | steady state | input at 1 % THD | output there | DR | FOM (DR amplitude) | FOM (DR power) | f0 after the burst | f0 shift | largest drift | periods run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v2 | 0.171 % | 0.117 % | 0.171 % | 112.1 mV | 92.24 mV | 43.1 dB | 58.22 fJ | 405.9 aJ | 2.469 MHz | +6.70 % | 0.232 % | 50 mV: 400, 100 mV: 400, 150 mV: 400, 200 mV: 650 |
| tt_1v08 | 0.193 % | 0.135 % | 0.193 % | 110.4 mV | 90.59 mV | 43.0 dB | 53.22 fJ | 375.4 aJ | 2.31 MHz | +5.82 % | 0.235 % | 50 mV: 400, 100 mV: 400, 150 mV: 400, 200 mV: 650 |
| ss_1v2 | 0.158 % | 0.122 % | 0.158 % | 107.7 mV | 90.56 mV | 43.7 dB | 58.73 fJ | 385.2 aJ | 2.26 MHz | +5.17 % | 0.239 % | 50 mV: 400, 100 mV: 400, 150 mV: 400, 200 mV: 600 |
| ss_1v08 | 0.217 % | 0.176 % | 0.217 % | 104.7 mV | 88.34 mV | 43.5 dB | 54.02 fJ | 361 aJ | 2.107 MHz | +5.26 % | 0.182 % | 50 mV: 400, 100 mV: 400, 150 mV: 400, 200 mV: 650 |
| ff_1v2 | 0.223 % | 0.137 % | 0.223 % | 116 mV | 94.95 mV | 42.6 dB | 57.3 fJ | 424.6 aJ | 2.659 MHz | +6.94 % | 0.249 % | 50 mV: 400, 100 mV: 400, 150 mV: 400, 200 mV: 550 |
| ff_1v08 | 0.231 % | 0.143 % | 0.231 % | 115 mV | 93.58 mV | 42.5 dB | 52.22 fJ | 390.1 aJ | 2.495 MHz | +7.01 % | 0.215 % | 50 mV: 400, 100 mV: 400, 150 mV: 400, 200 mV: 550 |

Each amplitude is one .tran at f0 run until the output is in steady state (bench/filt_thd.sp): from 400 periods on, the output's fundamental is held against its value 50 periods before, and the run ends once it moved by no more than the drift row allows (largest drift: the largest such change of the amplitudes run). The THD row is the worse of the early reading (over the 12th period, before the cells' quasi-floating gates settle) and the steady-state one. DR: the measured output at the 1 % THD input (rms) over the output noise of the -3 dB band. FOM = P/(N f0 DR) with P = VDD x supply, N = 2: once with DR as an amplitude ratio (the convention of docs/milestone1.md's anchors), once as a power ratio. After the THD row's amplitude is in steady state the input stops at a zero crossing; f0 after the burst is the filter's own ring then.

From run/filter_base/filt_thd/<corner>/meas.txt, design.txt (periods run), the plots' thd.dat and, at tt_1v2, spec.dat there, the output noise and supply of run/filter_base/filt_ac/<corner>/meas.txt (DR, FOM) (`make filters`).

## Noise

![Output noise density at every corner run](filter_base_noise.png)

The density: run/filter_base/filt_ac/<corner>/noise.dat (`make filters`); its integral over the -3 dB band at each corner is the response table's output noise.

## Stability

A current kick into out with the input at rest, at the nominal bias and at the tuning sweep's ends; the loop gain (Middlebrook's injections where blocks/filters.tsv opens the loop) as the second method:

| corner | bias | ring, late over early | grows | loop-gain phase margin |
|---|---|---|---|---|
| tt_1v2 | 0.4 x | -54.6 dB | no | 14.5 deg |
| tt_1v2 | 1 x | -57.6 dB | no | 15.8 deg |
| tt_1v2 | 3 x | -59.7 dB | no | 18.4 deg |
| tt_1v08 | 0.4 x | -55.6 dB | no | 14.8 deg |
| tt_1v08 | 1 x | -57.5 dB | no | 16.0 deg |
| tt_1v08 | 3 x | -57.4 dB | no | 18.5 deg |
| ss_1v2 | 0.4 x | -57.7 dB | no | 15.3 deg |
| ss_1v2 | 1 x | -60.5 dB | no | 16.8 deg |
| ss_1v2 | 3 x | -58.6 dB | no | 19.5 deg |
| ss_1v08 | 0.4 x | -51.8 dB | no | 15.6 deg |
| ss_1v08 | 1 x | -58.4 dB | no | 16.9 deg |
| ss_1v08 | 3 x | -55.7 dB | no | 20.7 deg |
| ff_1v2 | 0.4 x | -54.7 dB | no | 14.6 deg |
| ff_1v2 | 1 x | -54.3 dB | no | 14.8 deg |
| ff_1v2 | 3 x | -54.1 dB | no | 17.0 deg |
| ff_1v08 | 0.4 x | -55.1 dB | no | 14.7 deg |
| ff_1v08 | 1 x | -54.5 dB | no | 14.9 deg |
| ff_1v08 | 3 x | -55.7 dB | no | 17.1 deg |

From run/filter_base/filt_osc/<corner>/osc.dat, pm.txt (`make filters`).

## Operating point

Every filter node's DC (a node with no DC path but the cells' output conductance would read megohms to ground):

| corner | V(out) - V(vcm) | V(xf.v2) - V(vcm) | largest DC resistance to ground | vcm current |
|---|---|---|---|---|
| tt_1v2 | 1.195 mV | -2.112 mV | 3.826 kOhm | 447.3 nA |
| tt_1v08 | 887.1 uV | -1.682 mV | 4.069 kOhm | 324.2 nA |
| ss_1v2 | 714.2 uV | -1.426 mV | 3.947 kOhm | 282.3 nA |
| ss_1v08 | 374.4 uV | -942.9 uV | 4.216 kOhm | 158.9 nA |
| ff_1v2 | 1.682 mV | -2.803 mV | 3.797 kOhm | 605.4 nA |
| ff_1v08 | 1.408 mV | -2.43 mV | 4.033 kOhm | 486.1 nA |

From run/filter_base/filt_ac/<corner>/dc.dat, meas.txt (`make filters`).

## Monte Carlo

Mismatch at ss_1v08: 40 runs at ss_1v08, bias 1 x nominal (f0 window about 2.2e+06 Hz; the corner's own no-mismatch f0 2.0005e+06 Hz); trimmed reading at 1.139 x nominal (no-mismatch f0 2.2e+06 Hz); seeds 1..40. Yield (the binding row: every run at 1 x the nominal reference current, f0 within +/-15 % of 2.2 MHz, 2 <= Q <= 8, none growing): **1**, growing: 0; about the corner's own no-mismatch f0 at that bias: 1; at the trimmed bias about its no-mismatch f0 (a per-die trim, which does not exist yet): 1, growing: 0; f0 sigma 3.09 %, Q sigma 7.45 %, Q 2.88 .. 4.05; largest node offset 8.196 mV.

![Monte Carlo histograms of f0 and Q at the nominal bias](filter_base_mc.png)

From run/filter_base/filt_mc/mc/meas.txt and its runs, run/filter_base/filt_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.


## The first milestone's model against the transistors

The model of docs/milestone1.md (the measured cell as a macro model, run/m1_base) beside this block's benches, per corner (its Monte Carlo at ss_1v08).

| figure | corner | model | transistors | difference |
|---|---|---|---|---|
| f0 | tt_1v2 | 2200000.0 | 2326000.0 | +5.7 % |
| f0 | tt_1v08 | 2066000.0 | 2179000.0 | +5.5 % |
| f0 | ss_1v2 | 2030000.0 | 2143000.0 | +5.6 % |
| f0 | ss_1v08 | 1901000.0 | 2000000.0 | +5.3 % |
| f0 | ff_1v2 | 2354000.0 | 2494000.0 | +5.9 % |
| f0 | ff_1v08 | 2217000.0 | 2343000.0 | +5.7 % |
| Q | tt_1v2 | 4 | 3.627 | -9.3 % |
| Q | tt_1v08 | 3.898 | 3.593 | -7.8 % |
| Q | ss_1v2 | 3.674 | 3.409 | -7.2 % |
| Q | ss_1v08 | 3.593 | 3.38 | -5.9 % |
| Q | ff_1v2 | 4.417 | 3.897 | -11.8 % **(over 10 %)** |
| Q | ff_1v08 | 4.297 | 3.862 | -10.1 % **(over 10 %)** |
| peak gain | tt_1v2 | 1.206 | 1.209 | +0.2 % |
| peak gain | tt_1v08 | 1.16 | 1.183 | +2.0 % |
| peak gain | ss_1v2 | 1.132 | 1.156 | +2.1 % |
| peak gain | ss_1v08 | 1.09 | 1.131 | +3.7 % |
| peak gain | ff_1v2 | 1.311 | 1.283 | -2.2 % |
| peak gain | ff_1v08 | 1.255 | 1.253 | -0.1 % |
| lower -3 dB edge | tt_1v2 | 1941000.0 | 2027000.0 | +4.4 % |
| lower -3 dB edge | tt_1v08 | 1817000.0 | 1896000.0 | +4.4 % |
| lower -3 dB edge | ss_1v2 | 1771000.0 | 1851000.0 | +4.5 % |
| lower -3 dB edge | ss_1v08 | 1653000.0 | 1726000.0 | +4.4 % |
| lower -3 dB edge | ff_1v2 | 2101000.0 | 2194000.0 | +4.4 % |
| lower -3 dB edge | ff_1v08 | 1972000.0 | 2058000.0 | +4.4 % |
| upper -3 dB edge | tt_1v2 | 2491000.0 | 2668000.0 | +7.1 % |
| upper -3 dB edge | tt_1v08 | 2347000.0 | 2503000.0 | +6.7 % |
| upper -3 dB edge | ss_1v2 | 2324000.0 | 2480000.0 | +6.7 % |
| upper -3 dB edge | ss_1v08 | 2182000.0 | 2318000.0 | +6.2 % |
| upper -3 dB edge | ff_1v2 | 2634000.0 | 2834000.0 | +7.6 % |
| upper -3 dB edge | ff_1v08 | 2488000.0 | 2665000.0 | +7.1 % |
| output noise, -3 dB band | tt_1v2 | 0.0004041 | 0.0004547 | +12.5 % **(over 10 %)** |
| output noise, -3 dB band | tt_1v08 | 0.0003969 | 0.0004518 | +13.8 % **(over 10 %)** |
| output noise, -3 dB band | ss_1v2 | 0.0003708 | 0.0004201 | +13.3 % **(over 10 %)** |
| output noise, -3 dB band | ss_1v08 | 0.0003645 | 0.0004175 | +14.5 % **(over 10 %)** |
| output noise, -3 dB band | ff_1v2 | 0.0004446 | 0.0004975 | +11.9 % **(over 10 %)** |
| output noise, -3 dB band | ff_1v08 | 0.0004364 | 0.0004944 | +13.3 % **(over 10 %)** |
| supply current | tt_1v2 | 3.068e-5 | 3.238e-5 | +5.5 % |
| supply current | tt_1v08 | 2.888e-5 | 3.045e-5 | +5.4 % |
| supply current | ss_1v2 | 3.033e-5 | 3.197e-5 | +5.4 % |
| supply current | ss_1v08 | 2.844e-5 | 2.994e-5 | +5.3 % |
| supply current | ff_1v2 | 3.042e-5 | 3.214e-5 | +5.7 % |
| supply current | ff_1v08 | 2.872e-5 | 3.032e-5 | +5.6 % |
| THD at 50 mV, f0 | tt_1v2 | 0.2916 | 0.1709 | -41.4 % **(over 10 %)** |
| THD at 50 mV, f0 | tt_1v08 | 0.3105 | 0.1927 | -37.9 % **(over 10 %)** |
| THD at 50 mV, f0 | ss_1v2 | 0.2903 | 0.1581 | -45.5 % **(over 10 %)** |
| THD at 50 mV, f0 | ss_1v08 | 0.3108 | 0.2174 | -30.0 % **(over 10 %)** |
| THD at 50 mV, f0 | ff_1v2 | 0.3027 | 0.2233 | -26.2 % **(over 10 %)** |
| THD at 50 mV, f0 | ff_1v08 | 0.32 | 0.2313 | -27.7 % **(over 10 %)** |
| input at 1 % THD | tt_1v2 | 0.1706 | 0.1121 | -34.3 % **(over 10 %)** |
| input at 1 % THD | tt_1v08 | 0.1606 | 0.1104 | -31.2 % **(over 10 %)** |
| input at 1 % THD | ss_1v2 | 0.1717 | 0.1077 | -37.3 % **(over 10 %)** |
| input at 1 % THD | ss_1v08 | 0.1607 | 0.1047 | -34.8 % **(over 10 %)** |
| input at 1 % THD | ff_1v2 | 0.164 | 0.116 | -29.3 % **(over 10 %)** |
| input at 1 % THD | ff_1v08 | 0.1556 | 0.115 | -26.1 % **(over 10 %)** |
| dynamic range | tt_1v2 | 51.1 dB | 43.1 dB | -7.99 dB **(over 10 %)** |
| dynamic range | tt_1v08 | 50.4 dB | 43.0 dB | -7.39 dB **(over 10 %)** |
| dynamic range | ss_1v2 | 51.4 dB | 43.7 dB | -7.72 dB **(over 10 %)** |
| dynamic range | ss_1v08 | 50.6 dB | 43.5 dB | -7.13 dB **(over 10 %)** |
| dynamic range | ff_1v2 | 50.7 dB | 42.6 dB | -8.08 dB **(over 10 %)** |
| dynamic range | ff_1v08 | 50.0 dB | 42.5 dB | -7.48 dB **(over 10 %)** |
| figure of merit (DR amplitude) | tt_1v2 | 2.323e-14 | 5.822e-14 | +150.6 % **(over 10 %)** |
| figure of merit (DR amplitude) | tt_1v08 | 2.274e-14 | 5.322e-14 | +134.0 % **(over 10 %)** |
| figure of merit (DR amplitude) | ss_1v2 | 2.417e-14 | 5.873e-14 | +143.0 % **(over 10 %)** |
| figure of merit (DR amplitude) | ss_1v08 | 2.377e-14 | 5.402e-14 | +127.2 % **(over 10 %)** |
| figure of merit (DR amplitude) | ff_1v2 | 2.267e-14 | 5.73e-14 | +152.8 % **(over 10 %)** |
| figure of merit (DR amplitude) | ff_1v08 | 2.21e-14 | 5.222e-14 | +136.3 % **(over 10 %)** |
| oscillates (nominal bias) | tt_1v2 | no | no | agree |
| oscillates (nominal bias) | tt_1v08 | no | no | agree |
| oscillates (nominal bias) | ss_1v2 | no | no | agree |
| oscillates (nominal bias) | ss_1v08 | no | no | agree |
| oscillates (nominal bias) | ff_1v2 | no | no | agree |
| oscillates (nominal bias) | ff_1v08 | no | no | agree |
| f0 at half the bias | tt_1v2 | 1280000.0 | 1371000.0 | +7.1 % |
| f0 at twice the bias | tt_1v2 | 3634000.0 | 3784000.0 | +4.1 % |
| bias for 1.6 MHz (x nominal) | tt_1v2 | 0.662 | 0.6088 | -8.0 % |
| bias for 3.0 MHz (x nominal) | tt_1v2 | 1.525 | 1.426 | -6.5 % |
| bias for 2.2 MHz (x nominal) | tt_1v2 | 1 | 0.927 | -7.3 % |
| bias for 2.2 MHz (x nominal) | tt_1v08 | 1.086 | 1.013 | -6.8 % |
| bias for 2.2 MHz (x nominal) | ss_1v2 | 1.114 | 1.037 | -6.9 % |
| bias for 2.2 MHz (x nominal) | ss_1v08 | 1.215 | 1.139 | -6.3 % |
| bias for 2.2 MHz (x nominal) | ff_1v2 | 0.9159 | 0.8458 | -7.7 % |
| bias for 2.2 MHz (x nominal) | ff_1v08 | 0.99 | 0.9199 | -7.1 % |
| Q at 2.2 MHz | tt_1v2 | 4 | 3.659 | -8.5 % |
| Q at 2.2 MHz | tt_1v08 | 4.16 | 3.588 | -13.8 % **(over 10 %)** |
| Q at 2.2 MHz | ss_1v2 | 3.947 | 3.395 | -14.0 % **(over 10 %)** |
| Q at 2.2 MHz | ss_1v08 | 4.118 | 3.328 | -19.2 % **(over 10 %)** |
| Q at 2.2 MHz | ff_1v2 | 4.085 | 3.942 | -3.5 % |
| Q at 2.2 MHz | ff_1v08 | 4.257 | 3.884 | -8.8 % |
| supply at 2.2 MHz | tt_1v2 | 3.068e-5 | 3.019e-5 | -1.6 % |
| supply at 2.2 MHz | tt_1v08 | 3.137e-5 | 3.081e-5 | -1.8 % |
| supply at 2.2 MHz | ss_1v2 | 3.379e-5 | 3.305e-5 | -2.2 % |
| supply at 2.2 MHz | ss_1v08 | 3.455e-5 | 3.374e-5 | -2.4 % |
| supply at 2.2 MHz | ff_1v2 | 2.786e-5 | 2.754e-5 | -1.1 % |
| supply at 2.2 MHz | ff_1v08 | 2.843e-5 | 2.807e-5 | -1.3 % |
| MC sigma of f0 | ss_1v08 | 0.02409 | 0.03087 | +28.1 % **(over 10 %)** |
| MC sigma of Q | ss_1v08 | 0.07086 | 0.07446 | +5.1 % |
| MC yield, trimmed | ss_1v08 | 1 | 1 | +4.79e-10 |
| MC yield, nominal bias | ss_1v08 | 0.7179 | 1 | +0.282 **(over 10 %)** |

Where the model misses by more than 10 % (blocks/filter_base/model.tsv):

- **Q**: The block draws C1 as 3 units (0.65 pF) against the model's trimmed 0.78 pF, so that f0 sits 5.7 % above 2.2 MHz at tt_1v2 and the Monte Carlo at ss 1.08 V keeps inside its window (blocks/filter_base/README.md); with Q = (G/Gq) sqrt(C1/C2) the smaller C1 alone puts Q about 9 % under the model. It reads 6-12 % under over the corners, over 10 % at ff_1v2 and ff_1v08 (make, run/filter_base/filt_ac)
- **output noise, -3 dB band**: 12-15 % above the model at every corner (make, run/filter_base/filt_ac: the band's integral on a linear grid with the band's edges as its ends). The model takes each cell's noise from its own bench at its bias, where the outputs are held and the reference is ideal, as one flat input-referred density at 2.2 MHz; on the block before this change G1 and G2 gave 82 % of the output noise power at f0 and the block's bias mirror 0.9 % (one-off .noise runs, not re-run by the flow). Nothing here has located the rest further
- **THD at 50 mV, f0**: The model draws each cell as a cubic (HD2, HD3) fitted to its 100 mV waveforms on the cell's bench after 11 periods; the filter's THD is read in steady state, after at least 400 periods, where the cells' quasi-floating gates have moved with the amplitude (cells/gm/README.md). At 50 mV the THD row lands 26-46 % under the model at every corner (0.158-0.231 % against 0.29-0.32 %; make, run/filter_base/filt_thd), and it grows faster than the input above 100 mV, where a cubic's HD2 grows only as the input: the orders above three (the class-AB cores' exponential law in weak inversion) are left out of the fit
- **input at 1 % THD**: As thd: the model's HD2 grows as the input and reaches 1 % at 156-172 mV. In steady state the filter's THD grows x4.6 from 100 to 150 mV at tt_1v2, so 1 % comes at 105-116 mV (26-37 % under the model; make, run/filter_base/filt_thd). ss_1v08 is the lowest
- **dynamic range**: Follows v1pct and the noise (12-15 % above the model), and the dynamic range is taken at the measured output there (88-95 mV at the 1 % point, against the small-signal gain the model uses): 7.1-8.1 dB under the model
- **figure of merit (DR amplitude)**: Follows dr: P/(N f0 DR) rises 127-153 % for a DR 7.1-8.1 dB lower; supply and f0 add little
- **Q at 2.2 MHz**: At the bias that brings f0 to 2.2 MHz the model scales every cell's G alike. The transistor filter's Q falls as the bias rises (3.82 at 1.6 MHz, 3.47 at 3.0 MHz at tt_1v2, make, run/filter_base/filt_tune/tt_1v2): Gi and Gq at a tenth of the nominal bias sit deeper in weak inversion than G1 and G2, so their G follows the current more closely and G/Gq, which sets Q, shrinks. The slow corners and tt_1v08 need the most bias there, and Q reads 14-19 % under the model at tt_1v08, ss_1v2 and ss_1v08 (3.33-3.59 against 3.95-4.16)
- **MC sigma of f0**: The measured f0 spread is at the nominal bias, as the binding row reads it: 3.09 % (40 runs, make, run/filter_base/filt_mc) against the model's 2.41 %. The model draws each cell's G spread from the cell's own Monte Carlo at the nominal bias (gm_mc, ideal reference current) and the kit's MIM mismatch; in the filter G1 and G2 run at half that bias, and every cell's reference is also a copy of the block's mirror (16 PMOS units of 1u x 10u for G1 and G2, 3 for Gi and Gq, and MN0/MN1 at 16u x 16u), whose mismatch adds to every G. The model leaves the mirror out; it was not run apart here beyond the sizing runs that set MN0/MN1 (blocks/filter_base/README.md)
- **MC sigma of Q**: within 10 % in this Monte Carlo's runs; with other runs: A spread from a sample: the model's comes from the cell's own Monte Carlo (gm_mc) and the filter's from its own runs, and a sigma from n runs is uncertain by about 1/sqrt(2(n - 1)) each, 24 % at 10 runs. make's 40 runs read the Q spread 5 % over the model (7.45 % against 7.09 %); make test's 10 runs may land further off
- **MC yield, nominal bias**: The model places f0 at ss 1.08 V at 1.901 MHz, the transistors at 2.000 MHz (the Q and C1 difference above moves f0 with it, +5.3 % there), so the model's yield about 2.2 MHz +/-15 % is 0.72 where the 40 runs read 1.0 (make, run/filter_base/filt_mc/mc); the window's low edge, 1.87 MHz, sits 1.6 % under the model's f0 and 6.5 % under the transistors'

The model from run/m1_base/hand/<corner>/meas.txt and run/m1_base/design/<corner>/design.txt (`make milestone`); the transistors from run/filter_base/filt_ac/<corner>/meas.txt (f0 / Q / peak gain / lower -3 dB edge / upper -3 dB edge / output noise over the -3 dB band / supply current); run/filter_base/filt_thd/<corner>/meas.txt (THD at 50 mV, f0 / input at 1 % THD / dynamic range / figure of merit (DR amplitude)); run/filter_base/filt_osc/<corner>/osc.dat (oscillates (nominal bias)); run/filter_base/filt_tune/<corner>/tune.dat (f0 at half the bias / f0 at twice the bias); run/filter_base/filt_tune/<corner>/meas.txt (bias for 1.6 MHz (x nominal) / bias for 3.0 MHz (x nominal) / bias for 2.2 MHz (x nominal) / Q at 2.2 MHz / supply at 2.2 MHz); run/filter_base/filt_mc/mc/meas.txt (MC sigma of f0 / MC sigma of Q / MC yield, trimmed / MC yield, nominal bias) (`make filters`, `make mc`).

## Area

Not laid out yet. Pre-layout estimate: 0.05645 mm2 (4 gm cells at 0.01353 mm2, the cell as the integ layout draws it, and 0.002352 mm2 of cap_cmim units with their spacing) against the specification's <= 0.04 mm2. Computed here from run/m1_base/design/tt_1v2/design.txt (the cell's area, `make milestone`) and the block's netlist run/netlist/filter_base.spice (`make netlist`).

## Unmet rows and parts of this block

Its gating rows not met (spec/unmet.tsv) and its parts not built (spec/parts.tsv), as `make check` prints them.

- base_area : not laid out yet: the one layout drawn is the integrator's (blocks/integ). Pre-layout estimate 0.052 mm2 against the specification's 0.04 mm2 (flow/filtdoc.tcl: its 4 gm cells as the integ layout draws the cell, 0.0118 mm2 each, and its 24 cap_cmim units of 12u with 2 um spacing; docs/filter_base_datasheet.md, make datasheet); the 4 cells alone take 0.047 mm2, so the cell's own layout must shrink
- base_f0_shift : measured: f0 after the 50 mV burst in steady state sits 5.2 % (ss_1v2) to 7.0 % (ff_1v08) above the small-signal f0, over 5 % at every corner (make, run/filter_base/filt_thd/<corner>). Cause: the cells' quasi-floating gates rectify the signal (G +4-5 % after 400 periods of 100 mV on the cell alone, gm_gdrift), and the block's small caps and low cell bias, which keep 30 mV of headroom at 3.0 MHz at ss 1.08 V (base_fmax_tune), make that a larger share of f0. Attempts at tt_1v2, the same bench at 50 mV (sizing runs): the milestone's caps (C1 8, C2 16 units) with G1, G2 at the nominal bias and Gi, Gq at 0.125: 2.5 %, but f0 at ss 1.08 V 1.78 MHz and 3.0 MHz out of reach there; the same caps with the cells at 0.64 and 0.12: 3.4 %, f0 1.56 MHz at tt_1v2 (base_f0 missed); C1 4, C2 10 with the cells at 1 and 0.125: 4.6 %, f0 3.2 MHz at tt_1v2; C1 4, C2 10 at 0.64 and 0.12: 5.7 %, and 3.0 MHz at ss 1.08 V not on the tuning sweep's points within the headroom; a core re-ratio (M1 1.5x, M2 0.75x) to free the headroom larger caps would spend lost G and needed 2.4x the bias for 3.0 MHz at ss 1.08 V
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
