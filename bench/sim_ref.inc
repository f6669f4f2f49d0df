* (bench/sim_ref.inc, inlined by flow/bench.tcl) The ideal element's parts, measured at the corner:
* reference cell (G at f0 and its input capacitance), a second one for its output capacitance,
* both at the first cell's bias (set in .control), and one unit of the drawn MIM
Vdd3 vdd3 0 {vsup}
Ir3 vdd3 iref3 {ibias}
Ir4 vdd3 iref4 {ibias}
* the reference pin sits two NMOS Vgs up (the cells' MBC0 on MB0): about vsup/2
.nodeset v(iref3)={vsup/2} v(iref4)={vsup/2}
Vrp rp cm 0 ac 1
Vrn rn cm 0
Vro ro cm 0
Vrq rq cm 0
XR1 vdd3 0 rp rn ro rq iref3 gm
Vso so cm 0 ac 1
XR2 vdd3 0 cm cm so sq iref4 gm
Vsq sq cm 0
Vcu cu 0 {vsup/2} ac 1
XCU cu 0 cap_cmim w=22e-6 l=22e-6 m=1
*@nodeset XR1 ap=0.35+nsd an=0.35+nsd g3p=0.35+nsd g3n=0.35+nsd bp=-0.35-nsd bn=-0.35-nsd g4p=-0.35-nsd g4n=-0.35-nsd r3p=0.05+nsd r3n=0.05+nsd r4p=-0.11-nsd r4n=-0.11-nsd x=0 nref=-vsup/2+0.22+nsd rb=-vsup/2+0.31+nsd
*@nodeset XR2 ap=0.35+nsd an=0.35+nsd g3p=0.35+nsd g3n=0.35+nsd bp=-0.35-nsd bn=-0.35-nsd g4p=-0.35-nsd g4n=-0.35-nsd r3p=0.05+nsd r3n=0.05+nsd r4p=-0.11-nsd r4n=-0.11-nsd x=0 nref=-vsup/2+0.22+nsd rb=-vsup/2+0.31+nsd
