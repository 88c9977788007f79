Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan added five
cases later. Each finding below is kept with the run that must show it closed. A run named here
is a bench of ``signoff/acaboost.toml``; where the part is not built yet the finding stands in
``signoff/pending``.

Severity is *blocks* where a locked row fails as planned and *margin* where the row holds with
too little room.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run
   * - O1
     - The equaliser saturates while LX sits above VIN, so the sense current starts at 5 to 10
       times its value and a one-step blank ends every pulse near 31 mA.
     - blocks
     - Park switches tie the amplifier's LX input and the sense drain to VSS while MN is off,
       and blanking is two steps (62.5 ns).
     - ``sense`` (vsense at the end of blanking), ``regulation`` at 20 mA
   * - O2
     - The quiescent bench reads the comparator before the bias settles, enters PWM and pulses
       at every tick with VOUT held at 3.03 V.
     - blocks
     - The controller waits 96 steps after EN, goes straight to PFM when VOUT is already above
       2.95 V, and enters PWM only after three PFM pulses in a row.
     - ``quiescent`` (mode and switching cycles)
   * - O3
     - A comp range up to 1.0 V does not fit a comparator input pair at 1.62 V and -40 C.
     - blocks
     - vsense is 1.6 V/A times the current plus 0.25 V, so comp runs from 0.35 to 0.65 V
       into a PMOS pair.
     - ``startup`` at ss_cold
   * - O4
     - At 1 mA and ss_cold a single PFM pulse is smaller than the comparator's hysteresis at
       VOUT, bursts grow to four pulses and the controller toggles into PWM.
     - margin
     - 1 mV of hysteresis at fb, a MIM speed-up capacitor across the divider's upper leg, and
       PWM entry after three pulses in a row.
     - ``regulation`` at 1 mA (mode changes); two changes remain at ss_cold, listed
   * - O5
     - A single small sense FET mismatches its slice by 3.5% at 3 sigma.
     - margin
     - The sense FET is four separate unit fingers of MN spread through the slice.
     - ``sense`` with 30 mismatch samples a corner
   * - L1
     - With VOUT below VIN, MP conducts the load current, zero never comes and start-up hangs
       near 1.6 V.
     - blocks
     - MP stays off until VOUT passes 2.3 V (start_diode), and every synchronous cycle
       releases MP after 16 steps.
     - ``startup`` at every corner
   * - L2
     - A cross-coupled VOUT/VIN selector starves the drivers while VOUT is near VIN.
     - blocks
     - No selector. MN is driven from VIN and MP from VOUT.
     - ``startup`` at ss_cold
   * - L3
     - comp rests on a clamp during PFM, so PWM starts at the wrong current after a load step.
     - blocks
     - comp and its capacitor are held at a 0.45 V preset in PFM and released in PWM.
     - ``step`` at every corner
   * - L4
     - Start-up overruns 40 us at ss_cold through overshoot and held ticks that pulse past the
       skip threshold.
     - blocks
     - comp is preset at 2.95 V for one tick, and a held tick samples the comparator again.
     - ``startup`` (settle time and peak); 42.5 us at ss_cold, listed
   * - L5
     - LX overshoot in the dead time exceeds the drain rating of minimum-length devices.
     - margin
     - MN at 0.6 um and MP at 0.5 um, break-before-make from the gate voltages.
     - ``regulation`` and ``driver`` (LX peak); 4.23 V against the 4.0 V range, listed
   * - B1
     - A 20 kHz crossover gives about 195 mV of droop on the load step.
     - blocks
     - Crossover of at least 40 kHz at 30 mA (80 kohm and 250 pF) with the comp preset.
     - ``step``, ``loop``
   * - B2
     - The controller's flip-flops at 32 MHz take the quiescent current past 50 uA.
     - blocks
     - In PFM idle only the divide-by-16 runs at 32 MHz and the rest is clocked once a tick.
     - ``quiescent``; the controller's own share needs a gate-level power run, which is open
   * - B3
     - comp slews from the lower clamp to the current limit in 32 to 64 us.
     - blocks
     - comp leaves reset free to rise to the upper clamp during the bias wait and diode phase.
     - ``startup``
   * - B4
     - Switch resistance and drive loss were optimistic.
     - margin
     - MN 4 mm at 0.6 um, MP 6 mm at 0.5 um, losses re-budgeted.
     - ``regulation`` at 20 mA (efficiency) at every corner; MN reads 0.85 ohm at tt, listed
   * - B5
     - A 1.5 mV cold offset on 36 mV of V_LX is 4.2% of sense error.
     - margin
     - V_LX of 50 to 80 mV at 100 mA and an input pair sized for 1 mV at 3 sigma.
     - ``sense``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run
   * - R1
     - At 1.98 V and a steady 10 mA, PWM pulses at the lower clamp carry more than the load,
       short and skipped ticks send the controller to PFM, and three PFM pulses bring it back,
       so it hunts with about 36 mV of sawtooth.
     - blocks
     - PWM is left only when at least six of the last eight ticks were skipped. Short pulses
       no longer count.
     - ``regulation`` at 10 mA (mode changes)
   * - R2
     - With VIN up before VDDL, a latch-type MN shifter has neither input driven and can power
       up with MN on, about 0.96 A through the inductor.
     - blocks
     - The MN shifter's output is held low in the VIN domain directly from EN low, which is
       also its state while VDDL is absent.
     - ``vin_first``
   * - R3
     - The extracted sense ratio is judged only on the schematic, so a layout that adds 6% of
       error would pass.
     - blocks
     - The drawn sense_core gets a configuration of kind analog holding both sense-ratio rows
       on its extracted netlist with wire resistance.
     - open until sense_core is drawn
   * - R4
     - A preset at comp alone needs 20 us to move the 250 pF through 80 kohm, so a burst soon
       after PFM starts from the old clamp level and recovers in 13 us.
     - blocks
     - The preset switch drives the capacitor's own node as well as comp.
     - ``step`` (second step, from 5 mA through PFM), ``error_amp`` (preset settling, 548 ns
       at tt against 500, listed)
   * - R5
     - An error figure with only a maximum passes any large negative error.
     - blocks
     - Both error figures are magnitudes, taken for each sample before the worst is picked.
     - ``sense``; the model's agreement is open until the model is built

