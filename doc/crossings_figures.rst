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
     - finished
     - 14.7
     - 24.2
   * - ff_hot
     - ff
     - 1.71 V
     - 125 C
     - low
     - not run
     - 
     - 
   * - tt_rc_high
     - tt
     - 1.80 V
     - 27 C
     - high
     - not run
     - 
     - 
   * - tt_rc_low
     - tt
     - 1.80 V
     - 27 C
     - low
     - not run
     - 
     - 
   * - ss_hot_rc_low
     - ss
     - 1.71 V
     - 125 C
     - low
     - not run
     - 
     - 
   * - ff_cold_rc_high
     - ff
     - 1.89 V
     - -40 C
     - high
     - not run
     - 
     - 
   * - tt_vdd_low
     - tt
     - 1.71 V
     - 27 C
     - nominal
     - not run
     - 
     - 
   * - tt_vdd_high
     - tt
     - 1.89 V
     - 27 C
     - nominal
     - not run
     - 
     - 
   * - ff_hot_drift
     - ff
     - 1.89 V
     - 125 C
     - low
     - not run
     - 
     - 
   * - ff_warm_rc_high
     - ff
     - 1.89 V
     - 90 C
     - high
     - finished
     - 14.2
     - 23.2

2.2 Rows
--------

The table below gives each row's figure at every crossing. A figure outside its limit is marked miss, and a figure the run did not print is marked none.

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 8 8

   * - Row
     - Figure
     - Limit
     - ss_cold
     - ff_warm_rc_high
   * - vco_f_low
     - vco_f_low_ghz
     - at most 3.13 GHz
     - 2.767
     - 2.733
   * - vco_f_high
     - vco_f_high_ghz
     - at least 3.27 GHz
     - 3.382
     - 3.402
   * - vco_band_overlap
     - vco_overlap_min_mhz
     - at least 10 MHz
     - 35.41
     - 27.63
   * - kvco_spread
     - kvco_spread
     - at most 1.35
     - 1.275
     - 1.12
   * - kvco_max
     - kvco_max_mhz_per_v
     - at most 140 MHz/V
     - 123.5
     - 117.6
   * - kvco_min
     - kvco_min_mhz_per_v
     - at least 70 MHz/V
     - 96.83
     - 105
   * - loop_bandwidth
     - loop_bw_mhz
     - 1.5 to 3 MHz
     - 2.135
     - 2.155
   * - phase_margin
     - phase_margin_deg
     - at least 55 deg
     - 61.73
     - 61.99
   * - ref_spur
     - ref_spur_dbc
     - at most -45 dBc
     - -82.81
     - -97.93
   * - lock_time
     - lock_time_us
     - at most 50 us
     - 35.07
     - 47.31
   * - div8_recovery
     - div8_recovery_max_clocks
     - at most 8
     - 5
     - 5
   * - divide_ratio
     - div_ratio
     - 32
     - 32
     - 32
   * - divide_ratio_low
     - div_ratio_low
     - 32
     - 32
     - 32
   * - divide_ratio_high
     - div_ratio_high
     - 32
     - 32
     - 32
   * - tap_voltage
     - vtap_v
     - 1 to 1.1 V
     - 1.056
     - 1.063
   * - tap_headroom
     - tap_amp_headroom_v
     - at least 0 V
     - 0.282
     - 0.6342
   * - tail_headroom
     - tail_drain_v
     - at least 0.25 V
     - 0.3445
     - 0.4003
   * - pfd_reset
     - pfd_reset_ps
     - at least 150 ps
     - 286.6
     - 198.6
   * - clamp_output_resistance
     - clamp_rout_ohm
     - at most 500 Ohm
     - 892.1 miss
     - 320.2
   * - loop_bandwidth_window_min
     - loop_bw_min_mhz
     - at least 1.5 MHz
     - 1.617
     - 1.848
   * - loop_bandwidth_window_max
     - loop_bw_max_mhz
     - at most 3 MHz
     - 2.401
     - 2.405
   * - phase_margin_window
     - phase_margin_min_deg
     - at least 55 deg
     - 59.71
     - 60.6
   * - pump_enable_step
     - vctrl_enable_step_mv
     - at most 5 mV
     - 0.4621
     - 0.1312
   * - vco_swing_min
     - vco_swing_min_mv
     - at least 300 mV
     - 361.5
     - 401.4
   * - vco_peak
     - vco_peak_v
     - at most 1.6 V
     - 1.423
     - 1.467
   * - vco_oxide
     - vco_oxide_v
     - at most 1.6 V
     - 1.446
     - 1.473
   * - vco_swing_low
     - vco_swing_min_mv
     - at least 350 mV
     - 361.5
     - 401.4
   * - vco_swing_high
     - vco_swing_max_mv
     - at most 450 mV
     - 399.5
     - 436.8
   * - vco_pushing
     - vco_pushing_mhz_per_v
     - -10 to 10 MHz/V
     - 4.265
     - -3.641
   * - vco_trim_failures
     - vco_trim_failures
     - at most 0
     - 0
     - 0
   * - vco_calibration
     - vco_cal_failures
     - at most 0
     - 0
     - 0
   * - quiet_rail_dropout
     - vq_dropout_vdd_v
     - at most 1.71 V
     - 1.595
     - 1.595
   * - quiet_rail_startup
     - vq_startup_us
     - at most 2 us
     - 1.42
     - 1.102
   * - amplitude_step
     - amp_step_overshoot_pct
     - at most 10 %
     - 2.759
     - 0.09264
   * - amplitude_range_low
     - amp_vint_position_min
     - at least 0.1
     - 0.3112
     - 0.4567
   * - amplitude_range_high
     - amp_vint_position_max
     - at most 0.9
     - 0.4237
     - 0.686

