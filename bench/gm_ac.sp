* gm-cell small-signal figures at 2.2 MHz, outputs held at the common mode:
*   cmrr_db    20 log10(G_dm / |I(outp)| per volt of common-mode input)
*   gpgn       |G from V+ alone| / |G from V- alone| (1 for a cell whose two inputs are alike)
*   ph_exc     phase of I(outp) against V(inp) - V(inn), deg: 0 for an ideal transconductor,
*              negative for the excess phase lag that raises a filter's Q
* Second measurements (xcheck.txt): .tran with sines at 2.2 MHz (differential, common-mode, on one
* input at a time): peak-to-peak of I(outp) over the last whole period for the magnitudes, the
* checker's DFT for the phase.
* dut: gm
.param fin=2.2e6 xc_adm=2m xc_acm=50m xc_nlead=3 xc_ppp=100
.include corner.inc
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
ac lin 1 $f $f
let gdm = mag(i(vop))
let ph = 180/pi*cph(i(vop))
echo "ph_exc $&ph" > meas.txt
set gdm = "$&gdm"
alter Vp ac = 1
alter Vn ac = 0
ac lin 1 $f $f
let gpa = mag(i(vop))
set gpa = "$&gpa"
alter Vp ac = 0
alter Vn ac = 1
ac lin 1 $f $f
let gna = mag(i(vop))
set gna = "$&gna"
alter Vp ac = 1
ac lin 1 $f $f
let gcm = mag(i(vop))
let cmrr = 20*log10($gdm/gcm)
let gpgn = $gpa/$gna
echo "cmrr_db $&cmrr" >> meas.txt
echo "gpgn $&gpgn" >> meas.txt
* ---- second measurements: .tran, one whole period after xc_nlead settling periods ----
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
* differential
alter @vp[sin] = [ 0 $adh $f ]
alter @vn[sin] = [ 0 $adm $f ]
tran $tmax $t1 0 $tmax
meas tran ppd pp i(vop) from=$t0 to=$t1
set ppd = "$&ppd"
let vin_d = v(inp) - v(inn)
let ip = i(vop)
set wr_singlescale
set wr_vecnames
wrdata xc_dm.dat vin_d ip
echo "ph_exc @phase xc_dm.dat $f end 1 vin_d ip" > xcheck.txt
* common mode
alter @vp[sin] = [ 0 $acm $f ]
alter @vn[sin] = [ 0 $acm $f ]
tran $tmax $t1 0 $tmax
meas tran ppc pp i(vop) from=$t0 to=$t1
let cmrrt = 20*log10(($ppd/$adx)/(ppc/$acm))
echo "cmrr_db $&cmrrt" >> xcheck.txt
* one input at a time
alter @vp[sin] = [ 0 $acm $f ]
alter @vn[sin] = [ 0 0 $f ]
tran $tmax $t1 0 $tmax
meas tran ppp pp i(vop) from=$t0 to=$t1
set ppp = "$&ppp"
alter @vp[sin] = [ 0 0 $f ]
alter @vn[sin] = [ 0 $acm $f ]
tran $tmax $t1 0 $tmax
meas tran ppn pp i(vop) from=$t0 to=$t1
let gpgnt = $ppp/ppn
echo "gpgn $&gpgnt" >> xcheck.txt
.endc
.end
