.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vsup=1.2
.param ibias=5e-6
.include ../../../gm.spice
