* bias: mirrors the bench's 20 uA into the two bias voltages of the lane (first cut).
* Topology: NREF (nmos_lvt, nfin=4) is diode-connected at ibias and carries the bench's 20 uA
*   (5 uA a fin); RFN passes its gate voltage to nbias, where CFN filters it (no DC current
*   flows in RFN: only gates load nbias). NMIR (nmos_lvt, nfin=4, gate nbias) copies the 20 uA
*   into NPREF (pmos_lvt, nfin=4), diode-connected at pbias (5 uA a fin); CFP filters pbias.
* Ports: ibias (in: the bench sources 20 uA from vdd into it) nbias pbias (out: gate voltages
*   for 5 uA a fin in nmos_lvt / pmos_lvt) vdd vss.
* Sizes (figures from benches/blocks/ctle.py at tt / ss / ff):
*   NREF nmos_lvt nfin=4: 20 uA at 5 uA a fin, the conventions' reference; gmid_nmos_lvt_tt.csv
*     rows vgs=0.325 / 0.350 vds=0.350 give 4.06 / 5.80 uA a fin, so nbias near 0.34 V:
*     nbias_v 0.339 tt, 0.350 ss, 0.324 ff.
*   NMIR nmos_lvt nfin=4: a 1:1 copy; its vds is vdd - |VGS| of NPREF (= pbias, 0.30-0.38 V),
*     close to NREF's own vds (= nbias), so no cascode is needed for this branch.
*   NPREF pmos_lvt nfin=4: 20 uA at 5 uA a fin; gmid_pmos_lvt_tt.csv rows vgs=0.350 / 0.375
*     vds=0.350 give 4.12 / 5.52 uA a fin, so |VGS| near 0.365 V: pbias_v 0.335 tt, 0.297 ss,
*     0.380 ff.
*   RFN 2k, CFN 200f; CFP 200f: 0.4 ns filters on the bias nets; gate leakage of hundreds of
*     fins is picoamperes, so RFN drops nothing.
*   Own current: 20 uA in NMIR/NPREF (bias_supply_ua 19.97 tt, 19.61 ss, 20.44 ff), budget 60 uA.
* Mirror accuracy that other blocks see (benches/blocks/ctle.py): a 4-fin nmos_lvt at nbias gives
*   18.68 / 20.42 uA at vds 0.2 / 0.4 V (tt), 18.50 / 20.33 (ss), 18.77 / 20.59 (ff); a 4-fin
*   pmos_lvt at pbias 17.57 / 20.33 uA at |vds| 0.2 / 0.4 V (tt), 16.72 / 19.96 (ss),
*   18.16 / 20.97 (ff).
* Junction areas: every device carries asej adej psej pdej by docs/design-conventions.md
*   ("Junction areas": W = nfin x 27 nm, L_sd = 34 nm; about 0.013 fF a fin plus 0.03 fF a
*   device on each source and drain); at DC they change nothing; no size changed.
.subckt bias ibias nbias pbias vdd vss
NREF ibias ibias vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
RFN ibias nbias {2k*rscale}
CFN nbias vss {200f*cscale}
NMIR pbias nbias vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NPREF pbias pbias vdd vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
CFP pbias vdd {200f*cscale}
Cw_ibias ibias vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_pbias pbias vss {cwire}
.ends bias
