..
   ----------------------------------------------------------------------------
    crossings_figures.rst    written by doc/crossings.py from make crossings
   ----------------------------------------------------------------------------

2.1 Runs
--------

Each corner below was run once by make crossings. Times are those of the whole run.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 10 10 26 10 10

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
     - Result
     - Wall (min)
     - CPU (min)
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
     - stopped: R1 C1 C2 R3 C3 miss the filter at 1.024 V by 4.4 %
     - 13.6
     - 19.0
   * - ff_hot
     - ff
     - 1.71 V
     - 125 C
     - low
     - finished
     - 13.9
     - 19.6
   * - tt_rc_high
     - tt
     - 1.80 V
     - 27 C
     - high
     - finished
     - 11.4
     - 16.4
   * - tt_rc_low
     - tt
     - 1.80 V
     - 27 C
     - low
     - finished
     - 9.8
     - 15.6
   * - ss_hot_rc_low
     - ss
     - 1.71 V
     - 125 C
     - low
     - finished
     - 14.0
     - 21.1
   * - ff_cold_rc_high
     - ff
     - 1.89 V
     - -40 C
     - high
     - finished
     - 13.4
     - 19.8
   * - ff_hot_drift
     - ff
     - 1.89 V
     - 125 C
     - low
     - stopped: calibration fails on the measured curves: second span miss at band 7
     - 13.3
     - 17.9

2.2 Rows
--------

The table below gives each row's figure at every crossing. A figure outside its limit is marked miss, and a figure the run did not print is marked none.

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 8 8 8 8 8 8 8

   * - Row
     - Figure
     - Limit
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
     - ss_hot_rc_low
     - ff_cold_rc_high
     - ff_hot_drift
   * - vco_f_low
     - vco_f_low_ghz
     - at most 3.13 GHz
     - 2.738
     - 2.964
     - 2.756
     - 2.982
     - 2.973
     - 2.744
     - 2.953
   * - vco_f_high
     - vco_f_high_ghz
     - at least 3.27 GHz
     - 3.382
     - 3.518
     - 3.413
     - 3.528
     - 3.5
     - 3.411
     - 3.505
   * - vco_band_overlap
     - vco_overlap_min_mhz
     - at least 10 MHz
     - 32.11
     - 14.01
     - 32.48
     - 17.26
     - 13.17
     - 31.44
     - 13.35
   * - kvco_spread
     - kvco_spread
     - at most 1.35
     - 2.004 miss
     - 1.275
     - 1.362 miss
     - 1.245
     - 1.296
     - 1.77 miss
     - 1.208
   * - kvco_max
     - kvco_max_mhz_per_v
     - at most 140 MHz/V
     - 146.4 miss
     - 124.9
     - 118.3
     - 115.7
     - 124.4
     - 143.6 miss
     - 114.7
   * - kvco_min
     - kvco_min_mhz_per_v
     - at least 70 MHz/V
     - 73.06
     - 97.94
     - 86.83
     - 92.91
     - 96
     - 81.12
     - 94.96
   * - loop_bandwidth
     - loop_bw_mhz
     - 1.5 to 3 MHz
     - none
     - 2.329
     - 2.056
     - 2.152
     - 2.237
     - 1.845
     - none
   * - phase_margin
     - phase_margin_deg
     - at least 55 deg
     - none
     - 63.36
     - 63.46
     - 63.99
     - 63.34
     - 65.51
     - none
   * - ref_spur
     - ref_spur_dbc
     - at most -45 dBc
     - none
     - -78.04
     - -79.52
     - -76.85
     - -83.85
     - -81.23
     - none
   * - lock_time
     - lock_time_us
     - at most 50 us
     - none
     - 35.07
     - 35.07
     - 35.07
     - 35.07
     - 35.07
     - none
   * - div8_recovery
     - div8_recovery_max_clocks
     - at most 8
     - 5
     - 5
     - 5
     - 5
     - 5
     - 5
     - 5
   * - divide_ratio
     - div_ratio
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
   * - divide_ratio_low
     - div_ratio_low
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
   * - divide_ratio_high
     - div_ratio_high
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
   * - tap_voltage
     - vtap_v
     - 1 to 1.1 V
     - 0.911 miss
     - 1.109 miss
     - 1.024
     - 1.059
     - 1.125 miss
     - 0.9955 miss
     - 1.2 miss
   * - tap_headroom
     - tap_amp_headroom_v
     - at least 0 V
     - 0.388
     - 0.2342
     - 0.4122
     - 0.2985
     - 0.02011
     - 0.5747
     - 0.3195
   * - tail_headroom
     - tail_drain_v
     - at least 0.25 V
     - 0.1711 miss
     - 0.4829
     - 0.341
     - 0.4227
     - 0.4528
     - 0.3348
     - 0.5649
   * - pfd_reset
     - pfd_reset_ps
     - at least 150 ps
     - 287.2
     - 230.1
     - 233
     - 229.1
     - 308
     - 170.6
     - 198.4
   * - clamp_output_resistance
     - clamp_rout_ohm
     - at most 500 Ohm
     - 894.4 miss
     - 305.2
     - 393
     - 315.8
     - 313.6
     - 440.5
     - 253
   * - loop_bandwidth_window_min
     - loop_bw_min_mhz
     - at least 1.5 MHz
     - none
     - 1.892
     - 1.912
     - 1.897
     - 1.803
     - 1.758
     - none
   * - loop_bandwidth_window_max
     - loop_bw_max_mhz
     - at most 3 MHz
     - none
     - 2.538
     - 2.259
     - 2.456
     - 2.455
     - 2.764
     - none
   * - phase_margin_window
     - phase_margin_min_deg
     - at least 55 deg
     - none
     - 61.66
     - 61.33
     - 62.7
     - 61.58
     - 57.57
     - none
   * - pump_enable_step
     - vctrl_enable_step_mv
     - at most 5 mV
     - 0.5149
     - 0.3752
     - 0.2181
     - 0.4139
     - 0.5972
     - 0.1305
     - 0.3234
   * - vco_swing_min
     - vco_swing_min_mv
     - at least 300 mV
     - 212.1 miss
     - 492.6
     - 282.8 miss
     - 484
     - 542.7
     - 234.1 miss
     - 512.4
   * - vco_peak
     - vco_peak_v
     - at most 1.6 V
     - 1.244
     - 1.667 miss
     - 1.434
     - 1.594
     - 1.749 miss
     - 1.322
     - 1.774 miss
   * - vco_oxide
     - vco_oxide_v
     - at most 1.6 V
     - 1.387
     - 1.558
     - 1.488
     - 1.579
     - 1.604 miss
     - 1.521
     - 1.7 miss
   * - vco_trim_failures
     - vco_trim_failures
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - vco_calibration
     - vco_cal_failures
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1 miss

