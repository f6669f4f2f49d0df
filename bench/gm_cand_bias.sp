* gm_cand_bias: the bias of a transconductor candidate (cells/gm/candidates/) at which its supply
* current equals idd_target (every candidate at the same supply current, so that
* docs/gm_candidates.md compares them at equal power).
* idd_target = 0: only the supply current at iref_a (the reference candidate). Otherwise secant
* steps on iref from iref_a (the first step proportional), at most nstep, until |idd/idd_target - 1|
* < tol. Inputs and outputs at VDD/2 (ideal sources), vref at VDD/2, supply current -i(vdd)
* including iref. bias.txt: the search's settings and outcome (iref found, idd_target, bias_steps,
* bias_ok); meas.txt: idd at that iref, the one figure (gm_cand measures it again at the typical
* corner: flow/cand.tcl writes the @meas line); op_ic.txt: the node voltages at that bias.
* dut: cand
.param iref_a=0.5u idd_target=0 nstep=6 tol=0.01
.include corner.inc
.csparam iref_a={iref_a}
.csparam idd_target={idd_target}
.csparam nstep={nstep}
.csparam tol={tol}
Vdd vdd 0 {vsup}
Ir vdd iref {iref_a}
Vref vref 0 {vsup/2}
Vcm cm 0 {vsup/2}
Vp inp cm 0
Vn inn cm 0
Vop outp cm 0
Von outn cm 0
X1 vdd 0 inp inn outp outn iref vref cand
.control
set num_threads=1
* iterates in the constant plot: x0/f0 the previous step, x1/f1 the last one
let x0 = iref_a
let f0 = 0
let x1 = iref_a
let f1 = 0
let steps = 0
let ok = 0
op
let f1 = -i(vdd)
destroy all
if idd_target > 0
  let err = f1/idd_target - 1
  while steps < nstep
    if abs(err) < tol
      let ok = 1
      break
    end
    if steps = 0
      let x2 = x1*idd_target/f1
    else
      let x2 = x1 + (idd_target - f1)*(x1 - x0)/(f1 - f0)
    end
    let x0 = x1
    let f0 = f1
    let x1 = x2
    alter Ir dc = $&x1
    op
    let f1 = -i(vdd)
    destroy all
    let steps = steps + 1
    let err = f1/idd_target - 1
    echo "bias step $&steps: iref $&x1 idd $&f1 (target $&idd_target)"
  end
  if abs(err) < tol
    let ok = 1
  end
else
  let ok = 1
end
* the operating point at the bias found, as the starting point of the candidate's runs at every
* corner (flow/cand.tcl turns it into .nodeset lines)
alter Ir dc = $&x1
op
wrnodev op_ic.txt
echo "iref $&x1" > bias.txt
echo "idd_target $&idd_target" >> bias.txt
echo "bias_steps $&steps" >> bias.txt
echo "bias_ok $&ok" >> bias.txt
echo "idd $&f1" > meas.txt
.endc
.end
