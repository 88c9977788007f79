* bias reference loop, ringing of the output current after a 1% step of VREF
.include ../cells/bias.spice

vvin vin 0 {vdd}
vref_source ref_source 0 pwl(0 1.2 3u 1.2 3.01u 1.212)
rref ref_source vref 1k
ven_source en_source 0 {vlogic}
ren en_source enable 50

xdut enable vref out_ea out_pfm out_zcd out_pwm out_sense out_ramp out_entry shutdown vin 0 bias

* consumer diodes, one behind an ammeter
vmeter out_ea load_ea 0
xload_ea load_ea load_ea 0 0 sg13_hv_nmos w=1u l=2u
xload_pfm out_pfm out_pfm 0 0 sg13_hv_nmos w=1u l=2u
xload_zcd out_zcd out_zcd 0 0 sg13_hv_nmos w=1u l=2u
xload_pwm out_pwm out_pwm 0 0 sg13_hv_nmos w=1u l=2u
xload_sense out_sense out_sense 0 0 sg13_hv_nmos w=1u l=2u
xload_ramp out_ramp out_ramp 0 0 sg13_hv_nmos w=1u l=2u
xload_entry out_entry out_entry 0 0 sg13_hv_nmos w=1u l=2u

.control
save i(vmeter)
tran 2n 8u
let current = i(vmeter)
meas tran before avg current from=2.5u to=3u
meas tran after avg current from=7.5u to=8u
meas tran peak max current from=3u to=8u
meas tran peak_time max_at current from=3u to=8u
meas tran dip min current from=peak_time to=8u
* swing back below the final level against the swing above it
let ringing_pct = (after - dip) / (peak - after) * 100
* a loop that never started has no step to show
if before lt 0.5u
  let ringing_pct = 100
end
print ringing_pct
.endc
.end
