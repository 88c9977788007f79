Design notes
============

Each design failure met on the way, with its cause and fix. Figures are from schematic runs of
the block's own bench unless a note says otherwise.

Power stage and drivers
-----------------------

Dead time too long at ff_hot
   dead_off was 3.2 ns because the MN replica load in gate_driver_p (0.3/4 um) charged its sense
   node slowly. A 0.5/1.5 um load overshot to 0.97 ns, so the load is 0.3/3 um.

LX spike from a fast MN turn-off
   MN switched off in 1.1 ns, LX slewed 4 V in 0.3 ns and peaked at 4.58 V. The last pull-down
   of gate_driver_n went from 150 to 70 um, so gate_n falls in 2.1 ns and LX peaks at 4.14 V.

Dead time too short after slowing MN
   The slower gate_n fall cut dead_off at ss_cold to 0.81 ns. Weakening the gate_driver_p
   replica load to 0.3/3 um brought it back to 1.31 ns.

Driver bench operating point at ss_cold
   The bench stopped with "timestep too small" at node vin. A ``.nodeset`` on the supplies and
   both gates fixed it.

Parameters unreadable in measurements
   ``.control`` cannot see ``.param`` values, so every threshold measure failed. The driver
   bench reads the supply levels back as vectors.

VIN-first bench figure
   Ramping VIN by 1.8 V in 10 us charges the 1 uF output through MP's body diode with 90 to
   175 mA, so the inductor current cannot show whether MN stays off. The bench judges MN's own
   current (inductor current less the output current) instead.

LX above the port range in the dead time
   After MN turned off, LX reached the level where MP conducts in reverse with its gate at VOUT
   0.3 ns later, inside the 1 ns minimum dead time, and the turn-off edge kicked MP's gate up, so
   LX sat 1.0 to 1.4 V above VOUT (4.14 to 4.23 V on the driver bench). A shorter or adaptive
   dead time cannot act inside 0.3 ns, a junction diode would need 0.4 mm2, and the kit's
   Schottky array leaks 2.4 mA at 85 C. 160 pF of MIM from LX to VOUT in power_pmos slows LX
   to about 1.5 V/ns at 250 mA, so MP is on before LX passes VOUT, and the last pull-down of
   gate_driver_n went back to 150 um.

Driver idle current read the LX ring
   With the LX capacitor the LX ring decays over about 3.2 us and coupled into the MP driver, so
   the idle figure read 1.01 uA. The driver bench now averages between two rising crossings of
   VIN by LX, seven ring periods apart.

MN on-resistance
   A 7 mm MN with seven sense fingers meets 0.47 ohm, but V_LX falls to 47 mV at 100 mA and the
   sense error reaches 10.65% at ss_cold under mismatch. MN is now 6 mm for start-up at slow
   transistors and 85 C (see the note on that stall), which gives 0.554 ohm at tt and 0.496 ohm
   at ss_cold (driver bench, schematic). The typical row stays open.

MP held on after VDDL is lost
   MP's level shifter is a latch that only its VDDL-driven pull-downs can flip. With VDDL gone
   it held MP on, and the inductor current ran to -311 mA at tt (vin_first with the old
   shifter). The bias block now brings out a VIN-domain shutdown, high while EN is low, and a
   1 um NMOS in the shifter pulls the latch's reset side low from it. After a 10 ns fall of
   VDDL at about 20 mA the most negative inductor current is -11.0 to -14.4 mA over the corners
   and crossings (vin_first, single runs). During a 1 us fall the held p_on stays a valid
   command until VDDL is about 0.5 V, where EN leaves the bias block's threshold, so that case
   still reaches about -200 mA and is open. A clear from VDDL itself would trip no earlier
   with a pull-up, and would draw current in every MP phase.

Current sense and PWM comparator
--------------------------------

Sense core wiring
   The first drawn core had one 108 um row with 1 um tracks, which dropped 5 to 16 mV against
   about 50 mV across MN at 100 mA. It is now four rows in common centroid with stacked straps
   and the lx and vss ports at the array's centre. At 9 ohm a via, one via on a sense branch costs
   0.9% of ratio, so each sense lane has 18 Via3 and the Kelvin join 42 Via4.

Sense bench operating point at ss_cold
   With the core disabled its amplifier nodes sit on leakage, and one operating point in three
   at ss_cold fell back to a transient solution. The sense bench sets ``rshunt`` to 1e12 ohm,
   which converged in all 31 runs at ss_cold.

Equaliser pair in triode
   A PMOS pair with an NMOS mirror load had its source at 0.96 V while the load diode needed
   0.88 V, because the inputs sit near 0 V. The equaliser became a folded cascode, whose output
   reaches 1 V at VIN 1.62 V.

Folding sinks at half the tail current
   The cascode branches carried no current and the output could hardly slew. The sinks now take
   24 uA each against a 32 uA tail.

Slew-limited turn-on
   The cascode gate rose from 0.47 V to 0.97 V too slowly, for 34% error at 30 ns. More fold
   current and a smaller compensation capacitor gave 2 to 4% at tt.

Equaliser offset from its sinks
   The sinks' gm exceeded the pair's, for 2.5 mV sigma of offset and 27% worst error with
   mismatch. Sinks of 288 um2 at high overdrive from their own long diode brought the static
   ratio sigma to 1.1%.

Sense path restart after PFM
   With the sense path disabled in PFM, its bias lines restarted slowly and the fold nodes sat
   at VIN for about 400 ns after enable. Narrow 8 um long sinks on a 16 uA reference and bias
   lines at L 1 um settle it in about 400 ns, inside one tick.

Sign of the equaliser offset decided the start
   With both inputs parked at ground, the offset's sign decided whether the cascode gate rested
   near 0.45 V or at ground, which spread the ratio error at 30 ns to 19.8% with mismatch. The
   LX sample now parks at 1 uA into 40 kohm, so the loop holds a standing cascode current
   between pulses (worst 5% over 30 samples).

Equaliser ringing
   24/2 um mirror loads put a pole near crossover, for 7% ringing after turn-on at 52 degrees of
   margin. 4/1 um loads give 60 degrees at 50 MHz.

Floating isense with the path disabled
   With enable low, isense floated and one ss_cold mismatch sample failed its operating point. A
   PMOS ties isense to VIN while disabled.

Sense bench forcing current from t = 0
   Forcing 75 mA into LX from the first instant with no output capacitor stopped 2 to 13 of 30
   ss_cold samples with "timestep too small". The bench ramps the current from zero over 100 ns
   into a 1 uF output.

