* The gm cell driven as the filters drive it, in steady state. Every filter drives its cells on one
* input with the other on vcm or a quiet node (mode se: a sine at 2.2 MHz on inp, inn on the common
* mode); mode bal drives +/-v/2 on both inputs (how the rows gm_thd* read the cell). Both outputs
* are held at the common mode. The quasi-floating gates take their DC through the pseudo-resistors:
* a swing across a pseudo-resistor whose I-V is not odd rectifies, and the gates' DC, the cell's
* quiescent current and G then move over hundreds of periods (cells/gm/README.md). So each
* amplitude is one .tran, paused every nchk periods from nmin - nchk on: the fundamental of I(outp)
* over the last period is held against the one nchk periods before, and the run ends in steady state
* once they differ by drift_tol % or less (drift_tol from row gm_se_drift, through flow/gmse.tcl), or
* at nmax periods. Keys (MODE se or bal, A the peak differential input in mV, 50 100 180 250):
*   MODE_thdA_pct    THD of I(outp), harmonics 2..9, over the last period (ngspice fourier)
*   MODE_driftA_pct  the change of I(outp)'s fundamental over the last nchk periods, % (signed)
* at 50, 100 and 180 mV:
*   MODE_gA          G at f0 under drive over the small-signal G: |I1(outp)|/A over |I(outp)/V(inp)|
*                    of an .ac at the operating point
*   MODE_iddA        supply current (the cell's reference branch included) averaged over the last
*                    period, over its value at the operating point
* at 100 mV (both modes) and 180 mV (se): each quasi-floating gate's DC shift, V: its average over
* the last period (fourier's harmonic 0) minus its operating-point value
*   MODE_dg3pA MODE_dg4pA MODE_dg3nA MODE_dg4nA
* flow/gmse.tcl adds MODE_v1pct (the input at 1 % THD of I(outp), log-log on the curve) and
* drift_max_pct (the largest |drift| of both curves).
* design.txt: the operating point's gate voltages, supply current and small-signal G; the periods each
* amplitude ran (nper_MODE_A). Second values (xcheck.txt): the checker's DFT over the last xc_nwin
* whole periods of the written waveforms xc_MODE_A.dat (THD, |I1(outp)/V1(inp - inn)| over the .ac's G,
* the averages of the supply and of each gate against their values at the .tran's own first point
* rather than the op analysis, the drift between windows nchk periods apart).
* 50 points a period with reltol 1e-4, as bench/filt_thd.sp (its header gives the measurements).
* dut: gm
.param fin=2.2e6 drift_tol=0.25 xc_nwin=2 xc_ppp=50 nmin=150 nchk=50 nmax=800
.options reltol=1e-4
.include corner.inc
.csparam fin={fin}
.csparam drift_tol={drift_tol}
.csparam xc_nwin={xc_nwin}
.csparam xc_ppp={xc_ppp}
.csparam nmin={nmin}
.csparam nchk={nchk}
.csparam nmax={nmax}
Vdd vdd 0 {vsup}
Ir vdd iref {ibias}
* the reference pin sits two NMOS Vgs up (the cells' MBC0 on MB0): about vsup/2
.nodeset v(iref)={vsup/2}
Vc cm 0 {vsup/2}
* zero-amplitude sines: op and ac (inp alone, the se drive) as they are; each .tran sets them
Vp inp cm 0 ac 1 sin(0 0 1)
Vn inn cm 0 sin(0 0 1)
Vop outp cm 0
Von outn cm 0
X1 vdd 0 inp inn outp outn iref gm
* a Newton start near the cell's diode nodes (flow/bench.tcl: the quasi-floating gates)
*@nodeset X1 ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 r3p=0.05 r3n=0.05 r4p=-0.11 r4n=-0.11 x=0 nref=-vsup/2+0.22 rb=-vsup/2+0.31
.control
set num_threads=1
set nfreqs=10
set wr_singlescale
set wr_vecnames
set f = "$&fin"
let tper = 1/fin
let tstep = tper/xc_ppp
let tstop = nmax*tper
set tstep = "$&tstep"
set tstop = "$&tstop"
set nw = "$&xc_nwin"
* at rest: the gates, the supply current and the small-signal G at f0 (kept as strings: every
* .tran's plot is destroyed)
op
let g3p0 = v(x1.g3p)
let g4p0 = v(x1.g4p)
let g3n0 = v(x1.g3n)
let g4n0 = v(x1.g4n)
let idd0 = -i(vdd)
set g3p0 = "$&g3p0"
set g4p0 = "$&g4p0"
set g3n0 = "$&g3n0"
set g4n0 = "$&g4n0"
set idd0 = "$&idd0"
ac lin 1 $f $f
let gss = abs(i(vop))
let sc = 1/gss
set gss = "$&gss"
set sc = "$&sc"
echo "# at rest: gate voltages (V), supply current (A), small-signal G at f0 (S); periods each amplitude ran" > design.txt
echo "g3p0 $g3p0" >> design.txt
echo "g4p0 $g4p0" >> design.txt
echo "g3n0 $g3n0" >> design.txt
echo "g4n0 $g4n0" >> design.txt
echo "idd0 $idd0" >> design.txt
echo "gss $gss" >> design.txt
echo "# mode vpk_V thd_pct periods" > gm_se.dat
* the loop's vectors must outlive every .tran's plot
setplot const
set nf = 0
foreach isx 1 0
  let isse = $isx
  set md = bal
  if isse
    set md = se
  end
  foreach a 0.05 0.1 0.18 0.25
    delete all
    reset
    let mv = floor($a*1000 + 0.5)
    set mv = "$&mv"
    if isse
      alter @vp[sin] = [ 0 $a $f ]
      alter @vn[sin] = [ 0 0 $f ]
    else
      let ah = $a/2
      let am = -$a/2
      alter @vp[sin] = [ 0 $&ah $f ]
      alter @vn[sin] = [ 0 $&am $f ]
    end
    * the pauses: every nchk periods from nmin - nchk on
    let j = nmin - nchk
    while j le nmax
      let tj = j*tper
      set tj = "$&tj"
      stop when time = $tj
      let j = j + nchk
    end
    tran $tstep $tstop 0 $tstep
    let ip = i(vop)
    fourier $f ip
    let nn = $nf + 1
    set nf = "$&nn"
    let aprev = fourier{$nf}1[1][1]
    let done = 0
    let k = 0
    let drift = 0
    while done eq 0
      resume
      let tn = time[length(time) - 1]
      let k = floor(tn/tper + 0.5)
      let ip = i(vop)
      fourier $f ip
      let nn = $nf + 1
      set nf = "$&nn"
      let amp = fourier{$nf}1[1][1]
      let drift = 100*(amp/aprev - 1)
      let done = (abs(drift) le drift_tol) or (k ge nmax)
      let aprev = amp
    end
    echo "gm_se $md $mv mV: $&k periods, the last $&nchk moved I(outp) by $&drift %"
    let t = thd{$nf}1
    echo "{$md}_thd{$mv}_pct $&t" >> meas.txt
    echo "{$md}_drift{$mv}_pct $&drift" >> meas.txt
    echo "nper_{$md}_{$mv} $&k" >> design.txt
    echo "$md $a $&t $&k" >> gm_se.dat
    * the supply over its rest value and the gates' shifts against the op analysis (the deck's
    * figures) and, written for the second values, against the .tran's own first point
    let vd = v(inp) - v(inn)
    let idr = -i(vdd)/$idd0
    let dg3p = v(x1.g3p) - $g3p0
    let dg4p = v(x1.g4p) - $g4p0
    let dg3n = v(x1.g3n) - $g3n0
    let dg4n = v(x1.g4n) - $g4n0
    let iv = -i(vdd)
    let xidr = iv/iv[0]
    let vg = v(x1.g3p)
    let xg3p = vg - vg[0]
    let vg = v(x1.g4p)
    let xg4p = vg - vg[0]
    let vg = v(x1.g3n)
    let xg3n = vg - vg[0]
    let vg = v(x1.g4n)
    let xg4n = vg - vg[0]
    wrdata xc_{$md}_{$mv}.dat vd ip xidr xg3p xg4p xg3n xg4n
    * the drift's second windows: the last xc_nwin periods ("end": no rounding of the run's end
    * time) and the xc_nwin periods nchk before them
    let ta = tn - (nchk + xc_nwin)*tper
    echo "{$md}_thd{$mv}_pct @thd xc_{$md}_{$mv}.dat $f end $nw ip 9" >> xcheck.txt
    echo "{$md}_drift{$mv}_pct @grow xc_{$md}_{$mv}.dat $f $&ta end $nw ip" >> xcheck.txt
    if mv lt 200
      let g = fourier{$nf}1[1][1]/$a/$gss
      fourier $f idr dg3p dg4p dg3n dg4n
      let nn = $nf + 1
      set nf = "$&nn"
      let r = fourier{$nf}1[1][0]
      echo "{$md}_g{$mv} $&g" >> meas.txt
      echo "{$md}_idd{$mv} $&r" >> meas.txt
      echo "{$md}_g{$mv} @ratio xc_{$md}_{$mv}.dat $f end $nw vd ip $sc" >> xcheck.txt
      echo "{$md}_idd{$mv} @mean xc_{$md}_{$mv}.dat $f end $nw xidr" >> xcheck.txt
      if (mv eq 100) or ((mv eq 180) and isse)
        let s = fourier{$nf}2[1][0]
        echo "{$md}_dg3p{$mv} $&s" >> meas.txt
        echo "{$md}_dg3p{$mv} @mean xc_{$md}_{$mv}.dat $f end $nw xg3p" >> xcheck.txt
        let s = fourier{$nf}3[1][0]
        echo "{$md}_dg4p{$mv} $&s" >> meas.txt
        echo "{$md}_dg4p{$mv} @mean xc_{$md}_{$mv}.dat $f end $nw xg4p" >> xcheck.txt
        let s = fourier{$nf}4[1][0]
        echo "{$md}_dg3n{$mv} $&s" >> meas.txt
        echo "{$md}_dg3n{$mv} @mean xc_{$md}_{$mv}.dat $f end $nw xg3n" >> xcheck.txt
        let s = fourier{$nf}5[1][0]
        echo "{$md}_dg4n{$mv} $&s" >> meas.txt
        echo "{$md}_dg4n{$mv} @mean xc_{$md}_{$mv}.dat $f end $nw xg4n" >> xcheck.txt
      end
    end
    destroy all
  end
end
echo "# drift_tol nmin nchk nmax" >> design.txt
echo "settings $&drift_tol $&nmin $&nchk $&nmax" >> design.txt
.endc
.end
