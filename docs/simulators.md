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
| sim_R | Z = X, X = 1/G (Ohm) | 0.691 dB (tt_1v2), 0.7779 dB (tt_1v08), 0.7974 dB (ss_1v2), 0.9185 dB (ss_1v08), 0.6 dB (ff_1v2), 0.6729 dB (ff_1v08) | 0.1155 .. 0.1436 dB | 0.6 .. 0.9185 dB | 0.1579 .. 0.1906 dB | sim_R_zdev: <= 1 dB at every corner, met |
| sim_L | Z = (jw) X, X = C_n1/G^2 (H) | 24.65 dB (tt_1v2), 16.85 dB (tt_1v08), 15.74 dB (ss_1v2), 17.18 dB (ss_1v08), 16.24 dB (ff_1v2), 23.47 dB (ff_1v08) | 0.938 .. 1.392 dB | 15.74 .. 24.65 dB | 13.13 .. 23.28 dB | sim_L_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |
| sim_C | Z = 1/((jw) X), X = C_n1 (F) | 5.836 dB (tt_1v2), 5.887 dB (tt_1v08), 5.818 dB (ss_1v2), 8.795 dB (ss_1v08), 5.791 dB (ff_1v2), 5.858 dB (ff_1v08) | 4.83 .. 5.423 dB | 5.791 .. 8.795 dB | 5.222 .. 6.115 dB | sim_C_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |
| sim_FDNC | Z = (jw)^2 X, X = C_n1 C_n2/G^3 (Ohm.s2) | 17.91 dB (tt_1v2), 19.55 dB (tt_1v08), 20.03 dB (ss_1v2), 21.84 dB (ss_1v08), 16.02 dB (ff_1v2), 17.56 dB (ff_1v08) | 1.784 .. 2.797 dB | 16.02 .. 21.84 dB | 10.86 .. 16.31 dB | sim_FDNC_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |
| sim_FDNR | Z = 1/((jw)^2 X), X = C_n1 C_n2/G (F.s) | 28.88 dB (tt_1v2), 31.57 dB (tt_1v08), 32.13 dB (ss_1v2), 35.49 dB (ss_1v08), 26.21 dB (ff_1v2), 28.58 dB (ff_1v08) | 21.9 .. 27.88 dB | 26.21 .. 35.49 dB | 23.89 .. 31 dB | sim_FDNR_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |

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
| tt_1v2 | 505.4 nA | 41.26 uS | - (no node) | - (no node) | 24.24 kOhm | 2.2 MHz |
| tt_1v08 | 496.6 nA | 38.7 uS | - (no node) | - (no node) | 25.84 kOhm | 2.2 MHz |
| ss_1v2 | 498.2 nA | 41.19 uS | - (no node) | - (no node) | 24.28 kOhm | 2.2 MHz |
| ss_1v08 | 488.6 nA | 38.42 uS | - (no node) | - (no node) | 26.03 kOhm | 2.2 MHz |
| ff_1v2 | 512.5 nA | 40.67 uS | - (no node) | - (no node) | 24.59 kOhm | 2.2 MHz |
| ff_1v08 | 504.4 nA | 38.27 uS | - (no node) | - (no node) | 26.13 kOhm | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.691 dB | 0.1215 dB | 0.691 dB | 0.1658 dB | 43.65 kHz .. 31.62 MHz | 24.31 kOhm | 24.24 kOhm | +0.29 % | 2.953 deg | -0.3164 dB | 462 fF | 24.19 uA |
| tt_1v08 | 0.7779 dB | 0.1298 dB | 0.7779 dB | 0.1762 dB | 43.65 kHz .. 30.2 MHz | 25.92 kOhm | 25.84 kOhm | +0.32 % | 3.082 deg | -0.3504 dB | 463.7 fF | 22.63 uA |
| ss_1v2 | 0.7974 dB | 0.1155 dB | 0.7974 dB | 0.1579 dB | 41.69 kHz .. 31.62 MHz | 24.35 kOhm | 24.28 kOhm | +0.29 % | 2.847 deg | -0.3353 dB | 493 fF | 23.66 uA |
| ss_1v08 | 0.9185 dB | 0.1245 dB | 0.9185 dB | 0.1754 dB | 39.81 kHz .. 30.2 MHz | 26.11 kOhm | 26.03 kOhm | +0.32 % | 2.987 deg | -0.3863 dB | 495.7 fF | 22.01 uA |
| ff_1v2 | 0.6 dB | 0.1353 dB | 0.6 dB | 0.1812 dB | 52.48 kHz .. 30.2 MHz | 24.67 kOhm | 24.59 kOhm | +0.31 % | 3.18 deg | -0.3032 dB | 431.2 fF | 24.27 uA |
| ff_1v08 | 0.6729 dB | 0.1436 dB | 0.6729 dB | 0.1906 dB | 50.12 kHz .. 28.84 MHz | 26.22 kOhm | 26.13 kOhm | +0.33 % | 3.303 deg | -0.3337 dB | 432.7 fF | 22.8 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_R/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | 0 dB | 260.5 mV | 1.268 % | -0.2809 dB |
| tt_1v08 | 0 | 0 dB | 260.5 mV | 1.027 % | -0.2095 dB |
| ss_1v2 | 0 | 0 dB | 260.5 mV | 1.114 % | -0.2366 dB |
| ss_1v08 | 0 | 0 dB | 260.5 mV | 1.151 % | 0.08832 dB |
| ff_1v2 | 0 | 0 dB | 260.5 mV | 1.372 % | -0.286 dB |
| ff_1v08 | 0 | 0 dB | 260.5 mV | 1.292 % | -0.2651 dB |

