* Mismatch Monte Carlo of a band-pass filter at the Monte Carlo corner, one template for every filter:
* runs mc_runs, fixed seeds seed_first .. seed_first+mc_runs-1 (spec/mc.tsv through flow/filt.tcl).
* Each run is one die, first at the bias the binding row is read at (bnom x the nominal reference
* current: spec/mc.tsv filter_bias), then again at the bias that trims the corner's no-mismatch f0
* to the table's f0 (bmt, filt_tune's search at this corner: a printed reading, as a per-die trim
* would give; the same seed draws the same die):
*   f0 q         the .ac's peak and f0 over its -3 dB band (bench/filt_bp.inc), bias bnom
*   idd dcoff    supply current, largest |V(node) - V(vcm)| over the filter's nodes (op at bnom)
*   grow         1 when the ring after a current kick into out is larger in its late window than in
*                its early one (growth, as bench/filt_osc.sp), ringdb late over early, at bnom
*   f0t qt growt the same three at bmt
* mc_runs.dat has a row a run; flow/filt.tcl makes the summary (run/BLOCK/filt_mc/mc). Second values
* a run: f0 and Q from each bias's ring (ring_<seed>.dat, ringt_<seed>.dat), dcoff from the ring's
* means before the kick (dcoff_tr), growth from the loop gain's phase margin at bnom (lgv_<seed>.dat,
* lgi_<seed>.dat: Middlebrook's injections at blocks/filters.tsv's brk) and from the ring at bmt.
* mismatch
* dut: {DUT}
* ibias: the hand sizing's reference current, given by flow/bench.tcl; mc_runs seed_first bnom bmt by flow/filt.tcl
.param ew1=1 ew2=3 lw1=9 lw2=11 kper={lw2}
.include corner.inc
.csparam mc_runs={mc_runs}
.csparam seed_first={seed_first}
.csparam bnom={bnom}
.csparam bmt={bmt}
.csparam ew1={ew1}
.csparam ew2={ew2}
.csparam lw1={lw1}
.csparam lw2={lw2}
.csparam kper={kper}
*@include filt_dut.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set nodes = ( {NODES} )
set bn = "$&bnom"
let nsdn = 1.2*0.02585*ln(bnom)
set nsdn = "$&nsdn"
set bt = "$&bmt"
let nsdt = 1.2*0.02585*ln(bmt)
set nsdt = "$&nsdt"
echo "# seed f0 q idd dcoff grow ringdb dcoff_tr f0t qt growt" > mc_runs.dat
* (k lives in the const plot: made before any analysis, kept by destroy all)
let k = 1
while k le mc_runs
  let sd = seed_first + k - 1
  set sd = "$&sd"
  set kk = "$&k"
  * the die at the binding row's bias
  setseed $sd
  alterparam bm = $bn
  alterparam nsd = $nsdn
  reset
  op
  let idd = -i(vdd)
  set idd = "$&idd"
  * minmax:filt_mc_dcoff:begin
  let dco = 0
  foreach n $nodes
    let d = abs(v($n) - v(cm))
    if d gt dco
      let dco = d
    end
  end
  * minmax:filt_mc_dcoff:end
  set dco = "$&dco"
  set acpts = 200
  ac dec $acpts 200k 20Meg
*@include filt_bp.inc
  set f0 = "$&fpk"
  set f0n = "$&fpk"
  set q = "$&qq"
  set lgtag = $sd
*@include filt_lg.inc
  set ringf = ring_{$sd}.dat
*@include filt_kick.inc
*@include filt_grow.inc
  set grn = $gr
  set rdbn = $rdb
  * the nodes' DC again, as the .tran's means before the kick (the second value of dcoff)
  * minmax:filt_mc_dcoff_tr:begin
  let dct = 0
  foreach n $nodes
    meas tran vm avg v($n) from=$tb to=$&tk0
    meas tran vcq avg v(cm) from=$tb to=$&tk0
    let d = abs(vm - vcq)
    if d gt dct
      let dct = d
    end
  end
  * minmax:filt_mc_dcoff_tr:end
  set dct = "$&dct"
  * the same die at the trimmed bias
  setseed $sd
  alterparam bm = $bt
  alterparam nsd = $nsdt
  reset
  op
  ac dec $acpts 200k 20Meg
*@include filt_bp.inc
  set f0 = "$&fpk"
  set f0t = "$&fpk"
  set qt = "$&qq"
  set ringf = ringt_{$sd}.dat
*@include filt_kick.inc
*@include filt_grow.inc
  echo "$sd $f0n $q $idd $dco $grn $rdbn $dct $f0t $qt $gr" >> mc_runs.dat
  echo "mc $kk/$&mc_runs"
  destroy all
  let k = k + 1
end
echo "mc_done $&mc_runs" > meas.txt
echo "mc_done @rows mc_runs.dat" > xcheck.txt
.endc
.end
