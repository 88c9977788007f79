* MP, the high-side power switch
.subckt power_pmos lx gate vout
* rated length for LX one diode above VOUT; 3000 unit fingers of 2 um for about 1 ohm at Vsg 3.0 V
xmp lx gate vout vout sg13_hv_pmos w=6000u l=0.5u ng=3000
.ends power_pmos
