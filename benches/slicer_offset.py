"""Command bench slicer_offset: the eight slicers' offsets over fixed mismatch seeds, before the
start-up trim and after the trim that the logic's own offset_trim (the RTL) finds against the
transistors.

Run: `signoff sim signoff/shortreach_pam4_rx.toml slicer_offset --corner tt` (the corner's header
and netlist from $SIGNOFF_HEADER / $SIGNOFF_NETLIST, files to $SIGNOFF_DIR), or while designing
`.venv/bin/python benches/slicer_offset.py --dev --corner tt [--out DIR] [--seeds N] [--jobs J]`
(circuits/ in build/dev/h3/slicer_offset/<corner>).

Mismatch. SEEDS fixed, named seeds: integers 1 ... SEEDS named mm01 ... (benches/blocks/dac.py
seed_names), each a numpy Generator default_rng(seed). Each seed draws delvtrand from
N(0, SIGMA_V = 10 mV) for every transistor line, in file order, of a renamed copy of the ctle
(ctle_mm01), then of eight copies of slicer (slicer_mm01_k0 ... _k7) and of eight of thr_dac
(thr_dac_mm01_k0 ... _k7), as the run's cell netlist ($SIGNOFF_NETLIST) has the cells: every
device of these three cells, logic and bias devices included (the conservative reading of "each
matched device", as dac.py does), one copy an instance, so that each of the lane's eight
slicers and eight DACs has its own draw. A seed's copies are one
file, <run folder>/mm/<tag>.sp, that its decks include. The bias block, rx_term and the clock
buffers stay nominal. That a copy changes the circuit is checked: ngspice stops on an instance
parameter it does not know, the seed's CTLE offset must differ from a nominal CTLE's in the same
deck, and a seed's eight slicers must not share one threshold.

Why not one closed deck (d_cosim). offset_trim takes SettleWords + CountWords = 20 word clocks a
code, 8 codes and a check: about 180 word clocks, 360 ns. The front end that it trims (CTLE,
8 slicers, 8 DACs, 4 clock buffers, bias: 512 devices) costs about 10 CPU s a simulated ns at a
1 ps step here (build/dev/lead/chain: about 7), so a closed deck would take about an hour a seed,
30 hours a corner. So the RTL offset_trim runs in Icarus under cocotb (tb/offset_trim_cosim.py;
tb/offset_trim_lockstep.sv with one copy, Seeds = 1, with the module's default parameters, as
rx_logic instantiates it; one co-simulation a seed), and its decisions come from the transistors
another way: each time the seed's trial codes (thr_o) change, the bench runs one short transistor
trial of that seed at those codes (SeedChain, below), reads each slicer's first decision and
gives it to raw_i for every sample until the codes change again, in offset_trim's bit order
(slicer k = 4 ph + s; phase A the odd unit intervals u = 1, 3, phase B the even ones; raw bit
16 c + 4 u + s in each of the four 2 GHz cycles c: tb/offset_trim_cosim.py raw_word). The zero
codes and fail bits are the RTL's zero_o and fail_o.

One process and one ngspice a seed (issue 14, part 3). A seed's whole chain runs in its
co-simulation's process: the front end's operating points, the trim's trials, then (after done_o,
SeedChain.after_trim) the lane's and the units' bisections, all in one ngspice, its shared library
(benches/ngspice_shared.py, ctypes), where every trial loads its kind's circuit (SeedSpice),
alters the sources (codes, cal, stimulus: `alter`) and runs its transient, operating point
included (the load, about 0.03 s, makes each trial's operating point start as a batch deck's).
Bench lane's mismatched dies (benches/mismatch_lane.py) trim each die with the same chain
without its bisections (run_trim).
No source holds a node of the IP: the trials are the batch decks'
circuits, the stimulus is the same series (lane) or unit DC sources, and every trial starts from
its own operating point with the stated previous decision (.ic, released at t = 0).
  Where a deck's CPU goes (`rusage everything` on decks of the bench's dev run
  build/dev/base3_tt of 2026-12-20, tt, 3 seeds, batch `ngspice -b`, with a CI run on the 8 cores
  beside it): a trim deck 4.72 CPU s, of which netlist loading, subcircuit expansion and parsing
  0.06 s, the operating point 17 Newton iterations and 0.30 s, the transient 4.41 s (312 time
  points at the 1 ps largest step, 970 iterations, none rejected; device evaluation 3.98 s of it,
  factor 0.22 s, solve 0.07 s); an after0 lane deck alike (4.83 s: 0.04 s, 0.43 s, 4.37 s); a
  before0 unit deck 1.96 s (0.05 s, 0.34 s, 1.62 s: 124 time points). The ngspice process's own
  start and its OSDI load took under 0.1 s (a deck without an analysis: 0.03 CPU s). So a deck's
  cost is its transient: devices x Newton iterations x time points; about 30 processes a seed
  cost 1-2 % of it, and one ngspice a seed cannot take the bench to 700 CPU s a corner (issue 14's
  aim). The failure note "slicer_offset: 700 CPU seconds a corner not reached" has the attempts
  and their figures.
  What the one ngspice does save: the parse and setup of each deck and the process's start. What
  takes trials away: narrow windows first (NARROW; --full-windows turns them off, a dev check),
  each a run of its full window's own final intervals, so that the estimate, and the resolution,
  are those of the full bisection: after0 over -2.8125 ... +0.6875 mV in 3 steps (the trim puts
  it within one code below 0), after1 and before1 over T0 +-1 mV in 3 steps, before0 over
  unit_threshold_guess_v +-50 mV (on the full window's grid) in 8 steps; a threshold at a
  narrow window's end is searched again over its full window (NAME_full), then wide.

The slicers' memory. Until issue 13 a slicer's threshold after a 1 (T1) lay 2.9-8.1 mV above its
threshold after a 0 (T0) over the 30 seeds and three corners (hysteresis_min_mv / _max_mv of the
signoff runs of commit 8b4f863): the output pull-ups N17 / N19 were gated by oa / ob with their
drains on the held q / qb, so oa's gate load depended on the held decision
(docs/failures/slicer-memory-pullups.md). They are now gated by buffered copies ra / rb, and T1
is sought on both sides of T0 (HYST_SPAN_V); the bench still measures both states, as the check
that the memory stays gone (hysteresis_max_mv / _min_mv). Every deck starts each slicer in a
stated previous decision: q / qb held (.ic, released at t = 0) at it, with .nodeset guesses of the slicer's internal nodes (a slicer whose
clock is high at t = 0 gets its oa / ob held at that decision too), checked at t = 0 and just
before its first clock edge. Left to itself the operating point put q and qb at their
metastable middle, and the thresholds then wandered by up to 2 mV from deck to deck.
  Trim decks start every slicer after a 0. Noise-free at a DC input v, a slicer decides 0 forever
    when v < T0, 1 forever when v > T1, and alternates in between (T0 < T1), so its count over a
    window is 0, 64 or 128 of 128, whatever its state before: ones >= Half exactly when the first
    decision after a 0 is 1, and holding that decision for the whole window gives the RTL the same
    comparisons as the noise-free sequence. (Where T1 < T0 the sequence would keep its history;
    the bench then gives a history of 0s: hysteresis_min_mv shows whether any slicer is so.)
  Offsets are measured in both states: T0 and T1, each slicer.
A decision is q > qb READ_AFTER_S after the slicer's first rising clock edge after t = 0 (an
error when |q - qb| is under vdd / 2 then, or when its clock edge does not come within
BUFFER_DELAY_MAX_S of its tap's mean crossing). A deck in which a slicer has not decided by
then is run once more with READ_AFTER_LONG_S (NAME_long; the next edge of that clock is 250 ps
away). A trial runs to its latest tap's mean crossing + the buffer delay allowed + the read
time + TAIL_S; the allowance is BUFFER_DELAY_MAX_S in a seed's first trial of a kind, then that
trial's latest clock delay + DELAY_MARGIN_S (the lane's bisections take the trim's: the same
circuit and clocks).
Operating points. Every trial of a seed, kind (the trim's, the lane's, the units') and stated
previous decision takes as .nodeset the node voltages at t = 0 of the seed's first trial of that
kind and state, which writes them all (SeedSpice._write_guesses, SeedSpice._guess), except the nodes that
a trial sets itself (cal, code inputs, DACs, the units' and lane trials' sources, the slicers'
state: copied_node); each DAC's bit inverters get their guess from the code. A seed's first
trial of a kind and state takes its own of the other state, else the run's first seed's, when
there are any, else it solves from the state guesses alone (gmin stepping, some 300-400 Newton
iterations). A starting guess only: each trial still solves its own operating point, in some
5-20 iterations (a guess at the wrong rail sends Newton back to gmin stepping). A trial whose
operating point fails in the seed's ngspice is run as a batch deck (NAME_batch, `ngspice -b`,
the deck that the trial's circuit and sources make: lane_deck, trim_deck, unit_deck), with its
rescues: once more (NAME_rescue) with OP_RESCUE (finer gmin and source stepping; the tolerances
stay), and if that fails too once more without the slicers' internal-node guesses (NAME_fresh),
last without them and with OP_RESCUE (NAME_fresh_rescue); decks_batch counts them. --dev
--no-guesses solves every operating point afresh: 2 seeds at tt gave the same offsets, zero codes
and figures with and without the guesses (build/dev/h3/check_guesses, batch decks).
Time step: STEP_S = 1 ps. Against 0.5 ps (and 0.25 ps) the 1 ps thresholds of one seed moved by
at most 0.8 mV at code 128 (one slicer at +94 mV; the others 0.2 mV) and 0.5 mV at the zero
codes; 2 ps moved them by up to 4.9 mV (scratch runs build/dev/h3/scratch/diag_step*).

Trim deck (trim_<tag>_NN), the trim's own condition: the bias block from the bench's 20 uA
(benches/parts/bias_source.sp), rx_term with each pad held at rx_term's common mode
(PAD_CM_FRACTION of vdd, zero differential) through 50 ohm, the seed's CTLE with cal = 1 (its
input nulled: its own offset at its output), the seed's eight thr_dacs at the trial codes and
eight slicers placed as circuits/rx_lane.sp places them (common.lane_lines, the cell renamed),
q / qb loaded by a demux12 input stand-in (1 fF + cwire), div2 #1's clock pins by 0.3 fF on c0
and c180; four clk_buf as in the lane from 4 GHz sines behind 50 ohm standing for the ring taps
r0 r90 r180 r270 (slicers 0-2 on c0, 3 on c90, 4-6 on c180, 7 on c270). The taps are in
quadrature from t = 0: tap c0 crosses its mean rising T_LEAD_S after t = 0, the others 62.5 ps
apart, and each buffer's AC-coupled input x starts (.ic, released at t = 0) at vdd/2 plus 0.96
times the tap's swing at t = 0 (its self-biased switching point, near vdd/2 by the 3:2 sizing,
plus the coupled swing), so every buffer starts settled; the slicers whose clock is high at t = 0
(c180, c270) hold their stated decision in the operating point and reset before their first
rising edge. The deck's v(sp) - v(sn) at t = 0 is the CTLE's cal-mode offset.

Offsets (referred to the slicer input, mV), with the CTLE in data mode (cal = 0) and zero
differential at the pads, after a previous 0 and after a previous 1; the printed maxima take the
worse of the two (the threshold that data meets after either decision), the sigmas and the
*_mid_* figures their mean.
  After trim, in the lane (lane decks after0_<tag>_NN, after1_<tag>_NN): the trim deck with
    cal = 0, the slicers at the zero codes that the RTL found, and each slicer's inputs behind a
    pair of series DC sources that add v_k to the CTLE's differential output (ip<k> = sp + v/2,
    in<k> = sn - v/2). A series source holds no node: the slicer still sees the CTLE's own output
    impedance, the other slicers' kick-back through it and the lane's clock phases; it is the
    measurement's stimulus, as the DC sources of measure_slicer (benches/blocks/slicer.py) are.
    The v_k at which slicer k toggles (lockstep bisection, the eight slicers of a seed in one
    deck) is its offset. after0 bisects AFTER_STEPS over -AFTER0_BELOW_V ... +AFTER0_ABOVE_V
    (the trim decks put it within one code below 0); after1 HYST_STEPS over after0 +-
    HYST_SPAN_V.
  Before trim, in units (unit decks before0_<tag>_NN, before1_<tag>_NN; every DAC at code 128): the
    CTLE's data-mode output offset ctle_out_offset = v(sp) - v(sn) and common mode from an
    operating point of bias + rx_term + the seed's CTLE (fe_<tag>, pads held as above); each
    slicer's threshold T from a deck of the seed's eight slicer + DAC pairs, each driven by its own
    DC source pair through 500 ohm a side (the CTLE's output resistance stand-in, as
    measure_slicer) at that common mode, clocked as in the lane (0-2 on one clk_buf with a div2
    pin, 3 on one, 4-6 on one with a div2 pin, 7 on one) from four taps that rise together (the
    groups share no node here); offset = T - ctle_out_offset. before0 bisects BEFORE_STEPS over
    +-BEFORE_SPAN_V; before1 HYST_STEPS over T0 +- HYST_SPAN_V. Units cost
    less than half a lane deck, and they serve the reported (not limited) figure; what they leave
    out is below.
  A seed with a value at the end of its window is bisected again over +-BEFORE_SPAN_V
  (WIDE_STEPS). Resolution: a window's width / 2^steps (the estimate is the middle of the last
  interval).
Why the after-trim offsets come from lane decks: units measured them first (tt,
build/dev/h3/runs/tt_units_after), and at the zero codes far from 128 (large CTLE offsets, the
DAC far from its zero) their thresholds lay up to 6.75 mV outside the one-code interval that the
trim decks' own decisions put them in; a lane deck of the worst seed (mm24) put every slicer
back inside it (build/dev/h3/scratch/lane_mm24). The units lack the lane's input common mode at
the sampling instant (the other phases' kick-back), and the threshold's gain moves with the
common mode in proportion to the DAC's differential output.
What the figures leave out: before trim, the units' lack of the CTLE's output impedance and of
the other slicers' kick-back (at code 128 the DAC adds nothing, but a slicer's own threshold moves
with the common mode too: a few mV of the reported figure); in both, the group-mates' decisions
at one common input (they sit at their own trials; holding them at +-200 mV moved a unit's
threshold by 0.2 mV, the resolution, build/dev/h3/scratch/diag_ipos); noise (the decks are
noise-free, so the trim's 128-sample majority is moot, and the real trim's toggle point between
T0 and T1 depends on the noise); the DAC's settling within SettleWords (each deck starts from
the DACs' operating point at the trial code; with the DAC's 2.2 ns time constant
(circuits/thr_dac.sp) a 64-code step, some 130 mV, has settled to about 10 % at the first counted
sample and to below 0.01 mV by the middle of the 16-word window, so the majority is not moved
unless the toggle point lies that close: an estimate, not simulated); the demultiplexer and
deserialiser pipeline (raw_i is given the decision directly); supply and bias noise.

The outer thresholds' reach (outer_codes_spare_*). The logic centres the low and high data
slicers' thresholds (k = 0, 4 low; 2, 6 high; k = 4 ph + s) some 65-81 codes from each slicer's
zero code, so a seed whose zero code lies far from 128 (a large CTLE offset) may need a code
beyond 0 ... 255 there. The distances come from the model built at the run's corner, inside this
run (benches share no results): a process of its own (model_job, started first, beside the seeds'
decks) measures the blocks as benches model and lane do (benches/blocks/measure_all.py
measure_blocks, its decks and blocks.json in <run folder>/model) and runs one training of the
logic on the model built from them (benches/lane.py train_handover, bench lane's own handover
training: rx_logic's whole training, RTL in Icarus, +100 ppm from band 31, the eight slicer offsets
zero, so that the model's zero codes are its own trim's). From its trained thr_code and its
offset trim's zero codes (the ZERO registers), each outer slicer's distance
    d_k = thr_code_k - zero_code_k (model)                   (negative for a low slicer)
and for every seed s the threshold that the same training would set on that die,
    c_k(s) = zero_k(s) + d_k         zero_k(s): the RTL's zero code against the seed's transistors
leaves spare_k(s) = c_k(s) codes under a low threshold and 255 - c_k(s) above a high one
(negative: the threshold lies beyond the DAC). outer_codes_spare_min is the least over the seeds
and the four outer slicers (issue 13's aim: at least SPARE_AIM_CODES). What it assumes: the eye
at the slicers, and so d_k, is the nominal model's on every die (the seed moves the zero code,
not the gain from the pads to the slicers, and not the DAC's step); a training that fails or does
not lock fails the bench. What the bench's --jobs counts: the model's process holds one of the
run's JOBS slots from its start to its end (it runs one simulation at a time: its ngspice decks,
then Icarus), and every seed's process (its co-simulation and its ngspice, one simulation at a
time) takes a slot from its start to its end (Slots: lock files in <run folder>/slots), so that
no more than JOBS simulations run at once. The seeds' processes use the other slots meanwhile;
the bench waits for the model's process after the seeds' last (its CPU is in cpu_s_model and
cpu_s_total, in no other cpu_s_ figure).
  Figures on the CTLE of commit a0e439e (signoff sim run build/dev/so_tt of 2026-12-20 at
  b49498e, tt, 30 seeds, SLICER_OFFSET_JOBS=2 beside other helpers' runs): the model's training
  locked after 13144 word clocks at thr_code 63 128 193 128 63 128 193 129 with zero codes 127
  (128 for k = 7), so d = -64 / +66 / -64 / +66 codes for k = 0 / 2 / 4 / 6; the seeds' zero codes
  span 39-194, and outer_codes_spare_min = -25 (seed 14, k = 4: zero code 39, the threshold at
  code -25), low -25, high -4; 5 of the 30 seeds have an outer threshold beyond the DAC (seeds 14,
  30, 6, 24, 1: -25, -22, -10, -4, -3) and 11 seed-slicer pairs of 120 (8 seeds) keep fewer than
  8 codes. The CTLE's data-mode offset has a sigma of 66.8 mV over the seeds (at most 145.1 mV),
  the slicers' and DACs' own (slicer_dac_offset_sigma_mv) 30.9 mV (at most 98.1 mV): in
  quadrature 73.6 mV against the before-trim sigma of 74.5 mV. The model's process took 310 CPU s
  (block measurements 281 s of ngspice, the training 28 s), the whole bench 3718 CPU s and 1889 s
  of wall time at 2 slots. A dev run of seeds 1-3 just before that commit (build/dev/so_dev3) gave -3.
The slicers' and DACs' own offsets (slicer_dac_offset_*): the bench's before-trim offset is the
unit threshold at code 128 less the CTLE's data-mode output offset; the unit threshold T itself
(the slicer with its DAC at code 128, mismatched, no CTLE) is what the slicers and DACs give, so
that ctle_offset_max_mv against slicer_dac_offset_max_mv shows how much of the zero codes'
spread is the CTLE's.

Prints ('name = number', stdout only):
  before_trim_max_mv, after_trim_max_mv   largest |offset| over all seeds, slicers and both states
  samples                                  seeds measured (every seed must complete, or the bench fails)
  before_trim_sigma_mv, after_trim_sigma_mv   standard deviation of the mean offsets (prev 0 + prev 1) / 2
  before_trim_mid_max_mv, after_trim_mid_max_mv   largest |mean offset|
  hysteresis_max_mv, hysteresis_min_mv     largest / least (after a 1) - (after a 0), before and after trim
  ctle_offset_max_mv                       largest |ctle_out_offset| (data mode)
  ctle_cal_data_diff_max_mv                largest |cal-mode minus data-mode CTLE output offset|
  trim_fail_bits                           sum of the RTL's fail_o bits over the seeds
  worst_seed                               seed number of after_trim_max_mv
  dac_step_mv                              the DAC's step at the slicer input (median over the
                                           slicers of (before0 - after0) / (128 - zero code))
  trim_lane_disagreement_mv                how far an after0 offset lies, at most, outside the
                                           one-code interval [cal - data - step, cal - data) that the
                                           trim decks' decisions put it in (the RTL keeps the largest
                                           code that decides 1): resolution, time-step error and the
                                           cal / data difference of the input network
  before_resolution_mv, after_resolution_mv   the coarsest bisection resolution used
  mismatch_devices                         delvtrand draws a seed
  trim_word_clocks                         word clocks from start until every copy's done_o
  decks_trim, decks_units, decks_lane      transistor trials run, each one transient (reruns included)
  decks_batch                              of them, trials run as batch decks (a failed operating point)
  slicer_dac_offset_max_mv                 largest |T| (unit threshold at code 128, both states): the
                                           slicer's and DAC's offset without the CTLE's
  slicer_dac_offset_sigma_mv               standard deviation of (T0 + T1) / 2
  outer_codes_spare_min                    least codes left beyond an outer threshold, over the seeds
                                           and the slicers k = 0, 2, 4, 6 (negative: beyond the DAC)
  outer_codes_spare_low_min, outer_codes_spare_high_min   the same of the low (k = 0, 4) and of the
                                           high (k = 2, 6) thresholds
  outer_spare_below_8                      seed-slicer pairs (of 4 x samples) with fewer than 8 codes
  outer_spare_worst_seed                   seed number of outer_codes_spare_min
  outer_distance_codes_min, outer_distance_codes_max   least / largest |d_k| of the model's training
  model_lock_word_clocks                   that training's lock time (word clocks from reset)
  cpu_s_front_end, cpu_s_trim, cpu_s_units, cpu_s_lane   CPU seconds of each part of the seeds'
                                           chains, summed over the seeds' processes (each its own,
                                           ngspice inside it; the front end's part from the
                                           process's start, the trim's with the RTL in Icarus)
  cpu_s_model                              the model's process: block measurements and training
  cpu_s_total                              the whole bench, every child's CPU included
Writes <run folder>/slicer_offsets.json: per seed and slicer the offsets before and after, after a
0 and after a 1 (mV), zero code, fail bit, the trim's steps (codes, decisions, cal-mode CTLE
offset) and the outer slicers' spare codes; the model's thr_code, zero codes and distances.
Cost. Before issue 14 (batch decks, signoff runs at tt / ss / ff, 4 decks at once on the shared
8-core machine; copies in build/dev/h3/runs/<corner>): 1908 / 1886 / 1840 CPU s a corner, 507 /
508 / 492 s of wall time; the trim decks 39-46 % (270 decks of 512 devices and about 0.3 ns,
2.7-3.2 s each), the lane decks 31-40 % (240 decks, 2.4-3.2 s), the unit decks 21-23 % (390
decks of 490 devices and about 0.12 ns, 1.0-1.1 s); at ss in signoff sim run
/work/wt_dac/build/dev/so_ss of 2026-12-20 under load 3734 CPU s. A trial costs devices x Newton
iterations x time points (1 ps steps; the split above); the copied operating-point guesses cut
its operating point from some 300-400 iterations to 5-20 (a 2-seed run at tt: 156 CPU s with
them, 195 without, build/dev/h3/check_guesses). Since issue 14 (one ngspice a seed, narrow
windows, shorter trial ends): 26 trials a seed (9 trim, 6 lane, 11 units; 32 before) and 19 % less
simulated time (16927 against 20865 ps over seeds 1-3: dev runs build/dev/lib3m_tt and
build/dev/base3_tt of 2026-12-20, every printed figure the same). CPU seconds follow the load
more than the trials: signoff sim run build/dev/so_tt_i14 of 2026-12-21 at acda4a2 (tt,
SLICER_OFFSET_JOBS = 2, load average 8-20 beside other runs) took cpu_s_total 3499.9, the CI run
of a613b53 at tt (the batch bench, a higher load) 4285.1, with the same figures within their
resolutions; its lane trials cost 7.1 CPU s each against the trim's 4.8, their operating points
in gmin stepping from guesses of the other mode or state. With each kind and state's own
guesses (SeedSpice._guess), signoff sim runs build/dev/so_ss_m, so_ff_m and so_tt_m of
2026-12-21 at 2c0285d (SLICER_OFFSET_JOBS = 3, load average 4.3-10.2 beside bench lane runs)
took cpu_s_total 3023.3 / 3480.5 / 3774.4 at ss / ff / tt (trim 1182.9 / 1418.8 / 1532.8,
units 622.3 / 624.7 / 689.7, lane 881.1 / 1104.2 / 1210.0, model 288.0 / 280.5 / 287.9), 31 / 49
/ 92 of some 780 trials in gmin stepping (180 in so_tt_i14), so_tt_m's figures and thresholds
those of so_tt_i14 exactly; its trim trials cost 3.5 CPU s among the first seeds and 5.5 among
the last as the load rose. 700 CPU s a corner is out of reach (the failure note
"slicer_offset: 700 CPU seconds a corner not reached").
Counts: SEEDS seeds; trim trials: one a seed each time its codes change (8 or 9 a seed); unit
trials: BEFORE_NARROW_STEPS + HYST_NARROW_STEPS a seed (BEFORE_STEPS + HYST_STEPS with
--full-windows); lane trials: AFTER_NARROW_STEPS + HYST_NARROW_STEPS a seed (AFTER_STEPS +
HYST_STEPS) (+ the full window's steps for a seed and pass at a narrow window's end, + WIDE_STEPS
for one still at the end, + a rerun of a trial with an undecided slicer or a failed operating
point). JOBS simulations at once, the model's process among them (4 under signoff, or
$SLICER_OFFSET_JOBS on a shared machine; 2 with --dev, or --jobs).
"""

