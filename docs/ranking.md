# Ranking: the four filters on one table

Made by `make datasheet` (flow/filtdoc.tcl) from run/ and spec/. Rows: the specification's (binding), then its stretch rows, then the rows the issues added; a cell is the decisive value over the corners the row names (the one farthest past, or nearest to, its limit, with its corner), a printed row its range. A filter without runs is "not built"; "-": the filter has no such row. The winner of a row is the passing filter with the most margin (gated rows only).

| row | kind | figure | specification | baseline | A | B | C | winner |
|---|---|---|---|---|---|---|---|---|
| f0 | binding | f0 at the nominal reference current | 2.2 MHz +/-10% | 2.316 MHz pass | not built | not built | not built | baseline |
| fmin_tune | binding | tuning low end: lowest f0 of the bias sweep within the supply and headroom limits | <= 1.6 MHz | 1.436 MHz (ff_1v2) pass | not built | not built | not built | baseline |
| fmax_tune | binding | tuning high end: highest f0 of the bias sweep within the supply and headroom limits | >= 3.0 MHz | 3.304 MHz (ss_1v08) pass | not built | not built | not built | baseline |
| Q | binding | Q at the nominal reference current | 4 +/-20% | 4.042 pass | not built | not built | not built | baseline |
| idd | binding | supply current, reference branch included | <= 200 uA | 32.34 uA (tt_1v2) pass | not built | not built | not built | baseline |
| thd | binding | THD at 50 mV pk diff at f0, the worse of the early and the steady-state reading | <= 1 % | 0.3524 % (ff_1v2) pass | not built | not built | not built | baseline |
| mc_yield | binding | MC yield ss 1.08 V at the nominal reference current: f0 within +/-15% of 2.2 MHz, 2<=Q<=8, none growing | >= 95 % | 1 pass | not built | not built | not built | baseline |
| mc_osc | binding | MC runs whose kicked ring grows, at the nominal reference current | == 0 | 0 pass | not built | not built | not built | baseline |
| area | binding | area | <= 0.04 mm2 | not laid out (estimate 0.06725 mm2) unmet | not built | not built | not built | - |
| vnoise | stretch | integrated output noise over passband | - | 461.9 uV | not built | not built | not built | - |
| psrr | stretch | PSRR at 1 MHz | - | 12.56 dB | not built | not built | not built | - |
| f0_c | issue | f0 (peak of \|H\|), every corner | - | 2.011 MHz .. 2.473 MHz | - | - | - | - |
| Q_c | issue | Q (f0 over the -3 dB band), every corner | - | 3.754 .. 4.299 | - | - | - | - |
| gain | issue | peak gain \|V(out)/V(in)\| | - | 1.168 .. 1.327 | - | - | - | - |
| flo | issue | lower -3 dB edge | - | 1.76 MHz .. 2.201 MHz | - | - | - | - |
| fhi | issue | upper -3 dB edge | - | 2.296 MHz .. 2.776 MHz | - | - | - | - |
| idd_1v08 | issue | supply current at 1.08 V, reference included | - | 30.25 uA .. 30.54 uA | - | - | - | - |
| idd_sig | issue | supply current, reference branch included, under the 50 mV sine at f0 in steady state (averaged over a period) | - | 32.85 uA (tt_1v2) pass | not built | not built | not built | baseline |
| idd_sig_1v08 | issue | supply current under the 50 mV sine at f0 in steady state at 1.08 V | - | 30.67 uA .. 31.04 uA | - | - | - | - |
| ivcm | issue | current the block draws from its vcm pin | - | 176.4 nA .. 520.6 nA | - | - | - | - |
| dc_off | issue | largest \|V(node) - V(vcm)\| over the filter's nodes at the operating point | - | 2.45 mV (ff_1v2) pass | - | - | - | baseline |
| rdc | issue | largest DC resistance from a filter node to ground | - | 4.091 kOhm (ss_1v08) pass | - | - | - | baseline |
| vnoise_c | issue | integrated output noise over the -3 dB band, every corner | - | 426 uV .. 500.8 uV | - | - | - | - |
| vnoise_in | issue | integrated input-referred noise over the -3 dB band | - | 404.6 uV .. 433.3 uV | - | - | - | - |
| vnoise_grid | issue | how far the band's noise integrals (output and input-referred) move when their frequency grid is doubled, the larger | - | 0.000939 % (ss_1v08) pass | - | - | - | baseline |
| psrr_c | issue | PSRR at 1 MHz, every corner | - | 11.57 dB .. 12.93 dB | - | - | - | - |
| df0_vdd | issue | f0 change from vdd 1.2 V to 1.08 V at the corner's MOS and MIM (vcm at vdd/2), nominal bias | - | -6.293 % .. -5.804 % | - | - | - | - |
| tune_rev | issue | bias sweep 0.4x-3x: steps where f0 does not rise | - | 0 (tt_1v2) pass | - | - | - | baseline |
| iref_16 | issue | reference current for f0 = 1.6 MHz | - | 286 nA .. 370 nA | - | - | - | - |
| f_16 | issue | f0 reached by that search (1.6 MHz) | - | 1.6 MHz .. 1.6 MHz | - | - | - | - |
| q_16 | issue | Q at f0 = 1.6 MHz | - | 3.906 .. 4.358 | - | - | - | - |
| idd_16 | issue | supply current at f0 = 1.6 MHz | - | 19.1 uA .. 22.9 uA | - | - | - | - |
| hr_16 | issue | smallest Vds - vdss at f0 = 1.6 MHz (dummies, pseudo-resistors and diode-connected devices left out) | - | 36.29 mV .. 111.6 mV | - | - | - | - |
| ok_16 | issue | 1.6 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | - | 1 .. 1 | - | - | - | - |
| iref_22 | issue | reference current for f0 = 2.2 MHz | - | 429 nA .. 564.3 nA | - | - | - | - |
| f_22 | issue | f0 reached by that search (2.2 MHz) | - | 2.2 MHz .. 2.2 MHz | - | - | - | - |
| q_22 | issue | Q at f0 = 2.2 MHz | - | 3.689 .. 4.338 | - | - | - | - |
| idd_22 | issue | supply current at f0 = 2.2 MHz | - | 27.73 uA .. 33.83 uA | - | - | - | - |
| hr_22 | issue | smallest Vds - vdss at f0 = 2.2 MHz (dummies, pseudo-resistors and diode-connected devices left out) | - | 48.56 mV .. 114.8 mV | - | - | - | - |
| ok_22 | issue | 2.2 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | - | 1 .. 1 | - | - | - | - |
| iref_30 | issue | reference current for f0 = 3.0 MHz | - | 648.1 nA .. 869.4 nA | - | - | - | - |
| f_30 | issue | f0 reached by that search (3.0 MHz) | - | 3 MHz .. 3 MHz | - | - | - | - |
| q_30 | issue | Q at f0 = 3.0 MHz | - | 3.433 .. 4.202 | - | - | - | - |
| idd_30 | issue | supply current at f0 = 3.0 MHz | - | 40.67 uA .. 50.42 uA | - | - | - | - |
| hr_30 | issue | smallest Vds - vdss at f0 = 3.0 MHz (dummies, pseudo-resistors and diode-connected devices left out) | - | 38.84 mV .. 107.8 mV | - | - | - | - |
| ok_30 | issue | 3.0 MHz reached within the supply and headroom limits (1) or only by breaking one (0) | - | 1 .. 1 | - | - | - | - |
| thd_e | issue | THD at 50 mV pk diff, f0, over the 12th period (before the cells' gates settle) | - | 0.2573 % .. 0.3524 % | - | - | - | - |
| thd50 | issue | THD at 50 mV pk diff, f0, in steady state | - | 0.2571 % .. 0.3473 % | - | - | - | - |
| thd100 | issue | THD at 100 mV pk diff, f0, in steady state | - | 0.4353 % .. 0.5529 % | - | - | - | - |
| thd150 | issue | THD at 150 mV pk diff, f0, in steady state | - | 0.448 % .. 0.8961 % | - | - | - | - |
| thd200 | issue | THD at 200 mV pk diff, f0, in steady state | - | 0.7218 % .. 1.295 % | - | - | - | - |
| thd_drift | issue | largest change of V(out)'s fundamental over the last 50 periods of the runs the curve is read from (any amplitude), in steady state | - | 0.04049 % (tt_1v08) pass | not built | not built | not built | baseline |
| gain_vrow | issue | \|V(out)/V(in)\| of the fundamentals at 50 mV, steady state | - | 1.156 .. 1.308 | - | - | - | - |
| gain_settle | issue | gain at f0 under 50 mV pk diff in steady state over the small-signal peak gain | - | 0.9854 (ff_1v08) pass | - | - | - | baseline |
| ls_static | issue | smallest Vds - vdss of the cells' input level-shifter sources (MB3P/N, MB4P/N) at the operating point | - | 68.57 mV .. 218.7 mV | - | - | - | - |
| ls_margin | issue | smallest Vds - vdss of the cells' input level-shifter sources at the signal's peaks, 50 mV pk diff in steady state | - | 5.798 mV .. 148 mV | - | - | - | - |
| v1pct | issue | peak differential input at 1 % THD of V(out), f0, steady state | - | 163.4 mV .. 200 mV | - | - | - | - |
| vo1pct | issue | V(out) fundamental amplitude at that input, steady state (measured) | - | 160.1 mV .. 214.4 mV | - | - | - | - |
| dr | issue | dynamic range: the output at the 1 % THD input (measured, rms) over the output noise of the -3 dB band | - | 48.49 dB .. 50.7 dB | - | - | - | - |
| fom_amp | issue | figure of merit P/(N f0 DR), N = 2, DR as an amplitude ratio | - | 24.44 fJ .. 30.57 fJ | - | - | - | - |
| fom_pow | issue | figure of merit P/(N f0 DR), N = 2, DR as a power ratio | - | 76.55 aJ .. 115 aJ | - | - | - | - |
| f0_s | issue | f0 after the 50 mV burst in steady state (the ring after it) | - | 2.011 MHz .. 2.481 MHz | - | - | - | - |
| f0_shift | issue | f0 after the 50 mV burst in steady state over the small-signal f0, both by the ring | - | 0.9143 % (ff_1v08) pass | - | - | - | baseline |
| osc | issue | kicked ring growing at the nominal bias and both tuning ends (0.4x, 3x) | - | 0 (tt_1v2) pass | - | - | - | baseline |
| ring_db | issue | kicked ring, late over early rms, the worst of the three biases | - | -51.67 dB .. -48.75 dB | - | - | - | - |
| mc_own | issue | MC yield ss 1.08 V at the nominal reference current, f0 within +/-15% of the corner's own no-mismatch f0, 2<=Q<=8, none growing | - | 1 | - | - | - | - |
| mc_trim | issue | MC yield ss 1.08 V at the trimmed bias (filt_tune's search for 2.2 MHz at the corner), f0 within +/-15% of the no-mismatch f0 there, 2<=Q<=8, none growing | - | 1 | - | - | - | - |
| mc_osc_trim | issue | MC runs whose kicked ring grows at the trimmed bias | - | 0 | - | - | - | - |
| mc_f0_sigma | issue | MC sigma/mean of f0 (nominal bias) | - | 0.02515 | - | - | - | - |
| mc_q_sigma | issue | MC sigma/mean of Q (nominal bias) | - | 0.06201 | - | - | - | - |
| mc_q_min | issue | MC smallest Q (nominal bias) | - | 3.222 | - | - | - | - |
| mc_q_max | issue | MC largest Q (nominal bias) | - | 4.162 | - | - | - | - |
| mc_dc_off | issue | MC largest \|V(node) - V(vcm)\| over the filter's nodes (nominal bias) | - | 8.569 mV pass | - | - | - | baseline |
| mc_runs | issue | Monte Carlo runs | - | 40 | - | - | - | - |

The runs of each column:

- baseline (filter_base): run/filter_base/<bench>/<corner>/meas.txt (filt_ac, filt_tune, filt_thd, filt_osc: `make filters`) and run/filter_base/filt_mc/mc/meas.txt (`make mc`), from the full `make`: every corner of spec/corners.tsv, the Monte Carlo with 40 runs; the area estimate from run/m1_base/design/tt_1v2/design.txt (`make milestone`) and run/netlist/filter_base.spice.
- A (filter_A): not built, no runs.
- B (filter_B): not built, no runs.
- C (filter_C): not built, no runs.
