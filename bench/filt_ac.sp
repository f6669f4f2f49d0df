* Band-pass filter at its nominal bias: operating point, response, PSRR, noise. One template for
* every filter of blocks/filters.tsv (flow/filt.tcl runs it with the block as {DUT}).
* Figures (meas.txt):
*   idd        supply current, the reference current included (op)
*   ivcm       current the block draws from the vcm pin, which the bench drives (op)
*   dc_off     largest |V(node) - V(vcm)| over the filter's nodes {NODES} (flow/filt.tcl: every net a
*              cell reads or drives, but in and vcm)
*   rdc_max    largest DC resistance from a filter node to ground: the op's shift for dinj into that
*              node. A node whose DC only the cells' offset currents set (no DC path but their
*              output conductance) reads megohms
*   f0 gain_pk flo fhi  peak of |V(out)/V(in)| and its -3 dB edges (.ac); Q = f0/(fhi - flo)
*   psrr_1m    20 log10 of |V(out)/V(in)| over |V(out)/V(vdd)|, both at 1 MHz
*   df0_vdd_pct  100 (f0 at vdd 1.08 V over f0 at vdd 1.2 V - 1), both at this corner's MOS and MIM,
*              vcm at vdd/2 (.ac peaks)
*   vnoise_int output noise integrated over flo..fhi (.noise, 2 nlin points, trapezoids over the
*              density); vnoise_in the same at the input (ngspice's inoise_spectrum: the output density
*              over |H|^2, integrated)
*   vnoise_grid_pct  how far the integrals move from nlin to 2 nlin points, the larger, % (flow/filt.tcl
*              from noise_grid.txt, the nlin grid's integrals)
* Second values (xcheck.txt): f0, Q, flo, fhi from the ring after a current kick into out (.tran;
* flow/filt.tcl: the frequency and decay of its zero crossings and peaks); gain_pk, idd, ivcm from a
* sine at f0 through .tran (the checker's DFT and means), dc_off the same .tran's node means
* (flow/filt.tcl); rdc_max from an .ac at 1 mHz of a 1 A current into each node; psrr_1m from two
* .tran at 1 MHz (a sine on vdd, then one at the input); df0_vdd_pct from the kicked rings at the
* two supplies (ring_v12.dat, ring_v108.dat; flow/filt.tcl); vnoise_int, vnoise_in by flow/filt.tcl's
* trapezoids over the densities of a wide .noise (noise.dat, 400 a decade, also the datasheet's
* plot), vnoise_grid_pct by its trapezoids over the two band grids' densities.
* gmin ok: at the slow corners the DC-resistance probe's ops (1 uA into a node) and the 1 mHz .ac's
* op reach their solution by completed gmin stepping (seen at ss_1v2 and ss_1v08; the first op, on
* which the other figures rest, by plain Newton); the .ac and .tran second values read the same nodes
* dut: {DUT}
* ibias: the hand sizing's reference current, given by flow/bench.tcl
.param xc_amp=5m xc_ppp=50 xc_nlead=6 xc_nwin=4 dinj=1u
.param kper=8 fpsrr=1e6 vpsrr=10m nlin=100
.include corner.inc
.csparam xc_amp={xc_amp}
.csparam xc_ppp={xc_ppp}
.csparam xc_nlead={xc_nlead}
.csparam xc_nwin={xc_nwin}
.csparam dinj={dinj}
.csparam kper={kper}
.csparam fpsrr={fpsrr}
.csparam vpsrr={vpsrr}
.csparam nlin={nlin}
*@include filt_dut.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set nodes = ( {NODES} )
* ---- operating point
op
let idd = -i(vdd)
let ivcm = -i(vc)
echo "idd $&idd" > meas.txt
echo "ivcm $&ivcm" >> meas.txt
* minmax:filt_ac_dc_off:begin
let dco = 0
foreach n $nodes
  let d = abs(v($n) - v(cm))
  if d gt dco
    let dco = d
  end
end
* minmax:filt_ac_dc_off:end
echo "dc_off $&dco" >> meas.txt
echo "# node V(node)-V(vcm) (op)" > dc.dat
foreach n $nodes
  let d = v($n) - v(cm)
  echo "$n $&d" >> dc.dat
end
* DC resistance: the op again with dinj into each node (the probe currents of flow/filt.tcl's netlist,
* altered in place: each op starts from the last), then an .ac at 1 mHz of 1 A into it
echo "# node rdc_op rdc_ac" > rdc.dat
set kk = 1
foreach n $nodes
  let v0 = v($n)
  set v0 = "$&v0"
  alter @i.xf.iinj{$kk}[dc] = $&dinj
  op
  let r = (v($n) - $v0)/dinj
  set r = "$&r"
  alter @i.xf.iinj{$kk}[dc] = 0
  alter @i.xf.iinj{$kk}[acmag] = 1
  alter vin ac = 0
  ac lin 1 1m 1m
  let ra = mag(v($n))
  echo "$n $r $&ra" >> rdc.dat
  alter @i.xf.iinj{$kk}[acmag] = 0
  alter vin ac = 1
  op
  let kn = $kk + 1
  set kk = "$&kn"
end
* (the op's figure and the .ac's second value, largest of each)
* ---- response
alter vin ac = 1
set acpts = 400
ac dec $acpts 100k 50Meg
*@include filt_bp.inc
let ph = 180/pi*cph(v(out))
meas ac h1m find h at=1e6
echo "f0 $&fpk" >> meas.txt
echo "Q $&qq" >> meas.txt
echo "gain_pk $&gpk" >> meas.txt
echo "flo $&fl" >> meas.txt
echo "fhi $&fh" >> meas.txt
wrdata resp.dat h ph
set f0 = "$&fpk"
set flo = "$&fl"
set fhi = "$&fh"
set h1m = "$&h1m"
* ---- PSRR: the same response from vdd
alter vin ac = 0
alter vdd ac = 1
ac lin 1 $&fpsrr $&fpsrr
let hdd = mag(v(out))
let psrr = 20*log10($h1m/hdd)
echo "psrr_1m $&psrr" >> meas.txt
alter vdd ac = 0
alter vin ac = 1
* ---- f0 against the supply: the response with vdd at 1.2 V and at 1.08 V, vcm at vdd/2
let vh = vsup/2
set vh = "$&vh"
alter vdd dc = 1.2
alter vc dc = 0.6
op
ac dec $acpts 100k 50Meg
*@include filt_bp.inc
set f12 = "$&fpk"
alter vdd dc = 1.08
alter vc dc = 0.54
op
ac dec $acpts 100k 50Meg
*@include filt_bp.inc
let df = 100*(fpk/$f12 - 1)
echo "df0_vdd_pct $&df" >> meas.txt
alter vdd dc = $&vsup
alter vc dc = $vh
* ---- noise over the -3 dB band on two linear grids, nlin and 2 nlin points, each with the band's
* edges as its ends (a grid of points a decade stops short of fhi: 100 a decade read the band 2.9 %
* low at ss_1v08, 1000 a decade still moved 0.25 % at tt_1v08 as its last point moved): the figures
* from the finer one, the grid's share printed and bounded (vnoise_grid_pct); a wide band for the
* density (plot, second value). After noise the integrated plot is current, the densities' one the
* previous. The integrals are trapezoids over the densities (integ), not ngspice's onoise_total and
* inoise_total: those integrate each device's density as a power law between points, which overflows
* to NaN where one contribution has a deep notch between two points (seen on rival A at ss_1v2: the
* pseudo-resistor of one cell, its notch near f0; the spectrum itself was finite)
noise v(out) vin lin $&nlin $flo $fhi
setplot previous
let on = onoise_spectrum
let inn = inoise_spectrum
let pon = on*on
let pin = inn*inn
let ion = integ(pon)
let iin = integ(pin)
let vno1 = sqrt(ion[length(ion) - 1])
let vni1 = sqrt(iin[length(iin) - 1])
set vno1 = "$&vno1"
set vni1 = "$&vni1"
wrdata noise_band1.dat on inn
let nlin2 = 2*nlin
noise v(out) vin lin $&nlin2 $flo $fhi
setplot previous
let on = onoise_spectrum
let inn = inoise_spectrum
let pon = on*on
let pin = inn*inn
let ion = integ(pon)
let iin = integ(pin)
let vno = sqrt(ion[length(ion) - 1])
let vni = sqrt(iin[length(iin) - 1])
echo "vnoise_int $&vno" >> meas.txt
echo "vnoise_in $&vni" >> meas.txt
* the coarse grid's integrals, for flow/filt.tcl's vnoise_grid_pct
echo "$vno1 $vni1" > noise_grid.txt
wrdata noise_band.dat on inn
noise v(out) vin dec 400 100k 50Meg
setplot previous
let on = onoise_spectrum
let inn = inoise_spectrum
wrdata noise.dat on inn
* ---- second values: the kicked ring, then the same at the two supplies (df0_vdd_pct)
set ringf = ring.dat
*@include filt_kick.inc
* (the .tran's operating point takes vdd's dc value, its waveform the sine's offset: both move, or
* the quasi-floating gates start from the other supply's operating point and the ring reads a mix)
alter vdd dc = 1.2
alter @vdd[sin] = [ 1.2 0 1 ]
alter vc dc = 0.6
set ringf = ring_v12.dat
*@include filt_kick.inc
alter vdd dc = 1.08
alter @vdd[sin] = [ 1.08 0 1 ]
alter vc dc = 0.54
set ringf = ring_v108.dat
*@include filt_kick.inc
alter vdd dc = $&vsup
alter @vdd[sin] = [ $&vsup 0 1 ]
alter vc dc = $vh
* ---- second values: a small sine at f0 (gain, supply and vcm currents, node means)
let tstep = $tper/xc_ppp
let tstop = (xc_nlead + xc_nwin)*$tper
let tsw = 2*$tper
set tstep = "$&tstep"
set tstop = "$&tstop"
alter @vsa[sin] = [ 0 $&xc_amp $f0 ]
alter vtr dc = $&tsw
tran $tstep $tstop 0 $tstep
let vi = v(in) - v(cm)
let vo = v(out)
let iddt = -i(vdd)
let ivct = -i(vc)
wrdata sine.dat vi vo iddt ivct
foreach n $nodes
  let vn = v($n) - v(cm)
  wrdata dc_{$n}.dat vn
end
echo "gain_pk @ratio sine.dat $f0 end $&xc_nwin vi vo 1" > xcheck.txt
echo "idd @mean sine.dat $f0 end $&xc_nwin iddt" >> xcheck.txt
echo "ivcm @mean sine.dat $f0 end $&xc_nwin ivct" >> xcheck.txt
* ---- second values: PSRR at 1 MHz by .tran, a sine on vdd and one at the input
let tper = 1/fpsrr
let tstep = tper/xc_ppp
let tstop = (xc_nlead + xc_nwin)*tper
set tstep = "$&tstep"
set tstop = "$&tstop"
alter @vsa[sin] = [ 0 $&vpsrr $&fpsrr ]
tran $tstep $tstop 0 $tstep
let vi = v(in) - v(cm)
let vo = v(out)
wrdata psrr_in.dat vi vo
alter @vsa[sin] = [ 0 0 1 ]
alter @vdd[sin] = [ $&vsup $&vpsrr $&fpsrr ]
tran $tstep $tstop 0 $tstep
let vd = v(vdd)
let vo = v(out)
wrdata psrr_dd.dat vd vo
echo "$f0 $&fpsrr $&xc_nwin" > xc_par.txt
.endc
.end
