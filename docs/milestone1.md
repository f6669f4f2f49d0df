# First milestone: hand analysis of the four filters, and the table fixed

Made by `make milestone-doc` (flow/milestone.tcl, flow/milestone_doc.tcl) from run/; corners run: tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08. The runs read: the full `make`: every corner of spec/corners.tsv, the cell's Monte Carlo with 40 runs. The filters' figures come from run/m1_<filter>/hand/<corner>/meas.txt, swing/<corner>/meas.txt and design/<corner>/design.txt (`make milestone`); the cell's from run/gm/<bench>/<corner>/meas.txt at the nominal bias (`make sim`), run/gm_n/<bench>/<corner>/meas.txt at 0.516129 of it and run/gm_q/<bench>/<corner>/meas.txt at 0.0967742 of it (the baseline's G1, G2 and Gi, Gq, at the block's mirror ratios, blocks/filters.tsv; `make milestone`), its mismatch from run/gm/gm_mc/mc/meas.txt (`make mc`), the bias from run/hand/hand/tt_1v2/design.txt (`make hand`); each section names its own. Every filter is drawn with the measured cell (cells/gm, docs/gm_datasheet.md): its G at 2.2 MHz, its excess phase (one pole), its port capacitances and conductances (gm_port), its input noise, its supply current, and its nonlinearity as a polynomial per output fitted with sign to the harmonics of the 100 mV waveforms of gm_thd. The figures come from a nodal analysis of that model in Tcl (flow/mna.tcl); ngspice runs the same model as a netlist (bench/m1_macro.sp: .ac, .noise, a .tran with the polynomial cells, a kicked .tran for ringing) and `make xcheck` holds every figure against it. The design is made at tt_1v2: ideal element values for f0 = 2.2 MHz and Q = 4 with equal cells, then the caps trimmed on the model with the parasitics (two knobs: all caps, and the Q ratio) until f0 and Q are met there. A filter the model finds oscillating keeps its ideal values. The other corners keep those caps (MIM scaled by the kit's corner) and the nominal bias. The rivals' cells sit at the nominal bias; the baseline's at its block's mirror ratios (0.516129 of the nominal for G1 and G2, 0.0967742 for Gi and Gq), which the block took to keep the cells' headroom at 3.0 MHz at ss 1.08 V (blocks/filter_base/README.md), so the model designs the block as drawn.

## Verdict

**Expected winner: baseline (biquad).** Of the three rivals built from the paper's floating simulators, A (series RLC) and B (FDNC) oscillate as drawn with this cell (A: 2 natural frequencies in the right half plane, near 11.2 MHz; B: 2 natural frequencies in the right half plane, near 6.27 MHz); the kicked .tran of ngspice rings up on the same models. The reasons, from the model:

- **Stability.** The floating C (Figure 4, in rival A) closes a gyrator loop through its cap-less node y: cell 2 integrates y onto C1, cell 4 feeds it back. With only the cells' port capacitance on y its resonance sits near 11.2 MHz, where the cell's excess phase (about -3.39 deg at 2.2 MHz, growing with frequency) gives more negative damping than the output and input conductances give positive: it oscillates. Rival B's FDNC (Figure 5) has no inner loop, yet the whole filter has a pair of natural frequencies on the right near 6.27 MHz at every corner and for every cap ratio tried (its two integrators in cascade between the terminals loop back through the chain's nodes; which loop undamps is left to the simulators' own benches, docs/simulators.md). The FDNR (Figure 6) is a loop of three integrators around its cap-less node y, unstable for any capacitance at y in the paper's own equation (19) (G^3 + s^3 Cy C1 C2 has roots on the right); this cell's port conductances damp it enough (its output conductance of 189 nS and its input conductance of 1.34 uS, 3 % of G, which the paper's Figure 8 has not; with both set to zero the model has a root on the right): rival C is stable at every corner run.
- **Swing.** A series ladder driven by a voltage puts Q times its input across every element but the output one, and the first cell of each floating simulator reads its terminals: the largest cell input at f0 for 50 mV in is A 153 mV (L1), B 282 mV (L2), C 278 mV (F2), base 60.3 mV (Gq). The baseline drives its resonator with a current (Gi), so every node sits near the input's level. With the cell's measured polynomial that gives THD at 50 mV of C 2.02 %, base 0.292 % (the oscillating rivals have none: A formally 0.662 %, B formally 4.44 %).
- **Current and area.** Cells: A 7, B 6, C 6, base 4; supply A 160 uA, B 138 uA, C 138 uA, base 30.7 uA (limit 200 uA). The cell that meets its THD rows is large (eight 300 fF attenuator caps, cascoded mirrors): 0.0135 mm2 a cell as the integ layout draws it, so the area estimate is A 0.104 mm2, B 0.0908 mm2, C 0.0927 mm2, base 0.0561 mm2 against the specification's <= 0.04 mm2 (the table holds 0.04 mm2).
- **Noise.** Output noise over the -3 dB band: A 125 uV, B 237 uV, C 235 uV, base 404 uV. The baseline's damping cell is about a quarter of G, so the resonator turns the other cells' noise currents into voltage at G/Gq times their input noise; its DR at 1 % THD is C 43.1 dB, base 51.1 dB, its figure of merit C 262 fJ, base 23.2 fJ (anchors: 140 fJ and 78 fJ; 57 dB at 240 uW).

