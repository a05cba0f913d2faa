"""Command bench slicer_offset: the eight slicers' offsets over fixed mismatch seeds, before the
start-up trim and after the trim that the logic's own offset_trim (the RTL) finds against the
transistors.

Run: `signoff sim signoff/shortreach_pam4_rx.toml slicer_offset --corner tt` (the corner's header
and netlist from $SIGNOFF_HEADER / $SIGNOFF_NETLIST, files to $SIGNOFF_DIR), or while designing
`.venv/bin/python benches/slicer_offset.py --dev --corner tt [--out DIR] [--seeds N]`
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
trial of that seed at those codes (SeedChain, benches/trim.py), reads each slicer's first decision and
gives it to raw_i for every sample until the codes change again, in offset_trim's bit order
(slicer k = 4 ph + s; phase A the odd unit intervals u = 1, 3, phase B the even ones; raw bit
16 c + 4 u + s in each of the four 2 GHz cycles c: tb/offset_trim_cosim.py raw_word). The zero
codes and fail bits are the RTL's zero_o and fail_o.

One process and one ngspice a seed. A seed's whole chain runs in its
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
  cost 1-2 % of it, and one ngspice a seed cannot take the bench to 700 CPU s a corner (the bench's
  cost aim). The failure note "slicer_offset: 700 CPU seconds a corner not reached" has the attempts
  and their figures.
  What the one ngspice does save: the parse and setup of each deck and the process's start. What
  takes trials away: narrow windows first (NARROW; --full-windows turns them off, a dev check),
  each a run of its full window's own final intervals, so that the estimate, and the resolution,
  are those of the full bisection: after0 over -2.8125 ... +0.6875 mV in 3 steps (the trim puts
  it within one code below 0), after1 and before1 over T0 +-0.5 mV in 2 steps, before0 over
  unit_threshold_guess_v +-12.5 mV (on the full window's grid, the guess's step the DAC's at the
  run's vdd) in 6 steps; a threshold at a narrow window's end is searched again over its full
  window (NAME_full), then wide. (Before 2026-12-23 after1 and before1 took T0 +-1 mV in 3 steps and
  before0 the guess +-50 mV in 8, with a step of 2.15 mV at every corner: over the 240 slicers of
  each corner in the CI run of b8e8322 of 2026-12-23, |T1 - T0| was 0.125 mV but for one slicer
  at ss, 0.375 mV, and the guess with the vdd's step lay within 5.4 mV of before0.)

The slicers' memory. Formerly a slicer's threshold after a 1 (T1) lay 2.9-8.1 mV above its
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
trial of a kind and state takes the guess seed's of that kind and state (its own of the other
state, or the trim's for a lane trial, only where the guess seed has none; before 2026-12-23 those
came first, and sent the first after0 and after1 trials of most seeds to gmin stepping): the
first seed of the list (mm01), whose chain runs alone before the others start, so that its guesses of
every kind and state are there before any other seed needs them and no seed's decks start from a
state that depends on the order of the processes (until then the other seeds took the guesses of
whichever seed wrote a kind first); the guess seed itself solves its first trial of a kind and
state from the state guesses alone (gmin stepping, some 300-400 Newton iterations). A starting guess only: each trial still solves its own operating point, in some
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
logic on the model built from them (benches/lane_training.py train_handover, bench lane's own handover
training: rx_logic's whole training, RTL in Icarus, +100 ppm from band 31, the eight slicer offsets
zero, so that the model's zero codes are its own trim's). From its trained thr_code and its
offset trim's zero codes (the ZERO registers), each outer slicer's distance
    d_k = thr_code_k - zero_code_k (model)                   (negative for a low slicer)
and for every seed s the threshold that the same training would set on that die,
    c_k(s) = zero_k(s) + d_k         zero_k(s): the RTL's zero code against the seed's transistors
leaves spare_k(s) = c_k(s) codes under a low threshold and 255 - c_k(s) above a high one
(negative: the threshold lies beyond the DAC). outer_codes_spare_min is the least over the seeds
and the four outer slicers (the aim for the outer thresholds' reach: at least SPARE_AIM_CODES). What it assumes: the eye
at the slicers, and so d_k, is the nominal model's on every die (the seed moves the zero code,
not the gain from the pads to the slicers, and not the DAC's step); a training that fails or does
not lock fails the bench. The model's blocks are bench lane's (no PLL step response, ring
jitter or slicer noise, which no training reads: model_job). Cores: every simulator of the bench
holds one core of the project's budget (benches/cores.py, $SRX_CORES lock files in
$SRX_CORE_DIR, shared with every other bench of a CI run): each seed's process (its
co-simulation, its ngspice inside it, one simulation at a time) from its start to its end
(tb/cocotb_run.py), and each of the model's process's simulators (its ngspice decks, several at
once in the front end's and the ring's parts, then Icarus) while it runs; the driver processes
(this page's and the model's) hold none. As many seeds run at once as the budget has free cores.
The bench waits for the model's process after the seeds' last (its CPU is in cpu_s_model and
cpu_s_total, in no other cpu_s_ figure).
  Figures on the CTLE of commit a0e439e (signoff sim run build/dev/so_tt of 2026-12-20 at
  b49498e, tt, 30 seeds, SLICER_OFFSET_JOBS=2 beside other runs on the machine): the model's training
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

Where the parts live (each bench script is a page of its steps; what the benches share lives in
modules below them): the mismatch draws in benches/mismatch.py (seed_list, mismatch_cells); the
trials' decks, their guesses and their reads in benches/offset_decks.py; the batch decks with
their rescues and a seed's one ngspice (SeedSpice) in benches/offset_spice.py; a seed's chain
(SeedChain), the co-simulation (cosim, run_seed, run_trim) and the bisections (Bisection) in
benches/trim.py; the figures in benches/offset_figures.py; this page runs the seeds and the
model's process (model_job) and prints.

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
Cost. With batch decks (before one ngspice a seed; signoff runs at tt / ss / ff, 4 decks at once on the shared
8-core machine; copies in build/dev/h3/runs/<corner>): 1908 / 1886 / 1840 CPU s a corner, 507 /
508 / 492 s of wall time; the trim decks 39-46 % (270 decks of 512 devices and about 0.3 ns,
2.7-3.2 s each), the lane decks 31-40 % (240 decks, 2.4-3.2 s), the unit decks 21-23 % (390
decks of 490 devices and about 0.12 ns, 1.0-1.1 s); at ss in signoff sim run
/work/wt_dac/build/dev/so_ss of 2026-12-20 under load 3734 CPU s. A trial costs devices x Newton
iterations x time points (1 ps steps; the split above); the copied operating-point guesses cut
its operating point from some 300-400 iterations to 5-20 (a 2-seed run at tt: 156 CPU s with
them, 195 without, build/dev/h3/check_guesses). With one ngspice a seed, narrow
windows and shorter trial ends: 26 trials a seed (9 trim, 6 lane, 11 units; 32 before) and 19 % less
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
  Since 2026-12-23 (the model's blocks as bench lane's, narrower first windows on the full grids, a
  seed's first trial of a kind and state from the guess seed's guesses of that kind and state):
  22 trials a seed (9 trim, 5 lane, 8 units; 26 before) and 21 / 1 / 5 of the 150 / 164 / 158
  lane trials in gmin stepping at tt / ss / ff (73 / 26 / 43 of 180 / 181 / 188 before). Signoff sim runs
  build/dev/so/so_tt_b, so_ss_b and so_ff_b of 2026-12-23 (`signoff sim
  signoff/shortreach_pam4_rx.toml slicer_offset --corner C --out build/dev/so/so_C_b`,
  SRX_CORES=2, one after the other from 17:10Z to 18:12Z, load average 4-10 from other runs on the machine)
  took cpu_s_total 1903.3 / 2226.4 / 2344.5 at tt / ss / ff (trim 885.4 / 969.2 / 1020.5, lane
  488.4 / 582.3 / 619.8, units 271.8 / 359.7 / 347.4, model 224.8 / 272.9 / 311.7) against
  2335.5 / 2140.5 / 2248.8 in the clean-clone CI run of b8e8322 (13:00Z that day; trim 885.9 /
  761.4 / 796.5, lane 670.2 / 563.3 / 666.2, units 357.8 / 387.7 / 350.9, model 383.2 / 389.9 /
  389.2). The trim's 270 trials are the same work in both (the same codes, decisions and guesses),
  so their CPU shows the machine's state: the same at tt, 27 / 28 % more at ss / ff; at the CI
  run's rate the bench took 18.5 / 18.3 / 18.6 % less. Every printed figure but the deck counts
  and the CPU seconds is the CI run's, digit for digit, and so is every seed's thresholds, zero
  codes, fail bits and trim steps, but at ff one unit threshold (seed mm08, slicer 4: before0 and
  before1 13.54 / 13.67 mV there, 13.93 / 13.81 here, one step of before0's 0.39 mV resolution)
  and with it before_trim_sigma_mv 38.0857 / 38.0861 and slicer_dac_offset_sigma_mv 35.8829 /
  35.8828. Half is out of reach for this method (the failure note "slicer_offset: half the CPU a
  corner not reached").
Counts: SEEDS seeds; trim trials: one a seed each time its codes change (8 or 9 a seed); unit
trials: BEFORE_NARROW_STEPS + HYST_NARROW_STEPS a seed (BEFORE_STEPS + HYST_STEPS with
--full-windows); lane trials: AFTER_NARROW_STEPS + HYST_NARROW_STEPS a seed (AFTER_STEPS +
HYST_STEPS) (+ the full window's steps for a seed and pass at a narrow window's end, + WIDE_STEPS
for one still at the end, + a rerun of a trial with an undecided slicer or a failed operating
point). At most $SRX_CORES simulations at once over every bench of the run (benches/cores.py).
"""

