* Error amplifier, recycling folded cascode with clamps and preset
.subckt error_amp fb vref comp cap preset low_clamp ibias vin vddl vss
* the preset input is shifted to VIN inside, low_clamp leaves on vddl

* bias from the 1 uA input
xbias_diode ibias ibias vss vss sg13_hv_nmos w=1u l=4u
xbias_p pbias ibias vss vss sg13_hv_nmos w=1u l=4u
xpbias pbias pbias vin vin sg13_hv_pmos w=2u l=4u
* cascode gates, narrow devices for about 0.2 V of drain headroom
xncas_source ncas pbias vin vin sg13_hv_pmos w=1u l=4u
xncas ncas ncas vss vss sg13_hv_nmos w=0.45u l=4u
xpcas_sink pcas ibias vss vss sg13_hv_nmos w=0.5u l=4u
* a narrow PMOS diode needs more than VIN at -40 C, so the drop comes from a triode device above a matched diode
xpcas pcas pcas pcas_top vin sg13_hv_pmos w=2u l=2u
xpcas_drop pcas_top pcas vin vin sg13_hv_pmos w=0.5u l=4u

* input pair split in main and recycling halves, 4 uA tail
xtail tail ibias vss vss sg13_hv_nmos w=4u l=4u
xinput_fb fold_plus fb tail vss sg13_hv_nmos w=6u l=1u
xinput_fb_recycle recycle_plus fb tail vss sg13_hv_nmos w=6u l=1u
xinput_ref fold_minus vref tail vss sg13_hv_nmos w=6u l=1u
xinput_ref_recycle recycle_minus vref tail vss sg13_hv_nmos w=6u l=1u

* recycling mirrors, ratio 3 into the opposite fold
* Output current reaches 1.5 times the tail either way, while the idle supply stays at twice the tail.
xrecycle_plus recycle_plus recycle_plus vin vin sg13_hv_pmos w=4u l=2u
xrecycle_minus recycle_minus recycle_minus vin vin sg13_hv_pmos w=4u l=2u
xsource_minus fold_minus recycle_plus vin vin sg13_hv_pmos w=12u l=2u
xsource_plus fold_plus recycle_minus vin vin sg13_hv_pmos w=12u l=2u
* preset shuts the fold sources, so the amplifier leaves comp to the preset driver
xmute_plus recycle_plus preset_bar vin vin sg13_hv_pmos w=0.6u l=0.4u
xmute_minus recycle_minus preset_bar vin vin sg13_hv_pmos w=0.6u l=0.4u

* slew boost, 3 uA more either way once the input is more than about 25 mV off
* A recycling half below 70% of its idle current raises its flag, which sinks 1 uA from the opposite recycling diode for its mirror to triple.
xstarve_plus_copy starve_plus_diode recycle_plus vin vin sg13_hv_pmos w=1u l=2u
xstarve_plus_diode starve_plus_diode starve_plus_diode vss vss sg13_hv_nmos w=1u l=4u
xstarve_plus_mirror flag_plus starve_plus_diode vss vss sg13_hv_nmos w=1u l=4u
xstarve_plus_threshold flag_plus pbias threshold_plus vin sg13_hv_pmos w=0.7u l=8u
xstarve_minus_copy starve_minus_diode recycle_minus vin vin sg13_hv_pmos w=1u l=2u
xstarve_minus_diode starve_minus_diode starve_minus_diode vss vss sg13_hv_nmos w=1u l=4u
xstarve_minus_mirror flag_minus starve_minus_diode vss vss sg13_hv_nmos w=1u l=4u
xstarve_minus_threshold flag_minus pbias threshold_minus vin sg13_hv_pmos w=0.7u l=8u
* thresholds off during preset, while the mute starves both halves
xthreshold_plus_enable threshold_plus preset_vin vin vin sg13_hv_pmos w=1u l=0.4u
xthreshold_minus_enable threshold_minus preset_vin vin vin sg13_hv_pmos w=1u l=0.4u
xboost_source_switch recycle_minus flag_plus boost_source vss sg13_hv_nmos w=1u l=0.45u
xboost_source boost_source ibias vss vss sg13_hv_nmos w=1u l=4u
xboost_sink_switch recycle_plus flag_minus boost_sink vss sg13_hv_nmos w=1u l=0.45u
xboost_sink boost_sink ibias vss vss sg13_hv_nmos w=1u l=4u