From run/m1_<filter>/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`).

Rows no rival is expected to meet at the specification's figure (the same runs):

- **area <= 0.04 mm2 (the specification):** missed by every filter: A 0.104 mm2 (2.59x), B 0.0908 mm2 (2.27x), C 0.0927 mm2 (2.32x), base 0.0561 mm2 (1.40x); the table holds 0.04 mm2.

The Monte Carlo row (f0 within +/-15.0 %, 2 <= Q <= 8, none oscillating, at ss_1v08) is read as the specification writes it: about its 2.2 MHz (spec/mc.tsv filter_f0_ref = 2.2e6 Hz), every run at the block's nominal reference current (filter_bias = 1); the reading at a per-die trimmed bias is printed beside it. See 'The table' below.

## The cell model (measured)

Nominal bias (n, iref 0.5 uA; the rivals' cells), 0.516129 of it (n', the baseline's G1 and G2, block gm_n) and 0.0967742 of it (q: the baseline's input and damping cells, block gm_q). The polynomial is I = G (v + a2 v^2 + a3 v^3) into outp (and -In the same with its own a2, a3); its THD at 50 and 200 mV beside the measured curve shows the fit.

| corner | cell | G | excess phase | pole fp | C+ / G+ | Cout / Gout | vn (2.2 MHz) | idd | a2 | a3 | THD 50 mV fit / meas | THD 200 mV fit / meas |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | n | 41.8 uS | -3.39 deg | 37.1 MHz | 402 fF / 1.34 uS | 29.5 fF / 189 nS | 72.9 nV/rtHz | 22.8 uA | 0.0796 | 0.803 | 0.205 / 0.221 % | 1.13 / 1.12 % |
| tt_1v2 | n' | 25.9 uS | -4.06 deg | 31 MHz | 389 fF / 0.887 uS | 28.8 fF / 103 nS | 88.1 nV/rtHz | 12.4 uA | 0.117 | 1.42 | 0.305 / 0.342 % | 1.84 / 1.79 % |
| tt_1v2 | q | 6.59 uS | -11.6 deg | 10.7 MHz | 360 fF / 0.335 uS | 30.2 fF / 9.59 nS | 162 nV/rtHz | 2.65 uA | 0.464 | 2.12 | 1.17 / 1.35 % | 5.1 / 5.95 % |
| tt_1v08 | n | 39.6 uS | -3.5 deg | 36 MHz | 403 fF / 1.39 uS | 30.1 fF / 192 nS | 74.6 nV/rtHz | 21.6 uA | 0.0814 | 0.835 | 0.21 / 0.226 % | 1.17 / 1.15 % |
| tt_1v08 | n' | 24.4 uS | -4.24 deg | 29.7 MHz | 389 fF / 0.906 uS | 29.2 fF / 103 nS | 90.6 nV/rtHz | 11.7 uA | 0.12 | 1.49 | 0.313 / 0.354 % | 1.91 / 1.86 % |
| tt_1v08 | q | 6.11 uS | -12.4 deg | 10 MHz | 360 fF / 0.336 uS | 30.6 fF / 10.4 nS | 169 nV/rtHz | 2.48 uA | 0.494 | 2.15 | 1.24 / 1.42 % | 5.39 / 6.24 % |
| ss_1v2 | n | 42 uS | -3.27 deg | 38.5 MHz | 432 fF / 1.37 uS | 30.1 fF / 197 nS | 72.3 nV/rtHz | 22.5 uA | 0.081 | 0.886 | 0.21 / 0.221 % | 1.2 / 1.15 % |
| ss_1v2 | n' | 26.1 uS | -3.95 deg | 31.9 MHz | 419 fF / 0.893 uS | 29.3 fF / 109 nS | 87.4 nV/rtHz | 12.3 uA | 0.117 | 1.57 | 0.309 / 0.339 % | 1.96 / 1.86 % |
| ss_1v2 | q | 6.74 uS | -11.3 deg | 11 MHz | 390 fF / 0.334 uS | 30.8 fF / 11.2 nS | 160 nV/rtHz | 2.64 uA | 0.445 | 2.46 | 1.12 / 1.27 % | 5.08 / 5.87 % |
| ss_1v08 | n | 39.6 uS | -3.38 deg | 37.3 MHz | 433 fF / 1.49 uS | 31.3 fF / 199 nS | 74.1 nV/rtHz | 21.1 uA | 0.0839 | 0.844 | 0.216 / 0.229 % | 1.19 / 1.12 % |
| ss_1v08 | n' | 24.5 uS | -4.14 deg | 30.4 MHz | 419 fF / 0.917 uS | 29.9 fF / 109 nS | 89.9 nV/rtHz | 11.5 uA | 0.121 | 1.63 | 0.319 / 0.351 % | 2.02 / 1.91 % |
| ss_1v08 | q | 6.22 uS | -12.1 deg | 10.3 MHz | 391 fF / 0.335 uS | 31.3 fF / 12.3 nS | 166 nV/rtHz | 2.46 uA | 0.476 | 2.49 | 1.2 / 1.35 % | 5.37 / 6.18 % |
| ff_1v2 | n | 41 uS | -3.64 deg | 34.6 MHz | 374 fF / 1.31 uS | 28.8 fF / 173 nS | 74.1 nV/rtHz | 22.7 uA | 0.0772 | 0.686 | 0.198 / 0.22 % | 1.03 / 1.08 % |
| ff_1v2 | n' | 25.2 uS | -4.32 deg | 29.1 MHz | 360 fF / 0.883 uS | 28.1 fF / 90.8 nS | 89.7 nV/rtHz | 12.3 uA | 0.115 | 1.26 | 0.297 / 0.351 % | 1.7 / 1.74 % |
| ff_1v2 | q | 6.37 uS | -12.2 deg | 10.2 MHz | 330 fF / 0.341 uS | 29.4 fF / 6.93 nS | 166 nV/rtHz | 2.64 uA | 0.492 | 1.69 | 1.23 / 1.47 % | 5.2 / 6.12 % |
| ff_1v08 | n | 38.9 uS | -3.74 deg | 33.6 MHz | 374 fF / 1.36 uS | 29.2 fF / 176 nS | 75.7 nV/rtHz | 21.5 uA | 0.0791 | 0.732 | 0.203 / 0.226 % | 1.08 / 1.12 % |
| ff_1v08 | n' | 23.8 uS | -4.49 deg | 28 MHz | 360 fF / 0.904 uS | 28.4 fF / 92.2 nS | 92.2 nV/rtHz | 11.6 uA | 0.118 | 1.32 | 0.306 / 0.364 % | 1.77 / 1.82 % |
| ff_1v08 | q | 5.91 uS | -13 deg | 9.56 MHz | 331 fF / 0.344 uS | 29.8 fF / 7.53 nS | 172 nV/rtHz | 2.47 uA | 0.524 | 1.73 | 1.31 / 1.54 % | 5.52 / 6.42 % |

From run/gm/<bench>/<corner>/meas.txt (n; `make sim`), run/gm_n/<bench>/<corner>/meas.txt (n') and run/gm_q/<bench>/<corner>/meas.txt (q; both `make milestone`): G, the supply and the THD curve from gm_tune and gm_thd, the excess phase from gm_ac, the ports from gm_port, the noise from gm_noise; the polynomial fitted here to gm_thd's harmonics.

The input conductance (a quarter of the input susceptance at 2.2 MHz) is a loss the paper's parasitic model (its Figure 8) does not have; at every node where a cell reads, it damps. A cell at 0.0967742 of the bias has G/6.3, 6.1 times the THD at 50 mV and -11.6 deg of phase: low-bias cells serve only where the resonator filters their harmonics (the baseline's Gi and Gq).

## The four filters at tt_1v2

### A: series RLC of floating L, C and R simulators

```
  in o--[ L: gL1 -> C_L -> gL2 ]--o n1 --[ C: gC1 -> y <-gC4- C_C <- gC2; gC3 ]--o out
                                                                               |
                                                                    [ R: gR1 ]-+-- vcm
  (output across R; every cell at the nominal bias; Q from C_L/C_C = Q^2)