import argparse
import json
import math
import pathlib
import resource
import shutil
import subprocess
import sys
import time

BENCHES = pathlib.Path(__file__).resolve().parent
from benches import one_thread  # noqa: E402,F401   (the BLAS thread counts at 1, before numpy loads)
import numpy as np  # noqa: E402
from benches import spice_run as sr  # noqa: E402
from benches import cores  # noqa: E402   (the project's core budget)
from benches import jobs  # noqa: E402   (run_record: the model's job file)
from benches import lane_training  # noqa: E402   (the handover training of the model's process, fail_bits_text)
from benches.mismatch import SEEDS, SIGMA_V, SLICERS, mismatch_cells, seed_list  # noqa: E402
from benches.offset_decks import GUESSES  # noqa: E402
from benches.offset_figures import offset_figures, outer_distances, outer_spare, resolution_mv, slicer_dac_figures, trim_disagreement  # noqa: E402
from benches.trim import NARROW, run_chains, run_from_record  # noqa: E402

ROOT = sr.ROOT
CIRCUITS = ROOT / "circuits"
BENCH = "slicer_offset"

FLIP_SPREAD_MIN_V = 1e-3        # a seed's eight before-trim thresholds differ by more than this

# ----------------------------------------------------------------------------- the trim's transistors
def cpu_s():
    """CPU seconds of this process and its (waited-for) children."""
    me = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


