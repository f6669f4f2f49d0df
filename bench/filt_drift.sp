* Band-pass filter after its cells' quasi-floating gates have settled under the signal: a burst of
* nburst periods of a sine at the filter's f0 (fin, filt_ac's) at the THD row's amplitude vrow, then
* the input at rest and the filter's own ring. One template for every filter. The cells' gate DC
* follows the amplitude over tens of us (cells/gm/README.md: about 400 periods); `make` runs
* nburst = 400, `make test` a short burst (flow/filt.tcl, Makefile).
*   thd_s_pct     THD of V(out), harmonics 2..9, over the burst's last xc_nwin whole periods (ngspice's
*                 integrals of V(out) times each harmonic's cos and sin)
*   f0_s          the ring's f0 after the burst (flow/filt.tcl ring_prony on burst.dat: a two-pole
*                 linear prediction that takes the output's DC, which steps and drifts as the burst
*                 ends, with the ring; zero crossings about the level before would read it low)
*   f0_shift_pct  f0_s over the small-signal ring's f0 (filt_ac's kicked ring, the same method), %
* Second values: THD by the checker's DFT over the burst's last xc_nwin periods; f0_s and the shift
* from the phase of V(out)/V(in) at fin over those periods against filt_ac's small sine's phase:
* a second-order band-pass moves its phase at f0 by 2Q ln(f0'/f0).
* dut: {DUT}
* ibias: the hand sizing's reference current, given by flow/bench.tcl; fin vrow nburst by flow/filt.tcl
.param xc_nwin=4 xc_ppp=100 nring=6
* harmonics of 1e-4 of the fundamental need the .tran tighter than ngspice's reltol 1e-3: at 1e-3
* a 100 mV THD read 0.377 %, at 1e-4 0.335 % and at 1e-5 0.335 % (tt_1v2; 400 points a period gave
* 0.340 %), and the run is no slower
.options reltol=1e-4
.include corner.inc
.csparam fin={fin}
.csparam vrow={vrow}
.csparam nburst={nburst}
.csparam xc_nwin={xc_nwin}
.csparam xc_ppp={xc_ppp}
.csparam nring={nring}
*@include filt_dut.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set f = "$&fin"
let tper = 1/fin
let tstep = tper/xc_ppp
let tb = nburst*tper
let tstop = (nburst + nring)*tper
let tsw = 2*tper
let t0 = tb - xc_nwin*tper
let ts = t0 - tper/10
set ts = "$&ts"
set tstep = "$&tstep"
set tstop = "$&tstop"
set tb = "$&tb"
set t0 = "$&t0"
alter @vsa[sin] = [ 0 $&vrow $f ]
alter vtr dc = $&tsw
alter vts dc = $tb
* one .tran: the burst, saved from just before its last xc_nwin periods, then the ring
tran $tstep $tstop $ts $tstep
let vi = v(in) - v(cm)
let vo = v(out)
wrdata burst.dat vi vo
* THD over the burst's last xc_nwin whole periods: each harmonic's cosine and sine parts as
* integrals of V(out) (its mean taken out) times cos and sin: ngspice's running integral integ(),
* read at the window's ends (meas find interpolates there; meas avg would run to the next point)
let wtot = $tb - $t0
let iv = integ(vo)
meas tran i0 find iv at=$t0
meas tran i1 find iv at=$tb
let vdc = (i1 - i0)/wtot
let hs = 0
let h = 1
while h le 9
  let wc = integ((vo - vdc)*cos(2*pi*h*fin*time))
  let ws = integ((vo - vdc)*sin(2*pi*h*fin*time))
  meas tran c0 find wc at=$t0
  meas tran c1 find wc at=$tb
  meas tran s0 find ws at=$t0
  meas tran s1 find ws at=$tb
  let p = ((c1 - c0)^2 + (s1 - s0)^2)*4/(wtot*wtot)
  if h eq 1
    let p1 = p
  else
    let hs = hs + p
  end
  let h = h + 1
end
let t = 100*sqrt(hs/p1)
echo "thd_s_pct $&t" > meas.txt
echo "thd_s_pct @thd burst.dat $f $t0 $&xc_nwin vo 9" > xcheck.txt
echo "$f $tb $t0 $&xc_nwin" > xc_par.txt
.endc
.end
