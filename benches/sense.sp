* Sense ratio and vsense at the end of blanking, MN at 100 mA after PFM pulses and a 3.7 V off phase

.include ../cells/power_nmos.spice
.include ../cells/power_pmos.spice
.include ../cells/sense_core.spice
.include ../cells/sense_mirror.spice
.include ../cells/ramp.spice
.include ../cells/pwm_comparator.spice

* PFM pulse with the sense path off, a second one as pwm_en rises, then the judged pulse one tick later
.param tpfm = 100n
.param tenable = 600n
.param ton = 1100n
.param tpfm_width = 93.75n
.param tpwm_width = 150n

* switch current starts where an inductor at VIN reaches 100 mA 30 ns after turn-on
.param inductance = 2.2u
.param istart = {100m - 30n * vdd / inductance}

* supplies
vin_source vin_supply 0 {vdd}
rin_source vin_supply vin 20m
cin vin 0 4.7u
vout_source vout_supply 0 3.0
rout_source vout_supply vout 5m
cout vout cout_esr 1u
resr cout_esr 0 5m
vlogic_source vddl_supply 0 {vlogic}
rlogic_source vddl_supply vddl 1

* VIN of the sense path alone
vmeas_vin vin vin_sense 0

* MN gate as from its driver, 2 ns edges
vgate_source gate_drive 0 pwl(0 0
+ {tpfm} 0 {tpfm+2n} {vdd} {tpfm+tpfm_width} {vdd} {tpfm+tpfm_width+2n} 0
+ {tenable} 0 {tenable+2n} {vdd} {tenable+tpfm_width} {vdd} {tenable+tpfm_width+2n} 0
+ {ton} 0 {ton+2n} {vdd} {ton+tpwm_width} {vdd} {ton+tpwm_width+2n} 0)
rgate_source gate_drive gate 2

* Inductor current, in the diode of MP while MN is off, rising at VIN/L in the judged
* pulse to 100 mA and held there. It starts from zero, because a current forced
* into LX at the operating point fails to converge with some mismatch draws.
iinductor vin lx pwl(0 0 50n {istart} {ton} {istart} {ton+30n} 100m 1 100m)
clx_wire lx 0 1p

* power stage, MP held off so its body diode clamps LX one junction above VOUT
vmeas_main lx lx_main 0
xmn lx_main gate 0 power_nmos
xmp lx vout vout power_pmos

* sense
vmeas_slice lx lx_core 0
vmeas_sense isense isense_core 0
xsense lx_core gate isense_core pwm_en ib_sense vin_sense vddl 0 0 sense_core
xmirror isense ramp_current vsense pwm_en vin_sense 0 sense_mirror
xramp ramp_reset pwm_en ramp_current ib_ramp vin_sense vddl 0 ramp
xpwm comp vsense pwm_en trip ib_pwm vin vddl 0 pwm_comparator
xtrip_load trip_load trip vddl 0 sg13g2_inv_1

* bias currents
iib_sense vin ib_sense 1u
iib_ramp vin ib_ramp 1u
iib_pwm vin ib_pwm 1u

* controller outputs through kit buffers
vreset_source reset_drive 0 pwl(0 {vlogic} {ton-2n} {vlogic} {ton-1n} 0 {ton+tpwm_width} 0 {ton+tpwm_width+1n} {vlogic})
rreset_source reset_drive reset_in 50
xreset_buffer ramp_reset reset_in vddl 0 sg13g2_buf_2
venable_source enable_drive 0 pwl(0 0 {tenable} 0 {tenable+1n} {vlogic})
renable_source enable_drive enable_in 50
xenable_buffer pwm_en enable_in vddl 0 sg13g2_buf_2

* comp held above the current limit so trip stays low
vcomp_source comp_drive 0 0.65
rcomp_source comp_drive comp 10k
ccomp comp 0 1p

* The disabled core leaves its amplifier nodes on leakage alone, and with some
* mismatch draws every stepping method fails without these starting guesses.
* Every node also gets 1 pS to ground, because at ss_cold those nodes otherwise leave
* one operating point in three to the transient fallback. It draws 2 pA a node.
.option rshunt=1e12
.nodeset v(xsense.tail)=0.4 v(xsense.fold_lx)=0.2 v(xsense.fold_drain)=0.2
+ v(xsense.mirror)={vdd-0.6} v(xsense.bias_p)={vdd} v(xsense.sink_bias)=0
+ v(xsense.cascode_bias)=0 v(xsense.drive)=0 v(xsense.sense_drain)=0 v(xsense.lx_sample)=0
+ v(xsense.enable_vin)=0 v(xsense.disable_vin)={vdd} v(xsense.enable_off)={vlogic}

.control
save i(vmeas_main) i(vmeas_slice) i(vmeas_sense) i(vmeas_vin) v(vsense) v(lx)
tran 0.5n 1230n
* uniform 0.5 ns steps, so a time is an index (1130 ns is 2260)
linearize
let switch_current = i(vmeas_main) + i(vmeas_slice)
let ratio = 750 * i(vmeas_sense) / switch_current
let vin_current = i(vmeas_vin)
* sense path off, then enabled with MN off
let sense_off_ua = mean(vin_current[700,1180]) * 1e6
let sense_idle_ua = mean(vin_current[1700,2180]) * 1e6
let switch_ma = switch_current[2260] * 1e3
* MN's drain-source voltage, for the sense core's metal budget
let mn_vds_mv = v(lx)[2260] * 1e3
* end of the 62.5 ns blank
let vsense_blank_v = v(vsense)[2329]
let ratio_error_pct = abs(ratio[2260] - 1) * 100
print ratio_error_pct
let ratio_error_pct = abs(ratio[2440] - 1) * 100
print ratio_error_pct
print vsense_blank_v
print switch_ma
print mn_vds_mv
print sense_off_ua
print sense_idle_ua
.endc

.end
