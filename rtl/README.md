# rtl/: the logic of the shortreach_pam4_rx receive slice

Synthesisable SystemVerilog, one module a file named as the file, `` `default_nettype none ``.
Top `rx_logic` (rx_logic.sv), ports as the blocks page ("Logic"), and one more: `lol` (loss of
lock), a ref_clk register, since a stopped oscillator stops every word_clk register, the register
port included, ORed with the word_clk register of the lost reference, since a stopped
reference stops every ref_clk register (below, "Clock domains and reset"); and
`bst_code[1:0]`, the CTLE's boost code (circuits/ctle.sp ports bst0 = bst_code[0], bst1 = bst_code[1]), a
word_clk register like the other plant controls, 2 from reset, set by the training's boost search (below)
or fixed by CFG[12:10]. The blocks page's logic table lists neither port.

| module | file | what |
|---|---|---|
| `rx_logic` | rx_logic.sv | top: reset synchronisers, raw-word register, the plant controls registered once more |
| `deser_1to4` | deser_1to4.sv | din at 2 GHz to the 64-bit raw word (4 cycles x 16) at 500 MHz; makes word_clk = clk_2g / 4; the first three cycles in a shift register, the word's load a flop; beside the word, its crossing count for cdr_vote (early + 16 - late and a crossing flag): each cycle's pair flags registered, its two half-counts a cycle later, those of cycles 0-2 loaded with the word, cycle 3's (from the word itself) and the sum on the way into word_clk |
| `pam4_decode` | pam4_decode.sv | thermometer (low, middle, high) to Gray PAM4: -3 -1 +1 +3 = 00 01 11 10, symbol n in word[2n+1:2n] |
| `cdr_vote` | cdr_vote.sv | decimated bang-bang (Alexander) votes, 4 words a vote (the specification allows 8 at most), P + I phase accumulator (a vote's three possible updates formed in two registered stages beforehand; the word's count of early - late, made by deser_1to4 and taken into word_clk with the word, compared against the window's sum kept negated, nsum_q), lock detect; a signed vote bias (the window's sum starts at it) |
| `ref_monitor` | ref_monitor.sv | the reference's side: counts the oscillator's square wave (word_clk / 8) in windows of ref_clk cycles, the 256-cycle tick of every time-out, the watchdog behind `lol`, the lost-reference flag, the watch after DONE (the oscillator counted in back-to-back windows of 4096 and of 32,768 reference cycles: a loss of lock) |
| `band_search` | band_search.sv | with lf_hold high, from the slowest band (31) toward faster ones: the band nearest 2 x ref; after the CDR's lock, the frequency check (the oscillator within +-2 counts of 1024 against the reference) |
| `offset_trim` | offset_trim.sv | with cal_en high, SAR search of each slicer's DAC code to its toggle point (its zero); fail flag per slicer |
| `train_seq` | train_seq.sv | sequencer with time-outs in reference time: band, trim, PLL wait, CDR lock, blind centring of the outer thresholds, the checks a beat cannot pass (PRBS on the live decisions, the CDR's integral off its clamp, the frequency check), done / failed |
| `prbs7_gen` | prbs7_gen.sv | PRBS7 x^7 + x^6 + 1, 32 bits a word in the decoded-word format (loopback self-test) |
| `popcount32` | popcount32.sv | the ones of a 32-bit word by a balanced tree (prbs7_check's mismatches) |
| `prbs7_check` | prbs7_check.sv | self-synchronising PRBS7 checker on the decoded bit stream; a dead link (seven zeros in a row, or any stuck level) counts as errors; saturating error count |
| `margin_scan` | margin_scan.sv | steps each data threshold, then the phase code, until the checker sees errors; steps reached each way; modes for the training (phase A's thresholds only, the phase only) |
| `link_watch` | link_watch.sv | the link watched on its live data after DONE (no known pattern): the CDR's lock flag low for 4096 word clocks, its integral at 1678 LSB (200 ppm) or beyond, slips (edge samples against agreeing middle decisions) and each data slicer's density of ones and each phase's thermometer bubbles over windows of 256 words; sticky ALARM bits and THRW's flags by slicer (below, "After DONE") |
| `eye_monitor` | eye_monitor.sv | the live eye monitor: in DONE the ninth slicer's threshold (mon_code) stepped by a successive approximation above and below each of phase A's three data thresholds; its decisions (mon_din, a 2 GHz word of its own beside the raw word) counted against the data slicer's over windows of words; each eye's opening in codes, flagged below a threshold |
| `rx_regs` | rx_regs.sv | the register map below |

## Conventions

- `din[4*u + s]`: unit interval u = 0..3 in time order, slicer s = 0 low, 1 middle, 2 high, 3 edge (half
  a UI after data sample u). Phase B samples u = 0, 2 (c180), phase A u = 1, 3 (c0), as the demultiplexer
  table of circuits/rx_lane.sp and model/plant.py. Raw word bit `raw[16*c + 4*u + s]`, cycle c = 0..3.
- Slicer k = 4 * phase + s (phase 0 = A, 1 = B), threshold code in `thr_code[8k+7:8k]`; threshold =
  (code - 128) x thr_v_per_code + thr_offset_v; a decision is 1 when the input is above it.
- Bit stream order (PRBS): symbol n = 0 first, its MSB (word[2n+1]) before its LSB (word[2n]), as
  stimulus/tx_pam4.py takes bits 2n (MSB) and 2n+1 (LSB) for symbol n.
- Rotator: a larger phase_code samples earlier (the measured lead of c0 before the reference grows with
  the code: model/cdr.py rotator_lead_s); cdr_vote's parameter `PhaseCodeDelays` = 0 says so.
- A larger band code is slower (spec).

## Clock domains and reset

- `clk_2g`: deser_1to4's input register, word builder and the word's crossing count for cdr_vote only. `word_clk` (clk_2g / 4, a flop output of
  deser_1to4 that drives the word_clk registers alone; a second flop of the same law drives the port
  `word_clk`): everything else, the register port included. The raw word is loaded when word_clk falls
  and read when it rises: half a word of setup and hold, same source, no synchroniser; the word's
  crossing count likewise (its partial counts loaded with the word, the rest and the sum on the way).
- `ref_clk`: ref_monitor's reference side. The oscillator crosses into it as one bit, the MSB of a 3-bit
  word_clk counter (a square wave of 8 word clocks, each level 4 word clocks = 32 ring periods), through
  a two-flop synchroniser; each of its edges is an event. A count is a window of reference cycles (1024
  for the band search, 8192 for the frequency check, after 32 of settling) in which the events are
  counted: a slower oscillator only gives fewer events, and a level is always seen while the ring runs
  below 32 GHz (the fastest point of the bench's ring tables, 17.5 GHz, gives 1.83 reference periods a
  level): the count cannot alias either way. The request and the count cross by a toggle and a held
  bus with two-flop synchronisers (ref_monitor.sv). The tick: the MSB of a 9-bit ref_clk counter (a
  level of 256 reference cycles) through a two-flop synchroniser into word_clk, one word clock at each
  of its edges. The watchdog: reference cycles since the last event; at 512 the oscillator counts as
  stopped. The watch: while training is done (train_seq's SDone, registered in word_clk,
  through two flops into ref_clk), back-to-back short windows of 4096 reference cycles in which the
  events are counted (512 at the rate), and long windows of 8 short ones (32,768 reference cycles,
  4096 events, summed as the short counts' deviations from 512 in 7 bits). A short count outside 512 +- 2 (every offset within 1953 ppm passes, every one
  beyond 5859 ppm fails), a long count outside 4096 +- 2 (244 and 732 ppm: every offset beyond the
  CDR's reach of 976 ppm fails), or the watchdog run out, sets the watch's loss of lock, held until
  training is neither done nor locked as the reference sees it; it crosses into word_clk through two
  flops (train_seq: fail bit 11), and the counts cross by a toggle and held buses (WATCH, WATCHL).
  `lol` = lol_q | ref_lost_q: lol_q, a ref_clk register (1 from reset), is the watchdog run out, or
  training not done and locked (train_seq's locked decode registered in word_clk, then two flops into
  ref_clk), or the watch's loss of lock; ref_lost_q is the word_clk register of the lost reference
  (no tick for 4096 word clocks), since a stopped reference stops lol_q. The two never move opposite
  ways at once (ref_monitor.sv's header).
- clk_2g's timed rate. The ring runs above 2 GHz for a moment while the PLL pulls in after lf_hold's
  release (the offset trim runs meanwhile): 2.227 GHz on the example blocks at -100 ppm, 2.145 GHz on
  the ff blocks (case max_clk_2g). The flow times clk_2g at 440 ps (2.273 GHz, flow/constraint.sdc),
  word_clk at 1760 ps with it, and every training of the logic bench checks that its fastest clk_2g
  from reset stays within that period (tb/logic_harness.py, truth.timed_clk_2g_hz reads the SDC; the
  bench prints timed_clk_2g_ghz and max_clk_2g_over_timed). Chosen over holding the logic out of use
  during the pull-in, because: (1) the clk_2g and word_clk registers cannot be kept quiet while the
  ring runs (din_q, part_q and raw_q load at every clk_2g edge; raw_q, the decoder, the PRBS
  checker's history and ref_monitor's square-wave counter, the one signal the reference counts, at
  every word clock), so "out of use" would mean holding the clock itself, a gate on clk_2g that
  stops word_clk and with it the sequencer, the register port and the count: the gate would have to
  open on a time in reference cycles, blind to the ring's frequency, with the training's steps
  moved into ref_clk; (2) the trim runs during the PLL's settling on purpose, and waiting for the
  lock band before it would lengthen every training and move it off the cycles that the model's
  training (model/) follows; (3) a constraint, with RTL forms that keep every register's value
  cycle for cycle (deser_1to4's load enable, cdr_vote's vote candidates, the word's crossing count
  made in clk_2g beside the deserialiser: docs/failures/flow-clk_2g-over-speed.md), leaves the training as it was and makes the bench the
  guard: a plant or an RTL change that takes the ring faster fails the cases. The ring's spread at
  the lock band (2.32-2.53 GHz clk_2g at the top of the control range), the bound the cases check
  beside it, is what the PLL could reach, not what the training delivers, and is not timed.
- `rst_n`: asserts asynchronously in every domain; its release is synchronised by two flops in clk_2g, in
  word_clk and in ref_clk. After reset: word 0, word_clk 0, phase_code 0, band_code 31 (the slowest band:
  the logic is never clocked above its rate), thr_code 128 each, cal_en 0, lf_hold 0, reg_rdata 0, lol 1,
  bst_code 2.
- Which registers have the asynchronous reset: the state, control and output registers only (state
  machines, toggles and synchronisers, control pulses and levels between modules, free-running counters
  that nothing else loads, every port's register and every register read through the register port).
  Datapath registers (shift registers, accumulators, counters, held data) that a start, a state's entry,
  a request or the word builder loads before they are read have none; each module's header lists its
  own. The word_clk synchroniser holds the reset registers for two word clocks after the release, so
  that the registers loaded at every word clock (rx_logic's raw_q, prbs7_check's history) are defined
  before any reset register reads them.

## Training (train_seq), with the parameters' defaults

Every time-out counts ticks of 256 reference cycles (256 ns at 1 GHz), never word clocks: a slow
oscillator times out in the reference's time. A stopped oscillator stops the sequencer with every other
word_clk register: `lol` says so (the watchdog). A stopped reference stops the ticks: no tick for 4096
word clocks (the reference lost: 8.2 us at the rate, 32 ticks; a false alarm needs word_clk above 16 GHz) fails any step but idle, DONE
included, with bit 10, and raises `lol` (the port ORs the word_clk register of the lost reference).

| step | what | ends | time-out (ticks of 256 ref cycles) | fail bit |
|---|---|---|---|---|
| band | lf_hold high; band_search from band 31 (the slowest) toward faster bands: a window of 1024 ref cycles after 32 of settling a code (128 events at the rate, 0.8 % a count), one code faster while the count is below 128; at the first count at or above it the nearer of the last two codes | done / a first count above 128 at band 31, or still below at band 0 (band_code then returns to 31) | 256 (65.5 us; the 32 windows take 34 us) | 0 (the band search failed: no code reaches the rate, or the step's time-out), 1 (the step's time-out alone) |
| trim | lf_hold low (the PLL settles meanwhile), cal_en high; 8-bit SAR per slicer, 16 words (128 samples) a code, then a check at the result | done | 32 (8.2 us) | 2 (a slicer never toggles: code 255 still 1, or code 0 still 0, at least half the time), 3 |
| pll wait | the rest of 8 ticks (2.05 us) since the band was chosen; outer thresholds at zero +- 48 | count | - | - |
| cdr | cdr_vote on (middle and edge slicers at their zeros) until its lock detect (2 windows of 64 votes with imbalance <= 20 and >= 32 active votes; it counts the votes' balance only, which a beat can satisfy: the checks below refuse a beat); at the lock band_search's frequency check starts (8192 ref cycles, through the centring) | locked | 128 (32.8 us) | 4 |
| centre | the four outer slicers: SAR (64 words a code) for the largest code where the fraction "above" among the samples the middle slicer calls positive (high slicer) or negative (low slicer) is >= 3/4, then >= 1/4: the two level medians; centre = their mean. An outer median beyond the DAC's end is replaced by equal spacing from the inner medians (centre = zero + 2 r - d, r = inner median - zero, d = the phase's mean r). Middle and edge slicers move by the mean of their phase's two outer centres' distances from their zeros. The four slicers' counts run at once, kept as a score per slicer (4 x above - qualified / q over the code's words: the bit is kept at a score of 0 or more, with a qualified sample seen); each word's counts are registered and added a word clock later, the code judged in the word clock after its last word; then one shared unit forms one slicer's result a word clock, from registers only: the four outer centres (4 word clocks), then the middle and edge slicers (4 word clocks). No path runs from the word to a centre within one word clock | both passes | 64 (16.4 us from the CDR's lock) | 5 (medians fewer than 4 codes apart: no eye), 6 |
| boost search (skipped with CFG[12]) | for each boost code, 2 (the default) first, then 0, 1, 3: the code set, every slicer at its zero and the outer ones at zero +- 48, 256 words of settling (the CDR's lock point moves by at most 4.1 codes between codes on the tt pulses of tests/cases/blocks_tt_boosts_*.json, at 0.078 code a word), the centring above (no wait for the lock), then margin_scan in mode 1 (phase A's low, middle and high thresholds, up and down, the checker on the live decisions): score = the least of the six results. A centring without an eye scores 0 and fails nothing. The default code (2) is kept unless another scores more than 2 steps above the code kept so far, codes 0, 1 and 3 taken in that order (the scan's noise reaches 2 steps at most: train_seq.sv, "After DONE") | the four codes | - (counts of words) | - |
| chosen code | the best code set, the thresholds as above, 256 words, the CDR's lock, the centring; the clamp check (bit 8) restarts here | the centring | 128 (the lock), 64 (the centring) | 4, 5, 6 |
| bias search | margin_scan in mode 2 (the phase item: up steps u sample earlier, down steps d later) at the present bias; u = d ends it; else the bias moves by the step (16, 8, 4, 2, 1), down when u > d, up when u < d; 768 words of settling (three lock windows), then the next scan when the CDR is locked, else the step was too far and the bias moves back by the next step without a scan. At most five scans; the bias stays within -31..+31 and is held after DONE | u = d, or the step of 1 | - (counts of words) | - |
| last centring | the thresholds as above, 768 words, the CDR's lock, the centring at the final bias | the centring | 128, 64 | 4, 5, 6 |
| check | 8 words of settling, then the PRBS checker cleared and run on the live decisions (CFG's loopback overridden) for 1024 words (32,768 bits, 129 PRBS7 periods): any error fails; the CDR's integral must not touch its clamp (+-8192, cdr_vote's IntegMaxLsb) from the lock to the check's end | 1035 words | - (a count of words) | 9 (PRBS errors), 8 (integral at its clamp) |
| freq | the frequency check's count (started again at the last centring's lock: the chosen boost code and bias; with the boost fixed, at the first lock): within +-2 of 1024 events in 8192 ref cycles (+-1953 ppm; with a count's uncertainty below one, every offset within 977 ppm passes and every one beyond 2930 ppm fails) | the count | 64 (16.4 us) | 7 (outside the window, or no count in time) |
| done | locked = done (every loss leaves DONE: `lol` latched until the next DONE; see "After DONE"); failed instead when bit 7, 8 or 9 is set (each check's bit is kept). In DONE the reference's watch keeps counting the oscillator (4096 reference cycles a short window, 512 +- 2 events; 32,768 a long one, 4096 +- 2): a count outside either, or the oscillator stopped for 512 reference cycles, is a loss of lock: `lol` high at once (a ref_clk register), then failed with bit 11; a lost reference fails with bit 10. Either counts in LOSS (sticky). With CFG[9] (relock) a loss of lock by the watch starts a new training at once, as CTRL[0]; a lost reference does not | a loss | - | 11 (loss of lock after DONE), 10 |

## After DONE (link_watch, train_seq)

`locked` is DONE alone and every loss takes the sequencer out of DONE, so `lol` stays high until a
training ends DONE again (before, `locked` and `lol` followed cdr_vote's lock flag, which an
in-specification step of the transmitter drops for 768 word clocks). A loss is any of: the reference's
watch (fail bit 11), a lost reference (bit 10), or an alarm of link_watch, each counted in LOSS and
named in ALARM. With CFG[9] (relock) the new training waits 4 ticks (1.02 us) in FAILED first, so the
fail bits can be read. link_watch's alarms and why each bound (link_watch.sv's header has the sums):

| alarm | what it reads | window | bound | latency | catches | cannot catch |
|---|---|---|---|---|---|---|
| lock | cdr_vote's lock flag | - | low 4096 word clocks in a row | 4098 word clocks | a CDR that stops balancing its votes | a beat whose votes balance (below) |
| beat | cdr_vote's integral | - | 1678 LSB, 200 ppm (+-100 ppm needs 839) | 2 word clocks after it passes | an offset the CDR follows beyond 200 ppm; a beat whose integral climbs to its clamp | a beat whose integral stays low (below) |
| slip | pairs of agreeing middle decisions whose edge sample disagrees | 256 words (3840 pairs) | more than 32 (0 seen on every healthy record, 100 at +1500 ppm) | 2 windows + 2 word clocks | a beat (the sampling instant sweeps the UI: at +1500 ppm once every 42 words) | a slip rate below one a window |
| density | each data slicer's ones | 256 words (2048 samples a slicer) | 2048 p +- 256 (p = 3/4, 1/2, 1/4 low, middle, high) | 2 windows + 2 word clocks | a threshold off its eye by a level or more (stuck DAC) | a threshold off by less than half a level |
| bubble | a higher slicer 1 where the lower is 0, per phase | 256 words | more than 128 | 2 windows + 2 word clocks | a threshold crossed past its neighbour | - |
| eye | the eye monitor's readings (phase A), each against the eye's first reading since the training or the enable | a whole scan (1476 word clocks at the reset settings) | below 13/16 of the reference | 2 whole scans + 2 word clocks | a noise rise that closes phase A's eyes | phase B's eyes; a data threshold moved within its eye |

Every alarm of link_watch runs while DONE and no margin scan runs (the scan moves the thresholds and
holds the CDR's votes on purpose); the windows restart 16 word clocks after a scan ends. Each alarm
sets fail bit 12 (FAIL2[4]) as it takes the sequencer out of DONE.

## Margin scan (margin_scan), with the parameters' defaults

Started by CTRL[1] once training is done (mode 0, every item), or by train_seq in its boost search (mode 1:
items 0..2, phase A's thresholds) and its bias search (mode 2: the phase item alone); the items a mode leaves
out read 0, so after a training the MARGIN registers hold its last phase scan. Items in order: thresholds A low, A middle, A high, B low,
B middle, B high (the edge slicers do not decide data and are not scanned), then the phase code.
Each item: up, then down, one code a step: 6 word clocks to the checker (thresholds) or 32 (phase:
the PLL's move), then a dwell of 16 word clocks (256 symbols: each phase sees every symbol of a
PRBS7 period); the first dwell with a checker error ends the direction, and the result is the steps
before it (64 at most, or the DAC's end). During the phase item the CDR's votes are held and its
integral keeps rotating the phase at the learnt frequency offset; between phase steps the scan returns to
the trained phase with the votes free for 32 word clocks (RecentreWords), so that no hold outlasts one
step.

## Eye monitor (eye_monitor)

Two more ports: `mon_din[1:0]` in (clk_2g, the monitor's demux12 outputs: [0] phase A's first
interval of the 2 GHz period, u = 1, [1] its second, u = 3; taken like din, into a 2 GHz word of
its own loaded with the raw word) and `mon_code[7:0]` out (the monitor's threshold DAC, a word_clk
register, 128 from reset and whenever the monitor does not run). The monitor slicer samples on
phase A's data clock c0 beside the data slicers 0, 1, 2 (A-low, A-middle, A-high); the data
slicers, their thresholds and the word are not touched.

It runs while EYECFG[0] is set (from reset), training is DONE and no margin scan moves the data
thresholds; each start is a whole scan from eye 0. For eye k (against data slicer k at its code
T_k): above T_k, then below, a successive approximation over the distance d = 0..63 (six trials,
from 32 down): the code T_k + d (T_k - d; held within 0..255), 8 word clocks to settle, then a
window of 16 << EYECFG[2:1] words (32 from reset: 256 phase-A symbols, two PRBS7 periods) in which
the symbols whose monitor decision differs from slicer k's are counted; a trial is kept when the
count is below EYECFG[7:3] (4 from reset). The two decisions differ exactly when the sample lies
between the two thresholds, so the count only grows with d, and the search finds, each way, the
largest distance whose window stayed below the count. The eye's reading is up + down + 1 codes
(EYEk), flagged (EYESTAT[4+k], and the sticky EYESTAT[7]) when below EYECFG[15:8] (20 from reset,
about 40 mV). A whole scan takes 3 x 2 x 6 x (8 + 32) = 1440 word clocks at the reset settings
(2.9 us); 1518 word clocks from the EYESTAT read before a scan to the read that saw it end in each
eye_monitor case of the signoff sim runs build/dev/e_logic and e_logic2 of 2026-12-23 (EYESTAT read
every 64). Each scan takes 3 x 2 x 6 x (8 + 32 + 1) = 1476 word clocks with each trial's decision.

Each eye's first reading after a training starts (train_seq's band start, the port new_i) or after
EYECFG[0] returns to 1 is its reference; a later reading below 13/16 of it (16 open < 13 r, eye_monitor.sv
[R]) pulses drop_o, which link_watch takes as its eye alarm (ALARM[7]: the sequencer leaves DONE,
fail bit 12). A training's start also clears EYESTAT[3] (valid) and the flags.

| address | name | access | bits |
|---|---|---|---|
| 0x2C | EYECFG | rw | [0] enable (1), [2:1] window 16 << n words (1: 32), [7:3] the edge's count a window (4), [15:8] the flag threshold, codes (20); reset 0x1423 |
| 0x2D | EYESTAT | r, w1c [7] | [0] busy, [2:1] the eye under way, [3] a whole scan done since the training started (cleared at each training's start), [6:4] eyes 0..2 flagged (the latest reading below the threshold), [7] sticky: a reading below the threshold since the last clear (a write with bit 7 set clears it), [15:8] whole scans done (saturating at 255) |
| 0x2E..0x30 | EYE0..EYE2 | r | [7:0] eye k's reading, up + down + 1 codes (0 until its first scan) |
| 0x31..0x33 | EDGE0..EDGE2 | r | eye k's up distance [15:8] and down distance [7:0], codes |
| 0x34 | EYEMIN | r | [7:0] the least of the three readings, [9:8] its eye (the lower on a tie) |
| 0x35 | EYELAST | r | the last window's code [15:8] and its count [7:0] (saturating at 255) |

## Register map

The datasheet, section "Registers (rx_regs)", holds the register map (addresses, access, bits);
rtl/rx_regs.sv implements it (reg_addr[5:0], 16-bit data, reads registered: data one word clock
after the address). Changed to make the logic safe from every start: CFG[4:0], once the band search's start code, is reserved
(writes ignored, reads 0: the search always starts at band 31); FAIL2 (0x1D) holds the sequencer's fail
bits 8..10 in [2:0]; STATUS[14] is lol and STATUS[15] the lost reference (both as word_clk sees them);
COUNT holds events (4 word clocks each) of the last window: 128 at the rate in a band window, 1024 in
the frequency check's. Changed for the loss of lock after DONE: FAIL2[3] is fail bit 11 (loss of lock after DONE); CFG[9]
relock; LOSS (0x1E): [0] sticky loss of lock after DONE (bit 10 or 11 raised in DONE), [15:8] their
count (saturating at 255), both cleared by a write with bit 0 set; WATCH (0x1F): events in the
watch's last short window (512 at the rate); WATCHL (0x20): its last long count less 4096, two's
complement (0 at the rate; the sum of the eight short counts' deviations, each modulo 16, exact
while every short count is within 512 +- 7). Changed for the boost and bias searches: CFG[12] fixes the boost code at
CFG[11:10] for the next training and skips the boost and bias searches (the bias stays 0; with code 2 the
training without those searches, cycle for cycle); BOOST (0x21) [1:0] the port bst_code; SCORE01 (0x22) the
scores of codes 0 [7:0] and 1 [15:8], SCORE23 (0x23) of codes 2 and 3 (0 for a code whose centring found no
eye, all 0 without the search); BIAS (0x24) the CDR's vote bias, two's complement sign-extended to 16 bits.
The datasheet's map does not list them yet.
The link watch (link_watch.sv, "After DONE" below): ALARM (0x25) [7:0] sticky alarms after DONE, a write
clears the bits written 1: [0] lock (the CDR's lock flag low for 4096 word clocks), [1] beat (|integral|
at or beyond 1678 LSB, 200 ppm), [2] slip (more than 32 slips in a window), [3] density (a data slicer's ones
outside its bounds: THRW[7:0]), [4] bubble (THRW[15:8]), [5] the reference's watch (fail bit 11 raised),
[6] the reference lost in DONE (fail bit 10), [7] eye (the eye monitor: an eye's reading below 13/16 of its
own reference, eye_monitor.sv [R]). FAIL2 (0x1D) [4] is fail bit 12: an alarm of link_watch took the
sequencer out of DONE (ALARM [4:0] or [7] names which). THRW (0x26): [k] slicer k's density out of bounds (k = 4
phase + s: 0, 1, 2 phase A low, middle, high; 4, 5, 6 phase B), [8 + k] the bubble of the pair (k, k + 1)
(k = 0, 1, 4, 5); [7:0] cleared with ALARM[3], [15:8] with ALARM[4]. INTEGPK (0x27): the largest
|integral| since DONE was last entered (LSB 2^-12 code a vote: 839 is 100 ppm). SLIPPK (0x28): the
largest window's slips since DONE was last entered. 0x29..0x2B are reserved (read 0). Every register
reads 0 from reset (WATCHL included: its held long count has the reset).

## Checks

- `verilator --lint-only -Wall --top-module rx_logic rtl/*.sv` (`make lint`): clean. The only waivers are signals named
  `unused_*` (Verilator's UNUSED check accepts the name), each with its reason in a comment: bits of
  reg_wdata without a meaning (rx_regs), bit 0 of the rounded sum (train_seq), trim_busy (rx_logic).
- tests/test_logic_bench.py compares the default boost code: rx_logic's bst_code reset, train_seq's
  BoostCodeDefault, tb/bench.py's BOOST_RECORD_CODE and benches/blocks/common.py's BOOST_DEFAULT_CODE.
- tests/test_logic_bench.py compares rx_logic's CdrIntegMaxLsb (given to train_seq's clamp check) with
  cdr_vote's IntegMaxLsb default, which rx_logic instantiates.
- tests/test_logic_bench.py reads flow/constraint.sdc's clk_2g_period through truth.timed_clk_2g_hz
  (the figure every training is checked against), which refuses a file without the one line.
- `yosys -s tb/synth_check.ys` (read_slang, synth -top rx_logic, no latch (select -assert-none),
  check -assert: no multiple driver, no combinational loop), then stat.
- The bench: tb/run_logic.py (cocotb 2.1, closed around model/plant.py): its cases on one Verilator
  5.046 build a run, but the two that need four-state values (the reset case's X or Z outputs and
  WATCHL's defined reads, run_logic.ICARUS_CASES) on Icarus 13; see tb/.