import argparse
import concurrent.futures
import contextlib
import fcntl
import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES / "blocks"))
import spice_run as sr  # noqa: E402
import jobs  # noqa: E402   (run_record, run_from_record: a job file's run)
import common as blocks_common  # noqa: E402
import dac as dac_helpers  # noqa: E402

ROOT = sr.ROOT
CIRCUITS = ROOT / "circuits"
BENCH = "slicer_offset"

SEEDS = 30                      # fixed seeds 1 ... SEEDS (count)
SIGMA_V = 0.010                 # delvtrand sigma on each device (specification: 10 mV)
SLICERS = 8
CODE_BITS = 8
ZERO_CODE = 128                 # the DACs' nominal zero, every code before trim
F_CLK_HZ = 4e9                  # the ring's taps
T_CLK_S = 1 / F_CLK_HZ
TAP_AMPLITUDE = 0.45            # of vdd: the taps' swing, 90 % of vdd peak to peak (clk_buf: 60-100 %)
TAP_COUPLING = 0.96             # clk_buf's Cac / (Cac + C at x): 10 fF against 0.24 fF + cwire
T_LEAD_S = 8e-12                # tap c0 crosses its mean rising this long after t = 0
BUFFER_DELAY_MAX_S = 50e-12     # a tap's mean crossing to its slicer's clock edge, at most
DELAY_MARGIN_S = 1e-12          # later trials run to the first trial's latest edge + this + the read (the
                                # latest edge moved by 0.06 ps at most between a seed's decks of a kind,
                                # dev run build/dev/base3_tt of 2026-12-20; 6 ps until issue 14)
