* Zero-current comparator, common-gate pair on LX against VOUT
.subckt zcd_comparator lx vout zero ibias vin vddl vss

* bias, 1 uA in
* Each sink drops 0.2 V on rppd in its source, which cuts its share of the offset by four.
xbias_diode ibias ibias bias_source vss sg13_hv_nmos w=2u l=4u ng=2
xbias_degenerate bias_source vss vss rppd w=0.5u l=19.2u b=19
* reference sink, 2 uA from VOUT in standby, 100 kohm
xsink_reference cascode ibias reference_source vss sg13_hv_nmos w=4u l=4u ng=4
xreference_degenerate reference_source vss vss rppd w=0.5u l=19.2u b=9

* VOUT side, a diode over a diode, so the cascode below holds the LX device at the same drain voltage
* reference 48 um2, as its threshold sets most of the offset
xreference gate gate vout vout sg13_hv_pmos w=48u l=1u ng=24
xreference_cascode cascode cascode gate vout sg13_hv_pmos w=4u l=1u ng=2
* hold both gates to VOUT while LX slews past them, ten times the LX device's gate
xgate_hold gate vout cap_cmim w=60u l=60u
xcascode_hold cascode vout cap_cmim w=15u l=15u

* LX side, ten times the reference, conducting only while LX is near or above VOUT
* bulk at VOUT, because an n-well on LX would be forward biased at -0.8 V
* Offset from a resistor in the LX leg and a 15% heavier sink, so the stage
* trips near 2 mA after its delay. The resistor's part is flat in temperature
* and the ratio's grows with it, which together hold the trip current across corners.
xoffset lx sense_source vss rppd w=4u l=3.3u
* sense device in 48 instances and its cascode in 4, each 10 um between ties
xsense_1 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_2 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_3 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_4 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_5 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_6 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_7 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_8 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_9 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_10 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_11 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_12 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_13 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_14 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_15 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_16 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_17 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_18 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_19 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_20 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_21 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_22 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_23 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_24 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_25 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_26 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_27 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_28 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_29 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_30 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_31 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_32 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_33 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_34 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_35 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_36 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_37 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_38 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_39 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_40 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_41 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_42 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_43 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_44 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_45 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_46 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_47 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_48 sense_drain gate sense_source vout sg13_hv_pmos w=10u l=1u ng=5
xsense_cascode_1 sense cascode sense_drain vout sg13_hv_pmos w=10u l=1u ng=5
xsense_cascode_2 sense cascode sense_drain vout sg13_hv_pmos w=10u l=1u ng=5
xsense_cascode_3 sense cascode sense_drain vout sg13_hv_pmos w=10u l=1u ng=5
xsense_cascode_4 sense cascode sense_drain vout sg13_hv_pmos w=10u l=1u ng=5
* 23 uA, 8.8 kohm
xsink_sense sense ibias sense_sink_source vss sg13_hv_nmos w=46u l=4u ng=40
xsense_degenerate sense_sink_source vss vss rppd w=2u l=67.7u b=0

* The clamp diode takes the excess of the LX current over the sink and keeps the
* sense node within a threshold of ground, so it needs only a short swing to trip.
* The excess comes from LX and only flows while LX is above VOUT.
xclamp sense sense vss vss sg13_hv_nmos w=1u l=0.45u
* In start-up's diode phase LX sits 1.3 V above VOUT and the LX leg passes about 6 mA, which
* takes the sense node to 2.7 V. 30 fF on it keeps the converter's transient from stalling
* there, for about 0.6 ns of delay.
xsense_hold sense vss cap_cmim w=4.5u l=4.5u

* current comparator, the mirrored excess against a fixed pull-up of a few uA
* pull-up current flows only while the sense node is high
xgain_p high_low vss vin vin sg13_hv_pmos w=0.3u l=2u
xgain_n high_low sense vss vss sg13_hv_nmos w=4u l=0.45u

* down to the logic rail
xshift_p logic_low high_low vddl vddl sg13_hv_pmos w=2u l=0.4u
xshift_n logic_low high_low vss vss sg13_hv_nmos w=0.6u l=0.45u

* output inverter
xout_p zero logic_low vddl vddl sg13_lv_pmos w=1u l=0.13u
xout_n zero logic_low vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends zcd_comparator
