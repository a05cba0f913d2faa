# ring_osc: the common-mode latched state held, and two dies' bias chains collapsed

**Seen.** Bench ring_start (new: rx_lane's bias block, ring, four clock buffers and loop filter of
24 dies, the nominal one and mm01 ... mm23 of benches/mismatch.py, started by a power-up from 0 V
at band 31 and at the lock band, and from the common-mode latched state as a settled operating
point) on the ring as it stood, at tt: starts_all_oscillate 0, 20 of 72 cases failed (signoff sim
run build/dev/ring_start_tt of 2026-12-24 in the bench's branch worktree, 1109 CPU s):
- from the latched operating point 16 dies sat there for the whole run, the nominal one among
  them (r0 = r180 = 0.53 V, ra2 = rb2 = 0.18 V); the 8 whose operating point did not land on the
  latched state oscillated;
- after both power-ups mm12 and mm21 did not run as a clock: mm12's tap r0 swung only between
  0.35 and 0.70 V (c0 4 edges in 3 ns against the nominal 12), mm21 crawled at about a quarter of
  the nominal rate.
The ring's header said the opposite of the first ("a start from the common-mode latched state ...
also ends in the complementary oscillation", the cross-coupled inverters "strong enough to break
the common-mode state"): its block script's cm start set the taps by .ic with uic and every other
node at 0 V, so the bias and starving nodes swung at the start, which is not the latched state.

**Cause, 1: the latch.** Each single-ended ring is an even loop of four inverters, so a_k = b_k
(stage 1 high, 2 low, 3 high, 4 low) is a DC state; the cross-coupled inverters (3 fins against
the main inverters' 7, sharing the stage's header and footer) load the common mode too little to
take its loop gain below one. Design runs with the cross-coupled inverters at 5, 6, 7 and 9 fins
(copies of the tree, benches/ring_start.py --dev at tt, the cm start on all 24 dies, 2026-12-24):
at 5 and 6 fins every die but mm12 and mm21 left the latched point at tt, but at ff with 5 fins
mm09 stayed latched (0 edges); at 7 fins (at tt, and at ff with 50-fin starving devices) 8 to 10
of 24 dies' operating points still landed near the latched state, and every one of them left it
but mm12 and mm21, which cause 2 stalled. Each step slowed the ring (lock band 9
-> 8 / 7 / 6 / 5 at tt for 5 / 6 / 7 / 9 fins) and took codes above 4 GHz: bench ring at tt,
spare_high 9.4 % with 5 and 6 fins, 6.25 % with 7 (limit 10 %).

**Cause, 2: the bias chain.** Runs with a die's draws kept on one group of devices alone (design
runs of 2026-12-24 in a copy of the tree): the ring's bias chain alone reproduces both stalls; the
headers', footers', inverters', band switches' and clock buffers' draws alone do not. Npm's drain
dpm sat 0.094 V below vdd on the nominal die, at the edge of triode, and the loop Nnd -> vn -> Nxc
-> Npdc -> vpc -> Npc -> dpm -> Npm -> Nnd has positive feedback there: on mm12 (Npc -29.4, Nxc
-11.0, Npd +12.6, Nnd +7.5 mV) and mm21 (Nnd +26.3, Nxc -12.5, Ncas -22.6 mV) vpc rose to 0.48 /
0.50 V, Npm kept 15-20 mV of vds, Nnd carried 6.5 / 7.5 uA against 28 uA and a footer 9-19 uA
against 99 uA, so the ring's low level stopped at 0.14-0.24 V.

**Fix.** The cross-coupled inverters at 7/7 fins (equal to the main inverters), Npdc an rvt
device (its |vgs| some 0.49 V against slvt's 0.31-0.35 V, so Npm keeps about 0.2 V of vds, 0.15 V
on mm12 and mm21), and the floor Nfl at 6 fins (27 uA), which gives back the codes above 4 GHz
that the heavier cross-coupled inverters took (3 codes at tt with 5 fins). The alternative of more
starving current (headers and footers at 50 or 54 fins with 7/7 cross-coupled inverters) gave
12.5 % spare above at every corner but 9.4 % at ss with every wire doubled and +1.44 GHz/V of
supply sensitivity there with 54 fins, and left mm12 and mm21 stalled. The block script's cm start
and its figure cm_start_oscillates are gone (bench ring_start judges that start).

**After.** Bench ring_start: 0 of 72 cases failed at tt, ss and ff (signoff sim run
build/dev/r41_ring_start_tt, design runs r41_ring_start_ss, r41_ring_start_ff of 2026-12-24).
Bench ring at tt (signoff sim run build/dev/r41_ring_tt): spare 68.75 / 12.5 %, lock band 8,
-0.701 GHz/V, doubled wires 68.75 / 12.5 %; at ss with every wire doubled 9.375 % above 4 GHz
(design run build/dev/r41_ring_ss_cw3), the stretch row missed (signoff/pending). Bench rotator,
model and lane at tt and bench model at ss (signoff sim runs r41_rotator_tt, r41_model_tt,
r41_lane_tt, r41_model_ss): every row met; jtran 7.56 / 7.96 MHz and 0.51 / 0.38 dB at tt / ss,
lane sampling margin 49.4 mV and the ch10db lane's 49.2 mV at tt. Margin: with mm21's ring draws scaled by 1.3 its
power-up at the lock band stalls again (the subthreshold mirror: Nnd's +26 mV alone takes its
footers to 57 % of the nominal current); the next lever is a higher current density in Nnd and
the footers at the same mirror ratio, not tried.
