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
       |                   slice, equaliser, park)       |                 |            |
       |                        | I_L/500            error_amp + compensation   pfm_comparator
       |                   sense_mirror <- ramp          | comp                 | above
       |                        | vsense                 |                      |
       |                   pwm_comparator <--------------+                      |
       |                        | trip                                          |
       |   LX, VOUT -> zcd_comparator -- zero                                   |
       |                        |                                               |
 CLK, EN --------------> mode_controller (SystemVerilog on VDDL) <--------------+
                             | n_on -> level_shifter_n -> gate_driver_n -> MN
                             | p_on, pwm_en, preset, tap select, ramp_reset
 bias: VREF across rppd, mirrored to every block
```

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

The figures below come from one `signoff run signoff/acaboost.toml` of this tree on the
8-core CI machine (`make check`), all from schematic netlists with estimated wire loads; no
layout is drawn yet. Each row is the worst value over the corners tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C) and ff_hot (1.98 V, 85 C) unless the row names fewer, and "where" names the
corner and load of that worst value.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt, Vout at 20 mA | 2.94 to 3.06 V | 3.003 to 3.019 V | tt | met |
| function, Vout at 20 mA | 2.94 to 3.06 V | 2.988 to 3.023 V | all corners | met |
| pwm_frequency at 20 mA | 1990 to 2010 kHz | 2000 kHz | all corners | met |
| efficiency_pwm at 20 mA | at least 78% | 85.9% | ss_cold | met |
| efficiency_pfm at 1 mA | at least 72% | 79.4% | tt | met |
| vout at 1 and 30 mA | 2.94 to 3.06 V | 2.974 to 3.039 V | ss_cold | met |
| ripple at 20 and 30 mA (stretch) | at most 10 mV | 20.4 mV | ss_cold, 30 mA | missed |
| droop, 0.5 to 25 mA | at most 120 mV | 77.0 mV | tt | met |
| recovery to 1% | at most 10 us | 4.0 us | ff_hot | met |
| startup_time at 5 mA | at most 40 us | 42.5 us | ss_cold | missed, pending |
| startup_peak | at most 3.3 V | 3.042 V | ff_hot | met |
| quiescent, VOUT held at 3.03 V | at most 50 uA | 32.2 uA | tt | met without the controller's own power, pending |
| sense_ratio at 100 mA | at most 10% | 3.0% | ff_hot | met |
| sense_ratio_mismatch, 30 samples a corner | at most 10% | 5.0% | ff_hot | met |
| loop_phase_margin at 30 mA | at least 45 deg | 55.2 deg | tt | met |
| sense_loop_phase_margin | at least 45 deg | 58.4 deg | ff_hot | met |
| bias_startup | at most 5 us | 1.8 us | ss_cold | met |
| model_agreement, vout_model, efficiency_light | | | | model not built, pending |
| controller rows | | | | controller bench and flow not built, pending |

The project's own rows (block budgets and review cases) and their figures are in
`build/signoff/acaboost/spec/table.md` after a run. Those that miss stand in `signoff/pending`
with their figures: MN's on-resistance (0.85 ohm at tt against 0.5), the LX peak in the dead time
(4.23 V against the 4.0 V port range), the preset's settling from the lower clamp (548 ns against
500), the divider current at ff_hot (3.51 uA against 2.5) and two mode changes at 1 mA in
PFM at ss_cold.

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

The whole sign-off took 30 minutes of wall time on 8 cores (`.ci/run` on a clean clone, verdict
SIGNOFF OPEN with every miss listed). The CPU time of each bench below is the sum over its runs,
taken from the run folders of that sign-off (each ngspice run uses one thread).

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| regulation | 10 | 75 | 10 |
| sense (with 30 mismatch samples a corner) | 93 | 41 | 0.6 |
| step | 3 | 31 | 11 |
| startup | 3 | 22 | 7 |
| loop | 1 | 10 | 10 |
| error_amp | 3 | 8 | 7 |
| driver | 3 | 5 | 1.5 |
| quiescent | 1 | 3 | 3 |
| pfm_comparator, bias, pwm_comparator, zcd, vin_first, divider, sense_loop | 3 each | 1.5 together | 0.3 |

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
