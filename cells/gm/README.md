# gm: the balanced class-AB transconductor

`I(outp) = -I(outn) = G (V(inp) - V(inn))`, tuned by the reference current into `iref`
(nominal 0.5 uA, picked by `flow/hand.tcl` from the filter budget).
Pins: `vdd vss inp inn outp outn iref`. Schematic `gm.sch`, symbol `gm.sym`; the
datasheet is `docs/gm_datasheet.md`, the candidates it was chosen from `docs/gm_candidates.md`
(their table is also at the end of this page).

Every number below is from `make`, and each names its row of spec/spec.tsv or its run. The rows
gm_* come from the cell's benches at the six corners of spec/corners.tsv, run/gm/<bench>/<corner>/
(gm_tune: G and its tuning, supply, input current, headroom; gm_thd: THD after 11 periods and the
output match; gm_drift: 400 periods of 100 mV; gm_ac: CMRR, excess phase, G from V+ over V-;
gm_noise: noise; gm_port: port capacitances and conductances; gm_dr: the input at 1 % THD and the
dynamic range; gm_supply: G, the branch currents and PSRR against VDD; gm_se: the cell driven on one
input and balanced, in steady state), the rows gm_mc_* from the
Monte Carlo at ss 1.08 V with 40 runs, run/gm/gm_mc/mc/; docs/gm_datasheet.md names each row's run
folder. The integrator's rows are from run/integ/integ_ac/<corner>/ and, extracted,
run/integ_pex/integ_ac/<corner>/; the hand sizing from run/hand/hand/tt_1v2/; the candidates from run/cand/<candidate>/gm_cand/<corner>/. A number marked
"sizing run" comes from the exploration that chose the sizes, one marked "spine cell" from the
single-output cell this one replaced; neither is re-run by the flow.

## The core: the specification's four transistors, twice

Each half (P on `inp`, N on `inn`) is the four-transistor class-AB cell of "Simple Topology of
Tunable Floating Immittance Function Simulators without External Resistor" (Section 2.1, Figure 1):
the input drives the sources of two diodes, M1 (NMOS) and M2 (PMOS, own well), whose gate
nodes `a` = V + Vgs1 and `b` = V - Vsg2 follow it; M3 and M4 copy those gate voltages onto a
source node, and `I3 - I4` is the class-AB signal current. The spine's cell put V- on that
source node, so V- had to carry the output current and came out 5 % stronger than V+.
Here both halves put their M3/M4 sources on **one shared node `x`** that nothing else
touches, so

- both inputs are alike (gate-side, high impedance): G from V+ over G from V- is 1.000-1.001
  over the corners (row gm_gpgn; spine cell: 0.95);
