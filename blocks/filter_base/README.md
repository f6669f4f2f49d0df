# filter_base: the two-integrator gm-C biquad (the baseline)

The first filter in transistors, and the one the first milestone expects to win
(docs/milestone1.md). Schematic `filter_base.sch`, symbol `filter_base.sym`; pins
`vdd vss in out vcm iref`. The datasheet, made from the runs, is `docs/filter_base_datasheet.md`;
every number below is from `make` (six corners, Monte Carlo of 40 at ss_1v08), and each names its
run folder: run/filter_base/<bench>/<corner>/ for this block's benches (filt_ac, filt_tune,
filt_thd, filt_osc; filt_mc/mc for the Monte Carlo), run/m1_base/ for the first milestone's model,
run/gm/ for the cell at the nominal bias, run/gm_n/ and run/gm_q/ for it at this block's two mirror
ratios (0.52 and 0.097 of the nominal). A number from a run the flow does not repeat says so.

```
  in o--[ Gi ]--> out ==+== C1 -- vss        out --[ G1 ]--> v2 ==+== C2 -- vss
                 [ Gq ]-+ (out to out: damping)    v2 --[ G2 ]--> out (inverting)
  V(out)/V(in - vcm) = (s Gi/C1)/(s^2 + s Gq/C1 + G1 G2/(C1 C2))
  w0 = G/sqrt(C1 C2),  Q = (G/Gq) sqrt(C1/C2),  gain at f0 = Gi/Gq
```

## What is drawn

