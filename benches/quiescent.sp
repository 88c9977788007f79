* acaboost quiescent current in PFM with VOUT held at 3.03 V
.include ../cells/acaboost.spice
.include ../cells/acaboost_analog.spice
.include ../cells/controller_cosim.spice

.param enable_time=1u supply_ramp=10n
.include converter_sources.inc

* output capacitor held at 3.03 V from before enable
cout vout cout_node 1u
rcout cout_node 0 5m
vhold hold_source 0 3.03
rhold hold_source vout 0.1

xdut vin_pin lx vout 0 vddl vref clk en vout mode_1 mode_0 acaboost

.save v(vout) v(vin_ip) i(vmeasure_vin) i(vmeasure_inductor) i(vhold) v(vddl) i(vvddl) v(xdut.n_on) v(mode_1) v(mode_0)
.tran 10n 30u uic

.control
run
let vin = v(vin_ip)
let i_vin = i(vmeasure_vin) + i(vmeasure_inductor)
let i_hold = -i(vhold)
let i_vddl = -i(vvddl)
let n_on = v(xdut.n_on)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata quiescent.dat vin i_vin vout i_hold vddl i_vddl n_on mode_1 mode_0
.endc
.end
