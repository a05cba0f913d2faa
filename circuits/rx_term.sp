* rx_term: 50 ohm per side to an internal common-mode node; pad and ESD, 150 fF per side.
* Topology: RTP padp-cm and RTN padn-cm (50 ohm each, 100 ohm differential); RCT vdd-cm and
*   RCB cm-vss hold cm at 0.67 vdd, the CTLE's input common mode; CCM bypasses cm to vss;
*   CPADP/CPADN (150 fF each) stand for pad and ESD. The pads are the CTLE's inputs; AC
*   coupling is the bench's.
* Ports: padp padn (the pads, which are also the CTLE's inputs) vdd vss.
* Sizes:
*   RTP/RTN 50: the specification's termination.
*   RCT 33k / RCB 67k: cm = 0.67 vdd (rx_cm_v 0.446 ss, 0.469 tt, 0.492 ff from
*     benches/blocks/ctle.py). The CTLE's sources sit one VGS below, and 0.67 vdd shares the
*     headroom between pair and tails: at 0.72 vdd the high side of the pair ran out of vds on a
*     +-300 mV input (DC sweep at tt, intermediate sizing), and 0.64 vdd gave more compression
*     at ss (11.6 % against 10.5 %; docs/failures/ctle-peaking.md). 7 uA from vdd; 22 kohm of
*     common-mode source resistance.
*   CCM 2p: with 22 kohm, a 44 ns common-mode time constant, far below the data's content; it
*     only filters the divider node.
*   CPADP/CPADN 150f: the specification's pad and ESD.
.subckt rx_term padp padn vdd vss
RTP padp cm {50*rscale}
RTN padn cm {50*rscale}
RCT vdd cm {33k*rscale}
RCB cm vss {67k*rscale}
CCM cm vss {2p*cscale}
CPADP padp vss {150f*cscale}
CPADN padn vss {150f*cscale}
Cw_cm cm vss {cwire}
Cw_padp padp vss {cwire}
Cw_padn padn vss {cwire}
.ends rx_term
