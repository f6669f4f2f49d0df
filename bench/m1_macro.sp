* m1_macro: the second analysis of the first milestone's hand figures. flow/milestone.tcl fills the
* @...@ fields: the filter's model as a netlist (flow/mna.tcl: each cell a VCCS behind its excess-
* phase pole, its port capacitances and conductances, its input noise as a resistor in series with
* V+, and its measured polynomial as B sources), the corner's temperature and the hand's f0, -3 dB
* edges and 1 % THD amplitude. Written to xc.txt, each by another analysis than the nodal solver:
*   f0 gain_pk flo fhi   .ac sweep: peak of |v(@OUT@)|/vin and the two -3 dB crossings; q = f0/(fhi-flo)
*   vn_out               .noise over flo..fhi: integrated output noise
*   grow                 .tran with the input at rest after a 10 ns, 1 fA current kick into the output:
*                        rms of v(out) over 1.05 to 1.5 us over that of 0.05 to 0.5 us (> 1: the filter
*                        rings up; kick and time are small so that a growing ring stays far from the
*                        polynomial: a stable one decays by exp(-pi f0/Q t), about 0.2 here)
*   tran1.dat tran2.dat  .tran of a vin sine at f0, 60 periods, at 50 mV and at the hand's 1 % amplitude
*                        (only for a filter the hand finds stable: @THD@ = 1)
*   xc_swing.txt         |cell input| and |cap voltage| at f0 and at both edges (.ac)
.temp @TEMP@
Vin in 0 dc 0 ac @VIN@ sin(0 0 1)
Ik 0 @OUT@ dc 0 pulse(0 0 0 1n 1n 10n 1)
@NET@
.control
set num_threads=1
set f_f0 = "@F0@"
set f_lo = "@FLO@"
set f_hi = "@FHI@"
ac dec 4000 300k 30Meg
let h = mag(v(@OUT@))/@VIN@
* minmax:m1_peak:begin
meas ac gpk max h
meas ac fpk max_at h
let lvl = gpk/sqrt(2)
set lv = "$&lvl"
meas ac fl when h=$lv rise=1
meas ac fh when h=$lv fall=last
let qq = fpk/(fh - fl)
* minmax:m1_peak:end
echo "f0 $&fpk" > xc.txt
echo "q $&qq" >> xc.txt
echo "gain_pk $&gpk" >> xc.txt
echo "flo $&fl" >> xc.txt
echo "fhi $&fh" >> xc.txt
noise v(@OUT@) vin lin 41 $f_lo $f_hi
setplot noise2
let vno = onoise_total
echo "vn_out $&vno" >> xc.txt
setplot ac1
echo "# swings at f0 and the edges" > xc_swing.txt
@SWING@
* the kick, input at rest
alter @ik[pulse] = [ 0 1e-15 0 1n 1n 10n 1 ]
tran 1n 1.5u
meas tran r1 rms v(@OUT@) from=0.05u to=0.5u
meas tran r2 rms v(@OUT@) from=1.05u to=1.5u
let gr = r2/(r1 + 1e-30)
echo "grow $&gr" >> xc.txt
alter @ik[pulse] = [ 0 0 0 1n 1n 10n 1 ]
if @THD@ = 1
set wr_singlescale
set wr_vecnames
alter @vin[sin] = [ 0 @VIN@ $f_f0 ]
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
let vout = v(@OUT@)
wrdata tran1.dat vout
alter @vin[sin] = [ 0 @AMP1@ $f_f0 ]
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
let vout = v(@OUT@)
wrdata tran2.dat vout
end
.endc
.end