TAIL_S = 1e-12                  # and a run ends this long after its latest read (5 ps until issue 14)
READ_AFTER_S = 70e-12           # decision read this long after the slicer's clock edge ...
READ_AFTER_LONG_S = 160e-12     # ... or, in a deck run again because one was not yet decided, this
STEP_S = 1e-12                  # largest time step (ASAP7 needs 1 ps or less)
PAD_OHM = 50.0                  # the pads' holding sources
PAD_CM_FRACTION = 0.67          # rx_term's divider 67k / (33k + 67k): its common mode over vdd
UNIT_SOURCE_OHM = 500.0         # the CTLE's output resistance stand-in, a side
Q_LOAD = "{1f+cwire}"           # demux12 input stand-in on q and qb
DIV2_PIN_LOAD = "0.3f"          # div2 #1's clock pin (6 fins) on c0 and c180
TRIM_PREV = 0                   # the trim decks' previous decision (see "The slicers' memory")
STATE_NODES = ("oa", "ob", "sa", "sb", "da", "db", "tail")   # circuits/slicer.sp nodes set by the state
BEFORE_SPAN_V = 0.4             # before0: +-400 mV around 0 ...
BEFORE_STEPS = 11               # ... 0.39 mV (9 steps, 1.56 mV, put up to 0.8 mV of error into a memory of 0)
AFTER0_BELOW_V = 0.005          # after0 (lane): the offset sought from -5 mV ...
AFTER0_ABOVE_V = 0.002          # ... to +2 mV (the trim decks put it in [-1 code, 0)) ...
AFTER_STEPS = 4                 # ... 0.44 mV
HYST_SPAN_V = 0.002             # before1 and after1: T1 sought within T0 +-2 mV (the slicer has no
HYST_STEPS = 4                  # memory since issue 13, so T1 lies on both sides of T0) ... 0.25 mV
WIDE_STEPS = 10                 # a window's threshold at its end: +-BEFORE_SPAN_V again, 0.78 mV
# Narrow windows first, each at its pass's resolution (a threshold at a narrow window's end is
# sought again over the full window above): fewer trials a seed, the same resolutions.
# Each narrow window is a run of the full window's own final intervals (its ends on the full
# bisection's grid), so that a threshold inside it ends in the very interval that the full search
# would give: the same estimate.
AFTER0_NARROW_BELOW_V = 0.0028125  # after0: -2.8125 ... +0.6875 mV, 3 steps, 0.4375 mV (the trim puts
AFTER0_NARROW_ABOVE_V = 0.0006875  # it within one code, 2.0-2.3 mV, below 0)
AFTER_NARROW_STEPS = 3
HYST_NARROW_V = 0.001             # before1 / after1: T0 +-1 mV, 3 steps, 0.25 mV (|T1 - T0| <= 0.375 mV in
HYST_NARROW_STEPS = 3             # the signoff runs of 2026-12-20)
BEFORE_NARROW_SPAN_V = 0.050      # before0: unit_threshold_guess_v +-50 mV (on the grid), 8 steps, 0.39 mV
BEFORE_NARROW_STEPS = 8
DAC_STEP_GUESS_V = 0.00215        # the DAC's step at the slicer input for the guess: 2.0 / 2.1 / 2.3 mV at ss / tt / ff
FLIP_SPREAD_MIN_V = 1e-3        # a seed's eight before-trim thresholds differ by more than this
CTLE_MM_MIN_V = 1e-6            # a seed's CTLE offset differs from the nominal CTLE's by more
STATE_CHECK_BEFORE_S = 2e-12      # the state is checked this long before the slicer's clock edge too
STATE_MARGIN = 0.5              # a stated q / qb at t = 0 (and a decision): |q - qb| > this x vdd
LSB_FIT_CODES = 16              # zero codes this far from 128 give the DAC step (trim_disagreement)
WORD_CLOCK_PS = 2000            # the logic's word clock (500 MHz)
MAX_WORD_CLOCKS = 1000          # the trim must finish within this (count)
OUTER_SLICERS = {0: "low", 2: "high", 4: "low", 6: "high"}   # k = 4 ph + s: s = 0 the low, 2 the high data slicer
SPARE_AIM_CODES = 8             # issue 13's aim for outer_codes_spare_min (a printed figure, no locked row)
DAC_TOP_CODE = 2 ** CODE_BITS - 1
SLOT_WAIT_S = 0.05              # a deck waiting for a free slot looks again after this
JOBS_ENV = "SLICER_OFFSET_JOBS"   # under signoff: simulations at once in place of 4 (a shared machine's runs)


# ----------------------------------------------------------------------------- mismatch copies
def seed_list(count=SEEDS):
    """[(tag, seed)]: the fixed, named seeds mm01 ... (dac.seed_names)."""
    return dac_helpers.seed_names(count)


def ctle_cell(tag):
    return f"ctle_{tag}"


def slicer_cell(tag, k):
    return f"slicer_{tag}_k{k}"


def dac_cell(tag, k):
    return f"thr_dac_{tag}_k{k}"


def mismatch_cells(tag, seed, netlist, sigma_v=SIGMA_V):
    """(text, draws): the renamed copies of one seed, delvtrand on every transistor line, of the
    cells as the run's cell netlist (signoff's $SIGNOFF_NETLIST, or a dev run's circuits/) has them.

    Draw order: the ctle, then slicer k = 0 ... 7, then thr_dac k = 0 ... 7, each in file order,
    all from one numpy Generator default_rng(seed)."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed must be a non-negative integer, not {seed!r}")
    if not (isinstance(sigma_v, float) and math.isfinite(sigma_v) and sigma_v > 0):
        raise ValueError(f"sigma_v must be a positive number of volts, not {sigma_v!r}")
    rng = np.random.default_rng(seed)
    bodies = {cell: dac_helpers.subckt_text(netlist, cell) for cell in ("ctle", "slicer", "thr_dac")}
    parts = [dac_helpers.mismatch_copy(bodies["ctle"], "ctle", tag, rng, sigma_v)]
    parts += [dac_helpers.mismatch_copy(bodies["slicer"], "slicer", f"{tag}_k{k}", rng, sigma_v) for k in range(SLICERS)]
    parts += [dac_helpers.mismatch_copy(bodies["thr_dac"], "thr_dac", f"{tag}_k{k}", rng, sigma_v) for k in range(SLICERS)]
    draws = len(dac_helpers.device_lines(bodies["ctle"])) + SLICERS * (
        len(dac_helpers.device_lines(bodies["slicer"])) + len(dac_helpers.device_lines(bodies["thr_dac"])))
    return "\n".join(parts) + "\n", draws


# ----------------------------------------------------------------------------- the lane's placement
def placed(name, cell, nodes=None):
    """The line of circuits/rx_lane.sp that places instance `name`, its cell renamed to `cell`
    and, optionally, some of its nodes replaced ({position after the name, from 1: node})."""
    words = blocks_common.lane_lines([name]).split()
    for place, node in (nodes or {}).items():
        if not 1 <= place < len(words) - 1:
            raise ValueError(f"{name} has no node {place}")
        words[place] = node
    words[-1] = cell
    return " ".join(words)


def lane_clocks():
    """({slicer k: its clock net}, {clock net: (buffer instance, tap net, lag in degrees)}) from
    circuits/rx_lane.sp: the slicers' clock pin (the fifth node) and the buffers Xcb*."""
    clock_of = {}
    for k in range(SLICERS):
        words = blocks_common.lane_lines([f"Xsl{k}"]).split()
        clock_of[k] = words[5]
    buffers = {}
    for line in blocks_common.LANE_SP.read_text().split("\n"):
        words = line.split()
        if words and words[0].startswith("Xcb") and words[-1] == "clk_buf":
            tap, net = words[1], words[2]
            if not net.startswith("c") or not net[1:].isdigit():
                raise sr.BenchError(f"circuits/rx_lane.sp: clock net {net} of {words[0]} is not c<degrees>")
            buffers[net] = (words[0], tap, float(net[1:]))
    missing = sorted(set(clock_of.values()) - set(buffers))
    if missing or len(buffers) != 4:
        raise sr.BenchError(f"circuits/rx_lane.sp: clock nets {missing} have no clk_buf, or not four buffers ({sorted(buffers)})")
    return clock_of, buffers


def tap_rise_s(lag_deg, quadrature=True):
    """When a tap crosses its mean rising: T_LEAD_S, plus its lag when the taps are in quadrature."""
    return T_LEAD_S + (lag_deg / 360.0 * T_CLK_S if quadrature else 0.0)


def tap_lines(run, buffers, quadrature):
    """The four taps (sines behind 50 ohm, each crossing its mean rising at tap_rise_s), the
    buffers as the lane places them, and each buffer's x started at its settled value."""
    amplitude = TAP_AMPLITUDE * run.vdd
    lines, ics = [], []
    for net, (inst, tap, lag) in sorted(buffers.items(), key=lambda item: item[1][2]):
        t_rise = tap_rise_s(lag, quadrature)
        phase_deg = -360.0 * F_CLK_HZ * t_rise
        x0 = run.vdd / 2 + TAP_COUPLING * amplitude * math.sin(math.radians(phase_deg))
        lines.append(f"V{tap} {tap}_src 0 SIN({{vdd/2}} {amplitude:.6f} {F_CLK_HZ:.6g} 0 0 {phase_deg:.4f})")
        lines.append(f"R{tap} {tap}_src {tap} {blocks_common.R_CLOCK_SOURCE_OHM:g}")
        lines.append(f"Cw_{tap} {tap} 0 {{cwire}}")
        lines.append(blocks_common.lane_lines([inst]))
        ics.append(f"v({inst.lower()}.x)={x0:.6f}")
    lines.append(f"Cd2_c0 c0 0 {DIV2_PIN_LOAD}\nCd2_c180 c180 0 {DIV2_PIN_LOAD}")
    lines.append(".ic " + " ".join(ics))
    return "\n".join(lines)


def code_ties(codes):
    """The DACs' code inputs t<k>_<bit> held at the rails (the logic's thr_code, static in a deck)."""
    if len(codes) != SLICERS:
        raise ValueError(f"need {SLICERS} codes, got {len(codes)}")
    pins = []
    for k, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** CODE_BITS:
            raise ValueError(f"code of slicer {k} must be 0 ... 255, not {code!r}")
        pins += [(f"t{k}_{b}", bit) for b, bit in enumerate(blocks_common.bits_of(int(code), CODE_BITS))]
    return blocks_common.ties(pins)


def slicer_lines(tag, inputs):
    """Each slicer k with its DAC, both the seed's copies, placed as in the lane; inputs: 'lane'
    (sp sn, the CTLE's outputs), 'units' (sp<k> sn<k>, the unit's own sources) or 'offset'
    (ip<k> in<k>, behind the series offset sources of a lane deck)."""
    if inputs not in ("lane", "units", "offset"):
        raise ValueError(f"inputs must be 'lane', 'units' or 'offset', not {inputs!r}")
    lines = []
    for k in range(SLICERS):
        lines.append(placed(f"Xdac{k}", dac_cell(tag, k)))
        nodes = {"lane": None, "units": {1: f"sp{k}", 2: f"sn{k}"}, "offset": {1: f"ip{k}", 2: f"in{k}"}}[inputs]
        lines.append(placed(f"Xsl{k}", slicer_cell(tag, k), nodes))
        lines.append(f"Cq{k} s{k}q 0 {Q_LOAD}\nCqb{k} s{k}qb 0 {Q_LOAD}")
    return "\n".join(lines)


def clock_high_at_start(buffers, clock_of, quadrature):
    """{k: True when slicer k's clock is high at t = 0} (its buffer's x starts above vdd/2)."""
    high = {}
    for k in range(SLICERS):
        lag = buffers[clock_of[k]][2]
        high[k] = math.sin(math.radians(-360.0 * F_CLK_HZ * tap_rise_s(lag, quadrature))) > 0
    return high


def state_lines(vdd, prev, high):
    """Each slicer's state at the operating point: q / qb held (.ic, released at t = 0) at the
    previous decision `prev`; a slicer in reset (clock low) with .nodeset guesses oa ob da db at
    vdd and sa sb at 0; one evaluating (clock high at t = 0, high[k]) with oa / ob held (.ic) at
    that decision too (q = 1 when oa is low), so that its latch keeps it until the clock falls.
    The pull-ups' buffered copies ra / rb (circuits/slicer.sp) get no guess: with guesses at oa /
    ob's levels the run's first trim deck at ff found no operating point (gmin and source
    stepping failed, the clean-clone CI run of 11c9d46 from 2026-12-20T17:55Z), without them it
    did (the same deck, build/dev/opfix/b); later decks take them from the seed's first deck."""
    if prev not in (0, 1):
        raise ValueError(f"prev must be 0 or 1, not {prev!r}")
    held, guessed = [], []
    for k in range(SLICERS):
        q, qb = (vdd, 0.0) if prev else (0.0, vdd)
        held += [f"v(s{k}q)={q:g}", f"v(s{k}qb)={qb:g}"]
        if high[k]:
            oa, ob = (0.0, vdd) if prev else (vdd, 0.0)
            held += [f"v(xsl{k}.oa)={oa:g}", f"v(xsl{k}.ob)={ob:g}"]
            guessed += [f"v(xsl{k}.sa)={vdd - oa:g}", f"v(xsl{k}.sb)={vdd - ob:g}"]
        else:
            guessed += [f"v(xsl{k}.{node})={vdd:g}" for node in ("oa", "ob", "da", "db")]
            guessed += [f"v(xsl{k}.sa)=0", f"v(xsl{k}.sb)=0"]
    return ".ic " + " ".join(held) + "\n.nodeset " + " ".join(guessed)


# Nodes whose voltage a deck sets by its mode, codes, inputs or stated slicer state: never copied
# from a seed's first deck into the nodeset of its later decks (a guess at the wrong rail sends
# Newton into gmin stepping). cal, the code inputs and the units' and lane decks' sources, the
# DACs, the slicers' state nodes.
_NOT_COPIED = re.compile(r"cal|t\d+_\d+|th\d+[pn]|u[pn]\d+|s[pn]\d+|i[pn]\d+|s\d+qb?|xdac\d+\..*|xsl\d+\.(" + "|".join(STATE_NODES) + ")")


