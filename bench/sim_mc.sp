* Mismatch Monte Carlo of a floating simulator's element value at f0: runs mc_runs, fixed seeds
* seed_first .. seed_first+mc_runs-1 (spec/mc.tsv through flow/sim.tcl). One template for all five.
* Per run: the value from |Z_tr| at f0 (copy XA, b held: V(a)/I out of b); second value from the
* drive reversed (b driven, a held: V(b)/I out of a), the same element read the other way: the two
* differ by the run's mismatch between the halves, not by a factor 2 or a sign. The block's
* supply current per run (column idd, plotted in docs/simulators.md): a run whose op went wrong shows
* there (flow/common.tcl: a run may reach its op by gmin stepping).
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
echo "# seed val val2 idd" > mc_runs.dat
let k = 1
while k <= mc_runs
  let seed = seed_first + k - 1
  setseed $&seed
  reset
  op
  let idd = -i(vdd1)
  set idd = "$&idd"
  ac lin 1 $f $f
  let w = 2*pi*f0
  let zm = 1/mag(i(v2a))
  let sv = 1 - 2*(zp lt 0)
  set svs = "$&sv"
  let v1 = exp(sv*(ln(zm) - zp*ln(w)))
  set v1 = "$&v1"
  alter V1a ac = 0
  alter V2a ac = 1
  ac lin 1 $f $f
  let zr = 1/mag(i(v1a))
  let v2 = exp($svs*(ln(zr) - zp*ln(2*pi*f0)))
  set v2 = "$&v2"
  alter V1a ac = 1
  alter V2a ac = 0
  echo "$&seed $v1 $v2 $idd" >> mc_runs.dat
  echo "mc $&k/$&mc_runs"
  destroy all
  let k = k + 1
end
echo "mc_done $&mc_runs" > meas.txt
echo "mc_done @rows mc_runs.dat" > xcheck.txt
echo "@mc mc_runs.dat val2 sim_z val_f0" >> xcheck.txt
.endc
.end
