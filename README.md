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

RESULTS_TABLE

## Running it

Two commands do all the set-up on a fresh machine (Python packages from requirements.txt; the
EDA tools come with the machine). The first runs the start-up transient at the typical corner
and writes `doc/startup_tt.png` with VOUT and the inductor current. The second runs the tests
and the whole sign-off, then prints the open items.

```
make startup
make check
```

`signoff` is a tool the project needs. It is installed on the machine and is not part of this
repository. Only a run whose last line is `SIGNOFF PASS` is signed off. `signoff/pending` lists
every row, cell and fault that is not met or not built yet, and `make check` prints it.

CPU_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block; `acaboost_analog.spice` joins them, `controller_cosim.spice` wraps the controller |
| rtl/ | the mode controller |
| benches/ | ngspice decks, one a bench of `signoff/acaboost.toml` |
| scripts/ | measurements of the whole-converter benches, with tests in tests/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes and plots |