def copied_node(name):
    """True for a node whose t = 0 voltage a seed's later decks take as their .nodeset guess."""
    name = name.lower()
    return "#" not in name and not name.startswith(("i(", "@")) and name != "time" and not _NOT_COPIED.fullmatch(name)


def dac_guess_lines(codes, vdd):
    """.nodeset of each thr_dac's bit inverters at the code (circuits/thr_dac.sp: bj = not dj, tj = dj)."""
    values = []
    for k, code in enumerate(codes):
        for j, bit in enumerate(blocks_common.bits_of(int(code), CODE_BITS)):
            values += [f"v(xdac{k}.t{j})={vdd * bit:g}", f"v(xdac{k}.b{j})={vdd * (1 - bit):g}"]
    return ".nodeset " + " ".join(values)


def pad_lines():
    """Each pad held at rx_term's common mode through 50 ohm: zero differential."""
    return (f"Vpadp padp_src 0 {{{PAD_CM_FRACTION}*vdd}}\nRpadp padp_src padp {PAD_OHM:g}\n"
            f"Vpadn padn_src 0 {{{PAD_CM_FRACTION}*vdd}}\nRpadn padn_src padn {PAD_OHM:g}")


def seed_include(run, tag):
    path = run.folder / "mm" / f"{tag}.sp"
    if not path.is_file():
        raise sr.BenchError(f"the mismatch copies of seed {tag} ({path}) were not written")
    return f'.include "{path}"'


def deck_vectors(buffers, extra=()):
    return [f"v({net})" for net in sorted(buffers)] + [f"v(s{k}{q})" for k in range(SLICERS) for q in ("q", "qb")] + list(extra)


def nodeset_path(run, tag, kind):
    """A seed's copied guesses for its decks of a kind; tag FIRST_GUESS: the first seed's, which
    the other seeds' first decks take."""
    return run.folder / "nodeset" / f"{tag}_{kind}.sp"


FIRST_GUESS = "first"
GUESSES = {"copy": True}        # --no-guesses (a dev check): every operating point solved afresh
NARROW = {"first": True}        # --full-windows (a dev check): every bisection over its full window


# Where a seed's first deck of a kind takes its guesses when it has none of its own: a lane deck
# from the same seed's trim decks (the same circuit but for cal and the series sources), then
# from the run's first seed of the same kind.
GUESS_FROM = {"trim": ("trim",), "units": ("units",), "lane": ("trim", "lane")}


def guess_file(run, tag, kind):
    """The .nodeset file a deck of this seed and kind includes, or None (see GUESS_FROM)."""
    own = nodeset_path(run, tag, kind)
    if own.is_file():
        return own
    if kind == "lane" and nodeset_path(run, tag, "trim").is_file():
        return nodeset_path(run, tag, "trim")
    for other in GUESS_FROM[kind][::-1]:
        shared = nodeset_path(run, FIRST_GUESS, other)
        if shared.is_file():
            return shared
    return None


def tran_control(run, tag, kind, name, t_stop_s, vectors):
    """The operating point's copied guesses (guess_file) and the control section: the transient,
    the vectors to NAME.dat, and in the seed's first deck of this kind all node voltages to
    NAME_all.dat, whose t = 0 row becomes the guesses of its later decks."""
    if not GUESSES["copy"]:
        return (".control\n" + f"save {' '.join(vectors)}\ntran {STEP_S:.1e} {t_stop_s:.6e} 0 {STEP_S:.1e}\n"
                f"set wr_singlescale\nset wr_vecnames\nwrdata {name}.dat {' '.join(vectors)}\n.endc\n")
    first = not nodeset_path(run, tag, kind).is_file()
    guess = guess_file(run, tag, kind)
    text = f'.include "{guess}"\n' if guess else ""
    text += ".control\n" + ("" if first else f"save {' '.join(vectors)}\n")
    text += (f"tran {STEP_S:.1e} {t_stop_s:.6e} 0 {STEP_S:.1e}\nset wr_singlescale\nset wr_vecnames\n"
             f"wrdata {name}.dat {' '.join(vectors)}\n")
    if first:
        text += f"wrdata {name}_all.dat all\n"
    return text + ".endc\n"


def nodeset_lines(header, row):
    """'.nodeset v(node)=value' lines of the node voltages in a wrdata header and one row of it, for
    the nodes that copied_node keeps (no device-internal node, with '#' in its name, no branch
    current, not the scale)."""
    names = header.split()
    values = row.split()
    if len(names) != len(values) or not names or names[0] != "time":
        raise ValueError(f"a wrdata header of {len(names)} names (scale 'time' first) against a row of {len(values)} values")
    lines = [f".nodeset v({node})={float(value):.9g}" for node, value in zip(names[1:], values[1:]) if copied_node(node)]
    if not lines:
        raise ValueError("no node voltage in the wrdata header")
    return "\n".join(lines) + "\n"


def make_nodeset(run, tag, kind, name):
    """After the seed's first deck of this kind: its t = 0 node voltages as its later decks'
    .nodeset (and, from the run's first seed, the other seeds' first guesses)."""
    nodeset = nodeset_path(run, tag, kind)
    table = run.folder / f"{name}_all.dat"
    if nodeset.is_file() or not table.is_file():
        return
    with open(table) as handle:
        header, row = handle.readline(), handle.readline()
    nodeset.parent.mkdir(exist_ok=True)
    text = f"* node voltages at t = 0 of {name}: a starting guess for the operating point\n" + nodeset_lines(header, row)
    nodeset.write_text(text)
    shared = nodeset_path(run, FIRST_GUESS, kind)
    if not shared.is_file():
        shared.write_text(text)
    table.unlink()


class Undecided(sr.BenchError):
    """A slicer had not decided by the read time (or the run ended before it)."""


def read_decisions(run, data, name, clock_of, buffers, quadrature, prev, read_s):
    """(decisions, latest clock delay): each slicer's decision q > qb read_s after its first rising
    clock edge after t = 0, after checking that it holds the stated previous decision at t = 0 and
    just before that edge; the delay is the latest edge after its tap's mean crossing."""
    decisions = []
    t_end = data["time"][-1]
    margin = STATE_MARGIN * run.vdd
    latest = 0.0
    for k in range(SLICERS):
        net = clock_of[k]
        t_rise = tap_rise_s(buffers[net][2], quadrature)
        edge = float(blocks_common.rising_edges(run, data, net, after_s=0.0)[0])
        if not t_rise < edge < t_rise + BUFFER_DELAY_MAX_S:
            raise sr.BenchError(f"{name}: {net} first rises at {edge * 1e12:.1f} ps, not within "
                                f"{BUFFER_DELAY_MAX_S * 1e12:.0f} ps after its tap ({t_rise * 1e12:.1f} ps); see {run.folder}")
        latest = max(latest, edge - t_rise)
        for when in (0.0, edge - STATE_CHECK_BEFORE_S):
            q0 = float(np.interp(when, data["time"], data[f"v(s{k}q)"]))
            qb0 = float(np.interp(when, data["time"], data[f"v(s{k}qb)"]))
            if abs(q0 - qb0) < margin or (q0 > qb0) != bool(prev):
                raise sr.BenchError(f"{name}: slicer {k} at {when * 1e12:.1f} ps has q {q0:.3f} V, qb {qb0:.3f} V, not "
                                    f"the stated previous decision {prev}; see {run.folder}")
        at = edge + read_s
        if at > t_end:
            raise Undecided(f"{name}: slicer {k} is read at {at * 1e12:.1f} ps, after the run's end")
        q = float(np.interp(at, data["time"], data[f"v(s{k}q)"]))
        qb = float(np.interp(at, data["time"], data[f"v(s{k}qb)"]))
        if abs(q - qb) < margin:
            raise Undecided(f"{name}: slicer {k} q {q:.3f} V, qb {qb:.3f} V at {at * 1e12:.1f} ps is no decision; see {run.folder}")
        decisions.append(q > qb)
    return decisions, latest


def stop_time_s(buffers, quadrature, delay_s, read_s):
    """The latest tap's mean crossing + the buffer delay allowance + the read time + TAIL_S."""
    return max(tap_rise_s(lag, quadrature) for _, _, lag in buffers.values()) + delay_s + read_s + TAIL_S


# ----------------------------------------------------------------------------- decks
def trim_deck(run, tag, codes, name, buffers, clock_of, t_stop_s):
    """The trim's condition at these codes: CTLE in cal mode, the lane's slicers, quadrature taps,
    every slicer after a TRIM_PREV decision. (The seed's ngspice runs it as lane_deck's circuit
    with cal = vdd and every series source at 0 V: SeedSpice.)"""
    vectors = deck_vectors(buffers, ("v(sp)", "v(sn)"))
    return "\n".join([
        seed_include(run, tag), blocks_common.parts_includes(["bias_source.sp"]), blocks_common.supplies(),
        blocks_common.bias_lines(), pad_lines(), "Vcal cal 0 {vdd}", blocks_common.boost_ties(),
        blocks_common.lane_lines(["Xterm"]), placed("Xctle", ctle_cell(tag)),
        slicer_lines(tag, "lane"), code_ties(codes), dac_guess_lines(codes, run.vdd), tap_lines(run, buffers, quadrature=True),
        state_lines(run.vdd, TRIM_PREV, clock_high_at_start(buffers, clock_of, True)),
        tran_control(run, tag, "trim", name, t_stop_s, vectors)])


def lane_deck(run, tag, codes, vin_v, prev, name, buffers, clock_of, t_stop_s, circuit_only=False):
    """The lane's condition in data mode: as trim_deck but cal = 0 (the pads at zero differential
    through 50 ohm), and slicer k's inputs behind a pair of series sources that add vin_v[k] to
    the CTLE's differential output (ip<k> = sp + v/2, in<k> = sn - v/2): slicer k decides 1 when
    v(sp) - v(sn) + vin_v[k] lies above its threshold, so the v at which it toggles is its offset
    referred to its input, with the CTLE's own output impedance, the other slicers' kick-back
    and the lane's clock phases; every slicer after a `prev` decision. circuit_only: the circuit
    without its control section (SeedSpice loads it once and alters the sources)."""
    if len(vin_v) != SLICERS:
        raise ValueError(f"need {SLICERS} inputs, got {len(vin_v)}")
    shifts = "\n".join(f"Vofp{k} ip{k} sp dc {float(v) / 2:.7f}\nVofn{k} sn in{k} dc {float(v) / 2:.7f}"
                       for k, v in enumerate(vin_v))
    vectors = deck_vectors(buffers, ("v(sp)", "v(sn)"))
    return "\n".join([
        seed_include(run, tag), blocks_common.parts_includes(["bias_source.sp"]), blocks_common.supplies(),
        blocks_common.bias_lines(), pad_lines(), "Vcal cal 0 dc 0", blocks_common.boost_ties(),
        blocks_common.lane_lines(["Xterm"]), placed("Xctle", ctle_cell(tag)), shifts,
        slicer_lines(tag, "offset"), code_ties(codes), dac_guess_lines(codes, run.vdd), tap_lines(run, buffers, quadrature=True),
        state_lines(run.vdd, prev, clock_high_at_start(buffers, clock_of, True))]
        + ([] if circuit_only else [tran_control(run, tag, "lane", name, t_stop_s, vectors)]))


def unit_deck(run, tag, codes, vin_v, cm_v, prev, name, buffers, clock_of, t_stop_s, circuit_only=False):
    """Eight slicer + DAC units of one seed, unit k at differential vin_v[k] around cm_v through
    UNIT_SOURCE_OHM a side, clocked by the lane's four buffers (taps rising together), every
    slicer after a `prev` decision. circuit_only: without the control section (SeedSpice)."""
    if len(vin_v) != SLICERS:
        raise ValueError(f"need {SLICERS} inputs, got {len(vin_v)}")
    sources = []
    for k in range(SLICERS):
        v = float(vin_v[k])
        sources.append(f"Vup{k} up{k} 0 dc {cm_v + v / 2:.7f}\nVun{k} un{k} 0 dc {cm_v - v / 2:.7f}\n"
                       f"Rup{k} up{k} sp{k} {UNIT_SOURCE_OHM:g}\nRun{k} un{k} sn{k} {UNIT_SOURCE_OHM:g}\n"
                       f"Cw_sp{k} sp{k} 0 {{cwire}}\nCw_sn{k} sn{k} 0 {{cwire}}")
    return "\n".join([
        seed_include(run, tag), blocks_common.parts_includes(["bias_source.sp"]), blocks_common.supplies(),
        blocks_common.bias_lines(), "\n".join(sources), slicer_lines(tag, "units"), code_ties(codes),
        dac_guess_lines(codes, run.vdd),
        tap_lines(run, buffers, quadrature=False), state_lines(run.vdd, prev, clock_high_at_start(buffers, clock_of, False))]
        + ([] if circuit_only else [tran_control(run, tag, "units", name, t_stop_s, deck_vectors(buffers))]))


def front_end_deck(run, tag):
    """Operating points of bias + rx_term + the seed's CTLE, and of a nominal CTLE on its own
    pads: cal = 0 (data mode), then cal = 1."""
    nominal = (pad_lines().replace("padp", "npadp").replace("padn", "npadn") + "\n"
               + placed("Xterm", "rx_term", {1: "npadp", 2: "npadn"}).replace("Xterm", "Xnterm", 1) + "\n"
               + placed("Xctle", "ctle", {1: "npadp", 2: "npadn", 3: "nsp", 4: "nsn"}).replace("Xctle", "Xnctle", 1))
    probes = ("let ofs_{m} = (v(sp) - v(sn))*1000\nlet cm_{m} = (v(sp) + v(sn))/2\nlet nom_{m} = (v(nsp) - v(nsn))*1000\n"
              "echo ofs_{m}_mv = $&ofs_{m}\necho cm_{m}_v = $&cm_{m}\necho nom_{m}_mv = $&nom_{m}\n")
    return "\n".join([
        seed_include(run, tag), blocks_common.parts_includes(["bias_source.sp"]), blocks_common.supplies(),
        blocks_common.bias_lines(), pad_lines(), "Vcal cal 0 dc 0", blocks_common.boost_ties(),
        blocks_common.lane_lines(["Xterm"]), placed("Xctle", ctle_cell(tag)), nominal,
        ".control", "op", probes.format(m="data"), f"alter Vcal dc = {run.vdd}", "op", probes.format(m="cal"), ".endc"])