Kelvin join hidden from LVS
   Both sources of the sense FET and its slice were vss in the schematic, so a row's sense
   source strapped onto the slice's source lane passed DRC and LVS. The sense FET's source is
   now the port sense_source, which the level above joins to vss, and that slip is a second
   layout fault, caught by LVS.

Sense metal budget at typical values
   The hand budget took the kit's typical 88 mohm/sq and 9 ohm a via against 50 mV across MN.
   At the high-end 103 mohm/sq and 20 ohm, at 85 C and with up to five slice fingers of a row
   on an inner strap, it came to about 1.2% against 50 mV. The sense lanes now lie next to the
   fingers, which makes the sense finger's straps 1.5 um shorter than a slice finger's, each
   sense lane has 21 Via3 and the sense source 72 Via4, for 0.55% against the 76 mV that MN
   drops at ss_cold.

Taps beside one half of the equaliser's input pair
   Two well taps inside the pair's row sat 0.9 um from four units of one side and from none of
   the other. Each tap now has a dummy on both sides.

Slow PWM comparator
   A high-gain mirror-load first stage swung 0.15 to 0.95 V on about 3 uA after sitting 50 mV
   on the other side, for 16 ns of delay. Diode loads and a push-pull current output give
   3.7 ns.

PWM comparator bench caught the wrong edge
   comp and vsense moved together through different RC, so the overdrive crossed zero during
   the change. comp now moves at 250 ns and vsense at 300 ns.

Error amplifier, divider and bias
---------------------------------

Bias loop ringing
   The bias loop rang at 1.8 MHz and took 3.5 us to settle, because its unity-gain frequency sat
   above the pole of the 1.2 Mohm resistor node. 1.8 pF on the driver gate with a 31 kohm rppd
   zero, and start-up charging that gate directly, settle it in 1.3 us at tt.

Bias start-up slew-limited
   The start-up device stopped as soon as the master drew a little current, and the gate then
   crept up on a 0.5 uA tail. It now charges the driver gate.

Error amplifier gain of 23 dB
   The mirror-loaded upper clamp pair leaked an exponential tail of current from comp 150 mV
   below the clamp. A current-source load on the pair restored 63 dB.

Upper clamp without headroom at ss_cold
   The PMOS-pair clamp's tail sat near 0.65 V plus |Vgs|, about 1.5 V, with VIN at 1.62 V, so
   comp rose to 1.55 V. The clamp became a common-gate comparison at 0.5 uA whose injected
   current is cancelled by a cascoded matched sink, holding 0.62 to 0.67 V at every corner.

Lower clamp follower leaking
   The follower leaked current from comp that fell off exponentially above 0.35 V, for about
   0.3 Mohm of output resistance. A PMOS pair whose detect node rests at 0 V now drives a
   current-limited pull-up and leaks nothing.

Cancel sink cost 30 dB
   The upper clamp's plain cancel sink loaded comp through its output conductance. Cascoding it
   from the NMOS cascode gate brought the output resistance back to about 100 Mohm.

Overflow leakage at ff_hot
   The overflow PMOS leaked about 1 nA below the clamp, multiplied 16 times by its mirror. Its
   gate moved to the 0.45 V level and the mirror diode got a 0.1 uA bleed.

Cascode gate diode at ss_cold
   The narrow PMOS diode for the cascode gate needed more than VIN, which put that gate at
   0.06 V. A matched diode under a triode PMOS fixed it.

False DC solution
   The upward DC sweep at ss_cold converged to a state with comp near 0.31 V that no transient
   shows. The gain sweep now runs downward from the lower clamp.

Error amplifier sign and cascode bias
   fb was first on the side that raises comp, and the NMOS cascode gate sat at 1.34 V, which
   put the cascode in triode. The inputs were swapped and the cascode diode resized to put its
   gate at 0.97 V.

Error amplifier output current
   With a 7 uA tail over 4 uA fold sources the amplifier could drive comp with about 1 uA, so
   comp took about 50 us to leave the preset at start-up. A plain pair gives only gm times the
   error, so the amplifier became a recycling folded cascode with a switched slew boost, for 6.5
   to 7 uA both ways at tt and ff_hot.

Preset stalled behind the bypass switch
   The switch that shorts comp to cap is several kilohms, more at ss_cold, so a preset that
   drove comp left cap lagging. The preset driver now senses and drives cap directly.

Slew boost inverters at the corners
   At 1.62 V and -40 C the boost inverters' two thresholds exceeded their supply, so their
   outputs floated and ss_cold did not converge. At 85 C they drew crowbar current and the
   amplifier took 18.8 uA. Each half's current is now copied into an NMOS mirror and compared
   with a 0.175 uA source, and that flag drives the boost switch directly.

Upper clamp at 0.70 V
   The common-gate replica clamp needed comp tens of mV above its level before the overflow
   device conducted, and its replica current pulled the reference string 7% low at ss_cold. A
   PMOS-pair detector like the lower clamp's now drives a 2/2 um pull-down, and the string has
   its own 1 uA source.

Upper clamp oscillating at 6 MHz
   The clamp loop has two high-impedance poles, the detector output and comp. A 54 fF cap_cmim
   from comp to the detector output compensates it as a Miller capacitor.

Lower clamp ringing at 6 MHz
   The lower clamp's detector output and comp were two high-impedance poles behind a path that
   did not invert, so comp rang by 164 mV on the clamp and a Miller capacitor had nothing to act
   across. A current-comparator detector resting at VIN now drives the pull-up PMOS directly,
   with 96 fF of Miller capacitance across it, for 0.1 mV of ripple.

Preset bench started from 0 V
   The ``.ic`` of the preset case did not hold after the DC sweep, so the first preset figures
   were measured from an empty capacitor. Bench switches now hold cap at a clamp until 50 ns
   before the preset edge.

Error amplifier bench operating point
   The amplifiers that only the transient uses sat unpowered during the DC sweep while their
   precharge sources held their capacitors at the clamp levels, which forward-biased their
   n-wells, and the ss_cold operating point fell back to a transient solution. The precharge
   now ramps with the supplies and the swept amplifiers are switched off before the transient.

Divider current at ff_hot
   rhigh's best-case sheet at 85 C took the string 35% below typical, for 3.51 uA. Every length
   is 1.5 times longer (1.95 Mohm), for 2.34 uA at ff_hot.

Clamp loops ringing with the new compensation
   Against 38 kohm and 240 pF the clamp loops rang 34 to 45%. Larger Miller capacitors (16 and
   14 um) bring them below 13% at every corner, for 2.8 to 4.0 mV of clamp ripple.

Preset overshoot with the larger integrator
   The 10 um preset drives carried cap 77 mV past the preset level during the detector's 30 ns
   turn-off (564 ns of settling). 3 um drives settle in 363 to 402 ns, but the preset loop
   then rings, which stays open.

