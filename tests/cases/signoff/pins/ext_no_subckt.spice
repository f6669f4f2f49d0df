* extracted side, no .subckt integ (the cell has another name)
.subckt integ_x vdd vss vin vcm out iref
M1 out vin vss vss sg13_lv_nmos w=1u l=1u
.ends
