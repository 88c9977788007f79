* feedback divider ratios and current
.include ../cells/fb_divider.spice
.include ../cells/error_amp.spice
.include ../cells/compensation.spice

vvin vin 0 {vdd}
vvddl vddl 0 {vlogic}
vout_source vout_source 0 3.0
rout vout_source vout 0.005
vref_source ref_source 0 1.2
rref ref_source vref 1k
ibias vin ibias 1u
vpreset preset 0 0

xdivider vout fb fb_skip fb_start fb_sync 0 fb_divider
xamplifier fb vref comp cap preset low_clamp ibias vin vddl 0 error_amp
xcompensation comp cap 0 compensation

.control
op
let fb_error = abs(v(fb) / (3.0 * 1.2 / 3.0) - 1) * 100
let skip_error = abs(v(fb_skip) / (3.0 * 1.2 / 3.036) - 1) * 100
let start_error = abs(v(fb_start) / (3.0 * 1.2 / 2.95) - 1) * 100
let sync_error = abs(v(fb_sync) / (3.0 * 1.2 / 2.3) - 1) * 100
let ratio_error_pct = vecmax(fb_error)
if skip_error gt ratio_error_pct
  let ratio_error_pct = skip_error
end
if start_error gt ratio_error_pct
  let ratio_error_pct = start_error
end
if sync_error gt ratio_error_pct
  let ratio_error_pct = sync_error
end
let current_ua = -i(vout_source) * 1e6
print ratio_error_pct current_ua
.endc
.end