- by KCL at `x` the two halves' core currents are equal and opposite; each half's output
  mirror gives one output, so `Ip = -In` is built in: |I1(outp) + I1(outn)| / |I1(outp)| is
  0.011-0.013 % at 50 mV (gm_match, <= 1 %). Only mirror mismatch is left: 4.5 % in the
  worst of 40 Monte Carlo runs (gm_mc_match; the mirrors' A/B halves are 4 to 16 um2);
- a common-mode input moves `x` with it and no current flows: CMRR 53.5-55.2 dB at 2.2 MHz
  (gm_cmrr, >= 40 dB; spine cell: 26 dB). What is left is the charge of `x`'s own
  capacitance (M4's wells are on `x`), shared equally by the two outputs. With mismatch the
  worst of 40 runs is 46.1 dB (gm_mc_cmrr): the halves' G then differ by about 1 %;
- the differential input splits +-v/2 over the halves, and the N/P asymmetry of each half
  (its HD2) cancels in `Ip - In` (gm_thd_diff).

## What was added to the core, and why

| addition | why (measured) |
|---|---|
| **quasi-floating core gates**: MIM dividers CC3/CP3 (in -> g3 -> vss) and CC4/CP4 (in -> g4 -> vss), 14u x 14u = 300 fF each but CP4, 15.5u x 15.5u = 360 fF | the linear range. A four-transistor class-AB core in weak or moderate inversion follows an exponential (sinh): 1 % THD at about 10 mV on the spine cell. More inversion cancels the square law but does not fit 1.08 V (candidate `inversion` below, make candidates, run/cand/inversion/gm_cand/<corner>: 1.8-2.2 % at 100 mV, 29 mV of headroom). The gates take k = CC/(CC + CP + Cgate) of the input (hand sizing, run/hand/hand/tt_1v2: 0.48 for the NMOS, 0.31 for the PMOS: CP4 is larger than CP3 so that a one-sided drive moves the driven half's N and P devices alike, the section on single-ended drive below), so the cores see about 0.4 of the swing: 0.44-0.46 % THD at 100 mV (gm_thd100, <= 1 %), 1 % at 189-199 mV (gm_v1pct). The caps couple **from the inputs**, not from the diode nodes `a`/`b`: the diodes then only set the gates' DC and their poles leave the signal path (excess phase -2.8 to -3.2 deg at 2.2 MHz, gm_ph; about -5 deg from `a`/`b` in a sizing run). 300 fF rather than 200 fF: the gate nodes' routing adds 30-48 fF (the extracted layout, sizing run); with 200 fF it put the extracted integrator 11 % below the schematic (sizing run of an earlier cell and layout); the present cell and layout with 300 fF read 10.4 % (make, pex_fu_tt in run/integ_pex/integ_ac/tt_1v2 against integ_fu_tt in run/integ/integ_ac/tt_1v2; pex_fu_tt is -6.0 % of the hand value, run/hand/hand/tt_1v2) |
| gate DC through **pseudo-resistors** MPR3 (PMOS a -> g3) and MPR4 (NMOS b -> g4), biased by replica diodes MQ3/MQ4 from sinks MS3/MS4 (MS3 a 0.5u/25u copy on `nref`: 9.5 nA at tt_1v2 since the reference went to L = 4u, 13.3 nA before; MS4 15 nA; one-off op points); their gates **bootstrapped** by CB3 (8.2u x 8.2u, a -> r3) and CB4 (5.5u x 5.5u, b -> r4) | the gates need the DC of `a` and `b` (the class-AB quiescent current) without a signal path. A pseudo-resistor must sit well above 1/(2 pi 2.2 MHz C), so the divider is capacitive at f0, and well below ~1 GOhm, so the thin oxide's gate leakage (8 pA seen on a 12 um2 NMOS, sizing run) does not move the gate's DC. The replica gives it a Vgs that tracks the process; its value came out 1e7 to 6e7 Ohm over the corners (sizing runs). Below that corner the dividers are bypassed: G at DC is about 2.7 x G at 2.2 MHz (2.70, make candidates, run/cand/att/gm_cand/tt_1v2), so every G of this cell is taken at 2.2 MHz (gm_tune). The bootstraps make each pseudo-resistor's gate follow its far end at f0 by the share that leaves its I-V odd over the swing, so it does not rectify the signal (the section on single-ended drive below) |
| **balanced pair on one source node** (above) | two outputs, Ip = -In, CMRR, both inputs alike |
| M2, M4 in their own n-wells (M2 body on its input, M4 on `x`) | no PMOS body effect (0.6 V of Vsb otherwise) |
| input diodes M1/M2 at a quarter of the core's width (M3/M1 = 4), diode branch 2 iref | the diodes only set DC now: less current there (the core runs 8 iref a half) |
| **cascoded output mirrors** M5/M6 + MC6 (PMOS), M7/M8 + MC8 (NMOS); gates `vcp`/`vcn` from replica stacks MCB1-6 that copy M5 and M7 | the attenuation divides G, not the output current, so plain mirrors (about 2 uS out) left an integrator only 27 dB of gain over loss (sizing run); with cascodes G(f_u)/gout = 45.5-47.1 dB (integ_a0, >= 30 dB). The replicas put Vds(M6) near Vsg(M5) and Vds(M8) near Vgs(M7), a little above since MCB3 is 1u/2u and MCB6 4u/0.5u (the supply section below), so the mirrors copy 1:1 within 0.5 % (M6PA over M3PA at 1.2 V: make, run/gm/gm_supply/<corner>, branches.dat) |
| transistor bias from `iref`: two stacked NMOS diodes, MBC0 (gate and drain on `iref`) over MB0 (on the internal net `nref`), so `iref` stands two Vgs up, about VDD/2; the first copy MB1 (gate `nref`) under its cascode MBC1 (gate `iref`, drain `pb`); the NMOS copies MB4P/N, MCB4 and MS3P/N on `nref`; PMOS MB2 (pb), MB3P/N | transistor current sources, long (L = 4u, W/L 2 per unit) for output resistance and matching: the reference pair MB0/MB1 sets every current of the cell, so its area sets most of G's mismatch (the mismatch section below). The cascode holds MB1's drain 125-132 mV above MB0's Vgs (ss_1v08, tt_1v2; one-off op points of integ_ac's deck) whatever VDD: from 1.2 to 1.08 V MB1 moves -0.2 % and the PMOS copies through `pb` (MB3P) -0.6 to -1.1 % (make, run/gm/gm_supply/<corner>, branches.dat; the supply section below). The input current is what a diode branch's top (MB3) and bottom (MB4) copies differ by: 0.24-0.27 uA at each input in a sizing run of an earlier reference (MB1's drain set by a 4u/0.5u NMOS), -16 to +111 nA now (gm_iin) |
| matched parts split in A/B halves (M1-M8, MC6, MC8) and dummies MD* | common-centroid rows in the layout (P A, N A, N B, P B); the dummies' gates sit on the opposite rail because KLayout LVS drops a device whose four terminals share one net |

Supply current 22.7-23.0 uA at 1.2 V (gm_idd, <= 200 uA / 7 = 28.57 uA: rival A has seven
transconductors, floating L 2 + floating C 4 + floating R 1, and a cell counts both halves and
its bias branches). By the mirror ratios the cell takes 40 iref = 20 uA (the hand sizing's count,
run/hand/hand/tt_1v2); at tt_1v2 it draws 15 % more (gm_idd), the core running above its ratio
because M3 sits at a lower Vds than the M1 diode it copies.

G at 2.2 MHz is 38.0-41.3 uS at the nominal bias (gm_G_nom) and rises monotonically with it, by
2.62-2.72 x from half to twice the nominal iref (gm_mono, gm_tune_ratio >= 1.875;
docs/gm_datasheet.md plots it with the hand model).

Headroom is a row (gm_headroom: the smallest Vds - vdss of every transistor but the dummies,
the pseudo-resistors, which sit at Vds = 0 by design, and the diode-connected transistors, whose
Vds is their Vgs): 36.0 mV at ss/1.08 V (the output cascodes MC6; the core's M3 39 mV, the sinks
MB4 61 mV; run/gm/gm_tune/ss_1v08, opdev.txt), 75-138 mV at the other corners. Counted
with the diodes it read 52.6 mV at ff/1.08 V (a run from before the diodes were left out, not
re-run by the flow), where the NMOS replica diode MQ4 runs at a few nA: a diode cannot leave
saturation, and what a few UT of margin costs it is a copy error of its mirror, e^(-Vds/UT). It
mattered for the filters: their low-bias cells, then at an eighth of the bias, read 18 mV on their
reference diode MB0 at the tuning's low end in a run of the same kind (blocks/filter_base).

## The supply: what moved G, and what changed

A gm-C filter's f0 follows G, so G must not follow VDD. The cell before this change (commit
988ffd4, the same benches) lost 7.6 % of G at tt from 1.2 to 1.08 V (8.4 % at ss, 7.1 % at ff)
and its supply current 9 %; the baseline's f0 fell 8.3 % with it (make at that commit,
run/filter_base/filt_ac/<corner>). bench/gm_supply.sp now measures it: G and the branches from
1.0 to 1.3 V at each MOS corner with the inputs and outputs at VDD/2 (rows gm_dG_vdd, gm_dI_vdd,
gm_psrr; run/gm/gm_supply/<corner>/, supply.dat and branches.dat; the datasheet plots it).

