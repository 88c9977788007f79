* acaboost regulation at a steady load
.param iload=0.02
.include ../cells/acaboost.spice
.include ../cells/acaboost_analog.spice
.include ../cells/controller_cosim.spice

.param enable_time=200n supply_ramp=10n
.include converter_sources.inc

* output capacitor and load
cout vout cout_node 1u
rcout cout_node 0 5m
vmeasure_load vout load_node 0
iload load_node 0 {iload}

xdut vin_pin lx vout 0 vddl vref clk en vout acaboost

.ic v(vout)=3.0
.save v(vout) v(lx) v(vin_ip) i(vmeasure_vin) i(vmeasure_inductor) v(vddl) i(vvddl) v(vref) i(vreference)
+ v(clk) i(vclock) i(vmeasure_load) v(xdut.n_on) v(xdut.pwm_en)
.tran 10n 38u 20u uic

.control
* tighter than the configuration: at 5e-4 an MN turn-on at ff_hot stopped with a timestep too small
option reltol=1e-4
run
let i_vin = i(vmeasure_vin) + i(vmeasure_inductor)
let i_vddl = -i(vvddl)
let i_vref = -i(vreference)
let i_clk = -i(vclock)
let i_load = i(vmeasure_load)
let vin = v(vin_ip)
let n_on = v(xdut.n_on)
let pwm_en = v(xdut.pwm_en)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata regulation.dat vout lx vin i_vin vddl i_vddl vref i_vref clk i_clk i_load n_on pwm_en
.endc
.end
