* Type II compensation of the error amplifier
.subckt compensation comp cap vss
* 38 kohm zero resistor, 19 segments of 2 kohm in rppd; crossover 62 to 64 kHz at tt and ff_hot (loop bench)
xzero comp cap vss rppd w=1u l=6.56u b=18
* 240 pF integrator puts the zero near 17 kHz, below a third of the measured crossover
xintegrate cap vss cap_cmim w=400u l=400u
* 7 pF keeps the ripple pole near 600 kHz
xpole comp vss cap_cmim w=68u l=68u
.ends compensation
