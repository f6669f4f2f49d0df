* (bench/sim_xc.inc, inlined by flow/bench.tcl) The second values' .tran of the simulators' benches
* (sim_z at each decade frequency, sim_tune at each bias): a small sine switched on over xc_nramp
* periods, xc_nlead periods before a DFT window of xc_nwin, xc_ppp points a period (a fundamental,
* no harmonics)
.param xc_amp=2m xc_nramp=2 xc_nlead=4 xc_nwin=3 xc_ppp=64
.csparam xc_amp={xc_amp}
.csparam xc_nramp={xc_nramp}
.csparam xc_nlead={xc_nlead}
.csparam xc_nwin={xc_nwin}
.csparam xc_ppp={xc_ppp}
