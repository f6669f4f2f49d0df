* Band-pass filter stability: a current kick into out with the input at rest, at the nominal bias
* and at both ends of the tuning sweep ({MULTS} times the nominal iref), one template for every
* filter. The ring's rms about its pre-kick level in an early window (periods ew1..ew2 after the
* kick) and a late one (lw1..lw2), at the f0 the .ac finds at that bias.
*   osc      how many of the biases ring up: the late rms above the early one (growth; a large
*            output alone is not counted)
*   ring_db  the largest late over early rms, dB (a stable ring of Q 4 loses about 27 dB in 8 periods)
* Second values (flow/filt.tcl): ring_db again from the written rings (osc_<k>.dat) by its own
* rms; osc again from the loop gain at the same biases, independent of the kick: the loop opened at
* blocks/filters.tsv's brk (Vbrk, Ibrk of bench/filt_dut.inc), Middlebrook's voltage and current
* injections (lgv_<k>.dat, lgi_<k>.dat), T = 1/(1/(Tv + 1) + 1/(Ti + 1)) - 1, a bias counted when its phase
* margin at a unity crossing is not positive.
* gmin ok: the biases take the cells to 0.4x and 3x their bias, far from the .nodeset start
* dut: {DUT}
* ibias: the hand sizing's reference current, given by flow/bench.tcl
.param ew1=1 ew2=3 lw1=9 lw2=11 kper={lw2}
.include corner.inc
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
echo "# k mult f0 ring_db grows" > osc.dat
set nosc = 0
* minmax:filt_osc_ring_init:begin
set rmax = -1000
* minmax:filt_osc_ring_init:end
set k = 0
foreach m {MULTS}
  let nsdv = 1.2*0.02585*ln($m)
  alterparam bm = $m
  alterparam nsd = $&nsdv
  reset
  op
  set acpts = 200
  ac dec $acpts 200k 20Meg
*@include filt_bp.inc
  set f0 = "$&fpk"
  set lgtag = $k
*@include filt_lg.inc
  set ringf = osc_{$k}.dat
*@include filt_kick.inc
*@include filt_grow.inc
  echo "$k $m $f0 $rdb $gr" >> osc.dat
  let no = $nosc + $gr
  set nosc = "$&no"
  * minmax:filt_osc_ring:begin
  if $rdb gt $rmax
    set rmax = $rdb
  end
  * minmax:filt_osc_ring:end
  let kn = $k + 1
  set k = "$&kn"
  destroy all
end
echo "osc $nosc" >> meas.txt
echo "ring_db $rmax" >> meas.txt
.endc
.end
