* (bench/filt_dut.inc, inlined by flow/bench.tcl) The filter {DUT} as XF, as every filter bench drives
* it. flow/filt.tcl gives the block's netlist with the loop-gain probe ports bx, by (blocks/filters.tsv
* brk: the loop opened at one cell input, bx the net it was on, by that input): Vbrk (0 V) closes the
* loop for every analysis but the loop gain, which drives Vbrk (voltage injection) or Ibrk (current).
* Vdd carries the PSRR's ac; Ir is the reference current, bm times the nominal (tuning, Monte Carlo
* trim). The input: Vin (ac) in series with Bin, Vsa's sine switched on over Vtr as a raised cosine
* (a sine switched on at once leaves the resonator a start transient) and off at Vts (a burst; Vsa's
* sine starts at 0, so a whole number of periods stops it at a zero). Ik: a current kick into out.
* Each source is off (0) until a deck's control sets it.
.param bm=1 nsd=0 qs={QSHIFT}
* the kick (bench/filt_kick.inc): 1 uA for 10 ns (a ring of a few mV), 300 ns after a quiet start
.param kick=1u kw=10n tk0=300n kppp=40
.csparam kick={kick}
.csparam kw={kw}
.csparam tk0={tk0}
.csparam kppp={kppp}
Vdd vdd 0 dc {vsup} ac 0 sin({vsup} 0 1)
.csparam vsup={vsup}
Vc cm 0 {vsup/2}
Ir vdd iref {ibias*bm}
* the block's reference pin sits two NMOS Vgs up (MNC0 on MN0): about 0.5 V at every corner
.nodeset v(iref)=0.5
Vsa sa 0 sin(0 0 1)
Vtr tra 0 1
Vts tsb 0 1
Bin in0 cm V={v(sa)*(time < v(tra) ? 0.5 - 0.5*cos(pi*time/v(tra)) : 1)*(time < v(tsb) ? 1 : 0)}
Vin in in0 dc 0 ac 1
Ik 0 out dc 0 pulse(0 0 0 1n 1n 10n 1)
Vbrk by bx dc 0 ac 0
Ibrk 0 by dc 0 ac 0
XF vdd 0 in out cm iref bx by {DUT}
* Newton start near the cells' diode nodes (flow/bench.tcl); the low-bias cells' lower by n UT ln(qbias/nbias);
* the reference nodes set from vss (nref, rb, the cells' iref pins ir*: DV -vsup/2 + V makes the start V)
* and from vdd (pb: vsup - 0.37); started from vsup/2 they sent the block's op at ss_1v08 to gmin stepping
*@nodeset XF ap=0.35+nsd an=0.35+nsd g3p=0.35+nsd g3n=0.35+nsd bp=-0.35-nsd bn=-0.35-nsd g4p=-0.35-nsd g4n=-0.35-nsd r3p=0.05+nsd r3n=0.05+nsd r4p=-0.11-nsd r4n=-0.11-nsd x=0 nref=-vsup/2+0.22+nsd ir*=-vsup/2+0.56+nsd rb=-vsup/2+0.31+nsd pb=vsup/2-0.37-nsd skip={QCELLS}
*@nodeset XF ap=0.35+nsd+qs an=0.35+nsd+qs g3p=0.35+nsd+qs g3n=0.35+nsd+qs bp=-0.35-nsd-qs bn=-0.35-nsd-qs g4p=-0.35-nsd-qs g4n=-0.35-nsd-qs r3p=0.05+nsd+qs r3n=0.05+nsd+qs r4p=-0.11-nsd-qs r4n=-0.11-nsd-qs x=0 nref=-vsup/2+0.22+nsd+qs rb=-vsup/2+0.31+nsd+qs pb=vsup/2-0.37-nsd-qs only={QCELLS}
