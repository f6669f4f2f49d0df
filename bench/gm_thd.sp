* gm-cell THD: 50 mV peak differential at 2.2 MHz, out held at the common mode,
* THD of the output current by a one-period DFT after 10 settling periods (coherent).
* dut: gm
.param fin=2.2e6 vpk=50m
* second THD (xcheck.txt): the checker's own DFT over the last xc_nper periods of the waveform
.param xc_nper=4
.include corner.inc
.csparam fin={fin}
.csparam xc_nper={xc_nper}
Vdd vdd 0 {vsup}
Ir vdd iref {ibias}
Vc cm 0 {vsup/2}
Vp inp cm sin(0 {vpk/2} {fin})
Vn inn cm sin(0 {-vpk/2} {fin})
Vo out cm 0
X1 vdd 0 inp inn out iref gm
.control
set num_threads=1
* 2 ns step: over 200 points a period
tran 2n 5.0e-6 0 2n
set nfreqs=10
fourier $&fin i(vo) > fourier.txt
let iout = i(vo)
set wr_singlescale
set wr_vecnames
wrdata xc_thd.dat iout
let nh = $nfreqs - 1
echo "thd_pct @thd xc_thd.dat $&fin end $&xc_nper iout $&nh" > xcheck.txt
.endc
.end
