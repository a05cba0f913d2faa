# bench model: its CPU seconds far above the aim of 200 a corner

- Seen (model_cpu_s at tt / ss / ff in clean-clone CI runs; recorded 2026-12-23): 548 / 541 / 542
  for 0b11a81, before the drift tour; 696.7 / 632.1 / 628.3 for f51576d, with the drift tour;
  483.9 / 444.0 / 446.9 for 7f370b3 from 2026-12-21T21:33Z, on a machine faster a CPU second (bench
  rotator, unchanged, 426-453 CPU s there against 508-529 on the machine of the runs before, about
  16 % more); 1268.1 / 1231.8 / 1176.0 for 2971c0b from 2026-12-22T02:15Z, with five host channels
  (each its front end at four boost codes, a training with the boost and bias searches and a hold:
  50-162 CPU s a job, <channel>_cpu_s) and the longer training (30-41 thousand word clocks);
  1104.1 / 1066.0 / 1048.8 for 55e96db from 2026-12-22T13:40Z, with the ring's random-jitter
  transient of the measured budget, on a machine faster a CPU second than the run before (bench
  rotator 408-423 CPU s against 508-529); 1740.7 / 1705.6 / 1679.2 for 8aadf48 from
  2026-12-22T19:02Z, with the rotator's 256-code law (rotator_law_cpu_s 452-474) and the slicers'
  noise deck (62-64 CPU s), on a machine slower a CPU second (bench rotator 504-521 CPU s a corner
  against 458-480 and 408-423 in the two runs before); 1978.0 / 1926.8 / 1900.3 for 468c1cc from
  2026-12-23T01:43Z, with the frequency check's longer training counted again at the chosen code
  (some 1,970 word clocks) and the eye monitor's decisions in the plant (rotator_law_cpu_s
  455-481, bench rotator 469-488 CPU s a corner); 1644-1713 for b8e8322 from 2026-12-23T13:00Z.
- Cause: the block benches in ngspice and the trainings in Icarus; the model's own figures are
  23.4-27.4 CPU s. Each measured addition to the budget or the family (the drift tour, the host
  channels, the ring's jitter, the 256-code law, the slicers' noise) added its decks.
- Open: the aim stays unmet (`signoff/pending`, target-model_cpu_s).
