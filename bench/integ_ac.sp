* gm-C integrator AC: unity-gain frequency, phase there, low-frequency gain, supply current.
* idd is all the current from the supply, the reference current included.
* A 1 GH bench inductor holds the output DC at the common mode (open above ~1 Hz).
* dut: integ
.param ibias=5u
.include corner.inc
Vdd vdd 0 {vsup}
Ir vdd iref {ibias}
Vc cm 0 {vsup/2}
Vi vin cm 0 ac 1
Lsrv out cm 1G
X1 vdd 0 vin cm out iref integ
.control
set num_threads=1
op
let idd = -i(vdd)
let vout_dc = v(out) - v(cm)
echo "idd $&idd" > meas.txt
echo "vout_dc $&vout_dc" >> meas.txt
ac dec 40 10 1g
let mag = abs(v(out))
let ph = 180/pi*cph(v(out))
meas ac fu when mag=1 fall=1
meas ac ph_fu find ph at=fu
meas ac a0 find mag at=100
let a0_db = 20*log10(a0)
wrdata bode.dat mag ph
echo "fu $&fu" >> meas.txt
echo "ph_fu $&ph_fu" >> meas.txt
echo "a0_db $&a0_db" >> meas.txt
.endc
.end
