* trit encoder logic on the latches, simulated in Icarus through d_cosim
* the bridges switch at mid-supply with 50 ps delays, not the 1 ns default

aencoder_in [clk rstb qa qa_n qb qb_n deca decb ready]
+ [dclk drstb dqa dqa_n dqb dqb_n ddeca ddecb dready] encoder_in
.model encoder_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

aencoder [dclk drstb dqa dqa_n dqb dqb_n ddeca ddecb dready] [dtrit_pos dtrit_neg dinvalid] encoder_logic
* the deck gives encoder_logic its d_cosim model, with the path of the built encoder

aencoder_out [dtrit_pos dtrit_neg dinvalid] [trit_pos trit_neg invalid] encoder_out
.model encoder_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

rtrit_pos trit_pos 0 1meg
rtrit_neg trit_neg 0 1meg
rinvalid invalid 0 1meg