```

Transfer function: `V(out)/V(in) = (s R/L) / (s^2 + s R/L + 1/(L C)),  w0 = 1/sqrt(L C) = G/sqrt(C_L C_C),  Q = sqrt(L/C)/R = sqrt(C_L/C_C)`.

Element values (C0 = G/(2 pi f0) = 3.03 pF, G = 41.8 uS, every cell at iref 0.5 uA):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| L | `C_L/G^2` | 0.006917 H | 0.006917 H |
| C | `C_C (G1 G3/(G2 G4) = 1)` | 7.567e-13 F | 7.567e-13 F |
| R | `1/G` | 2.39e+04 Ohm | 2.39e+04 Ohm |

Caps drawn: CL 12.1 pF, CC 0.757 pF (knobs kf 1.000, kq 4.000). Model response at tt_1v2: f0 1.325 MHz, Q 2.93, peak gain 0.624, -3 dB band 1.116 MHz to 1.568 MHz; oscillates (2 poles right, 11.2 MHz). Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| L1 (n) | 153 mV | 91.9 mV | 128 mV | 0.8 % |
| L2 (n) | 61.4 mV | 43.7 mV | 43.2 mV | 0.28 % |
| C1 (n) | 135 mV | 114 mV | 80 mV | 0.69 % |
| C2 (n) | 33.8 mV | 23.8 mV | 23.9 mV | 0.15 % |
| C4 (n) | 141 mV | 117 mV | 84.7 mV | 0.72 % |
| C3 (n) | 33.8 mV | 23.8 mV | 23.9 mV | 0.15 % |
| R1 (n) | 31.2 mV | 22.1 mV | 22.1 mV | 0.14 % |
| CL | 61.4 mV | 43.7 mV | 43.2 mV | - |
| CC | 141 mV | 117 mV | 84.7 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): none (the filter oscillates; formally 0.662 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays).

From run/m1_A/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

### B: band-pass around a floating FDNC (the series RLC scaled by s: R -> L, L -> FDNC, C -> R)

```
  in o--[ R: gR1 ]--o n1 --[ FDNC: gF1 -> C1 -> gF2 -> C2 -> gF3 ]--o out --[ L: gL1 -> C_L -> gL2 ]-- vcm
  (output across the grounded L; C1 = Q C0 keeps x1 at the input's level, C1 C2 = C0^2)
```

Transfer function: `V(out)/V(in) = s L/(s^2 M + s L + R) = (s L/M)/(s^2 + s L/M + R/M),  w0 = sqrt(R/M) = G/sqrt(C1 C2),  Q = sqrt(R M)/L = sqrt(C1 C2)/C_L`.

Element values (C0 = G/(2 pi f0) = 3.03 pF, G = 41.8 uS, every cell at iref 0.5 uA):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| R | `1/G` | 2.39e+04 Ohm | 2.39e+04 Ohm |
| M | `C1 C2/G^3` | 1.251e-10 Ohm s2 | 1.251e-10 Ohm s2 |
| L | `C_L/G^2` | 0.0004323 H | 0.0004323 H |

Caps drawn: C1 12.1 pF, C2 0.757 pF, CL 0.757 pF (knobs kf 1.000, kq 4.000). Model response at tt_1v2: f0 1.671 MHz, Q 5.55, peak gain 1.7, -3 dB band 1.529 MHz to 1.83 MHz; oscillates (2 poles right, 6.27 MHz). Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| R1 (n) | 232 mV | 184 mV | 147 mV | 1.4 % |
| F1 (n) | 250 mV | 164 mV | 191 mV | 1.5 % |
| F2 (n) | 79.3 mV | 56.8 mV | 55.3 mV | 0.37 % |
| F3 (n) | 264 mV | 206 mV | 168 mV | 1.6 % |
| L1 (n) | 84.8 mV | 60 mV | 60 mV | 0.39 % |
| L2 (n) | 282 mV | 218 mV | 182 mV | 1.7 % |
| C1 | 79.3 mV | 56.8 mV | 55.3 mV | - |
| C2 | 264 mV | 206 mV | 168 mV | - |
| CL | 282 mV | 218 mV | 182 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): none (the filter oscillates; formally 4.44 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays).

From run/m1_B/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

### C: band-pass around a floating FDNR (the series RLC scaled by 1/s: R -> C', L -> R, C -> FDNR)

```
  in o--[ FDNR: gF1 -> y -> gF2 -> C1 -> gF4 -> C2 -> gF5 -> y; gF3 ]--o n1 --[ R: gR1 ]--o out --|| C' -- vcm
  (output across the grounded MIM cap C'; y has no cap of its own: a loop of three integrators)
```

Transfer function: `V(out)/V(in) = (s/(R C'))/(s^2 + s/(R C') + 1/(R D)),  w0 = 1/sqrt(R D) = G/sqrt(C1 C2),  Q = w0 R C' = C'/C0`.

Element values (C0 = G/(2 pi f0) = 3.03 pF, G = 41.8 uS, every cell at iref 0.5 uA):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| D | `C1 C2/G` | 2.19e-19 F s | 1.967e-19 F s |
| R | `1/G` | 2.39e+04 Ohm | 2.39e+04 Ohm |
| C | `C'` | 1.211e-11 F | 7.616e-12 F |

Caps drawn: C1 7.62 pF, C2 1.08 pF, Cp 7.62 pF (knobs kf 0.948, kq 2.655). Model response at tt_1v2: f0 2.2 MHz, Q 4, peak gain 1.75, -3 dB band 1.945 MHz to 2.495 MHz; stable. Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| F1 (n) | 211 mV | 162 mV | 143 mV | 1.2 % |
| F2 (n) | 278 mV | 173 mV | 224 mV | 1.7 % |
| F4 (n) | 104 mV | 73.4 mV | 74 mV | 0.5 % |
| F5 (n) | 208 mV | 165 mV | 130 mV | 1.2 % |
| F3 (n) | 278 mV | 173 mV | 224 mV | 1.7 % |
| R1 (n) | 233 mV | 145 mV | 187 mV | 1.4 % |
| C1 | 104 mV | 73.4 mV | 74 mV | - |
| C2 | 208 mV | 165 mV | 130 mV | - |
| Cp | 87.3 mV | 61.8 mV | 61.8 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): **2.02 %** (HD2 1.7 %, HD3 1 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays): this filter would need k = 1.83 to meet 1 %, 5.3 dB more input-referred noise.

From run/m1_C/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

### baseline: two-integrator gm-C biquad

```
  in o--[ Gi ]--> v1 ==+== C1 -- vcm        v1 --[ G1 ]--> v2 ==+== C2 -- vcm
                 [ Gq ]-+ (v1 to v1: damping)   v2 --[ G2 ]--> v1 (inverting)
  (band-pass at v1; G1, G2 and Gi = Gq at the block's mirror ratios, blocks/filters.tsv: Q from G/Gq and C1/C2)
```

Transfer function: `V(v1)/V(in) = (s Gi/C1)/(s^2 + s Gq/C1 + G^2/(C1 C2)),  w0 = G/sqrt(C1 C2),  Q = (G/Gq) sqrt(C1/C2),  gain at f0 = Gi/Gq = 1`.

Element values (C0 = G/(2 pi f0) = 1.88 pF, G = 25.9 uS, every cell at iref 0.258 uA, 2 cells at 0.0967742 of it (G 6.59 uS)):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| C1 | `C0 Q Gq/G` | 1.183e-12 F | 7.782e-13 F |
| C2 | `C0 G/(Q Gq)` | 2.977e-12 F | 1.89e-12 F |

Caps drawn: C1 0.778 pF, C2 1.89 pF (knobs kf 0.646, kq 0.642). Model response at tt_1v2: f0 2.2 MHz, Q 4, peak gain 1.21, -3 dB band 1.941 MHz to 2.491 MHz; stable. Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| Gi (q) | 50 mV | 50 mV | 50 mV | 1.3 % |
| Gq (q) | 60.3 mV | 42.7 mV | 42.7 mV | 1.6 % |
| G1 (n) | 60.3 mV | 42.7 mV | 42.7 mV | 0.27 % |
| G2 (n) | 48.9 mV | 39.2 mV | 30.5 mV | 0.22 % |
| C1 | 60.3 mV | 42.7 mV | 42.7 mV | - |
| C2 | 48.9 mV | 39.2 mV | 30.5 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): **0.292 %** (HD2 0.29 %, HD3 0.0093 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays).

