# Hand sizing

Made by `make hand` (flow/hand.tcl, part of `make` and `make test`) from run/hand/devchar/tt_1v2/meas.txt (the device bench) and the netlist run/netlist/integ_lvs.spice; its results in run/hand/hand/tt_1v2/ (meas.txt, design.txt). Copied to docs/ by `make datasheet`. No figure here is measured on the cell: the EKV model's n and Ispec are fitted to the device bench, the rest is computed.

## Device model (EKV, fitted at tt, 1.2 V)

| | n | Ispec (as drawn) | gate C at 5 uA |
|---|---|---|---|
| NMOS M3PA+M3PB (8u/0.8u), Vsb = VDD/2 | 1.208 | 7.07 uA | 30.7 fF |
| PMOS M4PA+M4PB (80u/0.8u), body on source | 1.232 | 23.16 uA | 294.2 fF |

## Bias from the budget

Mirror ratios of the netlist, in units of iref: reference 1, PMOS reference 1, cascode biases 1 + 1, and per half the input diodes 2, the core 8 (M3/M1), the output 8: **40.0 iref** in all.

200 uA over 7 cells (rival A: floating L 2, floating C 4, floating R 1): 28.57 uA a cell, iref <= 0.714 uA; with 30% kept (the core runs about 20% above its mirror ratio, and the corner spread), **iref = 0.50 uA** (20.0 uA by the ratios).

Gate attenuation: k3 = CC3/(CC3 + CP3 + Cg_n) = 0.475, k4 = CC4/(CC4 + CP4 + Cg_p) = 0.311 (CC3 296 fF, CP3 296 fF, CC4 296 fF, CP4 363 fF).

G = (k3 gm_n + k4 gm_p)/2 at Icore = 8 iref = 4.00 uA: **38.7 uS**.

## Integrator cap

C = G/(2 pi 2.2 MHz) = 2.796 pF; unit cap_cmim 22u x 22u = 0.7295 pF -> 4 units.
The schematic draws 4 units, 2.918 pF: hand f_u = **2.108 MHz**.

## Tuning: hand G against bias

| iref (uA) | G hand (uS) | f_u hand (MHz) |
|---|---|---|
| 0.250 | 21.4 | 1.167 |
| 0.350 | 28.7 | 1.563 |
| 0.420 | 33.4 | 1.824 |
| 0.500 | 38.7 | 2.108 |
| 0.600 | 44.9 | 2.446 |
| 0.800 | 56.4 | 3.076 |
| 1.000 | 67.0 | 3.655 |

## The paper's example

- L = 0.13 mH, C = 40 pF: f0 = 1/(2 pi sqrt(LC)) = **2.207 MHz** (paper: about 2.2 MHz)
- series RLC with R = 2.7 kOhm: Q = sqrt(L/C)/R = **0.668** (paper: about 0.67)
- 200 mV / 79.5 uA at 3 MHz: L = |Z|/(2 pi f) = **0.1335 mH** (paper: about 0.13 mH)
- the same 0.13 mH from two of these cells at the nominal bias: C1 = L G^2 = 0.194 pF
