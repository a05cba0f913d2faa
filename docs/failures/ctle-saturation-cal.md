# ctle: cal hid the CTLE's offset, the peak sat above Nyquist, devices left saturation at ss

Findings of the lane's review, repair 3, checked with the extended `benches/blocks/ctle.py` (saturation
sweep, cal with a mismatched pair, cal with the transmitter sending, the combined channel + CTLE
response, and the lane's front-end deck for 256 PRBS7 symbols). Every figure below names its run
folder; "before" is the first cut as committed at 57790bd (`build/dev/h3/ctle_before.sp`), run
with the same bench and the same other cells.

**Seen** (before; `build/dev/h3/final_before_{tt,ss,ff}`):
- cal: the PMOS switch shorted outp to outn. With +10 mV of `delvtrand` on the pair device at
  outn the output offset was 7.63 mV with cal low and 0.70 mV with cal high
  (`mm_cal_offset_ratio` 0.09 tt, 0.13 ss): the trim never saw the CTLE's own offset. With the
  transmitter sending and cal high, 54 mV peak to peak was left at the output (`calp_pp_mv`, tt;
  83.6 mV ss).
- peaking: `peak_freq_ghz` 7.14 tt, 5.67 ss (gain still rising past 4 GHz, 8.3 dB at 7 GHz, tt).
- saturation (`sat_margin_*`: |vds| less the model's own vdssat, the least over DC pad levels up
  to +-250 mV, the largest the channel delivers, `eye_pad_max_mv` 249 / 267 mV at tt / ss): at ss
  the bleed N5/N6 -100 mV, the tails N3/N4 -54 mV, the pair -6 mV; at tt the bleed -31 mV and the
  tails -11 mV. Even at rest at ss the least margin was -12 mV (`sat_rest_margin_min_mv`). With the
  simpler criterion |vds| > |vgs| - |vth| the ss bleed was at -2 mV and everything else passed,
  which is why the first cut looked saturated; the tables show why that criterion is too weak
  here: gmid_nmos_lvt_ss.csv row vgs=0.350 vds=0.100 has gm/gds 2.0, against 11.8 at vds=0.200.

**Cause.**
1. A switch across the outputs nulls everything before it, the CTLE's offset included.
2. The output pole (60 fF) and the degeneration pole sat near 10 and 5 GHz.
3. Headroom at 0.665 V: with split tails and RS between the sources, each source follows its gate
   by gm RS/2 / (1 + gm RS/2), about 0.8 of a +-133 mV per-side input; the tails ran at 5 uA a fin
   (vdssat 0.147 V at ss, a one-device probe `build/dev/h3/probe/vd_SS.sp`) from sources only
   0.15 V above ground; the bleed's drain (the high output) came within 0.06 V of vdd. Budget at
   ss: tail vdssat (0.10-0.12) + pair vdssat (0.11-0.13) + twice the source swing + the output
   swing must fit below the output CM, and the output CM plus its swing plus the bleed's vdssat
   (0.10 at 105 C, its weak-inversion floor) below vdd. With the source swing at 0.8 of the input
   no placement of the output CM in 0.45-0.55 V fits.

**Fix** (`circuits/ctle.sp`; the header gives every size):
1. cal at the input: transmission gates (200 + 200 fins a side) between the pads and the pair,
   open while cal is high; the gates then sit at cmi, the pads' own average, through R2. The
   residual with data is what the open gates' capacitance couples in.
2. A passive equaliser in front of the pair (R1 500 || C1 150 fF in series, R2 750 to cmi) takes
   the gates' DC share to 0.57 with the switch, so the pair's degeneration can be lower
   (1 + gm RS/2 about 3) and the sources follow the long runs by about a third as much; the pole
   pairs were placed against the channel (a fit of a two-zero, three-pole model to the first
   cut's gain up to 4 GHz with a roll-off above 5 GHz; passive zero 2.1 GHz, active zero 1.5 GHz,
   output pole about 5 GHz).
