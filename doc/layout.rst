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
Each row has a slice source lane below the fingers and an lx lane above them, and the sense finger
of the row reaches short lanes of its own beyond them. Metal4 straps run across all four rows,
1.2 um wide for the slice and 2.7 um wide for the sense FET, with a 3 x 3 or 6 x 3 Via3 array at
each lane of their net. Two Metal5 bars 3.7 um wide cross the array at the channel, vss below and
lx above, with 21 Via4 at each slice strap.

The ports lx and vss are labelled on these bars at the array's centre, and the level above lands
on them there. The other ports are labelled on their Metal2 tracks beside the spines.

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
     - ground, at the Kelvin join
     - Metal5, vss bar over the sense source strap

Matching
--------

The sense fingers stand two units either side of the centre unit, in the seventh unit of the
outer rows and the eleventh of the inner rows. Their centroid is the array's centre in both
directions, and each row holds one sense finger among 16 slice fingers. The row-end dummies have
gate, source and drain on vss.

The equaliser's matched devices are split into unit devices and interdigitated with a dummy at
each end. The input pair is ten 10 um x 2 um units a side in ABBA order, the sinks are four
4 um x 8 um units a side in ABBAABBA order, and the mirror loads are two 2 um x 1 um units a side
in ABBA order. LVS merges the units back into the netlist's devices.

Kelvin connections
------------------

The sense FET's source strap reaches the vss bar through an array of 42 Via4 under the vss label,
and the slice's sources reach the same bar through their own straps. The two currents therefore
meet only on the bar at the port. The other devices' ground comes in from the vss spine at the
bar's far end.

The LX sample is taken at the slice's own drain, from a Metal4 pad under the lx label through
a wire of its own to the sample switch. On the drain side of the sense FET the cascode's current
and the amplifier's input use separate channel tracks and spines, which meet only on the sense
drain strap at the array's centre, so the amplifier reads the strap and not the drop of the
cascode's feed.

Results
-------

