* gm-cell distortion at 2.2 MHz against the peak differential input (+/-vpk/2 on inp/inn about
* the common mode), both outputs held at the common mode by 0 V sources.
*   thdA_pct      THD of I(outp) at A mV peak (the curve: 10, 25, 50, 100, 200, 400 mV), ngspice
*                 fourier of the last whole period after settling, harmonics 2..9
*   thddiff_pct   THD of I(outp) - I(outn) at vrow (how a balanced filter sees the cell)
*   match_pct     |I1(outp) + I1(outn)| / |I1(outp)| at vmatch, fundamentals: how far the two
*                 outputs are from Ip = -In
* Second measurements (xcheck.txt): the checker's own DFT over the last xc_nper whole periods of
* the written waveforms. gm_thd.dat: the curve (THD of outp and of outp - outn) for the datasheet.
* dut: gm
.param fin=2.2e6 vrow=100m vmatch=50m
.param xc_nper=4
.include corner.inc
.csparam fin={fin}
.csparam vrow={vrow}
.csparam vmatch={vmatch}
.csparam xc_nper={xc_nper}
Vdd vdd 0 {vsup}
Ir vdd iref {ibias}
* the reference pin sits two NMOS Vgs up (the cells' MBC0 on MB0): about vsup/2
.nodeset v(iref)={vsup/2}
Vc cm 0 {vsup/2}
Vp inp cm 0 sin(0 0 {fin})
Vn inn cm 0 sin(0 0 {fin})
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
let nh = 9
set nper = "$&xc_nper"
set f = "$&fin"
echo "# vpk_V thd_outp_pct thd_diff_pct" > gm_thd.dat
let amps = vector(6)
let amps[0] = 10m
let amps[1] = 25m
let amps[2] = 50m
let amps[3] = 100m
let amps[4] = 200m
let amps[5] = 400m
let k = 0
while k < 6
  let a = amps[k]
  let ah = a/2
  let am = -a/2
  let mv = floor(a*1000 + 0.5)
  set mv = "$&mv"
  alter @vp[sin] = [ 0 $&ah $f ]
  alter @vn[sin] = [ 0 $&am $f ]
  * 2 ns step, 11 periods: over 200 points a period, the last whole one settled
  tran 2n 5.0e-6 0 2n
  let ip = i(vop)
  let idf = i(vop) - i(von)
  let isum = i(vop) + i(von)
  fourier $f ip idf isum
  * fourier call number n leaves thd{n}1..3 and fourier{n}1..3 (row 1: magnitudes)
  let kp = k + 1
  set n = "$&kp"
  let tp = thd{$n}1
  let td = thd{$n}2
  echo "thd{$mv}_pct $&tp" >> meas.txt
  echo "$&a $&tp $&td" >> gm_thd.dat
  wrdata xc_thd_{$mv}.dat ip idf isum
  echo "thd{$mv}_pct @thd xc_thd_{$mv}.dat $f end $nper ip $&nh" >> xcheck.txt
  if abs(a - vrow) < 1u
    echo "thddiff_pct $&td" >> meas.txt
    echo "thddiff_pct @thd xc_thd_{$mv}.dat $f end $nper idf $&nh" >> xcheck.txt
  end
  if abs(a - vmatch) < 1u
    let msum = fourier{$n}3[1][1]
    let mp = fourier{$n}1[1][1]
    let mpct = 100*msum/mp
    echo "match_pct $&mpct" >> meas.txt
    echo "match_pct @ratio xc_thd_{$mv}.dat $f end $nper ip isum 100" >> xcheck.txt
  end
  destroy all
  let k = k + 1
end
.endc
.end
