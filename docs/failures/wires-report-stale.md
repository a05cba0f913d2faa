# The doubled-wire report described the ring before its repair

- Seen: the page "Every wire load doubled" stood as generated from the signoff run of b8e8322
  (2026-12-23), after the ring's cross-coupled inverters went to 7/7, its Npdc to rvt and its
  floor to 6 fins (2026-12-24). It gave 12.5 % of the band codes spare above 4 GHz at tt, ss and
  ff with every wire doubled, and told a layout that 0.3 fF of wire on each ring node and band
  plate net keeps at least 10 % spare at each end at every corner. The clean-clone CI run of
  1db7070 read ring_spare_high_wires_doubled 9.375 % at ss (3 codes), below the row's 10 %; its
  lane and rotator rows were the old run's too (the lane's eye at ss 91.93 mV in the page, 103 mV
  in that run's results).
- Cause: two. The page is written by `make wires` from a run's folders, and the results commits
  of the clean-clone CI runs of d50fc4a and 1db7070 regenerated the README's and the datasheet's
  tables (`make results`) but not this page, nor the margin-scan page and the plots. And the
  page's section "What a layout must hold" was a fixed text in its generator: it named "this
  run's doubled rows" but did not read them, so no regeneration would have corrected it.
- Fix: the generator judges the run's doubled figures against the doubled-wire rows' own limits
  (read from the specification's locked limits file): 0.3 fF is the ring's budget only where 4
  GHz is covered and both spare rows are met at every corner, and otherwise the page names each
  corner and row that misses and says that a layout must keep those nets below 0.3 fF; the
  clock buffers' inputs follow the ring's verdict, the band order and the rotator's INL follow
  their own figures. The attributions to nets, which come from design runs of 2026-12-19, say
  which state of the blocks they measured. Tests in tests/test_make_wires.py. The page, the
  results tables, the margin-scan page and the plots were regenerated from one clean-clone CI
  run.
- After: the page, generated from the clean-clone CI run of 9cd2d0e (2026-12-26, SIGNOFF PASS),
  gives the ring's spare above 4 GHz with every wire doubled as 12.5 / 9.375 / 12.5 % at tt / ss /
  ff and says that 0.3 fF is not the ring's wire budget, naming ss and row
  ring_spare_high_wires_doubled; the lane's eye at ss with doubled wires reads 103 mV, the
  rotator's INL 4.554 LSB, as the results tables of the same run.