Review of the first converter
-----------------------------

The first converter's netlists and waveforms were read against the specification, which gave
the ten cases below. Figures of the runs that cover them are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run
   * - W1
     - pwm_en rose on the second pulse of a PFM run and fell only when PWM was entered and
       left, so the sense path drew about 200 uA between PFM pulses (222 uA at tt and 1 mA).
     - blocks
     - pwm_en rises at the third pulse of a PFM run and falls at the first tick without a
       pulse, so PFM idles with it low.
     - ``regulation`` at 1 mA, row pfm_idle_current (at most 50 uA) at every corner
   * - W2
     - Mode changes were counted on pwm_en, and the 1 mA window at ss_cold opened inside the
       PWM that the bench's start caused.
     - blocks
     - The controller's mode is a status output (mode_1, mode_0). The light-load windows open
       in settled PFM, 12 us after a start at 3.005 V with the divider at its share of VOUT.
     - ``regulation`` at 1 and 10 mA, rows pfm_hold_1ma and pwm_hold_10ma
   * - W3
     - Three PFM pulses in a row was no margin for PWM entry, since a 1 mA run at ss_cold is
       already two pulses.
     - blocks
     - PWM entry after four pulses in a row.
     - ``regulation`` at 1, 10 and 20 mA (rows pfm_hold_1ma, pwm_hold_10ma, pwm_hold_20ma),
       ``step`` (droop)
   * - W4
     - The cycle flops cleared two edges after zero, so at ss_cold and 30 mA every cycle took
       18 steps (1778 kHz).
     - margin
     - A held tick fires on the first clock edge after zero.
     - ``regulation`` at 30 mA, row switching_frequency_30ma (1990 to 2010 kHz)
   * - W5
     - Start-up took 42.5 us at ss_cold against 40.
     - blocks
     - The synchronous phase of start-up runs in continuous conduction, and the bias wait is
       72 steps.
     - ``startup`` at every corner
   * - W6
     - The integrator zero near 8 kHz left a 20 us tail under the crossover, and recovery was
       taken against a level that still moved.
     - margin
     - 38 kohm, 240 pF and 7 pF, for a zero near 17 kHz, then 48 kohm, 110 pF and 4.5 pF (see
       the second change below). Recovery is taken against the level before the step, and the
       regulation bench prints the drift of VOUT's mean.
     - ``loop``, ``step``, ``regulation`` (row window_drift)
   * - W7
     - LX reached 4.2 to 4.4 V on every cycle while MP's body diode carried the peak current
       in the dead time, and a restart went through the diode phase at 250 mA and 4.47 V.
     - margin
     - 160 pF of MIM from LX to VOUT slows LX so that MP is on before LX passes VOUT. A restart
       waits for one valid reading of the fb_sync tap and skips the diode phase above 2.3 V.
     - ``driver`` (row lx_peak, with a cycle at the 250 mA limit), LX peak of ``regulation``
   * - W8
     - The converter at ff, 85 C, VIN 1.62 V and VDDL 1.08 V stopped with a timestep too small.
     - blocks
     - The stops came at fast LX edges with nodes in a state the kit model allows but no
       circuit reaches, and their cause inside the model was not found. 30 fF on the
       zero-current comparator's sense node, 100 ps of co-simulation delay and one tolerance
       set in the configuration carry every corner and crossing.
     - ``regulation`` at 20 mA at ff_hot_vin_low (``doc/crossings.rst``), every converter
       bench at three corners; the whole ``make crossings`` run is not made yet
   * - W9
     - The CI run would double with the work still to come.
     - margin
     - Shorter converter windows, a shorter sense transient, block mismatch rows at tt only.
     - ``.ci/run`` on a clean clone, CPU per bench in the README
   * - W10
     - The drawn core's configuration could set its own limits.
     - blocks
     - sense_core.limits.toml is copied from the lock and included unchanged.
     - ``signoff lock``

