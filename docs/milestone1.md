# First milestone: hand analysis of the four filters, and the table fixed

Made by `make milestone-doc` (flow/milestone.tcl, flow/milestone_doc.tcl) from run/; corners run: tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08. The runs read: the full `make`: every corner of spec/corners.tsv, the cell's Monte Carlo with 40 runs. The filters' figures come from run/m1_<filter>/hand/<corner>/meas.txt, swing/<corner>/meas.txt and design/<corner>/design.txt (`make milestone`); the cell's from run/gm/<bench>/<corner>/meas.txt at the nominal bias (`make sim`), run/gm_n/<bench>/<corner>/meas.txt at 0.516129 of it and run/gm_q/<bench>/<corner>/meas.txt at 0.0967742 of it (the baseline's G1, G2 and Gi, Gq, at the block's mirror ratios, blocks/filters.tsv; `make milestone`), its mismatch from run/gm/gm_mc/mc/meas.txt (`make mc`), the bias from run/hand/hand/tt_1v2/design.txt (`make hand`); each section names its own. Every filter is drawn with the measured cell (cells/gm, docs/gm_datasheet.md): its G at 2.2 MHz, its excess phase (one pole), its port capacitances and conductances (gm_port), its input noise, its supply current, and its nonlinearity as a polynomial per output fitted with sign to the harmonics of the 100 mV waveforms of gm_thd. The figures come from a nodal analysis of that model in Tcl (flow/mna.tcl); ngspice runs the same model as a netlist (bench/m1_macro.sp: .ac, .noise, a .tran with the polynomial cells, a kicked .tran for ringing) and `make xcheck` holds every figure against it. The design is made at tt_1v2: ideal element values for f0 = 2.2 MHz and Q = 4 with equal cells, then the caps trimmed on the model with the parasitics (two knobs: all caps, and the Q ratio) until f0 and Q are met there. A filter the model finds oscillating keeps its ideal values. The other corners keep those caps (MIM scaled by the kit's corner) and the nominal bias. The rivals' cells sit at the nominal bias; the baseline's at its block's mirror ratios (0.516129 of the nominal for G1 and G2, 0.0967742 for Gi and Gq), which the block took to keep the cells' headroom at 3.0 MHz at ss 1.08 V (blocks/filter_base/README.md), so the model designs the block as drawn.

## Verdict

**Expected winner: baseline (biquad).** Of the three rivals built from the paper's floating simulators, A (series RLC) and B (FDNC) oscillate as drawn with this cell (A: 2 natural frequencies in the right half plane, near 10.8 MHz; B: 2 natural frequencies in the right half plane, near 6.06 MHz); the kicked .tran of ngspice rings up on the same models. The reasons, from the model:

- **Stability.** The floating C (Figure 4, in rival A) closes a gyrator loop through its cap-less node y: cell 2 integrates y onto C1, cell 4 feeds it back. With only the cells' port capacitance on y its resonance sits near 10.8 MHz, where the cell's excess phase (about -2.87 deg at 2.2 MHz, growing with frequency) gives more negative damping than the output and input conductances give positive: it oscillates. Rival B's FDNC (Figure 5) has no inner loop, yet the whole filter has a pair of natural frequencies on the right near 6.06 MHz at every corner and for every cap ratio tried (its two integrators in cascade between the terminals loop back through the chain's nodes; which loop undamps is left to the simulators' own benches, docs/simulators.md). The FDNR (Figure 6) is a loop of three integrators around its cap-less node y, unstable for any capacitance at y in the paper's own equation (19) (G^3 + s^3 Cy C1 C2 has roots on the right); this cell's port conductances damp it enough (its output conductance of 190 nS and its input conductance of 1.06 uS, 3 % of G, which the paper's Figure 8 has not; with both set to zero the model has a root on the right): rival C is stable at every corner run.
- **Swing.** A series ladder driven by a voltage puts Q times its input across every element but the output one, and the first cell of each floating simulator reads its terminals: the largest cell input at f0 for 50 mV in is A 172 mV (L1), B 314 mV (L2), C 288 mV (F2), base 60.8 mV (Gq). The baseline drives its resonator with a current (Gi), so every node sits near the input's level. With the cell's measured polynomial that gives THD at 50 mV of C 1.87 %, base 0.314 % (the oscillating rivals have none: A formally 0.679 %, B formally 4.57 %).
- **Current and area.** Cells: A 7, B 6, C 6, base 4; supply A 161 uA, B 138 uA, C 138 uA, base 30.6 uA (limit 200 uA). The cell that meets its THD rows is large (eight 300 fF attenuator caps, cascoded mirrors): 0.0163 mm2 a cell as the integ layout draws it, so the area estimate is A 0.123 mm2, B 0.107 mm2, C 0.109 mm2, base 0.067 mm2 against the specification's <= 0.04 mm2 (the table holds 0.04 mm2).
- **Noise.** Output noise over the -3 dB band: A 131 uV, B 252 uV, C 243 uV, base 419 uV. The baseline's damping cell is about a quarter of G, so the resonator turns the other cells' noise currents into voltage at G/Gq times their input noise; its DR at 1 % THD is C 43.4 dB, base 50.3 dB, its figure of merit C 255 fJ, base 25.7 fJ (anchors: 140 fJ and 78 fJ; 57 dB at 240 uW).