| part | drawn | why |
|---|---|---|
| G1, G2 | the gm cell (cells/gm) at 0.52 of the nominal bias (16 PMOS units against the diode's 31) | the two integrators of the loop: w0 = G/sqrt(C1 C2). Below the cell's nominal, with smaller caps, so that the slow corner at 1.08 V still reaches 3.0 MHz inside the cell's 30 mV headroom row (below) |
| Gi, Gq | the gm cell at 0.097 of the nominal bias (3 units against 31), 0.19 of G1's | Gq sets Q through G/Gq, Gi = Gq gives a gain of about 1 at f0 (the block measures a peak gain of 1.17-1.33 over the corners, row base_gain; make, run/filter_base/filt_ac/<corner>); at a low bias they cost little, and the resonator filters the harmonics of a low-bias cell |
| C1 | 3 units of cap_cmim 12u x 12u on out, to vss (0.65 pF) | the first milestone's model of this design (the cells at these ratios, make, run/m1_base/design/tt_1v2) trims C1 to 0.65 pF and C2 to 1.85 pF for f0 = 2.2 MHz and Q = 4 at tt_1v2; C1 is the model's |
| C2 | 8 units on v2, to vss (1.74 pF) | the model's 1.85 pF (8.5 units, the same run) rounded down, so that f0 sits above 2.2 MHz at tt_1v2 and the slow corner at 1.08 V, 13 % below it, keeps the Monte Carlo inside its +/-15 % window (below). 9 units (1.96 pF) at commit 4d3f980, before the cells' pseudo-resistors were bootstrapped: the cell's G at the block's biases is a few % lower now (below) |
| mirror | the reference `iref` into MNC0 (1u/4u) stacked on the diode MN0 (16u/16u); MN1 (16u/16u) copies MN0 under the cascode MNC1 (4u/4u, gate on `iref`) into MP0 (31 units of 1u/10u, diode); MP1/MP2 (16 units each, G1 and G2), MP3/MP4 (3 units each, Gi and Gq) | one reference-current pin, mirrored by transistors to every cell at its ratio. MN1's drain sits MN0's Vgs plus the two cascodes' Vgs difference up whatever VDD (it sat a PMOS Vsg below VDD before: the copy moved with the supply); MNC0 at a quarter of MNC1's W/L keeps MN1 off the diode's few-UT margin at the fast corner's low bias. MN0 and MN1 are 256 um2 each: they scale every cell alike, and at 16 um2 (4u/4u) their mismatch put 1 of the first 10 Monte Carlo runs out of the f0 window (sizing runs of filt_mc, not re-run by the flow). The PMOS copies are 10 um long (0.13 % per 0.1 V of drain voltage, sizing run), and their drains are the cells' `iref` pins, two NMOS Vgs up |
| unused outputs | each cell's outn on vcm | the cell has two outputs; the biquad uses one per cell |

The caps go to vss (the substrate plate is the quiet one; the vcm source carries only the cells'
output currents). The block draws 0.18-0.52 uA from vcm over the corners (the cells' outn offset
currents; row base_ivcm, make, run/filter_base/filt_ac/<corner>):
the source that drives vcm must sink and source that.

**Centred above 2.2 MHz, on purpose.** At tt_1v2 the block measures f0 = 2.316 MHz and Q = 4.04 at
the nominal bias (rows base_f0 2.2 MHz +/-10 %, base_Q 4 +/-20 %; make,
run/filter_base/filt_ac/tt_1v2). The slow corner at 1.08 V sits 13.2 % below that, at 2.011 MHz:
ss_1v2 (mos_ss, the MIM at cap_wcs) sits 7.3 % under tt_1v2 at 2.146 MHz, the supply takes 6.3 % more
(row base_df0_vdd, below; make, run/filter_base/filt_ac/<corner>). The Monte Carlo there is held to
2.2 MHz +/-15 % (1.87-2.53 MHz), so f0 at tt_1v2 is set 5.3 % high, 104 kHz inside the f0 row's
upper edge (2.42 MHz). Its 40 runs at ss_1v08 read f0 1.939-2.136 MHz (sigma 2.51 %) and Q 3.22-4.16 (sigma 6.20 %),
all inside the window and none growing (base_mc_yield 1, base_mc_osc 0; at the trimmed bias, 1.129x,
base_mc_trim 1; make, run/filter_base/filt_mc/mc and run/filter_base/filt_mc/ss_1v08/mc_runs.dat).

The caps and the ratios came from tries beside the first milestone's model (sizing runs of filt_ac and
filt_tune on the cell before its pseudo-resistors were bootstrapped, not re-run by the flow): C1 4 and
C2 10 units with G1, G2 at 0.64 and Gi, Gq at 0.12 met the tuning by the search's 3.0 MHz point but not
on the sweep's own points at ss 1.08 V (2.77 MHz at 1.5x, the 2x point at 24.7 mV, under the headroom
row); C1 3, C2 8 at 0.52 put f0 at tt_1v2 at 2.441 MHz, over the f0 row, and C2 went to 9 units
(2.321 MHz and Q 3.73 at tt_1v2, make at commit 4d3f980). The bootstrapped cell's G at 2.2 MHz is
2.3 % lower at 0.52 of the bias and 2.8 % lower at 0.097 (25.3 against 25.9 uS, 6.35 against 6.53 uS
at tt_1v2; make, run/gm_n/gm_tune/tt_1v2 and run/gm_q/gm_tune/tt_1v2, the earlier figures from
cells/gm/README.md at commit 4d3f980), so C2 went back to 8 units: f0 2.316 MHz at tt_1v2, and Q, which
goes as sqrt(C1/C2), from 3.73 to 4.04.

## DC

