* Type II compensation of the error amplifier
.subckt compensation comp cap vss
* 38 kohm zero resistor, 19 segments of 2 kohm in rppd, for crossover near 47 kHz
xzero comp cap vss rppd w=1u l=6.56u b=18
* 240 pF integrator puts the zero near 17 kHz, above a third of crossover at every corner
xintegrate cap vss cap_cmim w=400u l=400u
* 7 pF keeps the ripple pole near 600 kHz
xpole comp vss cap_cmim w=68u l=68u
.ends compensation
