* The transient of a floating simulator in "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor"
* (Section 3, Figures 14 and 15): a sine of pamp at pf across it (copy XA,
* b held), the current out of b, at pmult times the nominal iref. For the floating L the paper reads
* 79.5 uA and 89.77 deg at 200 mV, 3 MHz with its bias set for 0.13 mH; for the floating C 87 uA at
* 100 mV, 3 MHz (the stretch rows hold the paper's figures; flow/sim.tcl gives pamp, pf, pmult).
* Figures: i_3m       current amplitude (fundamental, ngspice fourier over the last period, its drift
*                     taken out by the parabola through the last three periods' means)
*          phase_3m   angle of V(a) - V(b) over that of the current, deg (+90 an inductor, -90 a capacitor)
*          val_3m     the element value from |V/I| at pf (H for L, F for C)
*          iref_3m    the block's reference current of the run
* Second values: the checker's DFT over the last nwin periods of the written samples (flow/sim.tcl);
* iref_3m the supply current of the reference source read back from the op.
* dut: {DUT}
* ibias: the hand sizing's reference current, given by flow/bench.tcl
.param nramp=2 nlead=8 nwin=4 ppp=200
.include corner.inc
.csparam ibias={ibias}
.csparam pamp={pamp}
.csparam pf={pf}
.csparam pmult={pmult}
.csparam zp={zp}
.csparam nramp={nramp}
.csparam nlead={nlead}
.csparam nwin={nwin}
.csparam ppp={ppp}
Vc cm 0 {vsup/2}
*@include sim_dut.inc
.control
set num_threads=1
set nfreqs=10
let ir = pmult*ibias
set ir = "$&ir"
alter Ir1 dc = $ir
op
set f = "$&pf"
set a = "$&pamp"
let tper = 1/pf
let tstop = (nlead + nwin)*tper
let tstep = tper/ppp
set tstop = "$&tstop"
set tstep = "$&tstep"
let tr = nramp*tper
set tr = "$&tr"
set nw = "$&nwin"
alter @vsa[sin] = [ 0 $a $f ]
alter vtr dc = $tr
tran $tstep $tstop 0 $tstep
let va = v(a1) - v(b1)
let ib = i(v2a)
* the drift taken out as bench/sim_sw.sp does (the parabola through the last three periods' means):
* with b held the floating L's integrating node charges with the cells' rectified current, and a
* ramp under the last period moves the fundamental's phase (1.2 deg at tt_1v2 against the drift-free
* second value)
* (the .tran's plot: its times from the const plot's parameters)
let t2 = (nlead + nwin - 1)/pf
let t1 = t2 - 1/pf
let t0 = t1 - 1/pf
set t2 = "$&t2"
set t1 = "$&t1"
set t0 = "$&t0"
meas tran mb0 avg ib from=$t0 to=$t1
meas tran mb1 avg ib from=$t1 to=$t2
meas tran mb2 avg ib from=$t2 to=$tstop
let x = (time - t1)*pf - 0.5
let ibd = ib - mb1 - (mb2 - mb0)/2*x - (mb2 - 2*mb1 + mb0)/2*x*x
fourier $f ibd va
let iamp = fourier11[1][1]
let vamp = fourier12[1][1]
let ph = fourier12[2][1] - fourier11[2][1]
let ph = ph - 360*floor((ph + 180)/360)
let w = 2*pi*pf
let zm = vamp/iamp
let val = (zp gt 0)*zm/w + (zp lt 0)/(w*zm)
echo "i_3m $&iamp" > meas.txt
echo "phase_3m $&ph" >> meas.txt
echo "val_3m $&val" >> meas.txt
echo "iref_3m $ir" >> meas.txt
set wr_singlescale
set wr_vecnames
wrdata xc_paper.dat va ib
.endc
.end