Where it came from (op points of the cell alone at 1.2 and 1.08 V, sizing runs of the old and new
netlists, not re-run by the flow):

| term | device | old cell, 1.2 -> 1.08 V (tt) | why |
|---|---|---|---|
| the reference's first copy | MB1 | -7.2 % (1.148x MB0 at 1.2 V, 1.065x at 1.08 V) | its drain sat a PMOS Vsg and MR1's Vgs below VDD: 0.382 V at tt_1v2, 0.285 V at tt_1v08, against MB0's 0.211 V; every PMOS copy (MB3, MCB1, MS4) follows through `pb` |
| the level-shifter's sink | MB4P/N | -5.0 % | its drain is `b` = V(in) - Vsg(M2): it moves with the common mode, VDD/2 |
| the core's own drain | M3 | -3.7 % of the core current with ideal level-shifter currents (-3.9 % ss, -3.7 % ff) | `d3` = VDD - Vsg(M5) and `x` = VDD/2: M3's Vds moves 60 mV; held one side at a time, the top (M3) moves the core 7.2 % per 120 mV and the bottom (M4, a PMOS) 0.8 % |
| the level-shifter's top source | MB3P/N | -0.5 % beyond MB1's | a PMOS: 0.13 % per 0.1 V at L = 10u, a few tenths at 2u |

The cause is the NMOS output resistance of this kit, not the length: a 4u/L NMOS mirror at
0.5 uA copies 11.0 % more per 0.1 V of drain voltage at L = 0.8u, 10.5 % at 1u, 8.6 % at 2u, 6.9 % at
4u and 5.5 % at 8u (sizing run, tt); 8 PMOS 1u/10u at 62.5 nA copy 0.13 % more per 0.1 V.

What changed:

- **the reference**: the diode MB0 sits under a second diode MBC0 (1u/8u, so `iref` stands two
  Vgs up, about VDD/2), and the first copy MB1 under a cascode MBC1 (4u/2u, gate on `iref`): MB1's
  drain is MB0's Vgs plus the difference of the two cascodes' Vgs (MBC0 at a sixteenth of MBC1's
  W/L), whatever VDD. MBC0 was 1u/4u (about 90 mV of difference at tt and ss, sizing run) until
  MB0/MB1 went to L = 4u for matching (the mismatch section): the longer MB1 has a larger vdss,
  and the baseline's tuning at ff_1v2 then read 24.7 mV of headroom at half the bias, on MB1 of
  its low-bias cells, under gm_headroom's 30 mV; at 1u/8u it read 32.3 mV there (sizing runs of
  the baseline's filt_tune in a copy of the repository, not re-run by the flow). MB1 now moves -0.2 to -0.3 % from 1.2
  to 1.08 V (make, run/gm/gm_supply/<corner>, branches.dat; was -7.2 %); MR1 is gone. MBC0's
  narrow W/L keeps MB1 out of the diode's few-UT margin in the cells a filter runs at a tenth of
  the bias.