* cascodes and output mirror, 2 uA idle
xcascode_minus mirror pcas fold_minus vin sg13_hv_pmos w=16u l=1u
xcascode_plus comp pcas fold_plus vin sg13_hv_pmos w=16u l=1u
xncascode_minus mirror ncas mirror_low vss sg13_hv_nmos w=4u l=1u
xncascode_plus comp ncas comp_low vss sg13_hv_nmos w=4u l=1u
xmirror_minus mirror_low mirror vss vss sg13_hv_nmos w=4u l=2u
xmirror_plus comp_low mirror vss vss sg13_hv_nmos w=4u l=2u

* reference levels from the bias current through rppd, 0.35 V, 0.45 V and 0.65 V
xlevel_source level_high pbias vin vin sg13_hv_pmos w=2u l=4u
xlevel_top level_high level_preset vss rppd w=0.5u l=95.8u b=3
xlevel_mid level_preset level_low vss rppd w=0.5u l=95.9u b=1
xlevel_bottom level_low vss vss rppd w=0.5u l=112u b=5

* lower clamp, PMOS pair against level_low
* Bulks go to the tail for headroom at VIN 1.62 V and -40 C.
xlow_tail low_tail pbias vin vin sg13_hv_pmos w=1u l=8u
xlow_comp low_mirror comp low_tail low_tail sg13_hv_pmos w=2u l=1u
xlow_level low_dummy level_low low_tail low_tail sg13_hv_pmos w=2u l=1u
* diode loads, the level side's only to match the drain voltages
xlow_dummy low_dummy low_dummy vss vss sg13_hv_nmos w=1u l=2u
xlow_diode low_mirror low_mirror vss vss sg13_hv_nmos w=1u l=2u
* Two sinks copy the comp half against one tail's worth from VIN, so low_detect falls once comp takes half the tail.
xlow_sink_1 low_detect low_mirror vss vss sg13_hv_nmos w=1u l=2u
xlow_sink_2 low_detect low_mirror vss vss sg13_hv_nmos w=1u l=2u
xlow_reference low_detect pbias vin vin sg13_hv_pmos w=1u l=8u
* low_detect rests at VIN above the clamp, so the pull-up leaks nothing into comp
* Miller capacitor across the inverting pull-up, because the detector and comp otherwise ring against the compensation at comp
xlow_compensate comp low_detect cap_cmim w=16u l=16u
* small, as low_detect swings to VSS and the amplifier sinks at most 7 uA
xlow_pull comp low_detect vin vin sg13_hv_pmos w=4u l=1u

* lower-clamp flag, a half copy of the pull-up against 50 nA
* The threshold sits at about 100 nA of clamp current, about a millivolt of fb, so that the
* flag falls within about a microsecond of the amplifier turning to source.
xflag_copy flag_sense low_detect vin vin sg13_hv_pmos w=2u l=1u
* The sink has its own 125 nA diode, because a long sink on ibias kicked the amplifier's bias
* each time the flag fell, and moved comp by 8 mV while it was held at the preset.
xflag_reference flag_bias pbias vin vin sg13_hv_pmos w=1u l=16u
xflag_diode flag_bias flag_bias vss vss sg13_hv_nmos w=1u l=2u
xflag_sink flag_sense flag_bias vss vss sg13_hv_nmos w=0.4u l=2u
* holds the sense node while the supplies start, when neither device conducts
xflag_hold flag_sense vss cap_cmim w=4u l=4u
xflag_invert_p flag_vin_bar flag_sense vin vin sg13_hv_pmos w=0.5u l=0.4u
xflag_invert_n flag_vin_bar flag_sense vss vss sg13_hv_nmos w=0.3u l=0.45u
* down to vddl through thick-oxide gates, which see VIN
xflag_shift_p flag_vddl flag_vin_bar vddl vddl sg13_hv_pmos w=1u l=0.4u
xflag_shift_n flag_vddl flag_vin_bar vss vss sg13_hv_nmos w=0.5u l=0.45u
xflag_buffer_p flag_vddl_bar flag_vddl vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xflag_buffer_n flag_vddl_bar flag_vddl vss vss sg13_lv_nmos w=0.3u l=0.13u
xflag_out_p low_clamp flag_vddl_bar vddl vddl sg13_lv_pmos w=1u l=0.13u
xflag_out_n low_clamp flag_vddl_bar vss vss sg13_lv_nmos w=0.5u l=0.13u

