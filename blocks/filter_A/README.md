# filter_A: rival A, the series RLC of floating L, C and R in transistors

> **Status on main.** This block is drawn. Main's `make` does not run it yet: on the rivals the
> benches' second values (`make xcheck`) do not hold, most of them the kicked ring at out, which is no
> second-order ring in this topology, so blocks/filters.tsv keeps its row as a comment and its rows
> stand on spec/unmet.tsv until the second methods are mended. The section "On the bootstrapped cell"
> gives its figures on the shared cell as it is now, from the runs it names; the sections after it
> come from runs on its branch (rival-A, merged) with the cell before its pseudo-resistors were
> bootstrapped, made there by `make run/filter_A/<bench>/<corner>/meas.txt` with the decks and
> bounds main had then.

Rival A of the specification: the series RLC of "Simple Topology of Tunable Floating Immittance
Function Simulators without External Resistor" (Section 3, Figure 17; its elements from Section 2.2:
the floating L of Figure 3, the floating C of Figure 4 and the floating R of Figure 7), drawn flat from the simulator blocks (blocks/sim_L,
sim_C, sim_R) with one reference-current pin mirrored inside, as the baseline. Schematic
`filter_A.sch`, symbol `filter_A.sym`, pins `vdd vss in out vcm iref`. Every number below is from
`make`'s targets (six corners, Monte Carlo of 40 at ss_1v08; filt_thd at the corners its section
names) unless it says otherwise, and names its run
folder: run/filter_A/<bench>/<corner>/ for this block's benches (filt_ac, filt_tune, filt_osc,
filt_thd; filt_mc/mc for the Monte Carlo). A number from a run the flow does not repeat is marked
"sizing run, not re-run by the flow".

```
             floating L (sim_L)                   floating C (sim_C) + damping            floating R (sim_R)
  in o--+--[XL1: in - n1 -> c]--+     n1 o--+--[XC1: n1 - out -> y]       y ==[XCD]== vcm     out o--[XR1]--o vcm
        |        c ==CML== vss  |           |  [XC2: y -> xc] xc ==CMC== vss                    (1/G)
        +--[XL2: G V(c), in -> n1]          |  [XC4: -G V(xc) -> y]
                                            +--[XC3: G V(y), n1 -> out]
  in --(L = C_L/G^2)-- n1 --(C = C_C G1 G3/(G2 G4))-- out --(R = 1/G)-- vcm ;  output across R
  ideal:  V(out)/V(in - vcm) = (s R/L)/(s^2 + s R/L + 1/(L C)),  w0 = G/sqrt(C_L C_C),  Q = sqrt(C_L/C_C)
```

## On the bootstrapped cell: THD, gain, f0 and supply under signal
The shared cell changed under this block: its pseudo-resistors' gates are bootstrapped, so its
quasi-floating gates no longer rectify the signal, and its CP4 is larger, which balances a half driven
on one input (cells/gm/README.md, "Driven as the filters drive it"). The block was run again on it
with the same decks at the three corners make test runs, in a copy of the repository at this change
with blocks/filters.tsv's filter_A row active (ci no):
`make run/filter_A/filt_thd/<corner>/meas.txt`, which runs filt_ac first (run/filter_A/filt_ac/<corner>
and run/filter_A/filt_thd/<corner> of that copy; not re-run by the flow, whose make leaves the rivals
out). Its tuning, stability and Monte Carlo were not run again: the sections after this one give the
branch's figures on the cell before the bootstrap.

