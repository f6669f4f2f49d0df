* a sick integ, as an extraction with a floating metal island gives it: node island is
* joined to out by coupling capacitance only, so the DC matrix is singular
.subckt integ vdd vss vin vcm out iref
Gm vcm out vin vcm 300u
Cint out vss 20p
Cc1 out island 1f
Cc2 island vss 1f
Rref iref vss 100k
.ends
