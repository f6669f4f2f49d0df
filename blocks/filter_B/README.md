# filter_B: rival B, the band-pass around a floating FDNC

> **Status on main.** This block is drawn. Main's `make` does not run it yet: on the rivals the
> benches' second values (`make xcheck`) do not hold, most of them the kicked ring at out, which is no
> second-order ring in this topology, so blocks/filters.tsv keeps its row as a comment and its rows
> stand on spec/unmet.tsv until the second methods are mended. The section "On the bootstrapped cell"
> gives its figures on the shared cell as it is now, from the runs it names; the sections after it
> come from runs on its branch (rival-B, merged) with the cell before its pseudo-resistors were
> bootstrapped, made there by `make run/filter_B/<bench>/<corner>/meas.txt` with the decks and
> bounds main had then.

Rival B of the specification: the band-pass of "Simple Topology of Tunable Floating Immittance
Function Simulators without External Resistor" (Section 3, Figure 16a) built from its floating
simulators (Section 2.2): a floating R (Figure 7), a floating FDNC (Figure 5) and a grounded L
(Figure 3 with one terminal on the common mode), every one drawn with the shared cell (cells/gm).
Schematic `filter_B.sch`, symbol `filter_B.sym`; pins `vdd vss in out vcm iref`. Its row of
blocks/filters.tsv opens the loop at XF2's input for the loop gain; it has no low-bias cells (qcells
`-`). Every number below names its run: `make` runs, in run/filter_B/<bench>/<corner>/ (filt_ac,
filt_tune, filt_thd, filt_osc; the Monte Carlo in run/filter_B/filt_mc/mc/), the cell's in
run/gm_n/ (the cell at 0.52 of the nominal bias) and run/gm/. A number from a run the flow does not
repeat says so ("sizing run, not re-run by the flow").

```
  in o--[ R: XR1 ]--o n1 --[ FDNC: XF1 -> x1 -> XF2 -> x2 -> XF3 ]--o out --[ L: XL1 -> xl -> XL2 ]-- vcm
                                   |  CMF1      |  CMF2                 |          |  CML1
                                  vss  (XF2's 2nd output on x1)   (XL1's 2nd output on out)
  ideal elements: R = 1/G, FDNC Z = s^2 M with M = C1 C2/G^3, L = C_L/G^2
  V(out)/V(in - vcm) = s L/(s^2 M + s L + R),  w0 = sqrt(R/M) = G/sqrt(C1 C2),  Q = sqrt(R M)/L
  as drawn (repair below, ideal cells): H = s C_L G^2/(s^3 C1 C2 C_L + s^2 G C2 (C1 + C_L)
                                                     + s G^2 (C2 + 2 C_L) + G^3)
```

## On the bootstrapped cell: THD, gain, f0 and supply under signal
The shared cell changed under this block: its pseudo-resistors' gates are bootstrapped, so its
quasi-floating gates no longer rectify the signal, and its CP4 is larger, which balances a half driven
on one input (cells/gm/README.md, "Driven as the filters drive it"). The block was run again on it
with the same decks at the three corners make test runs, in a copy of the repository at this change
with blocks/filters.tsv's filter_B row active (ci no):
`make run/filter_B/filt_thd/<corner>/meas.txt`, which runs filt_ac first (run/filter_B/filt_ac/<corner>
and run/filter_B/filt_thd/<corner> of that copy; not re-run by the flow, whose make leaves the rivals
out). Its tuning, stability and Monte Carlo were not run again: the sections after this one give the
branch's figures on the cell before the bootstrap.

