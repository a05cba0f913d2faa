# loop_filter: preset far from vdd/2, PLL did not pull in

**Seen.** First closed-loop run of the rotator bench (tt, behavioural VCO at 8 GHz/V, free-running
1 % slow at the preset; dev driver `build/dev/rotator/loop_check.py tt 0 8e9 -1`, run folder
`build/dev/rotator/loopdev/tt/loop_k8`): while `hold` was high `vctl` sat at 0.299 V instead of the
intended 0.350 V, and after release the loop slipped cycles for the whole 60 ns run (not locked).
A DC check of the filter alone with `hold` high (`build/dev/rotator/lf_check.py`) gave a preset of
0.3316 V (tt), 0.3042 V (ss), 0.3541 V (ff) against vdd/2 = 0.350 / 0.3325 / 0.3675 V.

**Cause.** The preset divider was 2k + 2k behind an nmos_lvt and a pmos_lvt switch of 8 fins
each. The pmos switch has the higher on-resistance, which pulls the divider low (most at ss, hot);
on top of that the pump current (up to +-20 uA into a ~1.5 kohm source) moved the held voltage by
up to ~30 mV. The XOR phase detector has no frequency detection, so 50 mV of preset error
(~400 MHz at 4 GHz) is far outside its pull-in range.

**Fix.** Divider 1k + 1k, pmos switch 14 fins, nmos switch 10 fins (their on-resistances about
equal), so the preset is a ratio of equal resistors and the source resistance is lower.

**After.** `lf_check.py`: preset 0.3535 V (tt), 0.3281 V (ss), 0.3754 V (ff), within 8 mV of
vdd/2; source resistance 0.88 / 1.18 / 0.70 kohm, so +-20 uA of pump current moves it by at most
~24 mV (ss). Static current while held 218 uA (tt). The same closed-loop run then locked: lock
time 44 reference periods to within 2 codes (tt), final vctl 0.355 V.
