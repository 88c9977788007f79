* Type II compensation of the error amplifier
.subckt compensation comp cap vss
* 80 kohm zero resistor, 40 segments of 2 kohm in rppd
xzero comp cap vss rppd w=1u l=6.56u b=39
* 250 pF integrator, 0.17 mm2 of MIM in four plates
xintegrate_1 cap vss cap_cmim w=204u l=204u
xintegrate_2 cap vss cap_cmim w=204u l=204u
xintegrate_3 cap vss cap_cmim w=204u l=204u
xintegrate_4 cap vss cap_cmim w=204u l=204u
* high-frequency pole near 1 MHz with 80 kohm, 2 pF
xpole comp vss cap_cmim w=36.5u l=36.5u
.ends compensation
