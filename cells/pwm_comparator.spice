* Two-stage PWM comparator, PMOS input, output on the logic rail
.subckt pwm_comparator comp vsense enable trip ibias vin vddl vss

* enable inverter
xenable_n enable_off enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xenable_p enable_off enable vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1

* bias, 1 uA in, shunted off when disabled
xbias_diode ibias ibias vss vss sg13_hv_nmos w=2u l=2u ng=1
xbias_off ibias enable_off vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xbias_sink bias_p ibias vss vss sg13_hv_nmos w=8u l=2u ng=4
xbias_p bias_p bias_p vin vin sg13_hv_pmos w=4u l=1u ng=2
xtail tail bias_p vin vin sg13_hv_pmos w=20u l=1u ng=10

* Input stage with diode loads, so no node but the output swings far and
* the delay stays short after the input has sat 50 mV on the other side.
* bulk on the tail for headroom at 0.65 V and 1.62 V
xinput_sense sense_side vsense tail tail sg13_hv_pmos w=10u l=1u ng=2
xinput_comp comp_side comp tail tail sg13_hv_pmos w=10u l=1u ng=2
xdiode_sense sense_side sense_side vss vss sg13_hv_nmos w=2u l=1u ng=1
xdiode_comp comp_side comp_side vss vss sg13_hv_nmos w=2u l=1u ng=1

* second stage, push-pull current output on the logic rail
xcopy_sense fold sense_side vss vss sg13_hv_nmos w=2u l=1u ng=1
xfold fold fold vddl vddl sg13_hv_pmos w=4u l=0.5u ng=1
xpull_up out2 fold vddl vddl sg13_hv_pmos w=4u l=0.5u ng=1
xpull_down out2 comp_side vss vss sg13_hv_nmos w=2u l=1u ng=1

* disabled: output stage parked so trip stays low
xpark out2 enable vddl vddl sg13_hv_pmos w=1u l=0.4u ng=1

* output inverter
xout_n trip out2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xout_p trip out2 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1

.ends pwm_comparator
