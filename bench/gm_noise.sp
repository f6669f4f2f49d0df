* Input-referred noise of gm: ideal bench load (22 pF, and a 1 GH inductor that only
* holds the output DC at the common mode).
* dut: gm
.param ibias=5u
.include corner.inc
Vdd vdd 0 {vsup}
Ir vdd iref {ibias}
Vc cm 0 {vsup/2}
Vp inp cm 0 ac 1
Vn inn cm 0
Lsrv out cm 1G
Cl out 0 22p
X1 vdd 0 inp inn out iref gm
.control
set num_threads=1
noise v(out) Vp lin 1 2.2e6 2.2e6
setplot noise1
let vn = inoise_spectrum
echo "vn_2m2 $&vn" > meas.txt
.endc
.end
