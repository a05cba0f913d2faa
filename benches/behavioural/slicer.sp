* slicer (behavioural stand-in): decides (inp - inn) > (thp - thn) at clk rising, t_cq 25 ps,
* holds the decision for the cycle.
.subckt slicer inp inn thp thn clk q qb vdd vss
Bcmp cmp vss V = (v(inp) - v(inn) - (v(thp) - v(thn))) > 0 ? {vdd} : 0
abr [clk cmp] [dclk dcmp] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
aff dcmp dclk null null dq dqb ff
.model ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
adac [dq dqb] [q qb] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p)
.ends slicer