* upper clamp, PMOS pair against level_high, wide for tail headroom at VIN 1.62 V and -40 C
xhigh_tail high_tail pbias vin vin sg13_hv_pmos w=1u l=8u
xhigh_comp high_load comp high_tail high_tail sg13_hv_pmos w=8u l=1u
xhigh_level high_detect level_high high_tail high_tail sg13_hv_pmos w=8u l=1u
xhigh_load high_load high_load vss vss sg13_hv_nmos w=1u l=2u
xhigh_mirror high_detect high_load vss vss sg13_hv_nmos w=1u l=2u
* high_detect rests at VSS below the clamp, so the pull-down leaks nothing from comp
* Miller capacitor across the pull-down, sized with the lower clamp's for under 10% of swing back after a step
xhigh_compensate comp high_detect cap_cmim w=14u l=14u
xhigh_pull comp high_detect vss vss sg13_hv_nmos w=2u l=2u

* preset to VIN level
* long weak pull-up, because a 1.2 V preset leaves this PMOS only just off at VIN 1.98 V
xshift_p preset_bar preset vin vin sg13_hv_pmos w=0.3u l=10u
xshift_n preset_bar preset vss vss sg13_hv_nmos w=1u l=0.45u
xrestore_p preset_vin preset_bar vin vin sg13_hv_pmos w=0.6u l=0.4u
xrestore_n preset_vin preset_bar vss vss sg13_hv_nmos w=0.3u l=0.45u

* preset bias, switched in its own branch so that no series device costs the tail headroom
xpreset_sink preset_sink ibias vss vss sg13_hv_nmos w=1u l=4u
xpreset_enable preset_pbias preset_vin preset_sink vss sg13_hv_nmos w=1u l=0.45u
xpreset_pbias preset_pbias preset_pbias vin vin sg13_hv_pmos w=1u l=2u
xpreset_off preset_pbias preset_vin vin vin sg13_hv_pmos w=0.6u l=0.4u

* preset detector, PMOS pair at 0.45 V with a 2 uA tail
xpreset_tail preset_tail preset_pbias vin vin sg13_hv_pmos w=2u l=2u
xpreset_cap raise cap preset_tail preset_tail sg13_hv_pmos w=6u l=2u
xpreset_level lower level_preset preset_tail preset_tail sg13_hv_pmos w=6u l=2u
* Each half is compared with 1.05 uA, so both drives rest off within a few mV of 0.45 V.
xraise_sink raise ibias vss vss sg13_hv_nmos w=1.05u l=4u
xlower_sink lower ibias vss vss sg13_hv_nmos w=1.05u l=4u

* class AB drive into cap, each side off at rest
* Driving cap rather than comp keeps the bypass switch out of the loop, as its kilohms would delay the 110 pF.
* The drives are narrow, because a stronger drive carries cap past the level before its detector
* turns it off, and the swing back then takes over 500 ns. The push is the wider, as the rise from
* the lower clamp settles last at ss_cold.
xpull cap lower vss vss sg13_hv_nmos w=1.45u l=0.45u
xraise_drive raise_mirror raise vss vss sg13_hv_nmos w=2u l=0.45u
xraise_diode raise_mirror raise_mirror vin vin sg13_hv_pmos w=2u l=0.4u
xpush cap raise_mirror vin vin sg13_hv_pmos w=2u l=0.4u
* shorts the zero resistor so the integrating capacitor follows comp
xbypass comp preset_vin cap vss sg13_hv_nmos w=20u l=0.45u
.ends error_amp
