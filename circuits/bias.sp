* bias: mirrors the bench's 20 uA into the lane's NMOS bias voltage nbias; pbias is tied to vdd.
* Topology: NREF (nmos_lvt, nfin=4) is diode-connected at ibias and carries the bench's 20 uA
*   (5 uA a fin); RFN passes its gate voltage to nbias, where CFN filters it (no DC current
*   flows in RFN: only gates load nbias, the ring's floor Nfl and cascode Ncas
*   among them, 5 + 16 fins, circuits/ring_osc.sp).
*   pbias: no block uses a PMOS bias (the ctle has resistor tails and no PMOS bias;
*   the first cut's NMIR/NPREF branch made a pbias that nothing used and burnt 20 uA). That
*   branch is removed; the port stays (blocks page) and RPB ties it to vdd, so it is defined
*   (pbias = vdd: a PMOS at pbias is off) and draws no current.
* Ports: ibias (in: the bench sources 20 uA from vdd into it) nbias (out: gate voltage for 5 uA a
*   fin in nmos_lvt) pbias (out: tied to vdd through RPB, unused) vdd vss.
* Sizes (figures from benches/blocks/ctle.py at tt / ss / ff):
*   NREF nmos_lvt nfin=4: 20 uA at 5 uA a fin, the conventions' reference; gmid_nmos_lvt_tt.csv
*     rows vgs=0.325 / 0.350 vds=0.350 give 4.06 / 5.80 uA a fin, so nbias near 0.34 V:
*     nbias_v 0.339 tt, 0.350 ss, 0.324 ff.
*   RFN 2k, CFN 200f: a 0.4 ns filter on nbias; gate leakage of hundreds of fins is picoamperes,
*     so RFN drops nothing.
*   RPB 100k: the pbias tie (no DC current: nothing loads pbias).
*   Own current: none beyond the bench's 20 uA, which flows through NREF: bias_supply_ua (the
*     block's current from vdd less the bench's 20 uA) 0.0 at tt / ss / ff (benches/blocks/ctle.py
*     bias_deck, design runs build/dev/bias_{tt,ss,ff} of 2026-12-22); 19.97 / 19.61 / 20.44 uA
*     with the pbias branch since removed. Budget 60 uA.
* Mirror accuracy that other blocks see (benches/blocks/ctle.py): a 4-fin nmos_lvt at nbias gives
*   18.68 / 20.42 uA at vds 0.2 / 0.4 V (tt), 18.50 / 20.33 (ss), 18.77 / 20.59 (ff) (NREF and
*   RFN are unchanged by the pbias branch's removal).
* Junction areas: every device carries asej adej psej pdej by docs/design-conventions.md
*   ("Junction areas": W = nfin x 27 nm, L_sd = 34 nm; about 0.013 fF a fin plus 0.03 fF a
*   device on each source and drain); at DC they change nothing; no size changed.
.subckt bias ibias nbias pbias vdd vss
NREF ibias ibias vss vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
RFN ibias nbias {2k*rscale}
CFN nbias vss {200f*cscale}
RPB pbias vdd {100k*rscale}
Cw_ibias ibias vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_pbias pbias vss {cwire}
.ends bias
