* VIN rising with VDDL and EN at 0 V, MN must stay off; VDDL lost while MP conducts, MP must turn off

.include ../cells/power_nmos.spice
.include ../cells/power_pmos.spice
.include ../cells/level_shifter_n.spice
.include ../cells/level_shifter_p.spice
.include ../cells/gate_driver_n.spice
.include ../cells/gate_driver_p.spice
.include ../cells/bias.spice

* switches, drivers, shifters and the bias block that holds MP's shifter clear while EN is low
.subckt stage vin lx vout vddl en vref n_on_logic p_on_logic gate_n
xbuffer_n n_on n_on_logic vddl 0 sg13g2_buf_2
xbuffer_p p_on p_on_logic vddl 0 sg13g2_buf_2
xbias en vref bias_out bias_out bias_out bias_out bias_out bias_out bias_out shutdown vin 0 bias
* consumer of the seven bias outputs
xbias_load bias_out bias_out 0 0 sg13_hv_nmos w=7u l=2u
cwire_shutdown shutdown 0 60f
xshifter_n n_on en n_on_high vin vddl 0 level_shifter_n
xdriver_n n_on_high gate_n gate_p vin vout 0 gate_driver_n
xmn lx gate_n 0 power_nmos
* matched slice of MN in sense_core, until that cell lands here
xslice lx gate_n 0 0 sg13_hv_nmos w=128u l=0.6u ng=64
cwire_n gate_n 0 0.5p
xshifter_p p_on shutdown p_on_high vout vddl 0 level_shifter_p
xdriver_p p_on_high gate_p gate_n vout 0 gate_driver_p
xmp lx gate_p vout power_pmos
cwire_p gate_p 0 0.5p
.ends stage

vref_source vref_supply 0 1.2

* VIN first: VIN ramps while the logic rail stays down, output charged through MP's body diode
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
vinductor vin inductor_in 0
linductor inductor_in inductor_mid 2.2u
rinductor inductor_mid lx 1.38
vload vout vout_load 0
cout vout_load 0 1u
rload vout_load 0 1k
rref vref_supply vref 1k
xfirst vin lx vout vddl en vref n_on_logic p_on_logic gate_n stage

* VDDL lost while MP conducts. EN rises at 100 ns and MN's pulse of about 80 mA starts at 400 ns,
* before the bias loop has settled, since the shutdown path is static logic. MP is then held on by
* its VDDL buffer, and VDDL starts to fall as MP's current passes about 20 mA, 7 ns before the
* ideal inductor's 20 mA for the switches' delays.
.param loss_pulse = 400n
* 0 switches the loss cases off while the VIN-first case runs
.param loss_on = 1
.param loss_ton = {100n*1.8/vdd}
.param loss_peak = {vdd*loss_ton/2.2u}
.param loss_start = {loss_pulse + loss_ton + (loss_peak - 20m)*2.2u/(3.0 - vdd) - 7n}
* output held at 3.0 V through 1 ohm, released smoothly before MN's pulse
.func loss_hold(t) {max(0, min(1, (loss_pulse - 0.2u - t)/0.05u))}
ven_logic en_logic 0 pwl(0 0 100n 0 101n {vlogic*loss_on})
vn_on_loss n_on_loss_source 0 pwl(0 0 {loss_pulse} 0 {loss_pulse + 1n} {vlogic}
+ {loss_pulse + loss_ton} {vlogic} {loss_pulse + loss_ton + 1n} 0)
vp_on_loss p_on_loss_source 0 pwl(0 0 {loss_pulse + loss_ton} 0 {loss_pulse + loss_ton + 1n} {vlogic})