| corner | f0 | Q | peak gain | supply at rest | THD at 50 mV: 12th period, steady | HD2, HD3 (steady) | gain at f0 in steady state over small-signal | supply under 50 mV, steady | largest drift over 50 periods |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v2 | 2.235 MHz | 3.60 | 1.547 | 78.7 uA | 1.27 %, 1.23 % | 1.22 %, 0.10 % | 1.019 | 81.7 uA | 0.147 % |
| ss_1v08 | 1.927 MHz | 3.26 | 1.408 | 73.4 uA | 0.93 %, 0.91 % | 0.89 %, 0.19 % | 0.998 | 75.6 uA | 0.225 % |
| ff_1v2 | 2.398 MHz | 3.96 | 1.690 | 77.7 uA | 1.64 %, 1.54 % | 1.54 %, 0.10 % | 1.019 | 81.5 uA | 0.213 % |
**The THD row is missed at tt_1v2 and ff_1v2 and met at ss_1v08.** On the cell before the bootstrap the
branch read 0.35-1.06 % (below); now 0.93-1.64 %, nearly all HD2 (0.89-1.54 %; HD3 0.10-0.19 %). The
cell no longer runs hotter with the signal (its gates' DC and bias held), which the old cell did and
which lowered its distortion in steady state. The gain at f0 under 50 mV in steady state is 0.998-1.019
of the small-signal gain, f0 after the burst 0.6-2.2 % under the small-signal f0 (base_f0_shift's
+/-5 % would hold; flow/filt.tcl's two-pole fit of the ring after the burst), and the supply under
50 mV 75.6-81.7 uA (row B_idd_sig, <= 200 uA). The input level-shifters' sources leave saturation
at the signal's peaks at ss_1v08 (ls_margin -32 mV against 66 mV static).

Three attempts at the THD row (each at tt_1v2, sizing runs not re-run by the flow):

1. **This cell, as drawn**: the table above; 0.93-1.64 % at 50 mV over the three corners.
2. **The cells at twice the bias** (the same copy, `tclsh flow/filt.tcl run filter_B filt_ac tt_1v2
   -param ibias=1e-6`, then filt_thd the same way; f0 moves to 3.66 MHz, the caps not trimmed again):
   0.94 % (HD2 0.92 %) at 149 uA at rest, 153 uA under the signal: the HD2 falls by a quarter for
   twice the current.
3. **Two copies driven in antiphase, read differentially** (a deck of two filter_B instances with
   +/-25 mV on their inputs, 600 periods, the last one's fourier): 0.026 % (HD3 0.026 %, HD2 0.001 %),
   each copy's own output 0.62 %, at 159 uA, within the specification's 200 uA, at twice the area.

**The balanced form is not drawn.** Attempt 3 shows what it would buy: B's distortion is HD2, which a
balanced drive cancels. Drawn with the shared balanced cell, one per single-ended cell, each node a
pair: the cells that drive one signal node (XR1, XF1, XL2) map to one balanced cell each, but
those whose two outputs drive two signal nodes (XF2 on x2 and x1, XF3 on out and n1, XL1 on xl and out)
take two, so about 9 cells for 6 (some 120 uA), every grounded cap becomes a floating one between its
pair's nodes, and each of its five node pairs (n1, x1, x2, xl, out) needs its common mode held: a
block of its own, with its own benches (a differential input and output), not built in this change.
The miss stays on the unmet list (B_thd) with these figures.

## What is drawn

| part | drawn | why |
|---|---|---|
| XR1 | the floating R as sim_R draws it: reads in - n1, outp on n1, outn on in | the series element that the FDNC cancels at f0 (R - w0^2 M = 0) |
| XF1, XF2, XF3, CMF1, CMF2 | the floating FDNC as sim_FDNC draws it: XF1 integrates n1 - out on x1, XF2 x1 on x2, XF3 returns G V(x2) from n1 to out | Z = s^2 C1 C2/G^3 between n1 and out |
| XL1, XL2, CML1 | the floating L of sim_L with b on vcm: XL1 integrates out on xl, XL2 returns -G V(xl) into out | the grounded L across which the output is taken |
| every cell | at 16/31 = 0.516 of the nominal reference (16 PMOS units against the diode's 31), G = 25.9 uS at tt_1v2 (cells/gm/README.md, make, run/gm_n/gm_tune/tt_1v2) | the baseline's ratio: at the nominal bias six cells draw 138 uA and the 3.0 MHz end at ss 1.08 V (1.5-2x the bias) would pass the 200 uA row and the cell's headroom row; at 0.52 the 2x point keeps both (below) |
| CMF1 | 13 units of cap_cmim 12u x 12u on x1, to vss (2.8 pF) | with CMF2 sets f0 (w0 = G/sqrt(C1 C2), the port capacitances included: about 0.45 pF on x1 and 0.42 pF on x2, make, run/gm_n/gm_port/tt_1v2) |
| CMF2 | 7 units on x2 (1.5 pF) | as CMF1 |
| CML1 | 14 units on xl (3.0 pF) | sets Q (below) |
| mirror | the baseline's: `iref` into MNC0 (1u/4u) on the diode MN0 (16u/16u); MN1 (16u/16u) under MNC1 (4u/4u) into MP0 (31 units of 1u/10u, diode); MP1-MP6 (16 units each) into the six cells' `iref` | one reference-current pin mirrored to every cell (blocks/filter_base/README.md says why each device is so) |

The caps go to vss, as the baseline's. With ideal cells (G = 25.9 uS) C1 C2 = C0^2 and C_L = C0/Q
for C0 = G/w0 = 1.87 pF at 2.2 MHz: C_L = 0.47 pF, about what the ports alone put on xl (XL1's
output and XL2's input, 0.42 pF): the drawn block cannot take its Q from C_L as the ideal
equations do, and it does not need to (the repair below).

## The repair: what, why, and its cost

**What oscillates.** Drawn as the paper draws it with only a weak damping cell (a cell at 3/31 as
a conductance on out; the other cells at this block's 16/31; CMF1 20, CMF2 6, CML1 2 units), the
block rings up at 4.2 MHz at tt_1v2: filt_ac's .ac peak sits at 4.23 MHz with Q 134, and a current
kick into out (at 0.3 us) rings 1.35 times larger peak to peak over 5-6 us than over 0.5-1.5 us
(sizing runs, not re-run by the flow). The
grounded L resonates with the port capacitance on out (about 0.9 pF: the inputs of XF1 and XL1 and
the outputs there, 0.39 pF an input and 0.03 pF an output, make, run/gm_n/gm_port/tt_1v2), and
above f0 the FDNC in series with R is a negative resistance (R - w^2 M < 0) across that tank. Two of the cells' own imperfections make it worse: the L's two cells' excess phase
(-4.0 deg at 2.2 MHz at this bias, make, run/gm_n/gm_ac/tt_1v2) puts a negative conductance of about
2 G^2/(w_p C_L) (-8 uS for C_L = 0.86 pF) across out, and the FDNC's three cells add phase to its
reactance. With ideal elements the tank is damped only if a conductance on out exceeds C_out w0/Q
(Routh-Hurwitz on the fourth-order denominator); the excess phase raises that.

**The repair: the cells' unused outputs, no added cell.** Every cell has two outputs
(`I(outp) = -I(outn)`); the FDNC's XF1, XF2 and the L's XL1 use one and, as the simulators are
drawn, return the other to vcm. Two of them are wired into the filter instead:

- **XL1's second output on out.** XL1 reads out - vcm, so its outn current -G V(out) into out is a
  conductance G from out to vcm: the damping the tank needs (G = 25.9 uS, about seven times
  C_out w0/Q), at no current and no device. In the series RLC this band-pass is scaled from (R ->
  L, L -> FDNC, C -> R) it is a conductance across the element that sets the damping.
- **XF2's second output on x1.** XF2 reads x1 - vcm, so its outn puts a conductance G on x1: the
  FDNC's first integrator becomes lossy, Z = s (s C1 + G) C2/G^3 = s^2 M + s C2/G^2, an inductance
  C2/G^2 in series with the FDNC. It takes back the Q that the cells' excess phase adds (with ideal
  cells this block would have Q 1.3 and a peak gain of 0.61: a hand calculation from the
  denominator above with the drawn caps and the port capacitances; the cells' phase lifts it to
  the Q measured below), so that Q lands near 4 with C_L well above the ports' 0.42 pF, where the
  caps can trim it.

The paper's three simulators stay as its figures draw them, each cell in its place; two outputs
that went to vcm now go to a node of the filter.

Tried before, sizing runs not re-run by the flow (tt_1v2 unless named):

| repair | added cells | supply | f0, Q, peak gain | stability | THD at 50 mV (60-period run) | input noise, -3 dB band |
|---|---|---|---|---|---|---|
| a cell at 3/31 as a conductance on out (CMF1 20, CMF2 6, CML1 2) | 1 (2.6 uA) | 81.4 uA | peak at 4.23 MHz, Q 134 | grows | - | - |
| a cell at 16/31 on out and one at 3/31 on x2 (CMF1 28, CMF2 1, CML1 9) | 2 (15 uA) | 94.3 uA | 2.332 MHz, 3.82, 1.59 | stable at tt_1v2, ss_1v08, ff_1v2 (kicks at 0.4x, 1x, 3x; phase margin 19-31 deg) | 1.18 % (periods 30-40), 1.24 % (50-60) | 405 uV |
| **the cells' second outputs (drawn)** | 0 | 78.7 uA | 2.319 MHz, 3.44, 1.49 | stable, every corner and tuning end (below) | 0.66 %, 0.59 % | 304 uV |

The drawn repair costs no current and no device; against the floor the issue records (a cell at
half bias on out with the cells at the nominal bias, +12.8 uA) it saves that cell and, with the
cells at 0.52, 59 uA more. Its costs:

- **peak gain**: 1.49 at tt_1v2 (1.35-1.63 over the corners; make, run/filter_B/filt_ac/<corner>)
  where the ideal band-pass has 1: the response is third-order (the denominator above) and the
  cells' phase lifts the peak with Q;
- **Q follows the cells' excess phase**: 3.12 (ss_1v08) to 3.79 (ff_1v2) over the corners at the
  nominal bias (make, run/filter_B/filt_ac/<corner>), +-10 % about tt_1v2's 3.44, because the Q
  that the lossy x1 takes back is the phase's;
- **area**: the caps, 34 units of 12u x 12u (0.0049 mm2 of MIM, against 28 units in the unrepaired
  draft); no device added;
- **noise and THD**: lower than the damping cells' (the table: a damping cell adds its own noise and
  distortion at the node it loads), the flow's figures below.

## DC

Every node has a DC path: out through XL1's second output (117.8 Ohm to ground at tt_1v2), x1
through XF2's (123.9 Ohm), n1 through XR1 to the input (233.5 Ohm), x2 and xl through the loops
(14.8 kOhm, 29.0 kOhm). The largest DC resistance is 29.0-31.3 kOhm over the corners, the largest
node offset from vcm 5.8-13.4 mV (make, run/filter_B/filt_ac/<corner>: rdc.dat, dc.dat; the
baseline's rows hold these kinds at 100 kOhm and 20 mV). The FDNC alone has no operating point of its
own (blocks/sim_FDNC/README.md holds x1 and x2 with a servo on its bench); in the filter the loop
through its terminals and the two second outputs hold them. The block draws 0.34-1.18 uA from vcm
(make, run/filter_B/filt_ac/<corner>, ivcm).

## Response at the nominal bias

| corner | f0 | Q | peak gain | supply | output noise, -3 dB band | input-referred | PSRR at 1 MHz |
|---|---|---|---|---|---|---|---|
| tt_1v2 | 2.319 MHz | 3.44 | 1.49 | 78.7 uA | 400 uV | 304 uV | 19.3 dB |
| tt_1v08 | 2.175 MHz | 3.36 | 1.45 | 74.3 uA | 395 uV | 308 uV | 18.7 dB |
| ss_1v2 | 2.141 MHz | 3.19 | 1.39 | 78.1 uA | 369 uV | 300 uV | 19.5 dB |
| ss_1v08 | 2.002 MHz | 3.12 | 1.35 | 73.4 uA | 364 uV | 304 uV | 18.8 dB |
| ff_1v2 | 2.483 MHz | 3.79 | 1.63 | 77.7 uA | 441 uV | 306 uV | 18.9 dB |
| ff_1v08 | 2.336 MHz | 3.70 | 1.58 | 73.5 uA | 434 uV | 311 uV | 18.3 dB |

(make, run/filter_B/filt_ac/<corner>.) f0 sits 5.4 % above 2.2 MHz at tt_1v2 on purpose, as the
baseline's: the slow corner at 1.08 V is 13.7 % below it (2.002 MHz), and the Monte Carlo there is
held to 2.2 MHz +/-15 %. f0 falls 5.9-6.5 % from 1.2 to 1.08 V at the nominal bias (df0_vdd_pct,
the same runs), as the cell's G does (cells/gm/README.md, "The supply").

## Tuning ends and headroom

Every point of the sweep (0.4x-3x of the reference) counts only within the 200 uA supply row and
the cell's 30 mV headroom row (flow/filt.tcl). f0 rises at every step at every corner (tune_rev 0)
and Q moves by 5-17 % over the sweep (make, run/filter_B/filt_tune/<corner>, tune.dat):

| corner | f0 at 0.4x | f0 at 2x (headroom, supply) | highest point within the limits | bias for 1.6 / 3.0 MHz | Q at 1.6 / 3.0 MHz |
|---|---|---|---|---|---|
| tt_1v2 | 1.137 MHz | 3.782 MHz (122.9 mV, 149 uA) | 4.388 MHz | 0.61x / 1.43x | 3.34 / 3.52 |
| tt_1v08 | 1.059 MHz | 3.573 MHz (68.1 mV, 141 uA) | 4.152 MHz | 0.67x / 1.56x | 3.28 / 3.45 |
| ss_1v2 | 1.058 MHz | 3.479 MHz (84.8 mV, 147 uA) | 4.032 MHz | 0.68x / 1.61x | 3.13 / 3.28 |
| ss_1v08 | 0.982 MHz | 3.263 MHz (30.7 mV, 139 uA) | 3.263 MHz | 0.74x / 1.77x | 3.08 / 3.17 |
| ff_1v2 | 1.212 MHz | 4.077 MHz (133.7 mV, 148 uA) | 4.738 MHz | 0.57x / 1.29x | 3.64 / 3.87 |
| ff_1v08 | 1.132 MHz | 3.862 MHz (107.6 mV, 141 uA) | 4.499 MHz | 0.61x / 1.40x | 3.58 / 3.79 |

The top of the tuning is the slow corner at 1.08 V, as for the baseline, whose ratio this block
takes: there 3.0 MHz takes 1.77x the nominal bias and leaves 35.8 mV, and the sweep's 2x point
reaches 3.263 MHz with 30.7 mV, 0.7 mV over the cell's row (make, run/filter_B/filt_tune/ss_1v08;
its 2.5x point, 20.9 mV, does not count). The bottom is far inside: 0.4x gives 0.98-1.21 MHz with
62-122 mV at every corner. The supply is 139-149 uA at 2x and 201-217 uA at 3x, where it passes
the row at every corner, so the 3x points do not count.

## Stability

A current kick into out rings down at every corner at the nominal bias and at both ends of the
tuning sweep (0.4x and 3x): the count of growing rings (the kind of the baseline's base_osc row)
is 0 at all six corners, the late ring (periods 9-11 after the kick) 34.6-68.7 dB under the early one (periods 1-3), the least at ff_1v08 at 0.4x
(make, run/filter_B/filt_osc/<corner>, osc.dat). The loop gain, opened at XF2's input (Middlebrook's
voltage and current injections, blocks/filters.tsv brk), has 15.1-19.6 deg of phase margin over the
six corners and the three biases, the least at ff_1v2 at 3x (pm.txt there); that is about the
margin of a loop with this Q (90 - atan(Q) is 15-18 deg for Q 3.1-3.8). The parasitic tank on out,
the mode that grew in the unrepaired block, no longer shows in the response: one peak between
100 kHz and 50 MHz (make, run/filter_B/filt_ac/<corner>, resp.dat).

## Linearity

THD at 50 mV peak differential input at f0 (the corner's filt_ac f0), the row's reading: the worse of
the early one (periods 9-12, before the cells' quasi-floating gates settle) and the steady-state one
(each amplitude run until the output's fundamental moves by no more than 0.25 % over 50 periods, at
least 400 periods); the 1 % input, the output there and the dynamic range against the output noise of
the -3 dB band; the gain at 50 mV in steady state over the small-signal gain; f0 after the 50 mV burst
against the small-signal f0; the input level-shifters' smallest margin at the signal's peaks (make,
run/filter_B/filt_thd/<corner>):

| corner | THD early | THD steady | **THD row** | THD at 100 mV | input at 1 % | output there | DR | gain settle | f0 after burst | level-shifter margin |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v2 | 0.719 % | 0.359 % | 0.719 % | 0.59 % | 122 mV | 113 mV | 46.0 dB | 0.848 | 13.0 % | 108 mV |
| tt_1v08 | 0.657 % | 0.341 % | 0.657 % | 0.57 % | 126 mV | 115 mV | 46.3 dB | 0.858 | 12.9 % | 54 mV |
| ss_1v2 | 0.491 % | 0.237 % | 0.491 % | 0.61 % | 123 mV | 113 mV | 46.7 dB | 0.883 | 12.3 % | 58 mV |
| ss_1v08 | 0.613 % | 0.336 % | 0.613 % | 0.60 % | 117 mV | 107 mV | 46.3 dB | 0.889 | 12.2 % | 4 mV |
| ff_1v2 | 1.055 % | 0.534 % | 1.055 % **(over 1 %)** | 0.65 % | 119 mV | 113 mV | 45.2 dB | 0.805 | 13.5 % | 154 mV |
| ff_1v08 | 0.974 % | 0.506 % | 0.974 % | 0.62 % | 120 mV | 113 mV | 45.3 dB | 0.817 | 13.3 % | 101 mV |

**B_thd is met at five corners and missed at ff_1v2**, by its early reading: 1.055 % over periods
9-12, where the steady state there reads 0.534 % (make, run/filter_B/filt_thd/ff_1v2). The fast
corners read highest (ff_1v08 0.974 %, 2.6 % inside the row): their Q is the highest (3.70-3.79) and
their cells' early distortion the largest. The THD grows about as the input (HD2 leads, below):
1.00 % at ff_1v2 takes the input at about 50/1.055 = 47.4 mV, an attenuation of 0.95 (input-referred noise +0.5 dB,
17 uV more on the 306 uV of the -3 dB band there, make, run/filter_B/filt_ac/ff_1v2), or a Q about
5 % lower at every corner (at tt_1v2 3.27, 2 % over the Q row's 3.2). Neither is drawn: the first
needs a divider the block does not have (a cell-made one costs a cell and its noise), the second
leaves the Q row no margin. In steady state every corner reads 0.24-0.53 %, and 1 % comes at
117-126 mV of input, with 45.2-46.7 dB of dynamic range at the output there.

At ss_1v08 the input level-shifters keep only 4 mV at the signal's peaks at 50 mV in steady state
(66 mV static; the baseline keeps 17.3 mV there, blocks/filter_base/README.md): the cells there see
larger swings than the baseline's, and a larger burst would clip them first.

HD2 leads at every corner (at tt_1v2 in steady state HD2 0.33 %, HD3 0.13 %; spec.dat there). The
swing that sets it is the FDNC's: its terminals n1 and out carry about Q times the input between them
(XF1's input: 3.1 times the input at f0 in a small-signal model of this block drawn with the cell's
measured G, excess phase and port admittances at this bias, make, run/gm_n/gm_port and gm_ac at
tt_1v2; a sizing calculation, not re-run by the flow), and the other cells see 0.8-1.5 times the
input there. That swing is the topology's: any series band-pass of this kind puts Q V(in) across the element
the resonance cancels. Two levers lower it, both at a cost: Q (the row allows 3.2 at tt_1v2, and Q
moves +10 % to ff_1v2) and an attenuation of the input (the input-referred noise rises by its
inverse). A higher cell bias would make each cell more linear (the cell's THD at 50 mV is 0.34 % at
this ratio and 0.22 % at the nominal bias, cells/gm/README.md), but the cells at 0.52 leave 30.7 mV
of headroom at the 3.0 MHz end at ss 1.08 V: the tuning's top and the THD row pull this ratio in
opposite directions.

**f0 after a burst.** After 50 mV in steady state f0 sits 13.0-13.5 % higher than the small-signal f0
(the table): the cells' gates move their DC with the amplitude, G rises, and this block's Q and f0
depend on the cells' excess phase as well as on G, so it moves about twice as far as the baseline's
6.3-7.7 % (blocks/filter_base/README.md). For an OOK detector that is a level that depends on the
bit pattern, as for the baseline.

## Monte Carlo

At ss 1.08 V with 40 mismatch runs at the nominal bias (make MC_RUNS=40,
run/filter_B/filt_mc/mc): **40 of 40 runs** have f0 within 2.2 MHz +/-15 % and 2 <= Q <= 8, none
grows (B_mc_yield 1.0, B_mc_osc 0). f0 spans 1.901-2.132 MHz (sigma 2.44 %; the window's lower
edge is 1.87 MHz, 1.7 % under the lowest run), Q 2.47-4.26 (sigma 13 %), and every run's loop gain
keeps 14.8-22.7 deg of phase margin, its kicked ring decays at least 49.8 dB (run/filter_B/filt_mc/
ss_1v08, mc_runs.dat and mc_second.dat). At the trimmed bias (1.138x, where the corner's
no-mismatch f0 is 2.2 MHz, filt_tune's search) the yield is also 40 of 40 and none grows. The
largest node offset from vcm under mismatch is 21.4 mV (seed 36), just over the
20 mV the baseline's row of that kind holds; this block has no such row yet.

## Benches

The filter benches of the project (bench/filt_*.sp through flow/filt.tcl, this block's row of
blocks/filters.tsv), the same decks as the baseline's: `filt_ac` (op, node DC and DC resistance,
response, PSRR, noise, f0 at 1.2 and 1.08 V), `filt_tune` (0.4x-3x of iref, then a search for 1.6,
2.2 and 3.0 MHz), `filt_thd` (THD against the input at f0 in steady state, the early reading at
50 mV), `filt_osc` (kicks at 0.4x, 1x and 3x, the loop gain opened at XF2's input), `filt_mc`
(mismatch at ss_1v08 at the nominal bias, the binding reading, and at the trimmed bias, printed).
Run with `make run/filter_B/<bench>/<corner>/meas.txt` and `make run/filter_B/filt_mc/mc/meas.txt`
(MC_RUNS=40, the full flow's count).

filt_thd reads its steady-state tolerance from the block's thd_drift row, which the table does not
have for B yet; these runs took the strictest thd_drift row of the table (0.25 %, the baseline's)
through a change on the rival's branch that main does not keep.

## Not yet

- Layout: not drawn, so B_area stays unmet. By the first milestone's estimate (make datasheet's
  flow/filtdoc.tcl: each gm cell at the integ layout's cell area, each cap_cmim unit with 2 um
  around it), with the cell's area taken from docs/milestone1.md's B column (0.1 mm2 for six cells
  and 0.0091 mm2 of MIM, about 0.015 mm2 a cell): six cells 0.090 mm2 and 34 units of 14 x 14 um2,
  0.0067 mm2, so about 0.097 mm2 against 0.04 mm2 (a hand calculation; make datasheet prints the
  flow's once run/m1_B is made). The cells are 93 % of it: the repair added no cell. With the
  bootstrapped cell (0.01627 mm2 as the integ layout now draws it, docs/filter_base_datasheet.md)
  the six cells take 0.098 mm2, about 0.104 mm2 in all.
- The first milestone's model (run/m1_B) draws the paper's B at the nominal bias without the
  repair (it oscillates there): its figures are not this block's, and no model.tsv is written
  beside this file until the model draws the block as built.