Every node has a DC path through the loops: v2 through G2 and the damping cell, out through Gq
and G1/G2. The DC resistance from each node to ground is 0.1-4.1 kOhm: out 114-153 Ohm, v2
3.75-4.09 kOhm over the corners (make, run/filter_base/filt_ac/<corner>/rdc.dat; row base_rdc holds
the larger, <= 100 kOhm, flow/filt.tcl's probe currents); the nodes sit within 2.5 mV of vcm at
the corners (1.01 mV at ss_1v08 to 2.45 mV at ff_1v2, base_dc_off, the same runs) and within 8.6 mV
under mismatch (base_mc_dc_off, make, run/filter_base/filt_mc/mc; both rows <= 20 mV). A node with no
DC path (rival C's FDNR terminals) reads megohms and fails base_rdc's kind of row.

## Headroom, and what the tuning ends cost

Headroom is the smallest Vds - vdss over the block's transistors, dummies, pseudo-resistors and
diode-connected transistors left out (flow/bench.tcl). Diodes were counted before: at a few tens
of nA (the low-bias cells, then at an eighth of the bias, at 0.6x of the nominal iref) PSP's vdss of a diode sits
a few UT below its own Vgs, which read as 18 mV of "headroom" at 1.6 MHz though a diode cannot leave
saturation (its Vds is its Vgs; what the small margin costs is a copy error of its mirror,
e^(-Vds/UT), about 1 %). That 18 mV was read by this bench before the change (a run the flow no
longer makes). Counting only the transistors whose drain the circuit sets, the typical filter keeps
76 mV or more from 1.6 to 3.0 MHz (make, run/filter_base/filt_tune/tt_1v2).

The ends of the tuning are where the headroom runs out, at opposite corners. At ss 1.08 V the top:
3.0 MHz takes 1.74x the nominal bias and leaves 39 mV, and the sweep's 2x point reaches 3.30 MHz with
33 mV, its 2.5x point 23 mV (make, run/filter_base/filt_tune/ss_1v08, pts.dat and tune.dat; row
base_fmax_tune reads the sweep's points). At the fast corners the bottom: 1.6 MHz takes 0.57x at ff_1v2
with 36 mV, and the sweep's 0.5x point, 1.44 MHz, keeps 32.3 mV, 2.3 mV over the cell's row, its 0.4x
point 26 mV (make, run/filter_base/filt_tune/ff_1v2). The bench writes the smallest margin, not its
device: at commit 4d3f980, with the same margins, the README named the output cascodes MC6, the
level-shifter's top source MB3 and the core's M3 at the top (within a few mV of each other) and the
low-bias cells' M8, whose drain the cascode replica MCB3 sets, at the bottom; not re-read on these
runs. Over the six corners the sweep's ends within the limits are 0.98 MHz (ss_1v08) to 1.44 MHz
(ff_1v2) at the bottom and 3.30 MHz (ss_1v08) to 5.38 MHz (ff_1v2) at the top (base_fmin_tune
<= 1.6 MHz, base_fmax_tune >= 3.0 MHz; no step where f0 does not rise, base_tune_rev), and the search
reaches 1.6, 2.2 and 3.0 MHz within the limits at every corner (base_ok_*) with 286-370, 429-564 and
648-869 nA into iref, 19.1-22.9, 27.7-33.8 and 40.7-50.4 uA of supply, 36-112, 49-115 and 39-108 mV
of headroom (make, run/filter_base/filt_tune/<corner>, meas.txt). Before the cell's reference was
cascoded (commit 988ffd4) the slow corner at 1.08 V sat 20 % low and reached only 1.77 MHz within
the limits. The tuning table of the datasheet gives each corner and target.

## The supply

f0 falls 5.80 % (ff) to 6.29 % (ss) from 1.2 to 1.08 V at the nominal bias (row base_df0_vdd, the
.ac peaks at both supplies, held against the kicked rings; make, run/filter_base/filt_ac/<corner>):
the cell's G moves 4.8-5.4 % (row gm_dG_vdd, make, run/gm/gm_supply/<corner>; cells/gm/README.md, "The supply"), and the block's own reference
mirror no longer adds to it (MN1 under a cascode). PSRR at 1 MHz is 11.6-12.9 dB (base_psrr_c, the
same runs). Before the reference was cascoded the block lost 8.3 % (commit 988ffd4, make,
run/filter_base/filt_ac/<corner>). The block draws 31.96-32.34 uA at 1.2 V and 30.25-30.54 uA at
1.08 V, the reference included (base_idd <= 200 uA, base_idd_1v08; the same runs).

## Stability

A kick into out rings down at every corner, at the nominal bias and at both ends of the tuning
sweep (0.4x, 3x): base_osc 0, the ring's late over early rms -48.7 dB (tt_1v2) to -51.7 dB
(ss_1v08) at the worst of the three biases (base_ring_db; make, run/filter_base/filt_osc/<corner>). The loop gain, opened at G2's input
(Middlebrook's two injections, blocks/filters.tsv brk), has 12.9-19.3 deg of phase margin over the
corners and the three biases (make, run/filter_base/filt_osc/<corner>, pm.txt), 13.4-15.3 deg at the
nominal bias: about the two-integrator loop's 90 - atan(Q), and it grows with the bias since Q falls
as the bias rises (at the ff corners Q first rises up to 0.7x, and the margin at 0.4x sits 0.03-0.09 deg
over the nominal's; make, run/filter_base/filt_tune/ff_1v2 and ff_1v08, tune.dat, and filt_osc there,
pm.txt). Every Monte Carlo run is stable both ways: its kicked ring decays and its loop gain keeps a
positive phase margin at the nominal bias (13.8 deg or more), and its ring decays at the trimmed bias
too (base_mc_osc_trim 0; make, run/filter_base/filt_mc/ss_1v08/mc_runs.dat and mc_second.dat).

## Linearity in steady state

bench/filt_thd.sp runs each amplitude until the output's fundamental moves by no more than the drift
row allows over 50 periods (base_thd_drift, 0.25 %; at least 400 periods, at most 800), and the THD
row takes the worse of the reading over the 12th period and the steady-state one. Before this change
the cells' quasi-floating gates rectified the signal, and their DC, the cells' bias and the output
amplitude moved for hundreds of periods after a sine started: at tt_1v2 the output at 100 mV fell from
118.2 mV over periods 9-12 to 83.8 mV after 500 periods (commit 4d3f980, the fundamental of
xc_thd_100.dat there; not re-run by the flow). With the pseudo-resistors bootstrapped (cells/gm/README.md,
"Driven as the filters drive it") it reads 121.3 mV over periods 9-12 and 120.4 mV over the last four
of 400 (make, run/filter_base/filt_thd/tt_1v2: the fundamental of xc_thd_100.dat over those periods,
and vout100), and at 50 mV the two readings agree within 0.42 % at every corner (xc_thd_50.dat, make,
run/filter_base/filt_thd/<corner>). Every amplitude met the drift row at the 400th period but 200 mV
at ff_1v2 (450 periods; design.txt there); the largest change over the last 50 periods is 0.012 %
(ss_1v08) to 0.244 % (ff_1v08) (base_thd_drift).

THD at 50 mV is 0.257 % (ss_1v08) to 0.352 % (ff_1v2) over the six corners, the early and the
steady-state readings within 0.01 percentage points of each other (0.257-0.352 % and 0.257-0.347 %; make,
run/filter_base/filt_thd/<corner>), within 10 % of the first milestone's model at five corners (the
datasheet's model table; model.tsv beside this file for ss_1v08). The block at commit 4d3f980 read
0.148-0.221 % in steady state and 0.107-0.189 % early (not re-run by the flow). The curve: 0.435-0.550 %
at 100 mV, 0.449-0.896 % at 150 mV, 0.721-1.287 % at 200 mV (thd.dat, the same runs). 1 % THD is
reached at ss_1v08, at 163.7 mV of input with 160.3 mV out, and at ff_1v08, at 192.5 mV with 200.1 mV
out; at tt_1v2, tt_1v08, ss_1v2 and ff_1v2 the curve stays under 1 % up to its largest amplitude
(0.72-0.99 % at 200 mV), and v1pct is that amplitude, 200 mV, a lower bound (202-215 mV out). The
dynamic range at the measured output over the output noise of the -3 dB band (426-501 uV, make,
run/filter_base/filt_ac/<corner>) is 48.5 dB (ss_1v08) to 50.7 dB (ss_1v2), a lower bound at the four
corners where 1 % is not reached; the figure of merit P/(N f0 DR) is 24.4 fJ (tt_1v08) to 30.5 fJ
(ss_1v08) with DR as an amplitude ratio and 76.6-114.8 aJ as a power ratio (base_fom_amp, base_fom_pow),
an upper bound where DR is a lower bound. Earlier states, not re-run by the flow: 1 % at 99-112 mV,
82-91 mV out, 42.3-43.0 dB (commit 4d3f980, the gates rectifying); 1 % at 110-135 mV, 46.3-47.5 dB
(commit 988ffd4, larger caps and cell bias).

## Large signals and an OOK envelope

Four readings say what a burst does (make, run/filter_base/filt_thd/<corner>); base_gain_settle,
base_f0_shift and base_idd_sig hold them to limits, the rest are printed:

- **the gain at f0 under 50 mV in steady state over the small-signal gain** (base_gain_settle,
  0.95 .. 1.05): 0.985 (ff_1v08) to 0.994 (ss_1v2). The output's fundamental over periods 9-12 is
  within 0.42 % of the steady one (above), so an OOK '1' reads the same level within 0.42 % from its
  9th period to the end of a long burst. At commit 4d3f980 the row read 0.842 (ff_1v2) to 0.892
  (ss_1v08): the gates' DC rose with the amplitude over 100-500 periods, G rose with it and Q and the peak gain
  fell, so a '1' settled 11-16 % lower within a burst of 100 us or so, a level that depended on the
  bit pattern (docs/filter_base_datasheet.md at that commit; not re-run by the flow). How the level
  recovers after a burst is not measured.
- **f0 after the burst** (base_f0_s, the ring after the 50 mV burst in steady state, over the
  small-signal f0 by the kicked ring: base_f0_shift, +/-5 %): 2.011 MHz (ss_1v08) to 2.481 MHz
  (ff_1v2), -0.35 % (ss_1v2) to +0.91 % (ff_1v08), met at every corner and off the unmet list
  (spec/unmet.tsv). At commit 4d3f980 f0 moved up 6.3-7.7 %, over the row at every corner and on
  that list (not re-run by the flow).
- **the supply under the 50 mV sine in steady state** (base_idd_sig, <= 200 uA at the 1.2 V corners;
  base_idd_sig_1v08, printed): 32.58-32.85 uA at 1.2 V and 30.67-31.04 uA at 1.08 V, 1.4-2.0 % over
  the current at rest (base_idd, base_idd_1v08; make, run/filter_base/filt_ac/<corner>): the
  specification's supply limit holds in operation.
- **the input level-shifters' sources at the signal's peaks** (base_ls_margin, against base_ls_static
  at the operating point): 5.8 mV (ss_1v08) to 148 mV (ff_1v2) over the last periods at 50 mV in
  steady state, 69-219 mV static; the smallest is G1's MB3P at ss 1.08 V (lsop.txt there), whose
  input is out. At commit 4d3f980 it read 17.3 mV there with the same static figures (not re-run by
  the flow). While it stays positive the sources MB3/MB4 keep their current at the peaks; below zero a
  source would clip its diode's current at every peak, a distortion and a DC shift of that cell's
  gates that grows with the envelope, so a strong burst would move G (and f0) more than a weak one.
  The margin is read at 50 mV only; whether it goes below zero at 100-200 mV at ss 1.08 V, where the
  THD rises from 0.45 % at 100 mV to 0.90 % at 150 mV, is not run.

What the drift row lets through: above 100 mV the output still falls over the run at the tt and ff
corners. From periods 9-12 to the last four it falls 1.9-2.0 % (tt) and 5.1-6.0 % (ff) at 150 mV, and
2.0-2.9 % (tt) and 8.0-8.1 % (ff) at 200 mV; at the ss corners it moves by 0.4 % or less (make,
run/filter_base/filt_thd/<corner>: the fundamental of xc_thd_<mV>.dat). Over the last 50 periods
at 200 mV it still moved 0.12 % (tt_1v2), 0.17 % (ff_1v2) and 0.24 % (ff_1v08), inside the drift row,
so the THD at 150-200 mV and the 1 % input at ff_1v08 are read on a slope; the runs were not extended
and the cause is not traced here. On the block before this change, one-off runs at tt_1v2 extended to
1150-1450 periods (commit 4d3f980's state, not re-run by the flow) had the amplitude creep on by about
0.1 % every 50 periods while the THD kept moving: at 150 mV from 1.76 % after 400 periods to 1.23 %
after 1150, at 200 mV from 4.8 % to 3.0 % after 1450.

## Benches

One deck per bench kind (bench/filt_*.sp through flow/filt.tcl, blocks/filters.tsv) serves this
block and will serve the rivals: `filt_ac` (op, node DC and DC resistance, response, PSRR, noise),
`filt_ac` also f0 at 1.2 and 1.08 V; `filt_tune` (0.4x-3x of iref, then a search for 1.6, 2.2 and
3.0 MHz), `filt_thd` (THD against the input at f0 in steady state, the early reading at 50 mV, 1 %
point, DR at the measured output, FOM, the ring after the 50 mV burst, the gain there over the
small-signal gain, the supply under it, and the level-shifters' sources at the signal's peaks), `filt_osc` (kicks at three biases, loop gain), `filt_mc`
(mismatch at ss_1v08 at the nominal bias, the binding reading, and at the trimmed bias, printed). Each figure has a second value by another analysis (`make xcheck`). The model of the
first milestone is held against these figures in the datasheet; where it misses by more than 10 %
the cause is in `model.tsv` beside this file.

## Not yet

- Layout: the block is not laid out, so base_area stays on the unmet list; the datasheet and
  docs/ranking.md print a pre-layout estimate beside it (make datasheet, from run/m1_base/design/tt_1v2
  and the block's netlist run/netlist/filter_base.spice).