From run/m1_<filter>/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`).

Rows no rival is expected to meet at the specification's figure (the same runs):

- **area <= 0.04 mm2 (the specification):** missed by every filter: A 0.123 mm2 (3.07x), B 0.107 mm2 (2.68x), C 0.109 mm2 (2.73x), base 0.067 mm2 (1.67x); the table holds 0.04 mm2.

The Monte Carlo row (f0 within +/-15.0 %, 2 <= Q <= 8, none oscillating, at ss_1v08) is read as the specification writes it: about its 2.2 MHz (spec/mc.tsv filter_f0_ref = 2.2e6 Hz), every run at the block's nominal reference current (filter_bias = 1); the reading at a per-die trimmed bias is printed beside it. See 'The table' below.

## The cell model (measured)

Nominal bias (n, iref 0.5 uA; the rivals' cells), 0.516129 of it (n', the baseline's G1 and G2, block gm_n) and 0.0967742 of it (q: the baseline's input and damping cells, block gm_q). The polynomial is I = G (v + a2 v^2 + a3 v^3) into outp (and -In the same with its own a2, a3); its THD at 50 and 200 mV beside the measured curve shows the fit.

| corner | cell | G | excess phase | pole fp | C+ / G+ | Cout / Gout | vn (2.2 MHz) | idd | a2 | a3 | THD 50 mV fit / meas | THD 200 mV fit / meas |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | n | 40.9 uS | -2.87 deg | 43.9 MHz | 425 fF / 1.06 uS | 29.5 fF / 190 nS | 74.4 nV/rtHz | 23 uA | 0.0742 | 0.577 | 0.189 / 0.209 % | 0.94 / 1.04 % |
| tt_1v2 | n' | 25.3 uS | -3.73 deg | 33.8 MHz | 417 fF / 0.695 uS | 28.8 fF / 103 nS | 90.1 nV/rtHz | 12.4 uA | 0.113 | 1.07 | 0.29 / 0.344 % | 1.56 / 1.75 % |
| tt_1v2 | q | 6.35 uS | -11.8 deg | 10.5 MHz | 395 fF / 0.312 uS | 30.3 fF / 10.5 nS | 168 nV/rtHz | 2.62 uA | 0.484 | 1.52 | 1.21 / 1.47 % | 5.07 / 6.21 % |
| tt_1v08 | n | 38.9 uS | -2.97 deg | 42.4 MHz | 426 fF / 1.11 uS | 30.2 fF / 194 nS | 76 nV/rtHz | 21.8 uA | 0.0759 | 0.592 | 0.193 / 0.216 % | 0.963 / 1.07 % |
| tt_1v08 | n' | 23.9 uS | -3.9 deg | 32.3 MHz | 417 fF / 0.715 uS | 29.2 fF / 104 nS | 92.5 nV/rtHz | 11.8 uA | 0.116 | 1.13 | 0.299 / 0.358 % | 1.62 / 1.83 % |
| tt_1v08 | q | 5.91 uS | -12.6 deg | 9.87 MHz | 396 fF / 0.318 uS | 30.7 fF / 11.6 nS | 174 nV/rtHz | 2.47 uA | 0.514 | 1.55 | 1.29 / 1.54 % | 5.37 / 6.49 % |
| ss_1v2 | n | 41.3 uS | -2.77 deg | 45.5 MHz | 457 fF / 1.09 uS | 30.2 fF / 200 nS | 73.7 nV/rtHz | 22.7 uA | 0.0753 | 0.66 | 0.193 / 0.208 % | 1 / 1.07 % |
| ss_1v2 | n' | 25.6 uS | -3.63 deg | 34.7 MHz | 448 fF / 0.704 uS | 29.3 fF / 110 nS | 89.2 nV/rtHz | 12.4 uA | 0.113 | 1.22 | 0.293 / 0.336 % | 1.67 / 1.8 % |
| ss_1v2 | q | 6.52 uS | -11.4 deg | 10.9 MHz | 427 fF / 0.316 uS | 30.9 fF / 12.4 nS | 165 nV/rtHz | 2.63 uA | 0.46 | 1.83 | 1.16 / 1.38 % | 4.95 / 6.05 % |
| ss_1v08 | n | 39 uS | -2.88 deg | 43.8 MHz | 458 fF / 1.22 uS | 31.4 fF / 202 nS | 75.5 nV/rtHz | 21.5 uA | 0.0783 | 0.597 | 0.199 / 0.218 % | 0.984 / 1.06 % |
| ss_1v08 | n' | 24.1 uS | -3.81 deg | 33 MHz | 449 fF / 0.73 uS | 30 fF / 110 nS | 91.7 nV/rtHz | 11.6 uA | 0.116 | 1.26 | 0.302 / 0.35 % | 1.72 / 1.86 % |
| ss_1v08 | q | 6.05 uS | -12.2 deg | 10.2 MHz | 428 fF / 0.321 uS | 31.4 fF / 13.6 nS | 171 nV/rtHz | 2.47 uA | 0.491 | 1.86 | 1.23 / 1.45 % | 5.25 / 6.36 % |
| ff_1v2 | n | 40 uS | -3.08 deg | 40.9 MHz | 394 fF / 1.03 uS | 28.8 fF / 173 nS | 75.6 nV/rtHz | 22.7 uA | 0.0719 | 0.466 | 0.182 / 0.211 % | 0.857 / 1.01 % |
| ff_1v2 | n' | 24.5 uS | -3.95 deg | 31.9 MHz | 385 fF / 0.691 uS | 28.1 fF / 89.9 nS | 91.7 nV/rtHz | 12.2 uA | 0.112 | 0.888 | 0.285 / 0.36 % | 1.43 / 1.73 % |
| ff_1v2 | q | 6.17 uS | -12.3 deg | 10.1 MHz | 363 fF / 0.311 uS | 29.6 fF / 7.58 nS | 171 nV/rtHz | 2.62 uA | 0.511 | 1.12 | 1.28 / 1.59 % | 5.23 / 6.43 % |
| ff_1v08 | n | 38 uS | -3.18 deg | 39.6 MHz | 395 fF / 1.08 uS | 29.3 fF / 177 nS | 77.2 nV/rtHz | 21.6 uA | 0.0737 | 0.494 | 0.187 / 0.218 % | 0.888 / 1.05 % |
| ff_1v08 | n' | 23.2 uS | -4.12 deg | 30.5 MHz | 385 fF / 0.711 uS | 28.5 fF / 91.8 nS | 94.1 nV/rtHz | 11.6 uA | 0.115 | 0.944 | 0.294 / 0.374 % | 1.49 / 1.8 % |
| ff_1v08 | q | 5.75 uS | -13.1 deg | 9.47 MHz | 364 fF / 0.317 uS | 30 fF / 8.44 nS | 177 nV/rtHz | 2.47 uA | 0.543 | 1.15 | 1.36 / 1.66 % | 5.55 / 6.71 % |

From run/gm/<bench>/<corner>/meas.txt (n; `make sim`), run/gm_n/<bench>/<corner>/meas.txt (n') and run/gm_q/<bench>/<corner>/meas.txt (q; both `make milestone`): G, the supply and the THD curve from gm_tune and gm_thd, the excess phase from gm_ac, the ports from gm_port, the noise from gm_noise; the polynomial fitted here to gm_thd's harmonics.

The input conductance (a quarter of the input susceptance at 2.2 MHz) is a loss the paper's parasitic model (its Figure 8) does not have; at every node where a cell reads, it damps. A cell at 0.0967742 of the bias has G/6.5, 7 times the THD at 50 mV and -11.8 deg of phase: low-bias cells serve only where the resonator filters their harmonics (the baseline's Gi and Gq).

## The four filters at tt_1v2

### A: series RLC of floating L, C and R simulators

```
  in o--[ L: gL1 -> C_L -> gL2 ]--o n1 --[ C: gC1 -> y <-gC4- C_C <- gC2; gC3 ]--o out
                                                                               |
                                                                    [ R: gR1 ]-+-- vcm
  (output across R; every cell at the nominal bias; Q from C_L/C_C = Q^2)
