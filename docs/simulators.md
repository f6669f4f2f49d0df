# Floating immittance simulators

Made by `make datasheet` (flow/simdoc.tcl) from run/. The runs read: the full `make`: every corner of spec/corners.tsv, the Monte Carlo with 40 runs; each written by `make sims` (the Monte Carlo by `make mc`), parts of `make` and of `make test`. Under each table and plot, the run folders its figures come from; <corner> is the corner a value names. The five simulators of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor" (Section 2.2, Figures 3-7) as listed in blocks/sims.tsv, in transistors (blocks/sim_*), through the benches bench/sim_*.sp (flow/sim.tcl). Every number below is read from run/ and carries the corner it was simulated at; what is not in run/ is said so.

- **Z_tr** = V(a) / I(out of b), terminal b held at the common mode: the element between its terminals (eq. 4 of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", sec. 2.1: the series arm of the pi model; the terminals' shunts to ground, sec. 2.3, are left out). zdev_tr_db, the 1 dB band, the value and the phase at f0 are of Z_tr.
- **Z_gnd** = V(a) / I(into a), b held: what a grounded use of terminal a sees, its shunt included. A floating element's current into a equals its current out of b, so it tracks its ideal as Z_gnd too; one that tracks it only as Z_tr is not floating.
- **Z_flt** = (V(a) - V(b)) / I(into a), both terminals floating (driven +/-1/2 about the common mode): the shunts of both terminals included.
- **Z_ideal** = (jw)^zp (C_n1 C_n2)^sign(zp) G^ge, "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.2, equations 5-9, with G the cell's transconductance at f0 and C_n the total capacitance on each integrating node (its cap_cmim units plus one cell input and one cell output). G and the unit cap are measured at the same corner by a reference cell (biased as the block's first cell) and a reference unit cap, so the ideal moves with the corner and a deviation is the simulator's own error.

zdev_db, the binding figure (rows sim_<X>_zdev of spec/spec.tsv), is the worse of Z_tr and Z_gnd: the worst |20 log10 |Z/Z_ideal|| of either over 11 points of the decade f0/sqrt(10) .. f0 sqrt(10) (shaded in the plots, f0 dotted). zdev_tr_db, zdev_gnd_db and zdev_flt_db are the same for Z_tr, Z_gnd and Z_flt alone (printed). The 1 dB band is of Z_tr alone: where |Z_tr| stays within 1 dB of the ideal around f0 on the dense sweep (10 kHz .. 100 MHz, 50 points a decade), its ends the first points outside.

Corners (spec/corners.tsv) and the simulators with sim_z results there:

| corner | MOS | MIM | VDD | T | sim_z |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | mos_tt | cap_typ | 1.2 V | 27 C | sim_R, sim_L, sim_C, sim_FDNC, sim_FDNR |
| tt_1v08 | mos_tt | cap_typ | 1.08 V | 27 C | sim_R, sim_L, sim_C, sim_FDNC, sim_FDNR |
| ss_1v2 | mos_ss | cap_wcs | 1.2 V | 27 C | sim_R, sim_L, sim_C, sim_FDNC, sim_FDNR |
| ss_1v08 | mos_ss | cap_wcs | 1.08 V | 27 C | sim_R, sim_L, sim_C, sim_FDNC, sim_FDNR |
| ff_1v2 | mos_ff | cap_bcs | 1.2 V | 27 C | sim_R, sim_L, sim_C, sim_FDNC, sim_FDNR |
| ff_1v08 | mos_ff | cap_bcs | 1.08 V | 27 C | sim_R, sim_L, sim_C, sim_FDNC, sim_FDNR |

## Summary

zdev_db is the binding figure, the worse of Z_tr and Z_gnd, at each corner run; beside it each of Z_tr, Z_gnd and Z_flt alone, its range over those corners.

| simulator | ideal | zdev_db, the worse of Z_tr and Z_gnd (corner) | Z_tr alone | Z_gnd alone | Z_flt alone | binding row |
| --- | --- | --- | --- | --- | --- | --- |
| sim_R | Z = X, X = 1/G (Ohm) | 0.5666 dB (tt_1v2), 0.6604 dB (tt_1v08), 0.7004 dB (ss_1v2), 0.8324 dB (ss_1v08), 0.4527 dB (ff_1v2), 0.5278 dB (ff_1v08) | 0.1574 .. 0.2008 dB | 0.4527 .. 0.8324 dB | 0.2542 .. 0.2849 dB | sim_R_zdev: <= 1 dB at every corner, met |
| sim_L | Z = (jw) X, X = C_n1/G^2 (H) | 15.15 dB (tt_1v2), 19.95 dB (tt_1v08), 17.72 dB (ss_1v2), 16.9 dB (ss_1v08), 21.47 dB (ff_1v2), 13.2 dB (ff_1v08) | 0.486 .. 0.7981 dB | 13.2 .. 21.47 dB | 13.76 .. 29.44 dB | sim_L_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |
| sim_C | Z = 1/((jw) X), X = C_n1 (F) | 4.949 dB (tt_1v2), 5.094 dB (tt_1v08), 5.053 dB (ss_1v2), 7.291 dB (ss_1v08), 5.315 dB (ff_1v2), 5.138 dB (ff_1v08) | 3.893 .. 4.413 dB | 4.949 .. 7.291 dB | 4.486 .. 5.281 dB | sim_C_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |
| sim_FDNC | Z = (jw)^2 X, X = C_n1 C_n2/G^3 (Ohm.s2) | 15.88 dB (tt_1v2), 18.13 dB (tt_1v08), 19.09 dB (ss_1v2), 21.6 dB (ss_1v08), 13 dB (ff_1v2), 15.03 dB (ff_1v08) | 0.8558 .. 2.057 dB | 13 .. 21.6 dB | 8.023 .. 15.98 dB | sim_FDNC_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |
| sim_FDNR | Z = 1/((jw)^2 X), X = C_n1 C_n2/G (F.s) | 25.6 dB (tt_1v2), 28.86 dB (tt_1v08), 30.12 dB (ss_1v2), 34.26 dB (ss_1v08), 21.86 dB (ff_1v2), 24.62 dB (ff_1v08) | 18.92 .. 27.72 dB | 21.86 .. 34.26 dB | 20.28 .. 30.43 dB | sim_FDNR_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |

From run/<simulator>/sim_z/<corner>/meas.txt (`make sims`).

## sim_R: Z = X, X = 1/G (Ohm)

sim_z run at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08; every corner run.

### Impedance

![sim_R: |Z_tr| (solid) and |Z_ideal| (dashed) at every corner run; the decade about f0 shaded](sim_R_zmag.png)

![sim_R: phase of Z_tr at every corner run and the ideal's 0 deg](sim_R_phase.png)

![sim_R: deviation of |Z_tr| from the ideal at every corner run, of |Z_flt| (dashed) and |Z_gnd| (dash-dot) at tt_1v2; +/-1 dB dotted](sim_R_dev.png)

The plots from run/sim_R/sim_z/<corner>/z_dense.dat (`make sims`).

The ideal at each corner, from the reference cell and unit cap (run/sim_R/sim_z/<corner>/meas.txt):

| corner | cell bias | G | C_n1 | C_n2 | ideal value | f0 |
| --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 506.9 nA | 42.91 uS | - (no node) | - (no node) | 23.31 kOhm | 2.2 MHz |
| tt_1v08 | 498.7 nA | 39.23 uS | - (no node) | - (no node) | 25.49 kOhm | 2.2 MHz |
| ss_1v2 | 500.3 nA | 41 uS | - (no node) | - (no node) | 24.39 kOhm | 2.2 MHz |
| ss_1v08 | 491.6 nA | 37.16 uS | - (no node) | - (no node) | 26.91 kOhm | 2.2 MHz |
| ff_1v2 | 513.9 nA | 44.14 uS | - (no node) | - (no node) | 22.65 kOhm | 2.2 MHz |
| ff_1v08 | 506.1 nA | 40.62 uS | - (no node) | - (no node) | 24.62 kOhm | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.5666 dB | 0.1711 dB | 0.5666 dB | 0.2624 dB | 47.86 kHz .. 31.62 MHz | 23.36 kOhm | 23.31 kOhm | +0.22 % | 3.295 deg | -0.3542 dB | 423.2 fF | 24.37 uA |
| tt_1v08 | 0.6604 dB | 0.1763 dB | 0.6604 dB | 0.2734 dB | 45.71 kHz .. 30.2 MHz | 25.56 kOhm | 25.49 kOhm | +0.26 % | 3.421 deg | -0.3946 dB | 423.5 fF | 21.97 uA |
| ss_1v2 | 0.7004 dB | 0.1574 dB | 0.7004 dB | 0.2542 dB | 43.65 kHz .. 31.62 MHz | 24.45 kOhm | 24.39 kOhm | +0.24 % | 3.189 deg | -0.3817 dB | 451.5 fF | 22.59 uA |
| ss_1v08 | 0.8324 dB | 0.165 dB | 0.8324 dB | 0.269 dB | 41.69 kHz .. 28.84 MHz | 26.99 kOhm | 26.91 kOhm | +0.29 % | 3.338 deg | -0.4371 dB | 452.1 fF | 20.19 uA |
| ff_1v2 | 0.4527 dB | 0.1966 dB | 0.4527 dB | 0.2732 dB | 57.54 kHz .. 31.62 MHz | 22.7 kOhm | 22.65 kOhm | +0.21 % | 3.525 deg | -0.3311 dB | 395.5 fF | 25.72 uA |
| ff_1v08 | 0.5278 dB | 0.2008 dB | 0.5278 dB | 0.2849 dB | 57.54 kHz .. 30.2 MHz | 24.68 kOhm | 24.62 kOhm | +0.24 % | 3.641 deg | -0.3674 dB | 395.8 fF | 23.38 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_R/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | 0 dB | 229.1 mV | 2.266 % | -0.7254 dB |
| tt_1v08 | 0 | 0 dB | 229.1 mV | 2.425 % | -0.6815 dB |
| ss_1v2 | 0 | 0 dB | 229.1 mV | 2.357 % | -0.7054 dB |
| ss_1v08 | 0 | 0 dB | 229.1 mV | 3.057 % | -0.4908 dB |
| ff_1v2 | 0 | 0 dB | 229.1 mV | 2.243 % | -0.7063 dB |
| ff_1v08 | 0 | 0 dB | 229.1 mV | 2.346 % | -0.7035 dB |

From run/sim_R/sim_osc/<corner>/meas.txt and run/sim_R/sim_sw/<corner>/meas.txt (`make sims`).

### Tuning

![sim_R: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_R_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 41.5 kOhm | 12.77 kOhm | 3.25 | 3.238 | 0 | 0.4648 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 46.04 kOhm | 14.83 kOhm | 3.104 | 3.092 | 0 | 0.5293 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 43.47 kOhm | 13.68 kOhm | 3.178 | 3.166 | 0 | 0.485 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 48.64 kOhm | 16.56 kOhm | 2.936 | 2.926 | 0 | 0.5516 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 40.53 kOhm | 12.2 kOhm | 3.322 | 3.309 | 0 | 0.4515 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 44.64 kOhm | 13.7 kOhm | 3.258 | 3.245 | 0 | 0.5143 % |

From run/sim_R/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 26.96 kOhm, sigma/mean 3.98 %, yield within +/-10 % of the no-mismatch 26.99 kOhm (ss_1v08): 1.

From run/sim_R/sim_mc/mc/meas.txt and its runs, run/sim_R/sim_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.

![sim_R: Monte Carlo at ss_1v08, each run's value at f0 against the no-mismatch value, from |Z_tr| (filled) and from the reactive part (open), the tolerance dotted, the block's supply current on the right axis](sim_R_mc.png)

## sim_L: Z = (jw) X, X = C_n1/G^2 (H)

sim_z run at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08; every corner run.

### Impedance

![sim_L: |Z_tr| (solid) and |Z_ideal| (dashed) at every corner run; the decade about f0 shaded](sim_L_zmag.png)

![sim_L: phase of Z_tr at every corner run and the ideal's 90 deg](sim_L_phase.png)

![sim_L: deviation of |Z_tr| from the ideal at every corner run, of |Z_flt| (dashed) and |Z_gnd| (dash-dot) at tt_1v2; +/-1 dB dotted](sim_L_dev.png)

The plots from run/sim_L/sim_z/<corner>/z_dense.dat (`make sims`).

The ideal at each corner, from the reference cell and unit cap (run/sim_L/sim_z/<corner>/meas.txt):

| corner | cell bias | G | C_n1 | C_n2 | ideal value | f0 |
| --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 506.9 nA | 42.91 uS | 12.09 pF | - (no node) | 6.569 mH | 2.2 MHz |
| tt_1v08 | 498.7 nA | 39.22 uS | 12.09 pF | - (no node) | 7.862 mH | 2.2 MHz |
| ss_1v2 | 500.3 nA | 41 uS | 13.28 pF | - (no node) | 7.903 mH | 2.2 MHz |
| ss_1v08 | 491.6 nA | 37.16 uS | 13.28 pF | - (no node) | 9.621 mH | 2.2 MHz |
| ff_1v2 | 513.8 nA | 44.14 uS | 10.9 pF | - (no node) | 5.597 mH | 2.2 MHz |
| ff_1v08 | 506 nA | 40.62 uS | 10.9 pF | - (no node) | 6.61 mH | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 15.15 dB | 0.5773 dB | 15.15 dB | 25.33 dB | 69.18 kHz .. 8.71 MHz | 6.539 mH | 6.569 mH | -0.46 % | 6.424 deg | 6.612 dB | 422.6 fF | 47.73 uA |
| tt_1v08 | 19.95 dB | 0.6354 dB | 19.95 dB | 13.76 dB | 63.1 kHz .. 8.71 MHz | 7.817 mH | 7.862 mH | -0.57 % | 6.792 deg | 8.715 dB | 422.8 fF | 42.96 uA |
| ss_1v2 | 17.72 dB | 0.7263 dB | 17.72 dB | 16.7 dB | 60.26 kHz .. 7.943 MHz | 7.869 mH | 7.903 mH | -0.43 % | 6.415 deg | 9.814 dB | 450.8 fF | 44.18 uA |
| ss_1v08 | 16.9 dB | 0.7981 dB | 16.9 dB | 27.52 dB | 54.95 kHz .. 7.943 MHz | 9.566 mH | 9.621 mH | -0.57 % | 6.868 deg | 14.07 dB | 451.4 fF | 39.38 uA |
| ff_1v2 | 21.47 dB | 0.486 dB | 21.47 dB | 15.54 dB | 87.1 kHz .. 9.55 MHz | 5.57 mH | 5.597 mH | -0.48 % | 6.706 deg | 4.84 dB | 395 fF | 50.42 uA |
| ff_1v08 | 13.2 dB | 0.5208 dB | 13.2 dB | 29.44 dB | 83.18 kHz .. 9.12 MHz | 6.571 mH | 6.61 mH | -0.59 % | 7.014 deg | 6.074 dB | 395.3 fF | 45.75 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_L/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | -6.503 dB | 152.2 mV | 0.958 % | -0.7401 dB |
| tt_1v08 | 0 | -4.011 dB | 152.2 mV | 0.9093 % | -0.7768 dB |
| ss_1v2 | 0 | -3.311 dB | 152.2 mV | 0.8646 % | -0.7846 dB |
| ss_1v08 | 0 | -9.643e-16 dB | 152.2 mV | 1.181 % | -0.7389 dB |
| ff_1v2 | 0 | -11.13 dB | 152.2 mV | 0.9311 % | -0.6376 dB |
| ff_1v08 | 0 | -8.604 dB | 152.2 mV | 0.9639 % | -0.7112 dB |

From run/sim_L/sim_osc/<corner>/meas.txt and run/sim_L/sim_sw/<corner>/meas.txt (`make sims`).

### Tuning

![sim_L: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_L_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 20.3 mH | 1.969 mH | 10.31 | 10.45 | 0 | 1.479 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 24.89 mH | 2.652 mH | 9.386 | 9.531 | 0 | 1.726 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 24.5 mH | 2.481 mH | 9.878 | 9.995 | 0 | 1.31 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 30.57 mH | 3.62 mH | 8.445 | 8.533 | 0 | 1.514 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 17.44 mH | 1.623 mH | 10.75 | 10.91 | 0 | 1.609 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 21.07 mH | 2.044 mH | 10.31 | 10.49 | 0 | 1.89 % |

From run/sim_L/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 9.56 mH, sigma/mean 5.52 %, yield within +/-10 % of the no-mismatch 9.566 mH (ss_1v08): 0.95.

From run/sim_L/sim_mc/mc/meas.txt and its runs, run/sim_L/sim_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.

![sim_L: Monte Carlo at ss_1v08, each run's value at f0 against the no-mismatch value, from |Z_tr| (filled) and from the reactive part (open), the tolerance dotted, the block's supply current on the right axis](sim_L_mc.png)

### The paper's transient

"Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 3: a sine of 200 mV peak at 3 MHz across the element (b held), the current out of b, at 3x the nominal reference current (blocks/sims.tsv). Figures from the fundamentals of the last periods; the paper's as spec/spec.tsv states them (column specification).

![sim_L at tt_1v2: voltage across the element (left axis) and current out of b (right axis), last 3 periods](sim_L_paper.png)

| figure | measured (tt_1v2) | the paper (spec/spec.tsv) |
| --- | --- | --- |
| reference current | 1.5 uA | not stated |
| current amplitude | 5.585 uA | 79.5 uA |
| phase of V over I (ideal 90 deg) | 94.95 deg | 89.77 deg |
| element value from \|V/I\| | 1.9 mH | not stated |
| ideal value at 3x (sim_tune, 2.2 MHz) | 1.971 mH | - |

From run/sim_L/sim_paper/<corner>/meas.txt and xc_paper.dat there, the ideal from run/sim_L/sim_tune/<corner>/tune.dat (`make sims`).

## sim_C: Z = 1/((jw) X), X = C_n1 (F)

sim_z run at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08; every corner run.

### Impedance

![sim_C: |Z_tr| (solid) and |Z_ideal| (dashed) at every corner run; the decade about f0 shaded](sim_C_zmag.png)

![sim_C: phase of Z_tr at every corner run and the ideal's -90 deg](sim_C_phase.png)

![sim_C: deviation of |Z_tr| from the ideal at every corner run, of |Z_flt| (dashed) and |Z_gnd| (dash-dot) at tt_1v2; +/-1 dB dotted](sim_C_dev.png)

The plots from run/sim_C/sim_z/<corner>/z_dense.dat (`make sims`).

The ideal at each corner, from the reference cell and unit cap (run/sim_C/sim_z/<corner>/meas.txt):

| corner | cell bias | G | C_n1 | C_n2 | ideal value | f0 |
| --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 506.8 nA | 42.9 uS | 1.151 pF | - (no node) | 1.151 pF | 2.2 MHz |
| tt_1v08 | 498.6 nA | 39.22 uS | 1.151 pF | - (no node) | 1.151 pF | 2.2 MHz |
| ss_1v2 | 500.2 nA | 41 uS | 1.252 pF | - (no node) | 1.252 pF | 2.2 MHz |
| ss_1v08 | 491.5 nA | 37.16 uS | 1.252 pF | - (no node) | 1.252 pF | 2.2 MHz |
| ff_1v2 | 513.6 nA | 44.13 uS | 1.05 pF | - (no node) | 1.05 pF | 2.2 MHz |
| ff_1v08 | 505.9 nA | 40.61 uS | 1.05 pF | - (no node) | 1.05 pF | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 4.949 dB | 4.318 dB | 4.949 dB | 4.565 dB | 316.2 kHz .. 2.399 MHz | 1.266 pF | 1.151 pF | +10.03 % | 23.53 deg | -2.589 dB | 426.2 fF | 108.4 uA |
| tt_1v08 | 5.094 dB | 3.893 dB | 5.094 dB | 4.486 dB | 2.291 MHz .. 2.291 MHz | 1.29 pF | 1.151 pF | +12.12 % | 25.83 deg | -2.538 dB | 425.8 fF | 97.39 uA |
| ss_1v2 | 5.053 dB | 3.996 dB | 5.053 dB | 4.509 dB | 2.291 MHz .. 2.291 MHz | 1.417 pF | 1.252 pF | +13.19 % | 26.15 deg | -2.452 dB | 453.5 fF | 100.1 uA |
| ss_1v08 | 7.291 dB | 3.995 dB | 7.291 dB | 5.281 dB | 2.291 MHz .. 2.291 MHz | 1.454 pF | 1.252 pF | +16.08 % | 29.44 deg | -2.384 dB | 453.4 fF | 89.04 uA |
| ff_1v2 | 5.315 dB | 4.245 dB | 5.315 dB | 4.764 dB | 346.7 kHz .. 2.754 MHz | 1.133 pF | 1.05 pF | +7.88 % | 21.69 deg | -2.712 dB | 399.2 fF | 114.8 uA |
| ff_1v08 | 5.138 dB | 4.413 dB | 5.138 dB | 4.739 dB | 346.7 kHz .. 2.512 MHz | 1.148 pF | 1.05 pF | +9.37 % | 23.53 deg | -2.678 dB | 399 fF | 104 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_C/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | 0 dB | 134.8 mV | 4.137 % | 0.2078 dB |
| tt_1v08 | 0 | 0 dB | 134.8 mV | 5.63 % | 0.289 dB |
| ss_1v2 | 0 | 0 dB | 134.8 mV | 5.499 % | 0.2863 dB |
| ss_1v08 | 0 | 0 dB | 134.8 mV | 7.165 % | 0.4925 dB |
| ff_1v2 | 0 | 0 dB | 134.8 mV | 3.525 % | 0.1759 dB |
| ff_1v08 | 0 | 0 dB | 134.8 mV | 4.138 % | 0.2101 dB |

From run/sim_C/sim_osc/<corner>/meas.txt and run/sim_C/sim_sw/<corner>/meas.txt (`make sims`).

### Tuning

![sim_C: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_C_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.594 pF | 1.196 pF | 1.333 | 0.9688 | 0 | 40.56 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.705 pF | 1.202 pF | 1.419 | 0.9686 | 0 | 50.43 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.89 pF | 1.306 pF | 1.447 | 0.9712 | 0 | 52.95 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.02 pF | 1.31 pF | 1.542 | 0.968 | 0 | 63.59 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.361 pF | 1.091 pF | 1.248 | 0.9657 | 0 | 31.74 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.438 pF | 1.093 pF | 1.316 | 0.9656 | 0 | 39.22 % |

From run/sim_C/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 1.463 pF, sigma/mean 7.45 %, yield within +/-10 % of the no-mismatch 1.454 pF (ss_1v08): 0.8.

From run/sim_C/sim_mc/mc/meas.txt and its runs, run/sim_C/sim_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.

![sim_C: Monte Carlo at ss_1v08, each run's value at f0 against the no-mismatch value, from |Z_tr| (filled) and from the reactive part (open), the tolerance dotted, the block's supply current on the right axis](sim_C_mc.png)

### The paper's transient

"Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 3: a sine of 100 mV peak at 3 MHz across the element (b held), the current out of b, at 1x the nominal reference current (blocks/sims.tsv). Figures from the fundamentals of the last periods; the paper's as spec/spec.tsv states them (column specification).

![sim_C at tt_1v2: voltage across the element (left axis) and current out of b (right axis), last 3 periods](sim_C_paper.png)

| figure | measured (tt_1v2) | the paper (spec/spec.tsv) |
| --- | --- | --- |
| reference current | 500 nA | not stated |
| current amplitude | 2.544 uA | 87 uA |
| phase of V over I (ideal -90 deg) | -60.03 deg | not stated |
| element value from \|V/I\| | 1.35 pF | not stated |
| ideal value at 1x (sim_tune, 2.2 MHz) | 1.151 pF | - |

From run/sim_C/sim_paper/<corner>/meas.txt and xc_paper.dat there, the ideal from run/sim_C/sim_tune/<corner>/tune.dat (`make sims`).

## sim_FDNC: Z = (jw)^2 X, X = C_n1 C_n2/G^3 (Ohm.s2)

sim_z run at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08; every corner run.

### Impedance

![sim_FDNC: |Z_tr| (solid) and |Z_ideal| (dashed) at every corner run; the decade about f0 shaded](sim_FDNC_zmag.png)

![sim_FDNC: phase of Z_tr at every corner run and the ideal's 180 deg](sim_FDNC_phase.png)

![sim_FDNC: deviation of |Z_tr| from the ideal at every corner run, of |Z_flt| (dashed) and |Z_gnd| (dash-dot) at tt_1v2; +/-1 dB dotted](sim_FDNC_dev.png)

The plots from run/sim_FDNC/sim_z/<corner>/z_dense.dat (`make sims`).

The ideal at each corner, from the reference cell and unit cap (run/sim_FDNC/sim_z/<corner>/meas.txt):

| corner | cell bias | G | C_n1 | C_n2 | ideal value | f0 |
| --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 506.8 nA | 42.9 uS | 12.09 pF | 1.151 pF | 1.762e-10 Ohm.s2 | 2.2 MHz |
| tt_1v08 | 498.6 nA | 39.22 uS | 12.09 pF | 1.151 pF | 2.307e-10 Ohm.s2 | 2.2 MHz |
| ss_1v2 | 500.2 nA | 41 uS | 13.28 pF | 1.252 pF | 2.413e-10 Ohm.s2 | 2.2 MHz |
| ss_1v08 | 491.5 nA | 37.16 uS | 13.28 pF | 1.252 pF | 3.243e-10 Ohm.s2 | 2.2 MHz |
| ff_1v2 | 513.7 nA | 44.14 uS | 10.9 pF | 1.05 pF | 1.332e-10 Ohm.s2 | 2.2 MHz |
| ff_1v08 | 505.9 nA | 40.61 uS | 10.9 pF | 1.05 pF | 1.709e-10 Ohm.s2 | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 15.88 dB | 1.17 dB | 15.88 dB | 10.58 dB | 263 kHz .. 6.918 MHz | 1.765e-10 Ohm.s2 | 1.762e-10 Ohm.s2 | +0.15 % | 3.532 deg | 0.1773 dB | 424.9 fF | 71.1 uA |
| tt_1v08 | 18.13 dB | 1.51 dB | 18.13 dB | 12.68 dB | 275.4 kHz .. 6.31 MHz | 2.307e-10 Ohm.s2 | 2.307e-10 Ohm.s2 | +0.03 % | 3.791 deg | 0.1608 dB | 424.5 fF | 63.93 uA |
| ss_1v2 | 19.09 dB | 1.573 dB | 19.09 dB | 13.57 dB | 251.2 kHz .. 6.026 MHz | 2.412e-10 Ohm.s2 | 2.413e-10 Ohm.s2 | -0.06 % | 3.736 deg | 0.09567 dB | 452.3 fF | 65.76 uA |
| ss_1v08 | 21.6 dB | 2.057 dB | 21.6 dB | 15.98 dB | 263 kHz .. 5.495 MHz | 3.235e-10 Ohm.s2 | 3.243e-10 Ohm.s2 | -0.25 % | 3.94 deg | -0.02952 dB | 452.5 fF | 58.58 uA |
| ff_1v2 | 13 dB | 0.8558 dB | 13 dB | 8.023 dB | 275.4 kHz .. 7.586 MHz | 1.336e-10 Ohm.s2 | 1.332e-10 Ohm.s2 | +0.33 % | 3.668 deg | 0.1735 dB | 398.3 fF | 75.12 uA |
| ff_1v08 | 15.03 dB | 1.113 dB | 15.03 dB | 9.824 dB | 288.4 kHz .. 6.918 MHz | 1.713e-10 Ohm.s2 | 1.709e-10 Ohm.s2 | +0.26 % | 3.853 deg | 0.1979 dB | 397.8 fF | 68.12 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_FDNC/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | -18.41 dB | sim_sw not run | - | - |
| tt_1v08 | 0 | -18.86 dB | sim_sw not run | - | - |
| ss_1v2 | 0 | -18.64 dB | sim_sw not run | - | - |
| ss_1v08 | 0 | -19.86 dB | sim_sw not run | - | - |
| ff_1v2 | 0 | -16.58 dB | sim_sw not run | - | - |
| ff_1v08 | 0 | -16.99 dB | sim_sw not run | - | - |

From run/sim_FDNC/sim_osc/<corner>/meas.txt (`make sims`).

blocks/sims.tsv gives sim_FDNC no large-signal bench (column large = no: no steady state at large signal with its terminals held; its rival's loop holds it).

### Tuning

![sim_FDNC: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_FDNC_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 9.473e-10 Ohm.s2 | 2.998e-11 Ohm.s2 | 31.6 | 32.79 | 0 | 1.877 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.28e-09 Ohm.s2 | 4.687e-11 Ohm.s2 | 27.31 | 28.55 | 0 | 2.672 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.292e-09 Ohm.s2 | 4.388e-11 Ohm.s2 | 29.44 | 30.73 | 0 | 2.667 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.784e-09 Ohm.s2 | 7.849e-11 Ohm.s2 | 22.72 | 24.16 | 0 | 3.81 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 7.295e-10 Ohm.s2 | 2.166e-11 Ohm.s2 | 33.67 | 34.88 | 0 | 2.192 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 9.666e-10 Ohm.s2 | 3.06e-11 Ohm.s2 | 31.59 | 32.88 | 0 | 2.105 % |

From run/sim_FDNC/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 3.228e-10 Ohm.s2, sigma/mean 7.18 %, yield within +/-10 % of the no-mismatch 3.235e-10 Ohm.s2 (ss_1v08): 0.825.

From run/sim_FDNC/sim_mc/mc/meas.txt and its runs, run/sim_FDNC/sim_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.

![sim_FDNC: Monte Carlo at ss_1v08, each run's value at f0 against the no-mismatch value, from |Z_tr| (filled) and from the reactive part (open), the tolerance dotted, the block's supply current on the right axis](sim_FDNC_mc.png)

## sim_FDNR: Z = 1/((jw)^2 X), X = C_n1 C_n2/G (F.s)

sim_z run at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08; every corner run.

### Impedance

![sim_FDNR: |Z_tr| (solid) and |Z_ideal| (dashed) at every corner run; the decade about f0 shaded](sim_FDNR_zmag.png)

![sim_FDNR: phase of Z_tr at every corner run and the ideal's -180 deg](sim_FDNR_phase.png)

![sim_FDNR: deviation of |Z_tr| from the ideal at every corner run, of |Z_flt| (dashed) and |Z_gnd| (dash-dot) at tt_1v2; +/-1 dB dotted](sim_FDNR_dev.png)

The plots from run/sim_FDNR/sim_z/<corner>/z_dense.dat (`make sims`).

The ideal at each corner, from the reference cell and unit cap (run/sim_FDNR/sim_z/<corner>/meas.txt):

| corner | cell bias | G | C_n1 | C_n2 | ideal value | f0 |
| --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 506.8 nA | 42.9 uS | 12.09 pF | 1.151 pF | 3.244e-19 F.s | 2.2 MHz |
| tt_1v08 | 498.6 nA | 39.22 uS | 12.09 pF | 1.151 pF | 3.548e-19 F.s | 2.2 MHz |
| ss_1v2 | 500.2 nA | 41 uS | 13.28 pF | 1.252 pF | 4.057e-19 F.s | 2.2 MHz |
| ss_1v08 | 491.5 nA | 37.16 uS | 13.28 pF | 1.252 pF | 4.477e-19 F.s | 2.2 MHz |
| ff_1v2 | 513.6 nA | 44.13 uS | 10.9 pF | 1.05 pF | 2.594e-19 F.s | 2.2 MHz |
| ff_1v08 | 505.8 nA | 40.61 uS | 10.9 pF | 1.05 pF | 2.819e-19 F.s | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 25.6 dB | 21.89 dB | 25.6 dB | 23.57 dB | 316.2 kHz .. 2.63 MHz | 3.246e-19 F.s | 3.244e-19 F.s | +0.07 % | -20.6 deg | 0.4712 dB | 422 fF | 117.8 uA |
| tt_1v08 | 28.86 dB | 24.2 dB | 28.86 dB | 26.25 dB | 316.2 kHz .. 2.512 MHz | 3.43e-19 F.s | 3.548e-19 F.s | -3.34 % | -27.41 deg | 0.5347 dB | 421.1 fF | 105.9 uA |
| ss_1v2 | 30.12 dB | 25.16 dB | 30.12 dB | 27.32 dB | 288.4 kHz .. 2.399 MHz | 3.806e-19 F.s | 4.057e-19 F.s | -6.18 % | -30.56 deg | 0.5354 dB | 448.9 fF | 108.9 uA |
| ss_1v08 | 34.26 dB | 27.72 dB | 34.26 dB | 30.43 dB | 2.291 MHz .. 2.291 MHz | 3.862e-19 F.s | 4.477e-19 F.s | -13.74 % | -39.91 deg | 0.6287 dB | 449.5 fF | 96.97 uA |
| ff_1v2 | 21.86 dB | 18.92 dB | 21.86 dB | 20.28 dB | 331.1 kHz .. 3.02 MHz | 2.658e-19 F.s | 2.594e-19 F.s | +2.47 % | -13.62 deg | 0.4372 dB | 396 fF | 124.5 uA |
| ff_1v08 | 24.62 dB | 21.04 dB | 24.62 dB | 22.67 dB | 346.7 kHz .. 2.754 MHz | 2.859e-19 F.s | 2.819e-19 F.s | +1.42 % | -18.33 deg | 0.4847 dB | 395.1 fF | 112.8 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_FDNR/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 1 | 0.09202 dB | sim_sw not run | - | - |
| tt_1v08 | 1 | 0.02108 dB | sim_sw not run | - | - |
| ss_1v2 | 1 | -0.3449 dB | sim_sw not run | - | - |
| ss_1v08 | 1 | -0.9697 dB | sim_sw not run | - | - |
| ff_1v2 | 1 | 0.7399 dB | sim_sw not run | - | - |
| ff_1v08 | 1 | 0.3588 dB | sim_sw not run | - | - |

From run/sim_FDNR/sim_osc/<corner>/meas.txt (`make sims`).

blocks/sims.tsv gives sim_FDNR no large-signal bench (column large = no: no steady state at large signal with its terminals held; its rival's loop holds it).

Its .ac figures are checked by an .ac with the drive reversed (column second = rev: its .tran runs away with the terminals held).

### Tuning

![sim_FDNR: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_FDNR_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.452e-19 F.s | 1.912e-19 F.s | 1.283 | 3.128 | 2 | 56.66 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.079e-19 F.s | 2.256e-19 F.s | 0.9215 | 2.986 | 3 | 66.84 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.191e-19 F.s | 2.478e-19 F.s | 0.8844 | 3.066 | 4 | 69.1 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.792e-19 F.s | 3.245e-19 F.s | 0.5523 | 2.823 | 5 | 77.38 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.552e-19 F.s | 1.497e-19 F.s | 1.705 | 3.185 | 2 | 43.78 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.256e-19 F.s | 1.694e-19 F.s | 1.331 | 3.123 | 2 | 54.84 % |

From run/sim_FDNR/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 3.907e-19 F.s, sigma/mean 6.48 %, yield within +/-10 % of the no-mismatch 3.862e-19 F.s (ss_1v08): 0.875.

From run/sim_FDNR/sim_mc/mc/meas.txt and its runs, run/sim_FDNR/sim_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.

![sim_FDNR: Monte Carlo at ss_1v08, each run's value at f0 against the no-mismatch value, from |Z_tr| (filled) and from the reactive part (open), the tolerance dotted, the block's supply current on the right axis](sim_FDNR_mc.png)
