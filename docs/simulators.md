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
| sim_R | Z = X, X = 1/G (Ohm) | 0.5874 dB (tt_1v2), 0.6633 dB (tt_1v08), 0.6829 dB (ss_1v2), 0.7886 dB (ss_1v08), 0.5005 dB (ff_1v2), 0.5649 dB (ff_1v08) | 0.1492 .. 0.1984 dB | 0.5005 .. 0.7886 dB | 0.239 .. 0.2691 dB | sim_R_zdev: <= 1 dB at every corner, met |
| sim_L | Z = (jw) X, X = C_n1/G^2 (H) | 18.5 dB (tt_1v2), 21.6 dB (tt_1v08), 20.55 dB (ss_1v2), 16.06 dB (ss_1v08), 13.06 dB (ff_1v2), 17.66 dB (ff_1v08) | 1.197 .. 1.681 dB | 13.06 .. 21.6 dB | 14.62 .. 29.81 dB | sim_L_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |
| sim_C | Z = 1/((jw) X), X = C_n1 (F) | 5.423 dB (tt_1v2), 5.591 dB (tt_1v08), 5.581 dB (ss_1v2), 5.635 dB (ss_1v08), 5.81 dB (ff_1v2), 5.443 dB (ff_1v08) | 4.468 .. 5.12 dB | 5.423 .. 5.81 dB | 5.008 .. 5.411 dB | sim_C_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |
| sim_FDNC | Z = (jw)^2 X, X = C_n1 C_n2/G^3 (Ohm.s2) | 16.66 dB (tt_1v2), 18.28 dB (tt_1v08), 18.72 dB (ss_1v2), 20.52 dB (ss_1v08), 14.84 dB (ff_1v2), 16.36 dB (ff_1v08) | 1.58 .. 2.596 dB | 14.84 .. 20.52 dB | 9.825 .. 15.08 dB | sim_FDNC_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |
| sim_FDNR | Z = 1/((jw)^2 X), X = C_n1 C_n2/G (F.s) | 26.77 dB (tt_1v2), 29.2 dB (tt_1v08), 29.66 dB (ss_1v2), 32.59 dB (ss_1v08), 24.39 dB (ff_1v2), 26.57 dB (ff_1v08) | 20.82 .. 26.63 dB | 24.39 .. 32.59 dB | 22.49 .. 29.18 dB | sim_FDNR_zdev: <= 1 dB at every corner, **not met** (past at tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08) |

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
| tt_1v2 | 505.4 nA | 42.26 uS | - (no node) | - (no node) | 23.66 kOhm | 2.2 MHz |
| tt_1v08 | 496.6 nA | 39.65 uS | - (no node) | - (no node) | 25.22 kOhm | 2.2 MHz |
| ss_1v2 | 498.2 nA | 42.26 uS | - (no node) | - (no node) | 23.67 kOhm | 2.2 MHz |
| ss_1v08 | 488.6 nA | 39.42 uS | - (no node) | - (no node) | 25.37 kOhm | 2.2 MHz |
| ff_1v2 | 512.5 nA | 41.61 uS | - (no node) | - (no node) | 24.03 kOhm | 2.2 MHz |
| ff_1v08 | 504.4 nA | 39.15 uS | - (no node) | - (no node) | 25.54 kOhm | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.5874 dB | 0.1648 dB | 0.5874 dB | 0.2469 dB | 45.71 kHz .. 30.2 MHz | 23.73 kOhm | 23.66 kOhm | +0.27 % | 3.35 deg | -0.3404 dB | 441.1 fF | 24.19 uA |
| tt_1v08 | 0.6633 dB | 0.1709 dB | 0.6633 dB | 0.2574 dB | 45.71 kHz .. 28.84 MHz | 25.3 kOhm | 25.22 kOhm | +0.29 % | 3.466 deg | -0.3736 dB | 442.3 fF | 22.63 uA |
| ss_1v2 | 0.6829 dB | 0.1492 dB | 0.6829 dB | 0.239 dB | 43.65 kHz .. 31.62 MHz | 23.73 kOhm | 23.67 kOhm | +0.27 % | 3.192 deg | -0.356 dB | 469.5 fF | 23.66 uA |
| ss_1v08 | 0.7886 dB | 0.1565 dB | 0.7886 dB | 0.2558 dB | 43.65 kHz .. 28.84 MHz | 25.44 kOhm | 25.37 kOhm | +0.30 % | 3.321 deg | -0.4052 dB | 471.7 fF | 22.01 uA |
| ff_1v2 | 0.5005 dB | 0.1923 dB | 0.5005 dB | 0.2593 dB | 54.95 kHz .. 30.2 MHz | 24.1 kOhm | 24.03 kOhm | +0.29 % | 3.637 deg | -0.3291 dB | 413.4 fF | 24.27 uA |
| ff_1v08 | 0.5649 dB | 0.1984 dB | 0.5649 dB | 0.2691 dB | 52.48 kHz .. 27.54 MHz | 25.62 kOhm | 25.54 kOhm | +0.31 % | 3.749 deg | -0.3592 dB | 414.5 fF | 22.8 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_R/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | 0 dB | 251.1 mV | 2.137 % | -0.7912 dB |
| tt_1v08 | 0 | 0 dB | 251.1 mV | 2.339 % | -0.7421 dB |
| ss_1v2 | 0 | 0 dB | 251.1 mV | 2.302 % | -0.7752 dB |
| ss_1v08 | 0 | 0 dB | 251.1 mV | 3.551 % | -0.4997 dB |
| ff_1v2 | 0 | 0 dB | 251.1 mV | 2.066 % | -0.7792 dB |
| ff_1v08 | 0 | 0 dB | 251.1 mV | 2.181 % | -0.779 dB |

