* loop_filter (behavioural stand-in): R 4 k + C1 4 pF, C2 0.4 pF; hold forces vctl to 0.35 V
* through 1 k.
.subckt loop_filter vctl hold vdd vss
R1 vctl z {4k*rscale}
C1 z vss {4p*cscale}
C2 vctl vss {0.4p*cscale}
Vpre pre vss 0.35
Shold vctl pre hold vss swh
* a 10 Gohm leak to the preset gives the operating point a DC path (the stand-in only)
Rleak vctl pre 10g
.model swh sw(vt={vdd/2} vh=0.01 ron=1k roff=1e12)
.ends loop_filter