| corner | f0 | Q | peak gain | supply at rest | THD at 50 mV: 12th period, steady | HD2, HD3 (steady) | gain at f0 in steady state over small-signal | supply under 50 mV, steady | largest drift over 50 periods |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v2 | 2.172 MHz | 4.17 | 1.113 | 101.5 uA | 3.95 %, 3.49 % | 2.39 %, 2.51 % | 0.949 | 110.5 uA | 0.210 % |
| ss_1v08 | 1.894 MHz | 3.87 | 1.016 | 94.7 uA | 7.29 %, 7.24 % | 4.60 %, 5.57 % | 0.751 | 98.7 uA | 0.186 % |
| ff_1v2 | 2.305 MHz | 4.33 | 1.168 | 100.0 uA | 3.98 %, 2.88 % | 2.30 %, 1.70 % | 0.932 | 110.5 uA | 0.231 % |
**The THD row is still missed, for another reason.** On the cell before the bootstrap its HD2 ruled
(2.62 % of 2.66 % at tt_1v2, the branch's run below); now HD2 and HD3 are about equal, 2.3-4.6 % and
1.7-5.6 %. The series RLC puts about Q times the input on one terminal of the cells that read the
floating L and C ("Linearity in steady state" below): with the quasi-floating gates' DC fixed, those
cells no longer run hotter with the signal (the cell alone drew 1.2x its rest current at 100 mV before
the bootstrap, cells/gm/README.md), and their odd-order distortion shows: HD3 0.44 % before, 2.5 % now
at tt_1v2. The input level-shifters' sources leave saturation at the
signal's peaks at tt_1v2 and ss_1v08 (ls_margin -43 and -77 mV against 170 and 69 mV static, -1.6 mV at
ff_1v2; the same runs). The gain at f0 under 50 mV in steady state is 0.75-0.95 of the small-signal
gain; the supply under 50 mV 98.7-110.5 uA, within the specification's 200 uA (row A_idd_sig). f0
after the burst is not read: flow/filt.tcl's two-pole fit of the ring after the burst reads -55 to
-58 %, the y-mode again (Stability below), not this filter's f0.

Three attempts at the THD row (each at tt_1v2, sizing runs not re-run by the flow):

1. **This cell, as drawn**: the table above; 2.9-7.3 % at 50 mV over the three corners.
2. **The cells at twice the bias** (the same copy, `tclsh flow/filt.tcl run filter_A filt_ac tt_1v2
   -param ibias=1e-6`, then filt_thd the same way; f0 moves to 3.57 MHz, the caps not trimmed again):
   4.26 % at 50 mV, worse, at 192 uA at rest and 203 uA under the signal. The cells run in weak to
   moderate inversion, where the class-AB core's linear range is set by the thermal voltage over the
   gates' attenuation, not by the current.
3. **Two copies driven in antiphase, read differentially** (a deck of two filter_A instances with
   +/-25 mV on their inputs, 600 periods, the last one's fourier): 0.56 % (HD3 0.56 %, HD2 0.001 %),
   each copy's own output 1.24 %, at 208 uA, over the specification's 200 uA. HD2 cancels, and each
   copy sees half the swing.

**The balanced form is not drawn** (the shared balanced cell, one per single-ended cell, each node a
pair, the common mode held on every pair). Of A's eight cells only XC3 drives two signal nodes (out
and n1), so it would take 9 cells, about the single-ended current. HD2 would cancel as in attempt 3;
HD3 would fall only where a cell's swing halves: the cells that read two signal nodes (XL1 on in and
n1, XC1 on n1 and out) would see half their swing on each input, those that read one node against
vcm (XL2 on c, XC2 and XC4 on y and xc, XC3 and XCD on y, XR1 on out) the whole differential swing as
now. Whether HD3 falls under 1 % is not known without drawing it, and each of its five node pairs
(n1, c, y, xc, out) needs its common mode held: a block of its own, with benches for a differential
input and output, not built in this change. The miss stays on the unmet list (A_thd) with these
figures.

## What is drawn

