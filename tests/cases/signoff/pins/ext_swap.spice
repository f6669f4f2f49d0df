* extracted side, vin and vcm swapped (one pair)
.subckt integ vdd vss vcm vin out iref
M1 out vin vss vss sg13_lv_nmos w=1u l=1u
.ends
