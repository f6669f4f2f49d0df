* Device characterisation for the hand model: gm of the core devices (as drawn in gm)
* at a weak-inversion current and at the bias current, NMOS at the cell's Vsb, PMOS bulk=source.
* Second measurements (xcheck.txt): gm as a central difference dI/dVgs of a copy of each device
* whose gate, drain and source are held by sources at the diode's op voltages (Vds and Vsb as in
* the diode, so gds and gmb stay out); i_lo / i_op as the NMOS diode's PSP ids.
* dut: gm
.param ibias=5u ilo=0.1u
.param dwn=24u dln=0.5u dngn=6 dwp=64u dlp=0.5u dngp=16
* gate step of the difference: UT/25, so the curvature error is far below 1 %
.param xc_dv=1m
.include corner.inc
Vcm s 0 {vsup/2}
In 0 dn {ibias}
XN dn dn s 0 sg13_lv_nmos w={dwn} l={dln} ng={dngn}
Ip dp 0 {ibias}
XP dp dp s s sg13_lv_pmos w={dwp} l={dlp} ng={dngp}
* the copies: own source node, gate and drain sources set from the op
Vs2 s2 0 {vsup/2}
Vgn2 gn2 0 0
Vdn2 dn2 0 0
XN2 dn2 gn2 s2 0 sg13_lv_nmos w={dwn} l={dln} ng={dngn}
Vgp2 gp2 0 0
Vdp2 dp2 0 0
XP2 dp2 gp2 s2 s2 sg13_lv_pmos w={dwp} l={dlp} ng={dngp}
.csparam ilo={ilo}
.csparam ibias={ibias}
.csparam xc_dv={xc_dv}
.control
set num_threads=1
set dv = "$&xc_dv"
op
let gn = @n.xn.nsg13_lv_nmos[gm]
let gp = @n.xp.nsg13_lv_pmos[gm]
echo "gm_n_op $&gn" > meas.txt
echo "gm_p_op $&gp" >> meas.txt
let ix = @n.xn.nsg13_lv_nmos[ids]
echo "i_op $&ix" > xcheck.txt
let vn = v(dn)
let vp = v(dp)
set vn = "$&vn"
set vp = "$&vp"
alter Vdn2 dc = $vn
alter Vdp2 dc = $vp
* dI/dVgs: drain current of each copy (current into the drain = -i of its drain source)
alter Vgn2 dc = $vn + $dv
alter Vgp2 dc = $vp + $dv
op
let ina = -i(vdn2)
let ipa = i(vdp2)
set ina = "$&ina"
set ipa = "$&ipa"
alter Vgn2 dc = $vn - $dv
alter Vgp2 dc = $vp - $dv
op
let gnx = ($ina + i(vdn2))/(2*$dv)
let gpx = -($ipa - i(vdp2))/(2*$dv)
echo "gm_n_op $&gnx" >> xcheck.txt
echo "gm_p_op $&gpx" >> xcheck.txt
alter In dc = $&ilo
alter Ip dc = $&ilo
op
let gn = @n.xn.nsg13_lv_nmos[gm]
let gp = @n.xp.nsg13_lv_pmos[gm]
echo "gm_n_lo $&gn" >> meas.txt
echo "gm_p_lo $&gp" >> meas.txt
echo "i_lo $&ilo" >> meas.txt
echo "i_op $&ibias" >> meas.txt
let ix = @n.xn.nsg13_lv_nmos[ids]
echo "i_lo $&ix" >> xcheck.txt
let vn = v(dn)
let vp = v(dp)
set vn = "$&vn"
set vp = "$&vp"
alter Vdn2 dc = $vn
alter Vdp2 dc = $vp
alter Vgn2 dc = $vn + $dv
alter Vgp2 dc = $vp + $dv
op
let ina = -i(vdn2)
let ipa = i(vdp2)
set ina = "$&ina"
set ipa = "$&ipa"
alter Vgn2 dc = $vn - $dv
alter Vgp2 dc = $vp - $dv
op
let gnx = ($ina + i(vdn2))/(2*$dv)
let gpx = -($ipa - i(vdp2))/(2*$dv)
echo "gm_n_lo $&gnx" >> xcheck.txt
echo "gm_p_lo $&gpx" >> xcheck.txt
.endc
.end
