* acaboost start-up from enable at 5 mA
.include ../cells/acaboost.spice
.include ../cells/acaboost_analog.spice
.include ../cells/controller_cosim.spice

* VIN rises slowly enough to keep the LC inrush through the body diode small
.param enable_time=6u supply_ramp=4u
.include converter_sources.inc

* output capacitor and a current-sink load
cout vout cout_node 1u
rcout cout_node 0 5m
iload vout 0 5m

xdut vin_pin lx vout 0 vddl vref clk en vout mode_1 mode_0 acaboost

.save v(vout) v(en) i(vmeasure_inductor)
.tran 10n 50u uic

.control
run
let i_inductor = i(vmeasure_inductor)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.dat vout en i_inductor
.endc
.end
