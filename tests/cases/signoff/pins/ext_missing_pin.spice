* extracted side, iref missing
.subckt integ vdd vss vin vcm out
M1 out vin vss vss sg13_lv_nmos w=1u l=1u
.ends
