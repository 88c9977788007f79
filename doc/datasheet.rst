acaboost datasheet
==================

acaboost is a synchronous boost converter IP on IHP SG13G2. It raises a 1.8 V rail to 3.0 V for
the laser driver of a burst-mode optical transmitter, at up to 30 mA. It runs peak-current PWM at
a fixed 2 MHz during bursts and PFM between them, with conduction discontinuous at every load.
The switch current is read from a sense FET, a scaled replica of MN whose drain is held at MN's
drain voltage, so no sense resistor sits in the power path.

Block diagram
-------------

::

   VIN --+-- inductor (outside) -- LX --------------------- MP power_pmos --+-- VOUT
         |                          |                      gate_driver_p     |   output capacitor
         |                     MN power_nmos               level_shifter_p   |   (outside), load
         |                     sense_core (sense FET,                        fb_divider
         |                     slice, equaliser, park)          |             |     |      |
         |                          | I_L/750            error_amp + compensation  pfm_comparator
         |                     sense_mirror <- ramp             | comp  | low_clamp   | above
         |                          | vsense                    |       |             | entry comparator
         |                     pwm_comparator <-----------------+       |             | above_entry
         |                          | trip                              |             |
         |   LX, VOUT -> zcd_comparator -- zero                         |             |
         |                          |                                   |             |
   CLK, EN ----------------> mode_controller (VDDL) <-------------------+-------------+
                               | n_on -> level_shifter_n -> gate_driver_n -> MN
                               | p_on, pwm_en, preset, tap select, ramp_reset
   bias: VREF across rppd, mirrored to every block, with a VIN-domain shutdown

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Use
   * - VIN
     - supply
     - input rail, inductor, analog blocks, MN driver
   * - LX
     - power
     - switch node, to the inductor
   * - VOUT
     - power
     - output, MP source and bulk, MP driver, divider top
   * - VSS
     - ground
     - power, analog and logic ground
   * - VDDL
     - supply
     - logic rail of the mode controller
   * - VREF
     - analog input
     - 1.2 V reference, high impedance
   * - CLK
     - logic input
     - 32 MHz system clock
   * - EN
     - logic input
     - enable, active high, VDDL levels
   * - FB_TOP
     - analog input
     - top of the feedback divider, tied to VOUT (a test point for loop injection)
   * - MODE_1, MODE_0
     - logic outputs
     - controller mode (off, start-up, PWM, PFM), for test

Operation
---------

The controller reads every comparator output through two flops on the 32 MHz clock. In PWM it
skips a tick while the error amplifier's comp rests on its lower clamp, or while VOUT is above
the fb_skip guard (3.036 V), and it goes to PFM when six of the last eight ticks were skipped.
PFM fires a 3-step pulse at each tick that reads VOUT below the fb tap, and enters PWM when the
second comparator reads VOUT below 2.95 V or after 16 pulses in a row. While PFM idles only the
clock divider runs at every step, and the comparator synchronisers are clocked in the last
three steps of each tick.

Absolute maximum ratings
------------------------

The power devices are the kit's thick-oxide MOS. The SG13G2 process specification (HV-NMOS and
HV-PMOS sections) gives 3.3 V as their maximum gate voltage and a drain breakdown above 5.2 V.
The logic is the kit's core devices on VDDL.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Rating
     - Note
   * - VIN, VOUT to VSS
     - 3.3 V
     - thick-oxide gate rating
   * - LX to VSS
     - 3.3 V across any gate
     - LX exceeds this in the dead time after MN turns off, see below
   * - VDDL, EN, CLK to VSS
     - 1.32 V
     - the logic's operating maximum, as no higher level was simulated

LX is measured against the gate rating, not held to it. On the driver bench, whose LX peak is in
the characteristics below, LX lies above the 3.3 V maximum at tt and ff_hot and is highest at
ff_hot in the cycle at the 250 mA limit. LX rises higher in the start-up diode phase, where the
inductor current passes the limit. MN, the sense core's slice and its sample switch see LX from
drain to gate. The dead time and MP's turn-off are still to be reworked toward LX at most 3.3 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VIN
     - 1.62 to 1.98 V
   * - VDDL
     - 1.08 to 1.32 V
   * - VREF
     - 1.2 V
   * - CLK
     - 32 MHz
   * - Load
     - 0 to 30 mA
   * - Temperature
     - -40 to 85 C

EN must be low while VDDL rises, because EN low is the controller's only reset. VIN comes up
before EN. While EN is low both switches are off and the bias block's VIN-domain shutdown clears
both level shifters. After EN rises the controller waits 72 clock steps (2.25 us) for the bias,
then starts with a diode phase below 2.3 V, in which MN's pulses end at the current trip,
although the inductor current rises above the 250 mA limit while VOUT is still below VIN. A
synchronous phase at the current limit follows up to 2.95 V, and then PWM from the preset. A
restart with VOUT above 2.3 V skips the diode phase.

The start-up figures are for VIN rising in 4 us with VDDL present and EN 2 us after VIN has reached
its level. VOUT climbs slowly while EN is low, so an earlier EN starts the diode phase from a lower
VOUT. One transistor run of the start-up bench on a copy, outside the sign-off, raised VIN and VDDL
in 200 ns and EN 0.8 us after VIN, at slow transistors, 85 C and VIN 1.62 V. VOUT was 0.05 V at EN
against 0.29 V with the bench's own sequence in the clean-clone sign-off of 7ee4967, and start-up
took 40.4 us, over its 40 us limit.

Electrical characteristics
--------------------------

.. include:: datasheet_characteristics.rst

The rows that the specification holds and that this table leaves out, with every miss and its
analysis, are in ``signoff/pending`` and the README.

Efficiency
----------

.. image:: efficiency.png
   :alt: efficiency against load at the three corners, model curves and transistor points

The lines are the real-number model's, from 0.1 to 30 mA at each corner with its parameters from
block decks at that corner. The points are the regulation bench's transistor runs at 1, 10, 20
and 30 mA. At ss_cold the model runs 5 mA in light-load PWM, which gives its dip there; no
transistor bench runs that load. Each plot names the run that made it.

Start-up and load step
----------------------

.. image:: startup_tt.png
   :alt: VOUT and the inductor current from EN at typical, 5 mA

.. image:: step_tt.png
   :alt: VOUT, the load and the inductor current over the three load steps at typical

Sense core layout
-----------------

.. image:: sense_core_layout.png
   :alt: layout of sense_core

The sense FET, its matched slice of MN and the drain equaliser are drawn in common centroid
(``layout/sense_core.py``). ``doc/layout.rst`` gives the floorplan, the metal budget and the
figures of its own sign-off.

What the bench provides
-----------------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value used in every bench
   * - Inductor
     - 2.2 uH with 1.38 ohm in series (Q of 20 at 2 MHz)
   * - Output capacitor
     - 1 uF with 5 mohm
   * - Input
     - VIN through 20 mohm, with 4.7 uF and 10 mohm beside it
   * - Clock
     - 32 MHz, 1 ns edges from 10 to 90%, through 50 ohm
   * - Enable
     - 1 ns edge through 50 ohm
   * - Reference
     - 1.2 V through 1 kohm
   * - Logic rail
     - VDDL from a source

The inductor and both capacitors are lumped models outside the drawn core.
