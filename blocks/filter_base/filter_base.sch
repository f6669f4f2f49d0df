v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {filter_base: two-integrator gm-C biquad (docs/milestone1.md). Gi (in - vcm) drives v1 = out, Gq damps out, G1 integrates out on C1 -> v2 on C2, G2 returns -G v2 to out. Band-pass at out: w0 = G/sqrt(C1 C2), Q = (G/Gq) sqrt(C1/C2), gain Gi/Gq. Bias: iref into a cascoded NMOS reference (MNC0 on MN0, MNC1 on MN1: the copy's drain does not follow VDD; MNC0 at a quarter of MNC1's W/L puts MN1's drain above the diode's Vgs), MN1 -> MP0 (31 units, L = 10u, on pbm) to 16 units for G1, G2 and 3 units for Gi, Gq. Caps: unit cap_cmim arrays to vss.} 0 -660 0 0 0.4 0.4 {}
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
C {lab_pin.sym} 120 -460 0 1 {name=l61 sig_type=std_logic lab=iref}
N 80 -400 40 -400 {lab=iref}
C {lab_pin.sym} 40 -400 0 0 {name=l62 sig_type=std_logic lab=iref}
N 120 -370 120 -340 {lab=nb}
C {lab_pin.sym} 120 -340 0 1 {name=l63 sig_type=std_logic lab=nb}
N 120 -400 160 -400 {lab=vss}
C {lab_pin.sym} 160 -400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MN1 l=16u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -230 320 -260 {lab=r1}
C {lab_pin.sym} 320 -260 0 1 {name=l5 sig_type=std_logic lab=r1}
N 280 -200 240 -200 {lab=nb}
C {lab_pin.sym} 240 -200 0 0 {name=l6 sig_type=std_logic lab=nb}
N 320 -170 320 -140 {lab=vss}
C {lab_pin.sym} 320 -140 0 1 {name=l7 sig_type=std_logic lab=vss}
N 320 -200 360 -200 {lab=vss}
C {lab_pin.sym} 360 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MNC1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -430 320 -460 {lab=pbm}
C {lab_pin.sym} 320 -460 0 1 {name=l65 sig_type=std_logic lab=pbm}
N 280 -400 240 -400 {lab=iref}
C {lab_pin.sym} 240 -400 0 0 {name=l66 sig_type=std_logic lab=iref}
N 320 -370 320 -340 {lab=r1}
C {lab_pin.sym} 320 -340 0 1 {name=l67 sig_type=std_logic lab=r1}
N 320 -400 360 -400 {lab=vss}
C {lab_pin.sym} 360 -400 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MP0 l=10u w=1u ng=1 m=31 model=sg13_lv_pmos spiceprefix=X}
N 520 -230 520 -260 {lab=vdd}
C {lab_pin.sym} 520 -260 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 480 -200 440 -200 {lab=pbm}
C {lab_pin.sym} 440 -200 0 0 {name=l10 sig_type=std_logic lab=pbm}
N 520 -170 520 -140 {lab=pbm}
C {lab_pin.sym} 520 -140 0 1 {name=l11 sig_type=std_logic lab=pbm}
N 520 -200 560 -200 {lab=vdd}
C {lab_pin.sym} 560 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MP1 l=10u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N 720 -230 720 -260 {lab=vdd}
C {lab_pin.sym} 720 -260 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 680 -200 640 -200 {lab=pbm}
C {lab_pin.sym} 640 -200 0 0 {name=l14 sig_type=std_logic lab=pbm}
N 720 -170 720 -140 {lab=irG1}
C {lab_pin.sym} 720 -140 0 1 {name=l15 sig_type=std_logic lab=irG1}
N 720 -200 760 -200 {lab=vdd}
C {lab_pin.sym} 760 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP2 l=10u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N 920 -230 920 -260 {lab=vdd}
C {lab_pin.sym} 920 -260 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 880 -200 840 -200 {lab=pbm}
C {lab_pin.sym} 840 -200 0 0 {name=l18 sig_type=std_logic lab=pbm}
N 920 -170 920 -140 {lab=irG2}
C {lab_pin.sym} 920 -140 0 1 {name=l19 sig_type=std_logic lab=irG2}
N 920 -200 960 -200 {lab=vdd}
C {lab_pin.sym} 960 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MP3 l=10u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
N 1120 -230 1120 -260 {lab=vdd}
C {lab_pin.sym} 1120 -260 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 1080 -200 1040 -200 {lab=pbm}
C {lab_pin.sym} 1040 -200 0 0 {name=l22 sig_type=std_logic lab=pbm}
N 1120 -170 1120 -140 {lab=irGi}
C {lab_pin.sym} 1120 -140 0 1 {name=l23 sig_type=std_logic lab=irGi}
N 1120 -200 1160 -200 {lab=vdd}
C {lab_pin.sym} 1160 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MP4 l=10u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
N 1320 -230 1320 -260 {lab=vdd}
C {lab_pin.sym} 1320 -260 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 1280 -200 1240 -200 {lab=pbm}
C {lab_pin.sym} 1240 -200 0 0 {name=l26 sig_type=std_logic lab=pbm}
N 1320 -170 1320 -140 {lab=irGq}
C {lab_pin.sym} 1320 -140 0 1 {name=l27 sig_type=std_logic lab=irGq}
N 1320 -200 1360 -200 {lab=vdd}
C {lab_pin.sym} 1360 -200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {gm.sym} 200 200 0 0 {name=XGi}
N 120 140 80 140 {lab=vdd}
C {lab_pin.sym} 80 140 0 0 {name=l29 sig_type=std_logic lab=vdd}
N 120 160 80 160 {lab=vss}
C {lab_pin.sym} 80 160 0 0 {name=l30 sig_type=std_logic lab=vss}
N 120 200 80 200 {lab=in}
C {lab_pin.sym} 80 200 0 0 {name=l31 sig_type=std_logic lab=in}
N 120 220 80 220 {lab=vcm}
C {lab_pin.sym} 80 220 0 0 {name=l32 sig_type=std_logic lab=vcm}
N 120 240 80 240 {lab=irGi}
C {lab_pin.sym} 80 240 0 0 {name=l33 sig_type=std_logic lab=irGi}
N 280 200 320 200 {lab=out}
C {lab_pin.sym} 320 200 0 1 {name=l34 sig_type=std_logic lab=out}
N 280 220 320 220 {lab=vcm}
C {lab_pin.sym} 320 220 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {gm.sym} 600 200 0 0 {name=XGq}
N 520 140 480 140 {lab=vdd}
C {lab_pin.sym} 480 140 0 0 {name=l36 sig_type=std_logic lab=vdd}
N 520 160 480 160 {lab=vss}
C {lab_pin.sym} 480 160 0 0 {name=l37 sig_type=std_logic lab=vss}
N 520 200 480 200 {lab=vcm}
C {lab_pin.sym} 480 200 0 0 {name=l38 sig_type=std_logic lab=vcm}
N 520 220 480 220 {lab=out}
C {lab_pin.sym} 480 220 0 0 {name=l39 sig_type=std_logic lab=out}
N 520 240 480 240 {lab=irGq}
C {lab_pin.sym} 480 240 0 0 {name=l40 sig_type=std_logic lab=irGq}
N 680 200 720 200 {lab=out}
C {lab_pin.sym} 720 200 0 1 {name=l41 sig_type=std_logic lab=out}
N 680 220 720 220 {lab=vcm}
C {lab_pin.sym} 720 220 0 1 {name=l42 sig_type=std_logic lab=vcm}
C {gm.sym} 1000 200 0 0 {name=XG1}
N 920 140 880 140 {lab=vdd}
C {lab_pin.sym} 880 140 0 0 {name=l43 sig_type=std_logic lab=vdd}
N 920 160 880 160 {lab=vss}
C {lab_pin.sym} 880 160 0 0 {name=l44 sig_type=std_logic lab=vss}
N 920 200 880 200 {lab=out}
C {lab_pin.sym} 880 200 0 0 {name=l45 sig_type=std_logic lab=out}
N 920 220 880 220 {lab=vcm}
C {lab_pin.sym} 880 220 0 0 {name=l46 sig_type=std_logic lab=vcm}
N 920 240 880 240 {lab=irG1}
C {lab_pin.sym} 880 240 0 0 {name=l47 sig_type=std_logic lab=irG1}
N 1080 200 1120 200 {lab=v2}
C {lab_pin.sym} 1120 200 0 1 {name=l48 sig_type=std_logic lab=v2}
N 1080 220 1120 220 {lab=vcm}
C {lab_pin.sym} 1120 220 0 1 {name=l49 sig_type=std_logic lab=vcm}
C {gm.sym} 1400 200 0 0 {name=XG2}
N 1320 140 1280 140 {lab=vdd}
C {lab_pin.sym} 1280 140 0 0 {name=l50 sig_type=std_logic lab=vdd}
N 1320 160 1280 160 {lab=vss}
C {lab_pin.sym} 1280 160 0 0 {name=l51 sig_type=std_logic lab=vss}
N 1320 200 1280 200 {lab=vcm}
C {lab_pin.sym} 1280 200 0 0 {name=l52 sig_type=std_logic lab=vcm}
N 1320 220 1280 220 {lab=v2}
C {lab_pin.sym} 1280 220 0 0 {name=l53 sig_type=std_logic lab=v2}
N 1320 240 1280 240 {lab=irG2}
C {lab_pin.sym} 1280 240 0 0 {name=l54 sig_type=std_logic lab=irG2}
N 1480 200 1520 200 {lab=out}
C {lab_pin.sym} 1520 200 0 1 {name=l55 sig_type=std_logic lab=out}
N 1480 220 1520 220 {lab=vcm}
C {lab_pin.sym} 1520 220 0 1 {name=l56 sig_type=std_logic lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CM1 model=cap_cmim w=12e-6 l=12e-6 m=3 spiceprefix=X}
N 200 470 240 470 {lab=out}
C {lab_pin.sym} 240 470 0 1 {name=l57 sig_type=std_logic lab=out}
N 200 530 240 530 {lab=vss}
C {lab_pin.sym} 240 530 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CM2 model=cap_cmim w=12e-6 l=12e-6 m=8 spiceprefix=X}
N 500 470 540 470 {lab=v2}
C {lab_pin.sym} 540 470 0 1 {name=l59 sig_type=std_logic lab=v2}
N 500 530 540 530 {lab=vss}
C {lab_pin.sym} 540 530 0 1 {name=l60 sig_type=std_logic lab=vss}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p3 lab=in}
C {opin.sym} -400 160 0 0 {name=p4 lab=out}
C {ipin.sym} -400 200 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 240 0 0 {name=p6 lab=iref}
