* MN, the low-side power switch
.subckt power_nmos lx gate vss
* Rated length for LX one diode above VOUT. 1936 unit fingers of 2 um, the other 64 are the
* slice in sense_core.
* 16 blocks of 121 fingers, as MN will be drawn between substrate ties
xmn1 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
xmn2 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
xmn3 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
xmn4 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
xmn5 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
xmn6 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
xmn7 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
xmn8 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
xmn9 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
xmn10 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
xmn11 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
xmn12 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
xmn13 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
xmn14 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
xmn15 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
xmn16 lx gate vss vss sg13_hv_nmos w=242u l=0.6u ng=121
.ends power_nmos
