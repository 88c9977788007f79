* acaboost load steps from PFM, 0.5 to 25 mA in 100 ns
.include ../cells/acaboost.spice
.include ../cells/acaboost_analog.spice
.include ../cells/controller_cosim.spice

.param enable_time=200n supply_ramp=10n
.include converter_sources.inc

* output capacitor and a load stepped from PFM; the second step follows 17 us of 5 mA
* so that comp starts from its lower clamp
* The third step comes 6 us after a settled 25 mA burst, while the hand-over to PFM still
* holds VOUT above its PFM level.
cout vout cout_node 1u
rcout cout_node 0 5m
vmeasure_load vout load_node 0
iload load_node 0 pwl(0 0.5m 10u 0.5m 10.1u 25m 22.5u 25m 22.6u 5m 40u 5m 40.1u 0.5m 45.5u 0.5m 45.6u 25m
+ 66u 25m 66.1u 0.5m 72u 0.5m 72.1u 25m)

xdut vin_pin lx vout 0 vddl vref clk en vout mode_1 mode_0 acaboost

* The divider's middle node starts at its share of VOUT, because its speed-up capacitors otherwise
* hold fb_start below VREF past the bias wait at ss_cold, and the first step then came from PWM.
.ic v(vout)=3.0 v(xdut.xanalog.fb_sync)={3.0 * 1.2 / 2.3}
.save v(vout) i(vmeasure_load) i(vmeasure_inductor) v(xdut.xanalog.gate_p)
* ngspice's default relative tolerance in place of the configuration's 5e-4. It cuts a converter
* run by about a quarter, and moved input power by 0.2% and VOUT by 0.6 mV over 6 us at tt.
* With it alone the typical run stopped at 13.3 us with timestep too small at the entry
* comparator's tail, and 1 pS from every node to ground carries it through.
.option reltol=1e-3 rshunt=1e12
.tran 10n 84.2u 5u uic

.control
run
let i_load = i(vmeasure_load)
let i_inductor = i(vmeasure_inductor)
let gate_p = v(xdut.xanalog.gate_p)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata step.dat vout i_load i_inductor gate_p
.endc
.end
