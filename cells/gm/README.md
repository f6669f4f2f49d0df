# gm: the balanced class-AB transconductor

`I(outp) = -I(outn) = G (V(inp) - V(inn))`, tuned by the reference current into `iref`
(nominal 0.5 uA, picked by `flow/hand.tcl` from the filter budget).
Pins: `vdd vss inp inn outp outn iref`. Schematic `gm.sch`, symbol `gm.sym`; the
datasheet is `docs/gm_datasheet.md`, the candidates it was chosen from `docs/gm_candidates.md`
(their table is also at the end of this page).

Every number below is from `make`, and each names its row of spec/spec.tsv or its run. The rows
gm_* come from the cell's benches at the six corners of spec/corners.tsv, run/gm/<bench>/<corner>/
(gm_tune: G and its tuning, supply, input current, headroom; gm_thd: THD after 11 periods and the
output match; gm_drift: the 400-period drift; gm_ac: CMRR, excess phase, G from V+ over V-;
gm_noise: noise; gm_port: port capacitances and conductances; gm_dr: the input at 1 % THD and the
dynamic range), the rows gm_mc_* from the Monte Carlo at ss 1.08 V with 40 runs, run/gm/gm_mc/mc/;
docs/gm_datasheet.md names each row's run folder. The integrator's rows are from
run/integ/integ_ac/<corner>/ and, extracted, run/integ_pex/integ_ac/<corner>/; the hand sizing from
run/hand/hand/tt_1v2/; the candidates from run/cand/<candidate>/gm_cand/<corner>/. A number marked
"sizing run" comes from the exploration that chose the sizes, one marked "spine cell" from the
single-output cell this one replaced; neither is re-run by the flow.

## The core: the specification's four transistors, twice

Each half (P on `inp`, N on `inn`) is the four-transistor class-AB cell of "Simple Topology of
Tunable Floating Immittance Function Simulators without External Resistor" (Section 2.1, Figure 1):
the input drives the sources of two diodes, M1 (NMOS) and M2 (PMOS, own well), whose gate
nodes `a` = V + Vgs1 and `b` = V - Vsg2 follow it; M3 and M4 copy those gate voltages onto a
source node, and `I3 - I4` is the class-AB signal current. The spine's cell put V- on that
source node, so V- had to carry the output current and came out 5 % stronger than V+.
Here both halves put their M3/M4 sources on **one shared node `x`** that nothing else
touches, so

- both inputs are alike (gate-side, high impedance): G from V+ over G from V- is 0.998 at
  every corner (row gm_gpgn; spine cell: 0.95);
