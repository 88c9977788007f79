* Bench models around the converter: supplies, inductor, reference, clock and enable
* input rail through its source resistance
* The point at 1 ns lies on the ramp. Its breakpoint keeps the first steps short, without which
* the start from zero stops at ff_hot once the clock has no corners.
vsupply vin_source 0 pwl(0 0 1n {vdd*1e-9/supply_ramp} {supply_ramp} {vdd})
rsupply vin_source vin_ip 20m
cin vin_ip cin_node 4.7u
rcin cin_node 0 10m
vmeasure_vin vin_ip vin_pin 0

* inductor with its resistance
vmeasure_inductor vin_ip inductor_in 0
linductor inductor_in inductor_mid 2.2u
rinductor inductor_mid lx 1.38

* logic rail, reference, clock and enable
vvddl vddl 0 {vlogic}
vreference vref_source 0 1.2
rreference vref_source vref 1k
* Clock with smooth edges of 1 ns from 10 to 90%, half a period high. The corners of a trapezoid
* are breakpoints that cut the time step at every edge, which cost a third of a converter run.
bclock clk_ideal 0 v={vlogic}/2*(1+tanh(10.9*sin(2*3.14159265*32e6*(time-0.5n))))
vclock clk_source clk_ideal 0
rclock clk_source clk 50
venable en_source 0 pwl(0 0 {enable_time} 0 {enable_time + 1e-9} {vlogic})
renable en_source en 50
