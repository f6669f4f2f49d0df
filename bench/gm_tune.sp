* gm against bias: G = d i(out) / d (V+ - V-) with out held at the common mode.
* dut: gm
.param ibias=5u
.include corner.inc
Vdd vdd 0 {vsup}
Ir vdd iref {ibias}
Vc cm 0 {vsup/2}
Vp inp cm 0 ac 1
Vn inn cm 0
Vo out cm 0
X1 vdd 0 inp inn out iref gm
.control
set num_threads=1
* bias sweep 2.5..10 uA (half to twice the nominal 5 uA)
let ib = vector(7)
let ib[0]=2.5u
let ib[1]=3.5u
let ib[2]=4.2u
let ib[3]=5u
let ib[4]=6u
let ib[5]=8u
let ib[6]=10u
let g = vector(7)
let k = 0
echo "# iref_A G_S" > gm_tune.dat
while k < 7
  alter Ir dc = ib[k]
  ac lin 1 1k 1k
  let g[k] = mag(i(vo))
  let ibk = ib[k]
  let gk = g[k]
  echo "$&ibk $&gk" >> gm_tune.dat
  destroy all
  let k = k + 1
end
let mono = 1
let k = 1
while k < 7
  if g[k] <= g[k-1]
    let mono = 0
  end
  let k = k + 1
end
let ratio = g[6]/g[0]
* operating point at the nominal bias
alter Ir dc = 5u
op
let idd = -i(vdd)
let iin = i(vp)
let iout = i(vo)
let gnom = g[3]
echo "G_nom $&gnom" > meas.txt
echo "gmono $&mono" >> meas.txt
echo "tune_ratio $&ratio" >> meas.txt
echo "idd $&idd" >> meas.txt
echo "iin $&iin" >> meas.txt
echo "iout_dc $&iout" >> meas.txt
* headroom: the smallest Vds - Vdsat (PSP vdss) over every transistor of the cell
let vmarg = 10
let m = @n.x1.xmb0.nsg13_lv_nmos[vds] - @n.x1.xmb0.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xmb1.nsg13_lv_nmos[vds] - @n.x1.xmb1.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xmb4.nsg13_lv_nmos[vds] - @n.x1.xmb4.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xmr1.nsg13_lv_nmos[vds] - @n.x1.xmr1.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm1a.nsg13_lv_nmos[vds] - @n.x1.xm1a.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm1b.nsg13_lv_nmos[vds] - @n.x1.xm1b.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm3a.nsg13_lv_nmos[vds] - @n.x1.xm3a.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm3b.nsg13_lv_nmos[vds] - @n.x1.xm3b.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm7a.nsg13_lv_nmos[vds] - @n.x1.xm7a.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm7b.nsg13_lv_nmos[vds] - @n.x1.xm7b.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm8a.nsg13_lv_nmos[vds] - @n.x1.xm8a.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm8b.nsg13_lv_nmos[vds] - @n.x1.xm8b.nsg13_lv_nmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xmb2.nsg13_lv_pmos[vds] - @n.x1.xmb2.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xmb3.nsg13_lv_pmos[vds] - @n.x1.xmb3.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm2a.nsg13_lv_pmos[vds] - @n.x1.xm2a.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm2b.nsg13_lv_pmos[vds] - @n.x1.xm2b.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm4a.nsg13_lv_pmos[vds] - @n.x1.xm4a.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm4b.nsg13_lv_pmos[vds] - @n.x1.xm4b.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm5a.nsg13_lv_pmos[vds] - @n.x1.xm5a.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm5b.nsg13_lv_pmos[vds] - @n.x1.xm5b.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm6a.nsg13_lv_pmos[vds] - @n.x1.xm6a.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
let m = @n.x1.xm6b.nsg13_lv_pmos[vds] - @n.x1.xm6b.nsg13_lv_pmos[vdss]
if m < vmarg
  let vmarg = m
end
echo "vsat_margin $&vmarg" >> meas.txt
.endc
.end