From run/m1_base/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

## Side by side at tt_1v2

| figure | A (series RLC) | B (FDNC) | C (FDNR) | baseline (biquad) | table limit |
| --- | --- | --- | --- | --- | --- |
| cells (n / q) | 7 / 0 | 6 / 0 | 6 / 0 | 2 / 2 | - |
| supply current | 160 uA | 138 uA | 138 uA | 30.7 uA | 200 uA |
| MIM area | 0.00856 mm2 | 0.00907 mm2 | 0.0109 mm2 | 0.00177 mm2 | - |
| area estimate | 0.104 mm2 | 0.0908 mm2 | 0.0927 mm2 | 0.0561 mm2 | 0.04 mm2 |
| f0 (model) | 1.325 MHz | 1.671 MHz | 2.2 MHz | 2.2 MHz | 1.98 MHz .. 2.42 MHz |
| Q (model) | 2.93 | 5.55 | 4 | 4 | 3.2 .. 4.8 |
| stability | oscillates (2 poles right, 11.2 MHz) | oscillates (2 poles right, 6.27 MHz) | stable | stable | none oscillating |
| largest cell swing at f0 | 153 mV (L1) | 282 mV (L2) | 278 mV (F2) | 60.3 mV (Gq) | - |
| THD at 50 mV, f0 | - | - | 2.02 % | 0.292 % | 1 % |
| output noise, -3 dB band | 125 uV | 237 uV | 235 uV | 404 uV | stretch |
| input at 1 % THD | - | - | 27.3 mV | 171 mV | - |
| DR at 1 % THD | - | - | 43.1 dB | 51.1 dB | - |
| FOM P/(N f0 DR) | - | - | 262 fJ | 23.2 fJ | 78 fJ anchor |
| tuning, half and twice the bias | 0.802 MHz .. 2.11 MHz | 1.01 MHz .. 2.66 MHz | 1.31 MHz .. 3.53 MHz | 1.28 MHz .. 3.63 MHz | <= 1.6 MHz, >= 3 MHz |
| bias for 1.6 / 3.0 MHz | 1.32 / 3.44 x | 0.94 / 2.40 x | 0.65 / 1.57 x | 0.66 / 1.52 x | - |
| Monte Carlo sigma f0 / Q (ss_1v08, predicted) | 3.1 % / 7.5 % | 3.2 % / 21 % | 4.1 % / 19 % | 2.4 % / 7.1 % | - |
| predicted yield: trimmed / untrimmed reading | 0 / 0 | 0 / 0 | 0.999 / 0.577 | 1 / 0.718 | >= 0.95 |

