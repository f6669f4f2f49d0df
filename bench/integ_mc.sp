* Mismatch Monte Carlo of the integrator's unity-gain frequency: runs mc_runs, fixed seeds
* seed_first .. seed_first+mc_runs-1 (both from spec/mc.tsv through the Makefile).
* mismatch
* dut: integ
* Second f_u per run (third column of mc_runs.dat): f1 x |H(f1)| at one frequency on the
* -20 dB/dec slope, far above the loss pole f_u/A0 (~f_u/100) and below f_u, where |H| = f_u/f.
* flow/xcheck.tcl recomputes the summary (yield, mean, sigma) from that column.
.param xc_f1=400k
.include corner.inc
.csparam mc_runs={mc_runs}
.csparam seed_first={seed_first}
.csparam xc_f1={xc_f1}
Vdd vdd 0 {vsup}
Ir vdd iref {ibias}
* the reference pin sits two NMOS Vgs up (the cells' MBC0 on MB0): about vsup/2
.nodeset v(iref)={vsup/2}
Vc cm 0 {vsup/2}
Vi vin cm 0 ac 1
Lsrv out cm 1G
X1 vdd 0 vin cm out iref integ
* a Newton start near the cell's diode nodes (flow/bench.tcl: the quasi-floating gates)
*@nodeset X1 ap=0.35 an=0.35 g3p=0.35 g3n=0.35 bp=-0.35 bn=-0.35 g4p=-0.35 g4n=-0.35 r3p=0.05 r3n=0.05 r4p=-0.11 r4n=-0.11 x=0 nref=-vsup/2+0.22 rb=-vsup/2+0.31
.control
set num_threads=1
echo "# seed fu_Hz fu_slope_Hz" > mc_runs.dat
set f1 = "$&xc_f1"
let k = 1
while k <= mc_runs
  let seed = seed_first + k - 1
  setseed $&seed
  reset
  ac dec 40 100k 100meg
  let mag = abs(v(out))
  meas ac fu when mag=1 fall=1
  meas ac h1 find mag at=$f1
  let fux = $f1*h1
  echo "$&seed $&fu $&fux" >> mc_runs.dat
  echo "mc $&k/$&mc_runs"
  destroy all
  let k = k + 1
end
echo "mc_done $&mc_runs" > meas.txt
* second values: the runs counted in mc_runs.dat; the summary from column fu_slope_Hz against
* the nominal bench's second f_u (the checker's DFT of the integ_ac .tran)
echo "mc_done @rows mc_runs.dat" > xcheck.txt
echo "@mc mc_runs.dat fu_slope_Hz integ_ac fu" >> xcheck.txt
.endc
.end
