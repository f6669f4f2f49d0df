# Short forms against long forms

`make xcheck` (flow/short.tcl, spec/short.tsv) in the full `make -j8` of commit fb26609 (a clean clone, `taskset -c 2-7`,
HOME unset: green in 2002 s) held every figure of make test's short forms against make's long forms at the six corners:

    short: filt_thd  long   3123.8 s, short    365.8 s (12 %)
    short: sim_osc   long    753.3 s, short    236.1 s (31 %)
    short: sim_tune  long    905.7 s, short    489.5 s (54 %)
    short: sim_z     long   1374.3 s, short    404.9 s (29 %)
    short: 732 ok, 0 failed

The seconds are each form's own (form.txt), summed over the six corners and every block. The filter's THD
(filter_base), per key over the six corners:

?? short filter_base/filt_thd/ff_1v08 thd100_pct: make only: long 0.512742, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v08 thd150_pct: make only: long 0.645294, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v08 thd200_pct: make only: long 1.07054, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v08 vout100: make only: long 0.121586, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v08 vout150: make only: long 0.168031, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v08 vout200: make only: long 0.204426, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v08 drift100_pct: make only: long -0.0201863, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v08 drift150_pct: make only: long -0.00135767, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v08 drift200_pct: make only: long -0.0228162, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v08 v1pct: make only: long 0.192401, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v08 vo1pct: make only: long 0.1991, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v08 dr_db: make only: long 49.0089, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v08 fom_amp_J: make only: long 2.48725e-14, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v08 fom_pow_J: make only: long 8.81609e-17, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v2 thd100_pct: make only: long 0.552884, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v2 thd150_pct: make only: long 0.681642, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v2 thd200_pct: make only: long 0.995774, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v2 vout100: make only: long 0.124693, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v2 vout150: make only: long 0.17366, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v2 vout200: make only: long 0.212548, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v2 drift100_pct: make only: long -0.0207229, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v2 drift150_pct: make only: long -0.0160396, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v2 drift200_pct: make only: long -0.0225953, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v2 v1pct: make only: long 0.2, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v2 vo1pct: make only: long 0.212548, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v2 dr_db: make only: long 49.5459, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v2 fom_amp_J: make only: long 2.58421e-14, not measured by the short form ok

?? short filter_base/filt_thd/ff_1v2 fom_pow_J: make only: long 8.6106e-17, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v08 thd100_pct: make only: long 0.447082, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v08 thd150_pct: make only: long 0.896094, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v08 thd200_pct: make only: long 1.29503, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v08 vout100: make only: long 0.109718, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v08 vout150: make only: long 0.150574, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v08 vout200: make only: long 0.185003, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v08 drift100_pct: make only: long -0.00355741, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v08 drift150_pct: make only: long -0.00036891, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v08 drift200_pct: make only: long -0.0222873, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v08 v1pct: make only: long 0.163423, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v08 vo1pct: make only: long 0.160101, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v08 dr_db: make only: long 48.4893, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v08 fom_amp_J: make only: long 3.05681e-14, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v08 fom_pow_J: make only: long 1.15028e-16, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v2 thd100_pct: make only: long 0.487651, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v2 thd150_pct: make only: long 0.494417, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v2 thd200_pct: make only: long 0.747126, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v2 vout100: make only: long 0.115996, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v2 vout150: make only: long 0.166163, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v2 vout200: make only: long 0.207385, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v2 drift100_pct: make only: long 0.00834364, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v2 drift150_pct: make only: long 0.00952287, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v2 drift200_pct: make only: long 0.0181811, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v2 v1pct: make only: long 0.2, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v2 vo1pct: make only: long 0.207385, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v2 dr_db: make only: long 50.6986, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v2 fom_amp_J: make only: long 2.62345e-14, not measured by the short form ok

