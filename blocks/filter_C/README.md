# filter_C: rival C, the band-pass around the floating FDNR

> **Status on main.** This block is drawn. Main's `make` does not run it yet: on the rivals the
> benches' second values (`make xcheck`) do not hold, most of them the kicked ring at out, which is no
> second-order ring in this topology, so blocks/filters.tsv keeps its row as a comment and its rows
> stand on spec/unmet.tsv until the second methods are mended. The section "On the bootstrapped cell"
> gives its figures on the shared cell as it is now, from the runs it names; the sections after it
> come from runs on its branch (rival-C, merged) with the cell before its pseudo-resistors were
> bootstrapped, made there by `make run/filter_C/<bench>/<corner>/meas.txt` with the decks and
> bounds main had then.

Rival C of the specification: the band-pass of "Simple Topology of Tunable Floating Immittance
Function Simulators without External Resistor" (Section 3, its Figure 16b) built from that paper's
floating FDNR (Section 2.2, Figure 6) and floating R (Figure 7) and a grounded cap, in transistors
with the project's gm cell (cells/gm). Schematic `filter_C.sch`, symbol `filter_C.sym`; pins
`vdd vss in out vcm iref`; its row in `blocks/filters.tsv` (prefix C, loop opened at XF2.inp,
XGd on the second mirror branch). Every figure below names the make target and run folder that
made it: `make` runs filt_ac, filt_tune, filt_osc, filt_thd at the six corners of spec/corners.tsv
into run/filter_C/<bench>/<corner>/ and the Monte Carlo into run/filter_C/filt_mc/mc/ (here each
bench was run as `tclsh flow/filt.tcl run filter_C <bench> <corner>`, the command make runs). A
figure from a run the flow does not repeat is marked "sizing run, not re-run by the flow": those
came from quick decks built from filt_ac's own deck (the block's probed netlist, the same sources
and corners, an .ac, a .noise or a .tran at 50 points a period).

```
            FDNR (Figure 6)                                  R (Figure 7)
  in o--+-[XF1: in-n1 -> y]--+                       n1 o--[XR1: n1-out, n1 -> out]--o out
        |                    y (no cap: two cell inputs, ~0.8 pF)                    |
        |     [XF2: y -> x1]  [XF4: x1 -> x2]  [XF5: -x2 -> y]                       +== CMO -- vss
        |          x1 == C1 -- vss   x2 == C2 -- vss                                  |
        +--<-[XF3 + XF3b: y -> current from in to n1]--> n1                          +--[XGd: out -> vcm] (repair)
  Z_FDNR(in, n1) = 1/(s^2 D),  D = G1 G3 C1 C2/(G2 G4 G5),  G3 = 2 G (two cells)
  V(out)/V(in - vcm) = (s/(R CMO))/(s^2 + s/(R CMO) + 1/(R D)),  w0 = 1/sqrt(R D),  Q = w0 R CMO (ideal)
```

## On the bootstrapped cell: THD, gain, f0 and supply under signal
The shared cell changed under this block: its pseudo-resistors' gates are bootstrapped, so its
quasi-floating gates no longer rectify the signal, and its CP4 is larger, which balances a half driven
on one input (cells/gm/README.md, "Driven as the filters drive it"). The block was run again on it
with the same decks at the three corners make test runs, in a copy of the repository at this change
with blocks/filters.tsv's filter_C row active (ci no):
`make run/filter_C/filt_thd/<corner>/meas.txt`, which runs filt_ac first (run/filter_C/filt_ac/<corner>
and run/filter_C/filt_thd/<corner> of that copy; not re-run by the flow, whose make leaves the rivals
out). Its tuning, stability and Monte Carlo were not run again: the sections after this one give the
branch's figures on the cell before the bootstrap.

