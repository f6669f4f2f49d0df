* Device characterisation for the hand model: gm of one half's core devices as drawn in gm
* (M3PA+M3PB: w=8u l=0.8u ng=2; M4PA+M4PB: w=80u l=0.8u ng=20; flow/hand.tcl holds these against
* the netlist) at a weak-inversion current and at the bias current, NMOS at the cell's Vsb, PMOS
* bulk=source; and their gate capacitance at the bias current (it sets the attenuation at the gates).
* Second measurements (xcheck.txt): gm as a central difference dI/dVgs of a copy of each device
* whose gate, drain and source are held by sources at the diode's op voltages (Vds and Vsb as in
* the diode, so gds and gmb stay out); i_lo / i_op as the NMOS diode's PSP ids; cgg from the
* copy's gate current in an .ac at xc_fc (i = 2 pi f Cgg v, every other terminal held).
* dut: gm
.param ibias=5u ilo=0.1u
.param dwn=8u dln=0.8u dngn=2 dwp=80u dlp=0.8u dngp=20
* gate step of the difference: UT/25, so the curvature error is far below 1 %
.param xc_dv=1m xc_fc=1e6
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
.csparam xc_fc={xc_fc}
.control
set num_threads=1
set dv = "$&xc_dv"
op
let gn = @n.xn.nsg13_lv_nmos[gm]
let gp = @n.xp.nsg13_lv_pmos[gm]
echo "gm_n_op $&gn" > meas.txt
echo "gm_p_op $&gp" >> meas.txt
* intrinsic gate capacitance plus the gate-source and gate-drain overlaps
let cn = @n.xn.nsg13_lv_nmos[cgg] + @n.xn.nsg13_lv_nmos[cgsol] + @n.xn.nsg13_lv_nmos[cgdol]
let cp = @n.xp.nsg13_lv_pmos[cgg] + @n.xp.nsg13_lv_pmos[cgsol] + @n.xp.nsg13_lv_pmos[cgdol]
echo "cgg_n $&cn" >> meas.txt
echo "cgg_p $&cp" >> meas.txt
let ix = @n.xn.nsg13_lv_nmos[ids]
echo "i_op $&ix" > xcheck.txt
let vn = v(dn)
let vp = v(dp)
set vn = "$&vn"
set vp = "$&vp"
alter Vdn2 dc = $vn
alter Vdp2 dc = $vp
* gate capacitance of the copies at the diodes' op: a 1 V ac on each copy's gate source
alter Vgn2 dc = $vn
alter Vgp2 dc = $vp
alter Vgn2 ac = 1
alter Vgp2 ac = 1
set fc = "$&xc_fc"
ac lin 1 $fc $fc
let cnx = mag(i(vgn2))/(2*pi*$fc)
let cpx = mag(i(vgp2))/(2*pi*$fc)
echo "cgg_n $&cnx" >> xcheck.txt
echo "cgg_p $&cpx" >> xcheck.txt
alter Vgn2 ac = 0
alter Vgp2 ac = 0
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
