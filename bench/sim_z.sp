* Floating immittance simulator: impedance against its ideal element, one template for all five.
* Copy XA has terminal b held at the common mode and a driven (grounded drive): Y11 = I into a,
* Y21 = -(I out of b). Copy XF has both terminals floating, driven +-1/2 about the common mode.
*   Z_tr  = V(a)/I(out of b), terminal b held: the element between its terminals (the paper's eq. 4,
*           "Simple Topology of Tunable Floating Immittance Function Simulators without External
*           Resistor", sec. 2.1: the series arm of the cell's pi model, without the terminals' shunts
*           y_A y_B of sec. 2.3, eqs. 13-19)
*   Z_gnd = V(a)/I(into a), b held;  Z_flt = (V(a)-V(b))/I(into a), both floating
* A floating element's current into a equals its current out of b, so it must track its ideal both as
* Z_tr and as Z_gnd: one that tracks it only as Z_tr is not floating. The binding figure is the worse.
* The ideal element, the same paper's Section 2.2, equations 5-9: Z = (j w)^zp (C_n1 C_n2)^sign(zp) G^gexp, with G the cell's
* transconductance at f0 and C_n the total capacitance on each integrating node: nc units of the
* drawn cap_cmim plus one cell input and one cell output (the paper's C1 + C_P1 + C_+2). G, the
* ports and the unit cap are measured here at the corner: a reference cell XR1 (inputs driven,
* outputs held) and XR2 (outp driven) biased at the current the block's mirror gives its first
* cell, and a reference unit XCU.
* Figures: zdev_db      worst over the decade (ac dec 10, f0/sqrt10 to f0 sqrt10, 11 points) of both
*                       |20 log10 |Z_tr/Z_id|| and |20 log10 |Z_gnd/Z_id||: the binding figure, which
*                       flow/sim.tcl writes from the two below
*          zdev_tr_db, zdev_gnd_db, zdev_flt_db  the same for Z_tr, Z_gnd, Z_flt alone (printed)
*          f1db_lo, f1db_hi  the band about f0 where |Z_tr| stays within 1 dB (dense sweep): of Z_tr
*                       alone, the element between its terminals (Z_gnd is in zdev_db only)
*          zmag_f0, ph_err_f0  |Z_tr| at f0, its phase minus zp 90 deg
*          val_f0       the element value at f0 from |Z_tr| (Ohm, H, F, Ohm s2, F s)
*          flt_db 20 log10 |I out of b / I into a| at f0;
*          csh_a        capacitance from a to ground, Im(Y11 + Y21)/w at f0;  idd (the block)
* Second values (flow/sim.tcl writes xcheck.txt): a .tran with a small sine at each of the 11 decade
* frequencies (switched on over xc_nramp periods, sim_dut.inc), fundamentals by the checker's DFT, for
* every figure of the decade and of f0 (second = rev: the .ac with the drive reversed); the 1 dB band by
* log interpolation of the 1 dB crossing on the dense sweep; idd as the .tran's mean (rev: copy XF's
* supply at the op). xcall 1 (make): the .tran at all 11 points; 0 (make test's short form, flow/sim.tcl):
* at f0 and at the points where Z_tr, Z_gnd and Z_flt are worst, whose second values need them.
* dut: {DUT}
* ibias: the hand sizing's reference current, given by flow/bench.tcl; zp gexp nc1 nc2 f0 dotran by
* flow/sim.tcl (dotran 0: no .tran, for an element that runs away: blocks/sims.tsv second = rev)
*@include sim_xc.inc
.param npd=50 xcall=1
.include corner.inc
.csparam f0={f0}
.csparam zp={zp}
.csparam gexp={gexp}
.csparam nc1={nc1}
.csparam nc2={nc2}
.csparam npd={npd}
.csparam dotran={dotran}
.csparam xcall={xcall}
Vdd vdd 0 {vsup}
Ir2 vdd iref2 {ibias}
* the reference pin sits two NMOS Vgs up (the cells' MBC0 on MB0): about vsup/2
.nodeset v(iref2)={vsup/2}
Vc cm 0 {vsup/2}
* grounded drive: copy XA
*@include sim_dut.inc
* floating drive: +-1/2 about the common mode
Vsf sf 0 sin(0 0 1)
Bf a2 a2x V={v(sf)*(time < v(tra) ? 0.5 - 0.5*cos(pi*time/v(tra)) : 1)}
V1f a2x cm 0 ac 0.5
Bfn b2 b2x V={-v(sf)*(time < v(tra) ? 0.5 - 0.5*cos(pi*time/v(tra)) : 1)}
V2f b2x cm 0 ac 0.5 180
XF vdd 0 a2 b2 cm iref2 {DUT}
* its DC hold as copy XA's (sim_dut.inc)
Xhf1 {HOLDF1} cm dchold
Xhf2 {HOLDF2} cm dchold
*@include sim_ref.inc
* a Newton start near the cells' diode nodes (flow/bench.tcl: every cell of the block)
*@nodeset XF ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 r3p=0.05 r3n=0.05 r4p=-0.11 r4n=-0.11 x=0 nref=-vsup/2+0.22 ir*=-vsup/2+0.56 rb=-vsup/2+0.31 {START} skip=xcd
*@nodeset XF ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 r3p=0.05 r3n=0.05 r4p=-0.11 r4n=-0.11 x=0 nref=-vsup/2+0.22 rb=-vsup/2+0.31 only=xcd
.control
set num_threads=1
* the first cell's bias current from the block's mirror (MP1 feeds the first cell)
op
let icell = abs(@n.xa.xmp1.nsg13_lv_pmos[ids])
let idd = -i(vdd1)
echo "idd $&idd" > meas.txt
* the same op's supply of copy XF (its own Vdd): idd's second value where the .tran cannot serve
let iddf = -i(vdd)
echo "$&iddf" > idd_xf.txt
echo "# icell $&icell" >> meas.txt
set icell = "$&icell"
*@include sim_ideal.inc
echo "# G $&g cin $&cin cout $&cout cunit $&cu Cn1 $&cn1 Cn2 $&cn2" >> meas.txt
echo "# val_id $vid" >> meas.txt
* ---- dense sweep: usable range, plots
let fa = 10k
let fb = 100meg
set fa = "$&fa"
set fb = "$&fb"
set npd = "$&npd"
ac dec $npd $fa $fb
let w = 2*pi*real(frequency)
let ztr = 1/i(v2a)
let zgn = 1/(-i(v1a))
let zfl = 1/(-i(v1f))
let zid = $kid * exp(zp*ln(w))
let dtr = db(ztr) - db(zid)
let dgn = db(zgn) - db(zid)
let dfl = db(zfl) - db(zid)
let ptr = 180/pi*cph(ztr)
set wr_singlescale
set wr_vecnames
wrdata z_dense.dat mag(ztr) ptr mag(zid) mag(zgn) mag(zfl) dtr dgn dfl
* contiguous band within 1 dB about f0: walk out from f0
* minmax:sim_z_band:begin
let nf = length(frequency)
let k0 = 0
while real(frequency[k0]) < f0
  let k0 = k0 + 1
end
let k = k0
while k > 0 & abs(dtr[k]) <= 1
  let k = k - 1
end
let flo1 = real(frequency[k])
let k = k0
while k < nf - 1 & abs(dtr[k]) <= 1
  let k = k + 1
end
let fhi1 = real(frequency[k])
echo "f1db_lo $&flo1" >> meas.txt
echo "f1db_hi $&fhi1" >> meas.txt
* minmax:sim_z_band:end
* ---- the decade about f0, 11 points
let fl = f0/sqrt(10)
let fh = f0*sqrt(10)
set fl = "$&fl"
set fh = "$&fh"
ac dec 10 $fl $fh
let w = 2*pi*real(frequency)
let ztr = 1/i(v2a)
let zgn = 1/(-i(v1a))
let zfl = 1/(-i(v1f))
let zid = $kid * exp(zp*ln(w))
* minmax:sim_z_zdev:begin
let adtr = abs(db(ztr) - db(zid))
let adgn = abs(db(zgn) - db(zid))
let adfl = abs(db(zfl) - db(zid))
let zdt = vecmax(adtr)
let zdg = vecmax(adgn)
let zdf = vecmax(adfl)
* minmax:sim_z_zdev:end
* (zdev_db, the worse of the two, is flow/sim.tcl's)
* the worst point of each, where the short form runs its .tran (its own loop: a planted min for max
* in the figure above still finds the .tran at the true worst)
let jtr = 0
let jgn = 0
let jfl = 0
let kx = 1
while kx < length(adtr)
  if adtr[kx] > adtr[jtr]
    let jtr = kx
  end
  if adgn[kx] > adgn[jgn]
    let jgn = kx
  end
  if adfl[kx] > adfl[jfl]
    let jfl = kx
  end
  let kx = kx + 1
end
set jtr = "$&jtr"
set jgn = "$&jgn"
set jfl = "$&jfl"
echo "zdev_tr_db $&zdt" >> meas.txt
echo "zdev_gnd_db $&zdg" >> meas.txt
echo "zdev_flt_db $&zdf" >> meas.txt
* f0: the sixth point of the decade
let zm = mag(ztr[5])
let pe = 180/pi*cph(ztr[5]) - 90*zp
let pe = pe - 360*floor((pe + 180)/360)
let vf = exp($svs*(ln(zm) - zp*ln(w[5])))
let ia = -i(v1a)
let ib = i(v2a)
let fdb = db(ib[5]) - db(ia[5])
let ysh = -i(v1a) - i(v2a)
let csh = imag(ysh[5])/w[5]
echo "zmag_f0 $&zm" >> meas.txt
echo "ph_err_f0 $&pe" >> meas.txt
echo "val_f0 $&vf" >> meas.txt
echo "flt_db $&fdb" >> meas.txt
echo "csh_a $&csh" >> meas.txt
* ---- second values. The drive reversed (b driven, a held) over the same decade: Z_tr again as
* V(b)/I out of a, for an element whose .tran runs away (blocks/sims.tsv second = rev)
alter V1a ac = 0
alter V2a ac = 1
alter V1f ac = 0.5
alter @v1f[acphase] = 180
alter @v2f[acphase] = 0
ac dec 10 $fl $fh
let zr = 1/i(v1a)
let zgr = 1/(-i(v2a))
let zfr = 1/(-i(v2f))
let ir = -i(v2a)
let io = i(v1a)
wrdata z_rev.dat real(zr) imag(zr) mag(zgr) mag(zfr) real(ir) imag(ir) real(io) imag(io)
alter V1a ac = 1
alter V2a ac = 0
* a small sine at each decade frequency through a .tran; flow/sim.tcl takes the
* fundamentals by the checker's DFT and writes xcheck.txt (Z_tr, Z_flt, Z_gnd, the supply's mean)
echo "kid $kid zp $&zp f0 $f" > ideal.txt
set amp = "$&xc_amp"
let ah = xc_amp/2
let am = -xc_amp/2
set ah = "$&ah"
set am = "$&am"
set nlead = "$&xc_nlead"
set nwin = "$&xc_nwin"
set ppp = "$&xc_ppp"
if dotran
foreach jj 0 1 2 3 4 5 6 7 8 9 10
if xcall | ($jj eq 5) | ($jj eq $jtr) | ($jj eq $jgn) | ($jj eq $jfl)
  let fj = $fl*10^($jj/10)
  let tper = 1/fj
  let tstop = ($nlead + $nwin)*tper
  let tstep = tper/$ppp
  set fj = "$&fj"
  set tstop = "$&tstop"
  set tstep = "$&tstep"
  let tr = xc_nramp*tper
  set tr = "$&tr"
  alter vtr dc = $tr
  alter @vsa[sin] = [ 0 $amp $fj ]
  alter @vsf[sin] = [ 0 $ah $fj ]
  tran $tstep $tstop 0 $tstep
  let va = v(a1) - v(b1)
  let ib = i(v2a)
  let ia = -i(v1a)
  let vd = v(a2) - v(b2)
  let iaf = -i(v1f)
  let idd_t = -i(vdd1)
  wrdata xc_t$jj va ib ia vd iaf idd_t
  echo "$jj $fj" >> xc_freqs.txt
  destroy all
end
end
end
.endc
.end