Review of the changes
---------------------

The changes to the control table, start-up and compensation were written with their numbers
and read by a reviewer who had only that text and the specification, working cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run
   * - C1
     - As written, pwm_en falls at any tick without a pulse. In PWM after start-up, skipped
       ticks at 5 mA would then leave later PWM pulses with the sense path and current limit
       off.
     - blocks as written
     - None in the controller, where pwm_en falls only in PFM and stays high through PWM. The
       text now says so.
     - ``startup``, ``regulation`` at 10 mA
   * - C2
     - In continuous start-up at VIN 1.98 V and VOUT 2.3 V, a minimum cycle moves the current by
       only -7 mA, so with little series resistance and more than 7 ns of turn-off delay the
       valley current walks up.
     - margin
     - None yet. The bench inductor's 1.38 ohm holds the valley near 170 mA in the reviewer's
       model. The suggested guard (skip the next pulse when the trip is already set at the end
       of blanking) is not built.
     - ``startup`` at ff_hot (inductor peak)
   * - C3
     - The reviewer's model of the exit from start-up gives up to 48 mV of overshoot from the
       last full synchronous cycle, not 17 mV.
     - margin
     - None. startup_peak (3.3 V) and the 2% window hold with that overshoot.
     - ``startup`` (vout_peak_v)

Second change to the compensation
---------------------------------

