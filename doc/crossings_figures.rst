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
     - stopped: pushing needs band_3g2, trim_3g2 from the VCO part
     - 23.5
     - 33.9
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
     - stopped: preset_b09_t05_v8196_i8570 failed (doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.; Error: incomplete or empty netlist), log in /work/wt/line/build/crossings/ss_hot_rc_low/spec/blocks/ss_hot_rc_low/pushing/preset_b09_t05_v8196_i8570/preset_b09_t05_v8196_i8570.log
     - 22.3
     - 32.6
   * - ff_cold_rc_high
     - ff
     - 1.89 V
     - -40 C
     - high
     - finished
     - 24.7
     - 38.6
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
     - finished
     - 21.9
     - 32.6

2.2 Rows
--------

The table below gives each row's figure at every crossing. A figure outside its limit is marked miss, and a figure the run did not print is marked none.

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 8 8 8 8

   * - Row
     - Figure
     - Limit
     - ss_cold
     - ss_hot_rc_low
     - ff_cold_rc_high
     - ff_hot_drift
   * - vco_f_low
     - vco_f_low_ghz
     - at most 3.13 GHz
     - 2.769
     - 2.991
     - 2.763
     - 2.971
   * - vco_f_high
     - vco_f_high_ghz
     - at least 3.27 GHz
     - 3.385
     - 3.564
     - 3.413
     - 3.562
   * - vco_band_overlap
     - vco_overlap_min_mhz
     - at least 10 MHz
     - 35.02
     - 27.87
     - 29.43
     - 21.67
   * - kvco_spread
     - kvco_spread
     - at most 1.35
     - 1.234
     - 1.119
     - 1.149
     - 1.152
   * - kvco_max
     - kvco_max_mhz_per_v
     - at most 140 MHz/V
     - 122.6
     - 115.1
     - 117.4
     - 118.4
   * - kvco_min
     - kvco_min_mhz_per_v
     - at least 70 MHz/V
     - 99.39
     - 102.8
     - 102.2
     - 102.8
   * - loop_bandwidth
     - loop_bw_mhz
     - 1.5 to 3 MHz
     - none
     - 2.257
     - 2.3
     - 2.435
   * - phase_margin
     - phase_margin_deg
     - at least 55 deg
     - none
     - 63.66
     - 61.23
     - 62.59
   * - ref_spur
     - ref_spur_dbc
     - at most -45 dBc
     - none
     - -83.67
     - -87.17
     - -99.4
   * - lock_time
     - lock_time_us
     - at most 50 us
     - none
     - 35.07
     - 35.07
     - 35.07
   * - div8_recovery
     - div8_recovery_max_clocks
     - at most 8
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
   * - divide_ratio_low
     - div_ratio_low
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
   * - tap_voltage
     - vtap_v
     - 1 to 1.1 V
     - 1.056
     - 1.059
     - 1.059
     - 1.063
   * - tap_headroom
     - tap_amp_headroom_v
     - at least 0 V
     - 0.2797
     - 0.4031
     - 0.5628
     - 0.7127
   * - tail_headroom
     - tail_drain_v
     - at least 0.25 V
     - 0.3483
     - 0.3985
     - 0.4341
     - 0.4464
   * - pfd_reset
     - pfd_reset_ps
     - at least 150 ps
     - 286.6
     - 307.4
     - 171.5
     - 202.1
   * - clamp_output_resistance
     - clamp_rout_ohm
     - at most 500 Ohm
     - 892.1 miss
     - 313.2
     - 409.6
     - 261.9
   * - loop_bandwidth_window_min
     - loop_bw_min_mhz
     - at least 1.5 MHz
     - none
     - 2.01
     - 2.083
     - 2.096
   * - loop_bandwidth_window_max
     - loop_bw_max_mhz
     - at most 3 MHz
     - none
     - 2.387
     - 2.441
     - 2.552
   * - phase_margin_window
     - phase_margin_min_deg
     - at least 55 deg
     - none
     - 62.7
     - 59.2
     - 61.94
   * - pump_enable_step
     - vctrl_enable_step_mv
     - at most 5 mV
     - 0.4621
     - 0.599
     - 0.1407
     - 0.2843
   * - vco_swing_min
     - vco_swing_min_mv
     - at least 300 mV
     - 374.3
     - 392.6
     - 384.9
     - 413.8
   * - vco_peak
     - vco_peak_v
     - at most 1.6 V
     - 1.437
     - 1.46
     - 1.458
     - 1.497
   * - vco_oxide
     - vco_oxide_v
     - at most 1.6 V
     - 1.448
     - 1.47
     - 1.455
     - 1.481
   * - vco_swing_low
     - vco_swing_min_mv
     - at least 350 mV
     - 374.3
     - 392.6
     - 384.9
     - 413.8
   * - vco_swing_high
     - vco_swing_max_mv
     - at most 450 mV
     - 415.4
     - 438.5
     - 426.2
     - 460.5 miss
   * - vco_pushing
     - vco_pushing_mhz_per_v
     - -10 to 10 MHz/V
     - none
     - none
     - -1.603
     - -24.61 miss
   * - vco_trim_failures
     - vco_trim_failures
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - vco_calibration
     - vco_cal_failures
     - at most 0
     - 1 miss
     - 0
     - 0
     - 0
   * - quiet_rail_dropout
     - vq_dropout_vdd_v
     - at most 1.71 V
     - 1.595
     - 1.6
     - 1.593
     - 1.598
   * - quiet_rail_startup
     - vq_startup_us
     - at most 2 us
     - 1.42
     - 0.6903
     - 1.404
     - 0.6569
   * - amplitude_step
     - amp_step_overshoot_pct
     - at most 10 %
     - 2.839
     - 0.004366
     - 0.7528
     - 0.002134
   * - amplitude_range_low
     - amp_vint_position_min
     - at least 0.1
     - 0.32
     - 0.2324
     - 0.3329
     - 0.2629
   * - amplitude_range_high
     - amp_vint_position_max
     - at most 0.9
     - 0.4333
     - 0.3403
     - 0.4248
     - 0.3504

