* PWM comparator delay at 10 mV overdrive and supply current

.include ../cells/pwm_comparator.spice

* supplies, the comparator's own measured apart from the buffers
vin_source vin 0 {vdd}
vlogic_source vddl 0 {vlogic}
vin_meter vin vin_comparator 0
vlogic_meter vddl vddl_comparator 0

* comp from the error amplifier, 0.35 V then 0.65 V
vcomp_source comp_drive 0 pwl(0 0.35 250n 0.35 260n 0.65 1 0.65)
rcomp_source comp_drive comp 10k
ccomp comp 0 1p

* vsense through the mirror's 6.4 kohm, from 50 mV below comp to 10 mV above
vsense_source sense_drive 0 pwl(0 0.30 100n 0.30 101n 0.36 200n 0.36 201n 0.30
+ 300n 0.30 310n 0.60 400n 0.60 401n 0.66 500n 0.66 501n 0.60 1 0.60)
rsense_source sense_drive vsense 6.4k
csense vsense 0 30f

* enable from the controller through a kit buffer, low after 650 ns
venable_source enable_drive 0 pwl(0 {vlogic} 650n {vlogic} 651n 0 1 0)
renable_source enable_drive enable_in 50
xenable_buffer enable enable_in vddl 0 sg13g2_buf_2

iib_pwm vin_comparator ib_pwm 1u
xdut comp vsense enable trip ib_pwm vin_comparator vddl_comparator 0 pwm_comparator
xtrip_load trip_load trip vddl 0 sg13g2_inv_1

.control
save v(comp) v(vsense) v(trip) v(vddl) i(vin_meter) i(vlogic_meter)
tran 0.1n 800n
let overdrive = v(vsense) - v(comp)
let trip_fraction = v(trip) / v(vddl) - 0.5
let supply = i(vin_meter) + i(vlogic_meter)
meas tran cross_low when overdrive=0 rise=1
meas tran trip_low when trip_fraction=0 rise=1
meas tran cross_high when overdrive=0 rise=2
meas tran trip_high when trip_fraction=0 rise=2
meas tran supply_on avg supply from=50n to=90n
meas tran supply_off avg supply from=700n to=800n
meas tran trip_disabled_v max v(trip) from=700n to=800n
let delay_ns = (trip_low - cross_low) * 1e9
print delay_ns
let delay_ns = (trip_high - cross_high) * 1e9
print delay_ns
let supply_ua = supply_on * 1e6
print supply_ua
let off_ua = abs(supply_off) * 1e6
print off_ua
.endc

.end