Bias loop ringing at ff_hot
   The reference loop rang 27.6% at ff_hot with its 1.8 pF capacitor. 3 pF gives 8.2%.

Bias start-up behind the zero resistor
   The start-up device charged the reference amplifier's output, while its 3 pF compensation
   capacitor sat behind the 31 kohm zero resistor. When the start-up let go the gate fell back
   to the capacitor's voltage, and the amplifier slewed the capacitor on half a unit of tail
   current, 3.17 us at ss_cold, so the controller's first decision at 2.25 us acted on about
   half the bias. The start-up device (0.3 by 1 um) now charges the capacitor's node, and the
   block settles in 1.14 us at tt, 1.30 us at ss_cold and at most 1.40 us at the crossings
   (bias bench, single runs), inside the 2.25 us wait, with its current and ringing unchanged.

PFM and zero-current comparators
--------------------------------

Zero-current comparator mismatch
   The 2 uA reference sink and the 4 um2 reference diode gave 2.5 mV of offset sigma, about
   2.6 mA of trip spread. Degenerated long sinks and a 48 um2 reference at a ratio of ten give
   0.67 mV and 0.77 mA.

PFM hysteresis read from a ramp
   A ramp in time adds the comparator's delay at sub-millivolt overdrive to its hysteresis, so
   the transient bench read 0.98 mV where a DC sweep reads 0.40 mV. The bench uses DC sweeps,
   and the cell is sized for about 0.8 mV of static hysteresis. A larger input pair gives less
   offset but 440 to 610 ns of delay, so offset and the 400 ns delay trade directly.

Hysteresis lost in a shared mismatch sweep
   One VOUT source fed both the error amplifier and the PFM comparator. Where the amplifier's
   trip fell inside the comparator's hysteresis, the comparator settled on its other branch, and
   two samples read 0.08 mV. Each block now has its own divider and source.

Soft zero-current sense node
   Two stacked diode clamps and an inverter threshold near 0.8 V gave a soft transfer, and the
   stage tripped at -16 mA. A single clamp diode mirrored into a current comparator now sets the
   trip by current.

Zero-current static imbalance
   The LX device had a larger drain voltage than its diode, and the sinks used unequal fingers.
   Both sides got cascodes and the sinks use 1 um fingers throughout.

Zero-current delay of 22 ns
   The sense node's drain capacitance made the stage trip late. A built-in offset of about
   2 mA makes it trip early, from 15% extra sink current and an rppd resistor, whose
   temperature drifts cancel (2.0 to 2.6 mA over the corners).

PFM hysteresis of 3.4 mV and 555 ns of delay
   A 3% switched mirror fraction was too large for the pair's gm/I, and 1 uA into large PMOS
   loads was too slow. A 1% switched device, 6/1 um loads, a 2 uA tail and a 1 uA second stage
   give 1 mV and at most 215 ns.

Mode controller
---------------

Comparator outputs read without a synchroniser
   above reached 33 flop inputs of the state register, preset, pwm_en and the cycle flags
   straight from the PFM comparator, so an edge inside a tick's setup window could split the
   state bits (from START_DIODE to START_PRESET, or to BIAS_WAIT with the wait spent). above,
   low_clamp and above_entry now pass two flops on the ungated clock before any next-state
   logic reads them. The 62 ns sit beside 215 to 389 ns of comparator delay.

Phase ends read raw by the clocked logic
   n_tripped and p_zeroed end n_on and p_on asynchronously, and they also fed 36 flop inputs, so
   a trip inside a setup window could set n_done_seen while the step counter missed its reset,
   leaving MP on until step 15. The clocked logic now reads copies sampled once on the clock,
   cleared when a cycle starts. MP's minimum after a trip still ends 62 to 94 ns after the
   trip, and a held tick fires on the second clock edge after zero instead of the first, which
   leaves 23 ns instead of 54 ns of the tick at 30 mA and ss_cold. The regulation bench reads
   2000.5 kHz there with no lost tick (clean-clone sign-off of f0e1b26, extracted core).

MP cut short after a PFM pulse
   With MP's minimum counted one step shorter after every MN end, a PFM pulse (MN ended by its
   3-step count) got 62 ns of MP instead of 94 ns. The zero-current comparator leaves its idle
   state only about 70 ns after such a pulse, so MP was cut while 30 to 60 mA still flowed, LX
   flew up onto MP's body diode, and the step bench stopped with a timestep too small at
   48.9 us at tt and 49.3 us at ff_hot. After a counted MN the minimum is 94 ns again, and only
   after a trip is it counted one step shorter.

Unused states held the switches off
   The tick's case had an empty default, so the two unused encodings of the state register
   held both switches off for good, and with EN high from power-up every output stayed unknown
   in Icarus. An unused state now returns to BIAS_WAIT at the next clock with both switches
   off, and mode_of gives an unknown mode for it, which the reset test would see. EN low is the
   reset, and EN must be low while VDDL rises.

Mode and tap a tick late in PFM
   On entering PFM the clock gate shut before the mode and tap registers had followed the
   state, so both lagged a whole tick. The gate now waits for them.

Preset cut at 16 clocks
   START_PRESET lasted one tick (500 ns) while preset_settle reads 524 ns at ss_cold, so PWM
   began from a comp that still moved. It now lasts two ticks.

Light-load PWM at the skip tap
   Below 7 to 10 mA a PWM pulse at comp's lower clamp carries more than the load, and PWM
   skipped only on the fb_skip tap, so VOUT sat at 3.036 to 3.047 V with the error amplifier
   wound onto its clamp, and the step bench's second step started there and never came back
   within 1% of its level (12.3 to 12.45 us, the window's length, in the clean-clone sign-off
   of 26614d0). PWM now skips while the amplifier's lower-clamp flag is high, and fb_skip is
   only an overvoltage guard. A second copy of the PFM comparator on the fb_start tap enters
   PWM whenever VOUT falls below 2.95 V.

Overshoot after a late PWM entry
   Entered only below 2.95 V, PWM starts from the preset with about 70 mV of error. At ff_hot
   the preset alone carries about 35 mA against the 25 mA step, and the integrator winds up on
   the large error, so VOUT rose 30 to 45 mV above 3.0 V after the droop, out of the 1% band
   (step bench at ff_hot, recovery 10.5 and 12.05 us, single run). A run of four PFM pulses as
   a second entry, outside a 16-tick guard after each PWM exit, started PWM near 2.98 V and
   gave 3.6 us at tt and 9.2 us after the first step at ff_hot. It also let PFM enter PWM at
   5 mA at ff_hot, where PFM regulation from a falling VOUT starts with a run of four, and
   PWM from the preset then parked VOUT at the fb_skip guard. At ss_cold the 5 mA segment
   stayed in PWM at the guard, because comp winds down from the 25 mA level at about
   10 mV/us. Both second steps then missed (12.45 us), so the run of four was taken out again.
   A preset that falls with VIN, near 0.53 V at 1.62 V and 0.42 V at 1.98 V, is the next
   attempt.

