v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm: balanced class-AB transconductor, I(outp) = -I(outn) = G (V(inp) - V(inn)). Two four-transistor cores (M1-M4) share the source node x; their gates are quasi-floating (MIM dividers CC/CP from the inputs, DC through pseudo-resistors MPR biased by replicas MQ); cascoded output mirrors M5-M8, MC6, MC8; bias from iref through a cascoded reference (MBC0 on MB0, MBC1 on MB1: the first copy sits at a drain voltage set from the reference, not from VDD).} 0 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MB0 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -30 120 -60 {lab=nref}
C {lab_pin.sym} 120 -60 1 0 {name=l1 sig_type=std_logic lab=nref}
N 80 0 40 0 {lab=nref}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=nref}
N 120 30 120 60 {lab=vss}
C {lab_pin.sym} 120 60 3 0 {name=l3 sig_type=std_logic lab=vss}
N 120 0 160 0 {lab=vss}
C {lab_pin.sym} 160 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -220 0 0 {name=MBC0 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -250 120 -280 {lab=iref}
C {lab_pin.sym} 120 -280 1 0 {name=l313 sig_type=std_logic lab=iref}
N 80 -220 40 -220 {lab=iref}
C {lab_pin.sym} 40 -220 0 0 {name=l314 sig_type=std_logic lab=iref}
N 120 -190 120 -160 {lab=nref}
C {lab_pin.sym} 120 -160 3 0 {name=l315 sig_type=std_logic lab=nref}
N 120 -220 160 -220 {lab=vss}
C {lab_pin.sym} 160 -220 0 1 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MB1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 -30 380 -60 {lab=rb}
C {lab_pin.sym} 380 -60 1 0 {name=l5 sig_type=std_logic lab=rb}
N 340 0 300 0 {lab=nref}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=nref}
N 380 30 380 60 {lab=vss}
C {lab_pin.sym} 380 60 3 0 {name=l7 sig_type=std_logic lab=vss}
N 380 0 420 0 {lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MBC1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 -30 640 -60 {lab=pb}
C {lab_pin.sym} 640 -60 1 0 {name=l9 sig_type=std_logic lab=pb}
N 600 0 560 0 {lab=iref}
C {lab_pin.sym} 560 0 0 0 {name=l10 sig_type=std_logic lab=iref}
N 640 30 640 60 {lab=rb}
C {lab_pin.sym} 640 60 3 0 {name=l11 sig_type=std_logic lab=rb}
N 640 0 680 0 {lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MB2 l=2u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 30 900 60 {lab=pb}
C {lab_pin.sym} 900 60 3 0 {name=l13 sig_type=std_logic lab=pb}
N 860 0 820 0 {lab=pb}
C {lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=pb}
N 900 -30 900 -60 {lab=vdd}
C {lab_pin.sym} 900 -60 1 0 {name=l15 sig_type=std_logic lab=vdd}
N 900 0 940 0 {lab=vdd}
C {lab_pin.sym} 940 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=MCB1 l=2u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 30 1160 60 {lab=vcn}
C {lab_pin.sym} 1160 60 3 0 {name=l17 sig_type=std_logic lab=vcn}
N 1120 0 1080 0 {lab=pb}
C {lab_pin.sym} 1080 0 0 0 {name=l18 sig_type=std_logic lab=pb}
N 1160 -30 1160 -60 {lab=vdd}
C {lab_pin.sym} 1160 -60 1 0 {name=l19 sig_type=std_logic lab=vdd}
N 1160 0 1200 0 {lab=vdd}
C {lab_pin.sym} 1200 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MCB2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -30 1420 -60 {lab=vcn}
C {lab_pin.sym} 1420 -60 1 0 {name=l21 sig_type=std_logic lab=vcn}
N 1380 0 1340 0 {lab=vcn}
C {lab_pin.sym} 1340 0 0 0 {name=l22 sig_type=std_logic lab=vcn}
N 1420 30 1420 60 {lab=cn}
C {lab_pin.sym} 1420 60 3 0 {name=l23 sig_type=std_logic lab=cn}
N 1420 0 1460 0 {lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MCB3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 190 120 160 {lab=cn}
C {lab_pin.sym} 120 160 1 0 {name=l25 sig_type=std_logic lab=cn}
N 80 220 40 220 {lab=cn}
C {lab_pin.sym} 40 220 0 0 {name=l26 sig_type=std_logic lab=cn}
N 120 250 120 280 {lab=vss}
C {lab_pin.sym} 120 280 3 0 {name=l27 sig_type=std_logic lab=vss}
N 120 220 160 220 {lab=vss}
C {lab_pin.sym} 160 220 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 220 0 0 {name=MCB4 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 190 380 160 {lab=vcp}
C {lab_pin.sym} 380 160 1 0 {name=l29 sig_type=std_logic lab=vcp}
N 340 220 300 220 {lab=nref}
C {lab_pin.sym} 300 220 0 0 {name=l30 sig_type=std_logic lab=nref}
N 380 250 380 280 {lab=vss}
C {lab_pin.sym} 380 280 3 0 {name=l31 sig_type=std_logic lab=vss}
N 380 220 420 220 {lab=vss}
C {lab_pin.sym} 420 220 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 220 0 0 {name=MCB5 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 250 640 280 {lab=vcp}
C {lab_pin.sym} 640 280 3 0 {name=l33 sig_type=std_logic lab=vcp}
N 600 220 560 220 {lab=vcp}
C {lab_pin.sym} 560 220 0 0 {name=l34 sig_type=std_logic lab=vcp}
N 640 190 640 160 {lab=cp}
C {lab_pin.sym} 640 160 1 0 {name=l35 sig_type=std_logic lab=cp}
N 640 220 680 220 {lab=vdd}
C {lab_pin.sym} 680 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 220 0 0 {name=MCB6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 250 900 280 {lab=cp}
C {lab_pin.sym} 900 280 3 0 {name=l37 sig_type=std_logic lab=cp}
N 860 220 820 220 {lab=cp}
C {lab_pin.sym} 820 220 0 0 {name=l38 sig_type=std_logic lab=cp}
N 900 190 900 160 {lab=vdd}
C {lab_pin.sym} 900 160 1 0 {name=l39 sig_type=std_logic lab=vdd}
N 900 220 940 220 {lab=vdd}
C {lab_pin.sym} 940 220 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 220 0 0 {name=MB3P l=2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 250 1160 280 {lab=ap}
C {lab_pin.sym} 1160 280 3 0 {name=l41 sig_type=std_logic lab=ap}
N 1120 220 1080 220 {lab=pb}
C {lab_pin.sym} 1080 220 0 0 {name=l42 sig_type=std_logic lab=pb}
N 1160 190 1160 160 {lab=vdd}
C {lab_pin.sym} 1160 160 1 0 {name=l43 sig_type=std_logic lab=vdd}
N 1160 220 1200 220 {lab=vdd}
C {lab_pin.sym} 1200 220 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 220 0 0 {name=MB4P l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 190 1420 160 {lab=bp}
C {lab_pin.sym} 1420 160 1 0 {name=l45 sig_type=std_logic lab=bp}
N 1380 220 1340 220 {lab=nref}
C {lab_pin.sym} 1340 220 0 0 {name=l46 sig_type=std_logic lab=nref}
N 1420 250 1420 280 {lab=vss}
C {lab_pin.sym} 1420 280 3 0 {name=l47 sig_type=std_logic lab=vss}
N 1420 220 1460 220 {lab=vss}
C {lab_pin.sym} 1460 220 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=M1PA l=0.8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 410 120 380 {lab=ap}
C {lab_pin.sym} 120 380 1 0 {name=l49 sig_type=std_logic lab=ap}
N 80 440 40 440 {lab=ap}
C {lab_pin.sym} 40 440 0 0 {name=l50 sig_type=std_logic lab=ap}
N 120 470 120 500 {lab=inp}
C {lab_pin.sym} 120 500 3 0 {name=l51 sig_type=std_logic lab=inp}
N 120 440 160 440 {lab=vss}
C {lab_pin.sym} 160 440 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 440 0 0 {name=M2PA l=0.8u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 470 380 500 {lab=bp}
C {lab_pin.sym} 380 500 3 0 {name=l53 sig_type=std_logic lab=bp}
N 340 440 300 440 {lab=bp}
C {lab_pin.sym} 300 440 0 0 {name=l54 sig_type=std_logic lab=bp}
N 380 410 380 380 {lab=inp}
C {lab_pin.sym} 380 380 1 0 {name=l55 sig_type=std_logic lab=inp}
N 380 440 420 440 {lab=inp}
C {lab_pin.sym} 420 440 0 1 {name=l56 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 440 0 0 {name=M1PB l=0.8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 410 640 380 {lab=ap}
C {lab_pin.sym} 640 380 1 0 {name=l57 sig_type=std_logic lab=ap}
N 600 440 560 440 {lab=ap}
C {lab_pin.sym} 560 440 0 0 {name=l58 sig_type=std_logic lab=ap}
N 640 470 640 500 {lab=inp}
C {lab_pin.sym} 640 500 3 0 {name=l59 sig_type=std_logic lab=inp}
N 640 440 680 440 {lab=vss}
C {lab_pin.sym} 680 440 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 440 0 0 {name=M2PB l=0.8u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 470 900 500 {lab=bp}
C {lab_pin.sym} 900 500 3 0 {name=l61 sig_type=std_logic lab=bp}
N 860 440 820 440 {lab=bp}
C {lab_pin.sym} 820 440 0 0 {name=l62 sig_type=std_logic lab=bp}
N 900 410 900 380 {lab=inp}
C {lab_pin.sym} 900 380 1 0 {name=l63 sig_type=std_logic lab=inp}
N 900 440 940 440 {lab=inp}
C {lab_pin.sym} 940 440 0 1 {name=l64 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 440 0 0 {name=M3PA l=0.8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 410 1160 380 {lab=d3p}
C {lab_pin.sym} 1160 380 1 0 {name=l65 sig_type=std_logic lab=d3p}
N 1120 440 1080 440 {lab=g3p}
C {lab_pin.sym} 1080 440 0 0 {name=l66 sig_type=std_logic lab=g3p}
N 1160 470 1160 500 {lab=x}
C {lab_pin.sym} 1160 500 3 0 {name=l67 sig_type=std_logic lab=x}
N 1160 440 1200 440 {lab=vss}
C {lab_pin.sym} 1200 440 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 440 0 0 {name=M4PA l=0.8u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 470 1420 500 {lab=d4p}
C {lab_pin.sym} 1420 500 3 0 {name=l69 sig_type=std_logic lab=d4p}
N 1380 440 1340 440 {lab=g4p}
C {lab_pin.sym} 1340 440 0 0 {name=l70 sig_type=std_logic lab=g4p}
N 1420 410 1420 380 {lab=x}
C {lab_pin.sym} 1420 380 1 0 {name=l71 sig_type=std_logic lab=x}
N 1420 440 1460 440 {lab=x}
C {lab_pin.sym} 1460 440 0 1 {name=l72 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 660 0 0 {name=M5PA l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 690 120 720 {lab=d3p}
C {lab_pin.sym} 120 720 3 0 {name=l73 sig_type=std_logic lab=d3p}
N 80 660 40 660 {lab=d3p}
C {lab_pin.sym} 40 660 0 0 {name=l74 sig_type=std_logic lab=d3p}
N 120 630 120 600 {lab=vdd}
C {lab_pin.sym} 120 600 1 0 {name=l75 sig_type=std_logic lab=vdd}
N 120 660 160 660 {lab=vdd}
C {lab_pin.sym} 160 660 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 660 0 0 {name=M6PA l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 690 380 720 {lab=c6p}
C {lab_pin.sym} 380 720 3 0 {name=l77 sig_type=std_logic lab=c6p}
N 340 660 300 660 {lab=d3p}
C {lab_pin.sym} 300 660 0 0 {name=l78 sig_type=std_logic lab=d3p}
N 380 630 380 600 {lab=vdd}
C {lab_pin.sym} 380 600 1 0 {name=l79 sig_type=std_logic lab=vdd}
N 380 660 420 660 {lab=vdd}
C {lab_pin.sym} 420 660 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 660 0 0 {name=MC6PA l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 690 640 720 {lab=outp}
C {lab_pin.sym} 640 720 3 0 {name=l81 sig_type=std_logic lab=outp}
N 600 660 560 660 {lab=vcp}
C {lab_pin.sym} 560 660 0 0 {name=l82 sig_type=std_logic lab=vcp}
N 640 630 640 600 {lab=c6p}
C {lab_pin.sym} 640 600 1 0 {name=l83 sig_type=std_logic lab=c6p}
N 640 660 680 660 {lab=vdd}
C {lab_pin.sym} 680 660 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 660 0 0 {name=M7PA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 630 900 600 {lab=d4p}
C {lab_pin.sym} 900 600 1 0 {name=l85 sig_type=std_logic lab=d4p}
N 860 660 820 660 {lab=d4p}
C {lab_pin.sym} 820 660 0 0 {name=l86 sig_type=std_logic lab=d4p}
N 900 690 900 720 {lab=vss}
C {lab_pin.sym} 900 720 3 0 {name=l87 sig_type=std_logic lab=vss}
N 900 660 940 660 {lab=vss}
C {lab_pin.sym} 940 660 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 660 0 0 {name=M8PA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 630 1160 600 {lab=c8p}
C {lab_pin.sym} 1160 600 1 0 {name=l89 sig_type=std_logic lab=c8p}
N 1120 660 1080 660 {lab=d4p}
C {lab_pin.sym} 1080 660 0 0 {name=l90 sig_type=std_logic lab=d4p}
N 1160 690 1160 720 {lab=vss}
C {lab_pin.sym} 1160 720 3 0 {name=l91 sig_type=std_logic lab=vss}
N 1160 660 1200 660 {lab=vss}
C {lab_pin.sym} 1200 660 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=MC8PA l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 630 1420 600 {lab=outp}
C {lab_pin.sym} 1420 600 1 0 {name=l93 sig_type=std_logic lab=outp}
N 1380 660 1340 660 {lab=vcn}
C {lab_pin.sym} 1340 660 0 0 {name=l94 sig_type=std_logic lab=vcn}
N 1420 690 1420 720 {lab=c8p}
C {lab_pin.sym} 1420 720 3 0 {name=l95 sig_type=std_logic lab=c8p}
N 1420 660 1460 660 {lab=vss}
C {lab_pin.sym} 1460 660 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=M3PB l=0.8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 850 120 820 {lab=d3p}
C {lab_pin.sym} 120 820 1 0 {name=l97 sig_type=std_logic lab=d3p}
N 80 880 40 880 {lab=g3p}
C {lab_pin.sym} 40 880 0 0 {name=l98 sig_type=std_logic lab=g3p}
N 120 910 120 940 {lab=x}
C {lab_pin.sym} 120 940 3 0 {name=l99 sig_type=std_logic lab=x}
N 120 880 160 880 {lab=vss}
C {lab_pin.sym} 160 880 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 880 0 0 {name=M4PB l=0.8u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 910 380 940 {lab=d4p}
C {lab_pin.sym} 380 940 3 0 {name=l101 sig_type=std_logic lab=d4p}
N 340 880 300 880 {lab=g4p}
C {lab_pin.sym} 300 880 0 0 {name=l102 sig_type=std_logic lab=g4p}
N 380 850 380 820 {lab=x}
C {lab_pin.sym} 380 820 1 0 {name=l103 sig_type=std_logic lab=x}
N 380 880 420 880 {lab=x}
C {lab_pin.sym} 420 880 0 1 {name=l104 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 880 0 0 {name=M5PB l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 910 640 940 {lab=d3p}
C {lab_pin.sym} 640 940 3 0 {name=l105 sig_type=std_logic lab=d3p}
N 600 880 560 880 {lab=d3p}
C {lab_pin.sym} 560 880 0 0 {name=l106 sig_type=std_logic lab=d3p}
N 640 850 640 820 {lab=vdd}
C {lab_pin.sym} 640 820 1 0 {name=l107 sig_type=std_logic lab=vdd}
N 640 880 680 880 {lab=vdd}
C {lab_pin.sym} 680 880 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 880 0 0 {name=M6PB l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 910 900 940 {lab=c6p}
C {lab_pin.sym} 900 940 3 0 {name=l109 sig_type=std_logic lab=c6p}
N 860 880 820 880 {lab=d3p}
C {lab_pin.sym} 820 880 0 0 {name=l110 sig_type=std_logic lab=d3p}
N 900 850 900 820 {lab=vdd}
C {lab_pin.sym} 900 820 1 0 {name=l111 sig_type=std_logic lab=vdd}
N 900 880 940 880 {lab=vdd}
C {lab_pin.sym} 940 880 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 880 0 0 {name=MC6PB l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 910 1160 940 {lab=outp}
C {lab_pin.sym} 1160 940 3 0 {name=l113 sig_type=std_logic lab=outp}
N 1120 880 1080 880 {lab=vcp}
C {lab_pin.sym} 1080 880 0 0 {name=l114 sig_type=std_logic lab=vcp}
N 1160 850 1160 820 {lab=c6p}
C {lab_pin.sym} 1160 820 1 0 {name=l115 sig_type=std_logic lab=c6p}
N 1160 880 1200 880 {lab=vdd}
C {lab_pin.sym} 1200 880 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 880 0 0 {name=M7PB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 850 1420 820 {lab=d4p}
C {lab_pin.sym} 1420 820 1 0 {name=l117 sig_type=std_logic lab=d4p}
N 1380 880 1340 880 {lab=d4p}
C {lab_pin.sym} 1340 880 0 0 {name=l118 sig_type=std_logic lab=d4p}
N 1420 910 1420 940 {lab=vss}
C {lab_pin.sym} 1420 940 3 0 {name=l119 sig_type=std_logic lab=vss}
N 1420 880 1460 880 {lab=vss}
C {lab_pin.sym} 1460 880 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 0 0 {name=M8PB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 1070 120 1040 {lab=c8p}
C {lab_pin.sym} 120 1040 1 0 {name=l121 sig_type=std_logic lab=c8p}
N 80 1100 40 1100 {lab=d4p}
C {lab_pin.sym} 40 1100 0 0 {name=l122 sig_type=std_logic lab=d4p}
N 120 1130 120 1160 {lab=vss}
C {lab_pin.sym} 120 1160 3 0 {name=l123 sig_type=std_logic lab=vss}
N 120 1100 160 1100 {lab=vss}
C {lab_pin.sym} 160 1100 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1100 0 0 {name=MC8PB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 1070 380 1040 {lab=outp}
C {lab_pin.sym} 380 1040 1 0 {name=l125 sig_type=std_logic lab=outp}
N 340 1100 300 1100 {lab=vcn}
C {lab_pin.sym} 300 1100 0 0 {name=l126 sig_type=std_logic lab=vcn}
N 380 1130 380 1160 {lab=c8p}
C {lab_pin.sym} 380 1160 3 0 {name=l127 sig_type=std_logic lab=c8p}
N 380 1100 420 1100 {lab=vss}
C {lab_pin.sym} 420 1100 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 1100 0 0 {name=CC3P model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
N 620 1070 660 1070 {lab=inp}
C {lab_pin.sym} 660 1070 0 1 {name=l129 sig_type=std_logic lab=inp}
N 620 1130 660 1130 {lab=g3p}
C {lab_pin.sym} 660 1130 0 1 {name=l130 sig_type=std_logic lab=g3p}
C {sg13g2_pr/cap_cmim.sym} 880 1100 0 0 {name=CP3P model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
N 880 1070 920 1070 {lab=g3p}
C {lab_pin.sym} 920 1070 0 1 {name=l131 sig_type=std_logic lab=g3p}
N 880 1130 920 1130 {lab=vss}
C {lab_pin.sym} 920 1130 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 1100 0 0 {name=CC4P model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
N 1140 1070 1180 1070 {lab=inp}
C {lab_pin.sym} 1180 1070 0 1 {name=l133 sig_type=std_logic lab=inp}
N 1140 1130 1180 1130 {lab=g4p}
C {lab_pin.sym} 1180 1130 0 1 {name=l134 sig_type=std_logic lab=g4p}
C {sg13g2_pr/cap_cmim.sym} 1400 1100 0 0 {name=CP4P model=cap_cmim w=15.5e-6 l=15.5e-6 m=1 spiceprefix=X}
N 1400 1070 1440 1070 {lab=g4p}
C {lab_pin.sym} 1440 1070 0 1 {name=l135 sig_type=std_logic lab=g4p}
N 1400 1130 1440 1130 {lab=vss}
C {lab_pin.sym} 1440 1130 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1320 0 0 {name=MQ3P l=2u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 1350 120 1380 {lab=r3p}
C {lab_pin.sym} 120 1380 3 0 {name=l137 sig_type=std_logic lab=r3p}
N 80 1320 40 1320 {lab=r3p}
C {lab_pin.sym} 40 1320 0 0 {name=l138 sig_type=std_logic lab=r3p}
N 120 1290 120 1260 {lab=ap}
C {lab_pin.sym} 120 1260 1 0 {name=l139 sig_type=std_logic lab=ap}
N 120 1320 160 1320 {lab=vdd}
C {lab_pin.sym} 160 1320 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1320 0 0 {name=MS3P l=25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 1290 380 1260 {lab=r3p}
C {lab_pin.sym} 380 1260 1 0 {name=l141 sig_type=std_logic lab=r3p}
N 340 1320 300 1320 {lab=nref}
C {lab_pin.sym} 300 1320 0 0 {name=l142 sig_type=std_logic lab=nref}
N 380 1350 380 1380 {lab=vss}
C {lab_pin.sym} 380 1380 3 0 {name=l143 sig_type=std_logic lab=vss}
N 380 1320 420 1320 {lab=vss}
C {lab_pin.sym} 420 1320 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1320 0 0 {name=MPR3P l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 1350 640 1380 {lab=g3p}
C {lab_pin.sym} 640 1380 3 0 {name=l145 sig_type=std_logic lab=g3p}
N 600 1320 560 1320 {lab=r3p}
C {lab_pin.sym} 560 1320 0 0 {name=l146 sig_type=std_logic lab=r3p}
N 640 1290 640 1260 {lab=ap}
C {lab_pin.sym} 640 1260 1 0 {name=l147 sig_type=std_logic lab=ap}
N 640 1320 680 1320 {lab=vdd}
C {lab_pin.sym} 680 1320 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1320 0 0 {name=MQ4P l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 1290 900 1260 {lab=r4p}
C {lab_pin.sym} 900 1260 1 0 {name=l149 sig_type=std_logic lab=r4p}
N 860 1320 820 1320 {lab=r4p}
C {lab_pin.sym} 820 1320 0 0 {name=l150 sig_type=std_logic lab=r4p}
N 900 1350 900 1380 {lab=bp}
C {lab_pin.sym} 900 1380 3 0 {name=l151 sig_type=std_logic lab=bp}
N 900 1320 940 1320 {lab=vss}
C {lab_pin.sym} 940 1320 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1320 0 0 {name=MS4P l=4.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 1350 1160 1380 {lab=r4p}
C {lab_pin.sym} 1160 1380 3 0 {name=l153 sig_type=std_logic lab=r4p}
N 1120 1320 1080 1320 {lab=pb}
C {lab_pin.sym} 1080 1320 0 0 {name=l154 sig_type=std_logic lab=pb}
N 1160 1290 1160 1260 {lab=vdd}
C {lab_pin.sym} 1160 1260 1 0 {name=l155 sig_type=std_logic lab=vdd}
N 1160 1320 1200 1320 {lab=vdd}
C {lab_pin.sym} 1200 1320 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1320 0 0 {name=MPR4P l=32u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 1290 1420 1260 {lab=g4p}
C {lab_pin.sym} 1420 1260 1 0 {name=l157 sig_type=std_logic lab=g4p}
N 1380 1320 1340 1320 {lab=r4p}
C {lab_pin.sym} 1340 1320 0 0 {name=l158 sig_type=std_logic lab=r4p}
N 1420 1350 1420 1380 {lab=bp}
C {lab_pin.sym} 1420 1380 3 0 {name=l159 sig_type=std_logic lab=bp}
N 1420 1320 1460 1320 {lab=vss}
C {lab_pin.sym} 1460 1320 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1540 0 0 {name=MB3N l=2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 1570 120 1600 {lab=an}
C {lab_pin.sym} 120 1600 3 0 {name=l161 sig_type=std_logic lab=an}
N 80 1540 40 1540 {lab=pb}
C {lab_pin.sym} 40 1540 0 0 {name=l162 sig_type=std_logic lab=pb}
N 120 1510 120 1480 {lab=vdd}
C {lab_pin.sym} 120 1480 1 0 {name=l163 sig_type=std_logic lab=vdd}
N 120 1540 160 1540 {lab=vdd}
C {lab_pin.sym} 160 1540 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1540 0 0 {name=MB4N l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 1510 380 1480 {lab=bn}
C {lab_pin.sym} 380 1480 1 0 {name=l165 sig_type=std_logic lab=bn}
N 340 1540 300 1540 {lab=nref}
C {lab_pin.sym} 300 1540 0 0 {name=l166 sig_type=std_logic lab=nref}
N 380 1570 380 1600 {lab=vss}
C {lab_pin.sym} 380 1600 3 0 {name=l167 sig_type=std_logic lab=vss}
N 380 1540 420 1540 {lab=vss}
C {lab_pin.sym} 420 1540 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1540 0 0 {name=M1NA l=0.8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 1510 640 1480 {lab=an}
C {lab_pin.sym} 640 1480 1 0 {name=l169 sig_type=std_logic lab=an}
N 600 1540 560 1540 {lab=an}
C {lab_pin.sym} 560 1540 0 0 {name=l170 sig_type=std_logic lab=an}
N 640 1570 640 1600 {lab=inn}
C {lab_pin.sym} 640 1600 3 0 {name=l171 sig_type=std_logic lab=inn}
N 640 1540 680 1540 {lab=vss}
C {lab_pin.sym} 680 1540 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1540 0 0 {name=M2NA l=0.8u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 1570 900 1600 {lab=bn}
C {lab_pin.sym} 900 1600 3 0 {name=l173 sig_type=std_logic lab=bn}
N 860 1540 820 1540 {lab=bn}
C {lab_pin.sym} 820 1540 0 0 {name=l174 sig_type=std_logic lab=bn}
N 900 1510 900 1480 {lab=inn}
C {lab_pin.sym} 900 1480 1 0 {name=l175 sig_type=std_logic lab=inn}
N 900 1540 940 1540 {lab=inn}
C {lab_pin.sym} 940 1540 0 1 {name=l176 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1540 0 0 {name=M1NB l=0.8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 1510 1160 1480 {lab=an}
C {lab_pin.sym} 1160 1480 1 0 {name=l177 sig_type=std_logic lab=an}
N 1120 1540 1080 1540 {lab=an}
C {lab_pin.sym} 1080 1540 0 0 {name=l178 sig_type=std_logic lab=an}
N 1160 1570 1160 1600 {lab=inn}
C {lab_pin.sym} 1160 1600 3 0 {name=l179 sig_type=std_logic lab=inn}
N 1160 1540 1200 1540 {lab=vss}
C {lab_pin.sym} 1200 1540 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1540 0 0 {name=M2NB l=0.8u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 1570 1420 1600 {lab=bn}
C {lab_pin.sym} 1420 1600 3 0 {name=l181 sig_type=std_logic lab=bn}
N 1380 1540 1340 1540 {lab=bn}
C {lab_pin.sym} 1340 1540 0 0 {name=l182 sig_type=std_logic lab=bn}
N 1420 1510 1420 1480 {lab=inn}
C {lab_pin.sym} 1420 1480 1 0 {name=l183 sig_type=std_logic lab=inn}
N 1420 1540 1460 1540 {lab=inn}
C {lab_pin.sym} 1460 1540 0 1 {name=l184 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1760 0 0 {name=M3NA l=0.8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 1730 120 1700 {lab=d3n}
C {lab_pin.sym} 120 1700 1 0 {name=l185 sig_type=std_logic lab=d3n}
N 80 1760 40 1760 {lab=g3n}
C {lab_pin.sym} 40 1760 0 0 {name=l186 sig_type=std_logic lab=g3n}
N 120 1790 120 1820 {lab=x}
C {lab_pin.sym} 120 1820 3 0 {name=l187 sig_type=std_logic lab=x}
N 120 1760 160 1760 {lab=vss}
C {lab_pin.sym} 160 1760 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1760 0 0 {name=M4NA l=0.8u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 1790 380 1820 {lab=d4n}
C {lab_pin.sym} 380 1820 3 0 {name=l189 sig_type=std_logic lab=d4n}
N 340 1760 300 1760 {lab=g4n}
C {lab_pin.sym} 300 1760 0 0 {name=l190 sig_type=std_logic lab=g4n}
N 380 1730 380 1700 {lab=x}
C {lab_pin.sym} 380 1700 1 0 {name=l191 sig_type=std_logic lab=x}
N 380 1760 420 1760 {lab=x}
C {lab_pin.sym} 420 1760 0 1 {name=l192 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1760 0 0 {name=M5NA l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 1790 640 1820 {lab=d3n}
C {lab_pin.sym} 640 1820 3 0 {name=l193 sig_type=std_logic lab=d3n}
N 600 1760 560 1760 {lab=d3n}
C {lab_pin.sym} 560 1760 0 0 {name=l194 sig_type=std_logic lab=d3n}
N 640 1730 640 1700 {lab=vdd}
C {lab_pin.sym} 640 1700 1 0 {name=l195 sig_type=std_logic lab=vdd}
N 640 1760 680 1760 {lab=vdd}
C {lab_pin.sym} 680 1760 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1760 0 0 {name=M6NA l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 1790 900 1820 {lab=c6n}
C {lab_pin.sym} 900 1820 3 0 {name=l197 sig_type=std_logic lab=c6n}
N 860 1760 820 1760 {lab=d3n}
C {lab_pin.sym} 820 1760 0 0 {name=l198 sig_type=std_logic lab=d3n}
N 900 1730 900 1700 {lab=vdd}
C {lab_pin.sym} 900 1700 1 0 {name=l199 sig_type=std_logic lab=vdd}
N 900 1760 940 1760 {lab=vdd}
C {lab_pin.sym} 940 1760 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1760 0 0 {name=MC6NA l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 1790 1160 1820 {lab=outn}
C {lab_pin.sym} 1160 1820 3 0 {name=l201 sig_type=std_logic lab=outn}
N 1120 1760 1080 1760 {lab=vcp}
C {lab_pin.sym} 1080 1760 0 0 {name=l202 sig_type=std_logic lab=vcp}
N 1160 1730 1160 1700 {lab=c6n}
C {lab_pin.sym} 1160 1700 1 0 {name=l203 sig_type=std_logic lab=c6n}
N 1160 1760 1200 1760 {lab=vdd}
C {lab_pin.sym} 1200 1760 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1760 0 0 {name=M7NA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 1730 1420 1700 {lab=d4n}
C {lab_pin.sym} 1420 1700 1 0 {name=l205 sig_type=std_logic lab=d4n}
N 1380 1760 1340 1760 {lab=d4n}
C {lab_pin.sym} 1340 1760 0 0 {name=l206 sig_type=std_logic lab=d4n}
N 1420 1790 1420 1820 {lab=vss}
C {lab_pin.sym} 1420 1820 3 0 {name=l207 sig_type=std_logic lab=vss}
N 1420 1760 1460 1760 {lab=vss}
C {lab_pin.sym} 1460 1760 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1980 0 0 {name=M8NA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 1950 120 1920 {lab=c8n}
C {lab_pin.sym} 120 1920 1 0 {name=l209 sig_type=std_logic lab=c8n}
N 80 1980 40 1980 {lab=d4n}
C {lab_pin.sym} 40 1980 0 0 {name=l210 sig_type=std_logic lab=d4n}
N 120 2010 120 2040 {lab=vss}
C {lab_pin.sym} 120 2040 3 0 {name=l211 sig_type=std_logic lab=vss}
N 120 1980 160 1980 {lab=vss}
C {lab_pin.sym} 160 1980 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1980 0 0 {name=MC8NA l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 1950 380 1920 {lab=outn}
C {lab_pin.sym} 380 1920 1 0 {name=l213 sig_type=std_logic lab=outn}
N 340 1980 300 1980 {lab=vcn}
C {lab_pin.sym} 300 1980 0 0 {name=l214 sig_type=std_logic lab=vcn}
N 380 2010 380 2040 {lab=c8n}
C {lab_pin.sym} 380 2040 3 0 {name=l215 sig_type=std_logic lab=c8n}
N 380 1980 420 1980 {lab=vss}
C {lab_pin.sym} 420 1980 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1980 0 0 {name=M3NB l=0.8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 1950 640 1920 {lab=d3n}
C {lab_pin.sym} 640 1920 1 0 {name=l217 sig_type=std_logic lab=d3n}
N 600 1980 560 1980 {lab=g3n}
C {lab_pin.sym} 560 1980 0 0 {name=l218 sig_type=std_logic lab=g3n}
N 640 2010 640 2040 {lab=x}
C {lab_pin.sym} 640 2040 3 0 {name=l219 sig_type=std_logic lab=x}
N 640 1980 680 1980 {lab=vss}
C {lab_pin.sym} 680 1980 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1980 0 0 {name=M4NB l=0.8u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 2010 900 2040 {lab=d4n}
C {lab_pin.sym} 900 2040 3 0 {name=l221 sig_type=std_logic lab=d4n}
N 860 1980 820 1980 {lab=g4n}
C {lab_pin.sym} 820 1980 0 0 {name=l222 sig_type=std_logic lab=g4n}
N 900 1950 900 1920 {lab=x}
C {lab_pin.sym} 900 1920 1 0 {name=l223 sig_type=std_logic lab=x}
N 900 1980 940 1980 {lab=x}
C {lab_pin.sym} 940 1980 0 1 {name=l224 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1980 0 0 {name=M5NB l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 2010 1160 2040 {lab=d3n}
C {lab_pin.sym} 1160 2040 3 0 {name=l225 sig_type=std_logic lab=d3n}
N 1120 1980 1080 1980 {lab=d3n}
C {lab_pin.sym} 1080 1980 0 0 {name=l226 sig_type=std_logic lab=d3n}
N 1160 1950 1160 1920 {lab=vdd}
C {lab_pin.sym} 1160 1920 1 0 {name=l227 sig_type=std_logic lab=vdd}
N 1160 1980 1200 1980 {lab=vdd}
C {lab_pin.sym} 1200 1980 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1980 0 0 {name=M6NB l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 2010 1420 2040 {lab=c6n}
C {lab_pin.sym} 1420 2040 3 0 {name=l229 sig_type=std_logic lab=c6n}
N 1380 1980 1340 1980 {lab=d3n}
C {lab_pin.sym} 1340 1980 0 0 {name=l230 sig_type=std_logic lab=d3n}
N 1420 1950 1420 1920 {lab=vdd}
C {lab_pin.sym} 1420 1920 1 0 {name=l231 sig_type=std_logic lab=vdd}
N 1420 1980 1460 1980 {lab=vdd}
C {lab_pin.sym} 1460 1980 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2200 0 0 {name=MC6NB l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 2230 120 2260 {lab=outn}
C {lab_pin.sym} 120 2260 3 0 {name=l233 sig_type=std_logic lab=outn}
N 80 2200 40 2200 {lab=vcp}
C {lab_pin.sym} 40 2200 0 0 {name=l234 sig_type=std_logic lab=vcp}
N 120 2170 120 2140 {lab=c6n}
C {lab_pin.sym} 120 2140 1 0 {name=l235 sig_type=std_logic lab=c6n}
N 120 2200 160 2200 {lab=vdd}
C {lab_pin.sym} 160 2200 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2200 0 0 {name=M7NB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 2170 380 2140 {lab=d4n}
C {lab_pin.sym} 380 2140 1 0 {name=l237 sig_type=std_logic lab=d4n}
N 340 2200 300 2200 {lab=d4n}
C {lab_pin.sym} 300 2200 0 0 {name=l238 sig_type=std_logic lab=d4n}
N 380 2230 380 2260 {lab=vss}
C {lab_pin.sym} 380 2260 3 0 {name=l239 sig_type=std_logic lab=vss}
N 380 2200 420 2200 {lab=vss}
C {lab_pin.sym} 420 2200 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2200 0 0 {name=M8NB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 2170 640 2140 {lab=c8n}
C {lab_pin.sym} 640 2140 1 0 {name=l241 sig_type=std_logic lab=c8n}
N 600 2200 560 2200 {lab=d4n}
C {lab_pin.sym} 560 2200 0 0 {name=l242 sig_type=std_logic lab=d4n}
N 640 2230 640 2260 {lab=vss}
C {lab_pin.sym} 640 2260 3 0 {name=l243 sig_type=std_logic lab=vss}
N 640 2200 680 2200 {lab=vss}
C {lab_pin.sym} 680 2200 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2200 0 0 {name=MC8NB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 2170 900 2140 {lab=outn}
C {lab_pin.sym} 900 2140 1 0 {name=l245 sig_type=std_logic lab=outn}
N 860 2200 820 2200 {lab=vcn}
C {lab_pin.sym} 820 2200 0 0 {name=l246 sig_type=std_logic lab=vcn}
N 900 2230 900 2260 {lab=c8n}
C {lab_pin.sym} 900 2260 3 0 {name=l247 sig_type=std_logic lab=c8n}
N 900 2200 940 2200 {lab=vss}
C {lab_pin.sym} 940 2200 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 2200 0 0 {name=CC3N model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
N 1140 2170 1180 2170 {lab=inn}
C {lab_pin.sym} 1180 2170 0 1 {name=l249 sig_type=std_logic lab=inn}
N 1140 2230 1180 2230 {lab=g3n}
C {lab_pin.sym} 1180 2230 0 1 {name=l250 sig_type=std_logic lab=g3n}
C {sg13g2_pr/cap_cmim.sym} 1400 2200 0 0 {name=CP3N model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
N 1400 2170 1440 2170 {lab=g3n}
C {lab_pin.sym} 1440 2170 0 1 {name=l251 sig_type=std_logic lab=g3n}
N 1400 2230 1440 2230 {lab=vss}
C {lab_pin.sym} 1440 2230 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 2420 0 0 {name=CC4N model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
N 100 2390 140 2390 {lab=inn}
C {lab_pin.sym} 140 2390 0 1 {name=l253 sig_type=std_logic lab=inn}
N 100 2450 140 2450 {lab=g4n}
C {lab_pin.sym} 140 2450 0 1 {name=l254 sig_type=std_logic lab=g4n}
C {sg13g2_pr/cap_cmim.sym} 360 2420 0 0 {name=CP4N model=cap_cmim w=15.5e-6 l=15.5e-6 m=1 spiceprefix=X}
N 360 2390 400 2390 {lab=g4n}
C {lab_pin.sym} 400 2390 0 1 {name=l255 sig_type=std_logic lab=g4n}
N 360 2450 400 2450 {lab=vss}
C {lab_pin.sym} 400 2450 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2420 0 0 {name=MQ3N l=2u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 2450 640 2480 {lab=r3n}
C {lab_pin.sym} 640 2480 3 0 {name=l257 sig_type=std_logic lab=r3n}
N 600 2420 560 2420 {lab=r3n}
C {lab_pin.sym} 560 2420 0 0 {name=l258 sig_type=std_logic lab=r3n}
N 640 2390 640 2360 {lab=an}
C {lab_pin.sym} 640 2360 1 0 {name=l259 sig_type=std_logic lab=an}
N 640 2420 680 2420 {lab=vdd}
C {lab_pin.sym} 680 2420 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2420 0 0 {name=MS3N l=25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 2390 900 2360 {lab=r3n}
C {lab_pin.sym} 900 2360 1 0 {name=l261 sig_type=std_logic lab=r3n}
N 860 2420 820 2420 {lab=nref}
C {lab_pin.sym} 820 2420 0 0 {name=l262 sig_type=std_logic lab=nref}
N 900 2450 900 2480 {lab=vss}
C {lab_pin.sym} 900 2480 3 0 {name=l263 sig_type=std_logic lab=vss}
N 900 2420 940 2420 {lab=vss}
C {lab_pin.sym} 940 2420 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2420 0 0 {name=MPR3N l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 2450 1160 2480 {lab=g3n}
C {lab_pin.sym} 1160 2480 3 0 {name=l265 sig_type=std_logic lab=g3n}
N 1120 2420 1080 2420 {lab=r3n}
C {lab_pin.sym} 1080 2420 0 0 {name=l266 sig_type=std_logic lab=r3n}
N 1160 2390 1160 2360 {lab=an}
C {lab_pin.sym} 1160 2360 1 0 {name=l267 sig_type=std_logic lab=an}
N 1160 2420 1200 2420 {lab=vdd}
C {lab_pin.sym} 1200 2420 0 1 {name=l268 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2420 0 0 {name=MQ4N l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 2390 1420 2360 {lab=r4n}
C {lab_pin.sym} 1420 2360 1 0 {name=l269 sig_type=std_logic lab=r4n}
N 1380 2420 1340 2420 {lab=r4n}
C {lab_pin.sym} 1340 2420 0 0 {name=l270 sig_type=std_logic lab=r4n}
N 1420 2450 1420 2480 {lab=bn}
C {lab_pin.sym} 1420 2480 3 0 {name=l271 sig_type=std_logic lab=bn}
N 1420 2420 1460 2420 {lab=vss}
C {lab_pin.sym} 1460 2420 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2640 0 0 {name=MS4N l=4.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 2670 120 2700 {lab=r4n}
C {lab_pin.sym} 120 2700 3 0 {name=l273 sig_type=std_logic lab=r4n}
N 80 2640 40 2640 {lab=pb}
C {lab_pin.sym} 40 2640 0 0 {name=l274 sig_type=std_logic lab=pb}
N 120 2610 120 2580 {lab=vdd}
C {lab_pin.sym} 120 2580 1 0 {name=l275 sig_type=std_logic lab=vdd}
N 120 2640 160 2640 {lab=vdd}
C {lab_pin.sym} 160 2640 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2640 0 0 {name=MPR4N l=32u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 2610 380 2580 {lab=g4n}
C {lab_pin.sym} 380 2580 1 0 {name=l277 sig_type=std_logic lab=g4n}
N 340 2640 300 2640 {lab=r4n}
C {lab_pin.sym} 300 2640 0 0 {name=l278 sig_type=std_logic lab=r4n}
N 380 2670 380 2700 {lab=bn}
C {lab_pin.sym} 380 2700 3 0 {name=l279 sig_type=std_logic lab=bn}
N 380 2640 420 2640 {lab=vss}
C {lab_pin.sym} 420 2640 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2640 0 0 {name=MDN1A l=0.8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 2610 640 2580 {lab=vss}
C {lab_pin.sym} 640 2580 1 0 {name=l281 sig_type=std_logic lab=vss}
N 600 2640 560 2640 {lab=vdd}
C {lab_pin.sym} 560 2640 0 0 {name=l282 sig_type=std_logic lab=vdd}
N 640 2670 640 2700 {lab=vss}
C {lab_pin.sym} 640 2700 3 0 {name=l283 sig_type=std_logic lab=vss}
N 640 2640 680 2640 {lab=vss}
C {lab_pin.sym} 680 2640 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2640 0 0 {name=MDP2A l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 2670 900 2700 {lab=vdd}
C {lab_pin.sym} 900 2700 3 0 {name=l285 sig_type=std_logic lab=vdd}
N 860 2640 820 2640 {lab=vss}
C {lab_pin.sym} 820 2640 0 0 {name=l286 sig_type=std_logic lab=vss}
N 900 2610 900 2580 {lab=vdd}
C {lab_pin.sym} 900 2580 1 0 {name=l287 sig_type=std_logic lab=vdd}
N 900 2640 940 2640 {lab=vdd}
C {lab_pin.sym} 940 2640 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2640 0 0 {name=MDP5A l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 2670 1160 2700 {lab=vdd}
C {lab_pin.sym} 1160 2700 3 0 {name=l289 sig_type=std_logic lab=vdd}
N 1120 2640 1080 2640 {lab=vss}
C {lab_pin.sym} 1080 2640 0 0 {name=l290 sig_type=std_logic lab=vss}
N 1160 2610 1160 2580 {lab=vdd}
C {lab_pin.sym} 1160 2580 1 0 {name=l291 sig_type=std_logic lab=vdd}
N 1160 2640 1200 2640 {lab=vdd}
C {lab_pin.sym} 1200 2640 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2640 0 0 {name=MDN7A l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 2610 1420 2580 {lab=vss}
C {lab_pin.sym} 1420 2580 1 0 {name=l293 sig_type=std_logic lab=vss}
N 1380 2640 1340 2640 {lab=vdd}
C {lab_pin.sym} 1340 2640 0 0 {name=l294 sig_type=std_logic lab=vdd}
N 1420 2670 1420 2700 {lab=vss}
C {lab_pin.sym} 1420 2700 3 0 {name=l295 sig_type=std_logic lab=vss}
N 1420 2640 1460 2640 {lab=vss}
C {lab_pin.sym} 1460 2640 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2860 0 0 {name=MDN1B l=0.8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 2830 120 2800 {lab=vss}
C {lab_pin.sym} 120 2800 1 0 {name=l297 sig_type=std_logic lab=vss}
N 80 2860 40 2860 {lab=vdd}
C {lab_pin.sym} 40 2860 0 0 {name=l298 sig_type=std_logic lab=vdd}
N 120 2890 120 2920 {lab=vss}
C {lab_pin.sym} 120 2920 3 0 {name=l299 sig_type=std_logic lab=vss}
N 120 2860 160 2860 {lab=vss}
C {lab_pin.sym} 160 2860 0 1 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2860 0 0 {name=MDP2B l=0.8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 2890 380 2920 {lab=vdd}
C {lab_pin.sym} 380 2920 3 0 {name=l301 sig_type=std_logic lab=vdd}
N 340 2860 300 2860 {lab=vss}
C {lab_pin.sym} 300 2860 0 0 {name=l302 sig_type=std_logic lab=vss}
N 380 2830 380 2800 {lab=vdd}
C {lab_pin.sym} 380 2800 1 0 {name=l303 sig_type=std_logic lab=vdd}
N 380 2860 420 2860 {lab=vdd}
C {lab_pin.sym} 420 2860 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2860 0 0 {name=MDP5B l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 2890 640 2920 {lab=vdd}
C {lab_pin.sym} 640 2920 3 0 {name=l305 sig_type=std_logic lab=vdd}
N 600 2860 560 2860 {lab=vss}
C {lab_pin.sym} 560 2860 0 0 {name=l306 sig_type=std_logic lab=vss}
N 640 2830 640 2800 {lab=vdd}
C {lab_pin.sym} 640 2800 1 0 {name=l307 sig_type=std_logic lab=vdd}
N 640 2860 680 2860 {lab=vdd}
C {lab_pin.sym} 680 2860 0 1 {name=l308 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2860 0 0 {name=MDN7B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 2830 900 2800 {lab=vss}
C {lab_pin.sym} 900 2800 1 0 {name=l309 sig_type=std_logic lab=vss}
N 860 2860 820 2860 {lab=vdd}
C {lab_pin.sym} 820 2860 0 0 {name=l310 sig_type=std_logic lab=vdd}
N 900 2890 900 2920 {lab=vss}
C {lab_pin.sym} 900 2920 3 0 {name=l311 sig_type=std_logic lab=vss}
N 900 2860 940 2860 {lab=vss}
C {lab_pin.sym} 940 2860 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 3080 0 0 {name=CB3P model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
N 100 3050 140 3050 {lab=r3p}
C {lab_pin.sym} 140 3050 0 1 {name=l400 sig_type=std_logic lab=r3p}
N 100 3110 140 3110 {lab=ap}
C {lab_pin.sym} 140 3110 0 1 {name=l401 sig_type=std_logic lab=ap}
C {sg13g2_pr/cap_cmim.sym} 360 3080 0 0 {name=CB4P model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
N 360 3050 400 3050 {lab=r4p}
C {lab_pin.sym} 400 3050 0 1 {name=l402 sig_type=std_logic lab=r4p}
N 360 3110 400 3110 {lab=bp}
C {lab_pin.sym} 400 3110 0 1 {name=l403 sig_type=std_logic lab=bp}
C {sg13g2_pr/cap_cmim.sym} 620 3080 0 0 {name=CB3N model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
N 620 3050 660 3050 {lab=r3n}
C {lab_pin.sym} 660 3050 0 1 {name=l404 sig_type=std_logic lab=r3n}
N 620 3110 660 3110 {lab=an}
C {lab_pin.sym} 660 3110 0 1 {name=l405 sig_type=std_logic lab=an}
C {sg13g2_pr/cap_cmim.sym} 880 3080 0 0 {name=CB4N model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
N 880 3050 920 3050 {lab=r4n}
C {lab_pin.sym} 920 3050 0 1 {name=l406 sig_type=std_logic lab=r4n}
N 880 3110 920 3110 {lab=bn}
C {lab_pin.sym} 920 3110 0 1 {name=l407 sig_type=std_logic lab=bn}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=inn}
C {opin.sym} -300 160 0 0 {name=p5 lab=outp}
C {opin.sym} -300 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 240 0 0 {name=p7 lab=iref}