def model_run(run):
    """The run of the model's block measurements: the bench's corner, header and netlist, its own
    folder <run folder>/model (its decks and blocks.json apart from the seeds')."""
    return sr.Run(run.corner, pathlib.Path(run.folder) / "model", run.header, run.netlist, run.vdd, run.temp,
                  dict(run.params))


def model_job(job_path):
    """The model's process (--model-job): the blocks measured at the run's corner as bench lane
    measures them (measure_all.measure_blocks without the PLL's step response, and so without the
    ring's jitter and the slicer's noise, which no training reads: bench lane's handover training
    on those blocks locked at the same band, phase, thresholds and word clock as this bench's on
    every block at tt, ss and ff in the CI run of b8e8322, 2026-12-23) and one training of the
    logic on the model built from them (benches/lane_training.py train_handover: bench lane's
    handover training, the slicers' offsets zero, so that the model's zero codes are its own; a
    training that does not lock raises there); writes model.json: thr_code, zero_codes, the
    training's state and lock time, and this process's CPU seconds with its children's."""
    job = json.loads(pathlib.Path(job_path).read_text())
    run = model_run(run_from_record(job["run"]))
    run.folder.mkdir(parents=True, exist_ok=True)
    out = pathlib.Path(job["out"])
    record = {"error": None}
    try:
        from benches.blocks import measure_all  # noqa: PLC0415
        measure_all.measure_blocks(run, pll_step_response=False)
        with open(run.folder / "train.log", "w") as log:
            found = lane_training.train_handover(run, run.folder / "blocks.json", log)
        record.update({key: found.get(key) for key in ("thr_code", "zero_codes", "state", "lock_word_clocks", "band_code",
                                                          "phase_code", "fail", "fail_bits", "errors_after_lock", "run_dir")})
        record["train_cpu_s"] = found["cpu_s"]
    except (sr.BenchError, ValueError, RuntimeError, OSError, KeyError) as why:
        record["error"] = f"{type(why).__name__}: {why}"
    record["cpu_s"] = cpu_s()
    out.write_text(json.dumps(record, indent=1))
    return 0 if record["error"] is None else 1


