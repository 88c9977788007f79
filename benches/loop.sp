* acaboost loop gain at 30 mA by injection in series with the divider top
.include ../cells/acaboost.spice
.include ../cells/acaboost_analog.spice
.include ../cells/controller_cosim.spice

.param enable_time=200n supply_ramp=10n
.include converter_sources.inc

* output capacitor and load
cout vout cout_node 1u
rcout cout_node 0 5m
iload vout 0 30m

* two tones of 5 mV below and above the expected crossover
vinject_low vout inject_mid sin(0 5m 25k)
vinject_high inject_mid divider_top sin(0 5m 100k)
xdut vin_pin lx vout 0 vddl vref clk en divider_top mode_1 mode_0 acaboost

.ic v(vout)=3.0
.save v(vout) v(divider_top)
.tran 10n 55u 10u uic

.control
* Looser current tolerances than the defaults: with them an MN turn-on at ff_hot stopped with a timestep
* too small, and a tighter reltol made the co-simulation step back in time.
option abstol=1e-10 chgtol=1e-13
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop.dat vout divider_top
.endc
.end