```

Transfer function: `V(out)/V(in) = (s R/L) / (s^2 + s R/L + 1/(L C)),  w0 = 1/sqrt(L C) = G/sqrt(C_L C_C),  Q = sqrt(L/C)/R = sqrt(C_L/C_C)`.

Element values (C0 = G/(2 pi f0) = 2.96 pF, G = 40.9 uS, every cell at iref 0.5 uA):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| L | `C_L/G^2` | 0.007068 H | 0.007068 H |
| C | `C_C (G1 G3/(G2 G4) = 1)` | 7.405e-13 F | 7.405e-13 F |
| R | `1/G` | 2.443e+04 Ohm | 2.443e+04 Ohm |

Caps drawn: CL 11.8 pF, CC 0.74 pF (knobs kf 1.000, kq 4.000). Model response at tt_1v2: f0 1.292 MHz, Q 3.34, peak gain 0.72, -3 dB band 1.112 MHz to 1.499 MHz; oscillates (2 poles right, 10.8 MHz). Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| L1 (n) | 172 mV | 105 mV | 141 mV | 0.86 % |
| L2 (n) | 70.6 mV | 50.1 mV | 49.9 mV | 0.3 % |
| C1 (n) | 154 mV | 128 mV | 93.2 mV | 0.76 % |
| C2 (n) | 38.5 mV | 27.2 mV | 27.3 mV | 0.16 % |
| C4 (n) | 161 mV | 132 mV | 98.8 mV | 0.8 % |
| C3 (n) | 38.5 mV | 27.2 mV | 27.3 mV | 0.16 % |
| R1 (n) | 36 mV | 25.4 mV | 25.4 mV | 0.15 % |
| CL | 70.6 mV | 50.1 mV | 49.9 mV | - |
| CC | 161 mV | 132 mV | 98.8 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): none (the filter oscillates; formally 0.679 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays).

From run/m1_A/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

### B: band-pass around a floating FDNC (the series RLC scaled by s: R -> L, L -> FDNC, C -> R)

```
  in o--[ R: gR1 ]--o n1 --[ FDNC: gF1 -> C1 -> gF2 -> C2 -> gF3 ]--o out --[ L: gL1 -> C_L -> gL2 ]-- vcm
  (output across the grounded L; C1 = Q C0 keeps x1 at the input's level, C1 C2 = C0^2)
```

Transfer function: `V(out)/V(in) = s L/(s^2 M + s L + R) = (s L/M)/(s^2 + s L/M + R/M),  w0 = sqrt(R/M) = G/sqrt(C1 C2),  Q = sqrt(R M)/L = sqrt(C1 C2)/C_L`.

Element values (C0 = G/(2 pi f0) = 2.96 pF, G = 40.9 uS, every cell at iref 0.5 uA):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| R | `1/G` | 2.443e+04 Ohm | 2.443e+04 Ohm |
| M | `C1 C2/G^3` | 1.278e-10 Ohm s2 | 1.278e-10 Ohm s2 |
| L | `C_L/G^2` | 0.0004418 H | 0.0004418 H |

Caps drawn: C1 11.8 pF, C2 0.74 pF, CL 0.74 pF (knobs kf 1.000, kq 4.000). Model response at tt_1v2: f0 1.644 MHz, Q 6.13, peak gain 1.91, -3 dB band 1.517 MHz to 1.785 MHz; oscillates (2 poles right, 6.06 MHz). Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| R1 (n) | 261 mV | 204 mV | 167 mV | 1.5 % |
| F1 (n) | 276 mV | 182 mV | 209 mV | 1.7 % |
| F2 (n) | 88.8 mV | 63.5 mV | 61.9 mV | 0.39 % |
| F3 (n) | 293 mV | 227 mV | 188 mV | 1.8 % |
| L1 (n) | 95.3 mV | 67.4 mV | 67.4 mV | 0.42 % |
| L2 (n) | 314 mV | 241 mV | 205 mV | 2 % |
| C1 | 88.8 mV | 63.5 mV | 61.9 mV | - |
| C2 | 293 mV | 227 mV | 188 mV | - |
| CL | 314 mV | 241 mV | 205 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): none (the filter oscillates; formally 4.57 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays).

From run/m1_B/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

### C: band-pass around a floating FDNR (the series RLC scaled by 1/s: R -> C', L -> R, C -> FDNR)

```
  in o--[ FDNR: gF1 -> y -> gF2 -> C1 -> gF4 -> C2 -> gF5 -> y; gF3 ]--o n1 --[ R: gR1 ]--o out --|| C' -- vcm
  (output across the grounded MIM cap C'; y has no cap of its own: a loop of three integrators)
```

Transfer function: `V(out)/V(in) = (s/(R C'))/(s^2 + s/(R C') + 1/(R D)),  w0 = 1/sqrt(R D) = G/sqrt(C1 C2),  Q = w0 R C' = C'/C0`.

Element values (C0 = G/(2 pi f0) = 2.96 pF, G = 40.9 uS, every cell at iref 0.5 uA):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| D | `C1 C2/G` | 2.143e-19 F s | 1.92e-19 F s |
| R | `1/G` | 2.443e+04 Ohm | 2.443e+04 Ohm |
| C | `C'` | 1.185e-11 F | 7.538e-12 F |

Caps drawn: C1 7.54 pF, C2 1.04 pF, Cp 7.54 pF (knobs kf 0.947, kq 2.688). Model response at tt_1v2: f0 2.2 MHz, Q 4, peak gain 1.78, -3 dB band 1.945 MHz to 2.495 MHz; stable. Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| F1 (n) | 219 mV | 166 mV | 151 mV | 1.2 % |
| F2 (n) | 288 mV | 179 mV | 232 mV | 1.8 % |
| F4 (n) | 107 mV | 75 mV | 75.8 mV | 0.48 % |
| F5 (n) | 210 mV | 167 mV | 132 mV | 1.1 % |
| F3 (n) | 288 mV | 179 mV | 232 mV | 1.8 % |
| R1 (n) | 241 mV | 151 mV | 193 mV | 1.4 % |
| C1 | 107 mV | 75 mV | 75.8 mV | - |
| C2 | 210 mV | 167 mV | 132 mV | - |
| Cp | 89.2 mV | 63.1 mV | 63.1 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): **1.87 %** (HD2 1.7 %, HD3 0.78 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays): this filter would need k = 1.75 to meet 1 %, 4.9 dB more input-referred noise.

From run/m1_C/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

### baseline: two-integrator gm-C biquad

```
  in o--[ Gi ]--> v1 ==+== C1 -- vcm        v1 --[ G1 ]--> v2 ==+== C2 -- vcm
                 [ Gq ]-+ (v1 to v1: damping)   v2 --[ G2 ]--> v1 (inverting)
  (band-pass at v1; G1, G2 and Gi = Gq at the block's mirror ratios, blocks/filters.tsv: Q from G/Gq and C1/C2)
```

Transfer function: `V(v1)/V(in) = (s Gi/C1)/(s^2 + s Gq/C1 + G^2/(C1 C2)),  w0 = G/sqrt(C1 C2),  Q = (G/Gq) sqrt(C1/C2),  gain at f0 = Gi/Gq = 1`.

Element values (C0 = G/(2 pi f0) = 1.83 pF, G = 25.3 uS, every cell at iref 0.258 uA, 2 cells at 0.0967742 of it (G 6.35 uS)):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| C1 | `C0 Q Gq/G` | 1.136e-12 F | 6.468e-13 F |
| C2 | `C0 G/(Q Gq)` | 2.954e-12 F | 1.855e-12 F |

Caps drawn: C1 0.647 pF, C2 1.85 pF (knobs kf 0.598, kq 0.591). Model response at tt_1v2: f0 2.2 MHz, Q 4, peak gain 1.22, -3 dB band 1.94 MHz to 2.49 MHz; stable. Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| Gi (q) | 50 mV | 50 mV | 50 mV | 1.5 % |
| Gq (q) | 60.8 mV | 43 mV | 43 mV | 1.8 % |
| G1 (n) | 60.8 mV | 43 mV | 43 mV | 0.26 % |
| G2 (n) | 48.3 mV | 38.7 mV | 30.2 mV | 0.2 % |
| C1 | 60.8 mV | 43 mV | 43 mV | - |
| C2 | 48.3 mV | 38.7 mV | 30.2 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): **0.314 %** (HD2 0.31 %, HD3 0.0067 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays).

