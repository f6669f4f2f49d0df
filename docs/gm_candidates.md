# gm candidates for linear range (measured)

Written by `make candidates` (flow/cand.tcl table) from run/cand/; bench bench/gm_cand.sp, candidates
cells/gm/candidates/ (list and notes in candidates.tsv). Each cell is biased for the same supply
current as `att` at its nominal iref, at tt_1v2 (23.1 uA, bias by secant steps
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

The runs read: run/cand/<candidate>/gm_cand/<corner>/ (meas.txt, settle.txt) at every corner, as the full `make` runs them (`make candidates`; `make test` runs the typical corner only and writes no table), and the bias search run/cand/<candidate>/gm_cand_bias/tt_1v2/bias.txt; the THD runs at their full length (no CAND_NPER_MAX).

| candidate | idd (uA) | G (uS) | CMRR (dB) | THD Ip 100 mV (%) | THD Ip 200 mV (%) | THD Ip-In 100 mV (%) | V1% (mV pk diff) | vn (nV/rtHz) | DR (dB) | DR/uA (dB) | headroom (mV) | notes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pd | 26.29 (ff_1v2) / 23.06 | 52.33 (ss_1v08) / 70.53 | -6.0 (ff_1v2) / -6.0 | 9.67 (ff_1v2) / 8.76 | 18.62 (ff_1v08) / 17.94 | 6.14 (ss_1v08) / 5.35 | 11 (ff_1v2) / 13 | 53.7 (ss_1v08) / 48.5 | 47.0 (ff_1v2) / 48.1 | 32.8 (ff_1v2) / 34.5 | 19 (ff_1v08) / 57 | two old single-output cells, V- of both on the bench's ideal vref; nothing rejects a common-mode input: a fully-differential filter needs CMFB on its outputs and a low-impedance VDD/2 for V-; G(VDD 1.08 V)/G(VDD 1.2 V) 0.87 to 0.89 over the MOS corners |
| xtie | 25.60 (ff_1v2) / 23.10 | 66.60 (ss_1v08) / 87.51 | 45.3 (ss_1v08) / 46.6 | 5.32 (ss_1v08) / 4.67 | 13.02 (ss_1v2) / 12.39 | 5.14 (ss_1v08) / 4.57 | 38 (ss_1v08) / 43 | 38.0 (ss_1v08) / 33.9 | 59.7 (ss_1v08) / 61.6 | 46.9 (ss_1v08) / 48.0 | 29 (ff_1v08) / 66 | both halves' M3/M4 sources on one floating node x (Ip = -In by KCL, self common-mode rejection); the spine's sizes; G(VDD 1.08 V)/G(VDD 1.2 V) 0.88 to 0.90 over the MOS corners |
| inversion | 25.32 (ff_1v2) / 23.09 | 58.71 (ss_1v08) / 73.68 | 47.8 (ss_1v08) / 49.1 | 2.14 (ss_1v08) / 1.88 | 6.56 (ss_1v2) / 6.20 | 2.07 (ss_1v08) / 1.84 | 65 (ss_1v08) / 71 | 42.6 (ss_1v08) / 38.9 | 63.3 (ss_1v08) / 64.9 | 50.5 (ss_1v08) / 51.2 | 29 (ff_1v08) / 67 | xtie with the core W/L 4x smaller (more inversion); G(VDD 1.08 V)/G(VDD 1.2 V) 0.90 to 0.92 over the MOS corners |
| iso | 25.20 (ff_1v2) / 23.10 | 48.96 (ss_1v08) / 60.35 | 49.0 (ss_1v08) / 50.4 | 1.01 (ss_1v2) / 0.92 | 3.40 (ss_1v2) / 3.31 | 0.94 (ss_1v2) / 0.86 | 99 (ss_1v2) / 105 | 51.1 (ss_1v08) / 47.1 | 65.7 (ss_1v2) / 66.5 | 52.5 (ss_1v2) / 52.9 | 15 (ss_1v08) / 67 | inversion with W/L 2x smaller again and the NMOS bodies on their sources: needs isolated p-wells (triple well), simulation only; G(VDD 1.08 V)/G(VDD 1.2 V) 0.91 to 0.93 over the MOS corners |
| degen | 25.60 (ff_1v2) / 23.10 | 29.44 (ss_1v08) / 45.12 | 40.3 (ss_1v08) / 42.8 | 0.79 (ss_1v2) / 0.76 | 2.11 (ss_1v2) / 2.10 | 0.64 (ff_1v2) / 0.62 | 118 (ss_1v2) / 120 | 73.3 (ss_1v08) / 56.3 | 63.9 (ss_1v08) / 66.2 | 51.1 (ss_1v08) / 52.5 | 29 (ff_1v08) / 66 | xtie with x split, triode NMOS MT1 (gate on vdd) between the halves for about 2x degeneration at the typical corner; G(VDD 1.08 V)/G(VDD 1.2 V) 0.80 to 0.86 over the MOS corners |
| multitanh | 25.42 (ff_1v2) / 23.10 | 57.26 (ss_1v08) / 72.42 | 47.8 (ss_1v08) / 49.1 | 2.20 (ss_1v08) / 1.92 | 6.71 (ss_1v2) / 6.30 | 2.13 (ss_1v08) / 1.88 | 64 (ss_1v08) / 71 | 42.9 (ss_1v08) / 39.0 | 63.1 (ss_1v08) / 64.7 | 50.3 (ss_1v08) / 51.1 | 30 (ff_1v08) / 68 | inversion sizes, M3/M4 split in two sub-cores skewed +/-30 %; an expansive (sinh-like) core gains nothing from offsets; G(VDD 1.08 V)/G(VDD 1.2 V) 0.90 to 0.92 over the MOS corners |
| att | 24.14 (ff_1v2) / 23.10 | 37.59 (ss_1v08) / 42.59 | 53.4 (ff_1v2) / 53.9 | 0.49 (ss_1v08) / 0.44 | 0.85 (ss_1v2) / 0.81 | 0.20 (ss_1v2) / 0.18 | 232 (ss_1v08) / > 400 | 74.6 (ss_1v08) / 71.3 | 69.4 (ss_1v08) / > 74.6 | 56.5 (ss_1v08) / > 60.9 | 37 (ss_1v08) / 97 | the chosen cell (cells/gm/gm.sch): capacitive attenuation at the core gates, quasi-floating gates (pseudo-resistors), cascoded outputs; the reference bias; 1 % THD not reached at the largest amplitude at 3 corner(s); settled after 400 periods: in the first 12 periods V1% is 176 mV (ss_1v08) / 192 mV; DC slope G_dc = 2.42 x G (tt_1v2); G(VDD 1.08 V)/G(VDD 1.2 V) 0.92 to 0.93 over the MOS corners; THD(Ip) still moves 9.7 % over the last quarter of the run (tt_1v08) |

Best on the worst-corner DR per microampere among the candidates whose transistors all stay in saturation at every corner: **att** (56.5 dB).

Bias found (secant steps at tt_1v2; the reference takes its own; run/cand/<candidate>/gm_cand_bias/tt_1v2/bias.txt, idd from run/cand/<candidate>/gm_cand/tt_1v2/meas.txt):

| candidate | iref (uA) | idd at tt_1v2 (uA) | steps |
|---|---|---|---|
| pd | 3.357 | 23.06 | 2 |
| xtie | 2.266 | 23.1 | 2 |
| inversion | 2.325 | 23.09 | 2 |
| iso | 2.312 | 23.1 | 2 |
| degen | 2.266 | 23.1 | 2 |
| multitanh | 2.376 | 23.1 | 2 |
| att | 0.5 | 23.1 | 0 |