- **the level-shifter's PMOS diodes M2 and the core's M4 twice as wide** (10u and 40u a half,
  the ratio 4 kept): Vsg(M2) falls about 20 mV, and `b`, the sinks' drain, rises by as much; at
  ss 1.08 V that margin is what the tuning's top (3.0 MHz) spends.
- **the cascode-bias replicas a step denser** (MCB3 1u/2u, MCB6 4u/0.5u): `vcn` and `vcp` stand
  higher, so M8 and M6 sit above their diodes' Vgs at the fast corner's low bias, where they
  read a few mV of margin before.
- the block's reference mirror gets the same cascoded reference (blocks/filter_base).

What is left is the sinks and the core (rows gm_dG_vdd and gm_dI_vdd, both on the unmet list):
G moves -4.8 to -5.4 % and the core current -5.8 to -6.4 % from 1.2 to 1.08 V (make,
run/gm/gm_supply/<corner>). Three attempts at them, sizing runs of the cell alone:

1. a reference whose drain follows the sinks' (MB0 under a cascode with its gate on `x`, its gate
   set by a follower from `iref`, MB1 at a fixed drain): the sinks copy within 0.7 %, MB1 rises
   4.6 % and G moves -2.2/-2.5/-2.2 % (tt/ss/ff). Refused: the follower's level shift shrinks
   with the current, so at the fast corner's low bias the cascode sits 0.17-0.20 V into triode;
   the filter's cells span 40x in current (0.04 to 1.5 of the cell's nominal bias over the tuning).
2. the same with every bias NMOS at L = 1u or 0.8u (more DIBL in the reference, more
   compensation): -1.8/-2.2/-1.8 %, with the sinks' area, hence their matching, a quarter.
3. self-cascoded sinks (a 4x wider top device on the sink's gate): 9x less copy error per volt,
   but the composite needs about 0.16 V at its drain and `b` sits at 0.15-0.17 V at ss 1.08 V.

Holding G flat against the core's own DIBL means moving the level-shifter currents the other way
(attempt 1 moves MB1 by 4.6 %), so "G and every current within 2 %" asks for a core whose Vds does
not move: a cascode there does not fit 1.08 V (VDD - VDD/2 = 0.54 V against Vsg(M5) + two Vdsat).
The filter meets its binding rows with the rest: f0 moves -5.8 to -6.3 % (row base_df0_vdd), and its
slow corner at 1.08 V sits at 2.019 MHz, 8 % under 2.2 MHz, at the nominal bias (blocks/filter_base/README.md).

## Linearity (docs/gm_datasheet.md plots THD against amplitude at every corner)

The best and worst corner of rows gm_thd10, gm_thd25, gm_thd, gm_thd100, gm_thd200 and gm_thd400
(make, run/gm/gm_thd/<corner>):

| THD of I(outp), after 11 periods | 10 mV | 25 mV | 50 mV | 100 mV | 200 mV | 400 mV |
|---|---|---|---|---|---|---|
| best corner | 0.041 % | 0.103 % | 0.21 % | 0.44 % | 1.01 % | 2.4 % |
| worst corner | 0.044 % | 0.109 % | 0.22 % | 0.46 % | 1.07 % | 3.0 % |

The single output's THD grows about linearly with amplitude: HD2 of the output mirrors,
whose N and P halves do not copy alike. In `Ip - In` that cancels and HD3 is left:
0.12-0.17 % at 100 mV (gm_thd_diff). Rows: gm_thd (50 mV) and gm_thd100 (100 mV), both
<= 1 % at all six corners.

**The gates' DC no longer follows the amplitude.** Before the pseudo-resistors' gates were
bootstrapped (the next section) they rectified the part of the swing across them, so under a
large signal the gates' DC, the quiescent current and G moved, with the gate nodes' R C of tens of
us: gm_drift's 100 mV for 400 periods raised G by 6.2-7.0 % (gm_gdrift, make at commit 4d3f980).
gm_drift still holds that sine for 400 periods: G moves -0.04 to -0.41 % (gm_gdrift) and THD
settles at 0.43-0.45 % (gm_thd100s; make, run/gm/gm_drift/<corner>); bench/gm_se.sp now reads
every large-signal figure of the cell in steady state, driven both ways (next section). The rows
above are taken after 11 periods.

## Driven as the filters drive it: the pseudo-resistors bootstrapped (bench/gm_se.sp; docs/gm_datasheet.md plots it)

Every filter drives its cells on one input with the other on vcm or a quiet node, and the rivals'
floating simulators put 150-325 mV on one terminal of the cells that read them. The rows above read
the cell with balanced drive. bench/gm_se.sp drives it both ways at 50, 100, 180 and 250 mV, each
amplitude until the fundamental of I(outp) moves by 0.25 % or less over 50 periods (row
gm_se_drift), and reads in steady state THD of I(outp), G at f0 over the small-signal G, the supply
over its rest value and each core gate's DC shift (rows gm_se_* for inp alone, the filters' drive,
gm_bal_* for +/-v/2; flow/gmse.tcl adds the input at 1 % THD, gm_se_v1pct and gm_bal_v1pct).

