# filter_base: the two-integrator gm-C biquad (the baseline)

The first filter in transistors, and the one the first milestone expects to win
(docs/milestone1.md). Schematic `filter_base.sch`, symbol `filter_base.sym`; pins
`vdd vss in out vcm iref`. The datasheet, made from the runs, is `docs/filter_base_datasheet.md`;
every number below is from `make` (six corners, Monte Carlo of 40 at ss_1v08), and each names its
run folder: run/filter_base/<bench>/<corner>/ for this block's benches (filt_ac, filt_tune,
filt_thd, filt_osc; filt_mc/mc for the Monte Carlo), run/m1_base/ for the first milestone's model,
run/gm/ and run/gm_q/ for the cell at the nominal bias and at an eighth of it. A number from a run
the flow does not repeat says so.

```
  in o--[ Gi ]--> out ==+== C1 -- vss        out --[ G1 ]--> v2 ==+== C2 -- vss
                 [ Gq ]-+ (out to out: damping)    v2 --[ G2 ]--> out (inverting)
  V(out)/V(in - vcm) = (s Gi/C1)/(s^2 + s Gq/C1 + G1 G2/(C1 C2))
  w0 = G/sqrt(C1 C2),  Q = (G/Gq) sqrt(C1/C2),  gain at f0 = Gi/Gq
```

## What is drawn