3. Low densities: tails at 2.5 uA a fin through a local 20 uA mirror (vdssat 0.118 V at ss),
   pair 280 fins, bleed 800 fins (weak inversion), the CM loop's devices at 2.5 uA a fin; the
   output CM at 0.668 vdd plus the loop's offset (0.452 / 0.472 / 0.496 V at ss / tt / ff).

Dead ends on the way (scratch variants `build/dev/h3/gen/v*`, generator `build/dev/h3/gen.py`):
- v2 (passive zero 1.3 GHz, active 1.2 GHz): 8.4 dB at 4 GHz and a peak at 4.8 GHz, but the
  combined response rose 1.1 dB at 2 GHz, post1 -37 mV and the front-end eye fell to 75.5 mV at
  tt: over-equalised. Moving the zeros up (v4, v5) brought post1 back to -19 mV.
- v5: eyes 87.6 mV tt / 52.7 mV ss. The front-end deck starts with uic, and the common-mode loop
  took 10-16 ns to settle (vref behind 22 kohm x 100 fF, 10 uA in the loop amplifier against the
  bleed's gates); the eyes are read from 4 ns. The first cut has the same slow start (its CM was
  0.39-0.42 V from 4 to 8 ns at ss). Four times the loop current and CREF 20 fF (v7): 101 / 90 mV.
- v8: the TGs at 60 fins put about 180 ohm in series with R1 and cost 1.2 dB of DC gain; 200 fins
  (v9, v10) gave it back (eyes 106-107 mV tt).
- v11 (RS 310, RL 295, COP 60 fF): the ss pulse run did not finish (stopped after 8 CPU minutes).

**After** (`build/dev/h3/after_{tt,ss,ff}`; before in brackets, `build/dev/h3/final_before_*`):

| figure | tt | ss | ff |
|---|---|---|---|
| peak_freq_ghz | 5.67 (7.14) | 4.50 (5.67) | 7.56 (9.53) |
| peaking_4ghz_db | 6.92 (7.22) | 7.09 (6.58) | 5.69 (6.33) |
| comb_4ghz_rel_db | -1.17 (-0.86) | -0.99 (-1.50) | -2.40 (-1.76) |
| dc_gain_db | -2.19 (-2.28) | -2.63 (-2.29) | -2.01 (-2.34) |
| sat_margin_min_mv (DC, to +-250 mV) | +14.0 (-31.1) | +6.0 (-100.1) | +12.4 (+7.0) |
| tran_sat_margin_min_mv (PRBS run) | -0.4 (-53.8) | -35.5 (-120.9) | +14.2 (+7.8) |
| mm_cal_offset_ratio | 1.000 (0.092) | 1.000 (0.129) | 1.000 (0.076) |
| calp_pp_mv (cal high, TX sending) | 0.006 (54.1) | 0.45 (83.6) | 0.0005 (32.2) |
| out_cm_v | 0.472 (0.512) | 0.452 (0.488) | 0.496 (0.539) |
| ctle_supply_ma | 2.44 (2.62) | 2.31 (2.49) | 2.63 (2.70) |
| eye_height_min_mv (front end, 256 symbols) | 107.0 (108.1) | 98.7 (102.7) | 85.0 (91.5) |
| eye_width_min_ui | 0.680 (0.688) | 0.608 (0.600) | 0.704 (0.736) |

**Left open.**
- The eyes are 1 % (tt) and 4 % (ss) lower than the first cut's 85.0 (91.5)_NOTE; the gain that the first cut
  had at ss came from devices out of saturation. Over-equalisation at ss (post1 -22 mV against
  -12 mV, the passives' RC 1.32 times tt there) costs part of it.
- In the PRBS run at ss the outputs' peaks (overshoot on fast transitions, beyond the DC levels)
  still take the bleed 31-35 mV and the pair 18-19 mV below the largest vdssat they had in the DC
  sweep; the DC levels up to +-250 mV keep every device saturated at all three corners.
- The peak frequency moves with the passives' spread (rscale x cscale 1.32 at ss, 0.72 at ff).