**What moved the gates.** A pseudo-resistor (MPR3: PMOS from `a` to g3, its gate `r3` a replica
diode MQ3 below `a`) sees `a`'s whole swing at one end (a = V(in) + Vgs(M1)) and k times it at the
other (g3, the divider's tap). Its gate hangs on a diode at a few nA, whose 1/gm (several MOhm) is
larger than the gate node's capacitance at 2.2 MHz, so `r3` stays nearly still: the device conducts
exponentially in whichever terminal is higher and charges g3 toward `a`'s peaks, a peak detector.
In weak inversion (EKV, bulk fixed) its mean current is zero when g3's DC sits
UT ln(I0(|1 - r/n| V/UT) / I0(|k - r/n| V/UT)) above `a`'s (I0 the modified Bessel function, V the
input's peak, r the share of it the gate follows, n the slope factor): with r near 0 that is +84 mV
at k = 0.475 and 180 mV, which the cell alone at 0.48 of its bias read (g3p +84 mV after 1200
periods, sizing run); and it is zero for every amplitude when r/n = (1 + k)/2, the gate following
the mean of its two terminals (r about 0.9 for g3, 0.8 for g4). A shift of g3 up and g4 down turns
the driven half's core on harder, so its quiescent current, its G and the supply grow with the
signal, and the two halves end at different currents: HD2 in the differential output too.

**The second cause: the halves' N/P balance.** With the four pseudo-resistors replaced by linear
100 MOhm resistors (a question put to the simulator, not a circuit), the cell at 0.48 of its bias
driven on inp alone still read HD2 2.0 % at 180 mV in (I(outp) - I(outn))/2, balanced drive 0.01 %.
By KCL at `x` a single-ended drive would split evenly over the halves if each half's current were
a function of one voltage, but the driven half's NMOS gate takes k3 = 0.475 of the input and its
PMOS gate k4 = 0.33, and the two devices' exponentials do not match. Sweeping CP4 (linear
resistors, 30 periods, sizing runs): 11u 5.9 %, 12.5u 3.9 %, 14u 2.0 %, 15.5u 0.2 %, 16u 0.4 %,
18u 2.6 %, 20u 4.6 % of HD2, a minimum near 15.5u; equal attenuation (k3 = k4 = 0.4: CP3 16.6u,
CP4 10u) read 9.8 %).

