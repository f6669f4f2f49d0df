* Large-signal drift of the gm cell: a 100 mV peak differential sine at 2.2 MHz held for nrun
* periods (make: 400; make test's short form: fewer, -param nrun from the Makefile), outputs held
* at the common mode. The quasi-floating gates take their DC through the
* pseudo-resistors, which rectify the part of the swing across them: the gates' DC moves with the
* signal's amplitude and settles with their R C (tens of us), and the class-AB quiescent current
* and G move with it. (gm_thd measures after 11 periods, before this settles.)
*   thd100s_pct   THD of I(outp) over the last whole period (settled), ngspice fourier
*   gdrift100_pct 100 (pp(I(outp)) in the last period / pp in period 11 - 1): how far G has moved
* Second measurements (xcheck.txt): the checker's own DFT of the written waveform (THD over the last
* period; the fundamental of the last period against that of period 11).
* dut: gm
.param fin=2.2e6 vpk=100m nrun=400 nfirst=11
.include corner.inc
.csparam fin={fin}
.csparam vpk={vpk}
.csparam nrun={nrun}
.csparam nfirst={nfirst}
Vdd vdd 0 {vsup}
Ir vdd iref {ibias}
* the reference pin sits two NMOS Vgs up (the cells' MBC0 on MB0): about vsup/2
.nodeset v(iref)={vsup/2}
Vc cm 0 {vsup/2}
Vp inp cm 0 sin(0 {vpk/2} {fin})
Vn inn cm 0 sin(0 {-vpk/2} {fin})
Vop outp cm 0
Von outn cm 0
X1 vdd 0 inp inn outp outn iref gm
* a Newton start near the cell's diode nodes (flow/bench.tcl: the quasi-floating gates)
*@nodeset X1 ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 r3p=0.05 r3n=0.05 r4p=-0.11 r4n=-0.11 x=0 nref=-vsup/2+0.22 rb=-vsup/2+0.31
.control
set num_threads=1
set nfreqs=10
set f = "$&fin"
let tper = 1/fin
let tstop = nrun*tper
let ta0 = (nfirst - 1)*tper
let ta1 = nfirst*tper
let tb0 = (nrun - 1)*tper
set tstop = "$&tstop"
set ta0 = "$&ta0"
set ta1 = "$&ta1"
set tb0 = "$&tb0"
* 4 ns step: 114 points a period (5 ns gave the same THD as 2 ns, ../shared/KIT.md)
tran 4n $tstop 0 4n
meas tran ppa pp i(vop) from=$ta0 to=$ta1
meas tran ppb pp i(vop) from=$tb0 to=$tstop
let gd = 100*(ppb/ppa - 1)
fourier $f i(vop)
let ts = thd11
echo "thd100s_pct $&ts" > meas.txt
echo "gdrift100_pct $&gd" >> meas.txt
let ip = i(vop)
set wr_singlescale
set wr_vecnames
wrdata xc_drift.dat ip
echo "thd100s_pct @thd xc_drift.dat $f end 1 ip 9" > xcheck.txt
echo "gdrift100_pct @grow xc_drift.dat $f $ta0 end 1 ip" >> xcheck.txt
.endc
.end