def front_end(run, tag, spice):
    """{data_offset_v, data_cm_v, cal_offset_v, nominal_data_offset_v} of one seed's front end,
    front_end_deck run in the seed's ngspice (SeedSpice.control_deck)."""
    names = [f"{p}_{m}_{u}" for m in ("data", "cal") for p, u in (("ofs", "mv"), ("cm", "v"), ("nom", "mv"))]
    got = sr.figures(spice.control_deck(f"fe_{tag}", front_end_deck(run, tag)), names, f"fe_{tag}")
    result = {"data_offset_v": got["ofs_data_mv"] * 1e-3, "data_cm_v": got["cm_data_v"],
              "cal_offset_v": got["ofs_cal_mv"] * 1e-3, "nominal_data_offset_v": got["nom_data_mv"] * 1e-3}
    if abs(result["data_offset_v"] - result["nominal_data_offset_v"]) <= CTLE_MM_MIN_V:
        raise sr.BenchError(f"seed {tag}: the CTLE copy gives the nominal CTLE's offset (delvtrand ignored?)")
    return result


class Slots:
    """At most `count` simulations at once over every process of one bench run: one lock file a
    slot in `folder`; a simulation holds one (fcntl.flock, exclusive) while it runs. The decks of
    this process and of the trim's co-simulation (another process) wait for a free slot; the
    model's process is given one before it starts (reserve) and holds it until it exits."""

    def __init__(self, folder, count):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"slots: count must be a positive integer, not {count!r}")
        self.folder, self.count = pathlib.Path(folder), count
        self.folder.mkdir(parents=True, exist_ok=True)
        self.paths = [self.folder / f"slot{i}" for i in range(count)]
        for path in self.paths:
            path.touch()

    def record(self):
        return {"folder": str(self.folder), "count": self.count}

    def _try(self, path):
        handle = open(path, "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            return None
        return handle

    def take(self):
        """An open, locked slot file (waits until one is free)."""
        while True:
            for path in self.paths:
                handle = self._try(path)
                if handle is not None:
                    return handle
            time.sleep(SLOT_WAIT_S)

    @contextlib.contextmanager
    def held(self):
        handle = self.take()
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)
            handle.close()


SLOTS = {"slots": None}         # this process's Slots (main); None: no limit (a seed's process, which runs in a held slot; tests)


def simulate(run, name, body):
    """spice_run.simulate inside one of the run's slots (Slots), when the run has them."""
    slots = SLOTS["slots"]
    if slots is None:
        return sr.simulate(run, name, body)
    with slots.held():
        return sr.simulate(run, name, body)


OP_RESCUE = ".options gminsteps=100 srcsteps=100"   # a deck whose operating point failed: once more with these
OP_FAILED = ("Transient op failed", "timestep too small", "gmin stepping failed", "source stepping failed")


def simulate_with_rescue(run, name, body):
    """spice_run.simulate; when the operating point was not found, once more (NAME_rescue) with
    OP_RESCUE, finer gmin and source stepping (the method only: the same tolerances), then once
    more (NAME_fresh) without the slicers' internal-node guesses (without_slicer_guesses) and
    without OP_RESCUE, and last (NAME_fresh_rescue) without the guesses and with OP_RESCUE.
    Returns the name of the deck that ran. The order is from seed mm25's after0 deck at ff (the
    bench's signoff sim run build/dev/so_ff13 of 2026-12-20): it failed with the guesses, with
    OP_RESCUE, and without the guesses but with OP_RESCUE, and converged without both."""
    rescued = body.replace(".control\n", OP_RESCUE + "\n.control\n", 1)
    attempts = [(name, lambda: body, f"once more with {OP_RESCUE}"),
                (f"{name}_rescue", lambda: rescued, "once more without the slicers' internal-node guesses"),
                (f"{name}_fresh", lambda: without_slicer_guesses(body),
                 f"once more without the slicers' internal-node guesses, with {OP_RESCUE}"),
                (f"{name}_fresh_rescue", lambda: without_slicer_guesses(rescued), None)]
    for deck, text, next_try in attempts:
        try:
            simulate(run, deck, text().replace(f"{name}.dat", f"{deck}.dat").replace(f"{name}_all.dat", f"{deck}_all.dat"))
            return deck
        except sr.BenchError as why:
            if next_try is None or not any(failed in str(why) for failed in OP_FAILED):
                raise
            print(f"{why}: {next_try}", file=sys.stderr)


def without_slicer_guesses(body):
    """The deck without its .nodeset line of the slicers' internal nodes (state_lines): the last
    rescue of an operating point (NAME_fresh). The .ic of q / qb (and of oa / ob where a clock is
    high) stays, so every slicer still starts in its stated decision. At ff one lane deck found
    no operating point with the guesses, even with OP_RESCUE, and found it without them and
    without OP_RESCUE (seed mm25's after0 deck in the clean-clone CI run of d146117 from
    2026-12-20T19:07Z; the same deck without that line, build/dev/opfix/c; with OP_RESCUE and
    without the line it failed again, signoff sim run build/dev/so_ff13)."""
    lines = body.split("\n")
    kept = [line for line in lines if not line.startswith(".nodeset v(xsl")]
    if len(kept) == len(lines):
        raise ValueError("without_slicer_guesses: the deck has no .nodeset line of the slicers' nodes")
    return "\n".join(kept)


def run_deck(run, tag, kind, name, build, buffers, clock_of, quadrature, prev, delay_s, extra=()):
    """Run one deck, build(t_stop_s, deck name) its body, to the read READ_AFTER_S after the latest edge
    (delay_s after its tap); when a slicer has not decided by then, once more (NAME_long) with
    READ_AFTER_LONG_S and the full BUFFER_DELAY_MAX_S. The seed's first deck of a kind leaves the
    nodeset. Returns (decisions, waveform, latest clock delay, decks run)."""
    vectors = deck_vectors(buffers, extra)
    tries = [(name, delay_s, READ_AFTER_S), (f"{name}_long", BUFFER_DELAY_MAX_S, READ_AFTER_LONG_S)]
    runs = 0
    for attempt, (deck, delay, read_s) in enumerate(tries):
        done = simulate_with_rescue(run, deck, build(stop_time_s(buffers, quadrature, delay, read_s), deck))
        runs += 1 if done == deck else 2
        make_nodeset(run, tag, kind, done)
        data = blocks_common.read(run, f"{done}.dat", vectors)
        try:
            decisions, latest = read_decisions(run, data, done, clock_of, buffers, quadrature, prev, read_s)
        except Undecided as why:
            if attempt == len(tries) - 1:
                raise
            print(f"{why}: run again", file=sys.stderr)
            continue
        return decisions, data, latest, runs


def delay_allowance_s(latest_s):
    """The buffer delay that a seed's later decks of a kind allow: its first deck's latest + margin."""
    return min(BUFFER_DELAY_MAX_S, latest_s + DELAY_MARGIN_S)


# ----------------------------------------------------------------------------- one ngspice a seed
def cpu_self_s():
    """CPU seconds of this process alone (the seed's process: its ngspice runs inside it)."""
    me = resource.getrusage(resource.RUSAGE_SELF)
    return me.ru_utime + me.ru_stime


class SeedSpice:
    """A seed's decks in the process's one ngspice (ngspice_shared.Library). Each trial loads the
    circuit of its kind ('lane': lane_deck's circuit, which serves the trim with cal = vdd and
    every series source at 0 V as well as after0 / after1; 'units': unit_deck's), stated previous
    decision and codes (circuit_<tag>_<kind><prev>.sp, in place of the one before, so that its
    operating point starts as a batch deck's), alters its sources
    (the code ties, cal, the series or unit sources: `alter`) and runs the transient, its own
    operating point included; the decisions are read from the vectors in memory as
    read_decisions reads a deck's file. The state (.ic / .nodeset of state_lines) and the DACs'
    bit guesses (dac_guess_lines) are the circuit's.
    Guesses (_guess): the seed's own of the kind ('trim' for the cal-mode trials, 'lane',
    'units') and state, else of the other state, else (a lane trial) the seed's trim's, else the
    run's first seed's; the first trial of a seed, kind and state writes its node voltages at
    t = 0 (nodeset_path <tag>_<kind><prev>, as make_nodeset) for the trials after it. Each its
    own: with the trim's guesses every after0 trial, and with after0's every after1 trial, went
    to gmin stepping in the library (dev run build/dev/fix1_tt of 2026-12-21; the batch decks'
    after1 did too, CI run of a613b53 at tt).
    A trial whose operating point fails runs as a batch deck (run_deck, with simulate_with_rescue's
    rescues); one in which a slicer has not decided once more with READ_AFTER_LONG_S."""

    def __init__(self, run, tag, clock_of, buffers):
        import ngspice_shared  # noqa: PLC0415
        self.run, self.tag, self.clock_of, self.buffers = run, tag, clock_of, buffers
        self.lib = ngspice_shared.Library.get(run.folder / f"spice_{tag}.log")
        self.loaded = None        # (kind, prev, codes, cm_v, guess file) of the circuit in ngspice
        self.decks = {}           # transient runs by kind (reruns included)
        self.batch_decks = 0      # trials run as batch decks (a failed operating point)

    def control_deck(self, name, body):
        """A deck with a control section of commands only (front_end_deck): its circuit loaded
        (NAME.sp), each control line run as a command, the circuit removed; the printed lines."""
        head, control = body.split("\n.control\n")
        commands = control.split("\n.endc")[0].split("\n")
        if self.loaded is not None:
            self.lib.command("remcirc")
            self.loaded = None
        path = self.run.folder / f"{name}.sp"
        path.write_text(f"* {name} at {self.run.corner}: loaded into the seed's ngspice (shared library)\n"
                        f"{self.run.includes()}{head}\n.end\n")
        self.lib.command(f"source {path}", path.name)
        printed = []
        for line in commands:
            if line.strip():
                printed += self.lib.command(line, path.name)
        self.lib.command("destroy all")
        self.lib.command("remcirc")
        return "\n".join(printed)

    def _circuit(self, kind, prev, codes, cm_v, cal):
        """Load the circuit of this kind, state and codes, with the seed's guesses."""
        guess = self._guess("trim" if cal else kind, prev) if GUESSES["copy"] else None
        key = (kind, prev, tuple(int(c) for c in codes), cm_v, guess)
        if self.loaded is not None:
            self.lib.command("remcirc")
        zeros = [0.0] * SLICERS
        if kind == "lane":
            text = lane_deck(self.run, self.tag, codes, zeros, prev, None, self.buffers, self.clock_of, None, circuit_only=True)
        else:
            text = unit_deck(self.run, self.tag, codes, zeros, cm_v, prev, None, self.buffers, self.clock_of, None,
                             circuit_only=True)
        path = self.run.folder / f"circuit_{self.tag}_{kind}{prev}.sp"
        path.write_text(f"* {path.stem} at {self.run.corner}: loaded into the seed's ngspice (shared library)\n"
                        f"{self.run.includes()}{text}\n" + (f'.include "{guess}"\n' if guess else "") + ".end\n")
        self.lib.command(f"source {path}", path.name)
        self.loaded = key

    def _guess(self, kind, prev):
        """The guesses of this kind ('trim': the lane circuit in cal mode, 'lane', 'units') and
        stated state: the seed's own, else the seed's of the other state, else (a lane trial) the
        seed's trim's, else the run's first seed's of this state, then of the other; or None."""
        tries = [(self.tag, f"{kind}{prev}"), (self.tag, f"{kind}{1 - prev}")]
        tries += [(self.tag, f"trim{TRIM_PREV}")] if kind == "lane" else []
        tries += [(FIRST_GUESS, f"{kind}{prev}"), (FIRST_GUESS, f"{kind}{1 - prev}")]
        for tag, name in tries:
            path = nodeset_path(self.run, tag, name)
            if path.is_file():
                return path
        return None

    def _write_guesses(self, kind, prev, name):
        """The first trial's node voltages at t = 0 as the seed's guesses of this kind (and the
        run's first, when none are written yet), as make_nodeset does from a batch deck's file."""
        nodeset = nodeset_path(self.run, self.tag, f"{kind}{prev}")
        if not GUESSES["copy"] or nodeset.is_file():
            return
        names = [n for n in self.lib.vector_names() if n != "time"]
        values = [self.lib.vector(n)[0] for n in names]
        text = (f"* node voltages at t = 0 of {name}: a starting guess for the operating point\n"
                + nodeset_lines("time " + " ".join(names), "0 " + " ".join(f"{v:.12g}" for v in values)))
        nodeset.parent.mkdir(exist_ok=True)
        nodeset.write_text(text)
        shared = nodeset_path(self.run, FIRST_GUESS, f"{kind}{prev}")
        if not shared.exists():        # whole or not at all: the other seeds' processes read it
            spare = shared.with_name(f"{shared.name}.{os.getpid()}")
            spare.write_text(text)
            os.replace(spare, shared)

    def _alter(self, kind, codes, vin_v, cm_v, cal):
        vdd = self.run.vdd
        for k, code in enumerate(codes):
            for b, bit in enumerate(blocks_common.bits_of(int(code), CODE_BITS)):
                self.lib.command(f"alter vtie_t{k}_{b} dc = {vdd * bit:.9g}")
        if kind == "lane":
            self.lib.command(f"alter vcal dc = {vdd if cal else 0.0:.9g}")
            for k, v in enumerate(vin_v):
                self.lib.command(f"alter vofp{k} dc = {float(v) / 2:.7f}")
                self.lib.command(f"alter vofn{k} dc = {float(v) / 2:.7f}")
        else:
            for k, v in enumerate(vin_v):
                self.lib.command(f"alter vup{k} dc = {cm_v + float(v) / 2:.7f}")
                self.lib.command(f"alter vun{k} dc = {cm_v - float(v) / 2:.7f}")

    def _transient(self, kind, prev, codes, vin_v, cm_v, cal, name, t_stop_s, vectors):
        """One trial: the circuit (loaded if need be), the sources altered, the transient; the
        vectors {name: array}. The seed's first trial of a kind writes its guesses and the
        circuit is loaded again with them before the next."""
        self._circuit(kind, prev, codes, cm_v, cal)
        guesses = "trim" if cal else kind      # the cal-mode trials' guesses apart: their CTLE differs
        first = GUESSES["copy"] and not nodeset_path(self.run, self.tag, f"{guesses}{prev}").is_file()
        self._alter(kind, codes, vin_v, cm_v, cal)
        self.lib.command(f"tran {STEP_S:.1e} {t_stop_s:.6e} 0 {STEP_S:.1e}", name)
        data = {"time": np.array(self.lib.vector("time"))}
        for vector in vectors:
            data[vector] = np.array(self.lib.vector(vector))
        if first:
            self._write_guesses(guesses, prev, name)
        self.lib.command("destroy all")
        return data

    def trial(self, kind, prev, codes, vin_v, cm_v, cal, name, delay_s, extra=()):
        """(decisions, waveform, latest clock delay, runs) of one trial, as run_deck returns them."""
        quadrature = kind == "lane"
        vectors = deck_vectors(self.buffers, extra)
        tries = [(name, delay_s, READ_AFTER_S), (f"{name}_long", BUFFER_DELAY_MAX_S, READ_AFTER_LONG_S)]
        runs = 0
        for attempt, (deck, delay, read_s) in enumerate(tries):
            t_stop_s = stop_time_s(self.buffers, quadrature, delay, read_s)
            try:
                data = self._transient(kind, prev, codes, vin_v, cm_v, cal, deck, t_stop_s, vectors)
                runs += 1
            except sr.BenchError as why:
                if not any(failed in str(why) for failed in OP_FAILED):
                    raise
                print(f"{why}: the trial runs as a batch deck", file=sys.stderr)
                self.lib.command("destroy all")
                return self._batch(kind, prev, codes, vin_v, cm_v, cal, deck, delay, extra, runs + 1)
            try:
                decisions, latest = read_decisions(self.run, data, deck, self.clock_of, self.buffers, quadrature, prev, read_s)
            except Undecided as why:
                if attempt == len(tries) - 1:
                    raise
                print(f"{why}: run again", file=sys.stderr)
                continue
            self.decks[kind] = self.decks.get(kind, 0) + runs
            return decisions, data, latest, runs

    def _batch(self, kind, prev, codes, vin_v, cm_v, cal, name, delay_s, extra, runs_before):
        """A trial whose operating point failed in the seed's ngspice: a batch deck with
        simulate_with_rescue's rescues (run_deck)."""
        quadrature = kind == "lane"

        def build(t_stop_s, deck):
            if kind == "units":
                return unit_deck(self.run, self.tag, codes, vin_v, cm_v, prev, deck, self.buffers, self.clock_of, t_stop_s)
            if cal:
                return trim_deck(self.run, self.tag, codes, deck, self.buffers, self.clock_of, t_stop_s)
            return lane_deck(self.run, self.tag, codes, vin_v, prev, deck, self.buffers, self.clock_of, t_stop_s)
        decisions, data, latest, runs = run_deck(self.run, self.tag, "trim" if cal else kind, f"{name}_batch", build,
                                                 self.buffers, self.clock_of, quadrature, prev, delay_s, extra)
        self.batch_decks += runs
        self.decks[kind] = self.decks.get(kind, 0) + runs_before + runs
        return decisions, data, latest, runs_before + runs


