* div2 (behavioural stand-in): i = not q caught at ckp rising, q = i caught at ckn rising
* (quadrature outputs), 18 ps clock-to-out.
.subckt div2 ckp ckn i ib q qb vdd vss
abr [ckp ckn] [dckp dckn] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
a1 dqb dckp null null di dib ff
a2 di dckn null null dq dqb ff
.model ff d_dff(clk_delay=18p set_delay=18p reset_delay=18p rise_delay=1p fall_delay=1p ic=0)
adac [di dib dq dqb] [i ib q qb] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p)
.ends div2
