* MN, the low-side power switch
.subckt power_nmos lx gate vss
* rated length for LX one diode above VOUT; 1936 unit fingers of 2 um, the other 64 are the slice in sense_core
xmn lx gate vss vss sg13_hv_nmos w=3872u l=0.6u ng=1936
.ends power_nmos
