* rx_term (behavioural stand-in): 50 ohm per side to a 0.45 V common-mode node, 150 fF pads.
.subckt rx_term padp padn vdd vss
Rtp padp cm {50*rscale}
Rtn padn cm {50*rscale}
Vcm cm vss 0.45
Cpp padp vss {150f*cscale}
Cpn padn vss {150f*cscale}
.ends rx_term
