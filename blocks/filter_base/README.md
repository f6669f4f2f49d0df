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
| Gi, Gq | the gm cell at 0.097 of the nominal bias (3 units against 31), 0.19 of G1's | Gq sets Q through G/Gq, Gi = Gq gives a gain of about 1 at f0; at a low bias they cost little, and the resonator filters the harmonics of a low-bias cell |
| C1 | 3 units of cap_cmim 12u x 12u on out, to vss (0.65 pF) | the first milestone's model of this design (the cells at these ratios, make, run/m1_base/design/tt_1v2) trims C1 to 0.74 pF and C2 to 1.94 pF for f0 = 2.2 MHz and Q = 4 at tt_1v2; the block draws less C1 than that (3.4 units rounded down to 3), so that f0 sits above 2.2 MHz at tt_1v2 and the slow corner at 1.08 V, 13 % below it, keeps the Monte Carlo inside its +/-15 % window (below) |
| C2 | 9 units on v2, to vss (1.96 pF) | the model's 1.94 pF rounded up (the same run) |
| mirror | the reference `iref` into MNC0 (1u/4u) stacked on the diode MN0 (16u/16u); MN1 (16u/16u) copies MN0 under the cascode MNC1 (4u/4u, gate on `iref`) into MP0 (31 units of 1u/10u, diode); MP1/MP2 (16 units each, G1 and G2), MP3/MP4 (3 units each, Gi and Gq) | one reference-current pin, mirrored by transistors to every cell at its ratio. MN1's drain sits MN0's Vgs plus the two cascodes' Vgs difference up whatever VDD (it sat a PMOS Vsg below VDD before: the copy moved with the supply); MNC0 at a quarter of MNC1's W/L keeps MN1 off the diode's few-UT margin at the fast corner's low bias. MN0 and MN1 are 256 um2 each: they scale every cell alike, and at 16 um2 (4u/4u) their mismatch put 1 of the first 10 Monte Carlo runs out of the f0 window (sizing runs of filt_mc, not re-run by the flow). The PMOS copies are 10 um long (0.13 % per 0.1 V of drain voltage, sizing run), and their drains are the cells' `iref` pins, two NMOS Vgs up |
| unused outputs | each cell's outn on vcm | the cell has two outputs; the biquad uses one per cell |

The caps go to vss (the substrate plate is the quiet one; the vcm source carries only the cells'
output currents). The block draws 0.18-0.52 uA from vcm over the corners (the cells' outn offset
currents; row base_ivcm, make, run/filter_base/filt_ac/<corner>):
the source that drives vcm must sink and source that.

**Centred above 2.2 MHz, on purpose.** At tt_1v2 the block measures f0 = 2.321 MHz and Q = 3.73 at
the nominal bias (rows base_f0 2.2 MHz +/-10 %, base_Q 4 +/-20 %; make,
run/filter_base/filt_ac/tt_1v2). The slow corner at 1.08 V sits 13 % below that, at 2.019 MHz: the MIM
at cap_wcs takes 9 %, the supply the rest (row base_df0_vdd, below), and the Monte Carlo there is
held to 2.2 MHz +/-15 %, so f0 at tt_1v2 is set 5.5 % high, still 4 % inside the f0 row. The caps and
the ratios came from two tries beside the first milestone's model (sizing runs of filt_ac and
filt_tune, not re-run by the flow): C1 4 and C2 10 units with G1, G2 at 0.64 and Gi, Gq at 0.12 met
the tuning by the search's 3.0 MHz point but not on the sweep's own points at ss 1.08 V (2.77 MHz at
1.5x, the 2x point at 24.7 mV, under the headroom row); C1 3, C2 8 at 0.52 put f0 at tt_1v2 at 2.441 MHz,
over the f0 row.

## DC

