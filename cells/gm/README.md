# gm: the four-transistor class-AB transconductor

`I(out) = G (V(inp) - V(inn))`, tuned by the reference current into `iref`.
Pins: `vdd vss inp inn out iref`. Schematic `gm.sch`, symbol `gm.sym`.

## The core (the brief's four transistors, Figure 1 of refs/000)

M1 (NMOS, diode) and M2 (PMOS, diode) are stacked with their sources on V+ (`inp`);
the bias sources force the same current through both, so `inp` draws (almost) no current
and the gate nodes `a` = V+ + Vgs1 and `b` = V+ - Vsg2 follow V+. M3 and M4 copy those
gate voltages with their sources on V- (`inn`): with V+ > V- M3 conducts more and M4 less,
and `I3 - I4` is the class-AB signal current. V- is the low-impedance side of the cell:
it carries `I3 - I4`, so in the integrator it sits on the common-mode reference.

## What was added to the core, and why (numbers from `make`, run/gm/*/<corner>)

At 1.2 V with V+ = V- = VDD/2 the core stacks Vgs(M1) + Vsg(M2) + two Vdsat between the
rails; at ss and 1.08 V (0.54 V a side) a strong-inversion core does not fit. What made it fit:

| addition | why |
|---|---|
| M1-M4 in weak/moderate inversion (NMOS 24u/0.5u, PMOS 64u/0.5u at I0 = 5 uA; IC about 0.15) | lowest Vgs for the current: the PMOS Vsg sets the bottom margin, the NMOS Vgs (with body effect) the top |
| M2, M4 in their own n-wells, body on source (`inp`, `inn`) | removes the PMOS body effect (0.6 V of Vsb otherwise) |
| bias sources from `iref`: NMOS mirror MB0/MB1/MB4 48u/2u, PMOS MB2/MB3 96u/2u | transistor current sources, wide for low Vdsat, long for output resistance |
| replica MR1 in the PMOS reference branch | gives MB1 about the drain voltage of MB4, so the top (MB3) and bottom (MB4) currents agree; the rest of the difference flows out of `inp` (print row gm_iin, about 1 uA, that is I/G = 3 mV of offset) |
| output mirrors M5/M6 (PMOS 128u/1u) and M7/M8 (NMOS 8u/2u) | turn I3 and I4 into one push-pull output; M5 wide so `d3` stays high enough for M3, M7/M8 long and narrow so the NMOS mirror ratio stays near 1 |
| matched pairs split in halves (M1A/B ... M8A/B) with dummies MD* | common-centroid A B B A rows in layout; the dummies' gates sit on the opposite rail because KLayout LVS drops a device whose four terminals share one net |

Headroom is a measured row (`gm_headroom`: the smallest Vds - Vdsat of all the cell's
transistors). The last `make` gave 91 mV at tt/1.2 V, 52 mV at ss/1.08 V and 54 mV at ff.

## Known limit: linearity

A weak-inversion class-AB core follows an exponential law. At 50 mV peak differential the
cell's THD is about 6 % (HD2 about 5 % from the NMOS/PMOS asymmetry, HD3 about 3 %). That
row (`gm_thd`) is on the unmet list. Driving the cell as a pseudo-differential pair (how a
fully-differential filter would use it, bench `gm_thd_pd`) cancels HD2. The run measured
0.83 % to 1.02 % over the six corners. Degeneration with triode MOS (tried by hand) brought
HD3 down but put ss/1.08 V out of saturation and cut the tuning range below 3.0/1.6.
