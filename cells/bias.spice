* Bias currents from VREF across rppd, with start-up
.subckt bias enable vref ib_ea ib_pfm ib_zcd ib_pwm ib_sense ib_ramp ib_entry shutdown vin vss

* enable to VIN level
* long weak pull-up, because a 1.2 V enable leaves this PMOS only just off at VIN 1.98 V
xlevel_p disable enable vin vin sg13_hv_pmos w=0.3u l=10u
* strong pull-down against the weak pull-up
xlevel_n disable enable vss vss sg13_hv_nmos w=1u l=0.45u
* full-swing inverter, no static current
xrestore_p enable_vin disable vin vin sg13_hv_pmos w=0.6u l=0.4u
xrestore_n enable_vin disable vss vss sg13_hv_nmos w=0.3u l=0.45u

* shutdown to MP's level shifter, high while EN is low whatever VDDL does
xshutdown_p shutdown enable_vin vin vin sg13_hv_pmos w=0.6u l=0.4u
xshutdown_n shutdown enable_vin vss vss sg13_hv_nmos w=0.3u l=0.45u

* reference amplifier, NMOS pair at 1.2 V
* long input pair in weak inversion for offset and gm
xinput_ref load vref tail vss sg13_hv_nmos w=4u l=2u
xinput_fb gate x tail vss sg13_hv_nmos w=4u l=2u
* mirror load
xload_ref load load vin vin sg13_hv_pmos w=1u l=2u
xload_fb gate load vin vin sg13_hv_pmos w=1u l=2u
* tail about 0.5 uA
xtail tail nbias vss vss sg13_hv_nmos w=1u l=4u
* dominant pole of the loop, 3 pF for 45 degrees at ff_hot
xcomp gate_zero vss cap_cmim w=45u l=45u
* zero near the pole of the resistor node, 31 kohm
xzero gate gate_zero vss rppd w=0.5u l=60u

* driver into the PMOS diode
* narrow and long so that gate sits near 0.85 V and the pair keeps its drain headroom
xdriver pbias gate vss vss sg13_hv_nmos w=0.3u l=4u
* PMOS master, 1 uA
xdiode pbias pbias vin vin sg13_hv_pmos w=1u l=4u

* VREF across the resistor, 1.2 Mohm in 20 folds
xpass x pbias vin vin sg13_hv_pmos w=1u l=4u
xresistor x vss vss rppd w=0.5u l=115u b=19

* tail bias, half a unit
xcopy nbias pbias vin vin sg13_hv_pmos w=1u l=8u
xnbias nbias nbias vss vss sg13_hv_nmos w=1u l=4u

* outputs, 1 uA each
xout_ea ib_ea pbias vin vin sg13_hv_pmos w=1u l=4u
xout_pfm ib_pfm pbias vin vin sg13_hv_pmos w=1u l=4u
xout_zcd ib_zcd pbias vin vin sg13_hv_pmos w=1u l=4u
xout_pwm ib_pwm pbias vin vin sg13_hv_pmos w=1u l=4u
xout_sense ib_sense pbias vin vin sg13_hv_pmos w=1u l=4u
xout_ramp ib_ramp pbias vin vin sg13_hv_pmos w=1u l=4u
xout_entry ib_entry pbias vin vin sg13_hv_pmos w=1u l=4u

* start-up
* sense stays low while no current flows, so xstart charges the compensation capacitor
xsense_p sense pbias vin vin sg13_hv_pmos w=1u l=4u
* weak sink, well under the 1 uA copy above
xsense_n sense enable_vin vss vss sg13_hv_nmos w=0.15u l=40u
* Into gate_zero and not the gate, so that the gate does not fall back through the zero resistor
* when sense lets go. 5 to 10 uA over the supply range, since a stronger one overshoots.
xstart gate_zero sense vin vin sg13_hv_pmos w=0.3u l=1u

* off state
xoff_pbias pbias enable_vin vin vin sg13_hv_pmos w=0.6u l=0.4u
xoff_sense sense enable_vin vin vin sg13_hv_pmos w=0.6u l=0.4u
xoff_nbias nbias disable vss vss sg13_hv_nmos w=0.3u l=0.45u
xoff_gate gate disable vss vss sg13_hv_nmos w=0.3u l=0.45u
.ends bias
