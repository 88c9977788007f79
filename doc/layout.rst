Sense core layout
=================

The sense core is the project's first drawn block. It holds the sense FET, its matched slice of
MN, the cascode pass device, the folded-cascode drain equaliser with its bias, the park and
sample switches and the compensation capacitor of ``cells/sense_core.spice``, with the topology
and sizes of that netlist. ``layout/sense_core.py`` places the kit's PCells (library SG13_dev) one
at a time and wires them with explicit coordinates, and ``make layout`` writes
``build/layout/sense_core.gds``. The GDS is built, never committed.

.. image:: sense_core_layout.png
   :alt: sense_core layout, drawn from build/layout/sense_core.gds by layout/plot_layout.py

Floorplan
---------

The array of MN unit fingers sits at the lower left, folded into four rows with a channel
between the second and third. The equaliser's rows stand above it, Metal3 spines on the right
join the tracks of one net across rows, and the compensation capacitor sits to the right of the
spines.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - Array, four rows of 19 units
     - 64 slice fingers and 4 sense fingers of MN's 2 um x 0.6 um unit, a dummy at each row end
   * - Equaliser NMOS
     - sinks, folding cascodes and the cascode pass device
   * - Support NMOS
     - bias, enable level shifter, park and sample switches, park resistor, logic-rail inverter
   * - VIN well PMOS
     - tail, bias mirrors, holds, level-shifter loads, park source, mirror loads
   * - Tail well PMOS
     - the equaliser's input pair on a well of its own

Every finger of the array is its own island with the same metal. Four Via1 on each source and
drain strip lift it to a Metal2 strap, which lands three Via2 on a Metal3 lane across the row.
Each row has a slice source lane at its bottom and an lx lane at its top. The sense finger of the
row reaches short lanes of its own, which lie between those and the fingers. Metal4 straps run
across all four rows, 1.2 um wide for the slice and 2.7 um wide for the sense FET, with a 3 x 3
or 7 x 3 Via3 array at each lane of their net. Two Metal5 bars 3.7 um wide cross the array at
the channel, vss below and lx above, with 21 Via4 at each slice strap. The sense FET's source
strap lands 72 Via4 on a Metal5 pad of its own, 0.4 um below the vss bar.

The ports lx, vss and sense_source are labelled at the array's centre, lx and vss on their bars
and sense_source on its pad. The other ports are labelled on their Metal2 tracks beside the
spines.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
     - Label
   * - lx
     - slice drain, the switch node
     - Metal5, lx bar over the centre unit
   * - gate
     - MN gate
     - Metal2, array channel
   * - isense
     - sense current out
     - Metal2
   * - enable
     - sense path enable, logic rail
     - Metal2
   * - ibias
     - 1 uA bias in
     - Metal2
   * - vin
     - input rail
     - Metal2
   * - vddl
     - logic rail
     - Metal2
   * - vss
     - ground, the slice's source
     - Metal5, lower edge of the vss bar over the sense source strap
   * - sense_source
     - the sense FET's source
     - Metal5, upper edge of the sense source pad

Matching
--------

The sense fingers stand two units either side of the centre unit, in the seventh unit of the
outer rows and the eleventh of the inner rows. Their centroid is the array's centre in both
directions, and each row holds one sense finger among 16 slice fingers. The row-end dummies have
gate, source and drain on vss. Every device of the array has its body on vss, the sense FET's
fingers included.

The equaliser's matched devices are split into unit devices and interdigitated with a dummy at
each end. The input pair is ten 10 um x 2 um units a side in ABBA order, the sinks are four
4 um x 8 um units a side in ABBAABBA order, and the mirror loads are two 2 um x 1 um units a side
in ABBA order. The two well taps inside the input pair's row have a dummy on each side, so every
unit of the pair has a device 0.7 um away on both sides and no unit stands beside a tap. LVS
merges the units back into the netlist's devices.

Kelvin connections
------------------

The sense FET's source is a port of its own, sense_source, which the level above joins to vss
across the 0.4 um gap between the sense source pad and the vss bar, at the two labels. The
slice's sources reach the vss bar through their own straps, and the other devices' ground comes in
from the vss spine at the bar's far end, so the sense current shares no metal inside the core with
any other current. Any join of the two nets inside the core is a short to LVS.
``acaboost_analog`` and the sense benches join the two ports on the instance line.