From run/sim_R/sim_osc/<corner>/meas.txt and run/sim_R/sim_sw/<corner>/meas.txt (`make sims`).

### Tuning

![sim_R: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_R_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 45.22 kOhm | 12.16 kOhm | 3.718 | 3.692 | 0 | 0.7598 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 48.8 kOhm | 14.12 kOhm | 3.455 | 3.431 | 0 | 0.7998 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 45.04 kOhm | 12.71 kOhm | 3.542 | 3.525 | 0 | 0.5734 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 48.85 kOhm | 15.53 kOhm | 3.147 | 3.129 | 0 | 0.7521 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 46.26 kOhm | 12 kOhm | 3.854 | 3.825 | 0 | 0.8102 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 49.59 kOhm | 13.38 kOhm | 3.705 | 3.684 | 0 | 0.7035 % |

From run/sim_R/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 25.4 kOhm, sigma/mean 3.62 %, yield within +/-10 % of the no-mismatch 25.44 kOhm (ss_1v08): 0.925.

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
| tt_1v2 | 505.2 nA | 42.25 uS | 12.11 pF | - (no node) | 6.783 mH | 2.2 MHz |
| tt_1v08 | 496.5 nA | 39.64 uS | 12.11 pF | - (no node) | 7.706 mH | 2.2 MHz |
| ss_1v2 | 498.2 nA | 42.25 uS | 13.3 pF | - (no node) | 7.449 mH | 2.2 MHz |
| ss_1v08 | 488.6 nA | 39.42 uS | 13.3 pF | - (no node) | 8.56 mH | 2.2 MHz |
| ff_1v2 | 512.4 nA | 41.6 uS | 10.92 pF | - (no node) | 6.31 mH | 2.2 MHz |
| ff_1v08 | 504.3 nA | 39.14 uS | 10.92 pF | - (no node) | 7.126 mH | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 18.5 dB | 1.355 dB | 18.5 dB | 17.2 dB | 66.07 kHz .. 6.31 MHz | 6.779 mH | 6.783 mH | -0.06 % | 6.873 deg | 7.31 dB | 434.3 fF | 47.37 uA |
| tt_1v08 | 21.6 dB | 1.461 dB | 21.6 dB | 14.62 dB | 66.07 kHz .. 6.026 MHz | 7.7 mH | 7.706 mH | -0.08 % | 7.174 deg | 9 dB | 435.1 fF | 44.26 uA |
| ss_1v2 | 20.55 dB | 1.565 dB | 20.55 dB | 15.89 dB | 63.1 kHz .. 6.026 MHz | 7.458 mH | 7.449 mH | +0.13 % | 6.674 deg | 9.436 dB | 462.4 fF | 46.33 uA |
| ss_1v08 | 16.06 dB | 1.681 dB | 16.06 dB | 29.81 dB | 60.26 kHz .. 5.754 MHz | 8.568 mH | 8.56 mH | +0.08 % | 7.011 deg | 12.23 dB | 464.4 fF | 43.03 uA |
| ff_1v2 | 13.06 dB | 1.197 dB | 13.06 dB | 24.86 dB | 83.18 kHz .. 6.607 MHz | 6.295 mH | 6.31 mH | -0.24 % | 7.327 deg | 5.977 dB | 406.9 fF | 47.52 uA |
| ff_1v08 | 17.66 dB | 1.28 dB | 17.66 dB | 18.39 dB | 79.43 kHz .. 6.31 MHz | 7.106 mH | 7.126 mH | -0.27 % | 7.61 deg | 7.164 dB | 407.5 fF | 44.58 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_L/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | -5.569 dB | 163.1 mV | 1.093 % | -0.8854 dB |
| tt_1v08 | 0 | -4.259 dB | 163.1 mV | 1.049 % | -0.9072 dB |
| ss_1v2 | 0 | -3.252 dB | 163.1 mV | 1 % | -0.9506 dB |
| ss_1v08 | 0 | -2.229 dB | 163.1 mV | 1.445 % | -0.9374 dB |
| ff_1v2 | 0 | -8.496 dB | 163.1 mV | 1.072 % | -0.791 dB |
| ff_1v08 | 0 | -6.96 dB | 163.1 mV | 1.065 % | -0.8311 dB |

From run/sim_L/sim_osc/<corner>/meas.txt and run/sim_L/sim_sw/<corner>/meas.txt (`make sims`).

### Tuning

![sim_L: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_L_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 24.49 mH | 1.794 mH | 13.65 | 13.58 | 0 | 0.5639 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 28.51 mH | 2.416 mH | 11.8 | 11.73 | 0 | 0.6357 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 26.93 mH | 2.152 mH | 12.51 | 12.38 | 0 | 1.12 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 31.63 mH | 3.192 mH | 9.909 | 9.751 | 0 | 1.296 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 22.96 mH | 1.576 mH | 14.57 | 14.57 | 0 | 0.3272 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 26.53 mH | 1.958 mH | 13.55 | 13.55 | 0 | 0.3776 % |

From run/sim_L/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 8.681 mH, sigma/mean 4.55 %, yield within +/-10 % of the no-mismatch 8.568 mH (ss_1v08): 0.925.

From run/sim_L/sim_mc/mc/meas.txt and its runs, run/sim_L/sim_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.

![sim_L: Monte Carlo at ss_1v08, each run's value at f0 against the no-mismatch value, from |Z_tr| (filled) and from the reactive part (open), the tolerance dotted, the block's supply current on the right axis](sim_L_mc.png)

### The paper's transient

"Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 3: a sine of 200 mV peak at 3 MHz across the element (b held), the current out of b, at 3x the nominal reference current (blocks/sims.tsv). Figures from the fundamentals of the last periods; the paper's as spec/spec.tsv states them (column specification).

![sim_L at tt_1v2: voltage across the element (left axis) and current out of b (right axis), last 3 periods](sim_L_paper.png)

| figure | measured (tt_1v2) | the paper (spec/spec.tsv) |
| --- | --- | --- |
| reference current | 1.5 uA | not stated |
| current amplitude | 6.136 uA | 79.5 uA |
| phase of V over I (ideal 90 deg) | 94.78 deg | 89.77 deg |
| element value from \|V/I\| | 1.729 mH | not stated |
| ideal value at 3x (sim_tune, 2.2 MHz) | 1.793 mH | - |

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
| tt_1v2 | 505.1 nA | 42.25 uS | 1.166 pF | - (no node) | 1.166 pF | 2.2 MHz |
| tt_1v08 | 496.4 nA | 39.64 uS | 1.166 pF | - (no node) | 1.166 pF | 2.2 MHz |
| ss_1v2 | 498.2 nA | 42.25 uS | 1.268 pF | - (no node) | 1.268 pF | 2.2 MHz |
| ss_1v08 | 488.6 nA | 39.42 uS | 1.269 pF | - (no node) | 1.269 pF | 2.2 MHz |
| ff_1v2 | 512.3 nA | 41.59 uS | 1.064 pF | - (no node) | 1.064 pF | 2.2 MHz |
| ff_1v08 | 504.2 nA | 39.14 uS | 1.065 pF | - (no node) | 1.065 pF | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 5.423 dB | 4.988 dB | 5.423 dB | 5.097 dB | 2.291 MHz .. 2.291 MHz | 1.305 pF | 1.166 pF | +11.93 % | 22.68 deg | -2.56 dB | 437.7 fF | 106.9 uA |
| tt_1v08 | 5.591 dB | 4.468 dB | 5.591 dB | 5.008 dB | 2.291 MHz .. 2.291 MHz | 1.328 pF | 1.166 pF | +13.85 % | 24.52 deg | -2.522 dB | 438.7 fF | 99.78 uA |
| ss_1v2 | 5.581 dB | 4.528 dB | 5.581 dB | 5.033 dB | 2.291 MHz .. 2.291 MHz | 1.45 pF | 1.268 pF | +14.40 % | 24.31 deg | -2.451 dB | 466.5 fF | 104.4 uA |
| ss_1v08 | 5.635 dB | 4.664 dB | 5.635 dB | 5.019 dB | 2.291 MHz .. 2.291 MHz | 1.481 pF | 1.269 pF | +16.68 % | 26.88 deg | -2.413 dB | 468.6 fF | 96.83 uA |
| ff_1v2 | 5.81 dB | 5.12 dB | 5.81 dB | 5.411 dB | 288.4 kHz .. 2.399 MHz | 1.172 pF | 1.064 pF | +10.07 % | 21.56 deg | -2.667 dB | 409.6 fF | 107.5 uA |
| ff_1v08 | 5.443 dB | 5.064 dB | 5.443 dB | 5.187 dB | 2.291 MHz .. 2.291 MHz | 1.189 pF | 1.065 pF | +11.66 % | 23.14 deg | -2.636 dB | 410.4 fF | 100.7 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_C/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | 0 dB | 145.4 mV | 4.554 % | 0.2469 dB |
| tt_1v08 | 0 | 0 dB | 145.4 mV | 7.226 % | 0.3179 dB |
| ss_1v2 | 0 | 0 dB | 145.4 mV | 6.787 % | 0.318 dB |
| ss_1v08 | 0 | 0 dB | 145.4 mV | 11.17 % | 0.4694 dB |
| ff_1v2 | 0 | 0 dB | 145.4 mV | 4.2 % | 0.2041 dB |
| ff_1v08 | 0 | 0 dB | 145.4 mV | 4.694 % | 0.2545 dB |

From run/sim_C/sim_osc/<corner>/meas.txt and run/sim_C/sim_sw/<corner>/meas.txt (`make sims`).

### Tuning

![sim_C: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_C_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.779 pF | 1.225 pF | 1.452 | 0.962 | 0 | 55.34 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.894 pF | 1.233 pF | 1.536 | 0.9618 | 0 | 65.35 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.07 pF | 1.338 pF | 1.548 | 0.9643 | 0 | 65.97 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.193 pF | 1.349 pF | 1.626 | 0.9585 | 0 | 75.8 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.533 pF | 1.116 pF | 1.373 | 0.958 | 0 | 46.98 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.624 pF | 1.12 pF | 1.449 | 0.9583 | 0 | 55.65 % |

From run/sim_C/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 1.472 pF, sigma/mean 6.30 %, yield within +/-10 % of the no-mismatch 1.481 pF (ss_1v08): 0.925.

From run/sim_C/sim_mc/mc/meas.txt and its runs, run/sim_C/sim_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.

![sim_C: Monte Carlo at ss_1v08, each run's value at f0 against the no-mismatch value, from |Z_tr| (filled) and from the reactive part (open), the tolerance dotted, the block's supply current on the right axis](sim_C_mc.png)

### The paper's transient

"Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 3: a sine of 100 mV peak at 3 MHz across the element (b held), the current out of b, at 1x the nominal reference current (blocks/sims.tsv). Figures from the fundamentals of the last periods; the paper's as spec/spec.tsv states them (column specification).

![sim_C at tt_1v2: voltage across the element (left axis) and current out of b (right axis), last 3 periods](sim_C_paper.png)

| figure | measured (tt_1v2) | the paper (spec/spec.tsv) |
| --- | --- | --- |
| reference current | 500 nA | not stated |
| current amplitude | 2.649 uA | 87 uA |
| phase of V over I (ideal -90 deg) | -60.84 deg | not stated |
| element value from \|V/I\| | 1.406 pF | not stated |
| ideal value at 1x (sim_tune, 2.2 MHz) | 1.166 pF | - |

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
| tt_1v2 | 505.2 nA | 42.25 uS | 12.11 pF | 1.166 pF | 1.872e-10 Ohm.s2 | 2.2 MHz |
| tt_1v08 | 496.5 nA | 39.64 uS | 12.11 pF | 1.166 pF | 2.268e-10 Ohm.s2 | 2.2 MHz |
| ss_1v2 | 498.2 nA | 42.25 uS | 13.3 pF | 1.268 pF | 2.235e-10 Ohm.s2 | 2.2 MHz |
| ss_1v08 | 488.6 nA | 39.42 uS | 13.3 pF | 1.269 pF | 2.756e-10 Ohm.s2 | 2.2 MHz |
| ff_1v2 | 512.4 nA | 41.59 uS | 10.92 pF | 1.064 pF | 1.615e-10 Ohm.s2 | 2.2 MHz |
| ff_1v08 | 504.3 nA | 39.14 uS | 10.92 pF | 1.065 pF | 1.939e-10 Ohm.s2 | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 16.66 dB | 1.835 dB | 16.66 dB | 11.46 dB | 218.8 kHz .. 5.754 MHz | 1.871e-10 Ohm.s2 | 1.872e-10 Ohm.s2 | -0.05 % | 4.549 deg | 0.1006 dB | 432.5 fF | 70.55 uA |
| tt_1v08 | 18.28 dB | 2.17 dB | 18.28 dB | 12.97 dB | 229.1 kHz .. 5.495 MHz | 2.265e-10 Ohm.s2 | 2.268e-10 Ohm.s2 | -0.12 % | 4.723 deg | 0.07873 dB | 433.1 fF | 65.88 uA |
| ss_1v2 | 18.72 dB | 2.157 dB | 18.72 dB | 13.38 dB | 218.8 kHz .. 5.495 MHz | 2.231e-10 Ohm.s2 | 2.235e-10 Ohm.s2 | -0.17 % | 4.518 deg | 0.03489 dB | 460.7 fF | 68.99 uA |
| ss_1v08 | 20.52 dB | 2.596 dB | 20.52 dB | 15.08 dB | 239.9 kHz .. 5.012 MHz | 2.75e-10 Ohm.s2 | 2.756e-10 Ohm.s2 | -0.24 % | 4.533 deg | -0.01208 dB | 462.6 fF | 64.04 uA |
| ff_1v2 | 14.84 dB | 1.58 dB | 14.84 dB | 9.825 dB | 229.1 kHz .. 6.026 MHz | 1.616e-10 Ohm.s2 | 1.615e-10 Ohm.s2 | +0.05 % | 4.902 deg | 0.1212 dB | 404.8 fF | 70.77 uA |
| ff_1v08 | 16.36 dB | 1.863 dB | 16.36 dB | 11.2 dB | 239.9 kHz .. 5.754 MHz | 1.939e-10 Ohm.s2 | 1.939e-10 Ohm.s2 | -0.00 % | 5.059 deg | 0.1217 dB | 405.2 fF | 66.36 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_FDNC/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0 | -17.63 dB | sim_sw not run | - | - |
| tt_1v08 | 0 | -18.05 dB | sim_sw not run | - | - |
| ss_1v2 | 0 | -18.46 dB | sim_sw not run | - | - |
| ss_1v08 | 0 | -19.36 dB | sim_sw not run | - | - |
| ff_1v2 | 0 | -15.45 dB | sim_sw not run | - | - |
| ff_1v08 | 0 | -15.85 dB | sim_sw not run | - | - |

From run/sim_FDNC/sim_osc/<corner>/meas.txt (`make sims`).

blocks/sims.tsv gives sim_FDNC no large-signal bench (column large = no: no steady state at large signal with its terminals held; its rival's loop holds it).

### Tuning

![sim_FDNC: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_FDNC_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.203e-09 Ohm.s2 | 2.634e-11 Ohm.s2 | 45.66 | 48.24 | 0 | 3.89 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.495e-09 Ohm.s2 | 4.121e-11 Ohm.s2 | 36.28 | 38.7 | 0 | 4.812 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.422e-09 Ohm.s2 | 3.587e-11 Ohm.s2 | 39.63 | 42.1 | 0 | 4.456 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.785e-09 Ohm.s2 | 6.598e-11 Ohm.s2 | 27.05 | 29.25 | 0 | 5.532 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.06e-09 Ohm.s2 | 2.094e-11 Ohm.s2 | 50.64 | 53.38 | 0 | 3.516 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.306e-09 Ohm.s2 | 2.898e-11 Ohm.s2 | 45.06 | 47.91 | 0 | 4.322 % |

From run/sim_FDNC/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 2.802e-10 Ohm.s2, sigma/mean 7.09 %, yield within +/-10 % of the no-mismatch 2.75e-10 Ohm.s2 (ss_1v08): 0.9.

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
| tt_1v2 | 505.1 nA | 42.25 uS | 12.11 pF | 1.166 pF | 3.342e-19 F.s | 2.2 MHz |
| tt_1v08 | 496.4 nA | 39.63 uS | 12.11 pF | 1.166 pF | 3.564e-19 F.s | 2.2 MHz |
| ss_1v2 | 498.2 nA | 42.25 uS | 13.3 pF | 1.268 pF | 3.99e-19 F.s | 2.2 MHz |
| ss_1v08 | 488.6 nA | 39.42 uS | 13.3 pF | 1.269 pF | 4.283e-19 F.s | 2.2 MHz |
| ff_1v2 | 512.2 nA | 41.59 uS | 10.92 pF | 1.064 pF | 2.795e-19 F.s | 2.2 MHz |
| ff_1v08 | 504.2 nA | 39.13 uS | 10.92 pF | 1.065 pF | 2.971e-19 F.s | 2.2 MHz |

| corner | zdev_db, the worse of Z_tr and Z_gnd | zdev_tr_db | zdev_gnd_db | zdev_flt_db | 1 dB band of Z_tr | value at f0 | ideal | value/ideal - 1 | phase error at f0 | flt_db | csh_a | idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 26.77 dB | 22.68 dB | 26.77 dB | 24.55 dB | 263 kHz .. 2.512 MHz | 3.249e-19 F.s | 3.342e-19 F.s | -2.78 % | -22.86 deg | 0.5045 dB | 427 fF | 116.9 uA |
| tt_1v08 | 29.2 dB | 24.35 dB | 29.2 dB | 26.5 dB | 275.4 kHz .. 2.399 MHz | 3.372e-19 F.s | 3.564e-19 F.s | -5.39 % | -27.79 deg | 0.554 dB | 425.5 fF | 109.1 uA |
| ss_1v2 | 29.66 dB | 24.78 dB | 29.66 dB | 26.94 dB | 263 kHz .. 2.399 MHz | 3.719e-19 F.s | 3.99e-19 F.s | -6.80 % | -29.14 deg | 0.5337 dB | 452 fF | 114.3 uA |
| ss_1v08 | 32.59 dB | 26.63 dB | 32.59 dB | 29.18 dB | 2.291 MHz .. 2.291 MHz | 3.812e-19 F.s | 4.283e-19 F.s | -10.99 % | -35.49 deg | 0.6016 dB | 451.9 fF | 106.1 uA |
| ff_1v2 | 24.39 dB | 20.82 dB | 24.39 dB | 22.49 dB | 275.4 kHz .. 2.754 MHz | 2.778e-19 F.s | 2.795e-19 F.s | -0.61 % | -18.13 deg | 0.495 dB | 401.9 fF | 117.3 uA |
| ff_1v08 | 26.57 dB | 22.4 dB | 26.57 dB | 24.3 dB | 288.4 kHz .. 2.63 MHz | 2.909e-19 F.s | 2.971e-19 F.s | -2.08 % | -22.09 deg | 0.537 dB | 400.6 fF | 109.9 uA |

flt_db: 20 log10 |I out of b / I into a| at f0, b held (0 dB floating ideally); csh_a: capacitance from a to ground at f0, Im(Y11 + Y21)/w; idd: the block's supply current, reference branch included. From run/sim_FDNR/sim_z/<corner>/meas.txt, the 1 dB band's ends against the sweep of z_dense.dat there (`make sims`).

Stability (sim_osc: kicked, terminals held by ideal sources) and the element at the swing its rival puts across it at the first milestone (sim_sw, 2.2 MHz):

| corner | osc (growing rings) | ring_db late/early | swing vsw | thd_sw_pct | zerr_sw_db |
| --- | --- | --- | --- | --- | --- |
| tt_1v2 | 1 | 0.4845 dB | sim_sw not run | - | - |
| tt_1v08 | 1 | 0.303 dB | sim_sw not run | - | - |
| ss_1v2 | 1 | -0.01564 dB | sim_sw not run | - | - |
| ss_1v08 | 1 | -0.2362 dB | sim_sw not run | - | - |
| ff_1v2 | 1 | 0.5882 dB | sim_sw not run | - | - |
| ff_1v08 | 1 | 0.5123 dB | sim_sw not run | - | - |

From run/sim_FDNR/sim_osc/<corner>/meas.txt (`make sims`).

blocks/sims.tsv gives sim_FDNR no large-signal bench (column large = no: no steady state at large signal with its terminals held; its rival's loop holds it).

Its .ac figures are checked by an .ac with the drive reversed (column second = rev: its .tran runs away with the terminals held).

### Tuning

![sim_FDNR: element value (solid) and ideal (dashed) against the reference current, every corner run](sim_FDNR_tune.png)

Element value from |Z_tr| at 2.2 MHz (.ac) and its ideal against the bias, by multiples of the nominal reference current; span: value at the lowest bias over value at the highest; reversals: steps where the value moves against its ideal.

| corner | biases | value, lowest bias | value, highest bias | span | ideal span | reversals | worst value/ideal - 1 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.086e-19 F.s | 1.834e-19 F.s | 1.138 | 3.539 | 3 | 66.43 % |
| tt_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.828e-19 F.s | 2.163e-19 F.s | 0.845 | 3.288 | 3 | 72.73 % |
| ss_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2e-19 F.s | 2.319e-19 F.s | 0.8623 | 3.388 | 3 | 73.04 % |
| ss_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.728e-19 F.s | 3.044e-19 F.s | 0.5677 | 2.987 | 4 | 78.5 % |
| ff_1v2 | 0.4x .. 3x (200 nA .. 1.5 uA) | 2.085e-19 F.s | 1.485e-19 F.s | 1.404 | 3.649 | 2 | 60.03 % |
| ff_1v08 | 0.4x .. 3x (200 nA .. 1.5 uA) | 1.854e-19 F.s | 1.669e-19 F.s | 1.111 | 3.52 | 3 | 66.95 % |

From run/sim_FDNR/sim_tune/<corner>/meas.txt and tune.dat there (`make sims`).

### Monte Carlo

Mismatch only, at ss_1v08, 40 runs (seeds 1..40): value at f0 from |Z_tr| mean 3.825e-19 F.s, sigma/mean 6.01 %, yield within +/-10 % of the no-mismatch 3.812e-19 F.s (ss_1v08): 0.875.

From run/sim_FDNR/sim_mc/mc/meas.txt and its runs, run/sim_FDNR/sim_mc/ss_1v08/mc_runs.dat (`make mc`); 40 runs: the full `make`'s count.

![sim_FDNR: Monte Carlo at ss_1v08, each run's value at f0 against the no-mismatch value, from |Z_tr| (filled) and from the reactive part (open), the tolerance dotted, the block's supply current on the right axis](sim_FDNR_mc.png)
