* Input-referred noise of gm: ideal bench load (22 pF, and a 1 GH inductor that only
* holds the output DC at the common mode).
* Second measurement (xcheck.txt): a hand estimate from the op gm of each transistor, channel
* noise 4kT*gamma*gm referred to the output by the class-AB law (current gains from gm ratios)
* and to the input by G; gamma 2/3 (long channel; weak inversion gives n/2 ~ 0.6, within 10 %),
* 1/f noise left out (2.2 MHz). Of the reference chain MB1 and MB2 reach node a alone (through
* the MB2/MB3 mirror); MB0 moves a and b together (cancels in I3 - I4), MR1 is a cascode: both left out.
* dut: gm
.param xc_gamma=0.6667
.include corner.inc
.csparam xc_gamma={xc_gamma}
.csparam tcorner={tcorner}
Vdd vdd 0 {vsup}
Ir vdd iref {ibias}
Vc cm 0 {vsup/2}
Vp inp cm 0 ac 1
Vn inn cm 0
Lsrv out cm 1G
Cl out 0 22p
X1 vdd 0 inp inn out iref gm
.control
set num_threads=1
op
* pair halves summed (A+B)
let g1 = @n.x1.xm1a.nsg13_lv_nmos[gm] + @n.x1.xm1b.nsg13_lv_nmos[gm]
let gb1 = @n.x1.xm1a.nsg13_lv_nmos[gmb] + @n.x1.xm1b.nsg13_lv_nmos[gmb]
let gd1 = @n.x1.xm1a.nsg13_lv_nmos[gds] + @n.x1.xm1b.nsg13_lv_nmos[gds]
let g2 = @n.x1.xm2a.nsg13_lv_pmos[gm] + @n.x1.xm2b.nsg13_lv_pmos[gm]
let gd2 = @n.x1.xm2a.nsg13_lv_pmos[gds] + @n.x1.xm2b.nsg13_lv_pmos[gds]
let g3 = @n.x1.xm3a.nsg13_lv_nmos[gm] + @n.x1.xm3b.nsg13_lv_nmos[gm]
let g4 = @n.x1.xm4a.nsg13_lv_pmos[gm] + @n.x1.xm4b.nsg13_lv_pmos[gm]
let g5 = @n.x1.xm5a.nsg13_lv_pmos[gm] + @n.x1.xm5b.nsg13_lv_pmos[gm]
let g6 = @n.x1.xm6a.nsg13_lv_pmos[gm] + @n.x1.xm6b.nsg13_lv_pmos[gm]
let g7 = @n.x1.xm7a.nsg13_lv_nmos[gm] + @n.x1.xm7b.nsg13_lv_nmos[gm]
let g8 = @n.x1.xm8a.nsg13_lv_nmos[gm] + @n.x1.xm8b.nsg13_lv_nmos[gm]
let gmb3 = @n.x1.xmb3.nsg13_lv_pmos[gm]
let gmb4 = @n.x1.xmb4.nsg13_lv_nmos[gm]
let gmb1 = @n.x1.xmb1.nsg13_lv_nmos[gm]
let gmb2 = @n.x1.xmb2.nsg13_lv_pmos[gm]
* mirror gains to out, and gains from a noise current into node a (b) to out
let wp = g6/g5
let wn = g8/g7
let wa = wp*g3/(g1 + gd1)
let wb = wn*g4/(g2 + gd2)
let wr = wa*gmb3/gmb2
* G: V+ moves a by (1 + gmb1/(gm1+gds1)) (M1 body on vss), b by 1 (M2 body on source)
let gx = wp*g3*(1 + gb1/(g1 + gd1)) + wn*g4
let sgi = wr^2*(gmb1 + gmb2) + wa^2*(g1 + gmb3) + wb^2*(g2 + gmb4) + wp^2*(g3 + g5) + g6 + wn^2*(g4 + g7) + g8
let kt = boltz*(tcorner - kelvin)
let vnx = sqrt(4*kt*xc_gamma*sgi)/gx
echo "vn_2m2 $&vnx" > xcheck.txt
noise v(out) Vp lin 1 2.2e6 2.2e6
setplot noise1
let vn = inoise_spectrum
echo "vn_2m2 $&vn" > meas.txt
.endc
.end
