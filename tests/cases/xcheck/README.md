# flow/xcheck.tcl cases (tests/xcheck_selftest.tcl)

`good/` is a small run tree copied from a run at tt_1v2 (plus integ_ac and the Monte Carlo
runs at ss_1v08, the Monte Carlo corner; its filter_base and sim_z files from a full `make`):
every bench's meas.txt and xcheck.txt, the op dump and the gm netlist the Vdsat estimate reads
(`gm.spice`, included by `gm/gm_tune/tt_1v2/corner.inc`), the Monte Carlo run tables
(`mc_runs.dat`), and the hand sizing's meas.txt, whose xcheck.txt holds each value (`@meas`)
against the transistor-level run of the same thing (integ_ac's fu, gm_tune's G_nom and idd). The
cell's Monte Carlo `gm/gm_mc` (its @mc line's extras: the largest mismatch, the smallest CMRR, the
largest |offset|) and its nominal `gm/gm_tune/ss_1v08` (cut to G_nom, the key that line reads) come
from a later full run than the tt_1v2 files. It must pass.

It holds no waveform. The files its second values read from a waveform (@gain @phase @ratio @db
@grow @mean @thd) are written into the test's scratch copy by `tests/xcheck_waves.tcl` from
`waves.tsv`: each column a mean plus cosines at F and its harmonics, sampled on the DFT's own grid,
sized so that each method gives back the figure `waves.tsv` holds (its THD in H2 and H3, its phase,
its amplitude against another column, its growth between two windows, its mean). Those figures are
the second values the simulated waveforms gave (to 6 digits: the runs above; integ_pex's from the
extracted integrator), so meas.txt is unchanged and differs from its second value as the
simulations did; the test also fails unless each of these second values is its figure (to 1e-5).

Every other folder holds copies of good files (the sim_z cases: their own tt_1v2 pair) with one value planted (doubled, sign-swapped,
min for max, swapped with another key, a missing second value or tolerance row, a DFT window
outside the waveform) and a `case.txt` (`expect`, `pattern`, optional `table_drop KEY` and
`table_set KEY COLUMN VALUE`). `fault_skip_row` gives a row the kind `skip`, which is gone (a table
error); `fault_hand_G_doubled` and `fault_meas_*` (a run or key that is not there, a run held
against itself) prove the `@meas` second value.
`fault_mc_extra_*` take the largest for the smallest and the signed maximum for the largest
magnitude in the @mc extras.
`fault_mc_unparsed_row` cuts a run table's row short (the reader fails on it); in
`fault_mc_run_without_number` a run has no numbers: it counts as a run outside the window, as
flow/mc.tcl counts it, and an extra over a column it has no number in fails.
`fault_*` must fail with the named key; `pass_within_tol` (G 5 % off) must still pass.

`edges.tsv` lists the tolerance edges, generated from spec/xcheck.tsv and the good tree
(`tclsh tests/xcheck_selftest.tcl gen`; the test fails when it differs from a fresh generation):
for each kind of second value (its form: a number, a number of a summary with its own second
values, @gain, @phase, @ratio, @db, @grow, @mean, @thd, @vsat, @rows, @meas, @mc and its extras
@mc:min, @mc:max, @mc:absmax; times the table's
kind rel or abs, a zero tolerance apart) one key with meas set so that the checker's own measure of
the difference is +1.01 and -1.01 of the tolerance (must fail naming that key, and nothing else)
and +0.99 and -0.99 (must pass); the same with the kind band that no row uses; the tie of the
limiting device (another device's PSP margin 1.01 or 0.99 uV from the smallest); the limiting
device named both ways (the estimate of the PSP-limiting device 1.01 or 0.99 of the tolerance above
the estimate's minimum); the Monte Carlo yield window (every run 1.01 or 0.99 of spec/mc.tsv's
tolerance off the nominal); and one key at a corner other than the typical one past its tolerance
while its other corners pass. The planted values are computed at each run from the good tree's
second values at full precision (`flow/xcheck.tcl -values`). Then every pair of the good tree is
planted at once at each of the four deviations (the sweep). tests/xcheck_selftest.tcl's header
gives each rule.

`XC_VERBOSE=1 tclsh tests/xcheck_selftest.tcl` also prints each folder case's FAIL lines and each
edge case's line.
