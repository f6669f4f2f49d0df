# gm candidates for linear range (measured)

Written by `make candidates` (flow/cand.tcl table) from run/cand/; bench bench/gm_cand.sp, candidates
cells/gm/candidates/ (list and notes in candidates.tsv). Each cell is biased for the same supply
current as `att` at its nominal iref, at tt_1v2 (24.49 uA, bias by secant steps
to 1 %), and that iref is kept at every corner (tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08).

Each cell: worst case over the 6 corners (its corner) / the typical value (tt_1v2). Drive: ideal
differential, peak amplitude differential (v(inp) - v(inn)), outputs held at VDD/2 by 0 V sources.
G = |i(outp)| / vd at 2.2 MHz. CMRR = 20 log10(G / |i(outp)| for a common-mode input). THD of
i(outp) and of i(outp) - i(outn) at 2.2 MHz: ngspice fourier (harmonics 2 to 9) over the last period of a
.tran long enough to settle (12 periods for pd, xtie, inversion, iso, degen, multitanh; 400 periods for att). V1% = the input at 1 % THD of
i(outp), log-log interpolation between the amplitudes 10, 25, 50, 100, 200, 400 mV.
vn = input-referred noise density at 2.2 MHz (outputs on 3 pF, DC held by an inductor), single
output outp. DR = (V1%/sqrt 2) / (vn integrated over f0/Q = 550 kHz, mean power of the densities at
1.925, 2.2 and 2.475 MHz). DR/uA = DR - 10 log10(idd / 1 uA). Headroom = smallest PSP vds - vdss over the
cell's transistors (dummies MD*, pseudo-resistors MPR* and the triode MT* left out).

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

Bias found (secant steps at tt_1v2; the reference takes its own):

| candidate | iref (uA) | idd at tt_1v2 (uA) | steps |
|---|---|---|---|
| pd | 3.586 | 24.44 | 2 |
| xtie | 2.418 | 24.48 | 2 |
| inversion | 2.481 | 24.48 | 2 |
| iso | 2.467 | 24.48 | 2 |
| degen | 2.418 | 24.48 | 2 |
| multitanh | 2.534 | 24.48 | 2 |
| att | 0.5 | 24.49 | 0 |
