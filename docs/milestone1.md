# First milestone: hand analysis of the four filters, and the table fixed

Made by `make milestone-doc` (flow/milestone.tcl, flow/milestone_doc.tcl) from run/; corners run: tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08. The runs read: the full `make`: every corner of spec/corners.tsv, the cell's Monte Carlo with 40 runs. The filters' figures come from run/m1_<filter>/hand/<corner>/meas.txt, swing/<corner>/meas.txt and design/<corner>/design.txt (`make milestone`); the cell's from run/gm/<bench>/<corner>/meas.txt at the nominal bias (`make sim`) and run/gm_q/<bench>/<corner>/meas.txt at 0.125 of it (`make milestone`), its mismatch from run/gm/gm_mc/mc/meas.txt (`make mc`), the bias from run/hand/hand/tt_1v2/design.txt (`make hand`); each section names its own. Every filter is drawn with the measured cell (cells/gm, docs/gm_datasheet.md): its G at 2.2 MHz, its excess phase (one pole), its port capacitances and conductances (gm_port), its input noise, its supply current, and its nonlinearity as a polynomial per output fitted with sign to the harmonics of the 100 mV waveforms of gm_thd. The figures come from a nodal analysis of that model in Tcl (flow/mna.tcl); ngspice runs the same model as a netlist (bench/m1_macro.sp: .ac, .noise, a .tran with the polynomial cells, a kicked .tran for ringing) and `make xcheck` holds every figure against it. The design is made at tt_1v2: ideal element values for f0 = 2.2 MHz and Q = 4 with equal cells, then the caps trimmed on the model with the parasitics (two knobs: all caps, and the Q ratio) until f0 and Q are met there. A filter the model finds oscillating keeps its ideal values. The other corners keep those caps (MIM scaled by the kit's corner) and the nominal bias.

## Verdict

**Expected winner: baseline (biquad).** Of the three rivals built from the paper's floating simulators, A (series RLC) and B (FDNC) oscillate as drawn with this cell (A: 2 natural frequencies in the right half plane, near 11.7 MHz; B: 2 natural frequencies in the right half plane, near 6.46 MHz); the kicked .tran of ngspice rings up on the same models. The reasons, from the model:

- **Stability.** The floating C (Figure 4, in rival A) closes a gyrator loop through its cap-less node y: cell 2 integrates y onto C1, cell 4 feeds it back. With only the cells' port capacitance on y its resonance sits near 11.7 MHz, where the cell's excess phase (about -3.25 deg at 2.2 MHz, growing with frequency) gives more negative damping than the output and input conductances give positive: it oscillates. Rival B's FDNC (Figure 5) has no inner loop, yet the whole filter has a pair of natural frequencies on the right near 6.46 MHz at every corner and for every cap ratio tried (its two integrators in cascade between the terminals loop back through the chain's nodes; which loop undamps is left to the simulators' own benches, docs/simulators.md). The FDNR (Figure 6) is a loop of three integrators around its cap-less node y, unstable for any capacitance at y in the paper's own equation (19) (G^3 + s^3 Cy C1 C2 has roots on the right); this cell's port conductances damp it enough (its output conductance of 188 nS and its input conductance of 1.34 uS, 3 % of G, which the paper's Figure 8 has not; with both set to zero the model has a root on the right): rival C is stable at every corner run.
- **Swing.** A series ladder driven by a voltage puts Q times its input across every element but the output one, and the first cell of each floating simulator reads its terminals: the largest cell input at f0 for 50 mV in is A 152 mV (L1), B 275 mV (L2), C 271 mV (F2), base 55.8 mV (Gq). The baseline drives its resonator with a current (Gi), so every node sits near the input's level. With the cell's measured polynomial that gives THD at 50 mV of C 1.93 %, base 0.182 % (the oscillating rivals have none: A formally 0.649 %, B formally 4.23 %).
- **Current and area.** Cells: A 7, B 6, C 6, base 4; supply A 162 uA, B 139 uA, C 139 uA, base 54.4 uA (limit 200 uA). The cell that meets its THD rows is large (eight 300 fF attenuator caps, cascoded mirrors): 0.0118 mm2 a cell as the integ layout draws it, so the area estimate is A 0.0915 mm2, B 0.0803 mm2, C 0.0827 mm2, base 0.0508 mm2 against the specification's <= 0.04 mm2 (the table holds 0.04 mm2).
- **Noise.** Output noise over the -3 dB band: A 124 uV, B 230 uV, C 225 uV, base 327 uV. The baseline's damping cell is about a quarter of G, so the resonator turns the other cells' noise currents into voltage at G/Gq times their input noise; its DR at 1 % THD is C 43.2 dB, base 56.3 dB, its figure of merit C 262 fJ, base 22.7 fJ (anchors: 140 fJ and 78 fJ; 57 dB at 240 uW).