# ----------------------------------------------------------------------------- the trim's transistors
def cpu_s():
    """CPU seconds of this process and its (waited-for) children."""
    me = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


# a run as JSON and back (a job file's record): benches/jobs.py, where every side process of a bench takes it
run_record = jobs.run_record
run_from_record = jobs.run_from_record


class SeedChain:
    """One seed's whole chain in one process and one ngspice (SeedSpice), inside the trim's
    co-simulation (tb/offset_trim_cosim.py, one offset_trim copy): at its start the front end's
    operating points (front_end); decide({tag: codes}) runs one trim trial at the RTL's trial
    codes and returns {tag: (8 decisions, cal-mode CTLE offset in V)}; after_trim(zero codes)
    runs the lane's and the units' bisections (after0, after1, before0, before1, Bisection) and
    returns their thresholds, resolutions, trial counts and CPU seconds by part (this process's
    own: its ngspice runs inside it)."""

    def __init__(self, job):
        self.run = run_from_record(job["run"])
        if len(job["seeds"]) != 1:
            raise ValueError(f"a seed's chain runs one seed, not {len(job['seeds'])}")
        self.tag = job["seeds"][0][0]
        self.tags = [self.tag]
        GUESSES["copy"] = bool(job.get("guesses", True))
        NARROW["first"] = bool(job.get("narrow", True))
        self.clock_of, self.buffers = lane_clocks()
        self.spice = SeedSpice(self.run, self.tag, self.clock_of, self.buffers)
        self.fe = front_end(self.run, self.tag, self.spice)
        self.cpu = {"front_end": cpu_self_s()}
        self.count = 0
        self.delay = None
        self.decks = 0

    def decide(self, codes_by_tag):
        if set(codes_by_tag) != {self.tag}:
            raise ValueError(f"seed {self.tag}'s chain got codes of {sorted(codes_by_tag)}")
        codes = [int(c) for c in codes_by_tag[self.tag]]
        name = f"trim_{self.tag}_{self.count:02d}"
        delay = BUFFER_DELAY_MAX_S if self.delay is None else self.delay
        decisions, data, latest, runs = self.spice.trial("lane", TRIM_PREV, codes, [0.0] * SLICERS, None, True, name, delay,
                                                         ("v(sp)", "v(sn)"))
        if self.delay is None:
            self.delay = delay_allowance_s(latest)
        self.count += 1
        self.decks += runs
        return {self.tag: (decisions, float(data["v(sp)"][0] - data["v(sn)"][0]))}

    def after_trim(self, zero):
        """The bisections at this seed's zero codes (the RTL's): {thresholds V by pass, resolution_v
        by pass, decks by kind, cpu_s by part, front end}."""
        tag = self.tag
        self.cpu["trim"] = cpu_self_s() - self.cpu["front_end"]
        self.spice.decks["trim"] = self.spice.decks.pop("lane", 0)
        bis = Bisection(self.run, self.spice, self.clock_of, self.buffers)
        bis.delay[(tag, "lane")] = self.delay      # the trim's trials: the same circuit and clocks
        cpu0 = cpu_self_s()
        full = np.ones(SLICERS)
        a0 = bis.search_narrow_first("after0", "lane", 0, {tag: (zero, None, -AFTER0_NARROW_BELOW_V * full,
                                                                 AFTER0_NARROW_ABOVE_V * full)}, AFTER_NARROW_STEPS,
                                     {tag: (zero, None, -AFTER0_BELOW_V * full, AFTER0_ABOVE_V * full)}, AFTER_STEPS)
        a1 = bis.search_narrow_first("after1", "lane", 1, {tag: (zero, None, a0[tag] - HYST_NARROW_V, a0[tag] + HYST_NARROW_V)},
                                     HYST_NARROW_STEPS, {tag: (zero, None, a0[tag] - HYST_SPAN_V, a0[tag] + HYST_SPAN_V)},
                                     HYST_STEPS)
        cpu1 = cpu_self_s()
        self.cpu["lane"] = cpu1 - cpu0
        base = [ZERO_CODE] * SLICERS
        cm = self.fe["data_cm_v"]
        lo = on_grid_v(np.clip(unit_threshold_guess_v(self.fe["cal_offset_v"], zero) - BEFORE_NARROW_SPAN_V, -BEFORE_SPAN_V,
                               BEFORE_SPAN_V - 2 * BEFORE_NARROW_SPAN_V), -BEFORE_SPAN_V, 2 * BEFORE_SPAN_V / 2 ** BEFORE_STEPS)
        b0 = bis.search_narrow_first("before0", "units", 0, {tag: (base, cm, lo, lo + 2 * BEFORE_NARROW_SPAN_V)},
                                     BEFORE_NARROW_STEPS,
                                     {tag: (base, cm, -BEFORE_SPAN_V * full, BEFORE_SPAN_V * full)}, BEFORE_STEPS)
        b1 = bis.search_narrow_first("before1", "units", 1, {tag: (base, cm, b0[tag] - HYST_NARROW_V, b0[tag] + HYST_NARROW_V)},
                                     HYST_NARROW_STEPS, {tag: (base, cm, b0[tag] - HYST_SPAN_V, b0[tag] + HYST_SPAN_V)},
                                     HYST_STEPS)
        self.cpu["units"] = cpu_self_s() - cpu1
        if self.spice.loaded is not None:
            self.spice.lib.command("remcirc")
            self.spice.loaded = None
        decks = dict(self.spice.decks)
        return {"front_end": self.fe, "after0_v": a0[tag].tolist(), "after1_v": a1[tag].tolist(),
                "before0_v": b0[tag].tolist(), "before1_v": b1[tag].tolist(), "resolution_v": bis.resolution_v,
                "decks": decks, "batch_decks": self.spice.batch_decks, "cpu_s": self.cpu}


def run_seed(run, tag, seed, folder, slots=None, chain=True):
    """Seed `tag`'s chain (SeedChain: the front end, offset_trim in Icarus under cocotb against the
    seed's trim trials, with `chain` the bisections) in one process, inside one of `slots` when
    given; the co-simulation's record, its "chain" the bisections' results."""
    job = {"run": run_record(run), "seeds": [[tag, seed]], "jobs": 1, "guesses": GUESSES["copy"], "narrow": NARROW["first"],
           "chain": chain}
    if slots is None:
        return cosim(job, folder)
    with slots.held():
        return cosim(job, folder)


def run_trim(run, seeds, jobs, folder, slots=None):
    """The trim alone of one seed (seeds: [(tag, seed)], jobs: 1; benches/mismatch_lane.py's
    step 1): run_seed without the bisections; the co-simulation's record ("seeds": {tag:
    {"zero", "fail", "steps"}}, "decks")."""
    if len(seeds) != 1 or jobs != 1:
        raise ValueError(f"the trim runs one seed in one process (SeedChain), not {len(seeds)} seeds on {jobs} jobs")
    (tag, seed), = seeds
    return run_seed(run, tag, seed, folder, slots, chain=False)


def cosim(job, folder):
    """Build tb/offset_trim_lockstep.sv (one offset_trim a seed of job["seeds"]) and run
    tb/offset_trim_cosim.py in folder (emptied first); the record it writes, checked."""
    from cocotb_tools.runner import get_runner  # noqa: PLC0415
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise sr.BenchError(f"{tool} is not on PATH: the RTL offset_trim cannot run")
    if not job.get("seeds"):
        raise ValueError("the co-simulation needs at least one seed")
    folder = pathlib.Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    job = dict(job, word_clock_ps=WORD_CLOCK_PS, max_word_clocks=MAX_WORD_CLOCKS, out=str(folder / "trim.json"))
    job_path = folder / "job.json"
    job_path.write_text(json.dumps(job, indent=1))
    seeds = job["seeds"]
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "offset_trim.sv", ROOT / "tb" / "offset_trim_lockstep.sv"],
                 hdl_toplevel="offset_trim_lockstep", parameters={"Seeds": len(seeds)}, build_dir=folder / "sim_build",
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    if str(ROOT / "tb") not in sys.path:     # the runner hands the simulation this process's sys.path
        sys.path.insert(0, str(ROOT / "tb"))
    from cocotb_run import run_test
    xml = folder / "results.xml"
    run_test(runner, test_module="offset_trim_cosim", hdl_toplevel="offset_trim_lockstep", test_dir=folder,
             results_xml=str(xml), extra_env={"SLICER_OFFSET_JOB": str(job_path)}, log_file=folder / "sim.log",
             timescale=("1ps", "1ps"))
    path = pathlib.Path(job["out"])
    record = json.loads(path.read_text()) if path.is_file() else None
    if record is None or record.get("error"):
        why = record["error"] if record else "it wrote no trim.json"
        raise sr.BenchError(f"the offset_trim co-simulation failed: {why}; see {folder / 'sim.log'}")
    if not xml.is_file():
        raise sr.BenchError(f"the offset_trim co-simulation wrote no {xml}; see {folder / 'sim.log'}")
    cases = ET.parse(xml).getroot().findall(".//testcase")
    if len(cases) != 1 or cases[0].find("failure") is not None or cases[0].find("error") is not None:
        raise sr.BenchError(f"the offset_trim co-simulation test failed; see {folder / 'sim.log'}")
    missing = [tag for tag, _ in seeds if tag not in record.get("seeds", {})]
    if missing:
        raise sr.BenchError(f"the co-simulation has no result for seeds {missing}")
    return record