Mode cycling near PFM's capacity at ff_hot
   At VIN 1.98 V and 10 mA PFM fired at every tick near 2.997 V, the run of 16 pulses entered
   PWM at 33.3 us, and PWM from the 0.45 V preset, which carries about 35 mA there, took VOUT
   to 3.048 V (regulation bench at ff_hot and 10 mA, run of 80495d0). With the window at 22 to
   30 us the same run showed no change, because the cycle is tens of microseconds long. It
   shares its cause with the overshoot after a late PWM entry and is open.

Worst pair of comparator offsets at 1 mA
   With the PWM entry on the second comparator, PFM can hunt only if the PFM comparator's level
   falls to the entry level. The regulation bench at 1 mA was run at each corner outside the
   sign-off with the PFM comparator's level 14 mV low and the entry comparator's 22 mV high at
   VOUT, the widest spread of the 30 mismatch samples, by sources in series with their VREF
   inputs. There was no mode change at any corner, with VOUT from 2.982 to 2.995 V.

Lower clamp slow to let go
   The clamp's detector node sits 0.6 to 0.7 V below VIN while the clamp holds comp, and climbs
   back at tens of millivolts a microsecond, because only the 0.25 uA tail's imbalance drives
   it against the 384 fF Miller capacitor. A flag that fell at 50 nA of clamp current fell 3.7
   to 7.8 us after fb turned by 5 to 2 mV. A detector tail four times larger with a quarter of
   the Miller capacitor fell only 1.3 times faster and made the clamp ring (52% against 23 in
   the clamp_loops bench). The flag now compares a half copy of the pull-up with 50 nA, about
   100 nA of clamp current, and falls 0.75 to 1.1 us after fb turns by 5 to 1 mV. These
   figures are from single error-amplifier runs at tt outside the sign-off.

Flag hysteresis made the clamp ripple
   Lowering the detector's reference by 8% while the flag was high, for about 5 mV of
   hysteresis at comp, moved the clamp itself by those 5 mV at each change of the flag, and
   comp rippled by 10.8 mV on the clamp against 5, with 1956 ns of preset settling (error_amp
   bench at tt). The flag has no hysteresis of its own. Its decision is sampled once a tick,
   and the clamp's release time keeps it from chattering.

Flag sink kicked the amplifier's bias
   A 0.5 by 40 um sink on ibias set the flag's threshold. Its gate charge moved when the flag
   fell, which kicked every bias current of the amplifier and moved comp by 8 mV while it was
   held at the preset (preset_settle 1904 ns, clamp ripple 8.4 mV at tt). The sink now mirrors
   a 125 nA diode of its own.

Whole converter
---------------

Operating point of the whole converter
   The operating point failed with the co-simulated controller, because the bridge of the PFM
   comparator's output alternated between the analog and event solutions. The converter
   benches start their transient with ``uic`` while EN is low, so every block settles from
   power-up in the first 200 ns.

Twice the run time from XSPICE's trtol
   ngspice lowers trtol from 7 to 1 whenever an XSPICE device is present, which doubled the
   time points of an idle converter. The configuration sets ``xtrtol`` back to 7.

Timestep too small at an MN turn-on
   At ff_hot and 20 mA the regulation run stopped at 8.88 us, where MN turned on while LX rang at
   3.1 V, with ngspice blaming node vin_ip. gmin and a larger iteration limit did not help. A
   reltol of 1e-4 got through but made the co-simulation report time reversals, which void a
   run, and cost 1.75 times the CPU time. The converter benches now set abstol to 1e-10 A and
   chgtol to 1e-13 C, which got through the same edge at half the CPU time of reltol 5e-4. The
   step bench then stopped the same way at ff_hot at 14.4 us; a voltage tolerance of 10 uV
   (vntol) got it through at every corner, while a looser abstol or a smaller gmin did not.

Light-load window too short
   At 1 mA PFM pulses come about every 10 us, so a 16 us window held two pulses and the figure
   could not be taken. The regulation window below 5 mA now opens 12 us after the start and is
   36 us long (see the note on the PFM window at ss_cold).

Sense path left on in PFM
   pwm_en rose on the second pulse of a PFM run and fell only when PWM was entered and left, so
   the sense path, ramp and PWM comparator drew about 200 uA from VIN between PFM pulses (222 uA
   at tt and 1 mA). pwm_en now rises at the third pulse of a run and falls at the first tick of
   the run without a pulse, so PFM idles with it low.

Mode changes counted on pwm_en
   The benches counted edges of pwm_en, which is also the sense enable and moves inside PFM runs.
   The controller now drives its state onto two status pins (mode_1, mode_0: off, start-up, PWM,
   PFM), and the benches count changes of that code. PWM is entered after four PFM pulses in a
   row, two more than a run at 1 mA and ss_cold.

Lost ticks at 30 mA
   The flops that end a cycle were cleared two clock edges after zero, so a cycle longer than 14
   steps lost the next tick, and at ss_cold and 30 mA every cycle took 18 steps (1778 kHz). A held
   tick now fires on the first edge after zero. The trip flop is cleared for the step after a
   cycle starts and the zero flop one step later.

Hunting after PWM entry at 20 mA
   Started from PFM at ff_hot and 20 mA, PWM began at the 125 mA preset, which carries 34 mA at
   VIN 1.98 V. VOUT passed the skip tap within a few ticks, six of eight ticks skipped and the
   controller went back to PFM, for 822 kHz, 69 mV of ripple and two mode changes in 12 us. PWM
   is now held for 24 ticks (12 us) after entry while comp comes down from the preset, which is
   about two time constants of the present voltage loop.

Slow start-up at ss_cold
   At ss_cold and 5 mA the diode phase took VOUT from 0.6 to 2.3 V in about 23 us at a 218 mA
   trip, and the synchronous phase waited for zero or MP's 16-step cap every cycle, for a mean
   inductor current of 74 to 115 mA and 15 us from 2.3 to 2.94 V, 41.8 us in all. The
   synchronous phase of start-up now runs in continuous conduction: a tick ends MP once it has
   been on for two steps and starts the next pulse. The mean current rose to about 140 mA and
   the phase to about 10 us.