| corner | f0 | Q | peak gain | supply at rest | THD at 50 mV: 12th period, steady | HD2, HD3 (steady) | gain at f0 in steady state over small-signal | supply under 50 mV, steady | largest drift over 50 periods |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v2 | 2.326 MHz | 4.09 | 1.794 | 98.5 uA | 2.91 %, 2.95 % | 2.33 %, 1.80 % | 0.941 | 121.8 uA | 0.432 % |
| ss_1v08 | 2.006 MHz | 3.82 | 1.634 | 91.9 uA | 3.04 %, no steady state (3.27 % after 800 periods) | - | - (1.467 over 1.634 after 800 periods) | 100.6 uA after 800 periods | 25.5 % (50 mV) |
| ff_1v2 | 2.500 MHz | 4.58 | 2.038 | 97.0 uA | 2.92 %, 3.76 % | 3.57 %, 1.13 % | 0.843 | 123.8 uA | 0.247 % |
**The THD row is still missed, and at ss_1v08 there is no steady state.** On the cell before the
bootstrap the branch read 10.7-12.9 %, nearly all HD2 (below); now 2.95 % (tt_1v2) and 3.76 %
(ff_1v2) at 50 mV, HD2 2.33 and 3.57 %, HD3 1.80 and 1.13 %. The FDNR puts Q times the
input on the cells that read it; the cell's own HD2 under a one-sided drive, which CP4 now balances,
and the rectification, which the bootstraps removed, were most of the old figure, and what is left
is the cells' distortion at those swings with their bias fixed. The gain at f0 under 50 mV in steady
state is 0.941 (tt_1v2) and 0.843 (ff_1v2) of the small-signal gain; the supply under 50 mV
121.8 and 123.8 uA, up from 98.5 and 97.0 uA at rest, within the specification's 200 uA (row
C_idd_sig). At tt_1v2 the 100 mV point of the curve did not settle within its 800 periods (0.43 %
over the last 50, over row C_thd_drift's 0.25 %). The input level-shifters' sources leave saturation
at the signal's peaks (ls_margin -100 mV at tt_1v2 and -86 mV at ff_1v2, against 174 and 221 mV
static). f0 after the burst is not read: flow/filt.tcl's two-pole fit of the ring after the burst
reads +39 and +37 %, no second-order ring (the reason the rivals' second values fail, the status
above), not this filter's f0.

At ss_1v08 the output under 50 mV creeps from 75.2 to 89.2 mV of fundamental over periods 50-650, falls
to 40 mV by period 700 and climbs again (the fundamental of each 50th period of xc_thd_50.dat in that
run): a slow large-signal mode, not a steady state; after 800 periods the THD reads 3.27 % with the
output moving 25.5 % over the last 50. The deck then failed on the next amplitude: when the row's
amplitude ended at its last period, the next amplitude's .tran paused at its first step (ngspice
"wavelength longer than time span"), so no curve, 1 % point, f0 after the burst or second value was
read there, and the run was stopped. bench/filt_thd.sp now ends its .tran one period past its last
pause, which mends that (the baseline run with nmax 100 at tt_1v2, and its six corners reading the same
figures as before); this corner was not run again.

Three attempts at the THD row (each at tt_1v2, sizing runs not re-run by the flow):

1. **This cell, as drawn**: the table above; 2.95 and 3.76 % at 50 mV, no steady state at ss_1v08.
2. **The cells at twice the bias** (the same copy, `tclsh flow/filt.tcl run filter_C filt_ac tt_1v2
   -param ibias=1e-6`, then filt_thd the same way; f0 moves to 3.83 MHz, the caps not trimmed again):
   3.01 % over the 12th period, and after 800 periods 3.49 % with the output still moving 19.9 % over
   the last 50 (no steady state; the deck then failed on the next amplitude as above), at 187 uA at
   rest and 221 uA under the signal, over the specification's 200 uA. The cells run in weak to
   moderate inversion, where the class-AB core's linear range is set by the thermal voltage over the
   gates' attenuation, not by the current.
