"""benches model, lane, lane_dies and train: the receiver trains itself on its model, then the
transistor lane carries data from the codes that the training found.

One script serves four signoff command benches (signoff/shortreach_pam4_rx.toml):
    .venv/bin/python benches/lane.py model      bench model: steps 1-3
    .venv/bin/python benches/lane.py lane       bench lane:  steps 1-5
    .venv/bin/python benches/lane.py lane_dies  bench lane_dies: step 6 (dies_steps)
    .venv/bin/python benches/lane.py train      bench train: step 1 as bench lane measures it, and
                                                step 3's one training at HANDOVER_RUN (train_steps)
Each run measures its own blocks (benches share no results and keep no cache). Every deck
includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST; every file goes to $SIGNOFF_DIR. While
designing, `--dev --corner tt --out DIR` runs the same steps on circuits/ in a folder of one's
own.

The steps, top to bottom:
  1. Measure the blocks at this corner (benches/blocks/measure_all.py): the front end's pulse
     response and noise, the slicer's threshold gain, offset, aperture and clock-to-q, the
     ring's frequency over band, vctl, supply and temperature, the rotator's law and the
     charge pump's gain, the loop filter, and (bench model only) the PLL's phase-step response,
     which no lane row reads (bench lane's blocks.json says "omitted": ["pll_step"]), the ring's
     random jitter and the slicer's input-referred noise (benches/blocks/slicer_noise.py: the
     budget's slicer noise and trim residual; no lane row reads them either), the rotator's
     256-code law (rotator.law: bench rotator's deck at the ring's lock vctl, for the budget's
     rotator INL and DNL; no lane row reads it), and the
     drift record (benches/blocks/drift.py: the pulse, the threshold law, the pump's current and
     the ring at the corners of the operating box; no lane row reads it either). They make
     blocks.json, from which the model (model/) is built.
  2. (model) The model's own figures (model/report.py): jitter transfer at 0.1 UIpp
     (bandwidth, peaking), jitter tolerance at 500 kHz, the error-rate margins of the budget.
  3. The logic (rtl/, through tb/train.py; benches model and train on one Verilator build a run,
     bench lane on Icarus: tb/logic_build.py) trains on the model's plant. Bench model:
     from the band search's one start, band 31, the slowest (rtl/band_search.sv: a start at the
     fast end clocked the logic at 4.7-7.9 GHz; the pending list's deviation-lock_time-one-start),
     at +100 and -100 ppm (TRAIN_RUNS; lock_word_clocks is the worse of the two), and through the
     drift tour (trained at the corner's own supply and temperature, then round the four corners
     of the box 0.665-0.735 V, 0-105 C, one quantity a leg, the plant moving by the drift record:
     drift_tour): drift_errors, drift_margin_min_mv (the least sampling margin over the tour) and
     drift_margin_trained_mv (over the hold at the trained point before it). Bench lane: the one
     training whose codes it takes (HANDOVER_RUN: +100 ppm, from band 31; its rows need no other,
     and bench model runs them), so that CI does not pay for them twice a corner. Nothing in the training reads the
     sent symbols: the logic sees the plant's slicer decisions only.
  4. (lane) The whole transistor lane at the logic's codes, in one transient through ngspice's
     shared library (Lane.lane_run): from its operating point around the clocking's state at
     the end of a held run (Lane.clock_start: vctl held at the logic's voltage, the reference at
     its lock point against I; .ic only as a start, released at t = 0), the transmitter sending,
     the PLL closed throughout, on the data path's real clock loads; the run halts every
     LOCK_CHECK_PERIODS to read the lock rule and goes on, once it holds, for SETTLE_SYMBOLS and
     CHECK_SYMBOLS compared symbols: the data run is the acquisition continued.
  5. (lane) Its figures: errors (Gray-decoded bits against the sent PRBS7 bits, a missing or
     incomplete symbol counted as an error), lock over the compared window, the eyes at the
     lane's own sampling instants and their widths at the programmed thresholds with the
     one-sided margins (the best-phase figures beside them, named so), energy, and the model
     against the transistors on the same symbols and sampling instants.
  3b. The host channel family (FAMILY_CHANNELS: the bench channel and
     benches/parts/channel_family.py's members). Bench model: on each, in a process of its own, the
     front end measured on that channel at every boost code, the training on its model (the boost
     search and the bias search of rtl/train_seq.sv), held FAMILY_HOLD_WORDS, then the link watch
     read through the register port (ALARM, THRW, SLIPPK, INTEGPK, STATUS); bench lane: the whole
     transistor lane on the members of CHANNEL_LANES at their corner. The training's boost code
     drives the CTLE's bst pins in every lane, and the model's side of each comparison is its pulse at
     that code (model/pulse.py at_boost); bench model's own figures (step 2) are at the bench
     channel's trained code and vote bias.
  6. (lane_dies) Bench lane_dies runs the lane on mismatched dies of its corner, ff
     (benches/mismatch_lane.py: three named seeds of bench slicer_offset, each in a process of its
     own from the bench's start: the trim on the seed's transistors, the blocks measured on the
     die, the training on the die's model with its trimmed offsets, then steps 4 and 5 on the die)
     and prints their figures under the seed's name (<seed>_symbol_errors, ...). It is a bench of
     its own, a run of its own beside bench lane's at ff, because the core budget gives a freed core
     to the run that has used the fewest core seconds (benches/cores.py): inside bench lane the
     dies' three processes counted to the nominal lane's run, whose own training and lanes then
     waited behind every other run's (the failure note "sign-off: CI past its 120 minutes once the
     flow came in", its section on the landing CI run of 7b4c35d, has the runs).

Where the parts live (this page runs the steps and the side processes, and prints): the whole
transistor lane, its deck, transient and figures (steps 4 and 5, lane_steps, Lane) in
benches/lane_deck.py; the trainings (train_all, train_handover, the drift tour) in
benches/lane_training.py; the host channel family (FAMILY_CHANNELS, CHANNEL_LANES) in
benches/host_channels.py; the mismatched dies' choice and processes in benches/seed_lanes.py, each
die's steps in benches/mismatch_lane.py.

The eye monitor (circuits/rx_lane.sp: a ninth slicer on phase A's data clock with its own thr_dac and
demux12; benches/monitor_lane.py): every lane's deck ties its code to the one chosen from the
training's threshold registers before the run (monitor_code_for: the +1/3 level's nominal code plus
a sixteenth of the level spacing) and reads its dm0 dm1. Before the lane's transient (and apart from
it: the lane's deck is unchanged) each lane measures the monitor's threshold at its code and
A-middle's at its code in situ, on the lane's own front end, slicers and clock buffers from its lane
file (a die's own), in the prediction's own terms (monitor_lane.insitu_thresholds_v: a bisection of
the pads' DC differential over c0 edges in one transient a slicer, in a process of its own). The
noisy lane, which runs the quiet lane's circuits at the corner from the same codes, takes the quiet
lane's measurement and held clock runs (lane_deck.lane_start: the same decks line for line), made
once before it starts; its monitor_measure_cpu_s is that one measurement's. Each
lane prints, beside its other figures (a die's, the noisy lane's and a host channel's under their
prefixes), monitor_code, monitor_threshold_mv (the monitor's threshold measured in situ, which the
prediction uses) with monitor_law_mv (its code's law) and monitor_insitu_shift_mv (the difference),
monitor_data_threshold_mv and monitor_data_law_mv (A-middle's, in situ and by its law),
monitor_symbols (the compared phase-A symbols), monitor_disagreements (the monitor's decisions
against A-middle's), monitor_predicted_disagreements (those that the lane's own sampled levels give
against the two in-situ thresholds), monitor_symbol_mismatches (symbols outside every band where the
two differ, a decision not caught counted among them; 0 wanted), monitor_missing,
monitor_guard_symbols (levels within the measurement's resolution and the sampling instant's
uncertainty of a threshold, counted apart) and monitor_guard_mismatches (those of them where the
two differ), monitor_guard_base_mv and monitor_data_guard_base_mv (each band's part common to every
symbol: half its bracket), monitor_insitu_inverted and monitor_data_insitu_inverted (1: the search's
bracket came out inverted, a level decided 0 above one decided 1, and the band holds that span),
monitor_measure_cpu_s (the measurement's CPU seconds) and
monitor_measure_edges (its c0 edges), monitor_level_distance_min_mv (the least distance of a
sampled level from the monitor's threshold), monitor_code_on_deck (1: the deck drives the chosen
code, read back), energy_monitor_pj_per_bit (its supply group) and energy_monitor_share_pct (its
share of energy_pj_per_bit, which holds the whole lane, the monitor included).

Prints (name = number), bench model: lock_word_clocks, drift_errors, drift_margin_min_mv,
drift_margin_trained_mv, jtran_bandwidth_mhz,
jtran_peaking_db, jtran_peak_mhz, ber1e12_voltage_margin_mv, ber1e12_timing_margin_ui,
jtol_500khz_uipp and jtol_500khz_median_uipp (the tolerance at the budget's 1e-12: the least and
the median over five seeds of the largest jitter with no sampling instant outside the budget's
timing window, timing_window_low_ps and timing_window_high_ps, and no wrong decision, the budget's
random jitter drawn at the sampling instants), jtol_500khz_errorfree_uipp and its median (the same
runs judged by no wrong decision alone), the budget's terms (report.BENCH_FIGURES: budget_<term>),
rotator_law_inl_max_lsb, rotator_law_dnl_max_lsb and rotator_law_nonmonotonic_steps (the rotator's
256-code law of step 1, bench rotator's deck and figures: the budget's rotator INL and DNL) with
rotator_law_cpu_s (that part's CPU seconds), model_figures_cpu_s (step 2's CPU seconds), model_cpu_s (its CPU seconds, ngspice and Icarus
included), load_average_1min (the machine's load as it ends), boost_code and vote_bias (the
training's at HANDOVER_RUN), each host channel's figures under its name (channel_job: <channel>_boost_code,
<channel>_sampling_margin_mv, ...) and family_sampling_margin_min_mv (the least of those margins, printed only
when every channel printed one), the link watch at the end of each family training's hold, read through the
logic's register port as the harness reads registers (tb/test_logic.py link_watch_reading; nothing of the
plant or of the sent symbols): <channel>_link_alarm (ALARM, 0x25), <channel>_link_thrw (THRW, 0x26),
<channel>_slip_peak (SLIPPK, 0x28), <channel>_integ_peak (INTEGPK, 0x27, LSB 2^-12 code a vote: 839 is
100 ppm), <channel>_link_done (1: STATUS reads DONE and locked), <channel>_link_lol (STATUS's lol) and
<channel>_link_windows (the watch's 256-word windows judged over the hold: the hold's word clocks in
which STATUS read DONE with no margin scan, from its first, over rtl/link_watch.sv's WindowWords, at
least that many windows judged since they run back to back from DONE; 7 over the 2000-word hold), and
family_link_alarms (the channels alarmed: ALARM non-zero, no longer DONE, lol high, the training
failed, or fewer than two windows judged; host_channels.py link_alarm_reason), with a comment line
for the channel that sets the least margin and one for each alarmed channel (# family_...).

A failed training prints no stand-in. A family training that failed prints <channel>_training_failed
= 1 and <channel>_fail_bits alone (no lock time, margin, error count, code, instant or link figure),
a comment line names the channel, its state, its fail bits and its run folder, and the bench goes on:
family_sampling_margin_min_mv is left out (model_family_margin fails for the missing figure) and
family_link_alarms counts the channel. A drift tour that did not lock prints no drift_errors,
drift_margin_min_mv or drift_margin_trained_mv (hold_through_drift fails for the missing figure), and a
margin that the plant did not form is left out alone. The bench still exits 0 and prints every other
figure where it is real: signoff counts a bench that exits non-zero as a crash, an error on every row
of the bench, and a crash is no catch of a [[fault]], while a missing figure fails its row
(signoff/shortreach_pam4_rx.toml's fault thr_dac_attenuator_dropped_digit makes every training fail).
lock_word_clocks is the exception with a reason: its row counts "word clocks to lock" against
MAX_WORD_CLOCKS, and a training that did not end DONE and locked within them (FAILED is final: the
training leaves CFG[9], the relock, clear) was seen not to lock within the limit; it counts
MAX_WORD_CLOCKS + 1, the least count that says so (a censored measurement, derived, not a stand-in:
lane_training.train_all), so lock_time fails by its value, and that fault is caught so; bench lane: model_cpu_s (steps 1
and 3), symbol_errors, symbols_checked, bit_errors, eye_height_min_mv,
eye_width_min_ui, eye_height_{lower,middle,upper}_mv, eye_width_{lower,middle,upper}_ui,
margin_{lower,middle,upper}_{below,above}_mv, sampling_margin_mv,
eye_height_best_phase_{lower,middle,upper}_mv, eye_width_best_phase_{lower,middle,upper}_ui,
energy_pj_per_bit (the whole lane from the bench's supply), energy_{front_end,dacs,slicers,demux,
clocking}_pj_per_bit (each block group's supply through a 0 V ammeter: METER_GROUPS) and
energy_rest_pj_per_bit (the difference: the control pins tied to the supply), lock_drift_ps,
vctl_trend_mv, sampling_offset_ps, band_code, phase_code,
acquire_ref_periods, acquire_locked, tx_alignment_error_ps (the transmitter against the
reference in the compared window, against the training's end), vctl_start_v, thr_code_0 ..
thr_code_7, eye_height_model_error_pct, sampling_margin_model_error_pct, data_cpu_s_per_bit (the
lane's transient, its probe and acquisition included), start_codes_from_logic (1 when the band,
phase and threshold codes that the lane's deck drives, read back from that deck, equal the logic's
registers at the hand-over and the deck starts the loop filter at the training's vctl; 0 when one
differs: codes_on_deck, starts_from_logic), ctle_sat_margin_n1_mv, ctle_sat_margin_n2_mv and
ctle_sat_margin_min_mv (the CTLE's saturation in the lane's transient, each checked
device's least vds from the first symbol's arrival to the run's end, less its largest vdssat in the
CTLE block check's DC sweep run on the lane's own CTLE cell at the run's corner; lane_ctle_sat) with
ctle_dc_sat_margin_min_mv (that sweep's own least margin), and a comment line a lane naming the
device that sets it (ctle_sat_notes), lane_cpu_s (the whole bench's CPU seconds, ngspice and Icarus
included) and load_average_1min, boost_code, sampling_offset_from_best_ps and
sampling_offset_from_tallest_ps (the sampling instant against the inner eye's timing centre and its
tallest point), model_sampling_offset_ps (the model's own sampling instant, where its
training on the model ends, against the same pulse peak as sampling_offset_ps) and
sampling_offset_model_error_ps (the model's less the lane's), and the logic's view of the compared
window (benches/din_words.py: the din words at clk_2g's rising edges, from the first edge whose cycle
holds compared symbols alone to the window's end, counted by the link watch's slip rule of
rtl/link_watch.sv over each of the four word alignments): din_slips_per_window (the worst alignment's
slips scaled to the watch's window of WindowWords words, against its SlipMaxCount), din_slips and
din_slip_words (that alignment's count and whole words) and din_slip_alignment. The noisy lane
prints the same under noisy_, a host channel's lane (CHANNEL_LANES) under its name, and the host
channels' aggregates (host_channels.py side_lane_figures, at tt and ff), with a comment line naming
the lane that sets each: channel_lanes_symbol_errors_max, channel_lanes_sampling_margin_min_mv,
channel_lanes_symbols_checked_min, channel_lanes_lanes.
Bench lane_dies (dies_steps): each die's lane figures under its tag (mm07_ctle_sat_margin_min_mv,
...; mismatch_lane.py), the dies' aggregates, with a comment line naming the die that sets each:
dies_symbol_errors_max, dies_sampling_margin_min_mv, dies_symbols_checked_min, dies_lanes; and
lane_dies_cpu_s and load_average_1min.
Bench train (train_steps): lock_word_clocks (MAX_WORD_CLOCKS + 1 for a training that did not end DONE
and locked, as bench model counts it), training_failed, fail_bits, and for a locked training band_code,
boost_code and vote_bias; train_cpu_s and load_average_1min; a comment line names a failed training.
"""

