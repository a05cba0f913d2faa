* bias (behavioural stand-in): ibias into 20 k, nbias = 0.40 V, pbias = vdd - 0.40 V.
.subckt bias ibias nbias pbias vdd vss
Rin ibias vss 20k
Vn nbias vss 0.40
Bp pbias vss V = {vdd} - 0.40
.ends bias