From run/m1_base/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

## Side by side at tt_1v2

| figure | A (series RLC) | B (FDNC) | C (FDNR) | baseline (biquad) | table limit |
| --- | --- | --- | --- | --- | --- |
| cells (n / q) | 7 / 0 | 6 / 0 | 6 / 0 | 2 / 2 | - |
| supply current | 161 uA | 138 uA | 138 uA | 30.6 uA | 200 uA |
| MIM area | 0.00838 mm2 | 0.00887 mm2 | 0.0107 mm2 | 0.00166 mm2 | - |
| area estimate | 0.123 mm2 | 0.107 mm2 | 0.109 mm2 | 0.067 mm2 | 0.04 mm2 |
| f0 (model) | 1.292 MHz | 1.644 MHz | 2.2 MHz | 2.2 MHz | 1.98 MHz .. 2.42 MHz |
| Q (model) | 3.34 | 6.13 | 4 | 4 | 3.2 .. 4.8 |
| stability | oscillates (2 poles right, 10.8 MHz) | oscillates (2 poles right, 6.06 MHz) | stable | stable | none oscillating |
| largest cell swing at f0 | 172 mV (L1) | 314 mV (L2) | 288 mV (F2) | 60.8 mV (Gq) | - |
| THD at 50 mV, f0 | - | - | 1.87 % | 0.314 % | 1 % |
| output noise, -3 dB band | 131 uV | 252 uV | 243 uV | 419 uV | stretch |
| input at 1 % THD | - | - | 28.5 mV | 159 mV | - |
| DR at 1 % THD | - | - | 43.4 dB | 50.3 dB | - |
| FOM P/(N f0 DR) | - | - | 255 fJ | 25.7 fJ | 78 fJ anchor |
| tuning, half and twice the bias | 0.781 MHz .. 2.06 MHz | 0.992 MHz .. 2.62 MHz | 1.31 MHz .. 3.53 MHz | 1.27 MHz .. 3.65 MHz | <= 1.6 MHz, >= 3 MHz |
| bias for 1.6 / 3.0 MHz | 1.37 / 3.57 x | 0.96 / 2.46 x | 0.65 / 1.56 x | 0.67 / 1.52 x | - |
| Monte Carlo sigma f0 / Q (ss_1v08, predicted) | 2.3 % / 5.9 % | 2.4 % / 17 % | 3.1 % / 15 % | 1.8 % / 5.2 % | - |
| predicted yield: trimmed / untrimmed reading | 0 / 0 | 0 / 0 | 1 / 0.672 | 1 / 0.888 | >= 0.95 |

