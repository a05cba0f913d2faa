* ctle (behavioural stand-in): linear, zero at 1.6 GHz, poles at 6 and 12 GHz, DC gain -1 dB,
* output common mode 0.5 V. cal high forces zero differential output. bst0 bst1 (the boost code of
*   circuits/ctle.sp) are not used by this stand-in.
.subckt ctle inp inn outp outn cal bst0 bst1 nbias vdd vss
Ein x1 vss inp inn 1
* zero-pole network: R1 || C1 in series, R2 to ground: zero 1/(2 pi R1 C1) = 1.6 GHz
R1 x1 x2 3k
C1 x1 x2 33.2f
R2 x2 vss 1k
Eb x3 vss x2 vss 3.5
Rp x3 x4 1k
Cp x4 vss 13.3f
Bo od vss V = v(x4) * (v(cal) < {vdd/2} ? 1 : 0)
Rp2 od od2 1k
Cp2 od2 vss 26.5f
Bp outp vss V = 0.5 + v(od2)/2
Bn outn vss V = 0.5 - v(od2)/2
.ends ctle
