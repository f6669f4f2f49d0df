# Hand sizing

Made by `make hand` (flow/hand.tcl, part of `make` and `make test`) from run/hand/devchar/tt_1v2/meas.txt (the device bench) and the netlist run/netlist/integ_lvs.spice; its results in run/hand/hand/tt_1v2/ (meas.txt, design.txt). Copied to docs/ by `make datasheet`. No figure here is measured on the cell: the EKV model's n and Ispec are fitted to the device bench, the rest is computed.

## Device model (EKV, fitted at tt, 1.2 V)

| | n | Ispec (as drawn) | gate C at 5 uA |
|---|---|---|---|
| NMOS M3PA+M3PB (8u/0.8u), Vsb = VDD/2 | 1.208 | 7.07 uA | 30.7 fF |
| PMOS M4PA+M4PB (40u/0.8u), body on source | 1.236 | 11.22 uA | 174.0 fF |

## Bias from the budget

Mirror ratios of the netlist, in units of iref: reference 1, PMOS reference 1, cascode biases 1 + 1, and per half the input diodes 2, the core 8 (M3/M1), the output 8: **40.0 iref** in all.

200 uA over 7 cells (rival A: floating L 2, floating C 4, floating R 1): 28.57 uA a cell, iref <= 0.714 uA; with 30% kept (the core runs about 20% above its mirror ratio, and the corner spread), **iref = 0.50 uA** (20.0 uA by the ratios).

Gate attenuation: k3 = CC/(CC + CP + Cg_n) = 0.475, k4 = 0.386 (CC = CP = 296 fF).

G = (k3 gm_n + k4 gm_p)/2 at Icore = 8 iref = 4.00 uA: **40.6 uS**.

## Integrator cap

C = G/(2 pi 2.2 MHz) = 2.938 pF; unit cap_cmim 22u x 22u = 0.7295 pF -> 4 units.
The schematic draws 4 units, 2.918 pF: hand f_u = **2.215 MHz**.

## Tuning: hand G against bias

| iref (uA) | G hand (uS) | f_u hand (MHz) |
|---|---|---|
| 0.250 | 22.9 | 1.246 |
| 0.350 | 30.4 | 1.657 |
| 0.420 | 35.3 | 1.925 |
| 0.500 | 40.6 | 2.215 |
| 0.600 | 46.9 | 2.558 |
| 0.800 | 58.5 | 3.189 |
| 1.000 | 69.0 | 3.764 |

## The paper's example

- L = 0.13 mH, C = 40 pF: f0 = 1/(2 pi sqrt(LC)) = **2.207 MHz** (paper: about 2.2 MHz)
- series RLC with R = 2.7 kOhm: Q = sqrt(L/C)/R = **0.668** (paper: about 0.67)
- 200 mV / 79.5 uA at 3 MHz: L = |Z|/(2 pi f) = **0.1335 mH** (paper: about 0.13 mH)
- the same 0.13 mH from two of these cells at the nominal bias: C1 = L G^2 = 0.214 pF