A restart through the diode phase
   A restart with EN low for 4 us at 20 mA went through start_diode at 250 mA with LX at
   4.47 V. start_diode now waits for one valid reading of the fb_sync tap, so an output still
   above 2.3 V goes straight to start_sync.

Start-up stalled at slow transistors and 85 C
   At ss, 85 C and VIN 1.62 V (VDDL 1.08 V, wcs passives) the start-up bench never settled, and
   VOUT had reached only 1.68 V when the 50 us run ended (row startup_time_slow_hot, one run
   before the repair). With 1.62 V on its gate, 4 mm of MN left triode above about 170 mA there
   and saturated near 276 mA. As LX rose the sense path ran out of headroom, because isense sits
   one PMOS diode below VIN and the cascode and the sense FET's drain, held at LX, must fit
   under it. In one MN pulse from VIN through 2.2 uH at that corner, with comp held at 0.676 V
   (schematic blocks, extracted sense core), the reading was 8.6% low at 200 mA and 25.6% low at
   250 mA with LX at 0.66 V, and trip never rose, so every pulse ran its 14 steps.

   MN is now 6 mm (2936 fingers and the 64 of the slice). In the same pulse a first cut of 6 mm
   (2904 fingers, the former capacitor) held LX at 0.29 V at 250 mA, read 2.4% low there, and
   raised trip at 229 mA. The sense ratio became 750 with the drawn array unchanged, and the
   mirror became 16 to 3, so that vsense keeps 1.6 V/A. The cascode then carries two thirds of
   its former current, the sense loop rang later into the reading 30 ns after turn-on, and the
   worst of 30 mismatch samples rose to 9.55% at ff_hot. The loop's capacitor went from 11.5 to
   9.8 um a side, which gives 7.07% at worst and 55.3 degrees of margin (sense and sense_loop
   benches, extracted). On the 2904-finger first cut, sides of 9.4, 9.8 and 10.2 um gave 7.33%,
   6.55% and 7.49% (the extracted netlist with its capacitor edited).

   The start-up bench then ran once at each crossing of transistors, temperature and VIN, with
   VDDL and the passives of the corner named, on the circuit of fd531e6 (extracted sense core,
   controller co-simulated, ``signoff sim`` with ``--at temp=-40,85 --at vdd=1.62,1.98``). Time
   from EN to 2%, in us:

   .. list-table::
      :header-rows: 1

      * - Transistors, passives, VDDL
        - -40 C, 1.62 V
        - -40 C, 1.98 V
        - 85 C, 1.62 V
        - 85 C, 1.98 V
      * - tt, typical, 1.2 V
        - 32.8
        - 22.4
        - 33.4
        - 23.8
      * - ss, wcs, 1.08 V
        - 36.9
        - 26.8
        - 39.4
        - 27.9
      * - ff, bcs, 1.32 V
        - 27.5
        - 19.8
        - 29.4
        - 20.9

   VOUT peaked at 3.047 V at most. The slow corner at 85 C and 1.62 V is the slowest, with
   0.6 us of margin, because its diode phase runs at a trip near 230 mA from VOUT 0.6 V. In the
   clean-clone sign-off of fd531e6 two open rows moved against that of 5a0f397: the loop bench's
   margin fell from 43.7 to 40.3 degrees at ss_cold and from 56.0 to 48.7 at ff_hot, and the
   step bench's segment shift rose from 30.0 to 33.4 mV at tt. Neither has been analysed.

Start-up with an early EN
   VOUT climbs slowly while EN is low, so an earlier EN starts the diode phase from a lower VOUT.
   With EN 0.8 us after VIN the slow corner at 85 C and 1.62 V reached 2.3 V about 1 us later and
   missed its row, in one run on a copy whose figures the datasheet's Operating conditions give.
   The start-up bench keeps EN 2 us after VIN, and the datasheet states that sequence. No circuit
   change was made.

Slow tail of the voltage loop
   The integrator zero sat near 8 kHz under the crossover, and VOUT's mean drifted 10 mV across
   the regulation window at tt. The loop bench at tt then gave more than 100 kHz of crossover
   with 120 kohm, which agrees with the DCM control-to-output gain of 0.29 A/V. The earlier 34 kHz
   figure with 80 kohm was not analysed further. The network became 38 kohm, 240 pF and 7 pF,
   for a zero near 17 kHz.

Loop bench read a decaying start
   Started at 3.0 V, the converter passed through the current-limit pulses of start-up and came
   out of the preset 36 mV high, and the tail leaked into both tones (gains 0.61 and 0.53 at 35
   and 105 kHz). Started at 3.05 V, the run held PWM on skipped ticks for its first 12 us and the
   tones read the same. The loop bench now opens its window at 26 us and injects at 40 and
   120 kHz, one and three periods in 25 us.

Timestep too small at MN's hard turn-on
   With the faster loop, the loop bench at tt stopped with a timestep too small at 13.1 us, where
   MN pulled LX down from 3.4 V in 0.4 ns. At the last accepted point MN's inner drain and bulk
   nodes in the kit model sat at -0.86 V while LX was at +0.47 V, a state with no physical
   meaning. MN drawn as 16 instances of 121 fingers got that run through, but a check of the
   model showed that its bulk resistance scales with the whole width, so the split changes
   nothing electrical and only moved the time steps. The cause inside the model was not found.

Timestep too small in start-up's diode phase
   While LX sits 1.3 V above VOUT in the diode phase, the zero-current comparator's LX leg passes
   about 6 mA through its offset resistor into a 1 um clamp, and the sense node rises to 2.7 V.
   Start-up at ss_cold stopped there with a timestep too small at 25 to 30 us in four runs that
   differed only in their tolerances (reltol 2e-4 and 5e-4, maxord 2, xtrtol 3), while reltol
   1e-4 got through. A 40 um clamp moved the trip to 26 to 44 mA. 30 fF on the sense node let
   start-up at ss_cold run through at reltol 5e-4 (37.8 us with the sense core's schematic), and
   moved the trip by 0.6 mA.

Time reversal in the co-simulation
   d_cosim cannot undo a step. When the controller's output changes inside an accepted step, it
   asks ngspice for a breakpoint a third of its delay after that change, and with a 10 ps delay
   ngspice's breakpoint spacing landed 4 ps before it, so Icarus saw time run backwards (loop
   bench at tt, 10.78 us). The model's delay is now 100 ps.

One tolerance set
   The converter decks each set their own current, charge and voltage tolerances. They now come
   from the configuration for every bench: reltol 5e-4, abstol 1e-10 A, chgtol 1e-13 C and vntol
   10 uV.

