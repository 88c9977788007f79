* Feedback divider, four taps
.subckt fb_divider vout fb fb_skip fb_start fb_sync vss
* rhigh at 1 um width for 0.3% ratios, 1.3 Mohm in all, 2.3 uA at 3.0 V
* lengths trimmed in simulation against the contact resistance of each segment
xbottom fb_skip vss vss rhigh w=1u l=348.8u
xskip fb fb_skip vss rhigh w=1u l=4.185u
xstart fb_start fb vss rhigh w=1u l=5.98u
xsync fb_sync fb_start vss rhigh w=1u l=101.4u
xtop vout fb_sync vss rhigh w=1u l=422u

* speed-up capacitors in the ratio of the legs, so a VOUT step reaches every tap at once
* they swamp the taps' parasitics, which would otherwise give a 100 ns lag
xspeed_top vout fb_sync cap_cmim w=19.1u l=19.1u
xspeed_bottom fb_sync vss cap_cmim w=18.3u l=18.3u
.ends fb_divider
