* (bench/sim_dut.inc, inlined by flow/bench.tcl) Copy XA of the simulator, grounded drive: a driven by
* V1a (ac) in series with Ba, b held at the common mode by V2a; own supply Vdd1
* and reference Ir1. DC hold (bench only, as integ_ac's 1 GH inductor): an element whose integrators
* are in cascade with no loop (the FDNC) has no operating point of its own with its terminals held;
* dchold pulls its nodes {HOLDA1}, {HOLDA2} to the common mode with 1 mS through a 0.16 Hz low-pass (nothing at
* the frequencies measured; a .tran of microseconds keeps the op's hold current). An inductor did not
* do: ngspice stalls at the first time step with one on a node inside a subcircuit.
* Newton needs more than ngspice's 100 op iterations for a deck of three or four blocks of up to five
* cells (each block alone converges; together they did not at some corners): 300, still plain Newton
.options itl1=300
Vdd1 vdd1 0 {vsup}
* bm: the reference current as a multiple of the nominal (bench/sim_tune.sp's sweep, by alterparam), and
* nsd the shift of the cells' diode nodes with it (weak inversion: n UT ln(bm)) for the Newton start
.param bm=1 nsd=0
Ir1 vdd1 iref1 {ibias*bm}
* the reference pin sits two NMOS Vgs up (the cells' MBC0 on MB0): about vsup/2
.nodeset v(iref1)={vsup/2}
* .tran drive: the sine of Vsa (zero amplitude until a deck sets it) switched on smoothly over the
* time Vtr gives (a raised cosine): a sine switched on at once leaves an integrator with a DC offset
* and a double integrator with a ramp (the FDNC), and the tran's op sees the source's value at t = 0.
* Vke (1) is the level after the switch-on: 0 makes a kick of Vsa's DC (bench/sim_osc.sp).
Vsa sa 0 sin(0 0 1)
Vtr tra 0 1
Vke ke 0 1
Ba a1 a1x V={v(sa)*(time < v(tra) ? 0.5 - 0.5*cos(pi*time/v(tra)) : v(ke))}
V1a a1x cm 0 ac 1
V2a b1 cm 0 ac 0
XA vdd1 0 a1 b1 cm iref1 {DUT}
.subckt dchold n ref
Elp l1 0 n ref 1
Rlp l1 l2 1
Clp l2 0 1
Gh n ref l2 0 1m
.ends
Xha1 {HOLDA1} cm dchold
Xha2 {HOLDA2} cm dchold
*@nodeset XA ap=0.35+nsd an=0.35+nsd g3p=0.35+nsd g3n=0.35+nsd bp=-0.35-nsd bn=-0.35-nsd g4p=-0.35-nsd g4n=-0.35-nsd r3p=0.05+nsd r3n=0.05+nsd r4p=-0.11-nsd r4n=-0.11-nsd x=0 nref=-vsup/2+0.22+nsd ir*=-vsup/2+0.56+nsd rb=-vsup/2+0.31+nsd {START} skip=xcd
*@nodeset XA ap=0.35+nsd an=0.35+nsd g3p=0.35+nsd g3n=0.35+nsd bp=-0.35-nsd bn=-0.35-nsd g4p=-0.35-nsd g4n=-0.35-nsd r3p=0.05+nsd r3n=0.05+nsd r4p=-0.11-nsd r4n=-0.11-nsd x=0 nref=-vsup/2+0.22+nsd rb=-vsup/2+0.31+nsd only=xcd
