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

Gate attenuation: k3 = CC/(CC + CP + Cg_n) = 0.475, k4 = 0.334 (CC = CP = 296 fF).

G = (k3 gm_n + k4 gm_p)/2 at Icore = 8 iref = 4.00 uA: **39.9 uS**.

## Integrator cap

C = G/(2 pi 2.2 MHz) = 2.888 pF; unit cap_cmim 22u x 22u = 0.7295 pF -> 4 units.
The schematic draws 4 units, 2.918 pF: hand f_u = **2.178 MHz**.

## Tuning: hand G against bias

| iref (uA) | G hand (uS) | f_u hand (MHz) |
|---|---|---|
| 0.250 | 22.1 | 1.204 |
| 0.350 | 29.6 | 1.613 |
| 0.420 | 34.5 | 1.883 |
| 0.500 | 39.9 | 2.178 |
| 0.600 | 46.3 | 2.528 |
| 0.800 | 58.3 | 3.180 |
| 1.000 | 69.3 | 3.781 |

## The paper's example

- L = 0.13 mH, C = 40 pF: f0 = 1/(2 pi sqrt(LC)) = **2.207 MHz** (paper: about 2.2 MHz)
- series RLC with R = 2.7 kOhm: Q = sqrt(L/C)/R = **0.668** (paper: about 0.67)
- 200 mV / 79.5 uA at 3 MHz: L = |Z|/(2 pi f) = **0.1335 mH** (paper: about 0.13 mH)
- the same 0.13 mH from two of these cells at the nominal bias: C1 = L G^2 = 0.207 pF
