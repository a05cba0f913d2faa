* thr_dac (behavioural stand-in): thp - thn = 2 mV x (code - 128), common mode 0.45 V.
.subckt thr_dac d0 d1 d2 d3 d4 d5 d6 d7 thp thn nbias vdd vss
.param half={vdd/2}
Bcode code vss V = (v(d0)>half) + 2*(v(d1)>half) + 4*(v(d2)>half) + 8*(v(d3)>half)
+ + 16*(v(d4)>half) + 32*(v(d5)>half) + 64*(v(d6)>half) + 128*(v(d7)>half)
Bp thp vss V = 0.45 + 1e-3 * (v(code) - 128)
Bn thn vss V = 0.45 - 1e-3 * (v(code) - 128)
.ends thr_dac
