* Transconductor candidate 'inversion' for the linear-range comparison (at the reference cell's supply current; bench/gm_cand.sp,
* flow/cand.tcl, table in docs/gm_candidates.md). Pins of every candidate:
*   vdd vss inp inn outp outn iref vref   (vref: a VDD/2 node, used only where noted)
* xtie with the core transistors in more inversion (W/L down 4x for the NMOS, 4x for the
* PMOS): M1/M3 12u/1u, M2/M4 32u/1u, output mirrors M5/M6 64u/1u, M7/M8 8u/2u. vref unused.
* As far as headroom goes at ss, 1.08 V: the limit is the NMOS sink MB4 under M2's growing Vsg,
* 40 mV here; explored at the same bias, M1/M3 8u/1u with M2/M4 22u/1u left 26 mV and 6u/16u 12 mV.
.subckt cand vdd vss inp inn outp outn iref vref
XMB0 iref iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XMB1 rb iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XMR1 pb pb rb vss sg13_lv_nmos w=24u l=0.5u ng=6
XMB2 pb pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMB3p ap pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMB4p bp iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XM1p ap ap inp vss sg13_lv_nmos w=12u l=1u ng=3
XM2p bp bp inp inp sg13_lv_pmos w=32u l=1u ng=8
XM3p d3p ap x vss sg13_lv_nmos w=12u l=1u ng=3
XM4p d4p bp x x sg13_lv_pmos w=32u l=1u ng=8
XM5p d3p d3p vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XM6p outp d3p vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XM7p d4p d4p vss vss sg13_lv_nmos w=8u l=2u ng=2
XM8p outp d4p vss vss sg13_lv_nmos w=8u l=2u ng=2
XMB3n an pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMB4n bn iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XM1n an an inn vss sg13_lv_nmos w=12u l=1u ng=3
XM2n bn bn inn inn sg13_lv_pmos w=32u l=1u ng=8
XM3n d3n an x vss sg13_lv_nmos w=12u l=1u ng=3
XM4n d4n bn x x sg13_lv_pmos w=32u l=1u ng=8
XM5n d3n d3n vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XM6n outn d3n vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XM7n d4n d4n vss vss sg13_lv_nmos w=8u l=2u ng=2
XM8n outn d4n vss vss sg13_lv_nmos w=8u l=2u ng=2
.ends
