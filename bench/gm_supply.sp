* gm against its supply, at this corner's MOS and MIM, the inputs and outputs at vdd/2 (vcm follows
* vdd, as a filter's vcm does), the nominal bias:
*   dG_vdd_pct  100 (G at vdd 1.08 V over G at vdd 1.2 V - 1), G = |I(outp)|/(V(inp) - V(inn)) at
*               2.2 MHz (.ac)
*   dI_vdd_pct  the same change of the cell's currents, the one of largest magnitude (signed): the
*               supply current and the branches MB1 (the reference's first copy), MB3P (the input
*               level-shifter's top source), MB4P (its sink), M3PA (the core), M6PA (the output
*               mirror); branches.dat lists each one's change and its partner's (op)
*   psrr_1m     20 log10 of G over |I(outp)| per volt of vdd, both at 1 MHz, at this corner's supply
* supply.dat: G and those currents from vdd 1.0 to 1.3 V in 50 mV steps (the datasheet's plot).
* Second measurements (xcheck.txt): dG_vdd_pct from a .tran at each supply (a 1 mV sine: peak-to-peak
* of I(outp) over the last whole period, as gm_tune's second G); dI_vdd_pct from each branch's series
* partner (MBC1 for MB1, M1PA + M1PB for MB3P, M2PA + M2PB for MB4P, M5PA for M3PA, MC6PA for M6PA)
* and the supply current as a .tran mean; psrr_1m from two .tran at 1 MHz (a sine on vdd, then one
* at the input), peak-to-peak of I(outp).
* dut: gm
* ibias: the hand sizing's reference current, given by flow/bench.tcl
.param fin=2.2e6 fps=1e6 xc_amp=1m xc_vps=10m xc_nlead=3 xc_ppp=64
.include corner.inc
.csparam fin={fin}
.csparam fps={fps}
.csparam xc_amp={xc_amp}
.csparam xc_vps={xc_vps}
.csparam xc_nlead={xc_nlead}
.csparam xc_ppp={xc_ppp}
.csparam vsup={vsup}
Vdd vdd 0 dc {vsup} ac 0 sin({vsup} 0 1)
Ir vdd iref {ibias}
Vc cm 0 {vsup/2}
Vp inp cm 0 ac 0.5 sin(0 0 1)
Vn inn cm 0 ac -0.5 sin(0 0 1)
Vop outp cm 0
Von outn cm 0
X1 vdd 0 inp inn outp outn iref gm
* the reference pin sits two NMOS Vgs up (MBC0 on MB0): 0.62-0.66 V over the corners at 1.08-1.2 V;
* from vsup/2 Newton needed gmin stepping at ss
.nodeset v(iref)={vsup/2+0.05}
* a Newton start near the cell's diode nodes (flow/bench.tcl: the quasi-floating gates)
*@nodeset X1 ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 r3p=0.05 r3n=0.05 r4p=-0.11 r4n=-0.11 x=0 nref=-vsup/2+0.22 rb=-vsup/2+0.31
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set f = "$&fin"
* each supply by alterparam vsup and reset: the sources and the Newton start follow it
set vc0 = "$&vsup"
* G and every branch (PSP ids) with its series partner at 1.2 V (s = 1) and 1.08 V (s = 2)
foreach s 1 2
  let vd = 1.32 - 0.12*$s
  alterparam vsup = $&vd
  reset
  op
  let i0 = -i(vdd)
  let i1 = @n.x1.xmb1.nsg13_lv_nmos[ids]
  let p1 = @n.x1.xmbc1.nsg13_lv_nmos[ids]
  let i2 = abs(@n.x1.xmb3p.nsg13_lv_pmos[ids])
  let p2 = @n.x1.xm1pa.nsg13_lv_nmos[ids] + @n.x1.xm1pb.nsg13_lv_nmos[ids]
  let i3 = @n.x1.xmb4p.nsg13_lv_nmos[ids]
  let p3 = abs(@n.x1.xm2pa.nsg13_lv_pmos[ids] + @n.x1.xm2pb.nsg13_lv_pmos[ids])
  let i4 = @n.x1.xm3pa.nsg13_lv_nmos[ids]
  let p4 = abs(@n.x1.xm5pa.nsg13_lv_pmos[ids])
  let i5 = abs(@n.x1.xm6pa.nsg13_lv_pmos[ids])
  let p5 = abs(@n.x1.xmc6pa.nsg13_lv_pmos[ids])
  set i0$s = "$&i0"
  set i1$s = "$&i1"
  set p1$s = "$&p1"
  set i2$s = "$&i2"
  set p2$s = "$&p2"
  set i3$s = "$&i3"
  set p3$s = "$&p3"
  set i4$s = "$&i4"
  set p4$s = "$&p4"
  set i5$s = "$&i5"
  set p5$s = "$&p5"
  ac lin 1 $f $f
  let g = mag(i(vop))
  set g$s = "$&g"
  destroy all
end
* the changes from 1.2 V to 1.08 V, the largest in magnitude (signed), by PSP ids and by partners
* (tests/deck_largest.tcl runs the lines from here to "largest:end" on planted currents)
* largest:begin
echo "# branch I_1v2_A I_1v08_A change_pct partner_1v2_A partner_1v08_A partner_change_pct" > branches.dat
let dmax = 0
let dpmax = 0
let d = 100*($i02/$i01 - 1)
let dp = 0
echo "idd $i01 $i02 $&d - - -" >> branches.dat
if abs(d) gt abs(dmax)
  let dmax = d
end
if abs(dp) gt abs(dpmax)
  let dpmax = dp
end
let d = 100*($i12/$i11 - 1)
let dp = 100*($p12/$p11 - 1)
echo "mb1 $i11 $i12 $&d $p11 $p12 $&dp" >> branches.dat
if abs(d) gt abs(dmax)
  let dmax = d
end
if abs(dp) gt abs(dpmax)
  let dpmax = dp
end
let d = 100*($i22/$i21 - 1)
let dp = 100*($p22/$p21 - 1)
echo "mb3p $i21 $i22 $&d $p21 $p22 $&dp" >> branches.dat
if abs(d) gt abs(dmax)
  let dmax = d
end
if abs(dp) gt abs(dpmax)
  let dpmax = dp
end
let d = 100*($i32/$i31 - 1)
let dp = 100*($p32/$p31 - 1)
echo "mb4p $i31 $i32 $&d $p31 $p32 $&dp" >> branches.dat
if abs(d) gt abs(dmax)
  let dmax = d
end
if abs(dp) gt abs(dpmax)
  let dpmax = dp
end
let d = 100*($i42/$i41 - 1)
let dp = 100*($p42/$p41 - 1)
echo "m3pa $i41 $i42 $&d $p41 $p42 $&dp" >> branches.dat
if abs(d) gt abs(dmax)
  let dmax = d
end
if abs(dp) gt abs(dpmax)
  let dpmax = dp
end
let d = 100*($i52/$i51 - 1)
let dp = 100*($p52/$p51 - 1)
echo "m6pa $i51 $i52 $&d $p51 $p52 $&dp" >> branches.dat
if abs(d) gt abs(dmax)
  let dmax = d
end
if abs(dp) gt abs(dpmax)
  let dpmax = dp
end
* largest:end
let dg = 100*($g2/$g1 - 1)
echo "dG_vdd_pct $&dg" > meas.txt
echo "dI_vdd_pct $&dmax" >> meas.txt
* (the supply current's second value is the .tran mean below)
* ---- G and the currents over the supply, 1.0 to 1.3 V
echo "# vdd_V G_S idd_A mb1_A mb3p_A mb4p_A m3pa_A m6pa_A" > supply.dat
foreach k 0 1 2 3 4 5 6
  let vd = 1.0 + 0.05*$k
  alterparam vsup = $&vd
  reset
  op
  let i0 = -i(vdd)
  let i1 = @n.x1.xmb1.nsg13_lv_nmos[ids]
  let i2 = abs(@n.x1.xmb3p.nsg13_lv_pmos[ids])
  let i3 = @n.x1.xmb4p.nsg13_lv_nmos[ids]
  let i4 = @n.x1.xm3pa.nsg13_lv_nmos[ids]
  let i5 = abs(@n.x1.xm6pa.nsg13_lv_pmos[ids])
  set row = "$&vd"
  set row2 = "$&i0 $&i1 $&i2 $&i3 $&i4 $&i5"
  ac lin 1 $f $f
  let g = mag(i(vop))
  echo "$row $&g $row2" >> supply.dat
  destroy all
end
* ---- PSRR at 1 MHz at this corner's supply: G and the supply's transadmittance by .ac
alterparam vsup = $vc0
reset
alter vdd ac = 0
ac lin 1 $&fps $&fps
let gps = mag(i(vop))
set gps = "$&gps"
alter vp ac = 0
alter vn ac = 0
alter vdd ac = 1
ac lin 1 $&fps $&fps
let ydd = mag(i(vop))
let psrr = 20*log10($gps/ydd)
echo "psrr_1m $&psrr" >> meas.txt
alter vdd ac = 0
alter vp ac = 0.5
alter vn ac = -0.5
* ---- second values
* G at each supply by .tran: peak-to-peak of I(outp) over the last whole period of a 1 mV sine
let tper = 1/fin
let t1 = (xc_nlead + 1)*tper
let t0 = t1 - tper
let tmax = tper/xc_ppp
set t0 = "$&t0"
set t1 = "$&t1"
set tmax = "$&tmax"
let ah = xc_amp/2
let am = -xc_amp/2
set ah = "$&ah"
set am = "$&am"
alter @vp[sin] = [ 0 $ah $f ]
alter @vn[sin] = [ 0 $am $f ]
foreach s 1 2
  let vd = 1.32 - 0.12*$s
  alterparam vsup = $&vd
  reset
  alter @vp[sin] = [ 0 $ah $f ]
  alter @vn[sin] = [ 0 $am $f ]
  tran $tmax $t1 0 $tmax
  meas tran ipp pp i(vop) from=$t0 to=$t1
  meas tran iddm avg i(vdd) from=$t0 to=$t1
  let gt = ipp/(2*xc_amp)
  set gt$s = "$&gt"
  set it$s = "$&iddm"
  destroy all
end
let dgt = 100*($gt2/$gt1 - 1)
* the supply current's change by the .tran means, with the partners' largest
let dit = 100*($it2/$it1 - 1)
* largest-idd:begin
if abs(dit) gt abs(dpmax)
  let dpmax = dit
end
* largest-idd:end
echo "dG_vdd_pct $&dgt" > xcheck.txt
echo "dI_vdd_pct $&dpmax" >> xcheck.txt
* PSRR by .tran at 1 MHz at this corner's supply: a sine at the input, then one on vdd
alterparam vsup = $vc0
reset
let tper = 1/fps
let t1 = (xc_nlead + 1)*tper
let t0 = t1 - tper
let tmax = tper/xc_ppp
set t0 = "$&t0"
set t1 = "$&t1"
set tmax = "$&tmax"
set fp = "$&fps"
alter @vp[sin] = [ 0 $ah $fp ]
alter @vn[sin] = [ 0 $am $fp ]
tran $tmax $t1 0 $tmax
meas tran ipi pp i(vop) from=$t0 to=$t1
set ipi = "$&ipi"
destroy all
alter @vp[sin] = [ 0 0 1 ]
alter @vn[sin] = [ 0 0 1 ]
alter @vdd[sin] = [ $vc0 $&xc_vps $fp ]
tran $tmax $t1 0 $tmax
meas tran ipd pp i(vop) from=$t0 to=$t1
let psrt = 20*log10(($ipi/xc_amp)/(ipd/xc_vps))
echo "psrr_1m $&psrt" >> xcheck.txt
.endc
.end