From run/sim_R/sim_osc/<corner>/meas.txt and run/sim_R/sim_sw/<corner>/meas.txt (`make sims`).

### Tuning

![sim_R: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_R_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 46.32 kOhm | 12.52 kOhm | 3.701 | 3.674 | 0 | 0.8133 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 49.99 kOhm | 14.52 kOhm | 3.442 | 3.417 | 0 | 0.8568 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 46.23 kOhm | 13.1 kOhm | 3.53 | 3.511 | 0 | 0.6339 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 50.15 kOhm | 15.98 kOhm | 3.138 | 3.12 | 0 | 0.8097 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 47.29 kOhm | 12.34 kOhm | 3.831 | 3.801 | 0 | 0.8641 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 50.86 kOhm | 13.75 kOhm | 3.698 | 3.668 | 0 | 0.9156 % |

From run/sim_R/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 26.06 kOhm, sigma/mean 3.54 %, yield within +/-10 % of the no-mismatch 26.11 kOhm (ss_1v08): 1.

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
| tt_1v2 | 505.2 nA | 41.24 uS | 12.13 pF | - (no node) | 7.129 mH | 2.2 MHz |
| tt_1v08 | 496.5 nA | 38.69 uS | 12.13 pF | - (no node) | 8.1 mH | 2.2 MHz |
| ss_1v2 | 498.2 nA | 41.18 uS | 13.32 pF | - (no node) | 7.853 mH | 2.2 MHz |
| ss_1v08 | 488.6 nA | 38.42 uS | 13.32 pF | - (no node) | 9.025 mH | 2.2 MHz |
| ff_1v2 | 512.4 nA | 40.66 uS | 10.93 pF | - (no node) | 6.614 mH | 2.2 MHz |
| ff_1v08 | 504.3 nA | 38.26 uS | 10.93 pF | - (no node) | 7.47 mH | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 24.65 dB | 1.099 dB | 24.65 dB | 13.27 dB | 60.26 kHz .. 6.918 MHz | 7.103 mH | 7.129 mH | -0.37 % | 6.096 deg | 8.509 dB | 457 fF | 47.37 uA |
| tt_1v08 | 16.85 dB | 1.188 dB | 16.85 dB | 19.25 dB | 60.26 kHz .. 6.607 MHz | 8.066 mH | 8.1 mH | -0.43 % | 6.423 deg | 10.69 dB | 458 fF | 44.26 uA |
| ss_1v2 | 15.74 dB | 1.3 dB | 15.74 dB | 22.23 dB | 57.54 kHz .. 6.607 MHz | 7.836 mH | 7.853 mH | -0.21 % | 5.998 deg | 11.39 dB | 487.5 fF | 46.32 uA |
| ss_1v08 | 17.18 dB | 1.392 dB | 17.18 dB | 23.28 dB | 54.95 kHz .. 6.31 MHz | 8.997 mH | 9.025 mH | -0.32 % | 6.361 deg | 15.31 dB | 489.7 fF | 43.03 uA |
| ff_1v2 | 16.24 dB | 0.938 dB | 16.24 dB | 20.41 dB | 75.86 kHz .. 7.244 MHz | 6.58 mH | 6.614 mH | -0.51 % | 6.433 deg | 6.79 dB | 426.6 fF | 47.52 uA |
| ff_1v08 | 23.47 dB | 1.007 dB | 23.47 dB | 13.13 dB | 72.44 kHz .. 7.244 MHz | 7.426 mH | 7.47 mH | -0.59 % | 6.74 deg | 8.232 dB | 427.4 fF | 44.58 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_L/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | -4.222 dB | sim_sw not run | - | - |
| tt_1v08 | 0 | -3.384 dB | sim_sw not run | - | - |
| ss_1v2 | 0 | -2.458 dB | sim_sw not run | - | - |
| ss_1v08 | 0 | -1.521 dB | sim_sw not run | - | - |
| ff_1v2 | 0 | -7.432 dB | sim_sw not run | - | - |
| ff_1v08 | 0 | -6.401 dB | sim_sw not run | - | - |

From run/sim_L/sim_osc/<corner>/meas.txt (`make sims`).

blocks/sims.tsv gives sim_L no large-signal bench (column large = no: no steady state at large signal with its terminals held; its rival's loop holds it).

### Tuning

![sim_L: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_L_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 25.48 mH | 1.899 mH | 13.42 | 13.47 | 0 | 0.5672 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 29.64 mH | 2.553 mH | 11.61 | 11.65 | 0 | 0.6465 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 28.11 mH | 2.282 mH | 12.32 | 12.3 | 0 | 0.3151 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 32.97 mH | 3.377 mH | 9.764 | 9.705 | 0 | 0.5159 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 23.82 mH | 1.665 mH | 14.3 | 14.41 | 0 | 0.8786 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 27.5 mH | 2.066 mH | 13.31 | 13.42 | 0 | 1.006 % |

From run/sim_L/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 9.065 mH, sigma/mean 4.60 %, yield within +/-10 % of the no-mismatch 8.997 mH (ss_1v08): 0.95.

From run/sim_L/sim_mc/mc/meas.txt and its runs, run/sim_L/sim_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.

![sim_L: Monte Carlo at ss_1v08, each run's value at f0 against the no-mismatch value, from |Z_tr| (filled) and from the reactive part (open), the tolerance dotted, the block's supply current on the right axis](sim_L_mc.png)

### The paper's transient

"Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 3: a sine of 200 mV peak at 3 MHz across the element (b held), the current out of b, at 3x the nominal reference current (blocks/sims.tsv). Figures from the fundamentals of the last periods; the paper's as spec/spec.tsv states them (column specification).

![sim_L at tt_1v2: voltage across the element (left axis) and current out of b (right axis), last 3 periods](sim_L_paper.png)

| figure | measured (tt_1v2) | the paper (spec/spec.tsv) |
| --- | --- | --- |
| reference current | 1.5 uA | not stated |
| current amplitude | 5.596 uA | 79.5 uA |
| phase of V over I (ideal 90 deg) | 95.08 deg | 89.77 deg |
| element value from \|V/I\| | 1.896 mH | not stated |
| ideal value at 3x (sim_tune, 2.2 MHz) | 1.899 mH | - |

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
| tt_1v2 | 505.1 nA | 41.24 uS | 1.185 pF | - (no node) | 1.185 pF | 2.2 MHz |
| tt_1v08 | 496.4 nA | 38.69 uS | 1.186 pF | - (no node) | 1.186 pF | 2.2 MHz |
| ss_1v2 | 498.2 nA | 41.18 uS | 1.289 pF | - (no node) | 1.289 pF | 2.2 MHz |
| ss_1v08 | 488.6 nA | 38.42 uS | 1.291 pF | - (no node) | 1.291 pF | 2.2 MHz |
| ff_1v2 | 512.3 nA | 40.65 uS | 1.08 pF | - (no node) | 1.08 pF | 2.2 MHz |
| ff_1v08 | 504.2 nA | 38.25 uS | 1.081 pF | - (no node) | 1.081 pF | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 5.836 dB | 4.83 dB | 5.836 dB | 5.23 dB | 2.291 MHz .. 2.291 MHz | 1.35 pF | 1.185 pF | +13.96 % | 23 deg | -2.548 dB | 456.1 fF | 106.9 uA |
| tt_1v08 | 5.887 dB | 5.013 dB | 5.887 dB | 5.396 dB | 2.291 MHz .. 2.291 MHz | 1.378 pF | 1.186 pF | +16.20 % | 24.97 deg | -2.502 dB | 457.7 fF | 99.78 uA |
| ss_1v2 | 5.818 dB | 5.025 dB | 5.818 dB | 5.369 dB | 2.291 MHz .. 2.291 MHz | 1.507 pF | 1.289 pF | +16.90 % | 24.91 deg | -2.433 dB | 487.4 fF | 104.4 uA |
| ss_1v08 | 8.795 dB | 4.895 dB | 8.795 dB | 6.115 dB | 2.291 MHz .. 2.291 MHz | 1.544 pF | 1.291 pF | +19.61 % | 27.69 deg | -2.384 dB | 490.2 fF | 96.83 uA |
| ff_1v2 | 5.791 dB | 5.423 dB | 5.791 dB | 5.521 dB | 2.291 MHz .. 2.291 MHz | 1.207 pF | 1.08 pF | +11.73 % | 21.68 deg | -2.657 dB | 425 fF | 107.5 uA |
| ff_1v08 | 5.858 dB | 5.004 dB | 5.858 dB | 5.222 dB | 2.291 MHz .. 2.291 MHz | 1.228 pF | 1.081 pF | +13.56 % | 23.35 deg | -2.62 dB | 426.3 fF | 100.7 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_C/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | 0 dB | 154.5 mV | 2.979 % | 0.09524 dB |
| tt_1v08 | 0 | 0 dB | 154.5 mV | 5.286 % | 0.1759 dB |
| ss_1v2 | 0 | 0 dB | 154.5 mV | 4.812 % | 0.1782 dB |
| ss_1v08 | 0 | 0 dB | 154.5 mV | 8.277 % | 0.3843 dB |
| ff_1v2 | 0 | 0 dB | 154.5 mV | 3.306 % | 0.05604 dB |
| ff_1v08 | 0 | 0 dB | 154.5 mV | 3.054 % | 0.09548 dB |

From run/sim_C/sim_osc/<corner>/meas.txt and run/sim_C/sim_sw/<corner>/meas.txt (`make sims`).

### Tuning

![sim_C: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_C_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.977 pF | 1.235 pF | 1.6 | 0.9773 | 0 | 68.67 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.108 pF | 1.246 pF | 1.692 | 0.9764 | 0 | 79.77 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.301 pF | 1.352 pF | 1.703 | 0.9783 | 0 | 80.26 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.396 pF | 1.367 pF | 1.753 | 0.9713 | 0 | 87.59 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.688 pF | 1.124 pF | 1.503 | 0.974 | 0 | 58.26 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.802 pF | 1.129 pF | 1.596 | 0.9742 | 0 | 68.8 % |

From run/sim_C/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 1.556 pF, sigma/mean 5.08 %, yield within +/-10 % of the no-mismatch 1.544 pF (ss_1v08): 0.925.

From run/sim_C/sim_mc/mc/meas.txt and its runs, run/sim_C/sim_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.

![sim_C: Monte Carlo at ss_1v08, each run's value at f0 against the no-mismatch value, from |Z_tr| (filled) and from the reactive part (open), the tolerance dotted, the block's supply current on the right axis](sim_C_mc.png)

### The paper's transient

"Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 3: a sine of 100 mV peak at 3 MHz across the element (b held), the current out of b, at 1x the nominal reference current (blocks/sims.tsv). Figures from the fundamentals of the last periods; the paper's as spec/spec.tsv states them (column specification).

![sim_C at tt_1v2: voltage across the element (left axis) and current out of b (right axis), last 3 periods](sim_C_paper.png)

| figure | measured (tt_1v2) | the paper (spec/spec.tsv) |
| --- | --- | --- |
| reference current | 500 nA | not stated |
| current amplitude | 2.854 uA | 87 uA |
| phase of V over I (ideal -90 deg) | -58.16 deg | not stated |
| element value from \|V/I\| | 1.514 pF | not stated |
| ideal value at 1x (sim_tune, 2.2 MHz) | 1.185 pF | - |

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
| tt_1v2 | 505.2 nA | 41.24 uS | 12.13 pF | 1.185 pF | 2.048e-10 Ohm.s2 | 2.2 MHz |
| tt_1v08 | 496.5 nA | 38.69 uS | 12.13 pF | 1.186 pF | 2.482e-10 Ohm.s2 | 2.2 MHz |
| ss_1v2 | 498.2 nA | 41.18 uS | 13.32 pF | 1.289 pF | 2.458e-10 Ohm.s2 | 2.2 MHz |
| ss_1v08 | 488.6 nA | 38.42 uS | 13.32 pF | 1.291 pF | 3.032e-10 Ohm.s2 | 2.2 MHz |
| ff_1v2 | 512.4 nA | 40.66 uS | 10.93 pF | 1.08 pF | 1.757e-10 Ohm.s2 | 2.2 MHz |
| ff_1v08 | 504.3 nA | 38.26 uS | 10.93 pF | 1.081 pF | 2.111e-10 Ohm.s2 | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 17.91 dB | 2.024 dB | 17.91 dB | 12.59 dB | 229.1 kHz .. 5.495 MHz | 2.044e-10 Ohm.s2 | 2.048e-10 Ohm.s2 | -0.19 % | 3.822 deg | 0.05524 dB | 453.7 fF | 70.55 uA |
| tt_1v08 | 19.55 dB | 2.369 dB | 19.55 dB | 14.13 dB | 239.9 kHz .. 5.248 MHz | 2.475e-10 Ohm.s2 | 2.482e-10 Ohm.s2 | -0.28 % | 4.019 deg | 0.001044 dB | 454.8 fF | 65.88 uA |
| ss_1v2 | 20.03 dB | 2.343 dB | 20.03 dB | 14.58 dB | 229.1 kHz .. 5.248 MHz | 2.451e-10 Ohm.s2 | 2.458e-10 Ohm.s2 | -0.30 % | 3.879 deg | -0.05672 dB | 484.6 fF | 68.99 uA |
| ss_1v08 | 21.84 dB | 2.797 dB | 21.84 dB | 16.31 dB | 251.2 kHz .. 4.786 MHz | 3.02e-10 Ohm.s2 | 3.032e-10 Ohm.s2 | -0.42 % | 3.907 deg | -0.1574 dB | 487 fF | 64.04 uA |
| ff_1v2 | 16.02 dB | 1.784 dB | 16.02 dB | 10.86 dB | 239.9 kHz .. 5.754 MHz | 1.756e-10 Ohm.s2 | 1.757e-10 Ohm.s2 | -0.09 % | 4.049 deg | 0.1032 dB | 422.8 fF | 70.77 uA |
| ff_1v08 | 17.56 dB | 2.075 dB | 17.56 dB | 12.28 dB | 251.2 kHz .. 5.495 MHz | 2.108e-10 Ohm.s2 | 2.111e-10 Ohm.s2 | -0.16 % | 4.233 deg | 0.08409 dB | 423.7 fF | 66.36 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_FDNC/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | -17.42 dB | sim_sw not run | - | - |
| tt_1v08 | 0 | -17.87 dB | sim_sw not run | - | - |
| ss_1v2 | 0 | -18.33 dB | sim_sw not run | - | - |
| ss_1v08 | 0 | -18.88 dB | sim_sw not run | - | - |
| ff_1v2 | 0 | -15.29 dB | sim_sw not run | - | - |
| ff_1v08 | 0 | -15.68 dB | sim_sw not run | - | - |

From run/sim_FDNC/sim_osc/<corner>/meas.txt (`make sims`).

blocks/sims.tsv gives sim_FDNC no large-signal bench (column large = no: no steady state at large signal with its terminals held; its rival's loop holds it).

### Tuning

![sim_FDNC: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_FDNC_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.316e-09 Ohm.s2 | 2.889e-11 Ohm.s2 | 45.58 | 48.35 | 0 | 4.423 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.636e-09 Ohm.s2 | 4.514e-11 Ohm.s2 | 36.25 | 38.86 | 0 | 5.459 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.564e-09 Ohm.s2 | 3.95e-11 Ohm.s2 | 39.59 | 42.26 | 0 | 5.064 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.962e-09 Ohm.s2 | 7.254e-11 Ohm.s2 | 27.05 | 29.41 | 0 | 6.271 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.153e-09 Ohm.s2 | 2.286e-11 Ohm.s2 | 50.44 | 53.36 | 0 | 3.998 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.421e-09 Ohm.s2 | 3.163e-11 Ohm.s2 | 44.91 | 47.95 | 0 | 4.9 % |

From run/sim_FDNC/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 3.049e-10 Ohm.s2, sigma/mean 6.28 %, yield within +/-10 % of the no-mismatch 3.02e-10 Ohm.s2 (ss_1v08): 0.925.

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
| tt_1v2 | 505.1 nA | 41.24 uS | 12.13 pF | 1.185 pF | 3.483e-19 F.s | 2.2 MHz |
| tt_1v08 | 496.4 nA | 38.69 uS | 12.13 pF | 1.186 pF | 3.717e-19 F.s | 2.2 MHz |
| ss_1v2 | 498.2 nA | 41.18 uS | 13.32 pF | 1.289 pF | 4.169e-19 F.s | 2.2 MHz |
| ss_1v08 | 488.6 nA | 38.42 uS | 13.32 pF | 1.291 pF | 4.476e-19 F.s | 2.2 MHz |
| ff_1v2 | 512.2 nA | 40.65 uS | 10.93 pF | 1.08 pF | 2.905e-19 F.s | 2.2 MHz |
| ff_1v08 | 504.2 nA | 38.25 uS | 10.93 pF | 1.081 pF | 3.09e-19 F.s | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 28.88 dB | 23.85 dB | 28.88 dB | 26.1 dB | 263 kHz .. 2.399 MHz | 3.302e-19 F.s | 3.483e-19 F.s | -5.21 % | -26.03 deg | 0.5527 dB | 452.7 fF | 116.9 uA |
| tt_1v08 | 31.57 dB | 25.54 dB | 31.57 dB | 28.15 dB | 2.291 MHz .. 2.291 MHz | 3.391e-19 F.s | 3.717e-19 F.s | -8.77 % | -31.33 deg | 0.6123 dB | 452.5 fF | 109.1 uA |
| ss_1v2 | 32.13 dB | 26.02 dB | 32.13 dB | 28.65 dB | 2.291 MHz .. 2.291 MHz | 3.731e-19 F.s | 4.169e-19 F.s | -10.51 % | -32.91 deg | 0.597 dB | 481.8 fF | 114.3 uA |
| ss_1v08 | 35.49 dB | 27.88 dB | 35.49 dB | 31 dB | 2.291 MHz .. 2.291 MHz | 3.765e-19 F.s | 4.476e-19 F.s | -15.89 % | -39.58 deg | 0.6781 dB | 483.3 fF | 106.1 uA |
| ff_1v2 | 26.21 dB | 21.9 dB | 26.21 dB | 23.89 dB | 263 kHz .. 2.63 MHz | 2.844e-19 F.s | 2.905e-19 F.s | -2.10 % | -20.68 deg | 0.5294 dB | 423.2 fF | 117.3 uA |
| ff_1v08 | 28.58 dB | 23.5 dB | 28.58 dB | 25.78 dB | 275.4 kHz .. 2.512 MHz | 2.959e-19 F.s | 3.09e-19 F.s | -4.26 % | -25.01 deg | 0.5794 dB | 423 fF | 109.9 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_FDNR/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 1 | -1.684 dB | sim_sw not run | - | - |
| tt_1v08 | 1 | -1.58 dB | sim_sw not run | - | - |
| ss_1v2 | 1 | -1.8 dB | sim_sw not run | - | - |
| ss_1v08 | 1 | -2.317 dB | sim_sw not run | - | - |
| ff_1v2 | 1 | -1.303 dB | sim_sw not run | - | - |
| ff_1v08 | 1 | -1.448 dB | sim_sw not run | - | - |

From run/sim_FDNR/sim_osc/<corner>/meas.txt (`make sims`).

blocks/sims.tsv gives sim_FDNR no large-signal bench (column large = no: no steady state at large signal with its terminals held; its rival's loop holds it).

Its .ac figures are checked by an .ac with the drive reversed (column second = rev: its .tran runs away with the terminals held).

### Tuning

![sim_FDNR: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_FDNR_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.898e-19 F.s | 1.908e-19 F.s | 0.9945 | 3.582 | 3 | 70.91 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.654e-19 F.s | 2.254e-19 F.s | 0.7338 | 3.329 | 4 | 76.52 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.808e-19 F.s | 2.421e-19 F.s | 0.7466 | 3.428 | 4 | 76.84 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.551e-19 F.s | 3.19e-19 F.s | 0.4864 | 3.022 | 5 | 81.66 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.919e-19 F.s | 1.541e-19 F.s | 1.245 | 3.693 | 3 | 64.89 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.695e-19 F.s | 1.733e-19 F.s | 0.9778 | 3.564 | 3 | 71.17 % |

From run/sim_FDNR/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 3.791e-19 F.s, sigma/mean 6.19 %, yield within +/-10 % of the no-mismatch 3.765e-19 F.s (ss_1v08): 0.875.

From run/sim_FDNR/sim_mc/mc/meas.txt and its runs, run/sim_FDNR/sim_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.

![sim_FDNR: Monte Carlo at ss_1v08, each run's value at f0 against the no-mismatch value, from |Z_tr| (filled) and from the reactive part (open), the tolerance dotted, the block's supply current on the right axis](sim_FDNR_mc.png)