import argparse
import json
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent

from benches import one_thread  # noqa: E402,F401   (the BLAS thread counts at 1, before numpy loads)
from benches import spice_run  # noqa: E402
from benches.blocks.common import BOOST_DEFAULT_CODE  # noqa: E402
from benches import jobs  # noqa: E402   (the side processes: the noisy lane, the host channels' jobs)
from benches import seed_lanes  # noqa: E402   (the lanes on mismatched dies, each a process of benches/mismatch_lane.py)
from benches.host_channels import CHANNEL_LANES, FAMILY_CHANNELS, FAMILY_HOLD_WORDS, best_phase_offsets_ps, channel_blocks, family_figures  # noqa: E402
from benches.host_channels import link_figures  # noqa: E402   (the link watch at the end of a family training's hold)
from benches.host_channels import side_lane_figures  # noqa: E402   (the side lanes' aggregates)
from benches.lane_deck import NOISY_CORNER, cpu_s, ctle_sat_notes, lane_start, lane_steps  # noqa: E402
from benches.lane_training import HANDOVER_RUN, MAX_WORD_CLOCKS, fail_bits_text, logic_verilator, train_all, train_handover  # noqa: E402

ROOT = spice_run.ROOT
CELLS = ["rx_term", "ctle", "slicer", "thr_dac", "demux12", "ring_osc", "clk_buf", "div2",
         "quad_mux", "cp_dac", "xor_cp", "loop_filter", "bias"]
