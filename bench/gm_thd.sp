* gm-cell THD: 50 mV peak differential at 2.2 MHz, out held at the common mode,
* THD of the output current by a one-period DFT after 10 settling periods (coherent).
* dut: gm
.param ibias=5u fin=2.2e6 vpk=50m
.include corner.inc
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
fourier 2.2e6 i(vo) > fourier.txt
.endc
.end