From run/m1_<filter>/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`).

Rows no rival is expected to meet at the specification's figure (the same runs):

- **area <= 0.04 mm2 (the specification):** missed by every filter: A 0.0915 mm2 (2.29x), B 0.0803 mm2 (2.01x), C 0.0827 mm2 (2.07x), base 0.0508 mm2 (1.27x); the table holds 0.04 mm2.

The Monte Carlo row (f0 within +/-15.0 %, 2 <= Q <= 8, none oscillating, at ss_1v08) is read as the specification writes it: about its 2.2 MHz (spec/mc.tsv filter_f0_ref = 2.2e6 Hz), every run at the block's nominal reference current (filter_bias = 1); the reading at a per-die trimmed bias is printed beside it. See 'The table' below.

## The cell model (measured)

Nominal bias (n, iref 0.5 uA) and 0.125 of it (q: the baseline's input and damping cells, block gm_q). The polynomial is I = G (v + a2 v^2 + a3 v^3) into outp (and -In the same with its own a2, a3); its THD at 50 and 200 mV beside the measured curve shows the fit.

| corner | cell | G | excess phase | pole fp | C+ / G+ | Cout / Gout | vn (2.2 MHz) | idd | a2 | a3 | THD 50 mV fit / meas | THD 200 mV fit / meas |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | n | 42.6 uS | -3.25 deg | 38.8 MHz | 392 fF / 1.34 uS | 28.8 fF / 188 nS | 71.4 nV/rtHz | 23.1 uA | 0.0801 | 0.734 | 0.205 / 0.216 % | 1.09 / 1.05 % |
| tt_1v2 | q | 9.71 uS | -8.01 deg | 15.6 MHz | 356 fF / 0.403 uS | 29.2 fF / 12.4 nS | 132 nV/rtHz | 3.85 uA | 0.304 | 2.81 | 0.78 / 0.836 % | 4.14 / 4.32 % |
| tt_1v08 | n | 39.3 uS | -3.35 deg | 37.5 MHz | 392 fF / 1.38 uS | 29.4 fF / 184 nS | 73.7 nV/rtHz | 21 uA | 0.0856 | 0.802 | 0.22 / 0.231 % | 1.17 / 1.12 % |
| tt_1v08 | q | 8.78 uS | -8.7 deg | 14.4 MHz | 356 fF / 0.403 uS | 29.7 fF / 12.3 nS | 139 nV/rtHz | 3.49 uA | 0.336 | 2.91 | 0.859 / 0.916 % | 4.44 / 4.67 % |
| ss_1v2 | n | 41 uS | -3.14 deg | 40.1 MHz | 420 fF / 1.36 uS | 29.4 fF / 188 nS | 72.1 nV/rtHz | 21.6 uA | 0.0832 | 0.821 | 0.214 / 0.224 % | 1.17 / 1.11 % |
| ss_1v2 | q | 9.47 uS | -8.04 deg | 15.6 MHz | 385 fF / 0.398 uS | 29.9 fF / 14 nS | 134 nV/rtHz | 3.65 uA | 0.307 | 3.02 | 0.79 / 0.839 % | 4.3 / 4.46 % |
| ss_1v08 | n | 37.6 uS | -3.27 deg | 38.5 MHz | 420 fF / 1.43 uS | 30.2 fF / 183 nS | 74.7 nV/rtHz | 19.5 uA | 0.0897 | 0.834 | 0.23 / 0.242 % | 1.22 / 1.15 % |
| ss_1v08 | q | 8.49 uS | -8.82 deg | 14.2 MHz | 385 fF / 0.396 uS | 30.4 fF / 13.8 nS | 141 nV/rtHz | 3.28 uA | 0.343 | 3.13 | 0.879 / 0.931 % | 4.64 / 4.86 % |
| ff_1v2 | n | 43.4 uS | -3.47 deg | 36.3 MHz | 364 fF / 1.32 uS | 28.2 fF / 178 nS | 71.2 nV/rtHz | 24.1 uA | 0.0761 | 0.631 | 0.194 / 0.205 % | 0.989 / 0.985 % |
| ff_1v2 | q | 9.7 uS | -8.22 deg | 15.2 MHz | 328 fF / 0.413 uS | 28.5 fF / 9 nS | 133 nV/rtHz | 3.95 uA | 0.305 | 2.59 | 0.78 / 0.85 % | 4 / 4.26 % |
| ff_1v08 | n | 40.3 uS | -3.57 deg | 35.3 MHz | 364 fF / 1.36 uS | 28.6 fF / 177 nS | 73.3 nV/rtHz | 22.1 uA | 0.0813 | 0.706 | 0.208 / 0.222 % | 1.08 / 1.06 % |
| ff_1v08 | q | 8.83 uS | -8.88 deg | 14.1 MHz | 327 fF / 0.415 uS | 28.9 fF / 8.95 nS | 139 nV/rtHz | 3.61 uA | 0.335 | 2.67 | 0.854 / 0.924 % | 4.28 / 4.58 % |

From run/gm/<bench>/<corner>/meas.txt (n; `make sim`) and run/gm_q/<bench>/<corner>/meas.txt (q; `make milestone`): G, the supply and the THD curve from gm_tune and gm_thd, the excess phase from gm_ac, the ports from gm_port, the noise from gm_noise; the polynomial fitted here to gm_thd's harmonics.

The input conductance (a quarter of the input susceptance at 2.2 MHz) is a loss the paper's parasitic model (its Figure 8) does not have; at every node where a cell reads, it damps. A cell at an eighth of the bias has G/4.4, 3.9 times the THD at 50 mV and -8.01 deg of phase: low-bias cells serve only where the resonator filters their harmonics (the baseline's Gi and Gq).

## The four filters at tt_1v2

### A: series RLC of floating L, C and R simulators

```
  in o--[ L: gL1 -> C_L -> gL2 ]--o n1 --[ C: gC1 -> y <-gC4- C_C <- gC2; gC3 ]--o out
                                                                               |
                                                                    [ R: gR1 ]-+-- vcm
  (output across R; every cell at the nominal bias; Q from C_L/C_C = Q^2)
