Crossings
=========

.. This file is written by scripts/crossings_table.py from the values of `make crossings`.
   Do not edit it by hand.

The sign-off corners move VIN, VDDL, temperature and the passives together with the process. The
specification's ranges allow more, because VIN and VDDL come from separate supplies and the
resistors and capacitors have their own process spread. The crossings below take those cases
apart. ``make crossings`` runs ``signoff/crossings.toml`` outside CI: each block's shortest bench
once at each crossing without mismatch, and the whole converter at 20 and 30 mA. Every figure is
from a transistor bench, with the sense core extracted from its layout and every other block on
its schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - VIN
     - VDDL
     - Resistors and capacitors
   * - ``ss_cold_vin_low``
     - ss
     - -40 C
     - 1.62 V
     - 1.08 V
     - wcs
   * - ``ss_cold_vin_high``
     - ss
     - -40 C
     - 1.98 V
     - 1.08 V
     - wcs
   * - ``ff_hot_vin_low``
     - ff
     - 85 C
     - 1.62 V
     - 1.08 V
     - bcs
   * - ``ss_cold_passives_fast``
     - ss
     - -40 C
     - 1.62 V
     - 1.08 V
     - bcs
   * - ``ff_hot_passives_slow``
     - ff
     - 85 C
     - 1.98 V
     - 1.32 V
     - wcs

Results
-------