3. **Two copies driven in antiphase, read differentially** (a deck of two filter_C instances with
   +/-25 mV on their inputs, 600 periods, the last one's fourier): 0.35 % (HD3 0.35 %, HD2 0.001 %),
   each copy's own output 1.92 %, at 212 uA under the signal, over the specification's 200 uA. HD2
   cancels, and each copy sees half the swing.

**The balanced form is not drawn** (the shared balanced cell, one per single-ended cell, each node a
pair, the common mode held on every pair). Of C's eight cells only XR1 drives two signal nodes (out
and n1), so it would take 9 cells, about the single-ended current. HD2 would cancel as in attempt 3;
HD3 would fall only where a cell's swing halves: XF1 and XR1, which read two signal nodes, would see
half their swing on each input, the cells that read one node against vcm (XF2, XF3, XF3b on y, XF4 on
x1, XF5 on x2, XGd on out) the whole differential swing as now. Whether HD3 falls under 1 % is not
known without drawing it, and each of its five node pairs (n1, y, x1, x2, out) needs its common mode
held: a block of its own, with benches for a differential input and output, not built in this change.
The miss stays on the unmet list (C_thd) with these figures.

## What is drawn

| part | drawn | why |
|---|---|---|
| FDNR | XF1..XF5 as blocks/sim_FDNR draws them (F1 reads in - n1 into y; F2, F4 integrate y on x1 and x1 on x2; F5 returns -x2 to y; F3 returns G3 y from in to n1), plus XF3b in parallel with XF3 | the paper's Figure 6. G3 = 2 G (the paper also sets I03 apart from I02, I04, I05, its Section 3): see "Why G3 is two cells" |
| C1, C2 | CM1: 9 units of cap_cmim 11u x 11u on x1 (about 1.66 pF); CM2: 3 units of 12u x 12u on x2 (0.65 pF); both to vss | trimmed with CMO on the transistors for f0 and Q at tt_1v2 (sizing runs of the .ac, below). x2 also carries XF5's input, about 0.4 pF, so C2 as seen is about 1 pF |
| R | XR1, the floating R of blocks/sim_R (reads n1 - out, returns its current from n1 to out) | the paper's Figure 7 |
| CMO | 24 units of 12u x 12u on out, to vss (about 5.2 pF) | the grounded cap: Q = w0 R CMO in the ideal ladder; the port capacitance on y cancels part of the loss (below), so CMO is drawn smaller than Q G/w0 |
| repair | XGd: a cell wired as a resistor from out to vcm (reads vcm - out into out) | the DC path of the FDNR terminal n1 (through XR1) and of out; below |
| bias | the reference `iref` into MNC0 (1u/4u) on the diode MN0 (16u/16u); MN1 (16u/16u) under MNC1 (4u/4u) into the PMOS diode MP0 (31 units of 1u/10u); MP1..MP8 (15 units each) give every cell its iref | the baseline's mirror (blocks/filter_base/README.md), so that the copy's drain does not follow VDD; every cell at 15/31 = 0.48 of the nominal reference, XGd too (blocks/filters.tsv: qbias = nbias) |
| unused outputs | outn of XF1, XF2, XF4, XF5, XGd on vcm | the cell has two outputs; F3's and R's second outputs are the floating elements' other terminal |

Eight cells; the block draws 98.5 uA at tt_1v2, 91.9 uA at ss_1v08 and 97.0 uA at ff_1v2
(row C_idd <= 200 uA; make, run/filter_C/filt_ac/<corner>).

