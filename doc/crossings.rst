Crossings
=========

The sign-off corners move VIN, VDDL, temperature and the passives together with the process. The
specification's ranges allow more than that, because VIN and VDDL come from separate supplies and
the resistors and capacitors have their own process spread. The crossings below take those cases
apart. Each block's shortest bench runs once at each crossing, without mismatch, from
``signoff/crossings.toml``, and ``make crossings`` runs the whole set outside CI. Every figure is
from a transistor bench on the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 28 10 12 10 10 30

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

The passives crossings keep the supplies and temperature of their process corner, so that only
the passives move against it. The bipolar corner follows the process.

Runs
----

Each run is ``signoff sim signoff/crossings.toml BENCHES --corner CROSSINGS --samples 0`` over the
five crossings, with its folder under ``build/work``.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Run
     - Benches
     - Netlist and options
   * - block runs (``power_crossings_blocks``)
     - ``bias``, ``pwm_comparator``, ``error_amp``, ``divider``, ``pfm_comparator``
     - The block cells as they stood before the bias and compensation changes that followed
       them, at reltol 5e-4 with the default abstol, chgtol and vntol.
   * - zcd run (``power_crossings_power``)
     - ``zcd``
     - ``power_pmos`` with its LX capacitor, at the same options as the block runs.
   * - power stage and sense runs (``power_crossings_final``)
     - ``driver``, ``vin_first``, ``sense``, ``sense_loop``
     - The power stage with its LX capacitor, at the configuration's tolerance set.

The three loop-ringing rows have not been run at the crossings. A whole ``make crossings`` run,
which rewrites this file through ``scripts/crossings_table.py``, has not been made yet, so the
figures here come from the partial runs named.

Converter at the crossings
--------------------------

One regulation run at 20 mA was made at ``ff_hot_vin_low``, the crossing that stopped with a
timestep too small in the first converter (``lead_w8``, ``signoff sim signoff/acaboost.toml
regulation --corner ff_hot --at iload=0.02 --at vdd=1.62 --at vlogic=1.08``). It ran through at
the configuration's tolerance set, with the controller and loop as they stood before the PWM hold
after entry, the 72-step bias wait and the regulation window of 34 to 46 us. The figures are from
the schematic with the sense core's schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - VOUT in the window
     - 2.999 to 3.036 V
   * - Switching frequency
     - 2000 kHz
   * - Efficiency
     - 86.1%
   * - Mode changes
     - 0
   * - Drift of VOUT's mean across the window
     - 33 mV, from a window that opened 18 us after the start

The converter at 20 and 30 mA at the other crossings has not been run.

Misses
------

.. list-table::
   :header-rows: 1
   :widths: 24 22 18 36

   * - Crossing
     - Row
     - Figure
     - What is known
   * - ``ss_cold_passives_fast``
     - ``sense_blank``
     - 0.356 V
     - vsense at the end of blanking depends on the rppd of the sense mirror, which runs low
       here while the transistors are slow. Not analysed further.
   * - ``ff_hot_vin_low``
     - ``sense_blank``
     - 0.368 V
     - The same row, low at 1.62 V with fast transistors.
   * - ``ff_hot_passives_slow``
     - ``sense_blank``
     - 0.453 V
     - The same row, high with slow passives.
   * - ``ss_cold_passives_fast``
     - ``preset_level``
     - 0.429 V
     - comp's preset is 1 mV under its lower limit.
   * - ``ff_hot_passives_slow``
     - ``preset_settle``
     - 539 ns
     - The slower of the two preset edges, against 500 ns.
   * - ``ff_hot_vin_low``
     - ``divider_current``
     - 3.51 uA
     - rhigh runs low at bcs and 85 C, as at ``ff_hot``.
   * - ``ss_cold_passives_fast``
     - ``divider_current``
     - 2.63 uA
     - rhigh at bcs.
   * - ``ff_hot_vin_low``
     - ``zcd_trip``
     - -0.18 mA
     - zero rises 0.18 mA after the inductor current crosses zero. About 0.07 mA of it is the
       LX capacitor's share of the current in the bench.

