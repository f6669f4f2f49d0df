v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integ: gm driving a 16-unit cap_cmim array (gm-C integrator)} 0 -160 0 0 0.5 0.5 {}
C {gm.sym} 100 0 0 0 {name=X1 }
N 20 -40 -20 -40 {lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 -20 -20 -20 {lab=vss}
C {lab_pin.sym} -20 -20 0 0 {name=l2 sig_type=std_logic lab=vss}
N 20 0 -20 0 {lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vin}
N 20 20 -20 20 {lab=vcm}
C {lab_pin.sym} -20 20 0 0 {name=l4 sig_type=std_logic lab=vcm}
N 180 0 220 0 {lab=out}
C {lab_pin.sym} 220 0 0 1 {name=l5 sig_type=std_logic lab=out}
N 20 40 -20 40 {lab=iref}
C {lab_pin.sym} -20 40 0 0 {name=l6 sig_type=std_logic lab=iref}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 360 -30 400 -30 {lab=out}
C {lab_pin.sym} 400 -30 0 1 {name=l7 sig_type=std_logic lab=out}
N 360 30 400 30 {lab=vss}
C {lab_pin.sym} 400 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 620 -30 660 -30 {lab=out}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=out}
N 620 30 660 30 {lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 880 -30 920 -30 {lab=out}
C {lab_pin.sym} 920 -30 0 1 {name=l11 sig_type=std_logic lab=out}
N 880 30 920 30 {lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=C4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 1140 -30 1180 -30 {lab=out}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 sig_type=std_logic lab=out}
N 1140 30 1180 30 {lab=vss}
C {lab_pin.sym} 1180 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 1400 -30 1440 -30 {lab=out}
C {lab_pin.sym} 1440 -30 0 1 {name=l15 sig_type=std_logic lab=out}
N 1400 30 1440 30 {lab=vss}
C {lab_pin.sym} 1440 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 220 0 0 {name=C6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 100 190 140 190 {lab=out}
C {lab_pin.sym} 140 190 0 1 {name=l17 sig_type=std_logic lab=out}
N 100 250 140 250 {lab=vss}
C {lab_pin.sym} 140 250 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 220 0 0 {name=C7 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 360 190 400 190 {lab=out}
C {lab_pin.sym} 400 190 0 1 {name=l19 sig_type=std_logic lab=out}
N 360 250 400 250 {lab=vss}
C {lab_pin.sym} 400 250 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 220 0 0 {name=C8 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 620 190 660 190 {lab=out}
C {lab_pin.sym} 660 190 0 1 {name=l21 sig_type=std_logic lab=out}
N 620 250 660 250 {lab=vss}
C {lab_pin.sym} 660 250 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 220 0 0 {name=C9 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 880 190 920 190 {lab=out}
C {lab_pin.sym} 920 190 0 1 {name=l23 sig_type=std_logic lab=out}
N 880 250 920 250 {lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 220 0 0 {name=C10 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 1140 190 1180 190 {lab=out}
C {lab_pin.sym} 1180 190 0 1 {name=l25 sig_type=std_logic lab=out}
N 1140 250 1180 250 {lab=vss}
C {lab_pin.sym} 1180 250 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 220 0 0 {name=C11 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 1400 190 1440 190 {lab=out}
C {lab_pin.sym} 1440 190 0 1 {name=l27 sig_type=std_logic lab=out}
N 1400 250 1440 250 {lab=vss}
C {lab_pin.sym} 1440 250 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 440 0 0 {name=C12 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 100 410 140 410 {lab=out}
C {lab_pin.sym} 140 410 0 1 {name=l29 sig_type=std_logic lab=out}
N 100 470 140 470 {lab=vss}
C {lab_pin.sym} 140 470 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 440 0 0 {name=C13 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 360 410 400 410 {lab=out}
C {lab_pin.sym} 400 410 0 1 {name=l31 sig_type=std_logic lab=out}
N 360 470 400 470 {lab=vss}
C {lab_pin.sym} 400 470 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 440 0 0 {name=C14 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 620 410 660 410 {lab=out}
C {lab_pin.sym} 660 410 0 1 {name=l33 sig_type=std_logic lab=out}
N 620 470 660 470 {lab=vss}
C {lab_pin.sym} 660 470 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 440 0 0 {name=C15 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 880 410 920 410 {lab=out}
C {lab_pin.sym} 920 410 0 1 {name=l35 sig_type=std_logic lab=out}
N 880 470 920 470 {lab=vss}
C {lab_pin.sym} 920 470 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 440 0 0 {name=C16 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 1140 410 1180 410 {lab=out}
C {lab_pin.sym} 1180 410 0 1 {name=l37 sig_type=std_logic lab=out}
N 1140 470 1180 470 {lab=vss}
C {lab_pin.sym} 1180 470 0 1 {name=l38 sig_type=std_logic lab=vss}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vin}
C {ipin.sym} -200 120 0 0 {name=p4 lab=vcm}
C {opin.sym} -200 160 0 0 {name=p5 lab=out}
C {ipin.sym} -200 200 0 0 {name=p6 lab=iref}
