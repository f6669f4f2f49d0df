* Mismatch Monte Carlo of the integrator's unity-gain frequency (fixed seeds 1..mc_runs).
* mismatch
* dut: integ
.param ibias=5u mc_runs=10
.include corner.inc
.csparam mc_runs={mc_runs}
Vdd vdd 0 {vsup}
Ir vdd iref {ibias}
Vc cm 0 {vsup/2}
Vi vin cm 0 ac 1
Lsrv out cm 1G
X1 vdd 0 vin cm out iref integ
.control
set num_threads=1
echo "# seed fu_Hz" > mc_runs.dat
let k = 1
while k <= mc_runs
  setseed $&k
  reset
  ac dec 40 100k 100meg
  let mag = abs(v(out))
  meas ac fu when mag=1 fall=1
  echo "$&k $&fu" >> mc_runs.dat
  echo "mc $&k/$&mc_runs"
  destroy all
  let k = k + 1
end
echo "mc_done $&mc_runs" > meas.txt
.endc
.end