The power stage meets every row at every crossing. Its worst LX peak is 3.62 V at
``ss_cold_vin_high``, where the shortest dead time (1.20 ns, MP off to MN on) is also found.

ss_cold_vin_low
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 26 24 20

   * - Row
     - Limit
     - Figure
     - Run
   * - ``function``
     - at least 2.94, at most 3.06 V
     - not run yet
     - 
   * - ``pwm_frequency``
     - at least 1990, at most 2010 kHz
     - not run yet
     - 
   * - ``efficiency_pwm``
     - at least 78 %
     - not run yet
     - 
   * - ``vin_first_mn_off``
     - at most 5 mA
     - 0.116
     - power stage and sense runs
   * - ``gate_n_rise``
     - at most 3 ns
     - 1.41
     - power stage and sense runs
   * - ``gate_n_fall``
     - at most 3 ns
     - 0.788
     - power stage and sense runs
   * - ``gate_p_rise``
     - at most 3 ns
     - 0.886
     - power stage and sense runs
   * - ``gate_p_fall``
     - at most 3 ns
     - 0.517
     - power stage and sense runs
   * - ``dead_time_on``
     - at least 1, at most 3 ns
     - 2.2
     - power stage and sense runs
   * - ``dead_time_off``
     - at least 1, at most 3 ns
     - 1.44
     - power stage and sense runs
   * - ``shifter_n_delay``
     - at most 3 ns
     - 1.59
     - power stage and sense runs
   * - ``shifter_p_delay``
     - at most 3 ns
     - 1.02
     - power stage and sense runs
   * - ``lx_peak``
     - at most 4 V
     - 3.27
     - power stage and sense runs
   * - ``gate_drive_power``
     - at most 0.6 mW
     - 0.311
     - power stage and sense runs
   * - ``driver_idle``
     - at most 1 uA
     - 6.5e-05
     - power stage and sense runs
   * - ``driver_idle_vout``
     - at most 1 uA
     - 0.0314
     - power stage and sense runs
   * - ``sense_ratio``
     - at most 10 %
     - 0.416 to 3.55
     - power stage and sense runs
   * - ``sense_blank``
     - at least 0.37, at most 0.45 V
     - 0.43
     - power stage and sense runs
   * - ``sense_off``
     - at most 1 uA
     - 0.00025
     - power stage and sense runs
   * - ``sense_loop_phase_margin``
     - at least 45 deg
     - 61.1
     - power stage and sense runs
   * - ``pwm_comparator_delay``
     - at most 20 ns
     - 1.35 to 4.84
     - block runs
   * - ``pwm_comparator_current``
     - at most 60 uA
     - 40
     - block runs
   * - ``error_amp_gain``
     - at least 60 dB
     - 69.3
     - block runs
   * - ``error_amp_gm``
     - at least 50, at most 100 uS
     - 85.5
     - block runs
   * - ``error_amp_current``
     - at most 15 uA
     - 11.1
     - block runs
   * - ``error_amp_source``
     - at least 5 uA
     - 6.46
     - block runs
   * - ``error_amp_sink``
     - at least 5 uA
     - 6.22
     - block runs
   * - ``comp_low_clamp``
     - at least 0.33, at most 0.37 V
     - 0.342
     - block runs
   * - ``comp_high_clamp``
     - at least 0.63, at most 0.67 V
     - 0.64
     - block runs
   * - ``clamp_ripple``
     - at most 5 mV
     - 0.175 to 0.179
     - block runs
   * - ``preset_settle``
     - at most 500 ns
     - 433 to 435
     - block runs
   * - ``preset_level``
     - at least 0.43, at most 0.47 V
     - 0.431 to 0.443
     - block runs
   * - ``divider_ratio``
     - at most 0.3 %
     - 0.0333
     - block runs
   * - ``divider_current``
     - at most 2.5 uA
     - 1.58
     - block runs
   * - ``bias_startup``
     - at most 5 us
     - 1.81 to 1.81
     - block runs
   * - ``bias_current``
     - at most 5 uA
     - 2.96
     - block runs
   * - ``pfm_hysteresis``
     - at least 0.5, at most 2 mV
     - 0.968
     - block runs
   * - ``pfm_delay``
     - at most 400 ns
     - 147 to 150
     - block runs
   * - ``pfm_current``
     - at most 5 uA
     - 2.89
     - block runs
   * - ``pfm_taps``
     - at most 0
     - 0
     - block runs
   * - ``zcd_trip``
     - at least 0, at most 5 mA
     - 1.85
     - zcd run
   * - ``zcd_delay``
     - at most 10 ns
     - -3.36
     - zcd run
   * - ``zcd_current``
     - at most 5 uA
     - 2.99
     - zcd run
   * - ``bias_loop_ringing``
     - at most 23 %
     - not run yet
     - 
   * - ``clamp_loop_ringing``
     - at most 23 %
     - not run yet
     - 
   * - ``preset_loop_ringing``
     - at most 23 %
     - not run yet
     - 

