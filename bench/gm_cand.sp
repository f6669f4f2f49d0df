* gm_cand: one bench for every transconductor candidate of cells/gm/candidates/, weighed for
* linear range and noise at one supply current (docs/gm_candidates.md).
* The candidate is the subckt `cand vdd vss inp inn outp outn iref vref`, given by flow/cand.tcl
* (-dut cells/gm/candidates/NAME.spice) with its bias iref_a (found by bench/gm_cand_bias.sp).
* Ideal drive: a differential source Vd splits +/- vd/2 onto inp/inn around the common mode cm
* (Ep, En); Vcx adds a common-mode signal, Vpx / Vnx one input alone. vref is an ideal VDD/2 that
* only the candidates needing a common-mode reference use.
* Outputs: each through a 0 V source (the output current) into rhold to VDD/2 (held), cload and
* a 1 GH inductor to VDD/2 that holds the DC; for .noise rhold is opened (the load is cload).
* Figures (meas.txt): idd (op), G (.ac at fin, |i(outp)| / vd), CMRR at fin, headroom (smallest
* PSP vds - vdss, from ../../opdump.inc which flow/cand.tcl writes for the candidate's devices),
* THD of Ip and Ip - In at each amplitude (fourier: flow/cand.tcl reads fourier_*.txt), input noise
* at fin and at fin -/+ f0/(2Q), G_dc (slope of a small .dc of vd). Second values (xcheck.txt): idd
* as the mean of -i(vdd) over the last xc_nper whole periods of the smallest-amplitude .tran, G as
* |Ip/vd| of that .tran's fundamental (flow/cand.tcl, flow/dft.tcl), G_dc as the .ac at 1 Hz, CMRR
* from the two single-input responses added (superposition), headroom by an EKV estimate (in
* opdump.inc), noise as the output noise over |v(outp)/vd| of a separate .ac with the same load.
* dut: cand
* fin = f0 of the filters; fbw = f0/Q (Q = 4), the band the input noise is integrated over
.param iref_a=0.5u fin=2.2e6 qf=4 fbw={fin/qf} cload=3p rhold=1m ropen=1e15
.param amp0=10m amp1=25m amp2=50m amp3=100m amp4=200m amp5=400m
* .tran: periods simulated (flow/cand.tcl gives each candidate its own), points a period, periods
* of the second DFT window, .dc step
.param nper=12 ppp=200 xc_nper=4 xc_dv=1m
.include corner.inc
* the candidate's typical operating point (flow/cand.tcl, from bench/gm_cand_bias.sp) as the
* starting point: the floating and quasi-floating nodes keep plain Newton from converging from
* zero at some slow corners; the solution is then found without gmin or source stepping
.include ../../nodeset.inc
.csparam fin={fin}
.csparam fbw={fbw}
.csparam ropen={ropen}
.csparam cload={cload}
.csparam nper={nper}
.csparam ppp={ppp}
.csparam xc_nper={xc_nper}
.csparam xc_dv={xc_dv}
.csparam amp0={amp0}
.csparam amp1={amp1}
.csparam amp2={amp2}
.csparam amp3={amp3}
.csparam amp4={amp4}
.csparam amp5={amp5}
.csparam tcorner={tcorner}
Vdd vdd 0 {vsup}
Ir vdd iref {iref_a}
Vref vref 0 {vsup/2}
Vcm cm0 0 {vsup/2}
Vcx cm cm0 0 ac 0
Vd dv 0 0 ac 1 sin(0 0 {fin})
Ep inp inpx dv 0 0.5
Vpx inpx cm 0 ac 0
En inn innx dv 0 -0.5
Vnx innx cm 0 ac 0
Vop outp op1 0
Rhp op1 cm0 {rhold} noisy=0
Clp op1 0 {cload}
Llp op1 cm0 1G
Von outn on1 0
Rhn on1 cm0 {rhold} noisy=0
Cln on1 0 {cload}
Lln on1 cm0 1G
X1 vdd 0 inp inn outp outn iref vref cand
.control
set num_threads=1
* values carried from one analysis to the next live in the constant plot (declared here)
let g = 0
let icm = 0
let ippr = 0
let ippi = 0
let on = vector(3)
let vn = vector(3)
* ---- operating point: supply current and headroom
op
let idd = -i(vdd)
echo "idd $&idd" > meas.txt
echo "# second values (flow/xcheck.tcl)" > xcheck.txt
let ut = boltz*(tcorner + 273.15)/echarge
.include ../../opdump.inc
echo "headroom $&hr" >> meas.txt
echo "headroom $&hr_ekv" >> xcheck.txt
echo "$hr_dev $hr_ekv_dev" > headroom_dev.txt
* ---- G at fin (differential drive) and common-mode response
ac lin 1 $&fin $&fin
let g = mag(i(vop))
echo "G $&g" >> meas.txt
alter Vd ac = 0
alter Vcx ac = 1
ac lin 1 $&fin $&fin
let icm = mag(i(vop))
let cmrr = 20*log10(g/icm)
echo "cmrr_db $&cmrr" >> meas.txt
* second: each input alone, added (the bench is linear in .ac)
alter Vcx ac = 0
alter Vpx ac = 1
ac lin 1 $&fin $&fin
let ippr = real(i(vop))
let ippi = imag(i(vop))
alter Vpx ac = 0
alter Vnx ac = 1
ac lin 1 $&fin $&fin
let icm2 = sqrt((ippr + real(i(vop)))^2 + (ippi + imag(i(vop)))^2)
let cmrr2 = 20*log10(g/icm2)
echo "cmrr_db $&cmrr2" >> xcheck.txt
alter Vnx ac = 0
alter Vd ac = 1
* G_dc: the DC slope of i(outp) over vd = +/- xc_dv; second value the .ac at 1 Hz
let dvm = -xc_dv
dc Vd $&dvm $&xc_dv $&xc_dv
let gdc = abs(i(vop)[2] - i(vop)[0])/(2*xc_dv)
echo "G_dc $&gdc" >> meas.txt
ac lin 1 1 1
let gdc2 = mag(i(vop))
echo "G_dc $&gdc2" >> xcheck.txt
destroy all
* ---- THD: a sine of peak amplitude amp_k differential, ngspice fourier over the last period
* (fourier_p_k: Ip, fourier_d_k: Ip - In), waveforms for the second DFT over xc_nper periods
let amps = vector(6)
let amps[0] = amp0
let amps[1] = amp1
let amps[2] = amp2
let amps[3] = amp3
let amps[4] = amp4
let amps[5] = amp5
let tper = 1/fin
let tstop = nper*tper
let tmax = tper/ppp
set nfreqs=10
set wr_singlescale
set wr_vecnames
echo "# k amplitude_V" > amps.txt
let k = 0
while k < 6
  let a = amps[k]
  set kk = "$&k"
  echo "$&k $&a" >> amps.txt
  alter @vd[sin] = [ 0 $&a $&fin ]
  tran $&tmax $&tstop 0 $&tmax
  let ip = i(vop)
  let idf = i(vop) - i(von)
  let iddt = -i(vdd)
  let vdt = v(dv)
  fourier $&fin ip > fourier_p_{$kk}.txt
  fourier $&fin idf > fourier_d_{$kk}.txt
  wrdata xc_tran_{$kk}.dat ip idf iddt vdt
  destroy all
  let k = k + 1
end
* ---- input-referred noise at fin -/+ fbw/2 and fin, outputs on cload (hold opened)
alter Rhp = $&ropen
alter Rhn = $&ropen
let flo = fin - fbw/2
let fhi = fin + fbw/2
noise v(outp) Vd lin 3 $&flo $&fhi
setplot noise1
let vn[0] = inoise_spectrum[0]
let vn[1] = inoise_spectrum[1]
let vn[2] = inoise_spectrum[2]
let on[0] = onoise_spectrum[0]
let on[1] = onoise_spectrum[1]
let on[2] = onoise_spectrum[2]
let vn0 = vn[0]
let vn1 = vn[1]
let vn2 = vn[2]
echo "vn_lo $&vn0" >> meas.txt
echo "vn $&vn1" >> meas.txt
echo "vn_hi $&vn2" >> meas.txt
* integrated over f0/Q: the mean power density of the three points times the band
let vni = sqrt((vn0^2 + vn1^2 + vn2^2)/3*fbw)
echo "vn_int $&vni" >> meas.txt
* second: output noise over the transfer of a separate .ac with the same load
ac lin 3 $&flo $&fhi
let vx = on/mag(v(outp))
let vx0 = vx[0]
let vx1 = vx[1]
let vx2 = vx[2]
echo "vn_lo $&vx0" >> xcheck.txt
echo "vn $&vx1" >> xcheck.txt
echo "vn_hi $&vx2" >> xcheck.txt
let vxi = sqrt((vx0^2 + vx1^2 + vx2^2)/3*fbw)
echo "vn_int $&vxi" >> xcheck.txt
* the settings flow/cand.tcl reads the waveforms with (harmonics 2..nfreqs-1, as fourier) and
* writes into the table's text
let nh = $nfreqs - 1
echo "fin $&fin" > setup.txt
echo "xc_nper $&xc_nper" >> setup.txt
echo "nh $&nh" >> setup.txt
echo "fbw $&fbw" >> setup.txt
echo "flo $&flo" >> setup.txt
echo "fhi $&fhi" >> setup.txt
echo "cload $&cload" >> setup.txt
.endc
.end