2.3 Other figures
-----------------

The bench also printed the figures below, which no row holds. A name ends in its unit where it has one.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 8 8 8 8 8

   * - Figure
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
     - ss_hot_rc_low
     - ff_cold_rc_high
     - ff_hot_drift
   * - ib_vco_ua
     - 18.08
     - 34.3
     - 21
     - 31.02
     - 39.06
     - 17.02
     - 35.12
   * - ib_cml_ua
     - 21.94
     - 25.47
     - 22
     - 29.19
     - 27.06
     - 22.9
     - 28.35
   * - ib_buf_ua
     - 21.94
     - 25.47
     - 22
     - 29.19
     - 27.06
     - 22.9
     - 28.35
   * - ib_reg_ua
     - 3.639
     - 6.918
     - 4.229
     - 6.249
     - 7.866
     - 3.434
     - 7.082
   * - ib_cp_ua
     - 3.639
     - 6.918
     - 4.229
     - 6.249
     - 7.866
     - 3.434
     - 7.082
   * - bias_startup_ua
     - 3.639
     - 6.918
     - 4.229
     - 6.249
     - 7.866
     - 3.434
     - 7.082
   * - bias_supply_ma
     - 0.3247
     - 0.4627
     - 0.3448
     - 0.4781
     - 0.5088
     - 0.3294
     - 0.4962
   * - tail_current_ma
     - 2.408
     - 5.59
     - 3.339
     - 4.996
     - 6.23
     - 2.691
     - 5.814
   * - tap_supply_ma
     - 2.53
     - 5.789
     - 3.472
     - 5.188
     - 6.439
     - 2.817
     - 6.029
   * - kvco_secant_max_mhz_per_v
     - 108.1
     - 106.6
     - 101.9
     - 101.8
     - 105.1
     - 97.52
     - 97.31
   * - kvco_secant_min_mhz_per_v
     - 104.3
     - 102.9
     - 98.04
     - 97.91
     - 102.1
     - 93.4
     - 93.68
   * - kvco_ratio_max
     - 1.366
     - 1.177
     - 1.161
     - 1.147
     - 1.183
     - 1.484
     - 1.178
   * - kvco_ratio_min
     - 0.6837
     - 0.9464
     - 0.8599
     - 0.9489
     - 0.9355
     - 0.8399
     - 1.012
   * - trim_code_min
     - 8
     - 9
     - 7
     - 8
     - 11
     - 7
     - 7
   * - trim_code_max
     - 14
     - 10
     - 10
     - 10
     - 12
     - 13
     - 9
   * - band_nearest
     - 3
     - 8
     - 4
     - 8
     - 8
     - 4
     - 8
   * - f_mid_nearest_ghz
     - 3.209
     - 3.19
     - 3.195
     - 3.201
     - 3.19
     - 3.185
     - 3.174
   * - vco_swing_max_mv
     - 371.4
     - 577.4
     - 446.3
     - 567.6
     - 644.5
     - 353.8
     - 592.3
   * - div_in_swing_mv
     - 869.4
     - 2000
     - 1159
     - 1961
     - 2199
     - 957.2
     - 2076
   * - vco_supply_ma
     - 2.608
     - 5.744
     - 3.537
     - 5.225
     - 6.341
     - 2.84
     - 5.993
   * - vctrl_load_min_ff
     - 613.6
     - 708.2
     - 700.5
     - 711.1
     - 765.2
     - 755.4
     - 669.4
   * - vctrl_load_max_ff
     - 1011
     - 1020
     - 1098
     - 1012
     - 1041
     - 1228
     - 1042
   * - vco_swing_b00_mv
     - 353.9
     - 564.3
     - 431.1
     - 555.4
     - 630.9
     - 339.2
     - 579
   * - vco_swing_b01_mv
     - 337.3
     - 553.6
     - 415.8
     - 545.6
     - 618.7
     - 325.4
     - 568.2
   * - vco_swing_b02_mv
     - 323.1
     - 544.1
     - 400.8
     - 536.9
     - 608.3
     - 313.3
     - 559.3
   * - vco_swing_b03_mv
     - 310
     - 534
     - 385.5
     - 528.1
     - 597.3
     - 301.6
     - 549.2
   * - vco_swing_b04_mv
     - 297.3
     - 530.8
     - 373.8
     - 523.8
     - 592.3
     - 294.4
     - 546.4
   * - vco_swing_b05_mv
     - 285.3
     - 521.2
     - 359.4
     - 515
     - 581.6
     - 284.1
     - 537.3
   * - vco_swing_b06_mv
     - 275.2
     - 513.3
     - 346.8
     - 507.6
     - 572.9
     - 275.2
     - 528.8
   * - vco_swing_b07_mv
     - 264.7
     - 504.3
     - 334.5
     - 499.1
     - 563
     - 266.2
     - 520.5
   * - vco_swing_b08_mv
     - 264.6
     - 542
     - 348.5
     - 531.5
     - 597
     - 282.1
     - 561
   * - vco_swing_b09_mv
     - 255.1
     - 533
     - 336.6
     - 523.3
     - 587.1
     - 273.2
     - 552.3
   * - vco_swing_b10_mv
     - 246.7
     - 525.2
     - 326.3
     - 516.1
     - 578.7
     - 265.5
     - 544.2
   * - vco_swing_b11_mv
     - 238.4
     - 516.8
     - 315.8
     - 508.1
     - 569.4
     - 257.6
     - 535.6
   * - vco_swing_b12_mv
     - 231
     - 515.7
     - 308.3
     - 506
     - 567
     - 252.7
     - 534.9
   * - vco_swing_b13_mv
     - 223.7
     - 507.4
     - 298.9
     - 497.9
     - 558.1
     - 245.6
     - 527.2
   * - vco_swing_b14_mv
     - 218.7
     - 500.3
     - 290.9
     - 491.6
     - 550.8
     - 240.3
     - 519.9
   * - vco_swing_b15_mv
     - 212.1
     - 492.6
     - 282.8
     - 484
     - 542.7
     - 234.1
     - 512.4
   * - band_3g2
     - 3
     - 8
     - 4
     - 8
     - 8
     - 4
     - none
   * - trim_3g2
     - 9
     - 10
     - 7
     - 9
     - 11
     - 8
     - none
   * - vco_vbh_v
     - 1.489
     - 1.525
     - 1.59
     - 1.586
     - 1.52
     - 1.662
     - 1.699
   * - vco_vbl_v
     - 0.8042
     - 0.9551
     - 0.9389
     - 0.9277
     - 0.9357
     - 0.9565
     - 1.11
   * - vco_cpu_s
     - 886.2
     - 935.3
     - 733.3
     - 700.9
     - 989.6
     - 894.8
     - 837.7
   * - varactor_direct_low_c_lo_ff
     - 7.48
     - 6.587
     - 7.328
     - 7.165
     - 6.706
     - 7.509
     - 6.789
   * - varactor_direct_low_c_mid_ff
     - 5.06
     - 4.309
     - 4.49
     - 4.846
     - 4.57
     - 4.769
     - 4.364
   * - varactor_direct_low_c_hi_ff
     - 2.395
     - 2.718
     - 2.342
     - 2.684
     - 2.876
     - 2.276
     - 2.718
   * - varactor_direct_low_slope_ff_per_v
     - 6.698
     - 5.096
     - 6.239
     - 5.607
     - 5.044
     - 6.235
     - 4.852
   * - varactor_direct_low_slope_max_ff_per_v
     - 10.61
     - 6.166
     - 8.932
     - 6.463
     - 5.852
     - 9.982
     - 6.018
   * - varactor_direct_low_slope_min_ff_per_v
     - 6.388
     - 4.464
     - 5.562
     - 5.806
     - 4.708
     - 6.197
     - 4.48
   * - varactor_direct_low_slope_ratio
     - 1.661
     - 1.381
     - 1.606
     - 1.113
     - 1.243
     - 1.611
     - 1.343
   * - varactor_direct_low_secant_ratio_max
     - 1.584
     - 1.21
     - 1.432
     - 1.153
     - 1.16
     - 1.601
     - 1.24
   * - varactor_direct_low_secant_ratio_min
     - 0.9536
     - 0.876
     - 0.8915
     - 1.036
     - 0.9333
     - 0.9939
     - 0.9234
   * - varactor_direct_low_centre_offset_mv
     - 11.54
     - -55.72
     - -38.59
     - -12.17
     - -37.71
     - -12.35
     - -64.7
   * - varactor_direct_high_c_lo_ff
     - 7.394
     - 6.459
     - 7.08
     - 7.018
     - 6.553
     - 7.449
     - 6.663
   * - varactor_direct_high_c_mid_ff
     - 5.03
     - 4.385
     - 4.603
     - 4.856
     - 4.628
     - 4.815
     - 4.43
   * - varactor_direct_high_c_hi_ff
     - 2.539
     - 2.898
     - 2.525
     - 2.872
     - 3.126
     - 2.357
     - 2.891
   * - varactor_direct_high_slope_ff_per_v
     - 6.394
     - 4.69
     - 5.698
     - 5.187
     - 4.514
     - 6.068
     - 4.495
   * - varactor_direct_high_slope_max_ff_per_v
     - 7.842
     - 5.582
     - 6.842
     - 5.824
     - 5.167
     - 7.943
     - 5.483
   * - varactor_direct_high_slope_min_ff_per_v
     - 6.578
     - 4.152
     - 5.689
     - 5.267
     - 4.14
     - 6.658
     - 4.14
   * - varactor_direct_high_slope_ratio
     - 1.192
     - 1.344
     - 1.203
     - 1.106
     - 1.248
     - 1.193
     - 1.324
   * - varactor_direct_high_secant_ratio_max
     - 1.226
     - 1.19
     - 1.201
     - 1.123
     - 1.145
     - 1.309
     - 1.22
   * - varactor_direct_high_secant_ratio_min
     - 1.029
     - 0.8852
     - 0.9984
     - 1.015
     - 0.9173
     - 1.097
     - 0.9211
   * - varactor_direct_high_centre_offset_mv
     - 8.021
     - -53.18
     - -29.1
     - -15.32
     - -40.95
     - -11.12
     - -63.85
   * - varactor_direct_probe_c_lo_ff
     - 7.495
     - 7.163
     - 7.422
     - 7.494
     - 7.296
     - 7.527
     - 7.314
   * - varactor_direct_probe_c_mid_ff
     - 4.976
     - 3.777
     - 4.195
     - 4.619
     - 4.11
     - 4.55
     - 3.829
   * - varactor_direct_probe_c_hi_ff
     - 2.342
     - 2.336
     - 2.252
     - 2.317
     - 2.369
     - 2.226
     - 2.302
   * - varactor_direct_probe_slope_ff_per_v
     - 6.786
     - 6.358
     - 6.47
     - 6.478
     - 6.491
     - 6.317
     - 5.972
   * - varactor_direct_probe_slope_max_ff_per_v
     - 14.34
     - 11.05
     - 13.65
     - 13.6
     - 11.69
     - 15.33
     - 10.84
   * - varactor_direct_probe_slope_min_ff_per_v
     - 3.541
     - 3.447
     - 4.361
     - 5.152
     - 4.125
     - 4.919
     - 3.549
   * - varactor_direct_probe_slope_ratio
     - 4.049
     - 3.206
     - 3.13
     - 2.64
     - 2.833
     - 3.116
     - 3.055
   * - varactor_direct_probe_secant_ratio_max
     - 2.112
     - 1.739
     - 2.11
     - 2.099
     - 1.801
     - 2.426
     - 1.816
   * - varactor_direct_probe_secant_ratio_min
     - 0.5218
     - 0.5422
     - 0.674
     - 0.7952
     - 0.6356
     - 0.7787
     - 0.5943
   * - varactor_direct_probe_centre_offset_mv
     - 4.67
     - -93.83
     - -47.04
     - -21.08
     - -61.81
     - -21.28
     - -92.71
   * - varactor_coupled_low_c_lo_ff
     - 11.85
     - 10.07
     - 11.66
     - 10.79
     - 10.04
     - 12.09
     - 10.61
   * - varactor_coupled_low_c_mid_ff
     - 9.176
     - 7.777
     - 9.034
     - 8.668
     - 7.83
     - 9.6
     - 8.291
   * - varactor_coupled_low_c_hi_ff
     - 7.362
     - 5.772
     - 6.762
     - 6.381
     - 5.905
     - 7.47
     - 5.986
   * - varactor_coupled_low_slope_ff_per_v
     - 5.915
     - 5.657
     - 6.132
     - 5.522
     - 5.445
     - 5.503
     - 5.506
   * - varactor_coupled_low_slope_max_ff_per_v
     - 8.207
     - 6.529
     - 7.191
     - 6.021
     - 6.323
     - 8.135
     - 6.38
   * - varactor_coupled_low_slope_min_ff_per_v
     - 4.012
     - 5.44
     - 5.142
     - 5.444
     - 5.236
     - 4.586
     - 5.595
   * - varactor_coupled_low_slope_ratio
     - 2.046
     - 1.2
     - 1.398
     - 1.106
     - 1.208
     - 1.774
     - 1.14
   * - varactor_coupled_low_secant_ratio_max
     - 1.388
     - 1.154
     - 1.173
     - 1.09
     - 1.161
     - 1.478
     - 1.159
   * - varactor_coupled_low_secant_ratio_min
     - 0.6784
     - 0.9617
     - 0.8386
     - 0.9858
     - 0.9615
     - 0.8334
     - 1.016
   * - varactor_coupled_low_centre_offset_mv
     - -52.5
     - -21.78
     - -25.48
     - 13.38
     - -22.45
     - -21.98
     - -0.8938
   * - varactor_coupled_high_c_lo_ff
     - 11.65
     - 10.01
     - 11.44
     - 10.7
     - 9.969
     - 12.02
     - 10.53
   * - varactor_coupled_high_c_mid_ff
     - 9.36
     - 7.793
     - 9.175
     - 8.686
     - 7.85
     - 9.692
     - 8.29
   * - varactor_coupled_high_c_hi_ff
     - 7.179
     - 5.914
     - 6.752
     - 6.445
     - 6.076
     - 7.34
     - 6.103
   * - varactor_coupled_high_slope_ff_per_v
     - 5.893
     - 5.392
     - 5.866
     - 5.322
     - 5.127
     - 5.575
     - 5.271
   * - varactor_coupled_high_slope_max_ff_per_v
     - 6.561
     - 6.319
     - 6.305
     - 5.999
     - 5.989
     - 6.692
     - 6.151
   * - varactor_coupled_high_slope_min_ff_per_v
     - 5.438
     - 5.121
     - 5.841
     - 5.062
     - 4.857
     - 5.343
     - 5.425
   * - varactor_coupled_high_slope_ratio
     - 1.206
     - 1.234
     - 1.08
     - 1.185
     - 1.233
     - 1.252
     - 1.134
   * - varactor_coupled_high_secant_ratio_max
     - 1.113
     - 1.172
     - 1.075
     - 1.127
     - 1.168
     - 1.2
     - 1.167
   * - varactor_coupled_high_secant_ratio_min
     - 0.9229
     - 0.9499
     - 0.9957
     - 0.9511
     - 0.9473
     - 0.9583
     - 1.029
   * - varactor_coupled_high_centre_offset_mv
     - -8.419
     - -26.56
     - 12.62
     - 19
     - -28.76
     - 1.95
     - -4.081
   * - varactor_coupled_probe_c_lo_ff
     - 11.91
     - 10.41
     - 11.83
     - 11.22
     - 10.42
     - 12.11
     - 11.04
   * - varactor_coupled_probe_c_mid_ff
     - 9.032
     - 7.757
     - 8.857
     - 8.35
     - 7.784
     - 9.417
     - 8.129
   * - varactor_coupled_probe_c_hi_ff
     - 7.511
     - 5.227
     - 6.938
     - 6.527
     - 5.308
     - 7.591
     - 5.539
   * - varactor_coupled_probe_slope_ff_per_v
     - 5.793
     - 6.825
     - 6.127
     - 5.876
     - 6.731
     - 5.385
     - 6.56
   * - varactor_coupled_probe_slope_max_ff_per_v
     - 10.49
     - 7.569
     - 10.08
     - 9.652
     - 7.164
     - 10.7
     - 8.265
   * - varactor_coupled_probe_slope_min_ff_per_v
     - 3.657
     - 5.07
     - 3.829
     - 3.624
     - 4.776
     - 4.049
     - 4.672
   * - varactor_coupled_probe_slope_ratio
     - 2.87
     - 1.493
     - 2.633
     - 2.663
     - 1.5
     - 2.643
     - 1.769
   * - varactor_coupled_probe_secant_ratio_max
     - 1.812
     - 1.109
     - 1.646
     - 1.643
     - 1.064
     - 1.987
     - 1.26
   * - varactor_coupled_probe_secant_ratio_min
     - 0.6312
     - 0.7428
     - 0.625
     - 0.6167
     - 0.7096
     - 0.7519
     - 0.7123
   * - varactor_coupled_probe_centre_offset_mv
     - -75.71
     - -11.89
     - -70.75
     - -76.07
     - -15.73
     - -40.43
     - -26.71
   * - div2_cml_out_swing_mv
     - 1122
     - 702.7
     - 1135
     - 1020
     - 652.8
     - 1230
     - 848.8
   * - clk1g6_swing_pct
     - 100.4
     - 101.8
     - 102.3
     - 102.3
     - 99.18
     - 102.8
     - 102
   * - duty_1g6_pct
     - 48.28
     - 49.97
     - 50.09
     - 50.29
     - 49.07
     - 49.86
     - 50.58
   * - outbuf_swing_mv
     - 613.1
     - 520.9
     - 616.1
     - 583.8
     - 509.5
     - 639.6
     - 568.5
   * - div_delay_ps
     - 920.6
     - 812.3
     - 863.5
     - 865.2
     - 882.5
     - 671.5
     - 700.3
   * - div8_unused_states_tried
     - 8
     - 8
     - 8
     - 8
     - 8
     - 8
     - 8
   * - refbuf_delay_ps
     - 450.5
     - 337.4
     - 365.1
     - 365.1
     - 429
     - 320.4
     - 304.9
   * - refbuf_hysteresis_mv
     - 592.3
     - 348.3
     - 455.3
     - 455.3
     - 396.3
     - 494.2
     - 366.1
   * - outbuf_ma
     - 2.004
     - 2.427
     - 2.095
     - 2.731
     - 2.313
     - 2.227
     - 2.75
   * - div2_cml_ma
     - 1.972
     - 2.388
     - 2.075
     - 2.691
     - 2.207
     - 2.207
     - 2.721
   * - cml2cmos_ma
     - 0.6727
     - 0.7667
     - 0.745
     - 0.7483
     - 0.71
     - 0.7931
     - 0.8786
   * - div2_tspc_ma
     - 0.03624
     - 0.0391
     - 0.03916
     - 0.03914
     - 0.03836
     - 0.04009
     - 0.04409
   * - div8_ma
     - 0.07671
     - 0.08627
     - 0.08371
     - 0.08383
     - 0.08104
     - 0.08763
     - 0.09801
   * - refbuf_ma
     - 0.01397
     - 0.01625
     - 0.01552
     - 0.01552
     - 0.01481
     - 0.01704
     - 0.01869
   * - icp_up_ua
     - 336.1
     - 416.2
     - 350.1
     - 463.8
     - 417.1
     - 377.9
     - 462.7
   * - icp_dn_ua
     - 336.2
     - 416.9
     - 350.4
     - 464.2
     - 417.6
     - 378.2
     - 463.5
   * - icp_mismatch_pct
     - 0.07568
     - 0.3261
     - 0.1556
     - 0.2359
     - 0.2718
     - 0.1698
     - 0.368
   * - cp_ripple_mv
     - 0.5968
     - 1.349
     - 0.5301
     - 0.7762
     - 1.098
     - 0.6873
     - 1.147
   * - r1_kohm
     - 12.25
     - 10.07
     - 12.68
     - 9.433
     - 9.96
     - 12.36
     - 10.06
   * - c1_pf
     - 67.38
     - 53.2
     - 67.38
     - 53.12
     - 53.16
     - 67.38
     - 53.19
   * - c2_pf
     - 0.6712
     - 0.5331
     - 0.666
     - 0.5368
     - 0.5423
     - 0.6595
     - 0.5317
   * - r3_kohm
     - 2.206
     - 1.817
     - 2.278
     - 1.71
     - 1.797
     - 2.23
     - 1.817
   * - c3_pf
     - 0.2339
     - 0.1808
     - 0.2339
     - 0.1808
     - 0.1808
     - 0.2339
     - 0.1808
   * - vlo_v
     - 0.4275
     - 0.4275
     - 0.45
     - 0.45
     - 0.4275
     - 0.4725
     - 0.4725
   * - vmid_v
     - 0.8075
     - 0.8075
     - 0.85
     - 0.85
     - 0.8075
     - 0.8925
     - 0.8925
   * - vhi_v
     - 1.188
     - 1.188
     - 1.25
     - 1.25
     - 1.188
     - 1.312
     - 1.312
   * - vicp_v
     - 0.19
     - 0.19
     - 0.2
     - 0.2
     - 0.19
     - 0.21
     - 0.21
   * - clamp_pump_error_mv
     - 35.65
     - 13.03
     - 13.82
     - 11.91
     - 9.154
     - 21.48
     - 13.99
   * - clamp_c1_error_mv
     - 49.94
     - 13.03
     - 13.83
     - 11.91
     - 9.154
     - 21.51
     - 13.99
   * - vctrl_release_step_mv
     - 3.45
     - 3.88
     - 3.853
     - 4.642
     - 3.185
     - 5.649
     - 3.448
   * - steady_charge_fc
     - 0.7962
     - 1.125
     - 1.408
     - 1.687
     - -0.1452
     - 1.34
     - 0.4062
   * - cold_band
     - none
     - 8
     - 4
     - 8
     - 8
     - 4
     - none
   * - cold_trim
     - none
     - 10
     - 7
     - 8
     - 11
     - 8
     - none
   * - cold_cal_fail
     - none
     - 0
     - 0
     - 0
     - 0
     - 0
     - none
   * - cold_lock
     - none
     - 1
     - 1
     - 1
     - 1
     - 1
     - none
   * - lock_band
     - none
     - 8
     - 4
     - 8
     - 8
     - 4
     - none
   * - lock_trim
     - none
     - 10
     - 7
     - 9
     - 11
     - 8
     - none
   * - lock_vctrl_v
     - none
     - 0.8891
     - 0.8978
     - 0.8362
     - 0.8976
     - 1.027
     - none
   * - kvco_lock_mhz_per_v
     - none
     - 118.6
     - 100.4
     - 104.3
     - 115
     - 84.44
     - none
   * - lock_window_lo_v
     - none
     - 0.5858
     - 0.6291
     - 0.6387
     - 0.5833
     - 0.6857
     - none
   * - lock_window_hi_v
     - none
     - 1.001
     - 1.099
     - 1.096
     - 0.9968
     - 1.127
     - none
   * - fit_r1_kohm
     - none
     - 9.98
     - 12.51
     - 9.354
     - 9.868
     - 12.22
     - none
   * - fit_c1_pf
     - none
     - 53.2
     - 67.41
     - 53.18
     - 53.18
     - 67.41
     - none
   * - fit_c2_pf
     - none
     - 0.5545
     - 0.7189
     - 0.5463
     - 0.4995
     - 0.6858
     - none
   * - fit_r3_kohm
     - none
     - 1.741
     - 2.259
     - 1.639
     - 1.634
     - 2.157
     - none
   * - fit_c3_pf
     - none
     - 1.069
     - 1.023
     - 1.135
     - 1.182
     - 1.031
     - none
   * - fit_error_pct
     - none
     - 0.6276
     - 0.5503
     - 1.019
     - 1.207
     - 0.8811
     - none
   * - pump_offset_ps
     - none
     - -2.701
     - -4.071
     - -3.691
     - 0.356
     - -3.589
     - none
   * - loop_delay_ns
     - none
     - 5.812
     - 5.864
     - 5.865
     - 5.882
     - 5.671
     - none
   * - model_cpu_s
     - none
     - 14.21
     - 16.07
     - 10.09
     - 25.28
     - 11.2
     - none

