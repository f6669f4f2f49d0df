* extracted side, the same pins in the same order (just inside: must pass)
.subckt integ vdd vss vin vcm out iref
M1 out vin vss vss sg13_lv_nmos w=1u l=1u
.ends
