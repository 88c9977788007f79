* Bench models around the converter: supplies, inductor, reference, clock and enable
* input rail through its source resistance
vsupply vin_source 0 pwl(0 0 {supply_ramp} {vdd})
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
vclock clk_source 0 pulse(0 {vlogic} 0 1n 1n 14.625n 31.25n)
rclock clk_source clk 50
venable en_source 0 pwl(0 0 {enable_time} 0 {enable_time + 1e-9} {vlogic})
renable en_source en 50