- by KCL at `x` the two halves' core currents are equal and opposite; each half's output
  mirror gives one output, so `Ip = -In` is built in: |I1(outp) + I1(outn)| / |I1(outp)| is
  0.008-0.011 % at 50 mV (gm_match, <= 1 %). Only mirror mismatch is left: 5.6 % in the
  worst of 40 Monte Carlo runs (gm_mc_match; the mirrors' A/B halves are 4 to 16 um2);
- a common-mode input moves `x` with it and no current flows: CMRR 53.4-55.5 dB at 2.2 MHz
  (gm_cmrr, >= 40 dB; spine cell: 26 dB). What is left is the charge of `x`'s own
  capacitance (M4's wells are on `x`), shared equally by the two outputs. With mismatch the
  worst of 40 runs is 40.8 dB (gm_mc_cmrr): the halves' G then differ by about 1 %;
- the differential input splits +-v/2 over the halves, and the N/P asymmetry of each half
  (its HD2) cancels in `Ip - In` (gm_thd_diff).

## What was added to the core, and why

| addition | why (measured) |
|---|---|
| **quasi-floating core gates**: MIM dividers CC3/CP3 (in -> g3 -> vss) and CC4/CP4 (in -> g4 -> vss), 14u x 14u = 300 fF each | the linear range. A four-transistor class-AB core in weak or moderate inversion follows an exponential (sinh): 1 % THD at about 10 mV on the spine cell. More inversion cancels the square law but does not fit 1.08 V (candidate `inversion` below, run/cand/inversion/gm_cand/<corner>: 1.7-2.1 % at 100 mV, 29 mV of headroom). The gates take k = CC/(CC + CP + Cgate) of the input (hand sizing, run/hand/hand/tt_1v2: 0.47 for the NMOS, 0.39 for the PMOS), so the cores see about 0.4 of the swing: 0.43-0.51 % THD at 100 mV (gm_thd100, <= 1 %), 1 % at 177-203 mV (gm_v1pct). The caps couple **from the inputs**, not from the diode nodes `a`/`b`: the diodes then only set the gates' DC and their poles leave the signal path (excess phase -3.1 to -3.6 deg at 2.2 MHz, gm_ph; about -5 deg from `a`/`b` in a sizing run). 300 fF rather than 200 fF: the gate nodes' routing adds 30-48 fF (the extracted layout, sizing run); with 200 fF it put the extracted integrator 11 % below the schematic (sizing run), with 300 fF 10 % (pex_fu_tt against integ_fu_tt; pex_fu_tt is -6 % of the hand value) |
| gate DC through **pseudo-resistors** MPR3 (PMOS a -> g3) and MPR4 (NMOS b -> g4), biased by replica diodes MQ3/MQ4 at about 15 nA from sinks MS3/MS4 | the gates need the DC of `a` and `b` (the class-AB quiescent current) without a signal path. A pseudo-resistor must sit well above 1/(2 pi 2.2 MHz C), so the divider is capacitive at f0, and well below ~1 GOhm, so the thin oxide's gate leakage (8 pA seen on a 12 um2 NMOS, sizing run) does not move the gate's DC. The replica gives it a Vgs that tracks the process; its value came out 1e7 to 6e7 Ohm over the corners (sizing runs). Below that corner the dividers are bypassed: G at DC is about 2.4 x G at 2.2 MHz (candidates table note, run/cand/att/gm_cand/tt_1v2), so every G of this cell is taken at 2.2 MHz (gm_tune) |
| **balanced pair on one source node** (above) | two outputs, Ip = -In, CMRR, both inputs alike |
| M2, M4 in their own n-wells (M2 body on its input, M4 on `x`) | no PMOS body effect (0.6 V of Vsb otherwise) |
| input diodes M1/M2 at a quarter of the core's width (M3/M1 = 4), diode branch 2 iref | the diodes only set DC now: less current there (the core runs 8 iref a half) |
| **cascoded output mirrors** M5/M6 + MC6 (PMOS), M7/M8 + MC8 (NMOS); gates `vcp`/`vcn` from replica stacks MCB1-6 that copy M5 and M7 | the attenuation divides G, not the output current, so plain mirrors (about 2 uS out) left an integrator only 27 dB of gain over loss (sizing run); with cascodes G(f_u)/gout = 45.9-47.2 dB (integ_a0, >= 30 dB). The replicas put Vds(M6) = Vsg(M5) and Vds(M8) = Vgs(M7), so the mirrors copy 1:1 |
| transistor bias from `iref`: NMOS MB0 (diode), MB1, MB4P/N; PMOS MB2 (pb), MB3P/N; MR1 0.3u/4u | transistor current sources, long (L = 2u) for output resistance. MR1 gives MB1 a drain voltage nearer the sinks' (MB4); with MR1 4u/0.5u the diode branches' top and bottom currents differed and 0.24-0.27 uA flowed in at each input (sizing run); now 26-140 nA (gm_iin) |
| matched parts split in A/B halves (M1-M8, MC6, MC8) and dummies MD* | common-centroid rows in the layout (P A, N A, N B, P B); the dummies' gates sit on the opposite rail because KLayout LVS drops a device whose four terminals share one net |

Supply current 21.6-24.1 uA at 1.2 V (gm_idd, <= 200 uA / 7 = 28.57 uA: rival A has seven
transconductors, floating L 2 + floating C 4 + floating R 1, and a cell counts both halves and
its bias branches). By the mirror ratios the cell takes 40 iref = 20 uA (the hand sizing's count,
run/hand/hand/tt_1v2); at tt_1v2 it draws 15 % more (gm_idd), the core running above its ratio
because M3 sits at a lower Vds than the M1 diode it copies.

G at 2.2 MHz is 37.6-43.4 uS at the nominal bias (gm_G_nom) and rises monotonically with it, by
2.38-2.45 x from half to twice the nominal iref (gm_mono, gm_tune_ratio >= 1.875;
docs/gm_datasheet.md plots it with the hand model).

Headroom is a row (gm_headroom: the smallest Vds - vdss of every transistor but the dummies,
the pseudo-resistors, which sit at Vds = 0 by design, and the diode-connected transistors, whose
Vds is their Vgs): 36.7 mV at ss/1.08 V (the sinks MB4), 82-140 mV at the other corners. Counted
with the diodes it read 52.6 mV at ff/1.08 V (a run from before the diodes were left out, not
re-run by the flow), where the NMOS replica diode MQ4 runs at a few nA: a diode cannot leave
saturation, and what a few UT of margin costs it is a copy error of its mirror, e^(-Vds/UT). It
mattered for the filters, whose cells at an eighth of the bias read 18 mV on their reference diode
MB0 at the tuning's low end in a run of the same kind (blocks/filter_base).

## Linearity (docs/gm_datasheet.md plots THD against amplitude at every corner)

The best and worst corner of rows gm_thd10, gm_thd25, gm_thd, gm_thd100, gm_thd200 and gm_thd400
(make, run/gm/gm_thd/<corner>):

| THD of I(outp), after 11 periods | 10 mV | 25 mV | 50 mV | 100 mV | 200 mV | 400 mV |
|---|---|---|---|---|---|---|
| best corner | 0.041 % | 0.10 % | 0.21 % | 0.43 % | 0.98 % | 2.2 % |
| worst corner | 0.048 % | 0.12 % | 0.24 % | 0.51 % | 1.15 % | 2.7 % |

The single output's THD grows about linearly with amplitude: HD2 of the output mirrors,
whose N and P halves do not copy alike. In `Ip - In` that cancels and HD3 is left:
0.16-0.21 % at 100 mV (gm_thd_diff). Rows: gm_thd (50 mV) and gm_thd100 (100 mV), both
<= 1 % at all six corners.

**The gates' DC follows the amplitude.** The pseudo-resistors rectify the part of the swing
across them (about 0.6 of each input's swing), so under a large signal the gates' DC, the
quiescent current and G move, with the gate nodes' R C of tens of us. gm_drift holds a
100 mV sine for 400 periods (182 us): G rises 3.7-4.7 % (gm_gdrift) and THD settles
slightly lower, 0.41-0.49 % (gm_thd100s). At 200 mV the gates move about 20 mV and G about
20 % (sizing run, ss/1.08 V). The rows above are taken after 11 periods, before this
settles (the settled THD is lower: conservative); the candidates table below gives att
after 400 periods (run/cand/att/gm_cand/<corner>), where 1 % is not reached by 400 mV at three
corners. For the filters
this means f0 moves with the signal level over tens of microseconds: the first milestone
has to weigh it against the swing each cell sees.

## At an eighth of the bias (block gm_q, for the first milestone)

The gm benches also run the cell at 0.125 of its bias (`make milestone`, part of `make`;
run/gm_q/<bench>/<corner>): at tt_1v2 G is 4.4 times smaller and THD at 50 mV 3.9 times larger
than at the nominal bias (run/gm/<bench>/tt_1v2), the excess phase is -8.0 to -8.9 deg over the
corners and the headroom 69-162 mV without the diodes (run/gm_q/gm_tune/<corner>; 32 mV at tt_1v2
with them, in a run from before the diodes were left out: its reference diode MB0 at 62 nA).
docs/milestone1.md has the cell model's table per corner at both biases. Linearity does not come
cheaper with less current: such a cell only serves where a resonator filters its harmonics (the
baseline's input and damping cells).

## Noise and dynamic range

The price of the attenuation is noise: 71-75 nV/rtHz input-referred at 2.2 MHz (gm_vn),
about 4.5 times the spine cell's 16 nV/rtHz. Most of it is the output mirrors' channel
noise, which the attenuation does not divide while it divides G. Over f0/Q (550 kHz) that is
53-56 uV (gm_vn_int). With the input at 1 % THD (after 11 periods) the cell's dynamic range is
67.0-68.6 dB (gm_dr), 54.1-54.8 dB per microampere (gm_dr_ua = DR - 10 log10(idd/1 uA)).
The spine cell: about 10 mV at 1 % over 11.7 uV at 30 uA, about 55.6 dB, 40.8 dB per
microampere.

## Mismatch (make, run/gm/gm_mc/mc: 40 runs at ss 1.08 V)

G sigma/mean 3.4 % (gm_mc_G_sigma), every run within +/-10 % of the no-mismatch G
(gm_mc_yield); worst output match 5.6 % (gm_mc_match), worst CMRR 40.8 dB (gm_mc_cmrr),
largest DC output offset 0.54 uA (gm_mc_ioff; over G at DC, about 2.4 x 40 uS, some 5 mV at the
input).

## Candidates (measured)

<!-- candidates:begin -->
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
From run/cand/<candidate>/gm_cand/<corner>/meas.txt (`make candidates`, part of `make`). Method, bias and corners: docs/gm_candidates.md.
<!-- candidates:end -->