From run/m1_<filter>/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt, the Monte Carlo lines from design/ss_1v08/design.txt (`make milestone`).

Supply current, branch by branch: each cell draws what its benches measured (22.8 uA at the nominal bias, 12.4 uA at 0.516129 of it, 2.65 uA at 0.0967742 of it); by its mirror ratios that is 40 iref (the reference, the PMOS reference, the two cascode biases, and per half the input diodes, the core and the output mirror: flow/hand.tcl, docs/hand_sizing.md), the measured core running about 15 % above its ratio. The filter adds one branch: its reference input mirrored to every cell's iref pin (0.5 uA).

The figure of merit is P/(N f0 DR) with P = VDD x supply, N = 2 and DR the amplitude ratio of the 1 % THD output (rms) to the integrated output noise, as for the anchors: an 18th-order 3 MHz Bluetooth gm-C IF filter, 6 mW at 58 dB, about 140 fJ; a 5th-order 1 MHz polyphase filter, 1 mW at 68 dB (simulated), about 78 fJ. At 240 uW and N = 2, 78 fJ needs 57 dB.

![|H| of the four filters' models at tt_1v2, for a 50 mV input; the dashed lines are the f0 row's limits](milestone1_response.png)

The plot from run/m1_<filter>/design/tt_1v2/resp.dat (`make milestone`).

