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
| base_f0 | f0 at the nominal reference current | 1 of 1 | 2.228 MHz (tt_1v2) | 2.228 MHz | 2.228 MHz (tt_1v2) | 1.98 MHz .. 2.42 MHz | 2.2 MHz +/-10% | pass |
| base_fmin_tune | tuning low end: lowest f0 of the bias sweep within the supply and headroom limits | 6 of 6 | 989 kHz (ss_1v08) | 1.264 MHz | 1.429 MHz (ff_1v2) | <= 1.6 MHz | <= 1.6 MHz | pass |
| base_fmax_tune | tuning high end: highest f0 of the bias sweep within the supply and headroom limits | 6 of 6 | 1.772 MHz (ss_1v08) | 4.114 MHz | 4.657 MHz (ff_1v2) | >= 3 MHz | >= 3.0 MHz | unmet (on the list) |
| base_Q | Q at the nominal reference current | 1 of 1 | 3.903 (tt_1v2) | 3.903 | 3.903 (tt_1v2) | 3.2 .. 4.8 | 4 +/-20% | pass |
| base_idd | supply current, reference branch included | 3 of 3 | 52.81 uA (ss_1v2) | 56.91 uA | 59.95 uA (ff_1v2) | <= 200 uA | <= 200 uA | pass |
| base_thd | THD at 50 mV pk diff at f0, the worse of the early and the steady-state reading | 6 of 6 | 0.1445 % (tt_1v2) | 0.1445 % | 0.3095 % (ss_1v08) | <= 1 % | <= 1 % | pass |
| base_mc_yield | MC yield ss 1.08 V at the nominal reference current: f0 within +/-15% of 2.2 MHz, 2<=Q<=8, none growing | 1 of 1 | 0.05 (mc) | - | 0.05 (mc) | >= 0.95 | >= 95 % | unmet (on the list) |
| base_mc_osc | MC runs whose kicked ring grows, at the nominal reference current | 1 of 1 | 0 (mc) | - | 0 (mc) | == 0 | == 0 | pass |
| base_area | area | 0 of 1 | - | - | - | <= 0.04 mm2 | <= 0.04 mm2 | not measured |
| base_f0_c | f0 (peak of \|H\|), every corner | 6 of 6 | 1.772 MHz (ss_1v08) | 2.228 MHz | 2.525 MHz (ff_1v2) | - | - | printed |
| base_Q_c | Q (f0 over the -3 dB band), every corner | 6 of 6 | 3.643 (ss_1v08) | 3.903 | 4.258 (ff_1v2) | - | - | printed |
| base_gain | peak gain \|V(out)/V(in)\| | 6 of 6 | 1.03 (ss_1v08) | 1.119 | 1.194 (ff_1v2) | - | - | printed |
| base_flo | lower -3 dB edge | 6 of 6 | 1.545 MHz (ss_1v08) | 1.961 MHz | 2.246 MHz (ff_1v2) | - | - | printed |
| base_fhi | upper -3 dB edge | 6 of 6 | 2.032 MHz (ss_1v08) | 2.532 MHz | 2.839 MHz (ff_1v2) | - | - | printed |
| base_idd_1v08 | supply current at 1.08 V, reference included | 3 of 3 | 47.19 uA (ss_1v08) | - | 54.5 uA (ff_1v08) | - | - | printed |
| base_ivcm | current the block draws from its vcm pin | 6 of 6 | -181.5 nA (ff_1v2) | 11.98 nA | 310.4 nA (ss_1v08) | - | - | printed |
| base_dc_off | largest \|V(node) - V(vcm)\| over the filter's nodes at the operating point | 6 of 6 | 74.26 uV (ff_1v08) | 307 uV | 1.329 mV (ss_1v08) | -20 mV .. 20 mV | - | pass |
| base_rdc | largest DC resistance from a filter node to ground | 6 of 6 | 2.095 kOhm (ff_1v2) | 2.244 kOhm | 2.647 kOhm (ss_1v08) | <= 100 kOhm | - | pass |
| base_vnoise_c | integrated output noise over the -3 dB band, every corner | 6 of 6 | 326.7 uV (ss_1v08) | 357.9 uV | 394.5 uV (ff_1v2) | - | - | printed |
| base_vnoise_in | integrated input-referred noise over the -3 dB band | 6 of 6 | 349.6 uV (ss_1v2) | 361 uV | 379.9 uV (ff_1v08) | - | - | printed |
| base_vnoise_grid | how far the band's noise integrals (output and input-referred) move when their frequency grid is doubled, the larger | 6 of 6 | 0.008048 % (ff_1v2) | 0.009141 % | 0.009783 % (ss_1v08) | <= 0.5 % | - | pass |
| base_psrr_c | PSRR at 1 MHz, every corner | 6 of 6 | 11.55 dB (ff_1v08) | 12.73 dB | 12.99 dB (ss_1v2) | - | - | printed |
| base_tune_rev | bias sweep 0.4x-3x: steps where f0 does not rise | 6 of 6 | 0 (tt_1v2) | 0 | 0 (ff_1v08) | <= 0 | - | pass |
| base_iref_16 | reference current for f0 = 1.6 MHz | 6 of 6 | 238 nA (ff_1v2) | 289.4 nA | 423.2 nA (ss_1v08) | - | - | printed |
| base_f_16 | f0 reached by that search (1.6 MHz) | 6 of 6 | 1.6 MHz (tt_1v2) | 1.6 MHz | 1.6 MHz (ff_1v08) | - | - | printed |
| base_q_16 | Q at f0 = 1.6 MHz | 6 of 6 | 3.768 (ss_1v08) | 4.327 | 4.847 (ff_1v2) | - | - | printed |
| base_idd_16 | supply current at f0 = 1.6 MHz | 6 of 6 | 32.57 uA (ff_1v2) | 36.35 uA | 41.12 uA (ss_1v08) | - | - | printed |
| base_hr_16 | smallest Vds - vdss at f0 = 1.6 MHz (dummies, pseudo-resistors and diode-connected devices left out) | 6 of 6 | 41.67 mV (ss_1v08) | 101.6 mV | 105.7 mV (ss_1v2) | - | - | printed |
| base_ok_16 | 1.6 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | 6 of 6 | 1 (tt_1v2) | 1 | 1 (ff_1v08) | - | - | printed |
| base_iref_22 | reference current for f0 = 2.2 MHz | 6 of 6 | 396.8 nA (ff_1v2) | 489.5 nA | 720.3 nA (ss_1v08) | - | - | printed |
| base_f_22 | f0 reached by that search (2.2 MHz) | 6 of 6 | 2.2 MHz (tt_1v2) | 2.2 MHz | 2.2 MHz (ff_1v08) | - | - | printed |
| base_q_22 | Q at f0 = 2.2 MHz | 6 of 6 | 3.332 (ss_1v08) | 3.919 | 4.454 (ff_1v2) | - | - | printed |
| base_idd_22 | supply current at f0 = 2.2 MHz | 6 of 6 | 49.58 uA (ff_1v2) | 55.93 uA | 63.83 uA (ss_1v08) | - | - | printed |
| base_hr_22 | smallest Vds - vdss at f0 = 2.2 MHz (dummies, pseudo-resistors and diode-connected devices left out) | 6 of 6 | 18.08 mV (ss_1v08) | 115.6 mV | 115.6 mV (tt_1v2) | - | - | printed |
| base_ok_22 | 2.2 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | 6 of 6 | 0 (ss_1v08) | 1 | 1 (ff_1v08) | - | - | printed |
| base_iref_30 | reference current for f0 = 3.0 MHz | 6 of 6 | 673.4 nA (ff_1v2) | 840.4 nA | 1.284 uA (ss_1v08) | - | - | printed |
| base_f_30 | f0 reached by that search (3.0 MHz) | 6 of 6 | 3 MHz (ff_1v2) | 3 MHz | 3 MHz (ss_1v08) | - | - | printed |
| base_q_30 | Q at f0 = 3.0 MHz | 6 of 6 | 2.537 (ss_1v08) | 3.526 | 4.006 (ff_1v2) | - | - | printed |
| base_idd_30 | supply current at f0 = 3.0 MHz | 6 of 6 | 76.57 uA (ff_1v2) | 87.12 uA | 101.3 uA (ss_1v08) | - | - | printed |
| base_hr_30 | smallest Vds - vdss at f0 = 3.0 MHz (dummies, pseudo-resistors and diode-connected devices left out) | 6 of 6 | -35.92 mV (ss_1v08) | 113.3 mV | 113.3 mV (tt_1v2) | - | - | printed |
| base_ok_30 | 3.0 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | 6 of 6 | 0 (ss_1v08) | 1 | 1 (ff_1v08) | - | - | printed |
| base_thd_e | THD at 50 mV pk diff, f0, over the 12th period (before the cells' gates settle) | 6 of 6 | 0.1413 % (tt_1v2) | 0.1413 % | 0.2912 % (ss_1v08) | - | - | printed |
| base_thd50 | THD at 50 mV pk diff, f0, in steady state | 6 of 6 | 0.1445 % (tt_1v2) | 0.1445 % | 0.3095 % (ss_1v08) | - | - | printed |
| base_thd100 | THD at 100 mV pk diff, f0, in steady state | 6 of 6 | 0.2704 % (ff_1v2) | 0.3324 % | 0.7907 % (ss_1v08) | - | - | printed |
| base_thd150 | THD at 150 mV pk diff, f0, in steady state | 6 of 6 | 1.587 % (ff_1v2) | 1.765 % | 2.055 % (ss_1v08) | - | - | printed |
| base_thd200 | THD at 200 mV pk diff, f0, in steady state | 6 of 6 | 4.097 % (ss_1v08) | 4.709 % | 4.709 % (tt_1v2) | - | - | printed |
| base_thd_drift | largest change of V(out)'s fundamental over the last 50 periods of the runs the curve is read from (any amplitude), in steady state | 6 of 6 | 0.1126 % (ff_1v2) | 0.1628 % | 0.2078 % (ss_1v08) | <= 0.25 % | - | pass |
| base_gain_vrow | \|V(out)/V(in)\| of the fundamentals at 50 mV, steady state | 6 of 6 | 0.9988 (ss_1v08) | 1.067 | 1.113 (ff_1v2) | - | - | printed |
| base_v1pct | peak differential input at 1 % THD of V(out), f0, steady state | 6 of 6 | 110.5 mV (ss_1v08) | 130.7 mV | 134.9 mV (ff_1v2) | - | - | printed |
| base_vo1pct | V(out) fundamental amplitude at that input, steady state (measured) | 6 of 6 | 97.96 mV (ss_1v08) | 113.7 mV | 117 mV (ff_1v2) | - | - | printed |
| base_dr | dynamic range: the output at the 1 % THD input (measured, rms) over the output noise of the -3 dB band | 6 of 6 | 46.33 dB (ff_1v08) | 47.03 dB | 47.51 dB (ss_1v2) | - | - | printed |
| base_fom_amp | figure of merit P/(N f0 DR), N = 2, DR as an amplitude ratio | 6 of 6 | 60.98 fJ (ff_1v08) | 68.21 fJ | 68.52 fJ (ss_1v2) | - | - | printed |
| base_fom_pow | figure of merit P/(N f0 DR), N = 2, DR as a power ratio | 6 of 6 | 284.3 aJ (tt_1v08) | 303.5 aJ | 323.8 aJ (ff_1v2) | - | - | printed |
| base_f0_s | f0 after the 50 mV burst in steady state (the ring after it) | 6 of 6 | 1.797 MHz (ss_1v08) | 2.276 MHz | 2.588 MHz (ff_1v2) | - | - | printed |
| base_f0_shift | f0 after the 50 mV burst in steady state over the small-signal f0, both by the ring | 6 of 6 | 1.63 % (ss_1v2) | 2.317 % | 2.886 % (ff_1v08) | -5 % .. 5 % | - | pass |
| base_osc | kicked ring growing at the nominal bias and both tuning ends (0.4x, 3x) | 6 of 6 | 0 (tt_1v2) | 0 | 0 (ff_1v08) | <= 0 | - | pass |
| base_ring_db | kicked ring, late over early rms, the worst of the three biases | 6 of 6 | -49.36 dB (ss_1v08) | -44.78 dB | -29.68 dB (ss_1v2) | - | - | printed |
| base_mc_own | MC yield ss 1.08 V at the nominal reference current, f0 within +/-15% of the corner's own no-mismatch f0, 2<=Q<=8, none growing | 1 of 1 | 1 (mc) | - | 1 (mc) | - | - | printed |
| base_mc_trim | MC yield ss 1.08 V at the trimmed bias (filt_tune's search for 2.2 MHz at the corner), f0 within +/-15% of the no-mismatch f0 there, 2<=Q<=8, none growing | 1 of 1 | 1 (mc) | - | 1 (mc) | - | - | printed |
| base_mc_osc_trim | MC runs whose kicked ring grows at the trimmed bias | 1 of 1 | 0 (mc) | - | 0 (mc) | - | - | printed |
| base_mc_f0_sigma | MC sigma/mean of f0 (nominal bias) | 1 of 1 | 0.03089 (mc) | - | 0.03089 (mc) | - | - | printed |
| base_mc_q_sigma | MC sigma/mean of Q (nominal bias) | 1 of 1 | 0.06491 (mc) | - | 0.06491 (mc) | - | - | printed |
| base_mc_q_min | MC smallest Q (nominal bias) | 1 of 1 | 3.175 (mc) | - | 3.175 (mc) | - | - | printed |
| base_mc_q_max | MC largest Q (nominal bias) | 1 of 1 | 4.223 (mc) | - | 4.223 (mc) | - | - | printed |
| base_mc_dc_off | MC largest \|V(node) - V(vcm)\| over the filter's nodes (nominal bias) | 1 of 1 | 11.97 mV (mc) | - | 11.97 mV (mc) | -20 mV .. 20 mV | - | pass |
| base_mc_runs | Monte Carlo runs | 1 of 1 | 40 (mc) | - | 40 (mc) | - | - | printed |
| base_vnoise | integrated output noise over passband | 1 of 1 | 357.9 uV (tt_1v2) | 357.9 uV | 357.9 uV (tt_1v2) | - | - | printed |
| base_psrr | PSRR at 1 MHz | 1 of 1 | 12.73 dB (tt_1v2) | 12.73 dB | 12.73 dB (tt_1v2) | - | - | printed |

Where each row was read (run folder, the make target that writes it, its corners):

- run/filter_base/filt_ac/<corner>/meas.txt (`make filters`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): base_f0, base_Q, base_idd, base_f0_c, base_Q_c, base_gain, base_flo, base_fhi, base_idd_1v08, base_ivcm, base_dc_off, base_rdc, base_vnoise_c, base_vnoise_in, base_vnoise_grid, base_psrr_c, base_vnoise, base_psrr
- run/filter_base/filt_tune/<corner>/meas.txt (`make filters`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): base_fmin_tune, base_fmax_tune, base_tune_rev, base_iref_16, base_f_16, base_q_16, base_idd_16, base_hr_16, base_ok_16, base_iref_22, base_f_22, base_q_22, base_idd_22, base_hr_22, base_ok_22, base_iref_30, base_f_30, base_q_30, base_idd_30, base_hr_30, base_ok_30
- run/filter_base/filt_thd/<corner>/meas.txt (`make filters`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): base_thd, base_thd_e, base_thd50, base_thd100, base_thd150, base_thd200, base_thd_drift, base_gain_vrow, base_v1pct, base_vo1pct, base_dr, base_fom_amp, base_fom_pow, base_f0_s, base_f0_shift
- run/filter_base/filt_mc/mc/meas.txt (`make mc`; ss_1v08, the summary of its runs): base_mc_yield, base_mc_osc, base_mc_own, base_mc_trim, base_mc_osc_trim, base_mc_f0_sigma, base_mc_q_sigma, base_mc_q_min, base_mc_q_max, base_mc_dc_off, base_mc_runs
- run/filter_base/filt_osc/<corner>/meas.txt (`make filters`; tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08): base_osc, base_ring_db

## Response

![|H| at every corner run, nominal bias; dashed: the f0 row's window](filter_base_resp.png)

| corner | f0 | Q | peak gain | -3 dB band | supply | output noise | PSRR 1 MHz |
|---|---|---|---|---|---|---|---|
| tt_1v2 | 2.228 MHz | 3.9 | 1.12 | 1.961 MHz .. 2.532 MHz | 56.91 uA | 357.9 uV | 12.7 dB |
| tt_1v08 | 2.043 MHz | 3.89 | 1.09 | 1.797 MHz .. 2.322 MHz | 51.32 uA | 355.2 uV | 12.0 dB |
| ss_1v2 | 1.948 MHz | 3.68 | 1.07 | 1.702 MHz .. 2.231 MHz | 52.81 uA | 330.5 uV | 13.0 dB |
| ss_1v08 | 1.772 MHz | 3.64 | 1.03 | 1.545 MHz .. 2.032 MHz | 47.19 uA | 326.7 uV | 12.0 dB |
| ff_1v2 | 2.525 MHz | 4.26 | 1.19 | 2.246 MHz .. 2.839 MHz | 59.95 uA | 394.5 uV | 12.2 dB |
| ff_1v08 | 2.33 MHz | 4.24 | 1.16 | 2.072 MHz .. 2.621 MHz | 54.5 uA | 391.6 uV | 11.5 dB |

From run/filter_base/filt_ac/<corner>/meas.txt, the plot's run/filter_base/filt_ac/<corner>/resp.dat (`make filters`).

## Tuning by the reference current

![f0 against the reference current at every corner run (0.4x to 3x the nominal); dashed: the tuning rows' 1.6 and 3.0 MHz](filter_base_tune.png)

The tuning ends are the lowest and highest f0 of the sweep whose supply stays within 200 uA and whose headroom (smallest Vds - vdss of the block's transistors but dummies, pseudo-resistors and diodes) stays above 30 mV. The reference current for the table's targets, found by a search at each corner:

| corner | target | iref | f0 reached | Q | supply | headroom | within the limits |
|---|---|---|---|---|---|---|---|
| tt_1v2 | 1.6 MHz | 289.4 nA | 1.6 MHz | 4.33 | 36.35 uA | 101.6 mV | yes |
| tt_1v2 | 2.2 MHz | 489.5 nA | 2.2 MHz | 3.92 | 55.93 uA | 115.6 mV | yes |
| tt_1v2 | 3.0 MHz | 840.4 nA | 3 MHz | 3.53 | 87.12 uA | 113.3 mV | yes |
| tt_1v08 | 1.6 MHz | 336.3 nA | 1.6 MHz | 4.19 | 36.98 uA | 95.85 mV | yes |
| tt_1v08 | 2.2 MHz | 565.9 nA | 2.2 MHz | 3.8 | 56.86 uA | 74.29 mV | yes |
| tt_1v08 | 3.0 MHz | 967.1 nA | 3 MHz | 3.41 | 88.6 uA | 48.26 mV | yes |
| ss_1v2 | 1.6 MHz | 360.5 nA | 1.6 MHz | 3.91 | 40.39 uA | 105.7 mV | yes |
| ss_1v2 | 2.2 MHz | 615.1 nA | 2.2 MHz | 3.55 | 62.59 uA | 83.14 mV | yes |
| ss_1v2 | 3.0 MHz | 1.064 uA | 3 MHz | 3.2 | 98.22 uA | 55.58 mV | yes |
| ss_1v08 | 1.6 MHz | 423.2 nA | 1.6 MHz | 3.77 | 41.12 uA | 41.67 mV | yes |
| ss_1v08 | 2.2 MHz | 720.3 nA | 2.2 MHz | 3.33 | 63.83 uA | 18.08 mV | no: breaks the headroom (30 mV) |
| ss_1v08 | 3.0 MHz | 1.284 uA | 3 MHz | 2.54 | 101.3 uA | -35.92 mV | no: breaks the headroom (30 mV) |
| ff_1v2 | 1.6 MHz | 238 nA | 1.6 MHz | 4.85 | 32.57 uA | 53.59 mV | yes |
| ff_1v2 | 2.2 MHz | 396.8 nA | 2.2 MHz | 4.45 | 49.58 uA | 66.97 mV | yes |
| ff_1v2 | 3.0 MHz | 673.4 nA | 3 MHz | 4.01 | 76.57 uA | 81.19 mV | yes |
| ff_1v08 | 1.6 MHz | 273.9 nA | 1.6 MHz | 4.69 | 33.1 uA | 54 mV | yes |
| ff_1v08 | 2.2 MHz | 454.8 nA | 2.2 MHz | 4.32 | 50.39 uA | 67.28 mV | yes |
| ff_1v08 | 3.0 MHz | 767.5 nA | 3 MHz | 3.9 | 77.76 uA | 81.18 mV | yes |

From run/filter_base/filt_tune/<corner>/meas.txt, the plot's run/filter_base/filt_tune/<corner>/tune.dat (`make filters`).

## Distortion and dynamic range

![THD of V(out) against the input at f0, every corner run; dotted: 1 %](filter_base_thd.png)

![The harmonics 2..9 at the THD row's amplitude, tt_1v2 (ngspice fourier of the last period)](filter_base_spectrum.png)

| corner | THD at 50.0 mV (row) | early | steady state | input at 1 % THD | output there | DR | FOM (DR amplitude) | FOM (DR power) | f0 after the burst | f0 shift | largest drift | periods run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v2 | 0.145 % | 0.141 % | 0.145 % | 130.7 mV | 113.7 mV | 47.0 dB | 68.21 fJ | 303.5 aJ | 2.276 MHz | +2.32 % | 0.163 % | 50 mV: 400, 100 mV: 400, 150 mV: 400, 200 mV: 400 |
| tt_1v08 | 0.196 % | 0.183 % | 0.196 % | 126.2 mV | 109.7 mV | 46.8 dB | 62.11 fJ | 284.3 aJ | 2.081 MHz | +1.78 % | 0.203 % | 50 mV: 400, 100 mV: 400, 150 mV: 400, 200 mV: 400 |
| ss_1v2 | 0.196 % | 0.18 % | 0.196 % | 125 mV | 110.9 mV | 47.5 dB | 68.52 fJ | 288.7 aJ | 1.979 MHz | +1.63 % | 0.192 % | 50 mV: 400, 100 mV: 400, 150 mV: 400, 200 mV: 400 |
| ss_1v08 | 0.309 % | 0.291 % | 0.309 % | 110.5 mV | 97.96 mV | 46.5 dB | 67.83 fJ | 319.9 aJ | 1.797 MHz | +1.70 % | 0.208 % | 50 mV: 400, 100 mV: 400, 150 mV: 400, 200 mV: 400 |
| ff_1v2 | 0.145 % | 0.144 % | 0.145 % | 134.9 mV | 117 mV | 46.4 dB | 67.91 fJ | 323.8 aJ | 2.588 MHz | +2.80 % | 0.113 % | 50 mV: 400, 100 mV: 400, 150 mV: 400, 200 mV: 400 |
| ff_1v08 | 0.167 % | 0.162 % | 0.167 % | 133 mV | 114.7 mV | 46.3 dB | 60.98 fJ | 294.4 aJ | 2.385 MHz | +2.89 % | 0.125 % | 50 mV: 400, 100 mV: 400, 150 mV: 400, 200 mV: 400 |

Each amplitude is one .tran at f0 run until the output is in steady state (bench/filt_thd.sp): from 400 periods on, the output's fundamental is held against its value 50 periods before, and the run ends once it moved by no more than the drift row allows (largest drift: the largest such change of the amplitudes run). The THD row is the worse of the early reading (over the 12th period, before the cells' quasi-floating gates settle) and the steady-state one. DR: the measured output at the 1 % THD input (rms) over the output noise of the -3 dB band. FOM = P/(N f0 DR) with P = VDD x supply, N = 2: once with DR as an amplitude ratio (the convention of docs/milestone1.md's anchors), once as a power ratio. After the THD row's amplitude is in steady state the input stops at a zero crossing; f0 after the burst is the filter's own ring then.

From run/filter_base/filt_thd/<corner>/meas.txt, design.txt (periods run), the plots' thd.dat and, at tt_1v2, spec.dat there, the output noise and supply of run/filter_base/filt_ac/<corner>/meas.txt (DR, FOM) (`make filters`).

## Noise

![Output noise density at every corner run](filter_base_noise.png)

The density: run/filter_base/filt_ac/<corner>/noise.dat (`make filters`); its integral over the -3 dB band at each corner is the response table's output noise.

## Stability

A current kick into out with the input at rest, at the nominal bias and at the tuning sweep's ends; the loop gain (Middlebrook's injections where blocks/filters.tsv opens the loop) as the second method:

| corner | bias | ring, late over early | grows | loop-gain phase margin |
|---|---|---|---|---|
| tt_1v2 | 0.4 x | -44.8 dB | no | 12.4 deg |
| tt_1v2 | 1 x | -54.7 dB | no | 14.7 deg |
| tt_1v2 | 3 x | -59.4 dB | no | 18.2 deg |
| tt_1v08 | 0.4 x | -46.6 dB | no | 12.6 deg |
| tt_1v08 | 1 x | -54.8 dB | no | 14.8 deg |
| tt_1v08 | 3 x | -57.7 dB | no | 18.9 deg |
| ss_1v2 | 0.4 x | -48.8 dB | no | 13.2 deg |
| ss_1v2 | 1 x | -29.7 dB | no | 15.6 deg |
| ss_1v2 | 3 x | -57.7 dB | no | 19.4 deg |
| ss_1v08 | 0.4 x | -49.4 dB | no | 13.4 deg |
| ss_1v08 | 1 x | -57.2 dB | no | 15.8 deg |
| ss_1v08 | 3 x | -49.8 dB | no | 25.9 deg |
| ff_1v2 | 0.4 x | -43.0 dB | no | 11.6 deg |
| ff_1v2 | 1 x | -50.5 dB | no | 13.5 deg |
| ff_1v2 | 3 x | -59.5 dB | no | 16.9 deg |
| ff_1v08 | 0.4 x | -41.1 dB | no | 11.8 deg |
| ff_1v08 | 1 x | -50.2 dB | no | 13.6 deg |
| ff_1v08 | 3 x | -57.1 dB | no | 17.0 deg |

From run/filter_base/filt_osc/<corner>/osc.dat, pm.txt (`make filters`).

## Operating point

Every filter node's DC (a node with no DC path but the cells' output conductance would read megohms to ground):

| corner | V(out) - V(vcm) | V(xf.v2) - V(vcm) | largest DC resistance to ground | vcm current |
|---|---|---|---|---|
| tt_1v2 | 80.7 uV | -307 uV | 2.244 kOhm | 11.98 nA |
| tt_1v08 | 338.7 uV | -639.6 uV | 2.419 kOhm | 119.8 nA |
| ss_1v2 | 490.9 uV | -930.9 uV | 2.44 kOhm | 203.3 nA |
| ss_1v08 | 808.9 uV | -1.329 mV | 2.647 kOhm | 310.4 nA |
| ff_1v2 | -290.7 uV | 246.7 uV | 2.095 kOhm | -181.5 nA |
| ff_1v08 | -74.26 uV | -32.56 uV | 2.249 kOhm | -71.55 nA |

From run/filter_base/filt_ac/<corner>/dc.dat, meas.txt (`make filters`).

## Monte Carlo

Mismatch at ss_1v08: 40 runs at ss_1v08, bias 1 x nominal (f0 window about 2.2e+06 Hz; the corner's own no-mismatch f0 1.7717e+06 Hz); trimmed reading at 1.441 x nominal (no-mismatch f0 2.2e+06 Hz); seeds 1..40. Yield (the binding row: every run at 1 x the nominal reference current, f0 within +/-15 % of 2.2 MHz, 2 <= Q <= 8, none growing): **0.05**, growing: 0; about the corner's own no-mismatch f0 at that bias: 1; at the trimmed bias about its no-mismatch f0 (a per-die trim, which does not exist yet): 1, growing: 0; f0 sigma 3.09 %, Q sigma 6.49 %, Q 3.17 .. 4.22; largest node offset 11.97 mV.

![Monte Carlo histograms of f0 and Q at the nominal bias](filter_base_mc.png)

From run/filter_base/filt_mc/mc/meas.txt and its runs, run/filter_base/filt_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.


## The first milestone's model against the transistors

The model of docs/milestone1.md (the measured cell as a macro model, run/m1_base) beside this block's benches, per corner (its Monte Carlo at ss_1v08).

| figure | corner | model | transistors | difference |
|---|---|---|---|---|
| f0 | tt_1v2 | 2200000.0 | 2228000.0 | +1.3 % |
| f0 | tt_1v08 | 2033000.0 | 2043000.0 | +0.5 % |
| f0 | ss_1v2 | 1937000.0 | 1948000.0 | +0.6 % |
| f0 | ss_1v08 | 1776000.0 | 1772000.0 | -0.3 % |
| f0 | ff_1v2 | 2475000.0 | 2525000.0 | +2.0 % |
| f0 | ff_1v08 | 2300000.0 | 2330000.0 | +1.3 % |
| Q | tt_1v2 | 4 | 3.903 | -2.4 % |
| Q | tt_1v08 | 3.878 | 3.893 | +0.4 % |
| Q | ss_1v2 | 3.628 | 3.68 | +1.4 % |
| Q | ss_1v08 | 3.504 | 3.643 | +4.0 % |
| Q | ff_1v2 | 4.622 | 4.258 | -7.9 % |
| Q | ff_1v08 | 4.445 | 4.241 | -4.6 % |
| peak gain | tt_1v2 | 1.116 | 1.119 | +0.2 % |
| peak gain | tt_1v08 | 1.059 | 1.089 | +2.8 % |
| peak gain | ss_1v2 | 1.03 | 1.067 | +3.6 % |
| peak gain | ss_1v08 | 0.9717 | 1.03 | +6.0 % |
| peak gain | ff_1v2 | 1.255 | 1.194 | -4.9 % |
| peak gain | ff_1v08 | 1.182 | 1.163 | -1.6 % |
| lower -3 dB edge | tt_1v2 | 1941000.0 | 1961000.0 | +1.0 % |
| lower -3 dB edge | tt_1v08 | 1787000.0 | 1797000.0 | +0.6 % |
| lower -3 dB edge | ss_1v2 | 1688000.0 | 1702000.0 | +0.8 % |
| lower -3 dB edge | ss_1v08 | 1540000.0 | 1545000.0 | +0.3 % |
| lower -3 dB edge | ff_1v2 | 2221000.0 | 2246000.0 | +1.1 % |
| lower -3 dB edge | ff_1v08 | 2055000.0 | 2072000.0 | +0.8 % |
| upper -3 dB edge | tt_1v2 | 2491000.0 | 2532000.0 | +1.6 % |
| upper -3 dB edge | tt_1v08 | 2311000.0 | 2322000.0 | +0.5 % |
| upper -3 dB edge | ss_1v2 | 2222000.0 | 2231000.0 | +0.4 % |
| upper -3 dB edge | ss_1v08 | 2047000.0 | 2032000.0 | -0.7 % |
| upper -3 dB edge | ff_1v2 | 2756000.0 | 2839000.0 | +3.0 % |
| upper -3 dB edge | ff_1v08 | 2573000.0 | 2621000.0 | +1.9 % |
| output noise, -3 dB band | tt_1v2 | 0.0003268 | 0.0003579 | +9.5 % |
| output noise, -3 dB band | tt_1v08 | 0.0003187 | 0.0003552 | +11.4 % **(over 10 %)** |
| output noise, -3 dB band | ss_1v2 | 0.0002963 | 0.0003305 | +11.5 % **(over 10 %)** |
| output noise, -3 dB band | ss_1v08 | 0.0002882 | 0.0003267 | +13.3 % **(over 10 %)** |
| output noise, -3 dB band | ff_1v2 | 0.0003693 | 0.0003945 | +6.8 % |
| output noise, -3 dB band | ff_1v08 | 0.0003589 | 0.0003916 | +9.1 % |
| supply current | tt_1v2 | 5.439e-5 | 5.691e-5 | +4.6 % |
| supply current | tt_1v08 | 4.952e-5 | 5.132e-5 | +3.6 % |
| supply current | ss_1v2 | 5.096e-5 | 5.281e-5 | +3.6 % |
| supply current | ss_1v08 | 4.602e-5 | 4.719e-5 | +2.6 % |
| supply current | ff_1v2 | 5.668e-5 | 5.995e-5 | +5.8 % |
| supply current | ff_1v08 | 5.202e-5 | 5.45e-5 | +4.8 % |
| THD at 50 mV, f0 | tt_1v2 | 0.1815 | 0.1445 | -20.4 % **(over 10 %)** |
| THD at 50 mV, f0 | tt_1v08 | 0.1987 | 0.1959 | -1.4 % |
| THD at 50 mV, f0 | ss_1v2 | 0.19 | 0.1959 | +3.1 % |
| THD at 50 mV, f0 | ss_1v08 | 0.212 | 0.3095 | +46.0 % **(over 10 %)** |
| THD at 50 mV, f0 | ff_1v2 | 0.1752 | 0.1454 | -17.0 % **(over 10 %)** |
| THD at 50 mV, f0 | ff_1v08 | 0.189 | 0.1666 | -11.9 % **(over 10 %)** |
| input at 1 % THD | tt_1v2 | 0.27 | 0.1307 | -51.6 % **(over 10 %)** |
| input at 1 % THD | tt_1v08 | 0.2501 | 0.1262 | -49.5 % **(over 10 %)** |
| input at 1 % THD | ss_1v2 | 0.262 | 0.125 | -52.3 % **(over 10 %)** |
| input at 1 % THD | ss_1v08 | 0.2348 | 0.1105 | -53.0 % **(over 10 %)** |
| input at 1 % THD | ff_1v2 | 0.2666 | 0.1349 | -49.4 % **(over 10 %)** |
| input at 1 % THD | ff_1v08 | 0.2567 | 0.133 | -48.2 % **(over 10 %)** |
| dynamic range | tt_1v2 | 56.3 dB | 47.0 dB | -9.26 dB **(over 10 %)** |
| dynamic range | tt_1v08 | 55.4 dB | 46.8 dB | -8.59 dB **(over 10 %)** |
| dynamic range | ss_1v2 | 56.2 dB | 47.5 dB | -8.67 dB **(over 10 %)** |
| dynamic range | ss_1v08 | 55.0 dB | 46.5 dB | -8.43 dB **(over 10 %)** |
| dynamic range | ff_1v2 | 56.1 dB | 46.4 dB | -9.70 dB **(over 10 %)** |
| dynamic range | ff_1v08 | 55.5 dB | 46.3 dB | -9.21 dB **(over 10 %)** |
| figure of merit (DR amplitude) | tt_1v2 | 2.274e-14 | 6.821e-14 | +199.9 % **(over 10 %)** |
| figure of merit (DR amplitude) | tt_1v08 | 2.239e-14 | 6.211e-14 | +177.4 % **(over 10 %)** |
| figure of merit (DR amplitude) | ss_1v2 | 2.451e-14 | 6.852e-14 | +179.5 % **(over 10 %)** |
| figure of merit (DR amplitude) | ss_1v08 | 2.499e-14 | 6.783e-14 | +171.4 % **(over 10 %)** |
| figure of merit (DR amplitude) | ff_1v2 | 2.145e-14 | 6.791e-14 | +216.6 % **(over 10 %)** |
| figure of merit (DR amplitude) | ff_1v08 | 2.042e-14 | 6.098e-14 | +198.6 % **(over 10 %)** |
| oscillates (nominal bias) | tt_1v2 | no | no | agree |
| oscillates (nominal bias) | tt_1v08 | no | no | agree |
| oscillates (nominal bias) | ss_1v2 | no | no | agree |
| oscillates (nominal bias) | ss_1v08 | no | no | agree |
| oscillates (nominal bias) | ff_1v2 | no | no | agree |
| oscillates (nominal bias) | ff_1v08 | no | no | agree |
| f0 at half the bias | tt_1v2 | 1401000.0 | 1459000.0 | +4.2 % |
| f0 at twice the bias | tt_1v2 | 3347000.0 | 3304000.0 | -1.3 % |
| bias for 1.6 MHz (x nominal) | tt_1v2 | 0.6108 | 0.5788 | -5.2 % |
| bias for 3.0 MHz (x nominal) | tt_1v2 | 1.662 | 1.681 | +1.1 % |
| bias for 2.2 MHz (x nominal) | tt_1v2 | 1 | 0.979 | -2.1 % |
| bias for 2.2 MHz (x nominal) | tt_1v08 | 1.133 | 1.132 | -0.1 % |
| bias for 2.2 MHz (x nominal) | ss_1v2 | 1.228 | 1.23 | +0.2 % |
| bias for 2.2 MHz (x nominal) | ss_1v08 | 1.411 | 1.441 | +2.1 % |
| bias for 2.2 MHz (x nominal) | ff_1v2 | 0.8321 | 0.7937 | -4.6 % |
| bias for 2.2 MHz (x nominal) | ff_1v08 | 0.934 | 0.9097 | -2.6 % |
| Q at 2.2 MHz | tt_1v2 | 4 | 3.919 | -2.0 % |
| Q at 2.2 MHz | tt_1v08 | 4.143 | 3.801 | -8.2 % |
| Q at 2.2 MHz | ss_1v2 | 3.977 | 3.545 | -10.9 % **(over 10 %)** |
| Q at 2.2 MHz | ss_1v08 | 4.114 | 3.332 | -19.0 % **(over 10 %)** |
| Q at 2.2 MHz | ff_1v2 | 4.125 | 4.454 | +8.0 % |
| Q at 2.2 MHz | ff_1v08 | 4.254 | 4.317 | +1.5 % |
| supply at 2.2 MHz | tt_1v2 | 5.439e-5 | 5.593e-5 | +2.8 % |
| supply at 2.2 MHz | tt_1v08 | 5.611e-5 | 5.686e-5 | +1.3 % |
| supply at 2.2 MHz | ss_1v2 | 6.258e-5 | 6.259e-5 | +0.0 % |
| supply at 2.2 MHz | ss_1v08 | 6.493e-5 | 6.383e-5 | -1.7 % |
| supply at 2.2 MHz | ff_1v2 | 4.716e-5 | 4.958e-5 | +5.1 % |
| supply at 2.2 MHz | ff_1v08 | 4.859e-5 | 5.039e-5 | +3.7 % |
| MC sigma of f0 | ss_1v08 | 0.02387 | 0.03089 | +29.4 % **(over 10 %)** |
| MC sigma of Q | ss_1v08 | 0.06199 | 0.06491 | +4.7 % |
| MC yield, trimmed | ss_1v08 | 1 | 1 | +3.31e-10 |
| MC yield, nominal bias | ss_1v08 | 0.03706 | 0.05 | +0.0129 |

Where the model misses by more than 10 % (blocks/filter_base/model.tsv):

- **output noise, -3 dB band**: 7 to 13 % above the model (make, run/filter_base/filt_ac: the band's integral on a linear grid with the band's edges as its ends; on 100 points a decade it read 3-4 % lower, which hid part of this), over 10 % at tt_1v08, ss_1v2 and ss_1v08. G1 and G2 give 82 % of the output noise power at f0 (ngspice .noise by device, tt_1v2); the filter's bias mirror, which the model leaves out, adds 0.9 % (the same netlist with ideal reference currents: 353.3 against 356.3 uV, tt_1v2). Both were one-off runs, not re-run by the flow. The rest sits in the cells themselves. The model takes each cell's noise from its own bench, where the outputs are held and the reference is ideal, as one flat input-referred density at 2.2 MHz; nothing here has located it further
- **THD at 50 mV, f0**: The model draws each cell as a cubic (HD2, HD3) fitted to its 100 mV waveforms on the cell's bench after 11 periods. In the filter the THD is mostly HD2 (tt_1v2 at 50 mV: HD2 0.14 %, HD3 0.02 %, HD4-9 together 0.04 %, a one-off reading), and in steady state it grows faster than the input: x2.3 from 50 to 100 mV and x14 from 100 to 200 mV at tt_1v2 (make, run/filter_base/filt_thd), where a cubic's HD2 grows only as the input. So at 50 mV the THD row lands 12-20 % under the model at tt_1v2, ff_1v2 and ff_1v08, within 3 % at tt_1v08 and ss_1v2, and 46 % over it at ss_1v08 (0.31 % against 0.21 %), where the cells at an eighth of the bias are weakest. The orders above three are the class-AB cores' exponential law in weak inversion and their quasi-floating gates, whose DC follows the amplitude over hundreds of periods (cells/gm/README.md); the fit leaves them out
- **input at 1 % THD**: As thd: the model's HD2 grows as the input and reaches 1 % at 235-270 mV. In steady state the filter's THD grows x14 from 100 to 200 mV, so 1 % comes at 110-135 mV (48-53 % under the model; make, run/filter_base/filt_thd). ss_1v08 is the lowest
- **dynamic range**: Follows v1pct and the noise (7-13 % above the model), and the dynamic range is now taken at the measured output there (0.86-0.89 of the input at the 1 % point, against the small-signal gain of 1.03-1.19 the model uses): 8.4-9.7 dB under the model
- **figure of merit (DR amplitude)**: Follows dr: P/(N f0 DR) rises 171-217 % for a DR 8.4-9.7 dB lower. Supply (+3-6 %) and f0 (0-2 %) add little
- **Q at 2.2 MHz**: At the bias that brings f0 back to 2.2 MHz, the model scales every cell's G alike. The transistor filter's Q falls as the bias rises: 4.6 at 0.4x, 3.9 at 1x and 3.2 at 3x on the tuning sweep at tt_1v2. Gi and Gq at an eighth of the bias sit deeper in weak inversion than G1 and G2, so their G follows the current more closely and G/Gq, which sets Q, shrinks. The slow corners need the most trim (1.23x at ss_1v2, 1.44x at ss_1v08), and there Q is 11 % and 19 % under the model (3.55 and 3.33 against 3.98 and 4.11)
- **MC sigma of f0**: The measured f0 spread is at the nominal bias, as the binding row reads it: 3.09 % (40 runs, make, run/filter_base/filt_mc; make test's 10 runs read 1.58 % against a model of 1.97 % from the cell's 10-run Monte Carlo, a sample's spread as for mc_sq); the model predicts the spread at the trimmed bias, 2.39 %, and the same runs at the trimmed bias spread 2.75 % (mc_runs.dat's f0t column). At the nominal bias the cells at ss 1.08 V run at less current, deeper in weak inversion, where the devices' threshold mismatch moves G more. The model draws each cell's G spread from the cell's own Monte Carlo, whose reference current is ideal (gm_mc), together with the kit's MIM mismatch. In the filter each cell's reference is also a copy of the block's mirror (eight PMOS units of 1u x 10u for G1 and G2, one for Gi and Gq, in weak inversion), and that copy's mismatch adds to every cell's G. The model leaves it out; it was not run apart here
- **MC sigma of Q**: within 10 % in this Monte Carlo's runs; with other runs: A spread from a sample: the model's comes from the cell's own Monte Carlo (gm_mc) and the filter's from its own runs, and a sigma from n runs is uncertain by about 1/sqrt(2(n - 1)) each, 24 % at 10 runs. make test's 10 runs read the Q spread 14 % over the model (5.86 % against 5.12 %, the model from the same 10-run cell Monte Carlo); make's 40 runs read it 5 % over (6.49 % against 6.20 %). Both are at the nominal bias, where the binding row reads the yield

The model from run/m1_base/hand/<corner>/meas.txt and run/m1_base/design/<corner>/design.txt (`make milestone`); the transistors from run/filter_base/filt_ac/<corner>/meas.txt (f0 / Q / peak gain / lower -3 dB edge / upper -3 dB edge / output noise over the -3 dB band / supply current); run/filter_base/filt_thd/<corner>/meas.txt (THD at 50 mV, f0 / input at 1 % THD / dynamic range / figure of merit (DR amplitude)); run/filter_base/filt_osc/<corner>/osc.dat (oscillates (nominal bias)); run/filter_base/filt_tune/<corner>/tune.dat (f0 at half the bias / f0 at twice the bias); run/filter_base/filt_tune/<corner>/meas.txt (bias for 1.6 MHz (x nominal) / bias for 3.0 MHz (x nominal) / bias for 2.2 MHz (x nominal) / Q at 2.2 MHz / supply at 2.2 MHz); run/filter_base/filt_mc/mc/meas.txt (MC sigma of f0 / MC sigma of Q / MC yield, trimmed / MC yield, nominal bias) (`make filters`, `make mc`).

## Area

Not laid out yet. Pre-layout estimate: 0.05174 mm2 (4 gm cells at 0.01176 mm2, the cell as the integ layout draws it, and 0.004704 mm2 of cap_cmim units with their spacing) against the specification's <= 0.04 mm2. Computed here from run/m1_base/design/tt_1v2/design.txt (the cell's area, `make milestone`) and the block's netlist run/netlist/filter_base.spice (`make netlist`).

## Unmet rows and parts of this block

Its gating rows not met (spec/unmet.tsv) and its parts not built (spec/parts.tsv), as `make check` prints them.

- base_area : not laid out yet: the one layout drawn is the integrator's (blocks/integ). Pre-layout estimate 0.052 mm2 against the specification's 0.04 mm2 (flow/filtdoc.tcl: its 4 gm cells as the integ layout draws the cell, 0.0118 mm2 each, and its 24 cap_cmim units of 12u with 2 um spacing; docs/filter_base_datasheet.md, make datasheet); the 4 cells alone take 0.047 mm2, so the cell's own layout must shrink
- base_mc_yield : measured at the nominal reference current: 0.05, 2 of 40 runs within f0 1.87-2.53 MHz (2.2 MHz +/-15 %; make, run/filter_base/filt_mc/mc), their f0 1.66-1.89 MHz; 0 of the 10 runs make test draws (1.71-1.79 MHz); Q 3.17-4.22 and no run growing. Cause: at ss 1.08 V the block's f0 sits at 1.77 MHz (-19.5 %) with no mismatch, as base_fmax_tune, and mismatch spreads it by 3.1 % sigma. About the corner's own f0 the yield is 1, and at the trimmed bias 1 (the printed rows base_mc_own, base_mc_trim); the cause to remove is the cell's bias following the supply
- base_fmax_tune : measured at ss_1v08: 1.77 MHz within the supply and headroom limits (make, run/filter_base/filt_tune/ss_1v08); 3.28-4.66 MHz at the other five corners. Cause: the cell's bias follows the supply (its first mirror copy MB1 sits a PMOS Vsg below VDD), so at ss 1.08 V f0 starts 20 % low and the bias that would raise it takes the cell below its 30 mV headroom row (2.2 MHz needs 1.44x the nominal current and leaves 18 mV); the cause to remove is the cell's bias following the supply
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