2.4 Misses
----------

The table below repeats every miss of section 2.2, corner by corner.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - Corner
     - Row
     - Figure
     - Limit
   * - ss_cold
     - kvco_spread
     - 2.004
     - at most 1.35
   * - ss_cold
     - kvco_max
     - 146.4
     - at most 140 MHz/V
   * - ss_cold
     - loop_bandwidth
     - none
     - 1.5 to 3 MHz
   * - ss_cold
     - phase_margin
     - none
     - at least 55 deg
   * - ss_cold
     - ref_spur
     - none
     - at most -45 dBc
   * - ss_cold
     - lock_time
     - none
     - at most 50 us
   * - ss_cold
     - tap_voltage
     - 0.911
     - 1 to 1.1 V
   * - ss_cold
     - tail_headroom
     - 0.1711
     - at least 0.25 V
   * - ss_cold
     - clamp_output_resistance
     - 894.4
     - at most 500 Ohm
   * - ss_cold
     - loop_bandwidth_window_min
     - none
     - at least 1.5 MHz
   * - ss_cold
     - loop_bandwidth_window_max
     - none
     - at most 3 MHz
   * - ss_cold
     - phase_margin_window
     - none
     - at least 55 deg
   * - ss_cold
     - vco_swing_min
     - 212.1
     - at least 300 mV
   * - ff_hot
     - tap_voltage
     - 1.109
     - 1 to 1.1 V
   * - ff_hot
     - vco_peak
     - 1.667
     - at most 1.6 V
   * - tt_rc_high
     - kvco_spread
     - 1.362
     - at most 1.35
   * - tt_rc_high
     - vco_swing_min
     - 282.8
     - at least 300 mV
   * - ss_hot_rc_low
     - tap_voltage
     - 1.125
     - 1 to 1.1 V
   * - ss_hot_rc_low
     - vco_peak
     - 1.749
     - at most 1.6 V
   * - ss_hot_rc_low
     - vco_oxide
     - 1.604
     - at most 1.6 V
   * - ff_cold_rc_high
     - kvco_spread
     - 1.77
     - at most 1.35
   * - ff_cold_rc_high
     - kvco_max
     - 143.6
     - at most 140 MHz/V
   * - ff_cold_rc_high
     - tap_voltage
     - 0.9955
     - 1 to 1.1 V
   * - ff_cold_rc_high
     - vco_swing_min
     - 234.1
     - at least 300 mV
   * - ff_hot_drift
     - loop_bandwidth
     - none
     - 1.5 to 3 MHz
   * - ff_hot_drift
     - phase_margin
     - none
     - at least 55 deg
   * - ff_hot_drift
     - ref_spur
     - none
     - at most -45 dBc
   * - ff_hot_drift
     - lock_time
     - none
     - at most 50 us
   * - ff_hot_drift
     - tap_voltage
     - 1.2
     - 1 to 1.1 V
   * - ff_hot_drift
     - loop_bandwidth_window_min
     - none
     - at least 1.5 MHz
   * - ff_hot_drift
     - loop_bandwidth_window_max
     - none
     - at most 3 MHz
   * - ff_hot_drift
     - phase_margin_window
     - none
     - at least 55 deg
   * - ff_hot_drift
     - vco_peak
     - 1.774
     - at most 1.6 V
   * - ff_hot_drift
     - vco_oxide
     - 1.7
     - at most 1.6 V
   * - ff_hot_drift
     - vco_calibration
     - 1
     - at most 0