## Sensitivities at tt_1v2

S = (dX/X)/(dp/p) of f0 and Q on the model, each element moved by 1 %: each cell's G, each drawn cap, the cells' output conductance (A0 = G/gout, so S to A0 is minus that to gout), their excess phase, their input conductance.

**A (series RLC)**: G_L1 +0.50 / +0.34; G_L2 +0.50 / +0.34; G_C1 -0.26 / -0.49; G_C2 +0.27 / +0.52; G_C4 +0.27 / +0.52; G_C3 -0.26 / -0.49; G_R1 -0.03 / +0.28; C_CL -0.49 / -0.29; C_CC -0.18 / -0.18; A0 +0.00 / -0.10; phase -0.00 / +0.21; gin +0.00 / -0.72.

**B (FDNC)**: G_R1 -0.38 / -2.67; G_F1 +0.48 / +0.06; G_F2 +0.48 / +0.06; G_F3 +0.48 / +0.06; G_L1 -0.03 / +1.95; G_L2 -0.03 / +1.95; C_C1 -0.47 / -0.01; C_C2 -0.31 / +0.38; C_CL +0.01 / -1.25; A0 -0.00 / -0.11; phase -0.00 / +0.51; gin -0.00 / -0.76.

**C (FDNR)**: G_F1 -0.47 / -3.08; G_F2 +0.50 / +1.57; G_F4 +0.50 / +1.57; G_F5 +0.50 / +1.57; G_F3 -0.47 / -3.08; G_R1 +0.44 / +2.21; C_C1 -0.48 / -1.42; C_C2 -0.37 / -0.90; C_Cp -0.12 / +1.17; A0 -0.00 / -0.01; phase -0.00 / +0.49; gin -0.02 / -0.07.

