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
| sim_R | Z = X, X = 1/G (Ohm) | 0.5987 dB (tt_1v2), 0.678 dB (tt_1v08), 0.6984 dB (ss_1v2), 0.8082 dB (ss_1v08), 0.5109 dB (ff_1v2), 0.5772 dB (ff_1v08) | 0.1582 .. 0.204 dB | 0.5109 .. 0.8082 dB | 0.2544 .. 0.2854 dB | sim_R_zdev: <= 1 dB at every corner, met |
| sim_L | Z = (jw) X, X = C_n1/G^2 (H) | 18.02 dB (tt_1v2), 20.12 dB (tt_1v08), 18.98 dB (ss_1v2), 16.27 dB (ss_1v08), 13.07 dB (ff_1v2), 16.97 dB (ff_1v08) | 1.086 .. 1.614 dB | 13.07 .. 20.12 dB | 15.05 .. 36.37 dB | sim_L_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |
| sim_C | Z = 1/((jw) X), X = C_n1 (F) | 5.362 dB (tt_1v2), 5.515 dB (tt_1v08), 5.509 dB (ss_1v2), 6.126 dB (ss_1v08), 5.691 dB (ff_1v2), 5.359 dB (ff_1v08) | 4.399 .. 4.969 dB | 5.359 .. 6.126 dB | 4.911 .. 5.283 dB | sim_C_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |
| sim_FDNC | Z = (jw)^2 X, X = C_n1 C_n2/G^3 (Ohm.s2) | 16.67 dB (tt_1v2), 18.37 dB (tt_1v08), 18.88 dB (ss_1v2), 20.76 dB (ss_1v08), 14.71 dB (ff_1v2), 16.3 dB (ff_1v08) | 1.324 .. 2.344 dB | 14.71 .. 20.76 dB | 9.657 .. 15.28 dB | sim_FDNC_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |
| sim_FDNR | Z = 1/((jw)^2 X), X = C_n1 C_n2/G (F.s) | 26.85 dB (tt_1v2), 29.4 dB (tt_1v08), 29.97 dB (ss_1v2), 33.07 dB (ss_1v08), 24.28 dB (ff_1v2), 26.54 dB (ff_1v08) | 20.72 .. 26.91 dB | 24.28 .. 33.07 dB | 22.37 .. 29.51 dB | sim_FDNR_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |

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
| tt_1v2 | 505.4 nA | 42.12 uS | - (no node) | - (no node) | 23.74 kOhm | 2.2 MHz |
| tt_1v08 | 496.8 nA | 39.39 uS | - (no node) | - (no node) | 25.38 kOhm | 2.2 MHz |
| ss_1v2 | 498.3 nA | 41.9 uS | - (no node) | - (no node) | 23.87 kOhm | 2.2 MHz |
| ss_1v08 | 488.9 nA | 38.95 uS | - (no node) | - (no node) | 25.67 kOhm | 2.2 MHz |
| ff_1v2 | 512.7 nA | 41.69 uS | - (no node) | - (no node) | 23.99 kOhm | 2.2 MHz |
| ff_1v08 | 504.6 nA | 39.11 uS | - (no node) | - (no node) | 25.57 kOhm | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.5987 dB | 0.1734 dB | 0.5987 dB | 0.2615 dB | 47.86 kHz .. 30.2 MHz | 23.8 kOhm | 23.74 kOhm | +0.24 % | 3.411 deg | -0.3567 dB | 436.7 fF | 24.07 uA |
| tt_1v08 | 0.678 dB | 0.1783 dB | 0.678 dB | 0.2735 dB | 47.86 kHz .. 28.84 MHz | 25.45 kOhm | 25.38 kOhm | +0.25 % | 3.532 deg | -0.3911 dB | 437.8 fF | 22.43 uA |
| ss_1v2 | 0.6984 dB | 0.1582 dB | 0.6984 dB | 0.2544 dB | 45.71 kHz .. 30.2 MHz | 23.92 kOhm | 23.87 kOhm | +0.23 % | 3.273 deg | -0.373 dB | 465.6 fF | 23.4 uA |
| ss_1v08 | 0.8082 dB | 0.1646 dB | 0.8082 dB | 0.2721 dB | 43.65 kHz .. 28.84 MHz | 25.74 kOhm | 25.67 kOhm | +0.25 % | 3.407 deg | -0.4231 dB | 467.7 fF | 21.68 uA |
| ff_1v2 | 0.5109 dB | 0.1979 dB | 0.5109 dB | 0.2751 dB | 54.95 kHz .. 28.84 MHz | 24.04 kOhm | 23.99 kOhm | +0.23 % | 3.677 deg | -0.3442 dB | 408.4 fF | 24.28 uA |
| ff_1v08 | 0.5772 dB | 0.204 dB | 0.5772 dB | 0.2854 dB | 54.95 kHz .. 27.54 MHz | 25.63 kOhm | 25.57 kOhm | +0.26 % | 3.793 deg | -0.3759 dB | 409.4 fF | 22.73 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_R/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | 0 dB | 232.6 mV | 2.005 % | -0.7471 dB |
| tt_1v08 | 0 | 0 dB | 232.6 mV | 2.241 % | -0.7176 dB |
| ss_1v2 | 0 | 0 dB | 232.6 mV | 2.197 % | -0.7516 dB |
| ss_1v08 | 0 | 0 dB | 232.6 mV | 3.265 % | -0.5237 dB |
| ff_1v2 | 0 | 0 dB | 232.6 mV | 1.925 % | -0.7423 dB |
| ff_1v08 | 0 | 0 dB | 232.6 mV | 2.054 % | -0.7338 dB |