```

Transfer function: `V(out)/V(in) = (s R/L) / (s^2 + s R/L + 1/(L C)),  w0 = 1/sqrt(L C) = G/sqrt(C_L C_C),  Q = sqrt(L/C)/R = sqrt(C_L/C_C)`.

Element values (C0 = G/(2 pi f0) = 3.08 pF, G = 42.6 uS, every cell at iref 0.5 uA):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| L | `C_L/G^2` | 0.006795 H | 0.006795 H |
| C | `C_C (G1 G3/(G2 G4) = 1)` | 7.702e-13 F | 7.702e-13 F |
| R | `1/G` | 2.348e+04 Ohm | 2.348e+04 Ohm |

Caps drawn: CL 12.3 pF, CC 0.77 pF (knobs kf 1.000, kq 4.000). Model response at tt_1v2: f0 1.343 MHz, Q 2.92, peak gain 0.621, -3 dB band 1.131 MHz to 1.592 MHz; oscillates (2 poles right, 11.7 MHz). Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| L1 (n) | 152 mV | 91.2 mV | 127 mV | 0.75 % |
| L2 (n) | 60.2 mV | 42.9 mV | 42.4 mV | 0.26 % |
| C1 (n) | 135 mV | 114 mV | 79.5 mV | 0.65 % |
| C2 (n) | 33.5 mV | 23.6 mV | 23.8 mV | 0.14 % |
| C4 (n) | 140 mV | 117 mV | 84.1 mV | 0.68 % |
| C3 (n) | 33.5 mV | 23.6 mV | 23.8 mV | 0.14 % |
| R1 (n) | 31 mV | 21.9 mV | 21.9 mV | 0.13 % |
| CL | 60.2 mV | 42.9 mV | 42.4 mV | - |
| CC | 140 mV | 117 mV | 84.1 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): none (the filter oscillates; formally 0.649 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays).

From run/m1_A/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

### B: band-pass around a floating FDNC (the series RLC scaled by s: R -> L, L -> FDNC, C -> R)

```
  in o--[ R: gR1 ]--o n1 --[ FDNC: gF1 -> C1 -> gF2 -> C2 -> gF3 ]--o out --[ L: gL1 -> C_L -> gL2 ]-- vcm
  (output across the grounded L; C1 = Q C0 keeps x1 at the input's level, C1 C2 = C0^2)
```

Transfer function: `V(out)/V(in) = s L/(s^2 M + s L + R) = (s L/M)/(s^2 + s L/M + R/M),  w0 = sqrt(R/M) = G/sqrt(C1 C2),  Q = sqrt(R M)/L = sqrt(C1 C2)/C_L`.

Element values (C0 = G/(2 pi f0) = 3.08 pF, G = 42.6 uS, every cell at iref 0.5 uA):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| R | `1/G` | 2.348e+04 Ohm | 2.348e+04 Ohm |
| M | `C1 C2/G^3` | 1.229e-10 Ohm s2 | 1.229e-10 Ohm s2 |
| L | `C_L/G^2` | 0.0004247 H | 0.0004247 H |

Caps drawn: C1 12.3 pF, C2 0.77 pF, CL 0.77 pF (knobs kf 1.000, kq 4.000). Model response at tt_1v2: f0 1.688 MHz, Q 5.42, peak gain 1.64, -3 dB band 1.541 MHz to 1.852 MHz; oscillates (2 poles right, 6.46 MHz). Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| R1 (n) | 228 mV | 181 mV | 144 mV | 1.2 % |
| F1 (n) | 245 mV | 160 mV | 188 mV | 1.4 % |
| F2 (n) | 77.2 mV | 55.2 mV | 53.8 mV | 0.34 % |
| F3 (n) | 258 mV | 202 mV | 164 mV | 1.5 % |
| L1 (n) | 82.2 mV | 58.1 mV | 58.1 mV | 0.37 % |
| L2 (n) | 275 mV | 213 mV | 177 mV | 1.6 % |
| C1 | 77.2 mV | 55.2 mV | 53.8 mV | - |
| C2 | 258 mV | 202 mV | 164 mV | - |
| CL | 275 mV | 213 mV | 177 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): none (the filter oscillates; formally 4.23 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays).

From run/m1_B/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

### C: band-pass around a floating FDNR (the series RLC scaled by 1/s: R -> C', L -> R, C -> FDNR)

```
  in o--[ FDNR: gF1 -> y -> gF2 -> C1 -> gF4 -> C2 -> gF5 -> y; gF3 ]--o n1 --[ R: gR1 ]--o out --|| C' -- vcm
  (output across the grounded MIM cap C'; y has no cap of its own: a loop of three integrators)
```

Transfer function: `V(out)/V(in) = (s/(R C'))/(s^2 + s/(R C') + 1/(R D)),  w0 = 1/sqrt(R D) = G/sqrt(C1 C2),  Q = w0 R C' = C'/C0`.

Element values (C0 = G/(2 pi f0) = 3.08 pF, G = 42.6 uS, every cell at iref 0.5 uA):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| D | `C1 C2/G` | 2.229e-19 F s | 1.959e-19 F s |
| R | `1/G` | 2.348e+04 Ohm | 2.348e+04 Ohm |
| C | `C'` | 1.232e-11 F | 8.095e-12 F |

Caps drawn: C1 8.1 pF, C2 1.03 pF, Cp 8.1 pF (knobs kf 0.937, kq 2.803). Model response at tt_1v2: f0 2.2 MHz, Q 4, peak gain 1.65, -3 dB band 1.945 MHz to 2.495 MHz; stable. Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| F1 (n) | 208 mV | 160 mV | 140 mV | 1.1 % |
| F2 (n) | 271 mV | 169 mV | 218 mV | 1.5 % |
| F4 (n) | 97.8 mV | 69 mV | 69.5 mV | 0.45 % |
| F5 (n) | 207 mV | 165 mV | 129 mV | 1.1 % |
| F3 (n) | 271 mV | 169 mV | 218 mV | 1.5 % |
| R1 (n) | 229 mV | 143 mV | 184 mV | 1.2 % |
| C1 | 97.8 mV | 69 mV | 69.5 mV | - |
| C2 | 207 mV | 165 mV | 129 mV | - |
| Cp | 82.7 mV | 58.5 mV | 58.5 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): **1.93 %** (HD2 1.7 %, HD3 0.86 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays): this filter would need k = 1.79 to meet 1 %, 5.1 dB more input-referred noise.

From run/m1_C/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

### baseline: two-integrator gm-C biquad

```
  in o--[ Gi ]--> v1 ==+== C1 -- vcm        v1 --[ G1 ]--> v2 ==+== C2 -- vcm
                 [ Gq ]-+ (v1 to v1: damping)   v2 --[ G2 ]--> v1 (inverting)
  (band-pass at v1; G1, G2 at the nominal bias, Gi = Gq at an eighth of it: Q from G/Gq and C1/C2)
```

Transfer function: `V(v1)/V(in) = (s Gi/C1)/(s^2 + s Gq/C1 + G^2/(C1 C2)),  w0 = G/sqrt(C1 C2),  Q = (G/Gq) sqrt(C1/C2),  gain at f0 = Gi/Gq = 1`.

Element values (C0 = G/(2 pi f0) = 3.08 pF, G = 42.6 uS, every cell at iref 0.5 uA, 2 cells at 0.125 of it (G 9.71 uS)):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| C1 | `C0 Q Gq/G` | 2.809e-12 F | 1.728e-12 F |
| C2 | `C0 G/(Q Gq)` | 3.379e-12 F | 3.429e-12 F |

Caps drawn: C1 1.73 pF, C2 3.43 pF (knobs kf 0.790, kq 0.710). Model response at tt_1v2: f0 2.2 MHz, Q 4, peak gain 1.12, -3 dB band 1.941 MHz to 2.491 MHz; stable. Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| Gi (q) | 50 mV | 50 mV | 50 mV | 0.84 % |
| Gq (q) | 55.8 mV | 39.5 mV | 39.5 mV | 0.94 % |
| G1 (n) | 55.8 mV | 39.5 mV | 39.5 mV | 0.24 % |
| G2 (n) | 44.6 mV | 35.7 mV | 27.8 mV | 0.19 % |
| C1 | 55.8 mV | 39.5 mV | 39.5 mV | - |
| C2 | 44.6 mV | 35.7 mV | 27.8 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): **0.182 %** (HD2 0.18 %, HD3 0.0069 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays).

