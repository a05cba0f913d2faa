# Bench lane's dies: the blocks measured from the nominal bias block's operating point

- **Seen.** The signoff sim run build/dev/s43_lane_ff (bench lane at ff, 2026-12-25, the tree of
  f47c62f) reproduced the CI figure of the landing run of f47c62f to the digit: the dies' least
  sampling margin 28.19 mV (die mm07), against 30. Die mm01's transistor lane in the same run did
  not lock within 48 reference periods: from the training's vctl of 0.3679 V its loop pulled
  to 0.3865 V, and c0 moved +69 ps and then -62 ps before it settled (its margin was 40.28 mV, so
  it was not the die that failed the row). The other lanes held their training's vctl within 1 mV
  (nominal 0.3695 against 0.3688 V, mm07 0.3626 against 0.3622, mm10 0.3597 against 0.3592).
- **Cause.** Every deck that starts with uic takes the bias block's node voltages from
  common.bias_point, and its deck placed the nominal cell `bias`, not the die's copy. mm01's own
  nbias is 0.3153 V at ff; the decks started it at the nominal 0.3249 V, and it took some 3 ns to
  settle (design probe build/dev/s43_probe: mm01's ring and buffers at band 8, vctl 0.368 V:
  3.977 GHz after 0.9 ns, 3.893 GHz settled from 5 ns on). The ring record's segments are 2.2
  periods long, so the bands measured early in a run read fast: band 8 at 0.35 V, the first
  segment of run ring_a_mid, read 3.885 GHz against 3.776 GHz settled (2.9 %), and the model put
  the lock at 0.368 V where the transistors need about 0.386 V. The ring's 6-fin floor and cascode
  hang on nbias, so the die's own bias point matters to the ring; mm07's nbias (0.317 V) was 7 mV
  off the same way.
- **Fix.** bias_point_deck places rx_lane's own Xbias line (common.lane_lines), which on a die is
  the die's copy: from mm01's own point (0.3153 V) the same first segment reads 3.790 GHz, 0.36 %
  from settled (design probe build/dev/s43_probe, ram_fixed). The nominal lane's decks are the same
  circuit as before.
- **Rerun.** Die jobs mm07 and mm01 of that run again with the fix (design runs
  build/dev/s43_die_fix, the same job records), and the clean-clone CI run of 9ea362b (2026-12-25T07:08Z, SIGNOFF PASS): mm01's training now puts
  vctl at 0.3850 V where its transistor lane settles at about 0.387 V; the dies' margins at ff
  46.02 / 43.78 / 43.56 mV (mm01 / mm07 / mm10), with the boost search's tie repair beside it
  (docs/failures/boost-tie-lowest-code-ff.md).