BENCHES = ("model", "lane", "train", "lane_dies")


def start_channel_job(run, channel, kind, logic=None):
    """Start a host channel's job (channel_job) in a process of its own, in the folder
    channel_<channel>/ of this run, on this run's blocks (benches/jobs.py): kind "model" (the
    training and its hold) or "lane" (the training and the transistor lane); (channel, process, out).
    logic: the run's logic build for kind "model"'s training (lane_training.logic_verilator)."""
    process, out = jobs.start(run, f"channel_{channel}", __file__, "--channel-job",
                              {"channel": channel, "kind": kind, "logic": logic}, "channel.json")
    return channel, process, out


def finish_channel_jobs(started):
    """Wait for every channel job; their figures as <channel>_<figure> (a failed job: BenchError)."""
    return jobs.finish(started, "host channel jobs")


def stop_channel_jobs(started):
    jobs.stop(started)


def channel_job(job_path):
    """A host channel's job: its front end (channel_blocks), then kind "model": the training at
    HANDOVER_RUN held FAMILY_HOLD_WORDS after its lock (figures training_failed, fail_bits, boost_code,
    lock_word_clocks, sampling_margin_mv (left out when the plant formed no margin over the hold),
    errors_after_lock, sampling_offset_from_best_ps and sampling_offset_from_tallest_ps with the
    peak-distortion heights there (best_phase_offsets_ps), vote_bias, boost_scores_0..3, the link
    watch at the hold's end (host_channels.py link_figures: link_alarm, link_thrw, slip_peak,
    integ_peak, link_windows, link_done, link_lol), cpu_s; a failed training prints training_failed,
    fail_bits and cpu_s alone, and its out file's "failure" names the channel, the state, the fail
    bits and the training's run folder), or kind "lane": the handover training and the transistor
    lane on that channel (lane_steps' figures). Writes the job's out file: figures or error."""
    job = json.loads(pathlib.Path(job_path).read_text())
    out = pathlib.Path(job["out"])
    cpu0 = cpu_s()
    try:
        run = jobs.run_from_record(job["run"])
        channel, kind = job["channel"], job["kind"]
        blocks = channel_blocks(run, json.loads((run.folder / "blocks.json").read_text()), channel)
        blocks_path = run.folder / f"blocks_{channel}.json"
        blocks_path.write_text(json.dumps(blocks))
        with open(run.folder / f"{kind}.log", "w") as log:
            if kind == "model":
                from tb import train  # noqa: PLC0415
                ppm, _ = HANDOVER_RUN
                found = train.train_on_model(blocks_path, ppm=ppm, out_dir=run.folder / "train_hold",
                                             drift={"words": FAMILY_HOLD_WORDS}, max_word_clocks=MAX_WORD_CLOCKS,
                                             **(job.get("logic") or {}))
                if found["lock_word_clocks"] is None:
                    # a failed training: nothing was held or measured, so it prints no lock time, margin,
                    # error count, code or instant (no stand-in: the figures that rows read from it are
                    # missing, and signoff fails them); its fail bits (the logic's FAIL registers) and
                    # training_failed (family_link_alarms counts it as alarmed) are real
                    failure = (f"{channel}: the training FAILED (state {found['state']}, {fail_bits_text(found)}; see "
                               f"{found['run_dir']}): no lock time, margin, error count, code or instant is printed")
                    log.write(failure + "\n")
                    figures = {"training_failed": 1, "fail_bits": found["fail_bits"], "cpu_s": cpu_s() - cpu0}
                    out.write_text(json.dumps({"figures": figures, "failure": failure}))
                    return
                boost = int(found["boost_code"])
                figures = {"training_failed": 0, "fail_bits": found["fail_bits"], "boost_code": boost,
                           "lock_word_clocks": found["lock_word_clocks"], "errors_after_lock": found["errors_after_lock"]}
                margin_v = found.get("margin_min_v")
                if margin_v is not None:   # None: the plant formed no margin over the hold (no figure, no stand-in)
                    figures["sampling_margin_mv"] = margin_v * 1e3
                # the link watch at the end of the hold, read through the logic's register port
                figures.update(link_figures(found))
                (figures["sampling_offset_from_best_ps"], figures["sampling_offset_from_tallest_ps"],
                 figures["pda_height_at_sampling_mv"], figures["pda_height_tallest_mv"]) = best_phase_offsets_ps(
                    blocks, boost, found["plant_state"]["sampling_phase_s"])
                for key in ("vote_bias", "boost_scores"):
                    if key in found:
                        value = found[key]
                        if isinstance(value, list):
                            figures.update({f"{key}_{k}": v for k, v in enumerate(value)})
                        else:
                            figures[key] = value
                margin_text = "none formed" if margin_v is None else f"{margin_v * 1e3:.2f} mV"
                log.write(f"{channel}: boost {boost}, locked after {found['lock_word_clocks']} word clocks, least sampling "
                          f"margin {margin_text} over {FAMILY_HOLD_WORDS} word clocks held, "
                          f"{found['errors_after_lock']} errors in {found['bits_checked_after_lock']} bits; the link watch "
                          f"at the hold's end: ALARM 0x{figures['link_alarm']:02x}, THRW 0x{figures['link_thrw']:04x}, "
                          f"SLIPPK {figures['slip_peak']}, INTEGPK {figures['integ_peak']}, "
                          f"{'DONE' if figures['link_done'] else 'not DONE'}, lol {figures['link_lol']}, "
                          f"{figures['link_windows']} windows judged\n")
            elif kind == "lane":
                codes = train_handover(run, blocks_path, log)
                figures = lane_steps(run, log, blocks, codes, channel=channel)
            else:
                raise ValueError(f"unknown channel job kind {kind!r}")
        figures["cpu_s"] = cpu_s() - cpu0
        out.write_text(json.dumps({"figures": figures}))
    except Exception as error:  # the parent reads and raises it: nothing is lost
        jobs.write_error(out, error)
        raise


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dev", action="store_true", help="run outside signoff, on circuits/ in --out")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    if args.dev:
        run = spice_run.dev_run(args.corner, pathlib.Path(args.out or ROOT / "build" / "dev" / args.bench / args.corner), CELLS)
    else:
        run = spice_run.signoff_run(args.bench)
    cpu_start = cpu_s()
    if args.bench == "lane_dies":
        figures = dies_steps(run, cpu_start)
    else:
        figures = bench_steps(args.bench, run, cpu_start)
    if args.bench == "lane":
        # the host channels' lanes' aggregates, the worst over its lanes at this corner (host_channels.py
        # side_lane_figures; a lane that lacks a figure fails the bench)
        print_side_lane_aggregates(figures, "channel_lanes", CHANNEL_LANES.get(run.corner, ()))
        lanes = ([""] + (["noisy_"] if run.corner == NOISY_CORNER else [])
                 + [f"{channel}_" for channel in CHANNEL_LANES.get(run.corner, ())])
        for note in ctle_sat_notes(figures, lanes):
            print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def print_side_lane_aggregates(figures, group, tags):
    """Add one group's aggregates to figures (host_channels.py side_lane_figures) and print a comment
    line naming the lane that sets each."""
    found, setters = side_lane_figures(figures, group, tags)
    figures.update(found)
    for name, tag in setters.items():
        print(f"# {name}: {found[name]:.6g}, lane {tag}")


