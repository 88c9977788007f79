* MN gate driver on VIN with break-before-make from MP's gate
.subckt gate_driver_n in gate gate_p vin vout vss

* MP replica, so the threshold tracks MP's own Vth
xp_replica mp_on gate_p vout vout sg13_hv_pmos w=1u l=0.5u
* weak load, draws current only while MP conducts
xn_replica_load mp_on vin vss vss sg13_hv_nmos w=0.3u l=2u
xp_allow allow mp_on vin vin sg13_hv_pmos w=1u l=0.4u
xn_allow allow mp_on vss vss sg13_hv_nmos w=0.6u l=0.45u

* in and allow
xp_nand_in start_low in vin vin sg13_hv_pmos w=2u l=0.4u
xp_nand_allow start_low allow vin vin sg13_hv_pmos w=2u l=0.4u
xn_nand_in start_low in nand_mid vss sg13_hv_nmos w=2u l=0.45u
xn_nand_allow nand_mid allow vss vss sg13_hv_nmos w=2u l=0.45u

* taper of about five
xp_stage1 stage1 start_low vin vin sg13_hv_pmos w=10u l=0.4u ng=2
xn_stage1 stage1 start_low vss vss sg13_hv_nmos w=5u l=0.45u ng=1
xp_stage2 stage2 stage1 vin vin sg13_hv_pmos w=50u l=0.4u ng=10
xn_stage2 stage2 stage1 vss vss sg13_hv_nmos w=25u l=0.45u ng=5
* MN gate is about 30 pF, to be charged from 1.62 V in under 3 ns
xp_stage3 gate stage2 vin vin sg13_hv_pmos w=300u l=0.4u ng=60
* fast turn-off, since the LX capacitor in power_pmos sets the LX slew
xn_stage3 gate stage2 vss vss sg13_hv_nmos w=150u l=0.45u ng=30
.ends gate_driver_n
