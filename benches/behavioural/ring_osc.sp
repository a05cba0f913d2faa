* ring_osc (behavioural stand-in): f = 4.0 GHz x (1 + 0.0 ...) from a table in vctl, band code
* b[4:0] lowering it by 1.5 % a code from a +24 % top; taps 90 degrees apart by a quarter-period
* delay at 4 GHz (62.5 ps).
.subckt ring_osc vctl b0 b1 b2 b3 b4 ck0 ck90 ck180 ck270 vdd vss
.param half={vdd/2}
Bband band vss V = (v(b0)>half) + 2*(v(b1)>half) + 4*(v(b2)>half) + 8*(v(b3)>half) + 16*(v(b4)>half)
* control seen by the oscillator: kvco 8 GHz/V about vctl = 0.35 V, scaled by the band
Bctl ctl vss V = (4.0e9 + 8e9 * (v(vctl) - 0.35)) * (1.24 - 0.015 * v(band)) / 1e9
aosc ctl osc vco
.model vco d_osc(cntl_array=[1 10] freq_array=[1e9 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13)
a90 osc o90 dly
.model dly d_buffer(rise_delay=62.5p fall_delay=62.5p)
ainv osc o180 inv
ainv2 o90 o270 inv
.model inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
adac [osc o90 o180 o270] [ck0 ck90 ck180 ck270] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.ends ring_osc
