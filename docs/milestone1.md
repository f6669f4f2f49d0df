# First milestone: hand analysis of the four filters, and the table fixed

Made by `make milestone-doc` (flow/milestone.tcl, flow/milestone_doc.tcl) from run/; corners run: tt_1v2, tt_1v08, ss_1v2, ss_1v08, ff_1v2, ff_1v08. The runs read: the full `make`: every corner of spec/corners.tsv, the cell's Monte Carlo with 40 runs. The filters' figures come from run/m1_<filter>/hand/<corner>/meas.txt, swing/<corner>/meas.txt and design/<corner>/design.txt (`make milestone`); the cell's from run/gm/<bench>/<corner>/meas.txt at the nominal bias (`make sim`), run/gm_n/<bench>/<corner>/meas.txt at 0.516129 of it and run/gm_q/<bench>/<corner>/meas.txt at 0.0967742 of it (the baseline's G1, G2 and Gi, Gq, at the block's mirror ratios, blocks/filters.tsv; `make milestone`), its mismatch from run/gm/gm_mc/mc/meas.txt (`make mc`), the bias from run/hand/hand/tt_1v2/design.txt (`make hand`); each section names its own. Every filter is drawn with the measured cell (cells/gm, docs/gm_datasheet.md): its G at 2.2 MHz, its excess phase (one pole), its port capacitances and conductances (gm_port), its input noise, its supply current, and its nonlinearity as a polynomial per output fitted with sign to the harmonics of the 100 mV waveforms of gm_thd. The figures come from a nodal analysis of that model in Tcl (flow/mna.tcl); ngspice runs the same model as a netlist (bench/m1_macro.sp: .ac, .noise, a .tran with the polynomial cells, a kicked .tran for ringing) and `make xcheck` holds every figure against it. The design is made at tt_1v2: ideal element values for f0 = 2.2 MHz and Q = 4 with equal cells, then the caps trimmed on the model with the parasitics (two knobs: all caps, and the Q ratio) until f0 and Q are met there. A filter the model finds oscillating keeps its ideal values. The other corners keep those caps (MIM scaled by the kit's corner) and the nominal bias. The rivals' cells sit at the nominal bias; the baseline's at its block's mirror ratios (0.516129 of the nominal for G1 and G2, 0.0967742 for Gi and Gq), which the block took to keep the cells' headroom at 3.0 MHz at ss 1.08 V (blocks/filter_base/README.md), so the model designs the block as drawn.

## Verdict

**Expected winner: baseline (biquad).** Of the three rivals built from the paper's floating simulators, A (series RLC) and B (FDNC) oscillate as drawn with this cell (A: 2 natural frequencies in the right half plane, near 11.2 MHz; B: 2 natural frequencies in the right half plane, near 6.27 MHz); the kicked .tran of ngspice rings up on the same models. The reasons, from the model:

- **Stability.** The floating C (Figure 4, in rival A) closes a gyrator loop through its cap-less node y: cell 2 integrates y onto C1, cell 4 feeds it back. With only the cells' port capacitance on y its resonance sits near 11.2 MHz, where the cell's excess phase (about -3.3 deg at 2.2 MHz, growing with frequency) gives more negative damping than the output and input conductances give positive: it oscillates. Rival B's FDNC (Figure 5) has no inner loop, yet the whole filter has a pair of natural frequencies on the right near 6.27 MHz at every corner and for every cap ratio tried (its two integrators in cascade between the terminals loop back through the chain's nodes; which loop undamps is left to the simulators' own benches, docs/simulators.md). The FDNR (Figure 6) is a loop of three integrators around its cap-less node y, unstable for any capacitance at y in the paper's own equation (19) (G^3 + s^3 Cy C1 C2 has roots on the right); this cell's port conductances damp it enough (its output conductance of 190 nS and its input conductance of 1.21 uS, 3 % of G, which the paper's Figure 8 has not; with both set to zero the model has a root on the right): rival C is stable at every corner run.
- **Swing.** A series ladder driven by a voltage puts Q times its input across every element but the output one, and the first cell of each floating simulator reads its terminals: the largest cell input at f0 for 50 mV in is A 163 mV (L1), B 302 mV (L2), C 280 mV (F2), base 61.1 mV (Gq). The baseline drives its resonator with a current (Gi), so every node sits near the input's level. With the cell's measured polynomial that gives THD at 50 mV of C 2.03 %, base 0.303 % (the oscillating rivals have none: A formally 0.693 %, B formally 4.69 %).
- **Current and area.** Cells: A 7, B 6, C 6, base 4; supply A 161 uA, B 138 uA, C 138 uA, base 30.6 uA (limit 200 uA). The cell that meets its THD rows is large (eight 300 fF attenuator caps, cascoded mirrors): 0.0151 mm2 a cell as the integ layout draws it, so the area estimate is A 0.114 mm2, B 0.1 mm2, C 0.102 mm2, base 0.0622 mm2 against the specification's <= 0.04 mm2 (the table holds 0.04 mm2).
- **Noise.** Output noise over the -3 dB band: A 128 uV, B 244 uV, C 236 uV, base 409 uV. The baseline's damping cell is about a quarter of G, so the resonator turns the other cells' noise currents into voltage at G/Gq times their input noise; its DR at 1 % THD is C 43.2 dB, base 50.8 dB, its figure of merit C 262 fJ, base 24.1 fJ (anchors: 140 fJ and 78 fJ; 57 dB at 240 uW).

