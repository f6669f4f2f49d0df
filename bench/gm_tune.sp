* gm against bias: G = d i(out) / d (V+ - V-) with out held at the common mode.
* Second measurements (xcheck.txt, held by flow/xcheck.tcl): G from a DC slope of i(vo) over a
* small .dc of V+ at every bias (gmono, tune_ratio from those), idd/iin/iout_dc as .tran averages
* over whole periods of a small sine, and each transistor's op values (opdev.txt) for the
* checker's own Vds - Vdsat estimate.
* dut: gm
* ibias: the hand sizing's I0, given by flow/bench.tcl
* DC-slope step, tran sine amplitude/frequency/periods/points a period
.param xc_dv=1m xc_amp=1m xc_f=2.2e6 xc_nwin=2 xc_ppp=64
.include corner.inc
.csparam ibias={ibias}
.csparam xc_dv={xc_dv}
.csparam xc_amp={xc_amp}
.csparam xc_f={xc_f}
.csparam xc_nwin={xc_nwin}
.csparam xc_ppp={xc_ppp}
Vdd vdd 0 {vsup}
Ir vdd iref {ibias}
Vc cm 0 {vsup/2}
* zero-amplitude sine: op and ac as before; the tran check sets it
Vp inp cm 0 ac 1 sin(0 0 1)
Vn inn cm 0
Vo out cm 0
X1 vdd 0 inp inn out iref gm
.control
set num_threads=1
let dvm = -xc_dv
set dvp = "$&xc_dv"
set dvm = "$&dvm"
let gd = vector(7)
* bias sweep from half to twice the nominal I0 (3.0/1.6 MHz needs a ratio of 1.875 at least)
let ib = vector(7)
let ib[0] = 0.5*ibias
let ib[1] = 0.7*ibias
let ib[2] = 0.84*ibias
let ib[3] = ibias
let ib[4] = 1.2*ibias
let ib[5] = 1.6*ibias
let ib[6] = 2*ibias
let g = vector(7)
let k = 0
echo "# iref_A G_S" > gm_tune.dat
while k < 7
  alter Ir dc = ib[k]
  ac lin 1 1k 1k
  let g[k] = mag(i(vo))
  let ibk = ib[k]
  let gk = g[k]
  echo "$&ibk $&gk" >> gm_tune.dat
  dc Vp $dvm $dvp $dvp
  let gd[k] = (i(vo)[2] - i(vo)[0])/(2*$dvp)
  destroy all
  let k = k + 1
end
let mono = 1
let k = 1
while k < 7
  if g[k] <= g[k-1]
    let mono = 0
  end
  let k = k + 1
end
let ratio = g[6]/g[0]
* the same two figures from the DC slopes
let monod = 1
let k = 1
while k < 7
  if gd[k] <= gd[k-1]
    let monod = 0
  end
  let k = k + 1
