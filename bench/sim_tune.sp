* Floating immittance simulator: its element value against the block's reference current (bias
* tuning), one template for all five. At each multiple of the nominal iref: the value from |Z_tr| at
* f0 (copy XA, b held: V(a)/I out of b), and the ideal value from the reference cell at the current
* the block's mirror then gives its first cell (G, ports, unit cap: sim_ref.inc, sim_ideal.inc).
* Figures: val_lo, val_hi  the value at the lowest and highest multiple
*          tune_span     val_lo/val_hi (R 1/G, L 1/G^2, FDNC 1/G^3, FDNR D 1/G: the span follows G;
*                        C = C1 G1 G3/(G2 G4) does not move with a common bias)
*          tune_rev      steps where the value moves against its ideal's step (ideal steps > 1 %)
*          tune_dev_pct  the largest |value/ideal - 1| over the multiples, %
* Second values (flow/sim.tcl writes xcheck.txt): a .tran with a small sine at f0 at every multiple,
* |Z_tr| by the checker's DFT, the same figures from it (an element that runs away, blocks/sims.tsv
* second = rev: the .ac with the drive reversed, column valrev of tune.dat). xcall 1 (make): the .tran
* at every multiple; 0 (make test's short form, flow/sim.tcl): at the sweep's ends xclo and xchi only.
* gmin ok: the sweep takes the cells to 3x their bias, far from the .nodeset start (sim_C at 3x found
* its op, 255 uA and every node within 4 mV of 2.5x's, only by gmin stepping at tt_1v2)
* dut: {DUT}
* ibias: the hand sizing's reference current, given by flow/bench.tcl; zp gexp nc1 nc2 f0 dotran by
* flow/sim.tcl
*@include sim_xc.inc
.param xcall=1 xclo=0 xchi=0
.include corner.inc
.csparam ibias={ibias}
.csparam xcall={xcall}
.csparam xclo={xclo}
.csparam xchi={xchi}
.csparam f0={f0}
.csparam zp={zp}
.csparam gexp={gexp}
.csparam nc1={nc1}
.csparam nc2={nc2}
.csparam dotran={dotran}
Vc cm 0 {vsup/2}
*@include sim_dut.inc
*@include sim_ref.inc
.control
set num_threads=1
set f = "$&f0"
let tper = 1/f0
let tstop = (xc_nlead + xc_nwin)*tper
let tstep = tper/xc_ppp
set tstop = "$&tstop"
set tstep = "$&tstep"
let tr = xc_nramp*tper
set tr = "$&tr"
set amp = "$&xc_amp"
echo "# the figures: flow/sim.tcl from tune.dat" > meas.txt
echo "# mult iref val ideal G valrev" > tune.dat
* Each bias from a fresh start (reset) whose diode nodes are shifted by n UT ln(bias).
foreach m {MULTS}
  let nsdv = 1.2*0.02585*ln($m)
  set nsdv = "$&nsdv"
  alterparam bm = $m
  alterparam nsd = $nsdv
  reset
  let ir = $m*ibias
  set ir = "$&ir"
  op
  let icell = abs(@n.xa.xmp1.nsg13_lv_pmos[ids])
  set icell = "$&icell"
*@include sim_ideal.inc
* (the same one-point .ac drives XA: Z_tr at f0)
  let zm = 1/mag(i(v2a))
  let vf = exp($svs*(ln(zm) - zp*ln(2*pi*f0)))
  set vf = "$&vf"
  set gv = "$&g"
* the drive reversed (b driven, a held): the second value where the .tran runs away
  alter V1a ac = 0
  alter V2a ac = 1
  ac lin 1 $f $f
  let zr = 1/mag(i(v1a))
  let vr = exp($svs*(ln(zr) - zp*ln(2*pi*f0)))
  echo "$m $ir $vf $vid $gv $&vr" >> tune.dat
  alter V1a ac = 1
  alter V2a ac = 0
  if dotran & (xcall | ($m eq xclo) | ($m eq xchi))
    alter @vsa[sin] = [ 0 $amp $f ]
    alter vtr dc = $tr
    tran $tstep $tstop 0 $tstep
    let va = v(a1) - v(b1)
    let ib = i(v2a)
    set wr_singlescale
    set wr_vecnames
    wrdata xc_m$m va ib
  end
  destroy all
end
.endc
.end