With 38 kohm and 240 pF the zero (17 kHz) sat below a third of the measured crossover (63.6 kHz
at tt), and the tail of about 9 us held the recovery and the 30 mA window at ss_cold. The change
was written with its numbers for review: 48 kohm, 100 pF and 5.5 pF, a mid-band gain from VOUT to
comp of 1.57, crossover scaled to about 80 kHz at tt, the zero at 33 kHz, about 52 degrees of
margin and a tail of about 5 us, with the preset drives narrowed to slew the smaller capacitor at
the old rate. The reviewer had that text and the specification, and worked the cases below by
hand. The network built is 48 kohm, 110 pF and 4.5 pF, after D5 and the loop bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run
   * - D1
     - The second step starts from the skip level (3.036 to 3.047 V). The loop returns to
       3.000 V, which lies below the lower edge of the 1% band (3.006 to 3.017 V), so recovery
       can never be met there, whatever the compensation.
     - blocks
     - None yet. The suggested skip tap near 3.012 V lies inside the mismatch of the error
       amplifier's offset against the PFM comparator's. The row stays open.
     - ``step`` (row recovery, pending)
   * - D2
     - The first step at ss_cold comes from light-load PWM with comp at 0.377 V, while 25 mA
       needs 0.53 V. With a 4.8 us tail VOUT is still 4 to 8 mV below the band's edge at 10 us.
     - blocks
     - None yet. The suggestion is to hold cap at the preset while light-load PWM skips, which
       changes the control table. The row stays open.
     - ``step`` at ss_cold
   * - D3
     - With rppd and cap_cmim both 10% high the ratio of zero to a computed 86.6 kHz crossover is
       0.32, below a third.
     - blocks as written
     - The measured crossover is lower than computed (58.6 to 68.4 kHz over the corners), and
       110 pF puts the zero near 30 kHz, a ratio of 0.44 to 0.51.
     - ``loop`` at every corner
   * - D4
     - Scaled from the old reading at ss_cold (0.66 at 40 kHz), crossover there would stay near
       39 kHz.
     - blocks as written
     - Not borne out. The old reading was taken on the start's decaying tail. The loop bench
       reads 66.8 kHz at ss_cold with 100 pF (single-corner trial) and 58.6 kHz with 110 pF.
     - ``loop`` at ss_cold
   * - D5
     - Phase margin at tt is about 49 degrees with the delay fitted from the bench, 41 degrees
       with the passives 20% low.
     - margin
     - The loop bench read 45.1 degrees at ss_cold with 100 pF and 5.5 pF (single-corner
       trial). 110 pF and 4.5 pF give 52.0 to 56.5 degrees over the corners.
     - ``loop`` (row loop_phase_margin_corners)
   * - D6
     - The preset loop's swing back (31 to 37%) is about 34 to 38 degrees of margin, against 45
       for the 23% row.
     - blocks
     - None that held. Wider, narrower and Miller-compensated drives were tried (see the
       design notes), and the row stays open.
     - ``preset_loop`` (row preset_loop_ringing, pending)
   * - D7
     - With the reviewer's tail model the 30 mA window at ss_cold still drifts 4.2 mV.
     - blocks as written
     - Not borne out. The regulation bench reads at most 0.85 mV of drift with 110 pF.
     - ``regulation`` at ss_cold and 30 mA (row window_drift)
   * - D8
     - From the skip level the second step's droop at ss_cold is 105 mV, close to 120 mV.
     - margin
     - None. The step bench reads 111.6 mV with 110 pF.
     - ``step`` (row droop)

Review after the drawn core
---------------------------

