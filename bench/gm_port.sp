* gm-cell port admittances at 2.2 MHz, the transconductor's parasitic model (Figure 8) of
* "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.3
* (C+ C- at the inputs, Cp Cn and gp gn at the outputs), for the hand analysis of the filters.
* One port driven at a time, every other port held at the common mode through its 0 V source;
* Y = current into the port over its voltage:
*   cin_p, gin_p    imag(Y)/(2 pi f) and real(Y) into inp (inn, outp, outn held)
*   cin_n, gin_n    the same into inn (inp, outp, outn held)
*   cout_p, gout_p  the same into outp (inp, inn, outn held)
*   cout_n, gout_n  the same into outn (inp, inn, outp held)
* Second measurements (xcheck.txt): one .tran per port with a xc_amp sine at 2.2 MHz on that port
* alone, projected over the last xc_nwin whole periods after xc_nlead (meas integ, the current's
* mean over the window removed): G = <i v>/<v^2> (in phase) and C = <i dv/dt>/<(dv/dt)^2>
* (quadrature). Not |Y|/(2 pi f) by @ratio: the real part is not small against the imaginary one
* (0.25 of it at the inputs and 0.47 at the outputs at tt_1v2), so |Y|/(2 pi f) is 3 % and 10 %
* above C there.
* dut: gm
* ibias: the hand sizing's reference current, given by flow/bench.tcl
.param fin=2.2e6 xc_amp=5m xc_nlead=3 xc_nwin=2 xc_ppp=200
.include corner.inc
.csparam fin={fin}
.csparam xc_amp={xc_amp}
.csparam xc_nlead={xc_nlead}
.csparam xc_nwin={xc_nwin}
.csparam xc_ppp={xc_ppp}
Vdd vdd 0 {vsup}
Ir vdd iref {ibias}
* the reference pin sits two NMOS Vgs up (the cells' MBC0 on MB0): about vsup/2
.nodeset v(iref)={vsup/2}
Vc cm 0 {vsup/2}
* zero-amplitude sines and no ac: op as in gm_ac; the control part drives one port at a time
Vp inp cm 0 ac 0 sin(0 0 1)
Vn inn cm 0 ac 0 sin(0 0 1)
Vop outp cm 0 ac 0 sin(0 0 1)
Von outn cm 0 ac 0 sin(0 0 1)
X1 vdd 0 inp inn outp outn iref gm
* a Newton start near the cell's diode nodes (flow/bench.tcl: the quasi-floating gates)
*@nodeset X1 ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 r3p=0.05 r3n=0.05 r4p=-0.11 r4n=-0.11 x=0 nref=-vsup/2+0.22 rb=-vsup/2+0.31
.control
set num_threads=1
set f = "$&fin"
echo "# port admittances at $f Hz" > meas.txt
echo "# second values: .tran projections" > xcheck.txt
* ---- .ac: current into the driven port through its source (i(V) flows from the port into V)
foreach s p n
  alter V$s ac = 1
  ac lin 1 $f $f
  let yp = -i(V$s)/(v(in$s) - v(cm))
  let cp = imag(yp)/(2*pi*fin)
  let gp = real(yp)
  echo "cin_$s $&cp" >> meas.txt
  echo "gin_$s $&gp" >> meas.txt
  alter V$s ac = 0
  destroy all
end
foreach s p n
  alter Vo$s ac = 1
  ac lin 1 $f $f
  let yp = -i(Vo$s)/(v(out$s) - v(cm))
  let cp = imag(yp)/(2*pi*fin)
  let gp = real(yp)
  echo "cout_$s $&cp" >> meas.txt
  echo "gout_$s $&gp" >> meas.txt
  alter Vo$s ac = 0
  destroy all
end
* ---- second measurements: .tran, in-phase and quadrature projections of the port current
* (the step is held to tper/xc_ppp; the DC current of the port, about 100 nA at the inputs and
* outputs, is taken out before the projection)
let tper = 1/fin
let t1 = (xc_nlead + xc_nwin)*tper
let t0 = t1 - xc_nwin*tper
let tmax = tper/xc_ppp
set t0 = "$&t0"
set t1 = "$&t1"
set tmax = "$&tmax"
set amp = "$&xc_amp"
* inputs, then outputs (the same lines)
foreach s p n
  alter v$s sin = [ 0 $amp $f ]
  tran $tmax $t1 0 $tmax
  let vx = v(in$s) - v(cm)
  let ix = -i(v$s)
  meas tran imean avg ix from=$t0 to=$t1
  let ia = ix - imean
  let dvx = 2*pi*fin*xc_amp*cos(2*pi*fin*time)
  let piv = ia*vx
  let pvv = vx*vx
  let pid = ia*dvx
  let pdd = dvx*dvx
  meas tran siv integ piv from=$t0 to=$t1
  meas tran svv integ pvv from=$t0 to=$t1
  meas tran sid integ pid from=$t0 to=$t1
  meas tran sdd integ pdd from=$t0 to=$t1
  let gt = siv/svv
  let ct = sid/sdd
  echo "cin_$s $&ct" >> xcheck.txt
  echo "gin_$s $&gt" >> xcheck.txt
  alter v$s sin = [ 0 0 $f ]
  destroy all
end
foreach s p n
  alter vo$s sin = [ 0 $amp $f ]
  tran $tmax $t1 0 $tmax
  let vx = v(out$s) - v(cm)
  let ix = -i(vo$s)
  meas tran imean avg ix from=$t0 to=$t1
  let ia = ix - imean
  let dvx = 2*pi*fin*xc_amp*cos(2*pi*fin*time)
  let piv = ia*vx
  let pvv = vx*vx
  let pid = ia*dvx
  let pdd = dvx*dvx
  meas tran siv integ piv from=$t0 to=$t1
  meas tran svv integ pvv from=$t0 to=$t1
  meas tran sid integ pid from=$t0 to=$t1
  meas tran sdd integ pdd from=$t0 to=$t1
  let gt = siv/svv
  let ct = sid/sdd
  echo "cout_$s $&ct" >> xcheck.txt
  echo "gout_$s $&gt" >> xcheck.txt
  alter vo$s sin = [ 0 0 $f ]
  destroy all
end
.endc
.end