Each cell holds the worst figure of that crossing, with the lowest and highest where a row has both limits. A row not run at a crossing, or whose run gave no figure, is marked so.
.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ``ss_cold_vin_low``
     - ``ss_cold_vin_high``
     - ``ff_hot_vin_low``
     - ``ss_cold_passives_fast``
     - ``ff_hot_passives_slow``
   * - function
     - at least 2.94, at most 3.06 V
     - 2.993 to 3.004
     - 2.993 to 3.004
     - 2.991 to 3.004
     - 2.993 to 3.004
     - 2.993 to 3.004
   * - pwm_frequency
     - at least 1990, at most 2010 kHz
     - 2000 to 2000
     - 2000 to 2001
     - 1999 to 2000
     - 2000 to 2000
     - 1999 to 2000
   * - efficiency_pwm
     - at least 78 %
     - 83.82
     - 88.38
     - 84.18
     - 84.97
     - 88.25
   * - vin_first_mn_off
     - at most 5 mA
     - 0.1198
     - 0.1737
     - 0.002557
     - 0.1171
     - 0.003225
   * - gate_n_rise
     - at most 3 ns
     - 1.463
     - 1.301
     - 1.452
     - 1.529
     - 1.236
   * - gate_n_fall
     - at most 3 ns
     - 0.7112
     - 0.5701
     - 0.8078
     - 0.7153
     - 0.6631
   * - gate_p_rise
     - at most 3 ns
     - 0.8928
     - 0.8916
     - 0.9263
     - 0.8961
     - 0.9204
   * - gate_p_fall
     - at most 3 ns
     - 0.5266
     - 0.5244
     - 0.784
     - 0.5727
     - 0.7687
   * - dead_time_on
     - at least 1, at most 3 ns
     - 2.361
     - 1.291
     - 2.636
     - 2.361
     - 1.627
   * - dead_time_off
     - at least 1, at most 3 ns
     - 1.473
     - 1.508
     - 1.936
     - 1.472
     - 1.961
   * - shifter_n_delay
     - at most 3 ns
     - 1.59
     - 1.116
     - 1.463
     - 1.59
     - 0.9961
   * - shifter_p_delay
     - at most 3 ns
     - 1.064
     - 1.087
     - 1.154
     - 1.064
     - 1.125
   * - lx_peak
     - at most 4 V
     - 3.271
     - 3.617
     - 3.972
     - 3.372
     - 3.519
   * - gate_drive_power
     - at most 0.6 mW
     - 0.3115
     - 0.3728
     - 0.3433
     - 0.3085
     - 0.4108
   * - driver_idle
     - at most 1 uA
     - 6.388e-05
     - 4.314e-05
     - 0.004822
     - 6.157e-05
     - 0.005139
   * - driver_idle_vout
     - at most 1 uA
     - 0.03221
     - 0.03836
     - 0.03909
     - 0.03275
     - 0.03251
   * - sense_ratio
     - at most 10 %
     - 0.4159 to 0.4196
     - 0.1022 to 3.379
     - 0.1936 to 3.51
     - 0.4165 to 2.189
     - 0.1952 to 6.19
   * - sense_blank
     - at least 0.37, at most 0.45 V
     - 0.43
     - 0.4404
     - 0.3678 (missed)
     - 0.3557 (missed)
     - 0.4526 (missed)
   * - sense_off
     - at most 1 uA
     - 0.0004966
     - 0.0006285
     - 0.001358
     - 0.0004931
     - 0.00157
   * - sense_loop_phase_margin
     - at least 45 deg
     - 57.1
     - 61.49
     - 50.97
     - 53.97
     - 58.71
   * - pwm_comparator_delay
     - at most 20 ns
     - 1.355 to 4.842
     - 0.9825 to 1.11
     - 3.317 to 3.663
     - 1.355 to 4.842
     - 5.598 to 5.676
   * - pwm_comparator_current
     - at most 60 uA
     - 40
     - 41.34
     - 44.5
     - 40
     - 46.49
   * - error_amp_gain
     - at least 60 dB
     - 69.27
     - 69.32
     - 68.95
     - 69.28
     - 68.42
   * - error_amp_gm
     - at least 50, at most 100 uS
     - 85.52
     - 87.43
     - 78.91
     - 98.29
     - 68.82
   * - error_amp_current
     - at most 15 uA
     - 11.1
     - 11.25
     - 13.99
     - 13.55
     - 11.54
   * - error_amp_source
     - at least 5 uA
     - 6.464
     - 6.604
     - 6.945
     - 7.663
     - 5.913
   * - error_amp_sink
     - at least 5 uA
     - 6.219
     - 6.369
     - 6.749
     - 7.38
     - 5.766
   * - comp_low_clamp
     - at least 0.33, at most 0.37 V
     - 0.3422
     - 0.3522
     - 0.351
     - 0.3409
     - 0.3596
   * - comp_high_clamp
     - at least 0.63, at most 0.67 V
     - 0.6403
     - 0.651
     - 0.6493
     - 0.639
     - 0.6583
   * - clamp_ripple
     - at most 5 mV
     - 0.8843 to 1.241
     - 1.282 to 3.608
     - 0.2177 to 0.8609
     - 0.04204 to 0.1648
     - 0.2486 to 3.867
   * - preset_settle
     - at most 500 ns
     - 346 to 524 (missed)
     - 325.7 to 533.7 (missed)
     - 391.8 to 727.8 (missed)
     - 290 to 481
     - 458.5 to 474.5
   * - preset_level
     - at least 0.43, at most 0.47 V
     - 0.4363 to 0.4581
     - 0.4386 to 0.4614
     - 0.4473 to 0.4635
     - 0.4378 to 0.4593
     - 0.4494 to 0.4663
   * - divider_ratio
     - at most 0.3 %
     - 0.02579
     - 0.02579
     - 0.03614
     - 0.03614
     - 0.02579
   * - divider_current
     - at most 2.5 uA
     - 1.054
     - 1.054
     - 2.339
     - 1.756
     - 1.404
   * - bias_startup
     - at most 5 us
     - 3.325 to 3.33
     - 1.89 to 1.895
     - 3.05 to 3.055
     - 2.525 to 2.53
     - 1.985
   * - bias_current
     - at most 5 uA
     - 2.959 to 2.959
     - 3.201 to 3.201
     - 3.656 to 3.656
     - 3.578 to 3.578
     - 3.269 to 3.269
   * - pfm_hysteresis
     - at least 0.5, at most 2 mV
     - 0.76
     - 0.76
     - 0.88
     - 0.76
     - 0.88
   * - pfm_delay
     - at most 400 ns
     - 237.9 to 326
     - 355.9 to 378
     - 227.7 to 247.9
     - 218.5 to 274
     - 277.9 to 389
   * - pfm_current
     - at most 5 uA
     - 3.831
     - 3.831
     - 3.971
     - 3.831
     - 3.972
   * - pfm_taps
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - zcd_trip
     - at least 0, at most 5 mA
     - 0.8232
     - 2.684
     - 0.7452
     - -0.6048 (missed)
     - 4.187
   * - zcd_delay
     - at most 10 ns
     - -1.498
     - -4.885
     - -1.356
     - 1.101
     - -7.619
   * - zcd_current
     - at most 5 uA
     - 2.998
     - 2.998
     - 3.016
     - 2.999
     - 3.014
   * - bias_loop_ringing
     - at most 23 %
     - 2.789
     - 4.046
     - 0.6993
     - 5.913
     - 3.267
   * - clamp_loop_ringing
     - at most 23 %
     - 1.994 to 7.419
     - 2.698 to 7.657
     - 0.3359 to 3.351
     - 2.071 to 7.534
     - 0.3807 to 3.384
   * - preset_loop_ringing
     - at most 23 %
     - 6.717 to 33.52 (missed)
     - 5.059 to 45.61 (missed)
     - 5.652 to 39.31 (missed)
     - 8.668 to 93.95 (missed)
     - 8.71 to 50.66 (missed)

Misses
------

- sense_blank at ``ff_hot_vin_low``: 0.3678 (missed)
- sense_blank at ``ss_cold_passives_fast``: 0.3557 (missed)
- sense_blank at ``ff_hot_passives_slow``: 0.4526 (missed)
- preset_settle at ``ss_cold_vin_low``: 346 to 524 (missed)
- preset_settle at ``ss_cold_vin_high``: 325.7 to 533.7 (missed)
- preset_settle at ``ff_hot_vin_low``: 391.8 to 727.8 (missed)
- zcd_trip at ``ss_cold_passives_fast``: -0.6048 (missed)
- preset_loop_ringing at ``ss_cold_vin_low``: 6.717 to 33.52 (missed)
- preset_loop_ringing at ``ss_cold_vin_high``: 5.059 to 45.61 (missed)
- preset_loop_ringing at ``ff_hot_vin_low``: 5.652 to 39.31 (missed)
- preset_loop_ringing at ``ss_cold_passives_fast``: 8.668 to 93.95 (missed)
- preset_loop_ringing at ``ff_hot_passives_slow``: 8.71 to 50.66 (missed)