ss_cold_vin_high
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 26 24 20

   * - Row
     - Limit
     - Figure
     - Run
   * - ``function``
     - at least 2.94, at most 3.06 V
     - not run yet
     - 
   * - ``pwm_frequency``
     - at least 1990, at most 2010 kHz
     - not run yet
     - 
   * - ``efficiency_pwm``
     - at least 78 %
     - not run yet
     - 
   * - ``vin_first_mn_off``
     - at most 5 mA
     - 0.171
     - power stage and sense runs
   * - ``gate_n_rise``
     - at most 3 ns
     - 1.28
     - power stage and sense runs
   * - ``gate_n_fall``
     - at most 3 ns
     - 0.684
     - power stage and sense runs
   * - ``gate_p_rise``
     - at most 3 ns
     - 0.882
     - power stage and sense runs
   * - ``gate_p_fall``
     - at most 3 ns
     - 0.513
     - power stage and sense runs
   * - ``dead_time_on``
     - at least 1, at most 3 ns
     - 1.2
     - power stage and sense runs
   * - ``dead_time_off``
     - at least 1, at most 3 ns
     - 1.51
     - power stage and sense runs
   * - ``shifter_n_delay``
     - at most 3 ns
     - 1.12
     - power stage and sense runs
   * - ``shifter_p_delay``
     - at most 3 ns
     - 1.02
     - power stage and sense runs
   * - ``lx_peak``
     - at most 4 V
     - 3.62
     - power stage and sense runs
   * - ``gate_drive_power``
     - at most 0.6 mW
     - 0.373
     - power stage and sense runs
   * - ``driver_idle``
     - at most 1 uA
     - 4.4e-05
     - power stage and sense runs
   * - ``driver_idle_vout``
     - at most 1 uA
     - 0.0298
     - power stage and sense runs
   * - ``sense_ratio``
     - at most 10 %
     - 0.104 to 3.62
     - power stage and sense runs
   * - ``sense_blank``
     - at least 0.37, at most 0.45 V
     - 0.44
     - power stage and sense runs
   * - ``sense_off``
     - at most 1 uA
     - 0.00023
     - power stage and sense runs
   * - ``sense_loop_phase_margin``
     - at least 45 deg
     - 65.7
     - power stage and sense runs
   * - ``pwm_comparator_delay``
     - at most 20 ns
     - 0.983 to 1.11
     - block runs
   * - ``pwm_comparator_current``
     - at most 60 uA
     - 41.3
     - block runs
   * - ``error_amp_gain``
     - at least 60 dB
     - 69.3
     - block runs
   * - ``error_amp_gm``
     - at least 50, at most 100 uS
     - 87.4
     - block runs
   * - ``error_amp_current``
     - at most 15 uA
     - 11.3
     - block runs
   * - ``error_amp_source``
     - at least 5 uA
     - 6.6
     - block runs
   * - ``error_amp_sink``
     - at least 5 uA
     - 6.37
     - block runs
   * - ``comp_low_clamp``
     - at least 0.33, at most 0.37 V
     - 0.352
     - block runs
   * - ``comp_high_clamp``
     - at least 0.63, at most 0.67 V
     - 0.651
     - block runs
   * - ``clamp_ripple``
     - at most 5 mV
     - 0.13 to 0.183
     - block runs
   * - ``preset_settle``
     - at most 500 ns
     - 335 to 449
     - block runs
   * - ``preset_level``
     - at least 0.43, at most 0.47 V
     - 0.438 to 0.445
     - block runs
   * - ``divider_ratio``
     - at most 0.3 %
     - 0.0333
     - block runs
   * - ``divider_current``
     - at most 2.5 uA
     - 1.58
     - block runs
   * - ``bias_startup``
     - at most 5 us
     - 1.03
     - block runs
   * - ``bias_current``
     - at most 5 uA
     - 3.2
     - block runs
   * - ``pfm_hysteresis``
     - at least 0.5, at most 2 mV
     - 0.993
     - block runs
   * - ``pfm_delay``
     - at most 400 ns
     - 173 to 196
     - block runs
   * - ``pfm_current``
     - at most 5 uA
     - 2.89
     - block runs
   * - ``pfm_taps``
     - at most 0
     - 0
     - block runs
   * - ``zcd_trip``
     - at least 0, at most 5 mA
     - 4.17
     - zcd run
   * - ``zcd_delay``
     - at most 10 ns
     - -7.59
     - zcd run
   * - ``zcd_current``
     - at most 5 uA
     - 2.99
     - zcd run
   * - ``bias_loop_ringing``
     - at most 23 %
     - not run yet
     - 
   * - ``clamp_loop_ringing``
     - at most 23 %
     - not run yet
     - 
   * - ``preset_loop_ringing``
     - at most 23 %
     - not run yet
     - 

