v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sim_FDNC: floating FDNC of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.2, Figure 5, Z = s^2 C1 C2/(G1 G2 G3). Cells F1, F2 integrate V(a) - V(b) on x1 (C1, 16 units) and x1 on x2 (C2, one unit); F3 returns G3 V(x2) from a to b. Bias: iref mirrored (long devices, L = 10u: in weak inversion a 2u mirror copied 1.47:1 from its drain voltage) 1:1 to each cell.} 0 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MN0 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -230 120 -260 {lab=iref}
C {lab_pin.sym} 120 -260 0 1 {name=l1 sig_type=std_logic lab=iref}
N 80 -200 40 -200 {lab=iref}
C {lab_pin.sym} 40 -200 0 0 {name=l2 sig_type=std_logic lab=iref}
N 120 -170 120 -140 {lab=vss}
C {lab_pin.sym} 120 -140 0 1 {name=l3 sig_type=std_logic lab=vss}
N 120 -200 160 -200 {lab=vss}
C {lab_pin.sym} 160 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MN1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -230 320 -260 {lab=pb}
C {lab_pin.sym} 320 -260 0 1 {name=l5 sig_type=std_logic lab=pb}
N 280 -200 240 -200 {lab=iref}
C {lab_pin.sym} 240 -200 0 0 {name=l6 sig_type=std_logic lab=iref}
N 320 -170 320 -140 {lab=vss}
C {lab_pin.sym} 320 -140 0 1 {name=l7 sig_type=std_logic lab=vss}
N 320 -200 360 -200 {lab=vss}
C {lab_pin.sym} 360 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MP0 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -230 520 -260 {lab=vdd}
C {lab_pin.sym} 520 -260 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 480 -200 440 -200 {lab=pb}
C {lab_pin.sym} 440 -200 0 0 {name=l10 sig_type=std_logic lab=pb}
N 520 -170 520 -140 {lab=pb}
C {lab_pin.sym} 520 -140 0 1 {name=l11 sig_type=std_logic lab=pb}
N 520 -200 560 -200 {lab=vdd}
C {lab_pin.sym} 560 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MP1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -230 720 -260 {lab=vdd}
C {lab_pin.sym} 720 -260 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 680 -200 640 -200 {lab=pb}
C {lab_pin.sym} 640 -200 0 0 {name=l14 sig_type=std_logic lab=pb}
N 720 -170 720 -140 {lab=irF1}
C {lab_pin.sym} 720 -140 0 1 {name=l15 sig_type=std_logic lab=irF1}
N 720 -200 760 -200 {lab=vdd}
C {lab_pin.sym} 760 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP2 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -230 920 -260 {lab=vdd}
C {lab_pin.sym} 920 -260 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 880 -200 840 -200 {lab=pb}
C {lab_pin.sym} 840 -200 0 0 {name=l18 sig_type=std_logic lab=pb}
N 920 -170 920 -140 {lab=irF2}
C {lab_pin.sym} 920 -140 0 1 {name=l19 sig_type=std_logic lab=irF2}
N 920 -200 960 -200 {lab=vdd}
C {lab_pin.sym} 960 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MP3 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1120 -230 1120 -260 {lab=vdd}
C {lab_pin.sym} 1120 -260 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 1080 -200 1040 -200 {lab=pb}
C {lab_pin.sym} 1040 -200 0 0 {name=l22 sig_type=std_logic lab=pb}
N 1120 -170 1120 -140 {lab=irF3}
C {lab_pin.sym} 1120 -140 0 1 {name=l23 sig_type=std_logic lab=irF3}
N 1120 -200 1160 -200 {lab=vdd}
C {lab_pin.sym} 1160 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {gm.sym} 200 200 0 0 {name=XF1}
N 120 140 80 140 {lab=vdd}
C {lab_pin.sym} 80 140 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 120 160 80 160 {lab=vss}
C {lab_pin.sym} 80 160 0 0 {name=l26 sig_type=std_logic lab=vss}
N 120 200 80 200 {lab=a}
C {lab_pin.sym} 80 200 0 0 {name=l27 sig_type=std_logic lab=a}
N 120 220 80 220 {lab=b}
C {lab_pin.sym} 80 220 0 0 {name=l28 sig_type=std_logic lab=b}
N 120 240 80 240 {lab=irF1}
C {lab_pin.sym} 80 240 0 0 {name=l29 sig_type=std_logic lab=irF1}
N 280 200 320 200 {lab=x1}
C {lab_pin.sym} 320 200 0 1 {name=l30 sig_type=std_logic lab=x1}
N 280 220 320 220 {lab=vcm}
C {lab_pin.sym} 320 220 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {gm.sym} 600 200 0 0 {name=XF2}
N 520 140 480 140 {lab=vdd}
C {lab_pin.sym} 480 140 0 0 {name=l32 sig_type=std_logic lab=vdd}
N 520 160 480 160 {lab=vss}
C {lab_pin.sym} 480 160 0 0 {name=l33 sig_type=std_logic lab=vss}
N 520 200 480 200 {lab=x1}
C {lab_pin.sym} 480 200 0 0 {name=l34 sig_type=std_logic lab=x1}
N 520 220 480 220 {lab=vcm}
C {lab_pin.sym} 480 220 0 0 {name=l35 sig_type=std_logic lab=vcm}
N 520 240 480 240 {lab=irF2}
C {lab_pin.sym} 480 240 0 0 {name=l36 sig_type=std_logic lab=irF2}
N 680 200 720 200 {lab=x2}
C {lab_pin.sym} 720 200 0 1 {name=l37 sig_type=std_logic lab=x2}
N 680 220 720 220 {lab=vcm}
C {lab_pin.sym} 720 220 0 1 {name=l38 sig_type=std_logic lab=vcm}
C {gm.sym} 1000 200 0 0 {name=XF3}
N 920 140 880 140 {lab=vdd}
C {lab_pin.sym} 880 140 0 0 {name=l39 sig_type=std_logic lab=vdd}
N 920 160 880 160 {lab=vss}
C {lab_pin.sym} 880 160 0 0 {name=l40 sig_type=std_logic lab=vss}
N 920 200 880 200 {lab=x2}
C {lab_pin.sym} 880 200 0 0 {name=l41 sig_type=std_logic lab=x2}
N 920 220 880 220 {lab=vcm}
C {lab_pin.sym} 880 220 0 0 {name=l42 sig_type=std_logic lab=vcm}
N 920 240 880 240 {lab=irF3}
C {lab_pin.sym} 880 240 0 0 {name=l43 sig_type=std_logic lab=irF3}
N 1080 200 1120 200 {lab=b}
C {lab_pin.sym} 1120 200 0 1 {name=l44 sig_type=std_logic lab=b}
N 1080 220 1120 220 {lab=a}
C {lab_pin.sym} 1120 220 0 1 {name=l45 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CM1 model=cap_cmim w=22e-6 l=22e-6 m=16 spiceprefix=X}
N 200 470 240 470 {lab=x1}
C {lab_pin.sym} 240 470 0 1 {name=l46 sig_type=std_logic lab=x1}
N 200 530 240 530 {lab=vss}
C {lab_pin.sym} 240 530 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CM2 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
N 500 470 540 470 {lab=x2}
C {lab_pin.sym} 540 470 0 1 {name=l48 sig_type=std_logic lab=x2}
N 500 530 540 530 {lab=vss}
C {lab_pin.sym} 540 530 0 1 {name=l49 sig_type=std_logic lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=a}
C {iopin.sym} -400 120 0 0 {name=p4 lab=b}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=iref}
