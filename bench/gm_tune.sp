* gm against bias: G = |I(outp)| / (V(inp) - V(inn)) at 2.2 MHz (the filters' frequency) with both
* outputs held at the common mode, over seven bias currents from half to twice the nominal.
* (At DC the gate pseudo-resistors bypass the capacitive attenuation and G is larger; the filter
* works at 2.2 MHz, so G is taken there.) Operating point at the nominal bias: supply current,
* DC input current, DC output current, headroom (smallest Vds - vdss of the cell's transistors).
* Second measurements (xcheck.txt): G from a .tran with a 1 mV sine at every bias (peak-to-peak of
* I(outp) over the last whole period), gmono and tune_ratio from those; idd/iin/iout_dc as .tran
* averages over whole periods; the headroom by the checker's EKV estimate from the op dump.
* dut: gm
* ibias: the hand sizing's reference current, given by flow/bench.tcl
.param fin=2.2e6 xc_amp=1m xc_nlead=3 xc_nwin=2 xc_ppp=64
.include corner.inc
.csparam ibias={ibias}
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
* zero-amplitude sines: op and ac as they are; the tran checks set them
Vp inp cm 0 ac 0.5 sin(0 0 1)
Vn inn cm 0 ac -0.5 sin(0 0 1)
Vop outp cm 0
Von outn cm 0
X1 vdd 0 inp inn outp outn iref gm
* a Newton start near the cell's diode nodes (flow/bench.tcl: the quasi-floating gates)
*@nodeset X1 ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 r3p=0.05 r3n=0.05 r4p=-0.11 r4n=-0.11 x=0 nref=-vsup/2+0.22 rb=-vsup/2+0.31
.control
set num_threads=1
set f = "$&fin"
let tper = 1/fin
let t1 = (xc_nlead + xc_nwin)*tper
let t0 = t1 - tper
let tmax = tper/xc_ppp
let ah = xc_amp/2
let am = -xc_amp/2
set t0 = "$&t0"
set t1 = "$&t1"
set tmax = "$&tmax"
set ah = "$&ah"
set am = "$&am"
set amp = "$&xc_amp"
set nwin = "$&xc_nwin"
* bias sweep from half to twice the nominal (3.0/1.6 MHz needs a ratio of 1.875 at least)
let ib = vector(7)
let ib[0] = 0.5*ibias
let ib[1] = 0.7*ibias
let ib[2] = 0.84*ibias
let ib[3] = ibias
let ib[4] = 1.2*ibias
let ib[5] = 1.6*ibias
let ib[6] = 2*ibias
let g = vector(7)
let gt = vector(7)
echo "# iref_A G_S G_tran_S" > gm_tune.dat
let k = 0
while k < 7
  alter Ir dc = ib[k]
  ac lin 1 $f $f
  let g[k] = mag(i(vop))
  alter @vp[sin] = [ 0 $ah $f ]
  alter @vn[sin] = [ 0 $am $f ]
  tran $tmax $t1 0 $tmax
  meas tran ipp pp i(vop) from=$t0 to=$t1
  * peak-to-peak current over twice the peak differential input
  let gt[k] = ipp/(2*xc_amp)
  alter @vp[sin] = [ 0 0 1 ]
  alter @vn[sin] = [ 0 0 1 ]
  let ibk = ib[k]
  let gk = g[k]
  let gtk = gt[k]
  echo "$&ibk $&gk $&gtk" >> gm_tune.dat
  destroy all
  let k = k + 1
end
* minmax:gm_tune_ends:begin
let mono = 1
let monot = 1
let k = 1
while k < 7
  if g[k] <= g[k-1]
    let mono = 0
  end
  if gt[k] <= gt[k-1]
    let monot = 0
  end
  let k = k + 1
end
let ratio = g[6]/g[0]
let ratiot = gt[6]/gt[0]
* minmax:gm_tune_ends:end
let gnom = g[3]
let gnomt = gt[3]
echo "G_nom $&gnom" > meas.txt
echo "gmono $&mono" >> meas.txt
echo "tune_ratio $&ratio" >> meas.txt
echo "G_nom $&gnomt" > xcheck.txt
echo "gmono $&monot" >> xcheck.txt
echo "tune_ratio $&ratiot" >> xcheck.txt
* operating point at the nominal bias
alter Ir dc = ibias
op
let idd = -i(vdd)
let iin = i(vp)
let iout = i(vop)
echo "idd $&idd" >> meas.txt
echo "iin $&iin" >> meas.txt
echo "iout_dc $&iout" >> meas.txt
*@margin X1 vsat_margin
*@opdump X1 opdev.txt
echo "vsat_margin @vsat opdev.txt X1" >> xcheck.txt
* averages over whole periods of a small sine
let tstop = xc_nwin*tper
set tstop = "$&tstop"
alter @vp[sin] = [ 0 $ah $f ]
alter @vn[sin] = [ 0 $am $f ]
tran $tmax $tstop 0 $tmax
let idd_t = -i(vdd)
let iin_t = i(vp)
let iout_t = i(vop)
set wr_singlescale
set wr_vecnames
wrdata xc_tran.dat idd_t iin_t iout_t
echo "idd @mean xc_tran.dat $f 0 $nwin idd_t" >> xcheck.txt
echo "iin @mean xc_tran.dat $f 0 $nwin iin_t" >> xcheck.txt
echo "iout_dc @mean xc_tran.dat $f 0 $nwin iout_t" >> xcheck.txt
.endc
.end