From run/m1_base/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

## Side by side at tt_1v2

| figure | A (series RLC) | B (FDNC) | C (FDNR) | baseline (biquad) | table limit |
| --- | --- | --- | --- | --- | --- |
| cells (n / q) | 7 / 0 | 6 / 0 | 6 / 0 | 2 / 2 | - |
| supply current | 162 uA | 139 uA | 139 uA | 54.4 uA | 200 uA |
| MIM area | 0.00872 mm2 | 0.00923 mm2 | 0.0115 mm2 | 0.00343 mm2 | - |
| area estimate | 0.0915 mm2 | 0.0803 mm2 | 0.0827 mm2 | 0.0508 mm2 | 0.04 mm2 |
| f0 (model) | 1.343 MHz | 1.688 MHz | 2.2 MHz | 2.2 MHz | 1.98 MHz .. 2.42 MHz |
| Q (model) | 2.92 | 5.42 | 4 | 4 | 3.2 .. 4.8 |
| stability | oscillates (2 poles right, 11.7 MHz) | oscillates (2 poles right, 6.46 MHz) | stable | stable | none oscillating |
| largest cell swing at f0 | 152 mV (L1) | 275 mV (L2) | 271 mV (F2) | 55.8 mV (Gq) | - |
| THD at 50 mV, f0 | - | - | 1.93 % | 0.182 % | 1 % |
| output noise, -3 dB band | 124 uV | 230 uV | 225 uV | 327 uV | stretch |
| input at 1 % THD | - | - | 27.9 mV | 270 mV | - |
| DR at 1 % THD | - | - | 43.2 dB | 56.3 dB | - |
| FOM P/(N f0 DR) | - | - | 262 fJ | 22.7 fJ | 78 fJ anchor |
| tuning, half and twice the bias | 0.856 MHz .. 2.04 MHz | 1.08 MHz .. 2.56 MHz | 1.39 MHz .. 3.36 MHz | 1.4 MHz .. 3.35 MHz | <= 1.6 MHz, >= 3 MHz |
| bias for 1.6 / 3.0 MHz | 1.33 / 3.88 x | 0.92 / 2.62 x | 0.62 / 1.66 x | 0.61 / 1.66 x | - |
| Monte Carlo sigma f0 / Q (ss_1v08, predicted) | 3.1 % / 7.4 % | 3.2 % / 20 % | 4.1 % / 18 % | 2.4 % / 6.2 % | - |
| predicted yield: trimmed / untrimmed reading | 0 / 0 | 0 / 0 | 1 / 0.113 | 1 / 0.0371 | >= 0.95 |