**Why 0.48 of the nominal bias.** The tuning's top at ss 1.08 V: f0 there is 2.046 MHz at the
nominal reference and 3.0 MHz takes 1.69x (filt_tune's search); the sweep's points count only within the cell's 30 mV
headroom row, and the 2x point is the first above 3.0 MHz. With the cells at 16/31 (0.52, as the
baseline's G1, G2) the 2x point left 29.7 mV (sizing run of filt_tune at ss_1v08 on commit 5223232,
not re-run by the flow); at 15/31 it leaves 32.6 mV at 3.36 MHz and 174 uA (make,
run/filter_C/filt_tune/ss_1v08).

## The repair: a DC path for the FDNR's terminals

As the paper draws it, the FDNR is an open circuit at DC (1/(s^2 D)), so n1 and out have no DC path
but the cells' output conductances, and the cells' offset currents set their level. Without XGd
(XGd's line taken out of the block's probed netlist, the rest as drawn; sizing runs, not re-run by
the flow) n1 and out sit at -76 mV (tt_1v2), -50 mV (ss_1v08) and -92 mV (ff_1v2) from vcm, and x2
at +79/+52/+95 mV: every cell reading those nodes works off its centre. The repair is XGd, a cell of
the same kind wired as a resistor from out to vcm: out gets 1/G to vcm and n1 gets it through XR1.
With it every node sits within 4.6 mV of vcm at the six corners and the largest DC resistance from a
filter node to ground is 29-32 kOhm (rows dc_off and rdc_max of make, run/filter_C/filt_ac/<corner>).

Why there (hand estimates): at f0 out is in parallel with CMO, whose admittance w0 CMO is about 3 G,
so a shunt of G there is a series loss of R G^2/(w0 CMO)^2, about a tenth of R; and at f0 out is the node where
R + Z_FDNR cancels (the series resonance), so XGd's noise current sees almost no impedance there.
At n1 the same conductance would sit across Q times the input.

Why at the filter cells' ratio and not a low one: at 0.097 of the nominal (the baseline's Gq ratio)
XGd's G put out's slow real pole (CMO over G) at 0.8 us, longer than a period, and a current kick
into out (every filter bench's second method) decayed as one lobe that never crossed its baseline,
so the kicked-ring figures could not be read (a run of filt_ac at tt_1v2 on commit 4bca057, which
stopped there; not kept). At the cells' ratio that pole is under a period and the ring crosses.

What it costs (tt_1v2 unless named; "without" is the sizing run above, "with" is make,
run/filter_C/filt_ac/<corner>, both at the nominal bias):

| | without XGd | with XGd |
|---|---|---|
| supply current | 95.8 uA | 98.5 uA (a cell at 0.52 of the nominal draws 12.4 uA, docs/milestone1.md; without XGd the other cells draw more, their inputs 76 mV off centre) |
| area (pre-layout, the cell as the integ layout draws it, 0.0151 mm2, docs/milestone1.md) | 7 cells | + 1 cell, 0.0151 mm2, and one PMOS copy of 15 units |
| f0 / Q / peak gain | 2.282 MHz / 2.74 / 1.18 | 2.365 MHz / 3.88 / 1.63 (caps trimmed with XGd in place) |
| output noise, -3 dB band | 252 uV | 308 uV (input-referred 242 uV without, 214 uV with) |
| THD at 50 mV, early (12th-16th period) | 4.5 % (16th period, sizing run) | 6.9 % (16th period, sizing run); 6.79 % over the 12th period and 11.1 % in steady state (make, run/filter_C/filt_thd/tt_1v2) |

The Q and peak gain without XGd are not the repair's gift: the caps were trimmed with it; what the
table shows is that the trimmed filter, DC-centred, has more Q and more gain than the untrimmed one at
76 mV off centre.

## Why G3 is two cells: Q rests on a difference

The node y has no cap of its own but carries the input capacitance of the cells that read it (about
0.4 pF each, cells/gm/README.md). With a capacitance C_y on y the FDNR's impedance at f0 is about
-R (1 - j eps), eps = w0 C_y G_R/(G1 G3) with R = 1/G_R (hand analysis of the paper's Section
2.3, equation 19, with the terminals driven): an inductive part in series with the ladder, which
cancels part of CMO's reactance. The ladder's loss is then 1/(w0 CMO R) - eps, a difference; Q is
its inverse and the peak gain is Q/(w0 CMO R). Read that way from the measured Q and peak gain, the
first drawing (G3 = G, the paper's Figure 6 at equal cells, CMO 13 units; commit be2876f, make,
run/filter_C/filt_ac/tt_1v2 as it was then: Q 4.28, peak gain 2.98) had 1/(w0 CMO R) = 0.70 and
eps = 0.46: moving one cell's mirror by 2 of 16 units moved Q at ss_1v08 by -36 % (XF3) to +57 %
(XR1) (sizing runs, not re-run by the flow), and over 40 Monte Carlo runs at ss
1.08 V Q spread from 2.1 to 33.5 and 7 runs left the 2..8 window (yield 0.825; sizing run of filt_mc
on commit be2876f, not re-run by the flow). Doubling G3 (one cell more; its input adds to C_y; the
cell of the paper's own I03) brings eps to 0.16 against 0.42 (Q 3.88, peak gain 1.63 at tt_1v2,
make, run/filter_C/filt_ac/tt_1v2), with CMO at 24 units.

What is left, measured at ss_1v08 by moving one cell's mirror by 2 of 15 units (+13 % current,
about +9 % G) or one cap by one unit (sizing runs, not re-run by the flow): Q moves -26 % (XF1),
+20 % (XF2), +16 % (XF4, XF5), -16 % (XF3 and XF3b each), +59 % (XR1), -2 % (XGd); C1 +11 %: -12 %;
C2 +33 %: -21 %; CMO +12.5 %: +13 %. f0 moves -5.6 % (XF1), +5.9 % (XF2, XF4, XF5), -2.8 % (XF3,
XF3b), +3.5 % (XR1), -0.6 % (XGd), -5.1 % (C1), -11 % (C2), -1.1 % (CMO). n1 also carries port
capacitance (the inputs of XF1 and XR1), which the hand model above leaves out; these runs do not
separate its share, and XR1's large figure is not explained by that model alone.