def dies_steps(run, cpu_start):
    """Bench lane_dies (step 6): the lanes on the mismatched dies of this corner (seed_lanes.seeds_at),
    each in a process of its own (benches/mismatch_lane.py), their figures under each die's tag, the
    group's aggregates (dies_symbol_errors_max, dies_sampling_margin_min_mv, dies_symbols_checked_min,
    dies_lanes), a comment line a die naming the CTLE device that sets its saturation margin, and
    lane_dies_cpu_s (the bench's CPU seconds, the dies' processes included). A corner with no die is
    an error: the bench's rows are at the dies' corner alone."""
    if not seed_lanes.seeds_at(run):
        raise spice_run.BenchError(f"bench lane_dies: no mismatched die runs at corner {run.corner} "
                                   f"(seed_lanes.MISMATCH_LANES) with this run's wire load")
    started = seed_lanes.start(run)
    try:
        figures = seed_lanes.finish(started)
    finally:
        seed_lanes.stop(started)
    tags = [tag for tag, _, _ in started]
    print_side_lane_aggregates(figures, "dies", tags)
    for note in ctle_sat_notes(figures, [f"{tag}_" for tag in tags]):
        print(note)
    figures["lane_dies_cpu_s"] = cpu_s() - cpu_start
    figures["load_average_1min"] = os.getloadavg()[0]
    return figures


