# gm candidates for linear range (measured)

Written by `make candidates` (flow/cand.tcl table) from run/cand/; bench bench/gm_cand.sp, candidates
cells/gm/candidates/ (list and notes in candidates.tsv). Each cell is biased for the same supply
current as `att` at its nominal iref, at tt_1v2 (22.96 uA, bias by secant steps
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
| pd | 26.14 (ff_1v2) / 22.93 | 52.05 (ss_1v08) / 70.16 | -6.0 (ff_1v2) / -6.0 | 9.70 (ff_1v2) / 8.78 | 18.66 (ff_1v08) / 17.97 | 6.16 (ss_1v08) / 5.36 | 11 (ff_1v2) / 13 | 53.8 (ss_1v08) / 48.6 | 46.9 (ff_1v2) / 48.1 | 32.8 (ff_1v2) / 34.5 | 19 (ff_1v2) / 57 | two old single-output cells, V- of both on the bench's ideal vref; nothing rejects a common-mode input: a fully-differential filter needs CMFB on its outputs and a low-impedance VDD/2 for V-; G(VDD 1.08 V)/G(VDD 1.2 V) 0.87 to 0.89 over the MOS corners |
| xtie | 25.45 (ff_1v2) / 22.96 | 66.26 (ss_1v08) / 87.07 | 45.3 (ss_1v08) / 46.5 | 5.33 (ss_1v08) / 4.68 | 13.05 (ss_1v2) / 12.43 | 5.16 (ss_1v08) / 4.59 | 38 (ss_1v08) / 43 | 38.1 (ss_1v08) / 34.0 | 59.7 (ss_1v08) / 61.6 | 46.9 (ss_1v08) / 48.0 | 28 (ff_1v2) / 66 | both halves' M3/M4 sources on one floating node x (Ip = -In by KCL, self common-mode rejection); the spine's sizes; G(VDD 1.08 V)/G(VDD 1.2 V) 0.88 to 0.90 over the MOS corners |
| inversion | 25.17 (ff_1v2) / 22.95 | 58.44 (ss_1v08) / 73.35 | 47.8 (ss_1v08) / 49.1 | 2.15 (ss_1v08) / 1.89 | 6.59 (ss_1v2) / 6.23 | 2.09 (ss_1v08) / 1.85 | 65 (ss_1v08) / 71 | 42.7 (ss_1v08) / 38.9 | 63.3 (ss_1v08) / 64.8 | 50.4 (ss_1v08) / 51.2 | 29 (ff_1v08) / 67 | xtie with the core W/L 4x smaller (more inversion); G(VDD 1.08 V)/G(VDD 1.2 V) 0.90 to 0.92 over the MOS corners |
| iso | 25.05 (ff_1v2) / 22.96 | 48.76 (ss_1v08) / 60.11 | 49.0 (ss_1v08) / 50.4 | 1.02 (ss_1v2) / 0.93 | 3.42 (ss_1v2) / 3.33 | 0.94 (ss_1v2) / 0.86 | 99 (ss_1v2) / 104 | 51.2 (ss_1v08) / 47.2 | 65.6 (ss_1v2) / 66.5 | 52.4 (ss_1v2) / 52.9 | 15 (ss_1v08) / 67 | inversion with W/L 2x smaller again and the NMOS bodies on their sources: needs isolated p-wells (triple well), simulation only; G(VDD 1.08 V)/G(VDD 1.2 V) 0.91 to 0.93 over the MOS corners |
| degen | 25.45 (ff_1v2) / 22.96 | 29.37 (ss_1v08) / 45.01 | 40.2 (ss_1v08) / 42.8 | 0.80 (ss_1v2) / 0.77 | 2.14 (ss_1v2) / 2.12 | 0.64 (ff_1v2) / 0.63 | 117 (ss_1v2) / 119 | 73.3 (ss_1v08) / 56.4 | 63.8 (ss_1v08) / 66.1 | 51.1 (ss_1v08) / 52.5 | 28 (ff_1v2) / 66 | xtie with x split, triode NMOS MT1 (gate on vdd) between the halves for about 2x degeneration at the typical corner; G(VDD 1.08 V)/G(VDD 1.2 V) 0.80 to 0.86 over the MOS corners |
| multitanh | 25.28 (ff_1v2) / 22.96 | 56.99 (ss_1v08) / 72.09 | 47.8 (ss_1v08) / 49.1 | 2.21 (ss_1v08) / 1.93 | 6.74 (ss_1v2) / 6.33 | 2.15 (ss_1v08) / 1.89 | 64 (ss_1v08) / 70 | 43.0 (ss_1v08) / 39.1 | 63.1 (ss_1v08) / 64.7 | 50.3 (ss_1v08) / 51.1 | 30 (ff_1v08) / 68 | inversion sizes, M3/M4 split in two sub-cores skewed +/-30 %; an expansive (sinh-like) core gains nothing from offsets; G(VDD 1.08 V)/G(VDD 1.2 V) 0.90 to 0.92 over the MOS corners |
| att | 22.96 (tt_1v2) / 22.96 | 38.01 (ff_1v08) / 40.94 | 53.5 (ss_1v08) / 55.2 | 0.45 (ss_1v08) / 0.43 | 1.06 (ss_1v08) / 1.02 | 0.17 (ss_1v2) / 0.15 | 190 (ss_1v08) / 196 | 77.2 (ff_1v08) / 74.4 | 67.6 (ss_1v08) / 68.0 | 54.3 (tt_1v08) / 54.4 | 36 (ss_1v08) / 82 | the chosen cell (cells/gm/gm.sch): capacitive attenuation at the core gates, quasi-floating gates (pseudo-resistors), cascoded outputs; the reference bias; DC slope G_dc = 2.70 x G (tt_1v2); G(VDD 1.08 V)/G(VDD 1.2 V) 0.95 to 0.95 over the MOS corners |

Best on the worst-corner DR per microampere among the candidates whose transistors all stay in saturation at every corner: **att** (54.3 dB).

Bias found (secant steps at tt_1v2; the reference takes its own; run/cand/<candidate>/gm_cand_bias/tt_1v2/bias.txt, idd from run/cand/<candidate>/gm_cand/tt_1v2/meas.txt):

| candidate | iref (uA) | idd at tt_1v2 (uA) | steps |
|---|---|---|---|
| pd | 3.335 | 22.93 | 2 |
| xtie | 2.251 | 22.96 | 2 |
| inversion | 2.309 | 22.95 | 2 |
| iso | 2.297 | 22.96 | 2 |
| degen | 2.251 | 22.96 | 2 |
| multitanh | 2.36 | 22.96 | 2 |
| att | 0.5 | 22.96 | 0 |
