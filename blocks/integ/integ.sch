v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integ: gm driving a 4-unit cap_cmim array to vss (gm-C integrator); outn returns the complementary current to vcm} 0 -200 0 0 0.5 0.5 {}
C {gm.sym} 100 0 0 0 {name=X1 }
N 20 -60 -20 -60 {lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 -40 -20 -40 {lab=vss}
C {lab_pin.sym} -20 -40 0 0 {name=l2 sig_type=std_logic lab=vss}
N 20 0 -20 0 {lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vin}
N 20 20 -20 20 {lab=vcm}
C {lab_pin.sym} -20 20 0 0 {name=l4 sig_type=std_logic lab=vcm}
N 180 0 220 0 {lab=out}
C {lab_pin.sym} 220 0 0 1 {name=l5 sig_type=std_logic lab=out}
N 180 20 220 20 {lab=vcm}
C {lab_pin.sym} 220 20 0 1 {name=l6 sig_type=std_logic lab=vcm}
N 20 40 -20 40 {lab=iref}
C {lab_pin.sym} -20 40 0 0 {name=l7 sig_type=std_logic lab=iref}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C1 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
N 360 -30 400 -30 {lab=out}
C {lab_pin.sym} 400 -30 0 1 {name=l8 sig_type=std_logic lab=out}
N 360 30 400 30 {lab=vss}
C {lab_pin.sym} 400 30 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=C2 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
N 620 -30 660 -30 {lab=out}
C {lab_pin.sym} 660 -30 0 1 {name=l10 sig_type=std_logic lab=out}
N 620 30 660 30 {lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=C3 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
N 880 -30 920 -30 {lab=out}
C {lab_pin.sym} 920 -30 0 1 {name=l12 sig_type=std_logic lab=out}
N 880 30 920 30 {lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=C4 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
N 1140 -30 1180 -30 {lab=out}
C {lab_pin.sym} 1180 -30 0 1 {name=l14 sig_type=std_logic lab=out}
N 1140 30 1180 30 {lab=vss}
C {lab_pin.sym} 1180 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vin}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vcm}
C {opin.sym} -300 160 0 0 {name=p5 lab=out}
C {ipin.sym} -300 200 0 0 {name=p6 lab=iref}
