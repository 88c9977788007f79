* Power stage with drivers and level shifters at 2 MHz

.include ../cells/power_nmos.spice
.include ../cells/power_pmos.spice
.include ../cells/level_shifter_n.spice
.include ../cells/level_shifter_p.spice
.include ../cells/gate_driver_n.spice
.include ../cells/gate_driver_p.spice

* MN on time scaled for the same 115 mA peak at every supply, MP until near zero
.param ton = {140n*1.8/vdd}
.param toff = {0.9*ton*vdd/(vout_hold-vdd)}
.param edge = 1n
.param vout_hold = 3.0
.param first = 100n
.param second = 600n
.param third = {second+ton+toff}
* a synchronous cycle at the 250 mA current limit
.param fourth = 3u
.param ton_limit = {365n*1.8/vdd}
.param toff_limit = {0.9*ton_limit*vdd/(vout_hold-vdd)}

* supplies
vin_source vin_supply 0 {vdd}
rin_source vin_supply vin 20m
cin vin 0 4.7u
* The drivers have supplies of their own, so that their idle current is read apart from the inductor's.
vdriver_source vdriver_supply 0 {vdd}
rdriver_source vdriver_supply vin_drive 0.5
vout_source vout_supply 0 {vout_hold}
rout_source vout_supply vout 5m
cout vout 0 1u
vdriver_p_source vdriver_p_supply 0 {vout_hold}
rdriver_p_source vdriver_p_supply vout_drive 0.5
vlogic_source vddl_supply 0 {vlogic}
rlogic_source vddl_supply vddl 1
ven_source en_source 0 {vlogic}
ren_source en_source en 50

* inductor
vinductor vin inductor_in 0
linductor inductor_in inductor_mid 2.2u
rinductor inductor_mid lx 1.38

* controller outputs; the third cycle starts as MP is released, to test break-before-make
vn_on n_on_source 0 pwl(0 0 {first} 0 {first+edge} {vlogic} {first+ton} {vlogic} {first+ton+edge} 0
+ {second} 0 {second+edge} {vlogic} {second+ton} {vlogic} {second+ton+edge} 0
+ {third} 0 {third+edge} {vlogic} {third+ton} {vlogic} {third+ton+edge} 0
+ {fourth} 0 {fourth+edge} {vlogic} {fourth+ton_limit} {vlogic} {fourth+ton_limit+edge} 0)
vp_on p_on_source 0 pwl(0 0 {first+ton} 0 {first+ton+edge} {vlogic} {first+ton+toff} {vlogic} {first+ton+toff+edge} 0
+ {second+ton} 0 {second+ton+edge} {vlogic} {third} {vlogic} {third+edge} 0
+ {third+ton} 0 {third+ton+edge} {vlogic} {third+ton+toff} {vlogic} {third+ton+toff+edge} 0
+ {fourth+ton_limit} 0 {fourth+ton_limit+edge} {vlogic} {fourth+ton_limit+toff_limit} {vlogic}
+ {fourth+ton_limit+toff_limit+edge} 0)
rn_on n_on_source n_on_logic 50
rp_on p_on_source p_on_logic 50
xbuffer_n n_on n_on_logic vddl 0 sg13g2_buf_2
xbuffer_p p_on p_on_logic vddl 0 sg13g2_buf_2

* MN path
xshifter_n n_on en n_on_high vin_drive vddl 0 level_shifter_n
xdriver_n n_on_high gate_n gate_p vin_drive vout_drive 0 gate_driver_n
xmn lx gate_n 0 power_nmos
* matched slice of MN in sense_core, until that cell lands here
xslice lx gate_n 0 0 sg13_hv_nmos w=128u l=0.6u ng=64
cwire_n gate_n 0 0.5p

* MP path
xshifter_p p_on 0 p_on_high vout_drive vddl 0 level_shifter_p
xdriver_p p_on_high gate_p gate_n vout_drive 0 gate_driver_p
xmp lx gate_p vout power_pmos
cwire_p gate_p 0 0.5p

* The operating point failed at ss_cold without a hint, so the switch node and gates are seeded.
.nodeset v(vin)={vdd} v(lx)={vdd} v(vout)={vout_hold} v(gate_n)=0 v(gate_p)={vout_hold}

.control
save v(vin_drive) v(vddl) v(vout_drive) v(lx) v(vout) v(gate_n) v(gate_p) v(n_on) v(p_on) v(n_on_high) v(p_on_high) i(vinductor) i(vdriver_source) i(vdriver_p_source)
* 100 ps steps at most, which move the edge figures by under 30 ps against 20 ps steps
tran 100p 3.6u