ff_hot_vin_low
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 26 24 20

   * - Row
     - Limit
     - Figure
     - Run
   * - ``function``
     - at least 2.94, at most 3.06 V
     - not run yet
     - 
   * - ``pwm_frequency``
     - at least 1990, at most 2010 kHz
     - not run yet
     - 
   * - ``efficiency_pwm``
     - at least 78 %
     - not run yet
     - 
   * - ``vin_first_mn_off``
     - at most 5 mA
     - 0.0027
     - power stage and sense runs
   * - ``gate_n_rise``
     - at most 3 ns
     - 1.46
     - power stage and sense runs
   * - ``gate_n_fall``
     - at most 3 ns
     - 0.948
     - power stage and sense runs
   * - ``gate_p_rise``
     - at most 3 ns
     - 0.93
     - power stage and sense runs
   * - ``gate_p_fall``
     - at most 3 ns
     - 0.795
     - power stage and sense runs
   * - ``dead_time_on``
     - at least 1, at most 3 ns
     - 2.46
     - power stage and sense runs
   * - ``dead_time_off``
     - at least 1, at most 3 ns
     - 1.94
     - power stage and sense runs
   * - ``shifter_n_delay``
     - at most 3 ns
     - 1.41
     - power stage and sense runs
   * - ``shifter_p_delay``
     - at most 3 ns
     - 1.17
     - power stage and sense runs
   * - ``lx_peak``
     - at most 4 V
     - 3.6
     - power stage and sense runs
   * - ``gate_drive_power``
     - at most 0.6 mW
     - 0.345
     - power stage and sense runs
   * - ``driver_idle``
     - at most 1 uA
     - 0.0048
     - power stage and sense runs
   * - ``driver_idle_vout``
     - at most 1 uA
     - 0.0329
     - power stage and sense runs
   * - ``sense_ratio``
     - at most 10 %
     - 0.193 to 3
     - power stage and sense runs
   * - ``sense_blank``
     - at least 0.37, at most 0.45 V
     - 0.368, missed
     - power stage and sense runs
   * - ``sense_off``
     - at most 1 uA
     - 0.0011
     - power stage and sense runs
   * - ``sense_loop_phase_margin``
     - at least 45 deg
     - 53.1
     - power stage and sense runs
   * - ``pwm_comparator_delay``
     - at most 20 ns
     - 3.31 to 3.66
     - block runs
   * - ``pwm_comparator_current``
     - at most 60 uA
     - 44.5
     - block runs
   * - ``error_amp_gain``
     - at least 60 dB
     - 69
     - block runs
   * - ``error_amp_gm``
     - at least 50, at most 100 uS
     - 78.9
     - block runs
   * - ``error_amp_current``
     - at most 15 uA
     - 14
     - block runs
   * - ``error_amp_source``
     - at least 5 uA
     - 6.95
     - block runs
   * - ``error_amp_sink``
     - at least 5 uA
     - 6.75
     - block runs
   * - ``comp_low_clamp``
     - at least 0.33, at most 0.37 V
     - 0.351
     - block runs
   * - ``comp_high_clamp``
     - at least 0.63, at most 0.67 V
     - 0.649
     - block runs
   * - ``clamp_ripple``
     - at most 5 mV
     - 0.0282 to 0.0511
     - block runs
   * - ``preset_settle``
     - at most 500 ns
     - 366 to 390
     - block runs
   * - ``preset_level``
     - at least 0.43, at most 0.47 V
     - 0.436 to 0.439
     - block runs
   * - ``divider_ratio``
     - at most 0.3 %
     - 0.0488
     - block runs
   * - ``divider_current``
     - at most 2.5 uA
     - 3.51, missed
     - block runs
   * - ``bias_startup``
     - at most 5 us
     - 1.71 to 1.72
     - block runs
   * - ``bias_current``
     - at most 5 uA
     - 3.66
     - block runs
   * - ``pfm_hysteresis``
     - at least 0.5, at most 2 mV
     - 0.956
     - block runs
   * - ``pfm_delay``
     - at most 400 ns
     - 140 to 167
     - block runs
   * - ``pfm_current``
     - at most 5 uA
     - 2.98
     - block runs
   * - ``pfm_taps``
     - at most 0
     - 0
     - block runs
   * - ``zcd_trip``
     - at least 0, at most 5 mA
     - -0.176, missed
     - zcd run
   * - ``zcd_delay``
     - at most 10 ns
     - 0.32
     - zcd run
   * - ``zcd_current``
     - at most 5 uA
     - 3.07
     - zcd run
   * - ``bias_loop_ringing``
     - at most 23 %
     - not run yet
     - 
   * - ``clamp_loop_ringing``
     - at most 23 %
     - not run yet
     - 
   * - ``preset_loop_ringing``
     - at most 23 %
     - not run yet
     - 

