.subckt div clk restart ratio0 ratio1 ratio2 fb vdd vss
* CLOCK GATED BY RESTART
* The count is frozen, not cleared, while restart is high, because d_fdiv has no reset.
Aadc [clk restart] [dclk drst] adc_div
Ainv drst drstb inv_div
Aand [dclk drstb] dgated and_div
Afdiv dgated dfb fdiv_div
Adac [dfb] [fb] dac_div
.model adc_div adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model inv_div d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model and_div d_and(rise_delay=1e-12 fall_delay=1e-12)
.model fdiv_div d_fdiv(div_factor={behav_ratio} high_cycles={floor(behav_ratio/2)} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model dac_div dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends
