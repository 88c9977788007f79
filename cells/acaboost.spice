* acaboost, analog top and co-simulated controller
.subckt acaboost vin lx vout vss vddl vref clk en fb_top mode_1 mode_0
xanalog vin lx vout vss vddl vref en fb_top
+ n_on p_on pwm_en preset tap_1 tap_0 ramp_reset trip zero above low_clamp above_entry acaboost_analog
xcontrol clk en trip zero above low_clamp above_entry n_on p_on pwm_en preset tap_1 tap_0 ramp_reset mode_1 mode_0 vddl vss controller_cosim
.ends acaboost
