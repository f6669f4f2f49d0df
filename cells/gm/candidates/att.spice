* Transconductor candidate 'att' for the linear-range comparison (at the reference cell's supply current; bench/gm_cand.sp,
* flow/cand.tcl, table in docs/gm_candidates.md). Pins of every candidate:
*   vdd vss inp inn outp outn iref vref   (vref: a VDD/2 node, used only where noted)
* The chosen cell, cells/gm/gm.sch, as `make netlist` writes it (run/netlist/gm.spice, included,
* not copied): the balanced class-AB cell of xtie with capacitive attenuation at the core gates
* (MIM Cc from the input, Cp to vss; quasi-floating gates biased by replica-driven
* pseudo-resistors MPR*) and cascoded output mirrors. vref unused.
.include ../../../run/netlist/gm.spice
.subckt cand vdd vss inp inn outp outn iref vref
Xgm vdd vss inp inn outp outn iref gm
.ends
