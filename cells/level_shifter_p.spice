* Level shifter from VDDL to VOUT for the MP drive
.subckt level_shifter_p in shutdown out vout vddl vss

* input inverter on VDDL
xp_in_low in_low in vddl vddl sg13_lv_pmos w=2u l=0.13u
xn_in_low in_low in vss vss sg13_lv_nmos w=1u l=0.13u

* latch, pull-downs at 1.08 V must beat cross-coupled loads at up to 3.3 V
xn_set set_low in vss vss sg13_hv_nmos w=8u l=0.45u ng=4
xn_reset reset_low in_low vss vss sg13_hv_nmos w=8u l=0.45u ng=4
xp_set reset_low set_low vout vout sg13_hv_pmos w=0.4u l=1u
xp_reset set_low reset_low vout vout sg13_hv_pmos w=0.4u l=1u

* Clear the latch from the VIN-domain shutdown, because with VDDL lost neither pull-down
* is driven and the latch would hold MP on. Its gate sees VIN, so it beats xp_set easily.
xn_clear reset_low shutdown vss vss sg13_hv_nmos w=1u l=0.45u

* output inverter
xp_out out set_low vout vout sg13_hv_pmos w=3u l=0.4u
xn_out out set_low vss vss sg13_hv_nmos w=1.5u l=0.45u
.ends level_shifter_p
