* gm-C integrator AC: unity-gain frequency, phase there, gain against loss, supply current.
* idd is all the current from the supply, the reference current included.
* A 1 GH bench inductor holds the output DC at the common mode (open above ~1 Hz).
* a0_db is the integrator's gain over its loss where the filter works: 20 log10(G(f_u)/gout),
* G(f_u) the transconductance at f_u (of a copy X2 whose output Vsh2 holds at the common mode,
* with its own supply), gout the output conductance (DC slope of the output current against
* V(out), moved by Vx behind the inductor). A lossy
* integrator lowers a filter's Q as Q/(1 + 2Q/a0). (The cell's G is larger at DC, where the
* gate pseudo-resistors bypass the attenuation, so the gain at 100 Hz would flatter it.)
* Second measurements (xcheck.txt, held by flow/xcheck.tcl): a sine at the ac f_u through a
* .tran (gain and phase by the checker's DFT), idd/vout_dc as .tran averages; a0 from the copy's
* G(f_u) in the same .tran (the checker's DFT) over gout as the real part of the copy's output
* admittance in an .ac at xc_fg.
* dut: integ
* tran check: sine amplitude, quiet periods before it, periods in the DFT window, points a period
.param xc_amp=5m xc_nlead=1 xc_nwin=2 xc_ppp=48
* DC-slope step for gout: +/-25 mV moves the output current by about 10 nA, far above the DC
* solution's accuracy (ngspice's reltol of the branch currents); a +/-1 mV step read 0.156 to
* 0.199 uS at tt_1v2 as reltol went 1e-3..1e-6, against 0.198 uS small-signal, and +/-50 mV reads
* +/-25 mV's within 0.3 % (the cascoded output is linear over that range)
.param xc_dv=25m xc_fg=1e3
.include corner.inc
.csparam xc_amp={xc_amp}
.csparam xc_nlead={xc_nlead}
.csparam xc_nwin={xc_nwin}
.csparam xc_ppp={xc_ppp}
.csparam xc_dv={xc_dv}
.csparam xc_fg={xc_fg}
Vdd vdd 0 {vsup}
Ir vdd iref {ibias}
Vc cm 0 {vsup/2}
* zero-amplitude sine: op and ac as before; the tran check sets it
Vi vin cm 0 ac 1 sin(0 0 1)
Lsrv out lx 1G
* 0 V in series with the inductor: moves V(out) at DC for the output-conductance slope
Vx lx cm 0
* 0 A at op/ac; the tran check sets it to the op inductor current, so the 1 GH inductor carries
* ~0 A in the .tran (a carried DC current puts its round-off, times 2L/dt, on V(out))
Ix out cm 0
X1 vdd 0 vin cm out iref integ
* a Newton start near the cell's diode nodes (flow/bench.tcl: the quasi-floating gates)
*@nodeset X1 ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 r3p=0.05 r3n=0.05 r4p=-0.11 r4n=-0.11 x=0 nref=-vsup/2+0.22 rb=-vsup/2+0.31
* the copy for G(f_u) and the output admittance: its own supply, its output held at the common mode
Vdd2 vdd2 0 {vsup}
Ir2 vdd2 iref2 {ibias}
* the reference pin sits two NMOS Vgs up (the cells' MBC0 on MB0): about vsup/2
.nodeset v(iref)={vsup/2} v(iref2)={vsup/2}
Vsh2 sh2 cm 0
X2 vdd2 0 vin cm sh2 iref2 integ
*@nodeset X2 ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 r3p=0.05 r3n=0.05 r4p=-0.11 r4n=-0.11 x=0 nref=-vsup/2+0.22 rb=-vsup/2+0.31
.control
set num_threads=1
op
let idd = -i(vdd)
let vout_dc = v(out) - v(cm)
let il = i(lsrv)
set ilx = "$&il"
echo "idd $&idd" > meas.txt
echo "vout_dc $&vout_dc" >> meas.txt
ac dec 40 10 1g
let mag = abs(v(out))
let ph = 180/pi*cph(v(out))
meas ac fu when mag=1 fall=1
meas ac ph_fu find ph at=fu
wrdata bode.dat mag ph
echo "fu $&fu" >> meas.txt
echo "ph_fu $&ph_fu" >> meas.txt
* keep f_u as text: the next analyses open new plots without it
set fux = "$&fu"
* gain over loss: the copy's G(f_u), gout from a DC slope of V(out)
ac lin 1 $fux $fux
let gfu = mag(i(vsh2))
set gfu = "$&gfu"
let dvo = -xc_dv
set dvop = "$&xc_dv"
set dvom = "$&dvo"
dc Vx $dvom $dvop $dvop
let gout = -(i(vx)[2] - i(vx)[0])/(2*$dvop)
let a0_db = 20*log10($gfu/gout)
echo "a0_db $&a0_db" >> meas.txt
* ---- second measurements ----
* plot-independent text copies (every analysis opens a new plot)
let tper = 1/$fux
let td = xc_nlead*tper
let tstop = (xc_nlead + xc_nwin)*tper
let tmax = tper/xc_ppp
set td = "$&td"
set tstop = "$&tstop"
set tmax = "$&tmax"
set amp = "$&xc_amp"
set nwin = "$&xc_nwin"
set nlead = "$&xc_nlead"
* a0: gout as the real part of the copy's output admittance at xc_fg (input at ac ground), G(f_u)
* from the copy's output current in the .tran below
alter Vi ac = 0
alter Vsh2 ac = 1
set fg = "$&xc_fg"
ac lin 1 $fg $fg
let goac = -real(i(vsh2))
set goac = "$&goac"
alter Vsh2 ac = 0
alter Vi ac = 1
* sine at the ac f_u, starting at a zero crossing after the quiet lead-in
alter Ix dc = $ilx
alter @vi[sin] = [ 0 $amp $fux $td ]
tran $tmax $tstop 0 $tmax
let vin_d = v(vin) - v(cm)
let vout_d = v(out) - v(cm)
let idd_t = -i(vdd)
let ish = i(vsh2)
set wr_singlescale
set wr_vecnames
wrdata xc_tran.dat vin_d vout_d idd_t ish
echo "a0_db @db xc_tran.dat $fux $td $nwin vin_d ish $goac" > xcheck.txt
echo "fu @gain xc_tran.dat $fux $td $nwin vin_d vout_d" >> xcheck.txt
echo "ph_fu @phase xc_tran.dat $fux $td $nwin vin_d vout_d" >> xcheck.txt
echo "idd @mean xc_tran.dat $fux $td $nwin idd_t" >> xcheck.txt
echo "vout_dc @mean xc_tran.dat $fux 0 $nlead vout_d" >> xcheck.txt
.endc
.end
