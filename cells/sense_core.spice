* Sense FET with matched slice of MN, drain equaliser and park switches
.subckt sense_core lx gate isense enable ibias vin vddl vss sense_source

* matched slice of MN with the sense fingers spread through it
* slice fingers are MN's 2 um x 0.6 um unit, 64 in all
xslice1 lx gate vss vss sg13_hv_nmos w=26u l=0.6u ng=13
* One sense finger per instance so that each draws its own mismatch. Their source is
* a port of its own, which the level above joins to vss, so that LVS sees any join
* of the two inside the core as a short.
xsense1 sense_drain gate sense_source vss sg13_hv_nmos w=2u l=0.6u ng=1
xslice2 lx gate vss vss sg13_hv_nmos w=26u l=0.6u ng=13
xsense2 sense_drain gate sense_source vss sg13_hv_nmos w=2u l=0.6u ng=1
xslice3 lx gate vss vss sg13_hv_nmos w=24u l=0.6u ng=12
xsense3 sense_drain gate sense_source vss sg13_hv_nmos w=2u l=0.6u ng=1
xslice4 lx gate vss vss sg13_hv_nmos w=26u l=0.6u ng=13
xsense4 sense_drain gate sense_source vss sg13_hv_nmos w=2u l=0.6u ng=1
xslice5 lx gate vss vss sg13_hv_nmos w=26u l=0.6u ng=13

* cascode pass device, 133 uA at 100 mA with little gate drive
xcascode isense drive sense_drain vss sg13_hv_nmos w=20u l=0.45u ng=4

* enable inverter on the logic rail
xenable_n enable_off enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xenable_p enable_off enable vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1

* enable level shifter to VIN, no static current
xshift_a disable_vin enable vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xshift_b enable_vin enable_off vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xshift_pa disable_vin enable_vin vin vin sg13_hv_pmos w=0.5u l=0.8u ng=1
xshift_pb enable_vin disable_vin vin vin sg13_hv_pmos w=0.5u l=0.8u ng=1

* gate inverter for the park switches, a few ns is enough
xinvert_p gate_off gate vin vin sg13_hv_pmos w=2u l=0.4u ng=1
xinvert_n gate_off gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* LX sample switch, rated length because LX reaches 4 V while it is off
xsample lx gate lx_sample vss sg13_hv_nmos w=2u l=0.6u ng=1
* The LX sample is parked a few tens of mV above ground (1 uA into 40 kohm)
* while the sense drain is parked through a switch. The loop then keeps a
* standing current in the cascode between pulses, which holds its gate near
* the on level whatever the sign of the offset.
xpark_lx lx_sample gate_off park_level vss sg13_hv_nmos w=1u l=0.45u ng=1
xpark_drain sense_drain gate_off vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xpark_source park_level bias_p vin vin sg13_hv_pmos w=1u l=1u ng=1
xpark_resistor park_level vss vss rhigh w=0.5e-6 l=14.7e-6 b=0

* bias, 1 uA in, shunted off when disabled
* Bias lines are short and their references strong, because every line starts
* from a rail when enable rises and must settle well inside one tick.
xbias_diode ibias ibias vss vss sg13_hv_nmos w=2u l=2u ng=1
xbias_off ibias enable_off vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xbias_sink bias_p ibias vss vss sg13_hv_nmos w=8u l=2u ng=4
xbias_p bias_p bias_p vin vin sg13_hv_pmos w=4u l=1u ng=2
* held at VIN when disabled
xbias_hold bias_p enable_vin vin vin sg13_hv_pmos w=1u l=0.4u ng=1
xtail tail bias_p vin vin sg13_hv_pmos w=48u l=1u ng=24
xcascode_bias_source cascode_bias bias_p vin vin sg13_hv_pmos w=1u l=1u ng=1
* long and narrow so the folding nodes sit near 0.4 V
xcascode_bias cascode_bias cascode_bias vss vss sg13_hv_nmos w=1u l=16u ng=1
xsink_bias_source sink_bias bias_p vin vin sg13_hv_pmos w=16u l=1u ng=8
xsink_bias sink_bias sink_bias vss vss sg13_hv_nmos w=8u l=8u ng=2

* Folded cascode, because LX sits near ground and the cascode gate near 1 V,
* which a plain PMOS pair with a mirror load cannot span at 1.62 V.
* input pair, 200 um2 each for about 1 mV offset at 3 sigma
xinput_lx fold_lx lx_sample tail tail sg13_hv_pmos w=100u l=2u ng=10
xinput_drain fold_drain sense_drain tail tail sg13_hv_pmos w=100u l=2u ng=10
* Sinks are long and narrow, because in strong inversion their offset at the
* input falls with length and not with area, and a small gate keeps their
* bias line fast after enable. Short loads keep the mirror pole well above
* the loop's 50 MHz crossover.
xsink_lx fold_lx sink_bias vss vss sg13_hv_nmos w=16u l=8u ng=4
xsink_drain fold_drain sink_bias vss vss sg13_hv_nmos w=16u l=8u ng=4
xfold_lx mirror cascode_bias fold_lx vss sg13_hv_nmos w=16u l=0.5u ng=4
xfold_drain drive cascode_bias fold_drain vss sg13_hv_nmos w=16u l=0.5u ng=4
xload_diode mirror mirror vin vin sg13_hv_pmos w=4u l=1u ng=1
xload_out drive mirror vin vin sg13_hv_pmos w=4u l=1u ng=1

* cascode gate held low when disabled, so MN pulses draw no sense current
xdrive_off drive disable_vin vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* The output is tied to VIN when disabled, because the off mirror diode
* otherwise leaves it floating and the cold operating point can fail.
xisense_hold isense enable_vin vin vin sg13_hv_pmos w=1u l=0.4u ng=1

* dominant pole on the cascode gate
xcompensation drive vss cap_cmim w=9.8e-6 l=9.8e-6

.ends sense_core