**What changed.** CB3P/N (8.2u x 8.2u MIM, about 100 fF) from `a` to `r3`, CB4P/N (5.5u x 5.5u,
about 46 fF) from `b` to `r4`: each pseudo-resistor's gate now follows its far end by the ratio of
CB to the gate node's own capacitance (MQ3's and MPR3's gate capacitance), near the (1 + k) n/2 that
cancels the rectification, and its DC is still the replica's. CP4P/N went from 14u to 15.5u, k4 from
0.33 to 0.31 (hand sizing, run/hand/hand/tt_1v2), which balances the driven half's N and P drive.
Every bias, size and the small-signal path are unchanged: the bootstraps load `a` and `b` (diode
nodes of tens of kOhm) and not the inputs. The sizes came from sweeps of CB3 and CB4 at 180 mV
(inp alone, 600 periods, the cell at 0.1 to 1.5 of its bias at tt_1v2, ss_1v08 and ff_1v2; sizing
runs): at 0.48 of the bias at tt the gate shifts pass through zero near CB3 = 8.5u and CB4 = 5.7u,
the slow corner (MIM at cap_wcs, larger against the MOS capacitance) reads g3 lower than the fast
one, and a larger bias moves g3 down and g4 up (the replica's gm adds to the bootstrap). At
8.2u/5.5u the largest shift at 180 mV over 0.48, 1 and 1.5 of the bias at the three corners was
-10.8 mV (g3p, ss_1v08 at 1.5x).

**Three attempts** (bench/gm_se.sp through `tclsh flow/gmse.tcl CORNER att/vN NETLIST`, the cell's
netlist edited for each, at the three corners make test runs; sizing runs in run/att/, not re-run
by the flow). Inp alone: the input at 1 % THD of I(outp), the shift of g3p and g4p, G and the supply
under 100 mV over their values at rest; the range over tt_1v2, ss_1v08, ff_1v2:

| cell | 1 % THD | g3p shift | g4p shift | G under 100 mV | supply under 100 mV |
|---|---|---|---|---|---|
| before (commit 4d3f980) | 86-113 mV | +26 to +29 mV | -4 to -8 mV | +11.6 to +12.9 % | 1.21-1.23x |
| 1: the replicas' sinks MS3, MS4 10x wider, so that MQ3/MQ4's gm makes `r` follow `a`/`b` | 128-145 mV | -12.6 to -12.8 mV | +6.0 to +7.2 mV | -7.7 to -8.3 % | 0.95-0.96x |
| 2: the bootstraps CB3, CB4 alone (CP4 14u) | 141-189 mV | -0.7 to +0.9 mV | +0.2 to +1.0 mV | +0.1 to +0.4 % | 1.03x |
| 3: CP4 15.5u alone (pseudo-resistors as before) | 116-164 mV | +26 to +30 mV | -4 to -8 mV | +12.0 to +13.6 % | 1.21-1.23x |
| 2 and 3: the cell as drawn now | 183-227 mV | -0.8 to +0.9 mV | +0.9 to +1.6 mV | -0.3 to 0.0 % | 1.02-1.03x |

Attempt 1 overshoots (r = 1 > the 0.9 that cancels, by the model above) and costs 10x the replicas'
current; attempt 2 removes the rectification but the core's own HD2 under a one-sided drive keeps
ss_1v08 at 141 mV; attempt 3 alone leaves the rectification. Both together meet the aims at every
corner: the input at 1 % THD 150 mV or more (gm_se_v1pct), the gates within 10 mV (gm_se_dg*100),
G within 5 % (gm_se_g100) and the supply within 1.5x (gm_se_idd100) at 100 mV.

At the six corners (make, run/gm/gm_se/<corner>), driven on inp alone: THD of I(outp) 0.17-0.21 %
at 50 mV, 0.35-0.47 % at 100 mV (gm_se_thd100, <= 1 %) and 0.64-0.98 % at 180 mV; 1 % at 183-227 mV
(gm_se_v1pct, >= 150 mV); the four gates' shifts within -0.75 to +1.63 mV at 100 mV (gm_se_dg*100,
+/-10 mV) and -7.0 to +4.0 mV at 180 mV; G at f0 0.997-1.002 of its small-signal value at 100 mV
(gm_se_g100, 0.95-1.05) and 0.967-1.021 at 180 mV; the supply 1.024-1.030x its rest value at 100 mV
(gm_se_idd100, <= 1.5x) and 1.05-1.11x at 180 mV. Balanced: 1 % at 192-202 mV (gm_bal_v1pct), the
gates within 1.0 mV at 100 mV. Every amplitude settled to 0.25 % over 50 periods within 150-350
periods (gm_se_drift; run/gm/gm_se/<corner>/design.txt). Driven on one input the cell now reads
less THD than balanced at 50 mV at five corners (1.6-22 % less, the most at ss_1v08) and 0.7 %
more at ff_1v2.

