* Sense current mirror into the vsense resistor
.subckt sense_mirror isense ramp vsense pwm_en vin vss

* 16 to 3 mirror, diode sized for 333 uA at 250 mA within 1.17 V at ss_cold
xdiode isense isense vin vin sg13_hv_pmos w=128u l=1u ng=16
xout vsense isense vin vin sg13_hv_pmos w=24u l=1u ng=3

* 6.4 kohm in all gives 1.6 V/A of inductor current through K 750 and the 16 to 3 mirror
* The ramp and offset currents enter at a tap one short segment below vsense,
* because the two pins must stay separate nets. The ramp cell is scaled for the lower part.
xload_top vsense ramp vss rppd w=1e-6 l=1.3e-6 b=0
xload_bottom ramp vss vss rppd w=1e-6 l=23e-6 b=0

.ends sense_mirror
