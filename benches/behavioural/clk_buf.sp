* clk_buf (behavioural stand-in): non-inverting, 12 ps delay, rail-to-rail.
.subckt clk_buf in out vdd vss
abr [in] [din] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
ab din dout buf
.model buf d_buffer(rise_delay=12p fall_delay=12p)
adac [dout] [out] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p)
.ends clk_buf