def bench_steps(bench, run, cpu_start):
    """Steps 1-3 (bench model), 1-5 (bench lane) of the nominal lane, or bench train's (train_steps);
    its figures."""
    from benches.blocks import measure_all
    from model import report
    from model.cdr import CdrGains
    from model.pulse import at_boost
    if bench == "train":
        return train_steps(run, cpu_start)
    with open(pathlib.Path(run.folder) / f"{bench}.log", "w") as log:
        # 1. the blocks at this corner, and the model built from them
        # (bench lane without the PLL's step response: no lane row reads it; model/blocks.py OMITTABLE)
        # (bench model alone: the rotator's 256-code law for the budget's INL and DNL, rotator.law)
        blocks = measure_all.measure_blocks(run, pll_step_response=bench == "model", drift_corners=bench == "model",
                                            rotator_law=bench == "model")
        blocks_path = pathlib.Path(run.folder) / "blocks.json"
        if bench == "model":
            # the logic's one Verilator build, which every training of this run takes (tb/logic_build.py)
            logic = logic_verilator(run)
            # 3b. the logic on the model of every host channel of the family, each in a
            # process of its own beside steps 2 and 3
            family = [start_channel_job(run, channel, "model", logic) for channel in FAMILY_CHANNELS]
            try:
                # 3. the logic trains on the model: from band 31 at +-100 ppm, and the drift case
                runs, worst, drift_errors, drift_margins = train_all(run, blocks_path, log, blocks, logic=logic)
                # 2. the model's own figures (their CPU seconds and the machine's load beside them),
                # at the boost code that the training chose at HANDOVER_RUN (the bench channel's)
                # and with its CDR at the vote bias that training set (model/cdr.py CdrGains.vote_bias)
                trained = runs[HANDOVER_RUN]
                ok = trained["lock_word_clocks"] is not None
                boost = int(trained["boost_code"]) if ok else BOOST_DEFAULT_CODE
                bias = int(trained["vote_bias"]) if ok else 0
                cpu_figures = cpu_s()
                model = report.figures(at_boost(blocks, boost), gains=CdrGains(vote_bias=bias), table_path=pathlib.Path(run.folder) / "budget.md")
                cpu_figures = cpu_s() - cpu_figures
                log.write(f"the model's figures at boost code {boost} and vote bias {bias} (the training at "
                          f"{HANDOVER_RUN[0]:+g} ppm{'' if ok else ', which failed: the defaults'})\n")
                family_found = finish_channel_jobs(family)
            finally:
                stop_channel_jobs(family)
            # a drift tour that did not lock prints no drift figure, one whose margins were not formed no
            # margin (train_all): the rows that read them fail for a missing figure
            figures = {"lock_word_clocks": worst}
            if drift_errors is not None:
                figures["drift_errors"] = drift_errors
            figures.update(drift_margins)
            figures["boost_code"], figures["vote_bias"] = boost, bias
            figures.update(family_found)
            family, notes = family_figures(family_found)
            figures.update(family)
            notes += failed_family_notes(family, family_found, folder=run.folder)
            log.write("host channels: " + "; ".join(notes) + "; boost codes "
                      + ", ".join(f"{c} {family_found.get(f'{c}_boost_code', 'none (failed)')}" for c in FAMILY_CHANNELS) + "\n")
            for note in notes:
                print(f"# {note}")
            for name in report.BENCH_FIGURES:
                figures[name] = model[name]
            figures.update(rotator_law_figures(blocks, pathlib.Path(run.folder) / "blocks_detail.json"))
            figures["model_figures_cpu_s"] = cpu_figures
            figures["model_cpu_s"] = cpu_s() - cpu_start
            figures["load_average_1min"] = os.getloadavg()[0]
        else:
            # 3. the logic trains on the model: the one training whose codes the lane takes
            # (bench model runs the others and the drift case; this bench's rows need this one)
            # the transistor lane on the host channels of CHANNEL_LANES at this corner,
            # each in a process of its own (its front end, training and lane)
            channel_lanes = [start_channel_job(run, channel, "lane") for channel in CHANNEL_LANES.get(run.corner, ())]
            codes = train_handover(run, blocks_path, log)
            figures = {"model_cpu_s": cpu_s() - cpu_start}
            # the noisy lane from the same codes, in a process of its own beside the quiet lane; it runs
            # the quiet lane's circuits at this corner from these codes, so it takes the quiet lane's
            # start (lane_deck.lane_start: the monitor's in-situ thresholds, the held clock runs), which
            # is measured once, before it starts
            start = lane_start(run, log, blocks, codes) if run.corner == NOISY_CORNER else None
            noisy = start_noisy(run, codes, start) if run.corner == NOISY_CORNER else None
            try:
                # 4 and 5. the transistor lane from the logic's codes, and its figures
                figures.update(lane_steps(run, log, blocks, codes, start=start))
                # the nominal lane's CPU seconds: this process (the lane's ngspice runs in it) and
                # its finished children (the blocks' ngspice runs, Icarus), read before the noisy
                # lane's process is waited for (a waited child's CPU joins RUSAGE_CHILDREN: the
                # clean-clone CI run of f51576d printed 2834 at ff, the noisy lane's 1433 within it)
                figures["lane_cpu_s"] = cpu_s() - cpu_start
                figures["load_average_1min"] = os.getloadavg()[0]
                if noisy:
                    figures.update(finish_noisy(noisy))
                figures.update(finish_channel_jobs(channel_lanes))
            finally:
                if noisy and noisy[0].poll() is None:
                    noisy[0].terminate()
                    noisy[0].wait()
                stop_channel_jobs(channel_lanes)
    return figures


