* Mismatch Monte Carlo of a floating simulator's element value at f0: runs mc_runs, fixed seeds
* seed_first .. seed_first+mc_runs-1 (spec/mc.tsv through flow/sim.tcl). One template for all five.
* Per run: the value from |Z_tr| at f0 (copy XA, b held); second value from the reactive part of
* Z_tr (the resistive part for R), value = |Im Z| w^-zp (Re Z for R), inverted for zp < 0: the two
* differ by the cosine of the element's phase error (a few %), not by a factor 2 or a sign.
* mismatch
* dut: {DUT}
* ibias: the hand sizing's reference current, given by flow/bench.tcl; zp f0 by flow/sim.tcl
.include corner.inc
.csparam mc_runs={mc_runs}
.csparam seed_first={seed_first}
.csparam f0={f0}
.csparam zp={zp}
Vc cm 0 {vsup/2}
*@include sim_dut.inc
.control
set num_threads=1
set f = "$&f0"
echo "# seed val val2" > mc_runs.dat
let k = 1
while k <= mc_runs
  let seed = seed_first + k - 1
  setseed $&seed
  reset
  ac lin 1 $f $f
  let w = 2*pi*f0
  let z = 1/i(v2a)
  let zm = mag(z)
  let zr = (zp eq 0)*abs(real(z)) + (zp ne 0)*abs(imag(z))
  let sv = 1 - 2*(zp lt 0)
  let v1 = exp(sv*(ln(zm) - zp*ln(w)))
  let v2 = exp(sv*(ln(zr) - zp*ln(w)))
  echo "$&seed $&v1 $&v2" >> mc_runs.dat
  echo "mc $&k/$&mc_runs"
  destroy all
  let k = k + 1
end
echo "mc_done $&mc_runs" > meas.txt
echo "mc_done @rows mc_runs.dat" > xcheck.txt
echo "@mc mc_runs.dat val2 sim_z val_f0" >> xcheck.txt
.endc
.end
