# acaboost

acaboost is a synchronous boost converter IP on IHP SG13G2. It raises a 1.8 V I/O rail to 3.0 V
for the laser driver of a burst-mode optical transmitter. It uses peak-current control at a fixed
2 MHz during bursts and PFM between them. The switch current is read from a sense FET, a scaled
replica of the power switch whose drain is held at the switch's drain voltage, so there is no
series sense resistor. Conduction is discontinuous at every load up to 30 mA.

The analog blocks are hand-written SPICE on the kit's devices, the mode controller is
synthesisable SystemVerilog co-simulated in ngspice through d_cosim and Icarus, and the inductor
(2.2 uH, 1.38 ohm), the 1 uF output capacitor, the supplies and the 32 MHz clock are bench models.

```
 VIN --+-- L 2.2 uH (bench) -- LX ------------------- MP power_pmos ---+-- VOUT
       |                        |                    gate_driver_p     |   1 uF (bench), load
       |                   MN power_nmos             level_shifter_p   |
       |                   sense_core (sense FET,                      fb_divider (four taps)
       |                   slice, equaliser, park)       |                 |          |      |
       |                        | I_L/500            error_amp + compensation  pfm_comparator
       |                   sense_mirror <- ramp          | comp  | low_clamp   | above  |
       |                        | vsense                 |       |             |   entry comparator
       |                   pwm_comparator <--------------+       |             |   (fb_start)
       |                        | trip                           |             |        | above_entry
       |   LX, VOUT -> zcd_comparator -- zero                    |             |        |
       |                        |                                |             |        |
 CLK, EN --------------> mode_controller (SystemVerilog on VDDL) <-------------+--------+
                             | n_on -> level_shifter_n -> gate_driver_n -> MN
                             | p_on, pwm_en, preset, tap select, ramp_reset
 bias: VREF across rppd, mirrored to every block, with a VIN-domain shutdown that clears both
 level shifters while EN is low
```

The controller reads every comparator output through two flops on the 32 MHz clock. In PWM it
skips a tick while the error amplifier's comp rests on its lower clamp (low_clamp), or while VOUT
is above the fb_skip guard (3.036 V), and it goes to PFM when six of the last eight ticks were
skipped. PFM fires a 3-step pulse at each tick that reads VOUT below the fb tap, and enters PWM
when the second comparator reads VOUT below 2.95 V or after 16 pulses in a row. EN low is the
controller's reset, and EN must be low while VDDL rises.

## Ports

| Port | Kind | Range | Use |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | input rail, inductor, analog blocks, MN driver |
| LX | power | -0.8 to 4.0 V | switch node |
| VOUT | power | 3.0 V | output, MP source and bulk, MP driver, divider top |
| VSS | ground | 0 V | power, analog and logic ground |
| VDDL | supply | 1.08 to 1.32 V | logic rail |
| VREF | analog input | 1.2 V | reference, high impedance |
| CLK | logic input | 32 MHz | system clock |
| EN | logic input | VDDL levels | enable, active high |

## Results

The figures below come from one `.ci/run` of this tree on a clean clone (`make check`, both
configurations, 8 cores). Every converter bench and both sense-ratio rows simulate the sense
core extracted from its layout (capacitance only); every other block is its schematic with
estimated wire loads. Each row is the worst value over the corners tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C) and ff_hot (1.98 V, 85 C) unless the row names fewer, and "where" names the
corner and load of that worst value. The controller is co-simulated.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt, Vout at 20 mA | 2.94 to 3.06 V | 2.994 to 3.003 V | tt | met |
| function, Vout at 20 mA | 2.94 to 3.06 V | 2.994 to 3.003 V | all corners | met |
| pwm_frequency at 20 mA | 1990 to 2010 kHz | 1999 to 2000 kHz | all corners | met |
| efficiency_pwm at 20 mA | at least 78% | 83.8% | ss_cold | met |
| efficiency_pfm at 1 mA | at least 72% | 84.5% | tt | met |
| vout at 1 and 30 mA | 2.94 to 3.06 V | 2.993 to 3.008 V | ff_hot | met |
| ripple at 20 and 30 mA (stretch), largest within one period | at most 10 mV | 10.2 mV | ss_cold, 30 mA | missed, stretch |
| droop, 0.5 to 25 mA | at most 120 mV | 109.5 mV | ss_cold | met |
| recovery to 1% of the level before the step | at most 10 us | 12.45 us | ss_cold, second step | missed, pending |
| startup_time at 5 mA | at most 40 us | 37.8 us | ss_cold | met |
| startup_peak | at most 3.3 V | 3.050 V | ff_hot | met |
| quiescent, VOUT held at 3.03 V | at most 50 uA | 31.8 uA | tt | met without the controller's own power, pending |
| sense_ratio at 100 mA | at most 10% | 3.9% | ff_hot | met |
| sense_ratio_mismatch, 30 samples a corner | at most 10% | 7.1% | ff_hot | met |
| sense_ratio_extracted (sense_core configuration) | at most 10% | 3.9% | ff_hot | met |
| loop_phase_margin at 30 mA | at least 45 deg | 55.7 deg | tt | met |
| sense_loop_phase_margin | at least 45 deg | 55.6 deg | ff_hot | met |
| bias_startup | at most 5 us | 3.3 us | ss_cold | met |
| model_agreement, vout_model, efficiency_light | | | | model not built, pending |
| controller rows | | | | controller bench and flow not built, pending |

The drawn core's own configuration, `signoff/sense_core.toml`, signs off with SIGNOFF PASS: DRC
with no error, LVS matched, 17,935 um2, and its layout fault caught by LVS. Its layout and the
resistance of its metal are in `doc/layout.rst`.

The project's own rows (block budgets, review cases and the repairs of the first converter) and
their figures are in `build/signoff/acaboost/spec/table.md` after a run. Those that miss stand in
`signoff/pending` with their figures: MN's on-resistance (0.85 ohm at tt against 0.5), the preset
loop's ringing (37.7% against 23) and the preset's settling (524 ns at ss_cold against 500). The
rows of the repairs that are met include no mode change at 1, 10 and 20 mA at every corner, 1999
to 2000 kHz at 30 mA, at most 37.0 uA between PFM pulses at 1 mA, LX at most 3.97 V with a cycle
at the 250 mA limit, at most 2.15 mV of drift of VOUT's mean across the regulation window, and
crossover of 61.9 to 71.0 kHz with at least 48.6 degrees of margin at every corner. The misses at
the crossings of `make crossings` are listed in `doc/crossings.rst` and in `signoff/pending`.

![Start-up at typical, 5 mA](doc/startup_tt.png)

The plot is written by `make startup` from the start-up bench at tt; EN rises at 6 us, after VIN
has ramped over 4 us.

## Running it

Two commands do all the set-up on a fresh machine (Python packages from requirements.txt; the
EDA tools come with the machine). The first runs the start-up transient at the typical corner
and writes `doc/startup_tt.png` with VOUT and the inductor current. The second runs the tests
and the whole sign-off, then prints the open items.

```
make startup
make check
```

`make check` builds the sense core's GDS (`make layout`) and signs off both configurations,
`signoff/acaboost.toml` for the whole converter and `signoff/sense_core.toml` for the drawn
core. `make crossings` runs the crossings of supply, temperature and passives outside CI and
writes `doc/crossings.rst`.

`signoff` is a tool the project needs. It is installed on the machine and is not part of this
repository. Only a run whose last line is `SIGNOFF PASS` is signed off. `signoff/pending` lists
every row, cell and fault that is not met or not built yet, and `make check` prints it.

## Run time

The whole sign-off must stay within 220 CPU-minutes, which CI's 120 minutes hold on a machine of
2 cores. The plan below closes that budget with the views still to come, before their benches
exist. It starts from the minutes of the clean-clone sign-off of 26614d0 (208 in all), and each
new or changed run is estimated from the run it most resembles.

| Bench | Minutes at 26614d0 | Change | Planned minutes |
|---|---|---|---|
| regulation | 90 | PWM window 22 to 30 us instead of 30 to 38 us, 1 mA window 12 to 40 us | 72 |
| loop | 33 | none, as its lower tone needs the settled window from 26 us | 33 |
| step | 33 | none, its sequence is the row's | 33 |
| startup | 23 | none, start-up now ends near 39 us at ss_cold | 23 |
| sense, with its mismatch samples | 11.5 | none | 11.5 |
| vout_mismatch, with the light-load PWM level | 4.4 | one more measure in the same sweep | 4.4 |
| error_amp, zcd, quiescent, driver, the small benches | 12.1 | vin_first with two VDDL falls | 13 |
| controller bench, reset test and logic fault | new | Icarus and Yosys, seconds | 0.5 |
| total of the sign-off as built | 208 | | 190 |
| model bench, a short 20 mA transistor run at each corner | new | 4 us of PWM after a start from the preset, 16 us a run | 9 |
| its circuit fault, which reruns the model bench | new | | 9 |
| controller through the stock flow | new | | 5 |
| gate-level controller in the quiescent bench | new | one PFM-idle instance | 3 |
| total with the model and the flow | | | 216 |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block; `acaboost_analog.spice` joins them, `controller_cosim.spice` wraps the controller |
| rtl/ | the mode controller |
| layout/ | the klayout.db script that draws sense_core, and its plot |
| benches/ | ngspice decks, one a bench of `signoff/acaboost.toml` |
| scripts/ | measurements of the whole-converter benches and the crossings table, with tests in tests/ |
| signoff/ | the configurations (`acaboost`, `sense_core`, `crossings`), the locked limits and the pending list |
| doc/ | design review, design notes, layout, crossings and plots |
