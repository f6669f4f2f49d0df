* (bench/sim_dut.inc, inlined by flow/bench.tcl) Copy XA of the simulator, grounded drive: a driven by
* V1a (ac) in series with Ba, b held at the common mode by V2a; own supply Vdd1
* and reference Ir1. DC hold (bench only, as integ_ac's 1 GH inductor): an element whose integrators
* are in cascade with no loop (the FDNC) has no operating point of its own with its terminals held;
* dchold pulls its node {HOLDA} to the common mode with 1 mS through a 0.16 Hz low-pass (nothing at
* the frequencies measured; a .tran of microseconds keeps the op's hold current). An inductor did not
* do: ngspice stalls at the first time step with one on a node inside a subcircuit.
Vdd1 vdd1 0 {vsup}
Ir1 vdd1 iref1 {ibias}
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
Xha {HOLDA} cm dchold
*@nodeset XA ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 x=0 y=0 xc=0 c=0 x1=0 x2=0 skip=xcd
