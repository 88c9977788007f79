* Level shifter from VDDL to VIN for the MN drive
.subckt level_shifter_n in enable out vin vddl vss

* enable gate on VDDL
xp_nand_in in_low in vddl vddl sg13_lv_pmos w=1u l=0.13u
xp_nand_enable in_low enable vddl vddl sg13_lv_pmos w=1u l=0.13u
xn_nand_in in_low in nand_mid vss sg13_lv_nmos w=1u l=0.13u
xn_nand_enable nand_mid enable vss vss sg13_lv_nmos w=1u l=0.13u
xp_in_high in_high in_low vddl vddl sg13_lv_pmos w=2u l=0.13u
xn_in_high in_high in_low vss vss sg13_lv_nmos w=1u l=0.13u

* latch, pull-downs wide because their gates see only 1.08 V at ss_cold
xn_set set_low in_high vss vss sg13_hv_nmos w=8u l=0.45u ng=4
xn_reset reset_low in_low vss vss sg13_hv_nmos w=8u l=0.45u ng=4
xp_set reset_low set_low vin vin sg13_hv_pmos w=0.6u l=0.6u
xp_reset set_low reset_low vin vin sg13_hv_pmos w=0.6u l=0.6u

* Hold the output low from EN in the VIN domain, because with VDDL at 0 V
* neither pull-down is driven and the latch could power up with MN on.
* It is long so that it only draws current while MN is on and VIN exceeds EN by a threshold.
xp_disable set_low enable vin vin sg13_hv_pmos w=0.3u l=4u

* output inverter
xp_out out set_low vin vin sg13_hv_pmos w=4u l=0.4u
xn_out out set_low vss vss sg13_hv_nmos w=2u l=0.45u
.ends level_shifter_n
