# Ranking: the four filters on one table

Made by `make` (flow/filtdoc.tcl) from run/ and spec/. Rows: the brief's (binding), then its stretch rows, then the rows the issues added; a cell is the decisive value over the corners the row names (the one farthest past, or nearest to, its limit, with its corner), a printed row its range. A filter without runs is "not built"; "-": the filter has no such row. The winner of a row is the passing filter with the most margin (gated rows only).

| row | kind | figure | brief | baseline | A | B | C | winner |
|---|---|---|---|---|---|---|---|---|
| f0 | binding | f0 | 2.2 MHz +/-10% | 2.228 MHz pass | not built | not built | not built | baseline |
| fmin_tune | binding | tuning low end | <= 1.6 MHz | 1.264 MHz pass | not built | not built | not built | baseline |
| fmax_tune | binding | tuning high end | >= 3.0 MHz | 4.114 MHz pass | not built | not built | not built | baseline |
| Q | binding | Q | 4 +/-20% | 3.903 pass | not built | not built | not built | baseline |
| idd | binding | supply current | <= 200 uA | 59.95 uA (ff_1v2) pass | not built | not built | not built | baseline |
| thd | binding | THD, 50 mV pk diff at f0 | <= 1 % | 0.2927 % (ss_1v08) pass | not built | not built | not built | baseline |
| mc_yield | binding | MC yield ss 1.08 V (f0 +/-15% of the corner's trimmed f0, 2<=Q<=8) | >= 95 % | 1 pass | not built | not built | not built | baseline |
| mc_osc | binding | MC runs oscillating | == 0 | 0 pass | not built | not built | not built | baseline |
| area | binding | area | <= 0.04 mm2 | not laid out (estimate 0.05174 mm2) unmet | not built | not built | not built | - |
| vnoise | stretch | integrated output noise over passband | - | 356.3 uV | not built | not built | not built | - |
| psrr | stretch | PSRR at 1 MHz | - | 12.73 dB | not built | not built | not built | - |
| f0_c | issue | f0 (peak of \|H\|), every corner | - | 1.772 MHz .. 2.525 MHz | - | - | - | - |
| Q_c | issue | Q (f0 over the -3 dB band), every corner | - | 3.643 .. 4.258 | - | - | - | - |
| gain | issue | peak gain \|V(out)/V(in)\| | - | 1.03 .. 1.194 | - | - | - | - |
| flo | issue | lower -3 dB edge | - | 1.545 MHz .. 2.246 MHz | - | - | - | - |
| fhi | issue | upper -3 dB edge | - | 2.032 MHz .. 2.839 MHz | - | - | - | - |
| idd_1v08 | issue | supply current at 1.08 V, reference included | - | 47.19 uA .. 54.5 uA | - | - | - | - |
| ivcm | issue | current the block draws from its vcm pin | - | -181.5 nA .. 310.4 nA | - | - | - | - |
| dc_off | issue | largest \|V(node) - V(vcm)\| over the filter's nodes at the operating point | - | 1.329 mV (ss_1v08) pass | - | - | - | baseline |
| rdc | issue | largest DC resistance from a filter node to ground | - | 2.647 kOhm (ss_1v08) pass | - | - | - | baseline |
| vnoise_c | issue | integrated output noise over the -3 dB band, every corner | - | 317.5 uV .. 391.5 uV | - | - | - | - |
| vnoise_in | issue | integrated input-referred noise over the -3 dB band | - | 337.2 uV .. 376.2 uV | - | - | - | - |
| psrr_c | issue | PSRR at 1 MHz, every corner | - | 11.55 dB .. 12.99 dB | - | - | - | - |
| tune_rev | issue | bias sweep 0.4x-3x: steps where f0 does not rise | - | 0 (tt_1v2) pass | - | - | - | baseline |
| fmin_c | issue | lowest f0 of the sweep within the supply and headroom limits, every corner | - | 989 kHz .. 1.429 MHz | - | - | - | - |
| fmax_c | issue | highest f0 of the sweep within the supply and headroom limits, every corner | - | 1.772 MHz .. 4.657 MHz | - | - | - | - |
| iref_16 | issue | reference current for f0 = 1.6 MHz | - | 238 nA .. 423.2 nA | - | - | - | - |
| f_16 | issue | f0 reached by that search (1.6 MHz) | - | 1.6 MHz .. 1.6 MHz | - | - | - | - |
| q_16 | issue | Q at f0 = 1.6 MHz | - | 3.768 .. 4.847 | - | - | - | - |
| idd_16 | issue | supply current at f0 = 1.6 MHz | - | 32.57 uA .. 41.12 uA | - | - | - | - |
| hr_16 | issue | smallest Vds - vdss at f0 = 1.6 MHz (dummies, pseudo-resistors and diode-connected devices left out) | - | 41.67 mV .. 105.7 mV | - | - | - | - |
| ok_16 | issue | 1.6 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | - | 1 .. 1 | - | - | - | - |
| iref_22 | issue | reference current for f0 = 2.2 MHz | - | 396.8 nA .. 720.3 nA | - | - | - | - |
| f_22 | issue | f0 reached by that search (2.2 MHz) | - | 2.2 MHz .. 2.2 MHz | - | - | - | - |
| q_22 | issue | Q at f0 = 2.2 MHz | - | 3.332 .. 4.454 | - | - | - | - |
| idd_22 | issue | supply current at f0 = 2.2 MHz | - | 49.58 uA .. 63.83 uA | - | - | - | - |
| hr_22 | issue | smallest Vds - vdss at f0 = 2.2 MHz (dummies, pseudo-resistors and diode-connected devices left out) | - | 18.08 mV .. 115.6 mV | - | - | - | - |
| ok_22 | issue | 2.2 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | - | 0 .. 1 | - | - | - | - |
| iref_30 | issue | reference current for f0 = 3.0 MHz | - | 673.4 nA .. 1.284 uA | - | - | - | - |
| f_30 | issue | f0 reached by that search (3.0 MHz) | - | 3 MHz .. 3 MHz | - | - | - | - |
| q_30 | issue | Q at f0 = 3.0 MHz | - | 2.537 .. 4.006 | - | - | - | - |
| idd_30 | issue | supply current at f0 = 3.0 MHz | - | 76.57 uA .. 101.3 uA | - | - | - | - |
| hr_30 | issue | smallest Vds - vdss at f0 = 3.0 MHz (dummies, pseudo-resistors and diode-connected devices left out) | - | -35.92 mV .. 113.3 mV | - | - | - | - |
| ok_30 | issue | 3.0 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | - | 0 .. 1 | - | - | - | - |
| thd25 | issue | THD at 25 mV pk diff, f0 | - | 0.07487 % .. 0.1446 % | - | - | - | - |
| thd100 | issue | THD at 100 mV pk diff, f0 | - | 0.3351 % .. 0.7905 % | - | - | - | - |
| thd200 | issue | THD at 200 mV pk diff, f0 | - | 1.087 % .. 2.216 % | - | - | - | - |
| thd400 | issue | THD at 400 mV pk diff, f0 | - | 4.599 % .. 5.388 % | - | - | - | - |
| gain_vrow | issue | \|V(out)/V(in)\| of the fundamentals at 50 mV | - | 1.007 .. 1.171 | - | - | - | - |
| v1pct | issue | peak differential input at 1 % THD of V(out), f0 | - | 117.1 mV .. 190.4 mV | - | - | - | - |
| dr | issue | dynamic range: the 1 % THD output (rms) over the output noise of the -3 dB band | - | 48.59 dB .. 52.27 dB | - | - | - | - |
| fom_amp | issue | figure of merit P/(N f0 DR), N = 2, DR as an amplitude ratio | - | 34.7 fJ .. 53.52 fJ | - | - | - | - |
| fom_pow | issue | figure of merit P/(N f0 DR), N = 2, DR as a power ratio | - | 84.53 aJ .. 199.1 aJ | - | - | - | - |
| thd_s | issue | THD at 50 mV, f0, after the cells' gates settle under the signal (burst) | - | 0.1429 % .. 0.3132 % | - | - | - | - |
| f0_s | issue | f0 after the 50 mV burst (the ring after it) | - | 1.8 MHz .. 2.596 MHz | - | - | - | - |
| f0_shift | issue | f0 after the 50 mV burst over the small-signal f0, both by the ring | - | 3.263 % (ff_1v08) pass | - | - | - | baseline |
| osc | issue | kicked ring growing at the nominal bias and both tuning ends (0.4x, 3x) | - | 0 (tt_1v2) pass | - | - | - | baseline |
| ring_db | issue | kicked ring, late over early rms, the worst of the three biases | - | -49.36 dB .. -29.68 dB | - | - | - | - |
| mc_untrim | issue | MC yield ss 1.08 V untrimmed: f0 within +/-15% of the table's f0 at the nominal bias, 2<=Q<=8, none growing | - | 0.05 | - | - | - | - |
| mc_f0_sigma | issue | MC sigma/mean of f0 (trimmed bias) | - | 0.0275 | - | - | - | - |
| mc_q_sigma | issue | MC sigma/mean of Q (trimmed bias) | - | 0.05692 | - | - | - | - |
| mc_q_min | issue | MC smallest Q | - | 2.955 | - | - | - | - |
| mc_q_max | issue | MC largest Q | - | 3.774 | - | - | - | - |
| mc_dc_off | issue | MC largest \|V(node) - V(vcm)\| over the filter's nodes | - | 12.49 mV pass | - | - | - | baseline |
| mc_runs | issue | Monte Carlo runs | - | 40 | - | - | - | - |
