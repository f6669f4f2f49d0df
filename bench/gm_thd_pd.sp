* THD of a pseudo-differential pair of gm cells (how a fully-differential filter would use
* them): 50 mV peak differential split +/-25 mV onto the two V+ inputs, V- at the common
* mode, THD of the difference of the output currents (one-period DFT after 10 periods).
* dut: gm
* thd_key: thd_pd_pct
.param fin=2.2e6 vpk=50m
* second THD (xcheck.txt): the checker's own DFT over the last xc_nper periods of the waveform
.param xc_nper=4
.include corner.inc
.csparam fin={fin}
.csparam xc_nper={xc_nper}
Vdd vdd 0 {vsup}
Ira vdd irefa {ibias}
Irb vdd irefb {ibias}
Vc cm 0 {vsup/2}
Vpa inpa cm sin(0 {vpk/2} {fin})
Vpb inpb cm sin(0 {-vpk/2} {fin})
Voa outa cm 0
Vob outb cm 0
XA vdd 0 inpa cm outa irefa gm
XB vdd 0 inpb cm outb irefb gm
.control
set num_threads=1
tran 2n 5.0e-6 0 2n
let idiff = i(voa) - i(vob)
set nfreqs=10
fourier $&fin idiff > fourier.txt
set wr_singlescale
set wr_vecnames
wrdata xc_thd.dat idiff
let nh = $nfreqs - 1
echo "thd_pd_pct @thd xc_thd.dat $&fin end $&xc_nper idiff $&nh" > xcheck.txt
.endc
.end