From run/m1_<filter>/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt, the Monte Carlo lines from design/ss_1v08/design.txt (`make milestone`).

Supply current, branch by branch: each cell draws what its benches measured (23 uA at the nominal bias, 12.4 uA at 0.516129 of it, 2.62 uA at 0.0967742 of it); by its mirror ratios that is 40 iref (the reference, the PMOS reference, the two cascode biases, and per half the input diodes, the core and the output mirror: flow/hand.tcl, docs/hand_sizing.md), the measured core running about 15 % above its ratio. The filter adds one branch: its reference input mirrored to every cell's iref pin (0.5 uA).

The figure of merit is P/(N f0 DR) with P = VDD x supply, N = 2 and DR the amplitude ratio of the 1 % THD output (rms) to the integrated output noise, as for the anchors: an 18th-order 3 MHz Bluetooth gm-C IF filter, 6 mW at 58 dB, about 140 fJ; a 5th-order 1 MHz polyphase filter, 1 mW at 68 dB (simulated), about 78 fJ. At 240 uW and N = 2, 78 fJ needs 57 dB.

![|H| of the four filters' models at tt_1v2, for a 50 mV input; the dashed lines are the f0 row's limits](milestone1_response.png)

The plot from run/m1_<filter>/design/tt_1v2/resp.dat (`make milestone`).

