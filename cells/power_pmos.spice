* MP, the high-side power switch
.subckt power_pmos lx gate vout
* rated length for LX above VOUT; 3000 unit fingers of 2 um for about 1 ohm at Vsg 3.0 V
xmp lx gate vout vout sg13_hv_pmos w=6000u l=0.5u ng=3000
* LX capacitor, 160 pF of MIM with its bottom plate on VOUT. It slows LX to about
* 1.5 V/ns at 250 mA, so that MP is on before LX passes VOUT and its body diode
* never carries the inductor current.
xsnubber lx vout cap_cmim w=327u l=327u
.ends power_pmos
