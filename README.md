# acaboost

acaboost is a synchronous boost converter IP on IHP SG13G2. It raises a 1.8 V I/O rail to 3.0 V
for the laser driver of a burst-mode optical transmitter. It uses peak-current control at a fixed
2 MHz during bursts and PFM between them. The switch current is read from a sense FET, a scaled
replica of the power switch whose drain is held at the switch's drain voltage, so there is no
series sense resistor. Conduction is discontinuous at every load up to 30 mA.

The analog blocks are hand-written SPICE on the kit's devices, the mode controller is
synthesisable SystemVerilog co-simulated in ngspice through d_cosim and Icarus, and the inductor
(2.2 uH, 1.38 ohm), the 1 uF output capacitor, the supplies and the 32 MHz clock are bench models.
A real-number SystemVerilog model around the controller's own RTL gives the efficiency curves,
and the controller goes through the kit's stock OpenROAD flow.

The datasheet, `doc/datasheet.rst`, gives the block diagram, the pins, the operation, the ratings
and operating conditions, the electrical characteristics and the main curves.

## Results

The figures below come from one `.ci/run` of 47007e0 on a clean clone (`make check`, both
configurations, 8 cores, 46.5 minutes). Every converter bench and both sense-ratio rows
simulate the sense core extracted from its layout (capacitance only); every other block is its
schematic with estimated wire loads. Each row is the worst value over the corners tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C) unless the row names fewer, and "where"
names the corner and load of that worst value. The controller is co-simulated. The step bench
ends with a step 6 us after a 25 mA burst.

| Row | Limit | Figure | Where | View | Status |
|---|---|---|---|---|---|
| function_tt, Vout at 20 mA | 2.94 to 3.06 V | 2.993 to 3.003 V | tt | transistors | met |
| function, Vout at 20 mA | 2.94 to 3.06 V | 2.993 to 3.003 V | all corners | transistors | met |
| pwm_frequency at 20 mA | 1990 to 2010 kHz | 1999.5 to 2001 kHz | all corners | transistors | met |
| efficiency_pwm at 20 mA | at least 78% | 84.6% | ss_cold | transistors | met |
| efficiency_pfm at 1 mA | at least 72% | 84.4% | tt | transistors | met |
| vout at 1 and 30 mA | 2.94 to 3.06 V | 2.993 to 3.009 V | all corners | transistors | met |
| ripple at 20 and 30 mA (stretch) | at most 10 mV | 10.3 mV | ss_cold, 30 mA | transistors | missed, stretch |
| droop, 0.5 to 25 mA, from PFM and after a burst | at most 120 mV | 126.2 mV | ss_cold, after a burst | transistors | missed, pending |
| recovery to 1% of the level before the step | at most 10 us | 12.50 us | tt, first step | transistors | missed, pending |
| startup_time at 5 mA, EN 2 us after VIN | at most 40 us | 36.9 us | ss_cold | transistors | met |
| startup_peak, EN 2 us after VIN | at most 3.3 V | 3.046 V | ff_hot | transistors | met |
| startup_time_slow_hot, ss at 85 C and VIN 1.62 V, EN 2 us after VIN | at most 40 us | 39.4 us | ss, 85 C | transistors | met |
| startup_peak_slow_hot, EN 2 us after VIN | at most 3.3 V | 3.011 V | ss, 85 C | transistors | met |
| quiescent, VOUT held at 3.03 V | at most 50 uA | 37.2 uA without the controller | tt | transistors | met without the controller's own power, pending |
| sense_ratio at 100 mA | at most 10% | 2.2% | ss_cold | extracted | met |
| sense_ratio_mismatch, 30 samples a corner | at most 10% | 7.1% | ff_hot | extracted | met |
| sense_ratio_extracted (sense_core configuration) | at most 10% | 2.2% | ss_cold | extracted | met |
| loop_phase_margin at 30 mA | at least 45 deg | 58.5 deg | tt | transistors | met |
| sense_loop_phase_margin | at least 45 deg | 55.3 deg | tt | transistors | met |
| bias_startup | at most 5 us | 1.30 us | ss_cold | transistors | met |
| model_agreement, efficiency at 20 mA | at most 3 points | 0.44 points | ff_hot | model | met |
| vout_model, 0.1 to 30 mA | 2.94 to 3.06 V | 2.992 to 3.037 V | ff_hot, 10 mA highest | model | met |
| efficiency_light at 0.1 mA (stretch) | at least 55% | 70.6% | ff_hot | model | met |
| controller_bench, failed checks | none | 0 | Icarus, RTL and model | logic | met |
| controller_reset, unknown outputs | none | 0 | RTL and gates | logic | met |
| controller_routed, violations | none | 6 density rules | stock flow | routed | missed, pending |
| controller_setup, slow and fast, 5% derate | at least 0 ns | 3.126 ns | slow | routed | met |
| controller_hold, slow and fast, 5% derate | at least 0 ns | 0.116 ns | fast | routed | met |

Droop, recovery and the controller's density rules are misses measured and analysed in
`signoff/pending`. Droop is met on the steps from PFM, and the step after a burst stays open after
three attempts, which `doc/design_notes.rst` gives. The quiescent row is met on the converter,
whose co-simulated controller draws nothing. A transistor instance of the synthesised controller
costs over an hour of CPU, so its own power is estimated instead, from the routed netlist's Icarus
simulation in PFM idle and the kit's typical Liberty: 32.8 uW, or 18.2 uA over VIN, in the same
run. That puts the quiescent current near 55 uA against 50, which stays open as controller_power.