def train_steps(run, cpu_start):
    """Bench train: step 1 as bench lane measures it (the blocks that the training reads: no PLL step,
    ring jitter, slicer noise, rotator law or drift record; measure_all.measure_blocks), then step 3's
    one training at HANDOVER_RUN as bench model's lock_time runs it (lane_training.train_lock: the
    band search's one start, the plant's default seeded offsets, the logic on the run's Verilator
    build). Its figures: lock_word_clocks (the record's, or MAX_WORD_CLOCKS + 1 for a training that
    did not end DONE and locked: train_all's censored count), training_failed (1: it did not),
    fail_bits (the sequencer's fail bits 0..11), and for a locked training band_code, boost_code and
    vote_bias; train_cpu_s (the bench's CPU seconds, ngspice and the simulator included) and
    load_average_1min. The bench's own row (signoff/shortreach_pam4_rx.toml, train_lock_time) reads
    lock_word_clocks; the planted fault thr_dac_attenuator_dropped_digit is aimed at it."""
    from benches.blocks import measure_all
    from benches.lane_training import train_lock
    with open(pathlib.Path(run.folder) / "train.log", "w") as log:
        measure_all.measure_blocks(run, pll_step_response=False, drift_corners=False, rotator_law=False)
        logic = logic_verilator(run)
        ppm, band_start = HANDOVER_RUN
        found, count = train_lock(run, pathlib.Path(run.folder) / "blocks.json", log, ppm, band_start, logic)
    failed = found["lock_word_clocks"] is None
    if failed:
        print(f"# the training at {ppm:+g} ppm FAILED ({found['state']}, {fail_bits_text(found)}; see "
              f"{found.get('run_dir')}): lock_word_clocks counts it as {count}")
    figures = {"lock_word_clocks": count, "training_failed": int(failed), "fail_bits": found["fail_bits"]}
    if not failed:
        figures.update(band_code=found["band_code"], boost_code=found["boost_code"], vote_bias=found["vote_bias"])
    figures["train_cpu_s"] = cpu_s() - cpu_start
    figures["load_average_1min"] = os.getloadavg()[0]
    return figures