| part | drawn | why |
|---|---|---|
| G1, G2 | the gm cell (cells/gm) at the nominal bias, 1:1 copies of iref | the two integrators of the loop: w0 = G/sqrt(C1 C2) |
| Gi, Gq | the gm cell at an eighth of the bias (one PMOS unit against the diode's eight) | the milestone's design: Gq sets Q through G/Gq (4.4 at an eighth), Gi = Gq gives a gain of 1 at f0; at a low bias they cost 3.9 uA each, and the resonator filters the harmonics of a cell at an eighth, which has 3.9 times the THD at 50 mV on its own (make, run/gm/gm_tune, gm_thd/tt_1v2 against run/gm_q/gm_tune, gm_thd/tt_1v2; docs/milestone1.md) |
| C1 | 8 units of cap_cmim 12u x 12u on out, to vss (1.74 pF) | the milestone's trimmed 1.73 pF (make, run/m1_base/design/tt_1v2); 8:16 units keep the ratio a count of units for a common-centroid array in the layout |
| C2 | 16 units on v2, to vss (3.49 pF) | the milestone's 3.43 pF (the same run) |
| mirror | MN0 (diode on iref), MN1, MP0 (8 units, diode), MP1/MP2 (8 units each, G1 and G2), MP3/MP4 (1 unit each, Gi and Gq); 10 um long | one reference-current pin, mirrored by transistors to every cell at its ratio (long devices: at 60 nA the copies sit in weak inversion, where a 2 um mirror copied 1.47:1 from its drain voltage in a sizing run of blocks/sim_R, not re-run by the flow) |
| unused outputs | each cell's outn on vcm | the cell has two outputs; the biquad uses one per cell |

The caps go to vss (the substrate plate is the quiet one; the vcm source carries only the cells'
output currents). The block draws about 12 nA from vcm at tt_1v2 and up to a few hundred nA at the
other corners (the cells' outn offset currents; row base_ivcm, make, run/filter_base/filt_ac/<corner>):
the source that drives vcm must sink and source that.

**No re-trim.** At tt_1v2 with the milestone's caps (rounded to whole units) the block measures
f0 = 2.228 MHz and Q = 3.90 at the nominal bias (rows base_f0 2.2 MHz +/-10 %, base_Q 4 +/-20 %;
make, run/filter_base/filt_ac/tt_1v2): the milestone's model (make, run/m1_base/hand/tt_1v2) was
right within 1.3 % and 2.4 %, so the caps stay as the milestone trimmed them and Gi, Gq stay at an
eighth.

## DC

Every node has a DC path through the loops: v2 through G2 and the damping cell, out through Gq
and G1/G2. The DC resistance from each node to ground is 0.1-2.6 kOhm: out 97-157 Ohm, v2
2.1-2.6 kOhm over the corners (make, run/filter_base/filt_ac/<corner>/rdc.dat; row base_rdc holds
the larger, <= 100 kOhm, flow/filt.tcl's probe currents); the nodes sit within 1.4 mV of vcm at
the corners (base_dc_off, the same runs) and within 12 mV under mismatch (base_mc_dc_off, make,
run/filter_base/filt_mc/mc; both rows <= 20 mV). A node with no DC path (rival C's FDNR terminals)
reads megohms and fails base_rdc's kind of row.

## Headroom, and what the tuning ends cost

Headroom is the smallest Vds - vdss over the block's transistors, dummies, pseudo-resistors and
diode-connected transistors left out (flow/bench.tcl). Diodes were counted before: at a few tens
of nA (the cells at an eighth of the bias, at 0.6x of the nominal iref) PSP's vdss of a diode sits
a few UT below its own Vgs, which read as 18 mV of "headroom" at 1.6 MHz though a diode cannot leave
saturation (its Vds is its Vgs; what the small margin costs is a copy error of its mirror,
e^(-Vds/UT), about 1 %). That 18 mV was read by this bench before the change (a run the flow no
longer makes). Counting only the transistors whose drain the circuit sets, the typical filter keeps
100 mV or more from 1.6 to 3.0 MHz (make, run/filter_base/filt_tune/tt_1v2).

The slow corner at 1.08 V is where the bias runs out: its f0 at the nominal bias is 20 % low
(make, run/filter_base/filt_ac/ss_1v08), and the bias that brings it to 2.2 MHz (1.44x, the Monte
Carlo's trim) leaves G1 and G2's sinks (MB4 in the cell) 18 mV of margin, below the cell's 30 mV
row; 3.0 MHz there is reached only with negative margin (make, run/filter_base/filt_tune/ss_1v08).
The tuning table of the datasheet says so per corner and target (base_ok_*).

## Stability

A kick into out rings down at every corner, at the nominal bias and at both ends of the tuning
sweep (0.4x, 3x): base_osc 0. The loop gain, opened at G2's input (Middlebrook's two injections,
blocks/filters.tsv brk), has 12-26 deg of phase margin over the corners and the three biases (make,
run/filter_base/filt_osc/<corner>):
about the two-integrator loop's 90 - atan(Q), since Q falls as the bias rises. Every Monte Carlo
run is stable both ways: its kicked ring decays and its loop gain keeps a positive phase margin at
the nominal bias (13.6 deg or more), and its ring decays at the trimmed bias too (make,
run/filter_base/filt_mc/ss_1v08/mc_runs.dat and mc_second.dat).

## Linearity in steady state

The cells' quasi-floating gates rectify the signal, and their DC, the cells' bias and the output
amplitude move for hundreds of periods after a sine starts: at tt_1v2 the output at 100 mV falls
from 107.0 mV over periods 9-12 to 94.6 mV after 400 periods (make, run/filter_base/filt_thd/tt_1v2:
the fundamental of xc_thd_100.dat over those periods, and vout100). bench/filt_thd.sp runs each
amplitude until the
output's fundamental moves by no more than the drift row allows over 50 periods (base_thd_drift,
0.25 %; at least 400 periods), and the THD row takes the worse of the reading over the 12th period
and the steady-state one: 0.144-0.310 % at 50 mV over the six corners, the early reading 0.141-0.291 %
(make, run/filter_base/filt_thd/<corner>). In steady state 1 % THD comes at 110-135 mV of input, the
output there 98-117 mV, and the dynamic range at that output is 46.3-47.5 dB (the same runs, with
the output noise of run/filter_base/filt_ac/<corner>).

What the drift row does not see: above 100 mV a slower mode remains. In one-off runs of this deck's
settings at tt_1v2, extended to 1150-1450 periods (not re-run by the flow), the amplitude crept on by
about 0.1 % every 50 periods while the THD kept moving: at 150 mV from 1.76 % after 400 periods to
1.23 % after 1150, at 200 mV from 4.8 % to 3.0 % after 1450. The 1 % input printed here is read after
400 periods; a longer settling puts it higher. At 50 and 100 mV the THD moved by up to 4 % over the same
extension.

## Benches

One deck per bench kind (bench/filt_*.sp through flow/filt.tcl, blocks/filters.tsv) serves this
block and will serve the rivals: `filt_ac` (op, node DC and DC resistance, response, PSRR, noise),
`filt_tune` (0.4x-3x of iref, then a search for 1.6, 2.2 and 3.0 MHz), `filt_thd` (THD against the
input at f0 in steady state, the early reading at 50 mV, 1 % point, DR at the measured output, FOM,
and the ring after the 50 mV burst), `filt_osc` (kicks at three biases, loop gain), `filt_mc`
(mismatch at ss_1v08 at the nominal bias, the binding reading, and at the trimmed bias, printed). Each figure has a second value by another analysis (`make xcheck`). The model of the
first milestone is held against these figures in the datasheet; where it misses by more than 10 %
the cause is in `model.tsv` beside this file.

## Not yet

- Layout: the block is not laid out, so base_area stays on the unmet list; the datasheet and
  docs/ranking.md print a pre-layout estimate beside it (make datasheet, from run/m1_base/design/tt_1v2
  and the block's netlist run/netlist/filter_base.spice).