The project's own rows (block budgets, review cases and repairs) and their figures are in
`build/signoff/acaboost/spec/table.md` after a run. Two of them, in the table above, hold start-up
to its limits at slow transistors, 85 C and VIN 1.62 V, where MN has the least drive. Start-up was
also run once at each crossing of tt, ss and ff with -40 and 85 C and VIN 1.62 and 1.98 V, which
`doc/design_notes.rst` gives. Those that miss stand in `signoff/pending` with their figures: the
droop on a step 6 us after a burst, the step bench's 5 mA segment against its 25 mA segment, one
mode change at 10 mA at ff_hot, the loop's margin at ss_cold, the light-load PWM and PFM levels
under mismatch, the inductor current after a slow fall of VDDL, MN's on-resistance, the preset
loop's ringing and the preset's settling, and the zero-current comparator's early trip in a real
cycle, found by the model's block decks. The misses at the crossings of `make crossings` are listed
in `doc/crossings.rst` and in `signoff/pending`; the crossings have not been rerun since the
controller's repair.

The drawn core's own configuration, `signoff/sense_core.toml`, signs off with SIGNOFF PASS: DRC
with no error, LVS matched with the sense FET's source as its own pin, and both layout faults
caught by LVS. Its layout and the resistance of its metal are in `doc/layout.rst`.

![Start-up at typical, 5 mA](doc/startup_tt.png)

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
`signoff/acaboost.toml` for the whole converter, the model and the controller's flow, and
`signoff/sense_core.toml` for the drawn core. `make datasheet` writes the datasheet's table of
characteristics and its plots from the last sign-off in `build/signoff`, and runs one first on a
fresh clone; `RUN="..."` names that run on the table and the plots. `make crossings` runs the
crossings of supply, temperature and passives outside CI and writes `doc/crossings.rst`.

`signoff` is a tool the project needs. It is installed on the machine and is not part of this
repository. Only a run whose last line is `SIGNOFF PASS` is signed off. `signoff/pending` lists
every row, cell and fault that is not met or not built yet, and `make check` prints it.

## Run time

The whole sign-off must stay within 220 CPU-minutes, which CI's 120 minutes hold on a machine of
2 cores. The minutes below are the sum over each bench's runs of the time from a run's deck to its
last file, taken from the run folders of clean-clone sign-offs, where each ngspice run uses one
thread and eight ran at a time. The same decks ran about a fifth slower at 5a0f397 than at
205c429, so the measure moves with the machine's state. At 7ee4967 the sign-off took 286
CPU-minutes against 220, which is open in `signoff/pending`.

| Bench | Runs at 7ee4967 | Minutes at 205c429 | Minutes at 5a0f397 | Minutes at fd531e6 | Minutes at 7ee4967 | Longest run at 7ee4967 |
|---|---|---|---|---|---|---|
| regulation | 12 | 82.5 | 101.7 | 100.7 | 104.2 | 11.5 |
| loop | 3 | 31.5 | 39.4 | 42.1 | 37.9 | 13.8 |
| startup | 4 | 19.9 | 23.6 | 34.5 | 31.8 | 8.5 |
| step | 3 | stopped at tt | 30.1 | 31.3 | 50.0 | 17.3 |
| sense, 30 mismatch samples a corner | 93 | 13.4 | 15.7 | 15.8 | 15.3 | 0.3 |
| model | 3 | 5.8 | 8.1 | 7.8 | 7.6 | 2.7 |
| error_amp | 3 | 5.9 | 7.0 | 7.2 | 6.9 | 5.3 |
| vout_mismatch, 30 samples | 30 | 5.3 | 6.8 | 6.7 | 6.7 | 0.4 |
| zcd, with 30 mismatch samples | 33 | 3.3 | 3.5 | 4.0 | 4.0 | 0.2 |
| controller_flow | 1 | 2.7 | 3.3 | 3.3 | 3.7 | 3.7 |
| vin_first | 3 | 2.1 | 2.5 | 2.4 | 2.6 | 0.9 |
| quiescent | 1 | 1.7 | 2.1 | 2.2 | 2.1 | 2.1 |
| driver | 3 | 1.6 | 1.7 | 1.7 | 1.8 | 0.7 |
| the other block benches and the controller bench | 3 or 1 each | 2.2 | 2.4 | 2.8 | 3.3 | 0.4 |
| faults' reruns (model, bias, controller, layout) | | 5.2 | 8.8 | 7.3 | 8.1 | 2.7 |
| total | | 202 | 257 | 270 | 286 | |

The start-up bench's fourth run is the row at slow transistors, 85 C and VIN 1.62 V, 8.5 minutes
at 7ee4967. The converter decks take ngspice's default reltol of 1e-3 over the configuration's
5e-4, which took about a quarter off a converter run, and the step deck adds a 1 pS shunt at
every node. The run of 205c429 stopped its step bench at tt, so its total lacks most of that run.
From 47007e0 the step deck runs to 84.2 us for its step after a burst.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block; `acaboost_analog.spice` joins them, `controller_cosim.spice` wraps the controller |
| rtl/ | the mode controller |
| layout/ | the klayout.db script that draws sense_core, and its plot |
| benches/ | ngspice decks, one a bench of `signoff/acaboost.toml` |
| model/ | the real-number model, its bench around the controller's RTL and its block decks |
| flow/ | the controller's stock-flow configuration, constraints, fill and idle-power estimate |
| scripts/ | measurements of the whole-converter benches, the datasheet's table and plots, the crossings table, with tests in tests/ |
| signoff/ | the configurations (`acaboost`, `sense_core`, `crossings`), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, layout, crossings and plots |