Clock corners in every converter run
   The clock was a trapezoid with 1 ns edges, and each of its four corners a period is a
   breakpoint after which ngspice restarts from a short step. In a regulation run at tt and
   20 mA, 54% of the time points lay within 2 ns of a clock edge. The clock is now a smooth
   waveform with the same 1 ns from 10 to 90%. One regulation deck at tt and 20 mA, rerun from
   6 to 12 us on one core with each clock, took 103 s against 148 s, with VOUT's 0.5 us averages
   within 0.6 mV of the trapezoid's. Without the corners the start from zero
   stopped at 0.1 ns at ff_hot (timestep too small at vin_ip, regulation at 1, 10 and 20 mA), so
   the supply ramp carries a point at 1 ns on its own line, whose breakpoint keeps the first
   steps short.

PFM window opened after a start-up at ss_cold
   The light-load regulation run now starts VOUT at 3.005 V, so that PFM bursts come within a
   few microseconds. At ss_cold the divider's speed-up capacitors, charged from zero, held
   fb_start 3 mV below VREF at the end of the bias wait, so the controller went through start-up
   into PWM, pumped VOUT to the skip tap and left the window without a burst. The divider's middle
   node now starts at its share of VOUT. The step bench, which starts at 3.0 V, had the same fault,
   so its first step at ss_cold came from the PWM hold after start-up with comp near its lower
   clamp (12.5 us of recovery in the clean-clone sign-off of 183ee93). With the same
   start it comes from PFM and recovers in 6.9 us (step bench at ss_cold alone).

Zero below a third of crossover
   With 38 kohm and 240 pF the loop bench read 63.6 kHz at tt (clean-clone sign-off of the
   previous network), so the 17 kHz zero sat below a third of crossover and its tail had a time
   constant of about 9 us. In the same sign-off, at ss_cold, the tail of the
   bench's own start leaked into the tones (0.66 at 40 kHz, 0.44 at 120 kHz), the regulation
   window at 30 mA drifted 14.8 mV, and VOUT stayed 50 to 60 mV low 10 us after a load step.
   The network is now 48 kohm, 110 pF and 4.5 pF, for a zero near 30 kHz and a tail of about
   5 us. In the clean-clone sign-off the loop bench reads 64.5 kHz and 54.3 degrees at tt,
   58.6 kHz and 56.5 degrees at ss_cold and 68.4 kHz and 52.0 degrees at ff_hot, and the
   drift across the regulation window is at most 0.85 mV. A single-corner trial with 100 pF and
   5.5 pF gave 45.1 degrees at ss_cold, too close to the row.

Preset drive for the smaller integrator
   The 3 um preset drives slewed 240 pF at about 0.4 V/us. Against 110 pF they carried cap past
   the preset level and the settling band caught the swing back (586 ns at tt with 1.3 um, in a
   single-corner error_amp run). The pull is now 1.45 um and the push 2 um, for 460, 524 and
   473 ns at tt, ss_cold and ff_hot in the clean-clone sign-off. The rise from the lower clamp at
   ss_cold stayed at 523 to 567 ns for every width tried in single-corner runs, so the row is
   open.

Recovery from the skip level
   Light-load PWM holds VOUT at the skip tap (3.036 V) plus a pulse, and 0.5 mA drains 1 uF at
   only 0.5 mV/us. A burst that comes within a few tens of microseconds therefore starts from
   about 3.04 V, and the loop brings VOUT back to 3.00 V, outside 1% of the level before the step
   whatever the compensation. The skip tap cannot come much closer to the setpoint, because the
   error amplifier's offset alone spreads VOUT with a sigma of 8.7 mV (vout_mismatch bench), and
   the PFM comparator's offset adds to it. The step bench's second step shows the case, which
   stays open.

Droop after a burst
   A step that came 6 us after a settled 25 mA burst drooped 126.2 mV at ss_cold, 119.4 mV at tt
   and 111.6 mV at ff_hot against 120 (the step bench's third step, extracted sense core, in single
   step runs and again in the clean-clone sign-off of 47007e0). No step of the bench had followed a
   burst before. VOUT stood at 3.041 to 3.047 V before the step. A shorter deck with the same
   sequence at ss_cold, with the comparators and the mode saved, showed why. When the load falls,
   PWM runs on for a few cycles with comp still at the 25 mA level, each adding about 10 mV, until
   the PFM comparator on the fb_skip guard trips. At small overdrive it tripped 0.9 us after VOUT
   first passed 3.036 V, and one more cycle landed. PFM holds that level, and 0.5 mA drains it at
   0.5 mV/us. On the next step PFM carries about 12 mA of inductor current at ss_cold, VOUT falls
   through 2.95 V at 12 to 13 mV/us, the entry comparator falls about 0.7 us later, and the
   controller reads it at the next tick. Nothing is delivered from the end of the last PFM pulse to
   the first PWM pulse's turn-off, and VOUT bottoms at 2.92 V whatever level it started from.

   Three attempts ran, each as one step run a corner on a copy of the design. Entering PWM at the
   first clock that reads the entry comparator low, between ticks, gave 118.05 mV at ss_cold,
   but segment_shift at ss_cold rose from 9.36 to 10.93 mV, and the runs at tt (at the entry)
   and ff_hot stopped with timestep too small. Adding a warm-up rule (pwm_en high since the tick
   before) and the entry level at 2.955 V gave 112.2 mV at ss_cold and 105.8 mV at tt, but at
   ss_cold the guard skipped only five ticks after the 25 to 5 mA fall, so PWM went on at 5 mA
   with -18.9 mA in MP, and the runs at ff_hot (step) and ss_cold (loop, a time reversal in the
   co-simulation) stopped. The entry level at 2.955 V alone gave 114.3 mV at ss_cold and
   109.3 mV at tt, with segment_shift at ss_cold at 10.62 mV, and the run at ff_hot stopped at
   13.35 us. That run went through with the configuration's reltol of 5e-4 over 20 us. The
   entry level at 2.958 V left PWM on at 5 mA at ss_cold as well. None of the three is built,
   and the row stays open with its figure and these records in ``signoff/acaboost.toml``.

   The guard and the entry level sit 86 mV apart, which the error amplifier's offset (sigma
   8.8 mV at VOUT) and the two comparators' offsets (6.1 mV each) do not let close. The room
   left is in the two comparators' delays and the tick, and in the PWM exit, which needs six
   skipped ticks before VOUT drains back under the guard.

