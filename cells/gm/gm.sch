v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm: four-transistor class-AB transconductor (M1-M4) with transistor bias from iref, replica MR1, output mirrors M5-M8} 0 -160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MB0 l=2u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -30 120 -60 {lab=iref}
C {lab_pin.sym} 120 -60 1 0 {name=l1 sig_type=std_logic lab=iref}
N 80 0 40 0 {lab=iref}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=iref}
N 120 30 120 60 {lab=vss}
C {lab_pin.sym} 120 60 3 0 {name=l3 sig_type=std_logic lab=vss}
N 120 0 160 0 {lab=vss}
C {lab_pin.sym} 160 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MB1 l=2u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 -30 380 -60 {lab=rb}
C {lab_pin.sym} 380 -60 1 0 {name=l5 sig_type=std_logic lab=rb}
N 340 0 300 0 {lab=iref}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=iref}
N 380 30 380 60 {lab=vss}
C {lab_pin.sym} 380 60 3 0 {name=l7 sig_type=std_logic lab=vss}
N 380 0 420 0 {lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MB4 l=2u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 -30 640 -60 {lab=b}
C {lab_pin.sym} 640 -60 1 0 {name=l9 sig_type=std_logic lab=b}
N 600 0 560 0 {lab=iref}
C {lab_pin.sym} 560 0 0 0 {name=l10 sig_type=std_logic lab=iref}
N 640 30 640 60 {lab=vss}
C {lab_pin.sym} 640 60 3 0 {name=l11 sig_type=std_logic lab=vss}
N 640 0 680 0 {lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MR1 l=0.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 -30 900 -60 {lab=pb}
C {lab_pin.sym} 900 -60 1 0 {name=l13 sig_type=std_logic lab=pb}
N 860 0 820 0 {lab=pb}
C {lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=pb}
N 900 30 900 60 {lab=rb}
C {lab_pin.sym} 900 60 3 0 {name=l15 sig_type=std_logic lab=rb}
N 900 0 940 0 {lab=vss}
C {lab_pin.sym} 940 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=MB2 l=2u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 30 1160 60 {lab=pb}
C {lab_pin.sym} 1160 60 3 0 {name=l17 sig_type=std_logic lab=pb}
N 1120 0 1080 0 {lab=pb}
C {lab_pin.sym} 1080 0 0 0 {name=l18 sig_type=std_logic lab=pb}
N 1160 -30 1160 -60 {lab=vdd}
C {lab_pin.sym} 1160 -60 1 0 {name=l19 sig_type=std_logic lab=vdd}
N 1160 0 1200 0 {lab=vdd}
C {lab_pin.sym} 1200 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MB3 l=2u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 30 1420 60 {lab=a}
C {lab_pin.sym} 1420 60 3 0 {name=l21 sig_type=std_logic lab=a}
N 1380 0 1340 0 {lab=pb}
C {lab_pin.sym} 1340 0 0 0 {name=l22 sig_type=std_logic lab=pb}
N 1420 -30 1420 -60 {lab=vdd}
C {lab_pin.sym} 1420 -60 1 0 {name=l23 sig_type=std_logic lab=vdd}
N 1420 0 1460 0 {lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=M1A l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 190 120 160 {lab=a}
C {lab_pin.sym} 120 160 1 0 {name=l25 sig_type=std_logic lab=a}
N 80 220 40 220 {lab=a}
C {lab_pin.sym} 40 220 0 0 {name=l26 sig_type=std_logic lab=a}
N 120 250 120 280 {lab=inp}
C {lab_pin.sym} 120 280 3 0 {name=l27 sig_type=std_logic lab=inp}
N 120 220 160 220 {lab=vss}
C {lab_pin.sym} 160 220 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 220 0 0 {name=M1B l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 190 380 160 {lab=a}
C {lab_pin.sym} 380 160 1 0 {name=l29 sig_type=std_logic lab=a}
N 340 220 300 220 {lab=a}
C {lab_pin.sym} 300 220 0 0 {name=l30 sig_type=std_logic lab=a}
N 380 250 380 280 {lab=inp}
C {lab_pin.sym} 380 280 3 0 {name=l31 sig_type=std_logic lab=inp}
N 380 220 420 220 {lab=vss}
C {lab_pin.sym} 420 220 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 220 0 0 {name=M3A l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 190 640 160 {lab=d3}
C {lab_pin.sym} 640 160 1 0 {name=l33 sig_type=std_logic lab=d3}
N 600 220 560 220 {lab=a}
C {lab_pin.sym} 560 220 0 0 {name=l34 sig_type=std_logic lab=a}
N 640 250 640 280 {lab=inn}
C {lab_pin.sym} 640 280 3 0 {name=l35 sig_type=std_logic lab=inn}
N 640 220 680 220 {lab=vss}
C {lab_pin.sym} 680 220 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 220 0 0 {name=M3B l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 190 900 160 {lab=d3}
C {lab_pin.sym} 900 160 1 0 {name=l37 sig_type=std_logic lab=d3}
N 860 220 820 220 {lab=a}
C {lab_pin.sym} 820 220 0 0 {name=l38 sig_type=std_logic lab=a}
N 900 250 900 280 {lab=inn}
C {lab_pin.sym} 900 280 3 0 {name=l39 sig_type=std_logic lab=inn}
N 900 220 940 220 {lab=vss}
C {lab_pin.sym} 940 220 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 220 0 0 {name=M2A l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 250 1160 280 {lab=b}
C {lab_pin.sym} 1160 280 3 0 {name=l41 sig_type=std_logic lab=b}
N 1120 220 1080 220 {lab=b}
C {lab_pin.sym} 1080 220 0 0 {name=l42 sig_type=std_logic lab=b}
N 1160 190 1160 160 {lab=inp}
C {lab_pin.sym} 1160 160 1 0 {name=l43 sig_type=std_logic lab=inp}
N 1160 220 1200 220 {lab=inp}
C {lab_pin.sym} 1200 220 0 1 {name=l44 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 220 0 0 {name=M2B l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 250 1420 280 {lab=b}
C {lab_pin.sym} 1420 280 3 0 {name=l45 sig_type=std_logic lab=b}
N 1380 220 1340 220 {lab=b}
C {lab_pin.sym} 1340 220 0 0 {name=l46 sig_type=std_logic lab=b}
N 1420 190 1420 160 {lab=inp}
C {lab_pin.sym} 1420 160 1 0 {name=l47 sig_type=std_logic lab=inp}
N 1420 220 1460 220 {lab=inp}
C {lab_pin.sym} 1460 220 0 1 {name=l48 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 440 0 0 {name=M4A l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 470 120 500 {lab=d4}
C {lab_pin.sym} 120 500 3 0 {name=l49 sig_type=std_logic lab=d4}
N 80 440 40 440 {lab=b}
C {lab_pin.sym} 40 440 0 0 {name=l50 sig_type=std_logic lab=b}
N 120 410 120 380 {lab=inn}
C {lab_pin.sym} 120 380 1 0 {name=l51 sig_type=std_logic lab=inn}
N 120 440 160 440 {lab=inn}
C {lab_pin.sym} 160 440 0 1 {name=l52 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 440 0 0 {name=M4B l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 470 380 500 {lab=d4}
C {lab_pin.sym} 380 500 3 0 {name=l53 sig_type=std_logic lab=d4}
N 340 440 300 440 {lab=b}
C {lab_pin.sym} 300 440 0 0 {name=l54 sig_type=std_logic lab=b}
N 380 410 380 380 {lab=inn}
C {lab_pin.sym} 380 380 1 0 {name=l55 sig_type=std_logic lab=inn}
N 380 440 420 440 {lab=inn}
C {lab_pin.sym} 420 440 0 1 {name=l56 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 440 0 0 {name=M5A l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 470 640 500 {lab=d3}
C {lab_pin.sym} 640 500 3 0 {name=l57 sig_type=std_logic lab=d3}
N 600 440 560 440 {lab=d3}
C {lab_pin.sym} 560 440 0 0 {name=l58 sig_type=std_logic lab=d3}
N 640 410 640 380 {lab=vdd}
C {lab_pin.sym} 640 380 1 0 {name=l59 sig_type=std_logic lab=vdd}
N 640 440 680 440 {lab=vdd}
C {lab_pin.sym} 680 440 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 440 0 0 {name=M5B l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 470 900 500 {lab=d3}
C {lab_pin.sym} 900 500 3 0 {name=l61 sig_type=std_logic lab=d3}
N 860 440 820 440 {lab=d3}
C {lab_pin.sym} 820 440 0 0 {name=l62 sig_type=std_logic lab=d3}
N 900 410 900 380 {lab=vdd}
C {lab_pin.sym} 900 380 1 0 {name=l63 sig_type=std_logic lab=vdd}
N 900 440 940 440 {lab=vdd}
C {lab_pin.sym} 940 440 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 440 0 0 {name=M6A l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 470 1160 500 {lab=out}
C {lab_pin.sym} 1160 500 3 0 {name=l65 sig_type=std_logic lab=out}
N 1120 440 1080 440 {lab=d3}
C {lab_pin.sym} 1080 440 0 0 {name=l66 sig_type=std_logic lab=d3}
N 1160 410 1160 380 {lab=vdd}
C {lab_pin.sym} 1160 380 1 0 {name=l67 sig_type=std_logic lab=vdd}
N 1160 440 1200 440 {lab=vdd}
C {lab_pin.sym} 1200 440 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 440 0 0 {name=M6B l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 470 1420 500 {lab=out}
C {lab_pin.sym} 1420 500 3 0 {name=l69 sig_type=std_logic lab=out}
N 1380 440 1340 440 {lab=d3}
C {lab_pin.sym} 1340 440 0 0 {name=l70 sig_type=std_logic lab=d3}
N 1420 410 1420 380 {lab=vdd}
C {lab_pin.sym} 1420 380 1 0 {name=l71 sig_type=std_logic lab=vdd}
N 1420 440 1460 440 {lab=vdd}
C {lab_pin.sym} 1460 440 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 660 0 0 {name=M7A l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 630 120 600 {lab=d4}
C {lab_pin.sym} 120 600 1 0 {name=l73 sig_type=std_logic lab=d4}
N 80 660 40 660 {lab=d4}
C {lab_pin.sym} 40 660 0 0 {name=l74 sig_type=std_logic lab=d4}
N 120 690 120 720 {lab=vss}
C {lab_pin.sym} 120 720 3 0 {name=l75 sig_type=std_logic lab=vss}
N 120 660 160 660 {lab=vss}
C {lab_pin.sym} 160 660 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 660 0 0 {name=M7B l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 630 380 600 {lab=d4}
C {lab_pin.sym} 380 600 1 0 {name=l77 sig_type=std_logic lab=d4}
N 340 660 300 660 {lab=d4}
C {lab_pin.sym} 300 660 0 0 {name=l78 sig_type=std_logic lab=d4}
N 380 690 380 720 {lab=vss}
C {lab_pin.sym} 380 720 3 0 {name=l79 sig_type=std_logic lab=vss}
N 380 660 420 660 {lab=vss}
C {lab_pin.sym} 420 660 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 660 0 0 {name=M8A l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 630 640 600 {lab=out}
C {lab_pin.sym} 640 600 1 0 {name=l81 sig_type=std_logic lab=out}
N 600 660 560 660 {lab=d4}
C {lab_pin.sym} 560 660 0 0 {name=l82 sig_type=std_logic lab=d4}
N 640 690 640 720 {lab=vss}
C {lab_pin.sym} 640 720 3 0 {name=l83 sig_type=std_logic lab=vss}
N 640 660 680 660 {lab=vss}
C {lab_pin.sym} 680 660 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 660 0 0 {name=M8B l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 630 900 600 {lab=out}
C {lab_pin.sym} 900 600 1 0 {name=l85 sig_type=std_logic lab=out}
N 860 660 820 660 {lab=d4}
C {lab_pin.sym} 820 660 0 0 {name=l86 sig_type=std_logic lab=d4}
N 900 690 900 720 {lab=vss}
C {lab_pin.sym} 900 720 3 0 {name=l87 sig_type=std_logic lab=vss}
N 900 660 940 660 {lab=vss}
C {lab_pin.sym} 940 660 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 660 0 0 {name=MDN1A l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 630 1160 600 {lab=vss}
C {lab_pin.sym} 1160 600 1 0 {name=l89 sig_type=std_logic lab=vss}
N 1120 660 1080 660 {lab=vdd}
C {lab_pin.sym} 1080 660 0 0 {name=l90 sig_type=std_logic lab=vdd}
N 1160 690 1160 720 {lab=vss}
C {lab_pin.sym} 1160 720 3 0 {name=l91 sig_type=std_logic lab=vss}
N 1160 660 1200 660 {lab=vss}
C {lab_pin.sym} 1200 660 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=MDN1B l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 630 1420 600 {lab=vss}
C {lab_pin.sym} 1420 600 1 0 {name=l93 sig_type=std_logic lab=vss}
N 1380 660 1340 660 {lab=vdd}
C {lab_pin.sym} 1340 660 0 0 {name=l94 sig_type=std_logic lab=vdd}
N 1420 690 1420 720 {lab=vss}
C {lab_pin.sym} 1420 720 3 0 {name=l95 sig_type=std_logic lab=vss}
N 1420 660 1460 660 {lab=vss}
C {lab_pin.sym} 1460 660 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 880 0 0 {name=MDP2A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 910 120 940 {lab=vdd}
C {lab_pin.sym} 120 940 3 0 {name=l97 sig_type=std_logic lab=vdd}
N 80 880 40 880 {lab=vss}
C {lab_pin.sym} 40 880 0 0 {name=l98 sig_type=std_logic lab=vss}
N 120 850 120 820 {lab=vdd}
C {lab_pin.sym} 120 820 1 0 {name=l99 sig_type=std_logic lab=vdd}
N 120 880 160 880 {lab=vdd}
C {lab_pin.sym} 160 880 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 880 0 0 {name=MDP2B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 910 380 940 {lab=vdd}
C {lab_pin.sym} 380 940 3 0 {name=l101 sig_type=std_logic lab=vdd}
N 340 880 300 880 {lab=vss}
C {lab_pin.sym} 300 880 0 0 {name=l102 sig_type=std_logic lab=vss}
N 380 850 380 820 {lab=vdd}
C {lab_pin.sym} 380 820 1 0 {name=l103 sig_type=std_logic lab=vdd}
N 380 880 420 880 {lab=vdd}
C {lab_pin.sym} 420 880 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 880 0 0 {name=MDP5A l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 910 640 940 {lab=vdd}
C {lab_pin.sym} 640 940 3 0 {name=l105 sig_type=std_logic lab=vdd}
N 600 880 560 880 {lab=vss}
C {lab_pin.sym} 560 880 0 0 {name=l106 sig_type=std_logic lab=vss}
N 640 850 640 820 {lab=vdd}
C {lab_pin.sym} 640 820 1 0 {name=l107 sig_type=std_logic lab=vdd}
N 640 880 680 880 {lab=vdd}
C {lab_pin.sym} 680 880 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 880 0 0 {name=MDP5B l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 910 900 940 {lab=vdd}
C {lab_pin.sym} 900 940 3 0 {name=l109 sig_type=std_logic lab=vdd}
N 860 880 820 880 {lab=vss}
C {lab_pin.sym} 820 880 0 0 {name=l110 sig_type=std_logic lab=vss}
N 900 850 900 820 {lab=vdd}
C {lab_pin.sym} 900 820 1 0 {name=l111 sig_type=std_logic lab=vdd}
N 900 880 940 880 {lab=vdd}
C {lab_pin.sym} 940 880 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 880 0 0 {name=MDN7A l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 850 1160 820 {lab=vss}
C {lab_pin.sym} 1160 820 1 0 {name=l113 sig_type=std_logic lab=vss}
N 1120 880 1080 880 {lab=vdd}
C {lab_pin.sym} 1080 880 0 0 {name=l114 sig_type=std_logic lab=vdd}
N 1160 910 1160 940 {lab=vss}
C {lab_pin.sym} 1160 940 3 0 {name=l115 sig_type=std_logic lab=vss}
N 1160 880 1200 880 {lab=vss}
C {lab_pin.sym} 1200 880 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 880 0 0 {name=MDN7B l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 850 1420 820 {lab=vss}
C {lab_pin.sym} 1420 820 1 0 {name=l117 sig_type=std_logic lab=vss}
N 1380 880 1340 880 {lab=vdd}
C {lab_pin.sym} 1340 880 0 0 {name=l118 sig_type=std_logic lab=vdd}
N 1420 910 1420 940 {lab=vss}
C {lab_pin.sym} 1420 940 3 0 {name=l119 sig_type=std_logic lab=vss}
N 1420 880 1460 880 {lab=vss}
C {lab_pin.sym} 1460 880 0 1 {name=l120 sig_type=std_logic lab=vss}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 120 0 0 {name=p4 lab=inn}
C {opin.sym} -200 160 0 0 {name=p5 lab=out}
C {ipin.sym} -200 200 0 0 {name=p6 lab=iref}