The LX sample is taken at the slice's own drain, from a Metal4 pad under the lx label through
a wire of its own to the sample switch. On the drain side of the sense FET the cascode's current
and the amplifier's input use separate channel tracks and spines, which meet only on the sense
drain strap at the array's centre, so the amplifier reads the strap and not the drop of the
cascode's feed.

Results
-------

Every figure below comes from the sign-off of the sense_core configuration in the clean-clone
``make check`` of fd531e6 (``signoff run signoff/sense_core.toml``). The sense bench ran on the
extracted netlist, which holds wiring capacitance only, with no mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC (kit KLayout deck, antennas and density not run)
     - 0 errors
   * - LVS
     - match, 44 devices and 9 ports
   * - Area
     - 17,731 um2
   * - Wiring capacitance
     - 1,077 fF
   * - Sense-ratio error at 100 mA, 30 ns after turn-on, tt, ss_cold, ff_hot
     - 1.41 %, 2.24 %, 1.71 %
   * - Sense-ratio error at 100 mA, 120 ns after turn-on, tt, ss_cold, ff_hot
     - 0.10 %, 0.53 %, 0.49 %
   * - VIN current of the sense core, mirror and ramp, enabled with MN off, tt, ss_cold, ff_hot
     - 146 uA, 158 uA, 148 uA
   * - Layout fault: the top row's sense finger drained into the lx lane
     - caught by LVS
   * - Layout fault: the top row's sense finger sourced into the slice's source lane
     - caught by LVS

Resistance of the source and drain metal
----------------------------------------

Extraction is capacitance only, so no resistance of this layout is simulated. The budget below
is computed by hand from the drawn lengths and widths at the kit's high-end interconnect values
and 85 C, against the lowest drain-source voltage of MN at 100 mA over the three corners.