* fall in 10 ns
vin_fast_source vin_fast_supply 0 {vdd*loss_on}
rin_fast_source vin_fast_supply vin_fast 20m
cin_fast vin_fast 0 4.7u
vlogic_fast_source vddl_fast_supply 0 pwl(0 {vlogic*loss_on} {loss_start} {vlogic*loss_on} {loss_start + 10n} 0)
rlogic_fast_source vddl_fast_supply vddl_fast 1
* EN from the VDDL domain, so it collapses with VDDL
xen_fast en_fast en_logic vddl_fast 0 sg13g2_buf_1
rn_on_fast n_on_loss_source n_on_fast 50
rp_on_fast p_on_loss_source p_on_fast 50
vinductor_fast vin_fast inductor_fast_in 0
linductor_fast inductor_fast_in inductor_fast_mid 2.2u
rinductor_fast inductor_fast_mid lx_fast 1.38
cout_fast vout_fast 0 1u
rload_fast vout_fast 0 150
bhold_fast 0 vout_fast i=(3.0*loss_on - v(vout_fast))*loss_hold(time)
rref_fast vref_supply vref_fast 1k
xfast vin_fast lx_fast vout_fast vddl_fast en_fast vref_fast n_on_fast p_on_fast gate_n_fast stage

* fall in 1 us
vin_slow_source vin_slow_supply 0 {vdd*loss_on}
rin_slow_source vin_slow_supply vin_slow 20m
cin_slow vin_slow 0 4.7u
vlogic_slow_source vddl_slow_supply 0 pwl(0 {vlogic*loss_on} {loss_start} {vlogic*loss_on} {loss_start + 1u} 0)
rlogic_slow_source vddl_slow_supply vddl_slow 1
xen_slow en_slow en_logic vddl_slow 0 sg13g2_buf_1
rn_on_slow n_on_loss_source n_on_slow 50
rp_on_slow p_on_loss_source p_on_slow 50
vinductor_slow vin_slow inductor_slow_in 0
linductor_slow inductor_slow_in inductor_slow_mid 2.2u
rinductor_slow inductor_slow_mid lx_slow 1.38
cout_slow vout_slow 0 1u
rload_slow vout_slow 0 150
bhold_slow 0 vout_slow i=(3.0*loss_on - v(vout_slow))*loss_hold(time)
rref_slow vref_supply vref_slow 1k
xslow vin_slow lx_slow vout_slow vddl_slow en_slow vref_slow n_on_slow p_on_slow gate_n_slow stage

* Switch nodes and gates seeded as in the driver bench. The operating point still fails at the
* slow corners with both outputs held, and ngspice then finds it by a transient from zero. That
* lands in the same state, because EN is low at the start and holds both shifters' latches clear.
.nodeset v(vout_fast)=3.0 v(vout_slow)=3.0 v(lx_fast)={vdd} v(lx_slow)={vdd}
.nodeset v(gate_n_fast)=0 v(gate_n_slow)=0 v(xfast.gate_p)=3.0 v(xslow.gate_p)=3.0

.control
save v(gate_n) i(vinductor) i(vload)
save v(vddl_fast) v(vddl_slow) i(vinductor_fast) i(vinductor_slow)

* VDDL loss first, in steps of at most 0.25 ns, because with longer steps the time step
* stalls where the shutdown edge turns MP off (0.5 ns failed at ss_cold)
tran 0.25n 2u 0 0.25n
* from VDDL 0.5% below its level
meas tran vlogic_level find v(vddl_fast) at=100n
let fall_level = 0.995*vlogic_level
meas tran fast_from when v(vddl_fast)=$&fall_level fall=1
meas tran slow_from when v(vddl_slow)=$&fall_level fall=1
meas tran fast_start find i(vinductor_fast) at=$&fast_from
meas tran slow_start find i(vinductor_slow) at=$&slow_from
meas tran fast_low min i(vinductor_fast) from=$&fast_from to=2u
meas tran slow_low min i(vinductor_slow) from=$&slow_from to=2u
let vddl_loss_fast_start_ma = fast_start*1e3
let vddl_loss_slow_start_ma = slow_start*1e3
let vddl_loss_fast_ma = fast_low*1e3
let vddl_loss_slow_ma = slow_low*1e3
print vddl_loss_fast_start_ma vddl_loss_slow_start_ma vddl_loss_fast_ma vddl_loss_slow_ma

* VIN first, with the VDDL loss cases off
alterparam loss_on = 0
reset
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
