* (bench/filt_bp.inc, inlined by flow/bench.tcl after an .ac sweep "ac dec $acpts ..." of a filter) The
* band-pass figures of |V(out)| against a 1 V input: fpk and gpk the peak (the vertex of the parabola in
* log f through the grid's largest point and its two neighbours: the grid alone is 0.6 % a point at 400
* a decade), fl and fh the -3 dB crossings (first rising, last falling), qq = fpk/(fh - fl).
* minmax:filt_bp:begin
let h = mag(v(out))
meas ac fg max_at h
let rg = 10^(1/$acpts)
let fga = fg/rg
let fgb = fg*rg
meas ac ha find h at=$&fga
meas ac hb find h at=$&fg
meas ac hc find h at=$&fgb
let dx = (ha - hc)/(2*(ha - 2*hb + hc))
let fpk = fg*rg^dx
let gpk = hb - (ha - hc)*dx/4
let lvl = gpk/sqrt(2)
set lv = "$&lvl"
meas ac fl when h=$lv rise=1
meas ac fh when h=$lv fall=last
let qq = fpk/(fh - fl)
* minmax:filt_bp:end
