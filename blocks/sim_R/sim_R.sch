v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sim_R: floating resistor of "Simple Topology of Tunable Floating Immittance Function Simulators without External Resistor", Section 2.2, Figure 7, R = 1/G1. Cell R1 reads a - b and returns its current from a to b. Bias: iref mirrored (long devices, L = 10u: in weak inversion a 2u mirror copied 1.47:1 from its drain voltage) 1:1 to the cell (MN0 -> MN1 -> MP0 -> MP1).} 0 -360 0 0 0.4 0.4 {}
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
N 720 -170 720 -140 {lab=irR1}
C {lab_pin.sym} 720 -140 0 1 {name=l15 sig_type=std_logic lab=irR1}
N 720 -200 760 -200 {lab=vdd}
C {lab_pin.sym} 760 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {gm.sym} 200 200 0 0 {name=XR1}
N 120 140 80 140 {lab=vdd}
C {lab_pin.sym} 80 140 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 120 160 80 160 {lab=vss}
C {lab_pin.sym} 80 160 0 0 {name=l18 sig_type=std_logic lab=vss}
N 120 200 80 200 {lab=a}
C {lab_pin.sym} 80 200 0 0 {name=l19 sig_type=std_logic lab=a}
N 120 220 80 220 {lab=b}
C {lab_pin.sym} 80 220 0 0 {name=l20 sig_type=std_logic lab=b}
N 120 240 80 240 {lab=irR1}
C {lab_pin.sym} 80 240 0 0 {name=l21 sig_type=std_logic lab=irR1}
N 280 200 320 200 {lab=b}
C {lab_pin.sym} 320 200 0 1 {name=l22 sig_type=std_logic lab=b}
N 280 220 320 220 {lab=a}
C {lab_pin.sym} 320 220 0 1 {name=l23 sig_type=std_logic lab=a}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=a}
C {iopin.sym} -400 120 0 0 {name=p4 lab=b}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=iref}