def failed_family_notes(family, family_found, channels=FAMILY_CHANNELS, folder=None):
    """Comment lines for the family's failed trainings: each names the channel, the training's state,
    its fail bits and its run folder (the job's failure text in channel_<channel>/channel.json), and
    says which figures are not printed because of it."""
    notes = []
    for channel in channels:
        if family_found.get(f"{channel}_training_failed") != 1:
            continue
        text = f"{channel}: the training FAILED ({family_found.get(f'{channel}_fail_bits', 'no fail bits')!r} fail bits)"
        if folder is not None:
            try:
                text = json.loads((pathlib.Path(folder) / f"channel_{channel}" / "channel.json").read_text())["failure"]
            except (OSError, ValueError, KeyError):
                pass
        notes.append(f"{text}; so {'no family_sampling_margin_min_mv, ' if 'family_sampling_margin_min_mv' not in family else ''}"
                     f"and family_link_alarms counts it")
    return notes


def rotator_law_figures(blocks, detail_path):
    """Bench model's figures of the rotator's 256-code law (rotator.law, the budget's rotator INL
    and DNL): rotator_law_inl_max_lsb, rotator_law_dnl_max_lsb, rotator_law_nonmonotonic_steps and
    rotator_law_cpu_s (the part's CPU seconds, blocks_detail.json cpu_s); BenchError when the
    record or the CPU seconds are missing."""
    law = blocks.get("rotator", {}).get("law")
    try:
        cpu_s = json.loads(pathlib.Path(detail_path).read_text())["cpu_s"]["rotator_law"]
    except (OSError, ValueError, KeyError) as error:
        raise spice_run.BenchError(f"{detail_path}: no CPU seconds of the part rotator_law ({error!r})") from None
    if law is None:
        raise spice_run.BenchError("the blocks record holds no rotator.law (bench model measures it)")
    return {"rotator_law_inl_max_lsb": law["inl_max_lsb"], "rotator_law_dnl_max_lsb": law["dnl_max_lsb"],
            "rotator_law_nonmonotonic_steps": law["nonmonotonic_steps"], "rotator_law_cpu_s": cpu_s}