* bench levels, since .param values are not vectors here
meas tran vin_level find v(vin_drive) at=50n
meas tran vlogic_level find v(vddl) at=50n
meas tran vout_level find v(vout_drive) at=50n
let vth_n = 0.7
let vth_p = 0.65

* edges of the second cycle
meas tran gn_r10 when v(gate_n)=0.1*vin_level rise=2
meas tran gn_r90 when v(gate_n)=0.9*vin_level rise=2
meas tran gn_f90 when v(gate_n)=0.9*vin_level fall=2
meas tran gn_f10 when v(gate_n)=0.1*vin_level fall=2
meas tran gp_f90 when v(gate_p)=0.9*vout_level fall=2
meas tran gp_f10 when v(gate_p)=0.1*vout_level fall=2
meas tran gp_r10 when v(gate_p)=0.1*vout_level rise=2
meas tran gp_r90 when v(gate_p)=0.9*vout_level rise=2
let gate_n_rise_ns = (gn_r90-gn_r10)*1e9
let gate_n_fall_ns = (gn_f10-gn_f90)*1e9
let gate_p_rise_ns = (gp_r90-gp_r10)*1e9
let gate_p_fall_ns = (gp_f10-gp_f90)*1e9

* dead times at the switches' thresholds
meas tran mn_stop when v(gate_n)=vth_n fall=2
meas tran mp_start when v(gate_p)=vout_level-vth_p fall=2
meas tran mp_stop when v(gate_p)=vout_level-vth_p rise=2
meas tran mn_start when v(gate_n)=vth_n rise=3
let dead_off_ns = (mp_start-mn_stop)*1e9
let dead_on_ns = (mn_start-mp_stop)*1e9

* shifter delays, the slower edge
meas tran lsn_in_r when v(n_on)=vlogic_level/2 rise=2
meas tran lsn_out_r when v(n_on_high)=vin_level/2 rise=2
meas tran lsn_in_f when v(n_on)=vlogic_level/2 fall=2
meas tran lsn_out_f when v(n_on_high)=vin_level/2 fall=2
meas tran lsp_in_r when v(p_on)=vlogic_level/2 rise=2
meas tran lsp_out_r when v(p_on_high)=vout_level/2 rise=2
meas tran lsp_in_f when v(p_on)=vlogic_level/2 fall=2
meas tran lsp_out_f when v(p_on_high)=vout_level/2 fall=2
let ls_n_delay_ns = max(lsn_out_r-lsn_in_r, lsn_out_f-lsn_in_f)*1e9
let ls_p_delay_ns = max(lsp_out_r-lsp_in_r, lsp_out_f-lsp_in_f)*1e9

* on resistance at 100 mA in the second cycle
meas tran t_n100 when i(vinductor)=0.1 rise=2
meas tran t_p100 when i(vinductor)=0.1 fall=2
meas tran lx_n100 find v(lx) at=t_n100
meas tran lx_p100 find v(lx) at=t_p100
meas tran vout_p100 find v(vout) at=t_p100
let ron_n_ohm = lx_n100/0.1
let ron_p_ohm = (lx_p100-vout_p100)/0.1

* LX peak over every cycle, the last at the current limit
meas tran lx_max max v(lx)
meas tran limit_peak max i(vinductor) from=3u to=3.6u
let lx_peak_v = lx_max
let limit_peak_ma = limit_peak*1e3

* drive energy of one cycle, both edges of both switches
let window_end = gp_r90 + 0.2e-9
meas tran drive_vin integ i(vdriver_source) from=590n to=$&window_end
meas tran drive_vout integ i(vdriver_p_source) from=590n to=$&window_end
let drive_mw = abs(drive_vin*vin_level + drive_vout*vout_level)*2e6*1e3

* idle, both switches off
* LX still rings on the inductor and its capacitance, and its edges couple into both
* drivers. The window runs between two rising crossings of VIN, seven periods apart,
* so that the coupled charge cancels and only the static current is left.
meas tran idle_from when v(lx)=vin_level rise=1 td=1.8u
meas tran idle_to when v(lx)=vin_level rise=8 td=1.8u
meas tran idle_vin avg i(vdriver_source) from=$&idle_from to=$&idle_to
meas tran idle_vout avg i(vdriver_p_source) from=$&idle_from to=$&idle_to
let idle_ua = abs(idle_vin)*1e6
let idle_vout_ua = abs(idle_vout)*1e6

print gate_n_rise_ns gate_n_fall_ns gate_p_rise_ns gate_p_fall_ns
print dead_on_ns dead_off_ns ls_n_delay_ns ls_p_delay_ns
print ron_n_ohm ron_p_ohm lx_peak_v limit_peak_ma drive_mw idle_ua idle_vout_ua
.endc
.end
