* quad_mux (behavioural stand-in): s1 s0 = 00 (I,Q), 01 (Q,Ib), 10 (Ib,Qb), 11 (Qb,I).
.subckt quad_mux i ib q qb s0 s1 pa pb vdd vss
.param half={vdd/2}
Bsel sel vss V = (v(s0)>half) + 2*(v(s1)>half)
Ba pa vss V = v(sel) < 0.5 ? v(i) : v(sel) < 1.5 ? v(q) : v(sel) < 2.5 ? v(ib) : v(qb)
Bb pb vss V = v(sel) < 0.5 ? v(q) : v(sel) < 1.5 ? v(ib) : v(sel) < 2.5 ? v(qb) : v(i)
.ends quad_mux
