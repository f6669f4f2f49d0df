* schematic side: the pins in the symbol's order
.subckt integ vdd vss vin vcm out iref
M1 out vin vss vss sg13_lv_nmos w=1u l=1u
.ends