| part | drawn | why |
|---|---|---|
| floating L | XL1 reads `in - n1` and integrates it on `c` (CML), XL2 returns G V(c) from `in` to `n1`: sim_L's cells and wiring with a = in, b = n1 | L = C_L/G^2, "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.2, Figure 3 |
| floating C | XC1 reads `n1 - out` into the cap-less node `y`, XC2 integrates `y` on `xc` (CMC), XC4 returns -G V(xc) to `y`, XC3 returns G V(y) from `n1` to `out`: sim_C's cells with a = n1, b = out | C = C_C G1 G3/(G2 G4) = C_C, the same paper, Figure 4 |
| floating R | XR1 with its inputs and outputs across `out` and `vcm` (sim_R with b = vcm) | R = 1/G; the band-pass is read across it |
| repair: XCD | a cell wired as a conductance from `y` to `vcm` (as sim_C's damping cell), on the same mirror ratio as the other cells (blocks/filters.tsv lists it as the one qcell, qbias = nbias = 0.5) | the gyrator loop on `y` (XC2, XC4 and the ~0.8 pF of cell inputs on `y`) is undamped by the cells' excess phase; see "The repair" |
| CML | 15 units of cap_cmim 9.5u x 9.5u on `c`, to vss (about 2.05 pF) | trimmed with the cells' port capacitances (below); the paper's ideal at this bias would be Q C0, about 7.3 pF |
| CMC | 1 unit on `xc`, to vss (about 0.14 pF) | the same trim; the ideal C0/Q would be about 0.46 pF. One unit of 9.5u sets the array's unit: the sim blocks' 22u unit (0.73 pF) is five times the C this ladder needs |
| mirror | the baseline's reference: `iref` into MNC0 (1u/4u) on the diode MN0 (16u/16u), MN1 (16u/16u) under MNC1 (4u/4u) into MP0 (32 units of 1u/10u, diode); MP1-MP8, 16 units each, one per cell's `iref` | one reference pin; every cell at 16/32 = 0.5 of the nominal reference, so that the tuning's top (2x at ss 1.08 V) stays within the 200 uA supply row and the cell's 30 mV headroom row (below) |
| unused outputs | each cell's second output on `vcm` where the simulator leaves it unused (XL1, XC1, XC2, XC4, XCD) | as the sim blocks draw them |

The caps go to vss as in the baseline. The block draws 0.46-1.56 uA from vcm over the corners (the
cells' unused-output offset currents; make, run/filter_A/filt_ac/<corner>, ivcm).

## The trim: the cells' port capacitances are part of the ladder

At 0.5 of the nominal bias G is about 25 uS (25.9 uS at 0.52 of it; make milestone,
run/gm_n/gm_tune/tt_1v2, as cells/gm/README.md gives it), so R = 1/G is about 40 kOhm and the
series elements' impedance at f0 is Q R, about 160 kOhm: the reactance of 0.45 pF. The middle node `n1` carries two cell inputs
(XL1's inn, XC1's inp) and two outputs, `out` two inputs and two outputs: each input is 0.37-0.43
pF (make, run/gm/gm_port/<corner>, as blocks/sim_C/README.md gives it). With the paper's element values the shunt at `n1` is larger than the
series C itself: the ladder is in - L - n1 (shunt Cp) - C - out (R), a third-order band-pass,
`H = s R C/(1 + s R C + s^2 L (C + Cp) + s^3 R C L Cp)`. Instead of fighting Cp, the trim keeps it:
C_L and C_C were searched on the transistor-level .ac at tt_1v2 (two knobs, f0 and Q at the .ac
peak and -3 dB band, sizing runs not re-run by the flow) and came out at C_L about 2.06 pF and C_C
about 0.135 pF, a quarter and a third of the ideal values. The price is the third pole (a real one,
a few times f0: the response falls faster above the passband) and a Q that follows the cells' port
capacitance. Drawn as 15 and 1 units of 9.5u x 9.5u, the block measures at tt_1v2 f0 = 2.300 MHz,
Q = 3.99, peak gain 1.049 (rows A_f0 2.2 MHz +/-10 %, A_Q 4 +/-20 %; make, run/filter_A/filt_ac/tt_1v2).

**Centred above 2.2 MHz, on purpose**, as the baseline: the slow corner at 1.08 V sits 12.6 % lower,
at 2.009 MHz (run/filter_A/filt_ac/ss_1v08), and the Monte Carlo there is held to 2.2 MHz +/-15 %.
With 14 units of CML f0 was 2.42 MHz at tt_1v2 (sizing run, not re-run by the flow), on the row's edge.

| corner | f0 | Q | peak gain | idd | output noise, -3 dB band | PSRR 1 MHz | f0 1.2 -> 1.08 V |
|---|---|---|---|---|---|---|---|
| tt_1v2 | 2.300 MHz | 3.99 | 1.049 | 101.5 uA | 189 uV | 16.5 dB | -6.10 % |
| tt_1v08 | 2.160 MHz | 3.83 | 0.999 | 95.7 uA | 185 uV | 16.2 dB | -6.10 % |
| ss_1v2 | 2.146 MHz | 3.87 | 1.010 | 100.8 uA | 178 uV | 17.1 dB | -6.37 % |
| ss_1v08 | 2.009 MHz | 3.70 | 0.959 | 94.7 uA | 175 uV | 16.6 dB | -6.38 % |
| ff_1v2 | 2.434 MHz | 4.14 | 1.098 | 100.0 uA | 201 uV | 15.8 dB | -5.90 % |
| ff_1v08 | 2.291 MHz | 3.96 | 1.043 | 94.7 uA | 197 uV | 15.5 dB | -5.89 % |

(make, run/filter_A/filt_ac/<corner>: f0, Q, gain_pk, idd, vnoise_int, psrr_1m, df0_vdd_pct.)

## The repair, and its price

As drawn from the simulators, with the paper's element values and no damping, the filter oscillates:
with C_L = Q C0 = 7.29 pF and C_C = C0/Q = 0.456 pF at this bias (C0 = G/(2 pi 2.2 MHz), G taken as
25.2 uS) a kick into `out` grows at 4.2e6 1/s (37 dB a microsecond) at about 8 MHz, the y-mode, into a
limit cycle of 1.1 V peak to peak on `y` and 0.64 V on `out` at 10.9 MHz within 1.3 us; with the drawn
(trimmed) caps and no XCD it ends in the same kind of limit cycle, at 11.7 MHz (sizing runs at tt_1v2,
not re-run by the flow). The first milestone's model found the same at the nominal bias (2 natural
frequencies on the right near 11.2 MHz, docs/milestone1.md), and a one-off run of the drawn block at the
nominal bias (the issue's figure) a pair at 12.9 MHz.

The gyrator on `y` is a series LC inside the floating C (L_y = C_y/G^2 in series with C): XC2
integrates `y` on `xc`, XC4 returns it to `y`, and `y` has no capacitor but the cells' inputs. The
two cells' excess phase (-4.0 deg each at 2.2 MHz at 0.52 of the nominal bias, growing with
frequency; make milestone, run/gm_n/gm_ac/tt_1v2, as cells/gm/README.md gives it) takes more damping from that loop than the port conductances give.
XCD, a cell wired as a conductance G_d to vcm on `y`, damps it. In "Simple Topology of Tunable
Floating Immittance Function Simulators without External Resistor", Section 2.3, equation 15, the
admittance y_C of node `y` enters the floating C as a series term y_C/(g_m1 g_m3): its capacitance
is the series inductance above, and a conductance added there is a series resistance G_d/G^2. So
XCD adds to R; the trim above already includes it.

How much damping (sizing runs at tt_1v2 with the caps re-trimmed each time to 2.3 MHz and Q 4, not
re-run by the flow; Q_y from the width of |Z| seen by a current into `y`, the bump the largest
|H| above 5 MHz against the passband peak):

| XCD (units of MP0's 32) | CML, CMC trimmed | y-mode Q, tt_1v2 / ff_1v2 | largest \|H\| above 5 MHz against the peak, tt_1v2 / ff_1v2 | peak gain, tt_1v2 | idd, tt_1v2 |
|---|---|---|---|---|---|
| none | the drawn 2.05, 0.137 pF | grows (limit cycle at 11.7 MHz) | - | - | 88.9 uA |
| 8 (0.25 of the nominal) | 1.85, 0.230 pF | 8.7 / 10.8 | -8.1 / -4.4 dB (the y-mode's bump, 7.5-7.9 MHz) | 1.26 | 95.5 uA |
| 12 (0.375) | 1.97, 0.177 pF | 4.8 / 6.2 | -14.2 / -12.7 dB (the bump, 7.5-8.1 MHz) | 1.13 | 98.5 uA |
| **16 (0.5, drawn)** | 15 and 1 units of 9.5u, 2.05 and 0.137 pF | 3.3 / 4.0 (ss_1v2 3.1) | -16.8 / -16.4 dB (no bump: the passband's skirt) | 1.05 | 101.5 uA |

XCD on the cells' own ratio was kept: at half of it (0.25 of the nominal, the current of the sim_C
block's damping cell relative to its other cells) the y-mode keeps a Q near 9-11, a ring that a
kick reads as a second resonance and a bump 4.4 dB under the passband at ff_1v2; on the cells' ratio
the y-mode's Q is 3.1-4.0 at ss_1v2, tt_1v2 and ff_1v2 at the nominal bias, and was 3.6-4.9 at
ff_1v2 from 0.4x to 3x of the bias in the first sizing (cells on 16 of 31 units) (sizing runs on
the .ac, not re-run by the flow).

**Price of the repair** (each figure from the runs named):

- **current**: XCD and its mirror copy MP8 draw 12.6 uA at tt_1v2 (the block 101.5 uA against 88.9 uA
  without them; sizing run, not re-run by the flow), 12 % of the supply.
- **area**: one gm cell of eight and one 16-unit PMOS copy; no capacitor. The trim that takes the
  cells' port capacitance into the ladder draws 2.2 pF of MIM in all, against 7.7 pF for the
  paper's values at this bias.
- **peak gain**: 1.049 at tt_1v2 (make, run/filter_A/filt_ac/tt_1v2), where the ideal series RLC
  gives 1 and the same ladder with XCD at half its ratio 1.26: XCD's series resistance G_d/G^2 adds
  to R, and R sets the gain R/(R + G_d/G^2) at the fixed Q.
- **noise**: XCD's own devices give 1.6 % of the output noise power over the -3 dB band at tt_1v2
  (ngspice's per-device noise of the drawn block, sizing run, not re-run by the flow); the block's
  output noise is 175-201 uV over the band at the six corners, 204-214 uV referred to the input
  (make, run/filter_A/filt_ac/<corner>, vnoise_int and vnoise_in). The damping's price here is the gain:
  1.26 to 1.05 (1.6 dB) for the same output noise source set, the input-referred noise up by as much
  where the output noise stays (not measured at half the damping).
- **THD**: XCD reads `y`, which swings 60 mV at 50 mV of input at f0 (sizing .ac at tt_1v2): not
  where the distortion comes from (below).

## DC

Every node has a DC path. The floating L is a DC short (XL1 and XL2 close a loop through `c` whose
only loss is the cells' output conductance): `n1` sits 120-152 Ohm from ground, `c` 350-464 Ohm;
`y` 115-152 Ohm (XC4 and XCD), `out` 14.5-15.5 kOhm (XR1: the cell's G at DC is about 2.6 times its G at f0, cells/gm/README.md),
`xc` 29.6-31.9 kOhm (the loop XC2, `y`, XC4) (make, run/filter_A/filt_ac/<corner>/rdc.dat; the largest 31.9 kOhm
against the 100 kOhm the baseline's rdc row allows). The nodes sit within 5.9 mV of vcm at the
corners (dc_off, the same runs) and within 18.3 mV under mismatch (dc_off_max, make,
run/filter_A/filt_mc/mc).

## Tuning, supply and headroom

All eight cells share the reference, so f0 moves with it and Q stays (make,
run/filter_A/filt_tune/<corner>; a sweep point counts only within the 200 uA supply row and the
cell's 30 mV headroom row):

| corner | lowest f0 counted (0.4x) | highest f0 counted | bias for 1.6 / 2.2 / 3.0 MHz | idd and headroom at 3.0 MHz | Q over 0.4x-3x |
|---|---|---|---|---|---|
| tt_1v2 | 1.13 MHz | 3.76 MHz (2x, 193 uA, 127 mV) | 0.62x / 0.94x / 1.44x | 143 uA, 141 mV | 3.94-4.00 |
| tt_1v08 | 1.05 MHz | 3.56 MHz (2x, 182 uA, 72 mV) | 0.68x / 1.02x / 1.57x | 145 uA, 82 mV | 3.67-3.85 |
| ss_1v2 | 1.06 MHz | 3.49 MHz (2x, 190 uA, 88 mV) | 0.68x / 1.03x / 1.60x | 155 uA, 98 mV | 3.71-3.92 |
| ss_1v08 | 0.98 MHz | 3.28 MHz (2x, 179 uA, 34 mV) | 0.74x / 1.13x / 1.75x | 159 uA, 39 mV | 3.11-3.78 |
| ff_1v2 | 1.19 MHz | 4.00 MHz (2x, 191 uA, 137 mV) | 0.58x / 0.87x / 1.33x | 130 uA, 119 mV | 4.09-4.17 |
| ff_1v08 | 1.11 MHz | 3.79 MHz (2x, 181 uA, 112 mV) | 0.63x / 0.95x / 1.44x | 133 uA, 122 mV | 3.93-3.96 |

The top of the tuning is where supply and headroom run out, both at ss 1.08 V: 3.0 MHz takes 1.75x
the nominal bias there (159 uA, 39 mV), the sweep's 2x point reaches 3.28 MHz at 179 uA with 34 mV,
and its 2.5x point (3.80 MHz) has 24 mV, under the headroom row. At 1.2 V the 2x point draws
190-193 uA: the cells' ratio of 0.5 (16 of MP0's 32 units) was taken for this (with 16 of 31, the
first sizing, tt_1v2's 2x point drew 198 uA, sizing run, not re-run by the flow). f0 rises at
every step of every corner's sweep (tune_rev 0).

## Stability

A kick into `out` rings down at every corner, at the nominal bias and at both ends of the tuning
sweep (0.4x, 3x): osc 0, the late over early ring -20.2 to -16.9 dB over the three biases and six corners (ring_db) (make, run/filter_A/filt_osc/<corner>).
The loop gain opened at XL2's input (blocks/filters.tsv brk, Middlebrook's two injections) has
13.0-17.4 deg of phase margin over the corners and the three biases (the same runs, pm.txt). Every Monte
Carlo run is stable both ways: no run's kicked ring grows at the nominal or the trimmed bias
(mc_osc 0, mc_osc_trim 0) and every run's loop gain keeps 12.9-16.8 deg of phase margin at the
nominal bias (make, run/filter_A/filt_mc/ss_1v08/mc_runs.dat and mc_second.dat).

The kicked ring of this filter is not a clean second-order ring: `out` is shunted near f0 by the
series LC, so a kick there rings the passband mode weakly, together with the y-mode (near 3.5 f0)
and a slow tail of tens of uV. flow/filt.tcl's ring reading (the second values of f0 and Q) starts
one period after the kick and, where the tail ends the zero crossings, takes a fitted line as the
baseline; it reads f0 within 0.2-3.3 % of the .ac at the nominal bias but Q at 2.6-3.0 against the .ac's
3.7-4.1 (make, run/filter_A/filt_ac/<corner>, xcheck.txt against meas.txt). The .ac figures are the
ones the rows hold.

## Linearity in steady state

**The THD row is missed.** At tt_1v2, 50 mV peak at f0: 2.87 % over the 12th period and 2.66 % in
steady state after 650 periods (HD2 2.62 %, HD3 0.44 %; make, run/filter_A/filt_thd/tt_1v2,
thd_e_pct, thd50_pct and spec.dat); 4.46 %, 8.87 % and 17.5 % at 100, 150 and 200 mV after 800 periods, the output's fundamental
still moving 0.22-0.38 % over the last 50 (the 0.25 % bound the deck took from the baseline's
drift row, flow/filt.tcl). 1 % is not reached on the curve: v1pct prints its lowest point, 50 mV,
and the dynamic range there, 40.9 dB, is an upper bound. The ring after the burst (f0_s,
f0_shift_pct -50.7 %) is read against filt_ac's kicked ring by the two-pole fit, which takes the
y-mode there (Stability): not a figure of this filter's f0 shift.
At ss_1v08: 8.10 % early and 4.45 % in steady state at 50 mV (HD2 3.92 %, HD3 2.04 %), 15.4, 27.6
and 32.7 % at 100, 150 and 200 mV, and the gain at f0 under 50 mV 0.60 of the small-signal one; there
the input level-shifters' sources leave saturation at the signal's peaks (ls_margin -45 mV against 69
mV static; at tt_1v2 54 mV against 170 mV) (make, run/filter_A/filt_thd/ss_1v08 and tt_1v2). At ff_1v2: 2.15 % early and 2.79 % in steady state at
50 mV, 4.70, 8.30 and 9.34 % at 100, 150 and 200 mV (make, run/filter_A/filt_thd/ff_1v2).
At ss_1v2: 4.83 % early and 2.71 % in steady state at 50 mV, 5.74, 17.3 and 28.2 % at 100, 150 and 200 mV
(make, run/filter_A/filt_thd/ss_1v2). filt_thd ran at these four corners; tt_1v08 and ff_1v08 were
not run (about 50 minutes a corner on this machine for this block's eight cells).

The cause is the topology, not the repair. At resonance a series RLC puts about Q times the input
across its L and its C, and the cells that read those elements take it at their inputs: at 50 mV of
input at f0, XL1 (in - n1) sees 212 mV, XC4 (xc) 195 mV, XC1 (n1 - out) 170 mV and XL2 (c) 155 mV,
against 52 mV at XR1 and 60 mV at XCD (sizing .ac of the drawn block at tt_1v2, not re-run by the
flow). The cell's own 1 % point is 181-190 mV at the nominal bias (make, run/gm/gm_dr/<corner>, as
cells/gm/README.md gives it), and these cells sit at 0.5 of that bias. The cells' quasi-floating gates rectify those swings: in steady state the
gain at f0 under 50 mV falls to 0.59 of the small-signal 1.05 (gain_vrow, the same run), f0 and Q
moving with it. The first milestone's model, at the nominal bias with the paper's values, had
predicted 0.69 % "formally" with swings of 145-163 mV on the same cells (docs/milestone1.md).

What meeting it would take: an input attenuation k, with HD2 taken in proportion to the input and
HD3 to its square, the worse reading's harmonics split as the steady-state spectrum splits them (an
estimate, not a run): k = 2.8 at tt_1v2 (9.0 dB) and 7.2 at ss_1v08 (17.1 dB), the worst corner
setting it. It multiplies the input-referred noise by as much: at ss_1v08 from 207 uV over the band
to about 1.5 mV (make, run/filter_A/filt_ac/ss_1v08, vnoise_in), the dynamic range at 1 % unchanged. An
attenuator in front of the floating L is not free either: its Thevenin capacitance lands in series
with the ladder, and the node it makes has no DC path but through the L's cells, so it would need
its own bias path. Node scaling inside does not help: the L's and C's swings are fixed by Q and the
input, whatever their element values. Neither is drawn.

## Monte Carlo

At ss_1v08 at the nominal bias (make, run/filter_A/filt_mc/mc, 40 runs, seeds 1-40): all 40 runs
have f0 within 2.2 MHz +/-15 % and Q within 2-8 and none grows (mc_yield 1.0, row A_mc_yield >= 0.95;
mc_osc 0, row A_mc_osc); f0 1.883-2.163 MHz, sigma 2.95 %, Q 3.20-4.25 (sigma 6.1 %); about the
corner's own f0 and at the trimmed bias (1.131x, filt_tune's search at ss_1v08) every run too. The
lowest run (seed 6, 1.883 MHz) sits 0.7 % inside the window's edge: the centring above 2.2 MHz is
what holds it. The ring's second values read the same 40 runs at 0.95 (yield) because the kicked
ring's Q spreads 1.8-9.9 where the .ac's spreads 3.2-4.3 (the ring's reading, Stability above).

## Benches

The baseline's decks serve this block unchanged in kind (bench/filt_*.sp through flow/filt.tcl,
blocks/filters.tsv): `filt_ac` (op, node DC and DC resistance, response, PSRR, noise, f0 at 1.2 and
1.08 V), `filt_tune` (0.4x-3x of iref, then a search for 1.6, 2.2 and 3.0 MHz), `filt_thd` (THD
against the input at f0 in steady state), `filt_osc` (kicks at three biases, loop gain), `filt_mc`
(mismatch at ss_1v08 at the nominal bias and at the trimmed one). Three changes to the flow were
needed to run this block, each general: filt_thd's steady-state bound fell back to the baseline's
drift row where the table had none for the block (on the branch only: main keeps no fallback, and
the block's thd_drift row comes with its issue rows); filt_ac's band-noise integrals are trapezoids over
the densities (ngspice's power-law integration gave NaN at ss_1v2 and ss_1v08 here, one cell's
pseudo-resistor contribution having a notch near f0); the kicked-ring reading starts one period
after the kick and refits its baseline when the crossings run out (above).

## Not yet

- filt_thd at tt_1v08 and ff_1v08 (Linearity above); the row is missed at the four corners run.
- Layout: not laid out, so A_area stays unmet; the first milestone's estimate for this topology
  is 0.114 mm2 for seven cells at the nominal bias (docs/milestone1.md), over the 0.04 mm2 row.
- The first milestone's model of A (run/m1_A) still holds the paper's element values with the
  cells at the nominal bias; it is not this block's design (docs/milestone1.md would need the
  block's ratio and trimmed caps to compare).
