* Zero-current comparator, common-gate pair on LX against VOUT
.subckt zcd_comparator lx vout zero ibias vin vddl vss

* bias, 1 uA in
xbias_diode ibias ibias vss vss sg13_hv_nmos w=1u l=2u ng=1
* reference sink, 2 uA from VOUT in standby
xsink_reference cascode ibias vss vss sg13_hv_nmos w=2u l=2u ng=2

* VOUT side, a diode over a diode, so the cascode below holds the LX device at the same drain voltage
xreference gate gate vout vout sg13_hv_pmos w=4u l=1u ng=2
xreference_cascode cascode cascode gate vout sg13_hv_pmos w=4u l=1u ng=2
* hold both gates to VOUT while LX slews past them
xgate_hold gate vout cap_cmim w=25u l=25u
xcascode_hold cascode vout cap_cmim w=15u l=15u

* LX side, twenty times the reference, conducting only while LX is near or above VOUT
* bulk at VOUT, because an n-well on LX would be forward biased at -0.8 V
* About 2 mV of offset from a resistor in the LX leg and a 15% heavier sink, so
* the stage trips near 2 mA after its delay. The resistor's part is flat in temperature
* and the ratio's grows with it, which together hold the trip current across corners.
xoffset lx sense_source vss rppd w=4u l=2.2u
xsense sense_drain gate sense_source vout sg13_hv_pmos w=80u l=1u ng=40
xsense_cascode sense cascode sense_drain vout sg13_hv_pmos w=80u l=1u ng=40
xsink_sense sense ibias vss vss sg13_hv_nmos w=46u l=2u ng=40

* The clamp diode takes the excess of the LX current over the sink and keeps the
* sense node within a threshold of ground, so it needs only a short swing to trip.
* The excess comes from LX and only flows while LX is above VOUT.
xclamp sense sense vss vss sg13_hv_nmos w=1u l=0.45u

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
