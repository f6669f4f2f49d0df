# Ranking: the four filters on one table

Made by `make datasheet` (flow/filtdoc.tcl) from run/ and spec/. Rows: the specification's (binding), then its stretch rows, then the rows the issues added; a cell is the decisive value over the corners the row names (the one farthest past, or nearest to, its limit, with its corner), a printed row its range. A filter without runs is "not built"; "-": the filter has no such row. The winner of a row is the passing filter with the most margin (gated rows only).

| row | kind | figure | specification | baseline | A | B | C | winner |
|---|---|---|---|---|---|---|---|---|
| f0 | binding | f0 at the nominal reference current | 2.2 MHz +/-10% | 2.228 MHz pass | not built | not built | not built | baseline |
| fmin_tune | binding | tuning low end: lowest f0 of the bias sweep within the supply and headroom limits | <= 1.6 MHz | 1.429 MHz (ff_1v2) pass | not built | not built | not built | baseline |
| fmax_tune | binding | tuning high end: highest f0 of the bias sweep within the supply and headroom limits | >= 3.0 MHz | 1.772 MHz (ss_1v08) unmet | not built | not built | not built | - |
| Q | binding | Q at the nominal reference current | 4 +/-20% | 3.903 pass | not built | not built | not built | baseline |
| idd | binding | supply current, reference branch included | <= 200 uA | 59.95 uA (ff_1v2) pass | not built | not built | not built | baseline |
| thd | binding | THD at 50 mV pk diff at f0, the worse of the early and the steady-state reading | <= 1 % | 0.3095 % (ss_1v08) pass | not built | not built | not built | baseline |
| mc_yield | binding | MC yield ss 1.08 V at the nominal reference current: f0 within +/-15% of 2.2 MHz, 2<=Q<=8, none growing | >= 95 % | 0.05 unmet | not built | not built | not built | - |
| mc_osc | binding | MC runs whose kicked ring grows, at the nominal reference current | == 0 | 0 pass | not built | not built | not built | baseline |
| area | binding | area | <= 0.04 mm2 | not laid out (estimate 0.05174 mm2) unmet | not built | not built | not built | - |
| vnoise | stretch | integrated output noise over passband | - | 357.9 uV | not built | not built | not built | - |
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
| vnoise_c | issue | integrated output noise over the -3 dB band, every corner | - | 326.7 uV .. 394.5 uV | - | - | - | - |
| vnoise_in | issue | integrated input-referred noise over the -3 dB band | - | 349.6 uV .. 379.9 uV | - | - | - | - |
| vnoise_grid | issue | how far the band's noise integrals (output and input-referred) move when their frequency grid is doubled, the larger | - | 0.009783 % (ss_1v08) pass | - | - | - | baseline |
| psrr_c | issue | PSRR at 1 MHz, every corner | - | 11.55 dB .. 12.99 dB | - | - | - | - |
| tune_rev | issue | bias sweep 0.4x-3x: steps where f0 does not rise | - | 0 (tt_1v2) pass | - | - | - | baseline |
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
| thd_e | issue | THD at 50 mV pk diff, f0, over the 12th period (before the cells' gates settle) | - | 0.1413 % .. 0.2912 % | - | - | - | - |
| thd50 | issue | THD at 50 mV pk diff, f0, in steady state | - | 0.1445 % .. 0.3095 % | - | - | - | - |
| thd100 | issue | THD at 100 mV pk diff, f0, in steady state | - | 0.2704 % .. 0.7907 % | - | - | - | - |
| thd150 | issue | THD at 150 mV pk diff, f0, in steady state | - | 1.587 % .. 2.055 % | - | - | - | - |
| thd200 | issue | THD at 200 mV pk diff, f0, in steady state | - | 4.097 % .. 4.709 % | - | - | - | - |
| thd_drift | issue | largest change of V(out)'s fundamental over the last 50 periods of the runs the curve is read from (any amplitude), in steady state | - | 0.2078 % (ss_1v08) pass | - | - | - | baseline |
| gain_vrow | issue | \|V(out)/V(in)\| of the fundamentals at 50 mV, steady state | - | 0.9988 .. 1.113 | - | - | - | - |
| v1pct | issue | peak differential input at 1 % THD of V(out), f0, steady state | - | 110.5 mV .. 134.9 mV | - | - | - | - |
| vo1pct | issue | V(out) fundamental amplitude at that input, steady state (measured) | - | 97.96 mV .. 117 mV | - | - | - | - |
| dr | issue | dynamic range: the output at the 1 % THD input (measured, rms) over the output noise of the -3 dB band | - | 46.33 dB .. 47.51 dB | - | - | - | - |
| fom_amp | issue | figure of merit P/(N f0 DR), N = 2, DR as an amplitude ratio | - | 60.98 fJ .. 68.52 fJ | - | - | - | - |
| fom_pow | issue | figure of merit P/(N f0 DR), N = 2, DR as a power ratio | - | 284.3 aJ .. 323.8 aJ | - | - | - | - |
| f0_s | issue | f0 after the 50 mV burst in steady state (the ring after it) | - | 1.797 MHz .. 2.588 MHz | - | - | - | - |
| f0_shift | issue | f0 after the 50 mV burst in steady state over the small-signal f0, both by the ring | - | 2.886 % (ff_1v08) pass | - | - | - | baseline |
| osc | issue | kicked ring growing at the nominal bias and both tuning ends (0.4x, 3x) | - | 0 (tt_1v2) pass | - | - | - | baseline |
| ring_db | issue | kicked ring, late over early rms, the worst of the three biases | - | -49.36 dB .. -29.68 dB | - | - | - | - |
| mc_own | issue | MC yield ss 1.08 V at the nominal reference current, f0 within +/-15% of the corner's own no-mismatch f0, 2<=Q<=8, none growing | - | 1 | - | - | - | - |
| mc_trim | issue | MC yield ss 1.08 V at the trimmed bias (filt_tune's search for 2.2 MHz at the corner), f0 within +/-15% of the no-mismatch f0 there, 2<=Q<=8, none growing | - | 1 | - | - | - | - |
| mc_osc_trim | issue | MC runs whose kicked ring grows at the trimmed bias | - | 0 | - | - | - | - |
| mc_f0_sigma | issue | MC sigma/mean of f0 (nominal bias) | - | 0.03089 | - | - | - | - |
| mc_q_sigma | issue | MC sigma/mean of Q (nominal bias) | - | 0.06491 | - | - | - | - |
| mc_q_min | issue | MC smallest Q (nominal bias) | - | 3.175 | - | - | - | - |
| mc_q_max | issue | MC largest Q (nominal bias) | - | 4.223 | - | - | - | - |
| mc_dc_off | issue | MC largest \|V(node) - V(vcm)\| over the filter's nodes (nominal bias) | - | 11.97 mV pass | - | - | - | baseline |
| mc_runs | issue | Monte Carlo runs | - | 40 | - | - | - | - |

The runs of each column:

- baseline (filter_base): run/filter_base/<bench>/<corner>/meas.txt (filt_ac, filt_tune, filt_thd, filt_osc: `make filters`) and run/filter_base/filt_mc/mc/meas.txt (`make mc`), from the full `make`: every corner of spec/corners.tsv, the Monte Carlo with 40 runs; the area estimate from run/m1_base/design/tt_1v2/design.txt (`make milestone`) and run/netlist/filter_base.spice.
- A (filter_A): not built, no runs.
- B (filter_B): not built, no runs.
- C (filter_C): not built, no runs.
