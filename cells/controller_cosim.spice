* Mode controller, co-simulated in Icarus, with its kit input and output buffers
.subckt controller_cosim clk en trip zero above low_clamp above_entry n_on p_on pwm_en preset tap_1 tap_0 ramp_reset mode_1 mode_0 vddl vss

* input buffers
xclk_buffer clk_buffered clk vddl vss sg13g2_buf_1
xen_buffer en_buffered en vddl vss sg13g2_buf_1

* bridges into the logic; thresholds at mid-rail of the lowest VDDL
aadc [clk_buffered en_buffered trip zero above low_clamp above_entry] [d_clk d_en d_trip d_zero d_above d_low_clamp d_above_entry] logic_in
.model logic_in adc_bridge in_low=0.54 in_high=0.54 rise_delay=10p fall_delay=10p

acontroller [d_clk d_en d_trip d_zero d_above d_low_clamp d_above_entry] [d_n_on d_p_on d_pwm_en d_preset d_tap_1 d_tap_0 d_ramp_reset d_mode_1 d_mode_0] mode_controller_model
.model mode_controller_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mode_controller.vvp"] delay=100p

* bridges out of the logic
adac [d_n_on d_p_on d_pwm_en d_preset d_tap_1 d_tap_0 d_ramp_reset d_mode_1 d_mode_0] [q_n_on q_p_on q_pwm_en q_preset q_tap_1 q_tap_0 q_ramp_reset q_mode_1 q_mode_0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=100p t_fall=100p

* output buffers on VDDL
xn_on_buffer n_on q_n_on vddl vss sg13g2_buf_2
xp_on_buffer p_on q_p_on vddl vss sg13g2_buf_2
xpwm_en_buffer pwm_en q_pwm_en vddl vss sg13g2_buf_2
xpreset_buffer preset q_preset vddl vss sg13g2_buf_2
xtap_1_buffer tap_1 q_tap_1 vddl vss sg13g2_buf_1
xtap_0_buffer tap_0 q_tap_0 vddl vss sg13g2_buf_1
xramp_reset_buffer ramp_reset q_ramp_reset vddl vss sg13g2_buf_2

* mode status to the pins
xmode_1_buffer mode_1 q_mode_1 vddl vss sg13g2_buf_1
xmode_0_buffer mode_0 q_mode_0 vddl vss sg13g2_buf_1
.ends controller_cosim
