.. This table is written by scripts/datasheet_table.py from a sign-off run's values.
   Do not edit it by hand.

Every figure is from clean-clone sign-off of 47007e0. Transistors means the converter's benches, with the sense
core extracted from its layout and every other block on its schematic with estimated wire
loads. Minimum and maximum are taken over the corners tt, ss_cold and ff_hot and any
mismatch samples of the row. A row with no figure was not measured in that run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Limit
     - View
   * - Output voltage
     - 20 mA
     - 2.993
     - 2.993 to 3.003
     - 3.003
     - V
     - at least 2.94, at most 3.06
     - transistors
   * - Output voltage
     - 1 and 30 mA
     - 2.993
     - 2.993 to 3.005
     - 3.009
     - V
     - at least 2.94, at most 3.06
     - transistors
   * - Output voltage
     - 0.1 to 30 mA
     - 2.992
     - 2.993 to 3.004
     - 3.037
     - V
     - at least 2.94, at most 3.06
     - model
   * - Switching frequency, PWM
     - 20 mA
     - 2000
     - 2001
     - 2001
     - kHz
     - at least 1990, at most 2010
     - transistors
   * - Switching frequency, PWM
     - 30 mA
     - 1998
     - 2001
     - 2001
     - kHz
     - at least 1990, at most 2010
     - transistors
   * - Efficiency, PWM
     - 20 mA
     - 84.63
     - 87.39
     - 89.11
     - %
     - at least 78
     - transistors
   * - Efficiency, PFM
     - 1 mA, tt
     - 84.37
     - 84.37
     - 84.37
     - %
     - at least 72
     - transistors
   * - Efficiency, PFM
     - 0.1 mA
     - 70.62
     - 71.72
     - 71.72
     - %
     - at least 55
     - model
   * - Model against transistors, efficiency
     - 20 mA
     - 0.03838
     - 0.03838
     - 0.4436
     - points
     - at most 3
     - model
   * - Output ripple, peak to peak
     - 20 and 30 mA
     - 7.714
     - 7.9 to 10.17
     - 10.28
     - mV
     - at most 10
     - transistors
   * - Droop
     - 0.5 to 25 mA in 100 ns, from PFM and 6 us after a 25 mA burst
     - 74.64
     - 77.73 to 119.4
     - 126.2
     - mV
     - at most 120
     - transistors
   * - Recovery to 1%
     - 0.5 to 25 mA in 100 ns, from PFM and 6 us after a 25 mA burst
     - 6.402
     - 6.402 to 12.5
     - 12.5
     - us
     - at most 10
     - transistors
   * - Start-up to 2%
     - from EN 2 us after VIN, 5 mA
     - 20.88
     - 27.77
     - 36.91
     - us
     - at most 40
     - transistors
   * - Start-up peak
     - from EN 2 us after VIN, 5 mA
     - 3.018
     - 3.042
     - 3.045
     - V
     - at most 3.3
     - transistors
   * - Start-up to 2%
     - from EN 2 us after VIN, 5 mA, ss, 85 C, VIN 1.62 V
     - 39.42
     -
     - 39.42
     - us
     - at most 40
     - transistors
   * - Start-up peak
     - from EN 2 us after VIN, 5 mA, ss, 85 C, VIN 1.62 V
     - 3.01
     -
     - 3.01
     - V
     - at most 3.3
     - transistors
   * - Quiescent current
     - VOUT held at 3.03 V, tt
     - 37.17
     - 37.17
     - 37.17
     - uA
     - at most 50
     - transistors
   * - Input current between PFM pulses
     - 1 mA
     - 31.89
     - 36.63
     - 42.91
     - uA
     - at most 50
     - transistors
   * - Loop phase margin
     - 30 mA, tt
     - 58.5
     - 58.5
     - 58.5
     - deg
     - at least 45
     - transistors
   * - Loop phase margin
     - 30 mA, ss_cold and ff_hot
     - 40.28
     -
     - 48.73
     - deg
     - at least 45
     - transistors
   * - Loop crossover
     - 30 mA
     - 63.04
     - 63.04
     - 70.39
     - kHz
     - at least 40
     - transistors
   * - Sense-ratio error
     - 100 mA
     - 0.1003
     - 0.1003 to 1.414
     - 2.243
     - %
     - at most 10
     - extracted
   * - Sense-ratio error, 30 samples a corner
     - 100 mA
     - 0.04491
     -
     - 7.067
     - %
     - at most 10
     - extracted
   * - LX peak
     - 115 mA and the 250 mA limit
     - 3.249
     - 3.455
     - 3.986
     - V
     - at most 4
     - transistors
   * - MN on-resistance
     - 100 mA, tt
     - 0.5544
     - 0.5544
     - 0.5544
     - ohm
     - at most 0.5
     - transistors
   * - MP on-resistance
     - 100 mA, tt
     - 0.9478
     - 0.9478
     - 0.9478
     - ohm
     - at most 1.1
     - transistors
   * - Bias settling
     - from EN
     - 1.085
     - 1.14
     - 1.3
     - us
     - at most 5
     - transistors
