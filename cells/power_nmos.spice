* MN, the low-side power switch
.subckt power_nmos lx gate vss
* Rated length for LX one diode above VOUT. 2936 unit fingers of 2 um, the other 64 are the
* slice in sense_core. Six millimetres keep MN in triode up to the 250 mA limit at ss, 85 C and
* VIN 1.62 V, so that LX stays low enough for the sense path to follow the switch current.
* 24 blocks of 122 or 123 fingers, as MN will be drawn between substrate ties
xmn1 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn2 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn3 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn4 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn5 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn6 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn7 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn8 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn9 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn10 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn11 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn12 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn13 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn14 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn15 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn16 lx gate vss vss sg13_hv_nmos w=244u l=0.6u ng=122
xmn17 lx gate vss vss sg13_hv_nmos w=246u l=0.6u ng=123
xmn18 lx gate vss vss sg13_hv_nmos w=246u l=0.6u ng=123
xmn19 lx gate vss vss sg13_hv_nmos w=246u l=0.6u ng=123
xmn20 lx gate vss vss sg13_hv_nmos w=246u l=0.6u ng=123
xmn21 lx gate vss vss sg13_hv_nmos w=246u l=0.6u ng=123
xmn22 lx gate vss vss sg13_hv_nmos w=246u l=0.6u ng=123
xmn23 lx gate vss vss sg13_hv_nmos w=246u l=0.6u ng=123
xmn24 lx gate vss vss sg13_hv_nmos w=246u l=0.6u ng=123
.ends power_nmos
