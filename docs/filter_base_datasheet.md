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
| base_f0 | f0 at the nominal reference current | 1 of 1 | 2.316 MHz (tt_1v2) | 2.316 MHz | 2.316 MHz (tt_1v2) | 1.98 MHz .. 2.42 MHz | 2.2 MHz +/-10% | pass |
| base_fmin_tune | tuning low end: lowest f0 of the bias sweep within the supply and headroom limits | 6 of 6 | 980.2 kHz (ss_1v08) | 1.128 MHz | 1.436 MHz (ff_1v2) | <= 1.6 MHz | <= 1.6 MHz | pass |
| base_fmax_tune | tuning high end: highest f0 of the bias sweep within the supply and headroom limits | 6 of 6 | 3.304 MHz (ss_1v08) | 4.986 MHz | 5.379 MHz (ff_1v2) | >= 3 MHz | >= 3.0 MHz | pass |
| base_Q | Q at the nominal reference current | 1 of 1 | 4.042 (tt_1v2) | 4.042 | 4.042 (tt_1v2) | 3.2 .. 4.8 | 4 +/-20% | pass |
| base_idd | supply current, reference branch included | 3 of 3 | 31.96 uA (ff_1v2) | 32.34 uA | 32.34 uA (tt_1v2) | <= 200 uA | <= 200 uA | pass |
| base_thd | THD at 50 mV pk diff at f0, the worse of the early and the steady-state reading | 6 of 6 | 0.2573 % (ss_1v08) | 0.3192 % | 0.3524 % (ff_1v2) | <= 1 % | <= 1 % | pass |
| base_mc_yield | MC yield ss 1.08 V at the nominal reference current: f0 within +/-15% of 2.2 MHz, 2<=Q<=8, none growing | 1 of 1 | 1 (mc) | - | 1 (mc) | >= 0.95 | >= 95 % | pass |
| base_mc_osc | MC runs whose kicked ring grows, at the nominal reference current | 1 of 1 | 0 (mc) | - | 0 (mc) | == 0 | == 0 | pass |
| base_area | area | 0 of 1 | - | - | - | <= 0.04 mm2 | <= 0.04 mm2 | not measured |
| base_f0_c | f0 (peak of \|H\|), every corner | 6 of 6 | 2.011 MHz (ss_1v08) | 2.316 MHz | 2.473 MHz (ff_1v2) | - | - | printed |
| base_Q_c | Q (f0 over the -3 dB band), every corner | 6 of 6 | 3.754 (ss_1v08) | 4.042 | 4.299 (ff_1v2) | - | - | printed |
| base_gain | peak gain \|V(out)/V(in)\| | 6 of 6 | 1.168 (ss_1v08) | 1.251 | 1.327 (ff_1v2) | - | - | printed |
| base_flo | lower -3 dB edge | 6 of 6 | 1.76 MHz (ss_1v08) | 2.047 MHz | 2.201 MHz (ff_1v2) | - | - | printed |
| base_fhi | upper -3 dB edge | 6 of 6 | 2.296 MHz (ss_1v08) | 2.62 MHz | 2.776 MHz (ff_1v2) | - | - | printed |
| base_idd_1v08 | supply current at 1.08 V, reference included | 3 of 3 | 30.25 uA (ss_1v08) | - | 30.54 uA (tt_1v08) | - | - | printed |
| base_idd_sig | supply current, reference branch included, under the 50 mV sine at f0 in steady state (averaged over a period) | 3 of 3 | 32.58 uA (ff_1v2) | 32.85 uA | 32.85 uA (tt_1v2) | <= 200 uA | - | pass |
| base_idd_sig_1v08 | supply current under the 50 mV sine at f0 in steady state at 1.08 V | 3 of 3 | 30.67 uA (ss_1v08) | - | 31.04 uA (tt_1v08) | - | - | printed |
| base_ivcm | current the block draws from its vcm pin | 6 of 6 | 176.4 nA (ss_1v08) | 403.9 nA | 520.6 nA (ff_1v2) | - | - | printed |
| base_dc_off | largest \|V(node) - V(vcm)\| over the filter's nodes at the operating point | 6 of 6 | 1.011 mV (ss_1v08) | 1.92 mV | 2.45 mV (ff_1v2) | -20 mV .. 20 mV | - | pass |
| base_rdc | largest DC resistance from a filter node to ground | 6 of 6 | 3.752 kOhm (tt_1v2) | 3.752 kOhm | 4.091 kOhm (ss_1v08) | <= 100 kOhm | - | pass |
| base_vnoise_c | integrated output noise over the -3 dB band, every corner | 6 of 6 | 426 uV (ss_1v08) | 461.9 uV | 500.8 uV (ff_1v2) | - | - | printed |
| base_vnoise_in | integrated input-referred noise over the -3 dB band | 6 of 6 | 404.6 uV (ss_1v2) | 416.6 uV | 433.3 uV (ff_1v08) | - | - | printed |
| base_vnoise_grid | how far the band's noise integrals (output and input-referred) move when their frequency grid is doubled, the larger | 6 of 6 | 0.0006521 % (tt_1v08) | 0.000866 % | 0.000939 % (ss_1v08) | <= 0.5 % | - | pass |
| base_psrr_c | PSRR at 1 MHz, every corner | 6 of 6 | 11.57 dB (ff_1v08) | 12.56 dB | 12.93 dB (ss_1v2) | - | - | printed |
| base_df0_vdd | f0 change from vdd 1.2 V to 1.08 V at the corner's MOS and MIM (vcm at vdd/2), nominal bias | 3 of 3 | -6.293 % (ss_1v2) | -6.016 % | -5.804 % (ff_1v2) | - | - | printed |
| base_tune_rev | bias sweep 0.4x-3x: steps where f0 does not rise | 6 of 6 | 0 (tt_1v2) | 0 | 0 (ff_1v08) | <= 0 | - | pass |
| base_iref_16 | reference current for f0 = 1.6 MHz | 6 of 6 | 286 nA (ff_1v2) | 308.6 nA | 370 nA (ss_1v08) | - | - | printed |
| base_f_16 | f0 reached by that search (1.6 MHz) | 6 of 6 | 1.6 MHz (ss_1v2) | 1.6 MHz | 1.6 MHz (ss_1v08) | - | - | printed |
| base_q_16 | Q at f0 = 1.6 MHz | 6 of 6 | 3.906 (ss_1v08) | 4.282 | 4.358 (ff_1v2) | - | - | printed |
| base_idd_16 | supply current at f0 = 1.6 MHz | 6 of 6 | 19.1 uA (ff_1v2) | 20.65 uA | 22.9 uA (ss_1v08) | - | - | printed |
| base_hr_16 | smallest Vds - vdss at f0 = 1.6 MHz (dummies, pseudo-resistors and diode-connected devices left out) | 6 of 6 | 36.29 mV (ff_1v2) | 76.1 mV | 111.6 mV (ss_1v2) | - | - | printed |
| base_ok_16 | 1.6 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | 6 of 6 | 1 (tt_1v2) | 1 | 1 (ff_1v08) | - | - | printed |
| base_iref_22 | reference current for f0 = 2.2 MHz | 6 of 6 | 429 nA (ff_1v2) | 466.7 nA | 564.3 nA (ss_1v08) | - | - | printed |
| base_f_22 | f0 reached by that search (2.2 MHz) | 6 of 6 | 2.2 MHz (ss_1v2) | 2.2 MHz | 2.2 MHz (tt_1v08) | - | - | printed |
| base_q_22 | Q at f0 = 2.2 MHz | 6 of 6 | 3.689 (ss_1v08) | 4.079 | 4.338 (ff_1v2) | - | - | printed |
| base_idd_22 | supply current at f0 = 2.2 MHz | 6 of 6 | 27.73 uA (ff_1v2) | 30.34 uA | 33.83 uA (ss_1v08) | - | - | printed |
| base_hr_22 | smallest Vds - vdss at f0 = 2.2 MHz (dummies, pseudo-resistors and diode-connected devices left out) | 6 of 6 | 48.56 mV (ff_1v2) | 91.55 mV | 114.8 mV (ss_1v2) | - | - | printed |
| base_ok_22 | 2.2 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | 6 of 6 | 1 (tt_1v2) | 1 | 1 (ff_1v08) | - | - | printed |
| base_iref_30 | reference current for f0 = 3.0 MHz | 6 of 6 | 648.1 nA (ff_1v2) | 712.8 nA | 869.4 nA (ss_1v08) | - | - | printed |
| base_f_30 | f0 reached by that search (3.0 MHz) | 6 of 6 | 3 MHz (ss_1v08) | 3 MHz | 3 MHz (ss_1v2) | - | - | printed |
| base_q_30 | Q at f0 = 3.0 MHz | 6 of 6 | 3.433 (ss_1v08) | 3.842 | 4.202 (ff_1v2) | - | - | printed |
| base_idd_30 | supply current at f0 = 3.0 MHz | 6 of 6 | 40.67 uA (ff_1v2) | 44.92 uA | 50.42 uA (ss_1v08) | - | - | printed |
| base_hr_30 | smallest Vds - vdss at f0 = 3.0 MHz (dummies, pseudo-resistors and diode-connected devices left out) | 6 of 6 | 38.84 mV (ss_1v08) | 107.8 mV | 107.8 mV (tt_1v2) | - | - | printed |
| base_ok_30 | 3.0 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | 6 of 6 | 1 (tt_1v2) | 1 | 1 (ff_1v08) | - | - | printed |
| base_thd_e | THD at 50 mV pk diff, f0, over the 12th period (before the cells' gates settle) | 6 of 6 | 0.2573 % (ss_1v08) | 0.319 % | 0.3524 % (ff_1v2) | - | - | printed |
| base_thd50 | THD at 50 mV pk diff, f0, in steady state | 6 of 6 | 0.2571 % (ss_1v08) | 0.3192 % | 0.3473 % (ff_1v2) | - | - | printed |
| base_thd100 | THD at 100 mV pk diff, f0, in steady state | 6 of 6 | 0.4353 % (tt_1v08) | 0.5188 % | 0.5529 % (ff_1v2) | - | - | printed |
| base_thd150 | THD at 150 mV pk diff, f0, in steady state | 6 of 6 | 0.448 % (tt_1v08) | 0.5784 % | 0.8961 % (ss_1v08) | - | - | printed |
| base_thd200 | THD at 200 mV pk diff, f0, in steady state | 6 of 6 | 0.7218 % (tt_1v2) | 0.7218 % | 1.295 % (ss_1v08) | - | - | printed |
| base_thd_drift | largest change of V(out)'s fundamental over the last 50 periods of the runs the curve is read from (any amplitude), in steady state | 6 of 6 | 0.01818 % (ss_1v2) | 0.03145 % | 0.04049 % (tt_1v08) | <= 0.25 % | - | pass |
| base_gain_vrow | \|V(out)/V(in)\| of the fundamentals at 50 mV, steady state | 6 of 6 | 1.156 (ss_1v08) | 1.24 | 1.308 (ff_1v2) | - | - | printed |
| base_gain_settle | gain at f0 under 50 mV pk diff in steady state over the small-signal peak gain | 6 of 6 | 0.9854 (ff_1v08) | 0.991 | 0.9937 (ss_1v2) | 0.95 .. 1.05 | - | pass |
| base_ls_static | smallest Vds - vdss of the cells' input level-shifter sources (MB3P/N, MB4P/N) at the operating point | 6 of 6 | 68.57 mV (ss_1v08) | 171.4 mV | 218.7 mV (ff_1v2) | - | - | printed |
| base_ls_margin | smallest Vds - vdss of the cells' input level-shifter sources at the signal's peaks, 50 mV pk diff in steady state | 6 of 6 | 5.798 mV (ss_1v08) | 104 mV | 148 mV (ff_1v2) | - | - | printed |
| base_v1pct | peak differential input at 1 % THD of V(out), f0, steady state | 6 of 6 | 163.4 mV (ss_1v08) | 200 mV | 200 mV (ff_1v2) | - | - | printed |
| base_vo1pct | V(out) fundamental amplitude at that input, steady state (measured) | 6 of 6 | 160.1 mV (ss_1v08) | 214.4 mV | 214.4 mV (tt_1v2) | - | - | printed |
| base_dr | dynamic range: the output at the 1 % THD input (measured, rms) over the output noise of the -3 dB band | 6 of 6 | 48.49 dB (ss_1v08) | 50.32 dB | 50.7 dB (ss_1v2) | - | - | printed |
| base_fom_amp | figure of merit P/(N f0 DR), N = 2, DR as an amplitude ratio | 6 of 6 | 24.44 fJ (tt_1v08) | 25.53 fJ | 30.57 fJ (ss_1v08) | - | - | printed |
| base_fom_pow | figure of merit P/(N f0 DR), N = 2, DR as a power ratio | 6 of 6 | 76.55 aJ (ss_1v2) | 77.78 aJ | 115 aJ (ss_1v08) | - | - | printed |
| base_f0_s | f0 after the 50 mV burst in steady state (the ring after it) | 6 of 6 | 2.011 MHz (ss_1v08) | 2.318 MHz | 2.481 MHz (ff_1v2) | - | - | printed |
| base_f0_shift | f0 after the 50 mV burst in steady state over the small-signal f0, both by the ring | 6 of 6 | -0.3499 % (ss_1v2) | 0.5956 % | 0.9143 % (ff_1v08) | -5 % .. 5 % | - | pass |
| base_osc | kicked ring growing at the nominal bias and both tuning ends (0.4x, 3x) | 6 of 6 | 0 (tt_1v2) | 0 | 0 (ff_1v08) | <= 0 | - | pass |
| base_ring_db | kicked ring, late over early rms, the worst of the three biases | 6 of 6 | -51.67 dB (ss_1v08) | -48.75 dB | -48.75 dB (tt_1v2) | - | - | printed |
| base_mc_own | MC yield ss 1.08 V at the nominal reference current, f0 within +/-15% of the corner's own no-mismatch f0, 2<=Q<=8, none growing | 1 of 1 | 1 (mc) | - | 1 (mc) | - | - | printed |
| base_mc_trim | MC yield ss 1.08 V at the trimmed bias (filt_tune's search for 2.2 MHz at the corner), f0 within +/-15% of the no-mismatch f0 there, 2<=Q<=8, none growing | 1 of 1 | 1 (mc) | - | 1 (mc) | - | - | printed |
| base_mc_osc_trim | MC runs whose kicked ring grows at the trimmed bias | 1 of 1 | 0 (mc) | - | 0 (mc) | - | - | printed |
| base_mc_f0_sigma | MC sigma/mean of f0 (nominal bias) | 1 of 1 | 0.02515 (mc) | - | 0.02515 (mc) | - | - | printed |
| base_mc_q_sigma | MC sigma/mean of Q (nominal bias) | 1 of 1 | 0.06201 (mc) | - | 0.06201 (mc) | - | - | printed |
| base_mc_q_min | MC smallest Q (nominal bias) | 1 of 1 | 3.222 (mc) | - | 3.222 (mc) | - | - | printed |
| base_mc_q_max | MC largest Q (nominal bias) | 1 of 1 | 4.162 (mc) | - | 4.162 (mc) | - | - | printed |
| base_mc_dc_off | MC largest \|V(node) - V(vcm)\| over the filter's nodes (nominal bias) | 1 of 1 | 8.569 mV (mc) | - | 8.569 mV (mc) | -20 mV .. 20 mV | - | pass |
| base_mc_runs | Monte Carlo runs | 1 of 1 | 40 (mc) | - | 40 (mc) | - | - | printed |
| base_vnoise | integrated output noise over passband | 1 of 1 | 461.9 uV (tt_1v2) | 461.9 uV | 461.9 uV (tt_1v2) | - | - | printed |
| base_psrr | PSRR at 1 MHz | 1 of 1 | 12.56 dB (tt_1v2) | 12.56 dB | 12.56 dB (tt_1v2) | - | - | printed |

Where each row was read (run folder, the make target that writes it, its corners):

- run/filter_base/filt_ac/<corner>/meas.txt (`make filters`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): base_f0, base_Q, base_idd, base_f0_c, base_Q_c, base_gain, base_flo, base_fhi, base_idd_1v08, base_ivcm, base_dc_off, base_rdc, base_vnoise_c, base_vnoise_in, base_vnoise_grid, base_psrr_c, base_df0_vdd, base_vnoise, base_psrr
- run/filter_base/filt_tune/<corner>/meas.txt (`make filters`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): base_fmin_tune, base_fmax_tune, base_tune_rev, base_iref_16, base_f_16, base_q_16, base_idd_16, base_hr_16, base_ok_16, base_iref_22, base_f_22, base_q_22, base_idd_22, base_hr_22, base_ok_22, base_iref_30, base_f_30, base_q_30, base_idd_30, base_hr_30, base_ok_30
- run/filter_base/filt_thd/<corner>/meas.txt (`make filters`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): base_thd, base_idd_sig, base_idd_sig_1v08, base_thd_e, base_thd50, base_thd100, base_thd150, base_thd200, base_thd_drift, base_gain_vrow, base_gain_settle, base_ls_static, base_ls_margin, base_v1pct, base_vo1pct, base_dr, base_fom_amp, base_fom_pow, base_f0_s, base_f0_shift
- run/filter_base/filt_mc/mc/meas.txt (`make mc`; ss_1v08, the summary of its runs): base_mc_yield, base_mc_osc, base_mc_own, base_mc_trim, base_mc_osc_trim, base_mc_f0_sigma, base_mc_q_sigma, base_mc_q_min, base_mc_q_max, base_mc_dc_off, base_mc_runs
- run/filter_base/filt_osc/<corner>/meas.txt (`make filters`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): base_osc, base_ring_db

## Response

![|H| at every corner run, nominal bias; dashed: the f0 row's window](filter_base_resp.png)

| corner | f0 | Q | peak gain | -3 dB band | supply | output noise | PSRR 1 MHz |
|---|---|---|---|---|---|---|---|
| tt_1v2 | 2.316 MHz | 4.04 | 1.25 | 2.047 MHz .. 2.62 MHz | 32.34 uA | 461.9 uV | 12.6 dB |
| tt_1v08 | 2.177 MHz | 4.01 | 1.23 | 1.921 MHz .. 2.465 MHz | 30.54 uA | 460 uV | 11.9 dB |
| ss_1v2 | 2.146 MHz | 3.78 | 1.19 | 1.881 MHz .. 2.448 MHz | 32.16 uA | 427.9 uV | 12.9 dB |
| ss_1v08 | 2.011 MHz | 3.75 | 1.17 | 1.76 MHz .. 2.296 MHz | 30.25 uA | 426 uV | 12.2 dB |
| ff_1v2 | 2.473 MHz | 4.3 | 1.33 | 2.201 MHz .. 2.776 MHz | 31.96 uA | 500.8 uV | 12.1 dB |
| ff_1v08 | 2.329 MHz | 4.26 | 1.3 | 2.071 MHz .. 2.617 MHz | 30.27 uA | 499 uV | 11.6 dB |

From run/filter_base/filt_ac/<corner>/meas.txt, the plot's run/filter_base/filt_ac/<corner>/resp.dat (`make filters`).

## Tuning by the reference current

![f0 against the reference current at every corner run (0.4x to 3x the nominal); dashed: the tuning rows' 1.6 and 3.0 MHz](filter_base_tune.png)

The tuning ends are the lowest and highest f0 of the sweep whose supply stays within 200 uA and whose headroom (smallest Vds - vdss of the block's transistors but dummies, pseudo-resistors and diodes) stays above 30 mV. The reference current for the table's targets, found by a search at each corner:

| corner | target | iref | f0 reached | Q | supply | headroom | within the limits |
|---|---|---|---|---|---|---|---|
| tt_1v2 | 1.6 MHz | 308.6 nA | 1.6 MHz | 4.28 | 20.65 uA | 76.1 mV | yes |
| tt_1v2 | 2.2 MHz | 466.7 nA | 2.2 MHz | 4.08 | 30.34 uA | 91.55 mV | yes |
| tt_1v2 | 3.0 MHz | 712.8 nA | 3 MHz | 3.84 | 44.92 uA | 107.8 mV | yes |
| tt_1v08 | 1.6 MHz | 335.6 nA | 1.6 MHz | 4.2 | 21.07 uA | 77.13 mV | yes |
| tt_1v08 | 2.2 MHz | 507.1 nA | 2.2 MHz | 4 | 30.94 uA | 92.59 mV | yes |
| tt_1v08 | 3.0 MHz | 772.8 nA | 3 MHz | 3.77 | 45.79 uA | 82.46 mV | yes |
| ss_1v2 | 1.6 MHz | 338.7 nA | 1.6 MHz | 3.98 | 22.45 uA | 111.6 mV | yes |
| ss_1v2 | 2.2 MHz | 517.1 nA | 2.2 MHz | 3.77 | 33.17 uA | 114.8 mV | yes |
| ss_1v2 | 3.0 MHz | 797 nA | 3 MHz | 3.54 | 49.4 uA | 97.57 mV | yes |
| ss_1v08 | 1.6 MHz | 370 nA | 1.6 MHz | 3.91 | 22.9 uA | 71.21 mV | yes |
| ss_1v08 | 2.2 MHz | 564.3 nA | 2.2 MHz | 3.69 | 33.83 uA | 55.89 mV | yes |
| ss_1v08 | 3.0 MHz | 869.4 nA | 3 MHz | 3.43 | 50.42 uA | 38.84 mV | yes |
| ff_1v2 | 1.6 MHz | 286 nA | 1.6 MHz | 4.36 | 19.1 uA | 36.29 mV | yes |
| ff_1v2 | 2.2 MHz | 429 nA | 2.2 MHz | 4.34 | 27.73 uA | 48.56 mV | yes |
| ff_1v2 | 3.0 MHz | 648.1 nA | 3 MHz | 4.2 | 40.67 uA | 61.64 mV | yes |
| ff_1v08 | 1.6 MHz | 309.9 nA | 1.6 MHz | 4.34 | 19.42 uA | 38.47 mV | yes |
| ff_1v08 | 2.2 MHz | 464.2 nA | 2.2 MHz | 4.29 | 28.25 uA | 50.73 mV | yes |
| ff_1v08 | 3.0 MHz | 700.3 nA | 3 MHz | 4.14 | 41.45 uA | 63.81 mV | yes |

From run/filter_base/filt_tune/<corner>/meas.txt, the plot's run/filter_base/filt_tune/<corner>/tune.dat (`make filters`).

## Distortion and dynamic range

![THD of V(out) against the input at f0, every corner run; dotted: 1 %](filter_base_thd.png)

![The harmonics 2..9 at the THD row's amplitude, tt_1v2 (ngspice fourier of the last period)](filter_base_spectrum.png)

| corner | THD at 50.0 mV (row) | early | steady state | input at 1 % THD | output there | DR | FOM (DR amplitude) | FOM (DR power) | f0 after the burst | f0 shift | largest drift | periods run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v2 | 0.319 % | 0.319 % | 0.319 % | 200 mV | 214.4 mV | 50.3 dB | 25.53 fJ | 77.78 aJ | 2.318 MHz | +0.60 % | 0.031 % | 50 mV: 400, 100 mV: 400, 150 mV: 500, 200 mV: 600 |
| tt_1v08 | 0.3 % | 0.3 % | 0.296 % | 200 mV | 201.7 mV | 49.8 dB | 24.44 fJ | 78.84 aJ | 2.18 MHz | +0.02 % | 0.040 % | 50 mV: 400, 100 mV: 450, 150 mV: 550, 200 mV: 550 |
| ss_1v2 | 0.298 % | 0.294 % | 0.298 % | 200 mV | 207.4 mV | 50.7 dB | 26.23 fJ | 76.55 aJ | 2.144 MHz | -0.35 % | 0.018 % | 50 mV: 400, 100 mV: 400, 150 mV: 400, 200 mV: 400 |
| ss_1v08 | 0.257 % | 0.257 % | 0.257 % | 163.4 mV | 160.1 mV | 48.5 dB | 30.57 fJ | 115 aJ | 2.011 MHz | -0.09 % | 0.022 % | 50 mV: 400, 100 mV: 400, 150 mV: 400, 200 mV: 500 |
| ff_1v2 | 0.352 % | 0.352 % | 0.347 % | 200 mV | 212.5 mV | 49.5 dB | 25.84 fJ | 86.11 aJ | 2.481 MHz | +0.65 % | 0.023 % | 50 mV: 400, 100 mV: 550, 150 mV: 600, 200 mV: 700 |
| ff_1v08 | 0.338 % | 0.338 % | 0.328 % | 192.4 mV | 199.1 mV | 49.0 dB | 24.87 fJ | 88.16 aJ | 2.339 MHz | +0.91 % | 0.023 % | 50 mV: 400, 100 mV: 550, 150 mV: 650, 200 mV: 700 |

Each amplitude is one .tran at f0 run until the output is in steady state (bench/filt_thd.sp): from 400 periods on, the output's fundamental is held against its value 50 periods before, and the run ends once it moved by no more than the drift row allows (largest drift: the largest such change of the amplitudes run). The THD row is the worse of the early reading (over the 12th period, before the cells' quasi-floating gates settle) and the steady-state one. DR: the measured output at the 1 % THD input (rms) over the output noise of the -3 dB band. FOM = P/(N f0 DR) with P = VDD x supply, N = 2: once with DR as an amplitude ratio (the convention of docs/milestone1.md's anchors), once as a power ratio. After the THD row's amplitude is in steady state the input stops at a zero crossing; f0 after the burst is the filter's own ring then.

From run/filter_base/filt_thd/<corner>/meas.txt, design.txt (periods run), the plots' thd.dat and, at tt_1v2, spec.dat there, the output noise and supply of run/filter_base/filt_ac/<corner>/meas.txt (DR, FOM) (`make filters`).

## Noise

![Output noise density at every corner run](filter_base_noise.png)

The density: run/filter_base/filt_ac/<corner>/noise.dat (`make filters`); its integral over the -3 dB band at each corner is the response table's output noise.

## Stability

A current kick into out with the input at rest, at the nominal bias and at the tuning sweep's ends; the loop gain (Middlebrook's injections where blocks/filters.tsv opens the loop) as the second method:

| corner | bias | ring, late over early | grows | loop-gain phase margin |
|---|---|---|---|---|
| tt_1v2 | 0.4 x | -48.7 dB | no | 12.9 deg |
| tt_1v2 | 1 x | -53.4 dB | no | 14.2 deg |
| tt_1v2 | 3 x | -63.1 dB | no | 16.8 deg |
| tt_1v08 | 0.4 x | -49.4 dB | no | 13.1 deg |
| tt_1v08 | 1 x | -53.8 dB | no | 14.3 deg |
| tt_1v08 | 3 x | -63.7 dB | no | 17.0 deg |
| ss_1v2 | 0.4 x | -51.1 dB | no | 13.5 deg |
| ss_1v2 | 1 x | -56.9 dB | no | 15.1 deg |
| ss_1v2 | 3 x | -66.4 dB | no | 17.9 deg |
| ss_1v08 | 0.4 x | -51.7 dB | no | 13.7 deg |
| ss_1v08 | 1 x | -57.4 dB | no | 15.3 deg |
| ss_1v08 | 3 x | -63.7 dB | no | 19.3 deg |
| ff_1v2 | 0.4 x | -50.6 dB | no | 13.4 deg |
| ff_1v2 | 1 x | -50.2 dB | no | 13.4 deg |
| ff_1v2 | 3 x | -57.5 dB | no | 15.4 deg |
| ff_1v08 | 0.4 x | -50.8 dB | no | 13.5 deg |
| ff_1v08 | 1 x | -50.6 dB | no | 13.5 deg |
| ff_1v08 | 3 x | -57.8 dB | no | 15.5 deg |

From run/filter_base/filt_osc/<corner>/osc.dat, pm.txt (`make filters`).

## Operating point

Every filter node's DC (a node with no DC path but the cells' output conductance would read megohms to ground):

| corner | V(out) - V(vcm) | V(xf.v2) - V(vcm) | largest DC resistance to ground | vcm current |
|---|---|---|---|---|
| tt_1v2 | 1.082 mV | -1.92 mV | 3.752 kOhm | 403.9 nA |
| tt_1v08 | 831.8 uV | -1.573 mV | 3.975 kOhm | 302.5 nA |
| ss_1v2 | 716.4 uV | -1.399 mV | 3.845 kOhm | 279.5 nA |
| ss_1v08 | 441.4 uV | -1.011 mV | 4.091 kOhm | 176.4 nA |
| ff_1v2 | 1.451 mV | -2.45 mV | 3.784 kOhm | 520.6 nA |
| ff_1v08 | 1.227 mV | -2.146 mV | 4.004 kOhm | 423.4 nA |

From run/filter_base/filt_ac/<corner>/dc.dat, meas.txt (`make filters`).

## Monte Carlo

Mismatch at ss_1v08: 40 runs at ss_1v08, bias 1 x nominal (f0 window about 2.2e+06 Hz; the corner's own no-mismatch f0 2.0111e+06 Hz); trimmed reading at 1.129 x nominal (no-mismatch f0 2.2e+06 Hz); seeds 1..40. Yield (the binding row: every run at 1 x the nominal reference current, f0 within +/-15 % of 2.2 MHz, 2 <= Q <= 8, none growing): **1**, growing: 0; about the corner's own no-mismatch f0 at that bias: 1; at the trimmed bias about its no-mismatch f0 (a per-die trim, which does not exist yet): 1, growing: 0; f0 sigma 2.51 %, Q sigma 6.20 %, Q 3.22 .. 4.16; largest node offset 8.569 mV.

![Monte Carlo histograms of f0 and Q at the nominal bias](filter_base_mc.png)

From run/filter_base/filt_mc/mc/meas.txt and its runs, run/filter_base/filt_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.


## The first milestone's model against the transistors

The model of docs/milestone1.md (the measured cell as a macro model, run/m1_base) beside this block's benches, per corner (its Monte Carlo at ss_1v08).

| figure | corner | model | transistors | difference |
|---|---|---|---|---|
| f0 | tt_1v2 | 2200000.0 | 2316000.0 | +5.3 % |
| f0 | tt_1v08 | 2073000.0 | 2177000.0 | +5.0 % |
| f0 | ss_1v2 | 2042000.0 | 2146000.0 | +5.1 % |
| f0 | ss_1v08 | 1918000.0 | 2011000.0 | +4.8 % |
| f0 | ff_1v2 | 2344000.0 | 2473000.0 | +5.5 % |
| f0 | ff_1v08 | 2213000.0 | 2329000.0 | +5.2 % |
| Q | tt_1v2 | 4 | 4.042 | +1.0 % |
| Q | tt_1v08 | 3.925 | 4.008 | +2.1 % |
| Q | ss_1v2 | 3.686 | 3.783 | +2.6 % |
| Q | ss_1v08 | 3.623 | 3.754 | +3.6 % |
| Q | ff_1v2 | 4.327 | 4.299 | -0.6 % |
| Q | ff_1v08 | 4.241 | 4.265 | +0.6 % |
| peak gain | tt_1v2 | 1.216 | 1.251 | +2.9 % |
| peak gain | tt_1v08 | 1.177 | 1.226 | +4.2 % |
| peak gain | ss_1v2 | 1.147 | 1.193 | +4.0 % |
| peak gain | ss_1v08 | 1.111 | 1.168 | +5.1 % |
| peak gain | ff_1v2 | 1.307 | 1.327 | +1.6 % |
| peak gain | ff_1v08 | 1.262 | 1.299 | +3.0 % |
| lower -3 dB edge | tt_1v2 | 1940000.0 | 2047000.0 | +5.5 % |
| lower -3 dB edge | tt_1v08 | 1824000.0 | 1921000.0 | +5.4 % |
| lower -3 dB edge | ss_1v2 | 1782000.0 | 1881000.0 | +5.5 % |
| lower -3 dB edge | ss_1v08 | 1670000.0 | 1760000.0 | +5.4 % |
| lower -3 dB edge | ff_1v2 | 2087000.0 | 2201000.0 | +5.5 % |
| lower -3 dB edge | ff_1v08 | 1966000.0 | 2071000.0 | +5.4 % |
| upper -3 dB edge | tt_1v2 | 2490000.0 | 2620000.0 | +5.2 % |
| upper -3 dB edge | tt_1v08 | 2352000.0 | 2465000.0 | +4.8 % |
| upper -3 dB edge | ss_1v2 | 2336000.0 | 2448000.0 | +4.8 % |
| upper -3 dB edge | ss_1v08 | 2200000.0 | 2296000.0 | +4.4 % |
| upper -3 dB edge | ff_1v2 | 2629000.0 | 2776000.0 | +5.6 % |
| upper -3 dB edge | ff_1v08 | 2488000.0 | 2617000.0 | +5.2 % |
| output noise, -3 dB band | tt_1v2 | 0.0004194 | 0.0004619 | +10.1 % **(over 10 %)** |
| output noise, -3 dB band | tt_1v08 | 0.0004133 | 0.00046 | +11.3 % **(over 10 %)** |
| output noise, -3 dB band | ss_1v2 | 0.0003865 | 0.0004279 | +10.7 % **(over 10 %)** |
| output noise, -3 dB band | ss_1v08 | 0.0003809 | 0.000426 | +11.8 % **(over 10 %)** |
| output noise, -3 dB band | ff_1v2 | 0.0004562 | 0.0005008 | +9.8 % |
| output noise, -3 dB band | ff_1v08 | 0.0004495 | 0.000499 | +11.0 % **(over 10 %)** |
| supply current | tt_1v2 | 3.063e-5 | 3.234e-5 | +5.6 % |
| supply current | tt_1v08 | 2.896e-5 | 3.054e-5 | +5.4 % |
| supply current | ss_1v2 | 3.05e-5 | 3.216e-5 | +5.4 % |
| supply current | ss_1v08 | 2.873e-5 | 3.025e-5 | +5.3 % |
| supply current | ff_1v2 | 3.024e-5 | 3.196e-5 | +5.7 % |
| supply current | ff_1v08 | 2.867e-5 | 3.027e-5 | +5.6 % |
| THD at 50 mV, f0 | tt_1v2 | 0.3141 | 0.3192 | +1.6 % |
| THD at 50 mV, f0 | tt_1v08 | 0.3329 | 0.3005 | -9.8 % |
| THD at 50 mV, f0 | ss_1v2 | 0.3112 | 0.2976 | -4.4 % |
| THD at 50 mV, f0 | ss_1v08 | 0.332 | 0.2573 | -22.5 % **(over 10 %)** |
| THD at 50 mV, f0 | ff_1v2 | 0.3289 | 0.3524 | +7.2 % |
| THD at 50 mV, f0 | ff_1v08 | 0.3464 | 0.3375 | -2.6 % |
| input at 1 % THD | tt_1v2 | 0.1589 | 0.2 | +25.9 % **(over 10 %)** |
| input at 1 % THD | tt_1v08 | 0.15 | 0.2 | +33.3 % **(over 10 %)** |
| input at 1 % THD | ss_1v2 | 0.1605 | 0.2 | +24.6 % **(over 10 %)** |
| input at 1 % THD | ss_1v08 | 0.1505 | 0.1634 | +8.6 % |
| input at 1 % THD | ff_1v2 | 0.1517 | 0.2 | +31.8 % **(over 10 %)** |
| input at 1 % THD | ff_1v08 | 0.1442 | 0.1924 | +33.5 % **(over 10 %)** |
| dynamic range | tt_1v2 | 50.3 dB | 50.3 dB | +0.07 dB |
| dynamic range | tt_1v08 | 49.6 dB | 49.8 dB | +0.22 dB |
| dynamic range | ss_1v2 | 50.5 dB | 50.7 dB | +0.15 dB |
| dynamic range | ss_1v08 | 49.8 dB | 48.5 dB | -1.35 dB **(over 10 %)** |
| dynamic range | ff_1v2 | 49.7 dB | 49.5 dB | -0.20 dB |
| dynamic range | ff_1v08 | 49.1 dB | 49.0 dB | -0.12 dB |
| figure of merit (DR amplitude) | tt_1v2 | 2.566e-14 | 2.553e-14 | -0.5 % |
| figure of merit (DR amplitude) | tt_1v08 | 2.498e-14 | 2.444e-14 | -2.2 % |
| figure of merit (DR amplitude) | ss_1v2 | 2.661e-14 | 2.623e-14 | -1.4 % |
| figure of merit (DR amplitude) | ss_1v08 | 2.605e-14 | 3.057e-14 | +17.3 % **(over 10 %)** |
| figure of merit (DR amplitude) | ff_1v2 | 2.52e-14 | 2.584e-14 | +2.6 % |
| figure of merit (DR amplitude) | ff_1v08 | 2.445e-14 | 2.487e-14 | +1.7 % |
| oscillates (nominal bias) | tt_1v2 | no | no | agree |
| oscillates (nominal bias) | tt_1v08 | no | no | agree |
| oscillates (nominal bias) | ss_1v2 | no | no | agree |
| oscillates (nominal bias) | ss_1v08 | no | no | agree |
| oscillates (nominal bias) | ff_1v2 | no | no | agree |
| oscillates (nominal bias) | ff_1v08 | no | no | agree |
| f0 at half the bias | tt_1v2 | 1271000.0 | 1353000.0 | +6.5 % |
| f0 at twice the bias | tt_1v2 | 3653000.0 | 3802000.0 | +4.1 % |
| bias for 1.6 MHz (x nominal) | tt_1v2 | 0.6653 | 0.6171 | -7.2 % |
| bias for 3.0 MHz (x nominal) | tt_1v2 | 1.518 | 1.426 | -6.1 % |
| bias for 2.2 MHz (x nominal) | tt_1v2 | 1 | 0.9335 | -6.7 % |
| bias for 2.2 MHz (x nominal) | tt_1v08 | 1.081 | 1.014 | -6.2 % |
| bias for 2.2 MHz (x nominal) | ss_1v2 | 1.105 | 1.034 | -6.4 % |
| bias for 2.2 MHz (x nominal) | ss_1v08 | 1.198 | 1.129 | -5.8 % |
| bias for 2.2 MHz (x nominal) | ff_1v2 | 0.9221 | 0.858 | -7.0 % |
| bias for 2.2 MHz (x nominal) | ff_1v08 | 0.9924 | 0.9285 | -6.4 % |
| Q at 2.2 MHz | tt_1v2 | 4 | 4.079 | +2.0 % |
| Q at 2.2 MHz | tt_1v08 | 4.151 | 4.001 | -3.6 % |
| Q at 2.2 MHz | ss_1v2 | 3.915 | 3.765 | -3.8 % |
| Q at 2.2 MHz | ss_1v08 | 4.069 | 3.689 | -9.3 % |
| Q at 2.2 MHz | ff_1v2 | 4.055 | 4.338 | +7.0 % |
| Q at 2.2 MHz | ff_1v08 | 4.214 | 4.285 | +1.7 % |
| supply at 2.2 MHz | tt_1v2 | 3.063e-5 | 3.034e-5 | -1.0 % |
| supply at 2.2 MHz | tt_1v08 | 3.131e-5 | 3.094e-5 | -1.2 % |
| supply at 2.2 MHz | ss_1v2 | 3.369e-5 | 3.317e-5 | -1.5 % |
| supply at 2.2 MHz | ss_1v08 | 3.442e-5 | 3.383e-5 | -1.7 % |
| supply at 2.2 MHz | ff_1v2 | 2.789e-5 | 2.773e-5 | -0.5 % |
| supply at 2.2 MHz | ff_1v08 | 2.845e-5 | 2.825e-5 | -0.7 % |
| MC sigma of f0 | ss_1v08 | 0.01811 | 0.02515 | +38.9 % **(over 10 %)** |
| MC sigma of Q | ss_1v08 | 0.0516 | 0.06201 | +20.2 % **(over 10 %)** |
| MC yield, trimmed | ss_1v08 | 1 | 1 | +0 |
| MC yield, nominal bias | ss_1v08 | 0.8881 | 1 | +0.112 **(over 10 %)** |

Where the model misses by more than 10 % (blocks/filter_base/model.tsv):

- **output noise, -3 dB band**: 10.1-11.8 % above the model at five corners and 9.8 % at ff_1v2 (make, run/filter_base/filt_ac: the band's integral on a linear grid with the band's edges as its ends). The model takes each cell's noise from its own bench at its bias, where the outputs are held and the reference is ideal, as one flat input-referred density at 2.2 MHz; on the block before this change G1 and G2 gave 82 % of the output noise power at f0 and the block's bias mirror 0.9 % (one-off .noise runs, not re-run by the flow). Nothing here has located the rest further
- **THD at 50 mV, f0**: The model draws each cell as a cubic (HD2, HD3) fitted to its 100 mV waveforms on the cell's balanced bench (gm_thd at the block's biases, blocks gm_n and gm_q); the filter drives its input and damping cells on one input, and its THD is read in steady state. At 50 mV the two agree within 10 % at five corners; at ss_1v08 the THD row reads 0.257 % against the model's 0.332 % (-22.5 %; make, run/filter_base/filt_thd/ss_1v08). The cell read the same way at its nominal bias differs as much there: driven on one input at ss_1v08 its THD at 50 mV is 0.167 % against 0.215 % balanced (-22 %; gm_se_thd50, gm_bal_thd50, make, run/gm/gm_se/ss_1v08), within 10 % of each other at the other corners
- **input at 1 % THD**: The model's cubic reaches 1 % at 144-161 mV. The transistors' steady-state curve stays under 1 % up to its largest amplitude, 200 mV, at tt_1v2, tt_1v08, ss_1v2 and ff_1v2 (0.72-0.99 % there; v1pct is then that amplitude, a lower bound: 25-34 % over the model), and reaches it at 164 mV at ss_1v08 and 193 mV at ff_1v08 (make, run/filter_base/filt_thd/<corner>): the orders above three that the cubic leaves out lower the filter's THD at large signal
- **dynamic range**: Follows v1pct and the noise: where 1 % is not reached the dynamic range is a lower bound and agrees with the model within 0.25 dB; at ss_1v08 it is 1.34 dB under it, the noise 11.8 % above the model (-0.97 dB) and the output at the 1 % point 160 mV against the model's 166 mV (-0.3 dB; make, run/filter_base/filt_thd/ss_1v08)
- **figure of merit (DR amplitude)**: Follows dr: P/(N f0 DR) is 17.2 % over the model at ss_1v08, where the DR is 1.34 dB lower; within 2.3 % elsewhere
- **MC sigma of f0**: The measured f0 spread is at the nominal bias, as the binding row reads it: 2.52 % (40 runs, make, run/filter_base/filt_mc) against the model's 1.81 %. The model draws each cell's G spread from the cell's own Monte Carlo at the nominal bias (gm_mc, ideal reference current) and the kit's MIM mismatch; in the filter G1 and G2 run at half that bias, and every cell's reference is also a copy of the block's mirror (16 PMOS units of 1u x 10u for G1 and G2, 3 for Gi and Gq, and MN0/MN1 at 16u x 16u), whose mismatch adds to every G. The model leaves the mirror out; it was not run apart here beyond the sizing runs that set MN0/MN1 (blocks/filter_base/README.md)
- **MC sigma of Q**: A spread from a sample: the model's comes from the cell's own Monte Carlo (gm_mc) and the filter's from its own runs, and a sigma from n runs is uncertain by about 1/sqrt(2(n - 1)) each, 11 % at 40 runs and 24 % at 10. make's 40 runs read the Q spread 20 % over the model (6.20 % against 5.16 %; make, run/filter_base/filt_mc/mc); make test's 10 runs may land further off
- **MC yield, nominal bias**: The model places f0 at ss 1.08 V at 1.918 MHz, the transistors at 2.011 MHz (+4.8 %: the block draws C2 as 8 units, about 1.74 pF, against the model's trimmed 1.85 pF, so that f0 sits above 2.2 MHz at tt_1v2, blocks/filter_base/README.md), so the model's yield about 2.2 MHz +/-15 % is 0.89 where the 40 runs read 1.0 (make, run/filter_base/filt_mc/mc); the window's low edge, 1.87 MHz, sits 2.5 % under the model's f0 and 7.0 % under the transistors'

The model from run/m1_base/hand/<corner>/meas.txt and run/m1_base/design/<corner>/design.txt (`make milestone`); the transistors from run/filter_base/filt_ac/<corner>/meas.txt (f0 / Q / peak gain / lower -3 dB edge / upper -3 dB edge / output noise over the -3 dB band / supply current); run/filter_base/filt_thd/<corner>/meas.txt (THD at 50 mV, f0 / input at 1 % THD / dynamic range / figure of merit (DR amplitude)); run/filter_base/filt_osc/<corner>/osc.dat (oscillates (nominal bias)); run/filter_base/filt_tune/<corner>/tune.dat (f0 at half the bias / f0 at twice the bias); run/filter_base/filt_tune/<corner>/meas.txt (bias for 1.6 MHz (x nominal) / bias for 3.0 MHz (x nominal) / bias for 2.2 MHz (x nominal) / Q at 2.2 MHz / supply at 2.2 MHz); run/filter_base/filt_mc/mc/meas.txt (MC sigma of f0 / MC sigma of Q / MC yield, trimmed / MC yield, nominal bias) (`make filters`, `make mc`).

## Area

Not laid out yet. Pre-layout estimate: 0.06725 mm2 (4 gm cells at 0.01627 mm2, the cell as the integ layout draws it, and 0.002156 mm2 of cap_cmim units with their spacing) against the specification's <= 0.04 mm2. Computed here from run/m1_base/design/tt_1v2/design.txt (the cell's area, `make milestone`) and the block's netlist run/netlist/filter_base.spice (`make netlist`).

## Unmet rows and parts of this block

Its gating rows not met (spec/unmet.tsv) and its parts not built (spec/parts.tsv), as `make check` prints them.

- base_area : not laid out yet: the one layout drawn is the integrator's (blocks/integ). Pre-layout estimate 0.067 mm2 against the specification's 0.04 mm2 (flow/filtdoc.tcl: its 4 gm cells as the integ layout draws the cell, 0.0163 mm2 each, and its 11 cap_cmim units of 12u with their spacing, 0.0022 mm2; docs/filter_base_datasheet.md, make datasheet); the 4 cells alone take 0.065 mm2, so the cell's own layout must shrink (it grew from 0.0118 mm2 with the wider M2 and M4 the cell's headroom at ss 1.08 V needs, the 4x larger reference pair and sinks its matching needs, and the pseudo-resistors' bootstrap caps)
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