2.3 Other figures
-----------------

The bench also printed the figures below, which no row holds. A name ends in its unit where it has one.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 8 8

   * - Figure
     - ss_cold
     - ss_hot_rc_low
     - ff_cold_rc_high
     - ff_hot_drift
   * - vq_v
     - 1.596
     - 1.6
     - 1.595
     - 1.6
   * - ibase_ua
     - 35.97
     - 44.08
     - 35.73
     - 43.8
   * - vtap_ref_v
     - 1.064
     - 1.067
     - 1.063
     - 1.066
   * - vtap_load_v
     - 1.056
     - 1.06
     - 1.059
     - 1.064
   * - vtap_base_v
     - 1.057
     - 1.06
     - 1.06
     - 1.065
   * - tap_load_headroom_v
     - 0.4485
     - 0.5536
     - 0.7432
     - 0.8791
   * - ladder_vlo_v
     - 0.4257
     - 0.4268
     - 0.4254
     - 0.4266
   * - ladder_vmid_v
     - 0.8058
     - 0.8078
     - 0.8052
     - 0.8074
   * - ladder_vhi_v
     - 1.186
     - 1.189
     - 1.185
     - 1.188
   * - ladder_vicp_v
     - 0.1976
     - 0.1981
     - 0.1975
     - 0.198
   * - vq_pushing_mv_per_v
     - 0.5947
     - 5.758
     - 0.4965
     - 6.948
   * - oneshot_us
     - 1.26
     - 0.8445
     - 1.205
     - 0.781
   * - oneshot_rearm_us
     - 1.261
     - 0.8438
     - 1.204
     - 0.7818
   * - vq_step_mv
     - 11.73
     - 14.71
     - 11.8
     - 14.93
   * - vq_recovery_ns
     - 73.1
     - 73.6
     - 71.6
     - 71.6
   * - ib_ref_ua
     - 3.639
     - 7.866
     - 3.434
     - 7.082
   * - ib_cml_ua
     - 21.94
     - 27.06
     - 22.9
     - 28.35
   * - ib_buf_ua
     - 21.94
     - 27.06
     - 22.9
     - 28.35
   * - ib_reg_ua
     - 3.639
     - 7.866
     - 3.434
     - 7.082
   * - ib_cp_ua
     - 3.639
     - 7.866
     - 3.434
     - 7.082
   * - bias_startup_ua
     - 3.639
     - 7.866
     - 3.434
     - 7.082
   * - bias_supply_ma
     - 0.2654
     - 0.3812
     - 0.2737
     - 0.3818
   * - tail_current_ma
     - 3.682
     - 4.371
     - 3.983
     - 4.874
   * - tap_supply_ma
     - 3.801
     - 4.543
     - 4.097
     - 5.048
   * - kvco_secant_max_mhz_per_v
     - 107.5
     - 106.5
     - 107.1
     - 106.9
   * - kvco_secant_min_mhz_per_v
     - 103.7
     - 103.4
     - 103.9
     - 103.3
   * - kvco_ratio_max
     - 1.147
     - 1.092
     - 1.111
     - 1.115
   * - kvco_ratio_min
     - 0.9407
     - 0.9944
     - 0.9823
     - 0.9946
   * - trim_code_min
     - 9
     - 5
     - 9
     - 6
   * - trim_code_max
     - 15
     - 6
     - 15
     - 7
   * - band_nearest
     - 3
     - 9
     - 4
     - 8
   * - f_mid_nearest_ghz
     - 3.219
     - 3.199
     - 3.193
     - 3.211
   * - div_in_swing_mv
     - 1531
     - 1599
     - 1569
     - 1682
   * - vco_supply_ma
     - 2.981
     - 4.214
     - 3.475
     - 4.625
   * - vctrl_load_min_ff
     - 663.7
     - 652
     - 766.1
     - 637.7
   * - vctrl_load_max_ff
     - 1059
     - 961.8
     - 1304
     - 986.8
   * - vco_swing_b00_mv
     - 396.1
     - 409.8
     - 407.4
     - 432.6
   * - vco_swing_b01_mv
     - 392.1
     - 408.3
     - 404.1
     - 430.8
   * - vco_swing_b02_mv
     - 390.6
     - 408.1
     - 402.4
     - 430
   * - vco_swing_b03_mv
     - 388.9
     - 407.4
     - 400.4
     - 428.7
   * - vco_swing_b04_mv
     - 386.6
     - 411.7
     - 401.7
     - 433.1
   * - vco_swing_b05_mv
     - 385.6
     - 411.4
     - 399.9
     - 432.2
   * - vco_swing_b06_mv
     - 380.2
     - 402.7
     - 392.8
     - 423.4
   * - vco_swing_b07_mv
     - 374.3
     - 392.6
     - 384.9
     - 413.8
   * - vco_swing_b08_mv
     - 390
     - 425.3
     - 408.8
     - 447.4
   * - vco_swing_b09_mv
     - 384.9
     - 416.7
     - 401.3
     - 438.2
   * - vco_swing_b10_mv
     - 380.8
     - 408.8
     - 395
     - 429.9
   * - vco_swing_b11_mv
     - 380.1
     - 406.7
     - 393.3
     - 427.9
   * - vco_swing_b12_mv
     - 379.7
     - 410.6
     - 395.5
     - 432.5
   * - vco_swing_b13_mv
     - 379.3
     - 409.3
     - 394.2
     - 430.9
   * - vco_swing_b14_mv
     - 380
     - 408.9
     - 394.3
     - 430.4
   * - vco_swing_b15_mv
     - 380.2
     - 407.6
     - 393.6
     - 428.9
   * - vco_vbh_v
     - 1.541
     - 1.553
     - 1.54
     - 1.554
   * - vco_vbl_v
     - 0.842
     - 0.9643
     - 0.8496
     - 0.9794
   * - vco_cpu_s
     - 1079
     - 986.2
     - 1252
     - 969.2
   * - varactor_direct_low_c_lo_ff
     - 7.721
     - 6.609
     - 7.681
     - 6.462
   * - varactor_direct_low_c_mid_ff
     - 6.12
     - 4.011
     - 5.93
     - 3.932
   * - varactor_direct_low_c_hi_ff
     - 3.265
     - 2.513
     - 3.162
     - 2.545
   * - varactor_direct_low_slope_ff_per_v
     - 5.863
     - 5.39
     - 5.945
     - 5.154
   * - varactor_direct_low_slope_max_ff_per_v
     - 7.83
     - 7.122
     - 7.597
     - 6.908
   * - varactor_direct_low_slope_min_ff_per_v
     - 4.217
     - 4.06
     - 4.753
     - 3.769
   * - varactor_direct_low_slope_ratio
     - 1.857
     - 1.754
     - 1.598
     - 1.833
   * - varactor_direct_low_secant_ratio_max
     - 1.335
     - 1.321
     - 1.278
     - 1.34
   * - varactor_direct_low_secant_ratio_min
     - 0.7193
     - 0.7532
     - 0.7995
     - 0.7314
   * - varactor_direct_low_centre_offset_mv
     - 83.4
     - -78.42
     - 68.01
     - -85.5
   * - varactor_direct_high_c_lo_ff
     - 7.709
     - 6.53
     - 7.663
     - 6.388
   * - varactor_direct_high_c_mid_ff
     - 6.048
     - 4.072
     - 5.87
     - 3.997
   * - varactor_direct_high_c_hi_ff
     - 3.356
     - 2.578
     - 3.253
     - 2.616
   * - varactor_direct_high_slope_ff_per_v
     - 5.728
     - 5.2
     - 5.802
     - 4.963
   * - varactor_direct_high_slope_max_ff_per_v
     - 7.318
     - 6.687
     - 7.12
     - 6.486
   * - varactor_direct_high_slope_min_ff_per_v
     - 4.52
     - 4.147
     - 4.925
     - 3.845
   * - varactor_direct_high_slope_ratio
     - 1.619
     - 1.613
     - 1.446
     - 1.687
   * - varactor_direct_high_secant_ratio_max
     - 1.278
     - 1.286
     - 1.227
     - 1.307
   * - varactor_direct_high_secant_ratio_min
     - 0.7892
     - 0.7975
     - 0.8489
     - 0.7746
   * - varactor_direct_high_centre_offset_mv
     - 72.62
     - -73.16
     - 58.61
     - -80.19
   * - varactor_direct_probe_c_lo_ff
     - 7.762
     - 7.069
     - 7.728
     - 6.978
   * - varactor_direct_probe_c_mid_ff
     - 6.884
     - 3.545
     - 6.68
     - 3.441
   * - varactor_direct_probe_c_hi_ff
     - 2.804
     - 2.289
     - 2.742
     - 2.293
   * - varactor_direct_probe_slope_ff_per_v
     - 6.523
     - 6.289
     - 6.561
     - 6.165
   * - varactor_direct_probe_slope_max_ff_per_v
     - 13.65
     - 11.88
     - 14.25
     - 11.84
   * - varactor_direct_probe_slope_min_ff_per_v
     - 2.152
     - 3.016
     - 2.216
     - 2.783
   * - varactor_direct_probe_slope_ratio
     - 6.343
     - 3.941
     - 6.432
     - 4.255
   * - varactor_direct_probe_secant_ratio_max
     - 2.092
     - 1.89
     - 2.172
     - 1.921
   * - varactor_direct_probe_secant_ratio_min
     - 0.3298
     - 0.4795
     - 0.3377
     - 0.4515
   * - varactor_direct_probe_centre_offset_mv
     - 127.5
     - -117.9
     - 101.4
     - -132.9
   * - varactor_coupled_low_c_lo_ff
     - 11.81
     - 10.31
     - 11.76
     - 10.26
   * - varactor_coupled_low_c_mid_ff
     - 9.62
     - 8.001
     - 9.549
     - 7.938
   * - varactor_coupled_low_c_hi_ff
     - 7.455
     - 5.819
     - 7.346
     - 5.762
   * - varactor_coupled_low_slope_ff_per_v
     - 5.735
     - 5.909
     - 5.803
     - 5.921
   * - varactor_coupled_low_slope_max_ff_per_v
     - 6.513
     - 6.268
     - 6.442
     - 6.45
   * - varactor_coupled_low_slope_min_ff_per_v
     - 5.45
     - 5.927
     - 5.591
     - 5.908
   * - varactor_coupled_low_slope_ratio
     - 1.195
     - 1.058
     - 1.152
     - 1.092
   * - varactor_coupled_low_secant_ratio_max
     - 1.136
     - 1.061
     - 1.11
     - 1.089
   * - varactor_coupled_low_secant_ratio_min
     - 0.9503
     - 1.003
     - 0.9635
     - 0.9978
   * - varactor_coupled_low_centre_offset_mv
     - -2.15
     - -10.14
     - -0.3239
     - -11.57
   * - varactor_coupled_high_c_lo_ff
     - 11.76
     - 10.27
     - 11.7
     - 10.22
   * - varactor_coupled_high_c_mid_ff
     - 9.641
     - 8.01
     - 9.573
     - 7.944
   * - varactor_coupled_high_c_hi_ff
     - 7.424
     - 5.874
     - 7.32
     - 5.826
   * - varactor_coupled_high_slope_ff_per_v
     - 5.7
     - 5.784
     - 5.761
     - 5.786
   * - varactor_coupled_high_slope_max_ff_per_v
     - 6.163
     - 6.351
     - 6.106
     - 6.464
   * - varactor_coupled_high_slope_min_ff_per_v
     - 5.761
     - 5.793
     - 5.803
     - 5.747
   * - varactor_coupled_high_slope_ratio
     - 1.07
     - 1.096
     - 1.052
     - 1.125
   * - varactor_coupled_high_secant_ratio_max
     - 1.081
     - 1.098
     - 1.06
     - 1.117
   * - varactor_coupled_high_secant_ratio_min
     - 1.011
     - 1.002
     - 1.007
     - 0.9933
   * - varactor_coupled_high_centre_offset_mv
     - 8.349
     - -9.816
     - 10.68
     - -12.41
   * - varactor_coupled_probe_c_lo_ff
     - 11.99
     - 10.62
     - 11.98
     - 10.59
   * - varactor_coupled_probe_c_mid_ff
     - 9.312
     - 7.922
     - 9.229
     - 7.878
   * - varactor_coupled_probe_c_hi_ff
     - 7.669
     - 5.516
     - 7.617
     - 5.394
   * - varactor_coupled_probe_slope_ff_per_v
     - 5.693
     - 6.721
     - 5.742
     - 6.832
   * - varactor_coupled_probe_slope_max_ff_per_v
     - 10.47
     - 7.607
     - 9.962
     - 7.562
   * - varactor_coupled_probe_slope_min_ff_per_v
     - 3.936
     - 4.584
     - 3.863
     - 4.832
   * - varactor_coupled_probe_slope_ratio
     - 2.66
     - 1.659
     - 2.579
     - 1.565
   * - varactor_coupled_probe_secant_ratio_max
     - 1.839
     - 1.132
     - 1.735
     - 1.107
   * - varactor_coupled_probe_secant_ratio_min
     - 0.6914
     - 0.6821
     - 0.6728
     - 0.7072
   * - varactor_coupled_probe_centre_offset_mv
     - -49.69
     - -27.54
     - -57.2
     - -20.6
   * - div2_cml_out_swing_mv
     - 1127
     - 695.3
     - 1228
     - 845.7
   * - clk1g6_swing_pct
     - 100.5
     - 99.25
     - 102.8
     - 102
   * - duty_1g6_pct
     - 48.34
     - 49.23
     - 49.86
     - 50.55
   * - outbuf_swing_mv
     - 619.2
     - 527.1
     - 637.6
     - 566.4
   * - div_delay_ps
     - 915.6
     - 867.6
     - 671.6
     - 700.7
   * - div8_unused_states_tried
     - 8
     - 8
     - 8
     - 8
   * - refbuf_delay_ps
     - 450.5
     - 429
     - 320.4
     - 304.9
   * - refbuf_hysteresis_mv
     - 592.3
     - 396.3
     - 494.2
     - 366.1
   * - outbuf_ma
     - 2.054
     - 2.454
     - 2.214
     - 2.732
   * - div2_cml_ma
     - 2.031
     - 2.367
     - 2.193
     - 2.701
   * - cml2cmos_ma
     - 0.6732
     - 0.7081
     - 0.7933
     - 0.8791
   * - div2_tspc_ma
     - 0.03624
     - 0.03836
     - 0.04009
     - 0.04409
   * - div8_ma
     - 0.07655
     - 0.08104
     - 0.08763
     - 0.09801
   * - refbuf_ma
     - 0.01397
     - 0.01481
     - 0.01704
     - 0.01869
   * - icp_up_ua
     - 349.1
     - 434.1
     - 356.5
     - 438.5
   * - icp_dn_ua
     - 349.2
     - 434.6
     - 356.7
     - 439.1
   * - icp_mismatch_pct
     - 0.07624
     - 0.276
     - 0.1125
     - 0.287
   * - cp_ripple_mv
     - 0.5964
     - 1.133
     - 0.2291
     - 0.2185
   * - r1_kohm
     - 12.25
     - 9.959
     - 12.37
     - 10.06
   * - c1_pf
     - 67.38
     - 53.16
     - 67.38
     - 53.19
   * - c2_pf
     - 0.6712
     - 0.5423
     - 0.6593
     - 0.5314
   * - r3_kohm
     - 2.206
     - 1.797
     - 2.23
     - 1.817
   * - c3_pf
     - 0.2339
     - 0.1808
     - 0.2339
     - 0.1808
   * - vlo_v
     - 0.4257
     - 0.4268
     - 0.4254
     - 0.4266
   * - vmid_v
     - 0.8058
     - 0.8078
     - 0.8052
     - 0.8075
   * - vhi_v
     - 1.186
     - 1.189
     - 1.185
     - 1.188
   * - vicp_v
     - 0.1977
     - 0.1981
     - 0.1975
     - 0.1981
   * - clamp_pump_error_mv
     - 35.22
     - 9.208
     - 9.632
     - 10.15
   * - clamp_c1_error_mv
     - 49.84
     - 9.209
     - 9.658
     - 10.15
   * - vctrl_release_step_mv
     - 3.462
     - 3.187
     - 6.097
     - 3.451
   * - steady_charge_fc
     - 0.7909
     - -0.1877
     - 0.4735
     - -0.04648
   * - amp_detector_error_mv
     - 31.35
     - 13.7
     - 17.65
     - -10.06
   * - amp_detector_gain
     - 0.8339
     - 0.8063
     - 0.8417
     - 0.8167
   * - amp_tail_drain_min_v
     - 0.3481
     - 0.3945
     - 0.432
     - 0.4413
   * - amp_swing_b00_mv
     - 378.6
     - 407.5
     - 393.1
     - 431.6
   * - amp_swing_b15_mv
     - 385
     - 409
     - 396.4
     - 431.2
   * - amp_loop_ugf_mhz
     - 1.057
     - 0.9283
     - 1.192
     - 0.9207
   * - band_3g2
     - none
     - 9
     - 4
     - 8
   * - trim_3g2
     - none
     - 5
     - 10
     - 7
   * - cold_band
     - none
     - 9
     - 4
     - 8
   * - cold_trim
     - none
     - 5
     - 11
     - 7
   * - cold_cal_fail
     - none
     - 0
     - 0
     - 0
   * - cold_lock
     - none
     - 1
     - 1
     - 1
   * - lock_band
     - none
     - 9
     - 4
     - 8
   * - lock_trim
     - none
     - 5
     - 11
     - 7
   * - lock_vctrl_v
     - none
     - 0.8196
     - 0.8702
     - 0.7122
   * - kvco_lock_mhz_per_v
     - none
     - 111.2
     - 114.5
     - 118.4
   * - lock_window_lo_v
     - none
     - 0.5881
     - 0.6053
     - 0.5906
   * - lock_window_hi_v
     - none
     - 1.026
     - 1.046
     - 1.021
   * - fit_r1_kohm
     - none
     - 9.867
     - 12.22
     - 9.974
   * - fit_c1_pf
     - none
     - 53.18
     - 67.41
     - 53.2
   * - fit_c2_pf
     - none
     - 0.5539
     - 0.7112
     - 0.5771
   * - fit_r3_kohm
     - none
     - 1.709
     - 2.229
     - 1.79
   * - fit_c3_pf
     - none
     - 1.079
     - 1.109
     - 1.082
   * - fit_error_pct
     - none
     - 0.7292
     - 0.8564
     - 0.4859
   * - pump_offset_ps
     - none
     - 0.44
     - -1.533
     - -0.1101
   * - loop_delay_ns
     - none
     - 5.868
     - 5.672
     - 5.701
   * - model_cpu_s
     - none
     - 24.72
     - 24.44
     - 28.15
   * - pushing_vctrl_v
     - none
     - none
     - 0.8722
     - 0.7122
   * - pushing_f_low_mhz
     - none
     - none
     - 3200
     - 3208
   * - pushing_f_high_mhz
     - none
     - none
     - 3200
     - 3203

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
     - clamp_output_resistance
     - 892.1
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
     - vco_pushing
     - none
     - -10 to 10 MHz/V
   * - ss_cold
     - vco_calibration
     - 1
     - at most 0
   * - ss_hot_rc_low
     - vco_pushing
     - none
     - -10 to 10 MHz/V
   * - ff_hot_drift
     - vco_swing_high
     - 460.5
     - at most 450 mV
   * - ff_hot_drift
     - vco_pushing
     - -24.61
     - -10 to 10 MHz/V