The landed netlists, the controller and the sign-off waveforms were read after the sense core
was drawn, which gave T1 to T7 and T20. The change to light-load PWM and PWM entry was then
written with its numbers and read by a reviewer who had only that text and the specification,
working the cases with a cycle-level model of its own, which gave E1 to E5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run
   * - T1
     - above reaches 33 flop inputs unsynchronised, so an edge inside a tick's setup window can
       split the state bits.
     - blocks
     - above, low_clamp and above_entry pass two flops on the ungated clock first.
     - ``controller`` (inputs swept in phase against the clock)
   * - T2
     - A trip inside a setup window sets n_done_seen while the step counter misses its reset,
       so MP ends only at step 15.
     - blocks
     - The clocked logic reads copies of the phase ends sampled once, cleared when a cycle
       starts, with MP's minimum after a trip counted one step shorter.
     - ``controller``, ``regulation`` at 30 mA (row switching_frequency_30ma), ``step`` (row
       mp_reverse_current), ``startup``
   * - T3
     - The unused state encodings hold both switches off for good, and with EN high from
       power-up every output stays unknown.
     - blocks
     - Every unused state returns to BIAS_WAIT at the next clock with both switches off. EN
       must be low while VDDL rises.
     - ``controller`` (each unused state forced, the reset test on RTL and gates)
   * - T4
     - MP stays on when VDDL is lost, and the inductor current reaches -326 mA.
     - blocks
     - MP's level shifter is cleared from the bias block's VIN-domain shutdown.
     - ``vin_first`` (rows vddl_loss_reverse_current and vddl_loss_slow_reverse_current)
   * - T5
     - The controller decides at 2.25 us while the bias settles in 3.3 us at ss_cold.
     - margin
     - The bias block's start-up charges its compensation node, so it settles within 1.4 us
       at every corner and crossing, inside the 2.25 us wait.
     - ``startup`` (row bias_at_first_decision), ``bias``
   * - T6
     - Light-load PWM parks VOUT at the skip tap, and the second load step never recovers.
     - blocks
     - PWM skips on the error amplifier's lower-clamp flag, fb_skip is only an overvoltage
       guard, and a second comparator on fb_start enters PWM below 2.95 V.
     - ``step`` (rows recovery and segment_shift), ``vout_mismatch`` (row
       vout_light_pwm_mismatch)
   * - T7
     - START_PRESET lasts 500 ns while the preset settles in 524 ns at ss_cold.
     - margin
     - START_PRESET lasts two ticks.
     - ``controller``, ``startup``
   * - T20
     - ``make startup`` on a fresh clone stops because the layout is not built.
     - blocks the set-up
     - Every target builds what it needs.
     - ``tests/test_make_targets.py`` (dry runs in a clean tree)
   * - E1
     - Entered only at 2.95 V, PWM starts from the preset with about 70 mV of error, and at
       ff_hot the preset alone carries 32 to 35 mA against 25 mA, so VOUT overshoots by 22 to
       31 mV, at the edge of the 1% band.
     - margin, blocks with the PFM comparator 6 mV low at ff_hot
     - Not fixed. A run of four PFM pulses as a second entry (outside a 16-tick guard after a
       PWM exit) cut the first step's overshoot, but let the 5 mA segment hunt at ff_hot and
       park at the guard at ss_cold, so it was taken out again. A preset that falls with VIN
       is the next attempt.
     - ``step`` at ff_hot (row recovery, pending)
   * - E2
     - A flag threshold of 300 to 500 nA of clamp current holds light-load PWM 11 to 18 mV
       above the amplifier's level.
     - blocks at 500 nA
     - The threshold is about 100 nA of clamp current.
     - ``vout_mismatch`` (row vout_light_pwm_mismatch)
   * - E3
     - A load between PFM's capacity at 3.00 V and at 2.95 V holds PFM between the two
       levels with a pulse at every tick.
     - margin
     - 16 PFM pulses in a row also enter PWM.
     - ``controller``
   * - E4
     - The 25 mA segment has not settled when the load falls to 5 mA, and most runs go on to
       PFM, so the 5 mA segment row compares PFM's level with an unsettled PWM level.
     - margin
     - None. The row stays as the specification of the repair asks, judged on those levels.
     - ``step`` (row segment_shift)
   * - E5
     - The smallest PWM pulse carries 2.9 to 3.9 nC, not 3.6 to 5.2, and one pulse moves comp
       by less than the 5 mV of hysteresis asked, so light-load PWM fires in bursts.
     - margin
     - The figures are corrected here. The flag has no hysteresis (see the design notes).
     - ``step``

Clocking review
---------------

To bring the controller's own power in PFM idle down, its comparator synchronisers and its reset
synchroniser were moved behind clock gates of their own. The change was written with its numbers
and read by a reviewer who had only that text and the specification, and who ran a cycle-level
model of both clockings side by side: no decision differed over 48 idle ticks with the
comparator moving at every step and at each sampling edge, nor over 682 decisions with PFM
cycles, held ticks and EN pulses, while a model without the step-13 enable differed in 49 and 681.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run
   * - C4
     - The text scaled the clock tree's 17.3 uW with its sinks, but the sinks draw only about
       2.3 uW of it, and two more clock gates cost more than eight fewer flop clock pins save.
       With the tree unchanged the quiescent current comes to about 52.6 uA against 50.
     - blocks
     - The tree was measured, not scaled. The flow's default tree grew to 62.3 uW, and with
       ``-no_insertion_delay`` and small buffers the idle estimate is 32.8 uW. The quiescent
       figure with the controller stays open.
     - ``controller_flow`` (idle_power_uw), controller_power pending
   * - C5
     - The twice-counted input-pin power shrinks with the edge count, so the text's 9 to 10 uA
       without it should read 11.2 to 12.4 uA, and the total 48 to 54 uA spans the limit.
     - margin
     - The estimate is stated as printed, with the twice-counted part named beside it.
     - ``controller_flow``
   * - C6
     - The edge count of 137 against 247 leaves out the two added clock gates, each clocked at
       every step.
     - margin
     - Counted in the measured estimate.
     - ``controller_flow``
   * - C7
     - The quiescent row reads the converter without the controller, so it passes whatever the
       controller draws.
     - margin
     - None in this change. The item stays in ``signoff/pending`` with the estimate beside it.
     - ``quiescent``, controller_power pending