## DC, the supply and PSRR

At the nominal reference (make, run/filter_C/filt_ac/<corner>):

| corner | f0 | Q | peak gain | supply | nodes' DC off vcm | DC resistance (largest) | vcm current | output noise (-3 dB band) | input-referred | PSRR 1 MHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v2 | 2.365 MHz | 3.88 | 1.63 | 98.5 uA | 4.0 mV | 29.4 kOhm | 1.17 uA | 308 uV | 214 uV | 22.6 dB |
| tt_1v08 | 2.224 MHz | 3.91 | 1.62 | 92.9 uA | 3.6 mV | 31.1 kOhm | 0.85 uA | 306 uV | 213 uV | 23.7 dB |
| ss_1v2 | 2.183 MHz | 3.64 | 1.51 | 97.8 uA | 3.4 mV | 29.4 kOhm | 0.78 uA | 282 uV | 211 uV | 24.6 dB |
| ss_1v08 | 2.046 MHz | 3.66 | 1.50 | 91.9 uA | 3.0 mV | 31.2 kOhm | 0.46 uA | 280 uV | 211 uV | 25.6 dB |
| ff_1v2 | 2.535 MHz | 4.28 | 1.82 | 97.0 uA | 4.6 mV | 30.0 kOhm | 1.53 uA | 344 uV | 214 uV | 20.6 dB |
| ff_1v08 | 2.388 MHz | 4.33 | 1.82 | 91.8 uA | 4.3 mV | 31.7 kOhm | 1.23 uA | 343 uV | 213 uV | 21.7 dB |

f0 at tt_1v2 is 2.365 MHz (row C_f0, 2.2 MHz +/-10 %: 2.2 % under its upper edge) and Q 3.88 (row
C_Q, 4 +/-20 %). f0 is set above 2.2 MHz for the same reason as the baseline's: the slow corner at
1.08 V sits 13.5 % under tt_1v2 and the Monte Carlo there is held to 2.2 MHz +/-15 %. f0 falls
5.8-6.3 % from 1.2 to 1.08 V at each corner's MOS and MIM (df0_vdd_pct), as the baseline's does:
the cell's G follows the supply. The peak gain is 1.5-1.8, not the ideal ladder's 1: part of
CMO's reactance is cancelled by the inductive part the port capacitance on y gives the FDNR (above). The noise rows at
ss_1v2 and ss_1v08 came out nan from ngspice's own integral on the 200-point grid and are the
trapezoid of that grid's densities (meas.txt says so where it happened; flow/filt.tcl noise_nan_fix);
the second values, trapezoids of the wide .noise, agree within the xcheck table's 5 %.

