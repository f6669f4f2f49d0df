* Reference LVS netlist of integ (hand-written for the layout start; the signed-off one is
* made by xschem from cells/gm/gm.sch and blocks/integ/integ.sch with the same devices).
.subckt gm vdd vss inp inn out iref
* bias: iref mirrored by transistors (no ideal source in the block)
MB0 iref iref vss vss sg13_lv_nmos w=48u l=2u ng=12 m=1
MB1 rb iref vss vss sg13_lv_nmos w=48u l=2u ng=12 m=1
MB4 b iref vss vss sg13_lv_nmos w=48u l=2u ng=12 m=1
MR1 pb pb rb vss sg13_lv_nmos w=24u l=0.5u ng=6 m=1
MB2 pb pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24 m=1
MB3 a pb vdd vdd sg13_lv_pmos w=96u l=2u ng=24 m=1
* core, matched pairs split in halves for common centroid (A B B A)
M1A a a inp vss sg13_lv_nmos w=12u l=0.5u ng=3 m=1
M1B a a inp vss sg13_lv_nmos w=12u l=0.5u ng=3 m=1
M3A d3 a inn vss sg13_lv_nmos w=12u l=0.5u ng=3 m=1
M3B d3 a inn vss sg13_lv_nmos w=12u l=0.5u ng=3 m=1
M2A b b inp inp sg13_lv_pmos w=32u l=0.5u ng=8 m=1
M2B b b inp inp sg13_lv_pmos w=32u l=0.5u ng=8 m=1
M4A d4 b inn inn sg13_lv_pmos w=32u l=0.5u ng=8 m=1
M4B d4 b inn inn sg13_lv_pmos w=32u l=0.5u ng=8 m=1
* output mirrors
M5A d3 d3 vdd vdd sg13_lv_pmos w=64u l=1u ng=16 m=1
M5B d3 d3 vdd vdd sg13_lv_pmos w=64u l=1u ng=16 m=1
M6A out d3 vdd vdd sg13_lv_pmos w=64u l=1u ng=16 m=1
M6B out d3 vdd vdd sg13_lv_pmos w=64u l=1u ng=16 m=1
M7A d4 d4 vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
M7B d4 d4 vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
M8A out d4 vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
M8B out d4 vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
* dummies at the row ends; gate on the opposite rail (KLayout LVS drops a device whose
* four terminals share one net), drain = source = bulk on the rail
MDN1A vss vdd vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
MDN1B vss vdd vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
MDP2A vdd vss vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
MDP2B vdd vss vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
MDP5A vdd vss vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
MDP5B vdd vss vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
MDN7A vss vdd vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
MDN7B vss vdd vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
.ends

.subckt integ vdd vss vin vcm out iref
X1 vdd vss vin vcm out iref gm
* 16 unit MIM caps, top plate (c0) on out, bottom on vss
C1 out vss cap_cmim w=30u l=30u m=1
C2 out vss cap_cmim w=30u l=30u m=1
C3 out vss cap_cmim w=30u l=30u m=1
C4 out vss cap_cmim w=30u l=30u m=1
C5 out vss cap_cmim w=30u l=30u m=1
C6 out vss cap_cmim w=30u l=30u m=1
C7 out vss cap_cmim w=30u l=30u m=1
C8 out vss cap_cmim w=30u l=30u m=1
C9 out vss cap_cmim w=30u l=30u m=1
C10 out vss cap_cmim w=30u l=30u m=1
C11 out vss cap_cmim w=30u l=30u m=1
C12 out vss cap_cmim w=30u l=30u m=1
C13 out vss cap_cmim w=30u l=30u m=1
C14 out vss cap_cmim w=30u l=30u m=1
C15 out vss cap_cmim w=30u l=30u m=1
C16 out vss cap_cmim w=30u l=30u m=1
.ends
