* Mismatch Monte Carlo of the gm cell: runs mc_runs, fixed seeds seed_first .. seed_first+mc_runs-1
* (both from spec/mc.tsv through the Makefile), at 2.2 MHz with both outputs held at the common mode:
*   G        |I(outp)| / (V(inp) - V(inn)), .ac
*   match    100 |I(outp) + I(outn)| / |I(outp)|, .ac (the outputs' mismatch, Ip = -In ideally)
*   cmrr     20 log10(G / |I(outp)| per volt of common-mode input), .ac
*   ioff     DC current out of outp with the inputs at the common mode, .op
* Second columns per run (flow/xcheck.tcl recomputes the summary from them): the same three by
* .tran with sines (peak-to-peak over the last whole period after settling), and ioff as the
* mean of I(outp) over that period of the differential .tran.
* mismatch
* dut: gm
.param fin=2.2e6 xc_adm=2m xc_acm=50m xc_nlead=3 xc_ppp=64
.include corner.inc
.csparam mc_runs={mc_runs}
.csparam seed_first={seed_first}
.csparam fin={fin}
.csparam xc_adm={xc_adm}
.csparam xc_acm={xc_acm}
.csparam xc_nlead={xc_nlead}
.csparam xc_ppp={xc_ppp}
Vdd vdd 0 {vsup}
Ir vdd iref {ibias}
* the reference pin sits two NMOS Vgs up (the cells' MBC0 on MB0): about vsup/2
.nodeset v(iref)={vsup/2}
Vc cm 0 {vsup/2}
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
let t1 = (xc_nlead + 1)*tper
let t0 = t1 - tper
let tmax = tper/xc_ppp
set t0 = "$&t0"
set t1 = "$&t1"
set tmax = "$&tmax"
let adh = xc_adm/2
let adm = -xc_adm/2
set adh = "$&adh"
set adm = "$&adm"
set adx = "$&xc_adm"
set acm = "$&xc_acm"
echo "# seed G_S match_pct cmrr_db ioff_A G_tran_S match_tran_pct cmrr_tran_db ioff_tran_A" > mc_runs.dat
let k = 1
while k <= mc_runs
  let seed = seed_first + k - 1
  setseed $&seed
  reset
  op
  let ioff = i(vop)
  set ioff = "$&ioff"
  alter Vp ac = 0.5
  alter Vn ac = -0.5
  ac lin 1 $f $f
  let g = mag(i(vop))
  let mt = 100*mag(i(vop) + i(von))/mag(i(vop))
  set g = "$&g"
  set mt = "$&mt"
  alter Vp ac = 1
  alter Vn ac = 1
  ac lin 1 $f $f
  let cmrr = 20*log10($g/mag(i(vop)))
  set cmrr = "$&cmrr"
  * second: .tran, differential then common mode
  alter @vp[sin] = [ 0 $adh $f ]
  alter @vn[sin] = [ 0 $adm $f ]
  tran $tmax $t1 0 $tmax
  meas tran ppd pp i(vop) from=$t0 to=$t1
  let isum = i(vop) + i(von)
  meas tran pps pp isum from=$t0 to=$t1
  meas tran iavg avg i(vop) from=$t0 to=$t1
  let gt = ppd/(2*$adx)
  let mtt = 100*pps/ppd
  set gt = "$&gt"
  set mtt = "$&mtt"
  set iavg = "$&iavg"
  alter @vp[sin] = [ 0 $acm $f ]
  alter @vn[sin] = [ 0 $acm $f ]
  tran $tmax $t1 0 $tmax
  meas tran ppc pp i(vop) from=$t0 to=$t1
  let cmrrt = 20*log10($gt/(ppc/(2*$acm)))
  echo "$&seed $g $mt $cmrr $ioff $gt $mtt $&cmrrt $iavg" >> mc_runs.dat
  echo "mc $&k/$&mc_runs"
  alter @vp[sin] = [ 0 0 1 ]
  alter @vn[sin] = [ 0 0 1 ]
  destroy all
  let k = k + 1
end
echo "mc_done $&mc_runs" > meas.txt
echo "mc_done @rows mc_runs.dat" > xcheck.txt
echo "@mc mc_runs.dat G_tran_S gm_tune G_nom match_tran_pct:max:match_max_pct cmrr_tran_db:min:cmrr_min_db ioff_tran_A:absmax:ioff_max_A" >> xcheck.txt
.endc
.end