## Tuning ends and headroom

The sweep 0.4x-3x of the nominal reference (make, run/filter_C/filt_tune/<corner>), counting a point
only within 200 uA and the cell's 30 mV headroom row (headroom: the smallest Vds - vdss of the block's
transistors, dummies, pseudo-resistors and diodes left out, as flow/bench.tcl reads it):

| corner | lowest f0 (0.4x) | highest f0 within the limits | that point | 1.6 / 2.2 / 3.0 MHz at | Q there |
|---|---|---|---|---|---|
| tt_1v2 | 1.149 MHz, 92.7 mV | 3.889 MHz | 2x, 187 uA, 128 mV | 0.60x / 0.91x / 1.38x | 3.73 / 3.85 / 4.00 |
| tt_1v08 | 1.073 MHz, 90.7 mV | 3.681 MHz | 2x, 177 uA, 72 mV | 0.65x / 0.99x / 1.50x | 3.79 / 3.91 / 4.07 |
| ss_1v2 | 1.069 MHz, 122 mV | 3.574 MHz | 2x, 185 uA, 88 mV | 0.66x / 1.01x / 1.55x | 3.54 / 3.65 / 3.78 |
| ss_1v08 | 0.995 MHz, 93 mV | 3.364 MHz | 2x, 174 uA, 32.6 mV | 0.72x / 1.10x / 1.69x | 3.59 / 3.69 / 3.81 |
| ff_1v2 | 1.227 MHz, 64 mV | 4.198 MHz | 2x, 185 uA, 136 mV | 0.56x / 0.83x / 1.25x | 4.06 / 4.21 / 4.39 |
| ff_1v08 | 1.148 MHz, 62 mV | 3.982 MHz | 2x, 176 uA, 114 mV | 0.60x / 0.90x / 1.35x | 4.14 / 4.28 / 4.48 |

Rows C_fmin_tune (<= 1.6 MHz) and C_fmax_tune (>= 3.0 MHz) hold at the six corners; f0 rises at
every step (tune_rev 0). The 2.5x point is over 200 uA everywhere (213-229 uA), so 2x is the last
point that counts. The top at ss 1.08 V is the tight end: 32.6 mV at the 2x point, where the 16-unit
cells left 29.7 mV (above). The bottom keeps 62 mV or more at the fast corners (0.4x). Q stays
3.5-4.5 from 1.6 to 3.0 MHz.

## Stability

