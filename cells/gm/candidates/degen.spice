* Transconductor candidate 'degen' for the linear-range comparison (at the reference cell's supply current; bench/gm_cand.sp,
* flow/cand.tcl, table in docs/gm_candidates.md). Pins of every candidate:
*   vdd vss inp inn outp outn iref vref   (vref: a VDD/2 node, used only where noted)
* xtie with source degeneration: x split into xp (the p half's M3/M4 sources) and xn, joined
* by a triode NMOS MT1 (gate on vdd, body vss), 1u/1u: sized for 2x degeneration (G halved
* against xtie at the same supply current) at the typical corner (0.5u/2u and 0.5u/3u gave 4.5x
* and 6x). MT1 is a resistor by design (in triode): the headroom figure leaves MT* out like the
* pseudo-resistors. vref unused.
.subckt cand vdd vss inp inn outp outn iref vref
XMB0 iref iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XMB1 rb iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XMR1 pb pb rb vss sg13_lv_nmos w=24u l=0.5u ng=6
XMB2 pb pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMB3p ap pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMB4p bp iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XM1p ap ap inp vss sg13_lv_nmos w=24u l=0.5u ng=6
XM2p bp bp inp inp sg13_lv_pmos w=64u l=0.5u ng=16
XM3p d3p ap xp vss sg13_lv_nmos w=24u l=0.5u ng=6
XM4p d4p bp xp xp sg13_lv_pmos w=64u l=0.5u ng=16
XM5p d3p d3p vdd vdd sg13_lv_pmos w=128u l=1u ng=32
XM6p outp d3p vdd vdd sg13_lv_pmos w=128u l=1u ng=32
XM7p d4p d4p vss vss sg13_lv_nmos w=8u l=2u ng=2
XM8p outp d4p vss vss sg13_lv_nmos w=8u l=2u ng=2
XMB3n an pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMB4n bn iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XM1n an an inn vss sg13_lv_nmos w=24u l=0.5u ng=6
XM2n bn bn inn inn sg13_lv_pmos w=64u l=0.5u ng=16
XM3n d3n an xn vss sg13_lv_nmos w=24u l=0.5u ng=6
XM4n d4n bn xn xn sg13_lv_pmos w=64u l=0.5u ng=16
XM5n d3n d3n vdd vdd sg13_lv_pmos w=128u l=1u ng=32
XM6n outn d3n vdd vdd sg13_lv_pmos w=128u l=1u ng=32
XM7n d4n d4n vss vss sg13_lv_nmos w=8u l=2u ng=2
XM8n outn d4n vss vss sg13_lv_nmos w=8u l=2u ng=2
XMT1 xp vdd xn vss sg13_lv_nmos w=1u l=1u ng=1
.ends
