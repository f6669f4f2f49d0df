* Transconductor candidate 'multitanh' for the linear-range comparison (at the reference cell's supply current; bench/gm_cand.sp,
* flow/cand.tcl, table in docs/gm_candidates.md). Pins of every candidate:
*   vdd vss inp inn outp outn iref vref   (vref: a VDD/2 node, used only where noted)
* Multi-tanh style offset sub-cores on the inversion sizes: each half's M3/M4 split into two
* skewed sub-cores, M3 (N, (1+0.3)/2 of the width) with M4o (P, (1+0.3)/2) on node x and M3o
* (N, (1-0.3)/2) with M4 (P, (1-0.3)/2) on node xo, sharing the output mirrors. PMOS bodies on
* their sources. Expected to gain nothing: the class-AB core is expansive (sinh-like), and
* sinh(u-a) + sinh(u+a) = 2 cosh(a) sinh(u); offsets linearise a compressive tanh only. vref unused.
.subckt cand vdd vss inp inn outp outn iref vref
XMB0 iref iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XMB1 rb iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XMR1 pb pb rb vss sg13_lv_nmos w=24u l=0.5u ng=6
XMB2 pb pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMB3p ap pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMB4p bp iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XM1p ap ap inp vss sg13_lv_nmos w=12u l=1u ng=3
XM2p bp bp inp inp sg13_lv_pmos w=32u l=1u ng=8
XM3p d3p ap x vss sg13_lv_nmos w=7.8u l=1u ng=2
XM4p d4p bp xo xo sg13_lv_pmos w=11.2u l=1u ng=3
XM3op d3p ap xo vss sg13_lv_nmos w=4.2u l=1u ng=2
XM4op d4p bp x x sg13_lv_pmos w=20.8u l=1u ng=6
XM5p d3p d3p vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XM6p outp d3p vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XM7p d4p d4p vss vss sg13_lv_nmos w=8u l=2u ng=2
XM8p outp d4p vss vss sg13_lv_nmos w=8u l=2u ng=2
XMB3n an pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMB4n bn iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XM1n an an inn vss sg13_lv_nmos w=12u l=1u ng=3
XM2n bn bn inn inn sg13_lv_pmos w=32u l=1u ng=8
XM3n d3n an x vss sg13_lv_nmos w=7.8u l=1u ng=2
XM4n d4n bn xo xo sg13_lv_pmos w=11.2u l=1u ng=3
XM3on d3n an xo vss sg13_lv_nmos w=4.2u l=1u ng=2
XM4on d4n bn x x sg13_lv_pmos w=20.8u l=1u ng=6
XM5n d3n d3n vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XM6n outn d3n vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XM7n d4n d4n vss vss sg13_lv_nmos w=8u l=2u ng=2
XM8n outn d4n vss vss sg13_lv_nmos w=8u l=2u ng=2
.ends