def start_noisy(run, codes, start):
    """Start the noisy lane (noisy_job) in a process of its own, in the folder noisy/ of this run,
    on this run's blocks, the training's codes and the quiet lane's start (lane_deck.lane_start's
    record) (benches/jobs.py); (process, out path)."""
    return jobs.start(run, "noisy", __file__, "--noisy-job", {"codes": codes, "start": start}, "noisy.json")


def finish_noisy(noisy):
    """Wait for the noisy lane; its figures as noisy_<figure>. A failed run raises BenchError."""
    process, out = noisy
    return jobs.finish([("noisy", process, out)], "the noisy lane")


def noisy_job(job_path):
    """The noisy lane's steps 4 and 5 (noise=True) from the job's blocks, codes and the quiet lane's
    start; writes the job's out file: figures or error."""
    job = json.loads(pathlib.Path(job_path).read_text())
    out = pathlib.Path(job["out"])
    cpu0 = cpu_s()
    try:
        run = jobs.run_from_record(job["run"])
        blocks = json.loads((run.folder / "blocks.json").read_text())
        with open(run.folder / "noisy.log", "w") as log:
            figures = lane_steps(run, log, blocks, job["codes"], noise=True, start=job["start"])
        figures["lane_cpu_s"] = cpu_s() - cpu0
        out.write_text(json.dumps({"figures": figures}))
    except Exception as error:  # the parent reads and raises it: nothing is lost
        jobs.write_error(out, error)
        raise


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--noisy-job":
        noisy_job(sys.argv[2])
    elif len(sys.argv) == 3 and sys.argv[1] == "--channel-job":
        channel_job(sys.argv[2])
    else:
        spice_run.main_guard(main, "lane")
