* error amplifier gain, gm, output current, clamps, supply and preset
.include ../cells/error_amp.spice
.include ../cells/compensation.spice

* supplies and inputs
vvin vin 0 {vdd}
vvddl vddl 0 {vlogic}
vref_source ref_source 0 1.2
rref ref_source vref 1k
vfb_source fb_source 0 1.2
rfb fb_source fb 1k
vpreset_off preset_off 0 0

* bias as on chip, VREF across 1.2 Mohm of rppd copied into each ibias pin
vbias_reference bias_reference 0 1.2
vbias_sense bias_reference bias_top 0
xbias_resistor bias_top 0 0 rppd w=0.5u l=115u b=19
fbias_open vin ibias_open vbias_sense 1
fbias_held vin ibias_held vbias_sense 1

* open loop with its compensation and the PWM comparator gate
xopen fb vref comp cap preset_off low_clamp_open ibias_open vin vddl 0 error_amp
xopen_compensation comp cap 0 compensation
xopen_load 0 comp 0 0 sg13_hv_pmos w=4u l=0.4u

* comp held at 0.45 V for gm, output current and supply
vsupply_held vin vin_held 0
xheld fb vref held held_cap preset_off low_clamp_held ibias_held vin_held vddl 0 error_amp
vheld held 0 0.45

* preset from either clamp, comp and cap both at that clamp
* These supplies ramp from 0 V, so the sweep above sees these instances unpowered and the transient starts them with uic.
vvin_ramp vin_ramp 0 pwl(0 0 100n {vdd})
vsupply_upper vin_ramp vin_upper 0
vsupply_lower vin_ramp vin_lower 0
vvddl_ramp vddl_ramp 0 pwl(0 0 100n {vlogic})
vpreset_source preset_source 0 pwl(0 0 2u 0 2.002u {vlogic})
rpreset_source preset_source preset_in 1k
xpreset_buffer preset preset_in vddl_ramp 0 sg13g2_buf_2
vfb_low fb_low_source 0 1.15
rfb_low fb_low_source fb_low 1k
vfb_high fb_high_source 0 1.25
rfb_high fb_high_source fb_high 1k
vbias_ramp bias_ramp 0 pwl(0 0 100n 1.2)
vbias_ramp_sense bias_ramp bias_ramp_top 0
xbias_ramp_resistor bias_ramp_top 0 0 rppd w=0.5u l=115u b=19
fbias_upper vin_ramp ibias_upper vbias_ramp_sense 1
fbias_lower vin_ramp ibias_lower vbias_ramp_sense 1
xupper fb_low vref comp_upper cap_upper preset low_clamp_upper ibias_upper vin_upper vddl_ramp 0 error_amp
xupper_compensation comp_upper cap_upper 0 compensation
xupper_load 0 comp_upper 0 0 sg13_hv_pmos w=4u l=0.4u
xlower fb_high vref comp_lower cap_lower preset low_clamp_lower ibias_lower vin_lower vddl_ramp 0 error_amp
xlower_compensation comp_lower cap_lower 0 compensation
xlower_load 0 comp_lower 0 0 sg13_hv_pmos w=4u l=0.4u
* comp on either clamp from power-up with fb 50 mV off, kicked to the other clamp for 200 ns
vfb_ripple_lower fb_ripple_lower_source 0 pwl(0 1.25 1u 1.25 1.002u 1.15 1.2u 1.15 1.202u 1.25)
rfb_ripple_lower fb_ripple_lower_source fb_ripple_lower 1k
vfb_ripple_upper fb_ripple_upper_source 0 pwl(0 1.15 1u 1.15 1.002u 1.25 1.2u 1.25 1.202u 1.15)
rfb_ripple_upper fb_ripple_upper_source fb_ripple_upper 1k
fbias_ripple_lower vin_ramp ibias_ripple_lower vbias_ramp_sense 1
fbias_ripple_upper vin_ramp ibias_ripple_upper vbias_ramp_sense 1
xripple_lower fb_ripple_lower vref comp_ripple_lower cap_ripple_lower preset_off low_clamp_ripple_lower ibias_ripple_lower vin_ramp vddl_ramp 0 error_amp
xripple_lower_compensation comp_ripple_lower cap_ripple_lower 0 compensation
xripple_lower_load 0 comp_ripple_lower 0 0 sg13_hv_pmos w=4u l=0.4u
xripple_upper fb_ripple_upper vref comp_ripple_upper cap_ripple_upper preset_off low_clamp_ripple_upper ibias_ripple_upper vin_ramp vddl_ramp 0 error_amp
xripple_upper_compensation comp_ripple_upper cap_ripple_upper 0 compensation
xripple_upper_load 0 comp_ripple_upper 0 0 sg13_hv_pmos w=4u l=0.4u
* cap is held at either clamp until 50 ns before the preset edge, because an .ic does not hold after the sweep
* The precharge levels ramp with the supplies, because a clamp level on an unpowered instance forward-biases its n-wells and the sweep's operating point then fails.
vprecharge_upper precharge_upper 0 pwl(0 0 100n 0.65)
vprecharge_lower precharge_lower 0 pwl(0 0 100n 0.35)
vprecharge_gate precharge_gate 0 pwl(0 1 1.95u 1 1.951u 0)
sprecharge_upper precharge_upper cap_upper precharge_gate 0 precharge_switch
sprecharge_lower precharge_lower cap_lower precharge_gate 0 precharge_switch
* the ripple instances' cap is held only until 0.5 us, well before the kick
vprecharge_ripple_gate precharge_ripple_gate 0 pwl(0 1 0.5u 1 0.501u 0)
sprecharge_ripple_lower precharge_lower cap_ripple_lower precharge_ripple_gate 0 precharge_switch
sprecharge_ripple_upper precharge_upper cap_ripple_upper precharge_ripple_gate 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
save all
* downwards from the lower clamp, because the upward sweep finds a false solution at -40 C
dc vfb_source 1.25 1.15 -0.05m
let slope = -deriv(v(comp))
let gain_db = 20 * log10(vecmax(slope))
let comp_low_v = vecmin(v(comp))
let comp_high_v = vecmax(v(comp))
* gm and idle supply within 10 mV of balance, as the slew boost switches in further out
let balance = abs(v(fb) - v(vref)) lt 10m
let gm_us = vecmax(-deriv(i(vheld)) * balance) * 1e6
let supply_ua = vecmax(abs(i(vsupply_held)) * balance) * 1e6
let last = length(i(vheld)) - 1
let source_ua = i(vheld)[last] * 1e6
let sink_ua = -i(vheld)[0] * 1e6
print gain_db gm_us supply_ua source_ua sink_ua comp_low_v comp_high_v

