# eye_monitor: a noise rise after DONE seen by nothing

- Seen: on the RTL of commit 806bed2 (design run build/dev/eyem_old of 2026-12-23: a scratch
  worktree of 806bed2 with this bench, tb/ as in the commit of this note, its tb_top without the
  monitor's two ports, and the plant's monitor and noise hook applied to that commit's
  model/plant.py; the model's plant on the example blocks). Case eye_noise_rise: training ended DONE
  and locked after 13,034 word clocks; the front end's noise raised from 1 to 30 mV rms after DONE
  made 423 PRBS errors in the 1,716 word clocks watched while the sequencer stayed DONE, `lol` 0
  and no fail bit; the registers 0x2C..0x35 read 0 (no monitor). Case eye_monitor_tt on the tt
  blocks read 0 for every eye too. (The design review of that commit had seen the same rise leave
  DONE, `locked` and `lol` as they were with 471 to 16,904 PRBS errors in 2,000 words.)
- Cause: after DONE the logic watched the oscillator against the reference and nothing else; the
  PRBS checker counts, but only a reader of PRBS with a known pattern sees it, and live data have
  none. Nothing measured the eyes in mission mode.
- Fix (commit 0c5afcc): rtl/eye_monitor.sv, a ninth slicer with its own threshold DAC on phase A's
  data clock (circuits/rx_lane.sp Xmdac, Xmsl, Xmdmx: the transistor lane's side, built beside this
  one) whose code steps, by a successive approximation a direction, above and below each of phase
  A's three data thresholds while training is DONE; a window of 32 words counts the symbols on
  which its decision differs from the data slicer's, and each eye's reading (up + down + 1 codes)
  is held in EYE0..EYE2 and flagged below EYECFG[15:8]. The data slicers, thresholds and word are
  untouched.
- After: signoff sim runs build/dev/e_logic and e_logic2 of 2026-12-23 (`signoff sim
  signoff/shortreach_pam4_rx.toml logic` at commits 54b5570 and 825eab0, 37 cases, 0 failures each,
  the same figures): eye_noise_rise read 63 / 65 / 65 codes at 1 mV (the plant's openings at the
  same criterion 64.7 / 66.0 / 66.3), 35 / 36 / 38 codes after the rise to 30 mV (35.8 / 36.6 /
  37.4), every eye flagged below the 47 codes the case set (eye_monitor-absolute-flag-threshold),
  EYESTAT's sticky bit set, 458 PRBS errors over that scan; eye_monitor_tt / _ss / _ff / _ch10db
  read 46-48 / 54-56 / 37-38 / 52-53 codes, 0.971 to 1.018 of the plant's openings, with 0 PRBS
  errors over each scan. The 32 cases before the monitor wrote result.json files identical to those
  of the same bench at 625e823 (design run build/dev/base_logic of 2026-12-23).
- The flow with the monitor (recorded 2026-12-23): every row met, area 1723.8 um2 (+181.8), slow
  power 1.843 mW (+0.116) (signoff sim run build/dev/e_flow of 2026-12-23).
