.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vsup=1.2
.temp 27
.param tcorner=27
.param ibias=5e-7
.include ../../../gm.spice
