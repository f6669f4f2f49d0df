* Band-pass filter: f0, Q, supply current and headroom against the reference current (bias tuning),
* one template for every filter. At each multiple of the nominal iref ({MULTS}, at least 9 from 0.4x
* to 3x): op (supply, the smallest Vds - vdss of the block's transistors), .ac (f0 at the peak, Q as
* f0 over the -3 dB band), and a current kick into out through .tran (ring_<k>.dat, k the point's index: the second value).
* Then for each target frequency {TARGETS} (the table's tuning ends and f0): the multiple interpolated
* in log-log between the sweep points around it, evaluated, and once more by the secant through that
* evaluation and the nearer sweep point; that point is reported (pts.dat).
* Figures: flow/filt.tcl from tune.dat and pts.dat (tuning ends within the supply and headroom limits,
* the reference current, supply, Q and headroom at each target); second values from the rings and
* from the sweep interpolated at each target.
* gmin ok: the sweep takes the cells to 0.4x and 3x their bias, far from the .nodeset start
* dut: {DUT}
* ibias: the hand sizing's reference current, given by flow/bench.tcl
.param kper=6
.include corner.inc
.csparam ibias={ibias}
.csparam kper={kper}
*@include filt_dut.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "# the figures: flow/filt.tcl from tune.dat and pts.dat" > meas.txt
echo "# mult iref f0 q gain_pk idd headroom" > tune.dat
echo "# target mult iref f0 q gain_pk idd headroom" > pts.dat
* the sweep's f0 and multiples kept in the const plot (every analysis makes a plot of its own)
setplot const
compose sm values {MULTS}
compose tgt values {TARGETS}
let sf = 0*sm
let nsw = length(sm)
let k = 0
let j = 0
let kb = 0
while const.k lt const.nsw
  let m = const.sm[const.k]
  set m = "$&m"
  let nsdv = 1.2*0.02585*ln($m)
  alterparam bm = $m
  alterparam nsd = $&nsdv
  reset
  op
  let idd = -i(vdd)
*@minmargin XF hr
  set vidd = "$&idd"
  set vhr = "$&hr"
  set acpts = 200
  ac dec $acpts 200k 20Meg
*@include filt_bp.inc
  let ir = $m*ibias
  let const.sf[const.k] = fpk
  echo "$m $&ir $&fpk $&qq $&gpk $vidd $vhr" >> tune.dat
  set f0 = "$&fpk"
  let kk = const.k
  set kk = "$&kk"
  set ringf = ring_{$kk}.dat
*@include filt_kick.inc
  destroy all
  let const.k = const.k + 1
end
* each target: bracket it in the sweep, interpolate, evaluate, then the secant through that point
* and the nearer sweep point, evaluate again (a target outside the sweep is written as 0)
while const.j lt length(const.tgt)
  let ft = const.tgt[const.j]
  set ft = "$&ft"
  let const.kb = 0
  let const.k = 1
  while const.k lt const.nsw
    if (const.kb eq 0) and (const.sf[const.k - 1] le $ft) and (const.sf[const.k] ge $ft)
      let const.kb = const.k
    end
    let const.k = const.k + 1
  end
  if const.kb eq 0
    echo "$ft 0 0 0 0 0 0 0" >> pts.dat
  else
    * minmax:filt_tune_nearer:begin
    let ma = const.sm[const.kb - 1]
    let mb = const.sm[const.kb]
    let fa = const.sf[const.kb - 1]
    let fb = const.sf[const.kb]
    let xc = exp(ln(ma) + (ln($ft) - ln(fa))*(ln(mb) - ln(ma))/(ln(fb) - ln(fa)))
    set smc = "$&xc"
    if abs(ln($ft/fa)) lt abs(ln($ft/fb))
      set smn = "$&ma"
      set sfn = "$&fa"
    else
      set smn = "$&mb"
      set sfn = "$&fb"
    end
    * minmax:filt_tune_nearer:end
    foreach pass 1 2
      let nsdv = 1.2*0.02585*ln($smc)
      alterparam bm = $smc
      alterparam nsd = $&nsdv
      reset
      op
      let idd = -i(vdd)
*@minmargin XF hr
      set vidd = "$&idd"
      set vhr = "$&hr"
      set acpts = 400
      ac dec $acpts 200k 20Meg
*@include filt_bp.inc
      let ir = $smc*ibias
      if $pass = 2
        echo "$ft $smc $&ir $&fpk $&qq $&gpk $vidd $vhr" >> pts.dat
      else
        let m2 = exp(ln($smc) + (ln($ft) - ln(fpk))*(ln($smn) - ln($smc))/(ln($sfn) - ln(fpk)))
        set smc = "$&m2"
      end
      destroy all
    end
  end
  let const.j = const.j + 1
end
.endc
.end