From run/m1_<filter>/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`).

Rows no rival is expected to meet at the specification's figure (the same runs):

- **area <= 0.04 mm2 (the specification):** missed by every filter: A 0.114 mm2 (2.86x), B 0.1 mm2 (2.50x), C 0.102 mm2 (2.55x), base 0.0622 mm2 (1.56x); the table holds 0.04 mm2.

The Monte Carlo row (f0 within +/-15.0 %, 2 <= Q <= 8, none oscillating, at ss_1v08) is read as the specification writes it: about its 2.2 MHz (spec/mc.tsv filter_f0_ref = 2.2e6 Hz), every run at the block's nominal reference current (filter_bias = 1); the reading at a per-die trimmed bias is printed beside it. See 'The table' below.

## The cell model (measured)

Nominal bias (n, iref 0.5 uA; the rivals' cells), 0.516129 of it (n', the baseline's G1 and G2, block gm_n) and 0.0967742 of it (q: the baseline's input and damping cells, block gm_q). The polynomial is I = G (v + a2 v^2 + a3 v^3) into outp (and -In the same with its own a2, a3); its THD at 50 and 200 mV beside the measured curve shows the fit.

| corner | cell | G | excess phase | pole fp | C+ / G+ | Cout / Gout | vn (2.2 MHz) | idd | a2 | a3 | THD 50 mV fit / meas | THD 200 mV fit / meas |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v2 | n | 42 uS | -3.3 deg | 38.1 MHz | 407 fF / 1.21 uS | 29.5 fF / 190 nS | 72.7 nV/rtHz | 23 uA | 0.0782 | 0.828 | 0.202 / 0.217 % | 1.14 / 1.1 % |
| tt_1v2 | n' | 25.9 uS | -3.98 deg | 31.6 MHz | 391 fF / 0.821 uS | 28.8 fF / 103 nS | 88 nV/rtHz | 12.4 uA | 0.116 | 1.39 | 0.301 / 0.338 % | 1.8 / 1.78 % |
| tt_1v2 | q | 6.53 uS | -11.7 deg | 10.6 MHz | 362 fF / 0.298 uS | 30.3 fF / 10.5 nS | 163 nV/rtHz | 2.62 uA | 0.468 | 2.12 | 1.18 / 1.36 % | 5.14 / 6 % |
| tt_1v08 | n | 39.9 uS | -3.4 deg | 37 MHz | 407 fF / 1.27 uS | 30.2 fF / 194 nS | 74.3 nV/rtHz | 21.8 uA | 0.0799 | 0.852 | 0.207 / 0.223 % | 1.17 / 1.13 % |
| tt_1v08 | n' | 24.5 uS | -4.15 deg | 30.3 MHz | 392 fF / 0.841 uS | 29.2 fF / 104 nS | 90.3 nV/rtHz | 11.8 uA | 0.119 | 1.45 | 0.31 / 0.35 % | 1.87 / 1.84 % |
| tt_1v08 | q | 6.08 uS | -12.4 deg | 9.97 MHz | 363 fF / 0.301 uS | 30.7 fF / 11.6 nS | 169 nV/rtHz | 2.47 uA | 0.497 | 2.15 | 1.25 / 1.42 % | 5.41 / 6.28 % |
| ss_1v2 | n | 42.4 uS | -3.16 deg | 39.9 MHz | 436 fF / 1.25 uS | 30.2 fF / 200 nS | 71.9 nV/rtHz | 22.7 uA | 0.0794 | 0.903 | 0.206 / 0.218 % | 1.2 / 1.13 % |
| ss_1v2 | n' | 26.3 uS | -3.85 deg | 32.7 MHz | 421 fF / 0.824 uS | 29.3 fF / 110 nS | 87 nV/rtHz | 12.4 uA | 0.116 | 1.52 | 0.306 / 0.334 % | 1.91 / 1.83 % |
| ss_1v2 | q | 6.72 uS | -11.3 deg | 11 MHz | 393 fF / 0.294 uS | 30.9 fF / 12.4 nS | 160 nV/rtHz | 2.63 uA | 0.446 | 2.45 | 1.13 / 1.27 % | 5.09 / 5.89 % |
| ss_1v08 | n | 40.1 uS | -3.26 deg | 38.6 MHz | 436 fF / 1.37 uS | 31.4 fF / 202 nS | 73.6 nV/rtHz | 21.5 uA | 0.0824 | 0.847 | 0.213 / 0.225 % | 1.18 / 1.1 % |
| ss_1v08 | n' | 24.7 uS | -4.02 deg | 31.3 MHz | 421 fF / 0.85 uS | 30 fF / 110 nS | 89.4 nV/rtHz | 11.6 uA | 0.12 | 1.57 | 0.315 / 0.345 % | 1.97 / 1.89 % |
| ss_1v08 | q | 6.24 uS | -12 deg | 10.3 MHz | 393 fF / 0.297 uS | 31.4 fF / 13.6 nS | 166 nV/rtHz | 2.47 uA | 0.475 | 2.48 | 1.2 / 1.34 % | 5.36 / 6.18 % |
| ff_1v2 | n | 40.9 uS | -3.57 deg | 35.2 MHz | 378 fF / 1.18 uS | 28.8 fF / 173 nS | 74 nV/rtHz | 22.7 uA | 0.0758 | 0.72 | 0.195 / 0.216 % | 1.05 / 1.06 % |
| ff_1v2 | n' | 25.1 uS | -4.27 deg | 29.5 MHz | 362 fF / 0.822 uS | 28.1 fF / 89.9 nS | 89.8 nV/rtHz | 12.2 uA | 0.114 | 1.24 | 0.294 / 0.348 % | 1.68 / 1.73 % |
| ff_1v2 | q | 6.33 uS | -12.2 deg | 10.2 MHz | 333 fF / 0.309 uS | 29.6 fF / 7.59 nS | 166 nV/rtHz | 2.62 uA | 0.493 | 1.69 | 1.24 / 1.47 % | 5.21 / 6.14 % |
| ff_1v08 | n | 38.9 uS | -3.67 deg | 34.3 MHz | 379 fF / 1.23 uS | 29.3 fF / 177 nS | 75.6 nV/rtHz | 21.6 uA | 0.0777 | 0.759 | 0.2 / 0.222 % | 1.09 / 1.1 % |
| ff_1v08 | n' | 23.7 uS | -4.43 deg | 28.4 MHz | 363 fF / 0.843 uS | 28.5 fF / 91.8 nS | 92.1 nV/rtHz | 11.6 uA | 0.117 | 1.3 | 0.303 / 0.359 % | 1.75 / 1.8 % |
| ff_1v08 | q | 5.9 uS | -13 deg | 9.55 MHz | 333 fF / 0.312 uS | 30 fF / 8.44 nS | 172 nV/rtHz | 2.47 uA | 0.523 | 1.73 | 1.31 / 1.54 % | 5.51 / 6.42 % |

From run/gm/<bench>/<corner>/meas.txt (n; `make sim`), run/gm_n/<bench>/<corner>/meas.txt (n') and run/gm_q/<bench>/<corner>/meas.txt (q; both `make milestone`): G, the supply and the THD curve from gm_tune and gm_thd, the excess phase from gm_ac, the ports from gm_port, the noise from gm_noise; the polynomial fitted here to gm_thd's harmonics.

The input conductance (a quarter of the input susceptance at 2.2 MHz) is a loss the paper's parasitic model (its Figure 8) does not have; at every node where a cell reads, it damps. A cell at 0.0967742 of the bias has G/6.4, 6.3 times the THD at 50 mV and -11.7 deg of phase: low-bias cells serve only where the resonator filters their harmonics (the baseline's Gi and Gq).

## The four filters at tt_1v2

### A: series RLC of floating L, C and R simulators

```
  in o--[ L: gL1 -> C_L -> gL2 ]--o n1 --[ C: gC1 -> y <-gC4- C_C <- gC2; gC3 ]--o out
                                                                               |
                                                                    [ R: gR1 ]-+-- vcm
  (output across R; every cell at the nominal bias; Q from C_L/C_C = Q^2)
