* cp_dac (behavioural stand-in): sinks I (64 - w)/64 from ia and I w/64 from ib, I = 20 uA.
.subckt cp_dac d0 d1 d2 d3 d4 d5 ia ib nbias vdd vss
.param half={vdd/2}
Bw w vss V = (v(d0)>half) + 2*(v(d1)>half) + 4*(v(d2)>half) + 8*(v(d3)>half) + 16*(v(d4)>half) + 32*(v(d5)>half)
Bia ia vss I = 20u * (64 - v(w)) / 64
Bib ib vss I = 20u * v(w) / 64
.ends cp_dac
