* error amplifier preset loop, comp after a small current step while held at the preset level
.include ../cells/error_amp.spice
.include ../cells/compensation.spice

* supplies ramp from 0 V with preset already high, so the loop itself brings cap to its level
vvin vin 0 pwl(0 0 100n {vdd})
vvddl vddl 0 pwl(0 0 100n {vlogic})
vref_source ref_source 0 1.2
rref ref_source vref 1k
vfb_source fb_source 0 1.2
rfb fb_source fb 1k
rpreset vddl preset 1k

* bias as on chip, VREF across 1.2 Mohm of rppd copied into each ibias pin
vbias_reference bias_reference 0 pwl(0 0 100n 1.2)
vbias_sense bias_reference bias_top 0
xbias_resistor bias_top 0 0 rppd w=0.5u l=115u b=19
fbias_down vin ibias_down vbias_sense 1
fbias_up vin ibias_up vbias_sense 1

xdown fb vref comp_down cap_down preset low_clamp_down ibias_down vin vddl 0 error_amp
xdown_compensation comp_down cap_down 0 compensation
xdown_load 0 comp_down 0 0 sg13_hv_pmos w=4u l=0.4u
xup fb vref comp_up cap_up preset low_clamp_up ibias_up vin vddl 0 error_amp
xup_compensation comp_up cap_up 0 compensation
xup_load 0 comp_up 0 0 sg13_hv_pmos w=4u l=0.4u

* 5 uA pulled off one comp and pushed into the other, 20 ns edges
* The step is a few percent of the drive, but it must be larger than 1 uA to cross the dead band
* between the two drives within the window.
istep_down comp_down 0 pwl(0 0 2u 0 2.02u 5u)
istep_up 0 comp_up pwl(0 0 2u 0 2.02u 5u)

.control
save comp_down comp_up
tran 1n 5u 0 1n uic
* first swing from the level before the step, swing back past the final level after it
meas tran before avg v(comp_down) from=1.8u to=2u
meas tran final avg v(comp_down) from=4.7u to=5u
meas tran bottom min v(comp_down) from=2u to=5u
meas tran bottom_time min_at v(comp_down) from=2u to=5u
meas tran top max v(comp_down) from=bottom_time to=5u
let ringing_pct = (top - final) / (before - bottom) * 100
print ringing_pct
meas tran before avg v(comp_up) from=1.8u to=2u
meas tran final avg v(comp_up) from=4.7u to=5u
meas tran top max v(comp_up) from=2u to=5u
meas tran top_time max_at v(comp_up) from=2u to=5u
meas tran bottom min v(comp_up) from=top_time to=5u
let ringing_pct = (final - bottom) / (top - before) * 100
print ringing_pct
.endc
.end
