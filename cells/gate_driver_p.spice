* MP gate driver on VOUT with break-before-make from MN's gate
.subckt gate_driver_p in gate gate_n vout vss

* MN replica, so the threshold tracks MN's own Vth
xn_replica mn_off gate_n vss vss sg13_hv_nmos w=1u l=0.6u
* weak load, draws current only while MN conducts
xp_replica_load mn_off vss vout vout sg13_hv_pmos w=0.3u l=2.2u

* in and MN off
xp_nand_in start_low in vout vout sg13_hv_pmos w=2u l=0.4u
xp_nand_allow start_low mn_off vout vout sg13_hv_pmos w=2u l=0.4u
xn_nand_in start_low in nand_mid vss sg13_hv_nmos w=2u l=0.45u
xn_nand_allow nand_mid mn_off vss vss sg13_hv_nmos w=2u l=0.45u

* taper of about four
xp_stage1 stage1 start_low vout vout sg13_hv_pmos w=8u l=0.4u ng=2
xn_stage1 stage1 start_low vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xp_stage2 stage2 stage1 vout vout sg13_hv_pmos w=30u l=0.4u ng=6
xn_stage2 stage2 stage1 vss vss sg13_hv_nmos w=15u l=0.45u ng=3
xp_stage3 stage3 stage2 vout vout sg13_hv_pmos w=100u l=0.4u ng=20
xn_stage3 stage3 stage2 vss vss sg13_hv_nmos w=50u l=0.45u ng=10
* MP gate is about 20 pF
xp_stage4 gate stage3 vout vout sg13_hv_pmos w=300u l=0.4u ng=60
xn_stage4 gate stage3 vss vss sg13_hv_nmos w=150u l=0.45u ng=30
.ends gate_driver_p
