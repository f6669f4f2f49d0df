# gm: the balanced class-AB transconductor

`I(outp) = -I(outn) = G (V(inp) - V(inn))`, tuned by the reference current into `iref`
(nominal 0.5 uA, picked by `flow/hand.tcl` from the filter budget).
Pins: `vdd vss inp inn outp outn iref`. Schematic `gm.sch`, symbol `gm.sym`; the
datasheet is `docs/gm_datasheet.md`, the candidates it was chosen from `docs/gm_candidates.md`.

Every number below is from `make` (run/gm/*/<corner>, the six corners of spec/corners.tsv)
unless it says otherwise.

## The core: the brief's four transistors, twice

Each half (P on `inp`, N on `inn`) is the four-transistor class-AB cell of refs/000 Figure 1:
the input drives the sources of two diodes, M1 (NMOS) and M2 (PMOS, own well), whose gate
nodes `a` = V + Vgs1 and `b` = V - Vsg2 follow it; M3 and M4 copy those gate voltages onto a
source node, and `I3 - I4` is the class-AB signal current. The spine's cell put V- on that
source node, so V- had to carry the output current and came out 5 % stronger than V+.
Here both halves put their M3/M4 sources on **one shared node `x`** that nothing else
touches, so

- both inputs are alike (high impedance, gate-side): G from V+ against G from V- is
  0.998-0.998 (row gm_gpgn; the spine cell: 0.95);
- by KCL at `x` the two halves' core currents are equal and opposite: each half's output
  mirror gives one output, and `Ip = -In` is built in (row gm_match: 0.009-0.011 % at 50 mV;
  only mirror errors are left);
- a common-mode input moves `x` with it and no current flows: CMRR 53.4-55.7 dB at 2.2 MHz
  (row gm_cmrr, >= 40 dB; the spine cell: 26 dB). What is left is the charge of `x`'s own
  capacitance (M4's well is on `x`), which the two outputs share equally;
- the differential input splits +-v/2 over the halves, and the N/P asymmetry of each half
  (its HD2) cancels between them in `Ip - In` (gm_thd_diff).

## What was added to the core, and why

| addition | why (measured) |
|---|---|
| **quasi-floating core gates**: MIM dividers CC3/CP3 (in -> g3 -> vss) and CC4/CP4 (in -> g4 -> vss), 11.5u x 11.5u = 200 fF each | the linear range. A four-transistor class-AB core in weak/moderate inversion follows an exponential (sinh): 1 % THD at about 10 mV on the spine. More inversion cancels the square law but does not fit 1.08 V (candidate `inversion` in docs/gm_candidates.md). The gates take k = CC/(CC + CP + Cgate) of the input: 0.46 for the NMOS, 0.35 for the PMOS (hand sizing; `.ac` 0.457/0.342), so the cores see about 0.4 of the swing and the cell reaches 1 % THD at 226-250 mV peak differential (gm_v1pct) instead of ~10 mV. The caps couple **from the inputs**, not from the diode nodes `a`/`b`: the diodes then only set the gates' DC, and their poles leave the signal path (excess phase -3.4 to -3.8 deg at 2.2 MHz, gm_ph; from `a`/`b` it was about -5 deg in the sizing runs) |
| gate DC through **pseudo-resistors** MPR3 (PMOS a -> g3) and MPR4 (NMOS b -> g4), biased by replica diodes MQ3/MQ4 at ~15 nA from sinks MS3/MS4 | the gates need the DC of `a` and `b` (the class-AB quiescent current) without a signal path. A pseudo-resistor's value must sit well above 1/(2 pi 2.2 MHz C) so the divider is capacitive at f0, and well below ~1 GOhm so the thin oxide's gate leakage (8 pA seen on a 12 um2 NMOS) does not move the gate DC. The replica gives the pseudo-resistor a Vgs that tracks the process: 1.4e7 to 5.7e7 Ohm over the corners in the sizing runs, a corner at a few kHz. At DC the pseudo-resistors bypass the dividers, so G at DC is about 2.5 x G at 2.2 MHz: every G of this cell is taken at 2.2 MHz (gm_tune) |
| **balanced pair on one source node** (above) | two outputs, Ip = -In, CMRR, both inputs alike |
| M2, M4 in their own n-wells (M2 body on its input, M4 on `x`) | no PMOS body effect (0.6 V of Vsb otherwise) |
| input diodes M1/M2 at a quarter of the core's current density ratio (M3/M1 = 4 by width, diode branch 2 iref) | the diodes only set DC now: less current there (the core runs 8 iref a half) |
| **cascoded output mirrors** M5/M6 + MC6 (PMOS), M7/M8 + MC8 (NMOS), gates `vcp`/`vcn` from replica stacks MCB1-6 that copy M5 and M7 | the attenuation divides G, not the output current, so the output conductance of plain mirrors (about 2 uS) left an integrator only 27 dB of gain over loss (sizing run); with cascodes G(f_u)/gout = 45-47 dB (integ_a0, >= 30 dB). The replicas put Vds(M6) = Vsg(M5) and Vds(M8) = Vgs(M7), so the mirrors copy 1:1 |
| transistor bias from `iref`: NMOS MB0 (diode), MB1, MB4P/N; PMOS MB2 (pb), MB3P/N; MR1 | transistor current sources, long (L = 2u) for output resistance; MR1 gives MB1 a drain voltage nearer the sinks' |
| matched parts split in A/B halves (M1-M8, MC6, MC8) and dummies MD* | common-centroid rows in the layout (P A, N A, N B, P B); the dummies' gates sit on the opposite rail because KLayout LVS drops a device whose four terminals share one net |

Supply current 23.1-25.4 uA at 1.2 V (gm_idd, <= 200 uA / 7 = 28.57 uA: rival A has seven
transconductors, floating L 2 + floating C 4 + floating R 1, and a cell counts both halves and
its bias branches). By the mirror ratios the cell takes 40 iref; it runs about 20 % above that
because M3 sits at a lower Vds than the M1 diode it copies.

Headroom is a row (gm_headroom: the smallest Vds - vdss of every transistor but the dummies
and the pseudo-resistors, which sit at Vds = 0 by design): 34.6 mV at ff/1.08 V (the NMOS
replica diode MQ4 at its few nA), 36.8 mV at ss/1.08 V (the sinks MB4), >= 70 mV at 1.2 V.

## Linearity and noise (docs/gm_datasheet.md plots THD against amplitude at every corner)

| | 10 mV | 25 mV | 50 mV | 100 mV | 200 mV | 400 mV |
|---|---|---|---|---|---|---|
| THD of I(outp), worst corner | 0.042 % | 0.10 % | 0.21 % | 0.42 % | 0.90 % | 2.0 % |

The single output's THD grows about linearly with amplitude (HD2 of the output mirrors,
whose N and P halves do not copy alike); in `Ip - In` that cancels and HD3 is left
(0.08-0.13 % at 100 mV, gm_thd_diff). Rows: gm_thd (50 mV) and gm_thd100 (100 mV), both
<= 1 % at all six corners.

The price of the attenuation is noise: 75-78 nV/rtHz input-referred at 2.2 MHz (gm_vn), about
four times the spine cell's 16 nV/rtHz. Most of it is the output mirrors' channel noise, which
the attenuation does not divide while it divides G. Over f0/Q (550 kHz) that is 56-58 uV
(gm_vn_int), and with the input at 1 % THD the cell's dynamic range is 68.8-69.9 dB
(gm_dr), 55.4-55.9 dB per microampere (gm_dr_ua: DR - 10 log10(idd/1 uA)). The spine cell
gave about 55.6 dB at 30 uA (10 mV at 1 % over 11.7 uV), that is 40.8 dB per microampere.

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
