# slicer noise: stationary current sources on devices that are off overstated the noise

**Seen.** The first form of the slicer's noise deck (benches/blocks/slicer_noise.py) put a seeded
Gaussian current source (trrandom, 4 ps a value) across the drain and source of each of N0-N8 of
every slicer, each of the one-sided density of the device's drain current noise averaged over six
instants of its decision window (from `.noise` of a copy of the device at each instant's bias,
read from a noise-free transient). Its S-curve at tt (six slicers at mu_0 + 0, +-0.6, +-1.2 mV,
32 decisions each) had the fraction of ones between 0.44 and 0.59 at every input: the probit fit
gave 8.5 mV with a standard error of 8.4 mV (design run build/dev/sn_proto/tt_full of
2026-12-22). With the sources on the latch (N5-N8) alone the fractions at -3 / 0 / +3 mV were
8 / 7 / 10 of 16, with those on the two pairs (N1-N4) alone 3 / 7 / 11 of 16 (design runs
build/dev/sn_proto/tt_sub_latch, tt_sub_pair). The run cost 99 CPU s.

**Cause.** A stationary current source keeps its density while the device it stands for is off.
oa and ob float at vdd between the end of the reset (N9, N10 off) and the moment N5 / N6 conduct,
and da / db are in triode near 0 V after the integration, where the window-averaged density of the
pairs came from (their channel noise 4 k T g_ds is large there while their gm is small). Into a
floating node of about 1 fF a white current of 2 pA/sqrt(Hz) makes a random walk of some 4-5 mV
in 10 ps, before the latch has even begun to decide: noise the devices do not make.

**Fix.** The pairs' noise referred to their gates (inoise of the device copy against its own gate,
at the integration's instant of largest current, where gm is largest and the gate-referred density
smallest) as a voltage source in series with each of the slicer's pins inp, inn, thp, thn: such a
source acts through the device's own gm at every instant, so it makes no drain noise while the
tail is off and the sizing's while the pair integrates. The latch's own noise carries no source
(a limit written in the deck's header). The DAC's output noise, slow (a pole near 70 MHz) against
the transient, is taken from its `.noise` and added in quadrature. The hold time was set by a
comparison at tt: 3.9 +- 0.7 / 5.1 +- 1.0 / 4.6 +- 0.8 mV with TS_S 4 / 2 / 1 ps (design runs
build/dev/sn_proto/r_tt4, r_tt2 with 24 decisions a slicer, build/dev/sn_dev/tt_ts1 with 32, of
2026-12-22): each within its standard error of the others; 2 ps is kept (the slicer integrates
over a few ps: da is at 0.40 V 2.5 ps after the clock's mid-level crossing at tt, sn_bias of the
signoff sim run build/dev/sn_model_tt of 2026-12-22).

**After.** The slicer's input-referred noise is 4.8-7.2 mV rms at the corners (tt 4.79 +- 0.81 mV
in the signoff sim run build/dev/sn_model_tt, ss 7.20 +- 1.54, ff 5.93 +- 1.11 mV in the design
runs build/dev/sn_dev/ss, ff, all of 2026-12-22), some ten times the front end's
0.45-0.55 mV: the voltage budget's sigma is the slicer's. A slicer that integrates over a few ps
on its small da / db nodes (junction and wire load only) has a wide noise band; more capacitance
on da / db or a slower tail edge would narrow it at the cost of the clock-to-q time. Not tried in
this change (the budget's rows are stretch rows; the design is not tuned here): the budget's
consequence is the note budget-measured-slicer-noise.