2.3 Other figures
-----------------

The bench also printed the figures below, which no row holds. A name ends in its unit where it has one.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8

   * - Figure
     - ss_cold
     - ff_warm_rc_high
   * - vq_v
     - 1.596
     - 1.599
   * - ibase_ua
     - 35.97
     - 33.57
   * - vtap_ref_v
     - 1.064
     - 1.066
   * - vtap_load_v
     - 1.056
     - 1.064
   * - vtap_base_v
     - 1.057
     - 1.065
   * - tap_load_headroom_v
     - 0.4485
     - 0.8462
   * - ladder_vlo_v
     - 0.4257
     - 0.4265
   * - ladder_vmid_v
     - 0.8058
     - 0.8073
   * - ladder_vhi_v
     - 1.186
     - 1.188
   * - ladder_vicp_v
     - 0.1976
     - 0.198
   * - vq_pushing_mv_per_v
     - 0.5947
     - 4.049
   * - oneshot_us
     - 1.26
     - 1.307
   * - oneshot_rearm_us
     - 1.261
     - 1.309
   * - vq_step_mv
     - 11.73
     - 11.8
   * - vq_recovery_ns
     - 73.1
     - 90.1
   * - ib_ref_ua
     - 3.639
     - 4.561
   * - ib_cml_ua
     - 21.94
     - 21.82
   * - ib_buf_ua
     - 21.94
     - 21.82
   * - ib_reg_ua
     - 3.639
     - 4.561
   * - ib_cp_ua
     - 3.639
     - 4.561
   * - bias_startup_ua
     - 3.639
     - 4.561
   * - bias_supply_ma
     - 0.2654
     - 0.2794
   * - tail_current_ma
     - 3.555
     - 6.833
   * - tap_supply_ma
     - 3.672
     - 6.955
   * - kvco_secant_max_mhz_per_v
     - 107.7
     - 107.8
   * - kvco_secant_min_mhz_per_v
     - 104
     - 103.4
   * - kvco_ratio_max
     - 1.156
     - 1.095
   * - kvco_ratio_min
     - 0.9184
     - 1.01
   * - trim_code_min
     - 9
     - 7
   * - trim_code_max
     - 15
     - 13
   * - band_nearest
     - 3
     - 3
   * - f_mid_nearest_ghz
     - 3.217
     - 3.224
   * - div_in_swing_mv
     - 1478
     - 1640
   * - vco_supply_ma
     - 2.866
     - 5.352
   * - vctrl_load_min_ff
     - 662.7
     - 705.2
   * - vctrl_load_max_ff
     - 1057
     - 1147
   * - vco_swing_b00_mv
     - 380
     - 411.3
   * - vco_swing_b01_mv
     - 377
     - 410.1
   * - vco_swing_b02_mv
     - 375.9
     - 410.2
   * - vco_swing_b03_mv
     - 374.6
     - 409.7
   * - vco_swing_b04_mv
     - 373
     - 412.1
   * - vco_swing_b05_mv
     - 372
     - 411.7
   * - vco_swing_b06_mv
     - 366.7
     - 406.8
   * - vco_swing_b07_mv
     - 361.5
     - 401.4
   * - vco_swing_b08_mv
     - 375.9
     - 419.3
   * - vco_swing_b09_mv
     - 371
     - 414.3
   * - vco_swing_b10_mv
     - 367.6
     - 410.2
   * - vco_swing_b11_mv
     - 366.5
     - 410.3
   * - vco_swing_b12_mv
     - 366
     - 413.3
   * - vco_swing_b13_mv
     - 365.5
     - 413.6
   * - vco_swing_b14_mv
     - 366.1
     - 414.3
   * - vco_swing_b15_mv
     - 366.2
     - 414
   * - band_3g2
     - 3
     - 3
   * - trim_3g2
     - 10
     - 8
   * - vco_vbh_v
     - 1.541
     - 1.552
   * - vco_vbl_v
     - 0.8421
     - 0.9599
   * - vco_cpu_s
     - 944.6
     - 891.1
   * - pushing_vctrl_v
     - 0.6649
     - 0.5887
   * - pushing_f_low_mhz
     - 3200
     - 3200
   * - pushing_f_high_mhz
     - 3201
     - 3199
   * - varactor_direct_low_c_lo_ff
     - 7.724
     - 6.832
   * - varactor_direct_low_c_mid_ff
     - 6.144
     - 4.298
   * - varactor_direct_low_c_hi_ff
     - 3.236
     - 2.53
   * - varactor_direct_low_slope_ff_per_v
     - 5.905
     - 5.66
   * - varactor_direct_low_slope_max_ff_per_v
     - 8.007
     - 7.114
   * - varactor_direct_low_slope_min_ff_per_v
     - 4.093
     - 4.892
   * - varactor_direct_low_slope_ratio
     - 1.956
     - 1.454
   * - varactor_direct_low_secant_ratio_max
     - 1.356
     - 1.257
   * - varactor_direct_low_secant_ratio_min
     - 0.693
     - 0.8643
   * - varactor_direct_low_centre_offset_mv
     - 86.79
     - -53.89
   * - varactor_direct_high_c_lo_ff
     - 7.714
     - 6.768
   * - varactor_direct_high_c_mid_ff
     - 6.075
     - 4.332
   * - varactor_direct_high_c_hi_ff
     - 3.322
     - 2.582
   * - varactor_direct_high_slope_ff_per_v
     - 5.779
     - 5.509
   * - varactor_direct_high_slope_max_ff_per_v
     - 7.508
     - 6.764
   * - varactor_direct_high_slope_min_ff_per_v
     - 4.417
     - 4.892
   * - varactor_direct_high_slope_ratio
     - 1.7
     - 1.383
   * - varactor_direct_high_secant_ratio_max
     - 1.299
     - 1.228
   * - varactor_direct_high_secant_ratio_min
     - 0.7643
     - 0.8881
   * - varactor_direct_high_centre_offset_mv
     - 76.83
     - -50.68
   * - varactor_direct_probe_c_lo_ff
     - 7.762
     - 7.236
   * - varactor_direct_probe_c_mid_ff
     - 6.884
     - 3.859
   * - varactor_direct_probe_c_hi_ff
     - 2.805
     - 2.303
   * - varactor_direct_probe_slope_ff_per_v
     - 6.523
     - 6.491
   * - varactor_direct_probe_slope_max_ff_per_v
     - 13.65
     - 11.21
   * - varactor_direct_probe_slope_min_ff_per_v
     - 2.151
     - 3.678
   * - varactor_direct_probe_slope_ratio
     - 6.347
     - 3.048
   * - varactor_direct_probe_secant_ratio_max
     - 2.093
     - 1.727
   * - varactor_direct_probe_secant_ratio_min
     - 0.3298
     - 0.5666
   * - varactor_direct_probe_centre_offset_mv
     - 127.6
     - -81.27
   * - varactor_coupled_low_c_lo_ff
     - 11.83
     - 11.06
   * - varactor_coupled_low_c_mid_ff
     - 9.612
     - 8.687
   * - varactor_coupled_low_c_hi_ff
     - 7.466
     - 6.325
   * - varactor_coupled_low_slope_ff_per_v
     - 5.742
     - 6.224
   * - varactor_coupled_low_slope_max_ff_per_v
     - 6.634
     - 6.678
   * - varactor_coupled_low_slope_min_ff_per_v
     - 5.346
     - 6.319
   * - varactor_coupled_low_slope_ratio
     - 1.241
     - 1.057
   * - varactor_coupled_low_secant_ratio_max
     - 1.155
     - 1.073
   * - varactor_coupled_low_secant_ratio_min
     - 0.9309
     - 1.015
   * - varactor_coupled_low_centre_offset_mv
     - -5.375
     - -0.595
   * - varactor_coupled_high_c_lo_ff
     - 11.78
     - 11.02
   * - varactor_coupled_high_c_mid_ff
     - 9.634
     - 8.697
   * - varactor_coupled_high_c_hi_ff
     - 7.435
     - 6.36
   * - varactor_coupled_high_slope_ff_per_v
     - 5.715
     - 6.127
   * - varactor_coupled_high_slope_max_ff_per_v
     - 6.293
     - 6.764
   * - varactor_coupled_high_slope_min_ff_per_v
     - 5.647
     - 6.135
   * - varactor_coupled_high_slope_ratio
     - 1.114
     - 1.103
   * - varactor_coupled_high_secant_ratio_max
     - 1.101
     - 1.104
   * - varactor_coupled_high_secant_ratio_min
     - 0.988
     - 1.001
   * - varactor_coupled_high_centre_offset_mv
     - 4.334
     - 1.197
   * - varactor_coupled_probe_c_lo_ff
     - 12
     - 11.44
   * - varactor_coupled_probe_c_mid_ff
     - 9.312
     - 8.531
   * - varactor_coupled_probe_c_hi_ff
     - 7.669
     - 6.11
   * - varactor_coupled_probe_slope_ff_per_v
     - 5.693
     - 7.009
   * - varactor_coupled_probe_slope_max_ff_per_v
     - 10.47
     - 8.836
   * - varactor_coupled_probe_slope_min_ff_per_v
     - 3.936
     - 4.715
   * - varactor_coupled_probe_slope_ratio
     - 2.66
     - 1.874
   * - varactor_coupled_probe_secant_ratio_max
     - 1.84
     - 1.261
   * - varactor_coupled_probe_secant_ratio_min
     - 0.6915
     - 0.6728
   * - varactor_coupled_probe_centre_offset_mv
     - -49.68
     - -39.31
   * - amp_detector_error_mv
     - 41.43
     - 9.158
   * - amp_detector_gain
     - 0.8339
     - 0.8247
   * - amp_tail_drain_min_v
     - 0.3444
     - 0.3921
   * - amp_swing_b00_mv
     - 364.3
     - 414.1
   * - amp_swing_b15_mv
     - 371
     - 413.6
   * - amp_loop_ugf_mhz
     - 1.06
     - 0.421
   * - div2_cml_out_swing_mv
     - 1127
     - 1101
   * - clk1g6_swing_pct
     - 100.5
     - 102.3
   * - duty_1g6_pct
     - 48.34
     - 50.33
   * - outbuf_swing_mv
     - 619.2
     - 608.7
   * - div_delay_ps
     - 915.6
     - 690.8
   * - div8_unused_states_tried
     - 8
     - 8
   * - refbuf_delay_ps
     - 450.5
     - 306.8
   * - refbuf_hysteresis_mv
     - 592.3
     - 388.8
   * - outbuf_ma
     - 2.054
     - 2.125
   * - div2_cml_ma
     - 2.031
     - 2.107
   * - cml2cmos_ma
     - 0.6732
     - 0.8475
   * - div2_tspc_ma
     - 0.03624
     - 0.04293
   * - div8_ma
     - 0.07655
     - 0.09449
   * - refbuf_ma
     - 0.01397
     - 0.01778
   * - icp_up_ua
     - 349.1
     - 337.6
   * - icp_dn_ua
     - 349.2
     - 337.9
   * - icp_mismatch_pct
     - 0.07624
     - 0.184
   * - cp_ripple_mv
     - 0.5964
     - 0.09132
   * - r1_kohm
     - 12.25
     - 13.22
   * - c1_pf
     - 67.38
     - 67.38
   * - c2_pf
     - 0.6712
     - 0.6604
   * - r3_kohm
     - 2.206
     - 2.368
   * - c3_pf
     - 0.2339
     - 0.2339
   * - vlo_v
     - 0.4257
     - 0.4265
   * - vmid_v
     - 0.8058
     - 0.8073
   * - vhi_v
     - 1.186
     - 1.188
   * - vicp_v
     - 0.1977
     - 0.198
   * - steady_charge_fc
     - 0.7909
     - 0.1236
   * - clamp_pump_error_mv
     - 35.22
     - 10.82
   * - clamp_c1_error_mv
     - 49.84
     - 10.82
   * - vctrl_release_step_mv
     - 3.462
     - 4.28
   * - cold_band
     - 3
     - 3
   * - cold_trim
     - 10
     - 8
   * - cold_cal_fail
     - 0
     - 0
   * - cold_lock
     - 1
     - 1
   * - lock_band
     - 3
     - 3
   * - lock_trim
     - 10
     - 8
   * - lock_vctrl_v
     - 0.6649
     - 0.5887
   * - kvco_lock_mhz_per_v
     - 109.5
     - 105.9
   * - lock_window_lo_v
     - 0.4609
     - 0.4552
   * - lock_window_hi_v
     - 1.188
     - 1.188
   * - fit_r1_kohm
     - 12.08
     - 13.02
   * - fit_c1_pf
     - 67.43
     - 67.42
   * - fit_c2_pf
     - 0.7091
     - 0.7249
   * - fit_r3_kohm
     - 2.188
     - 2.392
   * - fit_c3_pf
     - 1.188
     - 1.051
   * - fit_error_pct
     - 0.9734
     - 0.2969
   * - pump_offset_ps
     - -2.316
     - -0.4921
   * - loop_delay_ns
     - 5.916
     - 5.691
   * - model_cpu_s
     - 23.08
     - 22.57
   * - bench_cpu_s
     - 1449
     - 1387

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
     - clamp_output_resistance
     - 892.1
     - at most 500 Ohm