From run/m1_<filter>/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt, the Monte Carlo lines from design/ss_1v08/design.txt (`make milestone`).

Supply current, branch by branch: each cell draws what its benches measured (23.1 uA at the nominal bias, 3.85 uA at 0.125 of it); by its mirror ratios that is 40 iref (the reference, the PMOS reference, the two cascode biases, and per half the input diodes, the core and the output mirror: flow/hand.tcl, docs/hand_sizing.md), the measured core running about 15 % above its ratio. The filter adds one branch: its reference input mirrored to every cell's iref pin (0.5 uA).

The figure of merit is P/(N f0 DR) with P = VDD x supply, N = 2 and DR the amplitude ratio of the 1 % THD output (rms) to the integrated output noise, as for the anchors: an 18th-order 3 MHz Bluetooth gm-C IF filter, 6 mW at 58 dB, about 140 fJ; a 5th-order 1 MHz polyphase filter, 1 mW at 68 dB (simulated), about 78 fJ. At 240 uW and N = 2, 78 fJ needs 57 dB.

![|H| of the four filters' models at tt_1v2, for a 50 mV input; the dashed lines are the f0 row's limits](milestone1_response.png)

The plot from run/m1_<filter>/design/tt_1v2/resp.dat (`make milestone`).

## Sensitivities at tt_1v2

