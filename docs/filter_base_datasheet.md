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
| base_f0 | f0 at the nominal reference current | 1 of 1 | 2.321 MHz (tt_1v2) | 2.321 MHz | 2.321 MHz (tt_1v2) | 1.98 MHz .. 2.42 MHz | 2.2 MHz +/-10% | pass |
| base_fmin_tune | tuning low end: lowest f0 of the bias sweep within the supply and headroom limits | 6 of 6 | 989 kHz (ss_1v08) | 1.137 MHz | 1.443 MHz (ff_1v2) | <= 1.6 MHz | <= 1.6 MHz | pass |
| base_fmax_tune | tuning high end: highest f0 of the bias sweep within the supply and headroom limits | 6 of 6 | 3.301 MHz (ss_1v08) | 4.955 MHz | 5.332 MHz (ff_1v2) | >= 3 MHz | >= 3.0 MHz | pass |
| base_Q | Q at the nominal reference current | 1 of 1 | 3.728 (tt_1v2) | 3.728 | 3.728 (tt_1v2) | 3.2 .. 4.8 | 4 +/-20% | pass |
| base_idd | supply current, reference branch included | 3 of 3 | 31.96 uA (ff_1v2) | 32.34 uA | 32.34 uA (tt_1v2) | <= 200 uA | <= 200 uA | pass |
| base_thd | THD at 50 mV pk diff at f0, the worse of the early and the steady-state reading | 6 of 6 | 0.1482 % (ss_1v2) | 0.1485 % | 0.2214 % (ss_1v08) | <= 1 % | <= 1 % | pass |
| base_mc_yield | MC yield ss 1.08 V at the nominal reference current: f0 within +/-15% of 2.2 MHz, 2<=Q<=8, none growing | 1 of 1 | 1 (mc) | - | 1 (mc) | >= 0.95 | >= 95 % | pass |
| base_mc_osc | MC runs whose kicked ring grows, at the nominal reference current | 1 of 1 | 0 (mc) | - | 0 (mc) | == 0 | == 0 | pass |
| base_area | area | 0 of 1 | - | - | - | <= 0.04 mm2 | <= 0.04 mm2 | not measured |
| base_f0_c | f0 (peak of \|H\|), every corner | 6 of 6 | 2.019 MHz (ss_1v08) | 2.321 MHz | 2.473 MHz (ff_1v2) | - | - | printed |
| base_Q_c | Q (f0 over the -3 dB band), every corner | 6 of 6 | 3.471 (ss_1v08) | 3.728 | 3.956 (ff_1v2) | - | - | printed |
| base_gain | peak gain \|V(out)/V(in)\| | 6 of 6 | 1.154 (ss_1v08) | 1.233 | 1.303 (ff_1v2) | - | - | printed |
| base_flo | lower -3 dB edge | 6 of 6 | 1.748 MHz (ss_1v08) | 2.03 MHz | 2.179 MHz (ff_1v2) | - | - | printed |
| base_fhi | upper -3 dB edge | 6 of 6 | 2.33 MHz (ss_1v08) | 2.653 MHz | 2.805 MHz (ff_1v2) | - | - | printed |
| base_idd_1v08 | supply current at 1.08 V, reference included | 3 of 3 | 30.25 uA (ss_1v08) | - | 30.54 uA (tt_1v08) | - | - | printed |
| base_ivcm | current the block draws from its vcm pin | 6 of 6 | 176.4 nA (ss_1v08) | 403.9 nA | 520.6 nA (ff_1v2) | - | - | printed |
| base_dc_off | largest \|V(node) - V(vcm)\| over the filter's nodes at the operating point | 6 of 6 | 1.011 mV (ss_1v08) | 1.92 mV | 2.45 mV (ff_1v2) | -20 mV .. 20 mV | - | pass |
| base_rdc | largest DC resistance from a filter node to ground | 6 of 6 | 3.752 kOhm (tt_1v2) | 3.752 kOhm | 4.091 kOhm (ss_1v08) | <= 100 kOhm | - | pass |
| base_vnoise_c | integrated output noise over the -3 dB band, every corner | 6 of 6 | 417.5 uV (ss_1v08) | 452.8 uV | 490.8 uV (ff_1v2) | - | - | printed |
| base_vnoise_in | integrated input-referred noise over the -3 dB band | 6 of 6 | 401.6 uV (ss_1v2) | 414.4 uV | 432.3 uV (ff_1v08) | - | - | printed |
| base_vnoise_grid | how far the band's noise integrals (output and input-referred) move when their frequency grid is doubled, the larger | 6 of 6 | 0.007767 % (ff_1v2) | 0.008446 % | 0.009307 % (ss_1v08) | <= 0.5 % | - | pass |
| base_psrr_c | PSRR at 1 MHz, every corner | 6 of 6 | 12.24 dB (ff_1v08) | 13.3 dB | 13.72 dB (ss_1v2) | - | - | printed |
| base_df0_vdd | f0 change from vdd 1.2 V to 1.08 V at the corner's MOS and MIM (vcm at vdd/2), nominal bias | 3 of 3 | -6.263 % (ss_1v2) | -5.977 % | -5.758 % (ff_1v2) | - | - | printed |
| base_tune_rev | bias sweep 0.4x-3x: steps where f0 does not rise | 6 of 6 | 0 (tt_1v2) | 0 | 0 (ff_1v08) | <= 0 | - | pass |
| base_iref_16 | reference current for f0 = 1.6 MHz | 6 of 6 | 284.6 nA (ff_1v2) | 306.5 nA | 367.3 nA (ss_1v08) | - | - | printed |
| base_f_16 | f0 reached by that search (1.6 MHz) | 6 of 6 | 1.6 MHz (tt_1v2) | 1.6 MHz | 1.6 MHz (ss_1v2) | - | - | printed |
| base_q_16 | Q at f0 = 1.6 MHz | 6 of 6 | 3.6 (ss_1v08) | 3.925 | 3.973 (ff_1v2) | - | - | printed |
| base_idd_16 | supply current at f0 = 1.6 MHz | 6 of 6 | 19.01 uA (ff_1v2) | 20.52 uA | 22.74 uA (ss_1v08) | - | - | printed |
| base_hr_16 | smallest Vds - vdss at f0 = 1.6 MHz (dummies, pseudo-resistors and diode-connected devices left out) | 6 of 6 | 36.14 mV (ff_1v2) | 75.86 mV | 111.4 mV (ss_1v2) | - | - | printed |
| base_ok_16 | 1.6 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | 6 of 6 | 1 (tt_1v2) | 1 | 1 (ff_1v08) | - | - | printed |
| base_iref_22 | reference current for f0 = 2.2 MHz | 6 of 6 | 428.3 nA (ff_1v2) | 465.1 nA | 562 nA (ss_1v08) | - | - | printed |
| base_f_22 | f0 reached by that search (2.2 MHz) | 6 of 6 | 2.2 MHz (tt_1v2) | 2.2 MHz | 2.2 MHz (ss_1v2) | - | - | printed |
| base_q_22 | Q at f0 = 2.2 MHz | 6 of 6 | 3.419 (ss_1v08) | 3.761 | 3.982 (ff_1v2) | - | - | printed |
| base_idd_22 | supply current at f0 = 2.2 MHz | 6 of 6 | 27.69 uA (ff_1v2) | 30.24 uA | 33.7 uA (ss_1v08) | - | - | printed |
| base_hr_22 | smallest Vds - vdss at f0 = 2.2 MHz (dummies, pseudo-resistors and diode-connected devices left out) | 6 of 6 | 48.51 mV (ff_1v2) | 91.41 mV | 114.9 mV (ss_1v2) | - | - | printed |
| base_ok_22 | 2.2 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | 6 of 6 | 1 (tt_1v2) | 1 | 1 (ff_1v08) | - | - | printed |
| base_iref_30 | reference current for f0 = 3.0 MHz | 6 of 6 | 649.7 nA (ff_1v2) | 713.1 nA | 869.3 nA (ss_1v08) | - | - | printed |
| base_f_30 | f0 reached by that search (3.0 MHz) | 6 of 6 | 3 MHz (ss_1v08) | 3 MHz | 3 MHz (ss_1v2) | - | - | printed |
| base_q_30 | Q at f0 = 3.0 MHz | 6 of 6 | 3.201 (ss_1v08) | 3.56 | 3.88 (ff_1v2) | - | - | printed |
| base_idd_30 | supply current at f0 = 3.0 MHz | 6 of 6 | 40.77 uA (ff_1v2) | 44.94 uA | 50.42 uA (ss_1v08) | - | - | printed |
| base_hr_30 | smallest Vds - vdss at f0 = 3.0 MHz (dummies, pseudo-resistors and diode-connected devices left out) | 6 of 6 | 38.84 mV (ss_1v08) | 107.8 mV | 107.8 mV (tt_1v2) | - | - | printed |
| base_ok_30 | 3.0 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | 6 of 6 | 1 (tt_1v2) | 1 | 1 (ff_1v08) | - | - | printed |
| base_thd_e | THD at 50 mV pk diff, f0, over the 12th period (before the cells' gates settle) | 6 of 6 | 0.1066 % (tt_1v2) | 0.1066 % | 0.1893 % (ss_1v08) | - | - | printed |
| base_thd50 | THD at 50 mV pk diff, f0, in steady state | 6 of 6 | 0.1482 % (ss_1v2) | 0.1485 % | 0.2214 % (ss_1v08) | - | - | printed |
| base_thd100 | THD at 100 mV pk diff, f0, in steady state | 6 of 6 | 0.6134 % (ff_1v08) | 0.8223 % | 1.016 % (ss_1v08) | - | - | printed |
| base_thd150 | THD at 150 mV pk diff, f0, in steady state | 6 of 6 | 3.324 % (ff_1v2) | 3.744 % | 4.451 % (ss_1v2) | - | - | printed |
| base_thd200 | THD at 200 mV pk diff, f0, in steady state | 6 of 6 | 7.736 % (ff_1v2) | 8.465 % | 11.06 % (ss_1v2) | - | - | printed |
| base_thd_drift | largest change of V(out)'s fundamental over the last 50 periods of the runs the curve is read from (any amplitude), in steady state | 6 of 6 | 0.214 % (ss_1v08) | 0.2384 % | 0.2493 % (ff_1v08) | <= 0.25 % | - | pass |
| base_gain_vrow | \|V(out)/V(in)\| of the fundamentals at 50 mV, steady state | 6 of 6 | 1.029 (ss_1v08) | 1.065 | 1.097 (ff_1v2) | - | - | printed |
| base_gain_settle | gain at f0 under 50 mV pk diff in steady state over the small-signal peak gain | 6 of 6 | 0.8416 (ff_1v2) | 0.8643 | 0.8921 (ss_1v08) | - | - | printed |
| base_ls_static | smallest Vds - vdss of the cells' input level-shifter sources (MB3P/N, MB4P/N) at the operating point | 6 of 6 | 68.57 mV (ss_1v08) | 171.4 mV | 218.7 mV (ff_1v2) | - | - | printed |
| base_ls_margin | smallest Vds - vdss of the cells' input level-shifter sources at the signal's peaks, 50 mV pk diff in steady state | 6 of 6 | 17.27 mV (ss_1v08) | 118.5 mV | 164.7 mV (ff_1v2) | - | - | printed |
| base_v1pct | peak differential input at 1 % THD of V(out), f0, steady state | 6 of 6 | 99.29 mV (ss_1v08) | 105.4 mV | 112.1 mV (ff_1v08) | - | - | printed |
| base_vo1pct | V(out) fundamental amplitude at that input, steady state (measured) | 6 of 6 | 82.3 mV (ss_1v08) | 86.59 mV | 91.22 mV (ff_1v2) | - | - | printed |
| base_dr | dynamic range: the output at the 1 % THD input (measured, rms) over the output noise of the -3 dB band | 6 of 6 | 42.33 dB (ff_1v08) | 42.62 dB | 43.03 dB (ss_1v2) | - | - | printed |
| base_fom_amp | figure of merit P/(N f0 DR), N = 2, DR as an amplitude ratio | 6 of 6 | 53.64 fJ (ff_1v08) | 61.81 fJ | 63.19 fJ (ss_1v2) | - | - | printed |
| base_fom_pow | figure of merit P/(N f0 DR), N = 2, DR as a power ratio | 6 of 6 | 410.3 aJ (ff_1v08) | 457.1 aJ | 457.1 aJ (tt_1v2) | - | - | printed |
| base_f0_s | f0 after the 50 mV burst in steady state (the ring after it) | 6 of 6 | 2.149 MHz (ss_1v08) | 2.483 MHz | 2.654 MHz (ff_1v2) | - | - | printed |
| base_f0_shift | f0 after the 50 mV burst in steady state over the small-signal f0, both by the ring | 6 of 6 | 6.305 % (ss_1v2) | 7.532 % | 7.683 % (ff_1v08) | -5 % .. 5 % | - | unmet (on the list) |
| base_osc | kicked ring growing at the nominal bias and both tuning ends (0.4x, 3x) | 6 of 6 | 0 (tt_1v2) | 0 | 0 (ff_1v08) | <= 0 | - | pass |
| base_ring_db | kicked ring, late over early rms, the worst of the three biases | 6 of 6 | -56.35 dB (ss_1v08) | -53.48 dB | -53.48 dB (tt_1v2) | - | - | printed |
| base_mc_own | MC yield ss 1.08 V at the nominal reference current, f0 within +/-15% of the corner's own no-mismatch f0, 2<=Q<=8, none growing | 1 of 1 | 1 (mc) | - | 1 (mc) | - | - | printed |
| base_mc_trim | MC yield ss 1.08 V at the trimmed bias (filt_tune's search for 2.2 MHz at the corner), f0 within +/-15% of the no-mismatch f0 there, 2<=Q<=8, none growing | 1 of 1 | 1 (mc) | - | 1 (mc) | - | - | printed |
| base_mc_osc_trim | MC runs whose kicked ring grows at the trimmed bias | 1 of 1 | 0 (mc) | - | 0 (mc) | - | - | printed |
| base_mc_f0_sigma | MC sigma/mean of f0 (nominal bias) | 1 of 1 | 0.02367 (mc) | - | 0.02367 (mc) | - | - | printed |
| base_mc_q_sigma | MC sigma/mean of Q (nominal bias) | 1 of 1 | 0.05564 (mc) | - | 0.05564 (mc) | - | - | printed |
| base_mc_q_min | MC smallest Q (nominal bias) | 1 of 1 | 2.915 (mc) | - | 2.915 (mc) | - | - | printed |
| base_mc_q_max | MC largest Q (nominal bias) | 1 of 1 | 3.87 (mc) | - | 3.87 (mc) | - | - | printed |
| base_mc_dc_off | MC largest \|V(node) - V(vcm)\| over the filter's nodes (nominal bias) | 1 of 1 | 7.795 mV (mc) | - | 7.795 mV (mc) | -20 mV .. 20 mV | - | pass |
| base_mc_runs | Monte Carlo runs | 1 of 1 | 40 (mc) | - | 40 (mc) | - | - | printed |
| base_vnoise | integrated output noise over passband | 1 of 1 | 452.8 uV (tt_1v2) | 452.8 uV | 452.8 uV (tt_1v2) | - | - | printed |
| base_psrr | PSRR at 1 MHz | 1 of 1 | 13.3 dB (tt_1v2) | 13.3 dB | 13.3 dB (tt_1v2) | - | - | printed |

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
| tt_1v2 | 2.321 MHz | 3.73 | 1.23 | 2.03 MHz .. 2.653 MHz | 32.34 uA | 452.8 uV | 13.3 dB |
| tt_1v08 | 2.183 MHz | 3.7 | 1.21 | 1.907 MHz .. 2.497 MHz | 30.54 uA | 450.9 uV | 12.7 dB |
| ss_1v2 | 2.154 MHz | 3.5 | 1.18 | 1.867 MHz .. 2.483 MHz | 32.16 uA | 419.4 uV | 13.7 dB |
| ss_1v08 | 2.019 MHz | 3.47 | 1.15 | 1.748 MHz .. 2.33 MHz | 30.25 uA | 417.5 uV | 13.0 dB |
| ff_1v2 | 2.473 MHz | 3.96 | 1.3 | 2.179 MHz .. 2.805 MHz | 31.96 uA | 490.8 uV | 12.8 dB |
| ff_1v08 | 2.331 MHz | 3.92 | 1.28 | 2.052 MHz .. 2.646 MHz | 30.27 uA | 489 uV | 12.2 dB |

From run/filter_base/filt_ac/<corner>/meas.txt, the plot's run/filter_base/filt_ac/<corner>/resp.dat (`make filters`).

## Tuning by the reference current

![f0 against the reference current at every corner run (0.4x to 3x the nominal); dashed: the tuning rows' 1.6 and 3.0 MHz](filter_base_tune.png)

The tuning ends are the lowest and highest f0 of the sweep whose supply stays within 200 uA and whose headroom (smallest Vds - vdss of the block's transistors but dummies, pseudo-resistors and diodes) stays above 30 mV. The reference current for the table's targets, found by a search at each corner:

| corner | target | iref | f0 reached | Q | supply | headroom | within the limits |
|---|---|---|---|---|---|---|---|
| tt_1v2 | 1.6 MHz | 306.5 nA | 1.6 MHz | 3.93 | 20.52 uA | 75.86 mV | yes |
| tt_1v2 | 2.2 MHz | 465.1 nA | 2.2 MHz | 3.76 | 30.24 uA | 91.41 mV | yes |
| tt_1v2 | 3.0 MHz | 713.1 nA | 3 MHz | 3.56 | 44.94 uA | 107.8 mV | yes |
| tt_1v08 | 1.6 MHz | 333.4 nA | 1.6 MHz | 3.85 | 20.93 uA | 76.89 mV | yes |
| tt_1v08 | 2.2 MHz | 505.3 nA | 2.2 MHz | 3.69 | 30.84 uA | 92.46 mV | yes |
| tt_1v08 | 3.0 MHz | 773.4 nA | 3 MHz | 3.5 | 45.83 uA | 82.43 mV | yes |
| ss_1v2 | 1.6 MHz | 336.1 nA | 1.6 MHz | 3.67 | 22.29 uA | 111.4 mV | yes |
| ss_1v2 | 2.2 MHz | 514.8 nA | 2.2 MHz | 3.49 | 33.04 uA | 114.9 mV | yes |
| ss_1v2 | 3.0 MHz | 796.6 nA | 3 MHz | 3.29 | 49.38 uA | 97.59 mV | yes |
| ss_1v08 | 1.6 MHz | 367.3 nA | 1.6 MHz | 3.6 | 22.74 uA | 71.46 mV | yes |
| ss_1v08 | 2.2 MHz | 562 nA | 2.2 MHz | 3.42 | 33.7 uA | 56.04 mV | yes |
| ss_1v08 | 3.0 MHz | 869.3 nA | 3 MHz | 3.2 | 50.42 uA | 38.84 mV | yes |
| ff_1v2 | 1.6 MHz | 284.6 nA | 1.6 MHz | 3.97 | 19.01 uA | 36.14 mV | yes |
| ff_1v2 | 2.2 MHz | 428.3 nA | 2.2 MHz | 3.98 | 27.69 uA | 48.51 mV | yes |
| ff_1v2 | 3.0 MHz | 649.7 nA | 3 MHz | 3.88 | 40.77 uA | 61.72 mV | yes |
| ff_1v08 | 1.6 MHz | 308.4 nA | 1.6 MHz | 3.95 | 19.34 uA | 38.33 mV | yes |
| ff_1v08 | 2.2 MHz | 463.5 nA | 2.2 MHz | 3.94 | 28.2 uA | 50.68 mV | yes |
| ff_1v08 | 3.0 MHz | 702.1 nA | 3 MHz | 3.83 | 41.54 uA | 63.9 mV | yes |

From run/filter_base/filt_tune/<corner>/meas.txt, the plot's run/filter_base/filt_tune/<corner>/tune.dat (`make filters`).

## Distortion and dynamic range

![THD of V(out) against the input at f0, every corner run; dotted: 1 %](filter_base_thd.png)

![The harmonics 2..9 at the THD row's amplitude, tt_1v2 (ngspice fourier of the last period)](filter_base_spectrum.png)

| corner | THD at 50.0 mV (row) | early | steady state | input at 1 % THD | output there | DR | FOM (DR amplitude) | FOM (DR power) | f0 after the burst | f0 shift | largest drift | periods run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v2 | 0.148 % | 0.107 % | 0.148 % | 105.4 mV | 86.59 mV | 42.6 dB | 61.81 fJ | 457.1 aJ | 2.483 MHz | +7.53 % | 0.238 % | 50 mV: 450, 100 mV: 500, 150 mV: 500, 200 mV: 500 |
| tt_1v08 | 0.177 % | 0.122 % | 0.177 % | 105.3 mV | 85.69 mV | 42.6 dB | 56.22 fJ | 418.3 aJ | 2.334 MHz | +6.74 % | 0.232 % | 50 mV: 450, 100 mV: 450, 150 mV: 500, 200 mV: 450 |
| ss_1v2 | 0.148 % | 0.117 % | 0.148 % | 101.1 mV | 84.1 mV | 43.0 dB | 63.19 fJ | 445.7 aJ | 2.296 MHz | +6.31 % | 0.249 % | 50 mV: 500, 100 mV: 500, 150 mV: 600, 200 mV: 650 |
| ss_1v08 | 0.221 % | 0.189 % | 0.221 % | 99.29 mV | 82.3 mV | 42.9 dB | 58.06 fJ | 416.6 aJ | 2.149 MHz | +6.35 % | 0.214 % | 50 mV: 450, 100 mV: 500, 150 mV: 600, 200 mV: 550 |
| ff_1v2 | 0.192 % | 0.123 % | 0.192 % | 111.9 mV | 91.22 mV | 42.4 dB | 59 fJ | 449 aJ | 2.654 MHz | +7.64 % | 0.229 % | 50 mV: 450, 100 mV: 450, 150 mV: 450, 200 mV: 450 |
| ff_1v08 | 0.203 % | 0.124 % | 0.203 % | 112.1 mV | 90.41 mV | 42.3 dB | 53.64 fJ | 410.3 aJ | 2.498 MHz | +7.68 % | 0.249 % | 50 mV: 400, 100 mV: 400, 150 mV: 450, 200 mV: 450 |

Each amplitude is one .tran at f0 run until the output is in steady state (bench/filt_thd.sp): from 400 periods on, the output's fundamental is held against its value 50 periods before, and the run ends once it moved by no more than the drift row allows (largest drift: the largest such change of the amplitudes run). The THD row is the worse of the early reading (over the 12th period, before the cells' quasi-floating gates settle) and the steady-state one. DR: the measured output at the 1 % THD input (rms) over the output noise of the -3 dB band. FOM = P/(N f0 DR) with P = VDD x supply, N = 2: once with DR as an amplitude ratio (the convention of docs/milestone1.md's anchors), once as a power ratio. After the THD row's amplitude is in steady state the input stops at a zero crossing; f0 after the burst is the filter's own ring then.

From run/filter_base/filt_thd/<corner>/meas.txt, design.txt (periods run), the plots' thd.dat and, at tt_1v2, spec.dat there, the output noise and supply of run/filter_base/filt_ac/<corner>/meas.txt (DR, FOM) (`make filters`).

## Noise

![Output noise density at every corner run](filter_base_noise.png)

The density: run/filter_base/filt_ac/<corner>/noise.dat (`make filters`); its integral over the -3 dB band at each corner is the response table's output noise.

## Stability

A current kick into out with the input at rest, at the nominal bias and at the tuning sweep's ends; the loop gain (Middlebrook's injections where blocks/filters.tsv opens the loop) as the second method:

| corner | bias | ring, late over early | grows | loop-gain phase margin |
|---|---|---|---|---|
| tt_1v2 | 0.4 x | -53.5 dB | no | 14.2 deg |
| tt_1v2 | 1 x | -57.5 dB | no | 15.3 deg |
| tt_1v2 | 3 x | -59.1 dB | no | 17.9 deg |
| tt_1v08 | 0.4 x | -54.3 dB | no | 14.4 deg |
| tt_1v08 | 1 x | -57.4 dB | no | 15.5 deg |
| tt_1v08 | 3 x | -58.4 dB | no | 18.1 deg |
| ss_1v2 | 0.4 x | -55.6 dB | no | 14.8 deg |
| ss_1v2 | 1 x | -60.8 dB | no | 16.3 deg |
| ss_1v2 | 3 x | -60.1 dB | no | 19.1 deg |
| ss_1v08 | 0.4 x | -56.4 dB | no | 15.0 deg |
| ss_1v08 | 1 x | -61.1 dB | no | 16.5 deg |
| ss_1v08 | 3 x | -56.8 dB | no | 20.4 deg |
| ff_1v2 | 0.4 x | -55.8 dB | no | 14.8 deg |
| ff_1v2 | 1 x | -54.3 dB | no | 14.5 deg |
| ff_1v2 | 3 x | -55.3 dB | no | 16.5 deg |
| ff_1v08 | 0.4 x | -56.0 dB | no | 14.9 deg |
| ff_1v08 | 1 x | -54.4 dB | no | 14.6 deg |
| ff_1v08 | 3 x | -56.0 dB | no | 16.6 deg |

From run/filter_base/filt_osc/<corner>/osc.dat, pm.txt (`make filters`).

## Operating point

Every filter node's DC (a node with no DC path but the cells' output conductance would read megohms to ground):

| corner | V(out) - V(vcm) | V(xf.v2) - V(vcm) | largest DC resistance to ground | vcm current |
|---|---|---|---|---|
| tt_1v2 | 1.082 mV | -1.92 mV | 3.752 kOhm | 403.9 nA |
| tt_1v08 | 831.9 uV | -1.573 mV | 3.975 kOhm | 302.5 nA |
| ss_1v2 | 716.3 uV | -1.399 mV | 3.845 kOhm | 279.5 nA |
| ss_1v08 | 441.3 uV | -1.011 mV | 4.091 kOhm | 176.4 nA |
| ff_1v2 | 1.451 mV | -2.45 mV | 3.783 kOhm | 520.6 nA |
| ff_1v08 | 1.227 mV | -2.146 mV | 4.002 kOhm | 423.4 nA |

From run/filter_base/filt_ac/<corner>/dc.dat, meas.txt (`make filters`).

## Monte Carlo

Mismatch at ss_1v08: 40 runs at ss_1v08, bias 1 x nominal (f0 window about 2.2e+06 Hz; the corner's own no-mismatch f0 2.0188e+06 Hz); trimmed reading at 1.124 x nominal (no-mismatch f0 2.2e+06 Hz); seeds 1..40. Yield (the binding row: every run at 1 x the nominal reference current, f0 within +/-15 % of 2.2 MHz, 2 <= Q <= 8, none growing): **1**, growing: 0; about the corner's own no-mismatch f0 at that bias: 1; at the trimmed bias about its no-mismatch f0 (a per-die trim, which does not exist yet): 1, growing: 0; f0 sigma 2.37 %, Q sigma 5.56 %, Q 2.91 .. 3.87; largest node offset 7.795 mV.

![Monte Carlo histograms of f0 and Q at the nominal bias](filter_base_mc.png)

From run/filter_base/filt_mc/mc/meas.txt and its runs, run/filter_base/filt_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.


## The first milestone's model against the transistors

The model of docs/milestone1.md (the measured cell as a macro model, run/m1_base) beside this block's benches, per corner (its Monte Carlo at ss_1v08).

| figure | corner | model | transistors | difference |
|---|---|---|---|---|
| f0 | tt_1v2 | 2200000.0 | 2321000.0 | +5.5 % |
| f0 | tt_1v08 | 2074000.0 | 2183000.0 | +5.2 % |
| f0 | ss_1v2 | 2044000.0 | 2154000.0 | +5.3 % |
| f0 | ss_1v08 | 1922000.0 | 2019000.0 | +5.0 % |
| f0 | ff_1v2 | 2340000.0 | 2473000.0 | +5.7 % |
| f0 | ff_1v08 | 2211000.0 | 2331000.0 | +5.4 % |
| Q | tt_1v2 | 4 | 3.728 | -6.8 % |
| Q | tt_1v08 | 3.91 | 3.697 | -5.4 % |
| Q | ss_1v2 | 3.678 | 3.498 | -4.9 % |
| Q | ss_1v08 | 3.605 | 3.471 | -3.7 % |
| Q | ff_1v2 | 4.341 | 3.956 | -8.9 % |
| Q | ff_1v08 | 4.238 | 3.924 | -7.4 % |
| peak gain | tt_1v2 | 1.221 | 1.233 | +0.9 % |
| peak gain | tt_1v08 | 1.178 | 1.208 | +2.5 % |
| peak gain | ss_1v2 | 1.149 | 1.178 | +2.5 % |
| peak gain | ss_1v08 | 1.11 | 1.154 | +3.9 % |
| peak gain | ff_1v2 | 1.317 | 1.303 | -1.0 % |
| peak gain | ff_1v08 | 1.266 | 1.276 | +0.8 % |
| lower -3 dB edge | tt_1v2 | 1941000.0 | 2030000.0 | +4.6 % |
| lower -3 dB edge | tt_1v08 | 1824000.0 | 1907000.0 | +4.5 % |
| lower -3 dB edge | ss_1v2 | 1784000.0 | 1867000.0 | +4.7 % |
| lower -3 dB edge | ss_1v08 | 1672000.0 | 1748000.0 | +4.6 % |
| lower -3 dB edge | ff_1v2 | 2084000.0 | 2179000.0 | +4.6 % |
| lower -3 dB edge | ff_1v08 | 1963000.0 | 2052000.0 | +4.5 % |
| upper -3 dB edge | tt_1v2 | 2491000.0 | 2653000.0 | +6.5 % |
| upper -3 dB edge | tt_1v08 | 2354000.0 | 2497000.0 | +6.1 % |
| upper -3 dB edge | ss_1v2 | 2340000.0 | 2483000.0 | +6.1 % |
| upper -3 dB edge | ss_1v08 | 2205000.0 | 2330000.0 | +5.6 % |
| upper -3 dB edge | ff_1v2 | 2623000.0 | 2805000.0 | +6.9 % |
| upper -3 dB edge | ff_1v08 | 2485000.0 | 2646000.0 | +6.5 % |
| output noise, -3 dB band | tt_1v2 | 0.0004095 | 0.0004528 | +10.6 % **(over 10 %)** |
| output noise, -3 dB band | tt_1v08 | 0.0004029 | 0.0004509 | +11.9 % **(over 10 %)** |
| output noise, -3 dB band | ss_1v2 | 0.0003764 | 0.0004194 | +11.4 % **(over 10 %)** |
| output noise, -3 dB band | ss_1v08 | 0.0003706 | 0.0004175 | +12.7 % **(over 10 %)** |
| output noise, -3 dB band | ff_1v2 | 0.0004467 | 0.0004908 | +9.9 % |
| output noise, -3 dB band | ff_1v08 | 0.0004393 | 0.000489 | +11.3 % **(over 10 %)** |
| supply current | tt_1v2 | 3.063e-5 | 3.234e-5 | +5.6 % |
| supply current | tt_1v08 | 2.896e-5 | 3.054e-5 | +5.4 % |
| supply current | ss_1v2 | 3.05e-5 | 3.216e-5 | +5.4 % |
| supply current | ss_1v08 | 2.873e-5 | 3.025e-5 | +5.3 % |
| supply current | ff_1v2 | 3.024e-5 | 3.196e-5 | +5.7 % |
| supply current | ff_1v08 | 2.867e-5 | 3.027e-5 | +5.6 % |
| THD at 50 mV, f0 | tt_1v2 | 0.3029 | 0.1485 | -51.0 % **(over 10 %)** |
| THD at 50 mV, f0 | tt_1v08 | 0.3205 | 0.1768 | -44.8 % **(over 10 %)** |
| THD at 50 mV, f0 | ss_1v2 | 0.2991 | 0.1482 | -50.5 % **(over 10 %)** |
| THD at 50 mV, f0 | ss_1v08 | 0.3182 | 0.2214 | -30.4 % **(over 10 %)** |
| THD at 50 mV, f0 | ff_1v2 | 0.3174 | 0.192 | -39.5 % **(over 10 %)** |
| THD at 50 mV, f0 | ff_1v08 | 0.3337 | 0.2035 | -39.0 % **(over 10 %)** |
| input at 1 % THD | tt_1v2 | 0.1643 | 0.1054 | -35.9 % **(over 10 %)** |
| input at 1 % THD | tt_1v08 | 0.1556 | 0.1053 | -32.3 % **(over 10 %)** |
| input at 1 % THD | ss_1v2 | 0.1667 | 0.1011 | -39.3 % **(over 10 %)** |
| input at 1 % THD | ss_1v08 | 0.157 | 0.09929 | -36.7 % **(over 10 %)** |
| input at 1 % THD | ff_1v2 | 0.1567 | 0.1119 | -28.6 % **(over 10 %)** |
| input at 1 % THD | ff_1v08 | 0.1494 | 0.1121 | -24.9 % **(over 10 %)** |
| dynamic range | tt_1v2 | 50.8 dB | 42.6 dB | -8.17 dB **(over 10 %)** |
| dynamic range | tt_1v08 | 50.2 dB | 42.6 dB | -7.58 dB **(over 10 %)** |
| dynamic range | ss_1v2 | 51.1 dB | 43.0 dB | -8.09 dB **(over 10 %)** |
| dynamic range | ss_1v08 | 50.4 dB | 42.9 dB | -7.55 dB **(over 10 %)** |
| dynamic range | ff_1v2 | 50.3 dB | 42.4 dB | -7.91 dB **(over 10 %)** |
| dynamic range | ff_1v08 | 49.7 dB | 42.3 dB | -7.34 dB **(over 10 %)** |
| figure of merit (DR amplitude) | tt_1v2 | 2.411e-14 | 6.181e-14 | +156.4 % **(over 10 %)** |
| figure of merit (DR amplitude) | tt_1v08 | 2.343e-14 | 5.622e-14 | +139.9 % **(over 10 %)** |
| figure of merit (DR amplitude) | ss_1v2 | 2.487e-14 | 6.319e-14 | +154.1 % **(over 10 %)** |
| figure of merit (DR amplitude) | ss_1v08 | 2.427e-14 | 5.806e-14 | +139.2 % **(over 10 %)** |
| figure of merit (DR amplitude) | ff_1v2 | 2.374e-14 | 5.9e-14 | +148.5 % **(over 10 %)** |
| figure of merit (DR amplitude) | ff_1v08 | 2.301e-14 | 5.364e-14 | +133.2 % **(over 10 %)** |
| oscillates (nominal bias) | tt_1v2 | no | no | agree |
| oscillates (nominal bias) | tt_1v08 | no | no | agree |
| oscillates (nominal bias) | ss_1v2 | no | no | agree |
| oscillates (nominal bias) | ss_1v08 | no | no | agree |
| oscillates (nominal bias) | ff_1v2 | no | no | agree |
| oscillates (nominal bias) | ff_1v08 | no | no | agree |
| f0 at half the bias | tt_1v2 | 1274000.0 | 1362000.0 | +6.9 % |
| f0 at twice the bias | tt_1v2 | 3649000.0 | 3790000.0 | +3.9 % |
| bias for 1.6 MHz (x nominal) | tt_1v2 | 0.6642 | 0.6129 | -7.7 % |
| bias for 3.0 MHz (x nominal) | tt_1v2 | 1.519 | 1.426 | -6.1 % |
| bias for 2.2 MHz (x nominal) | tt_1v2 | 1 | 0.9301 | -7.0 % |
| bias for 2.2 MHz (x nominal) | tt_1v08 | 1.08 | 1.011 | -6.4 % |
| bias for 2.2 MHz (x nominal) | ss_1v2 | 1.103 | 1.03 | -6.7 % |
| bias for 2.2 MHz (x nominal) | ss_1v08 | 1.196 | 1.124 | -6.0 % |
| bias for 2.2 MHz (x nominal) | ff_1v2 | 0.9241 | 0.8566 | -7.3 % |
| bias for 2.2 MHz (x nominal) | ff_1v08 | 0.9939 | 0.927 | -6.7 % |
| Q at 2.2 MHz | tt_1v2 | 4 | 3.761 | -6.0 % |
| Q at 2.2 MHz | tt_1v08 | 4.148 | 3.693 | -11.0 % **(over 10 %)** |
| Q at 2.2 MHz | ss_1v2 | 3.916 | 3.485 | -11.0 % **(over 10 %)** |
| Q at 2.2 MHz | ss_1v08 | 4.068 | 3.419 | -16.0 % **(over 10 %)** |
| Q at 2.2 MHz | ff_1v2 | 4.055 | 3.982 | -1.8 % |
| Q at 2.2 MHz | ff_1v08 | 4.215 | 3.938 | -6.6 % |
| supply at 2.2 MHz | tt_1v2 | 3.063e-5 | 3.024e-5 | -1.3 % |
| supply at 2.2 MHz | tt_1v08 | 3.129e-5 | 3.084e-5 | -1.4 % |
| supply at 2.2 MHz | ss_1v2 | 3.365e-5 | 3.304e-5 | -1.8 % |
| supply at 2.2 MHz | ss_1v08 | 3.436e-5 | 3.37e-5 | -1.9 % |
| supply at 2.2 MHz | ff_1v2 | 2.795e-5 | 2.769e-5 | -0.9 % |
| supply at 2.2 MHz | ff_1v08 | 2.849e-5 | 2.82e-5 | -1.0 % |
| MC sigma of f0 | ss_1v08 | 0.01805 | 0.02367 | +31.1 % **(over 10 %)** |
| MC sigma of Q | ss_1v08 | 0.05242 | 0.05564 | +6.2 % |
| MC yield, trimmed | ss_1v08 | 1 | 1 | +0 |
| MC yield, nominal bias | ss_1v08 | 0.9041 | 1 | +0.0959 |

Where the model misses by more than 10 % (blocks/filter_base/model.tsv):

- **output noise, -3 dB band**: 10-13 % above the model at five corners and 9.9 % at ff_1v2 (make, run/filter_base/filt_ac: the band's integral on a linear grid with the band's edges as its ends). The model takes each cell's noise from its own bench at its bias, where the outputs are held and the reference is ideal, as one flat input-referred density at 2.2 MHz; on the block before this change G1 and G2 gave 82 % of the output noise power at f0 and the block's bias mirror 0.9 % (one-off .noise runs, not re-run by the flow). Nothing here has located the rest further
- **THD at 50 mV, f0**: The model draws each cell as a cubic (HD2, HD3) fitted to its 100 mV waveforms on the cell's bench after 11 periods; the filter's THD is read in steady state, after at least 400 periods, where the cells' quasi-floating gates have moved with the amplitude (cells/gm/README.md). At 50 mV the THD row lands 30-51 % under the model at every corner (0.148-0.221 % against 0.30-0.33 %; make, run/filter_base/filt_thd), and it grows faster than the input above 100 mV, where a cubic's HD2 grows only as the input: the orders above three (the class-AB cores' exponential law in weak inversion) are left out of the fit
- **input at 1 % THD**: As thd: the model's HD2 grows as the input and reaches 1 % at 149-167 mV. In steady state the filter's THD grows x4.6 from 100 to 150 mV at tt_1v2, so 1 % comes at 99-112 mV (25-39 % under the model; make, run/filter_base/filt_thd). ss_1v08 is the lowest
- **dynamic range**: Follows v1pct and the noise (10-13 % above the model), and the dynamic range is taken at the measured output there (82-91 mV at the 1 % point, against the small-signal gain the model uses): 7.3-8.2 dB under the model
- **figure of merit (DR amplitude)**: Follows dr: P/(N f0 DR) rises 133-156 % for a DR 7.3-8.2 dB lower; supply and f0 add little
- **Q at 2.2 MHz**: At the bias that brings f0 to 2.2 MHz the model scales every cell's G alike. The transistor filter's Q falls as the bias rises (3.93 at 1.6 MHz, 3.56 at 3.0 MHz at tt_1v2, make, run/filter_base/filt_tune/tt_1v2): Gi and Gq at a tenth of the nominal bias sit deeper in weak inversion than G1 and G2, so their G follows the current more closely and G/Gq, which sets Q, shrinks. The slow corners and tt_1v08 need the most bias there, and Q reads 11-16 % under the model at tt_1v08, ss_1v2 and ss_1v08 (3.42-3.69 against 3.92-4.15)
- **MC sigma of f0**: The measured f0 spread is at the nominal bias, as the binding row reads it: 2.37 % (40 runs, make, run/filter_base/filt_mc) against the model's 1.81 %. The model draws each cell's G spread from the cell's own Monte Carlo at the nominal bias (gm_mc, ideal reference current) and the kit's MIM mismatch; in the filter G1 and G2 run at half that bias, and every cell's reference is also a copy of the block's mirror (16 PMOS units of 1u x 10u for G1 and G2, 3 for Gi and Gq, and MN0/MN1 at 16u x 16u), whose mismatch adds to every G. The model leaves the mirror out; it was not run apart here beyond the sizing runs that set MN0/MN1 (blocks/filter_base/README.md)
- **MC sigma of Q**: within 10 % in this Monte Carlo's runs; with other runs: A spread from a sample: the model's comes from the cell's own Monte Carlo (gm_mc) and the filter's from its own runs, and a sigma from n runs is uncertain by about 1/sqrt(2(n - 1)) each, 24 % at 10 runs. make's 40 runs read the Q spread 6 % over the model (5.56 % against 5.24 %); make test's 10 runs may land further off
- **MC yield, nominal bias**: within 10 % in this Monte Carlo's runs; with other runs: The model places f0 at ss 1.08 V at 1.922 MHz, the transistors at 2.019 MHz (+5.0 %: the block draws C1 as 3 units, 0.65 pF, against the model's trimmed 0.74 pF, so that f0 sits above 2.2 MHz at tt_1v2, blocks/filter_base/README.md), so the model's yield about 2.2 MHz +/-15 % is 0.90 where the 40 runs read 1.0 (make, run/filter_base/filt_mc/mc); the window's low edge, 1.87 MHz, sits 2.7 % under the model's f0 and 7.4 % under the transistors'

The model from run/m1_base/hand/<corner>/meas.txt and run/m1_base/design/<corner>/design.txt (`make milestone`); the transistors from run/filter_base/filt_ac/<corner>/meas.txt (f0 / Q / peak gain / lower -3 dB edge / upper -3 dB edge / output noise over the -3 dB band / supply current); run/filter_base/filt_thd/<corner>/meas.txt (THD at 50 mV, f0 / input at 1 % THD / dynamic range / figure of merit (DR amplitude)); run/filter_base/filt_osc/<corner>/osc.dat (oscillates (nominal bias)); run/filter_base/filt_tune/<corner>/tune.dat (f0 at half the bias / f0 at twice the bias); run/filter_base/filt_tune/<corner>/meas.txt (bias for 1.6 MHz (x nominal) / bias for 3.0 MHz (x nominal) / bias for 2.2 MHz (x nominal) / Q at 2.2 MHz / supply at 2.2 MHz); run/filter_base/filt_mc/mc/meas.txt (MC sigma of f0 / MC sigma of Q / MC yield, trimmed / MC yield, nominal bias) (`make filters`, `make mc`).

## Area

Not laid out yet. Pre-layout estimate: 0.06257 mm2 (4 gm cells at 0.01505 mm2, the cell as the integ layout draws it, and 0.002352 mm2 of cap_cmim units with their spacing) against the specification's <= 0.04 mm2. Computed here from run/m1_base/design/tt_1v2/design.txt (the cell's area, `make milestone`) and the block's netlist run/netlist/filter_base.spice (`make netlist`).

## Unmet rows and parts of this block

Its gating rows not met (spec/unmet.tsv) and its parts not built (spec/parts.tsv), as `make check` prints them.

- base_area : not laid out yet: the one layout drawn is the integrator's (blocks/integ). Pre-layout estimate 0.063 mm2 against the specification's 0.04 mm2 (flow/filtdoc.tcl: its 4 gm cells as the integ layout draws the cell, 0.0151 mm2 each, and its 12 cap_cmim units of 12u with their spacing, 0.0024 mm2; docs/filter_base_datasheet.md, make datasheet); the 4 cells alone take 0.060 mm2, so the cell's own layout must shrink (it grew from 0.0118 mm2 with the wider M2 and M4 the cell's headroom at ss 1.08 V needs, and the 4x larger reference pair and sinks its matching needs)
- base_f0_shift : measured: f0 after the 50 mV burst in steady state sits 6.3 % (ss_1v2) to 7.7 % (ff_1v08) above the small-signal f0, over 5 % at every corner (make, run/filter_base/filt_thd/<corner>). Cause: the cells' quasi-floating gates rectify the signal (G +6.2-7.0 % after 400 periods of 100 mV on the cell alone, gm_gdrift), and the block's small caps and low cell bias, which keep 30 mV of headroom at 3.0 MHz at ss 1.08 V (base_fmax_tune), make that a larger share of f0. Attempts at tt_1v2, the same bench at 50 mV (sizing runs): the milestone's caps (C1 8, C2 16 units) with G1, G2 at the nominal bias and Gi, Gq at 0.125: 2.5 %, but f0 at ss 1.08 V 1.78 MHz and 3.0 MHz out of reach there; the same caps with the cells at 0.64 and 0.12: 3.4 %, f0 1.56 MHz at tt_1v2 (base_f0 missed); C1 4, C2 10 with the cells at 1 and 0.125: 4.6 %, f0 3.2 MHz at tt_1v2; C1 4, C2 10 at 0.64 and 0.12: 5.7 %, and 3.0 MHz at ss 1.08 V not on the tuning sweep's points within the headroom; a core re-ratio (M1 1.5x, M2 0.75x) to free the headroom larger caps would spend lost G and needed 2.4x the bias for 3.0 MHz at ss 1.08 V; the pseudo-resistors' bias sinks MS3 at 12u instead of 25u (twice their current; sizing runs of make's benches in a copy of the repository with the reference pair at 8u/4u): the cell's 400-period drift at tt_1v2 6.75 -> 3.51 % (8u: 2.03 %), but the filter's shift only 7.53 -> 6.57 % (tt_1v2) and 7.68 -> 6.41 % (ff_1v08), with THD at 50 mV 15-20 % higher (0.171 %, 0.244 %): the cells' own drift is not what holds the filter's shift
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