# ----------------------------------------------------------------------------- thresholds
class Bisection:
    """Bisections of one seed's eight slicers in lockstep, each trial one transient of the seed's
    ngspice (spice: a SeedSpice, or anything with its trial()): kind 'units' (unit_deck's circuit:
    the window is of the units' input differential) or 'lane' (lane_deck's, cal = 0: of the series
    offset sources, cm_v unused)."""

    def __init__(self, run, spice, clock_of, buffers):
        self.run, self.spice, self.clock_of, self.buffers = run, spice, clock_of, buffers
        self.decks = {}
        self.delay = {}
        self.resolution_v = {}

    def search(self, name, kind, prev, windows, steps):
        """windows: {tag: (codes, cm_v, lo_v (8), hi_v (8))}. Returns {tag: (thresholds V (8),
        at_end bool (8): the search never left one end of its window)}."""
        if kind not in ("units", "lane"):
            raise ValueError(f"kind must be 'units' or 'lane', not {kind!r}")
        extra = ("v(sp)", "v(sn)") if kind == "lane" else ()
        if steps < 1:
            raise ValueError(f"a bisection needs at least one step, not {steps}")
        lo = {tag: np.array(w[2], float) for tag, w in windows.items()}
        hi = {tag: np.array(w[3], float) for tag, w in windows.items()}
        lo0 = {tag: v.copy() for tag, v in lo.items()}
        hi0 = {tag: v.copy() for tag, v in hi.items()}
        for tag in windows:
            if lo[tag].shape != (SLICERS,) or hi[tag].shape != (SLICERS,) or np.any(hi[tag] <= lo[tag]):
                raise ValueError(f"{name}: seed {tag} needs {SLICERS} windows with hi > lo")
        for step in range(steps):
            for tag in windows:
                codes, cm_v, _, _ = windows[tag]
                mid = (lo[tag] + hi[tag]) / 2
                deck = f"{name}_{tag}_{step:02d}"
                decisions, _, latest, runs = self.spice.trial(kind, prev, codes, mid, cm_v, False, deck,
                                                              self.delay.get((tag, kind), BUFFER_DELAY_MAX_S), extra)
                above = np.array(decisions)
                hi[tag] = np.where(above, mid, hi[tag])     # decided 1: the threshold lies below mid
                lo[tag] = np.where(above, lo[tag], mid)
                self.delay.setdefault((tag, kind), delay_allowance_s(latest))
                self.decks[kind] = self.decks.get(kind, 0) + runs
            print(f"{name}: step {step + 1}/{steps}", file=sys.stderr)
        out = {}
        for tag in windows:
            out[tag] = ((lo[tag] + hi[tag]) / 2, (hi[tag] == hi0[tag]) | (lo[tag] == lo0[tag]))
            width = float(np.max(hi0[tag] - lo0[tag])) / 2 ** steps
            self.resolution_v[name] = max(self.resolution_v.get(name, 0.0), width)
        return out

    def search_with_fallback(self, name, kind, prev, windows, steps):
        """search(); seeds with a threshold at a window's end are searched again over
        +-BEFORE_SPAN_V (WIDE_STEPS); a threshold still at the end is an error."""
        found = self.search(name, kind, prev, windows, steps)
        again = [tag for tag in windows if np.any(found[tag][1])]
        if again:
            print(f"{name}: seeds {again} searched again over +-{BEFORE_SPAN_V * 1e3:.0f} mV", file=sys.stderr)
            wide = {tag: (windows[tag][0], windows[tag][1], np.full(SLICERS, -BEFORE_SPAN_V), np.full(SLICERS, BEFORE_SPAN_V))
                    for tag in again}
            found.update(self.search(f"{name}wide", kind, prev, wide, WIDE_STEPS))
            ends = [tag for tag in again if np.any(found[tag][1])]
            if ends:
                raise sr.BenchError(f"{name}: seeds {ends} have a slicer threshold beyond +-{BEFORE_SPAN_V * 1e3:.0f} mV")
        return {tag: value[0] for tag, value in found.items()}

    def search_narrow_first(self, name, kind, prev, narrow, narrow_steps, windows, steps):
        """search() over the narrow windows first (narrow_steps, the same resolution as the full
        windows' `steps`); a seed with a threshold at a narrow window's end is searched again over
        its full window (NAME_full, search_with_fallback: and then wide). {tag: thresholds V}.
        With NARROW["first"] false (--full-windows) search_with_fallback over the full windows."""
        if not NARROW["first"]:
            return self.search_with_fallback(name, kind, prev, windows, steps)
        found = self.search(name, kind, prev, narrow, narrow_steps)
        again = [tag for tag in narrow if np.any(found[tag][1])]
        out = {tag: value[0] for tag, value in found.items()}
        if again:
            print(f"{name}: seeds {again} searched again over their full windows", file=sys.stderr)
            out.update(self.search_with_fallback(f"{name}_full", kind, prev, {tag: windows[tag] for tag in again}, steps))
        return out

    def resolution_mv(self, *names):
        """The coarsest resolution of these passes (and of their wide searches), mV."""
        return resolution_mv([self.resolution_v], names)


def unit_threshold_guess_v(cal_offset_v, zero_codes):
    """The centre of before0's narrow windows: each unit's threshold at code 128 as the trim's zero
    code z_k predicts it. The trim keeps the largest code that decides 1 in cal mode, so the
    slicer's threshold after trim lies about half a step below the cal-mode CTLE offset, and
    code 128 moves it by (128 - z_k) steps: T_k = cal_offset + DAC_STEP_GUESS_V (127.5 - z_k).
    Off by at most 0.15 mV x 90 codes (the step's spread over the corners) plus the units' and
    lane's difference (up to 6.75 mV): well inside BEFORE_NARROW_SPAN_V."""
    if len(zero_codes) != SLICERS:
        raise ValueError(f"need {SLICERS} zero codes, got {len(zero_codes)}")
    return cal_offset_v + DAC_STEP_GUESS_V * (ZERO_CODE - 0.5 - np.array(zero_codes, float))


def on_grid_v(v, origin_v, width_v):
    """v moved down to the nearest boundary origin_v + i width_v of a full bisection's intervals."""
    return origin_v + np.floor((np.asarray(v, float) - origin_v) / width_v + 1e-9) * width_v


def resolution_mv(tables, names):
    """The coarsest resolution, mV, of the passes `names` (and of their wide searches) over the
    seeds' {pass: resolution V} tables."""
    used = [value for table in tables for key, value in table.items()
            if key.removesuffix("wide").removesuffix("_full") in names]
    if not used:
        raise ValueError(f"no pass {names} was run")
    return 1e3 * max(used)


def offset_figures(b0_mv, b1_mv, a0_mv, a1_mv, ctle_mv, cal_minus_data_mv, fails, tags):
    """The printed figures from per-seed tables (mV): b0, b1, a0, a1 {tag: 8 offsets after a
    previous 0 / 1, before / after trim}, ctle {tag: data-mode CTLE offset}, cal_minus_data
    {tag: value}, fails {tag: 8 bits}. worst_seed_index: the index in tags of after_trim_max_mv."""
    if not tags:
        raise ValueError("no seed measured")
    tables = {"b0": b0_mv, "b1": b1_mv, "a0": a0_mv, "a1": a1_mv, "fails": fails}
    for name, table in tables.items():
        for tag in tags:
            if tag not in table or len(table[tag]) != SLICERS:
                raise ValueError(f"{name}: seed {tag} lacks its {SLICERS} values")
    for name, table in (("ctle", ctle_mv), ("cal_minus_data", cal_minus_data_mv)):
        missing = [tag for tag in tags if tag not in table]
        if missing:
            raise ValueError(f"{name}: seeds {missing} missing")
    b0, b1, a0, a1 = (np.array([table[tag] for tag in tags], float) for table in (b0_mv, b1_mv, a0_mv, a1_mv))
    if not all(np.all(np.isfinite(x)) for x in (b0, b1, a0, a1)):
        raise ValueError("an offset is not a finite number")
    before_worst = np.maximum(np.abs(b0), np.abs(b1))
    after_worst = np.maximum(np.abs(a0), np.abs(a1))
    before_mid, after_mid = (b0 + b1) / 2, (a0 + a1) / 2
    hysteresis = np.concatenate([(b1 - b0).ravel(), (a1 - a0).ravel()])

    def sigma(x):
        return float(np.std(x, ddof=1)) if x.size > 1 else 0.0
    return {
        "before_trim_max_mv": float(before_worst.max()),
        "after_trim_max_mv": float(after_worst.max()),
        "samples": len(tags),
        "before_trim_sigma_mv": sigma(before_mid),
        "after_trim_sigma_mv": sigma(after_mid),
        "before_trim_mid_max_mv": float(np.abs(before_mid).max()),
        "after_trim_mid_max_mv": float(np.abs(after_mid).max()),
        "hysteresis_max_mv": float(hysteresis.max()),
        "hysteresis_min_mv": float(hysteresis.min()),
        "ctle_offset_max_mv": float(max(abs(ctle_mv[tag]) for tag in tags)),
        "ctle_cal_data_diff_max_mv": float(max(abs(cal_minus_data_mv[tag]) for tag in tags)),
        "trim_fail_bits": int(sum(int(bit) for tag in tags for bit in fails[tag])),
        "worst_seed_index": int(np.argmax(after_worst.max(axis=1))),
    }


def trim_disagreement(b0_mv, a0_mv, zero, cal_minus_data_mv, fails, tags):
    """(lsb_mv, disagreement_mv): the DAC's step at the slicer input, the median over slicers of
    (b0 - a0) / (128 - zero) (offsets after a 0 before and after trim; slicers at least
    LSB_FIT_CODES codes from 128), and how far an after-trim offset a0 lies, at most, outside the
    interval that the trim decks' decisions put it in: the RTL keeps the largest code that decides
    1 after a 0, so a0 lies in [cal - data - lsb, cal - data) (slicers with a fail bit left out)."""
    steps = [(b0_mv[tag][k] - a0_mv[tag][k]) / (ZERO_CODE - zero[tag][k]) for tag in tags for k in range(SLICERS)
             if abs(ZERO_CODE - zero[tag][k]) >= LSB_FIT_CODES and not fails[tag][k]]
    if not steps:
        raise ValueError(f"no slicer's zero code lies {LSB_FIT_CODES} codes or more from {ZERO_CODE}: no DAC step")
    lsb = float(np.median(steps))
    worst = 0.0
    for tag in tags:
        d = cal_minus_data_mv[tag]
        for k in range(SLICERS):
            if not fails[tag][k]:
                worst = max(worst, a0_mv[tag][k] - d, d - lsb - a0_mv[tag][k])
    return lsb, worst


def slicer_dac_figures(t0_v, t1_v, tags):
    """The slicers' and DACs' own offsets before trim, without the CTLE's: the units' thresholds
    at code 128 themselves (after a previous 0 / 1, V, {tag: 8}), since the bench's before-trim
    offset is threshold - CTLE data-mode output offset. Returns slicer_dac_offset_max_mv (largest
    |T| of both states) and slicer_dac_offset_sigma_mv (standard deviation of (T0 + T1) / 2)."""
    if not tags:
        raise ValueError("no seed measured")
    for name, table in (("t0", t0_v), ("t1", t1_v)):
        for tag in tags:
            if tag not in table or len(table[tag]) != SLICERS:
                raise ValueError(f"{name}: seed {tag} lacks its {SLICERS} thresholds")
    t0, t1 = (1e3 * np.array([table[tag] for tag in tags], float) for table in (t0_v, t1_v))
    if not (np.all(np.isfinite(t0)) and np.all(np.isfinite(t1))):
        raise ValueError("a threshold is not a finite number")
    mid = (t0 + t1) / 2
    return {"slicer_dac_offset_max_mv": float(np.maximum(np.abs(t0), np.abs(t1)).max()),
            "slicer_dac_offset_sigma_mv": float(np.std(mid, ddof=1)) if mid.size > 1 else 0.0}


# ----------------------------------------------------------------------------- the outer thresholds' reach
def outer_distances(thr_code, zero_codes):
    """{k: d_k} for the outer slicers (OUTER_SLICERS): d_k = thr_code_k - zero_code_k, in codes, of
    one training of the logic on the model (its centred thresholds and its own trim's zero codes).
    A low slicer's d must be negative, a high one's positive (else the training put it on the wrong
    side of zero: a ValueError)."""
    for name, codes in (("thr_code", thr_code), ("zero_codes", zero_codes)):
        if len(codes) != SLICERS or not all(isinstance(c, (int, np.integer)) and not isinstance(c, bool)
                                            and 0 <= c <= DAC_TOP_CODE for c in codes):
            raise ValueError(f"{name} must be {SLICERS} codes 0 ... {DAC_TOP_CODE}, not {codes!r}")
    distance = {}
    for k, side in OUTER_SLICERS.items():
        d = int(thr_code[k]) - int(zero_codes[k])
        if (side == "low" and d >= 0) or (side == "high" and d <= 0):
            raise ValueError(f"the {side} slicer {k}'s threshold {thr_code[k]} lies on the wrong side of its zero "
                             f"code {zero_codes[k]}")
        distance[k] = d
    return distance


