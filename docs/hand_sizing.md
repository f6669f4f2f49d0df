# Hand sizing (made by flow/hand.tcl from run/hand/devchar)

## Device model (EKV, fitted at tt, 1.2 V)

| | n | Ispec (W/L as drawn) |
|---|---|---|
| NMOS 24u/0.5u, Vsb = VDD/2 | 1.211 | 33.88 uA |
| PMOS 64u/0.5u, body on source | 1.252 | 30.78 uA |

## Bias from the budget

200 uA over 5 cells, 6 branches of I0 each: I0 <= 6.67 uA; with 25% kept for the corner spread of the supply, **I0 = 5.0 uA**.

G = n_n gm_n + gm_p = 306.3 uS at I0.

## Integrator cap

C = G/(2 pi 2.2 MHz) = 22.16 pF; unit cap_cmim 30u x 30u = 1.3548 pF (area and perimeter terms of the kit model) -> 16 units.
The schematic draws 16 units, 21.68 pF: hand f_u = **2.249 MHz**.

## Tuning: hand G against bias

| I0 (uA) | G hand (uS) | f_u hand (MHz) |
|---|---|---|
| 2.5 | 162.3 | 1.191 |
| 3.5 | 221.7 | 1.628 |
| 5.0 | 306.3 | 2.249 |
| 6.0 | 360.0 | 2.643 |
| 8.0 | 462.0 | 3.392 |
| 10.0 | 557.8 | 4.096 |

## The paper's example

- L = 0.13 mH, C = 40 pF: f0 = 1/(2 pi sqrt(LC)) = **2.207 MHz** (paper: about 2.2 MHz)
- series RLC with R = 2.7 kOhm: Q = sqrt(L/C)/R = **0.668** (paper: about 0.67)
- 200 mV / 79.5 uA at 3 MHz: L = |Z|/(2 pi f) = **0.1335 mH** (paper: about 0.13 mH)
- the same 0.13 mH from two of these cells at I0: C1 = L gm^2 = 12.19 pF