.. list-table::
   :header-rows: 1

   * - Value
     - Used
     - Source
   * - Sheet resistance of Metal2 to Metal5
     - 103 mohm/sq at 27 C
     - process specification, section 2.13, RSMET2 to RSMET5 maximum; technology LEF,
       RESISTANCE RPERSQ of Metal2 to Metal5 (typical 88 in the extraction rules' sg13g2_typ.itf)
   * - Via1 to Via4
     - 20 ohm a via at 27 C
     - process specification, section 2.14, RVIA1 to RVIA4 maximum; technology LEF, RESISTANCE of
       Via1 to Via4 (typical 9 in sg13g2_typ.itf)
   * - Temperature coefficient
     - 3,500 ppm/K, so 1.203 times the 27 C value at 85 C
     - process specification, section 2.13, TC1RSMET2 to TC1RSMET5. The kit gives no coefficient
       for vias, so the metal's is applied to them.
   * - MN's drain-source voltage at 100 mA
     - 49.6 mV (ss_cold)
     - the sense bench's mn_vds_mv in the same sign-off run, MN on its schematic; 55.4 mV at tt
       and 57.8 mV at ff_hot

At 100 mA each unit finger carries 33 uA, the sense FET 0.13 mA and the slice 2.1 mA. In triode
a finger's current moves by its drain-source shift over MN's drain-source voltage. A drop on the
sense FET's path lowers the ratio by its full share. A drop on the slice's path lowers only the
slice's part of the switch current, which is 2.1%, and raises the ratio. The two are added
below with no cancellation.

Each finger's Via1, Via2 and the part of its Metal2 strap that every finger has are left out,
because MN drawn from the same unit carries the same and they add to MN's on-resistance, not to
the ratio error. The sense finger's straps are 1.5 um shorter than a slice finger's on both
sides, which the table enters as negative squares. The sense rows give the mean of the four sense
fingers, because the sense current is their sum. The drain strap's figure is taken from the
amplifier's tap, 0.96 um beyond the cascode's feed toward the upper rows. The slice rows follow
one finger in the middle of a row, on an inner strap, with each finger taken to its nearest strap
of the net, which puts up to five fingers of a row on one strap.

.. list-table::
   :header-rows: 1

   * - Path at 100 mA
     - Length (um)
     - Width (um)
     - Squares or vias
     - Resistance (ohm)
     - Current
     - Drop (uV)
     - Share (%)
   * - Sense source strap against a slice finger's, Metal2
     - -1.5
     - 0.3
     - -5.0
     - -0.62
     - 33 uA
     - -21
     - -0.042
   * - Sense source lane, Metal3
     - 1.2 to 4.8
     - 1.2
     - 2.5 (mean)
     - 0.31
     - 33 uA
     - 11
     - 0.021
   * - Sense source lane to strap
     -
     -
     - 21 Via3
     - 1.15
     - 33 uA
     - 38
     - 0.077
   * - Sense source strap to the pad's vias, Metal4
     - 2.4 to 20.2
     - 2.7
     - 6.6 (mean)
     - 0.82
     - 33 to 67 uA
     - 27
     - 0.055
   * - Sense source strap to pad
     -
     -
     - 72 Via4
     - 0.33
     - 0.13 mA
     - 45
     - 0.090
   * - Sense source pad to its edge at the join, Metal5
     - 2.9
     - 2.7
     - 1.1
     - 0.13
     - 0.13 mA
     - 17
     - 0.035
   * - Sense drain strap against a slice finger's, Metal2
     - -1.5
     - 0.3
     - -5.0
     - -0.62
     - 33 uA
     - -21
     - -0.042
   * - Sense drain lane, Metal3
     - 1.8 to 4.2
     - 1.2
     - 2.5 (mean)
     - 0.31
     - 33 uA
     - 11
     - 0.021
   * - Sense drain lane to strap
     -
     -
     - 21 Via3
     - 1.15
     - 33 uA
     - 38
     - 0.077
   * - Sense drain strap from the amplifier's tap, Metal4
     - 4.1 to 18.4
     - 2.7
     - 5.9 (mean)
     - 0.74
     - 33 to 67 uA
     - 25
     - 0.050
   * - lx port to the LX sample
     - 0
     -
     -
     - 0
     -
     - 0
     - 0
   * - lx bar, port to the inner strap, Metal5
     - 4.5
     - 3.7
     - 1.2
     - 0.15
     - 1.1 mA
     - 171
     - 0.007
   * - lx bar to strap
     -
     -
     - 21 Via4
     - 1.15
     - 0.47 mA
     - 535
     - 0.023
   * - lx strap to the top row, Metal4
     - 17.1
     - 1.2
     - 14.2
     - 1.76
     - 0.27 to 0.13 mA
     - 344
     - 0.015
   * - lx strap to lane
     -
     -
     - 9 Via3
     - 2.67
     - 0.13 mA
     - 357
     - 0.015
   * - lx lane to the middle finger, Metal3
     - 4.0
     - 1.2
     - 3.3
     - 0.41
     - 0.10 to 0.03 mA
     - 26
     - 0.001
   * - vss lane from the middle finger, Metal3
     - 5.0
     - 1.2
     - 4.2
     - 0.52
     - 0.03 to 0.13 mA
     - 38
     - 0.002
   * - vss lane to strap
     -
     -
     - 9 Via3
     - 2.67
     - 0.17 mA
     - 445
     - 0.019
   * - vss strap from the bottom row, Metal4
     - 18.1
     - 1.2
     - 15.0
     - 1.86
     - 0.17 to 0.33 mA
     - 465
     - 0.020
   * - vss strap to bar
     -
     -
     - 21 Via4
     - 1.15
     - 0.6 mA
     - 687
     - 0.030
   * - vss bar, inner strap to the vss port, Metal5
     - 8.3
     - 3.7
     - 2.2
     - 0.28
     - 1.2 mA
     - 336
     - 0.014

The vss bar's current includes 0.2 mA for the core's other devices, above the VIN current of the
enabled sense path in the results. The sense FET's drops add up to 170 uV, 0.34% of ratio, and
the slice's middle finger loses 3.4 mV, which raises the ratio by 0.15%. Taken with no
cancellation the metal's ratio error is 0.49% at most, within the 1% set for it. The level
above's join adds to the sense FET's share, 0.027% for each 0.1 ohm that the sense current
crosses before it meets the slice's.