From run/sim_R/sim_osc/<corner>/meas.txt and run/sim_R/sim_sw/<corner>/meas.txt (`make sims`).

### Tuning

![sim_R: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_R_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 45.12 kOhm | 12.18 kOhm | 3.704 | 3.685 | 0 | 0.5894 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 48.88 kOhm | 14.08 kOhm | 3.471 | 3.453 | 0 | 0.623 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 45.32 kOhm | 12.72 kOhm | 3.563 | 3.546 | 0 | 0.5542 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 49.31 kOhm | 15.47 kOhm | 3.188 | 3.176 | 0 | 0.59 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 45.88 kOhm | 12.02 kOhm | 3.818 | 3.797 | 0 | 0.6227 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 49.5 kOhm | 13.36 kOhm | 3.704 | 3.683 | 0 | 0.6638 % |

From run/sim_R/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 25.7 kOhm, sigma/mean 3.75 %, yield within +/-10 % of the no-mismatch 25.74 kOhm (ss_1v08): 1.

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
| tt_1v2 | 505.4 nA | 42.12 uS | 12.1 pF | - (no node) | 6.822 mH | 2.2 MHz |
| tt_1v08 | 496.7 nA | 39.39 uS | 12.11 pF | - (no node) | 7.801 mH | 2.2 MHz |
| ss_1v2 | 498.3 nA | 41.9 uS | 13.3 pF | - (no node) | 7.573 mH | 2.2 MHz |
| ss_1v08 | 488.9 nA | 38.95 uS | 13.3 pF | - (no node) | 8.764 mH | 2.2 MHz |
| ff_1v2 | 512.6 nA | 41.68 uS | 10.91 pF | - (no node) | 6.284 mH | 2.2 MHz |
| ff_1v08 | 504.5 nA | 39.1 uS | 10.91 pF | - (no node) | 7.137 mH | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 18.02 dB | 1.259 dB | 18.02 dB | 17.27 dB | 66.07 kHz .. 6.607 MHz | 6.841 mH | 6.822 mH | +0.28 % | 6.949 deg | 7.236 dB | 428 fF | 47.12 uA |
| tt_1v08 | 20.12 dB | 1.367 dB | 20.12 dB | 15.05 dB | 66.07 kHz .. 6.31 MHz | 7.825 mH | 7.801 mH | +0.31 % | 7.264 deg | 8.979 dB | 428.7 fF | 43.86 uA |
| ss_1v2 | 18.98 dB | 1.492 dB | 18.98 dB | 16.69 dB | 63.1 kHz .. 6.026 MHz | 7.612 mH | 7.573 mH | +0.51 % | 6.807 deg | 9.527 dB | 456.7 fF | 45.8 uA |
| ss_1v08 | 16.27 dB | 1.614 dB | 16.27 dB | 36.37 dB | 60.26 kHz .. 5.754 MHz | 8.81 mH | 8.764 mH | +0.53 % | 7.161 deg | 12.45 dB | 458.5 fF | 42.38 uA |
| ff_1v2 | 13.07 dB | 1.086 dB | 13.07 dB | 26.39 dB | 79.43 kHz .. 6.918 MHz | 6.289 mH | 6.284 mH | +0.08 % | 7.345 deg | 5.825 dB | 399.9 fF | 47.54 uA |
| ff_1v08 | 16.97 dB | 1.168 dB | 16.97 dB | 19.04 dB | 79.43 kHz .. 6.607 MHz | 7.144 mH | 7.137 mH | +0.09 % | 7.638 deg | 7.022 dB | 400.5 fF | 44.45 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_L/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | -5.231 dB | 153.1 mV | 0.896 % | -0.7406 dB |
| tt_1v08 | 0 | -3.923 dB | 153.1 mV | 0.8084 % | -0.7672 dB |
| ss_1v2 | 0 | -3.951 dB | 153.1 mV | 0.7911 % | -0.8 dB |
| ss_1v08 | 0 | -2.137 dB | 153.1 mV | 1.092 % | -0.82 dB |
| ff_1v2 | 0 | -9.001 dB | 153.1 mV | 0.8379 % | -0.6512 dB |
| ff_1v08 | 0 | -7.218 dB | 153.1 mV | 0.8809 % | -0.6885 dB |

From run/sim_L/sim_osc/<corner>/meas.txt and run/sim_L/sim_sw/<corner>/meas.txt (`make sims`).

### Tuning

![sim_L: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_L_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 24.54 mH | 1.801 mH | 13.63 | 13.53 | 0 | 0.9083 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 28.83 mH | 2.404 mH | 11.99 | 11.88 | 0 | 1.083 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 27.41 mH | 2.156 mH | 12.71 | 12.53 | 0 | 1.6 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 32.52 mH | 3.171 mH | 10.26 | 10.05 | 0 | 1.914 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 22.72 mH | 1.579 mH | 14.39 | 14.36 | 0 | 0.3086 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 26.45 mH | 1.952 mH | 13.55 | 13.51 | 0 | 0.3822 % |

From run/sim_L/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 8.885 mH, sigma/mean 5.67 %, yield within +/-10 % of the no-mismatch 8.81 mH (ss_1v08): 0.875.

From run/sim_L/sim_mc/mc/meas.txt and its runs, run/sim_L/sim_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.

![sim_L: Monte Carlo at ss_1v08, each run's value at f0 against the no-mismatch value, from |Z_tr| (filled) and from the reactive part (open), the tolerance dotted, the block's supply current on the right axis](sim_L_mc.png)

### The paper's transient

"Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 3: a sine of 200 mV peak at 3 MHz across the element (b held), the current out of b, at 3x the nominal reference current (blocks/sims.tsv). Figures from the fundamentals of the last periods; the paper's as spec/spec.tsv states them (column specification).

![sim_L at tt_1v2: voltage across the element (left axis) and current out of b (right axis), last 3 periods](sim_L_paper.png)

| figure | measured (tt_1v2) | the paper (spec/spec.tsv) |
| --- | --- | --- |
| reference current | 1.5 uA | not stated |
| current amplitude | 6.09 uA | 79.5 uA |
| phase of V over I (ideal 90 deg) | 95.22 deg | 89.77 deg |
| element value from \|V/I\| | 1.742 mH | not stated |
| ideal value at 3x (sim_tune, 2.2 MHz) | 1.797 mH | - |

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
| tt_1v2 | 505.3 nA | 42.12 uS | 1.162 pF | - (no node) | 1.162 pF | 2.2 MHz |
| tt_1v08 | 496.7 nA | 39.39 uS | 1.162 pF | - (no node) | 1.162 pF | 2.2 MHz |
| ss_1v2 | 498.3 nA | 41.9 uS | 1.264 pF | - (no node) | 1.264 pF | 2.2 MHz |
| ss_1v08 | 488.8 nA | 38.95 uS | 1.265 pF | - (no node) | 1.265 pF | 2.2 MHz |
| ff_1v2 | 512.4 nA | 41.67 uS | 1.06 pF | - (no node) | 1.06 pF | 2.2 MHz |
| ff_1v08 | 504.4 nA | 39.1 uS | 1.06 pF | - (no node) | 1.06 pF | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 5.362 dB | 4.828 dB | 5.362 dB | 4.945 dB | 2.291 MHz .. 2.291 MHz | 1.299 pF | 1.162 pF | +11.81 % | 23.44 deg | -2.547 dB | 430.8 fF | 106.4 uA |
| tt_1v08 | 5.515 dB | 4.399 dB | 5.515 dB | 4.939 dB | 2.291 MHz .. 2.291 MHz | 1.323 pF | 1.162 pF | +13.80 % | 25.36 deg | -2.507 dB | 431.9 fF | 98.93 uA |
| ss_1v2 | 5.509 dB | 4.474 dB | 5.509 dB | 4.973 dB | 2.291 MHz .. 2.291 MHz | 1.448 pF | 1.264 pF | +14.50 % | 25.17 deg | -2.435 dB | 460.3 fF | 103.2 uA |
| ss_1v08 | 6.126 dB | 4.572 dB | 6.126 dB | 4.911 dB | 2.291 MHz .. 2.291 MHz | 1.48 pF | 1.265 pF | +16.92 % | 27.85 deg | -2.394 dB | 462.5 fF | 95.38 uA |
| ff_1v2 | 5.691 dB | 4.969 dB | 5.691 dB | 5.283 dB | 331.1 kHz .. 2.512 MHz | 1.164 pF | 1.06 pF | +9.80 % | 22.26 deg | -2.655 dB | 402 fF | 107.6 uA |
| ff_1v08 | 5.359 dB | 4.905 dB | 5.359 dB | 5.045 dB | 2.291 MHz .. 2.291 MHz | 1.181 pF | 1.06 pF | +11.41 % | 23.91 deg | -2.623 dB | 402.9 fF | 100.5 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_C/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | 0 dB | 135.4 mV | 4.507 % | 0.2312 dB |
| tt_1v08 | 0 | 0 dB | 135.4 mV | 6.333 % | 0.298 dB |
| ss_1v2 | 0 | 0 dB | 135.4 mV | 5.982 % | 0.3004 dB |
| ss_1v08 | 0 | 0 dB | 135.4 mV | 10.53 % | 0.4613 dB |
| ff_1v2 | 0 | 0 dB | 135.4 mV | 4.284 % | 0.1914 dB |
| ff_1v08 | 0 | 0 dB | 135.4 mV | 4.594 % | 0.229 dB |

From run/sim_C/sim_osc/<corner>/meas.txt and run/sim_C/sim_sw/<corner>/meas.txt (`make sims`).

### Tuning

![sim_C: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_C_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.755 pF | 1.222 pF | 1.436 | 0.9647 | 0 | 53.52 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.868 pF | 1.229 pF | 1.52 | 0.9642 | 0 | 63.44 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.052 pF | 1.335 pF | 1.537 | 0.9666 | 0 | 64.73 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.169 pF | 1.347 pF | 1.611 | 0.9605 | 0 | 74.12 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.507 pF | 1.113 pF | 1.354 | 0.9612 | 0 | 44.76 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.596 pF | 1.117 pF | 1.429 | 0.9613 | 0 | 53.31 % |

From run/sim_C/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 1.466 pF, sigma/mean 7.57 %, yield within +/-10 % of the no-mismatch 1.48 pF (ss_1v08): 0.8.

From run/sim_C/sim_mc/mc/meas.txt and its runs, run/sim_C/sim_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.

![sim_C: Monte Carlo at ss_1v08, each run's value at f0 against the no-mismatch value, from |Z_tr| (filled) and from the reactive part (open), the tolerance dotted, the block's supply current on the right axis](sim_C_mc.png)

### The paper's transient

"Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 3: a sine of 100 mV peak at 3 MHz across the element (b held), the current out of b, at 1x the nominal reference current (blocks/sims.tsv). Figures from the fundamentals of the last periods; the paper's as spec/spec.tsv states them (column specification).

![sim_C at tt_1v2: voltage across the element (left axis) and current out of b (right axis), last 3 periods](sim_C_paper.png)

| figure | measured (tt_1v2) | the paper (spec/spec.tsv) |
| --- | --- | --- |
| reference current | 500 nA | not stated |
| current amplitude | 2.63 uA | 87 uA |
| phase of V over I (ideal -90 deg) | -60.09 deg | not stated |
| element value from \|V/I\| | 1.395 pF | not stated |
| ideal value at 1x (sim_tune, 2.2 MHz) | 1.162 pF | - |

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
| tt_1v2 | 505.3 nA | 42.12 uS | 12.1 pF | 1.162 pF | 1.882e-10 Ohm.s2 | 2.2 MHz |
| tt_1v08 | 496.7 nA | 39.39 uS | 12.11 pF | 1.162 pF | 2.302e-10 Ohm.s2 | 2.2 MHz |
| ss_1v2 | 498.3 nA | 41.9 uS | 13.3 pF | 1.264 pF | 2.285e-10 Ohm.s2 | 2.2 MHz |
| ss_1v08 | 488.8 nA | 38.95 uS | 13.3 pF | 1.265 pF | 2.847e-10 Ohm.s2 | 2.2 MHz |
| ff_1v2 | 512.5 nA | 41.67 uS | 10.91 pF | 1.06 pF | 1.598e-10 Ohm.s2 | 2.2 MHz |
| ff_1v08 | 504.5 nA | 39.1 uS | 10.91 pF | 1.06 pF | 1.935e-10 Ohm.s2 | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 16.67 dB | 1.583 dB | 16.67 dB | 11.43 dB | 263 kHz .. 6.31 MHz | 1.883e-10 Ohm.s2 | 1.882e-10 Ohm.s2 | +0.10 % | 4.438 deg | 0.1495 dB | 424.4 fF | 70.18 uA |
| tt_1v08 | 18.37 dB | 1.907 dB | 18.37 dB | 13.02 dB | 263 kHz .. 5.754 MHz | 2.303e-10 Ohm.s2 | 2.302e-10 Ohm.s2 | +0.03 % | 4.677 deg | 0.1311 dB | 425.2 fF | 65.29 uA |
| ss_1v2 | 18.88 dB | 1.911 dB | 18.88 dB | 13.49 dB | 251.2 kHz .. 5.754 MHz | 2.284e-10 Ohm.s2 | 2.285e-10 Ohm.s2 | -0.03 % | 4.552 deg | 0.07922 dB | 453.5 fF | 68.2 uA |
| ss_1v08 | 20.76 dB | 2.344 dB | 20.76 dB | 15.28 dB | 263 kHz .. 5.495 MHz | 2.844e-10 Ohm.s2 | 2.847e-10 Ohm.s2 | -0.10 % | 4.656 deg | 0.02447 dB | 455.5 fF | 63.07 uA |
| ff_1v2 | 14.71 dB | 1.324 dB | 14.71 dB | 9.657 dB | 275.4 kHz .. 6.607 MHz | 1.602e-10 Ohm.s2 | 1.598e-10 Ohm.s2 | +0.22 % | 4.655 deg | 0.1669 dB | 395.8 fF | 70.8 uA |
| ff_1v08 | 16.3 dB | 1.592 dB | 16.3 dB | 11.1 dB | 275.4 kHz .. 6.31 MHz | 1.939e-10 Ohm.s2 | 1.935e-10 Ohm.s2 | +0.18 % | 4.86 deg | 0.1751 dB | 396.5 fF | 66.16 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_FDNC/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | -16.56 dB | sim_sw not run | - | - |
| tt_1v08 | 0 | -17.68 dB | sim_sw not run | - | - |
| ss_1v2 | 0 | -18.02 dB | sim_sw not run | - | - |
| ss_1v08 | 0 | -18.67 dB | sim_sw not run | - | - |
| ff_1v2 | 0 | -15.33 dB | sim_sw not run | - | - |
| ff_1v08 | 0 | -15.66 dB | sim_sw not run | - | - |

From run/sim_FDNC/sim_osc/<corner>/meas.txt (`make sims`).

blocks/sims.tsv gives sim_FDNC no large-signal bench (column large = no: no steady state at large signal with its terminals held; its rival's loop holds it).

### Tuning

![sim_FDNC: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_FDNC_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.21e-09 Ohm.s2 | 2.642e-11 Ohm.s2 | 45.78 | 48.1 | 0 | 3.019 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.523e-09 Ohm.s2 | 4.079e-11 Ohm.s2 | 37.35 | 39.56 | 0 | 3.81 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.461e-09 Ohm.s2 | 3.59e-11 Ohm.s2 | 40.69 | 42.97 | 0 | 3.572 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.861e-09 Ohm.s2 | 6.525e-11 Ohm.s2 | 28.52 | 30.64 | 0 | 4.518 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.046e-09 Ohm.s2 | 2.095e-11 Ohm.s2 | 49.95 | 52.41 | 0 | 2.656 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.304e-09 Ohm.s2 | 2.879e-11 Ohm.s2 | 45.3 | 47.85 | 0 | 3.324 % |

From run/sim_FDNC/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 2.886e-10 Ohm.s2, sigma/mean 8.62 %, yield within +/-10 % of the no-mismatch 2.844e-10 Ohm.s2 (ss_1v08): 0.8.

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
| tt_1v2 | 505.3 nA | 42.12 uS | 12.1 pF | 1.162 pF | 3.339e-19 F.s | 2.2 MHz |
| tt_1v08 | 496.6 nA | 39.39 uS | 12.11 pF | 1.162 pF | 3.572e-19 F.s | 2.2 MHz |
| ss_1v2 | 498.3 nA | 41.9 uS | 13.3 pF | 1.264 pF | 4.012e-19 F.s | 2.2 MHz |
| ss_1v08 | 488.8 nA | 38.95 uS | 13.3 pF | 1.265 pF | 4.32e-19 F.s | 2.2 MHz |
| ff_1v2 | 512.4 nA | 41.66 uS | 10.91 pF | 1.06 pF | 2.776e-19 F.s | 2.2 MHz |
| ff_1v08 | 504.4 nA | 39.09 uS | 10.91 pF | 1.06 pF | 2.96e-19 F.s | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 26.85 dB | 22.72 dB | 26.85 dB | 24.59 dB | 316.2 kHz .. 2.63 MHz | 3.282e-19 F.s | 3.339e-19 F.s | -1.69 % | -22.63 deg | 0.5124 dB | 418.4 fF | 116.3 uA |
| tt_1v08 | 29.4 dB | 24.47 dB | 29.4 dB | 26.64 dB | 331.1 kHz .. 2.399 MHz | 3.414e-19 F.s | 3.572e-19 F.s | -4.41 % | -27.94 deg | 0.5617 dB | 416.8 fF | 108.1 uA |
| ss_1v2 | 29.97 dB | 24.98 dB | 29.97 dB | 27.17 dB | 302 kHz .. 2.399 MHz | 3.765e-19 F.s | 4.012e-19 F.s | -6.15 % | -29.59 deg | 0.5439 dB | 443.9 fF | 113 uA |
| ss_1v08 | 33.07 dB | 26.91 dB | 33.07 dB | 29.51 dB | 2.291 MHz .. 2.291 MHz | 3.852e-19 F.s | 4.32e-19 F.s | -10.83 % | -36.46 deg | 0.6125 dB | 443.8 fF | 104.4 uA |
| ff_1v2 | 24.28 dB | 20.72 dB | 24.28 dB | 22.37 dB | 331.1 kHz .. 2.754 MHz | 2.792e-19 F.s | 2.776e-19 F.s | +0.58 % | -17.4 deg | 0.5018 dB | 393 fF | 117.3 uA |
| ff_1v08 | 26.54 dB | 22.37 dB | 26.54 dB | 24.27 dB | 331.1 kHz .. 2.63 MHz | 2.937e-19 F.s | 2.96e-19 F.s | -0.78 % | -21.6 deg | 0.5426 dB | 391.6 fF | 109.6 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_FDNR/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 1 | 0.3498 dB | sim_sw not run | - | - |
| tt_1v08 | 1 | 0.4189 dB | sim_sw not run | - | - |
| ss_1v2 | 1 | 0.019 dB | sim_sw not run | - | - |
| ss_1v08 | 1 | -0.3072 dB | sim_sw not run | - | - |
| ff_1v2 | 1 | 0.7342 dB | sim_sw not run | - | - |
| ff_1v08 | 1 | 0.5526 dB | sim_sw not run | - | - |

From run/sim_FDNR/sim_osc/<corner>/meas.txt (`make sims`).

blocks/sims.tsv gives sim_FDNR no large-signal bench (column large = no: no steady state at large signal with its terminals held; its rival's loop holds it).

Its .ac figures are checked by an .ac with the drive reversed (column second = rev: its .tran runs away with the terminals held).

### Tuning

![sim_FDNR: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_FDNR_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.099e-19 F.s | 1.844e-19 F.s | 1.139 | 3.543 | 3 | 66.13 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.827e-19 F.s | 2.169e-19 F.s | 0.842 | 3.318 | 3 | 72.78 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.985e-19 F.s | 2.334e-19 F.s | 0.8505 | 3.417 | 4 | 73.38 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.7e-19 F.s | 3.074e-19 F.s | 0.553 | 3.039 | 4 | 79.04 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.121e-19 F.s | 1.491e-19 F.s | 1.423 | 3.635 | 2 | 58.99 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.876e-19 F.s | 1.673e-19 F.s | 1.122 | 3.527 | 3 | 66.36 % |

From run/sim_FDNR/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 3.86e-19 F.s, sigma/mean 7.23 %, yield within +/-10 % of the no-mismatch 3.852e-19 F.s (ss_1v08): 0.8.

From run/sim_FDNR/sim_mc/mc/meas.txt and its runs, run/sim_FDNR/sim_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.

![sim_FDNR: Monte Carlo at ss_1v08, each run's value at f0 against the no-mismatch value, from |Z_tr| (filled) and from the reactive part (open), the tolerance dotted, the block's supply current on the right axis](sim_FDNR_mc.png)