The cost: 4 MIM caps and 2 larger ones, about 280 um2 of MIM more (row integ_area: the integrator's
layout went from 0.01736 to 0.01858 mm2, make signoff, run/integ/layout/good/area.out). The
bootstrap ratio counts the routing's capacitance on `r3`/`r4` (the integrator's extraction puts
36-73 fF on them, blocks/integ/README.md); the cell's rows are not yet re-simulated on its own
extraction (the cell's layout is a later step).

## At the baseline's biases (blocks gm_n and gm_q, for the first milestone)

The baseline filter runs its cells on mirror branches of the nominal reference (blocks/filters.tsv):
G1 and G2 at 16/31 = 0.52 of it, the input and damping cells Gi and Gq at 3/31 = 0.097. The
benches gm_tune, gm_thd, gm_ac, gm_noise and gm_port run the cell again at both (`make milestone`,
part of `make`): block gm_n at 0.52 (run/gm_n/<bench>/<corner>), block gm_q at 0.097
(run/gm_q/<bench>/<corner>). At tt_1v2, against the nominal bias (make, run/gm/<bench>/tt_1v2):

| tt_1v2 | nominal (gm) | 0.52 (gm_n) | 0.097 (gm_q) |
|---|---|---|---|
| G at 2.2 MHz (gm_tune) | 40.9 uS | 25.3 uS, 1.62 x smaller | 6.35 uS, 6.4 x smaller |
| G from half to twice the bias (gm_tune) | 2.64 x | 2.85 x | 3.47 x |
| THD of I(outp) at 50 mV (gm_thd) | 0.21 % | 0.34 %, 1.65 x larger | 1.47 %, 7.0 x larger |
| THD of I(outp) at 100 mV (gm_thd) | 0.44 % | 0.73 % | 2.93 % |
| excess phase at 2.2 MHz (gm_ac) | -2.9 deg | -3.7 deg | -11.8 deg |
| CMRR at 2.2 MHz (gm_ac) | 55.2 dB | 48.2 dB | 30.3 dB |
| input noise at 2.2 MHz (gm_noise) | 74 nV/rtHz | 90 nV/rtHz | 168 nV/rtHz |
| output conductance (gm_port) | 190 nS | 103 nS | 10.5 nS |
| supply current, its own bias branches included (gm_tune) | 23.0 uA | 12.4 uA | 2.62 uA |
| headroom without the diodes (gm_tune) | 131 mV (MC6) | 154 mV (M8) | 93 mV (MB1) |

At 0.097 the CMRR is below the 40 dB that row gm_cmrr holds the cell to at its nominal bias.
Counted with the diodes, the headroom at an eighth of the bias read 32 mV at tt_1v2 (a run from
before the diodes were left out: its reference diode MB0 at 62 nA). docs/milestone1.md has the
cell model's table per corner at the three biases. Linearity does not come cheaper with
less current: such a cell only serves where a resonator filters its harmonics (the baseline's
input and damping cells).

## Noise and dynamic range

The price of the attenuation is noise: 74-77 nV/rtHz input-referred at 2.2 MHz (gm_vn),
about 4.6 times the spine cell's 16 nV/rtHz. Most of it is the output mirrors' channel
noise, which the attenuation does not divide while it divides G. Over f0/Q (550 kHz) that is
55-58 uV (gm_vn_int). With the input at 1 % THD (after 11 periods) the cell's dynamic range is
67.5-67.9 dB (gm_dr), 54.1-54.4 dB per microampere (gm_dr_ua = DR - 10 log10(idd/1 uA)).
The spine cell: about 10 mV at 1 % over 11.7 uV at 30 uA, about 55.6 dB, 40.8 dB per
microampere.

## Mismatch (make, run/gm/gm_mc/mc: 40 runs at ss 1.08 V)

G sigma/mean 2.6 % (gm_mc_G_sigma), all 40 runs within +/-10 % of the no-mismatch G
(gm_mc_yield 1.0); worst output match 4.5 % (gm_mc_match), worst CMRR 46.1 dB (gm_mc_cmrr),
largest DC output offset 0.66 uA (gm_mc_ioff; over G at DC, about 2.7 x 40 uS, some 6 mV at the
input). The integrator (integ_mc_yield, run/integ/integ_mc/mc): f_u sigma 2.6 %, all 40 runs
within +/-10 %, the widest -5.8 % (seed 10) and +5.7 % (seed 21) of the no-mismatch f_u.

What sets the spread: with the reference pair at 4u/2u, G's sigma was 3.5 % and one run in 40
(seed 6, one of the ten `make test` draws) put the integrator's f_u 10.01 % under its no-mismatch
value. Each device's draws (Vth, mobility factor, W, L) set back to nominal one at a time in
that run, with integ's f_u measured again each time (ngspice `alter` of the instance parameters;
a one-off run, not re-run by the flow): the reference diode MB0 (Vth -2.5 mV, 1.8 sigma) gave
4.7 points of the 10, its first copy MB1 (+3.7 mV, 2.7 sigma) 3.6, an input diode M1PB (-9.3 mV,
1u x 0.8u) 1.7, the cores' M3PA and M3NA 0.8 and 0.7, every other device under 0.3. MB0 and MB1
set every current of the cell, and the kit's Vth sigma is 3.9 mV um / sqrt(W L) for NMOS: at
8 um2 they were 1.4 mV each. Both went to 8u/4u (32 um2, 0.7 mV), and the NMOS copies on `nref`
with them to L = 4u (MB4P/N 16u/4u, MCB4 8u/4u), so that each still copies its reference at its
own length. The mismatch draws keep their order, so the same seeds land on half the Vth offsets
there: seed 6 then read -1.5 %, and the integrator's sigma went from 3.45 % to 2.61 % (make at commit
b3874f4). The cost was area: the integrator's layout grew from 0.01583 to 0.01736 mm2 (make signoff at that
commit, run/integ/layout/good/area.out), and MB1's larger vdss took the headroom of the baseline's
low-bias cells under 30 mV at the fast corner until MBC0 went to 1u/8u (the reference bullet
above).

## Candidates (measured)

