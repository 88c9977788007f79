* Zero-current comparator trip current, delay and standby current

.include ../cells/zcd_comparator.spice
.include ../cells/power_pmos.spice

* supplies, each comparator's own metered apart
vin_source vin 0 {vdd}
vlogic_source vddl 0 {vlogic}
vout_source vout_drive 0 3.0
rout_source vout_drive vout 10m
cout vout 0 1u

* MP conducting, fed by a current falling through zero at 0.55 mA/ns
vgate gate 0 0
ilx 0 lx pwl(0 60m 200n 60m 345.5n -20m 1 -20m)
vmp_meter lx lx_switch 0
xmp lx_switch gate vout power_pmos

vin_meter vin vin_dut 0
vlogic_meter vddl vddl_dut 0
vout_meter vout vout_dut 0
iib_zcd vin_dut ib_zcd 1u
xdut lx vout_dut zero ib_zcd vin_dut vddl_dut 0 zcd_comparator
xzero_load zero_load zero vddl 0 sg13g2_inv_1

* standby copy, MP off and LX at VIN through the inductor resistance
vgate_idle gate_idle 0 3.0
rlx_idle vin lx_idle 1.38
xmp_idle lx_idle gate_idle vout power_pmos

vin_idle_meter vin vin_idle 0
vlogic_idle_meter vddl vddl_idle 0
vout_idle_meter vout vout_idle 0
iib_idle vin_idle ib_idle 1u
xidle lx_idle vout_idle zero_idle ib_idle vin_idle vddl_idle 0 zcd_comparator
xidle_load idle_load zero_idle vddl 0 sg13g2_inv_1

.control
save v(lx) v(vout) v(zero) v(vddl) i(vmp_meter)
+ i(vin_idle_meter) i(vlogic_idle_meter) i(vout_idle_meter)
tran 0.1n 450n
let zero_fraction = v(zero) / v(vddl) - 0.5
let mp_ma = i(vmp_meter) * 1e3
meas tran current_zero when mp_ma=0 fall=1
meas tran zero_rise when zero_fraction=0 rise=1 from=150n
meas tran trip_current find mp_ma when zero_fraction=0 rise=1 from=150n
let trip_ma = trip_current
print trip_ma
let delay_ns = (zero_rise - current_zero) * 1e9
print delay_ns
let standby = i(vin_idle_meter) + i(vlogic_idle_meter) + i(vout_idle_meter)
meas tran standby_average avg standby from=350n to=450n
let supply_ua = standby_average * 1e6
print supply_ua
.endc

.end
