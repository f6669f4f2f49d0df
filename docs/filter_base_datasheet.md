# filter_base: the two-integrator gm-C biquad (the baseline): datasheet

Made by `make datasheet` (flow/filtdoc.tcl) from run/. Bias as the hand sizing picked it: 500 nA into the reference pin iref; the inputs at VDD/2.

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

| row | figure | corners run | min | typ | max | limit | brief | result |
|---|---|---|---|---|---|---|---|---|
| base_f0 | f0 | 1 of 1 | 2.228 MHz (tt_1v2) | 2.228 MHz | 2.228 MHz (tt_1v2) | 1.98 MHz .. 2.42 MHz | 2.2 MHz +/-10% | pass |
| base_fmin_tune | tuning low end | 1 of 1 | 1.264 MHz (tt_1v2) | 1.264 MHz | 1.264 MHz (tt_1v2) | <= 1.6 MHz | <= 1.6 MHz | pass |
| base_fmax_tune | tuning high end | 1 of 1 | 4.114 MHz (tt_1v2) | 4.114 MHz | 4.114 MHz (tt_1v2) | >= 3 MHz | >= 3.0 MHz | pass |
| base_Q | Q | 1 of 1 | 3.903 (tt_1v2) | 3.903 | 3.903 (tt_1v2) | 3.2 .. 4.8 | 4 +/-20% | pass |
| base_idd | supply current | 3 of 3 | 52.81 uA (ss_1v2) | 56.91 uA | 59.95 uA (ff_1v2) | <= 200 uA | <= 200 uA | pass |
| base_thd | THD, 50 mV pk diff at f0 | 6 of 6 | 0.1412 % (tt_1v2) | 0.1412 % | 0.2927 % (ss_1v08) | <= 1 % | <= 1 % | pass |
| base_mc_yield | MC yield ss 1.08 V (f0 +/-15% of the corner's trimmed f0, 2<=Q<=8) | 1 of 1 | 1 (mc) | - | 1 (mc) | >= 0.95 | >= 95 % | pass |
| base_mc_osc | MC runs oscillating | 1 of 1 | 0 (mc) | - | 0 (mc) | == 0 | == 0 | pass |
| base_area | area | 0 of 1 | - | - | - | <= 0.08 mm2 | <= 0.04 mm2 | not measured |
| base_f0_c | f0 (peak of \|H\|), every corner | 6 of 6 | 1.772 MHz (ss_1v08) | 2.228 MHz | 2.525 MHz (ff_1v2) | - | - | printed |
| base_Q_c | Q (f0 over the -3 dB band), every corner | 6 of 6 | 3.643 (ss_1v08) | 3.903 | 4.258 (ff_1v2) | - | - | printed |
| base_gain | peak gain \|V(out)/V(in)\| | 6 of 6 | 1.03 (ss_1v08) | 1.119 | 1.194 (ff_1v2) | - | - | printed |
| base_flo | lower -3 dB edge | 6 of 6 | 1.545 MHz (ss_1v08) | 1.961 MHz | 2.246 MHz (ff_1v2) | - | - | printed |
| base_fhi | upper -3 dB edge | 6 of 6 | 2.032 MHz (ss_1v08) | 2.532 MHz | 2.839 MHz (ff_1v2) | - | - | printed |
| base_idd_1v08 | supply current at 1.08 V, reference included | 3 of 3 | 47.19 uA (ss_1v08) | - | 54.5 uA (ff_1v08) | - | - | printed |
| base_ivcm | current the block draws from its vcm pin | 6 of 6 | -181.5 nA (ff_1v2) | 11.98 nA | 310.4 nA (ss_1v08) | - | - | printed |
| base_dc_off | largest \|V(node) - V(vcm)\| over the filter's nodes at the operating point | 6 of 6 | 74.26 uV (ff_1v08) | 307 uV | 1.329 mV (ss_1v08) | -20 mV .. 20 mV | - | pass |
| base_rdc | largest DC resistance from a filter node to ground | 6 of 6 | 2.095 kOhm (ff_1v2) | 2.244 kOhm | 2.647 kOhm (ss_1v08) | <= 100 kOhm | - | pass |
| base_vnoise_c | integrated output noise over the -3 dB band, every corner | 6 of 6 | 317.5 uV (ss_1v08) | 356.3 uV | 391.5 uV (ff_1v2) | - | - | printed |
| base_vnoise_in | integrated input-referred noise over the -3 dB band | 6 of 6 | 337.2 uV (ss_1v2) | 360 uV | 376.2 uV (ff_1v08) | - | - | printed |
| base_psrr_c | PSRR at 1 MHz, every corner | 6 of 6 | 11.55 dB (ff_1v08) | 12.73 dB | 12.99 dB (ss_1v2) | - | - | printed |
| base_tune_rev | bias sweep 0.4x-3x: steps where f0 does not rise | 6 of 6 | 0 (tt_1v2) | 0 | 0 (ff_1v08) | <= 0 | - | pass |
| base_fmin_c | lowest f0 of the sweep within the supply and headroom limits, every corner | 6 of 6 | 989 kHz (ss_1v08) | 1.264 MHz | 1.429 MHz (ff_1v2) | - | - | printed |
| base_fmax_c | highest f0 of the sweep within the supply and headroom limits, every corner | 6 of 6 | 1.772 MHz (ss_1v08) | 4.114 MHz | 4.657 MHz (ff_1v2) | - | - | printed |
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
| base_thd25 | THD at 25 mV pk diff, f0 | 6 of 6 | 0.07487 % (ff_1v2) | 0.07564 % | 0.1446 % (ss_1v08) | - | - | printed |
| base_thd100 | THD at 100 mV pk diff, f0 | 6 of 6 | 0.3351 % (tt_1v2) | 0.3351 % | 0.7905 % (ss_1v08) | - | - | printed |
| base_thd200 | THD at 200 mV pk diff, f0 | 6 of 6 | 1.087 % (ff_1v2) | 1.391 % | 2.216 % (ss_1v08) | - | - | printed |
| base_thd400 | THD at 400 mV pk diff, f0 | 6 of 6 | 4.599 % (tt_1v2) | 4.599 % | 5.388 % (ss_1v08) | - | - | printed |
| base_gain_vrow | \|V(out)/V(in)\| of the fundamentals at 50 mV | 6 of 6 | 1.007 (ss_1v08) | 1.104 | 1.171 (ff_1v2) | - | - | printed |
| base_v1pct | peak differential input at 1 % THD of V(out), f0 | 6 of 6 | 117.1 mV (ss_1v08) | 170.3 mV | 190.4 mV (ff_1v2) | - | - | printed |
| base_dr | dynamic range: the 1 % THD output (rms) over the output noise of the -3 dB band | 6 of 6 | 48.59 dB (ss_1v08) | 51.55 dB | 52.27 dB (ff_1v2) | - | - | printed |
| base_fom_amp | figure of merit P/(N f0 DR), N = 2, DR as an amplitude ratio | 6 of 6 | 34.7 fJ (ff_1v2) | 40.54 fJ | 53.52 fJ (ss_1v08) | - | - | printed |
| base_fom_pow | figure of merit P/(N f0 DR), N = 2, DR as a power ratio | 6 of 6 | 84.53 aJ (ff_1v2) | 107.2 aJ | 199.1 aJ (ss_1v08) | - | - | printed |
| base_thd_s | THD at 50 mV, f0, after the cells' gates settle under the signal (burst) | 6 of 6 | 0.1429 % (ff_1v2) | 0.1491 % | 0.3132 % (ss_1v08) | - | - | printed |
| base_f0_s | f0 after the 50 mV burst (the ring after it) | 6 of 6 | 1.8 MHz (ss_1v08) | 2.282 MHz | 2.596 MHz (ff_1v2) | - | - | printed |
| base_f0_shift | f0 after the 50 mV burst over the small-signal f0, both by the ring | 6 of 6 | 1.87 % (ss_1v08) | 2.57 % | 3.263 % (ff_1v08) | -5 % .. 5 % | - | pass |
| base_osc | kicked ring growing at the nominal bias and both tuning ends (0.4x, 3x) | 6 of 6 | 0 (tt_1v2) | 0 | 0 (ff_1v08) | <= 0 | - | pass |
| base_ring_db | kicked ring, late over early rms, the worst of the three biases | 6 of 6 | -49.36 dB (ss_1v08) | -44.78 dB | -29.68 dB (ss_1v2) | - | - | printed |
| base_mc_untrim | MC yield ss 1.08 V untrimmed: f0 within +/-15% of the table's f0 at the nominal bias, 2<=Q<=8, none growing | 1 of 1 | 0.05 (mc) | - | 0.05 (mc) | - | - | printed |
| base_mc_f0_sigma | MC sigma/mean of f0 (trimmed bias) | 1 of 1 | 0.0275 (mc) | - | 0.0275 (mc) | - | - | printed |
| base_mc_q_sigma | MC sigma/mean of Q (trimmed bias) | 1 of 1 | 0.05692 (mc) | - | 0.05692 (mc) | - | - | printed |
| base_mc_q_min | MC smallest Q | 1 of 1 | 2.955 (mc) | - | 2.955 (mc) | - | - | printed |
| base_mc_q_max | MC largest Q | 1 of 1 | 3.774 (mc) | - | 3.774 (mc) | - | - | printed |
| base_mc_dc_off | MC largest \|V(node) - V(vcm)\| over the filter's nodes | 1 of 1 | 12.49 mV (mc) | - | 12.49 mV (mc) | -20 mV .. 20 mV | - | pass |
| base_mc_runs | Monte Carlo runs | 1 of 1 | 40 (mc) | - | 40 (mc) | - | - | printed |
| base_vnoise | integrated output noise over passband | 1 of 1 | 356.3 uV (tt_1v2) | 356.3 uV | 356.3 uV (tt_1v2) | - | - | printed |
| base_psrr | PSRR at 1 MHz | 1 of 1 | 12.73 dB (tt_1v2) | 12.73 dB | 12.73 dB (tt_1v2) | - | - | printed |

## Response

![|H| at every corner run, nominal bias; dashed: the f0 row's window](filter_base_resp.png)

| corner | f0 | Q | peak gain | -3 dB band | supply | output noise | PSRR 1 MHz |
|---|---|---|---|---|---|---|---|
| tt_1v2 | 2.228 MHz | 3.9 | 1.12 | 1.961 MHz .. 2.532 MHz | 56.91 uA | 356.3 uV | 12.7 dB |
| tt_1v08 | 2.043 MHz | 3.89 | 1.09 | 1.797 MHz .. 2.322 MHz | 51.32 uA | 353.3 uV | 12.0 dB |
| ss_1v2 | 1.948 MHz | 3.68 | 1.07 | 1.702 MHz .. 2.231 MHz | 52.81 uA | 322.4 uV | 13.0 dB |
| ss_1v08 | 1.772 MHz | 3.64 | 1.03 | 1.545 MHz .. 2.032 MHz | 47.19 uA | 317.5 uV | 12.0 dB |
| ff_1v2 | 2.525 MHz | 4.26 | 1.19 | 2.246 MHz .. 2.839 MHz | 59.95 uA | 391.5 uV | 12.2 dB |
| ff_1v08 | 2.33 MHz | 4.24 | 1.16 | 2.072 MHz .. 2.621 MHz | 54.5 uA | 388.1 uV | 11.5 dB |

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

## Distortion and dynamic range

![THD of V(out) against the input at f0, every corner run; dotted: 1 %](filter_base_thd.png)

![The harmonics 2..9 at the THD row's amplitude, tt_1v2 (ngspice fourier of the last period)](filter_base_spectrum.png)

| corner | THD at 50.0 mV | input at 1 % THD | DR | FOM (DR amplitude) | FOM (DR power) | THD after the burst | f0 after the burst | f0 shift |
|---|---|---|---|---|---|---|---|---|
| tt_1v2 | 0.141 % | 170.3 mV | 51.6 dB | 40.54 fJ | 107.2 aJ | 0.149 % | 2.282 MHz | +2.57 % |
| tt_1v08 | 0.182 % | 146.8 mV | 50.1 dB | 42.41 fJ | 132.6 aJ | 0.195 % | 2.09 MHz | +2.24 % |
| ss_1v2 | 0.177 % | 148.2 mV | 50.8 dB | 46.88 fJ | 135.2 aJ | 0.197 % | 1.986 MHz | +1.99 % |
| ss_1v08 | 0.293 % | 117.1 mV | 48.6 dB | 53.52 fJ | 199.1 aJ | 0.313 % | 1.8 MHz | +1.87 % |
| ff_1v2 | 0.146 % | 190.4 mV | 52.3 dB | 34.7 fJ | 84.53 aJ | 0.143 % | 2.596 MHz | +3.13 % |
| ff_1v08 | 0.163 % | 160.8 mV | 50.6 dB | 37.07 fJ | 108.8 aJ | 0.159 % | 2.394 MHz | +3.26 % |

DR: the output at 1 % THD (rms) over the output noise of the -3 dB band. FOM = P/(N f0 DR) with P = VDD x supply, N = 2: once with DR as an amplitude ratio (the convention of docs/milestone1.md's anchors), once as a power ratio. The burst: 400 periods of the THD row's sine at f0, after which the cells' quasi-floating gates have followed the amplitude; f0 after it from the filter's own ring.

## Noise

![Output noise density at every corner run](filter_base_noise.png)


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

## Monte Carlo

Mismatch at ss_1v08: 40 runs at ss_1v08, bias 1.441 x nominal (no-mismatch f0 2.2e+06 Hz there); seeds 1..40. Yield (f0 within +/-15 % of that f0, 2 <= Q <= 8, none growing): **1**; untrimmed (nominal bias, about the table's f0): 0.05; growing: 0; f0 sigma 2.75 %, Q sigma 5.69 %, Q 2.96 .. 3.77; largest node offset 12.49 mV.

![Monte Carlo histograms of f0 and Q at the trimmed bias](filter_base_mc.png)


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
| output noise, -3 dB band | tt_1v2 | 0.0003268 | 0.0003563 | +9.0 % |
| output noise, -3 dB band | tt_1v08 | 0.0003187 | 0.0003533 | +10.9 % **(over 10 %)** |
| output noise, -3 dB band | ss_1v2 | 0.0002963 | 0.0003224 | +8.8 % |
| output noise, -3 dB band | ss_1v08 | 0.0002882 | 0.0003175 | +10.1 % **(over 10 %)** |
| output noise, -3 dB band | ff_1v2 | 0.0003693 | 0.0003915 | +6.0 % |
| output noise, -3 dB band | ff_1v08 | 0.0003589 | 0.0003881 | +8.1 % |
| supply current | tt_1v2 | 5.439e-5 | 5.691e-5 | +4.6 % |
| supply current | tt_1v08 | 4.952e-5 | 5.132e-5 | +3.6 % |
| supply current | ss_1v2 | 5.096e-5 | 5.281e-5 | +3.6 % |
| supply current | ss_1v08 | 4.602e-5 | 4.719e-5 | +2.6 % |
| supply current | ff_1v2 | 5.668e-5 | 5.995e-5 | +5.8 % |
| supply current | ff_1v08 | 5.202e-5 | 5.45e-5 | +4.8 % |
| THD at 50 mV, f0 | tt_1v2 | 0.1815 | 0.1412 | -22.2 % **(over 10 %)** |
| THD at 50 mV, f0 | tt_1v08 | 0.1987 | 0.1817 | -8.6 % |
| THD at 50 mV, f0 | ss_1v2 | 0.19 | 0.1768 | -6.9 % |
| THD at 50 mV, f0 | ss_1v08 | 0.212 | 0.2927 | +38.1 % **(over 10 %)** |
| THD at 50 mV, f0 | ff_1v2 | 0.1752 | 0.1458 | -16.8 % **(over 10 %)** |
| THD at 50 mV, f0 | ff_1v08 | 0.189 | 0.1627 | -13.9 % **(over 10 %)** |
| input at 1 % THD | tt_1v2 | 0.27 | 0.1703 | -36.9 % **(over 10 %)** |
| input at 1 % THD | tt_1v08 | 0.2501 | 0.1468 | -41.3 % **(over 10 %)** |
| input at 1 % THD | ss_1v2 | 0.262 | 0.1482 | -43.4 % **(over 10 %)** |
| input at 1 % THD | ss_1v08 | 0.2348 | 0.1171 | -50.1 % **(over 10 %)** |
| input at 1 % THD | ff_1v2 | 0.2666 | 0.1904 | -28.6 % **(over 10 %)** |
| input at 1 % THD | ff_1v08 | 0.2567 | 0.1608 | -37.4 % **(over 10 %)** |
| dynamic range | tt_1v2 | 56.3 dB | 51.6 dB | -4.74 dB **(over 10 %)** |
| dynamic range | tt_1v08 | 55.4 dB | 50.1 dB | -5.28 dB **(over 10 %)** |
| dynamic range | ss_1v2 | 56.2 dB | 50.8 dB | -5.37 dB **(over 10 %)** |
| dynamic range | ss_1v08 | 55.0 dB | 48.6 dB | -6.37 dB **(over 10 %)** |
| dynamic range | ff_1v2 | 56.1 dB | 52.3 dB | -3.87 dB **(over 10 %)** |
| dynamic range | ff_1v08 | 55.5 dB | 50.6 dB | -4.89 dB **(over 10 %)** |
| figure of merit (DR amplitude) | tt_1v2 | 2.274e-14 | 4.054e-14 | +78.3 % **(over 10 %)** |
| figure of merit (DR amplitude) | tt_1v08 | 2.239e-14 | 4.241e-14 | +89.5 % **(over 10 %)** |
| figure of merit (DR amplitude) | ss_1v2 | 2.451e-14 | 4.688e-14 | +91.3 % **(over 10 %)** |
| figure of merit (DR amplitude) | ss_1v08 | 2.499e-14 | 5.352e-14 | +114.1 % **(over 10 %)** |
| figure of merit (DR amplitude) | ff_1v2 | 2.145e-14 | 3.47e-14 | +61.8 % **(over 10 %)** |
| figure of merit (DR amplitude) | ff_1v08 | 2.042e-14 | 3.707e-14 | +81.5 % **(over 10 %)** |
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
| MC sigma of f0 | ss_1v08 | 0.02387 | 0.0275 | +15.2 % **(over 10 %)** |
| MC sigma of Q | ss_1v08 | 0.06199 | 0.05692 | -8.2 % |
| MC yield, trimmed | ss_1v08 | 1 | 1 | +3.31e-10 |
| MC yield, untrimmed | ss_1v08 | 0.03706 | 0.05 | +0.0129 |

Where the model misses by more than 10 % (blocks/filter_base/model.tsv):

- **output noise, -3 dB band**: 6 to 11 % above the model, just past 10 % at tt_1v08 and ss_1v08. G1 and G2 give 82 % of the output noise power at f0 (ngspice .noise by device, tt_1v2); the filter's bias mirror, which the model leaves out, adds 0.9 % (the same netlist with ideal reference currents: 353.3 against 356.3 uV, tt_1v2). Both were one-off runs, not re-run by the flow. The rest sits in the cells themselves. The model takes each cell's noise from its own bench, where the outputs are held and the reference is ideal, as one flat input-referred density at 2.2 MHz; nothing here has located it further
- **THD at 50 mV, f0**: The model draws each cell as a cubic (HD2, HD3) fitted to its 100 mV waveforms on the cell's bench. In the filter the THD is mostly HD2 (tt_1v2 at 50 mV: HD2 0.14 %, HD3 0.02 %, HD4-9 together 0.04 %), and it grows faster than the input: x2.4 from 50 to 100 mV and x4.1 from 100 to 200 mV, where a cubic's HD2 grows only as the input. So at 50 mV the THD lands 14-22 % under the model at five corners and 38 % over it at ss_1v08 (0.29 % against 0.21 %), where the cells at an eighth of the bias are weakest. The orders above three are the class-AB cores' exponential law in weak inversion and their quasi-floating gates, whose DC follows the amplitude (cells/gm/README.md); the fit leaves them out
- **input at 1 % THD**: As thd: the model's HD2 grows as the input and reaches 1 % at 235-270 mV. The filter's THD grows x4 per doubling above 100 mV, so 1 % comes at 117-190 mV (29-50 % under the model). ss_1v08 is the lowest
- **dynamic range**: Follows v1pct (the output at 1 % THD) and the noise (6-11 % above): 3.9-6.4 dB under the model
- **figure of merit (DR amplitude)**: Follows dr: P/(N f0 DR) rises 62-114 % for a DR 3.9-6.4 dB lower. Supply (+3-6 %) and f0 (0-2 %) add little
- **Q at 2.2 MHz**: At the bias that brings f0 back to 2.2 MHz, the model scales every cell's G alike. The transistor filter's Q falls as the bias rises: 4.6 at 0.4x, 3.9 at 1x and 3.2 at 3x on the tuning sweep at tt_1v2. Gi and Gq at an eighth of the bias sit deeper in weak inversion than G1 and G2, so their G follows the current more closely and G/Gq, which sets Q, shrinks. The slow corners need the most trim (1.23x at ss_1v2, 1.44x at ss_1v08), and there Q is 11 % and 19 % under the model (3.55 and 3.33 against 3.98 and 4.11)
- **MC sigma of f0**: The trimmed f0 spread is 2.75 % against the 2.39 % predicted. The model draws each cell's G spread from the cell's own Monte Carlo, whose reference current is ideal (gm_mc), together with the kit's MIM mismatch. In the filter each cell's reference is also a copy of the block's mirror (eight PMOS units of 1u x 10u for G1 and G2, one for Gi and Gq, in weak inversion), and that copy's mismatch adds to every cell's G. The model leaves it out; it was not run apart here

## Area

Not laid out yet. Pre-layout estimate: 0.05174 mm2 (4 gm cells at 0.01176 mm2, the cell as the integ layout draws it, and 0.004704 mm2 of cap_cmim units with their spacing) against the table's 0.08 mm2 (the brief's <= 0.04 mm2).

## Unmet rows of this block

- base_area : issue 13: filter_base has no layout yet (issue 16). Pre-layout estimate 0.052 mm2 (flow/filtdoc.tcl: its 4 gm cells as the integ layout draws the cell, 0.0118 mm2 each, and its 24 cap_cmim units of 12u with 2 um spacing), printed beside the row in docs/filter_base_datasheet.md and docs/ranking.md