ss_cold_passives_fast
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 26 24 20

   * - Row
     - Limit
     - Figure
     - Run
   * - ``function``
     - at least 2.94, at most 3.06 V
     - not run yet
     - 
   * - ``pwm_frequency``
     - at least 1990, at most 2010 kHz
     - not run yet
     - 
   * - ``efficiency_pwm``
     - at least 78 %
     - not run yet
     - 
   * - ``vin_first_mn_off``
     - at most 5 mA
     - 0.116
     - power stage and sense runs
   * - ``gate_n_rise``
     - at most 3 ns
     - 1.49
     - power stage and sense runs
   * - ``gate_n_fall``
     - at most 3 ns
     - 0.791
     - power stage and sense runs
   * - ``gate_p_rise``
     - at most 3 ns
     - 0.89
     - power stage and sense runs
   * - ``gate_p_fall``
     - at most 3 ns
     - 0.564
     - power stage and sense runs
   * - ``dead_time_on``
     - at least 1, at most 3 ns
     - 2.2
     - power stage and sense runs
   * - ``dead_time_off``
     - at least 1, at most 3 ns
     - 1.44
     - power stage and sense runs
   * - ``shifter_n_delay``
     - at most 3 ns
     - 1.59
     - power stage and sense runs
   * - ``shifter_p_delay``
     - at most 3 ns
     - 1.02
     - power stage and sense runs
   * - ``lx_peak``
     - at most 4 V
     - 3.25
     - power stage and sense runs
   * - ``gate_drive_power``
     - at most 0.6 mW
     - 0.309
     - power stage and sense runs
   * - ``driver_idle``
     - at most 1 uA
     - 6.3e-05
     - power stage and sense runs
   * - ``driver_idle_vout``
     - at most 1 uA
     - 0.0303
     - power stage and sense runs
   * - ``sense_ratio``
     - at most 10 %
     - 0.416 to 3.13
     - power stage and sense runs
   * - ``sense_blank``
     - at least 0.37, at most 0.45 V
     - 0.356, missed
     - power stage and sense runs
   * - ``sense_off``
     - at most 1 uA
     - 0.00026
     - power stage and sense runs
   * - ``sense_loop_phase_margin``
     - at least 45 deg
     - 56.5
     - power stage and sense runs
   * - ``pwm_comparator_delay``
     - at most 20 ns
     - 1.35 to 4.84
     - block runs
   * - ``pwm_comparator_current``
     - at most 60 uA
     - 40
     - block runs
   * - ``error_amp_gain``
     - at least 60 dB
     - 69.4
     - block runs
   * - ``error_amp_gm``
     - at least 50, at most 100 uS
     - 98.3
     - block runs
   * - ``error_amp_current``
     - at most 15 uA
     - 13.6
     - block runs
   * - ``error_amp_source``
     - at least 5 uA
     - 7.66
     - block runs
   * - ``error_amp_sink``
     - at least 5 uA
     - 7.38
     - block runs
   * - ``comp_low_clamp``
     - at least 0.33, at most 0.37 V
     - 0.34
     - block runs
   * - ``comp_high_clamp``
     - at least 0.63, at most 0.67 V
     - 0.639
     - block runs
   * - ``clamp_ripple``
     - at most 5 mV
     - 0.0192 to 0.0224
     - block runs
   * - ``preset_settle``
     - at most 500 ns
     - 366 to 377
     - block runs
   * - ``preset_level``
     - at least 0.43, at most 0.47 V
     - 0.429 to 0.445, missed
     - block runs
   * - ``divider_ratio``
     - at most 0.3 %
     - 0.0488
     - block runs
   * - ``divider_current``
     - at most 2.5 uA
     - 2.63, missed
     - block runs
   * - ``bias_startup``
     - at most 5 us
     - 1.49
     - block runs
   * - ``bias_current``
     - at most 5 uA
     - 3.58
     - block runs
   * - ``pfm_hysteresis``
     - at least 0.5, at most 2 mV
     - 0.978
     - block runs
   * - ``pfm_delay``
     - at most 400 ns
     - 134 to 136
     - block runs
   * - ``pfm_current``
     - at most 5 uA
     - 2.89
     - block runs
   * - ``pfm_taps``
     - at most 0
     - 0
     - block runs
   * - ``zcd_trip``
     - at least 0, at most 5 mA
     - 0.3
     - zcd run
   * - ``zcd_delay``
     - at most 10 ns
     - -0.546
     - zcd run
   * - ``zcd_current``
     - at most 5 uA
     - 2.99
     - zcd run
   * - ``bias_loop_ringing``
     - at most 23 %
     - not run yet
     - 
   * - ``clamp_loop_ringing``
     - at most 23 %
     - not run yet
     - 
   * - ``preset_loop_ringing``
     - at most 23 %
     - not run yet
     - 

