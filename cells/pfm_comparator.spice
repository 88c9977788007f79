* PFM comparator, selected divider tap against VREF, with hysteresis
.subckt pfm_comparator fb fb_skip fb_start fb_sync vref tap_1 tap_0 above ibias vin vddl vss

* tap select inverted on the logic rail
xtap_1_p tap_1_low tap_1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xtap_1_n tap_1_low tap_1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xtap_0_p tap_0_low tap_0 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xtap_0_n tap_0_low tap_0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* tap select up to VIN, latches with no static current
* pull-downs wide because their gates see only 1.08 V at ss_cold
xshift_1_set select_1_low tap_1 vss vss sg13_hv_nmos w=2u l=0.45u
xshift_1_reset select_1 tap_1_low vss vss sg13_hv_nmos w=2u l=0.45u
xshift_1_p_set select_1 select_1_low vin vin sg13_hv_pmos w=0.3u l=0.6u
xshift_1_p_reset select_1_low select_1 vin vin sg13_hv_pmos w=0.3u l=0.6u
xshift_0_set select_0_low tap_0 vss vss sg13_hv_nmos w=2u l=0.45u
xshift_0_reset select_0 tap_0_low vss vss sg13_hv_nmos w=2u l=0.45u
xshift_0_p_set select_0 select_0_low vin vin sg13_hv_pmos w=0.3u l=0.6u
xshift_0_p_reset select_0_low select_0 vin vin sg13_hv_pmos w=0.3u l=0.6u

* decoder on VIN, a NAND and an inverter a tap
xdecode_fb_p_a fb_on_low select_1_low vin vin sg13_hv_pmos w=0.5u l=0.4u
xdecode_fb_p_b fb_on_low select_0_low vin vin sg13_hv_pmos w=0.5u l=0.4u
xdecode_fb_n_a fb_on_low select_1_low fb_nand vss sg13_hv_nmos w=0.6u l=0.45u
xdecode_fb_n_b fb_nand select_0_low vss vss sg13_hv_nmos w=0.6u l=0.45u
xdecode_fb_invert_p fb_on fb_on_low vin vin sg13_hv_pmos w=0.5u l=0.4u
xdecode_fb_invert_n fb_on fb_on_low vss vss sg13_hv_nmos w=0.3u l=0.45u
xdecode_skip_p_a skip_on_low select_1_low vin vin sg13_hv_pmos w=0.5u l=0.4u
xdecode_skip_p_b skip_on_low select_0 vin vin sg13_hv_pmos w=0.5u l=0.4u
xdecode_skip_n_a skip_on_low select_1_low skip_nand vss sg13_hv_nmos w=0.6u l=0.45u
xdecode_skip_n_b skip_nand select_0 vss vss sg13_hv_nmos w=0.6u l=0.45u
xdecode_skip_invert_p skip_on skip_on_low vin vin sg13_hv_pmos w=0.5u l=0.4u
xdecode_skip_invert_n skip_on skip_on_low vss vss sg13_hv_nmos w=0.3u l=0.45u
xdecode_start_p_a start_on_low select_1 vin vin sg13_hv_pmos w=0.5u l=0.4u
xdecode_start_p_b start_on_low select_0_low vin vin sg13_hv_pmos w=0.5u l=0.4u
xdecode_start_n_a start_on_low select_1 start_nand vss sg13_hv_nmos w=0.6u l=0.45u
xdecode_start_n_b start_nand select_0_low vss vss sg13_hv_nmos w=0.6u l=0.45u
xdecode_start_invert_p start_on start_on_low vin vin sg13_hv_pmos w=0.5u l=0.4u
xdecode_start_invert_n start_on start_on_low vss vss sg13_hv_nmos w=0.3u l=0.45u
xdecode_sync_p_a sync_on_low select_1 vin vin sg13_hv_pmos w=0.5u l=0.4u
xdecode_sync_p_b sync_on_low select_0 vin vin sg13_hv_pmos w=0.5u l=0.4u
xdecode_sync_n_a sync_on_low select_1 sync_nand vss sg13_hv_nmos w=0.6u l=0.45u
xdecode_sync_n_b sync_nand select_0 vss vss sg13_hv_nmos w=0.6u l=0.45u
xdecode_sync_invert_p sync_on sync_on_low vin vin sg13_hv_pmos w=0.5u l=0.4u
xdecode_sync_invert_n sync_on sync_on_low vss vss sg13_hv_nmos w=0.3u l=0.45u

* Mux of small transmission gates, to keep charge injection into the 1.3 Mohm taps low.
* The PMOS carries the signal at every corner; the NMOS cancels part of the PMOS injection.
xpass_fb_p tap fb_on_low fb vin sg13_hv_pmos w=0.3u l=0.4u
xpass_fb_n tap fb_on fb vss sg13_hv_nmos w=0.3u l=0.45u
xpass_skip_p tap skip_on_low fb_skip vin sg13_hv_pmos w=0.3u l=0.4u
xpass_skip_n tap skip_on fb_skip vss sg13_hv_nmos w=0.3u l=0.45u
xpass_start_p tap start_on_low fb_start vin sg13_hv_pmos w=0.3u l=0.4u
xpass_start_n tap start_on fb_start vss sg13_hv_nmos w=0.3u l=0.45u
xpass_sync_p tap sync_on_low fb_sync vin sg13_hv_pmos w=0.3u l=0.4u
xpass_sync_n tap sync_on fb_sync vss sg13_hv_nmos w=0.3u l=0.45u

* bias, 1 uA in
xbias_diode ibias ibias vss vss sg13_hv_nmos w=2u l=2u ng=2
* tail 3 uA, wide for a low saturation voltage under the 1.2 V inputs
xtail tail ibias vss vss sg13_hv_nmos w=6u l=2u ng=6

* NMOS input pair at 1.2 V, 16 um2 each for 2.5 mV of pair offset at one sigma
* A larger pair slows the falling edge past 400 ns at ff_hot.
xinput_ref mirror vref tail vss sg13_hv_nmos w=8u l=2u ng=2
xinput_tap first tap tail vss sg13_hv_nmos w=8u l=2u ng=2

* Mirror load 0.2% short on the output side, with a long device of 1.5% switched in
* while the output is low, for about 0.9 mV of static hysteresis at fb centred near zero.
* loads 24 um2 each for matching
xload_ref mirror mirror vin vin sg13_hv_pmos w=12u l=2u ng=6
xload_tap first mirror vin vin sg13_hv_pmos w=11.98u l=2u ng=6
xhysteresis hysteresis_drain mirror vin vin sg13_hv_pmos w=1u l=11u
xhysteresis_switch first output_high hysteresis_drain vin sg13_hv_pmos w=0.3u l=0.4u

* second stage at the load's current density, so the pair balances at its trip
xsecond_p output_high first vin vin sg13_hv_pmos w=6u l=1u ng=3
xsecond_n output_high ibias vss vss sg13_hv_nmos w=2u l=2u ng=2

* down to the logic rail
xlogic_p above_low output_high vddl vddl sg13_hv_pmos w=1u l=0.4u
xlogic_n above_low output_high vss vss sg13_hv_nmos w=0.6u l=0.45u

* output inverter
xout_p above above_low vddl vddl sg13_lv_pmos w=1u l=0.13u
xout_n above above_low vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends pfm_comparator