Every node has a DC path through the loops: v2 through G2 and the damping cell, out through Gq
and G1/G2. The DC resistance from each node to ground is 0.1-4.1 kOhm: out 114-153 Ohm, v2
3.8-4.1 kOhm over the corners (make, run/filter_base/filt_ac/<corner>/rdc.dat; row base_rdc holds
the larger, <= 100 kOhm, flow/filt.tcl's probe currents); the nodes sit within 2.5 mV of vcm at
the corners (base_dc_off, the same runs) and within 7.8 mV under mismatch (base_mc_dc_off, make,
run/filter_base/filt_mc/mc; both rows <= 20 mV). A node with no DC path (rival C's FDNR terminals)
reads megohms and fails base_rdc's kind of row.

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
3.0 MHz takes 1.74x the nominal bias and leaves 39 mV (the output cascodes MC6, the level-shifter's
top source MB3 and the core's M3 stand within a few mV of each other), and the sweep's 2x point
reaches 3.30 MHz with 33 mV (make, run/filter_base/filt_tune/ss_1v08; row base_fmax_tune reads the
sweep's points). At the fast corners the bottom: 1.6 MHz takes 0.57x at ff_1v2 with 36 mV, and the
sweep's 0.5x point, 1.44 MHz, keeps 32.3 mV, 2.3 mV over the cell's row (the low-bias cells' M8,
whose drain the cascode replica MCB3 sets; make, run/filter_base/filt_tune/ff_1v2). Before the
cell's reference was cascoded (commit 988ffd4) the slow corner at 1.08 V sat 20 % low and reached
only 1.77 MHz within the limits. The tuning table of the datasheet gives each corner and target
(base_ok_*).

## The supply

f0 falls 5.76 % (ff) to 6.26 % (ss) from 1.2 to 1.08 V at the nominal bias (row base_df0_vdd, the
.ac peaks at both supplies, held against the kicked rings; make, run/filter_base/filt_ac/<corner>):
the cell's G moves 4.8-5.4 % (row gm_dG_vdd, make, run/gm/gm_supply/<corner>; cells/gm/README.md, "The supply"), and the block's own reference
mirror no longer adds to it (MN1 under a cascode). PSRR at 1 MHz is 12.2-13.7 dB (base_psrr_c). Before
the change the block lost 8.3 % (commit 988ffd4, make, run/filter_base/filt_ac/<corner>).

## Stability

A kick into out rings down at every corner, at the nominal bias and at both ends of the tuning
sweep (0.4x, 3x): base_osc 0. The loop gain, opened at G2's input (Middlebrook's two injections,
blocks/filters.tsv brk), has 14.2-20.4 deg of phase margin over the corners and the three biases
(make, run/filter_base/filt_osc/<corner>): about the two-integrator loop's 90 - atan(Q), since Q
falls as the bias rises (at the ff corners Q first rises up to 0.7x, and the margin at 0.4x sits
0.3 deg over the nominal's; make, run/filter_base/filt_tune/ff_1v2 and ff_1v08, tune.dat, and
filt_osc there, pm.txt). Every Monte Carlo run is stable both ways: its kicked ring decays and its
loop gain keeps a positive phase margin at the nominal bias (14.8 deg or more), and its ring decays
at the trimmed bias too (make, run/filter_base/filt_mc/ss_1v08/mc_runs.dat and mc_second.dat).

## Linearity in steady state

The cells' quasi-floating gates rectify the signal, and their DC, the cells' bias and the output
amplitude move for hundreds of periods after a sine starts: at tt_1v2 the output at 100 mV falls
from 118.2 mV over periods 9-12 to 83.8 mV after 500 periods (make, run/filter_base/filt_thd/tt_1v2:
the fundamental of xc_thd_100.dat over those periods, and vout100). bench/filt_thd.sp runs each
amplitude until the output's fundamental moves by no more than the drift row allows over 50 periods
(base_thd_drift, 0.25 %; at least 400 periods), and the THD row takes the worse of the reading over
the 12th period and the steady-state one: 0.148-0.221 % at 50 mV over the six corners, the early reading
0.107-0.189 % (make, run/filter_base/filt_thd/<corner>). In steady state 1 % THD comes at 99-112 mV of
input, the output there 82-91 mV, and the dynamic range at that output is 42.3-43.0 dB (the same runs,
with the output noise of run/filter_base/filt_ac/<corner>). The smaller caps and lower cell bias that
keep the tuning's top within the headroom cost linearity against the block before this change
(commit 988ffd4: 1 % at 110-135 mV, 46.3-47.5 dB).

## Large signals and an OOK envelope

Two rows print what a burst does (make, run/filter_base/filt_thd/<corner>):

- **the gain at f0 under 50 mV in steady state over the small-signal gain** (base_gain_settle):
  0.842 (ff_1v2) to 0.892 (ss_1v08). The gates' DC rises with the amplitude over 100-500 periods (tens to 230 us), G rises
  with it and Q and the peak gain fall, so an OOK '1' that starts at the small-signal gain settles
  11-16 % lower within its first burst of 100 us or so, and recovers after it over as long. For a
  detector with a fixed threshold that is a level that depends on the bit pattern: a long run of
  '1's reads lower than an isolated one, and the first '1' after a long '0' reads higher. f0 moves
  up with it (base_f0_shift, 6.3-7.7 %, on the unmet list), so a tone at the small-signal f0 sits
  a little below the settled peak.
- **the input level-shifters' sources at the signal's peaks** (base_ls_margin, against base_ls_static
  at the operating point): 17.3 mV (ss_1v08) to 165 mV (ff_1v2) over the last periods at 50 mV in steady state, 69-219 mV static;
  the smallest is at ss 1.08 V. While it stays positive the sources MB3/MB4 keep their current at
  the peaks; below zero a source would clip its diode's current at every peak, a distortion and a DC
  shift of that cell's gates that grows with the envelope, so a strong burst would move G (and f0)
  more than a weak one.

What the drift row does not see: above 100 mV a slower mode remains. In one-off runs of this deck's
settings at tt_1v2 on the block before this change, extended to 1150-1450 periods (not re-run by the
flow), the amplitude crept on by about 0.1 % every 50 periods while the THD kept moving: at 150 mV
from 1.76 % after 400 periods to 1.23 % after 1150, at 200 mV from 4.8 % to 3.0 % after 1450. The
1 % input printed here is read after 400-600 periods (the runs on either side of it; make,
run/filter_base/filt_thd/<corner>/design.txt); a longer settling puts it higher.

## Benches

One deck per bench kind (bench/filt_*.sp through flow/filt.tcl, blocks/filters.tsv) serves this
block and will serve the rivals: `filt_ac` (op, node DC and DC resistance, response, PSRR, noise),
`filt_ac` also f0 at 1.2 and 1.08 V; `filt_tune` (0.4x-3x of iref, then a search for 1.6, 2.2 and
3.0 MHz), `filt_thd` (THD against the input at f0 in steady state, the early reading at 50 mV, 1 %
point, DR at the measured output, FOM, the ring after the 50 mV burst, the gain there over the
small-signal gain, and the level-shifters' sources at the signal's peaks), `filt_osc` (kicks at three biases, loop gain), `filt_mc`
(mismatch at ss_1v08 at the nominal bias, the binding reading, and at the trimmed bias, printed). Each figure has a second value by another analysis (`make xcheck`). The model of the
first milestone is held against these figures in the datasheet; where it misses by more than 10 %
the cause is in `model.tsv` beside this file.

## Not yet

- Layout: the block is not laid out, so base_area stays on the unmet list; the datasheet and
  docs/ranking.md print a pre-layout estimate beside it (make datasheet, from run/m1_base/design/tt_1v2
  and the block's netlist run/netlist/filter_base.spice).