end
let ratiod = gd[6]/gd[0]
let gdnom = gd[3]
echo "G_nom $&gdnom" > xcheck.txt
echo "gmono $&monod" >> xcheck.txt
echo "tune_ratio $&ratiod" >> xcheck.txt
* operating point at the nominal bias
alter Ir dc = ibias
op
let idd = -i(vdd)
let iin = i(vp)
let iout = i(vo)
let gnom = g[3]
echo "G_nom $&gnom" > meas.txt
echo "gmono $&mono" >> meas.txt
echo "tune_ratio $&ratio" >> meas.txt
echo "idd $&idd" >> meas.txt
echo "iin $&iin" >> meas.txt
echo "iout_dc $&iout" >> meas.txt
* headroom: the smallest Vds - Vdsat (PSP vdss) over every transistor of the cell
let vmarg = 10
let m = @n.x1.xmb0.nsg13_lv_nmos[vds] - @n.x1.xmb0.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xmb1.nsg13_lv_nmos[vds] - @n.x1.xmb1.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xmb4.nsg13_lv_nmos[vds] - @n.x1.xmb4.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xmr1.nsg13_lv_nmos[vds] - @n.x1.xmr1.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm1a.nsg13_lv_nmos[vds] - @n.x1.xm1a.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm1b.nsg13_lv_nmos[vds] - @n.x1.xm1b.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm3a.nsg13_lv_nmos[vds] - @n.x1.xm3a.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm3b.nsg13_lv_nmos[vds] - @n.x1.xm3b.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm7a.nsg13_lv_nmos[vds] - @n.x1.xm7a.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm7b.nsg13_lv_nmos[vds] - @n.x1.xm7b.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm8a.nsg13_lv_nmos[vds] - @n.x1.xm8a.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm8b.nsg13_lv_nmos[vds] - @n.x1.xm8b.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xmb2.nsg13_lv_pmos[vds] - @n.x1.xmb2.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xmb3.nsg13_lv_pmos[vds] - @n.x1.xmb3.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm2a.nsg13_lv_pmos[vds] - @n.x1.xm2a.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm2b.nsg13_lv_pmos[vds] - @n.x1.xm2b.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm4a.nsg13_lv_pmos[vds] - @n.x1.xm4a.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm4b.nsg13_lv_pmos[vds] - @n.x1.xm4b.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm5a.nsg13_lv_pmos[vds] - @n.x1.xm5a.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm5b.nsg13_lv_pmos[vds] - @n.x1.xm5b.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm6a.nsg13_lv_pmos[vds] - @n.x1.xm6a.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm6b.nsg13_lv_pmos[vds] - @n.x1.xm6b.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
echo "vsat_margin $&vmarg" >> meas.txt
* ---- second measurements at the nominal op ----
* op values of every transistor and the node voltages (print all) for the checker's estimate
print @n.x1.xmb0.nsg13_lv_nmos[gm] @n.x1.xmb0.nsg13_lv_nmos[gmb] @n.x1.xmb0.nsg13_lv_nmos[ids] @n.x1.xmb0.nsg13_lv_nmos[vds] @n.x1.xmb0.nsg13_lv_nmos[vdss] > opdev.txt
print @n.x1.xmb1.nsg13_lv_nmos[gm] @n.x1.xmb1.nsg13_lv_nmos[gmb] @n.x1.xmb1.nsg13_lv_nmos[ids] @n.x1.xmb1.nsg13_lv_nmos[vds] @n.x1.xmb1.nsg13_lv_nmos[vdss] >> opdev.txt
print @n.x1.xmb4.nsg13_lv_nmos[gm] @n.x1.xmb4.nsg13_lv_nmos[gmb] @n.x1.xmb4.nsg13_lv_nmos[ids] @n.x1.xmb4.nsg13_lv_nmos[vds] @n.x1.xmb4.nsg13_lv_nmos[vdss] >> opdev.txt
print @n.x1.xmr1.nsg13_lv_nmos[gm] @n.x1.xmr1.nsg13_lv_nmos[gmb] @n.x1.xmr1.nsg13_lv_nmos[ids] @n.x1.xmr1.nsg13_lv_nmos[vds] @n.x1.xmr1.nsg13_lv_nmos[vdss] >> opdev.txt
print @n.x1.xm1a.nsg13_lv_nmos[gm] @n.x1.xm1a.nsg13_lv_nmos[gmb] @n.x1.xm1a.nsg13_lv_nmos[ids] @n.x1.xm1a.nsg13_lv_nmos[vds] @n.x1.xm1a.nsg13_lv_nmos[vdss] >> opdev.txt
print @n.x1.xm1b.nsg13_lv_nmos[gm] @n.x1.xm1b.nsg13_lv_nmos[gmb] @n.x1.xm1b.nsg13_lv_nmos[ids] @n.x1.xm1b.nsg13_lv_nmos[vds] @n.x1.xm1b.nsg13_lv_nmos[vdss] >> opdev.txt
print @n.x1.xm3a.nsg13_lv_nmos[gm] @n.x1.xm3a.nsg13_lv_nmos[gmb] @n.x1.xm3a.nsg13_lv_nmos[ids] @n.x1.xm3a.nsg13_lv_nmos[vds] @n.x1.xm3a.nsg13_lv_nmos[vdss] >> opdev.txt
print @n.x1.xm3b.nsg13_lv_nmos[gm] @n.x1.xm3b.nsg13_lv_nmos[gmb] @n.x1.xm3b.nsg13_lv_nmos[ids] @n.x1.xm3b.nsg13_lv_nmos[vds] @n.x1.xm3b.nsg13_lv_nmos[vdss] >> opdev.txt
print @n.x1.xm7a.nsg13_lv_nmos[gm] @n.x1.xm7a.nsg13_lv_nmos[gmb] @n.x1.xm7a.nsg13_lv_nmos[ids] @n.x1.xm7a.nsg13_lv_nmos[vds] @n.x1.xm7a.nsg13_lv_nmos[vdss] >> opdev.txt
print @n.x1.xm7b.nsg13_lv_nmos[gm] @n.x1.xm7b.nsg13_lv_nmos[gmb] @n.x1.xm7b.nsg13_lv_nmos[ids] @n.x1.xm7b.nsg13_lv_nmos[vds] @n.x1.xm7b.nsg13_lv_nmos[vdss] >> opdev.txt
print @n.x1.xm8a.nsg13_lv_nmos[gm] @n.x1.xm8a.nsg13_lv_nmos[gmb] @n.x1.xm8a.nsg13_lv_nmos[ids] @n.x1.xm8a.nsg13_lv_nmos[vds] @n.x1.xm8a.nsg13_lv_nmos[vdss] >> opdev.txt
print @n.x1.xm8b.nsg13_lv_nmos[gm] @n.x1.xm8b.nsg13_lv_nmos[gmb] @n.x1.xm8b.nsg13_lv_nmos[ids] @n.x1.xm8b.nsg13_lv_nmos[vds] @n.x1.xm8b.nsg13_lv_nmos[vdss] >> opdev.txt
print @n.x1.xmb2.nsg13_lv_pmos[gm] @n.x1.xmb2.nsg13_lv_pmos[gmb] @n.x1.xmb2.nsg13_lv_pmos[ids] @n.x1.xmb2.nsg13_lv_pmos[vds] @n.x1.xmb2.nsg13_lv_pmos[vdss] >> opdev.txt
print @n.x1.xmb3.nsg13_lv_pmos[gm] @n.x1.xmb3.nsg13_lv_pmos[gmb] @n.x1.xmb3.nsg13_lv_pmos[ids] @n.x1.xmb3.nsg13_lv_pmos[vds] @n.x1.xmb3.nsg13_lv_pmos[vdss] >> opdev.txt
print @n.x1.xm2a.nsg13_lv_pmos[gm] @n.x1.xm2a.nsg13_lv_pmos[gmb] @n.x1.xm2a.nsg13_lv_pmos[ids] @n.x1.xm2a.nsg13_lv_pmos[vds] @n.x1.xm2a.nsg13_lv_pmos[vdss] >> opdev.txt
print @n.x1.xm2b.nsg13_lv_pmos[gm] @n.x1.xm2b.nsg13_lv_pmos[gmb] @n.x1.xm2b.nsg13_lv_pmos[ids] @n.x1.xm2b.nsg13_lv_pmos[vds] @n.x1.xm2b.nsg13_lv_pmos[vdss] >> opdev.txt
print @n.x1.xm4a.nsg13_lv_pmos[gm] @n.x1.xm4a.nsg13_lv_pmos[gmb] @n.x1.xm4a.nsg13_lv_pmos[ids] @n.x1.xm4a.nsg13_lv_pmos[vds] @n.x1.xm4a.nsg13_lv_pmos[vdss] >> opdev.txt
print @n.x1.xm4b.nsg13_lv_pmos[gm] @n.x1.xm4b.nsg13_lv_pmos[gmb] @n.x1.xm4b.nsg13_lv_pmos[ids] @n.x1.xm4b.nsg13_lv_pmos[vds] @n.x1.xm4b.nsg13_lv_pmos[vdss] >> opdev.txt
print @n.x1.xm5a.nsg13_lv_pmos[gm] @n.x1.xm5a.nsg13_lv_pmos[gmb] @n.x1.xm5a.nsg13_lv_pmos[ids] @n.x1.xm5a.nsg13_lv_pmos[vds] @n.x1.xm5a.nsg13_lv_pmos[vdss] >> opdev.txt
print @n.x1.xm5b.nsg13_lv_pmos[gm] @n.x1.xm5b.nsg13_lv_pmos[gmb] @n.x1.xm5b.nsg13_lv_pmos[ids] @n.x1.xm5b.nsg13_lv_pmos[vds] @n.x1.xm5b.nsg13_lv_pmos[vdss] >> opdev.txt
print @n.x1.xm6a.nsg13_lv_pmos[gm] @n.x1.xm6a.nsg13_lv_pmos[gmb] @n.x1.xm6a.nsg13_lv_pmos[ids] @n.x1.xm6a.nsg13_lv_pmos[vds] @n.x1.xm6a.nsg13_lv_pmos[vdss] >> opdev.txt
print @n.x1.xm6b.nsg13_lv_pmos[gm] @n.x1.xm6b.nsg13_lv_pmos[gmb] @n.x1.xm6b.nsg13_lv_pmos[ids] @n.x1.xm6b.nsg13_lv_pmos[vds] @n.x1.xm6b.nsg13_lv_pmos[vdss] >> opdev.txt
print all >> opdev.txt
echo "vsat_margin @vsat opdev.txt X1" >> xcheck.txt
* averages over whole periods of a small sine on V+
let tper = 1/xc_f
let tstop = xc_nwin*tper
let tmax = tper/xc_ppp
set tstop = "$&tstop"
set tmax = "$&tmax"
set fx = "$&xc_f"
set nwin = "$&xc_nwin"
alter @vp[sin] = [ 0 $&xc_amp $fx ]
tran $tmax $tstop 0 $tmax
let idd_t = -i(vdd)
let iin_t = i(vp)
let iout_t = i(vo)
set wr_singlescale
set wr_vecnames
wrdata xc_tran.dat idd_t iin_t iout_t
echo "idd @mean xc_tran.dat $fx 0 $nwin idd_t" >> xcheck.txt
echo "iin @mean xc_tran.dat $fx 0 $nwin iin_t" >> xcheck.txt
echo "iout_dc @mean xc_tran.dat $fx 0 $nwin iout_t" >> xcheck.txt
.endc
.end
