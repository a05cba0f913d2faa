* demux12 (behavioural stand-in): d caught at ck2b rising into an intermediate and at ck2
* rising as the later decision; q0 (intermediate) and q1 change together after ck2 rises.
.subckt demux12 d ck2 ck2b q0 q1 vdd vss
abr [d ck2 ck2b] [dd dck2 dck2b] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
a1 dd dck2b null null dmid dmidb ff
a2 dd dck2 null null dq1 dq1b ff
a3 dmid dck2 null null dq0 dq0b ff
.model ff d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=1p fall_delay=1p)
adac [dq0 dq1] [q0 q1] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p)
.ends demux12
