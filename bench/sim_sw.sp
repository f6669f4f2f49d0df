* Floating immittance simulator at the swing the first milestone puts across it in its rival
* (docs/milestone1.md: the first cell's input at f0 for 50 mV into the filter, flow/sim.tcl takes it
* from run/m1_*/swing). One template for all five. Copy XA (b held) gets a sine of vsw peak at f0 on a,
* copy XB (the same, independent) one of xc_small, both switched on over nramp periods; the current
* out of b of each.
* Figures: thd_sw_pct   THD of XA's current out of b, harmonics 2..9 (ngspice fourier, last period,
*                       its drift over the period taken out by a straight line)
*          zerr_sw_db   20 log10 of |Z_tr| at vsw over |Z_tr| at xc_small (fourier fundamentals)
*          vsw          the swing used (V peak)
* Second values (flow/sim.tcl): the checker's DFT over the last nwin periods, the drift taken out by
* a quadratic through the period means; vsw from the milestone's file again.
* dut: {DUT}
* ibias: the hand sizing's reference current, given by flow/bench.tcl; vsw f0 by flow/sim.tcl
.param xc_small=2m nramp=2 nlead=8 nwin=4 ppp=200
.include corner.inc
.csparam f0={f0}
.csparam vsw={vsw}
.csparam xc_small={xc_small}
.csparam nramp={nramp}
.csparam nlead={nlead}
.csparam nwin={nwin}
.csparam ppp={ppp}
Vc cm 0 {vsup/2}
*@include sim_dut.inc
Vdd2 vdd2 0 {vsup}
Ir2 vdd2 iref2 {ibias}
* the reference pin sits two NMOS Vgs up (the cells' MBC0 on MB0): about vsup/2
.nodeset v(iref2)={vsup/2}
Vss ss 0 sin(0 0 1)
Bs a2 a2x V={v(ss)*(time < v(tra) ? 0.5 - 0.5*cos(pi*time/v(tra)) : 1)}
V1s a2x cm 0
V2s b2 cm 0
XB vdd2 0 a2 b2 cm iref2 {DUT}
Xhb1 {HOLDB1} cm dchold
Xhb2 {HOLDB2} cm dchold
*@nodeset XB ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 r3p=0.05 r3n=0.05 r4p=-0.11 r4n=-0.11 x=0 nref=-vsup/2+0.22 ir*=-vsup/2+0.56 rb=-vsup/2+0.31 {START} skip=xcd
*@nodeset XB ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 r3p=0.05 r3n=0.05 r4p=-0.11 r4n=-0.11 x=0 nref=-vsup/2+0.22 rb=-vsup/2+0.31 only=xcd
.control
set num_threads=1
set nfreqs=10
set f = "$&f0"
set asw = "$&vsw"
set asm = "$&xc_small"
let tper = 1/f0
let tstop = (nlead + nwin)*tper
let tstep = tper/ppp
set tstop = "$&tstop"
set tstep = "$&tstep"
let tr = nramp*tper
set tr = "$&tr"
set nw = "$&nwin"
alter @vsa[sin] = [ 0 $asw $f ]
alter vtr dc = $tr
alter @vss[sin] = [ 0 $asm $f ]
tran $tstep $tstop 0 $tstep
let va = v(a1) - v(b1)
let ib = i(v2a)
let vs = v(a2) - v(b2)
let is = i(v2s)
* the drift taken out: the parabola through the means of the last three whole periods (a whole
* period's mean holds no harmonic); the integrating nodes charge with the rectified current, which
* the rival's loop would hold (the FDNC's second integrator makes it a parabola)
let t2 = tstop - tper
let t1 = t2 - tper
let t0 = t1 - tper
set t2 = "$&t2"
set t1 = "$&t1"
set t0 = "$&t0"
meas tran mb0 avg ib from=$t0 to=$t1
meas tran mb1 avg ib from=$t1 to=$t2
meas tran mb2 avg ib from=$t2 to=$tstop
meas tran ms0 avg is from=$t0 to=$t1
meas tran ms1 avg is from=$t1 to=$t2
meas tran ms2 avg is from=$t2 to=$tstop
let x = (time - t1 - tper/2)/tper
let ibd = ib - mb1 - (mb2 - mb0)/2*x - (mb2 - 2*mb1 + mb0)/2*x*x
let isd = is - ms1 - (ms2 - ms0)/2*x - (ms2 - 2*ms1 + ms0)/2*x*x
fourier $f ibd va isd vs
let thd = thd11
let zsw = fourier12[1][1]/fourier11[1][1]
let zss = fourier14[1][1]/fourier13[1][1]
let zerr = 20*log10(zsw/zss)
echo "thd_sw_pct $&thd" > meas.txt
echo "zerr_sw_db $&zerr" >> meas.txt
echo "vsw $asw" >> meas.txt
set wr_singlescale
set wr_vecnames
wrdata xc_sw.dat ib va is vs
.endc
.end
