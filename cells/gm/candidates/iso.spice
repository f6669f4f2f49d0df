* Transconductor candidate 'iso' for the linear-range comparison (at the reference cell's supply current; bench/gm_cand.sp,
* flow/cand.tcl, table in docs/gm_candidates.md). Pins of every candidate:
*   vdd vss inp inn outp outn iref vref   (vref: a VDD/2 node, used only where noted)
* inversion with the cores in still more inversion (M1/M3 6u/1u, M2/M4 16u/1u) and the NMOS
* bodies on their sources (M1 on the input, M3 on x): no NMOS body effect. Needs an isolated
* p-well per NMOS group in layout (deep n-well / triple well): simulation only here, the
* layout of the project has none. vref unused.
.subckt cand vdd vss inp inn outp outn iref vref
XMB0 iref iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XMB1 rb iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XMR1 pb pb rb vss sg13_lv_nmos w=24u l=0.5u ng=6
XMB2 pb pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMB3p ap pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMB4p bp iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XM1p ap ap inp inp sg13_lv_nmos w=6u l=1u ng=2
XM2p bp bp inp inp sg13_lv_pmos w=16u l=1u ng=4
XM3p d3p ap x x sg13_lv_nmos w=6u l=1u ng=2
XM4p d4p bp x x sg13_lv_pmos w=16u l=1u ng=4
XM5p d3p d3p vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XM6p outp d3p vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XM7p d4p d4p vss vss sg13_lv_nmos w=8u l=2u ng=2
XM8p outp d4p vss vss sg13_lv_nmos w=8u l=2u ng=2
XMB3n an pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMB4n bn iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XM1n an an inn inn sg13_lv_nmos w=6u l=1u ng=2
XM2n bn bn inn inn sg13_lv_pmos w=16u l=1u ng=4
XM3n d3n an x x sg13_lv_nmos w=6u l=1u ng=2
XM4n d4n bn x x sg13_lv_pmos w=16u l=1u ng=4
XM5n d3n d3n vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XM6n outn d3n vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XM7n d4n d4n vss vss sg13_lv_nmos w=8u l=2u ng=2
XM8n outn d4n vss vss sg13_lv_nmos w=8u l=2u ng=2
.ends