?? short filter_base/filt_thd/ss_1v2 fom_pow_J: make only: long 7.65498e-17, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v08 thd100_pct: make only: long 0.435348, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v08 thd150_pct: make only: long 0.447956, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v08 thd200_pct: make only: long 0.968138, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v08 vout100: make only: long 0.117216, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v08 vout150: make only: long 0.164087, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v08 vout200: make only: long 0.201675, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v08 drift100_pct: make only: long -0.0284535, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v08 drift150_pct: make only: long -0.0283858, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v08 drift200_pct: make only: long -0.0404902, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v08 v1pct: make only: long 0.2, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v08 vo1pct: make only: long 0.201675, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v08 dr_db: make only: long 49.8268, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v08 fom_amp_J: make only: long 2.44383e-14, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v08 fom_pow_J: make only: long 7.88376e-17, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v2 thd100_pct: make only: long 0.518795, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v2 thd150_pct: make only: long 0.57837, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v2 thd200_pct: make only: long 0.721847, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v2 vout100: make only: long 0.1204, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v2 vout150: make only: long 0.171862, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v2 vout200: make only: long 0.214383, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v2 drift100_pct: make only: long -0.0235155, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v2 drift150_pct: make only: long -0.0288933, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v2 drift200_pct: make only: long -0.0314541, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v2 v1pct: make only: long 0.2, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v2 vo1pct: make only: long 0.214383, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v2 dr_db: make only: long 50.3223, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v2 fom_amp_J: make only: long 2.55256e-14, not measured by the short form ok

?? short filter_base/filt_thd/tt_1v2 fom_pow_J: make only: long 7.77792e-17, not measured by the short form ok

| key | long (6 corners) | short | largest difference | tolerance |
|---|---|---|---|---|
| thd_pct | 0.2573 .. 0.3524 | 0.2573 .. 0.3524 | rel 0.00126 (ss_1v2) | 0.03 |
| thd_e_pct | 0.2573 .. 0.3524 | 0.2573 .. 0.3524 | rel 0 (ff_1v08) | 0.001 |
| thd50_pct | 0.2571 .. 0.3473 | 0.2573 .. 0.3474 | rel 0.0017 (tt_1v08) | 0.03 |
| vout50 | 0.05773 .. 0.06532 | 0.05774 .. 0.06536 | rel 0.000763 (ff_1v08) | 0.005 |
| drift50_pct | -0.01636 .. 0.003804 | -0.05732 .. -0.001643 | abs 0.041 (ff_1v08) | 0.05 |
| drift_max_pct | 0.01818 .. 0.04049 | 0.001643 .. 0.05732 | abs 0.0345 (ff_1v08) | 0.1 |
| gain_vrow | 1.156 .. 1.308 | 1.156 .. 1.309 | rel 0.000788 (ff_1v08) | 0.005 |
| idd_sig | 3.067e-05 .. 3.285e-05 | 3.067e-05 .. 3.285e-05 | rel 0.000434 (ff_1v08) | 0.003 |
| f0_s | 2.011e+06 .. 2.481e+06 | 2.01e+06 .. 2.48e+06 | rel 0.000468 (ff_1v08) | 0.002 |
| f0_shift_pct | -0.3499 .. 0.9143 | -0.3443 .. 0.8671 | abs 0.0472 (ff_1v08) | 0.1 |
| gain_settle | 0.9854 .. 0.9937 | 0.9862 .. 0.9936 | rel 0.000788 (ff_1v08) | 0.005 |
| ls_static | 0.06857 .. 0.2187 | 0.06857 .. 0.2187 | rel 0 (ff_1v08) | 0.0001 |
| ls_margin | 0.005798 .. 0.148 | 0.005786 .. 0.1479 | abs 9.31e-05 (ff_1v08) | 0.002 |

The curve's other amplitudes, the 1 % input, the dynamic range and the figures of merit (14 keys) are the long
form's alone (makeonly): make test's check prints their rows "make only (long form)". The simulators' figures
(sim_z, sim_tune, sim_osc) read the same to the digit in both forms (run/short/ against run/ of that make).
