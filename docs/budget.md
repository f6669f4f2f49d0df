# The CPU budget of a make test

The table `make test` printed at its end (`flow/budget.tcl`, from run/budget/ of that run), in `.ci/run` on a clean
clone of commit fb26609 with `taskset -c 0,1` (2 cores) and HOME unset: green in 1107 s (18.5 minutes), 2162 CPU-seconds in
the records, 2165 in make's process tree. README.md ("The CPU budget") reads it and projects what more filters cost.

```
BUDGET: 237 records since 2026-12-18 19:08:01; CPU = user + system of each command's process tree, wall = its elapsed time, each summed
                                             runs corners             cpu_s    wall_s
benches: kind x block, summed over its corners
  gm_se x gm                                    3 3                   204.7     205.1
  filt_thd x filter_base                        3 3                   136.7     137.0
  filt_tune x filter_base                       3 3                    76.2      76.2
  sim_sw x sim_C                                3 3                    59.9      60.1
  sim_tune x sim_C                              3 3                    58.8      58.9
  sim_z x sim_C                                 3 3                    58.2      58.3
  filt_mc x filter_base                         1 1                    48.1      48.3
  sim_tune x sim_FDNR                           3 3                    42.0      42.0
  sim_tune x sim_FDNC                           3 3                    40.7      40.7
  hand x m1_C                                   3 3                    38.7      38.7
  hand x m1_A                                   3 3                    37.5      37.6
  filt_ac x filter_base                         3 3                    36.9      36.9
  gm_cand x cand/att                            1 1                    36.8      36.8
  sim_osc x sim_FDNR                            3 3                    35.0      35.0
  gm_thd x gm                                   3 3                    34.8      34.9
  gm_thd x gm_q                                 3 3                    34.1      34.1
  gm_thd x gm_n                                 3 3                    33.9      33.9
  sim_z x sim_FDNC                              3 3                    32.6      32.7
  sim_z x sim_L                                 3 3                    32.3      32.4
  hand x m1_B                                   3 3                    31.4      31.4
  sim_tune x sim_L                              3 3                    29.7      29.7
  filt_osc x filter_base                        3 3                    29.1      29.1
  sim_osc x sim_C                               3 3                    24.9      25.0
  sim_tune x sim_R                              3 3                    22.1      22.1
  integ_ac x integ_pex                          3 3                    20.3      20.4
  sim_z x sim_FDNR                              3 3                    18.1      18.1
  sim_z x sim_R                                 3 3                    17.2      17.2
  sim_osc x sim_FDNC                            3 3                    16.8      16.8
  hand x m1_base                                3 3                    16.8      16.8
  sim_sw x sim_R                                3 3                    14.3      14.3
  gm_drift x gm                                 3 3                    12.6      12.6
  sim_mc x sim_FDNR                             2 1                    11.3      11.3
  sim_mc x sim_C                                2 1                    10.8      10.8
  sim_osc x sim_L                               3 3                     9.9      10.0
  sim_paper x sim_C                             1 1                     9.4       9.4
  gm_cand x cand/pd                             1 1                     8.9       8.9
  gm_port x gm                                  3 3                     8.7       8.7
  gm_port x gm_q                                3 3                     8.7       8.7
  gm_port x gm_n                                3 3                     8.6       8.6
  gm_supply x gm                                3 3                     7.8       7.8
  gm_tune x gm                                  3 3                     6.1       6.1
  sim_mc x sim_FDNC                             2 1                     6.0       6.0
  gm_tune x gm_q                                3 3                     5.9       5.9
  gm_tune x gm_n                                3 3                     5.9       5.9
  gm_mc x gm                                    2 1                     5.7       5.7
  sim_osc x sim_R                               3 3                     5.4       5.4
  gm_cand x cand/multitanh                      1 1                     4.6       4.6
  gm_ac x gm_q                                  3 3                     4.5       4.5
  sim_paper x sim_L                             1 1                     4.4       4.4
  gm_ac x gm_n                                  3 3                     4.4       4.4
  gm_ac x gm                                    3 3                     4.3       4.3
  gm_cand x cand/xtie                           1 1                     4.2       4.2
  gm_cand x cand/degen                          1 1                     4.1       4.1
  gm_cand x cand/inversion                      1 1                     4.0       4.0
  sim_mc x sim_L                                2 1                     3.8       4.2
  gm_cand x cand/iso                            1 1                     3.8       3.8
  integ_ac x integ                              3 3                     2.4       2.4
  sim_mc x sim_R                                2 1                     2.0       2.4
  integ_mc x integ                              2 1                     1.5       1.6
  gm_noise x gm_q                               3 3                     0.8       0.8
  gm_noise x gm_n                               3 3                     0.8       0.8
  gm_noise x gm                                 3 3                     0.8       0.8
  gm_dr x gm                                    3 3                     0.3       0.3
  gm_cand_bias x cand/att                       1 1                     0.2       0.2
  gm_cand_bias x cand/pd                        1 1                     0.2       0.2
  gm_cand_bias x cand/multitanh                 1 1                     0.2       0.2
  gm_cand_bias x cand/xtie                      1 1                     0.2       0.2
  gm_cand_bias x cand/degen                     1 1                     0.1       0.1
  gm_cand_bias x cand/inversion                 1 1                     0.1       0.1
  gm_cand_bias x cand/iso                       1 1                     0.1       0.1
  devchar x hand                                1 1                     0.1       0.1
  hand x hand                                   1 1                     0.0       0.0
  subtotal, 72 rows                           171                    1502.2    1505.2
sign-off steps (flow/layout.tcl): step x block, summed over its variants
  drc x integ                                   1 good                 15.5      15.6
  lvs x integ                                   1 good                  3.5       3.6
  build x integ                                 2 good,roundtrip        3.5       3.5
  pex x integ                                   2 roundtrip,good        1.8       1.8
  conn x integ                                  1 good                  0.2       0.2
  netgen x integ                                2 roundtrip,good        0.2       0.2
  ring x integ                                  1 good                  0.2       0.2
  roundtrip x integ                             1 roundtrip             0.1       0.1
  area x integ                                  1 good                  0.1       0.1
  subtotal, 9 rows                             12                      25.1      25.3
planted faults (make faults)
  island                                        1 -                    32.4      33.0
  cap_quarter                                   1 -                    31.2      32.9
  ring_tie_cut                                  1 -                    29.6      30.3
  half_width                                    1 -                    24.2      25.7
  out_open                                      1 -                    23.0      24.6
  lvs_port_swap                                 1 -                    22.8      23.3
  ring_contact_gap_2p9                          1 -                    22.5      23.2
  lvs_w_klayout                                 1 -                    22.3      23.0
  ring_gap                                      1 -                    22.2      22.7
  spacing                                       1 -                    22.0      23.6
  finger_split                                  1 -                    22.0      22.8
  ring_removed                                  1 -                    21.8      22.3
  spacing_0p205                                 1 -                    21.6      22.2
  ring_m1_break                                 1 -                    21.6      22.3
  ring_contact_gap_3p1                          1 -                    21.5      22.4
  vss_via_cut                                   1 -                    21.4      22.1
  vdd_via_cut                                   1 -                    21.3      22.1
  ring_contacts_thinned                         1 -                    21.3      22.1
  spacing_0p210                                 1 -                    17.8      18.2
  ng_change                                     1 -                     6.8       7.0
  lvs_w_inside_netgen                           1 -                     6.6       6.7
  lvs_w_netgen                                  1 -                     6.6       6.7
  conn_w_inside                                 1 -                     6.5       6.6
  conn_w_past                                   1 -                     6.4       6.6
  harness                                       1 -                     5.8       5.9
  roundtrip_trust                               1 -                     2.8       2.9
  pin_order                                     1 -                     2.7       2.7
  subtotal, 27 rows                            27                     486.6     504.1
self-tests, checks and reports: target: script
  selftest: xcheck_selftest                     1 -                    57.0      58.6
  selftest: spec_consistency                    1 -                    34.7      36.2
  runtests: pex_repeat                          1 -                    15.9      16.0
  selftest: gates                               1 -                     7.9       9.4
  xcheck: xcheck                                1 -                     7.0       7.0
  runtests: docgen_missing                      1 -                     4.4       4.4
  runtests: signoff_selftest                    1 -                     4.4       4.5
  runtests: datasheet_check                     1 -                     4.0       4.0
  selftest: check_selftest                      1 -                     3.1       3.9
  selftest: budget_selftest                     1 -                     2.0       2.9
  selftest: minmax                              1 -                     1.7       2.1
  candidates-ci: xcheck                         1 -                     1.4       1.4
  selftest: short_selftest                      1 -                     1.0       1.3
  selftest: flow_selftest                       1 -                     0.8       0.8
  selftest: badinput                            1 -                     0.6       0.8
  selftest: spec_text                           1 -                     0.6       0.6
  selftest: frozen_table                        1 -                     0.1       0.2
  selftest: parts_text                          1 -                     0.1       0.1
  selftest: filt_second                         1 -                     0.1       0.1
  runtests: drc_selftest                        1 -                     0.1       0.1
  check: check                                  1 -                     0.1       0.1
  selftest: sim_second                          1 -                     0.0       0.0
  selftest: deck_largest                        1 -                     0.0       0.0
  selftest: misses_selftest                     1 -                     0.0       0.0
  check: misses                                 1 -                     0.0       0.0
  subtotal, 25 rows                            25                     147.0     154.5
netlists and other files: script: target
  netlist: run/netlist/integ.spice              1 -                     1.4       1.4
  filt: run/netlist/filter_base_probe.spice     1 -                     0.0       0.0
  subtotal, 2 rows                              2                       1.5       1.5
total                                         237                    2162.4    2190.5  (36.0 CPU-minutes)
largest row: gm_se x gm (bench), 204.7 s, 9 % of the records' CPU
elapsed since the stamp: 1106.3 s
make (pid 21503): its process tree 2165.3 s CPU in 1106.6 s elapsed; in no record 2.9 s (make itself and its $(shell) calls, kit, touch, lines not timed)
```
