.subckt pfd ref fb en up upb dn dnb vdd vss
* TRI-STATE PFD
Aadc [ref fb en] [dref dfb den] adc_pfd
Ahigh one high_pfd
Aup one dref null rst qup qupn dff_pfd
Adn one dfb null rst qdn qdnn dff_pfd
Aand [qup qdn] both and_pfd
Ainv den denb inv_pfd
Aor [both denb] rst or_pfd
Adac [qup qdn] [up dn] dac_pfd
Bupb upb vss V={vdd}-v(up)
Bdnb dnb vss V={vdd}-v(dn)
.model adc_pfd adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model high_pfd d_pullup
.model dff_pfd d_dff(clk_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model and_pfd d_and(rise_delay=30e-12 fall_delay=1e-12)
.model inv_pfd d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model or_pfd d_or(rise_delay=1e-12 fall_delay=1e-12)
.model dac_pfd dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends
