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

The figures below come from one `.ci/run` of f0e1b26 on a clean clone (`make check`, both
configurations, 8 cores, 34.5 minutes). Every converter bench and both sense-ratio rows simulate
the sense core extracted from its layout (capacitance only); every other block is its schematic
with estimated wire loads. Each row is the worst value over the corners tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C) and ff_hot (1.98 V, 85 C) unless the row names fewer, and "where" names the
corner and load of that worst value. The controller is co-simulated.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt, Vout at 20 mA | 2.94 to 3.06 V | 2.994 to 3.004 V | tt | met |
| function, Vout at 20 mA | 2.94 to 3.06 V | 2.994 to 3.004 V | all corners | met |
| pwm_frequency at 20 mA | 1990 to 2010 kHz | 1999.7 to 2000.7 kHz | all corners | met |
| efficiency_pwm at 20 mA | at least 78% | 83.8% | ss_cold | met |
| efficiency_pfm at 1 mA | at least 72% | 84.4% | tt | met |
| vout at 1 and 30 mA | 2.94 to 3.06 V | 2.991 to 3.008 V | ss_cold and ff_hot | met |
| ripple at 20 and 30 mA (stretch), largest within one period | at most 10 mV | 10.4 mV | ss_cold, 30 mA | missed, stretch |
| droop, 0.5 to 25 mA | at most 120 mV | 80.2 mV | ff_hot | met |
| recovery to 1% of the level before the step | at most 10 us | 12.51 us, not settled within the window | tt, first step | missed, pending |
| startup_time at 5 mA | at most 40 us | 37.8 us | ss_cold | met |
| startup_peak | at most 3.3 V | 3.045 V | ff_hot | met |
| quiescent, VOUT held at 3.03 V | at most 50 uA | 37.1 uA | tt | met without the controller's own power, pending |
| sense_ratio at 100 mA | at most 10% | 3.9% | ff_hot | met |
| sense_ratio_mismatch, 30 samples a corner | at most 10% | 7.1% | ff_hot | met |
| sense_ratio_extracted (sense_core configuration) | at most 10% | 3.9% | ff_hot | met |
| loop_phase_margin at 30 mA | at least 45 deg | 52.0 deg | tt | met |
| sense_loop_phase_margin | at least 45 deg | 55.6 deg | ff_hot | met |
| bias_startup | at most 5 us | 1.30 us | ss_cold | met |
| controller_bench, failed checks (Icarus, zero delay) | none | 0 | | met |
| controller_reset, unknown outputs on RTL and gates | none | 0 | | met |
| model_agreement, vout_model, efficiency_light | | | | model not built, pending |
| controller_routed, controller_setup, controller_hold | | | | flow not built, pending |

Recovery reads 12.51 us after the first step at tt and 10.51 and 12.05 us after the two steps at
ff_hot, where VOUT rises above the 1% band after PWM starts from the preset. The second step at
tt recovers in 6.44 us and both steps at ss_cold in 7.52 and 7.94 us. `signoff/pending` gives
the analysis and the attempts.

The drawn core's own configuration, `signoff/sense_core.toml`, signs off with SIGNOFF PASS: DRC
with no error, LVS matched, and its layout fault caught by LVS. Its layout and the resistance of
its metal are in `doc/layout.rst`.

The project's own rows (block budgets, review cases and repairs) and their figures are in
`build/signoff/acaboost/spec/table.md` after a run. The rows of the controller's repairs that
are met include 1999.9 to 2000.5 kHz at 30 mA, MP's current at least -3.4 mA while it conducts
in the step bench's 5 mA segment, -11.0 to -14.4 mA after VDDL falls in 10 ns with MP on,
99.7% of the bias current at the controller's first decision, at most 42.8 uA between PFM
pulses at 1 mA, no mode change at 1 and 20 mA, and at most 2.43 mV of drift across the
regulation window. Those that miss stand in `signoff/pending` with their figures: recovery,
the step bench's 5 mA segment against its 25 mA segment (32.6 mV at tt against 10), one mode
change at 10 mA at ff_hot, the loop's margin at ss_cold (40.2 degrees), the light-load PWM and
PFM levels under mismatch (20.5 and 21.9 mV against 20), the inductor current after a 1 us fall
of VDDL with MP's command held (-216 mA), MN's on-resistance, the preset loop's ringing and the
preset's settling. The misses at the crossings of `make crossings` are listed in
`doc/crossings.rst` and in `signoff/pending`; the crossings have not been rerun since these
changes.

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
2 cores. The minutes below are the sum over each bench's runs of the time from a run's deck to its
last file, taken from the run folders of the clean-clone sign-off of f0e1b26, where each ngspice
run uses one thread and eight ran at a time. The plan written before these changes is beside them.
It assumed that the regulation and loop windows could open earlier, and neither held: PWM entered
at 2.95 V drifts by up to 4.7 mV across a 22 to 30 us window (sign-off run of be4f810), and the
loop's single 40 kHz period needs the settled span from 26 us. The sign-off therefore takes 248
CPU-minutes against 220, which is open in `signoff/pending`.

| Bench | Runs | Minutes at 26614d0 | Planned | Minutes | Longest run |
|---|---|---|---|---|---|
| regulation | 12 | 90 | 72 | 109.1 | 11.5 |
| loop | 3 | 33 | 33 | 37.8 | 14.1 |
| step | 3 | 33 | 33 | 35.3 | 12.1 |
| startup | 3 | 23 | 23 | 26.3 | 9.3 |
| sense, 30 mismatch samples a corner | 93 | 11.5 | 11.5 | 15.8 | 0.3 |
| vout_mismatch, 30 samples | 30 | 4.4 | 4.4 | 6.5 | 0.3 |
| error_amp | 3 | 4.1 | | 6.0 | 4.5 |
| zcd, with 30 mismatch samples | 33 | 3.1 | | 3.6 | 0.1 |
| quiescent | 1 | 1.7 | | 2.3 | 2.3 |
| vin_first, with the two VDDL falls | 3 | | | 2.2 | 0.9 |
| driver | 3 | 1.3 | | 1.5 | 0.5 |
| clamp_loops, preset_loop, bias, pfm_comparator, pwm_comparator, bias_loop, divider, sense_loop | 3 each | 1.5 | | 2.0 | 0.2 |
| error_amp to sense_loop together | | 12.1 | 13 | 15.6 | |
| controller bench and reset test | 1 | | 0.5 | 0.03 | 0.03 |
| total | | 208 | 190 | 248 | |

The views still to come were planned at about 26 more (the model bench 9, its fault's rerun 9,
the flow 5, the gate-level quiescent instance 3). The regulation runs grew from 7.5 to 9.1
minutes each on average, and the other converter runs by 7 to 14%. The sense bench, whose
circuit did not change, took 15.8 minutes against 11.5, so part of the growth is the load of
eight runs at once rather than the new circuits; the two were not separated.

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
