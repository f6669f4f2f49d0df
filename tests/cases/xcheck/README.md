# flow/xcheck.tcl cases (tests/xcheck_selftest.tcl)

`good/` is a small run tree copied from a run at tt_1v2 (plus integ_ac and the Monte Carlo
runs at ss_1v08, the Monte Carlo corner; its filter_base and sim_z files from a full `make`,
the filter's THD waveforms cut to the windows the DFT reads: periods 9-12 and the last 4): every bench's meas.txt and xcheck.txt, the waveforms
and op dump the checker reads (the THD waveforms cut to the periods the DFT uses: the last 4
of gm_thd at 50 and 100 mV, periods 10-11 and the last of gm_drift), and the gm netlist the
Vdsat estimate reads (`gm.spice`, included by `gm/gm_tune/tt_1v2/corner.inc`), and the hand
sizing's meas.txt, whose xcheck.txt holds each value (`@meas`) against the transistor-level run
of the same thing (integ_ac's fu, gm_tune's G_nom and idd). It must pass.

Every other folder holds copies of good files (the sim_z cases: their own tt_1v2 pair) with one value planted (doubled, sign-swapped,
min for max, swapped with another key, a missing second value or tolerance row, a DFT window
outside the waveform) and a `case.txt` (`expect`, `pattern`, optional `table_drop KEY` and
`table_set KEY COLUMN VALUE`). `fault_skip_row` gives a row the kind `skip`, which is gone (a table
error); `fault_hand_G_doubled` and `fault_meas_*` (a run or key that is not there, a run held
against itself) prove the `@meas` second value.
`fault_*` must fail with the named key; `pass_within_tol` (G 5 % off) must still pass.
`XC_VERBOSE=1 tclsh tests/xcheck_selftest.tcl` also prints each case's FAIL lines.
