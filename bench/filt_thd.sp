* Band-pass filter distortion in steady state: a sine at the filter's f0 (fin, the corner's filt_ac f0)
* at each peak differential input V(in) - V(vcm) of {AMPS} (V), one template for every filter.
* The cells' quasi-floating gates rectify the signal and their DC, the cells' bias and the output
* amplitude move over hundreds of periods (cells/gm/README.md). So each amplitude is one .tran,
* paused (ngspice stop) after xc_nset + xc_nwin periods for the early reading, then every nchk
* periods from nmin - nset nchk on. From nmin periods on the run ends in steady state when three
* things hold: the output's fundamental over the last period differs from the one nchk periods
* before by drift_tol % or less (drift_tol from the drift row of spec/spec.tsv, through
* flow/filt.tcl); its largest minus smallest over the last nset + 1 pauses (nset nchk periods) is
* drift_tol % of it or less; and so is the THD's spread over the same pauses, within thd_tol % of
* it. The spread is what an undershoot cannot pass: at its bottom the change over nchk periods is
* small, but the fall before it is inside the span. A run that reaches nmax unsettled writes
* settled<mV> 0 (design.txt) and flow/filt.tcl fails the bench. make test's short form runs vrow
* alone with nmin, nset of flow/filt.tcl (held against this long form by make xcheck).
*   thd<mV>_pct   THD of V(out), harmonics 2..9, over the last period in steady state (ngspice fourier)
*   drift<mV>_pct the change of V(out)'s fundamental over the last nchk periods, % (signed; its row bounds it)
*   vout<mV>      V(out)'s fundamental amplitude in steady state, V (the dynamic range's output)
*   thd_e_pct     THD at vrow over period xc_nset + xc_nwin, before the gates settle
*   gain_vrow     |V(out)|/|V(in)| of the fundamentals at vrow, steady state
*   idd_sig       supply current (the reference current included) at vrow in steady state, averaged
*                 over the last period (fourier's harmonic 0): a supply limit holds in operation
*   lsop.txt      the input level-shifters' current sources (MB3P/MB3N, PMOS from vdd to ap/an, and
*                 MB4P/MB4N, NMOS from bp/bn to vss, of every cell {LSCELLS}): PSP's vds - vdss and
*                 the node voltages' Vds at the operating point and, at vrow in steady state, the
*                 smallest of each over the last xc_nwin periods (the signal's peaks); flow/filt.tcl
*                 takes ls_static and ls_margin, the smallest PSP margins, from it
* At vrow the input then stops at a zero crossing (whole periods: Vts) and the filter rings for
* nring periods (burst.dat): flow/filt.tcl reads f0_s and f0_shift_pct from that ring.
* flow/filt.tcl adds thd_pct, the THD row: the worse of thd_e_pct and the steady-state THD at vrow.
* design.txt: the periods each amplitude ran (nper<mV>). spec.dat: the harmonics 2..9 at vrow.
* Second values: the checker's own DFT over xc_nwin whole periods of the written waveforms
* (xc_thd_<mV>.dat; the early window from xc_nset periods); flow/filt.tcl adds the drift over the
* same nchk periods, the input at 1 % THD, the dynamic range and the figures of merit, f0_s; and
* for ls_static and ls_margin each source's Vds from node voltages (lsop.txt) minus the EKV Vdsat
* of its op gm/Id.
* dut: {DUT}
* ibias: the hand sizing's reference current, given by flow/bench.tcl; fin, vrow, drift_tol by flow/filt.tcl
* 50 points a period: measured at tt_1v2 after 400 periods (runs of this deck's settings, not
* re-run by the flow), THD at 100 mV read 0.334 % at 50 points, 0.344 % at 100; at 200 mV 4.60 % and
* 4.64 %. Harmonics of 1e-4 of the fundamental need reltol 1e-4 (a 100 mV THD read 0.377 % at
* ngspice's 1e-3, 0.335 % at 1e-4 and 1e-5).
.param xc_nset=8 xc_nwin=4 xc_ppp=50 nmin=400 nchk=50 nmax=800 nring=6 nset=4 thd_tol=2
.options reltol=1e-4
.include corner.inc
.csparam fin={fin}
.csparam vrow={vrow}
.csparam drift_tol={drift_tol}
.csparam xc_nset={xc_nset}
.csparam xc_nwin={xc_nwin}
.csparam xc_ppp={xc_ppp}
.csparam nmin={nmin}
.csparam nchk={nchk}
.csparam nmax={nmax}
.csparam nring={nring}
.csparam nset={nset}
.csparam thd_tol={thd_tol}
*@include filt_dut.inc
.control
set num_threads=1
set nfreqs=10
set wr_singlescale
set wr_vecnames
set f = "$&fin"
let tper = 1/fin
let tstep = tper/xc_ppp
let tsw = 2*tper
* one period past the last pause: a .tran that ends on a pause (an amplitude that reaches nmax,
* its ring's pause at nmax + nring) left the next amplitude's .tran paused at its first step
let tstop = (nmax + nring + 1)*tper
let te = (xc_nset + xc_nwin)*tper
let t0e = xc_nset*tper
set tstep = "$&tstep"
set tsw = "$&tsw"
set tstop = "$&tstop"
set te = "$&te"
set t0e = "$&t0e"
set nw = "$&xc_nwin"
echo "# vpk_V thd_pct periods" > thd.dat
echo "# the periods each amplitude ran to steady state (bench/filt_thd.sp)" > design.txt
* the level-shifters' sources at the operating point: PSP's margin, and for the second value the
* node voltages and the op's ids, gm, gmb
set lscells = ( {LSCELLS} )
op
echo "# at: op (the operating point) or win (smallest over the steady window at vrow); cell source margin_psp vds_node ids gm gmb" > lsop.txt
foreach c $lscells
  let m = @n.{$c}.xmb3p.nsg13_lv_pmos[vds] - @n.{$c}.xmb3p.nsg13_lv_pmos[vdss]
  let vn = v(vdd) - v({$c}.ap)
  let ids = @n.{$c}.xmb3p.nsg13_lv_pmos[ids]
  let gmv = @n.{$c}.xmb3p.nsg13_lv_pmos[gm]
  let gmbv = @n.{$c}.xmb3p.nsg13_lv_pmos[gmb]
  echo "op $c mb3p $&m $&vn $&ids $&gmv $&gmbv" >> lsop.txt
  let m = @n.{$c}.xmb3n.nsg13_lv_pmos[vds] - @n.{$c}.xmb3n.nsg13_lv_pmos[vdss]
  let vn = v(vdd) - v({$c}.an)
  let ids = @n.{$c}.xmb3n.nsg13_lv_pmos[ids]
  let gmv = @n.{$c}.xmb3n.nsg13_lv_pmos[gm]
  let gmbv = @n.{$c}.xmb3n.nsg13_lv_pmos[gmb]
  echo "op $c mb3n $&m $&vn $&ids $&gmv $&gmbv" >> lsop.txt
  let m = @n.{$c}.xmb4p.nsg13_lv_nmos[vds] - @n.{$c}.xmb4p.nsg13_lv_nmos[vdss]
  let vn = v({$c}.bp)
  let ids = @n.{$c}.xmb4p.nsg13_lv_nmos[ids]
  let gmv = @n.{$c}.xmb4p.nsg13_lv_nmos[gm]
  let gmbv = @n.{$c}.xmb4p.nsg13_lv_nmos[gmb]
  echo "op $c mb4p $&m $&vn $&ids $&gmv $&gmbv" >> lsop.txt
  let m = @n.{$c}.xmb4n.nsg13_lv_nmos[vds] - @n.{$c}.xmb4n.nsg13_lv_nmos[vdss]
  let vn = v({$c}.bn)
  let ids = @n.{$c}.xmb4n.nsg13_lv_nmos[ids]
  let gmv = @n.{$c}.xmb4n.nsg13_lv_nmos[gm]
  let gmbv = @n.{$c}.xmb4n.nsg13_lv_nmos[gmb]
  echo "op $c mb4n $&m $&vn $&ids $&gmv $&gmbv" >> lsop.txt
end
* back to the const plot: the loop's vectors (isrow) must outlive every .tran's plot
setplot const
* nf counts fourier's analyses: its vectors are fourier<nf>1 (vo) and fourier<nf>2 (vi)
set nf = 0
foreach a {AMPS}
  delete all
  reset
  let mv = floor($a*1000 + 0.5)
  set mv = "$&mv"
  let isrow = abs($a - vrow) lt 1u
  alter @vsa[sin] = [ 0 $a $f ]
  alter vtr dc = $tsw
  alter vts dc = 1
  if isrow
    * the sources' own vds and vdss through the run at vrow, beside every node
    save all
    foreach c $lscells
      save @n.{$c}.xmb3p.nsg13_lv_pmos[vds] @n.{$c}.xmb3p.nsg13_lv_pmos[vdss] @n.{$c}.xmb3n.nsg13_lv_pmos[vds] @n.{$c}.xmb3n.nsg13_lv_pmos[vdss]
      save @n.{$c}.xmb4p.nsg13_lv_nmos[vds] @n.{$c}.xmb4p.nsg13_lv_nmos[vdss] @n.{$c}.xmb4n.nsg13_lv_nmos[vds] @n.{$c}.xmb4n.nsg13_lv_nmos[vdss]
    end
  end
  * the pauses: the early window's end, every nchk periods from nmin - nset nchk on, and at vrow the
  * ring's end after each
  stop when time = $te
  let j = nmin - nset*nchk
  while j le nmax
    let tj = j*tper
    set tj = "$&tj"
    stop when time = $tj
    if isrow
      let tr = (j + nring)*tper
      set tr = "$&tr"
      stop when time = $tr
    end
    let j = j + nchk
  end
  tran $tstep $tstop 0 $tstep
  let vo = v(out)
  let vi = v(in) - v(cm)
  fourier $f vo vi
  let nn = $nf + 1
  set nf = "$&nn"
  let the = thd{$nf}1
  let aprev = 0
  let done = 0
  let settled = 0
  let k = 0
  * the last nset + 1 pauses' fundamental and THD (a ring: pause i in slot i mod (nset + 1))
  let ah = vector(nset + 1)*0
  let th = vector(nset + 1)*0
  while done eq 0
    resume
    let tn = time[length(time) - 1]
    let k = floor(tn/tper + 0.5)
    let r = (k - nmin)/nchk
    if floor(r) eq r
      let vo = v(out)
      let vi = v(in) - v(cm)
      fourier $f vo vi
      let nn = $nf + 1
      set nf = "$&nn"
      let amp = fourier{$nf}1[1][1]
      let ia = r + nset
      let ia = ia - (nset + 1)*floor(ia/(nset + 1))
      let ah[ia] = amp
      let th[ia] = thd{$nf}1
      if k ge nmin
        let drift = 100*(amp/aprev - 1)
        let spread = 100*(vecmax(ah) - vecmin(ah))/amp
        let tspread = 100*(vecmax(th) - vecmin(th))/th[ia]
        let settled = (abs(drift) le drift_tol) and (spread le drift_tol) and (tspread le thd_tol)
        let done = settled or (k ge nmax)
      end
      let aprev = amp
    end
  end
  echo "thd $mv mV: $&k periods, the last $&nchk moved the output by $&drift %, the last $&nset pauses spread it by $&spread % and the THD by $&tspread %"
  let t = thd{$nf}1
  echo "thd{$mv}_pct $&t" >> meas.txt
  echo "drift{$mv}_pct $&drift" >> meas.txt
  echo "vout{$mv} $&amp" >> meas.txt
  echo "nper{$mv} $&k" >> design.txt
  echo "settled{$mv} $&settled" >> design.txt
  echo "spread{$mv}_pct $&spread $&tspread" >> design.txt
  echo "$a $&t $&k" >> thd.dat
  set tn = "$&tn"
  echo "thd{$mv}_pct @thd xc_thd_{$mv}.dat $f end $nw vo 9" >> xcheck.txt
  if isrow
    * the sources at the signal's peaks: the smallest margin over the last xc_nwin periods
    * minmax:filt_thd_win:begin
    let tw = time[length(time) - 1] - xc_nwin*tper
    let off = 10*(time lt tw)
    foreach c $lscells
      let m = vecmin(@n.{$c}.xmb3p.nsg13_lv_pmos[vds] - @n.{$c}.xmb3p.nsg13_lv_pmos[vdss] + off)
      let vn = vecmin(v(vdd) - v({$c}.ap) + off)
      echo "win $c mb3p $&m $&vn" >> lsop.txt
      let m = vecmin(@n.{$c}.xmb3n.nsg13_lv_pmos[vds] - @n.{$c}.xmb3n.nsg13_lv_pmos[vdss] + off)
      let vn = vecmin(v(vdd) - v({$c}.an) + off)
      echo "win $c mb3n $&m $&vn" >> lsop.txt
      let m = vecmin(@n.{$c}.xmb4p.nsg13_lv_nmos[vds] - @n.{$c}.xmb4p.nsg13_lv_nmos[vdss] + off)
      let vn = vecmin(v({$c}.bp) + off)
      echo "win $c mb4p $&m $&vn" >> lsop.txt
      let m = vecmin(@n.{$c}.xmb4n.nsg13_lv_nmos[vds] - @n.{$c}.xmb4n.nsg13_lv_nmos[vdss] + off)
      let vn = vecmin(v({$c}.bn) + off)
      echo "win $c mb4n $&m $&vn" >> lsop.txt
    end
    * minmax:filt_thd_win:end
    let g = fourier{$nf}1[1][1]/fourier{$nf}2[1][1]
    echo "thd_e_pct $&the" >> meas.txt
    echo "gain_vrow $&g" >> meas.txt
    echo "thd_e_pct @thd xc_thd_{$mv}.dat $f $t0e $nw vo 9" >> xcheck.txt
    echo "gain_vrow @ratio xc_thd_{$mv}.dat $f end $nw vi vo 1" >> xcheck.txt
    echo "# harmonic magnitude_over_fundamental" > spec.dat
    let h = 2
    while h le 9
      let hr = fourier{$nf}1[1][h]/fourier{$nf}1[1][1]
      echo "$&h $&hr" >> spec.dat
      let h = h + 1
    end
    * the supply in operation, after the fourier vectors above are read
    let ivdd = -i(vdd)
    fourier $f ivdd
    let nn = $nf + 1
    set nf = "$&nn"
    let isig = fourier{$nf}1[1][0]
    echo "idd_sig $&isig" >> meas.txt
    echo "idd_sig @mean xc_thd_{$mv}.dat $f end $nw ivdd" >> xcheck.txt
    wrdata xc_thd_{$mv}.dat vi vo ivdd
    * the burst ends at a zero of the input (whole periods) and the filter rings
    alter vts dc = $tn
    resume
    let vo = v(out)
    let vi = v(in) - v(cm)
    wrdata burst.dat vi vo
    echo "$f $tn $&xc_nwin $&nchk" > xc_par.txt
  else
    wrdata xc_thd_{$mv}.dat vi vo
  end
  destroy all
end
echo "# vrow drift_tol nmin nchk nmax nset thd_tol xc_ppp" >> design.txt
echo "settings $&vrow $&drift_tol $&nmin $&nchk $&nmax $&nset $&thd_tol $&xc_ppp" >> design.txt
.endc
.end