ff_hot_passives_slow
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 26 24 20

   * - Row
     - Limit
     - Figure
     - Run
   * - ``function``
     - at least 2.94, at most 3.06 V
     - not run yet
     - 
   * - ``pwm_frequency``
     - at least 1990, at most 2010 kHz
     - not run yet
     - 
   * - ``efficiency_pwm``
     - at least 78 %
     - not run yet
     - 
   * - ``vin_first_mn_off``
     - at most 5 mA
     - 0.0035
     - power stage and sense runs
   * - ``gate_n_rise``
     - at most 3 ns
     - 1.09
     - power stage and sense runs
   * - ``gate_n_fall``
     - at most 3 ns
     - 0.867
     - power stage and sense runs
   * - ``gate_p_rise``
     - at most 3 ns
     - 0.932
     - power stage and sense runs
   * - ``gate_p_fall``
     - at most 3 ns
     - 0.775
     - power stage and sense runs
   * - ``dead_time_on``
     - at least 1, at most 3 ns
     - 1.5
     - power stage and sense runs
   * - ``dead_time_off``
     - at least 1, at most 3 ns
     - 1.98
     - power stage and sense runs
   * - ``shifter_n_delay``
     - at most 3 ns
     - 1
     - power stage and sense runs
   * - ``shifter_p_delay``
     - at most 3 ns
     - 1.13
     - power stage and sense runs
   * - ``lx_peak``
     - at most 4 V
     - 3.48
     - power stage and sense runs
   * - ``gate_drive_power``
     - at most 0.6 mW
     - 0.411
     - power stage and sense runs
   * - ``driver_idle``
     - at most 1 uA
     - 0.0051
     - power stage and sense runs
   * - ``driver_idle_vout``
     - at most 1 uA
     - 0.0307
     - power stage and sense runs
   * - ``sense_ratio``
     - at most 10 %
     - 0.194 to 2.92
     - power stage and sense runs
   * - ``sense_blank``
     - at least 0.37, at most 0.45 V
     - 0.453, missed
     - power stage and sense runs
   * - ``sense_off``
     - at most 1 uA
     - 0.0013
     - power stage and sense runs
   * - ``sense_loop_phase_margin``
     - at least 45 deg
     - 62.8
     - power stage and sense runs
   * - ``pwm_comparator_delay``
     - at most 20 ns
     - 5.59 to 5.67
     - block runs
   * - ``pwm_comparator_current``
     - at most 60 uA
     - 46.5
     - block runs
   * - ``error_amp_gain``
     - at least 60 dB
     - 68.7
     - block runs
   * - ``error_amp_gm``
     - at least 50, at most 100 uS
     - 68.8
     - block runs
   * - ``error_amp_current``
     - at most 15 uA
     - 11.5
     - block runs
   * - ``error_amp_source``
     - at least 5 uA
     - 5.91
     - block runs
   * - ``error_amp_sink``
     - at least 5 uA
     - 5.77
     - block runs
   * - ``comp_low_clamp``
     - at least 0.33, at most 0.37 V
     - 0.36
     - block runs
   * - ``comp_high_clamp``
     - at least 0.63, at most 0.67 V
     - 0.658
     - block runs
   * - ``clamp_ripple``
     - at most 5 mV
     - 0.305 to 0.452
     - block runs
   * - ``preset_settle``
     - at most 500 ns
     - 425 to 539, missed
     - block runs
   * - ``preset_level``
     - at least 0.43, at most 0.47 V
     - 0.449 to 0.453
     - block runs
   * - ``divider_ratio``
     - at most 0.3 %
     - 0.0333
     - block runs
   * - ``divider_current``
     - at most 2.5 uA
     - 2.11
     - block runs
   * - ``bias_startup``
     - at most 5 us
     - 1.19
     - block runs
   * - ``bias_current``
     - at most 5 uA
     - 3.27
     - block runs
   * - ``pfm_hysteresis``
     - at least 0.5, at most 2 mV
     - 1.03
     - block runs
   * - ``pfm_delay``
     - at most 400 ns
     - 160 to 227
     - block runs
   * - ``pfm_current``
     - at most 5 uA
     - 2.99
     - block runs
   * - ``pfm_taps``
     - at most 0
     - 0
     - block runs
   * - ``zcd_trip``
     - at least 0, at most 5 mA
     - 4.03
     - zcd run
   * - ``zcd_delay``
     - at most 10 ns
     - -7.34
     - zcd run
   * - ``zcd_current``
     - at most 5 uA
     - 3.07
     - zcd run
   * - ``bias_loop_ringing``
     - at most 23 %
     - not run yet
     - 
   * - ``clamp_loop_ringing``
     - at most 23 %
     - not run yet
     - 
   * - ``preset_loop_ringing``
     - at most 23 %
     - not run yet
     - 