<!-- candidates:begin -->
| candidate | idd (uA) | G (uS) | CMRR (dB) | THD Ip 100 mV (%) | THD Ip 200 mV (%) | THD Ip-In 100 mV (%) | V1% (mV pk diff) | vn (nV/rtHz) | DR (dB) | DR/uA (dB) | headroom (mV) | notes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pd | 26.14 (ff_1v2) / 22.93 | 52.05 (ss_1v08) / 70.16 | -6.0 (ff_1v2) / -6.0 | 9.70 (ff_1v2) / 8.78 | 18.66 (ff_1v08) / 17.97 | 6.16 (ss_1v08) / 5.36 | 11 (ff_1v2) / 13 | 53.8 (ss_1v08) / 48.6 | 46.9 (ff_1v2) / 48.1 | 32.8 (ff_1v2) / 34.5 | 19 (ff_1v2) / 57 | two old single-output cells, V- of both on the bench's ideal vref; nothing rejects a common-mode input: a fully-differential filter needs CMFB on its outputs and a low-impedance VDD/2 for V-; G(VDD 1.08 V)/G(VDD 1.2 V) 0.87 to 0.89 over the MOS corners |
| xtie | 25.45 (ff_1v2) / 22.96 | 66.26 (ss_1v08) / 87.07 | 45.3 (ss_1v08) / 46.5 | 5.33 (ss_1v08) / 4.68 | 13.05 (ss_1v2) / 12.43 | 5.16 (ss_1v08) / 4.59 | 38 (ss_1v08) / 43 | 38.1 (ss_1v08) / 34.0 | 59.7 (ss_1v08) / 61.6 | 46.9 (ss_1v08) / 48.0 | 28 (ff_1v2) / 66 | both halves' M3/M4 sources on one floating node x (Ip = -In by KCL, self common-mode rejection); the spine's sizes; G(VDD 1.08 V)/G(VDD 1.2 V) 0.88 to 0.90 over the MOS corners |
| inversion | 25.17 (ff_1v2) / 22.95 | 58.44 (ss_1v08) / 73.35 | 47.8 (ss_1v08) / 49.1 | 2.15 (ss_1v08) / 1.89 | 6.59 (ss_1v2) / 6.23 | 2.09 (ss_1v08) / 1.85 | 65 (ss_1v08) / 71 | 42.7 (ss_1v08) / 38.9 | 63.3 (ss_1v08) / 64.8 | 50.4 (ss_1v08) / 51.2 | 29 (ff_1v08) / 67 | xtie with the core W/L 4x smaller (more inversion); G(VDD 1.08 V)/G(VDD 1.2 V) 0.90 to 0.92 over the MOS corners |
| iso | 25.05 (ff_1v2) / 22.96 | 48.76 (ss_1v08) / 60.11 | 49.0 (ss_1v08) / 50.4 | 1.02 (ss_1v2) / 0.93 | 3.42 (ss_1v2) / 3.33 | 0.94 (ss_1v2) / 0.86 | 99 (ss_1v2) / 104 | 51.2 (ss_1v08) / 47.2 | 65.6 (ss_1v2) / 66.5 | 52.4 (ss_1v2) / 52.9 | 15 (ss_1v08) / 67 | inversion with W/L 2x smaller again and the NMOS bodies on their sources: needs isolated p-wells (triple well), simulation only; G(VDD 1.08 V)/G(VDD 1.2 V) 0.91 to 0.93 over the MOS corners |
| degen | 25.45 (ff_1v2) / 22.96 | 29.37 (ss_1v08) / 45.01 | 40.2 (ss_1v08) / 42.8 | 0.80 (ss_1v2) / 0.77 | 2.14 (ss_1v2) / 2.12 | 0.64 (ff_1v2) / 0.63 | 117 (ss_1v2) / 119 | 73.3 (ss_1v08) / 56.4 | 63.8 (ss_1v08) / 66.1 | 51.1 (ss_1v08) / 52.5 | 28 (ff_1v2) / 66 | xtie with x split, triode NMOS MT1 (gate on vdd) between the halves for about 2x degeneration at the typical corner; G(VDD 1.08 V)/G(VDD 1.2 V) 0.80 to 0.86 over the MOS corners |
| multitanh | 25.28 (ff_1v2) / 22.96 | 56.99 (ss_1v08) / 72.09 | 47.8 (ss_1v08) / 49.1 | 2.21 (ss_1v08) / 1.93 | 6.74 (ss_1v2) / 6.33 | 2.15 (ss_1v08) / 1.89 | 64 (ss_1v08) / 70 | 43.0 (ss_1v08) / 39.1 | 63.1 (ss_1v08) / 64.7 | 50.3 (ss_1v08) / 51.1 | 30 (ff_1v08) / 68 | inversion sizes, M3/M4 split in two sub-cores skewed +/-30 %; an expansive (sinh-like) core gains nothing from offsets; G(VDD 1.08 V)/G(VDD 1.2 V) 0.90 to 0.92 over the MOS corners |
| att | 22.96 (tt_1v2) / 22.96 | 38.01 (ff_1v08) / 40.94 | 53.5 (ss_1v08) / 55.2 | 0.45 (ss_1v08) / 0.43 | 1.06 (ss_1v08) / 1.02 | 0.17 (ss_1v2) / 0.15 | 190 (ss_1v08) / 196 | 77.2 (ff_1v08) / 74.4 | 67.6 (ss_1v08) / 68.0 | 54.3 (tt_1v08) / 54.4 | 36 (ss_1v08) / 82 | the chosen cell (cells/gm/gm.sch): capacitive attenuation at the core gates, quasi-floating gates (pseudo-resistors), cascoded outputs; the reference bias; DC slope G_dc = 2.70 x G (tt_1v2); G(VDD 1.08 V)/G(VDD 1.2 V) 0.95 to 0.95 over the MOS corners |

Best on the worst-corner DR per microampere among the candidates whose transistors all stay in saturation at every corner: **att** (54.3 dB).
From run/cand/<candidate>/gm_cand/<corner>/meas.txt (`make candidates`, part of `make`). Method, bias and corners: docs/gm_candidates.md.
<!-- candidates:end -->
