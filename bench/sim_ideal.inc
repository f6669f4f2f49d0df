* (bench/sim_ideal.inc, inlined by flow/bench.tcl) The ideal element at f0 for a cell bias $icell:
* G, the ports and the unit cap from the references of sim_ref.inc -> $kid (Z = kid (j w)^zp),
* $vid (the ideal element value), $svs (+1: value = |Z| w^-zp, -1: its inverse), vectors g cin cout
* cu cn1 cn2 (in the plot of its one-point .ac)
alter Ir3 dc = $icell
alter Ir4 dc = $icell
* the ideal element at f0: G, ports and unit cap from the references
set f = "$&f0"
ac lin 1 $f $f
let w0 = 2*pi*f0
let g = mag(i(vro))
let cin = imag(-i(vrp))/w0
let cout = imag(-i(vso))/w0
let cu = imag(-i(vcu))/w0
* (no ternary in ngspice's let: comparisons give 1 or 0)
let cn1 = (nc1 gt 0)*(nc1*cu + cin + cout) + (nc1 le 0)
let cn2 = (nc2 gt 0)*(nc2*cu + cin + cout) + (nc2 le 0)
let ce = (zp gt 0) - (zp lt 0)
let kid = exp(ce*ln(cn1*cn2) + gexp*ln(g))
set kid = "$&kid"
* value of the element from |Z| at w: |Z| w^-zp for zp >= 0, 1/(|Z| w^-zp) for zp < 0
let sv = 1 - 2*(zp lt 0)
let vid = kid^sv
set svs = "$&sv"
set vid = "$&vid"