```

Transfer function: `V(out)/V(in) = (s R/L) / (s^2 + s R/L + 1/(L C)),  w0 = 1/sqrt(L C) = G/sqrt(C_L C_C),  Q = sqrt(L/C)/R = sqrt(C_L/C_C)`.

Element values (C0 = G/(2 pi f0) = 3.04 pF, G = 42 uS, every cell at iref 0.5 uA):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| L | `C_L/G^2` | 0.006892 H | 0.006892 H |
| C | `C_C (G1 G3/(G2 G4) = 1)` | 7.593e-13 F | 7.593e-13 F |
| R | `1/G` | 2.382e+04 Ohm | 2.382e+04 Ohm |

Caps drawn: CL 12.1 pF, CC 0.759 pF (knobs kf 1.000, kq 4.000). Model response at tt_1v2: f0 1.322 MHz, Q 3.14, peak gain 0.673, -3 dB band 1.127 MHz to 1.547 MHz; oscillates (2 poles right, 11.2 MHz). Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| L1 (n) | 163 mV | 98.8 mV | 135 mV | 0.85 % |
| L2 (n) | 65.5 mV | 46.5 mV | 46.2 mV | 0.29 % |
| C1 (n) | 145 mV | 121 mV | 86.9 mV | 0.74 % |
| C2 (n) | 36.2 mV | 25.5 mV | 25.7 mV | 0.16 % |
| C4 (n) | 151 mV | 125 mV | 92 mV | 0.78 % |
| C3 (n) | 36.2 mV | 25.5 mV | 25.7 mV | 0.16 % |
| R1 (n) | 33.7 mV | 23.8 mV | 23.8 mV | 0.14 % |
| CL | 65.5 mV | 46.5 mV | 46.2 mV | - |
| CC | 151 mV | 125 mV | 92 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): none (the filter oscillates; formally 0.693 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays).

From run/m1_A/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

### B: band-pass around a floating FDNC (the series RLC scaled by s: R -> L, L -> FDNC, C -> R)

```
  in o--[ R: gR1 ]--o n1 --[ FDNC: gF1 -> C1 -> gF2 -> C2 -> gF3 ]--o out --[ L: gL1 -> C_L -> gL2 ]-- vcm
  (output across the grounded L; C1 = Q C0 keeps x1 at the input's level, C1 C2 = C0^2)
```

Transfer function: `V(out)/V(in) = s L/(s^2 M + s L + R) = (s L/M)/(s^2 + s L/M + R/M),  w0 = sqrt(R/M) = G/sqrt(C1 C2),  Q = sqrt(R M)/L = sqrt(C1 C2)/C_L`.

Element values (C0 = G/(2 pi f0) = 3.04 pF, G = 42 uS, every cell at iref 0.5 uA):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| R | `1/G` | 2.382e+04 Ohm | 2.382e+04 Ohm |
| M | `C1 C2/G^3` | 1.247e-10 Ohm s2 | 1.247e-10 Ohm s2 |
| L | `C_L/G^2` | 0.0004308 H | 0.0004308 H |

Caps drawn: C1 12.1 pF, C2 0.759 pF, CL 0.759 pF (knobs kf 1.000, kq 4.000). Model response at tt_1v2: f0 1.669 MHz, Q 5.93, peak gain 1.82, -3 dB band 1.536 MHz to 1.817 MHz; oscillates (2 poles right, 6.27 MHz). Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| R1 (n) | 251 mV | 197 mV | 160 mV | 1.5 % |
| F1 (n) | 268 mV | 176 mV | 203 mV | 1.6 % |
| F2 (n) | 85 mV | 60.8 mV | 59.3 mV | 0.39 % |
| F3 (n) | 283 mV | 219 mV | 181 mV | 1.7 % |
| L1 (n) | 90.9 mV | 64.3 mV | 64.3 mV | 0.42 % |
| L2 (n) | 302 mV | 232 mV | 196 mV | 1.9 % |
| C1 | 85 mV | 60.8 mV | 59.3 mV | - |
| C2 | 283 mV | 219 mV | 181 mV | - |
| CL | 302 mV | 232 mV | 196 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): none (the filter oscillates; formally 4.69 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays).

From run/m1_B/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

### C: band-pass around a floating FDNR (the series RLC scaled by 1/s: R -> C', L -> R, C -> FDNR)

```
  in o--[ FDNR: gF1 -> y -> gF2 -> C1 -> gF4 -> C2 -> gF5 -> y; gF3 ]--o n1 --[ R: gR1 ]--o out --|| C' -- vcm
  (output across the grounded MIM cap C'; y has no cap of its own: a loop of three integrators)
```

Transfer function: `V(out)/V(in) = (s/(R C'))/(s^2 + s/(R C') + 1/(R D)),  w0 = 1/sqrt(R D) = G/sqrt(C1 C2),  Q = w0 R C' = C'/C0`.

Element values (C0 = G/(2 pi f0) = 3.04 pF, G = 42 uS, every cell at iref 0.5 uA):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| D | `C1 C2/G` | 2.197e-19 F s | 1.977e-19 F s |
| R | `1/G` | 2.382e+04 Ohm | 2.382e+04 Ohm |
| C | `C'` | 1.215e-11 F | 7.683e-12 F |

Caps drawn: C1 7.68 pF, C2 1.08 pF, Cp 7.68 pF (knobs kf 0.948, kq 2.667). Model response at tt_1v2: f0 2.2 MHz, Q 4, peak gain 1.76, -3 dB band 1.945 MHz to 2.495 MHz; stable. Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| F1 (n) | 214 mV | 164 mV | 146 mV | 1.2 % |
| F2 (n) | 280 mV | 174 mV | 225 mV | 1.7 % |
| F4 (n) | 104 mV | 73.6 mV | 74.2 mV | 0.49 % |
| F5 (n) | 208 mV | 166 mV | 131 mV | 1.2 % |
| F3 (n) | 280 mV | 174 mV | 225 mV | 1.7 % |
| R1 (n) | 235 mV | 147 mV | 189 mV | 1.4 % |
| C1 | 104 mV | 73.6 mV | 74.2 mV | - |
| C2 | 208 mV | 166 mV | 131 mV | - |
| Cp | 87.9 mV | 62.1 mV | 62.1 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): **2.03 %** (HD2 1.7 %, HD3 1.1 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays): this filter would need k = 1.83 to meet 1 %, 5.2 dB more input-referred noise.

From run/m1_C/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

### baseline: two-integrator gm-C biquad

```
  in o--[ Gi ]--> v1 ==+== C1 -- vcm        v1 --[ G1 ]--> v2 ==+== C2 -- vcm
                 [ Gq ]-+ (v1 to v1: damping)   v2 --[ G2 ]--> v1 (inverting)
  (band-pass at v1; G1, G2 and Gi = Gq at the block's mirror ratios, blocks/filters.tsv: Q from G/Gq and C1/C2)
```

Transfer function: `V(v1)/V(in) = (s Gi/C1)/(s^2 + s Gq/C1 + G^2/(C1 C2)),  w0 = G/sqrt(C1 C2),  Q = (G/Gq) sqrt(C1/C2),  gain at f0 = Gi/Gq = 1`.

Element values (C0 = G/(2 pi f0) = 1.88 pF, G = 25.9 uS, every cell at iref 0.258 uA, 2 cells at 0.0967742 of it (G 6.53 uS)):

| element | formula | ideal value | as trimmed (f0, Q met with parasitics) |
| --- | --- | --- | --- |
| C1 | `C0 Q Gq/G` | 1.167e-12 F | 7.396e-13 F |
| C2 | `C0 G/(Q Gq)` | 3.019e-12 F | 1.94e-12 F |

Caps drawn: C1 0.74 pF, C2 1.94 pF (knobs kf 0.638, kq 0.617). Model response at tt_1v2: f0 2.2 MHz, Q 4, peak gain 1.22, -3 dB band 1.941 MHz to 2.491 MHz; stable. Ideal cells: f0 2.2 MHz, Q 4.

Swing for 50 mV peak at the input (cell: |V+ - V-|; cap: |V|), at f0 and the -3 dB edges, and the cell's measured THD of I(outp) at that amplitude (interpolated on its curve):

| cell / cap | f0 | lower edge | upper edge | cell THD at the f0 swing |
| --- | --- | --- | --- | --- |
| Gi (q) | 50 mV | 50 mV | 50 mV | 1.4 % |
| Gq (q) | 61.1 mV | 43.2 mV | 43.2 mV | 1.7 % |
| G1 (n) | 61.1 mV | 43.2 mV | 43.2 mV | 0.27 % |
| G2 (n) | 48.4 mV | 38.8 mV | 30.2 mV | 0.21 % |
| C1 | 61.1 mV | 43.2 mV | 43.2 mV | - |
| C2 | 48.4 mV | 38.8 mV | 30.2 mV | - |

Predicted THD at 50 mV, f0 (each cell's 2nd and 3rd harmonic currents with their phases through the filter): **0.303 %** (HD2 0.3 %, HD3 0.0093 %). No input attenuator or node scaling beyond the cap ratios is used; an attenuator of 1/k in front would divide every swing and the THD's HD2 by k and multiply the input-referred noise by k (the DR at 1 % THD stays).

From run/m1_base/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`); the cells' THD curves from run/gm/gm_thd/tt_1v2/ and run/gm_q/gm_thd/tt_1v2/.

## Side by side at tt_1v2

| figure | A (series RLC) | B (FDNC) | C (FDNR) | baseline (biquad) | table limit |
| --- | --- | --- | --- | --- | --- |
| cells (n / q) | 7 / 0 | 6 / 0 | 6 / 0 | 2 / 2 | - |
| supply current | 161 uA | 138 uA | 138 uA | 30.6 uA | 200 uA |
| MIM area | 0.00859 mm2 | 0.0091 mm2 | 0.0109 mm2 | 0.00178 mm2 | - |
| area estimate | 0.114 mm2 | 0.1 mm2 | 0.102 mm2 | 0.0622 mm2 | 0.04 mm2 |
| f0 (model) | 1.322 MHz | 1.669 MHz | 2.2 MHz | 2.2 MHz | 1.98 MHz .. 2.42 MHz |
| Q (model) | 3.14 | 5.93 | 4 | 4 | 3.2 .. 4.8 |
| stability | oscillates (2 poles right, 11.2 MHz) | oscillates (2 poles right, 6.27 MHz) | stable | stable | none oscillating |
| largest cell swing at f0 | 163 mV (L1) | 302 mV (L2) | 280 mV (F2) | 61.1 mV (Gq) | - |
| THD at 50 mV, f0 | - | - | 2.03 % | 0.303 % | 1 % |
| output noise, -3 dB band | 128 uV | 244 uV | 236 uV | 409 uV | stretch |
| input at 1 % THD | - | - | 27.3 mV | 164 mV | - |
| DR at 1 % THD | - | - | 43.2 dB | 50.8 dB | - |
| FOM P/(N f0 DR) | - | - | 262 fJ | 24.1 fJ | 78 fJ anchor |
| tuning, half and twice the bias | 0.798 MHz .. 2.11 MHz | 1.01 MHz .. 2.67 MHz | 1.31 MHz .. 3.54 MHz | 1.27 MHz .. 3.65 MHz | <= 1.6 MHz, >= 3 MHz |
| bias for 1.6 / 3.0 MHz | 1.32 / 3.43 x | 0.94 / 2.40 x | 0.65 / 1.56 x | 0.66 / 1.52 x | - |
| Monte Carlo sigma f0 / Q (ss_1v08, predicted) | 2.3 % / 5.8 % | 2.4 % / 16 % | 3.1 % / 14 % | 1.8 % / 5.2 % | - |
| predicted yield: trimmed / untrimmed reading | 0 / 0 | 0 / 0 | 1 / 0.694 | 1 / 0.904 | >= 0.95 |

From run/m1_<filter>/hand/tt_1v2/meas.txt, swing/tt_1v2/meas.txt and design/tt_1v2/design.txt, the Monte Carlo lines from design/ss_1v08/design.txt (`make milestone`).

Supply current, branch by branch: each cell draws what its benches measured (23 uA at the nominal bias, 12.4 uA at 0.516129 of it, 2.62 uA at 0.0967742 of it); by its mirror ratios that is 40 iref (the reference, the PMOS reference, the two cascode biases, and per half the input diodes, the core and the output mirror: flow/hand.tcl, docs/hand_sizing.md), the measured core running about 15 % above its ratio. The filter adds one branch: its reference input mirrored to every cell's iref pin (0.5 uA).

The figure of merit is P/(N f0 DR) with P = VDD x supply, N = 2 and DR the amplitude ratio of the 1 % THD output (rms) to the integrated output noise, as for the anchors: an 18th-order 3 MHz Bluetooth gm-C IF filter, 6 mW at 58 dB, about 140 fJ; a 5th-order 1 MHz polyphase filter, 1 mW at 68 dB (simulated), about 78 fJ. At 240 uW and N = 2, 78 fJ needs 57 dB.

![|H| of the four filters' models at tt_1v2, for a 50 mV input; the dashed lines are the f0 row's limits](milestone1_response.png)

The plot from run/m1_<filter>/design/tt_1v2/resp.dat (`make milestone`).

## Sensitivities at tt_1v2

S = (dX/X)/(dp/p) of f0 and Q on the model, each element moved by 1 %: each cell's G, each drawn cap, the cells' output conductance (A0 = G/gout, so S to A0 is minus that to gout), their excess phase, their input conductance.

**A (series RLC)**: G_L1 +0.50 / +0.32; G_L2 +0.50 / +0.32; G_C1 -0.26 / -0.52; G_C2 +0.27 / +0.56; G_C4 +0.27 / +0.56; G_C3 -0.26 / -0.52; G_R1 -0.03 / +0.30; C_CL -0.49 / -0.27; C_CC -0.18 / -0.20; A0 +0.00 / -0.11; phase -0.00 / +0.22; gin +0.00 / -0.69.

**B (FDNC)**: G_R1 -0.39 / -2.84; G_F1 +0.48 / +0.03; G_F2 +0.48 / +0.03; G_F3 +0.48 / +0.03; G_L1 -0.03 / +2.09; G_L2 -0.03 / +2.09; C_C1 -0.47 / +0.02; C_C2 -0.31 / +0.39; C_CL +0.01 / -1.33; A0 -0.00 / -0.11; phase -0.00 / +0.53; gin -0.00 / -0.74.

**C (FDNR)**: G_F1 -0.47 / -3.10; G_F2 +0.50 / +1.56; G_F4 +0.50 / +1.56; G_F5 +0.50 / +1.56; G_F3 -0.47 / -3.10; G_R1 +0.45 / +2.25; C_C1 -0.48 / -1.41; C_C2 -0.37 / -0.91; C_Cp -0.12 / +1.18; A0 -0.00 / -0.01; phase -0.00 / +0.48; gin -0.02 / -0.06.

**baseline (biquad)**: G_Gi +0.00 / +0.00; G_Gq +0.04 / -1.21; G_G1 +0.49 / +1.09; G_G2 +0.49 / +1.09; C_C1 -0.25 / +0.16; C_C2 -0.40 / -0.81; A0 +0.00 / -0.03; phase +0.02 / +0.64; gin +0.01 / -0.31.

From run/m1_<filter>/design/tt_1v2/sens.txt (`make milestone`).

The ideal sensitivities are +-1/2 for f0 to every G and C of a two-integrator loop and 0 or +-1 for Q; the parasitics spread them. The excess phase raises Q (the phase of a two-integrator loop takes from its damping): that is why the trimmed Q ratios sit below their ideal values.

## f0 over the corners at the nominal bias, and the bias that brings it back

f0 of the model at each corner with the drawn caps (MIM at the kit's corner) and the corner's measured cells; the bias multiple that brings it back to 2.2 MHz (G from the corner's measured G-against-bias table), Q there, and the supply at that bias. Inside the tuning range: the multiple lies between the ones that put the typical filter at 1.6 MHz and 3 MHz.

| filter | corner | f0 at nominal bias | vs 2.2 MHz | Q | bias to 2.2 MHz | Q there | inside the tuning range | supply there |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| A | tt_1v2 | 1.322 MHz | -39.9% | 3.14 | 2.13x | 5.88 | yes | 344 uA |
| A | tt_1v08 | 1.255 MHz | -43.0% | 2.9 | 2.29x | 5.78 | yes | 350 uA |
| A | ss_1v2 | 1.225 MHz | -44.3% | 2.98 | 2.41x | 5.9 | yes | 385 uA |
| A | ss_1v08 | 1.157 MHz | -47.4% | 2.66 | 2.68x | 5.61 | yes | 404 uA |
| A | ff_1v2 | 1.414 MHz | -35.7% | 3.31 | 1.91x | 5.97 | yes | 304 uA |
| A | ff_1v08 | 1.345 MHz | -38.9% | 3.06 | 2.04x | 5.88 | yes | 309 uA |
| B | tt_1v2 | 1.669 MHz | -24.1% | 5.93 | 1.50x | 9.43 | yes | 207 uA |
| B | tt_1v08 | 1.584 MHz | -28.0% | 5.41 | 1.61x | 9.34 | yes | 211 uA |
| B | ss_1v2 | 1.543 MHz | -29.8% | 5.4 | 1.69x | 9.27 | yes | 231 uA |
| B | ss_1v08 | 1.458 MHz | -33.7% | 4.79 | 1.86x | 8.87 | yes | 240 uA |
| B | ff_1v2 | 1.791 MHz | -18.6% | 6.64 | 1.34x | 9.94 | yes | 184 uA |
| B | ff_1v08 | 1.703 MHz | -22.6% | 6.03 | 1.44x | 9.86 | yes | 187 uA |
| C | tt_1v2 | 2.2 MHz | -0.0% | 4 | 1.00x | 4 | yes | 138 uA |
| C | tt_1v08 | 2.085 MHz | -5.2% | 3.94 | 1.08x | 4.05 | yes | 141 uA |
| C | ss_1v2 | 2.02 MHz | -8.2% | 3.71 | 1.13x | 3.86 | yes | 155 uA |
| C | ss_1v08 | 1.905 MHz | -13.4% | 3.65 | 1.23x | 3.9 | yes | 159 uA |
| C | ff_1v2 | 2.38 MHz | +8.2% | 4.48 | 0.90x | 4.26 | yes | 123 uA |
| C | ff_1v08 | 2.26 MHz | +2.7% | 4.39 | 0.96x | 4.32 | yes | 126 uA |
| base | tt_1v2 | 2.2 MHz | -0.0% | 4 | 1.00x | 4 | yes | 30.6 uA |
| base | tt_1v08 | 2.074 MHz | -5.7% | 3.91 | 1.08x | 4.15 | yes | 31.3 uA |
| base | ss_1v2 | 2.044 MHz | -7.1% | 3.68 | 1.10x | 3.92 | yes | 33.6 uA |
| base | ss_1v08 | 1.922 MHz | -12.6% | 3.6 | 1.20x | 4.07 | yes | 34.4 uA |
| base | ff_1v2 | 2.34 MHz | +6.3% | 4.34 | 0.92x | 4.05 | yes | 27.9 uA |
| base | ff_1v08 | 2.211 MHz | +0.5% | 4.24 | 0.99x | 4.21 | yes | 28.5 uA |

From run/m1_<filter>/hand/<corner>/meas.txt, swing/<corner>/meas.txt and design/<corner>/design.txt (`make milestone`).

## The paper's element values beside ours

- Series RLC (Figure 17): L = 0.13 mH, C = 40 pF, R = 2.7 kOhm give f0 = 2.21 MHz and Q = 0.668 (flow/hand.tcl; 200 mV / 79.5 uA at 3 MHz is 0.1335 mH). Ours for Q = 4 with one cell as R: R = 1/G = 23.8 kOhm, L = Q R/w0 = 6.89 mH, C = 1/(Q R w0) = 0.759 pF: the paper's Q = 0.67 needs R = sqrt(L/C)/Q; ours is 6 times the impedance level at 6 times the Q.
- FDNC band-pass (Figure 16a): M = 7.33 (the paper writes pF/s; as Z = s^2 M it is Ohm s^2), |Z| = w0^2 M = 1401 Ohm at 2.2 MHz. Ours: M = R/w0^2 = 1.25e-10 Ohm s^2, |Z(f0)| = R = 23.8 kOhm.
- FDNR band-pass (Figure 16b): D = 3 aF s, |Z| = 1/(w0^2 D) = 1745 Ohm at 2.2 MHz. Ours: D = C1 C2/G = 0.22 aF s, |Z(f0)| = 23.8 kOhm.

The paper's cells run 50 to 200 uA each at +-0.75 V; ours run 23 uA each, so our impedance levels are 10 to 20 times higher and our caps a few pF.

The paper's values as the hand sizing computes them: run/hand/hand/tt_1v2/design.txt (`make hand`); ours: run/m1_<filter>/hand/tt_1v2/meas.txt and design/tt_1v2/design.txt (`make milestone`).

## The table after this milestone

No binding row was revised.

Every binding row is frozen from here on: tests/cases/frozen/ holds a copy of them, of the corners and of the Monte Carlo settings, and `make selftest` (tests/frozen_table.tcl) fails when one differs.

**The Monte Carlo row's reading.** spec/mc.tsv filter_f0_ref = 2.2e6 Hz and filter_bias = 1: the f0 the window is centred on: the specification's 2.2 MHz (Hz); the reference current of every run, a multiple of the block's nominal: the nominal (no trim exists yet; the f0 bias DAC of the next release will set it, and its issue moves the reading to the code its trim picks). At ss_1v08 the nominal bias puts the baseline's f0 at -13% of 2.2 MHz in the model (run/m1_base/design/ss_1v08/design.txt, `make milestone`), so the binding reading (the untrimmed one above) needs a cell whose f0 holds over supply and process; the trimmed reading is printed beside it.
