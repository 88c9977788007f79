* Slope compensation ramp and vsense offset current
.subckt ramp ramp_reset enable out ibias vin vddl vss

* enable and reset inverters on the logic rail
xenable_n enable_off enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xenable_p enable_off enable vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xreset_n reset_low ramp_reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset_p reset_low ramp_reset vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1

* reset level shifter to VIN, no static current
xshift_a reset_off ramp_reset vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xshift_b reset reset_low vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xshift_pa reset_off reset vin vin sg13_hv_pmos w=0.5u l=0.8u ng=1
xshift_pb reset reset_off vin vin sg13_hv_pmos w=0.5u l=0.8u ng=1

* bias, 1 uA in, shunted off when disabled
xbias_diode ibias ibias vss vss sg13_hv_nmos w=2u l=2u ng=1
xbias_off ibias enable_off vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xbias_sink bias_p ibias vss vss sg13_hv_nmos w=8u l=2u ng=4
xbias_p bias_p bias_p vin vin sg13_hv_pmos w=4u l=2u ng=4

* vsense offset, 0.25 V in the mirror's lower resistor
xoffset out bias_p vin vin sg13_hv_pmos w=40u l=2u ng=40

* ramp capacitor charge, 1 uA
xcharge ramp_cap bias_p vin vin sg13_hv_pmos w=1u l=2u ng=1
xcap ramp_cap vss cap_cmim w=35e-6 l=35e-6

* Reset returns the capacitor to a replica gate voltage, not to ground,
* so the transconductor starts each cycle just conducting and the ramp has no dead zone.
xstart_source start bias_p vin vin sg13_hv_pmos w=1u l=2u ng=1
xstart start start vss vss sg13_hv_nmos w=4u l=2u ng=1
xreset ramp_cap reset start vss sg13_hv_nmos w=2u l=0.45u ng=1

* degenerated transconductor, about 5 uA after 500 ns
xslope slope_p ramp_cap slope_source vss sg13_hv_nmos w=4u l=2u ng=1
xslope_r slope_source vss vss rhigh w=0.5e-6 l=18e-6 b=0
xslope_diode slope_p slope_p vin vin sg13_hv_pmos w=4u l=2u ng=1
xslope_out out slope_p vin vin sg13_hv_pmos w=4u l=2u ng=1

.ends ramp