A current kick into out rings down at every corner, at the nominal bias and at both ends of the
tuning sweep (0.4x and 3x): row osc 0 at the six corners; the late ring (periods 9-11) sits 14.6 dB
(tt_1v08 at 3x) to 34 dB under the early one (periods 1-3). The loop gain opened at XF2's input
(Middlebrook's two injections; blocks/filters.tsv brk) keeps 9.4 deg (ff_1v2 and ff_1v08 at 3x) to
13.2 deg (ss at 0.4x) of phase margin (make, run/filter_C/filt_osc/<corner>, pm.txt). XF2.inp is on
the FDNR's loop of three integrators (y -> x1 -> x2 -> y), the loop that rings on with the
terminals held (blocks/sim_FDNR/README.md); here its terminals are in (the source) and n1 (R and CMO
to ground), and that loop is damped. Every Monte Carlo run is stable both ways (below).

The figures' second values come from the kicked ring at out, and for this ladder that ring is not
a clean second-order one: out is where R + Z_FDNR cancel at f0, so the kick excites the resonance
weakly and out's own real pole (CMO over XGd's and the ladder's conductance) rides under it. The
ring's f0 reads 2.3-3.0 % above the .ac's peak at the six corners and its Q 0.8 % (ss_1v2) to 24 %
(ff_1v08) off (make, run/filter_C/filt_ac/<corner>, xcheck.txt against meas.txt), outside spec/xcheck.tsv's 2 % and 5 % for
filt_ac/f0 and filt_ac/Q, which were set on the baseline's second-order band-pass.

## Monte Carlo

At ss_1v08 and the nominal reference, 40 runs (make MC_RUNS=40, run/filter_C/filt_mc/mc; the runs
in run/filter_C/filt_mc/ss_1v08/mc_runs.dat): 39 of 40 have f0 within 2.2 MHz +/-15 % and 2 <= Q <= 8
(row C_mc_yield 0.975 against >= 0.95); none grows (C_mc_osc 0: every kicked ring decays, and the
loop gain at XF2.inp keeps a positive phase margin in every run, the smallest 4.3 deg, seed 7,
mc_second.dat). f0 spreads 1.887-2.278 MHz (sigma 4.7 %; the window's low edge 1.87 MHz is 0.9 %
under the lowest run), Q 2.58-12.0 (sigma 37 %), the nodes' DC within 33.5 mV of vcm. The run out of
the window is seed 7: f0 2.278 MHz, Q 12.0, its ring -17.6 dB over eight periods. The trimmed reading
(1.102x the nominal, filt_tune's search for 2.2 MHz at ss_1v08) also gives 0.975, none growing.

Q's centre under mismatch sits above the corner's own: the 40 runs' median is about 3.8 against 3.66
without mismatch, and the tail is on the high side, as Q = 1/(loss difference) makes it. The first
drawing (G3 = G) had a yield of 0.825 on the same seeds (above).

## Linearity: the THD row is missed

Row C_thd (<= 1 % at 50 mV peak differential input at f0, the worse of the 12th period and steady
state) is missed by a factor of ten. At tt_1v2 (make, run/filter_C/filt_thd/tt_1v2): 6.79 % over the
12th period and 11.1 % in steady state (after 650 periods), the output then 42.6 mV against 81 mV for
the small-signal gain (gain_vrow 0.85 against 1.63); 17.4 % at 100 mV, 23.8 % at 150 mV and 26.6 % at 200 mV,
each run until its output moved less than 0.25 % over 50 periods (450-650 periods). 1 % is not
reached on the curve, so the flow's 1 % input (v1pct) is its first point, not a crossing, and the
dynamic range and figure of merit printed from it (39.8 dB, 255 fJ) are not those of a 1 % output.
After the 50 mV burst the ring reads 2.90 MHz, 68 % over the small-signal f0 (f0_shift_pct, from
ring_prony on the burst's ring): the cells' quasi-floating gates move with the amplitude
(cells/gm/README.md) and this Q moves with every G; the steady-state gain at f0 is 0.52 of the
small-signal one (gain_settle). The level-shifters' sources keep 18 mV at the signal's peaks
(ls_margin; 174 mV static).
At ss_1v08: 6.20 % early and 10.7 % in steady state (output 41.2 mV), 17.9 % at 100 mV; at 150 and
200 mV the run reads 13.7 % and 8.1 %, the 150 mV run ending at the deck's 800 periods still moving
(drift 1.5 % over its last 50 periods, over the 0.25 % the settling asks), and the level-shifters'
sources lose saturation at the 50 mV peaks (ls_margin -74 mV; 69 mV static) (make,
run/filter_C/filt_thd/ss_1v08). At ff_1v2: 6.86 % early and 12.9 % in steady state (43.7 mV out),
21.9 % at 100 mV (800 periods, drift 0.30 %), 25.7 % at 150 mV and 38.8 % at 200 mV; ls_margin
59 mV (make, run/filter_C/filt_thd/ff_1v2). f0 after the burst reads 64-70 % high at the three
corners. filt_thd was run at tt_1v2, ss_1v08 and ff_1v2 only (the corners make test runs): here it
took 42-53 minutes a corner on one core (2515-3160 s), and the other three corners did not fit the
time this work had; at those the row is not measured.

What the runs show about why (tt_1v2; sizing runs of a .tran at 50 points a period, THD of the 16th
period by a DFT of V(out), not re-run by the flow): the distortion is the 2nd harmonic, and it does
not fall with the input as a cell's own would: 0.96 % at 5 mV, 2.4 % at 13.9 mV, 4.0 % at 25 mV,
6.9 % at 50 mV (HD2 0.96, 2.41, 3.99 and 6.74 %). The cell at this bias gives 0.3 % at 50 mV on its
own bench (docs/milestone1.md, n'). The swings inside are 3.2 (x1) to 6.5 (n1) times the input at
f0 (.ac of the same deck: in - n1 5.7, n1 - out 5.9, y 3.8, x2 5.1), the series ladder's Q times the
input across the FDNR and R as the first milestone predicted; and Q rests on a difference of losses
(above), so each cell's G, which moves with its own signal, moves Q and the gain at f0 by 2 to 6 times
its own change (the sensitivities above). Without XGd (the DC off centre) the same 16th period reads 4.5 %, with Q 2.7 instead of
3.9 (sizing run).

The input attenuation it would take: 1 % early comes at about 5 mV, so an attenuator of 1/10 or
more in front of the ladder (the steady state reads 1.6 times the early one at 50 mV, so more in
steady state); that multiplies the input-referred noise by 10 or more, from 214 uV to over 2.1 mV
over the band (20 dB or more; the output noise stays 308 uV). One form was tried on the first drawing
(sizing run on the caps of commit be2876f but CMO at 10 units, not re-run by the flow): the FDNR's terminal a on vcm and an input cell
at 0.097 of the nominal reading in - vcm into y, which is a source transformation of the same ladder
with the input scaled by the cells' G ratio (about 1/3.6): 1.56 % over the 14th period at 50 mV,
against 3.2 % as drawn; the low-bias input cell reads the full 50 mV and adds its own 2nd harmonic.
Node scaling inside the ladder cannot help the cells that read the FDNR's and R's terminals: the
voltage across each is Q times the input whatever the impedance level. Neither is drawn: the
rival stays as the paper draws it, and the row stands on the unmet list with these figures.

## Benches

One deck per bench kind (bench/filt_*.sp through flow/filt.tcl, blocks/filters.tsv) serves this
block as it serves the baseline: `filt_ac` (op, node DC and DC resistance, response, PSRR, noise,
f0 at 1.2 and 1.08 V), `filt_tune` (0.4x-3x of iref, then a search for 1.6, 2.2 and 3.0 MHz),
`filt_thd` (THD against the input at f0 in steady state), `filt_osc` (kicks at three biases, loop
gain at XF2.inp), `filt_mc` (mismatch at ss_1v08 at the nominal bias, the trimmed reading beside
it). These runs were made on the rival's branch before it was merged: filt_thd's settling bound
came from the baseline's thd_drift row (0.25 %; the table has no C_thd_drift row yet), and where
ngspice's .noise band integral came out nan (ss_1v2, ss_1v08), filt_ac's noise figures are the
trapezoid of the same grid's densities (meas.txt says so). On main the noise integrals are always
trapezoids over the densities (bench/filt_ac.sp). The nan came with XGd on out (the same deck without
XGd integrated, sizing runs): by a reading of ngspice's noise integration, its power-law step
between two grid points overflows when one source's density changes by more than about 6 % from
point to point on the 200-point grid, as XGd's does near the notch that the series resonance puts
on out.

## Not yet

- Layout: not laid out, so C_area stays unmet; by flow/filtdoc.tcl's method (eight cells at
  0.0151 mm2 each and 36 MIM units with their 2 um spacing) the pre-layout estimate was about
  0.128 mm2 against the specification's 0.04 mm2; with the bootstrapped cell (0.01627 mm2 as the
  integ layout now draws it, docs/filter_base_datasheet.md) about 0.137 mm2.
- The THD row (above), and filt_thd at tt_1v08, ss_1v2 and ff_1v08.