MN width review
---------------

MN became 6 mm (3000 unit fingers with the slice), so that it stays in triode up to the 250 mA
limit at slow transistors, 85 C and VIN 1.62 V. The sense ratio became 750 with the drawn array
unchanged, the sense mirror 16 to 3 so that vsense keeps 1.6 V/A, and the sense loop's capacitor
144 fF for the lower cascode current. The change was written with its numbers and read by a
reviewer who had only that text and the specification, and who checked it against DC curves of
the kit's devices and a cycle model of the power stage.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run
   * - S1
     - At slow transistors, 85 C and VIN 1.62 V, 4 mm of MN saturated near 276 mA and the sense
       path lost its headroom, so trip never rose, every pulse ran 14 steps and start-up missed
       40 us.
     - blocks
     - MN is 6 mm.
     - ``startup`` (row startup_time_slow_hot)
   * - R1
     - With MP's gate at VOUT in the dead time, MP conducts in reverse and LX sits about 1.4 to
       1.6 V above VOUT at 229 mA, which would exceed 4.0 V.
     - margin
     - None needed for the rows. The text left out the 160 pF LX capacitor, which holds LX until MP
       is on, and the driver bench's cycle at the limit stays below 4.0 V. LX in start-up is
       stated in the datasheet.
     - ``driver`` (row lx_peak)
   * - R2
     - Start-up at the failing corner leaves under 1 us of margin, which a trip 2% lower takes
       up, and it was first run with the former sense capacitor.
     - margin
     - The start-up bench ran at every crossing of supply, temperature and transistors with the
       144 fF capacitor (see the design notes).
     - ``startup`` at the crossings
   * - R3
     - The single-pulse figures hold comp at 0.676 V, above the 0.65 V clamp.
     - margin
     - None. 0.676 V is where start-up leaves comp at that corner.
     - ``startup``
   * - R4
     - MN's resistance at tt is 0.554 ohm against 0.5, which needs about 6.65 mm.
     - blocks
     - None in this change. A 7 mm MN lost the sense settling before, and the row stays open.
     - ``driver`` (row mn_resistance_tt)
   * - R5
     - The cascode has about 0.24 V at 229 mA at the failing corner, so a sample that reads 7%
       low trips where the reading already compresses.
     - margin
     - None in this change. A 40 um cascode would give about 0.33 V.
     - ``startup`` at the crossings
   * - R6
     - The sense rows are judged at tt, ss_cold and ff_hot only, and the failing corner reads
       3.7% low at 100 mA on the single pulse.
     - margin
     - None. The sense rows hold at the locked corners, and the start-up crossings exercise the
       trip at the others.
     - ``sense``, ``startup`` at the crossings

Entry review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run
   * - E1
     - A step after a burst starts near 3.047 V, and entry between ticks at 2.955 V leaves under
       9 mV at ss_cold, which comparator offsets take.
     - margin
     - None built. Each attempt broke a held row.
     - ``step`` (row droop_after_burst)

Sequence review
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run
   * - S1
     - EN 0.8 us after VIN leaves VOUT lower at EN, and start-up at slow transistors, 85 C and
       VIN 1.62 V misses 40 us.
     - margin
     - The datasheet states the sequence that its start-up figures hold for.
     - ``startup``, once with the early EN