## Sensitivities at tt_1v2

S = (dX/X)/(dp/p) of f0 and Q on the model, each element moved by 1 %: each cell's G, each drawn cap, the cells' output conductance (A0 = G/gout, so S to A0 is minus that to gout), their excess phase, their input conductance.

**A (series RLC)**: G_L1 +0.50 / +0.28; G_L2 +0.50 / +0.28; G_C1 -0.26 / -0.55; G_C2 +0.27 / +0.58; G_C4 +0.27 / +0.58; G_C3 -0.26 / -0.55; G_R1 -0.03 / +0.32; C_CL -0.49 / -0.24; C_CC -0.17 / -0.22; A0 +0.00 / -0.12; phase -0.00 / +0.20; gin +0.00 / -0.64.

**B (FDNC)**: G_R1 -0.39 / -2.96; G_F1 +0.48 / -0.04; G_F2 +0.48 / -0.04; G_F3 +0.48 / -0.04; G_L1 -0.03 / +2.20; G_L2 -0.03 / +2.20; C_C1 -0.46 / +0.09; C_C2 -0.30 / +0.39; C_CL +0.01 / -1.37; A0 -0.00 / -0.12; phase -0.00 / +0.47; gin -0.00 / -0.68.

**C (FDNR)**: G_F1 -0.48 / -3.29; G_F2 +0.51 / +1.59; G_F4 +0.51 / +1.59; G_F5 +0.51 / +1.59; G_F3 -0.48 / -3.29; G_R1 +0.45 / +2.50; C_C1 -0.48 / -1.44; C_C2 -0.36 / -0.93; C_Cp -0.13 / +1.16; A0 -0.00 / -0.01; phase +0.00 / +0.41; gin -0.02 / -0.04.

