* error amplifier clamp loops, comp after a small current step while on either clamp
.include ../cells/error_amp.spice
.include ../cells/compensation.spice

vvin vin 0 {vdd}
vvddl vddl 0 {vlogic}
vref_source ref_source 0 1.2
rref ref_source vref 1k
vpreset preset 0 0

* bias as on chip, VREF across 1.2 Mohm of rppd copied into each ibias pin
vbias_reference bias_reference 0 1.2
vbias_sense bias_reference bias_top 0
xbias_resistor bias_top 0 0 rppd w=0.5u l=115u b=19
fbias_lower vin ibias_lower vbias_sense 1
fbias_upper vin ibias_upper vbias_sense 1

* fb 50 mV off either way, so comp rests on a clamp
vfb_high fb_high_source 0 1.25
rfb_high fb_high_source fb_high 1k
vfb_low fb_low_source 0 1.15
rfb_low fb_low_source fb_low 1k
xlower fb_high vref comp_lower cap_lower preset low_clamp_lower ibias_lower vin vddl 0 error_amp
xlower_compensation comp_lower cap_lower 0 compensation
xlower_load 0 comp_lower 0 0 sg13_hv_pmos w=4u l=0.4u
xupper fb_low vref comp_upper cap_upper preset low_clamp_upper ibias_upper vin vddl 0 error_amp
xupper_compensation comp_upper cap_upper 0 compensation
xupper_load 0 comp_upper 0 0 sg13_hv_pmos w=4u l=0.4u

* 1 uA pulled off the lower clamp and pushed into the upper one, 20 ns edges
istep_lower comp_lower 0 pwl(0 0 1u 0 1.02u 1u)
istep_upper 0 comp_upper pwl(0 0 1u 0 1.02u 1u)

.control
save comp_lower comp_upper
tran 1n 3u
* The first swing is downwards on the lower clamp and upwards on the upper one, and the swing back is
* taken only after it, because the clamp level before the step differs slightly from the level after it.
meas tran final avg v(comp_lower) from=2.7u to=3u
meas tran bottom min v(comp_lower) from=1u to=3u
meas tran bottom_time min_at v(comp_lower) from=1u to=3u
meas tran top max v(comp_lower) from=bottom_time to=3u
let ringing_pct = (top - final) / (final - bottom) * 100
print ringing_pct
meas tran final avg v(comp_upper) from=2.7u to=3u
meas tran top max v(comp_upper) from=1u to=3u
meas tran top_time max_at v(comp_upper) from=1u to=3u
meas tran bottom min v(comp_upper) from=top_time to=3u
let ringing_pct = (final - bottom) / (top - final) * 100
print ringing_pct

.endc
.end
