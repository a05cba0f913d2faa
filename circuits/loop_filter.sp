* loop_filter: passive RC loop filter of the phase-rotating PLL on vctl, with a preset.
* Function: series R1 + C1 to vss and C2 from vctl to vss (charge-pump filter, Z(s) =
*   (1 + s R1 C1) / (s (C1+C2) (1 + s R1 C1 C2/(C1+C2)))). hold high forces vctl (and C1) to
*   the preset vdd/2 (0.350 V tt, 0.3325 V ss, 0.3675 V ff), the middle of the ring's 0.15-0.55 V
*   control range, for the band search; hold low leaves the filter floating on the pump.
* Topology: RPU/RPD, a divider of two equal resistors between vctl and the switches NHP (to vdd)
*   and NHN (to vss), on only while hold is high, so the preset is a ratio of equal resistors
*   (no dependence on rscale); the transmission gate NTN/NTP shorts R1 while hold is high so C1
*   is preset too (C1 does not start from an old voltage). NIP/NIN make holdb.
* Ports: vctl (in/out: the control voltage; xor_cp pumps into it, ring_osc reads it) hold (in,
*   rail-to-rail, 1 = preset) vdd vss.
* Sizes (a linear phase-domain model of the loop, worked here: open loop
*   L(s) = Kpd Z(s) Kv / s with Kpd = 4 I per period / 2 pi = 12.7 uA/rad (xor_cp, I = 20 uA)
*   and Kv = 2 pi Kvco / 4 (the dividers take the ring's 4 GHz to the 1 GHz compared);
*   benches/blocks/ring_osc.py gives Kvco 7.3-8 GHz/V):
*   R1 2.7k, C1 3.7p, C2 0.23p: with Kvco 8 GHz/V the open loop crosses at 65 MHz with 63
*     degrees of phase margin (zero 1/(2 pi R1 C1) = 16 MHz, pole 1/(2 pi R1 C1 C2/(C1+C2))
*     = 272 MHz); closed-loop -3 dB at 98 MHz, 1.5 dB of peaking. Over Kvco 3 / 15 GHz/V:
*     crossover 28 / 113 MHz, margin 54 / 59 degrees. The zero's time constant R1 C1 = 10 ns
*     sets the lock tail: the lane's clock training has to lock within a few tens of
*     reference periods (an earlier 1.3k / 22p / 0.9p filter, 31 MHz crossover and a 29 ns
*     tail, took 60-80 periods; see docs/failures/loop_filter-slow-lock.md).
*   C2 sets the 2 GHz ripple: the pump imbalance is about I/2 for a quarter of the 1 GHz period,
*     (10 uA * 250 ps) / 0.23 pF ~ 11 mV peak-to-peak; at 8 GHz/V on the ring that is about
*     +-44 MHz of 4 GHz and about 1 ps of clock phase (estimate from these numbers; the lane
*     bench's sampling offset shows it).
*   RPU = RPD = 1k with NHP pmos_lvt nfin=14 and NHN nmos_lvt nfin=10 (on-resistances about
*     equal, so the preset is the ratio of two equal resistors; see
*     docs/failures/loop_filter-preset-offset.md): measured preset 0.3535 / 0.3281 / 0.3754 V
*     and source resistance 0.88 / 1.18 / 0.70 kohm at tt / ss / ff (a DC design
*     run whose script was not kept). The filter settles to the preset with
*     tau ~ 0.9k * 3.9 pF ~ 3.5 ns (tt); the lane bench does not use the held state (its band
*     search holds vctl by a source); +-20 uA of pump current moves the held vctl by up to
*     ~18 mV (tt). Static current while held 218 uA (tt), none otherwise.
*     gmid_nmos_lvt_tt.csv row vgs=0.700 vds=0.350: 37 uA a fin in saturation, i.e. a few
*     hundred ohms for 10 fins in triode; off leakage (row vgs=0.100: 4 nA a fin at 0.1 V, far
*     less at 0 V) shifts the lock by ~ nA / (80 uA a period) ~ 1e-5 periods.
*   NTN/NTP nfin=4: shorts R1 (2.7k) during hold; both its ends sit at the same voltage when
*     hold is low, so its leakage is nil.
* Junction areas: every device carries asej adej psej pdej by docs/design-conventions.md
*   ("Junction areas": W = nfin x 27 nm, L_sd = 34 nm; about 0.013 fF a fin plus 0.03 fF a
*   device on each source and drain); they add about 0.16 fF to vctl (NTN/NTP drains) against
*   C2's 230 fF; no size changed. The ring resized for the areas has Kvco 5.0 GHz/V at ss
*   (build/dev/h1/after/ring_ss): the model above then crosses at 43 MHz with 61 degrees
*   (worked with the same formulas; no closed-loop run was made after the change), inside the
*   3-15 GHz/V range worked above; the lock tail grows as the crossover falls.
.subckt loop_filter vctl hold vdd vss
R1 vctl vc1 {2.7k*rscale}
C1 vc1 vss {3.7p*cscale}
C2 vctl vss {0.23p*cscale}
* hold inverter
NIP holdb hold vdd vdd pmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
NIN holdb hold vss vss nmos_slvt nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
* preset divider, switched
NHP pu holdb vdd vdd pmos_lvt nfin=14 asej=1.2852e-14 adej=1.2852e-14 psej=4.46e-07 pdej=4.46e-07
RPU pu vctl {1k*rscale}
RPD vctl pd {1k*rscale}
NHN pd hold vss vss nmos_lvt nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
* short R1 while hold is high
NTN vctl hold vc1 vss nmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
NTP vctl holdb vc1 vdd pmos_lvt nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Cw_vc1 vc1 vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_pu pu vss {cwire}
Cw_pd pd vss {cwire}
Cw_vctl vctl vss {cwire}
.ends loop_filter