Sign-off over its CPU time
   The clean-clone sign-off of 8a402bc summed 261 CPU-minutes of run folders against 220, and
   the converter benches took 219 of them. In each run about 83% of the time is the models'
   evaluation, at five Newton iterations a time point, and KLU in place of Sparse changed
   nothing. The converter decks now set ngspice's default reltol of 1e-3 over the
   configuration's 5e-4. Over the first 6 us of the 20 mA regulation run at tt this took 27%
   off the time and moved VOUT by 0.6 mV and the input power by 0.2%. Single runs at the new
   setting gave 77.3 mV of droop, 12.02 us of recovery and 56.0 degrees of margin at ff_hot, and
   82.5% at 10 mA at tt, against 80.2 mV, 12.05 us, 50.5 degrees and 82.9% in that sign-off.
   In the clean-clone sign-off of 205c429 the step bench at tt then stopped at 13.3 us with
   timestep too small at the entry comparator's tail. The step deck also sets rshunt to 1e12,
   1 pS from every node to ground, and single step runs at the three corners go through.

Layout faults built at once
   With a second layout fault the two fault builds of the sense core ran together, and one
   stopped because the kit's PCell library writes and deletes a file of a fixed name in the
   temporary folder. ``make layout`` now gives each build a temporary folder in its own tree.

Model fault with too few cycles
   Under the divider fault the model bench's short converter run at ff_hot entered PWM later
   and held 8 whole cycles after the entry by 9 us, one fewer than the bench asks, so the
   bench stopped instead of reporting its low VOUT. The run now ends at 10 us, and the fault
   fails vout_model at every corner in the clean-clone sign-off of 5a0f397.

Controller flow and gate-level power
------------------------------------

The controller goes through the stock OpenROAD flow on ihp-sg13g2 with ``flow/run_flow.py``,
the ``controller_flow`` bench. The flow repairs at its slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) corners with a 5% derate on every cell and net, and the RTL's clock gate becomes the kit's
sg13g2_lgcp_1 through the platform's clock-gate map (``OPENROAD_CLKGATE``). Icarus and the
controller bench still see the latch and AND. trip and zero are clocks of their own, asynchronous
to the 32 MHz clk, and the switch commands (n_on, p_on and ramp_reset) have these budgets:

=======================  ========  ==========================================================================
Path                     Budget    Source
=======================  ========  ==========================================================================
trip to the commands     5 ns      one 31.25 ns step less the PWM comparator (20 ns), the VIN shifter (3 ns)
                                   and MN's gate fall (3 ns)
zero to p_on             4 ns      20 ns of driver and zero-current delay in the cycle-restart budget, less
                                   the comparator (10 ns), the VOUT shifter (3 ns) and MP's gate rise (3 ns)
clk to the commands      5 ns      the same share as from trip
clk to the event clears  31.25 ns  the clears are released a step before blanking or MP's minimum lets an
                                   event through
=======================  ========  ==========================================================================

The gates and the two flops from trip and zero to the commands are held with dont_touch. In the
``controller_flow`` run of ``signoff sim`` at this change the worst setup slack is 3.143 ns at
slow and 3.650 ns at fast (zero to p_on, 0.86 ns of its 4 ns at slow), and the worst hold slack
0.278 ns at slow and 0.117 ns at fast. The router and the antenna check report no violation.
After routing, the kit's own filler (``filler.py`` of its KLayout set-up) fills Activ, GatPoly,
Metal1 to Metal5 and both top metals over the flow's final GDS, and KLayout's check runs on the
filled block. That ``controller_flow`` run took 152 CPU-seconds in all, fill and check included.

Switch budgets read against an output delay
   With an output delay on n_on relative to clk, OpenSTA took it off the trip budget and required
   -21.25 ns. The switch commands now carry maximum delays alone, one from each clock.

Held cells stopped global placement
   With every cell of the commands' fan-in held, the resizer could not buffer reset_n to its
   67 flops (RSZ-3006). Only the event gates, the event flops and the gates between them and the
   commands are held.

Routing on the platform's tracks
   The first run took 373 CPU-seconds, 157 s of it in detailed routing. Tracks on the cells' own
   grid (0.48 by 0.42 um) and a 0.3 layer adjustment brought the whole flow to 168 CPU-seconds.

Global density rules of KLayout's deck
   KLayout's minimal deck judges global density over the whole block. Without the kit's fill
   it reported 12 items, as the flow has no Activ or GatPoly fill. With the kit's fill 5 remain
   in the ``controller_flow`` run of ``signoff sim``: global Activ (AFil.g/g1) at 31.3% and
   Metal1 to Metal4 (M1.j/k to M4.j/k) at 25.4%, 25.5%, 25.4% and 33.1%, each against 35%.
   GatPoly, Metal5 and the 800 um window rules pass. The filler cannot reach into the rows of
   cells and fill cells, so the core stays near 29% Activ and 22% to 26% on Metal1 to Metal3,
   and the 17.5 um margin, which also holds the power ring, fills to 25% to 35%. Outside sign-off, on that run's GDS,
   30 um more of filled margin left only Metal3 (33.5%). A flow run at 55% utilisation with a
   40 um margin (189 um square) still missed Metal2 (31.2%) and Metal3 (27.9%), because the denser
   core holds less fill. These rules judge a die, and a block this small clears them only with a
   margin that doubles its area, so controller_routed stays open.

Kit filler and a block without a seal ring
   The kit's filler fills only the holes of EdgeSeal, and wrote no fill into the flow's GDS.
   ``run_flow.py`` now puts an EdgeSeal ring just outside the block, runs the filler unchanged,
   and removes the ring again. It fails when a fill layer stays empty or fill lies outside the
   block. The drc target then runs with ``make -o`` on the final GDS, because the merge step
   depends on a phony target and would otherwise copy the unfilled layout over it.

