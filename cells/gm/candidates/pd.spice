* Transconductor candidate 'pd' for the linear-range comparison (at the reference cell's supply current; bench/gm_cand.sp,
* flow/cand.tcl, table in docs/gm_candidates.md). Pins of every candidate:
*   vdd vss inp inn outp outn iref vref   (vref: a VDD/2 node, used only where noted)
* Pseudo-differential pair of the spine's old cell: gm1 below is the single-output
* four-transistor class-AB cell of cells/gm/gm.sch at commit 1d2c24f, netlisted by xschem
* (subckt renamed gm -> gm1, nothing else changed). Its V- input (inn) carries the output current,
* so it needs a low-impedance common-mode node: here V- of both cells is on vref (the bench's
* ideal VDD/2). Cell A: V+ = inp -> outp; cell B: V+ = inn -> outn. Both iref pins on one iref
* (each MB0 diode takes half). Nothing rejects a common-mode input: a fully-differential filter
* built on it needs CMFB on its outputs.
.subckt cand vdd vss inp inn outp outn iref vref
XA vdd vss inp vref outp iref gm1
XB vdd vss inn vref outn iref gm1
.ends

* gm1: cells/gm/gm.sch at commit 1d2c24f (xschem 3.4.7 netlist)
.subckt gm1 vdd vss inp inn out iref
*.iopin vdd
*.iopin vss
*.ipin inp
*.ipin inn
*.opin out
*.ipin iref
XMB0 iref iref vss vss sg13_lv_nmos w=48u l=2u ng=12 m=1
XMB1 rb iref vss vss sg13_lv_nmos w=48u l=2u ng=12 m=1
XMB4 b iref vss vss sg13_lv_nmos w=48u l=2u ng=12 m=1
XMR1 pb pb rb vss sg13_lv_nmos w=24u l=0.5u ng=6 m=1
XMB2 pb pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24 m=1
XMB3 a pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24 m=1
XM1A a a inp vss sg13_lv_nmos w=12u l=0.5u ng=3 m=1
XM1B a a inp vss sg13_lv_nmos w=12u l=0.5u ng=3 m=1
XM3A d3 a inn vss sg13_lv_nmos w=12u l=0.5u ng=3 m=1
XM3B d3 a inn vss sg13_lv_nmos w=12u l=0.5u ng=3 m=1
XM2A b b inp inp sg13_lv_pmos w=32u l=0.5u ng=8 m=1
XM2B b b inp inp sg13_lv_pmos w=32u l=0.5u ng=8 m=1
XM4A d4 b inn inn sg13_lv_pmos w=32u l=0.5u ng=8 m=1
XM4B d4 b inn inn sg13_lv_pmos w=32u l=0.5u ng=8 m=1
XM5A d3 d3 vdd vdd sg13_lv_pmos w=64u l=1u ng=16 m=1
XM5B d3 d3 vdd vdd sg13_lv_pmos w=64u l=1u ng=16 m=1
XM6A out d3 vdd vdd sg13_lv_pmos w=64u l=1u ng=16 m=1
XM6B out d3 vdd vdd sg13_lv_pmos w=64u l=1u ng=16 m=1
XM7A d4 d4 vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XM7B d4 d4 vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XM8A out d4 vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XM8B out d4 vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XMDN1A vss vdd vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMDN1B vss vdd vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMDP2A vdd vss vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMDP2B vdd vss vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMDP5A vdd vss vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMDP5B vdd vss vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMDN7A vss vdd vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XMDN7B vss vdd vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
.ends
