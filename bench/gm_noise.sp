* Input-referred noise of gm: outputs loaded by bench caps (cl) and held at the common mode at DC
* by 1 GH inductors; the input source on inp, inn at the common mode.
*   vn_2m2   input-referred noise density at 2.2 MHz, V/rtHz
*   vn_int   input-referred noise integrated over the filter's passband f0 -/+ f0/(2Q)
*            (f0 = 2.2 MHz, Q = 4: 1.925 to 2.475 MHz), V rms
* Second measurements (xcheck.txt): the output noise density divided by the transfer |v(outp)/vin|
* of a separate .ac with the same load (the referral done by hand); the integrated noise as the
* density at 2.2 MHz times the root of the bandwidth (the density is flat across it).
* dut: gm
.param cl=3p f0=2.2e6 q=4
.include corner.inc
.csparam f0={f0}
.csparam q={q}
Vdd vdd 0 {vsup}
Ir vdd iref {ibias}
* the reference pin sits two NMOS Vgs up (the cells' MBC0 on MB0): about vsup/2
.nodeset v(iref)={vsup/2}
Vc cm 0 {vsup/2}
Vp inp cm 0 ac 1
Vn inn cm 0
Lp outp cm 1G
Ln outn cm 1G
Clp outp 0 {cl}
Cln outn 0 {cl}
X1 vdd 0 inp inn outp outn iref gm
* a Newton start near the cell's diode nodes (flow/bench.tcl: the quasi-floating gates)
*@nodeset X1 ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 r3p=0.05 r3n=0.05 r4p=-0.11 r4n=-0.11 x=0 nref=-vsup/2+0.22 rb=-vsup/2+0.31
.control
set num_threads=1
set f = "$&f0"
let flo = f0*(1 - 1/(2*q))
let fhi = f0*(1 + 1/(2*q))
let bw = fhi - flo
set flo = "$&flo"
set fhi = "$&fhi"
set bw = "$&bw"
noise v(outp) Vp lin 1 $f $f
setplot noise1
let vn = inoise_spectrum
let on = onoise_spectrum
echo "vn_2m2 $&vn" > meas.txt
set on = "$&on"
* the passband, integrated (noise2 holds the totals over the sweep)
noise v(outp) Vp lin 23 $flo $fhi 1
* the current plot is now the integrated one
let vni = inoise_total
echo "vn_int $&vni" >> meas.txt
* ---- second measurements ----
ac lin 1 $f $f
let h = mag(v(outp))
let vnx = $on/h
echo "vn_2m2 $&vnx" > xcheck.txt
let vix = vnx*sqrt($bw)
echo "vn_int $&vix" >> xcheck.txt
.endc
.end
