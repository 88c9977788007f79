* VOUT set by the error amplifier, its lower-clamp flag and the PFM comparator, through the divider
.include ../cells/fb_divider.spice
.include ../cells/error_amp.spice
.include ../cells/compensation.spice
.include ../cells/pfm_comparator.spice

* supplies and reference
vvin vin 0 {vdd}
vvddl vddl 0 {vlogic}
vref_source ref_source 0 1.2
rref ref_source vref 1k
vpreset preset 0 0
vtap tap 0 0

* bias as on chip, VREF across 1.2 Mohm of rppd copied into each ibias pin
vbias_reference bias_reference 0 1.2
vbias_sense bias_reference bias_top 0
xbias_resistor bias_top 0 0 rppd w=0.5u l=115u b=19
fbias_amplifier vin ibias_amplifier vbias_sense 1
fbias_comparator vin ibias_comparator vbias_sense 1

* Each block on its own divider and VOUT source, swept one at a time. On a shared VOUT the sweep
* re-solves from scratch where the amplifier's gain peaks, and when that falls inside the comparator's
* hysteresis the comparator lands on its other branch and the band reads narrow.
vout_amplifier_source vout_amplifier 0 3.06
vout_comparator_source vout_comparator 0 3.06
xamplifier_divider vout_amplifier fb_amplifier amplifier_skip amplifier_start amplifier_sync 0 fb_divider
xamplifier fb_amplifier vref comp cap preset low_clamp ibias_amplifier vin vddl 0 error_amp
xcompensation comp cap 0 compensation
xcomparator_divider vout_comparator fb fb_skip fb_start fb_sync 0 fb_divider
xcomparator fb fb_skip fb_start fb_sync vref tap tap above ibias_comparator vin vddl 0 pfm_comparator
xabove_load above_load above vddl 0 sg13g2_inv_1

.control
* downwards from above the window, where comp rests on its lower clamp
dc vout_amplifier_source 3.06 2.94 -0.2m
let middle = v(comp) - 0.5
meas dc amplifier_vout find v(vout_amplifier) when middle=0 rise=1
let vout_error_mv = abs(amplifier_vout - 3.0) * 1e3
let vout_shift_mv = (amplifier_vout - 3.0) * 1e3
print vout_error_mv vout_shift_mv
* light-load PWM fires again where the lower-clamp flag falls
meas dc light_vout find v(vout_amplifier) when v(low_clamp)=0.6 fall=1
let light_vout_error_mv = abs(light_vout - 3.0) * 1e3
print light_vout_error_mv

* comparator trip points from both sides, with the amplifier resting on its clamp
dc vout_comparator_source 3.06 2.94 -0.1m
meas dc falling_vout find v(vout_comparator) when v(above)=0.6 fall=last
meas dc falling_fb find v(fb) when v(above)=0.6 fall=last
dc vout_comparator_source 2.94 3.06 0.1m
meas dc rising_vout find v(vout_comparator) when v(above)=0.6 rise=last
meas dc rising_fb find v(fb) when v(above)=0.6 rise=last
let falling_vout = dc2.falling_vout
let pfm_vout_error_mv = abs((rising_vout + falling_vout) / 2 - 3.0) * 1e3
print pfm_vout_error_mv
let pfm_hysteresis_mv = (rising_fb - dc2.falling_fb) * 1e3
print pfm_hysteresis_mv
.endc
.end
