* Type II compensation of the error amplifier
.subckt compensation comp cap vss
* 48 kohm zero resistor, 24 segments of 2 kohm in rppd; crossover 59 to 68 kHz (loop bench)
xzero comp cap vss rppd w=1u l=6.56u b=23
* 110 pF integrator puts the zero near 30 kHz, above a third of crossover
xintegrate cap vss cap_cmim w=271u l=271u
* 4.5 pF keeps the ripple pole near 740 kHz
xpole comp vss cap_cmim w=54u l=54u
.ends compensation