DRC, LVS, area and wiring capacitance come from
``signoff run signoff/sense_core.toml --only drc,lvs,pex`` on the drawn layout, and the layout fault
from ``signoff run signoff/sense_core.toml --only faults``. The sense ratio comes from
``signoff sim signoff/sense_core.toml sense --corner CORNER --samples 0`` on the extracted netlist
(capacitance only).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC (kit KLayout deck, antennas and density not run)
     - 0 errors
   * - LVS
     - match, 44 devices and 8 ports
   * - Area
     - 17,935 um2
   * - Wiring capacitance
     - 1,063 fF
   * - Sense-ratio error at 100 mA, extracted, tt
     - 3.5 %
   * - Sense-ratio error at 100 mA, extracted, ss_cold
     - 3.0 %
   * - Sense-ratio error at 100 mA, extracted, ff_hot
     - 4.7 %
   * - Layout fault (the top row's sense finger drained into the lx lane)
     - caught by LVS

Resistance of the source and drain metal
----------------------------------------

Extraction is capacitance only, so no resistance of this layout is simulated. The figures below
are computed by hand from the drawn lengths and widths, with the kit's typical interconnect
figures of 0.088 ohm per square for Metal2 to Metal5 and 9 ohm for each Via1 to Via4. This hand
computation stands in for a resistance extraction, which is not run.

At 100 mA each unit finger carries 50 uA, the sense FET 0.2 mA and the slice 3.2 mA. MN's
drain-source voltage at that current is 50 to 85 mV over the corners, and in triode a finger's
current moves by its drain-source shift over that voltage, so the shares below take the worst
case of 50 mV. A drop on the sense FET's path lowers the ratio by its full share. A drop on the
slice's path lowers only the slice's part of the switch current, which is 3.2%, and raises the
ratio. Every drop scales with the current of one finger, as does MN's drain-source voltage, so
the shares hold for any finger count of MN.

The metal of each finger up to its lane (Via1, the Metal2 strap and Via2) is the same in every
finger, sense or slice, and drops 0.59 mV at 50 uA. MN drawn from the same unit carries the same,
so it adds to MN's on-resistance and not to the ratio error. It is left out of the table, and
against an MN with no metal at all it would lower the ratio by 1.2%.

The sense figures are the mean of the four sense fingers, because the sense current is their sum.
The slice figures are for its farthest finger.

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
   * - Sense source strap beyond the slice's, Metal2
     - 1.5
     - 0.3
     - 5.0
     - 0.44
     - 50 uA
     - 22
     - 0.044
   * - Sense source lane, Metal3
     - 1.2 to 4.8
     - 1.2
     - 1.0 to 4.0
     - 0.09 to 0.35
     - 50 uA
     - 11
     - 0.022
   * - Sense source lane to strap
     -
     -
     - 18 Via3
     - 0.50
     - 50 uA
     - 25
     - 0.050
   * - Sense source strap to the join, Metal4
     - 4.5 to 18
     - 2.7
     - 1.6 to 6.7
     - 0.15 to 0.59
     - 50 to 100 uA
     - 29
     - 0.058
   * - Sense source strap to the vss bar
     -
     -
     - 42 Via4
     - 0.21
     - 0.2 mA
     - 43
     - 0.086
   * - vss bar under the join's vias, shared, Metal5
     - 0 to 1.2
     - 3.7
     - 0 to 0.32
     - 0 to 0.029
     - 1.6 to 1.8 mA
     - 29
     - 0.058
   * - Sense drain strap beyond the slice's, Metal2
     - 1.5
     - 0.3
     - 5.0
     - 0.44
     - 50 uA
     - 22
     - 0.044
   * - Sense drain lane, Metal3
     - 1.2 to 4.8
     - 1.2
     - 1.0 to 4.0
     - 0.09 to 0.35
     - 50 uA
     - 11
     - 0.022
   * - Sense drain lane to strap
     -
     -
     - 18 Via3
     - 0.50
     - 50 uA
     - 25
     - 0.050
   * - Sense drain strap from the cascode's feed, Metal4
     - 2.6 to 20
     - 2.7
     - 0.9 to 7.4
     - 0.08 to 0.65
     - 50 to 100 uA
     - 29
     - 0.058
   * - lx port to the LX sample
     - 0
     -
     -
     - 0
     -
     - 0
     - 0
   * - lx bar, port to the outer strap, Metal5
     - 10.5
     - 3.7
     - 2.8
     - 0.25
     - 1.6 to 0.53 mA
     - 286
     - 0.018
   * - lx bar to strap
     -
     -
     - 21 Via4
     - 0.43
     - 0.53 mA
     - 229
     - 0.015
   * - lx strap to the outer row, Metal4
     - 16
     - 1.2
     - 13.4
     - 1.18
     - 0.27 to 0.13 mA
     - 225
     - 0.014
   * - lx strap to lane, then lane to the middle finger
     - 5
     - 1.2
     - 9 Via3 and 4.2
     - 1.37
     - 0.13 mA
     - 162
     - 0.010
   * - vss bar, join to the outer strap, Metal5
     - 14.3
     - 3.7
     - 3.9
     - 0.34
     - 1.8 to 0.7 mA
     - 486
     - 0.031
   * - vss bar to strap
     -
     -
     - 21 Via4
     - 0.43
     - 0.53 mA
     - 229
     - 0.015
   * - vss strap to the outer row, Metal4
     - 16.6
     - 1.2
     - 13.8
     - 1.22
     - 0.27 to 0.13 mA
     - 235
     - 0.015
   * - vss strap to lane, then lane to the middle finger
     - 5
     - 1.2
     - 9 Via3 and 4.2
     - 1.37
     - 0.13 mA
     - 162
     - 0.010

The amplifier reads the sense drain strap 0.96 um beyond the cascode's feed, which gains the sense
FET 3 uV. The sense FET's drops then add up to 243 uV, 0.49% low at 50 mV and 0.29% at 85 mV. The
only metal that carries both the sense and the slice current is the vss bar under the join's vias,
whose worst share is 0.10% at the outer via column. The slice's farthest finger loses 2.0 mV, which
raises the ratio by at most 0.13%. Taken with no cancellation the metal's ratio error is 0.62% at
most, within the 1% set for it.
