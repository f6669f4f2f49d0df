# gm: the four-transistor class-AB transconductor

`I(out) = G (V(inp) - V(inn))`, tuned by the reference current into `iref`.
Pins: `vdd vss inp inn out iref`. Schematic `gm.sch`, symbol `gm.sym`.

## The core (the brief's four transistors, Figure 1 of refs/000)

M1 (NMOS, diode) and M2 (PMOS, diode) are stacked with their sources on V+ (`inp`);
the bias sources force the same current through both, so `inp` draws (almost) no current
and the gate nodes `a` = V+ + Vgs1 and `b` = V+ - Vsg2 follow V+. M3 and M4 copy those
gate voltages with their sources on V- (`inn`): with V+ > V- M3 conducts more and M4 less,
and `I3 - I4` is the class-AB signal current. V- is the low-impedance side of the cell:
it carries `I3 - I4`, so in the integrator it sits on the common-mode reference.

## What was added to the core, and why (numbers from `make`, run/gm/*/<corner>)

At 1.2 V with V+ = V- = VDD/2 the core stacks Vgs(M1) + Vsg(M2) + two Vdsat between the
rails; at ss and 1.08 V (0.54 V a side) a strong-inversion core does not fit. What made it fit:

| addition | why |
|---|---|
| M1-M4 in weak/moderate inversion (NMOS 24u/0.5u, PMOS 64u/0.5u at I0 = 5 uA; IC about 0.15) | lowest Vgs for the current: the PMOS Vsg sets the bottom margin, the NMOS Vgs (with body effect) the top |
| M2, M4 in their own n-wells, body on source (`inp`, `inn`) | removes the PMOS body effect (0.6 V of Vsb otherwise) |
| bias sources from `iref`: NMOS mirror MB0/MB1/MB4 48u/2u, PMOS MB2/MB3 96u/2u | transistor current sources, wide for low Vdsat, long for output resistance |
| replica MR1 in the PMOS reference branch | gives MB1 about the drain voltage of MB4, so the top (MB3) and bottom (MB4) currents agree; the rest of the difference flows out of `inp` (print row gm_iin, about 1 uA, that is I/G = 3 mV of offset) |
| output mirrors M5/M6 (PMOS 128u/1u) and M7/M8 (NMOS 8u/2u) | turn I3 and I4 into one push-pull output; M5 wide so `d3` stays high enough for M3, M7/M8 long and narrow so the NMOS mirror ratio stays near 1 |
| matched pairs split in halves (M1A/B ... M8A/B) with dummies MD* | common-centroid A B B A rows in layout; the dummies' gates sit on the opposite rail because KLayout LVS drops a device whose four terminals share one net |

Headroom is a measured row (`gm_headroom`: the smallest Vds - Vdsat of all the cell's
transistors). The last `make` gave 91 mV at tt/1.2 V, 52 mV at ss/1.08 V and 54 mV at ff.

## Known limit: linearity

A weak-inversion class-AB core follows an exponential law. At 50 mV peak differential the
cell's THD is about 6 % (HD2 about 5 % from the NMOS/PMOS asymmetry, HD3 about 3 %). That
row (`gm_thd`) is on the unmet list. Driving the cell as a pseudo-differential pair (how a
fully-differential filter would use it, bench `gm_thd_pd`) cancels HD2. The run measured
0.83 % to 1.02 % over the six corners. Degeneration with triode MOS (tried by hand) brought
HD3 down but put ss/1.08 V out of saturation and cut the tuning range below 3.0/1.6.

## Candidates (measured)

