* Device characterisation for the hand model: gm of the core devices (as drawn in gm)
* at a weak-inversion current and at the bias current, NMOS at the cell's Vsb, PMOS bulk=source.
* dut: gm
.param ibias=5u ilo=0.1u
.include corner.inc
Vcm s 0 {vsup/2}
In 0 dn {ibias}
XN dn dn s 0 sg13_lv_nmos w=24u l=0.5u ng=6
Ip dp 0 {ibias}
XP dp dp s s sg13_lv_pmos w=64u l=0.5u ng=16
.csparam ilo={ilo}
.csparam ibias={ibias}
.control
set num_threads=1
op
let gn = @n.xn.nsg13_lv_nmos[gm]
let gp = @n.xp.nsg13_lv_pmos[gm]
echo "gm_n_op $&gn" > meas.txt
echo "gm_p_op $&gp" >> meas.txt
alter In dc = $&ilo
alter Ip dc = $&ilo
op
let gn = @n.xn.nsg13_lv_nmos[gm]
let gp = @n.xp.nsg13_lv_pmos[gm]
echo "gm_n_lo $&gn" >> meas.txt
echo "gm_p_lo $&gp" >> meas.txt
echo "i_lo $&ilo" >> meas.txt
echo "i_op $&ibias" >> meas.txt
.endc
.end