**baseline (biquad)**: G_Gi -0.00 / -0.00; G_Gq +0.04 / -1.20; G_G1 +0.49 / +1.06; G_G2 +0.49 / +1.06; C_C1 -0.22 / +0.15; C_C2 -0.40 / -0.78; A0 +0.00 / -0.04; phase +0.02 / +0.61; gin +0.00 / -0.28.

From run/m1_<filter>/design/tt_1v2/sens.txt (`make milestone`).

The ideal sensitivities are +-1/2 for f0 to every G and C of a two-integrator loop and 0 or +-1 for Q; the parasitics spread them. The excess phase raises Q (the phase of a two-integrator loop takes from its damping): that is why the trimmed Q ratios sit below their ideal values.

## f0 over the corners at the nominal bias, and the bias that brings it back

f0 of the model at each corner with the drawn caps (MIM at the kit's corner) and the corner's measured cells; the bias multiple that brings it back to 2.2 MHz (G from the corner's measured G-against-bias table), Q there, and the supply at that bias. Inside the tuning range: the multiple lies between the ones that put the typical filter at 1.6 MHz and 3 MHz.

| filter | corner | f0 at nominal bias | vs 2.2 MHz | Q | bias to 2.2 MHz | Q there | inside the tuning range | supply there |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| A | tt_1v2 | 1.292 MHz | -41.3% | 3.34 | 2.22x | 6.11 | yes | 357 uA |
| A | tt_1v08 | 1.226 MHz | -44.3% | 3.09 | 2.38x | 6.02 | yes | 364 uA |
| A | ss_1v2 | 1.195 MHz | -45.7% | 3.17 | 2.52x | 6.14 | yes | 402 uA |
| A | ss_1v08 | 1.129 MHz | -48.7% | 2.83 | 2.81x | 5.85 | yes | 423 uA |
| A | ff_1v2 | 1.385 MHz | -37.0% | 3.5 | 1.97x | 6.16 | yes | 315 uA |
| A | ff_1v08 | 1.317 MHz | -40.1% | 3.25 | 2.11x | 6.08 | yes | 320 uA |
| B | tt_1v2 | 1.644 MHz | -25.3% | 6.13 | 1.53x | 9.56 | yes | 212 uA |
| B | tt_1v08 | 1.56 MHz | -29.1% | 5.63 | 1.65x | 9.5 | yes | 216 uA |
| B | ss_1v2 | 1.517 MHz | -31.0% | 5.63 | 1.74x | 9.47 | yes | 238 uA |
| B | ss_1v08 | 1.433 MHz | -34.9% | 5 | 1.91x | 9.07 | yes | 247 uA |
| B | ff_1v2 | 1.768 MHz | -19.6% | 6.78 | 1.37x | 9.93 | yes | 188 uA |
| B | ff_1v08 | 1.681 MHz | -23.6% | 6.21 | 1.47x | 9.89 | yes | 191 uA |
| C | tt_1v2 | 2.2 MHz | -0.0% | 4 | 1.00x | 4 | yes | 138 uA |
| C | tt_1v08 | 2.085 MHz | -5.2% | 3.96 | 1.08x | 4.06 | yes | 141 uA |
| C | ss_1v2 | 2.016 MHz | -8.3% | 3.74 | 1.13x | 3.87 | yes | 155 uA |
| C | ss_1v08 | 1.901 MHz | -13.6% | 3.69 | 1.23x | 3.93 | yes | 159 uA |
| C | ff_1v2 | 2.384 MHz | +8.4% | 4.42 | 0.90x | 4.23 | yes | 123 uA |
| C | ff_1v08 | 2.264 MHz | +2.9% | 4.37 | 0.96x | 4.3 | yes | 125 uA |
| base | tt_1v2 | 2.2 MHz | -0.0% | 4 | 1.00x | 4 | yes | 30.6 uA |
| base | tt_1v08 | 2.073 MHz | -5.8% | 3.92 | 1.08x | 4.15 | yes | 31.3 uA |
| base | ss_1v2 | 2.042 MHz | -7.2% | 3.69 | 1.10x | 3.92 | yes | 33.7 uA |
| base | ss_1v08 | 1.918 MHz | -12.8% | 3.62 | 1.20x | 4.07 | yes | 34.4 uA |
| base | ff_1v2 | 2.344 MHz | +6.5% | 4.33 | 0.92x | 4.05 | yes | 27.9 uA |
| base | ff_1v08 | 2.213 MHz | +0.6% | 4.24 | 0.99x | 4.21 | yes | 28.5 uA |

From run/m1_<filter>/hand/<corner>/meas.txt, swing/<corner>/meas.txt and design/<corner>/design.txt (`make milestone`).

## The paper's element values beside ours

- Series RLC (Figure 17): L = 0.13 mH, C = 40 pF, R = 2.7 kOhm give f0 = 2.21 MHz and Q = 0.668 (flow/hand.tcl; 200 mV / 79.5 uA at 3 MHz is 0.1335 mH). Ours for Q = 4 with one cell as R: R = 1/G = 24.4 kOhm, L = Q R/w0 = 7.07 mH, C = 1/(Q R w0) = 0.74 pF: the paper's Q = 0.67 needs R = sqrt(L/C)/Q; ours is 6 times the impedance level at 6 times the Q.
- FDNC band-pass (Figure 16a): M = 7.33 (the paper writes pF/s; as Z = s^2 M it is Ohm s^2), |Z| = w0^2 M = 1401 Ohm at 2.2 MHz. Ours: M = R/w0^2 = 1.28e-10 Ohm s^2, |Z(f0)| = R = 24.4 kOhm.
- FDNR band-pass (Figure 16b): D = 3 aF s, |Z| = 1/(w0^2 D) = 1745 Ohm at 2.2 MHz. Ours: D = C1 C2/G = 0.214 aF s, |Z(f0)| = 24.4 kOhm.

The paper's cells run 50 to 200 uA each at +-0.75 V; ours run 23 uA each, so our impedance levels are 10 to 20 times higher and our caps a few pF.

The paper's values as the hand sizing computes them: run/hand/hand/tt_1v2/design.txt (`make hand`); ours: run/m1_<filter>/hand/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`).

## The table after this milestone

No binding row was revised.

Every binding row is frozen from here on: tests/cases/frozen/ holds a copy of them, of the corners and of the Monte Carlo settings, and `make selftest` (tests/frozen_table.tcl) fails when one differs.

**The Monte Carlo row's reading.** spec/mc.tsv filter_f0_ref = 2.2e6 Hz and filter_bias = 1: the f0 the window is centred on: the specification's 2.2 MHz (Hz); the reference current of every run, a multiple of the block's nominal: the nominal (no trim exists yet; the f0 bias DAC of the next release will set it, and its issue moves the reading to the code its trim picks). At ss_1v08 the nominal bias puts the baseline's f0 at -13% of 2.2 MHz in the model (run/m1_base/design/ss_1v08/design.txt, `make milestone`), so the binding reading (the untrimmed one above) needs a cell whose f0 holds over supply and process; the trimmed reading is printed beside it.
