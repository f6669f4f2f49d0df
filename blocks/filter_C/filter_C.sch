v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {filter_C: rival C, the band-pass around the floating FDNR of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor" (Section 2.2, Figure 6; its band-pass of Figure 16b): in - FDNR (XF1..XF5, C1 = CM1 on x1, C2 = CM2 on x2, y cap-less) - n1 - floating R (XR1) - out - grounded cap CMO to vss. Z_FDNR = 1/(s^2 D), D = G1 G3 C1 C2/(G2 G4 G5), w0 = 1/sqrt(R D), Q = w0 R CMO less what the cells' port capacitance on y takes. G3 is two cells in parallel (XF3, XF3b; the paper sets I03 apart from I02, I04, I05 too): the y port capacitance over G1 G3 sets how much of Q rests on it, and with G3 = G it made Q swing 2.3..34 over mismatch. Repair: XGd, a cell wired as a resistor from out to vcm, is the DC path of the FDNR terminal n1 (through XR1) and of out; at f0 it sits across CMO, where it costs a few percent of Q (CMO a little larger). At the filter cells' ratio rather than a low one: it also takes out's slow real pole (CMO over G) below a period, so a kick into out rings about its baseline. Bias: iref into a cascoded NMOS reference (MNC0 on MN0, MNC1 on MN1), MN1 -> PMOS diode MP0 (31 units, L = 10u) -> 15 units per cell (0.48 of the nominal: the tuning top at ss 1.08 V keeps the cells' 30 mV headroom row). Unused outputs on vcm.} 0 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MN0 l=16u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -230 120 -260 {lab=nb}
C {lab_pin.sym} 120 -260 0 1 {name=l1 sig_type=std_logic lab=nb}
N 80 -200 40 -200 {lab=nb}
C {lab_pin.sym} 40 -200 0 0 {name=l2 sig_type=std_logic lab=nb}
N 120 -170 120 -140 {lab=vss}
C {lab_pin.sym} 120 -140 0 1 {name=l3 sig_type=std_logic lab=vss}
N 120 -200 160 -200 {lab=vss}
C {lab_pin.sym} 160 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -400 0 0 {name=MNC0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -430 120 -460 {lab=iref}
C {lab_pin.sym} 120 -460 0 1 {name=l5 sig_type=std_logic lab=iref}
N 80 -400 40 -400 {lab=iref}
C {lab_pin.sym} 40 -400 0 0 {name=l6 sig_type=std_logic lab=iref}
N 120 -370 120 -340 {lab=nb}
C {lab_pin.sym} 120 -340 0 1 {name=l7 sig_type=std_logic lab=nb}
N 120 -400 160 -400 {lab=vss}
C {lab_pin.sym} 160 -400 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MN1 l=16u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -230 320 -260 {lab=r1}
C {lab_pin.sym} 320 -260 0 1 {name=l9 sig_type=std_logic lab=r1}
N 280 -200 240 -200 {lab=nb}
C {lab_pin.sym} 240 -200 0 0 {name=l10 sig_type=std_logic lab=nb}
N 320 -170 320 -140 {lab=vss}
C {lab_pin.sym} 320 -140 0 1 {name=l11 sig_type=std_logic lab=vss}
N 320 -200 360 -200 {lab=vss}
C {lab_pin.sym} 360 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MNC1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -430 320 -460 {lab=pbm}
C {lab_pin.sym} 320 -460 0 1 {name=l13 sig_type=std_logic lab=pbm}
N 280 -400 240 -400 {lab=iref}
C {lab_pin.sym} 240 -400 0 0 {name=l14 sig_type=std_logic lab=iref}
N 320 -370 320 -340 {lab=r1}
C {lab_pin.sym} 320 -340 0 1 {name=l15 sig_type=std_logic lab=r1}
N 320 -400 360 -400 {lab=vss}
C {lab_pin.sym} 360 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MP0 l=10u w=1u ng=1 m=31 model=sg13_lv_pmos spiceprefix=X}
N 520 -230 520 -260 {lab=vdd}
C {lab_pin.sym} 520 -260 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 480 -200 440 -200 {lab=pbm}
C {lab_pin.sym} 440 -200 0 0 {name=l18 sig_type=std_logic lab=pbm}
N 520 -170 520 -140 {lab=pbm}
C {lab_pin.sym} 520 -140 0 1 {name=l19 sig_type=std_logic lab=pbm}
N 520 -200 560 -200 {lab=vdd}
C {lab_pin.sym} 560 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MP1 l=10u w=1u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
N 720 -230 720 -260 {lab=vdd}
C {lab_pin.sym} 720 -260 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 680 -200 640 -200 {lab=pbm}
C {lab_pin.sym} 640 -200 0 0 {name=l22 sig_type=std_logic lab=pbm}
N 720 -170 720 -140 {lab=irF1}
C {lab_pin.sym} 720 -140 0 1 {name=l23 sig_type=std_logic lab=irF1}
N 720 -200 760 -200 {lab=vdd}
C {lab_pin.sym} 760 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {gm.sym} 200 200 0 0 {name=XF1}
N 120 140 80 140 {lab=vdd}
C {lab_pin.sym} 80 140 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 120 160 80 160 {lab=vss}
C {lab_pin.sym} 80 160 0 0 {name=l26 sig_type=std_logic lab=vss}
N 120 200 80 200 {lab=in}
C {lab_pin.sym} 80 200 0 0 {name=l27 sig_type=std_logic lab=in}
N 120 220 80 220 {lab=n1}
C {lab_pin.sym} 80 220 0 0 {name=l28 sig_type=std_logic lab=n1}
N 120 240 80 240 {lab=irF1}
C {lab_pin.sym} 80 240 0 0 {name=l29 sig_type=std_logic lab=irF1}
N 280 200 320 200 {lab=y}
C {lab_pin.sym} 320 200 0 1 {name=l30 sig_type=std_logic lab=y}
N 280 220 320 220 {lab=vcm}
C {lab_pin.sym} 320 220 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP2 l=10u w=1u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
N 920 -230 920 -260 {lab=vdd}
C {lab_pin.sym} 920 -260 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 880 -200 840 -200 {lab=pbm}
C {lab_pin.sym} 840 -200 0 0 {name=l33 sig_type=std_logic lab=pbm}
N 920 -170 920 -140 {lab=irF2}
C {lab_pin.sym} 920 -140 0 1 {name=l34 sig_type=std_logic lab=irF2}
N 920 -200 960 -200 {lab=vdd}
C {lab_pin.sym} 960 -200 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {gm.sym} 600 200 0 0 {name=XF2}
N 520 140 480 140 {lab=vdd}
C {lab_pin.sym} 480 140 0 0 {name=l36 sig_type=std_logic lab=vdd}
N 520 160 480 160 {lab=vss}
C {lab_pin.sym} 480 160 0 0 {name=l37 sig_type=std_logic lab=vss}
N 520 200 480 200 {lab=y}
C {lab_pin.sym} 480 200 0 0 {name=l38 sig_type=std_logic lab=y}
N 520 220 480 220 {lab=vcm}
C {lab_pin.sym} 480 220 0 0 {name=l39 sig_type=std_logic lab=vcm}
N 520 240 480 240 {lab=irF2}
C {lab_pin.sym} 480 240 0 0 {name=l40 sig_type=std_logic lab=irF2}
N 680 200 720 200 {lab=x1}
C {lab_pin.sym} 720 200 0 1 {name=l41 sig_type=std_logic lab=x1}
N 680 220 720 220 {lab=vcm}
C {lab_pin.sym} 720 220 0 1 {name=l42 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MP3 l=10u w=1u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
N 1120 -230 1120 -260 {lab=vdd}
C {lab_pin.sym} 1120 -260 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 1080 -200 1040 -200 {lab=pbm}
C {lab_pin.sym} 1040 -200 0 0 {name=l44 sig_type=std_logic lab=pbm}
N 1120 -170 1120 -140 {lab=irF4}
C {lab_pin.sym} 1120 -140 0 1 {name=l45 sig_type=std_logic lab=irF4}
N 1120 -200 1160 -200 {lab=vdd}
C {lab_pin.sym} 1160 -200 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {gm.sym} 1000 200 0 0 {name=XF4}
N 920 140 880 140 {lab=vdd}
C {lab_pin.sym} 880 140 0 0 {name=l47 sig_type=std_logic lab=vdd}
N 920 160 880 160 {lab=vss}
C {lab_pin.sym} 880 160 0 0 {name=l48 sig_type=std_logic lab=vss}
N 920 200 880 200 {lab=x1}
C {lab_pin.sym} 880 200 0 0 {name=l49 sig_type=std_logic lab=x1}
N 920 220 880 220 {lab=vcm}
C {lab_pin.sym} 880 220 0 0 {name=l50 sig_type=std_logic lab=vcm}
N 920 240 880 240 {lab=irF4}
C {lab_pin.sym} 880 240 0 0 {name=l51 sig_type=std_logic lab=irF4}
N 1080 200 1120 200 {lab=x2}
C {lab_pin.sym} 1120 200 0 1 {name=l52 sig_type=std_logic lab=x2}
N 1080 220 1120 220 {lab=vcm}
C {lab_pin.sym} 1120 220 0 1 {name=l53 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MP4 l=10u w=1u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
N 1320 -230 1320 -260 {lab=vdd}
C {lab_pin.sym} 1320 -260 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 1280 -200 1240 -200 {lab=pbm}
C {lab_pin.sym} 1240 -200 0 0 {name=l55 sig_type=std_logic lab=pbm}
N 1320 -170 1320 -140 {lab=irF5}
C {lab_pin.sym} 1320 -140 0 1 {name=l56 sig_type=std_logic lab=irF5}
N 1320 -200 1360 -200 {lab=vdd}
C {lab_pin.sym} 1360 -200 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {gm.sym} 1400 200 0 0 {name=XF5}
N 1320 140 1280 140 {lab=vdd}
C {lab_pin.sym} 1280 140 0 0 {name=l58 sig_type=std_logic lab=vdd}
N 1320 160 1280 160 {lab=vss}
C {lab_pin.sym} 1280 160 0 0 {name=l59 sig_type=std_logic lab=vss}
N 1320 200 1280 200 {lab=vcm}
C {lab_pin.sym} 1280 200 0 0 {name=l60 sig_type=std_logic lab=vcm}
N 1320 220 1280 220 {lab=x2}
C {lab_pin.sym} 1280 220 0 0 {name=l61 sig_type=std_logic lab=x2}
N 1320 240 1280 240 {lab=irF5}
C {lab_pin.sym} 1280 240 0 0 {name=l62 sig_type=std_logic lab=irF5}
N 1480 200 1520 200 {lab=y}
C {lab_pin.sym} 1520 200 0 1 {name=l63 sig_type=std_logic lab=y}
N 1480 220 1520 220 {lab=vcm}
C {lab_pin.sym} 1520 220 0 1 {name=l64 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MP5 l=10u w=1u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
N 1520 -230 1520 -260 {lab=vdd}
C {lab_pin.sym} 1520 -260 0 1 {name=l65 sig_type=std_logic lab=vdd}
N 1480 -200 1440 -200 {lab=pbm}
C {lab_pin.sym} 1440 -200 0 0 {name=l66 sig_type=std_logic lab=pbm}
N 1520 -170 1520 -140 {lab=irF3}
C {lab_pin.sym} 1520 -140 0 1 {name=l67 sig_type=std_logic lab=irF3}
N 1520 -200 1560 -200 {lab=vdd}
C {lab_pin.sym} 1560 -200 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {gm.sym} 1800 200 0 0 {name=XF3}
N 1720 140 1680 140 {lab=vdd}
C {lab_pin.sym} 1680 140 0 0 {name=l69 sig_type=std_logic lab=vdd}
N 1720 160 1680 160 {lab=vss}
C {lab_pin.sym} 1680 160 0 0 {name=l70 sig_type=std_logic lab=vss}
N 1720 200 1680 200 {lab=y}
C {lab_pin.sym} 1680 200 0 0 {name=l71 sig_type=std_logic lab=y}
N 1720 220 1680 220 {lab=vcm}
C {lab_pin.sym} 1680 220 0 0 {name=l72 sig_type=std_logic lab=vcm}
N 1720 240 1680 240 {lab=irF3}
C {lab_pin.sym} 1680 240 0 0 {name=l73 sig_type=std_logic lab=irF3}
N 1880 200 1920 200 {lab=n1}
C {lab_pin.sym} 1920 200 0 1 {name=l74 sig_type=std_logic lab=n1}
N 1880 220 1920 220 {lab=in}
C {lab_pin.sym} 1920 220 0 1 {name=l75 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MP6 l=10u w=1u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
N 1720 -230 1720 -260 {lab=vdd}
C {lab_pin.sym} 1720 -260 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 1680 -200 1640 -200 {lab=pbm}
C {lab_pin.sym} 1640 -200 0 0 {name=l77 sig_type=std_logic lab=pbm}
N 1720 -170 1720 -140 {lab=irF3b}
C {lab_pin.sym} 1720 -140 0 1 {name=l78 sig_type=std_logic lab=irF3b}
N 1720 -200 1760 -200 {lab=vdd}
C {lab_pin.sym} 1760 -200 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {gm.sym} 2200 200 0 0 {name=XF3b}
N 2120 140 2080 140 {lab=vdd}
C {lab_pin.sym} 2080 140 0 0 {name=l80 sig_type=std_logic lab=vdd}
N 2120 160 2080 160 {lab=vss}
C {lab_pin.sym} 2080 160 0 0 {name=l81 sig_type=std_logic lab=vss}
N 2120 200 2080 200 {lab=y}
C {lab_pin.sym} 2080 200 0 0 {name=l82 sig_type=std_logic lab=y}
N 2120 220 2080 220 {lab=vcm}
C {lab_pin.sym} 2080 220 0 0 {name=l83 sig_type=std_logic lab=vcm}
N 2120 240 2080 240 {lab=irF3b}
C {lab_pin.sym} 2080 240 0 0 {name=l84 sig_type=std_logic lab=irF3b}
N 2280 200 2320 200 {lab=n1}
C {lab_pin.sym} 2320 200 0 1 {name=l85 sig_type=std_logic lab=n1}
N 2280 220 2320 220 {lab=in}
C {lab_pin.sym} 2320 220 0 1 {name=l86 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=MP7 l=10u w=1u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
N 1920 -230 1920 -260 {lab=vdd}
C {lab_pin.sym} 1920 -260 0 1 {name=l87 sig_type=std_logic lab=vdd}
N 1880 -200 1840 -200 {lab=pbm}
C {lab_pin.sym} 1840 -200 0 0 {name=l88 sig_type=std_logic lab=pbm}
N 1920 -170 1920 -140 {lab=irR1}
C {lab_pin.sym} 1920 -140 0 1 {name=l89 sig_type=std_logic lab=irR1}
N 1920 -200 1960 -200 {lab=vdd}
C {lab_pin.sym} 1960 -200 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {gm.sym} 2600 200 0 0 {name=XR1}
N 2520 140 2480 140 {lab=vdd}
C {lab_pin.sym} 2480 140 0 0 {name=l91 sig_type=std_logic lab=vdd}
N 2520 160 2480 160 {lab=vss}
C {lab_pin.sym} 2480 160 0 0 {name=l92 sig_type=std_logic lab=vss}
N 2520 200 2480 200 {lab=n1}
C {lab_pin.sym} 2480 200 0 0 {name=l93 sig_type=std_logic lab=n1}
N 2520 220 2480 220 {lab=out}
C {lab_pin.sym} 2480 220 0 0 {name=l94 sig_type=std_logic lab=out}
N 2520 240 2480 240 {lab=irR1}
C {lab_pin.sym} 2480 240 0 0 {name=l95 sig_type=std_logic lab=irR1}
N 2680 200 2720 200 {lab=out}
C {lab_pin.sym} 2720 200 0 1 {name=l96 sig_type=std_logic lab=out}
N 2680 220 2720 220 {lab=n1}
C {lab_pin.sym} 2720 220 0 1 {name=l97 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MP8 l=10u w=1u ng=1 m=15 model=sg13_lv_pmos spiceprefix=X}
N 2120 -230 2120 -260 {lab=vdd}
C {lab_pin.sym} 2120 -260 0 1 {name=l98 sig_type=std_logic lab=vdd}
N 2080 -200 2040 -200 {lab=pbm}
C {lab_pin.sym} 2040 -200 0 0 {name=l99 sig_type=std_logic lab=pbm}
N 2120 -170 2120 -140 {lab=irGd}
C {lab_pin.sym} 2120 -140 0 1 {name=l100 sig_type=std_logic lab=irGd}
N 2120 -200 2160 -200 {lab=vdd}
C {lab_pin.sym} 2160 -200 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {gm.sym} 3000 200 0 0 {name=XGd}
N 2920 140 2880 140 {lab=vdd}
C {lab_pin.sym} 2880 140 0 0 {name=l102 sig_type=std_logic lab=vdd}
N 2920 160 2880 160 {lab=vss}
C {lab_pin.sym} 2880 160 0 0 {name=l103 sig_type=std_logic lab=vss}
N 2920 200 2880 200 {lab=vcm}
C {lab_pin.sym} 2880 200 0 0 {name=l104 sig_type=std_logic lab=vcm}
N 2920 220 2880 220 {lab=out}
C {lab_pin.sym} 2880 220 0 0 {name=l105 sig_type=std_logic lab=out}
N 2920 240 2880 240 {lab=irGd}
C {lab_pin.sym} 2880 240 0 0 {name=l106 sig_type=std_logic lab=irGd}
N 3080 200 3120 200 {lab=out}
C {lab_pin.sym} 3120 200 0 1 {name=l107 sig_type=std_logic lab=out}
N 3080 220 3120 220 {lab=vcm}
C {lab_pin.sym} 3120 220 0 1 {name=l108 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CM1 model=cap_cmim w=11e-6 l=11e-6 m=9 spiceprefix=X}
N 200 470 240 470 {lab=x1}
C {lab_pin.sym} 240 470 0 1 {name=l109 sig_type=std_logic lab=x1}
N 200 530 240 530 {lab=vss}
C {lab_pin.sym} 240 530 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CM2 model=cap_cmim w=12e-6 l=12e-6 m=3 spiceprefix=X}
N 500 470 540 470 {lab=x2}
C {lab_pin.sym} 540 470 0 1 {name=l111 sig_type=std_logic lab=x2}
N 500 530 540 530 {lab=vss}
C {lab_pin.sym} 540 530 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=CMO model=cap_cmim w=12e-6 l=12e-6 m=24 spiceprefix=X}
N 800 470 840 470 {lab=out}
C {lab_pin.sym} 840 470 0 1 {name=l113 sig_type=std_logic lab=out}
N 800 530 840 530 {lab=vss}
C {lab_pin.sym} 840 530 0 1 {name=l114 sig_type=std_logic lab=vss}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p3 lab=in}
C {opin.sym} -400 160 0 0 {name=p4 lab=out}
C {ipin.sym} -400 200 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 240 0 0 {name=p6 lab=iref}
