* SHARED XSPICE MODELS
.model sb_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
.model sb_tff d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model sb_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model sb_dlatch d_dlatch(data_delay=20p enable_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model sb_one d_pullup(load=0)
.model sb_zero d_pulldown(load=0)
.model sb_and d_and(rise_delay=10p fall_delay=10p)
.model sb_inv d_inverter(rise_delay=10p fall_delay=10p)
