* Feedback divider, four taps
.subckt fb_divider vout fb fb_skip fb_start fb_sync vss
* rhigh at 1 um width for 0.3% ratios, 1.95 Mohm in all, 1.54 uA at 3.0 V
* Sized for 2.5 uA at ff_hot, where the best-case sheet and 85 C take rhigh 35% below typical.
* lengths trimmed in simulation against the contact resistance of each segment
xbottom fb_skip vss vss rhigh w=1u l=523.2u
xskip fb fb_skip vss rhigh w=1u l=6.28u
xstart fb_start fb vss rhigh w=1u l=8.97u
xsync fb_sync fb_start vss rhigh w=1u l=152.1u
xtop vout fb_sync vss rhigh w=1u l=633u

* speed-up capacitors in the ratio of the legs, so a VOUT step reaches every tap at once
* they swamp the taps' parasitics, which would otherwise give a 100 ns lag
xspeed_top vout fb_sync cap_cmim w=19.1u l=19.1u
xspeed_bottom fb_sync vss cap_cmim w=18.3u l=18.3u
.ends fb_divider