S = (dX/X)/(dp/p) of f0 and Q on the model, each element moved by 1 %: each cell's G, each drawn cap, the cells' output conductance (A0 = G/gout, so S to A0 is minus that to gout), their excess phase, their input conductance.

**A (series RLC)**: G_L1 +0.50 / +0.33; G_L2 +0.50 / +0.33; G_C1 -0.27 / -0.48; G_C2 +0.28 / +0.52; G_C4 +0.28 / +0.52; G_C3 -0.27 / -0.48; G_R1 -0.03 / +0.28; C_CL -0.49 / -0.28; C_CC -0.19 / -0.18; A0 +0.00 / -0.10; phase -0.00 / +0.20; gin +0.00 / -0.71.

**B (FDNC)**: G_R1 -0.39 / -2.56; G_F1 +0.48 / +0.05; G_F2 +0.48 / +0.05; G_F3 +0.48 / +0.05; G_L1 -0.03 / +1.88; G_L2 -0.03 / +1.88; C_C1 -0.47 / +0.00; C_C2 -0.31 / +0.38; C_CL +0.01 / -1.23; A0 -0.00 / -0.10; phase -0.00 / +0.48; gin -0.00 / -0.74.

**C (FDNR)**: G_F1 -0.47 / -2.89; G_F2 +0.50 / +1.48; G_F4 +0.50 / +1.48; G_F5 +0.50 / +1.48; G_F3 -0.47 / -2.89; G_R1 +0.45 / +2.08; C_C1 -0.48 / -1.34; C_C2 -0.37 / -0.82; C_Cp -0.11 / +1.14; A0 -0.00 / -0.01; phase -0.00 / +0.47; gin -0.02 / -0.08.