def outer_spare(zero, distance, tags):
    """The codes left beyond each seed's outer thresholds. For seed s and outer slicer k the
    threshold code is c = zero_k(s) + d_k (zero_k(s): the transistor trim's zero code, d_k: the
    model's distance, outer_distances); the spare of a low threshold (below zero) is the codes
    under it, c - 0, of a high one c' = 255 - c; negative: the threshold needs a code beyond the
    DAC. Returns the figures (least spare overall, of the low and of the high thresholds, the
    count of seed-slicer pairs under SPARE_AIM_CODES, the least and largest |d_k|, the seed index
    in tags of the least spare) and {tag: {k: spare}}."""
    if not tags:
        raise ValueError("no seed measured")
    if set(distance) != set(OUTER_SLICERS):
        raise ValueError(f"distance needs the outer slicers {sorted(OUTER_SLICERS)}, not {sorted(distance)}")
    spare = {}
    for tag in tags:
        codes = zero.get(tag)
        if codes is None or len(codes) != SLICERS:
            raise ValueError(f"seed {tag} lacks its {SLICERS} zero codes")
        spare[tag] = {}
        for k, side in OUTER_SLICERS.items():
            code = int(codes[k]) + int(distance[k])
            spare[tag][k] = code if side == "low" else DAC_TOP_CODE - code
    by_side = {side: [spare[tag][k] for tag in tags for k, s in OUTER_SLICERS.items() if s == side] for side in ("low", "high")}
    least = [min(spare[tag].values()) for tag in tags]
    figures = {"outer_codes_spare_min": min(least),
               "outer_codes_spare_low_min": min(by_side["low"]),
               "outer_codes_spare_high_min": min(by_side["high"]),
               "outer_spare_below_8": sum(value < SPARE_AIM_CODES for tag in tags for value in spare[tag].values()),
               "outer_distance_codes_min": min(abs(d) for d in distance.values()),
               "outer_distance_codes_max": max(abs(d) for d in distance.values()),
               "outer_spare_worst_index": int(np.argmin(least))}
    return figures, spare


def model_run(run):
    """The run of the model's block measurements: the bench's corner, header and netlist, its own
    folder <run folder>/model (its decks and blocks.json apart from the seeds')."""
    return sr.Run(run.corner, pathlib.Path(run.folder) / "model", run.header, run.netlist, run.vdd, run.temp,
                  dict(run.params))


def model_job(job_path):
    """The model's process (--model-job): the blocks measured at the run's corner
    (measure_all.measure_blocks) and one training of the logic on the model built from them
    (benches/lane.py train_handover: bench lane's handover training, the slicers' offsets zero, so
    that the model's zero codes are its own; a training that does not lock raises there); writes model.json: thr_code, zero_codes, the training's state and lock
    time, and this process's CPU seconds with its children's."""
    job = json.loads(pathlib.Path(job_path).read_text())
    run = model_run(run_from_record(job["run"]))
    run.folder.mkdir(parents=True, exist_ok=True)
    out = pathlib.Path(job["out"])
    record = {"error": None}
    try:
        import lane  # noqa: PLC0415
        import measure_all  # noqa: PLC0415
        measure_all.measure_blocks(run)
        with open(run.folder / "train.log", "w") as log:
            found = lane.train_handover(run, run.folder / "blocks.json", log)
        record.update({key: found.get(key) for key in ("thr_code", "zero_codes", "state", "lock_word_clocks", "band_code",
                                                          "phase_code", "fail", "errors_after_lock", "run_dir")})
        record["train_cpu_s"] = found["cpu_s"]
    except (sr.BenchError, ValueError, RuntimeError, OSError, KeyError) as why:
        record["error"] = f"{type(why).__name__}: {why}"
    record["cpu_s"] = cpu_s()
    out.write_text(json.dumps(record, indent=1))
    return 0 if record["error"] is None else 1


def start_model(run, slots, folder):
    """Start the model's process (model_job) beside the seeds' decks, in one of the run's slots
    (taken here, before any deck, and held by that process until it exits). Returns (process,
    model.json path)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "model.json"
    if out.exists():
        out.unlink()
    job_path = folder / "model_job.json"
    job_path.write_text(json.dumps({"run": run_record(run), "out": str(out)}, indent=1))
    slot = slots.take()
    try:
        process = subprocess.Popen([sys.executable, str(pathlib.Path(__file__).resolve()), "--model-job", str(job_path)],
                                   cwd=ROOT, stdin=subprocess.DEVNULL, stdout=sys.stderr, pass_fds=(slot.fileno(),))
    finally:
        slot.close()         # the lock stays with the child's copy of the descriptor
    return process, out


def finish_model(process, out):
    """Wait for the model's process; its record (thr_code, zero_codes, ...), or BenchError when it
    failed: the outer thresholds then have no distances, and the bench has no figure to print."""
    code = process.wait()
    record = json.loads(out.read_text()) if out.is_file() else None
    if record is None or record.get("error") or code != 0:
        why = record["error"] if record and record.get("error") else f"exit code {code}, no error recorded in {out}"
        raise sr.BenchError(f"the model's block measurements or its training failed: {why}")
    if record.get("state") != "done" or record.get("lock_word_clocks") is None:
        raise sr.BenchError(f"the logic's training on the model did not lock (state {record.get('state')}, fail register "
                            f"{record.get('fail')}): no outer thresholds; see {record.get('run_dir')}")
    return record


# ----------------------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dev", action="store_true", help="run outside signoff, on circuits/, in --out")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seed count (--dev only; signoff: SEEDS)")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (1 ... 4)")
    parser.add_argument("--no-guesses", action="store_true",
                        help="--dev check: solve every operating point afresh, no copied .nodeset")
    parser.add_argument("--full-windows", action="store_true",
                        help="--dev check: every bisection over its full window (no narrow window first)")
    parser.add_argument("--model-job", default=None, help=argparse.SUPPRESS)   # the bench's own model process
    args = parser.parse_args()
    if args.model_job:
        sys.exit(model_job(args.model_job))
    if args.no_guesses and not args.dev:
        raise ValueError("--no-guesses is for --dev runs only")
    if args.full_windows and not args.dev:
        raise ValueError("--full-windows is for --dev runs only")
    GUESSES["copy"] = not args.no_guesses
    NARROW["first"] = not args.full_windows
    if args.dev:
        if args.seeds < 1:
            raise ValueError(f"--seeds must be at least 1, not {args.seeds}")
        out = pathlib.Path(args.out or ROOT / "build" / "dev" / "h3" / "slicer_offset" / args.corner)
        import measure_all  # noqa: PLC0415
        run = sr.dev_run(args.corner, out, measure_all.CELLS)   # the model's cells, the seeds' among them
        jobs = args.jobs or 2
    else:
        if args.seeds != SEEDS:
            raise ValueError("--seeds is for --dev runs only")
        run = sr.signoff_run(BENCH)
        run.folder.mkdir(parents=True, exist_ok=True)
        jobs = args.jobs or jobs_from_environment()
        sr.yield_to_serial_benches()      # four ngspice at once: behind the one-process benches
    if not 1 <= jobs <= 4:
        raise ValueError(f"--jobs must be 1 ... 4, not {jobs}")
    seeds = seed_list(args.seeds)
    t0, cpu0 = time.time(), cpu_s()
    for stale in ("mm", "nodeset", "model", "slots"):   # a dev folder's earlier run: nothing of it is used
        if (run.folder / stale).exists():
            shutil.rmtree(run.folder / stale)
    slots = SLOTS["slots"] = Slots(run.folder / "slots", jobs)
    # the model at this corner and one training on it, beside the seeds' decks (one of the slots)
    model_process, model_out = start_model(run, slots, run.folder / "model")
    try:
        fig, record = seeds_and_model(run, seeds, jobs, slots, model_process, model_out, cpu0)
    finally:
        if model_process.poll() is None:     # the bench failed before the model's end: stop our own process
            model_process.terminate()
            model_process.wait()
    (run.folder / "slicer_offsets.json").write_text(json.dumps(record, indent=1))
    print(f"wall {time.time() - t0:.0f} s", file=sys.stderr)
    for name, value in fig.items():
        if not math.isfinite(float(value)):
            raise sr.BenchError(f"figure {name} is not a number")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def jobs_from_environment():
    """The simulations at once under signoff: 4, or $SLICER_OFFSET_JOBS (1 ... 4) on a machine
    shared with other runs."""
    text = os.environ.get(JOBS_ENV, "4")
    if not text.isdigit() or not 1 <= int(text) <= 4:
        raise ValueError(f"${JOBS_ENV} must be 1 ... 4, not {text!r}")
    return int(text)


def seeds_and_model(run, seeds, jobs, slots, model_process, model_out, cpu0):
    """The seeds' decks and figures, then the model's outer distances (finish_model): (figures, record)."""
    tags = [tag for tag, _ in seeds]
    number = dict(seeds)
    (run.folder / "mm").mkdir()
    draws = None
    for tag, seed in seeds:
        text, draws = mismatch_cells(tag, seed, run.netlist)
        (run.folder / "mm" / f"{tag}.sp").write_text(f"* mismatch copies of seed {tag} (default_rng({seed}), "
                                                     f"delvtrand sigma {SIGMA_V * 1e3:g} mV)\n" + text)
    # each seed's chain in one process and one ngspice: the front end, the trim (the RTL against
    # the seed's trial codes), the lane's and the units' bisections; JOBS processes at once (the
    # model's among them)
    def chain(item):
        tag, seed = item
        return tag, run_seed(run, tag, seed, run.folder / "cosim" / tag, slots)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        records = dict(pool.map(chain, seeds))
    trim = {tag: records[tag]["seeds"][tag] for tag in tags}
    done = {tag: records[tag]["chain"] for tag in tags}
    fe = {tag: done[tag]["front_end"] for tag in tags}
    zero = {tag: trim[tag]["zero"] for tag in tags}
    b0, b1, a0, a1 = ({tag: np.array(done[tag][key]) for tag in tags} for key in ("before0_v", "before1_v", "after0_v",
                                                                                   "after1_v"))
    cm = {tag: fe[tag]["data_cm_v"] for tag in tags}
    ctle = {tag: fe[tag]["data_offset_v"] for tag in tags}
    print(f"seeds: {len(tags)} chains done, trim after at most {max(records[t]['word_clocks'] for t in tags)} word clocks",
          file=sys.stderr)

    for tag in tags:
        if np.ptp(b0[tag]) <= FLIP_SPREAD_MIN_V:
            raise sr.BenchError(f"seed {tag}: the eight slicers share one threshold ({b0[tag] * 1e3} mV): mismatch ignored?")

    def referred(table):
        return {tag: (table[tag] - ctle[tag]) * 1e3 for tag in tags}
    b0_mv, b1_mv = referred(b0), referred(b1)                       # units: threshold - CTLE offset
    a0_mv, a1_mv = ({tag: t[tag] * 1e3 for tag in tags} for t in (a0, a1))   # lane: the offset itself
    ctle_mv = {tag: ctle[tag] * 1e3 for tag in tags}
    cal_minus = {tag: (fe[tag]["cal_offset_v"] - ctle[tag]) * 1e3 for tag in tags}
    fails = {tag: trim[tag]["fail"] for tag in tags}
    fig = offset_figures(b0_mv, b1_mv, a0_mv, a1_mv, ctle_mv, cal_minus, fails, tags)
    fig["worst_seed"] = number[tags[fig.pop("worst_seed_index")]]
    fig["dac_step_mv"], fig["trim_lane_disagreement_mv"] = trim_disagreement(b0_mv, a0_mv, zero, cal_minus, fails, tags)
    fig["before_resolution_mv"] = resolution_mv([done[tag]["resolution_v"] for tag in tags], ("before0", "before1"))
    fig["after_resolution_mv"] = resolution_mv([done[tag]["resolution_v"] for tag in tags], ("after0", "after1"))
    fig["mismatch_devices"] = draws
    fig["trim_word_clocks"] = max(records[tag]["word_clocks"] for tag in tags)
    for kind in ("trim", "units", "lane"):
        fig[f"decks_{kind}"] = sum(done[tag]["decks"].get(kind, 0) for tag in tags)
    fig["decks_batch"] = sum(done[tag]["batch_decks"] for tag in tags)
    for part in ("front_end", "trim", "units", "lane"):
        fig[f"cpu_s_{part}"] = sum(done[tag]["cpu_s"][part] for tag in tags)
    fig.update(slicer_dac_figures(b0, b1, tags))

    # the outer thresholds: the model's distances from its zero codes, at each seed's zero codes
    model = finish_model(model_process, model_out)
    distance = outer_distances(model["thr_code"], model["zero_codes"])
    outer, spare = outer_spare(zero, distance, tags)
    outer["outer_spare_worst_seed"] = number[tags[outer.pop("outer_spare_worst_index")]]
    fig.update(outer)
    fig["model_lock_word_clocks"] = model["lock_word_clocks"]
    fig["cpu_s_model"] = model["cpu_s"]
    fig["cpu_s_total"] = cpu_s() - cpu0

    record = {"corner": run.corner, "folder": str(run.folder), "sigma_v": SIGMA_V, "figures": fig,
              "offsets": "referred to the slicer input, mV, after a previous 0 (prev0) / 1 (prev1): before trim the "
                         "units' threshold minus the data-mode CTLE output offset, after trim the lane deck's offset",
              "model": {"thr_code": model["thr_code"], "zero_codes": model["zero_codes"], "band_code": model["band_code"],
                        "phase_code": model["phase_code"], "lock_word_clocks": model["lock_word_clocks"],
                        "outer_distance_codes": {str(k): d for k, d in distance.items()}, "train_dir": model["run_dir"]},
              "seeds": {}}
    for tag in tags:
        record["seeds"][tag] = {
            "seed": number[tag], "ctle_data_offset_mv": ctle_mv[tag], "ctle_cal_offset_mv": fe[tag]["cal_offset_v"] * 1e3,
            "ctle_out_cm_v": cm[tag],
            "slicers": [{"k": k, "before_prev0_mv": float(b0_mv[tag][k]), "before_prev1_mv": float(b1_mv[tag][k]),
                         "after_prev0_mv": float(a0_mv[tag][k]), "after_prev1_mv": float(a1_mv[tag][k]),
                         "zero_code": int(zero[tag][k]), "fail": int(fails[tag][k])} for k in range(SLICERS)],
            "trim_steps": trim[tag]["steps"],
            "outer_codes_spare": {str(k): value for k, value in spare[tag].items()}}
    return fig, record


if __name__ == "__main__":
    sr.main_guard(main, BENCH)