save vddl_ramp preset comp_upper cap_upper comp_lower cap_lower vsupply_upper#branch vsupply_lower#branch comp_ripple_lower comp_ripple_upper
* The swept instances are switched off and the transient starts from zero, so it needs no operating point of an open-loop amplifier.
alter vvin dc=0
tran 1n 4u 0 1n uic
let edge = vecmin(time + 1 * (v(preset) lt v(vddl_ramp) / 2) + 1 * (time lt 1u))
let final = length(time) - 1
let error_upper = abs(v(comp_upper) - v(comp_upper)[final]) + abs(v(cap_upper) - v(cap_upper)[final])
let error_lower = abs(v(comp_lower) - v(comp_lower)[final]) + abs(v(cap_lower) - v(cap_lower)[final])
let preset_settle_ns = (vecmax(time * (error_upper gt 5m)) - edge) * 1e9
print preset_settle_ns
let preset_settle_ns = (vecmax(time * (error_lower gt 5m)) - edge) * 1e9
print preset_settle_ns
let preset_v = v(comp_upper)[final]
print preset_v
let preset_v = v(cap_upper)[final]
print preset_v
let preset_v = v(comp_lower)[final]
print preset_v
let preset_v = v(cap_lower)[final]
print preset_v
* clamp ripple from 2.5 us, after the kick has settled
let window = time ge 2.5u
let clamp_ripple_mv = (vecmax(v(comp_ripple_lower) * window) - vecmin(v(comp_ripple_lower) + 1 - window)) * 1e3
print clamp_ripple_mv
let clamp_ripple_mv = (vecmax(v(comp_ripple_upper) * window) - vecmin(v(comp_ripple_upper) + 1 - window)) * 1e3
print clamp_ripple_mv
* held from 3.5 us to the end
let held = time ge 3.5u
let preset_supply_ua = mean(i(vsupply_upper) * held) / mean(held) * 1e6
print preset_supply_ua
let preset_supply_ua = mean(i(vsupply_lower) * held) / mean(held) * 1e6
print preset_supply_ua
.endc
.end