def start_model(run, folder):
    """Start the model's process (model_job) beside the seeds' decks. Returns (process, model.json
    path). Its simulators take their cores from the project's budget as a bench's own do
    (benches/cores.py: each ngspice batch run and the training's Icarus waits for a core of
    $SRX_CORES, the variables fixed in its environment by cores.child_env): the process itself
    only starts them and waits, between them it computes for seconds (the fits, the model's
    build), and the block measurements run several decks at once (the front end's four boost
    codes, the ring's bands), which a process that held a single core would run inside it,
    beyond the budget. So it is given none, unlike a side job of benches/jobs.py (one simulation
    at a time inside the core it is handed)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "model.json"
    if out.exists():
        out.unlink()
    job_path = folder / "model_job.json"
    job_path.write_text(json.dumps({"run": jobs.run_record(run), "out": str(out)}, indent=1))
    env = cores.child_env()
    env.pop(cores.HELD_ENV, None)       # never inside a core of this process: it holds none
    process = subprocess.Popen([sys.executable, str(pathlib.Path(__file__).resolve()), "--model-job", str(job_path)],
                               cwd=ROOT, stdin=subprocess.DEVNULL, stdout=sys.stderr, env=env)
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
        raise sr.BenchError(f"the logic's training on the model did not lock (state {record.get('state')}, "
                            f"{lane_training.fail_bits_text(record)}): no outer thresholds; see {record.get('run_dir')}")
    return record


# ----------------------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dev", action="store_true", help="run outside signoff, on circuits/, in --out")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seed count (--dev only; signoff: SEEDS)")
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
        from benches.blocks import measure_all  # noqa: PLC0415
        run = sr.dev_run(args.corner, out, measure_all.CELLS)   # the model's cells, the seeds' among them
    else:
        if args.seeds != SEEDS:
            raise ValueError("--seeds is for --dev runs only")
        run = sr.signoff_run(BENCH)
        run.folder.mkdir(parents=True, exist_ok=True)
    seeds = seed_list(args.seeds)
    t0, cpu0 = time.time(), cpu_s()
    for stale in ("mm", "nodeset", "model"):   # a dev folder's earlier run: nothing of it is used
        if (run.folder / stale).exists():
            shutil.rmtree(run.folder / stale)
    # the model at this corner and one training on it, beside the seeds' decks (its simulators in the budget's cores)
    model_process, model_out = start_model(run, run.folder / "model")
    try:
        fig, record = seeds_and_model(run, seeds, model_process, model_out, cpu0)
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


def seeds_and_model(run, seeds, model_process, model_out, cpu0):
    """The seeds' decks and figures, then the model's outer distances (finish_model): (figures, record)."""
    tags = [tag for tag, _ in seeds]
    number = dict(seeds)
    (run.folder / "mm").mkdir()
    draws = None
    for tag, seed in seeds:
        text, draws = mismatch_cells(tag, seed, run.netlist)
        (run.folder / "mm" / f"{tag}.sp").write_text(f"* mismatch copies of seed {tag} (default_rng({seed}), "
                                                     f"delvtrand sigma {SIGMA_V * 1e3:g} mV)\n" + text)
    records = run_chains(run, seeds)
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
