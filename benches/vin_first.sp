* VIN rising with VDDL and EN at 0 V, MN must stay off

.include ../cells/power_nmos.spice
.include ../cells/power_pmos.spice
.include ../cells/level_shifter_n.spice
.include ../cells/level_shifter_p.spice
.include ../cells/gate_driver_n.spice
.include ../cells/gate_driver_p.spice

* supplies, VIN ramps while the logic rail stays down
vin_source vin_supply 0 pwl(0 0 10u {vdd})
rin_source vin_supply vin 20m
cin vin 0 4.7u
vlogic_source vddl_supply 0 0
rlogic_source vddl_supply vddl 1
ven_source en_source 0 0
ren_source en_source en 50
vn_on n_on_source 0 0
vp_on p_on_source 0 0
rn_on n_on_source n_on_logic 50
rp_on p_on_source p_on_logic 50
xbuffer_n n_on n_on_logic vddl 0 sg13g2_buf_2
xbuffer_p p_on p_on_logic vddl 0 sg13g2_buf_2

* inductor
vinductor vin inductor_in 0
linductor inductor_in inductor_mid 2.2u
rinductor inductor_mid lx 1.38

* output charged through MP's body diode
vload vout vout_load 0
cout vout_load 0 1u
rload vout_load 0 1k

* MN path
xshifter_n n_on en n_on_high vin vddl 0 level_shifter_n
xdriver_n n_on_high gate_n gate_p vin vout 0 gate_driver_n
xmn lx gate_n 0 power_nmos
* matched slice of MN in sense_core, until that cell lands here
xslice lx gate_n 0 0 sg13_hv_nmos w=128u l=0.6u ng=64
cwire_n gate_n 0 0.5p

* MP path
xshifter_p p_on p_on_high vout vddl 0 level_shifter_p
xdriver_p p_on_high gate_p gate_n vout 0 gate_driver_p
xmp lx gate_p vout power_pmos
cwire_p gate_p 0 0.5p

.control
save v(gate_n) i(vinductor) i(vload)
tran 10n 20u

* MN carries what the inductor brings in beyond the output's share
let mn_current = i(vinductor) - i(vload)
meas tran inductor_peak max i(vinductor)
meas tran inductor_low min i(vinductor)
meas tran mn_peak max mn_current
meas tran gate_n_peak max v(gate_n)
let inductor_peak_ma = max(abs(inductor_peak), abs(inductor_low))*1e3
let mn_peak_ma = abs(mn_peak)*1e3
let gate_n_peak_v = gate_n_peak
print inductor_peak_ma mn_peak_ma gate_n_peak_v
.endc
.end