**baseline (biquad)**: G_Gi +0.00 / -0.00; G_Gq +0.02 / -1.11; G_G1 +0.49 / +0.97; G_G2 +0.49 / +0.97; C_C1 -0.35 / +0.25; C_C2 -0.44 / -0.76; A0 +0.00 / -0.04; phase +0.01 / +0.48; gin +0.00 / -0.30.

From run/m1_<filter>/design/tt_1v2/sens.txt (`make milestone`).

The ideal sensitivities are +-1/2 for f0 to every G and C of a two-integrator loop and 0 or +-1 for Q; the parasitics spread them. The excess phase raises Q (the phase of a two-integrator loop takes from its damping): that is why the trimmed Q ratios sit below their ideal values.

## f0 over the corners at the nominal bias, and the bias that brings it back

f0 of the model at each corner with the drawn caps (MIM at the kit's corner) and the corner's measured cells; the bias multiple that brings it back to 2.2 MHz (G from the corner's measured G-against-bias table), Q there, and the supply at that bias. Inside the tuning range: the multiple lies between the ones that put the typical filter at 1.6 MHz and 3 MHz.

| filter | corner | f0 at nominal bias | vs 2.2 MHz | Q | bias to 2.2 MHz | Q there | inside the tuning range | supply there |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| A | tt_1v2 | 1.343 MHz | -38.9% | 2.92 | 2.28x | 5.25 | yes | 370 uA |
| A | tt_1v08 | 1.241 MHz | -43.6% | 2.66 | 2.57x | 5.25 | yes | 379 uA |
| A | ss_1v2 | 1.188 MHz | -46.0% | 2.7 | 2.81x | 5.44 | yes | 426 uA |
| A | ss_1v08 | 1.088 MHz | -50.5% | 2.42 | 3.28x | 5.36 | yes | 449 uA |
| A | ff_1v2 | 1.505 MHz | -31.6% | 3.17 | 1.87x | 5.19 | yes | 317 uA |
| A | ff_1v08 | 1.398 MHz | -36.5% | 2.89 | 2.09x | 5.16 | yes | 325 uA |
| B | tt_1v2 | 1.688 MHz | -23.3% | 5.42 | 1.55x | 8.2 | yes | 215 uA |
| B | tt_1v08 | 1.558 MHz | -29.2% | 4.87 | 1.75x | 8.29 | yes | 222 uA |
| B | ss_1v2 | 1.488 MHz | -32.4% | 4.82 | 1.91x | 8.39 | yes | 248 uA |
| B | ss_1v08 | 1.363 MHz | -38.1% | 4.27 | 2.22x | 8.38 | yes | 260 uA |
| B | ff_1v2 | 1.896 MHz | -13.8% | 6.34 | 1.27x | 8.31 | yes | 185 uA |
| B | ff_1v08 | 1.761 MHz | -20.0% | 5.62 | 1.43x | 8.33 | yes | 190 uA |
| C | tt_1v2 | 2.2 MHz | -0.0% | 4 | 1.00x | 4 | yes | 139 uA |
| C | tt_1v08 | 2.028 MHz | -7.8% | 3.88 | 1.14x | 4.06 | yes | 144 uA |
| C | ss_1v2 | 1.927 MHz | -12.4% | 3.67 | 1.24x | 3.91 | yes | 161 uA |
| C | ss_1v08 | 1.761 MHz | -19.9% | 3.56 | 1.42x | 3.97 | yes | 167 uA |
| C | ff_1v2 | 2.491 MHz | +13.2% | 4.56 | 0.83x | 4.19 | yes | 120 uA |
| C | ff_1v08 | 2.31 MHz | +5.0% | 4.39 | 0.93x | 4.25 | yes | 124 uA |
| base | tt_1v2 | 2.2 MHz | -0.0% | 4 | 1.00x | 4 | yes | 54.4 uA |
| base | tt_1v08 | 2.033 MHz | -7.6% | 3.88 | 1.13x | 4.14 | yes | 56.1 uA |
| base | ss_1v2 | 1.937 MHz | -11.9% | 3.63 | 1.23x | 3.98 | yes | 62.6 uA |
| base | ss_1v08 | 1.776 MHz | -19.3% | 3.5 | 1.41x | 4.11 | yes | 64.9 uA |
| base | ff_1v2 | 2.475 MHz | +12.5% | 4.62 | 0.83x | 4.12 | yes | 47.2 uA |
| base | ff_1v08 | 2.3 MHz | +4.6% | 4.44 | 0.93x | 4.25 | yes | 48.6 uA |

From run/m1_<filter>/hand/<corner>/meas.txt, swing/<corner>/meas.txt and design/<corner>/design.txt (`make milestone`).

## The paper's element values beside ours

- Series RLC (Figure 17): L = 0.13 mH, C = 40 pF, R = 2.7 kOhm give f0 = 2.21 MHz and Q = 0.668 (flow/hand.tcl; 200 mV / 79.5 uA at 3 MHz is 0.1335 mH). Ours for Q = 4 with one cell as R: R = 1/G = 23.5 kOhm, L = Q R/w0 = 6.8 mH, C = 1/(Q R w0) = 0.77 pF: the paper's Q = 0.67 needs R = sqrt(L/C)/Q; ours is 6 times the impedance level at 6 times the Q.
- FDNC band-pass (Figure 16a): M = 7.33 (the paper writes pF/s; as Z = s^2 M it is Ohm s^2), |Z| = w0^2 M = 1401 Ohm at 2.2 MHz. Ours: M = R/w0^2 = 1.23e-10 Ohm s^2, |Z(f0)| = R = 23.5 kOhm.
- FDNR band-pass (Figure 16b): D = 3 aF s, |Z| = 1/(w0^2 D) = 1745 Ohm at 2.2 MHz. Ours: D = C1 C2/G = 0.223 aF s, |Z(f0)| = 23.5 kOhm.

The paper's cells run 50 to 200 uA each at +-0.75 V; ours run 23.1 uA each, so our impedance levels are 10 to 20 times higher and our caps a few pF.

The paper's values as the hand sizing computes them: run/hand/hand/tt_1v2/design.txt (`make hand`); ours: run/m1_<filter>/hand/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`).

## The table after this milestone

No binding row was revised.

Every binding row is frozen from here on: tests/cases/frozen/ holds a copy of them, of the corners and of the Monte Carlo settings, and `make selftest` (tests/frozen_table.tcl) fails when one differs.

**The Monte Carlo row's reading.** spec/mc.tsv filter_f0_ref = 2.2e6 Hz and filter_bias = 1: the f0 the window is centred on: the specification's 2.2 MHz (Hz); the reference current of every run, a multiple of the block's nominal: the nominal (no trim exists yet; the f0 bias DAC of the next release will set it, and its issue moves the reading to the code its trim picks). At ss_1v08 the nominal bias puts the baseline's f0 at -19% of 2.2 MHz in the model (run/m1_base/design/ss_1v08/design.txt, `make milestone`), so the binding reading (the untrimmed one above) needs a cell whose f0 holds over supply and process; the trimmed reading is printed beside it.