**baseline (biquad)**: G_Gi -0.00 / -0.00; G_Gq +0.04 / -1.19; G_G1 +0.49 / +1.10; G_G2 +0.49 / +1.10; C_C1 -0.25 / +0.17; C_C2 -0.40 / -0.80; A0 +0.00 / -0.03; phase +0.01 / +0.65; gin +0.01 / -0.33.

From run/m1_<filter>/design/tt_1v2/sens.txt (`make milestone`).

The ideal sensitivities are +-1/2 for f0 to every G and C of a two-integrator loop and 0 or +-1 for Q; the parasitics spread them. The excess phase raises Q (the phase of a two-integrator loop takes from its damping): that is why the trimmed Q ratios sit below their ideal values.

## f0 over the corners at the nominal bias, and the bias that brings it back

f0 of the model at each corner with the drawn caps (MIM at the kit's corner) and the corner's measured cells; the bias multiple that brings it back to 2.2 MHz (G from the corner's measured G-against-bias table), Q there, and the supply at that bias. Inside the tuning range: the multiple lies between the ones that put the typical filter at 1.6 MHz and 3 MHz.

| filter | corner | f0 at nominal bias | vs 2.2 MHz | Q | bias to 2.2 MHz | Q there | inside the tuning range | supply there |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| A | tt_1v2 | 1.325 MHz | -39.8% | 2.93 | 2.13x | 5.49 | yes | 342 uA |
| A | tt_1v08 | 1.253 MHz | -43.0% | 2.71 | 2.30x | 5.42 | yes | 348 uA |
| A | ss_1v2 | 1.221 MHz | -44.5% | 2.79 | 2.43x | 5.58 | yes | 384 uA |
| A | ss_1v08 | 1.149 MHz | -47.8% | 2.5 | 2.71x | 5.36 | yes | 402 uA |
| A | ff_1v2 | 1.425 MHz | -35.2% | 3.09 | 1.90x | 5.5 | yes | 303 uA |
| A | ff_1v08 | 1.352 MHz | -38.6% | 2.85 | 2.03x | 5.43 | yes | 307 uA |
| B | tt_1v2 | 1.671 MHz | -24.0% | 5.55 | 1.50x | 8.79 | yes | 206 uA |
| B | tt_1v08 | 1.581 MHz | -28.2% | 5.07 | 1.62x | 8.76 | yes | 210 uA |
| B | ss_1v2 | 1.536 MHz | -30.2% | 5.08 | 1.70x | 8.81 | yes | 231 uA |
| B | ss_1v08 | 1.446 MHz | -34.3% | 4.52 | 1.88x | 8.52 | yes | 239 uA |
| B | ff_1v2 | 1.803 MHz | -18.1% | 6.19 | 1.33x | 9.07 | yes | 183 uA |
| B | ff_1v08 | 1.709 MHz | -22.3% | 5.62 | 1.43x | 9.03 | yes | 186 uA |
| C | tt_1v2 | 2.2 MHz | -0.0% | 4 | 1.00x | 4 | yes | 138 uA |
| C | tt_1v08 | 2.078 MHz | -5.5% | 3.93 | 1.08x | 4.06 | yes | 141 uA |
| C | ss_1v2 | 2.01 MHz | -8.7% | 3.71 | 1.14x | 3.88 | yes | 154 uA |
| C | ss_1v08 | 1.888 MHz | -14.2% | 3.64 | 1.24x | 3.93 | yes | 158 uA |
| C | ff_1v2 | 2.392 MHz | +8.7% | 4.48 | 0.89x | 4.24 | yes | 122 uA |
| C | ff_1v08 | 2.265 MHz | +2.9% | 4.38 | 0.96x | 4.29 | yes | 125 uA |
| base | tt_1v2 | 2.2 MHz | -0.0% | 4 | 1.00x | 4 | yes | 30.7 uA |
| base | tt_1v08 | 2.066 MHz | -6.1% | 3.9 | 1.09x | 4.16 | yes | 31.4 uA |
| base | ss_1v2 | 2.03 MHz | -7.7% | 3.67 | 1.11x | 3.95 | yes | 33.8 uA |
| base | ss_1v08 | 1.901 MHz | -13.6% | 3.59 | 1.21x | 4.12 | yes | 34.5 uA |
| base | ff_1v2 | 2.354 MHz | +7.0% | 4.42 | 0.92x | 4.09 | yes | 27.9 uA |
| base | ff_1v08 | 2.217 MHz | +0.8% | 4.3 | 0.99x | 4.26 | yes | 28.4 uA |

From run/m1_<filter>/hand/<corner>/meas.txt, swing/<corner>/meas.txt and design/<corner>/design.txt (`make milestone`).

## The paper's element values beside ours

- Series RLC (Figure 17): L = 0.13 mH, C = 40 pF, R = 2.7 kOhm give f0 = 2.21 MHz and Q = 0.668 (flow/hand.tcl; 200 mV / 79.5 uA at 3 MHz is 0.1335 mH). Ours for Q = 4 with one cell as R: R = 1/G = 23.9 kOhm, L = Q R/w0 = 6.92 mH, C = 1/(Q R w0) = 0.757 pF: the paper's Q = 0.67 needs R = sqrt(L/C)/Q; ours is 6 times the impedance level at 6 times the Q.
- FDNC band-pass (Figure 16a): M = 7.33 (the paper writes pF/s; as Z = s^2 M it is Ohm s^2), |Z| = w0^2 M = 1401 Ohm at 2.2 MHz. Ours: M = R/w0^2 = 1.25e-10 Ohm s^2, |Z(f0)| = R = 23.9 kOhm.
- FDNR band-pass (Figure 16b): D = 3 aF s, |Z| = 1/(w0^2 D) = 1745 Ohm at 2.2 MHz. Ours: D = C1 C2/G = 0.219 aF s, |Z(f0)| = 23.9 kOhm.

The paper's cells run 50 to 200 uA each at +-0.75 V; ours run 22.8 uA each, so our impedance levels are 10 to 20 times higher and our caps a few pF.

The paper's values as the hand sizing computes them: run/hand/hand/tt_1v2/design.txt (`make hand`); ours: run/m1_<filter>/hand/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`).

## The table after this milestone

No binding row was revised.

Every binding row is frozen from here on: tests/cases/frozen/ holds a copy of them, of the corners and of the Monte Carlo settings, and `make selftest` (tests/frozen_table.tcl) fails when one differs.

**The Monte Carlo row's reading.** spec/mc.tsv filter_f0_ref = 2.2e6 Hz and filter_bias = 1: the f0 the window is centred on: the specification's 2.2 MHz (Hz); the reference current of every run, a multiple of the block's nominal: the nominal (no trim exists yet; the f0 bias DAC of the next release will set it, and its issue moves the reading to the code its trim picks). At ss_1v08 the nominal bias puts the baseline's f0 at -14% of 2.2 MHz in the model (run/m1_base/design/ss_1v08/design.txt, `make milestone`), so the binding reading (the untrimmed one above) needs a cell whose f0 holds over supply and process; the trimmed reading is printed beside it.