<!-- candidates:begin -->
| candidate | idd (uA) | G (uS) | CMRR (dB) | THD Ip 100 mV (%) | THD Ip 200 mV (%) | THD Ip-In 100 mV (%) | V1% (mV pk diff) | vn (nV/rtHz) | DR (dB) | DR/uA (dB) | headroom (mV) | notes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pd | 27.85 (ff_1v2) / 24.44 | 55.17 (ss_1v08) / 74.26 | -6.0 (ff_1v2) / -6.0 | 9.45 (ff_1v2) / 8.55 | 18.26 (ff_1v08) / 17.58 | 5.96 (ss_1v08) / 5.20 | 11 (ff_1v2) / 13 | 52.2 (ss_1v08) / 47.2 | 47.4 (ff_1v2) / 48.6 | 33.0 (ff_1v2) / 34.7 | 21 (ff_1v08) / 59 | two old single-output cells, V- of both on the bench's ideal vref; nothing rejects a common-mode input: a fully-differential filter needs CMFB on its outputs and a low-impedance VDD/2 for V-; G(VDD 1.08 V)/G(VDD 1.2 V) 0.88 to 0.89 over the MOS corners |
| xtie | 27.14 (ff_1v2) / 24.48 | 70.10 (ss_1v08) / 92.01 | 45.8 (ss_1v08) / 47.1 | 5.14 (ss_1v08) / 4.52 | 12.67 (ss_1v2) / 12.07 | 4.98 (ss_1v08) / 4.43 | 39 (ss_1v08) / 43 | 37.0 (ss_1v08) / 33.0 | 60.1 (ss_1v08) / 62.0 | 47.1 (ss_1v08) / 48.1 | 31 (ff_1v08) / 68 | both halves' M3/M4 sources on one floating node x (Ip = -In by KCL, self common-mode rejection); the spine's sizes; G(VDD 1.08 V)/G(VDD 1.2 V) 0.88 to 0.90 over the MOS corners |
| inversion | 26.85 (ff_1v2) / 24.48 | 61.44 (ss_1v08) / 76.97 | 48.1 (ss_1v08) / 49.5 | 2.01 (ss_1v08) / 1.79 | 6.26 (ss_1v2) / 5.94 | 1.94 (ss_1v08) / 1.75 | 67 (ss_1v08) / 73 | 41.7 (ss_1v08) / 38.1 | 63.7 (ss_1v08) / 65.3 | 50.7 (ss_1v08) / 51.4 | 31 (ff_1v08) / 69 | xtie with the core W/L 4x smaller (more inversion); G(VDD 1.08 V)/G(VDD 1.2 V) 0.91 to 0.92 over the MOS corners |
| iso | 26.71 (ff_1v2) / 24.48 | 50.99 (ss_1v08) / 62.80 | 49.2 (ss_1v08) / 50.8 | 0.96 (ss_1v2) / 0.87 | 3.16 (ss_1v2) / 3.12 | 0.88 (ss_1v2) / 0.80 | 103 (ss_1v2) / 108 | 50.2 (ss_1v08) / 46.3 | 66.1 (ss_1v2) / 66.9 | 52.6 (ss_1v2) / 53.0 | 12 (ss_1v08) / 69 | inversion with W/L 2x smaller again and the NMOS bodies on their sources: needs isolated p-wells (triple well), simulation only; G(VDD 1.08 V)/G(VDD 1.2 V) 0.91 to 0.93 over the MOS corners |
| degen | 27.14 (ff_1v2) / 24.48 | 30.09 (ss_1v08) / 46.26 | 40.5 (ss_1v08) / 43.1 | 0.72 (ss_1v2) / 0.69 | 1.91 (ss_1v2) / 1.91 | 0.57 (ff_1v2) / 0.56 | 127 (ss_1v2) / 129 | 73.2 (ss_1v08) / 56.1 | 64.6 (ss_1v08) / 66.8 | 51.6 (ss_1v08) / 52.9 | 31 (ff_1v08) / 68 | xtie with x split, triode NMOS MT1 (gate on vdd) between the halves for about 2x degeneration at the typical corner; G(VDD 1.08 V)/G(VDD 1.2 V) 0.80 to 0.86 over the MOS corners |
| multitanh | 26.95 (ff_1v2) / 24.48 | 59.93 (ss_1v08) / 75.66 | 48.2 (ss_1v08) / 49.5 | 2.07 (ss_1v08) / 1.82 | 6.42 (ss_1v2) / 6.04 | 2.00 (ss_1v08) / 1.79 | 66 (ss_1v08) / 72 | 42.0 (ss_1v08) / 38.2 | 63.6 (ss_1v08) / 65.1 | 50.5 (ss_1v08) / 51.3 | 32 (ff_1v08) / 70 | inversion sizes, M3/M4 split in two sub-cores skewed +/-30 %; an expansive (sinh-like) core gains nothing from offsets; G(VDD 1.08 V)/G(VDD 1.2 V) 0.90 to 0.92 over the MOS corners |
| att | 25.39 (ff_1v2) / 24.49 | 37.28 (ss_1v08) / 41.60 | 53.4 (ff_1v2) / 53.9 | 0.41 (ss_1v08) / 0.35 | 0.68 (ss_1v08) / 0.64 | 0.12 (ss_1v2) / 0.11 | 257 (ss_1v08) / > 400 | 77.8 (ss_1v08) / 75.1 | 70.0 (ss_1v08) / > 74.1 | 56.7 (ss_1v08) / > 60.2 | 35 (ff_1v08) / 80 | the chosen cell (cells/gm/gm.sch): capacitive attenuation at the core gates, quasi-floating gates (pseudo-resistors), cascoded outputs; the reference bias; 1 % THD not reached at the largest amplitude at 3 corner(s); settled after 400 periods: in the first 12 periods V1% is 225 mV (ss_1v2) / 238 mV; DC slope G_dc = 2.58 x G (tt_1v2); G(VDD 1.08 V)/G(VDD 1.2 V) 0.92 to 0.93 over the MOS corners; THD(Ip) still moves 3.8 % over the last quarter of the run (ss_1v2) |

Best on the worst-corner DR per microampere among the candidates whose transistors all stay in saturation at every corner: **att** (56.7 dB).
Method, bias and corners: docs/gm_candidates.md.
<!-- candidates:end -->
