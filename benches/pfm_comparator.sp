* PFM comparator hysteresis, offset, delay, tap select and supply current

.include ../cells/pfm_comparator.spice
.include ../cells/fb_divider.spice

* supplies, the comparator's own metered apart from the buffers
vin_source vin 0 {vdd}
vlogic_source vddl 0 {vlogic}
vin_meter vin vin_comparator 0
vlogic_meter vddl vddl_comparator 0

* VOUT steps 5 mV either side of the trip at fb, then checks the taps
vout_source vout_drive 0 pwl(0 2.985 5u 2.985 5.001u 3.0125
+ 7u 3.0125 7.001u 2.9875 9u 2.9875 9.001u 3.018 13u 3.018 13.001u 2.93 18u 2.93)
rout_source vout_drive vout 1

xdivider vout fb fb_skip fb_start fb_sync 0 fb_divider
cw_fb fb 0 30f
cw_fb_skip fb_skip 0 30f
cw_fb_start fb_start 0 30f
cw_fb_sync fb_sync 0 30f

vref_source vref_drive 0 1.2
rref_source vref_drive vref 1k

* taps 00 until 11 us, then 01, 10 from 13 us, 11 from 15 us
vtap_1_source tap_1_drive 0 pwl(0 0 13u 0 13.001u {vlogic} 18u {vlogic})
vtap_0_source tap_0_drive 0 pwl(0 0 11u 0 11.001u {vlogic} 13u {vlogic} 13.001u 0 15u 0 15.001u {vlogic} 18u {vlogic})
rtap_1_source tap_1_drive tap_1_in 50
rtap_0_source tap_0_drive tap_0_in 50
xtap_1_buffer tap_1 tap_1_in vddl 0 sg13g2_buf_1
xtap_0_buffer tap_0 tap_0_in vddl 0 sg13g2_buf_1

iib_pfm vin_comparator ib_pfm 1u
xdut fb fb_skip fb_start fb_sync vref tap_1 tap_0 above ib_pfm vin_comparator vddl_comparator 0 pfm_comparator
xabove_load above_load above vddl 0 sg13g2_inv_1

.control
save v(vout) v(fb) v(vref) v(above) v(vddl) i(vin_meter) i(vlogic_meter)

* Trip points from DC sweeps, each point starting from the last, because a ramp in time
* adds the comparator's delay at sub-millivolt overdrive to the hysteresis.
dc vout_source 2.985 3.015 0.05m
meas dc fb_rise find v(fb) when v(above)=0.6 rise=last
meas dc vref_rise find v(vref) when v(above)=0.6 rise=last
dc vout_source 3.015 2.985 -0.05m
meas dc fb_fall find v(fb) when v(above)=0.6 fall=last
let hysteresis_mv = (dc1.fb_rise - fb_fall) * 1e3
print hysteresis_mv
let offset_mv = abs(dc1.fb_rise - dc1.vref_rise) * 1e3
print offset_mv

tran 2n 18u
let above_fraction = v(above) / v(vddl) - 0.5

* 5 mV of overdrive either way
meas tran step_up when v(vout)=2.99875 rise=1 from=4u to=6u
meas tran above_up when above_fraction=0 rise=1 from=4u to=6u
meas tran step_down when v(vout)=2.99875 fall=1 from=6u to=8u
meas tran above_down when above_fraction=0 fall=1 from=6u to=8u
let delay_ns = (above_up - step_up) * 1e9
print delay_ns
let delay_ns = (above_down - step_down) * 1e9
print delay_ns

* taps, expecting 1 0 0 1
meas tran above_fb find above_fraction at=10.9u
meas tran above_skip find above_fraction at=12.9u
meas tran above_start find above_fraction at=14.9u
meas tran above_sync find above_fraction at=16.9u
let tap_failures = (above_fb lt 0) + (above_skip gt 0) + (above_start gt 0) + (above_sync lt 0)
print tap_failures

let supply = i(vin_meter) + i(vlogic_meter)
meas tran supply_average avg supply from=3u to=5u
let supply_ua = supply_average * 1e6
print supply_ua
.endc

.end