Gate-level controller in transistors
   ``make gates`` writes Yosys's netlist of the kit's cells, with the kit's clock gate, as the
   subcircuit controller_gates (363 cells). The netlist has no undriven and no doubly driven net.
   Alone at tt with the sign-off header, with EN low at the start, the operating point went
   through gmin and source stepping, and the run stopped with "timestep too small" at
   xgates.net19 (x0's output) 33 ns after EN rose. Started with uic and a 20 ns VDDL ramp, it
   skips the operating point but stopped at the same node at 78 ns, before EN, with the 1 ns
   maximum step that the .tran step sets and reltol 1e-3. The trace shows the clock edge
   crossed in one step and the gated clock overshooting to 1.22 V. Under trap the run passed
   that edge and stopped at 251 ns, after 99 CPU-seconds. With gear and a 50 ps maximum step it
   ran its whole 200 ns without a failure, in 244 CPU-seconds. At that cost the 3.3 us to PFM
   idle and a few ticks of it take far more than the quiescent bench's allowance of 5 CPU-minutes,
   so the instance is not in the bench, and the controller's own power in iq_ua stays open.

Idle power from the routed netlist
   In place of the transistor instance, which stays open, ``controller_flow`` estimates the
   controller's own power in PFM idle after the flow. Icarus runs the flow's final netlist
   (``6_final.v``) with the kit's cell models at 32 MHz, from EN into PFM idle with VOUT above
   the taps, and writes a VCD of eight 2 MHz ticks of idle. The final netlist is used rather than
   the synthesised one because its clock tree and buffers draw much of the idle power, and the
   routed parasitics name its nets. OpenROAD reads the VCD with the typical Liberty
   (1.2 V, 25 C) and the routed parasitics, and ``report_power`` gives the total. The bench
   fails when the outputs leave PFM idle in the window, the gated clock ticks other than once a
   tick, the VCD leaves a pin unannotated or holds an unknown value, or a report cannot be read.
   In the ``controller_flow`` run of ``signoff sim`` at this change (routed, with the flow's
   extracted parasitics) the estimate is 50.15 uW, or 27.86 uA over VIN, which would put the
   quiescent figure above its 50 uA limit. The twelve flops on the ungated clock and its tree
   draw most of it. The simulation has no delays, so glitch power is missing. OpenSTA also adds
   the unconditional internal power group of a flop's input pins to its conditional groups,
   which the kit's Liberty gives both, and so counts that part twice. OpenSTA's power trace of
   the same run puts those groups at 15.7 uW, so the estimate without them is near 34 uW, or
   19 uA, still above the limit with the 37.1 uA that the quiescent bench reads.
Synchroniser clocks in PFM idle
   Twelve flops ran on the ungated clock: the reset synchroniser, the divider and the six flops
   of the comparator synchronisers. While PFM idles the logic reads the synchronisers only at the
   tick's edge, so they now sit behind a second clock gate that also opens at steps 13 and 14,
   and the tick still reads the comparator as sampled at the end of step 13. The reset
   synchroniser sits behind a third gate that is open only while reset_n is low. The controller
   bench counts 24 synchroniser edges and no reset-synchroniser edge over 8 idle ticks. With the
   flow's default clock tree synthesis the idle estimate rose from 50.15 to 62.27 uW, because
   the tree balanced the divider against the three gates' subtrees with five delay buffers of
   sg13g2_buf_8. With ``-no_insertion_delay`` it fell to 38.25 uW, and with the tree built of
   sg13g2_buf_2 and sg13g2_buf_4 to 32.84 uW, 18.24 uA over VIN (single ``controller_flow``
   runs of ``signoff sim``). The divider's four flops now draw 10.4 uW of it and the three tree
   buffers 6.7 uW. The change was reviewed from its text (doc/design_review.rst, clocking review).

Model
-----

The real-number model (``model/acaboost_model.sv``) wraps the controller's RTL. It steps the
inductor and LX by backward Euler, 0.5 ns at a time while the power stage moves and 10 ns while it
rests, and reduces every other block to its transfer. The model bench measures the parameters at
each corner with short decks of the blocks, runs the model from 0.1 to 30 mA from a PFM start and
from a start-up, and compares its efficiency at 20 mA with a short transistor run of its own.

Parameters lost in Icarus
   The first parameter file set every value into VIN, because Icarus does not match a ``case`` on
   strings, and the model ran with VIN near 0 V. Names are now matched by an ``if`` chain, and an
   unknown name or an unreadable line stops the run.

Clamps and preset at ss_cold
   Operating points of the clamped error amplifier found false solutions at ss_cold, one with the
   upper clamp at 0.39 V, so the model could not carry 10 mA there. The amplifier's reference
   string read 25 to 40 mV above the clamps at ss_cold instead, because the decks fed each block a
   fixed 1 uA where the bias block gives VREF over 1.2 Mohm of rppd. Every deck now copies that
   current. The clamps come from two points of a downward sweep of fb without the preset
   instance, whose presence had sent every point to the transient fallback, and the preset from a
   transient that starts from zero. All three agree with the error_amp bench within 4 mV at the
   three corners (sign-off of 8a402bc).

Zero-current trip in a real cycle
   In the power deck's synchronous cycle the zero-current comparator trips with 19 to 24 mA still
   in MP, where the zcd bench, with MP held on, reads 2 to 2.6 mA. A regulation-style run at tt
   and 20 mA shows the same, with MP turning off at 28 mA and LX rising to 3.8 V while MP's body
   diode carries the rest. The model takes its trip from the real cycle. The cause inside the
   comparator has not been looked at, and the loss is open.

PWM comparator read on the sense spike
   The sense core's turn-on spike crossed comp 8 ns after MN turned on, so the first reading of
   the comparator's delay was 2 ns at tt and 63 ns at ff_hot, and the model at ff_hot lost 1.7
   points at 20 mA. The deck now reads vsense less comp where trip rises after the spike, which
   holds the comparator's offset and its delay at the converter's slope (-1.4 mV at tt).

Short converter run
   Started like the regulation bench, PWM begins from the preset with VOUT at 2.94 V, overshoots to
   3.037 V and is still 5 mV high 14 us after the entry, and eight-cycle windows from 12 to 19 us
   read 1.0 to 1.7 points under the regulation bench's 86.91% (tt). The model bench holds VREF
   2.03% high until the mode pins read PWM, which puts the entry level at 3.00 V, and starts VOUT
   51 mV above it. PWM then begins at 3.78 us. The window is the last four whole cycles of the
   run. Ending at 9 us, it read 86.34, 84.06 and 88.07% at tt, ss_cold and ff_hot (model bench,
   signoff sim on the working tree of 8a402bc) against 86.91, 83.82 and 88.75% on the regulation
   bench (sign-off of 8a402bc). Runs to 11 us did not come closer at ff_hot, where the overshoot
   reaches the skip tap. The run now ends at 10 us (see the model fault below), and reads 86.64,
   84.03 and 88.35% against 86.82, 83.90 and 88.76% in the clean-clone sign-off of 5a0f397. At
   ff_hot that window holds a skipped tick.

Single cycles scattered
   Cycles counted from MN's turn-on varied by 1.5 points, because the phase of LX's ring at
   turn-on changes the energy held in LX's capacitance and in the inductor at the boundary. Cycles
   are now counted from MP's turn-off, where LX sits near VOUT and the inductor near zero current.

Block decks over the CPU budget
   The loop deck took 62 s at tt while open amplifiers needed gmin stepping at every analysis, and
   the extracted sense core tripled the power deck's time at ss_cold. The amplifier is now read
   with comp held, the clamps and the preset have decks of their own, and the power deck stands a
   plain device in for the core's slice of MN. The loop deck also drives the amplifier and the
   PFM comparator at fb, so that a slip in the divider moves the model's VOUT instead of leaving
   the sweeps without a crossing.
