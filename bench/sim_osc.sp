* Floating immittance simulator on its own, both terminals held by ideal sources: a kick, then is the
* ring growing? One template for all five. Copy XA gets a kick pulse on a (sim_dut.inc's drive: kick
* rising over tkick as a raised cosine, then back to 0); copy XB, independent of it, a 10 mV, 20 ns
* pulse on b. The ring is the current out of the held terminal
* (b for XA, a for XB): its rms after a straight-line fit, over an early and a late window.
* Figures: osc      1 when XA's late ring is larger than its early one and above the floor ith
*                   (growth), or above ilc (a limit cycle), else 0
*          ring_db  20 log10 of late over early ring (XA), each at least the floor ith
* Second values: osc from copy XB (kicked on b, read at a); ring_db from the waveform by flow/sim.tcl
* (the same windows of the written samples, a straight line fitted by least squares).
* dut: {DUT}
* ibias: the hand sizing's reference current, given by flow/bench.tcl
* tstep 5 ns: 20 points a period of the fastest ring seen (the floating C's y resonance near 10 MHz);
* 2 ns gave the same flags at a third more run time (sim_FDNR tt_1v2: 0.22 dB against 0.10 dB of its
* limit cycle's late over early, both far above the growth the flag looks for)
.param kick=10m tkick=20n t1=2u t2=12u twin=2u tstep=5n ith=10p ilc=1u
.include corner.inc
.csparam kick={kick}
.csparam tkick={tkick}
.csparam t1={t1}
.csparam t2={t2}
.csparam twin={twin}
.csparam tstep={tstep}
.csparam ith={ith}
.csparam ilc={ilc}
Vc cm 0 {vsup/2}
*@include sim_dut.inc
Vdd2 vdd2 0 {vsup}
Ir2 vdd2 iref2 {ibias}
* the reference pin sits two NMOS Vgs up (the cells' MBC0 on MB0): about vsup/2
.nodeset v(iref2)={vsup/2}
V1b a2 cm 0
V2b b2 cm 0 pulse(0 {kick} 100n 1n 1n {tkick} 1)
XB vdd2 0 a2 b2 cm iref2 {DUT}
Xhb1 {HOLDB1} cm dchold
Xhb2 {HOLDB2} cm dchold
*@nodeset XB ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 r3p=0.05 r3n=0.05 r4p=-0.11 r4n=-0.11 x=0 nref=-vsup/2+0.22 ir*=-vsup/2+0.56 rb=-vsup/2+0.31 {START} skip=xcd
*@nodeset XB ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 r3p=0.05 r3n=0.05 r4p=-0.11 r4n=-0.11 x=0 nref=-vsup/2+0.22 rb=-vsup/2+0.31 only=xcd
.control
set num_threads=1
let tend = t2 + twin
set tend = "$&tend"
set ts = "$&tstep"
set kk = "$&kick"
set tk = "$&tkick"
alter @vsa[sin] = [ $kk 0 1 ]
alter vtr dc = $tk
alter vke dc = 0
tran $ts $tend 0 $ts
let ia = i(v2a)
let ib = i(v1b)
* ring amplitude in a window: the rms left after a straight-line fit (a slow drift of the cells'
* quasi-floating gates or of an integrating node's DC is no ring); centred first (a DC of microamps
* against a ring of picoamps)
foreach w 1 2
  let ts = t$w
  let te = ts + twin
  set ts = "$&ts"
  set te = "$&te"
  meas tran mt avg time from=$ts to=$te
  meas tran mya avg ia from=$ts to=$te
  meas tran myb avg ib from=$ts to=$te
  let tc = time - mt
  let ya = ia - mya
  let yb = ib - myb
  let tc2 = tc*tc
  let tya = tc*ya
  let tyb = tc*yb
  let yya = ya*ya
  let yyb = yb*yb
  meas tran vt avg tc2 from=$ts to=$te
  meas tran ca avg tya from=$ts to=$te
  meas tran cb avg tyb from=$ts to=$te
  meas tran va avg yya from=$ts to=$te
  meas tran vb avg yyb from=$ts to=$te
  let ra$w = sqrt(abs(va - ca*ca/vt))
  let rb$w = sqrt(abs(vb - cb*cb/vt))
end
* growing, or a limit cycle already at full size: a stable element's ring from this kick starts
* below G kick = 0.4 uA and only decays
let osca = ((ra2 gt ra1)*(ra2 gt ith) + (ra2 gt ilc)) gt 0
let oscb = ((rb2 gt rb1)*(rb2 gt ith) + (rb2 gt ilc)) gt 0
* (a window below the floor reads as the floor: a ratio of two numerical noises means nothing)
* minmax:sim_osc_floor:begin
let fa2 = (ra2 + ith + abs(ra2 - ith))/2
let fa1 = (ra1 + ith + abs(ra1 - ith))/2
let rdb = 20*log10(fa2/fa1)
* minmax:sim_osc_floor:end
echo "osc $&osca" > meas.txt
echo "ring_db $&rdb" >> meas.txt
echo "osc $&oscb" > xcheck.txt
set wr_singlescale
set wr_vecnames
wrdata ring.dat ia ib
echo "$&t1 $&t2 $&twin $&ith" > windows.txt
.endc
.end
