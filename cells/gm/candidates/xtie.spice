* Transconductor candidate 'xtie' for the linear-range comparison (at the reference cell's supply current; bench/gm_cand.sp,
* flow/cand.tcl, table in docs/gm_candidates.md). Pins of every candidate:
*   vdd vss inp inn outp outn iref vref   (vref: a VDD/2 node, used only where noted)
* Balanced class-AB cell: two four-transistor cores. Per half (p on inp, n on inn): M1 (NMOS
* diode) and M2 (PMOS diode) with sources on the input set the gates a/b; M3/M4 copy them with
* their sources joined on one floating node x shared by both halves, so Ip = -In by KCL and a
* common-mode input moves x with it (self common-mode rejection). M5/M6 and M7/M8 mirror I3 and
* I4 to the half's output. Bias: iref into MB0, I0 = iref per core branch (MB3, MB4), MB2/MR1 the
* PMOS reference. PMOS bodies on their sources (own n-wells), NMOS bodies on vss. vref unused.
* Sizes (the spine's): M1/M3 24u/0.5u, M2/M4 64u/0.5u, M5/M6 128u/1u, M7/M8 8u/2u.
.subckt cand vdd vss inp inn outp outn iref vref
XMB0 iref iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XMB1 rb iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XMR1 pb pb rb vss sg13_lv_nmos w=24u l=0.5u ng=6
XMB2 pb pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMB3p ap pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMB4p bp iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XM1p ap ap inp vss sg13_lv_nmos w=24u l=0.5u ng=6
XM2p bp bp inp inp sg13_lv_pmos w=64u l=0.5u ng=16
XM3p d3p ap x vss sg13_lv_nmos w=24u l=0.5u ng=6
XM4p d4p bp x x sg13_lv_pmos w=64u l=0.5u ng=16
XM5p d3p d3p vdd vdd sg13_lv_pmos w=128u l=1u ng=32
XM6p outp d3p vdd vdd sg13_lv_pmos w=128u l=1u ng=32
XM7p d4p d4p vss vss sg13_lv_nmos w=8u l=2u ng=2
XM8p outp d4p vss vss sg13_lv_nmos w=8u l=2u ng=2
XMB3n an pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24
XMB4n bn iref vss vss sg13_lv_nmos w=48u l=2u ng=12
XM1n an an inn vss sg13_lv_nmos w=24u l=0.5u ng=6
XM2n bn bn inn inn sg13_lv_pmos w=64u l=0.5u ng=16
XM3n d3n an x vss sg13_lv_nmos w=24u l=0.5u ng=6
XM4n d4n bn x x sg13_lv_pmos w=64u l=0.5u ng=16
XM5n d3n d3n vdd vdd sg13_lv_pmos w=128u l=1u ng=32
XM6n outn d3n vdd vdd sg13_lv_pmos w=128u l=1u ng=32
XM7n d4n d4n vss vss sg13_lv_nmos w=8u l=2u ng=2
XM8n outn d4n vss vss sg13_lv_nmos w=8u l=2u ng=2
.ends
